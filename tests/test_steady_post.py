import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import steady_post  # noqa: E402

SUPPLY = [100e3, 1.1e6, 10.2e6, 48.3e6]
INJECT = [200e3, 400e3, 800e3, 1.8e6]
STEP = 0.5e-9
TONE_START = 2e-6
WINDOW_START = 4e-6


def loop_gain(f, crossover=0.5e6, pole=1.5e6):
    # dominant pole at the origin and one more pole: PM = 90 - atan(fc'/pole) at the true crossover
    s = 1j * f
    return crossover / s / (1 + s / pole)


def true_margin(crossover=0.5e6, pole=1.5e6):
    # |T| = 1 where (fc/f)^2 = 1 + (f/pole)^2
    f = crossover
    for _ in range(100):
        f = crossover / math.sqrt(1 + (f / pole) ** 2)
    return 90 - math.degrees(math.atan(f / pole))


def write_window(path, supply_tones=1, window_start=WINDOW_START, length=10e-6, extra=""):
    with open(path, "w") as handle:
        handle.write(f"tone_start_s = {TONE_START:g}\nwindow_start_s = {window_start:g}\n"
                     f"window_length_s = {length:g}\nsupply_tones = {supply_tones}\n{extra}")


def write_case(path, rejection_db, sign=1.0, supply_amp=2e-3, length=10e-6, gain=loop_gain):
    time = np.arange(0, WINDOW_START + length + STEP / 2, STEP)
    on = time >= TONE_START
    vdd = np.full_like(time, 1.2)
    vout = np.full_like(time, 0.95)
    for f, db in zip(SUPPLY, rejection_db):
        tone = supply_amp * np.sin(2 * math.pi * f * time) * on
        vdd += tone
        vout += tone * 10 ** (-db / 20)
    vsense = vout.copy()
    for f in INJECT:
        t = sign * gain(f)
        # VSENSE = VOUT + injection and VOUT = -T * VSENSE at that tone
        x = 2e-3 / (1 + t)
        y = -t * x
        vout += np.abs(y) * np.sin(2 * math.pi * f * time + np.angle(y)) * on
        vsense += np.abs(x) * np.sin(2 * math.pi * f * time + np.angle(x)) * on
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(f" {time[k]:.9e} {vout[k]:.12e} {time[k]:.9e} {vsense[k]:.12e} {time[k]:.9e} {vdd[k]:.12e}\n")


def run(path, window=None, at=None, supply=SUPPLY):
    if window is None:
        window = path + ".window"
        if not os.path.exists(window):
            write_window(window)
    args = ["--data", path, "--window", window, "--supply", ",".join(str(f) for f in supply),
            "--inject", ",".join(str(f) for f in INJECT)]
    if at is not None:
        args += ["--at", str(at)]
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = steady_post.main(args)
    figures = {}
    for line in out.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, err.getvalue()


class SteadyPostTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def test_known_rejection_and_margin(self):
        write_case(self.path("known.dat"), [40, 22, 26, 30])
        code, figures, _ = run(self.path("known.dat"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["psr_min_db"], 22, delta=0.05)
        self.assertAlmostEqual(figures["psr_10meg_db"], 26, delta=0.05)
        # interpolation between tones costs a little; a factor of 2 would be 6 dB
        self.assertAlmostEqual(figures["pm_deg"], true_margin(), delta=2)

    def test_worst_tone_in_either_order(self):
        write_case(self.path("first.dat"), [18, 30, 30, 30])
        write_case(self.path("last.dat"), [30, 30, 30, 18])
        self.assertAlmostEqual(run(self.path("first.dat"))[1]["psr_min_db"], 18, delta=0.05)
        self.assertAlmostEqual(run(self.path("last.dat"))[1]["psr_min_db"], 18, delta=0.05)

    def test_inverted_loop_is_not_a_good_margin(self):
        write_case(self.path("inverted.dat"), [40, 22, 26, 30], sign=-1.0)
        code, figures, _ = run(self.path("inverted.dat"))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["pm_deg"], true_margin() - 180, delta=2)

    def test_missing_file_fails(self):
        code, figures, err = run(self.path("absent.dat"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_min_db", figures)
        self.assertIn("no waveform file", err)

    def test_garbled_file_fails(self):
        write_case(self.path("garbled.dat"), [40, 22, 26, 30])
        with open(self.path("garbled.dat")) as handle:
            lines = handle.readlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        with open(self.path("garbled.dat"), "w") as handle:
            handle.writelines(lines)
        code, figures, err = run(self.path("garbled.dat"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_min_db", figures)

    def test_loop_only_run_gives_margin_alone(self):
        write_case(self.path("loop.dat"), [40, 22, 26, 30], supply_amp=0.0, length=5e-6)
        write_window(self.path("loop.win"), supply_tones=0, length=5e-6)
        code, figures, err = run(self.path("loop.dat"), self.path("loop.win"))
        self.assertEqual(code, 0, err)
        self.assertNotIn("psr_min_db", figures)
        self.assertAlmostEqual(figures["pm_deg"], true_margin(), delta=2)

    def test_missing_supply_tones_fail(self):
        write_case(self.path("none.dat"), [40, 22, 26, 30], supply_amp=0.0)
        code, figures, err = run(self.path("none.dat"))
        self.assertNotEqual(code, 0)
        self.assertIn("missing at VDD", err)

    def test_window_at_the_tone_onset_fails(self):
        write_case(self.path("onset.dat"), [40, 22, 26, 30])
        write_window(self.path("onset.win"), window_start=TONE_START)
        code, figures, err = run(self.path("onset.dat"), self.path("onset.win"))
        self.assertNotEqual(code, 0)
        self.assertIn("after the tone onset", err)

    def test_missing_or_garbled_window_file_fails(self):
        write_case(self.path("win.dat"), [40, 22, 26, 30])
        code, _, err = run(self.path("win.dat"), self.path("absent.win"))
        self.assertNotEqual(code, 0)
        self.assertIn("no window file", err)
        write_window(self.path("garbled.win"), extra="window_length_s = ten\n")
        code, _, err = run(self.path("win.dat"), self.path("garbled.win"))
        self.assertNotEqual(code, 0)
        with open(self.path("short.win"), "w") as handle:
            handle.write(f"tone_start_s = {TONE_START:g}\nwindow_start_s = {WINDOW_START:g}\n")
        code, _, err = run(self.path("win.dat"), self.path("short.win"))
        self.assertNotEqual(code, 0)
        self.assertIn("missing", err)

    def test_no_unity_crossing_fails(self):
        write_case(self.path("high.dat"), [40, 22, 26, 30], gain=lambda f: 100 * loop_gain(f))
        code, figures, err = run(self.path("high.dat"))
        self.assertNotEqual(code, 0)
        self.assertIn("crosses unity 0 times", err)
        self.assertNotIn("pm_deg", figures)

    def test_two_unity_crossings_fail(self):
        def bumpy(f):
            # falls through unity at 400 kHz, comes back above it at 800 kHz
            return {200e3: 3.0, 400e3: 0.5, 800e3: 2.0, 1.8e6: 0.2}[f] * np.exp(-1j * 1.8)
        write_case(self.path("bumpy.dat"), [40, 22, 26, 30], gain=bumpy)
        code, figures, err = run(self.path("bumpy.dat"))
        self.assertNotEqual(code, 0)
        self.assertIn("crosses unity 2 times", err)

    def test_tone_named_by_at_must_be_a_supply_tone(self):
        write_case(self.path("at.dat"), [40, 22, 26, 30])
        code, figures, err = run(self.path("at.dat"), at=10e6)
        self.assertNotEqual(code, 0)
        self.assertIn("not among the supply tones", err)
        self.assertNotIn("psr_10meg_db", figures)

    def test_tones_sharing_an_offset_fail(self):
        # 100 kHz and 9.9 MHz both lie 100 kHz from a harmonic of the 10 MHz clock
        write_case(self.path("plan.dat"), [40, 22, 26, 30])
        code, figures, err = run(self.path("plan.dat"), supply=[100e3, 1.1e6, 9.9e6, 48.3e6], at=9.9e6)
        self.assertNotEqual(code, 0)
        self.assertIn("mixes each onto the other", err)
        self.assertNotIn("psr_min_db", figures)

    def test_tone_on_a_harmonic_fails(self):
        write_case(self.path("harmonic.dat"), [40, 22, 26, 30])
        code, figures, err = run(self.path("harmonic.dat"), supply=[100e3, 1.1e6, 10.2e6, 50e6])
        self.assertNotEqual(code, 0)
        self.assertIn("on a clock harmonic", err)

    def test_short_run_fails(self):
        write_case(self.path("short.dat"), [40, 22, 26, 30])
        with open(self.path("short.dat")) as handle:
            lines = handle.readlines()
        with open(self.path("short.dat"), "w") as handle:
            handle.writelines(lines[: len(lines) // 2])
        code, figures, err = run(self.path("short.dat"))
        self.assertNotEqual(code, 0)
        self.assertIn("window", err)


if __name__ == "__main__":
    unittest.main()
