"""Transistor-level cells of the controller, built from a set of sizes."""

from __future__ import annotations

from dataclasses import dataclass

from novum.circuit import Cell

LOGIC_N = ("nfet_01v8", 0.42, 0.15)
LOGIC_P = ("pfet_01v8_lvt", 0.42, 1.0)
DELAY_N = ("nfet_01v8", 0.42, 4.0)
DELAY_P = ("pfet_01v8_lvt", 0.42, 4.0)


@dataclass
class MOS:
    w: float
    l: float
    nf: int = 1


@dataclass
class Sizes:
    """Every size that the cells take, as the equations give them."""

    bias_units: int
    bias_unit_l: float
    bias_diode: MOS
    tail: MOS
    pair: MOS
    mirror: MOS
    second: MOS
    sink: MOS
    miller_side: float
    gate_n: MOS
    gate_p: MOS
    park_n: MOS
    park_p: MOS
    hold_side: float


def bias(sizes: Sizes) -> Cell:
    cell = Cell("focv_bias", ["VPV", "NBIAS", "VSS"])
    nets = ["VPV"] + [f"r{i}" for i in range(1, sizes.bias_units)] + ["NBIAS"]
    for i in range(sizes.bias_units):
        cell.add(f"R{i + 1}", "res_xhigh_po_0p35", l=sizes.bias_unit_l, r0=nets[i], r1=nets[i + 1], sub="VSS")
    d = sizes.bias_diode
    cell.add("MD", "nfet_01v8", d.w, d.l, d.nf, d="NBIAS", g="NBIAS", s="VSS", b="VSS")
    return cell


def buffer(sizes: Sizes) -> Cell:
    """Two-stage Miller OTA, inverting input on the diode side of the mirror."""
    cell = Cell("focv_buffer", ["VPV", "INP", "INN", "OUT", "TAIL", "EN", "VSS"])
    p, m, t, s, k = sizes.pair, sizes.mirror, sizes.tail, sizes.second, sizes.sink
    cell.add("M1", "nfet_01v8_lvt", p.w, p.l, p.nf, d="n1", g="INN", s="src", b="VSS")
    cell.add("M2", "nfet_01v8_lvt", p.w, p.l, p.nf, d="n2", g="INP", s="src", b="VSS")
    cell.add("M3", "pfet_01v8_lvt", m.w, m.l, m.nf, d="n1", g="n1", s="VPV", b="VPV")
    cell.add("M4", "pfet_01v8_lvt", m.w, m.l, m.nf, d="n2", g="n1", s="VPV", b="VPV")
    cell.add("M5", "nfet_01v8", t.w, t.l, t.nf, d="src", g="TAIL", s="VSS", b="VSS")
    cell.add("M6", "pfet_01v8_lvt", s.w, s.l, s.nf, d="OUT", g="n2", s="VPV", b="VPV")
    cell.add("M7", "nfet_01v8", k.w, k.l, k.nf, d="OUT", g="TAIL", s="VSS", b="VSS")
    cell.add("CC", "cap_mim_m3_1", sizes.miller_side, sizes.miller_side, c0="n2", c1="OUT")

    # with the tails cut, n2 is pulled up so that M6 stays off
    cell.add("M8", "pfet_01v8_lvt", *LOGIC_P[1:], d="n2", g="EN", s="VPV", b="VPV")
    return cell


def inverter(cell: Cell, name: str, a: str, y: str, n=LOGIC_N, p=LOGIC_P):
    cell.add(f"{name}N", n[0], n[1], n[2], d=y, g=a, s="VSS", b="VSS")
    cell.add(f"{name}P", p[0], p[1], p[2], d=y, g=a, s="VPV", b="VPV")


def nand(cell: Cell, name: str, inputs: list[str], y: str):
    below = "VSS"
    for i, a in enumerate(reversed(inputs)):
        above = y if i == len(inputs) - 1 else f"{name.lower()}_{i}"
        cell.add(f"{name}N{i + 1}", LOGIC_N[0], LOGIC_N[1], LOGIC_N[2], d=above, g=a, s=below, b="VSS")
        below = above
    for i, a in enumerate(inputs):
        cell.add(f"{name}P{i + 1}", LOGIC_P[0], LOGIC_P[1], LOGIC_P[2], d=y, g=a, s="VPV", b="VPV")


def switch(cell: Cell, name: str, a: str, b: str, on: str, off: str, n: MOS, p: MOS):
    cell.add(f"{name}N", "nfet_01v8_lvt", n.w, n.l, n.nf, d=a, g=on, s=b, b="VSS")
    cell.add(f"{name}P", "pfet_01v8_lvt", p.w, p.l, p.nf, d=a, g=off, s=b, b="VPV")


def sample_hold(sizes: Sizes) -> Cell:
    """Buffer, transmission gate and hold capacitor with their phase drivers.

    CLK is delayed through four inverters (ck1 after two, ck2 after four).
    The transmission gate closes on CLK and ck2 together, so it opens first
    at the falling edge and closes last at the rising one. The tails run on
    CLK or ck1 (or always, with PD_EN low), and the buffer output is parked
    at VIN while ck1 is low.
    """
    buf = buffer(sizes)
    cell = Cell("focv_sample_hold", ["VPV", "CLK", "PD_EN", "VIN", "NBIAS", "VSAH", "VSS"])

    # phase drivers
    inverter(cell, "D1", "CLK", "ck0b", n=DELAY_N, p=DELAY_P)
    inverter(cell, "D2", "ck0b", "ck1", n=DELAY_N, p=DELAY_P)
    inverter(cell, "D3", "ck1", "ck1b", n=DELAY_N, p=DELAY_P)
    inverter(cell, "D4", "ck1b", "ck2", n=DELAY_N, p=DELAY_P)
    nand(cell, "GT", ["CLK", "ck2"], "tgb")
    inverter(cell, "GI", "tgb", "tg")
    nand(cell, "GE", ["ck0b", "ck1b", "PD_EN"], "en")
    inverter(cell, "GB", "en", "enb")

    # tail power-down
    switch(cell, "MT", "tailg", "NBIAS", on="en", off="enb", n=MOS(*LOGIC_N[1:]), p=MOS(0.42, 0.35))
    cell.add("MTD", "nfet_01v8", *LOGIC_N[1:], d="tailg", g="enb", s="VSS", b="VSS")

    cell.place("XB", buf, VPV="VPV", INP="VIN", INN="bout", OUT="bout", TAIL="tailg", EN="en", VSS="VSS")

    # output park and transmission gate
    switch(cell, "MK", "bout", "VIN", on="ck1b", off="ck1", n=sizes.park_n, p=sizes.park_p)
    switch(cell, "MG", "bout", "VSAH", on="tg", off="tgb", n=sizes.gate_n, p=sizes.gate_p)
    cell.add("CH", "cap_mim_m3_1", sizes.hold_side, sizes.hold_side, c0="VSAH", c1="VSS")
    return cell
