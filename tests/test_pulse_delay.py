"""Pulse width estimate tests"""

import math

import pytest

from maglatchlib.ngspice import read_figures, run_deck
from maglatchlib.pulse import cycle_figures, read_waveforms
from maglatchlib.pulse_delay import agrees, pulse_width
from test_pulse_windows import NETLISTS, ROOT


def test_typical_branch_from_squares_and_area():
    print("estimate: 104 squares at 260 ohm and 100 um2 at 1.5 fF/um2")
    estimate = pulse_width(0.6)
    assert estimate.resistance == pytest.approx(27040.0)
    assert estimate.capacitance == pytest.approx(150e-15)
    assert estimate.rc_delay == pytest.approx(27040.0 * 150e-15 * math.log(2.0))


def test_resistor_follows_its_temperature_coefficient():
    print("estimate: rppd 1.7 % higher at 125 C than at 27 C")
    hot, nominal = pulse_width(0.6, temp=125), pulse_width(0.6)
    assert hot.resistance / nominal.resistance == pytest.approx(1 + 170e-6 * 98)
    assert hot.capacitance == nominal.capacitance


@pytest.mark.parametrize("low, high", [("bcs", "typ"), ("typ", "wcs")])
def test_passive_corners_in_order(low, high):
    print(f"estimate: res and cap {low} below {high}")
    assert pulse_width(0.6, res=low).width < pulse_width(0.6, res=high).width
    assert pulse_width(0.6, cap=low).width < pulse_width(0.6, cap=high).width


def test_higher_threshold_gives_a_longer_pulse():
    print("estimate: threshold 0.62 V against 0.60 V")
    assert pulse_width(0.62).width > pulse_width(0.60).width


@pytest.mark.parametrize("threshold, corner", [(0.0, "typ"), (1.2, "typ"), (0.6, "nominal")])
def test_estimate_refuses_bad_input(threshold, corner):
    print(f"estimate: threshold {threshold} V, corner {corner} must be refused")
    with pytest.raises(ValueError):
        pulse_width(threshold, res=corner)


@pytest.mark.parametrize("simulated, expected", [(5.59, True), (5.61, False), (2.86, True), (2.85, False)])
def test_agreement_within_the_factor_either_way(simulated, expected):
    print(f"agree: {simulated} ns against 4 ns within a factor of 1.4")
    assert agrees(simulated, 4.0) == expected


def test_agreement_refuses_a_missing_width():
    print("agree: a zero width must be refused")
    with pytest.raises(ValueError):
        agrees(0.0, 4.0)


def test_bench_width_at_tt_agrees_with_the_estimate(tmp_path):
    print("estimate: the pulse bench at tt against the estimate from the inverter's threshold")
    for path in NETLISTS:
        if not path.is_file():
            pytest.fail(f"no netlist {path.relative_to(ROOT)}: run make netlists")
    text = run_deck(tmp_path / "threshold", ROOT / "benches" / "inverter_threshold.sp",
                    params={"n_width": "0.3u", "p_width": "0.6u"})
    threshold = read_figures(text, ["threshold_v"])["threshold_v"]
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(path.read_text() for path in NETLISTS))
    run_deck(tmp_path / "pulse", ROOT / "benches" / "pulse.sp", netlist=cells, res="typ", cap="typ")
    widths = [figures["pulse_ns"] for figures, _ in cycle_figures(read_waveforms(tmp_path / "pulse" / "pulse.dat"))]
    estimate = pulse_width(threshold).width * 1e9
    print(f"estimate: threshold {threshold:.3f} V, estimate {estimate:.2f} ns, bench {min(widths):.2f} to {max(widths):.2f} ns")
    assert all(agrees(width, estimate) for width in widths)
