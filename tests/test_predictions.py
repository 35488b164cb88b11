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
