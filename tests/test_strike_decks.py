from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from dipsel.char.ngspice import SimulationError
from dipsel.pulse.bench import read_subcircuit
from dipsel.strike import decks
from dipsel.strike.circuit import StrikeError
from dipsel.strike.decks import FC, Copy, Runner
from dipsel.strike.search import Search, bracketed, find
from dipsel.strike.states import HeldNodes, PulsedLatch, State

CASES = Path(__file__).parent / "cases"
NODES = CASES / "strike_nodes.spice"
VDD = 1.8
ONE = State("1", {"N": 1}, {})
ZERO = State("0", {"N": 0}, {})


def runner(tmp_path, cell, program="ngspice"):
    # The bare nodes hold no devices, so the header sets the corner's temperature and no models.
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n.temp 25\n.param vdd=%g\n" % VDD)
    return Runner("Bare %s at tt" % cell, header, read_subcircuit(NODES, cell), HeldNodes(), ("N",), VDD,
                  tmp_path / "work", str(program))


def search_node(tmp_path, cell):
    bench = runner(tmp_path, cell)
    with ThreadPoolExecutor(2) as pool:
        results, brackets = find([Search(ONE, "N")], lambda name, trials: bench.run(
            name, [search.copy(charge) for search, charge in trials]), pool)
    return results[0], brackets[0], bench


# HAND CALCULATION

def test_bare_node_flips_at_c_vdd_over_two(tmp_path):
    result, found, bench = search_node(tmp_path, "strike_node_10f")

    assert result.value == pytest.approx(10 * FC * VDD / 2, rel=0.02)
    assert bracketed(result, found)
    assert len(bench.runs) == 1 + 12 + 17


def test_both_strike_directions_move_a_node_by_q_over_c(tmp_path):
    copies = [Copy(state, (("N", charge * FC),)) for state in (ONE, ZERO) for charge in (8.8, 9.2)]

    assert runner(tmp_path, "strike_node_10f").run("both", copies) == [False, True, False, True]


@pytest.mark.parametrize("cell, text", [("strike_node_1f", "at or below 1 fC"), ("strike_node_1p2", "above 1000 fC")])
def test_node_just_past_each_end_of_the_range(tmp_path, cell, text):
    result, found, bench = search_node(tmp_path, cell)

    assert result.text == text
    assert bracketed(result, found)
    assert len(bench.runs) == 1 + 17


# STRIKE CHARGE

@pytest.mark.parametrize("share, carried", [(1.02, r"10[12]\.?\d* fC"), (0.98, r"9[78]\.?\d* fC")])
def test_strike_carrying_two_percent_off_fails(tmp_path, monkeypatch, share, carried):
    written = decks.strike_lines

    def scaled(name, node, value, charge, at, vpwr, vgnd):
        return written(name, node, value, share * charge, at, vpwr, vgnd)

    monkeypatch.setattr(decks, "strike_lines", scaled)
    with pytest.raises(StrikeError, match="strike on N of copy c0 carried %s, not 100 fC" % carried):
        runner(tmp_path, "strike_node_10f").run("scaled", [Copy(ONE, (("N", 100 * FC),))])


def test_strike_within_one_percent_passes(tmp_path, monkeypatch):
    written = decks.strike_lines
    monkeypatch.setattr(decks, "strike_lines", lambda name, node, value, charge, *rest: written(
        name, node, value, 1.005 * charge, *rest))

    assert runner(tmp_path, "strike_node_10f").run("close", [Copy(ONE, (("N", 100 * FC),))]) == [True]


# DECK

def test_deck_strikes_inside_a_copy_of_the_cell(tmp_path):
    text, names = runner(tmp_path, "strike_node_10f").deck("look", [Copy(ONE, (("N", 50 * FC),)),
                                                                     Copy(ZERO, (("N", 100 * FC),))])
    lines = text.splitlines()

    assert lines[lines.index(".subckt strike_node_10f_c1 VGND VPWR") + 2:][:5] == [
        "* STRIKES",
        "vstrike0 VPWR strike0_sense 0",
        "istrike0_rise strike0_sense n exp(0 0.00222222222 1e-10 5e-12 1 5e-12)",
        "istrike0_fall n strike0_sense exp(0 0.00222222222 1e-10 5e-11 1 5e-11)",
        ".ends",
    ]
    assert "istrike0_rise strike0_sense VGND exp(0 0.00111111111 1e-10 5e-12 1 5e-12)" in lines
    assert "xc1 0 vpwr strike_node_10f_c1" in lines and ".ic v(xc1.n)=0" in lines
    assert "meas tran c1_s0_charge integ i(v.xc1.vstrike0) from=1e-10 to=2.1e-09" in lines
    assert names == ["c0_n0_held", "c0_n0_judged", "c0_s0_charge", "c1_n0_held", "c1_n0_judged", "c1_s0_charge"]


def test_latch_copies_are_written_through_d(tmp_path):
    cell = read_subcircuit(Path(__file__).resolve().parents[1] / "cells" / "dipsel__dplat_1.cdl", "dipsel__dplat_1")
    state = State("D=0", {"X0": 0, "X1": 1, "X2": 0, "X3": 1}, {"D": 0})
    bench = Runner("Latch", tmp_path / "header.spice", cell, PulsedLatch(), ("X0", "X1", "X2", "X3"), 1.6, tmp_path)

    lines = bench.deck("look", [Copy(state, (("X1", 100 * FC),))])[0].splitlines()

    assert "vpulse pulse 0 pwl(0 0 1e-10 0 1.5e-10 1.6 1.15e-09 1.6 1.2e-09 0)" in lines
    assert "xc0 0 pulse 0 0 vpwr vpwr q_c0 dipsel__dplat_1_c0" in lines
    assert "meas tran c0_n3_judged find v(xc0.x3) at=4.175e-09" in lines
    assert "vstrike0 x1 strike0_sense 0" in lines


# NGSPICE OUTPUT

FAKE = CASES / "fake_ngspice"
HELD = "c0_n0_held = 1.8\nc0_s0_charge = 1.0002e-13\n"


@pytest.mark.parametrize("output, status, error, message", [
    (HELD + "c0_n0_judged = 1.8e", 0, SimulationError, "'c0_n0_judged = 1.8e', which is no number"),
    (HELD, 0, SimulationError, "printed no value for c0_n0_judged"),
    (HELD + "c0_n0_judged = 0.1\nc0_n0_judged = 0.1", 0, SimulationError, "printed c0_n0_judged twice"),
    (HELD + "c0_n0_judged = 0.1\nError: measure c0_n0_judged (FIND) : out of interval", 0, SimulationError,
     "out of interval"),
    (HELD + "c0_n0_judged = 0.1", 1, SimulationError, "exited with status 1"),
])
def test_garbled_or_failed_ngspice_run_fails(tmp_path, monkeypatch, output, status, error, message):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", output)
    monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))

    with pytest.raises(error, match=message):
        runner(tmp_path, "strike_node_10f", FAKE).run("fake", [Copy(ONE, (("N", 100 * FC),))])


@pytest.mark.parametrize("held, judged, outcome", [("1.8", "0.1", True), ("1.8", "1.7", False), ("0.7", "0.1", None),
                                                    ("0.7", "1.7", None)])
def test_copy_not_at_its_state_when_struck_is_neither_upset_nor_held(tmp_path, monkeypatch, held, judged, outcome):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", HELD.replace("1.8", held) + "c0_n0_judged = %s" % judged)

    assert runner(tmp_path, "strike_node_10f", FAKE).run("fake", [Copy(ONE, (("N", 100 * FC),))]) == [outcome]


def test_fake_run_that_prints_every_value_is_judged(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", HELD + "c0_n0_judged = 0.1")

    assert runner(tmp_path, "strike_node_10f", FAKE).run("fake", [Copy(ONE, (("N", 100 * FC),))]) == [True]
