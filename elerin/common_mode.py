import numpy as np

from elerin import MeasurementError, check_record

SEARCH = (0.005, 1.3)
SEARCH_POINTS = 120
REFINE_ROUNDS = 20
LEAST_FITTED = 8
LEAST_DEVIATION = 0.01
LEAST_WINDOW_POINTS = 100


def decay_factor(samples, start, *, skip=2, smallest_step=1e-3, misfit=0.05):
    """Slowest per-cycle decay factor of a step response sampled once a cycle.

    samples[start] is the first sample after the step, and the first `skip` samples after
    it are left out. The rest is fitted by least squares to final + a r**n + b s**n, so the
    factor depends neither on a settled final value nor on a single mode. The slower of r and
    s is returned, unless its mode moves the output by less than LEAST_DEVIATION of the step,
    in which case a fit to one mode decides.
    """
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.isfinite(x).all():
        raise MeasurementError("samples must be a finite one-dimensional record")
    if not 0 < start < len(x) - skip - LEAST_FITTED + 1:
        raise MeasurementError(f"start {start} leaves too few samples in a record of {len(x)}")

    fitted = x[start + skip:]
    factors = _best_pair(fitted)
    (final, *amplitudes), rms = _fit(fitted, factors)
    step = final - x[start - 1]
    if abs(step) < smallest_step:
        raise MeasurementError(f"the step moves the output by {abs(step) * 1e3:.3g} mV only")

    # a mode too weak to matter is most likely fitted noise
    if min(np.abs(amplitudes)) < LEAST_DEVIATION * abs(step):
        factors = (_best_single(fitted),)
        (final, *amplitudes), rms = _fit(fitted, factors)

    if rms > misfit * abs(step):
        raise MeasurementError(
            f"the record departs from a sum of two decays by {rms * 1e3:.3g} mV rms "
            f"on a step of {step * 1e3:.3g} mV")
    if max(np.abs(amplitudes)) < LEAST_DEVIATION * abs(step):
        raise MeasurementError(
            f"the output settles within the {skip} skipped samples, too fast to fit a decay")
    slowest = factors[0]
    if not SEARCH[0] < slowest < SEARCH[1]:
        raise MeasurementError(f"the fitted factor {slowest:.4g} lies on the edge of the search")
    return float(slowest)


def _fit(x, factors):
    n = np.arange(len(x))
    basis = np.column_stack([np.ones(len(x))] + [factor ** n for factor in factors])
    coefficients, *_ = np.linalg.lstsq(basis, x, rcond=None)
    rms = np.sqrt(np.mean((basis @ coefficients - x) ** 2))
    return coefficients, rms


def _golden(error, low, high, steps=40):
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(steps):
        inner_low = high - ratio * (high - low)
        inner_high = low + ratio * (high - low)
        if error(inner_low) < error(inner_high):
            high = inner_high
        else:
            low = inner_low
    return 0.5 * (low + high)


def _best_single(x):
    grid = np.linspace(*SEARCH, SEARCH_POINTS)
    errors = [_fit(x, (factor,))[1] for factor in grid]
    best = int(np.argmin(errors))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    return _golden(lambda factor: _fit(x, (factor,))[1], low, high, steps=60)


def _best_pair(x):
    """Factors (slow, fast) of the best two-mode fit: a scan of every pair, then refinement."""
    grid = np.linspace(*SEARCH, SEARCH_POINTS)
    n = np.arange(len(x))
    powers = grid[:, None] ** n
    slow, fast = np.tril_indices(len(grid), -1)

    # every pair at once through its normal equations, good enough to rank them
    basis = np.stack([np.ones((len(slow), len(x))), powers[slow], powers[fast]], axis=2)
    gram = np.einsum("pni,pnj->pij", basis, basis)
    right = np.einsum("pni,n->pi", basis, x)
    coefficients = np.einsum("pij,pj->pi", np.linalg.pinv(gram), right)
    errors = np.sum((np.einsum("pni,pi->pn", basis, coefficients) - x) ** 2, axis=1)
    best = int(np.argmin(errors))
    pair = [grid[slow[best]], grid[fast[best]]]

    spacing = grid[1] - grid[0]
    for _ in range(REFINE_ROUNDS):
        for which in (0, 1):
            def error(factor):
                trial = list(pair)
                trial[which] = factor
                return _fit(x, trial)[1]
            pair[which] = _golden(error, pair[which] - spacing, pair[which] + spacing, steps=25)
    return tuple(sorted(pair, reverse=True))


def pair_levels(t, positive, negative, *, vdd, start):
    """Common mode and extremes of a pseudo-differential pair from start to the record's end.

    Returns the time average of (positive + negative) / 2 less vdd / 2 as offset, its
    magnitude, and the highest and lowest value of each side. The average is taken over
    time because the timestep is far shorter around the clock edges than elsewhere.
    """
    t, positive, negative = check_record(t, positive, negative)
    if not vdd > 0:
        raise MeasurementError(f"vdd must be positive, got {vdd}")
    if not t[0] <= start < t[-1]:
        raise MeasurementError(
            f"window from {start * 1e9:.3f} ns lies outside the record "
            f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns): truncated record?")
    inside = t >= start
    if np.count_nonzero(inside) < LEAST_WINDOW_POINTS:
        raise MeasurementError(f"only {np.count_nonzero(inside)} points in the window")

    t, positive, negative = t[inside], positive[inside], negative[inside]
    common = 0.5 * (positive + negative)
    offset = float(np.trapezoid(common, t) / (t[-1] - t[0]) - 0.5 * vdd)
    return {
        "offset": offset,
        "offset_magnitude": abs(offset),
        "positive_max": float(positive.max()),
        "positive_min": float(positive.min()),
        "negative_max": float(negative.max()),
        "negative_min": float(negative.min()),
    }
