"""Primitive generator tests"""

import klayout.db as db
import pytest

from maglatchlib import pdk
from maglatchlib.pdk import KitError
from maglatchlib.primitives import cross_pair, guard_ring, precharge_switch


@pytest.fixture
def layout():
    return pdk.new_layout()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()


def gates(layout, cell):
    """Channels: poly over active area, as separate pieces."""
    return (region(layout, cell, "GatPoly") & region(layout, cell, "Activ")).merged()


# Sizes the kit draws, and the first size past each limit
ACCEPTED = [
    ("w", ("nmos", "0.15u", "0.13u", 1)),
    ("l", ("pmos", "1u", "0.13u", 1)),
    ("w", ("nmos", "0.29u", "0.13u", 1)),
    ("w", ("nmos", "0.3u", "0.13u", 1)),
    ("w", ("pmos", "0.305u", "0.13u", 1)),
]
REFUSED = [
    ("w", ("nmos", "0.145u", "0.13u", 1), "under the PCell's minimum"),
    ("l", ("pmos", "1u", "0.125u", 1), "under the PCell's minimum"),
    ("w", ("nmos", "0.295u", "0.13u", 1), "multiple of 10 nm"),
    ("w", ("nmos", "1.0025u", "0.13u", 1), "off the 5 nm grid"),
    ("l", ("nmos", "1u", "0.1825u", 1), "off the 5 nm grid"),
    ("ng", ("nmos", "1u", "0.13u", 0), "at least one"),
    ("w", ("nmos", "1.01u", "0.13u", 5), "off the 5 nm grid"),
    ("w", ("nmos", "2u", "0.13u", 3), "equal fingers"),
    ("w", ("nmos", "two", "0.13u", 1), "not a size"),
    ("kind", ("nfet", "1u", "0.13u", 1), "neither"),
]


@pytest.mark.parametrize("parameter, size", ACCEPTED)
def test_sizes_at_the_limits_are_drawn(layout, parameter, size):
    print(f"mos: {size} at the {parameter} limit")
    device = pdk.mos(*size)
    cell = pdk.pcell(layout, device)
    assert gates(layout, cell).count() == device.fingers


@pytest.mark.parametrize("parameter, size, words", REFUSED)
def test_sizes_past_the_limits_are_refused(parameter, size, words):
    print(f"mos: {size} must be refused for {parameter}")
    with pytest.raises(KitError) as error:
        pdk.mos(*size)
    assert str(error.value).startswith(f"{parameter}:")
    assert words in str(error.value)


def test_unknown_kit_is_refused(layout):
    print("kit: nokit must be refused by every generator")
    for call in (
        lambda: pdk.mos("nmos", "1u", "0.13u", 1, kit="nokit"),
        lambda: cross_pair(layout, "nmos", "2u", "0.18u", 4, kit="nokit"),
        lambda: precharge_switch(layout, "0.5u", "0.13u", kit="nokit"),
        lambda: guard_ring(layout, "ptap", 0, 0, 2000, 2000, kit="nokit"),
    ):
        with pytest.raises(KitError, match="^kit: .*'nokit'"):
            call()


def test_cross_pair_has_both_devices_and_end_dummies(layout):
    print("cross_pair: 4 fingers per device and two dummies in one row")
    pair = cross_pair(layout, "nmos", "8.32u", "0.18u", 4)
    channels = sorted(gates(layout, pair.cell).each(), key=lambda polygon: polygon.bbox().left)
    assert len(channels) == 2 * 4 + 2
    centres = [polygon.bbox().center().x for polygon in channels]
    assert centres == [-centre for centre in reversed(centres)]
    assert pair.finger_width == 2080


@pytest.mark.parametrize("size, words", [
    (("nmos", "1.16u", "0.18u", 4), "under the 300 nm"),
    (("nmos", "3u", "0.18u", 3), "even number"),
    (("pmos", "2u", "0.2u", 0), "at least one"),
])
def test_cross_pair_refuses_rows_it_cannot_wire(layout, size, words):
    print(f"cross_pair: {size} must be refused")
    with pytest.raises(KitError, match=words):
        cross_pair(layout, *size)


def test_lengths_off_the_gate_grid_are_refused(layout):
    print("cross_pair, precharge_switch: 0.185 um puts gate centres off grid and is refused, 0.19 um is drawn")
    with pytest.raises(KitError, match="^l: 185 nm"):
        cross_pair(layout, "nmos", "8.32u", "0.185u", 4)
    with pytest.raises(KitError, match="^l: 135 nm"):
        precharge_switch(layout, "0.5u", "0.135u")
    assert gates(layout, cross_pair(layout, "nmos", "8.32u", "0.19u", 4).cell).count() == 10


def test_cross_pair_smallest_finger_is_drawn(layout):
    print("cross_pair: a 300 nm finger is the smallest the row wires")
    pair = cross_pair(layout, "pmos", "1.2u", "0.13u", 4)
    assert gates(layout, pair.cell).count() == 10


def test_cross_pair_split_tracks_reach_every_tap(layout):
    print("cross_pair: split tracks reach the outer taps and are cut at the centre")
    pair = cross_pair(layout, "nmos", "8.32u", "0.18u", 4, split=True)
    tracks = region(layout, pair.cell, "Metal2") & db.Region(db.Box(-5000, -1100, 5000, -200))
    reach = max(abs(x) for drops in pair.drops.values() for x in drops) + 145
    assert tracks.bbox().left <= -reach and tracks.bbox().right >= reach
    assert tracks.bbox().right == -tracks.bbox().left
    assert (tracks & db.Region(db.Box(-100, -1100, 100, -200))).is_empty()
    with pytest.raises(KitError, match="^split:"):
        cross_pair(layout, "nmos", "8.32u", "0.18u", 4, split=1500)


def test_cross_pair_split_row_is_its_own_mirror_with_nodes_swapped(layout):
    print("cross_pair: in a split row each pad of A has a pad of B at its mirror place")
    pair = cross_pair(layout, "nmos", "8.32u", "0.18u", 4, split=True)
    assert sorted(pair.drops["A"]) == sorted(-x for x in pair.drops["B"])
    assert len(pair.drops["A"]) == len(pair.drops["B"]) == 2


def test_precharge_switch_is_one_finger(layout):
    print("precharge_switch: one finger drawn, two refused")
    switch = precharge_switch(layout, "0.5u", "0.13u")
    assert gates(layout, switch.cell).count() == 1
    with pytest.raises(KitError, match="^ng:"):
        precharge_switch(layout, "1u", "0.13u", ng=2)
    with pytest.raises(KitError, match="^w:"):
        precharge_switch(layout, "0.14u", "0.13u")


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_is_closed(layout, kind):
    print(f"guard_ring: a {kind} ring has one hole and contacts on every side")
    ring = guard_ring(layout, kind, -3000, 0, 3000, 5000)
    active = region(layout, ring.cell, "Activ")
    assert active.count() == 1
    assert active.holes().count() == 1
    assert active.holes().bbox() == db.Box(-3000, 0, 3000, 5000)
    contacts = region(layout, ring.cell, "Cont")
    for side in (db.Box(-3300, -300, 3300, 0), db.Box(-3300, 5000, 3300, 5300),
                 db.Box(-3300, 0, -3000, 5000), db.Box(3000, 0, 3300, 5000)):
        assert (contacts & db.Region(side)).count() > 0
    implant = region(layout, ring.cell, "pSD" if kind == "ptap" else "NWell")
    assert implant.bbox().contains(db.Point(-3300, -300))


def test_guard_ring_refuses_bad_boxes(layout):
    print("guard_ring: a narrow ring, an off-grid edge and an empty box are refused")
    with pytest.raises(KitError, match="^width:"):
        guard_ring(layout, "ptap", 0, 0, 2000, 2000, width=295)
    with pytest.raises(KitError, match="^right:"):
        guard_ring(layout, "ptap", 0, 0, 2002, 2000)
    with pytest.raises(KitError, match="^right, top:"):
        guard_ring(layout, "ntap", 0, 0, 500, 2000)
    with pytest.raises(KitError, match="^kind:"):
        guard_ring(layout, "nwell", 0, 0, 2000, 2000)
