#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# DEVICES AND CORNERS

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"

WIDTH_UM = 10.0
FINGERS = 6
Z1_UM = 0.34  # outer diffusion length, as in the kit subcircuit
Z2_UM = 0.38  # shared diffusion length

# PMOS tables hold magnitudes (VSG, VSD, VBS and |ID|), as PSP reports them.
DEVICES = {
    "lv_nmos": dict(cell="sg13_lv_nmos", lib="cornerMOSlv.lib", sign=1,
                    lengths=[0.13, 0.5, 1.0, 2.0, 4.0], vgs_max=1.5, vgs_step=0.01,
                    vds=[0.1, 0.19, 0.3, 0.6], vsb=[0.0, 0.95]),
    "lv_pmos": dict(cell="sg13_lv_pmos", lib="cornerMOSlv.lib", sign=-1,
                    lengths=[0.13, 0.5, 1.0, 2.0, 4.0], vgs_max=1.5, vgs_step=0.01,
                    vds=[0.1, 0.19, 0.3, 0.6], vsb=[0.0]),
    # hv nmos is modelled from L = 0.45 um (pmos from 0.40 um), so both start at 0.45
    "hv_nmos": dict(cell="sg13_hv_nmos", lib="cornerMOShv.lib", sign=1,
                    lengths=[0.45, 0.5, 1.0, 2.0, 4.0], vgs_max=2.5, vgs_step=0.02,
                    vds=[0.2, 0.5, 1.0], vsb=[0.0]),
    "hv_pmos": dict(cell="sg13_hv_pmos", lib="cornerMOShv.lib", sign=-1,
                    lengths=[0.45, 0.5, 1.0, 2.0, 4.0], vgs_max=2.5, vgs_step=0.02,
                    vds=[0.2, 0.5, 1.0], vsb=[0.0]),
}

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "slow": ("mos_ss", -40.0),
    "fast": ("mos_ff", 105.0),
    "tt_hot": ("mos_tt", 105.0),
    "ss_hot": ("mos_ss", 105.0),
}

# Small-signal values are the PSP operating-point variables read through OSDI
# (@n.xm0.nsg13_lv_nmos[gm] and so on), not finite differences. PSP keeps the
# overlap capacitances apart, so cgg, cgs and cgd below add cgsol and cgdol back
# in. That sum matched the gate and drain currents of an .ac run.
OP_VARS = ["ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cgd",
           "cgsol", "cgdol", "vgs", "vds", "vsb"]

COLUMNS = ["l_um", "vds_v", "vsb_v", "vgs_v", "id_ua_per_um", "gm_over_id_per_v",
           "gm_over_gds", "ft_ghz", "cgg_ff_per_um", "cgs_ff_per_um", "cgd_ff_per_um",
           "vth_v", "vdsat_v", "gm_us_per_um", "gds_us_per_um", "gmb_over_gm",
           "ic", "ispec_na_per_sq"]

ISPEC_LENGTH_UM = 2.0
IC_ONE_RATIO = 2.0 / (1.0 + math.sqrt(5.0))
DONE_MARK = "gmid_sweep_done"


class GmidError(Exception):
    pass


# DECK

def junction_geometry(width_um, fingers):
    """Diffusion areas (um2) and perimeters (um) as the kit subcircuit computes them."""
    finger = width_um / fingers
    if fingers % 2:
        area = finger * (Z1_UM + (fingers - 1) / 2 * Z2_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + Z1_UM + (fingers - 1) / 2 * Z2_UM)
        return dict(as_=area, ad=area, ps=perimeter, pd=perimeter)
    inner = max(0, (fingers - 2) / 2)
    return dict(as_=finger * (2 * Z1_UM + inner * Z2_UM),
                ad=finger * Z2_UM / 2 * fingers,
                ps=2 * (finger * (2 + inner) + 2 * Z1_UM + inner * Z2_UM),
                pd=(finger + Z2_UM) * fingers)


def bias_points(device):
    spec = DEVICES[device]
    return [(length, vds, vsb) for length in spec["lengths"]
            for vds in spec["vds"] for vsb in spec["vsb"]]


def sweep_points(device):
    spec = DEVICES[device]
    return int(round(spec["vgs_max"] / spec["vgs_step"])) + 1


def vector_name(device, index, var):
    return "@n.xm%d.n%s[%s]" % (index, DEVICES[device]["cell"], var)


def vector_names(device, count=None):
    count = len(bias_points(device)) if count is None else count
    return [vector_name(device, k, var) for k in range(count) for var in OP_VARS]


def model_dir(models):
    if models:
        return Path(models).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set, so the %s models cannot be found" % KIT)
    return Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"


def spiceinit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set, so the kit's .spiceinit (OSDI loading) cannot be found")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise GmidError("kit .spiceinit missing: %s" % path)
    return path


def write_deck(device, corner, models, data_file):
    spec = DEVICES[device]
    section, temp = CORNERS[corner]
    lib = model_dir(models) / spec["lib"]
    if not lib.is_file():
        raise GmidError("model library missing: %s" % lib)
    sign = spec["sign"]
    geometry = junction_geometry(WIDTH_UM, FINGERS)
    lines = ["gmid sweep %s %s" % (device, corner),
             ".lib %s %s" % (lib, section),
             ".temp %g" % temp,
             "vg g 0 0"]
    # Source at ground and body at -VSB, so the swept gate voltage is VGS.
    for k, (length, vds, vsb) in enumerate(bias_points(device)):
        lines += ["vd%d d%d 0 %g" % (k, k, sign * vds),
                  "vb%d b%d 0 %g" % (k, k, -sign * vsb),
                  "xm%d d%d g 0 b%d %s w=%gu l=%gu ng=%d as=%.4gp ad=%.4gp ps=%.4gu pd=%.4gu"
                  % (k, k, k, spec["cell"], WIDTH_UM, length, FINGERS,
                     geometry["as_"], geometry["ad"], geometry["ps"], geometry["pd"])]
    lines += [".control", "set num_threads=1"]
    for k in range(len(bias_points(device))):
        lines.append("save " + " ".join(vector_name(device, k, var) for var in OP_VARS))
    lines += ["dc vg 0 %g %g" % (sign * spec["vgs_max"], sign * spec["vgs_step"]),
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=9",
              "wrdata %s all" % data_file,
              "echo %s" % DONE_MARK,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# NGSPICE OUTPUT

def parse_wrdata(text, names, rows):
    """Read ngspice wrdata text strictly: every name present, every line whole and finite."""
    lines = text.splitlines()
    if not lines:
        raise GmidError("ngspice output is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise GmidError("ngspice output lacks %d vectors, first %s" % (len(missing), missing[0]))
    index = {name: header.index(name) for name in names}
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise GmidError("ngspice output line %d has %d fields, header has %d"
                            % (number, len(fields), len(header)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError("ngspice output line %d has a field that is not a number" % number)
        if not all(math.isfinite(value) for value in values):
            raise GmidError("ngspice output line %d holds nan or inf" % number)
        data.append(values)
    if len(data) != rows:
        raise GmidError("ngspice output has %d sweep points, expected %d" % (len(data), rows))
    array = np.array(data)
    return {name: array[:, column] for name, column in index.items()}


def check_log(log, returncode):
    fatal = ("error", "could not find", "unknown subckt", "no such vector", "fatal",
             "singular matrix", "timestep too small", "doanalyses")
    for line in log.splitlines():
        lowered = line.strip().lower()
        if any(lowered.startswith(word) or ("%s:" % word) in lowered for word in fatal):
            raise GmidError("ngspice reported: %s" % line.strip())
    if returncode != 0:
        raise GmidError("ngspice exited with code %d" % returncode)
    if DONE_MARK not in log:
        raise GmidError("ngspice stopped before the sweep was written")


# TABLES

def specific_current(ids, gm, length_um):
    """Ispec per square (A), read where gm n UT / ID = 2 / (1 + sqrt 5).

    That is IC = 1 in the EKV form gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)), with
    n UT = 1 / peak gm/ID. The curve is the 2 um one at VSB = 0 and the highest
    VDS of the same device and corner, and IC = ID / (Ispec W / L) in every row.
    """
    on = ids > 1e-15
    ratio = np.zeros_like(ids)
    ratio[on] = gm[on] / ids[on]
    peak = int(np.argmax(ratio))
    normalised = ratio[peak:] / ratio[peak]
    if normalised[-1] > IC_ONE_RATIO:
        raise GmidError("the 2 um curve never reaches IC = 1, so Ispec cannot be read")
    above = int(np.argmax(normalised < IC_ONE_RATIO))
    # log-linear interpolation between the two points that bracket IC = 1
    low, high = peak + above - 1, peak + above
    fraction = (normalised[above - 1] - IC_ONE_RATIO) / (normalised[above - 1] - normalised[above])
    current = math.exp(math.log(ids[low]) + fraction * (math.log(ids[high]) - math.log(ids[low])))
    return current * length_um / WIDTH_UM


def build_table(device, corner, vectors):
    spec = DEVICES[device]
    points = bias_points(device)

    def var(k, name):
        return vectors[vector_name(device, k, name)]

    reference = [k for k, (length, vds, vsb) in enumerate(points)
                 if length == ISPEC_LENGTH_UM and vds == max(spec["vds"]) and vsb == 0.0][0]
    ispec = specific_current(var(reference, "ids"), var(reference, "gm"), ISPEC_LENGTH_UM)

    rows = []
    for k, (length, vds, vsb) in enumerate(points):
        ids, gm, gds, gmb = var(k, "ids"), var(k, "gm"), var(k, "gds"), var(k, "gmb")
        cgg = var(k, "cgg") + var(k, "cgsol") + var(k, "cgdol")
        cgs = var(k, "cgs") + var(k, "cgsol")
        cgd = var(k, "cgd") + var(k, "cgdol")
        if np.any(cgg <= 0):
            raise GmidError("%s %s: gate capacitance not positive at L = %g um" % (device, corner, length))
        if np.any(np.abs(var(k, "vds") - vds) > 1e-6) or np.any(np.abs(var(k, "vsb") - vsb) > 1e-6):
            raise GmidError("%s %s: model bias differs from the deck at L = %g um" % (device, corner, length))
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_over_id = np.where(ids > 0, gm / ids, np.nan)
            intrinsic_gain = np.where(gds > 0, gm / gds, np.nan)
            gmb_ratio = np.where(gm > 0, gmb / gm, np.nan)
        ft = gm / (2 * math.pi * cgg)
        ic = ids / (ispec * WIDTH_UM / length)
        for j in range(len(ids)):
            rows.append([length, vds, vsb, round(var(k, "vgs")[j], 6), ids[j] / WIDTH_UM * 1e6,
                         gm_over_id[j], intrinsic_gain[j], ft[j] * 1e-9,
                         cgg[j] / WIDTH_UM * 1e15, cgs[j] / WIDTH_UM * 1e15,
                         cgd[j] / WIDTH_UM * 1e15, var(k, "vth")[j], var(k, "vdss")[j],
                         gm[j] / WIDTH_UM * 1e6, gds[j] / WIDTH_UM * 1e6, gmb_ratio[j],
                         ic[j], ispec * 1e9])
    return rows, ispec


def write_csv(path, rows):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join("%.6g" % value for value in row) + "\n")


def sweep(device, corner, out_dir, models=None):
    if device not in DEVICES:
        raise GmidError("unknown device %s (known: %s)" % (device, ", ".join(DEVICES)))
    if corner not in CORNERS:
        raise GmidError("unknown corner %s (known: %s)" % (corner, ", ".join(CORNERS)))
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on PATH")
    table = Path(out_dir) / ("%s_%s.csv" % (device, corner))
    if table.exists():
        table.unlink()
    run_dir = Path(out_dir) / "run" / ("%s_%s" % (device, corner))
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit_path(), run_dir / ".spiceinit")
    data_file = run_dir / "sweep.txt"
    if data_file.exists():
        data_file.unlink()
    (run_dir / "sweep.sp").write_text(write_deck(device, corner, models, data_file.name))

    environment = dict(os.environ, PDK=KIT)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=run_dir, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "sweep.log").write_text(result.stdout)
    try:
        check_log(result.stdout, result.returncode)
        if not data_file.is_file():
            raise GmidError("ngspice wrote no sweep data")
        vectors = parse_wrdata(data_file.read_text(), vector_names(device), sweep_points(device))
        rows, ispec = build_table(device, corner, vectors)
    except GmidError as error:
        raise GmidError("%s %s: %s (log in %s)" % (device, corner, error, run_dir / "sweep.log"))
    write_csv(table, rows)
    return table, ispec


# LOOKUP

def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError("table missing: %s (run make gmid)" % path)
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if header != COLUMNS:
            raise GmidError("table %s has unexpected columns" % path)
        data = np.loadtxt(handle, delimiter=",", ndmin=2)
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def first_crossing(x, y, level):
    """x where y first reaches level from below, linear between samples."""
    above = np.nonzero(y >= level)[0]
    if len(above) == 0 or above[0] == 0 and y[0] > level:
        return None
    k = above[0]
    if k == 0:
        return float(x[0])
    return float(x[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (x[k] - x[k - 1]))


def lookup(table, length, vds, vsb, gm_over_id=None, id_per_um=None):
    """Interpolate along VGS at one grid point of L, VDS and VSB."""
    chosen = ((np.abs(table["l_um"] - length) < 1e-6) & (np.abs(table["vds_v"] - vds) < 1e-6)
              & (np.abs(table["vsb_v"] - vsb) < 1e-6))
    if not np.any(chosen):
        raise GmidError("no curve at L = %g um, VDS = %g V, VSB = %g V (L %s, VDS %s, VSB %s)"
                        % (length, vds, vsb, sorted(set(table["l_um"])),
                           sorted(set(table["vds_v"])), sorted(set(table["vsb_v"]))))
    curve = {name: values[chosen] for name, values in table.items()}
    order = np.argsort(curve["vgs_v"])
    curve = {name: values[order] for name, values in curve.items()}
    vgs = curve["vgs_v"]

    # Below the gm/ID peak the curve is leakage, and above it both targets are single-valued.
    ratio = np.nan_to_num(curve["gm_over_id_per_v"], nan=0.0)
    peak = int(np.argmax(ratio))
    if gm_over_id is not None:
        target = first_crossing(vgs[peak:], -ratio[peak:], -gm_over_id)
        if target is None:
            raise GmidError("gm/ID = %g 1/V is outside %.3g to %.3g on this curve"
                            % (gm_over_id, ratio[-1], ratio[peak]))
    else:
        current = curve["id_ua_per_um"][peak:]
        target = None
        if id_per_um > 0:
            target = first_crossing(vgs[peak:], np.log(np.maximum(current, 1e-30)), math.log(id_per_um))
        if target is None:
            raise GmidError("ID = %g uA/um is outside %.3g to %.3g on this curve"
                            % (id_per_um, current.min(), current.max()))
    return {name: float(np.interp(target, vgs, values)) for name, values in curve.items()}


# COMMAND LINE

def command_build(arguments):
    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in arguments.device for corner in arguments.corner]
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, arguments.jobs)) as pool:
        futures = {pool.submit(sweep, device, corner, out_dir, arguments.models): (device, corner)
                   for device, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                table, ispec = future.result()
                print("%s  Ispec = %.4g nA per square" % (table, ispec * 1e9))
            except GmidError as error:
                failures.append(str(error))
    for failure in failures:
        print("gmid: error: %s" % failure, file=sys.stderr)
    return 1 if failures else 0


def command_lookup(arguments):
    table = load_table(Path(arguments.tables) / ("%s_%s.csv" % (arguments.device, arguments.corner)))
    point = lookup(table, arguments.l, arguments.vds, arguments.vsb,
                   gm_over_id=arguments.gm_over_id, id_per_um=arguments.id_per_um)
    for name in ["vgs_v", "id_ua_per_um", "gm_over_id_per_v", "gm_over_gds", "ft_ghz",
                 "cgg_ff_per_um", "cgd_ff_per_um", "vth_v", "vdsat_v", "ic"]:
        print("%s = %.4g" % (name, point[name]))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the SG13G2 MOS devices")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="sweep devices and write CSV tables")
    build.add_argument("--device", nargs="+", default=list(DEVICES), choices=list(DEVICES))
    build.add_argument("--corner", nargs="+", default=list(CORNERS))
    build.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    build.add_argument("--models", help="model directory (default: the kit's ngspice models)")
    build.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")

    find = commands.add_parser("lookup", help="interpolate one operating point")
    find.add_argument("--device", required=True, choices=list(DEVICES))
    find.add_argument("--corner", required=True)
    find.add_argument("--l", type=float, required=True, help="length in um")
    find.add_argument("--vds", type=float, required=True)
    find.add_argument("--vsb", type=float, default=0.0)
    target = find.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-over-id", type=float)
    target.add_argument("--id-per-um", type=float, help="uA per um of width")
    find.add_argument("--tables", default=str(ROOT / "build" / "gmid"))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            unknown = [corner for corner in arguments.corner if corner not in CORNERS]
            if unknown:
                raise GmidError("unknown corner %s (known: %s)" % (unknown[0], ", ".join(CORNERS)))
            return command_build(arguments)
        if arguments.corner not in CORNERS:
            raise GmidError("unknown corner %s (known: %s)" % (arguments.corner, ", ".join(CORNERS)))
        return command_lookup(arguments)
    except GmidError as error:
        print("gmid: error: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
