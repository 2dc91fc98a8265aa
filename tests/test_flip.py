"""Flip-probability bench tests"""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from maglatchlib import flip
from maglatchlib.flip import Corner, FlipError, Sizing, cycles_include, levels_across, read_decisions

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


def test_levels_lie_evenly_across_three_hand_sigmas():
    print("flip: seven levels from -3 to +3 hand sigmas, the middle one at zero")
    levels = levels_across(TYPICAL)
    assert len(levels) == 7
    assert levels[0] == pytest.approx(-3 * TYPICAL.hand_noise)
    assert levels[-1] == pytest.approx(3 * TYPICAL.hand_noise)
    assert levels[3] == pytest.approx(0, abs=1e-15)
    assert levels == sorted(levels)


def test_levels_refuse_fewer_than_three():
    print("flip: two levels cannot carry a fit")
    with pytest.raises(FlipError, match="at least three"):
        levels_across(TYPICAL, count=2)


def test_cycles_include_sets_each_level_on_both_rails():
    print("flip: each level moves PREA up and PREB down by half of it, and counts its cycles")
    text = cycles_include([(-2e-3, 40), (1e-3, 60)], TYPICAL, 1.2)
    assert "alter vlevel_a dc = 1.199" in text and "alter vlevel_b dc = 1.201" in text
    assert "alter vlevel_a dc = 1.2005" in text and "alter vlevel_b dc = 1.1995" in text
    assert "while cycle < 40" in text and "while cycle < 60" in text
    assert text.count("  tran ") == 2
    assert "echo flip_decision 1 " in text


def decision_lines(outcomes):
    return "\n".join(f"flip_decision {index} {qa} {qb} 1e-4 1000" for index, qa, qb in outcomes)


def test_read_decisions_counts_ones_at_each_level():
    print("flip: QA high and QB low is a one, the other way a zero")
    runs = [(-1e-3, 2), (1e-3, 3)]
    text = "qa_strobe = 1.2\n" + decision_lines([(0, 0.0, 1.2), (0, 1.2, 0.0), (1, 1.19, 0.01), (1, 1.2, 0.0),
                                                   (1, 0.0, 1.2)])
    ones, releases, points = read_decisions(text, runs, 1.2)
    assert ones == [1, 2]
    assert [len(values) for values in releases] == [2, 3]
    assert points == 5000


@pytest.mark.parametrize("qa, qb", [(1.2, 1.2), (0.0, 0.0), (0.6, 0.0), (1.2, 0.55)])
def test_read_decisions_refuses_an_undecided_strobe(qa, qb):
    print(f"flip: QA {qa} V with QB {qb} V at the strobe is undecided and fails")
    with pytest.raises(FlipError, match="undecided"):
        read_decisions(decision_lines([(0, qa, qb)]), [(0.0, 1)], 1.2)


@pytest.mark.parametrize("line", ["flip_decision 0 1.2 0.0 1e-4", "flip_decision 0 high 0.0 1e-4 1000",
                                  "flip_decision 2 1.2 0.0 1e-4 1000", "flip_decision 0 nan 0.0 1e-4 1000",
                                  "flip_decision 0 1.2 0.0 1e-4 1000 7"])
def test_read_decisions_refuses_a_garbled_line(line):
    print(f"flip: {line!r} is garbled")
    with pytest.raises(FlipError, match="garbled"):
        read_decisions(line, [(0.0, 1), (1e-3, 1)], 1.2)


def test_read_decisions_refuses_a_missing_decision():
    print("flip: fewer decisions than cycles fail")
    with pytest.raises(FlipError, match="1 decisions read, not 2"):
        read_decisions(decision_lines([(0, 1.2, 0.0)]), [(0.0, 2)], 1.2)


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
    print("flip: five levels of eight cycles and ten at zero on the schematic latch at tt give every figure")
    if not SCHEMATIC.is_file():
        pytest.fail(f"no {SCHEMATIC.relative_to(ROOT)}; make netlists first")
    corner = Corner("tt", 27, 1.2, process="tt")
    figures = flip.flip_corner(corner, SCHEMATIC, tmp_path, cycles=8, zero_cycles=10, count=5, report=print)
    for name in ("noise_mv", "fit_offset_mv", "p_zero_pct", "p_zero_se_pct", "ones", "hand_noise_mv", "ktc_mv",
                 "current_density_pa", "voltage_density_nv", "timepoint_us"):
        assert name in figures and math.isfinite(figures[name]), name
    assert figures["decisions"] == 50
    assert 0 <= figures["ones"] <= 10
    assert (tmp_path / "counts.txt").read_text().startswith("# level_mv ones cycles")


def test_current_axis_sets_the_sensor_source():
    print("flip: on the current axis each level sets Vsensor and leaves the rails alone")
    text = cycles_include([(-1e-6, 4), (2e-6, 4)], TYPICAL, 1.2, source="current")
    assert "alter vsensor dc = -1e-06" in text and "alter vsensor dc = 2e-06" in text
    assert "vlevel" not in text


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


def test_parts_draw_their_own_noise():
    print("flip: each part restarts the noise generator with its own seed")
    assert cycles_include([(0.0, 1)], TYPICAL, 1.2, seed=2).startswith("setseed 2\n")
    assert "setseed" not in cycles_include([(0.0, 1)], TYPICAL, 1.2)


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
