import klayout.db as db
import pytest

from dipsel.cells import PLACEMENTS
from dipsel.checks import contacts
from dipsel.checks.contacts import ContactCheckError, check, main
from dipsel.layout.generator import component
from dipsel.tech import LAYERS

CELL = "probe"


def write_cell(folder, boxes, cell=CELL, file=None, turned=False):
    """GDS folder/FILE.gds with one cell of (layer, x0, y0, x1, y1) boxes in um, optionally mirrored about x = y."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, x0, y0, x1, y1 in boxes:
        if turned:
            x0, y0, x1, y1 = y0, x0, y1, x1
        top.shapes(layout.layer(*LAYERS[layer + ".drawing"])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(folder / ((file or cell) + ".gds")))
    return folder


def licon_rows(count, x=0.4):
    return [("licon1", x, 0.05 + 0.36 * index, x + 0.17, 0.22 + 0.36 * index) for index in range(count)]


def strip(height, licons):
    """A diff strip `height` tall under a 0.37 um li1 strap that reaches past both ends."""
    return [("diff", 0.0, 0.0, 1.0, height), ("li1", 0.3, -0.09, 0.67, height + 0.09)] + licon_rows(licons)


def pad(width, licon_x=0.06):
    """A poly pad `width` wide and 0.35 tall under a 0.19 um li1 bar that reaches 0.03 past both ends."""
    return [("poly", 0.0, 0.0, width, 0.35), ("li1", -0.03, 0.08, width + 0.03, 0.27),
            ("licon1", licon_x, 0.09, licon_x + 0.17, 0.26)]


def mcon_on_strap(met1_length):
    """One mcon in a 0.19 um li1 strap 0.8 um long, under a 0.25 um met1 wire `met1_length` long.

    A small diff contact stands beside it, since the check refuses a cell without licons.
    """
    return [("diff", 0.0, -1.0, 0.5, -0.5), ("li1", 0.0, -1.0, 0.5, -0.5), ("licon1", 0.1, -0.9, 0.27, -0.73),
            ("li1", 0.0, 0.0, 0.19, 0.8), ("met1", -0.03, 0.05, 0.22, 0.05 + met1_length),
            ("mcon", 0.01, 0.12, 0.18, 0.29)]


def only(found):
    assert len(found) == 1, found
    return found[0]


# DIFF STRIPS
@pytest.mark.parametrize("turned", [False, True])
def test_strip_with_two_licons_passes(tmp_path, turned):
    write_cell(tmp_path, strip(0.63, 2), turned=turned)

    assert check(tmp_path, [CELL]) == ([], [])
    region = only([item for item in contacts.check_cell(tmp_path / "probe.gds", CELL) if item.kind == "diff-licon"])
    assert (region.held, region.capacity) == (2, 2)


@pytest.mark.parametrize("turned", [False, True])
def test_strip_with_one_licon_is_a_miss(tmp_path, turned):
    write_cell(tmp_path, strip(0.63, 1), turned=turned)

    misses, exceptions = check(tmp_path, [CELL])

    miss = only(misses)
    assert exceptions == []
    assert (miss.kind, miss.held, miss.capacity) == ("diff-licon", 1, 2)
    assert (miss.x, miss.y) == ((0.315, 0.485) if turned else (0.485, 0.315))


@pytest.mark.parametrize("turned, text", [
    (False, "0.37 by 0.625 um diff/li1 overlap, two licons need it 0.63 um tall"),
    (True, "0.625 by 0.37 um diff/li1 overlap, two licons need it 0.63 um wide"),
])
def test_strip_just_short_of_two_is_an_exception(tmp_path, turned, text):
    write_cell(tmp_path, strip(0.625, 1), turned=turned)

    misses, exceptions = check(tmp_path, [CELL])

    assert misses == []
    exception = only(exceptions)
    assert (exception.capacity, exception.reason) == (1, text)


@pytest.mark.parametrize("gap, missed", [(0.65, True), (0.645, False)])
def test_gate_keeps_a_second_licon_at_licon_11(tmp_path, gap, missed):
    right = 0.65 + gap
    boxes = [("diff", 0.0, 0.0, 2.0, 0.42), ("poly", 0.5, -0.13, 0.65, 0.55), ("poly", right, -0.13, right + 0.15, 0.55),
             ("li1", 0.6, -0.1, right + 0.05, 0.52), ("licon1", 0.71, 0.125, 0.88, 0.295)]
    write_cell(tmp_path, boxes)

    misses, exceptions = check(tmp_path, [CELL])

    assert len(misses) == int(missed) and len(exceptions) == int(not missed)


# POLY PADS
def test_poly_pad_with_one_licon_is_an_exception(tmp_path):
    write_cell(tmp_path, pad(0.29))

    misses, exceptions = check(tmp_path, [CELL])

    assert misses == []
    exception = only(exceptions)
    assert exception.kind == "poly-licon"
    assert exception.reason == "0.29 by 0.19 um poly/li1 overlap, two licons need it 0.65 um wide"


@pytest.mark.parametrize("width, missed", [(0.65, True), (0.645, False)])
def test_poly_pad_just_wide_enough_for_two(tmp_path, width, missed):
    write_cell(tmp_path, pad(width))

    misses, exceptions = check(tmp_path, [CELL])

    assert len(misses) == int(missed) and len(exceptions) == int(not missed)
    if not missed:
        assert exceptions[0].reason.endswith("two licons need it 0.65 um wide")


@pytest.mark.parametrize("gap, missed", [(0.15, True), (0.145, False)])
def test_diff_beside_a_pad_keeps_a_second_licon_at_licon_14(tmp_path, gap, missed):
    write_cell(tmp_path, pad(0.65) + [("diff", 0.65 + gap, 0.0, 1.5, 0.35)])

    misses, exceptions = check(tmp_path, [CELL])

    assert [item.kind for item in misses + exceptions] == ["poly-licon"]
    assert len(misses) == int(missed)


def test_licon_over_a_gate_edge_is_a_diff_contact(tmp_path):
    boxes = [("diff", 0.0, 0.0, 1.0, 0.63), ("poly", -0.3, 0.3, 1.3, 0.45), ("li1", -0.3, -0.09, 1.3, 0.72),
             ("licon1", 0.4, 0.25, 0.57, 0.42)]
    write_cell(tmp_path, boxes)

    found = contacts.check_cell(tmp_path / "probe.gds", CELL)

    assert [(item.kind, item.held) for item in found] == [("diff-licon", 1)]


# MCONS
@pytest.mark.parametrize("length, missed", [(0.69, True), (0.685, False)])
def test_mcon_in_a_met1_wire_along_a_strap(tmp_path, length, missed):
    write_cell(tmp_path, mcon_on_strap(length))

    misses, exceptions = check(tmp_path, [CELL])

    found = [item for item in misses + exceptions if item.kind == "mcon"]
    assert len(found) == 1 and (found[0] in misses) == missed
    if not missed:
        assert found[0].reason == "0.19 by 0.685 um li1/met1 overlap, two mcons need it 0.69 um tall"


@pytest.mark.parametrize("length, capacity", [(0.57, 2), (0.565, 1)])
def test_mcon_in_a_short_strap_under_a_long_wire(tmp_path, length, capacity):
    boxes = strip(0.63, 2) + [("li1", 2.0, 0.0, 2.19, length), ("met1", 1.97, -0.07, 2.22, length + 0.07),
                              ("mcon", 2.01, 0.01, 2.18, 0.18)]
    write_cell(tmp_path, boxes)

    found = [item for item in contacts.check_cell(tmp_path / "probe.gds", CELL) if item.kind == "mcon"]

    assert [(item.held, item.capacity) for item in found] == [(1, capacity)]


# ORDER OF REGIONS
def two_strips(first, second):
    boxes = []
    for offset, height in ((0.0, first), (2.0, second)):
        for layer, x0, y0, x1, y1 in strip(height, 1):
            boxes.append((layer, x0 + offset, y0, x1 + offset, y1))
    return boxes


def test_regions_in_both_orders_give_the_same_result(tmp_path):
    boxes = two_strips(0.63, 0.42)
    half = len(boxes) // 2
    results = []
    for name, order in (("forward", boxes), ("backward", boxes[half:] + boxes[:half])):
        (tmp_path / name).mkdir()
        results.append(check(write_cell(tmp_path / name, order), [CELL]))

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

    with pytest.raises(ContactCheckError, match="has no cell probe"):
        check(tmp_path, [CELL])


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "probe.gds").write_bytes(b"\x00\x06\x00\x02garbled stream")

    with pytest.raises(ContactCheckError, match="cannot be read"):
        check(tmp_path, [CELL])


def test_cell_without_licons_fails(tmp_path):
    write_cell(tmp_path, strip(0.63, 0))

    with pytest.raises(ContactCheckError, match="no licon1"):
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
    write_cell(tmp_path, two_strips(0.63, 0.42))
    report = tmp_path / "reports" / "contacts.md"

    assert main(["--gds", str(tmp_path), "--report", str(report), CELL]) == 0

    assert "contact_misses = 1" in capsys.readouterr().out.splitlines()
    lines = report.read_text().splitlines()
    assert lines[0] == "Generated by dipsel/checks/contacts.py from %s; do not edit." % tmp_path
    assert "| probe | diff / licon1 / li1 | (2.485, 0.210) | 0.37 by 0.42 um diff/li1 overlap, " \
           "two licons need it 0.63 um tall |" in lines
    assert "Misses: 1" in lines
    assert "| probe | diff / licon1 / li1 | (0.485, 0.315) | 1 | 2 |" in lines


def test_entry_point_fails_on_a_missing_cell(tmp_path, capsys):
    write_cell(tmp_path, strip(0.63, 2))
    write_cell(tmp_path, strip(0.63, 2), cell="other", file="absent")
    report = tmp_path / "contacts.md"

    assert main(["--gds", str(tmp_path), "--report", str(report), CELL, "absent"]) != 0

    assert "contact_misses" not in capsys.readouterr().out
    assert not report.exists()


# PROJECT CELLS
def test_plat_1_has_no_misses(tmp_path):
    cell, geometry = component(PLACEMENTS["dipsel__plat_1"])
    cell.write_gds(tmp_path / "dipsel__plat_1.gds")

    misses, exceptions = check(tmp_path, ["dipsel__plat_1"])

    assert misses == []
    assert {item.kind for item in exceptions} == {"diff-licon", "poly-licon", "mcon"}
