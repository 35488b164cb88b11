"""Figures that the sizing predicts, against ngspice on the schematic netlist."""

from __future__ import annotations

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

from novum import benches
from novum.cells import focv_bias, focv_divider, focv_sample_hold
from novum.config import Corner
from novum.kits import kit
from novum.netlist import netlist
from novum.sizing import Design
from novum.spice import SpiceError, measured
from novum.xschem import write_hierarchy

TOLERANCE = 0.2

# the injection step is taken at tt with a DC input in the middle of the sample range
INJECTION_CORNER = "tt"
INJECTION_LEVEL = 0.8


class PredictionError(ValueError):
    pass


@dataclass
class Prediction:
    name: str
    unit: str
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        """Predicted over simulated, less one; signs must agree."""
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)) or self.simulated == 0:
            raise PredictionError(f"{self.name}: no valid values (predicted {self.predicted}, "
                                  f"simulated {self.simulated})")
        return self.predicted / self.simulated - 1


def check(predictions: list[Prediction], tolerance: float = TOLERANCE) -> list[str]:
    """A line for each prediction; raises if any lies more than tolerance from its simulation."""
    if not predictions:
        raise PredictionError("no predictions to compare")
    lines, misses = [], []
    for item in predictions:
        error = item.error
        status = "pass" if abs(error) <= tolerance else "FAIL"
        line = (f"{item.name}: predicted {item.predicted:.4g} {item.unit}, simulated {item.simulated:.4g} "
                f"{item.unit}, error {error:+.1%} {status}")
        lines.append(line)
        if status == "FAIL":
            misses.append(line)
    if misses:
        raise PredictionError(f"{len(misses)} of {len(predictions)} predictions miss by more than "
                              f"{tolerance:.0%}: " + "; ".join(misses))
    return lines


# injection

def injection_deck(design: Design, where: Corner, level: float) -> str:
    """VSAH across the falling CLK edge of the second period, with VIN held at level."""
    vdd = where.vdd
    top = focv_sample_hold.build(design)
    cells = [*top.subcells(), top, focv_bias.build(design)]
    fall = benches.PERIOD + benches.SAMPLE_TIME
    high = benches.SAMPLE_TIME - benches.EDGE
    return "\n".join([
        f"* injection step of focv_sample_hold at {where.name}, {where.temp:g} C, VDD = {vdd:g} V, VIN = {level:g} V",
        *kit.model_lines(where.process, where.res, where.cap),
        f".temp {where.temp:g}",
        *(cell.spice() for cell in cells),
        "xbias VDD NBIAS 0 focv_bias",
        "xsh VDD CLK PD_EN VIN NBIAS VSAH 0 focv_sample_hold",
        f"vdd VDD 0 {vdd:g}",
        f"vpd PD_EN 0 {vdd:g}",
        f"vin VIN 0 {level:g}",
        f"vclk CLK 0 PULSE(0 {vdd:g} 0 {benches.EDGE:g} {benches.EDGE:g} {high:g} {benches.PERIOD:g})",
        f".ic v(VSAH)={level:g}",
        ".control",
        "set num_threads=1",
        "option reltol=1e-5",
        f"tran 1n {fall + 400e-9:g}",

        # step_mv = VSAH 300 ns after the falling edge minus VSAH 2 ns before it
        f"meas tran vsah_before find v(VSAH) at={fall - 2e-9:g}",
        f"meas tran vsah_after find v(VSAH) at={fall + 300e-9:g}",
        "let step_mv = (vsah_after - vsah_before) * 1000",
        "print step_mv",
        "quit 0", ".endc", ".end", ""])


def injection_step(design: Design, where: Corner, level: float, folder: Path) -> float:
    """Simulated VSAH step at the falling edge, in mV."""
    output = kit.ngspice(injection_deck(design, where, level), folder, f"injection_{where.name}")
    try:
        values = measured(output, ["step_mv"])
    except SpiceError as error:
        raise PredictionError(str(error)) from error
    if values.get("step_mv") is None:
        raise PredictionError(f"no injection step at {where.name}")
    return values["step_mv"]


def injection(design: Design, folder: Path) -> Prediction:
    """The sizing's injection charge over the hold capacitance, against the simulated step."""
    devices = next((d for d in design.corners if d.corner.name == INJECTION_CORNER), None)
    if devices is None:
        raise PredictionError(f"no corner {INJECTION_CORNER} for the injection step")
    sizes = design.sizes[focv_sample_hold.NAME]
    hold = design.figures[focv_sample_hold.NAME]["hold_pf"] * 1e-12
    charge = focv_sample_hold.switch_injection(devices, sizes.gate_p, sizes.gate_n, INJECTION_LEVEL)
    simulated = injection_step(design, devices.corner, INJECTION_LEVEL, Path(folder))
    return Prediction(f"injection step at {INJECTION_CORNER}, VIN {INJECTION_LEVEL:g} V", "mV",
                      charge / hold * 1e3, simulated)


# divider current

DIVIDER_CORNER = "tt"
XSCHEMRC = Path(__file__).resolve().parents[1] / "xschem" / "xschemrc"


def divider_current_deck(netlist: str, where: Corner, voltage: float) -> str:
    """Operating point of the netlisted focv_divider with VPV at voltage."""
    return "\n".join([
        f"* current of focv_divider at {where.name}, {where.temp:g} C, VPV = {voltage:g} V",
        *kit.model_lines(where.process, where.res, where.cap),
        f".temp {where.temp:g}",
        netlist,
        f"vpv VPV 0 {voltage:g}",
        f"xdivider VPV VMPP 0 {focv_divider.NAME}",
        ".control",
        "op",
        "let current_na = -i(vpv) * 1e9",
        "print current_na",
        "quit 0", ".endc", ".end", ""])


def divider_current(design: Design, folder: Path) -> Prediction:
    """Voc over the divider's resistance from the kit's model terms, against the VPV current in ngspice.

    The divider is written by the xschem writer and netlisted by xschem, so the simulated
    current is that of the schematic.
    """
    devices = next((d for d in design.corners if d.corner.name == DIVIDER_CORNER), None)
    if devices is None:
        raise PredictionError(f"no corner {DIVIDER_CORNER} for the divider current")
    where, voltage = devices.corner, design.pv.voc
    sizes = design.sizes[focv_divider.NAME]
    resistance = (sizes.lower + sizes.upper) * kit.resistance(
        focv_divider.UNIT_W, sizes.unit_l, where.res, coefficients=False, process=where.process)

    folder = Path(folder)
    schematics = folder / "xschem"
    schematics.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(XSCHEMRC, schematics / "xschemrc")
    write_hierarchy(focv_divider.build(design), schematics)
    text = netlist(schematics / f"{focv_divider.NAME}.sch", folder / "netlist").read_text()

    output = kit.ngspice(divider_current_deck(text, where, voltage), folder, f"divider_{where.name}")
    try:
        simulated = measured(output, ["current_na"]).get("current_na")
    except SpiceError as error:
        raise PredictionError(str(error)) from error
    if simulated is None:
        raise PredictionError(f"no divider current at {where.name}")
    return Prediction(f"divider current at {where.name}, VPV {voltage:g} V", "nA",
                      voltage / resistance * 1e9, simulated)
