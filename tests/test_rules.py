import os
import subprocess
import sys
import tempfile
import unittest

import gdstk

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rules  # noqa: E402

DRAWN = ["ldo_pass", "ldo_ea", "ldo_gd", "ldo_div"]
SCRIPT = os.path.join(ROOT, "tools", "rules.py")


def read_cases(path):
    cases, name = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "case":
                name, wanted = words[1], set() if words[2] == "clean" else set(words[2].split(","))
                cases[name] = (wanted, [])
            elif words[0] == "end":
                name = None
            else:
                cases[name][1].append((words[0], *map(float, words[1:5])))
    return cases


def write_gds(path, name, boxes, layers):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in boxes:
        number = layers[f"{layer}.drawing"]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number[0], datatype=number[1]))
    library.write_gds(path)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


class RuleCasesTest(unittest.TestCase):
    def test_each_case_fires_exactly_its_rules(self):
        layers = rules.kit_layers()
        cases = read_cases(os.path.join(ROOT, "tests", "cases", "rules_shapes.txt"))
        self.assertGreater(len(cases), 20)
        with tempfile.TemporaryDirectory() as folder:
            for name, (wanted, boxes) in cases.items():
                with self.subTest(case=name):
                    path = os.path.join(folder, f"{name}.gds")
                    write_gds(path, name, boxes, layers)
                    fired = {line.split(":")[0] for line in rules.check(path, layers=layers)}
                    self.assertEqual(fired, wanted)

    def test_a_violation_exits_non_zero_and_names_the_place(self):
        layers = rules.kit_layers()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "close.gds")
            write_gds(path, "close", [("Metal2", 0, 0, 0.4, 2), ("Metal2", 0.6, 0, 0.8, 2)], layers)
            done = run(path)
            self.assertEqual(done.returncode, 1)
            self.assertIn("M2.e: Metal2 space 0.200 um over a 2.000 um run at (0.400, 0.000) to (0.600, 2.000)", done.stdout)

    def test_the_measured_space_and_run_are_the_drawn_ones(self):
        layers = rules.kit_layers()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "offset.gds")
            write_gds(path, "offset", [("Metal3", 0, 0, 0.5, 4), ("Metal3", 0.7, 1.5, 0.9, 6)], layers)
            self.assertEqual(rules.check(path, layers=layers),
                             ["M3.e: Metal3 space 0.200 um over a 2.500 um run at (0.500, 1.500) to (0.700, 4.000), "
                              "0.24 um needed beside a line wider than 0.39 um"])

    def test_a_missing_file_fails(self):
        done = run(os.path.join(ROOT, "build", "no_such_layout.gds"))
        self.assertEqual(done.returncode, 2)
        self.assertIn("ERROR", done.stdout)

    def test_a_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 20)
            done = run(path)
            self.assertEqual(done.returncode, 2)
            self.assertIn("ERROR", done.stdout)

    def test_an_empty_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "empty.gds")
            library = gdstk.Library()
            library.new_cell("empty")
            library.write_gds(path)
            self.assertEqual(run(path).returncode, 2)

    def test_an_unknown_layer_table_fails(self):
        with self.assertRaises(rules.Unreadable):
            rules.kit_layers(os.path.join(ROOT, "build", "no_such_table.lyp"))


class DrawnLayoutsTest(unittest.TestCase):
    def test_every_drawn_block_passes(self):
        for name in DRAWN:
            with self.subTest(cell=name):
                path = os.path.join(ROOT, "build", "layout", f"{name}.gds")
                self.assertTrue(os.path.exists(path), f"{path} is missing; run make layout")
                done = run(path)
                self.assertEqual(done.returncode, 0, done.stdout)


if __name__ == "__main__":
    unittest.main()
