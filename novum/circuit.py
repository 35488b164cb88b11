"""Cells as lists of kit devices and subcell instances.

A Cell is what the schematic writer, the layout writer and the sizing
equations share. Sizes are in um, as the kit's xschem symbols and Magic
generators take them.
"""

from __future__ import annotations

from dataclasses import dataclass, field

PREFIX = "sky130_fd_pr__"

# terminal names in the kit's SPICE order
TERMINALS = {
    "nfet_01v8": ("d", "g", "s", "b"),
    "nfet_01v8_lvt": ("d", "g", "s", "b"),
    "pfet_01v8": ("d", "g", "s", "b"),
    "pfet_01v8_lvt": ("d", "g", "s", "b"),
    "res_xhigh_po_0p35": ("r0", "r1", "sub"),
    "res_xhigh_po_1p41": ("r0", "r1", "sub"),
    "cap_mim_m3_1": ("c0", "c1"),
}

RESISTOR_WIDTH = {"res_xhigh_po_0p35": 0.35, "res_xhigh_po_1p41": 1.41}


@dataclass
class Device:
    name: str
    model: str
    pins: dict[str, str]
    w: float = 0.0
    l: float = 0.0
    nf: int = 1

    def __post_init__(self):
        if self.model not in TERMINALS:
            raise ValueError(f"{self.name}: unknown device {self.model}")
        if set(self.pins) != set(TERMINALS[self.model]):
            raise ValueError(f"{self.name}: terminals {sorted(self.pins)} do not fit {self.model}")
        if self.model in RESISTOR_WIDTH:
            self.w = RESISTOR_WIDTH[self.model]
        if self.w <= 0 or self.l <= 0 or self.nf < 1:
            raise ValueError(f"{self.name}: size w={self.w} l={self.l} nf={self.nf}")

    @property
    def kind(self) -> str:
        if self.model.startswith(("nfet", "pfet")):
            return self.model[0] + "mos"
        return "res" if self.model.startswith("res") else "cap"

    def spice(self) -> str:
        nets = " ".join(self.pins[t] for t in TERMINALS[self.model])
        if self.kind in ("nmos", "pmos"):
            size = f"L={fmt(self.l)} W={fmt(self.w)} nf={self.nf}"
        elif self.kind == "res":
            size = f"L={fmt(self.l)}"
        else:
            size = f"W={fmt(self.w)} L={fmt(self.l)}"
        return f"X{self.name} {nets} {PREFIX}{self.model} {size}"


@dataclass
class Instance:
    name: str
    cell: "Cell"
    pins: dict[str, str]

    def __post_init__(self):
        if set(self.pins) != set(self.cell.ports):
            raise ValueError(f"{self.name}: pins {sorted(self.pins)} do not fit {self.cell.name}")

    def spice(self) -> str:
        nets = " ".join(self.pins[p] for p in self.cell.ports)
        return f"X{self.name} {nets} {self.cell.name}"


@dataclass
class Cell:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)

    def add(self, name, model, w=0.0, l=0.0, nf=1, **pins) -> Device:
        device = Device(name, model, dict(pins), w, l, nf)
        self.devices.append(device)
        return device

    def place(self, name, cell: "Cell", **pins) -> Instance:
        instance = Instance(name, cell, dict(pins))
        self.instances.append(instance)
        return instance

    def nets(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for item in [*self.devices, *self.instances]:
            seen.update(dict.fromkeys(item.pins.values()))
        return list(seen)

    def subcells(self) -> list["Cell"]:
        """Every cell below this one, deepest first, each once."""
        order: list[Cell] = []
        for instance in self.instances:
            for cell in [*instance.cell.subcells(), instance.cell]:
                if all(cell.name != known.name for known in order):
                    order.append(cell)
        return order

    def flat(self, prefix: str = "", outer: dict[str, str] | None = None) -> list[Device]:
        """Devices of the whole hierarchy, named and wired as in the top cell.

        Inner nets of an instance become INSTANCE_NET, as Magic and signoff name them.
        """
        outer = outer or {}

        def net(name):
            return outer.get(name, prefix + name if name not in self.ports or not prefix else name)

        devices = [Device(prefix + d.name, d.model, {t: net(n) for t, n in d.pins.items()}, d.w, d.l, d.nf)
                   for d in self.devices]
        for instance in self.instances:
            mapping = {port: net(n) for port, n in instance.pins.items()}
            devices += instance.cell.flat(prefix + instance.name + "_", mapping)
        return devices

    def spice(self) -> str:
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [d.spice() for d in self.devices]
        lines += [i.spice() for i in self.instances]
        lines.append(".ends")
        return "\n".join(lines)


def fmt(value: float) -> str:
    return f"{value:.4g}"
