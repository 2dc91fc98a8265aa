"""Mirror ratio hand check

Works out each output's ratio error of an extracted mirror array from its source
wiring alone: the unit currents flow through the extracted source resistors to
the S pin, and a unit whose source stands higher by dV carries (gm + gmb) dV less
current, since the rise lowers its gate-source voltage and raises its threshold.

    python -m maglatchlib.mirror_check EXTRACTED_NETLIST --width 1u --length 0.5u --current 20e-6 [--folder F]
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from maglatchlib.ngspice import SpiceError, read_figures, run_deck

UNIT_DECK = Path(__file__).resolve().parents[1] / "benches" / "mirror_unit_op.sp"

DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\b", re.I)
RESISTOR = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


class CheckError(Exception):
    """A netlist the check cannot read; the message says why."""


def net(node):
    """The net of an extracted node: Magic names a piece of net S as S__label..."""
    return node.split("__")[0]


def read_network(text):
    """The resistors (a, b, ohms) and the devices (drain, gate, source) of an extracted netlist."""
    resistors, devices = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line[:1].upper() == "R":
            match = RESISTOR.match(line.strip())
            try:
                resistors.append((match[1], match[2], float(match[3])))
            except (TypeError, ValueError):
                raise CheckError(f"line {number} is not a resistor that the check can read: {line.strip()!r}") from None
        elif line[:1].upper() == "X":
            match = DEVICE.match(line.strip())
            if match:
                devices.append((match[1], match[2], match[3]))
    if not devices:
        raise CheckError("the netlist holds no MOS device")
    return resistors, devices


def units(devices, source_net="S"):
    """Each real unit's output net and source node; dummies, with every terminal on the source net, are left out."""
    found = []
    for first, gate, second in devices:
        nets = {net(first), net(gate), net(second)}
        if nets == {source_net}:
            continue

        # Take whichever channel end lies on the source net
        if net(second) == source_net:
            found.append((net(first), second))
        elif net(first) == source_net:
            found.append((net(second), first))
        else:
            raise CheckError(f"a device has neither channel end on {source_net}: {first} {gate} {second}")
    return found


def source_voltages(resistors, sources, current, pin="S"):
    """The voltage of each source node with every unit's current flowing to the grounded pin."""
    nodes = sorted({node for a, b, _ in resistors for node in (a, b) if net(node) == net(pin)} | set(sources))
    if pin not in nodes:
        raise CheckError(f"no resistor reaches the pin {pin}")
    index = {node: position for position, node in enumerate(node for node in nodes if node != pin)}

    # Solve the nodal equations with the pin at 0 V
    conductance = np.zeros((len(index), len(index)))
    injected = np.zeros(len(index))
    for a, b, ohms in resistors:
        if net(a) != net(pin) or net(b) != net(pin):
            continue
        if ohms <= 0.0:
            raise CheckError(f"a resistor of {ohms} Ohm between {a} and {b}")
        for node, other in ((a, b), (b, a)):
            if node in index:
                conductance[index[node], index[node]] += 1.0 / ohms
                if other in index:
                    conductance[index[node], index[other]] -= 1.0 / ohms
    for node in sources:
        if node in index:
            injected[index[node]] += current
    try:
        solution = np.linalg.solve(conductance, injected)
    except np.linalg.LinAlgError:
        raise CheckError("the source network does not reach every unit from the pin") from None
    return {node: (solution[index[node]] if node in index else 0.0) for node in sources}


def hand_errors(text, current, gm, reference="D0"):
    """Each output's ratio error in per cent, from the source wiring alone."""
    resistors, devices = read_network(text)
    found = units(devices)
    voltages = source_voltages(resistors, [source for _, source in found], current)
    by_output = {}
    for output, source in found:
        by_output.setdefault(output, []).append(voltages[source])
    if reference not in by_output:
        raise CheckError(f"no unit drains into the reference {reference}")

    # Refer each output's mean source rise to the reference's
    # Each unit carries the same current at the same gate voltage, so a source higher by dV costs gm dV,
    # where gm here is the unit's gm + gmb.
    base = np.mean(by_output[reference])
    return {output: -100.0 * gm / current * (np.mean(rises) - base)
            for output, rises in sorted(by_output.items()) if output != reference}


def unit_transconductance(folder, width, length, current):
    """gm + gmb of one NMOS unit, diode-connected at the unit current, at tt."""
    text = run_deck(folder, UNIT_DECK, params={"unit_width": width, "unit_length": length, "unit_current": current})
    figures = read_figures(text, ("unit_gm", "unit_gmb"))
    return figures["unit_gm"] + figures["unit_gmb"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m maglatchlib.mirror_check", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--width", required=True, help="unit width, such as 1u")
    parser.add_argument("--length", required=True, help="unit length, such as 0.5u")
    parser.add_argument("--current", type=float, required=True, help="unit current in A")
    parser.add_argument("--folder", default="build/mirror_check")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        gm = unit_transconductance(arguments.folder, arguments.width, arguments.length, arguments.current)
        print(f"mirror check: gm + gmb of one unit {gm * 1e6:.2f} uS at {arguments.current * 1e6:g} uA")
        errors = hand_errors(text, arguments.current, gm)
    except (OSError, CheckError, SpiceError) as error:
        print(f"mirror check: error: {error}", file=sys.stderr)
        return 1
    for output, value in errors.items():
        print(f"mirror check: {output} {value:+.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
