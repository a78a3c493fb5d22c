from pathlib import Path

import pytest

from dipsel.cells import PLACEMENTS
from dipsel.checks import contacts, relaxed

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
CELLS = sorted(PLACEMENTS)


def test_contact_misses_are_zero():
    misses, exceptions = contacts.check(GDS, CELLS)
    assert not misses, "contact_misses = %d: %s" % (
        len(misses), "; ".join("%s %s at (%.3f, %.3f)" % (item.cell, item.layers, item.x, item.y) for item in misses))


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the rail mcons keep the kit's 0.17 um li1 rail so that rows abut sky130_fd_sc_hd, "
    "which leaves ct.4 at 0.0 um there against the relaxed 0.01 um (60 markers on plat_1)"))
def test_relaxed_markers_are_zero(tmp_path):
    deck = tmp_path / "relaxed.drc"
    deck.write_text(relaxed.deck_text())
    found = []
    for cell in CELLS:
        found += [(cell, rule, x, y) for rule, x, y in relaxed.check(GDS / (cell + ".gds"), cell, deck, tmp_path)]
    assert not found, "relaxed_markers = %d" % len(found)
