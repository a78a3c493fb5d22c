import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as db

from dipsel.tech import LAYERS
from dipsel.tech.layers import pdk_path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT_GDS = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
DRAW = ("import sys; from dipsel.cells import PLACEMENTS; from dipsel.layout.generator import component; "
        "component(PLACEMENTS[sys.argv[1]])[0].write_gds(sys.argv[2])")
BASES = {}                        # GDS stream of each base cell drawn in this session


def read_case(name):
    path = CASES / name
    with path.open("rb") as stream:
        case = tomllib.load(stream)
    case["path"] = path
    return case


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def box(values):
    x0, y0, x1, y1 = values
    return db.DBox(x0, y0, x1, y1)


def base_stream(base):
    """The generator's GDS of one cell, drawn once per session."""
    # gdsfactory refuses a second cell of the same name in one process, and other tests draw the same cells, so
    # the generator runs in a process of its own.
    if base not in BASES:
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / (base + ".gds")
            result = subprocess.run([sys.executable, "-c", DRAW, base, str(path)], cwd=ROOT, capture_output=True,
                                    text=True)
            if result.returncode != 0:
                raise ValueError("the generator did not draw %s: %s" % (base, result.stderr[-400:]))
            BASES[base] = path.read_bytes()
    return BASES[base]


def start(case, folder):
    """A layout that holds the case's base cell from the generator or its kit cell, or an empty one."""
    layout = db.Layout()
    layout.dbu = 0.001
    kit_cell = case.get("kit_cell")
    if kit_cell:
        kit = db.Layout()
        kit.read(str(pdk_path(KIT_GDS)))
        source = kit.cell(kit_cell)
        if source is None:
            raise ValueError("the kit library has no cell %s" % kit_cell)
        layout.create_cell(kit_cell).copy_tree(source)
    base = case.get("base")
    if base:
        path = Path(folder) / ("%s.base.gds" % base)
        path.write_bytes(base_stream(base))
        layout.read(str(path))
        path.unlink()
    return layout


def edit(layout, cell, entry):
    """One edit of a base cell: cut a box out of a layer, or move the shape of a layer that holds a point."""
    index = layer(layout, entry["layer"])
    region = db.Region(cell.shapes(index)).merged()
    if "cut" in entry:
        region -= db.Region(box(entry["cut"]).to_itype(layout.dbu))
    else:
        x, y = entry["at"]
        point = db.DPoint(x, y).to_itype(layout.dbu)
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        moved = region.interacting(probe)
        if moved.is_empty():
            raise ValueError("%s: no %s shape holds (%g, %g)" % (entry.get("about", "edit"), entry["layer"], x, y))
        dx, dy = entry["by"]
        region = (region - moved) + moved.moved(round(dx / layout.dbu), round(dy / layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region.merged())


def write_case(case, folder):
    """Write the case's GDS into folder and return its path, named as the checks look for it."""
    layout = start(case, folder)
    cells = {}
    for entry in case.get("cell", []):
        cell = layout.cell(entry["name"]) or layout.create_cell(entry["name"])
        cells[entry["name"]] = cell
        for values in entry.get("boxes", []):
            cell.shapes(layer(layout, values[0])).insert(box(values[1:]))
        for name, text, x, y in entry.get("labels", []):
            cell.shapes(layer(layout, name)).insert(db.DText(text, db.DTrans(x, y)))
        for edit_entry in entry.get("edit", []):
            edit(layout, cell, edit_entry)
    for entry in case.get("cell", []):
        for name, x, y in entry.get("places", []):
            child = layout.cell(name)
            if child is None:
                raise ValueError("%s places %s, which the case does not draw" % (entry["name"], name))
            cells[entry["name"]].insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
    path = Path(folder) / ("%s.gds" % case["top"])
    layout.write(str(path))
    return path
