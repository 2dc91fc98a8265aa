"""Load shift bench tests"""

import re
from pathlib import Path

import pytest

from spice import SpiceError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "load_shift.sp"
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
BEHAVIOURAL = ROOT / "tests" / "cases" / "load_shift_latch.sp"
FIGURES = ("offset_loaded_mv", "offset_unloaded_mv", "load_shift_mv")

# The row's limit, the search's resolution and the planted shift, in mV
LIMIT_MV = 0.1
RESOLUTION_MV = 10 / 2**20
PLANT_MV = 0.5


def read_run(text):
    """The bench's figures. The unloaded offset must be there, and the shift comes with the loaded offset or not at all."""
    figures = read_figures(text, ("offset_unloaded_mv",), ("offset_loaded_mv", "load_shift_mv"))
    if ("offset_loaded_mv" in figures) != ("load_shift_mv" in figures):
        raise SpiceError(f"offset_loaded_mv and load_shift_mv must come together, got {sorted(figures)}")

    # Check the shift against the two offsets, each printed to ten digits
    if "load_shift_mv" in figures:
        loaded, unloaded, shift = figures["offset_loaded_mv"], figures["offset_unloaded_mv"], figures["load_shift_mv"]
        if abs(shift - (loaded - unloaded)) > 1e-8 * (abs(loaded) + abs(unloaded) + abs(shift)):
            raise SpiceError(f"load_shift_mv = {shift} is not offset_loaded_mv - offset_unloaded_mv = {loaded - unloaded}")
    return figures


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench on the latch netlist at tt, run once for each planted shift in mV."""
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    runs = {}

    def run(plant_mv):
        if plant_mv not in runs:
            print(f"load shift bench: dplant = {plant_mv:+g} mV")
            text = run_ngspice(tmp_path_factory.mktemp("load_shift"), BENCH, {"dplant": f"{plant_mv * 1e-3:g}"}, NETLIST)
            runs[plant_mv] = text, read_run(text)
            print(f"load shift bench: dplant = {plant_mv:+g} mV gives {runs[plant_mv][1]}")
        return runs[plant_mv]

    return run


def test_shift_is_within_the_limit(bench):
    figures = bench(0)[1]
    assert "load_shift_mv" in figures, "no load_shift_mv without a planted shift"
    shift = figures["load_shift_mv"]
    print(f"load shift: {shift * 1000:+.2f} uV for 10 fF on QA alone, limit +-{LIMIT_MV * 1000:.0f} uV")
    assert abs(shift) <= LIMIT_MV


@pytest.mark.parametrize("plant_mv", [PLANT_MV, -PLANT_MV], ids=["plus", "minus"])
def test_planted_shift_reads_back(bench, plant_mv):
    natural = bench(0)[1]["load_shift_mv"]
    figures = bench(plant_mv)[1]
    assert "load_shift_mv" in figures, f"no load_shift_mv with dplant = {plant_mv:+g} mV"

    # Expect the loaded search to move against the plant
    expected = natural - plant_mv
    print(f"planted {plant_mv:+g} mV: load_shift_mv = {figures['load_shift_mv']:+.6f}, expected {expected:+.6f}")
    assert abs(figures["load_shift_mv"] - expected) <= RESOLUTION_MV + 1e-3


def test_planted_shifts_read_back_with_opposite_signs(bench):
    natural = bench(0)[1]["load_shift_mv"]
    plus = bench(PLANT_MV)[1]["load_shift_mv"] - natural
    minus = bench(-PLANT_MV)[1]["load_shift_mv"] - natural
    print(f"planted +-{PLANT_MV:g} mV: shifts {plus:+.6f} and {minus:+.6f} mV beside the natural one")
    assert plus < 0 < minus


def test_plant_leaves_the_unloaded_search_alone(bench):
    unloaded = [bench(plant_mv)[1]["offset_unloaded_mv"] for plant_mv in (0, PLANT_MV, -PLANT_MV)]
    print(f"unloaded offsets {unloaded} mV")
    assert max(unloaded) - min(unloaded) <= RESOLUTION_MV


@pytest.mark.parametrize("plant_mv, winner", [(6, 1), (-6, -1)], ids=["plus", "minus"])
def test_plant_past_the_window_prints_no_loaded_offset(bench, plant_mv, winner):
    text, figures = bench(plant_mv)
    print(f"planted {plant_mv:+g} mV, past the 5 mV window: figures {sorted(figures)}")
    assert "offset_loaded_mv" not in figures
    assert "load_shift_mv" not in figures
    assert "offset_unloaded_mv" in figures

    # Check that both window ends gave the same winner
    assert re.search(rf"^qa_loaded 1 gives winners {winner} and {winner} at the window ends$", text, re.M)


# Offsets of the behavioural latch in V. A search that rounded its input to six digits would miss
# the first two by about 9.8 nV, twice its half step.
KNOWN = [("1.55354000811e-3", "plus"), ("-2.22033999559e-3", "minus"), ("4.9e-3", "inside_the_window")]


@pytest.mark.parametrize("offset", [case[0] for case in KNOWN], ids=[case[1] for case in KNOWN])
def test_search_finds_a_known_offset(tmp_path, offset):
    print(f"behavioural latch: offset {offset} V")
    figures = read_run(run_ngspice(tmp_path, BENCH, {"latch_offset": offset}, BEHAVIOURAL))
    print(f"behavioural latch: offset {offset} V gives {figures}")
    for name in ("offset_loaded_mv", "offset_unloaded_mv"):
        assert abs(figures[name] - float(offset) * 1e3) <= RESOLUTION_MV / 2 + 1e-9
    assert abs(figures["load_shift_mv"]) <= 1e-12


@pytest.mark.parametrize("params", [
    {"latch_offset": "5.1e-3"},
    {"latch_offset": "-5.1e-3"},
    {"latch_deadband": "6e-3"},
    {"latch_deadband": "1e-6"},
], ids=["past_plus", "past_minus", "undecided_window_ends", "undecided_step"])
def test_search_without_an_answer_prints_nothing(tmp_path, params):
    print(f"behavioural latch: {params}, expecting no figures")
    text = run_ngspice(tmp_path, BENCH, params, BEHAVIOURAL)
    assert read_figures(text, (), FIGURES) == {}


GOOD = "offset_loaded_mv = -3.724575043e-02\noffset_unloaded_mv = -4.768371582e-06\nload_shift_mv = -3.724098206e-02\n"


def test_parser_reads_ngspice_print_lines():
    assert read_run(GOOD) == {"offset_loaded_mv": -0.03724575043, "offset_unloaded_mv": -4.768371582e-06, "load_shift_mv": -0.03724098206}
    assert read_run("offset_unloaded_mv = -4.768371582e-06\n") == {"offset_unloaded_mv": -4.768371582e-06}


@pytest.mark.parametrize("old, new", [
    ("-3.724575043e-02\n", "-3.724575043e-02x\n"),
    ("-4.768371582e-06\n", "nan\n"),
    ("load_shift_mv =", "load_shift_mv:"),
    ("-3.724098206e-02\n", "\n"),
    ("load_shift_mv = -3.724098206e-02\n", "load_shift_mv = -3.724098206e-02\nload_shift_mv = -3.724098206e-02\n"),
], ids=["trailing_junk", "nan", "colon", "empty", "twice"])
def test_parser_rejects_a_garbled_line(old, new):
    text = GOOD.replace(old, new)
    print(f"parser: garbled {old!r} as {new!r}")
    with pytest.raises(SpiceError, match="garbled"):
        read_run(text)


@pytest.mark.parametrize("text, message", [
    ("", "no offset_unloaded_mv"),
    (GOOD.replace("offset_unloaded_mv = -4.768371582e-06\n", ""), "no offset_unloaded_mv"),
    (GOOD.replace("offset_loaded_mv = -3.724575043e-02\n", ""), "must come together"),
    (GOOD.replace("load_shift_mv = -3.724098206e-02\n", ""), "must come together"),
    (GOOD.replace("-3.724098206e-02", "-3.724098306e-02"), "is not offset_loaded_mv - offset_unloaded_mv"),
], ids=["empty_log", "no_unloaded", "no_loaded", "no_shift", "shift_off"])
def test_parser_rejects_a_missing_or_inconsistent_line(text, message):
    print(f"parser: expecting {message!r}")
    with pytest.raises(SpiceError, match=message):
        read_run(text)
