#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import blocks
from blocks import BlockError

# The amplifier poles, R_z, C_x and R_x are fitted at HIGH_HZ, a grid point a factor of 2.2 from
# the 2 and 9.9 MHz tones that judge the model, so the judging tones are out of sample.
LOW_HZ = 1e3
MID_HZ = 1e6
HIGH_HZ = 10 ** 6.65

NODES = ["VOUT", "VSENSE", "VG", "EA_OUT", "FB", "FF_OUT", "FF_MID", "VAUX"]


# PARAMETERS FROM THE BLOCK RUNS

class Measured:

    def __init__(self, frequency, vectors):
        self.frequency = frequency
        self.vectors = vectors

    def at(self, name, f):
        k = int(np.argmin(np.abs(np.log(self.frequency / f))))
        if abs(self.frequency[k] / f - 1) > 0.01:
            raise BlockError(f"{f:g} Hz is not on the block runs' grid")
        if name not in self.vectors:
            raise BlockError(f"the block runs have no {name}")
        return self.vectors[name][k]

    def admittance(self, block, port, drive, f):
        # current into the port per volt on the driven port
        return -self.at(f"i(v{block}_{drive}_{port})", f)

    def voltage(self, block, drive, net, f):
        return self.at(f"v(x{block}_{drive}.{net})", f)


def conductance_and_capacitance(y_low, y_mid):
    return y_low.real, y_mid.imag / (2 * math.pi * MID_HZ)


def single_pole(y_low, y_high):
    # y_high = y_low / (1 + j f / f_pole)
    ratio = y_low / y_high
    return y_low.real, HIGH_HZ / max(ratio.imag, 1e-6)


def parameters(data, op, wires, filter_rc, load_capacitance, aux_tone):
    y = data.admittance
    p = {}

    # PASS DEVICE
    p["gm"] = y("pass", "d", "g", LOW_HZ).real
    p["gds"] = y("pass", "d", "d", LOW_HZ).real
    p["gmb"] = -y("pass", "d", "s", LOW_HZ).real - p["gm"] - p["gds"]
    w = 2 * math.pi * MID_HZ
    p["C_gd"] = -y("pass", "g", "d", MID_HZ).imag / w
    p["C_gs"] = -y("pass", "g", "s", MID_HZ).imag / w
    p["C_gb"] = y("pass", "g", "g", MID_HZ).imag / w - p["C_gd"] - p["C_gs"]
    p["C_ds"] = -y("pass", "s", "d", MID_HZ).imag / w
    p["C_sb"] = y("pass", "s", "s", MID_HZ).imag / w - p["C_gs"] - p["C_ds"]

    # ERROR AMPLIFIER
    p["gm_ea"], p["f_ea"] = single_pole(-y("ea", "out", "inp", LOW_HZ), -y("ea", "out", "inp", HIGH_HZ))
    p["g_ea"], p["C_ea"] = conductance_and_capacitance(y("ea", "out", "out", LOW_HZ), y("ea", "out", "out", MID_HZ))
    p["g_ea_vdd"], p["C_ea_vdd"] = conductance_and_capacitance(y("ea", "out", "vdd", LOW_HZ), y("ea", "out", "vdd", MID_HZ))
    p["C_in_ea"] = y("ea", "inp", "inp", MID_HZ).imag / w
    p["C_in_ea_vdd"] = -y("ea", "inp", "vdd", MID_HZ).imag / w

    # GATE DRIVER
    # the Miller branch is the only path from VG back into IN
    z_low = -1 / y("gd", "in", "vg", 10 * LOW_HZ)
    z_high = -1 / y("gd", "in", "vg", HIGH_HZ)
    p["R_z"] = z_high.real
    p["C_c"] = -1 / (2 * math.pi * 10 * LOW_HZ * z_low.imag)
    miller = {f: 1 / (p["R_z"] + 1 / (2j * math.pi * f * p["C_c"])) for f in (LOW_HZ, MID_HZ, HIGH_HZ)}
    p["G_VG"], p["C_VG"] = conductance_and_capacitance(y("gd", "vg", "vg", LOW_HZ) - miller[LOW_HZ],
                                                       y("gd", "vg", "vg", MID_HZ) - miller[MID_HZ])
    p["gm_gd"], p["f_gd"] = single_pole(y("gd", "vg", "in", LOW_HZ) + miller[LOW_HZ],
                                        y("gd", "vg", "in", HIGH_HZ) + miller[HIGH_HZ])
    p["C_in_gd"] = (y("gd", "in", "in", MID_HZ) - miller[MID_HZ]).imag / w
    p["g_aux"], p["C_aux"] = conductance_and_capacitance(y("gd", "vg", "vaux", LOW_HZ), y("gd", "vg", "vaux", MID_HZ))
    p["g_gd_vdd"], p["C_gd_vdd"] = conductance_and_capacitance(y("gd", "vg", "vdd", LOW_HZ), y("gd", "vg", "vdd", MID_HZ))

    # SUPPLY FEED-FORWARD
    branch = {}
    for f in (LOW_HZ, MID_HZ, HIGH_HZ):
        branch[f] = -y("ff", "vg", "vdd", f) / data.voltage("ff", "vdd", "out", f)
    p["C_x"] = branch[HIGH_HZ].imag / (2 * math.pi * HIGH_HZ)
    p["R_x"] = 1 / branch[HIGH_HZ].real
    p["C_b"] = branch[LOW_HZ].imag / (2 * math.pi * LOW_HZ) - p["C_x"]
    output = {}
    for f in (LOW_HZ, MID_HZ):
        gain_back = data.voltage("ff", "vg", "out", f)
        output[f] = branch[f] * (1 - gain_back) / gain_back
    p["G_ff"], p["C_ff"] = conductance_and_capacitance(output[LOW_HZ], output[MID_HZ])
    norton = {}
    for f in (LOW_HZ, HIGH_HZ):
        own = p["G_ff"] + 2j * math.pi * f * p["C_ff"]
        norton[f] = (own + branch[f]) * data.voltage("ff", "vdd", "out", f)
    p["G_l"] = norton[LOW_HZ].real
    p["gm_ff"] = p["G_l"] - norton[HIGH_HZ].real
    p["f_cc"] = LOW_HZ * p["gm_ff"] / max(-norton[LOW_HZ].imag, 1e-15)

    # DIVIDER
    p["G_top"] = -y("div", "fb", "vsense", LOW_HZ).real
    p["C_top"] = -y("div", "fb", "vsense", MID_HZ).imag / w
    p["G_fb"], p["C_fb"] = conductance_and_capacitance(y("div", "fb", "fb", LOW_HZ), y("div", "fb", "fb", MID_HZ))
    p["C_tap"] = -y("div", "fb", "vdd", MID_HZ).imag / w
    # the tap switches' gates sit at VDD, and their leakage into the tree moves with it
    p["g_tap_vdd"] = -y("div", "fb", "vdd", LOW_HZ).real
    p["g_sense_vdd"] = -y("div", "vsense", "vdd", LOW_HZ).real
    p["G_sense"], p["C_sense"] = conductance_and_capacitance(y("div", "vsense", "vsense", LOW_HZ),
                                                             y("div", "vsense", "vsense", MID_HZ))

    # LOAD, AUXILIARY RAIL AND WIRES
    p["G_load"] = op["iload"] / op["v_vout"]
    p["C_L"] = load_capacitance
    p["R_f"], p["C_f"] = filter_rc
    for net in ("VG", "EA_OUT", "FB", "VAUX"):
        p[f"C_w_{net}"] = wires[net]

    p["A_aux"] = doubler_gain(*aux_tone, p["R_f"], p["C_f"] + p["C_w_VAUX"])
    return p


def doubler_gain(frequency, ratio, resistance, capacitance):
    # VAUX's tone over VDD's, read back through the model's own filter to the doubler's output
    return abs(ratio * (1 + 2j * math.pi * frequency * resistance * capacitance))


# NODAL MATRIX

class Network:

    def __init__(self, nodes, sources):
        self.nodes = {name: k for k, name in enumerate(nodes)}
        self.sources = {name: k for k, name in enumerate(sources)}
        self.branches = []
        self.matrix = np.zeros((len(nodes), len(nodes)), complex)
        self.drive = np.zeros((len(nodes), len(sources)), complex)   # right-hand side per volt of each source

    def between(self, a, b, y):
        for node, other in ((a, b), (b, a)):
            if node in self.nodes:
                self.matrix[self.nodes[node], self.nodes[node]] += y
                if other in self.nodes:
                    self.matrix[self.nodes[node], self.nodes[other]] -= y
                elif other in self.sources:
                    self.drive[self.nodes[node], self.sources[other]] += y

    def controlled(self, node, control, y):
        # current y * v(control) leaving node
        if control in self.sources:
            self.drive[self.nodes[node], self.sources[control]] -= y
        else:
            self.matrix[self.nodes[node], self.nodes[control]] += y

    def series_source(self, minus, plus):
        # a voltage source from minus to plus, its value given at solve
        self.branches.append((self.nodes[minus], self.nodes[plus]))

    def solve(self, sources=None, series=None, currents=None):
        n = len(self.nodes)
        size = n + len(self.branches)
        matrix = np.zeros((size, size), complex)
        matrix[:n, :n] = self.matrix
        rhs = np.zeros(size, complex)
        for name, value in (sources or {}).items():
            rhs[:n] += self.drive[:, self.sources[name]] * value
        for name, value in (currents or {}).items():
            rhs[self.nodes[name]] += value
        for k, (minus, plus) in enumerate(self.branches):
            matrix[minus, n + k] += 1
            matrix[plus, n + k] -= 1
            matrix[n + k, plus] = 1
            matrix[n + k, minus] = -1
            rhs[n + k] = (series or [0.0] * len(self.branches))[k]
        solution = np.linalg.solve(matrix, rhs)
        return {name: solution[k] for name, k in self.nodes.items()}


def regulator(p, f):
    # Not modelled: VREF's coupling, held by the bench through 1 kohm, and the pump's switch
    # resistance in series with its filter.
    s = 2j * math.pi * f
    net = Network(NODES, ["VDD"])

    # PASS DEVICE
    net.controlled("VOUT", "VG", -p["gm"])
    net.between("VOUT", "GND", p["gm"] + p["gmb"])
    net.between("VOUT", "VDD", p["gds"] + s * p["C_ds"])
    net.between("VG", "VOUT", s * p["C_gs"])
    net.between("VG", "VDD", s * p["C_gd"])
    net.between("VG", "GND", s * p["C_gb"])
    net.between("VOUT", "GND", s * p["C_sb"])

    # LOAD AND SENSE
    net.between("VOUT", "GND", p["G_load"] + s * p["C_L"])
    net.between("VSENSE", "GND", p["G_sense"] - p["G_top"] + s * (p["C_sense"] - p["C_top"]))
    net.between("VSENSE", "FB", p["G_top"] + s * p["C_top"])
    net.between("FB", "GND", p["G_fb"] - p["G_top"] + s * (p["C_fb"] - p["C_top"] - p["C_tap"] + p["C_w_FB"]))
    net.between("FB", "VDD", s * p["C_tap"])
    net.controlled("FB", "VDD", -p["g_tap_vdd"])
    net.controlled("VSENSE", "VDD", -p["g_sense_vdd"])

    # ERROR AMPLIFIER
    net.controlled("EA_OUT", "FB", -p["gm_ea"] / (1 + 1j * f / p["f_ea"]))
    net.between("EA_OUT", "GND", p["g_ea"] + s * (p["C_ea"] + p["C_w_EA_OUT"]))
    net.controlled("EA_OUT", "VDD", p["g_ea_vdd"] + s * p["C_ea_vdd"])
    net.between("FB", "GND", s * (p["C_in_ea"] - p["C_in_ea_vdd"]))
    net.between("FB", "VDD", s * p["C_in_ea_vdd"])

    # GATE DRIVER
    net.between("VG", "EA_OUT", 1 / (p["R_z"] + 1 / (s * p["C_c"])))
    net.controlled("VG", "EA_OUT", p["gm_gd"] / (1 + 1j * f / p["f_gd"]))
    net.between("VG", "GND", p["G_VG"] + s * (p["C_VG"] + p["C_w_VG"]))
    net.between("EA_OUT", "GND", s * p["C_in_gd"])
    net.controlled("VG", "VAUX", p["g_aux"] + s * p["C_aux"])
    net.controlled("VG", "VDD", p["g_gd_vdd"] + s * p["C_gd_vdd"])

    # SUPPLY FEED-FORWARD
    norton = p["G_l"] - p["gm_ff"] * (1j * f / p["f_cc"]) / (1 + 1j * f / p["f_cc"])
    net.controlled("FF_OUT", "VDD", -norton)
    net.between("FF_OUT", "GND", p["G_ff"] + s * p["C_ff"])
    net.between("FF_OUT", "VG", s * p["C_x"])
    net.between("FF_OUT", "FF_MID", 1 / p["R_x"])
    net.between("FF_MID", "VG", s * p["C_b"])

    # AUXILIARY RAIL
    # The doubler is a gain from the supply behind the filter resistor, read from the 2 MHz tone.
    # The pump's own output resistance is not stamped, so that gain comes out near 1 rather than 2
    # and holds VAUX's tone, not its DC shift (0.1 dB at 10 kHz).
    net.between("VAUX", "GND", s * (p["C_f"] + p["C_w_VAUX"]))
    net.between("VAUX", "GND", 1 / p["R_f"])
    net.controlled("VAUX", "VDD", -p["A_aux"] / p["R_f"])

    # LOOP INJECTION
    net.series_source("VOUT", "VSENSE")
    return net


def solve(p, f, vdd=0.0, injection=0.0, currents=None):
    return regulator(p, f).solve(sources={"VDD": vdd}, series=[injection], currents=currents)


def supply_rejection_db(p, f):
    return -20 * math.log10(abs(solve(p, f, vdd=1.0)["VOUT"]))


def output_impedance(p, f):
    return abs(solve(p, f, currents={"VOUT": 1.0})["VOUT"])


def transfer_to_output(p, f, node):
    return solve(p, f, currents={node: 1.0})["VOUT"]


def loop_gain(p, f):
    nodes = solve(p, f, injection=1.0)
    return -nodes["VOUT"] / nodes["VSENSE"]


def frequency_grid():
    grid = np.logspace(3, 8, 101)
    return np.sort(np.append(grid, list(blocks.TONES_HZ.values())))


def phase_margin(p, grid, gain):
    magnitude = np.abs(gain)
    crossings = [k for k in range(len(grid) - 1) if magnitude[k] >= 1 > magnitude[k + 1]]
    if len(crossings) != 1:
        raise BlockError(f"the model's loop gain crosses unity {len(crossings)} times")
    k = crossings[0]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    crossover = grid[k] * (grid[k + 1] / grid[k]) ** share
    return crossover, margin_from_angle(math.degrees(np.angle(loop_gain(p, crossover))))


def margin_from_angle(angle):
    # 180 degrees plus the loop gain's angle, wrapped into (-180, 180] as the steady bench's reader does
    return 180 - (180 - (180 + angle)) % 360


# NOISE

def integrate(frequency, density):
    # power-law segments, exact for white and 1/f^n spectra
    total = 0.0
    for fa, fb, sa, sb in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if fb <= fa or sa < 0 or sb < 0:
            raise BlockError("the spectrum is not on a rising grid of positive densities")
        if sa == 0 or sb == 0:
            total += 0.5 * (sa + sb) * (fb - fa)
            continue
        slope = math.log(sb / sa) / math.log(fb / fa)
        if abs(slope + 1) < 1e-9:
            total += sa * fa * math.log(fb / fa)
        else:
            total += sa * fa / (slope + 1) * ((fb / fa) ** (slope + 1) - 1)
    return total


def output_noise(p, data, frequency, spectra):
    # each block's noise as a current into a node of the model, then to VOUT
    hold = 1 / blocks.HOLD_OHM
    bias_hold = 1 / 1e3
    contributions = {name: np.zeros(len(frequency)) for name in spectra}
    for k, f in enumerate(frequency):
        to_out = {node: transfer_to_output(p, f, node) for node in ("EA_OUT", "FB", "VG")}
        y = lambda block, port, drive: data.admittance(block, port, drive, f)
        gm_ea = p["gm_ea"] / (1 + 1j * f / p["f_ea"])
        gains = {
            "ea": gm_ea * to_out["EA_OUT"],
            "div": y("div", "fb", "fb") * to_out["FB"],
            "gd": (hold + y("gd", "vg", "vg")) * to_out["VG"],
            "ff": (hold + y("ff", "vg", "vg")) * to_out["VG"],
            "ib_ea": bias_hold * (y("ea", "out", "ib") * to_out["EA_OUT"] + y("ea", "inp", "ib") * to_out["FB"]),
            "ib_gd": bias_hold * (y("gd", "vg", "ib") * to_out["VG"] + y("gd", "in", "ib") * to_out["EA_OUT"]),
            "ib_ff": bias_hold * y("ff", "vg", "ib") * to_out["VG"],
        }
        for name in spectra:
            contributions[name][k] = spectra[name][k] * abs(gains[name]) ** 2
    return contributions


def noise_bench(runner, iload):
    # The noise sources enter at EA_OUT, FB and VG with the supply held, so the doubler's gain
    # from VDD plays no part and the quiet pumped run, with no tone to read it from, serves.
    pumped = blocks.pumped_run(runner, iload, tone=False)
    op, p, data = build(runner, iload, pumped["vaux"], (blocks.TONES_HZ["2m"], 0.0))
    tag = f"{iload * 1e3:g}ma"
    frequency, spectra, (resistors, resistor_uv) = blocks.noise_runs(runner, op, tag)
    contributions = output_noise(p, data, frequency, spectra)
    total = sum(contributions.values())
    figures = {"vn_uvrms": 1e6 * math.sqrt(integrate(frequency, total))}
    for name, density in contributions.items():
        figures[f"vn_{name}_uvrms"] = 1e6 * math.sqrt(integrate(frequency, density))
    figures["vn_1meg_nv_rthz"] = 1e9 * math.sqrt(np.interp(6.0, np.log10(frequency), total))
    curves = {"f_hz": frequency, "total_v2_hz": total}
    curves.update({f"{name}_v2_hz": density for name, density in contributions.items()})
    write_curves(runner.folder / "noise_curves.csv", curves)
    figures["divider_rppd_noisy"] = resistors
    return figures


# BENCH

def build(runner, iload, vaux, aux_tone):
    op = blocks.operating_point(runner, vaux, iload)
    op.update({f"cw_{net}": value for net, value in blocks.wire_loads(runner.root / "ip" / "ldo_core.sp").items()})
    tag = f"{iload * 1e3:g}ma"
    frequency, vectors = blocks.block_runs(runner, op, tag)
    data = Measured(frequency, vectors)
    load = data.admittance("load", "p", "p", MID_HZ).imag / (2 * math.pi * MID_HZ)
    filter_impedance = {f: -1 / data.at("i(vfilter_vp)", f) for f in (LOW_HZ, MID_HZ)}
    filter_rc = (filter_impedance[MID_HZ].real, -1 / (2 * math.pi * LOW_HZ * filter_impedance[LOW_HZ].imag))
    wires = {net: op[f"cw_{net}"] for net in ("VG", "EA_OUT", "FB", "VAUX")}
    return op, parameters(data, op, wires, filter_rc, load, aux_tone), data


def psr_bench(runner):
    pumped = blocks.pumped_run(runner, 2e-3, tone=True)
    aux_tone = (blocks.TONES_HZ["2m"], pumped["aux_2m"])
    grid = frequency_grid()
    figures = {}
    curves = {"f_hz": grid}
    for iload in (0.2e-3, 2e-3):
        op, p, data = build(runner, iload, pumped["vaux"], aux_tone)
        tag = f"{iload * 1e3:g}ma"
        print(f"parameters at {tag}: " + ", ".join(f"{name} {value:.4g}" for name, value in p.items()))
        psr = np.array([supply_rejection_db(p, f) for f in grid])
        zout = np.array([output_impedance(p, f) for f in grid])
        gain = np.array([loop_gain(p, f) for f in grid])
        crossover, margin = phase_margin(p, grid, gain)
        curves[f"psr_{tag}_db"] = psr
        curves[f"zout_{tag}_ohm"] = zout
        curves[f"loop_{tag}_db"] = 20 * np.log10(np.abs(gain))
        curves[f"loop_{tag}_deg"] = np.degrees(np.unwrap(np.angle(gain)))
        figures[f"psr_min_{tag}_db"] = psr.min()
        figures[f"psr_min_{tag}_hz"] = grid[psr.argmin()]
        figures[f"zout_max_{tag}_ohm"] = zout.max()
        figures[f"zout_1k_{tag}_ohm"] = zout[0]
        figures[f"crossover_{tag}_hz"] = crossover
        figures[f"pm_{tag}_deg"] = margin
        if iload == 2e-3:
            figures.update(tone_agreement(p, pumped))
            figures["psr_10k_db"] = supply_rejection_db(p, 10e3)
            figures["vaux_gain"] = p["A_aux"]
            figures["op_vg_err_mv"] = abs(op["v_vg"] - pumped["vg"]) * 1e3
    figures["psr_min_db"] = min(figures["psr_min_0.2ma_db"], figures["psr_min_2ma_db"])
    write_curves(runner.folder / "model_curves.csv", curves)
    return figures


def tone_agreement(p, pumped):
    # the model against each tone of its own transistor run; the 9.9 MHz figures keep their names
    figures = {}
    for name, frequency in blocks.TONES_HZ.items():
        model = supply_rejection_db(p, frequency)
        tone = pumped[f"tone_{name}"]
        if name == "10meg":
            names = ("psr_10meg_db", "tone_psr_db", "psr_err_db")
        else:
            names = (f"psr_{name}_db", f"tone_{name}_psr_db", f"psr_err_{name}_db")
        figures.update(zip(names, (model, tone, abs(model - tone))))
    return figures


def write_curves(path, curves):
    names = list(curves)
    rows = [",".join(names)]
    for k in range(len(curves["f_hz"])):
        rows.append(",".join(f"{curves[name][k]:.6g}" for name in names))
    path.write_text("\n".join(rows) + "\n")


# TRIM ERROR BUDGET
# The search ends where the comparator trips on the fixed sense tap, one code either side. Its
# own mean offset and spread, the sense tap's ratio spread and the move from 0.2 to 2 mA add to it.

def trim_bench(runner):
    pumped = blocks.pumped_run(runner, 2e-3, tone=False)
    op = blocks.operating_point(runner, pumped["vaux"], 2e-3)
    light = blocks.operating_point(runner, pumped["vaux"], 0.2e-3)
    spread = blocks.mismatch_runs(runner, op)
    budget = {"lsb_mv": spread["lsb_mv"],
              "comparator_mean_mv": abs(spread["comparator_mean_mv"]),
              "comparator_3sigma_mv": 3 * spread["comparator_sigma_mv"],
              "divider_3sigma_mv": 3 * spread["divider_sigma_mv"],
              "load_regulation_mv": 1e3 * abs(light["v_vout"] - op["v_vout"])}
    budget["budget_mv"] = sum(budget.values())
    budget["comparator_sigma_mv"] = spread["comparator_sigma_mv"]
    return budget


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["psr", "noise", "trim"])
    args = parser.parse_args(argv)
    try:
        runner = blocks.Runner()
        if args.bench == "psr":
            figures = psr_bench(runner)
        elif args.bench == "trim":
            figures = trim_bench(runner)
        else:
            print("noise: an estimate from block .noise at the pumped bias, because ngspice has no "
                  "periodic noise analysis and its devices are silent in transient")
            figures = noise_bench(runner, runner.load())
    except BlockError as error:
        print(f"ldo_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name.replace('.', 'p')} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
