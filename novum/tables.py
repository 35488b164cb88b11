"""gm/ID tables of the SKY130 core devices from batch ngspice DC sweeps, one file per device,
process corner and temperature."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from novum import config
from novum.config import ConfigError, Corner
from novum.equations import thermal_voltage
from novum.kits import kit
from novum.lookup import AXES, UNITS, Table, TableError, find, load, parse_stem, table_stem
from novum.spice import SpiceError, printed

DEVICES = kit.MODEL_LENGTH
LENGTHS = (0.15, 0.25, 0.35, 0.5, 1.0, 2.0, 4.0, 8.0)
WIDTHS = (0.42, 0.55, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0)
VGS_SWEEP = (0.0, 1.3, 0.025)
VDS_SWEEP = (0.05, 1.3, 0.05)

# gate step either side of the sweep for the terminal gm
STEP = 1e-3

# sweep vectors of each point, the source currents of the three gate copies first
QUANTITIES = ("source", "upper", "lower", "gds", "gmbs", "vth", "cgg", "cgso", "cgdo", "cgbo")
MODEL = QUANTITIES[3:]

BIAS_TOLERANCE = 1e-6


def axis(start: float, stop: float, step: float) -> np.ndarray:
    count = round((stop - start) / step) + 1
    return np.round(start + step * np.arange(count), 9)


def lengths(device: str) -> list[float]:
    if device not in DEVICES:
        raise TableError(f"unknown device {device}")
    return [length for length in LENGTHS if length >= DEVICES[device]]


def point_names(length_index: int, width_index: int) -> dict[str, str]:
    tag = f"{length_index}_{width_index}"
    return {"middle": f"x{tag}", "upper": f"xu{tag}", "lower": f"xl{tag}"}


def stems(limits: Path) -> list[str]:
    """Every device at every process of the limits file's corners and every temperature it names."""
    processes = dict.fromkeys(c.process for c in config.corners(limits))
    temperatures = config.temperatures(limits)
    return [table_stem(device, process, temp) for device in DEVICES for process in processes
            for temp in temperatures]


def sizing_stems(limits: Path) -> list[str]:
    """The tables that the sizing reads: each corner's process at that corner's temperature."""
    return list(dict.fromkeys(table_stem(device, c.process, c.temp)
                              for device in DEVICES for c in config.corners(limits)))


def sweep_deck(device: str, process: str, temp: float, lengths_um: list[float], widths_um: list[float],
               vgs_sweep, vds_sweep) -> str:
    sign = -1 if device.startswith("p") else 1
    vgs = " ".join(f"{sign * value:g}" for value in vgs_sweep)
    vds = " ".join(f"{sign * value:g}" for value in vds_sweep)
    lines = [
        f"* gm/ID sweep of {kit.model_name(device)} at {process}, {temp:g} C",
        *kit.model_lines(process),
        f".temp {temp:g}",
        "vgs g 0 0",
        "vds d 0 0",
        f"vup gu g {sign * STEP:g}",
        f"vdown gl g {-sign * STEP:g}",
    ]

    # every point is its own instance, with the kit terms of its own length and width;
    # the source of each sits on an ammeter, because the drain current also carries
    # the gmin that ngspice puts across the drain junction
    vectors = []
    for i, length in enumerate(lengths_um):
        group = ["v(g)", "v(d)"]
        for j, width in enumerate(widths_um):
            names = point_names(i, j)
            for role, gate in (("middle", "g"), ("upper", "gu"), ("lower", "gl")):
                name = names[role]
                lines += [f"v{name} s{name} 0 0",
                          kit.mos_instance(name, ["d", gate, f"s{name}", "0"], device, width, length)]
            probe = kit.device_probe(names["middle"], device)
            group += [f"v{names[role]}#branch" for role in ("middle", "upper", "lower")]
            group += [f"{probe}[{q}]" for q in MODEL]
        vectors.append(" ".join(group))

    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "option numdgt=12"]
    lines += [f"save {group}" for group in vectors]
    lines.append(f"dc vgs {vgs} vds {vds}")
    lines += [f"wrdata sweep{i}.txt {group}" for i, group in enumerate(vectors)]
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path: Path, sign: int, vgs: np.ndarray, vds: np.ndarray, count: int = 1) -> dict[str, np.ndarray]:
    """The quantities of count points of one length, each of shape (count, VGS, VDS)."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise TableError(f"cannot read sweep {path}: {error}") from error
    if data.shape != (len(vgs) * len(vds), 3 + count * len(QUANTITIES)):
        raise TableError(f"{path}: {data.shape} values, expected {len(vgs) * len(vds)} points "
                         f"of {3 + count * len(QUANTITIES)} columns")

    # ngspice steps VGS inside VDS
    grid = data.reshape(len(vds), len(vgs), -1).transpose(1, 0, 2)
    if (np.abs(sign * grid[:, :, 1] - vgs[:, None]).max() > BIAS_TOLERANCE
            or np.abs(sign * grid[:, :, 2] - vds[None, :]).max() > BIAS_TOLERANCE):
        raise TableError(f"{path}: bias points do not match the sweep axes")
    values = grid[:, :, 3:].reshape(len(vgs), len(vds), count, len(QUANTITIES))
    return {q: values[:, :, :, i].transpose(2, 0, 1) for i, q in enumerate(QUANTITIES)}


def quantities(sweep: dict[str, np.ndarray], sign: int) -> dict[str, np.ndarray]:
    """Table keys from the sweep vectors; PMOS values as magnitudes."""
    return {
        "ID": sign * sweep["source"],
        "GM": sign * (sweep["upper"] - sweep["lower"]) / (2 * STEP),
        "GDS": sweep["gds"],
        "GMB": sweep["gmbs"],
        "VTH": np.abs(sweep["vth"]),
        "CGG": sweep["cgg"] + sweep["cgso"] + sweep["cgdo"] + sweep["cgbo"],
    }


def build(device: str, process: str, temp: float, folder: Path, lengths_um: list[float] | None = None,
          widths_um: list[float] | None = None, vgs_sweep=VGS_SWEEP, vds_sweep=VDS_SWEEP) -> Path:
    """Sweep one device at one process corner and temperature and save DEVICE_PROCESS_TEMPC.npz in folder."""
    stem = table_stem(device, process, temp)
    lengths_um = list(lengths_um or lengths(device))
    widths_um = list(widths_um or WIDTHS)
    if min(lengths_um) < DEVICES[device]:
        raise TableError(f"{device} has no model below L = {DEVICES[device]} um")
    if min(widths_um) < kit.FINGER_WIDTH:
        raise TableError(f"{device} has no finger narrower than {kit.FINGER_WIDTH} um")
    vgs, vds = axis(*vgs_sweep), axis(*vds_sweep)
    work = Path(folder) / "work" / stem
    for old in work.glob("sweep*.txt"):
        old.unlink()
    kit.ngspice(sweep_deck(device, process, temp, lengths_um, widths_um, vgs_sweep, vds_sweep), work, stem)

    sign = -1 if device.startswith("p") else 1
    sweeps = [quantities(read_sweep(work / f"sweep{i}.txt", sign, vgs, vds, len(widths_um)), sign)
              for i in range(len(lengths_um))]
    for index in range(len(lengths_um)):
        (work / f"sweep{index}.txt").unlink()
    arrays = {key: np.stack([s[key] for s in sweeps]) for key in sweeps[0]}
    for key in ("ID", "GM", "CGG"):
        if not np.all(arrays[key][:, :, 1:, :] > 0):
            raise TableError(f"{stem}: {key} is not positive over the table")

    path = Path(folder) / f"{stem}.npz"
    np.savez_compressed(path, **arrays, L=np.array(lengths_um, dtype=float), W=np.array(widths_um, dtype=float),
                        VGS=vgs, VDS=vds, axes=np.array(AXES), device=np.array(device),
                        model=np.array(kit.model_name(device)), process=np.array(process),
                        temp=np.array(float(temp)), VSB=np.array(0.0), nf=np.array(1),
                        units=np.array(list(UNITS.items())))
    find(folder, device, process, temp)
    return path


# direct operating points

def operating_points(device: str, entry: Corner, points: list[tuple[float, float, float, float]],
                     folder: Path, stem: str = "direct") -> list[dict[str, float]]:
    """ID, terminal gm and gate capacitance of the netlisted device at each (L, W, VGS, VDS).

    ID is read at the source from .op, and gm and Cgg from the source and gate
    currents of a 1 Hz AC run with the gate driven.
    """
    sign = -1 if device.startswith("p") else 1
    lines = [f"* operating points of {kit.model_name(device)} at {entry.name}, {entry.temp:g} C",
             *kit.model_lines(entry.process), f".temp {entry.temp:g}"]
    for i, (length, width, vgs, vds) in enumerate(points):
        lines += [f"vg{i} g{i} 0 dc {sign * vgs:g} ac 1", f"vd{i} d{i} 0 {sign * vds:g}", f"vs{i} s{i} 0 0",
                  kit.mos_instance(f"x{i}", [f"d{i}", f"g{i}", f"s{i}", "0"], device, width, length)]
    control = ["set num_threads=1", "op"]
    control += [f"let drain{i} = abs(vs{i}#branch)" for i in range(len(points))]
    control += [f"print drain{i}" for i in range(len(points))]
    control.append("ac lin 1 1 1")
    for i in range(len(points)):
        control += [f"let gm{i} = abs(real(vs{i}#branch))", f"let cgg{i} = abs(imag(vg{i}#branch)) / (2 * pi)"]
    control += [f"print gm{i} cgg{i}" for i in range(len(points))]
    deck = "\n".join(lines + [".control", *control, "quit 0", ".endc", ".end", ""])
    output = kit.ngspice(deck, Path(folder), f"{stem}_{device}_{entry.name}")
    return [{"ID": printed(output, f"drain{i}"), "GM": printed(output, f"gm{i}"), "CGG": printed(output, f"cgg{i}")}
            for i in range(len(points))]


def compare(name: str, table_value: float, direct_value: float, tolerance: float) -> float:
    """Relative difference of table against direct; raises past the tolerance."""
    if not (math.isfinite(table_value) and math.isfinite(direct_value)) or direct_value <= 0:
        raise TableError(f"{name}: no valid values (table {table_value}, direct {direct_value})")
    error = table_value / direct_value - 1
    if abs(error) > tolerance:
        raise TableError(f"{name}: table {table_value:.6g} against direct {direct_value:.6g}, "
                         f"{error:+.2%} exceeds {tolerance:.2%}")
    return error


SPOT_TOLERANCE = 0.01

# At VGS = 0 the inversion coefficient is below 1e-4, so gm/ID sits on its
# weak-inversion plateau. What remains is the model's own swing, to which BSIM4
# adds interface-trap and drain coupling terms (CIT, CDSC) that gmb/gm does not
# carry. That gap was simulated at 1.7 % to 2.9 % for nfet_01v8_lvt over the
# five corners. 5 % holds it and still fails a table simulated at another
# corner's temperature (43 K or more away), which moves UT by over 13 %.
WEAK_TOLERANCE = 0.05


def weak_inversion(table: Table, length: float, width: float, vgs: float, vds: float) -> dict[str, float]:
    """gm/ID against 1/(n UT), n = 1 + gmb/gm, UT = kT/q at the table's temperature."""
    gm_id = table.value("GM/ID", length, width, vgs, vds)
    n = 1 + table.value("GMB/GM", length, width, vgs, vds)
    thermal = thermal_voltage(table.temp)
    limit = 1 / (n * thermal)
    return {"gm_id": gm_id, "n": n, "ut": thermal, "limit": limit, "ratio": gm_id / limit}


def check_weak_inversion(result: dict[str, float], tolerance: float = WEAK_TOLERANCE) -> float:
    return compare("weak-inversion gm/ID", result["gm_id"], result["limit"], tolerance)


# table points of every device, as (L, W, VGS, VDS), at tt and at one corner of each other temperature
SPOT_CORNER = "tt"
SPOT_WIDTHS = (0.42, 1.0, 5.0)
SPOT = [(1.0, width, 0.5, 0.6) for width in SPOT_WIDTHS]

# a point between table lengths and one between table widths, each with a tolerance
# that holds the measured mid-point errors
MIDPOINT_DEVICE = kit.NMOS_LVT
MIDPOINTS = (((0.7, 0.42, 0.5, 0.6), 0.1), ((1.0, 0.65, 0.5, 0.6), 0.02))

WEAK = {"device": kit.NMOS_LVT, "length": 1.0, "width": 5.0, "vgs": 0.0, "vds": 0.6}


def matching(folder: Path, device: str, entry: Corner) -> Table:
    """The table of a limits-file corner's process at the corner's temperature."""
    return find(folder, device, entry.process, entry.temp)


def against_direct(table: Table, points, direct, tolerance: float, misses: list[str]) -> list[str]:
    """Report lines of ID and gm at each point; a miss is added to misses."""
    report = []
    for point, measured in zip(points, direct):
        where = (f"{table.device} {table.process} {table.temp:g} C "
                 f"L {point[0]:g} W {point[1]:g} VGS {point[2]:g} VDS {point[3]:g}")
        for key in ("ID", "GM"):
            value = table.value(key, *point)
            try:
                error = compare(f"{where} {key}", value, measured[key], tolerance)
                status = "pass"
            except TableError as miss:
                misses.append(str(miss))
                error = value / measured[key] - 1 if measured[key] > 0 else math.nan
                status = "FAIL"
            report.append(f"{where} {key} table {value:.6g} ngspice {measured[key]:.6g} "
                          f"error {error:+.3%} within {tolerance:.0%} {status}")
    return report


def spot_corners(corners: list[Corner]) -> list[Corner]:
    """tt, and the first corner of the limits file at each temperature that tt is not at."""
    typical = next((c for c in corners if c.name == SPOT_CORNER), None)
    if typical is None:
        raise TableError(f"no corner {SPOT_CORNER} for the spot check")
    chosen = {typical.temp: typical}
    for entry in corners:
        chosen.setdefault(entry.temp, entry)
    return list(chosen.values())


def spot_check(folder: Path, corners: list[Corner]) -> list[str]:
    """Table points against the netlisted device in ngspice, and the weak-inversion limit; raises on a miss."""
    folder = Path(folder)
    checked = spot_corners(corners)
    report: list[str] = []
    misses: list[str] = []
    for entry in checked:
        for device in DEVICES:
            table = matching(folder, device, entry)
            direct = operating_points(device, entry, SPOT, folder / "work", "spot")
            report += against_direct(table, SPOT, direct, SPOT_TOLERANCE, misses)
    entry = checked[0]
    table = matching(folder, MIDPOINT_DEVICE, entry)
    points = [point for point, _ in MIDPOINTS]
    direct = operating_points(MIDPOINT_DEVICE, entry, points, folder / "work", "midpoint")
    for (point, tolerance), measured in zip(MIDPOINTS, direct):
        report += against_direct(table, [point], [measured], tolerance, misses)

    for entry in corners:
        weak_table = matching(folder, WEAK["device"], entry)
        weak = weak_inversion(weak_table, WEAK["length"], WEAK["width"], WEAK["vgs"], WEAK["vds"])
        try:
            check_weak_inversion(weak)
            status = "pass"
        except TableError as miss:
            misses.append(f"{entry.name}: {miss}")
            status = "FAIL"
        report.append(f"weak gm/ID {weak_table.device} {entry.name} ({weak_table.process}, {weak_table.temp:g} C) = "
                      f"{weak['gm_id']:.4g} limit {weak['limit']:.4g} (n {weak['n']:.4f}, "
                      f"UT {weak['ut'] * 1e3:.3f} mV) ratio {weak['ratio']:.4f} {status}")
    if misses:
        raise TableError("spot check failed: " + "; ".join(misses) + "\n" + "\n".join(report))
    return report


# interpolation error

MIDPOINT_BIASES = ((0.2, 0.6), (0.5, 0.6), (0.9, 0.6))


def midpoints(values) -> list[float]:
    return [round(math.sqrt(a * b), 4) for a, b in zip(values, values[1:])]


def interpolation_points(table: Table) -> list[tuple[str, tuple[float, float, float, float]]]:
    """Mid-points between table lengths at the spot widths, and between table widths at three lengths."""
    points = []
    for length in midpoints(table.L):
        for width in SPOT_WIDTHS:
            points += [("length", (length, width, vgs, vds)) for vgs, vds in MIDPOINT_BIASES]
    for width in midpoints(table.W):
        for length in (float(table.L[0]), 1.0, 4.0):
            points += [("width", (length, width, vgs, vds)) for vgs, vds in MIDPOINT_BIASES]
    return points


def interpolation_errors(table: Table, entry: Corner, folder: Path) -> list[dict]:
    """ID/W and gm/ID of the table against ngspice at every mid-point."""
    points = interpolation_points(table)
    direct = operating_points(table.device, entry, [p for _, p in points], Path(folder), "interpolation")
    rows = []
    for (kind, point), measured in zip(points, direct):
        rows.append({"kind": kind, "point": point,
                     "ID/W": table.value("ID", *point) / measured["ID"] - 1,
                     "GM/ID": table.value("GM/ID", *point) / (measured["GM"] / measured["ID"]) - 1})
    return rows


def worst(rows: list[dict], kind: str, key: str) -> dict:
    return max((r for r in rows if r["kind"] == kind), key=lambda r: abs(r[key]))


def interpolation_report(folder: Path, entry: Corner) -> list[str]:
    report = []
    for device in DEVICES:
        table = matching(Path(folder), device, entry)
        rows = interpolation_errors(table, entry, Path(folder) / "work" / f"interpolation_{entry.name}")
        for kind in ("length", "width"):
            for key in ("ID/W", "GM/ID"):
                row = worst(rows, kind, key)
                count = sum(1 for r in rows if r["kind"] == kind)
                report.append(f"{device} {entry.name} mid-{kind} {key}: worst {row[key]:+.2%} of {count} points, "
                              "at L {:g} W {:g} VGS {:g} VDS {:g}".format(*row["point"]))
    return report


# gm/ID against ID/W, one curve per length, at one finger width and drain voltage
PLOT_WIDTH = 1.0
PLOT_VDS = 0.6
PLOT_LENGTHS = (0.15, 0.35, 1.0, 8.0)


def curves(table: Table, lengths_um=PLOT_LENGTHS, width: float = PLOT_WIDTH,
           vds: float = PLOT_VDS) -> list[tuple[float, np.ndarray, np.ndarray]]:
    """(L, ID/W, gm/ID) at the table's own VGS points for each of lengths_um that the table holds."""
    j = int(np.argmin(abs(table.W - width)))
    k = int(np.argmin(abs(table.VDS - vds)))
    if not (np.isclose(table.W[j], width) and np.isclose(table.VDS[k], vds)):
        raise TableError(f"{table.path} has no W = {width:g} um or VDS = {vds:g} V")
    found = []
    for length in lengths_um:
        i = np.flatnonzero(np.isclose(table.L, length))
        if len(i):
            current = table.data["ID"][i[0], j, :, k]
            found.append((float(length), current / table.W[j], table.data["GM"][i[0], j, :, k] / current))
    if not found:
        raise TableError(f"{table.path} holds none of the lengths {lengths_um}")
    return found


def plot(tables: list[Table], path: Path, lengths_um=PLOT_LENGTHS, width: float = PLOT_WIDTH,
         vds: float = PLOT_VDS) -> Path:
    """One panel per table, with a curve for each of lengths_um that the table holds, at its own VGS points."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if not tables:
        raise TableError("no tables to plot")
    columns = 2 if len(tables) > 1 else 1
    rows = math.ceil(len(tables) / columns)
    figure, panels = pyplot.subplots(rows, columns, figsize=(5.0 * columns, 3.6 * rows), dpi=100,
                                     sharex=True, sharey=True, squeeze=False)
    try:
        for table, axes in zip(tables, panels.flat):
            for length, density, gm_id in curves(table, lengths_um, width, vds):
                axes.plot(density, gm_id, marker=".", markersize=3, linewidth=1, label=f"L {length:g} um")
            axes.set_xscale("log")
            axes.set_title(f"{table.device}, {table.process}, {table.temp:g} C", fontsize=10)
            axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
            axes.legend(fontsize=8)
        for axes in panels.flat[len(tables):]:
            axes.set_visible(False)
        for axes in panels[-1]:
            axes.set_xlabel("ID/W (A/um)")
        for axes in panels[:, 0]:
            axes.set_ylabel("gm/ID (S/A)")
        figure.suptitle(f"finger W {width:g} um, VDS {vds:g} V, VGS {tables[0].VGS[0]:g} V to "
                        f"{tables[0].VGS[-1]:g} V", fontsize=10)
        figure.tight_layout()
        figure.savefig(path, metadata={"Software": "python3 -m novum.tables plot"})
    finally:
        pyplot.close(figure)
    return Path(path)


def benchmark(logs: list[Path], start: float, end: float, jobs: int, commit: str) -> str:
    """One line on a timed table build, from the time that each table's log ends with."""
    times = []
    for log in logs:
        try:
            lines = Path(log).read_text().splitlines()
        except OSError as error:
            raise TableError(f"no build log {log}: {error}") from error
        match = re.search(r", ([0-9]+\.[0-9]) s$", lines[-1]) if lines else None
        if not match:
            raise TableError(f"{log}: no build time on its last line")
        times.append(float(match.group(1)))
    if not times or not end > start:
        raise TableError(f"no tables or no wall time ({start} s to {end} s)")
    cores = len(os.sched_getaffinity(0))
    return (f"{len(times)} tables in {end - start:.0f} s with -j{jobs} on {cores} cores at commit {commit}; "
            f"one table took {min(times):.1f} s to {max(times):.1f} s, {sum(times):.0f} s in all")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m novum.tables")
    parser.add_argument("--limits", type=Path, help="limits file, for its corners and temperatures")
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("corners")
    commands.add_parser("devices")
    commands.add_parser("stems", help="every table of the limits file's processes and temperatures")
    commands.add_parser("sizing", help="the tables that the limits file's corners read")
    commands.add_parser("build").add_argument("stem", help="DEVICE_PROCESS_TEMPC, such as nfet_01v8_ss_-20C")
    commands.add_parser("plot", help="gm/ID against ID/W of every device at the tt corner").add_argument(
        "--output", type=Path, required=True)
    commands.add_parser("spot-check")
    timed = commands.add_parser("benchmark", help="one line on a timed build from the tables' logs")
    timed.add_argument("--wall", type=float, nargs=2, required=True, metavar=("START", "END"))
    timed.add_argument("--jobs", type=int, required=True)
    timed.add_argument("--commit", required=True)
    timed.add_argument("logs", type=Path, nargs="*")
    commands.add_parser("interpolation").add_argument("--corner", default=SPOT_CORNER)
    args = parser.parse_args(argv)

    try:
        def limits() -> Path:
            if args.limits is None:
                raise ConfigError(f"{args.command} needs --limits")
            return args.limits

        def corner(name: str) -> Corner:
            return config.corner(name, limits())

        if args.command == "corners":
            print(" ".join(c.name for c in config.corners(limits())))
        elif args.command == "devices":
            print(" ".join(DEVICES))
        elif args.command == "stems":
            print(" ".join(stems(limits())))
        elif args.command == "sizing":
            print(" ".join(sizing_stems(limits())))
        elif args.command == "build":
            device, process, temp = parse_stem(args.stem)
            start = time.monotonic()
            path = build(device, process, temp, args.out)
            table = load(path)
            print(f"{path}: {table.device} at {table.process}, {table.temp:g} C, "
                  f"L {' '.join(f'{x:g}' for x in table.L)} um, W {' '.join(f'{x:g}' for x in table.W)} um, "
                  f"{len(table.VGS)} x {len(table.VDS)} bias points, "
                  f"{time.monotonic() - start:.1f} s")
        elif args.command == "plot":
            entry = corner(SPOT_CORNER)
            print(plot([matching(args.out, device, entry) for device in DEVICES], args.output))
        elif args.command == "benchmark":
            print(benchmark(args.logs, *args.wall, args.jobs, args.commit))
        elif args.command == "interpolation":
            print("\n".join(interpolation_report(args.out, corner(args.corner))))
        else:
            print("\n".join(spot_check(args.out, config.corners(limits()))))
    except (TableError, ConfigError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
