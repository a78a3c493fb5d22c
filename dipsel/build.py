import argparse
import sys
from pathlib import Path

from dipsel.cells import PLACEMENTS
from dipsel.layout.generator import PlacementError, component
from dipsel.views.lef import LefError, write_lef


def build(names, gds_folder, lef_folder):
    for name in names:
        placement = PLACEMENTS[name]
        cell, geometry = component(placement)
        gds = Path(gds_folder) / (name + ".gds")
        gds.parent.mkdir(parents=True, exist_ok=True)
        cell.write_gds(gds)
        lef = write_lef(gds, name, Path(lef_folder) / (name + ".lef"), placement.directions, tuple(placement.labels or ()))
        print("%s: %d sites, %.3f um2, %s, %s" % (name, geometry.sites, geometry.sites * 0.46 * 2.72, gds, lef))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every placement)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="lef")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in PLACEMENTS]
    if unknown:
        parser.error("no placement for %s" % ", ".join(unknown))
    try:
        build(args.cells or sorted(PLACEMENTS), args.gds, args.lef)
    except (PlacementError, LefError) as error:
        print("build: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
