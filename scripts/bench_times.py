#!/usr/bin/env python3
"""Core-minutes of each bench in a sign-off"""

import json
import pathlib
import subprocess
import sys

# A deck run writes run.log and then post.log, and a command run writes command.log.
# signoff writes the deck, the cells and each log's .cmd file while the run still waits for
# a core, and opens the log only once it has one. A log's birth is therefore the start of its
# part of the run, and its last change the end.
DECK_LOGS = ("run.log", "post.log")
COMMAND_LOGS = ("command.log",)


class TimesError(Exception):
    """A sign-off folder that is unfinished, or a run whose times cannot be read."""


def finished_report(folder):
    """The report.json of a sign-off folder, which signoff writes last."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise TimesError(f"{path}: no such file, so the sign-off has not finished")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise TimesError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not report.get("verdict") or not report.get("name"):
        raise TimesError(f"{path}: no name or verdict")
    return report


def spans(paths):
    """(birth, last change) of each file in seconds, from GNU stat."""
    paths = [str(path) for path in paths]
    done = subprocess.run(["stat", "--format=%.9W %.9Y", "--", *paths], capture_output=True, text=True)
    if done.returncode:
        raise TimesError(f"stat failed: {done.stderr.strip()}")
    lines = done.stdout.splitlines()
    if len(lines) != len(paths):
        raise TimesError(f"stat gave {len(lines)} lines for {len(paths)} files")
    found = []
    for path, line in zip(paths, lines):
        try:
            birth, change = (float(word) for word in line.split())
        except ValueError:
            raise TimesError(f"{path}: unreadable times {line!r}") from None
        if birth <= 0:
            raise TimesError(f"{path}: the file system keeps no birth time")
        if change < birth:
            raise TimesError(f"{path}: changed before it was made, as in a copy that kept the times")
        found.append((birth, change))
    return found


def run_spans(folder):
    """(start, end) of each part of one run, in the order that they ran."""
    deck = [folder / name for name in DECK_LOGS if (folder / name).is_file()]
    command = [folder / name for name in COMMAND_LOGS if (folder / name).is_file()]
    if deck and command:
        raise TimesError(f"{folder}: holds the logs of a deck and of a command")
    if not deck and not command:
        raise TimesError(f"{folder}: no log, so the run never started")
    if deck and deck[0].name != DECK_LOGS[0]:
        raise TimesError(f"{folder}: a post log without the deck's run.log")
    return spans(deck or command)


def bench_runs(folder):
    """{bench: [seconds of each run]} of a finished sign-off, with its planted faults' runs under their own names."""
    folder = pathlib.Path(folder)
    report = finished_report(folder)
    places = [(folder, "")]
    for fault in sorted((folder / "faults").glob("*/run")):
        finished_report(fault)
        places.append((fault, f", fault {fault.parent.name}"))
    finish = spans([folder / "report.json"])[0][1]

    found = {}
    for place, label in places:
        for bench in sorted(path for path in (place / "spec").glob("*") if path.is_dir()):
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                parts = run_spans(point)
                if max(end for _, end in parts) > finish:
                    raise TimesError(f"{point}: a log changed after report.json was written")
                found.setdefault(bench.name + label, []).append(sum(end - start for start, end in parts))
    if not found:
        raise TimesError(f"{folder}: no bench ran in sign-off {report['name']}")
    return found


def table(name, runs):
    """Markdown rows of the benches, most core-minutes first, and their sum."""
    minutes = {bench: sum(seconds) / 60 for bench, seconds in runs.items()}
    order = sorted(runs, key=lambda bench: (-minutes[bench], bench))
    lines = [f"| {name} | {bench} | {len(runs[bench])} | {minutes[bench]:.1f} |" for bench in order]
    lines.append(f"| {name} | all | {sum(map(len, runs.values()))} | {sum(minutes.values()):.1f} |")
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: bench_times.py SIGNOFF_FOLDER ...", file=sys.stderr)
        return 2
    lines = ["| Sign-off | Bench | Runs | Core-minutes |", "|---|---|---|---|"]
    for folder in argv[1:]:
        print(f"bench_times: reading {folder}", file=sys.stderr)
        try:
            lines += table(finished_report(folder)["name"], bench_runs(folder))
        except TimesError as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
