"""Lookup in the gm/ID tables that novum.tables writes.

Values are interpolated multilinearly in log L, log W, VGS and VDS, W being
the width of one finger. A quantity that is positive over the cell is
interpolated in its logarithm, which follows the exponential weak-inversion
current between VGS steps far better than a straight line. A point outside
any axis is refused. The errors of the interpolation between lengths and
between widths are given in novum.tables.
"""

from __future__ import annotations

import bisect
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

QUANTITIES = ("ID", "GM", "GDS", "CGG", "VTH", "GMB")
AXES = ("L", "W", "VGS", "VDS")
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
    L: np.ndarray
    W: np.ndarray
    VGS: np.ndarray
    VDS: np.ndarray
    data: dict[str, np.ndarray]

    def value(self, expression: str, L: float, W: float, VGS: float, VDS: float) -> float:
        """A quantity or a ratio of two (GM/ID, GDS/ID, GMB/GM), or one per width (ID/W, CGG/W).

        W is the width of one finger in um, and a per-width figure is per um of it.
        """
        parts = [part.strip().upper() for part in expression.split("/")]
        if len(parts) > 2 or parts[0] not in QUANTITIES or (
                len(parts) == 2 and parts[1] not in (*QUANTITIES, "W")):
            raise TableError(f"unknown table expression {expression}")
        brackets = [bracket("L", self.L, L, logarithmic=True), bracket("W", self.W, W, logarithmic=True),
                    bracket("VGS", self.VGS, VGS), bracket("VDS", self.VDS, VDS)]
        cell = tuple(slice(b[0][0], b[-1][0] + 1) for b in brackets)
        values = self.data[parts[0]][cell]
        if len(parts) == 2:
            values = values / (self.W[cell[1]][:, None, None] if parts[1] == "W" else self.data[parts[1]][cell])
        factors = np.einsum("i,j,k,l->ijkl", *[[w for _, w in b] for b in brackets])
        if np.all(values > 0):
            return float(np.exp(np.sum(factors * np.log(values))))
        return float(np.sum(factors * values))

    def sizing(self, gm_id: float, L: float, W: float, VDS: float) -> tuple[float, float]:
        """VGS and ID/W (A/um) at a given gm/ID.

        The search runs on the stretch of VGS, ending at the top of the table,
        over which gm/ID falls steadily, so a leakage bump at low VGS is never
        taken for an operating point.
        """
        curve = np.array([self.value("GM/ID", L, W, vgs, VDS) for vgs in self.VGS])
        start = len(curve) - 1
        while start > 0 and curve[start - 1] > curve[start]:
            start -= 1
        branch, gates = curve[start:], self.VGS[start:]
        if len(branch) < 2 or not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"gm/ID {gm_id} outside {branch[-1]:.4g} to {branch[0]:.4g} "
                             f"in {self.path} at L {L}, W {W}, VDS {VDS}")

        # bisect on the forward interpolation, so that value() at the result
        # gives back the gm/ID asked for
        step = int(np.clip(np.searchsorted(-branch, -gm_id), 1, len(branch) - 1))
        low, high = gates[step - 1], gates[step]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.value("GM/ID", L, W, middle, VDS) > gm_id:
                low = middle
            else:
                high = middle
        vgs = float(0.5 * (low + high))
        return vgs, self.value("ID/W", L, W, vgs, VDS)


def bracket(name: str, axis: np.ndarray, x: float, logarithmic: bool = False):
    """Indices and weights of the two grid points around x; raises outside the axis."""
    first, last = float(axis[0]), float(axis[-1])
    span = 1e-9 * max(1.0, abs(first), abs(last))
    if not first - span <= x <= last + span:
        raise TableError(f"{name} = {x} outside the table ({first:g} to {last:g})")
    if len(axis) == 1:
        return [(0, 1.0)]
    x = min(max(x, first), last)
    index = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    low, high = float(axis[index]), float(axis[index + 1])
    if logarithmic:
        low, high, x = math.log(low), math.log(high), math.log(x)
    fraction = min(max((x - low) / (high - low), 0.0), 1.0)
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

    missing = [k for k in (*QUANTITIES, *AXES, "temp", *METADATA) if k not in content]
    if missing:
        raise TableError(f"{path}: missing keys {missing}")
    axes = [np.asarray(content[k], dtype=float) for k in AXES]
    for name, values in zip(AXES, axes):
        if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise TableError(f"{path}: axis {name} is not a rising list")
    for name, values in zip(AXES[:2], axes[:2]):
        if values[0] <= 0:
            raise TableError(f"{path}: axis {name} must be positive")
    shape = tuple(len(a) for a in axes)
    data = {}
    for key in QUANTITIES:
        values = np.asarray(content[key], dtype=float)
        if values.shape != shape or not np.all(np.isfinite(values)):
            raise TableError(f"{path}: {key} has shape {values.shape}, expected {shape} finite values")
        data[key] = values
    temp = float(content["temp"])
    if not math.isfinite(temp):
        raise TableError(f"{path}: temperature {temp} is not valid")
    return Table(path, *(str(content[k]) for k in METADATA), temp, *axes, data)
