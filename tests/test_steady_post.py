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

SUPPLY = [100e3, 1.1e6, 9.9e6, 49.9e6]
INJECT = [200e3, 400e3, 800e3, 1.7e6]
STEP = 0.5e-9
STOP = 16e-6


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


def write_case(path, rejection_db, sign=1.0, tone_start=4e-6):
    time = np.arange(0, STOP + STEP / 2, STEP)
    on = time >= tone_start
    vdd = np.full_like(time, 1.2)
    vout = np.full_like(time, 0.95)
    for f, db in zip(SUPPLY, rejection_db):
        tone = 2e-3 * np.sin(2 * math.pi * f * time) * on
        vdd += tone
        vout += tone * 10 ** (-db / 20)
    vsense = vout.copy()
    for f in INJECT:
        t = sign * loop_gain(f)
        # VSENSE = VOUT + injection and VOUT = -T * VSENSE at that tone
        x = 2e-3 / (1 + t)
        y = -t * x
        vout += np.abs(y) * np.sin(2 * math.pi * f * time + np.angle(y)) * on
        vsense += np.abs(x) * np.sin(2 * math.pi * f * time + np.angle(x)) * on
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(f" {time[k]:.9e} {vout[k]:.12e} {time[k]:.9e} {vsense[k]:.12e} {time[k]:.9e} {vdd[k]:.12e}\n")


def run(path):
    args = ["--data", path, "--supply", ",".join(str(f) for f in SUPPLY),
            "--inject", ",".join(str(f) for f in INJECT)]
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
