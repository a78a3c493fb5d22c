from pathlib import Path

import numpy
import pytest

from dipsel.char import plans
from dipsel.char.benches import (FULL_PEAK, FULL_WIDTH, NS, PF, Bench, BenchError, RatedLoad, full_pulse,
                                 rated_load_lines, require_peak)
from dipsel.char.cells import CONSTRAINT_SLEWS, PULSE_LOADS, Cell, cell, corners
from dipsel.char.characterise import CharacteriseError, clock_pin, main
from dipsel.char.waves import MeasureError, peak, pulse, ramp_time
from test_char_plans import edges

CASES = Path(__file__).parent / "cases"
LATCH_NETLIST = CASES / "char_latch.sp"
PULSE_NETLIST = CASES / "char_pgen.sp"
VDD = 1.8
PGEN = cell("dipsel__pgen_1")
LATCH = cell("dipsel__plat_1")
WAIT = 3 * NS
SETTLE = 4 * NS


def trapezoid(width, top, rise=0.05 * NS, first=1.0 * NS, length=5.0 * NS):
    """A pulse of the given 50% width and peak (in volts), whose 50% rising point is at first."""
    slope = top / rise
    points = [(first - VDD / 2 / slope, 0.0), (first + (top - VDD / 2) / slope, top),
              (first + width - (top - VDD / 2) / slope, top), (first + width + VDD / 2 / slope, 0.0)]
    time = numpy.array([0.0] + [point for point, _ in points] + [length])
    wave = numpy.array([0.0] + [level for _, level in points] + [0.0])
    return time, wave


# CELL ENTRY

def test_pulse_generator_entry():
    assert PGEN.kind == "pulse"
    assert PGEN.inputs == ("CLK",)
    assert PGEN.loads == PULSE_LOADS
    assert PGEN.loads[-1] == 0.03
    assert LATCH.inputs == ("D", "PULSE")


# ARC PLAN

@pytest.mark.parametrize("slew", [0.01, 0.5, 1.5])
def test_pulse_arc_rises_then_falls_at_the_table_slew(slew):
    plan = plans.pulse_arc(PGEN, VDD, slew * NS, WAIT)

    assert plan.waves["CLK"].points[0] == (0.0, 0.0)
    assert [(event.tag, event.rising) for event in plan.events] == [("pulse", True), ("quiet", False)]
    found = edges(plan.waves["CLK"])
    assert [direction for _, direction, _ in found] == [True, False]
    for (middle, _, ramp), event in zip(found, plan.events):
        assert middle == pytest.approx(event.middle, abs=1e-15)
        assert ramp == pytest.approx(ramp_time(slew * NS))
        assert event.stop == pytest.approx(event.start + ramp + WAIT)
    assert plan.events[1].start >= plan.events[0].stop


# CLOCK PHASE PLAN

@pytest.mark.parametrize("slew", CONSTRAINT_SLEWS)
@pytest.mark.parametrize("high, low", [(0.3, 0.425), (1.7, 0.9)])
def test_phases_lie_between_the_50_percent_points(slew, high, low):
    ramp = ramp_time(slew * NS)
    high, low = max(high * NS, ramp), max(low * NS, ramp)

    plan, tests = plans.clock_phases(PGEN, VDD, slew * NS, SETTLE, [high, low])

    found = edges(plan.waves["CLK"])
    assert [direction for _, direction, _ in found] == [True, False, True, False, True]
    assert all(length == pytest.approx(ramp) for _, _, length in found)
    middles = [middle for middle, _, _ in found]
    assert middles[1] - middles[0] == pytest.approx(high, abs=1e-15)
    assert middles[4] - middles[3] == pytest.approx(low, abs=1e-15)
    assert middles[3] - middles[2] == pytest.approx(SETTLE)
    assert middles[2] - middles[1] >= SETTLE

    high_test, low_test = tests
    assert (high_test.kind, low_test.kind) == ("high", "low")
    assert high_test.start == pytest.approx(middles[0] - ramp / 2)
    assert low_test.start == pytest.approx(middles[4] - ramp / 2)
    assert high_test.stop >= middles[0] + SETTLE - 1e-18 and high_test.stop < middles[2] - ramp / 2
    assert low_test.stop == pytest.approx(middles[4] + SETTLE)
    assert plan.now == pytest.approx(low_test.stop)


def test_only_the_judged_rise_lies_in_each_window():
    plan, tests = plans.clock_phases(PGEN, VDD, 0.5 * NS, SETTLE, [0.9 * NS, 0.9 * NS])

    rises = [middle for middle, rising, _ in edges(plan.waves["CLK"]) if rising]
    for test in tests:
        assert len([middle for middle in rises if test.start <= middle <= test.stop]) == 1


@pytest.mark.parametrize("slew", CONSTRAINT_SLEWS)
def test_phases_at_the_floor_reach_both_rails(slew):
    ramp = ramp_time(slew * NS)

    plan, _ = plans.clock_phases(PGEN, VDD, slew * NS, SETTLE, [ramp, ramp])

    levels = [level for _, level in plan.waves["CLK"].points]
    assert levels.count(VDD) >= 3
    assert max(levels) == pytest.approx(VDD) and min(levels[1:]) == pytest.approx(0.0)


# STATIC STATES

def test_pulse_generator_states():
    found = plans.states(PGEN)

    assert [plans.when(state) for state in found] == ["!CLK", "CLK"]


def test_state_walk_of_the_pulse_generator():
    plan, times = plans.state_walk(PGEN, VDD, WAIT)

    assert len(times) == 2
    [(middle, rising, _)] = edges(plan.waves["CLK"])
    assert rising and times[0] < middle < times[1] < plan.now
    assert times[1] - middle >= WAIT


# PULSE MEASUREMENT
# The synthetic pulses rise through 50% at 1 ns on 50 ps edges; widths and peaks are stated per case.

@pytest.mark.parametrize("width, top", [(0.62, 1.0), (0.3, 0.91), (0.05, 0.7)])
def test_width_and_peak_of_a_trapezoid(width, top):
    time, wave = trapezoid(width * NS, top * VDD)

    found, highest = pulse(time, wave, VDD, 0.5 * NS, 4 * NS)

    assert found == pytest.approx(width * NS)
    assert highest == pytest.approx(top * VDD)


@pytest.mark.parametrize("wave", [numpy.zeros(3), numpy.array([0.0, 0.4, 0.0]) * VDD], ids=["flat", "low"])
def test_no_pulse_has_no_width(wave):
    time = numpy.array([0.0, 2.0, 4.0]) * NS

    width, _ = pulse(time, wave, VDD, 0.5 * NS, 3.5 * NS)

    assert width == 0.0
    assert not full_pulse(*pulse(time, wave, VDD, 0.5 * NS, 3.5 * NS), 0.6 * NS, VDD)


def test_pulse_that_has_not_ended_fails():
    time, wave = trapezoid(2.0 * NS, VDD)

    with pytest.raises(MeasureError, match="no falling crossing"):
        pulse(time, wave, VDD, 0.5 * NS, 2.5 * NS)


def test_peak_takes_the_window_only():
    time, wave = trapezoid(0.6 * NS, VDD)

    assert peak(time, wave, 0.0, 0.98 * NS) < VDD / 2
    assert peak(time, wave, 0.0, 4.0 * NS) == pytest.approx(VDD)


# FULL PULSE JUDGEMENT
# Against a full width of 0.6 ns: 95% is 0.57 ns, and widths of 0.5699 and 0.5701 ns lie either side.

FULL = 0.6 * NS


@pytest.mark.parametrize("width, passed", [(0.5699, False), (0.5701, True), (0.6, True)])
def test_width_just_either_side_of_95_percent(width, passed):
    time, wave = trapezoid(width * NS, VDD)

    assert full_pulse(*pulse(time, wave, VDD, 0.5 * NS, 4 * NS), FULL, VDD) is passed


@pytest.mark.parametrize("top, passed", [(0.89, False), (0.91, True)])
def test_peak_just_either_side_of_90_percent(top, passed):
    time, wave = trapezoid(FULL, top * VDD)

    assert full_pulse(*pulse(time, wave, VDD, 0.5 * NS, 4 * NS), FULL, VDD) is passed


def test_limits_are_the_stated_ones():
    assert (FULL_WIDTH, FULL_PEAK) == (0.95, 0.9)


def test_table_point_under_90_percent_fails_and_names_the_output():
    require_peak(0.91 * VDD, VDD)
    with pytest.raises(MeasureError, match="PULSE peaks at 0.890 of VDD, under 0.9"):
        require_peak(0.89 * VDD, VDD)


# CLK PIN FIGURES

@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_clock_pin_takes_the_largest_charge_of_each_edge(order):
    rise = [2.0e-15, 3.6e-15, 2.7e-15][::order]
    fall = [3.3e-15, 1.8e-15, 2.9e-15][::order]

    figures = clock_pin(rise, fall, [1e-15, 2e-15], VDD)

    assert figures["rise_capacitance"] == pytest.approx(3.6e-15 / VDD / PF)
    assert figures["fall_capacitance"] == pytest.approx(3.3e-15 / VDD / PF)
    assert figures["rise_power"] == [0.0, 0.0]
    assert figures["fall_power"] == pytest.approx([0.001, 0.002])


def test_clock_pin_without_charges_fails():
    with pytest.raises(CharacteriseError, match="no value"):
        clock_pin([], [1e-15], [1e-15], VDD)


# RATED LOAD

def rated(netlist=LATCH_NETLIST, load=LATCH, count=4):
    return RatedLoad(load, netlist, count, 10e-15, 1e-15)


def test_rated_load_ties_every_copy():
    lines = rated_load_lines(rated(), "pulse")

    copies = [line.split() for line in lines if line.startswith("xrated")]
    assert [words[0] for words in copies] == ["xrated0", "xrated1", "xrated2", "xrated3"]
    for index, words in enumerate(copies):
        # ports of char_latch.sp: D PULSE VGND VNB VPB VPWR Q
        assert words[1:] == ["vgnd", "pulse", "vgnd", "vnb", "vpb", "vpwr", "rated%d_q" % index, "dipsel__plat_1"]
    assert "crated2 rated2_q 0 1e-15" in lines
    assert lines[-1] == "cwire pulse 0 1e-14"


def test_rated_load_without_its_clock_port_fails():
    gated = Cell("dipsel__plat_1", "latch", data="D", clock="GATE", output="Q")
    with pytest.raises(BenchError, match="has no port GATE"):
        rated_load_lines(rated(load=gated), "pulse")


def test_rated_load_with_a_port_left_over_fails():
    with pytest.raises(BenchError, match="has port SE, which a rated load leaves unconnected"):
        rated_load_lines(rated(netlist=CASES / "char_load_extra_port.sp"), "pulse")


def test_rated_load_without_a_data_pin_fails():
    with pytest.raises(BenchError, match="has no data pin"):
        rated_load_lines(rated(netlist=PULSE_NETLIST, load=PGEN), "pulse")


def test_missing_rated_load_netlist_fails():
    with pytest.raises(BenchError, match="does not exist"):
        rated_load_lines(rated(netlist=CASES / "char_absent.sp"), "pulse")


class Recorder:
    """Stands in for the ngspice session and keeps what it is given."""

    def __init__(self):
        self.lines = []
        self.commands = []

    def load(self, lines):
        self.lines = lines

    def command(self, text):
        self.commands.append(text)


def test_bench_with_a_rated_load_has_no_load_capacitor():
    session = Recorder()

    Bench(session, PGEN, corners()["tt_025C_1v80"], PULSE_NETLIST, rated())

    assert not any(line.startswith("cload") for line in session.lines)
    assert sum(line.startswith(".include") for line in session.lines) == 2
    assert "xdut clk vgnd vnb vpb vpwr pulse dipsel__pgen_1" in session.lines
    assert "cwire pulse 0 1e-14" in session.lines


@pytest.mark.parametrize("with_rated, load", [(True, 0.01 * PF), (False, None)], ids=["rated", "table"])
def test_bench_refuses_the_wrong_kind_of_load(with_rated, load):
    session = Recorder()
    bench = Bench(session, PGEN, corners()["tt_025C_1v80"], PULSE_NETLIST, rated() if with_rated else None)

    with pytest.raises(BenchError, match="takes (no|a) load per run"):
        bench.run(plans.pulse_arc(PGEN, VDD, 0.01 * NS, WAIT), load)
    assert session.commands == []


# COMMAND LINE

def test_pulse_generator_without_a_rated_load_fails(tmp_path, capsys):
    status = main(["dipsel__pgen_1", "tt_025C_1v80", "--netlist", str(PULSE_NETLIST),
                   "--out", str(tmp_path / "out.json")])
    assert status == 1
    assert "rated load netlist is required for a pulse generator" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_latch_with_a_rated_load_fails(tmp_path, capsys):
    status = main(["dipsel__plat_1", "tt_025C_1v80", "--netlist", str(LATCH_NETLIST),
                   "--load-netlist", str(LATCH_NETLIST), "--out", str(tmp_path / "out.json")])
    assert status == 1
    assert "only for a pulse generator" in capsys.readouterr().err


def test_missing_rated_load_netlist_stops_before_ngspice(tmp_path, capsys):
    status = main(["dipsel__pgen_1", "tt_025C_1v80", "--netlist", str(PULSE_NETLIST),
                   "--load-netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.json")])
    assert status == 1
    assert "rated load netlist %s does not exist" % (tmp_path / "absent.spice") in capsys.readouterr().err
