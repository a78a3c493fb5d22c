import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from dipsel.strike.bench import Plan, figures, table
from dipsel.strike.circuit import Pair
from dipsel.strike.decks import FC, Copy
from dipsel.strike.search import (HIGH, LOW, SWEEP, Bracket, Qcrit, Search, bracket, bracketed, find,
                                  separation_needed)
from dipsel.strike.states import State

STATE = State("D=1", {"X0": 1, "X1": 0, "X2": 1, "X3": 0}, {"D": 1})
OTHER = State("D=0", {"X0": 0, "X1": 1, "X2": 0, "X3": 1}, {"D": 0})


class Thresholds:
    """Stands in for the decks: a trial upsets at or above the threshold of its search's node."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.decks = []

    def __call__(self, name, trials):
        self.decks.append((name, len(trials)))
        return [charge >= self.thresholds[search.node] for search, charge in trials]


def search_all(thresholds, nodes):
    evaluate = Thresholds(thresholds)
    searches = [Search(STATE, node) for node in nodes]
    with ThreadPoolExecutor(1) as pool:
        results, brackets = find(searches, evaluate, pool)
    return results, brackets, evaluate.decks


# CHARGE RANGE

def test_sweep_spans_the_range():
    assert len(SWEEP) == 17
    assert SWEEP[0] == LOW and SWEEP[-1] == pytest.approx(1001.2 * FC, rel=1e-3)


def test_bisection_resolves_to_its_twelfth_step():
    results, brackets, _ = search_all({"X0": 37.3 * FC}, ["X0"])

    assert results[0].hold < 37.3 * FC <= results[0].upset
    assert results[0].upset / results[0].hold == pytest.approx(1000 ** (1 / 4096))
    assert results[0].value == pytest.approx(37.3 * FC, rel=2e-3)
    assert brackets[0] == Bracket(SWEEP[8], SWEEP[9]) and bracketed(results[0], brackets[0])


@pytest.mark.parametrize("threshold, text", [(0.9, "at or below 1 fC"), (1100, "above 1000 fC")])
def test_just_past_each_end_is_a_result(threshold, text):
    results, brackets, decks = search_all({"X0": threshold * FC}, ["X0"])

    assert results[0].text == text
    assert bracketed(results[0], brackets[0])
    assert "step_01" not in [name for name, _ in decks]


def test_searches_advance_together_one_deck_per_step():
    results, _, decks = search_all({"X0": 5 * FC, "X1": 0.5 * FC, "X2": 400 * FC, "X3": 2000 * FC},
                                   ["X0", "X1", "X2", "X3"])

    chain = [deck for deck in decks if not deck[0].startswith("sweep")]
    assert chain == [("ends", 8)] + [("step_%02d" % step, 2) for step in range(1, 13)]
    assert [deck for deck in decks if deck[0].startswith("sweep")] == [("sweep_%02d" % index, 4)
                                                                       for index in range(1, 18)]
    assert [result.text for result in results] == ["5.001 fC", "at or below 1 fC", "399.9 fC", "above 1000 fC"]


@pytest.mark.parametrize("order", [("X0", "X2"), ("X2", "X0")])
def test_unequal_thresholds_stay_with_their_searches_in_both_orders(order):
    thresholds = {"X0": 3 * FC, "X2": 300 * FC}
    results, _, _ = search_all(thresholds, list(order))

    for node, result in zip(order, results):
        assert result.value == pytest.approx(thresholds[node], rel=2e-3)


# BRACKETS

def test_result_outside_its_bracket_is_unbracketed():
    found = bracket(SWEEP, [charge >= 20 * FC for charge in SWEEP])

    assert found == Bracket(SWEEP[6], SWEEP[7])
    assert bracketed(Qcrit(14 * FC, 14.05 * FC), found)
    assert not bracketed(Qcrit(9 * FC, 9.02 * FC), found)
    assert not bracketed(Qcrit(0.0, LOW), found)
    assert not bracketed(Qcrit(HIGH, math.inf), found)


def test_non_monotonic_sweep_is_unbracketed():
    upsets = [charge >= 20 * FC for charge in SWEEP]
    upsets[10] = False
    found = bracket(SWEEP, upsets)

    assert not found.monotonic
    assert found.text == "holds at 75.03 fC after an upset at 20.54 fC"
    assert not bracketed(Qcrit(14 * FC, 14.05 * FC), found)


def test_a_charge_both_upsetting_and_holding_is_unbracketed():
    # the bisection's 1 fC upsets while the sweep's 1 fC holds
    assert not bracketed(Qcrit(0.0, LOW), bracket(SWEEP, [charge > 1.2 * FC for charge in SWEEP]))


# SEPARATION

@pytest.mark.parametrize("results", [
    [Qcrit(1.6 * FC, 1.602 * FC), Qcrit(4 * FC, 4.01 * FC), Qcrit(HIGH, math.inf)],
    [Qcrit(HIGH, math.inf), Qcrit(4 * FC, 4.01 * FC), Qcrit(1.6 * FC, 1.602 * FC)],
])
def test_separation_takes_the_smallest_partner_qcrit_in_either_order(results):
    assert separation_needed(results) == pytest.approx(0.5 * math.log(100 / 1.601), rel=1e-3)


def test_separation_is_zero_above_100_fc_and_bounded_at_1_fc():
    assert separation_needed([Qcrit(150 * FC, 150.2 * FC), Qcrit(HIGH, math.inf)]) == 0
    assert separation_needed([Qcrit(0.0, LOW)]) == pytest.approx(0.5 * math.log(100))


# FIGURES

def fixed_plan():
    singles = [Copy(STATE, ((node, 100 * FC),)) for node in ("X0", "X1")]
    pairs = [Copy(STATE, (("X0", 100 * FC), ("X2", 100 * FC))), Copy(OTHER, (("X1", 100 * FC), ("X3", 100 * FC)))]
    adjacent = [(Pair("X1", "X2", True), None), (Pair("X1", "X0", False), None), (Pair("X0", "X1", True), None)]
    searches = [Search(STATE, "X0"), Search(STATE, "X2", (("X0", 100 * FC),)),
                Search(OTHER, "X1", (("X3", 100 * FC),))]
    return Plan(singles, pairs, adjacent, searches, 2)


@pytest.mark.parametrize("fixed, expected", [
    ([False, False, True, True, True, False, True], (0, 0, 0)),
    ([True, False, False, True, False, True, True], (1, 1, 2)),
    ([False, True, True, False, True, False, False], (1, 1, 1)),
    # None is a copy that did not hold its state when struck, which counts against the cell
    ([None, False, True, True, True, False, True], (1, 0, 0)),
    ([False, False, None, True, True, False, True], (0, 1, 0)),
    ([False, False, True, True, None, None, None], (0, 0, 3)),
])
def test_fixed_strike_counts(fixed, expected):
    results = [Qcrit(HIGH, math.inf), Qcrit(3 * FC, 3.005 * FC), Qcrit(5 * FC, 5.01 * FC)]
    brackets = [Bracket(SWEEP[-1], math.inf), Bracket(SWEEP[2], SWEEP[3]), Bracket(SWEEP[3], SWEEP[4])]

    found = figures(fixed_plan(), fixed, results, brackets)

    assert (found["single_upsets"], found["pair_misses"], found["adjacent_pair_misses"]) == expected
    assert found["unbracketed"] == 0
    assert found["separation_needed_um"] == pytest.approx(0.5 * math.log(100 / 3.0025), rel=1e-4)


def test_unbracketed_results_are_counted():
    results = [Qcrit(HIGH, math.inf), Qcrit(3 * FC, 3.005 * FC), Qcrit(5 * FC, 5.01 * FC)]
    brackets = [Bracket(SWEEP[5], SWEEP[6]), Bracket(SWEEP[2], SWEEP[3]), Bracket(SWEEP[6], SWEEP[5])]

    assert figures(fixed_plan(), [False] * 7, results, brackets)["unbracketed"] == 2


def test_table_lines_hold_no_figure():
    results = [Qcrit(HIGH, math.inf), Qcrit(0.0, LOW), Qcrit(5 * FC, 5.01 * FC)]
    brackets = [Bracket(SWEEP[-1], math.inf), Bracket(0.0, LOW), Bracket(SWEEP[3], SWEEP[4])]

    lines = table(fixed_plan().searches, results, brackets)

    assert lines[2:] == [
        "| X0 | D=1 | above 1000 fC | above 1001 fC | yes |",
        "| X2 with X0 at 100 fC | D=1 | at or below 1 fC | at or below 1 fC | yes |",
        "| X1 with X3 at 100 fC | D=0 | 5.005 fC | 3.652 fC to 5.624 fC | yes |",
    ]
    assert not any(" = " in line for line in lines)
