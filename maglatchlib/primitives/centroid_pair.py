"""Common-centroid device pair"""

from dataclasses import dataclass

from maglatchlib import pdk
from maglatchlib.pdk import KitError

# Gate pads beyond the active area: poly bar, contact and Metal1 bottom, as in cross_pair
PAD_POLY = (160, 460)
PAD_CONT = (230, 390)
PAD_METAL1 = 180

# Gate tracks beyond the active area: the near one runs through the pads' vias, the far one a track pitch on
GATE_TRACKS = (355, 775)

# Dummy gate ties below the active area: poly pad 70 nm clear of it, contact 140 nm clear of it
DUMMY_POLY = (-370, -70)
DUMMY_CONT = (-300, -140)
TIE_BOTTOM = -350

# Two rows: drain and source tracks below the ties, from the active area outwards
STRIP_TRACKS = (-400, -820, -1240, -1660)

# One row: source and drain lines below the ties, each shared by A and B, three track pitches apart
# Each line has A's Metal3 trunk a track pitch above it and B's a track pitch below it.
SOURCE_LINE = -400
DRAIN_LINE = -1660

# Distance of each device's drop from its trunk to its line beyond the A/B boundary, on the device's own side
# The ends of A's and B's Metal2 on a shared line then stand 210 nm apart, the Metal2 space.
DROP = 250

# Via2 cuts of each feed, a via pitch apart and centred on the A/B boundary
# The kit's extraction rules give 9 ohm a cut, so four keep a device's two feeds near 1 ohm.
FEED_CUTS = (-615, -205, 205, 615)

# Half a via and its 50 nm end cap, which a wire reaches past the via's centre
REACH = 145

# Distance of the first Metal3 joiner beyond the gate tracks' ends, which keeps its Via2 off the last Via1
JOINER_FIRST = 300

# Metal2 or Metal3 width of 200 nm plus a space of 220 nm, 10 nm over their rule
# Magic merges Via2 cuts 220 nm apart into one contact, which would short the feeds stacked at a boundary.
TRACK_PITCH = 420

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
    pins: dict            # pin name to the metal and the (x, y) of its label
    tracks: dict          # net name to the centre y of each of its Metal2 tracks
    trunks: dict          # net name to the centre y of its Metal3 trunk, in one row
    boundary: int         # x of the boundaries between A's and B's slots, on either side of x = 0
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


def _feed(canvas, trunk, line, vias, boundary, outward):
    """Join one net's vias on its Metal2 line to its Metal3 trunk through a feed at each A/B boundary.

    The trunk spans the row between the feeds. From each feed the net's Metal2
    runs onto its own device's slots only: outward for A, whose slots lie beyond
    the boundaries, and inward for B. Each slot of A and the slot of B beside it
    then meet mirror images of the same wiring beyond their boundary. A trunk off
    its line drops to it DROP from the boundary on its device's side, down for A
    and up for B.

    A feed's cuts stand symmetric about the boundary, but the trunk reaches them
    from the pin's side only, which leaves A's path through a feed about 8
    milliohm longer than B's; one cut would leave none, but add 7 ohm to the feed.
    """
    cuts = [boundary + offset for offset in FEED_CUTS]
    drop = boundary + outward * DROP if trunk != line else boundary
    for side in (-1, 1):
        for x in cuts:
            canvas.box("Via2", side * x, trunk, 190, 190)

        # Run the drop to the line
        if trunk != line:
            left, right = min(*cuts, drop), max(*cuts, drop)
            low, high = sorted((trunk, line))
            canvas.rect("Metal2", side * (left - REACH), trunk - 100, side * (right + REACH), trunk + 100)
            canvas.rect("Metal2", side * (drop - 100), low - 100, side * (drop + 100), high + 100)

        # Cover the net's vias on this side
        reach = [abs(x) for x in vias if x * side > 0] + ([drop] if trunk != line else cuts)
        canvas.rect("Metal2", side * (min(reach) - REACH), line - 100, side * (max(reach) + REACH), line + 100)

    canvas.rect("Metal3", -cuts[-1] - REACH, trunk - 100, cuts[-1] + REACH, trunk + 100)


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
    drain and source strip runs down across every strip track and drops a via on
    its own, so A and B have the same wiring on each layer.

    One row feeds each net from its pin at the row's centre. A's source vias and
    B's share one Metal2 line, and so do their drain vias; each gate has a track
    of its own. Each net's Metal3 trunk runs from the pin to a feed at each
    boundary between A's and B's slots, and its Metal2 runs from there onto its
    own device's slots only, so each slot of A and the slot of B beside it meet
    mirror images of the same wiring about their boundary, and the same trunk. A
    source or drain trunk lies a track pitch off its line, above it for A and
    below it for B, and drops to it through Metal2 of the same length for both.

    Two rows face each other across one pair of gate tracks; the top row is the
    bottom row turned half a turn with A and B exchanged. Every track spans the
    row, Metal3 joiners at the row ends tie the two rows' strip tracks, those of A
    on the left and those of B on the right, and the pins sit where the half turn
    takes each pin of A onto the same pin of B.

    One row is centred on x = 0 with its active area from y = 0 to the finger
    width; its pins are labelled on the trunks' Metal3. Two rows are centred on
    the origin, with the gate pins on Metal2 and the others on the joiners'
    Metal3. The bulk is the substrate or the n-well, which the guard ring of the
    cell above taps.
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
    boundary = stride * pitch
    joiners = [span + JOINER_FIRST, span + JOINER_FIRST + TRACK_PITCH]
    strip_span = joiners[1] + REACH

    # Set each row's frame
    # With two rows the gate tracks sit between them, at GATE_TRACKS from each
    # row's active area, so each row's near track is the other row's far one.
    if rows == 1:
        frames = [_Frame(canvas, 1, 1, 0)]
    else:
        middle = finger + (GATE_TRACKS[0] + GATE_TRACKS[1]) // 2
        frames = [_Frame(canvas, 1, -1, middle), _Frame(canvas, -1, 1, -middle)]
    tracks = {pin: [] for pin in PINS}
    vias = {pin: [] for pin in PINS}

    for frame, order in zip(frames, PATTERN[rows]):
        near, far = order[0], OTHER[order[0]]
        gate_track = {near: GATE_TRACKS[0], far: GATE_TRACKS[1]}
        if rows == 1:
            drain_track = {"A": DRAIN_LINE, "B": DRAIN_LINE}
            source_track = {"A": SOURCE_LINE, "B": SOURCE_LINE}
        else:
            drain_track = {near: STRIP_TRACKS[0], far: STRIP_TRACKS[1]}
            source_track = {near: STRIP_TRACKS[2], far: STRIP_TRACKS[3]}
        bottom = min(*drain_track.values(), *source_track.values()) - REACH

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
            # Each strip crosses every strip track, so that A and B have equal Metal1.
            for index in range(1, fingers + 2):
                x = strip_x(slot, index)
                frame.rect("Metal1", x - 130, bottom, x + 130, 0)
                terminal, table = ("S", source_track) if index % 2 else ("D", drain_track)
                frame.box("Via1", x, table[owner], 190, 190)
                vias[terminal + owner].append(frame.point(x, 0)[0])

            # Pick the slot's contacted gates
            # In one row each slot is the mirror image of its neighbours, so that
            # A's and B's gate vias mirror each other about their boundary. Two
            # rows contact every slot from its left, so that the two rows'
            # risers, which meet between them, alternate.
            if rows == 1 and slot % 2:
                contacted = range(fingers, 0, -2)
            else:
                contacted = range(1, fingers + 1, 2)

            # Join the slot's gates
            # The bar reaches over the pad of a contacted end gate.
            first, last = gate_x(slot, 1), gate_x(slot, fingers)
            ends = {x: max(150, length / 2) if x == gate_x(slot, contacted[0]) else length / 2 for x in (first, last)}
            frame.rect("GatPoly", first - ends[first], finger + PAD_POLY[0], last + ends[last], finger + PAD_POLY[1])
            for index in range(1, fingers + 1):
                x = gate_x(slot, index)
                frame.rect("GatPoly", x - length / 2, finger, x + length / 2, finger + PAD_POLY[1])

            # Contact every other gate
            # Each riser crosses both gate tracks, so that A and B have equal Metal1.
            top = finger + GATE_TRACKS[1] + REACH
            for index in contacted:
                x = gate_x(slot, index)
                frame.rect("GatPoly", x - 150, finger + PAD_POLY[0], x + 150, finger + PAD_POLY[1])
                frame.rect("Cont", x - 80, finger + PAD_CONT[0], x + 80, finger + PAD_CONT[1])
                frame.rect("Metal1", x - 130, finger + PAD_METAL1, x + 130, top)
                frame.box("Via1", x, finger + gate_track[owner], 190, 190)
                vias[f"G{owner}"].append(frame.point(x, 0)[0])

        # Run two rows' tracks across the row
        # The rows share their gate tracks, which the first row draws.
        if rows == 2:
            for letter in "AB":
                if frame is frames[0]:
                    y = frame.y(finger + gate_track[letter])
                    canvas.rect("Metal2", -span, y - 100, span, y + 100)
                    tracks[f"G{letter}"].append(y)
                for prefix, table in (("D", drain_track), ("S", source_track)):
                    y = frame.y(table[letter])
                    canvas.rect("Metal2", -strip_span, y - 100, strip_span, y + 100)
                    tracks[f"{prefix}{letter}"].append(y)

    trunks = {}
    if rows == 1:
        # Feed each net from the row's centre
        # Each gate's trunk lies on its own track, and each source and drain
        # trunk a track pitch off its line, above it for A and below it for B.
        for letter, outward in (("A", 1), ("B", -1)):
            lines = {"G": finger + gate_track[letter], "D": DRAIN_LINE, "S": SOURCE_LINE}
            for terminal, line in lines.items():
                net = terminal + letter
                trunks[net] = line if terminal == "G" else line + outward * TRACK_PITCH
                _feed(canvas, trunks[net], line, vias[net], boundary, outward)
                tracks[net].append(line)
    else:
        # Join the rows' strip tracks
        # The joiners of A stand at the left end and those of B at the right end.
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
    # One row labels each trunk at the centre. Two rows label each gate track at
    # the centre and each joiner halfway between the rows, so that a half turn
    # takes every pin of A onto its pin of B.
    pins = {}
    for pin in PINS:
        if rows == 1:
            metal, x, y = "Metal3", 0, trunks[pin]
        elif pin.startswith("G"):
            metal, x, y = "Metal2", 0, tracks[pin][0]
        else:
            side = -1 if pin.endswith("A") else 1
            metal, x, y = "Metal3", side * joiners[pin.startswith("S")], sum(tracks[pin]) // 2
        canvas.label(metal, pin, x, y)
        pins[pin] = (metal, x, y)

    box = cell.bbox()
    return CentroidPair(cell=cell, device=device, rows=rows, pattern=list(PATTERN[rows]), pins=pins, tracks=tracks,
                        trunks=trunks, boundary=boundary, pitch=pitch, finger_width=finger, slot_fingers=fingers,
                        extent=(box.left, box.bottom, box.right, box.top))
