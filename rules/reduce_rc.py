#!/usr/bin/env python3
"""Shrinks Magic's flat RC netlist of one cell to a resistor tolerance in ohms."""

import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text):
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * UNITS[suffix]
    return float(lower)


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
        # Magic marks floating nodes with an inline comment.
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
            netlist.resistors.append([words[1], words[2], value(words[3])])
        elif head.startswith("c") and len(words) == 4:
            netlist.capacitors.append([words[1], words[2], value(words[3])])
        elif head.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word]
            if len(fields) < 2:
                raise ValueError(f"line {number}: a device with no nodes")
            netlist.devices.append((words[0], fields[:-1], fields[-1], words[1 + len(fields):]))
        else:
            raise ValueError(f"line {number}: cannot read '{line}'")
    if netlist.header is None or not ended:
        raise ValueError("no complete .subckt")
    for resistor in netlist.resistors:
        if resistor[2] <= 0:
            raise ValueError(f"a wire resistor of {resistor[2]} ohm")
    return netlist


class Nodes:
    """Union-find over node names; a port, then a whole net's own name, names the group."""

    def __init__(self, ports, names):
        self.parent = {}
        self.rank = {name: 2 for name in names}
        self.rank.update({name: 3 for name in ports})

    def find(self, name):
        root = name
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while name != root:
            self.parent[name], name = root, self.parent.get(name, name)
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if self.rank.get(second, 0) > self.rank.get(first, 0):
            first, second = second, first
        self.parent[second] = first
        self.rank[first] = max(self.rank.get(first, 0), self.rank.get(second, 0))


def reduce(netlist, tolerance):
    terminals = {node for _, nodes, _, _ in netlist.devices for node in nodes}
    ports = set(netlist.ports)
    # Magic names a net's pieces NET.tN and NET.nN, and keeps NET itself, which the
    # benches probe, so that node stays.
    named = {node for first, second, _ in netlist.resistors + netlist.capacitors
             for node in (first, second) if "." not in node}
    nodes = Nodes(ports, named)

    # short every wire resistor under the tolerance
    for first, second, ohms in netlist.resistors:
        if ohms < tolerance:
            nodes.join(first, second)

    resistors = defaultdict(float)
    for first, second, ohms in netlist.resistors:
        if ohms < tolerance:
            continue
        first, second = nodes.find(first), nodes.find(second)
        if first == second:
            continue
        pair = (min(first, second), max(first, second))
        resistors[pair] += 1.0 / ohms
    resistors = {pair: 1.0 / conductance for pair, conductance in resistors.items()}

    capacitors = defaultdict(float)
    for first, second, farads in netlist.capacitors:
        first, second = nodes.find(first), nodes.find(second)
        if first != second:
            capacitors[(min(first, second), max(first, second))] += farads

    kept = {nodes.find(name) for name in terminals | ports | named}

    # join chains through nodes that hold no device and no port
    neighbours = defaultdict(dict)
    for (first, second), ohms in resistors.items():
        neighbours[first][second] = ohms
        neighbours[second][first] = ohms
    coupled = defaultdict(dict)
    for (first, second), farads in capacitors.items():
        coupled[first][second] = farads
        coupled[second][first] = farads

    def move_capacitance(node, shares):
        for other, farads in coupled.pop(node, {}).items():
            del coupled[other][node]
            for target, share in shares:
                if target != other:
                    coupled[target][other] = coupled[target].get(other, 0.0) + farads * share
                    coupled[other][target] = coupled[target][other]

    pending = [node for node in list(neighbours) if node not in kept]
    while pending:
        node = pending.pop()
        if node in kept or node not in neighbours:
            continue
        links = neighbours[node]
        if len(links) == 1:
            (other, _), = links.items()
            del neighbours[other][node]
            del neighbours[node]
            move_capacitance(node, [(other, 1.0)])
            pending.append(other)
        elif len(links) == 2:
            (first, first_ohms), (second, second_ohms) = links.items()
            del neighbours[first][node]
            del neighbours[second][node]
            del neighbours[node]
            ohms = first_ohms + second_ohms
            if second in neighbours[first]:
                ohms = 1.0 / (1.0 / ohms + 1.0 / neighbours[first][second])
            neighbours[first][second] = ohms
            neighbours[second][first] = ohms
            # Each end takes the share of the node's capacitance that lies nearer to it.
            move_capacitance(node, [(first, second_ohms / (first_ohms + second_ohms)),
                                    (second, first_ohms / (first_ohms + second_ohms))])
            pending.extend([first, second])

    resistors = {}
    for first, links in neighbours.items():
        for second, ohms in links.items():
            if first < second:
                resistors[(first, second)] = ohms
    capacitors = {}
    for first, links in coupled.items():
        for second, farads in links.items():
            if first < second and farads > 0:
                capacitors[(first, second)] = farads
    return nodes, resistors, capacitors


def spice_name(name):
    return name.replace(".", "__")


def write(netlist, nodes, resistors, capacitors, tolerance, output):
    output.write(f"* {netlist.header}, reduced from Magic's RC extraction at {tolerance:g} ohm\n")
    output.write(f".subckt {netlist.header} {' '.join(netlist.ports)}\n")
    for name, terminals, model, parameters in netlist.devices:
        renamed = [spice_name(nodes.find(node)) for node in terminals]
        output.write(" ".join([name, *renamed, model, *parameters]) + "\n")
    for index, ((first, second), ohms) in enumerate(sorted(resistors.items())):
        output.write(f"Rw{index} {spice_name(first)} {spice_name(second)} {ohms:.6g}\n")
    for index, ((first, second), farads) in enumerate(sorted(capacitors.items())):
        output.write(f"Cw{index} {spice_name(first)} {spice_name(second)} {farads * 1e15:.6g}f\n")
    output.write(f".ends {netlist.header}\n")


def main(arguments):
    if len(arguments) != 3:
        sys.stderr.write("usage: reduce_rc.py TOLERANCE_OHM MAGIC.spice OUT.spice\n")
        return 2
    try:
        tolerance = float(arguments[0])
        if not tolerance > 0:
            raise ValueError(f"tolerance {arguments[0]} is not above 0")
        with open(arguments[1]) as source:
            netlist = parse(source.readlines())
        if any(name != spice_name(name) for name in netlist.ports):
            raise ValueError("a port name holds a dot")
        nodes, resistors, capacitors = reduce(netlist, tolerance)
    except (OSError, ValueError) as problem:
        sys.stderr.write(f"reduce_rc: {arguments[1]}: {problem}\n")
        return 1

    with open(arguments[2], "w") as output:
        write(netlist, nodes, resistors, capacitors, tolerance, output)
    before = sum(farads for _, _, farads in netlist.capacitors)
    after = sum(capacitors.values())
    print(f"reduce_rc: {netlist.header}: {len(netlist.resistors)} resistors to {len(resistors)}, "
          f"{before * 1e15:.1f} fF to {after * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
