import math
import tomllib

import pytest
from conftest import LIMITS

from novum import config, spice
from novum.cells import focv_comparator
from novum.kits import kit
from novum.sizing import mismatch_coefficients

CMP = focv_comparator.NAME
CORNERS = {corner.name: corner for corner in config.corners(LIMITS)}


def devices(design):
    return {device.name: device for device in focv_comparator.build(design).devices}


# sizing

def test_offset_limit_is_the_rows(asi_result):
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    assert focv_comparator.OFFSET_LIMIT * 1e3 == rows["comparator_offset"]["max"] == -rows["comparator_offset"]["min"]


def test_pair_area_by_hand(asi_result, tmp_path):
    # the mirror sits on its headroom floor, so the pair takes what the mirror leaves of sigma^2:
    # w = (g / g1)^2 (avt^2 + (abeta / g)^2 - 2 rho avt abeta / g), a1 = w1 / (sigma^2 - w3 / a3)
    figures = asi_result.figures[CMP]
    coefficients = mismatch_coefficients(asi_result.typical.folder)
    g1, g3 = figures["pair_gm_id"], figures["mirror_gm_id"]

    def weight(c, g):
        return (g / g1) ** 2 * (c.avt ** 2 + (c.abeta / g) ** 2 - 2 * c.rho * c.avt * c.abeta / g)

    w1, w3 = weight(coefficients[kit.NMOS_LVT], g1), weight(coefficients[kit.PMOS_LVT], g3)
    sigma = min(2.3e-3, (8e-3 - 1e-3) / 3)
    floor = figures["mirror_floor_w"] * focv_comparator.MIRROR_L
    free = math.sqrt(w3) * (math.sqrt(w1) + math.sqrt(w3)) / sigma ** 2
    assert free < floor
    assert figures["pair_area_um2"] == pytest.approx(w1 / (sigma ** 2 - w3 / floor), rel=1e-6)

    sizes = asi_result.sizes[CMP]
    assert sizes.pair.w * sizes.pair.l >= figures["pair_area_um2"]
    assert sizes.mirror.w >= figures["mirror_floor_w"]
    assert figures["offset_sigma_mv"] <= 2.3


def test_headroom_at_the_lowest_supply(asi_result):
    figures = asi_result.figures[CMP]
    assert figures["supply_for_headroom"] == min(c.vdd for c in CORNERS.values())
    assert min(figures["tail_vds"].values()) >= focv_comparator.HEADROOM
    assert min(figures["pair_vds"].values()) >= focv_comparator.HEADROOM - 1e-3


# circuit

def test_ports_and_pair(asi_result):
    cell = focv_comparator.build(asi_result)
    assert cell.ports == ["VDD", "CLK", "PD_EN", "INP", "INN", "NBIAS", "EN", "VSS"]
    assert cell.directions["EN"] == "out"
    found = devices(asi_result)
    gates = {found[name].pins["g"] for name in focv_comparator.PAIR}
    assert gates == {"INP", "INN"}
    assert all(found[name].model == kit.NMOS_LVT for name in focv_comparator.PAIR)
    assert found["M3"].model == found["M4"].model == kit.PMOS_LVT


def test_pair_tail_is_always_on(asi_result):
    found = devices(asi_result)
    source = found["M1"].pins["s"]
    tails = [d for d in found.values() if source in (d.pins.get("d"), d.pins.get("s")) and d.name not in ("M1", "M2")]
    assert [(d.name, d.pins["g"]) for d in tails] == [("M5", "NBIAS")]


def test_first_stage_sees_no_phase_signal(asi_result):
    found = devices(asi_result)
    first = {"n1", "n2", "src", "INP", "INN"}
    for device in found.values():
        if device.kind in ("nmos", "pmos") and device.name not in ("M1", "M2", "M3", "M4", "M5", "M6"):
            assert not first & set(device.pins.values()), device.name


def test_sink_is_cut_in_its_drain(asi_result):
    found = devices(asi_result)
    assert found["M7"].pins["g"] == "NBIAS"
    assert found["MS"].pins["g"] == "awake" and found["MS"].pins["s"] == found["M7"].pins["d"]
    assert found["M8"].pins["d"] == "out" and found["M8"].l >= 1.0


# kick check

def steps(fall=0.1, decision=-0.2, rise=0.05):
    return {"fall": fall, "decision": decision, "rise": rise, "hold": fall + decision}


def output(fall="1.0e-01", decision="-2.0e-01", rise="5.0e-02", blank="1.0e-03", decided="1.15e+00"):
    return (f"kick_fall_mv = {fall}\nkick_decision_mv = {decision}\nkick_rise_mv = {rise}\n"
            f"en_blank_v = {blank}\nen_decided_v = {decided}\n")


def test_kicks_inside_their_allocations_pass():
    failures, worst = focv_comparator.check_kicks({"ss": steps(), "ff": steps(decision=-0.5)})
    assert failures == []
    assert worst["decision"] == ("ff", -0.5)


def test_kick_just_past_its_allocation_fails():
    failures, _ = focv_comparator.check_kicks({"ss": steps(decision=-0.501, fall=0.0)})
    assert len(failures) == 2 and failures[0].startswith("decision at ss")


def test_hold_sum_just_past_its_allocation_fails():
    failures, _ = focv_comparator.check_kicks({"ff": steps(fall=0.26, decision=0.245)})
    assert failures == ["hold at ff: +0.505 mV against 0.5 mV"]


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_worst_corner_in_both_orders(order):
    values = {order[0]: steps(rise=0.3), order[1]: steps(rise=-0.4)}
    _, worst = focv_comparator.check_kicks(values)
    assert worst["rise"] == (order[1], -0.4)
    _, worst = focv_comparator.check_kicks({order[1]: steps(rise=-0.4), order[0]: steps(rise=0.3)})
    assert worst["rise"] == (order[1], -0.4)


def test_read_kicks_adds_the_hold_sum():
    found = focv_comparator.read_kicks(output(), 1.15)
    assert found["hold"] == pytest.approx(-0.1)


@pytest.mark.parametrize("text", [
    output().replace("kick_rise_mv = 5.0e-02\n", ""),
    output(decision="nan"),
    output(fall="garbled"),
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(focv_comparator.KickError):
        focv_comparator.read_kicks(text, 1.15)


def test_enable_during_blanking_fails():
    with pytest.raises(focv_comparator.KickError, match="blanking"):
        focv_comparator.read_kicks(output(blank="0.6"), 1.15)


def test_no_decision_fails():
    with pytest.raises(focv_comparator.KickError, match="no decision"):
        focv_comparator.read_kicks(output(decided="0.2"), 1.15)


def test_missing_step_or_no_figures_fail():
    with pytest.raises(focv_comparator.KickError):
        focv_comparator.check_kicks({})
    with pytest.raises(focv_comparator.KickError):
        focv_comparator.check_kicks({"ss": {"fall": 0.1}})


# netlists in place of the schematic cells (the extracted ones of signoff run)

def write_cells(design, folder, comparator_text=None):
    from novum.cells import focv_bias
    folder.mkdir(exist_ok=True)
    (folder / "focv_bias.spice").write_text(focv_bias.build(design).spice())
    text = focv_comparator.build(design).spice() if comparator_text is None else comparator_text
    (folder / "focv_comparator.spice").write_text(text)
    return folder


def test_kick_deck_takes_the_given_netlists(asi_result, tmp_path):
    folder = write_cells(asi_result, tmp_path / "cells")
    marked = "* extracted stand-in\n" + (folder / "focv_comparator.spice").read_text()
    (folder / "focv_comparator.spice").write_text(marked)
    deck = focv_comparator.kick_deck(asi_result, CORNERS["ss"], folder)
    assert "* extracted stand-in" in deck
    assert deck.replace("* extracted stand-in\n", "") == focv_comparator.kick_deck(asi_result, CORNERS["ss"])


def test_kick_deck_without_a_netlist_fails(asi_result, tmp_path):
    folder = write_cells(asi_result, tmp_path / "cells")
    (folder / "focv_comparator.spice").unlink()
    with pytest.raises(focv_comparator.KickError, match="no netlist of focv_comparator that can be read"):
        focv_comparator.kick_deck(asi_result, CORNERS["ss"], folder)


def swap_ports(text, first, second):
    head = next(line for line in text.splitlines() if line.startswith(".subckt"))
    names = head.split()
    i, j = names.index(first), names.index(second)
    names[i], names[j] = names[j], names[i]
    return text.replace(head, " ".join(names))


@pytest.mark.parametrize("edit", [
    lambda text: swap_ports(text, "INP", "INN"),
    lambda text: swap_ports(text, "INN", "INP").replace(" EN VSS", " VSS"),
    lambda text: text + "\n" + text,
    lambda text: text.replace(".subckt focv_comparator", ".subckt focv_other"),
    lambda text: text.replace(".ends", "* .ends"),
    lambda text: "",
])
def test_kick_deck_with_a_wrong_netlist_fails(asi_result, tmp_path, edit):
    text = edit(focv_comparator.build(asi_result).spice())
    folder = write_cells(asi_result, tmp_path / "cells", text)
    with pytest.raises(focv_comparator.KickError):
        focv_comparator.kick_deck(asi_result, CORNERS["ss"], folder)


# simulations

@pytest.mark.slow
def test_kicks_at_the_extreme_corners(asi_result, tmp_path):
    found = focv_comparator.run_kicks(asi_result, [CORNERS[name] for name in focv_comparator.KICK_CORNERS],
                                      tmp_path)
    failures, _ = focv_comparator.check_kicks(found)
    assert failures == []


@pytest.mark.slow
def test_kick_measure_against_a_known_coupling(asi_result, tmp_path):
    # 2 fF from EN onto the 1 pF node adds C VDD / (1 pF + 2 fF) when EN rises at the decision
    # and takes it off when EN falls at the rising edge, and adds nothing at the falling edge
    corner = CORNERS["ss"]
    plain = focv_comparator.kick_deck(asi_result, corner)
    coupled = plain.replace(".control", "ccouple EN INP 2f\n.control", 1)
    found = {}
    for name, deck in (("plain", plain), ("coupled", coupled)):
        found[name] = focv_comparator.read_kicks(kit.ngspice(deck, tmp_path / name, "kick"), corner.vdd)
    expected = 2e-15 * corner.vdd / 1.002e-12 * 1e3
    assert found["coupled"]["decision"] - found["plain"]["decision"] == pytest.approx(expected, rel=0.1)
    assert found["coupled"]["rise"] - found["plain"]["rise"] == pytest.approx(-expected, rel=0.1)
    assert abs(found["coupled"]["fall"] - found["plain"]["fall"]) < 0.05 * expected


@pytest.mark.slow
def test_offset_deck_reads_a_known_input_offset(asi_result, tmp_path):
    # INP moved 5 mV above the 0.8 V that the figure subtracts must read 5 mV higher
    from novum.cells import focv_bias
    from novum.circuit import Instance

    corner = CORNERS["tt"]
    bias_cell, comparator = focv_bias.build(asi_result), focv_comparator.build(asi_result)
    figures = {}
    for shift in (0.0, 5e-3):
        deck = "\n".join([
            "* focv_comparator offset with a known input step",
            *kit.model_lines(corner.process), f".temp {corner.temp:g}",
            bias_cell.spice(), comparator.spice(),
            f"VDD VDD 0 {corner.vdd:g}", f"VPD PD_EN 0 {corner.vdd:g}", "VCLK CLK 0 0",
            f"VINP INP 0 {focv_comparator.OFFSET_INPUT + shift:g}", f"VINN INN 0 {focv_comparator.OFFSET_INPUT:g}",
            Instance("BIAS", bias_cell, {"VDD": "VDD", "NBIAS": "NBIAS", "VSS": "0"}).spice(),
            Instance("CMP", comparator, {"VDD": "VDD", "CLK": "CLK", "PD_EN": "PD_EN", "INP": "INP", "INN": "INN",
                                         "NBIAS": "NBIAS", "EN": "EN", "VSS": "0"}).spice(),
            focv_comparator.offset_code(), ".end", ""])
        figures[shift] = spice.printed(kit.ngspice(deck, tmp_path / f"shift{shift}", "offset"), "offset_mv")
    assert abs(figures[0.0]) < focv_comparator.SYSTEMATIC * 1e3
    assert figures[5e-3] - figures[0.0] == pytest.approx(5.0, abs=0.2)
