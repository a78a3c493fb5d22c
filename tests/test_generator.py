import pytest

from dipsel.cells import PLACEMENTS
from dipsel.layout import generator
from dipsel.layout.generator import Cell, PlacementError, Stack, compact, li1, parse_row

PLAT_1 = PLACEMENTS["dipsel__plat_1"]


@pytest.fixture(scope="module")
def plat_1():
    return compact(PLAT_1)


def inverter(**changes):
    fields = dict(
        name="inverter", p="VPWR [A] Y", n="VGND [A] Y", pads="L",
        routes=[li1("Y", "s1.n s1.p")], pins={"A": "c0.L", "Y": "s1.L"},
        directions={"A": "INPUT", "Y": "OUTPUT"},
    )
    fields.update(changes)
    return generator.Placement(**fields)


# ROW TEXT
def test_row_with_break():
    gates, slots = parse_row("A [G] B | C [H] D")
    assert gates == ["G", "H"]
    assert slots == [["A"], ["B", "C"], ["D"]]


@pytest.mark.parametrize("text", ["A B [G] C", "[G] A", "A [G]", "A [G] B |", "A | [G] B", "A [G] B | C | D [H] E"])
def test_garbled_rows_are_refused(text):
    with pytest.raises(PlacementError):
        parse_row(text)


# VERTICAL STACK
def test_device_widths_just_inside_and_past_the_contact_rows():
    Stack(0.42, 0.73)
    with pytest.raises(PlacementError, match="licon.14"):
        Stack(0.42, 0.735)


def test_two_licons_from_063_um():
    assert len(Stack(0.42, 0.63).p_licons) == 2
    assert len(Stack(0.42, 0.625).p_licons) == 1
    assert len(Stack(0.42, 0.63).n_licons) == 1


# PLACEMENT
def test_plat_1_has_no_relaxed_marker(plat_1):
    assert plat_1.markers() == []
    assert plat_1.sites == 15


def test_one_gap_narrowed_by_a_grid_step_is_caught(plat_1):
    for index in range(len(plat_1.widen)):
        widen = list(plat_1.widen)
        if widen[index] < generator.GRID:
            continue
        widen[index] = round(widen[index] - generator.GRID, 3)
        narrowed = Cell(PLAT_1, widen, plat_1.extras).build()
        assert narrowed.markers(), "gap %d narrowed by 5 nm left no marker" % index


def test_small_inverter_builds():
    cell = compact(inverter())
    assert cell.markers() == []
    assert cell.sites == 3


def test_split_columns_are_refused():
    with pytest.raises(PlacementError, match="split columns"):
        Cell(inverter(n="VGND [B] Y"))


def test_pad_list_must_match_columns():
    with pytest.raises(PlacementError, match="pads"):
        Cell(inverter(pads="L U"))


def test_row_must_end_in_contact():
    with pytest.raises(PlacementError, match="contacted strip"):
        Cell(inverter(p="VPWR [A] X", internal=("X",)))


def test_a_short_that_no_gap_can_open_is_refused(monkeypatch):
    monkeypatch.setattr(generator, "ROUNDS", 5)
    crossing = inverter(routes=[li1("Y", "s1.n s1.p"), li1("A", "s1.L s0.L")])
    with pytest.raises(PlacementError, match="short li1"):
        compact(crossing)


def test_pin_off_its_net_is_refused():
    with pytest.raises(PlacementError, match="pin Y"):
        generator.component(inverter(pins={"A": "c0.L", "Y": "s0.L"}))


def test_mcon_without_li1_of_its_net_is_refused():
    placement = inverter(routes=[li1("Y", "s1.n s1.p"), generator.met1("Y", "*c0.MB")])
    with pytest.raises(PlacementError, match="mcon of Y"):
        compact(placement)


def test_unknown_reference_is_refused():
    with pytest.raises(PlacementError, match="does not exist"):
        compact(inverter(routes=[li1("Y", "s5.n s5.p")]))


def test_side_of_a_whole_slot_is_refused():
    with pytest.raises(PlacementError, match="has no break"):
        compact(inverter(routes=[li1("Y", "s1R.n s1R.p")]))


def test_broken_slot_needs_a_side():
    with pytest.raises(PlacementError, match="name its side"):
        Cell(PLAT_1).build().slot_x("s1")


@pytest.mark.parametrize("order", [1, -1])
def test_one_gap_opens_by_its_largest_shortfall(order):
    cell = Cell(PLAT_1).build()
    middle = (cell.columns[2] + cell.columns[3]) / 2
    found = [("li.3", middle, 0.012), ("poly.2", middle + 0.01, 0.031)][::order]
    assert generator.gap_steps(cell, found) == {2: 0.035}


def test_markers_outside_the_columns_move_the_end_contacts():
    cell = Cell(PLAT_1).build()
    found = [("li.3", cell.columns[0] - 0.1, 0.001), ("li.3", cell.columns[-1] + 0.1, 0.02)]
    assert generator.gap_steps(cell, found) == {"s0": 0.005, "s%d" % len(cell.columns): 0.02}
