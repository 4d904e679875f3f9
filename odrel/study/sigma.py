"""The sigma target: a tuned cell's delay spread against its minimum-width twin's"""

import math
import statistics
from dataclasses import dataclass

from scipy import stats

from odrel.study.errors import StudyError


@dataclass(frozen=True)
class Verdict:
    """One corner's F-test. ratio is F, the reference variance over the tuned one, and the target
    is met when it exceeds critical."""
    tuned_copies: int
    reference_copies: int
    tuned_sigma: float
    reference_sigma: float
    ratio: float
    critical: float
    p_value: float
    met: bool


def check_level(level):
    if not 0 < level < 1:
        raise StudyError(f"level {level} is not between 0 and 1")


def variance(delays, sample):
    """Sample variance (ddof 1) and count of one sample of delays in ps"""
    try:
        values = [float(delay) for delay in delays]
    except (TypeError, ValueError) as error:
        raise StudyError(f"{sample} sample holds a value that is not a number ({error})") from None
    if len(values) < 2:
        raise StudyError(f"{sample} sample has {len(values)} value(s), at least 2 are needed")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise StudyError(f"{sample} sample holds {value} at index {index}")

    # statistics.variance is exact for floats, so a sample of equal values gives exactly 0
    result = statistics.variance(values)
    if result == 0:
        raise StudyError(f"{sample} sample has no spread, its {len(values)} values are all "
                         f"{values[0]} ps")
    return result, len(values)


def f_test(tuned, reference, level=0.05):
    """One-sided F-test that the tuned cell's delay variance is below its reference's"""
    check_level(level)
    tuned_variance, tuned_copies = variance(tuned, "tuned")
    reference_variance, reference_copies = variance(reference, "reference")

    ratio = reference_variance / tuned_variance
    freedom = (reference_copies - 1, tuned_copies - 1)
    critical = float(stats.f.ppf(1 - level, *freedom))
    p_value = float(stats.f.sf(ratio, *freedom))
    return Verdict(tuned_copies=tuned_copies, reference_copies=reference_copies,
                   tuned_sigma=math.sqrt(tuned_variance),
                   reference_sigma=math.sqrt(reference_variance),
                   ratio=ratio, critical=critical, p_value=p_value, met=ratio > critical)


def band(copies_a, copies_b, level=0.01):
    """Two-sided band that sigma_a / sigma_b stays inside, at the given level, when both samples
    come from one population"""
    check_level(level)
    for name, copies in (("copies_a", copies_a), ("copies_b", copies_b)):
        if not isinstance(copies, int) or copies < 2:
            raise StudyError(f"{name} is {copies!r}, a sample sigma needs at least 2 copies")

    freedom = (copies_a - 1, copies_b - 1)
    low = stats.f.ppf(level / 2, *freedom)
    high = stats.f.ppf(1 - level / 2, *freedom)
    return math.sqrt(low), math.sqrt(high)
