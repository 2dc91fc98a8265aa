"""Primitive test cells

Each primitive is signed off at three sizes: the smallest its generator draws,
a middle size, and the largest a chip would use. A test cell holds one
primitive inside the closed guard ring that a user would put round it, and
labels every port on metal in its top cell.
"""

from dataclasses import dataclass, field

import klayout.db as db

from maglatchlib import pdk
from maglatchlib.pdk import KitError
from maglatchlib.primitives import centroid_pair, cross_pair, guard_ring, mirror_array, precharge_switch

# Keep the ring this far from the primitive's outline
# The ring's implant reaches inward, and its diffusion must stay clear of the devices' own.
CLEARANCE = 600
RING_WIDTH = 300

# Give a ring test cell the smallest switch to bias
MIN_SWITCH = ("0.3u", "0.13u")

LABEL_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4")


@dataclass(frozen=True)
class PrimitiveCell:
    """One test cell: the primitive, its arguments, the ring round it and the port that the ring carries."""

    name: str
    primitive: str
    arguments: dict = field(default_factory=dict)
    ring: str = "ptap"
    ring_port: str = "B"
    hidden: tuple = ()


TEST_CELLS = (
    PrimitiveCell("tc_cross_pair_small", "cross_pair", {"kind": "nmos", "w": "0.6u", "l": "0.13u", "ng": 2}),
    PrimitiveCell("tc_cross_pair_middle", "cross_pair", {"kind": "pmos", "w": "2u", "l": "0.13u", "ng": 2}, ring="ntap"),
    PrimitiveCell("tc_cross_pair_large", "cross_pair", {"kind": "nmos", "w": "6.4u", "l": "0.18u", "ng": 4}),
    PrimitiveCell("tc_precharge_switch_small", "precharge_switch", {"kind": "pmos", "w": "0.3u", "l": "0.13u"}, ring="ntap"),
    PrimitiveCell("tc_precharge_switch_middle", "precharge_switch", {"kind": "pmos", "w": "0.5u", "l": "0.13u"}, ring="ntap"),
    PrimitiveCell("tc_precharge_switch_large", "precharge_switch", {"kind": "nmos", "w": "2u", "l": "0.13u"}),
    PrimitiveCell("tc_centroid_pair_small", "centroid_pair", {"kind": "nmos", "w": "1.2u", "l": "0.13u", "ng": 4}),
    PrimitiveCell("tc_centroid_pair_middle", "centroid_pair", {"kind": "nmos", "w": "4u", "l": "0.3u", "ng": 8}),
    PrimitiveCell("tc_centroid_pair_large", "centroid_pair", {"kind": "pmos", "w": "16u", "l": "0.3u", "ng": 16, "rows": 2}, ring="ntap"),
    PrimitiveCell("tc_mirror_array_small", "mirror_array", {"kind": "nmos", "w": "0.3u", "l": "0.13u", "ratios": [1, 1]},
                  hidden=("G",)),
    PrimitiveCell("tc_mirror_array_middle", "mirror_array", {"kind": "nmos", "w": "1u", "l": "0.5u", "ratios": [1, 1, 2, 4]},
                  hidden=("G",)),
    PrimitiveCell("tc_mirror_array_large", "mirror_array",
                  {"kind": "nmos", "w": "4u", "l": "1u", "ratios": [1, 1, 2, 4, 8], "rows": 2}, hidden=("G",)),
    PrimitiveCell("tc_guard_ring_small", "guard_ring", {"kind": "ptap", "width": None, "height": None}, ring=None, ring_port="B"),
    PrimitiveCell("tc_guard_ring_middle", "guard_ring", {"kind": "ntap", "width": 5000, "height": 4000}, ring=None, ring_port="B"),
    PrimitiveCell("tc_guard_ring_large", "guard_ring", {"kind": "ptap", "width": 10000, "height": 8000}, ring=None, ring_port="B"),
)


def _primitive(layout, test):
    arguments = dict(test.arguments)
    if test.primitive == "cross_pair":
        kind = arguments.pop("kind")
        return cross_pair(layout, kind, arguments["w"], arguments["l"], arguments["ng"], name=f"{test.name}_pair").cell
    if test.primitive == "centroid_pair":
        kind = arguments.pop("kind")
        return centroid_pair(layout, kind, arguments["w"], arguments["l"], arguments["ng"], rows=arguments.get("rows", 1),
                             name=f"{test.name}_pair").cell
    if test.primitive == "mirror_array":
        kind = arguments.pop("kind")
        return mirror_array(layout, kind, arguments["w"], arguments["l"], arguments["ratios"], rows=arguments.get("rows", 1),
                            name=f"{test.name}_mirror").cell
    if test.primitive == "precharge_switch":
        return precharge_switch(layout, arguments["w"], arguments["l"], kind=arguments["kind"], name=f"{test.name}_switch").cell
    raise KitError(f"primitive: {test.primitive!r} has no test cell")


def _ring_with_device(layout, test, canvas):
    """A ring test cell: the ring round the smallest switch of its well's type, which the ring biases.

    A ring alone holds no device for LVS to match, so the switch gives the ring's net a use.
    """
    kind = "nmos" if test.arguments["kind"] == "ptap" else "pmos"
    switch = precharge_switch(layout, MIN_SWITCH[0], MIN_SWITCH[1], kind=kind, name=f"{test.name}_switch").cell
    canvas.place(switch)
    box = switch.bbox()
    width = test.arguments["width"] or box.width() + 2 * CLEARANCE
    height = test.arguments["height"] or box.height() + 2 * CLEARANCE
    width, height = (-(-value // (2 * pdk.GRID)) * 2 * pdk.GRID for value in (width, height))
    if width < box.width() + 2 * CLEARANCE or height < box.height() + 2 * CLEARANCE:
        raise KitError(f"width, height: a box of {width} by {height} nm cannot hold the switch with {CLEARANCE} nm clearance")
    centre_x, centre_y = box.center().x, box.center().y
    centre_x -= centre_x % pdk.GRID
    centre_y -= centre_y % pdk.GRID
    ring = guard_ring(layout, test.arguments["kind"], centre_x - width // 2, centre_y - height // 2,
                      centre_x + width // 2, centre_y + height // 2, RING_WIDTH, name=f"{test.name}_ring")
    canvas.place(ring.cell)
    return switch, ring


def _labels(layout, cell):
    """The port labels that a cell draws in itself: text, layer name and place."""
    found = []
    for metal in LABEL_LAYERS:
        number, purpose = pdk.LAYERS[f"{metal}.text"]
        for shape in cell.shapes(layout.layer(number, purpose)).each():
            if shape.is_text():
                found.append((shape.text.string, metal, shape.text.trans.disp.x, shape.text.trans.disp.y))
    return found


def build_test_cell(test, layout=None):
    """Draw one test cell and return its top cell."""
    layout = layout or pdk.new_layout()
    top = layout.create_cell(test.name)
    canvas = pdk.Canvas(layout, top)
    if test.primitive == "guard_ring":
        children = _ring_with_device(layout, test, canvas)
        carried = [(children[0], 0, 0)]
        ring = children[1]
        canvas.label("Metal1", test.ring_port, (ring.inner[0] + ring.inner[2]) // 2, ring.outer[1] + RING_WIDTH // 2)
    else:
        child = _primitive(layout, test)
        canvas.place(child)
        carried = [(child, 0, 0)]

    # Carry the primitive's labels up to the top cell
    # Pin shapes of 160 nm fit inside the narrowest strip that carries one. A hidden
    # label names a net that is already a port under another name, such as a mirror's
    # gate bus, which is its reference drain.
    for cell, _, _ in carried:
        for text, metal, x, y in _labels(layout, cell):
            if text not in test.hidden:
                canvas.label(metal, text, x, y, 160, 160)

    # Close a ring round the primitive
    if test.ring:
        box = top.bbox()
        left = (box.left - CLEARANCE) // pdk.GRID * pdk.GRID
        bottom = (box.bottom - CLEARANCE) // pdk.GRID * pdk.GRID
        right = -(-(box.right + CLEARANCE) // pdk.GRID) * pdk.GRID
        upper = -(-(box.top + CLEARANCE) // pdk.GRID) * pdk.GRID
        ring = guard_ring(layout, test.ring, left, bottom, right, upper, RING_WIDTH, name=f"{test.name}_guard")
        canvas.place(ring.cell)
        canvas.label("Metal1", test.ring_port, (left + right) // 2, bottom - RING_WIDTH // 2)

    # Mark the outline
    box = top.bbox()
    canvas.rect("prBoundary", box.left, box.bottom, box.right, box.top)
    return top


def write_test_cells(folder, tests=TEST_CELLS):
    """Write each test cell to folder/NAME.gds and return the paths."""
    paths = []
    for test in tests:
        layout = pdk.new_layout()
        cell = build_test_cell(test, layout)
        path = folder / f"{test.name}.gds"
        cell.write(str(path))
        box = cell.dbbox()
        print(f"build: {test.name} {box.width():.3f} x {box.height():.3f} um -> {path}")
        paths.append(path)
    return paths


def read_ports(path, name):
    """The port names labelled in a test cell's top cell, read back from its GDS."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise KitError(f"name: no cell {name!r} in {path}")
    return sorted({text for text, *_ in _labels(layout, cell)})
