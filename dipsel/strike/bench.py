import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from dipsel.cells import PLACEMENTS
from dipsel.char.ngspice import SimulationError
from dipsel.pulse.bench import BenchError, read_setting, read_subcircuit
from dipsel.strike import search
from dipsel.strike.circuit import StrikeError, adjacent_pairs, read_circuit, require_nets, same_value_pairs
from dipsel.strike.decks import Copy, Runner
from dipsel.strike.search import REFERENCE, Search, bracketed, separation_needed
from dipsel.strike.states import PulsedLatch, latch_states

ROOT = Path(__file__).resolve().parents[2]
TABLE = "strike.md"
FIGURES = ("single_upsets", "pair_misses", "adjacent_pair_misses", "unbracketed", "separation_needed_um")


# STORAGE NODES

def storage(cell):
    """Rings of storage nodes that the cell's placement declares."""
    placement = PLACEMENTS.get(cell)
    if placement is None:
        raise StrikeError("dipsel.cells has no placement of %s, so its storage nodes are unknown" % cell)
    if not placement.storage:
        raise StrikeError("the placement of %s names no storage nodes" % cell)
    return tuple(tuple(ring) for ring in placement.storage)


def check_storage(rings, schematic, netlist):
    for circuit in (schematic, netlist):
        require_nets(circuit, [node for ring in rings for node in ring])


# PLAN

@dataclass(frozen=True)
class Plan:
    singles: list     # Copy, one node at 100 fC
    pairs: list       # Copy, both nodes of a same-value pair at 100 fC
    adjacent: list    # (Pair, Copy), node at 0 and node at 1 of a ring neighbour pair at 100 fC
    searches: list    # Search, single nodes first and then partners
    partners: int     # searches at the end that are partner searches


def plan(schematic, rings, states):
    singles, pairs, adjacent, single_searches, partner_searches = [], [], [], [], []
    for state in states:
        for ring in rings:
            for node in ring:
                singles.append(Copy(state, ((node, REFERENCE),)))
                single_searches.append(Search(state, node))
            for first, second in same_value_pairs(ring):
                pairs.append(Copy(state, ((first, REFERENCE), (second, REFERENCE))))
                partner_searches += [Search(state, second, ((first, REFERENCE),)),
                                     Search(state, first, ((second, REFERENCE),))]
            for pair in adjacent_pairs(schematic, ring, state.values):
                adjacent.append((pair, Copy(state, ((pair.low, REFERENCE), (pair.high, REFERENCE)))))
    return Plan(singles, pairs, adjacent, single_searches + partner_searches, len(partner_searches))


def figures(plan, fixed, results, brackets):
    """The bench's figures from the outcomes of the fixed strikes (singles, pairs, adjacent pairs in turn)
    and the results and brackets of every search. A copy that did not hold its state when struck (None)
    counts against the cell: as an upset where the strike must hold and as a miss where it must upset."""
    singles = fixed[:len(plan.singles)]
    pairs = fixed[len(plan.singles):len(plan.singles) + len(plan.pairs)]
    adjacent = fixed[len(plan.singles) + len(plan.pairs):]
    return {
        "single_upsets": sum(1 for upset in singles if upset is not False),
        "pair_misses": sum(1 for upset in pairs if upset is not True),
        "adjacent_pair_misses": sum(1 for (pair, _), upset in zip(plan.adjacent, adjacent)
                                    if upset is not pair.sensitive),
        "unbracketed": sum(1 for result, found in zip(results, brackets) if not bracketed(result, found)),
        "separation_needed_um": separation_needed(results[len(results) - plan.partners:]),
    }


def table(searches, results, brackets):
    lines = ["| Struck | State | Qcrit | Sweep bracket | Bracketed |", "| --- | --- | --- | --- | --- |"]
    for found, result, where in zip(searches, results, brackets):
        lines.append("| %s | %s | %s | %s | %s |" % (found.label, found.state.label, result.text, where.text,
                                                   "yes" if bracketed(result, where) else "no"))
    return lines


# BENCH

def strike_cell(runner, plan, jobs):
    """Figures and table lines of one cell: the fixed strikes in one deck, the searches beside it."""
    copies = plan.singles + plan.pairs + [copy for _, copy in plan.adjacent]

    # a copy that did not hold its state has no charge that it withstands
    def evaluate(name, trials):
        return [upset is not False for upset in runner.run(name, [found.copy(charge) for found, charge in trials])]

    pool = ThreadPoolExecutor(jobs)
    try:
        fixed = pool.submit(runner.run, "fixed", copies)
        results, brackets = search.find(plan.searches, evaluate, pool)
        upsets = fixed.result()
    finally:
        pool.shutdown(cancel_futures=True)
    lines = table(plan.searches, results, brackets)
    unheld = sum(1 for upset in upsets if upset is None)
    if unheld:
        lines.append("")
        lines.append("%d of the %d copies struck at 100 fC did not hold their state when struck." % (unheld, len(upsets)))
    return figures(plan, upsets, results, brackets), lines


def run(arguments, environment):
    setting = read_setting(environment)
    rings = storage(arguments.cell)

    # The struck cell comes from signoff's netlist only; the schematic gives its gate connections.
    cell = read_subcircuit(setting.netlist, arguments.cell)
    if cell is None:
        raise BenchError("%s holds no subcircuit %s" % (setting.netlist, arguments.cell))
    schematic = read_circuit(ROOT / "cells" / ("%s.cdl" % arguments.cell), arguments.cell)
    check_storage(rings, schematic, read_circuit(setting.netlist, arguments.cell))
    states = latch_states(schematic, rings)
    cell_plan = plan(schematic, rings, states)

    title = "Strike bench of %s at %s (%s, %g V, %g C)" % (cell.name, setting.corner, setting.process, setting.vdd,
                                                          setting.temperature)
    runner = Runner(title, setting.header, cell, PulsedLatch(), tuple(node for ring in rings for node in ring),
                    setting.vdd, setting.folder, arguments.ngspice)
    found, lines = strike_cell(runner, cell_plan, arguments.jobs)

    setting.folder.mkdir(parents=True, exist_ok=True)
    (setting.folder / TABLE).write_text("# Qcrit of %s at %s\n\n%s\n" % (cell.name, setting.corner, "\n".join(lines)))
    print("strike bench: %s from %s, gates from %s, %d decks, one transient each"
          % (cell.name, cell.source, schematic.source, len(runner.runs)), file=sys.stderr)
    return found, lines


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.strike.bench",
                                     description="Strikes and Qcrit searches on the storage nodes of a DICE cell.")
    parser.add_argument("--cell", default="dipsel__dplat_1", help="struck cell, from SIGNOFF_NETLIST only")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        found, lines = run(arguments, os.environ if environment is None else environment)
    except (BenchError, StrikeError, SimulationError) as error:
        print("strike bench failed: %s" % error, file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name in FIGURES:
        value = found[name]
        print("%s = %s" % (name, value if isinstance(value, int) else "%.5g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
