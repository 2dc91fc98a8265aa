"""Pulse generator layout tests"""

from collections import Counter

import klayout.db as db
import pytest

from maglatchlib import layoutcheck, pdk
from maglatchlib.cells import build_latch, build_pulse_gen
from maglatchlib.cells.pulse_gen import CAPACITORS, DEVICES, DUMMY, PORTS, RAIL, RESISTORS, STAGES


@pytest.fixture(scope="module")
def pulse_gen():
    return build_pulse_gen(pdk.new_layout())


@pytest.fixture(scope="module")
def written(pulse_gen, tmp_path_factory):
    path = tmp_path_factory.mktemp("pulse_gen") / "pulse_gen.gds"
    pulse_gen.cell.write(str(path))
    return path


def region(cell, layout, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.LAYERS[name]))).merged()


def test_height_equals_the_latch(pulse_gen):
    print("pulse_gen: the cell is as tall as the latch, so it ends a latch row")
    assert pulse_gen.height == build_latch(pdk.new_layout()).height


def test_rails_run_along_the_edges(pulse_gen):
    print(f"pulse_gen: VSS and VDD Metal1 rails, {RAIL} nm wide, span the cell at its bottom and top edges")
    metal = region(pulse_gen.cell, pulse_gen.layout, "Metal1")
    for bottom in (0, pulse_gen.height - RAIL):
        rail = db.Region(db.Box(0, bottom, pulse_gen.width, bottom + RAIL))
        assert (rail - metal).is_empty()
        assert metal.interacting(rail).bbox().width() == pulse_gen.width


def test_every_port_is_labelled_on_metal(pulse_gen):
    print("pulse_gen: each port has one text on a metal layer of the top cell, over that metal")
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        number, purpose = pdk.LAYERS[f"{metal}.text"]
        shapes = region(pulse_gen.cell, pulse_gen.layout, metal)
        for shape in pulse_gen.cell.shapes(pulse_gen.layout.layer(number, purpose)).each():
            point = shape.text.trans.disp
            assert shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count()
            found.setdefault(shape.text.string, []).append(metal)
    assert sorted(found) == sorted(PORTS)
    assert all(len(metals) == 1 for metals in found.values())


def test_rings_are_closed(written):
    print("pulse_gen: the layout check finds every NMOS area in a closed p-tap ring and every PMOS area in a closed n-tap ring")
    assert layoutcheck.check(str(written)) == []


def test_devices_match_the_schematic(written):
    print("pulse_gen: 38 MOS devices' gates, two rppd bodies and two MIM plates are drawn")
    assert len(DEVICES) == 38
    layout, cell = layoutcheck.read_cell(str(written))
    extraction = layoutcheck.Extraction(layout, cell)
    gates = extraction.find_gates()
    dummies = sum(names.count(DUMMY) for stage in STAGES for row in stage for names in row)
    fingers = Counter(kind for kind, *_, ng in DEVICES.values() for _ in range(ng))
    drawn = Counter(gate.kind for gate in gates if not gate.dummy)
    print(f"pulse_gen: {len(gates)} gates, {dummies} of them dummies, device fingers {dict(drawn)}")
    assert drawn == Counter({"NMOS": fingers["nmos"], "PMOS": fingers["pmos"]})
    assert len(gates) - sum(drawn.values()) == dummies
    assert region(cell, layout, "PolyRes").count() == len(RESISTORS)
    assert region(cell, layout, "MIM").count() == len(CAPACITORS)


def test_every_device_is_placed_once():
    print("pulse_gen: each device of the schematic stands in exactly one group")
    placed = Counter(name.lstrip("~") for stage in STAGES for row in stage for names in row
                     for name in names if name != DUMMY)
    assert placed == Counter(DEVICES.keys())


def test_every_shape_lies_on_the_grid(pulse_gen):
    print(f"pulse_gen: every corner of every drawn shape on the {pdk.GRID} nm grid")
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"):
        shapes = db.Region(pulse_gen.cell.begin_shapes_rec(pulse_gen.layout.layer(*pdk.LAYERS[name])))
        off = [point for polygon in shapes.each() for point in polygon.each_point_hull()
               if point.x % pdk.GRID or point.y % pdk.GRID]
        assert not off, f"{name}: {len(off)} corners off the grid, first at {off[0]}"


def test_area_is_reported(pulse_gen):
    print(f"pulse_gen: {pulse_gen.width} x {pulse_gen.height} nm")
    assert pulse_gen.area_um2 == pytest.approx(pulse_gen.width * pulse_gen.height / 1e6)
