import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies/postlayout"))

import samples  # noqa: E402

NOMINAL = {"idd_ma": 2.78, "ifcm_v": 1.02, "vr_vm_mv": -3.4}


def write_samples(folder, values, nominal=NOMINAL):
    """values: one dict a sample of the figures that differ from the nominal run."""
    base = folder / "spec/dc"
    for name, figures in [("tt", nominal)] + [(f"tt_sample_{number}", {**nominal, **changes})
                                              for number, changes in enumerate(values, start=1)]:
        (base / name).mkdir(parents=True)
        (base / name / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return folder


def line_of(text, figure):
    (line,) = [line for line in text.splitlines() if line.startswith(f"| {figure} |")]
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("value, flagged", [(0.9499, True), (0.9501, False), (1.2001, True), (1.1999, False)])
def test_a_sample_just_past_its_row_is_named(tmp_path, capsys, value, flagged):
    write_samples(tmp_path, [{"ifcm_v": 1.0}, {"ifcm_v": value}, {"ifcm_v": 1.05}])
    assert samples.main([str(tmp_path), "dc"]) == 0
    cells = line_of(capsys.readouterr().out, "ifcm_v")
    assert cells[1] == "if_common_mode"
    assert cells[6] == ("2" if flagged else "none")


@pytest.mark.parametrize("first, second", [(-12.0, 11.0), (11.0, -12.0)])
def test_least_and_greatest_in_either_order(tmp_path, capsys, first, second):
    write_samples(tmp_path, [{"vr_vm_mv": first}, {"vr_vm_mv": 0.5}, {"vr_vm_mv": second}])
    assert samples.main([str(tmp_path), "dc"]) == 0
    cells = line_of(capsys.readouterr().out, "vr_vm_mv")
    least, greatest = (1, 3) if first < second else (3, 1)
    assert cells[3] == f"-12 ({least})" and cells[4] == f"11 ({greatest})"
    # by hand: mean -0.1667, squares 140.03, 0.44 and 124.69 over 2, so sigma 11.51
    assert cells[5] == "11.51"
    assert cells[6] == f"{min(least, greatest)}, {max(least, greatest)}"


@pytest.mark.parametrize("damage", ["missing log", "garbled line", "not a number", "not finite", "missing figure",
                                    "gap in samples"])
def test_missing_or_garbled_samples_fail(tmp_path, capsys, damage):
    write_samples(tmp_path, [{}, {}, {}])
    log = tmp_path / "spec/dc/tt_sample_2/post.log"
    if damage == "missing log":
        log.unlink()
    elif damage == "garbled line":
        log.write_text(log.read_text() + "measure: no tone\n")
    elif damage == "not a number":
        log.write_text(log.read_text().replace("1.02", "1.0.2"))
    elif damage == "not finite":
        log.write_text(log.read_text().replace("1.02", "nan"))
    elif damage == "missing figure":
        log.write_text("idd_ma = 2.78\n")
    else:
        (tmp_path / "spec/dc/tt_sample_2").rename(tmp_path / "spec/dc/tt_sample_7")
    assert samples.main([str(tmp_path), "dc"]) == 2
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("samples: ")


def test_a_figure_printed_twice_is_judged_at_each_place(tmp_path, capsys):
    base = tmp_path / "spec/conv"
    for name, values in [("tt", (18.7, 18.8)), ("tt_sample_1", (18.6, 14.9)), ("tt_sample_2", (18.9, 19.0))]:
        (base / name).mkdir(parents=True)
        (base / name / "post.log").write_text(f"gain_db = {values[0]}\ngain_db = {values[1]}\n")
    assert samples.main([str(tmp_path), "conv"]) == 0
    out = capsys.readouterr().out
    assert line_of(out, "gain_db (1 of 2)")[6] == "none"
    assert line_of(out, "gain_db (2 of 2)")[6] == "1"


@pytest.mark.parametrize("config", ["[[spec]]\nname = \"gain\"\nmin = 15\n", "[[spec\nname = 1\n"],
                         ids=["row without a figure", "unreadable"])
def test_a_garbled_configuration_fails(tmp_path, capsys, config):
    write_samples(tmp_path, [{}, {}])
    (tmp_path / "rows.toml").write_text(config)
    assert samples.main([str(tmp_path), "dc", "--config", str(tmp_path / "rows.toml")]) == 2
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("samples: ")
