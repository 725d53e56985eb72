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
    (".subckt cell A B\nX1 A G A A nfet w=1\nC1 A B\n.ends\n", "an unread line"),
    (".subckt cell A B\nX1 A G A A nfet w=1\nL1 A B 1n\n.ends\n", "an unread line"),
    (".subckt cell A B\nX1 A G A A nfet w\n.ends\n", "not NAME=VALUE"),
    (".subckt cell A B\nX1 A G A A nfet w=1\n", "no whole .subckt"),
    ("R1 A B 10\n.subckt cell A B\n.ends\n", "outside the subcircuit"),
])
def test_a_garbled_netlist_fails(tmp_path, text, complaint):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=complaint):
        parasitics.read(path)


def test_a_missing_netlist_fails_on_the_command_line(tmp_path, capsys):
    assert parasitics.main(["couplings", str(tmp_path / "none.spice"), "A:B"]) == 1
    assert "missing" in capsys.readouterr().err


def test_the_command_line_prints_figures(capsys):
    assert parasitics.main(["resistance", str(NETWORK), "A:G1", "A:G1,G2"]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["A G1 30.000 ohm mean of 1, 30.000 ohm joined",
                                                       "A G1,G2 30.000 ohm mean of 2, 20.000 ohm joined"]
    assert parasitics.main(["couplings", str(NETWORK), "B:A"]) == 0
    assert capsys.readouterr().out == "B A 3.000 fF\n"


def test_tying_moves_only_the_named_terminals(network):
    bulk = parasitics.tied(network, {"G1"}, "b")
    assert [device["b"] for device in bulk.devices] == ["B", "B__2"]
    drains = parasitics.tied(network, {"G1", "G2"}, net="A")
    assert [device["d"] for device in drains.devices] == ["A", "A"]
    assert parasitics.effective_resistance(drains, "A", {"A__2"}) == pytest.approx(30)


def test_removing_capacitance_of_one_net(network):
    assert parasitics.couplings(parasitics.without_capacitance(network, {"G1"})) == pytest.approx({("A", "B"): 3.0})
    assert parasitics.without_capacitance(network).capacitors == []
