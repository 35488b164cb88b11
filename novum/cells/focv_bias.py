"""focv_bias: a chain of res_xhigh_po units into a diode-connected NMOS, giving NBIAS to every tail."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from novum.circuit import MOS, Cell
from novum.kits import kit
from novum.sizing import Design, Devices, SizingError

NAME = "focv_bias"
PORTS = {"VDD": "inout", "NBIAS": "out", "VSS": "inout"}
PROBES: tuple[str, ...] = ()
BENCHES: tuple[str, ...] = ()

# every tail in the controller is a copy of the diode
DIODE_W, BIAS_L = 1.0, 4.0
RESISTOR_W, RESISTOR_MAX_L = 0.35, 30.0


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


def reference_current(devices: Devices, resistance: float, coefficients: bool = False) -> float:
    """Bias current at a corner for a resistor of the given nominal value.

    The kit's temperature coefficients are applied only when asked, because
    ngspice drops them and the rows are simulated without.
    """
    c = devices.corner
    scale = (kit.resistance(RESISTOR_W, 20.0, c.res, c.temp, coefficients)
             / kit.resistance(RESISTOR_W, 20.0, "nom", 27.0, False))
    return diode_current(devices, resistance * scale, c.vdd)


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
    design.figures[NAME] = {"resistance_mohm": resistance * 1e-6, "units": units}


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
