from typing import get_args, get_origin

import pytest
from pydantic import BaseModel

from conftest import TARGET, VALID_SIZES, edited
from elemixsizer.errors import InputError
from elemixsizer.sizes import Sizes, load_sizes
from elemixsizer.target import Target, load_target
from elemixsizer.units import Bounds

# key, the bound's low and high ends, and a value just past each
TARGET_BOUNDS = [
    ("supply.vdd_v", 0.8, 1.95, 0.799, 1.951),
    ("rf.f_hz", 1e8, 2e10, 0.999e8, 2.001e10),
    ("rf.source_ohm", 1, 1e4, 0.99, 10001),
    ("lo.f_hz", 1e8, 2e10, 0.999e8, 2.001e10),
    ("lo.source_ohm", 1, 1e4, 0.99, 10001),
    ("lo.power_dbm", -30, 20, -30.01, 20.01),
    ("if.f_hz", 1e3, 1e8, 999, 1.001e8),
    ("if.load_ohm", 100, 1e7, 99.9, 1.001e7),
    ("if.load_cap_f", 1e-15, 1e-9, 0.999e-15, 1.001e-9),
    ("lo_feedthrough_limit_dbv", -200, 0, -200.01, 0.01),
]

SIZES_BOUNDS = [
    ("vdd_v", 0.8, 1.95, 0.799, 1.951),
    ("bias.ibias_ua", 0.1, 1e4, 0.099, 10000.1),
    ("bias.pair_ua", 0.1, 1e4, 0.099, 10000.1),
    ("bias.bleed_ua", 0.1, 1e4, 0.099, 10000.1),
    ("bias.quad_ua", 0.1, 1e4, 0.099, 10000.1),
    ("bias.lo_stack_ua", 0.1, 1e4, 0.099, 10000.1),
    ("bias.node_a_static_v", 0, 1.95, -0.001, 1.951),
    ("bias.node_a_lo_on_v", 0, 1.95, -0.001, 1.951),
    ("bias.load_drop_v", 0, 1.95, -0.001, 1.951),
    ("benches.expected_iip3_dbm", -40, 20, -40.01, 20.01),
    ("benches.coupling_pf", 0.1, 1000, 0.099, 1000.1),
    ("benches.slowest_tau_ns", 0.01, 1000, 0.0099, 1000.1),
    ("benches.settle_taus", 1, 100, 0, 101),
    ("benches.guess.node_a_v", 0, 1.95, -0.001, 1.951),
    ("benches.guess.if_v", 0, 1.95, -0.001, 1.951),
    ("benches.core.rf_bias_v", 0, 1.95, -0.001, 1.951),
    ("benches.core.lo_bias_v", 0, 1.95, -0.001, 1.951),
    ("benches.core.vbp_v", 0, 1.95, -0.001, 1.951),
    ("benches.core.load_ohm", 10, 1e6, 9.99, 1000001),
    ("transistors.M1.w", 0.42, 100, 0.419, 100.1),
    ("transistors.M1.l", 0.35, 20, 0.349, 20.01),
    ("transistors.M1.nf", 1, 64, 0, 65),
    ("transistors.M1.units", 1, 64, 0, 65),
    ("resistors.RL1.l", 0.5, 200, 0.499, 200.1),
    ("resistors.RL1.units", 1, 64, 0, 65),
]

# how the complaint of a bound begins, unlike that of a rule across fields on the same key
BOUND_WORDS = ("a value in", "a count")

CASES = [("target", TARGET, load_target, row) for row in TARGET_BOUNDS] + \
        [("sizes", VALID_SIZES, load_sizes, row) for row in SIZES_BOUNDS]


def bounded_keys(model, prefix=""):
    """Every bounded field of a model and the models inside it, with dictionary keys as *."""
    found = {}
    for name, field in model.model_fields.items():
        key = prefix + (field.alias or name)
        for item in field.metadata:
            if isinstance(item, Bounds):
                found[key] = (item.low, item.high)
        inner = field.annotation
        if get_origin(inner) is dict:
            inner, key = get_args(inner)[1], key + ".*"
        if isinstance(inner, type) and issubclass(inner, BaseModel):
            found.update(bounded_keys(inner, key + "."))
    return found


def generic(key):
    parts = key.split(".")
    if parts[0] in ("transistors", "resistors"):
        parts[1] = "*"
    return ".".join(parts)


@pytest.mark.parametrize("model, rows", [(Target, TARGET_BOUNDS), (Sizes, SIZES_BOUNDS)])
def test_every_bound_has_its_cases(model, rows):
    assert {generic(row[0]): (row[1], row[2]) for row in rows} == bounded_keys(model)


@pytest.mark.parametrize("kind, base, load, row", CASES, ids=[f"{case[0]}:{case[3][0]}" for case in CASES])
def test_just_past_each_end_is_refused(tmp_path, kind, base, load, row):
    key, low, high, below, above = row
    for value in (below, above):
        path = edited(base, tmp_path, {key: value})
        with pytest.raises(InputError) as caught:
            load(path)
        assert caught.value.key == key and caught.value.expected.startswith(BOUND_WORDS), value


@pytest.mark.parametrize("kind, base, load, row", CASES, ids=[f"{case[0]}:{case[3][0]}" for case in CASES])
def test_each_end_is_taken(tmp_path, kind, base, load, row):
    key, low, high, below, above = row
    for value in (low, high):
        path = edited(base, tmp_path, {key: value})
        try:
            load(path)
        except InputError as error:
            # a value at its end can still break a rule across fields
            assert not error.expected.startswith(BOUND_WORDS), (value, error)
