import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from dipsel.char.benches import OPTIONS
from dipsel.char.cells import RATED_LATCHES, RATED_LOAD_CELL, RATED_LOAD_COUNT, RATED_OUTPUT, RATED_WIRE
from dipsel.char.cells import CellError
from dipsel.char.cells import cell as clocked_cell
from dipsel.char.ngspice import Session, SimulationError, run_deck
from dipsel.char.waves import (DELAY_LEVEL, SLEW_UPPER, MeasureError, Wave, crossing, delay, peak, ramp_time,
                               transition, window)
from dipsel.pulse import margin
from dipsel.pulse.margin import Latch, MarginError, WriteBench
from dipsel.views import libparse
from dipsel.views.libparse import LibertyParseError

ROOT = Path(__file__).resolve().parents[2]

NS = 1e-9
PF = 1e-12
FF = 1e-15

ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR",
               "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
OUTPUT_LOAD = RATED_OUTPUT * PF  # on Q of each load cell, as the characteriser
WAVES = "waves.txt"

# TIMING OF THE RUNS
LEAD = 0.2 * NS      # quiet time before the first CLK edge
SETTLE = 4 * NS      # quiet time after an edge, with one CLK ramp added
STEP = 5e-12         # transient step ceiling, as in the characteriser
TAIL = 0.01 * NS     # run past the last window, so that it lies inside the run

# JUDGEMENT
KEPT_WIDTH = 0.95    # of the full width at the same CLK slew
KEPT_PEAK = 0.9      # of VPWR
CUT_SHARE = 0.7      # of the Liberty's minimum phase
ARC_SHARE = 0.05     # of the table value
ARC_FLOOR = 2e-12    # s

# LIBERTY
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}
ARC_GROUPS = {
    "combinational_rise": ("positive_unate", ("cell_rise", "rise_transition")),
    "combinational_fall": ("negative_unate", ("cell_fall", "fall_transition")),
}
ARC_VARIABLES = ("input_net_transition", "total_output_net_capacitance")


class BenchError(RuntimeError):
    pass


# SETTING

@dataclass(frozen=True)
class Setting:
    corner: str
    process: str
    vdd: float
    temperature: float
    folder: Path
    header: Path
    netlist: Path


def read_setting(environment):
    missing = [name for name in ENVIRONMENT if not environment.get(name, "").strip()]
    if missing:
        raise BenchError("%s not set" % ", ".join(missing))
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environment[name])
        except ValueError:
            raise BenchError("%s is '%s', which is not a number" % (name, environment[name])) from None
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise BenchError("%s names %s, which does not exist" % (name, path))
    return Setting(environment["SIGNOFF_CORNER"], environment["SIGNOFF_PROCESS"], numbers["SIGNOFF_VDD"],
                   numbers["SIGNOFF_TEMP"], Path(environment["SIGNOFF_DIR"]), header.resolve(),
                   netlist.resolve())


# SUBCIRCUITS

@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: list
    lines: list
    source: Path


def read_subcircuit(path, name):
    """Subcircuit name of a SPICE file as written there, or None when the file does not define it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("netlist %s does not exist" % path)
    blocks = []
    block = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if block is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                block = [line]
            continue
        if keyword == ".subckt":
            raise BenchError("%s line %d opens a subcircuit inside %s" % (path, number, name))
        block.append(line)
        if keyword == ".ends":
            blocks.append(block)
            block = None
    if block is not None:
        raise BenchError("subcircuit %s in %s has no .ends" % (name, path))
    if len(blocks) > 1:
        raise BenchError("%s defines subcircuit %s %d times" % (path, name, len(blocks)))
    if not blocks:
        return None

    header = blocks[0][0]
    for line in blocks[0][1:]:
        if not line.lstrip().startswith("+"):
            break
        header += " " + line.lstrip()[1:]
    ports = [word for word in header.split()[2:] if "=" not in word and word.lower() != "params:"]
    return Subcircuit(name, ports, blocks[0], path)


def find_subcircuit(name, sources):
    """The subcircuit from the first source that defines it."""
    for source in sources:
        found = read_subcircuit(source, name)
        if found is not None:
            return found
    raise BenchError("subcircuit %s is in none of %s" % (name, ", ".join(str(source) for source in sources)))


def instance(name, subcircuit, nets):
    """An instance line with each port on the net given for its name."""
    ports = [port.upper() for port in subcircuit.ports]
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError("the bench has no net for port %s of %s (%s)"
                         % (", ".join(unknown), subcircuit.name, subcircuit.source))
    return "%s %s %s" % (name, " ".join(nets[port] for port in ports), subcircuit.name)


def require_ports(subcircuit, names):
    missing = [name for name in names if name not in [port.upper() for port in subcircuit.ports]]
    if missing:
        raise BenchError("%s in %s has no port %s" % (subcircuit.name, subcircuit.source, ", ".join(missing)))


# LIBERTY

@dataclass(frozen=True)
class Liberty:
    slews: tuple   # s, CLK slews of the min_pulse_width tables
    high: tuple    # s, minimum high phase at each slew
    low: tuple     # s, minimum low phase at each slew
    arcs: dict     # s, value of each arc table at the arc point


def number(group, key):
    try:
        return float(group.attributes[key])
    except (KeyError, ValueError):
        raise LibertyParseError("%s %s has no number %s" % (group.kind, group.names, key)) from None


def single(groups, what):
    if len(groups) != 1:
        raise LibertyParseError("%d groups of %s, expected one" % (len(groups), what))
    return groups[0]


def timing(pin, related, kind):
    return single([group for group in pin.find("timing") if group.attributes.get("related_pin") == related
                   and group.attributes.get("timing_type") == kind],
                  "timing %s related to %s on pin %s" % (kind, related, pin.names))


def phases(table, length):
    rows = table.floats("values")
    if len(rows) != 1 or len(rows[0]) != length:
        raise LibertyParseError("%s %s holds %s values, expected one row of %d"
                                % (table.kind, table.names, [len(values) for values in rows], length))
    if not all(value > 0 for value in rows[0]):
        raise LibertyParseError("%s %s holds a phase that is not positive: %s" % (table.kind, table.names, rows[0]))
    return rows[0]


def entry(table, slew, load):
    """The table value at exactly this slew and load."""
    rows = table.floats("values")
    slews, loads = table.floats("index_1")[0], table.floats("index_2")[0]
    try:
        i = [abs(value - slew) < 1e-9 for value in slews].index(True)
        j = [abs(value - load) < 1e-9 for value in loads].index(True)
        return rows[i][j]
    except (ValueError, IndexError):
        raise LibertyParseError("%s %s has no value at slew %g ns and load %g pF"
                                % (table.kind, table.names, slew, load)) from None


def read_liberty(path, cell, vdd, temperature, arc_slew, arc_load):
    """Minimum CLK phases and the four arc values of cell at arc_slew (ns) and arc_load (pF), in s."""
    library = libparse.parse(path)
    if library.attributes.get("time_unit") != "1ns":
        raise LibertyParseError("%s: time_unit is %s, not 1ns" % (path, library.attributes.get("time_unit")))
    if [word.lower() for word in library.complex.get("capacitive_load_unit", [])] != ["1", "pf"]:
        raise LibertyParseError("%s: capacitive_load_unit is not 1 pf" % path)
    for key, value in THRESHOLDS.items():
        if number(library, key) != value:
            raise LibertyParseError("%s: %s is %g, not %g" % (path, key, number(library, key), value))
    nominal_vdd, nominal_temperature = number(library, "nom_voltage"), number(library, "nom_temperature")
    if abs(nominal_vdd - vdd) > 1e-6 or abs(nominal_temperature - temperature) > 1e-6:
        raise LibertyParseError("%s is for %g V and %g C, the corner is %g V and %g C"
                                % (path, nominal_vdd, nominal_temperature, vdd, temperature))

    group = library.one("cell", cell)
    clock, pulse = group.one("pin", "CLK"), group.one("pin", "PULSE")
    width = timing(clock, "CLK", "min_pulse_width")
    high, low = width.one("rise_constraint"), width.one("fall_constraint")
    slews = high.floats("index_1")[0]
    if low.floats("index_1")[0] != slews:
        raise LibertyParseError("%s: the min_pulse_width tables of %s have different slews" % (path, cell))

    arcs = {}
    for kind, (sense, names) in ARC_GROUPS.items():
        arc = timing(pulse, "CLK", kind)
        if arc.attributes.get("timing_sense") != sense:
            raise LibertyParseError("%s: %s of %s is %s, not %s"
                                    % (path, kind, cell, arc.attributes.get("timing_sense"), sense))
        for name in names:
            table = arc.one(name)
            template = library.one("lu_table_template", table.names[0] if table.names else "")
            variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
            if variables != ARC_VARIABLES:
                raise LibertyParseError("%s: %s of %s is indexed by %s, not %s" % (path, name, cell, variables,
                                                                                   ARC_VARIABLES))
            arcs[name] = entry(table, arc_slew, arc_load) * NS

    return Liberty(tuple(slew * NS for slew in slews), tuple(value * NS for value in phases(high, len(slews))),
                   tuple(value * NS for value in phases(low, len(slews))), arcs)


# MEASUREMENT

@dataclass(frozen=True)
class Pulse:
    width: float | None  # s at 50% of VPWR, None when PULSE never reaches it
    peak: float          # V


def measure_pulse(time, wave, vdd, start, stop):
    """The first pulse in [start, stop]. One that rises through 50% and does not fall back before stop
    fails, because the window runs long past every pulse that ends."""
    inside = window(time, start, stop)
    ends = numpy.interp([start, stop], time, wave)
    peak = float(max(numpy.max(wave[inside], initial=-math.inf), *ends))
    half = vdd / 2
    if ends[0] >= half:
        raise MeasureError("PULSE is at %.4g V when the window opens at %.4g ns" % (ends[0], start / NS))
    try:
        up = crossing(time, wave, half, True, start, stop)
    except MeasureError:
        return Pulse(None, peak)
    try:
        down = crossing(time, wave, half, False, up, stop)
    except MeasureError:
        raise MeasureError("PULSE rose through 50%% at %.4g ns and did not fall back by %.4g ns"
                           % (up / NS, stop / NS)) from None
    return Pulse(down - up, peak)


def kept(pulse, full_width, vdd):
    return pulse.width is not None and pulse.width >= KEPT_WIDTH * full_width and pulse.peak >= KEPT_PEAK * vdd


def count_misses(judgements):
    """Runs whose pulse was kept or cut against what the phase asked for, from (must keep, kept) pairs."""
    return sum(1 for must_keep, found in judgements if must_keep != found)


def least(values):
    """The (slew, value) pair of the least value, from a mapping of slew to value."""
    if not values:
        raise BenchError("no value to take the least of")
    return min(values.items(), key=lambda item: item[1])


def arc_miss(simulated, table):
    return simulated is None or abs(simulated - table) > max(ARC_SHARE * abs(table), ARC_FLOOR)


def arc_values(time, clock, pulse, vdd, start, stop):
    """Both delays and slews of the pulse. A pulse that never reaches 50% (delays) or 80% (slews) of VPWR
    has no such edge, which is given as None."""
    top = peak(time, pulse, start, stop)
    timed = top >= DELAY_LEVEL * vdd
    sloped = top >= SLEW_UPPER * vdd
    return {
        "cell_rise": delay(time, clock, pulse, vdd, True, True, start, stop) if timed else None,
        "cell_fall": delay(time, clock, pulse, vdd, True, False, start, stop) if timed else None,
        "rise_transition": transition(time, pulse, vdd, True, start, stop) if sloped else None,
        "fall_transition": transition(time, pulse, vdd, False, start, stop) if sloped else None,
    }


# RUNS

@dataclass(frozen=True)
class Case:
    name: str
    about: str
    clock: Wave
    start: float          # s, window of the judged pulse
    stop: float
    load: float | None    # F lumped on PULSE, None for the rated load


@dataclass(frozen=True)
class RatedLoad:
    cell: Subcircuit
    pin: str
    count: int
    wire: float           # F


def phase_cases(slew, high, low, vdd):
    """Long phases, then the high phase and the low phase at the Liberty's minimum and at CUT_SHARE of it."""
    ramp = ramp_time(slew)
    first = LEAD + ramp / 2
    settle = SETTLE + ramp
    cases = [Case("full", "long CLK phases", Wave(vdd).edge(first, slew, True), first - ramp / 2, first + settle,
                  None)]

    for name, phase in (("high_keep", high), ("high_cut", CUT_SHARE * high)):
        clock = Wave(vdd).edge(first, slew, True).edge(first + phase, slew, False)
        cases.append(Case(name, "CLK high for %.4g ns" % (phase / NS), clock, first - ramp / 2,
                          first + phase + settle, None))

    fall = first + settle
    for name, phase in (("low_keep", low), ("low_cut", CUT_SHARE * low)):
        clock = Wave(vdd).edge(first, slew, True).edge(fall, slew, False).edge(fall + phase, slew, True)
        cases.append(Case(name, "CLK low for %.4g ns" % (phase / NS), clock, fall, fall + phase + settle, None))
    return cases


def arc_case(slew, load, vdd):
    ramp = ramp_time(slew)
    first = LEAD + ramp / 2
    return Case("arc", "CLK rising at %g ns into %g pF" % (slew / NS, load / PF), Wave(vdd).edge(first, slew, True),
                first - ramp / 2, first + SETTLE + ramp, load)


def pwl(wave):
    pairs = ["%.3fp %.6g" % (time / 1e-12, level) for time, level in wave.points]
    rows = [" ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def case_lines(case, cell, rated):
    clock, pulse = "clk_%s" % case.name, "pulse_%s" % case.name
    lines = ["vclk_%s %s 0 %s" % (case.name, clock, pwl(case.clock)),
             instance("xgen_%s" % case.name, cell, dict(SUPPLY_NETS, CLK=clock, PULSE=pulse))]
    if case.load is not None:
        return lines + ["cload_%s %s 0 %g" % (case.name, pulse, case.load)]

    for index in range(1, rated.count + 1):
        output = "q_%s_%d" % (case.name, index)
        nets = dict(SUPPLY_NETS, D="0", Q=output)
        nets[rated.pin.upper()] = pulse
        lines += [instance("xload_%s_%d" % (case.name, index), rated.cell, nets),
                  "cq_%s_%d %s 0 %g" % (case.name, index, output, OUTPUT_LOAD)]
    return lines + ["cwire_%s %s 0 %g" % (case.name, pulse, rated.wire)]


def vectors(cases):
    return [name for case in cases for name in ("v(clk_%s)" % case.name, "v(pulse_%s)" % case.name)]


def deck(title, setting, cell, rated, cases):
    stop = max(case.stop for case in cases)
    lines = [title, ".include %s" % setting.header, OPTIONS, "", "* CELLS"] + cell.lines
    if any(case.load is None for case in cases):
        lines += rated.cell.lines
    lines += ["", "* SUPPLY", "vvpwr vpwr 0 %g" % setting.vdd]
    for case in cases:
        lines += ["", "* %s" % case.about.upper()] + case_lines(case, cell, rated)

    return "\n".join(lines + transient_lines(stop, vectors(cases))) + "\n"


def transient_lines(stop, names):
    """The end of a deck that runs one transient to stop and writes names to WAVES for simulate."""
    return ["", ".save %s" % " ".join(names), "",
            ".control",
            "tran %g %.6gp 0 %g" % (STEP / 5, (stop + TAIL) / 1e-12, STEP),
            "let points = length(time)",
            "print points",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata %s %s" % (WAVES, " ".join(names)),
            ".endc",
            ".end"]


def read_waves(path, names, points):
    """Columns of a wrdata file with one time column, which must hold exactly points rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("ngspice wrote no %s" % path)
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if header != ["time"] + names:
        raise BenchError("%s names its columns %s, expected %s" % (path, header, ["time"] + names))
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError("%s line %d holds %d columns, expected %d" % (path, number, len(words), len(header)))
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError("%s line %d holds something that is not a number: '%s'"
                             % (path, number, line.strip())) from None
    if len(rows) != points:
        raise BenchError("%s holds %d rows, ngspice reported %d points" % (path, len(rows), points))
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError("%s holds a value that is not finite" % path)
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise BenchError("time in %s does not always rise" % path)
    return {name: data[:, index] for index, name in enumerate(header)}


def simulate(folder, text, names, program):
    values = run_deck(text, folder, ["points"], program)
    points = values["points"]
    if points != int(points):
        raise BenchError("ngspice reported %g points in %s" % (points, folder))
    return read_waves(Path(folder) / WAVES, names, int(points))


def judge_phases(waves, cases, vdd):
    """Full pulse at this slew and the (must keep, kept) judgement of each short-phase case."""
    time = waves["time"]
    pulses = {case.name: measure_pulse(time, waves["v(pulse_%s)" % case.name], vdd, case.start, case.stop)
              for case in cases}
    full = pulses["full"]
    # without a full pulse no phase keeps one, so each phase that must keep it is a miss
    judgements = {name: (name.endswith("_keep"), full.width is not None and kept(pulse, full.width, vdd))
                  for name, pulse in pulses.items() if name != "full"}
    return pulses, judgements


# BENCH

def describe(pulse):
    if pulse.width is None:
        return "no pulse, peak %.3f V" % pulse.peak
    return "%.4f ns, peak %.3f V" % (pulse.width / NS, pulse.peak)


def run(arguments, environment):
    setting = read_setting(environment)
    liberty_path = Path(arguments.liberty or ROOT / "lib" / ("dipsel__%s.lib" % setting.corner))
    liberty = read_liberty(liberty_path, arguments.cell, setting.vdd, setting.temperature, arguments.arc_slew,
                           arguments.arc_load)

    # The cell under test comes from signoff's netlist only, so that a schematic never stands in for its layout.
    cell = read_subcircuit(setting.netlist, arguments.cell)
    if cell is None:
        raise BenchError("%s holds no subcircuit %s" % (setting.netlist, arguments.cell))
    require_ports(cell, ["CLK", "PULSE"] + list(SUPPLY_NETS))
    sources = [setting.netlist] + arguments.load_netlist
    load_cell = find_subcircuit(arguments.load_cell, sources)
    require_ports(load_cell, [arguments.load_pin.upper()] + list(SUPPLY_NETS))
    rated = RatedLoad(load_cell, arguments.load_pin, arguments.load_count, arguments.wire * FF)
    latches = []
    for name in arguments.latch or RATED_LATCHES:
        pin = clocked_cell(name).clock
        latch = Latch(find_subcircuit(name, sources), pin)
        require_ports(latch.subcircuit, [latch.pin.upper(), "D", "Q"] + list(SUPPLY_NETS))
        latches.append(latch)
    print("pulse bench: %s from %s, %d x %s from %s and %g fF of wire" % (
        cell.name, cell.source, rated.count, load_cell.name, load_cell.source, arguments.wire), file=sys.stderr)

    # RUNS
    phase_runs = {"slew_%gns" % (slew / NS): (slew, phase_cases(slew, high, low, setting.vdd))
                  for slew, high, low in zip(liberty.slews, liberty.high, liberty.low)}
    arc = arc_case(arguments.arc_slew * NS, arguments.arc_load * PF, setting.vdd)
    runs = dict(phase_runs, arc=(arguments.arc_slew * NS, [arc]))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {}
        for name, (slew, cases) in runs.items():
            title = "Pulse bench of %s at %s (%s, %g V, %g C), CLK slew %g ns" % (
                cell.name, setting.corner, setting.process, setting.vdd, setting.temperature, slew / NS)
            futures[name] = pool.submit(simulate, setting.folder / name, deck(title, setting, cell, rated, cases),
                                        vectors(cases), arguments.ngspice)
        waves = {name: future.result() for name, future in futures.items()}

    # PHASES
    widths, peaks, judgements, fulls = {}, {}, [], {}
    for name, (slew, cases) in phase_runs.items():
        pulses, judged = judge_phases(waves[name], cases, setting.vdd)
        widths[slew], peaks[slew] = pulses["full"].width or 0.0, pulses["full"].peak / setting.vdd
        fulls[slew] = (waves[name], cases[0], pulses["full"])
        judgements += judged.values()
        results = [case.about + " " + describe(pulses[case.name]) for case in cases]
        results[1:] = ["%s, %s" % (text, "kept" if judged[case.name][1] else "cut")
                       for text, case in zip(results[1:], cases[1:])]
        print("pulse bench: CLK slew %g ns: %s" % (slew / NS, "; ".join(results)), file=sys.stderr)

    # ARCS
    time = waves["arc"]["time"]
    simulated = arc_values(time, waves["arc"]["v(clk_arc)"], waves["arc"]["v(pulse_arc)"], setting.vdd, arc.start,
                           arc.stop)
    misses = [name for name in simulated if arc_miss(simulated[name], liberty.arcs[name])]
    print("pulse bench: at %g ns and %g pF, %s" % (arguments.arc_slew, arguments.arc_load, ", ".join(
        "%s %s (Liberty %.2f ps)" % (name, "no edge" if simulated[name] is None else "%.2f ps" % (
            simulated[name] / 1e-12), liberty.arcs[name] / 1e-12) for name in simulated)), file=sys.stderr)

    # WRITE MARGIN
    # The narrowest full pulse over the CLK slews is copied with its own edges. A pulse that never reaches
    # 50% of VPWR has no width, so its margin is 0 and no write is searched.
    figures = {
        "peak_fraction": least(peaks)[1],
        "width_ns": least(widths)[1] / NS,
        "phase_misses": count_misses(judgements),
        "arc_misses": len(misses),
        "margin": 0.0,
    }
    full_waves, full, pulse = fulls[least(widths)[0]]
    if pulse.width is None:
        print("pulse bench: PULSE never reaches 50%% of VPWR at rated load (peak %.3f V), so the margin is 0"
              % pulse.peak, file=sys.stderr)
        return figures
    shape = margin.measure_shape(full_waves["time"], full_waves["v(pulse_full)"], setting.vdd, full.start,
                                 full.stop, pulse)
    print("pulse bench: narrowest pulse at rated load %.4f ns, rising %.1f ps and falling %.1f ps (20%% to 80%%), "
          "peak %.3f V" % (shape.width / NS, shape.rise / 1e-12, shape.fall / 1e-12, shape.peak), file=sys.stderr)
    title = "Write pulses at %s (%s, %g V, %g C)" % (setting.corner, setting.process, setting.vdd,
                                                   setting.temperature)
    # ngspice's BSIM4 parameter check writes bsim4v5.out into the working folder, so work in a run folder
    folder = (setting.folder / "write").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    here = os.getcwd()
    os.chdir(folder)
    try:
        writes_bench = WriteBench(Session(), title, setting.header, latches, setting.vdd, SUPPLY_NETS,
                                  OUTPUT_LOAD, instance)
        writes = margin.minimum_writes(writes_bench, shape)
    finally:
        os.chdir(here)
    print("pulse bench: shortest writing pulse of that shape, %s, in %d runs" % (", ".join(
        "%s writing %d %.4f ns" % (name, value, width / NS) for (name, value), width in writes.items()),
        writes_bench.runs), file=sys.stderr)
    figures["margin"] = margin.margin(shape, writes)
    return figures


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.pulse.bench",
                                     description="Pulse width, peak, CLK phases, arcs and write margin of a "
                                                 "pulse generator.")
    parser.add_argument("--cell", default="dipsel__pgen_1", help="pulse generator, from SIGNOFF_NETLIST only")
    # the characteriser's rated load, so that the bench judges its phases at the same load
    parser.add_argument("--load-cell", default=RATED_LOAD_CELL)
    parser.add_argument("--load-pin", default=clocked_cell(RATED_LOAD_CELL).clock)
    parser.add_argument("--load-count", type=int, default=RATED_LOAD_COUNT)
    parser.add_argument("--wire", type=float, default=round(RATED_WIRE * PF / FF, 6), help="fF on PULSE beside the load cells")
    parser.add_argument("--load-netlist", action="append", default=[],
                        help="netlist read for a load cell or latch that SIGNOFF_NETLIST lacks (repeatable)")
    parser.add_argument("--latch", action="append",
                        help="latch whose shortest writing pulse the margin is taken against (repeatable, "
                             "default %s)" % " ".join(RATED_LATCHES))
    parser.add_argument("--liberty", help="default lib/dipsel__$SIGNOFF_CORNER.lib")
    parser.add_argument("--arc-slew", type=float, default=0.04, help="ns, a slew of the arc tables")
    parser.add_argument("--arc-load", type=float, default=0.01, help="pF, a load of the arc tables")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--ngspice", default="ngspice", help="batch program for the pulse runs; the write "
                                                               "search runs in libngspice")
    arguments = parser.parse_args(argv)
    if arguments.load_count < 1 or arguments.jobs < 1 or arguments.wire < 0:
        parser.error("--load-count and --jobs must be at least 1 and --wire not negative")

    try:
        figures = run(arguments, os.environ if environment is None else environment)
    except (BenchError, CellError, LibertyParseError, MarginError, MeasureError, SimulationError) as error:
        print("pulse bench failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.5g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
