import pytest

from novum import blocks
from novum.blocks import MOS, Sizes

SIZES = Sizes(bias_units=4, bias_unit_l=20.0, bias_diode=MOS(1, 4), tail=MOS(2, 4), pair=MOS(2, 4),
              mirror=MOS(8, 2), second=MOS(40, 2), sink=MOS(5, 4), miller_side=16.0,
              gate_n=MOS(0.42, 0.15), gate_p=MOS(0.8, 0.35), park_n=MOS(0.42, 0.15),
              park_p=MOS(0.42, 0.35), hold_side=23.0)


def devices():
    return [*blocks.bias(SIZES).flat(), *blocks.sample_hold(SIZES).flat()]


def test_no_pfet_01v8_anywhere():
    assert not [d.name for d in devices() if d.model == "pfet_01v8"]


def test_logic_pull_ups_are_long():
    # phase drivers are D* and G*, the only PMOS whose source is VPV and whose gate is a logic net
    pulls = [d for d in blocks.sample_hold(SIZES).devices if d.kind == "pmos" and d.name[0] in "DG"]
    assert len(pulls) == 11
    assert all(d.l >= 1.0 for d in pulls)
    pull_up = [d for d in blocks.buffer(SIZES).devices if d.name == "M8"]
    assert pull_up and pull_up[0].l >= 1.0


def test_every_nmos_body_is_the_substrate():
    for cell in (blocks.bias(SIZES), blocks.sample_hold(SIZES)):
        for device in cell.flat():
            if device.kind == "nmos":
                assert device.pins["b"] == "VSS", device.name
            if device.kind == "pmos":
                assert device.pins["b"] == "VPV", device.name


def test_buffer_feedback_goes_to_the_diode_side():
    cell = blocks.sample_hold(SIZES)
    flat = {d.name: d for d in cell.flat()}
    assert flat["XB_M1"].pins["g"] == "bout" and flat["XB_M3"].pins["d"] == flat["XB_M1"].pins["d"]
    assert flat["XB_M2"].pins["g"] == "VIN"


def test_nand_stack_order():
    cell = blocks.Cell("nand", ["A", "B", "C", "Y", "VPV", "VSS"])
    blocks.nand(cell, "G", ["A", "B", "C"], "Y")
    pulls = [d for d in cell.devices if d.kind == "nmos"]
    assert pulls[0].pins["s"] == "VSS" and pulls[-1].pins["d"] == "Y"
    assert [d.pins["d"] for d in pulls[:-1]] == [d.pins["s"] for d in pulls[1:]]
    assert {d.pins["g"] for d in cell.devices if d.kind == "pmos"} == {"A", "B", "C"}


def test_unknown_device_fails():
    cell = blocks.Cell("x", ["A", "VSS"])
    with pytest.raises(ValueError):
        cell.add("M1", "nfet_nokit", 1, 1, d="A", g="A", s="VSS", b="VSS")
    with pytest.raises(ValueError):
        cell.add("M1", "nfet_01v8", 0, 1, d="A", g="A", s="VSS", b="VSS")
