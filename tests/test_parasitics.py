import pytest

from conftest import CASES
from elemixsizer import parasitics
from elemixsizer.parasitics import NetlistError

NETWORK = CASES / "parasitics_network.spice"


@pytest.fixture
def network():
    return parasitics.read(NETWORK)


def test_series_and_parallel_resistance_by_hand(network):
    # A__1 is 10 ohm from A and 20 ohm from A__2, so the device at A__2 is 30 ohm away
    assert parasitics.effective_resistance(network, "A", {"A__2"}) == pytest.approx(30)

    # the device at A__3 sits behind 40 ohm in parallel with 40 ohm, after A__1
    assert parasitics.effective_resistance(network, "A", {"A__3"}) == pytest.approx(10 + 20)

    # both ends joined: 10 ohm, then 20 ohm to A__2 beside 20 ohm to A__3
    assert parasitics.effective_resistance(network, "A", {"A__2", "A__3"}) == pytest.approx(20)


def test_terminals_follow_the_gate_net(network):
    assert parasitics.terminals(network, "A", {"G1"}) == {"A__2"}
    assert parasitics.terminals(network, "A", {"G2"}) == {"A__3"}
    assert parasitics.terminals(network, "A", {"G1", "G2"}) == {"A__2", "A__3"}


def test_couplings_sum_the_pieces_of_each_net(network):
    totals = parasitics.couplings(network)
    assert totals[("A", "B")] == pytest.approx(3.0)
    assert totals[("B", "G1")] == pytest.approx(0.5)
    assert ("A", "A") not in totals


@pytest.mark.parametrize("first, second", [(("A", "B"), ("B", "G1")), (("B", "G1"), ("A", "B"))])
def test_evening_brings_each_pair_to_the_mean(network, first, second):
    evened = parasitics.couplings(parasitics.evened(network, [[first, second]]))
    assert evened[("A", "B")] == pytest.approx(1.75)
    assert evened[("B", "G1")] == pytest.approx(1.75)


def test_shorting_one_net_keeps_the_others(network):
    shorted = parasitics.without_resistance(network, {"B"})
    assert parasitics.effective_resistance(shorted, "A", {"A__2"}) == pytest.approx(30)
    whole = parasitics.without_resistance(network)
    assert whole.resistors == []
    assert {device["d"] for device in whole.devices} == {"A"}


def test_an_edited_copy_reads_back(network, tmp_path):
    copy = tmp_path / "copy.spice"
    copy.write_text(parasitics.spice(network, "copy"))
    again = parasitics.read(copy)
    assert parasitics.couplings(again) == pytest.approx(parasitics.couplings(network))
    assert parasitics.effective_resistance(again, "A", {"A__3"}) == pytest.approx(30)


def test_a_terminal_off_the_mesh_fails(network):
    with pytest.raises(NetlistError, match="not joined"):
        parasitics.effective_resistance(network, "A", {"A__9"})
    with pytest.raises(NetlistError, match="no device terminal"):
        parasitics.effective_resistance(network, "A", set())


@pytest.mark.parametrize("text, complaint", [
    ("", "no whole .subckt"),
    (".subckt cell A B\nR1 A B 10\n.ends\n", "no transistor"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nR1 A B ten\n.ends\n", "not a number"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nR1 A B 0\n.ends\n", "has the value"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nR1 A B -10\n.ends\n", "has the value"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nC1 A B -1f\n.ends\n", "has the value"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nC1 A B\n.ends\n", "an unread line"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nL1 A B 1n\n.ends\n", "an unread line"),
    (".subckt cell A B\nX1 A G A A nfet w\n.ends\n", "not NAME=VALUE"),
    (".subckt cell A B\nX1 A G A A\n.ends\n", ":2: a device without a model: X1 A G A A$"),
    (".subckt cell A B\nX1 A G A A nfet\n.ends other\n", ":3: .ends other does not match .subckt cell"),
    (".subckt cell A B\nX1 A G A A nfet w=1\n", "no whole .subckt"),
    ("R1 A B 10\n.subckt cell A B\n.ends\n", "outside the subcircuit"),
])
def test_a_garbled_netlist_fails(tmp_path, text, complaint):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=complaint):
        parasitics.read(path)


def test_a_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert parasitics.main(["couplings", str(tmp_path / "none.spice"), "A:B"]) == 2
    assert capsys.readouterr().err == f"parasitics: {tmp_path / 'none.spice'}: missing\n"


def test_the_command_line_prints_figures(capsys):
    assert parasitics.main(["resistance", str(NETWORK), "A:G1", "A:G1,G2"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["A G1 30.000 ohm mean of 1, 30.000 ohm joined",
                                                       "A G1,G2 30.000 ohm mean of 2, 20.000 ohm joined"]
    assert parasitics.main(["couplings", str(NETWORK), "B:A"]) == 0
    assert capsys.readouterr().out == "B A 3.000 fF\n"


def test_tying_moves_only_the_named_terminals(network):
    bulk = parasitics.tied(network, {"G1"}, "b")
    assert [device["b"] for device in bulk.devices] == ["B", "B__2", "B__3", "B"]
    drains = parasitics.tied(network, {"G1", "G2"}, net="A")
    assert [device["d"] for device in drains.devices] == ["A", "A", "A__1", "A"]
    assert parasitics.effective_resistance(drains, "A", {"A__2"}) == pytest.approx(30)


def test_removing_capacitance_of_one_net(network):
    assert parasitics.couplings(parasitics.without_capacitance(network, {"G1"})) == pytest.approx({("A", "B"): 3.0})
    assert parasitics.without_capacitance(network).capacitors == []


@pytest.mark.parametrize("pair", [("A", "B"), ("B", "A")])
def test_removing_one_coupling_keeps_the_others(network, pair):
    assert parasitics.couplings(parasitics.without_couplings(network, [pair])) == pytest.approx({("B", "G1"): 0.5})


def test_removing_a_coupling_that_does_not_exist_fails(network):
    with pytest.raises(NetlistError, match="no capacitance between A and G1"):
        parasitics.without_couplings(network, [("G1", "A")])


def test_terminals_at_unequal_resistance(capsys):
    # X3 sits on A__1, 10 ohm from the port, and X1 30 ohm away, so the mean is 20 ohm, not the 30 ohm maximum
    assert parasitics.main(["resistance", str(NETWORK), "A:G1,G3"]) == 0
    assert capsys.readouterr().out == "A G1,G3 20.000 ohm mean of 2, 10.000 ohm joined\n"
    assert parasitics.main(["resistance", str(NETWORK), "A:G3,G1"]) == 0
    assert capsys.readouterr().out == "A G3,G1 20.000 ohm mean of 2, 10.000 ohm joined\n"


def test_a_port_that_is_a_device_terminal(network, capsys):
    assert parasitics.effective_resistance(network, "A", {"A"}) == 0.0
    assert parasitics.main(["resistance", str(NETWORK), "A:G4", "A:G1,G4"]) == 0
    assert capsys.readouterr().out.splitlines() == ["A G4 0.000 ohm mean of 1, 0.000 ohm joined",
                                                    "A G1,G4 15.000 ohm mean of 2, 0.000 ohm joined"]


@pytest.mark.parametrize("text, value", [
    ("2f", 2e-15), ("2p", 2e-12), ("2n", 2e-9), ("2u", 2e-6), ("2m", 2e-3), ("2k", 2e3), ("2meg", 2e6), ("2MEG", 2e6),
    ("2g", 2e9), ("2t", 2e12), ("2mil", 50.8e-6), ("2e3", 2e3), ("2.5", 2.5), ("2kohm", 2e3), ("2Meg", 2e6),
])
def test_every_spice_suffix(text, value):
    assert parasitics.number(text, "case") == pytest.approx(value, rel=1e-12)


def test_couplings_refuse_a_net_that_does_not_exist(capsys):
    assert parasitics.main(["couplings", str(NETWORK), "A:B", "A:Q"]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == f"parasitics: {NETWORK}: A:Q: no such net Q\n"
    assert parasitics.main(["couplings", str(NETWORK), "A:G2"]) == 0
    assert capsys.readouterr().out == "A G2 0.000 fF\n"


REDUCE_MESH = CASES / "reduce_mesh.spice"


def resistor_between(netlist, first, second):
    found = [ohms for a, b, ohms in netlist.resistors if {a, b} == {first, second}]
    return found[0] if found else None


def test_exact_reduction_keeps_every_terminal_resistance():
    mesh = parasitics.read(REDUCE_MESH)
    exact = parasitics.reduced(mesh, 0)

    # A__1 carries only resistors, so it goes, and 5 + 5 ohm stand in for it
    assert "A__1" not in {node for a, b, _ in exact.resistors for node in (a, b)}
    assert resistor_between(exact, "A", "A__2") == pytest.approx(10)
    for port, end in (("A", "A__2"), ("A", "A__3"), ("B", "B__1")):
        assert parasitics.effective_resistance(exact, port, {end}) == pytest.approx(
            parasitics.effective_resistance(mesh, port, {end}), rel=1e-9)

    # by hand: 10 ohm beside 10 ohm plus the bypass
    assert parasitics.effective_resistance(exact, "A", {"A__2"}) == pytest.approx(1 / (1 / 10 + 1 / (10 + 1e5)))


@pytest.mark.parametrize("fraction, kept", [(0.99e-4, True), (1.01e-4, False)])
def test_a_weak_bypass_goes_just_past_its_share(fraction, kept):
    # the bypass carries 1e-5 S against the 0.1 S of each of its nodes, a share of 1e-4
    thinned = parasitics.reduced(parasitics.read(REDUCE_MESH), fraction)
    assert (resistor_between(thinned, "A__2", "A__3") is not None) == kept
    assert parasitics.effective_resistance(thinned, "A", {"A__2"}) == pytest.approx(10, rel=2e-4)


def test_the_only_path_of_a_net_stays():
    thinned = parasitics.reduced(parasitics.read(REDUCE_MESH), 0.5)
    assert resistor_between(thinned, "B", "B__1") == pytest.approx(1e6)
    assert parasitics.nets(thinned) == parasitics.nets(parasitics.read(REDUCE_MESH))


@pytest.mark.parametrize("fraction", [-0.1, 1.0])
def test_a_fraction_out_of_range_fails(fraction):
    with pytest.raises(NetlistError):
        parasitics.reduced(parasitics.read(REDUCE_MESH), fraction)


def test_reduce_on_the_command_line(tmp_path, capsys):
    output = tmp_path / "reduced.spice"
    assert parasitics.main(["reduce", str(REDUCE_MESH), str(output), "--fraction", "0"]) == 0
    assert output.read_text().startswith("* generated by python3 -m elemixsizer.parasitics reduce")
    assert len(parasitics.read(output).capacitors) == 1

    written = output.read_text()
    assert parasitics.main(["reduce", str(tmp_path / "none.spice"), str(output), "--fraction", "0"]) == 2
    assert parasitics.main(["reduce", str(REDUCE_MESH), str(output), "--fraction", "2"]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2 and all(line.startswith("parasitics: ") for line in lines)
    assert output.read_text() == written


@pytest.mark.parametrize("command", [
    ["reduce", "--fraction", "0"],
    ["edit"],
    ["edit", "--even", "A:B", "B:G1", "--no-resistance", "B", "--no-capacitance", "G1", "--tie", "G1:A",
     "--tie-bulk", "G1"],
])
def test_a_written_netlist_keeps_the_cell_and_its_ports(tmp_path, command):
    source = tmp_path / "core.spice"
    source.write_text(NETWORK.read_text().replace("cell", "gilbert_core"))
    output = tmp_path / "written.spice"
    assert parasitics.main([command[0], str(source), str(output), *command[1:]]) == 0
    written = parasitics.read(output)
    assert (written.cell, written.ports) == ("gilbert_core", ["A", "B", "G1", "G2", "G3", "G4"])
    assert output.read_text().endswith("\n.ends gilbert_core\n")


@pytest.mark.parametrize("group, missing", [
    ([("A", "G2"), ("A", "B"), ("B", "G2")], "between A and G2, nor between B and G2"),
    ([("G2", "B"), ("B", "A"), ("G2", "A")], "between B and G2, nor between A and G2"),
])
def test_evening_names_every_missing_pair(network, group, missing):
    with pytest.raises(NetlistError) as refusal:
        parasitics.evened(network, [group])
    assert str(refusal.value) == f"--even: no capacitance {missing}"
    with pytest.raises(NetlistError) as refusal:
        parasitics.without_couplings(network, group)
    assert str(refusal.value) == "--no-coupling: no capacitance between A and G2, nor between B and G2"


@pytest.mark.parametrize("flags, complaint", [
    (["--even", "A:G2", "A:B", "B:G2"], "--even: no capacitance between A and G2, nor between B and G2"),
    (["--no-resistance", "A", "Q"], "--no-resistance: no such net Q"),
    (["--no-capacitance", "A", "Q"], "--no-capacitance: no such net Q"),
    (["--tie", "G1,G9:A"], "--tie G1,G9:A: no device has the gate G9"),
    (["--tie", "G1:Q"], "--tie G1:Q: no such net Q"),
    (["--tie", "G1:G2"], "--tie G1:G2: no device on G1 has a terminal on G2"),
    (["--tie-bulk", "G1,G9"], "--tie-bulk G1,G9: no device has the gate G9"),
])
def test_an_edit_of_something_absent_writes_nothing(tmp_path, capsys, flags, complaint):
    fresh, older = tmp_path / "fresh.spice", tmp_path / "older.spice"
    older.write_text("older\n")
    for output in (fresh, older):
        assert parasitics.main(["edit", str(NETWORK), str(output), *flags]) == 2
        assert capsys.readouterr().err == f"parasitics: {NETWORK}: {complaint}\n"
    assert not fresh.exists() and older.read_text() == "older\n"
    assert sorted(tmp_path.iterdir()) == [older]


@pytest.mark.parametrize("paths, complaint", [
    (["A:G1", "Q:G1"], "Q:G1: no such net Q"),
    (["A:G1", "A:G1,G9"], "A:G1,G9: no device has the gate G9"),
])
def test_resistance_names_what_is_absent(capsys, paths, complaint):
    assert parasitics.main(["resistance", str(NETWORK), *paths]) == 2
    assert capsys.readouterr() == ("", f"parasitics: {NETWORK}: {complaint}\n")


def test_a_device_line_without_a_model_on_the_command_line(tmp_path, capsys):
    source = tmp_path / "short.spice"
    source.write_text(".subckt cell A B\nX1 A G A A\n.ends cell\n")
    assert parasitics.main(["reduce", str(source), str(tmp_path / "out.spice"), "--fraction", "0"]) == 2
    assert capsys.readouterr().err == f"parasitics: {source}:2: a device without a model: X1 A G A A\n"
    assert sorted(tmp_path.iterdir()) == [source]


def test_an_output_that_cannot_be_written_fails(tmp_path, capsys):
    folder = tmp_path / "folder"
    folder.mkdir()
    for output in (tmp_path / "none" / "out.spice", folder):
        assert parasitics.main(["reduce", str(REDUCE_MESH), str(output), "--fraction", "0"]) == 2
        assert capsys.readouterr().err.startswith(f"parasitics: {output}: not written")
    assert list(tmp_path.iterdir()) == [folder] and list(folder.iterdir()) == []


# the kit's poly resistors are devices of three terminals in an extracted block

BLOCK_WITH_A_RESISTOR = """.subckt block A B GND
X1 A__x1 G GND__m GND sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
X2 B__r1 A__r2 GND__m sky130_fd_pr__res_high_po_0p69 l=4.4
R1 A__x1 A 5
R2 A__r2 A 7
R3 B__r1 B 3
R4 GND__m GND 2
C1 A B 1e-15
.ends block
"""


def test_a_resistor_device_keeps_its_terminals_and_model(tmp_path):
    netlist = parasitics.parse(BLOCK_WITH_A_RESISTOR)
    transistor, resistor = netlist.devices
    assert (resistor["p"], resistor["n"], resistor["body"], resistor["model"]) == \
        ("B__r1", "A__r2", "GND__m", "sky130_fd_pr__res_high_po_0p69")
    assert parasitics.gated(netlist) == {"G"}
    assert parasitics.nets(netlist) == {"A", "B", "G", "GND"}

    # every node of the resistor joins its port's node, and its model stays whole
    shorted = parasitics.without_resistance(netlist)
    assert parasitics.spice(shorted, "note").splitlines()[3] == "X2 B A GND sky130_fd_pr__res_high_po_0p69 l=4.4"
    assert shorted.resistors == []
    assert parasitics.parse(parasitics.spice(shorted, "note")).devices == shorted.devices

    # the reduction keeps the resistor's terminal nodes
    kept = parasitics.reduced(netlist, 0.0)
    assert {node for first, second, _ in kept.resistors for node in (first, second)} >= {"B__r1", "A__r2", "GND__m"}
