# -----------------------------------------------------------------------------
# stats.py: sample statistics and skew-normal fit
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.special import erfcx, ndtr
from scipy.stats import skewnorm

# =============================================================================
# Constants
# =============================================================================

QUANTILE            = 3.0                     # sta's pocv_quantile
TAIL_LOW            = float(ndtr(-QUANTILE))  # 0.00135
TAIL_HIGH           = float(ndtr(QUANTILE))   # 0.99865
MIN_SAMPLES         = 3
BOOTSTRAP_RESAMPLES = 2000
INTERVAL_PERCENT    = 95.0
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

def _as_samples(values, label="values", keep_order=False):
    try:
        samples = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{label}: not a numeric array ({error})") from None

    if samples.ndim != 1:
        raise ValueError(f"{label}: expected a 1-D array, "
                         f"got {samples.ndim}-D")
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
    # bootstrap draws included. A table keeps its order, which is the die order.
    return samples if keep_order else np.sort(samples)


def _whole_number(value, label, least):
    number = float(value)
    if not number.is_integer() or number < least:
        raise ValueError(f"{label} must be a whole number of at least "
                         f"{least}, got {value}")
    return int(number)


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

def _evaluate(rows, xi, eta, alpha):
    """Log-likelihood, gradient and Hessian in (xi, log omega, alpha)."""
    n = rows.shape[1]
    omega = np.exp(eta)
    a = alpha[:, None]
    z = (rows - xi[:, None]) / omega[:, None]
    w = a * z

    # One erfcx call gives both log Phi(w) and phi(w) / Phi(w) without
    # underflow in the far tail. Above w = 30, Phi(w) is 1 to double
    # precision, and the clip keeps erfcx from overflowing.
    scaled = erfcx(-np.minimum(w, 30.0) / math.sqrt(2.0))
    log_cdf = np.log(0.5 * scaled) - 0.5 * np.minimum(w, 30.0) ** 2
    ratio = _HALF_NORMAL_MEAN / scaled
    slope = -ratio * (w + ratio)

    z_squared = z * z
    ratio_z = ratio * z
    slope_z = slope * z
    slope_z_squared = slope_z * z
    a_squared = a * a

    log_likelihood = np.sum(log_cdf - 0.5 * z_squared, axis=1) - n * eta

    gradient = np.stack([
        np.sum(z - a * ratio, axis=1) / omega,
        -n + np.sum(z_squared - a * ratio_z, axis=1),
        np.sum(ratio_z, axis=1),
    ], axis=1)

    h_xx = np.sum(a_squared * slope - 1.0, axis=1) / omega ** 2
    h_xe = np.sum(a * ratio + a_squared * slope_z - 2.0 * z, axis=1) / omega
    h_xa = -np.sum(ratio + a * slope_z, axis=1) / omega
    h_ee = np.sum(a_squared * slope_z_squared + a * ratio_z - 2.0 * z_squared,
                  axis=1)
    h_ea = -np.sum(a * slope_z_squared + ratio_z, axis=1)
    h_aa = np.sum(slope_z_squared, axis=1)

    hessian = np.stack([
        np.stack([h_xx, h_xe, h_xa], axis=1),
        np.stack([h_xe, h_ee, h_ea], axis=1),
        np.stack([h_xa, h_ea, h_aa], axis=1),
    ], axis=1)
    return log_likelihood, gradient, hessian


def _search(rows, xi, eta, alpha, hold_shape=False):
    """Damped Newton (Levenberg-Marquardt) ascent from one start per row.

    The damping is needed because the information matrix is singular at
    alpha = 0, where a plain Newton step along the shape is unbounded. A row
    stops once an accepted step moves no parameter by 1e-6 and gains less
    than 1e-9 in log-likelihood, or once its damping reaches 1e10. The whole
    search stops after FIT_ITERATIONS steps. With hold_shape, only location
    and scale move.
    """
    n = rows.shape[1]
    xi, eta, alpha = xi.copy(), eta.copy(), alpha.copy()
    best, gradient, hessian = _evaluate(rows, xi, eta, alpha)
    damping = np.full(rows.shape[0], 1e-3)
    running = np.arange(rows.shape[0])
    identity = np.eye(3)

    for _ in range(FIT_ITERATIONS):
        if running.size == 0:
            break
        g = gradient[running].copy()
        ridge = (damping[running] * n)[:, None, None] * identity
        system = -hessian[running] + ridge

        # Hold the shape at its clamp while the likelihood still pulls
        # outward, so the location and scale can settle on their own.
        pinned = ((np.abs(alpha[running]) >= ALPHA_LIMIT)
                  & (np.sign(g[:, 2]) == np.sign(alpha[running])))
        if hold_shape:
            pinned[:] = True
        system[pinned, 2, :] = 0.0
        system[pinned, :, 2] = 0.0
        system[pinned, 2, 2] = 1.0
        g[pinned, 2] = 0.0

        try:
            step = np.linalg.solve(system, g[..., None])[..., 0]
        except np.linalg.LinAlgError:
            step = (np.linalg.pinv(system) @ g[..., None])[..., 0]

        trial_xi = xi[running] + step[:, 0]
        trial_eta = np.clip(eta[running] + step[:, 1], -10.0, 10.0)
        trial_alpha = np.clip(alpha[running] + step[:, 2],
                              -ALPHA_LIMIT, ALPHA_LIMIT)
        with np.errstate(all="ignore"):
            trial, trial_gradient, trial_hessian = _evaluate(
                rows[running], trial_xi, trial_eta, trial_alpha)

        accept = np.isfinite(trial) & (trial > best[running])
        gain = np.where(accept, trial - best[running], 0.0)
        taken = running[accept]
        xi[taken] = trial_xi[accept]
        eta[taken] = trial_eta[accept]
        alpha[taken] = trial_alpha[accept]
        best[taken] = trial[accept]
        gradient[taken] = trial_gradient[accept]
        hessian[taken] = trial_hessian[accept]

        damping[running] = np.where(accept,
                                    np.maximum(damping[running] * 0.3, 1e-12),
                                    damping[running] * 10.0)
        settled = ((accept & (gain < 1e-9)
                    & (np.max(np.abs(step), axis=1) < 1e-6))
                   | (damping[running] >= 1e10))
        running = running[~settled]

    return xi, eta, alpha, best


def _fit_standardised(rows):
    """Maximum-likelihood skew-normal fit of rows with mean 0 and sigma 1.

    The likelihood can hold a second maximum at the shape clamp beside the
    interior one, most often in small or strongly skewed samples. Each row
    is therefore searched from the moment fit and from half its skewness,
    then location and scale are fitted with the shape held at either clamp,
    and a clamp that beats the interior is searched again from there.
    """
    count = rows.shape[0]
    _, _, skewness = _row_moments(rows)
    clamped = np.clip(skewness, -SKEWNESS_LIMIT, SKEWNESS_LIMIT)

    # Interior search from two starts
    xi, omega, alpha = _moment_fit(np.concatenate([clamped, 0.5 * clamped]))
    xi, eta, alpha, best = _search(np.tile(rows, (2, 1)), xi, np.log(omega),
                                   alpha)
    xi, eta, alpha, best = _keep_best(xi, eta, alpha, best, 2)

    # Both clamps
    edge = np.concatenate([np.full(count, SKEWNESS_LIMIT),
                           np.full(count, -SKEWNESS_LIMIT)])
    edge_xi, edge_omega, edge_alpha = _moment_fit(edge)
    edge_xi, edge_eta, edge_alpha, edge_best = _search(
        np.tile(rows, (2, 1)), edge_xi, np.log(edge_omega), edge_alpha,
        hold_shape=True)
    edge_xi, edge_eta, edge_alpha, edge_best = _keep_best(
        edge_xi, edge_eta, edge_alpha, edge_best, 2)

    beaten = np.flatnonzero(edge_best > best)
    if beaten.size:
        found = _search(rows[beaten], edge_xi[beaten], edge_eta[beaten],
                        edge_alpha[beaten])
        for target, value in zip((xi, eta, alpha, best), found):
            target[beaten] = value
    return xi, np.exp(eta), alpha


def _keep_best(xi, eta, alpha, best, starts):
    count = xi.size // starts
    winner = np.argmax(best.reshape(starts, count), axis=0)
    pick = winner * count + np.arange(count)
    return xi[pick], eta[pick], alpha[pick], best[pick]


def _tail_quantiles(xi, omega, alpha, mean, sigma):
    """Fitted 0.135 % and 99.865 % points, scaled back from standard form."""
    low = mean + sigma * skewnorm.ppf(TAIL_LOW, alpha, xi, omega)
    high = mean + sigma * skewnorm.ppf(TAIL_HIGH, alpha, xi, omega)
    return low, high


def _fit_rows(rows):
    """Maximum-likelihood skew-normal tails of each row."""
    mean, sigma, _ = _row_moments(rows)
    if np.any(sigma == 0.0):
        raise ValueError("a row of samples has no spread")
    standardised = (rows - mean[:, None]) / sigma[:, None]
    xi, omega, alpha = _fit_standardised(standardised)
    return _tail_quantiles(xi, omega, alpha, mean, sigma)


# =============================================================================
# Bootstrap
# =============================================================================

def _interval(estimates):
    tail = (100.0 - INTERVAL_PERCENT) / 2.0
    low, high = np.percentile(estimates, [tail, 100.0 - tail])
    return (float(low), float(high))


def resample_moments(values, seed=0):
    """Mean, sigma and adjusted skewness of each bootstrap resample.

    The draws are the ones summarise takes with the same seed, so a figure
    computed from these arrays spreads as summarise's own figures do.
    """
    samples = _as_samples(values)
    generator = np.random.default_rng(seed)
    picks = generator.integers(0, samples.size,
                               size=(BOOTSTRAP_RESAMPLES, samples.size))
    return _row_moments(samples[picks])


def _bootstrap(samples, nominal, seed, constraint):
    """95 % intervals and spreads (standard deviations) of the resampled figures."""
    mean, std_dev, skewness = resample_moments(samples, seed)
    early, late = _shifted_sigmas(mean, std_dev, nominal, constraint)
    figures = {"mean": mean, "std_dev": std_dev, "early": early, "late": late,
               "skewness": skewness}

    intervals = {name: _interval(values) for name, values in figures.items()
                 if name != "mean"}
    spreads = {name: float(np.std(values, ddof=1)) for name, values in figures.items()}
    return intervals, spreads


# =============================================================================
# Public figures
# =============================================================================

def _shifted_sigmas(mean, std_dev, nominal, constraint=False):
    # nominal -+ QUANTILE sigma lands on mean -+ QUANTILE std dev. OpenSTA adds
    # the early sigma to a hold check and the late one to setup, and both must
    # reach mean + QUANTILE std dev, so a constraint's early sigma is its late.
    shift = mean - nominal
    late = std_dev + shift / QUANTILE
    return (late if constraint else std_dev - shift / QUANTILE), late


def summarise(values, nominal, seed=0, constraint=False):
    """Moments, early and late sigma against the nominal value, and fitted tails.

    nominal is the written nominal table at the sample's point, so the mean
    shift is the sample mean less that value. constraint marks a setup, hold,
    recovery or removal table.
    """
    samples = _as_samples(values)
    nominal = float(nominal)
    if not math.isfinite(nominal):
        raise ValueError(f"nominal value {nominal} is not finite")

    rows = samples[None, :]
    mean, std_dev, skewness = _row_moments(rows)
    early, late = _shifted_sigmas(mean, std_dev, nominal, constraint)
    low, high = _fit_rows(rows)
    intervals, spreads = _bootstrap(samples, nominal, seed, constraint)

    return {
        "nominal":         nominal,
        "mean":            float(mean[0]),
        "std_dev":         float(std_dev[0]),
        "mean_shift":      float(mean[0] - nominal),
        "early":           float(early[0]),
        "late":            float(late[0]),
        "skewness":        float(skewness[0]),
        "quantile_low":    float(low[0]),
        "quantile_high":   float(high[0]),
        **{f"{name}_spread": value for name, value in spreads.items()},
        "n":               int(samples.size),
        "ci":              intervals,
    }
