import re
import tomllib

import pytest
from conftest import LIMITS, PV, TABLES

from novum import cells, config
from novum.cells import focv_bias, focv_sample_hold
from novum.kits import kit
from novum.sizing import Devices

SH = focv_sample_hold.NAME


@pytest.fixture(scope="module")
def asi(asi_result):
    return asi_result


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


def test_missing_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        cells.size(config.pv_cell(PV), config.corners(LIMITS), tmp_path)


def test_every_cell_is_signed_off():
    signoff = tomllib.loads((LIMITS.parent / "focv_asi.toml").read_text())
    assert sorted(signoff["library"]["cells"]) == sorted(cells.laid_out())


@pytest.mark.parametrize("temp, expected", [
    # (147082.08 * 1.1166175 + 2 * 111.947 * 0.993025) / (147082.08 + 2 * 111.947) = 164456.76 / 147305.97
    (-20.0, 1.11643),
    # (147082.08 * 0.8943175 + 2 * 111.947 * 0.954325) / 147305.97 = 131751.75 / 147305.97
    (70.0, 0.89441),
])
def test_bias_resistor_factor_against_a_hand_calculation(temp, expected):
    corner = config.Corner("hand", "tt", 1.2, temp)
    assert focv_bias.resistor_factor(corner, True) == pytest.approx(expected, rel=1e-5, abs=0)
    assert focv_bias.resistor_factor(corner, False) == 1.0


@pytest.mark.parametrize("name", ["ss", "ff"])
@pytest.mark.parametrize("coefficients", [False, True])
def test_bias_resistance_for_a_current_gives_it_back(name, coefficients):
    devices = next(d for d in (Devices(c, TABLES) for c in config.corners(LIMITS)) if d.corner.name == name)
    resistance = focv_bias.resistance_for(devices, 0.2e-6, coefficients)
    assert focv_bias.reference_current(devices, resistance, coefficients) == pytest.approx(0.2e-6, rel=1e-4, abs=0)


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as novum:miss:buffer_random_offset")
def test_buffer_offset_meets_its_allocation(asi_result):
    figures = asi_result.figures[focv_sample_hold.NAME]
    assert figures["offset_sigma_mv"] <= focv_sample_hold.SIGMA * 1e3 * (1 + 1e-3)
