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


# PULSE GENERATOR
# liberty_pgen_tt.json holds test figures written by hand, in the form that the characteriser writes.

PULSE_RESULT = CASES / "liberty_pgen_tt.json"
PULSE_AREA = 3.68 * 2.72


def pulse_cell(tmp_path, result=None):
    result = result or read_result(PULSE_RESULT)
    return written(tmp_path, [result], {"dipsel__pgen_1": PULSE_AREA}).one("cell", "dipsel__pgen_1")


def test_pulse_result_is_read():
    result = read_result(PULSE_RESULT)
    assert result["kind"] == "pulse" and "setup" not in result and "data" not in result["pins"]


def test_pulse_generator_has_no_storage_group(tmp_path):
    cell = pulse_cell(tmp_path)

    assert cell.find("latch") == [] and cell.find("ff") == []
    assert sorted(pin.names[0] for pin in cell.find("pin")) == ["CLK", "PULSE"]
    assert [group.attributes["when"] for group in cell.find("leakage_power")] == ["!CLK", "CLK"]


def test_pulse_output_arcs(tmp_path):
    result = read_result(PULSE_RESULT)
    output = pulse_cell(tmp_path, result).one("pin", "PULSE")

    assert output.attributes["direction"] == "output"
    assert "function" not in output.attributes
    assert float(output.attributes["max_capacitance"]) == 0.03
    rise, fall = timing(output, "combinational_rise"), timing(output, "combinational_fall")
    assert rise.attributes == {"related_pin": "CLK", "timing_sense": "positive_unate",
                               "timing_type": "combinational_rise"}
    assert fall.attributes == {"related_pin": "CLK", "timing_sense": "negative_unate",
                               "timing_type": "combinational_fall"}
    assert sorted(group.kind for group in rise.groups) == ["cell_rise", "rise_transition"]
    assert sorted(group.kind for group in fall.groups) == ["cell_fall", "fall_transition"]
    assert rise.one("cell_rise").floats("index_2") == [result["loads"]]
    assert rise.one("cell_rise").floats("values")[3][1] == pytest.approx(result["timing"][0]["cell_rise"][3][1])
    assert fall.one("cell_fall").floats("values")[0][4] == pytest.approx(result["timing"][1]["cell_fall"][0][4])
    assert fall.one("fall_transition").floats("values")[2][2] == pytest.approx(
        result["timing"][1]["fall_transition"][2][2])

    [power] = output.find("internal_power")
    assert power.attributes == {"related_pin": "CLK"}
    assert power.one("rise_power").floats("values")[1][3] == pytest.approx(
        result["output_power"]["rise_power"][1][3])
    assert power.one("fall_power").floats("values")[4][0] == pytest.approx(
        result["output_power"]["fall_power"][4][0])


def test_pulse_clock_pin(tmp_path):
    result = read_result(PULSE_RESULT)
    clock = pulse_cell(tmp_path, result).one("pin", "CLK")

    assert clock.attributes["direction"] == "input" and clock.attributes["clock"] == "true"
    assert float(clock.attributes["capacitance"]) == pytest.approx((0.0021 + 0.0019) / 2)
    assert float(clock.attributes["rise_capacitance"]) == 0.0021
    power = clock.one("internal_power")
    assert power.one("fall_power").floats("values") == [pytest.approx(result["inputs"]["CLK"]["fall_power"])]

    [width] = clock.find("timing")
    assert width.attributes == {"related_pin": "CLK", "timing_type": "min_pulse_width"}
    assert width.one("rise_constraint").floats("index_1") == [result["constraint_slews"]]
    assert width.one("rise_constraint").floats("values") == [pytest.approx(result["min_pulse_width"]["high"])]
    assert width.one("fall_constraint").floats("values") == [pytest.approx(result["min_pulse_width"]["low"])]


def test_pulse_generator_and_latch_in_one_library(tmp_path):
    latch, pulse = read_result(RESULT), read_result(PULSE_RESULT)
    areas = {"dipsel__plat_1": AREA, "dipsel__pgen_1": PULSE_AREA}

    together = liberty(LIBRARY, [pulse, latch], areas)

    assert together == liberty(LIBRARY, [latch, pulse], areas)
    alone = liberty(LIBRARY, [latch], areas)
    assert alone.split("\n\n")[1] in together


def test_pulse_result_without_output_power_fails(tmp_path):
    result = json.loads(PULSE_RESULT.read_text())
    del result["output_power"]
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))

    with pytest.raises(LibertyError, match="lacks output_power"):
        read_result(path)


def test_result_of_an_unknown_kind_fails(tmp_path):
    result = json.loads(PULSE_RESULT.read_text())
    result["kind"] = "toggle"
    path = tmp_path / "result.json"
    path.write_text(json.dumps(result))

    with pytest.raises(LibertyError, match="kind 'toggle'"):
        read_result(path)


def drop(path):
    """A change that deletes the key at the end of path, a list of keys and indexes."""
    def change(result):
        *parents, last = path
        for key in parents:
            result = result[key]
        del result[last]
    return change


@pytest.mark.parametrize("change, message", [
    (drop(["timing", 1]), "holds 0 timing arcs of type combinational_fall"),
    (drop(["timing", 0, "rise_transition"]), "combinational_rise arc lacks rise_transition"),
    (drop(["inputs", "CLK", "fall_capacitance"]), "input CLK lacks fall_capacitance"),
    (drop(["min_pulse_width", "low"]), "min_pulse_width lacks low"),
    (drop(["output_power", "fall_power"]), "output_power lacks fall_power"),
    (drop(["pins", "output"]), "pins lacks output"),
    (drop(["timing", 0, "cell_rise", 4]), "cell_rise of the combinational_rise arc is not a table of 5 by 5"),
    (drop(["min_pulse_width", "high", 2]), "min_pulse_width high is not a list of 3 numbers"),
], ids=["fall arc", "rise transition", "capacitance", "low phase", "fall power", "output pin", "short table",
        "short widths"])
def test_pulse_result_missing_a_part_fails(change, message):
    result = read_result(PULSE_RESULT)
    change(result)

    with pytest.raises(LibertyError, match=message):
        liberty(LIBRARY, [result], {"dipsel__pgen_1": PULSE_AREA})


def test_pulse_arc_of_the_wrong_sense_fails():
    result = read_result(PULSE_RESULT)
    result["timing"][1]["sense"] = "positive_unate"

    with pytest.raises(LibertyError, match="combinational_fall arc is positive_unate from CLK, not negative_unate"):
        liberty(LIBRARY, [result], {"dipsel__pgen_1": PULSE_AREA})
