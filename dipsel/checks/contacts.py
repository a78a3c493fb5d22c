import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dipsel.tech import LAYERS, LayerMapError, gds
from dipsel.tech.limits import LayoutLimitsError, limit
from dipsel.tech.rules import WIDTHS, RuleTableError, relaxed

REPORT = Path("reports/contacts.md")
GRID_LIMIT = 24                   # coordinates per axis before a region falls back to trapezoids

# Contacts on these layers have no relaxed rules in the table yet, so a cell that draws them stops the
# check instead of passing with those connections uncounted.
UNRULED = {"tap.drawing": "tap contacts (licon.7)", "via.drawing": "met1 to met2 vias (via.*, m2.*)"}


class ContactCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    layers: str
    overlap: str
    cut: str
    spacing: str
    enclosures: tuple             # (layer, all-sides rule or None, one-axis rule or None)


@dataclass(frozen=True)
class Finding:
    cell: str
    kind: str
    layers: str
    x: float
    y: float
    held: int
    capacity: int
    reason: str


KINDS = (
    Kind("diff-licon", "diff / licon1 / li1", "diff/li1", "licon1", "licon.2",
         (("diff", "licon.5a", "licon.5c"), ("li1", None, "li.5"))),
    Kind("poly-licon", "poly / licon1 / li1", "poly/li1", "licon1", "licon.2",
         (("poly", "licon.8", "licon.8a"), ("li1", None, "li.5"))),
    Kind("mcon", "li1 / mcon / met1", "li1/met1", "mcon", "ct.2",
         (("li1", "ct.4", None), ("met1", "m1.4", "m1.5"))),
)
CUT_WORDS = {"licon1": "licon", "mcon": "mcon"}


# LOADING
def layer_index(layout, name):
    try:
        number, datatype = LAYERS[name]
    except LayerMapError as error:
        raise ContactCheckError(str(error)) from None
    return layout.find_layer(number, datatype)


def flat(layout, cell, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def load(path, name):
    """Layout units per um and the merged, flattened layers of one cell."""
    path = Path(path)
    layout, cell = gds.read_cell(path, name, ContactCheckError)

    for layer, what in UNRULED.items():
        if not flat(layout, cell, layer).is_empty():
            raise ContactCheckError("%s draws %s, for which the rule table has no relaxed values" % (name, what))
    shapes = {layer: flat(layout, cell, layer + ".drawing") for layer in ("diff", "poly", "licon1", "li1", "mcon", "met1")}
    if shapes["licon1"].is_empty():
        raise ContactCheckError("%s in %s has no licon1 shapes" % (name, path))
    return 1 / layout.dbu, shapes


# OVERLAPS, CUTS AND KEEP-OUTS
def pieces(kind, shapes, units):
    """Overlap regions, the cuts of this kind and the area a new cut must avoid."""
    diff, poly, li1 = shapes["diff"], shapes["poly"], shapes["li1"]
    if kind.name == "diff-licon":
        gate = diff & poly
        return (diff - poly) & li1, shapes["licon1"].overlapping(diff), gate.sized(to_units(relaxed("licon.11"), units))
    if kind.name == "poly-licon":
        cuts = shapes["licon1"].overlapping(poly).not_interacting(diff)
        return (poly - diff) & li1, cuts, diff.sized(to_units(relaxed("licon.14"), units))
    return li1 & shapes["met1"], shapes["mcon"], db.Region()


def to_units(value, units):
    return round(value * units)


# CAPACITY
def choices(kind, units):
    """Margins (layer, x, y) of each layer, once for each choice of axis for the one-axis rules."""
    axes = [("x", "y") if one_axis else (None,) for layer, all_sides, one_axis in kind.enclosures]
    found = []
    for choice in itertools.product(*axes):
        margins = []
        for (layer, all_sides, one_axis), axis in zip(kind.enclosures, choice):
            margin = to_units(relaxed(all_sides), units) if all_sides else 0
            wide = to_units(relaxed(one_axis), units) if one_axis else margin
            margins.append((layer, wide if axis == "x" else margin, wide if axis == "y" else margin))
        found.append(margins)
    return found


def options(kind, shapes, keep_out, units):
    """Area left for whole cuts under each choice of axes."""
    found = []
    for margins in choices(kind, units):
        area = None
        for layer, x, y in margins:
            shrunk = shapes[layer].sized(-x, -y, 2)
            area = shrunk if area is None else area & shrunk
        found.append(area - keep_out)
    return found


def rectangles(polygon):
    """Boxes inside a polygon, every box on the grid of its own corners where that grid is small."""
    if polygon.is_box():
        return [polygon.bbox()]
    points = [edge.p1 for edge in polygon.each_edge()]
    xs = sorted({point.x for point in points})
    ys = sorted({point.y for point in points})
    if not polygon.is_rectilinear() or len(xs) > GRID_LIMIT or len(ys) > GRID_LIMIT:
        return trapezoid_boxes(polygon)

    inside = [[polygon.inside(db.Point((xs[i] + xs[i + 1]) // 2, (ys[j] + ys[j + 1]) // 2))
               for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]
    found = []
    for i0 in range(len(xs) - 1):
        for j0 in range(len(ys) - 1):
            for i1 in range(i0, len(xs) - 1):
                if not inside[i1][j0]:
                    break
                for j1 in range(j0, len(ys) - 1):
                    if not all(inside[i][j1] for i in range(i0, i1 + 1)):
                        break
                    found.append(db.Box(xs[i0], ys[j0], xs[i1 + 1], ys[j1 + 1]))
    return found


def trapezoid_boxes(polygon):
    # Slanted and very large regions get only the full-height box of each trapezoid, a smaller lower bound.
    found = []
    for horizontal, mode in ((True, db.Polygon.TD_htrapezoids), (False, db.Polygon.TD_vtrapezoids)):
        for piece in db.Region(polygon).decompose_trapezoids_to_region(mode).each():
            points = [(point.x, point.y) if horizontal else (point.y, point.x) for point in piece.each_point_hull()]
            low = min(b for a, b in points)
            high = max(b for a, b in points)
            bottom = [a for a, b in points if b == low]
            top = [a for a, b in points if b == high]
            first, last = max(min(bottom), min(top)), min(max(bottom), max(top))
            if last > first:
                found.append(db.Box(first, low, last, high) if horizontal else db.Box(low, first, high, last))
    return found


def per_axis(extent, cut, space):
    return max(0, (extent + space) // (cut + space))


# Capacity is that of the best single rectangle in the area left for cuts, so for a region that is not a
# rectangle it is a lower bound: cuts spread over two arms of an L are not counted together.
def assess(kind, overlap, areas, units):
    """(capacity, reason) of one overlap polygon."""
    cut = to_units(WIDTHS[kind.cut], units)
    space = to_units(relaxed(kind.spacing), units)
    region = db.Region(overlap)
    boxes = [[box for polygon in (area & region).each() for box in rectangles(polygon)] for area in areas]
    capacity = max((per_axis(box.width(), cut, space) * per_axis(box.height(), cut, space)
                    for found in boxes for box in found), default=0)

    size = overlap.bbox()
    described = "%s by %s um %s overlap" % (um(size.width(), units), um(size.height(), units), kind.overlap)
    word = CUT_WORDS[kind.cut]
    if capacity >= 2:
        return capacity, "%s has room for %d %ss" % (described, capacity, word)
    if capacity == 0:
        return capacity, "%s has no room for one %s at the relaxed enclosures" % (described, word)

    # The length named is that of two cuts in a row with both layers ending at the overlap's ends. Where the
    # overlap already has that length, only the axis choices that leave room for a cut across it count.
    lengths = []
    for index, (extent, shape) in enumerate(((size.width(), "wide"), (size.height(), "tall"))):
        needs = []
        for margins, found in zip(choices(kind, units), boxes):
            across = max((box.height() if index == 0 else box.width() for box in found), default=0)
            margin = max(layer[1 + index] for layer in margins)
            needs.append((2 * cut + space + 2 * margin, across >= cut))
        length = min(need for need, fits in needs)
        if length <= extent:
            length = min((need for need, fits in needs if fits), default=0)
        if length > extent:
            lengths.append((length - extent, length, shape))
    if not lengths:
        return capacity, "%s is long enough for two %ss, but the layers around it leave room for one" % (described, word)
    shortfall, length, shape = min(lengths)
    return capacity, "%s, two %ss need it %s um %s" % (described, word, um(length, units), shape)


def um(value, units):
    return ("%.3f" % (value / units)).rstrip("0").rstrip(".")


# CHECK
def check_cell(path, name):
    """Every overlap region of one cell that holds a cut, as findings."""
    units, shapes = load(path, name)
    found = []
    for kind in KINDS:
        overlaps, cuts, keep_out = pieces(kind, shapes, units)
        areas = options(kind, shapes, keep_out, units)
        for overlap in overlaps.each():
            held = cuts.overlapping(db.Region(overlap)).count()
            if held == 0:
                continue
            capacity, reason = assess(kind, overlap, areas, units)
            centre = overlap.bbox().center()
            found.append(Finding(name, kind.name, kind.layers, round(centre.x / units, 3), round(centre.y / units, 3),
                                 held, capacity, reason))
    if not any(finding.kind != "mcon" for finding in found):
        raise ContactCheckError("no licon of %s lies in a diff/li1 or poly/li1 overlap" % name)
    return found


def check(gds, cells):
    """(misses, exceptions) over the cells, each read from GDS/CELL.gds."""
    if not cells:
        raise ContactCheckError("no cell to check")
    try:
        least = limit("contacts", "least_cuts")
    except LayoutLimitsError as error:
        raise ContactCheckError(str(error)) from None
    misses, exceptions = [], []
    for name in cells:
        try:
            found = check_cell(Path(gds) / (name + ".gds"), name)
        except RuleTableError as error:
            raise ContactCheckError(str(error)) from None
        for finding in found:
            if finding.held >= least:
                continue
            (misses if finding.capacity >= least else exceptions).append(finding)
    order = [kind.name for kind in KINDS]
    key = lambda finding: (finding.cell, order.index(finding.kind), finding.y, finding.x)
    return sorted(misses, key=key), sorted(exceptions, key=key)


# REPORT
def place(finding):
    return "(%.3f, %.3f)" % (finding.x, finding.y)


def write_report(path, gds, cells, misses, exceptions):
    lines = [
        "Generated by dipsel/checks/contacts.py from %s; do not edit." % gds,
        "",
        "Each overlap of two connected layers that holds a single cut is measured for the cuts it could hold at "
        "the relaxed spacing and enclosures of dipsel/tech/rules.toml. A miss has room for a second cut; an "
        "exception has not, for the reason given; the length it names is that of two cuts in a row with both "
        "layers ending at the overlap's ends. Places are the centres of the overlaps, in um. Only diff, poly "
        "and li1 to met1 contacts are counted, as the table has no rules for tap contacts or vias yet. "
        "Cells: %s." % ", ".join(cells),
        "",
        "## Exceptions",
        "",
        "| Cell | Layers | Place | Reason |",
        "|---|---|---|---|",
    ]
    lines += ["| %s | %s | %s | %s |" % (item.cell, item.layers, place(item), item.reason) for item in exceptions]
    if not exceptions:
        lines.append("| none | | | |")
    lines += ["", "Misses: %d" % len(misses)]
    if misses:
        lines += ["", "| Cell | Layers | Place | Holds | Could hold |", "|---|---|---|---|---|"]
        lines += ["| %s | %s | %s | %d | %d |" % (item.cell, item.layers, place(item), item.held, item.capacity)
                  for item in misses]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ENTRY POINT
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.checks.contacts")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        misses, exceptions = check(args.gds, args.cells)
    except ContactCheckError as error:
        print("contacts: %s" % error, file=sys.stderr)
        return 1
    write_report(args.report, args.gds, args.cells, misses, exceptions)
    print("contact_misses = %d" % len(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
