"""Foot node junction check"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from maglatchlib import energy_split
from maglatchlib.energy_split import SplitError, spice_number, subcircuit_lines
from maglatchlib.layoutcheck import Extraction, LayoutCheckError, read_cell
from maglatchlib.ngspice import CORNERS, SpiceError, read_figures, revision, run_deck
from maglatchlib.pdk import LAYERS, KitError, kit_file

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "latch.limits.toml"
KIT_MODELS = ("libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib")

# Name the node, the cell and the kit's MOS devices
NODE = "F"
CELL = "latch"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
JUNCTION_KEYS = {"drain": ("ad", "pd"), "source": ("as", "ps")}

# Name the netlists, the benches and where each runs
LABELS = ("extracted", "drawn")
BENCH_RUNS = (("tau", "regen.sp", "tau_ps"), ("energy", "energy.sp", "energy_fj"))
FLIP_CORNERS = ("ss_hot", "ff_hot")
CAPACITANCE_CORNERS = ("tt", "ff_hot")
HAND_CORNERS = ("tt", "ff_hot")
LEVEL_DECK = "foot_junction_level.sp"
CHARGE_DECK = "foot_junction_charge.sp"
DUMMIES_FILE = "foot_junction_dummies.inc"

# Hold the hand figure of the energy change within this ratio of the run's
# The hand figure charges the junctions removed from F over F's swing once a cycle, all of
# it drawn at the supply. It leaves out that the copy's F swings a little higher.
HAND_RATIO = (0.7, 1 / 0.7)

# Hold the copy's totals to the drawn figures this closely
MATCH = 1e-9

# Name the ports that find F in the layout
CLOCK, GROUND, NODES = "CLK", "VSS", ("A", "B")


class JunctionError(Exception):
    """A netlist, layout or run that the check cannot use; the message says why."""


@dataclass
class Device:
    """One MOS device line of the cell: its nets in upper case, the nets and parameters as written."""

    name: str
    model: str
    nets: dict
    written: tuple
    params: dict
    lines: tuple

    def number(self, key, default=0.0):
        return spice_number(self.params[key]) if key in self.params else default


@dataclass(frozen=True)
class Terminal:
    """A drain or source on F and the junction it carries in the simulation, in m2 and m."""

    device: str
    terminal: str
    area: float
    perimeter: float
    kit_figures: bool


@dataclass(frozen=True)
class Drawn:
    """The drawn diffusion of F in m2 and m, its strips, and the part of its outline along gates."""

    area: float
    perimeter: float
    gate_edge: float
    strips: int


def read_devices(text, cell=CELL):
    """The MOS devices of one subcircuit. A garbled device line or an unknown element fails."""
    try:
        body = subcircuit_lines(text, cell)
    except SplitError as error:
        raise JunctionError(str(error)) from None

    # Read each device line
    devices = []
    for words, first, last in body:
        name = words[0]
        letter = name[0].upper()
        if letter in "CRVI":
            continue
        if letter != "X":
            raise JunctionError(f"{name}: unknown element {' '.join(words)!r}")
        devices.append(read_device(words, (first, last)))
    if not devices:
        raise JunctionError(f"no devices in .subckt {cell}")
    return devices


def read_device(words, lines):
    """One device from its words; a wrong count of nets, an unknown model or a garbled number fails."""
    name, line = words[0], " ".join(words)
    positional = []
    params = {}
    for word in words[1:]:
        if "=" not in word:
            if params:
                raise JunctionError(f"{name}: garbled device line, a net after the parameters: {line!r}")
            positional.append(word)
            continue
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or key in params:
            raise JunctionError(f"{name}: garbled parameter {word!r} in {line!r}")
        params[key] = value
    if len(positional) != 5 or positional[4].lower() not in MODELS:
        raise JunctionError(f"{name}: garbled device line, not four nets and a MOS model of the kit: {line!r}")

    # Read every number that the junctions depend on
    device = Device(name, positional[4], dict(zip(TERMINALS, (net.upper() for net in positional[:4]))),
                    tuple(positional[:4]), params, lines)
    for key in ("w", "l", "ng", "m", "as", "ad", "ps", "pd"):
        try:
            device.number(key)
        except SplitError as error:
            raise JunctionError(f"{name}: garbled device line, {key}: {error}: {line!r}") from None
    if "w" not in params:
        raise JunctionError(f"{name}: garbled device line, no w=: {line!r}")
    if device.number("m", 1.0) != 1.0:
        raise JunctionError(f"{name}: m={params['m']}; the check reads devices of m=1 only")
    return device


def kit_rules(model, path=None):
    """The kit's figures for a device written with as=0: z1, z2 and wmin in m, from its model file.

    The kit's subcircuit takes as, ad, ps and pd as given where as is above 1e-50, and
    otherwise works out all four from w, ng, z1, z2 and wmin, as in a schematic.
    """
    path = Path(path or kit_file(KIT_MODELS))
    if not path.is_file():
        raise JunctionError(f"no kit model file {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt {model} d g s b[^\n]*\n((?:\+[^\n]*\n)+)(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise JunctionError(f"{path}: no .subckt {model} d g s b")
    if "if (as <= 1e-50)" not in match[2]:
        raise JunctionError(f"{path}: .subckt {model} no longer works out its junctions where as <= 1e-50")
    defaults = dict(re.findall(r"(\w+)=(\S+)", match[1]))
    try:
        return {key: spice_number(defaults[key]) for key in ("z1", "z2", "wmin")}
    except (KeyError, SplitError) as error:
        raise JunctionError(f"{path}: .subckt {model} gives no number for {error}") from None


def junctions(device, rules):
    """The as, ad, ps and pd that the simulation uses for a device, in m2 and m."""
    if device.number("as") > 1e-50:
        return {key: device.number(key) for key in ("as", "ad", "ps", "pd")}

    # Work out the kit's own figures, as its subcircuit does
    ng = round(device.number("ng", 1.0))
    rule = rules[device.model.lower()]
    z1, z2 = rule["z1"], rule["z2"]
    finger = max(device.number("w") / ng, rule["wmin"])
    if ng % 2:
        area = finger * (z1 + (ng - 1) / 2 * z2)
        perimeter = 2 * (finger * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {"as": finger * (2 * z1 + max(0, (ng - 2) / 2) * z2), "ad": finger * z2 / 2 * ng,
            "ps": 2 * (finger * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2),
            "pd": (finger + z2) * ng}


def node_terminals(devices, rules, node=NODE):
    """Every drain and source on the node with the junction it carries. A node with none fails."""
    terminals = []
    for device in devices:
        if device.nets["bulk"] == node:
            raise JunctionError(f"{device.name}: bulk on {node}, which the check does not share out")
        figures = junctions(device, rules)
        for terminal, (area, perimeter) in JUNCTION_KEYS.items():
            if device.nets[terminal] == node:
                terminals.append(Terminal(device.name, terminal, figures[area], figures[perimeter],
                                          device.number("as") <= 1e-50))
    if not terminals:
        raise JunctionError(f"no device drain or source on {node}")
    return terminals


def totals(terminals):
    return sum(terminal.area for terminal in terminals), sum(terminal.perimeter for terminal in terminals)


def share(devices, rules, drawn, node=NODE):
    """The junctions to write for each device with a drain or source on the node, in m2 and m.

    Devices with a channel keep what they carry now, which the extractor gives as each
    one's share of the strips beside its gate. The dummies, with drain and source both on
    the node, take the rest of the drawn area and perimeter in equal parts, each part
    split evenly between drain and source. Since every junction on the node lies between
    the node and the same bulk, the share moves no charge from one net to another. Every
    device written gets all four figures, so that none falls back to the kit's own.
    """
    on_node = [device for device in devices if node in (device.nets["drain"], device.nets["source"])]
    dummies = [device for device in on_node if device.nets["drain"] == device.nets["source"] == node]
    if not dummies:
        raise JunctionError(f"no dummy device with drain and source on {node} to take the rest of the drawn diffusion")

    # Keep the channel devices' figures
    values = {device.name: junctions(device, rules) for device in on_node if device not in dummies}
    kept_area, kept_perimeter = totals(node_terminals([device for device in on_node if device not in dummies], rules, node)) \
        if values else (0.0, 0.0)
    rest_area, rest_perimeter = drawn.area - kept_area, drawn.perimeter - kept_perimeter
    if rest_area <= 0 or rest_perimeter <= 0:
        raise JunctionError(f"the channel devices on {node} already carry {kept_area * 1e12:.4f} um2 and "
                            f"{kept_perimeter * 1e6:.3f} um, not under the drawn {drawn.area * 1e12:.4f} um2 "
                            f"and {drawn.perimeter * 1e6:.3f} um")

    # Share the rest among the dummies
    area, perimeter = rest_area / len(dummies) / 2, rest_perimeter / len(dummies) / 2
    for device in dummies:
        values[device.name] = {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return values


def rewrite(text, devices, values):
    """The netlist with each named device's junctions set, its line written on one line."""
    lines = text.splitlines()
    by_name = {device.name: device for device in devices}
    for name in sorted(values, key=lambda name: by_name[name].lines[0], reverse=True):
        device = by_name[name]
        params = dict(device.params)
        for key in ("as", "ad", "ps", "pd"):
            value = values[name][key]
            params[key] = f"{value * 1e12:.9g}p" if key in ("as", "ad") else f"{value * 1e6:.9g}u"
        words = [device.name, *device.written, device.model]
        words += [f"{key}={value}" for key, value in params.items()]
        first, last = device.lines
        lines[first:last + 1] = [" ".join(words)]
    return "\n".join(lines) + "\n"


def drawn_copy(text, drawn, rules):
    """The netlist whose junctions on F total the drawn figures, with its terminals before and after."""
    devices = read_devices(text)
    before = node_terminals(devices, rules)
    copy = rewrite(text, devices, share(devices, rules, drawn))
    after = node_terminals(read_devices(copy), rules)

    # Check the copy's totals against the drawn figures
    area, perimeter = totals(after)
    if abs(area / drawn.area - 1) > MATCH or abs(perimeter / drawn.perimeter - 1) > MATCH:
        raise JunctionError(f"the copy's junctions on {NODE} total {area * 1e12:.6f} um2 and {perimeter * 1e6:.6f} um, "
                            f"not the drawn {drawn.area * 1e12:.6f} um2 and {drawn.perimeter * 1e6:.6f} um")
    return copy, before, after


def dummies_file(devices, before, after):
    """The charge bench's devices: one for each junction on F, extracted on fe and in the copy on fd.

    Each takes the size of the device that carries the junction, with drain, gate and source
    tied, so that only the junctions differ between the two sets. A zero area is written as
    1e-49 m2, since the kit would fill as=0 with its own figures.
    """
    by_name = {device.name: device for device in devices}
    lines = [f"* Junctions on {NODE}, extracted on fe and in the copy on fd"]
    for prefix, net, terminals in (("Xextracted", "fe", before), ("Xdrawn", "fd", after)):
        for index, terminal in enumerate(terminals):
            device = by_name[terminal.device]
            size = " ".join(f"{key}={device.params[key]}" for key in ("w", "l", "ng") if key in device.params)
            lines.append(f"{prefix}{index} {net} {net} {net} 0 {device.model} as={max(terminal.area, 1e-49) * 1e12:.9g}p "
                         f"ps={terminal.perimeter * 1e6:.9g}u ad=0 pd=0 {size}")
    return "\n".join(lines) + "\n"


def check_hand(hand, run, limits=HAND_RATIO):
    """Fail where the hand figure of the energy change lies outside limits times the run's."""
    if run <= 0:
        raise JunctionError(f"the copy's energy is not below the extracted netlist's: change {run:.3f} fJ")
    if not limits[0] <= hand / run <= limits[1]:
        raise JunctionError(f"the hand figure of the energy change, {hand:.3f} fJ, is {hand / run:.3f} times the run's "
                            f"{run:.3f} fJ, outside {limits[0]:.2f} to {limits[1]:.2f}")
    return hand / run


def port_labels(layout, cell):
    """The places of the top cell's own labels by text, each with its metal: {text: [(metal, point)]}."""
    labels = {}
    for key, (layer, purpose) in LAYERS.items():
        if not key.endswith(".text"):
            continue
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = db.DPoint(shape.text_dpos.x, shape.text_dpos.y)
                labels.setdefault(shape.text_string, []).append((key.removesuffix(".text"), point))
    return labels


def label_net(extraction, labels, name):
    """The cluster of the net under a port label; a missing label, or labels on two nets, fails."""
    if name not in labels:
        raise JunctionError(f"{extraction.name}: no {name} label in the top cell")
    nets = set()
    for metal, point in labels[name]:
        net = extraction.l2n.probe_net(extraction.regions[metal], point)
        if net is None:
            raise JunctionError(f"{extraction.name}: the {name} label at ({point.x:.3f}, {point.y:.3f}) um lies on no {metal}")
        nets.add(net.cluster_id)
    if len(nets) != 1:
        raise JunctionError(f"{extraction.name}: the {name} labels lie on {len(nets)} nets")
    return nets.pop()


def drawn_diffusion(path):
    """The drawn diffusion of F in the GDS's one top cell.

    F is the NMOS diffusion beside the clock's gates that is not VSS, and it must also lie
    beside a gate of A or B. Its diffusion is Activ less GatPoly on that net, and the
    perimeter is the whole outline, edges along gates included, as the extractor counts
    a strip's perimeter (1.98 um for each side of a 1.6 by 0.38 um strip).
    """
    try:
        layout, cell = read_cell(path)
        labels = port_labels(layout, cell)
        extraction = Extraction(layout, cell)
    except LayoutCheckError as error:
        raise JunctionError(str(error)) from None
    clock = label_net(extraction, labels, CLOCK)
    ground = label_net(extraction, labels, GROUND)
    nodes = {label_net(extraction, labels, node) for node in NODES}

    # Find F beside the foot's gates
    gates = [gate for gate in extraction.find_gates() if gate.kind == "NMOS"]
    beside = {side for gate in gates if gate.net == clock for side in gate.sides if side not in (None, ground)}
    if len(beside) != 1:
        raise JunctionError(f"{cell.name}: {len(beside)} nets beside the clock's NMOS gates other than VSS, not one")
    foot = beside.pop()
    if not any(gate.net in nodes and foot in gate.sides for gate in gates):
        raise JunctionError(f"{cell.name}: the net beside the clock's gates lies beside no gate of A or B")

    # Measure its diffusion
    net = extraction.l2n.netlist().circuit_by_name(cell.name).net_by_cluster_id(foot)
    region = extraction.l2n.shapes_of_net(net, extraction.diffusion, True).merged()
    along = (region.edges() & extraction.gates.merged().edges()).length()
    dbu = layout.dbu
    return Drawn(region.area() * dbu * dbu * 1e-12, region.perimeter() * dbu * 1e-6, along * dbu * 1e-6, region.count())


def signoff_corners(path=LIMITS):
    """The corners of a limits file: {name: (process, temp, vdd)}."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"no limits file {path}")
    try:
        corners = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise JunctionError(f"{path}: {error}") from None
    found = {}
    for corner in corners:
        try:
            found[corner["name"]] = (corner["process"], corner["temp"], corner["vdd"])
        except KeyError as error:
            raise JunctionError(f"{path}: a corner without {error}") from None
    if not found:
        raise JunctionError(f"{path}: no corners")
    return found


def check_flip_corners(corners):
    """Fail where a flip corner is missing or differs from the flip bench's own."""
    for name in FLIP_CORNERS:
        if name not in corners:
            raise JunctionError(f"no corner {name} in the limits file for the flip bench")
        process, temp, vdd = corners[name]
        if (process, temp) != CORNERS[name] or vdd != 1.2:
            raise JunctionError(f"corner {name} is {process}, {temp} C, {vdd} V in the limits file, and "
                                f"{CORNERS[name][0]}, {CORNERS[name][1]} C, 1.2 V in the flip bench")


class Runs:
    """The bench runs of both netlists, each in its own folder on one thread."""

    def __init__(self, folder, corners, netlists, dummies=None):
        self.folder = Path(folder)
        self.corners = corners
        self.netlists = netlists
        self.dummies = dummies

    def bench(self, label, deck, figure, corner):
        process, temp, vdd = self.corners[corner]
        text = run_deck(self.folder / label / Path(deck).stem / corner, BENCHES / deck, netlist=self.netlists[label],
                        process=process, temp=temp, vdd=vdd)
        return read_figures(text, (figure,))[figure]

    def flip(self, label, corner):
        folder = self.folder / label / "flip"
        folder.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "-m", "maglatchlib.flip", "--netlist", str(Path(self.netlists[label]).resolve()),
                   "--corner", corner, "--folder", str(folder.resolve()), "--workers", "1"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / f"{corner}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise JunctionError(f"flip bench at {corner} on the {label} netlist exited {done.returncode}: "
                                f"{done.stderr.strip().splitlines()[-1:]}")
        return read_figures(done.stdout, ("noise_mv", "noise_se_mv"))

    def hand(self, corner):
        """F's swing in the energy bench and the charge that the removed junctions take over it."""
        process, temp, vdd = self.corners[corner]
        folder = self.folder / "hand" / corner
        text = run_deck(folder / "level", BENCHES / LEVEL_DECK, netlist=self.netlists["extracted"],
                        process=process, temp=temp, vdd=vdd)
        levels = read_figures(text, ("f_low_v", "f_high_v"))

        # Charge both sets of junctions over the swing
        (folder / "charge").mkdir(parents=True, exist_ok=True)
        (folder / "charge" / DUMMIES_FILE).write_text(self.dummies)
        text = run_deck(folder / "charge", BENCHES / CHARGE_DECK, params={"f_low": levels["f_low_v"], "f_high": levels["f_high_v"]},
                        process=process, temp=temp, vdd=vdd)
        charge = read_figures(text, ("charge_fc",))["charge_fc"]
        return levels | {"charge_fc": charge, "energy_fj": charge * vdd}

    def capacitance(self, corner, held):
        process, temp, _ = self.corners[corner]
        folder = self.folder / "capacitance" / ("held" if held else "moving") / corner
        try:
            device = energy_split.device_capacitance(self.netlists["extracted"], folder, process, temp, f_held=held)
        except SplitError as error:
            raise JunctionError(str(error)) from None
        capacitors = energy_split.read_netlist(Path(self.netlists["extracted"]).read_text()).capacitors
        return {node: device[node] + energy_split.node_wiring(capacitors, node) for node in NODES}


def run_all(netlist, layout, folder, workers=1, limits=LIMITS, report=print):
    """The terminals, the drawn figures and every run's figure, keyed by (label, figure, corner)."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise JunctionError(f"no netlist {netlist}")
    corners = signoff_corners(limits)
    check_flip_corners(corners)
    rules = {model: kit_rules(model) for model in MODELS}

    # Write the copy with F at its drawn diffusion
    drawn = drawn_diffusion(layout)
    report(f"foot junction: drawn {NODE}: {drawn.area * 1e12:.4f} um2, {drawn.perimeter * 1e6:.3f} um "
           f"of which {drawn.gate_edge * 1e6:.3f} um along gates, {drawn.strips} strips")
    copy, before, after = drawn_copy(netlist.read_text(), drawn, rules)
    dummies = dummies_file(read_devices(netlist.read_text()), before, after)
    area, perimeter = totals(before)
    report(f"foot junction: extracted {NODE}: {area * 1e12:.4f} um2, {perimeter * 1e6:.3f} um on {len(before)} terminals")
    folder.mkdir(parents=True, exist_ok=True)
    copy_path = folder / "latch_drawn_f.spice"
    copy_path.write_text(copy)
    report(f"foot junction: copy in {copy_path}")

    # Run the benches, longest first
    runs = Runs(folder, corners, {"extracted": netlist, "drawn": copy_path}, dummies)
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for corner in FLIP_CORNERS:
            for label in LABELS:
                jobs[(label, "flip", corner)] = pool.submit(runs.flip, label, corner)
        for name, deck, figure in BENCH_RUNS:
            for corner in corners:
                for label in LABELS:
                    jobs[(label, name, corner)] = pool.submit(runs.bench, label, deck, figure, corner)
        for corner in HAND_CORNERS:
            jobs[("extracted", "hand", corner)] = pool.submit(runs.hand, corner)
        for corner in CAPACITANCE_CORNERS:
            for held in (False, True):
                jobs[("extracted", "held" if held else "moving", corner)] = pool.submit(runs.capacitance, corner, held)
        report(f"foot junction: {len(jobs)} runs on {workers} worker(s)")
        figures = {}
        for key, job in jobs.items():
            figures[key] = job.result()
            report(f"foot junction: {' '.join(key)}: {figures[key]}")

    # Hold the energy change against the hand figure
    for corner in HAND_CORNERS:
        hand = figures[("extracted", "hand", corner)]["energy_fj"]
        run = figures[("extracted", "energy", corner)] - figures[("drawn", "energy", corner)]
        report(f"foot junction: {corner}: energy change {run:.3f} fJ run, {hand:.3f} fJ by hand, "
               f"ratio {check_hand(hand, run):.3f}")
    return corners, drawn, before, after, figures


def change(new, old):
    """The relative change in percent; a zero reference fails."""
    if old == 0:
        raise JunctionError("a zero figure has no relative change")
    return 100 * (new / old - 1)


def table(corners, drawn, before, after, figures, command, commit):
    """The terminals, the runs and the node capacitances as reStructuredText tables."""
    lines = [f".. Generated by {command} at commit {commit}; do not edit.", ""]

    # Write the rows of a list table
    def rows(title, header, cells):
        out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
        for row in [header] + cells:
            out.append(f"   * - {row[0]}")
            out += [f"     - {value}" for value in row[1:]]
        return out + [""]

    # Tabulate the junctions on F
    written = {(terminal.device, terminal.terminal): terminal for terminal in after}
    cells = []
    for terminal in before:
        new = written[(terminal.device, terminal.terminal)]
        cells.append([f"{terminal.device} {terminal.terminal}" + (" (kit's figures, as=0)" if terminal.kit_figures else ""),
                      f"{terminal.area * 1e12:.4f}", f"{terminal.perimeter * 1e6:.3f}",
                      f"{new.area * 1e12:.4f}", f"{new.perimeter * 1e6:.3f}"])
    area, perimeter = totals(before)
    new_area, new_perimeter = totals(after)
    cells.append(["total", f"{area * 1e12:.4f}", f"{perimeter * 1e6:.3f}", f"{new_area * 1e12:.4f}", f"{new_perimeter * 1e6:.3f}"])
    lines += rows(f"Junctions on {NODE}, extracted and in the copy at the drawn {drawn.area * 1e12:.4f} um2 and "
                  f"{drawn.perimeter * 1e6:.3f} um",
                  ["Terminal", "Extracted area (um2)", "Extracted perimeter (um)", "Copy area (um2)", "Copy perimeter (um)"],
                  cells)

    # Tabulate both netlists' figures
    cells = []
    for name, unit in (("tau", "ps"), ("energy", "fJ")):
        for corner in corners:
            old, new = figures[("extracted", name, corner)], figures[("drawn", name, corner)]
            cells.append([f"{name} at {corner} ({unit})", f"{old:.2f}", f"{new:.2f}", f"{change(new, old):+.2f}"])
    for corner in FLIP_CORNERS:
        old, new = figures[("extracted", "flip", corner)], figures[("drawn", "flip", corner)]
        cells.append([f"noise at {corner} (mV)", f"{old['noise_mv']:.3f} ± {old['noise_se_mv']:.3f}",
                      f"{new['noise_mv']:.3f} ± {new['noise_se_mv']:.3f}", f"{change(new['noise_mv'], old['noise_mv']):+.2f}"])
    lines += rows(f"Benches on the extracted netlist and on the copy with {NODE} at its drawn diffusion",
                  ["Figure", "Extracted", f"{NODE} drawn", "Change (%)"], cells)

    # Tabulate the hand figure of the energy change
    cells = []
    for corner in HAND_CORNERS:
        hand = figures[("extracted", "hand", corner)]
        run = figures[("extracted", "energy", corner)] - figures[("drawn", "energy", corner)]
        cells.append([corner, f"{hand['f_low_v']:.3f} to {hand['f_high_v']:.3f}", f"{hand['charge_fc']:.2f}",
                      f"{hand['energy_fj']:.2f}", f"{run:.2f}", f"{hand['energy_fj'] / run:.3f}"])
    lines += rows("Energy saved in the copy, by hand and from the runs",
                  ["Corner", f"{NODE} swing in the energy bench (V)", "Charge of the removed junctions (fC)",
                   "Hand, charge times VDD (fJ)", "Runs (fJ)", "Hand / runs"], cells)

    # Tabulate the node capacitances
    cells = []
    for corner in CAPACITANCE_CORNERS:
        moving, held = figures[("extracted", "moving", corner)], figures[("extracted", "held", corner)]
        cells.append([corner] + [f"{values[node] * 1e15:.2f}" for node in NODES for values in (moving, held)])
    lines += rows(f"Node capacitance on the extracted netlist, wiring and devices, with {NODE} moving with the node "
                  f"and with {NODE} held at VSS",
                  ["Corner", f"C_A, {NODE} moving (fF)", f"C_A, {NODE} held (fF)", f"C_B, {NODE} moving (fF)",
                   f"C_B, {NODE} held (fF)"], cells)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.foot_junction",
                                     description="Set the foot node's junctions to its drawn diffusion in a copy of "
                                                 "the extracted latch, and run the latch's benches on both.")
    parser.add_argument("netlist", type=Path, help="extracted latch netlist")
    parser.add_argument("--layout", type=Path, required=True, help="the latch's GDS")
    parser.add_argument("--folder", type=Path, default=Path("build/foot_junction"))
    parser.add_argument("--workers", type=int, default=1, help="runs at once, each on one thread")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file whose corners the benches take")
    parser.add_argument("--table", type=Path, help="write the tables to this file")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        print(f"foot junction: error: --workers must be at least 1, not {arguments.workers}", file=sys.stderr)
        return 1

    try:
        command = "python -m maglatchlib.foot_junction " + " ".join(argv if argv is not None else sys.argv[1:])
        commit = revision()
        results = run_all(arguments.netlist, arguments.layout, arguments.folder, arguments.workers, arguments.limits)
        text = table(*results, command, commit)
    except (JunctionError, SpiceError, KitError, OSError) as error:
        print(f"foot junction: error: {error}", file=sys.stderr)
        return 1

    print(text)
    if arguments.table:
        arguments.table.write_text(text)
        print(f"foot junction: tables in {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
