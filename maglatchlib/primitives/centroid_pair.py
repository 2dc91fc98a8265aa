"""Common-centroid device pair"""

from dataclasses import dataclass

from maglatchlib import pdk
from maglatchlib.pdk import KitError

# Gate pads beyond the active area: poly bar, contact and Metal1 bottom, as in cross_pair
PAD_POLY = (160, 460)
PAD_CONT = (230, 390)
PAD_METAL1 = 180

# Gate tracks beyond the active area: the near one runs through the pads' vias, the far one a track pitch on
GATE_TRACKS = (355, 765)

# Dummy gate ties below the active area: poly pad 70 nm clear of it, contact 140 nm clear of it
DUMMY_POLY = (-370, -70)
DUMMY_CONT = (-300, -140)
TIE_BOTTOM = -350

# Drain and source tracks below the ties, from the active area outwards
STRIP_TRACKS = (-400, -810, -1220, -1630)

# Half a via and its 50 nm end cap, which a wire reaches past the via's centre
REACH = 145

# Distance of the first Metal3 joiner beyond the gate tracks' ends, which keeps its Via2 off the last Via1
JOINER_FIRST = 300

# Metal2 or Metal3 width of 200 nm plus their space of 210 nm
TRACK_PITCH = 410

# Half the PCell's contacted strip: its origin lies this far left of its first strip's centre
STRIP_HALF = 150

# Fingers narrower than this change the PCell's gate pitch (it widens the contacted strips)
MIN_FINGER = 300

OTHER = {"A": "B", "B": "A"}
PATTERN = {1: ["ABBA"], 2: ["ABBA", "BAAB"]}
PINS = ["GA", "DA", "SA", "GB", "DB", "SB"]


@dataclass
class CentroidPair:
    """A drawn common-centroid pair and the places that the cell above it connects to."""

    cell: object
    device: pdk.Mos
    rows: int
    pattern: list         # device of each slot, one string a row, from the top row down
    pins: dict            # pin name to the (x, y) of its Metal2 label
    tracks: dict          # net name to the centre y of each of its Metal2 tracks
    track_span: tuple     # half widths of the gate tracks and of the strip tracks, all centred on x = 0
    pitch: int
    finger_width: int
    slot_fingers: int     # fingers of one device in one slot
    extent: tuple         # left, bottom, right and top of every drawn shape, wells included


class _Frame:
    """One row's own coordinates: active area from y = 0 to the finger width, gates above."""

    def __init__(self, canvas, mirror, flip, origin):
        self.canvas = canvas
        self.mirror = mirror
        self.flip = flip
        self.origin = origin

    def point(self, x, y):
        return self.mirror * x, self.origin + self.flip * y

    def y(self, y):
        return self.origin + self.flip * y

    def rect(self, name, left, bottom, right, top):
        self.canvas.rect(name, *self.point(left, bottom), *self.point(right, top))

    def box(self, name, x, y, width, height):
        self.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, child, x):
        self.canvas.place(child, self.mirror * x, self.origin, mirror_x=self.mirror < 0, mirror_y=self.flip < 0)


def centroid_pair(layout, kind, w, l, ng, rows=1, name=None, kit=pdk.KIT):
    """Two matched devices A and B of w, l and ng each, in a common-centroid pattern.

    One row holds the slots ABBA; two rows hold ABBA over BAAB. Each slot is its
    own active area holding ng / (2 * rows) fingers of one device, framed by a dummy
    gate at each end, so every row starts and ends with a dummy. Every terminal of
    a dummy is on the source of the device whose slot it frames: SA for the slots
    of A, SB for those of B. A slot starts and ends on a source strip, so it holds
    an even number of fingers: ng must be a multiple of 4 for one row and of 8 for
    two.

    Gates are joined above each slot and contacted at every other gate; each
    pad's Metal1 riser crosses both gate tracks and drops a via on its own. Every
    drain and source strip runs down across all four strip tracks and drops a via
    on its own, and every track spans the row, so A and B have the same wiring on
    each layer. Two rows face each other across one pair of gate tracks; the top
    row is the bottom row turned half a turn with A and B exchanged, and Metal3
    joiners at the row ends tie the two rows' strip tracks, those of A on the
    left and those of B on the right.

    One row is centred on x = 0 with its active area from y = 0 to the finger
    width. Two rows are centred on the origin. The pins GA, DA, SA, GB, DB and SB
    are labelled on Metal2; the bulk is the substrate or the n-well, which the
    guard ring of the cell above taps.
    """
    device = pdk.centred_gates(pdk.mos(kind, w, l, ng, kit))
    if isinstance(rows, bool) or rows not in (1, 2):
        raise KitError(f"rows: {rows!r}; the pattern is drawn in 1 or 2 rows")
    device_slots = 2 * rows
    if ng % (2 * device_slots):
        raise KitError(f"ng: {ng} fingers per device; {' over '.join(PATTERN[rows])} needs a multiple of "
                       f"{2 * device_slots}, so that each slot holds an even number of fingers between source strips")
    finger = device.finger_width
    if finger < MIN_FINGER:
        raise KitError(f"w: a finger of {finger} nm is under the {MIN_FINGER} nm that the row's contacts need")

    # Draw one PCell per slot
    # Each holds the slot's fingers and a dummy gate at either end.
    fingers = ng // device_slots
    island = pdk.pcell(layout, pdk.mos(kind, pdk.microns(finger * (fingers + 2)), l, fingers + 2, kit))
    cell = layout.create_cell(name or f"centroid_pair_{kind}_w{device.width}_l{device.length}_ng{ng}_r{rows}")
    canvas = pdk.Canvas(layout, cell)
    pitch = device.pitch
    length = device.length

    # Centre the slots on one grid
    # The end strips of neighbouring slots stand one gate pitch apart, so the
    # gate grid runs on through the gaps between their active areas.
    stride = fingers + 3
    centre = (4 * stride - 1) * pitch // 2

    def strip_x(slot, index):
        return (slot * stride + index) * pitch - centre

    def gate_x(slot, index):
        return strip_x(slot, index) + pitch // 2

    span = -strip_x(0, 1) + REACH
    joiners = [span + JOINER_FIRST, span + JOINER_FIRST + TRACK_PITCH]
    strip_span = span if rows == 1 else joiners[1] + REACH

    # Set each row's frame
    # With two rows the gate tracks sit between them, at GATE_TRACKS from each
    # row's active area, so each row's near track is the other row's far one.
    if rows == 1:
        frames = [_Frame(canvas, 1, 1, 0)]
    else:
        middle = finger + (GATE_TRACKS[0] + GATE_TRACKS[1]) // 2
        frames = [_Frame(canvas, 1, -1, middle), _Frame(canvas, -1, 1, -middle)]
    tracks = {pin: [] for pin in PINS}

    for frame, order in zip(frames, PATTERN[rows]):
        near, far = order[0], OTHER[order[0]]
        gate_track = {near: GATE_TRACKS[0], far: GATE_TRACKS[1]}
        drain_track = {near: STRIP_TRACKS[0], far: STRIP_TRACKS[1]}
        source_track = {near: STRIP_TRACKS[2], far: STRIP_TRACKS[3]}

        for slot, owner in enumerate(order):
            frame.place(island, strip_x(slot, 0) - STRIP_HALF)

            # Tie the dummies to the source
            for gate, outer, inner in ((0, 0, 1), (fingers + 1, fingers + 2, fingers + 1)):
                x = gate_x(slot, gate)
                frame.rect("GatPoly", x - length / 2, DUMMY_POLY[0], x + length / 2, 0)
                frame.rect("GatPoly", x - 150, DUMMY_POLY[0], x + 150, DUMMY_POLY[1])
                frame.rect("Cont", x - 80, DUMMY_CONT[0], x + 80, DUMMY_CONT[1])
                left, right = sorted((strip_x(slot, outer), strip_x(slot, inner)))
                frame.rect("Metal1", left - 80, TIE_BOTTOM, right + 80, 0)

            # Run the strips to their tracks
            # Each strip crosses all four tracks, so that A and B have equal Metal1.
            bottom = STRIP_TRACKS[-1] - REACH
            for index in range(1, fingers + 2):
                x = strip_x(slot, index)
                frame.rect("Metal1", x - 130, bottom, x + 130, 0)
                y = source_track[owner] if index % 2 else drain_track[owner]
                frame.box("Via1", x, y, 190, 190)

            # Join the slot's gates
            first, last = gate_x(slot, 1), gate_x(slot, fingers)
            frame.rect("GatPoly", first - max(150, length / 2), finger + PAD_POLY[0],
                       last + length / 2, finger + PAD_POLY[1])
            for index in range(1, fingers + 1):
                x = gate_x(slot, index)
                frame.rect("GatPoly", x - length / 2, finger, x + length / 2, finger + PAD_POLY[1])

            # Contact every other gate
            # Each riser crosses both gate tracks, so that A and B have equal Metal1.
            top = finger + GATE_TRACKS[1] + REACH
            for index in range(1, fingers + 1, 2):
                x = gate_x(slot, index)
                frame.rect("GatPoly", x - 150, finger + PAD_POLY[0], x + 150, finger + PAD_POLY[1])
                frame.rect("Cont", x - 80, finger + PAD_CONT[0], x + 80, finger + PAD_CONT[1])
                frame.rect("Metal1", x - 130, finger + PAD_METAL1, x + 130, top)
                frame.box("Via1", x, finger + gate_track[owner], 190, 190)

        # Run the row's tracks
        # Two rows share their gate tracks, which the first row draws.
        for letter in "AB":
            if frame is frames[0]:
                y = frame.y(finger + gate_track[letter])
                canvas.rect("Metal2", -span, y - 100, span, y + 100)
                tracks[f"G{letter}"].append(y)
            for prefix, table in (("D", drain_track), ("S", source_track)):
                y = frame.y(table[letter])
                canvas.rect("Metal2", -strip_span, y - 100, strip_span, y + 100)
                tracks[f"{prefix}{letter}"].append(y)

    # Join the rows' strip tracks
    # The joiners of A stand at the left end and those of B at the right end.
    if rows == 2:
        for letter, side in (("A", -1), ("B", 1)):
            for prefix, x in (("D", side * joiners[0]), ("S", side * joiners[1])):
                low, high = sorted(tracks[f"{prefix}{letter}"])
                canvas.rect("Metal3", x - 100, low - REACH, x + 100, high + REACH)
                for y in (low, high):
                    canvas.box("Via2", x, y, 190, 190)

    # Cover the slots' implant and well
    # The PCell draws both for each slot alone, which leaves notches in the
    # implant between slots at longer channels and a gap under the well
    # spacing between two rows, so one implant covers each row and one well both.
    for layer in ("pSD", "NWell"):
        shapes = island.bbox_per_layer(layout.layer(*pdk.LAYERS[layer]))
        if shapes.empty():
            continue
        left = strip_x(0, 0) - STRIP_HALF + shapes.left
        right = strip_x(3, 0) - STRIP_HALF + shapes.right
        if layer == "pSD":
            for frame in frames:
                frame.rect(layer, left, shapes.bottom, right, shapes.top)
        else:
            reach = [frame.y(y) for frame in frames for y in (shapes.bottom, shapes.top)]
            canvas.rect(layer, left, min(reach), right, max(reach))

    # Label the pins
    # Each label stands at the left end of its net's top track.
    pins = {}
    for pin in PINS:
        x = (-span if pin.startswith("G") else -strip_span) + 150
        y = max(tracks[pin])
        canvas.label("Metal2", pin, x, y)
        pins[pin] = (x, y)

    box = cell.bbox()
    return CentroidPair(cell=cell, device=device, rows=rows, pattern=list(PATTERN[rows]), pins=pins, tracks=tracks,
                        track_span=(span, strip_span), pitch=pitch, finger_width=finger, slot_fingers=fingers,
                        extent=(box.left, box.bottom, box.right, box.top))
