import shutil
from pathlib import Path

import pytest

from dipsel.checks import layout
from dipsel.checks.layout import GateError, Row, judge, read_rows
from dipsel.tech import limits, rules
from dipsel.tech.limits import LayoutLimitsError, limit
from dipsel.tech.rules import RuleTableError
from tests.layout_cases import read_case, write_case

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = {"relaxed": 0, "contacts": 0, "separation": 0}
RULES = ("ct.4", "li.3", layout.CONTACTS, layout.SEPARATION)


def rows(*entries):
    return {(cell, rule): Row(cell, rule, count, index) for index, (cell, rule, count) in enumerate(entries)}


def counts(*entries):
    found = {(cell, rule): 0 for cell in ("cell_a", "cell_b") for rule in RULES}
    found.update({(cell, rule): count for cell, rule, count in entries})
    return found


# JUDGEMENT
def test_clean_cells_without_rows_pass():
    assert judge(counts(), LIMITS, {}) == []


@pytest.mark.parametrize("order", [1, -1])
def test_a_listed_miss_passes_and_an_unlisted_one_fails(order):
    found = counts(*[("cell_a", "ct.4", 3), ("cell_b", "li.3", 2)][::order])
    problems = judge(found, LIMITS, rows(("cell_a", "ct.4", 3)))
    assert len(problems) == 1 and problems[0].startswith("cell_b/li.3: 2 found and not listed")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("count", [2, 4])
def test_a_count_one_off_its_row_fails(order, count):
    found = counts(*[("cell_a", "ct.4", count), ("cell_b", "ct.4", 3)][::order])
    listed = rows(*[("cell_a", "ct.4", 3), ("cell_b", "ct.4", 3)][::order])
    problems = judge(found, LIMITS, listed)
    assert problems == ["cell_a/ct.4: %d found, the pending row lists 3" % count]


@pytest.mark.parametrize("order", [1, -1])
def test_a_row_under_which_nothing_fails_is_stale(order):
    found = counts(("cell_b", "ct.4", 3))
    listed = rows(*[("cell_a", "ct.4", 3), ("cell_b", "ct.4", 3)][::order])
    problems = judge(found, LIMITS, listed)
    assert len(problems) == 1 and problems[0].startswith("cell_a/ct.4: listed at 3, but nothing fails")


def test_a_row_of_an_unknown_rule_or_cell_is_stale():
    problems = judge(counts(), LIMITS, rows(("cell_c", "ct.4", 1), ("cell_a", "li.33", 1)))
    assert len(problems) == 2 and all("no check of this gate gives that figure" in text for text in problems)


def test_misses_listed_exactly_pass_until_release():
    found = counts(("cell_a", "ct.4", 3), ("cell_b", layout.CONTACTS, 1))
    listed = rows(("cell_a", "ct.4", 3), ("cell_b", layout.CONTACTS, 1))
    assert judge(found, LIMITS, listed) == []
    refused = judge(found, LIMITS, listed, release=True)
    assert [text.split(":")[0] for text in refused] == ["cell_a/ct.4", "cell_b/contacts"]


def test_release_passes_with_no_rows():
    assert judge(counts(), LIMITS, {}, release=True) == []


@pytest.mark.parametrize("order", [1, -1])
def test_a_limit_above_zero_counts_over_every_cell(order):
    one = dict(LIMITS, relaxed=1)
    assert judge(counts(("cell_a", "ct.4", 1)), one, {}) == []
    problems = judge(counts(*[("cell_a", "ct.4", 1), ("cell_b", "li.3", 1)][::order]), one, {})
    assert [text.split(":")[0] for text in problems] == ["cell_a/ct.4", "cell_b/li.3"]


def test_separation_misses_are_held_to_their_own_limit():
    found = counts(("cell_a", layout.SEPARATION, 1))
    assert judge(found, dict(LIMITS, relaxed=1, contacts=1), {}) == [
        "cell_a/separation: 1 found and not listed in the pending list"]
    assert judge(found, dict(LIMITS, separation=1), {}) == []


def test_listed_misses_do_not_use_up_the_limit():
    one = dict(LIMITS, relaxed=1)
    assert judge(counts(("cell_a", "ct.4", 5), ("cell_b", "li.3", 1)), one, rows(("cell_a", "ct.4", 5))) == []


# PENDING ROWS
def test_rows_are_read_with_their_counts():
    found = read_rows(CASES / "pending_layout_rows.txt")
    assert {key: row.count for key, row in found.items()} == {("cell_a", "ct.4"): 3, ("cell_b", "contacts"): 1}


@pytest.mark.parametrize("case, words", [
    ("pending_layout_no_count.txt", "must read"),
    ("pending_layout_no_reason.txt", "must read"),
    ("pending_layout_twice.txt", "listed twice"),
    ("pending_layout_missing.txt", "does not exist"),
])
def test_garbled_or_missing_pending_lists_fail(case, words):
    with pytest.raises(GateError, match=words):
        read_rows(CASES / case)


def test_the_project_pending_list_reads():
    read_rows(ROOT / "signoff" / "pending")


# LAYOUT LIMITS
def test_limits_are_the_locked_file():
    assert limit("relaxed", "max_markers") == 0
    assert limit("contacts", "least_cuts") == 2
    assert limits.LAYOUT_LIMITS == ROOT / "signoff" / "dipsel.layout.toml"


@pytest.mark.parametrize("case, section, key, words", [
    ("layout_limits_missing.toml", "relaxed", "margin", "do not exist"),
    ("layout_limits_garbled.toml", "relaxed", "margin", "cannot be parsed"),
    ("layout_limits_no_contacts.toml", "contacts", "least_cuts", r"no \[contacts\] section"),
    ("layout_limits_no_contacts.toml", "relaxed", "max_misses", "no max_misses"),
    ("layout_limits_text_value.toml", "relaxed", "margin", "not a number"),
])
def test_bad_limits_stop_with_a_message_naming_them(case, section, key, words):
    with pytest.raises(LayoutLimitsError, match=words) as caught:
        limit(section, key, CASES / case)
    assert case in str(caught.value)


def test_rule_table_reads_its_margin_from_the_limits(monkeypatch):
    monkeypatch.setattr(limits, "LAYOUT_LIMITS", CASES / "layout_limits_text_value.toml")
    with pytest.raises(RuleTableError, match="layout_limits_text_value.toml"):
        rules.relax(0.17)


def test_gate_fails_on_missing_limits(tmp_path, capsys):
    status = layout.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out"),
                          "--limits", str(tmp_path / "none.toml")])
    assert status == 1
    assert "none.toml do not exist" in capsys.readouterr().err


def test_gate_fails_on_a_missing_layout(tmp_path, capsys):
    status = layout.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out")])
    assert status == 1
    assert "there is no layout" in capsys.readouterr().err


def test_gate_fails_on_a_garbled_pending_list(tmp_path, capsys):
    pending = tmp_path / "pending"
    shutil.copy(CASES / "pending_layout_no_count.txt", pending)
    status = layout.main(["--gds", str(tmp_path), "--out", str(tmp_path / "out"), "--pending", str(pending)])
    assert status == 1
    assert "must read" in capsys.readouterr().err


# OUTPUT FOLDER
def test_another_gds_folder_needs_out(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)

    assert layout.main(["--gds", "elsewhere"]) == 1

    assert "give --out DIR for --gds elsewhere" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_library_gds_folder_writes_deck_and_reports_to_build_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    case = read_case("layout_one_top_cell.toml")
    write_case(case, tmp_path / "build" / "gds")

    status = layout.main([case["top"], "--pending", str(ROOT / "signoff" / "pending")])

    assert status == 0, capsys.readouterr()
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["gds", "reports"]
    assert sorted(path.name for path in (tmp_path / "build" / "reports").iterdir()) == [
        "contacts.md", "relaxed.drc", "relaxed.txt", "separation.md"]
