"""Lookup in the gm/ID tables that novum.tables writes.

Values are interpolated multilinearly in log L, log W, VGS and VDS, W being
the width of one finger. A quantity that is positive over the cell is
interpolated in its logarithm, which follows the exponential weak-inversion
current between VGS steps far better than a straight line. A point outside
any axis is refused.
"""

from __future__ import annotations

import bisect
import math
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from novum.kits import kit

QUANTITIES = ("ID", "GM", "GDS", "CGG", "VTH", "GMB")
AXES = ("L", "W", "VGS", "VDS")
METADATA = ("device", "process")

UNITS = {"ID": "A", "GM": "S", "GDS": "S", "CGG": "F", "VTH": "V", "GMB": "S",
         "L": "um", "W": "um", "VGS": "V", "VDS": "V", "VSB": "V", "temp": "C"}

# the temperature is written as :g writes it, so every table has exactly one name
NAME = re.compile(r"(?P<device>.+)_(?P<process>[^_]+)_(?P<temp>-?[0-9]+(?:\.[0-9]+)?)C")


class TableError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    device: str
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

    def at_width(self, width: float) -> dict[str, np.ndarray]:
        """The arrays of one table finger width as a pygmid-style lookup holds them.

        Each quantity is over (L, VGS, VDS, VSB), VSB being the one point 0 V, W is the
        finger width, and the threshold is VT.
        """
        matches = np.flatnonzero(np.isclose(self.W, width, rtol=0, atol=1e-9))
        if len(matches) != 1:
            raise TableError(f"{self.path} has no finger width {width:g} um (W {self.W.tolist()})")
        index = int(matches[0])
        arrays = {"L": self.L.copy(), "VGS": self.VGS.copy(), "VDS": self.VDS.copy(), "VSB": np.zeros(1),
                  "W": np.array(self.W[index])}
        for key in QUANTITIES:
            arrays["VT" if key == "VTH" else key] = self.data[key][:, index, :, :, None].copy()
        return arrays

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


def table_stem(device: str, process: str, temp: float) -> str:
    """File stem of the table of a device at a process corner and temperature, such as nfet_01v8_ss_-20C."""
    if device not in kit.MODEL_LENGTH:
        raise TableError(f"no tables of {device}; the devices are {', '.join(kit.MODEL_LENGTH)}")
    if process not in kit.PROCESSES:
        raise TableError(f"unknown process {process}, expected one of {', '.join(kit.PROCESSES)}")
    stem = f"{device}_{process}_{float(temp) + 0.0:g}C"
    if not NAME.fullmatch(stem):
        raise TableError(f"temperature {temp} C cannot be written in a table name")
    return stem


def parse_stem(stem: str) -> tuple[str, str, float]:
    """Device, process and temperature of a table stem; a stem other than the one table_stem writes fails."""
    match = NAME.fullmatch(stem)
    try:
        if not match:
            raise TableError("no DEVICE_PROCESS_TEMPC pattern")
        device, process, temp = match.group("device"), match.group("process"), float(match.group("temp"))
        if table_stem(device, process, temp) != stem:
            raise TableError(f"the temperature is written {table_stem(device, process, temp)}")
    except TableError as error:
        raise TableError(f"{stem!r} is not a table name DEVICE_PROCESS_TEMPC such as nfet_01v8_ss_-20C: "
                         f"{error}") from None
    return device, process, temp


def find(folder: Path | str, device: str, process: str, temp: float) -> Table:
    """The table of a device at a process corner and temperature in folder; fails if it is missing or holds another."""
    folder = Path(folder)
    path = folder / f"{table_stem(device, process, temp)}.npz"
    if not path.is_file():
        found = []
        for other in sorted(folder.glob(f"{device}_*.npz")):
            try:
                found.append(parse_stem(other.stem))
            except TableError:
                pass
        temps = sorted(t for d, p, t in found if (d, p) == (device, process))
        if temps:
            there = f"the {process} tables of {device} there are at {', '.join(f'{t:g}' for t in temps)} C"
        else:
            there = f"there is no {process} table of {device} there"
        raise TableError(f"no table of {device} at {process}, {temp:g} C: {path} not found; {there}")
    table = load(path)
    if (table.device, table.process, table.temp) != (device, process, float(temp)):
        raise TableError(f"{path} holds {table.device} at {table.process}, {table.temp:g} C, "
                         f"expected {device} at {process}, {temp:g} C")
    return table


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
    if "axes" in content and tuple(str(a) for a in np.atleast_1d(content["axes"])) != AXES:
        raise TableError(f"{path}: arrays over {content['axes']}, expected {AXES}")
    temp = float(content["temp"])
    if not math.isfinite(temp):
        raise TableError(f"{path}: temperature {temp} is not valid")
    return Table(path, *(str(content[k]) for k in METADATA), temp, *axes, data)
