"""focv_comparator: VSAH against VSTORE, enabling the output switch during the hold phase."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from novum import benches, spice
from novum import equations as eq
from novum.cells import focv_bias as bias
from novum.cells.focv_sample_hold import SAMPLE_HIGH, SAMPLE_LOW
from novum.circuit import MOS, Cell, Instance
from novum.config import Corner
from novum.gates import DELAY_N, DELAY_P, LOGIC_N, LOGIC_P, inverter, nand
from novum.kits import kit
from novum.sizing import (Design, Devices, SizingError, finger_width, fingers, matched, mismatch_coefficients,
                          overlap_per_width, solve_width)
from novum.xschem import Part, write_testbench

NAME = "focv_comparator"
PORTS = {"VDD": "inout", "CLK": "in", "PD_EN": "in", "INP": "in", "INN": "in", "NBIAS": "in", "EN": "out",
         "VSS": "inout"}
PROBES: tuple[str, ...] = ()
BENCHES = ("tb_offset", "tb_kick")

# input pair, enclosed by its own guard ring in the layout
PAIR = ("M1", "M2")
PAIR_GATES = ("INP", "INN")

# offset budget (the comparator_offset row takes |mean| + 3 sigma against 12 mV)
OFFSET_LIMIT = 12e-3
SYSTEMATIC = 1e-3
AIM = 8e-3
SIGMA_ALLOCATION = 2.3e-3

# design choices
PAIR_L, MIRROR_L, SECOND_L = 8.0, 4.0, 1.0
TAIL, SINK = MOS(2 * bias.DIODE_W, bias.BIAS_L), MOS(2 * bias.DIODE_W, bias.BIAS_L)
HEADROOM = 0.1
PAIR_VDS = 0.3

# CLK delay stages: the later stages wake after WAKE_STAGE, EN is released after BLANK_STAGE
WAKE_STAGE, BLANK_STAGE = 5, 15


@dataclass
class Sizes:
    tail: MOS
    pair: MOS
    mirror: MOS
    second: MOS
    sink: MOS


# sizing

def lowest_supply(corners: list[Devices]) -> float:
    return min(devices.corner.vdd for devices in corners)


def pair_bias(devices: Devices, resistance: float, pair: MOS, level: float) -> tuple[float, float]:
    """Current of each side of the pair and its VGS with both inputs at level."""
    vgs = 0.5
    for _ in range(30):
        current = bias.copy_current(devices, resistance, TAIL, level - vgs) / 2
        found = devices.vgs(kit.NMOS_LVT, current / pair.w, pair.l, finger_width(pair), PAIR_VDS)
        if abs(found - vgs) < 1e-5:
            return current, found
        vgs = found
    raise SizingError(f"{NAME}: pair bias at {devices.corner.name}, input {level} V, did not converge")


def mirror_floor(corners: list[Devices], resistance: float, pair: MOS, supply: float) -> float:
    """Narrowest mirror whose VSG leaves the pair HEADROOM at the top of the input range and the lowest supply."""
    width = 1.0
    for devices in corners:
        current, vgs = pair_bias(devices, resistance, pair, SAMPLE_HIGH)
        vsg_max = supply - (SAMPLE_HIGH - vgs) - HEADROOM
        table = devices[kit.PMOS_LVT]
        for _ in range(20):
            needed = current / table.value("ID/W", MIRROR_L, finger_width(fingers(width, MIRROR_L)), vsg_max, vsg_max)
            if needed <= width * (1 + 1e-6):
                break
            width = needed
    return width


def gm_ids(devices: Devices, resistance: float, pair: MOS, mirror: MOS) -> tuple[float, float]:
    """gm/ID of the pair and of the mirror with both inputs in the middle of the range."""
    middle = (SAMPLE_LOW + SAMPLE_HIGH) / 2
    current, vgs = pair_bias(devices, resistance, pair, middle)
    vsg = devices.vgs(kit.PMOS_LVT, current / mirror.w, MIRROR_L, finger_width(mirror))
    return (devices[kit.NMOS_LVT].value("GM/ID", pair.l, finger_width(pair), vgs, PAIR_VDS),
            devices[kit.PMOS_LVT].value("GM/ID", MIRROR_L, finger_width(mirror), vsg, vsg))


def size(design: Design) -> None:
    resistance = design.bias_resistance
    if resistance is None:
        raise SizingError(f"{NAME}: no block has set the bias resistance")
    corners, typical = design.corners, design.typical
    supply = lowest_supply(corners)
    coefficients = mismatch_coefficients(typical.folder)
    sigma = eq.comparator_sigma(OFFSET_LIMIT, SYSTEMATIC, AIM, SIGMA_ALLOCATION)

    # pair and mirror areas from the offset budget, the mirror held at its headroom floor
    # the widths move halfway (in log) each round, because the mirror's gm/ID and floor follow them
    pair_w, mirror_w = 4.0, 10.0
    for _ in range(60):
        pair, mirror = fingers(pair_w, PAIR_L), fingers(mirror_w, MIRROR_L)
        pair_gm_id, mirror_gm_id = gm_ids(typical, resistance, pair, mirror)
        floor = mirror_floor(corners, resistance, pair, supply)
        pair_area, mirror_area = eq.offset_areas(
            sigma, matched(coefficients[kit.NMOS_LVT], pair_gm_id),
            matched(coefficients[kit.PMOS_LVT], mirror_gm_id), floor * MIRROR_L)
        wanted = max(kit.FINGER_WIDTH, pair_area / PAIR_L), max(floor, mirror_area / MIRROR_L)
        if abs(wanted[0] / pair_w - 1) < 1e-3 and abs(wanted[1] / mirror_w - 1) < 1e-3:
            break
        pair_w, mirror_w = math.sqrt(pair_w * wanted[0]), math.sqrt(mirror_w * wanted[1])
    else:
        raise SizingError(f"{NAME}: pair and mirror did not converge")
    pair = fingers(math.ceil(wanted[0] * 10) / 10, PAIR_L)
    mirror = fingers(math.ceil(wanted[1] * 10) / 10, MIRROR_L)
    pair_matched = matched(coefficients[kit.NMOS_LVT], pair_gm_id)
    mirror_matched = matched(coefficients[kit.PMOS_LVT], mirror_gm_id)

    # headroom at both ends of the input range
    tail_vds, pair_vds = {}, {}
    for devices in corners:
        name = devices.corner.name
        tail_vds[name] = round(SAMPLE_LOW - pair_bias(devices, resistance, pair, SAMPLE_LOW)[1], 3)
        current, vgs = pair_bias(devices, resistance, pair, SAMPLE_HIGH)
        vsg = devices.vgs(kit.PMOS_LVT, current / mirror.w, MIRROR_L, finger_width(mirror))
        pair_vds[name] = round(supply - vsg - (SAMPLE_HIGH - vgs), 3)
    if min(tail_vds.values()) < HEADROOM or min(pair_vds.values()) < HEADROOM - 1e-3:
        raise SizingError(f"{NAME}: headroom below {HEADROOM} V, tail {tail_vds}, pair {pair_vds}")

    # second stage trips with both first-stage drains at the same voltage
    middle = (SAMPLE_LOW + SAMPLE_HIGH) / 2
    current = pair_bias(typical, resistance, pair, middle)[0]
    vsg = typical.vgs(kit.PMOS_LVT, current / mirror.w, MIRROR_L, finger_width(mirror))
    trip = typical.corner.vdd / 2
    sink_current = bias.copy_current(typical, resistance, SINK, trip)
    pmos = typical[kit.PMOS_LVT]
    second = solve_width(
        lambda width: eq.second_stage_width(
            mirror.w, pmos.value("ID/W", SECOND_L, width, vsg, typical.corner.vdd - trip), sink_current),
        mirror.w, SECOND_L)

    # charge that a full swing of the pair's drain puts on the hold node
    overlap = overlap_per_width(typical[kit.NMOS_LVT], finger_width(pair)) * pair.w

    design.sizes[NAME] = Sizes(tail=TAIL, pair=pair, mirror=mirror, second=second, sink=SINK)
    design.figures[NAME] = {
        "sigma_target_mv": sigma * 1e3,
        "offset_sigma_mv": eq.pair_offset(pair_matched, pair.w * pair.l, mirror_matched, mirror.w * mirror.l) * 1e3,
        "pair_area_um2": pair_area, "mirror_area_um2": mirror_area, "mirror_floor_w": floor,
        "pair_gm_id": pair_gm_id, "mirror_gm_id": mirror_gm_id,
        "pair_current_na": current * 1e9, "sink_current_na": sink_current * 1e9,
        "tail_vds": tail_vds, "pair_vds": pair_vds, "supply_for_headroom": supply,
        "pair_overlap_ff": overlap * 1e15,
    }


# circuit

def build(design: Design) -> Cell:
    """The comparator of the design's sizes.

    CLK passes through BLANK_STAGE delay inverters (c1 to c15). The later
    stages are awake while CLK and c5 are both low, or always with PD_EN low,
    and EN is released while CLK and c15 are both low.
    """
    sizes: Sizes = design.sizes[NAME]
    cell = Cell(NAME, list(PORTS), directions=PORTS)
    p, m, t, s, k = sizes.pair, sizes.mirror, sizes.tail, sizes.second, sizes.sink

    # input stage, biased in both phases
    # INP takes the diode side, whose drain barely moves, because the other drain swings by
    # about 0.8 V at a decision and left M2 in triode, which drew 4 mV from a 1 pF hold node
    cell.add("M1", kit.NMOS_LVT, p.w, p.l, p.nf, d="n1", g="INP", s="src", b="VSS")
    cell.add("M2", kit.NMOS_LVT, p.w, p.l, p.nf, d="n2", g="INN", s="src", b="VSS")
    cell.add("M3", kit.PMOS_LVT, m.w, m.l, m.nf, d="n1", g="n1", s="VDD", b="VDD")
    cell.add("M4", kit.PMOS_LVT, m.w, m.l, m.nf, d="n2", g="n1", s="VDD", b="VDD")
    cell.add("M5", kit.NMOS, t.w, t.l, t.nf, d="src", g="NBIAS", s="VSS", b="VSS")

    # second stage
    cell.add("M6", kit.PMOS_LVT, s.w, s.l, s.nf, d="out", g="n2", s="VDD", b="VDD")
    cell.add("M7", kit.NMOS, k.w, k.l, k.nf, d="sink", g="NBIAS", s="VSS", b="VSS")

    # the sink is cut in its drain and its gate stays on NBIAS, because charging a switched
    # tail gate from NBIAS moved the pair's tail and kicked INP by about 4 mV at the falling edge
    cell.add("MS", LOGIC_N[0], *LOGIC_N[1:], d="out", g="awake", s="sink", b="VSS")

    # the pull-up acts on out rather than n2, so that the first stage sees no clock edge
    cell.add("M8", LOGIC_P[0], *LOGIC_P[1:], d="out", g="awake", s="VDD", b="VDD")

    # phase drivers
    chain = ["CLK"] + [f"c{i}" for i in range(1, BLANK_STAGE + 1)]
    for i in range(BLANK_STAGE):
        inverter(cell, f"D{i + 1}", chain[i], chain[i + 1], n=DELAY_N, p=DELAY_P)
    nand(cell, "GH", ["c1", f"c{WAKE_STAGE}"], "asleep")
    nand(cell, "GA", ["asleep", "PD_EN"], "awake")

    # output gating
    inverter(cell, "I1", "out", "decided")
    nand(cell, "GE", ["decided", "c1", f"c{BLANK_STAGE}"], "enb")
    inverter(cell, "GO", "enb", "EN")
    return cell


# testbenches

OFFSET_INPUT = 0.8
OFFSET_SPAN = 0.04
# a coarse sweep over the whole span finds the trip within one coarse step, and a fine sweep of
# two coarse steps each side reads it, 122 points in place of the 801 of one fine sweep; each
# dc leaves a new plot, so half is set again for the second
OFFSET_COARSE = 1e-3
OFFSET_STEP = 0.1e-3
OFFSET_WINDOW = 2 * OFFSET_COARSE


def offset_code() -> str:
    """INN where EN falls, minus INP, in mV."""
    return f"""* input offset of focv_comparator, biased by focv_bias
.control
set num_threads=1
dc VINN {OFFSET_INPUT - OFFSET_SPAN:g} {OFFSET_INPUT + OFFSET_SPAN:g} {OFFSET_COARSE:g}
let half = 0.5 * v(VDD)[0]
meas dc coarse find v(INN) when v(EN)=$&half fall=1
let lo = coarse - {OFFSET_WINDOW:g}
let hi = coarse + {OFFSET_WINDOW:g}
dc VINN $&lo $&hi {OFFSET_STEP:g}
let half = 0.5 * v(VDD)[0]
meas dc trip find v(INN) when v(EN)=$&half fall=1
let offset_mv = (trip - {OFFSET_INPUT:g}) * 1000
print offset_mv
quit 0
.endc
"""


def comparator_part() -> Part:
    return Part(f"{NAME}.sym", "XCMP",
                {"VDD": "VDD", "CLK": "CLK", "PD_EN": "PD_EN", "INP": "INP", "INN": "INN", "NBIAS": "NBIAS",
                 "EN": "EN", "VSS": "0"}, {})


def bias_part() -> Part:
    return Part(f"{bias.NAME}.sym", "XBIAS", {"VDD": "VDD", "NBIAS": "NBIAS", "VSS": "0"}, {})


def offset(folder: Path) -> Path:
    parts = [
        bias_part(), comparator_part(),
        benches.supply("VDD", "VDD"),
        benches.supply("VPD", "PD_EN"),
        benches.supply("VCLK", "CLK", "0"),
        benches.supply("VINP", "INP", f"{OFFSET_INPUT:g}"),
        benches.supply("VINN", "INN", f"{OFFSET_INPUT:g}"),
    ]
    return write_testbench("offset", parts, offset_code(), folder)


# kick bench timing: one sample phase, the hold, and the start of the next sample
KICK_LEVEL = 0.8
KICK_CAPACITANCE = 1e-12
KICK_OVERDRIVE = 0.01
DECISION_DELAY = 1.5e-6
DECISION_RAMP = 100e-9
SETTLE = 50e-9
AFTER_RISE = 600e-9
KICK_STEPS = ("fall", "decision", "rise")


def kick_times() -> dict[str, float]:
    fall = benches.SAMPLE_TIME
    decision = fall + DECISION_DELAY
    rise = benches.PERIOD
    return {"fall": fall, "decision": decision, "rise": rise}


def inn_source() -> str:
    decision = kick_times()["decision"]
    high, low = KICK_LEVEL + KICK_OVERDRIVE, KICK_LEVEL - KICK_OVERDRIVE
    return f"PWL(0 {high:g} {decision:g} {high:g} {decision + DECISION_RAMP:g} {low:g})"


def kick_code() -> str:
    """INP steps in mV at the falling edge, at the decision and at the rising edge.

    INN starts above INP, so the second stage wakes towards EN low, and falls
    below it during the hold. en_blank_v is the highest EN before the
    decision and en_decided_v is EN just before the rising edge.
    """
    times = kick_times()
    fall, decision, rise = times["fall"], times["decision"], times["rise"]
    return f"""* hold-node kicks of focv_comparator, biased by focv_bias
.ic v(INP)={KICK_LEVEL:g}
.control
set num_threads=1
tran 1n {rise + AFTER_RISE:g} 0 5n
meas tran before_fall find v(INP) at={fall - SETTLE:g}
meas tran before_decision find v(INP) at={decision - SETTLE:g}
meas tran before_rise find v(INP) at={rise - SETTLE:g}
meas tran after_rise find v(INP) at={rise + AFTER_RISE - SETTLE:g}
meas tran en_blank_v max v(EN) from={fall:g} to={decision:g}
meas tran en_decided_v find v(EN) at={rise - SETTLE:g}
let kick_fall_mv = (before_decision - before_fall) * 1000
let kick_decision_mv = (before_rise - before_decision) * 1000
let kick_rise_mv = (after_rise - before_rise) * 1000
print kick_fall_mv kick_decision_mv kick_rise_mv en_blank_v en_decided_v
quit 0
.endc
"""


def kick(folder: Path) -> Path:
    parts = [
        bias_part(), comparator_part(),
        Part("devices/capa.sym", "CHOLD", {"p": "INP", "m": "0"}, {"value": f"{KICK_CAPACITANCE:g}"}),
        benches.supply("VDD", "VDD"),
        benches.supply("VPD", "PD_EN"),
        benches.clock_source(),
        benches.supply("VINN", "INN", inn_source()),
    ]
    return write_testbench("kick", parts, kick_code(), folder)


def testbenches(design: Design, folder: Path) -> list[Path]:
    return [offset(folder), kick(folder)]


# kick check

KICK_CORNERS = ("ss", "ff")

# allocations of the comparator kicks: the hold steps go into the sample error (0.5 mV, which
# also meets the 1.0 mV of the VSAH error), the decision into the hold droop (0.5 mV), and the
# rising-edge step must be taken out by the buffer within the sample error's 0.5 mV
KICK_ALLOCATIONS = {"fall": 0.5, "decision": 0.5, "rise": 0.5, "hold": 0.5}


class KickError(RuntimeError):
    pass


def subcircuit_text(cell: Cell, folder: Path) -> str:
    """The netlist FOLDER/NAME.spice of CELL, which must define the cell with the same ports in order."""
    path = Path(folder) / f"{cell.name}.spice"
    try:
        text = path.read_text()
        circuits = spice.parse_netlist(text).subcircuits
    except (OSError, ValueError) as error:
        raise KickError(f"no netlist of {cell.name} that can be read: {error}") from error
    if cell.name not in circuits:
        raise KickError(f"{path} does not define {cell.name}")
    if circuits[cell.name].ports != cell.ports:
        raise KickError(f"{path}: ports {' '.join(circuits[cell.name].ports)}, expected {' '.join(cell.ports)}")
    return text


def kick_deck(design: Design, corner: Corner, netlists: Path | None = None) -> str:
    """The kick bench at CORNER, on the schematic cells or on the netlists in NETLISTS (extracted ones)."""
    bias_cell, comparator = bias.build(design), build(design)
    if netlists is None:
        texts = [bias_cell.spice(), comparator.spice()]
    else:
        texts = [subcircuit_text(bias_cell, netlists), subcircuit_text(comparator, netlists)]
    clock = benches.clock_source().properties["value"].replace("{vdd}", f"{corner.vdd:g}")
    return "\n".join([
        f"* focv_comparator kicks at {corner.name}",
        *kit.model_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        *texts,
        f"vdd VDD 0 {corner.vdd:g}",
        f"vpd PD_EN 0 {corner.vdd:g}",
        f"vclk CLK 0 {clock}",
        f"vinn INN 0 {inn_source()}",
        f"chold INP 0 {KICK_CAPACITANCE:g}",
        Instance("BIAS", bias_cell, {"VDD": "VDD", "NBIAS": "NBIAS", "VSS": "0"}).spice(),
        Instance("CMP", comparator, {"VDD": "VDD", "CLK": "CLK", "PD_EN": "PD_EN", "INP": "INP", "INN": "INN",
                                     "NBIAS": "NBIAS", "EN": "EN", "VSS": "0"}).spice(),
        kick_code(), ".end", ""])


def read_kicks(output: str, supply: float) -> dict[str, float]:
    """Steps in mV from one run, and their sum over the hold; fails on a missing value or no decision."""
    try:
        steps = {step: spice.printed(output, f"kick_{step}_mv") for step in KICK_STEPS}
        blank, decided = spice.printed(output, "en_blank_v"), spice.printed(output, "en_decided_v")
    except (spice.SpiceError, ValueError) as error:
        raise KickError(f"kick bench output: {error}") from error
    if not all(math.isfinite(value) for value in [*steps.values(), blank, decided]):
        raise KickError(f"kick bench output is not finite: {steps}, {blank}, {decided}")
    if blank >= supply / 2:
        raise KickError(f"EN rose to {blank:.3f} V during the blanking before the decision")
    if decided <= supply / 2:
        raise KickError(f"EN is {decided:.3f} V at the end of the hold: no decision")
    steps["hold"] = steps["fall"] + steps["decision"]
    return steps


def check_kicks(found: dict[str, dict[str, float]]) -> tuple[list[str], dict[str, tuple[str, float]]]:
    """Steps over their allocations, and the worst corner and step of each kind."""
    if not found:
        raise KickError("no kick figures")
    failures, worst = [], {}
    for step, allocation in KICK_ALLOCATIONS.items():
        for corner, steps in found.items():
            if step not in steps:
                raise KickError(f"{corner}: no {step} step")
            value = steps[step]
            if step not in worst or abs(value) > abs(worst[step][1]):
                worst[step] = (corner, value)
            if abs(value) > allocation:
                failures.append(f"{step} at {corner}: {value:+.3f} mV against {allocation} mV")
    return failures, worst


def run_kicks(design: Design, corners: list[Corner], folder: Path,
              netlists: Path | None = None) -> dict[str, dict[str, float]]:
    found = {}
    for corner in corners:
        output = kit.ngspice(kick_deck(design, corner, netlists), Path(folder) / corner.name, "kick")
        found[corner.name] = read_kicks(output, corner.vdd)
    return found
