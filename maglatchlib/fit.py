"""Waveform fits and crossings"""

import math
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
