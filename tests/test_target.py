import tomllib

import pytest

from conftest import DROP, ROOT, TARGET, edited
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


def test_target_rows_equal_the_specification():
    assert load_target(TARGET).differences(locked()) == []


def limits_with(row_name, **changes):
    limits = locked()
    row = next(row for row in limits["spec"] if row["name"] == row_name)
    for key, value in changes.items():
        if value is DROP:
            del row[key]
        else:
            row[key] = value
    return limits


# a limit just past the target's on either side, and a row that only one of the two holds
DRIFTED = {
    "gain raised": limits_with("gain", min=15.01),
    "gain lowered": limits_with("gain", min=14.99),
    "current raised": limits_with("supply_current", max=4.01),
    "current lowered": limits_with("supply_current", max=3.99),
    "offset mean's max": limits_with("offset_mean", max=2.01),
    "offset mean's min": limits_with("offset_mean", min=-1.99),
    "max added": limits_with("iip3", max=20),
    "unit": limits_with("iip3", unit="dBV"),
    "stretch dropped": limits_with("area", stretch=DROP),
    "binding made stretch": limits_with("offset_sigma", stretch=True),
    "row renamed": limits_with("nf_ssb", name="nf_dsb"),
}


@pytest.mark.parametrize("case", DRIFTED)
def test_a_drifted_row_is_named(case):
    lines = load_target(TARGET).differences(DRIFTED[case])
    assert len(lines) == (2 if case == "row renamed" else 1), lines


def test_a_row_missing_from_either_side_is_named(tmp_path):
    limits = locked()
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "gain"]
    assert load_target(TARGET).differences(limits) == ["gain: in the target, not in the specification"]
    target = load_target(edited(TARGET, tmp_path, {"rows.iip3": DROP}))
    assert target.differences(locked()) == ["iip3: in the specification, not in the target"]


@pytest.mark.parametrize("spec", [[], [{"min": 15}], [{"name": "gain", "min": "15"}], ["gain"]])
def test_garbled_specification_rows_are_refused(spec):
    with pytest.raises(ValueError):
        load_target(TARGET).differences({"spec": spec})


BAD_TARGETS = {
    "missing key": ({"lo.power_dbm": DROP}, "lo.power_dbm", "missing"),
    "unknown key": ({"rf.gain_db": 3}, "rf.gain_db", "no such key"),
    "kit": ({"kit": "nokit"}, "kit", "sky130A"),
    "block": ({"block": "gilbert_lna"}, "block", "gilbert_mixer"),
    "frequency in GHz": ({"rf.f_hz": 1.85}, "rf.f_hz", "in Hz"),
    "supply too high": ({"supply.vdd_v": 1.96}, "supply.vdd_v", "between 0.8 and 1.95"),
    "string for a number": ({"supply.vdd_v": "1.5"}, "supply.vdd_v", "number"),
    "bool for a number": ({"supply.vdd_v": True}, "supply.vdd_v", "number"),
    "row without a bound": ({"rows.gain": {"unit": "dB"}}, "rows.gain.min", "a min, a max or both"),
    "row's max under its min": ({"rows.offset_mean.max": -2.01}, "rows.offset_mean.max", "at least min"),
    "string for a limit": ({"rows.gain.min": "15"}, "rows.gain.min", "number"),
    "IF off the difference": ({"if.f_hz": 4.0e6}, "if.f_hz", "difference of rf.f_hz and lo.f_hz"),
}


@pytest.mark.parametrize("case", BAD_TARGETS)
def test_bad_target_stops_with_one_line(stops, tmp_path, case):
    changes, key, expected = BAD_TARGETS[case]
    path = edited(TARGET, tmp_path, changes, "target.yaml")
    code, lines, out = stops("target", path)
    assert code == 2 and len(lines) == 1 and out == ""
    assert lines[0].startswith(f"elemixsizer: {path}: {key}: ") and expected in lines[0]


TEXT_CASES = {
    "garbled": (lambda text: text.replace(b"rf:\n", b"rf: [\n"), "line", "well-formed YAML"),
    "repeated key": (lambda text: text + b"lo_feedthrough_limit_dbv: -30\n", "line 37", "is repeated"),
    "not UTF-8": (lambda text: text.replace(b"Gilbert", b"Gilb\xe9rt"), "byte", "UTF-8 text"),
}


@pytest.mark.parametrize("case", TEXT_CASES)
def test_bad_target_text_stops_with_one_line(stops, tmp_path, case):
    change, key, expected = TEXT_CASES[case]
    path = tmp_path / "target.yaml"
    path.write_bytes(change(TARGET.read_bytes()))
    code, lines, out = stops("target", path)
    assert code == 2 and len(lines) == 1 and out == ""
    assert f"{path}: {key}" in lines[0] and expected in lines[0]


def test_missing_target_file_stops(tool, tmp_path):
    result = tool("target", tmp_path / "absent.yaml")
    assert result.returncode == 2
    assert "absent.yaml" in result.stderr


def test_default_target_prints_conditions(tool):
    result = tool("target", TARGET)
    assert result.returncode == 0
    assert "f_lo = 1.845e+09" in result.stdout
