"""Energy bench step check"""

import argparse
import concurrent.futures
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from maglatchlib.ngspice import CORNERS, SPECIFICATION_CORNERS, SpiceError, read_figures, revision, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "energy.sp"
FIGURE = "energy_fj"
FINE_STEP = "2p"

# Fail a corner whose CI figure differs from the fine run's by this share or more
LIMIT = 0.005

# Simulate 16 cycles of 62.5 ns, as the bench does
STOP = 16 * 62.5e-9

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$", re.M)


@dataclass
class Corner:
    """One corner's energy per decision in fJ at the CI step and the fine step, and the CPU seconds of each run."""

    name: str
    ci_fj: float
    fine_fj: float
    ci_seconds: float
    fine_seconds: float

    @property
    def difference(self):
        """The CI figure's relative difference from the fine run's."""
        return self.ci_fj / self.fine_fj - 1


def step_seconds(step):
    """A step such as 21p in seconds."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([fpn])", step)
    if not match:
        raise SpiceError(f"garbled step {step!r}: give a number with f, p or n")
    return float(match[1]) * SUFFIXES[match[2]]


def ci_step(deck=DECK):
    """The maximum step that the deck sets for itself, which CI runs."""
    steps = re.findall(r"^\.param\s+max_step\s*=\s*(\S+)\s*$", Path(deck).read_text(), re.M | re.I)
    if len(steps) != 1:
        raise SpiceError(f"{deck} sets max_step {len(steps)} times, not once")
    step_seconds(steps[0])
    return steps[0]


def read_run(text, step):
    """The energy per decision in fJ from one run's output.

    A missing, garbled or non-positive figure fails, as does a run with fewer time points
    than the step allows, since that run took a larger step than it was given.
    """
    energy = read_figures(text, (FIGURE,))[FIGURE]
    if energy <= 0:
        raise SpiceError(f"{FIGURE} = {energy} is not above zero")
    rows = ROWS.findall(text)
    if len(rows) != 1:
        raise SpiceError(f"the run printed {len(rows)} point counts, not one")
    if int(rows[0]) < STOP / step_seconds(step):
        raise SpiceError(f"the run took {rows[0]} points, fewer than {STOP / step_seconds(step):.0f} at a {step} step")
    return energy


def timed_energy(folder, netlist, corner, step, deck=DECK):
    """A corner's energy per decision in fJ at a maximum step, and the CPU seconds of its ngspice run.

    Each worker process runs one deck at a time, so its children's CPU time before
    and after the run belongs to that run alone.
    """
    if corner not in CORNERS:
        raise SpiceError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    process, temp = CORNERS[corner]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_deck(folder, deck, netlist=netlist, params={"max_step": step}, process=process, temp=temp)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_run(text, step), seconds


def progress(line):
    print(line, flush=True)


def compare(netlist, corners, ci, fine, folder, workers=2, deck=DECK, report=progress):
    """Both steps at every corner, each run in its own folder."""
    folder = Path(folder)
    jobs = [(corner, step) for corner in corners for step in (fine, ci)]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(timed_energy, folder / f"{corner}_{step}", netlist, corner, step, deck): (corner, step)
                   for corner, step in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, step = futures[future]
            results[corner, step] = future.result()
            report(f"energy step: {corner} at {step}: {results[corner, step][0]:.4f} fJ in {results[corner, step][1]:.1f} s")
    return [Corner(corner, results[corner, ci][0], results[corner, fine][0], results[corner, ci][1], results[corner, fine][1])
            for corner in corners]


def worst(corners):
    """The corner whose CI figure lies furthest from the fine run's, in either sense."""
    if not corners:
        raise SpiceError("no corners to compare")
    return max(corners, key=lambda corner: abs(corner.difference))


def table(corners, ci, fine):
    """The figures and differences of every corner, one line each."""
    lines = [f"corner   {ci:>7}_fj  {fine:>7}_fj  difference  {ci:>5}_cpu_s  {fine:>5}_cpu_s"]
    for corner in corners:
        lines.append(f"{corner.name:<8} {corner.ci_fj:10.4f}  {corner.fine_fj:10.4f}  {corner.difference:+10.3%}  "
                     f"{corner.ci_seconds:11.1f}  {corner.fine_seconds:11.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.energy_step",
                                     description="Hold the energy bench at the CI step against a fine step at each corner.")
    parser.add_argument("netlist", type=Path, help="the latch netlist, such as the extracted one")
    parser.add_argument("--corners", nargs="+", default=list(SPECIFICATION_CORNERS), choices=list(CORNERS))
    parser.add_argument("--fine", default=FINE_STEP, help="the fine maximum step, such as 2p")
    parser.add_argument("--workers", type=int, default=2, help="runs at once, each on one thread")
    parser.add_argument("--folder", type=Path, default=Path("build/energy_step"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        print(f"energy step: error: no netlist {arguments.netlist}", file=sys.stderr)
        return 1
    if arguments.workers < 1:
        print(f"energy step: error: --workers must be at least 1, not {arguments.workers}", file=sys.stderr)
        return 1

    # Run both steps at every corner
    try:
        ci = ci_step()
        step_seconds(arguments.fine)
        print(f"energy step: {DECK.name} at the CI step {ci} and at {arguments.fine}, commit {revision()}, "
              f"{len(arguments.corners)} corners on {arguments.workers} worker(s)", flush=True)
        corners = compare(arguments.netlist.resolve(), arguments.corners, ci, arguments.fine, arguments.folder,
                          arguments.workers)
        furthest = worst(corners)
    except SpiceError as error:
        print(f"energy step: error: {error}", file=sys.stderr)
        return 1

    # Tabulate every corner, then the largest difference
    print("\n".join(table(corners, ci, arguments.fine)))
    print(f"energy step: largest difference {furthest.difference:+.3%} at {furthest.name}, limit {LIMIT:.1%}")
    if abs(furthest.difference) >= LIMIT:
        print(f"energy step: error: {furthest.name} differs by {LIMIT:.1%} or more", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
