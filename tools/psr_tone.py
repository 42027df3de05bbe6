#!/usr/bin/env python3
import argparse
import os
import sys

from steady_post import TONE_PRESENT_V, DataError, phasors, read_window, read_wrdata, supply_rejection


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(folder, "psr_tone.dat"))
    parser.add_argument("--window", default=os.path.join(folder, "psr_tone_window.txt"))
    parser.add_argument("--tone", type=float, required=True, help="supply tone in Hz")
    parser.add_argument("--figure", required=True, help="name of the printed rejection")
    args = parser.parse_args(argv)

    try:
        window = read_window(args.window)
        if not window["supply_tones"]:
            raise DataError(f"{args.window}: the run carried no supply tone")
        start = window["window_start_s"]
        length = window["window_length_s"]
        time, (vout, vdd) = read_wrdata(args.data, 2)
        (tone_vdd,) = phasors(time, vdd, start, length, [args.tone])
        if abs(tone_vdd) < TONE_PRESENT_V:
            raise DataError(f"supply tone {args.tone:g} Hz is missing at VDD")
        (tone_vout,) = phasors(time, vout, start, length, [args.tone])
        if abs(tone_vout) == 0:
            raise DataError(f"supply tone {args.tone:g} Hz reads exactly zero at VOUT")
        rejection = supply_rejection(tone_vdd, tone_vout)
    except DataError as error:
        print(f"psr_tone: {error}", file=sys.stderr)
        return 1

    print(f"vdd_tone_mv = {abs(tone_vdd) * 1e3:.4f}")
    print(f"vout_tone_uv = {abs(tone_vout) * 1e6:.3f}")
    print(f"{args.figure} = {rejection:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
