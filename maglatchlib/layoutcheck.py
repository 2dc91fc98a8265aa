"""Layout check of dummies and guard rings"""

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as db

from maglatchlib.pdk import LAYERS

# Connect diffusion and poly up to Metal4
STACK = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")

# Probe the diffusion this far beside a gate, in um
PROBE = 0.005

# Call a row matched from this many device gates on
MATCHED_GATES = 4


class LayoutCheckError(Exception):
    """A check that cannot run; the message says why."""


@dataclass
class Finding:
    cell: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.cell}: at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Gate:
    box: db.DBox
    kind: str
    net: int
    sides: tuple      # net of the diffusion left and right of the gate, None where there is none

    @property
    def dummy(self):
        return self.net is not None and all(side == self.net for side in self.sides)

    @property
    def device(self):
        return (self.net, frozenset(self.sides))


@dataclass
class Row:
    kind: str
    gates: list       # left to right

    @property
    def matched(self):
        """Four device gates with a device of two fingers or more, or two devices that share gate and source."""
        devices = Counter(gate.device for gate in self.gates if not gate.dummy)
        if not devices:
            return False
        fingered = sum(devices.values()) >= MATCHED_GATES and max(devices.values()) >= 2
        mirrored = any(net == other_net and sides & other_sides
                       for net, sides in devices for other_net, other_sides in devices if sides != other_sides)
        return fingered or mirrored


def read_cell(path, name=None):
    """The layout of a GDS file and its cell of that name, or its one top cell."""
    if not os.path.isfile(path):
        raise LayoutCheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not a readable GDS file ({str(error).splitlines()[0]})") from error
    if layout.cells() == 0:
        raise LayoutCheckError(f"{path}: the GDS holds no cell")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutCheckError(f"{path}: {len(tops)} top cells; name the one to check")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutCheckError(f"{path}: no cell named {name}")
    if cell.bbox().empty():
        raise LayoutCheckError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


class Extraction:
    """The cell's diffusion, gates and taps, flattened, with the nets that join them."""

    def __init__(self, layout, cell):
        self.name = cell.name
        self.dbu = layout.dbu

        # Flatten the cell first
        # A hierarchical extraction gives a mirrored half's nets the same numbers in both places.
        cell.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        regions = {}
        for key in ("Activ", "GatPoly", "pSD", "NWell") + STACK:
            index = layout.find_layer(*LAYERS[key])
            regions[key] = self.l2n.make_layer(index, key) if index is not None else self.l2n.make_layer(key)
        self.regions = regions
        self.activ = regions["Activ"]
        self.poly = regions["GatPoly"]
        self.psd = regions["pSD"]
        self.well = regions["NWell"]
        self.gates = self.activ & self.poly
        self.diffusion = self.activ - self.poly
        self.l2n.register(self.gates, "gates")
        self.l2n.register(self.diffusion, "diffusion")

        # Join the layers through their contacts and vias
        for region in (self.diffusion, self.poly) + tuple(regions[key] for key in STACK):
            self.l2n.connect(region)
        self.l2n.connect(self.diffusion, regions["Cont"])
        self.l2n.connect(self.poly, regions["Cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(regions[lower], regions[upper])
        self.l2n.extract_netlist()

    def net(self, region, x, y):
        found = self.l2n.probe_net(region, db.DPoint(x, y))
        return None if found is None else found.cluster_id

    def box(self, polygon):
        return polygon.bbox().to_dtype(self.dbu)

    def find_gates(self):
        """Every gate with its kind and the nets of its poly and both diffusion sides."""
        gates = []
        for polygon in self.gates.merged().each():
            box = self.box(polygon)
            y = box.center().y
            kind = "PMOS" if self.well.interacting(db.Region(polygon)).count() else "NMOS"
            sides = (self.net(self.diffusion, box.left - PROBE, y), self.net(self.diffusion, box.right + PROBE, y))
            gates.append(Gate(box, kind, self.net(self.poly, box.center().x, y), sides))
        return gates

    def find_rows(self):
        """Gates of one kind and size over one span of y, grouped into rows from left to right."""
        rows = {}
        for gate in self.find_gates():
            key = (gate.kind, round(gate.box.bottom, 3), round(gate.box.top, 3), round(gate.box.width(), 3))
            rows.setdefault(key, []).append(gate)
        return [Row(key[0], sorted(gates, key=lambda gate: gate.box.left)) for key, gates in sorted(rows.items())]

    def areas(self):
        """The cell's active areas sorted into NMOS, PMOS, p-tap and n-tap."""
        sorted_areas = {"NMOS": [], "PMOS": [], "p-tap": [], "n-tap": [], "other": []}
        for polygon in self.activ.merged().each():
            single = db.Region(polygon)
            in_well = not (single & self.well).is_empty()
            gated = not (single & self.poly).is_empty()
            implanted = not (single & self.psd).is_empty()
            if gated:
                kind = "PMOS" if in_well else "NMOS"
            elif in_well:
                kind = "other" if implanted else "n-tap"
            else:
                kind = "p-tap" if implanted else "other"
            sorted_areas[kind].append(polygon)
        return sorted_areas


def check_rows(extraction, report=print):
    """Findings of matched rows without a dummy gate at either end."""
    findings = []
    for row in extraction.find_rows():
        if not row.matched:
            continue
        y = row.gates[0].box.center().y
        ends = (("left", row.gates[0]), ("right", row.gates[-1]))
        missing = [(side, gate) for side, gate in ends if not gate.dummy]
        report(f"layout check: {extraction.name}: {row.kind} row of {len(row.gates)} gates at y {y:.3f} um: "
               + ("dummy gates at both ends" if not missing else f"{len(missing)} end without a dummy"))
        for side, gate in missing:
            findings.append(Finding(extraction.name, gate.box.center().x, y,
                                    f"no dummy gate at the {side} end of the {row.kind} row; the end gate is a device's"))
    return findings


def _holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def _gaps(extraction, ring, taps):
    """Centres of the places where an open ring's frame lacks its tap diffusion."""
    width = max(1, round(2 * ring.area() / ring.perimeter()))
    box = ring.bbox()
    frame = db.Region(box) - db.Region(box.enlarged(-width, -width))
    return [extraction.box(gap).center() for gap in (frame - taps).merged().each()]


def check_rings(extraction, report=print):
    """Findings of NMOS and PMOS areas without a closed tap ring of their own round them."""
    findings = []
    areas = extraction.areas()
    for kind, tap in (("NMOS", "p-tap"), ("PMOS", "n-tap")):
        devices = areas[kind]
        if not devices:
            report(f"layout check: {extraction.name}: no {kind} active area")
            continue
        region = db.Region()
        for polygon in devices:
            region.insert(polygon)
        middle = extraction.box(region.bbox()).center()
        taps = db.Region()
        for polygon in areas[tap]:
            taps.insert(polygon)
        if taps.is_empty():
            findings.append(Finding(extraction.name, middle.x, middle.y, f"no {tap} ring round the {kind} active areas"))
            report(f"layout check: {extraction.name}: {len(devices)} {kind} active areas and no {tap} ring")
            continue

        # Find the holes of closed rings and the open rings round the region
        holes = db.Region()
        open_rings = []
        for polygon in areas[tap]:
            if polygon.holes():
                for hole in _holes(polygon):
                    holes.insert(hole)
            elif not (db.Region(polygon.bbox()) & region).is_empty():
                open_rings.append(polygon)
        for ring in open_rings:
            for gap in _gaps(extraction, ring, taps):
                findings.append(Finding(extraction.name, gap.x, gap.y, f"the {tap} ring round the {kind} active areas is open"))

        # Find the areas outside every closed ring
        outside = [polygon for polygon in devices if db.Region(polygon).inside(holes).is_empty()]
        for polygon in outside:
            if any(polygon.bbox().inside(ring.bbox()) for ring in open_rings):
                continue
            centre = extraction.box(polygon).center()
            findings.append(Finding(extraction.name, centre.x, centre.y,
                                    f"the {kind} active area lies outside every closed {tap} ring"))
        report(f"layout check: {extraction.name}: {len(devices)} {kind} active areas, "
               f"{len(devices) - len(outside)} inside a closed {tap} ring, {len(open_rings)} open {tap} ring(s)")
    return findings


def check(path, name=None, report=print):
    """Every finding of one cell of a GDS file."""
    layout, cell = read_cell(path, name)
    report(f"layout check: {cell.name} from {path}")
    extraction = Extraction(layout, cell)
    return check_rows(extraction, report) + check_rings(extraction, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.layoutcheck",
                                     description="Check the end dummies of matched rows and the guard rings of built cells.")
    parser.add_argument("gds", nargs="+", help="GDS files; each is checked at its one top cell")
    parser.add_argument("--cell", help="check this cell in every file instead of the top cell")
    arguments = parser.parse_args(argv)

    findings = []
    try:
        for path in arguments.gds:
            findings += check(path, arguments.cell)
    except LayoutCheckError as error:
        print(f"layout check: error: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(f"layout check: finding: {finding}")
    print(f"layout check: {len(arguments.gds)} file(s), {len(findings)} finding(s)")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
