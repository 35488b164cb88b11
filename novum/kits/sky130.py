"""SKY130: model library, devices and their limits, resistor and MIM terms, xschem and Magic set-up.

Known weaknesses of the models, noted once:

* `.lib sf` in the combined library shifts the NMOS fast and the PMOS slow,
  and `.lib fs` the reverse, contrary to the library's header comment. The
  corner names here follow the library's sections.
* pfet_01v8_lvt has no model bin below L = 0.35 um.
* pfet_01v8 gm/ID falls with VGS and then rises again, by up to 10 % at
  L = 0.15 um and up to 4 % at longer L in the ss, sf and fs tables. In deep
  weak inversion it exceeds 1/(n UT) from n = 1 + gmb/gm by up to 8 %, where
  the NMOS models stay 2 % to 6 % below that limit.
* ngspice drops the temperature coefficients of the res_xhigh_po body,
  because the body is a behavioural resistor whose value is an expression.
  The heads keep theirs, which moves a unit by less than 0.1 % between
  -20 and 70 C. A simulated unit is therefore almost flat over temperature,
  while the models intend about -0.25 %/K for the body. Equations that need
  the temperature behaviour call resistance() with coefficients, and
  comparisons with ngspice call it without.
"""

from __future__ import annotations

import math
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from novum import equations, spice
from novum.spice import Scope, SpiceError

NAME = "sky130"
FOLDER = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
PREFIX = "sky130_fd_pr__"

# model sections and the resistor and capacitor levels of the parameter files
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MISMATCH_SUFFIX = "_mm"
LEVELS = ("nom", "high", "low")

# devices
NMOS = "nfet_01v8"
NMOS_LVT = "nfet_01v8_lvt"
PMOS = "pfet_01v8"
PMOS_LVT = "pfet_01v8_lvt"
RESISTOR = "res_xhigh_po"
RESISTOR_NARROW = "res_xhigh_po_0p35"
RESISTOR_WIDE = "res_xhigh_po_1p41"
CAPACITOR = "cap_mim_m3_1"

MOSFETS = (NMOS, PMOS, NMOS_LVT, PMOS_LVT)

# terminal names in SPICE order
TERMINALS = {
    NMOS: ("d", "g", "s", "b"),
    NMOS_LVT: ("d", "g", "s", "b"),
    PMOS: ("d", "g", "s", "b"),
    PMOS_LVT: ("d", "g", "s", "b"),
    RESISTOR_NARROW: ("r0", "r1", "sub"),
    RESISTOR_WIDE: ("r0", "r1", "sub"),
    CAPACITOR: ("c0", "c1"),
}
KINDS = {NMOS: "nmos", NMOS_LVT: "nmos", PMOS: "pmos", PMOS_LVT: "pmos",
         RESISTOR_NARROW: "res", RESISTOR_WIDE: "res", CAPACITOR: "cap"}
RESISTOR_WIDTH = {RESISTOR_NARROW: 0.35, RESISTOR_WIDE: 1.41}

# smallest model length in um; pfet_01v8_lvt has no bin below 0.35 um
MODEL_LENGTH = {NMOS: 0.15, PMOS: 0.15, NMOS_LVT: 0.15, PMOS_LVT: 0.35}

# generator limits in um, beyond which it clamps the size without a word. A resistor at
# the generator's own 0.5 um minimum fails poly.1a in Magic's rules, so 0.55 um is the floor.
FINGER_WIDTH = 0.42
LENGTH = {NMOS: 0.15, NMOS_LVT: 0.15, PMOS: 0.15, PMOS_LVT: 0.35,
          RESISTOR_NARROW: 0.55, RESISTOR_WIDE: 0.55}
MIM_SIDE = (2.0, 30.0)

MAGICRC = f"$PDK_ROOT/{FOLDER}/libs.tech/magic/{FOLDER}.magicrc"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

# ngspice's default gmin in S, which its BSIM4 code places across every source and drain junction
GMIN = 1e-12


class KitError(SpiceError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def library() -> Path:
    path = pdk_root() / FOLDER / LIBRARY
    if not path.is_file():
        raise KitError(f"model library not found: {path}")
    return path


def model_file(name: str) -> Path:
    path = library().parent / "continuous" / name
    if not path.is_file():
        raise KitError(f"kit file not found: {path}")
    return path


def model_lines(process: str, res: str = "nom", cap: str = "nom", mismatch: bool = False) -> list[str]:
    """Deck lines that load the models of one corner, with device mismatch when asked."""
    if process not in PROCESSES:
        raise KitError(f"unknown process {process}, expected one of {PROCESSES}")
    lines = [f".lib {library()} {process}{MISMATCH_SUFFIX if mismatch else ''}"]

    # resistor and capacitor corners override the nominal ones of the process section
    for kind, level in (("res", res), ("cap", cap)):
        if level not in LEVELS:
            raise KitError(f"unknown {kind} level {level}, expected one of {LEVELS}")
        if level != "nom":
            lines.append(f".include {model_file(f'parameters_{kind}_{level}.spice')}")
    return lines


def model_name(device: str) -> str:
    return PREFIX + device


def is_kit_model(name: str) -> bool:
    return name.lower().startswith(PREFIX)


def device_probe(instance: str, device: str) -> str:
    """ngspice vector prefix of the transistor inside a device instance."""
    return f"@m.{instance}.m{PREFIX}{device}"


# source and drain terms that the MOS symbols of the kit's xschem library write
DIFFUSION = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'",
    "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
    "nrd": "'0.29 / W'",
    "nrs": "'0.29 / W'",
    "sa": "0",
    "sb": "0",
    "sd": "0",
}


def diffusion(side: str, w: float, nf: int = 1) -> tuple[float, float]:
    """Area in um2 and perimeter in um that the symbol writes for the source (s) or drain (d)."""
    if side not in ("s", "d") or w <= 0 or nf < 1:
        raise KitError(f"diffusion of side {side} at W {w} nf {nf}")
    values = Scope({"w": repr(w), "nf": str(nf)})
    return values.evaluate(DIFFUSION[f"a{side}"]), values.evaluate(DIFFUSION[f"p{side}"])


def mos_instance(name: str, nets: list[str], device: str, w: float, l: float, nf: int = 1) -> str:
    """A MOS instance line as xschem netlists the kit symbol, nets in TERMINALS order."""
    if device not in MOSFETS or len(nets) != len(TERMINALS[device]):
        raise KitError(f"{name}: not a MOS device with four nets: {device} {nets}")
    terms = " ".join(f"{key}={value}" for key, value in DIFFUSION.items())
    return f"{name} {' '.join(nets)} {model_name(device)} L={l:g} W={w:g} nf={nf} {terms} mult=1 m=1"


def ngspice(deck: str, folder: Path, stem: str) -> str:
    return spice.run(deck, folder, stem, SPICEINIT)


# mismatch

# threshold matching constants of the core devices, from the SkyWater sky130 model library,
# global parameters, section "Matching constants", in V um. One device varies by the constant
# over sqrt(W L), so a pair differs by sqrt(2) times that.
MISMATCH_VTH0 = {NMOS: 3.356e-3, NMOS_LVT: 5.456e-3, PMOS: 5.856e-3, PMOS_LVT: 1.089e-2}

# the _mm sections set MC_MM_SWITCH = 1, which adds an AGAUSS term to each instance's delvto
MISMATCH_SECTIONS = {process: f"{process}_mm" for process in PROCESSES}
MISMATCH_SWITCH = "mc_mm_switch"


def mismatch_lines(process: str, seed: int) -> list[str]:
    """Deck lines that load one corner with per-instance mismatch drawn from a fixed seed.

    The seed goes into the deck as .option seed, because rndseed in .spiceinit
    does not fix the AGAUSS draws of the model parameters.
    """
    if process not in MISMATCH_SECTIONS:
        raise KitError(f"no mismatch section for process {process}")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise KitError(f"seed must be a positive integer, got {seed!r}")
    section = MISMATCH_SECTIONS[process]
    switch = spice.library_params(library(), section).get(MISMATCH_SWITCH)
    if switch is None or spice.value(switch) != 1:
        raise KitError(f"section {section} of {library()} does not switch mismatch on")
    return [f".lib {library()} {section}", f".option seed={seed}"]


def nominal_avt(device: str) -> float:
    """The kit's threshold coefficient of a pair, sigma(dVT) sqrt(W L), in V um.

    The models of the core devices vary only the threshold, so the kit has no
    current-factor coefficient. nfet_01v8 scales its term with the width and
    length factors of its corner shift, so a small device varies more than
    the constant says.
    """
    if device not in MISMATCH_VTH0:
        raise KitError(f"not a core MOS device: {device}")
    return MISMATCH_VTH0[device] * 2 ** 0.5


def check_mismatch_constants() -> None:
    """MISMATCH_VTH0 against the values that the kit's model files give."""
    values = spice.global_params(model_file("models_global.spice"))
    misses = []
    for device, constant in MISMATCH_VTH0.items():
        name = f"sw_mm_vth0_{model_name(device)}"
        found = Scope(values).value(name) if name in values else None
        if found is None or abs(found / constant - 1) > 1e-9:
            misses.append(f"{name} is {found}, expected {constant}")
    if misses:
        raise KitError("matching constants differ from the kit: " + "; ".join(misses))


# xschem

def xschem_library() -> Path:
    folder = pdk_root() / FOLDER / "libs.tech" / "xschem"
    if not folder.is_dir():
        raise KitError(f"no xschem library in {folder}")
    return folder


def symbol(model: str) -> str:
    return f"sky130_fd_pr/{model}.sym"


def symbol_values(kind: str, w: str, l: str, nf: int) -> dict:
    """Properties of a device symbol besides its name and model."""
    if kind in ("nmos", "pmos"):
        return {"W": w, "L": l, "nf": nf, "mult": 1}
    if kind == "res":
        return {"L": l, "mult": 1}
    return {"W": w, "L": l, "MF": 1}


# Magic

def generator(model: str) -> str:
    return f"sky130::{PREFIX}{model}"


# GDS layers (layer, datatype), as in the kit's KLayout layer table
GDS_LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Magic writes a label as text on the label datatype of its conductor
GDS_LABELS = {
    "poly": (66, 5),
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

# from the contact up, each layer joined to the next; tap and poly reach li1 through licon1
GDS_STACK = ("licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")


# kit parameters

@lru_cache(maxsize=None)
def corner_params(root: str, corner: str, process: str) -> dict[str, str]:
    if corner not in LEVELS:
        raise KitError(f"unknown resistor or capacitor corner {corner}, expected one of {LEVELS}")
    values = dict(spice.library_params(library(), process))
    for name in ("models_global.spice", f"parameters_fet_{process}.spice",
                 f"parameters_res_{corner}.spice", f"parameters_cap_{corner}.spice"):
        values.update(spice.global_params(model_file(name)))
    return values


def scope(corner: str, process: str, local: dict[str, str]) -> Scope:
    return Scope(local, corner_params(str(pdk_root()), corner, process))


def subcircuit(file: str, name: str) -> spice.Subcircuit:
    return spice.subcircuit(model_file(file), name)


# MOS junctions

@dataclass
class Junction:
    """Source or drain junction terms of one model bin, SI units as in the model card."""

    model: str
    area: float
    sidewall: float
    gate_edge: float
    emission: float
    exponent: float
    tnom: float
    edge_width: float
    perimeter_mode: int

    def saturation(self, area_um2: float, perimeter_um: float, nf: int = 1) -> float:
        """Saturation current at tnom of a diffusion of the given area and perimeter.

        With permod 1 the perimeter includes the edge under the gate, which
        the model takes out and counts with its own density.
        """
        edge = self.edge_width * nf
        sidewall = perimeter_um * 1e-6 - (edge if self.perimeter_mode == 1 else 0.0)
        return area_um2 * 1e-12 * self.area + max(sidewall, 0.0) * self.sidewall + edge * self.gate_edge


# BSIM4 defaults of the source junction terms, and the names of the drain ones
JUNCTION_DEFAULTS = {"jss": 1e-4, "jsws": 0.0, "jswgs": 0.0, "njs": 1.0, "xtis": 3.0}
DRAIN_TERMS = {"jss": "jsd", "jsws": "jswd", "jswgs": "jswgd", "njs": "njd", "xtis": "xtid"}


@lru_cache(maxsize=None)
def fet_models(root: str, device: str) -> spice.Subcircuit:
    return subcircuit("models_fet.spice", model_name(device))


def model_bin(device: str, l: float, w: float) -> tuple[str, dict[str, str]]:
    """Model card of the bin that holds a finger of w by l um."""
    if device not in MOSFETS:
        raise KitError(f"not a MOS device: {device}")
    found = []
    for name, card in fet_models(str(pdk_root()), device).models.items():
        try:
            lmin, lmax, wmin, wmax = (spice.value(card[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax"))
        except (KeyError, ValueError):
            continue
        if lmin - 1e-6 <= l < lmax - 1e-6 and wmin - 1e-6 <= w < wmax - 1e-6:
            found.append((name, card))
    if len(found) != 1:
        raise KitError(f"{len(found)} model bins of {device} hold L {l} W {w}")
    return found[0]


def junction(device: str, l: float, w: float, process: str = "tt", side: str = "s") -> Junction:
    """Junction terms of the source (s) or drain (d) of a finger of w by l um."""
    if side not in ("s", "d"):
        raise KitError(f"junction side {side}")
    name, card = model_bin(device, l, w)
    values = Scope(card, corner_params(str(pdk_root()), "nom", process))

    def term(key: str, default: float) -> float:
        return values.value(key) if key in card else default

    # the drain terms fall back on the source ones, dwj on dwc
    source = {key: term(key, default) for key, default in JUNCTION_DEFAULTS.items()}
    if side == "d":
        source = {key: term(DRAIN_TERMS[key], value) for key, value in source.items()}
    width_offset = term("dwj", term("dwc", 0.0))
    return Junction(name, source["jss"], source["jsws"], source["jswgs"], source["njs"], source["xtis"],
                    term("tnom", 27.0), w * 1e-6 - 2 * width_offset, int(term("permod", 1)))


# res_xhigh_po

@dataclass
class Resistor:
    width: float
    length: float
    corner: str
    sheet: float
    head_factor: float
    leff: float
    weff: float
    effective_width: float
    rhead: float
    rbody: float
    parts: list[tuple[str, float, float, float, float]]

    def value(self, temp: float | None = None) -> float:
        if temp is None:
            return sum(part[1] for part in self.parts)
        return equations.resistance_at([part[1:] for part in self.parts], temp)


def resistor(width: float, length: float, corner: str = "nom", process: str = "tt") -> Resistor:
    """Terms of one res_xhigh_po unit from the kit subcircuit, at zero bias."""
    if width <= 0 or length <= 0:
        raise KitError(f"resistor size w={width} l={length}")
    name = model_name(RESISTOR)
    cell = subcircuit("models_resistors.spice", name)
    local = dict(cell.params, w=repr(width), l=repr(length), mult="1")
    values = scope(corner, process, local)

    # series chain r0 to r1
    parts = []
    node = "r0"
    chain = [e for e in cell.elements if e[0].startswith("r")]
    while node != "r1":
        step = [e for e in chain if node in e[1][:2]]
        if len(step) != 1:
            raise KitError(f"{name}: resistors are not a series chain at node {node}")
        element, nodes, params = step[0]
        chain.remove(step[0])
        node = nodes[1] if nodes[0] == node else nodes[0]
        model = cell.models.get(nodes[2]) if len(nodes) > 2 else None
        if model is None or "r" not in params:
            raise KitError(f"{name}: element {element} lacks a model or a value")
        model_values = Scope(model, values.layers[0], values.layers[1])
        parts.append((element, values.evaluate(params["r"]),
                      model_values.value("tc1") if "tc1" in model else 0.0,
                      model_values.value("tc2") if "tc2" in model else 0.0,
                      model_values.value("tnom") if "tnom" in model else 27.0))
    if chain:
        raise KitError(f"{name}: resistors outside the r0 to r1 chain")

    sheet = values.value(f"sw_{name}_rs")
    leff = values.value("leff")
    rbody0 = values.value("rbody0")
    result = Resistor(width, length, corner, sheet, values.value("sw_poly_head_res"), leff,
                      values.value("weff"), sheet * leff / rbody0, values.value("rhead"),
                      values.value("rbody"), parts)
    if min(result.leff, result.effective_width, result.value()) <= 0:
        raise KitError(f"{name}: non-positive terms at w={width} l={length}")
    return result


def resistance(width: float, length: float, corner: str = "nom", temp: float = 27.0,
               coefficients: bool = True, process: str = "tt") -> float:
    """Zero-bias resistance in ohm. Without coefficients it is the value at the model's tnom."""
    unit = resistor(width, length, corner, process)
    return unit.value(temp if coefficients else None)


def resistor_mismatch(process: str = "tt") -> float:
    """Mismatch coefficient of the res_xhigh_po body in um, its relative sigma times sqrt(w l)."""
    values = scope("nom", process, {})
    return values.value(f"sw_mm_{model_name(RESISTOR)}") * values.value("mismatch_factor")


def unit_length(target: float, width: float, temp: float | None = None) -> float:
    """Length in um of a nominal unit of the given resistance in ohm.

    The unit is linear in its length, so two evaluations fix it.
    """
    short, long = 10.0, 20.0
    low = resistor(width, short).value(temp)
    high = resistor(width, long).value(temp)
    length = short + (target - low) * (long - short) / (high - low)
    if length <= 0:
        raise KitError(f"no {RESISTOR} unit of width {width} has {target} ohm")
    return length


# cap_mim_m3_1

def mim_capacitance(width: float, length: float, corner: str = "nom") -> float:
    """Capacitance in F of a w x l um MIM capacitor."""
    if width <= 0 or length <= 0:
        raise KitError(f"capacitor size w={width} l={length}")
    name = model_name(CAPACITOR)
    cell = subcircuit("models_capacitors.spice", name)
    values = scope(corner, "tt", dict(cell.params, w=repr(width), l=repr(length), mult="1"))
    total = 0.0
    for element, _, params in cell.elements:
        if element.startswith("c"):
            if "c" not in params:
                raise KitError(f"{name}: element {element} has no value")
            total += values.evaluate(params["c"])
    if total <= 0:
        raise KitError(f"{name}: no capacitance at w={width} l={length}")
    return total


def mim_terms(corner: str = "nom") -> tuple[float, float]:
    """Density in F/um2 and width term in um."""
    values = scope(corner, "tt", {})
    return values.value("sw_cap_mim_ca"), values.value("sw_cap_mim_dw") * 1e6


# read-back

# the short unit puts the heads at about 5 % of its value, so a lost head shows
READBACK = (
    (RESISTOR_NARROW, 0.35, 70.0),
    (RESISTOR_WIDE, 1.41, 20.0),
    (RESISTOR_WIDE, 1.41, 2.0),
    (CAPACITOR, 20.0, 20.0),
)


def readback(folder: Path, temp: float = 27.0, level: str = "nom") -> list[tuple[str, float, float]]:
    """Computed against simulated values of the read-back devices at tt, with res and cap at level."""
    lines = [f"* kit read-back of {RESISTOR} and {CAPACITOR} at tt, {temp} C, res and cap {level}",
             *model_lines("tt", level, level), f".temp {temp}"]
    control = ["op"]
    rows = []
    for index, (model, width, length) in enumerate(READBACK):
        if model.startswith("res"):
            lines += [f"v{index} n{index} 0 0.1", f"x{index} n{index} 0 0 {PREFIX}{model} l={length}"]
            control.append(f"let value{index} = -0.1/v{index}#branch")
            rows.append((f"{model} {width}x{length}", resistance(width, length, level, coefficients=False)))
        else:
            lines += [f"x{index} n{index} 0 {PREFIX}{model} w={width} l={length}", f"v{index} n{index} 0 0"]
            control.append(f"let value{index} = @c.x{index}.c1[capacitance]")
            rows.append((f"{model} {width}x{length}", mim_capacitance(width, length, level)))
    control += [f"print value{index}" for index in range(len(READBACK))]
    deck = "\n".join(lines + [".control", *control, "quit 0", ".endc", ".end", ""])
    output = ngspice(deck, folder, f"kit_readback_{level}")
    return [(name, computed, spice.printed(output, f"value{index}"))
            for index, (name, computed) in enumerate(rows)]


def check_readback(rows: list[tuple[str, float, float]], tolerance: float = 0.01) -> None:
    if not rows:
        raise KitError("no read-back values")
    misses = [f"{name}: computed {computed:.6g}, simulated {simulated:.6g}"
              for name, computed, simulated in rows
              if not simulated > 0 or abs(computed / simulated - 1) > tolerance]
    if misses:
        raise KitError("kit read-back off by more than "
                       f"{tolerance:.0%}: " + "; ".join(misses))
