"""Offset bench tests"""

import re
from pathlib import Path

import pytest

from maglatchlib.offset_compare import AGREEMENT_MV, timed_offset
from spice import SpiceError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "offset.sp"
FULL_BENCH = ROOT / "benches" / "offset_full.sp"
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
BEHAVIOURAL = ROOT / "tests" / "cases" / "load_shift_latch.sp"
PORTS = "VDD VSS CLK PREA PREB A B QA QB"

# The search's last step in mV, the same in every bracket, and the ten printed digits' rounding
RESOLUTION_MV = 80 / 2**13
PRINT_MV = 1e-7

# The brackets in V, the first and its two widenings
BRACKETS = (0.04, 0.16, 0.64)

# The fixed extra rail differences in mV, and how closely the offset must follow them
EXTRA_MV = 20
EXTRA_TOLERANCE_MV = 0.01

# The seeds on which the full-length search and this one must agree, within offset_compare's bound
AGREEMENT_SEEDS = (1, 2, 3)


def read_window_ends(text):
    """The winners that the search printed for the low and high ends of each bracket it tried, in order."""
    ends = re.findall(r"^window ends give winners (\S+) and (\S+)$", text, re.M)
    if not ends:
        raise SpiceError("expected a window-end line, got none")
    winners = []
    for pair in ends:
        try:
            low, high = (int(winner) for winner in pair)
        except ValueError:
            raise SpiceError(f"garbled window-end line: winners {pair}") from None
        if low not in (-1, 0, 1) or high not in (-1, 0, 1):
            raise SpiceError(f"garbled window-end line: winners {low} and {high}")
        winners.append((low, high))
    return winners


def read_brackets(text):
    """The half-widths in V of the brackets that the search tried, in order."""
    brackets = re.findall(r"^search bracket \+-(\S+) V in (\d+) steps$", text, re.M)
    try:
        return [float(span) for span, _ in brackets]
    except ValueError:
        raise SpiceError(f"garbled bracket line: {brackets}") from None


def read_offset(text):
    """The offset in mV of a complete search, which must be there."""
    return read_figures(text, ("offset_mv",))["offset_mv"]


def run_behavioural(folder, params):
    """The bench on the behavioural latch, with the brackets and window ends it printed."""
    text = run_ngspice(folder, BENCH, params, BEHAVIOURAL)
    brackets, ends = read_brackets(text), read_window_ends(text)
    print(f"behavioural latch: {params}: brackets {brackets} V, window ends {ends}, "
          f"figures {read_figures(text, (), ('offset_mv',))}")
    assert len(brackets) == len(ends)
    return text, brackets, ends


# Offsets of the behavioural latch in V: both signs in each bracket, just past each bracket's end, and near the widest end
KNOWN = [
    ("0.0123456789", "first_plus", 1), ("-0.02", "first_minus", 1),
    ("0.0401", "just_past_40mv", 2), ("-0.0401", "just_past_minus_40mv", 2),
    ("0.123456789", "second_plus", 2), ("-0.1601", "just_past_minus_160mv", 3),
    ("0.3001", "third_plus", 3), ("-0.6399", "near_the_widest_end", 3),
]


@pytest.mark.parametrize("offset, brackets", [case[::2] for case in KNOWN], ids=[case[1] for case in KNOWN])
def test_search_finds_a_known_offset(tmp_path, offset, brackets):
    text, tried, ends = run_behavioural(tmp_path, {"latch_offset": offset})
    found = read_offset(text)
    error = found - float(offset) * 1e3
    print(f"behavioural latch: offset {offset} V gives {found:.10g} mV, off by {error * 1e3:+.3f} uV, "
          f"half step {RESOLUTION_MV / 2 * 1e3:.2f} uV")
    assert tried == pytest.approx(BRACKETS[:brackets])
    assert ends[-1] == (-1, 1)
    assert all(low == high for low, high in ends[:-1])
    assert abs(error) <= RESOLUTION_MV / 2 + PRINT_MV


@pytest.mark.parametrize("offset, winner", [("0.6401", -1), ("-0.6401", 1)], ids=["past_plus", "past_minus"])
def test_offset_past_the_widest_bracket_prints_no_offset(tmp_path, offset, winner):
    print(f"behavioural latch: offset {offset} V, past the widest bracket of 640 mV")
    text, tried, ends = run_behavioural(tmp_path, {"latch_offset": offset})
    assert tried == pytest.approx(BRACKETS)
    assert ends == [(winner, winner)] * 3
    assert read_figures(text, (), ("offset_mv",)) == {}


# Deadbands in V that leave a decision undecided, the brackets tried and the window ends of the last
UNDECIDED = [
    ("both_window_ends", {"latch_deadband": "0.041"}, 1, (0, 0)),
    ("high_window_end", {"latch_offset": "0.0399", "latch_deadband": "2e-4"}, 1, (-1, 0)),
    ("widened_low_end", {"latch_offset": "-0.1599", "latch_deadband": "2e-4"}, 2, (0, 1)),
    ("first_step", {"latch_deadband": "1e-6"}, 1, (-1, 1)),
    ("late_step", {"latch_offset": "0.0123456789", "latch_deadband": "1e-5"}, 1, (-1, 1)),
    ("widened_late_step", {"latch_offset": "0.123456789", "latch_deadband": "1e-5"}, 2, (-1, 1)),
]


@pytest.mark.parametrize("params, brackets, ends", [case[1:] for case in UNDECIDED], ids=[case[0] for case in UNDECIDED])
def test_undecided_search_prints_no_offset(tmp_path, params, brackets, ends):
    text, tried, seen = run_behavioural(tmp_path, params)
    assert tried == pytest.approx(BRACKETS[:brackets])
    assert seen[-1] == ends
    assert read_figures(text, (), ("offset_mv",)) == {}


def test_a_decision_stops_early(tmp_path):
    print("offset bench: each decision on the schematic at tt stops once A and B stand half the supply apart")
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    text = run_ngspice(tmp_path, BENCH, {}, NETLIST)
    stops = re.findall(r"condition met: stop\s+when v\(decision\) ([<>]) ", (tmp_path / "run.log").read_text())
    decisions = 2 + 13
    print(f"offset bench: {len(stops)} early stops in {decisions} decisions, offset {read_offset(text):+.6f} mV")
    assert len(stops) == decisions
    assert set(stops) == {"<", ">"}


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


def test_full_length_search_agrees_on_mismatch_samples(tmp_path):
    print(f"offset bench: this search against the full-length one on the schematic at tt, seeds {AGREEMENT_SEEDS}")
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    for seed in AGREEMENT_SEEDS:
        offsets = {name: timed_offset(tmp_path / f"{name}_{seed}", deck, NETLIST, seed)[0]
                   for name, deck in (("full", FULL_BENCH), ("fast", BENCH))}
        difference = offsets["fast"] - offsets["full"]
        print(f"offset bench: seed {seed}: full {offsets['full']:+.6f} mV, fast {offsets['fast']:+.6f} mV, "
              f"difference {difference * 1e3:+.2f} uV")
        assert abs(offsets["full"]) >= 0.1, "a sample without mismatch cannot show the agreement"
        assert abs(difference) <= AGREEMENT_MV


GOOD = "search bracket +-4.0e-02 V in 13 steps\nwindow ends give winners -1 and -1\n" \
       "search bracket +-1.6e-01 V in 15 steps\nwindow ends give winners -1 and 1\noffset_mv = 1.2345685959e+02\n"


def test_parser_reads_ngspice_lines():
    assert read_offset(GOOD) == 123.45685959
    assert read_window_ends(GOOD) == [(-1, -1), (-1, 1)]
    assert read_brackets(GOOD) == [0.04, 0.16]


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
    ("offset_mv = 1\n", "expected a window-end line, got none"),
    (GOOD.replace("-1 and 1", "-1 and x"), "garbled"),
    (GOOD.replace("-1 and 1", "-1 and 2"), "garbled"),
], ids=["missing", "not_a_number", "not_a_winner"])
def test_parser_rejects_a_missing_or_garbled_window_end_line(text, message):
    print(f"parser: expecting {message!r}")
    with pytest.raises(SpiceError, match=message):
        read_window_ends(text)


def test_parser_rejects_a_garbled_bracket_line():
    with pytest.raises(SpiceError, match="garbled bracket"):
        read_brackets(GOOD.replace("+-4.0e-02 V", "+-4.0e-0x2 V"))
