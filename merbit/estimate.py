"""Worst corner, worst sample and mu/sigma with its confidence bound, for the rows of the specification."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, stats

CONFIDENCE = 0.90
TAIL = 0.001


class EstimateError(ValueError):
    pass


def _checked(values, what):
    if not values:
        raise EstimateError(f"{what}: no values")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise EstimateError(f"{what}: {key} has no number ({value!r})")
    return values


def worst(values, sense, what="figure", bounds=None):
    """(key, value) of the worst entry: the least for a row with a minimum, the greatest for a maximum.

    A row with both (sense 'both', `bounds` its minimum and maximum) takes the value farthest
    outside either bound, or the nearest to one where all lie inside. Ties go to the first key in
    the given order.
    """
    values = _checked(dict(values), what)
    if sense == "both":
        if bounds is None or None in bounds or not bounds[0] <= bounds[1]:
            raise EstimateError(f"{what}: a row with a minimum and a maximum needs both, not {bounds!r}")
        lower, upper = bounds

        def badness(value):
            return max(lower - value, value - upper)
    elif sense == "min":
        def badness(value):
            return -value
    elif sense == "max":
        def badness(value):
            return value
    else:
        raise EstimateError(f"{what}: unknown sense '{sense}'")
    pick = None
    for key, value in values.items():
        if pick is None or badness(value) > badness(pick[1]):
            pick = (key, value)
    return pick


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float

    @property
    def mu_sigma(self):
        return self.mean / self.sigma if self.sigma > 0 else math.inf

    @property
    def sigma_mean(self):
        # A mean at or below zero has no spread that could pass a bound on sigma/mean.
        if self.mean <= 0:
            return math.inf
        return self.sigma / self.mean


def spread(samples, what="samples"):
    values = np.asarray(list(samples), dtype=float)
    if values.size < 2:
        raise EstimateError(f"{what}: mu/sigma needs at least 2 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise EstimateError(f"{what}: a sample is not finite")
    # Equal values can leave a sigma of a few ulps from the rounding of their mean, so they get 0.
    sigma = 0.0 if np.all(values == values[0]) else float(values.std(ddof=1))
    return Spread(int(values.size), float(values.mean()), sigma)


def mu_sigma_lower_bound(samples, confidence=CONFIDENCE, what="samples"):
    """Lower confidence bound of mu/sigma from the noncentral t distribution.

    sqrt(n) * mean / s follows a noncentral t with n - 1 degrees of freedom and noncentrality
    sqrt(n) * mu / sigma. The bound is the noncentrality at which the observed statistic sits at
    the `confidence` quantile, divided by sqrt(n).
    """
    s = spread(samples, what)
    if not 0 < confidence < 1:
        raise EstimateError(f"{what}: confidence {confidence} is not between 0 and 1")
    if s.sigma == 0:
        return math.inf
    n = s.count
    observed = math.sqrt(n) * s.mean / s.sigma

    def excess(delta):
        return stats.nct.cdf(observed, n - 1, delta) - confidence

    # The cdf falls as the noncentrality rises, so widen the bracket until it changes sign.
    low, high = observed - 10.0, observed
    while excess(low) < 0:
        low -= 10.0 + abs(low)
    while excess(high) > 0:
        high += 10.0 + abs(high)
    return optimize.brentq(excess, low, high, xtol=1e-10) / math.sqrt(n)


@dataclass(frozen=True)
class Tail:
    quantile: float
    empirical: float
    gaussian: float


def tail(samples, sense, quantile=TAIL, what="samples"):
    """Empirical quantile of the bad tail against the quantile of the fitted Gaussian."""
    s = spread(samples, what)
    values = np.asarray(list(samples), dtype=float)
    level = quantile if sense == "min" else 1 - quantile
    if sense not in ("min", "max"):
        raise EstimateError(f"{what}: unknown sense '{sense}'")
    return Tail(level, float(np.quantile(values, level)), float(s.mean + stats.norm.ppf(level) * s.sigma))


@dataclass
class CornerSpread:
    where: str
    spread: Spread
    bound: float
    worst_seed: int
    worst_value: float


@dataclass
class RowResult:
    row: object
    figure: float | None = None
    where: str = ""
    passed: bool | None = None
    corners: dict = field(default_factory=dict)
    spreads: list = field(default_factory=list)
    worst_sample: tuple | None = None
    note: str = ""

    @property
    def status(self):
        if self.passed is None:
            return "not run"
        if self.row.stretch:
            return "met (stretch)" if self.passed else "missed (stretch)"
        return "pass" if self.passed else "FAIL"


def _holds(row, values):
    return all(row.holds(value) for value in values)


def judge_corners(row, values):
    """A row held at every corner: its figure is the worst corner's value."""
    where, value = worst(values, row.sense, row.name, row.bounds)
    return RowResult(row=row, figure=value, where=where, passed=_holds(row, dict(values).values()),
                     corners=dict(values))


def judge_statistic(row, samples_by_corner, sample_sense="min", sample_bounds=None):
    """A sigma/mean row: every corner's samples give one figure, and the worst is the row's.

    sample_sense (with sample_bounds for 'both') is the sense of the figure itself, which names
    the worst sample.
    """
    result = RowResult(row=row)
    figures = {}
    for where, samples in samples_by_corner.items():
        samples = _checked(dict(samples), f"{row.name} at {where}")
        if len(samples) != row.samples:
            raise EstimateError(f"{row.name} at {where}: {len(samples)} samples, the row asks for {row.samples}")
        values = list(samples.values())
        s = spread(values, f"{row.name} at {where}")
        seed, value = worst(samples, sample_sense, f"{row.name} at {where}", sample_bounds)
        result.spreads.append(CornerSpread(where, s, mu_sigma_lower_bound(values), seed, value))
        figures[where] = s.sigma_mean
    result.where, result.figure = worst(figures, row.sense, row.name, row.bounds)
    result.corners = figures
    result.passed = _holds(row, figures.values())
    result.worst_sample = worst_sample(sample_sense, samples_by_corner, sample_bounds)
    return result


def judge_samples(row, samples_by_corner):
    """A row that every mismatch sample must hold: its figure is the worst sample's value."""
    for where, samples in samples_by_corner.items():
        samples = _checked(dict(samples), f"{row.name} at {where}")
        if len(samples) != row.samples:
            raise EstimateError(f"{row.name} at {where}: {len(samples)} samples, the row asks for {row.samples}")
    seed, value, where = worst_sample(row.sense, samples_by_corner, row.bounds)
    corners = {w: worst(s, row.sense, f"{row.name} at {w}", row.bounds)[1] for w, s in samples_by_corner.items()}
    passed = all(_holds(row, dict(s).values()) for s in samples_by_corner.values())
    return RowResult(row=row, figure=value, where=where, passed=passed, corners=corners,
                     worst_sample=(seed, value, where))


def worst_sample(sense, samples_by_corner, bounds=None):
    """(seed, value, corner) of the worst sample over several corners."""
    flat = {}
    for where, samples in samples_by_corner.items():
        for seed, value in samples.items():
            flat[(seed, where)] = value
    (seed, where), value = worst(flat, sense, "samples", bounds)
    return seed, value, where
