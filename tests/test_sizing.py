import re
import tomllib
from pathlib import Path

import pytest
from conftest import LIMITS, PV, TABLES

from novum import benches, cells, config
from novum.cells import focv_bias, focv_sample_hold
from novum.kits import kit

CASES = Path(__file__).parent / "cases"
SH = focv_sample_hold.NAME


@pytest.fixture(scope="module")
def asi(asi_result):
    return asi_result


def test_hold_capacitor_is_the_smallest_that_meets_its_allocations(asi):
    figures = asi.figures[SH]
    hold = figures["hold_pf"] * 1e-12
    shares = {
        "injection": figures["injection_fc"] * 1e-15 / hold / focv_sample_hold.INJECTION,
        "kick": figures["kick_fc"] * 1e-15 / hold / focv_sample_hold.KICK,
        "droop": figures["leakage_pa"] * 1e-12 * benches.HOLD_TIME / hold / focv_sample_hold.DROOP,
    }
    assert max(shares.values()) == pytest.approx(1.0, rel=1e-3)
    assert max(shares, key=shares.get) == figures["hold_set_by"]


def test_drawn_hold_capacitor_has_the_sized_value(asi):
    side = asi.sizes[SH].hold_side
    assert kit.mim_capacitance(side, side) == pytest.approx(asi.figures[SH]["hold_pf"] * 1e-12, rel=2e-3)


def test_pair_gm_meets_the_tracking_lag_at_every_corner(asi):
    needed = asi.figures[SH]["gm_needed_us"]
    gms = asi.figures[SH]["pair_gm_us"]
    assert set(gms) >= {"tt", "ss", "ff", "sf", "fs"}
    assert min(gms.values()) == pytest.approx(needed, rel=2e-3)
    assert min(gms, key=gms.get) == asi.figures[SH]["slowest_gm_corner"]


def test_tail_keeps_its_headroom(asi):
    assert min(asi.figures[SH]["tail_vds"].values()) >= focv_sample_hold.HEADROOM


def test_second_stage_ratio_follows_the_currents(asi):
    s = asi.sizes[SH]
    # zero systematic offset: (W/L)6 / (W/L)3 = 2 I7 / I5, near the plain ratio
    plain = 2 * (s.sink.w / s.sink.l) / (s.tail.w / s.tail.l)
    assert (s.second.w / s.second.l) / (s.mirror.w / s.mirror.l) == pytest.approx(plain, rel=0.1)


def test_bias_current_against_ngspice(asi, tmp_path):
    """The reference current of the sized focv_bias against an operating point at tt.

    The diode is 1 um wide and the tables are taken at 5 um, which leaves
    about 3 % between the two.
    """
    cell = focv_bias.build(asi)
    deck = "\n".join([
        "* focv_bias reference current at tt",
        *kit.model_lines("tt"),
        ".temp 27",
        cell.spice(),
        "vdd vdd 0 1.2",
        "x1 vdd nbias 0 focv_bias",
        ".control", "op", "print -i(vdd)", "quit 0", ".endc", ".end", ""])
    output = kit.ngspice(deck, tmp_path, "bias")
    match = re.search(r"^-i\(vdd\)\s*=\s*(\S+)", output, re.MULTILINE)
    assert match, output[-500:]
    assert float(match.group(1)) == pytest.approx(asi.figures[SH]["reference_na"] * 1e-9, rel=0.05)


def test_missing_pv_cell_fails(tmp_path):
    with pytest.raises(config.ConfigError):
        config.pv_cell(tmp_path / "nothing.toml")


def test_garbled_pv_cell_fails():
    with pytest.raises(config.ConfigError):
        config.pv_cell(CASES / "pv_garbled.toml")


def test_k_outside_its_range_fails(tmp_path):
    path = tmp_path / "wrong.toml"
    path.write_text('name = "wrong"\nvoc = 1.2\nvoc_tolerance = 0.05\nk = 1.2\n')
    with pytest.raises(config.ConfigError):
        config.pv_cell(path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        cells.size(config.pv_cell(PV), config.corners(LIMITS), tmp_path)


def test_every_cell_is_signed_off():
    signoff = tomllib.loads((LIMITS.parent / "focv_asi.toml").read_text())
    assert sorted(signoff["library"]["cells"]) == sorted(cells.names())
