import math

import numpy as np
import pytest

from novum.config import Corner
from novum.lookup import TableError, find, load, parse_stem, table_stem
from novum.sizing import Devices

UT = 0.025
N = 1.3
LENGTHS = np.array([0.5, 1.0, 2.0])
VGS = np.round(np.arange(0, 1.001, 0.025), 9)
VDS = np.array([0.1, 0.5, 0.9])
WIDTHS = np.array([0.42, 1.0, 5.0])


def current(length, width, vgs, vds):
    """EKV drain current with ID proportional to W^1.1 / L."""
    inversion = np.log1p(np.exp((vgs - 0.4) / (2 * N * UT))) ** 2
    return 1e-6 * width ** 1.1 / length * inversion * (1 + 0.1 * vds)


def transconductance(length, width, vgs, vds):
    x = (vgs - 0.4) / (2 * N * UT)
    return (1e-6 * width ** 1.1 / length * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / (2 * N * UT)
            * (1 + 0.1 * vds))


def arrays(**override):
    length, width, vgs, vds = np.meshgrid(LENGTHS, WIDTHS, VGS, VDS, indexing="ij")
    content = {
        "ID": current(length, width, vgs, vds), "GM": transconductance(length, width, vgs, vds),
        "GDS": 0.1 * current(length, width, vgs, vds), "CGG": 1e-15 * width * length * (1 + vgs),
        "VTH": 0.4 + 0 * vgs, "GMB": 0.3 * transconductance(length, width, vgs, vds),
        "L": LENGTHS, "W": WIDTHS, "VGS": VGS, "VDS": VDS, "axes": np.array(["L", "W", "VGS", "VDS"]),
        "device": np.array("nfet_01v8_lvt"), "process": np.array("tt"), "temp": np.array(27.0),
    }
    content.update(override)
    return {k: v for k, v in content.items() if v is not None}


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt_27C.npz"
    np.savez(path, **arrays())
    return load(path)


def test_metadata(table):
    assert (table.device, table.process, table.temp) == ("nfet_01v8_lvt", "tt", 27.0)
    assert list(table.W) == [0.42, 1.0, 5.0]


def test_values_and_ratios_on_grid(table):
    assert table.value("ID", 1.0, 5.0, 0.4, 0.5) == pytest.approx(current(1.0, 5.0, 0.4, 0.5), rel=1e-12)
    assert table.value("gm/id", 2.0, 0.42, 0.3, 0.9) == pytest.approx(
        transconductance(2.0, 0.42, 0.3, 0.9) / current(2.0, 0.42, 0.3, 0.9), rel=1e-12)
    assert table.value("ID/W", 0.5, 1.0, 0.6, 0.1) == pytest.approx(current(0.5, 1.0, 0.6, 0.1), rel=1e-12)
    assert table.value("ID/W", 0.5, 0.42, 0.6, 0.1) == pytest.approx(current(0.5, 0.42, 0.6, 0.1) / 0.42,
                                                                      rel=1e-12)
    assert table.value("GDS/ID", 1.0, 5.0, 0.7, 0.5) == pytest.approx(0.1)
    assert table.value("CGG/W", 2.0, 0.42, 1.0, 0.9) == pytest.approx(4e-15)


def test_interpolation_between_points(table):
    # ID goes as W^1.1 / L, which log-log interpolation follows exactly
    assert table.value("ID", 0.7, 5.0, 0.5, 0.5) == pytest.approx(current(0.7, 5.0, 0.5, 0.5), rel=1e-9)
    assert table.value("ID", 1.0, 2.2, 0.5, 0.5) == pytest.approx(current(1.0, 2.2, 0.5, 0.5), rel=1e-9)
    assert table.value("ID/W", 1.4, 0.65, 0.5, 0.5) == pytest.approx(current(1.4, 0.65, 0.5, 0.5) / 0.65,
                                                                      rel=1e-9)
    assert table.value("ID", 1.0, 5.0, 0.1125, 0.3) == pytest.approx(current(1.0, 5.0, 0.1125, 0.3), rel=2e-3)
    assert table.value("GM/ID", 1.3, 3.0, 0.525, 0.7) == pytest.approx(
        transconductance(1.3, 3.0, 0.525, 0.7) / current(1.3, 3.0, 0.525, 0.7), rel=5e-3)


@pytest.mark.parametrize("point", [(0.49, 1.0, 0.5, 0.5), (2.01, 1.0, 0.5, 0.5), (1.0, 1.0, -0.01, 0.5),
                                   (1.0, 1.0, 1.01, 0.5), (1.0, 1.0, 0.5, 0.09), (1.0, 1.0, 0.5, 0.91),
                                   (1.0, 1.0, math.nan, 0.5), (0.0, 1.0, 0.5, 0.5),
                                   (1.0, 0.4199, 0.5, 0.5), (1.0, 5.0001, 0.5, 0.5), (1.0, 0.0, 0.5, 0.5),
                                   (1.0, -1.0, 0.5, 0.5), (1.0, math.nan, 0.5, 0.5), (math.nan, 1.0, 0.5, 0.5)])
def test_outside_the_table_fails(table, point):
    with pytest.raises(TableError, match="outside"):
        table.value("ID", *point)


def test_edges_are_inside(table):
    assert table.value("ID", 0.5, 0.42, 0.0, 0.1) > 0
    assert table.value("ID", 2.0, 5.0, 1.0, 0.9) > 0


@pytest.mark.parametrize("expression", ["IDS", "GM/ID/W", "W/ID", "", "GM/XX", "W"])
def test_unknown_expression_fails(table, expression):
    with pytest.raises(TableError):
        table.value(expression, 1.0, 1.0, 0.5, 0.5)


@pytest.mark.parametrize("vgs", [0.2, 0.375, 0.5, 0.8])
@pytest.mark.parametrize("width", [0.42, 2.0])
def test_sizing_round_trip(table, vgs, width):
    target = transconductance(1.0, width, vgs, 0.5) / current(1.0, width, vgs, 0.5)
    found, density = table.sizing(target, 1.0, width, 0.5)
    assert table.value("GM/ID", 1.0, width, found, 0.5) == pytest.approx(target, rel=1e-9)
    assert found == pytest.approx(vgs, abs=1e-3)
    assert density == pytest.approx(current(1.0, width, vgs, 0.5) / width, rel=0.02)


def test_sizing_outside_fails(table):
    top = table.value("GM/ID", 1.0, 1.0, 0.0, 0.5)
    bottom = table.value("GM/ID", 1.0, 1.0, 1.0, 0.5)
    table.sizing(top, 1.0, 1.0, 0.5)
    table.sizing(bottom, 1.0, 1.0, 0.5)
    for target in (top * 1.001, bottom * 0.999):
        with pytest.raises(TableError, match="outside"):
            table.sizing(target, 1.0, 1.0, 0.5)
    with pytest.raises(TableError, match="outside"):
        table.sizing(10.0, 4.0, 1.0, 0.5)
    with pytest.raises(TableError, match="outside"):
        table.sizing(top, 1.0, 5.5, 0.5)


def test_sizing_skips_leakage_bump(tmp_path):
    content = arrays()
    bump = (VGS >= 0.05) & (VGS <= 0.1)
    content["GM"] = content["GM"].copy()
    content["GM"][:, :, bump, :] *= 0.5
    path = tmp_path / "bump.npz"
    np.savez(path, **content)
    table = load(path)
    assert table.value("GM/ID", 1.0, 1.0, 0.125, 0.5) > table.value("GM/ID", 1.0, 1.0, 0.1, 0.5)
    plateau = table.value("GM/ID", 1.0, 1.0, 0.0, 0.5)
    assert plateau > table.value("GM/ID", 1.0, 1.0, 0.125, 0.5)
    with pytest.raises(TableError, match="outside"):
        table.sizing(plateau, 1.0, 1.0, 0.5)
    vgs, _ = table.sizing(table.value("GM/ID", 1.0, 1.0, 0.3, 0.5), 1.0, 1.0, 0.5)
    assert vgs == pytest.approx(0.3, abs=2e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        load(tmp_path / "nfet_01v8_tt_27C.npz")


@pytest.mark.parametrize("stem, parts", [("nfet_01v8_tt_27C", ("nfet_01v8", "tt", 27.0)),
                                         ("nfet_01v8_lvt_ss_-20C", ("nfet_01v8_lvt", "ss", -20.0)),
                                         ("pfet_01v8_lvt_fs_70C", ("pfet_01v8_lvt", "fs", 70.0)),
                                         ("pfet_01v8_sf_0C", ("pfet_01v8", "sf", 0.0))])
def test_table_names(stem, parts):
    assert parse_stem(stem) == parts
    assert table_stem(*parts) == stem


@pytest.mark.parametrize("stem", ["nfet_01v8_tt", "nfet_01v8_tt_27", "nfet_01v8_27C", "nfet_01v8_27C_tt",
                                  "nfet_01v8_xx_27C", "nfet_01v8_TT_27C", "nokit_tt_27C", "nfet_01v8_tt_27.0C",
                                  "nfet_01v8_tt_027C", "nfet_01v8_tt_+27C", "nfet_01v8_tt_27c", "nfet_01v8_tt_-0C",
                                  "nfet_01v8_tt_27C.npz", "_tt_27C", ""])
def test_garbled_table_name_fails(stem):
    with pytest.raises(TableError, match="not a table name DEVICE_PROCESS_TEMPC"):
        parse_stem(stem)


def test_table_name_of_unknown_device_or_process_fails():
    with pytest.raises(TableError, match="devices are"):
        table_stem("nokit_01v8", "tt", 27.0)
    with pytest.raises(TableError, match="unknown process"):
        table_stem("nfet_01v8", "typical", 27.0)


@pytest.fixture
def folder(tmp_path):
    """nfet_01v8_lvt at tt, -20 and 27 C, and at ss, 27 C."""
    for process, temp in (("tt", -20.0), ("tt", 27.0), ("ss", 27.0)):
        np.savez(tmp_path / f"{table_stem('nfet_01v8_lvt', process, temp)}.npz",
                 **arrays(process=np.array(process), temp=np.array(temp)))
    return tmp_path


def test_find_by_process_and_temperature(folder):
    table = find(folder, "nfet_01v8_lvt", "tt", -20.0)
    assert (table.process, table.temp, table.path.name) == ("tt", -20.0, "nfet_01v8_lvt_tt_-20C.npz")


def test_missing_temperature_fails_with_the_temperatures_there(folder):
    with pytest.raises(TableError, match=r"no table of nfet_01v8_lvt at tt, 70 C: .*nfet_01v8_lvt_tt_70C.npz not "
                                         r"found; the tt tables of nfet_01v8_lvt there are at -20, 27 C"):
        find(folder, "nfet_01v8_lvt", "tt", 70.0)


def test_missing_corner_fails(folder):
    with pytest.raises(TableError, match="no table of nfet_01v8_lvt at ff, 27 C: .* not found; there is no ff "
                                         "table of nfet_01v8_lvt there"):
        find(folder, "nfet_01v8_lvt", "ff", 27.0)
    with pytest.raises(TableError, match="no ff table"):
        Devices(Corner("ff", "ff", 1.25, 27.0), folder)["nfet_01v8_lvt"]


def test_sizing_corner_at_a_temperature_without_tables_fails(folder):
    """A limits-file corner takes the table of its process at its own temperature, never a neighbour's."""
    devices = Devices(Corner("cold", "tt", 1.2, 0.0), folder)
    with pytest.raises(TableError, match="tt, 0 C: .* not found; the tt tables .* are at -20, 27 C"):
        devices["nfet_01v8_lvt"]
    assert Devices(Corner("ss", "tt", 1.15, -20.0), folder)["nfet_01v8_lvt"].temp == -20.0


def test_table_under_another_name_fails(folder):
    (folder / "nfet_01v8_lvt_tt_-20C.npz").rename(folder / "nfet_01v8_lvt_tt_70C.npz")
    with pytest.raises(TableError, match="holds nfet_01v8_lvt at tt, -20 C, expected nfet_01v8_lvt at tt, 70 C"):
        find(folder, "nfet_01v8_lvt", "tt", 70.0)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError):
        load(path)
    good = tmp_path / "good.npz"
    np.savez(good, **arrays())
    path.write_bytes(good.read_bytes()[:2000])
    with pytest.raises(TableError):
        load(path)


@pytest.mark.parametrize("override", [
    {"GM": None}, {"temp": None}, {"device": None}, {"W": None},
    {"ID": np.zeros((3, 3, 4, 3))},
    {"VGS": VGS[::-1]},
    {"L": np.array([0.0, 1.0, 2.0])},
    {"W": np.array(5.0)},
    {"W": np.array([0.0, 1.0, 5.0])},
    {"W": np.array([0.42, 5.0, 1.0])},
    {"W": np.array([0.42, 1.0, np.nan])},
    {"L": np.array([0.5, 0.5, 2.0])},
    {"W": np.array([0.42, 0.42, 5.0])},
    {"VDS": np.array([0.1, 0.5, 0.5])},
    {"process": None},
    {"axes": np.array(["W", "L", "VGS", "VDS"])},
])
def test_broken_table_fails(tmp_path, override):
    path = tmp_path / "broken.npz"
    np.savez(path, **arrays(**override))
    with pytest.raises(TableError):
        load(path)


def test_non_finite_values_fail(tmp_path):
    content = arrays()
    content["CGG"] = content["CGG"].copy()
    content["CGG"][1, 0, 2, 0] = np.nan
    path = tmp_path / "nan.npz"
    np.savez(path, **content)
    with pytest.raises(TableError, match="CGG"):
        load(path)


def test_arrays_of_one_width_as_pygmid_reads_them(table):
    arrays = table.at_width(1.0)
    assert set(arrays) == {"L", "VGS", "VDS", "VSB", "W", "ID", "GM", "GDS", "CGG", "VT", "GMB"}
    assert float(arrays["W"]) == 1.0 and list(arrays["VSB"]) == [0.0]
    assert arrays["ID"].shape == (len(table.L), len(table.VGS), len(table.VDS), 1)
    assert arrays["GM"][2, 3, 1, 0] == table.data["GM"][2, 1, 3, 1]
    assert arrays["VT"][0, 0, 0, 0] == table.data["VTH"][0, 1, 0, 0]
    arrays["ID"][0, 0, 0, 0] = -1.0
    assert table.data["ID"][0, 1, 0, 0] > 0


@pytest.mark.parametrize("width", [0.5, 0.42 + 1e-6, 6.0])
def test_arrays_between_widths_are_refused(table, width):
    with pytest.raises(TableError, match="no finger width"):
        table.at_width(width)
