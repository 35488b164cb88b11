import math

import pytest

from novum import predictions
from novum.predictions import Prediction, PredictionError


def one(predicted, simulated=1.0):
    return Prediction("figure", "mV", predicted, simulated)


@pytest.mark.parametrize("predicted", [1.2001, 0.7999])
def test_just_past_tolerance_fails(predicted):
    with pytest.raises(PredictionError, match="1 of 1"):
        predictions.check([one(predicted)])


@pytest.mark.parametrize("predicted", [1.1999, 0.8001])
def test_inside_tolerance_passes(predicted):
    assert "pass" in predictions.check([one(predicted)])[0]


@pytest.mark.parametrize("values", [(1.0, 1.5), (1.5, 1.0)])
def test_a_miss_fails_in_either_place(values):
    with pytest.raises(PredictionError, match="1 of 2"):
        predictions.check([one(v) for v in values])


def test_opposite_sign_fails():
    with pytest.raises(PredictionError):
        predictions.check([one(-1.0)])


@pytest.mark.parametrize("values", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_missing_or_invalid_values_fail(values):
    with pytest.raises(PredictionError, match="no valid values"):
        predictions.check([one(*values)])


def test_no_predictions_fail():
    with pytest.raises(PredictionError):
        predictions.check([])


@pytest.mark.parametrize("output", ["", "step_mv = nan\n", "step_mv = 0.2x\n"])
def test_garbled_simulation_output_fails(asi_result, tmp_path, monkeypatch, output):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: output)
    with pytest.raises(PredictionError):
        predictions.injection(asi_result, tmp_path)


@pytest.fixture(scope="module")
def injection(asi_result, tmp_path_factory):
    return predictions.injection(asi_result, tmp_path_factory.mktemp("injection"))


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as novum:miss:injection_estimate")
def test_injection_estimate_has_the_sign_and_scale_of_the_simulated_step(injection):
    # the estimate sizes the hold capacitor, so a factor of 2 or a swapped sense must show
    assert injection.simulated > 0
    assert 0.5 < injection.predicted / injection.simulated < 2


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as novum:miss:injection_estimate")
def test_injection_estimate_within_tolerance(injection):
    predictions.check([injection])


# report and worst figure

def test_report_passes_inside_tolerance():
    lines, passed = predictions.report([one(1.1999), one(0.8001)], [])
    assert passed
    assert lines[-1].startswith("predictions: pass")


@pytest.mark.parametrize("predicted", [1.2001, 0.7999])
def test_report_fails_just_past_tolerance(predicted):
    lines, passed = predictions.report([one(1.0), one(predicted)], [])
    assert not passed
    assert lines[-1].startswith("predictions: FAIL (1 of 2 figures")
    assert lines[1].endswith("FAIL")


@pytest.mark.parametrize("values", [(1.1, 0.7), (0.7, 1.1), (1.5, 0.9), (0.9, 1.5)])
def test_worst_is_the_furthest_in_either_order(values):
    items = [Prediction(f"figure {v}", "uS", v, 1.0) for v in values]
    far = max(values, key=lambda v: abs(v - 1))
    assert predictions.worst(items).name == f"figure {far}"


def test_report_names_the_worst_miss():
    items = [Prediction("near", "uS", 1.3, 1.0), Prediction("far", "uS", 0.5, 1.0)]
    lines, passed = predictions.report(items, [])
    assert not passed
    assert lines[-1].endswith("worst far)")


def test_report_fails_on_a_figure_without_a_value():
    lines, passed = predictions.report([one(1.0)], ["droop: no figure: no value for rate_mv_per_ms"])
    assert not passed
    assert "1 without a figure" in lines[-1]


def test_report_fails_on_an_invalid_value():
    lines, passed = predictions.report([one(1.0), one(math.nan)], [])
    assert not passed
    assert "no valid values" in lines[-2]


def test_report_of_nothing_fails():
    assert not predictions.report([], [])[1]


def test_unknown_figure_is_refused(asi_result, tmp_path):
    with pytest.raises(PredictionError, match="unknown figures"):
        predictions.compare(asi_result, tmp_path, ["noise"])


# garbled or missing simulation output

OPERATING = "".join(f"{name.lower()}_gm = 4e-06\n{name.lower()}_cgg = 3e-14\n" for name in predictions.BIASED)


@pytest.mark.parametrize("output", ["", OPERATING.replace("m7_gm = 4e-06\n", ""),
                                    OPERATING.replace("m1_cgg = 3e-14", "m1_cgg = nan"),
                                    OPERATING.replace("md_gm = 4e-06", "md_gm = 4e-06x")])
def test_garbled_operating_point_fails(asi_result, tmp_path, monkeypatch, output):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: output)
    with pytest.raises(PredictionError):
        predictions.operating_point(asi_result, [], tmp_path)


def test_operating_point_reads_every_device(asi_result, tmp_path, monkeypatch):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: OPERATING)
    found = predictions.operating_point(asi_result, [], tmp_path)
    assert len(found) == len(predictions.BIASED) + len(predictions.INPUTS)


@pytest.mark.parametrize("output", ["", "settle_ns = nan\n", "settle_ns = 2e3x\n",
                                    "meas tran settled when distance=0.0005 fall=last failed!\n"])
def test_garbled_settling_output_fails(asi_result, tmp_path, monkeypatch, output):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: output)
    with pytest.raises(PredictionError):
        predictions.settling(asi_result, [], tmp_path)


@pytest.mark.parametrize("output", ["", "rate_mv_per_ms = inf\n", "rate_mv_per_ms = -0.3 -0.4\n"])
def test_garbled_droop_output_fails(asi_result, tmp_path, monkeypatch, output):
    monkeypatch.setattr(predictions.kit, "ngspice", lambda deck, folder, stem: output)
    with pytest.raises(PredictionError):
        predictions.droop(asi_result, [], tmp_path)


def test_divider_is_not_wired(asi_result, tmp_path):
    with pytest.raises(PredictionError, match="not wired"):
        predictions.divider(asi_result, [], tmp_path)


# hand checks of the predicted figures

def test_settling_prediction_against_a_hand_calculation(asi_result):
    # 50 mV to 0.5 mV is ln 100 time constants of the gate and the loop in series, after the wake-up
    figures = asi_result.figures[predictions.focv_sample_hold.NAME]
    devices = predictions.corner_tables(asi_result, "tt")
    bias = predictions.biases(asi_result, devices, predictions.LEVEL)
    current = figures["pair_gm_us"]["tt (no tc)"] * 1e-6 / predictions.PAIR_GM_ID
    miller, hold = figures["miller_pf"] * 1e-12, figures["hold_pf"] * 1e-12
    hand = (miller * bias["M6"].vgs / current
            + (figures["gate_r_kohm"] * 1e3 * hold + miller / (figures["pair_gm_us"]["tt (no tc)"] * 1e-6))
            * math.log(100))
    assert predictions.settling_time(asi_result, devices, predictions.LEVEL) == pytest.approx(hand, rel=0.01)


def test_droop_rate_of_a_short_hold_is_the_sizing_leakage_over_c(asi_result):
    # over 1 us the node barely moves, so the rate is the leakage at the full distance over C
    sizes = asi_result.sizes[predictions.focv_sample_hold.NAME]
    devices = predictions.corner_tables(asi_result, "ff")
    hold = asi_result.figures[predictions.focv_sample_hold.NAME]["hold_pf"] * 1e-12
    leak = predictions.focv_sample_hold.leakage(devices, sizes.gate_p, sizes.gate_n, 0.8, 0.0145)
    rate = predictions.droop_rate(asi_result, devices, 0.8, 0.0145, 1e-6)
    assert rate == pytest.approx(leak / hold, rel=0.01)


def test_long_hold_never_moves_past_the_far_side(asi_result):
    devices = predictions.corner_tables(asi_result, "ff")
    assert predictions.droop_rate(asi_result, devices, 0.8, 0.0145, 10.0) * 10.0 <= 0.0145 + 1e-12


# the real comparison

@pytest.fixture(scope="module")
def compared(asi_result, tmp_path_factory):
    found, problems = predictions.compare(asi_result, tmp_path_factory.mktemp("predictions"),
                                          ["gm", "cgg", "settling", "droop"])
    assert not problems
    return {item.name: item for item in found}


@pytest.mark.slow
def test_gm_and_cgg_agree_with_the_operating_point(compared):
    found = [item for name, item in compared.items() if name.startswith(("gm of", "Cgg of"))]
    assert len(found) == len(predictions.BIASED) + len(predictions.INPUTS)
    predictions.check(found)


@pytest.mark.slow
def test_settling_agrees_with_the_simulated_step(compared):
    predictions.check([item for name, item in compared.items() if name.startswith("settling")])


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as novum:miss:droop_rate")
def test_droop_rate_agrees_with_the_stretched_hold(compared):
    predictions.check([item for name, item in compared.items() if name.startswith("droop")])
