import argparse
import sys
from pathlib import Path

from dipsel.views.libparse import LibertyParseError, parse

GENERATOR = "dipsel/views/verilog.py"
SLEW_INDEX = 0   # specify values are the Liberty entries at the first slew of each table
LOAD_INDEX = 1   # and at its second load


class VerilogError(RuntimeError):
    pass


def entry(group, table, row, column=None):
    values = group.one(table).floats("values")
    try:
        return values[row][column] if column is not None else values[0][row]
    except IndexError:
        raise VerilogError("%s of %s %s has no entry %s, %s" % (table, group.kind, group.names, row, column)) from None


def timing(pin, related, kind):
    found = [group for group in pin.find("timing")
             if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise VerilogError("pin %s holds %d timing groups of type %s from %s" % (pin.names[0], len(found), kind, related))
    return found[0]


def ns(value):
    return "%.4f" % value


def ports(name, output, inputs):
    lines = ["module %s (%s" % (name, ", ".join([output] + inputs)),
             "`ifdef USE_POWER_PINS",
             "    , VPWR, VGND, VPB, VNB",
             "`endif",
             ");",
             "    output %s;" % output]
    lines += ["    input %s;" % pin for pin in inputs]
    lines += ["`ifdef USE_POWER_PINS"] + ["    input %s;" % pin for pin in ("VPWR", "VGND", "VPB", "VNB")] + ["`endif"]
    return lines


def header(name, corner):
    return [
        "// %s, written by %s from the %s Liberty; do not edit." % (name, GENERATOR, corner),
        "// Delays are its entries at the first input slew and the second load, constraints at the first slews.",
        "`timescale 1ns / 1ps",
        "`celldefine",
    ]


def pulse_module(cell, corner):
    """A pulse generator: PULSE is high from each rising CLK edge for the pulse width, and low
    otherwise."""
    name = cell.names[0]
    inputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise VerilogError("cell %s has %d inputs and %d outputs, not one of each" % (name, len(inputs), len(outputs)))
    clock_pin, output = inputs[0], outputs[0]
    clock, out = clock_pin.names[0], output.names[0]
    if clock_pin.attributes.get("clock") != "true":
        raise VerilogError("input %s of cell %s is no clock" % (clock, name))

    rise = entry(timing(output, clock, "combinational_rise"), "cell_rise", SLEW_INDEX, LOAD_INDEX)
    fall = entry(timing(output, clock, "combinational_fall"), "cell_fall", SLEW_INDEX, LOAD_INDEX)
    width = timing(clock_pin, clock, "min_pulse_width")
    if width.find("fall_constraint") == []:
        raise VerilogError("the min_pulse_width group of %s in cell %s has no fall_constraint" % (clock, name))
    # A simulator takes the larger of a path delay and the model's own delay, so the pulse ends at
    # cell_fall. A pulse narrower than the rise delay, though, would be swallowed by the path.
    if not fall - rise >= rise:
        raise VerilogError("cell %s: a pulse from %s to %s ns is narrower than its %s ns rise delay"
                           % (name, ns(rise), ns(fall), ns(rise)))

    lines = header(name, corner) + ports(name, out, [clock])
    lines += [
        "",
        "    // The width is cell_fall less cell_rise, and the specify delays place both edges. clock_delayed",
        "    // falls with CLK at once, because a fall delay on the assignment would swallow every low phase",
        "    // shorter than it, legal ones too, and the next rising edge would then give no pulse.",
        "    wire clock_delayed;",
        "    assign #(%s, 0) clock_delayed = %s;" % (ns(fall - rise), clock),
        "    wire pulse = %s & ~clock_delayed;" % clock,
        "    buf (%s, pulse);" % out,
        "",
        "    specify",
        "        (posedge %s => (%s : %s)) = (%s, %s);" % (clock, out, clock, ns(rise), ns(fall)),
        "        $width(posedge %s, %s);" % (clock, ns(entry(width, "rise_constraint", 0))),
        "        $width(negedge %s, %s);" % (clock, ns(entry(width, "fall_constraint", 0))),
        "    endspecify",
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def module(cell, corner):
    name = cell.names[0]
    latch = cell.find("latch")
    flop = cell.find("ff")
    if not latch and not flop:
        return pulse_module(cell, corner)
    if len(latch) + len(flop) != 1:
        raise VerilogError("cell %s has neither one latch nor one ff group" % name)
    storage = (latch or flop)[0]
    if latch:
        data, clock = storage.attributes["data_in"], storage.attributes["enable"]
    else:
        data, clock = storage.attributes["next_state"], storage.attributes["clocked_on"]
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise VerilogError("cell %s has %d outputs" % (name, len(outputs)))
    output = outputs[0]
    out = output.names[0]
    data_pin = cell.one("pin", data)
    clock_pin = cell.one("pin", clock)

    clock_arc = timing(output, clock, "rising_edge")
    rise = entry(clock_arc, "cell_rise", SLEW_INDEX, LOAD_INDEX)
    fall = entry(clock_arc, "cell_fall", SLEW_INDEX, LOAD_INDEX)
    edge = "negedge" if latch else "posedge"
    setup = timing(data_pin, clock, "setup_falling" if latch else "setup_rising")
    hold = timing(data_pin, clock, "hold_falling" if latch else "hold_rising")
    width = timing(clock_pin, clock, "min_pulse_width")

    lines = header(name, corner) + ports(name, out, [data, clock]) + ["", "    reg state;"]
    if latch:
        lines += ["    always @(%s or %s)" % (data, clock), "        if (%s)" % clock, "            state = %s;" % data]
    else:
        lines += ["    always @(posedge %s)" % clock, "        state <= %s;" % data]
    lines += ["    buf (%s, state);" % out, "", "    specify"]
    if latch:
        data_arc = timing(output, data, "combinational")
        lines.append("        (%s => %s) = (%s, %s);" % (data, out, ns(entry(data_arc, "cell_rise", SLEW_INDEX, LOAD_INDEX)),
                                                       ns(entry(data_arc, "cell_fall", SLEW_INDEX, LOAD_INDEX))))
    lines.append("        (posedge %s => (%s +: %s)) = (%s, %s);" % (clock, out, data, ns(rise), ns(fall)))
    for direction, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        lines.append("        $setuphold(%s %s, %s %s, %s, %s);" % (
            edge, clock, direction, data, ns(entry(setup, table, 0, 0)), ns(entry(hold, table, 0, 0))))
    lines.append("        $width(posedge %s, %s);" % (clock, ns(entry(width, "rise_constraint", 0))))
    if width.find("fall_constraint"):
        lines.append("        $width(negedge %s, %s);" % (clock, ns(entry(width, "fall_constraint", 0))))
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.views.verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty", required=True, help="the typical corner's Liberty file")
    parser.add_argument("--out", required=True, help="folder for CELL.v")
    args = parser.parse_args(argv)
    try:
        library = parse(args.liberty)
        corner = library.attributes.get("default_operating_conditions", library.names[0])
        texts = {name: module(library.one("cell", name), corner) for name in args.cells}
    except (LibertyParseError, VerilogError, KeyError) as error:
        print("verilog: %s" % error, file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / (name + ".v")).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
