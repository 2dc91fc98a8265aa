"""Foot node junction check tests"""

import random
import re
from pathlib import Path

import klayout.db as db
import pytest

from maglatchlib import foot_junction, pdk
from maglatchlib.cells import LatchSizes, build_latch
from maglatchlib.foot_junction import (BENCHES, CHARGE_DECK, DUMMIES_FILE, HAND_RATIO, MODELS, Drawn, JunctionError, Runs,
                                       change, check_flip_corners, check_hand, drawn_copy, drawn_diffusion, dummies_file,
                                       junctions, kit_rules, main, node_terminals, read_devices, share, signoff_corners,
                                       table, totals)
from maglatchlib.ngspice import read_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]

# Write a made-up extracted latch
# F carries two pair fingers, a foot finger, a dummy that holds the node's whole diffusion
# and a dummy written with as=0, which the kit fills with its own figures.
HEAD = ["* latch, extracted by Magic", ".subckt latch VDD VSS CLK PREA PREB A B QA QB"]
DEVICES = [
    "X1 VDD A B VDD sg13_lv_pmos ad=0.209p pd=1.48u as=0.209p ps=1.48u w=1.1u l=0.13u pre_layout=0",
    "X2 A B f VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.18u pre_layout=0",
    "X3 f A B VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u l=0.18u pre_layout=0",
    "X4 f CLK VSS VSS sg13_lv_nmos ad=66.5f pd=0.73u as=0.119p ps=1.38u w=0.35u l=0.13u pre_layout=0",
    "X5 f f f VSS sg13_lv_nmos ad=0.544p pd=3.88u as=5.088p ps=55.52u w=1.6u l=0.18u pre_layout=0",
    "X6 f f f VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0 ps=0 w=1.6u l=0.18u pre_layout=0",
    "X7 na A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u\n+ w=0.3u l=0.13u pre_layout=0",
]
TAIL = ["Cw0 A B 3e-15", "Cw1 A f 1.2e-15", ".ends latch"]


def netlist(devices=DEVICES):
    return "\n".join(HEAD + list(devices) + TAIL) + "\n"


MADE_UP = netlist()

# Work out what each terminal on F carries by hand, in um2 and um
# X6 has as=0, so the kit writes 1.6 x 0.34 = 0.544 um2 and 2 x (1.6 + 0.34) = 3.88 um on both sides.
EXPECTED = {("X2", "source"): (0.304, 1.98), ("X3", "drain"): (0.304, 1.98), ("X4", "drain"): (0.0665, 0.73),
            ("X5", "drain"): (0.544, 3.88), ("X5", "source"): (5.088, 55.52),
            ("X6", "drain"): (0.544, 3.88), ("X6", "source"): (0.544, 3.88)}

# Take a drawn F of two inner strips of 1.6 by 0.38 um, two end strips of 1.6 by 0.34 um and the foot's half strip
DRAWN = Drawn(area=(2 * 0.608 + 2 * 0.544 + 0.0665) * 1e-12, perimeter=(2 * 3.96 + 2 * 3.88 + 0.73) * 1e-6,
              gate_edge=0.0, strips=5)


@pytest.fixture(scope="module")
def rules():
    return {model: kit_rules(model) for model in MODELS}


def found(terminals):
    return {(terminal.device, terminal.terminal): (round(terminal.area * 1e12, 6), round(terminal.perimeter * 1e6, 6))
            for terminal in terminals}


@pytest.mark.parametrize("order", ["as_written", "reversed", "shuffled", "f_devices_last"])
def test_terminals_on_f_are_found_in_any_order(rules, order):
    devices = list(DEVICES)
    if order == "reversed":
        devices.reverse()
    elif order == "shuffled":
        random.Random(7).shuffle(devices)
    elif order == "f_devices_last":
        devices.sort(key=lambda line: " f " in f" {line} ")
    terminals = node_terminals(read_devices(netlist(devices)), rules)
    print(f"order {order}: {[line.split()[0] for line in devices]} -> {sorted(found(terminals))}")
    assert found(terminals) == EXPECTED
    area, perimeter = totals(terminals)
    assert area == pytest.approx(sum(value[0] for value in EXPECTED.values()) * 1e-12, rel=1e-9)
    assert perimeter == pytest.approx(sum(value[1] for value in EXPECTED.values()) * 1e-6, rel=1e-9)


@pytest.mark.parametrize("width, fingers, expected", [
    ("1.6u", 1, {"as": 0.544, "ad": 0.544, "ps": 3.88, "pd": 3.88}),
    ("0.7u", 2, {"as": 0.238, "ad": 0.133, "ps": 2.76, "pd": 1.46}),
], ids=["one_finger", "two_fingers"])
def test_as_zero_takes_the_kits_figures(rules, width, fingers, expected):
    # Work out 0.35 x 2 x 0.34, 0.35 x 0.38, 2 x (2 x 0.35 + 2 x 0.34) and 2 x (0.35 + 0.38) for two fingers
    line = f"X9 f f f VSS sg13_lv_nmos ad=0.304p pd=1.98u as=0 ps=0 w={width} l=0.18u ng={fingers}"
    device = read_devices(netlist([line]))[0]
    figures = junctions(device, rules)
    print(f"kit's figures for w={width}, ng={fingers}: {figures}")
    for key, value in expected.items():
        assert figures[key] * (1e12 if key in ("as", "ad") else 1e6) == pytest.approx(value, rel=1e-9)


def test_as_zero_simulates_as_the_kits_figures(tmp_path):
    # Compare the junction capacitance of a dummy written with as=0 and with the kit's figures written out
    lines = ["* Dummy junctions", "Vnode node 0 DC 0.6 AC 1"]
    # Take as at the kit's limit of 1e-50 and just past it, where the written figures hold
    cases = {"zero": "ad=0.304p pd=1.98u as=0 ps=0", "kit": "ad=0.544p pd=3.88u as=0.544p ps=3.88u",
             "at_limit": "ad=0.304p pd=1.98u as=1e-50 ps=1e-50", "past_limit": "ad=0.304p pd=1.98u as=1e-49 ps=1e-49"}
    for name, junction in cases.items():
        lines += [f"V{name} node n{name} 0", f"X{name} n{name} n{name} n{name} 0 sg13_lv_nmos {junction} w=1.6u l=0.18u"]
    lines += [".control", "ac lin 1 1meg 1meg"] + [f"let c_{name}_af = imag(i(v{name})) / (2 * pi * 1e6) * 1e18\nprint c_{name}_af"
                                                   for name in cases] + [".endc"]
    deck = tmp_path / "dummy.sp"
    deck.write_text("\n".join(lines) + "\n")
    figures = read_figures(run_deck(tmp_path / "run", deck), [f"c_{name}_af" for name in cases])
    print(f"dummy capacitance in aF: {figures}")
    assert figures["c_kit_af"] > 0
    assert figures["c_zero_af"] == pytest.approx(figures["c_kit_af"], rel=1e-6)
    assert figures["c_at_limit_af"] == pytest.approx(figures["c_kit_af"], rel=1e-6)
    assert figures["c_past_limit_af"] < 0.9 * figures["c_kit_af"]

    # Expect the check to read the same sides of the limit
    rules = {model: kit_rules(model) for model in MODELS}
    for name, kit in (("at_limit", True), ("past_limit", False)):
        device = read_devices(netlist([f"X1 f f f VSS sg13_lv_nmos {cases[name]} w=1.6u l=0.18u"]))[0]
        assert (junctions(device, rules)["as"] > 1e-13) == kit


def test_copy_totals_equal_the_drawn_figures(rules):
    copy, before, after = drawn_copy(MADE_UP, DRAWN, rules)
    print(copy)

    # Sum the copy's F terminals from its text
    area = perimeter = 0.0
    for line in copy.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or len(words) < 6:
            continue
        values = dict(word.split("=") for word in words[6:])
        for index, (area_key, perimeter_key) in ((1, ("ad", "pd")), (3, ("as", "ps"))):
            if words[index] == "f":
                area += float(values[area_key].rstrip("pf")) * (1e-3 if values[area_key].endswith("f") else 1)
                perimeter += float(values[perimeter_key].rstrip("u"))
    print(f"copy: {area:.6f} um2, {perimeter:.4f} um on F, drawn {DRAWN.area * 1e12:.6f} um2, {DRAWN.perimeter * 1e6:.4f} um")
    assert area == pytest.approx(DRAWN.area * 1e12, rel=1e-6)
    assert perimeter == pytest.approx(DRAWN.perimeter * 1e6, rel=1e-6)

    # Expect the channel devices unchanged and the two dummies alike
    shares = found(after)
    for key in (("X2", "source"), ("X3", "drain"), ("X4", "drain")):
        assert shares[key] == EXPECTED[key]
    dummy = ((DRAWN.area * 1e12 - 0.304 * 2 - 0.0665) / 4, (DRAWN.perimeter * 1e6 - 1.98 * 2 - 0.73) / 4)
    for key in (("X5", "drain"), ("X5", "source"), ("X6", "drain"), ("X6", "source")):
        assert shares[key] == pytest.approx(dummy, rel=1e-6)

    # Expect every line off F as it was, and no as=0 left on F
    untouched = [line for line in copy.splitlines() if not re.match(r"X[2-6] ", line)]
    assert untouched == [line for line in MADE_UP.splitlines() if not re.match(r"X[2-6] ", line)]
    assert "as=0 " not in copy


@pytest.mark.parametrize("margin, fails", [(-1e-3, True), (1e-3, False)], ids=["just_under_the_channel_devices", "just_over"])
def test_drawn_area_under_the_channel_devices_fails(rules, margin, fails):
    kept = (0.304 * 2 + 0.0665) * 1e-12
    drawn = Drawn(kept * (1 + margin), DRAWN.perimeter, 0.0, 5)
    print(f"drawn {drawn.area * 1e12:.6f} um2 against {kept * 1e12:.6f} um2 kept, {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(JunctionError, match="already carry"):
            share(read_devices(MADE_UP), rules, drawn)
    else:
        values = share(read_devices(MADE_UP), rules, drawn)
        assert values["X5"]["as"] > 0


@pytest.mark.parametrize("text, message", [
    (netlist([DEVICES[0], DEVICES[-1]]), "no device drain or source on F"),
    (MADE_UP.replace("as=0.304p ps=1.98u w=1.6u l=0.18u pre_layout=0\nX3", "as=0.3x4p ps=1.98u w=1.6u l=0.18u pre_layout=0\nX3"),
     "X2: garbled device line, as"),
    (MADE_UP.replace("X3 f A B VSS sg13_lv_nmos", "X3 f A VSS sg13_lv_nmos"), "X3: garbled device line"),
    (MADE_UP.replace("X4 f CLK VSS VSS sg13_lv_nmos ad=66.5f", "X4 f CLK VSS VSS sg13_lv_nmos ad=66.5f VSS"), "X4: garbled device line"),
    (MADE_UP.replace("pd=0.73u as=0.119p", "pd= as=0.119p"), "X4: garbled parameter"),
    (MADE_UP.replace(".subckt latch", ".subckt other"), "no .subckt latch"),
    (MADE_UP.replace("X5 f f f VSS", "X5 f f f f"), "X5: bulk on F"),
    (MADE_UP.replace("Cw0 A B 3e-15", "E1 A 0 B 0 1"), "E1: unknown element"),
], ids=["no_device_on_f", "garbled_number", "missing_net", "net_after_parameters", "empty_value", "no_cell", "bulk_on_f",
        "unknown_element"])
def test_a_bad_netlist_fails(rules, text, message):
    print(f"bad netlist: expecting {message!r}")
    with pytest.raises(JunctionError, match=re.escape(message)):
        node_terminals(read_devices(text), rules)


def test_f_without_a_dummy_fails(rules):
    text = netlist([line for line in DEVICES if not line.startswith(("X5", "X6"))])
    with pytest.raises(JunctionError, match="no dummy device"):
        share(read_devices(text), rules, DRAWN)


def hand_drawn(sizes):
    """F's diffusion of the latch by hand, in um2 and um: the pair's row and the foot's middle strip.

    The pair's row holds 2 ng fingers with a dummy at each end, both tied to F. F takes the
    ng + 1 inner strips that lie between two B-A or A-B fingers or beside a dummy, and both end
    strips. The kit's PCell draws an inner strip 0.38 um long and an end strip 0.34 um.
    """
    width, _, fingers = sizes.pair_n
    finger = float(width.rstrip("u")) / fingers
    foot = float(sizes.foot[0].rstrip("u")) / sizes.foot[2]
    inner, end = 0.38, 0.34
    area = finger * ((fingers + 1) * inner + 2 * end) + foot * inner
    perimeter = (fingers + 1) * 2 * (finger + inner) + 2 * 2 * (finger + end) + 2 * (foot + inner)
    return area, perimeter


@pytest.mark.parametrize("pair_n", [LatchSizes().pair_n, ("4.8u", "0.18u", 4)], ids=["present", "narrow"])
def test_drawn_diffusion_of_the_latch_matches_the_hand_figure(tmp_path, pair_n):
    sizes = LatchSizes(pair_n=pair_n)
    path = tmp_path / "latch.gds"
    latch = build_latch(pdk.new_layout(), sizes)
    latch.cell.write(str(path))
    drawn = drawn_diffusion(path)
    area, perimeter = hand_drawn(sizes)
    print(f"latch with pair {pair_n}: drawn {drawn.area * 1e12:.4f} um2, {drawn.perimeter * 1e6:.3f} um in {drawn.strips} "
          f"strips, by hand {area:.4f} um2, {perimeter:.3f} um")
    assert drawn.area * 1e12 == pytest.approx(area, rel=1e-6)
    assert drawn.perimeter * 1e6 == pytest.approx(perimeter, rel=1e-6)
    assert drawn.strips == 8


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(JunctionError, match="no such file"):
        drawn_diffusion(tmp_path / "missing.gds")


def test_a_layout_without_the_clock_label_fails(tmp_path):
    latch = build_latch(pdk.new_layout())
    layer = latch.layout.find_layer(*pdk.LAYERS["Metal4.text"])
    for shape in list(latch.cell.shapes(layer).each()):
        if shape.is_text() and shape.text_string == "CLK":
            latch.cell.shapes(layer).erase(shape)
    path = tmp_path / "latch.gds"
    latch.cell.write(str(path))
    with pytest.raises(JunctionError, match="no CLK label"):
        drawn_diffusion(path)


def test_a_layout_whose_clock_gates_touch_no_f_fails(tmp_path):
    # Move the CLK label onto the VSS rail
    latch = build_latch(pdk.new_layout())
    layer = latch.layout.find_layer(*pdk.LAYERS["Metal4.text"])
    for shape in list(latch.cell.shapes(layer).each()):
        if shape.is_text() and shape.text_string == "CLK":
            latch.cell.shapes(layer).erase(shape)
    rail = latch.layout.find_layer(*pdk.LAYERS["Metal1.text"])
    latch.cell.shapes(rail).insert(db.DText("CLK", 0, 0.24))
    path = tmp_path / "latch.gds"
    latch.cell.write(str(path))
    with pytest.raises(JunctionError, match="nets beside the clock's NMOS gates"):
        drawn_diffusion(path)


@pytest.mark.parametrize("factor, fails", [(HAND_RATIO[0] * 0.999, True), (HAND_RATIO[0] * 1.001, False),
                                           (HAND_RATIO[1] * 0.999, False), (HAND_RATIO[1] * 1.001, True)],
                         ids=["under_past", "under_inside", "over_inside", "over_past"])
def test_hand_energy_change_must_lie_near_the_runs(factor, fails):
    print(f"hand at {factor:.4f} times the run's change, {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(JunctionError, match="hand figure of the energy change"):
            check_hand(6.0 * factor, 6.0)
    else:
        assert check_hand(6.0 * factor, 6.0) == pytest.approx(factor)


@pytest.mark.parametrize("run", [0.0, -1.0], ids=["no_change", "copy_higher"])
def test_an_energy_change_of_the_wrong_sense_fails(run):
    with pytest.raises(JunctionError, match="not below"):
        check_hand(6.0, run)


def charge(folder, devices, before, after, high=1.0):
    (folder).mkdir(parents=True, exist_ok=True)
    (folder / DUMMIES_FILE).write_text(dummies_file(devices, before, after))
    text = run_deck(folder, BENCHES / CHARGE_DECK, params={"f_low": 0.0, "f_high": high})
    return read_figures(text, ("charge_fc",))["charge_fc"]


def test_charge_bench_reads_only_the_junctions(tmp_path, rules):
    devices = read_devices(MADE_UP)
    copy, before, after = drawn_copy(MADE_UP, DRAWN, rules)
    text = dummies_file(devices, before, after)
    print(text)
    assert text.count(" fe fe fe 0 ") == len(before) and text.count(" fd fd fd 0 ") == len(after)

    # Expect no charge between like sets, and more charge where the extracted set is larger
    same = charge(tmp_path / "same", devices, before, before)
    removed = charge(tmp_path / "removed", devices, before, after)
    added = charge(tmp_path / "added", devices, after, before)
    print(f"charge bench: like sets {same:.6f} fC, extracted over the copy {removed:.4f} fC, the other way {added:.4f} fC")
    assert abs(same) < 1e-6
    assert removed > 0.5 and added == pytest.approx(-removed, rel=1e-6)


@pytest.mark.parametrize("new, old, expected", [(105.8, 109.4, -3.2907), (109.4, 105.8, 3.4026)], ids=["lower", "higher"])
def test_change_keeps_its_sense(new, old, expected):
    print(f"change from {old} to {new}: {change(new, old):+.4f} %")
    assert change(new, old) == pytest.approx(expected, abs=1e-4)


def test_change_from_zero_fails():
    with pytest.raises(JunctionError, match="zero"):
        change(1.0, 0.0)


def test_signoff_corners_are_read():
    corners = signoff_corners()
    print(f"corners: {corners}")
    assert list(corners) == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corners["ss_hot"] == ("ss", 125, 1.2)
    check_flip_corners(corners)


@pytest.mark.parametrize("text, message", [
    ("", "no corners"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n', "a corner without 'temp'"),
    ("[[corner]\n", "Expected"),
], ids=["none", "no_temp", "garbled"])
def test_a_bad_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(JunctionError, match=message):
        signoff_corners(path)


@pytest.mark.parametrize("corners, message", [
    ({"ss_hot": ("ss", 125, 1.2)}, "no corner ff_hot"),
    ({"ss_hot": ("ss", 125, 1.2), "ff_hot": ("ff", 125, 1.26)}, "corner ff_hot is ff, 125 C, 1.26 V"),
], ids=["missing", "other_supply"])
def test_flip_corners_must_match_the_flip_bench(corners, message):
    with pytest.raises(JunctionError, match=message):
        check_flip_corners(corners)


def test_a_failing_flip_run_fails(tmp_path):
    runs = Runs(tmp_path, signoff_corners(), {"extracted": tmp_path / "missing.spice"})
    with pytest.raises(JunctionError, match="flip bench at ff_hot on the extracted netlist exited"):
        runs.flip("extracted", "ff_hot")


def test_table_names_the_command_and_the_commit(rules):
    corners = {"tt": ("tt", 27, 1.2), "ss_hot": ("ss", 125, 1.2), "ff_hot": ("ff", 125, 1.2)}
    copy, before, after = drawn_copy(MADE_UP, DRAWN, rules)
    figures = {}
    for label, scale in (("extracted", 1.0), ("drawn", 0.97)):
        for corner in corners:
            figures[(label, "tau", corner)] = 50.0 * scale
            figures[(label, "energy", corner)] = 110.0 * scale
        for corner in foot_junction.FLIP_CORNERS:
            figures[(label, "flip", corner)] = {"noise_mv": 1.5 * scale, "noise_se_mv": 0.08}
    for corner in foot_junction.HAND_CORNERS:
        figures[("extracted", "hand", corner)] = {"f_low_v": 0.0, "f_high_v": 0.964, "charge_fc": 5.0, "energy_fj": 6.0}
    for corner in foot_junction.CAPACITANCE_CORNERS:
        figures[("extracted", "moving", corner)] = {"A": 26.0e-15, "B": 26.1e-15}
        figures[("extracted", "held", corner)] = {"A": 30.7e-15, "B": 30.8e-15}
    text = table(corners, DRAWN, before, after, figures, "python -m maglatchlib.foot_junction latch.spice", "abc1234")
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".. Generated by python -m maglatchlib.foot_junction latch.spice at commit abc1234; do not edit."
    assert "   * - X6 drain (kit's figures, as=0)" in lines
    assert lines[lines.index("   * - energy at ss_hot (fJ)") + 1:][:3] == ["     - 110.00", "     - 106.70", "     - -3.00"]
    assert lines[lines.index("   * - noise at ff_hot (mV)") + 1] == "     - 1.500 ± 0.080"
    hand = lines.index("   * - tt")
    assert lines[hand + 1:][:5] == ["     - 0.000 to 0.964", "     - 5.00", "     - 6.00", "     - 3.30", "     - 1.818"]
    assert lines[lines.index("   * - tt", hand + 1) + 1:][:4] == ["     - 26.00", "     - 30.70", "     - 26.10", "     - 30.80"]


def test_command_fails_without_a_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), "--layout", str(tmp_path / "latch.gds"), "--folder", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
