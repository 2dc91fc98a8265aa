"""Regen bench tests"""

import math
from pathlib import Path

import pytest

from spice import SpiceError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "regen.sp"
SYNTHETIC = ROOT / "tests" / "cases" / "regen_synthetic.sp"
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
FIGURES = ("tau_ps", "winner", "cm_start_v")

# Waveforms that the window measures must time: (name, deck parameters, tau0 in ps, winner)
COMPLETE = [
    ("a_wins", {"sign": 1}, 45, 1),
    ("b_wins", {"sign": -1}, 45, -1),
    ("b_wins_slower", {"sign": -1, "tau0": "60p"}, 60, -1),
    ("b_leads_then_a_wins", {"sign": 1, "excursion": "80m"}, 45, 1),
    ("a_leads_then_b_wins", {"sign": -1, "excursion": "80m"}, 45, -1),
    ("a_stops_at_51mv", {"sign": 1, "vcap": "51m"}, 45, 1),
    ("b_stops_at_51mv", {"sign": -1, "vcap": "51m"}, 45, -1),
]

# Waveforms that never complete the window
INCOMPLETE = [
    ("a_stops_at_49mv", {"sign": 1, "vcap": "49m"}),
    ("b_stops_at_49mv", {"sign": -1, "vcap": "49m"}),
    ("a_stops_at_4.9mv", {"sign": 1, "vcap": "4.9m"}),
]


@pytest.mark.parametrize("name, params, tau0, winner", COMPLETE, ids=[case[0] for case in COMPLETE])
def test_window_times_a_synthetic_exponential(tmp_path, name, params, tau0, winner):
    print(f"synthetic {name}: tau0 = {tau0} ps, winner {winner:+d}")
    figures = read_figures(run_ngspice(tmp_path, SYNTHETIC, params), FIGURES)
    print(f"synthetic {name}: tau_ps = {figures['tau_ps']:.3f}, winner = {figures['winner']:+.0f}, cm_start_v = {figures['cm_start_v']:.4f}")

    # Check tau and the winner
    assert abs(figures["tau_ps"] - tau0) <= 0.01 * tau0
    assert figures["winner"] == winner

    # Check the common mode at the 5 mV crossing
    start = tau0 * 1e-12 * math.log(5e-3 / 1e-4)
    assert abs(figures["cm_start_v"] - (0.47 + 0.5 * math.exp(-start / 100e-12))) <= 1e-3


@pytest.mark.parametrize("name, params", INCOMPLETE, ids=[case[0] for case in INCOMPLETE])
def test_window_prints_nothing_without_a_decision(tmp_path, name, params):
    print(f"synthetic {name}: expecting no figures")
    text = run_ngspice(tmp_path, SYNTHETIC, params)
    assert read_figures(text, (), FIGURES) == {}
    assert "failed" in text


@pytest.mark.parametrize("text", [
    "tau_ps = 4.5e+01x\nwinner = 1\ncm_start_v = 0.47\n",
    "tau_ps = nan\nwinner = 1\ncm_start_v = 0.47\n",
    "tau_ps: 45\nwinner = 1\ncm_start_v = 0.47\n",
    "tau_ps =\nwinner = 1\ncm_start_v = 0.47\n",
    "tau_ps = 45 ps\nwinner = 1\ncm_start_v = 0.47\n",
    "tau_ps = 45\ntau_ps = 46\nwinner = 1\ncm_start_v = 0.47\n",
], ids=["trailing_junk", "nan", "colon", "empty", "unit", "twice"])
def test_parser_rejects_a_garbled_line(text):
    print(f"parser: garbled {text.splitlines()[0]!r}")
    with pytest.raises(SpiceError, match="garbled"):
        read_figures(text, FIGURES)


@pytest.mark.parametrize("text", ["", "winner = 1\ncm_start_v = 0.47\n", "tau_psx = 45\nwinner = 1\ncm_start_v = 0.47\n"],
                         ids=["empty_log", "no_tau", "other_name"])
def test_parser_rejects_a_missing_figure(text):
    print("parser: missing tau_ps")
    with pytest.raises(SpiceError, match="no tau_ps"):
        read_figures(text, FIGURES)


def test_parser_reads_ngspice_print_lines():
    figures = read_figures("tau_ps = 4.025345e+01\ncm_start_v = 4.767618e-01\nwinner = -1.00000e+00\n", FIGURES)
    assert figures == {"tau_ps": 40.25345, "cm_start_v": 0.4767618, "winner": -1.0}


def run_both_signs(tmp_path_factory, loads):
    """The bench on the latch netlist at tt with PREA - PREB = +0.1 mV and -0.1 mV."""
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    runs = {}
    for dvin in ("1e-4", "-1e-4"):
        print(f"regen bench: dvin = {dvin} V, loads {loads}")
        text = run_ngspice(tmp_path_factory.mktemp(f"regen_{dvin}"), BENCH, {"dvin": dvin, **loads}, NETLIST)
        runs[dvin] = read_figures(text, FIGURES)
        print(f"regen bench: dvin = {dvin} V gives {runs[dvin]}")
    return runs


@pytest.fixture(scope="module")
def reversed_runs(tmp_path_factory):
    return run_both_signs(tmp_path_factory, {})


@pytest.fixture(scope="module")
def one_sided_runs(tmp_path_factory):
    return run_both_signs(tmp_path_factory, {"cqa": "5f", "cqb": "1e-18"})


def test_reversed_input_gives_the_same_tau(reversed_runs):
    taus = [figures["tau_ps"] for figures in reversed_runs.values()]
    print(f"regen bench: tau {taus[0]:.2f} ps and {taus[1]:.2f} ps")
    assert abs(taus[0] - taus[1]) <= 0.02 * min(taus)


def test_reversed_input_gives_opposite_winners(reversed_runs):
    winners = [figures["winner"] for figures in reversed_runs.values()]
    print(f"regen bench: winners {winners[0]:+.0f} and {winners[1]:+.0f}")
    assert winners == [1, -1]


def test_reversed_input_gives_the_same_tau_with_the_counter_load_on_qa(one_sided_runs):
    taus = [figures["tau_ps"] for figures in one_sided_runs.values()]
    print(f"regen bench, QA loaded alone: tau {taus[0]:.2f} ps and {taus[1]:.2f} ps")
    assert abs(taus[0] - taus[1]) <= 0.02 * min(taus)
