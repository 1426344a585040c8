#!/usr/bin/env python3
"""Mismatch split of the calibrated cutoff"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import configuration  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = "rutlaf"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh"}
KIT_FIXED = {"cparasitic"}
KIT_CELL = re.compile(r"(?i)sg13g2_\w+$")
GROUPS = ("all", "own", "load", "output", "pair", "tail")
OTA_GROUPS = {"load": r"XMP", "output": r"XMN", "pair": r"XM[ID][AB]$", "tail": r"XM[RT]"}
CELLS_KEY = "kit cells"
# The OTA's transistors, drawn once in ota_bare and wrapped with its wiring in ota
OTA_CELLS = ("ota", "ota_bare")
PARALLEL = 3
PARALLEL_MOST = 8

# signoff's fixed samples 1 to 8, the first eight of the 16 that the f3db_mismatch row runs
SAMPLES = [f"sample {number}" for number in range(1, 9)]

# Live devices of each run, by top-level instance and group
BLOCKS = {
    "whole": ("every block", None),
    "core": ("core", {"xcore": {"all"}}),
    "replica": ("replica", {"xreplica": {"all"}}),
    "bias": ("bias", {"xbias": {"all"}}),
    "buffer": ("buffer", {"xbuffer": {"all"}}),
    "comparator": ("comparator", {"xcomparator": {"all"}}),
    "vcm_ref": ("vcm_ref", {"xvcm": {"all"}}),
    "interface": ("logic interface cells", {CELLS_KEY: {"all"}}),
    "core_load": ("core load mirrors", {"xcore": {"load"}}),
    "core_output": ("core output mirrors", {"xcore": {"output"}}),
    "core_pair": ("core input pair and degeneration", {"xcore": {"pair"}}),
    "core_tail": ("core tails", {"xcore": {"tail"}}),
    "core_own": ("core capacitors, resistors and holds", {"xcore": {"own"}}),
}
WHOLE_PARTS = ["core", "replica", "bias", "buffer", "comparator", "vcm_ref", "interface"]
CORE_PARTS = ["core_load", "core_output", "core_pair", "core_tail", "core_own"]


class SplitError(Exception):
    """A run that failed, or a netlist or result that cannot be read."""


# Statistics

def sigma_percent(values):
    """Sample standard deviation over the mean, in percent."""
    values = [float(value) for value in values]
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise SplitError("a spread needs two finite values at least")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return 100 * math.sqrt(variance) / mean


def in_squares(shares):
    return math.sqrt(sum(share * share for share in shares))


def read_samples(path, row, corner="tt", samples=SAMPLES):
    """The row's value at each named sample, in the order of samples, from signoff's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record.get("row") != row:
                continue
            where = record.get("where", "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise SplitError(f"{path}: unreadable value {record.get('value')!r} at {where}") from None
            if not math.isfinite(value):
                raise SplitError(f"{path}: {value} at {where}")
            found[where] = value
    missing = [name for name in samples if f"{corner} {name}" not in found]
    if missing:
        raise SplitError(f"{path}: no {row} at {', '.join(missing)}")
    return [found[f"{corner} {name}"] for name in samples]


# Netlist copies

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _model_of(words):
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise SplitError(f"no subcircuit on '{' '.join(words)}'")
    return positional[-1]


def ota_group(device):
    matches = [group for group, pattern in OTA_GROUPS.items() if re.match(pattern, device, re.I)]
    if len(matches) != 1:
        raise SplitError(f"ota device {device} falls in {len(matches)} groups, not one")
    return matches[0]


def subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.lower().startswith(".subckt ")}


def quiet_netlist(text, live, project=None, top=TOP):
    """A netlist with mm_ok on every kit device, live only where the top-level instance and group say so.

    Each subcircuit of the project takes one flag a group and hands it down, so one ota
    definition serves the core and the replica with different live groups."""
    project = subcircuits(text) if project is None else project
    flags = " ".join(f"mm_{group}=0" for group in GROUPS)
    handed = " ".join(f"mm_{group}={{mm_{group}}}" for group in GROUPS if group != "own")
    out, inside, kit_cells = [], None, set()
    for line in logical_lines(text):
        body, _, note = line.partition(" $ ")
        words = body.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1].lower()
            if inside != top:
                body += " " + flags
        elif first == ".ends":
            inside = None
        elif first.startswith(".inc") and "sg13g2_stdcell" in body:
            body = ".include interface_cells.spice"
        elif first.startswith("x"):
            if any(word.lower().startswith("mm_") for word in words):
                raise SplitError(f"{words[0]} already sets a mismatch flag")
            model = _model_of(words)
            if model.lower() in KIT_FIXED:
                pass
            elif not (model.lower() in KIT_DEVICES or KIT_CELL.match(model) or model.lower() in project):
                raise SplitError(f"{words[0]} uses {model}, which is neither the kit's nor the project's")
            elif model.lower() in KIT_DEVICES:
                if inside in (None, top):
                    raise SplitError(f"kit device {words[0]} lies outside every block")
                group = ota_group(words[0]) if inside in OTA_CELLS else "own"
                body += f" mm_ok={{max(mm_all,mm_{group})}}"
            elif inside is None:
                raise SplitError(f"instance {words[0]} lies outside every subcircuit")
            elif inside != top:
                if KIT_CELL.match(model):
                    kit_cells.add(model)
                    body = body.replace(model, f"split_{model}") + " mm_all={mm_all}"
                else:
                    body += " " + handed
            elif KIT_CELL.match(model):
                kit_cells.add(model)
                body = body.replace(f" {model}", f" split_{model}") + f" mm_all={int('all' in live.get(CELLS_KEY, ()))}"
            else:
                wanted = live.get(words[0].lower(), set())
                body += " " + " ".join(f"mm_{group}={int(group in wanted)}" for group in GROUPS)
        out.append(body + (f" $ {note}" if note else ""))
    return "\n".join(out) + "\n", kit_cells


def quiet_kit_cells(names, library):
    """The kit's logic cells, renamed, with one mismatch flag."""
    text = pathlib.Path(library).read_text()
    out = ["* Kit logic cells with one mismatch flag, written by scripts/mismatch_split.py"]
    for name in sorted(names):
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)} (.*?)^\.ends", text)
        if not match:
            raise SplitError(f"{library}: no cell {name}")
        lines = match[0].splitlines()
        out.append(f".subckt split_{name} {match[1].splitlines()[0]} mm_all=0")
        for line in lines[1:]:
            words = line.split()
            if words and words[0].lower().startswith("x") and _model_of(words).lower() in KIT_DEVICES:
                line += " mm_ok={mm_all}"
            out.append(line)
    return "\n".join(out) + "\n"


def write_copies(folder, live):
    """Copies of the circuits and the cal testbench, with the live devices chosen."""
    circuits = folder / "circuits"
    circuits.mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    cells, sources = set(), sorted((ROOT / "circuits").glob("*.spice"))
    project = set().union(*(subcircuits(source.read_text()) for source in sources))
    for source in sources:
        text, used = quiet_netlist(source.read_text(), live, project)
        (circuits / source.name).write_text(f"* Written by scripts/mismatch_split.py from circuits/{source.name}\n" + text)
        cells |= used
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    (circuits / "interface_cells.spice").write_text(quiet_kit_cells(cells, library))
    shutil.copy(ROOT / "benches" / "cal.sp", folder / "benches" / "cal.sp")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_config(folder, schematic, deck):
    """A configuration of one sampled row, the cutoff after calibration, on the given netlists."""
    product = configuration.load("signoff/rutlaf.toml")
    corner = next(corner for corner in product["corner"] if corner["name"] == "tt")
    bench = next(bench for bench in product["bench"] if bench["name"] == "cal")
    lines = [f"kind = {toml_value(product['kind'])}", f"kit = {toml_value(product['kit'])}", "",
             "[models]", f"no_liberty = {toml_value(product['models']['no_liberty'])}", "", "[[corner]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in product.get("spice", {}).items()]
    library = dict(product["library"], schematic=schematic)
    lines += ["", "[library]"] + [f"{key} = {toml_value(value)}" for key, value in library.items()]
    lines += ["", "[[bench]]"] + [f"{key} = {toml_value(value)}" for key, value in dict(bench, deck=deck).items()]
    lines += ["", "[[spec]]", 'name = "f3db_split"', 'figure = "cal.f3db_hz"', f"samples = {len(SAMPLES)}",
              "stretch = true", 'unit = "Hz"', 'about = "-3 dB frequency after calibration, one block with mismatch"']
    path = folder / "rutlaf.toml"
    path.write_text("# Written by scripts/mismatch_split.py\n" + "\n".join(lines) + "\n")
    return path


# Runs

def prepare(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    live = BLOCKS[name][1]
    if live is None:
        return write_config(folder, "circuits/{cell}.spice", "benches/cal.sp")
    write_copies(folder, live)
    relative = folder.relative_to(ROOT)
    return write_config(folder, f"{relative}/circuits/{{cell}}.spice", f"{relative}/benches/cal.sp")


def run_block(name, folder, config, slots):
    with slots:
        print(f"split: {name} started", flush=True)
        out = folder / "run"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "cal", "--corner", "tt",
                   "--samples", str(len(SAMPLES)), "-j", "1", "--out", str(out.relative_to(ROOT))]
        with open(folder / "signoff.log", "w") as log:
            done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        try:
            values = read_samples(out / "spec" / "values.csv", "f3db_split")
        except SplitError as error:
            raise SplitError(f"{name}: {error}; see {folder / 'signoff.log'}") from None
        if done.returncode:
            raise SplitError(f"{name}: signoff exited with {done.returncode}; see {folder / 'signoff.log'}")
        print(f"split: {name} done, sigma {sigma_percent(values):.2f}%", flush=True)
        return values


def finished_runs(folder):
    """Samples whose last AC sweep is written."""
    return len(list(folder.glob("*/run/spec/cal/*/cal_ac32.txt")))


def check_kit(folder):
    """Show that the kit's devices take mm_ok per instance and that a quiet instance draws nothing."""
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    folder.mkdir(parents=True, exist_ok=True)
    init = models.parent / ".spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")
    quiet = ["XQ1 dq g 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             "XQ2 dq2 g vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
             "XQ3 cq 0 cap_cmim w=10u l=10u", "XQ4 rq 0 0 rppd w=0.5u l=10u", "XQ5 hq 0 0 rhigh w=0.5u l=10u"]
    live = ["XA dn g 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XB dp g vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "XC c 0 cap_cmim w=10u l=10u", "XD r 0 0 rppd w=0.5u l=10u", "XE h 0 0 rhigh w=0.5u l=10u"]
    sources = ["vdd vdd 0 1.2", "vg g 0 0.5", "vdq dq 0 0.6", "vdq2 dq2 0 0.6", "vcq cq 0 dc 0 ac 1", "vrq rq 0 1",
               "vhq hq 0 1", "vdn dn 0 0.6", "vdp dp 0 0.6", "vc c 0 dc 0 ac 1", "vr r 0 1", "vh h 0 1"]
    probes = ["i(vdn)", "i(vdp)", "i(vr)", "i(vh)", "i(vdq)", "i(vdq2)", "i(vrq)", "i(vhq)"]

    def simulate(label, mismatch, quiet_flag, seed=1):
        end = "_mismatch" if mismatch else ""
        lines = ["Kit mismatch flag check", f".lib {models}/cornerMOSlv.lib mos_tt{end}", f".lib {models}/cornerCAP.lib cap_typ{end}",
                 f".lib {models}/cornerRES.lib res_typ{end}", f".option seed={seed}", *sources]
        if quiet_flag is not None:
            lines += [f"{line} mm_ok={quiet_flag}" for line in quiet]
        else:
            lines += ["*" + line for line in quiet]
        lines += live + [".control", "op", "print " + " ".join(probes if quiet_flag is not None else probes[:4]),
                         "ac lin 1 1meg 1meg", "print imag(i(vc))" + (" imag(i(vcq))" if quiet_flag is not None else ""), ".endc", ".end"]
        (folder / f"{label}.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", f"{label}.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        (folder / f"{label}.log").write_text(done.stdout + done.stderr)
        found = dict(re.findall(r"(?m)^(i\(\w+\)|imag\(i\(\w+\)\)) = (\S+)", done.stdout))
        if done.returncode or not found:
            raise SplitError(f"kit check {label} did not run; see {folder / (label + '.log')}")
        return {key: float(value) for key, value in found.items()}

    nominal = simulate("nominal", False, 1)
    results = {flag: simulate(f"quiet_{flag}", True, flag) for flag in (0, 1)}
    absent = simulate("absent", True, None)
    live_keys = ["i(vdn)", "i(vdp)", "i(vr)", "i(vh)", "imag(i(vc))"]

    # A quiet device must leave every live draw as if it were absent
    for key in live_keys:
        if not math.isclose(results[0][key], absent[key], rel_tol=1e-6):
            raise SplitError(f"kit check: a quiet device moved the live {key} ({results[0][key]:g} against {absent[key]:g})")
    if all(math.isclose(results[1][key], absent[key], rel_tol=1e-6) for key in live_keys):
        raise SplitError("kit check: live devices drew the same values beside live neighbours, so the seed is not in use")

    # A quiet MOS or MIM takes its nominal value
    for key in ("i(vdq)", "i(vdq2)", "imag(i(vcq))"):
        if not math.isclose(results[0][key], nominal[key], rel_tol=1e-6):
            raise SplitError(f"kit check: a quiet device is not nominal at {key}")
    # A flag handed down two levels of subcircuit must reach the device
    handed = []
    for flag in (0, 1):
        lines = ["Kit mismatch flag through subcircuits", f".lib {models}/cornerMOSlv.lib mos_tt_mismatch", ".option seed=1",
                 ".subckt inner d g s mm_all=0 mm_tail=0",
                 "XA d g s s sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u mm_ok={max(mm_all,mm_tail)}", ".ends",
                 ".subckt outer d g s mm_all=0 mm_tail=0", "X1 d g s inner mm_all={mm_all} mm_tail={mm_tail}", ".ends",
                 "vd d 0 0.6", "vg g 0 0.5", f"X0 d g 0 outer mm_all=0 mm_tail={flag}", ".control", "op", "print i(vd)", ".endc", ".end"]
        (folder / f"handed_{flag}.sp").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", f"handed_{flag}.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        found = re.search(r"(?m)^i\(vd\) = (\S+)", done.stdout)
        if done.returncode or not found:
            raise SplitError(f"kit check handed_{flag} did not run; see {folder}")
        handed.append(float(found[1]))
    if not math.isclose(handed[0], nominal["i(vdn)"], rel_tol=1e-6) or math.isclose(handed[1], nominal["i(vdn)"], rel_tol=1e-6):
        raise SplitError("kit check: a flag handed down through subcircuits does not switch the device's mismatch")

    shift = {key: results[0][key] / nominal[key] - 1 for key in ("i(vrq)", "i(vhq)")}
    print("split: kit check passed, a quiet instance draws nothing, a quiet MOS or MIM is nominal, and flags pass through subcircuits", flush=True)
    print(f"split: a quiet rppd and rhigh sit {100 * shift['i(vrq)']:+.2f}% and {100 * shift['i(vhq)']:+.2f}% from the plain models' current,"
          " the same in every sample", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Split the calibrated cutoff's mismatch spread by block.")
    parser.add_argument("--out", default="build/mismatch", help="folder for the copies and runs (emptied first)")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="blocks to run, with commas between them")
    parser.add_argument("--parallel", type=int, default=PARALLEL, choices=range(1, PARALLEL_MOST + 1), help="simulations at once")
    args = parser.parse_args()

    names = args.blocks.split(",")
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        sys.exit(f"split: unknown block {', '.join(unknown)}")
    out = (ROOT / args.out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)

    try:
        check_kit(out / "kit_check")
        configs = {name: prepare(name, out / name) for name in names}
    except SplitError as error:
        sys.exit(f"split: FAILED, {error}")
    print(f"split: {len(names)} runs of {len(SAMPLES)} samples at tt, {args.parallel} at once", flush=True)

    # Run the blocks, reporting every finished sample
    slots, results, failures = threading.BoundedSemaphore(args.parallel), {}, []
    total, reported = len(names) * len(SAMPLES), -1
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        futures = {pool.submit(run_block, name, out / name, configs[name], slots): name for name in names}
        while not all(future.done() for future in futures):
            count = finished_runs(out)
            if count != reported:
                print(f"split: {count} of {total} samples finished", flush=True)
                reported = count
            time.sleep(20)
        for future, name in futures.items():
            try:
                results[name] = future.result()
            except SplitError as error:
                failures.append(str(error))

    # Tabulate the shares
    shares = {name: sigma_percent(values) for name, values in results.items()}
    with open(out / "split.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["block", "label", "sigma_pct", "mean_hz", *SAMPLES])
        for name, values in results.items():
            table.writerow([name, BLOCKS[name][0], f"{shares[name]:.3f}", f"{sum(values) / len(values):.1f}", *(f"{value:.1f}" for value in values)])
    print(f"\n{'block':<38} {'sigma':>7} {'mean':>9}  samples 1 to {len(SAMPLES)} (Hz)")
    for name, values in results.items():
        print(f"{BLOCKS[name][0]:<38} {shares[name]:6.2f}% {sum(values) / len(values):9.1f}  {' '.join(f'{value:.0f}' for value in values)}")
    for parts, whole in ((WHOLE_PARTS, "whole"), (CORE_PARTS, "core")):
        if all(name in shares for name in parts + [whole]):
            print(f"{BLOCKS[whole][0]}: {shares[whole]:.2f}%, its parts in squares {in_squares(shares[name] for name in parts):.2f}%")
    print(f"split: table in {out / 'split.csv'}")

    if failures:
        for failure in failures:
            print(f"split: FAILED, {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
