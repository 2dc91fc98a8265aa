"""Offset split by mismatch group"""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import statistics
from pathlib import Path

from maglatchlib.ngspice import KIT, SpiceError, read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"

# Name the kit's mismatch constants of each group
GROUPS = {
    "nmos_vth": ["sg13g2_lv_nmos_delvto_mm"],
    "pmos_vth": ["sg13g2_lv_pmos_delvto_mm"],
    "length": ["sg13g2_lv_nmos_dl_mm", "sg13g2_lv_pmos_dl_mm"],
    "width": ["sg13g2_lv_nmos_dw_mm", "sg13g2_lv_pmos_dw_mm"],
    "mobility": ["sg13g2_lv_nmos_factuo_mm", "sg13g2_lv_pmos_factuo_mm"],
}
ALL = "all"
NONE = "none"


def kit_constants(path=None):
    """The kit's mismatch constants, read from its ngspice model file."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise SpiceError("PDK_ROOT is not set")
        path = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no mismatch constants file {path}")
    constants = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*", line, re.I)
        if match:
            try:
                constants[match[1]] = float(match[2])
            except ValueError:
                raise SpiceError(f"{path.name}: garbled line {line!r}") from None
    names = [name for group in GROUPS.values() for name in group]
    missing = [name for name in names if name not in constants]
    if missing:
        raise SpiceError(f"{path.name} has no {', '.join(missing)}")
    return {name: constants[name] for name in names}


def model_params(group, constants):
    """The mismatch constants with every group but one set to zero."""
    if group not in (*GROUPS, ALL, NONE):
        raise SpiceError(f"group: {group!r} is none of {', '.join([*GROUPS, ALL, NONE])}")
    kept = set(constants) if group == ALL else set(GROUPS.get(group, []))
    return {name: (value if name in kept else 0) for name, value in constants.items()}


def sample_offset(folder, netlist, group, seed, constants):
    """One Monte Carlo sample's offset in mV. A sample without a value fails."""
    text = run_deck(folder, DECK, netlist=netlist, seed=seed, model_params=model_params(group, constants))
    return read_figures(text, ("offset_mv",))["offset_mv"]


def spread(values):
    """Mean and sample sigma of a list of offsets."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise SpiceError(f"need two or more finite offsets, got {values!r}")
    return statistics.mean(values), statistics.stdev(values)


def shares(sigmas, total):
    """Each group's share of the full variance, and the sum of the shares."""
    if total <= 0:
        raise SpiceError(f"the full sigma {total} is not positive")
    parts = {group: (sigma / total) ** 2 for group, sigma in sigmas.items()}
    return parts, sum(parts.values())


def split(netlist, seeds, folder, workers=1, constants=None):
    """Offsets of every seed with all mismatch, none, and each group alone."""
    constants = constants or kit_constants()
    folder = Path(folder)
    jobs = [(group, seed) for group in (ALL, *GROUPS) for seed in seeds] + [(NONE, seeds[0])]
    offsets = {}
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(sample_offset, folder / f"{group}_{seed}", netlist, group, seed, constants): (group, seed)
                   for group, seed in jobs}
        for future in concurrent.futures.as_completed(futures):
            group, seed = futures[future]
            offsets[group, seed] = future.result()
            print(f"offset split: {group} seed {seed}: {offsets[group, seed]:+.4f} mV", flush=True)
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the latch's offset sigma by mismatch group.")
    parser.add_argument("netlist", type=Path, help="the latch netlist, such as the extracted one")
    parser.add_argument("--samples", type=int, default=30, help="seeds 1 to N, as the offset row uses")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=Path("build/study/offset_split"))
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        raise SystemExit(f"offset split: no netlist {arguments.netlist}")
    seeds = list(range(1, arguments.samples + 1))
    offsets = split(arguments.netlist.resolve(), seeds, arguments.folder, arguments.workers)

    # Tabulate each group against the full run
    nominal = offsets[NONE, seeds[0]]
    full_mean, full_sigma = spread([offsets[ALL, seed] for seed in seeds])
    sigmas = {group: spread([offsets[group, seed] for seed in seeds])[1] for group in GROUPS}
    parts, total = shares(sigmas, full_sigma)
    print(f"offset split: no mismatch {nominal:+.4f} mV; all groups mean {full_mean:+.4f} mV, sigma {full_sigma:.4f} mV")
    for group in GROUPS:
        print(f"offset split: {group:9s} sigma {sigmas[group]:.4f} mV, share {100 * parts[group]:5.1f} %")
    print(f"offset split: the shares add up to {100 * total:.1f} % of the full variance")

    # Write the samples for the study report
    path = arguments.folder / "offset_split.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", "offset_mv"])
        for (group, seed), value in sorted(offsets.items()):
            writer.writerow([group, seed, f"{value:.6f}"])
    print(f"offset split: samples in {path}")


if __name__ == "__main__":
    main()
