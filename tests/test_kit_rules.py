import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases") / "kit_rules"
LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0),
          "metal3": (30, 0), "topmetal2": (134, 0)}


def write_gds(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case)
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        name, *corners = line.split()
        x1, y1, x2, y2 = (float(value) for value in corners)
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / f"{case}.gds"
    layout.write(str(path))
    return path


def measure(*paths):
    done = subprocess.run([sys.executable, str(ROOT / "drc" / "kit_rules.py"), *map(str, paths)],
                          capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done.returncode, {name: float(value) for name, value in figures.items()}


class Rules(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def case(self, name):
        code, figures = measure(write_gds(name, self.folder.name))
        self.assertEqual(code, 0)
        return figures

    def test_tie_distance_known(self):
        near = self.case("tie_near")
        self.assertAlmostEqual(near["lu_b_worst_um"], 12.0, delta=0.1)
        self.assertEqual(near["lu_b_violations"], 0)
        far = self.case("tie_far")
        self.assertAlmostEqual(far["lu_b_worst_um"], 32.0, delta=0.1)
        self.assertEqual(far["lu_b_violations"], 1)

    def test_worst_area_in_both_orders(self):
        for name in ("tie_two_far_first", "tie_two_near_first"):
            figures = self.case(name)
            self.assertAlmostEqual(figures["lu_b_worst_um"], 25.0, delta=0.1)
            self.assertEqual(figures["lu_b_violations"], 1)

    def test_nwell_and_missing_tie(self):
        self.assertEqual(self.case("tie_in_nwell")["lu_b_violations"], 0)
        missing = self.case("tie_missing")
        self.assertEqual(missing["lu_b_violations"], 1)
        self.assertGreater(missing["lu_b_worst_um"], 20.0)

    def test_wide_metal_spacing(self):
        expected = {"metal1_wide_close": 1, "metal1_wide_clear": 0, "metal1_wide_short_run": 0,
                    "metal1_narrow_pair": 0, "metal3_wide_close": 1, "metal2_very_wide_close": 1,
                    "topmetal2_long_close": 1, "topmetal2_short_close": 0}
        for name, count in expected.items():
            with self.subTest(name=name):
                self.assertEqual(self.case(name)["wide_space_violations"], count)

    def test_several_layouts_add_up(self):
        paths = [write_gds(name, self.folder.name) for name in ("tie_near", "tie_far", "metal1_wide_close")]
        code, figures = measure(*paths)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lu_b_worst_um"], 32.0, delta=0.1)
        self.assertEqual(figures["wide_space_violations"], 1)

    def test_netlist_names_the_cell(self):
        path = write_gds("tie_near", self.folder.name)
        netlist = Path(self.folder.name) / "extracted.spice"
        netlist.write_text("* extracted\n.subckt tie_near a b\n.ends\n")
        self.assertEqual(measure(path, "--netlist", netlist)[0], 0)
        netlist.write_text("* extracted\n.subckt other_cell a b\n.ends\n")
        self.assertNotEqual(measure(path, "--netlist", netlist)[0], 0)
        self.assertNotEqual(measure(path, "--netlist", Path(self.folder.name) / "missing.spice")[0], 0)

    def test_bad_files_fail(self):
        for path in (CASES / "not_a_layout.dat", CASES / "no_such_file.gds"):
            with self.subTest(path=path.name):
                code, figures = measure(path)
                self.assertNotEqual(code, 0)
                self.assertNotIn("lu_b_worst_um", figures)


if __name__ == "__main__":
    unittest.main()
