import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_case import ROOT, MeasurementFailed, run_deck  # noqa: E402

DECK = ROOT / "tests" / "cases" / "startup_measure.sp"

VDD = 1.2
IQ = 150e-6
RAMP_END = 10e-6
READY_DELAY = 5e-9                       # READY's 10 ns edge passes half the supply
NAMES = ["vout_v", "iload_ma", "iq_ua", "pretrim_err_mv", "t_trimmed_us", "t_ready_us",
         "vgs_max_v", "headroom_min_v", "vaux_v", "trim_code", "sar_code", "ready",
         "vdd_at_search_v", "vdd_at_vdd_ok_v", "rail_lead_us", "code_error", "vout_peak_v", "decision_code_error"] + [
         f"sar_decision_{k}" for k in range(1, 6)]


def measure(replace=(), **params):
    return run_deck(DECK, NAMES, replace, **params)


class StartupMeasure(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.log = measure()

    def test_final_window(self):
        # the supply's 1 ohm carries the load and iq
        vdd = VDD - (0.952 / 475 + IQ)
        self.assertAlmostEqual(self.figures["vout_v"], 0.952, delta=1e-4)
        self.assertAlmostEqual(self.figures["iload_ma"], 0.952 / 475 * 1e3, delta=1e-3)
        self.assertAlmostEqual(self.figures["iq_ua"], IQ * 1e6, delta=0.5)
        self.assertAlmostEqual(self.figures["vaux_v"], 2.2, delta=1e-3)
        self.assertAlmostEqual(self.figures["ready"], VDD / vdd, delta=1e-3)

    def test_run_ends_after_ready(self):
        t_ready = 23e-6 + READY_DELAY
        self.assertAlmostEqual(self.figures["t_ready_us"], t_ready * 1e6, delta=2e-3)
        stop = re.search(r"stop\s+when time > ([-+0-9.eE]+)", self.log)
        self.assertIsNotNone(stop, "no pause after READY")
        # the pause comes at the first step past READY's rise, within one 5 ns step
        self.assertAlmostEqual(float(stop.group(1)), t_ready + 1e-6 + 2.5e-9, delta=2.5e-9)

    def test_pretrim_window(self):
        # 0.9375 V in the microsecond before the first strobe; the search start, two
        # microseconds and the aborted start at 11 us give -25 mV or a mix
        self.assertAlmostEqual(self.figures["pretrim_err_mv"], -12.5, delta=0.05)

    def test_search_start(self):
        self.assertAlmostEqual(self.figures["vdd_at_search_v"], VDD - (0.925 / 475 + IQ),
                               delta=1e-4)
        # the last VDD_OK rise before the search, after the dip, at 9.805 us
        supply = VDD * 9.805 / 10 - (0.925 / 475 + IQ)
        self.assertAlmostEqual(self.figures["vdd_at_vdd_ok_v"], supply, delta=1e-3)
        self.assertAlmostEqual(self.figures["rail_lead_us"], 0.3, delta=2e-3)

    def test_sar_decisions_and_code(self):
        decisions = [round(self.figures[f"sar_decision_{k}"]) for k in range(1, 6)]
        self.assertEqual(decisions, [1, 0, 0, 1, 0])
        self.assertEqual(self.figures["sar_code"], 13)
        self.assertAlmostEqual(self.figures["trim_code"], 13, delta=0.1)

    def test_code_error(self):
        # -12.5 mV before trim calls for 16 + round(12.5 / 2.05) = 22, and the search ended on 13
        self.assertEqual(self.figures["code_error"], -9)

    def test_output_peak(self):
        # 0.97 V between the first strobe and the band entry, the highest point of the run
        self.assertAlmostEqual(self.figures["vout_peak_v"], 0.97, delta=1e-4)

    def test_gate_source_and_headroom(self):
        # the headroom minimum before RAIL_OK (0.07 V at 5 us) is outside the window
        self.assertAlmostEqual(self.figures["vgs_max_v"], 0.83, delta=1e-3)
        self.assertAlmostEqual(self.figures["headroom_min_v"], 0.31, delta=1e-3)


class TrimmedTime(unittest.TestCase):

    def test_ready_before_band_entry(self):
        figures, _ = measure(t_ready="23u", t_band="23.4u")
        self.assertAlmostEqual(figures["t_trimmed_us"], (23.4e-6 - RAMP_END) * 1e6, delta=2e-3)

    def test_ready_after_band_entry(self):
        figures, _ = measure(t_ready="23u", t_band="21u")
        expected = (23e-6 + READY_DELAY - RAMP_END) * 1e6
        self.assertAlmostEqual(figures["t_trimmed_us"], expected, delta=2e-3)


class CodeError(unittest.TestCase):

    def test_rounded_to_the_nearest_code(self):
        # -7.5 mV is 3.66 codes: the nearest code is 20, where a truncated count gives 19
        figures, _ = measure(replace=[("13.501u 0.9375 14.9u 0.9375", "13.501u 0.9425 14.9u 0.9425")])
        self.assertAlmostEqual(figures["pretrim_err_mv"], -7.5, delta=0.05)
        self.assertEqual(figures["code_error"], 13 - 20)

    def test_pins_against_the_decisions(self):
        figures, _ = measure()
        self.assertEqual(figures["decision_code_error"], 0)
        # T4 left high reads code 29 at the pins, 16 over the 13 that the decisions spell
        figures, _ = measure(replace=[("Vt4 t4_src VSS pwl(0 {vdd} 15u {vdd} 15.01u 0)", "Vt4 t4_src VSS {vdd}")])
        self.assertEqual(figures["decision_code_error"], 16)

    def test_output_high_before_trim(self):
        # +7.5 mV calls for code 12, one under the 13 that the search kept
        figures, _ = measure(replace=[("13.501u 0.9375 14.9u 0.9375", "13.501u 0.9575 14.9u 0.9575")])
        self.assertEqual(figures["code_error"], 1)


class Failures(unittest.TestCase):

    def test_ready_never_rises(self):
        with self.assertRaises(MeasurementFailed):
            measure(t_ready="40u")

    def test_ready_too_late_for_the_window(self):
        with self.assertRaises(MeasurementFailed):
            measure(t_ready="29.7u")

    def test_missing_vector(self):
        with self.assertRaises(MeasurementFailed):
            measure(replace=[("Rcmp_en cmp_en_src CMP_EN 1", "Rcmp_en cmp_en_src CMP_ENABLE 1")])

    def test_output_leaves_the_band(self):
        with self.assertRaises(MeasurementFailed):
            measure(replace=[("0.952 36u 0.952)", "0.952 23.5u 0.952 23.6u 0.965 36u 0.965)")])

    def test_helper_rejects_a_missing_figure(self):
        with self.assertRaises(MeasurementFailed):
            measure(replace=[('echo "iq_ua = $&iq_ua"', 'echo "iq_ua ="')])


if __name__ == "__main__":
    unittest.main()
