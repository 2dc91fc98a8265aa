"""Pulse generator layout tests"""

import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from maglatchlib import layoutcheck, pdk
from maglatchlib.cells import build_latch, build_pulse_gen
from maglatchlib.cells.pulse_gen import CAPACITORS, DEVICES, DUMMY, PORTS, RAIL, RESISTORS, STAGES

ROOT = Path(__file__).resolve().parents[1]

# Metal5 wide-line rule Mn.f: width, run and space in nm
WIDE_LINE = tuple(pdk.RULES[f"m5_wide_{name}"] for name in ("width", "run", "space"))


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


def wide_parts(metal, width):
    return metal.sized(-(width // 2)).sized(width // 2)


def wide_line_spaces(metal, width, run, space):
    """Edge pairs closer than space that face each other over more than run, one of them on a part wider than width."""
    wide_edges = wide_parts(metal, width).edges()
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    return [pair for pair in pairs.each()
            if any((db.Edges(edge) & wide_edges).length() > run for edge in (pair.first, pair.second))]


def rectangles(*boxes):
    return db.Region([db.Box(*box) for box in boxes]).merged()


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


# Measure Mn.f beside the plates
# The kit's KLayout deck finds no Mn.f space between two plates that are both wider than
# 10 um, so this test measures the Metal5 plates of the drawn cell itself.
def test_metal5_plates_keep_the_wide_line_space(pulse_gen):
    width, run, space = WIDE_LINE
    metal = region(pulse_gen.cell, pulse_gen.layout, "Metal5")
    wide = wide_parts(metal, width)
    print(f"pulse_gen: {wide.count()} Metal5 parts wider than {width} nm keep {space} nm to other Metal5 over runs past {run} nm")
    assert wide.count() == len(CAPACITORS)
    assert wide_line_spaces(metal, width, run, space) == []


def test_plates_spaced_for_the_top_plates_alone_fail(tmp_path):
    print("pulse_gen: a copy that spaces the Metal5 plates by the TopMetal1 rule alone gives one Mn.f finding between them")
    shutil.copytree(ROOT / "maglatchlib", tmp_path / "maglatchlib")
    patch = ROOT / "tests" / "cases" / "pulse_gen_plates_close.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    path = tmp_path / "pulse_gen.gds"
    script = ("from maglatchlib import pdk; from maglatchlib.cells import build_pulse_gen; "
              f"layout = pdk.new_layout(); build_pulse_gen(layout).cell.write({str(path)!r})")
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, check=True)

    # Measure the copy's plates
    layout = db.Layout()
    layout.read(str(path))
    found = wide_line_spaces(region(layout.top_cell(), layout, "Metal5"), *WIDE_LINE)
    print(f"  findings {[str(pair.to_dtype(layout.dbu)) for pair in found]}")
    assert len(found) == 1
    assert found[0].bbox().center().x == 26440


@pytest.mark.parametrize("gap, found", [(590, 1), (600, 0)])
def test_wide_line_space_is_found_just_inside_the_limit(gap, found):
    print(f"wide-line space: two 11.2 um plates {gap} nm apart give {found} finding")
    metal = rectangles((0, 0, 11200, 11200), (11200 + gap, 0, 22400 + gap, 11200))
    assert len(wide_line_spaces(metal, 10000, 10000, 600)) == found


@pytest.mark.parametrize("size, found", [(10000, 0), (10005, 1)])
def test_wide_line_space_needs_a_line_wider_than_the_limit(size, found):
    print(f"wide-line space: two {size} nm plates 520 nm apart give {found} finding")
    metal = rectangles((0, 0, size, size), (size + 520, 0, 2 * size + 520, size))
    assert len(wide_line_spaces(metal, 10000, 10000, 600)) == found


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("length, found", [(10000, 0), (10005, 1)])
def test_wide_line_space_needs_a_run_longer_than_the_limit(wide_first, length, found):
    order = "left" if wide_first else "right"
    print(f"wide-line space: a {length} nm line 300 nm beside a plate on its {order} gives {found} finding")
    plate, line = (0, 0, 11200, 11200), (11500, 0, 12000, length)
    if not wide_first:
        plate, line = (800, 0, 12000, 11200), (0, 0, 500, length)
    assert len(wide_line_spaces(rectangles(plate, line), 10000, 10000, 600)) == found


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
