"""Testbench schematics, each with its measurements as ngspice control text."""

from __future__ import annotations

from pathlib import Path

from novum import sizing
from novum.schematic import Part, write_testbench

FIRST_HOLD = 10
HOLDS = 10


def clock_source(name: str = "VCLK") -> Part:
    high = sizing.SAMPLE_TIME - sizing.EDGE
    value = f"PULSE(0 {{vdd}} 0 {sizing.EDGE:g} {sizing.EDGE:g} {high:g} {sizing.PERIOD:g})"
    return Part("devices/vsource.sym", name, {"p": "CLK", "m": "0"}, {"value": value})


def supply(name: str, net: str, value: str = "{vdd}") -> Part:
    return Part("devices/vsource.sym", name, {"p": net, "m": "0"}, {"value": value})


def sample_code() -> str:
    """Sample error of every hold over the second input period.

    error_mv = VSAH at the end of hold k minus VIN at the falling edge before it
    """
    middle = (sizing.SAMPLE_LOW + sizing.SAMPLE_HIGH) / 2
    amplitude = (sizing.SAMPLE_HIGH - sizing.SAMPLE_LOW) / 2
    period, sample = sizing.PERIOD, sizing.SAMPLE_TIME
    stop = (FIRST_HOLD + HOLDS) * period
    return f"""* sample error of focv_sample_hold, biased by focv_bias
.param vin_mid={middle:g} vin_amp={amplitude:g} vin_freq={sizing.SAMPLE_FREQUENCY:g}
.param period={period:g} sample={sample:g}
.ic v(VSAH)={middle:g}
.control
set num_threads=1
tran 10n {stop + 10e-9:g}
let k = {FIRST_HOLD}
while k < {FIRST_HOLD + HOLDS}
  let fall = {period:g} * k + {sample:g}
  let rise = {period:g} * (k + 1)
  meas tran vin_fall find v(VIN) at=$&fall
  meas tran vsah_end find v(VSAH) at=$&rise
  let error_mv = (vsah_end - vin_fall) * 1000
  print error_mv
  let k = k + 1
end
quit 0
.endc
"""


def sample(folder: Path) -> Path:
    parts = [
        Part("focv_bias.sym", "XBIAS", {"VPV": "VPV", "NBIAS": "NBIAS", "VSS": "0"}, {}),
        Part("focv_sample_hold.sym", "XSH",
             {"VPV": "VPV", "CLK": "CLK", "PD_EN": "PD_EN", "VIN": "VIN", "NBIAS": "NBIAS",
              "VSAH": "VSAH", "VSS": "0"}, {}),
        supply("VPV", "VPV"),
        supply("VPD", "PD_EN"),
        clock_source(),
        supply("VIN", "VIN", "SIN({vin_mid} {vin_amp} {vin_freq})"),
    ]
    return write_testbench("sample", parts, sample_code(), folder)
