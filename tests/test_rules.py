from pathlib import Path

import pytest

from dipsel.tech import kitrules
from dipsel.tech.kitrules import KitRuleError, check_table, read_klayout, read_kits, read_magic, stated
from dipsel.tech.rules import RULES, RuleTableError, load, relax

CASES = Path(__file__).parent / "cases"
MAGIC_ONLY = ["licon.5a", "licon.5c", "licon.8", "licon.11", "poly.7", "poly.8", "difftap.8"]


@pytest.fixture(scope="module")
def kits():
    return read_kits()


def problems_of(case, kits):
    rules, _ = load(CASES / case)
    return check_table(rules, kits)


# REAL TABLE AGAINST THE KIT

@pytest.mark.parametrize("name", sorted(RULES))
def test_row_matches_its_source(name, kits):
    assert check_table([RULES[name]], kits) == []


@pytest.mark.parametrize("name", MAGIC_ONLY)
def test_klayout_lacks_magic_rows(name, kits):
    assert stated(kits, "klayout", name) == []
    assert stated(kits, "magic", name) != []
    assert RULES[name]["source"] == "magic"


@pytest.mark.parametrize("name, context, value", [
    ("licon.11", "standard-cell gate; 0.055 elsewhere", 0.05),
    ("licon.11", "", 0.055),
    ("licon.11", "SRAM gate", 0.04),
    ("licon.11", "SONOS gate", 0.075),
    ("poly.8", "poly end cap beyond diffusion, standard transistors", 0.13),
    ("poly.8", "SRAM core transistors", 0.11),
])
def test_context_picks_value(name, context, value, kits):
    assert stated(kits, "magic", name, context) == [pytest.approx(value, abs=1e-9)]


@pytest.mark.parametrize("source, name, value", [
    ("klayout", "ct.4", 0.0),
    ("klayout", "li.5", 0.08),
    ("klayout", "m1.5", 0.06),
    ("magic", "licon.9", 0.1),
    ("magic", "difftap.8", 0.18),
    ("magic", "m1.4", 0.03),
])
def test_kit_spellings_and_indirect_values(source, name, value, kits):
    assert stated(kits, source, name) == [pytest.approx(value, abs=1e-9)]


# BAD TABLES

@pytest.mark.parametrize("case, fragment", [
    ("rules_wrong_value.toml", "poly.2: kit 0.2, but klayout states 0.21"),
    ("rules_kit_just_off.toml", "poly.2: kit 0.210000002, but klayout states 0.21 "),
    ("rules_unknown_rule.toml", "poly.99: neither kit file holds it"),
    ("rules_wrong_source.toml", "licon.8: klayout does not hold it, but magic (0.05) does"),
    ("rules_wrong_context.toml", "licon.11: kit 0.055, but magic states 0.05"),
])
def test_bad_row_is_reported(case, fragment, kits):
    problems = problems_of(case, kits)
    assert len(problems) == 1
    assert problems[0].startswith(fragment)


def test_kit_within_tolerance_passes(kits):
    assert problems_of("rules_kit_within_tolerance.toml", kits) == []


def test_unknown_source_is_reported(kits):
    row = dict(RULES["poly.2"], source="nokit")
    assert check_table([row], kits) == ["poly.2: source 'nokit' is neither klayout nor magic"]


# RELAXED VALUES

@pytest.mark.parametrize("kit, relaxed", [
    (0.1, 0.11),
    (0.09, 0.1),
    (0.21, 0.235),
    (0.0, 0.01),
    (0.19, 0.21),
    (0.05, 0.06),
    (0.0501, 0.065),
    (0.15, 0.165),
    (0.099, 0.11),
    (0.101, 0.115),
])
def test_relax(kit, relaxed):
    assert relax(kit) == pytest.approx(relaxed, abs=1e-9)


@pytest.mark.parametrize("case", ["rules_relaxed_step_up.toml", "rules_relaxed_step_down.toml"])
def test_relaxed_one_step_off_fails(case):
    with pytest.raises(RuleTableError, match="poly.2: relaxed"):
        load(CASES / case)


# BROKEN FILES

@pytest.mark.parametrize("case, message", [
    ("absent.toml", "does not exist"),
    ("rules_garbled.toml", "cannot be parsed"),
    ("rules_no_kit.toml", "has no kit"),
])
def test_broken_rule_table_fails(case, message):
    with pytest.raises(RuleTableError, match=message):
        load(CASES / case)


def test_minimal_klayout_deck():
    deck = read_klayout(CASES / "klayout_minimal.drc")
    assert [entry.value for entry in deck["poly.2"]] == [0.21]
    assert [entry.value for entry in deck["li.5"]] == [0.08]
    assert [entry.value for entry in deck["ct.4"]] == [0.0]


@pytest.mark.parametrize("case, message", [
    ("absent.drc", "does not exist"),
    ("klayout_unclosed.drc", "never closes its brackets"),
    ("klayout_unnamed_rule.drc", "cannot read the rule name"),
    ("klayout_no_rules.drc", "has no .output"),
])
def test_broken_klayout_deck_fails(case, message):
    with pytest.raises(KitRuleError, match=message):
        read_klayout(CASES / case)


def test_minimal_magic_tech():
    tech = read_magic(CASES / "magic_minimal.tech")
    assert [entry.value for entry in tech["poly.2"]] == [0.21]
    assert [entry.value for entry in tech["licon.9"]] == [0.1]
    assert [entry.value for entry in tech["difftap.8"]] == [0.18]
    assert [entry.value for entry in tech["capm.7"]] == [None]
    assert kitrules.select(tech["licon.11"], "standard-cell gate") == [0.05]


@pytest.mark.parametrize("case, message", [
    ("absent.tech", "does not exist"),
    ("magic_bad_distance.tech", "cannot read the distance on line"),
    ("magic_unknown_statement.tech", "unknown drc statement"),
    ("magic_no_drc.tech", "has no 'drc' section"),
    ("magic_drc_without_end.tech", "section from line .* has no 'end'"),
    ("magic_open_continuation.tech", "ends in a backslash"),
    ("magic_no_scalefactor.tech", "drc section has no scalefactor"),
])
def test_broken_magic_tech_fails(case, message):
    with pytest.raises(KitRuleError, match=message):
        read_magic(CASES / case)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitRuleError, match="does not exist"):
        read_kits()


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitRuleError, match="PDK_ROOT"):
        read_kits()
