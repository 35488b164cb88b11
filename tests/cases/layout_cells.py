"""Small cells for the layout writer, each one of the shapes a real block has."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from novum.circuit import Cell  # noqa: E402
from novum.layout import write_spice, write_tcl  # noqa: E402

COMMAND = "python3 tests/cases/layout_cells.py"


def inverter() -> Cell:
    cell = Cell("layout_inv", ["A", "Y", "VPV", "VSS"])
    cell.add("MN", "nfet_01v8", w=1, l=0.15, d="Y", g="A", s="VSS", b="VSS")
    cell.add("MP", "pfet_01v8_lvt", w=2, l=1, d="Y", g="A", s="VPV", b="VPV")
    return cell


def inverter_chain() -> Cell:
    cell = Cell("layout_inv_chain", ["IN", "OUT", "VPV", "VSS"])
    nets = ["IN", "N1", "N2", "OUT"]
    for k in range(3):
        cell.add(f"MN{k}", "nfet_01v8", w=1, l=0.15, d=nets[k + 1], g=nets[k], s="VSS", b="VSS")
        cell.add(f"MP{k}", "pfet_01v8_lvt", w=2, l=1, d=nets[k + 1], g=nets[k], s="VPV", b="VPV")
    return cell


def diff_pair() -> Cell:
    cell = Cell("layout_diff_pair", ["INP", "INN", "OUT", "BIAS", "VPV", "VSS"])
    cell.add("M1", "nfet_01v8_lvt", w=4, l=2, d="X", g="INP", s="TAIL", b="VSS")
    cell.add("M2", "nfet_01v8_lvt", w=4, l=2, d="OUT", g="INN", s="TAIL", b="VSS")
    cell.add("M3", "pfet_01v8_lvt", w=2, l=4, d="X", g="X", s="VPV", b="VPV")
    cell.add("M4", "pfet_01v8_lvt", w=2, l=4, d="OUT", g="X", s="VPV", b="VPV")
    cell.add("M5", "nfet_01v8", w=4, l=2, nf=2, d="TAIL", g="BIAS", s="VSS", b="VSS")
    return cell


def guarded_pair() -> Cell:
    cell = Cell("layout_guarded_pair", ["INP", "INN", "OUT", "BIAS", "VPV", "VSS"])
    cell.add("M5", "nfet_01v8", w=4, l=2, nf=2, d="TAIL", g="BIAS", s="VSS", b="VSS")
    cell.add("M1", "nfet_01v8_lvt", w=4, l=2, d="X", g="INP", s="TAIL", b="VSS")
    cell.add("M3", "pfet_01v8_lvt", w=2, l=4, d="X", g="X", s="VPV", b="VPV")
    cell.add("M4", "pfet_01v8_lvt", w=2, l=4, d="Y", g="X", s="VPV", b="VPV")
    cell.add("M2", "nfet_01v8_lvt", w=4, l=2, d="Y", g="INN", s="TAIL", b="VSS")
    cell.add("M6", "pfet_01v8_lvt", w=2, l=1, d="OUT", g="Y", s="VPV", b="VPV")
    cell.add("M7", "nfet_01v8", w=1, l=1, d="OUT", g="BIAS", s="VSS", b="VSS")
    return cell


def transmission_gate() -> Cell:
    cell = Cell("layout_tgate", ["A", "B", "CLK", "VPV", "VSS"])
    cell.add("MN", "nfet_01v8_lvt", w=2, l=0.15, d="A", g="CLK", s="B", b="VSS")
    cell.add("MP", "pfet_01v8_lvt", w=2, l=0.35, d="A", g="CLKB", s="B", b="VPV")
    cell.add("MNI", "nfet_01v8", w=1, l=0.15, d="CLKB", g="CLK", s="VSS", b="VSS")
    cell.add("MPI", "pfet_01v8_lvt", w=2, l=1, d="CLKB", g="CLK", s="VPV", b="VPV")
    return cell


def resistors() -> Cell:
    cell = Cell("layout_res", ["A", "B", "C", "D", "VSS"])
    cell.add("R1", "res_xhigh_po_0p35", l=20, r0="A", r1="M", sub="VSS")
    cell.add("R2", "res_xhigh_po_0p35", l=20, r0="M", r1="B", sub="VSS")
    cell.add("R3", "res_xhigh_po_1p41", l=10, r0="C", r1="D", sub="VSS")
    return cell


def capacitors() -> Cell:
    cell = Cell("layout_cap", ["A", "B", "VSS"])
    cell.add("C1", "cap_mim_m3_1", w=20, l=20, c0="A", c1="VSS")
    cell.add("C2", "cap_mim_m3_1", w=10, l=10, c0="B", c1="VSS")
    return cell


def hierarchy() -> Cell:
    inner = inverter()
    cell = Cell("layout_hier", ["IN", "OUT", "VPV", "VSS"])
    cell.place("X1", inner, A="IN", Y="MID", VPV="VPV", VSS="VSS")
    cell.place("X2", inner, A="MID", Y="OUT", VPV="VPV", VSS="VSS")
    cell.add("MK", "nfet_01v8_lvt", w=3, l=1, nf=3, d="OUT", g="MID", s="VSS", b="VSS")
    return cell


CELLS = [inverter_chain, diff_pair, guarded_pair, transmission_gate, resistors, capacitors, hierarchy]
PAIRS = {"layout_guarded_pair": ("M1", "M2")}


def main(folder: str) -> None:
    for build in CELLS:
        cell = build()
        write_tcl(cell, Path(folder) / f"{cell.name}.tcl", command=COMMAND, pair=PAIRS.get(cell.name))
        write_spice(cell, Path(folder) / f"{cell.name}.spice")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout_cases")
