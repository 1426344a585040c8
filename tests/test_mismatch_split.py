"""Mismatch split tests"""

import math
import pathlib
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import mismatch_split as split  # noqa: E402

CASES = HERE / "cases"
FOUR = [f"sample {number}" for number in range(1, 5)]


class SpreadTest(unittest.TestCase):

    def test_sample_sigma(self):
        # Two at 9900 Hz and two at 10100 Hz: 115.47 Hz, with n - 1 in the variance
        self.assertAlmostEqual(split.sigma_percent([9900, 10100, 9900, 10100]), 100 * math.sqrt(4 * 100 ** 2 / 3) / 10000, places=9)

    def test_sigma_scales(self):
        narrow = split.sigma_percent([9950, 10050, 9950, 10050])
        wide = split.sigma_percent([9900, 10100, 9900, 10100])
        self.assertAlmostEqual(wide / narrow, 2.0, places=9)

    def test_one_value_refused(self):
        with self.assertRaises(split.SplitError):
            split.sigma_percent([10000])

    def test_nan_refused(self):
        with self.assertRaises(split.SplitError):
            split.sigma_percent([10000, math.nan, 9900])

    def test_squares(self):
        self.assertAlmostEqual(split.in_squares([3.0, 4.0]), 5.0, places=12)
        self.assertAlmostEqual(split.in_squares([4.0, 3.0]), 5.0, places=12)


class ValuesTest(unittest.TestCase):

    def test_samples_in_order(self):
        values = split.read_samples(CASES / "split_values.csv", "f3db_split", samples=FOUR)
        self.assertEqual(values, [9900.0, 10100.0, 9900.0, 10100.0])

    def test_other_rows_ignored(self):
        values = split.read_samples(CASES / "split_values.csv", "f3db_other", samples=FOUR[:1])
        self.assertEqual(values, [1.0])

    def test_missing_sample(self):
        with self.assertRaises(split.SplitError):
            split.read_samples(CASES / "split_values_missing.csv", "f3db_split", samples=FOUR)

    def test_garbled_value(self):
        with self.assertRaises(split.SplitError):
            split.read_samples(CASES / "split_values_garbled.csv", "f3db_split", samples=FOUR)

    def test_nan_value(self):
        with self.assertRaises(split.SplitError):
            split.read_samples(CASES / "split_values_nan.csv", "f3db_split", samples=FOUR)

    def test_missing_file(self):
        with self.assertRaises(split.SplitError):
            split.read_samples(CASES / "no_such_values.csv", "f3db_split", samples=FOUR)


class NetlistTest(unittest.TestCase):

    def quiet(self, live, name="split_netlist.spice"):
        text, cells = split.quiet_netlist((CASES / name).read_text(), live)
        return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("*")}, cells

    def test_groups_in_ota(self):
        lines, _ = self.quiet({})
        self.assertIn("mm_ok={max(mm_all,mm_tail)}", lines["XMTA1"])
        self.assertIn("mm_ok={max(mm_all,mm_pair)}", lines["XMIA"])
        self.assertIn("mm_ok={max(mm_all,mm_load)}", lines["XMPA"])
        self.assertIn("mm_ok={max(mm_all,mm_output)}", lines["XMNO1"])
        self.assertTrue(lines["XMTA1"].endswith("$ tail"))

    def test_parasitics_untouched(self):
        lines, _ = self.quiet({})
        self.assertNotIn("mm_", lines["XCW1"])

    def test_own_devices(self):
        lines, _ = self.quiet({})
        self.assertIn("mm_ok={max(mm_all,mm_own)}", lines["XC1"])
        self.assertIn("mm_all={mm_all} mm_load={mm_load}", lines["X1"])
        self.assertNotIn("mm_own=", lines["X1"])

    def test_live_block(self):
        lines, _ = self.quiet({"xcore": {"tail"}})
        self.assertIn("mm_all=0 mm_own=0 mm_load=0 mm_output=0 mm_pair=0 mm_tail=1", lines["xcore"])
        lines, _ = self.quiet({"xcore": {"all"}})
        self.assertIn("mm_all=1 mm_own=0", lines["xcore"])

    def test_kit_cells(self):
        lines, cells = self.quiet({})
        self.assertEqual(cells, {"sg13g2_buf_1"})
        self.assertIn("split_sg13g2_buf_1 mm_all=0", lines["xbuf"])
        lines, _ = self.quiet({split.CELLS_KEY: {"all"}})
        self.assertIn("split_sg13g2_buf_1 mm_all=1", lines["xbuf"])

    def test_subcircuit_flags(self):
        text, _ = split.quiet_netlist((CASES / "split_netlist.spice").read_text(), {})
        headers = {line.split()[1]: line for line in text.splitlines() if line.startswith(".subckt")}
        self.assertTrue(headers["ota"].endswith("mm_all=0 mm_own=0 mm_load=0 mm_output=0 mm_pair=0 mm_tail=0"))
        self.assertEqual(headers["rutlaf"], ".subckt rutlaf in out ib vdd vss")

    def test_unknown_model(self):
        with self.assertRaises(split.SplitError):
            split.quiet_netlist(".subckt core a b\nX1 a b mystery_cell\n.ends core\n", {})

    def test_stray_ota_device(self):
        with self.assertRaises(split.SplitError):
            self.quiet({}, "split_netlist_stray.spice")

    def test_flag_already_set(self):
        with self.assertRaises(split.SplitError):
            split.quiet_netlist(".subckt core a b\nXC1 a b cap_cmim w=1u l=1u mm_ok=1\n.ends core\n", {})

    def test_device_outside_blocks(self):
        with self.assertRaises(split.SplitError):
            split.quiet_netlist(".subckt rutlaf a b\nXC1 a b cap_cmim w=1u l=1u\n.ends rutlaf\n", {})


if __name__ == "__main__":
    unittest.main()
