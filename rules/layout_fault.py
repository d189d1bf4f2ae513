#!/usr/bin/env python3
"""Plants a layout fault in a copy of the tree and asks signoff whether its row misses there.

usage: layout_fault.py [--jobs N] NAME PATCH CONFIG BENCH ROW [CORNER VDD TEMP CPAR]
       layout_fault.py --verdict LOG ROW
       layout_fault.py --judge LOG CONFIG BENCH ROW

signoff refuses a project netlist that does not match the schematic, also in a fault's run, so a
layout fault that shorts or opens a net can't be judged on the reduced netlists of signoff/tia.toml.
This stands in for that fault: the patch goes into a worktree under build/layout_faults/NAME, hoy
draws the faulted cells, and `signoff sim CONFIG BENCH` judges ROW on signoff's own extraction of
the faulted layout, at one point or, without one, at every point of the row in the limits.
"""

import itertools
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path


def verdict(text, row):
    """'missed' or 'met' from signoff sim's line for ROW; anything else is a failure."""
    found = re.findall(rf"^row {re.escape(row)}, (met|missed):", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"signoff sim printed {len(found)} verdicts for row {row}, one expected")
    return found[0]


# the row's points

def tables(config, seen=()):
    """CONFIG and every file it includes, paths taken from the project's root."""
    path = Path(config)
    if str(path) in seen:
        raise ValueError(f"{config} includes itself")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    included = table.get("include", [])
    found = [table]
    for name in [included] if isinstance(included, str) else included:
        found += tables(name, (*seen, str(path)))
    return found


def same(left, right):
    """Condition values as TOML gives them and as signoff prints them (27 and 27.0, "2.5p")."""
    try:
        return float(left) == float(right)
    except ValueError:
        return str(left) == str(right)


def row_points(config, row):
    """The row's entry and its points, each a corner name and a dict of conditions."""
    found = tables(config)
    entries = [entry for table in found for entry in table.get("spec", []) if entry.get("name") == row]
    if len(entries) != 1:
        raise ValueError(f"{config} holds {len(entries)} rows named {row}, one expected")
    entry = entries[0]
    if entry.get("min") is None and entry.get("max") is None:
        raise ValueError(f"row {row} has no limit to miss")
    corners = entry.get("corners") or [corner["name"] for table in found for corner in table.get("corner", [])]
    if not corners:
        raise ValueError(f"{config} names no corners")
    at = {name: values if isinstance(values, list) else [values] for name, values in sorted(entry.get("at", {}).items())}
    points = [(corner, dict(zip(at, values))) for corner in corners for values in itertools.product(*at.values())]
    return entry, corners, at, points


def figures(text, bench, quantity, points):
    """The figure that every point printed, in the order of points; a point without one fails."""
    printed = []
    for line in text.splitlines():
        match = re.fullmatch(rf"{re.escape(bench)} (\S+)((?: [\w.+-]+=\S+)*): (.*)", line)
        if match:
            conditions = dict(word.split("=", 1) for word in match.group(2).split())
            printed.append((match.group(1), conditions, match.group(3)))
    found = []
    for corner, conditions in points:
        where = " ".join([corner, *(f"{name}={value}" for name, value in conditions.items())])
        lines = [summary for name, shown, summary in printed
                 if name == corner and shown.keys() == conditions.keys() and all(same(shown[key], value) for key, value in conditions.items())]
        if len(lines) != 1:
            raise ValueError(f"signoff sim printed {len(lines)} lines of {bench} at {where}, one expected")
        value = re.search(rf"(?:^|, ){re.escape(quantity)}=(\S+?)(?:,|$)", lines[0])
        try:
            number = float(value.group(1)) if value else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ValueError(f"no {quantity} at {where}: {lines[0]}")
        found.append((number, where))
    return found


def judge(text, config, bench, row):
    """Caught only when every point of ROW printed its figure and ROW is missed on those figures."""
    entry, _, _, points = row_points(config, row)
    quantity = entry["figure"].rpartition(".")[2]
    if entry["figure"].rpartition(".")[0] != bench:
        raise ValueError(f"row {row} reads {entry['figure']}, not bench {bench}")
    found = figures(text, bench, quantity, points)
    low, high = entry.get("min"), entry.get("max")
    outside = [(value, where) for value, where in found if (low is not None and value < low) or (high is not None and value > high)]
    said = verdict(text, row)
    worst = min(found) if low is not None else max(found)
    for value, where in found:
        print(f"{where}: {quantity} = {value:g}")
    if said == "met" and not outside:
        raise LookupError(f"fault not caught: row {row} is met at all {len(found)} points, worst {worst[0]:g} at {worst[1]}")
    if said != "missed" or not outside:
        raise ValueError(f"signoff sim says row {row} is {said}, and {len(outside)} of {len(found)} points are outside its limits")
    return f"row {row} missed at {len(outside)} of {len(found)} points, worst {worst[0]:g} at {worst[1]}"


# the faulted tree

def run(command, cwd, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {status}; see {log}")


def number(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


def plant(name, patch, config, bench, row, point, jobs):
    root = Path.cwd()
    patch = root / patch
    if not patch.is_file():
        raise RuntimeError(f"no patch {patch}")
    if not (root / config).is_file():
        raise RuntimeError(f"no configuration {config}")
    if point:
        corner, vdd, temp, cpar = point
        command = ["--corner", corner, "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--at", f"cpar={cpar}"]
    else:
        _, corners, at, _ = row_points(config, row)
        command = ["--corner", ",".join(corners)]
        for condition, values in at.items():
            command += ["--at", f"{condition}={','.join(map(number, values))}"]
    if jobs:
        command += ["-j", jobs]

    work = root / "build" / "layout_faults" / name
    logs = root / "build" / "layout_faults" / f"{name}_logs"
    if work.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(work)], cwd=root, capture_output=True)
        shutil.rmtree(work, ignore_errors=True)
    shutil.rmtree(logs, ignore_errors=True)
    logs.mkdir(parents=True)
    subprocess.run(["git", "worktree", "prune"], cwd=root, capture_output=True)

    # the committed tree with the fault, built in a copy of our target folder so that only
    # the crate itself is compiled again
    run(["git", "worktree", "add", "--detach", str(work), "HEAD"], root, logs / "worktree.log")
    run(["patch", "-p1", "-i", str(patch)], work, logs / "patch.log")
    if not (root / "target" / "release").is_dir():
        raise RuntimeError("no target/release to build the faulted hoy from; run make hoy first")
    shutil.copytree(root / "target", work / "target", symlinks=True)
    run(["cargo", "build", "--release", "--locked"], work, logs / "build.log")
    run(["target/release/hoy", "gen", "tia", "--out", "build/tia"], work, logs / "gen.log")

    # signoff sim exits non-zero on a missed row, which is what we hope for
    sim_log = logs / "sim.log"
    with open(sim_log, "w") as handle:
        subprocess.run(["signoff", "sim", config, bench, *command], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = sim_log.read_text(errors="replace")
    if not point:
        return judge(text, config, bench, row)
    if verdict(text, row) != "missed":
        raise LookupError("fault not caught: the row is met with the fault in place")
    return next(line for line in text.splitlines() if line.startswith(f"row {row},"))


def main(arguments):
    if arguments[:1] == ["--verdict"]:
        if len(arguments) != 3:
            sys.stderr.write("usage: layout_fault.py --verdict LOG ROW\n")
            return 2
        try:
            print(verdict(Path(arguments[1]).read_text(errors="replace"), arguments[2]))
        except (OSError, ValueError) as problem:
            print(f"layout_fault: FAIL: {problem}")
            return 1
        return 0
    if arguments[:1] == ["--judge"]:
        if len(arguments) != 5:
            sys.stderr.write("usage: layout_fault.py --judge LOG CONFIG BENCH ROW\n")
            return 2
        try:
            print(f"layout_fault: caught: {judge(Path(arguments[1]).read_text(errors='replace'), *arguments[2:])}")
        except (OSError, ValueError, LookupError, KeyError, tomllib.TOMLDecodeError) as problem:
            print(f"layout_fault: FAIL: {problem}")
            return 1
        return 0

    jobs = None
    if arguments[:1] == ["--jobs"] and len(arguments) > 1:
        jobs, arguments = arguments[1], arguments[2:]
    if len(arguments) not in (5, 9):
        sys.stderr.write("usage: layout_fault.py [--jobs N] NAME PATCH CONFIG BENCH ROW [CORNER VDD TEMP CPAR]\n")
        return 2
    name = arguments[0]
    try:
        said = plant(*arguments[:5], arguments[5:], jobs)
    except (OSError, RuntimeError, ValueError, LookupError, KeyError, tomllib.TOMLDecodeError) as problem:
        print(f"layout_fault: {name}: FAIL: {problem}")
        return 1
    print(f"layout_fault: {name}: caught: {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
