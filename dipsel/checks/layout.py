import argparse
import sys

from dipsel.cells import PLACEMENTS
from dipsel.checks import contacts, relaxed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.checks.layout")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every placement)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--report", default="build/reports/contacts.md")
    args = parser.parse_args(argv)
    cells = args.cells or sorted(PLACEMENTS)

    # node separation is not printed until a DICE cell and its check exist, so its row cannot pass by default
    failed = relaxed.main(["--gds", args.gds, "--deck", "build/relaxed.drc", *cells])
    failed |= contacts.main(["--gds", args.gds, "--report", args.report, *cells])
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
