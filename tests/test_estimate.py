"""Worst corner, worst sample, mu/sigma and its bound against values worked out by hand."""

import math

import numpy as np
import pytest

from merbit import estimate
from merbit.spec import load_spec, Row

from conftest import ROOT

SPEC = load_spec(ROOT / "signoff" / "sram8t.limits.toml")


def test_worst_corner_of_a_minimum_row_in_both_orders():
    row = SPEC.row("write_margin")
    for values in ({"tt_cold": 230.0, "sf_cold": 172.0, "ff_hot": 300.0},
                   {"ff_hot": 300.0, "sf_cold": 172.0, "tt_cold": 230.0},
                   {"sf_cold": 172.0, "ff_hot": 300.0, "tt_cold": 230.0}):
        result = estimate.judge_corners(row, values)
        assert (result.where, result.figure) == ("sf_cold", 172.0), \
            "the estimator picked a corner that is not the worst"


def test_worst_corner_of_a_maximum_row_in_both_orders():
    row = SPEC.row("read_delay")
    for values in ({"ss_cold": 1.5, "ff_hot": 0.5}, {"ff_hot": 0.5, "ss_cold": 1.5}):
        result = estimate.judge_corners(row, values)
        assert (result.where, result.figure) == ("ss_cold", 1.5), \
            "the estimator picked a corner that is not the worst"


def test_tie_goes_to_the_first_corner():
    assert estimate.worst({"b": 1.0, "a": 1.0, "c": 2.0}, "min") == ("b", 1.0)


def test_value_just_past_the_limit_fails_and_just_inside_passes():
    row = SPEC.row("write_margin")
    limit = row.lower
    assert not estimate.judge_corners(row, {"tt_cold": limit + 50, "sf_cold": limit - 0.1}).passed
    assert estimate.judge_corners(row, {"tt_cold": limit + 50, "sf_cold": limit + 0.1}).passed
    assert estimate.judge_corners(row, {"sf_cold": limit}).passed

    delay = SPEC.row("read_delay")
    assert not estimate.judge_corners(delay, {"ss_cold": delay.upper + 0.001}).passed
    assert estimate.judge_corners(delay, {"ss_cold": delay.upper - 0.001}).passed


TWO_SIDED = Row(name="made_up_window", figure="rbl_cap.rbl_ff", lower=0.5, upper=2.0)


@pytest.mark.parametrize("values", [{"tt_cold": 3.0, "ss_cold": 0.6}, {"ss_cold": 0.6, "tt_cold": 3.0}])
def test_two_sided_row_fails_on_a_value_above_its_maximum_in_both_orders(values):
    result = estimate.judge_corners(TWO_SIDED, values)
    assert not result.passed
    assert (result.where, result.figure) == ("tt_cold", 3.0), \
        "the estimator picked a corner that is not the worst"


@pytest.mark.parametrize("values", [{"tt_cold": 1.9, "ss_cold": 0.1}, {"ss_cold": 0.1, "tt_cold": 1.9}])
def test_two_sided_row_takes_the_value_farthest_outside_either_bound(values):
    result = estimate.judge_corners(TWO_SIDED, values)
    assert not result.passed
    assert (result.where, result.figure) == ("ss_cold", 0.1)


@pytest.mark.parametrize("low, high, passed", [(0.5, 2.0, True), (0.499, 1.0, False), (1.0, 2.001, False),
                                               (0.501, 1.999, True)])
def test_two_sided_row_just_inside_and_just_past_either_bound(low, high, passed):
    assert estimate.judge_corners(TWO_SIDED, {"ss_cold": low, "tt_cold": high}).passed is passed
    assert estimate.judge_corners(TWO_SIDED, {"tt_cold": high, "ss_cold": low}).passed is passed


def test_two_sided_row_inside_takes_the_value_nearest_a_bound():
    assert estimate.worst({"a": 1.0, "b": 1.9, "c": 0.7}, "both", bounds=(0.5, 2.0)) == ("b", 1.9)


def test_two_sided_sample_row_fails_on_one_high_sample():
    row = Row(name="made_up_window_samples", figure="rbl_cap.rbl_ff", lower=0.5, upper=2.0, samples=3)
    samples = {"ss_cold": {1: 1.0, 2: 0.9, 3: 2.4}, "ss_hot": {1: 0.55, 2: 1.1, 3: 1.2}}
    result = estimate.judge_samples(row, samples)
    assert not result.passed
    assert result.worst_sample == (3, 2.4, "ss_cold")


def test_two_sided_sense_without_bounds_fails():
    with pytest.raises(estimate.EstimateError, match="needs both"):
        estimate.worst({"a": 1.0}, "both")
    with pytest.raises(estimate.EstimateError, match="needs both"):
        estimate.worst({"a": 1.0}, "both", bounds=(0.5, None))


def test_worst_sample_over_corners_in_both_orders():
    low = {"ss_cold": {1: 210.0, 2: 180.0, 3: 200.0}, "ss_hot": {1: 260.0, 2: 250.0, 3: 175.0}}
    high = dict(reversed(list(low.items())))
    for samples in (low, high):
        assert estimate.worst_sample("min", samples) == (3, 175.0, "ss_hot"), \
            "the estimator picked a sample that is not the worst"
        assert estimate.worst_sample("max", samples) == (1, 260.0, "ss_hot")


def test_statistic_row_takes_the_greatest_sigma_over_mean():
    row = Row(name="made_up_mu_sigma", figure="write.margin_mv", lower=None, upper=0.25,
              samples=4, statistic="sigma/mean", corners=("ss_cold", "ss_hot"))
    narrow = {1: 99.0, 2: 101.0, 3: 100.0, 4: 100.0}
    wide = {1: 90.0, 2: 110.0, 3: 100.0, 4: 100.0}
    for samples in ({"ss_cold": narrow, "ss_hot": wide}, {"ss_cold": wide, "ss_hot": narrow}):
        result = estimate.judge_statistic(row, samples, "min")
        expected = "ss_hot" if samples["ss_hot"] is wide else "ss_cold"
        assert result.where == expected, "the estimator picked a corner that is not the worst"
        assert result.figure == pytest.approx(math.sqrt(200 / 3) / 100)
        assert result.worst_sample == (1, 90.0, expected)
        assert result.passed


def test_statistic_row_just_past_its_limit():
    row = Row(name="made_up_mu_sigma", figure="hold.snm_mv", lower=None, upper=0.25,
              samples=2, statistic="sigma/mean")
    # two samples 100 +- d have sigma d * sqrt(2), so sigma/mean 0.25 needs d = 25 / sqrt(2)
    d = 25 / math.sqrt(2)
    assert estimate.judge_statistic(row, {"ss_cold": {1: 100 - 0.99 * d, 2: 100 + 0.99 * d}}).passed
    assert not estimate.judge_statistic(row, {"ss_cold": {1: 100 - 1.01 * d, 2: 100 + 1.01 * d}}).passed


def test_mu_sigma_and_bound_by_hand():
    # 10, 12, 14, 16, 18: mean 14, s = sqrt(40 / 4) = 3.1623, mu/sigma = 4.4272
    data = [10.0, 12.0, 14.0, 16.0, 18.0]
    spread = estimate.spread(data)
    assert spread.mean == 14.0
    assert spread.sigma == pytest.approx(math.sqrt(10))
    assert spread.mu_sigma == pytest.approx(4.42719, rel=1e-5)
    assert spread.sigma_mean == pytest.approx(0.225877, rel=1e-5)

    # The bound solves P(T <= 9.8995) = 0.9 for T noncentral t with 4 degrees of freedom and
    # noncentrality 2.236 * bound. T = (Z + delta) / sqrt(V / 4) is drawn here directly from
    # normal and chi-square numbers, apart from scipy's noncentral t.
    bound = estimate.mu_sigma_lower_bound(data)
    assert bound == pytest.approx(2.199, abs=0.002)
    rng = np.random.default_rng(7)
    count = 400_000
    t = (rng.standard_normal(count) + bound * math.sqrt(5)) / np.sqrt(rng.chisquare(4, count) / 4)
    assert np.mean(t <= math.sqrt(5) * spread.mu_sigma) == pytest.approx(0.9, abs=0.003)


def test_bound_against_large_sample_approximation():
    # k - z(0.9) * sqrt(1/n + k^2 / (2 (n - 1))) is close at 40 samples
    data = np.random.default_rng(3).normal(100, 10, 40)
    k = estimate.spread(data).mu_sigma
    approximation = k - 1.28155 * math.sqrt(1 / 40 + k * k / 78)
    bound = estimate.mu_sigma_lower_bound(data)
    assert bound < k
    assert bound == pytest.approx(approximation, rel=0.02)


def test_bound_covers_the_true_ratio_nine_times_in_ten():
    rng = np.random.default_rng(11)
    trials = 400
    covered = sum(estimate.mu_sigma_lower_bound(rng.normal(4.0, 1.0, 40)) <= 4.0 for _ in range(trials))
    # binomial standard error of 0.9 over 400 trials is 0.015
    assert covered / trials == pytest.approx(0.9, abs=0.05)


def test_tail_quantile_by_hand():
    data = np.arange(1.0, 1001.0)
    low = estimate.tail(data, "min")
    # numpy's linear quantile at 0.001 of 1..1000 lies at position 0.999
    assert low.empirical == pytest.approx(1.999)
    spread = estimate.spread(data)
    assert low.gaussian == pytest.approx(spread.mean - 3.0902 * spread.sigma, rel=1e-4)
    high = estimate.tail(data, "max")
    assert high.empirical == pytest.approx(999.001)
    assert high.gaussian == pytest.approx(spread.mean + 3.0902 * spread.sigma, rel=1e-4)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": "120"}, {"a": None}, {"a": True}])
def test_missing_or_garbled_figures_fail(values):
    with pytest.raises(estimate.EstimateError):
        estimate.worst(values, "min")


def test_unknown_sense_fails():
    with pytest.raises(estimate.EstimateError):
        estimate.worst({"a": 1.0}, "least")


def test_too_few_or_unfinished_samples_fail():
    row = SPEC.row("write_margin_mu_sigma")
    with pytest.raises(estimate.EstimateError, match="asks for"):
        estimate.judge_statistic(row, {"ss_cold": {1: 100.0, 2: 110.0}})
    with pytest.raises(estimate.EstimateError):
        estimate.spread([1.0])
    with pytest.raises(estimate.EstimateError):
        estimate.spread([1.0, math.inf])


def test_mean_at_or_below_zero_never_passes_a_sigma_over_mean_row():
    spread = estimate.spread([-1.0, 1.0, -2.0])
    assert math.isinf(spread.sigma_mean)


def test_equal_samples_have_no_spread_whatever_the_rounding():
    # the mean of three 0.1 rounds off 0.1, which used to leave a sigma of 1.7e-17
    assert estimate.spread([0.1, 0.1, 0.1]).sigma == 0.0
    assert estimate.mu_sigma_lower_bound([0.1, 0.1, 0.1]) == math.inf
