import pytest

from dipsel.cells import PLACEMENTS
from dipsel.layout import frame, generator
from dipsel.layout.generator import Cell, PlacementError, Stack, compact, li1, met1, parse_row

PLAT_1 = PLACEMENTS["dipsel__plat_1"]


@pytest.fixture(scope="module")
def plat_1():
    return compact(PLAT_1)


def inverter(**changes):
    """Two fingers, so that each rail has two supply strips for its tabs."""
    fields = dict(
        name="inverter", p="VPWR [A] Y [A] VPWR", n="VGND [A] Y [A] VGND", pads="L -", bridges=((0, 1, "N"),),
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
    assert len(Stack(0.42, 0.63).n_licons) == 1


def test_one_licon_p_strap_cannot_reach_the_upper_lane():
    with pytest.raises(PlacementError, match="VPWR tabs"):
        Stack(0.42, 0.625)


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
    assert cell.sites == 5


def test_split_columns_are_refused():
    with pytest.raises(PlacementError, match="split columns"):
        Cell(inverter(n="VGND [B] Y [A] VGND"))


def test_pad_list_must_match_columns():
    with pytest.raises(PlacementError, match="pads"):
        Cell(inverter(pads="L"))


def test_row_must_end_in_contact():
    with pytest.raises(PlacementError, match="contacted strip"):
        Cell(inverter(p="VPWR [A] Y [A] X", internal=("X",)))


def test_a_short_that_no_gap_can_open_is_refused(monkeypatch):
    monkeypatch.setattr(generator, "ROUNDS", 5)
    crossing = inverter(routes=[li1("Y", "s1.n s1.p"), li1("A", "s1.L c0.L")])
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
        compact(inverter(routes=[li1("Y", "s7.n s7.p")]))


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

# DEVICE WIDTHS
@pytest.mark.parametrize("row, width, fits", [
    ("n", 0.61, True), ("n", 0.615, False), ("p", 0.95, True), ("p", 0.955, False),
])
def test_widest_devices_inside_the_kit_implants_and_well(row, width, fits):
    stack = Stack(0.42, 0.63)
    if fits:
        bottom, top = stack.diffusion(row, width)
        assert round(top - bottom, 3) == width
    else:
        with pytest.raises(PlacementError, match="nsd.5a" if row == "n" else "psd.5a"):
            stack.diffusion(row, width)


def test_narrower_device_than_its_row_is_refused():
    with pytest.raises(PlacementError, match="narrower"):
        Stack(0.42, 0.63).licons("p", 0.5)


def test_plat_1_output_stage_widths(plat_1):
    assert plat_1.widths["n"][5:] == [0.61, 0.61]
    assert plat_1.widths["p"][5:] == [0.95, 0.95]
    assert [len(plat_1.stack.licons(row, width)) for row, width in (("n", 0.61), ("p", 0.95))] == [1, 2]


def test_width_change_without_a_break_is_refused():
    with pytest.raises(PlacementError, match="changes width"):
        Cell(inverter(widths={1: (0.61, 0.95)}, pads="L -"))


def test_pad_on_a_wide_column_is_refused():
    with pytest.raises(PlacementError, match="no room for a gate contact"):
        Cell(inverter(widths={0: (0.61, 0.95), 1: (0.61, 0.95)}))


def test_break_pad_needs_a_break():
    placement = inverter(break_pads=(("b1", "A", "L"),))
    with pytest.raises(PlacementError, match="no break"):
        compact(placement)


@pytest.mark.parametrize("pad", [("s1", "A", "L"), ("b1", "A", "M"), ("b0", "A", "L")])
def test_garbled_break_pads_are_refused(pad):
    with pytest.raises(PlacementError, match="break pad"):
        Cell(inverter(break_pads=(pad,)))


# SUPPLY TABS
def test_tabs_keep_relaxed_ct2_to_the_kit_rail_mcons(plat_1):
    reach = frame.KIT_RAIL_MCON_HALF + generator.relaxed("ct.2")
    tabs = [(net, y) for net, x, y in plat_1.mcon_points if net in ("VPWR", "VGND")]
    assert tabs
    for net, y in tabs:
        edge = y - generator.WIDTHS["mcon"] / 2 if net == "VGND" else frame.HEIGHT - y - generator.WIDTHS["mcon"] / 2
        assert edge == pytest.approx(reach, abs=1e-9)


def test_plat_1_has_two_tabs_per_rail_and_none_under_a_route(plat_1):
    tabs = [(net, x) for net, x, y in plat_1.mcon_points if net in ("VPWR", "VGND")]
    assert sum(net == "VPWR" for net, x in tabs) >= 2
    assert sum(net == "VGND" for net, x in tabs) >= 2
    # the D_B route on the lower lane runs over the VGND strip s2, which therefore has no tab
    assert ("VGND", plat_1.slot_x("s2")) not in tabs


def test_upper_lane_clears_the_vpwr_tabs(plat_1):
    lane_top = plat_1.stack.y["M3"] + generator.WIRE["met1"] / 2
    assert plat_1.stack.tab_end["VPWR"] - lane_top >= generator.relaxed("m1.2") - 1e-9


def test_one_supply_strip_per_rail_is_refused():
    single = inverter(p="VPWR [A] Y", n="VGND [A] Y", pads="L", bridges=())
    with pytest.raises(PlacementError, match="at least two are needed"):
        compact(single)


def test_no_mcon_in_the_rail_band(plat_1):
    rail_band = [(net, y) for net, x, y in plat_1.mcon_points
                 if min(y, frame.HEIGHT - y) < frame.LI_RAIL_HALF + generator.WIDTHS["mcon"]]
    assert rail_band == []


# GATE LENGTHS
def long_pair(**changes):
    """A short and a long inverter on one shared supply strip."""
    fields = dict(
        name="long_pair", p="Y [A] VPWR [Y] Z [Z] VPWR", n="Y [A] VGND [Y] Z [Z] VGND", pads="L U L",
        lengths={1: 0.8},
        routes=[li1("Y", "s0.n s0.p"), li1("Y", "s0.U c1.U"), li1("Z", "s2.n s2.p"), li1("Z", "s2.L c2.L")],
        pins={"A": "c0.L", "Z": "s2.L"}, directions={"A": "INPUT", "Z": "OUTPUT"},
    )
    fields.update(changes)
    return generator.Placement(**fields)


def gate_edges(cell, index):
    return cell.columns[index] - cell.half(index), cell.columns[index] + cell.half(index)


def test_long_gate_is_drawn_at_its_length():
    cell = compact(long_pair())
    assert cell.markers() == []
    assert cell.lengths == [0.15, 0.8, 0.15]
    gates = (cell.region("poly") & cell.region("diff")).each()
    assert sorted(round(polygon.bbox().width() * generator.DBU, 3) for polygon in gates) == [0.15] * 4 + [0.8] * 2


def test_shared_strip_contact_sits_between_the_gate_edges():
    cell = compact(long_pair())
    licons = [box for net, box in cell.shapes["licon1"] if net == "VPWR"]
    left, right = gate_edges(cell, 0)[1], gate_edges(cell, 1)[0]
    space = generator.relaxed("licon.11")
    shared = [box for box in licons if left < box.center().x * generator.DBU < right]
    assert shared
    for box in shared:
        assert box.left * generator.DBU - left >= space - 1e-9
        assert right - box.right * generator.DBU >= space - 1e-9


def test_licon_over_a_gate_is_a_marker():
    cell = Cell(long_pair()).build()
    x = cell.columns[1]
    cell.add("licon1", "VPWR", x - 0.085, 2.0, x + 0.085, 2.17)
    assert any(rule == "licon.11" for rule, x, shortfall in cell.markers())


@pytest.mark.parametrize("lengths, message", [
    ({1: 0.1}, "under"), ({1: 0.802}, "grid"), ({3: 0.8}, "lengths name columns"), ({"1": 0.8}, "lengths name columns"),
])
def test_garbled_lengths_are_refused(lengths, message):
    with pytest.raises(PlacementError, match=message):
        Cell(long_pair(lengths=lengths))


def test_pgen_1_has_no_relaxed_marker_and_one_long_gate():
    cell = compact(PLACEMENTS["dipsel__pgen_1"])
    assert cell.markers() == []
    assert cell.lengths[1] == 1.3 and set(cell.lengths[:1] + cell.lengths[2:]) == {0.15}
    assert cell.sites == 14


@pytest.mark.parametrize("length, count", [(0.645, 1), (0.65, 2), (1.3, 2)])
def test_long_gate_pad_holds_two_contacts_where_they_fit(length, count):
    cell = compact(long_pair(lengths={1: length}))
    x, y = cell.columns[1], cell.stack.rows["U"]
    held = [box for net, box in cell.shapes["licon1"] if net == "Y" and abs(box.center().y * generator.DBU - y) < 1e-6
            and abs(box.center().x * generator.DBU - x) < length / 2]
    assert len(held) == count
    assert cell.markers() == []


# ONE-ROW COLUMNS
def access_pair(p="VPWR [A] Y [=] Y [A] VPWR", **changes):
    """Two inverter fingers with an nfet-only column between them, whose p row is given."""
    fields = dict(
        name="access_pair", p=p, n="VGND [A] Y [G] Z [A] VGND", pads="L U L", bridges=(),
        routes=[li1("Y", "s1.n s1.p")], pins={"A": "c0.L"}, directions={"A": "INPUT"},
    )
    fields.update(changes)
    return generator.Placement(**fields)


def row_boxes(cell, row):
    band = (0, 0, 1000, 1.0) if row == "n" else (0, 1.5, 1000, frame.HEIGHT)
    window = generator.db.Region(generator.db.Box(*(round(value / generator.DBU) for value in band)))
    return sorted((polygon.bbox() for polygon in (cell.region("diff") & window).each()), key=lambda box: box.left)


def test_row_with_columns_without_devices():
    gates, slots = parse_row("[-] X1 [X0] VPWR [=] VPWR [X1] X2 [-] [-]")
    assert gates == [None, "X0", generator.THROUGH, "X1", None, None]
    assert slots == [[], ["X1"], ["VPWR"], ["VPWR"], ["X2"], [], []]


@pytest.mark.parametrize("text, message", [
    ("A [=] B [G] C", "on both sides"), ("A | B [-] C [G] D", "no break beside it"), ("A [-] B [G] C", "no device beside"),
    ("A [G] B [-] C", "no device beside"), ("[-] [-]", "has no gate"), ("[-] [G] A", "needs a strip before it"),
])
def test_garbled_one_row_columns_are_refused(text, message):
    with pytest.raises(PlacementError, match=message):
        parse_row(text)


def test_strip_passes_a_column_without_a_device():
    cell = compact(access_pair())
    assert cell.markers() == []
    p_row = row_boxes(cell, "p")
    assert len(p_row) == 1 and p_row[0].left * generator.DBU < cell.columns[0] < cell.columns[2] < p_row[0].right * generator.DBU
    assert len(row_boxes(cell, "n")) == 1


def test_strips_end_beside_a_column_without_a_device():
    cell = compact(access_pair(p="VPWR [A] Y [-] V [A] VPWR"))
    assert cell.markers() == []
    p_row = row_boxes(cell, "p")
    assert len(p_row) == 2
    assert p_row[1].left - p_row[0].right >= round(generator.relaxed("difftap.3") / generator.DBU)
    assert p_row[0].right * generator.DBU < cell.columns[1] < p_row[1].left * generator.DBU


def test_one_row_gate_stops_at_its_contact():
    cell = Cell(access_pair()).build()
    top = max(box.top for net, box in cell.shapes["poly"] if net == "G") * generator.DBU
    assert top == pytest.approx(cell.stack.rows["U"] + generator.WIDTHS["licon1"] / 2 + generator.relaxed("licon.8a"))


def test_one_row_column_without_a_gate_contact_is_refused():
    with pytest.raises(PlacementError, match="one row only"):
        Cell(access_pair(pads="L - L"))


def test_column_without_a_device_in_either_row_is_refused():
    with pytest.raises(PlacementError, match="neither row"):
        Cell(access_pair(n="VGND [A] Y [=] Y [A] VGND"))


@pytest.mark.parametrize("pad, refused", [("L", False), ("U", True)])
def test_bridge_passes_only_a_gate_that_stops_below_it(pad, refused):
    placement = access_pair(pads="- %s -" % pad, bridges=((0, 2, "P"),))
    if refused:
        with pytest.raises(PlacementError, match="joins gates of other nets"):
            Cell(placement).build()
    else:
        assert compact(placement).markers() == []


def test_dplat_1_has_no_relaxed_marker():
    cell = compact(PLACEMENTS["dipsel__dplat_1"])
    assert cell.markers() == []
    assert cell.sites == 33


def test_storage_node_without_label_is_refused():
    placement = PLACEMENTS["dipsel__dplat_1"]
    labels = dict(placement.labels)
    del labels["X2"]
    with pytest.raises(PlacementError, match="storage node X2 has no label"):
        generator.component(generator.Placement(**{**placement.__dict__, "labels": labels}))


def test_label_off_its_net_is_refused():
    placement = PLACEMENTS["dipsel__dplat_1"]
    labels = dict(placement.labels, X2="s8.p")
    with pytest.raises(PlacementError, match="label X2 at s8.p"):
        generator.component(generator.Placement(**{**placement.__dict__, "labels": labels}))


def test_bridge_drawn_the_same_from_either_end():
    forward = Cell(PLAT_1).build()
    backward = Cell(generator.Placement(**{**PLAT_1.__dict__, "bridges": tuple((last, first, row) for first, last, row
                                                                                   in PLAT_1.bridges)})).build()
    assert sorted(backward.shapes["poly"]) == sorted(forward.shapes["poly"])


def test_gate_tied_to_a_rail_by_met1():
    tied = access_pair(n="VGND [A] Y [VGND] Z [A] VGND", routes=[li1("Y", "s1.n s1.p"), met1("VGND", "*c1.MB c1.G")])
    cell = compact(tied)
    assert cell.markers() == []
    drop = [box for net, box in cell.shapes["met1"] if net == "VGND" and box.left < round(cell.columns[1] / generator.DBU)
            < box.right and box.height() > box.width()]
    assert drop and min(box.bottom for box in drop) < 0 < max(box.top for box in drop)
