#!/usr/bin/env python3
"""Stock flow for cal_sar"""

import json
import math
import os
import pathlib
import shutil
import subprocess
import sys

FLOW_FILES = pathlib.Path(__file__).resolve().parent
WORK = pathlib.Path("build/flow")
DESIGN = "ihp-sg13g2/cal_sar/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
THREADS = 1

# Agreement between a corner's slack and the flow's own worst, in ns
# The corner report keeps four decimals. The metrics keep six significant digits, so a large slack
# loses its last decimals there (9154.23 ns), and half a unit of the sixth digit is allowed on top.
SLACK_AGREEMENT = 1e-3

ROUTE_COUNTS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)
FINISH_COUNTS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)
FINISH_SLACKS = {
    "setup": "finish__timing__setup__ws",
    "hold": "finish__timing__hold__ws",
}


class FlowError(Exception):
    """A report that is missing or that cannot be read."""


# Reports

def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text()


def read_metrics(path, keys):
    """The named figures of a flow metrics file, each a finite number."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is {value!r}, not a number")
        values[key] = float(value)
    return values


def read_corner_slack(path):
    """Worst slack by corner and check, from the lines 'CORNER CHECK SLACK'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: '{fields[2]}' is not a slack") from None
        if not math.isfinite(slack):
            raise FlowError(f"{path}:{number}: slack is {fields[2]}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slacks[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return slacks


def worst_slack(slacks, check, flow_worst):
    """The worst corner's slack, which must agree with the flow's own worst over all corners."""
    worst = min(slacks[(corner, check)] for corner in CORNERS)
    rounding = 0.5 * 10.0 ** (math.floor(math.log10(abs(flow_worst))) - 5) if flow_worst else 0.0
    if abs(worst - flow_worst) > SLACK_AGREEMENT + rounding:
        raise FlowError(f"{check} slack: worst corner {worst:.4f} ns, flow's worst {flow_worst:.4f} ns")
    return worst


def count_violations(route, finish, drc_report):
    """Routing, antenna and electrical rule violations of the routed block."""
    counts = {**route, **finish}
    for key, value in counts.items():
        if value < 0 or value != int(value):
            raise FlowError(f"{key} is {value}, not a count")
    if counts["detailedroute__route__drc_errors"] == 0 and drc_report.strip():
        raise FlowError("the routing DRC report lists violations that the route metrics do not count")
    return int(sum(counts.values()))


def summarise(work):
    """The flow's three figures from the reports under work."""
    reports = pathlib.Path(work) / "reports" / DESIGN
    logs = pathlib.Path(work) / "logs" / DESIGN
    route = read_metrics(logs / "5_2_route.json", ROUTE_COUNTS)
    finish = read_metrics(logs / "6_report.json", FINISH_COUNTS + tuple(FINISH_SLACKS.values()))
    drc_report = read_text(reports / "5_route_drc.rpt")
    slacks = read_corner_slack(reports / "6_corner_slack.rpt")
    figures = {"violations": count_violations(route, {key: finish[key] for key in FINISH_COUNTS}, drc_report)}
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = worst_slack(slacks, check, finish[FINISH_SLACKS[check]])
    return figures, slacks


# Flow run

def run_flow(work):
    work = pathlib.Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow")
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_FILES / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    print(f"flow: {' '.join(command)}", file=sys.stderr, flush=True)

    # Show each step as it starts and keep the whole log
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "Error" in line:
                print(f"flow: {line.rstrip()}", file=sys.stderr, flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}; see {work / 'make.log'}")


def main(argv):
    work = pathlib.Path(argv[1]) if len(argv) > 1 else WORK
    try:
        run_flow(work)
        figures, slacks = summarise(work)
    except FlowError as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1
    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow: {corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
