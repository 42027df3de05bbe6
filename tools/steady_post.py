#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np


class DataError(Exception):
    pass


def read_wrdata(path, columns):
    if not os.path.isfile(path):
        raise DataError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2 * columns:
                raise DataError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {text[:60]}")
    if not rows:
        raise DataError(f"{path} holds no samples")
    data = np.array(rows)
    time = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(time, data[:, 2 * k]):
            raise DataError(f"{path}: vector {k} is on another time base; linearize first")
    if not np.all(np.diff(time) > 0):
        raise DataError(f"{path}: time is not increasing")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


WINDOW_KEYS = ("tone_start_s", "window_start_s", "window_length_s", "supply_tones")
SETTLE_MIN_S = 2e-6            # six closed-loop time constants at a 0.48 MHz crossover
TONE_PRESENT_V = 0.5e-3        # a supply tone is 2 mV at VDD when present
TONE_RESOLUTION_HZ = 1e3


def read_window(path):
    if not os.path.isfile(path):
        raise DataError(f"no window file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text:
                continue
            name, sep, value = text.partition(" = ")
            if not sep or name not in WINDOW_KEYS or name in values:
                raise DataError(f"{path}:{number}: unexpected line: {text[:60]}")
            try:
                values[name] = float(value)
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {text[:60]}")
    missing = [name for name in WINDOW_KEYS if name not in values]
    if missing:
        raise DataError(f"{path}: missing {', '.join(missing)}")
    if values["supply_tones"] not in (0.0, 1.0):
        raise DataError(f"{path}: supply_tones must be 0 or 1")
    if values["window_start_s"] - values["tone_start_s"] < SETTLE_MIN_S - 1e-15:
        raise DataError(f"{path}: the window starts {values['window_start_s'] - values['tone_start_s']:g} s "
                        f"after the tone onset, under {SETTLE_MIN_S:g} s")
    return values


def phasors(time, signal, start, length, frequencies):
    stop = start + length
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise DataError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    step = np.diff(time)
    if np.max(step) - np.min(step) > 1e-3 * np.mean(step):
        raise DataError("samples are not uniform; linearize first")
    inside = (time >= start - 1e-15) & (time < stop - 0.5 * np.mean(step))
    t = time[inside]
    x = signal[inside]
    for f in frequencies:
        periods = f * length
        if abs(periods - round(periods)) > 1e-6:
            raise DataError(f"{f:g} Hz does not fit the window in whole periods")
    return np.array([2.0 / len(t) * np.sum(x * np.exp(-2j * math.pi * f * t)) for f in frequencies])


def check_tone_plan(tones, clock):
    # The pump mixes each tone with every clock harmonic, so two tones at the same distance
    # from their nearest harmonics would each land on the other.
    offsets = {}
    for f in tones:
        offset = round(abs(f - clock * round(f / clock)) / TONE_RESOLUTION_HZ)
        if offset == 0:
            raise DataError(f"supply tone {f:g} Hz sits on a clock harmonic")
        if offset in offsets:
            raise DataError(f"supply tones {offsets[offset]:g} and {f:g} Hz lie {offset * TONE_RESOLUTION_HZ:g} Hz "
                            f"from a clock harmonic, so the pump mixes each onto the other")
        offsets[offset] = f


def supply_rejection(vdd, vout):
    return 20 * np.log10(np.abs(vdd) / np.abs(vout))


def phase_margin(frequencies, loop_gain):
    # crossover interpolated in log frequency; T is positive real at DC
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    crossings = [k for k in range(len(frequencies) - 1) if magnitude[k] >= 1 > magnitude[k + 1]]
    if len(crossings) != 1:
        raise DataError(f"loop gain crosses unity {len(crossings)} times among the injection tones")
    k = crossings[0]
    a = math.log10(frequencies[k])
    b = math.log10(frequencies[k + 1])
    ma = math.log10(magnitude[k])
    mb = math.log10(magnitude[k + 1])
    x = a + (b - a) * ma / (ma - mb)
    crossover = 10 ** x
    angle = phase[k] + (phase[k + 1] - phase[k]) * (x - a) / (b - a)
    angle = (angle + 180) % 360 - 180
    margin = 180 + angle if angle <= 0 else angle - 180
    return crossover, margin


def frequency_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a frequency list: {text}")
    if not values:
        raise argparse.ArgumentTypeError("empty frequency list")
    return values


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(folder, "steady.dat"))
    parser.add_argument("--window", default=os.path.join(folder, "steady_window.txt"))
    parser.add_argument("--supply", type=frequency_list, required=True)
    parser.add_argument("--inject", type=frequency_list, required=True)
    parser.add_argument("--at", type=float, default=10.2e6, help="tone reported as psr_10meg_db")
    parser.add_argument("--clock", type=float, default=10e6)
    args = parser.parse_args(argv)

    try:
        if args.at not in args.supply:
            raise DataError(f"{args.at:g} Hz is not among the supply tones")
        check_tone_plan(args.supply, args.clock)
        window = read_window(args.window)
        start = window["window_start_s"]
        length = window["window_length_s"]
        time, (vout, vsense, vdd) = read_wrdata(args.data, 3)

        if window["supply_tones"]:
            supply_vdd = phasors(time, vdd, start, length, args.supply)
            weak = [f for f, v in zip(args.supply, supply_vdd) if abs(v) < TONE_PRESENT_V]
            if weak:
                raise DataError(f"supply tone {weak[0]:g} Hz is missing at VDD")
            supply_vout = phasors(time, vout, start, length, args.supply)
            psr = supply_rejection(supply_vdd, supply_vout)

        inject_out = phasors(time, vout, start, length, args.inject)
        inject_sense = phasors(time, vsense, start, length, args.inject)
        loop_gain = -inject_out / inject_sense
        crossover, margin = phase_margin(args.inject, loop_gain)
    except DataError as error:
        print(f"steady_post: {error}", file=sys.stderr)
        return 1

    if window["supply_tones"]:
        for f, value in zip(args.supply, psr):
            print(f"supply tone {f:.4g} Hz: rejection {value:.2f} dB")
    for f, t in zip(args.inject, loop_gain):
        print(f"injection tone {f:.4g} Hz: loop gain {20 * math.log10(abs(t)):.2f} dB, {math.degrees(np.angle(t)):.1f} deg")
    print(f"crossover_hz = {crossover:.4g}")
    if window["supply_tones"]:
        print(f"psr_min_db = {np.min(psr):.3f}")
        print(f"psr_10meg_db = {psr[args.supply.index(args.at)]:.3f}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
