from pathlib import Path

import pytest

from dipsel.char import plans
from dipsel.char.benches import BenchError, logical_lines, read_subckt
from dipsel.char.cells import cell
from dipsel.char.ngspice import COMMAND_LIMIT, Session, SimulationError, problems
from dipsel.char.waves import ramp_time

CASES = Path(__file__).parent / "cases"
LATCH = CASES / "char_latch.sp"
ETA0 = "Warning: Eta0 = -0.0261666 is negative."


# SUBCIRCUIT READER

def test_ports_and_inner_nets():
    ports, inner = read_subckt(LATCH, "dipsel__plat_1")

    assert ports == ["D", "PULSE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert inner == ["d_b", "fn", "pulse_b", "s", "s_b"]


def test_other_subcircuit_is_read_alone():
    ports, inner = read_subckt(LATCH, "sky130_fd_sc_hd__inv_1")

    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert inner == []


def test_continuation_and_comment_lines():
    lines = [line.split() for line in logical_lines(LATCH.read_text())]

    assert not any(words[0].startswith(("*", "+")) for words in lines)
    assert ["X4", "s", "s_b", "fn", "VNB"] in [words[:5] for words in lines]
    assert len(lines) == 13


def test_missing_netlist_fails():
    with pytest.raises(BenchError, match="does not exist"):
        read_subckt(CASES / "char_absent.sp", "dipsel__plat_1")


def test_missing_subcircuit_fails():
    with pytest.raises(BenchError, match="holds no subcircuit dipsel__plat_2"):
        read_subckt(LATCH, "dipsel__plat_2")


@pytest.mark.parametrize("case, message", [
    ("char_unknown_device", "cannot read 'L0 s d_b 1n'"),
    ("char_short_device", "fewer than 4 nodes"),
])
def test_garbled_device_line_fails(case, message):
    with pytest.raises(BenchError, match=message):
        read_subckt(CASES / ("%s.sp" % case), "dipsel__plat_1")


# NGSPICE OUTPUT

def test_clean_output_has_no_problem():
    lines = ["Note: No compatibility mode selected!", "Circuit: * dipsel characterisation of dipsel__plat_1",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "Initial Transient Solution",
             "No. of Data Rows : 2011", "stdout v(b)[10] = 9.671818e-06"]
    assert problems(lines) == []


@pytest.mark.parametrize("line", [ETA0, "stdout " + ETA0, "stderr " + ETA0])
def test_eta0_note_is_let_through(line):
    assert problems([line]) == []


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node xdut.s",
    "stderr Warning: singular matrix:  check node xdut.fn",
    "stderr Error: could not find a valid modelname",
    "Error: unknown subckt: xdut d pulse vgnd vnb vpb vpwr q dipsel__plat_1",
    "Warning: Pd = 0 is less than W.",
    ETA0 + " Vth0 is clipped",
    "Warning: Eta0 = -0.0261666 is too large.",
])
def test_problem_is_caught(line):
    assert len(problems([ETA0, line, "No. of Data Rows : 2011"])) == 1


# COMMAND LENGTH

def test_session_refuses_a_command_past_the_buffer():
    session = Session()
    session.command("echo " + "x" * (COMMAND_LIMIT - len("echo ")))
    with pytest.raises(SimulationError, match="longer than ngspice"):
        session.command("echo " + "x" * (COMMAND_LIMIT + 1 - len("echo ")))


def test_longest_stimulus_fits_the_buffer():
    flop = cell("sky130_fd_sc_hd__dfxtp_1")
    timing = plans.Timing(0.6e-9)
    span = 2 * ramp_time(1.5e-9) + 2 * timing.clock_to_q + timing.settle
    plan, _ = plans.constraints(flop, 1.95, 1.5e-9, 1.5e-9, timing, [span] * 4)
    assert max(len(wave.alter("vin_clk")) for wave in plan.waves.values()) < COMMAND_LIMIT
