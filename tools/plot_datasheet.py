#!/usr/bin/env python3
import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from blocks import TONES_HZ  # noqa: E402

CONFIG = "signoff/ldo.toml"
CORNER = "tt"
SCRIPT = "tools/plot_datasheet.py"
JOBS = 4

# RUNS
# name: bench and load, the longest first so that the short ones fill in behind them
RUNS = {
    "steady_0.2ma": ("steady", "0.2e-3"),
    "steady_2ma": ("steady", "2e-3"),
    "startup": ("startup", None),
    "model": ("model", None),
    "loadstep": ("loadstep", None),
    "noise_0.2ma": ("noise", "0.2e-3"),
    "noise_2ma": ("noise", "2e-3"),
}
LOADS = {"0.2ma": "0.2 mA", "2ma": "2 mA"}

MODEL_COLUMNS = ["f_hz"] + [f"{quantity}_{load}_{unit}" for load in LOADS
                            for quantity, unit in (("psr", "db"), ("zout", "ohm"), ("loop", "db"), ("loop", "deg"))]
STARTUP_VECTORS = ["time", "v(VDD)", "v(xtop.xcore.vaux)", "v(VOUT)", "v(READY)"]
LOADSTEP_VECTORS = ["time", "v(VOUT)", "@iload[current]"]
NOISE_BLOCKS = {"ea": "error amplifier", "div": "divider", "gd": "gate driver", "ff": "supply feed-forward",
                "ib_ea": "bias of the error amplifier", "ib_gd": "bias of the gate driver",
                "ib_ff": "bias of the feed-forward"}
NOISE_SHOWN = 3                 # largest block contributions drawn
MODEL_TONES_HZ = [TONES_HZ["2m"], TONES_HZ["10meg"], TONES_HZ["25m"]]
MODEL_AND_STEADY = "model bench (Python model of block runs) and steady bench (transistors), 0.2 and 2 mA"

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$")
SUPPLY_TONE = re.compile(r"^supply tone (\S+) Hz: rejection (\S+) dB$")
INJECTION_TONE = re.compile(r"^injection tone (\S+) Hz: loop gain (\S+) dB, (\S+) deg$")
CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by the project)?$")


class RunError(Exception):
    pass


# SIMULATIONS

def simulate(out, name):
    bench, load = RUNS[name]
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1", "--out", str(out / name)]
    if load:
        command += ["--at", f"iload={load}"]
    log = out / f"{name}.log"
    with open(log, "w") as handle:
        handle.write(" ".join(shlex.quote(part) for part in command) + "\n")
        handle.flush()
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return name, result.returncode


def run_all(out, names):
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for name, code in pool.map(lambda name: simulate(out, name), names):
            print(f"{name}: signoff sim exit {code}", flush=True)
            if code != 0:
                failed.append(f"{name} (exit {code}, see {out / name}.log)")
    if failed:
        raise RunError("runs failed: " + ", ".join(failed))


# RUN FOLDERS

def run_folder(out, name):
    bench = RUNS[name][0]
    parent = out / name / "spec" / bench
    folders = sorted(path for path in parent.glob(f"{CORNER}*") if path.is_dir())
    if len(folders) != 1:
        raise RunError(f"{name}: expected one run folder under {parent}, found {len(folders)}")
    return folders[0]


def need(path):
    if not path.is_file():
        raise RunError(f"missing {path}")
    return path


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{path}:{line}: not a number: {text}")
    if not math.isfinite(value):
        raise RunError(f"{path}:{line}: {text} is not finite")
    return value


def figures(path):
    values = {}
    for line, text in enumerate(need(path).read_text().splitlines(), 1):
        match = FIGURE.match(text.strip())
        if match:
            values[match.group(1)] = number(match.group(2), path, line)
    return values


def pick(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    return {name: values[name] for name in names}


def netlists(folder):
    path = need(folder / "cells.spice")
    cells = {}
    for text in path.read_text().splitlines():
        match = CELL_HEADER.match(text)
        if match and match.group(1).startswith("ldo_"):
            cells[match.group(1)] = cells.get(match.group(1), False) or bool(match.group(2))
    if not cells:
        raise RunError(f"{path}: no cell headers")
    extracted = [cell for cell, drawn in cells.items() if drawn]
    if not extracted:
        return "every cell schematic"
    if len(extracted) == len(cells):
        return "every cell extracted"
    return f"{', '.join(sorted(extracted))} extracted, other cells schematic"


def read_table(path, columns):
    lines = need(path).read_text().splitlines()
    if not lines:
        raise RunError(f"{path} is empty")
    header = lines[0].replace(",", " ").split()
    if header != columns:
        raise RunError(f"{path}:1: columns {' '.join(header)}, expected {' '.join(columns)}")
    rows = []
    for line, text in enumerate(lines[1:], 2):
        fields = text.replace(",", " ").split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise RunError(f"{path}:{line}: {len(fields)} fields, expected {len(columns)}")
        rows.append([number(field, path, line) for field in fields])
    if len(rows) < 2:
        raise RunError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise RunError(f"{path}: {columns[0]} is not increasing")
    return {name: data[:, k] for k, name in enumerate(columns)}


def covers(path, data, low, high):
    if data[0] > low * 1.0001 or data[-1] < high * 0.9999:
        raise RunError(f"{path}: runs from {data[0]:g} to {data[-1]:g}, not {low:g} to {high:g}")


def configured_tones():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    post = [bench.get("post", "") for bench in config.get("bench", []) if bench.get("name") == "steady"]
    if len(post) != 1:
        raise RunError(f"{CONFIG}: no single steady bench with a post script")
    words = shlex.split(post[0])
    tones = {}
    for option in ("--supply", "--inject"):
        if option not in words:
            raise RunError(f"{CONFIG}: the steady post script has no {option}")
        tones[option] = [float(item) for item in words[words.index(option) + 1].split(",")]
    return tones["--supply"], tones["--inject"]


def read_steady(out, name, supply, inject):
    folder = run_folder(out, name)
    path = need(folder / "post.log")
    rejection, loop = [], []
    for line, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if text.startswith("supply tone"):
            match = SUPPLY_TONE.match(text)
            if not match:
                raise RunError(f"{path}:{line}: unread line: {text}")
            rejection.append([number(field, path, line) for field in match.groups()])
        elif text.startswith("injection tone"):
            match = INJECTION_TONE.match(text)
            if not match:
                raise RunError(f"{path}:{line}: unread line: {text}")
            loop.append([number(field, path, line) for field in match.groups()])
    for kind, rows, expected in (("supply", rejection, supply), ("injection", loop, inject)):
        found = [row[0] for row in rows]
        if len(found) != len(expected) or any(abs(a / b - 1) > 1e-3 for a, b in zip(found, expected)):
            raise RunError(f"{path}: {kind} tones {found}, expected {expected}")
    return {"rejection": np.array(rejection), "loop": np.array(loop),
            "figures": pick(figures(path), ["psr_min_db", "psr_10meg_db", "pm_deg", "crossover_hz"], path),
            "netlists": netlists(folder)}


def read_model(out):
    folder = run_folder(out, "model")
    path = folder / "model_curves.csv"
    curves = read_table(path, MODEL_COLUMNS)
    covers(path, curves["f_hz"], 1e3, 1e8)
    log = folder / "command.log"
    values = pick(figures(log), ["tone_2m_psr_db", "tone_psr_db", "tone_25m_psr_db", "psr_10meg_db", "psr_min_db",
                                 "pm_0p2ma_deg", "pm_2ma_deg"], log)
    return {"curves": curves, "figures": values, "netlists": netlists(folder)}


def read_startup(out):
    folder = run_folder(out, "startup")
    end_path = folder / "startup_wave_end.txt"
    end = pick(figures(end_path), ["t_end_s"], end_path)["t_end_s"]
    path = folder / "startup_wave.dat"
    wave = read_table(path, STARTUP_VECTORS)
    if wave["time"][-1] < end * 0.9999:
        raise RunError(f"{path} stops at {wave['time'][-1]:g} s, before the run's end at {end:g} s")
    inside = wave["time"] <= end
    wave = {key: values[inside] for key, values in wave.items()}
    log = folder / "run.log"
    values = pick(figures(log), ["vout_v", "t_ready_us", "t_trimmed_us", "vaux_v"], log)
    return {"wave": wave, "figures": values, "netlists": netlists(folder)}


def read_loadstep(out):
    folder = run_folder(out, "loadstep")
    path = folder / "loadstep_wave.dat"
    wave = read_table(path, LOADSTEP_VECTORS)
    log = folder / "run.log"
    values = pick(figures(log), ["undershoot_mv", "overshoot_mv", "load_regulation_mv"], log)
    return {"wave": wave, "figures": values, "netlists": netlists(folder)}


def read_noise(out, name):
    folder = run_folder(out, name)
    path = folder / "noise_curves.csv"
    columns = ["f_hz", "total_v2_hz"] + [f"{block}_v2_hz" for block in NOISE_BLOCKS]
    curves = read_table(path, columns)
    covers(path, curves["f_hz"], 1e4, 1e8)
    if np.any(np.concatenate([curves[column] for column in columns[1:]]) < 0):
        raise RunError(f"{path}: a negative noise density")
    log = folder / "command.log"
    values = pick(figures(log), ["vn_uvrms"] + [f"vn_{block}_uvrms" for block in NOISE_BLOCKS], log)
    return {"curves": curves, "figures": values, "netlists": netlists(folder)}


def read_all(out):
    supply, inject = configured_tones()
    data, errors = {}, []
    readers = {
        "model": lambda: read_model(out),
        "startup": lambda: read_startup(out),
        "loadstep": lambda: read_loadstep(out),
    }
    for load in LOADS:
        readers[f"steady_{load}"] = lambda load=load: read_steady(out, f"steady_{load}", supply, inject)
        readers[f"noise_{load}"] = lambda load=load: read_noise(out, f"noise_{load}")
    for name, reader in readers.items():
        try:
            data[name] = reader()
        except (RunError, OSError) as error:
            errors.append(str(error))
    if errors:
        raise RunError("\n".join(errors))
    return data


# PLOTS

def finish(figure, path, source, netlist):
    figure.text(0.01, 0.01, f"Generated by {SCRIPT} from signoff sim runs at {CORNER}: {source}\nNetlists: {netlist}",
                fontsize=6, color="0.35", ha="left", va="bottom", linespacing=1.3)
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})


def one_netlist(data, names):
    found = sorted({data[name]["netlists"] for name in names})
    return found[0] if len(found) == 1 else "; ".join(f"{name}: {data[name]['netlists']}" for name in names)


def new_figure(plt, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(7, 4.5), dpi=100, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def plot_psr(plt, data, path):
    figure, (axis,) = new_figure(plt)
    model = data["model"]["curves"]
    for k, load in enumerate(LOADS):
        color = f"C{k}"
        axis.semilogx(model["f_hz"], model[f"psr_{load}_db"], color=color, label=f"model, {LOADS[load]}")
        tones = data[f"steady_{load}"]["rejection"]
        axis.semilogx(tones[:, 0], tones[:, 1], "o", color=color, markerfacecolor="none", zorder=3,
                      label=f"steady bench tones, {LOADS[load]}")
    tones = data["model"]["figures"]
    axis.semilogx(MODEL_TONES_HZ, [tones["tone_2m_psr_db"], tones["tone_psr_db"], tones["tone_25m_psr_db"]], "D",
                  color="k", markersize=6, zorder=2, label="transistor tones of the model bench, 2 mA")
    axis.axhline(20, color="C3", linestyle="--", label="limit 20 dB")
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(0, None)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection (dB)")
    axis.set_title("Supply rejection with the pump running")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize=7.5, loc="lower right", ncol=2)
    finish(figure, path, MODEL_AND_STEADY, one_netlist(data, ["model", "steady_0.2ma", "steady_2ma"]))


def plot_loop(plt, data, path):
    figure, (gain, phase) = new_figure(plt, 2)
    model = data["model"]["curves"]
    for k, load in enumerate(LOADS):
        color = f"C{k}"
        tones = data[f"steady_{load}"]["loop"]
        gain.semilogx(model["f_hz"], model[f"loop_{load}_db"], color=color, label=f"model, {LOADS[load]}")
        gain.semilogx(tones[:, 0], tones[:, 1], "o", color=color, markerfacecolor="none",
                      label=f"steady bench injection, {LOADS[load]}")
        phase.semilogx(model["f_hz"], model[f"loop_{load}_deg"], color=color)
        phase.semilogx(tones[:, 0], tones[:, 2], "o", color=color, markerfacecolor="none")
    gain.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    gain.set_xlim(1e3, 1e8)
    gain.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    gain.set_title("Regulation loop gain")
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.4)
    gain.legend(fontsize=8, loc="lower left")
    finish(figure, path, MODEL_AND_STEADY, one_netlist(data, ["model", "steady_0.2ma", "steady_2ma"]))


def plot_power_up(plt, data, path):
    figure, (axis,) = new_figure(plt)
    wave = data["startup"]["wave"]
    time = wave["time"] * 1e6
    for vector, label in (("v(VDD)", "VDD"), ("v(xtop.xcore.vaux)", "VAUX"), ("v(VOUT)", "VOUT"),
                          ("v(READY)", "READY")):
        axis.plot(time, wave[vector], label=label, linewidth=1.2)
    axis.set_xlim(0, time[-1])
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title("Power-up and trim, 10 us supply ramp, 2 mA load")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8, loc="upper left")
    finish(figure, path, "startup bench (transistors, trim logic in co-simulation)", data["startup"]["netlists"])


def plot_load_step(plt, data, path):
    figure, (voltage, current) = new_figure(plt, 2)
    wave = data["loadstep"]["wave"]
    inside = wave["time"] >= 3e-6
    time = wave["time"][inside] * 1e6
    voltage.plot(time, wave["v(VOUT)"][inside] * 1e3, color="C0", label="VOUT")
    current.plot(time, wave["@iload[current]"][inside] * 1e3, color="C1", label="load current")
    values = data["loadstep"]["figures"]
    voltage.text(0.02, 0.93, f"undershoot {values['undershoot_mv']:.1f} mV, overshoot {values['overshoot_mv']:.1f} mV",
                 transform=voltage.transAxes, ha="left", va="top", fontsize=8)
    voltage.set_ylabel("VOUT (mV)")
    current.set_ylabel("Load (mA)")
    current.set_xlabel("Time (us)")
    current.set_xlim(time[0], time[-1])
    voltage.set_title("Load step 0.5 to 2 mA and back, 1 ns edges, code 16")
    for axis in (voltage, current):
        axis.grid(True, alpha=0.4)
        axis.legend(fontsize=8, loc="lower right")
    finish(figure, path, "loadstep bench (transistors)", data["loadstep"]["netlists"])


def plot_noise(plt, data, path):
    figure, (axis,) = new_figure(plt)
    styles = {"2ma": "-", "0.2ma": "--"}
    largest = sorted(NOISE_BLOCKS, key=lambda block: -max(data[f"noise_{load}"]["figures"][f"vn_{block}_uvrms"]
                                                          for load in LOADS))[:NOISE_SHOWN]
    for load in LOADS:
        run = data[f"noise_{load}"]
        curves = run["curves"]
        axis.loglog(curves["f_hz"], np.sqrt(curves["total_v2_hz"]) * 1e9, color="k", linestyle=styles[load],
                    linewidth=1.6, label=f"total, {LOADS[load]} ({run['figures']['vn_uvrms']:.0f} uV rms)")
        for k, block in enumerate(largest):
            axis.loglog(curves["f_hz"], np.sqrt(curves[f"{block}_v2_hz"]) * 1e9, color=f"C{k}",
                        linestyle=styles[load], linewidth=1.0, label=f"{NOISE_BLOCKS[block]}, {LOADS[load]}")
    axis.set_xlim(1e4, 1e8)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Output noise (nV/sqrt(Hz))")
    axis.set_title("Output noise density, an estimate from block .noise combined in the model")
    axis.grid(True, which="both", alpha=0.4)
    axis.legend(fontsize=7.5, loc="lower left", ncol=2)
    finish(figure, path, "noise bench at 0.2 and 2 mA (block .noise runs combined in the Python model)",
           one_netlist(data, ["noise_0.2ma", "noise_2ma"]))


PLOTS = {
    "datasheet_psr.png": plot_psr,
    "datasheet_loop.png": plot_loop,
    "datasheet_power_up.png": plot_power_up,
    "datasheet_load_step.png": plot_load_step,
    "datasheet_noise.png": plot_noise,
}


# FIGURES OF THE RUNS

def printed_line(out, name):
    bench = RUNS[name][0]
    log = out / f"{name}.log"
    for text in need(log).read_text().splitlines():
        if text.startswith(f"{bench} {CORNER}"):
            return text
    raise RunError(f"{log}: no line of figures")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "datasheet", help="run folders")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="folder of the PNGs")
    parser.add_argument("--plot-only", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        print(f"plot_datasheet: {error} (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    out = args.out.resolve()
    try:
        if not args.plot_only:
            run_all(out, list(RUNS))
        data = read_all(out)
        for name in RUNS:
            print(printed_line(out, name))
    except RunError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        print("plot_datasheet: no plot written", file=sys.stderr)
        return 1

    plt.rcParams.update({"font.size": 9})
    args.doc.mkdir(parents=True, exist_ok=True)
    for name, plot in PLOTS.items():
        plot(plt, data, args.doc / name)
        plt.close("all")
        print(f"wrote {args.doc / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
