"""Logic gates and switches that the blocks draw their phase drivers from."""

from __future__ import annotations

from novum.circuit import MOS, Cell
from novum.kits import kit

LOGIC_N = (kit.NMOS, kit.FINGER_WIDTH, kit.MODEL_LENGTH[kit.NMOS])
LOGIC_P = (kit.PMOS_LVT, kit.FINGER_WIDTH, 1.0)
DELAY_N = (kit.NMOS, kit.FINGER_WIDTH, 4.0)
DELAY_P = (kit.PMOS_LVT, kit.FINGER_WIDTH, 4.0)

SUPPLY = "VDD"
GROUND = "VSS"


def inverter(cell: Cell, name: str, a: str, y: str, n=LOGIC_N, p=LOGIC_P):
    cell.add(f"{name}N", n[0], n[1], n[2], d=y, g=a, s=GROUND, b=GROUND)
    cell.add(f"{name}P", p[0], p[1], p[2], d=y, g=a, s=SUPPLY, b=SUPPLY)


def nand(cell: Cell, name: str, inputs: list[str], y: str):
    below = GROUND
    for i, a in enumerate(reversed(inputs)):
        above = y if i == len(inputs) - 1 else f"{name.lower()}_{i}"
        cell.add(f"{name}N{i + 1}", LOGIC_N[0], LOGIC_N[1], LOGIC_N[2], d=above, g=a, s=below, b=GROUND)
        below = above
    for i, a in enumerate(inputs):
        cell.add(f"{name}P{i + 1}", LOGIC_P[0], LOGIC_P[1], LOGIC_P[2], d=y, g=a, s=SUPPLY, b=SUPPLY)


def switch(cell: Cell, name: str, a: str, b: str, on: str, off: str, n: MOS, p: MOS):
    cell.add(f"{name}N", kit.NMOS_LVT, n.w, n.l, n.nf, d=a, g=on, s=b, b=GROUND)
    cell.add(f"{name}P", kit.PMOS_LVT, p.w, p.l, p.nf, d=a, g=off, s=b, b=SUPPLY)
