import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dipsel.cells import PLACEMENTS
from dipsel.checks import contacts, relaxed, separation
from dipsel.tech.limits import LAYOUT_LIMITS, LayoutLimitsError, limit

PREFIX = "dipsel-own:layout:"
ROW = re.compile(r"^dipsel-own:layout:(?P<cell>[^/\s]+)/(?P<rule>\S+)\s*=\s*(?P<count>\d+)(?:\s+(?P<reason>\S.*))?$")
CONTACTS = "contacts"             # the rule name under which a cell's contact misses are listed
SEPARATION = "separation"         # and the rule name of its node separation misses


class GateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    rule: str
    count: int
    line: int


# PENDING ROWS
def read_rows(path):
    """The dipsel-own:layout rows of a pending list, keyed by (cell, rule)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GateError("pending list %s does not exist" % path) from None
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(PREFIX):
            continue
        match = ROW.match(line)
        if not match or not match.group("reason"):
            raise GateError("%s:%d: a layout row must read '%sCELL/RULE = COUNT reason', found '%s'"
                            % (path, number, PREFIX, line))
        key = (match.group("cell"), match.group("rule"))
        if key in rows:
            raise GateError("%s:%d: %s/%s is listed twice" % (path, number, *key))
        rows[key] = Row(key[0], key[1], int(match.group("count")), number)
    return rows


# JUDGEMENT
def kind(rule):
    return rule if rule in (CONTACTS, SEPARATION) else "relaxed"


def judge(counts, limits, rows, release=False):
    """Problems of a set of figures against the pending rows.

    counts maps (cell, rule) to the count found, limits maps each check (relaxed, contacts, separation) to the
    most it may give over every cell unlisted, and rows are the pending rows. An empty list passes the gate.
    """
    unlisted = {}
    for (cell, rule), count in counts.items():
        if (cell, rule) not in rows:
            unlisted[kind(rule)] = unlisted.get(kind(rule), 0) + count
    over = {name for name, total in unlisted.items() if total > limits[name]}

    problems = []
    for (cell, rule), count in sorted(counts.items()):
        row = rows.get((cell, rule))
        if row is None:
            if count and kind(rule) in over:
                problems.append("%s/%s: %d found and not listed in the pending list" % (cell, rule, count))
        elif count == 0:
            problems.append("%s/%s: listed at %d, but nothing fails; remove the row" % (cell, rule, row.count))
        elif count != row.count:
            problems.append("%s/%s: %d found, the pending row lists %d" % (cell, rule, count, row.count))
    for key, row in sorted(rows.items()):
        if key not in counts:
            problems.append("%s/%s: listed at %d, but no check of this gate gives that figure; remove the row"
                            % (key[0], key[1], row.count))
    if release:
        problems += ["%s/%s: release refuses every listed layout miss (%d)" % (row.cell, row.rule, row.count)
                     for key, row in sorted(rows.items())]
    return problems


# CHECKS
def measure(cells, gds, out, limits=None):
    """Counts per (cell, rule), with every relaxed rule of the table and the contact and separation misses of
    each cell."""
    out = Path(out)
    found = relaxed.run(gds, cells, out / "relaxed.drc")
    relaxed.write_markers(out / "relaxed.txt", found)
    counts = {(cell, rule): 0 for cell in cells for rule in relaxed.RULES}
    for cell, rule, x, y in found:
        counts[(cell, rule)] += 1

    misses, exceptions = contacts.check(gds, cells)
    contacts.write_report(out / "contacts.md", gds, cells, misses, exceptions)
    for cell in cells:
        counts[(cell, CONTACTS)] = sum(1 for miss in misses if miss.cell == cell)

    min_um = limit("separation", "min_um", limits)
    rows = separation.check(gds, cells, min_um)
    separation.write_report(out / "separation.md", gds, cells, rows, min_um)
    for cell in cells:
        counts[(cell, SEPARATION)] = separation.misses(rows, cell)
    return counts


def figures(cells, counts):
    """The lines that make check prints: each cell's totals, then every rule that has markers."""
    lines = []
    for cell in cells:
        markers = sum(count for (name, rule), count in counts.items() if name == cell and kind(rule) == "relaxed")
        lines.append("%s relaxed_markers %d" % (cell, markers))
        lines.append("%s contact_misses %d" % (cell, counts[(cell, CONTACTS)]))
        lines.append("%s separation_misses %d" % (cell, counts[(cell, SEPARATION)]))
        lines += ["%s %s %d" % (cell, rule, count) for (name, rule), count in sorted(counts.items())
                  if name == cell and kind(rule) == "relaxed" and count]
    return lines


# ENTRY POINT
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dipsel.checks.layout")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every placement)")
    parser.add_argument("--gds", default=str(relaxed.LIBRARY_GDS))
    parser.add_argument("--out", help="folder for the deck, relaxed.txt, contacts.md and separation.md "
                                      "(default with the default --gds: build/reports)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--limits", default=str(LAYOUT_LIMITS))
    parser.add_argument("--release", action="store_true", help="refuse every listed layout miss")
    args = parser.parse_args(argv)
    cells = args.cells or sorted(PLACEMENTS)
    out = args.out or relaxed.default_out(args.gds)
    if out is None:
        print("layout gate: give --out DIR for --gds %s, because only %s writes to %s by default"
              % (args.gds, relaxed.LIBRARY_GDS, relaxed.LIBRARY_OUT), file=sys.stderr)
        return 1

    try:
        limits = {"relaxed": limit("relaxed", "max_markers", args.limits),
                  "contacts": limit("contacts", "max_misses", args.limits),
                  "separation": limit("separation", "max_misses", args.limits)}
        rows = read_rows(args.pending)
        if args.cells:
            rows = {key: row for key, row in rows.items() if key[0] in cells}
        counts = measure(cells, args.gds, out, args.limits)
    except (GateError, LayoutLimitsError, relaxed.RelaxedCheckError, contacts.ContactCheckError,
            separation.SeparationError) as error:
        print("layout gate: %s" % error, file=sys.stderr)
        return 1

    for line in figures(cells, counts):
        print(line)
    print("relaxed_markers = %d" % sum(count for (cell, rule), count in counts.items() if kind(rule) == "relaxed"))
    print("contact_misses = %d" % sum(count for (cell, rule), count in counts.items() if rule == CONTACTS))
    print("separation_misses = %d" % sum(count for (cell, rule), count in counts.items() if rule == SEPARATION))
    problems = judge(counts, limits, rows, args.release)
    for problem in problems:
        print("layout gate: %s" % problem)
    print("layout gate: %s" % ("FAIL" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
