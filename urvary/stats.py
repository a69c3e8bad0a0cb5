# -----------------------------------------------------------------------------
# stats.py: sample statistics and skew-normal fit
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.special import erfcx, log_ndtr, ndtr
from scipy.stats import skewnorm

# =============================================================================
# Constants
# =============================================================================

EARLY_QUANTILE      = float(ndtr(-1.0))     # 0.158655
LATE_QUANTILE       = float(ndtr(1.0))      # 0.841345
MIN_SAMPLES         = 3
BOOTSTRAP_RESAMPLES = 2000
INTERVAL_PERCENT    = 95.0
MISS_TRIALS         = 400
FIT_ITERATIONS      = 60

# The skew-normal family cannot reach a skewness of 0.9953, and a sample
# beyond it drives the likelihood's shape parameter to infinity. The shape is
# therefore clamped at the value whose skewness is 0.99 (alpha near 28), both
# in the moment start and in the likelihood search.
SKEWNESS_LIMIT      = 0.99

_HALF_NORMAL_MEAN   = math.sqrt(2.0 / math.pi)
_SKEW_CONSTANT      = ((4.0 - math.pi) / 2.0) ** (2.0 / 3.0)


# =============================================================================
# Input checks
# =============================================================================

def _as_samples(values, label="values"):
    try:
        samples = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not a numeric array ({error})") from None

    if samples.ndim != 1:
        raise ValueError(f"{label}: expected a 1-D array, got {samples.ndim}-D")
    if samples.size < MIN_SAMPLES:
        raise ValueError(f"{label}: {samples.size} samples, at least "
                         f"{MIN_SAMPLES} are needed")

    bad = np.flatnonzero(~np.isfinite(samples))
    if bad.size:
        raise ValueError(f"{label}: sample {int(bad[0])} is {samples[bad[0]]}")
    if np.ptp(samples) == 0.0:
        raise ValueError(f"{label}: all {samples.size} samples are equal, "
                         f"so no spread can be measured")

    # Sorting makes every result independent of the sample order, the
    # bootstrap draws included.
    return np.sort(samples)


# =============================================================================
# Row moments
# =============================================================================

def _row_moments(rows):
    """Mean, sigma (n - 1) and adjusted sample skewness of each row."""
    n = rows.shape[1]
    mean = rows.mean(axis=1)
    deviation = rows - mean[:, None]
    second = np.mean(deviation ** 2, axis=1)
    third = np.mean(deviation ** 3, axis=1)
    sigma = np.sqrt(second * n / (n - 1))

    spread = second > 0.0
    skewness = np.zeros_like(mean)
    skewness[spread] = (third[spread] / second[spread] ** 1.5
                        * math.sqrt(n * (n - 1)) / (n - 2))
    return mean, sigma, skewness


def _delta_from_skewness(skewness):
    clamped = np.clip(skewness, -SKEWNESS_LIMIT, SKEWNESS_LIMIT)
    power = np.abs(clamped) ** (2.0 / 3.0)
    delta_squared = (math.pi / 2.0) * power / (power + _SKEW_CONSTANT)
    return np.sign(clamped) * np.sqrt(delta_squared)


_DELTA_LIMIT = float(_delta_from_skewness(np.array(SKEWNESS_LIMIT)))
ALPHA_LIMIT  = _DELTA_LIMIT / math.sqrt(1.0 - _DELTA_LIMIT ** 2)


def _moment_fit(skewness):
    """Skew-normal (xi, omega, alpha) of a standardised row by moments."""
    delta = _delta_from_skewness(skewness)
    omega = 1.0 / np.sqrt(1.0 - 2.0 * delta ** 2 / math.pi)
    xi = -omega * delta * _HALF_NORMAL_MEAN
    alpha = delta / np.sqrt(1.0 - delta ** 2)
    return xi, omega, alpha


# =============================================================================
# Skew-normal likelihood
# =============================================================================

def _log_likelihood(rows, xi, eta, alpha):
    z = (rows - xi[:, None]) * np.exp(-eta)[:, None]
    return (np.sum(-0.5 * z ** 2 + log_ndtr(alpha[:, None] * z), axis=1)
            - rows.shape[1] * eta)


def _derivatives(rows, xi, eta, alpha):
    """Gradient and Hessian in (xi, log omega, alpha) for every row."""
    n = rows.shape[1]
    omega = np.exp(eta)[:, None]
    a = alpha[:, None]
    z = (rows - xi[:, None]) / omega
    w = a * z

    # phi(w) / Phi(w) written with erfcx, which stays finite far in the tail
    ratio = _HALF_NORMAL_MEAN / erfcx(-w / math.sqrt(2.0))
    slope = -ratio * (w + ratio)

    gradient = np.stack([
        np.sum(z - a * ratio, axis=1) / omega[:, 0],
        -n + np.sum(z ** 2 - a * ratio * z, axis=1),
        np.sum(ratio * z, axis=1),
    ], axis=1)

    h_xx = np.sum(-1.0 + a ** 2 * slope, axis=1) / omega[:, 0] ** 2
    h_xe = np.sum(-2.0 * z + a * ratio + a ** 2 * slope * z, axis=1) / omega[:, 0]
    h_xa = np.sum(-ratio - a * slope * z, axis=1) / omega[:, 0]
    h_ee = np.sum(-2.0 * z ** 2 + a ** 2 * slope * z ** 2 + a * ratio * z, axis=1)
    h_ea = -np.sum(a * slope * z ** 2 + ratio * z, axis=1)
    h_aa = np.sum(slope * z ** 2, axis=1)

    hessian = np.stack([
        np.stack([h_xx, h_xe, h_xa], axis=1),
        np.stack([h_xe, h_ee, h_ea], axis=1),
        np.stack([h_xa, h_ea, h_aa], axis=1),
    ], axis=1)
    return gradient, hessian


def _search(rows, xi, eta, alpha):
    n = rows.shape[1]
    best = _log_likelihood(rows, xi, eta, alpha)
    damping = np.full(rows.shape[0], 1e-3)
    identity = np.eye(3)

    for _ in range(FIT_ITERATIONS):
        gradient, hessian = _derivatives(rows, xi, eta, alpha)
        system = -hessian + (damping * n)[:, None, None] * identity

        # Hold the shape at its clamp while the likelihood still pulls
        # outward, so the location and scale can settle on their own.
        pinned = ((np.abs(alpha) >= ALPHA_LIMIT)
                  & (np.sign(gradient[:, 2]) == np.sign(alpha)))
        system[pinned, 2, :] = 0.0
        system[pinned, :, 2] = 0.0
        system[pinned, 2, 2] = 1.0
        gradient[pinned, 2] = 0.0

        try:
            step = np.linalg.solve(system, gradient[..., None])[..., 0]
        except np.linalg.LinAlgError:
            step = (np.linalg.pinv(system) @ gradient[..., None])[..., 0]

        trial_xi = xi + step[:, 0]
        trial_eta = np.clip(eta + step[:, 1], -10.0, 10.0)
        trial_alpha = np.clip(alpha + step[:, 2], -ALPHA_LIMIT, ALPHA_LIMIT)
        with np.errstate(all="ignore"):
            trial = _log_likelihood(rows, trial_xi, trial_eta, trial_alpha)

        accept = np.isfinite(trial) & (trial > best)
        xi = np.where(accept, trial_xi, xi)
        eta = np.where(accept, trial_eta, eta)
        alpha = np.where(accept, trial_alpha, alpha)
        best = np.where(accept, trial, best)
        damping = np.where(accept, np.maximum(damping * 0.3, 1e-12),
                           np.minimum(damping * 10.0, 1e12))

    return xi, eta, alpha, best


def _fit_standardised(rows):
    """Maximum-likelihood skew-normal fit of rows with mean 0 and sigma 1.

    A damped Newton search (Levenberg-Marquardt) runs a fixed number of
    iterations from four starts, and the highest likelihood is kept. The
    damping is needed because the information matrix is singular at
    alpha = 0. Several starts are needed because the likelihood can hold a
    second maximum, often at the shape clamp, beside the true one.
    """
    _, _, skewness = _row_moments(rows)
    clamped = np.clip(skewness, -SKEWNESS_LIMIT, SKEWNESS_LIMIT)
    starts = (clamped, 0.5 * clamped,
              np.full_like(skewness, SKEWNESS_LIMIT),
              np.full_like(skewness, -SKEWNESS_LIMIT))

    xi, eta, alpha, best = _search(rows, *_moment_start(starts[0]))
    for start in starts[1:]:
        other_xi, other_eta, other_alpha, other = _search(rows, *_moment_start(start))
        better = other > best
        xi = np.where(better, other_xi, xi)
        eta = np.where(better, other_eta, eta)
        alpha = np.where(better, other_alpha, alpha)
        best = np.where(better, other, best)
    return xi, np.exp(eta), alpha


def _moment_start(skewness):
    xi, omega, alpha = _moment_fit(skewness)
    return xi, np.log(omega), alpha


def _tail_sigmas(xi, omega, alpha, sigma):
    """Early and late sigma of standardised fits, scaled back by sigma."""
    early = -skewnorm.ppf(EARLY_QUANTILE, alpha, xi, omega) * sigma
    late = skewnorm.ppf(LATE_QUANTILE, alpha, xi, omega) * sigma
    return early, late


def _fit_rows(rows):
    """Sigma and maximum-likelihood early and late sigma of each row."""
    mean, sigma, _ = _row_moments(rows)
    if np.any(sigma == 0.0):
        raise ValueError("a row of samples has no spread")
    standardised = (rows - mean[:, None]) / sigma[:, None]
    xi, omega, alpha = _fit_standardised(standardised)
    early, late = _tail_sigmas(xi, omega, alpha, sigma)
    return sigma, early, late, (mean + sigma * xi, sigma * omega, alpha)


# =============================================================================
# Bootstrap
# =============================================================================

def _interval(estimates):
    tail = (100.0 - INTERVAL_PERCENT) / 2.0
    low, high = np.percentile(estimates, [tail, 100.0 - tail])
    return (float(low), float(high))


def _bootstrap(samples, seed):
    # The refit inside the bootstrap is the method of moments on each
    # resample's sigma and skewness, because 2,000 likelihood searches would
    # cost seconds per measurement.
    generator = np.random.default_rng(seed)
    picks = generator.integers(0, samples.size,
                               size=(BOOTSTRAP_RESAMPLES, samples.size))
    _, sigma, skewness = _row_moments(samples[picks])
    xi, omega, alpha = _moment_fit(skewness)
    early, late = _tail_sigmas(xi, omega, alpha, sigma)

    return {
        "sigma":    _interval(sigma),
        "early":    _interval(early),
        "late":     _interval(late),
        "skewness": _interval(skewness),
    }


# =============================================================================
# Public figures
# =============================================================================

def summarise(values, seed=0):
    """Mean, sigma, early and late sigma, skewness and their intervals."""
    samples = _as_samples(values)
    rows = samples[None, :]
    mean, _, skewness = _row_moments(rows)
    sigma, early, late, _ = _fit_rows(rows)

    return {
        "mean":     float(mean[0]),
        "sigma":    float(sigma[0]),
        "early":    float(early[0]),
        "late":     float(late[0]),
        "skewness": float(skewness[0]),
        "n":        int(samples.size),
        "ci":       _bootstrap(samples, seed),
    }


def pooled_skewness(tables, seed=0):
    """Pooled skewness of standardised grid points and its interval."""
    if len(tables) == 0:
        raise ValueError("table has no grid points")
    points = [_as_samples(values, f"grid point {index}")
              for index, values in enumerate(tables)]

    pooled = np.concatenate([(point - point.mean()) / point.std(ddof=1)
                             for point in points])
    _, _, estimate = _row_moments(pooled[None, :])

    # Resample within each grid point, then standardise and pool again
    generator = np.random.default_rng(seed)
    parts = []
    for point in points:
        picks = generator.integers(0, point.size,
                                   size=(BOOTSTRAP_RESAMPLES, point.size))
        rows = point[picks]
        mean, sigma, _ = _row_moments(rows)
        safe = np.where(sigma > 0.0, sigma, 1.0)
        parts.append((rows - mean[:, None]) / safe[:, None])
    _, _, resampled = _row_moments(np.concatenate(parts, axis=1))

    return float(estimate[0]), _interval(resampled)


def table_form(tables, seed=0):
    """'split' where the pooled skewness is significant, else 'early_and_late'."""
    _, (low, high) = pooled_skewness(tables, seed)
    if low > 0.0 or high < 0.0:
        return "split"
    return "early_and_late"


def miss_rate(values, rerun_n=200, bound_pct=20.0, floor=0.001, seed=0,
              trials=MISS_TRIALS):
    """Chance that a correct sigma, early or late sigma misses a rerun."""
    samples = _as_samples(values)
    if int(rerun_n) != rerun_n or rerun_n < MIN_SAMPLES:
        raise ValueError(f"rerun_n must be an integer of at least "
                         f"{MIN_SAMPLES}, got {rerun_n}")
    if not (math.isfinite(bound_pct) and bound_pct > 0.0):
        raise ValueError(f"bound_pct must be positive, got {bound_pct}")
    if not (math.isfinite(floor) and floor >= 0.0):
        raise ValueError(f"floor must not be negative, got {floor}")
    if int(trials) != trials or trials < 1:
        raise ValueError(f"trials must be a positive integer, got {trials}")

    _, _, _, (xi, omega, alpha) = _fit_rows(samples[None, :])
    delta = alpha[0] / math.sqrt(1.0 + alpha[0] ** 2)

    # Parametric draws from the fitted skew-normal
    generator = np.random.default_rng(seed)

    def draw(count):
        half = np.abs(generator.standard_normal((int(trials), count)))
        free = generator.standard_normal((int(trials), count))
        return xi[0] + omega[0] * (delta * half
                                   + math.sqrt(1.0 - delta ** 2) * free)

    library = _fit_rows(draw(samples.size))[:3]
    rerun = _fit_rows(draw(int(rerun_n)))[:3]

    rates = {}
    for name, first, second in zip(("sigma", "early", "late"), library, rerun):
        bound = np.maximum(bound_pct / 100.0 * np.abs(second), floor)
        rates[name] = float(np.mean(np.abs(first - second) > bound))
    return rates
