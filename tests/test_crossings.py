import tomllib

from conftest import ROOT

LIMITS = ROOT / "signoff/gilbert_mixer.limits.toml"
SIGNOFF = ROOT / "signoff/gilbert_mixer.toml"
CROSSINGS = ROOT / "signoff/crossings.toml"
# the crossings that bound a row while the bias did not follow the poly sheet, run at every sign-off
BINDING = {"ss_hot_rc_low", "ss_hot_rc_high", "ff_cold_rc_high"}


def corners(path):
    return {corner["name"]: corner for corner in tomllib.loads(path.read_text())["corner"]}


def test_every_crossing_is_a_process_corner_with_its_resistors_and_capacitors_moved():
    specified = corners(LIMITS)
    signed = corners(SIGNOFF)
    crossings = corners(CROSSINGS)
    assert set(signed) == BINDING and not set(crossings) & BINDING
    crossings.update(signed)
    assert len(crossings) == 8
    for name, crossing in crossings.items():
        base, _, rc = name.rpartition("_rc_")
        assert base in specified, name
        assert rc in ("low", "high") and crossing["res"] == crossing["cap"] == rc, name
        for key in ("process", "vdd", "temp", "params"):
            assert crossing[key] == specified[base][key], (name, key)


def test_the_crossings_run_the_sign_off_configuration():
    assert tomllib.loads(CROSSINGS.read_text())["include"] == "signoff/gilbert_mixer.toml"
