"""Re-tune testbench tests"""

import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))
sys.path.insert(0, str(HERE))

import make_model_cases  # noqa: E402
import model_bench  # noqa: E402
import retune_bench  # noqa: E402
from test_model_bench import chebyshev_cutoff  # noqa: E402

CASES = HERE / "cases"
HEADER = ".lib models.lib mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n"
CORE = ("t1", "12", "21", "23", "32", "34", "43", "45", "54", "t5")


def ideal_core(capacitance=8e-12):
    g = [8e-12 * make_model_cases.PASSBAND / make_model_cases.PROTOTYPE[name] for name in CORE]
    return g, [0.0] * 10, {k: capacitance for k in range(1, 6)}


def sample_line(time, kind="grid", code=31, g=None):
    g = g or ideal_core()[0]
    return f"sample {time:.9e} {kind} 27.0 1.2 {code} " + " ".join(f"{value:.9e}" for value in g + [0.0] * 10)


class HeaderTest(unittest.TestCase):

    def test_moved(self):
        text = retune_bench.condition_header(HEADER, 70.0, 1.08)
        self.assertIn(".temp 70\n", text)
        self.assertIn(".param vdd=1.08\n", text)
        self.assertNotIn("27", text)
        self.assertIn(".lib models.lib mos_tt", text)

    def test_missing_or_doubled_fails(self):
        for text in (HEADER.replace(".temp 27\n", ""), HEADER.replace(".param vdd=1.2\n", ""), HEADER + ".temp 50\n"):
            with self.assertRaises(model_bench.BenchError):
                retune_bench.condition_header(text, 0.0, 1.2)


class CutoffTest(unittest.TestCase):

    def test_prototype(self):
        self.assertAlmostEqual(retune_bench.cutoff(*ideal_core()) / chebyshev_cutoff(), 1.0, delta=2e-5)

    def test_half_capacitance_doubles(self):
        self.assertAlmostEqual(retune_bench.cutoff(*ideal_core(4e-12)) / chebyshev_cutoff(), 2.0, delta=4e-5)

    def test_output_conductance_lowers_cutoff(self):
        g, _, capacitance = ideal_core()
        self.assertLess(retune_bench.cutoff(g, [g[0] * 0.01] * 10, capacitance), retune_bench.cutoff(*ideal_core()))

    def test_bad_conductance_fails(self):
        g, gout, capacitance = ideal_core()
        for bad in (g[:9], [-value for value in g]):
            with self.assertRaises(model_bench.BenchError):
                retune_bench.cutoff(bad, gout, capacitance)

    def test_node_capacitance(self):
        self.assertEqual(retune_bench.node_capacitance(CASES / "model_parameters_ideal.txt"), {k: 8e-12 for k in range(1, 6)})
        with self.assertRaises(model_bench.BenchError):
            retune_bench.node_capacitance(CASES / "model_ota.txt")


class OtaTest(unittest.TestCase):

    def test_along_current(self):
        ota = [(10e-9, 100e-9, 1e-10, 0.0), (20e-9, 300e-9, 3e-10, 0.0)]
        g, gout = retune_bench.along_current(ota, 15e-9)
        self.assertAlmostEqual(g / 200e-9, 1.0, delta=1e-12)
        self.assertAlmostEqual(gout / 2e-10, 1.0, delta=1e-12)

    def test_outside_fails(self):
        ota = [(10e-9, 100e-9, 1e-10, 0.0), (20e-9, 300e-9, 3e-10, 0.0)]
        for current in (5e-9, 25e-9):
            with self.assertRaises(model_bench.BenchError):
                retune_bench.along_current(ota, current)


class LogTest(unittest.TestCase):

    def test_walk(self):
        text = "\n".join(["model: mode walk", "result calibrated 31 31", sample_line(0.01, "done"),
                          "pair 1 1.0 1.001 31 32", sample_line(1.001, "after", 32)]) + "\n"
        samples, pairs, code = retune_bench.walk_log(text)
        self.assertEqual(code, 31)
        self.assertEqual(pairs, [(1, 1.0, 1.001, 31, 32)])
        self.assertEqual([sample[1] for sample in samples], ["done", "after"])
        self.assertEqual(samples[1][4], 32)

    def test_walk_garbled_fails(self):
        good = "result calibrated 31 31\n" + sample_line(0.01, "done") + "\n"
        for text in (good.replace(" 1.2 ", " volts "),
                     good + "pair 1 1.0 31 32\n", sample_line(0.01, "done") + "\n",
                     good + sample_line(0.02).rsplit(" ", 1)[0] + "\n", good.replace("done 27.0", "done nan")):
            with self.assertRaises(model_bench.BenchError, msg=text[:60]):
                retune_bench.walk_log(text)

    def test_cycles(self):
        text = "cycle 5 0.50 8.0e-12 5 " + " ".join(["5"] * 16) + "\n"
        self.assertEqual(retune_bench.cycle_log(text), {(5, 0.5): (5, [5] * 16)})
        for bad in (text.replace(" 5\n", "\n"), text.replace("0.50", "half")):
            with self.assertRaises(model_bench.BenchError):
                retune_bench.cycle_log(bad)


class WindowTest(unittest.TestCase):

    def supply_samples(self):
        kinds = [(0.0, "done"), (1.0, "end"), (1.0, "step"), (5.0, "end"), (5.0, "step"), (9.0, "end")]
        return [(time, kind, 27.0, 1.2, 31, [], []) for time, kind in kinds]

    def test_supply_windows(self):
        pairs = [(k, 0.5 * k - 0.01, 0.5 * k, 31, 31) for k in range(1, 18)]
        self.assertEqual(retune_bench.supply_windows(self.supply_samples(), pairs), [(3.0, 5.0), (7.0, 9.0)])

    def test_too_few_pairs_fails(self):
        pairs = [(1, 1.4, 1.5, 31, 31), (2, 6.4, 6.5, 31, 31)]
        with self.assertRaises(model_bench.BenchError):
            retune_bench.supply_windows(self.supply_samples(), pairs)

    def test_ramp_without_pairs_fails(self):
        with self.assertRaises(model_bench.BenchError):
            retune_bench.ramp_windows([])

    def test_worst_in_window_either_order(self):
        windows = [(1.0, 2.0), (5.0, math.inf)]
        errors = [(0.5, 9.0), (1.0, 1.0), (1.5, 3.0), (3.0, 8.0), (6.0, 2.0)]
        self.assertEqual(retune_bench.walk_percent(errors, windows), 3.0)
        self.assertEqual(retune_bench.walk_percent(list(reversed(errors)), windows), 3.0)
        self.assertEqual(retune_bench.walk_percent([(1.5, 2.0), (6.0, 4.0)], windows), 4.0)

    def test_empty_window_fails(self):
        with self.assertRaises(model_bench.BenchError):
            retune_bench.walk_percent([(0.5, 1.0)], [(1.0, 2.0)])

    def test_error_percent(self):
        self.assertAlmostEqual(retune_bench.error_percent(10250.0), 2.5, delta=1e-9)
        self.assertAlmostEqual(retune_bench.error_percent(9750.0), 2.5, delta=1e-9)


class LimitCycleTest(unittest.TestCase):

    def test_counts_late_moves_once(self):
        results = {(3, 0.1): (3, [3] * 16), (3, 0.7): (3, [4, 3] * 8), (3, 0.9): (3, [4, 3] * 8),
                   (7, 0.9): (7, [8] * 16), (9, 0.5): (9, [9] * 15 + [10])}
        self.assertEqual(retune_bench.limit_cycle_codes(results), [3, 9])

    def test_early_move_not_counted(self):
        results = {(5, 0.9): (5, [6, 6, 7] + [7] * 13)}
        self.assertEqual(retune_bench.limit_cycle_codes(results), [])
        results = {(5, 0.9): (5, [6] * 8 + [7] + [7] * 7)}
        self.assertEqual(retune_bench.limit_cycle_codes(results), [5])

    def test_missed_search_fails(self):
        with self.assertRaises(model_bench.BenchError):
            retune_bench.limit_cycle_codes({(5, 0.02): (4, [4] * 16)})


class ModelTest(unittest.TestCase):
    """The model's drift tables and re-tune loop on parameter sets with known answers."""

    @classmethod
    def setUpClass(cls):
        cls.binary = retune_bench.build(pathlib.Path(tempfile.mkdtemp(prefix="retune_model_")))

    def run_model(self, case, name, arguments):
        return retune_bench.run(self.binary, CASES / case, name, arguments)

    def conductance(self, text, output=0, code=0):
        for line in text.splitlines():
            words = line.split()
            if words[:3] == ["table", str(output), str(code)]:
                return float(words[3])
        self.fail("no conductance printed")

    # G of the drifting case is scaled by 1.1 at 0 C, 0.9 at 70 C, 1.03 at 1.08 V and 0.97 at 1.32 V
    def test_quadratic_in_temperature_and_supply(self):
        nominal = self.conductance(self.run_model("model_parameters_drift.txt", "nominal", ["+mode=conductances"]))
        for temperature, supply in ((0.0, 1.2), (13.5, 1.2), (50.0, 1.2), (27.0, 1.14), (70.0, 1.32)):
            by_temperature = retune_bench_lagrange(temperature, (0, 27, 70), (1.1, 1.0, 0.9))
            by_supply = retune_bench_lagrange(supply, (1.08, 1.2, 1.32), (1.03, 1.0, 0.97))
            text = self.run_model("model_parameters_drift.txt", "drift", ["+mode=conductances", f"+temperature={temperature}", f"+supply={supply}"])
            self.assertAlmostEqual(self.conductance(text) / nominal, by_temperature * by_supply, delta=1e-8, msg=f"{temperature} C, {supply} V")

    def test_outside_tables_fails(self):
        for case, arguments in (("model_parameters_drift.txt", ["+temperature=80"]), ("model_parameters_drift.txt", ["+supply=1.0"]),
                                ("model_parameters_ideal.txt", ["+temperature=0"]), ("model_parameters_drift_unpaired.txt", [])):
            with self.assertRaises(model_bench.BenchError, msg=f"{case} {arguments}"):
                self.run_model(case, "outside", ["+mode=conductances", *arguments])

    # The band is (1 + 0.0225) / (1 - 0.0075), 3.0% wide. A replica DAC of 4% a code must cycle with the
    # decision from 0.57 to 0.81 of the way to the next code, and one of 2% a code must never cycle.
    def test_limit_cycle_known(self):
        for case, expected in (("model_parameters_steps2.txt", []), ("model_parameters_steps4.txt", [30])):
            found = retune_bench.cycle_log(self.run_model(case, "cycles", ["+mode=cycles", "+first=30", "+last=30"]))
            self.assertEqual(len(found), 7)
            self.assertEqual(retune_bench.limit_cycle_codes(found), expected, msg=case)
            if expected:
                self.assertEqual(found[(30, 0.7)][1][-2:], [31, 30])

    # The replica's G is 390 nS (35 + code) / 67 at 27 C times the case's factor, with the decision at
    # code 31.5 at 27 C. The search at 0 C finds the last code with 1.1 (35 + code) under 66.5, code 25.
    # Rising, a code is left while (35 + code) 0.9 (1 + d2) stays under 66.5, which ends at code 38 at
    # 70 C. Falling, a code is left while 1.1 (35 + code) (1 - d1) exceeds 66.5, which ends at code 25.
    def test_ramp_follows(self):
        text = self.run_model("model_parameters_drift.txt", "walk", ["+mode=walk", "+scenario=ramp", "+rate=100", "+retune=1", "+interval=64"])
        samples, pairs, code = retune_bench.walk_log(text)
        self.assertEqual(code, 25)
        self.assertEqual(max(pair[4] for pair in pairs), 38)
        self.assertEqual(pairs[-1][4], 25)
        self.assertTrue(all(abs(pair[4] - pair[3]) <= 1 for pair in pairs))
        turn = [sample for sample in samples if sample[1] == "turn"]
        self.assertEqual([sample[2] for sample in turn], [70.0, 0.0])


def retune_bench_lagrange(x, points, values):
    total = 0.0
    for k, (at, value) in enumerate(zip(points, values)):
        others = [point for j, point in enumerate(points) if j != k]
        total += value * math.prod((x - other) / (at - other) for other in others)
    return total


class CommandTest(unittest.TestCase):

    def test_outside_signoff_fails(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(HERE.parent / "scripts" / "retune_bench.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("=", done.stdout)


if __name__ == "__main__":
    unittest.main()
