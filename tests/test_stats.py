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
    result = stats.summarise([1.0, 2.0, 4.0], nominal=2.0)

    # deviations -4/3, -1/3, 5/3
    second = (16.0 + 1.0 + 25.0) / 9.0 / 3.0
    third = (-64.0 - 1.0 + 125.0) / 27.0 / 3.0
    adjusted = third / second ** 1.5 * math.sqrt(3.0 * 2.0) / 1.0

    assert result["n"] == 3
    assert result["mean"] == pytest.approx(7.0 / 3.0, rel=1e-12)
    assert result["std_dev"] == pytest.approx(math.sqrt(7.0 / 3.0), rel=1e-12)
    assert result["skewness"] == pytest.approx(adjusted, rel=1e-12)


@pytest.mark.parametrize("shift", [0.008, -0.008])
def test_early_and_late_carry_a_known_shift(shift):
    # 100 dies of std dev 16.3 ps whose mean lies shift away from the nominal 405 ps
    dies = np.random.default_rng(11).standard_normal(100)
    dies = (dies - dies.mean()) / dies.std(ddof=1)
    result = stats.summarise(0.405 + shift + 0.0163 * dies, nominal=0.405)

    assert result["mean_shift"] == pytest.approx(shift, abs=1e-12)
    assert result["std_dev"] == pytest.approx(0.0163, rel=1e-12)
    assert result["early"] == pytest.approx(0.0163 - shift / 3, rel=1e-9)
    assert result["late"] == pytest.approx(0.0163 + shift / 3, rel=1e-9)

    # normal mode's nominal -+ 3 sigma lands on the sample mean -+ 3 std dev
    assert 0.405 + 3 * result["late"] == pytest.approx(result["mean"] + 3 * 0.0163, rel=1e-12)
    assert 0.405 - 3 * result["early"] == pytest.approx(result["mean"] - 3 * 0.0163, rel=1e-12)
    assert (result["late"] > result["early"]) == (shift > 0)


@pytest.mark.parametrize("shift", [0.008, -0.008])
def test_constraint_early_is_its_late(shift):
    # sta adds the early sigma to hold and the late one to setup
    dies = np.random.default_rng(12).standard_normal(100)
    dies = (dies - dies.mean()) / dies.std(ddof=1)
    result = stats.summarise(0.1 + shift + 0.02 * dies, nominal=0.1, constraint=True)
    assert result["early"] == result["late"] == pytest.approx(0.02 + shift / 3, rel=1e-9)


def test_quantiles_agree_with_scipy_fit():
    values = skew_normal_sample(4.0, seed=3, n=200)
    result = stats.summarise(values, nominal=3.6)

    shape, location, scale = skewnorm.fit(values)
    low = skewnorm.ppf(stats.TAIL_LOW, shape, location, scale)
    high = skewnorm.ppf(stats.TAIL_HIGH, shape, location, scale)
    assert result["quantile_low"] == pytest.approx(low, rel=1e-3)
    assert result["quantile_high"] == pytest.approx(high, rel=1e-3)
    assert high - result["mean"] > result["mean"] - low


def test_normal_quantiles_near_three_std_dev():
    result = stats.summarise(normal_sample(seed=4, n=400), nominal=0.405)
    for name, sign in (("quantile_low", -1), ("quantile_high", 1)):
        distance = sign * (result[name] - result["mean"])
        assert distance == pytest.approx(3 * result["std_dev"], rel=0.1)


def test_skewness_beyond_family_is_clamped():
    values = np.random.default_rng(6).exponential(0.1, 100)
    result = stats.summarise(values, nominal=0.1)

    assert result["skewness"] > 1.0
    assert math.isfinite(result["quantile_high"])
    assert result["quantile_high"] - result["mean"] > result["mean"] - result["quantile_low"]


def test_skewness_spread_near_normal_theory():
    # standard error of the skewness of 100 normal samples, 0.241
    n = 100
    theory = math.sqrt(6.0 * n * (n - 1) / ((n - 2) * (n + 1) * (n + 3)))
    result = stats.summarise(normal_sample(seed=5, n=n), nominal=0.405)
    assert result["skewness_spread"] == pytest.approx(theory, rel=0.2)


def test_shuffled_input_gives_same_result():
    values = lognormal_sample(seed=2)
    shuffled = np.random.default_rng(9).permutation(values)

    assert stats.summarise(shuffled, 1.0) == stats.summarise(values, 1.0)


def test_seed_moves_intervals_only():
    values = normal_sample(seed=3)
    first = stats.summarise(values, 0.4, seed=0)
    second = stats.summarise(values, 0.4, seed=1)

    for name in ("mean", "std_dev", "mean_shift", "early", "late", "skewness",
                 "quantile_low", "quantile_high"):
        assert first[name] == second[name]
    assert first["ci"]["std_dev"] != second["ci"]["std_dev"]
    assert stats.summarise(values, 0.4, seed=1) == second


def test_result_is_plain_and_serialisable():
    result = stats.summarise(normal_sample(), 0.4)
    text = json.dumps(result)

    assert json.loads(text)["n"] == 100
    for name in ("nominal", "mean", "std_dev", "mean_shift", "early", "late", "skewness",
                 "quantile_low", "quantile_high", "mean_spread", "std_dev_spread",
                 "early_spread", "late_spread", "skewness_spread"):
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
        stats.summarise(values, 0.4)


@pytest.mark.parametrize("nominal", [float("nan"), float("inf"), "fast", None])
def test_bad_nominal_fails(nominal):
    with pytest.raises((ValueError, TypeError)):
        stats.summarise(normal_sample(), nominal)
