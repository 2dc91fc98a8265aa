"""Waveform fits and crossings"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class FitError(ValueError):
    """A waveform that cannot be measured; the message says why."""


def _waveform(time, values):
    # Refuse unequal, short, non-finite or unordered data
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise FitError(f"time and values must be one-dimensional and of one length, not {time.shape} and {values.shape}")
    if len(time) < 2:
        raise FitError(f"a waveform needs at least two points, not {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise FitError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise FitError("time must rise at every step")
    return time, values


def growth_rate(time, difference, low, high, minimum_points=5):
    """G1 in 1/s and the RMS residual of ln|dV| over the window low <= |dV| <= high.

    The bounds may come in either order. The fit takes the last stretch of
    samples inside the window, the one that belongs to the final decision.
    """
    time, difference = _waveform(time, difference)
    low, high = sorted((float(low), float(high)))
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0.0 or low == high:
        raise FitError(f"the window must have two unequal bounds above zero, not {low:g} and {high:g}")

    # Find the last stretch inside the window
    magnitude = np.abs(difference)
    inside = (magnitude >= low) & (magnitude <= high)
    if not inside.any():
        raise FitError(f"|dV| never lies within {low:g} to {high:g} V")
    end = int(np.nonzero(inside)[0][-1])
    start = end
    while start > 0 and inside[start - 1]:
        start -= 1
    count = end - start + 1
    if count < minimum_points:
        raise FitError(f"only {count} points lie within {low:g} to {high:g} V, fewer than {minimum_points}")

    # Fit a line to ln|dV|
    window_time = time[start:end + 1]
    logarithm = np.log(magnitude[start:end + 1])
    slope, intercept = np.polyfit(window_time, logarithm, 1)
    residual = float(np.sqrt(np.mean((logarithm - (slope * window_time + intercept)) ** 2)))
    if slope <= 0.0:
        raise FitError(f"|dV| does not grow within {low:g} to {high:g} V (slope {slope:g} /s)")
    return float(slope), residual


def _interpolate(time, values, index, level):
    step = values[index + 1] - values[index]
    return float(time[index] + (level - values[index]) * (time[index + 1] - time[index]) / step)


def first_fall(time, values, level):
    """Time of the first fall through level, interpolated between samples."""
    time, values = _waveform(time, values)
    falls = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if not len(falls):
        raise FitError(f"the waveform never falls through {level:g}")
    return _interpolate(time, values, int(falls[0]), level)


def last_rise(time, values, level):
    """Time of the last rise through level, interpolated between samples."""
    time, values = _waveform(time, values)
    rises = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not len(rises):
        raise FitError(f"the waveform never rises through {level:g}")
    return _interpolate(time, values, int(rises[-1]), level)


def read_columns(path, count):
    """The columns of an ngspice wrdata file: time and count vectors.

    wrdata repeats the time before each vector, so a line holds 2 x count numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise FitError(f"{path.name} line {number} is garbled: {line.strip()!r}") from None
        if len(row) != 2 * count:
            raise FitError(f"{path.name} line {number} has {len(row)} numbers, not {2 * count}")
        rows.append(row)
    if len(rows) < 2:
        raise FitError(f"{path.name} holds fewer than two points")
    data = np.array(rows)
    time = data[:, 0]
    if any(not np.array_equal(time, data[:, 2 * column]) for column in range(count)):
        raise FitError(f"{path.name} has vectors on different time points")
    return time, [data[:, 2 * column + 1] for column in range(count)]


# Cap the flip fit by count
FLIP_ITERATIONS = 50
FLIP_HALVINGS = 60

# Stop at a negligible step
FLIP_TOLERANCE = 1e-10

# Accept a likelihood fall within rounding
FLIP_ROUNDING = 1e-12

# Switch to asymptotic series where erfc nears underflow
TAIL = 30.0

_ROOT_TWO = math.sqrt(2.0)
_LOG_ROOT_TWO_PI = 0.5 * math.log(2.0 * math.pi)


def _normal_cdf(value):
    # Use erfc so that the far tails keep their digits
    return 0.5 * math.erfc(-value / _ROOT_TWO)


def _log_normal_cdf(value):
    if value > -TAIL:
        return math.log(_normal_cdf(value))
    inverse = 1.0 / (value * value)
    return -0.5 * value * value - math.log(-value) - _LOG_ROOT_TWO_PI + math.log1p(-inverse + 3.0 * inverse * inverse)


def _hazard(value):
    # Return phi(x) / (1 - Phi(x))
    if value < TAIL:
        return math.exp(-0.5 * value * value - _LOG_ROOT_TWO_PI) / _normal_cdf(-value)
    inverse = 1.0 / (value * value)
    return value / (1.0 - inverse + 3.0 * inverse * inverse)


@dataclass(frozen=True)
class FlipFit:
    """A normal CDF fitted to flip counts, with P(one) = Phi((level - mean) / sigma).

    All four figures are in the unit of the levels, mV on the flip bench.
    """

    mean: float
    sigma: float
    mean_se: float
    sigma_se: float
    covariance: float = 0.0   # of mean and sigma

    def probability(self, level):
        """The fitted probability of a one at level."""
        return _normal_cdf((float(level) - self.mean) / self.sigma)

    def probability_se(self, level):
        """The standard error of the fitted probability at level, carried from mean and sigma to first order."""
        score = (float(level) - self.mean) / self.sigma
        density = math.exp(-0.5 * score * score - _LOG_ROOT_TWO_PI)
        gradient = np.array([-density / self.sigma, -density * score / self.sigma])
        covariance = np.array([[self.mean_se ** 2, self.covariance], [self.covariance, self.sigma_se ** 2]])
        return float(math.sqrt(gradient @ covariance @ gradient))


def _flip_counts(levels, ones, cycles):
    # Refuse unequal, short, non-finite or impossible counts
    try:
        levels = np.asarray(levels, dtype=float)
        ones = np.asarray(ones, dtype=float)
        cycles = np.asarray(cycles, dtype=float)
    except (TypeError, ValueError):
        raise FitError("levels, ones and cycles must be numbers") from None
    if levels.ndim != 1 or ones.shape != levels.shape or cycles.shape != levels.shape:
        sizes = f"{levels.size}, {ones.size} and {cycles.size}"
        raise FitError(f"levels, ones and cycles must be of one length, not {sizes}")
    if len(levels) < 3:
        raise FitError(f"a flip fit needs at least three levels, not {len(levels)}")
    for level, count, total in zip(levels, ones, cycles):
        if not math.isfinite(level):
            raise FitError(f"the level {level} is not finite")
        if not (math.isfinite(total) and total == round(total)):
            raise FitError(f"the cycles at {level:g} are not a whole number ({total})")
        if total <= 0:
            raise FitError(f"the cycles at {level:g} must be above zero, not {total:g}")
        if not (math.isfinite(count) and count == round(count)):
            raise FitError(f"the count at {level:g} is not a whole number ({count})")
        if count < 0:
            raise FitError(f"the count at {level:g} is negative ({count:g})")
        if count > total:
            raise FitError(f"the count at {level:g} is above its {total:g} cycles ({count:g})")
    return levels, ones, cycles


def _refuse_separation(levels, ones, cycles):
    # Pool repeated levels
    values, group = np.unique(levels, return_inverse=True)
    if len(values) < 2:
        raise FitError(f"the levels must take at least two values, not only {values[0]:g}")
    pooled_ones = np.bincount(group, weights=ones)
    pooled_cycles = np.bincount(group, weights=cycles)

    # Refuse counts with nothing to fit
    if not pooled_ones.any():
        raise FitError("every count is zero, nothing to fit")
    if np.array_equal(pooled_ones, pooled_cycles):
        raise FitError("every count equals its cycles, nothing to fit")

    # Refuse a split with only zeros on one side and only ones on the other
    # One mixed level may sit at the split, and sigma still shrinks to zero.
    zeros = pooled_ones == 0
    full = pooled_ones == pooled_cycles
    for index, value in enumerate(values):
        rising = zeros[:index].all() and full[index + 1:].all()
        falling = full[:index].all() and zeros[index + 1:].all()
        if rising or falling:
            raise FitError(f"the counts are separated at {value:g}, with only zeros on one side and only ones "
                           "on the other, so sigma is not determined")


def _log_likelihood(intercept, slope, levels, ones, cycles):
    total = 0.0
    for level, count, cycle_count in zip(levels, ones, cycles):
        linear = intercept + slope * level
        if count > 0:
            total += count * _log_normal_cdf(linear)
        if count < cycle_count:
            total += (cycle_count - count) * _log_normal_cdf(-linear)
    return total


def _score_and_information(intercept, slope, levels, ones, cycles):
    score = np.zeros(2)
    information = np.zeros((2, 2))
    for level, count, cycle_count in zip(levels, ones, cycles):
        linear = intercept + slope * level
        up = _hazard(-linear)
        down = _hazard(linear)
        residual = count * up - (cycle_count - count) * down
        weight = cycle_count * up * down
        point = np.array([1.0, level])
        score += residual * point
        information += weight * np.outer(point, point)
    return score, information


def flip_fit(levels, ones, cycles, iterations=FLIP_ITERATIONS):
    """Fit P(one) = Phi((level - mean) / sigma) to flip counts by maximum likelihood.

    The fit is a probit regression by Fisher scoring. Levels may repeat and come
    in any order. The standard errors come from the inverse Fisher information.
    Counts whose ones fall as the level rises are refused, as the flip bench
    counts a one when A wins and that count rises with the level.
    """
    levels, ones, cycles = _flip_counts(levels, ones, cycles)
    _refuse_separation(levels, ones, cycles)

    # Scale the levels to -1 to 1
    # The fit then works on numbers near one whatever the unit of the levels.
    centre = 0.5 * (levels.max() + levels.min())
    half_span = 0.5 * (levels.max() - levels.min())
    scaled = (levels - centre) / half_span

    # Step from a flat start until the step is negligible
    parameters = np.zeros(2)
    likelihood = _log_likelihood(*parameters, scaled, ones, cycles)
    for _ in range(iterations):
        score, information = _score_and_information(*parameters, scaled, ones, cycles)
        try:
            step = np.linalg.solve(information, score)
        except np.linalg.LinAlgError:
            raise FitError("the flip fit meets a singular Fisher information") from None
        if np.max(np.abs(step)) < FLIP_TOLERANCE:
            break

        # Halve the step until the likelihood does not fall
        # A fall within rounding is accepted, or the last steps would halve forever.
        trial = parameters + step
        trial_likelihood = _log_likelihood(*trial, scaled, ones, cycles)
        floor = likelihood - FLIP_ROUNDING * (1.0 + abs(likelihood))
        for _ in range(FLIP_HALVINGS):
            if trial_likelihood >= floor:
                break
            step = 0.5 * step
            trial = parameters + step
            trial_likelihood = _log_likelihood(*trial, scaled, ones, cycles)
        parameters = trial
        likelihood = trial_likelihood
    else:
        raise FitError(f"the flip fit does not converge within {iterations} iterations")

    # Refuse ones that fall
    intercept, slope = parameters
    if slope <= 0.0:
        raise FitError(f"the ones fall as the level rises (probit slope {slope / half_span:g} per unit level)")

    # Carry the covariance to mean and sigma
    # mean = centre - half_span a / b and sigma = half_span / b, to first order.
    covariance = np.linalg.inv(information)
    mean_gradient = np.array([-1.0 / slope, intercept / slope ** 2])
    sigma_gradient = np.array([0.0, -1.0 / slope ** 2])
    return FlipFit(
        mean=float(centre - half_span * intercept / slope),
        sigma=float(half_span / slope),
        mean_se=float(half_span * math.sqrt(mean_gradient @ covariance @ mean_gradient)),
        sigma_se=float(half_span * math.sqrt(sigma_gradient @ covariance @ sigma_gradient)),
        covariance=float(half_span ** 2 * (mean_gradient @ covariance @ sigma_gradient)),
    )


def read_counts(path):
    """The levels, ones and cycles of a counts file.

    Each line that is neither empty nor a comment holds LEVEL_MV ONES CYCLES.
    A comment line starts with #.
    """
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no counts file {path}")
    levels, ones, cycles = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise FitError(f"{path.name} line {number} has {len(fields)} fields, not 3: {text!r}")
        try:
            level = float(fields[0])
            count = int(fields[1])
            total = int(fields[2])
        except ValueError:
            raise FitError(f"{path.name} line {number} is garbled, a level and two whole counts are expected: "
                           f"{text!r}") from None
        if not math.isfinite(level):
            raise FitError(f"{path.name} line {number} has a level that is not finite: {text!r}")
        if total <= 0 or not 0 <= count <= total:
            raise FitError(f"{path.name} line {number} has {count} ones in {total} cycles: {text!r}")
        levels.append(level)
        ones.append(count)
        cycles.append(total)
    if not levels:
        raise FitError(f"{path.name} holds no count lines")
    return levels, ones, cycles


def binomial_se(ones, cycles):
    """The standard error of the proportion ones / cycles, sqrt(p (1 - p) / n)."""
    ones = float(ones)
    cycles = float(cycles)
    if not (math.isfinite(ones) and math.isfinite(cycles)):
        raise FitError(f"ones and cycles must be finite, not {ones} and {cycles}")
    if cycles <= 0:
        raise FitError(f"the cycles must be above zero, not {cycles:g}")
    if not 0 <= ones <= cycles:
        raise FitError(f"the ones must lie within 0 to {cycles:g}, not {ones:g}")
    proportion = ones / cycles
    return math.sqrt(proportion * (1.0 - proportion) / cycles)
