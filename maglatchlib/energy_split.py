"""Energy split of the latch"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from maglatchlib.ngspice import CORNERS as ALL_CORNERS
from maglatchlib.ngspice import SPECIFICATION_CORNERS, SpiceError, read_figures, revision, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "energy_split.sp"
CAPACITANCE_DECK = ROOT / "benches" / "energy_node_capacitance.sp"
DEVICES_FILE = "energy_split_devices.inc"

CORNERS = {name: ALL_CORNERS[name] for name in SPECIFICATION_CORNERS}
VDD = 1.2
DECISIONS = 16

# Hold the split's own figures to the bench's within this fraction
MATCH = 0.005

# Name the bench's figures and the split's own
BENCH_FIGURES = ("energy_vdd_fj", "energy_pre_fj", "energy_clk_fj", "energy_fj")
SPLIT_FIGURES = ("split_vdd_fj", "split_pre_fj", "split_clk_fj", "split_fj")
PART_FIGURES = ("buffers_fj", "pair_fj", "crowbar_fj", "winner_low_v", "loser_low_v", "a_wins_count")
CAPACITANCE_FIGURES = ("c_a_ff", "c_b_ff")

# Name the kit's devices and the bench's instance of the latch
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
INSTANCE = "xdut"
SIDES = {"A": "B", "B": "A"}
RAILS = {"A": "PREA", "B": "PREB"}
FIRST_STAGE = {"A": "NA", "B": "NB"}
SECOND_STAGE = {"NA": "QA", "NB": "QB"}


class SplitError(Exception):
    """A netlist, run or figure that the split cannot use; the message says why."""


@dataclass(frozen=True)
class Device:
    """One MOS device of the latch, its nets in upper case."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def vectors(self):
        """The saved vectors of its channel current and orientation."""
        path = f"@n.{INSTANCE}.{self.name.lower()}.nsg13_lv_{self.kind}"
        return f"{path}[ids]", f"{path}[sdint]"

    def current_from(self, net):
        """The ngspice expression of the channel current that flows in from net.

        The kit's PSP model reports ids above zero whichever way the device is drawn. Its sdint is
        +1 where the current enters at the netlist's source of a PMOS or drain of an NMOS, and -1
        where it enters at the other terminal.
        """
        ids, sdint = self.vectors
        entry = self.source if self.kind == "pmos" else self.drain
        other = self.drain if self.kind == "pmos" else self.source
        if net not in (entry, other) or entry == other:
            raise SplitError(f"{self.name}: no channel from {net}")
        sign = "" if net == entry else "-"
        return f"{sign}{ids} * {sdint}"


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    devices: list
    capacitors: list


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number such as 6.27829e-15, 57f or 1.1u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise SplitError(f"garbled number {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """The netlist's lines with their continuations joined, each with its first and last line index."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            words, first, _ = joined[-1]
            joined[-1] = (words + " " + line[1:], first, index)
        else:
            joined.append((line, index, index))
    return joined


def subcircuit_lines(text, cell):
    """The words of each element line of one subcircuit, with its first and last line index."""
    body = None
    for line, first, last in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            body = []
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append((words, first, last))
    if body is None:
        raise SplitError(f"no .subckt {cell} in the netlist")
    return body


def read_netlist(text, cell="latch"):
    """The devices and capacitors of one subcircuit. Sources and resistors pass, other elements fail."""
    body = [words for words, _, _ in subcircuit_lines(text, cell)]

    # Read each element
    netlist = Netlist([], [])
    for words in body:
        name = words[0]
        letter = name[0].upper()
        if letter == "X":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) != 5 or positional[4].lower() not in MODELS:
                raise SplitError(f"{name}: unknown device {' '.join(words[1:])!r}")
            drain, gate, source, bulk = (net.upper() for net in positional[:4])
            netlist.devices.append(Device(name, MODELS[positional[4].lower()], drain, gate, source, bulk))
        elif letter == "C":
            if len(words) < 4:
                raise SplitError(f"{name}: garbled capacitor {' '.join(words)!r}")
            netlist.capacitors.append(Capacitor(name, words[1].upper(), words[2].upper(), spice_number(words[3])))
        elif letter not in "RVI" and not name.startswith("."):
            raise SplitError(f"{name}: unknown element {' '.join(words)!r}")
    if not netlist.devices:
        raise SplitError(f"no devices in .subckt {cell}")
    return netlist


def classify(devices):
    """Each device's class and the node or side it serves, as {name: (class, where)}.

    Classes are pair_pmos and pair_nmos (where: the node they drive), precharge (the node),
    foot, buffer_first and buffer_second (the output net), and dummy. A device that fits no
    class, or a class that is missing, fails.
    """
    # Find each device's class
    classes = {}
    for device in devices:
        channel = {device.drain, device.source}
        if device.drain == device.gate == device.source:
            classes[device.name] = ("dummy", device.drain)
            continue
        found = None
        for node, other in SIDES.items():
            if device.kind == "pmos" and channel == {"VDD", node} and device.gate == other:
                found = ("pair_pmos", node)
            elif device.kind == "nmos" and channel == {"F", node} and device.gate == other:
                found = ("pair_nmos", node)
            elif device.kind == "pmos" and device.gate == "CLK" and channel == {node, RAILS[node]}:
                found = ("precharge", node)
            elif device.gate == node and channel == {FIRST_STAGE[node], "VDD" if device.kind == "pmos" else "VSS"}:
                found = ("buffer_first", FIRST_STAGE[node])
        for stage, output in SECOND_STAGE.items():
            if device.gate == stage and channel == {output, "VDD" if device.kind == "pmos" else "VSS"}:
                found = ("buffer_second", output)
        if device.kind == "nmos" and device.gate == "CLK" and channel == {"F", "VSS"}:
            found = ("foot", "F")
        if found is None:
            raise SplitError(f"{device.name}: unknown device, {device.kind.upper()} with d {device.drain}, "
                             f"g {device.gate}, s {device.source}, in no class of the latch")
        classes[device.name] = found

    # Check that every class is there
    kinds = {device.name: device.kind for device in devices}
    present = {(kinds[name], *found) for name, found in classes.items()}
    needed = ([("pmos", "pair_pmos", node) for node in SIDES] + [("nmos", "pair_nmos", node) for node in SIDES]
              + [("pmos", "precharge", node) for node in SIDES] + [("nmos", "foot", "F")]
              + [(kind, "buffer_first", net) for net in FIRST_STAGE.values() for kind in ("pmos", "nmos")]
              + [(kind, "buffer_second", net) for net in SECOND_STAGE.values() for kind in ("pmos", "nmos")])
    missing = [f"{klass} {kind} of {where}" for kind, klass, where in needed if (kind, klass, where) not in present]
    if missing:
        raise SplitError(f"the netlist has no {', '.join(missing)}")
    return classes


def currents(devices, classes):
    """The expressions of the summed currents that the split bench reads."""
    by_name = {device.name: device for device in devices}

    # Add the terms of a class
    def total(terms):
        return " + ".join(f"({term})" for term in terms)

    def members(klass, where=None, kind=None):
        return [by_name[name] for name, found in classes.items()
                if found[0] == klass and (where is None or found[1] == where) and (kind is None or by_name[name].kind == kind)]

    # Take each current from where it enters the class
    buffers = [device for klass in ("buffer_first", "buffer_second") for device in members(klass, kind="pmos")]
    return {
        "i_buffers": total(device.current_from("VDD") for device in buffers),
        "i_pair": total(device.current_from("VDD") for device in members("pair_pmos")),
        "i_pmos_a": total(device.current_from("VDD") for device in members("pair_pmos", "A")),
        "i_pmos_b": total(device.current_from("VDD") for device in members("pair_pmos", "B")),
        "i_nmos_a": total(device.current_from("A") for device in members("pair_nmos", "A")),
        "i_nmos_b": total(device.current_from("B") for device in members("pair_nmos", "B")),
        "i_prea": total(device.current_from("PREA") for device in members("precharge", "A")),
        "i_preb": total(device.current_from("PREB") for device in members("precharge", "B")),
    }


def devices_file(devices, classes):
    """The include file of the split bench: .save lines and the summed currents."""
    saved = [device for device in devices if classes[device.name][0] in ("pair_pmos", "pair_nmos", "precharge")
             or (classes[device.name][0].startswith("buffer") and device.kind == "pmos")]
    lines = ["* Device currents of the latch by class", ".save all"]
    lines += [f".save {' '.join(device.vectors)}" for device in saved]
    lines += ["", ".control"]
    lines += [f"let {name} = {expression}" for name, expression in currents(devices, classes).items()]
    lines += [".endc", ""]
    return "\n".join(lines)


def node_wiring(capacitors, node):
    """The wiring capacitance on a node in F, each capacitor to any other net counted once."""
    return sum(capacitor.value for capacitor in capacitors
               if node in (capacitor.first, capacitor.second) and capacitor.first != capacitor.second)


def devices_only(text):
    """The netlist without its capacitors, for the device part of the node capacitance."""

    # Drop capacitor lines and their continuations
    kept = []
    dropping = False
    for line in text.splitlines():
        if line.startswith("+") and dropping:
            continue
        dropping = line[:1] in ("C", "c")
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


@dataclass
class Split:
    """The figures of one corner in fJ, its node levels in V and its node capacitances in F.

    device holds the nodes' device capacitance with F moving with the node, which the hand
    calculation takes, and device_held the same with F held at VSS, coupling to F included.
    """

    corner: str
    bench: dict
    split: dict
    parts: dict
    wiring: dict
    device: dict
    device_held: dict

    @property
    def rest(self):
        return self.split["split_vdd_fj"] - self.parts["buffers_fj"] - self.parts["pair_fj"]

    @property
    def node_simulated(self):
        """The node part of the run: the precharge rails and the pair's VDD energy less its crowbar."""
        return self.split["split_pre_fj"] + self.parts["pair_fj"] - self.parts["crowbar_fj"]

    @property
    def node_hand(self):
        return hand_node_energy(self.wiring["A"] + self.device["A"], self.wiring["B"] + self.device["B"],
                                self.parts["winner_low_v"], self.parts["loser_low_v"], self.parts["a_wins_count"])


def hand_node_energy(node_a, node_b, winner_low, loser_low, a_wins, decisions=DECISIONS, vdd=VDD):
    """The energy in fJ per decision that charges A and B, from capacitances in F.

    The loser climbs from its lowest level through its precharge rail and the winner from the
    dip through the PMOS pair, both to VDD, each charge drawn at VDD.
    """
    # Check the count and the capacitances
    if not (0 <= a_wins <= decisions) or a_wins != int(a_wins):
        raise SplitError(f"A won {a_wins} of {decisions} decisions, which is no count")
    if not (node_a > 0 and node_b > 0):
        raise SplitError(f"node capacitances must be above zero, not {node_a!r} and {node_b!r}")

    # Weigh each node by its decisions as winner and as loser
    share_a = a_wins / decisions
    winner = share_a * node_a + (1 - share_a) * node_b
    loser = share_a * node_b + (1 - share_a) * node_a
    return vdd * (loser * (vdd - loser_low) + winner * (vdd - winner_low)) * 1e15


def check_match(bench, split, limit=MATCH):
    """Fail where one of the split's own figures misses the bench's by more than limit."""
    misses = []
    for bench_name, split_name in zip(BENCH_FIGURES, SPLIT_FIGURES):
        reference = bench[bench_name]
        if reference == 0 or abs(split[split_name] / reference - 1) > limit:
            misses.append(f"{split_name} = {split[split_name]:.4f} against {bench_name} = {reference:.4f}")
    if misses:
        raise SplitError(f"the split misses the energy bench by more than {limit:.1%}: {'; '.join(misses)}")


def check_parts(parts):
    """Fail on parts that no run can give: a negative part, or a crowbar above the pair."""
    for name in ("buffers_fj", "pair_fj", "crowbar_fj"):
        if parts[name] < 0:
            raise SplitError(f"{name} = {parts[name]:.4f} is below zero")
    if parts["crowbar_fj"] > parts["pair_fj"]:
        raise SplitError(f"crowbar_fj = {parts['crowbar_fj']:.4f} is above pair_fj = {parts['pair_fj']:.4f}")


def read_split(text):
    """The bench's figures, the split's own and its parts, from one run's output."""
    figures = read_figures(text, (*BENCH_FIGURES, *SPLIT_FIGURES, *PART_FIGURES))
    bench = {name: figures[name] for name in BENCH_FIGURES}
    split = {name: figures[name] for name in SPLIT_FIGURES}
    parts = {name: figures[name] for name in PART_FIGURES}
    check_match(bench, split)
    check_parts(parts)
    return bench, split, parts


def run_split(netlist, folder, process="tt", temp=27):
    """The bench's figures, the split's own and its parts: one transient run in folder."""
    netlist = Path(netlist).resolve()
    parsed = read_netlist(netlist.read_text())
    classes = classify(parsed.devices)

    # Write the device file beside the run
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DEVICES_FILE).write_text(devices_file(parsed.devices, classes))
    return read_split(run_deck(folder, DECK, netlist=netlist, process=process, temp=temp, vdd=VDD))


def device_capacitance(netlist, folder, process="tt", temp=27, f_held=False):
    """The device capacitance of A and B in F, from the netlist less its capacitors: one AC run in folder.

    F moves with the swept node, or with f_held stays at VSS, so that the coupling to F counts.
    """
    # Strip the wiring
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    devices = folder / "latch_devices.spice"
    devices.write_text(devices_only(Path(netlist).read_text()))
    figures = read_figures(run_deck(folder, CAPACITANCE_DECK, netlist=devices, params={"f_held": int(f_held)},
                                    process=process, temp=temp, vdd=VDD), CAPACITANCE_FIGURES)

    # Check the capacitances
    for name in CAPACITANCE_FIGURES:
        if figures[name] <= 0:
            raise SplitError(f"{name} = {figures[name]} is not above zero")
    return {"A": figures["c_a_ff"] * 1e-15, "B": figures["c_b_ff"] * 1e-15}


def run_corner(name, netlist, folder):
    """The split and the node capacitances of one corner, in folder/name."""
    if name not in CORNERS:
        raise SplitError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    process, temp = CORNERS[name]
    bench, split, parts = run_split(netlist, Path(folder) / name / "split", process, temp)
    device = device_capacitance(netlist, Path(folder) / name / "capacitance", process, temp)
    device_held = device_capacitance(netlist, Path(folder) / name / "capacitance_held", process, temp, f_held=True)
    capacitors = read_netlist(Path(netlist).read_text()).capacitors
    wiring = {node: node_wiring(capacitors, node) for node in SIDES}
    return Split(name, bench, split, parts, wiring, device, device_held)


def report(result):
    """The lines that the command prints for one corner."""
    bench, parts = result.bench, result.parts
    return [
        f"energy split: {result.corner}: total {bench['energy_fj']:.2f} fJ, VDD {bench['energy_vdd_fj']:.2f} fJ, "
        f"PREA+PREB {bench['energy_pre_fj']:.2f} fJ, CLK {bench['energy_clk_fj']:.2f} fJ, "
        f"the split's own within {MATCH:.1%}",
        f"energy split: {result.corner}: VDD: buffers {parts['buffers_fj']:.2f} fJ, pair {parts['pair_fj']:.2f} fJ "
        f"of which crowbar {parts['crowbar_fj']:.2f} fJ, rest {result.rest:.2f} fJ",
        f"energy split: {result.corner}: C_A {(result.wiring['A'] + result.device['A']) * 1e15:.2f} fF, "
        f"C_B {(result.wiring['B'] + result.device['B']) * 1e15:.2f} fF, winner low {parts['winner_low_v']:.3f} V, "
        f"loser low {parts['loser_low_v']:.3f} V, A won {parts['a_wins_count']:.0f} of {DECISIONS}",
        f"energy split: {result.corner}: with F held C_A {(result.wiring['A'] + result.device_held['A']) * 1e15:.2f} fF, "
        f"C_B {(result.wiring['B'] + result.device_held['B']) * 1e15:.2f} fF",
        f"energy split: {result.corner}: node part {result.node_simulated:.2f} fJ simulated, "
        f"{result.node_hand:.2f} fJ hand calculation, hand / simulated {result.node_hand / result.node_simulated:.3f}",
    ]


def table(results, command, revision):
    """The split and the hand comparison as reStructuredText tables."""
    lines = [f".. Generated by {command} at commit {revision}; do not edit.", ""]

    # Write the rows of a list table
    def rows(cells):
        out = []
        for label, values in cells:
            out.append(f"   * - {label}")
            out += [f"     - {value}" for value in values]
        return out

    # Tabulate the split
    header = ("Part", [result.corner for result in results])
    lines += [".. list-table:: Energy per decision in fJ",
              "   :header-rows: 1", ""]
    lines += rows([header] + [
        ("total", [f"{result.bench['energy_fj']:.2f}" for result in results]),
        ("PREA and PREB", [f"{result.bench['energy_pre_fj']:.2f}" for result in results]),
        ("CLK", [f"{result.bench['energy_clk_fj']:.2f}" for result in results]),
        ("VDD", [f"{result.bench['energy_vdd_fj']:.2f}" for result in results]),
        ("VDD, output buffers", [f"{result.parts['buffers_fj']:.2f}" for result in results]),
        ("VDD, PMOS pair", [f"{result.parts['pair_fj']:.2f}" for result in results]),
        ("VDD, crowbar within the PMOS pair", [f"{result.parts['crowbar_fj']:.2f}" for result in results]),
        ("VDD, rest", [f"{result.rest:.2f}" for result in results]),
    ])

    # Tabulate the hand comparison
    header = ("Figure", [result.corner for result in results])
    lines += ["", ".. list-table:: Node part, hand calculation against the run",
              "   :header-rows: 1", ""]
    lines += rows([header] + [
        ("C_A with F moving, wiring and devices (fF)",
         [f"{result.wiring['A'] * 1e15:.2f} + {result.device['A'] * 1e15:.2f}" for result in results]),
        ("C_B with F moving, wiring and devices (fF)",
         [f"{result.wiring['B'] * 1e15:.2f} + {result.device['B'] * 1e15:.2f}" for result in results]),
        ("C_A with F held, wiring and devices (fF)",
         [f"{result.wiring['A'] * 1e15:.2f} + {result.device_held['A'] * 1e15:.2f}" for result in results]),
        ("C_B with F held, wiring and devices (fF)",
         [f"{result.wiring['B'] * 1e15:.2f} + {result.device_held['B'] * 1e15:.2f}" for result in results]),
        ("winner's lowest level (V)", [f"{result.parts['winner_low_v']:.3f}" for result in results]),
        ("loser's lowest level (V)", [f"{result.parts['loser_low_v']:.3f}" for result in results]),
        ("node part, hand calculation (fJ)", [f"{result.node_hand:.2f}" for result in results]),
        ("node part, run (fJ)", [f"{result.node_simulated:.2f}" for result in results]),
        ("hand / run", [f"{result.node_hand / result.node_simulated:.3f}" for result in results]),
    ])
    return "\n".join(lines) + "\n"


def main(argv=None):
    # Read the arguments
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.energy_split",
                                     description="Split the latch's energy per decision by part, "
                                                 "and hold the node part against a hand calculation.")
    parser.add_argument("netlist", type=Path, help="latch netlist, extracted or schematic")
    parser.add_argument("--corners", nargs="+", default=["tt"], choices=list(CORNERS))
    parser.add_argument("--folder", type=Path, default=Path("build/energy_split"))
    parser.add_argument("--workers", type=int, default=1, help="corners run at once, each on one thread")
    parser.add_argument("--table", type=Path, help="write the tables to this file")
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        print(f"energy split: error: no netlist {arguments.netlist}", file=sys.stderr)
        return 1
    if arguments.workers < 1:
        print(f"energy split: error: --workers must be at least 1, not {arguments.workers}", file=sys.stderr)
        return 1

    # Run the corners
    try:
        command = "python -m maglatchlib.energy_split " + " ".join(argv if argv is not None else sys.argv[1:])
        commit = revision()
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            futures = {name: pool.submit(run_corner, name, arguments.netlist, arguments.folder) for name in arguments.corners}
            print(f"energy split: running {', '.join(arguments.corners)} on {arguments.workers} worker(s)", flush=True)
            results = []
            for name in arguments.corners:
                results.append(futures[name].result())
                print("\n".join(report(results[-1])), flush=True)
    except (SplitError, SpiceError, OSError) as error:
        print(f"energy split: error: {error}", file=sys.stderr)
        return 1

    # Print and write the tables
    text = table(results, command, commit)
    print(text)
    if arguments.table:
        arguments.table.write_text(text)
        print(f"energy split: tables in {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
