"""ngspice runner for the bench tests"""

import math
import os
import re
import subprocess
from pathlib import Path

# A failed measure prints an error line of its own, which is an outcome here, not a fault.
MEASURE_FAILED = re.compile(r"^\s*Error: measure\b")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|Timestep too small", re.I)


def run_ngspice(folder, deck, params=None, netlist=None):
    """Run a deck at tt, 27 C and 1.2 V in folder, and return what ngspice printed."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    folder.mkdir(parents=True, exist_ok=True)

    # Write the kit's start-up file and the header
    init = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    lines = [f"* {deck.stem} at tt", ".lib cornerMOSlv.lib mos_tt", ".param vdd=1.2", ".temp 27"]
    if netlist is not None:
        lines.append(f'.include "{netlist}"')
    lines.append(f'.include "{deck}"')

    # Override the deck's defaults, since the last .param wins
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))

    # Run ngspice and fail on any error but a failed measure
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line) and not MEASURE_FAILED.match(line)]
    assert done.returncode == 0 and not errors, f"ngspice failed in {folder}: exit {done.returncode}, {errors[:3]}"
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
            raise AssertionError(f"garbled figure line: {line!r}")
        figures[name[1]] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise AssertionError(f"no {', '.join(missing)} in the output")
    return figures
