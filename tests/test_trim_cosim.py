import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "trim_cosim.sp"
IMAGE = ROOT / "build" / "ldo_trim.vvp"
HANG_GUARD_S = 300

VDD = 1.2
TARGET_CODE = 22
PERIOD = 100e-9
LATENCY_MAX = 5e-9                       # bridges, d_cosim delay and one kit buffer
RAIL_MARGIN = 10e-9                      # RAIL_OK crossing kept away from a clock edge

# clock edges counted from the first one after RAIL_OK, which is edge 1
EDGE_CMP_EN_RISE = 2 + 32
EDGE_STROBE_RISE = 2 + 32 + 16           # strobe high in the 17th clock of a bit
EDGE_SEARCH_END = 2 + 32 + 100

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.MULTILINE)
NAMES = (
    ["t_por", "t_rail", "t_clock_last", "t_en_rise", "t_en_fall", "t_en_rise_last",
     "t_strobe_rise_last", "t_ready", "t3_bridge_start", "t4_bridge_start", "t4_reset_drop",
     "en_reset_max", "strobe_reset_max", "ready_reset_max", "ready_end", "vdd_end",
     "t_rail_fall", "t_ready_fall", "ready_logic_last", "ready_last"]
    + [f"t_strobe_rise{i}" for i in range(1, 6)]
    + [f"t_strobe_fall{i}" for i in range(1, 6)]
    + [f"t{i}_reset_max" for i in range(4)]
    + [f"t{i}_end" for i in range(5)])


def inline_project_includes(path, root, pdk_root):
    """Inlines .include of project files and replaces $ROOT and $PDK_ROOT, as signoff does."""
    lines = []
    for line in Path(path).read_text().splitlines(keepends=True):
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(inline_project_includes(Path(root) / match.group(1), root, pdk_root))
            continue
        lines.append(line.replace("$ROOT", str(root)).replace("$PDK_ROOT", str(pdk_root)))
    return "".join(lines)


def run_cosim():
    for tool in ("ngspice", "make", "iverilog"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"missing {spiceinit}")

    build = subprocess.run(["make", "-C", str(ROOT), "logic"], capture_output=True, text=True,
                           timeout=HANG_GUARD_S)
    if build.returncode != 0 or not IMAGE.is_file():
        raise RuntimeError(f"make logic failed:\n{build.stdout}{build.stderr}")

    with tempfile.TemporaryDirectory(prefix="trim_cosim_") as folder:
        folder = Path(folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        deck = folder / "trim_cosim.sp"
        deck.write_text(inline_project_includes(DECK, ROOT, pdk_root))
        env = dict(os.environ, PDK="ihp-sg13g2")
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=HANG_GUARD_S)
    return run.returncode, run.stdout + run.stderr


def parse_figures(log):
    if "RESULTS" not in log:
        raise ValueError("no RESULTS section in the ngspice log")
    figures = {name: float(value)
               for name, value in FIGURE.findall(log.split("RESULTS", 1)[1])}
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"figures missing from the log: {', '.join(missing)}")
    return figures


def clock_edge(figures, number):
    """Time of clock edge `number` at the logic, edge 1 being the first after RAIL_OK."""
    last = figures["t_clock_last"]
    first = last - math.floor((last - figures["t_rail"]) / PERIOD) * PERIOD
    return first + (number - 1) * PERIOD


def logic_code(figures, suffix):
    code = 0
    for bit in range(5):
        level = figures[f"t{bit}_{suffix}"]
        if VDD * 0.1 < level < VDD * 0.9:
            raise ValueError(f"T{bit} at {level:.3f} V is not a logic level")
        code |= (level > VDD / 2) << bit
    return code


class TrimCosim(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.returncode, cls.log = run_cosim()
        cls.figures = parse_figures(cls.log)

    def assert_after_edge(self, name, edge):
        expected = clock_edge(self.figures, edge)
        delay = self.figures[name] - expected
        self.assertTrue(0 < delay < LATENCY_MAX,
                        f"{name} at {self.figures[name]:.6e} s, {delay * 1e9:.2f} ns after "
                        f"clock edge {edge} at {expected:.6e} s")

    def test_run_clean(self):
        self.assertEqual(self.returncode, 0)
        for text in ("mismatched XSPICE/co-simulator", "d_cosim failed",
                     "Cannot open", "Icarus shim failed", "Error: measure"):
            with self.subTest(text=text):
                self.assertNotIn(text, self.log)

    def test_rail_clear_of_clock(self):
        gap = clock_edge(self.figures, 1) - self.figures["t_rail"]
        self.assertTrue(RAIL_MARGIN < gap < PERIOD - RAIL_MARGIN, f"gap {gap * 1e9:.1f} ns")
        self.assertLess(self.figures["t_por"], self.figures["t_rail"])

    def test_final_code_and_ready(self):
        self.assertEqual(logic_code(self.figures, "end"), TARGET_CODE)
        self.assertGreater(self.figures["ready_end"], 0.9 * VDD)
        self.assertAlmostEqual(self.figures["vdd_end"], VDD, delta=0.01)

    def test_ready_falls_with_rail_ok(self):
        delay = self.figures["t_ready_fall"] - self.figures["t_rail_fall"]
        self.assertTrue(0 < delay < LATENCY_MAX, f"READY falls {delay * 1e9:.2f} ns after RAIL_OK")
        self.assertGreater(self.figures["ready_logic_last"], 0.9 * VDD)
        self.assertLess(self.figures["ready_last"], 0.1 * VDD)

    def test_reset_values(self):
        self.assertAlmostEqual(self.figures["t4_bridge_start"], VDD, delta=1e-3)
        self.assertLess(abs(self.figures["t3_bridge_start"]), 1e-3)
        self.assertLess(self.figures["t4_reset_drop"], 0.1 * VDD)
        for name in [f"t{i}_reset_max" for i in range(4)] + [
                "en_reset_max", "strobe_reset_max", "ready_reset_max"]:
            with self.subTest(name=name):
                self.assertLess(self.figures[name], 0.1 * VDD)

    def test_search_window(self):
        self.assert_after_edge("t_en_rise", EDGE_CMP_EN_RISE)
        self.assert_after_edge("t_en_fall", EDGE_SEARCH_END)
        self.assert_after_edge("t_ready", EDGE_SEARCH_END)
        self.assertEqual(self.figures["t_en_rise_last"], self.figures["t_en_rise"])

    def test_strobe_timing(self):
        for bit in range(5):
            with self.subTest(strobe=bit + 1):
                self.assert_after_edge(f"t_strobe_rise{bit + 1}", EDGE_STROBE_RISE + 20 * bit)
                self.assert_after_edge(f"t_strobe_fall{bit + 1}", EDGE_STROBE_RISE + 20 * bit + 1)
        self.assertEqual(self.figures["t_strobe_rise_last"], self.figures["t_strobe_rise5"])


class CosimHelpers(unittest.TestCase):

    def figures(self, **changes):
        figures = {name: 0.0 for name in NAMES}
        figures.update(t_rail=9.18e-6, t_clock_last=23.4003e-6)
        figures.update(changes)
        return figures

    def test_clock_edge_count(self):
        figures = self.figures()
        self.assertAlmostEqual(clock_edge(figures, 1), 9.2003e-6, delta=1e-12)
        self.assertAlmostEqual(clock_edge(figures, 54), 14.5003e-6, delta=1e-12)

    def test_code_bit_order(self):
        levels = {f"t{i}_end": VDD * ((TARGET_CODE >> i) & 1) for i in range(5)}
        self.assertEqual(logic_code(self.figures(**levels), "end"), TARGET_CODE)
        swapped = {f"t{4 - i}_end": levels[f"t{i}_end"] for i in range(5)}
        self.assertEqual(logic_code(self.figures(**swapped), "end"), 13)

    def test_mid_level_code_fails(self):
        with self.assertRaises(ValueError):
            logic_code(self.figures(t2_end=0.6), "end")

    def test_missing_figure_fails(self):
        log = "RESULTS\n" + "\n".join(f"{n} = 1.0e-06" for n in NAMES if n != "t_ready")
        with self.assertRaises(ValueError):
            parse_figures(log)

    def test_missing_results_fails(self):
        with self.assertRaises(ValueError):
            parse_figures("t_ready = 1e-6\n")

    def test_garbled_figure_fails(self):
        log = "RESULTS\n" + "\n".join(f"{n} = 1.0e-06" for n in NAMES).replace(
            "t_rail = 1.0e-06", "t_rail = n/a")
        with self.assertRaises(ValueError):
            parse_figures(log)


if __name__ == "__main__":
    unittest.main()
