# Guard rings: every 5 V gate must sit in a closed tap ring of its own type, tied to its supply.

import argparse
import sys

import klayout.db as db

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
GROUND = "VSS"
SUPPLY = "VDD"

DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
STACK = ["tap", "licon", "li", "mcon", "met1", "via", "met2"]

# Net names come from the kit's label purpose (datatype 5) only, which is where hoy writes them.
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5)}


class Unusable(Exception):
    pass


class Ring:
    def __init__(self, kind, polygon, net, well=None):
        self.kind = kind
        self.holes = db.Region(polygon).holes()
        self.net = net
        self.well = well

    def holds(self, gate):
        if self.well is not None and db.Region(gate).inside(self.well).is_empty():
            return False
        return not db.Region(gate).inside(self.holes).is_empty()


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable(f"cannot read {path}: {error}")
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unusable(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Unusable(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    cell.flatten(True)
    return layout, cell


def connectivity(layout, cell):
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: netlist.make_layer(layout.layer(*DRAWN[name]), name) for name in STACK}
    for name in STACK:
        netlist.connect(layers[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(layers[lower], layers[upper])
    labels = set()
    for metal, purpose in LABELS.items():
        index = layout.layer(*purpose)
        netlist.connect(layers[metal], netlist.make_text_layer(index, f"{metal}_label"))
        labels.update(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())
    netlist.extract_netlist()
    return netlist, layers["tap"], labels


def net_of(netlist, tap, polygon):
    # The average of a convex part's corners lies inside the ring's tap.
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    net = netlist.probe_net(tap, db.Point(x, y))
    return net.name if net is not None and net.name else ""


def rings(region, netlist, tap):
    ptap = (region["tap"] & region["psdm"]) - region["nwell"]
    found = [Ring("p+", p, net_of(netlist, tap, p)) for p in ptap.each() if p.holes() > 0]

    # n+ rings are taken one n-well at a time, so a ring only counts for gates in its own well
    ntap = region["tap"] & region["nsdm"]
    for well in region["nwell"].each():
        own = db.Region(well)
        for p in (ntap & own).each():
            if p.holes() > 0:
                found.append(Ring("n+", p, net_of(netlist, tap, p), own))

    others = [db.Region(p).holes() for p in region["tap"].each() if p.holes() > 0]
    return found, others


def ordered(gates):
    return sorted(gates.each(), key=lambda gate: (gate.bbox().bottom, gate.bbox().left))


def um(value, dbu):
    return f"{value * dbu:.3f}"


def place(gate, dbu):
    box = gate.bbox()
    centre = box.center()
    return f"at ({um(centre.x, dbu)}, {um(centre.y, dbu)}) um, box ({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


def verdict(gate, kind, net, found, others):
    around = [ring for ring in found if ring.kind == kind and ring.holds(gate)]
    if not around:
        if any(not db.Region(gate).inside(holes).is_empty() for holes in others):
            where = "outside any n-well" if kind == "p+" else "in the gate's own n-well"
            return f"its tap ring is not {kind} tap {where}"
        return f"no closed {kind} tap ring around it"
    if any(ring.net == net for ring in around):
        return None
    names = ", ".join(sorted({ring.net or "no named net" for ring in around}))
    return f"its {kind} tap ring is on {names}, not {net}"


def check(path, name):
    layout, cell = load(path, name)
    dbu = layout.dbu
    region = {key: db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged() for key, pair in DRAWN.items()}

    gates = region["poly"] & region["diff"] & region["hvi"]
    pmos = gates.inside(region["nwell"])
    nmos = gates.outside(region["nwell"])
    straddling = gates - pmos - nmos
    if gates.is_empty():
        raise Unusable(f"{path} cell {cell.name} has no {NFET} or {PFET} gate (poly over diffusion in hvi)")

    netlist, tap, labels = connectivity(layout, cell)
    for supply, devices in [(GROUND, nmos), (SUPPLY, pmos)]:
        if not devices.is_empty() and supply not in labels:
            raise Unusable(f"{path} cell {cell.name} has no {supply} label to tie its rings to")
    found, others = rings(region, netlist, tap)

    faults = []
    for gate in ordered(straddling):
        faults.append(f"gate {place(gate, dbu)}: straddles the n-well edge")
    for device, kind, net, group in [(NFET, "p+", GROUND, nmos), (PFET, "n+", SUPPLY, pmos)]:
        for gate in ordered(group):
            reason = verdict(gate, kind, net, found, others)
            if reason:
                faults.append(f"{device} gate {place(gate, dbu)}: {reason}")

    for line in faults:
        print(line)
    kinds = [ring.kind for ring in found]
    across = f", {straddling.count()} across an n-well edge" if not straddling.is_empty() else ""
    print(
        f"guard_ring: {cell.name} in {path}: {gates.count()} gates ({nmos.count()} {NFET}, {pmos.count()} {PFET}{across}), "
        f"{len(found)} closed rings ({kinds.count('p+')} p+, {kinds.count('n+')} n+), {len(faults)} outside a ring of the right type and supply"
    )
    return 1 if faults else 0


def main():
    parser = argparse.ArgumentParser(description="Checks that every 5 V gate sits in a closed tap ring tied to its supply.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()
    try:
        return check(arguments.gds, arguments.cell)
    except Unusable as error:
        print(f"guard_ring: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"guard_ring: {arguments.gds}: check failed to run: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
