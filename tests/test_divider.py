import math
import shutil
from dataclasses import replace

import pytest
from conftest import LIMITS, ROOT, TABLES

from novum import cells, cli, config, predictions
from novum import equations as eq
from novum.cells import focv_divider
from novum.kits import kit
from novum.netlist import netlist
from novum.predictions import PredictionError
from novum.sizing import Design, Devices, SizingError
from novum.spice import Scope, assignments, parse_netlist, printed, statements
from novum.xschem import write_hierarchy

CORNERS = config.corners(LIMITS)
TT = next(corner for corner in CORNERS if corner.name == "tt")
ASI_K, CSI_K = 0.6666667, 0.76

# res_xhigh_po terms as the kit's model file writes them (nominal sheet 2000 ohm, low 1700 ohm,
# weff = w - 0.056, leff = l - 0.0592, each head 188.2 / (weff + 1.41), tnom 25 C)
WEFF = 1.41 - 0.056


def unit_by_hand(length, sheet=2000.0, head_factor=1.0, temp=None):
    body = sheet * (length - 0.0592) / WEFF
    head = 188.2 / (WEFF + 1.41) * head_factor
    if temp is not None:
        step = temp - 25
        body *= 1 + (-1.47e-3 - 5e-7 * sheet) * step + 2.7e-6 * step ** 2
        head *= 1 - 4.3e-4 * step - 1.3e-5 * step ** 2
    return body + 2 * head


def divider_design(k, corners=CORNERS):
    pv = config.PVCell("test", 1.2, 0.05, k)
    design = Design(pv, [Devices(corner, TABLES) for corner in corners])
    focv_divider.size(design)
    return design


# resistance from the current budget

def test_resistance_by_hand():
    # 1.25 V at 0.5 uA is 2.5 Mohm; a corner at 0.85 of nominal asks 2.5 / 0.85 Mohm
    assert eq.divider_resistance(1.25, 0.5e-6, [1.0, 0.85, 1.15]) == pytest.approx(2.5e6 / 0.85)


@pytest.mark.parametrize("scales", [[0.85, 1.0], [1.0, 0.85]])
def test_resistance_takes_the_lowest_scale_in_either_order(scales):
    assert eq.divider_resistance(1.25, 0.5e-6, scales) == pytest.approx(2.5e6 / 0.85)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.5e-6, [1.0]), (1.25, -0.5e-6, [1.0]), (1.25, 0.5e-6, []), (1.25, 0.5e-6, [0.0]),
    (1.25, 0.5e-6, [math.nan]), (1.25, 0.5e-6, [1.0, -0.9]), (math.nan, 0.5e-6, [1.0])])
def test_resistance_of_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        eq.divider_resistance(*arguments)


# unit pattern

@pytest.mark.parametrize("k, least, expected", [
    (ASI_K, 1, (2, 1)), (ASI_K, 23, (16, 8)), (ASI_K, 24, (16, 8)), (CSI_K, 1, (19, 6)), (CSI_K, 23, (19, 6)),
    (2 / 3, 1, (2, 1)), (0.6, 1, (3, 2))])
def test_unit_counts_by_hand(k, least, expected):
    assert eq.unit_counts(k, 8e-5, 48, least) == expected


def test_fewest_units_within_tolerance_are_taken():
    # 1/3 is 0.017 from 0.35 and 7/20 is exact; with 0.02 allowed the fewer units win,
    # and 7/20 has two odd legs, so it is doubled
    assert eq.unit_counts(0.35, 0.02, 60) == (1, 2)
    assert eq.unit_counts(0.35, 1e-4, 60) == (14, 26)


def test_two_odd_legs_are_doubled():
    # 1/2 and 1/4 leave both legs odd, which no mirror-symmetric row can place
    assert eq.unit_counts(0.5, 1e-4, 48) == (2, 2)
    assert eq.unit_counts(0.25, 1e-4, 48) == (2, 6)
    assert eq.unit_counts(0.5, 1e-4, 48, 3) == (2, 2)


def test_irrational_ratio_is_approximated_or_fails():
    # 0.7071 comes within 8e-5 first at 70/99 (2.9e-5 away); 48 units do not reach it
    with pytest.raises(ValueError, match="no divider of 48 units"):
        eq.unit_counts(0.7071, 8e-5, 48)
    lower, upper = eq.unit_counts(0.7071, 8e-5, 100)
    assert (lower, upper) == (70, 29)
    assert abs(lower / (lower + upper) - 0.7071) == pytest.approx(2.93e-5, rel=0.01)


@pytest.mark.parametrize("least, fits", [(48, True), (49, False)])
def test_unit_bound_just_past(least, fits):
    # 2/3 repeats in threes: 48 units fit in 48, 49 asks for 51
    if fits:
        assert sum(eq.unit_counts(ASI_K, 8e-5, 48, least)) == 48
    else:
        with pytest.raises(ValueError, match="needs 51 units"):
            eq.unit_counts(ASI_K, 8e-5, 48, least)


def test_csi_ratio_needs_25_units():
    assert eq.unit_counts(CSI_K, 8e-5, 25) == (19, 6)
    with pytest.raises(ValueError):
        eq.unit_counts(CSI_K, 8e-5, 24)


@pytest.mark.parametrize("k", [0.0, 1.0, -0.1, 1.5, math.nan, math.inf])
def test_ratio_outside_zero_to_one_fails(k):
    with pytest.raises(ValueError, match="between 0 and 1"):
        eq.unit_counts(k, 8e-5, 48)


@pytest.mark.parametrize("arguments", [(ASI_K, 0.0, 48), (ASI_K, 8e-5, 1), (ASI_K, 8e-5, 48.0), (ASI_K, 8e-5, 48, 2.5)])
def test_garbled_pattern_bounds_fail(arguments):
    with pytest.raises(ValueError):
        eq.unit_counts(*arguments)


def centroid(row, unit):
    places = [index for index, item in enumerate(row) if item == unit]
    return sum(places) / len(places)


def test_row_of_two_thirds():
    assert eq.centroid_row(2, 1) == ("D", "A", "B", "A", "D")


@pytest.mark.parametrize("lower, upper", [(16, 8), (19, 6), (2, 2), (3, 2), (2, 18)])
def test_row_has_one_centroid_and_dummies_at_the_ends(lower, upper):
    row = eq.centroid_row(lower, upper)
    assert row[0] == row[-1] == eq.DUMMY and eq.DUMMY not in row[1:-1]
    assert (row.count(eq.LOWER), row.count(eq.UPPER)) == (lower, upper)
    assert row == row[::-1]
    middle = (len(row) - 1) / 2
    assert centroid(row, eq.LOWER) == pytest.approx(middle) and centroid(row, eq.UPPER) == pytest.approx(middle)


def test_row_interleaves_the_legs():
    # 19 and 6: no run of the lower leg longer than the five at the centre
    row = "".join(eq.centroid_row(19, 6))
    assert row == "DABAAABAAABAAAAABAAABAAABAD"
    assert max(len(run) for run in row[1:-1].split(eq.UPPER)) == 5


@pytest.mark.parametrize("legs", [(1, 1), (3, 5), (0, 2), (2, 0), (2.0, 1)])
def test_row_of_odd_or_garbled_legs_fails(legs):
    with pytest.raises(ValueError):
        eq.centroid_row(*legs)


# mismatch

def test_tap_sigma_against_unit_by_unit_sum():
    # each unit's body varies by 4.64 % um / sqrt(w l); the tap moves by its derivative times that
    coefficient, voltage, length = 0.0464, 1.25, 92.0
    legs = [eq.LOWER] * 16 + [eq.UPPER] * 8

    def tap(values):
        lower = sum(v for v, leg in zip(values, legs) if leg == eq.LOWER)
        return voltage * lower / sum(values)

    nominal = [1.0] * len(legs)
    sigma_unit = coefficient / math.sqrt(1.41 * length)
    variance = 0.0
    for index in range(len(legs)):
        moved = list(nominal)
        moved[index] += 1e-6
        variance += ((tap(moved) - tap(nominal)) / 1e-6 * sigma_unit) ** 2
    area = len(legs) * 1.41 * length
    assert eq.divider_sigma(2 / 3, voltage, coefficient, area) == pytest.approx(math.sqrt(variance), rel=1e-4)


def test_area_meets_its_allocation():
    area = eq.divider_area(CSI_K, 1.25, 0.0464, 1.5e-3)
    assert 3 * eq.divider_sigma(CSI_K, 1.25, 0.0464, area) == pytest.approx(1.5e-3, rel=1e-9, abs=0)
    assert 3 * eq.divider_sigma(CSI_K, 1.25, 0.0464, area * 0.99) > 1.5e-3


@pytest.mark.parametrize("arguments", [(1.0, 1.25, 0.0464, 3000.0), (0.5, 1.25, 0.0, 3000.0), (0.5, 1.25, 0.0464, 0.0)])
def test_mismatch_of_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        eq.divider_sigma(*arguments)
    with pytest.raises(ValueError):
        eq.divider_area(*arguments)


def test_mismatch_coefficient_from_the_kit():
    assert kit.resistor_mismatch() == pytest.approx(0.0464)


# sizing

def test_asi_divider_by_hand():
    design = divider_design(ASI_K)
    sizes, figures = design.sizes[focv_divider.NAME], design.figures[focv_divider.NAME]
    assert (sizes.lower, sizes.upper) == (16, 8)
    assert "".join(sizes.row) == "DABAABAABAABAABAABAABAABAD"
    assert figures["limiting"] == "current" and figures["current_corner"] == "ff"

    # ff: low sheet (1700 ohm, heads 0.875) at 70 C, VPV 1.25 V, 24 units
    low = 24 * unit_by_hand(sizes.unit_l, 1700.0, 0.875, 70.0)
    assert 1.25 / low <= 0.5e-6 * (1 + 1e-9)
    assert 1.25 / low == pytest.approx(0.5e-6, rel=2e-4)
    assert figures["current_ua"] == pytest.approx(1.25 / low * 1e6, rel=1e-6)
    assert figures["resistance_mohm"] == pytest.approx(24 * unit_by_hand(sizes.unit_l) * 1e-6, rel=1e-6)

    # 3 sigma over 24 units of 1.41 um by unit_l
    area = 24 * 1.41 * sizes.unit_l
    assert figures["mismatch_3sigma_mv"] == pytest.approx(
        3e3 * 1.25 * 0.0464 * math.sqrt(ASI_K * (1 - ASI_K) / area), rel=1e-9)
    assert figures["mismatch_3sigma_mv"] <= 1.5


def test_csi_divider():
    design = divider_design(CSI_K)
    sizes, figures = design.sizes[focv_divider.NAME], design.figures[focv_divider.NAME]
    assert (sizes.lower, sizes.upper) == (19, 6)
    assert figures["ratio_error_ppm"] == pytest.approx(0.0, abs=1e-6)
    assert figures["current_ua"] <= 0.5 and figures["mismatch_3sigma_mv"] <= 1.5


def test_corner_order_does_not_change_the_divider():
    forward = divider_design(ASI_K, CORNERS)
    backward = divider_design(ASI_K, CORNERS[::-1])
    assert forward.sizes[focv_divider.NAME] == backward.sizes[focv_divider.NAME]
    assert forward.figures[focv_divider.NAME]["current_corner"] == "ff"
    assert backward.figures[focv_divider.NAME]["current_corner"] == "ff"


def test_ratio_beyond_the_unit_bound_fails():
    with pytest.raises(SizingError, match=focv_divider.NAME):
        divider_design(0.7071)


def test_divider_is_chained_and_dummies_are_tied():
    design = divider_design(ASI_K)
    cell = focv_divider.build(design)
    units = {device.name: device for device in cell.devices}
    assert len(units) == 26 and all(d.model == kit.RESISTOR_WIDE and d.pins["sub"] == "VSS" for d in cell.devices)
    assert all(units[f"RD{i}"].pins == {"r0": "VSS", "r1": "VSS", "sub": "VSS"} for i in (1, 2))

    # walk each leg from its top
    def walk(start, prefix, count):
        node, steps = start, 0
        while True:
            step = [d for d in cell.devices if d.name.startswith(prefix) and d.pins["r0"] == node]
            if not step:
                return node, steps
            node, steps = step[0].pins["r1"], steps + 1
            assert steps <= count

    assert walk("VPV", "RU", 8) == ("VMPP", 8)
    assert walk("VMPP", "RL", 16) == ("VSS", 16)


def test_row_that_does_not_hold_the_legs_fails():
    design = divider_design(ASI_K)
    sizes = design.sizes[focv_divider.NAME]
    design.sizes[focv_divider.NAME] = replace(sizes, row=("D", "A", "B", "B", "D"))
    with pytest.raises(SizingError):
        focv_divider.build(design)


def test_divider_has_no_layout_of_its_own(capsys):
    assert focv_divider.NAME in cells.names() and focv_divider.NAME not in cells.laid_out()
    assert cli.main(["cells", "--layout"]) == 0
    assert focv_divider.NAME not in capsys.readouterr().out.split()


# tap and current in ngspice

def bench_netlist(design, folder):
    schematics = folder / "xschem"
    schematics.mkdir(parents=True)
    shutil.copyfile(ROOT / "xschem" / "xschemrc", schematics / "xschemrc")
    write_hierarchy(focv_divider.build(design), schematics)
    return netlist(focv_divider.divider(design, schematics), folder / "netlist").read_text()


def run_bench(design, folder, corner=TT):
    deck = "\n".join([f"* tb_divider at {corner.name}", *kit.model_lines(corner.process, corner.res, corner.cap),
                      f".temp {corner.temp:g}", bench_netlist(design, folder)])
    output = kit.ngspice(deck, folder, f"divider_{corner.name}")
    return {name: printed(output, name) for name in ("tap_error_uv", "current_na")}


@pytest.mark.parametrize("k", [ASI_K, CSI_K])
def test_tap_and_current_of_the_bench(k, tmp_path):
    """VMPP against k VPV at tt within the pattern's ratio error and 0.1 mV, and VPV over the units.

    The 0.1 mV is the design review's figure for the voltage and substrate coefficients of long units.
    """
    design = divider_design(k)
    sizes, figures = design.sizes[focv_divider.NAME], design.figures[focv_divider.NAME]
    found = run_bench(design, tmp_path)
    assert abs(found["tap_error_uv"]) <= abs(figures["ratio_error_ppm"]) * design.pv.voc + 100.0

    # ngspice keeps the head coefficients only, so 27 C against tnom moves the unit by under 0.01 %
    units = sizes.lower + sizes.upper
    assert found["current_na"] == pytest.approx(design.pv.voc / (units * unit_by_hand(sizes.unit_l)) * 1e9, rel=1e-3)


@pytest.mark.slow
def test_tap_and_current_at_the_top_of_the_range_at_every_corner(tmp_path):
    # the simulated body has no temperature coefficients, so ff shows 0.85 of nominal, not the sizing's 0.77
    design = divider_design(ASI_K)
    sizes, figures = design.sizes[focv_divider.NAME], design.figures[focv_divider.NAME]
    text = bench_netlist(design, tmp_path).replace(".param vpv=1.2", ".param vpv=1.25")
    assert ".param vpv=1.25" in text
    units = sizes.lower + sizes.upper
    for corner in CORNERS:
        deck = "\n".join([f"* tb_divider at {corner.name}, VPV 1.25 V",
                          *kit.model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}", text])
        output = kit.ngspice(deck, tmp_path, f"divider_{corner.name}")
        assert abs(printed(output, "tap_error_uv")) <= abs(figures["ratio_error_ppm"]) * 1.25 + 100.0
        unit = kit.resistance(focv_divider.UNIT_W, sizes.unit_l, corner.res, coefficients=False)
        assert printed(output, "current_na") == pytest.approx(1.25 / (units * unit) * 1e9, rel=1e-3)
        assert printed(output, "current_na") < 500.0


def test_bench_input_is_the_pv_voc(asi_result, tmp_path):
    text = bench_netlist(asi_result, tmp_path)
    assert parse_netlist(text).top.elements["VPV"].model == "{vpv}"
    values = {}
    for line in statements(text):
        if line.lower().startswith(".param"):
            values.update(assignments(line[6:]))
    assert Scope(values).value("vpv") == pytest.approx(1.2)


def test_divider_current_prediction_by_hand(asi_result, tmp_path, monkeypatch):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: "current_na = 367.7\n")
    found = predictions.divider_current(asi_result, tmp_path)
    sizes = asi_result.sizes[focv_divider.NAME]
    assert found.predicted == pytest.approx(1.2 / (24 * unit_by_hand(sizes.unit_l)) * 1e9, rel=1e-6)
    assert found.simulated == 367.7 and found.unit == "nA"


@pytest.mark.parametrize("output", ["", "current_na = nan\n", "current_na = 0.2x\n", "current_ua = 0.37\n",
                                    "current_na = 367.7\ncurrent_na = 367.7\n"])
def test_garbled_or_missing_simulation_output_fails(asi_result, tmp_path, monkeypatch, output):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: output)
    with pytest.raises(PredictionError):
        predictions.divider_current(asi_result, tmp_path)


def test_divider_current_without_tt_fails(asi_result, tmp_path):
    design = Design(asi_result.pv, [d for d in asi_result.corners if d.corner.name != "tt"], asi_result.sizes)
    with pytest.raises(PredictionError, match="no corner tt"):
        predictions.divider_current(design, tmp_path)


@pytest.mark.slow
def test_divider_current_against_ngspice(asi_result, tmp_path):
    found = predictions.divider_current(asi_result, tmp_path)
    # Voc over 24 units by hand, to 1 %, and the comparison itself
    sizes = asi_result.sizes[focv_divider.NAME]
    assert found.simulated == pytest.approx(1.2 / (24 * unit_by_hand(sizes.unit_l)) * 1e9, rel=0.01)
    assert "pass" in predictions.check([found])[0]


def test_unknown_prediction_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["predictions", "--pv", str(ROOT / "pv" / "asi.toml"), "--limits", str(LIMITS), "--figures", "nokit"])
    assert stop.value.code != 0
    assert "invalid choice: 'nokit'" in capsys.readouterr().err
