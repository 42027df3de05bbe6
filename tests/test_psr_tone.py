import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import psr_tone  # noqa: E402

TONE = 10e3
STEP = 5e-9
TONE_START = 1e-6
WINDOW_START = 3e-6
LENGTH = 100e-6


def write_window(path, length=LENGTH, supply_tones=1):
    with open(path, "w") as handle:
        handle.write(f"tone_start_s = {TONE_START:g}\nwindow_start_s = {WINDOW_START:g}\n"
                     f"window_length_s = {length:g}\nsupply_tones = {supply_tones}\n")


def write_case(path, rejection_db, amplitude=10e-3, stop=WINDOW_START + LENGTH):
    # clock ripple at VOUT on whole periods of the window, which must not leak into the tone
    time = np.arange(0, stop + STEP / 2, STEP)
    on = time >= TONE_START
    phase = 2 * math.pi * TONE * time
    vdd = 1.2 + amplitude * np.sin(phase) * on
    vout = 0.95 + amplitude * 10 ** (-rejection_db / 20) * np.sin(phase + 0.3) * on
    vout += 50e-6 * np.sin(2 * math.pi * 10e6 * time)
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write(f" {time[k]:.9e} {vout[k]:.12e} {time[k]:.9e} {vdd[k]:.12e}\n")


def run(data, window):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = psr_tone.main(["--data", data, "--window", window, "--tone", str(TONE), "--figure", "psr_10k_db"])
    figures = {}
    for line in out.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, err.getvalue()


class PsrToneTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.data = cls.path("known.dat")
        cls.window = cls.path("known.win")
        write_case(cls.data, 55)
        write_window(cls.window)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    @classmethod
    def path(cls, name):
        return os.path.join(cls.folder.name, name)

    def test_known_rejection(self):
        code, figures, err = run(self.data, self.window)
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["psr_10k_db"], 55, delta=0.01)
        self.assertAlmostEqual(figures["vdd_tone_mv"], 10, delta=0.01)

    def test_missing_data_fails(self):
        code, figures, err = run(self.path("absent.dat"), self.window)
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_10k_db", figures)
        self.assertIn("no waveform file", err)

    def test_missing_window_fails(self):
        code, figures, err = run(self.data, self.path("absent.win"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_10k_db", figures)
        self.assertIn("no window file", err)

    def test_garbled_data_fails(self):
        with open(self.data) as handle:
            lines = handle.readlines()
        lines[1000] = lines[1000].replace("e", "x", 1)
        with open(self.path("garbled.dat"), "w") as handle:
            handle.writelines(lines)
        code, figures, err = run(self.path("garbled.dat"), self.window)
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_10k_db", figures)
        self.assertIn("not a number", err)

    def test_garbled_window_fails(self):
        with open(self.path("garbled.win"), "w") as handle:
            handle.write(f"tone_start_s = {TONE_START:g}\nwindow_start_s = two\n")
        code, figures, err = run(self.data, self.path("garbled.win"))
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_10k_db", figures)

    def test_run_shorter_than_the_window_fails(self):
        write_case(self.path("short.dat"), 55, stop=WINDOW_START + LENGTH / 2)
        code, figures, err = run(self.path("short.dat"), self.window)
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_10k_db", figures)
        self.assertIn("not inside the run", err)

    def test_window_of_part_of_a_period_fails(self):
        write_window(self.path("part.win"), length=LENGTH / 2 + 1e-6)
        code, figures, err = run(self.data, self.path("part.win"))
        self.assertNotEqual(code, 0)
        self.assertIn("whole periods", err)

    def test_missing_tone_fails(self):
        write_case(self.path("quiet.dat"), 55, amplitude=0.0)
        code, figures, err = run(self.path("quiet.dat"), self.window)
        self.assertNotEqual(code, 0)
        self.assertNotIn("psr_10k_db", figures)
        self.assertIn("missing at VDD", err)


if __name__ == "__main__":
    unittest.main()
