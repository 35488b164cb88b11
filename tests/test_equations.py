import math

import pytest

from novum import equations as eq
from novum import kit


def test_input_slope_of_the_sample_bench():
    # 70 mV amplitude at 10 kHz: 2 pi f A
    assert eq.input_slope(0.73, 0.87, 10e3) == pytest.approx(2 * math.pi * 10e3 * 0.07)


def test_lag_time_and_gm():
    assert eq.lag_time(1e-3, 4.4e3) == pytest.approx(227.27e-9, rel=1e-4)
    assert eq.tracking_gm(0.5e-12, 0.1e-6) == pytest.approx(5e-6)


@pytest.mark.parametrize("injection, kick, leakage, limiting", [
    (0.8e-15, 0.2e-15, 0.0, "injection"),
    (0.2e-15, 0.8e-15, 0.0, "kick"),
    (0.0, 0.0, 60e-12, "droop"),
])
def test_hold_capacitor_takes_the_largest_need(injection, kick, leakage, limiting):
    value, name = eq.hold_capacitor(injection, kick, leakage, 3.3e-6, 0.7e-3, 0.5e-3, 0.1e-3)
    needs = {"injection": injection / 0.7e-3, "kick": kick / 0.5e-3, "droop": leakage * 3.3e-6 / 0.1e-3}
    assert name == limiting
    assert value == pytest.approx(needs[limiting])


def test_hold_capacitor_meets_each_allocation_just():
    value, _ = eq.hold_capacitor(0.7e-15, 0.4e-15, 1e-12, 3.3e-6, 0.7e-3, 0.5e-3, 0.1e-3)
    assert 0.7e-15 / value <= 0.7e-3 * (1 + 1e-12)
    assert 0.7e-15 / (value * 0.999) > 0.7e-3


@pytest.mark.parametrize("arguments", [
    (1e-15, 0.0, 0.0, 3.3e-6, 0.0, 0.5e-3, 0.1e-3),
    (-1e-15, 0.0, 0.0, 3.3e-6, 0.7e-3, 0.5e-3, 0.1e-3),
    (1e-15, 0.0, 0.0, 0.0, 0.7e-3, 0.5e-3, 0.1e-3),
])
def test_hold_capacitor_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        eq.hold_capacitor(*arguments)


def test_switch_charge_and_width():
    assert eq.switch_charge(2e-15, 0.5e-15, 1.2) == pytest.approx(1.6e-15)
    assert eq.on_width(100e3, 10e-6) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        eq.on_width(0, 10e-6)


def test_droop():
    assert eq.droop(1e-12, 3.3e-6, 1e-12) == pytest.approx(3.3e-6)
    with pytest.raises(ValueError):
        eq.droop(1e-12, 3.3e-6, 0)


def test_second_stage_width_runs_its_current_at_the_mirror_density():
    # 1 uA at 0.02 uA/um needs 50 um
    assert eq.second_stage_width(10.0, 0.02e-6, 1e-6) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        eq.second_stage_width(10.0, 0.0, 1e-6)


def test_phase_margin_gm():
    assert eq.phase_margin_gm(4e-6, 1e-12, 0.5e-12) == pytest.approx(2.2 * 8e-6)


def test_bias_resistance():
    assert eq.bias_resistance(1.2, 0.5, 0.2e-6) == pytest.approx(3.5e6)
    with pytest.raises(ValueError):
        eq.bias_resistance(0.5, 0.5, 0.2e-6)


def test_mim_side_against_the_kit_model():
    density, width_term = kit.mim_terms("nom")
    side = eq.mim_side(1e-12, density, width_term)
    assert kit.mim_capacitance(side, side) == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(ValueError):
        eq.mim_side(-1e-12, density, width_term)
