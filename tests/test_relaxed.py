import klayout.db as db
import pytest

from dipsel.checks import relaxed
from dipsel.checks.relaxed import RelaxedCheckError, deck_text, read_report
from dipsel.tech import LAYERS
from dipsel.tech.rules import RULES


def write_cell(folder, shapes, name="probe"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = folder / (name + ".gds")
    layout.write(str(path))
    return path


def markers(tmp_path, shapes):
    deck = tmp_path / "relaxed.drc"
    deck.write_text(deck_text())
    return relaxed.check(write_cell(tmp_path, shapes), "probe", deck, tmp_path)


def rules_of(found):
    return sorted({rule for rule, x, y in found})


def test_deck_holds_every_rule_of_the_table():
    text = deck_text()
    for name in RULES:
        assert '.output("%s"' % name in text, name


@pytest.mark.parametrize("gap, caught", [(0.185, True), (0.19, False)])
def test_li1_spacing_at_and_past_the_relaxed_value(tmp_path, gap, caught):
    found = markers(tmp_path, [("li1.drawing", (0, 0, 0.17, 1)), ("li1.drawing", (0.17 + gap, 0, 0.34 + gap, 1))])
    assert ("li.3" in rules_of(found)) is caught


@pytest.mark.parametrize("reach, caught", [(0.085, True), (0.09, False)])
def test_li1_over_licon_on_two_sides(tmp_path, reach, caught):
    # the licon sits on poly with npc, so that only li.5 can mark it
    shapes = [
        ("poly.drawing", (-0.2, -0.2, 0.37, 0.37)),
        ("npc.drawing", (-0.3, -0.3, 0.47, 0.47)),
        ("licon1.drawing", (0, 0, 0.17, 0.17)),
        ("li1.drawing", (-reach, -0.01, 0.17 + 0.09, 0.18)),
    ]
    assert ("li.5" in rules_of(markers(tmp_path, shapes))) is caught


@pytest.mark.parametrize("reach, caught", [(0.085, True), (0.09, False)])
def test_poly_over_licon_on_one_pair_of_sides(tmp_path, reach, caught):
    shapes = [
        ("poly.drawing", (-0.06, -reach, 0.23, 0.17 + 0.09)),
        ("npc.drawing", (-0.3, -0.3, 0.47, 0.47)),
        ("licon1.drawing", (0, 0, 0.17, 0.17)),
        ("li1.drawing", (-0.09, 0, 0.26, 0.17)),
    ]
    assert ("licon.8a" in rules_of(markers(tmp_path, shapes))) is caught


OVERLAP_MISS = pytest.mark.xfail(strict=True, reason=(
    "the deck's licon.11 is a separation check, which KLayout does not run between shapes that overlap, so a "
    "diffusion licon on the gate gives no marker; the generator checks the overlap itself"))


@pytest.mark.parametrize("left, caught", [
    (0.07, False), (0.075, True),
    pytest.param(0.2, True, marks=OVERLAP_MISS), pytest.param(0.29, True, marks=OVERLAP_MISS),
])
def test_diffusion_licon_beside_and_on_a_gate(tmp_path, left, caught):
    # the gate runs from 0.3 to 0.45 um, so a licon from left to left + 0.17 um keeps 0.13 - left to it
    shapes = [
        ("diff.drawing", (-0.3, 0, 1.0, 0.6)),
        ("poly.drawing", (0.3, -0.15, 0.45, 0.75)),
        ("licon1.drawing", (left, 0.2, left + 0.17, 0.37)),
        ("li1.drawing", (left - 0.01, 0.1, left + 0.18, 0.5)),
    ]
    assert ("licon.11" in rules_of(markers(tmp_path, shapes))) is caught


def test_mcon_flush_with_li1_is_caught(tmp_path):
    shapes = [("li1.drawing", (0, 0, 0.17, 0.5)), ("mcon.drawing", (0, 0.1, 0.17, 0.27)),
              ("met1.drawing", (-0.04, 0.03, 0.21, 0.34))]
    assert rules_of(markers(tmp_path, shapes)) == ["ct.4"]


def test_clean_mcon_passes(tmp_path):
    shapes = [("li1.drawing", (-0.01, 0, 0.18, 0.5)), ("mcon.drawing", (0, 0.1, 0.17, 0.27)),
              ("met1.drawing", (-0.04, 0.03, 0.21, 0.34))]
    assert markers(tmp_path, shapes) == []


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RelaxedCheckError, match="no readable report|failed"):
        deck = tmp_path / "relaxed.drc"
        deck.write_text(deck_text())
        relaxed.check(tmp_path / "absent.gds", "probe", deck, tmp_path)


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text("<report-database><items><item><category>li.3</category>")
    with pytest.raises(RelaxedCheckError, match="no readable report"):
        read_report(path)


def test_report_without_items_fails(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text("<report-database></report-database>")
    with pytest.raises(RelaxedCheckError, match="no items"):
        read_report(path)


def test_unknown_layer_in_table_fails():
    rule = dict(RULES["li.3"], layers=["li2", "li2"])
    with pytest.raises(RelaxedCheckError, match="li2"):
        deck_text({"li.3": rule})


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "relaxed.drc"
    deck.write_text(deck_text())
    with pytest.raises(RelaxedCheckError, match="not on PATH"):
        relaxed.check(write_cell(tmp_path, [("li1.drawing", (0, 0, 1, 1))]), "probe", deck, tmp_path)
