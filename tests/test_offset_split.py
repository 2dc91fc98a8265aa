"""Offset split tests"""

import re
from pathlib import Path

import pytest

from maglatchlib.ngspice import read_figures, run_deck
from maglatchlib.offset_split import DECK, GROUPS, kit_constants, model_params, sample_offset, shares, spread
from spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "latch.spice"
PAST_WINDOW = ROOT / "tests" / "cases" / "offset_split_past_window.sp"

# Give each constant its own value, so that a swapped name shows
CONSTANTS = {name: 0.001 * (index + 1) for index, name in enumerate(name for group in GROUPS.values() for name in group)}


def test_kit_constants_are_read_from_the_kit():
    constants = kit_constants()
    print(f"kit constants: {constants}")
    assert constants["sg13g2_lv_nmos_delvto_mm"] == pytest.approx(0.0039)
    assert constants["sg13g2_lv_pmos_delvto_mm"] == pytest.approx(0.0022)
    assert sorted(constants) == sorted(CONSTANTS)


@pytest.mark.parametrize("text, message", [
    ("", "has no sg13g2_lv_nmos_delvto_mm"),
    ("".join(f".param {name} = {value}\n" for name, value in CONSTANTS.items() if "pmos_dl" not in name), "has no sg13g2_lv_pmos_dl_mm"),
    ("".join(f".param {name} = {value}\n" for name, value in CONSTANTS.items()).replace("0.001\n", "0.0o1\n"), "garbled"),
], ids=["empty", "one_missing", "garbled"])
def test_kit_constants_refuse_a_bad_file(tmp_path, text, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    print(f"constants file: expecting {message!r}")
    with pytest.raises(SpiceError, match=message):
        kit_constants(path)


def test_kit_constants_refuse_a_missing_file(tmp_path):
    with pytest.raises(SpiceError, match="no mismatch constants file"):
        kit_constants(tmp_path / "missing.lib")


@pytest.mark.parametrize("group", list(GROUPS))
def test_one_group_keeps_only_its_constants(group):
    params = model_params(group, CONSTANTS)
    print(f"{group}: {params}")
    for name, value in params.items():
        assert value == (CONSTANTS[name] if name in GROUPS[group] else 0)


def test_all_and_none_keep_every_constant_or_none():
    assert model_params("all", CONSTANTS) == CONSTANTS
    assert set(model_params("none", CONSTANTS).values()) == {0}


def test_an_unknown_group_fails():
    with pytest.raises(SpiceError, match="group: 'nokit'"):
        model_params("nokit", CONSTANTS)


def test_spread_gives_mean_and_sample_sigma():
    assert spread([1.0, 3.0]) == (2.0, pytest.approx(2 ** 0.5))
    assert spread([3.0, 1.0]) == (2.0, pytest.approx(2 ** 0.5))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")]], ids=["none", "one", "nan"])
def test_spread_refuses_too_few_or_garbled_values(values):
    with pytest.raises(SpiceError, match="finite offsets"):
        spread(values)


def test_shares_follow_each_group_in_both_orders():
    for sigmas in ({"nmos_vth": 3.0, "pmos_vth": 1.0}, {"pmos_vth": 1.0, "nmos_vth": 3.0}):
        parts, total = shares(sigmas, 4.0)
        print(f"shares of {sigmas}: {parts}, total {total}")
        assert parts == {"nmos_vth": pytest.approx(9 / 16), "pmos_vth": pytest.approx(1 / 16)}
        assert total == pytest.approx(10 / 16)


def test_shares_refuse_a_zero_total():
    with pytest.raises(SpiceError, match="not positive"):
        shares({"nmos_vth": 1.0}, 0.0)


def test_a_sample_without_an_offset_fails(tmp_path):
    print("behavioural latch 650 mV off, past the widest bracket: the sample must fail, not count as zero")
    with pytest.raises(SpiceError, match="no offset_mv"):
        sample_offset(tmp_path, PAST_WINDOW, "all", 1, CONSTANTS)
    assert "window ends give winners -1 and -1" in (tmp_path / "run.log").read_text()


def test_no_group_gives_the_plain_offset_and_all_groups_move_it(tmp_path):
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    constants = kit_constants()
    none = sample_offset(tmp_path / "none", NETLIST, "none", 3, constants)
    full = sample_offset(tmp_path / "all", NETLIST, "all", 3, constants)
    plain = sample_offset(tmp_path / "plain", NETLIST, "none", None, constants)
    print(f"seed 3: no group {none:+.5f} mV, all groups {full:+.5f} mV; without mismatch {plain:+.5f} mV")
    assert abs(none - plain) <= 1e-3
    assert abs(full - plain) >= 0.1


def shifted_netlist(folder):
    """The latch netlist with a source of value shift in series with MN1's gate."""
    text = NETLIST.read_text()
    device = re.search(r"^XMN1 A B F VSS .*$", text, re.M)
    assert device, "no XMN1 A B F VSS line in the latch netlist"
    text = text.replace(device[0], device[0].replace("XMN1 A B F", "XMN1 A gate_shift F", 1))
    text = text.replace(".ends", "Vshift gate_shift B {shift}\n.ends", 1)
    path = Path(folder) / "latch_shifted.spice"
    path.write_text(".param shift=0\n" + text)
    return path


def test_a_gate_shift_moves_the_offset_alike_in_every_group(tmp_path):
    print("gate shift: 5 mV on MN1's gate must move the offset by the same amount with no, all or NMOS threshold mismatch")
    assert NETLIST.exists(), "build/netlist/latch.spice is missing: make it with `make build`"
    netlist = shifted_netlist(tmp_path)
    constants = kit_constants()
    moves = {}
    for group, seed in (("none", None), ("all", 3), ("nmos_vth", 3)):
        offsets = []
        for shift in (0, 5e-3):
            text = run_deck(tmp_path / f"{group}_{shift}", DECK, netlist=netlist, seed=seed,
                            model_params=model_params(group, constants) if seed else None, params={"shift": shift})
            offsets.append(read_figures(text, ("offset_mv",))["offset_mv"])
        moves[group] = offsets[1] - offsets[0]
        print(f"gate shift: {group}, seed {seed}: offset {offsets[0]:+.4f} mV, shifted {offsets[1]:+.4f} mV, move {moves[group]:+.4f} mV")

    # Expect one linear response in every group
    assert 2.5 <= moves["none"] <= 5.0
    assert max(moves.values()) - min(moves.values()) <= 0.05
