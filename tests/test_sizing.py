import re
import tomllib

import pytest
from conftest import LIMITS, PV, TABLES

from novum import cells, config
from novum.cells import focv_bias, focv_sample_hold
from novum.kits import kit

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
