"""Energy split tests"""

import re
from pathlib import Path

import pytest

from maglatchlib import energy_split
from maglatchlib.energy_split import (BENCH_FIGURES, CAPACITANCE_DECK, CAPACITANCE_FIGURES, PART_FIGURES, SPLIT_FIGURES,
                                      Split, SplitError, check_match, check_parts, classify, device_capacitance,
                                      devices_file, devices_only, hand_node_energy, main, node_wiring, read_netlist,
                                      read_split, report, run_corner, run_split, spice_number, table)
from spice import SpiceError, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
KNOWN = ROOT / "tests" / "cases" / "energy_split_known.spice"
LINEAR_NODES = ROOT / "tests" / "cases" / "energy_split_linear_nodes.spice"

VDD = 1.2
PERIOD = 62.5e-9

# A latch drawn as the extracted netlist draws it: fingers in either orientation, a dummy of each kind
MADE_UP = """* made-up latch
.subckt latch VDD VSS CLK PREA PREB A B QA QB
XP1 A B VDD VDD sg13_lv_pmos w=1.1u l=0.13u
XP2 VDD A B VDD sg13_lv_pmos w=1.1u l=0.13u
XP3 VDD B A VDD sg13_lv_pmos w=1.1u l=0.13u
XN1 A B f VSS sg13_lv_nmos w=1.6u l=0.18u
XN2 f A B VSS sg13_lv_nmos w=1.6u l=0.18u
XF f CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XPA PREA CLK A VDD sg13_lv_pmos w=0.5u l=0.13u
XPB B CLK PREB VDD sg13_lv_pmos w=0.5u l=0.13u
XA1 na A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XA2 na A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XA3 VDD na QA VDD sg13_lv_pmos w=0.3u l=0.13u
XA4 VSS na QA VSS sg13_lv_nmos w=0.3u l=0.13u
XB1 VDD B nb VDD sg13_lv_pmos w=0.3u l=0.13u
XB2 VSS B nb VSS sg13_lv_nmos w=0.3u l=0.13u
XB3 QB nb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XB4 QB nb VSS VSS sg13_lv_nmos
+ w=0.3u l=0.13u
XD1 VDD VDD VDD VDD sg13_lv_pmos w=1.1u l=0.13u
XD2 f f f VSS sg13_lv_nmos w=1.6u l=0.18u
Cw0 A B 6f
Cw1 A VDD 2.5e-15
Cw2 B VSS 1f
Cw3 A na 0.5f
Cw4 CLK VSS 1f
.ends latch
"""

CLASSES = {
    "XP1": ("pair_pmos", "A"), "XP2": ("pair_pmos", "B"), "XP3": ("pair_pmos", "A"),
    "XN1": ("pair_nmos", "A"), "XN2": ("pair_nmos", "B"), "XF": ("foot", "F"),
    "XPA": ("precharge", "A"), "XPB": ("precharge", "B"),
    "XA1": ("buffer_first", "NA"), "XA2": ("buffer_first", "NA"), "XA3": ("buffer_second", "QA"), "XA4": ("buffer_second", "QA"),
    "XB1": ("buffer_first", "NB"), "XB2": ("buffer_first", "NB"), "XB3": ("buffer_second", "QB"), "XB4": ("buffer_second", "QB"),
    "XD1": ("dummy", "VDD"), "XD2": ("dummy", "F"),
}


def test_made_up_netlist_finds_every_class():
    netlist = read_netlist(MADE_UP)
    classes = classify(netlist.devices)
    for name, found in sorted(classes.items()):
        print(f"classes: {name} {found}")
    assert classes == CLASSES
    assert [capacitor.name for capacitor in netlist.capacitors] == ["Cw0", "Cw1", "Cw2", "Cw3", "Cw4"]


@pytest.mark.parametrize("line, message", [
    ("XODD QA CLK VDD VDD sg13_lv_pmos w=1u l=0.13u", "XODD: unknown device, PMOS with d QA, g CLK, s VDD"),
    ("XLOAD A QA VSS VSS sg13_lv_nmos w=1u l=0.13u", "XLOAD: unknown device"),
    ("XRES A B rppd w=1u l=1u", "XRES: unknown device"),
    ("XSHORT A B VDD sg13_lv_pmos w=1u l=0.13u", "XSHORT: unknown device"),
    ("E1 A 0 B 0 1", "E1: unknown element"),
], ids=["pmos_in_no_class", "nmos_in_no_class", "unknown_model", "three_terminals", "controlled_source"])
def test_an_unknown_device_fails_naming_it(line, message):
    text = MADE_UP.replace(".ends latch", f"{line}\n.ends latch")
    print(f"unknown: {line!r}, expecting {message!r}")
    with pytest.raises(SplitError, match=re.escape(message)):
        classify(read_netlist(text).devices)


@pytest.mark.parametrize("names, message", [
    (["XP2"], "pair_pmos pmos of B"),
    (["XP1", "XP3"], "pair_pmos pmos of A"),
    (["XN1"], "pair_nmos nmos of A"),
    (["XN2"], "pair_nmos nmos of B"),
    (["XPB"], "precharge pmos of B"),
    (["XF"], "foot nmos of F"),
    (["XA1"], "buffer_first pmos of NA"),
    (["XB4"], "buffer_second nmos of QB"),
], ids=["pair_pmos_b", "pair_pmos_a", "pair_nmos_a", "pair_nmos_b", "precharge_b", "foot", "first_stage_a", "second_stage_b"])
def test_a_missing_device_fails_naming_it(names, message):
    lines = MADE_UP.splitlines()
    text = "\n".join(line for line in lines if line.split()[:1] not in [[name] for name in names]) + "\n"
    if "XB4" in names:
        text = text.replace("+ w=0.3u l=0.13u\n", "")
    print(f"missing: {names}, expecting {message!r}")
    with pytest.raises(SplitError, match=f"has no {message}"):
        classify(read_netlist(text).devices)


def test_a_netlist_without_the_cell_fails():
    print("netlist: no .subckt latch")
    with pytest.raises(SplitError, match="no .subckt latch"):
        read_netlist(MADE_UP.replace(".subckt latch", ".subckt nolatch"))


def test_currents_follow_each_device_orientation():
    netlist = read_netlist(MADE_UP)
    text = devices_file(netlist.devices, classify(netlist.devices))
    print(text)
    lines = {line.split()[1]: line for line in text.splitlines() if line.startswith("let ")}

    # Expect a minus where the current enters at the PMOS drain or the NMOS source
    assert "(@n.xdut.xp1.nsg13_lv_pmos[ids] * @n.xdut.xp1.nsg13_lv_pmos[sdint])" in lines["i_pmos_a"]
    assert "(-@n.xdut.xp3.nsg13_lv_pmos[ids] * @n.xdut.xp3.nsg13_lv_pmos[sdint])" in lines["i_pmos_a"]
    assert "(-@n.xdut.xp2.nsg13_lv_pmos[ids] * @n.xdut.xp2.nsg13_lv_pmos[sdint])" in lines["i_pmos_b"]
    assert "(@n.xdut.xn1.nsg13_lv_nmos[ids] * @n.xdut.xn1.nsg13_lv_nmos[sdint])" in lines["i_nmos_a"]
    assert "(-@n.xdut.xn2.nsg13_lv_nmos[ids] * @n.xdut.xn2.nsg13_lv_nmos[sdint])" in lines["i_nmos_b"]
    assert "(-@n.xdut.xpa.nsg13_lv_pmos[ids] * @n.xdut.xpa.nsg13_lv_pmos[sdint])" in lines["i_prea"]
    assert lines["i_buffers"].count("[ids]") == 4 and "xa2" not in lines["i_buffers"]
    assert lines["i_pair"].count("[ids]") == 3
    assert "xd1" not in text and "xf." not in text


def test_wiring_counts_a_capacitor_between_the_nodes_for_both():
    capacitors = read_netlist(MADE_UP).capacitors
    wiring = {node: node_wiring(capacitors, node) for node in ("A", "B")}
    print(f"wiring: {wiring}")
    assert wiring["A"] == pytest.approx(9e-15)
    assert wiring["B"] == pytest.approx(7e-15)


def test_devices_only_drops_the_capacitors():
    text = devices_only(MADE_UP)
    netlist = read_netlist(text)
    print(f"devices only: {len(netlist.devices)} devices, {len(netlist.capacitors)} capacitors")
    assert netlist.capacitors == [] and len(netlist.devices) == len(CLASSES)


@pytest.mark.parametrize("text, value", [("6.27829e-15", 6.27829e-15), ("57f", 57e-15), ("0.209p", 0.209e-12), ("1.1u", 1.1e-6),
                                         ("2meg", 2e6), ("1e3", 1e3)])
def test_spice_numbers(text, value):
    print(f"number: {text} = {spice_number(text):g}")
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f", "1..2f", "x1f"])
def test_a_garbled_number_fails(text):
    print(f"number: garbled {text!r}")
    with pytest.raises(SplitError, match="garbled number"):
        spice_number(text)


def test_a_garbled_capacitor_fails():
    with pytest.raises(SplitError, match="garbled"):
        read_netlist(MADE_UP.replace("Cw2 B VSS 1f", "Cw2 B VSS 1o"))


# Figures of a run, as ngspice prints them
GOOD = {"energy_vdd_fj": 67.01938, "energy_pre_fj": 50.58993, "energy_clk_fj": 9.65487, "energy_fj": 127.2642,
        "split_vdd_fj": 67.01935, "split_pre_fj": 50.57972, "split_clk_fj": 9.65487, "split_fj": 127.2539,
        "buffers_fj": 21.1534, "pair_fj": 46.17617, "crowbar_fj": 23.91526, "winner_low_v": 0.575341,
        "loser_low_v": -0.0131575, "a_wins_count": 8.0}


def printed(figures):
    return "".join(f"{name} = {value:.6e}\n" for name, value in figures.items())


def test_reader_reads_a_good_run():
    bench, split, parts = read_split(printed(GOOD))
    assert bench["energy_fj"] == pytest.approx(127.2642) and parts["crowbar_fj"] == pytest.approx(23.91526)


@pytest.mark.parametrize("name", [*BENCH_FIGURES, *SPLIT_FIGURES, *PART_FIGURES])
def test_reader_fails_on_a_missing_figure(name):
    print(f"reader: missing {name}")
    with pytest.raises(SpiceError, match=f"no {name}"):
        read_split(printed({key: value for key, value in GOOD.items() if key != name}))


@pytest.mark.parametrize("old, new", [("pair_fj = 4.617617e+01", "pair_fj = 4.617617e+01x"),
                                      ("crowbar_fj = 2.391526e+01", "crowbar_fj = nan"),
                                      ("split_pre_fj = 5.057972e+01", "split_pre_fj: 5.057972e+01")],
                         ids=["trailing_junk", "nan", "colon"])
def test_reader_fails_on_a_garbled_figure(old, new):
    text = printed(GOOD)
    assert old in text
    with pytest.raises(SpiceError, match="garbled"):
        read_split(text.replace(old, new))


@pytest.mark.parametrize("bench_name, split_name", list(zip(BENCH_FIGURES, SPLIT_FIGURES)))
@pytest.mark.parametrize("factor, fails", [(1.0049, False), (0.9951, False), (1.0051, True), (0.9949, True)],
                         ids=["above_inside", "below_inside", "above_past", "below_past"])
def test_split_must_match_the_bench_within_half_a_percent(bench_name, split_name, factor, fails):
    bench = {name: 100.0 for name in BENCH_FIGURES}
    split = {name: 100.0 for name in SPLIT_FIGURES}
    split[split_name] = 100.0 * factor
    print(f"match: {split_name} at {factor} of {bench_name}, {'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(SplitError, match=split_name):
            check_match(bench, split)
    else:
        check_match(bench, split)


@pytest.mark.parametrize("changes, message", [
    ({"crowbar_fj": 46.2, "pair_fj": 46.1}, "crowbar_fj = 46.2000 is above pair_fj"),
    ({"buffers_fj": -0.01}, "buffers_fj = -0.0100 is below zero"),
    ({"crowbar_fj": -0.01}, "crowbar_fj = -0.0100 is below zero"),
], ids=["crowbar_above_pair", "negative_buffers", "negative_crowbar"])
def test_impossible_parts_fail(changes, message):
    with pytest.raises(SplitError, match=re.escape(message)):
        check_parts(GOOD | changes)


def test_a_crowbar_just_below_the_pair_passes():
    check_parts(GOOD | {"crowbar_fj": 46.1, "pair_fj": 46.2})


@pytest.mark.parametrize("a_wins, expected", [(16, 50.4), (0, 57.6), (8, 54.0)], ids=["a_always", "b_always", "alternating"])
def test_hand_node_energy_weighs_winner_and_loser(a_wins, expected):
    # Work out 1.2 V x (C_loser x 1.2 V + C_winner x (1.2 - 0.6) V) with C_A = 30 fF and C_B = 20 fF
    energy = hand_node_energy(30e-15, 20e-15, 0.6, 0.0, a_wins)
    print(f"hand node energy: A won {a_wins} of 16: {energy:.4f} fJ, expected {expected}")
    assert energy == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("arguments, message", [((30e-15, 20e-15, 0.6, 0.0, 17), "no count"),
                                                ((30e-15, 20e-15, 0.6, 0.0, 8.5), "no count"),
                                                ((0.0, 20e-15, 0.6, 0.0, 8), "above zero")],
                         ids=["too_many_wins", "half_a_win", "no_capacitance"])
def test_hand_node_energy_refuses_bad_input(arguments, message):
    with pytest.raises(SplitError, match=message):
        hand_node_energy(*arguments)


def test_node_capacitance_of_linear_nodes_reads_back(tmp_path):
    figures = read_figures(run_ngspice(tmp_path, CAPACITANCE_DECK, netlist=LINEAR_NODES), CAPACITANCE_FIGURES)
    print(f"linear nodes: {figures}, expected c_a_ff = 13, c_b_ff = 28")
    assert figures["c_a_ff"] == pytest.approx(13.0, rel=0.01)
    assert figures["c_b_ff"] == pytest.approx(28.0, rel=0.01)


def test_node_capacitance_with_f_held_adds_the_coupling_to_f(tmp_path):
    # Add the 4 fF from A to F and the 2 fF from B to F by hand
    figures = read_figures(run_ngspice(tmp_path, CAPACITANCE_DECK, netlist=LINEAR_NODES, params={"f_held": 1}),
                           CAPACITANCE_FIGURES)
    print(f"linear nodes, F held: {figures}, expected c_a_ff = 13 + 4, c_b_ff = 28 + 2")
    assert figures["c_a_ff"] == pytest.approx(17.0, rel=0.01)
    assert figures["c_b_ff"] == pytest.approx(30.0, rel=0.01)


@pytest.mark.parametrize("f_held, expected", [(False, 0), (True, 1)], ids=["moving", "held"])
def test_device_capacitance_passes_the_form_to_the_bench(tmp_path, monkeypatch, f_held, expected):
    runs = []

    # Stand in for ngspice, keeping the parameters of each run
    def fake_run(folder, deck, netlist=None, params=None, **corner):
        runs.append((deck, params))
        return "c_a_ff = 20\nc_b_ff = 21\n"

    monkeypatch.setattr(energy_split, "run_deck", fake_run)
    figures = device_capacitance(KNOWN, tmp_path, f_held=f_held)
    print(f"device capacitance, F held {f_held}: {runs}, {figures}")
    assert runs == [(CAPACITANCE_DECK, {"f_held": expected})]
    assert figures == {"A": pytest.approx(20e-15), "B": pytest.approx(21e-15)}


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(SplitError, match="corner 'nokit'"):
        run_corner("nokit", KNOWN, tmp_path)


def test_command_fails_without_a_netlist(tmp_path, capsys):
    assert main([str(tmp_path / "missing.spice"), "--folder", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_table_names_the_command_and_the_commit():
    result = Split("tt", {name: GOOD[name] for name in BENCH_FIGURES}, {name: GOOD[name] for name in SPLIT_FIGURES},
                   {name: GOOD[name] for name in PART_FIGURES}, {"A": 11.8e-15, "B": 11.8e-15}, {"A": 17.6e-15, "B": 17.6e-15},
                   {"A": 20.1e-15, "B": 20.3e-15})
    text = table([result], "python -m maglatchlib.energy_split latch.spice", "abc1234")
    print(text)
    assert text.splitlines()[0] == ".. Generated by python -m maglatchlib.energy_split latch.spice at commit abc1234; do not edit."
    assert "     - -0.31" in text and "     - 11.80 + 17.60" in text

    # Expect the held figures beside the moving ones, each in its own row
    lines = text.splitlines()
    held_a = lines.index("   * - C_A with F held, wiring and devices (fF)")
    held_b = lines.index("   * - C_B with F held, wiring and devices (fF)")
    assert lines[held_a + 1] == "     - 11.80 + 20.10" and lines[held_b + 1] == "     - 11.80 + 20.30"
    assert lines.index("   * - C_B with F moving, wiring and devices (fF)") == held_a - 2
    assert any("with F held C_A 31.90 fF, C_B 32.10 fF" in line for line in report(result))


# Put a 0 V source in the current path of each device from VDD, and at F of the NMOS pair
def metered(text):
    lines, meters, measured = [], [], {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0][0] == "X" and words[5].startswith("sg13_lv_") and words[2] != "CLK":
            name = words[0].lower()
            for index, rail in ((1, "VDD"), (3, "VDD"), (1, "F"), (3, "F")):
                if words[index] == rail and words[2] != rail:
                    net = f"{rail.lower()}_{name}"
                    words[index] = net
                    meters.append(f"Vmeter_{name} {rail} {net} 0" if rail == "VDD" else f"Vmeter_{name} {net} {rail} 0")
                    measured[name] = f"i(v.xdut.vmeter_{name})"
            line = " ".join(words)
        if line.startswith(".ends"):
            lines += meters
        lines.append(line)
    return "\n".join(lines) + "\n", measured


@pytest.fixture(scope="module")
def known_currents(tmp_path_factory):
    """Each metered device's current at the known case's operating point, and its ids and sdint."""
    folder = tmp_path_factory.mktemp("known_op")
    text, measured = metered(KNOWN.read_text())
    (folder / "latch_metered.spice").write_text(text)
    netlist = read_netlist(KNOWN.read_text())
    devices = {device.name.lower(): device for device in netlist.devices}
    lines = ["* Known case at its operating point", "Vsupply VDD 0 {vdd}", "Vprea PREA 0 {vdd}", "Vpreb PREB 0 {vdd}",
             "Vclk CLK 0 0", "xdut VDD 0 CLK PREA PREB A B QA QB latch", ".control", "op"]
    for name, meter in measured.items():
        ids, sdint = devices[name].vectors
        lines += [f"let meter_{name} = {meter}", f"print meter_{name}", f"let ids_{name} = {ids}", f"print ids_{name}",
                  f"let sdint_{name} = {sdint}", f"print sdint_{name}"]
    (folder / "known_op.sp").write_text("\n".join(lines + [".endc", ""]))
    names = [f"{kind}_{name}" for name in measured for kind in ("meter", "ids", "sdint")]
    figures = read_figures(run_ngspice(folder, folder / "known_op.sp", netlist=folder / "latch_metered.spice"), names)
    print(f"known case: metered {sorted(measured)}")
    return {name: {kind: figures[f"{kind}_{name}"] for kind in ("meter", "ids", "sdint")} for name in measured}, devices


def test_kit_current_sign_convention(known_currents):
    currents, devices = known_currents

    # Expect ids above zero in either orientation, and its sign from sdint and the terminal
    for name, values in sorted(currents.items()):
        device = devices[name]
        rail = "VDD" if device.kind == "pmos" else ("A" if "A" in (device.drain, device.source) else "B")
        entry = device.source if device.kind == "pmos" else device.drain
        signed = values["ids"] * values["sdint"] * (1 if entry == rail else -1)
        print(f"sign: {name} ({device.kind}, d {device.drain}, s {device.source}): ids {values['ids']:.4e}, "
              f"sdint {values['sdint']:+.0f}, signed {signed:.4e}, meter {values['meter']:.4e}")
        assert values["ids"] > 0
        assert signed == pytest.approx(values["meter"], rel=1e-3)
    assert {values["sdint"] for values in currents.values()} == {1.0, -1.0}


@pytest.fixture(scope="module")
def known_split(tmp_path_factory):
    print("known case: split bench at tt")
    return run_split(KNOWN, tmp_path_factory.mktemp("known_split"))


def test_known_case_reads_back_within_one_percent(known_currents, known_split):
    currents, devices = known_currents
    bench, split, parts = known_split
    meter = {name: values["meter"] for name, values in currents.items()}
    classes = classify(list(devices.values()))
    group = {name: classes[devices[name].name] for name in meter}

    def total(klass, where=None):
        return sum(meter[name] for name in meter if group[name][0] == klass and where in (None, group[name][1]))

    # Work out each part as VDD x current x one period
    pmos = {node: total("pair_pmos", node) for node in ("A", "B")}
    nmos = {node: total("pair_nmos", node) for node in ("A", "B")}
    buffers = sum(meter[name] for name in meter if group[name][0].startswith("buffer"))
    expected = {
        "buffers_fj": VDD * buffers * PERIOD * 1e15,
        "pair_fj": VDD * (pmos["A"] + pmos["B"]) * PERIOD * 1e15,
        "crowbar_fj": VDD * (min(pmos["A"], nmos["A"]) + min(pmos["B"], nmos["B"])) * PERIOD * 1e15,
    }
    print(f"known case: PMOS pair in {pmos}, NMOS pair out {nmos}")

    # Check that the smaller current is the PMOS one at A and the NMOS one at B, each by a factor of 2 or more
    assert pmos["A"] * 2 < nmos["A"] and nmos["B"] * 2 < pmos["B"]
    for name, value in expected.items():
        print(f"known case: {name} = {parts[name]:.3f}, expected {value:.3f}, ratio {parts[name] / value:.5f}")
        assert parts[name] == pytest.approx(value, rel=0.01)

    # Expect almost all of VDD in the two parts, since nothing else draws from it
    rest = split["split_vdd_fj"] - parts["buffers_fj"] - parts["pair_fj"]
    print(f"known case: VDD {bench['energy_vdd_fj']:.3f} fJ, rest {rest:.4f} fJ")
    assert abs(rest) <= 0.01 * bench["energy_vdd_fj"]


@pytest.mark.parametrize("swapped", [False, True], ids=["b_higher", "a_higher"])
def test_known_case_levels_pick_the_higher_node_as_winner(tmp_path, known_split, swapped):
    if swapped:
        netlist = tmp_path / "latch_swapped.spice"
        text = KNOWN.read_text()
        netlist.write_text(text.replace("Vhold_a A VSS 0.45", "Vhold_a A VSS 0.75").replace("Vhold_b B VSS 0.75", "Vhold_b B VSS 0.45"))
        assert netlist.read_text() != text
        bench, split, parts = run_split(netlist, tmp_path / "run")
    else:
        bench, split, parts = known_split
    print(f"known case levels, A {'above' if swapped else 'below'} B: winner {parts['winner_low_v']:.4f} V, "
          f"loser {parts['loser_low_v']:.4f} V, A won {parts['a_wins_count']:.0f}")
    assert parts["winner_low_v"] == pytest.approx(0.75, abs=1e-4)
    assert parts["loser_low_v"] == pytest.approx(0.45, abs=1e-4)
    assert parts["a_wins_count"] == (16 if swapped else 0)


@pytest.fixture(scope="module")
def schematic_split(tmp_path_factory):
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make netlists`"
    print("schematic: split bench at tt")
    return run_split(NETLIST, tmp_path_factory.mktemp("schematic_split"))


def test_schematic_parts_add_up_to_the_bench(schematic_split):
    bench, split, parts = schematic_split
    for name in (*BENCH_FIGURES, *SPLIT_FIGURES, *PART_FIGURES):
        print(f"schematic: {name} = {(bench | split | parts)[name]:.4f}")
    rest = split["split_vdd_fj"] - parts["buffers_fj"] - parts["pair_fj"]
    print(f"schematic: rest {rest:.4f} fJ")

    # Expect the rest within 1 % of VDD, since it holds only leakage and the wells' share at tt
    assert parts["buffers_fj"] > 0 and parts["crowbar_fj"] > 0
    assert parts["buffers_fj"] + parts["pair_fj"] + rest == pytest.approx(bench["energy_vdd_fj"], rel=0.005)
    assert abs(rest) <= 0.01 * bench["energy_vdd_fj"]
    assert parts["a_wins_count"] == 8
