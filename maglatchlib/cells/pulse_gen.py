"""Pulse generator cell"""

from dataclasses import dataclass, field

from maglatchlib import pdk
from maglatchlib.cells.built import BuiltCell
from maglatchlib.cells.latch import build_latch
from maglatchlib.pdk import KitError
from maglatchlib.primitives import guard_ring

PORTS = ["VDD", "VSS", "CK", "EN", "CLK", "STB"]
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}
LENGTH = "0.13u"

# Devices of the schematic: kind, drain, gate, source, w and fingers
DEVICES = {
    "Mck1p": ("pmos", "ckn", "CK", "VDD", "0.6u", 1),
    "Mck1n": ("nmos", "ckn", "CK", "VSS", "0.3u", 1),
    "Mck2p": ("pmos", "ckb", "ckn", "VDD", "1u", 1),
    "Mck2n": ("nmos", "ckb", "ckn", "VSS", "0.5u", 1),
    "Mi1": ("pmos", "e1", "EN", "VDD", "0.3u", 1),
    "Mi2": ("pmos", "enn", "ckb", "e1", "0.3u", 1),
    "Mi3": ("nmos", "enn", "ckn", "e2", "0.3u", 1),
    "Mi4": ("nmos", "e2", "EN", "VSS", "0.3u", 1),
    "Menp": ("pmos", "enr", "enn", "VDD", "0.6u", 1),
    "Menn": ("nmos", "enr", "enn", "VSS", "0.3u", 1),
    "Mf1": ("pmos", "f1", "enr", "VDD", "0.3u", 1),
    "Mf2": ("pmos", "enn", "ckn", "f1", "0.3u", 1),
    "Mf3": ("nmos", "enn", "ckb", "f2", "0.3u", 1),
    "Mf4": ("nmos", "f2", "enr", "VSS", "0.3u", 1),
    "Mddp": ("pmos", "ddn", "rd", "VDD", "0.6u", 1),
    "Mddn": ("nmos", "ddn", "rd", "VSS", "0.3u", 1),
    "Mdsp": ("pmos", "dsn", "rs", "VDD", "0.6u", 1),
    "Mdsn": ("nmos", "dsn", "rs", "VSS", "0.3u", 1),
    "Mds2p": ("pmos", "ds", "dsn", "VDD", "0.6u", 1),
    "Mds2n": ("nmos", "ds", "dsn", "VSS", "0.3u", 1),
    "Ma1": ("pmos", "pn", "ckb", "VDD", "0.3u", 1),
    "Ma2": ("pmos", "pn", "ddn", "VDD", "0.3u", 1),
    "Ma3": ("pmos", "pn", "enr", "VDD", "0.3u", 1),
    "Ma4": ("nmos", "pn", "ckb", "a1", "0.6u", 1),
    "Ma5": ("nmos", "a1", "ddn", "a2", "0.6u", 1),
    "Ma6": ("nmos", "a2", "enr", "VSS", "0.6u", 1),
    "Mp1p": ("pmos", "p", "pn", "VDD", "1u", 1),
    "Mp1n": ("nmos", "p", "pn", "VSS", "0.5u", 1),
    "Mp2p": ("pmos", "pd", "p", "VDD", "2.4u", 2),
    "Mp2n": ("nmos", "pd", "p", "VSS", "1u", 2),
    "Mp3p": ("pmos", "CLK", "pd", "VDD", "7u", 4),
    "Mp3n": ("nmos", "CLK", "pd", "VSS", "3.6u", 4),
    "Mb1": ("pmos", "sn", "p", "VDD", "0.3u", 1),
    "Mb2": ("pmos", "sn", "ds", "VDD", "0.3u", 1),
    "Mb3": ("nmos", "sn", "p", "b1", "0.6u", 1),
    "Mb4": ("nmos", "b1", "ds", "VSS", "0.6u", 1),
    "Ms1p": ("pmos", "STB", "sn", "VDD", "1.2u", 1),
    "Ms1n": ("nmos", "STB", "sn", "VSS", "0.6u", 1),
}

# Resistors and capacitors of the two delay branches: plus, minus, w, l
RESISTORS = {"Rd": ("ckb", "rd", "0.5u", "52u"), "Rs": ("ckb", "rs", "0.5u", "30u")}
CAPACITORS = {"Cd": ("rd", "VSS", "10u", "10u"), "Cs": ("rs", "VSS", "10u", "10u")}

# Folds of each resistor: bends and the space between stripes
# An odd number of bends brings both contacts to the bottom. The stripes stand
# 700 nm apart: under 400 nm the PCell pushes its contacts out of the body's
# square, and from 400 to 670 nm it fails on more than two stripes.
FOLDS = {"Rd": (5, "0.7u"), "Rs": (3, "0.7u")}

# Stages from left to right, each an NMOS and a PMOS list of groups
# A group is one PCell whose gates follow the listed devices; a device named with a
# leading '~' is turned so that its drain comes first, and DUMMY is a gate on the
# supply. Dummies close the rows that the layout check calls matched.
DUMMY = "dummy"
STAGES = [
    ([["Mck1n"]], [["Mck1p"]]),
    ([[DUMMY, "Mck2n"]], [[DUMMY, "Mck2p"]]),
    ([["Mi4", "Mi3", "~Mf3", "~Mf4"], ["Menn"]], [[DUMMY, "Mi1", "Mi2", "~Mf2", "~Mf1"], ["Menp"]]),
    ([["Mddn"], ["Mdsn"], ["Mds2n"]], [["Mddp"], ["Mdsp"], ["Mds2p"]]),
    ([["~Ma4", "~Ma5", "~Ma6"]], [["Ma1", "~Ma2", "Ma3"]]),
    ([["Mp1n"], ["Mp2n", DUMMY]], [["Mp1p"], ["Mp2p", DUMMY]]),
    ([[DUMMY, "Mp3n", DUMMY]], [[DUMMY, "Mp3p", DUMMY]]),
    ([["~Mb3", "~Mb4"], ["Ms1n"]], [["Mb1", "~Mb2", DUMMY], ["Ms1p"]]),
]

# Grid of the rows: strips every STEP * 2 nm, gates midway between them
STEP = 255
RAIL = 480
RING = 300

# Rows: active edge to the inner edge of its ring on the rail side
ROW_MARGIN = 560

# Gate pads beyond the active area: poly from and to, Metal1 from and to, via
# Adjacent gates take the two heights in turn, so their Metal1 pads may overlap in x.
LOW_PAD = (160, 460, 180, 530, 355)
HIGH_PAD = (690, 990, 710, 1060, 885)

# Dummy gate pads on the rail side: poly from and to, contact centre
DUMMY_PAD = (160, 460, 310)

# Via stacks and wires, in nm
VIA = 190
WIRE = 200
PAD = 290
PAD_LONG = 500
END = 145
TRACK_PITCH = 410
TRACK_MIN = 720

# Strip landings reach this far past their via, away from the channel, for the Metal1 area rule
LANDING = 215

# Delay branches: resistor origin height and the margin round the branch region
RESISTOR_Y = 1300
BRANCH_MARGIN = 1000
RESISTOR_GAP = 1500

# Capacitors: the Metal5 plate starts on the bottom edge, the PLUS island stands above it
# The PCell's TopMetal1 plate overhangs the MIM by 40 nm.
ISLAND = pdk.RULES["top_via"] + 2 * pdk.RULES["top_via_in_m5"]
ISLAND_GAP = 250
TOP_OVERHANG = 40


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    side: str          # 'low' joins its track from below on Metal2, 'high' from above on Metal4


@dataclass
class Group:
    kind: str
    devices: list
    strips: list = field(default_factory=list)
    gates: list = field(default_factory=list)     # (device, net) per finger
    finger: int = 0
    start: int = 0                                  # grid position of the first strip


class PulseGen(BuiltCell):
    """The pulse generator cell's layout and the places its parts were put."""


def _group(kind, names):
    """The strips and gates of one PCell from its devices, checking that neighbours share their strip."""
    group = Group(kind, names)
    supply = SUPPLY[kind]
    for name in names:
        if name == DUMMY:
            strips, gates, finger = [supply, supply], [(DUMMY, supply)], None
        else:
            flipped = name.startswith("~")
            device = name.lstrip("~")
            device_kind, drain, gate, source, w, ng = DEVICES[device]
            if device_kind != kind:
                raise KitError(f"{device}: a {device_kind} device in the {kind} row")
            ends = (drain, source) if flipped else (source, drain)
            strips = [ends[index % 2] for index in range(ng + 1)]
            gates = [(device, gate)] * ng
            finger = pdk.nm(w, device) // ng
        if group.strips and group.strips[-1] != strips[0]:
            raise KitError(f"{name}: its first strip is {strips[0]}, but its neighbour ends on {group.strips[-1]}")
        group.strips += strips if not group.strips else strips[1:]
        group.gates += gates
        if finger is not None:
            if group.finger and group.finger != finger:
                raise KitError(f"{name}: a finger of {finger} nm in a group of {group.finger} nm fingers")
            group.finger = finger
    return group


def _net_counts(groups):
    """How many strips and gates each net reaches in the whole cell, passives included."""
    counts = {}
    for group in groups:
        for net in group.strips + [net for _, net in group.gates]:
            counts[net] = counts.get(net, 0) + 1
    for plus, minus, _, _ in list(RESISTORS.values()) + list(CAPACITORS.values()):
        for net in (plus, minus):
            counts[net] = counts.get(net, 0) + 1
    return counts


def _units(group):
    """Gate units: runs of fingers of one device, each contacted once, as (first, last, net) indices."""
    units = []
    for index, (device, net) in enumerate(group.gates):
        if device == DUMMY:
            continue
        if units and units[-1][2] == net and group.gates[units[-1][1]][0] == device and units[-1][1] == index - 1:
            units[-1] = (units[-1][0], index, net)
        else:
            units.append((index, index, net))
    return units


def _columns(fixed, units, start):
    """Columns of the gate units, two grid steps apart from each other and from the fixed strip columns.

    Each unit may take its own gate positions or the strip just outside them.
    """
    taken = sorted(fixed)

    def free(position, chosen):
        return all(abs(position - other) >= 2 for other in taken + chosen)

    def search(index, chosen):
        if index == len(units):
            return chosen
        first, last, _ = units[index]
        low, high = start + 2 * first, start + 2 * last + 2
        middle = (low + high) / 2
        for position in sorted(range(low, high + 1), key=lambda place: (abs(place - middle), place)):
            if free(position, chosen):
                found = search(index + 1, chosen + [position])
                if found is not None:
                    return found
        return None

    found = search(0, [])
    if found is None:
        raise KitError(f"stage: no column plan for the gates at grid position {start}; space the groups apart")
    return found


def _stack(canvas, x, y, layers):
    """Vias at (x, y) through the given cut layers."""
    for layer in layers:
        canvas.box(layer, x, y, VIA, VIA)


def _draw_row(canvas, layout, kind, groups, active_edge, ring_edge, counts):
    """Place one row's PCells and contact its strips and gates; returns its terminals."""
    terminals = []
    supply = SUPPLY[kind]
    up = 1 if kind == "nmos" else -1
    for group in groups:
        ng = len(group.gates)
        device = pdk.mos(kind, pdk.microns(group.finger * ng), LENGTH, ng)
        bottom = active_edge if kind == "nmos" else active_edge - group.finger
        canvas.place(pdk.pcell(layout, device), group.start * STEP - 150, bottom)
        top = bottom + group.finger
        middle = bottom + group.finger // 2

        # Find the active edges facing the channel and the rail
        inner = top if kind == "nmos" else bottom
        outer = bottom if kind == "nmos" else top

        def strip_x(index):
            return (group.start + 2 * index) * STEP

        # Run the supply strips to the ring
        for index, net in enumerate(group.strips):
            if net == supply:
                canvas.rect("Metal1", strip_x(index) - 80, outer, strip_x(index) + 80, ring_edge)

        # Tie the dummy gates to the supply on the rail side
        for index, (device_name, _) in enumerate(group.gates):
            if device_name != DUMMY:
                continue
            x = strip_x(index) + STEP
            poly_from, poly_to, contact = DUMMY_PAD
            canvas.rect("GatPoly", x - 65, outer, x + 65, outer - up * poly_to)
            canvas.rect("GatPoly", x - 150, outer - up * poly_from, x + 150, outer - up * poly_to)
            canvas.box("Cont", x, outer - up * contact, 160, 160)
            canvas.rect("Metal1", strip_x(index) - 80, outer - up * (contact - 130), strip_x(index + 1) + 80, ring_edge)

        # Join the strips of each routed net and give it one column
        # Widen the series nodes' strips for the Metal1 area rule
        routed = {}
        for index, net in enumerate(group.strips):
            if net == supply:
                continue
            if counts[net] == 1:
                canvas.rect("Metal1", strip_x(index) - 130, middle + up * END, strip_x(index) + 130, middle - up * LANDING)
                continue
            routed.setdefault(net, []).append(strip_x(index))
        fixed = []
        for net, xs in routed.items():
            for x in xs:
                canvas.rect("Metal1", x - 130, middle + up * END, x + 130, middle - up * LANDING)
                canvas.box("Via1", x, middle, VIA, VIA)
            if len(xs) > 1:
                canvas.rect("Metal2", xs[0] - END, middle - END, xs[-1] + END, middle + END)
            fixed.append(xs[0] // STEP)
            terminals.append(_terminal(canvas, kind, net, xs[0], middle, 1))

        # Contact each gate unit at its column, the two pad heights in turn
        units = _units(group)
        columns = _columns(fixed, units, group.start)
        for number, ((first, last, net), column) in enumerate(zip(units, columns)):
            poly_from, poly_to, metal_from, metal_to, via = LOW_PAD if number % 2 == 0 else HIGH_PAD
            first_x, last_x = strip_x(first) + STEP, strip_x(last) + STEP
            column_x = column * STEP
            contact_x = min(max(column_x, first_x), last_x)
            for index in range(first, last + 1):
                x = strip_x(index) + STEP
                canvas.rect("GatPoly", x - 65, inner, x + 65, inner + up * poly_to)
            canvas.rect("GatPoly", first_x - 150, inner + up * poly_from, last_x + 150, inner + up * poly_to)
            canvas.box("Cont", contact_x, inner + up * (poly_from + poly_to) // 2, 160, 160)
            canvas.rect("Metal1", min(contact_x, column_x) - 130, inner + up * metal_from,
                        max(contact_x, column_x) + 130, inner + up * metal_to)
            canvas.box("Via1", column_x, inner + up * via, VIA, VIA)
            terminals.append(_terminal(canvas, kind, net, column_x, inner + up * via, -1))
    return terminals


def _terminal(canvas, kind, net, x, y, away):
    """Lift a Via1 landing to the layer that runs to the channel.

    An NMOS terminal leaves on a Metal2 column. A PMOS terminal climbs to Metal4
    through pads long enough for the Metal2 and Metal3 area rules, which reach up
    from a strip and down from a gate, clear of the strips' joining bars.
    """
    if kind == "nmos":
        return Terminal(net, x, y, "low")
    canvas.rect("Metal2", x - PAD // 2, y - END * away, x + PAD // 2, y + (PAD_LONG - END) * away)
    canvas.box("Via2", x, y, VIA, VIA)
    canvas.rect("Metal3", x - PAD // 2, y - END * away, x + PAD // 2, y + (PAD_LONG - END) * away)
    canvas.box("Via3", x, y, VIA, VIA)
    return Terminal(net, x, y, "high")


def _assign_tracks(spans):
    """Left-edge packing of the nets' track spans, (net, left, right) in nm, into numbered tracks."""
    ends, tracks = [], {}
    for net, left, right in sorted(spans, key=lambda span: span[1]):
        for number, end in enumerate(ends):
            if left - end >= pdk.RULES["m3_space"]:
                ends[number] = right
                tracks[net] = number
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def build_pulse_gen(layout=None, kit=pdk.KIT):
    """Draw the pulse generator: NMOS row at the bottom, PMOS row at the top, tracks between, delay branches on the right."""
    pdk.check_kit(kit)
    layout = layout or pdk.new_layout()

    # Take the row height from the latch
    height = build_latch(pdk.new_layout(), kit=kit).height
    top_cell = layout.create_cell("pulse_gen")
    canvas = pdk.Canvas(layout, top_cell)

    # Resolve the groups and set them on the grid, each stage starting level in both rows
    stages = [([_group("nmos", names) for names in nmos], [_group("pmos", names) for names in pmos])
              for nmos, pmos in STAGES]
    groups = [group for stage in stages for row in stage for group in row]
    counts = _net_counts(groups)
    start = 4
    for nmos, pmos in stages:
        end = start
        for row in (nmos, pmos):
            position = start
            for group in row:
                group.start = position
                position += 2 * len(group.strips)
            end = max(end, position)
        start = end
    logic_right = (start - 2) * STEP + 150

    # Fix the rows' heights from the rings at the rails
    ring_n_bottom = RAIL - 90
    nmos_edge = ring_n_bottom + ROW_MARGIN
    ring_p_top = height - RING - pdk.RULES["nwell_over_ntap"]
    pmos_edge = ring_p_top - ROW_MARGIN
    nmos_groups = [group for nmos, _ in stages for group in nmos]
    pmos_groups = [group for _, pmos in stages for group in pmos]

    terminals = _draw_row(canvas, layout, "nmos", nmos_groups, nmos_edge, ring_n_bottom, counts)
    terminals += _draw_row(canvas, layout, "pmos", pmos_groups, pmos_edge, ring_p_top, counts)

    # Close the p-tap ring round the NMOS row
    left = 4 * STEP - 150
    space = pdk.RULES["m1_space"]
    nmos_pads = max(group.finger for group in nmos_groups) + HIGH_PAD[3]
    ring_n_top = nmos_edge + nmos_pads + space
    ring_left = left - ROW_MARGIN // 2 - 100
    ring_right = logic_right + ROW_MARGIN // 2 + 100
    ring_n = guard_ring(layout, "ptap", ring_left, ring_n_bottom, ring_right, ring_n_top, RING,
                        name="pulse_gen_ring_p", kit=kit)
    canvas.place(ring_n.cell)

    # Close the n-tap ring round the PMOS row and fill its p+ implant
    pmos_pads = max(group.finger for group in pmos_groups) + HIGH_PAD[3]
    ring_p_bottom = pmos_edge - pmos_pads - space
    ring_p = guard_ring(layout, "ntap", ring_left, ring_p_bottom, ring_right, ring_p_top, RING,
                        name="pulse_gen_ring_n", kit=kit)
    canvas.place(ring_p.cell)
    lowest = min(pmos_edge - group.finger for group in pmos_groups)
    canvas.rect("pSD", left - 180, lowest - 300, logic_right + 180, pmos_edge + 300)

    # Draw the delay branches right of the rings
    branch_left = ring_right + RING + pdk.RULES["nwell_over_ntap"] + BRANCH_MARGIN
    x = branch_left
    for name in ("Rd", "Rs"):
        plus, minus, w, l = RESISTORS[name]
        bends, gap = FOLDS[name]
        stripe = _stripe_length(pdk.nm(w, name), pdk.nm(l, name), bends, pdk.nm(gap, name))
        cell = pdk.rppd(layout, w, pdk.microns(stripe), bends, gap, kit=kit)
        canvas.place(cell, x + 200, RESISTOR_Y)
        box = cell.bbox()
        contacts = [x + 200 + 250, x + 200 + box.right - 200 - 250]
        for net, contact_x in zip((plus, minus), contacts):
            canvas.box("Via1", contact_x, RESISTOR_Y - 280, VIA, VIA)
            terminals.append(Terminal(net, contact_x, RESISTOR_Y - 280, "low"))
        x += box.width() + RESISTOR_GAP
    branch_right = x - RESISTOR_GAP + BRANCH_MARGIN

    # Place the capacitors on the bottom edge, the second over the branches
    # The gap of the Metal5 plates keeps the TopMetal1 plates apart, and plates
    # wider than 10 um over a run of more than 10 um take the wide-line space.
    margin = pdk.RULES["m5_over_mim"]
    plate = pdk.nm(CAPACITORS["Cs"][2], "Cs") + 2 * margin
    run = pdk.nm(CAPACITORS["Cs"][3], "Cs") + 2 * margin
    gap = max(pdk.RULES["m2_space"], pdk.RULES["tm1_space"] - 2 * (margin - TOP_OVERHANG))
    if plate > pdk.RULES["m5_wide_width"] and run > pdk.RULES["m5_wide_run"]:
        gap = max(gap, pdk.RULES["m5_wide_space"])
    width = max(branch_right, 2 * plate + gap)
    plates = {"Cs": width - plate, "Cd": width - 2 * plate - gap}
    island_y = plate + ISLAND_GAP + ISLAND // 2
    for name, plate_left in plates.items():
        plus, _, w, l = CAPACITORS[name]
        canvas.place(pdk.cmim(layout, w, l, kit=kit), plate_left + margin, margin)

        # Tie the Metal5 plate to the VSS rail
        for offset in range(2):
            via_x = plate_left + 1000 + offset * 500
            canvas.box("Via4", via_x, RAIL // 2, VIA, VIA)
            canvas.box("Via3", via_x, RAIL // 2, VIA, VIA)
            canvas.box("Via2", via_x, RAIL // 2, VIA, VIA)
            canvas.box("Via1", via_x, RAIL // 2, VIA, VIA)
        for metal in ("Metal2", "Metal3", "Metal4"):
            canvas.rect(metal, plate_left + 800, 0, plate_left + 1700, RAIL)

        # Lift the top plate to a Metal5 island above the plate
        island_x = plate_left + plate - 1500
        canvas.box("Metal5", island_x, island_y, ISLAND, ISLAND)
        canvas.box("TopVia1", island_x, island_y, pdk.RULES["top_via"], pdk.RULES["top_via"])
        reach = max(pdk.RULES["tm1_width"] // 2, pdk.RULES["top_via"] // 2 + pdk.RULES["top_via_in_tm1"])
        canvas.rect("TopMetal1", island_x - reach, plate - 2 * margin, island_x + reach, island_y + reach)
        canvas.box("Via4", island_x, island_y, VIA, VIA)
        canvas.box("Metal4", island_x, island_y, PAD, PAD_LONG)
        terminals.append(Terminal(plus, island_x, island_y, "high"))

    # Pack the nets' tracks into the channel
    columns = {}
    for terminal in terminals:
        if terminal.net in SUPPLY.values():
            continue
        columns.setdefault(terminal.net, []).append(terminal)
    spans = []
    for net, found in columns.items():
        xs = [terminal.x for terminal in found]
        left_x, right_x = min(xs) - END, max(xs) + END
        right_x = max(right_x, left_x + TRACK_MIN)
        spans.append((net, left_x, right_x))
    tracks, count = _assign_tracks(spans)
    nmos_top = max(terminal.y for terminal in terminals if terminal.side == "low")
    channel_low = nmos_top + 2 * END
    channel_high = ring_p_bottom - RING - pdk.RULES["nwell_over_ntap"]
    if channel_low + count * TRACK_PITCH > channel_high:
        raise KitError(f"stage: {count} tracks do not fit between {channel_low} and {channel_high} nm")

    # Spread the tracks over the whole channel, which cuts their coupling to each other
    pitch = TRACK_PITCH
    if count > 1:
        pitch = max(pitch, (channel_high - channel_low - WIRE) // (count - 1) // pdk.GRID * pdk.GRID)

    # Draw each track and its columns
    track_y = {}
    for net, left_x, right_x in spans:
        y = channel_low + WIRE // 2 + tracks[net] * pitch
        track_y[net] = y
        canvas.rect("Metal3", left_x, y - WIRE // 2, right_x, y + WIRE // 2)
        for terminal in columns[net]:
            metal, via = ("Metal2", "Via2") if terminal.side == "low" else ("Metal4", "Via3")
            low, high = sorted((terminal.y, y))
            canvas.rect(metal, terminal.x - WIRE // 2, low - END, terminal.x + WIRE // 2, high + END)
            canvas.box(via, terminal.x, y, VIA, VIA)

    # Draw the rails
    canvas.rect("Metal1", 0, 0, width, RAIL)
    canvas.rect("Metal1", 0, height - RAIL, width, height)

    # Label every port on metal
    canvas.label("Metal1", "VSS", width // 2, RAIL // 2)
    canvas.label("Metal1", "VDD", width // 2, height - RAIL // 2)
    for net in ("CK", "EN", "CLK", "STB"):
        xs = [terminal.x for terminal in columns[net]]
        canvas.label("Metal3", net, (min(xs) + max(xs)) // 2 // pdk.GRID * pdk.GRID, track_y[net])

    # Mark the cell outline
    canvas.rect("prBoundary", 0, 0, width, height)
    places = {"tracks": count, "track_y": track_y, "rings": (ring_n, ring_p), "plates": plates,
              "channel": (channel_low, channel_high)}
    return PulseGen(layout, top_cell, width, height, places)


def _stripe_length(width, length, bends, space):
    """The PCell's stripe length for a body whose centre line is length long.

    Each bend adds two widths and the space to the centre line, as the sign-off's
    comparison counts a bent rppd.
    """
    stripe = (length - bends * (2 * width + space)) / (bends + 1)
    return int(round(stripe / pdk.GRID)) * pdk.GRID
