import math
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies/postlayout"))

import assemble  # noqa: E402
import compare  # noqa: E402
import settling  # noqa: E402


def write_runs(folder, runs):
    for (bench, corner), figures in runs.items():
        run = folder / bench / corner
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures))
    return folder


REFERENCE = {("conv", "tt"): [("gain_db", 16.0), ("gain_db", 16.05), ("iip3_dbm", -7.4)],
             ("dc", "tt"): [("idd_ma", 2.44), ("sa_v", 0.487), ("iq_change_pct", 4.76), ("vr_vm_mv", -3.4)]}


def other_runs(**changes):
    runs = {key: [(name, changes.get(name, value)) for name, value in figures] for key, figures in REFERENCE.items()}
    return runs


# tolerances

@pytest.mark.parametrize("name, value, within", [
    ("iip3_dbm", -7.4 + 0.049, True), ("iip3_dbm", -7.4 + 0.051, False),
    ("idd_ma", 2.44 * 1.0049, True), ("idd_ma", 2.44 * 0.9949, False),
    ("sa_v", 0.487 - 0.000099, True), ("sa_v", 0.487 + 0.000101, False),
    ("iq_change_pct", 4.76 + 0.49, True), ("iq_change_pct", 4.76 - 0.51, False),
    ("vr_vm_mv", -3.4 + 0.099, True), ("vr_vm_mv", -3.4 - 0.101, False),
])
def test_a_figure_just_past_its_tolerance(tmp_path, capsys, name, value, within):
    write_runs(tmp_path / "a", REFERENCE)
    write_runs(tmp_path / "b", other_runs(**{name: value}))
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == (0 if within else 1)
    assert ("| NO |" in capsys.readouterr().out) != within


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_the_largest_difference_is_named_in_either_order(tmp_path, capsys, first, second):
    reference = {("conv", "tt"): [("gain_db", 16.0)], ("conv", "ss_hot"): [("gain_db", 15.0)]}
    other = {("conv", "tt"): [("gain_db", 16.0 + first)], ("conv", "ss_hot"): [("gain_db", 15.0 + second)]}
    write_runs(tmp_path / "a", reference)
    write_runs(tmp_path / "b", other)
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    worst = "ss_hot" if second > first else "tt"
    assert f"largest dB: +0.03 (gain_db, conv at {worst})" in capsys.readouterr().out


def test_relative_comparison_judges_voltages_in_per_cent(tmp_path):
    write_runs(tmp_path / "a", REFERENCE)
    write_runs(tmp_path / "b", other_runs(sa_v=0.487 * 1.0009))
    arguments = [str(tmp_path / "a"), str(tmp_path / "b"), "--bench", "dc", "--relative"]
    assert compare.main(arguments + ["--pct", "0.1"]) == 0
    assert compare.main(arguments + ["--pct", "0.08"]) == 1


@pytest.mark.parametrize("damage", ["missing run", "garbled line", "not a number", "other figures", "unknown kind"])
def test_missing_or_garbled_runs_fail(tmp_path, capsys, damage):
    write_runs(tmp_path / "a", REFERENCE)
    runs = other_runs()
    if damage == "missing run":
        del runs[("dc", "tt")]
    elif damage == "other figures":
        runs[("dc", "tt")] = runs[("dc", "tt")][:-1]
    write_runs(tmp_path / "b", runs)
    log = tmp_path / "b/conv/tt/post.log"
    if damage == "garbled line":
        log.write_text(log.read_text() + "measure: no tone\n")
    elif damage == "not a number":
        log.write_text(log.read_text().replace("-7.4", "-7.4.1"))
    elif damage == "unknown kind":
        for folder in ("a", "b"):
            path = tmp_path / folder / "conv/tt/post.log"
            path.write_text(path.read_text() + "ratio = 1.0\n")
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "b")]) == 2
    (line,) = capsys.readouterr().err.splitlines()
    assert line.startswith("compare: ")


def test_a_folder_without_runs_fails(tmp_path):
    write_runs(tmp_path / "a", REFERENCE)
    (tmp_path / "empty").mkdir()
    assert compare.main([str(tmp_path / "a"), str(tmp_path / "empty")]) == 2


# settling

BLOCK_S = 37 / 1.845e9


def test_time_constant_of_a_known_decay():
    # by hand: steps of a decay with tau = 73 ns shrink by exp(-20.054 / 73) = 0.760 a block
    values = [0.5 - 3e-3 * math.exp(-index * BLOCK_S / 73e-9) for index in range(40)]
    tau, steps = settling.time_constant(values, BLOCK_S, 2e-7)
    assert tau == pytest.approx(73e-9, rel=1e-6)
    assert steps[1] / steps[0] == pytest.approx(0.760, abs=1e-3)


def test_a_settled_or_ringing_node_has_no_time_constant():
    flat = [0.5] * 40
    assert settling.time_constant(flat, BLOCK_S, 2e-7)[0] is None
    ringing = [0.5 + 1e-3 * (-0.9) ** index for index in range(40)]
    assert math.isnan(settling.time_constant(ringing, BLOCK_S, 2e-7)[0])


# assembly

def test_a_core_with_other_ports_is_refused(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt gilbert_core VDD GND RFP RFN LOP LON IFN IFP VBP SA SB\n.ends\n")
    with pytest.raises(SystemExit, match="ports"):
        assemble.core_netlist(netlist)


def test_another_sizing_replaces_both_cells(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("* block\n.subckt gilbert_mixer A\nXM1 A A A A nfet w=2\n.ends\n"
                       ".subckt gilbert_core " + assemble.PORTS + "\nXM1 SA RFP GND GND nfet w=3\n.ends\n.end\n")
    source = tmp_path / "source"
    source.mkdir()
    (source / "cells.spice").write_text(".subckt gilbert_core " + assemble.PORTS + "\nXM1 w=1\n.ends gilbert_core\n"
                                        ".subckt gilbert_mixer A\nXM1 w=1\n.ends gilbert_mixer\n")
    spiceinit = tmp_path / "spiceinit"
    spiceinit.write_text("")
    assemble.prepare(source, spiceinit, tmp_path / "run", None, "deck", assemble.block_cells(netlist))
    cells = (tmp_path / "run/cells.spice").read_text()
    assert "w=1" not in cells and "nfet w=2" in cells and "nfet w=3" in cells

    # an extracted core then goes in place of the sizing's own
    core = tmp_path / "core.spice"
    core.write_text(".subckt gilbert_core " + assemble.PORTS + "\nX0 SA RFP GND GND nfet w=4\n.ends gilbert_core\n")
    assemble.prepare(source, spiceinit, tmp_path / "run", core, "deck", assemble.block_cells(netlist))
    cells = (tmp_path / "run/cells.spice").read_text()
    assert "nfet w=2" in cells and "nfet w=4" in cells and "nfet w=3" not in cells
    assert cells.count(".subckt gilbert_core") == 1


def test_a_sizing_without_the_core_is_refused(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(".subckt gilbert_mixer A\nXM1 A A A A nfet w=2\n.ends\n")
    with pytest.raises(SystemExit, match="no single .subckt gilbert_core"):
        assemble.block_cells(netlist)


def test_a_held_net_gets_its_source_inside_the_block_only():
    text = (".subckt gilbert_mixer VDD GND\nXMA6 VBP AO GND GND nfet w=12\nXMA7 VBP VBP VDD VDD pfet w=4\n.ends\n"
            ".subckt gilbert_core VDD GND\nXM7 SA VBP VDD VDD pfet w=64\n.ends\n")
    held = assemble.held(text, {"VBP": 0.8228, "AO": 0.63})
    block, core = held.split(".subckt gilbert_core")
    assert "Vhold_VBP VBP GND 0.8228\nVhold_AO AO GND 0.63\n.ends" in block
    assert "Vhold" not in core
    with pytest.raises(SystemExit, match="no net VM"):
        assemble.held(text, {"VM": 0.45})


def test_a_deck_edit_must_match_once():
    deck = ".param t_step={1/(48*f_lo)} t_settle=300n t_stop={t_settle+400n}\n"
    assert "t_step={1/(32*f_lo)}" in assemble.edited(deck, {"steps": 32})
    assert "t_settle=600n " in assemble.edited(deck, {"settle_ns": 600})
    with pytest.raises(SystemExit, match="steps"):
        assemble.edited(deck + deck, {"steps": 32})
    with pytest.raises(SystemExit, match="settle_ns"):
        assemble.edited(".param t_settle=300n\n", {"settle_ns": 600})


@pytest.mark.parametrize("line, void", [
    ("doAnalyses: TRAN:  Timestep too small; time = 3.1e-07", True),
    ("Error: no such vector v(sx)", True),
    ("Warning: singular matrix:  check node xdut.vm", True),
    ("Using KLU as Direct Linear Solver", False),
    ("Note: Compatibility modes selected: hs a", False),
])
def test_a_log_that_voids_the_run(line, void):
    assert bool(assemble.VOID.search(f"Circuit: * run at tt\n{line}\n")) == void


def test_settled_after_the_last_block_out_of_tolerance():
    # the third block is 0.11 mV off the last and the fourth 0.09 mV, so the node counts as settled from block 4
    values = [0.5, 0.4995, 0.40011, 0.40009, 0.4]
    assert settling.settled_after(values, BLOCK_S, 1e-4) == pytest.approx(3 * BLOCK_S)
    assert settling.settled_after([0.4] * 5, BLOCK_S, 1e-4) == 0
