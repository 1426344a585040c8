#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import math
import pathlib
import sys

import numpy

from measure import MeasureError, column, read_table

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_cold", "tt_cold_smallcap", "tt_hot_largecap")
CODES = range(64)
SWEEP_COLUMNS = ("corner", "code", "f3db_hz")
WIDTH = 7.5     # inches, at DPI
DPI = 100


class PlotError(Exception):
    """An input that is missing or cannot be read."""


# Inputs

def read_curve(path, x_name, y_name):
    try:
        table = read_table(path)
        x, y = column(table, x_name), column(table, y_name)
    except MeasureError as error:
        raise PlotError(str(error)) from None
    if numpy.any(numpy.diff(x) <= 0):
        raise PlotError(f"{path}: {x_name} does not rise")
    return x, y


def read_responses(folder, name="cal_ac.txt"):
    """The calibrated response at every corner of a sign-off run, as frequency and gain in dB."""
    return {corner: read_curve(pathlib.Path(folder) / "spec" / "cal" / corner / name, "frequency", "gain_db")
            for corner in CORNERS}


def read_noise(folder):
    path = pathlib.Path(folder) / "spec" / "noise" / "tt" / "noise.txt"
    frequency, density = read_curve(path, "frequency", "onoise_spectrum")
    if numpy.any(density <= 0):
        raise PlotError(f"{path}: a noise density is not positive")
    return frequency, density


def read_sweep(path):
    """Cutoff against code for each corner, from the model's sweep (corner,code,f3db_hz)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(word.strip() for word in rows[0]) != SWEEP_COLUMNS:
        raise PlotError(f"{path}: the header must be {','.join(SWEEP_COLUMNS)}")

    sweep = {}
    for number, row in enumerate(rows[1:], start=2):
        if not any(word.strip() for word in row):
            continue
        if len(row) != len(SWEEP_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(row)} fields, not {len(SWEEP_COLUMNS)}")
        corner, code, f3db = (word.strip() for word in row)
        try:
            code, f3db = int(code), float(f3db)
        except ValueError:
            raise PlotError(f"{path}:{number}: unreadable code or cutoff") from None
        if code not in CODES:
            raise PlotError(f"{path}:{number}: code {code} is outside 0 to 63")
        if not math.isfinite(f3db) or f3db <= 0:
            raise PlotError(f"{path}:{number}: cutoff {f3db} is not a positive number")
        if code in sweep.setdefault(corner, {}):
            raise PlotError(f"{path}:{number}: code {code} at {corner} is repeated")
        sweep[corner][code] = f3db

    if not sweep:
        raise PlotError(f"{path}: no row of data")
    for corner, points in sweep.items():
        if len(points) < 2:
            raise PlotError(f"{path}: {corner} has fewer than two codes")
    return {corner: (numpy.array(sorted(points)), numpy.array([points[code] for code in sorted(points)]))
            for corner, points in sweep.items()}


# Figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, target, source):
    figure.savefig(target, dpi=DPI, metadata={"Software": "scripts/datasheet_plots.py (make plots)", "Source": source})
    pyplot().close(figure)
    print(f"datasheet_plots: wrote {target} ({target.stat().st_size // 1024} kB)")


def draw_response(responses, target):
    plt = pyplot()
    figure, (whole, passband) = plt.subplots(1, 2, figsize=(WIDTH, 3.4), layout="constrained")
    for corner, (frequency, gain) in responses.items():
        whole.semilogx(frequency, gain, linewidth=1, label=corner)
        band = (frequency >= 100) & (frequency <= 12e3)
        passband.plot(frequency[band] / 1e3, gain[band], linewidth=1, label=corner)

    whole.set(xlim=(100, 1e5), ylim=(-100, 0), xlabel="Frequency (Hz)", ylabel="Gain (dB)", title="Response")
    whole.axvline(30e3, color="grey", linestyle=":", linewidth=0.8)
    whole.grid(True, linewidth=0.3)
    whole.legend(fontsize=7, loc="lower left")

    passband.set(xlim=(0.1, 12), ylim=(-9.5, -5.5), xlabel="Frequency (kHz)", title="Passband")
    passband.axvline(8, color="grey", linestyle=":", linewidth=0.8)
    passband.axvspan(9.5, 10.5, color="grey", alpha=0.15, linewidth=0)
    passband.grid(True, linewidth=0.3)
    save(figure, target, "spec/cal/CORNER/cal_ac.txt of a sign-off run")


def draw_noise(frequency, density, target):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH * 0.7, 3.2), layout="constrained")
    axes.loglog(frequency, density * 1e6, linewidth=1, color="black")
    axes.axvspan(100, 20e3, color="grey", alpha=0.15, linewidth=0)
    axes.set(xlim=(frequency[0], frequency[-1]), xlabel="Frequency (Hz)", ylabel="Output noise (µV/√Hz)",
             title="Output noise density at tt")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, target, "spec/noise/tt/noise.txt of a sign-off run")


def draw_sweep(sweep, target):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH * 0.7, 3.4), layout="constrained")
    for corner, (codes, f3db) in sweep.items():
        axes.plot(codes, f3db / 1e3, linewidth=1, marker=".", markersize=3, label=corner)
    axes.axhspan(9.5, 10.5, color="grey", alpha=0.15, linewidth=0)
    axes.set(xlim=(0, 63), xlabel="Tuning code", ylabel="-3 dB frequency (kHz)", title="Cutoff against code, model")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, target, "the model's sweep, corner,code,f3db_hz")


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("folder", nargs="?", default="build/signoff/rutlaf", help="output folder of signoff run signoff/rutlaf.toml")
    parser.add_argument("--sweep", help="the model's sweep CSV (corner,code,f3db_hz)")
    parser.add_argument("--out", default="doc/datasheet", help="folder for the PNG files")
    options = parser.parse_args(argv[1:])
    folder, out = pathlib.Path(options.folder), pathlib.Path(options.out)

    # Read every input before drawing any
    try:
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder")
        print(f"datasheet_plots: reading {folder}")
        responses = read_responses(folder)
        noise = read_noise(folder)
        sweep = read_sweep(options.sweep) if options.sweep else None
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    # Draw
    out.mkdir(parents=True, exist_ok=True)
    print(f"datasheet_plots: calibrated response at {', '.join(CORNERS)}")
    draw_response(responses, out / "response.png")
    print("datasheet_plots: output noise density at tt")
    draw_noise(*noise, out / "noise.png")
    if sweep is not None:
        print(f"datasheet_plots: cutoff against code from {options.sweep} at {', '.join(sweep)}")
        draw_sweep(sweep, out / "cutoff_code.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
