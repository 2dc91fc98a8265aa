"""Hand model comparison tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from maglatchlib import hand_compare
from maglatchlib.fit import FitError
from maglatchlib.hand_compare import (Case, CompareError, Corner, CornerResult, PastThreshold, Row, bench_capacitors,
                                      compare_corner, read_start, table)
from maglatchlib.ngspice import SpiceError, read_figures, revision, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
LINEAR_LATCH = ROOT / "tests" / "cases" / "hand_model_linear_latch.sp"
REGEN = ROOT / "benches" / "regen.sp"


@pytest.mark.parametrize("ratio, node_a, node_b, expected", [
    (0.9, 50e-15, 50e-15, (50e-15 / 0.9 - 50e-15, 0.0)),
    (1.1, 50e-15, 50e-15, (0.0, 5e-15)),
    (1.1, 40e-15, 50e-15, (50e-15 / 1.1 - 40e-15, 0.0)),
    (1.1, 50e-15, 40e-15, (0.0, 15e-15)),
], ids=["below_one", "above_one", "b_larger", "a_larger"])
def test_bench_capacitors_give_the_ratio(ratio, node_a, node_b, expected):
    ca, cb = bench_capacitors(ratio, node_a, node_b)
    print(f"bench capacitors: ratio {ratio} from {node_a * 1e15:g} and {node_b * 1e15:g} fF: ca {ca * 1e15:.3f} fF, cb {cb * 1e15:.3f} fF")
    assert (ca, cb) == pytest.approx(expected, abs=1e-21)
    assert (node_b + cb) / (node_a + ca) == pytest.approx(ratio, rel=1e-12)
    assert min(ca, cb) == 0.0 and max(ca, cb) >= 0.0


@pytest.mark.parametrize("ratio, node_a, node_b, message", [
    (0.0, 50e-15, 50e-15, "ratio"),
    (-1.1, 50e-15, 50e-15, "ratio"),
    (math.nan, 50e-15, 50e-15, "ratio"),
    (1.1, 0.0, 50e-15, "node capacitances"),
    (1.1, 50e-15, -1e-15, "node capacitances"),
], ids=["zero_ratio", "negative_ratio", "nan_ratio", "zero_node", "negative_node"])
def test_bench_capacitors_refuse_bad_input(ratio, node_a, node_b, message):
    print(f"bench capacitors: expecting {message!r}")
    with pytest.raises(CompareError, match=message):
        bench_capacitors(ratio, node_a, node_b)


def _regeneration(start_difference=1e-3, rate=2.5e10):
    # Fall the common mode from 1.2 V to 0.6 V at 4 V/ns, crossing 0.8 V at 100 ps
    # dV grows as start_difference e^(rate t) from 100 ps on.
    time = np.arange(0.0, 600e-12, 0.5e-12)
    common = np.maximum(0.6, 1.2 - 4e9 * time)
    difference = start_difference * np.exp(rate * (time - 100e-12))
    difference = np.clip(difference, -1.2, 1.2)
    return time, common + difference / 2, common - difference / 2


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["a_wins", "b_wins"])
def test_read_start_on_a_known_waveform(sign):
    time, node_a, node_b = _regeneration(sign * 1e-3)
    start = read_start(time, node_a, node_b, 0.8, threshold=0.1)
    expected = math.log(100) / 2.5e10
    print(f"start: {start.time * 1e12:.2f} ps, dV(0) {start.difference * 1e3:+.4f} mV, t_r {start.regeneration_time * 1e12:.2f} ps, expected {expected * 1e12:.2f} ps")
    assert start.time == pytest.approx(100e-12, abs=1e-15)
    assert start.difference == pytest.approx(sign * 1e-3, rel=1e-6)
    assert start.node_a == pytest.approx(0.8 + sign * 0.5e-3, rel=1e-6)
    assert start.regeneration_time == pytest.approx(expected, rel=1e-3)


def test_read_start_refuses_a_difference_past_the_threshold():
    time, node_a, node_b = _regeneration(0.2)
    with pytest.raises(PastThreshold, match="at the start"):
        read_start(time, node_a, node_b, 0.8, threshold=0.1)


def test_read_start_refuses_a_common_mode_that_never_falls():
    time, node_a, node_b = _regeneration(1e-3)
    with pytest.raises(FitError, match="never falls"):
        read_start(time, node_a, node_b, 0.5, threshold=0.1)


def test_read_start_refuses_a_difference_that_never_grows():
    time, node_a, node_b = _regeneration(1e-3, rate=1e9)
    with pytest.raises(FitError, match="never rises"):
        read_start(time, node_a, node_b, 0.8, threshold=0.1)


def test_node_capacitance_bench_on_a_linear_latch(tmp_path):
    # Expect 30 fF and 0.8 mS on each node (the stand-in's title gives the sums)
    corner = Corner("tt", LINEAR_LATCH, tmp_path)
    node_a, node_b, gain_a, gain_b = corner.node_capacitance(0.0, 5e9)
    print(f"node capacitance: C_A {node_a * 1e15:.3f} fF, C_B {node_b * 1e15:.3f} fF, gain {gain_a * 1e3:.4f} and {gain_b * 1e3:.4f} mS")
    assert node_a == pytest.approx(30e-15, rel=1e-6)
    assert node_b == pytest.approx(30e-15, rel=1e-6)
    assert gain_a == pytest.approx(0.8e-3, rel=1e-6)
    assert gain_b == pytest.approx(0.8e-3, rel=1e-6)


def test_node_capacitance_bench_sees_a_bench_capacitor(tmp_path):
    corner = Corner("tt", LINEAR_LATCH, tmp_path)
    node_a, node_b, _, _ = corner.node_capacitance(0.0, 5e9, ca=0.0, cb=3e-15)
    print(f"node capacitance: 3 fF on B gives C_A {node_a * 1e15:.3f} fF, C_B {node_b * 1e15:.3f} fF")
    assert node_a == pytest.approx(30e-15, rel=1e-6)
    assert node_b == pytest.approx(33e-15, rel=1e-6)


def test_corner_refuses_an_unknown_name(tmp_path):
    with pytest.raises(CompareError, match="unknown"):
        Corner("unknown", NETLIST, tmp_path)


def test_command_refuses_a_missing_netlist(tmp_path, capsys):
    status = hand_compare.main([str(tmp_path / "missing.spice"), "--folder", str(tmp_path)])
    print(f"command: exit {status} for a missing netlist")
    assert status == 1
    assert "no netlist" in capsys.readouterr().err


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no latch netlist {NETLIST}; make test netlists it first")
    return compare_corner("tt", NETLIST, tmp_path_factory.mktemp("hand_model"), workers=2)


def test_fitted_rate_agrees_with_the_small_signal_rate(typical):
    # Hold G1 against a second simulation: the AC gain over the AC capacitance
    print(f"G1: fit {typical.rate * 1e-9:.3f} /ns, small-signal {typical.small_signal_rate * 1e-9:.3f} /ns, residual {typical.residual:.4f}")
    assert typical.rate == pytest.approx(typical.small_signal_rate, rel=0.05)
    assert typical.residual < 0.02


def test_fitted_rate_agrees_with_the_regeneration_bench(typical, tmp_path):
    # Hold 1/G1 against the regeneration bench's two-point tau
    text = run_deck(tmp_path, REGEN, netlist=NETLIST)
    tau = read_figures(text, ("tau_ps",))["tau_ps"] * 1e-12
    print(f"G1: 1/G1 {1e12 / typical.rate:.2f} ps, regeneration bench tau {tau * 1e12:.2f} ps")
    assert 1.0 / typical.rate == pytest.approx(tau, rel=0.05)


def test_model_follows_the_signs_of_the_stimuli(typical):
    rows = {row.case: row for row in typical.rows}
    precharge = rows[Case(dvin=1e-3)]
    current = rows[Case(di=1e-6)]
    heavier_b = rows[Case(ratio=1.1)]
    print(f"signs: dV(0) {precharge.start.difference * 1e3:+.3f} mV for +1 mV on PREA, "
          f"{current.start.difference * 1e3:+.3f} mV for 1 uA drawn from A, "
          f"{heavier_b.start.difference * 1e3:+.3f} mV for C_B/C_A = 1.1")
    assert precharge.start.difference > 0.0
    assert current.start.difference < 0.0
    assert heavier_b.start.difference < 0.0


@pytest.mark.parametrize("case", [Case(dvin=1e-3), Case(di=1e-6)], ids=["one_millivolt", "one_microampere"])
def test_model_time_within_the_aim_at_one_point(typical, case):
    row = next(row for row in typical.rows if row.case == case)
    print(f"t_r: {case.label}: {row.start.regeneration_time * 1e12:.1f} ps simulated, {row.model_time * 1e12:.1f} ps model, error {row.error * 100:+.1f} %")
    assert row.meets_aim


def test_revision_names_the_commit_and_refuses_a_folder_without_git(tmp_path):
    commit = revision()
    print(f"revision: {commit}")
    assert re.fullmatch(r"[0-9a-f]{7,}( with uncommitted changes)?", commit)
    with pytest.raises(SpiceError, match="git rev-parse failed"):
        revision(tmp_path)


def test_table_escapes_the_bars_of_a_listed_miss():
    print("hand compare: a miss that names |dV| is written with escaped bars")
    reason = "|dV| is 0.12 V at the start, not below the threshold 0.1 V"
    row = Row("ss_cold", Case(ratio=0.9), reason=reason)
    result = CornerResult("ss_cold", 0.52, 0.56, 2e10, 0.001, 53e-15, 53e-15, 2e10, [row])
    text = table([result], "command", "abc1234")
    assert "no, a listed miss: \\|dV\\| is 0.12 V" in text
    assert " |dV| " not in text
