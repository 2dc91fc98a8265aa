"""Layout check tests"""

import klayout.db as db
import pytest

from maglatchlib import layoutcheck, pdk
from maglatchlib.cells import build_latch
from maglatchlib.layoutcheck import Extraction, Gate, LayoutCheckError, Row, check, main, read_cell
from maglatchlib.testcells import write_test_cells

CONTACT_PITCH = pdk.RULES["cont"] + pdk.RULES["cont_space"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("layoutcheck") / "latch.gds"
    latch = build_latch(pdk.new_layout())
    latch.cell.write(str(path))
    return path


def extraction(path):
    return Extraction(*read_cell(path))


def edited(source, target, change):
    """Write a flat copy of the latch's GDS after change(layout, cell, layer) has edited it."""
    layout, cell = read_cell(source)
    cell.flatten(-1, True)
    change(layout, cell, lambda name: layout.layer(*pdk.LAYERS[name]))
    layout.write(str(target))
    return target


def cut(cell, index, shape):
    shapes = db.Region(cell.shapes(index)) - (shape if isinstance(shape, db.Region) else db.Region(shape))
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes)


def to_dbu(box):
    return db.Box(round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


def findings_of(path):
    found = check(path, report=lambda line: None)
    for finding in found:
        print(f"  finding: {finding}")
    return found


def test_built_latch_passes(built):
    print("layout check: the built latch has dummies at both ends of both pair rows and closed rings")
    assert findings_of(built) == []


def test_built_latch_has_both_pair_rows_matched(built):
    print("layout check: the latch's matched rows are the NMOS and the PMOS pair, ten gates each")
    rows = [row for row in extraction(built).find_rows() if row.matched]
    assert sorted((row.kind, len(row.gates)) for row in rows) == [("NMOS", 10), ("PMOS", 10)]


def test_built_test_cells_pass(tmp_path):
    print("layout check: every primitive test cell passes")
    for path in write_test_cells(tmp_path):
        assert findings_of(path) == [], path.name


@pytest.mark.parametrize("kind", ["NMOS", "PMOS"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_removed_end_dummy_fails(built, tmp_path, kind, side):
    print(f"layout check: the {kind} row without its {side} dummy gate fails at that end")
    row = next(row for row in extraction(built).find_rows() if row.matched and row.kind == kind)
    dummy = row.gates[0 if side == "left" else -1]
    following = row.gates[1 if side == "left" else -2]
    path = edited(built, tmp_path / "latch.gds",
                  lambda layout, cell, layer: cut(cell, layer("GatPoly"), to_dbu(dummy.box)))

    found = findings_of(path)
    assert len(found) == 1
    assert f"no dummy gate at the {side} end of the {kind} row" in found[0].text
    assert found[0].x == pytest.approx(following.box.center().x, abs=0.005)
    assert found[0].y == pytest.approx(dummy.box.center().y, abs=0.005)


def ring(path, tap):
    polygons = extraction(path).areas()[tap]
    assert len(polygons) == 1
    return polygons[0].bbox()


@pytest.mark.parametrize("kind, tap", [("NMOS", "p-tap"), ("PMOS", "n-tap")])
def test_ring_with_a_gap_of_one_contact_pitch_fails(built, tmp_path, kind, tap):
    print(f"layout check: a {CONTACT_PITCH} nm gap in the {tap} ring's left side is found there")
    outer = ring(built, tap)
    middle = outer.center().y
    gap = db.Box(outer.left - 10, middle - CONTACT_PITCH // 2, outer.left + pdk.RULES["cont"] + 200,
                 middle + CONTACT_PITCH // 2)
    path = edited(built, tmp_path / "latch.gds", lambda layout, cell, layer: cut(cell, layer("Activ"), gap))

    found = findings_of(path)
    assert [finding.text for finding in found] == [f"the {tap} ring round the {kind} active areas is open"]
    assert found[0].x < outer.left / 1000 + 0.3
    assert found[0].y == pytest.approx(middle / 1000, abs=0.01)


@pytest.mark.parametrize("kind, tap", [("NMOS", "p-tap"), ("PMOS", "n-tap")])
def test_ring_round_part_of_its_region_fails(built, tmp_path, kind, tap):
    print(f"layout check: a {kind} area moved out past the left side of its {tap} ring is found there")
    outer = ring(built, tap)
    area = min((polygon.bbox() for polygon in extraction(built).areas()[kind]), key=lambda box: box.left)
    move = db.Trans(outer.left - 1500 - area.right, 0)

    # Move the leftmost area's diffusion and gates out of the ring
    # The region then reaches past its ring, with the ring still closed.
    def change(layout, cell, layer):
        for name in ("Activ", "GatPoly"):
            piece = db.Region(cell.shapes(layer(name))) & db.Region(area)
            cut(cell, layer(name), db.Region(area))
            cell.shapes(layer(name)).insert(piece.transformed(move))
        if kind == "PMOS":
            cell.shapes(layer("NWell")).insert(area.transformed(move).enlarged(400, 400))
            cell.shapes(layer("pSD")).insert(area.transformed(move).enlarged(100, 100))

    found = findings_of(edited(built, tmp_path / "latch.gds", change))
    assert [finding.text for finding in found] == [f"the {kind} active area lies outside every closed {tap} ring"]
    centre = area.transformed(move).center()
    assert (found[0].x, found[0].y) == pytest.approx((centre.x / 1000, centre.y / 1000), abs=0.005)


@pytest.mark.parametrize("kind, tap", [("NMOS", "p-tap"), ("PMOS", "n-tap")])
def test_missing_ring_fails(built, tmp_path, kind, tap):
    print(f"layout check: the latch without its {tap} ring fails")
    taps = db.Region()
    for polygon in extraction(built).areas()[tap]:
        taps.insert(polygon)

    def change(layout, cell, layer):
        remaining = db.Region(cell.shapes(layer("Activ"))) - taps
        cell.shapes(layer("Activ")).clear()
        cell.shapes(layer("Activ")).insert(remaining)

    found = findings_of(edited(built, tmp_path / "latch.gds", change))
    assert [finding.text for finding in found] == [f"no {tap} ring round the {kind} active areas"]


def make_gate(x, net, sides):
    return Gate(db.DBox(x, 0, x + 0.13, 1), "NMOS", net, sides)


def test_dummy_needs_its_gate_on_both_sides_nets():
    print("layout check: a dummy has its gate and both sides on one net; a gate tied to its source alone is a device")
    assert make_gate(0, 1, (1, 1)).dummy
    assert not make_gate(0, 1, (1, 2)).dummy
    assert not make_gate(0, 1, (2, 1)).dummy
    assert not make_gate(0, 1, (1, None)).dummy
    assert not make_gate(0, None, (None, None)).dummy


def test_row_is_matched_from_four_gates_with_a_fingered_device():
    print(f"layout check: {layoutcheck.MATCHED_GATES} device gates with a two-finger device make a matched row, "
          "three do not")
    three = [make_gate(0, 5, (6, 4)), make_gate(1, 5, (4, 6)), make_gate(2, 4, (6, 5))]
    assert not Row("NMOS", three).matched
    assert Row("NMOS", three + [make_gate(3, 4, (5, 6))]).matched


def test_row_of_single_gate_devices_is_matched_only_as_a_mirror():
    print("layout check: single-finger devices are matched when two share gate and source, as a mirror's units do")
    buffers = [make_gate(0, 1, (3, 2)), make_gate(1, 5, (2, 1)), make_gate(2, 4, (1, 2)), make_gate(3, 7, (2, 8))]
    assert not Row("NMOS", buffers).matched
    switches = [make_gate(0, 1, (2, 3)), make_gate(1, 1, (4, 5))]
    assert not Row("NMOS", switches).matched
    mirror = [make_gate(0, 1, (2, 3)), make_gate(1, 1, (2, 4))]
    assert Row("NMOS", mirror).matched
    assert Row("NMOS", mirror[::-1]).matched


def test_missing_file_fails(tmp_path):
    print("layout check: a missing file is an error")
    with pytest.raises(LayoutCheckError, match="no such file"):
        check(tmp_path / "none.gds")


def test_file_that_is_not_gds_fails(tmp_path):
    print("layout check: a text file is an error")
    path = tmp_path / "latch.gds"
    path.write_text("latch\n")
    with pytest.raises(LayoutCheckError, match="not a readable GDS file"):
        check(path)


def test_empty_gds_fails(tmp_path):
    print("layout check: a GDS without cells is an error")
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(LayoutCheckError, match="holds no cell"):
        check(path)


def test_gds_without_the_named_cell_fails(built):
    print("layout check: a cell name that the GDS lacks is an error")
    with pytest.raises(LayoutCheckError, match="no cell named nolatch"):
        check(built, "nolatch")


def test_cell_without_shapes_fails(tmp_path):
    print("layout check: a cell without shapes is an error")
    layout = db.Layout()
    layout.create_cell("latch")
    path = tmp_path / "latch.gds"
    layout.write(str(path))
    with pytest.raises(LayoutCheckError, match="holds no shapes"):
        check(path)


def test_exit_codes(built, tmp_path, capsys):
    print("layout check: the command exits 0 when clean, 1 on a finding and 2 when it cannot run")
    assert main([str(built)]) == 0
    outer = ring(built, "p-tap")
    gap = db.Box(outer.left - 10, outer.center().y - 200, outer.left + 400, outer.center().y + 200)
    broken = edited(built, tmp_path / "broken.gds", lambda layout, cell, layer: cut(cell, layer("Activ"), gap))
    assert main([str(built), str(broken)]) == 1
    assert "layout check: finding: latch:" in capsys.readouterr().out
    assert main([str(tmp_path / "none.gds")]) == 2
    assert "layout check: error:" in capsys.readouterr().err
