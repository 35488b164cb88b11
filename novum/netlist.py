"""xschem netlists of the schematics, and their comparison with the cells they were drawn from."""

from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from novum.circuit import Cell
from novum.kits import kit
from novum.spice import Netlist, parse_netlist, statements, value

# messages of xschem that mean a part of the schematic was dropped
XSCHEM_FAULTS = re.compile(r"not found|IS MISSING|missing fields|ignoring|\berror\b|cannot|can't|unable", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def missing_subcircuits(netlist: Netlist) -> list[str]:
    """Subcircuits that are called but not defined, kit devices aside."""
    defined = {name.lower() for name in netlist.subcircuits}
    missing = []
    for circuit in [netlist.top, *netlist.subcircuits.values()]:
        for element in circuit.elements.values():
            model = element.model.lower()
            if element.name.lower().startswith("x") and not kit.is_kit_model(model) and model not in defined:
                missing.append(f"{circuit.name or 'deck'}: {element.name} calls undefined {element.model}")
    return missing


def netlist_differences(cell: Cell, text: str, tolerance: float = 1e-6) -> list[str]:
    """Differences between a netlist and Cell.spice() of cell and its subcells; empty if they agree."""
    actual = parse_netlist(text)
    expected = parse_netlist("\n".join(c.spice() for c in [*cell.subcells(), cell]))
    problems = missing_subcircuits(actual)
    for name, want in expected.subcircuits.items():
        have = actual.subcircuits.get(name)
        if have is None:
            problems.append(f"{name}: subcircuit missing")
            continue
        if have.ports != want.ports:
            problems.append(f"{name}: ports {have.ports}, expected {want.ports}")
        for extra in sorted(set(have.elements) - set(want.elements)):
            problems.append(f"{name}: unexpected {extra}")
        for element_name, element in want.elements.items():
            found = have.elements.get(element_name)
            where = f"{name}/{element_name}"
            if found is None:
                problems.append(f"{where}: missing")
                continue
            if found.model != element.model:
                problems.append(f"{where}: model {found.model}, expected {element.model}")
            if found.nets != element.nets:
                problems.append(f"{where}: nets {found.nets}, expected {element.nets}")
            for key, wanted in element.parameters.items():
                if key not in found.parameters:
                    problems.append(f"{where}: no {key}")
                elif not math.isclose(value(found.parameters[key]), value(wanted), rel_tol=tolerance):
                    problems.append(f"{where}: {key}={found.parameters[key]}, expected {wanted}")
            for key in ("m", "mult", "MF"):
                if key in found.parameters and key not in element.parameters and value(found.parameters[key]) != 1:
                    problems.append(f"{where}: {key}={found.parameters[key]}, expected 1")
    return problems


def xschem_command(schematic: Path, folder: Path, rcfile: Path, subcircuit: bool) -> list[str]:
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem is not installed")
    # undo_type memory keeps parallel runs from sharing undo files on disk
    setup = f"set undo_type memory; set top_is_subckt {int(subcircuit)}"
    return [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "-o", str(folder),
            "-N", f"{schematic.stem}.spice", "--tcl", setup, str(schematic)]


def netlist(schematic, folder, rcfile=None, subcircuit: bool | None = None) -> Path:
    """Netlist one schematic with xschem into folder/NAME.spice, with its log in folder/NAME.log.

    A cell is written as a .subckt in its symbol's port order, and a testbench (tb_*) as a deck.
    """
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    rcfile = Path(rcfile).resolve() if rcfile else schematic.parent / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc {rcfile}")
    try:
        kit.xschem_library()
    except kit.KitError as error:
        raise NetlistError(str(error)) from error
    if subcircuit is None:
        subcircuit = not schematic.stem.startswith("tb_")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{schematic.stem}.spice"
    log = folder / f"{schematic.stem}.log"
    output.unlink(missing_ok=True)

    # xschem exits 1 without a netlist where HOME has no .xschem folder
    home = Path(os.environ.get("HOME") or folder.resolve())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = {**os.environ, "HOME": str(home)}

    command = xschem_command(schematic, folder.resolve(), rcfile, subcircuit)
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                env=environment, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise NetlistError(f"{schematic.name}: xschem did not finish") from error
    log.write_text(shlex.join(command) + "\n" + result.stdout + result.stderr + f"exit {result.returncode}\n")

    try:
        if result.returncode != 0:
            raise NetlistError(f"xschem exited {result.returncode}")
        faults = [line for line in (result.stdout + result.stderr).splitlines() if XSCHEM_FAULTS.search(line)]
        if faults:
            raise NetlistError(faults[0].strip())
        if not output.is_file():
            raise NetlistError("xschem wrote no netlist")
        text = output.read_text()
        if "IS MISSING" in text:
            raise NetlistError("a symbol is missing")
        try:
            parsed = parse_netlist(text)
        except ValueError as error:
            raise NetlistError(str(error)) from error
        missing = missing_subcircuits(parsed)
        if missing:
            raise NetlistError(missing[0])
        if subcircuit and schematic.stem not in parsed.subcircuits:
            raise NetlistError(f"no .subckt {schematic.stem}")
        if not subcircuit and statements(text)[-1].lower() != ".end":
            raise NetlistError("deck does not end with .end")
    except NetlistError as error:
        output.unlink(missing_ok=True)
        raise NetlistError(f"{schematic.name}: {error} (log in {log})") from error
    return output


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m novum.netlist", description="netlist schematics with xschem")
    parser.add_argument("schematics", nargs="+", type=Path)
    parser.add_argument("-o", "--output", type=Path, default=Path("build/netlist"))
    parser.add_argument("--rcfile", type=Path)
    options = parser.parse_args(arguments)
    for schematic in options.schematics:
        try:
            print(netlist(schematic, options.output, options.rcfile))
        except NetlistError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
