import argparse
import os
import sys
from dataclasses import dataclass

import numpy

from dipsel.char.benches import CAPTURED, OPTIONS
from dipsel.char.cells import RATED_LOAD_COUNT, RATED_WIRE
from dipsel.char.ngspice import SimulationError
from dipsel.char.waves import DELAY_LEVEL, MeasureError, Wave, crossing, window, within
from dipsel.pulse.bench import (SUPPLY_NETS, BenchError, find_subcircuit, instance, pwl, read_setting,
                                read_subcircuit, require_ports, simulate, transient_lines)

NS = 1e-9
PF = 1e-12
FF = 1e-15

# THE BANK
# A kit clock buffer drives the pulse generator, which drives its rated load of the latch under test and
# the wire. Each Q drives a kit inverter and a short wire.
CLOCK_BUFFER = ("sky130_fd_sc_hd__clkbuf_1", {"A": "clk", "X": "clock"})
Q_LOAD = ("sky130_fd_sc_hd__inv_1", {"A": "q", "Y": "q_b"})
Q_WIRE = 2 * FF

# D DRIVERS
# Each pin of a driver goes to a net of the bank by its role: the data source, the latch's D or Q, or VPWR.
# The mux is a write-enable recirculation, selected to its new-data input.
DRIVERS = {
    "buf_1": ("sky130_fd_sc_hd__buf_1", {"A": "data", "X": "d"}),
    "mux2_1": ("sky130_fd_sc_hd__mux2_1", {"A1": "data", "A0": "q", "S": "vpwr", "X": "d"}),
}

# TIMING
PERIOD = 4 * NS
EDGE = 0.02 * NS          # slew of CLK and of the data sources
FIRST_CLOCK = 2.5 * NS    # 50% of the first rising CLK
JUDGED = 0.5 * NS         # Q must hold the written value this long before the next rising CLK

# The first write stores 0 over whatever the operating point left, and every later write flips it.
WRITES = (0, 1, 0, 1, 0)


@dataclass(frozen=True)
class Write:
    driver: str
    latch: int
    cycle: int
    value: int
    written: bool
    d_least: float | None   # least D while PULSE is above VPWR/2, as a share of VPWR; None without a pulse


# STIMULUS

def clock_edges(writes=WRITES):
    """50% times of the rising CLK edges, one per write."""
    return [FIRST_CLOCK + cycle * PERIOD for cycle in range(len(writes))]


def stop_time(writes=WRITES):
    return FIRST_CLOCK + len(writes) * PERIOD


def clock_wave(vdd, writes=WRITES):
    wave = Wave(vdd)
    for rising in clock_edges(writes):
        wave.edge(rising, EDGE, True).edge(rising + PERIOD / 2, EDGE, False)
    return wave


def data_wave(vdd, writes=WRITES):
    """The data source of each write moves half a period before its rising CLK."""
    wave = Wave(vdd, high=bool(writes[0]))
    for rising, old, new in zip(clock_edges(writes)[1:], writes, writes[1:]):
        if new != old:
            wave.edge(rising - PERIOD / 2, EDGE, bool(new))
    return wave


# CIRCUIT

@dataclass(frozen=True)
class Parts:
    latch: object       # Subcircuit of the latch under test
    generator: object
    buffer: object
    load: object
    drivers: dict       # driver name -> (Subcircuit, pins)


def net(driver, role, latch=None):
    """The bank's net of a role: one for the whole machine, one for each driver's bank, or one for each latch."""
    if role in ("vpwr", "clk"):
        return role
    if role in ("data", "clock", "pulse"):
        return "%s_%s" % (role, driver)
    return "%s_%s_%d" % (role, driver, latch)


def connect(pins, driver, latch=None):
    return dict(SUPPLY_NETS, **{pin: net(driver, role, latch) for pin, role in pins.items()})


def bank_lines(parts, driver, vdd):
    cell, pins = parts.drivers[driver]
    buffer_pins, load_pins = CLOCK_BUFFER[1], Q_LOAD[1]
    lines = ["* BANK WITH D FROM %s" % cell.name.upper(),
             "vdata_%s %s 0 %s" % (driver, net(driver, "data"), pwl(data_wave(vdd))),
             instance("xclock_%s" % driver, parts.buffer, connect(buffer_pins, driver)),
             instance("xgen_%s" % driver, parts.generator,
                      dict(SUPPLY_NETS, CLK=net(driver, "clock"), PULSE=net(driver, "pulse"))),
             "cwire_%s %s 0 %g" % (driver, net(driver, "pulse"), RATED_WIRE * PF)]
    for latch in range(1, RATED_LOAD_COUNT + 1):
        lines += [instance("xlatch_%s_%d" % (driver, latch), parts.latch,
                           dict(SUPPLY_NETS, D=net(driver, "d", latch), PULSE=net(driver, "pulse"),
                                Q=net(driver, "q", latch))),
                  instance("xdrive_%s_%d" % (driver, latch), cell, connect(pins, driver, latch)),
                  instance("xload_%s_%d" % (driver, latch), parts.load, connect(load_pins, driver, latch)),
                  "cq_%s_%d %s 0 %g" % (driver, latch, net(driver, "q", latch), Q_WIRE)]
    return lines


def vectors(drivers):
    names = []
    for driver in drivers:
        names.append("v(%s)" % net(driver, "pulse"))
        for latch in range(1, RATED_LOAD_COUNT + 1):
            names += ["v(%s)" % net(driver, "d", latch), "v(%s)" % net(driver, "q", latch)]
    return names


def deck(title, setting, parts, drivers):
    lines = [title, ".include %s" % setting.header, OPTIONS, "", "* CELLS"]
    for subcircuit in [parts.latch, parts.generator, parts.buffer, parts.load] + [
            parts.drivers[driver][0] for driver in drivers]:
        lines += subcircuit.lines
    lines += ["", "* SUPPLY AND CLOCK", "vvpwr vpwr 0 %g" % setting.vdd,
              "vclk clk 0 %s" % pwl(clock_wave(setting.vdd))]
    for driver in drivers:
        lines += [""] + bank_lines(parts, driver, setting.vdd)
    return "\n".join(lines + transient_lines(stop_time(), vectors(drivers))) + "\n"


# JUDGEMENT

def pulse_window(time, pulse, vdd, start, stop):
    """Times at which PULSE rises and falls through VPWR/2 in [start, stop], or None without a whole pulse."""
    middle = DELAY_LEVEL * vdd
    try:
        up = crossing(time, pulse, middle, True, start, stop)
        return up, crossing(time, pulse, middle, False, up, stop)
    except MeasureError:
        return None


def judge(waves, driver, vdd, writes=WRITES):
    """Each write of each latch on one driver's bank: Q within CAPTURED of VPWR of the written value over
    the last JUDGED before the next rising CLK, and D's least level while PULSE is high."""
    time = waves["time"]
    edges = clock_edges(writes) + [stop_time(writes)]
    found = []
    for cycle, value in enumerate(writes):
        rising, following = edges[cycle], edges[cycle + 1]
        opened = pulse_window(time, waves["v(%s)" % net(driver, "pulse")], vdd, rising, following)
        for latch in range(1, RATED_LOAD_COUNT + 1):
            output = waves["v(%s)" % net(driver, "q", latch)]
            written = within(time, output, vdd * value, CAPTURED * vdd, following - JUDGED, following)
            least = None
            if opened is not None:
                inside = window(time, *opened)
                data = waves["v(%s)" % net(driver, "d", latch)][inside]
                least = float(numpy.min(data, initial=numpy.inf)) / vdd
            found.append(Write(driver, latch, cycle, value, written, least))
    return found


def failures(found):
    return sum(1 for write in found if not write.written)


def describe(found, driver):
    mine = [write for write in found if write.driver == driver]
    parts = []
    for value in (1, 0):
        of_value = [write for write in mine if write.value == value]
        levels = [write.d_least for write in of_value if write.d_least is not None]
        level = "least D %.2f VPWR" % min(levels) if levels else "no pulse"
        parts.append("writes of %d: %d of %d failed, %s" % (value, failures(of_value), len(of_value), level))
    return "; ".join(parts)


# BENCH

def parts_of(arguments, setting):
    # The latch under test comes from signoff's netlist only, so that a schematic never stands in for it.
    latch = read_subcircuit(setting.netlist, arguments.cell)
    if latch is None:
        raise BenchError("%s holds no subcircuit %s" % (setting.netlist, arguments.cell))
    require_ports(latch, ["D", "PULSE", "Q"] + list(SUPPLY_NETS))
    sources = [setting.netlist] + arguments.netlist
    generator = find_subcircuit(arguments.generator, sources)
    require_ports(generator, ["CLK", "PULSE"] + list(SUPPLY_NETS))
    found = {}
    for name, pins in (CLOCK_BUFFER, Q_LOAD) + tuple(DRIVERS[driver] for driver in arguments.driver):
        found[name] = find_subcircuit(name, sources)
        require_ports(found[name], list(pins) + list(SUPPLY_NETS))
    return Parts(latch, generator, found[CLOCK_BUFFER[0]], found[Q_LOAD[0]],
                 {driver: (found[DRIVERS[driver][0]], DRIVERS[driver][1]) for driver in arguments.driver})


def run(arguments, environment):
    """Figures and every judged write."""
    setting = read_setting(environment)
    # a driver named twice would give two banks of the same instance names
    arguments.driver = list(dict.fromkeys(arguments.driver or sorted(DRIVERS)))
    parts = parts_of(arguments, setting)
    title = "Register bank writes of %s at %s (%s, %g V, %g C)" % (
        parts.latch.name, setting.corner, setting.process, setting.vdd, setting.temperature)
    waves = simulate(setting.folder / "bank", deck(title, setting, parts, arguments.driver),
                     vectors(arguments.driver), arguments.ngspice)
    found = []
    for driver in arguments.driver:
        found += judge(waves, driver, setting.vdd)
        print("bank bench: %s, D from %s: %s" % (parts.latch.name, parts.drivers[driver][0].name,
                                                describe(found, driver)), file=sys.stderr)
    figures = {"failed_writes": failures(found)}
    for driver in arguments.driver:
        figures["failed_writes_%s" % driver] = failures([write for write in found if write.driver == driver])
    return figures, found


def parser():
    found = argparse.ArgumentParser(prog="python -m dipsel.pulse.bank",
                                    description="Writes of a pulsed latch in a register bank whose D comes "
                                                "from kit cells.")
    found.add_argument("--cell", default="dipsel__dplat_1", help="latch under test, from SIGNOFF_NETLIST only")
    found.add_argument("--generator", default="dipsel__pgen_1")
    found.add_argument("--netlist", action="append", default=[],
                       help="netlist read for the generator and kit cells that SIGNOFF_NETLIST lacks (repeatable)")
    found.add_argument("--driver", action="append", choices=sorted(DRIVERS),
                       help="kit cell that drives D (repeatable, default all)")
    found.add_argument("--ngspice", default="ngspice")
    return found


def main(argv=None, environment=None):
    arguments = parser().parse_args(argv)

    try:
        figures, _ = run(arguments, os.environ if environment is None else environment)
    except (BenchError, MeasureError, SimulationError) as error:
        print("bank bench failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %d" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
