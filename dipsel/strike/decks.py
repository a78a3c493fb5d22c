import dataclasses
from dataclasses import dataclass
from pathlib import Path

from dipsel.char.benches import OPTIONS
from dipsel.char.ngspice import run_deck
from dipsel.pulse.bench import SUPPLY_NETS, instance
from dipsel.strike.circuit import StrikeError, port
from dipsel.strike.states import State

NS = 1e-9
PS = 1e-12
FC = 1e-15

# STRIKE CURRENT
RISE = 5 * PS
FALL = 50 * PS
CHARGE_TOLERANCE = 0.01   # of the charge asked for

# ngspice's EXP source turns back at its second delay, which defaults to one step after the first,
# so each source is given one far past any run.
SOURCE_END = 1.0          # s

# RUNS
# The PWL corner puts a step at each strike's start and the truncation error control resolves the
# 5 ps rise from there: at ss on dplat_1, 4 ps gave Qcrit within 0.2% of 2 ps in 31% less time.
STEP = 4 * PS             # transient step ceiling
JUDGE = 2 * NS            # after the strike


@dataclass(frozen=True)
class Copy:
    state: State
    strikes: tuple   # (storage node, charge in C), all at the same time


def strike_lines(name, node, value, charge, at, vpwr, vgnd):
    """Collection current of charge on node from time at: from node to VGND when it holds 1, from
    VPWR into node when it holds 0. The current passes the 0 V source v<name>, so that ngspice can
    integrate it."""
    peak = charge / (FALL - RISE)
    sense = "%s_sense" % name
    if value:
        lines, start, end = ["v%s %s %s 0" % (name, node, sense)], sense, vgnd
    else:
        lines, start, end = ["v%s %s %s 0" % (name, vpwr, sense)], sense, node
    return lines + [
        "i%s_rise %s %s exp(0 %.9g %.9g %g %g %g)" % (name, start, end, peak, at, RISE, SOURCE_END, RISE),
        "i%s_fall %s %s exp(0 %.9g %.9g %g %g %g)" % (name, end, start, peak, at, FALL, SOURCE_END, FALL),
    ]


def variant(cell, name, lines):
    """The lines of cell renamed to name, with lines added before its .ends."""
    words = cell.lines[0].split()
    return [" ".join([words[0], name] + words[2:])] + cell.lines[1:-1] + lines + [cell.lines[-1]]


# RUNNER

@dataclass
class Runner:
    """Writes, runs and judges decks of struck copies of one cell, one copy per strike."""
    title: str
    header: Path
    cell: object       # Subcircuit from the netlist
    setter: object     # sets each copy to its state, PulsedLatch or HeldNodes
    nodes: tuple       # storage nodes judged in every copy
    vdd: float
    folder: Path
    program: str = "ngspice"
    runs: list = dataclasses.field(default_factory=list)

    def __post_init__(self):
        self.vpwr, self.vgnd = port(self.cell, "VPWR"), port(self.cell, "VGND")

    @property
    def stop(self):
        return self.setter.strike + JUDGE

    def deck(self, name, copies):
        at = self.setter.strike
        lines = ["%s, %s" % (self.title, name), ".include %s" % self.header, OPTIONS, "", "* STRUCK COPIES"]
        for index, copy in enumerate(copies):
            strikes = []
            for order, (node, charge) in enumerate(copy.strikes):
                strikes += strike_lines("strike%d" % order, node.lower(), copy.state.values[node], charge, at,
                                        self.vpwr, self.vgnd)
            lines += variant(self.cell, "%s_c%d" % (self.cell.name, index), ["* STRIKES"] + strikes)

        # EXP sources set no breakpoint, so a flat PWL source with a corner at the strike makes ngspice
        # step exactly there; without it the first step spans the onset.
        lines += ["", "* SUPPLY AND STATES", "vvpwr vpwr 0 %g" % self.vdd,
                  "vstrike_at strike_at 0 pwl(0 0 %.6g 0 %.6g 0)" % (at, self.stop)] + self.setter.shared(self.vdd)
        for index, copy in enumerate(copies):
            tag = "c%d" % index
            nets = dict(SUPPLY_NETS, **{pin.upper(): net for pin, net in self.setter.nets(copy.state, tag).items()})
            struck = dataclasses.replace(self.cell, name="%s_%s" % (self.cell.name, tag))
            lines += [instance("x" + tag, struck, nets)] + self.setter.initial(copy.state, tag, self.vdd)

        lines += [""]
        measures = []
        for index, copy in enumerate(copies):
            voltages = ["v(xc%d.%s)" % (index, node.lower()) for node in self.nodes]
            currents = ["i(v.xc%d.vstrike%d)" % (index, order) for order in range(len(copy.strikes))]
            lines.append(".save %s" % " ".join(voltages + currents))
            for order, voltage in enumerate(voltages):
                measures += ["meas tran c%d_n%d_held find %s at=%.6g" % (index, order, voltage, at),
                             "meas tran c%d_n%d_judged find %s at=%.6g" % (index, order, voltage, at + JUDGE)]
            for order, current in enumerate(currents):
                measures.append("meas tran c%d_s%d_charge integ %s from=%.6g to=%.6g"
                                % (index, order, current, at, self.stop))

        lines += ["", ".control", "tran %g %.6g 0 %g" % (STEP / 5, self.stop, STEP)] + measures + [".endc", ".end"]
        names = [measure.split()[2] for measure in measures]
        return "\n".join(lines) + "\n", names

    def judge(self, name, copies, values):
        """Whether each copy was upset: True or False, or None where a storage node was already on the
        wrong side of VDD/2 when struck, so that the copy did not hold the state it was set to. A strike
        that carried the wrong charge fails the run."""
        half = self.vdd / 2
        upsets = []
        for index, copy in enumerate(copies):
            for order, (node, charge) in enumerate(copy.strikes):
                carried = values["c%d_s%d_charge" % (index, order)]
                if abs(carried / charge - 1) > CHARGE_TOLERANCE:
                    raise StrikeError("%s: the strike on %s of copy c%d carried %.4g fC, not %.4g fC"
                                      % (self.folder / name, node, index, carried / FC, charge / FC))
            held = all((values["c%d_n%d_held" % (index, order)] > half) == bool(copy.state.values[node])
                       for order, node in enumerate(self.nodes))
            upset = any((values["c%d_n%d_judged" % (index, order)] > half) != bool(copy.state.values[node])
                        for order, node in enumerate(self.nodes))
            upsets.append(upset if held else None)
        return upsets

    def run(self, name, copies):
        text, names = self.deck(name, copies)
        self.runs.append(name)
        values = run_deck(text, self.folder / name, names, self.program)
        return self.judge(name, copies, values)
