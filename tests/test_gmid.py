import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import gmid  # noqa: E402

DIRECT_OP = """direct operating point
.lib {lib} mos_tt
.temp 105
vs s 0 0.95
vd d 0 {vd}
vg g 0 {vg}
xm1 d g s 0 sg13_lv_nmos w=10u l=0.5u ng=6 as={as_}p ad={ad}p ps={ps}u pd={pd}u
.control
set num_threads=1
op
let id_center = -i(vd)
let gm_model = @n.xm1.nsg13_lv_nmos[gm]
echo "id = $&id_center"
echo "gm_model = $&gm_model"
alter vg = {vg_low}
op
let id_low = -i(vd)
echo "id_low = $&id_low"
alter vg = {vg_high}
op
let id_high = -i(vd)
echo "id_high = $&id_high"
.endc
.end
"""


def run_gmid(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "gmid.py"), *arguments],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


class TableAgainstDirectRun(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="gmid_test_"))
        cls.table_path, _ = gmid.sweep("lv_nmos", "tt_hot", cls.work)
        cls.table = gmid.load_table(cls.table_path)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work)

    def row(self, vgs):
        table = self.table
        for k in range(len(table["vgs_v"])):
            if (table["l_um"][k] == 0.5 and table["vds_v"][k] == 0.19
                    and table["vsb_v"][k] == 0.95 and abs(table["vgs_v"][k] - vgs) < 1e-6):
                return {name: values[k] for name, values in table.items()}
        self.fail("no table row at VGS = %g V" % vgs)

    def direct(self, vgs):
        folder = self.work / "direct"
        folder.mkdir(exist_ok=True)
        shutil.copy(gmid.spiceinit_path(), folder / ".spiceinit")
        step = 0.004
        geometry = gmid.junction_geometry(gmid.WIDTH_UM, gmid.FINGERS)
        deck = DIRECT_OP.format(lib=gmid.model_dir(None) / "cornerMOSlv.lib", vd=0.95 + 0.19,
                                vg=0.95 + vgs, vg_low=0.95 + vgs - step / 2,
                                vg_high=0.95 + vgs + step / 2, **geometry)
        (folder / "op.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, text=True,
                                env=dict(os.environ, PDK=gmid.KIT),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.assertEqual(result.returncode, 0, result.stdout)
        values = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name in ("id", "gm_model", "id_low", "id_high"):
                values[name] = float(value)
        self.assertEqual(sorted(values), ["gm_model", "id", "id_high", "id_low"], result.stdout)
        values["gm_step"] = (values["id_high"] - values["id_low"]) / step
        return values

    def test_point_matches_direct_operating_point(self):
        # Source at 0.95 V and body at VSS, as the pass device sits.
        row = self.row(0.5)
        direct = self.direct(0.5)
        id_table = row["id_ua_per_um"] * 1e-6 * gmid.WIDTH_UM
        gm_table = row["gm_us_per_um"] * 1e-6 * gmid.WIDTH_UM
        self.assertAlmostEqual(id_table / direct["id"], 1.0, delta=0.01)
        self.assertAlmostEqual(gm_table / direct["gm_model"], 1.0, delta=0.01)
        self.assertAlmostEqual(gm_table / direct["gm_step"], 1.0, delta=0.01)
        self.assertAlmostEqual(row["gm_over_id_per_v"], direct["gm_step"] / direct["id"], delta=0.15)

    def test_lookup_returns_the_grid_point(self):
        row = self.row(0.5)
        point = gmid.lookup(self.table, 0.5, 0.19, 0.95, gm_over_id=row["gm_over_id_per_v"])
        self.assertAlmostEqual(point["vgs_v"], 0.5, delta=0.001)
        point = gmid.lookup(self.table, 0.5, 0.19, 0.95, id_per_um=row["id_ua_per_um"])
        self.assertAlmostEqual(point["vgs_v"], 0.5, delta=0.001)
        self.assertAlmostEqual(point["ft_ghz"] / row["ft_ghz"], 1.0, delta=0.01)

    def test_lookup_outside_the_curve_fails(self):
        with self.assertRaises(gmid.GmidError):
            gmid.lookup(self.table, 0.5, 0.19, 0.95, gm_over_id=80.0)
        with self.assertRaises(gmid.GmidError):
            gmid.lookup(self.table, 0.7, 0.19, 0.95, gm_over_id=15.0)


class MissingModel(unittest.TestCase):

    def test_made_up_model_path_fails(self):
        with tempfile.TemporaryDirectory() as out:
            result = run_gmid("build", "--device", "lv_nmos", "--corner", "tt",
                              "--models", "/nokit/models", "--out", out)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("model library missing", result.stdout)
            self.assertFalse(list(Path(out).glob("*.csv")))

    def test_unknown_corner_fails(self):
        with tempfile.TemporaryDirectory() as out:
            result = run_gmid("build", "--device", "lv_nmos", "--corner", "nokit", "--out", out)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("unknown corner nokit", result.stdout)

    def test_library_without_corner_section_fails(self):
        with tempfile.TemporaryDirectory() as out:
            models = Path(out) / "models"
            models.mkdir()
            (models / "cornerMOSlv.lib").write_text("* no sections\n")
            result = run_gmid("build", "--device", "lv_nmos", "--corner", "tt",
                              "--models", str(models), "--out", out)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("ngspice reported", result.stdout)
            self.assertFalse(list(Path(out).glob("*.csv")))


class GarbledOutput(unittest.TestCase):

    names = gmid.vector_names("lv_nmos", 1)

    def parse(self, case):
        return gmid.parse_wrdata((CASES / case).read_text(), self.names, 5)

    def test_whole_output_parses(self):
        vectors = self.parse("gmid_sweep_good.txt")
        ids = vectors[gmid.vector_name("lv_nmos", 0, "ids")]
        self.assertEqual(len(ids), 5)
        self.assertTrue(all(b > a for a, b in zip(ids, ids[1:])))

    def test_truncated_output_fails(self):
        with self.assertRaisesRegex(gmid.GmidError, "fields"):
            self.parse("gmid_sweep_truncated.txt")

    def test_corrupted_field_fails(self):
        with self.assertRaisesRegex(gmid.GmidError, "not a number"):
            self.parse("gmid_sweep_corrupt.txt")

    def test_short_sweep_fails(self):
        text = (CASES / "gmid_sweep_good.txt").read_text()
        with self.assertRaisesRegex(gmid.GmidError, "sweep points"):
            gmid.parse_wrdata(text, self.names, 6)

    def test_missing_vector_fails(self):
        text = (CASES / "gmid_sweep_good.txt").read_text()
        with self.assertRaisesRegex(gmid.GmidError, "lacks"):
            gmid.parse_wrdata(text, self.names + [gmid.vector_name("lv_nmos", 1, "ids")], 5)

    def test_error_in_log_fails(self):
        log = "Circuit: gmid sweep\nError: unknown subckt: xm0 d0 g 0 b0 sg13_lv_nmos\n%s\n" % gmid.DONE_MARK
        with self.assertRaises(gmid.GmidError):
            gmid.check_log(log, 0)
        with self.assertRaises(gmid.GmidError):
            gmid.check_log("Circuit: gmid sweep\n", 0)


if __name__ == "__main__":
    unittest.main()
