from pathlib import Path

import pytest

from novum.kits import kit
from novum.spice import Scope, SpiceError

COMBINED = "sky130A/libs.tech/combined"


def fake_kit(root: Path, replace: dict[str, str | None]) -> Path:
    """A kit tree of links to the real files, with some files replaced or left out."""
    real = kit.library().parent
    target = root / COMBINED
    (target / "continuous").mkdir(parents=True)
    names = ["sky130.lib.spice"] + [f"continuous/{p.name}" for p in (real / "continuous").glob("*.spice")]
    for name in names:
        if name in replace:
            if replace[name] is not None:
                (target / name).write_text(replace[name])
        else:
            (target / name).symlink_to(real / name)
    return root


def test_effective_width_of_narrow_unit():
    unit = kit.resistor(0.35, 70)
    assert unit.effective_width == pytest.approx(0.271, abs=5e-4)
    assert unit.leff == pytest.approx(70 - 0.0592)


def test_narrow_unit_against_sheet_resistance():
    unit = kit.resistor(0.35, 70)
    assert unit.sheet * 70 / 0.35 == pytest.approx(400e3)
    assert kit.resistance(0.35, 70, coefficients=False) == pytest.approx(516e3, rel=0.002)


def test_corners_and_temperature():
    values = [kit.resistance(1.41, 20, corner, coefficients=False) for corner in ("low", "nom", "high")]
    assert values == sorted(values) and values[0] < values[2]
    caps = [kit.mim_capacitance(20, 20, corner) for corner in ("low", "nom", "high")]
    assert caps == sorted(caps) and caps[0] < caps[2]
    assert kit.resistance(1.41, 20, temp=-20) > kit.resistance(1.41, 20, temp=70)
    assert kit.resistor(1.41, 20).value() == kit.resistance(1.41, 20, temp=-20, coefficients=False)


def test_mim_terms():
    density, width_term = kit.mim_terms()
    assert kit.mim_capacitance(20, 20) == pytest.approx(density * (20 + width_term) ** 2, rel=1e-9, abs=0)


def test_unit_length_round_trip():
    length = kit.unit_length(1e6, 1.41)
    assert kit.resistance(1.41, length, coefficients=False) == pytest.approx(1e6)
    with pytest.raises(kit.KitError):
        kit.unit_length(10.0, 1.41)


def test_readback_against_ngspice(tmp_path):
    rows = kit.readback(tmp_path)
    assert [name.split()[0] for name, *_ in rows] == [model for model, *_ in kit.READBACK]
    kit.check_readback(rows)


@pytest.mark.parametrize("computed", [1.0101, 0.9899])
def test_readback_just_past_tolerance_fails(computed):
    with pytest.raises(kit.KitError):
        kit.check_readback([("unit", computed, 1.0)])
    with pytest.raises(kit.KitError):
        kit.check_readback([("unit", 1.0, 1.0), ("unit", computed, 1.0)])


@pytest.mark.parametrize("computed", [1.0099, 0.9901])
def test_readback_inside_tolerance_passes(computed):
    kit.check_readback([("unit", computed, 1.0)])


def test_readback_without_rows_fails():
    with pytest.raises(kit.KitError):
        kit.check_readback([])


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.library()


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError):
        kit.resistance(0.35, 70)


def test_missing_parameter_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, {"continuous/parameters_res_high.spice": None})))
    kit.resistance(0.35, 70, "nom")
    with pytest.raises(kit.KitError, match="not found"):
        kit.resistance(0.35, 70, "high")


def test_garbled_resistor_model_fails(monkeypatch, tmp_path):
    real = (kit.library().parent / "continuous/models_resistors.spice").read_text()
    garbled = real.replace("rhead0 = {188.2/(", "rhead0 = {188.2/(/")
    assert garbled != real
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, {"continuous/models_resistors.spice": garbled})))
    with pytest.raises(SpiceError, match="rhead0|parse"):
        kit.resistance(0.35, 70)


def test_truncated_capacitor_model_fails(monkeypatch, tmp_path):
    real = (kit.library().parent / "continuous/models_capacitors.spice").read_text()
    truncated = real[:real.index(".ends sky130_fd_pr__cap_mim_m3_1")]
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, {"continuous/models_capacitors.spice": truncated})))
    with pytest.raises(SpiceError, match="not closed"):
        kit.mim_capacitance(20, 20)


def test_undefined_parameter_fails(monkeypatch, tmp_path):
    real = (kit.library().parent / "continuous/parameters_cap_nom.spice").read_text()
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, {
        "continuous/parameters_cap_nom.spice": real.replace("sw_cap_mim_ca", "sw_cap_mim_xx")})))
    with pytest.raises(SpiceError, match="sw_cap_mim_ca"):
        kit.mim_capacitance(20, 20)


@pytest.mark.parametrize("text", ["__import__('os')", "w.real", "[1, 2]", "max(1, 2)(3)", "1 +"])
def test_unsafe_or_broken_expression_fails(text):
    with pytest.raises(SpiceError):
        Scope({"w": "1"}).evaluate(text)


def test_expression_evaluator():
    scope = Scope({"a": "{2*b}", "b": "max(1.5, 0.5) + sqrt(4)"})
    assert scope.value("A") == pytest.approx(7.0)
    assert scope.evaluate("agauss(0, 1, 1) + log(1) - min(-1, 3)") == pytest.approx(1.0)
    with pytest.raises(SpiceError, match="itself"):
        Scope({"a": "a + 1"}).value("a")


# mismatch

def test_nominal_mismatch_against_the_model_file():
    # the models give each device sw_mm_vth0 / sqrt(W L): 5.456 and 10.89 mV um, a pair sqrt(2) times that
    found = kit.nominal_mismatch()
    assert set(found) == set(kit.MOSFETS)
    assert found[kit.NMOS_LVT].avt == pytest.approx(7.7159e-3, rel=1e-4)
    assert found[kit.PMOS_LVT].avt == pytest.approx(15.4008e-3, rel=1e-4)
    assert all(value.abeta == 0.0 and value.rho == 0.0 for value in found.values())


def test_nominal_mismatch_refuses_another_device():
    with pytest.raises(kit.KitError):
        kit.nominal_mismatch(["nokit_nfet"])


def test_nominal_mismatch_with_a_garbled_coefficient_fails(monkeypatch, tmp_path):
    real = (kit.library().parent / "continuous/models_global.spice").read_text()
    garbled = real.replace("sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02",
                           "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02x")
    assert garbled != real
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, {"continuous/models_global.spice": garbled})))
    with pytest.raises(SpiceError):
        kit.nominal_mismatch()


def test_mismatch_section_of_the_library():
    assert kit.model_lines("tt", mismatch=True)[0].endswith(" tt_mm")
    assert kit.model_lines("ff")[0].endswith(" ff")

