"""Flip-probability bench

Sizes the transient noise sources of the latch from two .noise runs, counts the
decisions at a row of input levels with one fresh transient per decision, and
fits a normal CDF to the counts. Under signoff it runs as the flip bench's
command, once for each corner, and prints its figures as "name = number".
"""

import argparse
import functools
import math
import os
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

# Count by the short form of the plan, cut to the CI budget
# The cycles per level were set from the time per timepoint of the extracted cell (doc/flip.rst).
LEVELS = 7
SPAN = 3.0
CYCLES = 36
ZERO_CYCLES = 1000
ZERO_CORNER = "tt"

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


def cycles_include(runs, sizing, vdd, source="level", seed=None):
    """The control lines that run each decision: runs is a list of (level, cycles), or of (index, level, cycles).

    The level is PREA - PREB in V, or with source 'current' the differential current
    in A switched on at release. A seed restarts ngspice's generator, which the
    trrandom sources draw from, so that parts run side by side draw different noise.
    """
    release = LEAD + sizing.nt / 2 + EDGE / 2
    strobe = release + STROBE
    stop = strobe + 2 * sizing.nt
    lines = [] if seed is None else [f"setseed {int(seed)}"]
    runs = [run if len(run) == 3 else (index, *run) for index, run in enumerate(runs)]
    for index, level, cycles in runs:
        if source == "level":
            lines += [f"alter vlevel_a dc = {vdd + level / 2:.9g}", f"alter vlevel_b dc = {vdd - level / 2:.9g}"]
        else:
            lines += [f"alter vsensor dc = {level:.9g}"]
        lines += [
            "let cycle = 0",
            f"while cycle < {int(cycles)}",
            f"  tran {sizing.nt:.4g} {stop:.4g} 0 {sizing.nt:.4g}",
            "  let difference = v(a) - v(b)",
            f"  meas tran qa_strobe find v(qa) at={strobe:.4g}",
            f"  meas tran qb_strobe find v(qb) at={strobe:.4g}",
            f"  meas tran release_difference find difference at={release:.4g}",
            "  let run_points = length(time)",
            f"  echo flip_decision {index} $&qa_strobe $&qb_strobe $&release_difference $&run_points",
            "  destroy all",
            "  let cycle = cycle + 1",
            "end",
        ]
    return "\n".join(lines + [""])


def read_decisions(text, runs, vdd):
    """Ones at each run and the release differences, from the flip_decision lines.

    A decision is a one when QA is high and QB low at the strobe. Outputs that
    agree, or either within a third of the supply of mid-rail, are undecided and fail.
    """
    ones = [0] * len(runs)
    seen = [0] * len(runs)
    releases = [[] for _ in runs]
    points = 0
    for line in text.splitlines():
        if not line.startswith("flip_decision"):
            continue
        fields = line.split()
        try:
            index, qa, qb, release, run_points = int(fields[1]), *map(float, fields[2:6])
        except (ValueError, IndexError):
            raise FlipError(f"garbled decision line: {line!r}") from None
        if len(fields) != 6 or not 0 <= index < len(runs) or not all(map(math.isfinite, (qa, qb, release))):
            raise FlipError(f"garbled decision line: {line!r}")
        high = [value > vdd / 2 for value in (qa, qb)]
        if high[0] == high[1] or min(abs(qa - vdd / 2), abs(qb - vdd / 2)) < vdd / 6:
            raise FlipError(f"undecided at the strobe: QA {qa:.3f} V, QB {qb:.3f} V at level {runs[index][0]:.4g}")
        ones[index] += high[0]
        seen[index] += 1
        releases[index].append(release)
        points += int(run_points)
    for index, (level, cycles) in enumerate(runs):
        if seen[index] != cycles:
            raise FlipError(f"level {level:.4g}: {seen[index]} decisions read, not {cycles}")
    return ones, releases, points


def levels_across(sizing, count=LEVELS, span=SPAN):
    """count input levels evenly across +-span hand sigmas, in V."""
    if count < 3:
        raise FlipError(f"{count} levels; the fit needs at least three")
    step = 2 * span * sizing.hand_noise / (count - 1)
    return [(index - (count - 1) / 2) * step for index in range(count)]


def flip_corner(corner, netlist, folder, cycles=CYCLES, zero_cycles=0, count=LEVELS, report=print, axis="level",
                workers=1):
    """The figures of one corner, from sizing, decisions and fit.

    On the 'current' axis the levels are a current dI switched on at release, and
    the figures of the curve are in uA.
    """
    folder = Path(folder)
    sizing = size_corner(corner, netlist, folder)
    report(f"flip {corner.name}: tau {sizing.tau * 1e12:.2f} ps, nt {sizing.nt * 1e12:.2f} ps, "
           f"densities {sizing.current_density * 1e12:.4g} pA/rtHz and {sizing.voltage_density * 1e9:.4g} nV/rtHz")

    # Count the decisions at each level, then at zero
    levels = levels_across(sizing, count)
    if axis == "current":
        levels = [level / sizing.current_factor for level in levels]
    elif axis != "level":
        raise FlipError(f"axis {axis!r} is neither 'level' nor 'current'")
    runs = [(level, cycles) for level in levels] + ([(0.0, zero_cycles)] if zero_cycles else [])
    params = {"nt": f"{sizing.nt:.6g}", "lead": f"{LEAD:.6g}", "edge": f"{EDGE:.6g}",
              "voltage_noise": f"{sizing.voltage_noise:.6g}", "current_noise": f"{sizing.current_noise:.6g}"}

    # Run the parts side by side, each in its own folder on one thread
    def run_part(number, part):
        run_folder = folder / f"decisions_{number + 1}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "flip_cycles.inc").write_text(cycles_include(part, sizing, corner.vdd, axis, seed=number + 1))
        return corner.run(run_folder, BENCHES / "flip.sp", netlist, params)

    started = time.perf_counter()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        texts = list(pool.map(run_part, range(workers), split_runs(runs, workers)))
    seconds = time.perf_counter() - started
    ones, releases, points = read_decisions("\n".join(texts), runs, corner.vdd)
    scale, unit = (1e3, "mv") if axis == "level" else (1e6, "ua")
    (folder / "counts.txt").write_text(f"# level_{unit} ones cycles\n" + "".join(
        f"{level * scale:.6f} {count_ones} {count_cycles}\n" for (level, count_cycles), count_ones in zip(runs, ones)))

    # Fit the curve and read the zero-input count
    try:
        fit = flip_fit([level * scale for level, _ in runs], ones, [count_cycles for _, count_cycles in runs])
    except FitError as error:
        raise FlipError(f"{corner.name}: {error}") from None
    all_releases = [value - (level if axis == "level" else 0.0) for (level, _), values in zip(runs, releases)
                    for value in values]
    mean = sum(all_releases) / len(all_releases)
    release_noise = math.sqrt(sum((value - mean) ** 2 for value in all_releases) / (len(all_releases) - 1))
    figures = {
        f"noise_{unit}": fit.sigma, f"noise_se_{unit}": fit.sigma_se, f"fit_offset_{unit}": fit.mean,
        f"fit_offset_se_{unit}": fit.mean_se, "current_factor_mv_per_ua": sizing.current_factor * 1e-3,
        "hand_noise_mv": sizing.hand_noise * 1e3, "hand_precharge_mv": sizing.precharge_noise * 1e3,
        "hand_regeneration_mv": sizing.regeneration_noise * 1e3, "hand_noise_tau_mv": sizing.hand_noise_from_tau * 1e3,
        "growth_weight_ps": sizing.growth_weight * 1e12, "growth_integral_ps": sizing.growth_integral * 1e12,
        "release_noise_mv": release_noise * 1e3, "ktc_mv": sizing.ktc_noise * 1e3,
        "tau_ps": sizing.tau * 1e12, "nt_ps": sizing.nt * 1e12,
        "current_density_pa": sizing.current_density * 1e12, "voltage_density_nv": sizing.voltage_density * 1e9,
        "precharge_capacitance_ff": sizing.precharge_capacitance * 1e15,
        "switch_conductance_us": sizing.switch_conductance * 1e6,
        "metastable_capacitance_ff": sizing.metastable_capacitance * 1e15,
        "decisions": sum(count_cycles for _, count_cycles in runs), "timepoints": points,
        "timepoint_us": seconds * workers / points * 1e6,
    }
    if zero_cycles:
        figures |= {"p_zero_pct": 100 * ones[-1] / zero_cycles, "p_zero_se_pct": 100 * binomial_se(ones[-1], zero_cycles),
                    "ones": ones[-1], "p_zero_fit_pct": 100 * fit.probability(0.0)}
    report(f"flip {corner.name}: {figures['decisions']} decisions in {seconds:.0f} s on {workers} thread(s), "
           f"{figures['timepoint_us']:.0f} us per timepoint")
    return figures


def zero_input_energy(corner, netlist, folder, report=print):
    """The energy bench's figures at zero input with this corner's noise sources (finding R3)."""
    folder = Path(folder)
    sizing = size_corner(corner, netlist, folder)
    params = {"nt": f"{sizing.nt:.6g}", "voltage_noise": f"{sizing.voltage_noise:.6g}",
              "current_noise": f"{sizing.current_noise:.6g}"}
    started = time.perf_counter()
    text = corner.run(folder / "energy", BENCHES / "energy_noise.sp", netlist, params)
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
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--zero-cycles", type=int, help=f"cycles at 0 V; default {ZERO_CYCLES} at {ZERO_CORNER}, else none")
    parser.add_argument("--levels", type=int, default=LEVELS)
    parser.add_argument("--workers", type=int, help=f"ngspice runs side by side; default {ZERO_WORKERS} with the "
                                                    "zero-input cycles, else 1")
    parser.add_argument("--axis", choices=("level", "current"), default="level",
                        help="input: PREA - PREB, or a current dI switched on at release (outside CI)")
    parser.add_argument("--energy", action="store_true",
                        help="run the energy bench at zero input with the noise sources instead (outside CI)")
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
        else:
            workers = arguments.workers or (ZERO_WORKERS if zero else 1)
            figures = flip_corner(corner, netlist, folder, arguments.cycles, zero, arguments.levels, report,
                                  arguments.axis, workers)
    except (FlipError, SpiceError) as error:
        print(f"flip: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
