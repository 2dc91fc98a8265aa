"""First buffer stage study

Holds the switching threshold of the first output stage against the latch's
lowest common mode during regeneration, and measures what a resized first stage
does to the energy, tau and the winner's chain.

    python -m maglatchlib.buffer_study NETLIST [--sizes WN/LN/WP/LP ...] [--workers N] [--folder F] [--table FILE]
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from maglatchlib.ngspice import CORNERS, SpiceError, read_figures, revision, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
VDD = 1.2

CHAIN_CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")

# Start from the cell's own first stage
# The last five keep the 0.3 um PMOS finger that the buffer rows can draw and
# weaken the PMOS by its length instead.
PRESENT = ("0.3u", "0.13u", "0.3u", "0.13u")
SIZES = (PRESENT, ("0.3u", "0.13u", "0.15u", "0.13u"), ("0.3u", "0.13u", "0.15u", "0.5u"), ("0.8u", "0.13u", "0.15u", "0.5u"),
         ("0.5u", "0.13u", "0.15u", "1u"), ("2u", "0.13u", "0.15u", "1u"),
         ("0.3u", "0.13u", "0.3u", "0.26u"), ("0.3u", "0.13u", "0.3u", "0.5u"), ("0.3u", "0.13u", "0.3u", "1u"),
         ("0.6u", "0.13u", "0.3u", "0.5u"), ("0.6u", "0.13u", "0.3u", "1u"))

DEVICE = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b(.*)$", re.I)
GEOMETRY = re.compile(r"\s+(ad|as|pd|ps)=\S+", re.I)


class StudyError(Exception):
    """A study that cannot be run; the message says why."""


def first_stage_lines(text):
    """Indices of the four first-stage devices: gate on A or B, channel to NA or NB."""
    found = {}
    for index, line in enumerate(text.splitlines()):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        drain, gate, source = (match[2].upper(), match[3].upper(), match[4].upper())
        if gate in ("A", "B") and {drain, source} & {"NA", "NB"}:
            key = (gate, match[6].lower())
            if key in found:
                raise StudyError(f"two first-stage {key[1]} devices with gate {gate}: lines {found[key] + 1} and {index + 1}")
            found[key] = index
    missing = [f"{kind} with gate {gate}" for gate in ("A", "B") for kind in ("sg13_lv_nmos", "sg13_lv_pmos") if (gate, kind) not in found]
    if missing:
        raise StudyError(f"no first-stage device: {', '.join(missing)}")
    return sorted(found.values())


def resize_first_stage(text, size):
    """The netlist with the first stage at size (wn, ln, wp, lp), its drawn junctions left to the model."""
    wn, ln, wp, lp = size
    lines = text.splitlines()
    for index in first_stage_lines(text):
        match = DEVICE.match(lines[index].strip())
        width, length = (wp, lp) if match[6].lower().endswith("pmos") else (wn, ln)

        # Drop the drawn junction areas, which belong to the old width
        rest = GEOMETRY.sub("", match[7])
        if not re.search(r"\bw=\S+", rest) or not re.search(r"\bl=\S+", rest):
            raise StudyError(f"line {index + 1} has no w= and l=: {lines[index].strip()!r}")
        rest = re.sub(r"\bw=\S+", f"w={width}", rest)
        rest = re.sub(r"\bl=\S+", f"l={length}", rest)
        lines[index] = " ".join(match.group(*range(1, 7))) + rest
    return "\n".join(lines) + "\n"


def label(size):
    return "n {}/{}, p {}/{}".format(*(value.rstrip("u") for value in size))


@dataclass
class SizeResult:
    """The figures of one first-stage size."""

    size: tuple
    thresholds: dict
    energy: dict
    tau: float
    chain: dict


class Study:
    """The runs of the study, each in its own folder."""

    def __init__(self, netlist, folder):
        self.netlist = Path(netlist)
        if not self.netlist.is_file():
            raise StudyError(f"no netlist {self.netlist}")
        self.text = self.netlist.read_text()
        first_stage_lines(self.text)
        self.folder = Path(folder)
        self.netlists = {}

    def run(self, deck, corner, name, netlist=None, params=None):
        process, temp = CORNERS[corner]
        return run_deck(self.folder / name / corner, BENCHES / deck, netlist=netlist or self.netlist, params=params,
                        process=process, temp=temp, vdd=VDD)

    def common_low(self, corner):
        text = self.run("common_mode.sp", corner, "common_mode")
        return read_figures(text, ("common_low_v",))["common_low_v"]

    def threshold(self, size, corner):
        wn, ln, wp, lp = size
        text = self.run("inverter_threshold.sp", corner, "threshold_" + "_".join(size), params={"n_width": wn, "n_length": ln, "p_width": wp, "p_length": lp})
        return read_figures(text, ("threshold_v",))["threshold_v"]

    def resized(self, size):
        # Write each netlist once, since the runs of one size read it at the same time
        if size not in self.netlists:
            path = self.folder / ("netlist_" + "_".join(size)) / "latch.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(resize_first_stage(self.text, size))
            self.netlists[size] = path
        return self.netlists[size]

    def energy(self, size, corner):
        text = self.run("energy.sp", corner, "energy_" + "_".join(size), netlist=self.resized(size))
        return read_figures(text, ("energy_fj",))["energy_fj"]

    def tau(self, size, corner):
        text = self.run("regen.sp", corner, "regen_" + "_".join(size), netlist=self.resized(size))
        return read_figures(text, ("tau_ps",))["tau_ps"]

    def chain(self, size, corner):
        text = self.run("chain.sp", corner, "chain_" + "_".join(size), netlist=self.resized(size))
        return read_figures(text, ("winner_na_v", "winner_qa_v", "loser_output_ps"))


def study(netlist, sizes, folder, workers=1):
    """The lowest common mode at every corner, and each size's figures."""
    runs = Study(netlist, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        lows = dict(zip(CORNERS, pool.map(runs.common_low, CORNERS)))
        print("buffer study: lowest common mode " + ", ".join(f"{name} {value:.3f} V" for name, value in lows.items()), flush=True)

        results = []
        for size in sizes:
            runs.resized(size)
            thresholds = {corner: pool.submit(runs.threshold, size, corner) for corner in CORNERS}
            energy = {corner: pool.submit(runs.energy, size, corner) for corner in ("tt", "ff_hot")}
            tau = pool.submit(runs.tau, size, "ss_cold")
            chain = {corner: pool.submit(runs.chain, size, corner) for corner in CHAIN_CORNERS}
            result = SizeResult(size, {corner: job.result() for corner, job in thresholds.items()},
                                {corner: job.result() for corner, job in energy.items()},
                                tau.result(), {corner: job.result() for corner, job in chain.items()})
            worst = min(CORNERS, key=lambda corner: lows[corner] - result.thresholds[corner])
            print(f"buffer study: {label(size)}: least margin {lows[worst] - result.thresholds[worst]:+.3f} V at {worst}, "
                  f"energy {result.energy['tt']:.1f} and {result.energy['ff_hot']:.1f} fJ, tau at ss_cold {result.tau:.1f} ps", flush=True)
            results.append(result)
    return lows, results


def table(lows, results, command, revision):
    """The study as reStructuredText tables."""
    lines = [f".. Generated by maglatchlib.buffer_study; do not edit. Run: {command} (design at {revision})", ""]

    lines += [".. list-table:: Lowest common mode less the first stage's threshold, in mV", "   :header-rows: 1", "",
              "   * - First stage (um)"] + [f"     - {name}" for name in CORNERS]
    lines += ["   * - lowest common mode (mV)"] + [f"     - {lows[name] * 1e3:.0f}" for name in CORNERS]
    for result in results:
        lines += [f"   * - {label(result.size)}"] + [f"     - {(lows[name] - result.thresholds[name]) * 1e3:+.0f}" for name in CORNERS]

    lines += ["", ".. list-table:: Energy, tau and the winner's chain", "   :header-rows: 1", "",
              "   * - First stage (um)", "     - Energy tt (fJ)", "     - Energy ff_hot (fJ)", "     - tau ss_cold (ps)",
              "     - Winner's NA peak (V)", "     - Winner's QA low (V)", "     - Loser's output (ps)"]
    for result in results:
        peaks = [result.chain[corner]["winner_na_v"] for corner in CHAIN_CORNERS]
        lows_qa = [result.chain[corner]["winner_qa_v"] for corner in CHAIN_CORNERS]
        delays = [result.chain[corner]["loser_output_ps"] for corner in CHAIN_CORNERS]
        lines += [f"   * - {label(result.size)}", f"     - {result.energy['tt']:.1f}", f"     - {result.energy['ff_hot']:.1f}",
                  f"     - {result.tau:.1f}", f"     - {max(peaks):.3f}", f"     - {min(lows_qa):.3f}",
                  f"     - {min(delays):.0f} to {max(delays):.0f}"]
    return "\n".join(lines) + "\n"


def _size(text):
    parts = text.split("/")
    if len(parts) != 4 or not all(re.fullmatch(r"\d+(\.\d+)?u", part) for part in parts):
        raise argparse.ArgumentTypeError(f"size {text!r} is not WN/LN/WP/LP in um, such as 0.8u/0.13u/0.15u/0.5u")
    return tuple(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.buffer_study", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="latch netlist, extracted or schematic")
    parser.add_argument("--sizes", nargs="+", type=_size, default=list(SIZES))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--folder", default="build/buffer_study")
    parser.add_argument("--table", help="write the tables to this file as well")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        print(f"buffer study: error: --workers must be at least 1, not {arguments.workers}", file=sys.stderr)
        return 1

    try:
        lows, results = study(arguments.netlist, arguments.sizes, arguments.folder, arguments.workers)
        command = "python -m maglatchlib.buffer_study " + " ".join(argv if argv is not None else sys.argv[1:])
        text = table(lows, results, command, revision())
    except (StudyError, SpiceError) as error:
        print(f"buffer study: error: {error}", file=sys.stderr)
        return 1

    print(text)
    if arguments.table:
        Path(arguments.table).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
