import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ldo_trim.sv"
BENCH = ROOT / "tests" / "cases" / "ldo_trim_tb.sv"
TIMEOUT_S = 20

VERDICT = re.compile(r"^VERDICT (PASS|FAIL)\b.*checks=(\d+) failures=(\d+)", re.MULTILINE)
RESULT = re.compile(r"^RESULT (ok|FAIL) (.+?) target=(\d+) trim=(\d+) ready=([01x])", re.MULTILINE)


def parse_verdict(text):
    found = VERDICT.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one verdict line, found {len(found)}")
    word, checks, failures = found[0]
    return word == "PASS", int(checks), int(failures)


def run_bench(rtl_text=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="ldo_trim_tb_") as folder:
        folder = Path(folder)
        design = RTL
        if rtl_text is not None:
            design = folder / "ldo_trim.sv"
            design.write_text(rtl_text)
        image = folder / "tb.vvp"
        build = subprocess.run(
            ["iverilog", "-g2012", "-Wall", "-o", str(image), str(design), str(BENCH)],
            capture_output=True, text=True, timeout=TIMEOUT_S)
        if build.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=TIMEOUT_S)
        return build.stderr, run.stdout + run.stderr


class TrimLogicBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.warnings, cls.log = run_bench()

    def test_compiles_clean(self):
        self.assertEqual(self.warnings.strip(), "")

    def test_verdict_pass(self):
        passed, checks, failures = parse_verdict(self.log)
        self.assertTrue(passed, self.log[-3000:])
        self.assertEqual(failures, 0)
        # one check a clock over 37 searches and more
        self.assertGreater(checks, 5000)

    def test_every_target(self):
        results = {int(target): (word, int(trim), ready)
                   for word, name, target, trim, ready in RESULT.findall(self.log)
                   if name == "search"}
        self.assertEqual(sorted(results), list(range(32)))
        for target, (word, trim, ready) in results.items():
            with self.subTest(target=target):
                self.assertEqual(word, "ok")
                self.assertEqual(trim, target)
                self.assertEqual(ready, "0" if target in (0, 31) else "1")

    def test_rail_and_reset_cases(self):
        names = {name for word, name, *rest in RESULT.findall(self.log) if word == "ok"}
        for name in ("drop in search", "drop in settling", "drop at last bit",
                     "drop after end", "reset in search", "supply late",
                     "supply drop in search"):
            with self.subTest(case=name):
                self.assertIn(name, names)

    def test_supply_dip_cases(self):
        """Every dip, the 16-clock restart, chatter and a rail drop in a dip end as a clean search."""
        found = {}
        for word, name, target, trim, ready in RESULT.findall(self.log):
            found.setdefault(name, []).append(word)
        names = [f"dip {clocks} {where} bit {bit}"
                 for bit in range(5) for clocks in (1, 8, 15)
                 for where in ("at strobe", "after strobe", "mid")]
        names += ["dip 16 mid bit 2", "dip 16 at strobe bit 4", "dip 16 in settling",
                  "chatter in settling", "chatter in search", "rail drop in dip"]
        for name in names:
            with self.subTest(case=name):
                self.assertIn(name, found)
                self.assertEqual(set(found[name]), {"ok"})


class BenchCatchesSlips(unittest.TestCase):
    """Deliberate test bugs, applied to a temporary copy of the design."""

    @classmethod
    def setUpClass(cls):
        # a slip must add failures to those the design itself has
        _, log = run_bench()
        cls.design_failures = parse_verdict(log)[2]

    def assert_caught(self, old, new):
        text = RTL.read_text()
        self.assertIn(old, text)
        _, log = run_bench(text.replace(old, new, 1))
        passed, _, failures = parse_verdict(log)
        self.assertFalse(passed)
        self.assertGreater(failures, self.design_failures)

    def test_strobe_one_clock_early(self):
        self.assert_caught("STROBE_COUNT = 5'd17", "STROBE_COUNT = 5'd16")

    def test_strobe_in_the_last_clock(self):
        # the synchronised vdd_ok then sees a dip at the strobe only in the next bit
        self.assert_caught("STROBE_COUNT = 5'd17", "STROBE_COUNT = 5'd18")

    def test_decision_polarity(self):
        self.assert_caught("assign decided = cmp ?", "assign decided = !cmp ?")

    def test_no_restart_on_rail_drop(self):
        self.assert_caught("assign restart = !rail_sync || supply_lost;",
                           "assign restart = supply_lost;")

    def test_supply_not_waited_for(self):
        self.assert_caught("assign powered = rail_sync && vdd_sync;",
                           "assign powered = rail_sync;")

    def test_dip_not_repeated(self):
        self.assert_caught("assign bit_dipped = dipped || !vdd_sync;",
                           "assign bit_dipped = 1'b0;")


class VerdictParser(unittest.TestCase):

    def test_pass_line(self):
        self.assertEqual(parse_verdict("x\nVERDICT PASS checks=12 failures=0\n"), (True, 12, 0))

    def test_fail_line(self):
        self.assertEqual(parse_verdict("VERDICT FAIL checks=12 failures=3\n"), (False, 12, 3))

    def test_missing_verdict(self):
        with self.assertRaises(ValueError):
            parse_verdict("RESULT ok search target=3 trim=3 ready=1\n")

    def test_garbled_verdict(self):
        with self.assertRaises(ValueError):
            parse_verdict("VERDICT PASS checks=many\n")

    def test_two_verdicts(self):
        with self.assertRaises(ValueError):
            parse_verdict("VERDICT PASS checks=1 failures=0\nVERDICT FAIL checks=1 failures=1\n")


if __name__ == "__main__":
    unittest.main()
