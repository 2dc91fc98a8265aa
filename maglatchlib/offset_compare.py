"""Offset bench against the full-length search"""

import argparse
import concurrent.futures
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from maglatchlib.ngspice import SpiceError, read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
FAST = ROOT / "benches" / "offset.sp"
FULL = ROOT / "benches" / "offset_full.sp"

# Hold both searches to one another within this, in mV
AGREEMENT_MV = 0.01


@dataclass
class Sample:
    """One seed's offsets in mV from both searches, and the CPU seconds that each took."""

    seed: int
    full_mv: float
    fast_mv: float
    full_seconds: float
    fast_seconds: float

    @property
    def difference_mv(self):
        return self.fast_mv - self.full_mv


def timed_offset(folder, deck, netlist, seed):
    """A sample's offset in mV and the CPU seconds of its ngspice run.

    Each worker process runs one deck at a time, so its children's CPU time before
    and after the run belongs to that run alone.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_deck(folder, deck, netlist=netlist, seed=seed)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return read_figures(text, ("offset_mv",))["offset_mv"], seconds


def compare(netlist, seeds, folder, workers=1, report=print):
    """Both searches on every seed, each in its own folder. A sample without a value in either fails."""
    folder = Path(folder)
    jobs = [(name, deck, seed) for seed in seeds for name, deck in (("full", FULL), ("fast", FAST))]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(timed_offset, folder / f"{name}_{seed}", deck, netlist, seed): (name, seed)
                   for name, deck, seed in jobs}
        for future in concurrent.futures.as_completed(futures):
            name, seed = futures[future]
            results[name, seed] = future.result()
            report(f"offset compare: seed {seed} {name}: {results[name, seed][0]:+.6f} mV in {results[name, seed][1]:.2f} s")
    return [Sample(seed, *results["full", seed][:1], *results["fast", seed][:1], results["full", seed][1],
                   results["fast", seed][1]) for seed in seeds]


def summary(samples):
    """The largest difference in mV with its seed, and the CPU seconds per sample of each search."""
    if not samples:
        raise SpiceError("no samples to compare")
    worst = max(samples, key=lambda sample: abs(sample.difference_mv))
    full = sum(sample.full_seconds for sample in samples) / len(samples)
    fast = sum(sample.fast_seconds for sample in samples) / len(samples)
    if fast <= 0:
        raise SpiceError(f"the fast search took {fast} s per sample")
    return worst, full, fast


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.offset_compare", description=__doc__)
    parser.add_argument("netlist", type=Path, help="the latch netlist, such as the extracted one")
    parser.add_argument("--samples", type=int, default=30, help="seeds 1 to N, as the offset rows use")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=Path("build/study/offset_compare"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        print(f"offset compare: error: no netlist {arguments.netlist}", file=sys.stderr)
        return 1
    try:
        samples = compare(arguments.netlist.resolve(), list(range(1, arguments.samples + 1)), arguments.folder,
                          arguments.workers)
        worst, full, fast = summary(samples)
    except SpiceError as error:
        print(f"offset compare: error: {error}", file=sys.stderr)
        return 1

    # Tabulate every seed, then the worst difference and the speed-up
    print("seed  full_mv      fast_mv      difference_uv  full_s  fast_s")
    for sample in samples:
        print(f"{sample.seed:4d}  {sample.full_mv:+11.6f}  {sample.fast_mv:+11.6f}  {sample.difference_mv * 1e3:+13.2f}  "
              f"{sample.full_seconds:6.2f}  {sample.fast_seconds:6.2f}")
    print(f"offset compare: largest difference {worst.difference_mv * 1e3:+.2f} uV at seed {worst.seed}, "
          f"limit {AGREEMENT_MV * 1e3:.0f} uV")
    print(f"offset compare: CPU per sample {full:.2f} s full, {fast:.2f} s fast, {full / fast:.2f} times faster")
    if abs(worst.difference_mv) > AGREEMENT_MV:
        print(f"offset compare: error: seed {worst.seed} differs by more than {AGREEMENT_MV} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
