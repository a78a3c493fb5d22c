import numpy

# Liberty thresholds, as in sky130_fd_sc_hd
DELAY_LEVEL = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

RESOLUTION = 2e-15  # an edge that starts within this of the last point starts at it


class MeasureError(RuntimeError):
    pass


def ramp_time(slew):
    """Full 0 to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


# STIMULUS

class Wave:
    """A piecewise-linear source built edge by edge, each edge placed by its 50% time."""

    def __init__(self, vdd, high=False):
        self.vdd = vdd
        self.points = [(0.0, vdd if high else 0.0)]

    @property
    def level(self):
        return self.points[-1][1]

    def edge(self, time, slew, rising):
        """Ramp through 50% at time. An edge that starts before the last one ends cuts it short,
        so a pulse narrower than its ramps becomes a triangle that never reaches the far rail."""
        target = self.vdd if rising else 0.0
        if self.level == target:
            raise MeasureError("a %s edge at %.4g s starts from the level it goes to"
                               % ("rising" if rising else "falling", time))
        ramp = ramp_time(slew)
        slope = (1 if rising else -1) * self.vdd / ramp
        start = time - ramp / 2

        last_time, last_level = self.points[-1]
        if start < last_time - RESOLUTION:
            if len(self.points) < 2:
                raise MeasureError("edge at %.4g s starts before the wave begins" % time)
            before_time, before_level = self.points[-2]
            old_slope = (last_level - before_level) / (last_time - before_time)
            # line of the new edge: v = self.vdd / 2 + slope * (t - time)
            meet = (before_level - old_slope * before_time - self.vdd / 2 + slope * time) / (slope - old_slope)
            if not before_time < meet < last_time:
                raise MeasureError("edge at %.4g s overlaps the one before it" % time)
            self.points[-1] = (meet, self.vdd / 2 + slope * (meet - time))
        elif start > last_time + RESOLUTION:
            self.points.append((start, self.level))
        self.points.append((time + ramp / 2, target))
        return self

    def pwl(self):
        return [value for point in self.points for value in point]

    def alter(self, source):
        # times in ps to 1 fs, to keep the command short (see COMMAND_LIMIT in ngspice.py)
        return "alter @%s[pwl] = [ %s ]" % (source, " ".join("%.3fp %.6g" % (time * 1e12, level)
                                                             for time, level in self.points))


# MEASUREMENT

def window(time, start, stop):
    if stop <= start:
        raise MeasureError("empty window %.4g to %.4g s" % (start, stop))
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("window %.4g to %.4g s lies outside the run (%.4g to %.4g s)"
                           % (start, stop, time[0], time[-1]))
    return (time >= start) & (time <= stop)


def crossing(time, wave, level, rising, start, stop):
    """First time in [start, stop] at which wave crosses level in the given direction."""
    window(time, start, stop)
    first = max(int(numpy.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(numpy.searchsorted(time, stop, side="left")), len(time) - 1)
    values = wave[first:last + 1] - level
    if rising:
        found = numpy.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        found = numpy.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    for index in found:
        i = first + index
        t = time[i] + (time[i + 1] - time[i]) * (level - wave[i]) / (wave[i + 1] - wave[i])
        if start <= t <= stop:
            return float(t)
    raise MeasureError("no %s crossing of %.4g V between %.4g and %.4g s"
                       % ("rising" if rising else "falling", level, start, stop))


def delay(time, source, output, vdd, source_rising, output_rising, start, stop):
    """50% to 50% delay from the first source edge after start to the output edge that follows."""
    middle = DELAY_LEVEL * vdd
    cause = crossing(time, source, middle, source_rising, start, stop)
    return crossing(time, output, middle, output_rising, cause, stop) - cause


def transition(time, output, vdd, rising, start, stop):
    """20% to 80% time of the first output edge in [start, stop]."""
    low, high = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    if rising:
        first = crossing(time, output, low, True, start, stop)
        return crossing(time, output, high, True, first, stop) - first
    first = crossing(time, output, high, False, start, stop)
    return crossing(time, output, low, False, first, stop) - first


def integral(time, wave, start, stop):
    """Trapezoidal integral over [start, stop], with the ends interpolated."""
    inside = window(time, start, stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([numpy.interp(start, time, wave)], wave[inside],
                                [numpy.interp(stop, time, wave)]))
    return float(numpy.trapezoid(values, points))


def value_at(time, wave, at):
    window(time, at, at + 1e-18)
    return float(numpy.interp(at, time, wave))


def within(time, wave, target, tolerance, start, stop):
    """True when every sample in [start, stop] lies within tolerance of target."""
    inside = window(time, start, stop)
    ends = numpy.interp([start, stop], time, wave)
    values = numpy.concatenate((wave[inside], ends))
    return bool(numpy.all(numpy.abs(values - target) <= tolerance))


def largest_departure(time, wave, reference, start, stop):
    inside = window(time, start, stop)
    ends = numpy.interp([start, stop], time, wave)
    return float(numpy.max(numpy.abs(numpy.concatenate((wave[inside], ends)) - reference)))


def peak(time, wave, start, stop):
    inside = window(time, start, stop)
    ends = numpy.interp([start, stop], time, wave)
    return float(numpy.max(numpy.concatenate((wave[inside], ends))))


def pulse(time, wave, vdd, start, stop):
    """50% width and peak of the first pulse in [start, stop]. A pulse that never reaches 50% has no
    width, so a missing pulse measures as a cut one; a pulse that has not ended by stop fails."""
    top = peak(time, wave, start, stop)
    middle = DELAY_LEVEL * vdd
    if top < middle:
        return 0.0, top
    rise = crossing(time, wave, middle, True, start, stop)
    return crossing(time, wave, middle, False, rise, stop) - rise, top
