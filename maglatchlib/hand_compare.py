"""Hand model comparison

Holds the coupled-inverter model against ngspice on a latch netlist: t_r for
several precharge differences, sensor currents and capacitance ratios.

    python -m maglatchlib.hand_compare NETLIST [--corners tt ss_cold ss_hot] [--workers N] [--folder F] [--table FILE]
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from maglatchlib import model
from maglatchlib.cells.latch import LatchSizes
from maglatchlib.fit import FitError, first_fall, growth_rate, last_rise, read_columns
from maglatchlib.ngspice import CORNERS as ALL_CORNERS
from maglatchlib.ngspice import SpiceError, read_figures, revision, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

CORNERS = {name: ALL_CORNERS[name] for name in ("tt", "ss_cold", "ss_hot")}
VDD = 1.2

# Set the threshold, the fit window and the aim
THRESHOLD = 0.1
WINDOW = (5e-3, 50e-3)
REFERENCE = 1e-3
AIM = 0.10

PRECHARGE_DIFFERENCES = (1e-4, 3e-4, 1e-3, 3e-3)
CURRENTS = (1e-7, 3e-7, 1e-6)
RATIOS = (0.9, 1.1)


class CompareError(Exception):
    """A comparison that cannot be made; the message says why."""


class PastThreshold(CompareError):
    """|dV| already at the threshold where the model would start: an outcome, reported as a miss."""


@dataclass(frozen=True)
class Case:
    """One stimulus: precharge difference, current drawn from A, node capacitance ratio C_B/C_A."""

    dvin: float = 0.0
    di: float = 0.0
    ratio: float = 1.0

    @property
    def label(self):
        if self.di:
            return f"dI = {self.di * 1e6:g} uA"
        if self.ratio != 1.0:
            return f"C_B/C_A = {self.ratio:g}"
        return f"dVin = {self.dvin * 1e3:g} mV"


def cases():
    """The stimuli of the comparison, in table order."""
    return ([Case(dvin=value) for value in PRECHARGE_DIFFERENCES]
            + [Case(di=value) for value in CURRENTS]
            + [Case(ratio=value) for value in RATIOS])


def bench_capacitors(ratio, node_a, node_b):
    """Capacitors (ca, cb) on A and B that make (C_B + cb)/(C_A + ca) = ratio."""
    if not (math.isfinite(ratio) and ratio > 0.0):
        raise CompareError(f"ratio must be above zero, not {ratio!r}")
    if not (node_a > 0.0 and node_b > 0.0):
        raise CompareError(f"node capacitances must be above zero, not {node_a!r} and {node_b!r}")

    # Load the node that must grow
    if node_b / node_a > ratio:
        return node_b / ratio - node_a, 0.0
    return 0.0, ratio * node_a - node_b


@dataclass
class Start:
    """The model's start read from a waveform, and the simulated t_r."""

    time: float
    difference: float
    node_a: float
    regeneration_time: float


def read_start(time, node_a, node_b, level, threshold=THRESHOLD):
    """Where the common mode first falls through level: dV and V(A) there, and t_r to |dV| = threshold."""
    difference = node_a - node_b
    common = (node_a + node_b) / 2.0
    start = first_fall(time, common, level)
    at_start = float(_interpolate(time, difference, start))
    if abs(at_start) >= threshold:
        raise PastThreshold(f"|dV| is {abs(at_start):g} V at the start, not below the threshold {threshold:g} V")
    end = last_rise(time, abs(difference), threshold)
    if end <= start:
        raise CompareError(f"|dV| reaches {threshold:g} V before the common mode falls through {level:g} V")
    return Start(start, at_start, float(_interpolate(time, node_a, start)), end - start)


def _interpolate(time, values, at):
    return np.interp(at, time, values)


class Corner:
    """The runs of one corner, each in its own folder under folder."""

    def __init__(self, name, netlist, folder):
        if name not in CORNERS:
            raise CompareError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
        self.name = name
        self.process, self.temp = CORNERS[name]
        self.netlist = Path(netlist)
        self.folder = Path(folder) / name

    def run(self, deck, run_name, params=None):
        return run_deck(self.folder / run_name, BENCHES / deck, netlist=self.netlist, params=params,
                        process=self.process, temp=self.temp, vdd=VDD)

    def operating_point(self):
        """Trip voltage H2 of the tied latch and |Vtp| of one PMOS finger of the pair."""
        width, length, fingers = LatchSizes.pair_p
        finger = f"{float(width.rstrip('u')) / fingers:g}u"
        text = self.run("hand_model_op.sp", "op", {"pmos_w": finger, "pmos_l": length})
        figures = read_figures(text, ("trip_v", "pmos_vth_v"))
        return figures["trip_v"], figures["pmos_vth_v"]

    def node_capacitance(self, trip, frequency, ca=0.0, cb=0.0, run_name="ac"):
        """Differential capacitance of A and B in F, and the pair's gain H1 - g0 in S, at frequency."""
        text = self.run("hand_model_ac.sp", run_name, {"trip": trip, "frequency": frequency, "ca": ca, "cb": cb})
        figures = read_figures(text, ("node_a_ff", "node_b_ff", "gain_a_ms", "gain_b_ms"))
        return (figures["node_a_ff"] * 1e-15, figures["node_b_ff"] * 1e-15,
                figures["gain_a_ms"] * 1e-3, figures["gain_b_ms"] * 1e-3)

    def waveform(self, case, ca=0.0, cb=0.0):
        """Time, V(A) and V(B) of one stimulus."""
        run_name = f"tran_{case.dvin:g}_{case.di:g}_{case.ratio:g}"
        self.run("hand_model.sp", run_name, {"dvin": case.dvin, "di": case.di, "ca": ca, "cb": cb})
        time, (node_a, node_b) = read_columns(self.folder / run_name / "hand_model.txt", 2)
        return time, node_a, node_b


@dataclass
class Row:
    """One line of the comparison table."""

    corner: str
    case: Case
    start: Start = None
    model_time: float = None
    reason: str = ""

    @property
    def error(self):
        if self.start is None:
            return None
        return self.model_time / self.start.regeneration_time - 1.0

    @property
    def meets_aim(self):
        return self.error is not None and abs(self.error) <= AIM


@dataclass
class CornerResult:
    """The constants of one corner and its rows."""

    name: str
    pmos_vth: float
    trip: float
    rate: float
    residual: float
    node_a: float
    node_b: float
    small_signal_rate: float
    rows: list

    @property
    def transconductance(self):
        return self.rate * self.node_a


def compare_corner(name, netlist, folder, workers=1):
    """Run every stimulus at one corner and hold each simulated t_r against the model."""
    corner = Corner(name, netlist, folder)
    trip, pmos_vth = corner.operating_point()
    level = VDD - pmos_vth

    # Fit G1 on the reference waveform
    reference = Case(dvin=REFERENCE)
    time, node_a, node_b = corner.waveform(reference)
    start = read_start(time, node_a, node_b, level)
    after = time >= start.time
    rate, residual = growth_rate(time[after], (node_a - node_b)[after], *WINDOW)

    # Measure the node capacitances at the growth rate
    # The buffers' Miller load falls with frequency, so the probe sits at G1 / 2 pi, where regeneration works.
    frequency = rate / (2.0 * math.pi)
    capacitance_a, capacitance_b, gain_a, gain_b = corner.node_capacitance(trip, frequency)
    small_signal_rate = (gain_a + gain_b) / (capacitance_a + capacitance_b)
    transconductance = rate * capacitance_a

    # Run the stimuli
    stimuli = cases()
    loads = [bench_capacitors(case.ratio, capacitance_a, capacitance_b) if case.ratio != 1.0 else (0.0, 0.0) for case in stimuli]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        waves = list(pool.map(lambda pair: corner.waveform(pair[0], *pair[1]), zip(stimuli, loads)))

    rows = []
    for case, (ca, cb), (time, node_a, node_b) in zip(stimuli, loads, waves):
        try:
            start = read_start(time, node_a, node_b, level)
        except PastThreshold as outcome:
            rows.append(Row(name, case, reason=str(outcome)))
            print(f"hand model: {name} {case.label}: no comparison, {outcome}", flush=True)
            continue

        # Start the model where the waveform does
        # Node 1 is A, so G1 = H1 / C_A and gamma = C_B / C_A with the bench capacitors.
        rate_a = transconductance / (capacitance_a + ca)
        gamma = (capacitance_b + cb) / (capacitance_a + ca)
        common = start.node_a - trip
        model_time = model.threshold_time(THRESHOLD, start.difference, rate_a, gamma=gamma, u10=common,
                                          di=case.di, h1=transconductance)
        rows.append(Row(name, case, start, model_time))
        print(f"hand model: {name} {case.label}: dV(0) {start.difference * 1e3:+.4f} mV, "
              f"t_r {start.regeneration_time * 1e12:.1f} ps simulated, {model_time * 1e12:.1f} ps model", flush=True)

    return CornerResult(name, pmos_vth, trip, rate, residual, capacitance_a, capacitance_b, small_signal_rate, rows)


def escape(text):
    """Escape the bars of |dV|, which reStructuredText reads as a substitution."""
    return text.replace("|", "\\|")


def table(results, command, revision):
    """The comparison as reStructuredText tables."""
    lines = [f".. Generated by maglatchlib.hand_compare; do not edit. Run: {command} (design at {revision})", ""]

    lines += ["Corner constants", "^^^^^^^^^^^^^^^^", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - abs(Vtp) (V)", "     - Start level (V)", "     - Trip voltage (V)",
              "     - G1 fit (1/ns)", "     - 1/G1 (ps)", "     - Fit residual", "     - G1 small-signal (1/ns)",
              "     - C_A (fF)", "     - C_B (fF)", "     - H1 (mS)", "     - dV(0) of 1 uA (mV)"]
    for result in results:
        lines += [f"   * - {result.name}", f"     - {result.pmos_vth:.3f}", f"     - {VDD - result.pmos_vth:.3f}",
                  f"     - {result.trip:.3f}", f"     - {result.rate * 1e-9:.2f}", f"     - {1e12 / result.rate:.1f}",
                  f"     - {result.residual:.4f}", f"     - {result.small_signal_rate * 1e-9:.2f}",
                  f"     - {result.node_a * 1e15:.1f}", f"     - {result.node_b * 1e15:.1f}",
                  f"     - {result.transconductance * 1e3:.3f}", f"     - {-1e-6 / result.transconductance * 1e3:+.3f}"]

    lines += ["", "Regeneration time", "^^^^^^^^^^^^^^^^^", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Stimulus", "     - dV(0) (mV)", "     - V(A) at start (V)",
              "     - t_r simulated (ps)", "     - t_r model (ps)", "     - Error", "     - Within 10 %"]
    for result in results:
        for row in result.rows:
            if row.start is None:
                lines += [f"   * - {row.corner}", f"     - {row.case.label}", "     - ", "     - ", "     - ", "     - ",
                          "     - ", f"     - no, a listed miss: {escape(row.reason)}"]
                continue
            lines += [f"   * - {row.corner}", f"     - {row.case.label}", f"     - {row.start.difference * 1e3:+.4f}",
                      f"     - {row.start.node_a:.3f}", f"     - {row.start.regeneration_time * 1e12:.1f}",
                      f"     - {row.model_time * 1e12:.1f}", f"     - {row.error * 100:+.1f} %",
                      f"     - {'yes' if row.meets_aim else 'no, a listed miss'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.hand_compare", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="latch netlist, extracted or schematic")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--folder", default="build/hand_model")
    parser.add_argument("--table", help="write the tables to this file as well")
    arguments = parser.parse_args(argv)
    if not Path(arguments.netlist).is_file():
        print(f"hand model: error: no netlist {arguments.netlist}", file=sys.stderr)
        return 1
    if arguments.workers < 1:
        print(f"hand model: error: --workers must be at least 1, not {arguments.workers}", file=sys.stderr)
        return 1

    results = []
    try:
        for name in arguments.corners:
            print(f"hand model: {name}: running {len(cases()) + 3} simulations", flush=True)
            results.append(compare_corner(name, arguments.netlist, arguments.folder, arguments.workers))
        command = "python -m maglatchlib.hand_compare " + " ".join(argv if argv is not None else sys.argv[1:])
        text = table(results, command, revision())
    except (CompareError, FitError, SpiceError, model.ModelError) as error:
        print(f"hand model: error: {error}", file=sys.stderr)
        return 1

    print(text)
    if arguments.table:
        Path(arguments.table).write_text(text)
    misses = [row for result in results for row in result.rows if not row.meets_aim]
    compared = [row for result in results for row in result.rows if row.error is not None]
    worst = max(compared, key=lambda row: abs(row.error))
    print(f"hand model: worst t_r error {worst.error * 100:+.1f} % ({worst.corner}, {worst.case.label}); "
          f"{len(misses)} of {sum(len(result.rows) for result in results)} cases miss the 10 % aim, "
          f"{sum(len(result.rows) for result in results) - len(compared)} of them with no comparison")
    return 0


if __name__ == "__main__":
    sys.exit(main())
