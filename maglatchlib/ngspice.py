"""ngspice runs"""

import math
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]

# Name the corners: the specification's five, then sf and fs cold and hot
CORNERS = {
    "tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125),
    "sf_cold": ("sf", -40), "sf_hot": ("sf", 125), "fs_cold": ("fs", -40), "fs_hot": ("fs", 125),
}
SPECIFICATION_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# A failed measure prints an error line of its own, which is an outcome here, not a fault.
MEASURE_FAILED = re.compile(r"^\s*Error: measure\b")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", re.I)


class SpiceError(Exception):
    """An ngspice run that failed, or output that cannot be read."""


def revision(root=ROOT):
    """The short commit of the tree that a generated table comes from, marked where the tree has changes of its own."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise SpiceError(f"git rev-parse failed in {root}: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise SpiceError(f"git status failed in {root}: {status.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def header(process="tt", temp=27, vdd=1.2, seed=None, model_params=None, res=None, cap=None):
    """The deck's first lines: models of the corner, with mismatch when a seed is given.

    res and cap ("typ", "bcs" or "wcs") add the resistor and MIM capacitor models of that corner.
    """
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"process: {process!r} is not a corner of the {KIT} models")
    end = "_mismatch" if seed is not None else ""
    lines = [f"* run at {process}, {vdd} V, {temp} C" + (f", seed {seed}" if seed is not None else ""),
             f".lib cornerMOSlv.lib mos_{process}{end}"]
    for library, corner in (("RES", res), ("CAP", cap)):
        if corner is None:
            continue
        if corner not in ("typ", "bcs", "wcs"):
            raise SpiceError(f"{library.lower()}: {corner!r} is not a corner of the {KIT} models")
        lines.append(f".lib corner{library}.lib {library.lower()}_{corner}{end}")

    # Put the overrides after the models, since the last .param of a name wins
    lines += [f".param {name}={value}" for name, value in (model_params or {}).items()]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".param vdd={vdd}", f".temp {temp}"]
    return lines


def run_deck(folder, deck, netlist=None, params=None, process="tt", temp=27, vdd=1.2, seed=None, model_params=None,
             header_file=None, res=None, cap=None):
    """Run a bench deck in folder on one thread, and return what ngspice printed.

    The deck's own .param lines come before params, so params override them.
    model_params override the kit's parameters, such as its mismatch constants.
    A header_file, such as the one that signoff writes for a corner, takes the
    place of the corner's own header lines.
    """
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the kit's start-up file and the deck
    init = (Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    if header_file is None:
        lines = header(process, temp, vdd, seed, model_params, res, cap)
    else:
        if not Path(header_file).is_file():
            raise SpiceError(f"no header file {header_file}")
        lines = [f"* run with {Path(header_file).name}", f'.include "{Path(header_file).resolve()}"']
    if netlist is not None:
        lines.append(f'.include "{Path(netlist).resolve()}"')
    lines.append(f'.include "{Path(deck).resolve()}"')
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))

    # Run ngspice and fail on any error but a failed measure
    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line) and not MEASURE_FAILED.match(line)]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder}: exit {done.returncode}, {errors[:3]}")
    return done.stdout


def read_figures(text, required, optional=()):
    """The figures printed as 'name = number'. A missing required figure or a garbled line fails."""
    figures = {}
    for line in text.splitlines():
        name = re.match(r"\s*(\w+)", line)
        if not name or name[1] not in (*required, *optional):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or name[1] in figures:
            raise SpiceError(f"garbled figure line: {line!r}")
        figures[name[1]] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise SpiceError(f"no {', '.join(missing)} in the output")
    return figures
