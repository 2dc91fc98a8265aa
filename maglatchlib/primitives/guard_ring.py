"""Guard ring"""

from dataclasses import dataclass

from maglatchlib import pdk
from maglatchlib.pdk import KitError

MIN_WIDTH = 300


@dataclass
class Ring:
    """A drawn ring: its inner clear box and its outer edge, in nm."""

    cell: object
    kind: str
    inner: tuple
    outer: tuple
    width: int


def guard_ring(layout, kind, left, bottom, right, top, width=MIN_WIDTH, name=None, kit=pdk.KIT):
    """A closed tap ring around the box (left, bottom, right, top), contacted all round.

    A 'ptap' ring is p+ diffusion in the substrate. An 'ntap' ring is n+ diffusion,
    and its n-well covers the ring and the whole box inside it.
    """
    pdk.check_kit(kit)
    if kind not in ("ptap", "ntap"):
        raise KitError(f"kind: {kind!r} is neither 'ptap' nor 'ntap'")
    values = {"left": left, "bottom": bottom, "right": right, "top": top, "width": width}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise KitError(f"{key}: {value!r} is not a whole number of nm")
        if value % pdk.GRID:
            raise KitError(f"{key}: {value} nm is off the {pdk.GRID} nm grid")
    if width < MIN_WIDTH:
        raise KitError(f"width: {width} nm is under the {MIN_WIDTH} nm that a contacted ring needs")
    if right - left < 2 * MIN_WIDTH or top - bottom < 2 * MIN_WIDTH:
        raise KitError(f"right, top: the box {right - left} by {top - bottom} nm is too small to enclose anything")

    cell = layout.create_cell(name or f"guard_ring_{kind}_{right - left}x{top - bottom}")
    canvas = pdk.Canvas(layout, cell)
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]

    # Draw the diffusion and metal of each side
    for side in sides:
        canvas.rect("Activ", *side)
        canvas.rect("Metal1", *side)

    # Contact the bottom and top sides over their full length
    inset = (width - pdk.RULES["cont"]) // 2
    for side in sides[:2]:
        canvas.contacts(side[0] + inset, side[1] + inset, side[2] - inset, side[3] - inset)

    # Contact the left and right sides between the corners
    gap = pdk.RULES["cont_space"]
    for side in sides[2:]:
        canvas.contacts(side[0] + inset, side[1] + gap, side[2] - inset, side[3] - gap)

    # Add the implant or the well
    if kind == "ptap":
        margin = pdk.RULES["psd_in_ptap"]
        canvas.rect("pSD", outer[0] - margin, outer[1] - margin, outer[2] + margin, bottom + margin)
        canvas.rect("pSD", outer[0] - margin, top - margin, outer[2] + margin, outer[3] + margin)
        canvas.rect("pSD", outer[0] - margin, bottom, left + margin, top)
        canvas.rect("pSD", right - margin, bottom, outer[2] + margin, top)
    else:
        margin = pdk.RULES["nwell_over_ntap"]
        canvas.rect("NWell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)

    canvas.label("Metal1", "TAP", (left + right) // 2, outer[1] + width // 2)
    return Ring(cell=cell, kind=kind, inner=(left, bottom, right, top), outer=outer, width=width)
