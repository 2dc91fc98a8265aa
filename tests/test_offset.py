"""Offset bench tests"""

import re
from pathlib import Path

import pytest

from spice import SpiceError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
BEHAVIOURAL = ROOT / "tests" / "cases" / "load_shift_latch.sp"
PORTS = "VDD VSS CLK PREA PREB A B QA QB"

# The search's resolution in mV, and the ten printed digits' rounding on a figure of up to 300 mV
RESOLUTION_MV = 600 / 2**20
PRINT_MV = 1e-7

# The fixed extra rail differences in mV, and how closely the offset must follow them
EXTRA_MV = 20
EXTRA_TOLERANCE_MV = 0.01


def read_window_ends(text):
    """The winners that the search printed for the low and high ends of its window."""
    ends = re.findall(r"^window ends give winners (\S+) and (\S+)$", text, re.M)
    if len(ends) != 1:
        raise SpiceError(f"expected one window-end line, got {len(ends)}")
    try:
        low, high = (int(winner) for winner in ends[0])
    except ValueError:
        raise SpiceError(f"garbled window-end line: winners {ends[0]}") from None
    if low not in (-1, 0, 1) or high not in (-1, 0, 1):
        raise SpiceError(f"garbled window-end line: winners {low} and {high}")
    return low, high


def read_offset(text):
    """The offset in mV of a complete search, which must be there."""
    return read_figures(text, ("offset_mv",))["offset_mv"]


# Offsets of the behavioural latch in V: both signs, and one just inside the window's high end
KNOWN = [("0.123456789", "plus"), ("-0.2", "minus"), ("0.2999", "near_the_high_end")]


@pytest.mark.parametrize("offset", [case[0] for case in KNOWN], ids=[case[1] for case in KNOWN])
def test_search_finds_a_known_offset(tmp_path, offset):
    print(f"behavioural latch: offset {offset} V")
    text = run_ngspice(tmp_path, BENCH, {"latch_offset": offset}, BEHAVIOURAL)
    found = read_offset(text)
    error = found - float(offset) * 1e3
    print(f"behavioural latch: offset {offset} V gives {found:.10g} mV, off by {error * 1e6:+.3f} nV, half step {RESOLUTION_MV / 2 * 1e6:.1f} nV")
    assert read_window_ends(text) == (-1, 1)
    assert abs(error) <= RESOLUTION_MV / 2 + PRINT_MV


@pytest.mark.parametrize("offset, winner", [("0.3001", -1), ("-0.3001", 1)], ids=["past_plus", "past_minus"])
def test_offset_past_the_window_prints_no_offset(tmp_path, offset, winner):
    print(f"behavioural latch: offset {offset} V, past the 300 mV window")
    text = run_ngspice(tmp_path, BENCH, {"latch_offset": offset}, BEHAVIOURAL)
    ends = read_window_ends(text)
    print(f"behavioural latch: window ends give winners {ends}, figures {read_figures(text, (), ('offset_mv',))}")
    assert ends == (winner, winner)
    assert read_figures(text, (), ("offset_mv",)) == {}


# Deadbands in V that leave a decision undecided, and the window ends that each gives
UNDECIDED = [
    ("both_window_ends", {"latch_deadband": "0.31"}, (0, 0)),
    ("high_window_end", {"latch_offset": "0.2999", "latch_deadband": "2e-4"}, (-1, 0)),
    ("first_step", {"latch_deadband": "1e-6"}, (-1, 1)),
    ("late_step", {"latch_offset": "0.123456789", "latch_deadband": "1e-6"}, (-1, 1)),
]


@pytest.mark.parametrize("params, ends", [case[1:] for case in UNDECIDED], ids=[case[0] for case in UNDECIDED])
def test_undecided_search_prints_no_offset(tmp_path, params, ends):
    print(f"behavioural latch: {params}, expecting no offset_mv")
    text = run_ngspice(tmp_path, BENCH, params, BEHAVIOURAL)
    print(f"behavioural latch: window ends give winners {read_window_ends(text)}")
    assert read_window_ends(text) == ends
    assert read_figures(text, (), ("offset_mv",)) == {}


def write_shifted_netlist(folder, extra_mv):
    """A copy of the latch netlist with a fixed source in series with PREA, which adds extra_mv to the core's PREA - PREB."""
    text = NETLIST.read_text()
    lines = re.findall(r"^\.subckt latch\b.*$", text, re.M | re.I)
    assert lines == [f".subckt latch {PORTS}"], f"the netlist's latch line is {lines}, expected ports {PORTS}"

    # Rename the core and wrap it with the source
    core = re.sub(r"^\.subckt latch\b", ".subckt latch_core", text, flags=re.M | re.I)
    wrapper = [
        f".subckt latch {PORTS}",
        f"Vextra prea_core PREA {extra_mv * 1e-3:g}",
        "Xcore VDD VSS CLK prea_core PREB A B QA QB latch_core",
        ".ends",
    ]
    path = Path(folder) / "latch_shifted.spice"
    path.write_text(core + "\n" + "\n".join(wrapper) + "\n")
    return path


@pytest.fixture(scope="module")
def real_offsets(tmp_path_factory):
    """The bench's offset in mV on the latch netlist at tt, plain and with each extra rail difference."""
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    offsets = {}
    for extra_mv in (0, EXTRA_MV, -EXTRA_MV):
        folder = tmp_path_factory.mktemp("offset")
        netlist = NETLIST if extra_mv == 0 else write_shifted_netlist(folder, extra_mv)
        print(f"offset bench: extra rail difference {extra_mv:+g} mV")
        text = run_ngspice(folder, BENCH, {}, netlist)
        offsets[extra_mv] = read_offset(text)
        print(f"offset bench: extra {extra_mv:+g} mV gives offset_mv = {offsets[extra_mv]:+.10g}, window ends {read_window_ends(text)}")
    return offsets


def test_plain_latch_is_balanced(real_offsets):
    # Expect a balanced latch
    # The schematic's two halves are identical, so the offset lies within one step of zero.
    print(f"offset bench: plain latch at tt, offset {real_offsets[0]:+.6f} mV, step {RESOLUTION_MV:.6f} mV")
    assert abs(real_offsets[0]) <= RESOLUTION_MV


@pytest.mark.parametrize("extra_mv", [EXTRA_MV, -EXTRA_MV], ids=["plus", "minus"])
def test_extra_rail_difference_moves_the_offset(real_offsets, extra_mv):
    moved = real_offsets[extra_mv] - real_offsets[0]
    print(f"offset bench: extra {extra_mv:+g} mV moves the offset by {moved:+.6f} mV, expected {-extra_mv:+g} mV")
    assert abs(moved + extra_mv) <= EXTRA_TOLERANCE_MV


GOOD = "window ends give winners -1 and 1\noffset_mv = 1.2345685959e+02\n"


def test_parser_reads_ngspice_lines():
    assert read_offset(GOOD) == 123.45685959
    assert read_window_ends(GOOD) == (-1, 1)


@pytest.mark.parametrize("old, new", [
    ("1.2345685959e+02\n", "1.2345685959e+02x\n"),
    ("1.2345685959e+02\n", "nan\n"),
    ("offset_mv =", "offset_mv:"),
    ("1.2345685959e+02\n", "\n"),
    ("offset_mv = 1.2345685959e+02\n", "offset_mv = 1.2345685959e+02\noffset_mv = 1.2345685959e+02\n"),
], ids=["trailing_junk", "nan", "colon", "empty", "twice"])
def test_parser_rejects_a_garbled_offset(old, new):
    print(f"parser: garbled {old!r} as {new!r}")
    with pytest.raises(SpiceError, match="garbled"):
        read_offset(GOOD.replace(old, new))


@pytest.mark.parametrize("text", ["", "window ends give winners -1 and 1\n", "offset_mvx = 1.2\n"],
                         ids=["empty_log", "no_offset", "other_name"])
def test_parser_rejects_a_missing_offset(text):
    print("parser: missing offset_mv")
    with pytest.raises(SpiceError, match="no offset_mv"):
        read_offset(text)


@pytest.mark.parametrize("text, message", [
    ("offset_mv = 1\n", "expected one window-end line, got 0"),
    (GOOD + GOOD, "expected one window-end line, got 2"),
    (GOOD.replace("-1 and 1", "-1 and x"), "garbled"),
    (GOOD.replace("-1 and 1", "-1 and 2"), "garbled"),
], ids=["missing", "twice", "not_a_number", "not_a_winner"])
def test_parser_rejects_a_missing_or_garbled_window_end_line(text, message):
    print(f"parser: expecting {message!r}")
    with pytest.raises(SpiceError, match=message):
        read_window_ends(text)
