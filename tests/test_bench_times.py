"""Bench time tests"""

import json
import os
import pathlib
import shutil
import sys
import tempfile
import time
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import bench_times  # noqa: E402

# Slack for the moment between making a file and setting its times
SLACK = 0.5


def write(path, text="", lasting=None):
    """Make a file that was last changed lasting seconds after it was made."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    if lasting is not None:
        end = time.time() + lasting
        os.utime(path, (end, end))
    return path


def scratch(test):
    folder = pathlib.Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    return folder


def finish(folder, name="filter"):
    write(folder / "report.json", json.dumps({"name": name, "verdict": "PASS"}), lasting=10000)


class KnownAnswerTest(unittest.TestCase):

    def setUp(self):
        self.folder = scratch(self)
        for point, run, post in (("tt", 120, 30), ("ss_cold", 60, 15)):
            write(self.folder / "spec/cal" / point / "run.sp", "* queued")
            write(self.folder / "spec/cal" / point / "run.log", "ran", lasting=run)
            write(self.folder / "spec/cal" / point / "post.log", "measured", lasting=post)
        write(self.folder / "spec/model/tt/command.log", "ran", lasting=90)
        write(self.folder / "faults/dac/run/spec/model/tt/command.log", "ran", lasting=45)
        finish(self.folder / "faults/dac/run")
        write(self.folder / "spec/values.csv", "row,where,value,unit,netlist\n")
        finish(self.folder)

    def test_runs_and_seconds(self):
        runs = bench_times.bench_runs(self.folder)
        self.assertEqual(sorted(runs), ["cal", "model", "model, fault dac"])
        self.assertEqual(len(runs["cal"]), 2)
        self.assertAlmostEqual(sum(runs["cal"]), 225, delta=SLACK)
        self.assertAlmostEqual(runs["model"][0], 90, delta=SLACK)
        self.assertAlmostEqual(runs["model, fault dac"][0], 45, delta=SLACK)

    def test_table(self):
        lines = bench_times.table("filter", bench_times.bench_runs(self.folder))
        self.assertEqual(lines, ["| filter | cal | 2 | 3.8 |", "| filter | model | 1 | 1.5 |",
                                 "| filter | model, fault dac | 1 | 0.8 |", "| filter | all | 4 | 6.0 |"])

    def test_main_prints_table(self):
        self.assertEqual(bench_times.main(["bench_times.py", str(self.folder)]), 0)


class OrderTest(unittest.TestCase):

    def order(self, first, second):
        folder = scratch(self)
        write(folder / "spec/alpha/tt/command.log", lasting=first)
        write(folder / "spec/beta/tt/command.log", lasting=second)
        finish(folder)
        return [line.split(" | ")[1] for line in bench_times.table("filter", bench_times.bench_runs(folder))]

    def test_first_name_longer(self):
        self.assertEqual(self.order(600, 60), ["alpha", "beta", "all"])

    def test_second_name_longer(self):
        self.assertEqual(self.order(60, 600), ["beta", "alpha", "all"])


class RefusalTest(unittest.TestCase):

    def setUp(self):
        self.folder = scratch(self)
        write(self.folder / "spec/cal/tt/run.log", lasting=60)
        write(self.folder / "spec/cal/tt/post.log", lasting=5)

    def refused(self):
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_runs(self.folder)
        self.assertEqual(bench_times.main(["bench_times.py", str(self.folder)]), 1)

    def test_unfinished(self):
        self.refused()

    def test_garbled_report(self):
        write(self.folder / "report.json", "{verdict", lasting=10000)
        self.refused()

    def test_report_without_verdict(self):
        write(self.folder / "report.json", json.dumps({"name": "filter"}), lasting=10000)
        self.refused()

    def test_run_that_never_started(self):
        write(self.folder / "spec/cal/ss_cold/run.sp", "* queued")
        finish(self.folder)
        self.refused()

    def test_post_without_run(self):
        write(self.folder / "spec/cal/ss_cold/post.log", lasting=5)
        finish(self.folder)
        self.refused()

    def test_deck_and_command(self):
        write(self.folder / "spec/cal/tt/command.log", lasting=5)
        finish(self.folder)
        self.refused()

    def test_copy_that_kept_times(self):
        log = self.folder / "spec/cal/tt/run.log"
        earlier = time.time() - 3600
        os.utime(log, (earlier, earlier))
        finish(self.folder)
        self.refused()

    def test_log_after_report(self):
        write(self.folder / "report.json", json.dumps({"name": "filter", "verdict": "PASS"}), lasting=1)
        self.refused()

    def test_no_bench(self):
        folder = scratch(self)
        finish(folder)
        with self.assertRaises(bench_times.TimesError):
            bench_times.bench_runs(folder)

    def test_unfinished_fault(self):
        write(self.folder / "faults/dac/run/spec/model/tt/command.log", lasting=5)
        finish(self.folder)
        self.refused()


if __name__ == "__main__":
    unittest.main()
