from dataclasses import dataclass

from dipsel.char.benches import CAPTURED, FAST, OPTIONS
from dipsel.char.search import Search, SearchError, bisect
from dipsel.char.waves import SLEW_UPPER, Wave, ramp_time, transition, within

NS = 1e-9
PS = 1e-12

# TIMING OF A WRITE TEST
# A fast pulse stores the old value, D moves to the new one, and the pulse under test opens at OPENING.
STORE_AT = 0.2 * NS      # 50% of the storing pulse's rise
STORE = 1.0 * NS         # its width
DATA_AT = 1.6 * NS       # D moves to the value to be written
OPENING = 2.4 * NS       # the tested pulse starts to rise
SETTLE_Q = 1.0 * NS      # from the end of the tested pulse's fall to the check
KEEP = 0.5 * NS          # Q must stay at the new value this long
STEP = 5e-12             # transient step ceiling, as in the characteriser

# SEARCH
SHORTEST = 5 * PS        # a pulse this short peaks just over VPWR/2 and must not write
LONGEST = 1.0 * NS       # the window reaches at least this, and at least twice the measured pulse
STEPS = 12


class MarginError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shape:
    width: float   # s at 50% of VPWR
    rise: float    # s, 20% to 80%
    fall: float
    peak: float    # V


@dataclass(frozen=True)
class Latch:
    subcircuit: object   # Subcircuit of the pulse bench
    pin: str             # its pulse pin


def measure_shape(time, wave, vdd, start, stop, pulse):
    """Width, peak and both edges of the first pulse in [start, stop], from the bench's Pulse of it."""
    if pulse.width is None or pulse.peak < SLEW_UPPER * vdd:
        raise MarginError("PULSE peaks at %.4g V, under %g%% of VPWR, so its edges cannot be copied"
                          % (pulse.peak, 100 * SLEW_UPPER))
    return Shape(pulse.width, transition(time, wave, vdd, True, start, stop),
                 transition(time, wave, vdd, False, start, stop), pulse.peak)


# STIMULUS

def write_waves(vdd, shape, width, value):
    """PULSE and D of one write test, and the window in which Q must hold the written value."""
    pulse = Wave(vdd).edge(STORE_AT, FAST, True).edge(STORE_AT + STORE, FAST, False)
    data = Wave(vdd, high=not value).edge(DATA_AT, FAST, bool(value))
    rise, fall = ramp_time(shape.rise), ramp_time(shape.fall)
    middle = OPENING + rise / 2
    pulse.edge(middle, shape.rise, True).edge(middle + width, shape.fall, False)
    check = middle + width + fall / 2 + SETTLE_Q
    return pulse, data, check, check + KEEP


# CIRCUIT

@dataclass(frozen=True)
class Copy:
    name: str
    latch: Latch
    value: int


def circuit_lines(title, header, latches, copies, vdd, supplies, output_load, instance):
    lines = [title, ".include %s" % header, OPTIONS]
    for latch in latches:
        lines += latch.subcircuit.lines
    lines.append("vvpwr vpwr 0 %g" % vdd)
    for copy in copies:
        nets = dict(supplies, D="d_%s" % copy.name, Q="q_%s" % copy.name)
        nets[copy.latch.pin.upper()] = "pulse_%s" % copy.name
        lines += ["vpulse_%s pulse_%s 0 pwl(0 0 1 0)" % (copy.name, copy.name),
                  "vd_%s d_%s 0 pwl(0 0 1 0)" % (copy.name, copy.name),
                  instance("x%s" % copy.name, copy.latch.subcircuit, nets),
                  "cq_%s q_%s 0 %g" % (copy.name, copy.name, output_load)]
    lines += [".save %s" % " ".join("q_%s" % copy.name for copy in copies), ".end"]
    return lines


class WriteBench:
    """Copies of each latch, one per written value, in one ngspice session; each run gives every copy its
    own pulse width."""

    def __init__(self, session, title, header, latches, vdd, supplies, output_load, instance):
        self.session = session
        self.vdd = vdd
        self.copies = [Copy("w%d_%d" % (index, value), latch, value)
                       for index, latch in enumerate(latches) for value in (1, 0)]
        self.runs = 0
        session.load(circuit_lines(title, header, latches, self.copies, vdd, supplies, output_load, instance))

    def writes(self, shape, widths):
        """Whether each copy took its new value at its width, in the order of self.copies."""
        checks = []
        stop = 0.0
        for copy, width in zip(self.copies, widths, strict=True):
            pulse, data, check, end = write_waves(self.vdd, shape, width, copy.value)
            self.session.command(pulse.alter("vpulse_%s" % copy.name))
            self.session.command(data.alter("vd_%s" % copy.name))
            checks.append((check, end))
            stop = max(stop, end)
        waves = self.session.transient(stop + STEP, ["q_%s" % copy.name for copy in self.copies], STEP)
        self.runs += 1

        # Q must show the old value from just after D moves until the tested pulse starts
        time, tolerance = waves["time"], CAPTURED * self.vdd
        flags = []
        for copy, (check, end) in zip(self.copies, checks):
            output = waves["q_%s" % copy.name]
            old = 0.0 if copy.value else self.vdd
            if not within(time, output, old, tolerance, DATA_AT + ramp_time(FAST), OPENING):
                raise MarginError("%s did not hold %d before the tested pulse, so its write is undecided"
                                  % (copy.latch.subcircuit.name, 1 - copy.value))
            flags.append(within(time, output, self.vdd - old, tolerance, check, end))
        return flags


# SEARCH

def minimum_writes(bench, shape):
    """The shortest 50% width of a pulse of this shape that writes each copy, by bisection."""
    high = max(2 * shape.width, LONGEST)
    searches = [Search("%s writing %d" % (copy.latch.subcircuit.name, copy.value), SHORTEST, high)
                for copy in bench.copies]
    try:
        found = bisect(lambda widths: bench.writes(shape, widths), searches, STEPS)
    except SearchError as error:
        raise MarginError(str(error)) from None
    return {(copy.latch.subcircuit.name, copy.value): width for copy, width in zip(bench.copies, found)}


def binding(writes):
    """The (latch, value) key of the longest minimum write."""
    if not writes:
        raise MarginError("no minimum write to take the longest of")
    return max(writes, key=writes.get)


def margin(shape, writes):
    return shape.width / writes[binding(writes)]
