"""focv_bias: a chain of res_xhigh_po units into a diode-connected NMOS, giving NBIAS to every tail."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from novum import equations as eq
from novum.circuit import MOS, Cell
from novum.config import Corner
from novum.kits import kit
from novum.sizing import Design, Devices, SizingError

NAME = "focv_bias"
PORTS = {"VDD": "inout", "NBIAS": "out", "VSS": "inout"}
PROBES: tuple[str, ...] = ()
BENCHES: tuple[str, ...] = ()

# every tail in the controller is a copy of the diode
DIODE_W, BIAS_L = 1.0, 4.0
RESISTOR_W, RESISTOR_MAX_L = 0.35, 30.0

# unit on which the corner factors are taken
UNIT_L = 20.0


@dataclass
class Sizes:
    units: int
    unit_l: float
    diode: MOS


def diode_current(devices: Devices, resistance: float, supply: float) -> float:
    """Current of the resistor into the diode-connected NMOS (bisection on the current)."""
    low, high = 1e-10, supply / resistance
    for _ in range(40):
        current = math.sqrt(low * high)
        vgs = devices.vgs(kit.NMOS, current / DIODE_W, BIAS_L, DIODE_W)
        if (supply - vgs) / resistance > current:
            low = current
        else:
            high = current
    return math.sqrt(low * high)


def resistor_factor(corner: Corner, coefficients: bool = False) -> float:
    """The bias resistor's value at a corner over its nominal value.

    The kit's temperature coefficients are applied only when asked, because
    ngspice drops them and the rows are simulated without.
    """
    unit = kit.resistor(RESISTOR_W, UNIT_L, corner.res)
    nominal = kit.resistor(RESISTOR_W, UNIT_L).value()
    parts = [part[1:] for part in unit.parts]
    return (eq.resistance_at(parts, corner.temp) if coefficients else unit.value()) / nominal


def reference_current(devices: Devices, resistance: float, coefficients: bool = False) -> float:
    """Bias current at a corner for a resistor of the given nominal value."""
    c = devices.corner
    return diode_current(devices, resistance * resistor_factor(c, coefficients), c.vdd)


def resistance_for(devices: Devices, current: float, coefficients: bool = False) -> float:
    """Nominal resistor that gives the reference current at a corner."""
    c = devices.corner
    vgs = devices.vgs(kit.NMOS, current / DIODE_W, BIAS_L, DIODE_W)
    return eq.bias_resistance(c.vdd, vgs, current, resistor_factor(c, coefficients))


def copy_current(devices: Devices, resistance: float, copy: MOS, vds: float,
                 coefficients: bool = False) -> float:
    """Current of a tail that copies the diode, at its own finger width and drain voltage.

    The copy sits at the diode's VGS; its current comes from the table at
    its finger width, so the narrow-width effect between the W 1 diode and a
    wider copy is kept.
    """
    if copy.l != BIAS_L:
        raise SizingError(f"{NAME}: a copy of L {copy.l} of a diode of L {BIAS_L}")
    reference = reference_current(devices, resistance, coefficients)
    vgs = devices.vgs(kit.NMOS, reference / DIODE_W, BIAS_L, DIODE_W)
    return devices[kit.NMOS].value("ID/W", BIAS_L, copy.w / copy.nf, vgs, vds) * copy.w


def size(design: Design) -> None:
    resistance = design.bias_resistance
    if resistance is None:
        raise SizingError(f"{NAME}: no block has asked for a bias resistance")
    units = math.ceil(resistance / kit.resistance(RESISTOR_W, RESISTOR_MAX_L, coefficients=False))
    unit_l = kit.unit_length(resistance / units, RESISTOR_W)
    design.sizes[NAME] = Sizes(units, round(unit_l, 2), MOS(DIODE_W, BIAS_L))

    # reference at every corner, as simulated and with the kit's temperature coefficients
    currents, factors = {}, {}
    for devices in design.corners:
        c = devices.corner
        factors[c.name] = round(resistor_factor(c, True), 4)
        for coefficients in (False, True):
            key = c.name + ("" if coefficients else " (no tc)")
            currents[key] = round(reference_current(devices, resistance, coefficients) * 1e9, 2)
    design.figures[NAME] = {"resistance_mohm": resistance * 1e-6, "units": units,
                            "resistor_factor": factors, "reference_na": currents}


def build(design: Design) -> Cell:
    sizes: Sizes = design.sizes[NAME]
    cell = Cell(NAME, list(PORTS), directions=PORTS)
    nets = ["VDD"] + [f"r{i}" for i in range(1, sizes.units)] + ["NBIAS"]
    for i in range(sizes.units):
        cell.add(f"R{i + 1}", kit.RESISTOR_NARROW, l=sizes.unit_l, r0=nets[i], r1=nets[i + 1], sub="VSS")
    d = sizes.diode
    cell.add("MD", kit.NMOS, d.w, d.l, d.nf, d="NBIAS", g="NBIAS", s="VSS", b="VSS")
    return cell


def testbenches(design: Design, folder: Path) -> list[Path]:
    return []
