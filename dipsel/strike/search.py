import math
from dataclasses import dataclass

from dipsel.strike.circuit import StrikeError
from dipsel.strike.decks import FC, Copy
from dipsel.strike.states import State

# CHARGE RANGE
LOW = 1 * FC
HIGH = 1000 * FC
STEPS = 12
SWEEP = tuple(LOW * 1.54 ** index for index in range(17))

# PARTNER SEPARATION
REFERENCE = 100 * FC
COLLECTION_LENGTH = 0.5   # um, D of the charge-collection model


@dataclass(frozen=True)
class Search:
    state: State
    node: str                 # whose charge is searched
    fixed: tuple = ()         # (node, charge) struck at the same time

    def copy(self, charge):
        return Copy(self.state, self.fixed + ((self.node, charge),))

    @property
    def label(self):
        return " ".join([self.node] + ["with %s at %s" % (node, charge_text(charge)) for node, charge in self.fixed])


def charge_text(charge):
    return "%.4g fC" % (charge / FC)


# RESULTS

@dataclass(frozen=True)
class Qcrit:
    hold: float    # greatest charge known to hold, 0 when LOW already upsets
    upset: float   # least charge known to upset, inf when HIGH holds

    @property
    def value(self):
        if self.hold == 0 or math.isinf(self.upset):
            return self.upset
        return math.sqrt(self.hold * self.upset)

    @property
    def text(self):
        if self.hold == 0:
            return "at or below %s" % charge_text(self.upset)
        if math.isinf(self.upset):
            return "above %s" % charge_text(self.hold)
        return charge_text(self.value)


@dataclass(frozen=True)
class Bracket:
    hold: float    # last charge of the sweep that holds, 0 when none does
    upset: float   # first charge that upsets, inf when none does

    @property
    def monotonic(self):
        return self.hold < self.upset

    @property
    def text(self):
        if not self.monotonic:
            return "holds at %s after an upset at %s" % (charge_text(self.hold), charge_text(self.upset))
        if self.hold == 0:
            return "at or below %s" % charge_text(self.upset)
        if math.isinf(self.upset):
            return "above %s" % charge_text(self.hold)
        return "%s to %s" % (charge_text(self.hold), charge_text(self.upset))


def bracket(charges, upsets):
    holding = [charge for charge, upset in zip(charges, upsets) if not upset]
    upsetting = [charge for charge, upset in zip(charges, upsets) if upset]
    return Bracket(holding[-1] if holding else 0.0, upsetting[0] if upsetting else math.inf)


def bracketed(result, found):
    """Whether a result lies in its sweep bracket: both hold below and upset above the same charge."""
    return found.monotonic and result.hold < found.upset and found.hold < result.upset


def separation_needed(results):
    """The largest D ln(100 fC / Q_p) over partner results, 0 for a partner that holds above 100 fC."""
    if not results:
        raise StrikeError("no partner result to take a separation from")
    return max(COLLECTION_LENGTH * math.log(REFERENCE / result.value) if result.value < REFERENCE else 0.0
               for result in results)


# SEARCHES

def bisect(searches, evaluate, steps=STEPS):
    """Qcrit of every search, from both ends of the charge range and then a bisection of the log of
    the charge. evaluate(name, trials) runs (search, charge) trials in one deck and gives their upsets."""
    count = len(searches)
    ends = evaluate("ends", [(search, LOW) for search in searches] + [(search, HIGH) for search in searches])
    bounds = []
    for low_upsets, high_upsets in zip(ends[:count], ends[count:]):
        if low_upsets:
            bounds.append([0.0, LOW])
        elif not high_upsets:
            bounds.append([HIGH, math.inf])
        else:
            bounds.append([LOW, HIGH])

    searching = [index for index, (hold, upset) in enumerate(bounds) if hold > 0 and not math.isinf(upset)]
    for step in range(1, steps + 1):
        if not searching:
            break
        charges = [math.sqrt(bounds[index][0] * bounds[index][1]) for index in searching]
        upsets = evaluate("step_%02d" % step, [(searches[index], charge)
                                               for index, charge in zip(searching, charges)])
        for index, charge, upset in zip(searching, charges, upsets):
            bounds[index][1 if upset else 0] = charge
    return [Qcrit(hold, upset) for hold, upset in bounds]


def find(searches, evaluate, pool):
    """Qcrit and sweep bracket of every search. The bisection runs its decks in turn in one worker
    while the sweep's decks, one per charge, take the others."""
    chain = pool.submit(bisect, searches, evaluate)
    sweeps = [pool.submit(evaluate, "sweep_%02d" % (index + 1), [(search, charge) for search in searches])
              for index, charge in enumerate(SWEEP)]
    results = chain.result()
    upsets = [future.result() for future in sweeps]
    brackets = [bracket(SWEEP, [row[index] for row in upsets]) for index in range(len(searches))]
    return results, brackets
