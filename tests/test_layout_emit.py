import ast
import re

import pytest

from conftest import SIZES, draw
from elemixsizer.emit import klayout, magic
from elemixsizer.emit.header import generator_note
from elemixsizer.sizes import load_sizes


@pytest.fixture(scope="module")
def sizes():
    return load_sizes(SIZES)


@pytest.fixture(scope="module")
def scripts(sizes):
    note = generator_note(SIZES)
    return {"devices.tcl": magic.devices_tcl(sizes, note), "place.py": klayout.place_py(sizes, note)}


def literals(text):
    """The data assignments at the top level of a generated script."""
    found = {}
    for node in ast.parse(text).body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            try:
                found[node.targets[0].id] = ast.literal_eval(node.value)
            except ValueError:
                pass
    return found


def test_devices_script_draws_every_unit(scripts, sizes):
    text = scripts["devices.tcl"]
    assert "magic::gencell $device" in text
    assert "gds write build/devices/$name.gds" in text
    for name in [*sizes.devices_of("gilbert_core"), *(f"dummy_{group}" for group in sizes.placement)]:
        assert re.search(rf"^    {name} sky130::sky130_fd_pr__(n|p)fet_01v8_lvt \{{w ", text, re.M), name
    pair = sizes.transistors["M1"]
    assert re.search(rf"^    M1 \S+ \{{w {pair.w:g} l {pair.l:g} nf {pair.nf} ", text, re.M)
    bleeder = sizes.transistors["M7"]
    assert re.search(rf"^    dummy_bleed sky130::sky130_fd_pr__pfet_01v8_lvt \{{w {bleeder.w:g} l {bleeder.l:g} nf 1 ", text, re.M)


def test_place_script_calls_the_layout_module(scripts):
    text = scripts["place.py"]
    assert "from elemixsizer.layout import core" in text and "klayout" not in text
    assert 'core.main(data, Path("build/devices"), Path("build/gds/gilbert_core.gds"))' in text


def test_row_orders(scripts, sizes):
    rows = literals(scripts["place.py"])["ROWS"]
    assert rows == klayout.row_orders(sizes)
    assert rows["quad"] == [["M3", "M4", "M5", "M6"], ["M6", "M5", "M4", "M3"]]
    assert rows["pair"] == [["M1", "M2", "M2", "M1", "M2", "M1", "M1", "M2"]]
    assert rows["bleed"] == [["M7", "M8", "M8", "M7", "M8", "M7", "M7", "M8"]]


def partner(sizes, name):
    """The device that takes this one's place when the A and B sides are exchanged."""
    swap = {"SA": "SB", "SB": "SA", "IFP": "IFN", "IFN": "IFP", "RFP": "RFN", "RFN": "RFP"}
    device = sizes.transistors[name]
    image = {terminal: swap.get(net, net) for terminal, net in device.nets().items()}
    (found,) = [other for other, candidate in sizes.devices_of("gilbert_core").items() if candidate.nets() == image]
    return found


def test_every_row_mirrors_into_its_partners(sizes):
    # The mirror image of each row is the same row with the A and B sides exchanged, so the
    # wiring and substrate that Magic extracts for one side are the other side's mirror image.
    for group, rows in klayout.row_orders(sizes).items():
        for row in rows:
            assert row[::-1] == [partner(sizes, name) for name in row], group


@pytest.mark.parametrize("group", ["pair", "quad", "bleed"])
def test_group_is_common_centroid(sizes, group):
    rows = klayout.row_orders(sizes)[group]
    places = {}
    for row_index, row in enumerate(rows):
        for column, name in enumerate(row):
            places.setdefault(name, []).append((row_index, column))
    centre = ((len(rows) - 1) / 2, (len(rows[0]) - 1) / 2)
    for name, spots in places.items():
        mean = tuple(sum(spot[axis] for spot in spots) / len(spots) for axis in (0, 1))
        assert mean == centre, name


def test_dummies_sit_on_their_rails(scripts, sizes):
    data = literals(scripts["place.py"])
    for group, plan in sizes.placement.items():
        assert data["DUMMIES"][group] == dict.fromkeys("dgsb", plan.rail)
    assert data["RAILS"] == {"pair": "GND", "quad": "GND", "bleed": "VDD"}


def test_tracks_and_ports(scripts, sizes):
    data = literals(scripts["place.py"])
    assert data["PORTS"] == sizes.ports["gilbert_core"]
    assert data["TRACKS"]["quad"] == [["SB", "SA", "IFP", "IFN"], ["IFN", "IFP", "SB", "SA"]]
    assert data["TRACKS"]["pair"] == [["GND", "SB", "SA"]]
    assert data["TRACKS"]["bleed"] == [["SA", "SB", "VDD"]]
    assert [tuple(pair) for pair in data["TRUNKS"]] == [("SA", "SB"), ("IFP", "IFN")]
    gates = {net for nets in data["GATE_TRACKS"].values() for net in nets}
    assert gates == {"RFP", "RFN", "LOP", "LON", "VBP"}


def test_drawn_placement(sizes, tmp_path):
    summary = draw(sizes, tmp_path)
    assert (tmp_path / "build/gds/gilbert_core.gds").stat().st_size > 0
    placed = summary["units"]

    # each supply port is on a strap across the whole cell, GND along the bottom and VDD along the top
    supplies = summary["supplies"]
    assert set(supplies) == {"GND", "VDD"}
    width, height = summary["size_um"]
    for strap in supplies.values():
        left, bottom, right, top = strap["box_um"]
        assert right - left == pytest.approx(width) and top - bottom >= 2.5
    centres = [unit["centre_um"][1] for unit in placed]
    assert supplies["GND"]["box_um"][3] < min(centres) < max(centres) < supplies["VDD"]["box_um"][1]

    # every device of a group has its centroid at the group's centre
    for group in sizes.placement:
        units = [unit for unit in placed if unit["group"] == group]
        centres = {}
        for unit in units:
            centres.setdefault(unit["device"], []).append(unit["centre_um"])
        means = {name: tuple(round(sum(spot[axis] for spot in spots) / len(spots), 3) for axis in (0, 1))
                 for name, spots in centres.items()}
        assert len(set(means.values())) == 1, (group, means)
        assert means["dummy"][0] == 0

    for unit in placed:
        if unit["device"] == "dummy":
            rail = sizes.placement[unit["group"]].rail
            assert set(unit["nets"].values()) == {rail}
            assert unit["column"] in (-1, len(sizes.placement[unit["group"]].rows[0]))

    # the drawn units are their partners' mirror images about the centre line
    spots = {tuple(unit["centre_um"]): unit["device"] for unit in placed}
    for (x, y), name in spots.items():
        assert spots[(round(-x, 4) + 0.0, y)] == (name if name == "dummy" else partner(sizes, name)), (x, y)
