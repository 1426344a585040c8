#!/usr/bin/env python3
"""Rutlaf re-tune testbench"""

import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys
import time

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

NOMINAL = (27.0, 1.2)
# Tables that the model interpolates, and points that check the interpolation
CONDITIONS = {"cold": (0.0, 1.2), "hot": (70.0, 1.2), "low": (27.0, 1.08), "high": (27.0, 1.32)}
CHECKS = {"check_13c": (13.5, 1.2), "check_48c": (48.5, 1.2), "check_1v14": (27.0, 1.14), "check_1v26": (27.0, 1.26),
          "check_cold_low": (0.0, 1.08), "check_hot_high": (70.0, 1.32)}
# Dead band of the re-tune pair: d1 = d - s/2 and d2 = d + s/2
DEAD_BAND = 0.015
CODE_STEP = 0.015
TARGET = 10e3
CORE_OUTPUTS = 10
REPLICA = 10
INTERVALS = {0: 0, 1: 64, 2: 2048, 3: 32768}
# Scenarios of the walk: (name, kind, ramp rate in K/s, retune setting)
SCENARIOS = (("ramp_slow", "ramp", 1.0, 3), ("ramp_fast", "ramp", 10.0, 2), ("supply", "supply", None, 2))
SETTLING_PAIRS = 4
CYCLE_PAIRS = 16
LATE_PAIRS = 8
CYCLE_CONDITIONS = {"nominal": NOMINAL, "cold": (0.0, 1.2), "hot": (70.0, 1.2)}
# Held code, temperature and supply at which the cutoff from G is checked against the model's own
CUTOFF_CHECKS = ((31, 27.0, 1.2), (20, 0.0, 1.2), (45, 70.0, 1.2), (31, 27.0, 1.08), (31, 27.0, 1.32))
PARALLEL = 2


def progress(text):
    sys.stderr.write(f"model_retune: {text}\n")
    sys.stderr.flush()


# Conditions

def condition_header(text, temperature, supply):
    """The corner's header moved to another temperature and supply. It must hold one .temp line and one vdd."""
    text, temperatures = re.subn(r"(?im)^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", text)
    text, supplies = re.subn(r"(?im)^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={supply:g}", text)
    if temperatures != 1 or supplies != 1:
        raise BenchError(f"the header holds {temperatures} .temp lines and {supplies} vdd parameters, not one of each")
    return text


def condition_tables(folder, name, header_text, netlist, temperature, supply):
    """The OTA and the DAC at one temperature and supply."""
    place = pathlib.Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text(condition_header(header_text, temperature, supply))
    _, ota_place = model_bench.simulate("ota", place, header, netlist)
    _, bias_place = model_bench.simulate("bias", place, header, netlist)
    return {"ota": model_bench.ota_table(ota_place / "ota.txt"), "dac": model_bench.dac_table(bias_place / "bias.txt")}


def condition_lines(prefix, temperature, supply, tables):
    """Parameter lines of one condition, each name under the condition's prefix."""
    ota = tables["ota"]
    values = {"temperature": temperature, "supply": supply, "ota_points": len(ota),
              "ota_ib": [row[0] for row in ota], "ota_g": [row[1] for row in ota],
              "ota_gout": [row[2] for row in ota], "ota_vos": [row[3] for row in ota]}
    values |= {f"dac_{output}": tables["dac"][output] for output in model_bench.DAC_OUTPUTS}
    lines = model_bench.parameter_lines(values, "").splitlines()[1:]
    return [f"{prefix}_{line}" if prefix else line for line in lines]


def along_current(ota, current):
    """G and gout at a tail current, interpolated along the OTA table as the model does."""
    currents = [row[0] for row in ota]
    if not currents[0] <= current <= currents[-1]:
        raise BenchError(f"a tail current of {current:g} A lies outside the OTA table")
    k = min(max(numpy.searchsorted(currents, current) - 1, 0), len(ota) - 2)
    share = (current - currents[k]) / (currents[k + 1] - currents[k])
    return tuple(ota[k][column] + share * (ota[k + 1][column] - ota[k][column]) for column in (1, 2))


def simulated_conductances(tables):
    """{(output, code): (G, gout)} of a condition's own tables."""
    found = {}
    for n, output in enumerate(model_bench.DAC_OUTPUTS):
        for code, current in enumerate(tables["dac"][output]):
            found[(n, code)] = along_current(tables["ota"], current)
    return found


def core_at(conductances, code):
    """The core's G and gout at one code, from {(output, code): (G, gout)}."""
    return ([conductances[(n, code)][0] for n in range(CORE_OUTPUTS)],
            [conductances[(n, code)][1] for n in range(CORE_OUTPUTS)])


# Cutoff from the conductances

def state_matrices(g, gout, capacitance):
    """A and b of the core's node equations, dv/dt = A v + b vin, with the output at node 5."""
    c = [capacitance[k] for k in range(1, 6)]
    a = numpy.zeros((5, 5))
    a[0, 0] = -(g[0] + gout[0] + gout[1]) / c[0]
    a[0, 1] = -g[1] / c[0]
    for k, (forward, back) in enumerate(((2, 3), (4, 5), (6, 7)), start=1):
        a[k, k - 1] = g[forward] / c[k]
        a[k, k] = -(gout[forward] + gout[back]) / c[k]
        a[k, k + 1] = -g[back] / c[k]
    a[4, 3] = g[8] / c[4]
    a[4, 4] = -(gout[8] + g[9] + gout[9]) / c[4]
    b = numpy.zeros(5)
    b[0] = g[0] / c[0]
    return a, b


def gain(a, b, frequency):
    s = 2j * math.pi * frequency
    return abs(numpy.linalg.solve(s * numpy.eye(5) - a, b)[4])


def cutoff(g, gout, capacitance):
    """-3 dB point of the core's node equations against their gain at DC, found by a scan up from a
    quarter of the first guess and then by bisection on a log scale."""
    if len(g) != CORE_OUTPUTS or len(gout) != CORE_OUTPUTS or min(g) <= 0 or min(gout) < 0:
        raise BenchError("the core needs ten positive G and ten gout that are not negative")
    a, b = state_matrices(g, gout, capacitance)
    reference = abs(numpy.linalg.solve(-a, b)[4])
    target = reference * 10 ** (-3 / 20)
    guess = 1.1347 * 1.1468 * g[0] / (2 * math.pi * capacitance[1])
    low = guess / 4
    if gain(a, b, low) < target:
        raise BenchError(f"the gain is already 3 dB down at {low:.0f} Hz")
    high = low * 1.05
    while gain(a, b, high) >= target:
        low, high = high, high * 1.05
        if high > guess * 16:
            raise BenchError(f"no -3 dB point below {high:.0f} Hz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(a, b, middle) >= target else (low, middle)
    return math.sqrt(low * high)


def node_capacitance(path):
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "node_c":
            found[int(words[1])] = float(words[2])
    if sorted(found) != [1, 2, 3, 4, 5]:
        raise BenchError(f"{path} gives no node_c for every node")
    return found


# Model runs

def build(folder):
    binary = pathlib.Path(folder) / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, model_bench.MODEL_SOURCES)], capture_output=True, text=True)
    if built.returncode:
        raise BenchError(f"iverilog failed: {built.stdout + built.stderr}")
    return binary


def run(binary, parameters, name, arguments):
    """One run of the model testbench, with its log kept under its name."""
    folder = binary.parent
    started = time.monotonic()
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameters}", *arguments],
                         cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode or re.search(r"(?m)^(FATAL|ERROR)", ran.stdout + ran.stderr) or "$finish called" not in ran.stdout + ran.stderr:
        raise BenchError(f"the model failed in {name}, see {log}")
    progress(f"{name} took {time.monotonic() - started:.0f} s")
    return ran.stdout


def parse_sample(words):
    """(time, kind, temperature, supply, code, G, gout) of a 'sample' line."""
    if len(words) != 6 + 2 * CORE_OUTPUTS:
        raise BenchError(f"unreadable sample line: {' '.join(words)!r}")
    try:
        numbers = [float(word) for word in words[6:]]
        sample = (float(words[1]), words[2], float(words[3]), float(words[4]), int(words[5]),
                  numbers[:CORE_OUTPUTS], numbers[CORE_OUTPUTS:])
    except ValueError:
        raise BenchError(f"unreadable sample line: {' '.join(words)!r}") from None
    if not all(math.isfinite(value) for value in (sample[0], sample[2], sample[3], *numbers)):
        raise BenchError(f"a sample is not finite: {' '.join(words[:6])}")
    return sample


def walk_log(text):
    """Samples, pairs (index, start, end, from, to) and the calibrated code of a walk."""
    samples, pairs, calibrated = [], [], []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "sample":
            samples.append(parse_sample(words))
        elif words[0] == "pair":
            if len(words) != 6:
                raise BenchError(f"unreadable pair line: {line!r}")
            try:
                pairs.append((int(words[1]), float(words[2]), float(words[3]), int(words[4]), int(words[5])))
            except ValueError:
                raise BenchError(f"unreadable pair line: {line!r}") from None
        elif words[0] == "result" and words[1:2] == ["calibrated"]:
            calibrated.append(int(words[2]))
    if len(calibrated) != 1 or not samples:
        raise BenchError("a walk gave no calibrated code or no sample")
    return samples, pairs, calibrated[0]


def cycle_log(text):
    """{(code, share): (searched code, [code after each pair])}."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "cycle":
            continue
        if len(words) != 5 + CYCLE_PAIRS:
            raise BenchError(f"unreadable cycle line: {line!r}")
        try:
            found[(int(words[1]), float(words[2]))] = (int(words[4]), [int(word) for word in words[5:]])
        except ValueError:
            raise BenchError(f"unreadable cycle line: {line!r}") from None
    return found


# Figures

def error_percent(frequency):
    return abs(frequency / TARGET - 1) * 100


def ramp_windows(pairs):
    """The ramp's walk counts from the end of the first pair."""
    if not pairs:
        raise BenchError("the ramp ran no pair")
    return [(pairs[0][2], math.inf)]


def supply_windows(samples, pairs, settling=SETTLING_PAIRS):
    """After each supply step, from the end of the given pair after it to the next step."""
    steps = [sample[0] for sample in samples if sample[1] == "step"]
    ends = [sample[0] for sample in samples if sample[1] == "end"]
    if not steps or len(ends) != len(steps) + 1:
        raise BenchError("the supply walk has no steps, or no end to each")
    windows = []
    for step, finish in zip(steps, ends[1:]):
        after = [pair[2] for pair in pairs if step < pair[2] <= finish]
        if len(after) < settling:
            raise BenchError(f"only {len(after)} pairs ended between the supply step at {step:.3f} s and the next")
        windows.append((after[settling - 1], finish))
    return windows


def walk_percent(errors, windows):
    """Largest error of the samples (time, error) that fall in any window."""
    counted = [error for moment, error in errors if any(start <= moment <= finish for start, finish in windows)]
    if not counted:
        raise BenchError("no sample falls inside the walk's windows")
    return max(counted)


def limit_cycle_codes(results, late=LATE_PAIRS):
    """Codes at which any of the last pairs of a run moved the code. A search that missed its code fails."""
    cycling = set()
    for (code, share), (searched, codes) in results.items():
        if searched != code:
            raise BenchError(f"the search with the decision {share:.2f} of the way past code {code} found code {searched}")
        history = [searched] + codes
        if any(history[k] != history[k - 1] for k in range(len(history) - late, len(history))):
            cycling.add(code)
    return sorted(cycling)


class Cutoffs:
    """Cutoff of each set of conductances, worked out once."""

    def __init__(self, capacitance):
        self.capacitance = capacitance
        self.known = {}

    def __call__(self, g, gout):
        key = (tuple(g), tuple(gout))
        if key not in self.known:
            self.known[key] = cutoff(g, gout, self.capacitance)
        return self.known[key]


def main():
    place = model_bench.signoff_run_place("model_retune")
    if place is None:
        return 2
    folder, header, netlist = place
    started = time.monotonic()
    try:
        figures = bench(folder, pathlib.Path(header).read_text(), netlist)
    except (BenchError, measure.MeasureError) as error:
        print(f"model_retune: failed: {error}", file=sys.stderr)
        return 1
    progress(f"done in {(time.monotonic() - started) / 60:.1f} minutes")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench(folder, header_text, netlist):
    folder.mkdir(parents=True, exist_ok=True)

    # Simulate the blocks at every condition, two at a time
    nominal_folder = folder / "nominal"
    nominal_folder.mkdir(exist_ok=True)
    nominal_header = nominal_folder / "header.spice"
    nominal_header.write_text(condition_header(header_text, *NOMINAL))
    wanted = CONDITIONS | CHECKS
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        nominal_job = pool.submit(model_bench.make_parameters, nominal_folder, nominal_header, netlist)
        jobs = {name: pool.submit(condition_tables, folder, name, header_text, netlist, *where) for name, where in wanted.items()}
        base = nominal_job.result()
        tables = {name: job.result() for name, job in jobs.items()}

    # Write the model's parameters with the tables of every condition
    lines = base.read_text().splitlines()
    lines += [f"temperature 0 {NOMINAL[0]:.9e}", f"supply 0 {NOMINAL[1]:.9e}",
              f"replica_d1 0 {DEAD_BAND - CODE_STEP / 2:.9e}", f"replica_d2 0 {DEAD_BAND + CODE_STEP / 2:.9e}"]
    for name, where in CONDITIONS.items():
        lines += condition_lines(name, *where, tables[name])
    parameters = folder / "retune_parameters.txt"
    parameters.write_text("\n".join(lines) + "\n")
    tables["nominal"] = {"ota": model_bench.ota_table(nominal_folder / "ota" / "ota.txt"),
                         "dac": model_bench.dac_table(nominal_folder / "bias" / "bias.txt")}
    return evaluate(folder, parameters, tables)


def evaluate(folder, parameters, tables):
    """Run the model on a parameter file with the tables of every condition, and work out the figures."""
    capacitance = node_capacitance(parameters)
    cutoffs = Cutoffs(capacitance)

    # Run the model
    binary = build(folder)
    runs = {}
    for name, kind, rate, setting in SCENARIOS:
        for on in (True, False):
            arguments = ["+mode=walk", f"+scenario={kind}", f"+retune={setting if on else 0}", f"+interval={INTERVALS[setting]}"]
            arguments += [f"+rate={rate}"] if rate else []
            runs[f"walk_{name}_{'on' if on else 'off'}"] = arguments
    for name, (temperature, supply) in CYCLE_CONDITIONS.items():
        for first, last in ((0, 31), (32, 63)):
            runs[f"cycles_{name}_{first}"] = ["+mode=cycles", f"+temperature={temperature}", f"+supply={supply}", f"+first={first}", f"+last={last}"]
    for name in CHECKS:
        runs[f"table_{name}"] = ["+mode=conductances", f"+temperature={CHECKS[name][0]}", f"+supply={CHECKS[name][1]}"]
    for code, temperature, supply in CUTOFF_CHECKS:
        runs[f"cutoff_{code}_{temperature:g}c_{supply:g}v"] = ["+mode=cutoff", f"+held_code={code}", f"+temperature={temperature}", f"+supply={supply}"]
    # Start the longest runs first
    order = sorted(runs, key=lambda name: not name.startswith("walk_ramp_slow_on"))
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        jobs = {name: pool.submit(run, binary, parameters, name, runs[name]) for name in order}
        logs = {name: job.result() for name, job in jobs.items()}

    figures = {}

    # Check the interpolation against the conditions it was not given
    worst = {"axes": [0.0, 0.0], "crossings": [0.0, 0.0]}
    for name, (temperature, supply) in CHECKS.items():
        simulated = simulated_conductances(tables[name])
        model = {}
        for line in logs[f"table_{name}"].splitlines():
            words = line.split()
            if words[:1] == ["table"] and len(words) == 5:
                model[(int(words[1]), int(words[2]))] = (float(words[3]), float(words[4]))
        if set(model) != set(simulated):
            raise BenchError(f"the model printed {len(model)} of {len(simulated)} conductances at {name}")
        error_g = max(abs(model[key][0] / simulated[key][0] - 1) for key in simulated) * 100
        code = 31
        error_cutoff = abs(cutoffs(*core_at(model, code)) / cutoffs(*core_at(simulated, code)) - 1) * 100
        progress(f"interpolation at {temperature:g} C and {supply:g} V: G within {error_g:.3f}%, cutoff at code {code} within {error_cutoff:.3f}%")
        group = worst["axes" if temperature == NOMINAL[0] or supply == NOMINAL[1] else "crossings"]
        group[:] = max(group[0], error_g), max(group[1], error_cutoff)
    figures["interpolation_g_pct"], figures["interpolation_cutoff_pct"] = worst["axes"]
    figures["crossing_g_pct"], figures["crossing_cutoff_pct"] = worst["crossings"]

    # Check the cutoff from G against the model's own response
    worst = 0.0
    for code, temperature, supply in CUTOFF_CHECKS:
        text = logs[f"cutoff_{code}_{temperature:g}c_{supply:g}v"]
        held = [parse_sample(line.split()) for line in text.splitlines() if line.startswith("sample ")]
        own = model_bench.result(model_bench.model_results(text), "cutoff", code)
        if len(held) != 1:
            raise BenchError(f"the cutoff run at code {code} printed {len(held)} samples")
        computed = cutoffs(held[0][5], held[0][6])
        difference = abs(computed / own - 1) * 100
        progress(f"code {code} at {temperature:g} C and {supply:g} V: {computed:.1f} Hz from G, {own:.1f} Hz from the model's response")
        worst = max(worst, difference)
    figures["cutoff_check_pct"] = worst

    # Walk of each scenario with the re-tune on and off
    walks = {True: [], False: []}
    for name, kind, rate, setting in SCENARIOS:
        samples, pairs, code = walk_log(logs[f"walk_{name}_on"])
        windows = ramp_windows(pairs) if kind == "ramp" else supply_windows(samples, pairs)
        on = walk_percent([(sample[0], error_percent(cutoffs(sample[5], sample[6]))) for sample in samples], windows)
        off_samples, off_pairs, off_code = walk_log(logs[f"walk_{name}_off"])
        if off_pairs or off_code != code:
            raise BenchError(f"the walk {name} with the re-tune off ran {len(off_pairs)} pairs and calibrated to {off_code}, not {code}")
        off = walk_percent([(sample[0], error_percent(cutoffs(sample[5], sample[6]))) for sample in off_samples], windows)
        done = [sample for sample in samples if sample[1] == "done"][0]
        moved = sum(1 for pair in pairs if pair[3] != pair[4])
        progress(f"{name}: code {code} at start-up, {len(pairs)} pairs, {moved} of them moved the code, "
                 f"codes {min(pair[4] for pair in pairs)} to {max(pair[4] for pair in pairs)}; walk {on:.2f}% on, {off:.2f}% off")
        figures[f"walk_{name}_pct"] = on
        figures[f"walk_{name}_off_pct"] = off
        figures[f"code_{name}"] = code
        figures[f"f3db_{name}_hz"] = cutoffs(done[5], done[6])
        figures[f"pairs_{name}"] = len(pairs)
        walks[True].append(on)
        walks[False].append(off)
    figures["walk_pct"] = max(walks[True])
    figures["walk_off_pct"] = max(walks[False])

    # Drift of the cutoff with the code of the start-up at 27 C held, from the simulated tables
    held = figures["code_supply"]
    at_held = {}
    for name, table in [("nominal", tables["nominal"])] + [(name, tables[name]) for name in CONDITIONS]:
        at_held[name] = cutoffs(*core_at(simulated_conductances(table), held))
    for name in CONDITIONS:
        figures[f"drift_{name}_pct"] = (at_held[name] / at_held["nominal"] - 1) * 100

    # Limit cycles over every code
    cycling, runs_made = set(), 0
    for name in CYCLE_CONDITIONS:
        found = {}
        for first in (0, 32):
            found |= cycle_log(logs[f"cycles_{name}_{first}"])
        if sorted({code for code, _ in found}) != list(range(64)):
            raise BenchError(f"the limit-cycle runs at {name} did not cover every code")
        codes = limit_cycle_codes(found)
        progress(f"limit cycles at {name}: {len(found)} runs, codes {codes or 'none'}")
        figures[f"limit_cycles_{name}"] = len(codes)
        cycling |= set(codes)
        runs_made += len(found)
    figures["limit_cycles"] = len(cycling)
    figures["limit_cycle_runs"] = runs_made
    figures["dead_band_d1_pct"] = (DEAD_BAND - CODE_STEP / 2) * 100
    figures["dead_band_d2_pct"] = (DEAD_BAND + CODE_STEP / 2) * 100
    return figures


if __name__ == "__main__":
    sys.exit(main())
