"""Design rules and layer numbers read from the kit's technology files"""

import json
import re
import shutil
import xml.etree.ElementTree as ElementTree

import pytest

from maglatchlib import pdk
from maglatchlib.pdk import KitError

# Values the generators drew with while the rules were typed in, in nm (areas in nm2)
TYPED_RULES = {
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
    "top_via": 420,
    "top_via_in_m5": 100,
    "top_via_in_tm1": 420,
    "tm1_width": 1640,
    "tm1_space": 1640,
    "m5_over_mim": 600,
    "m5_wide_space": 600,
    "m5_wide_width": 10000,
    "m5_wide_run": 10000,
}
TYPED_LAYERS = {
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
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "MIM": (36, 0),
}
TYPED_GRID = 5
TYPED_MIN_WIDTH = {"nmos": 150, "pmos": 150}
TYPED_MIN_LENGTH = {"nmos": 130, "pmos": 130}

# Rules the generators lean on, with the kit parameter each comes from
KNOWN = [
    ("m1_space", "M1_b", 180),
    ("m2_space", "Mn_b", 210),
    ("m3_space", "Mn_b", 210),
    ("cont", "Cnt_a", 160),
    ("cont_space", "Cnt_b", 180),
    ("psd_in_ptap", "pSD_c1", 30),
    ("nwell_over_pactiv", "NW_c", 310),
    ("nwell_over_ntap", "NW_e", 240),
    ("nwell_to_ptap", "NW_f", 240),
    ("m1_area", "M1_d", 90000),
    ("m5_wide_space", "Mn_f", 600),
]


@pytest.fixture
def tech_copy(tmp_path):
    """A copy of the kit's technology parameters, and a function that rewrites one of them."""
    path = tmp_path / "sg13g2_tech.json"
    shutil.copyfile(pdk.kit_file(pdk.TECH_FILE), path)

    def rewrite(change):
        data = json.loads(path.read_text())
        change(data["techParams"])
        path.write_text(json.dumps(data))
        return path

    return rewrite


@pytest.fixture
def layer_copy(tmp_path):
    """A copy of the kit's layer properties, and a function that rewrites the entry of one name."""
    path = tmp_path / "sg13g2.lyp"
    shutil.copyfile(pdk.kit_file(pdk.LAYER_FILE), path)

    def rewrite(name, change):
        tree = ElementTree.parse(path)
        for parent in tree.getroot().iter():
            for entry in list(parent.findall("properties")):
                if entry.findtext("name") == name:
                    change(parent, entry)
        tree.write(path)
        return path

    return rewrite


@pytest.mark.parametrize("rule, name, value", KNOWN)
def test_known_rules(rule, name, value):
    print(f"rules: {rule} is {name}, {value} nm")
    assert pdk.RULE_NAMES[rule][0] == name
    assert pdk.RULES[rule] == value


def test_rules_equal_the_typed_values():
    print(f"rules: all {len(TYPED_RULES)} read from the kit equal the typed values")
    assert pdk.RULES == TYPED_RULES
    assert pdk.read_rules() == TYPED_RULES


def test_layers_equal_the_typed_values():
    print(f"layers: all {len(TYPED_LAYERS)} read from the kit equal the typed values")
    assert pdk.LAYERS == TYPED_LAYERS
    assert pdk.read_layers() == TYPED_LAYERS


def test_grid_and_device_minima_equal_the_typed_values():
    print("limits: grid, smallest widths and lengths read from the kit equal the typed values")
    assert (pdk.GRID, pdk.MIN_WIDTH, pdk.MIN_LENGTH) == (TYPED_GRID, TYPED_MIN_WIDTH, TYPED_MIN_LENGTH)
    assert pdk.read_limits() == (TYPED_GRID, TYPED_MIN_WIDTH, TYPED_MIN_LENGTH)


def test_every_rule_has_a_kit_name():
    print("rules: every rule has a kit name and every kit name is read")
    assert set(pdk.RULE_NAMES) == set(TYPED_RULES)
    assert set(pdk.LAYER_NAMES) == set(TYPED_LAYERS)


def test_missing_tech_file(tmp_path):
    print("rules: a missing technology file is named")
    path = tmp_path / "sg13g2_tech.json"
    with pytest.raises(KitError, match=re.escape(str(path))):
        pdk.read_rules(path)
    with pytest.raises(KitError, match=re.escape(str(path))):
        pdk.read_limits(path)


def test_tech_file_not_json(tmp_path):
    print("rules: a technology file that is not JSON is named")
    path = tmp_path / "sg13g2_tech.json"
    path.write_text('{"techParams": {"M1_b": 0.18,')
    with pytest.raises(KitError, match=re.escape(str(path)) + ".*not JSON"):
        pdk.read_rules(path)


def test_tech_file_without_parameters(tmp_path):
    print("rules: a technology file without techParams is named")
    path = tmp_path / "sg13g2_tech.json"
    path.write_text('{"Layers": {}}')
    with pytest.raises(KitError, match=re.escape(str(path)) + ".*techParams"):
        pdk.read_rules(path)


@pytest.mark.parametrize("name", ["M1_b", "Mn_b", "Cnt_a", "NW_e", "LU_d"])
def test_missing_rule(tech_copy, name):
    print(f"rules: {name} removed from a copy is named with the file")
    path = tech_copy(lambda params: params.pop(name))
    with pytest.raises(KitError, match=f"^{name}: .*missing from {re.escape(str(path))}"):
        pdk.read_rules(path)


@pytest.mark.parametrize("name", ["grid", "nmos_minW", "pmos_minL"])
def test_missing_limit(tech_copy, name):
    print(f"limits: {name} removed from a copy is named with the file")
    path = tech_copy(lambda params: params.pop(name))
    with pytest.raises(KitError, match=f"^{name}: .*missing from {re.escape(str(path))}"):
        pdk.read_limits(path)


GARBLED = [
    ("M1_b", "wide", "not a size"),
    ("M1_b", None, "not a size"),
    ("M1_b", True, "not a size"),
    ("M1_b", "0.18", "not a size"),
    ("Mn_b", [0.21], "not a size"),
    ("Cnt_a", 0.1605, "not a whole number of nm"),
    ("M1_d", 0.0900005, "not a whole number of nm2"),
    ("NW_c", -0.31, "not a whole number of nm"),
    ("V1_a", float("nan"), "not a size"),
]


@pytest.mark.parametrize("name, value, words", GARBLED)
def test_garbled_rule(tech_copy, name, value, words):
    print(f"rules: {name} = {value!r} in a copy is refused, naming the rule and the file")

    def garble(params):
        params[name] = value

    path = tech_copy(garble)
    with pytest.raises(KitError, match=f"^{name}: .*{re.escape(str(path))}.*{words}"):
        pdk.read_rules(path)


@pytest.mark.parametrize("name, value", [("nmos_minW", "0.15um"), ("pmos_minL", "u"), ("grid", "5nm")])
def test_garbled_limit(tech_copy, name, value):
    print(f"limits: {name} = {value!r} in a copy is refused, naming the rule and the file")

    def garble(params):
        params[name] = value

    path = tech_copy(garble)
    with pytest.raises(KitError, match=f"^{name}: .*{re.escape(str(path))}.*not a size"):
        pdk.read_limits(path)


def test_size_strings_in_both_units(tech_copy):
    print("limits: '0.15u' and '150n' both read as 150 nm")

    def rewrite(params):
        params["nmos_minW"] = "150n"
        params["pmos_minW"] = "0.15u"

    path = tech_copy(rewrite)
    _, widths, _ = pdk.read_limits(path)
    assert widths == {"nmos": 150, "pmos": 150}


def test_missing_layer_file(tmp_path):
    print("layers: a missing layer properties file is named")
    path = tmp_path / "sg13g2.lyp"
    with pytest.raises(KitError, match=re.escape(str(path))):
        pdk.read_layers(path)


def test_layer_file_not_xml(tmp_path):
    print("layers: a layer properties file that is not XML is named")
    path = tmp_path / "sg13g2.lyp"
    path.write_text("<layer-properties><properties>")
    with pytest.raises(KitError, match=re.escape(str(path)) + ".*not XML"):
        pdk.read_layers(path)


@pytest.mark.parametrize("name", ["Metal2.pin", "Activ.drawing", "Metal1.text"])
def test_missing_layer(layer_copy, name):
    print(f"layers: {name} removed from a copy is named with the file")
    path = layer_copy(name, lambda parent, entry: parent.remove(entry))
    with pytest.raises(KitError, match=f"^{re.escape(name)}: .*missing from {re.escape(str(path))}"):
        pdk.read_layers(path)


@pytest.mark.parametrize("source", ["10/x", "", "10", "Metal2"])
def test_garbled_layer(layer_copy, source):
    print(f"layers: Metal2.pin with source {source!r} in a copy is refused, naming the layer and the file")

    def garble(parent, entry):
        entry.find("source").text = source

    path = layer_copy("Metal2.pin", garble)
    with pytest.raises(KitError, match=f"^Metal2\\.pin: .*{re.escape(str(path))}.*layer/purpose"):
        pdk.read_layers(path)


def test_layer_with_two_sources(layer_copy):
    print("layers: a name given two different sources is refused")

    def duplicate(parent, entry):
        twin = ElementTree.fromstring(ElementTree.tostring(entry))
        twin.find("source").text = "10/3"
        parent.append(twin)

    path = layer_copy("Metal2.pin", duplicate)
    with pytest.raises(KitError, match=f"^Metal2\\.pin: {re.escape(str(path))} gives it more than one source"):
        pdk.read_layers(path)


def test_wrong_kit_is_refused():
    print("kit: a kit other than ihp-sg13g2 is refused")
    with pytest.raises(KitError, match="nokit"):
        pdk.check_kit("nokit")
