# Damages a copy of a GDS for the guard-ring deck: opens, retypes, unties or moves the well of one tap ring, or swaps the supply labels or drops hvi.

import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
MET1 = (68, 20)
LABEL = (68, 5)
VIA = (68, 44)
HVI = (75, 20)
NSDM = (93, 44)
PSDM = (94, 20)
GAP = 5


def main(source, target, mode, index):
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    cell.flatten(True)

    def shapes(pair):
        return cell.shapes(layout.layer(*pair))

    def region(pair):
        return db.Region(shapes(pair))

    def replace(pair, new):
        shapes(pair).clear()
        shapes(pair).insert(new)

    # No 5 V gate left
    if mode == "no-gates":
        shapes(HVI).clear()
        layout.write(target)
        return
    # VSS trunk named VDD and the other way round
    if mode == "swap-labels":
        swap = {"VSS": "VDD", "VDD": "VSS"}
        for shape in shapes(LABEL).each():
            if shape.is_text() and shape.text_string in swap:
                shape.text_string = swap[shape.text_string]
        layout.write(target)
        return

    # Closed rings counted from the bottom, starting at 0
    closed = [p for p in region(TAP).merged().each() if p.holes() > 0]
    closed.sort(key=lambda p: (p.bbox().bottom, p.bbox().left))
    ring = closed[index]
    around = db.Region(ring)
    kind = "p+" if not region(PSDM).interacting(around).is_empty() else "n+"

    # Gap of one step of the kit's grid through the top side
    if mode == "open":
        box = ring.bbox()
        x = box.center().x // GAP * GAP
        replace(TAP, region(TAP) - db.Region(db.Box(x, box.center().y, x + GAP, box.top)))
    # psdm turned into nsdm or the other way round
    elif mode == "swap":
        own, other = (PSDM, NSDM) if kind == "p+" else (NSDM, PSDM)
        implant = region(own).interacting(around)
        replace(own, region(own) - implant)
        replace(other, region(other) + implant)
    # Vias off the ring's met1, so nothing ties it to its trunk
    elif mode == "float":
        metal = region(MET1).merged().interacting(around)
        replace(VIA, region(VIA).not_interacting(metal))
    # Well cut just inside the ring, so its gates sit in a well of their own
    elif mode == "split-well":
        hole = around.holes()
        replace(NWELL, region(NWELL) - (hole - hole.sized(-GAP)))
    # Well edge pulled onto the middle of the ring's first gate
    elif mode == "straddle":
        gates = region(POLY) & region(DIFF) & around.holes()
        first = min(gates.each(), key=lambda gate: gate.bbox().left).bbox()
        well = region(NWELL).interacting(around).bbox()
        replace(NWELL, region(NWELL) - db.Region(db.Box(well.left, well.bottom, first.center().x, well.top)))
    else:
        sys.exit(f"unknown mode {mode}, expected open, swap, float, split-well, straddle, swap-labels or no-gates")

    layout.write(target)
    box = ring.bbox()
    # Type and box in um, for the test to place the gates the deck lists
    print(kind, *(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top)))


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: guard_ring_damage.py IN OUT MODE [RING]")
    main(sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4]) if len(sys.argv) == 5 else 0)
