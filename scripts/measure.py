#!/usr/bin/env python3
"""Rutlaf bench measurements"""

import math
import os
import pathlib
import sys

import numpy

CLOCK_LEVEL = 0.5        # share of vdd at which logic edges are taken
POWER_WINDOW = 200e-6    # least window for the supply power after done
SETTLE = 500e-6          # filter settling after done before a tone is read
CODE_DELAY = 2e-6        # code read this long after done rises
SAMPLE_DELAY = 1e-6      # read a held sample this long after its track window closes
SAMPLER_SETTLE = 600e-6  # tone settling before the first sample is read
SAMPLER_WINDOW = 1e-3    # span of the samples that are fitted
SAMPLER_TONES = (1000.0, 8000.0)
MIN_SAMPLES = 16
MIN_TONE = 1e-6          # a fitted tone below this many volts is taken as absent

trapezoid = getattr(numpy, "trapezoid", None) or numpy.trapz


class MeasureError(Exception):
    """A measurement that found nothing, or an input it cannot read."""


# Data files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no row of data")
    names, rows = lines[0], lines[1:]
    try:
        values = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def column(table, name):
    """A column by its vector name, as ngspice writes it with or without v()."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise MeasureError(f"no column {name!r} among {', '.join(table)}")


def supply_level(table):
    """The supply of a record, read at its end, because the testbenches raise it from 0 V."""
    return float(column(table, "vdd_level")[-1])


def _increasing(x, what):
    if len(x) < 2 or numpy.any(numpy.diff(x) <= 0):
        raise MeasureError(f"{what} must rise strictly")


def _series(t, *vectors):
    """A transient record with each repeated time point (an ngspice breakpoint) kept once, as its last value."""
    t = numpy.asarray(t, float)
    if len(t) < 2 or numpy.any(numpy.diff(t) < 0):
        raise MeasureError("time must not fall")
    keep = numpy.append(numpy.diff(t) > 0, True)
    return (t[keep], *(numpy.asarray(vector, float)[keep] for vector in vectors))


# Waveforms

def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, interpolated linearly."""
    t, v = _series(t, v)
    above = v >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def first_rise(t, v, level, after=0.0):
    times = crossings(t, v, level)
    times = times[times > after]
    if not len(times):
        raise MeasureError(f"no rise through {level:g} after {after:g} s")
    return float(times[0])


def cycles(t, clk, en, done, vdd):
    """Rising clock edges from en rising to done rising, both ends by their crossing times."""
    level = CLOCK_LEVEL * vdd
    start = first_rise(t, en, level)
    stop = first_rise(t, done, level, after=start)
    edges = crossings(t, clk, level)
    return int(numpy.count_nonzero((edges > start) & (edges <= stop)))


def searches(t, clk, en, done, bits, vdd):
    """Each search as (cycles, code): rising clock edges from the last en rise before each done rise, and the code then."""
    level = CLOCK_LEVEL * vdd
    rises = crossings(t, en, level)
    edges = crossings(t, clk, level)
    found = []
    for stop in crossings(t, done, level):
        before = rises[rises < stop]
        if not len(before):
            raise MeasureError(f"done rose at {stop:g} s before any en rise")
        start = before[-1]
        count = int(numpy.count_nonzero((edges > start) & (edges <= stop)))
        code = sum(weight for weight, bit in zip((32, 16, 8, 4, 2, 1), bits)
                   if numpy.interp(stop + CODE_DELAY, *_series(t, bit)) > level)
        found.append((count, code))
    if not found:
        raise MeasureError("done never rose")
    return found


def mean_power(t, current, vdd, start, stop):
    """Mean supply power in W over [start, stop], from the current drawn out of the supply."""
    if stop - start < POWER_WINDOW * (1 - 1e-9):
        raise MeasureError(f"power window of {(stop - start) * 1e6:.1f} us is shorter than {POWER_WINDOW * 1e6:.0f} us")
    t, current = _series(t, current)
    if start < t[0] or stop > t[-1]:
        raise MeasureError("power window lies outside the record")
    grid = numpy.linspace(start, stop, 20001)
    samples = numpy.interp(grid, t, current)
    return float(vdd * trapezoid(samples, grid) / (stop - start))


def _fit(t, v, frequency, start, periods, harmonics, points=8192):
    """Amplitudes of the harmonics 1..harmonics of a tone over whole periods, by least squares."""
    t, v = _series(t, v)
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"tone window {start:g} s to {stop:g} s lies outside the record")
    grid = start + numpy.arange(points) * (stop - start) / points
    samples = numpy.interp(grid, t, v)
    basis = [numpy.ones_like(grid)]
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * frequency * grid
        basis += [numpy.cos(phase), numpy.sin(phase)]
    weights, *_ = numpy.linalg.lstsq(numpy.array(basis).T, samples, rcond=None)
    return [math.hypot(weights[2 * order - 1], weights[2 * order]) for order in range(1, harmonics + 1)]


def tone_amplitude(t, v, frequency, start, periods=2):
    return _fit(t, v, frequency, start, periods, 1)[0]


def thd_db(t, v, frequency, start, periods=4, highest=5):
    """Harmonics 2 to highest over the fundamental, in dB."""
    amplitudes = _fit(t, v, frequency, start, periods, highest)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 20 * math.log10(math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0])


# Sampled tones

def sample_instants(t, track, vdd, start, stop):
    """Times at which the track gate falls through half the supply, closing a window, within [start, stop)."""
    closes = crossings(t, track, CLOCK_LEVEL * vdd, rising=False)
    closes = closes[(closes >= start) & (closes < stop)]
    if len(closes) < MIN_SAMPLES:
        raise MeasureError(f"{len(closes)} track windows close from {start:g} s to {stop:g} s, fewer than {MIN_SAMPLES}")
    return closes


def sampled_amplitudes(times, values, frequencies):
    """Amplitudes of tones at known frequencies in samples taken at the given times, fitted together by least squares."""
    times, values = numpy.asarray(times, float), numpy.asarray(values, float)
    if len(times) != len(values) or len(times) < MIN_SAMPLES:
        raise MeasureError(f"{len(values)} samples are too few for a tone")
    basis = [numpy.ones_like(times)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * times
        basis += [numpy.cos(phase), numpy.sin(phase)]
    basis = numpy.array(basis).T
    if numpy.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("the samples cannot resolve the tones apart")
    weights, *_ = numpy.linalg.lstsq(basis, values, rcond=None)
    amplitudes = [math.hypot(weights[2 * k + 1], weights[2 * k + 2]) for k in range(len(frequencies))]
    for frequency, amplitude in zip(frequencies, amplitudes):
        if not amplitude > MIN_TONE:
            raise MeasureError(f"no tone at {frequency:g} Hz in the samples")
    return amplitudes


def tone_gains(table, output, delay, frequencies=SAMPLER_TONES):
    """Gains from vin to an output at each tone, with the output read a delay after each track window closes
    and vin as the window closes."""
    t = column(table, "time")
    vdd = supply_level(table)
    closes = sample_instants(t, column(table, "track"), vdd, SAMPLER_SETTLE, SAMPLER_SETTLE + SAMPLER_WINDOW)
    if closes[-1] + delay > t[-1]:
        raise MeasureError("the record ends before the last sample is read")
    t, out, vin = _series(t, column(table, output), column(table, "vin"))
    out_amplitudes = sampled_amplitudes(closes, numpy.interp(closes + delay, t, out), frequencies)
    in_amplitudes = sampled_amplitudes(closes, numpy.interp(closes, t, vin), frequencies)
    return [a / b for a, b in zip(out_amplitudes, in_amplitudes)]


# Frequency responses

def _at(frequency, gain, point):
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, float)
    _increasing(frequency, "frequency")
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep")
    return float(numpy.interp(math.log(point), numpy.log(frequency), gain))


def f3db(frequency, gain, reference=1.0):
    """Where the gain first falls 3 dB below its value at the reference frequency."""
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, float)
    target = _at(frequency, gain, reference) - 3.0
    beyond = frequency > reference
    low = numpy.nonzero(beyond & (gain < target))[0]
    if not len(low):
        raise MeasureError("the gain never falls 3 dB")
    k = low[0]
    share = (target - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1]))))


def ripple_db(frequency, gain, low=1.0, high=8000.0):
    """Greatest minus least gain from low to high."""
    frequency, gain = numpy.asarray(frequency, float), numpy.asarray(gain, float)
    inside = (frequency > low) & (frequency < high)
    values = numpy.concatenate([[_at(frequency, gain, low), _at(frequency, gain, high)], gain[inside]])
    return float(values.max() - values.min())


def attenuation_db(frequency, gain, at=30000.0, reference=1.0):
    return _at(frequency, gain, reference) - _at(frequency, gain, at)


# Noise

def integrated_noise(frequency, density, low=100.0, high=20000.0):
    """RMS of a noise density in units per root hertz, integrated from low to high."""
    frequency, density = numpy.asarray(frequency, float), numpy.asarray(density, float)
    _increasing(frequency, "frequency")
    if numpy.any(density < 0):
        raise MeasureError("a noise density is negative")
    if not (frequency[0] <= low and frequency[-1] >= high):
        raise MeasureError(f"the sweep does not cover {low:g} Hz to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    grid = numpy.concatenate([[low], frequency[inside], [high]])
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(density ** 2 + 1e-300)))

    # Integrate each segment as the power law that joins its ends
    total = 0.0
    for f0, f1, p0, p1 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


# Benches

def cal_figures(folder):
    tran = read_table(folder / "cal_tran.txt")
    vdd = supply_level(tran)
    t = column(tran, "time")
    figures = {"cycles": cycles(t, column(tran, "clk"), column(tran, "en"), column(tran, "done"), vdd)}

    done = first_rise(t, column(tran, "done"), CLOCK_LEVEL * vdd, after=first_rise(t, column(tran, "en"), CLOCK_LEVEL * vdd))
    start = done + SETTLE
    power_stop = t[-1]
    figures["power_uw"] = mean_power(t, column(tran, "supply_current"), vdd, done + 100e-6, power_stop) * 1e6
    gain = tone_amplitude(t, column(tran, "vout"), 1000.0, start) / tone_amplitude(t, column(tran, "vin"), 1000.0, start)
    figures["gain_1k_db"] = 20 * math.log10(gain)

    held = read_table(folder / "cal_ac.txt")
    frequency, response = column(held, "frequency"), column(held, "gain_db")
    figures["f3db_hz"] = f3db(frequency, response)
    figures["ripple_db"] = ripple_db(frequency, response)
    figures["atten_30k_db"] = attenuation_db(frequency, response)
    offset = read_table(folder / "cal_dc.txt")
    figures["offset_mv"] = abs(float(column(offset, "vout")[0]) - float(column(offset, "vin")[0])) * 1e3

    centre = read_table(folder / "cal_ac32.txt")
    figures["f3db_uncal_hz"] = f3db(column(centre, "frequency"), column(centre, "gain_db"))
    return figures


def thd_figures(folder):
    tran = read_table(folder / "thd_tran.txt")
    vdd = supply_level(tran)
    t = column(tran, "time")
    done = first_rise(t, column(tran, "done"), CLOCK_LEVEL * vdd)
    return {"thd_db": thd_db(t, column(tran, "vout"), 1000.0, done + SETTLE)}


def noise_figures(folder):
    table = read_table(folder / "noise.txt")
    return {"noise_uv": integrated_noise(column(table, "frequency"), column(table, "onoise_spectrum")) * 1e6}


def restart_figures(folder):
    tran = read_table(folder / "restart_tran.txt")
    vdd = supply_level(tran)
    t = column(tran, "time")
    bits = [column(tran, f"code{bit}") for bit in range(5, -1, -1)]
    found = searches(t, column(tran, "clk"), column(tran, "en"), column(tran, "done"), bits, vdd)
    first = found[0][1]
    figures = {"searches": len(found),
               "cycles_max": max(count for count, _ in found),
               "code_step": max(abs(code - first) for _, code in found)}
    held = read_table(folder / "restart_ac.txt")
    figures["f3db_hz"] = f3db(column(held, "frequency"), column(held, "gain_db"))
    return figures



def sampler_figures(folder):
    calibration = read_table(folder / "sampler_cal.txt")
    vdd = supply_level(calibration)
    t = column(calibration, "time")
    first_rise(t, column(calibration, "done"), CLOCK_LEVEL * vdd, after=first_rise(t, column(calibration, "en"), CLOCK_LEVEL * vdd))

    sampled_low, sampled_high = tone_gains(read_table(folder / "sampler_switched.txt"), "hold", SAMPLE_DELAY)
    fixed_low, fixed_high = tone_gains(read_table(folder / "sampler_fixed.txt"), "vout", 0.0)
    sampled_db = 20 * math.log10(sampled_high / sampled_low)
    fixed_db = 20 * math.log10(fixed_high / fixed_low)
    return {"sampled_gain_1k_db": 20 * math.log10(sampled_low), "fixed_gain_1k_db": 20 * math.log10(fixed_low),
            "sampled_8k_over_1k_db": sampled_db, "fixed_8k_over_1k_db": fixed_db, "droop_db": sampled_db - fixed_db}



BENCHES = {"cal": cal_figures, "thd": thd_figures, "noise": noise_figures, "restart": restart_figures,
           "sampler": sampler_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [folder]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    print(f"measure: {argv[1]} in {folder}", file=sys.stderr)
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {argv[1]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
