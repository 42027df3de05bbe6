import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from steady_post import DataError, read_wrdata  # noqa: E402

HANG_GUARD_S = 1800
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^(error|.*\berror\b:|.*timestep too small|.*simulation\(s\) aborted|.*no such vector)",
                     re.IGNORECASE | re.MULTILINE)

CLOCK_HZ = 10e6
TONE_V = 2e-3
TONE_FROM_S = 2.0e-6
TONE_TO_S = 3.5e-6

# SUPPLY TONES OF THE PUMPED RUN
# Each tone's offset from its nearest clock harmonic (for a tone under 5 MHz, the tone itself) must
# differ from every other tone's offset, so that no tone's product with a clock harmonic lands on
# another tone, and so no two tones sum or differ to a harmonic. No offset may be zero or half the
# clock, where a tone's product lands on itself. The offsets are 2.0, 0.1 and 4.67 MHz.
# The 2 and 25.3 MHz tones hold 3 and 38 whole periods of the 1.5 us read window, as the clock holds 15;
# 9.9 MHz does not, and the least-squares reader separates it from the 10 MHz harmonic beside it.
TONE_HZ = 9.9e6
TONES_HZ = {"2m": 3 / (TONE_TO_S - TONE_FROM_S), "10meg": TONE_HZ, "25m": 38 / (TONE_TO_S - TONE_FROM_S)}


class BlockError(Exception):
    pass


# FIGURES FROM A LOG

def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BlockError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"{name} is not a number: {value}")
        if not math.isfinite(number):
            raise BlockError(f"{name} is not finite: {value}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"missing from the block run: {', '.join(missing)}")
    return found


# NGSPICE

class Runner:

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as error:
            raise BlockError(f"{error.args[0]} is not set; the model runs as a signoff command bench")
        self.root = Path.cwd()

    def load(self):
        value = os.environ.get("SIGNOFF_ILOAD")
        if value is None:
            raise BlockError("SIGNOFF_ILOAD is not set; the noise row runs at each load")
        return float(value)

    def run(self, name, title, body, header=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{title}\n.include {header or self.header}\n.include {self.netlist}\n{body}\n.end\n")
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=HANG_GUARD_S)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{name}: ngspice did not finish")
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exit {result.returncode}")
        failure = FAILURE.search(log)
        if failure:
            raise BlockError(f"{name}: {failure.group(0).strip()[:120]}")
        return log


# PUMPED POINT AND TONE

BENCH_SOURCES = """
* SUPPLY, REFERENCE AND CLOCK
Vsupply vsrc VSS {{vdd}}
{tones}
Rsupply vt vl 1
Lsupply vl VDD 1n
Vground VSS 0 0
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock clks VSS pulse(0 {{vdd}} 0 0.2n 0.2n 49.8n 100n)
Rclock clks CLK 50
"""

PUMPED_NODES = {"vout": "v(VOUT)", "vdd": "v(VDD)", "vaux": "v(xcore.vaux)", "vg": "v(xcore.vg)",
                "ea_out": "v(xcore.ea_out)", "fb": "v(xcore.fb)", "rail_ok": "v(rail_ok)"}

QUIET_FROM_S = 1.0e-6
QUIET_TO_S = 1.5e-6
TONE_ONSET_S = 1.5e-6
MAX_STEP = "2n"


def tone_sources(amplitude):
    # one source a tone in series between the supply and its 1 ohm
    nodes = ["vsrc"] + [f"vt{k}" for k in range(1, len(TONES_HZ))] + ["vt"]
    return "\n".join(f"Vtone_{name} {nodes[k]} {nodes[k + 1]} sin(0 {amplitude} {frequency:.12g} {TONE_ONSET_S})"
                     for k, (name, frequency) in enumerate(TONES_HZ.items()))


def tones_apart(tones, clock):
    offsets = [abs(f - clock * round(f / clock)) for f in tones]
    margin = 1e-6 * clock
    return (all(margin < offset < clock / 2 - margin for offset in offsets)
            and all(abs(a - b) > margin for k, a in enumerate(offsets) for b in offsets[k + 1:]))


def pumped_run(runner, iload, tone):
    if not tones_apart(TONES_HZ.values(), CLOCK_HZ):
        raise BlockError("two supply tones share an offset from the clock harmonics")
    stop = TONE_TO_S if tone else QUIET_TO_S
    sources = BENCH_SOURCES.format(tones=tone_sources(TONE_V if tone else 0))
    measures = "\n".join(f"meas tran {name}_v avg {node} from={QUIET_FROM_S} to={QUIET_TO_S}\n"
                         f"echo \"{name}_v = $&{name}_v\"" for name, node in PUMPED_NODES.items())
    body = f""".include {runner.root}/ip/ldo_core.sp
{sources}
* DUT AND LOAD
Xcore VDD VSS VOUT VOUT VREF CLK VSS VSS VSS VSS VDD VSS VSS cmp_out rail_ok vdd_ok por_n ldo_core
Rload VOUT VSS {0.95 / iload:.6g}
XCload VOUT VSS cap_cmim w=365u l=365u

.ic v(xcore.vaux)=2.2
.options reltol=1e-4 vntol=1e-7 trtol=28
.control
set num_threads=1
save {' '.join(PUMPED_NODES.values())}
tran 0.5n {stop} 0 {MAX_STEP}
{measures}
linearize v(VOUT) v(VDD) v(xcore.vaux)
wrdata tone.dat v(VOUT) v(VDD) v(xcore.vaux)
.endc"""
    log = runner.run("pumped" + ("_tone" if tone else ""), "Pumped LDO core at code 16", body)
    point = read_figures(log, [f"{name}_v" for name in PUMPED_NODES])
    point = {name[:-2]: value for name, value in point.items()}
    if point["rail_ok"] < 0.5 * runner.vdd:
        raise BlockError(f"rail_ok low at the pumped point ({point['rail_ok']:.3f} V)")
    if tone:
        point.update(read_tones(runner.folder / "tone.dat"))
    return point


def read_tones(path):
    try:
        time, (vout, vdd, vaux) = read_wrdata(path, 3)
    except DataError as error:
        raise BlockError(str(error))
    supply, output, aux = (tone_phasors(time, signal, TONE_FROM_S, TONE_TO_S, list(TONES_HZ.values()))
                           for signal in (vdd, vout, vaux))
    figures = {}
    for (name, frequency), at_vdd, at_vout, at_vaux in zip(TONES_HZ.items(), supply, output, aux):
        if abs(at_vdd) < 0.5 * TONE_V:
            raise BlockError(f"the {frequency:g} Hz tone is missing at VDD")
        figures[f"tone_{name}"] = rejection_db(at_vdd, at_vout)
        figures[f"aux_{name}"] = at_vaux / at_vdd
    return figures


def rejection_db(supply, output):
    if output == 0:
        raise BlockError("a supply tone reads exactly zero at VOUT")
    return 20 * math.log10(abs(supply) / abs(output))


def tone_phasors(time, signal, start, stop, frequencies):
    # least squares over the window with a slow drift and the pump's harmonics, so that
    # the window need not hold whole periods of every tone and the clock together
    inside = (time >= start) & (time <= stop)
    t = time[inside] - start
    if len(t) < 100:
        raise BlockError(f"{len(t)} samples in the tone window")
    harmonics = [k * CLOCK_HZ for k in range(1, 5)]
    columns = [np.ones_like(t), t / (stop - start)]
    for f in list(frequencies) + harmonics:
        columns += [np.cos(2 * math.pi * f * t), np.sin(2 * math.pi * f * t)]
    fit, *_ = np.linalg.lstsq(np.array(columns).T, signal[inside], rcond=None)
    return [complex(fit[2 + 2 * k], -fit[3 + 2 * k]) for k in range(len(frequencies))]


# CORE AT DC
# The pump is the core's only clocked block. With it replaced by a bench source at its
# pumped average, the rest of the core has a true operating point at either load.

BIAS_NETS = {"ib_ea": "Xea", "ib_gd": "Xgd", "ib_ff": "Xff"}
OP_NETS = ["VDD", "VOUT", "VG", "EA_OUT", "FB", "FB_SENSE", "VREF", "RAIL_OK", "ib_ea", "ib_gd", "ib_ff", "ib_cmp",
           "ib_su", "ib_vd"]


def core_body(path):
    lines = Path(path).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt ldo_core ")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1:
        raise BlockError(f"{path}: expected one ldo_core subcircuit")
    body = []
    pumps = 0
    for line in lines[starts[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0] == "Xpump":
            pumps += 1
            continue
        if words and words[0] in BIAS_NETS.values():
            net = next(net for net, instance in BIAS_NETS.items() if instance == words[0])
            if words.count(net) != 1:
                raise BlockError(f"{path}: {words[0]} does not take {net} once")
            words[words.index(net)] = f"{net}_meter"
            line = " ".join(words) + f"\nVmeter_{net} {net} {net}_meter 0"
        body.append(line)
    if pumps != 1:
        raise BlockError(f"{path}: expected one Xpump line, found {pumps}")
    return "\n".join(body)


def wire_loads(path):
    loads = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw_") and words[2] == "VSS":
            loads[words[1]] = spice_number(words[3])
    if not loads:
        raise BlockError(f"{path}: no wire loads found")
    return loads


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BlockError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def operating_point(runner, vaux, iload):
    body = f"""* CORE WITHOUT ITS PUMP
{core_body(runner.root / "ip" / "ldo_core.sp")}

* BENCH
Vsupply vsrc VSS {{vdd}}
Rsupply vsrc VDD 1
Vground VSS 0 0
Vaux VAUX VSS {vaux:.6g}
Vref vrefs VSS 0.4
Rref vrefs VREF 1k
Vclock CLK VSS 0
Vcode_high T4 VSS {{vdd}}
Vcode_low T0 VSS 0
Rcode1 T1 T0 1
Rcode2 T2 T0 1
Rcode3 T3 T0 1
Vcmp_off CMP_EN VSS 0
Rstrobe CMP_STROBE CMP_EN 1
Vsense VSENSE VOUT 0
Rload VOUT VSS {0.95 / iload:.6g}
XCload VOUT VSS cap_cmim w=365u l=365u

.control
set num_threads=1
op
{chr(10).join(f'echo "v_{net.lower()} = $&v({net})"' for net in OP_NETS)}
{chr(10).join(f'echo "i_{net} = $&i(vmeter_{net})"' for net in BIAS_NETS)}
echo "i_aux = $&i(vaux)"
.endc"""
    log = runner.run(f"op_{iload * 1e3:g}ma", "LDO core at DC with VAUX from a bench source", body)
    names = [f"v_{net.lower()}" for net in OP_NETS] + [f"i_{net}" for net in BIAS_NETS] + ["i_aux"]
    point = read_figures(log, names)
    point["vaux"] = vaux
    point["iload"] = iload
    return point


# BLOCK SMALL-SIGNAL RUNS
# Each block is biased from bench sources at the operating point, with a copy for each
# port that is driven. The currents into the ports give the columns of its admittance
# matrix, and the feed-forward's inner nets give its stage gain and branch currents.
# In the copy driven from the supply, a block draws its bias current from its own copy of
# ldo_bias on that supply, because the bias block's outputs move with VDD.

AC_GRID = "dec 20 1k 100meg"


class Block:

    def __init__(self, name, cell, ports, driven, measured, probes=(), load="", bias=None, follow=()):
        self.name = name
        self.load = load            # next stage, formatted with the copy's nodes
        self.cell = cell
        self.ports = ports          # (port, source), source "v:NET", "i:NET", "gnd" or "=PORT"
        self.driven = driven
        self.measured = measured
        self.probes = probes        # inner nets read in every copy
        self.bias = bias            # (port, bias output) fed from ldo_bias in the "vdd" copy
        self.follow = follow        # ports at VDD level that carry the supply's tone there (RAIL_OK)

    def deck(self, op):
        lines = [f"* {self.name.upper()}"]
        for drive in self.driven:
            nodes = {}
            supplied = drive == "vdd" and self.bias is not None
            if supplied:
                supply = f"{self.name}_vdd_supply"
                lines.append(f"V{supply} {supply} VSS dc {op_value(op, 'VDD'):.6g} ac 1")
                lines.append(bias_copy(op, supply, f"{self.name}_vdd", *self.bias))
            for port, source in self.ports:
                node = f"{self.name}_{drive}_{port}".lower()
                if supplied and port == "vdd":
                    node = supply
                elif supplied and port == self.bias[0]:
                    pass
                elif source == "gnd":
                    node = "VSS"
                elif source.startswith("c:"):
                    lines.append(f"C{node} {node} VSS {source[2:]}")
                elif source.startswith("="):
                    node = nodes[source[1:]]
                elif source.startswith("v:"):
                    ac = " ac 1" if port == drive or (supplied and port in self.follow) else ""
                    lines.append(f"V{node} {node} VSS dc {op_value(op, source[2:]):.6g}{ac}")
                elif source.startswith("i:"):
                    ac = " ac 1" if port == drive else ""
                    lines.append(f"I{node} {node} VSS dc {abs(op_value(op, source[2:])):.6g}{ac}")
                else:
                    raise BlockError(f"{self.name}: unknown source {source}")
                nodes[port] = node
            lines.append(f"X{self.name}_{drive} {' '.join(nodes[port] for port, _ in self.ports)} {self.cell}")
            if self.load:
                lines.append(self.load.format(copy=f"{self.name}_{drive}", **nodes))
        return "\n".join(lines)

    def vectors(self):
        names = []
        for drive in self.driven:
            names += [f"i(v{self.name}_{drive}_{port})".lower() for port in self.measured]
            names += [f"v(x{self.name}_{drive}.{net})".lower() for net in self.probes]
        return names


BIAS_OUTPUTS = ("ib_ea", "ib_cmp", "ib_gd", "ib_su", "ib_vd", "ib_ff")


def bias_copy(op, supply, copy, port, output):
    # ldo_bias on the copy's supply, one output into the block's port, the rest held at their points
    lines = []
    nodes = []
    for net in BIAS_OUTPUTS:
        if net == output:
            nodes.append(f"{copy}_{port}")
        else:
            nodes.append(f"{copy}_bias_{net}")
            lines.append(f"V{copy}_bias_{net} {copy}_bias_{net} VSS dc {op_value(op, net):.6g}")
    return "\n".join([f"X{copy}_bias {supply} VSS {' '.join(nodes)} ldo_bias"] + lines)


def op_value(op, name):
    key = name if name in op else f"v_{name.lower()}"
    if key not in op:
        raise BlockError(f"the operating point has no {name}")
    return op[key]


BLOCKS = [
    Block("pass", "ldo_pass", [("d", "v:VDD"), ("g", "v:VG"), ("s", "v:VOUT"), ("b", "gnd")],
          driven=["d", "g", "s"], measured=["d", "g", "s"]),
    Block("ea", "ldo_ea", [("vdd", "v:VDD"), ("vss", "gnd"), ("inp", "v:FB"), ("inn", "v:VREF"),
                           ("out", "v:EA_OUT"), ("ib", "i:i_ib_ea")],
          driven=["vdd", "inp", "out", "ib"], measured=["inp", "out"], bias=("ib", "ib_ea")),
    Block("gd", "ldo_gd", [("vaux", "v:vaux"), ("vss", "gnd"), ("in", "v:EA_OUT"), ("ref", "v:VREF"),
                           ("vg", "v:VG"), ("ib", "i:i_ib_gd"), ("en", "v:RAIL_OK")],
          driven=["vdd", "vaux", "in", "vg", "ib"], measured=["in", "vg"], bias=("ib", "ib_gd"), follow=("en",)),
    Block("ff", "ldo_ff", [("vdd", "v:VDD"), ("vss", "gnd"), ("ib", "i:i_ib_ff"), ("vg", "v:VG")],
          driven=["vdd", "vg", "ib"], measured=["vg"], probes=["out"], bias=("ib", "ib_ff")),
    Block("div", "ldo_div", [("vsense", "v:VOUT"), ("vss", "gnd"), ("vdd", "v:VDD"), ("fb", "v:FB"),
                             ("fb_sense", "c:15f"), ("t0", "gnd"), ("t1", "gnd"), ("t2", "gnd"),
                             ("t3", "gnd"), ("t4", "=vdd")],
          driven=["vsense", "vdd", "fb"], measured=["vsense", "fb"],
          load="Vcmp_{copy}_ref {copy}_vref VSS 0.4\nVcmp_{copy}_ib {copy}_ib VSS {{ib_cmp}}\n"
               "Xcmp_{copy} {vdd} VSS {fb_sense} {copy}_vref VSS VSS {copy}_cmp_out {copy}_ib ldo_cmp"),
]


LOAD = Block("load", "cap_cmim w=365u l=365u", [("p", "v:VOUT"), ("m", "gnd")], driven=["p"], measured=["p"])


class Filter:
    # the pump's output filter, its devices copied from the netlist under test

    name = "filter"

    def __init__(self, netlist):
        lines = Path(netlist).read_text().splitlines()
        inside = False
        self.devices = []
        for line in lines:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1] == "ldo_pump"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Xx" and len(words) > 4:
                pins = set(words[1:3])
                if (pins == {"vp", "VAUX"} and "rppd" in words) or (pins == {"VAUX", "VSS"} and "cap_cmim" in words):
                    names = {"vp": "filter_vp", "VAUX": "filter_aux"}
                    self.devices.append(" ".join([words[0] + "_filter"] + [names.get(w, w) for w in words[1:]]))
        if not any("rppd" in line for line in self.devices) or not any("cap_cmim" in line for line in self.devices):
            raise BlockError("the pump's filter resistor and capacitors are not in the netlist")

    def deck(self, op):
        return "* PUMP FILTER\n" + f"Vfilter_vp filter_vp VSS dc {op['vaux']:.6g} ac 1\n" + "\n".join(self.devices)

    def vectors(self):
        return ["i(vfilter_vp)"]


def block_runs(runner, op, tag):
    parts = BLOCKS + [LOAD, Filter(runner.netlist)]
    loads = "\n\n".join(block.deck(op) for block in parts).replace("{ib_cmp}", f"{op['v_ib_cmp']:.6g}")
    vectors = [name for block in parts for name in block.vectors()]
    body = f"""{loads}
Vground VSS 0 0

.control
set num_threads=1
ac {AC_GRID}
wrdata blocks_{tag}.dat {' '.join(vectors)}
.endc"""
    runner.run(f"blocks_{tag}", "LDO blocks at the operating point, one copy for each driven port", body)
    frequency, columns = read_complex_table(runner.folder / f"blocks_{tag}.dat", len(vectors))
    return frequency, dict(zip(vectors, columns))


def read_complex_table(path, count):
    table = read_table(path, count, 3)
    frequency = table[:, 0]
    for k in range(count):
        if not np.allclose(table[:, 3 * k], frequency, rtol=1e-9):
            raise BlockError(f"{path.name}: column {k} is on another frequency grid")
    return frequency, [table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k in range(count)]


def read_table(path, count, width):
    # wrdata: each vector as its scale and then one (real) or two (complex) columns
    if not path.is_file():
        raise BlockError(f"no block result {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width * count:
            raise BlockError(f"{path.name}:{number}: {len(fields)} fields, expected {width * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BlockError(f"{path.name}:{number}: not a number")
    if len(rows) < 2:
        raise BlockError(f"{path.name} holds {len(rows)} frequencies")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BlockError(f"{path.name} holds a value that is not finite")
    return table


# BLOCK NOISE
# Each block's noise is read as a voltage at one port, held to its operating point through a
# noiseless resistor, so that the model can turn it into a current with the port's admittance.
# The bias currents are noiseless in the other blocks' runs and come from the bias block's own.

NOISE_GRID = "dec 20 10k 100meg"
HOLD_OHM = 10e3


def noise_deck(op):
    hold = f"{HOLD_OHM:g} noisy=0"
    return f"""* ERROR AMPLIFIER, INPUT-REFERRED
Vn_ea_vdd n_ea_vdd VSS dc {op['v_vdd']:.6g}
Vn_ea_inp n_ea_inp VSS dc {op['v_fb']:.6g} ac 1
Vn_ea_inn n_ea_inn VSS dc {op['v_vref']:.6g}
Vn_ea_hold n_ea_hold VSS dc {op['v_ea_out']:.6g}
Rn_ea_hold n_ea_hold n_ea_out {hold}
In_ea_ib n_ea_ib VSS dc {abs(op['i_ib_ea']):.6g}
Xn_ea n_ea_vdd VSS n_ea_inp n_ea_inn n_ea_out n_ea_ib ldo_ea

* DIVIDER AT FB, OPEN
Vn_div_vsense n_div_vsense VSS dc {op['v_vout']:.6g} ac 1
Vn_div_vdd n_div_vdd VSS dc {op['v_vdd']:.6g}
Cn_div_fb_sense n_div_fb_sense VSS 15f
Xn_div n_div_vsense VSS n_div_vdd n_div_fb n_div_fb_sense VSS VSS VSS VSS n_div_vdd ldo_div

* GATE DRIVER AT VG
Vn_gd_vaux n_gd_vaux VSS dc {op['vaux']:.6g}
Vn_gd_in n_gd_in VSS dc {op['v_ea_out']:.6g} ac 1
Vn_gd_ref n_gd_ref VSS dc {op['v_vref']:.6g}
Vn_gd_en n_gd_en VSS dc {op['v_rail_ok']:.6g}
Vn_gd_hold n_gd_hold VSS dc {op['v_vg']:.6g}
Rn_gd_hold n_gd_hold n_gd_vg {hold}
In_gd_ib n_gd_ib VSS dc {abs(op['i_ib_gd']):.6g}
Xn_gd n_gd_vaux VSS n_gd_in n_gd_ref n_gd_vg n_gd_ib n_gd_en ldo_gd

* FEED-FORWARD AT VG
Vn_ff_vdd n_ff_vdd VSS dc {op['v_vdd']:.6g} ac 1
Vn_ff_hold n_ff_hold VSS dc {op['v_vg']:.6g}
Rn_ff_hold n_ff_hold n_ff_vg {hold}
In_ff_ib n_ff_ib VSS dc {abs(op['i_ib_ff']):.6g}
Xn_ff n_ff_vdd VSS n_ff_ib n_ff_vg ldo_ff

* BIAS BLOCK AT ITS OUTPUTS
Vn_bias_vdd n_bias_vdd VSS dc {op['v_vdd']:.6g} ac 1
""" + "\n".join(f"Vn_bias_{net} n_bias_{net}_hold VSS dc {op['v_' + net]:.6g}\n"
                 f"Rn_bias_{net} n_bias_{net}_hold n_bias_{net} {1e3:g} noisy=0"
                 for net in ("ib_ea", "ib_cmp", "ib_gd", "ib_su", "ib_vd", "ib_ff")) + """
Xn_bias n_bias_vdd VSS n_bias_ib_ea n_bias_ib_cmp n_bias_ib_gd n_bias_ib_su n_bias_ib_vd n_bias_ib_ff ldo_bias"""


NOISE_OUTPUTS = [("ea", "v(n_ea_out)", "vn_ea_inp", "inoise_spectrum"),
                 ("div", "v(n_div_fb)", "vn_div_vsense", "onoise_spectrum"),
                 ("gd", "v(n_gd_vg)", "vn_gd_in", "onoise_spectrum"),
                 ("ff", "v(n_ff_vg)", "vn_ff_vdd", "onoise_spectrum"),
                 ("ib_ea", "v(n_bias_ib_ea)", "vn_bias_vdd", "onoise_spectrum"),
                 ("ib_gd", "v(n_bias_ib_gd)", "vn_bias_vdd", "onoise_spectrum"),
                 ("ib_ff", "v(n_bias_ib_ff)", "vn_bias_vdd", "onoise_spectrum")]


def noise_runs(runner, op, tag):
    analyses = []
    for name, output, source, spectrum in NOISE_OUTPUTS:
        summary = " 1" if name == "div" else ""
        analyses.append(f"noise {output} {source} {NOISE_GRID}{summary}\n"
                        + ("print all\n" if summary else "")
                        + f"setplot previous\nwrdata noise_{tag}_{name}.dat {spectrum}\ndestroy all")
    body = f"""{noise_deck(op)}
Vground VSS 0 0
.options sparse

.control
set num_threads=1
{chr(10).join(analyses)}
.endc"""
    log = runner.run(f"noise_{tag}", "LDO blocks' noise at the operating point", body)
    spectra = {}
    for name, *_ in NOISE_OUTPUTS:
        frequency, (density,) = read_real_table(runner.folder / f"noise_{tag}_{name}.dat", 1)
        spectra[name] = density ** 2
    resistors = resistor_noise(log, "xn_div")
    return frequency, spectra, resistors


def resistor_noise(log, instance):
    # the divider's listing must hold thermal noise from its rppd bodies (r3_cmc devices)
    total = 0.0
    count = 0
    for name, value in re.findall(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        if f".{instance}." in name and name.endswith("_body thermal noise") and float(value) > 0:
            total += float(value) ** 2
            count += 1
    if count == 0:
        raise BlockError("the divider's rppd resistors show no thermal noise in the listing")
    return count, math.sqrt(total)


def read_real_table(path, count):
    table = read_table(path, count, 2)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


# MISMATCH OF THE TRIM PATH
# Each copy of a block draws its own mismatch from the kit's mismatch libraries, so one run
# holds every sample. The trim leaves the comparator's offset and the sense tap's ratio error.

SAMPLES = 20
BIAS_LOADS = ("ib_ea", "ib_gd", "ib_su", "ib_vd", "ib_ff")


def mismatch_header(runner):
    lines = []
    changed = 0
    for line in Path(runner.header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[2].startswith(("mos_", "res_")):
            words[2] += "_mismatch"
            changed += 1
            line = " ".join(words)
        lines.append(line)
    if changed < 3:
        raise BlockError("the corner header has no MOS and resistor libraries to switch to mismatch")
    path = runner.folder / "header_mismatch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch_runs(runner, op):
    header = mismatch_header(runner)
    spread = divider_spread(runner, op, header)
    offsets = comparator_offsets(runner, op, header) * op["v_vout"] / op["v_vref"]
    spread["comparator_sigma_mv"] = 1e3 * float(np.std(offsets, ddof=1))
    spread["comparator_mean_mv"] = 1e3 * float(np.mean(offsets))
    return spread


def divider_spread(runner, op, header):
    copies = [f"Xdiv{k} sense VSS VDD fb{k} fs{k} t0 VSS VSS VSS VDD ldo_div\nCfs{k} fs{k} VSS 15f"
              for k in range(SAMPLES)]
    sense = " ".join(f"v(fs{k})" for k in range(SAMPLES))
    tap = " ".join(f"v(fb{k})" for k in range(SAMPLES))
    body = f"""* SAMPLES
{chr(10).join(copies)}

* BENCH
Vsupply VDD VSS {op['v_vdd']:.6g}
Vground VSS 0 0
Vsense sense VSS {op['v_vout']:.6g}
Vcode t0 VSS 0

.control
set num_threads=1
dc vcode 0 {op['v_vdd']:.6g} {op['v_vdd']:.6g}
wrdata mismatch_sense.dat {sense}
wrdata mismatch_tap.dat {tap}
.endc"""
    runner.run("mismatch", "Trim divider copies under mismatch", body, header=header)
    # rows: code 16, then code 17
    sense = read_rows(runner.folder / "mismatch_sense.dat", SAMPLES, 2)[0]
    tap = read_rows(runner.folder / "mismatch_tap.dat", SAMPLES, 2)

    # the trim ends where the fixed sense tap meets VREF, and each code moves the EA's tap
    trimmed = op["v_vref"] * op["v_vout"] / sense
    step = op["v_vref"] * op["v_vout"] * (1 / tap[1] - 1 / tap[0])
    return {"lsb_mv": 1e3 * float(np.mean(step)), "divider_sigma_mv": 1e3 * float(np.std(trimmed, ddof=1))}


# WHOLE COMPARATOR UNDER MISMATCH
# Every copy is strobed as the trim strobes it, from its own ldo_bias copy, with INP fed through the
# sense tap's 13 kohm and INN from VREF through 1 kohm, so the preamplifier, the latch and the kick
# all act on the decision. Between strobes a bench integrator moves each copy's input against its
# last decision by halving steps, a successive-approximation search like the trim's own.

STROBES = 6
FIRST_STEP_V = 1.6e-3           # reaches trips within 3.1 mV of VREF at the input, about 7 sigma, to 0.1 mV
STROBE_PERIOD_S = 200e-9
FIRST_STROBE_S = 100e-9
STEP_FROM_S = 10e-9             # after the decision, so the input is still for 150 ns at the next strobe
STEP_RAMP_S = 5e-9
STEP_FLAT_S = 30e-9
STEP_CAPACITANCE = 100e-12
READ_BEFORE_S = 2e-9            # the input, just before each strobe edge
DECISION_AFTER_S = 90e-9        # the held decision, before the strobe falls


def step_schedule():
    # current into every copy's integrator, in uA, a trapezoid after each strobe but the last
    points = [(0.0, 0.0)]
    for n in range(STROBES - 1):
        begin = FIRST_STROBE_S + n * STROBE_PERIOD_S + STEP_FROM_S
        current = 1e6 * FIRST_STEP_V / 2 ** n * STEP_CAPACITANCE / (STEP_FLAT_S + STEP_RAMP_S)
        points += [(begin, 0.0), (begin + STEP_RAMP_S, current), (begin + STEP_RAMP_S + STEP_FLAT_S, current),
                   (begin + 2 * STEP_RAMP_S + STEP_FLAT_S, 0.0)]
    return " ".join(f"{t:.6g} {value:.6g}" for t, value in points)


def comparator_offsets(runner, op, header):
    vdd = op["v_vdd"]
    copies = []
    for k in range(SAMPLES):
        loads = " ".join(f"b{k}_{net}" for net in ("ib_ea", "ib_cmp", "ib_gd", "ib_su", "ib_vd", "ib_ff"))
        copies.append(f"Xbias{k} VDD VSS {loads} ldo_bias\n"
                      + "\n".join(f"Vb{k}_{net} b{k}_{net} VSS {op['v_' + net]:.6g}" for net in BIAS_LOADS)
                      + f"\nCstep{k} in{k} base {STEP_CAPACITANCE:g}\nRstep{k} in{k} base 1meg"
                      + f"\nBstep{k} in{k} base I=1e-6*v(steps)*(2*v(out{k})/{vdd:.6g}-1)"
                      + f"\nRinp{k} in{k} inp{k} 13k\nRinn{k} VREF inn{k} 1k"
                      + f"\nXstrobe{k} strobe{k} strobe_a VDD VSS sg13g2_buf_1"
                      + f"\nXcmp{k} VDD VSS inp{k} inn{k} en strobe{k} out{k} b{k}_ib_cmp ldo_cmp"
                      + f"\nXload{k} out{k}_load out{k} VDD VSS sg13g2_buf_1")
    stop = FIRST_STROBE_S + (STROBES - 1) * STROBE_PERIOD_S + DECISION_AFTER_S + 10e-9
    columns = " ".join(f"v(inp{k})-v(inn{k}) v(out{k})" for k in range(SAMPLES))
    saves = " ".join(f"v(inp{k}) v(inn{k}) v(out{k})" for k in range(SAMPLES))
    high = STROBE_PERIOD_S / 2 - 0.2e-9
    body = f"""* SAMPLES
{chr(10).join(copies)}

* BENCH
Vsupply VDD VSS {vdd:.6g}
Vground VSS 0 0
Vref VREF VSS {op['v_vref']:.6g}
Vbase base VSS {op['v_vref']:.6g}
Vsteps steps VSS pwl({step_schedule()})
Venable enable_s VSS {vdd:.6g}
Renable enable_s enable_a 50
Xenable en enable_a VDD VSS sg13g2_buf_1
Vstrobe strobe_s VSS pulse(0 {vdd:.6g} {FIRST_STROBE_S:g} 0.2n 0.2n {high:.6g} {STROBE_PERIOD_S:g})
Rstrobe strobe_s strobe_a 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save {saves}
tran 1n {stop:.6g} 0 20n
linearize
wrdata comparator_search.dat {columns}
.endc"""
    runner.run("comparator_search", "Whole comparator copies under mismatch, strobed in a search", body, header=header)
    try:
        time, columns = read_wrdata(runner.folder / "comparator_search.dat", 2 * SAMPLES)
    except DataError as error:
        raise BlockError(str(error))
    return np.array([comparator_trip(*strobed(time, columns[2 * k], columns[2 * k + 1], vdd))
                     for k in range(SAMPLES)])


def strobed(time, difference, output, vdd):
    # the input just before each strobe edge and the decision that the edge latched
    edges = FIRST_STROBE_S + STROBE_PERIOD_S * np.arange(STROBES)
    if time[0] > edges[0] - READ_BEFORE_S or time[-1] < edges[-1] + DECISION_AFTER_S:
        raise BlockError("the comparator run does not cover its strobes")
    inputs = np.interp(edges - READ_BEFORE_S, time, difference)
    levels = np.interp(edges + DECISION_AFTER_S, time, output)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise BlockError("a comparator decision is neither low nor high")
    return inputs, levels > 0.5 * vdd


def comparator_trip(inputs, decisions):
    # the trip lies between the highest input decided low and the lowest decided high
    low = [x for x, high in zip(inputs, decisions) if not high]
    high = [x for x, high in zip(inputs, decisions) if high]
    if not low or not high:
        raise BlockError("a comparator copy decided alike at every strobe; its trip is out of the search's reach")
    if max(low) >= min(high):
        raise BlockError("a comparator copy decided high below an input that it decided low")
    return (max(low) + min(high)) / 2


def read_rows(path, count, rows):
    # wrdata of a sweep: one row a point, each vector as a pair of sweep value and value
    if not path.is_file():
        raise BlockError(f"no block result {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != rows or any(len(fields) != 2 * count for fields in lines):
        raise BlockError(f"{path.name}: expected {rows} rows of {2 * count} fields")
    try:
        values = np.array([[float(field) for field in fields[1::2]] for fields in lines])
    except ValueError:
        raise BlockError(f"{path.name}: not a number")
    if not np.all(np.isfinite(values)):
        raise BlockError(f"{path.name} holds a value that is not finite")
    return values
