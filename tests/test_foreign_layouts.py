import re
import subprocess
from pathlib import Path

import pytest

from dipsel.checks import contacts, layout, relaxed
from dipsel.checks.contacts import ContactCheckError
from dipsel.checks.relaxed import RelaxedCheckError
from dipsel.tech.layers import pdk_path
from tests.layout_cases import CASES as CASE_FOLDER
from tests.layout_cases import KIT_GDS, read_case, write_case

ROOT = Path(__file__).resolve().parents[1]
CASES = [
    "layout_one_top_cell.toml", "layout_second_top.toml", "layout_parent_cell.toml", "layout_li1_in_cell.toml",
    "layout_empty_cell.toml", "layout_no_diff.toml",
    "layout_kit_tap.toml", "layout_tap_licon.toml", "layout_field_licon.toml", "layout_via.toml",
]
GATE_CASES = [name for name in CASES if "gate" in read_case(name)["expect"]]
DECK_CASES = [name for name in CASES if "deck" in read_case(name)["expect"]]


def counts(rules):
    found = {}
    for rule in rules:
        found[rule] = found.get(rule, 0) + 1
    return found


def written(name, folder):
    case = read_case(name)
    folder.mkdir(parents=True, exist_ok=True)
    return case, write_case(case, folder)


# CASE FILES
def test_every_layout_case_is_run():
    found = {path.name for path in CASE_FOLDER.glob("layout_*.toml") if not path.name.startswith("layout_limits_")}
    assert found == set(CASES)


@pytest.mark.parametrize("name", CASES)
def test_case_says_what_it_is_and_expects(name):
    case = read_case(name)
    assert case["about"] and case["top"]
    assert {"relaxed", "contacts"} <= set(case["expect"])


# KIT LIBRARY
def test_library_file_is_refused_for_one_of_its_cells(tmp_path):
    with pytest.raises(RelaxedCheckError, match=r"its \d+ top cells are sky130_\w+, .* and \d+ more$"):
        relaxed.check(pdk_path(KIT_GDS), "sky130_fd_sc_hd__inv_1", tmp_path / "relaxed.drc", tmp_path)


# RELAXED CHECK
@pytest.mark.parametrize("name", CASES)
def test_relaxed_check(tmp_path, name):
    case, path = written(name, tmp_path / "gds")
    expected = case["expect"]["relaxed"]

    if isinstance(expected, str):
        with pytest.raises(RelaxedCheckError, match=re.escape(expected)):
            relaxed.run(path.parent, [case["top"]], tmp_path / "relaxed.drc")
    else:
        found = relaxed.run(path.parent, [case["top"]], tmp_path / "relaxed.drc")
        assert counts(rule for cell, rule, x, y in found) == expected


# CONTACT CHECK
@pytest.mark.parametrize("name", CASES)
def test_contact_check(tmp_path, name):
    case, path = written(name, tmp_path / "gds")
    expected = case["expect"]["contacts"]

    if isinstance(expected, str):
        with pytest.raises(ContactCheckError, match=re.escape(expected)):
            contacts.check(path.parent, [case["top"]])
    else:
        misses, exceptions = contacts.check(path.parent, [case["top"]])
        assert len(misses) == expected, misses


# LAYOUT GATE
@pytest.mark.parametrize("name", GATE_CASES)
def test_layout_gate(tmp_path, capsys, name):
    case, path = written(name, tmp_path / "gds")
    expected = case["expect"]

    status = layout.main([case["top"], "--gds", str(path.parent), "--out", str(tmp_path / "out"),
                          "--pending", str(ROOT / "signoff" / "pending")])

    output = capsys.readouterr()
    assert status == expected["gate_exit"], output.out + output.err
    assert expected["gate"] in output.out + output.err


# DECK ALONE
@pytest.mark.parametrize("name", DECK_CASES)
def test_generated_deck_run_directly(tmp_path, name):
    # Both checks refuse a cell with tap before KLayout starts, so the deck runs here on its own.
    case, path = written(name, tmp_path / "gds")
    expected = case["expect"]["deck"]
    deck = tmp_path / "relaxed.drc"
    deck.write_text(relaxed.deck_text())
    report = tmp_path / "report.lyrdb"

    result = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", "input=%s" % path,
                             "-rd", "top_cell=%s" % case["top"], "-rd", "report=%s" % report],
                            capture_output=True, text=True)

    assert result.returncode == 0, result.stdout + result.stderr
    found = counts(rule for rule, x, y in relaxed.read_report(report))
    assert {rule: found.get(rule, 0) for rule in expected} == expected
