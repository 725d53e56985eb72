import shutil

import pytest

from conftest import CASES, SIZES
from elemixsizer.errors import InputError
from elemixsizer.sizes import load_sizes

BAD_SIZES = [
    ("sizes_missing_key.yaml", "transistors.M3.l"),
    ("sizes_metres.yaml", "transistors.M1.l"),
    ("sizes_short_length.yaml", "transistors.M1.l"),
    ("sizes_garbled.yaml", "line 26"),
]


@pytest.mark.parametrize("case, key", BAD_SIZES)
def test_bad_sizes_stop_the_writers_with_one_line(tool, tmp_path, case, key):
    out = tmp_path / "views"
    result = tool("emit", CASES / case, "--out", out)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert case in lines[0] and key in lines[0]
    assert not out.exists() or not any(out.iterdir())


def test_bad_sizes_leave_earlier_views_untouched(tool, tmp_path):
    out = tmp_path / "views"
    assert tool("emit", SIZES, "--out", out).returncode == 0
    before = {path.name: path.read_text() for path in out.iterdir()}
    assert tool("emit", CASES / "sizes_missing_key.yaml", "--out", out).returncode == 2
    assert {path.name: path.read_text() for path in out.iterdir()} == before


def test_failing_writer_leaves_no_file(tmp_path, monkeypatch):
    from elemixsizer import __main__ as cli
    from elemixsizer.emit import klayout

    def broken(sizes, path):
        raise InputError(SIZES, "placement", "a writer that finishes")

    monkeypatch.setattr(klayout, "write_place_py", broken)
    out = tmp_path / "views"
    assert cli.main(["emit", str(SIZES), "--out", str(out)]) == 2
    assert not out.exists() or not any(out.iterdir())


def test_metres_are_named_as_such():
    with pytest.raises(InputError, match="looks like metres"):
        load_sizes(CASES / "sizes_metres.yaml")


def test_length_at_the_floor_is_accepted(tmp_path):
    text = (CASES / "sizes_short_length.yaml").read_text().replace("l: 0.349", "l: 0.35")
    path = tmp_path / "sizes.yaml"
    path.write_text(text)
    assert load_sizes(path).transistors["M1"].l == 0.35


def test_missing_sizes_file_stops(tool, tmp_path):
    result = tool("emit", tmp_path / "absent.yaml", "--out", tmp_path / "views")
    assert result.returncode == 2
    assert "absent.yaml" in result.stderr


def test_placement_must_hold_every_unit(tmp_path):
    text = SIZES.read_text().replace("rows: [[M1, M2, M2, M1]]", "rows: [[M1, M2, M2]]")
    path = tmp_path / "sizes.yaml"
    path.write_text(text)
    with pytest.raises(InputError, match="places M1 1 times"):
        load_sizes(path)
