"""Model testbench tests"""

import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import model_bench  # noqa: E402

CASES = HERE / "cases"
PASSBAND = 8812.8


def chebyshev_cutoff(passband=PASSBAND, order=5, ripple=0.1):
    epsilon = math.sqrt(10 ** (ripple / 10) - 1)
    return passband * math.cosh(math.acosh(math.sqrt(10 ** 0.3 - 1) / epsilon) / order)


class NumberTest(unittest.TestCase):

    def test_suffixes(self):
        self.assertAlmostEqual(model_bench.spice_number("8.01p"), 8.01e-12, delta=1e-18)
        self.assertAlmostEqual(model_bench.spice_number("10f"), 10e-15, delta=1e-21)
        self.assertAlmostEqual(model_bench.spice_number("73.03u"), 73.03e-6, delta=1e-12)
        self.assertAlmostEqual(model_bench.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(model_bench.spice_number("1.7e-17"), 1.7e-17, delta=1e-23)
        self.assertAlmostEqual(model_bench.spice_number("3m"), 3e-3)

    def test_garbled(self):
        for word in ("p10", "", "1.2.3p", "ten"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.spice_number(word)


class CapacitanceReaderTest(unittest.TestCase):

    def test_nodes(self):
        parts = model_bench.node_parts((CASES / "model_core.spice").read_text())
        wiring = {1: 13e-15, 2: 21e-15, 3: 30e-15, 4: 7.5e-15, 5: 50.5e-15}
        for k, farads in wiring.items():
            self.assertAlmostEqual(parts[k]["wiring"] / farads, 1.0, delta=1e-9, msg=f"node {k}")
        for k, size in ((1, 73.03e-6), (3, 70e-6)):
            for found in parts[k]["mim"]:
                self.assertAlmostEqual(found / size, 1.0, delta=1e-12, msg=f"node {k}")

    def test_two_mims_fail(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.node_parts((CASES / "model_core_two_mims.spice").read_text())

    def test_missing_resistor_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.node_parts((CASES / "model_core_no_resistor.spice").read_text())

    def test_no_core_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.node_parts((CASES / "model_replica_cell.spice").read_text())

    def test_replica_first_definition(self):
        parts = model_bench.replica_parts((CASES / "model_replica_cell.spice").read_text())
        for role, size in (("cs", (30e-6, 30.2e-6)), ("ca", (30e-6, 60.09e-6)), ("ci", (73.03e-6, 73.03e-6))):
            for found, expected in zip(parts[role], size):
                self.assertAlmostEqual(found / expected, 1.0, delta=1e-12, msg=role)
        self.assertAlmostEqual(parts["gp_wiring"], 5e-15, delta=1e-21)


class TableTest(unittest.TestCase):

    def test_ota(self):
        rows = model_bench.ota_table(CASES / "model_ota.txt")
        self.assertEqual(len(rows), 4)
        self.assertAlmostEqual(rows[1][1], 212e-9, delta=1e-15)
        self.assertAlmostEqual(rows[1][2], 3.2e-10, delta=1e-18)
        self.assertAlmostEqual(rows[1][3], -6e-4, delta=1e-12)

    def test_ota_falling_current_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.ota_table(CASES / "model_ota_falling.txt")

    def test_ota_negative_g_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.ota_table(CASES / "model_ota_negative.txt")

    def test_dac(self):
        dac = model_bench.dac_table(CASES / "model_bias.txt")
        self.assertAlmostEqual(dac["t1"][32] / 37.5e-9, 1.0, delta=1e-9)
        self.assertAlmostEqual(dac["32"][0] / (7 * 100e-9 / 32 * 35 / 67), 1.0, delta=1e-9)

    def test_dac_dip_kept(self):
        dac = model_bench.dac_table(CASES / "model_bias_dip.txt")
        self.assertAlmostEqual(dac["t1"][38] / (12 * 100e-9 / 32 * 73 / 67 / 400), 1.0, delta=1e-9)
        self.assertAlmostEqual(dac["t1"][39] / (12 * 100e-9 / 32 * 74 / 67), 1.0, delta=1e-9)

    def test_dac_short_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.dac_table(CASES / "model_bias_short.txt")

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_bench.ota_table(CASES / "model_no_such_table.txt")


class ParserTest(unittest.TestCase):

    def test_log_values(self):
        text = "Circuit: x\nota_cin_ff = 35.7024\nota_cout_ff = 7.46531E+00\nother = 3\n"
        values = model_bench.log_values(text, ["ota_cin_ff", "ota_cout_ff"])
        self.assertEqual(values, {"ota_cin_ff": 35.7024, "ota_cout_ff": 7.46531})

    def test_log_value_missing_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.log_values("ota_cin_ff = 35.7\n", ["ota_cin_ff", "ota_cout_ff"])

    def test_log_value_garbled_fails(self):
        for text in ("ota_cin_ff = 3x5\n", "ota_cin_ff = nan\n", "ota_cin_ff = 1\nota_cin_ff = 2\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.log_values(text, ["ota_cin_ff"])

    def test_log_faults(self):
        clean = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                 "Warning: singular matrix:  check node xdut.xcore.plate5\nWarning: True gmin stepping failed\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\n")
        self.assertEqual(model_bench.log_faults(clean), [])
        fallback = clean + "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
        self.assertTrue(model_bench.log_faults(fallback))
        self.assertTrue(model_bench.log_faults("Error: no such vector ota_g\n"))
        self.assertTrue(model_bench.log_faults("doAnalyses: TRAN:  Timestep too small\n"))

    def test_model_results(self):
        text = "model: mode bench\nresult cutoff 32 1.002411e+04\nresult calibrated 31 31\n"
        results = model_bench.model_results(text)
        self.assertEqual(model_bench.result(results, "cutoff", 32), 10024.11)
        with self.assertRaises(model_bench.BenchError):
            model_bench.result(results, "cutoff", 31)

    def test_model_results_garbled_fails(self):
        for text in ("result cutoff 32\n", "result cutoff x 1e4\n", "result cutoff 32 nan\n"):
            with self.assertRaises(model_bench.BenchError):
                model_bench.model_results(text)

    def test_parameter_lines_refuse_nan(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.parameter_lines({"node_c": {1: math.nan}})


class FigureTest(unittest.TestCase):

    def test_agreement_both_ways(self):
        self.assertAlmostEqual(model_bench.agreement_percent(10100.0, 10000.0), 1.0, delta=1e-9)
        self.assertAlmostEqual(model_bench.agreement_percent(9900.0, 10000.0), 1.0, delta=1e-9)
        self.assertAlmostEqual(model_bench.agreement_percent(20000.0, 10000.0), 100.0, delta=1e-9)

    def test_tuning(self):
        down, up = model_bench.tuning_percent(0.52, 1.0, 1.47)
        self.assertAlmostEqual(down, 48.0, delta=1e-9)
        self.assertAlmostEqual(up, 47.0, delta=1e-9)
        down, up = model_bench.tuning_percent(1.47, 1.0, 0.52)
        self.assertLess(down, 0)
        self.assertLess(up, 0)

    def test_tuning_zero_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.tuning_percent(0.0, 1.0, 1.5)


class DeckTest(unittest.TestCase):
    """The block decks on stand-in cells whose values are known."""

    def run_deck(self, name, overrides=None):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_deck_"))
        return model_bench.simulate(name, folder, CASES / "model_header_empty.spice", CASES / "model_cells_linear.spice", overrides)

    def test_ota_extraction(self):
        log, folder = self.run_deck("ota")
        rows = model_bench.ota_table(folder / "ota.txt")
        self.assertEqual(len(rows), 14)
        for current, g, gout, vos in rows:
            self.assertAlmostEqual(g / 400e-9, 1.0, delta=1e-4, msg=f"G at {current:g} A")
            self.assertAlmostEqual(gout / 1e-9, 1.0, delta=1e-3, msg=f"gout at {current:g} A")
            self.assertAlmostEqual(vos / 1e-3, 1.0, delta=1e-3, msg=f"offset at {current:g} A")

    def test_mim_extraction(self):
        log, _ = self.run_deck("mim", {"node3_w": "70u", "node3_l": "70u"})
        names = [f"mim_{unit}_f" for unit in ("node1", "node3", "step", "atten", "hold")]
        values = model_bench.log_values(log, names)
        self.assertAlmostEqual(values["mim_node1_f"] / (73.03e-6 ** 2 * 1.5e-3), 1.0, delta=1e-4)
        self.assertAlmostEqual(values["mim_node3_f"] / (70e-6 ** 2 * 1.5e-3), 1.0, delta=1e-4)
        self.assertAlmostEqual(values["mim_step_f"] / (30e-6 * 30.2e-6 * 1.5e-3), 1.0, delta=1e-4)

    def test_missing_cell_fails(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_deck_"))
        with self.assertRaises(model_bench.BenchError):
            model_bench.simulate("ota", folder, CASES / "model_header_empty.spice", CASES / "model_core.spice")


class ModelTest(unittest.TestCase):
    """The model's own -3 dB finder and calibration loop on parameter sets with known answers."""

    def run_model(self, case, mode, code=32):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="model_run_"))
        return model_bench.run_model(folder, CASES / case, mode, code)

    # The straight-line input between steps reads the cutoff 0.006% low at 10 kHz and 0.024% low at 20 kHz
    def test_ideal_cutoff(self):
        results = self.run_model("model_parameters_ideal.txt", "cutoff")
        self.assertAlmostEqual(model_bench.result(results, "cutoff", 32) / chebyshev_cutoff(), 1.0, delta=1e-4)

    def test_half_capacitance_doubles_cutoff(self):
        results = self.run_model("model_parameters_small_c.txt", "cutoff")
        self.assertAlmostEqual(model_bench.result(results, "cutoff", 32) / (2 * chebyshev_cutoff()), 1.0, delta=4e-4)

    def test_calibration_codes(self):
        for case, code in (("model_parameters_code20.txt", 20), ("model_parameters_code45.txt", 45)):
            results = self.run_model(case, "calibrate")
            self.assertIn(("calibrated", code), results, msg=case)

    def test_garbled_parameters_fail(self):
        for case in ("model_parameters_garbled.txt", "model_parameters_no_points.txt", "model_no_such_file.txt"):
            with self.assertRaises(model_bench.BenchError, msg=case):
                self.run_model(case, "cutoff")


class CommandTest(unittest.TestCase):

    def test_outside_signoff_fails(self):
        environment = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(HERE.parent / "scripts" / "model_bench.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("=", done.stdout)


if __name__ == "__main__":
    unittest.main()
