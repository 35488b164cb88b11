import json
import math

import pytest

from novum import mismatch
from novum.kits import kit
from novum.mismatch import MismatchError, PairSize, fit, load

from conftest import ROOT

EXAMPLE = ROOT / "tests" / "cases" / "mismatch_example.json"


def size(w, l, sigma_vt, sigma_beta=0.01, samples=101, rho=0.0):
    return PairSize(w=w, l=l, samples=samples, seed=1, sigma_vt=sigma_vt, sigma_beta=sigma_beta,
                    mean_vt=0.0, mean_beta=0.0, rho=rho)


def rewrite(tmp_path, change):
    content = json.loads(EXAMPLE.read_text())
    change(content)
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(content))
    return path


# loader

def test_example_loads_every_device():
    coefficients = load(EXAMPLE)
    assert set(coefficients) == set(kit.MOSFETS)
    lvt = coefficients["nfet_01v8_lvt"]
    assert lvt.avt == pytest.approx(6.403124e-3)
    assert lvt.ratio == pytest.approx(6.403124e-3 / 7.715949e-3, rel=1e-6)
    assert [(s.w, s.l, s.samples) for s in lvt.sizes] == [(2, 1, 101), (8, 4, 101)]
    assert lvt.sigma_vt(4, 2) == pytest.approx(6.403124e-3 / math.sqrt(8))


def test_file_coefficients_match_their_own_sizes():
    for coefficients in load(EXAMPLE).values():
        assert fit(list(coefficients.sizes)) == pytest.approx(
            (coefficients.avt, coefficients.abeta, coefficients.rho), rel=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        load(tmp_path / "absent.json")


def test_not_json_fails(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text('{"format": "novum-mismatch-1", "devices": {')
    with pytest.raises(MismatchError, match="not JSON"):
        load(path)


def test_missing_device_fails(tmp_path):
    path = rewrite(tmp_path, lambda c: c["devices"].pop("pfet_01v8_lvt"))
    with pytest.raises(MismatchError, match="pfet_01v8_lvt"):
        load(path)


def test_wrong_format_fails(tmp_path):
    path = rewrite(tmp_path, lambda c: c.update(format="novum-mismatch-0"))
    with pytest.raises(MismatchError, match="not a novum-mismatch-1"):
        load(path)


@pytest.mark.parametrize("key, value", [("avt", "5e-3"), ("avt", None), ("abeta", -0.01),
                                        ("avt", 0.0), ("rho", 1.5), ("nominal_avt", True)])
def test_garbled_coefficient_fails(tmp_path, key, value):
    path = rewrite(tmp_path, lambda c: c["devices"]["nfet_01v8"].update({key: value}))
    with pytest.raises(MismatchError, match=f"nfet_01v8: {key}"):
        load(path)


def test_non_finite_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.json"
    path.write_text(EXAMPLE.read_text().replace('"avt": 0.006403124', '"avt": NaN'))
    with pytest.raises(MismatchError, match="avt"):
        load(path)
    path.write_text(EXAMPLE.read_text().replace('"avt": 0.006403124', '"avt": Infinity'))
    with pytest.raises(MismatchError, match="avt"):
        load(path)


@pytest.mark.parametrize("key, value", [("samples", 1), ("samples", 0), ("samples", 10.5),
                                        ("sigma_vt", "garbled"), ("w", 0), ("seed", None)])
def test_garbled_size_fails(tmp_path, key, value):
    path = rewrite(tmp_path, lambda c: c["devices"]["pfet_01v8"]["sizes"][1].update({key: value}))
    with pytest.raises(MismatchError, match=f"pfet_01v8 size 1: {key}|1 samples|0 samples"):
        load(path)


def test_no_sizes_fails(tmp_path):
    path = rewrite(tmp_path, lambda c: c["devices"]["nfet_01v8"].update(sizes=[]))
    with pytest.raises(MismatchError, match="no pair sizes"):
        load(path)


# fit

def test_fit_against_hand_calculation():
    # 3 mV at 8 um2 gives 72 mV2um2, 5 mV at 2 um2 gives 50, so avt = sqrt(61) mV um
    avt, abeta, rho = fit([size(4, 2, 3e-3, 0.01), size(2, 1, 5e-3, 0.02)])
    assert avt == pytest.approx(math.sqrt(61) * 1e-3, rel=1e-12)
    assert abeta == pytest.approx(math.sqrt((8e-4 + 8e-4) / 2), rel=1e-12)
    assert rho == 0.0


def test_fit_weights_by_sample_count_in_both_orders():
    small, large = size(2, 1, 5e-3, samples=301), size(4, 2, 3e-3, samples=101)
    expected = math.sqrt((300 * 50 + 100 * 72) / 400) * 1e-3
    assert fit([small, large])[0] == pytest.approx(expected, rel=1e-12)
    assert fit([large, small])[0] == pytest.approx(expected, rel=1e-12)


def test_fit_keeps_correlation():
    avt, abeta, rho = fit([size(1, 1, 4e-3, 0.01, rho=0.5), size(4, 4, 1e-3, 0.0025, rho=0.5)])
    assert (avt, abeta, rho) == pytest.approx((4e-3, 0.01, 0.5))


@pytest.mark.parametrize("samples", [0, 1])
def test_fit_refuses_too_few_samples(samples):
    with pytest.raises(MismatchError, match="at least 2"):
        fit([size(2, 1, 5e-3), size(4, 2, 3e-3, samples=samples)])


def test_fit_refuses_nothing():
    with pytest.raises(MismatchError):
        fit([])


def test_offset_sigma_adds_the_current_factor_term():
    lvt = mismatch.Coefficients("nfet_01v8_lvt", 8e-3, 0.02, 0.0, 7.7e-3, ())
    assert lvt.sigma_offset(4, 2, 20) == pytest.approx(math.sqrt(8e-3 ** 2 + 1e-3 ** 2) / math.sqrt(8))
    correlated = mismatch.Coefficients("nfet_01v8_lvt", 8e-3, 0.02, 1.0, 7.7e-3, ())
    assert correlated.sigma_offset(4, 2, 20) == pytest.approx(7e-3 / math.sqrt(8))
    with pytest.raises(MismatchError):
        lvt.sigma_offset(4, 2, 0)
