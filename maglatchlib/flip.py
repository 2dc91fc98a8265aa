"""Flip-probability bench

Sizes the transient noise sources of the latch from two .noise runs, counts the
decisions at a pilot pair of input levels and then at a main pair placed from the
pilot's sigma, with one fresh transient per decision, and fits a normal CDF to
the counts. Under signoff it runs as the flip bench's command, once for each
corner, and prints its figures as "name = number".
"""

import argparse
import functools
import math
import os
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from maglatchlib.fit import FitError, binomial_se, flip_fit
from maglatchlib.ngspice import CORNERS, SpiceError, read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
BOLTZMANN = 1.380649e-23

# Place the pilot at +-1.5 hand sigmas and the main levels at +-1.57 pilot sigmas
# A decision at 1.57 sigma carries the most information on sigma, 0.61 / sigma^2. The
# counts are fixed in advance and give a standard error of sigma near 5.5 % (doc/flip.rst).
PILOT_SPAN = 1.5
PILOT_CYCLES = 50
MAIN_SPAN = 1.57
MAIN_CYCLES = 250
ZERO_CYCLES = 1000
ZERO_CORNER = "tt"

# Count more for the long form, a standard error of sigma under 4 %
# 500 a level gave 4.5 % at ss_cold, where the pilot read sigma a third high.
LONG_MAIN_CYCLES = 700
LONG_SEED_OFFSET = 1000

# Split the zero-input corner in two
# Its 1000 cycles would otherwise take twice as long as any other corner.
ZERO_WORKERS = 2

# Time each decision from a fresh precharge, in s
# Each decision starts from the precharge operating point, as after the 58 ns precharge
# of a 16 MHz cycle. 0.45 ns leaves over three RC time constants of the precharge for the
# switch noise to build up, and the strobe at 1.2 ns after release follows the slowest
# loser's output with a margin.
LEAD = 0.45e-9
EDGE = 24e-12
STROBE = 1.2e-9

# Stop a decision once A and B stand this share of the supply apart
# Regeneration cannot undo such a swing, so the winner is read there (doc/flip.rst).
DECIDED = 0.5

# Allow the rails this far off their set difference at time zero, in V
START_TOLERANCE = 1e-9

# Save these vectors of every decision, as benches/flip.sp does
SAVED = "v(a) v(b) v(qa) v(qb) v(prea) v(preb) v(decision)"

# Give each part of a run this many decision seeds
SEED_STRIDE = 100000


class FlipError(Exception):
    """A flip run that cannot give its figures; the message says why."""


@dataclass
class Corner:
    """Where and how one corner runs: its name, temperature, supply and header or process."""

    name: str
    temp: float
    vdd: float
    header_file: str = None
    process: str = None

    def run(self, folder, deck, netlist, params=None):
        if self.header_file:
            return run_deck(folder, deck, netlist=netlist, params=params, header_file=self.header_file)
        return run_deck(folder, deck, netlist=netlist, params=params, process=self.process, temp=self.temp, vdd=self.vdd)


@dataclass
class Sizing:
    """The noise densities, capacitances and switch conductance of one corner, and the sources sized from them.

    Both capacitances are the ones that a current between A and B sees, so that the
    coupling between the nodes counts as it does for their difference.
    """

    tau: float                     # s
    current_density: float         # A/sqrt(Hz), of a current source between A and B at the metastable point
    voltage_density: float         # V/sqrt(Hz), at A referred to PREA in precharge
    precharge_capacitance: float   # F, between A and B in precharge
    switch_conductance: float      # S, of A to ground in precharge
    metastable_capacitance: float  # F, between A and B at the metastable point
    temp: float                    # C
    growth_weight: float = None    # s, the integral of 1 / g^2 from release; tau / 2 without it
    growth_integral: float = None  # s, the integral of 1 / g from release; tau without it

    @property
    def nt(self):
        return self.tau / 5

    @property
    def precharge_time(self):
        """The time constant of A - B behind the switches, 2 C / G, in s."""
        return 2 * self.precharge_capacitance / self.switch_conductance

    @property
    def voltage_noise(self):
        """rms of each rail's noise source, sqrt(S / (2 NT)) for the one-sided density S."""
        return math.sqrt(self.voltage_density ** 2 / (2 * self.nt))

    @property
    def current_noise(self):
        """rms of each node's current source: its density is twice the density between the nodes."""
        return math.sqrt(2 * self.current_density ** 2 / (2 * self.nt))

    @property
    def ktc_noise(self):
        """sqrt(kT/C) of the difference A - B that switches in thermal equilibrium leave, in V."""
        return math.sqrt(BOLTZMANN * (self.temp + 273.15) / self.precharge_capacitance)

    @property
    def precharge_noise(self):
        """The difference A - B that the two rail sources leave, sqrt(S G / (4 C)), in V.

        Each rail's white source of one-sided density S reaches its node through the
        switch's conductance G, and the difference sees the capacitance C between A and B.
        """
        return math.sqrt(self.voltage_density ** 2 * self.switch_conductance / (4 * self.precharge_capacitance))

    @property
    def regeneration_noise(self):
        """The pair's noise referred to the release, sqrt(S W / 2) / C, in V.

        A white current of one-sided density S between the nodes, injected at time s
        after release, counts as 1 / g(s) of itself, so it adds S W / (2 C^2) with W the
        integral of 1 / g^2. Growth as exp(t / tau) from the release gives W = tau / 2.
        """
        weight = self.tau / 2 if self.growth_weight is None else self.growth_weight
        return math.sqrt(self.current_density ** 2 * weight / 2) / self.metastable_capacitance

    @property
    def regeneration_noise_from_tau(self):
        return math.sqrt(self.current_density ** 2 * self.tau / 4) / self.metastable_capacitance

    @property
    def hand_noise(self):
        return math.hypot(self.precharge_noise, self.regeneration_noise)

    @property
    def hand_noise_from_tau(self):
        return math.hypot(self.precharge_noise, self.regeneration_noise_from_tau)

    @property
    def current_factor(self):
        """dV(0) per A of a current dI switched on at release, I / (2 C) with I the integral of 1 / g, in V/A.

        Half of dI enters A and half leaves B, which acts as dI / 2 between the nodes.
        Growth as exp(t / tau) from the release gives I = tau.
        """
        integral = self.tau if self.growth_integral is None else self.growth_integral
        return integral / (2 * self.metastable_capacitance)


def size_corner(corner, netlist, folder):
    """Measure tau, the two densities, the two capacitances and the switch's conductance of one corner."""
    folder = Path(folder)
    regen = read_figures(corner.run(folder / "regen", BENCHES / "regen.sp", netlist), ["tau_ps"], ["winner", "cm_start_v"])
    precharge = read_figures(corner.run(folder / "precharge", BENCHES / "flip_precharge.sp", netlist),
                             ["capacitance_ff", "conductance_us", "voltage_density"])
    metastable = read_figures(corner.run(folder / "metastable", BENCHES / "flip_metastable.sp", netlist),
                              ["capacitance_ff", "current_density"], ["trip_v"])
    nt = regen["tau_ps"] * 1e-12 / 5
    growth = read_figures(corner.run(folder / "growth", BENCHES / "flip_growth.sp", netlist,
                                     {"lead": f"{LEAD:.6g}", "edge": f"{EDGE:.6g}", "nt": f"{nt:.6g}"}),
                          ["growth_weight_ps", "growth_integral_ps"])
    for name, value in [(f"precharge {key}", value) for key, value in precharge.items()] + \
            [(f"metastable {key}", value) for key, value in metastable.items()] + \
            [(f"growth {key}", value) for key, value in growth.items()]:
        if value <= 0:
            raise FlipError(f"{corner.name}: {name} reads {value:g}, which cannot size the noise")
    return Sizing(tau=regen["tau_ps"] * 1e-12,
                  current_density=metastable["current_density"],
                  voltage_density=precharge["voltage_density"],
                  precharge_capacitance=precharge["capacitance_ff"] * 1e-15,
                  switch_conductance=precharge["conductance_us"] * 1e-6,
                  metastable_capacitance=metastable["capacitance_ff"] * 1e-15,
                  temp=corner.temp, growth_weight=growth["growth_weight_ps"] * 1e-12,
                  growth_integral=growth["growth_integral_ps"] * 1e-12)


def split_runs(runs, parts):
    """The runs dealt into parts of nearly equal decisions, each a list of (index, level, cycles)."""
    total = sum(cycles for _, cycles in runs)
    if parts < 1 or parts > total:
        raise FlipError(f"{parts} parts for {total} decisions")
    shares = [total // parts + (part < total % parts) for part in range(parts)]
    dealt, part, room = [[] for _ in range(parts)], 0, shares[0]
    for index, (level, cycles) in enumerate(runs):
        while cycles:
            taken = min(cycles, room)
            dealt[part].append((index, level, taken))
            cycles -= taken
            room -= taken
            if not room and part < parts - 1:
                part += 1
                room = shares[part]
    return dealt


def decision_times(sizing):
    """The release, strobe and end of one decision's transient, in s."""
    release = LEAD + sizing.nt / 2 + EDGE / 2
    strobe = release + STROBE
    return release, strobe, strobe + 2 * sizing.nt


def cycles_include(runs, sizing, vdd, source="level", seed=None, mode="early", first_decision=0):
    """The control lines that run each decision: runs is a list of (level, cycles), or of (index, level, cycles).

    The level is PREA - PREB in V, or with source 'current' the differential current
    in A switched on at release. With a seed, decision n of the list restarts
    ngspice's generator, which the trrandom sources draw from, with seed times
    SEED_STRIDE plus first_decision plus n. Each decision's noise then depends on
    its seed alone, whether it stops early or not, and parts run side by side
    draw different noise. In the 'early' mode each transient stops once A and B
    stand DECIDED of the supply apart, and the line gives V(decision) there. The
    'strobe' mode runs to the end and gives QA and QB at the strobe and the
    extremes of V(decision).
    """
    if mode not in ("early", "strobe"):
        raise FlipError(f"mode {mode!r} is neither 'early' nor 'strobe'")
    release, strobe, stop = decision_times(sizing)
    runs = [run if len(run) == 3 else (index, *run) for index, run in enumerate(runs)]
    if seed is not None:
        if not 0 <= first_decision < SEED_STRIDE:
            raise FlipError(f"first decision {first_decision} lies outside 0 to {SEED_STRIDE - 1}")
        if first_decision + sum(cycles for _, _, cycles in runs) > SEED_STRIDE:
            raise FlipError(f"more than {SEED_STRIDE} decisions on one seed")

    # Write the lines of one decision
    # delete all also drops the deck's save list, so the early mode names its vectors again.
    body = []
    if mode == "early":
        body += ["delete all", f"save {SAVED}", f"stop when v(decision) > {DECIDED}", f"stop when v(decision) < -{DECIDED}"]
    body += [
        f"tran {sizing.nt:.4g} {stop:.4g} 0 {sizing.nt:.4g}",
        "let difference = v(a) - v(b)",
        "let last = length(time) - 1",
        "let start_error = v(prea)[0] - v(preb)[0] - (@vlevel_a[dc] - @vlevel_b[dc])",
        f"meas tran release_difference find difference at={release:.4g}",
        "let run_points = length(time)",
    ]
    if mode == "early":
        body += ["let verdict = v(decision)[last]",
                 "echo flip_decision {index} $&verdict $&start_error $&release_difference $&run_points"]
    else:
        body += [f"meas tran qa_strobe find v(qa) at={strobe:.4g}", f"meas tran qb_strobe find v(qb) at={strobe:.4g}",
                 "let highest = vecmax(v(decision))", "let lowest = vecmin(v(decision))",
                 "echo flip_strobe {index} $&qa_strobe $&qb_strobe $&highest $&lowest $&start_error "
                 "$&release_difference $&run_points"]
    body += ["destroy all"]

    # Repeat it for every decision with its own seed
    # Each seed is written out, since ngspice hands a vector to setseed with six digits only.
    lines, number = [], int(seed) * SEED_STRIDE + first_decision if seed is not None else None
    for index, level, cycles in runs:
        if source == "level":
            lines += [f"alter vlevel_a dc = {vdd + level / 2:.12g}", f"alter vlevel_b dc = {vdd - level / 2:.12g}"]
        else:
            lines += [f"alter vsensor dc = {level:.12g}"]
        for _ in range(int(cycles)):
            if number is not None:
                lines.append(f"setseed {number}")
                number += 1
            lines += [line.replace("{index}", str(index)) for line in body]
    return "\n".join(lines + [""])


@dataclass
class Decision:
    """One decision as a flip_decision or flip_strobe line gives it."""

    index: int
    level: float
    one: bool
    start_error: float
    release_difference: float
    points: int


def _decision_fields(line, count):
    fields = line.split()
    try:
        index, values = int(fields[1]), [float(field) for field in fields[2:]]
    except (ValueError, IndexError):
        raise FlipError(f"garbled decision line: {line!r}") from None
    expected = 4 if fields[0] == "flip_decision" else 7
    if len(values) != expected or not 0 <= index < count or not all(map(math.isfinite, values)):
        raise FlipError(f"garbled decision line: {line!r}")
    return index, values


def read_decisions(text, runs, vdd, mode="early"):
    """The decisions of every run in order, from the flip_decision or flip_strobe lines.

    A one is A above B. In the early mode a transient that ends with V(decision)
    inside +-DECIDED is undecided. In the strobe mode a one is QA high and QB low,
    outputs that agree or stand within a third of the supply of mid-rail are
    undecided, and so is a decision whose nodes crossed DECIDED both ways or
    neither, which an early stop could not have read. Every decision must start
    with PREA - PREB at the rails' set difference, so that no noise carries over
    from the decision before. Each fault fails.
    """
    tag = "flip_decision" if mode == "early" else "flip_strobe"
    decisions = []
    seen = [0] * len(runs)
    for line in text.splitlines():
        if not line.startswith(tag):
            continue
        index, values = _decision_fields(line, len(runs))
        level = runs[index][0]
        if mode == "early":
            verdict, start, release, points = values
            if abs(verdict) < DECIDED:
                raise FlipError(f"undecided at the end: V(decision) {verdict:.3f} at level {level:.4g}")
            one = verdict > 0
        else:
            qa, qb, highest, lowest, start, release, points = values
            high = [value > vdd / 2 for value in (qa, qb)]
            if high[0] == high[1] or min(abs(qa - vdd / 2), abs(qb - vdd / 2)) < vdd / 6:
                raise FlipError(f"undecided at the strobe: QA {qa:.3f} V, QB {qb:.3f} V at level {level:.4g}")
            if (highest > DECIDED) == (lowest < -DECIDED):
                raise FlipError(f"V(decision) reached {highest:.3f} and {lowest:.3f} at level {level:.4g}, "
                                f"which an early stop at +-{DECIDED} cannot read")
            one = high[0]
        if abs(start) > START_TOLERANCE:
            raise FlipError(f"the rails start {start * 1e6:.4f} uV off their set difference at level {level:.4g}; "
                            "the noise carried over from the decision before")
        decisions.append(Decision(index, level, one, start, release, int(points)))
        seen[index] += 1
    for index, (level, cycles) in enumerate(runs):
        if seen[index] != cycles:
            raise FlipError(f"level {level:.4g}: {seen[index]} decisions read, not {cycles}")
    return decisions


def count_ones(decisions, runs):
    """Ones at each run."""
    ones = [0] * len(runs)
    for decision in decisions:
        ones[decision.index] += decision.one
    return ones


def pilot_levels(sizing, span=PILOT_SPAN):
    """The pilot's two levels, at +-span hand sigmas, in V."""
    return [-span * sizing.hand_noise, span * sizing.hand_noise]


def pilot_sigma(levels, ones, cycles):
    """Sigma from the pilot's two counts, by the probit of each with half a count added each way.

    With two levels the normal CDF passes through both points, so sigma is the
    levels' distance over the distance of their probits. The half counts keep a
    count of none or all finite. A curve that falls, or stays flat, gives no sigma.
    """
    if len(levels) != 2 or len(ones) != 2 or len(cycles) != 2:
        raise FlipError("the pilot needs two levels with their counts")
    if levels[1] <= levels[0] or any(not 0 <= one <= count for one, count in zip(ones, cycles)):
        raise FlipError(f"pilot counts {ones} of {cycles} at {levels} cannot be read")
    probits = [statistics.NormalDist().inv_cdf((one + 0.5) / (count + 1)) for one, count in zip(ones, cycles)]
    if probits[1] <= probits[0]:
        raise FlipError(f"the pilot's ones fall or stay flat from {levels[0]:.4g} to {levels[1]:.4g} "
                        f"({ones[0]} and {ones[1]} of {cycles[0]} and {cycles[1]}), which gives no sigma")
    return (levels[1] - levels[0]) / (probits[1] - probits[0])


def main_levels(sigma, span=MAIN_SPAN):
    """The main pair of levels, at +-span times the pilot's sigma, in V."""
    return [-span * sigma, span * sigma]


@dataclass
class Form:
    """The counts and seeds of one form of the bench."""

    pilot_cycles: int = PILOT_CYCLES
    main_cycles: int = MAIN_CYCLES
    seed_offset: int = 0


FORMS = {"short": Form(), "long": Form(main_cycles=LONG_MAIN_CYCLES, seed_offset=LONG_SEED_OFFSET)}


def children_seconds():
    """User and system CPU seconds of the finished ngspice runs so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def source_params(sizing):
    """The flip and energy decks' noise parameters for a sizing."""
    return {"nt": f"{sizing.nt:.6g}", "voltage_noise": f"{sizing.voltage_noise:.6g}",
            "current_noise": f"{sizing.current_noise:.6g}"}


class DecisionRunner:
    """Runs lists of decisions of one corner side by side, each part in its own folder on one thread."""

    def __init__(self, corner, netlist, folder, sizing, axis, workers):
        self.corner, self.netlist, self.folder = corner, netlist, Path(folder)
        self.sizing, self.axis, self.workers = sizing, axis, workers
        self.params = source_params(sizing) | {"lead": f"{LEAD:.6g}", "edge": f"{EDGE:.6g}"}
        self.seconds = 0.0
        self.cpu_seconds = 0.0

    def run(self, name, runs, first_seed, mode="early"):
        """The decisions of runs; part k draws with seed first_seed + k."""
        parts = split_runs(runs, self.workers)

        def run_part(number):
            run_folder = self.folder / f"{name}_{number + 1}"
            run_folder.mkdir(parents=True, exist_ok=True)
            (run_folder / "flip_cycles.inc").write_text(
                cycles_include(parts[number], self.sizing, self.corner.vdd, self.axis, first_seed + number, mode))
            return self.corner.run(run_folder, BENCHES / "flip.sp", self.netlist, self.params)

        started, cpu_before = time.perf_counter(), children_seconds()
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            texts = list(pool.map(run_part, range(len(parts))))
        self.seconds += time.perf_counter() - started
        self.cpu_seconds += children_seconds() - cpu_before
        return read_decisions("\n".join(texts), runs, self.corner.vdd, mode)


def flip_corner(corner, netlist, folder, form=FORMS["short"], zero_cycles=0, report=print, axis="level", workers=1):
    """The figures of one corner, from sizing, a pilot, the main decisions and the fit.

    The pilot's levels come from the hand sigma and the main levels from the pilot's
    sigma, with every count fixed by the form. The fit takes the pilot and main
    counts. The zero-input count stands apart from the fit. On the 'current' axis
    the levels are a current dI switched on at release, and the figures of the
    curve are in uA.
    """
    folder = Path(folder)
    if axis not in ("level", "current"):
        raise FlipError(f"axis {axis!r} is neither 'level' nor 'current'")
    sizing = size_corner(corner, netlist, folder)
    report(f"flip {corner.name}: tau {sizing.tau * 1e12:.2f} ps, nt {sizing.nt * 1e12:.2f} ps, "
           f"densities {sizing.current_density * 1e12:.4g} pA/rtHz and "
           f"{sizing.voltage_density * 1e9:.4g} nV/rtHz, hand sigma {sizing.hand_noise * 1e3:.3f} mV")
    to_axis = (lambda level: level) if axis == "level" else (lambda level: level / sizing.current_factor)
    scale, unit = (1e3, "mv") if axis == "level" else (1e6, "ua")
    runner = DecisionRunner(corner, netlist, folder, sizing, axis, workers)
    seed = form.seed_offset + 1

    # Run the pilot at the hand sigma
    pilot = [(to_axis(level), form.pilot_cycles) for level in pilot_levels(sizing)]
    pilot_decisions = runner.run("pilot", pilot, seed)
    pilot_ones = count_ones(pilot_decisions, pilot)
    sigma = pilot_sigma([level for level, _ in pilot], pilot_ones, [cycles for _, cycles in pilot])
    report(f"flip {corner.name}: pilot {pilot_ones[0]} and {pilot_ones[1]} ones of {form.pilot_cycles} at "
           f"+-{pilot[1][0] * scale:.4f} {unit}, sigma {sigma * scale:.4f} {unit}")

    # Run the main levels and the zero-input count
    main = [(level, form.main_cycles) for level in main_levels(sigma)]
    zero = [(0.0, zero_cycles)] if zero_cycles else []
    main_decisions = runner.run("main", main + zero, seed + workers)
    main_ones = count_ones(main_decisions, main + zero)
    runs = pilot + main
    ones = pilot_ones + main_ones[:len(main)]
    (folder / "counts.txt").write_text(f"# level_{unit} ones cycles\n" + "".join(
        f"{level * scale:.6f} {count} {cycles}\n" for (level, cycles), count in zip(runs + zero, pilot_ones + main_ones)))

    # Fit the curve to the pilot and main counts
    try:
        fit = flip_fit([level * scale for level, _ in runs], ones, [cycles for _, cycles in runs])
    except FitError as error:
        raise FlipError(f"{corner.name}: {error}") from None
    decisions = pilot_decisions + main_decisions
    release_noise = statistics.stdev([decision.release_difference - (decision.level if axis == "level" else 0.0)
                                      for decision in decisions])
    points = sum(decision.points for decision in decisions)
    figures = {
        f"noise_{unit}": fit.sigma, f"noise_se_{unit}": fit.sigma_se, "noise_se_pct": 100 * fit.sigma_se / fit.sigma,
        f"fit_offset_{unit}": fit.mean,
        f"fit_offset_se_{unit}": fit.mean_se, f"pilot_noise_{unit}": sigma * scale,
        "current_factor_mv_per_ua": sizing.current_factor * 1e-3,
        "hand_noise_mv": sizing.hand_noise * 1e3, "hand_precharge_mv": sizing.precharge_noise * 1e3,
        "hand_regeneration_mv": sizing.regeneration_noise * 1e3, "hand_noise_tau_mv": sizing.hand_noise_from_tau * 1e3,
        "growth_weight_ps": sizing.growth_weight * 1e12, "growth_integral_ps": sizing.growth_integral * 1e12,
        "release_noise_mv": release_noise * 1e3, "ktc_mv": sizing.ktc_noise * 1e3,
        "tau_ps": sizing.tau * 1e12, "nt_ps": sizing.nt * 1e12, "precharge_time_ps": sizing.precharge_time * 1e12,
        "current_density_pa": sizing.current_density * 1e12, "voltage_density_nv": sizing.voltage_density * 1e9,
        "precharge_capacitance_ff": sizing.precharge_capacitance * 1e15,
        "switch_conductance_us": sizing.switch_conductance * 1e6,
        "metastable_capacitance_ff": sizing.metastable_capacitance * 1e15,
        "decisions": len(decisions), "timepoints": points,
        "timepoints_per_decision": points / len(decisions),
        "cpu_per_decision_s": runner.cpu_seconds / len(decisions),
        "timepoint_us": runner.cpu_seconds / points * 1e6,
    }
    if zero_cycles:
        zero_ones = main_ones[-1]
        count_pct, count_se = 100 * zero_ones / zero_cycles, 100 * binomial_se(zero_ones, zero_cycles)
        fit_pct, fit_se = 100 * fit.probability(0.0), 100 * fit.probability_se(0.0)
        figures |= {"p_zero_pct": count_pct, "p_zero_se_pct": count_se, "ones": zero_ones,
                    "p_zero_fit_pct": fit_pct, "p_zero_fit_se_pct": fit_se,
                    "p_zero_gap_se": (count_pct - fit_pct) / math.hypot(count_se, fit_se)}
    report(f"flip {corner.name}: {figures['decisions']} decisions in {runner.seconds:.0f} s on {workers} thread(s), "
           f"{figures['timepoints_per_decision']:.0f} timepoints and {figures['cpu_per_decision_s']:.3f} CPU s "
           f"a decision, noise {fit.sigma:.4f} +- {fit.sigma_se:.4f} {unit}")
    return figures


def strobe_check(corner, netlist, folder, cycles, report=print, seed=1):
    """Early-stopped decisions against the same decisions run to the full strobe, on one seed.

    The decisions lie at 0 and at +-1.5 hand sigmas, a third of the cycles each.
    Both runs draw the same noise, so every verdict must agree; a decision that
    differs, or that the strobe run leaves undecided, fails.
    """
    folder = Path(folder)
    sizing = size_corner(corner, netlist, folder)
    levels = [0.0] + pilot_levels(sizing)
    runs = [(level, cycles // 3 + (index < cycles % 3)) for index, level in enumerate(levels)]
    runner = DecisionRunner(corner, netlist, folder, sizing, "level", 1)
    early = runner.run("early", runs, seed, "early")
    early_seconds = runner.cpu_seconds
    strobe = runner.run("strobe", runs, seed, "strobe")
    strobe_seconds = runner.cpu_seconds - early_seconds
    differing = [position for position, (first, second) in enumerate(zip(early, strobe)) if first.one != second.one]
    if len(early) != len(strobe):
        raise FlipError(f"{len(early)} early decisions against {len(strobe)} to the strobe")
    if differing:
        raise FlipError(f"{corner.name}: {len(differing)} of {len(early)} early decisions differ from the strobe's, "
                        f"the first at decision {differing[0] + 1}")
    release_gap = max(abs(first.release_difference - second.release_difference) for first, second in zip(early, strobe))
    figures = {"check_decisions": len(early), "check_differing": len(differing), "release_gap_uv": release_gap * 1e6,
               "early_timepoints_per_decision": sum(decision.points for decision in early) / len(early),
               "strobe_timepoints_per_decision": sum(decision.points for decision in strobe) / len(strobe),
               "early_cpu_per_decision_s": early_seconds / len(early),
               "strobe_cpu_per_decision_s": strobe_seconds / len(strobe)}
    report(f"flip {corner.name}: {len(early)} early decisions agree with the strobe's")
    return figures


def zero_input_energy(corner, netlist, folder, report=print):
    """The energy bench's figures at zero input with this corner's noise sources (finding R3)."""
    folder = Path(folder)
    sizing = size_corner(corner, netlist, folder)
    started = time.perf_counter()
    text = corner.run(folder / "energy", BENCHES / "energy_noise.sp", netlist, source_params(sizing))
    figures = read_figures(text, ["energy_vdd_fj", "energy_pre_fj", "energy_clk_fj", "energy_fj", "ones"])
    report(f"flip {corner.name}: zero-input energy in {time.perf_counter() - started:.0f} s")
    return figures


def signoff_corner():
    """The corner that signoff names in its environment."""
    try:
        return (Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                       header_file=os.environ["SIGNOFF_HEADER"]),
                os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise FlipError(f"{error.args[0]} is not set; run under signoff or give --netlist and --corner") from None
    except ValueError as error:
        raise FlipError(f"a SIGNOFF_ value is not a number ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.flip", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="latch netlist; without it the corner comes from signoff's environment")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="corner of a run outside signoff")
    parser.add_argument("--folder", default="build/flip")
    parser.add_argument("--form", choices=sorted(FORMS), default="short",
                        help=f"counts and seeds: 'long' takes {LONG_MAIN_CYCLES} decisions a main level and seeds "
                             f"offset by {LONG_SEED_OFFSET} (outside CI)")
    parser.add_argument("--zero-cycles", type=int, help=f"cycles at 0 V; default {ZERO_CYCLES} at {ZERO_CORNER}, else none")
    parser.add_argument("--workers", type=int, help=f"ngspice runs side by side; default {ZERO_WORKERS} with the "
                                                    "zero-input cycles, else 1")
    parser.add_argument("--axis", choices=("level", "current"), default="level",
                        help="input: PREA - PREB, or a current dI switched on at release (outside CI)")
    parser.add_argument("--energy", action="store_true",
                        help="run the energy bench at zero input with the noise sources instead (outside CI)")
    parser.add_argument("--check", type=int, metavar="N",
                        help="run N early-stopped decisions against the same decisions to the full strobe instead "
                             "(outside CI)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            if not arguments.corner:
                raise FlipError("--netlist needs --corner")
            process, temp = CORNERS[arguments.corner]
            corner, netlist, folder = Corner(arguments.corner, temp, 1.2, process=process), arguments.netlist, \
                Path(arguments.folder) / arguments.corner
        else:
            corner, netlist, folder = signoff_corner()
        zero = arguments.zero_cycles if arguments.zero_cycles is not None else (
            ZERO_CYCLES if corner.name == ZERO_CORNER else 0)
        report = functools.partial(print, file=sys.stderr)
        if arguments.energy:
            figures = zero_input_energy(corner, netlist, folder, report)
        elif arguments.check is not None:
            if arguments.check < 3:
                raise FlipError(f"--check {arguments.check}: the check needs at least three decisions")
            figures = strobe_check(corner, netlist, folder, arguments.check, report)
        else:
            workers = arguments.workers or (ZERO_WORKERS if zero else 1)
            figures = flip_corner(corner, netlist, folder, FORMS[arguments.form], zero, report, arguments.axis, workers)
    except (FlipError, SpiceError) as error:
        print(f"flip: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
