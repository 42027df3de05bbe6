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
import steady_post  # noqa: E402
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


def supply_run(path, missing=None, columns=3):
    # VDD with the three tones from their onset, VOUT with known phasors, the pump's harmonics and a
    # drift, and VAUX with a known ratio to VDD at each tone, written as ngspice's wrdata writes them
    time = np.arange(0, 3.6e-6, 0.5e-9)
    on = time >= blocks.TONE_ONSET_S
    t = time - blocks.TONE_ONSET_S
    vdd = np.full_like(time, 1.2)
    vout = 0.95 + 2e-6 * time / 3.6e-6
    vaux = np.full_like(time, 2.25)
    for name, frequency in blocks.TONES_HZ.items():
        if name != missing:
            vdd += on * 2e-3 * np.sin(2 * math.pi * frequency * t)
        amplitude, phase = OUTPUT[name]
        vout += on * amplitude * np.sin(2 * math.pi * frequency * t + phase)
        ratio = AUX[name]
        vaux += on * 2e-3 * abs(ratio) * np.sin(2 * math.pi * frequency * t + cmath.phase(ratio))
    for k, amplitude in enumerate((300e-6, 120e-6, 60e-6, 30e-6), 1):
        vout += amplitude * np.sin(2 * math.pi * k * blocks.CLOCK_HZ * time + 0.3 * k)
        vaux += 10 * amplitude * np.cos(2 * math.pi * k * blocks.CLOCK_HZ * time)
    signals = (vout, vdd, vaux)[:columns]
    with open(path, "w") as handle:
        for k in range(len(time)):
            handle.write("".join(f" {time[k]:.9e} {signal[k]:.12e}" for signal in signals) + "\n")
    return time, vout


OUTPUT = {"2m": (22e-6, -2.9), "10meg": (64e-6, 3.0), "25m": (80e-6, -3.1)}
AUX = {"2m": cmath.rect(0.42, -1.2), "10meg": cmath.rect(0.09, -1.5), "25m": cmath.rect(0.035, -1.6)}


class Tone(unittest.TestCase):

    def test_three_tones_beside_pump_harmonics(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tone.dat"
            supply_run(path)
            figures = blocks.read_tones(path)
        for name, (amplitude, _) in OUTPUT.items():
            with self.subTest(tone=name):
                self.assertAlmostEqual(figures[f"tone_{name}"], db(2e-3 / amplitude), delta=0.02)
                self.assertAlmostEqual(abs(figures[f"aux_{name}"]) / abs(AUX[name]), 1.0, delta=0.005)
                self.assertAlmostEqual(degrees(figures[f"aux_{name}"] / AUX[name]), 0.0, delta=0.5)

    def test_phase_of_each_tone(self):
        # sin(wt + phase) reads as the phasor -j * exp(j * phase), with t from the window's start
        with tempfile.TemporaryDirectory() as folder:
            time, vout = supply_run(Path(folder) / "tone.dat")
        phasors = blocks.tone_phasors(time, vout, blocks.TONE_FROM_S, blocks.TONE_TO_S, list(blocks.TONES_HZ.values()))
        for (name, (amplitude, phase)), phasor in zip(OUTPUT.items(), phasors):
            with self.subTest(tone=name):
                lead = 2 * math.pi * blocks.TONES_HZ[name] * (blocks.TONE_FROM_S - blocks.TONE_ONSET_S)
                expected = -1j * amplitude * cmath.exp(1j * (phase + lead))
                self.assertAlmostEqual(abs(phasor) / amplitude, 1.0, delta=0.002)
                self.assertAlmostEqual(degrees(phasor / expected), 0.0, delta=0.3)

    def test_whole_periods_against_least_squares(self):
        # 2 and 25.3 MHz fit the window in whole periods, as the clock does, so a plain correlation
        # reads them exactly beside the harmonics; 9.9 MHz does not, and only least squares reads it
        time = np.arange(blocks.TONE_FROM_S, blocks.TONE_TO_S + 0.25e-9, 0.5e-9)
        t = time - blocks.TONE_FROM_S
        window = blocks.TONE_TO_S - blocks.TONE_FROM_S
        harmonics = sum(3e-4 / k * np.cos(2 * math.pi * k * blocks.CLOCK_HZ * t + k) for k in range(1, 5))
        for name, frequency in blocks.TONES_HZ.items():
            signal = 5e-5 * np.sin(2 * math.pi * frequency * t) + harmonics
            plain = abs(2 / (len(t) - 1) * np.sum(signal[:-1] * np.exp(-2j * math.pi * frequency * t[:-1])))
            fitted = abs(blocks.tone_phasors(time, signal, blocks.TONE_FROM_S, blocks.TONE_TO_S, [frequency])[0])
            periods = frequency * window
            with self.subTest(tone=name):
                self.assertAlmostEqual(fitted / 5e-5, 1.0, places=6)
                if name == "10meg":
                    self.assertGreater(abs(periods - round(periods)), 0.1)
                    self.assertGreater(abs(plain / 5e-5 - 1), 0.5)
                else:
                    self.assertAlmostEqual(periods, round(periods), places=6)
                    self.assertAlmostEqual(plain / 5e-5, 1.0, places=6)

    def test_missing_tone_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tone.dat"
            supply_run(path, missing="25m")
            with self.assertRaises(BlockError):
                blocks.read_tones(path)

    def test_garbled_or_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tone.dat"
            with self.assertRaises(BlockError):
                blocks.read_tones(path)
            supply_run(path, columns=2)
            with self.assertRaises(BlockError):
                blocks.read_tones(path)
            supply_run(path)
            lines = path.read_text().splitlines()
            lines[5000] = lines[5000].replace("e-", "x-", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(BlockError):
                blocks.read_tones(path)

    def test_tone_rule(self):
        self.assertTrue(blocks.tones_apart(blocks.TONES_HZ.values(), blocks.CLOCK_HZ))
        for tones in ([9.9e6, 10.1e6], [2e6, 28e6], [2e6, 12e6], [25e6], [20e6], [0.1e6, 9.9e6]):
            with self.subTest(tones=tones):
                self.assertFalse(blocks.tones_apart(tones, blocks.CLOCK_HZ))
        self.assertTrue(blocks.tones_apart([2e6, 9.9e6, 24.3e6], blocks.CLOCK_HZ))


class Margin(unittest.TestCase):

    def test_wrapped_like_the_steady_reader(self):
        for angle, margin in ((-115, 65), (-180, 0), (180, 0), (-10, 170), (10, -170), (170, -10),
                              (-190, -10), (200, 20), (-475, 65)):
            with self.subTest(angle=angle):
                self.assertAlmostEqual(ldo_model.margin_from_angle(angle), margin, places=9)

    def test_same_as_the_steady_reader(self):
        for angle in range(-535, 540, 15):
            gain = [2 * cmath.rect(1, math.radians(angle)), 0.5 * cmath.rect(1, math.radians(angle))]
            _, margin = steady_post.phase_margin([1e5, 1e6], gain)
            with self.subTest(angle=angle):
                self.assertAlmostEqual(ldo_model.margin_from_angle(angle), margin, places=6)


class Doubler(unittest.TestCase):

    def test_gain_through_the_filter(self):
        resistance, capacitance = 4e3, 90e-12
        for f in (0.3e6, 2e6, 9.9e6):
            ratio = 1.96 / (1 + 2j * math.pi * f * resistance * capacitance)
            with self.subTest(f=f):
                self.assertAlmostEqual(ldo_model.doubler_gain(f, ratio, resistance, capacitance), 1.96, places=9)
        self.assertAlmostEqual(ldo_model.doubler_gain(2e6, 0.5, resistance, 0), 0.5, places=9)


class Comparator(unittest.TestCase):

    def test_trip_between_the_decisions(self):
        inputs = [0.0, -1.6e-3, -0.8e-3, -0.4e-3, -0.6e-3, -0.5e-3]
        decisions = [True, False, False, True, False, False]
        self.assertAlmostEqual(blocks.comparator_trip(inputs, decisions), -0.45e-3, places=12)
        inputs = [0.0, 1.6e-3, 2.4e-3, 2.0e-3, 1.8e-3, 1.9e-3]
        decisions = [False, False, True, True, False, True]
        self.assertAlmostEqual(blocks.comparator_trip(inputs, decisions), 1.85e-3, places=12)

    def test_trip_out_of_reach_fails(self):
        for decisions in ([True] * 6, [False] * 6):
            with self.subTest(decisions=decisions), self.assertRaises(BlockError):
                blocks.comparator_trip([0.0, 1.6e-3, 2.4e-3, 2.8e-3, 3.0e-3, 3.1e-3], decisions)

    def test_inconsistent_decisions_fail(self):
        with self.assertRaises(BlockError):
            blocks.comparator_trip([0.0, -1e-3, 1e-3], [True, False, False])

    def test_strobed_inputs_and_decisions(self):
        # a search on a copy whose trip is -0.23 mV: the input steps halfway between strobes and
        # the output follows each strobe 3 ns late
        vdd, trip = 1.2, -0.23e-3
        time = np.arange(0, 1.3e-6, 1e-9)
        edges = blocks.FIRST_STROBE_S + blocks.STROBE_PERIOD_S * np.arange(blocks.STROBES)
        difference = np.zeros_like(time)
        output = np.zeros_like(time)
        level, levels, wanted = 0.0, [], []
        for n, edge in enumerate(edges):
            difference[time >= edge - blocks.STROBE_PERIOD_S / 2] = level
            output[time >= edge + 3e-9] = vdd if level > trip else 0.0
            levels.append(level)
            wanted.append(level > trip)
            level += -blocks.FIRST_STEP_V / 2 ** n if level > trip else blocks.FIRST_STEP_V / 2 ** n
        inputs, decisions = blocks.strobed(time, difference, output, vdd)
        self.assertEqual([bool(d) for d in decisions], wanted)
        np.testing.assert_allclose(inputs, levels, atol=1e-12)
        low = max(x for x, high in zip(levels, wanted) if not high)
        high = min(x for x, high in zip(levels, wanted) if high)
        self.assertAlmostEqual(blocks.comparator_trip(inputs, decisions), (low + high) / 2, places=12)
        self.assertLess(abs(blocks.comparator_trip(inputs, decisions) - trip), blocks.FIRST_STEP_V / 2 ** (blocks.STROBES - 1))

    def test_undecided_or_short_run_fails(self):
        time = np.arange(0, 1.3e-6, 1e-9)
        with self.assertRaises(BlockError):
            blocks.strobed(time, np.zeros_like(time), np.full_like(time, 0.6), 1.2)
        with self.assertRaises(BlockError):
            blocks.strobed(time[:500], np.zeros(500), np.zeros(500), 1.2)

    def test_search_steps_halve(self):
        # each trapezoid of the schedule, in uA into the integrator, moves the input by its step
        values = [float(v) for v in blocks.step_schedule().split()]
        times, currents = np.array(values[0::2]), np.array(values[1::2])
        edges = blocks.FIRST_STROBE_S + blocks.STROBE_PERIOD_S * np.arange(blocks.STROBES)
        for n in range(blocks.STROBES - 1):
            inside = (times >= edges[n]) & (times <= edges[n + 1])
            t, i = times[inside], currents[inside]
            charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) * 1e-6
            with self.subTest(step=n):
                self.assertAlmostEqual(charge / blocks.STEP_CAPACITANCE / (blocks.FIRST_STEP_V / 2 ** n), 1.0, places=5)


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
