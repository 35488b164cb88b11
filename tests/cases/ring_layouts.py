"""Small GDS layouts for the ring check: transistors drawn as diffusion crossed by poly, p+ tap rings."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from novum.kits import kit  # noqa: E402

GRID = 0.005
RING_WIDTH = 0.3
CONTACT = 0.17


def new(name: str) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def paint(cell: db.Cell, name: str, x1: float, y1: float, x2: float, y2: float) -> None:
    layer = cell.layout().layer(*kit.GDS_LAYERS[name])
    cell.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def label(cell: db.Cell, conductor: str, text: str, x: float, y: float) -> None:
    layer = cell.layout().layer(*kit.GDS_LABELS[conductor])
    cell.shapes(layer).insert(db.DText(text, x, y))


def transistor(cell: db.Cell, x: float, y: float, gate: str) -> None:
    paint(cell, "diff", x, y, x + 1.0, y + 2.0)
    paint(cell, "poly", x + 0.25, y - 0.3, x + 0.75, y + 2.3)
    label(cell, "poly", gate, x + 0.5, y + 2.2)


def sides(x1, y1, x2, y2, width):
    return {
        "left": (x1, y1, x1 + width, y2),
        "right": (x2 - width, y1, x2, y2),
        "bottom": (x1, y1, x2, y1 + width),
        "top": (x1, y2 - width, x2, y2),
    }


def cut(box, size):
    """The side split at its middle by a gap of size um."""
    x1, y1, x2, y2 = box
    if x2 - x1 < y2 - y1:
        middle = round((y1 + y2) / 2 / GRID) * GRID
        return [(x1, y1, x2, middle), (x1, middle + size, x2, y2)]
    middle = round((x1 + x2) / 2 / GRID) * GRID
    return [(x1, y1, middle, y2), (middle + size, y1, x2, y2)]


def ring(cell, x1, y1, x2, y2, gaps=None, net="VSS", via_stack=True):
    """p+ tap ring strapped in li1; net labels its li1, or its met3 through a via stack."""
    gaps = gaps or {}
    for side, box in sides(x1, y1, x2, y2, RING_WIDTH).items():
        for piece in cut(box, gaps[side]) if side in gaps else [box]:
            paint(cell, "tap", *piece)
        bx1, by1, bx2, by2 = box
        paint(cell, "psdm", bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
        paint(cell, "li1", *box)

    # one contact near each end of every side reaches both halves of a cut side
    inset = (RING_WIDTH - CONTACT) / 2
    for side, (bx1, by1, bx2, by2) in sides(x1, y1, x2, y2, RING_WIDTH).items():
        if side in ("left", "right"):
            ends = [(bx1 + inset, by1 + 0.5), (bx1 + inset, by2 - 0.5 - CONTACT)]
        else:
            ends = [(bx1 + 0.5, by1 + inset), (bx2 - 0.5 - CONTACT, by1 + inset)]
        for cx, cy in ends:
            paint(cell, "licon1", cx, cy, cx + CONTACT, cy + CONTACT)

    if net is None:
        return
    cx, cy = x1 + inset, y1 + inset
    if not via_stack:
        label(cell, "li1", net, cx + CONTACT / 2, cy + CONTACT / 2)
        return
    for name in ("mcon", "met1", "via", "met2", "via2", "met3"):
        if name != via_stack:
            paint(cell, name, cx, cy, cx + CONTACT, cy + CONTACT)
    label(cell, "met3", net, cx + CONTACT / 2, cy + CONTACT / 2)


# substrate ring around two transistors

def substrate(gaps=None, net="VSS", via_stack=True, name="ring_substrate"):
    layout, cell = new(name)
    transistor(cell, 2.0, 2.0, "A")
    transistor(cell, 4.0, 2.0, "B")
    ring(cell, 0.0, 0.0, 7.0, 6.0, gaps, net, via_stack)
    if net != "VSS":
        paint(cell, "li1", 8.0, 0.0, 8.5, 0.5)
        label(cell, "li1", "VSS", 8.25, 0.25)
    return layout


def nested(inner_net, outer_net):
    layout, cell = new("ring_nested")
    transistor(cell, 3.0, 3.0, "A")
    ring(cell, 1.0, 1.0, 5.0, 7.0, net=inner_net, via_stack=False)
    ring(cell, 0.0, 0.0, 6.0, 8.0, net=outer_net, via_stack=False)
    if "VSS" not in (inner_net, outer_net):
        label(cell, "li1", "VSS", 0.1, 0.1)
    return layout


def outside():
    layout = substrate(name="ring_outside")
    transistor(layout.top_cell(), 9.0, 2.0, "C")
    return layout


# input pair INP and INN in a guard ring, tail BIAS beside it, substrate ring around both

def guarded(gaps=None, net="VSS", guard=True, tail_inside=False, outer_gaps=None):
    layout, cell = new("ring_guarded")
    transistor(cell, 2.5, 2.5, "INP")
    transistor(cell, 4.5, 2.5, "INN")
    transistor(cell, 6.5 if tail_inside else 9.0, 2.5, "BIAS")
    if guard:
        ring(cell, 1.0, 1.0, 8.0 if tail_inside else 7.0, 6.0, gaps, net, via_stack=False)
    ring(cell, 0.0, 0.0, 11.0, 7.0, outer_gaps, via_stack=False)
    return layout


def shared_wall():
    """Guard ring whose left side is the substrate ring's left side."""
    layout, cell = new("ring_shared_wall")
    transistor(cell, 1.5, 2.5, "INP")
    transistor(cell, 3.5, 2.5, "INN")
    transistor(cell, 8.0, 2.5, "BIAS")
    ring(cell, 0.0, 1.0, 6.0, 6.0, via_stack=False)
    ring(cell, 0.0, 0.0, 10.0, 7.0, via_stack=False)
    return layout


CASES = {
    "ring_closed": lambda: substrate(),
    "ring_gap_one_step": lambda: substrate({"left": GRID}),
    "ring_untied": lambda: substrate(net="OTHER"),
    "ring_gaps_small_large": lambda: substrate({"left": 0.005, "right": 0.010}),
    "ring_gaps_large_small": lambda: substrate({"left": 0.010, "right": 0.005}),
    "ring_via_missing": lambda: substrate(via_stack="via"),
    "ring_outside": outside,
    "ring_guarded": lambda: guarded(),
    "ring_guard_gap_one_step": lambda: guarded({"bottom": GRID}),
    "ring_guard_untied": lambda: guarded(net="OTHER"),
    "ring_guard_removed": lambda: guarded(guard=False),
    "ring_guard_around_tail": lambda: guarded(tail_inside=True),
    "ring_guard_gap_around_tail": lambda: guarded({"top": 0.05}, tail_inside=True),
    "ring_guarded_substrate_gap": lambda: guarded(outer_gaps={"right": GRID}),
    "ring_shared_wall": shared_wall,
}


def write(name: str, folder) -> Path:
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    CASES[name]().write(str(path))
    return path


if __name__ == "__main__":
    for case in CASES:
        print(write(case, sys.argv[1]))
