# -----------------------------------------------------------------------------
# test_stats.py: tests of the Monte Carlo statistics
# -----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest
from scipy.stats import skewnorm

from urvary import stats


# =============================================================================
# Samples
# =============================================================================

def normal_sample(seed=1, n=100):
    return np.random.default_rng(seed).normal(0.405, 0.0163, n)


def lognormal_sample(seed=0, n=100):
    return np.exp(np.random.default_rng(seed).normal(0.0, 0.5, n))


def skew_normal_sample(shape, seed, n):
    generator = np.random.default_rng(seed)
    return skewnorm.rvs(shape, loc=3.6, scale=0.6, size=n,
                        random_state=generator)


# =============================================================================
# Summary figures
# =============================================================================

def test_hand_mean_sigma_and_skewness():
    result = stats.summarise([1.0, 2.0, 4.0])

    # deviations -4/3, -1/3, 5/3
    second = (16.0 + 1.0 + 25.0) / 9.0 / 3.0
    third = (-64.0 - 1.0 + 125.0) / 27.0 / 3.0
    adjusted = third / second ** 1.5 * math.sqrt(3.0 * 2.0) / 1.0

    assert result["n"] == 3
    assert result["mean"] == pytest.approx(7.0 / 3.0, rel=1e-12)
    assert result["sigma"] == pytest.approx(math.sqrt(7.0 / 3.0), rel=1e-12)
    assert result["skewness"] == pytest.approx(adjusted, rel=1e-12)


def test_normal_sample_tails_equal_sigma():
    values = normal_sample()
    result = stats.summarise(values)
    sigma = result["sigma"]

    for name in ("early", "late"):
        low, high = result["ci"][name]
        assert low < sigma < high


def test_normal_sample_tails_near_normal_spread():
    values = normal_sample()
    result = stats.summarise(values)

    # A normal maximum-likelihood fit spreads by the n-divisor deviation
    spread = result["sigma"] * math.sqrt(99.0 / 100.0)
    assert result["early"] == pytest.approx(spread, rel=0.02)
    assert result["late"] == pytest.approx(spread, rel=0.02)


def test_fit_agrees_with_scipy_fit():
    values = skew_normal_sample(4.0, seed=3, n=200)
    result = stats.summarise(values)

    shape, location, scale = skewnorm.fit(values)
    mean = skewnorm.mean(shape, location, scale)
    early = mean - skewnorm.ppf(stats.EARLY_QUANTILE, shape, location, scale)
    late = skewnorm.ppf(stats.LATE_QUANTILE, shape, location, scale) - mean

    assert result["early"] == pytest.approx(early, rel=1e-3)
    assert result["late"] == pytest.approx(late, rel=1e-3)
    assert result["late"] > result["early"]


def test_lognormal_late_exceeds_early():
    right = stats.summarise(lognormal_sample())
    left = stats.summarise(-lognormal_sample())

    # about the fitted mean no skew-normal has late/early above 1.043
    assert right["late"] > 1.02 * right["early"]
    assert left["early"] > 1.02 * left["late"]
    assert right["skewness"] > 0.5
    assert left["skewness"] < -0.5


@pytest.mark.xfail(strict=True, reason=(
    "measured from the mean, late and early sigma of a skew-normal "
    "distribution differ by at most 4.3 % (shape 5.5, skewness 0.87), and "
    "this sample gives 1.5 %, so exchanging them moves each figure by far "
    "less than the 20 % rerun bound"))
def test_exchanged_tails_exceed_rerun_bound():
    values = skew_normal_sample(5.0, seed=4, n=100)
    result = stats.summarise(values)

    assert abs(result["late"] - result["early"]) > 0.2 * result["late"]


def test_skewness_beyond_family_is_clamped():
    values = np.random.default_rng(6).exponential(0.1, 100)
    result = stats.summarise(values)

    assert result["skewness"] > 1.0
    assert math.isfinite(result["early"]) and result["early"] > 0.0
    assert math.isfinite(result["late"]) and result["late"] > result["early"]


def test_shuffled_input_gives_same_result():
    values = lognormal_sample(seed=2)
    shuffled = np.random.default_rng(9).permutation(values)

    assert stats.summarise(shuffled) == stats.summarise(values)


def test_seed_moves_intervals_only():
    values = normal_sample(seed=3)
    first = stats.summarise(values, seed=0)
    second = stats.summarise(values, seed=1)

    for name in ("mean", "sigma", "early", "late", "skewness"):
        assert first[name] == second[name]
    assert first["ci"]["sigma"] != second["ci"]["sigma"]
    assert stats.summarise(values, seed=1) == second


def test_result_is_plain_and_serialisable():
    result = stats.summarise(normal_sample())
    text = json.dumps(result)

    assert json.loads(text)["n"] == 100
    for name in ("mean", "sigma", "early", "late", "skewness"):
        assert type(result[name]) is float
    for low, high in result["ci"].values():
        assert type(low) is float and type(high) is float and low < high


@pytest.mark.parametrize("values", [
    [],
    [0.41, 0.42],
    [0.41, float("nan"), 0.42, 0.43],
    [0.41, 0.42, float("inf")],
    [[0.41, 0.42, 0.43]],
    ["0.41", "fast", "0.43"],
    [0.41, 0.41, 0.41, 0.41],
    None,
])
def test_bad_samples_fail(values):
    with pytest.raises(ValueError):
        stats.summarise(values)


# =============================================================================
# Table form
# =============================================================================

def normal_table(seed):
    generator = np.random.default_rng(seed)
    return [generator.normal(mean, sigma, 100)
            for mean, sigma in ((0.40, 0.016), (0.50, 0.020), (0.62, 0.031))]


def lognormal_table(seed, sign=1.0):
    generator = np.random.default_rng(seed)
    return [sign * scale * np.exp(generator.normal(0.0, 0.3, 100))
            for scale in (0.4, 0.5, 0.6)]


def test_normal_table_keeps_one_group():
    assert stats.table_form(normal_table(0)) == "early_and_late"


def test_skewed_tables_split_in_both_directions():
    right = lognormal_table(0)
    left = lognormal_table(0, sign=-1.0)

    assert stats.table_form(right) == "split"
    assert stats.table_form(left) == "split"

    right_skewness, (low, _) = stats.pooled_skewness(right)
    left_skewness, (_, high) = stats.pooled_skewness(left)
    assert right_skewness > 0.0 and low > 0.0
    assert left_skewness < 0.0 and high < 0.0
    assert left_skewness == pytest.approx(-right_skewness, rel=1e-9)


def test_table_form_ignores_the_order_of_dies():
    # the same permutation at every point renumbers the dies and changes nothing
    table = lognormal_table(1)
    order = np.random.default_rng(5).permutation(len(table[0]))
    shuffled = [np.asarray(point)[order] for point in table]

    estimate, interval = stats.pooled_skewness(table)
    shuffled_estimate, shuffled_interval = stats.pooled_skewness(shuffled)
    assert shuffled_estimate == pytest.approx(estimate, rel=1e-12)
    assert stats.table_form(shuffled) == stats.table_form(table)


@pytest.mark.parametrize("table", [
    [],
    [[0.40, 0.41, 0.43], [0.50, float("nan"), 0.52]],
    [[0.40, 0.41, 0.43], [0.50, 0.51]],
])
def test_bad_tables_fail(table):
    with pytest.raises(ValueError):
        stats.table_form(table)


# =============================================================================
# Expected miss rate
# =============================================================================

def test_normal_miss_rate_near_two_percent():
    rates = stats.miss_rate(normal_sample(), rerun_n=200, bound_pct=20.0)

    assert set(rates) == {"sigma", "early", "late"}
    assert 0.0 < rates["sigma"] < 0.08
    assert rates["early"] < 0.08
    assert rates["late"] < 0.08


def test_floor_covers_spread_below_it():
    # sigma of 0.2 ps in ns, so a 1 ps floor can never be passed
    values = np.random.default_rng(7).normal(0.405, 0.0002, 100)
    floored = stats.miss_rate(values, floor=0.001, trials=100)
    bare = stats.miss_rate(values, floor=0.0, bound_pct=5.0, trials=100)

    assert floored == {"sigma": 0.0, "early": 0.0, "late": 0.0}
    assert bare["sigma"] > 0.0


def test_tighter_bound_misses_more():
    values = normal_sample(seed=8)
    loose = stats.miss_rate(values, bound_pct=20.0, trials=100)
    tight = stats.miss_rate(values, bound_pct=5.0, trials=100)

    for name in ("sigma", "early", "late"):
        assert tight[name] > loose[name]


@pytest.mark.parametrize("arguments", [
    {"rerun_n": 2},
    {"rerun_n": 200.5},
    {"bound_pct": 0.0},
    {"bound_pct": float("nan")},
    {"floor": -0.001},
    {"trials": 0},
])
def test_bad_miss_rate_arguments_fail(arguments):
    with pytest.raises(ValueError):
        stats.miss_rate(normal_sample(), **arguments)


def test_miss_rate_rejects_nan_sample():
    values = normal_sample()
    values[17] = np.nan
    with pytest.raises(ValueError):
        stats.miss_rate(values)


def test_shared_dies_do_not_make_a_table_split():
    # six grid points scaled from the same 100 normal dies carry no skew
    normal_calls = 0
    for seed in range(40):
        dies = np.random.default_rng(100 + seed).standard_normal(100)
        table = [0.4 + (0.01 + 0.002 * point) * dies for point in range(6)]
        normal_calls += stats.table_form(table, seed=0) == "early_and_late"
    assert normal_calls >= 36


def test_late_exceeds_early_on_right_skew():
    # skew-normal shape 7: late must not fall below early in most draws
    ahead = 0
    for seed in range(40):
        values = skew_normal_sample(7.0, seed=200 + seed, n=100)
        result = stats.summarise(values)
        ahead += result["late"] >= result["early"]
    assert ahead >= 38


def test_table_with_unequal_counts_fails():
    rng = np.random.default_rng(5)
    with pytest.raises(ValueError, match="sample counts"):
        stats.table_form([rng.standard_normal(100), rng.standard_normal(90)])
