"""Schematic netlist tests"""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RCFILE = "xschem/xschemrc"
XSCHEM_TCL = "set top_is_subckt 1; set undo_type memory"

# A hung xschem fails the test instead of stopping the run
XSCHEM_TIMEOUT = 120

LATCH_PORTS = ["VDD", "VSS", "CLK", "PREA", "PREB", "A", "B", "QA", "QB"]
PULSE_GEN_PORTS = ["VDD", "VSS", "CK", "EN", "CLK", "STB"]

# Latch devices as in the design's table, pins in the order D G S B
LATCH_TABLE = [
    ("MN1", "sg13_lv_nmos", "A B F VSS", "9.2u", "0.18u", 4),
    ("MN2", "sg13_lv_nmos", "B A F VSS", "9.2u", "0.18u", 4),
    ("MP1", "sg13_lv_pmos", "A B VDD VDD", "5.2u", "0.13u", 4),
    ("MP2", "sg13_lv_pmos", "B A VDD VDD", "5.2u", "0.13u", 4),
    ("MF", "sg13_lv_nmos", "F CLK VSS VSS", "1.4u", "0.13u", 2),
    ("MPA", "sg13_lv_pmos", "A CLK PREA VDD", "0.5u", "0.13u", 1),
    ("MPB", "sg13_lv_pmos", "B CLK PREB VDD", "0.5u", "0.13u", 1),
    ("MNA1", "sg13_lv_nmos", "NA A VSS VSS", "0.3u", "0.13u", 1),
    ("MPA1", "sg13_lv_pmos", "NA A VDD VDD", "0.3u", "0.13u", 1),
    ("MNA2", "sg13_lv_nmos", "QA NA VSS VSS", "0.3u", "0.13u", 1),
    ("MPA2", "sg13_lv_pmos", "QA NA VDD VDD", "0.3u", "0.13u", 1),
    ("MNB1", "sg13_lv_nmos", "NB B VSS VSS", "0.3u", "0.13u", 1),
    ("MPB1", "sg13_lv_pmos", "NB B VDD VDD", "0.3u", "0.13u", 1),
    ("MNB2", "sg13_lv_nmos", "QB NB VSS VSS", "0.3u", "0.13u", 1),
    ("MPB2", "sg13_lv_pmos", "QB NB VDD VDD", "0.3u", "0.13u", 1),
]

# Pulse generator devices as the layout is drawn, MOS pins D G S B, rppd pins P M body, cap_cmim pins top bottom
PULSE_GEN_TABLE = [
    ("Mck1p", "sg13_lv_pmos", "ckn CK VDD VDD", "0.6u", "0.13u", 1),
    ("Mck1n", "sg13_lv_nmos", "ckn CK VSS VSS", "0.3u", "0.13u", 1),
    ("Mck2p", "sg13_lv_pmos", "ckb ckn VDD VDD", "1u", "0.13u", 1),
    ("Mck2n", "sg13_lv_nmos", "ckb ckn VSS VSS", "0.5u", "0.13u", 1),
    ("Mi1", "sg13_lv_pmos", "e1 EN VDD VDD", "0.3u", "0.13u", 1),
    ("Mi2", "sg13_lv_pmos", "enn ckb e1 VDD", "0.3u", "0.13u", 1),
    ("Mi3", "sg13_lv_nmos", "enn ckn e2 VSS", "0.3u", "0.13u", 1),
    ("Mi4", "sg13_lv_nmos", "e2 EN VSS VSS", "0.3u", "0.13u", 1),
    ("Menp", "sg13_lv_pmos", "enr enn VDD VDD", "0.6u", "0.13u", 1),
    ("Menn", "sg13_lv_nmos", "enr enn VSS VSS", "0.3u", "0.13u", 1),
    ("Mf1", "sg13_lv_pmos", "f1 enr VDD VDD", "0.3u", "0.13u", 1),
    ("Mf2", "sg13_lv_pmos", "enn ckn f1 VDD", "0.3u", "0.13u", 1),
    ("Mf3", "sg13_lv_nmos", "enn ckb f2 VSS", "0.3u", "0.13u", 1),
    ("Mf4", "sg13_lv_nmos", "f2 enr VSS VSS", "0.3u", "0.13u", 1),
    ("Rd", "rppd", "ckb rd VSS", "0.5e-6", "52e-6", None),
    ("Cd", "cap_cmim", "rd VSS", "10e-6", "10e-6", None),
    ("Rs", "rppd", "ckb rs VSS", "0.5e-6", "30e-6", None),
    ("Cs", "cap_cmim", "rs VSS", "10e-6", "10e-6", None),
    ("Mddp", "sg13_lv_pmos", "ddn rd VDD VDD", "0.6u", "0.13u", 1),
    ("Mddn", "sg13_lv_nmos", "ddn rd VSS VSS", "0.3u", "0.13u", 1),
    ("Mdsp", "sg13_lv_pmos", "dsn rs VDD VDD", "0.6u", "0.13u", 1),
    ("Mdsn", "sg13_lv_nmos", "dsn rs VSS VSS", "0.3u", "0.13u", 1),
    ("Mds2p", "sg13_lv_pmos", "ds dsn VDD VDD", "0.6u", "0.13u", 1),
    ("Mds2n", "sg13_lv_nmos", "ds dsn VSS VSS", "0.3u", "0.13u", 1),
    ("Ma1", "sg13_lv_pmos", "pn ckb VDD VDD", "0.3u", "0.13u", 1),
    ("Ma2", "sg13_lv_pmos", "pn ddn VDD VDD", "0.3u", "0.13u", 1),
    ("Ma3", "sg13_lv_pmos", "pn enr VDD VDD", "0.3u", "0.13u", 1),
    ("Ma4", "sg13_lv_nmos", "pn ckb a1 VSS", "0.6u", "0.13u", 1),
    ("Ma5", "sg13_lv_nmos", "a1 ddn a2 VSS", "0.6u", "0.13u", 1),
    ("Ma6", "sg13_lv_nmos", "a2 enr VSS VSS", "0.6u", "0.13u", 1),
    ("Mp1p", "sg13_lv_pmos", "p pn VDD VDD", "1u", "0.13u", 1),
    ("Mp1n", "sg13_lv_nmos", "p pn VSS VSS", "0.5u", "0.13u", 1),
    ("Mp2p", "sg13_lv_pmos", "pd p VDD VDD", "2.4u", "0.13u", 2),
    ("Mp2n", "sg13_lv_nmos", "pd p VSS VSS", "1u", "0.13u", 2),
    ("Mp3p", "sg13_lv_pmos", "CLK pd VDD VDD", "7u", "0.13u", 4),
    ("Mp3n", "sg13_lv_nmos", "CLK pd VSS VSS", "3.6u", "0.13u", 4),
    ("Mb1", "sg13_lv_pmos", "sn p VDD VDD", "0.3u", "0.13u", 1),
    ("Mb2", "sg13_lv_pmos", "sn ds VDD VDD", "0.3u", "0.13u", 1),
    ("Mb3", "sg13_lv_nmos", "sn p b1 VSS", "0.6u", "0.13u", 1),
    ("Mb4", "sg13_lv_nmos", "b1 ds VSS VSS", "0.6u", "0.13u", 1),
    ("Ms1p", "sg13_lv_pmos", "STB sn VDD VDD", "1.2u", "0.13u", 1),
    ("Ms1n", "sg13_lv_nmos", "STB sn VSS VSS", "0.6u", "0.13u", 1),
]

# Primitives on the library sheet with their ports, parameters and devices
SIZES = {"w": "{w}", "l": "{l}", "ng": "{ng}"}
PRIMITIVES = {
    "cross_pair_nmos": ("D1 D2 S B", ["w", "l", "ng"], [
        ("M1", "sg13_lv_nmos", "D1 D2 S B"),
        ("M2", "sg13_lv_nmos", "D2 D1 S B"),
    ]),
    "cross_pair_pmos": ("D1 D2 S B", ["w", "l", "ng"], [
        ("M1", "sg13_lv_pmos", "D1 D2 S B"),
        ("M2", "sg13_lv_pmos", "D2 D1 S B"),
    ]),
    "precharge_switch": ("D G S B", ["w", "l", "ng"], [
        ("M1", "sg13_lv_pmos", "D G S B"),
    ]),
    "guard_ring": ("TAP", [], []),
    "centroid_pair_nmos": ("GA DA SA GB DB SB B", ["w", "l", "ng"], [
        ("M1", "sg13_lv_nmos", "DA GA SA B"),
        ("M2", "sg13_lv_nmos", "DB GB SB B"),
    ]),
    "centroid_pair_pmos": ("GA DA SA GB DB SB B", ["w", "l", "ng"], [
        ("M1", "sg13_lv_pmos", "DA GA SA B"),
        ("M2", "sg13_lv_pmos", "DB GB SB B"),
    ]),
}

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
MOS_LINE = re.compile(
    r"^X(?P<name>\S+) (?P<pins>\S+ \S+ \S+ \S+) (?P<model>sg13_lv_nmos|sg13_lv_pmos)"
    r" w=(?P<w>\S+) l=(?P<l>\S+) ng=(?P<ng>\S+) m=(?P<m>\S+)$"
)
RESISTOR_LINE = re.compile(
    r"^X(?P<name>\S+) (?P<pins>\S+ \S+ \S+) (?P<model>rppd) w=(?P<w>\S+) l=(?P<l>\S+) m=(?P<m>\S+) b=(?P<b>\S+)$"
)
CAPACITOR_LINE = re.compile(r"^X(?P<name>\S+) (?P<pins>\S+ \S+) (?P<model>cap_cmim) w=(?P<w>\S+) l=(?P<l>\S+) m=(?P<m>\S+)$")
INSTANCE_LINE = re.compile(r"^x(?P<name>\S+)(?P<nodes>(?: [^\s=]+)+?)(?P<params>(?: [^\s=]+=\S+)*)$", re.IGNORECASE)


@dataclass(frozen=True)
class Device:
    model: str
    pins: tuple
    w: str
    l: str
    ng: str = None
    m: str = "1"
    b: str = None


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict
    devices: dict
    instances: dict


def spice_number(text):
    """The value of a SPICE number such as 8.32u, or None for anything else."""
    if text is None:
        return None
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_netlist(text):
    """Subcircuits of an xschem netlist by name; a line that is not understood raises ValueError."""
    subckts = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        where = f"line {number}: {line!r}"
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{where}: .subckt inside {current.name}")
            if len(words) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            ports, params = [], {}
            for word in words[2:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key] = value
                elif params:
                    raise ValueError(f"{where}: port {word} after a parameter")
                else:
                    ports.append(word)
            current = Subckt(words[1], ports, params, {}, {})
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{where}: .ends outside a subcircuit")
            if current.name in subckts:
                raise ValueError(f"{where}: subcircuit {current.name} defined twice")
            subckts[current.name] = current
            current = None
        elif keyword == ".end":
            if current is not None:
                raise ValueError(f"{where}: .end inside {current.name}")
        elif current is None:
            raise ValueError(f"{where}: outside any subcircuit")
        elif (match := MOS_LINE.match(line)):
            device = Device(match["model"], tuple(match["pins"].split()), match["w"], match["l"], match["ng"], match["m"])
            if match["name"] in current.devices:
                raise ValueError(f"{where}: device {match['name']} twice")
            current.devices[match["name"]] = device
        elif (match := RESISTOR_LINE.match(line) or CAPACITOR_LINE.match(line)):
            sizes = match.groupdict()
            device = Device(match["model"], tuple(match["pins"].split()), match["w"], match["l"], m=match["m"], b=sizes.get("b"))
            if match["name"] in current.devices:
                raise ValueError(f"{where}: device {match['name']} twice")
            current.devices[match["name"]] = device
        elif (match := INSTANCE_LINE.match(line)) and not any(model in line for model in KIT_MODELS):
            nodes = match["nodes"].split()
            params = dict(word.split("=", 1) for word in match["params"].split())
            current.instances[match["name"]] = (nodes[-1], nodes[:-1], params)
        else:
            raise ValueError(f"{where}: not a device line this test understands")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")

    # Refuse instances of undefined cells
    # A device line that lost its model reads as an instance of its last node.
    for subckt in subckts.values():
        for name, (cell, _, _) in subckt.instances.items():
            if cell not in subckts:
                raise ValueError(f"{subckt.name}: instance x{name} of {cell}, which the netlist does not define")
    return subckts


def latch_expected():
    return {name: Device(model, tuple(pins.split()), w, l, str(ng)) for name, model, pins, w, l, ng in LATCH_TABLE}


def pulse_gen_expected():
    devices = {}
    for name, model, pins, w, l, ng in PULSE_GEN_TABLE:
        if model == "rppd":
            devices[name] = Device(model, tuple(pins.split()), w, l, b="0")
        else:
            devices[name] = Device(model, tuple(pins.split()), w, l, None if ng is None else str(ng))
    return devices


def compare_devices(found, expected):
    """Differences between two device lists by name, one line each; empty when they agree."""
    problems = []
    for name in sorted(set(expected) - set(found)):
        problems.append(f"{name}: missing")
    for name in sorted(set(found) - set(expected)):
        problems.append(f"{name}: not in the table")
    for name in sorted(set(found) & set(expected)):
        have, want = found[name], expected[name]
        if have.model != want.model:
            problems.append(f"{name}: model {have.model}, table {want.model}")
        if have.pins != want.pins:
            problems.append(f"{name}: pins {' '.join(have.pins)}, table {' '.join(want.pins)}")
        for size in ("w", "l", "ng", "m", "b"):
            have_text, want_text = getattr(have, size), getattr(want, size)
            have_value, want_value = spice_number(have_text), spice_number(want_text)
            if want_value is None:
                if have_text != want_text:
                    problems.append(f"{name}: {size}={have_text}, table {size}={want_text}")
            elif have_value is None or not math.isclose(have_value, want_value, rel_tol=1e-9, abs_tol=0.0):
                problems.append(f"{name}: {size}={have_text}, table {size}={want_text}")
    return problems


def remove_component(schematic, name):
    """The schematic text without the instance called name; exactly one must go."""
    pattern = re.compile(r"^C \{[^}]*\} \S+ \S+ \S+ \S+ \{(?:[^{}\\]|\\.)*\}\n", re.MULTILINE)
    kept, removed = [], 0
    last = 0
    for match in pattern.finditer(schematic):
        if re.search(rf"(?:^|[\s{{]){re.escape('name=' + name)}(?:\s|\}})", match.group(0)):
            kept.append(schematic[last:match.start()])
            last = match.end()
            removed += 1
    kept.append(schematic[last:])
    assert removed == 1, f"{removed} instances named {name} in the schematic"
    return "".join(kept)


@pytest.fixture(scope="session")
def xschem_env(tmp_path_factory):
    """Environment for xschem, with HOME in a scratch folder that holds .xschem."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2", "libs.tech", "xschem", "xschemrc").is_file():
        pytest.fail(f"PDK_ROOT={pdk_root!r} holds no ihp-sg13g2 xschemrc")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    return dict(os.environ, HOME=str(home))


def netlist(env, root, schematic, outdir):
    """Run xschem in batch mode from root on one schematic; the netlist text."""
    outdir.mkdir(parents=True, exist_ok=True)
    command = ["xschem", "--rcfile", RCFILE, "-n", "-s", "-q", "-x", "--tcl", XSCHEM_TCL, "-o", str(outdir), schematic]
    print(f"netlist: {schematic} -> {outdir}")
    result = subprocess.run(command, cwd=root, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    spice = outdir / (Path(schematic).stem + ".spice")
    assert result.returncode == 0, f"xschem exited {result.returncode}\n{result.stdout}\n{result.stderr}"
    assert spice.is_file() and spice.stat().st_size > 0, f"xschem wrote no {spice.name}\n{result.stderr}"
    return spice.read_text()


@pytest.fixture(scope="module")
def latch(xschem_env, tmp_path_factory):
    text = netlist(xschem_env, ROOT, "xschem/latch.sch", tmp_path_factory.mktemp("latch"))
    return parse_netlist(text)["latch"]


@pytest.fixture(scope="module")
def pulse_gen(xschem_env, tmp_path_factory):
    text = netlist(xschem_env, ROOT, "xschem/pulse_gen.sch", tmp_path_factory.mktemp("pulse_gen"))
    return parse_netlist(text)["pulse_gen"]


@pytest.fixture(scope="module")
def library(xschem_env, tmp_path_factory):
    text = netlist(xschem_env, ROOT, "xschem/primitives.sch", tmp_path_factory.mktemp("primitives"))
    return parse_netlist(text)


def test_latch_ports_in_order(latch):
    print(f"latch: ports {' '.join(latch.ports)}")
    assert latch.ports == LATCH_PORTS
    assert latch.params == {}


def test_latch_devices_match_the_table(latch):
    print(f"latch: {len(latch.devices)} devices against {len(LATCH_TABLE)} in the table")
    assert latch.instances == {}
    assert compare_devices(latch.devices, latch_expected()) == []


def test_latch_copy_without_a_device_fails(xschem_env, tmp_path):
    print("latch: copy with MF removed")
    copy = tmp_path / "xschem"
    copy.mkdir()
    for source in (ROOT / "xschem").iterdir():
        if source.suffix in (".sch", ".sym") or source.name == "xschemrc":
            shutil.copy(source, copy / source.name)
    schematic = copy / "latch.sch"
    schematic.write_text(remove_component(schematic.read_text(), "MF"))
    subckt = parse_netlist(netlist(xschem_env, tmp_path, "xschem/latch.sch", tmp_path / "out"))["latch"]
    assert compare_devices(subckt.devices, latch_expected()) == ["MF: missing"]


def test_pulse_gen_ports_in_order(pulse_gen):
    print(f"pulse_gen: ports {' '.join(pulse_gen.ports)}")
    assert pulse_gen.ports == PULSE_GEN_PORTS
    assert pulse_gen.params == {}


def test_pulse_gen_devices_match_the_table(pulse_gen):
    print(f"pulse_gen: {len(pulse_gen.devices)} devices against {len(PULSE_GEN_TABLE)} in the table")
    assert pulse_gen.instances == {}
    assert compare_devices(pulse_gen.devices, pulse_gen_expected()) == []


def test_pulse_gen_copy_with_a_resistor_resized_fails(xschem_env, tmp_path):
    print("pulse_gen: copy with Rd at 26 um")
    copy = tmp_path / "xschem"
    copy.mkdir()
    for source in (ROOT / "xschem").iterdir():
        if source.suffix in (".sch", ".sym") or source.name == "xschemrc":
            shutil.copy(source, copy / source.name)
    schematic = copy / "pulse_gen.sch"
    text = schematic.read_text()
    assert text.count("l=52e-6") == 1
    schematic.write_text(text.replace("l=52e-6", "l=26e-6"))
    subckt = parse_netlist(netlist(xschem_env, tmp_path, "xschem/pulse_gen.sch", tmp_path / "out"))["pulse_gen"]
    assert compare_devices(subckt.devices, pulse_gen_expected()) == ["Rd: l=26e-6, table l=52e-6"]


def changed(name, **fields):
    devices = latch_expected()
    devices[name] = Device(**{**devices[name].__dict__, **fields})
    return devices


DIFFERENCES = [
    ("extra device", {**latch_expected(), "MX": Device("sg13_lv_nmos", ("A", "A", "A", "A"), "1u", "0.13u", "1")},
     ["MX: not in the table"]),
    ("model", changed("MF", model="sg13_lv_pmos"), ["MF: model sg13_lv_pmos, table sg13_lv_nmos"]),
    ("gate and drain swapped", changed("MN1", pins=("B", "A", "F", "VSS")),
     ["MN1: pins B A F VSS, table A B F VSS"]),
    ("w just over", changed("MN1", w="9.2000001u"), ["MN1: w=9.2000001u, table w=9.2u"]),
    ("w just under", changed("MN2", w="9.1999999u"), ["MN2: w=9.1999999u, table w=9.2u"]),
    ("l", changed("MP1", l="0.14u"), ["MP1: l=0.14u, table l=0.13u"]),
    ("ng", changed("MF", ng="3"), ["MF: ng=3, table ng=2"]),
    ("m", changed("MPA", m="2"), ["MPA: m=2, table m=1"]),
    ("size as a parameter", changed("MPB", w="{w}"), ["MPB: w={w}, table w=0.5u"]),
]


def changed_pulse_gen(name, **fields):
    devices = pulse_gen_expected()
    devices[name] = Device(**{**devices[name].__dict__, **fields})
    return devices


PULSE_GEN_DIFFERENCES = [
    ("resistor length just over", changed_pulse_gen("Rd", l="52.0001e-6"), ["Rd: l=52.0001e-6, table l=52e-6"]),
    ("resistor length just under", changed_pulse_gen("Rs", l="29.9999e-6"), ["Rs: l=29.9999e-6, table l=30e-6"]),
    ("resistor body", changed_pulse_gen("Rd", pins=("ckb", "rd", "VDD")), ["Rd: pins ckb rd VDD, table ckb rd VSS"]),
    ("resistor bends", changed_pulse_gen("Rs", b="1"), ["Rs: b=1, table b=0"]),
    ("capacitor plates swapped", changed_pulse_gen("Cd", pins=("VSS", "rd")), ["Cd: pins VSS rd, table rd VSS"]),
    ("capacitor width", changed_pulse_gen("Cs", w="9e-6"), ["Cs: w=9e-6, table w=10e-6"]),
    ("capacitor count", changed_pulse_gen("Cd", m="2"), ["Cd: m=2, table m=1"]),
    ("resistor for a capacitor", changed_pulse_gen("Cd", model="rppd"), ["Cd: model rppd, table cap_cmim"]),
]


@pytest.mark.parametrize("case, devices, problems", PULSE_GEN_DIFFERENCES, ids=[case for case, _, _ in PULSE_GEN_DIFFERENCES])
def test_comparison_reports_each_passive_difference(case, devices, problems):
    print(f"compare: {case}")
    assert compare_devices(devices, pulse_gen_expected()) == problems


@pytest.mark.parametrize("case, devices, problems", DIFFERENCES, ids=[case for case, _, _ in DIFFERENCES])
def test_comparison_reports_each_difference(case, devices, problems):
    print(f"compare: {case}")
    assert compare_devices(devices, latch_expected()) == problems


def test_comparison_accepts_another_spelling_of_a_size():
    print("compare: 500n against 0.5u")
    assert compare_devices(changed("MPA", w="500n", l="130n"), latch_expected()) == []


GARBLED = [
    ("device line without a model", ".subckt cell A B\nXM1 A B A B w=1u l=0.13u ng=1 m=1\n.ends\n"),
    ("device line without m", ".subckt cell A B\nXM1 A B A B sg13_lv_nmos w=1u l=0.13u ng=1\n.ends\n"),
    ("continuation line", ".subckt cell A B\nXM1 A B A B sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n+ as=0\n.ends\n"),
    ("unknown directive", ".subckt cell A B\n.include other.spice\n.ends\n"),
    ("port after a parameter", ".subckt cell A w=1u B\n.ends\n"),
    ("missing .ends", ".subckt cell A B\nXM1 A B A B sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"),
    ("device outside a subcircuit", "XM1 A B A B sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"),
    ("resistor line without b", ".subckt cell A B\nXR1 A B VSS rppd w=0.5e-6 l=52e-6 m=1\n.ends\n"),
    ("resistor line without a body", ".subckt cell A B\nXR1 A B rppd w=0.5e-6 l=52e-6 m=1 b=0\n.ends\n"),
    ("capacitor line without m", ".subckt cell A B\nXC1 A B cap_cmim w=10e-6 l=10e-6\n.ends\n"),
]


@pytest.mark.parametrize("case, text", GARBLED, ids=[case for case, _ in GARBLED])
def test_parser_refuses_garbled_netlists(case, text):
    print(f"parse: {case} must be refused")
    with pytest.raises(ValueError):
        parse_netlist(text)


@pytest.mark.parametrize("name", sorted(PRIMITIVES))
def test_primitive_has_its_ports_and_parameters(library, name):
    ports, params, devices = PRIMITIVES[name]
    subckt = library[name]
    print(f"{name}: ports {' '.join(subckt.ports)}, parameters {subckt.params}")
    assert subckt.ports == ports.split()
    assert list(subckt.params) == params
    for key, value in subckt.params.items():
        assert spice_number(value) is not None, f"{key}={value} is no number"
    expected = {device: Device(model, tuple(pins.split()), **SIZES) for device, model, pins in devices}
    assert subckt.instances == {}
    assert compare_devices(subckt.devices, expected) == []


@pytest.mark.parametrize("name", ["precharge_switch", "guard_ring"])
def test_primitive_sheet_netlists_alone(xschem_env, tmp_path, name):
    ports, _, devices = PRIMITIVES[name]
    subckt = parse_netlist(netlist(xschem_env, ROOT, f"xschem/{name}.sch", tmp_path))[name]
    print(f"{name}: alone, ports {' '.join(subckt.ports)}")
    assert subckt.ports == ports.split()
    expected = {device: Device(model, tuple(pins.split()), **SIZES) for device, model, pins in devices}
    assert compare_devices(subckt.devices, expected) == []
