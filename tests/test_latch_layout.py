"""Latch layout tests"""

import klayout.db as db
import pytest

from maglatchlib import pdk
from maglatchlib.cells import LatchSizes, build_latch
from maglatchlib.cells.latch import LINKS_SPREAD, PORTS
from maglatchlib.pdk import KitError
from maglatchlib.primitives import cross_pair


@pytest.fixture(scope="module")
def latch():
    return build_latch(pdk.new_layout())


def region(latch, name):
    layout = latch.layout
    return db.Region(latch.cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()


def mirrored(shapes):
    return shapes.transformed(db.Trans(db.Trans.M90, 0, 0)).merged()


@pytest.mark.parametrize("name", ["Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal3"])
def test_layer_is_its_own_mirror_image(latch, name):
    print(f"latch: {name} must equal its mirror image about x = 0")
    shapes = region(latch, name)
    assert not shapes.is_empty()
    assert (shapes ^ mirrored(shapes)).is_empty()


def test_only_the_links_break_the_mirror(latch):
    print("latch: Metal2 differs from its mirror image only in the two links")
    shapes = region(latch, "Metal2")
    difference = (shapes ^ mirrored(shapes)).merged()
    heights = sorted({box.center().y for box in (polygon.bbox() for polygon in difference.each())})
    assert len(heights) == 2
    assert heights[1] - heights[0] == LINKS_SPREAD[1] - LINKS_SPREAD[0]


def test_node_metal2_keeps_apart(latch):
    print("latch: all Metal2 of A keeps at least 400 nm from all Metal2 of B")
    shapes = node_shapes(latch)
    for node, other in (("A", "B"), ("B", "A")):
        mine = shapes[node]["Metal2"].merged()
        near = mine.sized(400) & shapes[other]["Metal2"].merged()
        assert near.is_empty(), f"{node}: Metal2 of {other} within 400 nm at {near.bbox()}"


def test_each_half_holds_its_risers_a_pair_apart(latch):
    print("latch: the two node risers of a half stand at least 1 um apart on Metal3")
    metal = region(latch, "Metal3")
    half = latch.width // 2
    middle = (latch.places["pair_n_y"] + latch.places["pair_p_y"]) // 2
    cut = metal & db.Region(db.Box(-half, middle - 5, 0, middle + 5))
    columns = sorted(polygon.bbox().left for polygon in cut.each())
    nodes = [left for left in columns if left > -2500]
    assert len(nodes) == 2
    assert nodes[1] - nodes[0] >= 1000


def test_every_port_is_labelled_on_metal(latch):
    print("latch: each port has one text on a metal layer of the top cell")
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        number, _ = pdk.LAYERS[f"{metal}.text"]
        for shape in latch.cell.shapes(latch.layout.layer(number, 25)).each():
            found.setdefault(shape.text.string, []).append(metal)
    assert sorted(found) == sorted(PORTS)
    assert all(len(metals) == 1 for metals in found.values())


def test_rails_run_along_the_edges(latch):
    print("latch: VSS and VDD Metal1 rails span the cell's width at its bottom and top")
    metal = region(latch, "Metal1")
    half = latch.width // 2
    for y in (10, latch.height - 10):
        assert metal.interacting(db.Region(db.Box(-half, y - 5, half, y + 5))).bbox().width() == latch.width


def test_rings_are_closed(latch):
    print("latch: the p-tap and n-tap rings are each one closed loop")
    active = region(latch, "Activ")
    ptap = active & region(latch, "pSD") - region(latch, "NWell")
    ntap = active & region(latch, "NWell") - region(latch, "pSD")
    for ring in (ptap, ntap):
        loops = [polygon for polygon in ring.each() if polygon.holes() == 1]
        assert len(loops) == 1


def test_area_is_reported(latch):
    print(f"latch: {latch.width} x {latch.height} nm")
    assert latch.area_um2 == pytest.approx(latch.width * latch.height / 1e6)
    assert latch.area_um2 > 50


def test_sizes_are_parameters():
    print("latch: a wider NMOS pair makes a taller cell, and a three-finger foot is refused")
    wide = build_latch(pdk.new_layout(), LatchSizes(pair_n=("12.48u", "0.18u", 4)))
    assert wide.height > build_latch(pdk.new_layout()).height
    with pytest.raises(KitError, match="^foot:"):
        build_latch(pdk.new_layout(), LatchSizes(foot=("3u", "0.13u", 3)))


def test_pairs_other_than_four_fingers_are_refused():
    print("latch: two or six fingers per device are refused for either pair")
    for sizes in (LatchSizes(pair_n=("12.48u", "0.18u", 6)), LatchSizes(pair_p=("2u", "0.2u", 2))):
        with pytest.raises(KitError, match="^pair_[np]: ng [26];"):
            build_latch(pdk.new_layout(), sizes)


def test_rows_must_stay_clear_of_the_buffer_columns():
    print("latch: long channels widen the rows into the buffer columns and are refused")
    with pytest.raises(KitError, match="^pair_n: the row reaches"):
        build_latch(pdk.new_layout(), LatchSizes(pair_n=("8.32u", "0.5u", 4), pair_p=("2u", "0.5u", 4)))


def test_rows_whose_pads_miss_one_riser_are_refused():
    print("latch: a PMOS channel far longer than the NMOS one moves its pads off the riser")
    with pytest.raises(KitError, match="^pair_n, pair_p:"):
        build_latch(pdk.new_layout(), LatchSizes(pair_p=("2u", "0.5u", 4)))


def test_nmos_fingers_must_carry_the_links():
    print("latch: a 700 nm NMOS finger carries the tight node links and a 680 nm finger is refused")
    assert build_latch(pdk.new_layout(), LatchSizes(pair_n=("2.8u", "0.18u", 4))).area_um2 > 0
    with pytest.raises(KitError, match="^pair_n:"):
        build_latch(pdk.new_layout(), LatchSizes(pair_n=("2.72u", "0.18u", 4)))


def node_shapes(latch):
    """Shapes of A and B on each conductor layer, from KLayout's own net extraction."""
    layout = latch.layout
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, latch.cell, []))
    layers = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"):
        layers[name] = extractor.make_layer(layout.layer(*pdk.LAYERS[name]), name)
    diffusion = layers["Activ"] - layers["GatPoly"]
    extractor.register(diffusion, "diffusion")
    stack = [diffusion, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"],
             layers["Via2"], layers["Metal3"], layers["Via3"], layers["Metal4"]]
    for layer in stack + [layers["GatPoly"]]:
        extractor.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    extractor.connect(layers["GatPoly"], layers["Cont"])
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        number, _ = pdk.LAYERS[f"{metal}.text"]
        extractor.connect(layers[metal], extractor.make_text_layer(layout.layer(number, 25), f"{metal}.text"))
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(latch.cell.name)
    shapes = {}
    for node in ("A", "B"):
        net = circuit.net_by_name(node)
        assert net is not None, f"no net {node} in the layout"
        shapes[node] = {name: extractor.shapes_of_net(net, layer, True) for name, layer in layers.items()
                        if name not in ("Activ", "Cont")}
    return shapes


def test_each_node_has_the_same_wiring_on_each_layer(latch):
    print("latch: A and B have equal area on each conductor and equal via counts")
    shapes = node_shapes(latch)
    for name in shapes["A"]:
        a, b = shapes["A"][name].merged(), shapes["B"][name].merged()
        print(f"latch: {name} A {a.area() / 1e6:.4f} um2, B {b.area() / 1e6:.4f} um2")
        if name.startswith("Via"):
            assert a.count() == b.count()
        assert a.area() == b.area()
    for name in ("GatPoly", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        assert not shapes["A"][name].is_empty()


@pytest.mark.parametrize("foot", ["1u", "0.6u"])
def test_small_feet_keep_the_nodes_apart(foot):
    print(f"latch: a {foot} foot lowers the band, and A and B must stay separate nets")
    shapes = node_shapes(build_latch(pdk.new_layout(), LatchSizes(foot=(foot, "0.13u", 2))))
    for name in ("Metal1", "Metal2", "Metal3"):
        assert (shapes["A"][name] & shapes["B"][name]).is_empty()


@pytest.mark.xfail(strict=True, reason="with outer pads the two rows' B pads lie 315 nm apart at these lengths, "
                   "so the latch refuses the rows before it reaches the landing check")
def test_riser_keeps_clear_of_the_other_nodes_landings():
    print("latch: NMOS at 0.22 um with PMOS at 0.13 um puts the A riser 195 nm from a B landing; 0.14 um clears it")
    with pytest.raises(KitError, match="^pair_n, pair_p: the A riser passes 195 nm"):
        build_latch(pdk.new_layout(), LatchSizes(pair_n=("6.4u", "0.22u", 4), pair_p=("4u", "0.13u", 4)))
    assert build_latch(pdk.new_layout(), LatchSizes(pair_n=("6.4u", "0.22u", 4), pair_p=("4u", "0.14u", 4))).area_um2 > 0


@pytest.mark.parametrize("sizes", [
    LatchSizes(),
    LatchSizes(pair_n=("8.32u", "0.18u", 4), pair_p=("2u", "0.2u", 4), foot=("3u", "0.13u", 2)),
    LatchSizes(pair_n=("6.4u", "0.18u", 4), pair_p=("2u", "0.2u", 4)),
], ids=["default", "first_cell", "pmos_at_0.2um"])
def test_every_shape_lies_on_the_grid(sizes):
    print(f"latch: every corner of every drawn shape on the {pdk.GRID} nm grid for {sizes}")
    latch = build_latch(pdk.new_layout(), sizes)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        shapes = db.Region(latch.cell.begin_shapes_rec(latch.layout.layer(*pdk.LAYERS[name])))
        off = [point for polygon in shapes.each() for point in polygon.each_point_hull()
               if point.x % pdk.GRID or point.y % pdk.GRID]
        assert not off, f"{name}: {len(off)} corners off the grid, first at {off[0]}"


@pytest.mark.parametrize("option", ["outer_pads", "short_tracks"])
def test_pair_options_must_be_true_or_false(option):
    print(f"cross_pair: {option}=1 is refused")
    with pytest.raises(KitError, match=f"^{option}:"):
        cross_pair(pdk.new_layout(), "nmos", "6.4u", "0.18u", 4, split=True, **{option: 1})


def test_short_tracks_reach_their_own_taps_only():
    print("cross_pair: with short tracks, no Metal2 track of the split row crosses the centre or runs past its taps")
    layout = pdk.new_layout()
    pair = cross_pair(layout, "nmos", "6.4u", "0.18u", 4, split=True, outer_pads=True, short_tracks=True)
    tracks = db.Region(pair.cell.begin_shapes_rec(layout.layer(*pdk.LAYERS["Metal2"]))) & db.Region(
        db.Box(-5000, -1100, 5000, -200))
    boxes = [polygon.bbox() for polygon in tracks.merged().each()]
    assert len(boxes) == 4
    assert all(box.left > 0 or box.right < 0 for box in boxes)
    assert all(box.width() < pair.track_span[1] - 105 for box in boxes)
