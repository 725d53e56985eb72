import ast
import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, SIZES, draw, edited
from elemixsizer.emit import block, magic
from elemixsizer.sizes import load_sizes

BLOCK = "gilbert_mixer"


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


@pytest.fixture(scope="module")
def data(sizes):
    found = {}
    for node in ast.parse(block.place_block_py(sizes, "test drawing")).body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name):
            found[node.targets[0].id] = ast.literal_eval(node.value)
    return found


def test_every_block_device_is_placed(sizes, data):
    placed = [name for band in data["BANDS"] for name in band["devices"]]
    for name, device in sizes.devices_of(BLOCK).items():
        assert placed.count(name) == device.units, name
        assert data["DEVICES"][name] == {key: getattr(device, key) for key in ("model", "d", "g", "s", "b")}
    loads = magic.load_resistors(sizes)
    for name, resistor in sizes.resistors_of(BLOCK).items():
        assert data["RESISTORS"][name]["p"] == resistor.p and data["RESISTORS"][name]["n"] == resistor.n
        if name in loads:
            assert data["LOADS"]["order"].count(name) == resistor.units, name
        elif name == sizes.bias.reference:
            assert data["REFERENCE"] == name and name not in placed
        else:
            assert placed.count(name) == resistor.units, name
    assert data["PORTS"] == sizes.ports[BLOCK]


def test_bands_hold_one_kind_each(sizes, data):
    for band in data["BANDS"]:
        for name in band["devices"]:
            if band["kind"] == "r":
                assert name in sizes.resistors
            else:
                assert sizes.transistors[name].model.startswith(f"{band['kind']}fet"), name
    assert [band["kind"] for band in data["BANDS"]] == ["r", "n", "n", "p"]


def test_loads_are_interdigitated_in_common_centroid(data):
    order = data["LOADS"]["order"]
    assert order == ["dummy_load", "RL1", "RL2", "RL2", "RL1", "dummy_load"]
    centre = (len(order) - 1) / 2
    for name in ("RL1", "RL2"):
        spots = [index for index, entry in enumerate(order) if entry == name]
        assert sum(spots) / len(spots) == centre
    assert data["LOADS"]["supply"] == "VDDL"


def test_replicas_stand_at_the_core_end_of_their_band(data):
    replicas = data["REPLICAS"]
    assert replicas == {"MB1": "pair", "MB2": "pair", "MB4": "pair", "MA9": "pair", "MB7": "quad",
                        "MB3": "bleed", "MA7": "bleed"}
    for band in data["BANDS"]:
        flags = [name in replicas for name in band["devices"]]
        assert flags == sorted(flags), band


def test_devices_script_draws_the_block_with_the_kits_generators(sizes):
    text = magic.devices_tcl(sizes, "test drawing")
    assert "draw_units gilbert_mixer {" in text
    for name, device in sizes.devices_of(BLOCK).items():
        row = rf"^    {name} sky130::sky130_fd_pr__{device.model} \{{w {device.w:g} l {device.l:g} nf {device.nf} "
        assert re.search(row, text, re.M), name
    for name, resistor in sizes.resistors_of(BLOCK).items():
        width = f"{resistor.w:.2f}".replace(".", "p")
        row = rf"^    {name} sky130::sky130_fd_pr__res_high_po_{width} \{{w {resistor.w:g} l {resistor.l:g} "
        assert re.search(row, text, re.M), name
    assert re.search(r"^    dummy_load sky130::sky130_fd_pr__res_high_po_2p85 \{w 2.85 l 21.4 ", text, re.M)


def test_unequal_loads_are_refused(stops, tmp_path):
    sizes = edited(SIZES, tmp_path, {"resistors.RL2.units": 3})
    code, lines, _ = stops("emit", sizes, "--out", tmp_path / "views")
    assert code == 2 and len(lines) == 1 and "resistors: load resistors of equal units" in lines[0]
    assert not (tmp_path / "views").exists()


def place_block(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([os.environ["PYTHON_EXE"], "place_block.py"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def drawn(sizes, tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    draw(sizes, folder)
    (folder / "place_block.py").write_text(block.place_block_py(sizes, "test drawing"))
    result = place_block(folder)
    assert result.returncode == 0, result.stderr
    return folder


def test_block_is_drawn_around_the_core(drawn, data):
    summary = json.loads((drawn / "build/gds/gilbert_mixer.place.json").read_text())
    assert (drawn / "build/gds/gilbert_mixer.gds").stat().st_size > 0
    assert set(summary["places_um"]) == {name for band in data["BANDS"] for name in band["devices"]} | {
        data["REFERENCE"], *data["LOADS"]["order"]}

    # the loads stand above the core, every replica beside its group
    core_top = summary["core_um"][3]
    assert all(y > core_top for _, y in summary["places_um"]["RL1"] + summary["places_um"]["RL2"])
    for name, offsets in summary["replicas_um"].items():
        for dx, dy in offsets:
            assert dx < 0 and abs(dy) < 15, name


def test_supply_plates_cross_onto_the_core(drawn):
    summary = json.loads((drawn / "build/gds/gilbert_mixer.place.json").read_text())
    left, bottom, _, top = summary["core_um"]
    crossings = summary["crossings_um"]
    assert set(crossings) == {"GND", "VDD"}
    for net, box in crossings.items():
        assert box[0] < left < box[2], net

    # GND crosses level with the core's plate at its bottom, VDD level with its top
    assert crossings["GND"][1] < bottom < crossings["GND"][3]
    assert crossings["VDD"][1] < top < crossings["VDD"][3]


def test_strips_on_the_reference_node_tap_it_with_their_upper_heads(data):
    script = ("import json, sys\n"
              "from elemixsizer.layout.block import device_nets\n"
              "data = json.load(sys.stdin)\n"
              "print(json.dumps({name: device_nets(name, data) for name in data['RESISTORS']}))\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([os.environ["PYTHON_EXE"], "-c", script], input=json.dumps(data), env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    heads = json.loads(result.stdout)
    assert heads["RREF"] == {"upper": "VDDR", "lower": "IBIAS"}
    assert heads["RB1"] == {"upper": "IBIAS", "lower": "RFP"}
    assert heads["RB2"] == {"upper": "IBIAS", "lower": "RFN"}
    assert heads["RO1"] == {"upper": "LOP", "lower": "VLO"}


def test_a_missing_device_stops_the_drawing(drawn, tmp_path):
    for folder in ("build/devices", "build/gds"):
        shutil.copytree(drawn / folder, tmp_path / folder)
    shutil.copy(drawn / "place_block.py", tmp_path)
    (tmp_path / "build/devices/MB2.gds").unlink()
    (tmp_path / "build/gds/gilbert_mixer.gds").unlink()
    result = place_block(tmp_path)
    assert result.returncode != 0
    message = "build/devices/MB2.gds is missing; Magic writes it with the devices script"
    assert result.stderr.strip().splitlines() == [message]
    assert not (tmp_path / "build/gds/gilbert_mixer.gds").exists()
