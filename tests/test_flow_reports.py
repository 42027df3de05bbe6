import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402


class WorstSlack(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flow.worst_slack(CASES / "flow_setup_one.rpt"), 78.4852)

    def test_worst_of_two_in_both_orders(self):
        for name in ("flow_hold_violated_first.rpt", "flow_hold_violated_last.rpt"):
            with self.subTest(name=name):
                self.assertEqual(flow.worst_slack(CASES / name), -0.0547)

    def test_missing_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(CASES / "flow_no_such_report.rpt")

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(CASES / "flow_slack_garbled.rpt")

    def test_path_without_slack_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(CASES / "flow_slack_truncated.rpt")

    def test_empty_report_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.worst_slack(CASES / "flow_route_drc_clean.rpt")


class Annotation(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(flow.unannotated_drivers(CASES / "flow_annotation.rpt"), 0)
        self.assertEqual(flow.unannotated_drivers(CASES / "flow_annotation_unannotated.rpt"), 1)

    def test_report_without_count_fails(self):
        with self.assertRaises(flow.ReportError):
            flow.unannotated_drivers(CASES / "flow_annotation_garbled.rpt")


class RouteViolations(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route_drc.rpt"), 7)

    def test_clean_route_is_empty(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route_drc_clean.rpt"), 0)

    def test_garbled_and_missing_fail(self):
        for name in ("flow_route_drc_garbled.rpt", "flow_no_such_report.rpt", "flow_setup_one.rpt"):
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.route_violations(CASES / name)

    def test_log_takes_last_counts(self):
        # the router's iterations end at 0 after 6, the antenna checks at 1 after 3
        self.assertEqual(flow.route_log_counts(CASES / "flow_route_log.txt"), (0, 1))

    def test_log_without_counts_fails(self):
        for name in ("flow_route_drc.rpt", "flow_no_such_log.txt"):
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.route_log_counts(CASES / name)


class KlayoutViolations(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(flow.klayout_violations(CASES / "flow_drc_two.lyrdb"), 2)
        self.assertEqual(flow.klayout_violations(CASES / "flow_drc_clean.lyrdb"), 0)

    def test_garbled_missing_and_foreign_fail(self):
        for name in ("flow_drc_garbled.lyrdb", "flow_no_such_report.lyrdb"):
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.klayout_violations(CASES / name)
        with tempfile.TemporaryDirectory() as folder:
            foreign = Path(folder) / "other.xml"
            foreign.write_text("<?xml version='1.0'?>\n<testsuite><items/></testsuite>\n")
            with self.assertRaises(flow.ReportError):
                flow.klayout_violations(foreign)


class LogicPower(unittest.TestCase):

    def test_known_answer(self):
        self.assertEqual(flow.logic_power(CASES / "flow_power.rpt"), 2.148488e-05)
        power_uw, current_ua = flow.logic_figures(CASES / "flow_power.rpt", vdd=1.2)
        self.assertAlmostEqual(power_uw, 21.48488, places=5)
        self.assertAlmostEqual(current_ua, 17.90407, places=4)

    def test_garbled_missing_and_foreign_fail(self):
        for name in ("flow_power_garbled.rpt", "flow_no_such_report.rpt", "flow_setup_one.rpt"):
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.logic_power(CASES / name)

    def test_total_against_its_groups(self):
        # the Total row's internal power doubled, each row still adding up across
        with self.assertRaises(flow.ReportError):
            flow.logic_power(CASES / "flow_power_unbalanced.rpt")

    def test_truncated_report_fails(self):
        lines = (CASES / "flow_power.rpt").read_text().splitlines(True)
        with tempfile.TemporaryDirectory() as folder:
            truncated = Path(folder) / "power.rpt"
            truncated.write_text("".join(line for line in lines if not line.startswith("Total")))
            with self.assertRaises(flow.ReportError):
                flow.logic_power(truncated)


if __name__ == "__main__":
    unittest.main()
