import cmath
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import blocks  # noqa: E402
import ldo_model  # noqa: E402
from blocks import BlockError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def db(value):
    return 20 * math.log10(abs(value))


def degrees(value):
    return math.degrees(cmath.phase(value))


class Solver(unittest.TestCase):

    def assertResponse(self, got, expected):
        self.assertAlmostEqual(db(got), db(expected), delta=0.1)
        self.assertAlmostEqual(degrees(got), degrees(expected), delta=1.0)

    def test_single_pole_rc(self):
        resistance, capacitance = 10e3, 1e-9
        corner = 1 / (2 * math.pi * resistance * capacitance)
        for f in (0.1 * corner, corner, 10 * corner):
            net = ldo_model.Network(["OUT"], ["IN"])
            net.between("IN", "OUT", 1 / resistance)
            net.between("OUT", "GND", 2j * math.pi * f * capacitance)
            out = net.solve(sources={"IN": 1.0})["OUT"]
            self.assertResponse(out, 1 / (1 + 1j * f / corner))
        self.assertAlmostEqual(db(1 / (1 + 1j)), -3.01, places=2)

    def test_source_follower_with_capacitive_gate(self):
        # gate fed through R_g, C_gate to ground and C_gs to the source, source loaded by G_L and C_L
        gm, gmb, gds, g_load = 20e-3, 2e-3, 1e-3, 2e-3
        r_gate, c_gate, c_gs, c_load = 20e3, 10e-12, 2e-12, 200e-12
        for f in (1e5, 3e6, 30e6):
            s = 2j * math.pi * f
            net = ldo_model.Network(["G", "S"], ["IN"])
            net.between("IN", "G", 1 / r_gate)
            net.between("G", "GND", s * c_gate)
            net.between("G", "S", s * c_gs)
            net.controlled("S", "G", -gm)
            net.between("S", "GND", gm + gmb + gds + g_load + s * c_load)
            out = net.solve(sources={"IN": 1.0})["S"]

            # the two nodal equations solved by hand
            a11 = 1 / r_gate + s * (c_gate + c_gs)
            a12 = -s * c_gs
            a21 = -gm - s * c_gs
            a22 = gm + gmb + gds + g_load + s * (c_load + c_gs)
            expected = -a21 * (1 / r_gate) / (a11 * a22 - a12 * a21)
            self.assertResponse(out, expected)

    def test_series_source_injection(self):
        # a series source between two halves of a divider reads the loop's return ratio
        net = ldo_model.Network(["A", "B"], [])
        net.between("A", "GND", 1e-3)
        net.between("B", "GND", 3e-3)
        net.series_source("A", "B")
        nodes = net.solve(series=[1.0])
        self.assertAlmostEqual(abs(nodes["B"] - nodes["A"]), 1.0, places=9)
        self.assertAlmostEqual(abs(nodes["A"]), 0.75, places=9)


class Reader(unittest.TestCase):

    def test_figures(self):
        found = blocks.read_figures("vout_v = 0.9486\nnoise\nvaux_v = 2.25\n", ["vout_v", "vaux_v"])
        self.assertEqual(found, {"vout_v": 0.9486, "vaux_v": 2.25})

    def test_missing_figure_fails(self):
        with self.assertRaises(BlockError):
            blocks.read_figures("vout_v = 0.9486\n", ["vout_v", "vaux_v"])

    def test_garbled_figure_fails(self):
        for text in ("vout_v = 0.94x\n", "vout_v = nan\n", "vout_v = 1\nvout_v = 2\n"):
            with self.subTest(text=text), self.assertRaises(BlockError):
                blocks.read_figures(text, ["vout_v"])

    def test_complex_table(self):
        frequency, columns = blocks.read_complex_table(CASES / "model_blocks_good.dat", 2)
        self.assertEqual(list(frequency), [1e3, 1e4])
        self.assertEqual(columns[1][1], complex(0.5, -0.25))

    def test_table_with_a_short_row_fails(self):
        with self.assertRaises(BlockError):
            blocks.read_complex_table(CASES / "model_blocks_truncated.dat", 2)

    def test_table_with_text_fails(self):
        with self.assertRaises(BlockError):
            blocks.read_complex_table(CASES / "model_blocks_garbled.dat", 2)

    def test_missing_table_fails(self):
        with self.assertRaises(BlockError):
            blocks.read_complex_table(CASES / "no_such_file.dat", 2)

    def test_noise_table(self):
        frequency, (density,) = blocks.read_real_table(CASES / "model_noise_good.dat", 1)
        self.assertEqual(list(frequency), [1e4, 1e5])
        self.assertEqual(list(density), [3e-7, 1e-7])
        with self.assertRaises(BlockError):
            blocks.read_real_table(CASES / "model_blocks_good.dat", 1)

    def test_operating_point_row(self):
        values = blocks.read_rows(CASES / "model_point_good.dat", 3, 1)[0]
        self.assertEqual(list(values), [0.4, 0.41, 0.39])
        with self.assertRaises(BlockError):
            blocks.read_rows(CASES / "model_point_good.dat", 3, 2)

    def test_core_without_pump(self):
        body = blocks.core_body(Path(__file__).resolve().parent.parent / "ip" / "ldo_core.sp")
        self.assertNotIn("ldo_pump", body)
        self.assertIn("Vmeter_ib_ea ib_ea ib_ea_meter 0", body)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "core.sp"
            path.write_text(".subckt ldo_core VDD VSS\nXbias VDD VSS ldo_bias\n.ends ldo_core\n")
            with self.assertRaises(BlockError):
                blocks.core_body(path)


class Tone(unittest.TestCase):

    def test_tone_between_pump_harmonics(self):
        # the window holds 29.7 periods of the tone, with clock ripple beside it
        time = np.arange(0, 5e-6, 0.5e-9)
        vdd = 1.2 + 2e-3 * np.sin(2 * math.pi * 9.9e6 * (time - 1.5e-6))
        vout = (0.95 + 60e-6 * np.sin(2 * math.pi * 9.9e6 * (time - 1.5e-6) - 0.7)
                + 300e-6 * np.sin(2 * math.pi * 20e6 * time) + 1e-6 * time / 5e-6)
        rejection = blocks.tone_rejection(time, vdd, vout, 2e-6, 5e-6, 9.9e6)
        self.assertAlmostEqual(rejection, 20 * math.log10(2e-3 / 60e-6), delta=0.05)

    def test_missing_tone_fails(self):
        time = np.arange(0, 5e-6, 0.5e-9)
        flat = np.full(len(time), 1.2)
        with self.assertRaises(BlockError):
            blocks.tone_rejection(time, flat, flat, 2e-6, 5e-6, 9.9e6)


class Noise(unittest.TestCase):

    def test_white(self):
        frequency = np.logspace(4, 8, 81)
        total = ldo_model.integrate(frequency, np.full(81, 4e-16))
        self.assertAlmostEqual(total / (4e-16 * (1e8 - 1e4)), 1.0, places=6)

    def test_single_pole(self):
        frequency = np.logspace(4, 8, 81)
        level, pole = 1e-14, 1e6
        density = level / (1 + (frequency / pole) ** 2)
        expected = level * pole * (math.atan(1e8 / pole) - math.atan(1e4 / pole))
        self.assertAlmostEqual(ldo_model.integrate(frequency, density) / expected, 1.0, delta=0.01)

    def test_falling_grid_fails(self):
        with self.assertRaises(BlockError):
            ldo_model.integrate(np.array([1e5, 1e4]), np.array([1e-16, 1e-16]))


if __name__ == "__main__":
    unittest.main()
