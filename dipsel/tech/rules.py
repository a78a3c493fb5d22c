import math
import tomllib
from pathlib import Path

from dipsel.tech.limits import LayoutLimitsError, limit

TABLE = Path(__file__).with_name("rules.toml")

# Contacts on these layers have no relaxed rules in the table yet, so a cell that draws them stops every check
# that reads the table instead of passing with those connections uncounted.
UNRULED = {"tap.drawing": "tap contacts (licon.7)", "via.drawing": "met1 to met2 vias (via.*, m2.*)"}


class RuleTableError(RuntimeError):
    pass


def relax(kit):
    """Kit minimum plus the locked margin, at least the locked least step, rounded up to the locked grid."""
    try:
        margin, least, grid = (limit("relaxed", key) for key in ("margin", "least_um", "grid_um"))
    except LayoutLimitsError as error:
        raise RuleTableError(str(error)) from None
    raw = kit + max(margin * kit, least)
    return round(math.ceil(round(raw / grid, 6)) * grid, 3)


def load(path=TABLE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleTableError("rule table %s does not exist" % path) from None
    except tomllib.TOMLDecodeError as error:
        raise RuleTableError("rule table %s cannot be parsed: %s" % (path, error)) from None
    rows = data.get("rule")
    if not rows:
        raise RuleTableError("rule table %s has no [[rule]] rows" % path)
    rules = {}
    for row in rows:
        for key in ("name", "check", "layers", "kit", "source", "relaxed"):
            if key not in row:
                raise RuleTableError("rule %s in %s has no %s" % (row.get("name", "?"), path, key))
        if row["source"] not in ("klayout", "magic"):
            raise RuleTableError("rule %s names source %s" % (row["name"], row["source"]))
        if abs(relax(row["kit"]) - row["relaxed"]) > 1e-9:
            raise RuleTableError("rule %s: relaxed %.3f is not %.3f from kit %.3f"
                                 % (row["name"], row["relaxed"], relax(row["kit"]), row["kit"]))
        rules[row["name"]] = row
    return rules, data.get("width", {})


RULES, WIDTHS = load()


def relaxed(name):
    try:
        return RULES[name]["relaxed"]
    except KeyError:
        raise RuleTableError("rule %s is not in the rule table" % name) from None
