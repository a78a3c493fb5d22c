import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from dipsel.char.ngspice import model_header
from dipsel.char.waves import MeasureError, Wave
from dipsel.pulse import bench
from dipsel.pulse.bench import (BenchError, Case, LibertyParseError, Pulse, arc_miss, count_misses, judge_phases,
                                kept, least, measure_pulse)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCHEMATIC = ROOT / "cells" / "dipsel__pgen_1.cdl"
LOAD_NETLIST = ROOT / "build" / "extracted" / "dipsel__plat_1.spice"
RATED_NETLIST = ROOT / "build" / "extracted" / "dipsel__dplat_1.spice"
LIBERTY = CASES / "pulse_tt.lib"

NS = 1e-9
PS = 1e-12
VDD = 1.8
FULL = 0.6 * NS
FIGURES = ("peak_fraction", "width_ns", "phase_misses", "arc_misses", "margin")


def pulse_wave(up, down, peak=VDD, stop=4 * NS):
    """A pulse through VDD/2 at up and down, with 20 ps edges, flat at peak, on a 1 ps grid.
    A peak under VDD/2 gives a bump that never reaches it, and no down gives a pulse that stays high."""
    time = numpy.linspace(0, stop, int(round(stop / PS)) + 1)
    slope = VDD / (20 * PS)
    wave = VDD / 2 + slope * (time - up)
    if down is not None:
        wave = numpy.minimum(wave, VDD / 2 - slope * (time - down))
    return time, numpy.clip(wave, 0, peak)


def measured(up, down, peak=VDD):
    time, wave = pulse_wave(up, down, peak)
    return measure_pulse(time, wave, VDD, 0.1 * NS, time[-1])


# PULSE MEASUREMENT

def test_full_pulse_is_measured_at_half_vpwr():
    pulse = measured(1 * NS, 1 * NS + FULL)

    assert pulse.width == pytest.approx(FULL, abs=0.1 * PS)
    assert pulse.peak == pytest.approx(VDD)


@pytest.mark.parametrize("share, found", [(0.89, False), (0.91, True)])
def test_peak_just_under_and_over_the_limit(share, found):
    pulse = measured(1 * NS, 1 * NS + FULL, share * VDD)

    assert pulse.peak == pytest.approx(share * VDD)
    assert kept(pulse, FULL, VDD) is found


@pytest.mark.parametrize("share, found", [(0.95 - 0.002, False), (0.95 + 0.002, True)])
def test_width_just_under_and_over_the_limit(share, found):
    pulse = measured(1 * NS, 1 * NS + share * FULL)

    assert kept(pulse, FULL, VDD) is found


@pytest.mark.parametrize("peak", [0.0, 0.45 * VDD])
def test_no_pulse_is_measured_as_none_and_not_kept(peak):
    pulse = measured(1 * NS, 1 * NS + FULL, peak)

    assert pulse == Pulse(None, pytest.approx(peak))
    assert not kept(pulse, FULL, VDD)


def test_pulse_that_never_falls_back_fails():
    # A PULSE stuck high is a broken cell or run, not a cut phase, so it is never counted as a figure.
    with pytest.raises(MeasureError, match="did not fall back"):
        measured(1 * NS, None)


def test_pulse_high_when_the_window_opens_fails():
    time, wave = pulse_wave(1 * NS, 1 * NS + FULL)

    with pytest.raises(MeasureError, match="when the window opens"):
        measure_pulse(time, wave, VDD, 1.2 * NS, time[-1])


# LEAST OVER SLEWS

@pytest.mark.parametrize("values", [{0.01: 0.61, 0.5: 0.58, 1.5: 0.64}, {1.5: 0.64, 0.5: 0.58, 0.01: 0.61}])
def test_least_over_slews_in_either_order(values):
    assert least(values) == (0.5, 0.58)


@pytest.mark.parametrize("values", [{0.01: 0.97, 0.5: 0.93}, {0.01: 0.93, 0.5: 0.97}])
def test_least_of_two_in_both_orders(values):
    assert least(values)[1] == 0.93


def test_least_of_nothing_fails():
    with pytest.raises(BenchError):
        least({})


# PHASE JUDGEMENT

def phase_waves(widths, peaks=None):
    """Synthetic runs of the five phase cases at 0.5 ns slew, each pulse 0.3 ns into its window.
    A width of 0 leaves PULSE at 0."""
    cases = bench.phase_cases(0.5 * NS, 0.6 * NS, 0.7 * NS, VDD)
    stop = max(case.stop for case in cases)
    waves = {}
    for case in cases:
        up = case.start + 0.3 * NS
        width = widths[case.name]
        peak = (peaks or {}).get(case.name, VDD) if width else 0.0
        waves["time"], waves["v(pulse_%s)" % case.name] = pulse_wave(up, up + width, peak, stop)
    return waves, cases


ALL_AS_ASKED = {"full": FULL, "high_keep": FULL, "high_cut": 0.5 * FULL, "low_keep": 0.97 * FULL, "low_cut": 0}


def test_phases_as_asked_give_no_miss():
    waves, cases = phase_waves(ALL_AS_ASKED)

    pulses, judged = judge_phases(waves, cases, VDD)

    assert pulses["full"].width == pytest.approx(FULL, abs=0.1 * PS)
    assert judged == {"high_keep": (True, True), "high_cut": (False, False),
                      "low_keep": (True, True), "low_cut": (False, False)}
    assert count_misses(judged.values()) == 0


@pytest.mark.parametrize("case, width, peak", [
    ("high_cut", FULL, VDD),          # a short high phase that still keeps the pulse
    ("low_cut", 0.96 * FULL, VDD),
    ("high_keep", 0.9 * FULL, VDD),   # a phase at the minimum that cuts it
    ("low_keep", FULL, 0.85 * VDD),
    ("low_keep", 0, VDD),             # or loses it
])
def test_each_disagreeing_run_is_one_miss(case, width, peak):
    waves, cases = phase_waves(dict(ALL_AS_ASKED, **{case: width}), {case: peak})

    _, judged = judge_phases(waves, cases, VDD)

    assert count_misses(judged.values()) == 1
    assert judged[case][0] != judged[case][1]


def test_every_run_disagreeing_gives_four_misses():
    assert count_misses([(True, False), (False, True), (True, False), (False, True)]) == 4


def test_without_a_full_pulse_every_phase_that_must_keep_it_misses():
    waves, cases = phase_waves(dict(ALL_AS_ASKED, full=0))

    pulses, judged = judge_phases(waves, cases, VDD)

    assert pulses["full"].width is None
    assert judged == {"high_keep": (True, False), "high_cut": (False, False),
                      "low_keep": (True, False), "low_cut": (False, False)}
    assert count_misses(judged.values()) == 2


def middles(wave):
    """Times at which a CLK wave passes VDD/2."""
    found = []
    for (start, before), (stop, after) in zip(wave.points, wave.points[1:]):
        if (before - VDD / 2) * (after - VDD / 2) < 0:
            found.append(start + (stop - start) * (VDD / 2 - before) / (after - before))
    return found


def test_phase_cases_place_the_clock_edges_by_their_middles():
    slew, high, low = 0.5 * NS, 0.6 * NS, 0.7 * NS
    cases = {case.name: case for case in bench.phase_cases(slew, high, low, VDD)}
    first = middles(cases["full"].clock)[0]
    fall = first + bench.SETTLE + slew / 0.6

    expected = {"full": [first], "high_keep": [first, first + high], "high_cut": [first, first + 0.7 * high],
                "low_keep": [first, fall, fall + low], "low_cut": [first, fall, fall + 0.7 * low]}
    for name, case in cases.items():
        assert middles(case.clock) == pytest.approx(expected[name], abs=1e-15), name
        assert case.stop - expected[name][-1] >= bench.SETTLE, name
    assert cases["high_cut"].start < first and cases["low_cut"].start == pytest.approx(fall)


# ARC COMPARISON

@pytest.mark.parametrize("share, found", [(1.0499, False), (1.0501, True), (0.9501, False), (0.9499, True)])
def test_arc_just_inside_and_outside_five_percent(share, found):
    assert arc_miss(share * 500 * PS, 500 * PS) is found


@pytest.mark.parametrize("difference, found", [(1.99, False), (2.01, True), (-1.99, False), (-2.01, True)])
def test_arc_floor_of_two_picoseconds(difference, found):
    assert arc_miss((20 + difference) * PS, 20 * PS) is found


@pytest.mark.parametrize("share, missing", [
    (0.49, ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]),
    (0.79, ["rise_transition", "fall_transition"]),
    (0.81, []),
])
def test_a_pulse_under_the_measured_level_has_no_such_edge_and_misses(share, missing):
    time, pulse = pulse_wave(1 * NS, 1.2 * NS, share * VDD)
    clock = numpy.clip(VDD / 2 + VDD / (20 * PS) * (time - 0.9 * NS), 0, VDD)

    values = bench.arc_values(time, clock, pulse, VDD, 0.5 * NS, time[-1])

    assert [name for name, value in values.items() if value is None] == missing
    assert all(arc_miss(values[name], 100 * PS) for name in missing)


# LIBERTY

def test_liberty_case_is_read():
    liberty = bench.read_liberty(LIBERTY, "dipsel__pgen_1", 1.8, 25, 0.04, 0.01)

    assert liberty.slews == pytest.approx((0.01 * NS, 0.5 * NS, 1.5 * NS))
    assert liberty.high == pytest.approx((0.55 * NS, 0.65 * NS, 0.55 * NS))
    assert liberty.low == pytest.approx((0.4 * NS, 0.75 * NS, 1.6 * NS))
    assert liberty.arcs == pytest.approx({"cell_rise": 145.2 * PS, "rise_transition": 118.2 * PS,
                                          "cell_fall": 630 * PS, "fall_transition": 53.7 * PS})


@pytest.mark.parametrize("arguments, message", [
    ((1.8, 25, 0.05, 0.01), "no value at slew 0.05 ns"),
    ((1.8, 25, 0.04, 0.04), "no value at slew 0.04 ns and load 0.04 pF"),
    ((1.6, 100, 0.04, 0.01), "is for 1.8 V and 25 C"),
])
def test_liberty_off_grid_or_other_corner_fails(arguments, message):
    with pytest.raises(LibertyParseError, match=message):
        bench.read_liberty(LIBERTY, "dipsel__pgen_1", *arguments)


@pytest.mark.parametrize("old, new, message", [
    ("                fall_transition", "                fall_slew", "0 groups fall_transition"),
    ("timing_type : min_pulse_width", "timing_type : min_period", "0 groups of timing min_pulse_width"),
    ("timing_sense : negative_unate", "timing_sense : positive_unate", "not negative_unate"),
    ('variable_2 : "total_output_net_capacitance"', 'variable_2 : "input_net_transition"', "indexed by"),
])
def test_liberty_without_a_table_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(text.replace(old, new, 1))

    with pytest.raises(LibertyParseError, match=message):
        bench.read_liberty(wrong, "dipsel__pgen_1", 1.8, 25, 0.04, 0.01)


# SUBCIRCUITS

def test_subcircuit_with_continued_ports():
    found = bench.read_subcircuit(CASES / "pulse_cells.spice", "pulse_inverter")

    assert found.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert found.lines[0].startswith(".subckt pulse_inverter") and found.lines[-1] == ".ends"
    assert len(found.lines) == 5


def test_subcircuit_names_are_matched_without_case():
    assert bench.read_subcircuit(CASES / "pulse_cells.spice", "PULSE_SPARE_LOAD").ports[-1] == "SET"


def test_absent_subcircuit_is_none_and_fails_when_needed():
    assert bench.read_subcircuit(CASES / "pulse_cells.spice", "dipsel__plat_1") is None
    with pytest.raises(BenchError, match="subcircuit dipsel__plat_1 is in none of"):
        bench.find_subcircuit("dipsel__plat_1", [CASES / "pulse_cells.spice", SCHEMATIC])


def test_subcircuit_from_the_first_source_that_holds_it():
    found = bench.find_subcircuit("dipsel__plat_1", [SCHEMATIC, LOAD_NETLIST, CASES / "pulse_cells_twice.spice"])

    assert found.source == LOAD_NETLIST


@pytest.mark.parametrize("case, message", [
    ("pulse_cells_twice.spice", "defines subcircuit dipsel__plat_1 2 times"),
    ("pulse_cells_unclosed.spice", "has no .ends"),
    ("pulse_absent.spice", "does not exist"),
])
def test_garbled_or_missing_netlist_fails(case, message):
    with pytest.raises(BenchError, match=message):
        bench.read_subcircuit(CASES / case, "dipsel__plat_1")


def test_load_cell_port_without_a_net_fails():
    spare = bench.read_subcircuit(CASES / "pulse_cells.spice", "pulse_spare_load")
    cell = bench.read_subcircuit(SCHEMATIC, "dipsel__pgen_1")
    case = Case("full", "long", Wave(VDD).edge(1 * NS, 0.01 * NS, True), 0, 5 * NS, None)

    with pytest.raises(BenchError, match="no net for port SET of pulse_spare_load"):
        bench.case_lines(case, cell, bench.RatedLoad(spare, "PULSE", 4, 10e-15))


# DECK

def test_deck_holds_the_rated_load_and_the_lumped_load(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    setting = bench.Setting("tt_025C_1v80", "tt", 1.8, 25, tmp_path, header, SCHEMATIC)
    cell = bench.read_subcircuit(SCHEMATIC, "dipsel__pgen_1")
    rated = bench.RatedLoad(bench.read_subcircuit(LOAD_NETLIST, "dipsel__plat_1"), "PULSE", 4, 10e-15)
    cases = bench.phase_cases(0.5 * NS, 0.6 * NS, 0.7 * NS, 1.8) + [bench.arc_case(0.04 * NS, 0.01e-12, 1.8)]

    lines = bench.deck("Pulse bench title", setting, cell, rated, cases).splitlines()

    assert lines[0] == "Pulse bench title"
    assert lines[1] == ".include %s" % header
    assert lines[-1] == ".end"
    assert "xgen_full clk_full 0 0 vpwr vpwr pulse_full dipsel__pgen_1" in lines
    assert "xload_low_cut_4 0 pulse_low_cut 0 0 vpwr vpwr q_low_cut_4 dipsel__plat_1" in lines
    assert "cq_low_cut_4 q_low_cut_4 0 1e-15" in lines
    assert "cwire_high_keep pulse_high_keep 0 1e-14" in lines
    assert "cload_arc pulse_arc 0 1e-14" in lines
    assert sum(line.startswith("xload_") for line in lines) == 4 * 5
    assert sum(line.lower().startswith(".subckt") for line in lines) == 2
    assert "vvpwr vpwr 0 1.8" in lines


# COMMAND

def environment(tmp_path, **changes):
    header = tmp_path / "header.spice"
    header.write_text("* tt_025C_1v80\n%s\n" % "\n".join(model_header("tt", 25)))
    values = dict(os.environ, SIGNOFF_CORNER="tt_025C_1v80", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8",
                  SIGNOFF_TEMP="25", SIGNOFF_SEED="", SIGNOFF_DIR=str(tmp_path / "work"),
                  SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(SCHEMATIC))
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def command(tmp_path, *options, changes=None, load_netlists=(RATED_NETLIST, LOAD_NETLIST), timeout=300):
    arguments = [sys.executable, "-m", "dipsel.pulse.bench", "--liberty", str(LIBERTY)]
    for path in load_netlists:
        arguments += ["--load-netlist", str(path)]
    arguments += options
    return subprocess.run(arguments, cwd=ROOT, env=environment(tmp_path, **(changes or {})), text=True,
                          capture_output=True, timeout=timeout)


def printed(stdout):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.mark.parametrize("changes, options, message", [
    ({"SIGNOFF_HEADER": None}, (), "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_VDD": "1v8"}, (), "SIGNOFF_VDD is '1v8'"),
    ({"SIGNOFF_NETLIST": str(CASES / "pulse_absent.spice")}, (), "pulse_absent.spice, which does not exist"),
    ({"SIGNOFF_NETLIST": str(LOAD_NETLIST)}, ("--load-netlist", str(SCHEMATIC)), "holds no subcircuit dipsel__pgen_1"),
    ({}, ("--load-cell", "dipsel__tspcff_1"), "subcircuit dipsel__tspcff_1 is in none of"),
    ({}, ("--latch", "dipsel__pgen_1"), "dipsel__pgen_1 in %s has no port D" % SCHEMATIC),
    ({}, ("--latch", "dipsel__tspcff_1"), "no characterisation entry for cell dipsel__tspcff_1"),
    ({}, ("--liberty", str(CASES / "pulse_absent.lib")), "pulse_absent.lib does not exist"),
    ({}, ("--arc-slew", "0.05"), "no value at slew 0.05 ns"),
])
def test_bench_fails_before_ngspice(tmp_path, changes, options, message):
    done = command(tmp_path, *options, changes=changes, timeout=60)

    assert done.returncode == 1, done.stderr
    assert done.stdout == ""
    assert "pulse bench failed" in done.stderr
    assert message in done.stderr
    assert not (tmp_path / "work").exists()


def test_missing_load_netlist_fails(tmp_path):
    done = command(tmp_path, "--load-netlist", str(CASES / "pulse_absent.spice"), load_netlists=(), timeout=60)

    assert done.returncode == 1, done.stderr
    assert "pulse_absent.spice does not exist" in done.stderr


@pytest.mark.parametrize("program, changes, message", [
    (CASES / "pulse_fake_ngspice", {}, "not a number: '1e-12 0.9V"),
    (CASES / "fake_ngspice", {"FAKE_NGSPICE_OUTPUT": "points = 3"}, "ngspice wrote no"),
    (CASES / "fake_ngspice", {"FAKE_NGSPICE_OUTPUT": "Error: unknown subckt: xgen_full"}, "unknown subckt"),
    (CASES / "fake_ngspice", {"FAKE_NGSPICE_OUTPUT": "points = 3", "FAKE_NGSPICE_STATUS": "1"}, "status 1"),
    (CASES / "fake_ngspice", {"FAKE_NGSPICE_OUTPUT": "no points"}, "printed no value for points"),
])
def test_garbled_or_failed_ngspice_run_fails(tmp_path, program, changes, message):
    done = command(tmp_path, "--ngspice", str(program), changes=changes, timeout=60)

    assert done.returncode == 1, done.stderr
    assert done.stdout == ""
    assert message in done.stderr


def test_end_to_end_at_tt_on_the_schematic(tmp_path):
    done = command(tmp_path, "--jobs", "3")

    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert list(figures) == list(FIGURES), done.stdout
    assert 0.2 < figures["width_ns"] < 1.5
    assert 0.8 < figures["peak_fraction"] <= 1.05
    assert figures["phase_misses"] in range(13) and figures["arc_misses"] in range(5)
    assert sorted(path.name for path in (tmp_path / "work").iterdir()) == [
        "arc", "slew_0.01ns", "slew_0.5ns", "slew_1.5ns", "write"]
    assert 1.0 < figures["margin"] < 10
