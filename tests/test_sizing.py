import re
from pathlib import Path

import pytest

from novum import blocks, kit, sizing

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def asi(asi_result):
    return asi_result


def test_hold_capacitor_is_the_smallest_that_meets_its_allocations(asi):
    figures = asi.figures
    hold = figures["hold_pf"] * 1e-12
    shares = {
        "injection": figures["injection_fc"] * 1e-15 / hold / sizing.INJECTION,
        "kick": figures["kick_fc"] * 1e-15 / hold / sizing.KICK,
        "droop": figures["leakage_pa"] * 1e-12 * sizing.HOLD_TIME / hold / sizing.DROOP,
    }
    assert max(shares.values()) == pytest.approx(1.0, rel=1e-3)
    assert max(shares, key=shares.get) == figures["hold_set_by"]


def test_drawn_hold_capacitor_has_the_sized_value(asi):
    side = asi.sizes.hold_side
    assert kit.mim_capacitance(side, side) == pytest.approx(asi.figures["hold_pf"] * 1e-12, rel=2e-3)


def test_pair_gm_meets_the_tracking_lag_at_every_corner(asi):
    needed = asi.figures["gm_needed_us"]
    gms = asi.figures["pair_gm_us"]
    assert set(gms) >= {"tt", "ss", "ff", "sf", "fs"}
    assert min(gms.values()) == pytest.approx(needed, rel=2e-3)
    assert min(gms, key=gms.get) == asi.figures["slowest_gm_corner"]


def test_tail_keeps_its_headroom(asi):
    assert min(asi.figures["tail_vds"].values()) >= sizing.HEADROOM


def test_second_stage_ratio_follows_the_currents(asi):
    s = asi.sizes
    # zero systematic offset: (W/L)6 / (W/L)3 = 2 I7 / I5, near the plain ratio
    plain = 2 * (s.sink.w / s.sink.l) / (s.tail.w / s.tail.l)
    assert (s.second.w / s.second.l) / (s.mirror.w / s.mirror.l) == pytest.approx(plain, rel=0.1)


def test_bias_current_against_ngspice(asi, tmp_path):
    """The reference current of the sized focv_bias against an operating point at tt.

    The diode is 1 um wide and the tables are taken at 5 um, which leaves
    about 3 % between the two.
    """
    cell = blocks.bias(asi.sizes)
    deck = "\n".join([
        "* focv_bias reference current at tt",
        f".lib {kit.library()} tt",
        ".temp 27",
        cell.spice(),
        "vpv vpv 0 1.2",
        "x1 vpv nbias 0 focv_bias",
        ".control", "op", "print -i(vpv)", "quit 0", ".endc", ".end", ""])
    output = kit.ngspice(deck, tmp_path, "bias")
    match = re.search(r"^-i\(vpv\)\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, output[-500:]
    assert float(match.group(1)) == pytest.approx(asi.figures["reference_na"] * 1e-9, rel=0.05)


def test_missing_pv_cell_fails(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.size(tmp_path / "nothing.toml")


def test_garbled_pv_cell_fails():
    with pytest.raises(sizing.SizingError):
        sizing.pv_cell(CASES / "pv_garbled.toml")


def test_k_outside_its_range_fails(tmp_path):
    path = tmp_path / "wrong.toml"
    path.write_text('name = "wrong"\nvoc = 1.2\nvoc_tolerance = 0.05\nk = 1.2\n')
    with pytest.raises(sizing.SizingError):
        sizing.pv_cell(path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        sizing.size(sizing.ROOT / "pv" / "asi.toml", tables=tmp_path)
