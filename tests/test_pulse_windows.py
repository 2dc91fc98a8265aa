"""EN window tests of the pulse generator schematic"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from maglatchlib.ngspice import CORNERS, SPECIFICATION_CORNERS, run_deck
from maglatchlib.pulse import check_windows, read_waveforms

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = [ROOT / "build" / "netlist" / "pulse_gen.spice", ROOT / "build" / "netlist" / "latch.spice"]
VDD = 1.2
PERIOD = 62.5e-9
FIRST = 5e-9

# Place the windows: N enabled cycles each, starting at these CK edges
# EN changes 46.875 ns after a rising CK edge, halfway through the low phase, and the
# cycles between windows are long enough for CLK and STB to settle low.
WINDOWS = {1: 2, 2: 5, 50: 9}
EDGES = 61
EN_EDGE = 0.5e-9
EN_DELAY = 46.875e-9

# Hold each pulse to the pulse_width row of the limits
PULSE_MIN, PULSE_MAX = 2.5e-9, 6e-9

# Share three cores among the five corners, one ngspice thread each
WORKERS = min(3, len(os.sched_getaffinity(0)))


def enable_source():
    """The PWL source of EN: low, then high for each window's cycles."""
    points = [(0.0, 0.0)]
    for count, first in sorted(WINDOWS.items(), key=lambda item: item[1]):
        rise = FIRST + (first - 1) * PERIOD + EN_DELAY
        fall = FIRST + (first + count - 1) * PERIOD + EN_DELAY
        points += [(rise, 0.0), (rise + EN_EDGE, VDD), (fall, VDD), (fall + EN_EDGE, 0.0)]
    return "Ven EN 0 PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def write_deck(folder):
    """A deck with the bench's circuit, EN in windows, and the waveforms written to pulse.dat."""
    stop = FIRST + (EDGES - 1) * PERIOD + 1e-9
    lines = [
        "* EN window run",
        f'.include "{ROOT / "benches" / "pulse_circuit.inc"}"',
        enable_source(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"tran 93p {stop:.6g}",
        "wrdata pulse.dat v(ck) v(en) v(clk) v(stb) v(vdd) i(vsupply)",
        ".endc",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "windows.sp"
    deck.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(path.read_text() for path in NETLISTS))
    return deck, cells


def enabled_cycles():
    return {first + k for count, first in WINDOWS.items() for k in range(count)}


def report(waves):
    return check_windows(waves, enabled_cycles(), EDGES, PULSE_MIN, PULSE_MAX)


def run_corner(folder, corner):
    process, temp = CORNERS[corner]
    deck, cells = write_deck(folder)
    run_deck(folder, deck, netlist=cells, process=process, temp=temp, vdd=VDD, res="typ", cap="typ")
    return read_waveforms(folder / "pulse.dat")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Waveforms of every corner of the limits file, run in parallel."""
    for path in NETLISTS:
        if not path.is_file():
            pytest.fail(f"no netlist {path.relative_to(ROOT)}: run make netlists")
    base = tmp_path_factory.mktemp("windows")
    print(f"windows: {len(SPECIFICATION_CORNERS)} corners on {WORKERS} workers")
    with ThreadPoolExecutor(WORKERS) as pool:
        done = pool.map(lambda corner: (corner, run_corner(base / corner, corner)), SPECIFICATION_CORNERS)
        return dict(done)


@pytest.mark.parametrize("corner", SPECIFICATION_CORNERS)
@pytest.mark.parametrize("count", sorted(WINDOWS))
def test_window_gives_exactly_its_pulses_and_strobes(runs, corner, count):
    print(f"windows: {corner}, {count} enabled cycles from cycle {WINDOWS[count]}")
    result = report(runs[corner])
    window = list(range(WINDOWS[count], WINDOWS[count] + count))
    assert [cycle for cycle in sorted(result.widths) if cycle in window] == window
    assert all(PULSE_MIN <= result.widths[cycle] <= PULSE_MAX for cycle in window)
    assert [cycle for cycle in result.strobes if cycle in window] == window
    assert [fault for fault in result.faults if any(fault.startswith(f"cycle {cycle}:") for cycle in window)] == []


@pytest.mark.parametrize("corner", SPECIFICATION_CORNERS)
def test_nothing_outside_the_windows(runs, corner):
    print(f"windows: {corner}, no CLK pulse, strobe or runt outside the windows")
    result = report(runs[corner])
    enabled = enabled_cycles()
    assert [cycle for cycle in sorted(result.widths) if cycle not in enabled] == []
    assert [cycle for cycle in result.strobes if cycle not in enabled] == []
    assert result.faults == []
