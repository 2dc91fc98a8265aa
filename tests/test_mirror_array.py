"""Mirror array generator tests"""

from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from maglatchlib import pdk
from maglatchlib.pdk import KitError
from maglatchlib.primitives import mirror_array
from maglatchlib.primitives.mirror_array import pattern
from test_netlists import parse_netlist

# Share the layout fixture and the layer helpers of the primitive tests
from test_primitives import gates, layout, region

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "primitives.spice"

CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


def channel_places(layout, cell):
    return sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in gates(layout, cell).each())


def unit_counts(mirror, layout):
    """Units of each pin read from the drawn channels, each matched to its place in the pattern."""
    owner = {place: pin for pin, places in mirror.units.items() for place in places}
    owner.update({place: "dummy" for place in mirror.dummies})
    counts = Counter()
    for place in channel_places(layout, mirror.cell):
        assert place in owner, f"a channel at {place} is neither a unit nor a dummy"
        counts[owner[place]] += 1
    return counts


def transistors(layout, cell):
    """Each drawn transistor's place, gate net and two diffusion nets, from KLayout's own extraction."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*pdk.LAYERS[name]), name) for name in ("Activ",) + CONDUCTORS}
    channel = layers["Activ"] & layers["GatPoly"]
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(channel, "channel")
    extractor.register(diffusion, "diffusion")
    extractor.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"),
                              {"SD": diffusion, "G": channel, "P": layers["GatPoly"]})
    stack = [diffusion] + [layers[name] for name in CONDUCTORS[1:]]
    for layer in stack + [layers["GatPoly"]]:
        extractor.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(layers["GatPoly"], layers["Cont"])
    for metal in ("Metal1", "Metal2"):
        number, _ = pdk.LAYERS[f"{metal}.text"]
        extractor.connect(layers[metal], extractor.make_text_layer(layout.layer(number, 25), f"{metal}.text"))
    extractor.extract_netlist()
    netlist = extractor.netlist()
    netlist.flatten()
    circuit = netlist.circuit_by_name(cell.name)
    found = {}
    for device in circuit.each_device():
        source, gate, drain = (device.net_for_terminal(terminal).expanded_name() for terminal in (0, 1, 2))
        place = (round(device.trans.disp.x * 1000), round(device.trans.disp.y * 1000))
        found[place] = (gate, frozenset((source, drain)))
    return found


def labels(layout, cell):
    """Port labels drawn in the cell itself: text, metal and place."""
    found = []
    for metal in ("Metal1", "Metal2", "Metal3"):
        number, _ = pdk.LAYERS[f"{metal}.text"]
        for shape in cell.shapes(layout.layer(number, 25)).each():
            if shape.is_text():
                found.append((shape.text.string, metal, shape.text.trans.disp.x, shape.text.trans.disp.y))
    return found


# Sizes at each limit, and the first size past it
ACCEPTED = [
    ("w", ("nmos", "0.3u", "0.13u", [1, 1])),
    ("w", ("pmos", "1.005u", "0.13u", [1, 1])),
    ("l", ("pmos", "1u", "0.13u", [1, 1])),
    ("l", ("nmos", "1u", "0.14u", [1, 1])),
    ("ratios", ("nmos", "1u", "0.13u", [1, 1])),
    ("ratios", ("nmos", "1u", "0.13u", (1, 3))),
]
REFUSED = [
    ("w", ("nmos", "0.29u", "0.13u", [1, 1]), "under the 300 nm"),
    ("w", ("nmos", "0.145u", "0.13u", [1, 1]), "under the PCell's minimum"),
    ("w", ("nmos", "1.0025u", "0.13u", [1, 1]), "off the 5 nm grid"),
    ("w", ("nmos", "two", "0.13u", [1, 1]), "not a size"),
    ("l", ("pmos", "1u", "0.125u", [1, 1]), "under the PCell's minimum"),
    ("l", ("nmos", "1u", "0.135u", [1, 1]), "gate centres off the 5 nm grid"),
    ("l", ("nmos", "1u", "0.1825u", [1, 1]), "off the 5 nm grid"),
    ("ratios", ("nmos", "1u", "0.13u", []), "at least one output"),
    ("ratios", ("nmos", "1u", "0.13u", [1]), "at least one output"),
    ("ratios", ("nmos", "1u", "0.13u", [1, 0]), "entry 1 is 0"),
    ("ratios", ("nmos", "1u", "0.13u", [0, 1]), "entry 0 is 0"),
    ("ratios", ("nmos", "1u", "0.13u", [1, -2]), "entry 1 is -2"),
    ("ratios", ("nmos", "1u", "0.13u", [1, 1.5]), "entry 1 is 1.5"),
    ("ratios", ("nmos", "1u", "0.13u", [1, 2.0]), "entry 1 is 2.0"),
    ("ratios", ("nmos", "1u", "0.13u", [1, "2"]), "entry 1 is '2'"),
    ("ratios", ("nmos", "1u", "0.13u", [1, True]), "entry 1 is True"),
    ("ratios", ("nmos", "1u", "0.13u", "1,2"), "not a list"),
    ("ratios", ("nmos", "1u", "0.13u", None), "not a list"),
    ("kind", ("nfet", "1u", "0.13u", [1, 1]), "neither"),
]


@pytest.mark.parametrize("parameter, size", ACCEPTED)
def test_sizes_at_the_limits_are_drawn(layout, parameter, size):
    print(f"mirror_array: {size} at the {parameter} limit")
    mirror = mirror_array(layout, *size)
    assert gates(layout, mirror.cell).count() == sum(size[3]) + 2
    assert mirror.device.fingers == 1


@pytest.mark.parametrize("parameter, size, words", REFUSED)
def test_sizes_past_the_limits_are_refused(layout, parameter, size, words):
    print(f"mirror_array: {size} must be refused for {parameter}")
    with pytest.raises(KitError) as error:
        mirror_array(layout, *size)
    assert str(error.value).startswith(f"{parameter}:")
    assert words in str(error.value)


@pytest.mark.parametrize("rows, ratios", [(1, [1, 2]), (2, [1, 1]), (2, [1, 3]), (2, [1, 1, 2, 4])])
def test_row_counts_at_the_limits_are_drawn(layout, rows, ratios):
    print(f"mirror_array: {ratios} in {rows} rows")
    mirror = mirror_array(layout, "nmos", "1u", "0.13u", ratios, rows=rows)
    assert len(mirror.pattern) == rows
    assert unit_counts(mirror, layout)["dummy"] == len(mirror.dummies) >= 2 * rows


@pytest.mark.parametrize("rows, ratios, words", [
    (3, [1, 1], "1 or 2 rows"),
    (0, [1, 1], "1 or 2 rows"),
    (1.0, [1, 1], "1 or 2 rows"),
    (True, [1, 1], "1 or 2 rows"),
    (2, [1, 2], "even total"),
    (2, [1, 2, 4], "even total"),
])
def test_row_counts_past_the_limits_are_refused(layout, rows, ratios, words):
    print(f"mirror_array: {ratios} in {rows!r} rows must be refused")
    with pytest.raises(KitError, match=f"^rows: .*{words}"):
        mirror_array(layout, "nmos", "1u", "0.13u", ratios, rows=rows)


def test_unknown_kit_is_refused(layout):
    print("mirror_array: kit nokit must be refused")
    with pytest.raises(KitError, match="^kit: .*'nokit'"):
        mirror_array(layout, "nmos", "1u", "0.13u", [1, 1], kit="nokit")


# Ratio lists in one and two rows, unequal values in both orders among them
LISTS = [
    ([1, 1], 1), ([1, 1], 2), ([1, 2, 4], 1), ([1, 4, 2], 1), ([2, 1], 1), ([1, 1, 2, 4], 1),
    ([1, 1, 2, 4], 2), ([4, 2, 1, 1], 2), ([1, 8], 1), ([1, 1, 2, 4, 8], 2), ([3, 1, 2], 2), ([1, 3, 5, 7], 2),
]


@pytest.mark.parametrize("ratios, rows", LISTS)
def test_each_device_has_its_unit_count(layout, ratios, rows):
    print(f"mirror_array: {ratios} in {rows} rows, units read from the channels")
    mirror = mirror_array(layout, "nmos", "1u", "0.13u", ratios, rows=rows)
    counts = unit_counts(mirror, layout)
    assert [counts[f"D{index}"] for index in range(len(ratios))] == ratios
    assert [sum(slot == index for row in mirror.pattern for slot in row) for index in range(len(ratios))] == ratios


def test_unequal_ratios_in_both_orders_give_their_counts(layout):
    print("mirror_array: [1, 2, 4] and [1, 4, 2] swap the unit counts of D1 and D2")
    forward = unit_counts(mirror_array(layout, "pmos", "1u", "0.13u", [1, 2, 4], name="forward"), layout)
    backward = unit_counts(mirror_array(layout, "pmos", "1u", "0.13u", [1, 4, 2], name="backward"), layout)
    assert (forward["D0"], forward["D1"], forward["D2"]) == (1, 2, 4)
    assert (backward["D0"], backward["D1"], backward["D2"]) == (1, 4, 2)


@pytest.mark.parametrize("ratios, rows", LISTS)
def test_each_row_ends_in_a_dummy_tied_to_the_bar(layout, ratios, rows):
    print(f"mirror_array: {ratios} in {rows} rows, a dummy at both ends of each row, all its terminals on S")
    mirror = mirror_array(layout, "nmos", "1u", "0.13u", ratios, rows=rows)
    drawn = transistors(layout, mirror.cell)
    rows_found = {}
    for x, y in channel_places(layout, mirror.cell):
        rows_found.setdefault(y, []).append(x)
    assert len(rows_found) == rows
    for y, xs in rows_found.items():
        for x in (min(xs), max(xs)):
            assert (x, y) in mirror.dummies
            assert drawn[(x, y)] == ("S", frozenset(("S",)))


@pytest.mark.parametrize("ratios, rows", LISTS)
def test_each_device_is_centred_on_the_row(layout, ratios, rows):
    print(f"mirror_array: {ratios} in {rows} rows, each device's units centred within one pitch")
    mirror = mirror_array(layout, "nmos", "1u", "0.13u", ratios, rows=rows)
    for pin, places in mirror.units.items():
        centre = sum(x for x, _ in places) / len(places)
        print(f"mirror_array: {pin} centred at {centre:.0f} nm")
        assert abs(centre) <= mirror.pitch


def test_even_counts_are_exactly_centred(layout):
    print("mirror_array: [2, 4, 6] in one row puts every device's centre on x = 0")
    mirror = mirror_array(layout, "nmos", "1u", "0.13u", [2, 4, 6])
    for pin, places in mirror.units.items():
        assert sum(x for x, _ in places) == 0, pin


def test_pattern_matches_the_docstring():
    print("mirror_array: [1, 1, 2, 4] reads 3 2 3 0 | 1 3 2 3, and two rows hold point images")
    assert pattern([1, 1, 2, 4], 1) == ((3, 2, 3, 0, 1, 3, 2, 3),)
    assert pattern([1, 1, 2, 4], 2) == ((3, 0, 2, 3), (3, 2, 1, 3))
    assert pattern([1, 2, 4], 1) == ((2, 1, 2, 0, None, 2, 1, 2),)


def test_third_odd_device_lies_further_out():
    print("mirror_array: [1, 1, 1, 1] in one row puts D2 and D3 outside D0 and D1, and two rows centre all four")
    assert pattern([1, 1, 1, 1], 1) == ((2, 0, 1, 3),)
    assert pattern([1, 1, 1, 1], 2) == ((0, 2), (3, 1))


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratios, rows", LISTS)
def test_wiring_joins_each_unit_to_its_pins(layout, ratios, rows, kind):
    print(f"mirror_array: {kind} {ratios} in {rows} rows, extracted gate and diffusion nets of every transistor")
    mirror = mirror_array(layout, kind, "1u", "0.13u", ratios, rows=rows)
    found = Counter(transistors(layout, mirror.cell).values())
    nets = ["D0,G"] + [f"D{index}" for index in range(1, len(ratios))]
    expected = Counter({("D0,G", frozenset(("S", net))): count for net, count in zip(nets, ratios)})
    expected[("S", frozenset(("S",)))] = len(mirror.dummies)
    assert found == expected


@pytest.mark.parametrize("ratios, rows", [([1, 1, 2, 4], 1), ([1, 1, 2, 4], 2)])
def test_every_pin_is_labelled_on_metal(layout, ratios, rows):
    print(f"mirror_array: {ratios} in {rows} rows, D0 to D3, G and S each on its metal")
    mirror = mirror_array(layout, "pmos", "1u", "0.13u", ratios, rows=rows)
    found = labels(layout, mirror.cell)
    assert sorted(text for text, *_ in found) == ["D0", "D1", "D2", "D3", "G", "S"]
    for text, metal, x, y in found:
        point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        assert not (region(layout, mirror.cell, metal) & point).is_empty(), f"{text} is off its {metal}"
        assert not (region(layout, mirror.cell, f"{metal}.pin") & point).is_empty(), f"{text} has no pin shape"
    places = {text: (x, y) for text, _, x, y in found}
    for pin, y in mirror.tracks.items():
        assert places[pin][1] == y
    assert places["G"] == mirror.gate


@pytest.mark.parametrize("ratios, rows", [([1, 1, 2, 4], 1), ([1, 1, 2, 4, 8], 2)])
def test_outline_is_what_the_dataclass_gives(layout, ratios, rows):
    print(f"mirror_array: {ratios} in {rows} rows, top and bottom of the drawn cell")
    mirror = mirror_array(layout, "nmos", "2u", "0.5u", ratios, rows=rows)
    box = mirror.cell.bbox()
    assert (box.bottom, box.top) == (mirror.bottom, mirror.top)
    assert region(layout, mirror.cell, "Activ").bbox().right == mirror.half_width


def test_pmos_rows_share_one_well(layout):
    print("mirror_array: a two-row PMOS array lies in one n-well")
    mirror = mirror_array(layout, "pmos", "1u", "0.13u", [1, 1, 2, 4], rows=2)
    well = region(layout, mirror.cell, "NWell")
    assert well.count() == 1
    assert (region(layout, mirror.cell, "Activ") - well).is_empty()


def test_gds_is_written_and_read_back(layout, tmp_path):
    print("mirror_array: GDS written and read back with its channels and labels")
    mirror = mirror_array(layout, "nmos", "1u", "0.5u", [1, 1, 2, 4], rows=2, name="mirror")
    path = tmp_path / "mirror.gds"
    mirror.cell.write(str(path))
    read = db.Layout()
    read.read(str(path))
    cell = read.cell("mirror")
    assert cell is not None
    assert channel_places(read, cell) == channel_places(layout, mirror.cell)
    assert sorted(labels(read, cell)) == sorted(labels(layout, mirror.cell))


# Symbols on the library sheet: ports, and the drain of each repeated unit
SYMBOLS = {
    "mirror_array_1_1_2_4_nmos": ("D0 D1 D2 D3 S B", [1, 1, 2, 4]),
    "mirror_array_1_8_nmos": ("D0 D1 S B", [1, 8]),
}


@pytest.fixture(scope="module")
def library():
    assert NETLIST.exists(), "build/netlist/primitives.spice is missing: make it with `make netlists`"
    return parse_netlist(NETLIST.read_text())


@pytest.mark.parametrize("name", sorted(SYMBOLS))
def test_symbol_netlists_one_unit_instance_per_unit(library, name):
    ports, ratios = SYMBOLS[name]
    subckt = library[name]
    print(f"{name}: ports {' '.join(subckt.ports)}, {len(subckt.devices)} unit devices")
    assert subckt.ports == ports.split()
    assert list(subckt.params) == ["w", "l"]
    assert subckt.instances == {}
    drains = Counter()
    for device in subckt.devices.values():
        drain, gate, source, bulk = device.pins
        assert (device.model, gate, source, bulk) == ("sg13_lv_nmos", "D0", "S", "B")
        assert (device.w, device.l, device.ng, device.m) == ("{w}", "{l}", "1", "1")
        drains[drain] += 1
    assert [drains[f"D{index}"] for index in range(len(ratios))] == ratios
