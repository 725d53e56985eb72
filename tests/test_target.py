import tomllib

import pytest

from conftest import CASES, ROOT, TARGET
from elemixsizer.target import load_target

LIMITS = ROOT / "signoff/gilbert_mixer.limits.toml"


def locked():
    return tomllib.loads(LIMITS.read_text())


def test_conditions_equal_every_locked_corner():
    conditions = load_target(TARGET)
    corners = locked()["corner"]
    assert len(corners) == 7
    for corner in corners:
        assert conditions.corner_params() == pytest.approx(corner["params"]), corner["name"]
        assert conditions.supply.vdd_v == corner["vdd"]


def test_lo_source_equals_rf_source():
    conditions = load_target(TARGET)
    assert conditions.lo.source_ohm == conditions.rf.source_ohm


def test_current_budget_is_the_supply_current_row():
    rows = {row["name"]: row for row in locked()["spec"]}
    assert load_target(TARGET).supply.current_budget_ma == rows["supply_current"]["max"]


@pytest.mark.parametrize("case, key", [
    ("target_missing_key.yaml", "lo.power_dbm"),
    ("target_wrong_unit.yaml", "rf.f_hz"),
    ("target_garbled.yaml", "line 7"),
    ("target_high_supply.yaml", "supply.vdd_v"),
])
def test_bad_target_stops_with_one_line(tool, case, key):
    result = tool("target", CASES / case)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert case in lines[0] and key in lines[0]
    assert result.stdout == ""


def test_missing_target_file_stops(tool, tmp_path):
    result = tool("target", tmp_path / "absent.yaml")
    assert result.returncode == 2
    assert "absent.yaml" in result.stderr


def test_default_target_prints_conditions(tool):
    result = tool("target", TARGET)
    assert result.returncode == 0
    assert "f_lo = 1.845e+09" in result.stdout
