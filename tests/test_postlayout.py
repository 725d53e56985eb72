import json
import math
import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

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


def write_blocks(path, rows, columns):
    """A wrdata file of the settling deck with 0.25 us steps, holding the given columns and 0 elsewhere."""
    names = ["time", *settling.NODES]
    lines = [" ".join(names)]
    for index in range(rows):
        values = {"time": index * 0.25e-6, **{name: column[index] for name, column in columns.items()}}
        lines.append(" ".join(f"{values.get(name, 0):.9e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


# 37 LO periods of 37 MHz are 1 us, so a block holds 4 steps
F_LO = 37e6


def test_block_means_of_a_step_and_a_ramp(tmp_path):
    # 12 rows are 11 steps, so two whole blocks (rows 0 to 4 and 4 to 8), and the last 3 steps are dropped
    step = [1, 1, 1, 1, 1, 3, 3, 3, 3, 5, 5, 5]
    ramp = [0.5 * index for index in range(12)]
    path = write_blocks(tmp_path / "settling.txt", 12, {"v(sa)": step, "v(sb)": ramp, "vload#branch": [-2e-3] * 12})
    means, block_s = settling.block_means(path, F_LO)
    assert block_s == pytest.approx(1e-6, rel=1e-12)

    # by hand: the step's second block is (1/2 + 3 + 3 + 3 + 3/2) / 4 = 2.75,
    # and the ramp's means are the midpoints of 0 to 2 and of 2 to 4
    assert means["v(sa)"] == pytest.approx([1, 2.75], abs=1e-12)
    assert means["v(sb)"] == pytest.approx([1, 3], abs=1e-12)
    assert means["vload#branch"] == pytest.approx([-2e-3, -2e-3], abs=1e-15)
    assert means["v(xdut.vx)"] == [0, 0]


@pytest.mark.parametrize("rows, blocks", [(9, 2), (8, None)])
def test_block_means_need_two_whole_blocks(tmp_path, rows, blocks):
    path = write_blocks(tmp_path / "settling.txt", rows, {})
    if blocks is None:
        with pytest.raises(SystemExit, match="fill 1 of the two blocks"):
            settling.block_means(path, F_LO)
    else:
        assert len(settling.block_means(path, F_LO)[0]["v(sa)"]) == blocks


@pytest.mark.parametrize("damage, message", [
    ("missing", "missing"), ("no column", "no column v\\(xdut.vbp\\)"), ("garbled line", "line 5"),
    ("one row", "fewer than two rows"), ("time backwards", "fill 0 of"),
])
def test_a_missing_or_garbled_settling_file_fails(tmp_path, damage, message):
    path = write_blocks(tmp_path / "settling.txt", 12, {})
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "no column":
        path.write_text(path.read_text().replace("v(xdut.vbp)", "v(xdut.vbq)"))
    elif damage == "garbled line":
        lines[4] = lines[4].replace("0.000000000e+00", "nan", 1)
    elif damage == "one row":
        lines = lines[:2]
    elif damage == "time backwards":
        lines = [lines[0], *reversed(lines[1:])]
    if damage in ("garbled line", "one row", "time backwards"):
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit, match=f"^settling: .*{message}"):
        settling.block_means(path, F_LO)


def decay(tau):
    return [0.5 - 3e-3 * math.exp(-index * BLOCK_S / tau) for index in range(12)]


TABLE = {"v(grows)": [0.5 + 1e-3 * 1.2 ** index for index in range(12)], "v(slow)": decay(100e-9),
         "v(fast)": decay(50e-9), "v(rings)": [0.5 + 1e-3 * (-0.9) ** index for index in range(12)],
         "v(flat)": [0.5] * 12}


@pytest.mark.parametrize("order", [list(TABLE), list(reversed(TABLE))])
def test_the_table_puts_growth_first_and_settled_nodes_last(capsys, order):
    settling.print_table({name: TABLE[name] for name in order}, BLOCK_S)
    rows = [line.split(" | ")[:2] for line in capsys.readouterr().out.splitlines()[3:]]
    assert rows == [["| v(grows)", "inf"], ["| v(slow)", "100.0"], ["| v(fast)", "50.0"],
                    ["| v(rings)", "not monotonic"], ["| v(flat)", "settled"]]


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


STAND_IN = CASES / "postlayout"


def signoff_runs(folder):
    """signoff's schematic runs of dc at tt, as sim --schematic leaves them, on the resistor stand-in."""
    run = folder / "spec/dc/tt"
    run.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(STAND_IN / name, run)
    (folder / "spice").mkdir()
    shutil.copy(STAND_IN / "spiceinit", folder / "spice/.spiceinit")
    return folder


def stub_signoff(folder, monkeypatch, runs, status=0):
    """A signoff first on PATH that records its folder and arguments and copies the runs to --out."""
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\npwd > '{folder}/called'\necho \"$@\" >> '{folder}/called'\n"
                      "while [ \"$1\" != --out ]; do shift; done\n"
                      f"mkdir -p \"$(dirname \"$2\")\"\ncp -r '{runs}' \"$2\"\necho stub signoff\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder / "called"


def files(folder):
    return {str(path.relative_to(folder)) for path in folder.rglob("*") if path.is_file()}


RUN_FILES = {"dc/tt/" + name for name in ("run.sp", "cells.spice", "spice/.spiceinit", "run.log", "dc_on.txt",
                                          "dc_off.txt", "post.log", "result.json")}
SCHEMATIC_FILES = {"schematic.txt", "schematic/spec/dc/tt/run.sp", "schematic/spec/dc/tt/cells.spice",
                   "schematic/spice/.spiceinit"}


@pytest.mark.parametrize("given, core", [(True, True), (False, False)])
def test_the_assembly_runs_a_stand_in_into_its_own_folder(tmp_path, monkeypatch, capsys, given, core):
    assert assemble.ROOT == ROOT and (assemble.ROOT / assemble.CONFIG).is_file()
    decks = signoff_runs(tmp_path / "decks")
    called = stub_signoff(tmp_path / "bin", monkeypatch, decks)
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
    signoffs = files(decks)
    out = tmp_path / "out"
    arguments = ["assemble.py", "dc", "--out", str(out), "--settle-ns", "20"]
    arguments += ["--decks", str(decks)] * given + ["--core", str(STAND_IN / "core.spice")] * core
    monkeypatch.setattr(sys, "argv", arguments)
    assemble.main()

    # signoff is called from the root only when no decks are given
    if given:
        assert not called.exists() and files(out) == RUN_FILES
    else:
        command = f"sim {assemble.CONFIG} dc --schematic --corner tt --out {out / 'schematic'} -j 1"
        assert called.read_text() == f"{ROOT}\n{command}\n"
        assert files(out) == RUN_FILES | SCHEMATIC_FILES
        assert (out / "schematic.txt").read_text() == "stub signoff\n"
    assert files(tmp_path / "elsewhere") == set() and files(decks) == signoffs
    assert (decks / "spec/dc/tt/run.sp").read_text() == (STAND_IN / "run.sp").read_text()

    # by hand: 1.5 V over 1k, 1k and R5 puts sa at 0.5 V and 0.5 mA in a branch with R5 at 1k, and 0.75 V and 0.375 mA
    # at 2k, so Vload carries two branches and 0.5 mA through vr and vm (1.5 or 1.25 mA), and Vsupply 80 uA more
    run = out / "dc/tt"
    sa_v, iq_ua, idd_ma = (0.75, 625, 1.33) if core else (0.5, 750, 1.58)
    result = json.loads((run / "result.json").read_text())
    figures = {name: values[0] for name, values in result["figures"].items()}
    assert figures["sa_v"] == pytest.approx(sa_v, abs=1e-4)
    assert figures["iq_off_ua"] == pytest.approx(iq_ua, rel=1e-5)
    assert figures["idd_ma"] == pytest.approx(idd_ma, rel=1e-5)
    assert figures["vr_vm_mv"] == pytest.approx(500, rel=1e-5)
    assert figures["iref_ua"] == pytest.approx(80, rel=1e-5)
    assert result["core"] == (str(STAND_IN / "core.spice") if core else "schematic")
    assert ("R5 SA GND 2k" in (run / "cells.spice").read_text()) == core
    assert "t_settle=20n " in (run / "run.sp").read_text()
    assert "spiceinit read" in (run / "run.log").read_text()
    assert capsys.readouterr().out.startswith("dc tt: cpu ")


@pytest.mark.parametrize("given, status, message", [(True, 0, "no run of dc at tt"), (False, 1, "exited 1")])
def test_the_assembly_without_runs_fails(tmp_path, monkeypatch, given, status, message):
    (tmp_path / "empty").mkdir()
    stub_signoff(tmp_path / "bin", monkeypatch, tmp_path / "empty", status)
    arguments = ["assemble.py", "dc", "--out", str(tmp_path / "out")] + ["--decks", str(tmp_path / "empty")] * given
    monkeypatch.setattr(sys, "argv", arguments)
    with pytest.raises(SystemExit, match=f"^assemble: .*{message}"):
        assemble.main()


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
