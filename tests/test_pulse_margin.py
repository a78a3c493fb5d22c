import os
from pathlib import Path
from string import Template

import numpy
import pytest

from dipsel.char.ngspice import MODELS, Session, model_header, run_deck
from dipsel.char.waves import ramp_time, transition
from dipsel.pulse import bench, margin
from dipsel.pulse.bench import Pulse
from dipsel.pulse.margin import Latch, MarginError, Shape, WriteBench, binding, measure_shape, write_waves
from dipsel.tech.layers import pdk_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LATCHES = ("dipsel__plat_1", "dipsel__dplat_1")

NS = 1e-9
PS = 1e-12
VDD = 1.8

# pgen_1's narrowest pulse at rated load and ss, from the pulse bench on the netlists of signoff extract
SS = {"section": "ss", "temperature": 100, "vdd": 1.6}
SS_SHAPE = Shape(1.24 * NS, 445 * PS, 210 * PS, 1.61)
AROUND = 0.03            # the second simulation must fail this share under each width and pass this share over


def sampled(wave, stop, step=0.5 * PS):
    time = numpy.arange(0, stop, step)
    levels = numpy.interp(time, [point[0] for point in wave.points], [point[1] for point in wave.points])
    return time, levels


def crossings(time, levels, level):
    above = levels >= level
    return time[1:][above[1:] != above[:-1]]


# STIMULUS

@pytest.mark.parametrize("width", [0.8 * NS, 0.15 * NS])
def test_write_pulse_has_the_width_and_edges_asked_for(width):
    shape = Shape(1.0 * NS, 300 * PS, 100 * PS, VDD)
    pulse, data, check, end = write_waves(VDD, shape, width, 1)
    time, levels = sampled(pulse, end)

    middles = crossings(time, levels, VDD / 2)
    assert len(middles) == 4
    assert middles[3] - middles[2] == pytest.approx(width, abs=1 * PS)
    assert middles[2] - ramp_time(shape.rise) / 2 == pytest.approx(margin.OPENING, abs=1 * PS)
    if width > ramp_time(shape.rise):
        assert transition(time, levels, VDD, True, margin.OPENING - PS, time[-1]) == pytest.approx(shape.rise, abs=1 * PS)
        assert transition(time, levels, VDD, False, middles[2], time[-1]) == pytest.approx(shape.fall, abs=1 * PS)
    else:
        assert levels[time > margin.OPENING].max() < VDD
    assert check - (middles[3] + ramp_time(shape.fall) / 2) == pytest.approx(margin.SETTLE_Q, abs=1 * PS)
    assert end - check == pytest.approx(margin.KEEP)


@pytest.mark.parametrize("value", [1, 0])
def test_data_moves_from_the_old_value_between_the_two_pulses(value):
    shape = Shape(1.0 * NS, 300 * PS, 100 * PS, VDD)
    pulse, data, check, end = write_waves(VDD, shape, 0.5 * NS, value)
    time, levels = sampled(data, end)

    assert levels[0] == (0.0 if value else VDD)
    assert levels[-1] == (VDD if value else 0.0)
    [moved] = crossings(time, levels, VDD / 2)
    assert margin.STORE_AT + margin.STORE < moved < margin.OPENING


# SHAPE

def trapezoid(rise, fall, peak, up=1.0 * NS, width=0.6 * NS, stop=3 * NS):
    """A pulse through VDD/2 at up and up + width with straight edges of the given 20% to 80% times."""
    time = numpy.arange(0, stop, 0.5 * PS)
    rising = VDD / 2 + VDD / ramp_time(rise) * (time - up)
    falling = VDD / 2 - VDD / ramp_time(fall) * (time - up - width)
    return time, numpy.clip(numpy.minimum(rising, falling), 0, peak)


@pytest.mark.parametrize("rise, fall", [(300 * PS, 100 * PS), (100 * PS, 300 * PS)])
def test_shape_takes_each_edge_from_its_own_side(rise, fall):
    time, wave = trapezoid(rise, fall, VDD)
    pulse = bench.measure_pulse(time, wave, VDD, 0.1 * NS, time[-1])

    shape = measure_shape(time, wave, VDD, 0.1 * NS, time[-1], pulse)

    assert shape.width == pytest.approx(0.6 * NS, abs=1 * PS)
    assert shape.rise == pytest.approx(rise, abs=1 * PS)
    assert shape.fall == pytest.approx(fall, abs=1 * PS)


@pytest.mark.parametrize("peak, copied", [(0.79 * VDD, False), (0.81 * VDD, True)])
def test_a_pulse_under_eighty_percent_has_no_edges_to_copy(peak, copied):
    time, wave = trapezoid(100 * PS, 100 * PS, peak)
    pulse = bench.measure_pulse(time, wave, VDD, 0.1 * NS, time[-1])

    if copied:
        assert measure_shape(time, wave, VDD, 0.1 * NS, time[-1], pulse).peak == pytest.approx(peak)
    else:
        with pytest.raises(MarginError, match="cannot be copied"):
            measure_shape(time, wave, VDD, 0.1 * NS, time[-1], pulse)


def test_no_pulse_has_no_shape():
    time, wave = trapezoid(100 * PS, 100 * PS, 0.4 * VDD)
    with pytest.raises(MarginError, match="under 80%"):
        measure_shape(time, wave, VDD, 0.1 * NS, time[-1], Pulse(None, 0.4 * VDD))


# BINDING WRITE

@pytest.mark.parametrize("order", [1, -1])
def test_the_longest_write_binds_in_either_order(order):
    writes = dict(list({("plat", 1): 0.40 * NS, ("dplat", 1): 0.59 * NS, ("dplat", 0): 0.41 * NS}.items())[::order])

    assert binding(writes) == ("dplat", 1)
    assert margin.margin(Shape(1.18 * NS, 0, 0, VDD), writes) == pytest.approx(2.0)


def test_no_write_fails():
    with pytest.raises(MarginError, match="no minimum write"):
        binding({})


# JUDGEMENT OF A RUN

class FakeSession:
    """Stands in for libngspice: each transient gives Q of every copy the wave that shape_q makes from
    the copy's written value and its check window."""

    def __init__(self, shape_q):
        self.shape_q = shape_q
        self.loaded = None
        self.commands = []

    def load(self, lines):
        self.loaded = lines

    def command(self, text):
        self.commands.append(text)

    def transient(self, stop, names, step):
        time = numpy.arange(0, stop, 1 * PS)
        waves = {"time": time}
        for name, (value, check) in zip(names, self.windows):
            waves[name] = self.shape_q(time, value, check)
        return waves


def fake_bench(shape_q):
    session = FakeSession(shape_q)
    latch = Latch(bench.Subcircuit("cell", ["D", "PULSE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                                   [".subckt cell D PULSE VGND VNB VPB VPWR Q", ".ends"], Path("cell.spice")),
                  "PULSE")
    writes_bench = WriteBench(session, "title", Path("header.spice"), [latch], VDD, bench.SUPPLY_NETS, 1e-15,
                              bench.instance)
    return writes_bench, session


def judge(shape_q, widths=(0.3 * NS, 0.3 * NS)):
    writes_bench, session = fake_bench(shape_q)
    shape = Shape(1.0 * NS, 300 * PS, 100 * PS, VDD)
    session.windows = [(copy.value, write_waves(VDD, shape, width, copy.value)[2])
                       for copy, width in zip(writes_bench.copies, widths)]
    return writes_bench.writes(shape, list(widths)), session


def step_to_new(at):
    """Q starts at the old value and steps to the new one at check + at."""
    return lambda time, value, check: numpy.where(time < check + at, VDD * (1 - value), VDD * value)


def test_copies_of_both_values_and_their_sources():
    (flags, session) = judge(step_to_new(-0.5 * NS))

    assert flags == [True, True]
    assert [line.split()[0] for line in session.loaded if line.startswith(("vpulse", "vd_", "xw"))] == [
        "vpulse_w0_1", "vd_w0_1", "xw0_1", "vpulse_w0_0", "vd_w0_0", "xw0_0"]
    assert all(command.startswith("alter @v") for command in session.commands) and len(session.commands) == 4


@pytest.mark.parametrize("late, wrote", [(-1 * PS, True), (1 * PS, False)])
def test_q_must_hold_the_new_value_from_the_check_on(late, wrote):
    flags, _ = judge(step_to_new(late))

    assert flags == [wrote, wrote]


def test_q_that_falls_back_after_the_check_did_not_write():
    def back(time, value, check):
        written = (time >= check - 0.5 * NS) & (time < check + 0.2 * NS)
        return numpy.where(written, VDD * value, VDD * (1 - value))

    flags, _ = judge(back)

    assert flags == [False, False]


def test_q_not_at_the_old_value_before_the_pulse_is_undecided():
    with pytest.raises(MarginError, match="did not hold 0 before the tested pulse"):
        judge(lambda time, value, check: numpy.full(len(time), VDD * value))


# SEARCH ON THE EXTRACTED LATCHES

def netlists():
    paths = [EXTRACTED / ("%s.spice" % name) for name in LATCHES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail("%s missing; run make extract" % ", ".join(missing))
    return paths


def bench_writes(folder, shape):
    header = folder / "header.spice"
    header.write_text("\n".join(model_header(SS["section"], SS["temperature"])) + "\n")
    latches = [Latch(bench.read_subcircuit(path, name), "PULSE") for path, name in zip(netlists(), LATCHES)]
    here = os.getcwd()
    os.chdir(folder)
    try:
        writes_bench = WriteBench(Session(), "Write pulses at ss", header, latches, SS["vdd"], bench.SUPPLY_NETS,
                                  bench.OUTPUT_LOAD, bench.instance)
        return margin.minimum_writes(writes_bench, shape), writes_bench.runs
    finally:
        os.chdir(here)


def second_deck(shape, widths):
    """The second simulation's deck with one copy per (latch, value, width), and the names it prints."""
    plat, dplat = netlists()
    copies, measures, names, stop = [], [], [], 0.0
    for index, ((name, value), width) in enumerate(widths):
        kind = "write_plat" if name == "dipsel__plat_1" else "write_dplat"
        read = 2.8 * NS + width + ramp_time(shape.fall) / 2 + 1.5 * NS
        copies.append("Xc%d q%d vpwr vgnd %s width=%.6gp value=%d" % (index, index, kind, width / PS, value))
        measures.append("meas tran q%d find v(q%d) at=%.6gp" % (index, index, read / PS))
        names.append("q%d" % index)
        stop = max(stop, read)
    text = Template((CASES / "second_write.sp").read_text()).substitute(
        models=pdk_path(MODELS), section=SS["section"], temperature=SS["temperature"], vdd=SS["vdd"],
        rise="%.6gp" % (shape.rise / PS), fall="%.6gp" % (shape.fall / PS), plat=plat, dplat=dplat,
        copies="\n".join(copies), measures="\n".join(measures), stop="%.6gp" % ((stop + 10 * PS) / PS))
    return text, names


def second_writes(folder, shape, widths):
    """Whether each copy of the second simulation holds its new value when read."""
    text, names = second_deck(shape, widths)
    values = run_deck(text, folder, names)
    return [abs(values[name] - (SS["vdd"] if value else 0.0)) <= 0.1 * SS["vdd"]
            for name, ((cell, value), width) in zip(names, widths)]


def around(writes):
    return [(key, width * (1 + sign * AROUND)) for key, width in writes.items() for sign in (-1, 1)]


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    return bench_writes(tmp_path_factory.mktemp("bench"), SS_SHAPE)


def test_search_takes_a_fixed_count_of_runs(found):
    writes, runs = found

    assert sorted(writes) == sorted((name, value) for name in LATCHES for value in (1, 0))
    assert runs == margin.STEPS + 2
    assert all(margin.SHORTEST < width < 2 * SS_SHAPE.width for width in writes.values())


def test_second_simulation_fails_just_under_and_writes_just_over_each_width(found, tmp_path):
    writes, _ = found

    wrote = second_writes(tmp_path, SS_SHAPE, around(writes))

    assert wrote == [False, True] * len(writes), dict(zip([key for key, _ in around(writes)], wrote))


def test_second_simulation_with_the_edges_swapped_disagrees(found, tmp_path):
    # the comparison above would catch a bench that took the rise for the fall
    writes, _ = found
    swapped = Shape(SS_SHAPE.width, SS_SHAPE.fall, SS_SHAPE.rise, SS_SHAPE.peak)

    wrote = second_writes(tmp_path, swapped, around(writes))

    assert wrote != [False, True] * len(writes)
