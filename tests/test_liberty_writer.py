import copy
import json
from pathlib import Path

import pytest

from dipsel.views.liberty import LibertyError, lef_area, liberty, read_result
from dipsel.views.libparse import parse

CASES = Path(__file__).parent / "cases"
RESULT = CASES / "liberty_plat_tt.json"
LEF = CASES / "liberty_cells.lef"
LIBRARY = "dipsel__tt_025C_1v80"
AREA = 6.9 * 2.72


def written(tmp_path, results, areas=None):
    path = tmp_path / (LIBRARY + ".lib")
    path.write_text(liberty(LIBRARY, results, areas or {"dipsel__plat_1": AREA}))
    return parse(path)


def as_flop(result):
    flop = copy.deepcopy(result)
    flop.update(cell="sky130_fd_sc_hd__dfxtp_1", kind="flop", pins={"data": "D", "clock": "CLK", "output": "Q"})
    flop["inputs"]["CLK"] = flop["inputs"].pop("PULSE")
    flop["timing"] = [dict(flop["timing"][0], related="CLK")]
    flop["setup"]["type"], flop["hold"]["type"] = "setup_rising", "hold_rising"
    flop["min_pulse_width"]["low"] = [width * 2 for width in flop["min_pulse_width"]["high"]]
    for state in flop["leakage"]:
        state["when"] = state["when"].replace("PULSE", "CLK")
    return flop


def timing(pin, kind):
    [found] = [group for group in pin.find("timing") if group.attributes["timing_type"] == kind]
    return found


# RESULT FILE

def test_result_is_read():
    result = read_result(RESULT)
    assert result["cell"] == "dipsel__plat_1" and result["kind"] == "latch"


def test_missing_result_fails():
    with pytest.raises(LibertyError, match="does not exist"):
        read_result(CASES / "liberty_absent.json")


def test_result_that_is_not_json_fails():
    with pytest.raises(LibertyError, match="is not JSON"):
        read_result(CASES / "liberty_two_cells.lib")


@pytest.mark.parametrize("key", ["leakage", "min_pulse_width"])
def test_result_without_a_key_fails(tmp_path, key):
    result = json.loads(RESULT.read_text())
    del result[key]
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))

    with pytest.raises(LibertyError, match="lacks %s" % key):
        read_result(path)


def test_result_that_is_not_an_object_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text("null\n")

    with pytest.raises(LibertyError):
        read_result(path)


# CELL AREA

def test_area_from_lef():
    assert lef_area([LEF], "dipsel__plat_1") == pytest.approx(AREA)
    assert lef_area([LEF], "dipsel__plat_10") == pytest.approx(9.2 * 2.72)


def test_area_from_the_first_lef_that_holds_the_macro():
    assert lef_area([CASES / "liberty_no_size.lef", LEF], "dipsel__plat_10") == pytest.approx(9.2 * 2.72)
    with pytest.raises(LibertyError, match="has no SIZE"):
        lef_area([CASES / "liberty_no_size.lef", LEF], "dipsel__plat_1")


def test_missing_macro_fails():
    with pytest.raises(LibertyError, match="holds MACRO dipsel__plat_2"):
        lef_area([LEF], "dipsel__plat_2")


# WRITTEN LIBRARY

def test_library_holds_the_result(tmp_path):
    result = read_result(RESULT)
    cell = written(tmp_path, [result]).one("cell", "dipsel__plat_1")

    assert float(cell.attributes["area"]) == pytest.approx(AREA)
    leakage = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert leakage == pytest.approx({state["when"]: state["value"] for state in result["leakage"]}, rel=1e-5)
    mean = sum(state["value"] for state in result["leakage"]) / len(result["leakage"])
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(mean, rel=1e-5)

    [arc] = [group for group in cell.one("pin", "Q").find("timing") if group.attributes["related_pin"] == "PULSE"]
    assert arc.attributes["timing_type"] == "rising_edge"
    assert arc.one("cell_rise").floats("index_1") == [result["slews"]]
    assert arc.one("cell_rise").floats("index_2") == [result["loads"]]
    assert arc.one("cell_rise").floats("values")[2][3] == pytest.approx(result["timing"][0]["cell_rise"][2][3],
                                                                         rel=1e-5)
    assert arc.one("fall_transition").floats("values")[4][0] == pytest.approx(
        result["timing"][0]["fall_transition"][4][0], rel=1e-5)

    setup = timing(cell.one("pin", "D"), "setup_falling")
    assert setup.one("rise_constraint").floats("values")[1][2] == pytest.approx(result["setup"]["rise"][1][2],
                                                                                rel=1e-5)
    assert setup.one("fall_constraint").floats("values")[2][0] == pytest.approx(result["setup"]["fall"][2][0],
                                                                                rel=1e-5)


def test_latch_group_and_constraints_on_their_pins(tmp_path):
    result = read_result(RESULT)
    cell = written(tmp_path, [result]).one("cell", "dipsel__plat_1")

    assert cell.one("latch").attributes == {"data_in": "D", "enable": "PULSE"}
    assert cell.find("ff") == []

    data = cell.one("pin", "D")
    assert sorted(group.attributes["timing_type"] for group in data.find("timing")) == ["hold_falling",
                                                                                      "setup_falling"]
    assert all(group.attributes["related_pin"] == "PULSE" for group in data.find("timing"))

    width = timing(cell.one("pin", "PULSE"), "min_pulse_width")
    assert width.attributes["related_pin"] == "PULSE"
    assert width.one("rise_constraint").floats("values") == [pytest.approx(result["min_pulse_width"]["high"],
                                                                           rel=1e-5)]
    assert width.find("fall_constraint") == []


def test_flop_and_latch_in_either_order(tmp_path):
    latch = read_result(RESULT)
    flop = as_flop(latch)
    areas = {"dipsel__plat_1": AREA, flop["cell"]: 20.0192}

    assert liberty(LIBRARY, [latch, flop], areas) == liberty(LIBRARY, [flop, latch], areas)
    library = written(tmp_path, [flop, latch], areas)

    assert [cell.names[0] for cell in library.find("cell")] == ["dipsel__plat_1", flop["cell"]]
    cell = library.one("cell", flop["cell"])
    assert cell.one("ff").attributes == {"clocked_on": "CLK", "next_state": "D"}
    width = timing(cell.one("pin", "CLK"), "min_pulse_width")
    assert width.one("fall_constraint").floats("values") == [pytest.approx(flop["min_pulse_width"]["low"],
                                                                           rel=1e-5)]
    assert timing(cell.one("pin", "D"), "setup_rising").attributes["related_pin"] == "CLK"


@pytest.mark.parametrize("key", ["corner", "vdd", "slews"])
def test_results_of_different_corners_fail(key):
    latch = read_result(RESULT)
    flop = as_flop(latch)
    flop[key] = "ss_100C_1v60" if key == "corner" else (1.6 if key == "vdd" else flop["slews"][:-1])

    with pytest.raises(LibertyError, match="differ in %s" % key):
        liberty(LIBRARY, [latch, flop], {})


def test_no_result_fails():
    with pytest.raises(LibertyError, match="no characterisation result"):
        liberty(LIBRARY, [], {})
