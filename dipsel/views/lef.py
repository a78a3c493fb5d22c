import argparse
import sys
from pathlib import Path

import klayout.db as db

from dipsel.layout.frame import HEIGHT, SITE_WIDTH
from dipsel.tech import LAYERS, gds

GRID = 0.005
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
RAILS = {"VPWR": "POWER", "VGND": "GROUND"}
SUPPLY_LABELS = {"met1.label": ("VPWR", "VGND"), "nwell.label": ("VPB",), "pwell.label": ("VNB",)}
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
CONDUCTORS = ("li1", "met1")


class LefError(RuntimeError):
    pass


# READING

def read_cell(gds_path, cell_name):
    return gds.read_cell(gds_path, cell_name, LefError)


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_names():
    names = {}
    for name, number in LAYERS.table.items():
        names.setdefault(number, name)
    return names


def labels(layout, cell):
    names = layer_names()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = names.get((info.layer, info.datatype), "%d/%d" % (info.layer, info.datatype))
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            found.append((layer, text))
    return found


def check_grid(region, layer, dbu):
    step = round(GRID / dbu)
    if abs(step * dbu - GRID) > 1e-9:
        raise LefError("database unit %g um does not divide the %g um grid" % (dbu, GRID))
    for polygon in region.each():
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend(polygon.each_point_hole(hole))
        for point in points:
            if point.x % step or point.y % step:
                raise LefError("%s shape has a vertex at (%.4f, %.4f), off the %g um grid"
                               % (layer, point.x * dbu, point.y * dbu, GRID))


# CONNECTIVITY

def trace(seed, li1, mcon, met1):
    """Every li1 and met1 polygon joined through mcon to the li1 polygons under `seed` texts."""
    net_li1 = li1.interacting(seed)
    net_met1 = db.Region()
    area = -1
    while net_li1.area() + net_met1.area() != area:
        area = net_li1.area() + net_met1.area()
        vias = mcon.overlapping(net_li1) + mcon.overlapping(net_met1)
        net_li1 = li1.interacting(seed) | li1.overlapping(vias)
        net_met1 = met1.overlapping(vias)
    return {"li1": net_li1, "met1": net_met1}


def texts_of(entries):
    result = db.Texts()
    for text in entries:
        result.insert(text)
    return result


# GEOMETRY

def cell_box(areaid, dbu):
    boxes = list(areaid.merged().each())
    if len(boxes) != 1 or not boxes[0].is_box():
        raise LefError("areaid.standardc must be one rectangle, found %d polygon(s)" % len(boxes))
    box = boxes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError("areaid.standardc starts at (%.3f, %.3f), not at the origin"
                       % (box.left * dbu, box.bottom * dbu))
    site = round(SITE_WIDTH / dbu)
    if box.width() % site:
        raise LefError("cell width %.3f um is not a whole number of %.2f um sites" % (box.width() * dbu, SITE_WIDTH))
    if box.height() != round(HEIGHT / dbu):
        raise LefError("cell height %.3f um is not %.2f um" % (box.height() * dbu, HEIGHT))
    return box


def rectangles(region, layer, dbu):
    pieces = region.merged().decompose_convex_to_region(db.Polygon.PO_horizontal)
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            corner = polygon.bbox().p1
            raise LefError("%s shape near (%.3f, %.3f) is not rectilinear" % (layer, corner.x * dbu, corner.y * dbu))
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (-box.top, box.left, -box.bottom, box.right))


def rect_line(box, dbu):
    corners = (box.left, box.bottom, box.right, box.top)
    return "        RECT " + " ".join("%.3f" % (value * dbu) for value in corners) + " ;"


# LEF TEXT

def port_lines(layers, dbu):
    lines = ["    PORT"]
    for layer, region in layers:
        boxes = rectangles(region, layer, dbu)
        if boxes:
            lines.append("      LAYER %s ;" % layer)
            lines.extend(rect_line(box, dbu) for box in boxes)
    lines.append("    END")
    return lines


def pin_lines(name, direction, use, layers, dbu, abutment=False):
    lines = ["  PIN %s" % name, "    DIRECTION %s ;" % direction, "    USE %s ;" % use]
    if abutment:
        lines.append("    SHAPE ABUTMENT ;")
    lines.extend(port_lines(layers, dbu))
    lines.append("  END %s" % name)
    return lines


def check_directions(directions):
    for name, direction in directions.items():
        if name in SUPPLY_PINS:
            raise LefError("%s is a supply pin and takes no direction" % name)
        if direction not in DIRECTIONS:
            raise LefError("pin %s has direction %s, expected one of %s" % (name, direction, ", ".join(DIRECTIONS)))


def lef_text(gds_path, cell_name, directions, inner=()):
    """The LEF abstract of a cell. Names in inner are li1 labels of nets that are not pins."""
    check_directions(directions)
    shared = sorted(set(inner) & set(directions))
    if shared:
        raise LefError("%s is given both as a pin and as an inner label" % ", ".join(shared))
    layout, cell = read_cell(gds_path, cell_name)
    dbu = layout.dbu

    # LAYERS
    regions = {name: shapes(layout, cell, name + ".drawing") for name in ("li1", "mcon", "met1", "nwell")}
    regions["areaid"] = shapes(layout, cell, "areaid.standardc")
    for name, region in regions.items():
        check_grid(region, name, dbu)
    li1 = regions["li1"].merged()
    mcon = regions["mcon"].merged()
    met1 = regions["met1"].merged()
    box = cell_box(regions["areaid"], dbu)

    # LABELS
    signal_texts = {}
    rail_texts = {}
    for layer, text in labels(layout, cell):
        name = text.string
        if layer == "li1.label" and name in inner:
            continue
        if layer == "li1.label":
            signal_texts.setdefault(name, []).append(text)
        elif layer == "met1.label" and name in RAILS:
            rail_texts.setdefault(name, []).append(text)
        elif layer in SUPPLY_LABELS and name in SUPPLY_LABELS[layer]:
            continue
        elif name in directions or layer.endswith((".label", ".pin")):
            raise LefError("label %s is on %s; signal pins are labelled on li1.label" % (name, layer))

    unnamed = sorted(set(signal_texts) - set(directions))
    if unnamed:
        raise LefError("li1.label text %s names no pin given by the caller" % ", ".join(unnamed))
    unlabelled = [name for name in directions if name not in signal_texts]
    if unlabelled:
        raise LefError("pin %s has no li1.label text" % ", ".join(unlabelled))
    for name, entries in signal_texts.items():
        for text in entries:
            if li1.interacting(texts_of([text])).is_empty():
                raise LefError("label %s at (%.3f, %.3f) is not on a li1 shape"
                               % (name, text.x * dbu, text.y * dbu))

    # SUPPLY RAILS
    rails = {}
    for name in RAILS:
        if name not in rail_texts:
            raise LefError("cell %s has no %s text on met1.label" % (cell_name, name))
        rails[name] = met1.interacting(texts_of(rail_texts[name]))
        if rails[name].is_empty():
            raise LefError("%s text on met1.label is not on a met1 shape" % name)
    if not (rails["VPWR"] & rails["VGND"]).is_empty():
        raise LefError("VPWR and VGND labels sit on the same met1 shape")

    # SIGNAL NETS
    nets = {name: trace(texts_of(signal_texts[name]), li1, mcon, met1) for name in directions}
    for name, net in nets.items():
        for rail, rail_region in rails.items():
            if not net["met1"].interacting(rail_region).is_empty():
                raise LefError("pin %s is connected to %s" % (name, rail))
    names = list(nets)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            if not (nets[first]["li1"] & nets[second]["li1"]).is_empty():
                raise LefError("pins %s and %s are connected" % (first, second))

    # WELLS
    wells = list(regions["nwell"].merged().each())
    if len(wells) != 1 or not wells[0].is_box():
        raise LefError("nwell must be one rectangle, found %d polygon(s)" % len(wells))
    nwell = wells[0].bbox()
    if not 0 < nwell.bottom < box.top:
        raise LefError("nwell bottom %.3f um lies outside the cell" % (nwell.bottom * dbu))
    # Our cells draw no pwell shape, so VNB is the whole cell below the n-well.
    pwell = db.Region(db.Box(0, 0, box.right, nwell.bottom))

    # PINS
    pins = {}
    for name, net in nets.items():
        pins[name] = pin_lines(name, directions[name], "SIGNAL", [(layer, net[layer]) for layer in CONDUCTORS], dbu)
    for name, use in RAILS.items():
        pins[name] = pin_lines(name, "INOUT", use, [("met1", rails[name])], dbu, abutment=True)
    pins["VPB"] = pin_lines("VPB", "INOUT", "POWER", [("nwell", db.Region(nwell))], dbu)
    pins["VNB"] = pin_lines("VNB", "INOUT", "GROUND", [("pwell", pwell)], dbu)

    # OBSTRUCTIONS
    obstruction = {"li1": li1.dup(), "met1": met1 - rails["VPWR"] - rails["VGND"]}
    for net in nets.values():
        for layer in CONDUCTORS:
            obstruction[layer] -= net[layer]

    # MACRO
    lines = [
        "# Generated by dipsel/views/lef.py from %s" % gds_path,
        "VERSION 5.7 ;",
        "  NOWIREEXTENSIONATPIN ON ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        "MACRO %s" % cell_name,
        "  CLASS CORE ;",
        "  FOREIGN %s ;" % cell_name,
        "  ORIGIN 0.000 0.000 ;",
        "  SIZE %.3f BY %.3f ;" % (box.width() * dbu, box.height() * dbu),
        "  SYMMETRY X Y ;",
        "  SITE unithd ;",
    ]
    for name in sorted(pins):
        lines.extend(pins[name])
    blocked = [(layer, obstruction[layer]) for layer in CONDUCTORS if not obstruction[layer].is_empty()]
    if blocked:
        lines.append("  OBS")
        for layer, region in blocked:
            lines.append("      LAYER %s ;" % layer)
            lines.extend(rect_line(rect, dbu) for rect in rectangles(region, layer, dbu))
        lines.append("  END")
    lines.extend(["END %s" % cell_name, "", "END LIBRARY", ""])
    return "\n".join(lines)


def write_lef(gds_path, cell_name, lef_path, directions, inner=()):
    text = lef_text(gds_path, cell_name, directions, inner)
    path = Path(lef_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# COMMAND LINE

def parse_pins(spec):
    directions = {}
    for item in spec.split(","):
        name, colon, direction = item.strip().partition(":")
        if not colon or not name or not direction:
            raise LefError("pin entry '%s' is not of the form NAME:DIRECTION" % item)
        if name in directions:
            raise LefError("pin %s is given twice" % name)
        directions[name] = direction.upper()
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.views.lef",
                                     description="Write the LEF abstract of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("--pins", required=True, help="signal pins as NAME:DIRECTION,...")
    arguments = parser.parse_args(argv)
    try:
        write_lef(arguments.gds, arguments.cell, arguments.lef, parse_pins(arguments.pins))
    except LefError as error:
        print("lef: error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
