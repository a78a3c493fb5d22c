from dataclasses import dataclass
from itertools import product

from dipsel.char.benches import FAST, NS, QUIET, Plan
from dipsel.char.waves import ramp_time

CONSTRAINTS = (("setup", True), ("setup", False), ("hold", True), ("hold", False))


@dataclass
class Test:
    """One constraint test in a transient: Q must be within CAPTURED of target from check to stop,
    and a held output must not move by DISTURBED between guard and stop."""
    target: bool
    check: float
    stop: float
    guard: float | None = None


@dataclass
class Timing:
    """Time scales of a constraint transient, taken from the cell's own clock-to-Q."""
    clock_to_q: float

    @property
    def settle(self):
        return self.clock_to_q + 0.2 * NS

    @property
    def window(self):
        return 2 * self.clock_to_q


# DELAY ARCS

def clock_arc(cell, vdd, slew, wait):
    """Output rises then falls on the active clock edge, from data set up long before. Only the
    measured edges take the table's slew."""
    clock, data = cell.clock, cell.data
    if cell.kind == "latch":
        plan = Plan(vdd, {clock: True, data: False})
        plan.edge(clock, FAST, False, QUIET)
    else:
        plan = Plan(vdd, {clock: False, data: False})
        plan.edge(clock, FAST, True, wait, tag="down")
        plan.edge(clock, FAST, False, QUIET)
    plan.edge(data, FAST, True, QUIET)
    plan.edge(clock, slew, True, wait, tag="up")
    plan.edge(clock, FAST, False, QUIET)
    plan.edge(data, FAST, False, QUIET)
    plan.edge(clock, slew, True, wait, tag="down")
    return plan


def data_arc(cell, vdd, slew, wait):
    """Output follows data through a transparent latch."""
    plan = Plan(vdd, {cell.clock: True, cell.data: False})
    plan.edge(cell.data, slew, True, wait, tag="up")
    plan.edge(cell.data, slew, False, wait, tag="down")
    return plan


# INPUT PINS

def pins(cell, vdd, slew, wait):
    """Edges of each input that leave the output alone, tagged with their side state."""
    clock, data = cell.clock, cell.data
    if cell.kind == "latch":
        plan = Plan(vdd, {clock: True, data: False})
        plan.edge(clock, slew, False, QUIET, tag="quiet")
        plan.edge(clock, slew, True, QUIET, tag="quiet")
        plan.edge(clock, slew, False, QUIET, tag="quiet")
        plan.edge(data, slew, True, QUIET, tag="quiet")
        plan.edge(data, slew, False, QUIET, tag="quiet")
        plan.edge(data, slew, True, QUIET)
        plan.edge(clock, slew, True, wait, tag="up")
        plan.edge(clock, slew, False, QUIET, tag="quiet")
        plan.edge(clock, slew, True, QUIET, tag="quiet")
        return plan

    plan = Plan(vdd, {clock: False, data: False})
    plan.edge(clock, slew, True, wait, tag="down")
    plan.edge(clock, slew, False, QUIET, tag="quiet")
    plan.edge(clock, slew, True, QUIET, tag="quiet")
    plan.edge(data, slew, True, QUIET, tag="quiet")
    plan.edge(data, slew, False, QUIET, tag="quiet")
    plan.edge(clock, slew, False, QUIET, tag="quiet")
    plan.edge(data, slew, True, QUIET, tag="quiet")
    plan.edge(data, slew, False, QUIET, tag="quiet")
    plan.edge(data, slew, True, QUIET)
    plan.edge(clock, slew, True, wait, tag="up")
    plan.edge(clock, slew, False, QUIET, tag="quiet")
    plan.edge(clock, slew, True, QUIET, tag="quiet")
    return plan


# CONSTRAINTS

def constraints(cell, vdd, related, constrained, timing, candidates):
    """Setup and hold of both data edges in one transient: candidates are setup rise, setup fall,
    hold rise and hold fall, each a time from the clock edge that the constraint refers to. Only
    that edge takes the related slew."""
    clock, data = cell.clock, cell.data
    clock_ramp, data_ramp, fast_ramp = ramp_time(related), ramp_time(constrained), ramp_time(FAST)
    settle, window = timing.settle, timing.window
    latch = cell.kind == "latch"
    plan = Plan(vdd, {clock: latch, data: False})
    if latch:
        plan.edge(clock, FAST, False, QUIET)
    tests = []

    for (kind, rising), value in zip(CONSTRAINTS, candidates):
        offset = -value if kind == "setup" else value
        old = not rising
        start = plan.now + fast_ramp / 2
        if latch:
            # the pulse shows the old data at Q, which then holds it or takes the new data
            shown = start + fast_ramp / 2 + settle
            edge = max(shown + clock_ramp / 2, shown + data_ramp / 2 - offset)
            plan.at(clock, start, FAST, True)
            plan.at(clock, edge, related, False)
            tail = edge + clock_ramp / 2
            guard = shown if kind == "hold" else None
        else:
            # a flop must capture the old data in a hold test, so Q starts from the new value there
            if kind == "hold":
                plan.at(data, start, FAST, rising)
                start += fast_ramp + settle
            shown = start + fast_ramp / 2 + settle
            plan.at(clock, start, FAST, True)
            plan.at(clock, shown, FAST, False)
            earliest = shown + fast_ramp / 2 + settle
            if kind == "hold":
                plan.at(data, earliest, FAST, old)
                earliest += fast_ramp / 2 + settle
            edge = max(earliest + clock_ramp / 2, earliest + data_ramp / 2 - offset)
            plan.at(clock, edge, related, True)
            plan.at(clock, edge + clock_ramp / 2 + settle, FAST, False)
            tail = edge + clock_ramp / 2 + settle + fast_ramp / 2
            guard = None
        plan.at(data, edge + offset, constrained, rising)
        stop = max(tail, edge + offset + data_ramp / 2) + window + settle
        tests.append(Test(rising if kind == "setup" else old, max(edge, edge + offset) + window, stop, guard))
        plan.now = stop
    return plan, tests


def pulse_widths(cell, vdd, slew, timing, candidates):
    """Shortest clock pulses that still capture. A latch takes high pulses writing 1 and 0; a flop
    takes high pulses writing 1 and 0, then low pulses writing 1 and 0. Each test first stores the
    opposite value through fast edges."""
    clock, data = cell.clock, cell.data
    ramp, fast_ramp = ramp_time(slew), ramp_time(FAST)
    settle, window = timing.settle, timing.window
    latch = cell.kind == "latch"
    plan = Plan(vdd, {clock: latch, data: False})
    if latch:
        plan.edge(clock, FAST, False, QUIET)
        kinds = (("high", True), ("high", False))
    else:
        kinds = (("high", True), ("high", False), ("low", True), ("low", False))
    tests = []

    for (kind, value), width in zip(kinds, candidates):
        start = plan.now + fast_ramp / 2
        plan.at(clock, start, FAST, True)
        shown = start + fast_ramp / 2 + settle
        if kind == "high":
            plan.at(clock, shown, FAST, False)
            moved = shown + fast_ramp + settle
            plan.at(data, moved, FAST, value)
            opening = moved + fast_ramp / 2 + settle + ramp / 2
            plan.at(clock, opening, slew, True)
            plan.at(clock, opening + width, slew, False)
            closed = opening + width
            stop = closed + ramp / 2 + window + settle
        else:
            plan.at(data, shown, FAST, value)
            falling = shown + fast_ramp / 2 + settle + ramp / 2
            plan.at(clock, falling, slew, False)
            plan.at(clock, falling + width, slew, True)
            closed = falling + width
            plan.at(clock, closed + ramp / 2 + settle + fast_ramp / 2, FAST, False)
            stop = closed + ramp / 2 + settle + fast_ramp + window
        tests.append(Test(value, closed + window, stop))
        plan.now = stop
    return plan, tests


# PULSE GENERATOR

@dataclass
class Phase:
    """One minimum-phase test of a pulse generator: the first pulse in [start, stop] is judged."""
    kind: str
    start: float
    stop: float


def pulse_arc(cell, vdd, slew, wait):
    """CLK rises from the operating point, where the chain has settled, and the pulse it makes is
    over by the end of the edge's wait. Then CLK falls, which must leave the output low."""
    plan = Plan(vdd, {cell.clock: False})
    plan.edge(cell.clock, slew, True, wait, tag="pulse")
    plan.edge(cell.clock, slew, False, wait, tag="quiet")
    return plan


def clock_phases(cell, vdd, slew, settle, candidates):
    """A high phase test and then a low phase test in one transient, every edge at slew. The high
    test raises CLK after a long low phase and drops it after the first candidate. The low test
    drops CLK after a long high phase and raises it again after the second candidate. Phases run
    from 50% to 50%, and the judged pulse has settle after its rising CLK edge to end."""
    clock = cell.clock
    high, low = candidates
    ramp = ramp_time(slew)
    plan = Plan(vdd, {clock: False})
    tests = []

    # high phase
    rising = plan.now + ramp / 2
    plan.at(clock, rising, slew, True)
    plan.at(clock, rising + high, slew, False)
    stop = max(rising + high + ramp / 2, rising + settle)
    tests.append(Phase("high", rising - ramp / 2, stop))

    # low phase
    leading = stop + settle
    falling = leading + settle
    plan.at(clock, leading, slew, True)
    plan.at(clock, falling, slew, False)
    rising = falling + low
    plan.at(clock, rising, slew, True)
    tests.append(Phase("low", rising - ramp / 2, rising + settle))
    plan.now = rising + settle
    return plan, tests


# STATIC STATES

def states(cell):
    """Every reachable (clock, data, output) state, as dicts of levels by pin. A pulse generator's
    states are its clock levels alone, since its output is low in both."""
    if cell.kind == "pulse":
        return [{cell.clock: False}, {cell.clock: True}]
    found = []
    for clock, data, output in product((False, True), repeat=3):
        if cell.kind == "latch" and clock and data != output:
            continue
        found.append({cell.clock: clock, cell.data: data, cell.output: output})
    return found


def when(state):
    return "&".join(("" if state[pin] else "!") + pin for pin in sorted(state))


def state_walk(cell, vdd, wait):
    """One transient through every static state, and the time at the end of each dwell."""
    clock, data, output = cell.clock, cell.data, cell.output
    if cell.kind == "pulse":
        plan = Plan(vdd, {clock: False})
        plan.now += wait
        times = [plan.now]
        plan.edge(clock, FAST, True, wait)
        times.append(plan.now)
        plan.now += QUIET
        return plan, times

    latch = cell.kind == "latch"
    plan = Plan(vdd, {clock: latch, data: False})
    times = []

    def move(pin, high):
        if plan.waves[pin].level != (vdd if high else 0.0):
            plan.edge(pin, FAST, high, wait)

    for state in states(cell):
        move(data, state[output])
        if latch:
            move(clock, True)
        else:
            move(clock, False)
            plan.edge(clock, FAST, True, wait)
        move(clock, state[clock])
        move(data, state[data])
        plan.now += wait
        times.append(plan.now)
    plan.now += QUIET
    return plan, times
