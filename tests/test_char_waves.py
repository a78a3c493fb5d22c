import numpy
import pytest

from dipsel.char.waves import (MeasureError, Wave, crossing, delay, integral, largest_departure, ramp_time,
                               transition, within)

NS = 1e-9
VDD = 1.8

# The source rises from 1 to 2 ns and falls from 5 to 6 ns. The output answers with a 1 ns rise
# from 2 to 3 ns and a 2 ns fall from 6 to 8 ns, so its 20-80% times are 0.6 and 1.2 ns.
TIME = numpy.array([0, 1, 2, 3, 5, 6, 7, 8, 10]) * NS
SOURCE = numpy.array([0, 0, 1, 1, 1, 0, 0, 0, 0]) * VDD
OUTPUT = numpy.array([0, 0, 0, 1, 1, 1, 0.5, 0, 0]) * VDD


def ns(value):
    return value / NS


def points(wave):
    return [value for time, level in wave.points for value in (ns(time), level)]


# CROSSING

def test_crossing_is_interpolated():
    assert ns(crossing(TIME, OUTPUT, 0.25 * VDD, True, 0, 10 * NS)) == pytest.approx(2.25)
    assert ns(crossing(TIME, OUTPUT, 0.25 * VDD, False, 0, 10 * NS)) == pytest.approx(7.5)


def test_crossing_takes_the_first_inside_the_window():
    assert ns(crossing(TIME, SOURCE, 0.5 * VDD, True, 0, 10 * NS)) == pytest.approx(1.5)

    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIME, SOURCE, 0.5 * VDD, True, 1.6 * NS, 10 * NS)


def test_wave_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIME, SOURCE, 1.1 * VDD, True, 0, 10 * NS)


@pytest.mark.parametrize("start, stop, message", [
    (0, 10.1 * NS, "outside the run"),
    (-0.1 * NS, 4 * NS, "outside the run"),
    (4 * NS, 4 * NS, "empty window"),
])
def test_window_outside_the_run_fails(start, stop, message):
    with pytest.raises(MeasureError, match=message):
        crossing(TIME, OUTPUT, 0.5 * VDD, True, start, stop)


# DELAY AND TRANSITION

def test_ramp_time_of_a_slew():
    assert ramp_time(0.6 * NS) == pytest.approx(1.0 * NS)


@pytest.mark.parametrize("rising, start, stop, expected_delay, expected_transition", [
    (True, 0, 4 * NS, 1.0, 0.6),
    (False, 4 * NS, 10 * NS, 1.5, 1.2),
])
def test_delay_and_transition_of_straight_ramps(rising, start, stop, expected_delay, expected_transition):
    assert ns(delay(TIME, SOURCE, OUTPUT, VDD, rising, rising, start, stop)) == pytest.approx(expected_delay)
    assert ns(transition(TIME, OUTPUT, VDD, rising, start, stop)) == pytest.approx(expected_transition)


def test_output_edge_before_its_cause_is_not_taken():
    with pytest.raises(MeasureError, match="no falling crossing"):
        delay(TIME, SOURCE, OUTPUT, VDD, False, False, 0, 5.4 * NS)


# STIMULUS EDGES

def test_full_pulse():
    wave = Wave(VDD).edge(1 * NS, 0.06 * NS, True).edge(2 * NS, 0.06 * NS, False)

    assert points(wave) == pytest.approx([0, 0, 0.95, 0, 1.05, VDD, 1.95, VDD, 2.05, 0])


def test_pulse_narrower_than_its_ramp_is_a_triangle():
    # Ramps of 0.1 ns rise at 18 V/ns. With 0.05 ns between the 50% points the edges meet
    # 0.025 ns past the first, at 0.9 + 18 * 0.025 = 1.35 V.
    wave = Wave(VDD).edge(1 * NS, 0.06 * NS, True).edge(1.05 * NS, 0.06 * NS, False)

    assert points(wave) == pytest.approx([0, 0, 0.95, 0, 1.025, 1.35, 1.1, 0])


def test_falling_triangle_from_a_high_wave():
    wave = Wave(VDD, high=True).edge(1 * NS, 0.06 * NS, False).edge(1.05 * NS, 0.06 * NS, True)

    assert points(wave) == pytest.approx([0, VDD, 0.95, VDD, 1.025, 0.45, 1.1, VDD])


def test_pulse_as_wide_as_its_ramp_reaches_the_rail():
    ramp = ramp_time(0.5 * NS)
    wave = Wave(VDD).edge(1 * NS, 0.5 * NS, True).edge(1 * NS + ramp, 0.5 * NS, False)

    assert max(level for _, level in wave.points) == pytest.approx(VDD)
    assert points(wave)[-2:] == pytest.approx([ns(1 * NS + 1.5 * ramp), 0])


@pytest.mark.parametrize("high, edges, message", [
    (False, [(1, False)], "starts from the level"),
    (True, [(1, True)], "starts from the level"),
    (False, [(1, True), (2, False), (3, False)], "starts from the level"),
    (False, [(0.01, True)], "before the wave begins"),
    (False, [(1, True), (1.05, False), (0.99, True)], "overlaps"),
])
def test_impossible_edge_is_refused(high, edges, message):
    wave = Wave(VDD, high)
    with pytest.raises(MeasureError, match=message):
        for time, rising in edges:
            wave.edge(time * NS, 0.06 * NS, rising)


# INTEGRAL

def test_integral_of_a_constant():
    time = numpy.array([0, 1, 2, 4]) * NS
    assert integral(time, numpy.full(4, 2.0), 0.5 * NS, 3 * NS) == pytest.approx(5.0 * NS)


def test_integral_of_a_ramp_with_interpolated_ends():
    time = numpy.array([0, 1, 3]) * NS
    wave = numpy.array([0, 0, VDD])

    assert integral(time, wave, 0, 3 * NS) == pytest.approx(VDD * NS)
    assert integral(time, wave, 2 * NS, 3 * NS) == pytest.approx(0.75 * VDD * NS)


# TOLERANCE

@pytest.mark.parametrize("peak, inside", [(1.25, True), (1.2501, False), (0.75, True), (0.7499, False)])
def test_within_just_inside_and_just_past(peak, inside):
    time = numpy.array([0, 1, 2, 3]) * NS
    wave = numpy.array([1.0, peak, 1.0, 1.0])

    assert within(time, wave, 1.0, 0.25, 0, 3 * NS) is inside
    assert largest_departure(time, wave, 1.0, 0, 3 * NS) == pytest.approx(abs(peak - 1.0))


def test_departure_outside_the_window_is_ignored():
    time = numpy.array([0, 1, 2, 3]) * NS
    wave = numpy.array([1.0, 1.0, 1.0, 2.0])

    assert within(time, wave, 1.0, 0.25, 0, 2.2 * NS)
    assert not within(time, wave, 1.0, 0.25, 0, 2.3 * NS)
    assert largest_departure(time, wave, 1.0, 0, 2.2 * NS) == pytest.approx(0.2)
