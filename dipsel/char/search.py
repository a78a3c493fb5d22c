from dataclasses import dataclass

STEPS = 10
NARROW = 8  # a search started from a neighbour's result tries 1/NARROW of its full window first


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    """Smallest passing value of one constraint. Larger values are safer: high must pass, and low
    must fail unless it is a floor, the least value that the quantity can take (a pulse as short as
    its own ramps), which is then the result."""
    name: str
    low: float
    high: float
    start: float | None = None
    floor: bool = False


def bisect(evaluate, searches, steps=STEPS):
    """Run every search in lockstep: each call of evaluate takes one candidate per search and
    returns one pass flag per search. The number of calls is fixed by the count of steps, plus two
    for the ends and two more when a search started from a neighbour's result has to widen."""
    if not searches:
        return []
    for search in searches:
        if not search.low < search.high:
            raise SearchError("%s: empty window %.4g to %.4g" % (search.name, search.low, search.high))

    brackets = []
    for search in searches:
        if search.start is None:
            brackets.append([search.low, search.high])
        else:
            half = (search.high - search.low) / NARROW / 2
            low = max(search.low, search.start - half)
            high = min(search.high, search.start + half)
            brackets.append([low, high] if low < high else [search.low, search.high])

    def ends(indexes):
        highs = call(evaluate, [high for _, high in brackets], searches)
        lows = call(evaluate, [low if i in indexes else high for i, (low, high) in enumerate(brackets)],
                    searches)
        return highs, lows

    def full(i):
        return brackets[i] == [searches[i].low, searches[i].high]

    everyone = set(range(len(searches)))
    highs, lows = ends(everyone)
    widen = {i for i in everyone if (not highs[i] or lows[i]) and not full(i)}
    if widen:
        for i in widen:
            brackets[i] = [searches[i].low, searches[i].high]
        again_highs, again_lows = ends(widen)
        for i in widen:
            highs[i], lows[i] = again_highs[i], again_lows[i]
    floored = set()
    for i in everyone:
        if not highs[i] or (lows[i] and not searches[i].floor):
            raise_outside(searches[i], highs[i])
        if lows[i]:
            floored.add(i)
            brackets[i] = [searches[i].low, searches[i].low]

    for _ in range(steps):
        middles = [(low + high) / 2 for low, high in brackets]
        passed = call(evaluate, middles, searches)
        for i, (middle, flag) in enumerate(zip(middles, passed)):
            if i not in floored:
                brackets[i][1 if flag else 0] = middle
    return [high for _, high in brackets]


def call(evaluate, candidates, searches):
    flags = list(evaluate(candidates))
    if len(flags) != len(searches) or not all(isinstance(flag, bool) for flag in flags):
        raise SearchError("the bench returned %r for %d searches" % (flags, len(searches)))
    return flags


def raise_outside(search, passed_high):
    if not passed_high:
        raise SearchError("%s fails at %.4g, the safe end of its window %.4g to %.4g"
                          % (search.name, search.high, search.low, search.high))
    raise SearchError("%s passes at %.4g, the unsafe end of its window %.4g to %.4g"
                      % (search.name, search.low, search.low, search.high))
