from pathlib import Path

import klayout.db as db
import pytest

from dipsel.cells import PLACEMENTS
from dipsel.checks import separation
from dipsel.checks.separation import ADJACENT, SAME, SeparationError, check, check_cell, distance
from dipsel.layout.generator import compact
from dipsel.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DPLAT = "dipsel__dplat_1"
CELL = "probe"
RING = ("X0", "X1", "X2", "X3")
DICE = CASES / "separation_dice.cdl"
ROWS = {"p": 3.0, "n": 0.0}                            # bottom of each row's diffusions
BARS = {"X0": 5.0, "X1": 6.0, "X2": -2.0, "X3": -3.0}  # li1 that joins each node's diffusions
SIZE = 0.5
IMPLANTS = {"p": "psdm", "n": "nsdm"}


def add(top, layout, layer, x0, y0, x1, y1):
    name = layer if "." in layer else layer + ".drawing"
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))


def draw(folder, diffusions, labels=None):
    """folder/probe.gds with square diffusions given as (node, type, left x) or (node, type, left x, bottom y).

    Each diffusion holds one licon under an li1 strip that runs to its node's bar, above the rows for X0 and
    X1 and below them for X2 and X3. A node is labelled at the left end of its bar unless labels gives
    (node, x, y) entries instead.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    spans = {}
    for node, kind, x, *rest in diffusions:
        y = rest[0] if rest else ROWS[kind]
        bar = BARS[node]
        add(top, layout, "diff", x, y, x + SIZE, y + SIZE)
        add(top, layout, IMPLANTS[kind], x, y, x + SIZE, y + SIZE)
        add(top, layout, "licon1", x + 0.165, y + 0.165, x + 0.335, y + 0.335)
        add(top, layout, "li1", x + 0.1, min(y + 0.1, bar), x + 0.4, max(y + 0.4, bar + 0.3))
        low, high = spans.get(node, (x, x))
        spans[node] = (min(low, x), max(high, x))
    for node, (low, high) in spans.items():
        add(top, layout, "li1", low + 0.1, BARS[node], high + 0.4, BARS[node] + 0.3)
    if labels is None:
        labels = [(node, low + 0.25, BARS[node] + 0.15) for node, (low, high) in spans.items()]
    for node, x, y in labels:
        top.shapes(layout.layer(*LAYERS["li1.label"])).insert(db.DText(node, db.DTrans(x, y)))
    path = folder / (CELL + ".gds")
    layout.write(str(path))
    return path


def columns(**places):
    """A p and an n diffusion of each node in one column, X1 and X3 far to the right unless placed."""
    places = {"X0": 0.0, "X1": 30.0, "X2": 10.0, "X3": 40.0, **places}
    return [(node, kind, x) for node, x in places.items() for kind in "pn"]


def measure(path, cdl=DICE):
    return check_cell(path, CELL, (RING,), cdl, 2.0)


def row(rows, kind, first, second, types):
    found = [item for item in rows if (item.kind, item.first, item.second, item.types) == (kind, first, second, types)]
    assert len(found) == 1, rows
    return found[0]


def box(x0, y0, x1, y1):
    return db.Region(db.Box(x0, y0, x1, y1))


# DISTANCE
@pytest.mark.parametrize("first, second, expected", [
    (box(0, 0, 1000, 1000), box(4000, 5000, 5000, 6000), 5000.0),        # corner to corner, 3-4-5
    (box(0, 0, 1000, 1000), box(500, 500, 1500, 1500), 0.0),             # overlapping
    (box(0, 0, 1000, 1000), box(200, 200, 400, 400), 0.0),              # one inside the other
    (box(0, 0, 1000, 1000), box(1000, 1000, 2000, 2000), 0.0),          # touching at a corner
    (box(0, 0, 1000, 1000), box(3000, 400, 4000, 3000), 2000.0),        # parallel edges facing each other
    (box(0, 0, 1000, 1000), box(-500, 2995, 1500, 4000), 1995.0),       # parallel edges, one overhanging
])
def test_distance_against_hand_values(first, second, expected):
    assert distance(first, second) == pytest.approx(expected, abs=1e-9)
    assert distance(second, first) == pytest.approx(expected, abs=1e-9)


def test_distance_reaches_into_a_notch():
    notched = db.Region(db.Polygon([db.Point(x, y) for x, y in
                                    [(0, 0), (3000, 0), (3000, 3000), (2000, 3000), (2000, 1000), (1000, 1000),
                                     (1000, 3000), (0, 3000)]]))
    assert distance(notched, box(1300, 2000, 1700, 2500)) == pytest.approx(300.0)


# LIMIT
@pytest.mark.parametrize("gap, passed", [(2.0, True), (1.995, False)])
def test_limit_is_inclusive(tmp_path, gap, passed):
    rows = measure(draw(tmp_path, columns(X2=SIZE + gap)))

    for types in ("p / p", "n / n"):
        found = row(rows, SAME, "X0", "X2", types)
        assert found.distance == pytest.approx(gap, abs=1e-9)
        assert found.passed is passed
    assert sum(1 for item in rows if not item.passed) == (0 if passed else 2)


# CLOSEST PAIR
@pytest.mark.parametrize("outer", ["X0", "X2"])
@pytest.mark.parametrize("left, right", [(3.0, 2.5), (2.5, 3.0)])
def test_closest_diffusions_are_measured(tmp_path, outer, left, right):
    # the outer node holds a p diffusion on each side of the other node's, and the nearer one counts
    inner = "X2" if outer == "X0" else "X0"
    places = columns(**{inner: 10.0, outer: 10.0 - left - SIZE})
    places.append((outer, "p", 10.0 + SIZE + right))

    rows = measure(draw(tmp_path, places))

    assert row(rows, SAME, "X0", "X2", "p / p").distance == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("left, right", [(3.0, 2.5), (2.5, 3.0)])
def test_closest_of_several_diffusions_on_both_nodes(tmp_path, order, left, right):
    # X0's second p diffusion lies between X2's two, `left` from the first and `right` from the second
    second = 10.0 + SIZE + left
    places = columns() + [("X0", "p", second), ("X2", "p", second + SIZE + right)]

    rows = measure(draw(tmp_path, places[::order]))

    assert row(rows, SAME, "X0", "X2", "p / p").distance == pytest.approx(2.5, abs=1e-9)


# ADJACENT PAIRS
def test_sensitive_direction_is_measured(tmp_path):
    # X0 at 0 gates X1's pfet and X1 at 1 gates X0's nfet, so X0's p against X1's n is measured
    places = columns() + [("X1", "n", SIZE + 1.0, ROWS["p"])]

    rows = measure(draw(tmp_path, places))

    found = row(rows, ADJACENT, "X0", "X1", "p / n")
    assert found.distance == pytest.approx(1.0) and not found.passed
    assert [(item.first, item.second) for item in rows if item.kind == ADJACENT] == [
        ("X0", "X1"), ("X1", "X2"), ("X2", "X3"), ("X3", "X0")]


def test_reverse_direction_is_not_measured(tmp_path):
    # X1's p beside X0's n upsets nothing, as X1 at 0 gates neither of X0's restoring devices
    places = columns() + [("X1", "p", SIZE + 1.0, ROWS["n"])]

    rows = measure(draw(tmp_path, places))

    assert all(item.passed for item in rows)


def test_a_node_without_diffusion_of_a_type_cannot_be_decided(tmp_path):
    places = [item for item in columns() if item[:2] != ("X2", "n")]

    with pytest.raises(SeparationError, match="probe: storage node X2 has no n diffusion"):
        measure(draw(tmp_path, places))


# NODES AND LABELS
def test_node_missing_from_the_cdl_fails(tmp_path):
    with pytest.raises(SeparationError, match="storage node X3 is no net of probe"):
        measure(draw(tmp_path, columns()), CASES / "separation_renamed_node.cdl")


@pytest.mark.parametrize("cdl, words", [
    ("separation_three_terminals.cdl", "probe: .* transistor XN11 has 3 terminals, not 4"),
    ("strike_reversed.cdl", "holds no subcircuit probe"),
    ("separation_absent.cdl", "separation_absent.cdl does not exist"),
])
def test_garbled_or_missing_cdl_fails(tmp_path, cdl, words):
    with pytest.raises(SeparationError, match=words):
        measure(draw(tmp_path, columns()), CASES / cdl)


@pytest.mark.parametrize("labels, words", [
    ([("X0", 0.25, 5.15), ("X1", 30.25, 6.15), ("X2", 10.25, -1.85)], "probe: storage node X3 has no label"),
    ([("X0", 0.25, 5.15), ("X1", 30.25, 6.15), ("X2", 10.25, -1.85), ("X3", 20.0, 1.0)],
     r"probe: the label of storage node X3 at \(20, 1\) is on no li1 shape"),
    ([("X0", 0.25, 5.15), ("X1", 30.25, 6.15), ("X2", 0.25, 2.0), ("X3", 40.25, -2.85)],
     "probe: storage nodes X0 and X2 are one net in the layout"),
    ([("X0", 0.25, 5.15), ("X1", 30.25, 6.15), ("X2", 10.25, -1.85), ("X3", 40.25, -2.85), ("X3", 30.25, 2.0)],
     "probe: the labels of storage node X3 lie on 2 nets"),
])
def test_labels_must_name_each_node_on_a_net_of_its_own(tmp_path, labels, words):
    with pytest.raises(SeparationError, match=words):
        measure(draw(tmp_path, columns(), labels))


def test_gds_without_labels_fails(tmp_path):
    with pytest.raises(SeparationError, match="probe has no labels on li1 or met1 in its top cell"):
        measure(draw(tmp_path, columns(), labels=[]))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(SeparationError, match="probe.gds does not exist"):
        measure(tmp_path / "probe.gds")


def test_cell_without_placement_fails(tmp_path):
    with pytest.raises(SeparationError, match="probe has no placement"):
        check(tmp_path, [CELL], 2.0)


# DPLAT_1
def test_dplat_1_meets_the_limit():
    rows = check(ROOT / "build" / "gds", [DPLAT], 2.0)

    assert separation.misses(rows, DPLAT) == 0
    assert [(item.kind, item.first, item.second, item.types) for item in rows] == [
        (SAME, "X0", "X2", "p / p"), (SAME, "X0", "X2", "n / n"),
        (SAME, "X1", "X3", "p / p"), (SAME, "X1", "X3", "n / n"),
        (ADJACENT, "X0", "X1", "p / n"), (ADJACENT, "X1", "X2", "p / n"),
        (ADJACENT, "X2", "X3", "p / n"), (ADJACENT, "X3", "X0", "p / n"),
    ]


def test_dplat_1_distance_agrees_with_the_placement():
    # X0's n drain is slot s3, between the gates of columns 2 and 3, and X2's is slot s9, between columns 8
    # and 9 (the li1 routes of X0 and X2 start there). Both lie in the n row at one width, so they face each
    # other across x: from the left edge of gate 3 at columns[3] - lengths[3] / 2 to the right edge of gate 8
    # at columns[8] + lengths[8] / 2.
    cell = compact(PLACEMENTS[DPLAT])
    assert cell.widths["n"][3] == cell.widths["n"][8]
    expected = (cell.columns[8] + cell.lengths[8] / 2) - (cell.columns[3] - cell.lengths[3] / 2)

    rows = check(ROOT / "build" / "gds", [DPLAT], 2.0)

    assert row(rows, SAME, "X0", "X2", "n / n").distance == pytest.approx(expected, abs=0.001)


# ENTRY POINT
def test_main_prints_each_cell_and_writes_the_report(tmp_path, capsys):
    status = separation.main([DPLAT, "--gds", str(ROOT / "build" / "gds"), "--out", str(tmp_path)])

    output = capsys.readouterr()
    assert status == 0, output.err
    assert output.out.splitlines() == ["%s separation_misses 0" % DPLAT, "separation_misses = 0"]
    report = (tmp_path / "separation.md").read_text().splitlines()
    assert report[0] == "Generated by dipsel/checks/separation.py from %s; do not edit." % (ROOT / "build" / "gds")
    assert sum(1 for line in report if line.startswith("| %s |" % DPLAT)) == 8


def test_main_fails_over_the_limit(tmp_path, capsys):
    status = separation.main([DPLAT, "--gds", str(ROOT / "build" / "gds"), "--out", str(tmp_path),
                              "--limits", str(CASES / "separation_limits_tight.toml")])

    output = capsys.readouterr()
    assert status == 1
    assert "%s separation_misses 2" % DPLAT in output.out
    assert "2 misses, at most 0 allowed" in output.err


def test_main_fails_on_a_missing_layout(tmp_path, capsys):
    assert separation.main([DPLAT, "--gds", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "does not exist" in capsys.readouterr().err
