"""Pulse generator measurements"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

# Set the edge thresholds as fractions of the supply
LOW, MIDDLE, HIGH = 0.1, 0.5, 0.9

# Name the waveforms that the benches write
COLUMNS = ("time", "v(ck)", "v(clk)", "v(stb)", "v(vdd)", "i(vsupply)")
FIGURES = ("pulse_ns", "strobe_lead_ns", "strobe_margin_ns", "rise_ps", "fall_ps", "energy_fj")


class MeasureError(Exception):
    """A waveform file that cannot be read, or a measurement that cannot be made."""


@dataclass
class Pulse:
    """One pulse at half the supply, with its 10 to 90 % edge times; None where a time cannot be found."""
    rise: float
    fall: float = None
    rise_time: float = None
    fall_time: float = None


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated between samples."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def pulses(time, values, supply):
    """Each pulse of a waveform that rises through half the supply, in order.

    The rise time runs from the last 10 % crossing before the 50 % crossing to the first
    90 % crossing after it, and the fall time from the last 90 % crossing before the fall
    to the first 10 % crossing after it, so a ringing edge is timed at its outer crossings.
    A pulse that never falls back has no fall and no fall time.
    """
    rises = crossings(time, values, MIDDLE * supply, True)
    falls = crossings(time, values, MIDDLE * supply, False)
    low_rises = crossings(time, values, LOW * supply, True)
    high_rises = crossings(time, values, HIGH * supply, True)
    high_falls = crossings(time, values, HIGH * supply, False)
    low_falls = crossings(time, values, LOW * supply, False)
    found = []
    for rise in rises:
        pulse = Pulse(rise)
        start = max((t for t in low_rises if t <= rise), default=None)
        end = min((t for t in high_rises if t >= rise), default=None)
        fall = min((t for t in falls if t > rise), default=None)
        if start is not None and end is not None and (fall is None or end < fall):
            pulse.rise_time = end - start
        if fall is not None:
            pulse.fall = fall
            start = max((t for t in high_falls if rise < t <= fall), default=None)
            end = min((t for t in low_falls if t >= fall), default=None)
            if start is not None and end is not None:
                pulse.fall_time = end - start
        found.append(pulse)
    return found


def integrate(time, values, start, end):
    """The trapezoidal integral of values from start to end, with both ends interpolated."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"integral from {start:.4g} s to {end:.4g} s lies outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")

    def value_at(moment):
        for index in range(1, len(time)):
            if time[index] >= moment:
                span = time[index] - time[index - 1]
                fraction = 0.0 if span == 0 else (moment - time[index - 1]) / span
                return values[index - 1] + fraction * (values[index] - values[index - 1])
        return values[-1]

    points = [(start, value_at(start))] + [(t, v) for t, v in zip(time, values) if start < t < end] + [(end, value_at(end))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def read_waveforms(path):
    """The columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds something that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(t1 <= t0 for t0, t1 in zip(time, time[1:])):
        raise MeasureError(f"{path} has fewer than two samples or a time that does not increase")
    return columns


def cycle_figures(waves, skip=1):
    """The figures of each whole clock cycle after the first skip, with the problems found.

    A cycle runs from one rising CK crossing of half the supply to the next. Each cycle
    gives a dictionary of the figures that could be measured, and a list of what was
    wrong in it. A figure that cannot be measured is left out, never set to zero.
    """
    time, supply = waves["time"], waves["v(vdd)"][0]
    if supply <= 0:
        raise MeasureError(f"supply {supply} V is not positive")
    clock = crossings(time, waves["v(ck)"], MIDDLE * supply, True)
    clk_pulses = pulses(time, waves["v(clk)"], supply)
    strobes = crossings(time, waves["v(stb)"], MIDDLE * supply, True)
    power = [-v * i for v, i in zip(waves["v(vdd)"], waves["i(vsupply)"])]
    results = []
    for start, end in list(zip(clock, clock[1:]))[skip:]:
        figures, problems = {}, []
        figures["energy_fj"] = integrate(time, power, start, end) * 1e15
        inside = [pulse for pulse in clk_pulses if start <= pulse.rise < end]
        if len(inside) != 1:
            problems.append(f"{len(inside)} CLK pulses")
        if inside:
            pulse = inside[0]
            stop = pulse.fall if pulse.fall is not None else end
            stb = [t for t in strobes if pulse.rise <= t < stop]
            if len(stb) != 1:
                problems.append(f"{len(stb)} strobes inside the pulse")
            if pulse.fall is None or pulse.fall >= end:
                problems.append("CLK does not fall within the cycle")
            else:
                figures["pulse_ns"] = (pulse.fall - pulse.rise) * 1e9
            if stb:
                figures["strobe_lead_ns"] = (stb[0] - pulse.rise) * 1e9
                if "pulse_ns" in figures:
                    figures["strobe_margin_ns"] = (pulse.fall - stb[0]) * 1e9
            if pulse.rise_time is None:
                problems.append("no 10 to 90 % rise")
            else:
                figures["rise_ps"] = pulse.rise_time * 1e12
            if pulse.fall_time is None:
                problems.append("no 90 to 10 % fall")
            else:
                figures["fall_ps"] = pulse.fall_time * 1e12
        results.append((figures, problems))
    if not results:
        raise MeasureError(f"{len(clock)} rising CK edges give no whole cycle after the first {skip}")
    return results


@dataclass
class WindowReport:
    """Pulse widths by CK cycle, the cycle of each strobe, and every fault found."""
    widths: dict
    strobes: list
    faults: list


def check_windows(waves, enabled, edges, shortest, longest):
    """Check a run in which EN passes pulses in the enabled cycles only.

    Cycle k starts at the k-th rising CK crossing of half the supply, counted from 0.
    Each enabled cycle needs one CLK pulse of shortest to longest seconds with one STB
    rising inside it. Outside the enabled cycles neither CLK nor STB may rise past 10 %
    of the supply, so that a runt counts as well as a full pulse.
    """
    time, supply = waves["time"], waves["v(vdd)"][0]
    clock = crossings(time, waves["v(ck)"], MIDDLE * supply, True)
    strobe_rises = crossings(time, waves["v(stb)"], MIDDLE * supply, True)

    def cycle_of(moment):
        return sum(1 for edge in clock if edge <= moment) - 1

    faults = [] if len(clock) == edges else [f"{len(clock)} rising CK edges, not {edges}"]
    widths = {}
    for pulse in pulses(time, waves["v(clk)"], supply):
        cycle = cycle_of(pulse.rise)
        if pulse.fall is None:
            faults.append(f"cycle {cycle}: CLK never falls")
            continue
        if cycle in widths:
            faults.append(f"cycle {cycle}: a second CLK pulse")
            continue
        widths[cycle] = pulse.fall - pulse.rise
        if not shortest <= widths[cycle] <= longest:
            faults.append(f"cycle {cycle}: CLK pulse of {widths[cycle] * 1e9:.3f} ns")
        inside = [t for t in strobe_rises if pulse.rise <= t < pulse.fall]
        if len(inside) != 1:
            faults.append(f"cycle {cycle}: {len(inside)} strobes inside the CLK pulse")
    for cycle in sorted(set(enabled) - set(widths)):
        faults.append(f"cycle {cycle}: no CLK pulse")

    # Look for runts as well as pulses outside the enabled cycles
    for name in ("v(clk)", "v(stb)"):
        for moment in crossings(time, waves[name], LOW * supply, True):
            if cycle_of(moment) not in enabled:
                faults.append(f"cycle {cycle_of(moment)}: {name} rises past 10 % outside the enabled cycles")
    return WindowReport(widths, [cycle_of(t) for t in strobe_rises], faults)


def main(argv=None):
    """Print each cycle's figures from the bench's waveform file; exit 1 if any cycle lacks one."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "pulse.dat"
    else:
        print("pulse: error: give the waveform file, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        results = cycle_figures(read_waveforms(path))
    except MeasureError as error:
        print(f"pulse: error: {error}", file=sys.stderr)
        return 1

    # Print every cycle's figures under the same names, so that each one is judged
    failed = False
    for number, (figures, problems) in enumerate(results, 2):
        print(f"pulse: cycle {number}", file=sys.stderr)
        for name in FIGURES:
            if name in figures:
                print(f"{name} = {figures[name]:.6g}")
        for problem in problems:
            print(f"pulse: error: cycle {number}: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
