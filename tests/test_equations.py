import math

import numpy as np
import pytest

from novum import equations as eq
from novum import spice
from novum.kits import kit


def test_input_slope_of_the_sample_bench():
    # 70 mV amplitude at 10 kHz: 2 pi f A
    assert eq.input_slope(0.73, 0.87, 10e3) == pytest.approx(2 * math.pi * 10e3 * 0.07)


def test_lag_time_lags_a_ramp_by_its_allocation():
    # a first-order lag settles slope * tau behind a ramp; 1 mV at 4.4 V/ms needs 227.3 ns
    slope = 4.4e3
    tau = eq.lag_time(1e-3, slope)
    # approx adds 1e-12 absolute unless abs=0 is given, which would pass any value in farads or coulombs
    assert tau == pytest.approx(227.27e-9, rel=1e-4, abs=0)

    # trapezoidal steps of tau / 1000 over 20 tau
    step = tau / 1000
    time = np.arange(20001) * step
    ramp = slope * time
    output = np.zeros_like(ramp)
    ratio = step / tau
    for index in range(1, len(time)):
        output[index] = (output[index - 1] * (1 - ratio / 2)
                         + ratio / 2 * (ramp[index] + ramp[index - 1])) / (1 + ratio / 2)
    assert ramp[-1] - output[-1] == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.slow
def test_tracking_gm_gives_the_loop_time_constant(tmp_path):
    # an ideal transconductor into Cc in unity feedback settles with tau = Cc / gm;
    # 0.5 pF over 0.1 us needs 5 uS, and 10 % to 90 % of the step takes tau ln 9 = 219.7 ns
    miller, loop_time = 0.5e-12, 0.1e-6
    gm = eq.tracking_gm(miller, loop_time)
    assert gm == pytest.approx(5e-6, rel=1e-9, abs=0)
    deck = "\n".join([
        "* unity-feedback transconductor into a Miller capacitor",
        "vin in 0 pwl(0 0 100n 0 100.001n 0.1)",
        f"gpair 0 out in out {gm:g}",
        f"cc out 0 {miller:g}",
        ".control", "tran 0.1n 2u",
        "meas tran settle trig v(out) val=0.01 rise=1 targ v(out) val=0.09 rise=1",
        "quit 0", ".endc", ".end", ""])
    found = spice.measured(kit.ngspice(deck, tmp_path, "tracking"), ["settle"])
    assert found.get("settle") == pytest.approx(loop_time * math.log(9), rel=2e-3, abs=0)


@pytest.mark.parametrize("injection, kick, leakage, limiting", [
    (0.8e-15, 0.2e-15, 0.0, "injection"),
    (0.2e-15, 0.8e-15, 0.0, "kick"),
    (0.0, 0.0, 60e-12, "droop"),
])
def test_hold_capacitor_takes_the_largest_need(injection, kick, leakage, limiting):
    value, name = eq.hold_capacitor(injection, kick, leakage, 3.3e-6, 0.7e-3, 0.5e-3, 0.1e-3)
    needs = {"injection": injection / 0.7e-3, "kick": kick / 0.5e-3, "droop": leakage * 3.3e-6 / 0.1e-3}
    assert name == limiting
    assert value == pytest.approx(needs[limiting], rel=1e-9, abs=0)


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
    assert eq.switch_charge(2e-15, 0.5e-15, 1.2) == pytest.approx(1.6e-15, rel=1e-9, abs=0)
    assert eq.on_width(100e3, 10e-6) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        eq.on_width(0, 10e-6)


def test_droop():
    assert eq.droop(1e-12, 3.3e-6, 1e-12) == pytest.approx(3.3e-6, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        eq.droop(1e-12, 3.3e-6, 0)


def test_second_stage_width_runs_its_current_at_the_mirror_density():
    # 1 uA at 0.02 uA/um needs 50 um
    assert eq.second_stage_width(10.0, 0.02e-6, 1e-6) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        eq.second_stage_width(10.0, 0.0, 1e-6)


def test_phase_margin_gm():
    assert eq.phase_margin_gm(4e-6, 1e-12, 0.5e-12) == pytest.approx(2.2 * 8e-6, rel=1e-9, abs=0)


def test_bias_resistance():
    assert eq.bias_resistance(1.2, 0.5, 0.2e-6) == pytest.approx(3.5e6)
    with pytest.raises(ValueError):
        eq.bias_resistance(0.5, 0.5, 0.2e-6)


def test_mim_side_takes_off_the_width_term():
    # (9.5 + 0.5)^2 um2 at 1 fF/um2 is 100 fF
    assert eq.mim_side(100e-15, 1e-15, 0.5) == pytest.approx(9.5, rel=1e-9)


def test_mim_side_against_the_kit_model():
    density, width_term = kit.mim_terms("nom")
    side = eq.mim_side(1e-12, density, width_term)
    assert kit.mim_capacitance(side, side) == pytest.approx(1e-12, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        eq.mim_side(-1e-12, density, width_term)


# hold-node leakage

def test_junction_temperature_factor_against_a_hand_calculation():
    # nfet_01v8_lvt bin at 70 C from tnom 30 C: njs 1.2928, xtis 2
    hot, cold = 343.15, 303.15
    gap_hot = 1.16 - 7.02e-4 * hot ** 2 / (hot + 1108)
    gap_cold = 1.16 - 7.02e-4 * cold ** 2 / (cold + 1108)
    k = 8.617333262e-5
    hand = math.exp((gap_cold / (k * cold) - gap_hot / (k * hot) + 2 * math.log(hot / cold)) / 1.2928)
    assert hand == pytest.approx(76.09, rel=1e-3)
    assert eq.junction_temperature_factor(70, 30, 1.2928, 2) == pytest.approx(hand, rel=1e-9)
    assert eq.junction_temperature_factor(30, 30, 1.2928, 2) == pytest.approx(1.0, rel=1e-12)
    assert eq.junction_temperature_factor(-20, 30, 1.2928, 2) < 1


def test_junction_current_saturates_in_reverse():
    ut = eq.thermal_voltage(70)
    assert eq.junction_current(1e-15, 0.8, 1.3, 70) == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert eq.junction_current(1e-15, 0.0, 1.3, 70) == 0.0
    assert eq.junction_current(1e-15, ut, 1.0, 70) == pytest.approx(1e-15 * (1 - math.exp(-1)), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        eq.junction_current(1e-15, -0.1, 1.3, 70)


def test_off_channel_in_weak_inversion_is_the_exponential_law():
    # gm/ID at the weak-inversion limit: the current falls by exp(-VSB/UT), the drain adds its own term
    ut = eq.thermal_voltage(70)
    slope = 1.25
    current = 1e-12
    hand = current * (math.exp(-0.4 / ut) - math.exp(-0.45 / ut)) / (1 - math.exp(-0.05 / ut))
    found = eq.off_channel(current, 1 / (slope * ut), slope, 0.05, 0.4, 0.45, ut)
    assert found == pytest.approx(hand, rel=1e-6, abs=0)


def test_off_channel_gives_back_its_own_point():
    ut = eq.thermal_voltage(70)
    assert eq.off_channel(2.5e-8, 16.3, 1.23, 0.05, 0.0, 0.05, ut) == pytest.approx(2.5e-8, rel=1e-9, abs=0)


def test_off_channel_in_moderate_inversion_lies_above_the_exponential_law():
    # the table point sits near threshold, so the exponential law from it reads low
    ut = eq.thermal_voltage(70)
    exponential = 2.5e-8 * (math.exp(-0.435 / ut) - math.exp(-0.45 / ut)) / (1 - math.exp(-0.05 / ut))
    found = eq.off_channel(2.5e-8, 16.3, 1.23, 0.05, 0.435, 0.45, ut)
    assert 2 * exponential < found < 10 * exponential


def test_pinch_off_matches_the_asked_gm_id():
    ut = eq.thermal_voltage(27)
    x = eq.pinch_off(20.0, 1.3, 0.05, ut)
    drain = 0.05 / ut
    ratio = (eq.ekv_slope(x) - eq.ekv_slope(x - drain)) / (eq.ekv(x) - eq.ekv(x - drain))
    assert ratio == pytest.approx(20.0 * 1.3 * ut, rel=1e-6)
    assert eq.pinch_off(20.0, 1.3, 0.05, ut) < eq.pinch_off(10.0, 1.3, 0.05, ut)


@pytest.mark.parametrize("args", [(0, 1.3, 0.05, 0.03), (20, 1.3, 0, 0.03), (20, -1, 0.05, 0.03)])
def test_pinch_off_refuses_bad_inputs(args):
    with pytest.raises(ValueError):
        eq.pinch_off(*args)


@pytest.mark.parametrize("source, drain", [(0.45, 0.4), (-0.1, 0.2)])
def test_off_channel_refuses_a_source_further_than_the_drain(source, drain):
    with pytest.raises(ValueError):
        eq.off_channel(1e-12, 20, 1.3, 0.05, source, drain, 0.03)
