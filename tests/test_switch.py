import tomllib

import pytest
from conftest import LIMITS, PV, TABLES

from novum import config, equations as eq, spice
from novum.kits import kit
from novum.sizing import Devices, SizingError, charge_switch

CORNERS = [Devices(corner, TABLES) for corner in config.corners(LIMITS)]
LEAKY = next(devices for devices in CORNERS if devices.corner.name == "ff")
STORE = 1e-6
K = config.pv_cell(PV).k
TIME = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"]
            if row["name"] == "vmpp_settling") * 1e-3
ON_FRACTION = 0.3
ALLOCATION = 0.2e-6

# pfet_01v8_lvt ID/W between table widths was within 12 % of ngspice
TOLERANCE = 0.15


@pytest.fixture(scope="module")
def sized():
    return charge_switch(CORNERS, LEAKY, kit.PMOS_LVT, STORE, K, TIME, ON_FRACTION, ALLOCATION)


def slowest(switch):
    """Corner whose charge needs the widest switch at the sized length and fingers."""
    finger = switch.w / switch.nf

    def width(devices):
        vpv = devices.corner.vdd
        return eq.charge_width(STORE, 0.99 * K * vpv, TIME, ON_FRACTION,
                               lambda v: devices[kit.PMOS_LVT].value("ID/W", switch.l, finger, vpv, vpv - v))

    return max(CORNERS, key=width)


def test_charge_switch_takes_the_widest_corner_in_any_order(sized):
    switch, _ = sized
    again, _ = charge_switch(CORNERS[::-1], LEAKY, kit.PMOS_LVT, STORE, K, TIME, ON_FRACTION, ALLOCATION)
    assert again == switch


def test_charge_switch_takes_the_next_length_just_past_the_allocation(sized):
    switch, tried = sized
    leak = tried[switch.l]["leak_na"] * 1e-9
    longer, _ = charge_switch(CORNERS, LEAKY, kit.PMOS_LVT, STORE, K, TIME, ON_FRACTION, leak * 0.99)
    assert longer.l > switch.l
    same, _ = charge_switch(CORNERS, LEAKY, kit.PMOS_LVT, STORE, K, TIME, ON_FRACTION, leak * 1.01)
    assert same == switch


def test_charge_switch_refuses_an_allocation_that_no_length_meets():
    with pytest.raises(SizingError):
        charge_switch(CORNERS, LEAKY, kit.PMOS_LVT, STORE, K, TIME, ON_FRACTION, 1e-12)


def run(devices, lines, control, folder, stem):
    c = devices.corner
    deck = "\n".join([f"* output switch at {c.name}", *kit.model_lines(c.process, c.res, c.cap),
                      f".temp {c.temp:g}", *lines, ".control", *control, "quit 0", ".endc", ".end", ""])
    return kit.ngspice(deck, folder, stem)


@pytest.mark.slow
def test_charge_time_against_a_transient(sized, tmp_path):
    # conducting without pause into C / on-fraction takes as long as the clocked charge of C
    switch, _ = sized
    devices = slowest(switch)
    vpv = devices.corner.vdd
    end = 0.99 * K * vpv
    lines = [f"vpv VPV 0 {vpv:g}",
             kit.mos_instance("xs", ["VSTORE", "0", "VPV", "VPV"], kit.PMOS_LVT, switch.w, switch.l, switch.nf),
             f"cs VSTORE 0 {STORE / ON_FRACTION:g}", ".ic v(VSTORE)=0"]
    control = [f"tran 10u {2 * TIME:g} uic", f"meas tran settle when v(VSTORE)={end:g} rise=1"]
    found = spice.measured(run(devices, lines, control, tmp_path, "charge"), ["settle"])
    assert found.get("settle") == pytest.approx(TIME, rel=TOLERANCE)


@pytest.mark.slow
def test_switch_leak_against_an_operating_point(sized, tmp_path):
    switch, tried = sized
    vpv = LEAKY.corner.vdd
    lines = [f"vpv VPV 0 {vpv:g}", "vstore VSTORE 0 0",
             kit.mos_instance("xs", ["VSTORE", "VPV", "VPV", "VPV"], kit.PMOS_LVT, switch.w, switch.l, switch.nf)]
    output = run(LEAKY, lines, ["op", "let leak = abs(vstore#branch)", "print leak"], tmp_path, "leak")
    assert spice.printed(output, "leak") == pytest.approx(tried[switch.l]["leak_na"] * 1e-9, rel=TOLERANCE)
