from pathlib import Path

import pytest

from dipsel.strike.bench import check_storage, plan
from dipsel.strike.circuit import Pair, StrikeError, adjacent_pairs, read_circuit, same_value_pairs
from dipsel.strike.states import latch_states, polarity

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "dipsel__dplat_1.cdl"
RING = ("X0", "X1", "X2", "X3")


def pairs_by_state(path, cell):
    circuit = read_circuit(path, cell)
    return {state.label: adjacent_pairs(circuit, RING, state.values) for state in latch_states(circuit, (RING,))}


# DEVICES

def test_schematic_devices_and_nets():
    circuit = read_circuit(SCHEMATIC, "dipsel__dplat_1")

    assert len(circuit.devices) == 24
    assert sum(device.kind == "p" for device in circuit.devices) == 10
    assert {"x0", "x1", "x2", "x3", "d_b", "d_n", "d_buf", "pulse", "q"} <= circuit.nets
    assert [device for device in circuit.devices if device.name == "XP11"][0].gate == "x0"


def test_extracted_netlist_with_continued_header():
    circuit = read_circuit(CASES / "strike_dplat_extracted.spice", "dipsel__dplat_1")

    assert circuit.ports == ("D", "PULSE", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert len(circuit.devices) == 16
    assert "x2" in circuit.nets and "d_b" in circuit.nets


def test_unreadable_element_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A VGND VPWR\nC1 A VGND 1f\nQ1 A VGND VPWR npn\n.ends\n")

    with pytest.raises(StrikeError, match="cannot read 'Q1 A VGND VPWR npn'"):
        read_circuit(netlist, "cell")


# STORAGE NODES

def test_storage_nodes_match_without_case():
    schematic = read_circuit(SCHEMATIC, "dipsel__dplat_1")

    check_storage((RING,), schematic, read_circuit(CASES / "strike_dplat_extracted.spice", "dipsel__dplat_1"))


def test_netlist_without_a_storage_node_fails():
    schematic = read_circuit(SCHEMATIC, "dipsel__dplat_1")
    netlist = read_circuit(CASES / "strike_dplat_no_x2.spice", "dipsel__dplat_1")

    with pytest.raises(StrikeError, match="storage node X2 is no net of dipsel__dplat_1 in .*strike_dplat_no_x2"):
        check_storage((RING,), schematic, netlist)


def test_schematic_without_a_storage_node_fails():
    schematic = read_circuit(SCHEMATIC, "dipsel__dplat_1")

    with pytest.raises(StrikeError, match="storage node X4 is no net"):
        check_storage((("X1", "X2", "X3", "X4"),), schematic, schematic)


# STORED STATES

def test_nodes_written_from_d_hold_one_after_d_is_one():
    states = latch_states(read_circuit(SCHEMATIC, "dipsel__dplat_1"), (RING,))

    assert [(state.label, state.values, state.inputs) for state in states] == [
        ("D=1", {"X0": 1, "X1": 0, "X2": 1, "X3": 0}, {"D": 1}),
        ("D=0", {"X0": 0, "X1": 1, "X2": 0, "X3": 1}, {"D": 0}),
    ]


def test_states_follow_the_access_devices_not_the_numbering(tmp_path):
    text = SCHEMATIC.read_text()
    for node, old, new in (("X0", "D_BUF", "D_B"), ("X1", "D_B", "D_BUF"), ("X2", "D_BUF", "D_B"),
                           ("X3", "D_B", "D_BUF")):
        old, new = "%s PULSE %s VNB" % (node, old), "%s PULSE %s VNB" % (node, new)
        assert old in text
        text = text.replace(old, new)
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(text)

    states = latch_states(read_circuit(swapped, "dipsel__dplat_1"), (RING,))

    assert states[0].values == {"X0": 0, "X1": 1, "X2": 0, "X3": 1}


@pytest.mark.parametrize("ring, message", [
    (("X0", "X2", "X1", "X3"), "X0 and X2 of dipsel__dplat_1 are both written with the value of D"),
    (("X0", "X1", "X2", "Q"), "storage node Q of dipsel__dplat_1 has 0 access nfets"),
])
def test_ring_that_cannot_store_fails(ring, message):
    with pytest.raises(StrikeError, match=message):
        latch_states(read_circuit(SCHEMATIC, "dipsel__dplat_1"), (ring,))


def test_write_nets_follow_the_inverters_from_d():
    circuit = read_circuit(SCHEMATIC, "dipsel__dplat_1")

    assert [polarity(circuit, net, "D") for net in ("d", "d_b", "d_n", "d_buf")] == [1, 0, 0, 1]


@pytest.mark.parametrize("net, message", [
    ("x0", "x0 of dipsel__dplat_1 is neither D nor the output of an inverter chain"),
    ("pulse", "pulse of dipsel__dplat_1 is neither D nor"),
])
def test_net_not_made_from_d_by_inverters_fails(net, message):
    with pytest.raises(StrikeError, match=message):
        polarity(read_circuit(SCHEMATIC, "dipsel__dplat_1"), net, "D")


def test_loop_of_inverters_fails():
    circuit = read_circuit(CASES / "strike_inverter_loop.cdl", "strike_inverter_loop")

    with pytest.raises(StrikeError, match="a of strike_inverter_loop is neither D nor"):
        polarity(circuit, "a", "D")


# ADJACENT PAIRS

def test_schematic_pairs_come_from_the_gates():
    found = pairs_by_state(SCHEMATIC, "dipsel__dplat_1")

    assert found == {
        "D=1": [Pair("X1", "X0", False), Pair("X1", "X2", True), Pair("X3", "X2", False), Pair("X3", "X0", True)],
        "D=0": [Pair("X0", "X1", True), Pair("X2", "X1", False), Pair("X2", "X3", True), Pair("X0", "X3", False)],
    }


def test_ring_numbered_the_other_way_swaps_sensitive_pairs_and_controls():
    schematic = pairs_by_state(SCHEMATIC, "dipsel__dplat_1")
    reversed_ring = pairs_by_state(CASES / "strike_reversed.cdl", "strike_reversed")

    for label in ("D=1", "D=0"):
        assert [(pair.low, pair.high) for pair in reversed_ring[label]] == [
            (pair.low, pair.high) for pair in schematic[label]]
        assert [pair.sensitive for pair in reversed_ring[label]] == [not pair.sensitive for pair in schematic[label]]
    assert [pair for pair in reversed_ring["D=1"] if pair.sensitive] == [Pair("X1", "X0", True),
                                                                         Pair("X3", "X2", True)]


def test_same_value_pairs_of_a_ring():
    assert same_value_pairs(RING) == [("X0", "X2"), ("X1", "X3")]


def test_plan_of_the_schematic():
    circuit = read_circuit(SCHEMATIC, "dipsel__dplat_1")
    found = plan(circuit, (RING,), latch_states(circuit, (RING,)))

    assert len(found.singles) == 8 and len(found.pairs) == 4
    assert sum(pair.sensitive for pair, _ in found.adjacent) == 4 and len(found.adjacent) == 8
    assert len(found.searches) == 16 and found.partners == 8
    assert [search.label for search in found.searches[8:12]] == [
        "X2 with X0 at 100 fC", "X0 with X2 at 100 fC", "X3 with X1 at 100 fC", "X1 with X3 at 100 fC"]
    pair, copy = found.adjacent[1]
    assert copy.strikes == ((pair.low, 100e-15), (pair.high, 100e-15))
    assert copy.state.values[pair.low] == 0 and copy.state.values[pair.high] == 1
