import pytest

from dipsel.char.search import NARROW, Search, SearchError, bisect

STEPS = 10


class Thresholds:
    """Passes a candidate at or above its search's threshold, and counts the calls."""

    def __init__(self, *thresholds):
        self.thresholds = thresholds
        self.calls = 0

    def __call__(self, candidates):
        self.calls += 1
        return [candidate >= threshold for candidate, threshold in zip(candidates, self.thresholds)]


def assert_found(found, threshold, search, window=None):
    resolution = (window or search.high - search.low) / 2 ** STEPS
    assert threshold <= found <= threshold + resolution


# ONE SEARCH

@pytest.mark.parametrize("threshold", [0.3141, -0.999999, 1.0])
def test_smallest_passing_value(threshold):
    search = Search("setup", -1.0, 1.0)
    bench = Thresholds(threshold)

    [found] = bisect(bench, [search], STEPS)

    assert_found(found, threshold, search)
    assert bench.calls == 2 + STEPS


@pytest.mark.parametrize("threshold, message", [(-1.000001, "passes at -1"), (1.000001, "fails at 1")])
def test_threshold_just_past_an_end_fails(threshold, message):
    with pytest.raises(SearchError, match=message):
        bisect(Thresholds(threshold), [Search("setup", -1.0, 1.0)], STEPS)


def test_floor_that_passes_returns_its_low_end():
    bench = Thresholds(0.1)

    assert bisect(bench, [Search("pulse 0", 0.2, 1.0, floor=True)], STEPS) == [0.2]
    assert bench.calls == 2 + STEPS


def test_floor_that_fails_is_searched():
    [found] = bisect(Thresholds(0.5), [Search("pulse 0", 0.2, 1.0, floor=True)], STEPS)

    assert_found(found, 0.5, Search("pulse 0", 0.2, 1.0))


# LOCKSTEP

@pytest.mark.parametrize("reverse", [False, True])
def test_two_searches_in_lockstep(reverse):
    searches = [Search("setup_rise", 0.0, 1.0), Search("hold_rise", -2.0, 2.0)]
    thresholds = [0.7777, -0.3141]
    if reverse:
        searches.reverse()
        thresholds.reverse()
    bench = Thresholds(*thresholds)

    found = bisect(bench, searches, STEPS)

    for value, threshold, search in zip(found, thresholds, searches):
        assert_found(value, threshold, search)
    assert bench.calls == 2 + STEPS


def test_no_search_takes_no_call():
    bench = Thresholds()
    assert bisect(bench, []) == []
    assert bench.calls == 0


# START FROM A NEIGHBOUR

def test_start_window_that_holds_the_threshold():
    search = Search("setup", 0.0, 1.0, start=0.3)
    bench = Thresholds(0.31)

    [found] = bisect(bench, [search], STEPS)

    assert_found(found, 0.31, search, window=1.0 / NARROW)
    assert bench.calls == 2 + STEPS


@pytest.mark.parametrize("threshold", [0.25, 0.95])
def test_start_window_that_misses_widens(threshold):
    search = Search("setup", 0.0, 1.0, start=0.6)
    bench = Thresholds(threshold)

    [found] = bisect(bench, [search], STEPS)

    assert_found(found, threshold, search)
    assert bench.calls == 4 + STEPS


def test_only_the_search_that_misses_widens():
    searches = [Search("setup_rise", 0.0, 1.0, start=0.6), Search("setup_fall", 0.0, 1.0, start=0.4)]
    bench = Thresholds(0.25, 0.41)

    found = bisect(bench, searches, STEPS)

    assert_found(found[0], 0.25, searches[0])
    assert_found(found[1], 0.41, searches[1], window=1.0 / NARROW)
    assert bench.calls == 4 + STEPS


def test_widened_window_that_still_misses_fails():
    with pytest.raises(SearchError, match="fails at 1"):
        bisect(Thresholds(1.5), [Search("setup", 0.0, 1.0, start=0.6)], STEPS)


# BAD INPUT

def test_empty_window_fails():
    with pytest.raises(SearchError, match="empty window"):
        bisect(Thresholds(0.5), [Search("setup", 1.0, 1.0)], STEPS)


@pytest.mark.parametrize("answer", [[True], [True, False, True], [1, 0]], ids=["short", "long", "not bool"])
def test_bench_with_wrong_flags_fails(answer):
    with pytest.raises(SearchError, match="the bench returned"):
        bisect(lambda candidates: answer, [Search("setup", 0.0, 1.0), Search("hold", 0.0, 1.0)], STEPS)
