"""Magic Tcl for a Cell: the kit's generated devices in two rows, routed over a shared channel."""

from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

from novum.circuit import Cell, Device, fmt
from novum.kits import kit

SUBSTRATE = "VSS"

# wider fingers are split, keeping W and L, so that one device does not set a row's height
FINGER_MAX = 5.0
COMMAND = "python3 -m novum layout"


def outline(device: Device) -> tuple[float, float]:
    """Rough width and height in um of a generated device with its wiring, to choose rows."""
    if device.kind in ("nmos", "pmos"):
        return device.nf * (device.l + 0.5) + 1.5, device.w / device.nf + 2.0
    if device.kind == "res":
        return device.w + 1.2, device.l + 5.5
    return device.w + 3.0, device.l + 3.0


def fold(device: Device) -> Device:
    if device.kind not in ("nmos", "pmos"):
        return device
    split = math.ceil(device.w / device.nf / FINGER_MAX - 1e-9)
    return replace(device, nf=device.nf * split)


def check_sizes(devices: list[Device]) -> None:
    for device in devices:
        if device.kind == "cap":
            low, high = kit.MIM_SIDE
            if not (low <= device.w <= high and low <= device.l <= high):
                raise ValueError(f"{device.name}: MIM sides {device.w} x {device.l} um outside {low} to {high} um")
            continue
        floor = kit.LENGTH[device.model]
        if device.l < floor - 1e-9:
            raise ValueError(f"{device.name}: l={device.l} um is below the {device.model} minimum of {floor} um")
        if device.kind in ("nmos", "pmos") and device.w / device.nf < kit.FINGER_WIDTH - 1e-9:
            raise ValueError(f"{device.name}: fingers of {device.w / device.nf:.3g} um are below {kit.FINGER_WIDTH} um")


def check_bodies(devices: list[Device]) -> None:
    for device in devices:
        if device.kind == "nmos" and device.pins["b"] != SUBSTRATE:
            raise ValueError(f"{device.name}: NMOS body on {device.pins['b']}, not the substrate net {SUBSTRATE}")
        if device.kind == "res" and device.pins["sub"] != SUBSTRATE:
            raise ValueError(f"{device.name}: resistor substrate on {device.pins['sub']}, not {SUBSTRATE}")


def rows(devices: list[Device]) -> dict[str, str]:
    """PMOS above the channel, NMOS below, each resistor and capacitor where the block stays smaller."""
    row = {}
    width = {"top": 0.0, "bottom": 0.0}
    height = {"top": 0.0, "bottom": 0.0}

    def put(device, side):
        row[device.name] = side
        across, up = outline(device)
        width[side] += across
        height[side] = max(height[side], up)

    for device in devices:
        if device.kind in ("nmos", "pmos"):
            put(device, "top" if device.kind == "pmos" else "bottom")

    def area(device, side):
        across, up = outline(device)
        other = "bottom" if side == "top" else "top"
        return (max(width[side] + across, width[other]) * (max(height[side], up) + height[other]), side)

    others = [device for device in devices if device.kind in ("res", "cap")]
    for device in sorted(others, key=lambda device: -outline(device)[1]):
        put(device, min(area(device, "bottom"), area(device, "top"))[1])
    return row


def tcl_word(text: str) -> str:
    if not text or any(c in text for c in " \t\n{}[]$\\;\"#"):
        raise ValueError(f"name {text!r} cannot be written as a Tcl word")
    return text


def check_pair(cell: Cell, devices: list[Device], pair: tuple[str, ...]) -> None:
    if len(pair) != 2 or pair[0] == pair[1]:
        raise ValueError(f"{cell.name}: a guarded pair names two devices, not {list(pair)}")
    found = {device.name: device for device in devices}
    for name in pair:
        if name not in found:
            raise ValueError(f"{cell.name}: pair device {name} is not in the cell")
    first, second = (found[name] for name in pair)
    if first.model != second.model:
        raise ValueError(f"{cell.name}: pair {first.name} is {first.model} and {second.name} is {second.model}")
    if first.kind != "nmos":
        raise ValueError(f"{cell.name}: pair {first.name} and {second.name} are {first.kind}, "
                         f"but the guard ring is a p+ tap ring for an NMOS pair")
    if (first.w, first.l, first.nf) != (second.w, second.l, second.nf):
        raise ValueError(f"{cell.name}: pair {first.name} and {second.name} differ in size")


def write_tcl(cell: Cell, path, command: str = COMMAND, probes: tuple[str, ...] = (),
              pair: tuple[str, ...] | None = None) -> Path:
    """Write the Magic script that builds build/gds/CELL.gds from the kit's generators.

    pair names two matched NMOS devices that are placed side by side inside their own
    p+ guard ring tied to VSS.
    """
    devices = cell.flat()
    if not devices:
        raise ValueError(f"{cell.name}: no devices to lay out")
    if SUBSTRATE not in cell.ports:
        raise ValueError(f"{cell.name}: no {SUBSTRATE} port for the substrate ring")
    check_bodies(devices)
    check_sizes(devices)
    if pair is not None:
        check_pair(cell, devices, tuple(pair))
        second = next(device for device in devices if device.name == pair[1])
        devices.remove(second)
        devices.insert(next(k for k, device in enumerate(devices) if device.name == pair[0]) + 1, second)
    devices = [fold(device) for device in devices]
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell.name}: device names repeat after flattening")
    for word in [cell.name, *cell.ports, *probes, *names, *(n for d in devices for n in d.pins.values())]:
        tcl_word(word)

    nets = set(cell.ports) | {net for device in devices for net in device.pins.values()}
    for probe in probes:
        if probe not in nets:
            raise ValueError(f"{cell.name}: probe {probe} is not a net of the cell")
    row = rows(devices)

    lines = [
        f"# Generated by {command}; do not edit. Run with:",
        f"#   magic -dnull -noconsole -rcfile {kit.MAGICRC} magic/{cell.name}.tcl",
        "",
        "# w is the width of one finger",
        "set values {",
    ]
    for device in devices:
        if device.kind in ("nmos", "pmos"):
            size = f"w {fmt(device.w / device.nf)} l {fmt(device.l)} nf {device.nf}"
        else:
            size = f"w {fmt(device.w)} l {fmt(device.l)}"
        lines.append(f"    {device.name} {{{size}}}")
    lines += ["}", "", "source magic/novum.tcl", f"novum::begin {cell.name} {{{' '.join(cell.ports)}}}", ""]

    for device in devices:
        pins = " ".join(f"{terminal} {net}" for terminal, net in device.pins.items())
        place = row[device.name]
        lines.append(f"magic::gencell {kit.generator(device.model)} {device.name} "
                     f"{{*}}[dict get $values {device.name}] {{*}}[novum::style {device.kind} {place}]")
        lines.append(f"novum::device {device.name} {device.kind} {place} {{{pins}}}")
    lines.append("")
    if pair is not None:
        lines.append(f"novum::guard {pair[0]} {pair[1]} {SUBSTRATE}")
    lines += [
        "novum::route",
        f"novum::ring {SUBSTRATE}",
        f"novum::ports {{{' '.join(cell.ports)}}} {{{' '.join(probes)}}}",
        "novum::write",
        "quit -noprompt",
        "",
    ]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def write_spice(cell: Cell, path) -> Path:
    """The cell and every subcell below it, as the layout is compared against."""
    text = "\n\n".join(c.spice() for c in [*cell.subcells(), cell])
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell.name}\n{text}\n.end\n")
    return path
