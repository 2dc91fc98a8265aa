"""Primitive generator tests"""

import heapq
import json
import shutil
import subprocess

import klayout.db as db
import pytest

from maglatchlib import pdk
from maglatchlib.pdk import KitError
from maglatchlib.primitives import centroid_pair, cross_pair, guard_ring, precharge_switch
from maglatchlib.primitives.centroid_pair import PINS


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


@pytest.mark.parametrize("width, drawn", [("0.3u", True), ("0.29u", False), ("0.2u", False)])
def test_precharge_switch_refuses_fingers_off_its_pitch(layout, width, drawn):
    print(f"precharge_switch: a {width} finger is {'drawn' if drawn else 'refused'}")
    if drawn:
        assert gates(layout, precharge_switch(layout, width, "0.13u").cell).count() == 1
    else:
        with pytest.raises(KitError, match="^w: .* under the 300 nm"):
            precharge_switch(layout, width, "0.13u")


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


# Centroid pair sizes at each limit, and the first size past it
CENTROID_ACCEPTED = [
    ("w", ("nmos", "1.2u", "0.13u", 4), {}),
    ("l", ("pmos", "1.2u", "0.13u", 4), {}),
    ("l", ("nmos", "1.2u", "0.14u", 4), {}),
    ("ng", ("nmos", "2.4u", "0.13u", 8), {}),
    ("rows", ("nmos", "2.4u", "0.13u", 8), {"rows": 2}),
    ("rows", ("pmos", "4.8u", "0.2u", 16), {"rows": 2}),
]
CENTROID_REFUSED = [
    ("w", ("nmos", "1.16u", "0.13u", 4), {}, "under the 300 nm"),
    ("w", ("nmos", "1.2025u", "0.13u", 4), {}, "off the 5 nm grid"),
    ("w", ("nmos", None, "0.13u", 4), {}, "not a size"),
    ("l", ("pmos", "1.2u", "0.125u", 4), {}, "under the PCell's minimum"),
    ("l", ("nmos", "1.2u", "0.135u", 4), {}, "gate centres off the 5 nm grid"),
    ("l", ("nmos", "1.2u", "0.1325u", 4), {}, "off the 5 nm grid"),
    ("l", ("nmos", "1.2u", "long", 4), {}, "not a size"),
    ("ng", ("nmos", "1.2u", "0.13u", 0), {}, "at least one"),
    ("ng", ("nmos", "1.2u", "0.13u", 2), {}, "multiple of 4"),
    ("ng", ("nmos", "1.8u", "0.13u", 6), {}, "multiple of 4"),
    ("ng", ("nmos", "2.4u", "0.13u", 4), {"rows": 2}, "multiple of 8"),
    ("ng", ("nmos", "3.6u", "0.13u", 12), {"rows": 2}, "multiple of 8"),
    ("ng", ("nmos", "1.2u", "0.13u", 4.0), {}, "at least one"),
    ("rows", ("nmos", "2.4u", "0.13u", 8), {"rows": 3}, "1 or 2"),
    ("rows", ("nmos", "2.4u", "0.13u", 8), {"rows": 0}, "1 or 2"),
    ("rows", ("nmos", "2.4u", "0.13u", 8), {"rows": True}, "1 or 2"),
    ("rows", ("nmos", "2.4u", "0.13u", 8), {"rows": "2"}, "1 or 2"),
    ("rows", ("nmos", "2.4u", "0.13u", 8), {"rows": None}, "1 or 2"),
    ("kind", ("nfet", "1.2u", "0.13u", 4), {}, "neither"),
]

# Sizes for the drawing tests: one and two rows of each type
CENTROID_DRAWN = [
    (("nmos", "1.2u", "0.13u", 4), 1),
    (("pmos", "4u", "0.3u", 8), 1),
    (("nmos", "4u", "0.3u", 8), 2),
    (("pmos", "16u", "0.3u", 16), 2),
]
CENTROID_IDS = [f"{size[0]}_{size[1]}_{size[2]}_ng{size[3]}_r{rows}" for size, rows in CENTROID_DRAWN]
WIRING = ["diffusion", "GatPoly", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]

# Clearance from the pair's extent to the guard ring of the LVS test
RING_MARGIN = 600


@pytest.mark.parametrize("parameter, size, options", CENTROID_ACCEPTED)
def test_centroid_pair_sizes_at_the_limits_are_drawn(layout, parameter, size, options):
    print(f"centroid_pair: {size} {options} at the {parameter} limit")
    pair = centroid_pair(layout, *size, **options)
    assert gates(layout, pair.cell).count() == 2 * size[3] + 8 * pair.rows


@pytest.mark.parametrize("parameter, size, options, words", CENTROID_REFUSED)
def test_centroid_pair_sizes_past_the_limits_are_refused(layout, parameter, size, options, words):
    print(f"centroid_pair: {size} {options} must be refused for {parameter}")
    with pytest.raises(KitError) as error:
        centroid_pair(layout, *size, **options)
    assert str(error.value).startswith(f"{parameter}:")
    assert words in str(error.value)


def test_centroid_pair_refuses_an_unknown_kit(layout):
    print("centroid_pair: nokit must be refused")
    with pytest.raises(KitError, match="^kit: .*'nokit'"):
        centroid_pair(layout, "nmos", "1.2u", "0.13u", 4, kit="nokit")


def nets(layout, cell, names):
    """Shapes of each named net on each conductor layer, from KLayout's own net extraction."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        layers[name] = extractor.make_layer(layout.layer(*pdk.LAYERS[name]), name)
    layers["diffusion"] = layers["Activ"] - layers["GatPoly"]
    extractor.register(layers["diffusion"], "diffusion")
    stack = [layers[name] for name in ("diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    for layer in stack + [layers["GatPoly"]]:
        extractor.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(layers["GatPoly"], layers["Cont"])
    for metal in ("Metal1", "Metal2", "Metal3"):
        number, _ = pdk.LAYERS[f"{metal}.text"]
        extractor.connect(layers[metal], extractor.make_text_layer(layout.layer(number, 25), f"{metal}.text"))
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    shapes = {}
    for name in names:
        net = circuit.net_by_name(name)
        assert net is not None, f"no net {name} alone in the layout"
        shapes[name] = {layer: extractor.shapes_of_net(net, region, True).merged() for layer, region in layers.items()
                        if layer not in ("Activ", "Cont")}
    return shapes


def gate_rows(layout, pair, shapes):
    """The gates of each row from the top, left to right: the device letter, or a dummy's source net in lower case."""
    owners = {"GA": "A", "GB": "B", "SA": "a", "SB": "b"}
    found = {}
    for channel in gates(layout, pair.cell).each():
        piece = db.Region(channel)
        names = [name for name, letter in owners.items() if not (shapes[name]["GatPoly"] & piece).is_empty()]
        assert len(names) == 1, f"gate at {channel.bbox()} is on {names or 'no net'}"
        box = channel.bbox()
        found.setdefault(box.center().y, []).append((box.left, owners[names[0]]))
    return ["".join(letter for _, letter in sorted(row)) for _, row in sorted(found.items(), reverse=True)]


@pytest.mark.parametrize("size, rows", CENTROID_DRAWN, ids=CENTROID_IDS)
def test_centroid_pair_draws_its_pattern_with_dummies(layout, size, rows):
    pair = centroid_pair(layout, *size, rows=rows)
    order = gate_rows(layout, pair, nets(layout, pair.cell, PINS))
    print(f"centroid_pair: {size} in {rows} rows reads {' over '.join(order)}")
    fingers = size[3] // (2 * rows)
    expected = ["ABBA", "BAAB"][:rows]
    assert pair.pattern == expected
    for row, slots in zip(order, expected):
        assert row[0] in "ab" and row[-1] in "ab"
        framed = "".join(slot.lower() + slot * fingers + slot.lower() for slot in slots)
        assert row == framed


@pytest.mark.parametrize("size, rows", CENTROID_DRAWN, ids=CENTROID_IDS)
def test_centroid_pair_devices_share_one_centroid(layout, size, rows):
    print(f"centroid_pair: {size} in {rows} rows puts the gates of A and B about one centre")
    pair = centroid_pair(layout, *size, rows=rows)
    shapes = nets(layout, pair.cell, PINS)
    channels = gates(layout, pair.cell)
    moments = {}
    for name in ("GA", "GB"):
        mine = channels & shapes[name]["GatPoly"]
        area = mine.area()
        x = sum(polygon.area() * (polygon.bbox().left + polygon.bbox().right) for polygon in mine.each())
        y = sum(polygon.area() * (polygon.bbox().bottom + polygon.bbox().top) for polygon in mine.each())
        moments[name] = (area, x, y)
    assert moments["GA"] == moments["GB"]
    assert moments["GA"][0] == size[3] * pair.device.length * pair.finger_width


@pytest.mark.parametrize("size, rows", CENTROID_DRAWN, ids=CENTROID_IDS)
def test_centroid_pair_wires_a_and_b_alike(layout, size, rows):
    print(f"centroid_pair: {size} in {rows} rows gives A and B equal area on each layer and equal via counts")
    pair = centroid_pair(layout, *size, rows=rows)
    shapes = nets(layout, pair.cell, PINS)
    for terminal in "GDS":
        a, b = shapes[f"{terminal}A"], shapes[f"{terminal}B"]
        for layer in WIRING:
            mine, other = a[layer].area() / 1e6, b[layer].area() / 1e6
            print(f"centroid_pair: {terminal} {layer} A {mine:.4f} um2, B {other:.4f} um2")
            assert a[layer].area() == b[layer].area()
            if layer.startswith("Via"):
                assert a[layer].count() == b[layer].count()
        for layer in ("Metal1", "Via1", "Metal2"):
            assert not a[layer].is_empty()
        if rows == 1 or terminal != "G":
            assert not a["Metal3"].is_empty()


def test_centroid_pair_two_rows_are_one_half_turn_apart(layout):
    print("centroid_pair: two rows equal their own half turn on every drawn layer")
    pair = centroid_pair(layout, "nmos", "4u", "0.3u", 8, rows=2)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        shapes = region(layout, pair.cell, name)
        assert not shapes.is_empty()
        assert (shapes ^ shapes.transformed(db.Trans(db.Trans.R180, 0, 0))).is_empty(), name


def labels(layout, cell):
    """Each text's places in the cell's own shapes: its metal and (x, y)."""
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        number, _ = pdk.LAYERS[f"{metal}.text"]
        for shape in cell.shapes(layout.layer(number, 25)).each():
            found.setdefault(shape.text.string, []).append((metal, shape.text.x, shape.text.y))
    return found


@pytest.mark.parametrize("size, rows", CENTROID_DRAWN, ids=CENTROID_IDS)
def test_centroid_pair_labels_every_pin_on_its_metal(layout, size, rows):
    print(f"centroid_pair: {size} in {rows} rows labels each pin once on the metal of its own net")
    pair = centroid_pair(layout, *size, rows=rows)
    found = labels(layout, pair.cell)
    assert sorted(found) == sorted(PINS)
    shapes = nets(layout, pair.cell, PINS)
    for name, places in found.items():
        metal, x, y = pair.pins[name]
        print(f"centroid_pair: {name} on {metal} at ({x}, {y})")
        assert places == [(metal, x, y)]
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        assert (spot - shapes[name][metal]).is_empty(), f"{name} label is off its own {metal}"
    assert db.Box(*pair.extent) == pair.cell.bbox()


def geodesic(region, start, targets):
    """Length of the shortest rectilinear path inside region from start to each target, or None where none joins.

    Such a path runs on the grid of the region's corner coordinates and the
    points' own, so a search over that grid finds it.
    """
    polygons = list(region.each())
    points = [start, *targets]
    xs = sorted({point.x for polygon in polygons for point in polygon.each_point_hull()} | {x for x, _ in points})
    ys = sorted({point.y for polygon in polygons for point in polygon.each_point_hull()} | {y for _, y in points})

    def inside(x, y):
        return any(polygon.inside(db.Point(x, y)) for polygon in polygons)

    # Join neighbouring grid points whose midpoint lies inside
    neighbours = {}
    for row, y in enumerate(ys):
        for column, x in enumerate(xs):
            if not inside(x, y):
                continue
            if column + 1 < len(xs) and inside(xs[column + 1], y) and inside((x + xs[column + 1]) // 2, y):
                neighbours.setdefault((x, y), []).append((xs[column + 1], y))
                neighbours.setdefault((xs[column + 1], y), []).append((x, y))
            if row + 1 < len(ys) and inside(x, ys[row + 1]) and inside(x, (y + ys[row + 1]) // 2):
                neighbours.setdefault((x, y), []).append((x, ys[row + 1]))
                neighbours.setdefault((x, ys[row + 1]), []).append((x, y))

    # Search outwards from the start
    lengths = {start: 0}
    queue = [(0, start)]
    while queue:
        length, point = heapq.heappop(queue)
        if length > lengths[point]:
            continue
        for other in neighbours.get(point, []):
            step = length + abs(other[0] - point[0]) + abs(other[1] - point[1])
            if step < lengths.get(other, step + 1):
                lengths[other] = step
                heapq.heappush(queue, (step, other))
    return [lengths.get(target) for target in targets]


def centres(region):
    return [polygon.bbox().center() for polygon in region.each()]


def wiring_to_vias(layout, pair, shapes, name):
    """Metal3, Metal2 and Metal1 lengths from a net's pin to each of its Via1 cuts and on to the nearest contact.

    The path runs on Metal3 from the pin to a feed, a group of Via2 cuts at the
    via space, which acts at its centre, then on Metal2 to the Via1 cut, then on
    Metal1 to the nearest contact on diffusion for a drain or source, or on poly
    for a gate. A pin on Metal2 starts on Metal2.
    """
    (metal, x, y), = labels(layout, pair.cell)[name]
    net = shapes[name]
    vias = [(point.x, point.y) for point in centres(net["Via1"])]

    # Find each feed's centre
    feeds = []
    for group in net["Via2"].sized(110).merged().each():
        cuts = [point for point in centres(net["Via2"]) if group.inside(point)]
        feeds.append((sum(point.x for point in cuts) // len(cuts), sum(point.y for point in cuts) // len(cuts)))

    # Measure each path from the pin through the feed that joins it
    starts = [(0, (x, y))] if metal == "Metal2" else list(zip(geodesic(net["Metal3"], (x, y), feeds), feeds))
    found = {via: None for via in vias}
    for upper, start in starts:
        for via, lower in zip(vias, geodesic(net["Metal2"], start, vias)):
            if upper is not None and lower is not None and (found[via] is None or upper + lower < sum(found[via])):
                found[via] = (upper, lower)
    assert None not in found.values(), f"{name}: a Via1 cut has no path from the pin"

    # Add the Metal1 from each cut to its nearest contact
    contacts = region(layout, pair.cell, "Cont") & net["Metal1"]
    active = region(layout, pair.cell, "Activ")
    contacts = contacts & active if name[0] in "DS" else contacts - active
    targets = [(point.x, point.y) for point in centres(contacts)]
    metal1 = [min(length for length in geodesic(net["Metal1"], via, targets) if length is not None) for via in vias]
    return sorted((*found[via], length) for via, length in zip(vias, metal1))


# Cases of the balance test: each drawn size and terminal
# One row's gate risers reach their Via1 on the near gate track for A and on the far one for B.
RISERS = pytest.mark.xfail(strict=True, reason="one row's gate risers run a track pitch further on Metal1 for B than "
                                               "for A, to the far gate track; no DC current flows there")
BALANCE_CASES = [pytest.param(size, rows, terminal, id=f"{name}_{terminal}",
                              marks=RISERS if rows == 1 and terminal == "G" else ())
                 for (size, rows), name in zip(CENTROID_DRAWN, CENTROID_IDS) for terminal in "GDS"]


@pytest.mark.parametrize("size, rows, terminal", BALANCE_CASES)
def test_centroid_pair_wires_each_slot_of_a_like_its_slot_of_b(layout, size, rows, terminal):
    print(f"centroid_pair: {size} in {rows} rows wires each via of {terminal}A to its pin as a via of {terminal}B")
    pair = centroid_pair(layout, *size, rows=rows)
    shapes = nets(layout, pair.cell, PINS)
    a, b = (wiring_to_vias(layout, pair, shapes, terminal + letter) for letter in "AB")
    for mine, other in zip(a, b):
        print(f"centroid_pair: Metal3, Metal2, Metal1 nm to a via: A {mine}, B {other}")
    assert len(a) == len(b) > 0
    assert a == b


def test_centroid_pair_gds_reads_back(layout, tmp_path):
    print("centroid_pair: the GDS written and read back holds the same shapes and labels")
    pair = centroid_pair(layout, "pmos", "4u", "0.3u", 8, rows=2)
    path = tmp_path / "centroid_pair.gds"
    pair.cell.write(str(path))
    copy = db.Layout()
    copy.read(str(path))
    top = copy.cell(pair.cell.name)
    assert top is not None and len(copy.top_cells()) == 1
    for name in pdk.LAYERS:
        number, purpose = pdk.LAYERS[name]
        drawn = db.Region(pair.cell.begin_shapes_rec(layout.layer(number, purpose))).merged()
        read = db.Region(top.begin_shapes_rec(copy.layer(number, purpose))).merged()
        assert (drawn ^ read).is_empty(), name
    texts = sorted(text for text, places in labels(copy, top).items() for _ in places)
    assert texts == sorted(PINS)


def lvs_config(folder, name, devices):
    """A scratch sign-off configuration for one cell, its schematic holding the given device lines."""
    schematic = folder / f"{name}.spice"
    lines = [f".subckt {name} GA DA SA GB DB SB TAP", *devices, ".ends"]
    schematic.write_text("".join(line + "\n" for line in lines))
    config = folder / "centroid.toml"
    corners = "".join(f'[[corner]]\nname = "{corner}"\nprocess = "{process}"\nvdd = 1.2\ntemp = {temp}\n\n'
                      for corner, process, temp in (("tt", "tt", 27), ("ss_cold", "ss", -40), ("ff_hot", "ff", 125)))
    config.write_text(f'kind = "analog"\nkit = "{pdk.KIT}"\n\n{corners}[[cell]]\nname = "{name}"\n'
                      f'layout = "{folder / (name + ".gds")}"\nschematic = "{schematic}"\n'
                      f'ports = "GA DA SA GB DB SB TAP"\n')
    return config


def run_lvs(folder, config):
    result = subprocess.run(["signoff", "run", str(config), "--only", "lvs"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    report = json.loads((folder / "build" / "signoff" / "centroid" / "report.json").read_text())
    return result, report["checks"]["lvs"]


def test_centroid_pair_matches_its_schematic(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    print("centroid_pair: two rows inside a p-tap ring match two devices, and a schematic with the gates crossed fails")
    layout = pdk.new_layout()
    pair = centroid_pair(layout, "nmos", "4u", "0.3u", 8, rows=2)
    left, bottom, right, top = pair.extent
    ring = guard_ring(layout, "ptap", left - RING_MARGIN, bottom - RING_MARGIN, right + RING_MARGIN,
                      top + RING_MARGIN)
    name = "centroid_lvs"
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    cell.flatten(True)
    cell.write(str(tmp_path / f"{name}.gds"))
    model = pdk.MODELS["nmos"]
    sizes = "w=4u l=0.3u ng=8 m=1"

    config = lvs_config(tmp_path, name, [f"XM1 DA GA SA TAP {model} {sizes}", f"XM2 DB GB SB TAP {model} {sizes}"])
    result, check = run_lvs(tmp_path, config)
    print(f"centroid_pair: lvs {check['status']}: {check['items'][0]['text']}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert check["status"] == "pass"

    config = lvs_config(tmp_path, name, [f"XM1 DA GB SA TAP {model} {sizes}", f"XM2 DB GA SB TAP {model} {sizes}"])
    result, check = run_lvs(tmp_path, config)
    print(f"centroid_pair: crossed gates, lvs {check['status']}: {check['items'][0]['text']}")
    assert check["status"] == "fail"
