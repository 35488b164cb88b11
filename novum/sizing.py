"""What every block's sizing step shares: the corner tables and the design being sized.

Every figure that a block takes from a table is evaluated at each corner of
the limits file, and the worst corner sets the size.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from novum.circuit import MOS
from novum.config import Corner, PVCell
from novum.equations import thermal_voltage
from novum.lookup import Table, load

# drain voltage at which switches are taken from the tables
SWITCH_VDS = 0.05

# wider fingers are split, keeping W and L
FINGER_MAX = 5.0


class SizingError(ValueError):
    pass


class Devices:
    """Tables of one corner, by device name."""

    def __init__(self, corner: Corner, folder: Path):
        self.corner = corner
        self.folder = Path(folder)
        self.tables: dict[str, Table] = {}

    def __getitem__(self, device: str) -> Table:
        if device not in self.tables:
            self.tables[device] = load(self.folder / f"{device}_{self.corner.name}.npz")
        return self.tables[device]

    def vgs(self, device: str, current_density: float, length: float, vds: float | None = None) -> float:
        """VGS at which the device runs current_density (A/um); a diode when vds is None."""
        table = self[device]
        low, high = max(float(table.VGS[1]), float(table.VDS[0])), float(table.VGS[-1])

        def density(vgs):
            return table.value("ID/W", length, vgs, vgs if vds is None else vds)

        if not density(low) < current_density < density(high):
            raise SizingError(f"{device} at {self.corner.name}: {current_density:.3g} A/um outside the table")
        for _ in range(32):
            middle = 0.5 * (low + high)
            if density(middle) < current_density:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


@dataclass
class Design:
    """The PV cell, the tables of every corner, and the sizes and figures of each block so far."""

    pv: PVCell
    corners: list[Devices]
    sizes: dict[str, object] = field(default_factory=dict)
    figures: dict[str, dict] = field(default_factory=dict)

    # the bias resistor in ohm, set by the block whose gm needs it
    bias_resistance: float | None = None

    @property
    def typical(self) -> Devices:
        return next((d for d in self.corners if d.corner.name == "tt"), self.corners[0])


def overlap_per_width(table: Table) -> float:
    """Bound on the gate overlap capacitance per um of one side, in F/um.

    Half the off-state Cgg/W of the shortest device in the table holds one
    side's overlap and part of the gate-bulk term, so it errs high.
    """
    value = 0.5 * table.value("CGG/W", float(table.L[0]), 0.0, SWITCH_VDS)
    if not value > 0:
        raise SizingError(f"{table.path}: no gate capacitance at VGS = 0")
    return value


def channel_charge(table: Table, length: float, width: float, vgs: float) -> float:
    """Gate charge above the off-state overlap, integrated over VGS from the table's Cgg."""
    steps = 40
    off = table.value("CGG/W", length, 0.0, SWITCH_VDS)
    total = 0.0
    for i in range(steps):
        v = vgs * (i + 0.5) / steps
        total += (table.value("CGG/W", length, v, SWITCH_VDS) - off) * vgs / steps
    return max(total, 0.0) * width


def off_current(table: Table, length: float, width: float, reverse: float, vds: float) -> float:
    """Subthreshold current of a switch whose gate is driven reverse volts past its source.

    The tables start at VGS = 0, so the current there is carried down with
    the slope n*UT, n = 1 + gmb/gm, and scaled from the table's lowest VDS
    to the drain voltage by 1 - exp(-VDS/UT). Junction leakage is left out.
    """
    thermal = thermal_voltage(table.temp)
    base = table.value("ID/W", length, 0.0, SWITCH_VDS) * width
    slope = 1 + table.value("GMB/GM", length, 0.0, SWITCH_VDS)
    drain = (1 - math.exp(-vds / thermal)) / (1 - math.exp(-SWITCH_VDS / thermal))
    return base * math.exp(-reverse / (slope * thermal)) * drain


def fingers(w: float, l: float) -> MOS:
    """A device of width w split into fingers of at most FINGER_MAX, each rounded to 10 nm."""
    count = math.ceil(w / FINGER_MAX - 1e-9)
    return MOS(round(w / count, 2) * count, l, count)
