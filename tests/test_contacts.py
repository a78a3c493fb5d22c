import klayout.db as db
import pytest

from dipsel.checks import contacts, relaxed
from dipsel.checks.contacts import ContactCheckError, check, main
from dipsel.tech import LAYERS
from tests.layout_cases import read_case, write_case

CELL = "probe"


def write_cell(folder, boxes, cell=CELL, file=None, turned=False, outline=None):
    """GDS folder/FILE.gds with one cell of (layer, x0, y0, x1, y1) boxes in um, optionally mirrored about x = y.

    The areaid outline is the given box, or the boxes' extent grown by 1 um.
    """
    if outline is None:
        outline = (min(item[1] for item in boxes) - 1, min(item[2] for item in boxes) - 1,
                   max(item[3] for item in boxes) + 1, max(item[4] for item in boxes) + 1)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x0, y0, x1, y1 in list(boxes) + [("areaid.standardc", *outline)]:
        if turned:
            x0, y0, x1, y1 = y0, x0, y1, x1
        name = layer if "." in layer else layer + ".drawing"
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(folder / ((file or cell) + ".gds")))
    return folder


def licon_rows(count, x=0.4):
    return [("licon1", x, 0.05 + 0.36 * index, x + 0.17, 0.22 + 0.36 * index) for index in range(count)]


def strip(height, licons, offset=0.0):
    """A source strip of a device `height` wide: diff from 0.25 um to a gate at 0.75 um, under a 0.37 um li1
    strap that reaches past both ends. Its free end keeps difftap.3 / 2 to the outline at 0.1 um."""
    boxes = [("diff", 0.25, 0.0, 1.2, height), ("poly", 0.75, -0.15, 0.9, height + 0.15),
             ("li1", 0.3, -0.09, 0.67, height + 0.09)] + licon_rows(licons)
    return [(layer, x0 + offset, y0, x1 + offset, y1) for layer, x0, y0, x1, y1 in boxes]


def strip_outline(height):
    return (0.1, -1.0, 2.0, height + 1.0)


def pad(width, licon_x=0.06):
    """A poly pad `width` wide and 0.35 tall under a 0.19 um li1 bar that reaches 0.03 past both ends, in npc."""
    return [("poly", 0.0, 0.0, width, 0.35), ("li1", -0.03, 0.08, width + 0.03, 0.27),
            ("licon1", licon_x, 0.09, licon_x + 0.17, 0.26), ("npc", -0.3, -0.3, width + 0.3, 0.65)]


def pad_outline(width):
    """An outline that leaves the pad no room to grow, at poly.2 / 2 around it."""
    return (-0.12, -0.12, width + 0.12, 0.47)


def fence(layer, x0, y0, x1, y1, gap):
    """Four strips of another net `gap` outside a box, which keep its layer from growing."""
    return [(layer, x0 - gap - 0.2, y0 - gap - 0.2, x1 + gap + 0.2, y0 - gap),
            (layer, x0 - gap - 0.2, y1 + gap, x1 + gap + 0.2, y1 + gap + 0.2),
            (layer, x0 - gap - 0.2, y0 - gap, x0 - gap, y1 + gap),
            (layer, x1 + gap, y0 - gap, x1 + gap + 0.2, y1 + gap)]


def mcon_on_strap(met1_length):
    """One mcon in a 0.19 um li1 strap 0.8 um long, under a 0.25 um met1 wire `met1_length` long.

    Wires of other nets hold both layers to their drawn shapes, and a diff contact stands beside them, since
    the check refuses a cell without licons.
    """
    wire = (-0.03, 0.05, 0.22, 0.05 + met1_length)
    return ([("diff", 0.0, -1.6, 0.5, -1.1), ("li1", 0.0, -1.6, 0.5, -1.1), ("licon1", 0.1, -1.5, 0.27, -1.33),
             ("li1", 0.0, 0.0, 0.19, 0.8), ("met1", *wire), ("mcon", 0.01, 0.12, 0.18, 0.29)]
            + fence("li1", 0.0, 0.0, 0.19, 0.8, 0.19) + fence("met1", *wire, 0.155))


def only(found):
    assert len(found) == 1, found
    return found[0]


def relaxed_markers(folder, name=CELL):
    deck = folder / "relaxed.drc"
    deck.write_text(relaxed.deck_text())
    return relaxed.check(folder / (name + ".gds"), name, deck, folder)


def with_room(folder, finding, name=CELL):
    """The cell with its drawn cut replaced by the two cuts and layer boxes the check found room for."""
    layout = db.Layout()
    layout.read(str(folder / (name + ".gds")))
    top = layout.cell(name)
    cut_layer = layout.layer(*LAYERS[finding.room[0][0] + ".drawing"])
    cuts = db.Region(top.shapes(cut_layer)) - db.Region(db.DBox(*finding.cut).to_itype(layout.dbu))
    top.shapes(cut_layer).clear()
    top.shapes(cut_layer).insert(cuts)
    for layer, x0, y0, x1, y1 in finding.room:
        top.shapes(layout.layer(*LAYERS[layer + ".drawing"])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(folder / (name + ".gds")))
    return folder


# DIFF STRIPS
@pytest.mark.parametrize("turned", [False, True])
def test_strip_with_two_licons_passes(tmp_path, turned):
    write_cell(tmp_path, strip(0.63, 2), turned=turned, outline=strip_outline(0.63))

    assert check(tmp_path, [CELL]) == ([], [])
    region = only([item for item in contacts.check_cell(tmp_path / "probe.gds", CELL) if item.kind == "diff-licon"])
    assert region.held == 2


@pytest.mark.parametrize("turned", [False, True])
def test_strip_with_one_licon_is_a_miss(tmp_path, turned):
    write_cell(tmp_path, strip(0.63, 1), turned=turned, outline=strip_outline(0.63))

    misses, exceptions = check(tmp_path, [CELL])

    miss = only(misses)
    assert exceptions == []
    assert (miss.kind, miss.held, miss.capacity) == ("diff-licon", 1, 2)
    assert (miss.x, miss.y) == ((0.315, 0.485) if turned else (0.485, 0.315))


@pytest.mark.parametrize("turned, text", [
    (False, "0.37 by 0.625 um diff/li1 overlap, a second licon is blocked by the device width (0.625 um)"),
    (True, "0.625 by 0.37 um diff/li1 overlap, a second licon is blocked by the device width (0.625 um)"),
])
def test_device_just_short_of_two_is_an_exception(tmp_path, turned, text):
    write_cell(tmp_path, strip(0.625, 1), turned=turned, outline=strip_outline(0.625))

    misses, exceptions = check(tmp_path, [CELL])

    assert misses == []
    exception = only(exceptions)
    assert (exception.capacity, exception.grown) == (1, 1)
    assert exception.reason.startswith(text)


def test_free_end_of_a_strip_grows_along_the_channel(tmp_path):
    # the outline 1 um away leaves room to extend the strip's free end past a second licon
    write_cell(tmp_path, strip(0.42, 1))

    miss = only(check(tmp_path, [CELL])[0])

    assert (miss.capacity, miss.grown) == (1, 2)
    assert miss.reason.endswith("once diff and li1 grow")


@pytest.mark.parametrize("gap, missed", [(0.65, True), (0.645, False)])
def test_gate_keeps_a_second_licon_at_licon_11(tmp_path, gap, missed):
    right = 0.65 + gap
    boxes = [("diff", 0.0, 0.0, 2.0, 0.42), ("poly", 0.5, -0.13, 0.65, 0.55), ("poly", right, -0.13, right + 0.15, 0.55),
             ("li1", 0.6, -0.1, right + 0.05, 0.52), ("licon1", 0.71, 0.125, 0.88, 0.295)]
    write_cell(tmp_path, boxes)

    misses, exceptions = check(tmp_path, [CELL])

    assert len(misses) == int(missed) and len(exceptions) == int(not missed)
    if not missed:
        assert "the device width (0.42 um)" in exceptions[0].reason


def test_licon_over_a_gate_edge_is_a_diff_contact(tmp_path):
    boxes = [("diff", 0.0, 0.0, 1.0, 0.63), ("poly", -0.3, 0.3, 1.3, 0.45), ("li1", -0.3, -0.09, 1.3, 0.72),
             ("licon1", 0.4, 0.25, 0.57, 0.42)]
    write_cell(tmp_path, boxes)

    found = contacts.check_cell(tmp_path / "probe.gds", CELL)

    assert [(item.kind, item.held) for item in found] == [("diff-licon", 1)]


# CUTS THAT BREAK A RULE
def test_licon_inside_licon_11_of_a_gate_is_a_miss(tmp_path):
    # a 0.42 um device cannot hold two licons, so only the drawn licon's own licon.11 is at stake
    boxes = strip(0.42, 1)
    boxes = [(layer, *((0.625, y0, 0.775, y1) if layer == "poly" else (x0, y0, x1, y1)))
             for layer, x0, y0, x1, y1 in boxes]
    write_cell(tmp_path, boxes, outline=strip_outline(0.42))

    miss = only(check(tmp_path, [CELL])[0])

    assert (miss.held, miss.capacity) == (1, 0)
    assert miss.reason.endswith("its licon breaks a relaxed rule where it is drawn")


def test_poly_contact_without_npc_is_a_miss(tmp_path):
    write_cell(tmp_path, [item for item in pad(0.29) if item[0] != "npc"], outline=pad_outline(0.29))

    miss = only(check(tmp_path, [CELL])[0])

    assert (miss.kind, miss.capacity) == ("poly-licon", 0)


def test_cut_shifted_in_a_drawn_cell_is_a_miss(tmp_path):
    case = read_case("contacts_gate_shift.toml")
    write_case(case, tmp_path)

    misses, exceptions = check(tmp_path, [case["top"]])

    places = [[item.x, item.y] for item in misses if case["expect"]["words"] in item.reason]
    assert places == case["expect"]["misses_at"]


# POLY PADS
def test_poly_pad_with_one_licon_is_an_exception(tmp_path):
    write_cell(tmp_path, pad(0.29), outline=pad_outline(0.29))

    misses, exceptions = check(tmp_path, [CELL])

    assert misses == []
    exception = only(exceptions)
    assert exception.kind == "poly-licon"
    assert exception.reason == "0.29 by 0.19 um poly/li1 overlap, a second licon is blocked by the cell outline"


@pytest.mark.parametrize("width, missed", [(0.65, True), (0.645, False)])
def test_poly_pad_just_wide_enough_for_two(tmp_path, width, missed):
    write_cell(tmp_path, pad(width), outline=pad_outline(width))

    misses, exceptions = check(tmp_path, [CELL])

    assert len(misses) == int(missed) and len(exceptions) == int(not missed)


def test_poly_pad_with_room_grows(tmp_path):
    write_cell(tmp_path, pad(0.29))

    miss = only(check(tmp_path, [CELL])[0])

    assert (miss.capacity, miss.grown >= 2) == (1, True)
    assert miss.reason.endswith("once poly and li1 grow")


@pytest.mark.parametrize("gap, missed", [(0.15, True), (0.145, False)])
def test_diff_beside_a_pad_keeps_a_second_licon_at_licon_14(tmp_path, gap, missed):
    write_cell(tmp_path, pad(0.65) + [("diff", 0.65 + gap, 0.0, 1.5, 0.35)], outline=pad_outline(0.65))

    misses, exceptions = check(tmp_path, [CELL])

    assert [item.kind for item in misses + exceptions] == ["poly-licon"]
    assert len(misses) == int(missed)


@pytest.mark.parametrize("name", ["contacts_pdiff_near_pad.toml", "contacts_ndiff_near_pad.toml"])
def test_poly_contact_beside_diffusion_of_each_type(tmp_path, name):
    case = read_case(name)
    write_case(case, tmp_path)

    misses, exceptions = check(tmp_path, [case["top"]])

    expect = case["expect"]
    assert (len(misses), len(exceptions)) == (expect["misses"], expect["exceptions"])
    for words in expect.get("words", []):
        assert words in (misses + exceptions)[0].reason


# GROWTH
def test_small_pad_on_a_large_diffusion_is_a_miss(tmp_path):
    case = read_case("contacts_small_pad.toml")
    write_case(case, tmp_path)

    miss = only(check(tmp_path, [case["top"]])[0])

    assert (miss.capacity, miss.grown) == (1, case["expect"]["grown"])
    assert miss.reason.endswith(case["expect"]["words"])


def test_small_pad_fenced_by_another_net_is_an_exception(tmp_path):
    case = read_case("contacts_small_pad_fenced.toml")
    write_case(case, tmp_path)

    misses, exceptions = check(tmp_path, [case["top"]])

    assert misses == []
    exception = only(exceptions)
    for words in case["expect"]["words"]:
        assert words in exception.reason


@pytest.mark.parametrize("name", ["contacts_small_pad.toml", "contacts_ndiff_near_pad.toml"])
def test_the_relaxed_deck_passes_the_second_cut_the_check_proposes(tmp_path, name):
    case = read_case(name)
    write_case(case, tmp_path)
    assert relaxed_markers(tmp_path, case["top"]) == []

    miss = only(check(tmp_path, [case["top"]])[0])
    with_room(tmp_path, miss, case["top"])

    assert relaxed_markers(tmp_path, case["top"]) == []
    assert check(tmp_path, [case["top"]])[0] == []


# MCONS
@pytest.mark.parametrize("length, missed", [(0.69, True), (0.685, False)])
def test_mcon_in_a_met1_wire_along_a_strap(tmp_path, length, missed):
    write_cell(tmp_path, mcon_on_strap(length))

    misses, exceptions = check(tmp_path, [CELL])

    found = [item for item in misses + exceptions if item.kind == "mcon"]
    assert len(found) == 1 and (found[0] in misses) == missed


def test_mcon_near_the_rail_line_keeps_the_kit_rail_mcons(tmp_path):
    # the rows above and below put their rail mcons on the outline's edge, 0.085 um either side of it
    boxes = [("diff", 1.0, 1.0, 1.5, 1.5), ("li1", 1.0, 1.0, 1.5, 1.5), ("licon1", 1.1, 1.1, 1.27, 1.27),
             ("li1", 0.0, 0.0, 1.0, 0.19), ("met1", 0.0, -0.03, 1.0, 0.22), ("mcon", 0.01, 0.01, 0.18, 0.18)]
    write_cell(tmp_path, boxes, outline=(-0.5, 0.0, 2.0, 2.0))

    misses, exceptions = check(tmp_path, [CELL])

    found = only([item for item in misses + exceptions if item.kind == "mcon"])
    assert found in misses
    assert found.capacity == 0


# ORDER OF REGIONS
def two_strips(first, second):
    # a field poly line keeps the second strip's free end from growing toward the first
    return strip(first, 1) + strip(second, 1, offset=2.0) + [("poly", 2.0, -0.3, 2.15, 1.0)]


def test_regions_in_both_orders_give_the_same_result(tmp_path):
    boxes = two_strips(0.63, 0.42)
    half = len(boxes) // 2
    results = []
    for name, order in (("forward", boxes), ("backward", boxes[half:] + boxes[:half])):
        (tmp_path / name).mkdir()
        results.append(check(write_cell(tmp_path / name, order, outline=strip_outline(0.63)[:2] + (4.0, 1.63)),
                             [CELL]))

    assert results[0] == results[1]
    misses, exceptions = results[0]
    assert [(item.x, item.capacity) for item in misses] == [(0.485, 2)]
    assert [(item.x, item.capacity) for item in exceptions] == [(2.485, 1)]


@pytest.mark.parametrize("turned", [False, True])
def test_l_shaped_region_counts_its_larger_arm(tmp_path, turned):
    boxes = [("diff", 0.0, 0.0, 0.35, 1.3), ("diff", 0.0, 0.0, 0.9, 0.35),
             ("li1", -0.1, -0.1, 1.0, 1.4), ("licon1", 0.09, 0.09, 0.26, 0.26)]
    write_cell(tmp_path, boxes, turned=turned)

    region = only(contacts.check_cell(tmp_path / "probe.gds", CELL))

    assert region.capacity == 3


# FAILURES
def test_missing_gds_fails(tmp_path):
    with pytest.raises(ContactCheckError, match="does not exist"):
        check(tmp_path, [CELL])


def test_gds_without_the_cell_fails(tmp_path):
    write_cell(tmp_path, strip(0.63, 2), cell="other", file=CELL)

    with pytest.raises(ContactCheckError, match="probe"):
        check(tmp_path, [CELL])


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "probe.gds").write_bytes(b"\x00\x06\x00\x02garbled stream")

    with pytest.raises(ContactCheckError, match="cannot be read"):
        check(tmp_path, [CELL])


def test_cell_without_licons_fails(tmp_path):
    write_cell(tmp_path, strip(0.63, 0))

    with pytest.raises(ContactCheckError, match="no licon1"):
        check(tmp_path, [CELL])


def test_cell_without_an_outline_fails(tmp_path):
    write_cell(tmp_path, strip(0.63, 2))
    layout = db.Layout()
    layout.read(str(tmp_path / "probe.gds"))
    layout.cell(CELL).shapes(layout.layer(*LAYERS["areaid.standardc"])).clear()
    layout.write(str(tmp_path / "probe.gds"))

    with pytest.raises(ContactCheckError, match="no areaid.standardc outline"):
        check(tmp_path, [CELL])


def test_licons_outside_every_overlap_fail(tmp_path):
    write_cell(tmp_path, [("diff", 0.0, 0.0, 1.0, 0.63)] + licon_rows(2))

    with pytest.raises(ContactCheckError, match="lies in"):
        check(tmp_path, [CELL])


@pytest.mark.parametrize("layer", ["tap", "via"])
def test_contacts_without_relaxed_rules_fail(tmp_path, layer):
    write_cell(tmp_path, strip(0.63, 2) + [(layer, 2.0, 0.0, 2.5, 0.5)])

    with pytest.raises(ContactCheckError, match="no relaxed values"):
        check(tmp_path, [CELL])


# ENTRY POINT
def test_entry_point_writes_the_report_and_counts_misses(tmp_path, capsys):
    write_cell(tmp_path, two_strips(0.63, 0.42), outline=(0.1, -1.0, 4.0, 1.63))
    report = tmp_path / "reports" / "contacts.md"

    assert main(["--gds", str(tmp_path), "--report", str(report), CELL]) == 0

    assert "contact_misses = 1" in capsys.readouterr().out.splitlines()
    lines = report.read_text().splitlines()
    assert lines[0] == "Generated by dipsel/checks/contacts.py from %s; do not edit." % tmp_path
    assert any(line.startswith("| probe | diff / licon1 / li1 | (2.485, 0.210) | 0.37 by 0.42 um diff/li1 overlap, "
                               "a second licon is blocked by the device width (0.42 um)") for line in lines)
    assert "Misses: 1" in lines
    assert any(line.startswith("| probe | diff / licon1 / li1 | (0.485, 0.315) | 1 | 2 |") for line in lines)


def test_entry_point_fails_on_a_missing_cell(tmp_path, capsys):
    write_cell(tmp_path, strip(0.63, 2))
    write_cell(tmp_path, strip(0.63, 2), cell="other", file="absent")
    report = tmp_path / "contacts.md"

    assert main(["--gds", str(tmp_path), "--report", str(report), CELL, "absent"]) != 0

    assert "contact_misses" not in capsys.readouterr().out
    assert not report.exists()


# PROJECT CELLS
def test_plat_1_has_no_misses(tmp_path):
    case = {"top": "dipsel__plat_1", "base": "dipsel__plat_1"}
    write_case(case, tmp_path)

    misses, exceptions = check(tmp_path, ["dipsel__plat_1"])

    assert misses == []
    assert {item.kind for item in exceptions} == {"diff-licon", "poly-licon", "mcon"}
