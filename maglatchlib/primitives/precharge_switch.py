"""Precharge switch"""

from dataclasses import dataclass

from maglatchlib import pdk
from maglatchlib.pdk import KitError

PAD_POLY = (-460, -160)
PAD_CONT = (-390, -230)
PAD_METAL1 = (-440, -180)
PAD_CENTRE = -310
STRIP_TOP = 450
MIN_FINGER = 300


@dataclass
class Switch:
    """A drawn switch and its pin places."""

    cell: object
    device: pdk.Mos
    pitch: int
    source_x: list
    drain_x: list
    gate: tuple
    top: int
    bottom: int
    half_width: int


def precharge_switch(layout, w, l, ng=1, kind="pmos", name=None, kit=pdk.KIT):
    """A MOS switch with its gates joined under the row to one clock pad.

    The source strip is on the left and the drain strip on the right, each extended
    above the active area for its own connection. The row is centred on x = 0 with its active area
    from y = 0 to the finger width.
    """
    device = pdk.centred_gates(pdk.mos(kind, w, l, ng, kit))
    if ng != 1:
        raise KitError(f"ng: {ng} fingers; the switch is drawn as one finger, so widen w or repeat the instance")

    # Refuse fingers under 300 nm
    # The PCell widens its gate pitch there, so the strips drawn on the pitch below would miss its own.
    if device.finger_width < MIN_FINGER:
        raise KitError(f"w: a finger of {device.finger_width} nm is under the {MIN_FINGER} nm on whose pitch the switch's strips are drawn")
    cell = layout.create_cell(name or f"precharge_switch_{kind}_w{device.width}_l{device.length}_ng{ng}")
    canvas = pdk.Canvas(layout, cell)
    pitch = device.pitch
    finger = device.finger_width
    half = (ng * pitch + 300) // 2
    canvas.place(pdk.pcell(layout, device), -half, 0)

    def strip_x(index):
        return -half + 150 + index * pitch

    def gate_x(index):
        return strip_x(index) + pitch // 2

    # Join the gates under the row
    first, last = gate_x(0), gate_x(ng - 1)
    centre = (first + last) // 2
    canvas.rect("GatPoly", first - device.length / 2, PAD_POLY[0], last + device.length / 2, PAD_POLY[1])
    for index in range(ng):
        canvas.rect("GatPoly", gate_x(index) - device.length / 2, PAD_POLY[0], gate_x(index) + device.length / 2, 0)
    canvas.rect("GatPoly", centre - 150, PAD_POLY[0], centre + 150, PAD_POLY[1])
    canvas.rect("Cont", centre - 80, PAD_CONT[0], centre + 80, PAD_CONT[1])
    canvas.rect("Metal1", centre - 250, PAD_METAL1[0], centre + 250, PAD_METAL1[1])

    # Extend every strip above the row
    sources, drains = [], []
    for index in range(ng + 1):
        x = strip_x(index)
        (sources if index % 2 == 0 else drains).append(x)
        canvas.rect("Metal1", x - 80, 0, x + 80, finger + STRIP_TOP)

    canvas.label("Metal1", "G", centre, PAD_CENTRE, 160, 160)
    canvas.label("Metal1", "S", sources[0], finger // 2, 160, 160)
    canvas.label("Metal1", "D", drains[0], finger // 2, 160, 160)
    return Switch(cell=cell, device=device, pitch=pitch, source_x=sources, drain_x=drains,
                  gate=(centre, PAD_CENTRE), top=finger + STRIP_TOP, bottom=PAD_POLY[0], half_width=half)
