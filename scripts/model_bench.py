#!/usr/bin/env python3
"""Rutlaf model testbench"""

import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "rutlaf_model.sv", ROOT / "model" / "rutlaf_model_tb.sv", ROOT / "rtl" / "cal_sar.sv"]
HELD_CODE = 32
NODES = 5
DAC_OUTPUTS = ("t1", "12", "21", "23", "32", "34", "43", "45", "54", "t5", "rep")
# OTA inputs and outputs on each filter node, from the leapfrog's wiring (see the core's instance table)
NODE_INPUTS = {1: 2, 2: 2, 3: 2, 4: 2, 5: 2}
NODE_OUTPUTS = {1: 2, 2: 2, 3: 2, 4: 2, 5: 2}
VCM = 0.6
VSTEP = 0.05
VTHR = 0.4
# Nominal window of the replica's reset of Ci to vthr, from replica_trial at tt; only its end matters
REPLICA_WINDOW = 4.2e-6
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BenchError(Exception):
    """A simulation that failed, or a netlist, log or result that cannot be read."""


def progress(text):
    sys.stderr.write(f"model: {text}\n")
    sys.stderr.flush()


# Netlists

def spice_number(word):
    """A SPICE number with its scale suffix, such as 8.01p or 1.7e-17."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", word.strip().lower())
    if not match:
        raise BenchError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def subcircuit(text, name):
    """The element lines of one subcircuit, with continuation lines joined and comments dropped.
    Where it is defined more than once, the first definition counts, as in ngspice."""
    joined = re.sub(r"\n\+", " ", text)
    lines, inside, ended = [], False, False
    for line in joined.splitlines():
        line = re.sub(r"\s+(\$\s|;).*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower() and not ended:
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside, ended = False, True
        elif inside:
            lines.append(line)
    if not ended:
        raise BenchError(f"no complete subcircuit {name}")
    return lines


def _parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def devices(lines, model):
    """(nodes, parameters) of each instance of a kit device or cell, such as cap_cmim."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain and plain[-1].lower() == model:
            found.append(([node.lower() for node in plain[:-1]], _parameters(words[1:])))
    return found


def capacitors(lines):
    """(node, node, farads) of each plain capacitor and each cparasitic."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4:
            found.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
    for nodes, parameters in devices(lines, "cparasitic"):
        if "c" not in parameters or len(nodes) != 2:
            raise BenchError(f"a cparasitic on {nodes} has no single value")
        found.append((*nodes, spice_number(parameters["c"])))
    return found


def wiring(lines, nets):
    """Capacitance from the given nets to anything else, each capacitor counted once."""
    nets = {net.lower() for net in nets}
    total = 0.0
    for first, second, farads in capacitors(lines):
        if first in nets or second in nets:
            total += farads
    return total


def mim_size(parameters):
    try:
        return spice_number(parameters["w"]), spice_number(parameters["l"])
    except KeyError:
        raise BenchError("a cap_cmim has no w or l") from None


def node_parts(text):
    """Each filter node's MIM (w, l) and wiring capacitance, from the core's netlist.
    A node vK reaches its capacitor through one rppd, whose far end is the MIM's top plate."""
    lines = subcircuit(text, "core")
    resistors = devices(lines, "rppd")
    mims = devices(lines, "cap_cmim")
    parts = {}
    for k in range(1, NODES + 1):
        node = f"v{k}"
        plates = [nodes[1] if nodes[0] == node else nodes[0] for nodes, _ in resistors if node in nodes[:2]]
        if len(plates) != 1:
            raise BenchError(f"{node} has {len(plates)} series resistors, not one")
        plate = plates[0]
        sizes = [mim_size(parameters) for nodes, parameters in mims if plate in nodes[:2]]
        if len(sizes) != 1:
            raise BenchError(f"the plate {plate} of {node} carries {len(sizes)} MIMs, not one")
        parts[k] = {"mim": sizes[0], "wiring": wiring(lines, [node, plate])}
    return parts


def replica_parts(text):
    """MIM sizes of one replica cell: Cs (gp to xp), Ca (gp to vss), Ci (out to bot), and the wiring on gp."""
    lines = subcircuit(text, "replica_cell")
    roles = {"cs": {"gp", "xp"}, "ca": {"gp", "vss"}, "ci": {"out", "bot"}}
    found = {}
    for role, ends in roles.items():
        sizes = [mim_size(parameters) for nodes, parameters in devices(lines, "cap_cmim") if set(nodes[:2]) == ends]
        if len(sizes) != 1:
            raise BenchError(f"replica_cell has {len(sizes)} MIMs from {' to '.join(sorted(ends))}, not one")
        found[role] = sizes[0]
    found["gp_wiring"] = wiring(lines, ["gp"])
    return found


def top_wiring(path, net):
    return wiring(subcircuit(pathlib.Path(path).read_text(), "rutlaf"), [net])


# Simulations

def subcircuit_names(text):
    return {words[1].lower() for words in (line.split() for line in text.splitlines()) if len(words) > 1 and words[0].lower() == ".subckt"}


def assemble(deck, header, netlist, overrides=None, pdk_root=None):
    """A deck ready to run: its title, the corner's header, the cells' netlist, then its own lines with the
    project's includes read in. A project file whose subcircuits the netlist already holds is left out,
    so that every cell comes from the netlist."""
    deck = pathlib.Path(deck)
    given = subcircuit_names(pathlib.Path(netlist).read_text())
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")

    def inline(path, seen):
        lines = []
        for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
            match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
            if not match:
                lines.append(line)
                continue
            target = (path.parent / match[1]).resolve()
            if not target.exists():
                kit = list(pathlib.Path(pdk_root, "ihp-sg13g2/libs.ref").glob(f"*/spice/{pathlib.Path(match[1]).name}"))
                if not kit:
                    raise BenchError(f"{path}: cannot find {match[1]}")
                lines.append(f".include {kit[0]}")
                continue
            if target in seen:
                continue
            seen.add(target)
            names = subcircuit_names(target.read_text())
            if names and names <= given:
                continue
            lines.append(inline(target, seen))
        return "\n".join(lines)

    title, _, body = inline(deck, {deck.resolve()}).partition("\n")
    settings = "".join(f".param {name}={value}\n" for name, value in (overrides or {}).items())
    body = re.sub(r"(?im)^\.control\b", lambda match: settings + match[0], body, count=1) if settings else body
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


FAILED = re.compile(r"(?im)^(?!\s*warning:.*stepping failed)(.*\b(error|failed|aborted|timestep too small)\b.*)$")


def log_faults(text):
    """Lines of an ngspice log that void its results. A stepping method that fails, and a singular matrix
    within it, are followed by the next method, but an operating point found only by the transient fallback
    may leave a block off or unsettled."""
    faults = [line.strip() for line, _ in FAILED.findall(text)]
    faults += [line.strip() for line in text.splitlines() if re.search(r"(?i)transient op started", line)]
    return faults


def simulate(name, folder, header, netlist, overrides=None):
    """Run one deck of benches/model in its own folder and return its log."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(assemble(DECKS / f"{name}.sp", header, netlist, overrides))
    progress(f"ngspice {name} in {folder}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = log_faults(log)
    if result.returncode or failed:
        lines = "; ".join(failed[:3]) or f"exit code {result.returncode}"
        raise BenchError(f"ngspice {name} failed: {lines} (see {folder / 'run.log'})")
    return log, folder


def log_values(text, names):
    """Values that a deck echoes as 'name = number', each named once, every name required."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if name.lower() not in names:
            continue
        if name.lower() in found:
            raise BenchError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {word} is not finite")
        found[name.lower()] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"the log gives no {', '.join(missing)}")
    return found


def ota_table(path):
    """Rows of (ib, G, gout, vos) with the current rising and every G and gout positive."""
    table = measure.read_table(path)
    rows = list(zip(*(measure.column(table, name) for name in ("ib", "transconductance", "gout", "vos"))))
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two currents")
    for (current, g, gout, _), following in zip(rows, rows[1:] + [None]):
        if g <= 0 or gout <= 0:
            raise BenchError(f"{path}: G or gout is not positive at {current:g} A")
        if following and following[0] <= current:
            raise BenchError(f"{path}: the currents do not rise")
    return rows


def dac_table(path):
    """{output: 64 currents} with every code once, in order. A current that falls with the code is kept,
    because a DAC drawn wrong does that and the model must show it."""
    table = measure.read_table(path)
    codes = measure.column(table, "code")
    if [round(code) for code in codes] != list(range(64)):
        raise BenchError(f"{path}: the codes are not 0 to 63")
    found = {}
    for output in DAC_OUTPUTS:
        currents = [float(value) for value in measure.column(table, f"ib_{output}")]
        if min(currents) <= 0:
            raise BenchError(f"{path}: ib_{output} is not positive at every code")
        found[output] = currents
    return found


# Model

def parameter_lines(values, note="# Model parameters, written by scripts/model_bench.py"):
    """The model's parameter file: one 'name index value' a line after a note."""
    lines = [note]
    for name, value in values.items():
        items = enumerate(value) if isinstance(value, (list, tuple)) else value.items() if isinstance(value, dict) else [(0, value)]
        for index, number in items:
            if not math.isfinite(number):
                raise BenchError(f"the model parameter {name}[{index}] is not finite")
            lines.append(f"{name} {index} {number:.9e}")
    return "\n".join(lines) + "\n"


def model_results(text):
    """{(name, code): value} from the lines 'result NAME CODE VALUE' that the model testbench prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        words = line.split()
        if len(words) != 4:
            raise BenchError(f"unreadable result line: {line!r}")
        try:
            key, value = (words[1], int(words[2])), float(words[3])
        except ValueError:
            raise BenchError(f"unreadable result line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"result {words[1]} at code {words[2]} is not finite")
        found[key] = value
    return found


def result(results, name, code):
    if (name, code) not in results:
        raise BenchError(f"the model gave no {name} at code {code}")
    return results[(name, code)]


def run_model(folder, parameters, mode, held_code=HELD_CODE):
    folder = pathlib.Path(folder)
    binary = folder / "model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if built.returncode:
        raise BenchError(f"iverilog failed: {built.stdout + built.stderr}")
    progress(f"model {mode} in {folder}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameters}", f"+mode={mode}", f"+held_code={held_code}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode or re.search(r"(?m)^(FATAL|ERROR)", ran.stdout + ran.stderr):
        raise BenchError(f"the model failed in mode {mode}, see {folder / f'model_{mode}.log'}")
    return model_results(ran.stdout)


# Figures

def agreement_percent(model, transistors):
    if not (model > 0 and transistors > 0):
        raise BenchError("a cutoff is not positive")
    return abs(model / transistors - 1) * 100


def tuning_percent(low, centre, high):
    """Fall of G from the centre code to code 0 and rise to code 63, in percent of the centre."""
    if not (low > 0 and centre > 0 and high > 0):
        raise BenchError("a transconductance is not positive")
    return (1 - low / centre) * 100, (high / centre - 1) * 100


def make_parameters(folder, header, netlist):
    """Run the block simulations and write the model's parameter file. Returns its path."""
    folder = pathlib.Path(folder)
    text = pathlib.Path(netlist).read_text()
    nodes = node_parts(text)
    replica = replica_parts(text)

    log, place = simulate("ota", folder, header, netlist)
    ota = ota_table(place / "ota.txt")
    ota_caps = log_values(log, ["ota_cin_ff", "ota_cout_ff"])

    log, place = simulate("bias", folder, header, netlist)
    dac = dac_table(place / "bias.txt")

    log, _ = simulate("buffer", folder, header, netlist)
    buffer = log_values(log, ["buffer_offset_v", "buffer_cin_ff", "buffer_gain"])

    sizes = {f"node{k}": nodes[k]["mim"] for k in nodes} | {"step": replica["cs"], "atten": replica["ca"], "hold": replica["ci"]}
    overrides = {f"{name}_{side}": f"{value:.6g}" for name, (w, l) in sizes.items() for side, value in (("w", w), ("l", l))}
    log, _ = simulate("mim", folder, header, netlist, overrides)
    mim = log_values(log, [f"mim_{name}_f" for name in sizes])

    cin, cout = ota_caps["ota_cin_ff"] * 1e-15, ota_caps["ota_cout_ff"] * 1e-15
    node_c = {}
    for k in nodes:
        node_c[k] = mim[f"mim_node{k}_f"] + nodes[k]["wiring"] + NODE_INPUTS[k] * cin + NODE_OUTPUTS[k] * cout
    node_c[NODES] += buffer["buffer_cin_ff"] * 1e-15 + top_wiring(ROOT / "circuits" / "rutlaf.spice", "v5")
    cs, ca = mim["mim_step_f"], mim["mim_atten_f"]
    step_gain = 2 * cs / (cs + ca + cin + replica["gp_wiring"])

    values = {"ota_points": len(ota),
              "ota_ib": [row[0] for row in ota], "ota_g": [row[1] for row in ota],
              "ota_gout": [row[2] for row in ota], "ota_vos": [row[3] for row in ota],
              "node_c": node_c, "vcm": VCM, "buffer_gain": buffer["buffer_gain"], "buffer_offset": buffer["buffer_offset_v"],
              "replica_ci": mim["mim_hold_f"], "replica_step_gain": step_gain, "replica_offset": 0.0,
              "replica_window": REPLICA_WINDOW, "comparator_offset": 0.0, "vstep": VSTEP, "vthr": VTHR}
    values |= {f"dac_{output}": dac[output] for output in DAC_OUTPUTS}
    path = folder / "model_parameters.txt"
    path.write_text(parameter_lines(values, f"# Model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, written by scripts/model_bench.py"))
    for k in sorted(node_c):
        progress(f"node {k}: {node_c[k] * 1e12:.4f} pF ({nodes[k]['wiring'] * 1e15:.1f} fF of wiring)")
    progress(f"replica step gain {step_gain:.4f}, Ci {mim['mim_hold_f'] * 1e12:.4f} pF")
    return path


def signoff_run_place(bench):
    """The run folder, header and netlist that the sign-off gives a command bench, or None with a message."""
    try:
        return pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{bench}: {missing} is not set; run this through signoff sim or signoff run", file=sys.stderr)
        return None


def main():
    place = signoff_run_place("model")
    if place is None:
        return 2
    folder, header, netlist = place
    try:
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")
        parameters = make_parameters(folder, header, netlist)
        results = run_model(folder, parameters, "bench")
        log, place = simulate("filter_ac", folder, header, netlist, {"held_code": HELD_CODE})
        response = measure.read_table(place / "filter_ac.txt")
        transistors = measure.f3db(measure.column(response, "frequency"), measure.column(response, "gain_db"))
        model = result(results, "cutoff", HELD_CODE)
        down, up = tuning_percent(*(result(results, "transconductance", code) for code in (0, HELD_CODE, 63)))
        code = next((code for name, code in results if name == "calibrated"), None)
        if code is None:
            raise BenchError("the model gave no calibrated code")
        figures = {"agreement_pct": agreement_percent(model, transistors), "tune_down_pct": down, "tune_up_pct": up,
                   "f3db_model_hz": model, "f3db_transistors_hz": transistors, "calibrated_code": code,
                   "f3db_calibrated_hz": result(results, "cutoff", code)}
    except (BenchError, measure.MeasureError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
