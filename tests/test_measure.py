"""Measurement tests"""

import math
import pathlib
import shutil
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import measure  # noqa: E402
import numpy  # noqa: E402

CASES = HERE / "cases"


def load(name):
    return measure.read_table(CASES / name)


def chebyshev_db(frequency, passband=8812.8, order=5, ripple=0.1):
    epsilon = math.sqrt(10 ** (ripple / 10) - 1)
    x = frequency / passband
    t = math.cos(order * math.acos(x)) if x <= 1 else math.cosh(order * math.acosh(x))
    return 20 * math.log10(0.5 / math.sqrt(1 + epsilon ** 2 * t ** 2))


class CutoffTest(unittest.TestCase):

    def test_first_order(self):
        table = load("ac_rc_10k.txt")
        expected = 1e4 * math.sqrt(10 ** 0.3 - 1)
        self.assertAlmostEqual(measure.f3db(table["frequency"], table["gain_db"]) / expected, 1.0, delta=5e-4)

    def test_chebyshev(self):
        table = load("ac_chebyshev5.txt")
        epsilon = math.sqrt(10 ** 0.01 - 1)
        expected = 8812.8 * math.cosh(math.acosh(math.sqrt(10 ** 0.3 - 1) / epsilon) / 5)
        self.assertAlmostEqual(measure.f3db(table["frequency"], table["gain_db"]) / expected, 1.0, delta=5e-4)

    def test_reference_is_one_hertz(self):
        table = load("ac_chebyshev5.txt")
        gain = table["gain_db"].copy()
        gain[table["frequency"] < 0.5] -= 20.0
        self.assertAlmostEqual(measure.f3db(table["frequency"], table["gain_db"]), measure.f3db(table["frequency"], gain), delta=1.0)

    def test_never_falls(self):
        table = load("ac_flat.txt")
        with self.assertRaises(measure.MeasureError):
            measure.f3db(table["frequency"], table["gain_db"])

    def test_backwards_sweep_refused(self):
        table = load("ac_rc_10k_reversed.txt")
        with self.assertRaises(measure.MeasureError):
            measure.f3db(table["frequency"], table["gain_db"])


class RippleTest(unittest.TestCase):

    def test_chebyshev_ripple(self):
        table = load("ac_chebyshev5.txt")
        self.assertAlmostEqual(measure.ripple_db(table["frequency"], table["gain_db"]), 0.1, delta=2e-3)

    def test_falling_passband(self):
        table = load("ac_rc_10k.txt")
        self.assertAlmostEqual(measure.ripple_db(table["frequency"], table["gain_db"]), 10 * math.log10(1.64), delta=1e-3)

    def test_rising_passband(self):
        table = load("ac_peaking.txt")
        peak = 0.3 - 10 * math.log10(1 + 0.4 ** 8)
        start = 0.3 * math.exp(-(math.log10(8000) / 0.4) ** 2)
        self.assertAlmostEqual(measure.ripple_db(table["frequency"], table["gain_db"]), peak - start, delta=2e-3)


class AttenuationTest(unittest.TestCase):

    def test_first_order(self):
        table = load("ac_rc_10k.txt")
        self.assertAlmostEqual(measure.attenuation_db(table["frequency"], table["gain_db"]), 10.0, delta=0.01)

    def test_chebyshev(self):
        table = load("ac_chebyshev5.txt")
        expected = chebyshev_db(1.0) - chebyshev_db(30000.0)
        self.assertAlmostEqual(measure.attenuation_db(table["frequency"], table["gain_db"]), expected, delta=0.02)
        self.assertGreater(expected, 59.0)


class ToneTest(unittest.TestCase):

    def test_gain(self):
        table = load("tran_tone.txt")
        gain = measure.tone_amplitude(table["time"], table["vout"], 1000.0, 1e-3) / measure.tone_amplitude(table["time"], table["vin"], 1000.0, 1e-3)
        self.assertAlmostEqual(20 * math.log10(gain), 20 * math.log10(0.5), delta=0.01)

    def test_thd_second_larger(self):
        table = load("tran_tone.txt")
        expected = 20 * math.log10(math.hypot(0.01, 0.003))
        self.assertAlmostEqual(measure.thd_db(table["time"], table["vout"], 1000.0, 1e-3), expected, delta=0.1)

    def test_thd_third_larger(self):
        table = load("tran_tone_third.txt")
        expected = 20 * math.log10(math.hypot(0.003, 0.01))
        self.assertAlmostEqual(measure.thd_db(table["time"], table["vout"], 1000.0, 1e-3), expected, delta=0.1)

    def test_window_past_record(self):
        table = load("tran_tone.txt")
        with self.assertRaises(measure.MeasureError):
            measure.thd_db(table["time"], table["vout"], 1000.0, 4e-3)


class NoiseTest(unittest.TestCase):

    def test_white(self):
        table = load("noise_white.txt")
        expected = 1e-6 * math.sqrt(20000 - 100)
        self.assertAlmostEqual(measure.integrated_noise(table["frequency"], table["onoise_spectrum"]) / expected, 1.0, delta=1e-3)

    def test_flicker(self):
        table = load("noise_flicker.txt")
        expected = 1e-5 * math.sqrt(math.log(200))
        self.assertAlmostEqual(measure.integrated_noise(table["frequency"], table["onoise_spectrum"]) / expected, 1.0, delta=1e-3)

    def test_short_sweep(self):
        table = load("noise_short.txt")
        with self.assertRaises(measure.MeasureError):
            measure.integrated_noise(table["frequency"], table["onoise_spectrum"])


class CycleTest(unittest.TestCase):

    def test_rising_edges(self):
        table = load("tran_cycles.txt")
        self.assertEqual(measure.cycles(table["time"], table["clk"], table["en"], table["done"], 1.2), 37)

    def test_done_never_rises(self):
        table = load("tran_no_done.txt")
        with self.assertRaises(measure.MeasureError):
            measure.cycles(table["time"], table["clk"], table["en"], table["done"], 1.2)


class SearchTest(unittest.TestCase):

    def bits(self, table):
        return [table[f"code{bit}"] for bit in range(5, -1, -1)]

    def test_each_search(self):
        table = load("tran_restart.txt")
        found = measure.searches(table["time"], table["clk"], table["en"], table["done"], self.bits(table), 1.2)
        self.assertEqual(found, [(38, 45), (26, 44), (44, 47)])

    def test_done_before_en(self):
        table = load("tran_restart.txt")
        done = table["done"].copy()
        done[(table["time"] > 1e-6) & (table["time"] < 3e-5)] = 1.2
        with self.assertRaises(measure.MeasureError):
            measure.searches(table["time"], table["clk"], table["en"], done, self.bits(table), 1.2)

    def test_done_never_rises(self):
        table = load("tran_restart.txt")
        with self.assertRaises(measure.MeasureError):
            measure.searches(table["time"], table["clk"], table["en"], 0 * table["done"], self.bits(table), 1.2)

    def test_restart_figures(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="rutlaf-measure-"))
        (folder / "restart_tran.txt").write_text((CASES / "tran_restart.txt").read_text())
        (folder / "restart_ac.txt").write_text((CASES / "ac_rc_10k.txt").read_text())
        figures = measure.restart_figures(folder)
        self.assertEqual((figures["searches"], figures["cycles_max"], figures["code_step"]), (3, 44, 2))
        self.assertAlmostEqual(figures["f3db_hz"], 1e4 * math.sqrt(10 ** 0.3 - 1), delta=5.0)

    def test_restart_without_response(self):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="rutlaf-measure-"))
        (folder / "restart_tran.txt").write_text((CASES / "tran_restart.txt").read_text())
        self.assertEqual(measure.main(["measure.py", "restart", str(folder)]), 1)


class PowerTest(unittest.TestCase):

    def test_after_done(self):
        table = load("tran_power.txt")
        power = measure.mean_power(table["time"], table["supply_current"], 1.2, 1.1e-3, 2e-3)
        self.assertAlmostEqual(power * 1e6, 2.4, delta=1e-3)

    def test_window_across_done(self):
        table = load("tran_power.txt")
        power = measure.mean_power(table["time"], table["supply_current"], 1.2, 0.5e-3, 1.5e-3)
        self.assertAlmostEqual(power * 1e6, 7.2, delta=0.01)

    def test_short_window(self):
        table = load("tran_power.txt")
        with self.assertRaises(measure.MeasureError):
            measure.mean_power(table["time"], table["supply_current"], 1.2, 1.1e-3, 1.25e-3)


class SamplerTest(unittest.TestCase):

    def copy(self, case):
        folder = pathlib.Path(tempfile.mkdtemp(prefix="rutlaf-sampler-"))
        for path in (CASES / case).iterdir():
            shutil.copy(path, folder)
        return folder

    def test_sampled_loss(self):
        figures = measure.sampler_figures(CASES / "sampler_loss")
        self.assertAlmostEqual(figures["droop_db"], -1.3, delta=0.005)
        self.assertAlmostEqual(figures["sampled_8k_over_1k_db"], -1.25, delta=0.005)
        self.assertAlmostEqual(figures["fixed_8k_over_1k_db"], 0.05, delta=0.005)
        self.assertAlmostEqual(figures["sampled_gain_1k_db"], 20 * math.log10(0.5), delta=0.005)

    def test_sampled_gain(self):
        figures = measure.sampler_figures(CASES / "sampler_gain")
        self.assertAlmostEqual(figures["droop_db"], 0.4, delta=0.005)

    def test_held_value_after_close(self):
        low, high = measure.tone_gains(load("sampler_loss/sampler_switched.txt"), "hold", measure.SAMPLE_DELAY)
        self.assertAlmostEqual(low, 0.5, delta=1e-4)
        self.assertAlmostEqual(20 * math.log10(high / 0.5), 0.05 - 1.3, delta=0.005)

    def test_fixed_load_at_close(self):
        low, high = measure.tone_gains(load("sampler_loss/sampler_fixed.txt"), "vout", 0.0)
        self.assertAlmostEqual(low, 0.5, delta=1e-4)
        self.assertAlmostEqual(20 * math.log10(high / 0.5), 0.05, delta=0.005)

    def test_two_tones_apart(self):
        times = numpy.arange(40) * 25e-6 + 3e-6
        values = 0.6 + 0.02 * numpy.cos(2 * math.pi * 8000 * times + 0.3) + 0.03 * numpy.sin(2 * math.pi * 1000 * times)
        low, high = measure.sampled_amplitudes(times, values, (1000.0, 8000.0))
        self.assertAlmostEqual(low, 0.03, delta=1e-9)
        self.assertAlmostEqual(high, 0.02, delta=1e-9)

    def test_no_windows(self):
        table = load("sampler_no_windows.txt")
        with self.assertRaises(measure.MeasureError):
            measure.tone_gains(table, "hold", measure.SAMPLE_DELAY)

    def test_missing_tone(self):
        times = numpy.arange(40) * 25e-6
        values = 0.6 + 0.03 * numpy.sin(2 * math.pi * 1000 * times)
        with self.assertRaises(measure.MeasureError):
            measure.sampled_amplitudes(times, values, (1000.0, 8000.0))

    def test_missing_record(self):
        folder = self.copy("sampler_loss")
        (folder / "sampler_fixed.txt").unlink()
        with self.assertRaises(measure.MeasureError):
            measure.sampler_figures(folder)

    def test_garbled_tone(self):
        folder = self.copy("sampler_loss")
        path = folder / "sampler_switched.txt"
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e-01", "e-0l", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(measure.MeasureError):
            measure.sampler_figures(folder)

    def test_calibration_not_done(self):
        folder = self.copy("sampler_loss")
        path = folder / "sampler_cal.txt"
        table = measure.read_table(path)
        names = ["time", "v(clk)", "v(en)", "v(done)", "vdd_level"]
        rows = zip(table["time"], table["v(clk)"], table["v(en)"], numpy.zeros_like(table["time"]), table["vdd_level"])
        path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
        with self.assertRaises(measure.MeasureError):
            measure.sampler_figures(folder)

    def test_bench_without_results(self):
        folder = tempfile.mkdtemp(prefix="rutlaf-measure-")
        self.assertEqual(measure.main(["measure.py", "sampler", folder]), 1)


class InputTest(unittest.TestCase):

    def write(self, text):
        folder = tempfile.mkdtemp(prefix="rutlaf-measure-")
        path = pathlib.Path(folder) / "table.txt"
        path.write_text(text)
        return path

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(CASES / "no_such_case.txt")

    def test_garbled_number(self):
        path = self.write("frequency gain_db\n1 0\n10 zero\n100 -1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_short_row(self):
        path = self.write("frequency gain_db\n1 0\n10\n100 -1\n")
        with self.assertRaises(measure.MeasureError):
            measure.read_table(path)

    def test_missing_column(self):
        table = load("ac_rc_10k.txt")
        with self.assertRaises(measure.MeasureError):
            measure.column(table, "onoise_spectrum")

    def test_empty_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_table(self.write(""))

    def test_bench_without_results(self):
        folder = tempfile.mkdtemp(prefix="rutlaf-measure-")
        self.assertEqual(measure.main(["measure.py", "cal", folder]), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
