#!/usr/bin/env python3
"""Fewer nodes from signoff's flat RC extraction of one cell, for signoff's extracted key."""

import sys
from collections import defaultdict

# A star of three becomes a triangle of three: the most neighbours for which elimination
# adds no resistor.
MOST_NEIGHBOURS = 3

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * UNITS[suffix]
    return float(lower)


def base(node):
    return node.split("__", 1)[0]


class Netlist:
    def __init__(self):
        self.header = None
        self.ports = []
        self.devices = []
        self.resistors = []
        self.capacitors = []


def parse(lines):
    netlist = Netlist()
    joined = []
    for number, line in enumerate(lines, 1):
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))

    ended = False
    for number, line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist.header is not None or len(words) < 3:
                raise ValueError(f"line {number}: a second or empty .subckt")
            netlist.header = words[1]
            netlist.ports = words[2:]
        elif head == ".ends":
            ended = True
        elif netlist.header is None or ended:
            raise ValueError(f"line {number}: outside the .subckt")
        elif head.startswith("r") and len(words) == 4:
            netlist.resistors.append((number, words[1], words[2], value_at(number, words[3])))
        elif head.startswith("c") and len(words) == 4:
            netlist.capacitors.append((number, words[1], words[2], value_at(number, words[3])))
        elif head.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise ValueError(f"line {number}: a device with no nodes")
            netlist.devices.append((words[0], fields[:-1], fields[-1], words[1 + len(fields):]))
        else:
            raise ValueError(f"line {number}: cannot read '{line}'")
    if netlist.header is None or not ended:
        raise ValueError("no complete .subckt")
    for number, first, second, ohms in netlist.resistors:
        if not ohms > 0:
            raise ValueError(f"line {number}: a wire resistor of {ohms:g} ohm")
        if first == second:
            raise ValueError(f"line {number}: a wire resistor from {first} to itself")
    for number, _, _, farads in netlist.capacitors:
        if farads < 0:
            raise ValueError(f"line {number}: a capacitor of {farads:g} F")
    return netlist


def value_at(number, text):
    try:
        return value(text)
    except ValueError:
        raise ValueError(f"line {number}: cannot read the value '{text}'") from None


class Nodes:
    """Union-find; a port, then a net's named node, names the group."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, name):
        root = name
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while name != root:
            self.parent[name], name = root, self.parent.get(name, name)
        return root

    def rank(self, name):
        return (name in self.ports, "__" not in name, name)

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if self.rank(second) > self.rank(first):
            first, second = second, first
        self.parent[second] = first


def reduce(netlist, tolerance, shorted):
    # The benches feed the supplies from ideal sources at the ports, and their meshes hold most
    # of the resistors, so a supply named with --short loses all its wire resistance.
    nodes = Nodes(netlist.ports)
    for _, first, second, ohms in netlist.resistors:
        if ohms < tolerance or base(first) in shorted:
            if base(first) != base(second):
                raise ValueError(f"a wire resistor joins {first} and {second}, two nets")
            nodes.join(first, second)

    kept = {nodes.find(port) for port in netlist.ports}
    for _, terminals, _, _ in netlist.devices:
        kept.update(nodes.find(node) for node in terminals)
    for _, first, second, _ in netlist.resistors + netlist.capacitors:
        for node in (first, second):
            if "__" not in node:
                kept.add(nodes.find(node))

    conductance = defaultdict(dict)
    for _, first, second, ohms in netlist.resistors:
        first, second = nodes.find(first), nodes.find(second)
        if first == second:
            continue
        conductance[first][second] = conductance[first].get(second, 0.0) + 1.0 / ohms
        conductance[second][first] = conductance[first][second]
    coupled = defaultdict(dict)
    for _, first, second, farads in netlist.capacitors:
        first, second = nodes.find(first), nodes.find(second)
        if first == second:
            continue
        coupled[first][second] = coupled[first].get(second, 0.0) + farads
        coupled[second][first] = coupled[first][second]

    # a bare node with no resistor is a piece that no wire reaches: it can't be placed
    for node in sorted(set(coupled) - set(conductance) - kept):
        raise ValueError(f"the piece {node} has capacitance and no wire to its net")

    # Bare nodes go by the star-mesh rule, exact at DC, and hand their capacitance to their
    # neighbours in conductance shares, which is right while a node's RC time is far under the
    # circuit's. Only nodes of at most three neighbours go, fewest first and ties by name, so
    # no step adds a resistor; the rest keep the extraction's names.
    bare = {node for node in conductance if node not in kept}
    while bare:
        node = min(bare, key=lambda name: (len(conductance[name]), name))
        if len(conductance[node]) > MOST_NEIGHBOURS:
            break
        bare.discard(node)
        links = conductance.pop(node)
        if not links and coupled.get(node):
            raise ValueError(f"the piece {node} has capacitance and no wire left to its net")
        total = sum(links.values())
        for other in links:
            del conductance[other][node]
        neighbours = sorted(links)
        for index, first in enumerate(neighbours):
            for second in neighbours[index + 1:]:
                added = links[first] * links[second] / total
                conductance[first][second] = conductance[first].get(second, 0.0) + added
                conductance[second][first] = conductance[first][second]
        for other, farads in sorted(coupled.pop(node, {}).items()):
            del coupled[other][node]
            for target in neighbours:
                if target != other:
                    share = farads * links[target] / total
                    coupled[target][other] = coupled[target].get(other, 0.0) + share
                    coupled[other][target] = coupled[target][other]

    names = canonical_names(netlist, nodes, kept, bare)
    resistors = {}
    for first, links in conductance.items():
        for second, siemens in links.items():
            pair = tuple(sorted((names[first], names[second])))
            if pair[0] != pair[1]:
                resistors[pair] = 1.0 / siemens
    capacitors = {}
    for first, links in coupled.items():
        for second, farads in links.items():
            pair = tuple(sorted((names[first], names[second])))
            if pair[0] != pair[1] and farads > 0:
                capacitors[pair] = farads
    return nodes, names, resistors, capacitors


def canonical_names(netlist, nodes, kept, bare):
    # Two extractions of one layout number a net's pieces apart, so a kept piece is named after
    # the first device terminal it touches, NET__<device>_<terminal index>.
    names = {}
    for node in kept:
        if node in nodes.ports or "__" not in node:
            names[node] = node
    # bare nodes that stay keep the extraction's name, which holds no terminal's number
    for node in bare:
        names[node] = node
    for device, terminals, _, _ in netlist.devices:
        for index, terminal in enumerate(terminals):
            node = nodes.find(terminal)
            if node not in names:
                names[node] = f"{base(node)}__{device.lower()}_{index}"
    missing = (kept | bare) - set(names)
    if missing:
        raise ValueError(f"no name for the kept node {sorted(missing)[0]}")
    if len(set(names.values())) != len(names):
        raise ValueError("two kept nodes were given one name")
    return names


def write(netlist, nodes, names, resistors, capacitors, tolerance, shorted, output):
    rule = f"wire resistors under {tolerance:g} ohm shorted" if tolerance > 0 else "no wire resistor shorted by value"
    short = ", ".join(sorted(shorted)) or "none"
    output.write(f"* {netlist.header}, reduced by rules/reduce_rc.py from signoff's RC extraction: {rule}; "
                 f"nets shorted whole: {short}; other bare nodes eliminated\n")
    output.write(f".subckt {netlist.header} {' '.join(netlist.ports)}\n")
    for name, terminals, model, parameters in netlist.devices:
        renamed = [names[nodes.find(node)] for node in terminals]
        output.write(" ".join([name, *renamed, model, *parameters]) + "\n")
    for index, ((first, second), ohms) in enumerate(sorted(resistors.items())):
        output.write(f"Rw{index} {first} {second} {ohms:.6g}\n")
    for index, ((first, second), farads) in enumerate(sorted(capacitors.items())):
        output.write(f"Cw{index} {first} {second} {farads * 1e15:.6g}f\n")
    output.write(f".ends {netlist.header}\n")


USAGE = "usage: reduce_rc.py [--short NET,NET] TOLERANCE_OHM EXTRACTED.spice OUT.spice\n"


def main(arguments):
    shorted = set()
    if arguments[:1] == ["--short"]:
        if len(arguments) < 2:
            sys.stderr.write(USAGE)
            return 2
        shorted = {name for name in arguments[1].split(",") if name}
        arguments = arguments[2:]
    if len(arguments) != 3:
        sys.stderr.write(USAGE)
        return 2
    try:
        tolerance = float(arguments[0])
        if not tolerance >= 0:
            raise ValueError(f"tolerance {arguments[0]} is under 0")
        with open(arguments[1]) as source:
            netlist = parse(source.readlines())
        for name in sorted(shorted):
            if name not in netlist.ports:
                raise ValueError(f"--short names {name}, which is not a port of {netlist.header}")
        nodes, names, resistors, capacitors = reduce(netlist, tolerance, shorted)
    except (OSError, ValueError) as problem:
        sys.stderr.write(f"reduce_rc: {arguments[1]}: {problem}\n")
        return 1

    with open(arguments[2], "w") as output:
        write(netlist, nodes, names, resistors, capacitors, tolerance, shorted, output)
    before = sum(farads for _, _, _, farads in netlist.capacitors)
    after = sum(capacitors.values())
    print(f"reduce_rc: {netlist.header}: {len(netlist.resistors)} resistors to {len(resistors)}, "
          f"{before * 1e15:.1f} fF to {after * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
