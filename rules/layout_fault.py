#!/usr/bin/env python3
"""Plants a layout fault in a copy of the tree and asks signoff whether its row misses there.

usage: layout_fault.py NAME PATCH CONFIG BENCH ROW CORNER VDD TEMP CPAR
       layout_fault.py --verdict LOG ROW

signoff refuses a project netlist that does not match the schematic, also in a fault's run, so a
layout fault that shorts or opens a net can't be judged on the reduced netlists of signoff/tia.toml.
This stands in for that fault: the patch goes into a worktree under build/layout_faults/NAME, hoy
draws the faulted cells, and `signoff sim CONFIG BENCH` judges ROW at one point on signoff's own
extraction of the faulted layout. It passes only when signoff prints the row as missed.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path


def verdict(text, row):
    """'missed' or 'met' from signoff sim's line for ROW; anything else is a failure."""
    found = re.findall(rf"^row {re.escape(row)}, (met|missed):", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"signoff sim printed {len(found)} verdicts for row {row}, one expected")
    return found[0]


def run(command, cwd, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise RuntimeError(f"{' '.join(command)} exited with {status}; see {log}")


def plant(name, patch, config, bench, row, corner, vdd, temp, cpar):
    root = Path.cwd()
    patch = root / patch
    if not patch.is_file():
        raise RuntimeError(f"no patch {patch}")
    if not (root / config).is_file():
        raise RuntimeError(f"no configuration {config}")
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

    command = ["signoff", "sim", config, bench, "--corner", corner,
               "--at", f"vdd={vdd}", "--at", f"temp={temp}", "--at", f"cpar={cpar}"]
    sim_log = logs / "sim.log"
    with open(sim_log, "w") as handle:
        subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    found = verdict(sim_log.read_text(errors="replace"), row)
    line = next(l for l in sim_log.read_text(errors="replace").splitlines() if l.startswith(f"row {row},"))
    print(f"layout_fault: {name}: {line}")
    return found == "missed"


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
    if len(arguments) != 9:
        sys.stderr.write("usage: layout_fault.py NAME PATCH CONFIG BENCH ROW CORNER VDD TEMP CPAR\n")
        return 2
    name = arguments[0]
    try:
        caught = plant(*arguments)
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"layout_fault: {name}: FAIL: {problem}")
        return 1
    if not caught:
        print(f"layout_fault: {name}: FAIL: the row is met with the fault in place")
        return 1
    print(f"layout_fault: {name}: caught")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
