"""Sensor latch cell"""

from dataclasses import dataclass

from maglatchlib import pdk
from maglatchlib.cells.built import BuiltCell
from maglatchlib.pdk import KitError
from maglatchlib.primitives import cross_pair, guard_ring, precharge_switch
from maglatchlib.primitives.precharge_switch import PAD_METAL1 as SWITCH_PAD_METAL1
from maglatchlib.primitives.cross_pair import BAR, LANDING, PAD_METAL1, PAD_VIA

PORTS = ["VDD", "VSS", "CLK", "PREA", "PREB", "A", "B", "QA", "QB"]


@dataclass
class LatchSizes:
    """Device sizes of the latch, as the kit's strings (w and l) and finger counts."""

    pair_n: tuple = ("9.2u", "0.18u", 4)
    pair_p: tuple = ("5.2u", "0.13u", 4)
    foot: tuple = ("1.4u", "0.13u", 2)
    precharge: tuple = ("0.5u", "0.13u", 1)
    buffer_n: tuple = ("0.3u", "0.13u")
    buffer_p: tuple = ("0.3u", "0.13u")


# Fixed places, in nm: rails, ring width and the spacings that the kit's rules set
RAIL = 480
RING = 300
BAND_BOTTOM = 1100
METAL1_SPACE = pdk.RULES["m1_space"]

# Buffer gate pads above the active area: poly from and to, Metal1 from and to, via
LOW_PAD = (160, 460, 180, 530, 355)
HIGH_PAD = (600, 900, 620, 970, 795)
RISER_INVERTED = 2750
RISER_OUTPUT = 3260
RING_INNER = 3620

# Shift of the precharge switch's drain towards the centre from its node's riser,
# which keeps its active 210 nm from the PMOS buffer's
SWITCH_SHIFT = 150

# Node links over the NMOS pair, low and high, in nm above the bottom of its active area
# The spread pair stands 400 nm apart and 650 nm above the near tracks, where
# extraction gives A and B capacitances to the rails, the clock and F within 1 % of
# each other. Fingers too short for it take the tight pair, whose lower link keeps
# 235 nm from the near track below it.
LINKS_SPREAD = (400, 1000)
LINKS_TIGHT = (85, 495)


class Latch(BuiltCell):
    """The latch cell's layout and the places its parts were put."""


def _gate_pad(canvas, x, top, length, pad):
    """Contact one gate above the active area at one of the two pad heights."""
    poly_bottom, poly_top, metal_bottom, metal_top, via = pad
    canvas.rect("GatPoly", x - length / 2, top, x + length / 2, top + poly_top)
    canvas.rect("GatPoly", x - 150, top + poly_bottom, x + 150, top + poly_top)
    canvas.box("Cont", x, top + (poly_bottom + poly_top) / 2, 160, 160)
    canvas.rect("Metal1", x - 130, top + metal_bottom, x + 130, top + metal_top)
    canvas.box("Via1", x, top + via, 190, 190)
    return top + via


def _strip_via(canvas, x, y, below=235):
    """Tie a diffusion strip to Metal2 through Via1.

    The Metal1 landing reaches further down than up, to keep clear of a gate pad above.
    """
    canvas.rect("Metal1", x - 130, y - below, x + 130, y + 145)
    canvas.box("Via1", x, y, 190, 190)


def _strip_stack(canvas, x, y):
    """Tie a diffusion strip to a Metal3 riser through Via1 and Via2."""
    _strip_via(canvas, x, y)
    canvas.box("Metal2", x, y, 290, 500)
    canvas.box("Via2", x, y, 190, 190)
    canvas.box("Metal3", x, y, 290, 500)


def _riser_tap(canvas, x, y):
    """Tie a Metal2 wire to a Metal3 riser."""
    canvas.box("Via2", x, y, 190, 190)


def _clock_stack(canvas, y):
    """Tie the clock's Metal1 at the centre line to its Metal4 riser."""
    canvas.box("Via1", 0, y, 190, 190)
    canvas.box("Metal2", 0, y, 380, 380)
    canvas.box("Via2", 0, y, 190, 190)
    canvas.box("Metal3", 0, y, 380, 380)
    canvas.box("Via3", 0, y, 190, 190)


def _riser_span(pair_n, pair_p, node):
    """The x range of a node's riser in the left half, between its pad drops in both pair rows.

    The riser is one Metal3 width, centred on the grid between the two rows' drops, so
    that it overlaps each drop column by at least half a width.
    """
    rows = (pair_n, pair_p)
    drops = {pad for pair in rows for pad in pair.drops[node] if pad < 0}
    if max(drops) - min(drops) > 200:
        raise KitError(f"pair_n, pair_p: the {node} pads of the two rows lie {max(drops) - min(drops)} nm apart, "
                       "too far for one riser")
    centre = (min(drops) + max(drops)) // 2 // pdk.GRID * pdk.GRID

    # Keep the riser clear of the other node's pad landings
    other = "B" if node == "A" else "A"
    landings = [pad for pair in rows for pad in pair.drops[other] if pad < 0]
    gap = min(abs(centre - pad) for pad in landings) - 100 - LANDING[0] // 2
    if gap < pdk.RULES["m3_space"]:
        raise KitError(f"pair_n, pair_p: the {node} riser passes {gap} nm from a {other} pad landing, "
                       f"under the {pdk.RULES['m3_space']} nm that Metal3 needs")
    return centre - 100, centre + 100


def _buffer(canvas, layout, kind, w, l, origin_y, rail_y, riser):
    """One buffer device row of the left half: stage 2 on the outer finger, stage 1 on the inner.

    Strips from the left are the output, the supply and the inverted node. Returns
    the y of the strip stacks, of the stub to the node's riser and of the stub to
    the inverted node.
    """
    finger = pdk.nm(w, "w")
    device = pdk.centred_gates(pdk.mos(kind, pdk.microns(2 * finger), l, 2), f"buffer_{kind[0]}")
    centre = -2750
    canvas.place(pdk.pcell(layout, device), centre - 660, origin_y)
    top = origin_y + finger
    strips = {"output": centre - 510, "supply": centre, "inverted": centre + 510}

    # Run the supply strip to its rail
    canvas.rect("Metal1", strips["supply"] - 80, rail_y, strips["supply"] + 80, origin_y + finger)

    # Stack the output strip onto its riser and jog the inverted strip to its own
    middle = origin_y + finger // 2
    _strip_stack(canvas, strips["output"], middle)
    _strip_via(canvas, strips["inverted"], middle)
    canvas.rect("Metal2", -RISER_INVERTED - 145, middle - 190, strips["inverted"] + 145, middle + 190)
    _riser_tap(canvas, -RISER_INVERTED, middle)
    canvas.box("Metal3", -RISER_INVERTED, middle, 290, 380)

    # Contact the two gates at two heights
    stub_node = _gate_pad(canvas, centre + 255, top, device.length, LOW_PAD)
    stub_inverted = _gate_pad(canvas, centre - 255, top, device.length, HIGH_PAD)

    # Run the stubs to the node's riser and the inverted node's riser
    canvas.rect("Metal2", centre + 255 - 145, stub_node - 100, riser + 145, stub_node + 100)
    _riser_tap(canvas, riser, stub_node)
    canvas.rect("Metal2", centre - 255 - 145, stub_inverted - 100, centre - 255 - 145 + 720, stub_inverted + 100)
    _riser_tap(canvas, -RISER_INVERTED, stub_inverted)
    return middle, stub_node, stub_inverted


def build_latch(layout=None, sizes=None, kit=pdk.KIT):
    """Draw the latch: one half built once and placed again mirrored about x = 0."""
    pdk.check_kit(kit)
    layout = layout or pdk.new_layout()
    sizes = sizes or LatchSizes()
    top_cell = layout.create_cell("latch")
    canvas = pdk.Canvas(layout, top_cell)
    half_cell = layout.create_cell("latch_half")
    half = pdk.Canvas(layout, half_cell)

    # Draw both pairs and find the risers over their pads
    # Each riser stands over the one pad of its node that each half of a row holds,
    # which the pair's pattern gives at four fingers per device. Outer pads keep the
    # two risers of a half a pair's width apart, and short tracks keep each node's
    # track and drain strips clear of the other node's.
    for name, size in (("pair_n", sizes.pair_n), ("pair_p", sizes.pair_p)):
        if size[2] != 4:
            raise KitError(f"{name}: ng {size[2]}; the latch's risers need four fingers per device")
    pair_n = cross_pair(layout, "nmos", *sizes.pair_n, near="A", split=True, name="latch_pair_n", kit=kit,
                        outer_pads=True, short_tracks=True)
    pair_p = cross_pair(layout, "pmos", *sizes.pair_p, near="A", split=True, name="latch_pair_p", kit=kit,
                        outer_pads=True, short_tracks=True)
    riser = {node: _riser_span(pair_n, pair_p, node) for node in ("A", "B")}
    riser_a, riser_b = (sum(riser["A"]) // 2, sum(riser["B"]) // 2)

    # Serve the outer node from the half's buffers and switch
    # The outer riser stands beside the buffer column, so the stubs to it cross no
    # riser of the other node. The half then drives the outer node's outputs.
    outer = "A" if riser_a < riser_b else "B"
    inner = "B" if outer == "A" else "A"
    riser_outer = min(riser_a, riser_b)

    # Refuse rows that reach the buffer columns or the rings
    # The buffers, their risers and the rings stand at fixed places outside the rows.
    for name, pair in (("pair_n", pair_n), ("pair_p", pair_p)):
        if pair.track_span[1] + 210 > RISER_INVERTED - 100 or pair.half_width + 330 > RING_INNER:
            raise KitError(f"{name}: the row reaches {pair.half_width} nm from the centre line, "
                           "into the buffer columns or the rings")

    # Place the foot switch and the NMOS pair
    foot = pdk.centred_gates(pdk.mos("nmos", *sizes.foot), "foot")
    if foot.fingers != 2:
        raise KitError(f"foot: ng {foot.fingers}; the foot is drawn as two fingers around the F strip")
    foot_width = foot.finger_width
    canvas.place(pdk.pcell(layout, foot), -(foot.pitch + 150), BAND_BOTTOM)
    foot_top = BAND_BOTTOM + foot_width

    # Keep the pair row above the NMOS buffer pads
    # The pair's source bar and far track reach over the buffer columns, whose gate pads
    # stand higher than a foot of under about 2.6 um.
    buffer_top = BAND_BOTTOM + pdk.nm(sizes.buffer_n[0], "buffer_n") + HIGH_PAD[3]
    pair_n_y = max(foot_top + METAL1_SPACE - BAR[0], buffer_top + pdk.RULES["m2_space"] - pair_n.bottom)
    canvas.place(pair_n.cell, 0, pair_n_y)

    # Contact the foot gates under the foot on the clock riser
    for sign in (-1, 1):
        canvas.rect("GatPoly", sign * foot.pitch / 2 - foot.length / 2, BAND_BOTTOM - 460,
                    sign * foot.pitch / 2 + foot.length / 2, BAND_BOTTOM)
        canvas.rect("Metal1", sign * foot.pitch - 80, RAIL, sign * foot.pitch + 80, BAND_BOTTOM + foot_width)
    canvas.rect("GatPoly", -foot.pitch / 2 - foot.length / 2, BAND_BOTTOM - 460,
                foot.pitch / 2 + foot.length / 2, BAND_BOTTOM - 160)
    canvas.box("Cont", 0, BAND_BOTTOM - 310, 160, 160)
    canvas.rect("Metal1", -240, BAND_BOTTOM - 440, 240, BAND_BOTTOM - 180)
    clock_bottom = BAND_BOTTOM - 310
    _clock_stack(canvas, clock_bottom)
    canvas.box("Metal4", 0, clock_bottom, 380, 380)

    # Tie the foot's drain strip to the pair's source bar
    canvas.rect("Metal1", -80, foot_top, 80, pair_n_y + BAR[1])

    # Draw the NMOS buffer row of the half
    buffer_n_strips, buffer_n_node, _ = _buffer(half, layout, "nmos", *sizes.buffer_n, BAND_BOTTOM, RAIL, riser_outer)

    # Close the p-tap ring round the NMOS region
    ring_left = RING_INNER
    pair_n_top = pair_n_y + pair_n.finger_width + PAD_METAL1[1]
    ring_n_top = pair_n_top + METAL1_SPACE
    ring_n = guard_ring(layout, "ptap", -ring_left, RAIL - 90, ring_left, ring_n_top, RING, name="latch_ring_p", kit=kit)
    canvas.place(ring_n.cell)

    # Close the n-tap ring round the PMOS region
    well_bottom = ring_n_top + RING + pdk.RULES["nwell_to_ptap"]
    ring_p_bottom = well_bottom + pdk.RULES["nwell_over_ntap"] + RING

    # Draw the PMOS buffer row and the precharge switch of the half
    buffer_p_y = ring_p_bottom + 330
    buffer_p_strips, buffer_p_node, buffer_p_inverted = _buffer(half, layout, "pmos", *sizes.buffer_p, buffer_p_y,
                                                                ring_p_bottom, riser_outer)
    switch = precharge_switch(layout, *sizes.precharge, name="latch_precharge", kit=kit)
    switch_y = ring_p_bottom + METAL1_SPACE - SWITCH_PAD_METAL1[0]
    switch_x = riser_outer + SWITCH_SHIFT + switch.drain_x[0]
    half.place(switch.cell, switch_x, switch_y, mirror_x=True)
    _strip_via(half, riser_outer + SWITCH_SHIFT, buffer_p_node, below=145)

    # Reach the switch's drain with the buffer's stub
    half.rect("Metal2", riser_outer, buffer_p_node - 100, riser_outer + SWITCH_SHIFT + 145, buffer_p_node + 100)
    clock_top = switch_y + switch.gate[1]

    # Join both switch gates on Metal1 at the centre riser
    # The switches sit either side of the centre so that no long clock line runs
    # parallel to the node links, which lie at two different heights.
    gate_x = switch_x - switch.gate[0]
    canvas.rect("Metal1", gate_x - 250, clock_top - 130, -gate_x + 250, clock_top + 130)
    _clock_stack(canvas, clock_top)
    canvas.rect("Metal4", -100, clock_bottom, 100, clock_top + 145)

    # Place the PMOS pair with its pads facing down
    switch_top = switch_y + switch.top
    pair_p_y = max(switch_top + METAL1_SPACE + pair_p.finger_width + PAD_METAL1[1],
                   buffer_p_node + 100 + pdk.RULES["m2_space"] + pair_p.top)
    canvas.place(pair_p.cell, 0, pair_p_y, mirror_y=True)

    # Fill the p+ implant from the ring to the pair
    # Separate implant regions of the band and the pair would come closer than the notch rule allows.
    canvas.rect("pSD", -ring_left + 30, ring_p_bottom + 30, ring_left - 30, pair_p_y - pair_p.finger_width)
    ring_p_top = pair_p_y - pair_p.bottom + 70
    ring_p = guard_ring(layout, "ntap", -ring_left, ring_p_bottom, ring_left, ring_p_top, RING, name="latch_ring_n", kit=kit)
    canvas.place(ring_p.cell)

    # Join the PMOS source bar to the ring and the rail
    height = ring_p_top + RING + pdk.RULES["nwell_over_ntap"]
    edge = ring_left + RING + pdk.RULES["nwell_over_ntap"]
    bar_half = pair_p.half_width - 70
    canvas.rect("Metal1", -bar_half, pair_p_y - BAR[1], bar_half, ring_p_top + RING)
    canvas.rect("Metal1", -edge, height - RAIL, edge, height)
    canvas.rect("Metal1", -edge, 0, edge, RAIL)

    # Run the inner riser of the half between its node's tracks
    # Each riser runs along the drops of its node's pads in both pair rows, which
    # tie it to the node's tracks. The pads of the two rows sit a little apart, so
    # the riser is wider than a drop.
    inner_n = pair_n_y + pair_n.tracks[inner]
    inner_p = pair_p_y - pair_p.tracks[inner]
    half.rect("Metal3", riser[inner][0], inner_n - 145, riser[inner][1], inner_p + 145)

    # Run the outer riser of the half from its lowest stub to its node's PMOS track
    outer_p = pair_p_y - pair_p.tracks[outer]
    half.rect("Metal3", riser[outer][0], buffer_n_node - 145, riser[outer][1], outer_p + 145)

    # Run the inverted node's and the output's risers of the half
    half.rect("Metal3", -RISER_OUTPUT - 100, buffer_n_strips, -RISER_OUTPUT + 100, buffer_p_strips + 190)
    half.rect("Metal3", -RISER_INVERTED - 100, buffer_n_strips - 190, -RISER_INVERTED + 100, buffer_p_inverted + 145)

    # Join each node's riser in the left half to its riser in the right half
    # The two links run over the NMOS pair's active area, where both see the same
    # strips and cross the clock riser alike. They are the only part of the cell that
    # is not mirrored.
    room = pair_n.finger_width + PAD_VIA - LANDING[1] // 2 - 100 - pdk.RULES["m2_space"]
    fitting = [heights for heights in (LINKS_SPREAD, LINKS_TIGHT) if heights[1] <= room]
    if not fitting:
        raise KitError(f"pair_n: a finger of {pair_n.finger_width} nm is too short to carry the node links")
    link_low, link_high = fitting[0]
    links = {"A": (pair_n_y + link_high, riser_a, -riser_b), "B": (pair_n_y + link_low, riser_b, -riser_a)}
    for node, (y, left, right) in links.items():
        canvas.rect("Metal2", left - 145, y - 100, right + 145, y + 100)
        for x in (left, right):
            _riser_tap(canvas, x, y)

    # Place the half twice
    canvas.place(half_cell)
    canvas.place(half_cell, mirror_x=True)

    # Label every port on metal
    middle = (pair_n_y + pair_p_y) // 2
    canvas.label("Metal1", "VSS", 0, RAIL // 2)
    canvas.label("Metal1", "VDD", 0, height - RAIL // 2)
    canvas.label("Metal4", "CLK", 0, middle)
    canvas.label("Metal3", "A", riser_a, middle)
    canvas.label("Metal3", "B", -riser_a, middle)
    canvas.label("Metal3", f"Q{outer}", -RISER_OUTPUT, middle)
    canvas.label("Metal3", f"Q{inner}", RISER_OUTPUT, middle)
    precharge_x = switch_x - switch.source_x[0]
    canvas.label("Metal1", f"PRE{outer}", precharge_x, switch_y + switch.device.finger_width // 2, 160, 160)
    canvas.label("Metal1", f"PRE{inner}", -precharge_x, switch_y + switch.device.finger_width // 2, 160, 160)

    # Mark the cell outline
    canvas.rect("prBoundary", -edge, 0, edge, height)
    places = {"pair_n_y": pair_n_y, "pair_p_y": pair_p_y, "ring_p_bottom": ring_p_bottom,
              "switch_y": switch_y, "edge": edge, "clock": (clock_bottom, clock_top)}
    return Latch(layout, top_cell, 2 * edge, height, places)
