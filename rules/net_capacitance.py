#!/usr/bin/env python3
"""Wiring capacitance of named nets in a flat netlist that signoff extract wrote."""

import sys

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

USAGE = """usage: net_capacitance.py NETLIST NET ... [A/B ...]
Prints the sum of the C elements on each NET, in fF, and for A/B the sum of those between A and B.
A node belongs to a net if its name is the net's name, or the net's name and '__' and a suffix
(Magic's pieces of one net), ignoring case. A capacitor with both ends on one net is left out."""


class Garbled(Exception):
    pass


def value(text):
    lower = text.lower()
    if lower.endswith("meg"):
        raise ValueError(text)
    for suffix, scale in UNITS.items():
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale
    return float(lower)


def net_of(node):
    return node.split("__", 1)[0].lower()


def read(path):
    """The capacitors as (first net, second net, farads) and the set of every net on a node."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Garbled(f"{path}: cannot read: {error.strerror}")

    # Continuations joined onto their first line, which keeps its number
    joined = []
    for number, line in enumerate(lines, 1):
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise Garbled(f"{path}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))

    capacitors = []
    nets = set()
    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head.startswith("."):
            if head == ".subckt":
                nets.update(net_of(word) for word in words[2:])
            continue
        if head.startswith("c"):
            if len(words) != 4:
                raise Garbled(f"{path}:{number}: a capacitor needs two nodes and a value: '{line}'")
            try:
                farads = value(words[3])
            except ValueError:
                raise Garbled(f"{path}:{number}: cannot read the value '{words[3]}'")
            if farads < 0:
                raise Garbled(f"{path}:{number}: a negative capacitor of {words[3]}")
            capacitors.append((net_of(words[1]), net_of(words[2]), farads))
            nets.update(net_of(word) for word in words[1:3])
        elif head[0] in "rxmdlvi":
            nets.update(net_of(word) for word in words[1:] if "=" not in word)
        else:
            raise Garbled(f"{path}:{number}: cannot read '{line}'")
    if not capacitors:
        raise Garbled(f"{path}: no capacitor in the netlist")
    return capacitors, nets


def total(capacitors, first, second=None):
    farads = 0.0
    for a, b, c in capacitors:
        if a == b:
            continue
        if second is None:
            if first in (a, b):
                farads += c
        elif {a, b} == {first, second}:
            farads += c
    return farads


def main(arguments):
    if len(arguments) < 2 or arguments[0] in ("-h", "--help"):
        print(USAGE, file=sys.stderr)
        return 2
    path, queries = arguments[0], arguments[1:]
    try:
        capacitors, nets = read(path)
        rows = []
        for query in queries:
            names = query.split("/")
            if len(names) > 2 or not all(names):
                raise Garbled(f"cannot read the net or pair '{query}'")
            for name in names:
                if name.lower() not in nets:
                    raise Garbled(f"{path}: no node on net {name}")
            rows.append((query, total(capacitors, *[n.lower() for n in names])))
    except Garbled as error:
        print(f"net_capacitance: {error}", file=sys.stderr)
        return 2
    for query, farads in rows:
        print(f"{query} {farads * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
