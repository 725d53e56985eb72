import pytest

from conftest import VALID_SIZES, draw, edited
from elemixsizer.sizes import load_sizes

# one quad unit wider than the others, one bleeder 1.5 times as wide as the other, and in each
# group one device as narrow as the sizes model lets its row be
EDITS = {
    "quad_unit_wide": {"transistors.M3.w": 10.0},
    "bleeder_fault": {"transistors.M7.w": 13.5},
    "narrowest_units": {"transistors.M3.w": 2.8, "transistors.M1.w": 2.5, "transistors.M8.w": 2.5, "bias.ibias_ua": 448},
}


@pytest.fixture(scope="module", params=list(EDITS))
def drawn(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    sizes = load_sizes(edited(VALID_SIZES, folder, EDITS[request.param], "sizes.yaml"))
    return sizes, draw(sizes, folder)


def rows_of(summary):
    rows = {}
    for unit in summary["units"]:
        rows.setdefault((unit["group"], unit["row"]), []).append(unit)
    return rows


def diffusion_span(unit):
    centre, height = unit["centre_um"][1], unit["diffusion_um"][1]
    return centre - height / 2, centre + height / 2


def test_units_keep_their_widths(drawn):
    sizes, summary = drawn
    for unit in summary["units"]:
        if unit["device"] != "dummy":
            assert unit["diffusion_um"][1] == pytest.approx(sizes.transistors[unit["device"]].w), unit

    # the edit has to leave a row of unequal units, or nothing here is tested
    assert any(len({unit["diffusion_um"][1] for unit in row}) > 1 for row in rows_of(summary).values())


def test_rows_share_a_centre_line(drawn):
    for key, row in rows_of(drawn[1]).items():
        assert len({unit["centre_um"][1] for unit in row}) == 1, key


def test_devices_share_the_group_centroid(drawn):
    sizes, summary = drawn
    for group in sizes.placement:
        spots = {}
        for unit in summary["units"]:
            if unit["group"] == group:
                spots.setdefault(unit["device"], []).append(unit["centre_um"])
        means = {name: tuple(round(sum(spot[axis] for spot in places) / len(places), 3) for axis in (0, 1))
                 for name, places in spots.items()}
        assert len(set(means.values())) == 1, (group, means)


def test_tracks_clear_of_unequal_units(drawn):
    sizes, summary = drawn
    rows = rows_of(summary)
    for group, tracks in summary["tracks_um"].items():
        # source and drain tracks lie where every unit of the row has diffusion
        for index, row_tracks in enumerate(tracks["rows"]):
            spans = [diffusion_span(unit) for unit in rows[(group, index)]]
            low, high = max(span[0] for span in spans), min(span[1] for span in spans)
            for net, (bottom, top) in row_tracks.items():
                assert low <= bottom < top <= high, (group, index, net)

        # gate tracks pass beside every diffusion of the group, the tallest included
        units = [unit for (name, _), row in rows.items() if name == group for unit in row]
        for net, (bottom, top) in tracks["gates"].items():
            for unit in units:
                span = diffusion_span(unit)
                assert top < span[0] or bottom > span[1], (group, net, unit["device"], unit["row"])


# arrangements that the sizes model takes, drawn to see that place.py finishes with every port labelled
ARRANGEMENTS = {
    "quad_in_one_row": {"placement.quad.rows": [["M3", "M4", "M5", "M6"]],
                        **{f"transistors.M{index}.units": 1 for index in (3, 4, 5, 6)}},
    "supply_group_first": {"placement": {"bleed": {"rail": "VDD", "rows": [["M7", "M8", "M8", "M7"]]},
                                         "quad": {"rail": "GND", "rows": [["M3", "M4", "M5", "M6"],
                                                                          ["M6", "M5", "M4", "M3"]]},
                                         "pair": {"rail": "GND", "rows": [["M1", "M2", "M2", "M1"]]}}},
}


@pytest.mark.parametrize("name", ARRANGEMENTS)
def test_other_arrangements_draw(tmp_path, name):
    sizes = load_sizes(edited(VALID_SIZES, tmp_path, ARRANGEMENTS[name], "sizes.yaml"))
    summary = draw(sizes, tmp_path)
    assert [group for group in summary["tracks_um"]] == list(sizes.placement)
