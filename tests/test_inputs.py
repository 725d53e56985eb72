import pytest

from conftest import DROP, SIZES, VALID_SIZES, edited
from elemixsizer.errors import InputError
from elemixsizer.sizes import load_sizes

QUAD = [["M3", "M4", "M5", "M6"], ["M6", "M5", "M4", "M3"]]
CORE_PORTS = ["VDD", "GND", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "VBP", "SA", "SB"]
BLOCK_PORTS = ["VDD", "VDDL", "VDDR", "GND", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "IBIAS", "SA", "SB"]
NODE_VOLTAGES = ["benches.guess.node_a_v", "benches.guess.if_v",
                 "benches.core.rf_bias_v", "benches.core.lo_bias_v", "benches.core.vbp_v"]
SPARE = {"cell": "gilbert_mixer", "model": "nfet_01v8_lvt", "group": "bias", "w": 1.0, "l": 0.35, "nf": 1, "units": 1,
         "d": "VX", "g": "VX", "s": "GND", "b": "GND"}

# one edit of the valid sizes each, the key that the one line must name, and a word of what it expects
BAD_SIZES = {
    "unknown key": ({"colour": "blue"}, "colour", "no such key"),
    "unknown device key": ({"transistors.M1.colour": "blue"}, "transistors.M1.colour", "no such key"),
    "missing key": ({"transistors.M3.l": DROP}, "transistors.M3.l", "missing"),
    "kit": ({"kit": "nokit"}, "kit", "sky130A"),
    "block": ({"block": "gilbert_lna"}, "block", "gilbert_mixer"),
    "cell": ({"transistors.M1.cell": "gilbert_lna"}, "transistors.M1.cell", "gilbert_core"),
    "device model": ({"transistors.M1.model": "nfet_01v8"}, "transistors.M1.model", "nfet_01v8_lvt"),
    "string for a number": ({"vdd_v": "1.5"}, "vdd_v", "number"),
    "bool for a number": ({"transistors.M1.w": True}, "transistors.M1.w", "number"),
    "float for a count": ({"transistors.M1.nf": 10.0}, "transistors.M1.nf", "integer"),
    "length in metres": ({"transistors.M1.l": 3.5e-7}, "transistors.M1.l", "looks like metres"),
    "supply in millivolts": ({"vdd_v": 1500}, "vdd_v", "in V"),
    "current in amperes": ({"bias.ibias_ua": 1.4e-4}, "bias.ibias_ua", "looks like amperes"),
    "resistor width": ({"resistors.RL1.w": 2.8}, "resistors.RL1.w", "poly widths"),
    "currents that do not add up": ({"bias.pair_ua": 1401}, "bias.pair_ua", "bleed_ua plus quad_ua"),
    "three rows": ({"placement.quad.rows": QUAD + [["M3", "M4", "M5", "M6"]]}, "placement.quad.rows", "one or two rows"),
    "empty group": ({"placement.pair.rows": []}, "placement.pair.rows", "one or two rows"),
    "empty row": ({"placement.pair.rows": [[]]}, "placement.pair.rows", "at least one device"),
    "rows of unequal length": ({"placement.quad.rows": [QUAD[0], QUAD[1][:3]]}, "placement.quad.rows", "equal length"),
    "unplaced device": ({"transistors.M1.group": "input"}, "transistors.M1.group", "a placement group"),
    "group dropped": ({"placement.pair": DROP}, "transistors.M1.group", "a placement group"),
    "stranger in a row": ({"placement.pair.rows": [["M1", "M2", "M2", "M9"]]}, "placement.pair", "not M9"),
    "unit missing from a row": ({"placement.pair.rows": [["M1", "M2", "M2"]]}, "placement.pair", "M1 placed 2 times"),
    "rail not the body": ({"placement.bleed.rail": "GND"}, "placement.bleed", "as the body"),
    "two models in a group": ({"transistors.M2.model": "pfet_01v8_lvt", "transistors.M2.body_reason": "on the rail"},
                              "placement.pair", "one model"),
    "three gates in a group": ({"transistors.M4.g": "VBP"}, "placement.quad", "two gate nets"),
    "quad row under its tracks": ({f"transistors.M{index}.w": 2.79 for index in (3, 4, 5, 6)}, "placement.quad",
                                  "w 2.8 um or more in row 1"),
    "pair row under its tracks": ({"transistors.M2.w": 2.49}, "placement.pair", "w 2.5 um or more"),
    "core unit too tall for its ring": ({"transistors.M7.w": 24.01}, "transistors.M7.w", "at most 24 um"),
    "facing units of unequal nf": ({"transistors.M3.nf": 6}, "placement.quad", "nf and l"),
    "facing units of other gates": ({"transistors.M6.g": "LON"}, "placement.quad", "one gate net"),
    "rails interleaved": ({"placement": {"pair": {"rail": "GND", "rows": [["M1", "M2", "M2", "M1"]]},
                                         "bleed": {"rail": "VDD", "rows": [["M7", "M8", "M8", "M7"]]},
                                         "quad": {"rail": "GND", "rows": QUAD}}}, "placement", "stacked together"),
    "drain on a stray net": ({"transistors.M3.d": "OUT"}, "transistors.M3.d", "the rail GND or a differential net"),
    "source on the other rail": ({"transistors.M1.s": "VDD"}, "transistors.M1.s", "the rail GND or a differential net"),
    "half a differential pair": ({"transistors.M5.d": "IFN", "transistors.M3.d": "IFN",
                                  "ports.gilbert_core": ["VDD", "GND", "RFP", "RFN", "LOP", "LON", "IFN", "VBP", "SA", "SB"]},
                                 "ports.gilbert_core", "IFP and IFN together"),
    "ports of a third cell": ({"ports.gilbert_lna": ["VDD"]}, "ports", "exactly"),
    "core port missing": ({"ports.gilbert_core": ["VDD", "GND", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "SA", "SB"]},
                          "ports.gilbert_core", "VBP"),
    "port named twice": ({"ports.gilbert_mixer": ["VDD", "VDD", "GND"]}, "ports.gilbert_mixer", "once"),
    "stray block port": ({"ports.gilbert_mixer": ["VDD", "GND", "VZZ"]}, "ports.gilbert_mixer", "VZZ"),
    "stray core port": ({"ports.gilbert_core": CORE_PORTS + ["VZZ"]}, "ports.gilbert_core", "exactly the nets"),
    "block without VDDL": ({"ports.gilbert_mixer": [net for net in BLOCK_PORTS if net != "VDDL"]},
                           "ports.gilbert_mixer", "missing VDDL"),
    "block without LO and bias": ({"ports.gilbert_mixer": [net for net in BLOCK_PORTS if net not in ("LOP", "IBIAS")]},
                                  "ports.gilbert_mixer", "missing LOP, IBIAS"),

    # devices drawn where they belong
    "resistor in the core": ({"resistors.RB1.cell": "gilbert_core"}, "resistors.RB1.cell", "draws resistors"),
    "MOS model on a resistor": ({"resistors.RX.model": "nfet_01v8_lvt"}, "resistors.RX.model", "res_high_po"),
    "resistor model on a MOS": ({"transistors.MB1.model": "res_high_po"}, "transistors.MB1.model", "nfet_01v8_lvt"),

    # nets of one terminal
    "drain alone on its net": ({"transistors.MB4.d": "VLQ"}, "transistors.MB4.d", "not VLQ"),
    "resistor end alone on its net": ({"resistors.RO2.p": "VLP"}, "resistors.RO2.p", "not VLP"),
    "core pin alone in the block": ({"transistors.M7.g": "VBQ", "transistors.M8.g": "VBQ",
                                     "ports.gilbert_core": [net.replace("VBP", "VBQ") for net in CORE_PORTS]},
                                    "ports.gilbert_core", "not VBQ"),

    # bodies
    "PMOS body on GND": ({"transistors.MB3.b": "GND"}, "transistors.MB3.b", "VDD or VDDL"),
    "NMOS body on VDD": ({"transistors.MB1.b": "VDD"}, "transistors.MB1.b", "GND as the body"),
    "NMOS body on its source": ({"transistors.MB5.b": "VX"}, "transistors.MB5.b", "body_reason"),
    "blank body reason": ({"transistors.MB5.b": "VX", "transistors.MB5.body_reason": " "},
                          "transistors.MB5.body_reason", "a reason in words"),
    "body reason on the rail": ({"transistors.MB5.body_reason": "follows VX"},
                                "transistors.MB5.body_reason", "on its rail GND"),

    # device names
    "name with a space": ({"transistors.MB 6": SPARE}, "transistors.MB 6", "letters, digits and underscores"),
    "name from a digit": ({"transistors.6MB": SPARE}, "transistors.6MB", "begins with a letter"),
    "name with a dash": ({"transistors.MB-6": SPARE}, "transistors.MB-6", "letters, digits and underscores"),

    # node voltages of the benches past the supply
    **{f"{key} over the supply": ({key: 1.51}, key, "between 0 and the supply 1.5 V") for key in NODE_VOLTAGES},
    "supply under the IF guess": ({"vdd_v": 1.0}, "benches.guess.if_v", "between 0 and the supply 1 V"),

    # the reference
    "reference resistor missing": ({"bias.reference": "RQ"}, "bias.reference", "not RQ"),
    "reference on a transistor": ({"bias.reference": "MB1"}, "bias.reference", "a resistor of gilbert_mixer"),
    "reference into another net": ({"resistors.RREF.n": "VX"}, "resistors.RREF", "not VDDR and VX"),
    "reference not of the loads' kind": ({"resistors.RREF.model": "res_xhigh_po"}, "resistors.RREF.model",
                                         "the loads' kind res_high_po"),
    "two diodes on IBIAS": ({"transistors.MB2.d": "IBIAS"}, "transistors", "one diode on IBIAS"),
    # the mirror of MB1 (16 um) to the pair (160 um) at 140 uA gives 1400 uA, 5 % of which is 70 uA
    "pair under its budget": ({"bias.ibias_ua": 132.9}, "bias.pair_ua", "within 5% of pair_ua"),
    "pair over its budget": ({"bias.ibias_ua": 147.1}, "bias.pair_ua", "1471 uA"),
}

# edits that sit just inside a rule and must be written
GOOD_SIZES = {
    "node voltages at the supply": {key: 1.5 for key in NODE_VOLTAGES},
    "node voltages at 0": {key: 0.0 for key in NODE_VOLTAGES},
    "net of one terminal that is a port": {"resistors.RO2.p": "VLP", "ports.gilbert_mixer": BLOCK_PORTS + ["VLP"]},
    "PMOS bodies on VDDL": {"transistors.MB3.b": "VDDL", "transistors.MB4.b": "VDDL"},
    "NMOS body off its rail with its reason": {"transistors.MB5.b": "VX",
                                               "transistors.MB5.body_reason": "follows VX to keep its threshold"},
    "name of a letter, digits and underscores": {"transistors.B_6x": SPARE},
    "pair just inside its budget": {"bias.ibias_ua": 133.1},
    "pair just inside its budget above": {"bias.ibias_ua": 146.9},
}


@pytest.mark.parametrize("case", BAD_SIZES)
def test_bad_sizes_stop_the_writers_with_one_line(stops, tmp_path, case):
    changes, key, expected = BAD_SIZES[case]
    path = edited(VALID_SIZES, tmp_path, changes, "sizes.yaml")
    out = tmp_path / "views"
    code, lines, _ = stops("emit", path, "--out", out)
    assert code == 2 and len(lines) == 1
    assert lines[0].startswith(f"elemixsizer: {path}: {key}: ") and expected in lines[0]
    assert not out.exists()


@pytest.mark.parametrize("case", GOOD_SIZES)
def test_sizes_just_inside_a_rule_are_written(stops, tmp_path, case):
    path = edited(VALID_SIZES, tmp_path, GOOD_SIZES[case], "sizes.yaml")
    out = tmp_path / "views"
    code, lines, _ = stops("emit", path, "--out", out)
    assert code == 0 and lines == []
    assert (out / "gilbert_mixer.sch").is_file()


def text_case(tmp_path, text):
    path = tmp_path / "sizes.yaml"
    path.write_bytes(text)
    return path


TEXT_CASES = {
    "garbled": (lambda text: text.replace(b"  M4:  {", b"  M4:  {{"), "line 34", "well-formed YAML"),
    "repeated key": (lambda text: text + b"vdd_v: 1.2\n", "line 64", "'vdd_v' is repeated"),
    "repeated device": (lambda text: text.replace(b"  M2:  {", b"  M1:  {"), "line 31", "'M1' is repeated"),
    "resistor named as a transistor": (lambda text: text.replace(b"  RX:   {", b"  MB5:  {"), "resistors.MB5",
                                       "not that of a transistor"),
    "not UTF-8": (lambda text: text.replace(b"Gilbert", b"Gilb\xe9rt"), "byte", "UTF-8 text"),
    "not a mapping": (lambda text: b"- M1\n- M2\n", "(top)", "a mapping"),
}


@pytest.mark.parametrize("case", TEXT_CASES)
def test_bad_sizes_text_stops_with_one_line(stops, tmp_path, case):
    change, key, expected = TEXT_CASES[case]
    path = text_case(tmp_path, change(VALID_SIZES.read_bytes()))
    code, lines, _ = stops("emit", path, "--out", tmp_path / "views")
    assert code == 2 and len(lines) == 1
    assert f"{path}: {key}" in lines[0] and expected in lines[0]
    assert not (tmp_path / "views").exists()


def test_missing_sizes_file_stops(stops, tmp_path):
    code, lines, _ = stops("emit", tmp_path / "absent.yaml", "--out", tmp_path / "views")
    assert code == 2 and len(lines) == 1 and "absent.yaml: (file)" in lines[0]


def test_valid_case_and_design_are_taken():
    assert load_sizes(VALID_SIZES).transistors["M1"].total_width == 160
    load_sizes(SIZES)


def test_exponent_without_a_dot_is_a_number(tmp_path):
    path = text_case(tmp_path, VALID_SIZES.read_bytes().replace(b"ibias_ua: 140", b"ibias_ua: 1.4e2"))
    assert load_sizes(path).bias.ibias_ua == 140
    path = text_case(tmp_path, VALID_SIZES.read_bytes().replace(b"ibias_ua: 140", b"ibias_ua: 14e1"))
    assert load_sizes(path).bias.ibias_ua == 140


def test_metres_are_named_as_such(tmp_path):
    with pytest.raises(InputError, match="looks like metres"):
        load_sizes(edited(VALID_SIZES, tmp_path, {"transistors.M1.w": 8e-6}))
