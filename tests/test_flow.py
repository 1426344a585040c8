"""Flow report tests"""

import pathlib
import shutil
import sys
import tempfile
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "flow"))

import run_flow  # noqa: E402

CASES = HERE / "cases"


def make_work(folder, slack="flow_slack_fast_hold.rpt", finish="flow_finish.json",
              route="flow_route.json", drc="flow_route_drc_empty.rpt"):
    """A flow work folder holding the named case files, any of them left out when None."""
    reports = pathlib.Path(folder) / "reports" / run_flow.DESIGN
    logs = pathlib.Path(folder) / "logs" / run_flow.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((slack, reports / "6_corner_slack.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (finish, logs / "6_report.json"), (route, logs / "5_2_route.json")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return folder


class CornerSlackTest(unittest.TestCase):

    def test_known_values(self):
        slacks = run_flow.read_corner_slack(CASES / "flow_slack_fast_hold.rpt")
        self.assertEqual(slacks, {("slow", "setup"): 12.5, ("slow", "hold"): 0.3,
                                  ("fast", "setup"): 14.0, ("fast", "hold"): 0.05})

    def test_worst_is_fast_hold_and_slow_setup(self):
        slacks = run_flow.read_corner_slack(CASES / "flow_slack_fast_hold.rpt")
        self.assertEqual(run_flow.worst_slack(slacks, "hold", 0.05), 0.05)
        self.assertEqual(run_flow.worst_slack(slacks, "setup", 12.5), 12.5)

    def test_worst_is_slow_hold_and_fast_setup(self):
        slacks = run_flow.read_corner_slack(CASES / "flow_slack_slow_hold.rpt")
        self.assertEqual(run_flow.worst_slack(slacks, "hold", 0.05), 0.05)
        self.assertEqual(run_flow.worst_slack(slacks, "setup", 12.5), 12.5)

    def test_negative_slack_kept(self):
        slacks = run_flow.read_corner_slack(CASES / "flow_slack_negative.rpt")
        self.assertEqual(run_flow.worst_slack(slacks, "setup", -0.25), -0.25)
        self.assertEqual(run_flow.worst_slack(slacks, "hold", -0.015), -0.015)

    def test_disagreeing_worst_refused(self):
        slacks = run_flow.read_corner_slack(CASES / "flow_slack_fast_hold.rpt")
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_slack(slacks, "hold", 0.3)

    def test_rounded_large_worst_accepted(self):
        slacks = {("slow", "setup"): 9154.2336, ("fast", "setup"): 9154.8502}
        self.assertEqual(run_flow.worst_slack(slacks, "setup", 9154.23), 9154.2336)

    def test_large_worst_beyond_rounding_refused(self):
        slacks = {("slow", "setup"): 9154.2436, ("fast", "setup"): 9154.8502}
        with self.assertRaises(run_flow.FlowError):
            run_flow.worst_slack(slacks, "setup", 9154.23)

    def test_missing_corner_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_corner_slack(CASES / "flow_slack_no_fast.rpt")

    def test_garbled_line_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_corner_slack(CASES / "flow_slack_garbled.rpt")

    def test_repeated_line_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_corner_slack(CASES / "flow_slack_twice.rpt")

    def test_nan_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_corner_slack(CASES / "flow_slack_nan.rpt")

    def test_unknown_corner_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_corner_slack(CASES / "flow_slack_other_corner.rpt")

    def test_missing_file_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_corner_slack(CASES / "flow_slack_absent.rpt")


class MetricsTest(unittest.TestCase):

    def test_known_values(self):
        values = run_flow.read_metrics(CASES / "flow_finish.json", ("finish__timing__hold__ws",))
        self.assertEqual(values, {"finish__timing__hold__ws": 0.049987})

    def test_missing_key_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_metrics(CASES / "flow_finish_no_hold.json", ("finish__timing__hold__ws",))

    def test_text_value_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_metrics(CASES / "flow_finish_not_number.json", ("finish__timing__hold__ws",))

    def test_cut_file_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_metrics(CASES / "flow_finish_cut.json", ("finish__timing__setup__ws",))

    def test_missing_file_refused(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_metrics(CASES / "flow_finish_absent.json", ("finish__timing__setup__ws",))


class SummaryTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def summarise(self, **cases):
        return run_flow.summarise(make_work(pathlib.Path(self.folder) / "work", **cases))[0]

    def test_clean_run(self):
        self.assertEqual(self.summarise(), {"violations": 0, "setup_slack_ns": 12.5, "hold_slack_ns": 0.05})

    def test_other_corner_worst(self):
        figures = self.summarise(slack="flow_slack_slow_hold.rpt")
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (12.5, 0.05))

    def test_violations_added(self):
        figures = self.summarise(route="flow_route_violations.json", finish="flow_finish_drv.json",
                                 drc="flow_route_drc_listed.rpt")
        self.assertEqual(figures["violations"], 3 + 2 + 4 + 1)

    def test_listed_drc_without_count_refused(self):
        with self.assertRaises(run_flow.FlowError):
            self.summarise(drc="flow_route_drc_listed.rpt")

    def test_flow_worst_disagreeing_refused(self):
        with self.assertRaises(run_flow.FlowError):
            self.summarise(finish="flow_finish_other_worst.json")

    def test_each_missing_report_refused(self):
        for report in ("slack", "finish", "route", "drc"):
            with self.subTest(report=report):
                shutil.rmtree(self.folder)
                self.folder = tempfile.mkdtemp()
                with self.assertRaises(run_flow.FlowError):
                    self.summarise(**{report: None})


if __name__ == "__main__":
    unittest.main()
