from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def read_cell(path, name, error=RuntimeError):
    """Layout and cell of one GDS, failing loudly with `error` on a missing, garbled or short file."""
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
    return layout, cell
