"""Kit access and drawing helpers"""

import json
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from decimal import Decimal
from xml.etree import ElementTree

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Kit files read through PDK_ROOT
# The technology parameters' own layer section is empty, so the layers come
# from the layer properties, as the kit's PCells read them.
TECH_FILE = ("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
LAYER_FILE = ("libs.tech", "klayout", "tech", "sg13g2.lyp")

# Scales from the kit's units, um and um2, to nm and nm2
NM = 1000
NM2 = 1000 * 1000

# Kit names of the layer map's entries, drawing purpose unless named
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "GatPoly": "GatPoly.drawing",
    "Cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal1.pin": "Metal1.pin",
    "Metal1.text": "Metal1.text",
    "pSD": "pSD.drawing",
    "Via1": "Via1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal2.pin": "Metal2.pin",
    "Metal2.text": "Metal2.text",
    "Via2": "Via2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal3.pin": "Metal3.pin",
    "Metal3.text": "Metal3.text",
    "Via3": "Via3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal4.pin": "Metal4.pin",
    "Metal4.text": "Metal4.text",
    "Via4": "Via4.drawing",
    "Metal5": "Metal5.drawing",
    "TopVia1": "TopVia1.drawing",
    "TopMetal1": "TopMetal1.drawing",
    "PolyRes": "PolyRes.drawing",
    "MIM": "MIM.drawing",
    "NWell": "NWell.drawing",
    "prBoundary": "prBoundary.drawing",
}

# Kit names and scales of the design rules that the generators use
# Each kit name is the layout rule's own name with '_' for '.' (kit layout
# rules, sections 5.1 to 5.20, and the latch-up rule LU.d). The kit gives
# Metal2 to Metal5 one set of rules, Mn. Its files hold the tie reach for
# NWell ties only (LU.d); the layout rules give substrate ties the same 6 um.
RULE_NAMES = {
    "activ_space": ("Act_b", NM),
    "gate_endcap": ("Gat_c", NM),
    "poly_space": ("Gat_b", NM),
    "poly_to_activ": ("Gat_d", NM),
    "cont": ("Cnt_a", NM),
    "cont_space": ("Cnt_b", NM),
    "cont_in_activ": ("Cnt_c", NM),
    "cont_in_poly": ("Cnt_d", NM),
    "poly_cont_to_activ": ("Cnt_e", NM),
    "m1_width": ("M1_a", NM),
    "m1_space": ("M1_b", NM),
    "m1_endcap": ("M1_c1", NM),
    "m1_area": ("M1_d", NM2),
    "via": ("V1_a", NM),
    "via_space": ("V1_b", NM),
    "via_in_m1": ("V1_c", NM),
    "via_endcap": ("V1_c1", NM),
    "m2_width": ("Mn_a", NM),
    "m2_space": ("Mn_b", NM),
    "m2_area": ("Mn_d", NM2),
    "m3_width": ("Mn_a", NM),
    "m3_space": ("Mn_b", NM),
    "psd_in_ptap": ("pSD_c1", NM),
    "psd_to_nactiv": ("pSD_d", NM),
    "psd_to_ngate": ("pSD_j", NM),
    "nwell_over_pactiv": ("NW_c", NM),
    "nwell_to_nactiv": ("NW_d", NM),
    "nwell_over_ntap": ("NW_e", NM),
    "nwell_to_ptap": ("NW_f", NM),
    "tie_cont_reach": ("LU_d", NM),
    "top_via": ("TV1_a", NM),
    "top_via_in_m5": ("TV1_c", NM),
    "top_via_in_tm1": ("TV1_d", NM),
    "tm1_width": ("TM1_a", NM),
    "tm1_space": ("TM1_b", NM),
    "m5_over_mim": ("Mim_c", NM),
    "m5_wide_space": ("Mn_f", NM),
    "m5_wide_width": ("Mn_f_w", NM),
    "m5_wide_run": ("Mn_f_cr", NM),
}

# Kit names of the drawing grid and of the MOS PCells' smallest sizes
GRID_NAME = "grid"
MIN_WIDTH_NAMES = {"nmos": "nmos_minW", "pmos": "pmos_minW"}
MIN_LENGTH_NAMES = {"nmos": "nmos_minL", "pmos": "pmos_minL"}


class KitError(ValueError):
    """A size or option that the kit cannot draw, or a kit file that cannot be read."""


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


def kit_file(parts):
    return os.path.join(pdk_root(), KIT, *parts)


def tech_params(path=None):
    """The PCell library's technology parameters by rule name, as the kit's JSON file gives them."""
    path = path or kit_file(TECH_FILE)
    try:
        with open(path, encoding="utf-8") as file:
            data = json.load(file)
    except OSError as error:
        raise KitError(f"{path}: the kit's technology parameters cannot be read ({error.strerror})") from error
    except ValueError as error:
        raise KitError(f"{path}: the kit's technology parameters are not JSON ({error})") from error
    params = data.get("techParams") if isinstance(data, dict) else None
    if not isinstance(params, dict):
        raise KitError(f"{path}: no techParams section")
    return params


def kit_size(params, name, scale, path):
    """A kit size in whole nm (or nm2): a number in um (or um2), or a string such as '0.15u' or '150n'."""
    if name not in params:
        raise KitError(f"{name}: the rule is missing from {path}")
    value = params[name]

    # Parse a number or string
    if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
        number = Decimal(str(value))
    elif isinstance(value, str) and (match := re.fullmatch(r"([0-9]*\.?[0-9]+)(u|n)", value.strip())):
        number = Decimal(match.group(1)) / (1000 if match.group(2) == "n" else 1)
    else:
        raise KitError(f"{name}: {value!r} in {path} is not a size")

    size = number * scale
    if size < 0 or size != size.to_integral_value():
        unit = "nm2" if scale == NM2 else "nm"
        raise KitError(f"{name}: {value!r} in {path} is not a whole number of {unit}")
    return int(size)


def read_rules(path=None):
    """The design rules in nm (areas in nm2), by the project's names."""
    path = path or kit_file(TECH_FILE)
    params = tech_params(path)
    return {rule: kit_size(params, name, scale, path) for rule, (name, scale) in RULE_NAMES.items()}


def read_limits(path=None):
    """The drawing grid and the MOS PCells' smallest widths and lengths, in nm."""
    path = path or kit_file(TECH_FILE)
    params = tech_params(path)
    grid = kit_size(params, GRID_NAME, NM, path)
    widths = {kind: kit_size(params, name, NM, path) for kind, name in MIN_WIDTH_NAMES.items()}
    lengths = {kind: kit_size(params, name, NM, path) for kind, name in MIN_LENGTH_NAMES.items()}
    return grid, widths, lengths


def read_layers(path=None):
    """Layer numbers (layer, purpose) by the project's names, from the kit's layer properties."""
    path = path or kit_file(LAYER_FILE)
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise KitError(f"{path}: the kit's layer properties cannot be read ({error.strerror})") from error
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: the kit's layer properties are not XML ({error})") from error

    # Collect every named entry
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name:
            sources.setdefault(name, []).append(source)

    layers = {}
    for layer, name in LAYER_NAMES.items():
        if name not in sources:
            raise KitError(f"{name}: the layer is missing from {path}")
        if len(set(sources[name])) > 1:
            raise KitError(f"{name}: {path} gives it more than one source, {sources[name]}")
        match = re.fullmatch(r"\s*(\d+)/(\d+)\s*", sources[name][0] or "")
        if not match:
            raise KitError(f"{name}: {sources[name][0]!r} in {path} is not a layer/purpose pair")
        layers[layer] = (int(match.group(1)), int(match.group(2)))
    return layers


# Read the kit at import
RULES = read_rules()
LAYERS = read_layers()
GRID, MIN_WIDTH, MIN_LENGTH = read_limits()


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


def rppd(layout, w, l, bends=0, space="0.18u", kit=KIT):
    """The kit's rppd PCell; with bends the body folds into bends + 1 stripes, each l long."""
    check_kit(kit)
    width, length, gap = nm(w, "w"), nm(l, "l"), nm(space, "space")
    if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
        raise KitError(f"bends: {bends!r} is not a whole number of bends")
    load_library()
    cell = layout.create_cell("rppd", LIBRARY, {
        "w": microns(width), "l": microns(length), "b": str(bends), "ps": microns(gap)})
    if cell is None:
        raise KitError("kit: the PCell rppd was not drawn")
    return cell


def cmim(layout, w, l, kit=KIT):
    """The kit's MIM capacitor PCell: MINUS on the Metal5 plate, PLUS on the TopMetal1 plate."""
    check_kit(kit)
    width, length = nm(w, "w"), nm(l, "l")
    load_library()
    cell = layout.create_cell("cmim", LIBRARY, {"w": microns(width), "l": microns(length)})
    if cell is None:
        raise KitError("kit: the PCell cmim was not drawn")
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
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db.Text(text, db.Trans(int(x), int(y))))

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
