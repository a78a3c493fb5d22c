import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dipsel.views.liberty import liberty, read_result
from dipsel.views.libparse import parse
from dipsel.views.verilog import LOAD_INDEX, SLEW_INDEX, VerilogError, module

ROOT = Path(__file__).parent.parent
VERILOG = ROOT / "verilog"
TYPICAL = ROOT / "lib" / "dipsel__tt_025C_1v80.lib"
ORDINALS = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")
NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?)"
EDGES = {"posedge": ("rising", "rise"), "negedge": ("falling", "fall")}

PATH = re.compile(r"\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*%s\s*,\s*%s\s*\)\s*;$" % (NUMBER, NUMBER))
EDGE_PATH = re.compile(r"\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*[+-]?:\s*(\w+)\s*\)\s*\)\s*=\s*"
                       r"\(\s*%s\s*,\s*%s\s*\)\s*;$" % (NUMBER, NUMBER))
SETUPHOLD = re.compile(r"\$setuphold\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*"
                       r"%s\s*,\s*%s\s*\)\s*;$" % (NUMBER, NUMBER))
WIDTH = re.compile(r"\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*%s\s*\)\s*;$" % NUMBER)


@pytest.fixture(scope="module")
def library():
    return parse(TYPICAL)


# SPECIFY CHECK

def timing(pin, related, kind):
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    return found[0] if len(found) == 1 else None


def header_problems(text, library):
    comments = []
    for line in text.splitlines():
        if not line.startswith("//"):
            break
        comments.append(line)
    comment = " ".join(comments)
    problems = []
    corner = re.search(r"from the (\S+) Liberty", comment)
    typical = library.attributes.get("default_operating_conditions")
    if not corner or corner.group(1) != typical:
        problems.append("first comment lines name corner %s, not %s" % (corner and corner.group(1), typical))
    point = "the %s input slew and the %s load" % (ORDINALS[SLEW_INDEX], ORDINALS[LOAD_INDEX])
    if point not in comment:
        problems.append("first comment lines do not name %s" % point)
    return problems


def expected_lines(cell):
    """Specify lines that the cell's Liberty timing groups call for."""
    expected = set()
    for pin in cell.find("pin"):
        name = pin.names[0]
        for group in pin.find("timing"):
            related, kind = group.attributes.get("related_pin"), group.attributes.get("timing_type")
            if kind == "combinational":
                expected.add(("path", related, name))
            elif kind in ("combinational_rise", "combinational_fall"):
                expected.add(("edge", "posedge", related, name))
            elif kind in ("rising_edge", "falling_edge"):
                expected.add(("edge", "posedge" if kind == "rising_edge" else "negedge", related, name))
            elif kind.startswith("setup_") or kind.startswith("hold_"):
                edge = "posedge" if kind.endswith("_rising") else "negedge"
                for direction, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    if group.find(table):
                        expected.add(("setuphold", edge, related, direction, name))
            elif kind == "min_pulse_width":
                for direction, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    if group.find(table):
                        expected.add(("width", direction, name))
    return expected


def claims(line):
    """Key of one specify line and what it claims: (label, text, pin, related, timing_type, table, row, column)."""
    match = PATH.match(line)
    if match:
        source, sink, rise, fall = match.groups()
        label = "(%s => %s)" % (source, sink)
        return ("path", source, sink), [
            (label + " rise", rise, sink, source, "combinational", "cell_rise", SLEW_INDEX, LOAD_INDEX),
            (label + " fall", fall, sink, source, "combinational", "cell_fall", SLEW_INDEX, LOAD_INDEX)]
    match = EDGE_PATH.match(line)
    if match:
        edge, clock, sink, _, rise, fall = match.groups()
        label = "(%s %s => %s)" % (edge, clock, sink)
        kind = EDGES[edge][0] + "_edge"
        # a pulse generator's edges come from its two combinational arcs
        return ("edge", edge, clock, sink), [
            (label + " rise", rise, sink, clock, (kind, "combinational_rise"), "cell_rise", SLEW_INDEX, LOAD_INDEX),
            (label + " fall", fall, sink, clock, (kind, "combinational_fall"), "cell_fall", SLEW_INDEX, LOAD_INDEX)]
    match = SETUPHOLD.match(line)
    if match:
        edge, clock, direction, data, setup, hold = match.groups()
        label = "$setuphold(%s %s, %s %s)" % (edge, clock, direction, data)
        table = EDGES[direction][1] + "_constraint"
        return ("setuphold", edge, clock, direction, data), [
            (label + " setup", setup, data, clock, "setup_" + EDGES[edge][0], table, 0, 0),
            (label + " hold", hold, data, clock, "hold_" + EDGES[edge][0], table, 0, 0)]
    match = WIDTH.match(line)
    if match:
        edge, clock, width = match.groups()
        table = EDGES[edge][1] + "_constraint"
        return ("width", edge, clock), [
            ("$width(%s %s)" % (edge, clock), width, clock, clock, "min_pulse_width", table, 0, None)]
    return None, []


def liberty_value(cell, pin_name, related, kinds, table, row, column):
    """The entry of the first of kinds that the pin holds, and that kind."""
    pins = cell.find("pin", pin_name)
    for kind in (kinds,) if isinstance(kinds, str) else kinds:
        group = timing(pins[0], related, kind) if len(pins) == 1 else None
        if group is not None and len(group.find(table)) == 1:
            values = group.one(table).floats("values")
            return (values[row][column] if column is not None else values[0][row]), kind
    return None, " or ".join((kinds,) if isinstance(kinds, str) else kinds)


def specify_problems(path, library):
    """Every way in which the specify block of PATH differs from the typical Liberty."""
    text = Path(path).read_text()
    module = re.search(r"^\s*module\s+(\w+)", text, re.M)
    if not module:
        return ["%s holds no module" % path]
    name = module.group(1)
    cells = library.find("cell", name)
    if len(cells) != 1:
        return ["the typical Liberty holds no cell %s" % name]
    cell = cells[0]
    problems = header_problems(text, library)

    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    if not block:
        return problems + ["%s has no specify block" % name]
    found = []
    for line in block.group(1).splitlines():
        line = line.strip()
        if not line:
            continue
        key, checks = claims(line)
        if key is None:
            problems.append("cannot read specify line '%s'" % line)
            continue
        found.append(key)
        for label, written, pin_name, related, kind, table, row, column in checks:
            expected, kind = liberty_value(cell, pin_name, related, kind, table, row, column)
            if expected is None:
                problems.append("%s: pin %s has no %s table in a %s group from %s" % (label, pin_name, table,
                                                                                      kind, related))
                continue
            digits = len(written.partition(".")[2])
            if abs(float(written) - expected) > 0.5 * 10 ** -digits * (1 + 1e-9):
                problems.append("%s is %s but %s of %s from %s is %g" % (label, written, table, kind, related,
                                                                        expected))

    # COVERAGE
    for key in sorted(expected_lines(cell) - set(found)):
        problems.append("no specify line for %s" % " ".join(key))
    for key in sorted(set(key for key in found if found.count(key) > 1)):
        problems.append("more than one specify line for %s" % " ".join(key))
    return problems


# PORT CHECK

def port_problems(path, cell):
    text = Path(path).read_text()
    name = cell.names[0]
    module = re.search(r"^\s*module\s+(\w+)\s*\((.*?)\);", text, re.M | re.S)
    if not module or module.group(1) != name:
        return ["%s holds no module %s" % (path, name)]
    signals, supplies = [], []
    inside = False
    for line in module.group(2).splitlines():
        line = line.strip()
        if line.startswith("`ifdef USE_POWER_PINS"):
            inside = True
        elif line.startswith("`endif"):
            inside = False
        else:
            (supplies if inside else signals).extend(re.findall(r"\w+", line))
    directions = dict((port, direction) for direction, port in
                      re.findall(r"^\s*(input|output|inout)\s+(\w+)\s*;", text, re.M))

    problems = []
    pins = {pin.names[0]: pin.attributes.get("direction") for pin in cell.find("pin")}
    pg_pins = sorted(group.names[0] for group in cell.find("pg_pin"))
    if sorted(signals) != sorted(pins):
        problems.append("%s ports %s, Liberty pins %s" % (name, sorted(signals), sorted(pins)))
    if sorted(supplies) != pg_pins:
        problems.append("%s power ports %s, Liberty pg_pins %s" % (name, sorted(supplies), pg_pins))
    for port in sorted(set(signals) & set(pins)):
        if directions.get(port) != pins[port]:
            problems.append("%s port %s is %s in Verilog and %s in Liberty" % (name, port, directions.get(port),
                                                                             pins[port]))
    return problems


# COMMITTED VIEWS

def test_every_verilog_file_matches_the_typical_liberty(library):
    paths = sorted(VERILOG.glob("*.v"))
    assert paths, "verilog/ holds no .v file"
    problems = []
    for path in paths:
        problems += ["%s: %s" % (path.name, problem) for problem in specify_problems(path, library)]
    assert problems == []


def test_every_liberty_cell_has_its_verilog(library):
    cells = library.find("cell")
    assert cells, "the typical Liberty holds no cell"
    problems = []
    for cell in cells:
        path = VERILOG / (cell.names[0] + ".v")
        if not path.is_file():
            problems.append("%s is missing" % path.name)
            continue
        problems += port_problems(path, cell)
    assert problems == []


def test_file_names_follow_modules():
    for path in sorted(VERILOG.glob("*.v")):
        assert re.search(r"^\s*module\s+%s\b" % re.escape(path.stem), path.read_text(), re.M), path.name


# CASES THAT MUST FAIL
# Each case is the committed plat_1 model with one fault put in, so that it follows the cell's Liberty.

PLAT = VERILOG / "dipsel__plat_1.v"
DATA_PATH = re.compile(r"\(D => Q\) = \(%s, %s\);" % (NUMBER, NUMBER))
RISE_SETUP = re.compile(r"(\$setuphold\(negedge PULSE, posedge D, )%s" % NUMBER)


def variant(tmp_path, change):
    text = PLAT.read_text()
    changed = change(text)
    assert changed != text, "the fault did not change %s" % PLAT.name
    path = tmp_path / PLAT.name
    path.write_text(changed)
    return path


def test_swapped_rise_and_fall(tmp_path, library):
    rise, fall = DATA_PATH.search(PLAT.read_text()).groups()
    path = variant(tmp_path, lambda text: DATA_PATH.sub("(D => Q) = (%s, %s);" % (fall, rise), text))
    problems = specify_problems(path, library)
    assert len(problems) == 2
    assert problems[0].startswith("(D => Q) rise is %s but cell_rise" % fall)
    assert problems[1].startswith("(D => Q) fall is %s but cell_fall" % rise)


def test_doubled_setup(tmp_path, library):
    setup = RISE_SETUP.search(PLAT.read_text()).group(2)
    doubled = "%.4f" % (2 * float(setup))
    path = variant(tmp_path, lambda text: RISE_SETUP.sub(lambda match: match.group(1) + doubled, text))
    problems = specify_problems(path, library)
    assert len(problems) == 1
    assert problems[0].startswith("$setuphold(negedge PULSE, posedge D) setup is %s but rise_constraint of "
                                  "setup_falling from PULSE" % doubled)


def test_one_digit_past_rounding(tmp_path, library):
    # the written value rounds the table to four places, so one more in the last place must be refused
    rise, fall = DATA_PATH.search(PLAT.read_text()).groups()
    off = "%.4f" % (float(rise) + 0.0001)
    path = variant(tmp_path, lambda text: DATA_PATH.sub("(D => Q) = (%s, %s);" % (off, fall), text))
    problems = specify_problems(path, library)
    assert len(problems) == 1
    assert problems[0].startswith("(D => Q) rise is %s but cell_rise of combinational from D" % off)


def test_missing_width(tmp_path, library):
    path = variant(tmp_path, lambda text: re.sub(r"^\s*\$width\(posedge PULSE.*\n", "", text, flags=re.M))
    assert specify_problems(path, library) == ["no specify line for width posedge PULSE"]


def test_garbled_specify_line(tmp_path, library):
    path = variant(tmp_path, lambda text: re.sub(r"(\$setuphold\(negedge PULSE, negedge D, %s), %s\);" % (NUMBER, NUMBER),
                                                 r"\1);", text))
    problems = specify_problems(path, library)
    assert len(problems) == 2
    assert problems[0].startswith("cannot read specify line '$setuphold(negedge PULSE, negedge D, ")
    assert problems[1] == "no specify line for setuphold negedge PULSE negedge D"


def test_wrong_corner(tmp_path, library):
    path = variant(tmp_path, lambda text: text.replace("from the tt_025C_1v80 Liberty", "from the ss_100C_1v60 Liberty"))
    problems = specify_problems(path, library)
    assert problems == ["first comment lines name corner ss_100C_1v60, not tt_025C_1v80"]


def test_wrong_port(tmp_path, library):
    path = variant(tmp_path, lambda text: re.sub(r"\bPULSE\b", "GATE", text))
    problems = port_problems(path, library.one("cell", "dipsel__plat_1"))
    assert problems == ["dipsel__plat_1 ports ['D', 'GATE', 'Q'], Liberty pins ['D', 'PULSE', 'Q']"]


# PULSE GENERATOR MODEL
# The model is written from the Liberty of liberty_pgen_tt.json, whose figures are test figures.

PULSE_RESULT = ROOT / "tests" / "cases" / "liberty_pgen_tt.json"


def pulse_library(tmp_path, change=None):
    result = read_result(PULSE_RESULT)
    if change:
        change(result)
    path = tmp_path / "dipsel__tt_025C_1v80.lib"
    path.write_text(liberty("dipsel__tt_025C_1v80", [result], {"dipsel__pgen_1": 10.0}))
    return parse(path)


def pulse_model(tmp_path, library):
    path = tmp_path / "dipsel__pgen_1.v"
    path.write_text(module(library.one("cell", "dipsel__pgen_1"), "tt_025C_1v80"))
    return path


def test_pulse_model_follows_its_liberty(tmp_path):
    library = pulse_library(tmp_path)
    path = pulse_model(tmp_path, library)

    assert specify_problems(path, library) == []
    assert port_problems(path, library.one("cell", "dipsel__pgen_1")) == []


def test_pulse_model_takes_the_stated_entries(tmp_path):
    text = pulse_model(tmp_path, pulse_library(tmp_path)).read_text()

    # cell_rise and cell_fall at the first slew and second load, widths at the first constraint slew
    assert "(posedge CLK => (PULSE : CLK)) = (0.0850, 0.7070);" in text
    assert "$width(posedge CLK, 0.6100);" in text
    assert "$width(negedge CLK, 0.5200);" in text
    assert "assign #(0.6220, 0) clock_delayed = CLK;" in text
    assert re.search(r"^module dipsel__pgen_1 \(PULSE, CLK\n`ifdef USE_POWER_PINS\n    , VPWR, VGND, VPB, VNB\n`endif",
                     text, re.M)


def remove_group(cell, pin, kind):
    group = cell.one("pin", pin)
    group.groups = [child for child in group.groups if child.attributes.get("timing_type") != kind]


def test_pulse_liberty_without_the_falling_arc_fails(tmp_path):
    library = pulse_library(tmp_path)
    cell = library.one("cell", "dipsel__pgen_1")
    remove_group(cell, "PULSE", "combinational_fall")

    with pytest.raises(VerilogError, match="0 timing groups of type combinational_fall"):
        module(cell, "tt_025C_1v80")


def test_pulse_liberty_without_a_low_phase_fails(tmp_path):
    library = pulse_library(tmp_path)
    cell = library.one("cell", "dipsel__pgen_1")
    width = timing(cell.one("pin", "CLK"), "CLK", "min_pulse_width")
    width.groups = [child for child in width.groups if child.kind != "fall_constraint"]

    with pytest.raises(VerilogError, match="has no fall_constraint"):
        module(cell, "tt_025C_1v80")


@pytest.mark.parametrize("fall, written", [(0.5999, False), (0.6001, True)])
def test_pulse_just_either_side_of_its_rise_delay(tmp_path, fall, written):
    # a 0.3 ns rise delay needs a pulse of 0.3 ns or more, so cell_fall must reach 0.6 ns
    def change(result):
        result["timing"][0]["cell_rise"][0][1] = 0.3
        result["timing"][1]["cell_fall"][0][1] = fall

    cell = pulse_library(tmp_path, change).one("cell", "dipsel__pgen_1")
    if written:
        assert "(posedge CLK => (PULSE : CLK)) = (0.3000, %.4f);" % fall in module(cell, "tt_025C_1v80")
    else:
        with pytest.raises(VerilogError, match="narrower than its 0.3000 ns rise delay"):
            module(cell, "tt_025C_1v80")


def compile_command(path, tmp_path):
    if shutil.which("iverilog"):
        return ["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(tmp_path / "model.vvp"), str(path)]
    if shutil.which("yosys"):
        return ["yosys", "-q", "-p", "read_verilog -DUSE_POWER_PINS %s" % path]
    return None


def test_pulse_model_compiles(tmp_path):
    path = pulse_model(tmp_path, pulse_library(tmp_path))
    command = compile_command(path, tmp_path)
    if command is None:
        pytest.fail("neither iverilog nor yosys is installed, so the model cannot be compiled")

    done = subprocess.run(command, capture_output=True, text=True)

    assert done.returncode == 0, done.stdout + done.stderr


TESTBENCH = """`timescale 1ns / 1ps
module bench;
    reg CLK = 0;
    wire PULSE;
    dipsel__pgen_1 dut (PULSE, CLK);
    initial begin
        $monitor("%0t %b", $realtime, PULSE);
        #5 CLK = 1;
        #5 CLK = 0;
        #5 $finish;
    end
endmodule
"""


def test_pulse_model_edges_come_from_specify(tmp_path):
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is not installed, so the model cannot be simulated")
    path = pulse_model(tmp_path, pulse_library(tmp_path))
    (tmp_path / "bench.v").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                    str(path)], check=True, capture_output=True)

    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True)

    # times in ps: CLK rises at 5 ns, and the path delays are 0.085 and 0.707 ns
    changes = [line.split() for line in done.stdout.splitlines() if re.match(r"^\d+ [01x]$", line)]
    assert [change for change in changes if int(change[0]) >= 5000] == [["5085", "1"], ["5707", "0"]]
