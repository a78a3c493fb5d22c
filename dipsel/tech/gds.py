from pathlib import Path

import klayout.db as db

from dipsel.tech import LAYERS
from dipsel.tech.layers import LayerMapError
from dipsel.tech.rules import UNRULED

GDS_HEADER = b"\x00\x06\x00\x02"
NAMED_TOPS = 8                    # top cells named in a message, the rest only counted


def read_cell(path, name, error=RuntimeError):
    """Layout and cell of one GDS, failing loudly with `error` on a missing, garbled or short file and on a
    file whose top cells are not exactly the named cell."""
    path = Path(path)
    if not path.is_file():
        raise error("GDS file %s does not exist" % path)
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise error("%s is not a GDS stream (no HEADER record at the start)" % path)

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error("GDS file %s cannot be read: %s" % (path, reason)) from None

    cell = layout.cell(name)
    if cell is None:
        raise error("GDS file %s has no cell %s" % (path, name))

    # Shapes in a second top cell or in a parent of the cell would escape every check that reads the cell, so
    # the file must hold the cell alone at the top.
    tops = sorted(top.name for top in layout.top_cells())
    if tops != [name]:
        found = "top cell is" if len(tops) == 1 else "%d top cells are" % len(tops)
        listed = ", ".join(tops[:NAMED_TOPS])
        if len(tops) > NAMED_TOPS:
            listed += " and %d more" % (len(tops) - NAMED_TOPS)
        raise error("GDS file %s must hold exactly one top cell, named %s, but its %s %s"
                    % (path, name, found, listed))
    return layout, cell


def region(layout, cell, name, error=RuntimeError):
    """Merged shapes of one layer in a cell and below it, empty where the file has no such layer."""
    try:
        number, datatype = LAYERS[name]
    except LayerMapError as reason:
        raise error(str(reason)) from None
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def refuse_unruled(layout, cell, error=RuntimeError):
    """Stop on a cell that draws a layer whose contacts the rule table has no relaxed values for."""
    for layer, what in UNRULED.items():
        if not region(layout, cell, layer, error).is_empty():
            raise error("%s draws %s, for which the rule table has no relaxed values" % (cell.name, what))
