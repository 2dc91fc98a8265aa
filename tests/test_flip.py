"""Flip-probability bench tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from maglatchlib import flip
from maglatchlib.flip import (Corner, FlipError, Form, Sizing, count_ones, cycles_include, main_levels, pilot_levels,
                              pilot_sigma, read_decisions)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "latch.spice"
KT = flip.BOLTZMANN * 300.15

# Take the figures of the extracted latch at tt as a typical sizing
TYPICAL = Sizing(tau=40.11e-12, current_density=3.215e-12, voltage_density=10.70e-9, precharge_capacitance=19.21e-15,
                 switch_conductance=273.3e-6, metastable_capacitance=21.85e-15, temp=27)


def test_sources_follow_the_sizing_rule():
    print("flip: NT is tau / 5, a rail source carries sqrt(S / 2NT) and a node source twice the density between the nodes")
    assert TYPICAL.nt == pytest.approx(8.022e-12)
    assert TYPICAL.voltage_noise == pytest.approx(math.sqrt(10.70e-9 ** 2 / (2 * 8.022e-12)))
    assert TYPICAL.voltage_noise == pytest.approx(2.671e-3, rel=1e-3)
    assert TYPICAL.current_noise == pytest.approx(math.sqrt(3.215e-12 ** 2 / 8.022e-12))
    assert TYPICAL.current_noise == pytest.approx(1.135e-6, rel=1e-3)


def test_hand_noise_of_the_typical_sizing():
    print("flip: the hand figures of the typical sizing, worked out apart from the code")

    # Work each part out from the formulas of doc/flip.rst
    precharge = math.sqrt((10.70e-9) ** 2 * 273.3e-6 / (4 * 19.21e-15))
    regeneration = math.sqrt((3.215e-12) ** 2 * 40.11e-12 / 4) / 21.85e-15
    assert precharge == pytest.approx(0.638e-3, rel=2e-3)
    assert regeneration == pytest.approx(0.4653e-3, rel=2e-3)
    assert TYPICAL.precharge_noise == pytest.approx(precharge)
    assert TYPICAL.regeneration_noise == pytest.approx(regeneration)
    assert TYPICAL.hand_noise == pytest.approx(math.hypot(precharge, regeneration))
    assert TYPICAL.ktc_noise == pytest.approx(math.sqrt(KT / 19.21e-15))


def test_hand_noise_follows_each_input():
    print("flip: doubling a density doubles its part, a longer tau adds regeneration noise and more capacitance less")
    doubled = Sizing(**(TYPICAL.__dict__ | {"voltage_density": 2 * TYPICAL.voltage_density}))
    assert doubled.precharge_noise == pytest.approx(2 * TYPICAL.precharge_noise)
    slower = Sizing(**(TYPICAL.__dict__ | {"tau": 4 * TYPICAL.tau}))
    assert slower.regeneration_noise == pytest.approx(2 * TYPICAL.regeneration_noise)
    heavier = Sizing(**(TYPICAL.__dict__ | {"metastable_capacitance": 2 * TYPICAL.metastable_capacitance}))
    assert heavier.regeneration_noise == pytest.approx(TYPICAL.regeneration_noise / 2)


def test_pilot_levels_lie_at_one_and_a_half_hand_sigmas():
    print("flip: the pilot's two levels lie at -1.5 and +1.5 hand sigmas")
    levels = pilot_levels(TYPICAL)
    assert levels == pytest.approx([-1.5 * TYPICAL.hand_noise, 1.5 * TYPICAL.hand_noise])
    assert levels[0] == pytest.approx(-1.5 * math.hypot(0.638e-3, 0.4653e-3), rel=2e-3)


def test_main_levels_lie_at_1_57_pilot_sigmas():
    print("flip: the main levels lie at +-1.57 times the pilot's sigma, with none at zero")
    assert main_levels(2e-3) == pytest.approx([-3.14e-3, 3.14e-3])


def test_pilot_sigma_of_known_counts():
    # Work sigma out by hand from the probits of 8.5 / 51 and 42.5 / 51
    # Both are +-0.9674, so 3 mV between the levels give 3 / 1.9348 mV.
    print("flip: 8 and 42 ones of 50 at -1.5 and +1.5 mV give sigma 1.5505 mV")
    assert pilot_sigma([-1.5e-3, 1.5e-3], [8, 42], [50, 50]) == pytest.approx(1.5505e-3, rel=1e-4)


def test_pilot_sigma_takes_counts_of_none_and_all():
    print("flip: none and all ones still give a finite sigma, by the half counts")
    sigma = pilot_sigma([-1e-3, 1e-3], [0, 50], [50, 50])
    assert math.isfinite(sigma) and 0 < sigma < 1e-3


@pytest.mark.parametrize("ones", [[25, 25], [30, 20]], ids=["flat", "falling"])
def test_pilot_sigma_refuses_a_curve_that_does_not_rise(ones):
    print(f"flip: pilot counts {ones} give no sigma")
    with pytest.raises(FlipError, match="fall or stay flat"):
        pilot_sigma([-1e-3, 1e-3], ones, [50, 50])


@pytest.mark.parametrize("levels, ones, cycles", [([1e-3, -1e-3], [8, 42], [50, 50]), ([-1e-3, 1e-3], [8, 51], [50, 50]),
                                                  ([-1e-3, 1e-3], [-1, 42], [50, 50]), ([-1e-3], [8], [50])],
                         ids=["levels_reversed", "more_ones_than_cycles", "negative_count", "one_level"])
def test_pilot_sigma_refuses_garbled_counts(levels, ones, cycles):
    print(f"flip: pilot {levels}, {ones}, {cycles} cannot be read")
    with pytest.raises(FlipError):
        pilot_sigma(levels, ones, cycles)


def test_cycles_include_sets_each_level_on_both_rails():
    print("flip: each level moves PREA up and PREB down by half of it, and counts its cycles")
    text = cycles_include([(-2e-3, 40), (1e-3, 60)], TYPICAL, 1.2)
    assert "alter vlevel_a dc = 1.199" in text and "alter vlevel_b dc = 1.201" in text
    assert "alter vlevel_a dc = 1.2005" in text and "alter vlevel_b dc = 1.1995" in text
    assert text.count("\ntran ") == 100
    assert text.count("echo flip_decision 0 ") == 40 and text.count("echo flip_decision 1 ") == 60


def test_cycles_include_stops_each_decision_once_decided():
    print("flip: the early mode stops at V(decision) of +-0.5 and clears the stops before each decision")
    text = cycles_include([(0.0, 4)], TYPICAL, 1.2)
    lines = text.splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 4
    for tran in trans:
        assert lines[tran - 4:tran] == ["delete all", f"save {flip.SAVED}", "stop when v(decision) > 0.5",
                                        "stop when v(decision) < -0.5"]
    assert f"save {flip.SAVED}" in (flip.BENCHES / "flip.sp").read_text()
    print("flip: the strobe mode runs every decision to the end and reads QA and QB at the strobe")
    strobe = cycles_include([(0.0, 4)], TYPICAL, 1.2, mode="strobe")
    assert "stop when" not in strobe and "echo flip_strobe 0 " in strobe and "qa_strobe find v(qa)" in strobe
    with pytest.raises(FlipError, match="neither"):
        cycles_include([(0.0, 4)], TYPICAL, 1.2, mode="late")


def test_each_decision_draws_with_its_own_seed():
    print("flip: decision n of part seed 2 restarts the generator with 200000 + n, each seed written out")
    text = cycles_include([(0.0, 3), (1e-3, 2)], TYPICAL, 1.2, seed=2)
    seeds = [line for line in text.splitlines() if line.startswith("setseed")]
    assert seeds == [f"setseed {200000 + number}" for number in range(5)]
    print("flip: a long form's part seed 1003 gives 100300000 in full")
    assert "setseed 100300007\n" in cycles_include([(0.0, 1)], TYPICAL, 1.2, seed=1003, first_decision=7)
    assert "seed" not in cycles_include([(0.0, 1)], TYPICAL, 1.2)


@pytest.mark.parametrize("runs, first", [([(0.0, 1)], flip.SEED_STRIDE), ([(0.0, flip.SEED_STRIDE)], 1),
                                         ([(0.0, 1)], -1)], ids=["first_past_the_stride", "decisions_past_it", "negative"])
def test_each_seed_keeps_within_its_stride(runs, first):
    print(f"flip: {sum(cycles for _, cycles in runs)} decisions from number {first} leave the part's seeds")
    with pytest.raises(FlipError):
        cycles_include(runs, TYPICAL, 1.2, seed=1, first_decision=first)


def decision_lines(outcomes, start=0.0):
    return "\n".join(f"flip_decision {index} {verdict} {start} 1e-4 400" for index, verdict in outcomes)


def strobe_lines(outcomes, start=0.0):
    return "\n".join(f"flip_strobe {index} {qa} {qb} {high} {low} {start} 1e-4 900"
                     for index, qa, qb, high, low in outcomes)


def test_read_decisions_counts_ones_at_each_level():
    print("flip: V(decision) past +0.5 is a one, past -0.5 a zero")
    runs = [(-1e-3, 2), (1e-3, 3)]
    text = "verdict = 0.6\n" + decision_lines([(0, -0.51), (0, 0.5001), (1, 0.52), (1, 0.9), (1, -0.7)])
    decisions = read_decisions(text, runs, 1.2)
    assert count_ones(decisions, runs) == [1, 2]
    assert [decision.level for decision in decisions] == [-1e-3, -1e-3, 1e-3, 1e-3, 1e-3]
    assert sum(decision.points for decision in decisions) == 2000


@pytest.mark.parametrize("verdict", [0.4999, -0.4999, 0.0])
def test_read_decisions_refuses_an_undecided_end(verdict):
    print(f"flip: a transient that ends at V(decision) {verdict} is undecided and fails")
    with pytest.raises(FlipError, match="undecided"):
        read_decisions(decision_lines([(0, verdict)]), [(0.0, 1)], 1.2)


def test_read_decisions_counts_the_strobe_mode():
    print("flip: in the strobe mode QA high and QB low is a one, and one crossing of +-0.5 is read")
    runs = [(0.0, 2)]
    text = strobe_lines([(0, 1.2, 0.0, 0.98, -0.01), (0, 0.0, 1.2, 0.02, -0.97)])
    assert count_ones(read_decisions(text, runs, 1.2, mode="strobe"), runs) == [1]


@pytest.mark.parametrize("qa, qb", [(1.2, 1.2), (0.0, 0.0), (0.6, 0.0), (1.2, 0.55)])
def test_read_decisions_refuses_an_undecided_strobe(qa, qb):
    print(f"flip: QA {qa} V with QB {qb} V at the strobe is undecided and fails")
    with pytest.raises(FlipError, match="undecided"):
        read_decisions(strobe_lines([(0, qa, qb, 0.9, -0.1)]), [(0.0, 1)], 1.2, mode="strobe")


@pytest.mark.parametrize("high, low", [(0.6, -0.6), (0.49, -0.49)], ids=["both_ways", "neither_way"])
def test_read_decisions_refuses_a_strobe_decision_an_early_stop_cannot_read(high, low):
    print(f"flip: V(decision) reaching {high} and {low} cannot be read by an early stop")
    with pytest.raises(FlipError, match="cannot read"):
        read_decisions(strobe_lines([(0, 1.2, 0.0, high, low)]), [(0.0, 1)], 1.2, mode="strobe")


@pytest.mark.parametrize("start", [1.1e-9, -1.1e-9])
def test_read_decisions_refuses_rails_that_start_off_their_level(start):
    print(f"flip: rails that start {start * 1e9:+.1f} nV off their set difference carried noise over, and fail")
    with pytest.raises(FlipError, match="carried over"):
        read_decisions(decision_lines([(0, 0.6)], start=start), [(0.0, 1)], 1.2)
    assert len(read_decisions(decision_lines([(0, 0.6)], start=start * 0.9 / 1.1), [(0.0, 1)], 1.2)) == 1


@pytest.mark.parametrize("line", ["flip_decision 0 0.6 0.0 1e-4", "flip_decision 0 high 0.0 1e-4 400",
                                  "flip_decision 2 0.6 0.0 1e-4 400", "flip_decision 0 nan 0.0 1e-4 400",
                                  "flip_decision 0 0.6 0.0 1e-4 400 7"])
def test_read_decisions_refuses_a_garbled_line(line):
    print(f"flip: {line!r} is garbled")
    with pytest.raises(FlipError, match="garbled"):
        read_decisions(line, [(0.0, 1), (1e-3, 1)], 1.2)


def test_read_decisions_refuses_a_garbled_strobe_line():
    print("flip: a strobe line without its extremes is garbled")
    with pytest.raises(FlipError, match="garbled"):
        read_decisions("flip_strobe 0 1.2 0.0 0.0 1e-4 900", [(0.0, 1)], 1.2, mode="strobe")


def test_read_decisions_refuses_a_missing_decision():
    print("flip: fewer decisions than cycles fail")
    with pytest.raises(FlipError, match="1 decisions read, not 2"):
        read_decisions(decision_lines([(0, 0.6)]), [(0.0, 2)], 1.2)


def test_signoff_corner_needs_the_environment(monkeypatch):
    print("flip: without signoff's environment and without --netlist the bench fails")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(FlipError, match="is not set"):
        flip.signoff_corner()
    assert flip.main([]) == 1


def run_noise_deck(folder, source, analysis="tran 8p 400n 0 8p", measure="meas tran rms_out rms v(out) from=5n to=400n"):
    """Run a noise source behind an RC of 25 NT and return what ngspice printed."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / "noise.sp"
    deck.write_text("\n".join([
        "* Noise source rule", f"Vnoise source 0 dc 0 {source}", "R1 source out 1k", "C1 out 0 200f",
        ".option seed=1", ".control", analysis, measure, ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout


def rms_out(text):
    line = next(line for line in text.splitlines() if line.strip().startswith("rms_out"))
    return float(line.split("=")[1].split()[0])


@pytest.mark.parametrize("kind", ["trnoise", "trrandom"])
def test_noise_source_sized_by_the_rule_gives_its_variance(tmp_path, kind):
    print(f"flip: a {kind} source of sqrt(S / 2NT) behind an RC of 25 NT gives S / 4RC within 10 %")
    density, nt = 1e-16, 8e-12
    amplitude = math.sqrt(density / (2 * nt))
    source = f"trnoise({amplitude:.6g} {nt:.6g} 0 0)" if kind == "trnoise" else f"trrandom(2 {nt:.6g} 0 {amplitude:.6g})"
    measured = rms_out(run_noise_deck(tmp_path, source))
    expected = math.sqrt(density / (4 * 1e3 * 200e-15))
    print(f"  rms {measured * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert measured == pytest.approx(expected, rel=0.10)


def first_values(folder, source):
    text = run_noise_deck(folder, source, "tran 8p 80p 0 8p", "print v(out)")
    return [line.split()[2] for line in text.splitlines() if line[:1].isdigit()][:10]


def test_trrandom_repeats_with_its_seed(tmp_path):
    print("flip: two runs of a trrandom source with one seed draw the same values")
    assert first_values(tmp_path, "trrandom(2 8p 0 1)") == first_values(tmp_path, "trrandom(2 8p 0 1)")


@pytest.mark.xfail(strict=True, reason="ngspice-45 draws trnoise anew in every run, whatever the seed, "
                                       "so the flip bench uses trrandom")
def test_trnoise_repeats_with_its_seed(tmp_path):
    print("flip: two runs of a trnoise source with one seed draw the same values")
    assert first_values(tmp_path, "trnoise(1 8p 0 0)") == first_values(tmp_path, "trnoise(1 8p 0 0)")


def test_short_run_on_the_schematic(tmp_path):
    print("flip: a pilot and main pair of twelve decisions each and ten at zero on the schematic latch at tt")
    if not SCHEMATIC.is_file():
        pytest.fail(f"no {SCHEMATIC.relative_to(ROOT)}; make netlists first")
    corner = Corner("tt", 27, 1.2, process="tt")
    before = flip.children_seconds()
    figures = flip.flip_corner(corner, SCHEMATIC, tmp_path, Form(12, 12, 0), zero_cycles=10, report=print, workers=2)
    total = flip.children_seconds() - before
    for name in ("noise_mv", "noise_se_mv", "pilot_noise_mv", "fit_offset_mv", "p_zero_pct", "p_zero_se_pct", "ones",
                 "p_zero_fit_pct", "p_zero_fit_se_pct", "p_zero_gap_se", "hand_noise_mv", "ktc_mv",
                 "current_density_pa", "voltage_density_nv", "timepoints_per_decision", "cpu_per_decision_s"):
        assert name in figures and math.isfinite(figures[name]), name
    assert figures["decisions"] == 58
    assert figures["noise_se_pct"] == pytest.approx(100 * figures["noise_se_mv"] / figures["noise_mv"])

    # Hold the decisions' CPU time within the whole run's
    # The four sizing runs take less than the 58 decisions, so the decisions hold more than half.
    decisions_cpu = figures["cpu_per_decision_s"] * figures["decisions"]
    print(f"  decisions {decisions_cpu:.2f} CPU s of {total:.2f} s in all")
    assert 0.5 * total < decisions_cpu <= total
    assert 0 <= figures["ones"] <= 10
    gap = (figures["p_zero_pct"] - figures["p_zero_fit_pct"]) / math.hypot(figures["p_zero_se_pct"],
                                                                           figures["p_zero_fit_se_pct"])
    assert figures["p_zero_gap_se"] == pytest.approx(gap)
    counts = (tmp_path / "counts.txt").read_text().splitlines()
    assert counts[0] == "# level_mv ones cycles" and len(counts) == 6
    assert [line.split()[2] for line in counts[1:]] == ["12", "12", "12", "12", "10"]


def run_decisions(folder, include, deck=flip.BENCHES / "flip.sp"):
    """Run flip.sp on the schematic at tt with the given control lines, at the typical sizing's sources."""
    if not SCHEMATIC.is_file():
        pytest.fail(f"no {SCHEMATIC.relative_to(ROOT)}; make netlists first")
    folder.mkdir(parents=True)
    (folder / "flip_cycles.inc").write_text(include)
    params = flip.source_params(TYPICAL) | {"lead": f"{flip.LEAD:.6g}", "edge": f"{flip.EDGE:.6g}"}
    return Corner("tt", 27, 1.2, process="tt").run(folder, deck, SCHEMATIC, params)


def release_differences(text):
    return [float(line.split()[4]) for line in text.splitlines() if line.startswith("flip_decision")]


def test_release_does_not_depend_on_the_decision_before(tmp_path):
    print("flip: a decision after another releases with the difference it has when run alone, to 1 uV")
    after = run_decisions(tmp_path / "after", cycles_include([(1e-3, 2)], TYPICAL, 1.2, seed=5))
    alone = run_decisions(tmp_path / "alone", cycles_include([(1e-3, 1)], TYPICAL, 1.2, seed=5, first_decision=1))
    first, second = release_differences(after)
    only, = release_differences(alone)
    print(f"  release differences {first * 1e3:.4f} and {second * 1e3:.4f} mV, alone {only * 1e3:.4f} mV")
    assert abs(second - only) < 1e-6
    assert abs(first - only) > 1e-5
    assert len(read_decisions(after, [(1e-3, 2)], 1.2)) == 2


def test_planted_carry_over_is_caught(tmp_path):
    print("flip: with the rails' gate at time zero removed, the carried noise fails the start check")
    benches = tmp_path / "benches"
    shutil.copytree(flip.BENCHES, benches)
    patch = ROOT / "tests" / "cases" / "flip_rail_carry.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    after = run_decisions(tmp_path / "after", cycles_include([(1e-3, 2)], TYPICAL, 1.2, seed=5), benches / "flip.sp")
    alone = run_decisions(tmp_path / "alone", cycles_include([(1e-3, 1)], TYPICAL, 1.2, seed=5, first_decision=1),
                          benches / "flip.sp")
    print(f"  release difference {release_differences(after)[1] * 1e3:.4f} mV after, "
          f"{release_differences(alone)[0] * 1e3:.4f} mV alone")
    assert abs(release_differences(after)[1] - release_differences(alone)[0]) > 1e-6
    with pytest.raises(FlipError, match="carried over"):
        read_decisions(after, [(1e-3, 2)], 1.2)


def test_early_stop_agrees_with_the_strobe_on_the_schematic(tmp_path):
    print("flip: nine early-stopped decisions at tt give the verdicts of the same decisions run to the strobe")
    if not SCHEMATIC.is_file():
        pytest.fail(f"no {SCHEMATIC.relative_to(ROOT)}; make netlists first")
    figures = flip.strobe_check(Corner("tt", 27, 1.2, process="tt"), SCHEMATIC, tmp_path, 9, report=print)
    assert figures["check_decisions"] == 9 and figures["check_differing"] == 0
    assert figures["release_gap_uv"] < 1
    assert figures["early_timepoints_per_decision"] < figures["strobe_timepoints_per_decision"]


def test_check_needs_three_decisions():
    print("flip: a strobe check of two decisions is refused")
    assert flip.main(["--netlist", str(SCHEMATIC), "--corner", "tt", "--check", "2"]) == 1


def test_current_axis_sets_the_sensor_source():
    print("flip: on the current axis each level sets Vsensor and leaves the rails alone")
    text = cycles_include([(-1e-6, 4), (2e-6, 4)], TYPICAL, 1.2, source="current")
    assert "alter vsensor dc = -1e-06" in text and "alter vsensor dc = 2e-06" in text
    assert "alter vlevel" not in text


def test_current_factor_is_tau_over_twice_the_capacitance():
    print("flip: 1 uA switched on at release is worth tau / 2C of precharge difference")
    assert TYPICAL.current_factor == pytest.approx(40.11e-12 / (2 * 21.85e-15))
    assert TYPICAL.current_factor * 1e-6 == pytest.approx(0.918e-3, rel=1e-3)


def test_growth_weight_scales_the_regeneration_part():
    print("flip: a growth weight of tau / 2 gives the plain tau formula, four times that doubles the part")
    plain = Sizing(**(TYPICAL.__dict__ | {"growth_weight": TYPICAL.tau / 2}))
    assert plain.regeneration_noise == pytest.approx(TYPICAL.regeneration_noise_from_tau)
    slow = Sizing(**(TYPICAL.__dict__ | {"growth_weight": 2 * TYPICAL.tau}))
    assert slow.regeneration_noise == pytest.approx(2 * TYPICAL.regeneration_noise_from_tau)
    assert slow.hand_noise_from_tau == pytest.approx(TYPICAL.hand_noise)


def test_split_runs_deals_decisions_evenly():
    print("flip: 1280 decisions in two parts are 640 each, and every run keeps its cycles")
    runs = [(index * 1e-3, 40) for index in range(7)] + [(0.0, 1000)]
    parts = flip.split_runs(runs, 2)
    assert [sum(cycles for _, _, cycles in part) for part in parts] == [640, 640]
    totals = {}
    for part in parts:
        for index, _, cycles in part:
            totals[index] = totals.get(index, 0) + cycles
    assert totals == {index: cycles for index, (_, cycles) in enumerate(runs)}
    assert [sum(cycles for _, _, cycles in part) for part in flip.split_runs([(0.0, 5)], 3)] == [2, 2, 1]


def test_split_runs_refuses_more_parts_than_decisions():
    print("flip: three parts of two decisions cannot be dealt")
    with pytest.raises(FlipError, match="3 parts for 2 decisions"):
        flip.split_runs([(0.0, 2)], 3)


def test_kit_switch_noise_at_zero_drain_voltage(tmp_path):
    print("flip: the kit's PMOS switch at Vds = 0 makes more channel noise than 4kT gds, which the kT/C check meets")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    from maglatchlib.ngspice import read_figures, run_deck
    deck = tmp_path / "switch.sp"
    deck.write_text("\n".join([
        "* Precharge switch channel noise",
        "Vsupply VDD 0 1.2",
        "XM1 d 0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1",
        "Rload d VDD 1e9 noisy=0",
        "Idrive VDD d dc 0 ac 1",
        ".control",
        "op",
        "let thermal_density = sqrt(4 * 1.380649e-23 * 300.15 * @n.xm1.nsg13_lv_pmos[gds])",
        "print thermal_density",
        "noise v(d) idrive lin 1 1e8 1e8",
        "let model_density = inoise_spectrum",
        "print model_density",
        ".endc", ""]))
    figures = read_figures(run_deck(tmp_path / "run", deck), ["thermal_density", "model_density"])
    ratio = (figures["model_density"] / figures["thermal_density"]) ** 2
    print(f"  density ratio {ratio:.3f}")
    assert 1.5 < ratio < 2.3
