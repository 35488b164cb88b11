from pathlib import Path

import numpy as np
import pytest
from conftest import LIMITS, TABLES

from novum import config, lookup, sizing, tables, xschem
from novum.cells import focv_sample_hold
from novum.config import ConfigError, Corner
from novum.equations import BOLTZMANN_OVER_Q
from novum.kits import kit
from novum.circuit import Cell
from novum.lookup import TableError, load
from novum.netlist import netlist
from novum.spice import parse_netlist, value

TT = Corner("tt", "tt", 1.2, 27.0)
FF = Corner("ff", "ff", 1.25, 70.0)
ROOT = Path(__file__).resolve().parents[1]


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
    with pytest.raises(ConfigError):
        config.temperatures(tmp_path / "limits.toml")


CORNER_TEXT = "[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\nvdd = 1.2\n"


def test_temperatures_of_corners_and_spec_sweeps(tmp_path):
    assert config.temperatures(LIMITS) == [-20.0, 27.0, 70.0]
    path = tmp_path / "limits.toml"
    path.write_text(CORNER_TEXT + "[[spec]]\nname = 'a'\nat = {temp = [85, -40]}\n"
                    "[[spec]]\nname = 'b'\nat = {temp = 0}\n[[spec]]\nname = 'c'\nat = {vdd = [1.2]}\n")
    assert config.temperatures(path) == [-40.0, 0.0, 27.0, 85.0]


@pytest.mark.parametrize("spec", ["at = {temp = ['cold']}", "at = {temp = [nan]}", "at = 27"])
def test_garbled_spec_temperature_fails(tmp_path, spec):
    path = tmp_path / "limits.toml"
    path.write_text(CORNER_TEXT + f"[[spec]]\nname = 'a'\n{spec}\n")
    with pytest.raises(ConfigError):
        config.temperatures(path)


def test_lengths():
    assert tables.lengths("nfet_01v8")[:2] == [0.15, 0.25]
    assert tables.lengths("pfet_01v8_lvt") == [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]
    with pytest.raises(TableError):
        tables.lengths("nokit_01v8")
    with pytest.raises(TableError):
        tables.build("pfet_01v8_lvt", "tt", 27.0, "unused", [0.15, 1.0])
    with pytest.raises(TableError):
        tables.build("nfet_01v8_lvt", "tt", 27.0, "unused", [1.0], [0.4, 1.0])


def test_widths_cover_every_finger():
    assert tables.WIDTHS[0] == kit.FINGER_WIDTH
    assert tables.WIDTHS[-1] >= sizing.FINGER_MAX
    assert list(tables.WIDTHS) == sorted(set(tables.WIDTHS))


def test_axis():
    assert len(tables.axis(*tables.VGS_SWEEP)) == 53
    assert list(tables.axis(*tables.VDS_SWEEP)[[0, -1]]) == [0.05, 1.3]


def test_small_table_against_operating_points(tmp_path):
    path = tables.build("nfet_01v8_lvt", "tt", 27.0, tmp_path, [0.5, 1.0], [0.42, 1.0, 5.0], (0.0, 0.6, 0.05),
                        (0.5, 0.7, 0.1))
    table = load(path)
    assert path.name == "nfet_01v8_lvt_tt_27C.npz"
    assert (table.device, table.process, table.temp) == ("nfet_01v8_lvt", "tt", 27.0)
    with np.load(path) as archive:
        assert list(archive["axes"]) == ["L", "W", "VGS", "VDS"]
        assert dict(archive["units"])["CGG"] == "F" and float(archive["VSB"]) == 0.0
    assert table.data["ID"].shape == (2, 3, 13, 3)
    assert list(table.L) == [0.5, 1.0] and list(table.W) == [0.42, 1.0, 5.0]

    # every length and width is its own instance, so each point has its own model bin
    points = [(length, width, vgs, 0.6) for length in (0.5, 1.0) for width in (0.42, 1.0, 5.0)
              for vgs in (0.0, 0.5)]
    direct = tables.operating_points("nfet_01v8_lvt", TT, points, tmp_path)
    for point, measured in zip(points, direct):
        for key in ("ID", "GM"):
            tables.compare(f"{key} at {point}", table.value(key, *point), measured[key], tables.SPOT_TOLERANCE)
    assert np.all(np.diff(table.data["ID"], axis=2) > 0)
    assert np.all(table.data["ID"][0, :, -1] > table.data["ID"][1, :, -1])


def test_terminal_gm_is_below_the_model_gm(tmp_path):
    """The source resistance that nrs gives takes the terminal gm below the model's own."""
    table = load(tables.build("nfet_01v8_lvt", "tt", 27.0, tmp_path, [0.15], [0.42], (1.2, 1.2, 0.1),
                              (1.2, 1.2, 0.1)))
    deck = "\n".join([
        "* model gm at one point", *kit.model_lines("tt"), ".temp 27", "vg g 0 1.2", "vd d 0 1.2",
        kit.mos_instance("x1", ["d", "g", "0", "0"], "nfet_01v8_lvt", 0.42, 0.15),
        ".control", "op", f"print {kit.device_probe('x1', 'nfet_01v8_lvt')}[gm]", "quit 0", ".endc", ".end", ""])
    output = kit.ngspice(deck, tmp_path, "model_gm")
    model = float(output.split("[gm] =")[1].split()[0])
    assert table.data["GM"][0, 0, 0, 0] < 0.95 * model


def test_pmos_table_in_magnitudes(tmp_path):
    corner = Corner("ff", "ff", 1.25, 70.0)
    table = load(tables.build("pfet_01v8_lvt", "ff", 70.0, tmp_path, [1.0], [0.42, 1.0], (0.5, 0.7, 0.1),
                              (0.3, 0.5, 0.2)))
    for key in ("ID", "GM", "GDS", "CGG", "VTH", "GMB"):
        assert np.all(table.data[key] > 0), key
    assert np.all(np.diff(table.data["ID"], axis=2) > 0)
    assert 0.1 < table.data["VTH"].mean() < 0.6
    assert table.temp == 70.0
    direct = tables.operating_points("pfet_01v8_lvt", corner, [(1.0, 0.42, 0.6, 0.5)], tmp_path)[0]
    tables.compare("PMOS GM", table.value("GM", 1.0, 0.42, 0.6, 0.5), direct["GM"], tables.SPOT_TOLERANCE)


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
    shape = np.ones((1, 1, 1, 1))
    path = tmp_path / f"weak_{ratio}.npz"
    np.savez(path, ID=1e-9 * shape, GM=1e-9 * ratio / (1.25 * thermal) * shape,
             GMB=0.25e-9 * ratio / (1.25 * thermal) * shape, GDS=shape, CGG=shape, VTH=shape,
             L=np.array([1.0]), W=np.array([5.0]), VGS=np.array([0.0]), VDS=np.array([0.6]),
             device=np.array("nfet_01v8_lvt"), process=np.array("tt"), temp=np.array(27.0))
    return load(path)


@pytest.mark.parametrize("ratio", [0.949, 1.051])
def test_weak_inversion_just_past_tolerance_fails(tmp_path, ratio):
    result = tables.weak_inversion(weak_table(tmp_path, ratio), 1.0, 5.0, 0.0, 0.6)
    assert result["n"] == pytest.approx(1.25)
    assert result["ratio"] == pytest.approx(ratio)
    with pytest.raises(TableError):
        tables.check_weak_inversion(result)


@pytest.mark.parametrize("ratio", [0.951, 1.049])
def test_weak_inversion_inside_tolerance_passes(tmp_path, ratio):
    tables.check_weak_inversion(tables.weak_inversion(weak_table(tmp_path, ratio), 1.0, 5.0, 0.0, 0.6))


def test_spot_check_without_tables_fails(tmp_path):
    with pytest.raises(TableError, match="not found"):
        tables.spot_check(tmp_path, config.corners(LIMITS))


def test_spot_check_on_garbled_table_fails(tmp_path):
    (tmp_path / "nfet_01v8_tt_27C.npz").write_text("ID GM")
    with pytest.raises(TableError, match="cannot read"):
        tables.spot_check(tmp_path, config.corners(LIMITS))


def sweep_file(path, vgs, vds, count=2, offset=(0.0, 0.0)):
    """A sweep output of count points; offset moves the bias columns where the axis value is 0."""
    rows = [[g, g + offset[0] * (g == 0), d + offset[1] * (d == 0)]
            + [float(k) for k in range(count * len(tables.QUANTITIES))] for d in vds for g in vgs]
    header = "v-sweep v(g) v(d) " + " ".join(tables.QUANTITIES * count)
    np.savetxt(path, rows, header=header, comments="")
    return path


def test_sweep_columns_go_to_their_points(tmp_path):
    vgs, vds = tables.axis(0.4, 0.6, 0.1), tables.axis(0.5, 0.6, 0.1)
    sweep = tables.read_sweep(sweep_file(tmp_path / "sweep0.txt", vgs, vds), 1, vgs, vds, 2)
    assert sweep["source"].shape == (2, 3, 2)
    count = len(tables.QUANTITIES)
    assert np.all(sweep["source"][0] == 0) and np.all(sweep["upper"][0] == 1)
    assert np.all(sweep["source"][1] == count) and np.all(sweep["cgbo"][1] == 2 * count - 1)


def test_garbled_sweep_output_fails(tmp_path):
    vgs, vds = tables.axis(0.4, 0.6, 0.1), tables.axis(0.5, 0.6, 0.1)
    path = sweep_file(tmp_path / "sweep0.txt", vgs, vds)
    with pytest.raises(TableError, match="bias"):
        tables.read_sweep(path, 1, vgs, vds[::-1], 2)
    with pytest.raises(TableError, match="bias"):
        tables.read_sweep(path, -1, vgs, vds, 2)
    with pytest.raises(TableError, match="points"):
        tables.read_sweep(path, 1, vgs, vds, 3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="points"):
        tables.read_sweep(path, 1, vgs, vds, 2)
    path.write_text(lines[0] + "\n1.0 x y\n")
    with pytest.raises(TableError):
        tables.read_sweep(path, 1, vgs, vds, 2)
    path.write_text("")
    with pytest.raises(TableError):
        tables.read_sweep(path, 1, vgs, vds, 2)
    with pytest.raises(TableError):
        tables.read_sweep(tmp_path / "missing.txt", 1, vgs, vds, 2)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("column", [0, 1])
def test_bias_points_off_by_the_limit_pass_and_just_past_fail(tmp_path, sign, column):
    # the first point of either axis is 0, so the offset there is exactly the limit
    vgs, vds = np.array([0.0, 0.5]), np.array([0.0, 0.6])
    for offset, passes in ((tables.BIAS_TOLERANCE, True), (1.01 * tables.BIAS_TOLERANCE, False)):
        shift = [0.0, 0.0]
        shift[column] = offset
        path = sweep_file(tmp_path / "sweep.txt", sign * vgs, sign * vds, offset=shift)
        if passes:
            tables.read_sweep(path, sign, vgs, vds, 2)
        else:
            with pytest.raises(TableError, match="bias"):
                tables.read_sweep(path, sign, vgs, vds, 2)


@pytest.mark.parametrize("stem", ["nokit_tt_27C", "nfet_01v8_tt", "nfet_01v8_tt_27", "nfet_01v8_lvt_tt_27.0C"])
def test_cli_rejects_unknown_stem(capsys, stem):
    assert tables.main(["--out", "unused", "build", stem]) == 1
    assert "DEVICE_PROCESS_TEMPC" in capsys.readouterr().err


def test_every_device_at_every_process_and_temperature():
    stems = tables.stems(LIMITS)
    assert len(stems) == len(set(stems)) == 60
    found = {lookup.parse_stem(stem) for stem in stems}
    assert found == {(device, process, temp) for device in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
                     for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-20.0, 27.0, 70.0)}


def test_sizing_tables_are_the_corners_processes_at_their_temperatures(capsys):
    assert tables.main(["--limits", str(LIMITS), "sizing"]) == 0
    stems = capsys.readouterr().out.split()
    assert len(stems) == 20 and set(stems) <= set(tables.stems(LIMITS))
    assert {"nfet_01v8_lvt_tt_27C", "pfet_01v8_ss_-20C", "nfet_01v8_ff_70C", "pfet_01v8_lvt_fs_-20C"} <= set(stems)
    assert tables.main(["sizing"]) == 1
    assert "--limits" in capsys.readouterr().err


def test_tables_follow_the_limits_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = 'cold'\nprocess = 'ss'\ntemp = -40\nvdd = 1.1\n"
                    "[[corner]]\nname = 'hot'\nprocess = 'ss'\ntemp = 85\nvdd = 1.1\n")
    assert tables.stems(path)[:2] == ["nfet_01v8_ss_-40C", "nfet_01v8_ss_85C"]
    assert len(tables.stems(path)) == 8
    assert tables.sizing_stems(path) == tables.stems(path)


def test_spot_check_on_table_of_another_corner_fails(tmp_path):
    table = tables.build("nfet_01v8_lvt", "tt", 27.0, tmp_path, [1.0], [1.0], (0.0, 0.1, 0.1), (0.6, 0.7, 0.1))
    table.rename(tmp_path / "nfet_01v8_lvt_ss_-20C.npz")
    with pytest.raises(TableError, match="expected nfet_01v8_lvt at ss, -20 C"):
        tables.matching(tmp_path, "nfet_01v8_lvt", config.corner("ss", LIMITS))


def test_instance_line_is_the_one_xschem_netlists(tmp_path):
    cell = Cell("t_devices", ["A", "B", "VDD", "VSS"])
    sizes = {"nfet_01v8": (0.42, 0.15, 1), "nfet_01v8_lvt": (9.7, 2.0, 2), "pfet_01v8": (1.0, 4.0, 1),
             "pfet_01v8_lvt": (48.7, 2.0, 10)}
    for index, (device, (w, l, nf)) in enumerate(sizes.items()):
        cell.add(f"M{index}", device, w, l, nf, d="A", g="B", s="VSS" if "n" in device[0] else "VDD",
                 b="VSS" if "n" in device[0] else "VDD")
    (tmp_path / "xschemrc").write_text((ROOT / "xschem" / "xschemrc").read_text())
    xschem.write_hierarchy(cell, tmp_path)
    written = parse_netlist(netlist(tmp_path / "t_devices.sch", tmp_path / "netlist").read_text())
    found = written.subcircuits["t_devices"].elements

    for index, (device, (w, l, nf)) in enumerate(sizes.items()):
        have = {key.lower(): text for key, text in found[f"XM{index}"].parameters.items()}
        line = kit.mos_instance(f"XM{index}", ["A", "B", "S", "S"], device, w, l, nf)
        want = {key.lower(): text for key, text in parse_netlist(line).top.elements[f"XM{index}"].parameters.items()}
        assert set(have) == set(want), device
        for key, text in want.items():
            if text.startswith("'"):
                assert have[key].replace(" ", "") == text.replace(" ", ""), (device, key)
            else:
                assert value(have[key]) == pytest.approx(value(text)), (device, key)


def test_instance_of_a_resistor_fails():
    with pytest.raises(kit.KitError):
        kit.mos_instance("x1", ["a", "b", "c"], kit.RESISTOR_NARROW, 1.0, 10.0)
    with pytest.raises(kit.KitError):
        kit.mos_instance("x1", ["a", "b", "c"], kit.NMOS, 1.0, 1.0)


# Where the sizing reads Cgg (VDS = 0.05 V, the switches and the overlap at the shortest
# length), the table's model sum agrees with the 1 Hz AC gate current within 0.5 %. In
# saturation at VDS = 1.2 V it agrees as well or reads high, by less than 10 % at the same points.
CGG_TOLERANCE = 0.005
CGG_SATURATION = (-CGG_TOLERANCE, 0.1)
CGG_POINTS = {kit.NMOS_LVT: ([0.15], [0.42, 4.0]), kit.PMOS_LVT: ([0.35], [0.42, 1.0])}


@pytest.mark.parametrize("corner", [TT, FF], ids=["tt", "ff"])
@pytest.mark.parametrize("device", list(CGG_POINTS))
def test_cgg_sum_against_the_terminal_figure(tmp_path, corner, device):
    lengths_um, widths_um = CGG_POINTS[device]
    table = load(tables.build(device, corner.process, corner.temp, tmp_path, lengths_um, widths_um, (0.0, 1.2, 0.6),
                              (sizing.SWITCH_VDS, 1.2, 1.2 - sizing.SWITCH_VDS)))
    points = [(length, width, vgs, vds) for length in lengths_um for width in widths_um
              for vgs in (0.0, 0.6, 1.2) for vds in (sizing.SWITCH_VDS, 1.2)]
    direct = tables.operating_points(device, corner, points, tmp_path)
    for point, measured in zip(points, direct):
        if point[3] == sizing.SWITCH_VDS:
            tables.compare(f"CGG at {point}", table.value("CGG", *point), measured["CGG"], CGG_TOLERANCE)
        else:
            error = table.value("CGG", *point) / measured["CGG"] - 1
            assert CGG_SATURATION[0] <= error < CGG_SATURATION[1], (point, error)


def fake_table(tmp_path, scale=1.0):
    """nfet_01v8_lvt table at tt whose ID is 1 uA times scale and whose gm is 10 uA/V."""
    shape = np.ones((2, 2, 2, 2))
    path = tmp_path / "nfet_01v8_lvt_tt_27C.npz"
    np.savez(path, ID=1e-6 * scale * shape, GM=1e-5 * shape, GMB=shape, GDS=shape, CGG=shape, VTH=shape,
             L=np.array([0.5, 1.0]), W=np.array([0.42, 5.0]), VGS=np.array([0.0, 1.0]), VDS=np.array([0.1, 1.0]),
             device=np.array("nfet_01v8_lvt"), process=np.array("tt"), temp=np.array(27.0))
    return load(path)


@pytest.mark.parametrize("scale", [1.0101, 0.9899])
def test_spot_point_just_past_its_tolerance_is_a_miss(tmp_path, scale):
    misses = []
    report = tables.against_direct(fake_table(tmp_path, scale), [(1.0, 0.42, 0.5, 0.6)],
                                   [{"ID": 1e-6, "GM": 1e-5}], tables.SPOT_TOLERANCE, misses)
    assert len(misses) == 1 and "ID" in misses[0]
    assert report[0].endswith("FAIL") and report[1].endswith("pass")


@pytest.mark.parametrize("measured", [{"ID": 0.0, "GM": 1e-5}, {"ID": float("nan"), "GM": 1e-5}])
def test_spot_point_without_a_direct_value_is_a_miss(tmp_path, measured):
    misses = []
    tables.against_direct(fake_table(tmp_path), [(1.0, 0.42, 0.5, 0.6)], [measured], tables.SPOT_TOLERANCE, misses)
    assert len(misses) == 1


def test_spot_point_inside_its_tolerance_passes(tmp_path):
    misses = []
    tables.against_direct(fake_table(tmp_path, 1.0099), [(1.0, 0.42, 0.5, 0.6)], [{"ID": 1e-6, "GM": 1e-5}],
                          tables.SPOT_TOLERANCE, misses)
    assert misses == []


def test_spot_corners_are_tt_and_one_at_each_other_temperature():
    corners = config.corners(LIMITS)
    assert [c.name for c in tables.spot_corners(corners)] == ["tt", "ss", "ff"]
    warm = Corner("warm", "ff", 1.25, 27.0)
    for order in ([warm, *corners], [*corners[::-1], warm]):
        chosen = tables.spot_corners(order)
        assert chosen[0].name == "tt" and sorted(c.temp for c in chosen) == [-20.0, 27.0, 70.0]


def test_spot_check_without_a_tt_corner_fails(tmp_path):
    with pytest.raises(TableError, match="no corner"):
        tables.spot_check(tmp_path, [c for c in config.corners(LIMITS) if c.name != "tt"])


@pytest.mark.parametrize("errors", [(0.02, -0.05), (-0.05, 0.02)])
def test_worst_interpolation_error_is_the_largest_in_magnitude(errors):
    rows = [{"kind": "width", "point": (1.0, 0.5, 0.5, 0.6), "ID/W": e, "GM/ID": -e} for e in errors]
    rows.append({"kind": "length", "point": (0.7, 1.0, 0.5, 0.6), "ID/W": 0.5, "GM/ID": 0.5})
    assert tables.worst(rows, "width", "ID/W")["ID/W"] == -0.05
    assert tables.worst(rows, "width", "GM/ID")["GM/ID"] == 0.05


def test_interpolation_points_lie_between_the_axis_points(tmp_path):
    table = fake_table(tmp_path)
    points = tables.interpolation_points(table)
    assert {kind for kind, _ in points} == {"length", "width"}
    for kind, (length, width, _, _) in points:
        if kind == "length":
            assert length not in table.L and table.L[0] < length < table.L[-1] and width in tables.SPOT_WIDTHS
        else:
            assert width not in table.W and table.W[0] < width < table.W[-1]
    assert tables.midpoints([0.5, 2.0, 8.0]) == [1.0, 4.0]


def test_interpolation_report_without_tables_fails(capsys):
    assert tables.main(["--limits", str(LIMITS), "--out", "nowhere", "interpolation"]) == 1
    assert "not found" in capsys.readouterr().err


def test_curves_are_gm_id_against_current_density(tmp_path):
    [(length, density, gm_id)] = tables.curves(fake_table(tmp_path), lengths_um=(1.0, 2.0), width=0.42, vds=0.1)
    assert length == 1.0
    assert density == pytest.approx([1e-6 / 0.42] * 2) and gm_id == pytest.approx([10.0, 10.0])
    with pytest.raises(TableError, match="no W = 1 um"):
        tables.curves(fake_table(tmp_path), lengths_um=(0.5,), width=1.0, vds=0.1)
    with pytest.raises(TableError, match="none of the lengths"):
        tables.curves(fake_table(tmp_path), lengths_um=(4.0,), width=0.42, vds=0.1)


def test_plot_of_every_table(tmp_path):
    table = fake_table(tmp_path)
    path = tables.plot([table, table, table], tmp_path / "plot.png", lengths_um=(0.5, 1.0), width=0.42, vds=0.1)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(TableError, match="no tables"):
        tables.plot([], tmp_path / "none.png")
    with pytest.raises(TableError, match="no W"):
        tables.plot([table], tmp_path / "other.png", width=1.0, vds=0.1)
    assert not (tmp_path / "other.png").exists()


def test_plot_without_tables_fails(capsys, tmp_path):
    assert tables.main(["--limits", str(LIMITS), "--out", str(tmp_path), "plot", "--output",
                        str(tmp_path / "gmid.png")]) == 1
    assert "not found" in capsys.readouterr().err


def build_log(path, seconds):
    path.write_text(f"{path.stem}.npz: nfet_01v8 at tt, 27 C, 53 x 26 bias points, {seconds} s\n")
    return path


@pytest.mark.parametrize("order", [(6.5, 9.8), (9.8, 6.5)])
def test_benchmark_line(tmp_path, order):
    logs = [build_log(tmp_path / f"t{i}.log", seconds) for i, seconds in enumerate(order)]
    line = tables.benchmark(logs, 100.0, 112.4, 2, "abc1234")
    assert line.startswith("2 tables in 12 s with -j2 on ")
    assert "at commit abc1234; one table took 6.5 s to 9.8 s, 16 s in all" in line


@pytest.mark.parametrize("text", ["", "error: no ngspice\n", "built, 7 s\n", "built, 7.1 s\nlater line\n"])
def test_benchmark_of_a_garbled_log_fails(tmp_path, text):
    (tmp_path / "bad.log").write_text(text)
    with pytest.raises(TableError):
        tables.benchmark([build_log(tmp_path / "good.log", 7.2), tmp_path / "bad.log"], 0.0, 10.0, 2, "abc1234")


def test_benchmark_without_logs_or_time_fails(tmp_path):
    with pytest.raises(TableError, match="no build log"):
        tables.benchmark([tmp_path / "missing.log"], 0.0, 10.0, 2, "abc1234")
    with pytest.raises(TableError, match="no tables"):
        tables.benchmark([], 0.0, 10.0, 2, "abc1234")
    with pytest.raises(TableError, match="wall time"):
        tables.benchmark([build_log(tmp_path / "good.log", 7.2)], 10.0, 10.0, 2, "abc1234")


# Grid points of built tables at process and temperature pairs that no corner of the limits
# file uses, against an operating point and a 1 Hz AC run of the same instance line.
TEMPERATURE_TOLERANCE = 0.02
TEMPERATURE_TABLES = [(kit.NMOS, "tt", -20.0), (kit.PMOS_LVT, "ss", 70.0)]


@pytest.mark.parametrize("device, process, temp", TEMPERATURE_TABLES)
def test_built_table_at_a_temperature_against_operating_points(tmp_path, device, process, temp):
    table = lookup.find(TABLES, device, process, temp)
    points = [(length, width, vgs, 0.6) for length in (1.0, 4.0) for width in (0.42, 5.0) for vgs in (0.3, 0.6, 0.9)]
    direct = tables.operating_points(device, Corner("check", process, 1.2, temp), points, tmp_path)
    for point, measured in zip(points, direct):
        for key in ("ID", "GM"):
            tables.compare(f"{key} at {point}", table.value(key, *point), measured[key], TEMPERATURE_TOLERANCE)

    # the same points simulated at 27 C lie well outside the tolerance, so a table swept at
    # the wrong temperature would fail above
    warm = tables.operating_points(device, Corner("warm", process, 1.2, 27.0), points, tmp_path, "warm")
    assert max(abs(table.value("ID", *p) / m["ID"] - 1) for p, m in zip(points, warm)) > 5 * TEMPERATURE_TOLERANCE


@pytest.mark.parametrize("names", [("tt", "sf"), ("sf", "tt")])
def test_weakest_gate_comes_from_the_corner_table(names):
    width = 1.0
    corners = [sizing.Devices(config.corner(name, LIMITS), TABLES) for name in names]
    conductances = {d.corner.name: focv_sample_hold.gate_conductance(d, focv_sample_hold.SAMPLE_LOW, width)
                    for d in corners}
    assert min(conductances, key=conductances.get) == "sf"
    files = {d.corner.name: d[kit.PMOS_LVT].path.name for d in corners}
    assert files == {"tt": "pfet_01v8_lvt_tt_27C.npz", "sf": "pfet_01v8_lvt_sf_-20C.npz"}

    # sf read at 27 C gives another conductance, so the pick depends on the temperature
    warm = sizing.Devices(Corner("sf", "sf", 1.15, 27.0), TABLES)
    assert warm[kit.PMOS_LVT].path.name == "pfet_01v8_lvt_sf_27C.npz"
    assert abs(focv_sample_hold.gate_conductance(warm, focv_sample_hold.SAMPLE_LOW, width)
               / conductances["sf"] - 1) > 0.05
