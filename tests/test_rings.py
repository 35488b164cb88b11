import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from novum import cells, cli, rings

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ring_layouts", ROOT / "tests" / "cases" / "ring_layouts.py")
ring_layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_layouts)


def run(capsys, path, *options):
    status = rings.main([str(path), *options])
    return status, capsys.readouterr().out.splitlines()


def case(name, tmp_path):
    return ring_layouts.write(name, tmp_path)


def written(layout, tmp_path, name="case"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


# substrate ring

def test_closed_tied_ring_passes(capsys, tmp_path):
    status, lines = run(capsys, case("ring_closed", tmp_path))
    assert status == 0
    assert lines == ["ring_substrate  substrate  closed  tied  pass", "ring check: pass"]


def test_gap_of_one_grid_step_fails(capsys, tmp_path):
    status, lines = run(capsys, case("ring_gap_one_step", tmp_path))
    assert status == 1
    assert lines == ["ring_substrate  substrate  gap 0.005 um  tied  FAIL", "ring check: FAIL"]


@pytest.mark.parametrize("name", ["ring_gaps_small_large", "ring_gaps_large_small"])
def test_larger_of_two_gaps_is_reported_in_either_order(capsys, tmp_path, name):
    status, lines = run(capsys, case(name, tmp_path))
    assert status == 1
    assert lines[0] == "ring_substrate  substrate  gap 0.010 um  tied  FAIL"


def test_untied_ring_fails(capsys, tmp_path):
    status, lines = run(capsys, case("ring_untied", tmp_path))
    assert status == 1
    assert lines[0] == "ring_substrate  substrate  closed  untied  FAIL"


def test_tie_runs_through_the_via_stack_and_breaks_without_a_via(capsys, tmp_path):
    assert run(capsys, case("ring_closed", tmp_path))[0] == 0
    status, lines = run(capsys, case("ring_via_missing", tmp_path))
    assert status == 1
    assert lines[0].endswith("closed  untied  FAIL")


def test_device_outside_the_ring_fails(capsys, tmp_path):
    status, lines = run(capsys, case("ring_outside", tmp_path))
    assert status == 1
    assert lines[0] == "ring_outside  substrate  no ring  -  FAIL"


@pytest.mark.parametrize("inner, outer, result", [("OTHER", "VSS", "untied  FAIL"), ("VSS", "OTHER", "tied  pass")])
def test_innermost_of_two_rings_is_judged_in_either_order(capsys, tmp_path, inner, outer, result):
    status, lines = run(capsys, written(ring_layouts.nested(inner, outer), tmp_path))
    assert lines[0] == f"ring_nested  substrate  closed  {result}"
    assert status == (0 if result.endswith("pass") else 1)


def test_closing_bridges_a_gap_of_exactly_its_size():
    tap = db.Region([db.Box(0, 0, 100, 10), db.Box(107, 0, 200, 10)]).transformed(db.ICplxTrans(float(rings.MAGNIFY)))
    closed = {distance: tap.sized(distance).sized(-distance).merged().count() for distance in (6, 7)}
    assert closed == {6: 2, 7: 1}


# guard ring of the input pair

def test_closed_guard_ring_passes(capsys, tmp_path):
    status, lines = run(capsys, case("ring_guarded", tmp_path), "--pair", "INP", "INN")
    assert status == 0
    assert lines[1] == "ring_guarded  guard INP INN  closed  tied  pass"


def test_guard_ring_with_a_gap_of_one_grid_step_fails(capsys, tmp_path):
    status, lines = run(capsys, case("ring_guard_gap_one_step", tmp_path), "--pair", "INP", "INN")
    assert status == 1
    assert lines[0].endswith("substrate  closed  tied  pass")
    assert lines[1] == "ring_guarded  guard INP INN  gap 0.005 um  tied  FAIL"


def test_untied_guard_ring_fails(capsys, tmp_path):
    status, lines = run(capsys, case("ring_guard_untied", tmp_path), "--pair", "INP", "INN")
    assert status == 1
    assert lines[1] == "ring_guarded  guard INP INN  closed  untied  FAIL"


def test_substrate_ring_alone_is_no_guard_ring(capsys, tmp_path):
    status, lines = run(capsys, case("ring_guard_removed", tmp_path), "--pair", "INP", "INN")
    assert status == 1
    assert lines[1] == "ring_guarded  guard INP INN  no ring  -  FAIL"


def test_guard_ring_around_another_gate_fails(capsys, tmp_path):
    status, lines = run(capsys, case("ring_guard_around_tail", tmp_path), "--pair", "INP", "INN")
    assert status == 1
    assert lines[1] == "ring_guarded  guard INP INN  no ring  -  FAIL"
    status, lines = run(capsys, case("ring_guard_gap_around_tail", tmp_path), "--pair", "INP", "INN")
    assert lines[1] == "ring_guarded  guard INP INN  gap 0.050 um  tied  FAIL  encloses 1 gate of other nets"


@pytest.mark.parametrize("name, failing", [("ring_guard_gap_one_step", "guard"),
                                           ("ring_guarded_substrate_gap", "substrate")])
def test_either_failing_ring_fails_the_cell(capsys, tmp_path, name, failing):
    status, lines = run(capsys, case(name, tmp_path), "--pair", "INP", "INN")
    assert status == 1
    assert [line.split("  ")[1].split()[0] for line in lines[:2] if line.endswith("FAIL")] == [failing]
    assert lines[-1] == "ring check: FAIL"


@pytest.mark.xfail(strict=True, reason="listed miss ring_shared_wall: a guard ring that shares a side "
                                       "with the substrate ring is one tap polygon with it, and is not "
                                       "found as a guard ring")
def test_guard_ring_sharing_a_side_with_the_substrate_ring_passes(capsys, tmp_path):
    status, lines = run(capsys, case("ring_shared_wall", tmp_path), "--pair", "INP", "INN")
    assert lines[1] == "ring_shared_wall  guard INP INN  closed  tied  pass"
    assert status == 0


def test_pair_order_does_not_matter(capsys, tmp_path):
    path = case("ring_guard_gap_one_step", tmp_path)
    assert run(capsys, path, "--pair", "INN", "INP")[1][1] == "ring_guarded  guard INN INP  gap 0.005 um  tied  FAIL"


# missing or garbled input

def test_missing_file_fails(capsys, tmp_path):
    status = rings.main([str(tmp_path / "absent.gds")])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out.splitlines() == ["ring check: FAIL"]
    assert "no such file" in captured.err


def test_garbled_and_truncated_gds_fail(capsys, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"GDS? no, just text\n" * 20)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(case("ring_closed", tmp_path).read_bytes()[:300])
    for path, reason in ((garbled, "not a GDS file"), (truncated, "unreadable GDS")):
        status = rings.main([str(path)])
        captured = capsys.readouterr()
        assert status == 1
        assert captured.out.splitlines()[-1] == "ring check: FAIL"
        assert reason in captured.err


def test_empty_layout_and_two_top_cells_fail(tmp_path):
    empty = db.Layout()
    with pytest.raises(rings.RingError, match="0 top cells"):
        rings.check(written(empty, tmp_path, "empty"))
    layout = ring_layouts.substrate()
    layout.create_cell("stray")
    with pytest.raises(rings.RingError, match="2 top cells"):
        rings.check(written(layout, tmp_path, "two"))
    assert rings.check(written(layout, tmp_path, "two"), cell="ring_substrate")[0].passed
    with pytest.raises(rings.RingError, match="no cell nothing"):
        rings.check(written(layout, tmp_path, "two"), cell="nothing")


def test_missing_vss_label_fails(capsys, tmp_path):
    layout, cell = ring_layouts.new("ring_unlabelled")
    ring_layouts.transistor(cell, 2.0, 2.0, "A")
    ring_layouts.ring(cell, 0.0, 0.0, 5.0, 6.0, net=None)
    status = rings.main([str(written(layout, tmp_path))])
    assert status == 1
    assert "no VSS label" in capsys.readouterr().err


def test_pair_net_without_label_or_gate_fails(tmp_path):
    path = case("ring_guarded", tmp_path)
    with pytest.raises(rings.RingError, match="no NOPE label"):
        rings.check(path, ("INP", "NOPE"))
    layout = ring_layouts.guarded()
    ring_layouts.paint(layout.top_cell(), "poly", 0.5, 8.0, 1.0, 8.5)
    ring_layouts.label(layout.top_cell(), "poly", "LOOSE", 0.75, 8.25)
    with pytest.raises(rings.RingError, match="no transistor gate on LOOSE"):
        rings.check(written(layout, tmp_path), ("INP", "LOOSE"))


def test_layout_without_tap_has_no_ring(capsys, tmp_path):
    layout, cell = ring_layouts.new("ring_bare")
    ring_layouts.transistor(cell, 0.0, 0.0, "A")
    ring_layouts.paint(cell, "li1", 3.0, 0.0, 3.5, 0.5)
    ring_layouts.label(cell, "li1", "VSS", 3.25, 0.25)
    status, lines = run(capsys, written(layout, tmp_path))
    assert status == 1
    assert lines[0] == "ring_bare  substrate  no ring  -  FAIL"


def test_command_line_exit_status(tmp_path):
    good = case("ring_closed", tmp_path)
    bad = case("ring_gap_one_step", tmp_path)
    for path, status in ((good, 0), (bad, 1), (tmp_path / "absent.gds", 1)):
        result = subprocess.run([sys.executable, "-m", "novum.rings", str(path)], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == status
        assert result.stdout.splitlines()[-1] == f"ring check: {'pass' if status == 0 else 'FAIL'}"


# declared pairs

def test_only_the_comparator_declares_a_pair(capsys):
    for name in cells.laid_out():
        assert cells.pair_gates(name) == (("INP", "INN") if name == "focv_comparator" else ())
    assert cli.main(["cells", "--pair", "focv_bias"]) == 0
    assert capsys.readouterr().out == "\n"


def test_pair_declaration_must_name_two_nets(monkeypatch):
    monkeypatch.setattr(cells.focv_bias, "PAIR_GATES", ("INP", "INN"), raising=False)
    assert cells.pair_gates("focv_bias") == ("INP", "INN")
    monkeypatch.setattr(cells.focv_bias, "PAIR_GATES", ("INP", "INP"))
    with pytest.raises(ValueError, match="two different nets"):
        cells.pair_gates("focv_bias")
    with pytest.raises(ValueError, match="no block focv_nothing"):
        cells.pair_gates("focv_nothing")


# built cells

@pytest.mark.parametrize("name", ["focv_bias", "focv_sample_hold"])
def test_built_cells_have_a_closed_tied_substrate_ring(capsys, name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make gds builds it"
    status, lines = run(capsys, path)
    assert lines == [f"{name}  substrate  closed  tied  pass", "ring check: pass"]
    assert status == 0


def test_buffer_pair_of_the_sample_hold_has_no_common_guard_ring(capsys):
    # each device carries the generator's own ring, which does not make a ring around the pair
    path = ROOT / "build" / "gds" / "focv_sample_hold.gds"
    assert path.is_file(), f"{path} is missing; make gds builds it"
    status, lines = run(capsys, path, "--pair", "VIN", "bout")
    assert status == 1
    assert lines[1].startswith("focv_sample_hold  guard VIN bout  gap ")
    assert lines[1].endswith("  tied  FAIL")
