"""focv_divider: a chain of resistor units from VPV to VSS with the tap VMPP at k·VPV."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from novum import equations as eq
from novum.circuit import Cell
from novum.kits import kit
from novum.sizing import Design, SizingError
from novum.xschem import Part, write_testbench

NAME = "focv_divider"
PORTS = {"VPV": "in", "VMPP": "out", "VSS": "inout"}
PROBES: tuple[str, ...] = ()
BENCHES = ("tb_divider",)

# the row is placed and routed inside focv_mppt, so the block has no layout of its own
LAYOUT = False

UNIT = kit.RESISTOR_WIDE
UNIT_W = kit.RESISTOR_WIDTH[UNIT]

# allocations
CURRENT = 0.5e-6
MISMATCH = 1.5e-3
RATIO = 0.1e-3

# row bounds
MAX_UNITS = 48
MAX_UNIT_L = 100.0


@dataclass
class Sizes:
    lower: int
    upper: int
    unit_l: float
    row: tuple[str, ...]


def corner_scales(design: Design, length: float, coefficients: bool = True) -> dict[str, float]:
    """Resistance of a unit at each corner over the nominal one."""
    nominal = kit.resistance(UNIT_W, length, coefficients=False)
    return {d.corner.name: kit.resistance(UNIT_W, length, d.corner.res, d.corner.temp, coefficients,
                                          d.corner.process) / nominal
            for d in design.corners}


def highest_vpv(design: Design) -> float:
    return design.pv.voc + design.pv.voc_tolerance


def size(design: Design) -> None:
    k = design.pv.k
    voltage = highest_vpv(design)

    # resistance from the current, body area from the mismatch allocation
    scales = corner_scales(design, MAX_UNIT_L)
    resistance = eq.divider_resistance(voltage, CURRENT, list(scales.values()))
    coefficient = kit.resistor_mismatch()
    area = eq.divider_area(k, voltage, coefficient, MISMATCH)
    length = max(kit.unit_length(resistance, UNIT_W), area / UNIT_W)

    # unit pattern within its share of the ratio allocation
    try:
        lower, upper = eq.unit_counts(k, RATIO / voltage, MAX_UNITS, math.ceil(length / MAX_UNIT_L))
        row = eq.centroid_row(lower, upper)
    except ValueError as error:
        raise SizingError(f"{NAME}: {error}") from error
    units = lower + upper

    # unit length, rounded up so that neither allocation is exceeded
    unit_l = MAX_UNIT_L
    for _ in range(3):
        scales = corner_scales(design, unit_l)
        resistance = eq.divider_resistance(voltage, CURRENT, list(scales.values()))
        for_current = kit.unit_length(resistance / units, UNIT_W)
        for_mismatch = area / (units * UNIT_W)
        unit_l = math.ceil(max(for_current, for_mismatch) * 100) / 100
    limiting = "current" if for_current >= for_mismatch else "mismatch"
    if unit_l > MAX_UNIT_L or unit_l < kit.LENGTH[UNIT]:
        raise SizingError(f"{NAME}: unit length {unit_l} um outside {kit.LENGTH[UNIT]} to {MAX_UNIT_L} um")

    nominal = units * kit.resistance(UNIT_W, unit_l, coefficients=False)
    currents = {name: voltage / (nominal * scale) for name, scale in corner_scales(design, unit_l).items()}
    worst = max(currents, key=currents.get)
    if currents[worst] > CURRENT * (1 + 1e-9):
        raise SizingError(f"{NAME}: {currents[worst] * 1e6:.4g} uA at {worst}, above {CURRENT * 1e6:g} uA")
    ratio = lower / units
    sigma = eq.divider_sigma(k, voltage, coefficient, units * UNIT_W * unit_l)

    design.sizes[NAME] = Sizes(lower, upper, unit_l, row)
    design.figures[NAME] = {
        "resistance_mohm": nominal * 1e-6,
        "unit_kohm": nominal / units * 1e-3,
        "limiting": limiting,
        "row": "".join(row),
        "ratio": ratio,
        "ratio_error_ppm": (ratio - k) * 1e6,
        "tap_error_uv": (ratio - k) * voltage * 1e6,
        "highest_vpv": voltage,
        "current_ua": currents[worst] * 1e6,
        "current_corner": worst,
        "mismatch_3sigma_mv": 3 * sigma * 1e3,
        "body_area_um2": units * UNIT_W * unit_l,
    }


def build(design: Design) -> Cell:
    sizes: Sizes = design.sizes[NAME]
    cell = Cell(NAME, list(PORTS), directions=PORTS)

    # each leg runs down in row order, r0 on the higher node
    legs = {eq.UPPER: ("RU", ["VPV"] + [f"u{i}" for i in range(1, sizes.upper)] + ["VMPP"]),
            eq.LOWER: ("RL", ["VMPP"] + [f"l{i}" for i in range(1, sizes.lower)] + ["VSS"])}
    placed = {eq.UPPER: 0, eq.LOWER: 0, eq.DUMMY: 0}
    for unit in sizes.row:
        placed[unit] += 1
        index = placed[unit]
        if unit == eq.DUMMY:
            # dummies have both ends on VSS and carry no current
            cell.add(f"RD{index}", UNIT, l=sizes.unit_l, r0="VSS", r1="VSS", sub="VSS")
        else:
            prefix, nets = legs[unit]
            cell.add(f"{prefix}{index}", UNIT, l=sizes.unit_l, r0=nets[index - 1], r1=nets[index], sub="VSS")
    if (placed[eq.UPPER], placed[eq.LOWER]) != (sizes.upper, sizes.lower):
        raise SizingError(f"{NAME}: row {''.join(sizes.row)} does not hold {sizes.lower} and {sizes.upper} units")
    return cell


# testbenches

def divider_code(k: float, vpv: float) -> str:
    return f"""* tap and current of focv_divider
.param vpv={vpv:g}
.control
set num_threads=1
op
let tap_error_uv = (v(VMPP) - {k!r} * v(VPV)) * 1e6
let current_na = -i(VPV) * 1e9
print tap_error_uv current_na
quit 0
.endc
"""


def divider(design: Design, folder: Path) -> Path:
    parts = [
        Part(f"{NAME}.sym", "XDIV", {"VPV": "VPV", "VMPP": "VMPP", "VSS": "0"}, {}),
        Part("devices/vsource.sym", "VPV", {"p": "VPV", "m": "0"}, {"value": "{vpv}"}),
    ]
    return write_testbench("divider", parts, divider_code(design.pv.k, design.pv.voc), folder)


def testbenches(design: Design, folder: Path) -> list[Path]:
    return [divider(design, folder)]
