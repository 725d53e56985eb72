import json
import os
import subprocess

import pytest

from conftest import ROOT, SIZES
from elemixsizer.emit import klayout, magic
from elemixsizer.layout.rules import (DUMMY, MET2_SPACE, RAIL_MAX, RING_WIDTH, RISER_MAX, TRACK_MAX, TRACK_SPACE,
                                      VIA2_LANDING, column_widths, riser_span, ring_sides, row_lefts, track_spans,
                                      with_dummies)
from elemixsizer.sizes import load_sizes

# m2.1 and m2.2 of the SKY130 rules, in nm
MET2_RULE_WIDTH = MET2_RULE_SPACE = 140


def under_klayout(arguments, cwd):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("needs PYTHON_EXE, a Python with klayout.db")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([python, *arguments], cwd=cwd, env=environment, capture_output=True, text=True, timeout=60)


# placement

ARRANGEMENTS = {
    "even": ([["A", "B", "C", "D"], ["D", "C", "B", "A"]], {"A": 2000, "B": 3000, "C": 2000, "D": 2500}),
    "odd": ([["A", "B", "A"]], {"A": 2000, "B": 3000}),
}


@pytest.mark.parametrize("name", ARRANGEMENTS)
def test_devices_share_the_group_centroid(name):
    rows, widths = ARRANGEMENTS[name]
    widths = dict(widths, dummy=1000)
    rows = [with_dummies(row) for row in rows]
    columns = column_widths([[widths[device] for device in row] for row in rows])
    spots = {}
    for row_index, row in enumerate(rows):
        lefts = row_lefts(columns, [widths[device] for device in row])
        for device, left in zip(row, lefts):
            spots.setdefault(device, []).append((left + widths[device] / 2, row_index * 10000))

    every = [spot for places in spots.values() for spot in places]
    group = tuple(sum(spot[axis] for spot in every) / len(every) for axis in (0, 1))
    for device, places in spots.items():
        assert tuple(sum(spot[axis] for spot in places) / len(places) for axis in (0, 1)) == group, device


def test_every_row_ends_in_a_dummy():
    for group, rows in klayout.row_orders(load_sizes(SIZES)).items():
        for row in rows:
            ends = with_dummies(row)
            assert ends[0] == ends[-1] == DUMMY and ends[1:-1] == row, group


# guard ring

@pytest.mark.parametrize("outer", [(-5000, 0, 5000, 8000), (-1235, 415, 2890, 1700)])
def test_ring_closes_on_itself(outer):
    left, bottom, right, top = outer
    sides = ring_sides(*outer)
    xs = sorted({value for side in sides for value in (side[0], side[2])})
    ys = sorted({value for side in sides for value in (side[1], side[3])})

    # every cell of the grid that the sides' edges make is covered exactly where the ring lies
    corners = set()
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            covered = sum(side[0] < x < side[2] and side[1] < y < side[3] for side in sides)
            hole = left + RING_WIDTH < x < right - RING_WIDTH and bottom + RING_WIDTH < y < top - RING_WIDTH
            assert (covered > 0) != hole, (x, y)
            if covered == 2:
                corners.add((x0, y0, x1, y1))
    assert corners == {(x, y, x + RING_WIDTH, y + RING_WIDTH) for x in (left, right - RING_WIDTH)
                       for y in (bottom, top - RING_WIDTH)}


def test_drawn_ring_is_one_loop(tmp_path):
    script = ("import json\n"
              "from elemixsizer.layout.geometry import LI, LICON, MCON, MET1, PSDM, TAP, Drawing\n"
              "drawing = Drawing('ring')\n"
              "drawing.ring(-5000, 0, 5000, 8000, PSDM)\n"
              "loops = [[polygon.holes() for polygon in drawing.region(layer).each()] for layer in (TAP, LI, MET1)]\n"
              "stray = [(drawing.region(layer) - drawing.region(TAP)).count() for layer in (LICON, MCON)]\n"
              "print(json.dumps([loops, stray]))\n")
    result = under_klayout(["-c", script], tmp_path)
    assert result.returncode == 0, result.stderr
    loops, stray = json.loads(result.stdout)
    assert loops == [[1], [1], [1]] and stray == [0, 0]


# wire widths

def widths_and_gaps(nets, height):
    spans = track_spans(nets, "GND", 0, height)
    assert 0 <= spans[0][0] and spans[-1][1] <= height
    return [top - bottom for bottom, top in spans], [after[0] - before[1] for before, after in zip(spans, spans[1:])]


@pytest.mark.parametrize("height, expected, space", [
    (3 * TRACK_SPACE + 4 * 450, [900, 450, 450], TRACK_SPACE),
    # the usual spacing would leave 395 nm tracks, so the gaps close
    (3 * TRACK_SPACE + 4 * 395, [800, 400, 400], MET2_SPACE),
    (3 * MET2_SPACE + 4 * VIA2_LANDING, [800, 400, 400], MET2_SPACE),
    (3 * TRACK_SPACE + 4 * (TRACK_MAX + 5), [1010, TRACK_MAX, TRACK_MAX], TRACK_SPACE),
    (3 * TRACK_SPACE + 4 * (RAIL_MAX // 2 + 5), [RAIL_MAX, TRACK_MAX, TRACK_MAX], TRACK_SPACE),
])
def test_track_width_within_its_rules(height, expected, space):
    widths, gaps = widths_and_gaps(["GND", "SB", "SA"], height)
    assert widths == expected
    assert min(widths) >= max(VIA2_LANDING, MET2_RULE_WIDTH) and min(gaps) >= max(space, MET2_RULE_SPACE)


def test_row_too_low_for_its_tracks_is_refused():
    with pytest.raises(ValueError, match="too little for 3 tracks"):
        track_spans(["GND", "SB", "SA"], "GND", 0, 3 * MET2_SPACE + 4 * 395)


@pytest.mark.parametrize("pad, width", [(RISER_MAX - 10, RISER_MAX - 10), (RISER_MAX + 10, RISER_MAX)])
def test_riser_width(pad, width):
    left, right = riser_span(5000, pad)
    assert right - left == width and left + right == 10000


# bad input

@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_bad_device_layout_stops_with_one_line(tmp_path, fault):
    sizes = load_sizes(SIZES)
    (tmp_path / "place.py").write_text(klayout.place_py(sizes, "test drawing"))
    if fault == "garbled":
        folder = tmp_path / magic.DEVICE_FOLDER
        folder.mkdir(parents=True)
        for name in magic.unit_devices(sizes):
            (folder / f"{name}.gds").write_text("not a layout\n")
    result = under_klayout(["place.py"], tmp_path)
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 1 and len(lines) == 1, result.stderr
    first = next(iter(sizes.placement))
    assert lines[0].startswith(f"{magic.DEVICE_FOLDER}/dummy_{first}.gds is {fault.replace('garbled', 'unreadable')}")
    assert not (tmp_path / "build/gds").exists()
