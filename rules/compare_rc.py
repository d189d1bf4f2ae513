#!/usr/bin/env python3
"""Each row's worst point of the last sign-off, run again on signoff's own RC extraction.

usage: compare_rc.py [--jobs N] [--nets CELL:NET,NET ...] CONFIG BOUNDS FULL_DIR

Each net named with --nets must hold within 1 % of the same capacitance on both netlists.
A row passes when the reduced and the full figure lie within the figure's bound, the full figure
meets the row's limit, and the worst reduced figure meets the limit tightened by the bound on the
unsafe side, so an error up to the bound can't hide a miss at another point. Stretch rows are not
run and mismatch rows are not compared. Exit 1 when a row fails or can't be run, 2 on bad usage.
"""

import csv
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import net_capacitance as capacitance  # noqa: E402

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n"


class Failure(Exception):
    pass


def load_config(path):
    """The config's name, its rows with those of included files, and its extracted key."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise Failure(f"{path}: {problem}") from None
    rows = list(config.get("spec", []))
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        _, included, _ = load_config(name)
        rows.extend(included)
    return config.get("name", Path(path).stem), rows, config.get("library", {}).get("extracted")


def load_bounds(path):
    """Figure -> (relative, under, over): how far the reduced figure may read under and over the full one."""
    try:
        with open(path, "rb") as handle:
            bounds = tomllib.load(handle).get("bound", [])
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise Failure(f"{path}: {problem}") from None
    found = {}
    for entry in bounds:
        figure = entry.get("figure")
        sizes = [entry.get(key) for key in ("under", "over")]
        if not figure or not all(isinstance(size, (int, float)) and size >= 0 for size in sizes) \
                or not isinstance(entry.get("relative"), bool) or set(entry) - {"figure", "under", "over", "relative"}:
            raise Failure(f"{path}: a bound needs a figure, under and over of at least 0, and relative = true or false: {entry}")
        if figure in found:
            raise Failure(f"{path}: two bounds for {figure}")
        found[figure] = (entry["relative"], float(sizes[0]), float(sizes[1]))
    return found


def load_values(path):
    """Row name -> [(where, value)], from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise Failure(f"{path}: no row, where and value columns")
            for number, record in enumerate(reader, 2):
                # a value that is no number fails only if its row is compared
                try:
                    value = float(record["value"])
                    if not math.isfinite(value):
                        raise ValueError
                except (TypeError, ValueError):
                    value = f"line {number}: the value '{record['value']}' is no finite number"
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as problem:
        raise Failure(f"{path}: {problem}") from None
    return values


def folder_of(where):
    """'ff cpar=2.5p temp=-40 vdd=3.0' -> 'ff_cpar_2.5p_temp_-40_vdd_3.0'"""
    words = where.split()
    parts = [words[0]]
    for word in words[1:]:
        if "=" not in word:
            raise Failure(f"cannot read the point '{where}'")
        key, value = word.split("=", 1)
        parts += [key, value]
    return "_".join(parts)


def worst_points(row, values):
    """The points of the least value for a min and of the greatest for a max, ties to the first."""
    points = []
    if "min" in row:
        points.append(("least", min(values, key=lambda item: item[1])))
    if "max" in row:
        points.append(("greatest", max(values, key=lambda item: item[1])))
    if len(points) == 2 and points[0][1][0] == points[1][1][0]:
        return [("both", points[0][1])]
    return points


def printed(log, name):
    found = []
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            found.append(float(match.group(2)))
    return found


def full_cells(cells_text, full_dir):
    """The deck's cells, each from signoff's own extraction, in the order the deck had them."""
    names = re.findall(r"^\.subckt\s+(\S+)", cells_text, flags=re.MULTILINE | re.IGNORECASE)
    if not names:
        raise Failure("the deck's cells.spice holds no .subckt")
    text = ["* the deck's cells from signoff's own RC extraction, written by rules/compare_rc.py\n"]
    for name in names:
        path = Path(full_dir) / f"{name}.spice"
        try:
            text.append(path.read_text())
        except OSError as problem:
            raise Failure(f"{path}: {problem}") from None
    return "".join(text)


def run_full(source, target, full_dir):
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise Failure(f"{source}: no run.sp and cells.spice from the last sign-off")
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / "run.sp", target / "run.sp")
    (target / "cells.spice").write_text(full_cells((source / "cells.spice").read_text(), full_dir))
    (target / ".spiceinit").write_text(SPICEINIT)
    with open(target / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (target / "run.log").read_text(errors="replace")
    if status != 0:
        raise Failure(f"{target / 'run.log'}: ngspice exited with {status}")
    return text


NET_BOUND = 0.01


def net_capacitance(path, net):
    """Sum of the capacitors with one end on NET or its pieces NET__..., in F."""
    try:
        capacitors, nets = capacitance.read(path)
    except capacitance.Garbled as problem:
        raise Failure(str(problem)) from None
    farads = capacitance.total(capacitors, net.lower())
    if net.lower() not in nets or farads == 0:
        raise Failure(f"{path}: no capacitor on the net {net}")
    return farads


def compare_nets(pattern, config_path, full_dir, nets):
    if not nets:
        return 0
    if not pattern:
        raise Failure(f"{config_path}: no extracted key, so no reduced netlist to compare")
    failed = 0
    print("| cell | net | reduced fF | full fF | difference | verdict |")
    print("|---|---|---|---|---|---|")
    for cell, names in nets:
        for net in names:
            reduced = net_capacitance(pattern.replace("{cell}", cell), net)
            full = net_capacitance(Path(full_dir) / f"{cell}.spice", net)
            share = (reduced - full) / full
            verdict = "met" if abs(share) <= NET_BOUND else f"FAIL: more than {NET_BOUND * 100:g} % apart"
            failed += verdict != "met"
            print(f"| {cell} | {net} | {reduced * 1e15:.3f} | {full * 1e15:.3f} | {share * 100:+.3f} % | {verdict} |")
    return failed


def bound_of(bounds, figure, side, reference):
    relative, under, over = bounds[figure]
    size = under if side == "under" else over
    return size * abs(reference) if relative else size


def shown(bounds, figure):
    relative, under, over = bounds[figure]
    if relative:
        return f"-{under * 100:g} % / +{over * 100:g} %"
    return f"-{under:g} / +{over:g}"


def main(arguments):
    jobs = 1
    if arguments[:1] == ["--jobs"]:
        try:
            jobs = int(arguments[1])
            if jobs < 1:
                raise ValueError
        except (IndexError, ValueError):
            sys.stderr.write("compare_rc: --jobs takes a count of at least 1\n")
            return 2
        arguments = arguments[2:]
    nets = []
    while arguments[:1] == ["--nets"]:
        if len(arguments) < 2 or ":" not in arguments[1]:
            sys.stderr.write("compare_rc: --nets takes CELL:NET,NET\n")
            return 2
        cell, names = arguments[1].split(":", 1)
        nets.append((cell, [name for name in names.split(",") if name]))
        arguments = arguments[2:]
    if len(arguments) != 3:
        sys.stderr.write("usage: compare_rc.py [--jobs N] [--nets CELL:NET,NET ...] CONFIG BOUNDS FULL_DIR\n")
        return 2
    config_path, bounds_path, full_dir = arguments
    try:
        return compare(config_path, bounds_path, full_dir, jobs, nets)
    except Failure as problem:
        print(f"compare_rc: FAIL: {problem}")
        return 1


def compare(config_path, bounds_path, full_dir, jobs, nets=()):
    name, rows, pattern = load_config(config_path)
    failed_nets = compare_nets(pattern, config_path, full_dir, nets)
    bounds = load_bounds(bounds_path)
    spec_dir = Path("build/signoff") / name / "spec"
    values = load_values(spec_dir / "values.csv")
    work = Path("build/compare_rc") / name

    checks = []
    notes = []
    for row in rows:
        if row.get("stretch"):
            notes.append(f"{row['name']}: stretch, gates nothing; not run")
            continue
        if "samples" in row:
            notes.append(f"{row['name']}: {row['samples']} mismatch samples; not compared")
            continue
        if row.get("figure", "").endswith(("area_um2", "width_um", "height_um")):
            notes.append(f"{row['name']}: a layout figure, the same on both netlists; not run")
            continue
        if row["name"] not in values:
            raise Failure(f"row {row['name']} has no values in {spec_dir / 'values.csv'}")
        if row["figure"] not in bounds:
            raise Failure(f"{bounds_path}: no bound for {row['figure']} (row {row['name']})")
        garbled = [value for _, value in values[row["name"]] if isinstance(value, str)]
        if garbled:
            raise Failure(f"{spec_dir / 'values.csv'}: row {row['name']}, {garbled[0]}")
        bench, figure = row["figure"].split(".", 1)
        for side, (where, value) in worst_points(row, values[row["name"]]):
            checks.append((row, side, bench, figure, where, value))

    # one full run for each bench and point, several rows may share it
    runs = sorted({(bench, folder_of(where)) for _, _, bench, _, where, _ in checks})

    def one(run):
        bench, folder = run
        try:
            return run, run_full(spec_dir / bench / folder, work / bench / folder, full_dir), None
        except Failure as problem:
            return run, None, str(problem)

    print(f"compare_rc: {name}: {len(checks)} worst points of {len({c[0]['name'] for c in checks})} rows, "
          f"{len(runs)} runs on signoff's own extraction, {jobs} at a time")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = {run: (log, problem) for run, log, problem in pool.map(one, runs)}

    failed = 0
    print("| row | worst | point | reduced | full | difference | bound | verdict |")
    print("|---|---|---|---|---|---|---|---|")
    for row, side, bench, figure, where, value in checks:
        folder = folder_of(where)
        log, problem = logs[(bench, folder)]
        verdicts = []
        full = reduced = None
        if problem:
            verdicts.append(problem)
        else:
            full_found = printed(log, figure)
            reduced_log = spec_dir / bench / folder / "run.log"
            reduced_found = printed(reduced_log.read_text(errors="replace"), figure) if reduced_log.is_file() else []
            if len(full_found) != 1 or len(reduced_found) != 1:
                verdicts.append(f"{figure} printed {len(reduced_found)} times on the reduced run and "
                                f"{len(full_found)} times on the full run, once each expected")
            else:
                full, reduced = full_found[0], reduced_found[0]
                if reduced < full - bound_of(bounds, row["figure"], "under", full):
                    verdicts.append("reads further under the full figure than the bound")
                if reduced > full + bound_of(bounds, row["figure"], "over", full):
                    verdicts.append("reads further over the full figure than the bound")
                if "min" in row and full < row["min"]:
                    verdicts.append(f"the full netlist misses the minimum {row['min']:g}")
                if "max" in row and full > row["max"]:
                    verdicts.append(f"the full netlist misses the maximum {row['max']:g}")

                # the worst reduced figure against the limit tightened by the unsafe side's bound
                if side in ("least", "both"):
                    tight = row["min"] + bound_of(bounds, row["figure"], "over", row["min"])
                    if value < tight:
                        verdicts.append(f"the least reduced figure {value:.7g} is under the minimum tightened by the bound, {tight:.7g}")
                if side in ("greatest", "both"):
                    tight = row["max"] - bound_of(bounds, row["figure"], "under", row["max"])
                    if value > tight:
                        verdicts.append(f"the greatest reduced figure {value:.7g} is over the maximum tightened by the bound, {tight:.7g}")
        verdict = "met" if not verdicts else "FAIL: " + "; ".join(verdicts)
        failed += bool(verdicts)
        difference = "" if full is None else f"{reduced - full:+.4g}"
        print(f"| {row['name']} | {side} | {where} | {fmt(reduced)} | {fmt(full)} | {difference} | {shown(bounds, row['figure'])} | {verdict} |")
    for note in notes:
        print(f"compare_rc: note: {note}")
    print(f"compare_rc: {name}: {len(checks) - failed} of {len(checks)} worst points within their bounds"
          + ("" if not failed else f"; {failed} FAIL"))
    return 1 if failed or failed_nets else 0


def fmt(number):
    return "" if number is None else f"{number:.7g}"


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
