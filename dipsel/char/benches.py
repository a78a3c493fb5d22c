from dataclasses import dataclass, field
from pathlib import Path

from dipsel.char.cells import Cell
from dipsel.char.ngspice import model_header
from dipsel.char.waves import (MeasureError, Wave, delay, integral, largest_departure, peak, pulse, ramp_time,
                               transition, value_at, within)

SUPPLIES = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}  # True: at vdd
OPTIONS = ".option klu method=gear reltol=1e-3 chgtol=1e-16"

NS = 1e-9
PF = 1e-12
LEAD = 0.1 * NS          # quiet time before the first edge
QUIET = 1.0 * NS         # after an edge that changes no output
TAIL = 0.01 * NS         # run past the plan's end, so its last window lies inside the run
FAST = 0.01 * NS         # slew of edges that only set up a state
SETTLED = 0.02           # an output within this share of VDD of its rail has settled
CAPTURED = 0.1           # a constraint test passes when Q is within this share of VDD of its target
DISTURBED = 0.5          # a held output that moves by this share of VDD has lost its value
RETRIES = 2              # an output that has not settled gets its wait doubled, at most this often
CHAIN = 2.0 * NS         # added to a pulse generator's wait, since its delay chain ends the pulse
STILL = 0.1              # a pulse generator's output within this share of VDD of 0 has not pulsed
FULL_WIDTH = 0.95        # a full pulse keeps this share of the 50% width it has after long CLK phases
GUARD_WIDTH = 0.96       # share that the minimum CLK phases are searched for
FULL_PEAK = 0.9          # and peaks at this share of VDD or more
SETTLES = {"up": True, "down": False, "pulse": False}  # level of the output at the end of a tagged edge


class BenchError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Ports and inner nets of subcircuit name in a flat SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError("netlist %s does not exist" % path)
    ports = None
    nets = []
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == name:
                ports = words[2:]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            break
        terminals = {"x": 4, "m": 4, "c": 2, "r": 2}.get(keyword[0])
        if terminals is None:
            raise BenchError("%s: cannot read '%s' in subcircuit %s" % (path, line, name))
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < terminals:
            raise BenchError("%s: '%s' has fewer than %d nodes" % (path, line, terminals))
        nets += nodes[:terminals]
    if ports is None:
        raise BenchError("%s holds no subcircuit %s" % (path, name))
    if not nets:
        raise BenchError("subcircuit %s in %s holds no device" % (name, path))
    inner = sorted({net for net in nets if net not in ports and net != "0"})
    return ports, inner


# STIMULUS PLANS

@dataclass
class Event:
    pin: str
    rising: bool
    start: float
    middle: float
    stop: float
    tag: str = ""


@dataclass
class Plan:
    vdd: float
    levels: dict
    now: float = LEAD
    events: list = field(default_factory=list)

    def __post_init__(self):
        self.waves = {pin: Wave(self.vdd, high) for pin, high in self.levels.items()}

    def edge(self, pin, slew, rising, wait, tag=""):
        """An edge that starts now, followed by wait seconds of quiet."""
        ramp = ramp_time(slew)
        event = Event(pin, rising, self.now, self.now + ramp / 2, self.now + ramp + wait, tag)
        self.waves[pin].edge(event.middle, slew, rising)
        self.now = event.stop
        self.events.append(event)
        return event

    def at(self, pin, middle, slew, rising):
        """An edge placed by its 50% time, which does not move now."""
        self.waves[pin].edge(middle, slew, rising)


# CIRCUIT

@dataclass(frozen=True)
class RatedLoad:
    """Copies of a clocked cell with their clock pins on the output, their data pins at VGND and
    output_load on each output, and a lumped wire on the output as well. Capacitances in farads."""
    cell: Cell
    netlist: Path
    count: int
    wire: float
    output_load: float


def rated_load_lines(rated, node):
    ports, _ = read_subckt(rated.netlist, rated.cell.name)
    missing = [pin for pin in list(SUPPLIES) + list(rated.cell.inputs) + [rated.cell.output] if pin not in ports]
    if missing:
        raise BenchError("%s in %s has no port %s" % (rated.cell.name, rated.netlist, ", ".join(missing)))
    if rated.cell.data is None:
        raise BenchError("%s has no data pin to tie, so it cannot be a rated load" % rated.cell.name)
    tied = {supply: supply.lower() for supply in SUPPLIES}
    tied.update({rated.cell.clock: node, rated.cell.data: "vgnd"})
    lines = []
    for index in range(rated.count):
        nodes = []
        for port in ports:
            if port == rated.cell.output:
                nodes.append("rated%d_%s" % (index, port.lower()))
            elif port in tied:
                nodes.append(tied[port])
            else:
                raise BenchError("%s in %s has port %s, which a rated load leaves unconnected"
                                 % (rated.cell.name, rated.netlist, port))
        lines += ["xrated%d %s %s" % (index, " ".join(nodes), rated.cell.name),
                  "crated%d rated%d_%s 0 %g" % (index, index, rated.cell.output.lower(), rated.output_load)]
    lines.append("cwire %s 0 %g" % (node, rated.wire))
    return lines


class Bench:
    """The cell's extracted netlist with ideal ramps on its inputs and a capacitor on its output, or
    with a rated load there instead, which then stays the same for every run."""

    def __init__(self, session, cell, corner, netlist, rated=None):
        self.session = session
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist)
        self.rated = rated
        self.ports, self.inner = read_subckt(self.netlist, cell.name)
        missing = [pin for pin in list(SUPPLIES) + list(cell.inputs) + [cell.output] if pin not in self.ports]
        if missing:
            raise BenchError("%s in %s has no port %s" % (cell.name, self.netlist, ", ".join(missing)))
        self.vdd = corner.vdd
        self.transients = 0

        lines = ["* dipsel characterisation of %s at %s" % (cell.name, corner.name)]
        lines += model_header(corner.process, corner.temperature)
        includes = [self.netlist] if rated is None else [self.netlist, Path(rated.netlist)]
        lines += [".include %s" % path for path in dict.fromkeys(path.resolve() for path in includes)]
        lines.append("xdut %s %s" % (" ".join(port.lower() for port in self.ports), cell.name))
        for supply, high in SUPPLIES.items():
            lines.append("vsup_%s %s 0 %g" % (supply.lower(), supply.lower(), self.vdd if high else 0))
        for pin in cell.inputs:
            lines.append("vin_%s %s 0 pwl(0 0 1 0)" % (pin.lower(), pin.lower()))
        if rated is None:
            lines.append("cload %s 0 1f" % cell.output.lower())
        else:
            lines += rated_load_lines(rated, cell.output.lower())
        # only what is measured
        saved = [port.lower() for port in self.ports if port not in SUPPLIES]
        saved += ["xdut.%s" % net.lower() for net in self.inner]
        saved += ["vsup_%s#branch" % supply.lower() for supply, high in SUPPLIES.items() if high]
        saved += ["vin_%s#branch" % pin.lower() for pin in cell.inputs]
        lines += [".save %s" % " ".join(saved), OPTIONS, ".end"]
        session.load(lines)

    def run(self, plan, load=None):
        """A transient of plan into load, which a bench with a rated load must not be given."""
        if (load is None) != (self.rated is not None):
            raise BenchError("a bench %s a rated load takes %s load per run"
                             % (("with", "no") if self.rated else ("without", "a")))
        for pin, wave in plan.waves.items():
            self.session.command(wave.alter("vin_%s" % pin.lower()))
        if load is not None:
            self.session.command("alter cload = %g" % load)
        names = [pin.lower() for pin in self.cell.inputs] + [self.cell.output.lower()]
        names += ["vsup_%s#branch" % supply.lower() for supply, high in SUPPLIES.items() if high]
        names += ["vin_%s#branch" % pin.lower() for pin in self.cell.inputs]
        waves = self.session.transient(plan.now + TAIL, names)
        self.transients += 1
        return Run(self, plan, load, waves)

    def probe(self, plan, times):
        """Every net of the cell at each of times, for the operating points of the leakage run."""
        for pin, wave in plan.waves.items():
            self.session.command(wave.alter("vin_%s" % pin.lower()))
        self.session.command("alter cload = %g" % (self.cell.loads[0] * PF))
        names = [port.lower() for port in self.ports if port not in SUPPLIES]
        names += ["xdut.%s" % net.lower() for net in self.inner]
        waves = self.session.transient(plan.now + TAIL, names)
        self.transients += 1
        return [{name: value_at(waves["time"], waves[name], at) for name in names} for at in times]


class Run:
    def __init__(self, bench, plan, load, waves):
        self.bench = bench
        self.plan = plan
        self.load = load
        self.vdd = bench.vdd
        self.time = waves["time"]
        self.waves = waves
        self.output = waves[bench.cell.output.lower()]
        self.power = sum(bench.vdd * -waves["vsup_%s#branch" % supply.lower()]
                         for supply, high in SUPPLIES.items() if high)

    def pin(self, name):
        return self.waves[name.lower()]

    def delay(self, event, output_rising):
        return delay(self.time, self.pin(event.pin), self.output, self.vdd, event.rising,
                     output_rising, event.start, event.stop)

    def transition(self, event, output_rising):
        return transition(self.time, self.output, self.vdd, output_rising, event.start, event.stop)

    def energy(self, event):
        return integral(self.time, self.power, event.start, event.stop)

    def energy_between(self, start, stop):
        return integral(self.time, self.power, start, stop)

    def peak(self, event):
        return peak(self.time, self.output, event.start, event.stop)

    def pulse(self, start, stop):
        return pulse(self.time, self.output, self.vdd, start, stop)

    def charge(self, event):
        """Charge the driver puts into the pin over the event, positive for either edge."""
        current = self.waves["vin_%s#branch" % event.pin.lower()]
        charge = -integral(self.time, current, event.start, event.stop)
        return charge if event.rising else -charge

    def settled(self, event, high):
        return abs(value_at(self.time, self.output, event.stop) - (self.vdd if high else 0)) \
            <= SETTLED * self.vdd

    def holds(self, high, start, stop, tolerance=CAPTURED):
        target = self.vdd if high else 0.0
        return within(self.time, self.output, target, tolerance * self.vdd, start, stop)

    def departure(self, high, start, stop):
        return largest_departure(self.time, self.output, self.vdd if high else 0.0, start, stop) / self.vdd


def output_wait(cell, load, slew, attempt):
    """Quiet time after an edge that moves the output: generous, then doubled on each retry."""
    chain = CHAIN if cell.kind == "pulse" else 0.0
    return (ramp_time(slew) + 1.0 * NS + chain + 60 * NS / PF * load / cell.drive) * 2 ** attempt


def settled_run(bench, build, load, slew):
    """Run build(wait) until every output edge it tags has settled at its rail."""
    for attempt in range(RETRIES + 1):
        plan = build(output_wait(bench.cell, load, slew, attempt))
        run = bench.run(plan, load)
        late = [event for event in plan.events if event.tag in SETTLES
                and not run.settled(event, SETTLES[event.tag])]
        if not late:
            return run
    raise BenchError("the output has not settled %.3g ns after the edge at %.3g ns, even after %d retries"
                     % ((late[0].stop - late[0].start) / NS, late[0].middle / NS, RETRIES))


# PULSE JUDGEMENT

def full_pulse(width, top, full_width, vdd, share=FULL_WIDTH):
    """True when a pulse keeps share of the full pulse's width and reaches FULL_PEAK of VDD."""
    return width >= share * full_width and top >= FULL_PEAK * vdd


def require_peak(top, vdd, what="PULSE"):
    if not top >= FULL_PEAK * vdd:
        raise MeasureError("%s peaks at %.3f of VDD, under %g" % (what, top / vdd, FULL_PEAK))
