import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")


class GeneratedDividerTest(unittest.TestCase):
    def test_committed_netlist_is_the_generator_output(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ldo_div.sp")
            subprocess.run([sys.executable, os.path.join(ROOT, "tools", "gen_div.py"), path], check=True)
            with open(path) as fresh, open(os.path.join(ROOT, "ip", "ldo_div.sp")) as committed:
                self.assertEqual(fresh.read(), committed.read())

    def test_every_code_reaches_its_own_tap(self):
        # walk the switch tree for each code and check that it lands on tap 32 - code
        with open(os.path.join(ROOT, "ip", "ldo_div.sp")) as handle:
            switches = [line.split() for line in handle if line.startswith("XMs")]
        for code in range(32):
            node = "FB"
            for bit in range(4, -1, -1):
                level = f"T{bit}" if code >> bit & 1 else f"T{bit}b"
                hits = [s for s in switches if s[1] == node and s[2] == level]
                self.assertEqual(len(hits), 1, f"code {code}, bit {bit}")
                node = hits[0][3]
            self.assertEqual(node, f"tap{32 - code}", f"code {code}")

    def test_sense_tap_halves_the_segment_under_code_16(self):
        with open(os.path.join(ROOT, "ip", "ldo_div.sp")) as handle:
            resistors = [line.split() for line in handle if line.startswith("XR")]
        below = [r for r in resistors if r[1] == "FB_SENSE"]
        above = [r for r in resistors if r[2] == "FB_SENSE"]
        self.assertEqual(len(below), 1)
        self.assertEqual(len(above), 1)
        self.assertEqual((below[0][2], above[0][1]), ("tap15", "tap16"))
        self.assertEqual(below[0][4:], ["rppd", "w=8u", "l=0.5u"])
        self.assertEqual(above[0][4:], ["rppd", "w=8u", "l=0.5u"])


if __name__ == "__main__":
    unittest.main()
