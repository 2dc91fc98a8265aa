"""Pulse measurement tests on synthetic waveforms"""

import math

import pytest

from maglatchlib import pulse
from maglatchlib.pulse import MeasureError, check_windows, cycle_figures, crossings, integrate, pulses, read_waveforms

VDD = 1.2
NS = 1e-9
PERIOD = 62.5 * NS

# Time the synthetic clock: rising CK edges at 5, 67.5 and 130 ns, 0.1 ns ramps
CK_RISES = [5 * NS + k * PERIOD for k in range(3)]


def ramp_points(edges):
    """Breakpoints of a waveform from 0 V, each edge as (start, duration, level)."""
    points, level = [(0.0, 0.0)], 0.0
    for start, duration, target in edges:
        points += [(start, level), (start + duration, target)]
        level = target
    return points


def value_at(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def waves(clk_edges, stb_edges, current=-1e-3, stop=131 * NS):
    """Columns as the bench writes them, sampled at every breakpoint and every 0.5 ns."""
    ck_edges = []
    for rise in CK_RISES:
        ck_edges += [(rise - 0.05 * NS, 0.1 * NS, VDD), (rise + 31.2 * NS, 0.1 * NS, 0.0)]
    signals = {"v(ck)": ramp_points(ck_edges), "v(clk)": ramp_points(clk_edges), "v(stb)": ramp_points(stb_edges)}
    times = {t for points in signals.values() for t, _ in points if t <= stop}
    times |= {k * 0.5 * NS for k in range(int(stop / (0.5 * NS)) + 1)}
    times = sorted(times)
    columns = {"time": times, "v(vdd)": [VDD] * len(times), "i(vsupply)": [current] * len(times)}
    for name, points in signals.items():
        columns[name] = [value_at(points, t) for t in times]
    return columns


def good_cycle(offset, width=4 * NS, rise=0.1 * NS, fall=0.2 * NS, lead=2.4 * NS):
    """CLK and STB edges of one good cycle whose CLK reaches half the supply at offset + 1 ns."""
    start = offset + 1 * NS - rise / 2
    clk = [(start, rise, VDD), (start + rise / 2 + width - fall / 2, fall, 0.0)]
    stb_start = offset + 1 * NS + lead - 0.05 * NS
    stb = [(stb_start, 0.1 * NS, VDD), (offset + 1 * NS + width + 0.3 * NS, 0.1 * NS, 0.0)]
    return clk, stb


def two_cycles(**second):
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, stb2 = good_cycle(CK_RISES[1], **second)
    return clk1 + clk2, stb1 + stb2


def test_crossings_of_a_ramp_in_both_directions():
    print("crossings: 0 to 1 V ramp and back, at 0.25 V")
    time, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0]
    assert crossings(time, values, 0.25, True) == pytest.approx([0.25])
    assert crossings(time, values, 0.25, False) == pytest.approx([2.75])


def test_rise_and_fall_of_linear_edges():
    print("edges: 100 ps rise gives 80 ps, 200 ps fall gives 160 ps, width 4 ns")
    columns = waves(*two_cycles())
    found = pulses(columns["time"], columns["v(clk)"], VDD)
    assert len(found) == 2
    assert found[0].rise == pytest.approx(CK_RISES[0] + 1 * NS)
    assert found[0].fall - found[0].rise == pytest.approx(4 * NS)
    assert found[0].rise_time == pytest.approx(80e-12)
    assert found[0].fall_time == pytest.approx(160e-12)


def test_slow_rise_and_fast_fall_in_the_other_order():
    print("edges: 300 ps rise and 50 ps fall")
    figures, problems = cycle_figures(waves(*two_cycles(rise=0.3 * NS, fall=0.05 * NS)))[0]
    assert problems == []
    assert figures["rise_ps"] == pytest.approx(240.0)
    assert figures["fall_ps"] == pytest.approx(40.0)


def test_ringing_edge_is_timed_at_its_outer_crossings():
    print("edges: a rise that dips back under 90 % is timed to its first 90 % crossing")
    clk1, stb1 = good_cycle(CK_RISES[0])
    start = CK_RISES[1] + 0.95 * NS
    clk2 = [(start, 0.1 * NS, VDD), (start + 0.1 * NS, 0.05 * NS, 0.8 * VDD), (start + 0.15 * NS, 0.05 * NS, VDD),
            (start + 4 * NS, 0.2 * NS, 0.0)]
    _, stb2 = good_cycle(CK_RISES[1])
    figures, problems = cycle_figures(waves(clk1 + clk2, stb1 + stb2))[0]
    assert problems == []
    assert figures["rise_ps"] == pytest.approx(80.0)


def test_figures_of_a_good_cycle():
    print("cycle: width 4 ns, strobe 2.4 ns in, 1 mA from 1.2 V over 62.5 ns")
    results = cycle_figures(waves(*two_cycles()))
    assert len(results) == 1
    figures, problems = results[0]
    assert problems == []
    assert figures["pulse_ns"] == pytest.approx(4.0)
    assert figures["strobe_lead_ns"] == pytest.approx(2.4)
    assert figures["strobe_margin_ns"] == pytest.approx(1.6)
    assert figures["energy_fj"] == pytest.approx(1.2 * 1e-3 * 62.5e-9 * 1e15)


def test_skip_none_measures_the_first_cycle_too():
    print("cycle: skip 0 gives both whole cycles")
    assert len(cycle_figures(waves(*two_cycles()), skip=0)) == 2


@pytest.mark.parametrize("peak, measured", [(0.899, False), (0.901, True)])
def test_rise_needs_the_90_percent_crossing(peak, measured):
    print(f"edges: CLK peaks at {peak:.3f} of the supply")
    clk1, stb1 = good_cycle(CK_RISES[0])
    start = CK_RISES[1] + 0.95 * NS
    clk2 = [(start, 0.1 * NS, peak * VDD), (start + 4 * NS, 0.2 * NS, 0.0)]
    _, stb2 = good_cycle(CK_RISES[1])
    figures, problems = cycle_figures(waves(clk1 + clk2, stb1 + stb2))[0]
    assert ("rise_ps" in figures) == measured
    assert ("no 10 to 90 % rise" in problems) != measured
    assert "pulse_ns" in figures


@pytest.mark.parametrize("peak, counted", [(0.499, 0), (0.501, 1)])
def test_pulse_needs_the_half_supply_crossing(peak, counted):
    print(f"pulses: CLK peaks at {peak:.3f} of the supply")
    edges = [(10 * NS, 0.1 * NS, peak * VDD), (14 * NS, 0.1 * NS, 0.0)]
    columns = waves(edges, [])
    assert len(pulses(columns["time"], columns["v(clk)"], VDD)) == counted


def test_pulse_that_never_ends_gives_no_width():
    print("cycle: CLK stays high to the end of the run")
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, stb2 = good_cycle(CK_RISES[1])
    figures, problems = cycle_figures(waves(clk1 + clk2[:1], stb1 + stb2[:1]))[0]
    assert "pulse_ns" not in figures
    assert "strobe_margin_ns" not in figures
    assert "fall_ps" not in figures
    assert "CLK does not fall within the cycle" in problems


def test_missing_strobe_gives_no_strobe_figures():
    print("cycle: no STB in the second cycle")
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, _ = good_cycle(CK_RISES[1])
    figures, problems = cycle_figures(waves(clk1 + clk2, stb1))[0]
    assert "strobe_lead_ns" not in figures
    assert "strobe_margin_ns" not in figures
    assert figures["pulse_ns"] == pytest.approx(4.0)
    assert "0 strobes inside the pulse" in problems


def test_strobe_after_the_pulse_is_not_counted():
    print("cycle: STB rises 0.1 ns after CLK falls")
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, stb2 = good_cycle(CK_RISES[1], lead=4.1 * NS)
    figures, problems = cycle_figures(waves(clk1 + clk2, stb1 + stb2))[0]
    assert "strobe_lead_ns" not in figures
    assert "0 strobes inside the pulse" in problems


def test_missing_pulse_gives_only_the_energy():
    print("cycle: no CLK pulse in the second cycle")
    clk1, stb1 = good_cycle(CK_RISES[0])
    figures, problems = cycle_figures(waves(clk1, stb1))[0]
    assert set(figures) == {"energy_fj"}
    assert problems == ["0 CLK pulses"]


def test_second_pulse_in_a_cycle_is_a_problem():
    print("cycle: two CLK pulses in the second cycle")
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, stb2 = good_cycle(CK_RISES[1])
    extra, _ = good_cycle(CK_RISES[1] + 20 * NS)
    _, problems = cycle_figures(waves(clk1 + clk2 + extra, stb1 + stb2))[0]
    assert "2 CLK pulses" in problems


def test_integral_interpolates_both_ends():
    print("integrate: a ramp from 0.5 to 2.5")
    assert integrate([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.5, 2.5) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        integrate([0.0, 1.0], [0.0, 1.0], 0.5, 1.5)


def figure_lines(text):
    """The lines that signoff would read as figures."""
    return [line for line in text.splitlines() if "=" in line]


def write_columns(path, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][k]:.12e}" for name in names) for k in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_each_cycle(tmp_path, capsys):
    print("main: two good cycles print every figure twice")
    clk = good_cycle(CK_RISES[0])[0] + good_cycle(CK_RISES[1])[0] + good_cycle(CK_RISES[2])[0]
    stb = good_cycle(CK_RISES[0])[1] + good_cycle(CK_RISES[1])[1] + good_cycle(CK_RISES[2])[1]
    columns = waves(clk, stb, stop=CK_RISES[2] + 62 * NS)
    columns["time"], columns["v(ck)"] = columns["time"] + [CK_RISES[2] + PERIOD], columns["v(ck)"] + [VDD]
    for name in ("v(clk)", "v(stb)", "v(vdd)", "i(vsupply)"):
        columns[name] = columns[name] + [columns[name][-1]]
    write_columns(tmp_path / "pulse.dat", columns)
    assert pulse.main([str(tmp_path / "pulse.dat")]) == 0
    out = figure_lines(capsys.readouterr().out)
    names = [line.split("=")[0].strip() for line in out]
    assert len(out) == 2 * len(pulse.FIGURES)
    assert all(names.count(name) == 2 for name in pulse.FIGURES)


def test_main_prints_no_strobe_figure_and_fails_on_a_missing_strobe(tmp_path, capsys):
    print("main: no STB in the second cycle")
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, _ = good_cycle(CK_RISES[1])
    write_columns(tmp_path / "pulse.dat", waves(clk1 + clk2, stb1))
    assert pulse.main([str(tmp_path / "pulse.dat")]) == 1
    captured = capsys.readouterr()
    assert "strobe_lead_ns" not in captured.out
    assert "strobe_margin_ns" not in captured.out
    assert "pulse_ns = 4" in captured.out
    assert "0 strobes inside the pulse" in captured.err


def test_main_prints_no_width_and_fails_on_a_pulse_that_never_ends(tmp_path, capsys):
    print("main: CLK stays high")
    clk1, stb1 = good_cycle(CK_RISES[0])
    clk2, stb2 = good_cycle(CK_RISES[1])
    write_columns(tmp_path / "pulse.dat", waves(clk1 + clk2[:1], stb1 + stb2[:1]))
    assert pulse.main([str(tmp_path / "pulse.dat")]) == 1
    captured = capsys.readouterr()
    assert "pulse_ns" not in captured.out
    assert "strobe_margin_ns" not in captured.out


GARBLED = [
    ("no file", None, "no waveform file"),
    ("empty", "", "is empty"),
    ("column missing", "time v(ck) v(clk) v(stb) v(vdd)\n0 0 0 0 1.2\n1e-9 0 0 0 1.2\n", r"no column i\(vsupply\)"),
    ("short line", "time v(ck) v(clk) v(stb) v(vdd) i(vsupply)\n0 0 0 0 1.2 0\n1e-9 0 0 0 1.2\n", "has 5 fields"),
    ("not a number", "time v(ck) v(clk) v(stb) v(vdd) i(vsupply)\n0 0 0 0 1.2 0\n1e-9 0 x 0 1.2 0\n", "not a number"),
    ("nan", "time v(ck) v(clk) v(stb) v(vdd) i(vsupply)\n0 0 0 0 1.2 0\n1e-9 0 nan 0 1.2 0\n", "not finite"),
    ("time backwards", "time v(ck) v(clk) v(stb) v(vdd) i(vsupply)\n1e-9 0 0 0 1.2 0\n0 0 0 0 1.2 0\n", "does not increase"),
]


@pytest.mark.parametrize("case, text, message", GARBLED, ids=[case for case, _, _ in GARBLED])
def test_garbled_waveform_file_fails(tmp_path, capsys, case, text, message):
    print(f"read: {case} must fail")
    path = tmp_path / "pulse.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_waveforms(path)
    assert pulse.main([str(path)]) == 1
    assert figure_lines(capsys.readouterr().out) == []


def test_run_without_whole_cycles_fails(tmp_path, capsys):
    print("main: a run with one CK edge has no cycle to measure")
    clk1, stb1 = good_cycle(CK_RISES[0])
    write_columns(tmp_path / "pulse.dat", waves(clk1, stb1, stop=40 * NS))
    assert pulse.main([str(tmp_path / "pulse.dat")]) == 1
    assert figure_lines(capsys.readouterr().out) == []


def test_main_without_a_file_or_folder_fails(monkeypatch, capsys):
    print("main: no argument and no SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pulse.main([]) == 2
    assert figure_lines(capsys.readouterr().out) == []


def test_energy_follows_the_supply_current():
    print("cycle: 2 mA gives twice the energy of 1 mA")
    one = cycle_figures(waves(*two_cycles(), current=-1e-3))[0][0]["energy_fj"]
    two = cycle_figures(waves(*two_cycles(), current=-2e-3))[0][0]["energy_fj"]
    assert math.isclose(two, 2 * one, rel_tol=1e-9)


def one_window(**first):
    """CLK and STB of a good pulse in cycle 0, the first of the three CK edges."""
    return good_cycle(CK_RISES[0], **first)


def test_window_with_its_pulse_and_strobe_passes():
    print("windows: one pulse and strobe in enabled cycle 0")
    report = check_windows(waves(*one_window()), {0}, 3, 2.5 * NS, 6 * NS)
    assert report.faults == []
    assert list(report.widths) == [0]
    assert report.widths[0] == pytest.approx(4 * NS)
    assert report.strobes == [0]


@pytest.mark.parametrize("width, fault", [(2.49, True), (2.51, False), (5.99, False), (6.01, True)])
def test_window_pulse_width_limits(width, fault):
    print(f"windows: pulse of {width} ns against 2.5 to 6 ns")
    report = check_windows(waves(*one_window(width=width * NS, lead=1 * NS)), {0}, 3, 2.5 * NS, 6 * NS)
    assert any("CLK pulse of" in problem for problem in report.faults) == fault


def test_window_pulse_in_a_disabled_cycle_fails():
    print("windows: a pulse in disabled cycle 1")
    clk, stb = two_cycles()
    report = check_windows(waves(clk, stb), {0}, 3, 2.5 * NS, 6 * NS)
    assert report.widths.keys() == {0, 1}
    assert "cycle 1: v(clk) rises past 10 % outside the enabled cycles" in report.faults
    assert "cycle 1: v(stb) rises past 10 % outside the enabled cycles" in report.faults


@pytest.mark.parametrize("peak, fault", [(0.099, False), (0.101, True)])
def test_window_runt_outside_the_window(peak, fault):
    print(f"windows: a runt of {peak:.3f} of the supply in disabled cycle 1")
    clk, stb = one_window()
    clk += [(CK_RISES[1] + 1 * NS, 0.1 * NS, peak * VDD), (CK_RISES[1] + 2 * NS, 0.1 * NS, 0.0)]
    report = check_windows(waves(clk, stb), {0}, 3, 2.5 * NS, 6 * NS)
    assert ("cycle 1: v(clk) rises past 10 % outside the enabled cycles" in report.faults) == fault
    assert list(report.widths) == [0]


def test_window_without_its_pulse_fails():
    print("windows: enabled cycles 0 and 1, pulse in cycle 0 only")
    report = check_windows(waves(*one_window()), {0, 1}, 3, 2.5 * NS, 6 * NS)
    assert report.faults == ["cycle 1: no CLK pulse"]


def test_window_without_its_strobe_fails():
    print("windows: pulse without a strobe")
    clk, _ = one_window()
    report = check_windows(waves(clk, []), {0}, 3, 2.5 * NS, 6 * NS)
    assert report.faults == ["cycle 0: 0 strobes inside the CLK pulse"]
    assert report.strobes == []


def test_window_pulse_that_never_ends_fails():
    print("windows: CLK stays high")
    clk, stb = one_window()
    report = check_windows(waves(clk[:1], stb), {0, 1, 2}, 3, 2.5 * NS, 6 * NS)
    assert "cycle 0: CLK never falls" in report.faults
    assert report.widths == {}


def test_window_with_a_missing_clock_edge_fails():
    print("windows: three CK edges where four are expected")
    report = check_windows(waves(*one_window()), {0}, 4, 2.5 * NS, 6 * NS)
    assert report.faults == ["3 rising CK edges, not 4"]
