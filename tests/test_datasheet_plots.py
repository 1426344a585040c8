"""Datasheet plot input tests"""

import pathlib
import shutil
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import datasheet_plots as plots  # noqa: E402

CASES = HERE / "cases"


def signoff_folder(corners, response="ac_chebyshev5.txt"):
    """A sign-off output folder with the given corners' responses and the tt noise."""
    folder = pathlib.Path(tempfile.mkdtemp(prefix="rutlaf-plots-"))
    for corner in corners:
        (folder / "spec" / "cal" / corner).mkdir(parents=True)
        shutil.copy(CASES / response, folder / "spec" / "cal" / corner / "cal_ac.txt")
    (folder / "spec" / "noise" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "noise_white.txt", folder / "spec" / "noise" / "tt" / "noise.txt")
    return folder


class ResponseTest(unittest.TestCase):

    def test_every_corner(self):
        folder = signoff_folder(plots.CORNERS)
        try:
            responses = plots.read_responses(folder)
            self.assertEqual(tuple(responses), plots.CORNERS)
            frequency, gain = responses["ff_cold"]
            self.assertAlmostEqual(gain[0], -6.0206, places=3)
        finally:
            shutil.rmtree(folder)

    def test_missing_corner(self):
        folder = signoff_folder(plots.CORNERS[:-1])
        try:
            with self.assertRaisesRegex(plots.PlotError, "tt_hot_largecap"):
                plots.read_responses(folder)
        finally:
            shutil.rmtree(folder)

    def test_falling_frequency(self):
        folder = signoff_folder(plots.CORNERS, response="ac_rc_10k_reversed.txt")
        try:
            with self.assertRaises(plots.PlotError):
                plots.read_responses(folder)
        finally:
            shutil.rmtree(folder)

    def test_missing_noise(self):
        folder = signoff_folder(plots.CORNERS)
        try:
            (folder / "spec" / "noise" / "tt" / "noise.txt").unlink()
            with self.assertRaises(plots.PlotError):
                plots.read_noise(folder)
        finally:
            shutil.rmtree(folder)

    def test_whole_run_refused_without_folder(self):
        self.assertEqual(plots.main(["datasheet_plots.py", str(CASES / "no_such_run")]), 1)


class SweepTest(unittest.TestCase):

    def test_small_sweep(self):
        sweep = plots.read_sweep(CASES / "sweep_small.csv")
        self.assertEqual(sorted(sweep), ["ss_cold", "tt"])
        codes, f3db = sweep["ss_cold"]
        self.assertEqual(list(codes), [0, 32, 63])
        self.assertEqual(list(f3db), [5100, 9800, 14400])

    def test_missing_file(self):
        with self.assertRaises(plots.PlotError):
            plots.read_sweep(CASES / "sweep_none.csv")

    def test_garbled_number(self):
        with self.assertRaisesRegex(plots.PlotError, ":3:"):
            plots.read_sweep(CASES / "sweep_garbled.csv")

    def test_repeated_code(self):
        with self.assertRaisesRegex(plots.PlotError, "repeated"):
            plots.read_sweep(CASES / "sweep_repeated.csv")

    def test_swapped_columns(self):
        with self.assertRaisesRegex(plots.PlotError, "header"):
            plots.read_sweep(CASES / "sweep_header.csv")

    def test_code_out_of_range(self):
        with self.assertRaisesRegex(plots.PlotError, "64"):
            plots.read_sweep(CASES / "sweep_code_range.csv")

    def test_run_refused_with_bad_sweep(self):
        folder = signoff_folder(plots.CORNERS)
        try:
            argv = ["datasheet_plots.py", str(folder), "--sweep", str(CASES / "sweep_garbled.csv"), "--out", str(folder / "out")]
            self.assertEqual(plots.main(argv), 1)
            self.assertFalse((folder / "out").exists())
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
