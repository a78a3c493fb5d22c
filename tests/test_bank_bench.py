from pathlib import Path
from string import Template

import numpy
import pytest

from dipsel.char.ngspice import MODELS, model_header, run_deck
from dipsel.pulse import bank
from dipsel.pulse.bank import FIRST_CLOCK, JUDGED, PERIOD, Write, clock_edges, describe, failures, judge, stop_time
from dipsel.pulse.bench import BenchError
from dipsel.tech.layers import pdk_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
UNBUFFERED = CASES / "bank_unbuffered_dplat.cdl"
BUFFERED = ROOT / "cells" / "dipsel__dplat_1.cdl"
KIT_CELLS = ("clkbuf_1", "inv_1", "buf_1", "mux2_1")

NS = 1e-9
PS = 1e-12
VDD = 1.8


def sampled(wave, stop, step=1 * PS):
    time = numpy.arange(0, stop, step)
    return time, numpy.interp(time, [point[0] for point in wave.points], [point[1] for point in wave.points])


def crossings(time, levels, level):
    above = levels >= level
    return time[1:][above[1:] != above[:-1]]


# STIMULUS

def test_clock_rises_once_per_write_with_half_period_phases():
    time, levels = sampled(bank.clock_wave(VDD), stop_time())

    middles = crossings(time, levels, VDD / 2)
    assert middles[0::2] == pytest.approx(clock_edges(), abs=1 * PS)
    assert numpy.diff(middles) == pytest.approx([PERIOD / 2] * (len(middles) - 1), abs=1 * PS)


def test_data_moves_half_a_period_before_each_rising_clock():
    writes = (0, 1, 1, 0)
    time, levels = sampled(bank.data_wave(VDD, writes), stop_time(writes))

    assert crossings(time, levels, VDD / 2) == pytest.approx(
        [FIRST_CLOCK + PERIOD / 2, FIRST_CLOCK + 5 * PERIOD / 2], abs=2 * PS)
    for rising, value in zip(clock_edges(writes), writes):
        assert numpy.interp(rising, time, levels) == pytest.approx(VDD * value)


# JUDGEMENT

def bank_waves(finals, d_dips=(), pulses=True, writes=(0, 1)):
    """Waves of one driver's bank on a 1 ps grid: PULSE after each rising CLK when pulses is set, each
    latch's Q settling to finals[latch][cycle] after that pulse, and D dips of (latch, start, stop, level)."""
    time = numpy.arange(0, stop_time(writes) + PS, PS)
    pulse = numpy.zeros_like(time)
    if pulses:
        for rising in clock_edges(writes):
            pulse[(time > rising + 0.3 * NS) & (time < rising + 1.0 * NS)] = VDD
    waves = {"time": time, "v(pulse_buf_1)": pulse}
    for latch, levels in enumerate(finals, 1):
        output = numpy.zeros_like(time)
        data = numpy.zeros_like(time)
        for cycle, (rising, value) in enumerate(zip(clock_edges(writes), writes)):
            output[time > rising + 0.8 * NS] = levels[cycle]
            data[time > rising - PERIOD / 2] = VDD * value
        for dipped, start, stop, level in d_dips:
            if dipped == latch:
                data[(time > start) & (time < stop)] = level
        waves["v(q_buf_1_%d)" % latch] = output
        waves["v(d_buf_1_%d)" % latch] = data
    return waves


def four(levels):
    return [levels] * bank.RATED_LOAD_COUNT


@pytest.mark.parametrize("share, written", [(0.9 - 0.002, False), (0.9 + 0.002, True)])
def test_write_of_one_just_under_and_over_the_limit(share, written):
    found = judge(bank_waves(four([0.0, share * VDD])), "buf_1", VDD, (0, 1))

    assert [write.written for write in found if write.value == 1] == [written] * 4
    assert all(write.written for write in found if write.value == 0)


@pytest.mark.parametrize("share, written", [(0.1 - 0.002, True), (0.1 + 0.002, False)])
def test_write_of_zero_just_under_and_over_the_limit(share, written):
    found = judge(bank_waves(four([share * VDD, VDD])), "buf_1", VDD, (0, 1))

    assert [write.written for write in found if write.value == 0] == [written] * 4


def test_q_that_falls_back_inside_the_judged_window_did_not_write():
    waves = bank_waves(four([0.0, VDD]))
    time = waves["time"]
    late = stop_time((0, 1)) - JUDGED / 2
    waves["v(q_buf_1_3)"][time > late] = 0.5 * VDD

    found = judge(waves, "buf_1", VDD, (0, 1))

    assert [(write.latch, write.cycle) for write in found if not write.written] == [(3, 1)]


def test_least_d_is_taken_while_pulse_is_high_only():
    rising = clock_edges((0, 1))[1]
    dips = [(1, rising + 0.5 * NS, rising + 0.6 * NS, 0.3 * VDD), (2, rising + 1.2 * NS, rising + 1.3 * NS, 0.1 * VDD)]

    found = judge(bank_waves(four([0.0, VDD]), dips), "buf_1", VDD, (0, 1))

    ones = {write.latch: write.d_least for write in found if write.value == 1}
    assert ones == {1: pytest.approx(0.3), 2: pytest.approx(1.0), 3: pytest.approx(1.0), 4: pytest.approx(1.0)}


def test_without_a_pulse_d_has_no_least_level_and_q_alone_is_judged():
    found = judge(bank_waves(four([0.0, 0.0]), pulses=False), "buf_1", VDD, (0, 1))

    assert all(write.d_least is None for write in found)
    assert failures(found) == 4
    assert "writes of 1: 4 of 4 failed, no pulse" in describe(found, "buf_1")


def test_failures_are_counted_per_driver_and_value():
    found = [Write("buf_1", 1, 1, 1, False, 0.2), Write("buf_1", 2, 1, 1, True, 0.9),
             Write("buf_1", 1, 0, 0, True, 0.0), Write("mux2_1", 1, 1, 1, False, 0.4)]

    assert failures(found) == 2
    assert describe(found, "buf_1") == ("writes of 1: 1 of 2 failed, least D 0.20 VPWR; "
                                        "writes of 0: 0 of 1 failed, least D 0.00 VPWR")


# REFUSALS

def environment(folder, netlist, corner=("tt", 1.8, 25)):
    process, vdd, temperature = corner
    header = folder / "header.spice"
    header.write_text("\n".join(model_header(process, temperature)) + "\n")
    return {"SIGNOFF_CORNER": "%s_corner" % process, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": str(vdd),
            "SIGNOFF_TEMP": str(temperature), "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


def kit_netlists():
    paths = [EXTRACTED / "dipsel__pgen_1.spice"] + [EXTRACTED / ("sky130_fd_sc_hd__%s.spice" % cell)
                                                    for cell in KIT_CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail("%s missing; run make extract" % ", ".join(missing))
    return [word for path in paths for word in ("--netlist", str(path))]


def test_missing_environment_fails(capsys):
    assert bank.main([], {}) == 1
    assert "bank bench failed: SIGNOFF_CORNER" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, message", [
    (["--cell", "nokit_latch"], "holds no subcircuit nokit_latch"),
    (["--generator", "nokit_pgen"], "subcircuit nokit_pgen is in none of"),
    (["--netlist", "build/extracted/nokit_cells.spice"], "netlist build/extracted/nokit_cells.spice does not exist"),
])
def test_missing_cell_or_netlist_fails(arguments, message, tmp_path, capsys):
    netlists = kit_netlists() if "--netlist" not in arguments else ["--netlist", str(EXTRACTED / "dipsel__pgen_1.spice")]

    status = bank.main(["--cell", "bank_unbuffered_dplat"] + netlists + arguments, environment(tmp_path, UNBUFFERED))

    assert status == 1
    assert message in capsys.readouterr().err


def test_latch_without_q_fails(tmp_path, capsys):
    netlist = tmp_path / "latch.cdl"
    netlist.write_text(UNBUFFERED.read_text().replace("VPWR Q\n", "VPWR QN\n", 1))

    assert bank.main(["--cell", "bank_unbuffered_dplat"] + kit_netlists(), environment(tmp_path, netlist)) == 1
    assert "has no port Q" in capsys.readouterr().err


# SECOND SIMULATION
# The same bank written out by hand, with its own sources and measures, must agree with the bench on each
# write of the first latch and on its least D, on a latch that fails every write of 1 and one that writes.

def second_bank(folder, netlist, cell):
    text = Template((CASES / "second_bank.sp").read_text()).substitute(
        models=pdk_path(MODELS), latch=netlist, extracted=EXTRACTED, cell=cell)
    names = ["q_%d" % cycle for cycle in range(len(bank.WRITES))] + ["d_least"]
    return run_deck(text, folder, names)


@pytest.mark.parametrize("netlist, cell, failed", [
    (UNBUFFERED, "bank_unbuffered_dplat", 8),
    (BUFFERED, "dipsel__dplat_1", 0),
])
def test_bench_agrees_with_a_second_simulation(netlist, cell, failed, tmp_path):
    arguments = bank.parser().parse_args(["--cell", cell, "--driver", "buf_1"] + kit_netlists())

    figures, found = bank.run(arguments, environment(tmp_path, netlist))
    values = second_bank(tmp_path / "second", netlist, cell)

    assert figures == {"failed_writes": failed, "failed_writes_buf_1": failed}
    first = [write for write in found if write.latch == 1]
    assert [write.written for write in first] == [
        abs(values["q_%d" % write.cycle] - VDD * write.value) <= 0.1 * VDD for write in first]
    assert first[1].value == 1
    assert first[1].d_least == pytest.approx(values["d_least"] / VDD, abs=0.02)


def test_driver_named_twice_gives_one_bank(tmp_path):
    arguments = bank.parser().parse_args(["--cell", "bank_unbuffered_dplat", "--driver", "buf_1", "--driver", "buf_1"]
                                         + kit_netlists())

    figures, found = bank.run(arguments, environment(tmp_path, UNBUFFERED))

    assert figures == {"failed_writes": 8, "failed_writes_buf_1": 8}
    assert len(found) == len(bank.WRITES) * bank.RATED_LOAD_COUNT
