"""Current mirror array"""

from dataclasses import dataclass
from fractions import Fraction

from maglatchlib import pdk
from maglatchlib.pdk import KitError

# Offsets above the active area, in nm (gate pads and the Metal1 gate bus)
PAD_POLY = (160, 460)  # poly pad, 160 nm above the active area as cross_pair draws it
PAD_CONT = (230, 390)  # contact, 70 nm inside the poly pad
BUS = (180, 530)       # gate bus, one Metal1 space above the PCell's strips

# Offsets below the active area, in nm (drain tracks, then the source bar)
TRACK_FIRST = -350    # nearest track, at the height of cross_pair's near track
TRACK_PITCH = 410     # Metal2 width and space
VIA_END = 145         # half a via and its 50 nm endcap
BAR_SPACE = 180       # Metal1 space from the drain strips' ends
BAR_HEIGHT = 280      # source bar, wide enough round a contact and a via
GATE_END = 180        # the PCell's poly past the active area
POLY_PAD = 300        # dummy gate's contact pad on the bar

# Pieces of a row, in nm
STRIP = 300           # contacted strip of the PCell, at each end of its active area
PIECE_SPACE = 210     # active space between pieces
MIN_FINGER = 300      # narrowest finger whose strips the PCell contacts at the full pitch

# Two rows, in nm
ROWS_APART = 1100     # both rows' gate pads and the poly space between them
RISER_PITCH = 410     # Metal3 width and space
LANDING = (600, 240)  # Metal2 under a source riser, at the minimum Metal2 area


@dataclass
class MirrorArray:
    """A drawn mirror and the places that the cell above it connects to."""

    cell: object
    device: pdk.Mos       # the unit device
    ratios: tuple
    pattern: tuple        # each row from the bottom: the device index of each slot from the left, None for a dummy
    units: dict           # pin name to the (x, y) of each of its gates
    dummies: list         # (x, y) of each dummy gate
    tracks: dict          # pin name to the centre y of its Metal2 track under the bottom row
    track_span: tuple     # left and right x of every track
    risers: dict          # pin name to the x of each of its Metal3 risers between two rows; empty for one row
    gate: tuple           # (x, y) of the G label on the gate bus
    bar: tuple            # bottom and top y of the bottom row's source bar
    pitch: int
    finger_width: int
    top: int              # highest shape, the gate bus of one row or the upper row's dummy pads
    bottom: int           # lowest shape, the dummy gates' pads on the bar
    half_width: int       # half the active width of a row


def spread(counts):
    """Device index of each unit along a line, outer end first, each device's units evenly spaced."""
    total = sum(counts)
    places = [(Fraction((2 * index + 1) * total, 2 * count), device)
              for device, count in enumerate(counts) for index in range(count)]
    return [device for _, device in sorted(places)]


def row_pattern(counts, centre=()):
    """Slots of one row from the left: mirrored halves, odd units paired at the centre.

    Each device puts half its units, rounded down, in each half, and the right half
    is the left half's mirror image. The single units left over, first those of
    centre and then the odd unit of each device with an odd count, sit next to the
    centre in turn, the first of each pair on the left and the second on the right,
    pairs further out in turn; a dummy slot (None) partners the last one when their
    number is odd.
    """
    half = spread([count // 2 for count in counts])
    odd = list(centre) + [device for device, count in enumerate(counts) if count % 2]
    if len(odd) % 2:
        odd.append(None)
    return half + odd[0::2][::-1] + odd[1::2] + half[::-1]


def pattern(ratios, rows):
    """Slots of each row from the bottom; the upper of two rows is the lower one's image through the centre.

    In two rows, the devices with odd counts pair off in order. The bottom row holds
    half of each device's units, rounded down, and the odd unit of the first device
    of each pair nearest the centre. The upper row is that row reversed, with the
    image of each such unit handed to the second device of its pair.
    """
    if rows == 1:
        return (tuple(row_pattern(ratios)),)
    odd = [device for device, count in enumerate(ratios) if count % 2]
    lower = row_pattern([count // 2 for count in ratios], centre=odd[0::2])
    upper = lower[::-1]
    middle = (len(upper) - 1) / 2
    for mine, partner in zip(odd[0::2], odd[1::2]):
        slot = min((slot for slot, device in enumerate(upper) if device == mine), key=lambda slot: abs(slot - middle))
        upper[slot] = partner
    return (tuple(lower), tuple(upper))


def check_ratios(ratios, rows):
    """Refuse a ratio list or a row count that the array cannot draw."""
    if not isinstance(ratios, (list, tuple)):
        raise KitError(f"ratios: {ratios!r} is not a list of whole numbers")
    if len(ratios) < 2:
        raise KitError(f"ratios: {list(ratios)!r} needs the reference and at least one output")
    for index, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
            raise KitError(f"ratios: entry {index} is {ratio!r}, not a positive whole number")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows not in (1, 2):
        raise KitError(f"rows: {rows!r}; the array is drawn in 1 or 2 rows")
    if rows == 2 and sum(ratios) % 2:
        raise KitError(f"rows: a total of {sum(ratios)} units does not split into two equal rows; two rows need an even total")


def mirror_array(layout, kind, w, l, ratios, rows=1, name=None, kit=pdk.KIT):
    """A current mirror of one device type: a diode-connected reference and outputs of whole-number ratios.

    ratios gives the unit count of each device, the reference first, as in [1, 1, 2, 4].
    Every unit is one finger of width w and length l. The reference's drain is D0,
    output k's drain is Dk, and all real gates share the gate bus G, which is tied to
    D0; all sources share the bar S. G and D0 are thus one net with two labels, and
    a schematic gives it the one port D0, since a subcircuit's ports cannot share a node.

    Pattern: a row is a run of two-gate pieces, each piece one active area with its
    source strip in the middle and a drain strip at each end, so that every unit
    sees the same surroundings and no two devices share a drain. Each device puts
    half its units, rounded down, in each half of the row, spread evenly along it,
    and the right half mirrors the left, so that each device's units are centred on
    the row's centre. The odd unit of each device with an odd count sits next to
    the centre, in pairs one each side, so [1, 1, 2, 4] reads 3 2 3 0 | 1 3 2 3.
    A dummy slot, its gate tied to the bar, partners the last odd unit when the
    total is odd. A one-gate dummy piece stands at each end of every row. A device
    with an even count is centred exactly; the first two devices with odd counts
    (four in two rows) are centred within one gate pitch, and any more lie further out.

    With rows=2 the bottom row holds half of each device's units and the upper row
    is its image through the centre, the odd units of each pair of devices at mirror
    places; two rows need an even total. The upper row is drawn mirrored so that
    the two gate buses meet between the rows, and Metal3 risers join each drain's
    two tracks and the two source bars.

    The bottom row's active area runs from y = 0 to w, centred on x = 0. The gate bus
    lies above it and the drain tracks, D0 nearest, and the source bar below it.
    """
    device = pdk.centred_gates(pdk.mos(kind, w, l, 1, kit))
    finger = device.finger_width
    if finger < MIN_FINGER:
        raise KitError(f"w: a finger of {finger} nm is under the {MIN_FINGER} nm that the row's contacts need")
    check_ratios(ratios, rows)
    ratios = tuple(ratios)
    slots = pattern(ratios, rows)
    pins = [f"D{index}" for index in range(len(ratios))]
    pitch = device.pitch
    name = name or f"mirror_array_{kind}_w{finger}_l{device.length}_r{'_'.join(map(str, ratios))}_rows{rows}"

    # Lay out a row's pieces
    # A row is a dummy piece, the two-gate pieces and a dummy piece, each apart by the active space.
    pieces = len(slots[0]) // 2
    piece_width = 2 * pitch + STRIP
    dummy_width = pitch + STRIP
    row_half = (2 * dummy_width + pieces * piece_width + (pieces + 1) * PIECE_SPACE) // 2
    first = -row_half + dummy_width + PIECE_SPACE
    piece_left = [first + index * (piece_width + PIECE_SPACE) for index in range(pieces)]
    dummy_left = (-row_half, first + pieces * (piece_width + PIECE_SPACE))

    # Find tracks, risers and bar
    tracks = {pin: TRACK_FIRST - index * TRACK_PITCH for index, pin in enumerate(pins)}
    drain_bottom = tracks[pins[-1]] - VIA_END
    bar = (drain_bottom - BAR_SPACE - BAR_HEIGHT, drain_bottom - BAR_SPACE)
    bar_centre = (bar[0] + bar[1]) // 2
    outer_strip = first + STRIP // 2
    track_half = -outer_strip + VIA_END
    bus_half = -outer_strip + 130
    bar_half = row_half - STRIP // 2 + 80
    risers = {}
    if rows == 2:
        risers = {pin: [(2 * index - len(pins) + 1) * RISER_PITCH // 2] for index, pin in enumerate(pins)}
        source_riser = (len(pins) + 1) * RISER_PITCH // 2
        risers["S"] = [-source_riser, source_riser]
        track_half = max(track_half, risers[pins[-1]][0] + VIA_END)
        bar_half = max(bar_half, source_riser + LANDING[0] // 2)

    cell = layout.create_cell(name)
    canvas = pdk.Canvas(layout, cell)
    piece = pdk.pcell(layout, pdk.mos(kind, pdk.microns(2 * finger), l, 2, kit))
    dummy = pdk.pcell(layout, pdk.mos(kind, w, l, 1, kit))
    apart = 2 * finger + ROWS_APART
    units = {pin: [] for pin in pins}
    dummies = []

    for row, row_slots in enumerate(slots):
        row_cell = layout.create_cell(f"{cell.name}_row{row}")
        drawn = pdk.Canvas(layout, row_cell)
        middle = finger // 2 if row == 0 else apart - finger // 2

        # Place pieces and dummies
        for left in piece_left:
            drawn.place(piece, left, 0)
        for left in dummy_left:
            drawn.place(dummy, left, 0)

        # List the strips and gates
        sources, drains, gates, dummy_gates = [], {}, {}, []
        for left in dummy_left:
            sources += [left + STRIP // 2, left + STRIP // 2 + pitch]
            dummy_gates.append(left + STRIP // 2 + pitch // 2)
        for index, left in enumerate(piece_left):
            centre = left + STRIP // 2 + pitch
            sources.append(centre)
            for side, slot in ((-1, row_slots[2 * index]), (1, row_slots[2 * index + 1])):
                gate, strip = centre + side * pitch // 2, centre + side * pitch
                if slot is None:
                    sources.append(strip)
                    dummy_gates.append(gate)
                else:
                    drains[strip] = pins[slot]
                    gates[gate] = pins[slot]
                    units[pins[slot]].append((gate, middle))
        dummies += [(gate, middle) for gate in dummy_gates]

        # Join sources to the bar
        for x in sources:
            drawn.rect("Metal1", x - 80, bar[1], x + 80, finger)
        drawn.rect("Metal1", -bar_half, bar[0], bar_half, bar[1])

        # Tie dummies to the bar
        for x in dummy_gates:
            drawn.rect("GatPoly", x - device.length / 2, bar_centre, x + device.length / 2, -GATE_END)
            drawn.box("GatPoly", x, bar_centre, POLY_PAD, POLY_PAD)
            drawn.box("Cont", x, bar_centre, 160, 160)

        # Tie drains to their tracks
        # Every drain strip runs past the last track, so that each crosses every track alike.
        for x, pin in drains.items():
            drawn.rect("Metal1", x - 130, drain_bottom, x + 130, 0)
            drawn.box("Via1", x, tracks[pin], 190, 190)
        for y in tracks.values():
            drawn.rect("Metal2", -track_half, y - 100, track_half, y + 100)

        # Contact each piece's gates
        # The two gates of a piece are joined and contacted over its source strip; a
        # piece with a dummy slot gets its pad over its one real gate.
        for index, left in enumerate(piece_left):
            centre = left + STRIP // 2 + pitch
            real = [gate for gate in (centre - pitch // 2, centre + pitch // 2) if gate in gates]
            pad = centre if len(real) == 2 else real[0]
            drawn.rect("GatPoly", min(real) - device.length / 2, finger + PAD_POLY[0],
                       max(real) + device.length / 2, finger + PAD_POLY[1])
            drawn.rect("GatPoly", pad - 150, finger + PAD_POLY[0], pad + 150, finger + PAD_POLY[1])
            for gate in real:
                drawn.rect("GatPoly", gate - device.length / 2, finger, gate + device.length / 2, finger + PAD_POLY[1])
            drawn.rect("Cont", pad - 80, finger + PAD_CONT[0], pad + 80, finger + PAD_CONT[1])

        # Draw the gate bus
        drawn.rect("Metal1", -bus_half, finger + BUS[0], bus_half, finger + BUS[1])

        # Diode-connect the reference
        for x, pin in drains.items():
            if pin == pins[0]:
                drawn.rect("Metal1", x - 80, 0, x + 80, finger + BUS[0])

        # Cover the row with n-well
        if kind == "pmos":
            well = pdk.RULES["nwell_over_pactiv"]
            drawn.rect("NWell", -row_half - well, -well, row_half + well, finger + well)

        canvas.place(row_cell, 0, apart if row else 0, mirror_y=bool(row))

    # Join the two rows
    # The gate buses meet between the rows, and Metal3 risers join each drain's
    # two tracks and the two source bars, which also share the n-well of a PMOS array.
    if rows == 2:
        canvas.rect("Metal1", -bus_half, finger + BUS[0], bus_half, apart - finger - BUS[0])
        for pin in pins:
            x = risers[pin][0]
            lower, upper = tracks[pin], apart - tracks[pin]
            canvas.rect("Metal3", x - 100, lower - VIA_END, x + 100, upper + VIA_END)
            canvas.box("Via2", x, lower, 190, 190)
            canvas.box("Via2", x, upper, 190, 190)
        for x in risers["S"]:
            lower, upper = bar_centre, apart - bar_centre
            canvas.rect("Metal3", x - 100, lower - VIA_END, x + 100, upper + VIA_END)
            for y in (lower, upper):
                canvas.box("Via1", x, y, 190, 190)
                canvas.box("Metal2", x, y, *LANDING)
                canvas.box("Via2", x, y, 190, 190)
        if kind == "pmos":
            well = pdk.RULES["nwell_over_pactiv"]
            canvas.rect("NWell", -row_half - well, -well, row_half + well, apart + well)

    # Label the ports
    gate = (0, finger + (BUS[0] + BUS[1]) // 2)
    for pin, y in tracks.items():
        canvas.label("Metal2", pin, -track_half + 150, y)
    canvas.label("Metal1", "G", *gate)
    canvas.label("Metal1", "S", 0, bar_centre)

    bottom = bar_centre - POLY_PAD // 2
    top = finger + BUS[1] if rows == 1 else apart - bottom
    return MirrorArray(cell=cell, device=device, ratios=ratios, pattern=slots, units=units, dummies=dummies,
                       tracks=tracks, track_span=(-track_half, track_half), risers=risers, gate=gate, bar=bar,
                       pitch=pitch, finger_width=finger, top=top, bottom=bottom, half_width=row_half)
