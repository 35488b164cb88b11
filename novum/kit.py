"""SKY130 model library, resistor and MIM terms read from the kit, and ngspice runs."""

from __future__ import annotations

import ast
import math
import os
import re
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
RESISTOR = "sky130_fd_pr__res_xhigh_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
CORNERS = ("nom", "high", "low")
PREFIX = "sky130_fd_pr__"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def library() -> Path:
    path = pdk_root() / KIT / LIBRARY
    if not path.is_file():
        raise KitError(f"model library not found: {path}")
    return path


def model_file(name: str) -> Path:
    path = library().parent / "continuous" / name
    if not path.is_file():
        raise KitError(f"kit file not found: {path}")
    return path


# spice reading

def statements(path: Path) -> list[str]:
    """Logical lines of a SPICE file, continuations joined, comments removed."""
    lines: list[str] = []
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise KitError(f"{path}: continuation without a statement")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def assignments(text: str) -> dict[str, str]:
    """Split 'a = {x} b = 2' into names and expression text, outside brackets."""
    marks = []
    depth = 0
    for match in re.finditer(r"[{}()]|(\w+)\s*=(?!=)", text):
        token = match.group(0)
        if token in "{(":
            depth += 1
        elif token in "})":
            depth -= 1
        elif depth == 0:
            marks.append(match)
    values = {}
    for index, match in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise KitError(f"empty value for {match.group(1)} in: {text}")
        values[match.group(1).lower()] = value
    return values


def lead(text: str) -> list[str]:
    """Tokens before the first assignment of a statement."""
    match = re.search(r"\w+\s*=(?!=)", text)
    return (text[:match.start()] if match else text).split()


def global_params(path: Path) -> dict[str, str]:
    values = {}
    for line in statements(path):
        if line.lower().startswith(".param"):
            values.update(assignments(line[6:]))
    return values


def library_params(section: str) -> dict[str, str]:
    """The .param lines of one .lib section of the model library."""
    values = {}
    inside = False
    for line in statements(library()):
        words = line.lower().split()
        if words[:2] == [".lib", section]:
            inside = True
        elif words[:1] == [".endl"] and inside:
            return values
        elif inside and words[0] == ".param":
            values.update(assignments(line[6:]))
    raise KitError(f"section {section} not found in {library()}")


@dataclass
class Subcircuit:
    name: str
    params: dict[str, str]
    elements: list[tuple[str, list[str], dict[str, str]]]
    models: dict[str, dict[str, str]]


def subcircuit(path: Path, name: str) -> Subcircuit:
    found = None
    for line in statements(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            found = Subcircuit(name, {}, [], {})
            found.params.update(assignments(line))
        elif found is None:
            continue
        elif head == ".ends":
            return found
        elif head == ".param":
            found.params.update(assignments(line[6:]))
        elif head == ".model":
            found.models[words[1].lower()] = assignments(line)
        elif not head.startswith("."):
            found.elements.append((head, [w.lower() for w in lead(line)[1:]], assignments(line)))
    raise KitError(f"subcircuit {name} not found or not closed in {path}")


# expression evaluation

FUNCTIONS = {
    "max": max, "min": min, "log": math.log, "sqrt": math.sqrt, "exp": math.exp,
    "abs": abs, "tanh": math.tanh, "floor": math.floor,
    "gauss": lambda mean, *spread: mean, "agauss": lambda mean, *spread: mean,
}
OPERATORS = {
    ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}


class Scope:
    """Named expressions resolved on demand, local names first."""

    def __init__(self, *layers: dict[str, str]):
        self.layers = layers
        self.cache: dict[str, float] = {}
        self.pending: set[str] = set()

    def value(self, name: str) -> float:
        name = name.lower()
        if name in self.cache:
            return self.cache[name]
        if name in self.pending:
            raise KitError(f"parameter {name} refers to itself")
        for layer in self.layers:
            if name in layer:
                self.pending.add(name)
                result = self.evaluate(layer[name])
                self.pending.discard(name)
                self.cache[name] = result
                return result
        raise KitError(f"parameter {name} is not defined in the kit files read")

    def evaluate(self, text: str) -> float:
        source = text.replace("{", "(").replace("}", ")").replace("'", " ").replace("^", "**")
        try:
            tree = ast.parse(source.strip().lower(), mode="eval")
        except SyntaxError as error:
            raise KitError(f"cannot parse kit expression: {text}") from error
        try:
            result = float(self.node(tree.body))
        except (ArithmeticError, ValueError, TypeError) as error:
            raise KitError(f"cannot evaluate kit expression: {text}: {error}") from error
        if not math.isfinite(result):
            raise KitError(f"kit expression is not finite: {text}")
        return result

    def node(self, node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return node.value
        if isinstance(node, ast.Name):
            return self.value(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self.node(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left), self.node(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            # node voltages are taken at zero bias, every terminal at one potential
            if node.func.id == "v":
                return 0.0
            if node.func.id in FUNCTIONS:
                return FUNCTIONS[node.func.id](*(self.node(a) for a in node.args))
        raise KitError(f"unsupported kit expression: {ast.unparse(node)}")


@lru_cache(maxsize=None)
def corner_params(root: str, corner: str, process: str) -> dict[str, str]:
    if corner not in CORNERS:
        raise KitError(f"unknown resistor or capacitor corner {corner}, expected one of {CORNERS}")
    values = dict(library_params(process))
    for name in ("models_global.spice", f"parameters_fet_{process}.spice",
                 f"parameters_res_{corner}.spice", f"parameters_cap_{corner}.spice"):
        values.update(global_params(model_file(name)))
    return values


def scope(corner: str, process: str, local: dict[str, str]) -> Scope:
    return Scope(local, corner_params(str(pdk_root()), corner, process))


# res_xhigh_po
#
# ngspice drops the temperature coefficients of the res_xhigh_po body, because
# the body is a behavioural resistor whose value is an expression. The heads
# keep theirs, which moves a unit by less than 0.1 % between -20 and 70 C. A
# simulated unit is therefore almost flat over temperature, while the models
# intend about -0.25 %/K for the body. Equations that need the temperature
# behaviour call resistance() with coefficients, and comparisons with ngspice
# call it without.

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
        return sum(r * (1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2)
                   for _, r, tc1, tc2, tnom in self.parts)


def resistor(width: float, length: float, corner: str = "nom", process: str = "tt") -> Resistor:
    """Terms of one res_xhigh_po unit from the kit subcircuit, at zero bias."""
    if width <= 0 or length <= 0:
        raise KitError(f"resistor size w={width} l={length}")
    cell = subcircuit(model_file("models_resistors.spice"), RESISTOR)
    local = dict(cell.params, w=repr(width), l=repr(length), mult="1")
    values = scope(corner, process, local)

    # series chain r0 to r1
    parts = []
    node = "r0"
    chain = [e for e in cell.elements if e[0].startswith("r")]
    while node != "r1":
        step = [e for e in chain if node in e[1][:2]]
        if len(step) != 1:
            raise KitError(f"{RESISTOR}: resistors are not a series chain at node {node}")
        name, nodes, params = step[0]
        chain.remove(step[0])
        node = nodes[1] if nodes[0] == node else nodes[0]
        model = cell.models.get(nodes[2]) if len(nodes) > 2 else None
        if model is None or "r" not in params:
            raise KitError(f"{RESISTOR}: element {name} lacks a model or a value")
        model_values = Scope(model, values.layers[0], values.layers[1])
        parts.append((name, values.evaluate(params["r"]),
                      model_values.value("tc1") if "tc1" in model else 0.0,
                      model_values.value("tc2") if "tc2" in model else 0.0,
                      model_values.value("tnom") if "tnom" in model else 27.0))
    if chain:
        raise KitError(f"{RESISTOR}: resistors outside the r0 to r1 chain")

    sheet = values.value("sw_sky130_fd_pr__res_xhigh_po_rs")
    leff = values.value("leff")
    rbody0 = values.value("rbody0")
    result = Resistor(width, length, corner, sheet, values.value("sw_poly_head_res"), leff,
                      values.value("weff"), sheet * leff / rbody0, values.value("rhead"),
                      values.value("rbody"), parts)
    if min(result.leff, result.effective_width, result.value()) <= 0:
        raise KitError(f"{RESISTOR}: non-positive terms at w={width} l={length}")
    return result


def resistance(width: float, length: float, corner: str = "nom", temp: float = 27.0,
               coefficients: bool = True, process: str = "tt") -> float:
    """Zero-bias resistance in ohm. Without coefficients it is the value at the model's tnom."""
    unit = resistor(width, length, corner, process)
    return unit.value(temp if coefficients else None)


def unit_length(target: float, width: float, temp: float | None = None) -> float:
    """Length in um of a nominal unit of the given resistance in ohm.

    The unit is linear in its length, so two evaluations fix it.
    """
    short, long = 10.0, 20.0
    low = resistor(width, short).value(temp)
    high = resistor(width, long).value(temp)
    length = short + (target - low) * (long - short) / (high - low)
    if length <= 0:
        raise KitError(f"no res_xhigh_po unit of width {width} has {target} ohm")
    return length


# cap_mim_m3_1

def mim_capacitance(width: float, length: float, corner: str = "nom") -> float:
    """Capacitance in F of a w x l um MIM capacitor."""
    if width <= 0 or length <= 0:
        raise KitError(f"capacitor size w={width} l={length}")
    cell = subcircuit(model_file("models_capacitors.spice"), CAPACITOR)
    values = scope(corner, "tt", dict(cell.params, w=repr(width), l=repr(length), mult="1"))
    total = 0.0
    for name, _, params in cell.elements:
        if name.startswith("c"):
            if "c" not in params:
                raise KitError(f"{CAPACITOR}: element {name} has no value")
            total += values.evaluate(params["c"])
    if total <= 0:
        raise KitError(f"{CAPACITOR}: no capacitance at w={width} l={length}")
    return total


def mim_terms(corner: str = "nom") -> tuple[float, float]:
    """Density in F/um2 and width term in um."""
    values = scope(corner, "tt", {})
    return values.value("sw_cap_mim_ca"), values.value("sw_cap_mim_dw") * 1e6


# ngspice

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""


def ngspice(deck: str, folder: Path, stem: str) -> str:
    """Run one deck in batch mode with one thread; return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{stem}.spice").write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", f"{stem}.spice"], cwd=folder, capture_output=True,
                             text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise KitError(f"cannot run ngspice: {error}") from error
    output = run.stdout + run.stderr
    (folder / f"{stem}.out").write_text(output)
    problems = [line for line in output.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "could not find" in line]
    if run.returncode != 0 or problems:
        raise KitError(f"ngspice failed on {folder / stem}.spice: {' | '.join(problems[:3])}")
    return output


def printed(output: str, name: str) -> float:
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise KitError(f"ngspice printed no value for {name}")
    return float(match.group(1))


# read-back

READBACK = (
    ("res_xhigh_po_0p35", 0.35, 70.0),
    ("res_xhigh_po_1p41", 1.41, 20.0),
    ("cap_mim_m3_1", 20.0, 20.0),
)


def readback(folder: Path, temp: float = 27.0) -> list[tuple[str, float, float]]:
    """Computed against simulated values of the read-back devices at tt."""
    lines = [f"* kit read-back of res_xhigh_po and cap_mim_m3_1 at tt, {temp} C",
             f".lib {library()} tt", f".temp {temp}"]
    control = ["op"]
    rows = []
    for index, (model, width, length) in enumerate(READBACK):
        if model.startswith("res"):
            lines += [f"v{index} n{index} 0 0.1", f"x{index} n{index} 0 0 {PREFIX}{model} l={length}"]
            control.append(f"let value{index} = -0.1/v{index}#branch")
            rows.append((f"{model} {width}x{length}", resistance(width, length, coefficients=False)))
        else:
            lines += [f"x{index} n{index} 0 {PREFIX}{model} w={width} l={length}", f"v{index} n{index} 0 0"]
            control.append(f"let value{index} = @c.x{index}.c1[capacitance]")
            rows.append((f"{model} {width}x{length}", mim_capacitance(width, length)))
    control += [f"print value{index}" for index in range(len(READBACK))]
    deck = "\n".join(lines + [".control", *control, "quit 0", ".endc", ".end", ""])
    output = ngspice(deck, folder, "kit_readback")
    return [(name, computed, printed(output, f"value{index}"))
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
