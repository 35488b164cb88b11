import numpy as np
import pytest
from conftest import LIMITS

from novum import config, tables
from novum.config import ConfigError, Corner
from novum.equations import BOLTZMANN_OVER_Q
from novum.lookup import TableError, load

TT = Corner("tt", "tt", 1.2, 27.0)


def test_corners_of_limits_file():
    found = config.corners(LIMITS)
    assert [c.name for c in found] == ["tt", "ss", "ff", "sf", "fs"]
    assert [c.temp for c in found] == [27, -20, 70, -20, -20]
    assert config.corner("ff", LIMITS).process == "ff"
    levels = (config.corner("ss", LIMITS).res, config.corner("tt", LIMITS).res, config.corner("ff", LIMITS).cap)
    assert levels == ("high", "nom", "low")
    with pytest.raises(ConfigError):
        config.corner("nokit", LIMITS)


@pytest.mark.parametrize("text", [
    "",
    "[[corner]]\nname = 'tt'\nprocess = 'tt'\n",
    "[[corner]]\nname = 'tt'\nprocess = 'nokit'\ntemp = 27\nvdd = 1.2\n",
    "[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\nvdd = 1.2\n"
    "[[corner]]\nname = 'tt'\nprocess = 'ss'\ntemp = 0\nvdd = 1.2\n",
    "[[corner]]\nname = 'ss'\nprocess = 'ss'\ntemp = -20\nvdd = 1.15\nres = 'hihg'\n",
    "[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n",
    "[[corner]\nname = 'tt'",
])
def test_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ConfigError):
        config.corners(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ConfigError):
        config.corners(tmp_path / "limits.toml")


def test_lengths():
    assert tables.lengths("nfet_01v8")[:2] == [0.15, 0.25]
    assert tables.lengths("pfet_01v8_lvt") == [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]
    with pytest.raises(TableError):
        tables.lengths("nokit_01v8")
    with pytest.raises(TableError):
        tables.build("pfet_01v8_lvt", TT, "unused", [0.15, 1.0])


def test_axis():
    assert len(tables.axis(*tables.VGS_SWEEP)) == 53
    assert list(tables.axis(*tables.VDS_SWEEP)[[0, -1]]) == [0.05, 1.3]


def test_small_table_against_operating_point(tmp_path):
    path = tables.build("nfet_01v8_lvt", TT, tmp_path, [0.5, 1.0], (0.4, 0.6, 0.05), (0.5, 0.7, 0.1))
    table = load(path)
    assert path.name == "nfet_01v8_lvt_tt.npz"
    assert (table.device, table.corner, table.temp, table.W) == ("nfet_01v8_lvt", "tt", 27.0, 5.0)
    assert table.data["ID"].shape == (2, 5, 3)
    assert list(table.L) == [0.5, 1.0]
    # the second length goes through alterparam and reset
    direct = tables.operating_point("nfet_01v8_lvt", TT, 1.0, 0.5, 0.6, tmp_path)
    tables.compare("ID", table.value("ID", 1.0, 0.5, 0.6), direct["ID"], tables.SPOT_TOLERANCE)
    tables.compare("GM", table.value("GM", 1.0, 0.5, 0.6), direct["GM"], tables.SPOT_TOLERANCE)
    assert np.all(np.diff(table.data["ID"], axis=1) > 0)
    assert np.all(table.data["ID"][0, -1] > table.data["ID"][1, -1])


def test_pmos_table_in_magnitudes(tmp_path):
    corner = Corner("ff", "ff", 1.25, 70.0)
    table = load(tables.build("pfet_01v8_lvt", corner, tmp_path, [1.0], (0.5, 0.7, 0.1), (0.3, 0.5, 0.2)))
    for key in ("ID", "GM", "GDS", "CGG", "VTH", "GMB"):
        assert np.all(table.data[key] > 0), key
    assert np.all(np.diff(table.data["ID"], axis=1) > 0)
    assert 0.1 < table.data["VTH"].mean() < 0.6
    assert table.temp == 70.0


@pytest.mark.parametrize("table_value", [1.0101, 0.9899])
def test_compare_just_past_tolerance_fails(table_value):
    with pytest.raises(TableError):
        tables.compare("ID", table_value, 1.0, 0.01)


@pytest.mark.parametrize("table_value", [1.0099, 0.9901])
def test_compare_inside_tolerance_passes(table_value):
    tables.compare("ID", table_value, 1.0, 0.01)


@pytest.mark.parametrize("values", [(1.0, 0.0), (1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_compare_without_valid_values_fails(values):
    with pytest.raises(TableError):
        tables.compare("ID", *values, 0.01)


def weak_table(tmp_path, ratio):
    """One-point table whose gm/ID is ratio times 1/(n UT), with n = 1.25 at 27 C."""
    thermal = BOLTZMANN_OVER_Q * 300.15
    shape = np.ones((1, 1, 1))
    path = tmp_path / f"weak_{ratio}.npz"
    np.savez(path, ID=1e-9 * shape, GM=1e-9 * ratio / (1.25 * thermal) * shape,
             GMB=0.25e-9 * ratio / (1.25 * thermal) * shape, GDS=shape, CGG=shape, VTH=shape,
             L=np.array([1.0]), VGS=np.array([0.0]), VDS=np.array([0.6]), W=np.array(5.0),
             device=np.array("nfet_01v8_lvt"), corner=np.array("tt"), process=np.array("tt"),
             temp=np.array(27.0))
    return load(path)


@pytest.mark.parametrize("ratio", [0.949, 1.051])
def test_weak_inversion_just_past_tolerance_fails(tmp_path, ratio):
    result = tables.weak_inversion(weak_table(tmp_path, ratio), 1.0, 0.0, 0.6)
    assert result["n"] == pytest.approx(1.25)
    assert result["ratio"] == pytest.approx(ratio)
    with pytest.raises(TableError):
        tables.check_weak_inversion(result)


@pytest.mark.parametrize("ratio", [0.951, 1.049])
def test_weak_inversion_inside_tolerance_passes(tmp_path, ratio):
    tables.check_weak_inversion(tables.weak_inversion(weak_table(tmp_path, ratio), 1.0, 0.0, 0.6))


def test_spot_check_without_tables_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        tables.spot_check(tmp_path, config.corners(LIMITS))


def test_spot_check_on_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_01v8_lvt_tt.npz").write_text("ID GM")
    with pytest.raises(TableError):
        tables.spot_check(tmp_path, config.corners(LIMITS))


def test_garbled_sweep_output_fails(tmp_path):
    vgs, vds = tables.axis(0.4, 0.6, 0.1), tables.axis(0.5, 0.6, 0.1)
    columns = 3 + len(tables.QUANTITIES)
    rows = [[g, g, d] + [1.0] * (columns - 3) for d in vds for g in vgs]
    path = tmp_path / "sweep0.txt"
    header = "v-sweep v(g) v(d) " + " ".join(tables.QUANTITIES)
    np.savetxt(path, rows, header=header, comments="")
    assert tables.read_sweep(path, 1, vgs, vds)["id"].shape == (3, 2)
    with pytest.raises(TableError, match="bias"):
        tables.read_sweep(path, 1, vgs, vds[::-1])
    np.savetxt(path, rows[:-1], header=header, comments="")
    with pytest.raises(TableError, match="points"):
        tables.read_sweep(path, 1, vgs, vds)
    path.write_text(header + "\n1.0 x y\n")
    with pytest.raises(TableError):
        tables.read_sweep(path, 1, vgs, vds)
    with pytest.raises(TableError):
        tables.read_sweep(tmp_path / "missing.txt", 1, vgs, vds)


def test_cli_rejects_unknown_stem(capsys):
    assert tables.main(["--limits", str(LIMITS), "--out", "unused", "build", "nokit_tt"]) == 1
    assert "DEVICE_CORNER" in capsys.readouterr().err


def test_spot_check_on_table_of_another_corner_fails(tmp_path):
    table = tables.build("nfet_01v8_lvt", TT, tmp_path, [1.0], (0.0, 0.1, 0.1), (0.6, 0.7, 0.1))
    table.rename(tmp_path / "nfet_01v8_lvt_ss.npz")
    with pytest.raises(TableError, match="expected"):
        tables.matching(tmp_path, "nfet_01v8_lvt", config.corner("ss", LIMITS))
