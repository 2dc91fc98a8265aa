"""Primitive test cell tests"""

import re
from pathlib import Path

import klayout.db as db
import pytest

from maglatchlib import pdk
from maglatchlib.pdk import KitError
from maglatchlib.testcells import TEST_CELLS, PrimitiveCell, build_test_cell, read_ports, write_test_cells
from test_primitives import region

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "testcells"
CONFIG = ROOT / "signoff" / "primitives.toml"


def schematic_ports(name):
    text = (SCHEMATICS / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert match, f"{name}.spice has no .subckt {name} line"
    return match[1].split()


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("testcells")
    return dict(zip((test.name for test in TEST_CELLS), write_test_cells(folder)))


def test_every_primitive_has_three_sizes():
    counts = {}
    for test in TEST_CELLS:
        counts[test.primitive] = counts.get(test.primitive, 0) + 1
    print(f"test cells: {counts}")
    assert all(count == 3 for count in counts.values())


@pytest.mark.parametrize("test", TEST_CELLS, ids=[test.name for test in TEST_CELLS])
def test_ports_match_the_schematic_and_the_configuration(written, test):
    ports = read_ports(written[test.name], test.name)
    wanted = schematic_ports(test.name)
    configured = re.search(rf'name = "{test.name}"\nports = "([^"]*)"', CONFIG.read_text())
    print(f"{test.name}: labelled {ports}, schematic {wanted}")
    assert ports == sorted(wanted)
    assert configured and configured[1].split() == wanted


@pytest.mark.parametrize("test", TEST_CELLS, ids=[test.name for test in TEST_CELLS])
def test_ring_is_closed_round_every_active_area(test):
    layout = pdk.new_layout()
    cell = build_test_cell(test, layout)
    active = region(layout, cell, "Activ")
    metal = region(layout, cell, "Metal1")

    # Find the ring as the active piece with a hole
    rings = [polygon for polygon in active.each() if polygon.holes() > 0]
    print(f"{test.name}: {len(rings)} ring, {active.count() - len(rings)} other active pieces")
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    inside = active - db.Region(rings[0])
    assert (inside - hole).is_empty()
    assert not inside.is_empty()
    assert not (db.Region(rings[0]) & metal).is_empty()


def test_ring_too_small_for_its_switch_is_refused():
    test = PrimitiveCell("tc_guard_ring_tiny", "guard_ring", {"kind": "ptap", "width": 1000, "height": 1000}, ring=None)
    with pytest.raises(KitError, match="^width, height:"):
        build_test_cell(test)


def test_unknown_primitive_is_refused():
    with pytest.raises(KitError, match="^primitive:"):
        build_test_cell(PrimitiveCell("tc_nothing", "nothing", {}))


def test_read_ports_refuses_a_missing_cell(written):
    with pytest.raises(KitError, match="no cell 'tc_missing'"):
        read_ports(next(iter(written.values())), "tc_missing")
