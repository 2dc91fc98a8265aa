"""Pair offset bench tests"""

from pathlib import Path

import pytest

from maglatchlib.ngspice import read_figures, run_deck
from spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair_systematic.sp"
PLANTED = ROOT / "tests" / "cases" / "pair_degenerated.sp"
BALANCED = ROOT / "tests" / "cases" / "pair_balanced_op.sp"

# Resolve 10 mV in 24 halvings
RESOLUTION_MV = 10.0 / 2 ** 24


@pytest.fixture(scope="module")
def drain_factor(tmp_path_factory):
    """1 + gds/gm of device A at the balanced operating point."""
    text = run_deck(tmp_path_factory.mktemp("balanced"), BALANCED, netlist=PLANTED)
    figures = read_figures(text, ("gm_a", "gds_a"))
    print(f"pair bench: gm {figures['gm_a'] * 1e6:.2f} uS, gds {figures['gds_a'] * 1e6:.3f} uS at balance")
    return 1.0 + figures["gds_a"] / figures["gm_a"]


@pytest.mark.parametrize("planted_a, planted_b", [(1.0, 1e-6), (1e-6, 1.0), (3.0, 1.0), (1e-6, 1e-6)],
                         ids=["a_degenerated", "b_degenerated", "both_unequal", "balanced"])
def test_planted_source_resistor_reads_back(tmp_path, drain_factor, planted_a, planted_b):
    # Expect 50 uA times the resistor difference, times 1 + gds/gm
    # Equal loads balance at equal currents, so A's gate must rise by its extra source drop,
    # and a little more for the drain-source voltage that the drop takes from A.
    expected = 50e-6 * (planted_a - planted_b) * drain_factor * 1e3
    text = run_deck(tmp_path, DECK, netlist=PLANTED, params={"planted_a": planted_a, "planted_b": planted_b})
    offset = read_figures(text, ("systematic_mv",))["systematic_mv"]
    print(f"pair bench: {planted_a:g} and {planted_b:g} Ohm read {offset:+.6f} mV, expected {expected:+.6f} mV")
    assert offset == pytest.approx(expected, abs=2 * RESOLUTION_MV + 0.002 * abs(expected))


def test_offset_past_the_window_prints_nothing(tmp_path):
    # Plant 200 Ohm, 10 mV of offset, twice the window's half span
    text = run_deck(tmp_path, DECK, netlist=PLANTED, params={"planted_a": 200.0})
    print("pair bench: 200 Ohm in A's source, expecting no figure")
    with pytest.raises(SpiceError, match="no systematic_mv"):
        read_figures(text, ("systematic_mv",))


def test_missing_cell_fails(tmp_path):
    stand_in = tmp_path / "empty.sp"
    stand_in.write_text("* No pair here\n")
    with pytest.raises(SpiceError):
        run_deck(tmp_path / "run", DECK, netlist=stand_in)


@pytest.mark.parametrize("line", ["systematic_mv = 0.0x1", "systematic_mv = nan"], ids=["garbled", "nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(SpiceError, match="garbled"):
        read_figures(f"{line}\n", ("systematic_mv",))
