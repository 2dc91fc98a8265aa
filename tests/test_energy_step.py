"""Energy step check tests"""

import time
from pathlib import Path

import pytest

from maglatchlib import energy_step
from maglatchlib.energy_step import Corner, ci_step, read_run, table, timed_energy, worst
from maglatchlib.ngspice import read_figures, run_deck
from spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
NETWORK = ROOT / "tests" / "cases" / "energy_network.sp"
NETLIST = ROOT / "build" / "netlist" / "latch.spice"

RUN = "No. of Data Rows : 47833\nenergy_vdd_fj = 5.530872e+01\nenergy_fj = 1.094364e+02\n"


def test_worst_picks_the_largest_difference_in_both_orders():
    corners = [Corner("tt", 100.3, 100.0, 20.0, 250.0), Corner("ff_hot", 99.6, 100.0, 21.0, 260.0),
               Corner("ss_cold", 100.1, 100.0, 22.0, 270.0)]
    for order in (corners, corners[::-1]):
        furthest = worst(order)
        print(f"energy step: corners {[corner.name for corner in order]} give {furthest.name}, {furthest.difference:+.4%}")
        assert furthest.name == "ff_hot"
        assert furthest.difference == pytest.approx(-0.004)


def test_difference_is_the_ci_figure_over_the_fine_one():
    print("energy step: 100.4 fJ at the CI step against 100 fJ at 2 ps reads +0.4 %, and 99.6 fJ reads -0.4 %")
    assert Corner("tt", 100.4, 100.0, 1.0, 1.0).difference == pytest.approx(0.004)
    assert Corner("tt", 99.6, 100.0, 1.0, 1.0).difference == pytest.approx(-0.004)


def test_worst_refuses_no_corners():
    with pytest.raises(SpiceError, match="no corners"):
        worst([])


@pytest.mark.parametrize("ci_fj, status", [(100.501, 1), (99.499, 1), (100.499, 0), (99.501, 0)],
                         ids=["past_above", "past_below", "under_above", "under_below"])
def test_a_difference_just_past_the_limit_fails(monkeypatch, capsys, tmp_path, ci_fj, status):
    netlist = tmp_path / "latch.spice"
    netlist.write_text("* made-up netlist\n")
    corners = [Corner("tt", 100.0, 100.0, 20.0, 250.0), Corner("ff_hot", ci_fj, 100.0, 20.0, 250.0)]
    monkeypatch.setattr(energy_step, "compare", lambda *args, **kwargs: corners)
    assert energy_step.main([str(netlist)]) == status
    out = capsys.readouterr().out
    print(out)
    assert "largest difference" in out and "at ff_hot" in out


def test_a_run_that_fails_fails_the_check(monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "latch.spice"
    netlist.write_text("* made-up netlist\n")

    def fail(*args, **kwargs):
        raise SpiceError("no energy_fj in the output")

    monkeypatch.setattr(energy_step, "compare", fail)
    assert energy_step.main([str(netlist)]) == 1
    print(capsys.readouterr().err)


def test_a_missing_netlist_fails(tmp_path):
    assert energy_step.main([str(tmp_path / "missing.spice")]) == 1


def test_read_run_reads_the_figure():
    assert read_run(RUN, "21p") == 109.4364


@pytest.mark.parametrize("old, new, message", [
    ("energy_fj = 1.094364e+02\n", "", "no energy_fj"),
    ("1.094364e+02", "1.094364e+02x", "garbled"),
    ("1.094364e+02", "nan", "garbled"),
    ("energy_fj = 1.094364e+02\n", "energy_fj = 1.094364e+02\nenergy_fj = 1.094364e+02\n", "garbled"),
    ("1.094364e+02", "-1.094364e+02", "not above zero"),
    ("No. of Data Rows : 47833\n", "", "0 point counts"),
    ("47833", "47000", "fewer than 47619"),
], ids=["missing", "trailing_junk", "nan", "twice", "negative", "no_point_count", "too_few_points"])
def test_read_run_rejects_a_bad_run(old, new, message):
    print(f"energy step: {old!r} as {new!r}")
    with pytest.raises(SpiceError, match=message):
        read_run(RUN.replace(old, new), "21p")


def test_ci_step_is_read_from_the_deck(tmp_path):
    assert ci_step() == ci_step(energy_step.DECK)
    deck = tmp_path / "deck.sp"
    for text, message in (("* none\n", "0 times"), (".param max_step=21p\n.param max_step=2p\n", "2 times"),
                          (".param max_step=21ps\n", "garbled")):
        deck.write_text(text)
        with pytest.raises(SpiceError, match=message):
            ci_step(deck)


def test_table_has_a_line_for_each_corner():
    lines = table([Corner("tt", 100.3, 100.0, 20.0, 250.0), Corner("ff_hot", 99.6, 100.0, 21.0, 260.0)], "21p", "2p")
    print("\n".join(lines))
    assert len(lines) == 3
    assert lines[2].split()[:4] == ["ff_hot", "99.6000", "100.0000", "-0.400%"]


@pytest.fixture(scope="module")
def network_runs(tmp_path_factory):
    """The bench on the known network at the CI step and at 2 ps, with wall and CPU seconds."""
    folder = tmp_path_factory.mktemp("energy_step")
    runs = {}
    for step in (ci_step(), energy_step.FINE_STEP):
        start = time.monotonic()
        energy, seconds = timed_energy(folder / step, NETWORK, "tt", step)
        runs[step] = (energy, seconds, time.monotonic() - start)
        print(f"known network at {step}: {energy:.4f} fJ, {seconds:.2f} s CPU, {runs[step][2]:.2f} s wall")
    return runs


def test_network_reads_the_same_at_both_steps(network_runs):
    # Expect the hand value of tests/test_energy.py's first network at both steps
    # 1.2^2 V^2 (1/2 + 1/4 + 1/12) / Mohm * 62.5 ns + 10 fF * 1.2^2 V^2 = 89.4 fJ.
    hand = 1.2**2 * (1 / 2e6 + 1 / 4e6 + 1 / 12e6) * 62.5e-9 * 1e15 + 10e-15 * 1.2**2 * 1e15
    for step, (energy, _, _) in network_runs.items():
        print(f"known network at {step}: {energy:.4f} fJ against {hand:.4f} fJ by hand")
        assert energy == pytest.approx(hand, rel=0.01)
    ci, fine = (network_runs[step][0] for step in (ci_step(), energy_step.FINE_STEP))
    assert abs(ci / fine - 1) < energy_step.LIMIT


def test_cpu_seconds_follow_the_wall_clock(network_runs):
    # Hold CPU to wall time on the one-thread 2 ps run, which a count taken twice or not at all would leave
    energy, seconds, wall = network_runs[energy_step.FINE_STEP]
    print(f"known network at 2 ps: {seconds:.2f} s CPU, {wall:.2f} s wall")
    assert 0.5 * wall <= seconds <= 1.1 * wall


def test_a_run_at_a_larger_step_than_named_fails(tmp_path):
    # Read a CI-step run of the known network as a 2 ps one
    # It has a fraction of the points that 2 ps needs, which the point count catches.
    text = run_deck(tmp_path, energy_step.DECK, netlist=NETWORK, params={"max_step": ci_step()})
    print(f"known network at {ci_step()}: {read_run(text, ci_step()):.4f} fJ")
    with pytest.raises(SpiceError, match="fewer than"):
        read_run(text, energy_step.FINE_STEP)


def least_step(folder, deck, step):
    """The least step in fs that the deck takes on the known network, less the last one before the stop."""
    text = deck.read_text()
    probe = folder / "least_step.sp"
    probe.write_text(text.replace("tran 10p $&stop 0 $&max_step\n", "tran 10p $&stop 0 $&max_step\n"
                                  "let points = length(time)\n"
                                  "let steps = time[1, points - 2] - time[0, points - 3]\n"
                                  "let least_step_fs = vecmin(steps) * 1e15\n"
                                  "print least_step_fs\n", 1))
    assert probe.read_text() != text, "the bench no longer holds its tran line"
    return read_figures(run_deck(folder, probe, netlist=NETWORK, params={"max_step": step}), ("least_step_fs",))["least_step_fs"]


@pytest.mark.parametrize("gap, stops", [("1e-18", True), ("1e-15", False)], ids=["1as", "1fs"])
def test_latch_stops_on_an_attosecond_step_before_a_clock_corner(tmp_path, gap, stops):
    # Plant a breakpoint just before the clock's first corner, which ngspice steps to
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    text = energy_step.DECK.read_text()
    deck = tmp_path / "energy_corner.sp"
    deck.write_text(text[:text.index(".control")] + f"Vcorner corner 0 PWL(0 0 {{lead - edge / 2 - {gap}}} 0 1u 0)\n"
                    ".control\ntran 10p 3n 0 2p\n.endc\n")
    print(f"latch netlist at tt: a step of {gap} s before the clock's first corner")
    if stops:
        with pytest.raises(SpiceError, match="Timestep too small"):
            run_deck(tmp_path, deck, netlist=NETLIST)
    else:
        run_deck(tmp_path, deck, netlist=NETLIST)


@pytest.mark.parametrize("step", ["2p", "10p", "21p"])
def test_no_step_of_attoseconds_before_a_clock_corner(tmp_path, step):
    # Hold every step above 1 fs, at which the latch converges
    least = least_step(tmp_path, energy_step.DECK, step)
    print(f"known network at {step}: least step {least:.3g} fs")
    assert least > 1


def test_without_the_breakpoints_a_2ps_run_takes_attosecond_steps(tmp_path):
    deck = tmp_path / "energy_without_breakpoints.sp"
    lines = energy_step.DECK.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("Vbreaks ")]
    assert len(kept) == len(lines) - 1, "the bench no longer holds its Vbreaks line"
    deck.write_text("".join(kept))
    least = least_step(tmp_path, deck, "2p")
    print(f"known network at 2p without Vbreaks: least step {least:.3g} fs")
    assert least < 0.01
