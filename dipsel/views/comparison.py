import argparse
import re
import sys
from pathlib import Path

from dipsel.views.libparse import LibertyParseError, cell_text, parse_text

GENERATOR = "dipsel/views/comparison.py"
SLEW_INDEX = 0         # first input slew of each delay and power table
LOAD_INDEX = 1         # second load
CONSTRAINT_INDEX = 0   # first related and first constrained slew
ORDINALS = ("first", "second", "third", "fourth", "fifth", "sixth", "seventh")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURES = (  # key, row label, unit, scale from SI, format
    ("area", "Area", "um2", 1.0, "%.2f"),
    ("data_delay", "D to Q delay, transparent", "ps", 1e12, "%.1f"),
    ("enable_delay", "Enable to Q delay", "ps", 1e12, "%.1f"),
    ("setup", "Setup", "ps", 1e12, "%.1f"),
    ("hold", "Hold", "ps", 1e12, "%.1f"),
    ("enable_capacitance", "Enable capacitance", "fF", 1e15, "%.2f"),
    ("energy", "Energy per write", "fJ", 1e15, "%.2f"),
    ("leakage", "Leakage", "pW", 1e12, "%.2f"),
)


class ComparisonError(RuntimeError):
    pass


# READING

def read_cell(path, name):
    """Library header and one cell group, parsed apart so that a large kit file is never parsed whole."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError("Liberty file %s does not exist" % path)
    text = path.read_text()
    try:
        source = cell_text(path, name)
    except LibertyParseError as error:
        raise ComparisonError(str(error)) from None
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    try:
        header = parse_text(text[:first_cell.start()] + "\n}")
        cell = parse_text(source)
    except LibertyParseError as error:
        raise ComparisonError("%s: %s" % (path, error)) from None
    return header, cell


def unit(header, key, symbol, path):
    if key in header.attributes:
        text = header.attributes[key]
    elif key in header.complex:
        text = "".join(header.complex[key])
    else:
        raise ComparisonError("%s states no %s" % (path, key))
    match = re.fullmatch(r"\s*([0-9.]+(?:e[-+]?[0-9]+)?)\s*([fpnum]?)%s\s*" % symbol, text, re.I)
    if not match:
        raise ComparisonError("%s of %s is '%s'" % (key, path, text))
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def single(group, kind, where, **attributes):
    found = [child for child in group.find(kind)
             if all(child.attributes.get(key) == value for key, value in attributes.items())]
    if len(found) != 1:
        described = " ".join("%s %s" % (key, value) for key, value in attributes.items())
        raise ComparisonError("%s holds %d %s groups%s" % (where, len(found), kind,
                                                           " with " + described if described else ""))
    return found[0]


def pin(cell, name, where):
    found = cell.find("pin", name)
    if len(found) != 1:
        raise ComparisonError("%s holds %d pins %s" % (where, len(found), name))
    return found[0]


def attribute(group, key, where):
    if key not in group.attributes:
        raise ComparisonError("%s has no %s" % (where, key))
    return group.attributes[key]


def numbers(group, key, where):
    try:
        return group.floats(key)
    except LibertyParseError as error:
        raise ComparisonError("%s: %s" % (where, error)) from None


def entry(group, name, where, row, column=None):
    """Value of table NAME at (row, column) with the index values there."""
    table = single(group, name, where)
    place = "%s %s" % (where, name)
    values = numbers(table, "values", place)
    try:
        if column is None:
            return values[0][row], numbers(table, "index_1", place)[0][row], None
        return (values[row][column], numbers(table, "index_1", place)[0][row],
                numbers(table, "index_2", place)[0][column])
    except IndexError:
        raise ComparisonError("%s has no entry %s, %s" % (place, row, column)) from None


# FIGURES

def units(header, path):
    """Seconds, farads, watts and joules of one Liberty unit of time, load, leakage and internal power."""
    farads = unit(header, "capacitive_load_unit", "f", path)
    volts = unit(header, "voltage_unit", "V", path)
    # internal power is energy in the load unit times the voltage unit squared
    return (unit(header, "time_unit", "s", path), farads, unit(header, "leakage_power_unit", "W", path),
            farads * volts ** 2)


def figures(path, name):
    header, cell = read_cell(path, name)
    where = "cell %s in %s" % (name, path)
    seconds, farads, watts, joules = units(header, path)

    latch = single(cell, "latch", where)
    data = attribute(latch, "data_in", where + " latch")
    enable = attribute(latch, "enable", where + " latch")
    outputs = [candidate for candidate in cell.find("pin") if candidate.attributes.get("direction") == "output"
               and candidate.attributes.get("function") == latch.names[0]]
    if len(outputs) != 1:
        raise ComparisonError("%s has %d output pins with function %s" % (where, len(outputs), latch.names[0]))
    output = outputs[0]
    output_where = "%s pin %s" % (where, output.names[0])
    data_pin, enable_pin = (pin(cell, pin_name, where) for pin_name in (data, enable))
    data_where = "%s pin %s" % (where, data)
    enable_where = "%s pin %s" % (where, enable)

    # DELAYS
    result = {"area": float(attribute(cell, "area", where))}
    point = None
    for key, related, kind in (("data_delay", data, "combinational"), ("enable_delay", enable, "rising_edge")):
        arc = single(output, "timing", output_where, related_pin=related, timing_type=kind)
        arc_where = "%s timing %s from %s" % (output_where, kind, related)
        rise, slew, load = entry(arc, "cell_rise", arc_where, SLEW_INDEX, LOAD_INDEX)
        fall, _, _ = entry(arc, "cell_fall", arc_where, SLEW_INDEX, LOAD_INDEX)
        result[key] = max(rise, fall) * seconds
        point = point or (slew * seconds, load * farads)

    # CONSTRAINTS
    constraint_point = None
    for key in ("setup", "hold"):
        kind = key + "_falling"
        group = single(data_pin, "timing", data_where, related_pin=enable, timing_type=kind)
        group_where = "%s timing %s" % (data_where, kind)
        rise, related_slew, constrained_slew = entry(group, "rise_constraint", group_where,
                                                     CONSTRAINT_INDEX, CONSTRAINT_INDEX)
        fall, _, _ = entry(group, "fall_constraint", group_where, CONSTRAINT_INDEX, CONSTRAINT_INDEX)
        result[key] = max(rise, fall) * seconds
        constraint_point = constraint_point or (related_slew * seconds, constrained_slew * seconds)

    # ENABLE PIN
    result["enable_capacitance"] = float(attribute(enable_pin, "capacitance", enable_where)) * farads
    power = single(output, "internal_power", output_where, related_pin=enable)
    power_where = "%s internal_power from %s" % (output_where, enable)
    output_rise = entry(power, "rise_power", power_where, SLEW_INDEX, LOAD_INDEX)[0]
    output_fall = entry(power, "fall_power", power_where, SLEW_INDEX, LOAD_INDEX)[0]
    input_power = single(enable_pin, "internal_power", enable_where)
    input_where = enable_where + " internal_power"
    enable_rise = entry(input_power, "rise_power", input_where, SLEW_INDEX)[0]
    enable_fall = entry(input_power, "fall_power", input_where, SLEW_INDEX)[0]
    result["energy"] = ((output_rise + output_fall) / 2 + enable_rise + enable_fall) * joules
    result["leakage"] = float(attribute(cell, "cell_leakage_power", where)) * watts

    corner = attribute(header, "default_operating_conditions", "library of %s" % path)
    return {"corner": corner, "path": str(path), "cell": name, "data": data, "enable": enable,
            "output": output.names[0], "figures": result, "point": point, "constraint_point": constraint_point}


PULSE_FIGURES = (  # key, row label, unit, scale from SI, format
    ("area", "Area", "um2", 1.0, "%.2f"),
    ("clock_capacitance", "CLK capacitance", "fF", 1e15, "%.2f"),
    ("leading", "CLK to PULSE rise delay", "ps", 1e12, "%.1f"),
    ("width", "Pulse width", "ps", 1e12, "%.1f"),
    ("high", "Minimum CLK high phase", "ps", 1e12, "%.1f"),
    ("low", "Minimum CLK low phase", "ps", 1e12, "%.1f"),
    ("energy", "Energy per clock", "fJ", 1e15, "%.2f"),
    ("leakage", "Leakage", "pW", 1e12, "%.2f"),
)


def pulse_figures(path, name):
    """Figures of a pulse generator, with PULSE tables read at the first slew and the last load."""
    header, cell = read_cell(path, name)
    where = "cell %s in %s" % (name, path)
    seconds, farads, watts, joules = units(header, path)

    outputs = [candidate for candidate in cell.find("pin") if candidate.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise ComparisonError("%s has %d output pins" % (where, len(outputs)))
    output = outputs[0]
    output_where = "%s pin %s" % (where, output.names[0])
    leading = single(output, "timing", output_where, timing_type="combinational_rise")
    trailing = single(output, "timing", output_where, timing_type="combinational_fall")
    clock = attribute(leading, "related_pin", output_where + " timing combinational_rise")
    if attribute(trailing, "related_pin", output_where + " timing combinational_fall") != clock:
        raise ComparisonError("%s has its two arcs from different pins" % output_where)
    clock_pin = pin(cell, clock, where)
    clock_where = "%s pin %s" % (where, clock)

    last = len(numbers(single(leading, "cell_rise", output_where), "index_2", output_where)[0]) - 1
    rise, slew, load = entry(leading, "cell_rise", output_where + " combinational_rise", SLEW_INDEX, last)
    fall, _, _ = entry(trailing, "cell_fall", output_where + " combinational_fall", SLEW_INDEX, last)
    result = {"area": float(attribute(cell, "area", where)),
              "clock_capacitance": float(attribute(clock_pin, "capacitance", clock_where)) * farads,
              "leading": rise * seconds, "width": (fall - rise) * seconds}

    widths = single(clock_pin, "timing", clock_where, timing_type="min_pulse_width")
    result["high"] = entry(widths, "rise_constraint", clock_where + " min_pulse_width", CONSTRAINT_INDEX)[0] * seconds
    result["low"] = entry(widths, "fall_constraint", clock_where + " min_pulse_width", CONSTRAINT_INDEX)[0] * seconds

    power = single(output, "internal_power", output_where, related_pin=clock)
    power_where = "%s internal_power from %s" % (output_where, clock)
    input_power = single(clock_pin, "internal_power", clock_where)
    input_where = clock_where + " internal_power"
    result["energy"] = (entry(power, "rise_power", power_where, SLEW_INDEX, last)[0]
                        + entry(power, "fall_power", power_where, SLEW_INDEX, last)[0]
                        + entry(input_power, "rise_power", input_where, SLEW_INDEX)[0]
                        + entry(input_power, "fall_power", input_where, SLEW_INDEX)[0]) * joules
    result["leakage"] = float(attribute(cell, "cell_leakage_power", where)) * watts
    corner = attribute(header, "default_operating_conditions", "library of %s" % path)
    return {"corner": corner, "path": str(path), "cell": name, "clock": clock, "output": output.names[0],
            "figures": result, "point": (slew * seconds, load * farads)}


def pulse_section(results):
    first = results[0]
    lines = ["# %s" % first["cell"], "",
             "%s makes one pulse on %s from each rising edge of %s. Its figures are read from the same Liberty "
             "files as above, with the %s tables at the first input slew and the last load, which is the "
             "max_capacitance of %s." % (first["cell"], first["output"], first["clock"], first["output"],
                                         first["output"]), "",
             "- CLK to PULSE rise delay is cell_rise of the combinational_rise arc.",
             "- Pulse width is cell_fall of the combinational_fall arc less that cell_rise, the time between the "
             "50% crossings of the pulse into the lumped load.",
             "- The minimum CLK phases are the rise_constraint and fall_constraint of the min_pulse_width group "
             "of CLK at the first slew.",
             "- Energy per clock is the rise_power and fall_power of PULSE plus those of CLK, for one rising and "
             "one falling CLK edge. It excludes the energy that switches the load.",
             "- Leakage is cell_leakage_power.", "",
             "| Figure | %s |" % " | ".join(result["corner"] for result in results),
             "|---|%s" % ("---|" * len(results))]
    for key, label, figure_unit, scale, form in PULSE_FIGURES:
        lines.append("| %s (%s) | %s |" % (label, figure_unit, " | ".join(form % (result["figures"][key] * scale)
                                                                        for result in results)))
    lines += ["", "The PULSE point is %s. Read from %s." % (
        ", ".join("%s input slew and %s load at %s" % (picoseconds(result["point"][0]),
                                                       femtofarads(result["point"][1]), result["corner"])
                  for result in results),
        ", ".join(result["path"] for result in results)), ""]
    return lines


def corners(pairs, cells):
    rows = []
    seen = set()
    for ours_path, kit_path in pairs:
        ours, kit = figures(ours_path, cells[0]), figures(kit_path, cells[1])
        if ours["corner"] != kit["corner"]:
            raise ComparisonError("%s is at corner %s but %s is at %s" % (ours_path, ours["corner"], kit_path,
                                                                        kit["corner"]))
        if ours["corner"] in seen:
            raise ComparisonError("corner %s is given twice" % ours["corner"])
        seen.add(ours["corner"])
        rows.append((ours, kit))
    return rows


# DOCUMENT

def picoseconds(value):
    return "%.0f ps" % (value * 1e12)


def femtofarads(value):
    return "%.2f fF" % (value * 1e15)


def ratio(ours, kit):
    # a ratio of two negative holds, or of a negative and a positive one, says nothing
    if ours <= 0 or kit <= 0:
        return "n/a"
    return "%.2f" % (ours / kit)


def corner_section(ours, kit):
    lines = ["## %s" % ours["corner"], "",
             "Read from %s (%s) and %s (%s)." % (ours["path"], ours["cell"], kit["path"], kit["cell"]), "",
             "| Figure | %s | %s | Ratio |" % (ours["cell"], kit["cell"]), "|---|---|---|---|"]
    for key, label, figure_unit, scale, form in FIGURES:
        first, second = ours["figures"][key], kit["figures"][key]
        lines.append("| %s (%s) | %s | %s | %s |" % (label, figure_unit, form % (first * scale),
                                                    form % (second * scale), ratio(first, second)))
    lines += ["", "The delay point is %s input slew and %s load on %s, and %s and %s on %s. "
              "Constraints are read at %s related and %s constrained slew on %s, and %s and %s on %s." % (
                  picoseconds(ours["point"][0]), femtofarads(ours["point"][1]), ours["cell"],
                  picoseconds(kit["point"][0]), femtofarads(kit["point"][1]), kit["cell"],
                  picoseconds(ours["constraint_point"][0]), picoseconds(ours["constraint_point"][1]), ours["cell"],
                  picoseconds(kit["constraint_point"][0]), picoseconds(kit["constraint_point"][1]), kit["cell"]),
              ""]
    return lines


def pins(role, key, ours, kit):
    if ours[key] == kit[key]:
        return "The %s is %s on both." % (role, ours[key])
    return "The %s is %s on %s and %s on %s." % (role, ours[key], ours["cell"], kit[key], kit["cell"])


def document(rows, run, pulse=None):
    ours, kit = rows[0]
    slew, load, constraint = ORDINALS[SLEW_INDEX], ORDINALS[LOAD_INDEX], ORDINALS[CONSTRAINT_INDEX]
    lines = [
        "<!-- Generated by %s from the Liberty files named below. Do not edit. -->" % GENERATOR,
        "# %s beside %s" % (ours["cell"], kit["cell"]),
        "",
        "The Liberty files were written by %s." % run,
        "",
        "We set %s beside %s at each corner, with one table per corner. Both are latches that are transparent "
        "while their enable is high and close on its falling edge. %s %s Each cell's pins are found from its "
        "latch group (data_in and enable)." % (ours["cell"], kit["cell"], pins("data pin", "data", ours, kit),
                                               pins("enable", "enable", ours, kit)),
        "",
        "## Figures",
        "",
        "Table figures are read from each cell's own tables by position, at the %s input slew and the %s load for "
        "delays and output energy and at the %s related and %s constrained slew for constraints. The index values "
        "at that point are given under each table. The ratio is the %s figure divided by the %s figure, given "
        "where both are positive."
        % (slew, load, constraint, constraint, ours["cell"], kit["cell"]),
        "",
        "- Area is the Liberty area attribute.",
        "- D to Q delay is the larger of cell_rise and cell_fall of the combinational arc from the data pin, "
        "taken while the latch is transparent.",
        "- Enable to Q delay is the larger of cell_rise and cell_fall of the rising_edge arc from the enable.",
        "- Setup and hold are the larger of rise_constraint and fall_constraint in the setup_falling and "
        "hold_falling groups of the data pin.",
        "- Enable capacitance is the capacitance attribute of the enable pin.",
        "- Energy per write is the output internal_power of the enable arc plus the rise_power and fall_power "
        "of the enable pin at the %s slew, averaged over a rising and a falling output. It excludes the energy "
        "that switches the load." % slew,
        "- Leakage is cell_leakage_power.",
        "",
    ]
    for ours, kit in rows:
        lines += corner_section(ours, kit)
    if pulse:
        lines += pulse_section([pulse_figures(ours["path"], pulse) for ours, kit in rows])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.views.comparison",
                                     description="Write a Markdown comparison of our latch with a kit latch.")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("OURS", "KIT"),
                        help="Liberty files of one corner, ours first; repeat for each corner")
    parser.add_argument("--cells", nargs=2, required=True, metavar=("OURS", "KIT"))
    parser.add_argument("--pulse", help="a pulse generator in our Liberty files, tabulated after the latches")
    parser.add_argument("--run", required=True, help="command and commit that made the Liberty files")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = document(corners(arguments.pair, arguments.cells), arguments.run, arguments.pulse)
    except (ComparisonError, OSError) as error:
        print("comparison: error: %s" % error, file=sys.stderr)
        return 1
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
