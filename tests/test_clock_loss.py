import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck_case import ROOT, MeasurementFailed, run_deck  # noqa: E402

DECK = ROOT / "tests" / "cases" / "clock_loss.sp"

# The stand-in's READY rises at 23 us, so the run pauses near 24.505 us and the clock is
# stopped in the low phase that follows, after its falling edge at 24.65 us (24.6501 us
# through half the supply). READY's 10 ns fall passes half the supply 5 ns after it starts.
CLOCK_LAST = 24.6501e-6
READY_HALF = 5e-9
NAMES = ["ready_after_clock_us", "vout_loss_min_v", "vout_loss_max_v", "vout_loss_drift_mv"]


def measure(replace=(), **params):
    return run_deck(DECK, NAMES, replace, **params)


class ClockLoss(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.figures, cls.log = measure()

    def test_ready_delay_from_the_last_edge(self):
        expected = (27e-6 + READY_HALF - CLOCK_LAST) * 1e6
        self.assertAlmostEqual(self.figures["ready_after_clock_us"], expected, delta=2e-3)

    def test_output_extremes_over_the_loss(self):
        self.assertAlmostEqual(self.figures["vout_loss_min_v"], 0.70, delta=1e-4)
        self.assertAlmostEqual(self.figures["vout_loss_max_v"], 0.98, delta=1e-4)

    def test_settled_at_the_end(self):
        self.assertLess(self.figures["vout_loss_drift_mv"], 0.01)

    def test_later_fall_and_higher_level(self):
        # both orders: a later READY fall and a held level above the start
        figures, _ = measure(t_ready_fall="28u", vout_low="1.01")
        expected = (28e-6 + READY_HALF - CLOCK_LAST) * 1e6
        self.assertAlmostEqual(figures["ready_after_clock_us"], expected, delta=2e-3)
        self.assertAlmostEqual(figures["vout_loss_min_v"], 0.95, delta=1e-4)
        self.assertAlmostEqual(figures["vout_loss_max_v"], 1.01, delta=1e-4)

    def test_drift_in_the_last_microsecond(self):
        # VOUT still falling 20 mV over the loss's last microsecond
        figures, _ = measure(replace=[("27.1u {vout_low})", "27.1u {vout_low} 29u {vout_low} 29.65u 0.68)")])
        self.assertAlmostEqual(figures["vout_loss_drift_mv"], 20, delta=0.5)
        self.assertAlmostEqual(figures["vout_loss_min_v"], 0.68, delta=1e-3)


class Failures(unittest.TestCase):

    def test_ready_never_falls(self):
        with self.assertRaises(MeasurementFailed):
            measure(t_ready_fall="40u")

    def test_clock_keeps_running(self):
        # a second source drives the pin, so stopping Vclock leaves a running clock
        with self.assertRaises(MeasurementFailed):
            measure(replace=[("Rclock clks CLK 50", "Rclock clks CLK 50\nVother other VSS pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)\nRother other CLK 10")])

    def test_ready_never_rises(self):
        with self.assertRaises(MeasurementFailed):
            measure(t_ready="40u", t_ready_fall="41u")

    def test_missing_vector(self):
        with self.assertRaises(MeasurementFailed):
            measure(replace=[("Rvout vout_src VOUT 1m", "Rvout vout_src VOUTX 1m")])

    def test_helper_rejects_a_missing_figure(self):
        with self.assertRaises(MeasurementFailed):
            measure(replace=[('echo "vout_loss_max_v = $&vout_loss_max_v"', 'echo "vout_loss_max_v ="')])


if __name__ == "__main__":
    unittest.main()
