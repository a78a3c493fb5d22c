from pathlib import Path

import pytest

from dipsel.views.libparse import LibertyParseError, parse, parse_cell, parse_text

CASES = Path(__file__).parent / "cases"
TWO_CELLS = CASES / "liberty_two_cells.lib"


# GROUPS AND ATTRIBUTES

def test_nested_groups_and_attributes():
    library = parse(TWO_CELLS)

    assert (library.kind, library.names) == ("library", ["dipsel__tt_025C_1v80"])
    assert library.attributes["delay_model"] == "table_lookup"
    assert library.attributes["nom_voltage"] == "1.8"
    assert library.complex["capacitive_load_unit"] == ["1", "pf"]
    assert library.complex["voltage_map"] == ["VPWR", "1.8"]
    assert [cell.names for cell in library.find("cell")] == [["sky130_fd_sc_hd__dfxtp_1"], ["dipsel__plat_1"]]

    cell = library.one("cell", "dipsel__plat_1")
    assert cell.attributes["area"] == "18.768"
    leakage = cell.one("leakage_power")
    assert leakage.names == []
    assert leakage.attributes == {"value": "0.0104837", "when": "D&!PULSE&Q"}
    assert cell.one("latch").names == ["IQ", "IQ_N"]


def test_table_across_a_continuation():
    table = parse(TWO_CELLS).one("cell", "dipsel__plat_1").one("pin", "Q").one("timing").one("cell_rise")

    assert table.names == ["delay_template"]
    assert table.floats("index_2") == [[0.0005, 0.0025]]
    assert table.floats("values") == [[0.124226, 0.156096], [0.133839, 0.165722]]


def test_one_refuses_none_and_several():
    library = parse(TWO_CELLS)

    with pytest.raises(LibertyParseError, match="holds 2 groups cell"):
        library.one("cell")
    with pytest.raises(LibertyParseError, match="holds 0 groups cell nokit_cell"):
        library.one("cell", "nokit_cell")


def test_floats_of_a_missing_or_garbled_attribute_fail():
    library = parse(TWO_CELLS)

    with pytest.raises(LibertyParseError, match="has no values"):
        library.floats("values")
    with pytest.raises(LibertyParseError, match="holds 'pf'"):
        library.floats("capacitive_load_unit")


# ONE CELL OF SEVERAL

def test_parse_cell_cuts_one_cell():
    cell = parse_cell(TWO_CELLS, "sky130_fd_sc_hd__dfxtp_1")

    assert (cell.kind, cell.names) == ("cell", ["sky130_fd_sc_hd__dfxtp_1"])
    assert cell.attributes["area"] == "20.0192"
    assert cell.one("ff").attributes == {"clocked_on": "CLK", "next_state": "D"}
    assert cell.find("latch") == []


def test_parse_cell_of_an_absent_cell_fails():
    with pytest.raises(LibertyParseError, match="holds no cell dipsel__plat_2"):
        parse_cell(TWO_CELLS, "dipsel__plat_2")


def test_parse_cell_of_a_missing_file_fails():
    with pytest.raises(LibertyParseError, match="does not exist"):
        parse_cell(CASES / "liberty_absent.lib", "dipsel__plat_1")


# BAD INPUT

def test_missing_file_fails():
    with pytest.raises(LibertyParseError, match="does not exist"):
        parse(CASES / "liberty_absent.lib")


@pytest.mark.parametrize("case, message", [
    ("liberty_unclosed.lib", "expected '}' but found 'the end'"),
    ("liberty_stray_word.lib", "cannot read 'area'"),
    ("liberty_cells.lef", "expected '\\(' but found '5.7'"),
])
def test_garbled_file_fails(case, message):
    with pytest.raises(LibertyParseError, match=message):
        parse(CASES / case)


def test_unterminated_string_fails():
    with pytest.raises(LibertyParseError, match="cannot read"):
        parse_text('library ("dipsel) { }')


@pytest.mark.parametrize("case", ["empty", "truncated"])
def test_short_text_fails(case):
    text = "" if case == "empty" else (CASES / "liberty_truncated.lib").read_text()
    with pytest.raises(LibertyParseError):
        parse_text(text)
