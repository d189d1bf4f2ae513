#!/usr/bin/env python3
"""Writes the size tables of doc/ota.md and doc/bias.md from the design files, or checks them."""

import argparse
import csv
import difflib
import re
import sys
import tomllib
from pathlib import Path

DOCUMENTS = ["doc/ota.md", "doc/bias.md"]
ROLES = "doc/size_roles.toml"
START = re.compile(r"<!-- size table of (\S+) cell (\w+), written by doc/size_tables\.py -->")
END = "<!-- end of size table -->"

MOS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
RES = "res_high_po"
CAP = "cap_mim_m3_1"

USAGE = """Each table sits between a line
  <!-- size table of DESIGN cell CELL, written by doc/size_tables.py -->
and a line
  <!-- end of size table -->
and is written from that cell of DESIGN, with the roles of doc/size_roles.toml and the passives'
values at tt, 27 C from the char tables. Without --check the documents are rewritten in place.
With --check nothing is written, and the exit status is 1 when a table differs from what the
design gives. A missing or unreadable input exits with 2."""


class Failure(Exception):
    pass


def read_toml(path, shown):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise Failure(f"{shown}: cannot read: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{shown}: not TOML: {error}")


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def size(device, key, shown):
    value = device.get(key)
    if not number(value) or value <= 0:
        raise Failure(f"{shown}: device {device.get('name')}: {key} must be a size in um, found {value!r}")
    return float(value)


def count(device, key, shown):
    value = device.get(key, 1)
    if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= 1000:
        raise Failure(f"{shown}: device {device.get('name')}: {key} must be a whole count from 1 to 1000, found {value!r}")
    return value


def read_cell(root, design, cell_name):
    """The cell's devices in design order, as dicts of name, kind, w, l, count and nets."""
    data = read_toml(root / design, design)
    cells = data.get("cell")
    if not isinstance(cells, list):
        raise Failure(f"{design}: no [[cell]] tables")
    found = [cell for cell in cells if isinstance(cell, dict) and cell.get("name") == cell_name]
    if len(found) != 1:
        raise Failure(f"{design}: expected one cell {cell_name}, found {len(found)}")
    entries = found[0].get("device")
    if not isinstance(entries, list) or not entries:
        raise Failure(f"{design}: cell {cell_name} holds no [[cell.device]] tables")

    devices = []
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise Failure(f"{design}: cell {cell_name}: a device without a name")
        name = entry["name"]
        if any(d["name"] == name for d in devices):
            raise Failure(f"{design}: cell {cell_name}: device {name} is given twice")
        kind = entry.get("device")
        device = {"name": name, "kind": kind, "w": size(entry, "w", design), "l": size(entry, "l", design)}
        if kind in MOS:
            device["count"] = count(entry, "fingers", design)
            device["nets"] = " ".join(text(entry, key, design) for key in ("d", "g", "s"))
        elif kind == RES:
            device["count"] = count(entry, "segments", design)
            device["nets"] = f"{text(entry, 'p', design)} to {text(entry, 'n', design)}"
        elif kind == CAP:
            device["count"] = None
            device["nets"] = f"top on {text(entry, 'top', design)}"
        else:
            raise Failure(f"{design}: cell {cell_name}: device {name} is of unknown kind {kind!r}")
        devices.append(device)
    return devices


def text(entry, key, shown):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise Failure(f"{shown}: device {entry.get('name')}: {key} must name a net, found {value!r}")
    return value


class Passives:
    """Resistor and MiM coefficients at tt, 27 C, nominal R and C, from hoy char's tables."""

    def __init__(self, folder):
        self.folder = folder
        self.res = self.rows("res_high_po.csv", ["w_um", "rsh_ohm_sq", "head_ohm"])
        self.cap = self.rows("cap_mim_m3_1.csv", ["c_area_f_um2", "c_perim_f_um", "c_corner_f"])
        if len(self.cap) != 1:
            raise Failure(f"{folder / 'cap_mim_m3_1.csv'}: expected one row at tt, nom, 27 C, found {len(self.cap)}")

    def rows(self, name, columns):
        path = self.folder / name
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise Failure(f"{path}: cannot read: {error.strerror}")
        picked = []
        for line, row in enumerate(rows, start=2):
            try:
                if row["corner"] != "tt" or row["rescap"] != "nom" or float(row["temp_c"]) != 27:
                    continue
                picked.append([float(row[column]) for column in columns])
            except (KeyError, TypeError, ValueError):
                raise Failure(f"{path}:{line}: expected the columns corner, rescap, temp_c, {', '.join(columns)}")
        return picked

    def resistance(self, device):
        for w, sheet, head in self.res:
            if abs(w - device["w"]) < 1e-6:
                return device["count"] * (sheet * device["l"] / w + head)
        raise Failure(f"{self.folder / 'res_high_po.csv'}: no row for W = {um(device['w'])} um at tt, nom, 27 C")

    def capacitance(self, device):
        area, perimeter, corner = self.cap[0]
        return area * device["w"] * device["l"] + perimeter * 2 * (device["w"] + device["l"]) + corner


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def three_figures(value):
    return f"{value:#.3g}".rstrip(".")


def value_text(device, passives):
    if device["kind"] == RES:
        ohms = passives.resistance(device)
        for scale, unit in ((1e6, "MOhm"), (1e3, "kOhm"), (1.0, "Ohm")):
            if ohms >= scale:
                return f"{three_figures(ohms / scale)} {unit}"
        return f"{three_figures(ohms)} Ohm"
    if device["kind"] == CAP:
        return f"{three_figures(passives.capacitance(device) * 1e12)} pF"
    return None


def label(names):
    """CF1 to CF6 for a numbered run of three or more, else the names in a list."""
    parts = [re.fullmatch(r"(.*?)(\d+)", name) for name in names]
    if len(names) >= 3 and all(parts):
        stems = {part.group(1) for part in parts}
        numbers = [int(part.group(2)) for part in parts]
        if len(stems) == 1 and numbers == list(range(numbers[0], numbers[0] + len(numbers))):
            return f"{names[0]} to {names[-1]}"
    return ", ".join(names)


def same_or_listed(values, each=""):
    if len(values) == 1:
        return values[0]
    if len(set(values)) == 1:
        return f"{values[0]}{each}"
    return ", ".join(values)


def table(design, cell_name, devices, roles, passives):
    by_name = {device["name"]: device for device in devices}
    rows = roles.get(cell_name)
    if not isinstance(rows, dict) or not isinstance(rows.get("row"), list):
        raise Failure(f"{ROLES}: no [[{cell_name}.row]] tables")
    nets = rows.get("nets", False)
    if not isinstance(nets, bool):
        raise Failure(f"{ROLES}: {cell_name}.nets must be true or false")

    placed = {}
    groups = []
    for index, row in enumerate(rows["row"]):
        names = row.get("devices") if isinstance(row, dict) else None
        role = row.get("role") if isinstance(row, dict) else None
        if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names) or not isinstance(role, str):
            raise Failure(f"{ROLES}: {cell_name}.row[{index}] needs a list of devices and a role")
        for name in names:
            if name not in by_name:
                raise Failure(f"{ROLES}: {cell_name}.row[{index}] names {name}, which cell {cell_name} of {design} does not hold")
            if name in placed:
                raise Failure(f"{ROLES}: {name} is in two rows of {cell_name}")
            placed[name] = index
        members = [by_name[name] for name in names]
        first = members[0]
        for other in members[1:]:
            if (other["kind"], other["w"], other["l"]) != (first["kind"], first["w"], first["l"]):
                raise Failure(f"{design}: {first['name']} and {other['name']} differ in kind, W or L, so they cannot share a row of the size table")
        groups.append((min(devices.index(m) for m in members), members, role))
    missing = [device["name"] for device in devices if device["name"] not in placed]
    if missing:
        raise Failure(f"{ROLES}: cell {cell_name} of {design} holds {', '.join(missing)}, which no row of {cell_name} names")

    header = ["device", "kind", "W x L (um)", "fingers"] + (["nets (d g s)"] if nets else []) + ["role"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for _, members, role in sorted(groups, key=lambda group: group[0]):
        first = members[0]
        counts = [str(m["count"]) for m in members] if first["count"] is not None else []
        if first["kind"] in MOS:
            fingers = same_or_listed(counts, " each")
        elif first["kind"] == RES:
            unit = "segment" if counts == ["1"] * len(counts) else "segments"
            fingers = f"{same_or_listed(counts)} {unit}" + (" each" if len(counts) > 1 and len(set(counts)) == 1 else "")
        else:
            fingers = ""
        value = value_text(first, passives)
        if value is not None:
            role = f"{role}, {value}" + (" each" if len(members) > 1 else "")
        cells = [label([m["name"] for m in members]), first["kind"], f"{um(first['w'])} x {um(first['l'])}", fingers]
        if nets:
            cells.append(same_or_listed([m["nets"] for m in members]))
        cells.append(role)
        lines.append(" ".join(["|"] + [f"{cell} |" if cell else "|" for cell in cells]))
    return lines


def rewrite(root, document, roles, passives):
    """The document with every size table written afresh."""
    path = root / document
    try:
        old = path.read_text()
    except OSError as error:
        raise Failure(f"{document}: cannot read: {error.strerror}")
    lines = old.splitlines()

    out = []
    tables = 0
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        start = START.fullmatch(line.strip())
        if not start:
            if line.strip() == END:
                raise Failure(f"{document}:{index}: an end of size table without its start")
            continue
        end = index
        while end < len(lines) and lines[end].strip() != END:
            if START.fullmatch(lines[end].strip()):
                raise Failure(f"{document}:{end + 1}: a size table starts inside another")
            end += 1
        if end == len(lines):
            raise Failure(f"{document}:{index}: the size table has no end line ({END})")
        design, cell_name = start.groups()
        out.extend(table(design, cell_name, read_cell(root, design, cell_name), roles, passives))
        out.append(lines[end])
        index = end + 1
        tables += 1
    if tables == 0:
        raise Failure(f"{document}: no size table (a line <!-- size table of DESIGN cell CELL, written by doc/size_tables.py -->)")
    return old, "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--check", action="store_true", help="write nothing, and exit 1 if a table is stale")
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parent.parent, help="the tree that holds doc/ and designs/")
    parser.add_argument("--char", type=Path, help="the char tables (ROOT/build/char)")
    arguments = parser.parse_args()
    root = arguments.root
    char = arguments.char or root / "build" / "char"

    try:
        roles = read_toml(root / ROLES, ROLES)
        passives = Passives(char)
        results = [(document, *rewrite(root, document, roles, passives)) for document in DOCUMENTS]
    except Failure as failure:
        print(f"size_tables: {failure}", file=sys.stderr)
        return 2

    stale = [(document, old, new) for document, old, new in results if old != new]
    if arguments.check:
        for document, old, new in stale:
            print(f"size_tables: {document}: a size table differs from the design; python3 doc/size_tables.py rewrites it", file=sys.stderr)
            sys.stderr.writelines(difflib.unified_diff(old.splitlines(True), new.splitlines(True), document, f"{document} from the design"))
        return 1 if stale else 0
    for document, _, new in stale:
        (root / document).write_text(new)
        print(f"size_tables: wrote {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
