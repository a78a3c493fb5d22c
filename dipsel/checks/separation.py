import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from dipsel.cells import PLACEMENTS
from dipsel.checks.relaxed import LIBRARY_GDS, LIBRARY_OUT, default_out
from dipsel.pulse.bench import BenchError
from dipsel.strike.circuit import StrikeError, adjacent_pairs, read_circuit, require_nets, same_value_pairs
from dipsel.tech import LAYERS, gds
from dipsel.tech.limits import LAYOUT_LIMITS, LayoutLimitsError, limit

CELLS = Path(__file__).resolve().parents[2] / "cells"
DRAWN = ("diff", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm")
CONDUCTORS = ("sd", "poly", "licon1", "li1", "mcon", "met1")
JOINS = (("sd", "licon1"), ("poly", "licon1"), ("licon1", "li1"), ("li1", "mcon"), ("mcon", "met1"))
LABELS = {"li1": ("li1.label", "li1.pin"), "met1": ("met1.label", "met1.pin")}
IMPLANTS = {"p": "psdm", "n": "nsdm"}
SAME = "same value"
ADJACENT = "adjacent"
TOLERANCE = 1e-6                  # DBU, far below the 1 nm grid


class SeparationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    kind: str                     # SAME or ADJACENT
    first: str                    # for ADJACENT, the node at 0, measured on its p diffusion
    second: str
    types: str                    # "p / p", "n / n" or "p / n"
    distance: float               # um
    limit: float                  # um
    passed: bool

    @property
    def verdict(self):
        return "pass" if self.passed else "miss"


# DISTANCE
def cross(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def on_segment(point, start, end):
    return (min(start[0], end[0]) <= point[0] <= max(start[0], end[0])
            and min(start[1], end[1]) <= point[1] <= max(start[1], end[1]))


def meet(first, second):
    """Whether two segments share a point."""
    (a, b), (c, d) = first, second
    sides = cross(c, d, a), cross(c, d, b), cross(a, b, c), cross(a, b, d)
    if sides[0] * sides[1] < 0 and sides[2] * sides[3] < 0:
        return True
    return ((sides[0] == 0 and on_segment(a, c, d)) or (sides[1] == 0 and on_segment(b, c, d))
            or (sides[2] == 0 and on_segment(c, a, b)) or (sides[3] == 0 and on_segment(d, a, b)))


def point_to_segment(point, segment):
    (x0, y0), (x1, y1) = segment
    dx, dy = x1 - x0, y1 - y0
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point[0] - x0) * dx + (point[1] - y0) * dy) / length))
    return math.hypot(point[0] - (x0 + t * dx), point[1] - (y0 + t * dy))


def segment_distance(first, second):
    if meet(first, second):
        return 0.0
    return min(min(point_to_segment(point, second) for point in first),
               min(point_to_segment(point, first) for point in second))


def segments(region):
    return [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in region.edges().each()]


def distance(first, second):
    """Least edge-to-edge distance between two regions in DBU, 0 where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        raise ValueError("the distance to an empty region is not defined")
    if not (first & second).is_empty():
        return 0.0
    return min(segment_distance(edge, other) for edge in segments(first) for other in segments(second))


# CONNECTIVITY
class Nets:
    """Nets of one cell as KLayout extracts them from its GDS, with the labels of its top cell."""

    def __init__(self, path, cell):
        layout, top = gds.read_cell(path, cell, SeparationError)
        self.cell = cell
        self.dbu = layout.dbu

        # The geometry is copied flat into a fresh layout, so that every net belongs to the top circuit and a
        # label probe never lands on a net inside a subcell.
        flat = db.Layout()
        flat.dbu = layout.dbu
        flat_top = flat.create_cell(cell)
        for name in DRAWN:
            shapes = gds.region(layout, top, name + ".drawing", SeparationError)
            flat_top.shapes(flat.layer(*LAYERS[name + ".drawing"])).insert(shapes)

        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
        self.layers = {name: self.extractor.make_layer(flat.layer(*LAYERS[name + ".drawing"]), name)
                       for name in DRAWN}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.extractor.register(self.layers["sd"], "sd")
        for name in CONDUCTORS:
            self.extractor.connect(self.layers[name])
        for first, second in JOINS:
            self.extractor.connect(self.layers[first], self.layers[second])
        self.extractor.extract_netlist()

        self.labels = []
        for conductor, names in LABELS.items():
            for name in names:
                index = layout.find_layer(*LAYERS[name])
                if index is not None:
                    self.labels += [(text.string, conductor, text.position())
                                    for text in db.Texts(top.shapes(index)).each()]

    def nodes(self, names):
        """The extracted net of each storage node, found under its labels."""
        if not self.labels:
            raise SeparationError("%s has no labels on li1 or met1 in its top cell, so its storage nodes cannot "
                                  "be found" % self.cell)
        found = {}
        for node in names:
            places = [(conductor, point) for text, conductor, point in self.labels if text == node]
            if not places:
                raise SeparationError("%s: storage node %s has no label on li1 or met1" % (self.cell, node))
            nets = {}
            for conductor, point in places:
                net = self.extractor.probe_net(self.layers[conductor], point)
                if net is None:
                    raise SeparationError("%s: the label of storage node %s at (%g, %g) is on no %s shape"
                                          % (self.cell, node, point.x * self.dbu, point.y * self.dbu, conductor))
                nets[net.cluster_id] = net
            if len(nets) > 1:
                raise SeparationError("%s: the labels of storage node %s lie on %d nets"
                                      % (self.cell, node, len(nets)))
            found[node] = nets.popitem()[1]

        owners = {}
        for node, net in found.items():
            if net.cluster_id in owners:
                raise SeparationError("%s: storage nodes %s and %s are one net in the layout"
                                      % (self.cell, owners[net.cluster_id], node))
            owners[net.cluster_id] = node
        return found

    def diffusion(self, net, kind):
        """Source and drain diffusion of one type on a net."""
        return self.extractor.shapes_of_net(net, self.layers["sd"], True) & self.layers[IMPLANTS[kind]]


# PAIRS
def pairs(circuit, ring):
    """(kind, first, second, diffusion types) of every measurement in one ring, over both stored states."""
    found = [(SAME, first, second, types) for first, second in same_value_pairs(ring)
             for types in (("p", "p"), ("n", "n"))]
    sensitive = set()
    for start in (0, 1):
        values = {node: (index + start) % 2 for index, node in enumerate(ring)}
        sensitive.update((pair.low, pair.high) for pair in adjacent_pairs(circuit, ring, values) if pair.sensitive)
    order = sorted(sensitive, key=lambda pair: ring.index(pair[0]))
    found += [(ADJACENT, low, high, ("p", "n")) for low, high in order]
    return found


# CHECK
def check_cell(path, cell, rings, cdl, min_um):
    """Rows of every measured pair of one cell, whose DICE rings are given in ring order."""
    if not rings:
        gds.read_cell(path, cell, SeparationError)
        return []

    nodes = [node for ring in rings for node in ring]
    try:
        circuit = read_circuit(cdl, cell)
        require_nets(circuit, nodes)
        measured = [item for ring in rings for item in pairs(circuit, ring)]
    except (StrikeError, BenchError) as error:
        raise SeparationError("%s: %s" % (cell, error)) from None
    nets = Nets(path, cell)
    found = nets.nodes(nodes)
    least = min_um / nets.dbu
    rows = []
    for kind, first, second, types in measured:
        regions = []
        for node, other, diffusion in ((first, second, types[0]), (second, first, types[1])):
            region = nets.diffusion(found[node], diffusion)
            if region.is_empty():
                raise SeparationError("%s: storage node %s has no %s diffusion, so its distance to %s cannot be "
                                      "measured" % (cell, node, diffusion, other))
            regions.append(region)
        gap = distance(*regions)
        rows.append(Row(cell, kind, first, second, "%s / %s" % types, round(gap * nets.dbu, 6), min_um,
                        gap >= least - TOLERANCE))
    return rows


def check(gds_folder, cells, min_um, cdl_folder=CELLS):
    """Rows over the cells, each read from GDS/CELL.gds and cells/CELL.cdl, with the rings of its placement."""
    if not cells:
        raise SeparationError("no cell to check")
    rows = []
    for cell in cells:
        placement = PLACEMENTS.get(cell)
        if placement is None:
            raise SeparationError("%s has no placement in dipsel.cells, so its storage nodes are not known" % cell)
        rows += check_cell(Path(gds_folder) / (cell + ".gds"), cell, placement.storage,
                           Path(cdl_folder) / (cell + ".cdl"), min_um)
    return rows


def misses(rows, cell):
    return sum(1 for row in rows if row.cell == cell and not row.passed)


# REPORT
def write_report(path, gds_folder, cells, rows, min_um):
    lines = [
        "Generated by dipsel/checks/separation.py from %s; do not edit." % gds_folder,
        "",
        "In every DICE latch, the source and drain diffusion of each storage node is found by KLayout's netlist "
        "extraction of the layout, from the node's label. Nodes that hold the same value are measured p "
        "diffusion against p diffusion and n against n. Adjacent nodes of opposite value are measured where the "
        "node at 0 gates the pfet of the node at 1 and that node gates the nfet of the node at 0, in either "
        "stored state, and then the p diffusion of the node at 0 against the n diffusion of the node at 1. Each "
        "distance is the least edge-to-edge distance between the two diffusions and must be at least %s um. "
        "Cells: %s. A cell without DICE storage has no rows." % (min_um, ", ".join(cells)),
        "",
        "| Cell | Pair | First node | Second node | Diffusions | Distance (um) | Limit (um) | Verdict |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += ["| %s | %s | %s | %s | %s | %.3f | %.3f | %s |"
              % (row.cell, row.kind, row.first, row.second, row.types, row.distance, row.limit, row.verdict)
              for row in rows]
    if not rows:
        lines.append("| none | | | | | | | |")
    lines += ["", "Misses: %d" % sum(1 for row in rows if not row.passed)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ENTRY POINT
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.checks.separation")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every placement)")
    parser.add_argument("--gds", default=str(LIBRARY_GDS))
    parser.add_argument("--out", help="folder for separation.md (default with the default --gds: build/reports)")
    parser.add_argument("--limits", default=str(LAYOUT_LIMITS))
    args = parser.parse_args(argv)
    cells = args.cells or sorted(PLACEMENTS)
    out = args.out or default_out(args.gds)
    if out is None:
        print("separation: give --out DIR for --gds %s, because only %s writes to %s by default"
              % (args.gds, LIBRARY_GDS, LIBRARY_OUT), file=sys.stderr)
        return 1

    try:
        min_um = limit("separation", "min_um", args.limits)
        most = limit("separation", "max_misses", args.limits)
        rows = check(args.gds, cells, min_um)
    except (SeparationError, LayoutLimitsError) as error:
        print("separation: %s" % error, file=sys.stderr)
        return 1
    write_report(Path(out) / "separation.md", args.gds, cells, rows, min_um)

    for cell in cells:
        print("%s separation_misses %d" % (cell, misses(rows, cell)))
    total = sum(1 for row in rows if not row.passed)
    print("separation_misses = %d" % total)
    if total > most:
        print("separation: %d misses, at most %d allowed by %s" % (total, most, args.limits), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
