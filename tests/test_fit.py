"""Waveform fit tests"""

import math

import numpy as np
import pytest

from maglatchlib.fit import (
    FitError,
    FlipFit,
    binomial_se,
    first_fall,
    flip_fit,
    growth_rate,
    last_rise,
    read_columns,
    read_counts,
)

# Sample a known growth
# dV = 0.1 mV e^(G1 t) with G1 = 2.5e10 /s reaches 50 mV after 248.6 ps.
RATE = 2.5e10
TIME = np.arange(0.0, 400e-12, 1e-12)
GROWTH = 1e-4 * np.exp(RATE * TIME)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["positive", "negative"])
def test_growth_rate_of_a_known_exponential(sign):
    rate, residual = growth_rate(TIME, sign * GROWTH, 5e-3, 50e-3)
    print(f"growth rate: sign {sign:+.0f}, G1 {rate:.6e} /s, residual {residual:.2e}")
    assert rate == pytest.approx(RATE, rel=1e-9)
    assert residual < 1e-9


def test_growth_rate_window_bounds_in_either_order():
    forward = growth_rate(TIME, GROWTH, 5e-3, 50e-3)
    backward = growth_rate(TIME, GROWTH, 50e-3, 5e-3)
    print(f"growth rate: window 5 to 50 mV gives {forward[0]:.6e}, 50 to 5 mV gives {backward[0]:.6e}")
    assert forward == backward


def test_growth_rate_takes_the_window_it_is_given():
    # Join two rates at 10 mV
    # A fit below the joint sees only the first rate, and one above only the second.
    joint = np.log(10e-3 / 1e-4) / RATE
    difference = np.where(TIME < joint, GROWTH, 10e-3 * np.exp(2 * RATE * (TIME - joint)))
    low = growth_rate(TIME, difference, 1e-3, 9e-3)[0]
    high = growth_rate(TIME, difference, 11e-3, 1.0)[0]
    print(f"growth rate: {low:.4e} /s below the joint, {high:.4e} /s above it")
    assert low == pytest.approx(RATE, rel=1e-9)
    assert high == pytest.approx(2 * RATE, rel=1e-9)


def test_growth_rate_residual_shows_a_bend():
    joint = np.log(10e-3 / 1e-4) / RATE
    difference = np.where(TIME < joint, GROWTH, 10e-3 * np.exp(2 * RATE * (TIME - joint)))
    straight = growth_rate(TIME, GROWTH, 1e-3, 0.1)[1]
    bent = growth_rate(TIME, difference, 1e-3, 0.1)[1]
    print(f"growth rate: residual {straight:.2e} straight, {bent:.2e} across a bend")
    assert bent > 0.05 > straight


def test_growth_rate_takes_the_last_stretch():
    # Pass the window once, fall back through zero and grow again with the other sign
    first = np.log(20e-3 / 1e-4) / RATE
    difference = np.where(TIME < first, GROWTH, -1e-4 * np.exp(1.5 * RATE * (TIME - first)))
    rate = growth_rate(TIME, difference, 1e-3, 10e-3)[0]
    print(f"growth rate: last stretch gives {rate:.4e} /s")
    assert rate == pytest.approx(1.5 * RATE, rel=1e-9)


@pytest.mark.parametrize("low, high, message", [
    (5.0, 6.0, "never lies within"),
    (0.0, 50e-3, "above zero"),
    (-5e-3, 50e-3, "above zero"),
    (5e-3, 5e-3, "unequal"),
    (math.nan, 50e-3, "above zero"),
    (50e-3, 52e-3, "fewer than 5"),
], ids=["never_reached", "zero_bound", "negative_bound", "equal_bounds", "nan_bound", "too_few_points"])
def test_growth_rate_refuses_a_bad_window(low, high, message):
    print(f"growth rate: window {low} to {high}, expecting {message!r}")
    with pytest.raises(FitError, match=message):
        growth_rate(TIME, GROWTH, low, high)


def test_growth_rate_refuses_a_decay():
    with pytest.raises(FitError, match="does not grow"):
        growth_rate(TIME, GROWTH[::-1], 5e-3, 50e-3)


@pytest.mark.parametrize("time, values, message", [
    (TIME[:10], GROWTH[:9], "one length"),
    (TIME[:1], GROWTH[:1], "at least two"),
    (np.r_[TIME[:5], TIME[4:10]], np.r_[GROWTH[:5], GROWTH[4:10]], "rise at every step"),
    (TIME[:10], np.r_[GROWTH[:9], np.nan], "not finite"),
], ids=["unequal_lengths", "one_point", "repeated_time", "nan_value"])
def test_waveform_refuses_garbled_data(time, values, message):
    print(f"waveform: expecting {message!r}")
    with pytest.raises(FitError, match=message):
        growth_rate(time, values, 1e-4, 1.0)


def test_crossings_on_a_known_ramp():
    # Fall from 1.2 V at 2 V/ns and rise back at 1 V/ns
    time = np.linspace(0.0, 2e-9, 2001)
    values = np.where(time < 0.5e-9, 1.2 - 2e9 * time, 0.2 + 1e9 * (time - 0.5e-9))
    fall = first_fall(time, values, 0.8)
    rise = last_rise(time, values, 0.8)
    print(f"crossings: fall through 0.8 V at {fall * 1e12:.3f} ps, rise at {rise * 1e12:.3f} ps")
    assert fall == pytest.approx(0.2e-9, abs=1e-15)
    assert rise == pytest.approx(1.1e-9, abs=1e-15)


def test_crossings_pick_the_first_fall_and_the_last_rise():
    time = np.arange(0.0, 8.0)
    values = np.array([1.0, 0.0, 1.0, 0.0, 1.0, 0.0, 1.0, 0.0])
    print("crossings: three falls and three rises through 0.5")
    assert first_fall(time, values, 0.5) == pytest.approx(0.5)
    assert last_rise(time, values, 0.5) == pytest.approx(5.5)


def test_crossings_refuse_a_level_never_crossed():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(FitError, match="never falls through"):
        first_fall(time, 1.0 - time, 2.0)
    with pytest.raises(FitError, match="never rises through"):
        last_rise(time, time, -1.0)


def test_read_columns_of_a_wrdata_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 1.2 0.0 1.1\n 1e-12 1.19 1e-12 1.09\n")
    time, (first, second) = read_columns(path, 2)
    print(f"wrdata: read {len(time)} points")
    assert list(time) == [0.0, 1e-12]
    assert list(first) == [1.2, 1.19] and list(second) == [1.1, 1.09]


@pytest.mark.parametrize("text, message", [
    (None, "no waveform file"),
    ("", "fewer than two"),
    (" 0.0 1.2 0.0 1.1\n 1e-12 1.19 1e-12 garbled\n", "garbled"),
    (" 0.0 1.2 0.0 1.1\n 1e-12 1.19 1e-12\n", "has 3 numbers"),
    (" 0.0 1.2 0.0 1.1\n 1e-12 1.19 2e-12 1.09\n", "different time points"),
], ids=["missing", "empty", "garbled", "short_line", "time_mismatch"])
def test_read_columns_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    print(f"wrdata: expecting {message!r}")
    with pytest.raises(FitError, match=message):
        read_columns(path, 2)


def normal_cdf(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def flip_counts(seed, mean, sigma):
    # Draw 7 levels across +-3 sigma with 60 to 200 cycles each
    generator = np.random.default_rng(seed)
    levels = mean + sigma * np.linspace(-3.0, 3.0, 7)
    cycles = generator.integers(60, 201, size=7)
    ones = generator.binomial(cycles, [normal_cdf((level - mean) / sigma) for level in levels])
    return levels, ones, cycles


def expected_counts(levels, mean, sigma, cycles):
    return [round(cycles * normal_cdf((level - mean) / sigma)) for level in levels]


@pytest.mark.parametrize("seed, mean, sigma", [(11, 4.0, 1.5), (12, -2.5, 0.8)], ids=["positive_mean", "negative_mean"])
def test_flip_fit_recovers_drawn_counts(seed, mean, sigma):
    print(f"flip fit: seed {seed}, counts drawn with mean {mean} mV and sigma {sigma} mV")
    fit = flip_fit(*flip_counts(seed, mean, sigma))
    print(f"flip fit: mean {fit.mean:.3f} +- {fit.mean_se:.3f} mV, sigma {fit.sigma:.3f} +- {fit.sigma_se:.3f} mV")
    assert abs(fit.mean - mean) < 2 * fit.mean_se
    assert abs(fit.sigma - sigma) < 2 * fit.sigma_se


def test_flip_fit_standard_error_covers_one_sigma():
    # Count the fits whose mean lies within one standard error
    # A normal estimate does so in 68.3 % of fits, and 200 fits hold that to about +-3.3 %.
    mean, sigma = 1.2, 0.6
    inside = 0
    for seed in range(200):
        fit = flip_fit(*flip_counts(seed, mean, sigma))
        inside += abs(fit.mean - mean) < fit.mean_se
    print(f"flip fit: {inside} of 200 means lie within one standard error")
    assert 0.58 <= inside / 200 <= 0.78


def test_flip_fit_of_expected_counts():
    # Round expected counts of a million cycles
    # The rounding moves each proportion by at most 5e-7.
    mean, sigma, cycles = 1.7, 0.45, 10**6
    levels = np.linspace(-0.5, 3.5, 9)
    fit = flip_fit(levels, expected_counts(levels, mean, sigma, cycles), [cycles] * len(levels))
    print(f"flip fit: expected counts give mean {fit.mean:.6f} mV and sigma {fit.sigma:.6f} mV")
    assert fit.mean == pytest.approx(mean, rel=1e-3)
    assert fit.sigma == pytest.approx(sigma, rel=1e-3)


def test_flip_fit_standard_errors_of_a_symmetric_design():
    # Weigh each level by its Fisher information
    # Levels m + k s with k = -2..2 give w = n phi(k)^2 / (Phi(k) (1 - Phi(k))) and a diagonal
    # information about m, so se(mean) = s / sqrt(sum w) and se(sigma) = s^2 / sqrt(sum w (k s)^2).
    mean, sigma, cycles = -0.8, 0.3, 10**6
    steps = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    levels = mean + sigma * steps
    weights = np.array([
        cycles * math.exp(-step * step) / (2.0 * math.pi) / (normal_cdf(step) * (1.0 - normal_cdf(step)))
        for step in steps
    ])
    mean_se = sigma / math.sqrt(weights.sum())
    sigma_se = sigma**2 / math.sqrt(np.sum(weights * (steps * sigma) ** 2))
    fit = flip_fit(levels, expected_counts(levels, mean, sigma, cycles), [cycles] * len(levels))
    print(f"flip fit: se(mean) {fit.mean_se:.4e} against {mean_se:.4e} mV")
    print(f"flip fit: se(sigma) {fit.sigma_se:.4e} against {sigma_se:.4e} mV")
    assert fit.mean_se == pytest.approx(mean_se, rel=0.02)
    assert fit.sigma_se == pytest.approx(sigma_se, rel=0.02)


def test_flip_fit_probability():
    fit = FlipFit(mean=2.0, sigma=0.5, mean_se=0.1, sigma_se=0.05)
    print("flip fit: probability at the mean and one sigma above it")
    assert fit.probability(2.0) == 0.5
    assert fit.probability(2.5) == pytest.approx(normal_cdf(1.0), rel=1e-12)


def test_flip_fit_probability_se_at_the_mean():
    # Work the error at the mean out by hand
    # There the probability moves with the mean alone, by phi(0) / sigma per mV.
    fit = FlipFit(mean=2.0, sigma=0.5, mean_se=0.1, sigma_se=0.05, covariance=0.002)
    expected = 0.1 / 0.5 / math.sqrt(2.0 * math.pi)
    print(f"flip fit: se of the probability at the mean {fit.probability_se(2.0):.6f} against {expected:.6f}")
    assert fit.probability_se(2.0) == pytest.approx(expected, rel=1e-9)


def test_flip_fit_probability_se_takes_the_covariance():
    # Work the error one sigma above the mean out by hand, with and without covariance
    phi = math.exp(-0.5) / math.sqrt(2.0 * math.pi)
    alone = FlipFit(mean=0.0, sigma=1.0, mean_se=0.2, sigma_se=0.1)
    joined = FlipFit(mean=0.0, sigma=1.0, mean_se=0.2, sigma_se=0.1, covariance=0.01)
    assert alone.probability_se(1.0) == pytest.approx(phi * math.sqrt(0.04 + 0.01), rel=1e-9)
    assert joined.probability_se(1.0) == pytest.approx(phi * math.sqrt(0.04 + 0.01 + 2 * 0.01), rel=1e-9)
    print("flip fit: a positive covariance of mean and sigma widens the error above the mean")


def test_flip_fit_probability_se_against_redrawn_counts():
    # Redraw the counts of one design 400 times
    # The spread of the fitted probability at 0 must match the carried error within 15 %,
    # and the covariance of mean and sigma must match the spread's. The levels stand above
    # the mean on balance, which gives the two a positive covariance.
    mean, sigma = -0.3, 1.0
    levels = [-1.5, 1.5, -1.57, 1.57]
    cycles = [50, 50, 250, 250]
    generator = np.random.default_rng(7)
    probabilities, means, sigmas, carried, covariances = [], [], [], [], []
    for _ in range(400):
        ones = generator.binomial(cycles, [normal_cdf((level - mean) / sigma) for level in levels])
        fit = flip_fit(levels, ones, cycles)
        probabilities.append(fit.probability(0.0))
        means.append(fit.mean)
        sigmas.append(fit.sigma)
        carried.append(fit.probability_se(0.0))
        covariances.append(fit.covariance)
    spread = float(np.std(probabilities, ddof=1))
    covariance = float(np.cov(means, sigmas)[0, 1])
    print(f"flip fit: spread {spread:.5f} against a carried error of {np.mean(carried):.5f}; "
          f"covariance {covariance:.5f} against {np.mean(covariances):.5f}")
    assert np.mean(carried) == pytest.approx(spread, rel=0.15)
    assert np.mean(covariances) == pytest.approx(covariance, rel=0.35)
    assert covariance > 0


def test_flip_fit_in_either_order_of_levels():
    levels, ones, cycles = flip_counts(21, 0.5, 1.0)
    increasing = flip_fit(levels, ones, cycles)
    decreasing = flip_fit(levels[::-1], ones[::-1], cycles[::-1])
    print(f"flip fit: mean {increasing.mean:.6f} mV increasing, {decreasing.mean:.6f} mV decreasing")
    for name in ("mean", "sigma", "mean_se", "sigma_se"):
        assert getattr(decreasing, name) == pytest.approx(getattr(increasing, name), rel=1e-9)


def test_flip_fit_pools_repeated_levels():
    # Split each level's cycles into two lines
    levels, ones, cycles = flip_counts(22, -1.0, 0.7)
    first = ones // 2
    pooled = flip_fit(levels, ones, cycles)
    split = flip_fit(np.r_[levels, levels], np.r_[first, ones - first], np.r_[cycles // 2, cycles - cycles // 2])
    print(f"flip fit: mean {pooled.mean:.6f} mV pooled, {split.mean:.6f} mV split over repeated levels")
    for name in ("mean", "sigma", "mean_se", "sigma_se"):
        assert getattr(split, name) == pytest.approx(getattr(pooled, name), rel=1e-9)


def test_flip_fit_sign_of_rising_ones():
    levels = np.linspace(-1.0, 5.0, 7)
    fit = flip_fit(levels, expected_counts(levels, 2.0, 1.0, 100), [100] * 7)
    print(f"flip fit: rising ones give mean {fit.mean:.3f} mV and sigma {fit.sigma:.3f} mV")
    assert fit.sigma > 0.0
    assert 1.5 < fit.mean < 2.5


@pytest.mark.parametrize("order", [1, -1], ids=["increasing", "decreasing"])
def test_flip_fit_refuses_falling_ones(order):
    # Count zeros instead of ones
    # These counts fall as the level rises, which the flip fit refuses rather than flip sigma.
    levels = np.linspace(-1.0, 5.0, 7)
    zeros = [100 - count for count in expected_counts(levels, 2.0, 1.0, 100)]
    print(f"flip fit: falling ones with levels in {'increasing' if order > 0 else 'decreasing'} order")
    with pytest.raises(FitError, match="the ones fall as the level rises"):
        flip_fit(levels[::order], zeros[::order], [100] * 7)


@pytest.mark.parametrize("levels, ones, cycles", [
    ([-1.0, 0.0, 1.0], [1, 2, 3], [4, 4, 4]),
    ([-1.0, 0.0, 0.0], [1, 2, 3], [4, 4, 4]),
    ([-1.0, 0.0, 1.0, 2.0], [0, 1, 3, 4], [4, 4, 4, 4]),
    ([-1.0, 0.0, 1.0], [1, 1, 1], [4, 2, 1]),
], ids=["three_levels", "two_values", "mixed_next_to_pure", "one_cycle"])
def test_flip_fit_takes_counts_at_the_limits(levels, ones, cycles):
    print(f"flip fit: {ones} of {cycles} at {levels} mV")
    fit = flip_fit(levels, ones, cycles)
    assert fit.sigma > 0.0 and math.isfinite(fit.mean)
    assert fit.mean_se > 0.0 and fit.sigma_se > 0.0


@pytest.mark.parametrize("levels, ones, cycles, message", [
    ([0.0, 1.0], [1, 2], [4, 4], "at least three levels, not 2"),
    ([0.0, 1.0, 2.0], [1, 2], [4, 4, 4], "of one length"),
    ([0.0, 1.0, 2.0], [1, 2, 3], [4, 4], "of one length"),
    ([0.0, 1.0, 2.0], [-1, 2, 3], [4, 4, 4], "count at 0 is negative"),
    ([0.0, 1.0, 2.0], [1, 2.5, 3], [4, 4, 4], "count at 1 is not a whole number"),
    ([0.0, 1.0, 2.0], [1, 2, 5], [4, 4, 4], "count at 2 is above its 4 cycles"),
    ([0.0, 1.0, 2.0], [1, 0, 3], [4, 0, 4], "cycles at 1 must be above zero"),
    ([0.0, 1.0, 2.0], [1, 2, 3], [4, -4, 4], "cycles at 1 must be above zero"),
    ([0.0, 1.0, 2.0], [1, 2, 3], [4, 4.5, 4], "cycles at 1 are not a whole number"),
    ([0.0, math.nan, 2.0], [1, 2, 3], [4, 4, 4], "level nan is not finite"),
    ([0.0, 1.0, math.inf], [1, 2, 3], [4, 4, 4], "level inf is not finite"),
    ([0.0, 1.0, 2.0], [1, math.nan, 3], [4, 4, 4], "not a whole number"),
    ([0.0, "one", 2.0], [1, 2, 3], [4, 4, 4], "must be numbers"),
    ([1.0, 1.0, 1.0], [1, 2, 3], [4, 4, 4], "at least two values"),
    ([0.0, 1.0, 2.0], [0, 0, 0], [4, 4, 4], "every count is zero, nothing to fit"),
    ([0.0, 1.0, 2.0], [4, 4, 4], [4, 4, 4], "every count equals its cycles, nothing to fit"),
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 4, 4], [4, 4, 4, 4], "separated at 1"),
    ([3.0, 2.0, 1.0, 0.0], [4, 4, 0, 0], [4, 4, 4, 4], "separated at 1"),
    ([0.0, 1.0, 2.0, 3.0], [4, 4, 0, 0], [4, 4, 4, 4], "separated at 1"),
    ([0.0, 1.0, 2.0, 3.0], [0, 0, 3, 4], [4, 4, 4, 4], "separated at 2"),
    ([3.0, 2.0, 1.0, 0.0], [4, 3, 0, 0], [4, 4, 4, 4], "separated at 2"),
    ([0.0, 1.0, 1.0, 2.0], [0, 1, 1, 4], [4, 2, 2, 4], "separated at 1"),
], ids=[
    "two_levels", "short_ones", "short_cycles", "negative_count", "fractional_count", "count_above_cycles",
    "zero_cycles", "negative_cycles", "fractional_cycles", "nan_level", "infinite_level", "nan_count",
    "text_level", "one_value", "all_zeros", "all_ones", "separated_rising", "separated_rising_decreasing",
    "separated_falling", "separated_with_a_mixed_level", "separated_with_a_mixed_level_decreasing",
    "separated_with_repeated_levels",
])
def test_flip_fit_refuses_bad_counts(levels, ones, cycles, message):
    print(f"flip fit: {ones} of {cycles} at {levels}, expecting {message!r}")
    with pytest.raises(FitError, match=message):
        flip_fit(levels, ones, cycles)


def _converges(counts, limit):
    try:
        flip_fit(*counts, iterations=limit)
    except FitError:
        return False
    return True


def test_flip_fit_iteration_limit():
    # Find the fewest iterations that converge
    # One fewer must fail, as the limit is a count.
    counts = flip_counts(31, 0.0, 1.0)
    fewest = next(limit for limit in range(1, 51) if _converges(counts, limit))
    print(f"flip fit: converges within {fewest} iterations")
    assert fewest > 1
    assert flip_fit(*counts, iterations=fewest) == flip_fit(*counts)
    with pytest.raises(FitError, match=f"does not converge within {fewest - 1} iterations"):
        flip_fit(*counts, iterations=fewest - 1)


COUNTS = """# flip bench, tt
# LEVEL_MV ONES CYCLES
-3.0 2 100
-1.5 11 100

0.0 48 100
0.0 51 100
1.5 90 100
3.0 98 100
"""


def test_read_counts_of_a_good_file(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text(COUNTS)
    levels, ones, cycles = read_counts(path)
    print(f"counts file: read {len(levels)} count lines")
    assert levels == [-3.0, -1.5, 0.0, 0.0, 1.5, 3.0]
    assert ones == [2, 11, 48, 51, 90, 98]
    assert cycles == [100] * 6
    fit = flip_fit(levels, ones, cycles)
    assert -0.5 < fit.mean < 0.5


@pytest.mark.parametrize("text, message", [
    (None, "no counts file"),
    ("", "counts.txt holds no count lines"),
    ("# LEVEL_MV ONES CYCLES\n\n", "counts.txt holds no count lines"),
    ("-1.0 2 100\n0.0 fifty 100\n", "counts.txt line 2 is garbled"),
    ("-1.0 2 100\n0.0 50.5 100\n", "counts.txt line 2 is garbled"),
    ("# header\n-1.0 2 100\n0.0 50\n", "counts.txt line 3 has 2 fields, not 3"),
    ("-1.0 2 100 7\n", "counts.txt line 1 has 4 fields, not 3"),
    ("nan 2 100\n", "counts.txt line 1 has a level that is not finite"),
    ("-1.0 101 100\n", "counts.txt line 1 has 101 ones in 100 cycles"),
    ("-1.0 -1 100\n", "counts.txt line 1 has -1 ones in 100 cycles"),
    ("-1.0 0 0\n", "counts.txt line 1 has 0 ones in 0 cycles"),
], ids=[
    "missing", "empty", "comments_only", "garbled", "fractional_count", "two_fields", "four_fields",
    "nan_level", "count_above_cycles", "negative_count", "zero_cycles",
])
def test_read_counts_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "counts.txt"
    if text is not None:
        path.write_text(text)
    print(f"counts file: expecting {message!r}")
    with pytest.raises(FitError, match=message):
        read_counts(path)


@pytest.mark.parametrize("ones, cycles, expected", [
    (30, 60, math.sqrt(0.25 / 60)),
    (15, 60, math.sqrt(0.25 * 0.75 / 60)),
    (0, 60, 0.0),
    (60, 60, 0.0),
    (1, 1, 0.0),
], ids=["half", "quarter", "no_ones", "all_ones", "one_cycle"])
def test_binomial_se(ones, cycles, expected):
    print(f"binomial se: {ones} of {cycles} gives {binomial_se(ones, cycles):.6f}")
    assert binomial_se(ones, cycles) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("ones, cycles, message", [
    (-1, 60, "within 0 to 60"),
    (61, 60, "within 0 to 60"),
    (0, 0, "above zero"),
    (0, -1, "above zero"),
    (math.nan, 60, "finite"),
], ids=["negative_ones", "ones_above_cycles", "zero_cycles", "negative_cycles", "nan_ones"])
def test_binomial_se_refuses_bad_counts(ones, cycles, message):
    print(f"binomial se: {ones} of {cycles}, expecting {message!r}")
    with pytest.raises(FitError, match=message):
        binomial_se(ones, cycles)
