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
fit (abeta and sigma_beta are fractions, so abeta is in um):

    {"format": "novum-mismatch-1", "section": "tt_mm", "temp": 27.0,
     "command": "...", "vds": 0.6, "gm_id": [18.0, 5.0],
     "devices": {"nfet_01v8_lvt": {
         "avt": V um, "abeta": um, "rho": -, "nominal_avt": V um,
         "sizes": [{"w": um, "l": um, "samples": n, "seed": s,
                    "sigma_vt": V, "sigma_beta": -, "mean_vt": V, "mean_beta": -,
                    "rho": -, "vgs": [V, V], "gm_id": [S/A, S/A]}, ...]}, ...}}
"""

from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from novum import config
from novum.config import ConfigError
from novum.kits import kit
from novum.spice import SpiceError

FORMAT = "novum-mismatch-1"
COMMAND = "python3 -m novum.mismatch"

# Monte Carlo set-up
CORNER = "tt"
SIZES = ((2.0, 1.0), (8.0, 4.0))
PAIRS = 500
SEEDS = {kit.NMOS: 11, kit.PMOS: 12, kit.NMOS_LVT: 13, kit.PMOS_LVT: 14}
VDS = 0.6
SWEEP = (0.0, 1.8, 0.01)
GM_ID = (18.0, 5.0)

# a bias point is refused when the sweep has no point this close to its gm/ID
GM_ID_TOLERANCE = 0.1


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


# Monte Carlo of pairs

def sweep_axis(sweep=SWEEP) -> np.ndarray:
    start, stop, step = sweep
    return np.round(start + step * np.arange(round((stop - start) / step) + 1), 9)


def polarity(device: str) -> int:
    return -1 if kit.KINDS[device] == "pmos" else 1


def check_sizes(device: str, sizes) -> None:
    if device not in kit.MOSFETS:
        raise MismatchError(f"not a core MOS device: {device}")
    for w, l in sizes:
        if l < kit.MODEL_LENGTH[device] or w < kit.FINGER_WIDTH:
            raise MismatchError(f"{device} has no model at W {w} L {l}")


def pair_deck(device: str, entry: config.Corner, sizes, pairs: int, seed: int,
              vds: float = VDS, sweep=SWEEP) -> str:
    sign = polarity(device)
    lines = [f"* mismatch pairs of {kit.model_name(device)} at {entry.name}, {entry.temp:g} C, seed {seed}",
             *kit.mismatch_lines(entry.process, seed), f".temp {entry.temp:g}",
             "vg g 0 0", f"vd d 0 {sign * vds:g}"]

    # every device has its own source ammeter, because the drain also carries gmin
    groups = []
    for index, (w, l) in enumerate(sizes):
        group = []
        for pair in range(pairs):
            for side in "ab":
                name = f"x{index}{side}{pair}"
                lines += [f"v{name} s{name} 0 0", kit.mos_instance(name, ["d", "g", f"s{name}", "0"], device, w, l)]
                group.append(f"v{name}#branch")
        groups.append(" ".join(group))

    start, stop, step = sweep
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=12"]
    lines += [f"save {group}" for group in groups]
    lines.append(f"dc vg {sign * start:g} {sign * stop:g} {sign * step:g}")
    lines += [f"wrdata pairs{index}.txt {group}" for index, group in enumerate(groups)]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_pairs(path: Path, pairs: int, sign: int, vgs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Source currents of the a and b devices as magnitudes, each of shape (VGS, pairs)."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MismatchError(f"cannot read {path}: {error}") from error
    if data.shape != (len(vgs), 1 + 2 * pairs):
        raise MismatchError(f"{path}: {data.shape} values, expected {len(vgs)} points of {1 + 2 * pairs} columns")
    if not np.isfinite(data).all():
        raise MismatchError(f"{path}: values that are not finite")
    if np.abs(sign * data[:, 0] - vgs).max() > 1e-6:
        raise MismatchError(f"{path}: gate voltages do not match the sweep")
    currents = sign * data[:, 1:]
    return currents[:, 0::2], currents[:, 1::2]


def bias_point(vgs: np.ndarray, gm_id: np.ndarray, target: float) -> int:
    """The sweep point above the gm/ID peak that comes closest to the target."""
    peak = max(int(np.argmax(gm_id)), 1)
    candidates = range(peak, len(vgs) - 1)
    if not candidates:
        raise MismatchError("the sweep ends at the gm/ID peak")
    index = min(candidates, key=lambda i: abs(gm_id[i] - target))
    if abs(gm_id[index] - target) > GM_ID_TOLERANCE * target:
        raise MismatchError(f"no sweep point near gm/ID {target:g} S/A, closest {gm_id[index]:.3g} S/A "
                            f"at VGS {vgs[index]:g} V")
    return index


@dataclass(frozen=True)
class Differences:
    dvt: np.ndarray
    dbeta: np.ndarray
    vgs: tuple[float, float]
    gm_id: tuple[float, float]


def differences(a: np.ndarray, b: np.ndarray, vgs: np.ndarray, targets=GM_ID) -> Differences:
    """dVT and dbeta of every pair from its current ratios at a weak and a strong inversion point.

    At each point dI/I = dbeta - (gm/ID) dVT, with gm/ID that of the
    geometric mean of every device, so the two points give both differences.
    """
    if a.shape != b.shape or a.ndim != 2 or a.shape[0] != len(vgs):
        raise MismatchError(f"current arrays of shapes {a.shape} and {b.shape} for {len(vgs)} gate voltages")
    if a.shape[1] < 2:
        raise MismatchError(f"{a.shape[1]} pairs, at least 2 needed")
    if not (np.isfinite(a).all() and np.isfinite(b).all()) or min(a.min(), b.min()) <= 0:
        raise MismatchError("currents that are not finite and positive")
    reference = np.exp(np.log(np.concatenate([a, b], axis=1)).mean(axis=1))
    curve = np.gradient(np.log(reference), vgs)
    weak, strong = (bias_point(vgs, curve, target) for target in targets)
    if not vgs[weak] < vgs[strong]:
        raise MismatchError(f"the weak inversion point {vgs[weak]:g} V is not below the strong one {vgs[strong]:g} V")
    ratio = [(a[i] - b[i]) / ((a[i] + b[i]) / 2) for i in (weak, strong)]
    lever = curve[weak] - curve[strong]
    dvt = (ratio[1] - ratio[0]) / lever
    dbeta = (curve[weak] * ratio[1] - curve[strong] * ratio[0]) / lever
    return Differences(dvt, dbeta, (float(vgs[weak]), float(vgs[strong])),
                       (float(curve[weak]), float(curve[strong])))


def summary(w: float, l: float, seed: int, found: Differences) -> PairSize:
    samples = len(found.dvt)
    if samples < 2:
        raise MismatchError(f"{samples} pairs, at least 2 needed")
    return PairSize(w=w, l=l, samples=samples, seed=seed,
                    sigma_vt=float(np.std(found.dvt, ddof=1)), sigma_beta=float(np.std(found.dbeta, ddof=1)),
                    mean_vt=float(np.mean(found.dvt)), mean_beta=float(np.mean(found.dbeta)),
                    rho=float(np.corrcoef(found.dvt, found.dbeta)[0, 1]))


def measure(device: str, entry: config.Corner, folder: Path, pairs: int = PAIRS, seed: int | None = None,
            sizes=SIZES) -> dict:
    """Monte Carlo of one device at every size; the device's record of the coefficient file."""
    check_sizes(device, sizes)
    if pairs < 2:
        raise MismatchError(f"{pairs} pairs, at least 2 needed")
    seed = SEEDS[device] if seed is None else seed
    kit.check_mismatch_constants()
    vgs = sweep_axis()
    stem = f"mismatch_{device}"
    work = Path(folder) / "work" / stem
    for old in work.glob("pairs*.txt"):
        old.unlink()
    kit.ngspice(pair_deck(device, entry, sizes, pairs, seed), work, stem)

    records, found = [], []
    for index, (w, l) in enumerate(sizes):
        a, b = read_pairs(work / f"pairs{index}.txt", pairs, polarity(device), vgs)
        result = differences(a, b, vgs)
        size = summary(w, l, seed, result)
        found.append(size)
        records.append(dict(asdict(size), vgs=list(result.vgs), gm_id=list(result.gm_id)))
    avt, abeta, rho = fit(found)
    return {"avt": avt, "abeta": abeta, "rho": rho, "nominal_avt": kit.nominal_avt(device), "sizes": records}


# offsets of diode-connected pairs

STEP = 0.02


def offset_deck(device: str, entry: config.Corner, w: float, l: float, currents, pairs: int, seed: int) -> str:
    sign = polarity(device)
    lines = [f"* offsets of diode-connected {kit.model_name(device)} pairs, W {w:g} L {l:g}, seed {seed}",
             *kit.mismatch_lines(entry.process, seed), f".temp {entry.temp:g}", "vc c 0 0"]
    nodes = []
    for pair in range(pairs):
        for side in "ab":
            name = f"x{side}{pair}"
            gate = f"g{name}"
            source = f"0 {gate}" if sign > 0 else f"{gate} 0"
            lines += [f"g{name} {source} c 0 1", kit.mos_instance(name, [gate, gate, "0", "0"], device, w, l)]
            nodes.append(f"v({gate})")
    lines += [".control", "set wr_vecnames", "set wr_singlescale", "option numdgt=12"]
    for index, current in enumerate(currents):
        lines += [f"dc vc {current * (1 - STEP):.6g} {current * (1 + STEP):.6g} {current * STEP:.6g}",
                  f"wrdata offsets{index}.txt {' '.join(nodes)}"]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Offsets:
    current: float
    gm_id: float
    offsets: np.ndarray

    @property
    def sigma(self) -> float:
        return float(np.std(self.offsets, ddof=1))


def read_offsets(path: Path, pairs: int, sign: int, current: float) -> Offsets:
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MismatchError(f"cannot read {path}: {error}") from error
    if data.shape != (3, 1 + 2 * pairs) or not np.isfinite(data).all():
        raise MismatchError(f"{path}: {data.shape} values, expected 3 points of {1 + 2 * pairs} finite columns")
    if np.abs(data[:, 0] / current - (1 + STEP * np.arange(-1, 2))).max() > 1e-4:
        raise MismatchError(f"{path}: currents do not match the sweep around {current:g} A")
    gates = sign * data[:, 1:]
    if gates.min() <= 0:
        raise MismatchError(f"{path}: gate voltages of the wrong sign")
    gm_id = math.log((1 + STEP) / (1 - STEP)) / float(np.mean(gates[2] - gates[0]))
    return Offsets(current, gm_id, gates[1, 0::2] - gates[1, 1::2])


def tolerance(samples: int, fitted: int, spread: float = 3.0) -> float:
    """Allowed relative difference between a simulated sigma and the coefficients' prediction.

    A sigma from n samples scatters by 1 / sqrt(2 (n - 1)) of itself, and a
    coefficient pooled over d degrees of freedom by 1 / sqrt(2 d).
    """
    if samples < 2 or fitted < 1:
        raise MismatchError(f"{samples} samples against {fitted} degrees of freedom of the fit")
    return spread * math.sqrt(1 / (2 * (samples - 1)) + 1 / (2 * fitted))


def pair_offsets(device: str, entry: config.Corner, w: float, l: float, currents, folder: Path,
                 pairs: int, seed: int) -> list[Offsets]:
    """VGS(a) - VGS(b) of diode-connected pairs fed from equal currents, with gm/ID at each current."""
    check_sizes(device, [(w, l)])
    if pairs < 2:
        raise MismatchError(f"{pairs} pairs, at least 2 needed")
    stem = f"offsets_{device}"
    work = Path(folder) / "work" / stem
    for old in work.glob("offsets*.txt"):
        old.unlink()
    kit.ngspice(offset_deck(device, entry, w, l, currents, pairs, seed), work, stem)
    return [read_offsets(work / f"offsets{index}.txt", pairs, polarity(device), current)
            for index, current in enumerate(currents)]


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


# build

def device_file(folder: Path, device: str) -> Path:
    return Path(folder) / "mismatch" / f"{device}.json"


def header(entry: config.Corner) -> dict:
    return {"format": FORMAT, "section": kit.MISMATCH_SECTIONS[entry.process], "temp": entry.temp,
            "vds": VDS, "gm_id": list(GM_ID)}


def build_device(device: str, entry: config.Corner, folder: Path) -> Path:
    start = time.monotonic()
    record = measure(device, entry, folder)
    path = device_file(folder, device)
    path.parent.mkdir(parents=True, exist_ok=True)
    content = dict(header(entry), device=device, seconds=round(time.monotonic() - start, 1), record=record)
    path.write_text(json.dumps(content, indent=1) + "\n")
    return path


def combine(entry: config.Corner, folder: Path, devices=kit.MOSFETS) -> Path:
    """mismatch.json from the files of every device, which must share one set-up."""
    expected = header(entry)
    records, seconds = {}, {}
    for device in devices:
        path = device_file(folder, device)
        try:
            content = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise MismatchError(f"cannot read {path}: {error}") from error
        if {key: content.get(key) for key in expected} != expected or content.get("device") != device:
            raise MismatchError(f"{path}: not a {device} file of this set-up")
        records[device] = content.get("record")
        seconds[device] = content.get("seconds")
    path = Path(folder) / "mismatch.json"
    command = f"{COMMAND} --limits LIMITS --out {folder} device DEVICE, then combine"
    content = dict(expected, command=command, seconds=seconds, devices=records)
    path.write_text(json.dumps(content, indent=1) + "\n")
    load(path, devices)
    return path


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(row)]
    return lines


def report(path: Path) -> list[str]:
    """The coefficient and per-size tables of the manual, as reStructuredText."""
    found = load(path)
    content = json.loads(Path(path).read_text())
    coefficients = [[name, f"{c.avt * 1e3:.2f}", f"{c.nominal_avt * 1e3:.2f}", f"{c.ratio:.3f}",
                     f"{c.abeta * 100:.3f}", f"{c.rho:+.2f}"] for name, c in found.items()]
    sizes = []
    for name, c in found.items():
        for record, size in zip(content["devices"][name]["sizes"], c.sizes):
            nominal = c.nominal_avt / math.sqrt(size.area)
            sizes.append([name, f"{size.w:g} / {size.l:g}", str(size.samples), str(size.seed),
                          f"{size.sigma_vt * 1e3:.3f}", f"{size.sigma_vt / nominal:.3f}",
                          f"{size.sigma_beta * 100:.3f}", f"{size.rho:+.2f}",
                          " and ".join(f"{v:g}" for v in record["vgs"]),
                          " and ".join(f"{v:.1f}" for v in record["gm_id"])])
    return (list_table(["device", "A_VT (mV um)", "kit (mV um)", "ratio", "A_beta (% um)", "rho"], coefficients)
            + [""] + list_table(["device", "W / L (um)", "pairs", "seed", "sigma dVT (mV)", "ratio to kit",
                                 "sigma dbeta (%)", "rho", "VGS magnitude (V)", "gm/ID (S/A)"], sizes))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--limits", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("devices")
    commands.add_parser("device").add_argument("device", choices=kit.MOSFETS)
    commands.add_parser("combine")
    commands.add_parser("report")
    offset = commands.add_parser("offset", help="offset sigma of diode-connected pairs against the coefficients")
    offset.add_argument("device", choices=kit.MOSFETS)
    offset.add_argument("w", type=float)
    offset.add_argument("l", type=float)
    offset.add_argument("currents", type=float, nargs="+")
    offset.add_argument("--pairs", type=int, default=400)
    offset.add_argument("--seed", type=int, default=101)
    args = parser.parse_args(argv)

    try:
        entry = config.corner(CORNER, args.limits)
        if args.command == "devices":
            print(" ".join(kit.MOSFETS))
        elif args.command == "device":
            path = build_device(args.device, entry, args.out)
            content = json.loads(path.read_text())
            print(f"{path}: {args.device}, {len(SIZES)} sizes of {PAIRS} pairs, "
                  f"avt {content['record']['avt'] * 1e3:.3f} mV um, {content['seconds']} s")
        elif args.command == "combine":
            print(combine(entry, args.out))
        elif args.command == "report":
            print("\n".join(report(args.out / "mismatch.json")))
        else:
            found = load(args.out / "mismatch.json")[args.device]
            allowed = tolerance(args.pairs, sum(size.samples - 1 for size in found.sizes))
            rows = []
            for result in pair_offsets(args.device, entry, args.w, args.l, args.currents, args.out,
                                       args.pairs, args.seed):
                predicted = found.sigma_offset(args.w, args.l, result.gm_id)
                rows.append([f"{result.current:g}", f"{result.gm_id:.2f}", f"{result.sigma * 1e3:.3f}",
                             f"{predicted * 1e3:.3f}", f"{result.sigma / predicted:.3f}"])
            print("\n".join(list_table(["ID (A)", "gm/ID (S/A)", "sigma (mV)", "predicted (mV)", "ratio"], rows)))
            print(f"\n{args.pairs} pairs, allowed ratio 1 +- {allowed:.3f}")
    except (MismatchError, ConfigError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
