#!/usr/bin/env python3
"""Model sweep of the tuning range"""

import argparse
import concurrent.futures
import csv
import pathlib
import subprocess
import sys
import threading

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = model_bench.ROOT
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "tt_cold_smallcap", "tt_hot_largecap")
PARALLEL = 3
CODES = range(64)


class SweepError(Exception):
    """A corner whose parameters or sweep could not be made."""


# Print whole lines only, since three corners report at once
_printing = threading.Lock()


def report(text, stream=sys.stdout):
    with _printing:
        stream.write(text + "\n")
        stream.flush()


def parameters(corner, out):
    """Make the corner's model parameters with the model bench itself, through signoff."""
    folder = out / corner
    command = ["signoff", "sim", "signoff/rutlaf.toml", "model", "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    report(f"sweep: {corner}: {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}_signoff.log").write_text(done.stdout + done.stderr)
    path = folder / "spec" / "model" / corner / "model_parameters.txt"
    if done.returncode or not path.is_file() or f"model {corner}: agreement_pct=" not in done.stdout:
        raise SweepError(f"{corner}: the model bench gave no parameters, see {out / f'{corner}_signoff.log'}")
    return path


def sweep(corner, path, out):
    """Cutoff at every code and the calibrated code, from the model alone."""
    folder = out / corner / "sweep"
    folder.mkdir(parents=True, exist_ok=True)
    report(f"sweep: {corner}: model over 64 codes")
    try:
        results = model_bench.run_model(folder, path, "sweep")
        cutoffs = {code: model_bench.result(results, "cutoff", code) for code in CODES}
    except model_bench.BenchError as error:
        raise SweepError(f"{corner}: {error}") from None
    calibrated = [code for name, code in results if name == "calibrated"]
    if len(calibrated) != 1:
        raise SweepError(f"{corner}: the model gave {len(calibrated)} calibrated codes")
    return cutoffs, calibrated[0]


def run_corner(corner, out):
    return corner, *sweep(corner, parameters(corner, out), out)


def main():
    parser = argparse.ArgumentParser(description="Sweep the model's cutoff over every code at every corner.")
    parser.add_argument("--out", default="build/sweep", help="folder for the runs and the two CSV files")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args()
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    report(f"sweep: commit {commit}{' with local changes' if dirty else ''}, {len(args.corners)} corners, {PARALLEL} at a time")

    # Run the corners three at a time
    found, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        for job in concurrent.futures.as_completed([pool.submit(run_corner, corner, out) for corner in args.corners]):
            try:
                corner, cutoffs, calibrated = job.result()
            except SweepError as error:
                report(f"sweep: FAILED {error}", sys.stderr)
                failed.append(str(error))
                continue
            found[corner] = (cutoffs, calibrated)
            report(f"sweep: {corner}: code 0 {cutoffs[0]:.0f} Hz, code 32 {cutoffs[32]:.0f} Hz, code 63 {cutoffs[63]:.0f} Hz, "
                   f"calibrated code {calibrated} {cutoffs[calibrated]:.0f} Hz")
    if failed:
        return 1

    # Write the sweep and the calibrated codes
    with open(out / "sweep.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "code", "f3db_hz"])
        for corner in args.corners:
            writer.writerows([corner, code, f"{found[corner][0][code]:.2f}"] for code in CODES)
    with open(out / "calibrated.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "code", "f3db_hz"])
        for corner in args.corners:
            cutoffs, code = found[corner]
            writer.writerow([corner, code, f"{cutoffs[code]:.2f}"])
    report(f"sweep: wrote {out / 'sweep.csv'} and {out / 'calibrated.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
