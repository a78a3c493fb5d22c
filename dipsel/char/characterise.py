import argparse
import json
import os
import sys
import time
from pathlib import Path

from dipsel.char import plans
from dipsel.char.benches import (DISTURBED, GUARD_WIDTH, NS, PF, STILL, SUPPLIES, Bench, BenchError, RatedLoad,
                                 full_pulse, output_wait, require_peak, settled_run)
from dipsel.char.cells import (CONSTRAINT_SLEWS, RATED_LOAD_CELL, RATED_LOAD_COUNT, RATED_OUTPUT, RATED_WIRE, SLEWS,
                               CellError, cell, corners)
from dipsel.char.ngspice import Session, SimulationError, batch, model_header
from dipsel.char.search import Search, SearchError, bisect
from dipsel.char.waves import MeasureError, ramp_time

PJ = 1e-12
NW = 1e-9
SHORTEST_PHASE = 0.02 * NS   # a CLK phase this short must cut the pulse, or the search fails
FAILURES = (SimulationError, MeasureError, BenchError, SearchError)


class CharacteriseError(RuntimeError):
    pass


class Point:
    """Names the cell, corner and table point in any failure raised inside it."""

    def __init__(self, cell, corner, what):
        self.where = "%s at %s, %s" % (cell.name, corner.name, what)

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is not None and isinstance(error, FAILURES):
            raise CharacteriseError("%s: %s" % (self.where, error)) from None
        return False


def worst(values):
    """Largest of the values, which must not be empty."""
    values = list(values)
    if not values:
        raise CharacteriseError("no value to take the worst of")
    return max(values)


def table(rows, columns):
    return [[None] * columns for _ in range(rows)]


# MEASUREMENT

class Characteriser:
    def __init__(self, session, cell, corner, netlist, folder):
        self.folder = Path(folder)
        self.cell = cell
        self.corner = corner
        self.vdd = corner.vdd
        self.loads = cell.loads
        with Point(cell, corner, "loading %s" % netlist):
            self.bench = Bench(session, cell, corner, netlist)
        self.session = session
        self.rated_bench = None

    @property
    def transients(self):
        return self.bench.transients + (self.rated_bench.transients if self.rated_bench else 0)

    def run(self, build, load, slew):
        return settled_run(self.bench, build, load * PF, slew * NS)

    def pins(self):
        """Energy of input edges that leave the output alone, by pin and edge, and pin charges."""
        energy = {(pin, rising): [] for pin in self.cell.inputs for rising in (True, False)}
        charges = {(pin, rising): [] for pin in self.cell.inputs for rising in (True, False)}
        for slew in SLEWS:
            with Point(self.cell, self.corner, "input pins at slew %g ns" % slew):
                run = self.run(lambda wait: plans.pins(self.cell, self.vdd, slew * NS, wait),
                               self.loads[0], slew)
                found = {key: [] for key in energy}
                for event in run.plan.events:
                    if event.tag == "quiet":
                        found[(event.pin, event.rising)].append(run.energy(event))
                        if slew == SLEWS[0]:
                            charges[(event.pin, event.rising)].append(run.charge(event))
                for key, values in found.items():
                    energy[key].append(worst(values))
        return energy, charges

    def arc(self, build, related, sense):
        rows, columns = len(SLEWS), len(self.loads)
        result = {name: table(rows, columns) for name in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "energy_rise", "energy_fall")}
        charges = {(related, True): [], (related, False): []}
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(self.loads):
                with Point(self.cell, self.corner, "%s to %s at slew %g ns, load %g pF"
                           % (related, self.cell.output, slew, load)):
                    run = self.run(lambda wait: build(self.cell, self.vdd, slew * NS, wait), load, slew)
                    up = [event for event in run.plan.events if event.tag == "up"][-1]
                    down = [event for event in run.plan.events if event.tag == "down"][-1]
                    result["cell_rise"][i][j] = run.delay(up, True) / NS
                    result["cell_fall"][i][j] = run.delay(down, False) / NS
                    result["rise_transition"][i][j] = run.transition(up, True) / NS
                    result["fall_transition"][i][j] = run.transition(down, False) / NS
                    result["energy_rise"][i][j] = (run.energy(up), up.stop - up.start)
                    result["energy_fall"][i][j] = (run.energy(down), down.stop - down.start)
                    # pin charge at the fastest edge only: a slow edge into a pin that writes a storage
                    # node directly adds the contention current, which is no capacitance
                    if i == 0 and j == 0:
                        charges[(related, up.rising)].append(run.charge(up))
                        charges[(related, down.rising)].append(run.charge(down))
        result["related"] = related
        result["sense"] = sense
        return result, charges

    def timing(self, clock_arc, slew):
        index = SLEWS.index(slew)
        return plans.Timing(max(clock_arc["cell_rise"][index][0], clock_arc["cell_fall"][index][0]) * NS)

    def evaluate(self, build, candidates):
        plan, tests = build(candidates)
        run = self.bench.run(plan, self.loads[0] * PF)
        flags = []
        for test in tests:
            passed = run.holds(test.target, test.check, test.stop)
            if test.guard is not None:
                passed = passed and run.departure(test.target, test.guard, test.stop) < DISTURBED
            flags.append(passed)
        return flags

    def constraints(self, clock_arc):
        rows = len(CONSTRAINT_SLEWS)
        results = {name: table(rows, rows) for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
        names = list(results)
        for i, related in enumerate(CONSTRAINT_SLEWS):
            timing = self.timing(clock_arc, related)
            for j, constrained in enumerate(CONSTRAINT_SLEWS):
                span = ramp_time(related * NS) + ramp_time(constrained * NS) + 2 * timing.clock_to_q
                neighbour = (i, j - 1) if j else ((i - 1, j) if i else None)
                searches = [Search(name, -span, span + timing.settle,
                                   None if neighbour is None else
                                   results[name][neighbour[0]][neighbour[1]] * NS)
                            for name in names]
                with Point(self.cell, self.corner, "setup and hold at %s slew %g ns, %s slew %g ns"
                           % (self.cell.clock, related, self.cell.data, constrained)):
                    found = bisect(lambda candidates: self.evaluate(
                        lambda values: plans.constraints(self.cell, self.vdd, related * NS, constrained * NS,
                                                         timing, values), candidates), searches)
                for name, value in zip(names, found):
                    results[name][i][j] = value / NS
        return results

    def pulse_widths(self, clock_arc):
        kinds = 2 if self.cell.kind == "latch" else 4
        high, low = [], []
        previous = None
        for slew in CONSTRAINT_SLEWS:
            timing = self.timing(clock_arc, slew)
            top = ramp_time(slew * NS) + 3 * timing.clock_to_q + timing.settle
            # as in the kit's tables, a pulse reaches both rails, so it is never shorter than its ramp
            searches = [Search("pulse %d" % k, ramp_time(slew * NS), top,
                               None if previous is None else previous[k], floor=True)
                        for k in range(kinds)]
            with Point(self.cell, self.corner, "%s pulse width at slew %g ns" % (self.cell.clock, slew)):
                found = bisect(lambda candidates: self.evaluate(
                    lambda values: plans.pulse_widths(self.cell, self.vdd, slew * NS, timing, values),
                    candidates), searches)
            previous = found
            high.append(worst(found[:2]) / NS)
            if kinds == 4:
                low.append(worst(found[2:]) / NS)
        return high, low

    # PULSE GENERATOR

    def pulse_arc(self):
        """Both edges of the pulse on every rising CLK edge, with the supply energy split at the
        pulse's middle, the energy of the CLK edges at the first load and their charge at the first load and slew."""
        cell, clock = self.cell, self.cell.clock
        rows, columns = len(SLEWS), len(self.loads)
        result = {name: table(rows, columns) for name in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "energy_rise", "energy_fall",
                   "peak")}
        charges = {True: [], False: []}
        falling_energy = []
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(self.loads):
                with Point(cell, self.corner, "%s to %s at slew %g ns, load %g pF" % (clock, cell.output, slew, load)):
                    run = self.run(lambda wait: plans.pulse_arc(cell, self.vdd, slew * NS, wait), load, slew)
                    [rising] = [event for event in run.plan.events if event.tag == "pulse"]
                    [falling] = [event for event in run.plan.events if event.tag == "quiet"]
                    top = run.peak(rising)
                    require_peak(top, self.vdd, cell.output)
                    if not run.holds(False, falling.start, falling.stop, STILL):
                        raise MeasureError("%s moves %.3f of VDD from 0 after CLK falls"
                                           % (cell.output, run.departure(False, falling.start, falling.stop)))
                    leading = run.delay(rising, True)
                    trailing = run.delay(rising, False)
                    middle = rising.middle + (leading + trailing) / 2
                    result["cell_rise"][i][j] = leading / NS
                    result["cell_fall"][i][j] = trailing / NS
                    result["rise_transition"][i][j] = run.transition(rising, True) / NS
                    result["fall_transition"][i][j] = run.transition(rising, False) / NS
                    result["energy_rise"][i][j] = (run.energy_between(rising.start, middle), middle - rising.start)
                    result["energy_fall"][i][j] = (run.energy_between(middle, rising.stop), rising.stop - middle)
                    result["peak"][i][j] = top / self.vdd
                    if j == 0:
                        falling_energy.append(run.energy(falling))
                    if i == 0 and j == 0:
                        charges[True].append(run.charge(rising))
                        charges[False].append(run.charge(falling))
        return result, charges, falling_energy

    def clock_phases(self, load_netlist):
        """Shortest CLK high and low phases at each constraint slew that keep the full pulse at the
        rated load, which is loaded into the session as a second circuit."""
        rated = RatedLoad(cell(RATED_LOAD_CELL), Path(load_netlist), RATED_LOAD_COUNT, RATED_WIRE * PF,
                          RATED_OUTPUT * PF)
        with Point(self.cell, self.corner, "loading the rated load from %s" % load_netlist):
            self.rated_bench = Bench(self.session, self.cell, self.corner, self.bench.netlist, rated)
        found = {"high": [], "low": [], "full_width": [], "full_peak": []}
        previous = None
        for slew in CONSTRAINT_SLEWS:
            settle = output_wait(self.cell, self.loads[-1] * PF, slew * NS, 0)
            with Point(self.cell, self.corner, "%s phases at slew %g ns, rated load" % (self.cell.clock, slew)):
                plan, tests = plans.clock_phases(self.cell, self.vdd, slew * NS, settle, [settle, settle])
                run = self.rated_bench.run(plan)
                full, top = run.pulse(tests[0].start, tests[0].stop)
                require_peak(top, self.vdd, "the full pulse")
                # Phases go below the ramp time, where CLK becomes a triangle short of the far rail, so that
                # the table holds the shortest phase at every slew and 0.7 times it cuts the pulse.
                searches = [Search("%s phase" % kind, SHORTEST_PHASE, settle,
                                   None if previous is None else previous[k]) for k, kind in enumerate(("high", "low"))]
                phases = bisect(lambda candidates: self.judge_phases(slew, settle, full, candidates), searches)
            previous = phases
            found["high"].append(phases[0] / NS)
            found["low"].append(phases[1] / NS)
            found["full_width"].append(full / NS)
            found["full_peak"].append(top / self.vdd)
        return found

    def judge_phases(self, slew, settle, full, candidates):
        plan, tests = plans.clock_phases(self.cell, self.vdd, slew * NS, settle, candidates)
        run = self.rated_bench.run(plan)
        # The search keeps a point more of the width than the pulse bench asks, because at the bare 95%
        # the bench's own run of the same phase fell 0.03 ps short at ss.
        return [full_pulse(*run.pulse(test.start, test.stop), full, self.vdd, GUARD_WIDTH) for test in tests]

    def leakage(self):
        cell, corner = self.cell, self.corner
        with Point(cell, corner, "leakage states"):
            plan, times = plans.state_walk(cell, self.vdd, output_wait(cell, self.loads[0] * PF, 0.01 * NS, 0))
            levels = self.bench.probe(plan, times)
            states = plans.states(cell)

            lines = ["* dipsel leakage of %s at %s" % (cell.name, corner.name)]
            lines += model_header(corner.process, corner.temperature)
            lines.append(".include %s" % self.bench.netlist.resolve())
            ports = " ".join(port.lower() for port in self.bench.ports)
            for index, state in enumerate(states):
                lines += [".subckt state%d" % index, "xdut %s %s" % (ports, cell.name)]
                for supply, high in SUPPLIES.items():
                    lines.append("vsup_%s %s 0 %g" % (supply.lower(), supply.lower(), self.vdd if high else 0))
                for pin in cell.inputs:
                    lines.append("vin_%s %s 0 %g" % (pin.lower(), pin.lower(), self.vdd if state[pin] else 0))
                lines += [".ends", "x%d state%d" % (index, index)]
                for name, value in levels[index].items():
                    lines.append(".nodeset v(x%d.%s)=%.6g" % (index, name, value))
            lines += [".option klu gmin=1e-15", ".end"]

            # every source at vdd, the inputs included, counts toward the state's power
            names = ["x%d.%s" % (index, cell.output.lower()) for index in range(len(states))]
            high_sources = []
            for index, state in enumerate(states):
                sources = ["vsup_%s" % supply.lower() for supply, high in SUPPLIES.items() if high]
                sources += ["vin_%s" % pin.lower() for pin in cell.inputs if state[pin]]
                high_sources.append(["v.x%d.%s#branch" % (index, source) for source in sources])
                names += high_sources[-1]
            # a second circuit loaded into the same session took 31 to 59 s against 13 s for the first,
            # so the operating point runs in a batch ngspice of its own, which takes about 10 s
            values = batch(lines, self.folder / "leakage", names)

            found = []
            for index, state in enumerate(states):
                output = values["x%d.%s" % (index, cell.output.lower())]
                if abs(output - (self.vdd if state.get(cell.output, False) else 0)) > 0.1 * self.vdd:
                    raise CharacteriseError("%s at %s: state %s did not hold, %s is %.3g V"
                                            % (cell.name, corner.name, plans.when(state), cell.output, output))
                power = -sum(self.vdd * values[name] for name in high_sources[index])
                found.append({"when": plans.when(state), "value": power / NW})
            return found


def internal_power(arc, pin_rise, pin_fall, loads, vdd, leakage):
    """Output energy per edge, less leakage, less half the load's C V2 (the split model), less the
    related pin's own energy for the input edge that caused it (pin_rise for a rising output)."""
    rise, fall = [], []
    for i, row in enumerate(arc["energy_rise"]):
        rise.append([])
        fall.append([])
        for j, (energy, duration) in enumerate(row):
            half = 0.5 * loads[j] * PF * vdd ** 2
            rise[-1].append((energy - leakage * duration - half) / PJ - pin_rise[i])
            falling, falling_duration = arc["energy_fall"][i][j]
            fall[-1].append((falling - leakage * falling_duration - half) / PJ - pin_fall[i])
    return rise, fall


def sequential_figures(work, phase):
    cell = work.cell
    pin_energy, charges = phase("input pins", work.pins)
    clock_arc, clock_charges = phase("clock arc", work.arc, plans.clock_arc, cell.clock, "non_unate")
    arcs = [clock_arc]
    if cell.kind == "latch":
        data_arc, data_charges = phase("data arc", work.arc, plans.data_arc, cell.data, "positive_unate")
        arcs.append(data_arc)
        for key, values in data_charges.items():
            charges[key] += values
    for key, values in clock_charges.items():
        charges[key] += values

    constraint = phase("setup and hold", work.constraints, clock_arc)
    high, low = phase("pulse width", work.pulse_widths, clock_arc)
    leakage = phase("leakage", work.leakage)
    mean_leakage = sum(state["value"] for state in leakage) / len(leakage) * NW

    pins = {}
    for pin in cell.inputs:
        rise_charge = worst(charges[(pin, True)])
        fall_charge = worst(charges[(pin, False)])
        pins[pin] = {
            "rise_capacitance": rise_charge / work.vdd / PF,
            "fall_capacitance": fall_charge / work.vdd / PF,
            "rise_power": [energy / PJ for energy in pin_energy[(pin, True)]],
            "fall_power": [energy / PJ for energy in pin_energy[(pin, False)]],
        }

    timings = []
    for arc in arcs:
        related = arc["related"]
        # a clock arc moves the output both ways on the rising clock; a transparent latch follows data
        causes = pins[related]["rise_power"], pins[related]["fall_power" if related == cell.data else "rise_power"]
        rise, fall = internal_power(arc, *causes, work.loads, work.vdd, mean_leakage)
        timings.append({
            "related": related,
            "type": "combinational" if related == cell.data else "rising_edge",
            "sense": arc["sense"],
            **{name: arc[name] for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
            "rise_power": rise,
            "fall_power": fall,
        })

    edge = "falling" if cell.kind == "latch" else "rising"
    return {
        "inputs": pins,
        "timing": timings,
        "setup": {"type": "setup_" + edge, "rise": constraint["setup_rise"], "fall": constraint["setup_fall"]},
        "hold": {"type": "hold_" + edge, "rise": constraint["hold_rise"], "fall": constraint["hold_fall"]},
        "min_pulse_width": {"high": high, "low": low or None},
        "leakage": leakage,
    }


def clock_pin(rise_charges, fall_charges, fall_energy, vdd):
    """Figures of a pulse generator's CLK pin. Every rising CLK edge makes a pulse, so the whole
    supply energy of that edge goes into the output's tables and the pin's rise_power is zero."""
    return {
        "rise_capacitance": worst(rise_charges) / vdd / PF,
        "fall_capacitance": worst(fall_charges) / vdd / PF,
        "rise_power": [0.0] * len(fall_energy),
        "fall_power": [energy / PJ for energy in fall_energy],
    }


def pulse_figures(work, phase, load_netlist):
    cell = work.cell
    arc, charges, fall_energy = phase("pulse arc", work.pulse_arc)
    leakage = phase("leakage", work.leakage)
    # the rated load goes into the session as a second circuit, which every later run uses
    widths = phase("clock phases", work.clock_phases, load_netlist)
    mean_leakage = sum(state["value"] for state in leakage) / len(leakage) * NW

    clock = clock_pin(charges[True], charges[False], fall_energy, work.vdd)
    # both edges of the pulse come from the rising CLK edge
    rise, fall = internal_power(arc, clock["rise_power"], clock["rise_power"], work.loads, work.vdd, mean_leakage)
    return {
        "inputs": {cell.clock: clock},
        "timing": [
            {"related": cell.clock, "type": "combinational_rise", "sense": "positive_unate",
             "cell_rise": arc["cell_rise"], "rise_transition": arc["rise_transition"]},
            {"related": cell.clock, "type": "combinational_fall", "sense": "negative_unate",
             "cell_fall": arc["cell_fall"], "fall_transition": arc["fall_transition"]},
        ],
        "output_power": {"related": cell.clock, "rise_power": rise, "fall_power": fall},
        "pulse_peak": arc["peak"],
        "min_pulse_width": {"high": widths["high"], "low": widths["low"]},
        "rated_load": {"cell": RATED_LOAD_CELL, "netlist": str(load_netlist), "count": RATED_LOAD_COUNT,
                       "wire": RATED_WIRE, "output": RATED_OUTPUT, "full_width": widths["full_width"],
                       "full_peak": widths["full_peak"]},
        "leakage": leakage,
    }


def characterise(cell, corner, netlist, folder, session=None, load_netlist=None):
    started = time.monotonic()
    # ngspice's BSIM4 parameter check writes bsim4v5.out into the working folder, so work in the run folder
    folder = Path(folder).resolve()
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise CharacteriseError("%s at %s: netlist %s does not exist (signoff extract writes it)"
                                % (cell.name, corner.name, netlist))
    if (load_netlist is not None) != (cell.kind == "pulse"):
        raise CharacteriseError("%s at %s: a rated load netlist is %s" % (
            cell.name, corner.name, "required for a pulse generator" if load_netlist is None
            else "only for a pulse generator"))
    if load_netlist is not None:
        load_netlist = Path(load_netlist).resolve()
        if not load_netlist.is_file():
            raise CharacteriseError("%s at %s: rated load netlist %s does not exist"
                                    % (cell.name, corner.name, load_netlist))
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    session = session or Session()
    work = Characteriser(session, cell, corner, netlist, folder)

    phases = {}

    def phase(name, step, *arguments):
        begun, count = time.monotonic(), work.transients
        result = step(*arguments)
        phases[name] = {"transients": work.transients - count, "seconds": round(time.monotonic() - begun, 1)}
        return result

    head = {
        "cell": cell.name,
        "kind": cell.kind,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temperature": corner.temperature,
        "pins": {key: pin for key, pin in (("data", cell.data), ("clock", cell.clock), ("output", cell.output))
                 if pin is not None},
        "units": {"time": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW"},
        "slews": list(SLEWS),
        "loads": list(work.loads),
        "constraint_slews": list(CONSTRAINT_SLEWS),
    }
    if cell.kind == "pulse":
        body = pulse_figures(work, phase, load_netlist)
    else:
        body = sequential_figures(work, phase)
    return {**head, **body, "transients": work.transients, "seconds": round(time.monotonic() - started, 1),
            "phases": phases}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.char.characterise")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", required=True, help="the netlist that signoff extract wrote")
    parser.add_argument("--out", required=True, help="JSON file of results")
    parser.add_argument("--load-netlist", help="extracted netlist of the rated load cell %s, for a pulse generator"
                        % RATED_LOAD_CELL)
    args = parser.parse_args(argv)
    try:
        chosen = cell(args.cell)
        table_of_corners = corners()
        if args.corner not in table_of_corners:
            raise CellError("corner %s is not in the specification (%s)"
                            % (args.corner, ", ".join(table_of_corners)))
        out = Path(args.out).resolve()
        result = characterise(chosen, table_of_corners[args.corner], args.netlist, out.with_suffix(""),
                              load_netlist=args.load_netlist)
    except (CellError, CharacteriseError, SimulationError, BenchError) as error:
        print("characterise: %s" % error, file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    print("%s %s: %d transients, %.0f s" % (args.cell, args.corner, result["transients"], result["seconds"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
