"""Mismatch coefficients of the core devices, from a fixed-seed Monte Carlo of pairs.

The coefficients follow Pelgrom's form for the difference between the two
devices of a pair:

    sigma(dVT)      = avt / sqrt(W L)        V, with W and L in um
    sigma(dbeta)    = abeta / sqrt(W L)      fraction of beta
    rho                                      correlation of dVT and dbeta

dVT is VT(a) - VT(b) and dbeta is (beta(a) - beta(b)) / beta. At equal VGS
the drain currents then differ by dI/I = dbeta - (gm/ID) dVT, and the gate
voltage that balances them (the pair's offset) is dVT - dbeta / (gm/ID).

build/tables/mismatch.json holds, per device, the fitted coefficients, the
kit's nominal threshold coefficient and the figures of every size behind the
fit:

    {"format": "novum-mismatch-1", "section": "tt_mm", "temp": 27.0,
     "command": "...", "vds": 0.6, "gm_id": [18.0, 5.0],
     "devices": {"nfet_01v8_lvt": {
         "avt": V um, "abeta": um, "rho": -, "nominal_avt": V um,
         "sizes": [{"w": um, "l": um, "samples": n, "seed": s,
                    "sigma_vt": V, "sigma_beta": -, "mean_vt": V, "mean_beta": -,
                    "rho": -, "vgs": [V, V], "gm_id": [S/A, S/A]}, ...]}, ...}}
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from novum.kits import kit

FORMAT = "novum-mismatch-1"


class MismatchError(ValueError):
    pass


@dataclass(frozen=True)
class PairSize:
    w: float
    l: float
    samples: int
    seed: int
    sigma_vt: float
    sigma_beta: float
    mean_vt: float
    mean_beta: float
    rho: float

    @property
    def area(self) -> float:
        return self.w * self.l


@dataclass(frozen=True)
class Coefficients:
    device: str
    avt: float
    abeta: float
    rho: float
    nominal_avt: float
    sizes: tuple[PairSize, ...]

    @property
    def ratio(self) -> float:
        """Measured over the kit's nominal threshold coefficient."""
        return self.avt / self.nominal_avt

    def sigma_vt(self, w: float, l: float) -> float:
        return self.avt / math.sqrt(area(w, l))

    def sigma_beta(self, w: float, l: float) -> float:
        return self.abeta / math.sqrt(area(w, l))

    def sigma_offset(self, w: float, l: float, gm_id: float) -> float:
        """Sigma of the gate voltage that balances a pair at the given gm/ID, in V."""
        if not gm_id > 0:
            raise MismatchError(f"gm/ID must be positive, got {gm_id}")
        share = self.abeta / gm_id
        variance = self.avt ** 2 + share ** 2 - 2 * self.rho * self.avt * share
        return math.sqrt(max(variance, 0.0) / area(w, l))


def area(w: float, l: float) -> float:
    if not (w > 0 and l > 0 and math.isfinite(w * l)):
        raise MismatchError(f"device size w={w} l={l}")
    return w * l


# fit

def fit(sizes: list[PairSize]) -> tuple[float, float, float]:
    """avt, abeta and rho pooled over the sizes, each size weighted by its degrees of freedom.

    With sigma = A / sqrt(WL) every size estimates A^2 as sigma^2 WL, with a
    relative scatter that depends only on its sample count.
    """
    if not sizes:
        raise MismatchError("no pair sizes to fit")
    for size in sizes:
        if size.samples < 2:
            raise MismatchError(f"W {size.w} L {size.l}: {size.samples} samples, at least 2 needed")
    weights = [size.samples - 1 for size in sizes]
    total = sum(weights)
    vt2 = sum(n * s.sigma_vt ** 2 * s.area for n, s in zip(weights, sizes)) / total
    beta2 = sum(n * s.sigma_beta ** 2 * s.area for n, s in zip(weights, sizes)) / total
    covariance = sum(n * s.rho * s.sigma_vt * s.sigma_beta * s.area for n, s in zip(weights, sizes)) / total
    avt, abeta = math.sqrt(vt2), math.sqrt(beta2)
    rho = covariance / (avt * abeta) if avt * abeta > 0 else 0.0
    return avt, abeta, rho


# file

def number(record: dict, key: str, where: str, positive: bool = False) -> float:
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{where}: {key} is missing or not a finite number: {value!r}")
    if positive and value <= 0:
        raise MismatchError(f"{where}: {key} must be positive, got {value}")
    return float(value)


def integer(record: dict, key: str, where: str) -> int:
    value = record.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise MismatchError(f"{where}: {key} is missing or not an integer: {value!r}")
    return value


def correlation(record: dict, where: str) -> float:
    value = number(record, "rho", where)
    if abs(value) > 1:
        raise MismatchError(f"{where}: rho {value} outside -1 to 1")
    return value


def read_size(record, where: str) -> PairSize:
    if not isinstance(record, dict):
        raise MismatchError(f"{where}: not a table")
    size = PairSize(
        w=number(record, "w", where, True), l=number(record, "l", where, True),
        samples=integer(record, "samples", where), seed=integer(record, "seed", where),
        sigma_vt=number(record, "sigma_vt", where, True), sigma_beta=number(record, "sigma_beta", where, True),
        mean_vt=number(record, "mean_vt", where), mean_beta=number(record, "mean_beta", where),
        rho=correlation(record, where))
    if size.samples < 2:
        raise MismatchError(f"{where}: {size.samples} samples, at least 2 needed")
    return size


def read_device(name: str, record) -> Coefficients:
    if not isinstance(record, dict):
        raise MismatchError(f"{name}: not a table")
    sizes = record.get("sizes")
    if not isinstance(sizes, list) or not sizes:
        raise MismatchError(f"{name}: no pair sizes")
    return Coefficients(
        device=name, avt=number(record, "avt", name, True), abeta=number(record, "abeta", name, True),
        rho=correlation(record, name), nominal_avt=number(record, "nominal_avt", name, True),
        sizes=tuple(read_size(size, f"{name} size {index}") for index, size in enumerate(sizes)))


def load(path: Path | str, devices=kit.MOSFETS) -> dict[str, Coefficients]:
    """Coefficients of every named device; a missing or garbled entry raises MismatchError."""
    path = Path(path)
    try:
        content = json.loads(path.read_text())
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MismatchError(f"{path} is not JSON: {error}") from error
    if not isinstance(content, dict) or content.get("format") != FORMAT:
        raise MismatchError(f"{path}: not a {FORMAT} file")
    records = content.get("devices")
    if not isinstance(records, dict):
        raise MismatchError(f"{path}: no devices")
    missing = [name for name in devices if name not in records]
    if missing:
        raise MismatchError(f"{path}: no coefficients for {', '.join(missing)}")
    try:
        return {name: read_device(name, records[name]) for name in devices}
    except MismatchError as error:
        raise MismatchError(f"{path}: {error}") from None
