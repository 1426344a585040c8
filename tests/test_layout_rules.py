"""Layout rule tests"""

import json
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
SCRIPT = HERE.parent / "scripts" / "layout_rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import klayout.db as db  # noqa: E402

import layout_rules  # noqa: E402

CASES = HERE / "cases"


def build(name, folder):
    """Write the GDS of a case description and return its path."""
    case = json.loads((CASES / name).read_text())
    numbers = layout_rules.layer_numbers(layout_rules.os.path.expandvars(layout_rules.LAYER_PROPERTIES))
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for layer, boxes in case["shapes"].items():
        index = layout.layer(*numbers[layer])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    path = pathlib.Path(folder) / name.replace(".json", ".gds")
    layout.write(str(path))
    return path


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


class LayoutRulesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def results(self, name):
        print(f"test_layout_rules: measuring {name}", flush=True)
        found = layout_rules.measure(str(build(name, self.folder.name)))
        return {result["rule"]: result for result in found}

    def assert_value(self, result, expected):
        self.assertIsNotNone(result["value"], result["rule"])
        self.assertAlmostEqual(result["value"], expected, delta=0.002, msg=result["rule"])

    def test_clean(self):
        found = self.results("layout_clean.json")
        self.assert_value(found["LU.b"], 10.0)
        self.assertEqual(found["LU.b"]["checked"], 1)
        self.assert_value(found["Metal1 wide"], 0.3)
        self.assert_value(found["Metal2 wide"], 0.3)
        self.assert_value(found["Metal3 wide"], 0.3)
        self.assert_value(found["Metal4 wide"], 0.3)
        self.assert_value(found["Metal5 wide"], 0.3)
        self.assert_value(found["Metal4 10 um"], 0.7)
        self.assertEqual(found["Metal4 10 um"]["checked"], 1)
        self.assertIsNone(found["Metal1 10 um"]["value"])
        self.assert_value(found["TopMetal2 wide"], 5.5)
        self.assertEqual([rule for rule, result in found.items() if result["violations"]], [])
        self.assertEqual(run(build("layout_clean.json", self.folder.name)).returncode, 0)

    def test_tie_far(self):
        found = self.results("layout_tie_far.json")
        self.assert_value(found["LU.b"], 34.0)
        self.assertEqual(len(found["LU.b"]["violations"]), 1)
        value, point = found["LU.b"]["violations"][0]
        self.assertAlmostEqual(point[0], 0.0, delta=0.01)

    def assert_only(self, name, rule, expected):
        found = self.results(name)
        self.assert_value(found[rule], expected)
        self.assertEqual([key for key, result in found.items() if result["violations"]], [rule])
        completed = run(build(name, self.folder.name))
        self.assertEqual(completed.returncode, 1, completed.stdout)
        self.assertIn(f"{rule}", completed.stdout.splitlines()[-1])

    def test_metal1_close(self):
        self.assert_only("layout_metal1_close.json", "Metal1 wide", 0.2)

    def test_metal3_close(self):
        self.assert_only("layout_metal3_close.json", "Metal3 wide", 0.23)

    def test_metal4_square_close(self):
        self.assert_only("layout_metal4_square_close.json", "Metal4 10 um", 0.5)

    def test_topmetal2_close(self):
        self.assert_only("layout_topmetal2_close.json", "TopMetal2 wide", 4.0)

    def test_missing_layer(self):
        path = build("layout_no_metal3.json", self.folder.name)
        completed = run(path)
        self.assertEqual(completed.returncode, 2)
        self.assertIn("Metal3", completed.stderr)
        self.assertEqual(run(path, "--unused", "Metal3").returncode, 0)

    def test_missing_file(self):
        completed = run(pathlib.Path(self.folder.name) / "nothing.gds")
        self.assertEqual(completed.returncode, 2)
        self.assertIn("does not exist", completed.stderr)

    def test_unreadable_file(self):
        path = pathlib.Path(self.folder.name) / "garbled.gds"
        path.write_text("not a layout\n")
        completed = run(path)
        self.assertEqual(completed.returncode, 2)
        self.assertIn("cannot read", completed.stderr)


if __name__ == "__main__":
    unittest.main()
