import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dipsel.layout import frame
from dipsel.tech import LAYERS, gds
from dipsel.tech.limits import LayoutLimitsError, limit
from dipsel.tech.rules import RULES, WIDTHS, RuleTableError, relaxed

REPORT = Path("reports/contacts.md")
GRID_LIMIT = 24                   # coordinates per axis before a region falls back to trapezoids
GRID = 0.005
DRAWN = ("diff", "poly", "licon1", "li1", "mcon", "met1", "npc", "nwell", "nsdm", "psdm")
LABELS = {"li1": ("li1.label", "li1.pin"), "met1": ("met1.label", "met1.pin")}
SIDE = {"poly": "poly.2", "diff": "difftap.3", "li1": "li.3", "met1": "m1.2"}


class ContactCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    lower: str
    upper: str
    cut: str
    own: str                      # the cut's layer in the rule table (dlicon, plicon, mcon)
    spacing: str

    @property
    def layers(self):
        return "%s / %s / %s" % (self.lower, self.cut, self.upper)

    @property
    def overlap(self):
        return "%s/%s" % (self.lower, self.upper)


@dataclass(frozen=True)
class Finding:
    cell: str
    kind: str
    layers: str
    x: float
    y: float
    held: int
    capacity: int                 # as drawn
    grown: int                    # once both layers grow as far as their neighbours allow
    reason: str
    room: tuple = ()              # (layer, x0, y0, x1, y1) in um: two cuts and their layers where `grown` was found
    cut: tuple = ()               # (x0, y0, x1, y1) in um of the drawn cut


@dataclass(eq=False)
class Limit:
    label: str
    target: str                   # the layer it keeps growth out of, or "cut"
    region: db.Region
    distance: float               # from the cut, to rank blockers


KINDS = (
    Kind("diff-licon", "diff", "li1", "licon1", "dlicon", "licon.2"),
    Kind("poly-licon", "poly", "li1", "licon1", "plicon", "licon.2"),
    Kind("mcon", "li1", "met1", "mcon", "mcon", "ct.2"),
)
CUT_WORDS = {"licon1": "licon", "mcon": "mcon"}
CUTS = ("licon1", "dlicon", "plicon", "mcon")
LAYER_WORDS = {"pdiff": "p diffusion", "ndiff": "n diffusion", "nwell": "n-well", "nsdm": "n implant",
               "psdm": "p implant", "gate": "the gate", "plicon": "poly licon", "dlicon": "diffusion licon",
               "licon1": "licon"}


# RULES OF THE TABLE
def enclosures(kind):
    """{outer layer: (all-sides value, one-axis value)} of every enclosure rule on the kind's cuts."""
    found = {}
    for rule in RULES.values():
        outer, inner = rule["layers"]
        if rule["check"] != "enclosure" or inner not in (kind.cut, kind.own):
            continue
        all_sides, one_axis = found.get(outer, (0.0, 0.0))
        context = rule.get("context", "")
        if "one of two adjacent sides" in context or "one pair of opposite sides" in context:
            one_axis = max(one_axis, rule["relaxed"])
        else:
            all_sides = max(all_sides, rule["relaxed"])
        found[outer] = (all_sides, max(one_axis, all_sides))
    return found


def spacings(names):
    """(other layer, value, rule) of every spacing rule on one of `names`, with None for the same layer."""
    found = []
    for rule in RULES.values():
        if rule["check"] != "spacing":
            continue
        first, second = rule["layers"]
        if first in names and second in names:
            found.append((None, rule["relaxed"], rule["name"]))
        elif first in names:
            found.append((second, rule["relaxed"], rule["name"]))
        elif second in names:
            found.append((first, rule["relaxed"], rule["name"]))
    return found


def inside(names):
    """(outer layer, value, rule) of every enclosure rule that holds one of `names` inside another layer."""
    return [(rule["layers"][0], rule["relaxed"], rule["name"]) for rule in RULES.values()
            if rule["check"] == "enclosure" and rule["layers"][1] in names]


def to_units(value, units):
    return round(value * units)


def um(value, units):
    return ("%.3f" % (value / units)).rstrip("0").rstrip(".")


# LOADING
class Layout:
    """The merged layers of one cell, its outline and the net of every conductor."""

    def __init__(self, layout, cell, path="memory"):
        name = cell.name
        self.name = name
        self.units = round(1 / layout.dbu)
        gds.refuse_unruled(layout, cell, ContactCheckError)
        self.layers = {layer: gds.region(layout, cell, layer + ".drawing", ContactCheckError) for layer in DRAWN}
        if self.layers["licon1"].is_empty():
            raise ContactCheckError("%s in %s has no licon1 shapes" % (name, path))
        outline = gds.region(layout, cell, "areaid.standardc", ContactCheckError)
        if outline.is_empty():
            raise ContactCheckError("%s in %s has no areaid.standardc outline" % (name, path))
        self.outline = outline.bbox()

        diff, poly, licon = self.layers["diff"], self.layers["poly"], self.layers["licon1"]
        self.layers["gate"] = diff & poly
        self.layers["pdiff"] = diff & self.layers["psdm"]
        self.layers["ndiff"] = diff & self.layers["nsdm"]
        self.layers["dlicon"] = licon.interacting(diff)
        self.layers["plicon"] = licon.interacting(poly).not_interacting(diff)
        self.connect(layout, cell)

    # NETS
    def connect(self, layout, cell):
        """Conductor polygons with their nets, joined through every licon and mcon."""
        pieces = {
            "piece": self.layers["diff"] - self.layers["poly"],
            "poly": self.layers["poly"], "li1": self.layers["li1"], "met1": self.layers["met1"],
        }
        self.conductors = [(layer, db.Region(polygon)) for layer, region in pieces.items() for polygon in region.each()]
        parent = list(range(len(self.conductors)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        joins = (("licon1", ("piece", "poly", "li1")), ("mcon", ("li1", "met1")))
        for cut_layer, layers in joins:
            for cut in self.layers[cut_layer].each():
                cut = db.Region(cut)
                touched = [index for index, (layer, shape) in enumerate(self.conductors)
                           if layer in layers and not (shape & cut).is_empty()]
                for index in touched[1:]:
                    parent[root(index)] = root(touched[0])
        self.net = [root(index) for index in range(len(self.conductors))]

        self.names = {}
        for layer, label_layers in LABELS.items():
            for label_layer in label_layers:
                if label_layer not in LAYERS:
                    continue
                index = layout.find_layer(*LAYERS[label_layer])
                if index is None:
                    continue
                for text in db.Texts(cell.begin_shapes_rec(index)).each():
                    point = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
                    for number, (shape_layer, shape) in enumerate(self.conductors):
                        if shape_layer == layer and not (shape & point).is_empty():
                            self.names.setdefault(self.net[number], text.string)

    def net_of(self, layer, region):
        found = {self.net[index] for index, (shape_layer, shape) in enumerate(self.conductors)
                 if shape_layer == layer and not (shape & region).is_empty()}
        return found.pop() if len(found) == 1 else None

    def shapes(self, layer, net, same):
        """Polygons of a conductor layer on the net (same) or on every other net."""
        region = db.Region()
        for index, (shape_layer, shape) in enumerate(self.conductors):
            if shape_layer == layer and (self.net[index] == net) == same:
                region += shape
        return region.merged()


# OVERLAPS AND THEIR CUTS
def overlaps(kind, cell):
    """Overlap polygons of the kind's two layers and the cuts that join them."""
    layers = cell.layers
    if kind.name == "diff-licon":
        return (layers["diff"] - layers["poly"]) & layers["li1"], layers["dlicon"]
    if kind.name == "poly-licon":
        return (layers["poly"] - layers["diff"]) & layers["li1"], layers["plicon"]
    return layers["li1"] & layers["met1"], layers["mcon"]


# LIMITS AROUND ONE CUT
def place(box, units):
    return "(%s, %s)" % (um(box.center().x, units), um(box.center().y, units))


def limits_of(kind, cell, cut, net, window, units):
    """Every limit near `cut` on growing the two layers and on placing a second cut."""
    found = []
    box = db.Region(window)

    # GROWTH OF EACH LAYER
    for layer in (kind.lower, kind.upper):
        names = {layer}
        if layer == "diff":
            piece = cell.layers["diff"].interacting(cut)
            names |= {name for name in ("pdiff", "ndiff") if not (cell.layers[name] & piece).is_empty()}
        spacing = relaxed(SIDE[layer])
        edge = cell.outline.enlarged(-to_units(spacing / 2, units), -to_units(spacing / 2, units))
        add_limit(found, layer, "the cell outline", box - db.Region(edge), window, cut, units)

        for other, value, rule in spacings(names):
            grown = to_units(value, units)
            if other is None:
                if layer == "diff":
                    others = cell.layers["diff"] - cell.layers["diff"].interacting(cut)
                else:
                    others = cell.shapes(layer, net, False)
                for polygon in others.each():
                    label = "%s at %%s (%s)" % (shape_words(cell, layer, polygon), rule)
                    add_limit(found, layer, label, db.Region(polygon).sized(grown), window, cut, units)
            elif other in cell.layers:
                for polygon in cell.layers[other].each():
                    add_limit(found, layer, "%s at %%s (%s)" % (shape_words(cell, other, polygon), rule),
                              db.Region(polygon).sized(grown), window, cut, units)
        for outer, value, rule in inside(names):
            if outer in cell.layers:
                allowed = cell.layers[outer].sized(-to_units(value, units))
                add_limit(found, layer, "the %s edge (%s)" % (LAYER_WORDS.get(outer, outer), rule), box - allowed,
                          window, cut, units)
        if layer == "diff":
            add_limit(found, layer, *device_width(cell, cut, window, units), window, cut, units)

    # PLACE OF A SECOND CUT
    own = {kind.cut, kind.own}
    for other, value, rule in spacings(own):
        grown = to_units(value, units)
        if other is None or other in CUTS:
            cuts = cell.layers[other or kind.cut] - cell.layers[kind.cut].interacting(cut)
            for polygon in cuts.each():
                label = "%s at %%s (%s)" % (shape_words(cell, kind.cut, polygon), rule)
                add_limit(found, "cut", label, db.Region(polygon).sized(grown), window, cut, units)
        elif other in cell.layers:
            for polygon in cell.layers[other].each():
                label = "%s at %%s (%s)" % (shape_words(cell, other, polygon), rule)
                add_limit(found, "cut", label, db.Region(polygon).sized(grown), window, cut, units)
    for outer, (all_sides, one_axis) in enclosures(kind).items():
        if outer not in (kind.lower, kind.upper):
            allowed = cell.layers[outer].sized(-to_units(all_sides, units))
            add_limit(found, "cut", "the %s edge" % LAYER_WORDS.get(outer, outer), box - allowed, window, cut, units)
    if kind.cut == "mcon":
        add_limit(found, "cut", "the kit's rail mcons of the next row (ct.2)", rail_mcons(cell), window, cut, units)
    return found


def add_limit(found, target, label, region, window, cut, units):
    near = region & db.Region(window)
    if near.is_empty():
        return
    text = label % place(near.bbox(), units) if "%s" in label else label
    found.append(Limit(text, target, region, box_distance(cut.bbox(), near.bbox())))


def box_distance(first, second):
    dx = max(0, second.left - first.right, first.left - second.right)
    dy = max(0, second.bottom - first.top, first.bottom - second.top)
    return (dx * dx + dy * dy) ** 0.5


def shape_words(cell, layer, polygon):
    """A shape as a reason names it: its layer and, for conductors and cuts, its net."""
    region = db.Region(polygon)
    if layer in ("poly", "li1", "met1", "gate"):
        net = cell.net_of("poly" if layer == "gate" else layer, region)
    elif layer in CUTS:
        nets = [cell.net_of(conductor, region) for conductor in ("li1", "met1", "poly", "piece")]
        net = next((net for net in nets if net is not None), None)
    else:
        return LAYER_WORDS.get(layer, layer)
    word = LAYER_WORDS.get(layer, CUT_WORDS.get(layer, layer))
    if net is None or net not in cell.names:
        return "%s of an unlabelled net" % word
    return "%s of net %s" % (word, cell.names[net])


def device_width(cell, cut, window, units):
    """A diffusion touching gates grows only along the channel, since its width across is the device's."""
    piece = (cell.layers["diff"] - cell.layers["poly"]).interacting(cut)
    touching = (piece.sized(1) & cell.layers["gate"])
    if touching.is_empty():
        return "the device width", db.Region()
    vertical = horizontal = False
    for polygon in touching.each():
        bbox = polygon.bbox()
        vertical |= bbox.height() > bbox.width()
        horizontal |= bbox.width() > bbox.height()
    reach = max(window.width(), window.height())
    along = piece.sized(reach if vertical and not horizontal else 0, reach if horizontal and not vertical else 0, 2)
    size = piece.bbox()
    width = size.height() if vertical else size.width()
    return "the device width (%s um)" % um(width, units), db.Region(window) - along


def rail_mcons(cell):
    """Where the kit's rail mcons of the rows above and below keep a new mcon out, by the relaxed ct.2."""
    keep = to_units(frame.KIT_RAIL_MCON_HALF + relaxed("ct.2"), cell.units)
    band = db.Region()
    for y in (cell.outline.bottom, cell.outline.top):
        band.insert(db.Box(cell.outline.left, y - keep, cell.outline.right, y + keep))
    return band


# CAPACITY
def choices(kind, units):
    """Margins (layer, x, y) of each enclosing layer, once for each choice of axis for the one-axis rules."""
    rules = {layer: values for layer, values in enclosures(kind).items() if layer in (kind.lower, kind.upper)}
    axes = [("x", "y") if one_axis > all_sides else (None,) for all_sides, one_axis in rules.values()]
    found = []
    for choice in itertools.product(*axes):
        margins = []
        for (layer, (all_sides, one_axis)), axis in zip(rules.items(), choice):
            margin, wide = to_units(all_sides, units), to_units(one_axis, units)
            margins.append((layer, wide if axis == "x" else margin, wide if axis == "y" else margin))
        found.append(margins)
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

    inside_cells = [[polygon.inside(db.Point((xs[i] + xs[i + 1]) // 2, (ys[j] + ys[j + 1]) // 2))
                     for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]
    found = []
    for i0 in range(len(xs) - 1):
        for j0 in range(len(ys) - 1):
            for i1 in range(i0, len(xs) - 1):
                if not inside_cells[i1][j0]:
                    break
                for j1 in range(j0, len(ys) - 1):
                    if not all(inside_cells[i][j1] for i in range(i0, i1 + 1)):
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


class Site:
    """One overlap that holds a single cut, with what may grow around it."""

    def __init__(self, kind, cell, overlap, cut, units):
        self.kind, self.cell, self.units = kind, cell, units
        self.cut = cut
        self.size = to_units(WIDTHS[kind.cut], units)
        self.space = to_units(relaxed(kind.spacing), units)
        margins = max(one_axis for all_sides, one_axis in enclosures(kind).values())
        reach = self.size + self.space + to_units(margins, units)
        self.window = cut.bbox().enlarged(reach, reach) + overlap.bbox()
        self.drawn = {}
        for layer in (kind.lower, kind.upper):
            if layer == "diff":
                self.drawn[layer] = (cell.layers["diff"] - cell.layers["poly"]).interacting(cut)
            else:
                net = cell.net_of(layer, cut)
                self.drawn[layer] = cell.shapes(layer, net, True).interacting(cut) if net is not None else db.Region()
        net = cell.net_of("li1", cut) if "li1" in (kind.lower, kind.upper) else None
        self.limits = limits_of(kind, cell, cut, net, self.window, units)

    def layer(self, name, active, grow):
        drawn = self.drawn[name]
        if name not in grow:
            return drawn
        blocked = db.Region()
        for item in active:
            if item.target == name:
                blocked += item.region
        allowed = db.Region(self.window) - blocked
        return (drawn + allowed).merged().interacting(self.cut)

    def areas(self, active, grow):
        """Area left for whole cuts under each choice of axes, with that choice's margins."""
        keep = db.Region()
        for item in active:
            if item.target == "cut":
                keep += item.region
        layers = {}
        found = []
        for margins in choices(self.kind, self.units):
            area = db.Region(self.window)
            for name, x, y in margins:
                if name not in layers:
                    layers[name] = self.layer(name, active, grow)
                area &= layers[name].sized(-x, -y, 2)
            found.append((area - keep, margins))
        return found

    def count(self, box):
        return per_axis(box.width(), self.size, self.space) * per_axis(box.height(), self.size, self.space)

    def capacity(self, active, grow=None):
        """Most cuts one rectangle holds, and the shapes of two cuts that join the drawn layers where they fit."""
        grow = (self.kind.lower, self.kind.upper) if grow is None else grow
        best, room, joined = 0, (), False
        cut = self.cut.bbox()
        for area, margins in self.areas(active, grow):
            for polygon in area.each():
                for box in rectangles(polygon):
                    count = self.count(box)
                    best = max(best, count)
                    if count < 2 or joined:
                        continue
                    shapes = self.room(box, margins)
                    if shapes is None:
                        continue
                    if box.contains(cut.p1) and box.contains(cut.p2):
                        room, joined = shapes, True
                    elif not room and self.joins(shapes):
                        room = shapes
        return best, tuple((name, *(round(value / self.units, 3) for value in (item.left, item.bottom, item.right, item.top)))
                           for name, item in room)

    def joins(self, shapes):
        """Whether the layer boxes of a pair overlap the drawn shapes of both layers."""
        return all(not (db.Region(item) & self.drawn[name]).is_empty() for name, item in shapes if name in self.drawn)

    def room(self, box, margins):
        """Two cuts in `box`, as near the drawn cut as the box allows, and each layer's box around them, on
        the layout grid. None where the box holds no such pair on the grid."""
        cut = self.cut.bbox()
        step = self.size + self.space
        length = self.size + step
        grid = to_units(GRID, self.units)
        wide = per_axis(box.width(), self.size, self.space) >= 2
        low, high, centre = (box.left, box.right, cut.center().x) if wide else (box.bottom, box.top, cut.center().y)
        start = min(max(round((centre - length / 2) / grid) * grid, -(-low // grid) * grid), (high - length) // grid * grid)
        if start < low or start + length > high:
            return None
        if wide:
            across = min(max(cut.bottom, -(-box.bottom // grid) * grid), (box.top - self.size) // grid * grid)
            span = db.Box(start, across, start + length, across + self.size)
            cuts = [db.Box(start, across, start + self.size, across + self.size), db.Box(start + step, across, start + length, across + self.size)]
        else:
            across = min(max(cut.left, -(-box.left // grid) * grid), (box.right - self.size) // grid * grid)
            span = db.Box(across, start, across + self.size, start + length)
            cuts = [db.Box(across, start, across + self.size, start + self.size), db.Box(across, start + step, across + self.size, start + length)]
        if not box.contains(span.p1) or not box.contains(span.p2):
            return None
        shapes = [(self.kind.cut, item) for item in cuts]
        return shapes + [(name, span.enlarged(x, y)) for name, x, y in margins]

    def blockers(self, least):
        """Limits that block a second cut: each whose removal alone makes room, or else the nearest limit that a
        cut beside the drawn one meets on each of its four sides."""
        ranked = sorted(self.limits, key=lambda item: (not item.label.startswith("the device width"), item.distance,
                                                        item.label))
        freeing = [item.label for item in ranked
                   if self.capacity([other for other in self.limits if other is not item])[0] >= least]
        if freeing:
            return list(dict.fromkeys(freeing))
        cut = self.cut.bbox()
        step = self.size + self.space
        margins = {name: max(x, y) for name, x, y in choices(self.kind, self.units)[0]}
        found = []
        for dx, dy in ((-step, 0), (step, 0), (0, -step), (0, step)):
            beside = cut.moved(dx, dy)
            for item in ranked:
                reach = margins.get(item.target, 0)
                if not (item.region & db.Region(beside.enlarged(reach, reach))).is_empty():
                    if item.label not in found:
                        found.append(item.label)
                    break
        return found


# CHECK
def described(kind, overlap, units):
    size = overlap.bbox()
    return "%s by %s um %s overlap" % (um(size.width(), units), um(size.height(), units), kind.overlap)


def judge(kind, cell, overlap, cut, least, explain=True):
    units = cell.units
    site = Site(kind, cell, db.Region(overlap), cut, units)
    drawn, room = site.capacity(site.limits, grow=())
    text = described(kind, overlap, units)
    word = CUT_WORDS[kind.cut]
    if not any((cut - area).is_empty() for area, margins in site.areas(site.limits, ())):
        return 0, 0, "%s: its %s breaks a relaxed rule where it is drawn" % (text, word), ()
    if drawn >= least:
        return drawn, drawn, "%s has room for %d %ss as drawn" % (text, drawn, word), room
    grown, room = site.capacity(site.limits)
    if grown >= least:
        growth = "%s and %s grow" % (kind.lower, kind.upper)
        for name in (kind.lower, kind.upper):
            if site.capacity(site.limits, grow=(name,))[0] >= least:
                growth = "%s grows" % name
                break
        return drawn, grown, "%s has room for %d %ss once %s" % (text, grown, word, growth), room
    if not explain:
        return drawn, grown, text, ()
    found = site.blockers(least)
    if len(found) > 1:
        found = found[:-1] + ["and " + found[-1]]
    return drawn, grown, "%s, a second %s is blocked by %s" % (text, word, (", " if len(found) > 2 else " ").join(found)), ()


def check_cell(path, name):
    """Every overlap of one cell that holds a cut, as findings."""
    layout, top = gds.read_cell(path, name, ContactCheckError)
    return findings(Layout(layout, top, path))


def findings(cell, explain=True):
    """Every overlap of a loaded cell that holds a cut, as findings, with what blocks each exception if asked."""
    name = cell.name
    try:
        least = limit("contacts", "least_cuts")
    except LayoutLimitsError as error:
        raise ContactCheckError(str(error)) from None
    found = []
    for kind in KINDS:
        regions, cuts = overlaps(kind, cell)
        for overlap in regions.each():
            inner = cuts.overlapping(db.Region(overlap))
            held = inner.count()
            if held == 0:
                continue
            centre = overlap.bbox().center()
            x, y = round(centre.x / cell.units, 3), round(centre.y / cell.units, 3)
            if held >= least:
                found.append(Finding(name, kind.name, kind.layers, x, y, held, held, held, "holds %d" % held))
                continue
            capacity, grown, reason, room = judge(kind, cell, overlap, inner, least, explain)
            box = inner.bbox()
            drawn = tuple(round(value / cell.units, 3) for value in (box.left, box.bottom, box.right, box.top))
            found.append(Finding(name, kind.name, kind.layers, x, y, held, capacity, grown, reason, room, drawn))
    if not any(finding.kind != "mcon" for finding in found):
        raise ContactCheckError("no licon of %s lies in a diff/li1 or poly/li1 overlap" % name)
    return found


def check(gds_folder, cells):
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
            found = check_cell(Path(gds_folder) / (name + ".gds"), name)
        except RuleTableError as error:
            raise ContactCheckError(str(error)) from None
        for finding in found:
            if finding.held >= least:
                continue
            # a cut with no room for itself breaks a relaxed rule, so it is never an exception
            if finding.capacity < finding.held or finding.grown >= least:
                misses.append(finding)
            else:
                exceptions.append(finding)
    order = [kind.name for kind in KINDS]
    key = lambda finding: (finding.cell, order.index(finding.kind), finding.y, finding.x)
    return sorted(misses, key=key), sorted(exceptions, key=key)


# REPORT
def where(finding):
    return "(%.3f, %.3f)" % (finding.x, finding.y)


def write_report(path, gds_folder, cells, misses, exceptions):
    lines = [
        "Generated by dipsel/checks/contacts.py from %s; do not edit." % gds_folder,
        "",
        "Each overlap of two connected layers that holds a single cut is measured for the cuts it could hold at "
        "the relaxed rules of dipsel/tech/rules.toml, once both layers grow as far as the relaxed spacing to "
        "shapes of other nets, the cell outline and the device width allow. A miss has room for a second cut "
        "or breaks a relaxed rule with its one cut, and an exception names what blocks the second cut. Places "
        "are the centres of the overlaps and of the blocking shapes near the cut, in um. Only diff, poly and "
        "li1 to met1 contacts are counted, as the table has no rules for tap contacts or vias yet. "
        "Cells: %s." % ", ".join(cells),
        "",
        "## Exceptions",
        "",
        "| Cell | Layers | Place | Reason |",
        "|---|---|---|---|",
    ]
    lines += ["| %s | %s | %s | %s |" % (item.cell, item.layers, where(item), item.reason) for item in exceptions]
    if not exceptions:
        lines.append("| none | | | |")
    lines += ["", "Misses: %d" % len(misses)]
    if misses:
        lines += ["", "| Cell | Layers | Place | Holds | Could hold | Reason |", "|---|---|---|---|---|---|"]
        lines += ["| %s | %s | %s | %d | %d | %s |" % (item.cell, item.layers, where(item), item.held,
                                                       max(item.capacity, item.grown), item.reason)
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
