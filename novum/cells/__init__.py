"""The controller's blocks, one module each, in the order in which they are sized.

A block module holds NAME, PORTS (with directions), PROBES and BENCHES,
its Sizes, size(design), build(design) and testbenches(design, folder).
A block that is laid out only inside the top level sets LAYOUT = False.
"""

from __future__ import annotations

from pathlib import Path

from novum.cells import focv_bias, focv_comparator, focv_divider, focv_sample_hold
from novum.config import Corner, PVCell
from novum.sizing import Design, Devices, SizingError

# the sample-and-hold asks for the bias resistance that its gm needs
CELLS = [focv_divider, focv_sample_hold, focv_comparator, focv_bias]


def size(pv: PVCell, corners: list[Corner], tables: Path) -> Design:
    if not corners:
        raise SizingError("no corners")
    design = Design(pv, [Devices(corner, tables) for corner in corners])
    for cell in CELLS:
        cell.size(design)
    return design


def names() -> list[str]:
    return [cell.NAME for cell in CELLS]


def has_layout(cell) -> bool:
    return getattr(cell, "LAYOUT", True)


def laid_out() -> list[str]:
    return [cell.NAME for cell in CELLS if has_layout(cell)]


def benches() -> list[str]:
    return [bench for cell in CELLS for bench in cell.BENCHES]
