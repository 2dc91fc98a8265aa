"""First buffer stage study tests"""

from pathlib import Path

import pytest

from maglatchlib import buffer_study
from maglatchlib.buffer_study import PRESENT, Study, StudyError, first_stage_lines, resize_first_stage
from maglatchlib.ngspice import read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
SELF_BIASED = ROOT / "tests" / "cases" / "self_biased_inverter.sp"
TRIP = ROOT / "benches" / "hand_model_op.sp"

# Write a made-up extracted netlist
# Device lines as Magic writes them, with a pair device and a dummy beside the first stage.
EXTRACTED = """* latch, extracted by Magic
.subckt latch VDD VSS CLK PREA PREB A B QA QB
X0 VDD B nb VDD sg13_lv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 VDD A B VDD sg13_lv_pmos ad=0.209p pd=1.48u as=0.209p ps=1.48u w=1.1u l=0.13u pre_layout=0
X3 na A VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 na A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X13 f f f VSS sg13_lv_nmos ad=0.544p pd=3.88u as=5.088p ps=55.52u w=1.6u l=0.18u pre_layout=0
X15 VSS B nb VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
.ends
"""


def test_first_stage_found_in_an_extracted_netlist():
    lines = first_stage_lines(EXTRACTED)
    print(f"first stage: lines {lines}")
    assert [EXTRACTED.splitlines()[index].split()[0] for index in lines] == ["X0", "X3", "X4", "X15"]


def test_first_stage_found_in_the_schematic_netlist():
    text = NETLIST.read_text()
    names = sorted(text.splitlines()[index].split()[0] for index in first_stage_lines(text))
    print(f"first stage: {names}")
    assert names == ["XMNA1", "XMNB1", "XMPA1", "XMPB1"]


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("X4 na A VSS", "X4 na QA VSS"), "no first-stage device: sg13_lv_nmos with gate A"),
    (EXTRACTED.replace(".ends", "X99 na A VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends"), "two first-stage sg13_lv_nmos devices with gate A"),
    ("", "no first-stage device"),
], ids=["missing", "duplicate", "empty"])
def test_first_stage_refuses_a_bad_netlist(text, message):
    print(f"first stage: expecting {message!r}")
    with pytest.raises(StudyError, match=message):
        first_stage_lines(text)


def test_resize_sets_both_kinds_and_drops_the_junctions():
    text = resize_first_stage(EXTRACTED, ("0.8u", "0.13u", "0.15u", "0.5u"))
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    print(f"resized: {lines['X3']!r}, {lines['X4']!r}")
    assert "w=0.15u l=0.5u" in lines["X0"] and "w=0.15u l=0.5u" in lines["X3"]
    assert "w=0.8u l=0.13u" in lines["X4"] and "w=0.8u l=0.13u" in lines["X15"]
    assert "ad=" not in lines["X3"] and "ps=" not in lines["X4"]
    assert lines["X1"] == EXTRACTED.splitlines()[3]


def test_resize_refuses_a_line_without_sizes():
    with pytest.raises(StudyError, match="no w= and l="):
        resize_first_stage(EXTRACTED.replace("X4 na A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u",
                                             "X4 na A VSS VSS sg13_lv_nmos"), PRESENT)


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no latch netlist {NETLIST}; make test netlists it first")
    return Study(NETLIST, tmp_path_factory.mktemp("buffer_study"))


@pytest.mark.parametrize("size", [PRESENT, ("0.8u", "0.13u", "0.15u", "0.5u"), ("0.15u", "2u", "4u", "0.13u")],
                         ids=["present", "low", "high"])
def test_threshold_agrees_with_a_self_biased_inverter(study, size, tmp_path):
    # Hold the sweep's threshold against the tied inverter's operating point
    threshold = study.threshold(size, "tt")
    wn, ln, wp, lp = size
    text = run_deck(tmp_path, SELF_BIASED, params={"n_width": wn, "n_length": ln, "p_width": wp, "p_length": lp})
    tied = read_figures(text, ("tied_v",))["tied_v"]
    print(f"threshold: {buffer_study.label(size)}: sweep {threshold:.4f} V, tied inverter {tied:.4f} V")
    assert threshold == pytest.approx(tied, abs=2e-3)


def test_threshold_follows_the_skew_in_both_orders(study):
    low = study.threshold(("0.8u", "0.13u", "0.15u", "0.5u"), "tt")
    high = study.threshold(("0.15u", "2u", "4u", "0.13u"), "tt")
    print(f"threshold: strong n {low:.3f} V, strong p {high:.3f} V")
    assert low < 0.5 < 0.7 < high


def test_common_mode_sits_near_the_trip_voltage(study, tmp_path):
    # Hold the regeneration's common mode against the tied latch's trip voltage
    low = study.common_low("tt")
    trip = read_figures(run_deck(tmp_path, TRIP, netlist=NETLIST), ("trip_v",))["trip_v"]
    print(f"common mode: lowest {low:.4f} V during regeneration, trip voltage {trip:.4f} V")
    assert low == pytest.approx(trip, abs=0.02)


def test_chain_sees_a_winner_that_switches(study):
    # Plant a first stage whose threshold lies far above the common mode
    # Its winner's NA must then rise past half the supply, which the present stage's must not.
    present = study.chain(PRESENT, "tt")
    high = study.chain(("0.15u", "2u", "4u", "0.13u"), "tt")
    print(f"chain: winner's NA peak {present['winner_na_v']:.3f} V present, {high['winner_na_v']:.3f} V with a high threshold")
    assert present["winner_na_v"] < 0.3
    assert high["winner_na_v"] > 0.6
    assert high["winner_qa_v"] < present["winner_qa_v"] - 0.5


def test_command_refuses_a_bad_size(capsys):
    with pytest.raises(SystemExit):
        buffer_study.main([str(NETLIST), "--sizes", "0.8u/0.13u/0.15u"])
    assert "is not WN/LN/WP/LP" in capsys.readouterr().err


def test_command_refuses_a_missing_netlist(tmp_path, capsys):
    status = buffer_study.main([str(tmp_path / "missing.spice"), "--folder", str(tmp_path)])
    assert status == 1
    assert "no netlist" in capsys.readouterr().err
