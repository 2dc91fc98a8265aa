"""Pair offset bench tests"""

from pathlib import Path

import pytest

from maglatchlib.ngspice import read_figures, run_deck
from spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair_systematic.sp"
LINEAR = ROOT / "tests" / "cases" / "pair_linear.sp"


@pytest.mark.parametrize("shift_a, shift_b, expected", [
    (0.2e-3, 0.0, 0.2),
    (0.0, 0.2e-3, -0.2),
    (0.0, 0.0, 0.0),
    (0.05e-3, 0.01e-3, 0.04),
], ids=["a_ahead", "b_ahead", "balanced", "both_shifted"])
def test_offset_of_a_linear_pair(tmp_path, shift_a, shift_b, expected):
    # Expect the gate shift back in mV
    # 1 mS on 0.7 V gives 0.7 mA, and the shift moves it by 1 mS times the shift.
    text = run_deck(tmp_path, DECK, netlist=LINEAR, params={"shift_a": shift_a, "shift_b": shift_b})
    figures = read_figures(text, ("systematic_mv", "current_a_ua", "current_b_ua"))
    print(f"pair bench: shifts {shift_a * 1e3:g} and {shift_b * 1e3:g} mV read {figures['systematic_mv']:+.4f} mV, "
          f"currents {figures['current_a_ua']:.2f} and {figures['current_b_ua']:.2f} uA")
    assert figures["systematic_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["current_a_ua"] == pytest.approx(700.0 + shift_a * 1e3, rel=1e-6)


def test_missing_cell_fails(tmp_path):
    stand_in = tmp_path / "empty.sp"
    stand_in.write_text("* No pair here\n")
    with pytest.raises(SpiceError):
        run_deck(tmp_path / "run", DECK, netlist=stand_in)
