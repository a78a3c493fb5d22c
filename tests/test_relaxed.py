import klayout.db as db
import pytest

from dipsel.checks import relaxed
from dipsel.checks.relaxed import RelaxedCheckError, deck_text, read_report
from dipsel.tech import LAYERS
from dipsel.tech.rules import RULES

# Every cell of the library draws diff, poly and li1, so cells that probe other layers carry them well away.
DEVICE_LAYERS = [("diff.drawing", (5.0, 0, 5.5, 0.5)), ("poly.drawing", (7.0, 0, 7.5, 0.5)),
                 ("li1.drawing", (9.0, 0, 9.5, 0.5))]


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
    return relaxed.check(write_cell(tmp_path, shapes + DEVICE_LAYERS), "probe", deck, tmp_path)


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


@pytest.mark.parametrize("left, caught", [
    (0.07, False), (0.075, True),
    (0.2, True), (0.29, True),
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
    with pytest.raises(RelaxedCheckError, match="does not exist"):
        deck = tmp_path / "relaxed.drc"
        deck.write_text(deck_text())
        relaxed.check(tmp_path / "absent.gds", "probe", deck, tmp_path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "probe.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled stream")
    with pytest.raises(RelaxedCheckError, match="cannot be read"):
        relaxed.check(path, "probe", tmp_path / "relaxed.drc", tmp_path)


def test_gds_without_the_cell_fails(tmp_path):
    path = write_cell(tmp_path, DEVICE_LAYERS, name="other")
    with pytest.raises(RelaxedCheckError, match="has no cell probe"):
        relaxed.check(path, "probe", tmp_path / "relaxed.drc", tmp_path)


# LAYERS OF THE CELL
@pytest.mark.parametrize("missing", ["diff.drawing", "poly.drawing", "li1.drawing"])
def test_cell_without_one_device_layer_fails(tmp_path, missing):
    shapes = [(layer, box) for layer, box in DEVICE_LAYERS if layer != missing]
    with pytest.raises(RelaxedCheckError, match="has no shapes on %s, which" % missing):
        relaxed.check(write_cell(tmp_path, shapes), "probe", tmp_path / "relaxed.drc", tmp_path)


@pytest.mark.parametrize("layer, words", [("tap.drawing", "tap contacts"), ("via.drawing", "met1 to met2 vias")])
def test_contacts_without_relaxed_rules_fail(tmp_path, layer, words):
    path = write_cell(tmp_path, DEVICE_LAYERS + [(layer, (2.0, 0, 2.5, 0.5))])
    with pytest.raises(RelaxedCheckError, match="draws %s .*, for which the rule table has no relaxed values" % words):
        relaxed.check(path, "probe", tmp_path / "relaxed.drc", tmp_path)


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
        relaxed.check(write_cell(tmp_path, DEVICE_LAYERS), "probe", deck, tmp_path)


# OUTPUT FILES
@pytest.mark.parametrize("options, missing", [([], "--deck and --markers"), (["--deck", "deck.drc"], "--markers")])
def test_another_gds_folder_needs_its_own_outputs(tmp_path, monkeypatch, capsys, options, missing):
    monkeypatch.chdir(tmp_path)
    write_cell(tmp_path, DEVICE_LAYERS)

    assert relaxed.main(["probe", "--gds", str(tmp_path)] + options) == 1

    assert "give %s for --gds" % missing in capsys.readouterr().err
    assert not (tmp_path / "build").exists() and not (tmp_path / "deck.drc").exists()


def test_outputs_go_where_they_are_named(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write_cell(tmp_path, DEVICE_LAYERS)

    assert relaxed.main(["probe", "--gds", ".", "--deck", "out/deck.drc", "--markers", "out/markers.txt"]) == 0

    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["deck.drc", "markers.txt"]
    assert not (tmp_path / "build").exists()


def test_library_gds_folder_writes_to_build_reports(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    write_cell(tmp_path / "build" / "gds", DEVICE_LAYERS)

    assert relaxed.main(["probe"]) == 0

    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["gds", "reports"]
    assert sorted(path.name for path in (tmp_path / "build" / "reports").iterdir()) == ["relaxed.drc", "relaxed.txt"]
