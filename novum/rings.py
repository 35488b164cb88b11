"""Substrate ring and input-pair guard ring of a cell, read from its GDS with KLayout."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from novum.kits import kit

SUPPLY = "VSS"
GDS_HEADER = b"\x00\x06\x00\x02"

# Geometry is magnified by 2 before the closing, so that a closing of d units bridges
# a gap of exactly d database units (d from each side would otherwise bridge 2 d).
MAGNIFY = 2


class RingError(Exception):
    pass


@dataclass
class Ring:
    cell: str
    name: str
    gap: float | None
    tied: bool
    others: int = 0

    @property
    def passed(self) -> bool:
        return self.gap == 0 and self.tied and self.others == 0

    def line(self) -> str:
        if self.gap is None:
            state = "no ring"
        elif self.gap == 0:
            state = "closed"
        else:
            state = f"gap {self.gap:.3f} um"
        tie = "-" if self.gap is None else "tied" if self.tied else "untied"
        fields = [self.cell, self.name, state, tie, "pass" if self.passed else "FAIL"]
        if self.others:
            fields.append(f"encloses {self.others} gate{'s' if self.others > 1 else ''} of other nets")
        return "  ".join(fields)


def load(path, cell: str | None = None) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise RingError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable GDS ({error})") from None
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise RingError(f"{path}: no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


class Nets:
    """Flat connectivity from p+ tap and gate poly up through the metal stack, named by labels."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layout = layout

        def layer(name):
            return self.l2n.make_layer(layout.layer(*kit.GDS_LAYERS[name]), name)

        self.diff = layer("diff")
        self.nwell = layer("nwell")
        self.all_poly = layer("poly")
        capm = layer("capm")
        self.ptap = (layer("tap") & layer("psdm")) - self.nwell
        self.l2n.register(self.ptap, "ptap")
        self.poly = self.all_poly - layer("poly_res")
        self.l2n.register(self.poly, "poly_conductor")

        # the bottom plate under a MIM capacitor is no conductor, as in the kit's LVS deck
        conductors = {name: layer(name) for name in kit.GDS_STACK}
        conductors["met3"] = conductors["met3"] - capm
        self.l2n.register(conductors["met3"], "met3_conductor")
        conductors["poly"] = self.poly

        for region in [self.ptap, *conductors.values()]:
            self.l2n.connect(region)
        for lower, upper in zip(kit.GDS_STACK, kit.GDS_STACK[1:]):
            self.l2n.connect(conductors[lower], conductors[upper])
        self.l2n.connect(self.ptap, conductors["licon1"])
        self.l2n.connect(self.poly, conductors["licon1"])
        self.l2n.connect(capm)
        self.l2n.connect(capm, conductors["via3"])
        for name, (number, datatype) in kit.GDS_LABELS.items():
            text = self.l2n.make_text_layer(layout.layer(number, datatype), f"{name}_label")
            self.l2n.connect(conductors[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise RingError(f"{top.name}: no circuit extracted")

    def shapes(self, label: str, region: db.Region) -> db.Region:
        found = db.Region()
        named = False
        for net in self.circuit.each_net():
            if label in (net.name or "").split(","):
                named = True
                found += self.l2n.shapes_of_net(net, region, True)
        if not named:
            raise RingError(f"no {label} label")
        return found


def magnified(region: db.Region) -> db.Region:
    return region.transformed(db.ICplxTrans(float(MAGNIFY))).merged()


def hull(polygon: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def smallest_ring(tap: db.Region, target: db.Region, distance: int) -> db.Polygon | None:
    """Tap polygon, after a closing by distance, whose outline holds the whole target."""
    closed = tap.sized(distance).sized(-distance) if distance else tap
    best = None
    for polygon in closed.merged().each():
        if (target - hull(polygon)).is_empty():
            if best is None or hull(polygon).area() < hull(best).area():
                best = polygon
    return best


def least_closing(tap: db.Region, target: db.Region) -> tuple[int, db.Polygon] | None:
    """Smallest closing at which the tap encloses the target, by bisection.

    A closing by a square only grows with its size, so the search is monotone.
    """
    if tap.is_empty() or target.is_empty():
        return None
    ring = smallest_ring(tap, target, 0)
    if ring is not None:
        return 0, ring
    box = (tap + target).bbox()
    high = max(box.width(), box.height())
    ring = smallest_ring(tap, target, high)
    if ring is None:
        return None
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        found = smallest_ring(tap, target, middle)
        if found is None:
            low = middle
        else:
            high, ring = middle, found
    return high, ring


def measure(cell: str, name: str, tap: db.Region, supply_tap: db.Region, target: db.Region,
            dbu: float, other_gates: db.Region | None = None) -> Ring:
    found = least_closing(tap, target)
    if found is None:
        return Ring(cell, name, None, False)
    distance, polygon = found
    pieces = tap.interacting(db.Region(polygon))
    tied = not pieces.is_empty() and pieces.not_interacting(supply_tap).is_empty()
    others = 0
    if other_gates is not None:
        others = other_gates.interacting(hull(polygon)).count()
    return Ring(cell, name, round(distance * dbu, 6), tied, others)


def check(path, pair: tuple[str, str] | None = None, cell: str | None = None) -> list[Ring]:
    layout, top = load(path, cell)
    nets = Nets(layout, top)
    dbu = layout.dbu
    supply_tap = magnified(nets.shapes(SUPPLY, nets.ptap))
    tap = magnified(nets.ptap)
    diff = magnified(nets.diff)
    devices = diff + magnified(nets.all_poly) + magnified(nets.nwell)
    rings = [measure(top.name, "substrate", tap, supply_tap, devices, dbu)]
    if pair is None:
        return rings

    gates = magnified(nets.all_poly & nets.diff)
    pair_poly = db.Region()
    for net in pair:
        poly = magnified(nets.shapes(net, nets.poly))
        if (poly & gates).is_empty():
            raise RingError(f"{top.name}: no transistor gate on {net}")
        pair_poly += poly
    pair_gates = gates & pair_poly
    other_gates = (gates - pair_poly).merged()
    pair_diffusion = diff.interacting(pair_gates)

    # a ring that already holds another net's gate, the closed substrate ring above all, is no guard ring
    candidates = db.Region([polygon for polygon in tap.each()
                            if other_gates.interacting(hull(polygon)).is_empty()])
    rings.append(measure(top.name, f"guard {pair[0]} {pair[1]}", candidates, supply_tap,
                         pair_diffusion, dbu, other_gates))
    return rings


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m novum.rings")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--pair", nargs=2, metavar="NET", help="gate nets of the input pair to be guarded")
    parser.add_argument("--cell", help="cell to check (default: the one top cell)")
    args = parser.parse_args(argv)
    try:
        rings = check(args.gds, tuple(args.pair) if args.pair else None, args.cell)
    except RingError as error:
        print(f"ring check: {error}", file=sys.stderr)
        print("ring check: FAIL")
        return 1
    for ring in rings:
        print(ring.line())
    passed = all(ring.passed for ring in rings)
    print(f"ring check: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
