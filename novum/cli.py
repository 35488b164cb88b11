"""Command line: python3 -m novum views | sizes | phases."""

from __future__ import annotations

import argparse
import json
import shutil
import sys
from dataclasses import asdict
from pathlib import Path

from novum import benches, blocks, phases, sizing
from novum.layout import write_tcl
from novum.schematic import write_cell

COMMAND = "python3 -m novum views"
DIRECTIONS = {
    "focv_bias": {"VPV": "inout", "NBIAS": "out", "VSS": "inout"},
    "focv_buffer": {"VPV": "inout", "INP": "in", "INN": "in", "OUT": "out", "TAIL": "in", "EN": "in",
                    "VSS": "inout"},
    "focv_sample_hold": {"VPV": "inout", "CLK": "in", "PD_EN": "in", "VIN": "in", "NBIAS": "in",
                         "VSAH": "out", "VSS": "inout"},
}
# nets that testbenches and layout faults probe, labelled in the top cell
PROBES = {"focv_sample_hold": ("bout",)}


def cells(sizes: blocks.Sizes) -> list:
    return [blocks.bias(sizes), blocks.sample_hold(sizes)]


def views(pv: Path, out: Path, tables: Path) -> dict:
    result = sizing.size(pv, tables=tables)
    schematics, layouts = out / "xschem", out / "magic"
    schematics.mkdir(parents=True, exist_ok=True)
    layouts.mkdir(parents=True, exist_ok=True)
    for top in cells(result.sizes):
        for cell in [*top.subcells(), top]:
            write_cell(cell, schematics, DIRECTIONS[cell.name])
        write_tcl(top, layouts / f"{top.name}.tcl", COMMAND, PROBES.get(top.name, ()))
    benches.sample(schematics)
    shutil.copyfile(sizing.ROOT / "xschem" / "xschemrc", schematics / "xschemrc")
    report = {"sizes": asdict(result.sizes), "figures": result.figures}
    (out / "sizes.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return report


def print_phases(sizes: blocks.Sizes):
    """Least margin of each step of the phase order at every corner, PD_EN high."""
    print("| corner | TG open to park and tails cut (ns) | tails on to park off (ns) | park off to TG closed (ns) |")
    print("|---|---|---|---|")
    for where in sizing.corners():
        run = phases.run(sizes, where, sizing.ROOT / "build" / "phases" / where.name)
        steps = [*run.margins["hold"], *run.margins["sample"]]
        print(f"| {where.name} | " + " | ".join(f"{m.seconds * 1e9:.1f}" for m in steps) + " |")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="novum")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("views", "sizes", "phases"):
        command = commands.add_parser(name)
        command.add_argument("--pv", type=Path, default=sizing.ROOT / "pv" / "asi.toml")
        command.add_argument("--tables", type=Path, default=sizing.TABLES)
        if name == "views":
            command.add_argument("--out", type=Path, default=sizing.ROOT / "build" / "views")
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            views(args.pv, args.out, args.tables)
        elif args.command == "phases":
            print_phases(sizing.size(args.pv, tables=args.tables).sizes)
        else:
            result = sizing.size(args.pv, tables=args.tables)
            json.dump({"sizes": asdict(result.sizes), "figures": result.figures}, sys.stdout, indent=1)
            print()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"novum: {error}", file=sys.stderr)
        return 1
    return 0
