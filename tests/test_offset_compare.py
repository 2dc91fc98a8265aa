"""Offset comparison tests"""

from pathlib import Path

import pytest

from maglatchlib import offset_compare
from maglatchlib.offset_compare import Sample, summary, timed_offset
from spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
PAST_WINDOW = ROOT / "tests" / "cases" / "offset_split_past_window.sp"


def test_summary_picks_the_largest_difference_in_both_orders():
    samples = [Sample(1, 1.0, 1.002, 10.0, 2.0), Sample(2, -3.0, -3.009, 12.0, 1.0)]
    for order in (samples, samples[::-1]):
        worst, full, fast = summary(order)
        print(f"offset compare: seeds {[sample.seed for sample in order]} give seed {worst.seed}, {full} s and {fast} s")
        assert worst.seed == 2
        assert worst.difference_mv == pytest.approx(-0.009)
        assert (full, fast) == (11.0, 1.5)


def test_summary_refuses_no_samples():
    with pytest.raises(SpiceError, match="no samples"):
        summary([])


def test_a_sample_without_a_value_fails(tmp_path):
    print("offset compare: a behavioural latch past the widest bracket gives no value, which fails")
    with pytest.raises(SpiceError, match="no offset_mv"):
        timed_offset(tmp_path, offset_compare.FAST, PAST_WINDOW, 1)


def test_a_difference_just_past_the_limit_fails(monkeypatch, capsys, tmp_path):
    print("offset compare: a difference of 10.1 uV fails and one of 9.9 uV passes")
    netlist = tmp_path / "latch.spice"
    netlist.write_text("* made-up netlist\n")
    for difference, status in ((0.0101, 1), (0.0099, 0)):
        monkeypatch.setattr(offset_compare, "compare", lambda *args, **kwargs: [Sample(1, 1.0, 1.0 + difference, 4.0, 1.0)])
        assert offset_compare.main([str(netlist), "--samples", "1"]) == status
        print(capsys.readouterr().out.splitlines()[-1])


def test_a_missing_netlist_fails(tmp_path):
    assert offset_compare.main([str(tmp_path / "missing.spice")]) == 1
