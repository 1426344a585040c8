#!/usr/bin/env python3
"""Crossing runs"""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "benches" / "blocks" / "run"
REPORT = ROOT / "doc" / "crossings.rst"

CORNERS = {
    "ss_hot": "ss, 1.08 V, 70 C, wcs passives",
    "ff_cold": "ff, 1.32 V, 0 C, bcs passives",
    "ss_cold_bcs": "ss, 1.08 V, 0 C, bcs passives",
    "ff_hot_wcs": "ff, 1.32 V, 70 C, wcs passives",
}

# Block, deck, post step, and the bounds that each figure must meet
CHECKS = [
    ("rutlaf", "benches/cal.sp", "cal", {
        "f3db_hz": (9500, 10500), "ripple_db": (None, 0.5), "atten_30k_db": (45, None),
        "gain_1k_db": (-7.0, -5.0), "cycles": (6, 80)}),
    ("rutlaf", "benches/thd.sp", "thd", {"thd_db": (None, -40)}),
    ("vcm_ref", "benches/vcm_loop.sp", None, {"phase_margin_deg": (60, None)}),
    ("vcm_ref", "benches/blocks/vcm_startup.sp", None, {"vcm_settle_us": (None, 244)}),
    ("buffer", "benches/buffer_loop.sp", None, {"phase_margin_deg": (60, None)}),
    ("replica", "benches/replica_loop.sp", None, {"phase_margin_deg": (60, None)}),
    ("bias", "benches/blocks/bias_dac.sp", None, {
        "dac_code0_pct": (None, 60), "dac_code63_pct": (140, None), "dac_monotonic": (1, 1)}),
    ("ota", "benches/blocks/ota_thd.sp", None, {"ota_hd3_db": (None, -50)}),
    ("comparator", "benches/blocks/comparator_offset.sp", None, {"offset_uv": (-1000, 1000)}),
]


# Only the whole-circuit testbenches hold the drawn core; the other blocks are not drawn
EXTRACTED_BLOCKS = {"rutlaf"}


def run(check, corner):
    """Run one deck at one corner and return its figures, or the reason it gave none."""
    block, deck, post, bounds = check
    extracted = block in EXTRACTED_BLOCKS
    result = subprocess.run([sys.executable, str(RUN), deck, corner] + (["--extracted"] if extracted else []),
                            cwd=ROOT, capture_output=True, text=True)
    text = result.stdout
    if result.returncode == 0 and post:
        found = re.search(r"(?m)^run: folder (.+)$", text)
        if not found:
            return None, "the runner did not name its folder"
        folder = pathlib.Path(found[1])
        measured = subprocess.run([sys.executable, "scripts/measure.py", post, str(folder)],
                                  cwd=ROOT, capture_output=True, text=True)
        if measured.returncode:
            return None, measured.stderr.strip().splitlines()[-1]
        text += measured.stdout
    if result.returncode:
        return None, (result.stderr.strip().splitlines() or ["no output"])[-1]
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures, ""


def verdict(value, low, high):
    if value is None:
        return "not measured"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def bound_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}" if low != high else f"{low:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest testbench at the crossings.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="only these crossings")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)

    # Run every check at every crossing
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for check in CHECKS:
            for corner in corners:
                print(f"crossings: starting {check[1]} at {corner}", flush=True)
                jobs[(check[1], corner)] = pool.submit(run, check, corner)
        results = {key: job.result() for key, job in jobs.items()}

    # Judge each figure
    rows, misses = [], 0
    for block, deck, _, bounds in CHECKS:
        for corner in corners:
            figures, reason = results[(deck, corner)]
            for name, (low, high) in bounds.items():
                value = None if figures is None else figures.get(name)
                state = verdict(value, low, high)
                misses += state != "met"
                shown = f"{value:.4g}" if value is not None else (reason or "not printed")
                rows.append((block, pathlib.Path(deck).name, corner, name, shown, bound_text(low, high), state))
                print(f"crossings: {block} {deck} {corner} {name} = {shown} ({state})", flush=True)

    # Write the record, naming the commit that was run
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    source = f"commit {commit or 'unknown'}" + (", with uncommitted changes" if changed else "")
    lines = ["Crossings", "=========", "",
             ".. Generated by scripts/crossings.py (make crossings); do not edit.", "",
             "Each block's shortest testbench was run once at the crossings below: the whole-circuit testbenches (block rutlaf) "
             "with the core extracted and every other block on the schematic, as none but the core is drawn, "
             f"by ``make crossings`` at {source}. The bounds are the specification's rows for whole-circuit figures "
             "and the design budgets for block figures. A failed gmin or source stepping that the next method "
             "recovers is not a failure; an error, an abort or a failed transient operating point is.", ""]
    lines += ["=" * 12 + "  " + "=" * 40]
    lines += [f"{'Crossing':12}  Conditions"]
    lines += ["=" * 12 + "  " + "=" * 40]
    lines += [f"{name:12}  {text}" for name, text in CORNERS.items() if name in corners]
    lines += ["=" * 12 + "  " + "=" * 40, ""]
    lines += [".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Testbench", "     - Crossing", "     - Figure", "     - Value", "     - Bound", "     - Result"]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines += ["", f"{len(rows) - misses} of {len(rows)} figures met their bounds.", ""]
    REPORT.write_text("\n".join(lines))
    print(f"crossings: wrote {REPORT.relative_to(ROOT)}, {misses} of {len(rows)} figures not met")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
