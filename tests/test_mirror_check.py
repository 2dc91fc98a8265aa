"""Mirror hand check tests"""

import pytest

from maglatchlib import mirror_check
from maglatchlib.mirror_check import CheckError, hand_errors, read_network, source_voltages, units

# Write a made-up extracted mirror
# Units on D0 and D1, two on D2 and a dummy, with the source pin S reached through
# 1 Ohm to node s1 and 2 Ohm more to s2.
NETLIST = """* made-up extracted mirror
.subckt mirror D0 D1 D2 S B
X0 S__a S__a S__a B sg13_lv_nmos w=1u l=0.5u
X1 D0 D0 S__s1 B sg13_lv_nmos w=1u l=0.5u
X2 S__s2 D0 D1 B sg13_lv_nmos w=1u l=0.5u
X3 D2 D0 S__s2 B sg13_lv_nmos w=1u l=0.5u
X4 D2__x D0 S__s1 B sg13_lv_nmos w=1u l=0.5u
R0 S S__s1 1
R1 S__s1 S__s2 2
R2 S__a S__s2 5
.ends
"""


def test_units_skip_dummies_and_find_sources():
    _, devices = read_network(NETLIST)
    found = units(devices)
    print(f"mirror check: units {found}")
    assert sorted(found) == [("D0", "S__s1"), ("D1", "S__s2"), ("D2", "S__s1"), ("D2", "S__s2")]


def test_source_voltages_of_a_known_ladder():
    # Four units of 10 uA: s2 carries two to s1, and s1 all four to S
    # V(s1) = 1 Ohm x 40 uA = 40 uV; V(s2) = 40 uV + 2 Ohm x 20 uA = 80 uV.
    resistors, devices = read_network(NETLIST)
    voltages = source_voltages(resistors, [source for _, source in units(devices)], 10e-6)
    print(f"mirror check: source voltages {voltages}")
    assert voltages["S__s1"] == pytest.approx(40e-6)
    assert voltages["S__s2"] == pytest.approx(80e-6)


def test_hand_errors_in_both_orders():
    # D1 sits 40 uV above the reference, D2's two units 0 and 40 uV, a mean of 20 uV
    # With gm = 100 uS and 10 uA per unit: -100 x 1e-4 / 1e-5 x 40e-6 = -0.04 %, and half that.
    errors = hand_errors(NETLIST, 10e-6, 100e-6)
    print(f"mirror check: errors {errors}")
    assert errors["D1"] == pytest.approx(-0.04)
    assert errors["D2"] == pytest.approx(-0.02)
    swapped = hand_errors(NETLIST.replace("X2 S__s2 D0 D1", "X2 S__s1 D0 D1").replace("X1 D0 D0 S__s1", "X1 D0 D0 S__s2"), 10e-6, 100e-6)
    print(f"mirror check: reference moved to s2 gives {swapped}")
    assert swapped["D1"] == pytest.approx(0.04)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("R1 S__s1 S__s2 2", "R1 S__s1 S__s2 2x"), "line 9 is not a resistor"),
    (NETLIST.replace("R0 S S__s1 1\n", ""), "no resistor reaches the pin S"),
    ("* empty\n", "no MOS device"),
    (NETLIST.replace("X1 D0 D0 S__s1", "X1 D5 D0 S__s1"), "no unit drains into the reference D0"),
    (NETLIST.replace("R1 S__s1 S__s2 2", "R1 S__s1 S__s2 0"), "a resistor of 0.0 Ohm"),
], ids=["garbled", "no_pin", "empty", "no_reference", "zero_resistor"])
def test_bad_netlists_fail(text, message):
    print(f"mirror check: expecting {message!r}")
    with pytest.raises(CheckError, match=message):
        hand_errors(text, 10e-6, 100e-6)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert mirror_check.main([str(tmp_path / "missing.spice"), "--width", "1u", "--length", "0.5u", "--current", "20e-6", "--folder", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_unit_transconductance_near_the_square_law(tmp_path):
    # Hold gm + gmb against a hand figure
    # In moderate inversion gm lies between 2 I / Vov and I / (n kT/q); at 20 uA the unit
    # must land between 100 and 400 uS, which a factor of 2 either way would leave for one side.
    value = mirror_check.unit_transconductance(tmp_path, "1u", "0.5u", 20e-6)
    print(f"mirror check: gm + gmb {value * 1e6:.1f} uS at 20 uA")
    assert 100e-6 < value < 400e-6
