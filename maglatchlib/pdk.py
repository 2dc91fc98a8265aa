"""Kit access and drawing helpers"""

import os
import re
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Layer numbers of the kit's layer map (drawing, pin and text purposes)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}

# Design rules used by the generators, in nm (kit layout rules, sections 5.5 to 5.20)
RULES = {
    "activ_space": 210,
    "gate_endcap": 180,
    "poly_space": 180,
    "poly_to_activ": 70,
    "cont": 160,
    "cont_space": 180,
    "cont_in_activ": 70,
    "cont_in_poly": 70,
    "poly_cont_to_activ": 140,
    "m1_width": 160,
    "m1_space": 180,
    "m1_endcap": 50,
    "m1_area": 90000,
    "via": 190,
    "via_space": 220,
    "via_in_m1": 10,
    "via_endcap": 50,
    "m2_width": 200,
    "m2_space": 210,
    "m2_area": 144000,
    "m3_width": 200,
    "m3_space": 210,
    "psd_in_ptap": 30,
    "psd_to_nactiv": 180,
    "psd_to_ngate": 300,
    "nwell_over_pactiv": 310,
    "nwell_to_nactiv": 310,
    "nwell_over_ntap": 240,
    "nwell_to_ptap": 240,
    "tie_cont_reach": 6000,
}

GRID = 5
MIN_WIDTH = {"nmos": 150, "pmos": 150}
MIN_LENGTH = {"nmos": 130, "pmos": 130}


class KitError(ValueError):
    """A size or option that the kit cannot draw."""


def check_kit(name):
    """Refuse any kit but the one this library draws for."""
    if name != KIT:
        raise KitError(f"kit: maglatchlib draws for {KIT} only, not {name!r}")
    return name


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, KIT)):
        raise KitError(f"PDK_ROOT: no {KIT} kit under {root!r}")
    return root


_loaded = False


def load_library():
    """Register the kit's SG13_dev PCell library in this klayout.db."""
    global _loaded
    if _loaded:
        return
    python = os.path.join(pdk_root(), KIT, "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    # Load the kit in a private temporary folder
    # While it loads, the kit writes and deletes one fixed file in the temporary
    # folder, so two builds that load it at once can delete each other's file.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="maglatchlib-kit-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
        finally:
            tempfile.tempdir = saved

    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"kit: the PCell library {LIBRARY} did not load")
    _loaded = True


def new_layout():
    load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def nm(value, name):
    """A size as a whole number of nm on the 5 nm grid, from a string such as '2u' or a number in um."""
    text = str(value).strip()
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)\s*(u|n)?", text)
    if not match:
        raise KitError(f"{name}: {value!r} is not a size (write it as '2u', '180n' or a number in um)")
    number = Decimal(match.group(1)) * (1 if match.group(2) == "n" else 1000)
    if number != number.to_integral_value() or int(number) % GRID:
        raise KitError(f"{name}: {value!r} is off the {GRID} nm grid")
    return int(number)


def microns(value_nm):
    """The kit's string form of a size in nm, such as '2.08u'."""
    return f"{Decimal(value_nm) / 1000}u"


@dataclass(frozen=True)
class Mos:
    """A MOS device size that the kit's PCell can draw."""

    kind: str
    width: int
    length: int
    fingers: int

    @property
    def finger_width(self):
        return self.width // self.fingers

    @property
    def pitch(self):
        """Gate pitch of the PCell: a contacted strip of 300 nm and 40 nm to each gate."""
        return self.length + 380


def mos(kind, w, l, ng, kit=KIT):
    """Check a size against what the kit draws, naming the parameter at fault."""
    check_kit(kit)
    if kind not in MODELS:
        raise KitError(f"kind: {kind!r} is neither 'nmos' nor 'pmos'")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise KitError(f"ng: {ng!r} fingers; at least one whole finger is needed")
    width, length = nm(w, "w"), nm(l, "l")
    if length < MIN_LENGTH[kind]:
        raise KitError(f"l: {length} nm is under the PCell's minimum of {MIN_LENGTH[kind]} nm")
    if width % ng:
        raise KitError(f"w: {width} nm does not split into {ng} equal fingers")
    finger = width // ng
    if finger < MIN_WIDTH[kind]:
        raise KitError(f"w: a finger of {finger} nm is under the PCell's minimum of {MIN_WIDTH[kind]} nm")
    if finger % GRID:
        raise KitError(f"w: a finger of {finger} nm is off the {GRID} nm grid")

    # Refuse narrow fingers off the 10 nm step, where the PCell draws no contacts
    if finger < 300 and finger % 10:
        raise KitError(f"w: a finger of {finger} nm under 300 nm must be a multiple of 10 nm")
    return Mos(kind, width, length, ng)


def centred_gates(device, name="l"):
    """Refuse a length whose gate centres fall between grid points, where drawn gate pads would meet the PCell's gates off grid."""
    if device.length % (2 * GRID):
        raise KitError(f"{name}: {device.length} nm puts the gate centres off the {GRID} nm grid; use a multiple of {2 * GRID} nm")
    return device


def pcell(layout, device):
    """The kit's PCell for a checked MOS size."""
    load_library()
    cell = layout.create_cell(device.kind, LIBRARY, {
        "w": microns(device.width), "l": microns(device.length), "ng": str(device.fingers)})
    if cell is None:
        raise KitError(f"kit: the PCell {device.kind} was not drawn")
    return cell


class Canvas:
    """Rectangles, vias and labels drawn into one cell, in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, purpose = LAYERS[name]
        return self.layout.layer(number, purpose)

    def rect(self, name, left, bottom, right, top):
        left, right = sorted((int(round(left)), int(round(right))))
        bottom, top = sorted((int(round(bottom)), int(round(top))))
        if left == right or bottom == top:
            raise ValueError(f"{name}: empty rectangle at ({left}, {bottom})")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def box(self, name, x, y, width, height):
        """A rectangle of the given size centred on (x, y)."""
        self.rect(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def contacts(self, left, bottom, right, top, layer="Metal1"):
        """A row or column of contacts filling a strip, centred in it."""
        size, space = RULES["cont"], RULES["cont_space"]
        count_x = max(1, (right - left + space) // (size + space))
        count_y = max(1, (top - bottom + space) // (size + space))
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        x0 = (left + right - span_x) // 2
        y0 = (bottom + top - span_y) // 2
        x0 -= x0 % GRID
        y0 -= y0 % GRID
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect("Cont", x, y, x + size, y + size)

    def label(self, metal, text, x, y, width=200, height=200):
        """A port: a pin shape and a text on the metal that carries it."""
        self.box(f"{metal}.pin", x, y, width, height)
        number, _ = LAYERS[f"{metal}.text"]
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.Text(text, db.Trans(int(x), int(y))))

    def place(self, child, x=0, y=0, mirror_x=False, mirror_y=False):
        """Place a child cell; mirror_x reflects it about the vertical axis through the origin."""
        if mirror_x and mirror_y:
            trans = db.Trans(db.Trans.R180, int(x), int(y))
        elif mirror_x:
            trans = db.Trans(db.Trans.M90, int(x), int(y))
        elif mirror_y:
            trans = db.Trans(db.Trans.M0, int(x), int(y))
        else:
            trans = db.Trans(int(x), int(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
