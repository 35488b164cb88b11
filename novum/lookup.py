"""Lookup in the gm/ID tables that novum.tables writes.

Values are interpolated multilinearly in log L, VGS and VDS. A quantity that
is positive over the cell is interpolated in its logarithm, which follows the
exponential weak-inversion current between VGS steps far better than a
straight line. Between table lengths the threshold shift with L is not
followed, so ID of nfet_01v8_lvt at tt was 6.6 % low at L = 0.7 um and 7.2 %
low at L = 0.3 um against ngspice. Sizes are best chosen at table lengths.
"""

from __future__ import annotations

import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

QUANTITIES = ("ID", "GM", "GDS", "CGG", "VTH", "GMB")
AXES = ("L", "VGS", "VDS")
METADATA = ("device", "corner", "process")


class TableError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    device: str
    corner: str
    process: str
    temp: float
    W: float
    L: np.ndarray
    VGS: np.ndarray
    VDS: np.ndarray
    data: dict[str, np.ndarray]

    def grid(self, expression: str) -> np.ndarray:
        """A quantity or a ratio of two (GM/ID, GDS/ID, GMB/GM), or one per width (ID/W, CGG/W)."""
        parts = [part.strip().upper() for part in expression.split("/")]
        if len(parts) > 2 or any(p not in QUANTITIES for p in parts[:1]) or (
                len(parts) == 2 and parts[1] not in (*QUANTITIES, "W")):
            raise TableError(f"unknown table expression {expression}")
        value = self.data[parts[0]]
        if len(parts) == 2:
            value = value / (self.W if parts[1] == "W" else self.data[parts[1]])
        return value

    def value(self, expression: str, L: float, VGS: float, VDS: float) -> float:
        grid = self.grid(expression)
        weights = [bracket("L", self.L, L, logarithmic=True),
                   bracket("VGS", self.VGS, VGS), bracket("VDS", self.VDS, VDS)]
        corners = [(i, j, k, wi * wj * wk) for i, wi in weights[0] for j, wj in weights[1]
                   for k, wk in weights[2]]
        values = np.array([grid[i, j, k] for i, j, k, _ in corners])
        factors = np.array([w for *_, w in corners])
        if np.all(values > 0):
            return float(np.exp(np.dot(factors, np.log(values))))
        return float(np.dot(factors, values))

    def sizing(self, gm_id: float, L: float, VDS: float) -> tuple[float, float]:
        """VGS and ID/W (A/um) at a given gm/ID.

        The search runs on the stretch of VGS, ending at the top of the table,
        over which gm/ID falls steadily, so a leakage bump at low VGS is never
        taken for an operating point.
        """
        curve = np.array([self.value("GM/ID", L, vgs, VDS) for vgs in self.VGS])
        start = len(curve) - 1
        while start > 0 and curve[start - 1] > curve[start]:
            start -= 1
        branch, gates = curve[start:], self.VGS[start:]
        if len(branch) < 2 or not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"gm/ID {gm_id} outside {branch[-1]:.4g} to {branch[0]:.4g} "
                             f"in {self.path} at L {L}, VDS {VDS}")

        # bisect on the forward interpolation, so that value() at the result
        # gives back the gm/ID asked for
        step = int(np.clip(np.searchsorted(-branch, -gm_id), 1, len(branch) - 1))
        low, high = gates[step - 1], gates[step]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.value("GM/ID", L, middle, VDS) > gm_id:
                low = middle
            else:
                high = middle
        vgs = float(0.5 * (low + high))
        return vgs, self.value("ID/W", L, vgs, VDS)


def bracket(name: str, axis: np.ndarray, x: float, logarithmic: bool = False):
    """Indices and weights of the two grid points around x; raises outside the axis."""
    span = 1e-9 * max(1.0, float(np.abs(axis).max()))
    if not axis[0] - span <= x <= axis[-1] + span:
        raise TableError(f"{name} = {x} outside the table ({axis[0]:g} to {axis[-1]:g})")
    if len(axis) == 1:
        return [(0, 1.0)]
    if logarithmic:
        axis, x = np.log(axis), math.log(min(max(x, axis[0]), axis[-1]))
    index = int(np.clip(np.searchsorted(axis, x, side="right") - 1, 0, len(axis) - 2))
    fraction = float(np.clip((x - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
    return [(index, 1.0 - fraction), (index + 1, fraction)]


def load(path: Path | str) -> Table:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table not found: {path}")
    try:
        with np.load(path, allow_pickle=False) as archive:
            content = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"cannot read table {path}: {error}") from error

    missing = [k for k in (*QUANTITIES, *AXES, "W", "temp", *METADATA) if k not in content]
    if missing:
        raise TableError(f"{path}: missing keys {missing}")
    axes = [np.asarray(content[k], dtype=float) for k in AXES]
    for name, values in zip(AXES, axes):
        if values.ndim != 1 or not len(values) or np.any(np.diff(values) <= 0):
            raise TableError(f"{path}: axis {name} is not a rising list")
    if axes[0][0] <= 0:
        raise TableError(f"{path}: lengths must be positive")
    shape = tuple(len(a) for a in axes)
    data = {}
    for key in QUANTITIES:
        values = np.asarray(content[key], dtype=float)
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {key} has shape {values.shape}, expected {shape} finite values")
        data[key] = values
    width, temp = float(content["W"]), float(content["temp"])
    if not width > 0 or not math.isfinite(temp):
        raise TableError(f"{path}: width {width} or temperature {temp} is not valid")
    return Table(path, *(str(content[k]) for k in METADATA), temp, width, *axes, data)
