"""Cross-coupled device pair"""

from dataclasses import dataclass

from maglatchlib import pdk
from maglatchlib.pdk import KitError

# Offsets from the active area, in nm (pads above it, straps below it)
PAD_POLY = (160, 460)
PAD_CONT = (230, 390)
PAD_METAL1 = (180, 530)
PAD_VIA = 355
TRACK_NEAR = -350
TRACK_FAR = -960
DRAIN_BOTTOM = -1110
BAR = (-1570, -1290)
BAR_CENTRE = -1430
MIN_FINGER = 300

# Keep the pad landings narrow so that a riser passes between two pairs
LANDING = (290, 500)


@dataclass
class CrossPair:
    """A drawn pair and the places that the cell above it connects to."""

    cell: object
    device: pdk.Mos
    tracks: dict          # node name to the centre y of its Metal2 track, in the left half when split
    track_span: tuple     # left and right x of both tracks
    drops: dict           # node name to the x of each of its gate pads and their Metal3 drops
    pitch: int
    finger_width: int
    top: int              # highest shape, the pad landings
    bottom: int           # lowest shape, the source bar's poly pads
    half_width: int       # half the active width


def pattern(fingers):
    """Device of each real gate, left to right: pairs of A and B, symmetric under mirror and swap."""
    return ["A" if (index // 2) % 2 == 0 else "B" for index in range(2 * fingers)]


def cross_pair(layout, kind, w, l, ng, near="A", split=False, name=None, kit=pdk.KIT, outer_pads=False,
               short_tracks=False):
    """Two cross-coupled devices of w, l and ng each, interdigitated in one row with a dummy gate at each end.

    Device A has drain D1 and gate D2, device B drain D2 and gate D1, both sources S.
    The row is centred on x = 0 with its active area from y = 0 to the finger width.
    Gate pads sit above it and the node tracks and source bar below it. The node
    named by near gets the Metal2 track nearer the active area.

    With split set, both tracks are cut at the centre line and the right half swaps
    the two nodes, so that the row is its own mirror image with A and B exchanged.
    The cell above then joins each node's two halves, and D1 and D2 are labelled on
    the left half only.

    With outer_pads set, every pair is contacted over its gate farther from the
    centre, which puts a pair's width between the drops of the two nodes. With
    short_tracks set, each track runs only between its own taps and each drain strip
    stops at its own track, so that neither crosses or runs beside the other node's.
    """
    device = pdk.centred_gates(pdk.mos(kind, w, l, ng, kit))
    if ng % 2:
        raise KitError(f"ng: {ng} fingers per device; the mirrored pattern needs an even number")
    finger = device.finger_width
    if finger < MIN_FINGER:
        raise KitError(f"w: a finger of {finger} nm is under the {MIN_FINGER} nm that the row's contacts need")
    if near not in ("A", "B"):
        raise KitError(f"near: {near!r} is neither 'A' nor 'B'")
    for option, value in (("split", split), ("outer_pads", outer_pads), ("short_tracks", short_tracks)):
        if not isinstance(value, bool):
            raise KitError(f"{option}: {value!r} is neither True nor False")

    # Draw one PCell holding both devices and the two dummies
    gates = 2 * ng + 2
    row = pdk.mos(kind, pdk.microns(finger * gates), l, gates, kit)
    cell = layout.create_cell(name or f"cross_pair_{kind}_w{device.width}_l{device.length}_ng{ng}")
    canvas = pdk.Canvas(layout, cell)
    pitch = device.pitch
    centre_strip = gates // 2
    offset = -(150 + centre_strip * pitch)
    canvas.place(pdk.pcell(layout, row), offset, 0)

    def strip_x(index):
        return (index - centre_strip) * pitch

    def gate_x(index):
        return strip_x(index) + pitch // 2

    devices = pattern(ng)
    other = {"A": "B", "B": "A"}
    tracks = {near: TRACK_NEAR, other[near]: TRACK_FAR}

    def track(node, x):
        """The y of a node's track at x: the right half of a split row swaps the two."""
        return tracks[node] if not split or x < 0 else tracks[other[node]]

    # Draw the source strips down to the source bar
    sources = [index for index in range(gates + 1) if index % 2 == 1 or index in (0, gates)]
    for index in sources:
        canvas.rect("Metal1", strip_x(index) - 80, 0, strip_x(index) + 80, BAR[1])
    bar_left, bar_right = strip_x(0) - 80, strip_x(gates) + 80
    canvas.rect("Metal1", bar_left, BAR[0], bar_right, BAR[1])

    # Tie each dummy gate to the source bar
    for index in (0, gates - 1):
        x = gate_x(index)
        canvas.rect("GatPoly", x - device.length / 2, BAR_CENTRE, x + device.length / 2, -180)
        canvas.box("GatPoly", x, BAR_CENTRE, 300, 300)
        canvas.box("Cont", x, BAR_CENTRE, 160, 160)

    # Join each pair of gates over its drain and contact it over one of its gates
    # The pad and its drop sit over a gate of the pad's own node, never over the
    # other node's drain strip. In the left half, pairs of device A take the inner
    # gate and pairs of device B the outer one, and the right half mirrors that, so
    # that each node's drops stand in as few columns as the pattern allows. With
    # outer_pads every pair takes its outer gate.
    taps = []
    track_taps = {}
    drops = {"A": [], "B": []}
    for pair in range(ng):
        left_gate, strip = 2 * pair + 1, 2 * pair + 2
        node = devices[2 * pair]
        x = strip_x(strip)
        inner = gate_x(left_gate + 1) if x < 0 else gate_x(left_gate)
        outer = gate_x(left_gate) if x < 0 else gate_x(left_gate + 1)
        pad = outer if outer_pads or (node == "A") != (x < 0) else inner
        taps += [pad, x]
        drops[other[node]].append(pad)
        canvas.rect("GatPoly", min(gate_x(left_gate) - device.length / 2, pad - 150), finger + PAD_POLY[0],
                    max(gate_x(left_gate + 1) + device.length / 2, pad + 150), finger + PAD_POLY[1])
        for gate in (left_gate, left_gate + 1):
            canvas.rect("GatPoly", gate_x(gate) - device.length / 2, finger,
                        gate_x(gate) + device.length / 2, finger + PAD_POLY[1])
        canvas.rect("Cont", pad - 80, finger + PAD_CONT[0], pad + 80, finger + PAD_CONT[1])
        canvas.rect("Metal1", pad - 130, finger + PAD_METAL1[0], pad + 130, finger + PAD_METAL1[1])

        # Drop the pad to the other node's track on Metal3
        canvas.box("Via1", pad, finger + PAD_VIA, 190, 190)
        canvas.box("Metal2", pad, finger + PAD_VIA, *LANDING)
        canvas.box("Via2", pad, finger + PAD_VIA, 190, 190)
        canvas.box("Metal3", pad, finger + PAD_VIA, *LANDING)
        canvas.rect("Metal3", pad - 100, TRACK_FAR - 145, pad + 100, finger + PAD_VIA)
        canvas.box("Via2", pad, track(other[node], x), 190, 190)
        track_taps.setdefault((track(other[node], x), split and x < 0), []).append(pad)

        # Extend the drain strip and tie it to its own track
        own = track(node, x)
        canvas.rect("Metal1", x - 130, own - 145 if short_tracks else DRAIN_BOTTOM, x + 130, 0)
        canvas.rect("Metal1", x - 80, 0, x + 80, finger)
        canvas.box("Via1", x, own, 190, 190)
        track_taps.setdefault((own, split and x < 0), []).append(x)

    reach = max(abs(x) for x in taps) + 145
    span = (-reach, reach)

    # Run each short track between its own taps
    if short_tracks:
        for (y, _), xs in track_taps.items():
            canvas.rect("Metal2", min(xs) - 145, y - 100, max(xs) + 145, y + 100)

    # Run both node tracks over every tap, cut at the centre when split
    for y in tracks.values() if not short_tracks else ():
        if split:
            canvas.rect("Metal2", span[0], y - 100, -105, y + 100)
            canvas.rect("Metal2", 105, y - 100, span[1], y + 100)
        else:
            canvas.rect("Metal2", span[0], y - 100, span[1], y + 100)

    # Label the ports
    # A short track may not reach the row's end, so its label stands on its first tap.
    ends = {y: min(xs) for (y, left), xs in track_taps.items() if left or not split}
    if short_tracks:
        canvas.label("Metal2", "D1", ends[tracks["A"]], tracks["A"])
        canvas.label("Metal2", "D2", ends[tracks["B"]], tracks["B"])
    else:
        canvas.label("Metal2", "D1", span[0] + 150, tracks["A"])
        canvas.label("Metal2", "D2", span[0] + 150 if split else span[1] - 150, tracks["B"])
    canvas.label("Metal1", "S", 0, (BAR[0] + BAR[1]) // 2)

    return CrossPair(cell=cell, device=device, tracks=tracks, track_span=span, drops=drops, pitch=pitch,
                     finger_width=finger, top=finger + PAD_VIA + LANDING[1] // 2, bottom=BAR[0] - 10,
                     half_width=150 + centre_strip * pitch)
