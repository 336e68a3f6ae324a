# ==============================================================================
# test_model_spread.py   Sigma intervals and the mismatch record's seeds
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model_spread  # noqa: E402

# chi-square quantiles typed in from a printed table: (0.05, 0.95) for 9 and 19 degrees of freedom
TABLE = {9: (3.325, 16.919), 19: (10.117, 30.144)}


# ---- sigma and its interval ----------------------------------------------------

@pytest.mark.parametrize("count", [10, 20])
def test_interval_matches_the_table(count):
    values = [0, 1] * (count // 2)
    sigma, low, high = model_spread.sigma_interval(values)
    expected = math.sqrt(count * 0.25 / (count - 1))
    assert sigma == pytest.approx(expected)
    lower_quantile, upper_quantile = TABLE[count - 1]
    assert low == pytest.approx(expected * math.sqrt((count - 1) / upper_quantile), rel=1e-3)
    assert high == pytest.approx(expected * math.sqrt((count - 1) / lower_quantile), rel=1e-3)
    assert low < sigma < high


def test_interval_scales_with_the_spread():
    once = model_spread.sigma_interval([608, 609, 610, 609, 611, 607])
    twice = model_spread.sigma_interval([2 * code for code in [608, 609, 610, 609, 611, 607]])
    assert twice == pytest.approx(tuple(2 * value for value in once))


def test_interval_narrows_with_more_seeds():
    _, low_ten, high_ten = model_spread.sigma_interval([0, 1] * 5)
    _, low_twenty, high_twenty = model_spread.sigma_interval([0, 1] * 10)
    assert high_twenty - low_twenty < high_ten - low_ten


@pytest.mark.parametrize("values", [[], [609], [609, float("nan"), 610]])
def test_interval_of_too_few_or_garbled_values_fails(values):
    with pytest.raises(model_spread.SpreadError):
        model_spread.sigma_interval(values)


@pytest.mark.parametrize("first, second, shared", [
    ((1.0, 0.8, 1.4), (2.0, 1.5, 2.6), False),
    ((1.0, 0.8, 1.6), (2.0, 1.5, 2.6), True),
    ((1.0, 0.8, 1.5), (2.0, 1.5, 2.6), True),
    ((1.0, 0.8, 1.4), (1.1, 0.9, 1.3), True),
])
def test_overlap_either_order(first, second, shared):
    assert model_spread.overlap(first, second) is shared
    assert model_spread.overlap(second, first) is shared


# ---- the transistor record -----------------------------------------------------

def test_record_of_the_same_seeds_is_read():
    found, made = model_spread.transistor_codes(CASES / "mismatch_three_seeds.md", 3)
    assert made == "abc1234"
    assert found[0.285] == (609, [608, 609, 610])
    assert found[-1.425] == (25, [25, 24, 26])
    assert sorted(found) == sorted(model_spread.LEVELS)


def test_record_of_other_seeds_fails():
    with pytest.raises(model_spread.SpreadError, match="seeds 1 to 20"):
        model_spread.transistor_codes(CASES / "mismatch_three_seeds.md", 20)


@pytest.mark.parametrize("name, message", [
    ("mismatch_failed_seed.md", "failed seeds"),
    ("mismatch_no_top_level.md", "no row"),
    ("mismatch_garbled.md", "unreadable"),
    ("mismatch_absent.md", "missing"),
])
def test_broken_record_fails(name, message):
    with pytest.raises(model_spread.SpreadError, match=message):
        model_spread.transistor_codes(CASES / name, 3)
