import math

import numpy as np
import pytest
from scipy import stats

from odrel.study import sigma
from odrel.study.errors import StudyError

SEED = 4409
MARGIN = 1e-9
SIZES = [(64, 64), (64, 500), (500, 64)]


def standardised(copies, seed):
    """A fixed normal sample scaled to mean 0 and sample sigma 1"""
    draws = np.random.default_rng(seed).standard_normal(copies)
    return (draws - draws.mean()) / draws.std(ddof=1)


def samples(tuned_copies, reference_copies, ratio):
    """Delays in ps, tuned sigma 2 ps and reference variance ratio times the tuned one"""
    tuned = 50.0 + 2.0 * standardised(tuned_copies, SEED)
    reference = 60.0 + 2.0 * math.sqrt(ratio) * standardised(reference_copies, SEED + 1)
    return list(tuned), list(reference)


def critical(tuned_copies, reference_copies, level=0.05):
    return stats.f.ppf(1 - level, reference_copies - 1, tuned_copies - 1)


# the test at its critical value

@pytest.mark.parametrize("tuned_copies, reference_copies", SIZES)
def test_just_past_critical(tuned_copies, reference_copies):
    target = critical(tuned_copies, reference_copies) * (1 + MARGIN)
    verdict = sigma.f_test(*samples(tuned_copies, reference_copies, target))
    assert verdict.ratio == pytest.approx(target, rel=1e-12)
    assert verdict.critical == pytest.approx(critical(tuned_copies, reference_copies), rel=1e-12)
    assert verdict.met
    assert verdict.p_value < 0.05
    assert (verdict.tuned_copies, verdict.reference_copies) == (tuned_copies, reference_copies)
    assert verdict.tuned_sigma == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("tuned_copies, reference_copies", SIZES)
def test_just_inside_critical(tuned_copies, reference_copies):
    target = critical(tuned_copies, reference_copies) * (1 - MARGIN)
    verdict = sigma.f_test(*samples(tuned_copies, reference_copies, target))
    assert verdict.ratio == pytest.approx(target, rel=1e-12)
    assert not verdict.met
    assert verdict.p_value > 0.05


@pytest.mark.parametrize("tuned_copies, reference_copies", SIZES)
def test_exchanged_samples_miss(tuned_copies, reference_copies):
    target = critical(tuned_copies, reference_copies) * (1 + MARGIN)
    tuned, reference = samples(tuned_copies, reference_copies, target)
    assert sigma.f_test(tuned, reference).met
    exchanged = sigma.f_test(reference, tuned)
    assert not exchanged.met
    assert exchanged.ratio == pytest.approx(1 / target, rel=1e-12)
    assert exchanged.p_value > 0.95


def test_least_sigma_ratio_at_64():
    # the architecture quotes a sigma ratio below about 0.81 as what 64 draws can show
    assert math.sqrt(1 / critical(64, 64)) == pytest.approx(0.81, abs=0.005)


def test_level():
    tuned, reference = samples(64, 64, critical(64, 64, level=0.01) * (1 - MARGIN))
    assert sigma.f_test(tuned, reference).met
    assert not sigma.f_test(tuned, reference, level=0.01).met


# refused samples

GOOD = [50.0, 51.5, 49.0, 50.5]


@pytest.mark.parametrize("bad, match", [
    ([50.0], "1 value"),
    ([], "0 value"),
    ([50.0] * 64, "no spread"),
    ([50.0, math.nan, 51.0], "nan at index 1"),
    ([50.0, 51.0, math.inf], "inf at index 2"),
    ([50.0, "fast"], "not a number"),
])
@pytest.mark.parametrize("position", ["tuned", "reference"])
def test_refused_sample(bad, match, position):
    arguments = (bad, GOOD) if position == "tuned" else (GOOD, bad)
    with pytest.raises(StudyError, match=f"{position} sample .*{match}"):
        sigma.f_test(*arguments)


@pytest.mark.parametrize("level", [0.0, 1.0, -0.05, math.nan])
def test_refused_level(level):
    with pytest.raises(StudyError, match="level"):
        sigma.f_test(GOOD, list(reversed(GOOD)) + [52.0], level=level)


# the band of two sigmas from one population

@pytest.mark.parametrize("copies_a, copies_b", [(16, 64), (64, 16)])
def test_band_catches_factor_two(copies_a, copies_b):
    low, high = sigma.band(copies_a, copies_b)
    assert 0.5 < low < 1 < high < 2


def test_band_asymmetry():
    # a sigma from few copies comes out far below the population's more readily than far above,
    # so the band reaches further below 1 (as a factor) when the 16 copies are on top
    low, high = sigma.band(16, 64)
    assert low * high < 1
    exchanged = sigma.band(64, 16)
    assert exchanged[0] * exchanged[1] > 1
    assert exchanged == pytest.approx((1 / high, 1 / low), rel=1e-9)


def test_band_equal_sizes_symmetric():
    low, high = sigma.band(16, 16)
    assert low * high == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("copies_a, copies_b, match", [
    (1, 64, "copies_a"), (64, 1, "copies_b"), (16.0, 64, "copies_a"),
])
def test_band_refused_copies(copies_a, copies_b, match):
    with pytest.raises(StudyError, match=match):
        sigma.band(copies_a, copies_b)


def test_band_refused_level():
    with pytest.raises(StudyError, match="level"):
        sigma.band(16, 64, level=1.0)
