import itertools
import re
from pathlib import Path

import gdsfactory as gf
import klayout.db as db
import pytest

from dipsel.cells import PLACEMENTS
from dipsel.layout import frame
from dipsel.tech import LAYERS
from dipsel.tech.gds import region
from dipsel.tech.layers import pdk_path
from tests.layout_cases import read_case, write_case

KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
FLOP_SITES = 16
GRID = 0.005
FRAME_NAMES = itertools.count()
ROOT = Path(__file__).resolve().parent.parent
BUILT_GDS = ROOT / "build" / "gds"
LEF_FOLDERS = ["build/lef", "lef"]           # written by make views, and the committed copy
COMMITTED_LEF = ROOT / "lef"
FRAME_CASES = ["frame_base.toml", "frame_nwell_cut.toml", "frame_met1_rail_short.toml", "frame_hvtp_edge.toml"]

EDGES = [
    "cell height",
    "site width",
    "areaid outline",
    "met1 rails",
    "li1 rails",
    "nwell y edges",
    "nwell overhang",
    "hvtp edges",
    "nsdm bottom",
    "nsdm top",
    "psdm bottom",
    "psdm top",
]

# A frame constant moved by one grid step, and the edge that must then differ
SHIFTS = [
    ("HEIGHT", "cell height"),
    ("SITE_WIDTH", "site width"),
    ("RAIL_HALF", "met1 rails"),
    ("LI_RAIL_HALF", "li1 rails"),
    ("NWELL_BOTTOM", "nwell y edges"),
    ("NWELL_TOP", "nwell y edges"),
    ("NWELL_OVERHANG", "nwell overhang"),
    ("HVTP_BOTTOM", "hvtp edges"),
    ("HVTP_TOP", "hvtp edges"),
    ("NSDM_BOTTOM", "nsdm bottom"),
    ("NSDM_TOP", "nsdm top"),
    ("PSDM_BOTTOM", "psdm bottom"),
    ("PSDM_TOP", "psdm top"),
]
FRAME_LAYERS = ["areaid.standardc", "met1.drawing", "li1.drawing", "mcon.drawing", "nwell.drawing",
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

    # dfxtp_1 draws its li1 rails merged with the supply straps, so only their outer edges are read there.
    flop_li1 = extent(flop, "li1.drawing")
    edges["li1 rails"] = (rail_boxes(tap, "li1.drawing", height), (flop_li1[1], flop_li1[3]))

    wells = [one_bbox(cell, "nwell.drawing") for cell in (tap, flop)]
    widths = [one_bbox(cell, "areaid.standardc")[2] for cell in (tap, flop)]
    edges["nwell y edges"] = tuple((well[1], well[3]) for well in wells)
    edges["nwell overhang"] = tuple((round(-well[0], 3), round(well[2] - width, 3))
                                    for well, width in zip(wells, widths))
    edges["hvtp edges"] = tuple(one_bbox(cell, "hvtp.drawing") for cell in (tap, flop))

    # The tap cell has its own implants; dfxtp_1 has the logic-cell ones.
    edges["nsdm bottom"] = extent(flop, "nsdm.drawing")[1]
    edges["nsdm top"] = extent(flop, "nsdm.drawing")[3]
    edges["psdm bottom"] = extent(flop, "psdm.drawing")[1]
    edges["psdm top"] = extent(flop, "psdm.drawing")[3]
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


# BUILT CELLS

def built_frame_problems(gds_path, lef_path, kit_edges):
    """Every way a built cell's frame and LEF rails differ from the kit's edges, one sentence each."""
    gds_path = Path(gds_path)
    name = gds_path.stem
    if not gds_path.is_file():
        return ["GDS file %s does not exist" % gds_path]
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(name)
    if cell is None:
        return ["GDS file %s holds no cell %s" % (gds_path, name)]
    dbu = layout.dbu

    width, problem = outline_width(region(layout, cell, "areaid.standardc"), dbu, kit_edges)
    if width is None:
        return [problem]

    # WELLS AND IMPLANTS
    left, right = kit_edges["nwell overhang"][1]
    expected = {
        "nwell": (-left, kit_edges["nwell y edges"][1][0], width + right, kit_edges["nwell y edges"][1][1]),
        "hvtp": (0.0, kit_edges["hvtp edges"][1][1], width, kit_edges["hvtp edges"][1][3]),
        "nsdm": (0.0, kit_edges["nsdm bottom"], width, kit_edges["nsdm top"]),
        "psdm": (0.0, kit_edges["psdm bottom"], width, kit_edges["psdm top"]),
    }
    problems = []
    for layer, box in expected.items():
        problems += box_problems(region(layout, cell, layer + ".drawing"), layer, box, dbu)

    # RAILS
    for layer in ("met1", "li1"):
        bands = rail_bands(kit_edges["%s rails" % layer][0], width)
        problems += rail_problems(region(layout, cell, layer + ".drawing"), layer, bands, width, dbu)

    return problems + lef_problems(lef_path, name, width, kit_edges)


def outline_width(areaid, dbu, kit_edges):
    """Width in um of a one-box outline (0, 0, W, height), or None and the reason it is not one."""
    polygons = list(areaid.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        return None, "areaid.standardc is %d polygon(s), not one box" % len(polygons)
    box = polygons[0].bbox()
    site = round(kit_edges["site width"] / dbu)
    if box.left != 0 or box.bottom != 0 or box.top != round(kit_edges["cell height"] / dbu) \
            or box.right <= 0 or box.right % site:
        return None, ("areaid.standardc is %s, not (0, 0, W, %.3f) with W a whole number of %.3f um sites"
                      % (where(db.Region(box), dbu), kit_edges["cell height"], kit_edges["site width"]))
    return round(box.right * dbu, 3), None


def um_region(box, dbu):
    return db.Region(db.DBox(*box).to_itype(dbu))


def where(region, dbu):
    box = region.bbox().to_dtype(dbu)
    return "(%.3f, %.3f, %.3f, %.3f)" % (box.left, box.bottom, box.right, box.top)


def area(region, dbu):
    return region.area() * dbu * dbu


def box_problems(region, layer, box, dbu):
    target = um_region(box, dbu)
    problems = []
    missing = target - region
    if not missing.is_empty():
        problems.append("%s lacks %.4f um2 of the box %s within %s"
                        % (layer, area(missing, dbu), where(target, dbu), where(missing, dbu)))
    extra = region - target
    if not extra.is_empty():
        problems.append("%s reaches %.4f um2 past the box %s within %s"
                        % (layer, area(extra, dbu), where(target, dbu), where(extra, dbu)))
    return problems


def rail_bands(kit_rails, width):
    """The kit's two rail boxes of one cell, stretched over 0..width."""
    low, high = sorted(kit_rails, key=lambda box: box[1])
    return {"VGND": (0.0, low[1], width, low[3]), "VPWR": (0.0, high[1], width, high[3])}


def rail_problems(region, layer, bands, width, dbu):
    """Rail bands not fully covered, and any shape past the outline in x or the rails' outer edges in y."""
    problems = []
    for net, band in bands.items():
        missing = um_region(band, dbu) - region
        if not missing.is_empty():
            problems.append("%s %s rail lacks %.4f um2 of the band %s within %s"
                            % (layer, net, area(missing, dbu), where(um_region(band, dbu), dbu), where(missing, dbu)))
    limit = um_region((0.0, bands["VGND"][1], width, bands["VPWR"][3]), dbu)
    outside = region - limit
    if not outside.is_empty():
        problems.append("%s reaches %.4f um2 past %s within %s"
                        % (layer, area(outside, dbu), where(limit, dbu), where(outside, dbu)))
    return problems


# LEF RAILS

def lef_problems(lef_path, name, width, kit_edges):
    """SIZE and the met1 rail RECT of PIN VPWR and PIN VGND of one macro, against the built outline."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        return ["LEF file %s does not exist" % lef_path]
    try:
        size, rects = read_macro(lef_path.read_text(), name)
    except ValueError as error:
        return ["LEF file %s cannot be read: %s" % (lef_path, error)]

    problems = []
    expected = (width, kit_edges["cell height"])
    if size != expected:
        problems.append("LEF SIZE of %s in %s is %.3f BY %.3f, not %.3f BY %.3f" % (name, lef_path, *size, *expected))
    for net, band in rail_bands(kit_edges["met1 rails"][0], width).items():
        rail = tuple(round(value, 3) for value in band)
        if rail not in rects.get(net, {}).get("met1", []):
            problems.append("LEF %s of %s in %s has no met1 RECT (%.3f, %.3f, %.3f, %.3f)"
                            % (net, name, lef_path, *rail))
    return problems


def read_macro(text, name):
    """SIZE and the RECTs of each PIN by layer, in um, of MACRO name."""
    match = re.search(r"^MACRO %s\s*$(.*?)^END %s\s*$" % (name, name), text, re.S | re.M)
    if not match:
        raise ValueError("no MACRO %s closed by END %s" % (name, name))
    size = None
    rects = {}
    pin = layer = None
    for line in match.group(1).splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise ValueError("SIZE line '%s' is not 'SIZE W BY H'" % line.strip())
            size = (round(float(words[1]), 3), round(float(words[3]), 3))
        elif words[0] == "PIN":
            pin = words[1]
            rects[pin] = {}
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin:
            if len(words) != 5:
                raise ValueError("RECT line '%s' of PIN %s does not hold four numbers" % (line.strip(), pin))
            rects[pin].setdefault(layer, []).append(tuple(round(float(word), 3) for word in words[1:]))
    if size is None:
        raise ValueError("MACRO %s has no SIZE" % name)
    return size, rects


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


@pytest.mark.parametrize("lef_folder", LEF_FOLDERS)
@pytest.mark.parametrize("name", sorted(PLACEMENTS))
def test_built_frame_matches_kit(kit_edges, name, lef_folder):
    problems = built_frame_problems(BUILT_GDS / (name + ".gds"), ROOT / lef_folder / (name + ".lef"), kit_edges)
    assert problems == []


@pytest.mark.parametrize("case_name", FRAME_CASES)
def test_planted_frame_case(kit_edges, tmp_path, case_name):
    case = read_case(case_name)
    gds_path = write_case(case, tmp_path)

    problems = built_frame_problems(gds_path, COMMITTED_LEF / (case["top"] + ".lef"), kit_edges)

    print("%s: %s" % (case_name, problems))
    assert {problem.split()[0] for problem in problems} == set(case["expect"]["frame"]), problems


def test_missing_built_gds_fails(kit_edges, tmp_path):
    gds_path = tmp_path / "dipsel__plat_1.gds"

    problems = built_frame_problems(gds_path, COMMITTED_LEF / "dipsel__plat_1.lef", kit_edges)

    assert problems == ["GDS file %s does not exist" % gds_path]


def test_built_gds_without_the_cell_fails(kit_edges, tmp_path):
    renamed = tmp_path / "dipsel__pgen_1.gds"
    renamed.write_bytes((BUILT_GDS / "dipsel__plat_1.gds").read_bytes())

    problems = built_frame_problems(renamed, COMMITTED_LEF / "dipsel__pgen_1.lef", kit_edges)

    assert problems == ["GDS file %s holds no cell dipsel__pgen_1" % renamed]


def test_built_gds_without_psdm_fails(kit_edges, tmp_path):
    layout = db.Layout()
    layout.read(str(BUILT_GDS / "dipsel__plat_1.gds"))
    layout.delete_layer(layout.find_layer(*LAYERS["psdm.drawing"]))
    path = tmp_path / "dipsel__plat_1.gds"
    layout.write(str(path))

    problems = built_frame_problems(path, COMMITTED_LEF / "dipsel__plat_1.lef", kit_edges)

    assert [problem.split()[0] for problem in problems] == ["psdm"], problems


def test_short_vpwr_rail_in_lef_fails(kit_edges, tmp_path):
    text = (COMMITTED_LEF / "dipsel__plat_1.lef").read_text()
    rail = "RECT 0.000 2.480 6.900 2.960 ;"
    assert text.count(rail) == 1
    lef_path = tmp_path / "dipsel__plat_1.lef"
    lef_path.write_text(text.replace(rail, "RECT 0.000 2.480 6.850 2.960 ;"))

    problems = built_frame_problems(BUILT_GDS / "dipsel__plat_1.gds", lef_path, kit_edges)

    print(problems)
    assert len(problems) == 1 and problems[0].startswith("LEF VPWR "), problems


def test_truncated_lef_fails(kit_edges, tmp_path):
    text = (COMMITTED_LEF / "dipsel__plat_1.lef").read_text()
    lef_path = tmp_path / "dipsel__plat_1.lef"
    lef_path.write_text(text[:len(text) // 2])

    problems = built_frame_problems(BUILT_GDS / "dipsel__plat_1.gds", lef_path, kit_edges)

    assert len(problems) == 1 and "cannot be read" in problems[0], problems


def test_missing_lef_fails(kit_edges, tmp_path):
    lef_path = tmp_path / "dipsel__plat_1.lef"

    problems = built_frame_problems(BUILT_GDS / "dipsel__plat_1.gds", lef_path, kit_edges)

    assert problems == ["LEF file %s does not exist" % lef_path]
