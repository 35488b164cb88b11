"""Sizing of focv_bias and focv_sample_hold from the corner tables.

The procedure chains the relations of novum.equations. Every figure that
it takes from a table is evaluated at each corner of the limits file, and
the worst corner sets the size.
"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from novum import equations as eq
from novum import kit
from novum.blocks import MOS, Sizes
from novum.lookup import Table, TableError, load
from novum.tables import corners as limit_corners
from novum.tables import thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "focv_asi.limits.toml"
TABLES = ROOT / "build" / "tables"

# clock of every testbench (100 kHz, 67 % duty, 1 ns edges)
PERIOD = 10e-6
SAMPLE_TIME = 6.7e-6
HOLD_TIME = PERIOD - SAMPLE_TIME
EDGE = 1e-9

# input of the sample testbench
SAMPLE_LOW, SAMPLE_HIGH, SAMPLE_FREQUENCY = 0.73, 0.87, 10e3

# sample-error allocations
LAG = 1.0e-3
INJECTION = 0.7e-3
DROOP = 0.1e-3
KICK = 0.5e-3

# design choices
PAIR_L, MIRROR_L, BIAS_L = 4.0, 2.0, 4.0
DIODE_W = 1.0
TAIL_UNITS, SINK_UNITS = 2, 5
PAIR_GM_ID = 20.0
GATE_P_L, GATE_N = 0.35, MOS(0.42, 0.15)
PARK_N, PARK_P = MOS(0.42, 0.15), MOS(0.42, 0.35)
GATE_SHARE = 0.35
KICK_PAIR = MOS(4.0, 2.0)
MILLER_SHARE = 0.5
HEADROOM = 0.1
RESISTOR_W, RESISTOR_MAX_L = 0.35, 30.0
SWITCH_VDS = 0.05
FINGER_MAX = 5.0


class SizingError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass
class Result:
    sizes: Sizes
    figures: dict = field(default_factory=dict)


def corners(path: Path = LIMITS) -> list[Corner]:
    try:
        entries = limit_corners(path)
    except TableError as error:
        raise SizingError(str(error)) from error
    return [Corner(c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in entries]


def pv_cell(path: Path) -> dict:
    try:
        cell = tomllib.loads(Path(path).read_text())
        voc, tolerance, k = float(cell["voc"]), float(cell["voc_tolerance"]), float(cell["k"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the PV cell {path}: {error}") from error
    if not 0 < k < 1 or not voc > tolerance >= 0:
        raise SizingError(f"{path}: k {k}, Voc {voc} +- {tolerance}")
    return dict(cell, voc=voc, voc_tolerance=tolerance, k=k)


class Devices:
    """Tables of one corner, by device name."""

    def __init__(self, corner: Corner, folder: Path = TABLES):
        self.corner = corner
        self.folder = folder
        self.tables: dict[str, Table] = {}

    def __getitem__(self, device: str) -> Table:
        if device not in self.tables:
            self.tables[device] = load(self.folder / f"{device}_{self.corner.name}.npz")
        return self.tables[device]

    def vgs(self, device: str, current_density: float, length: float, vds: float | None = None) -> float:
        """VGS at which the device runs current_density (A/um); a diode when vds is None."""
        table = self[device]
        low, high = max(float(table.VGS[1]), float(table.VDS[0])), float(table.VGS[-1])

        def density(vgs):
            return table.value("ID/W", length, vgs, vgs if vds is None else vds)

        if not density(low) < current_density < density(high):
            raise SizingError(f"{device} at {self.corner.name}: {current_density:.3g} A/um outside the table")
        for _ in range(32):
            middle = 0.5 * (low + high)
            if density(middle) < current_density:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def diode_current(devices: Devices, resistance: float, supply: float) -> float:
    """Current of the resistor into the diode-connected NMOS (bisection on the current)."""
    low, high = 1e-10, supply / resistance
    for _ in range(40):
        current = math.sqrt(low * high)
        vgs = devices.vgs("nfet_01v8", current / DIODE_W, BIAS_L)
        if (supply - vgs) / resistance > current:
            low = current
        else:
            high = current
    return math.sqrt(low * high)


def reference_current(devices: Devices, resistance: float, coefficients: bool = False) -> float:
    """Bias current at a corner for a resistor of the given nominal value.

    The kit's temperature coefficients are applied only when asked, because
    ngspice drops them and the rows are simulated without.
    """
    c = devices.corner
    scale = (kit.resistance(RESISTOR_W, 20.0, c.res, c.temp, coefficients)
             / kit.resistance(RESISTOR_W, 20.0, "nom", 27.0, False))
    return diode_current(devices, resistance * scale, c.vdd)


def overlap_per_width(table: Table) -> float:
    """Bound on the gate overlap capacitance per um of one side, in F/um.

    Half the off-state Cgg/W of the shortest device in the table holds one
    side's overlap and part of the gate-bulk term, so it errs high.
    """
    value = 0.5 * table.value("CGG/W", float(table.L[0]), 0.0, SWITCH_VDS)
    if not value > 0:
        raise SizingError(f"{table.path}: no gate capacitance at VGS = 0")
    return value


def channel_charge(table: Table, length: float, width: float, vgs: float) -> float:
    """Gate charge above the off-state overlap, integrated over VGS from the table's Cgg."""
    steps = 40
    off = table.value("CGG/W", length, 0.0, SWITCH_VDS)
    total = 0.0
    for i in range(steps):
        v = vgs * (i + 0.5) / steps
        total += (table.value("CGG/W", length, v, SWITCH_VDS) - off) * vgs / steps
    return max(total, 0.0) * width


def switch_injection(devices: Devices, gate_p: MOS, gate_n: MOS, level: float) -> float:
    """Net charge on the hold node when the gate opens at the given level.

    The PMOS gate rises and leaves positive charge, the NMOS gate falls and
    takes some back.
    """
    supply = devices.corner.vdd
    pmos, nmos = devices["pfet_01v8_lvt"], devices["nfet_01v8_lvt"]
    positive = eq.switch_charge(channel_charge(pmos, gate_p.l, gate_p.w, level),
                                overlap_per_width(pmos) * gate_p.w, supply)
    negative = eq.switch_charge(channel_charge(nmos, gate_n.l, gate_n.w, supply - level),
                                overlap_per_width(nmos) * gate_n.w, supply)
    return abs(positive - negative)


def gate_conductance(devices: Devices, level: float) -> float:
    """On-conductance per um of the PMOS of the transmission gate at the given level."""
    pmos = devices["pfet_01v8_lvt"]
    return pmos.value("ID/W", GATE_P_L, level, SWITCH_VDS) / SWITCH_VDS


def off_current(table: Table, length: float, width: float, reverse: float, vds: float) -> float:
    """Subthreshold current of a switch whose gate is driven reverse volts past its source.

    The tables start at VGS = 0, so the current there is carried down with
    the slope n*UT, n = 1 + gmb/gm, and scaled from the table's lowest VDS
    to the drain voltage by 1 - exp(-VDS/UT). Junction leakage is left out.
    """
    thermal = thermal_voltage(table.temp)
    base = table.value("ID/W", length, 0.0, SWITCH_VDS) * width
    slope = 1 + table.value("GMB/GM", length, 0.0, SWITCH_VDS)
    drain = (1 - math.exp(-vds / thermal)) / (1 - math.exp(-SWITCH_VDS / thermal))
    return base * math.exp(-reverse / (slope * thermal)) * drain


def leakage(devices: Devices, gate_p: MOS, gate_n: MOS, level: float, vds: float) -> float:
    """Off-current of the transmission gate into the hold node at the given level.

    The PMOS gate sits at VPV and the NMOS gate at VSS, so both are reverse
    biased; vds is the far side's largest distance from the hold node.
    """
    supply = devices.corner.vdd
    return (off_current(devices["pfet_01v8_lvt"], gate_p.l, gate_p.w, supply - level, vds)
            + off_current(devices["nfet_01v8_lvt"], gate_n.l, gate_n.w, level, vds))


def comparator_kick(devices: Devices) -> float:
    """Kick charge of the comparator's input pair on the hold node.

    Until the comparator is sized, its pair is taken as the nfet_01v8_lvt
    W 4 L 2 of the plan. Its drains stay biased in both phases, so the step
    that its overlap carries when the later stages wake is taken as a quarter
    of the supply.
    """
    nmos = devices["nfet_01v8_lvt"]
    return overlap_per_width(nmos) * KICK_PAIR.w * devices.corner.vdd / 4


def size(pv_path: Path, limits: Path = LIMITS, tables: Path = TABLES) -> Result:
    cell = pv_cell(pv_path)
    all_corners = [Devices(c, tables) for c in corners(limits)]
    if not all_corners:
        raise SizingError(f"{limits}: no corners")
    figures: dict = {"pv": cell["name"], "k": cell["k"]}

    # time constants from the tracking-lag allocation
    slope = eq.input_slope(SAMPLE_LOW, SAMPLE_HIGH, SAMPLE_FREQUENCY)
    total = eq.lag_time(LAG, slope)
    gate_time, loop_time = GATE_SHARE * total, (1 - GATE_SHARE) * total
    figures.update(slope_v_per_us=slope * 1e-6, lag_time_ns=total * 1e9)

    # hold capacitor and transmission gate, solved together
    capacitance = 1e-12
    for _ in range(20):
        conductance = min(gate_conductance(d, SAMPLE_LOW) for d in all_corners)
        gate_p = MOS(max(0.42, eq.on_width(gate_time / capacitance, conductance)), GATE_P_L)
        injection = max(switch_injection(d, gate_p, GATE_N, level)
                        for d in all_corners for level in (SAMPLE_LOW, SAMPLE_HIGH))
        leak = max(leakage(d, gate_p, GATE_N, level, slope * HOLD_TIME)
                   for d in all_corners for level in (SAMPLE_LOW, SAMPLE_HIGH))
        kick = max(comparator_kick(d) for d in all_corners)
        updated, limiting = eq.hold_capacitor(injection, kick, leak, HOLD_TIME, INJECTION, KICK, DROOP)
        if abs(updated / capacitance - 1) < 1e-4:
            break
        capacitance = updated
    else:
        raise SizingError("hold capacitor and transmission gate did not converge")
    density, width_term = kit.mim_terms("nom")
    hold_side = eq.mim_side(capacitance, density, width_term)
    figures.update(hold_pf=capacitance * 1e12, hold_set_by=limiting, injection_fc=injection * 1e15,
                   kick_fc=kick * 1e15,
                   leakage_pa=leak * 1e12, gate_r_kohm=1e-3 / (conductance * gate_p.w))

    # Miller capacitor and the pair gm it needs
    miller = MILLER_SHARE * capacitance
    miller_side = eq.mim_side(miller, density, width_term)
    gm_needed = eq.tracking_gm(miller, loop_time)
    figures.update(miller_pf=miller * 1e12, gm_needed_us=gm_needed * 1e6)

    # bias resistor: scale it until the pair has gm_needed at its slowest corner
    typical = next((d for d in all_corners if d.corner.name == "tt"), all_corners[0])
    resistance = 3e6
    for _ in range(30):
        reference = diode_current(typical, resistance, typical.corner.vdd)
        pair_density = typical["nfet_01v8_lvt"].sizing(PAIR_GM_ID, PAIR_L, 0.3)[1]
        pair_w = TAIL_UNITS * reference / 2 / pair_density
        gms = {}
        for devices in all_corners:
            c = devices.corner
            for coefficients in (False, True):
                current = TAIL_UNITS * reference_current(devices, resistance, coefficients) / 2
                vgs = devices.vgs("nfet_01v8_lvt", current / pair_w, PAIR_L, 0.3)
                gm = devices["nfet_01v8_lvt"].value("GM/ID", PAIR_L, vgs, 0.3) * current
                key = c.name + ("" if coefficients else " (no tc)")
                gms[key] = gm
        slowest = min(gms, key=gms.get)
        ratio = gms[slowest] / gm_needed
        if abs(ratio - 1) < 1e-3:
            break
        resistance *= ratio ** 1.5
    else:
        raise SizingError("bias resistor did not converge")
    figures.update(reference_na=reference * 1e9, resistance_mohm=resistance * 1e-6,
                   slowest_gm_corner=slowest, pair_gm_us={k: round(v * 1e6, 3) for k, v in gms.items()})

    # mirror wide enough that the pair stays saturated at the top of the input range
    mirror_w = 1.0
    margins = {}
    for devices in all_corners:
        c = devices.corner
        current = TAIL_UNITS * reference_current(devices, resistance) / 2
        vgs_pair = devices.vgs("nfet_01v8_lvt", current / pair_w, PAIR_L, 0.3)
        source_high = SAMPLE_HIGH - vgs_pair
        source_low = SAMPLE_LOW - vgs_pair
        vsg_max = c.vdd - source_high - HEADROOM
        density_max = devices["pfet_01v8_lvt"].value("ID/W", MIRROR_L, vsg_max, vsg_max)
        mirror_w = max(mirror_w, current / density_max)
        margins[c.name] = round(source_low, 3)
    if min(margins.values()) < HEADROOM:
        raise SizingError(f"tail headroom at the bottom of the input range: {margins}")
    mirror_w = math.ceil(mirror_w * 10) / 10
    figures.update(mirror_w=mirror_w, tail_vds=margins)

    # second stage for zero systematic offset at tt
    current = TAIL_UNITS * reference / 2
    vsg = typical.vgs("pfet_01v8_lvt", current / mirror_w, MIRROR_L)
    second_current = SINK_UNITS * reference
    out = typical["pfet_01v8_lvt"].value("ID/W", MIRROR_L, vsg, typical.corner.vdd - 0.8)
    second_w = eq.second_stage_width(mirror_w, out, second_current)
    gm2 = typical["pfet_01v8_lvt"].value("GM/ID", MIRROR_L, vsg, typical.corner.vdd - 0.8) * second_current
    figures.update(second_w=second_w, gm2_us=gm2 * 1e6,
                   gm2_needed_us=eq.phase_margin_gm(gm_needed, capacitance, miller) * 1e6)

    # resistor units
    units = math.ceil(resistance / kit.resistance(RESISTOR_W, RESISTOR_MAX_L, coefficients=False))
    unit_l = kit.unit_length(resistance / units, RESISTOR_W)

    def mos(w, l):
        fingers = math.ceil(w / FINGER_MAX - 1e-9)
        return MOS(round(w / fingers, 2) * fingers, l, fingers)

    sizes = Sizes(
        bias_units=units, bias_unit_l=round(unit_l, 2), bias_diode=MOS(DIODE_W, BIAS_L),
        tail=MOS(TAIL_UNITS * DIODE_W, BIAS_L), pair=mos(pair_w, PAIR_L), mirror=mos(mirror_w, MIRROR_L),
        second=mos(second_w, MIRROR_L), sink=MOS(SINK_UNITS * DIODE_W, BIAS_L),
        miller_side=round(miller_side, 2), gate_n=GATE_N, gate_p=mos(gate_p.w, gate_p.l),
        park_n=PARK_N, park_p=PARK_P, hold_side=round(hold_side, 2))
    return Result(sizes, figures)
