import tomllib
from pathlib import Path

LAYOUT_LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "dipsel.layout.toml"


class LayoutLimitsError(RuntimeError):
    pass


def load(path=None):
    path = Path(path or LAYOUT_LIMITS)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutLimitsError("layout limits %s do not exist" % path) from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LayoutLimitsError("layout limits %s cannot be parsed: %s" % (path, error)) from None


def limit(section, key, path=None):
    """One number of the locked layout limits, by section and key."""
    path = Path(path or LAYOUT_LIMITS)
    data = load(path)
    table = data.get(section)
    if not isinstance(table, dict):
        raise LayoutLimitsError("layout limits %s have no [%s] section" % (path, section))
    if key not in table:
        raise LayoutLimitsError("layout limits %s have no %s in [%s]" % (path, key, section))
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutLimitsError("layout limits %s give %s.%s as %r, not a number" % (path, section, key, value))
    return value
