"""Waveform fit tests"""

import math

import numpy as np
import pytest

from maglatchlib.fit import FitError, first_fall, growth_rate, last_rise, read_columns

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
