from pathlib import Path

import pytest
from conftest import PV

from novum import config

CASES = Path(__file__).parent / "cases"


def pv_file(folder, voc, tolerance, k):
    path = folder / "pv.toml"
    path.write_text(f'name = "case"\nvoc = {voc}\nvoc_tolerance = {tolerance}\nk = {k}\n')
    return path


def test_asi_cell_reads():
    cell = config.pv_cell(PV)
    assert (cell.name, cell.voc, cell.voc_tolerance) == ("asi", 1.2, 0.05)
    assert cell.k == pytest.approx(2 / 3, rel=1e-6)


@pytest.mark.parametrize("voc, tolerance, k", [
    (0.05, 0.0, 0.999),
    (0.05, 0.0499, 0.001),
])
def test_pv_cell_just_inside_its_limits_reads(tmp_path, voc, tolerance, k):
    assert config.pv_cell(pv_file(tmp_path, voc, tolerance, k)).voc == voc


@pytest.mark.parametrize("voc, tolerance, k", [
    (0.05, 0.05, 0.5),
    (0.05, 0.051, 0.5),
    (1.2, -0.001, 0.5),
    (1.2, 0.05, 1.0),
    (1.2, 0.05, 1.001),
    (1.2, 0.05, 0.0),
    (1.2, 0.05, -0.001),
])
def test_pv_cell_past_its_limits_fails(tmp_path, voc, tolerance, k):
    with pytest.raises(config.ConfigError):
        config.pv_cell(pv_file(tmp_path, voc, tolerance, k))


def test_missing_pv_cell_fails(tmp_path):
    with pytest.raises(config.ConfigError):
        config.pv_cell(tmp_path / "nothing.toml")


def test_garbled_pv_cell_fails():
    with pytest.raises(config.ConfigError):
        config.pv_cell(CASES / "pv_garbled.toml")


def test_pv_cell_without_voc_fails(tmp_path):
    path = tmp_path / "pv.toml"
    path.write_text('name = "case"\nvoc_tolerance = 0.05\nk = 0.6\n')
    with pytest.raises(config.ConfigError):
        config.pv_cell(path)
