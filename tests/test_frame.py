import itertools
from pathlib import Path

import gdsfactory as gf
import klayout.db as db
import pytest

from dipsel.layout import frame
from dipsel.tech import LAYERS
from dipsel.tech.layers import pdk_path

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLOP_SITES = 16
GRID = 0.005
FRAME_NAMES = itertools.count()

EDGES = [
    "cell height",
    "site width",
    "areaid outline",
    "met1 rails",
    "nwell y edges",
    "nwell overhang",
    "hvtp edges",
    "nsdm top",
    "psdm bottom",
]

# A frame constant moved by one grid step, and the edge that must then differ
SHIFTS = [
    ("HEIGHT", "cell height"),
    ("SITE_WIDTH", "site width"),
    ("RAIL_HALF", "met1 rails"),
    ("NWELL_BOTTOM", "nwell y edges"),
    ("NWELL_TOP", "nwell y edges"),
    ("NWELL_OVERHANG", "nwell overhang"),
    ("HVTP_BOTTOM", "hvtp edges"),
    ("HVTP_TOP", "hvtp edges"),
    ("NSDM_TOP", "nsdm top"),
    ("PSDM_BOTTOM", "psdm bottom"),
]
FRAME_LAYERS = ["areaid.standardc", "met1.drawing", "mcon.drawing", "nwell.drawing",
                "hvtp.drawing", "nsdm.drawing", "psdm.drawing"]


# GDS READING

def read_cells(path, names):
    """Frame-layer boxes of each named cell, as {layer: sorted (left, bottom, right, top)} in um."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError("GDS file %s does not exist" % path)
    layout = db.Layout()
    layout.read(str(path))
    cells = []
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise LookupError("cell %s is not in %s" % (name, path))
        shapes = {"name": name}
        for layer in FRAME_LAYERS:
            index = layout.find_layer(*LAYERS[layer])
            shapes[layer] = [] if index is None else sorted(boxes_of(cell, index))
        cells.append(shapes)
    return cells


def boxes_of(cell, index):
    walk = cell.begin_shapes_rec(index)
    while not walk.at_end():
        shape = walk.shape()
        if not shape.is_text():
            box = shape.dbbox().transformed(walk.dtrans())
            yield tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
        walk.next()


def one_bbox(cell, layer):
    found = cell[layer]
    assert len(found) == 1, "%s has %d shapes on %s, expected one" % (cell["name"], len(found), layer)
    return found[0]


def extent(cell, layer):
    found = cell[layer]
    assert found, "%s has no shape on %s" % (cell["name"], layer)
    return (min(box[0] for box in found), min(box[1] for box in found),
            max(box[2] for box in found), max(box[3] for box in found))


# FRAME EDGES

def frame_edges(tap, flop):
    """Frame edges of a one-site cell and a FLOP_SITES-site cell, in um."""
    outline = one_bbox(tap, "areaid.standardc")
    height = outline[3] - outline[1]
    edges = {
        "cell height": round(height, 3),
        "site width": round(outline[2] - outline[0], 3),
        "areaid outline": (outline, one_bbox(flop, "areaid.standardc")),
    }

    edges["met1 rails"] = tuple(rail_boxes(cell, "met1.drawing", height) for cell in (tap, flop))

    wells = [one_bbox(cell, "nwell.drawing") for cell in (tap, flop)]
    widths = [one_bbox(cell, "areaid.standardc")[2] for cell in (tap, flop)]
    edges["nwell y edges"] = tuple((well[1], well[3]) for well in wells)
    edges["nwell overhang"] = tuple((round(-well[0], 3), round(well[2] - width, 3))
                                    for well, width in zip(wells, widths))
    edges["hvtp edges"] = tuple(one_bbox(cell, "hvtp.drawing") for cell in (tap, flop))

    # The tap cell has its own implants; dfxtp_1 has the logic-cell ones.
    edges["nsdm top"] = extent(flop, "nsdm.drawing")[3]
    edges["psdm bottom"] = extent(flop, "psdm.drawing")[1]
    return edges


def rail_boxes(cell, layer, height):
    return [box for box in cell[layer] if any(box[1] < y < box[3] for y in (0.0, height))]


def differences(kit, ours):
    return {name: (kit[name], ours[name]) for name in EDGES if kit[name] != ours[name]}


def drawn_frame(folder, sites):
    component = gf.Component(name="frame_test_%d" % next(FRAME_NAMES))
    frame.draw(component, sites)
    path = Path(folder) / ("%s.gds" % component.name)
    component.write_gds(path)
    return read_cells(path, [component.name])[0]


def drawn_edges(folder):
    return frame_edges(drawn_frame(folder, 1), drawn_frame(folder, FLOP_SITES))


# FIXTURES

@pytest.fixture(scope="module")
def kit_edges():
    return frame_edges(*read_cells(pdk_path(KIT_GDS), [TAP, FLOP]))


@pytest.fixture(scope="module")
def our_edges(tmp_path_factory):
    return drawn_edges(tmp_path_factory.mktemp("frame"))


# TESTS

@pytest.mark.parametrize("edge", EDGES)
def test_frame_edge_matches_kit(kit_edges, our_edges, edge):
    assert our_edges[edge] == kit_edges[edge], "kit %s, frame %s" % (kit_edges[edge], our_edges[edge])


def test_kit_edges_have_the_stated_values(kit_edges):
    assert kit_edges["cell height"] == frame.HEIGHT
    assert kit_edges["site width"] == frame.SITE_WIDTH
    assert kit_edges["nsdm top"] == frame.NSDM_TOP
    assert kit_edges["psdm bottom"] == frame.PSDM_BOTTOM
    assert kit_edges["areaid outline"][1] == (0.0, 0.0, round(FLOP_SITES * frame.SITE_WIDTH, 3), frame.HEIGHT)


@pytest.mark.parametrize("constant, edge", SHIFTS)
def test_edge_moved_one_grid_step_is_caught(kit_edges, tmp_path, monkeypatch, constant, edge):
    monkeypatch.setattr(frame, constant, round(getattr(frame, constant) + GRID, 3))

    found = differences(kit_edges, drawn_edges(tmp_path))

    assert edge in found, "moving %s by %.3f um changed only %s" % (constant, GRID, sorted(found))


def test_missing_kit_gds_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk_here"))

    with pytest.raises(FileNotFoundError):
        read_cells(pdk_path(KIT_GDS), [TAP, FLOP])


def test_missing_kit_cell_fails():
    with pytest.raises(LookupError):
        read_cells(pdk_path(KIT_GDS), [TAP, "sky130_fd_sc_hd__dfxtp_0"])


def test_frame_without_nwell_fails(tmp_path):
    tap = drawn_frame(tmp_path, 1)
    tap["nwell.drawing"] = []

    with pytest.raises(AssertionError, match="nwell"):
        frame_edges(tap, drawn_frame(tmp_path, FLOP_SITES))


def test_frame_draws_no_mcon_on_the_rails(tmp_path):
    drawn = drawn_frame(tmp_path, FLOP_SITES)
    assert drawn["mcon.drawing"] == []


def test_kit_rail_mcons_have_the_stated_half_height():
    tap, flop = read_cells(pdk_path(KIT_GDS), [TAP, FLOP])
    for cell in (tap, flop):
        mcons = rail_boxes(cell, "mcon.drawing", frame.HEIGHT)
        assert mcons, "%s has no rail mcons" % cell["name"]
        halves = {round((box[3] - box[1]) / 2, 3) for box in mcons}
        centres = {round((box[3] + box[1]) / 2, 3) for box in mcons}
        assert halves == {frame.KIT_RAIL_MCON_HALF}
        assert centres == {0.0, frame.HEIGHT}
