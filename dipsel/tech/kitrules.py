import re
import sys
from collections import namedtuple
from pathlib import Path

from dipsel.tech.layers import LayerMapError, pdk_path

KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_TECH = "libs.tech/magic/sky130A.tech"
TOLERANCE = 1e-9

# Kit spellings of rule families
FAMILIES = {
    "diff/tap": "difftap",
    "nsdm": "nsd",
    "psdm": "psd",
    "mcon": "ct",
    "met1": "m1",
    "met2": "m2",
    "met3": "m3",
    "met4": "m4",
    "met5": "m5",
}

Entry = namedtuple("Entry", "value text line")


class KitRuleError(RuntimeError):
    pass


def rule_key(name):
    parts = []
    for part in name.lower().replace(" ", "").split("+"):
        family, dot, number = part.partition(".")
        parts.append(FAMILIES.get(family, family) + dot + number)
    return "+".join(parts)


def read_text(path, kind):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise KitRuleError("%s %s does not exist" % (kind, path)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise KitRuleError("%s %s cannot be read: %s" % (kind, path, error)) from None


def add(index, name, entry):
    index.setdefault(rule_key(name), []).append(entry)


# KLAYOUT DECK

OUTPUT = re.compile(r"\.output\(\s*([\"'])(.*?)\1\s*(?:,\s*([\"'])(.*?)\3\s*)?\)", re.S)
ASSIGNMENT = re.compile(r"([a-z_]\w*)\s*=(?![=~])\s*(.+)", re.S)
MEASURE = re.compile(r"\.(?:width|space|separation|enclosing|enclosed|isolated|notch|overlap)\(")
NUMBER = re.compile(r"\d+(?:\.\d*)?")
UNIVERSAL = re.compile(r"\.drc\(\s*(?:width|space|separation|enclosing|isolated|notch|length)"
                       r"(?:\([^()]*\))?\s*[<>]=?\s*(\d+(?:\.\d*)?)\s*\)")
COVERAGE = re.compile(r"\.not\(\s*[a-z_]\w*\s*\)\s*$")
IDENTIFIER = re.compile(r"(?<![\w.:$@])([a-z_]\w*)(?!\w|\s*\()")
STRING = re.compile(r"\"(?:\\.|[^\"\\])*\"|'(?:\\.|[^'\\])*'", re.S)


def ruby_statements(text, path):
    statements = []
    buffer = []
    depth = 0
    quote = None
    line = start = 1
    i = 0
    while i < len(text):
        char = text[i]
        if quote:
            buffer.append(char)
            if char == "\\" and i + 1 < len(text):
                buffer.append(text[i + 1])
                line += text[i + 1] == "\n"
                i += 1
            elif char == quote:
                quote = None
            line += char == "\n"
        elif char == "#":
            while i + 1 < len(text) and text[i + 1] != "\n":
                i += 1
        elif char == "\n":
            if depth == 0:
                if "".join(buffer).strip():
                    statements.append((start, "".join(buffer).strip()))
                buffer = []
                start = line + 1
            else:
                buffer.append(" ")
            line += 1
        else:
            if char in "\"'":
                quote = char
            elif char in "([{":
                depth += 1
            elif char in ")]}":
                depth -= 1
                if depth < 0:
                    raise KitRuleError("KLayout deck %s: unmatched '%s' on line %d" % (path, char, line))
            buffer.append(char)
        i += 1

    if quote or depth:
        raise KitRuleError("KLayout deck %s: the statement from line %d never closes its %s"
                           % (path, start, "string" if quote else "brackets"))
    if "".join(buffer).strip():
        statements.append((start, "".join(buffer).strip()))
    return statements


def arguments(expression, start):
    found = []
    depth = 0
    begin = start
    for i in range(start, len(expression)):
        char = expression[i]
        if char in "([{":
            depth += 1
        elif char in ")]}" and depth:
            depth -= 1
        elif char in ",)]}":
            found.append(expression[begin:i].strip())
            if char != ",":
                break
            begin = i + 1
    return found


def measured(expression):
    expression = STRING.sub('""', expression)
    values = [float(value) for value in UNIVERSAL.findall(expression)]
    for match in MEASURE.finditer(expression):
        numbers = [text for text in arguments(expression, match.end()) if NUMBER.fullmatch(text)]
        values += [float(numbers[0])] if numbers else []
    return values


def traced(expression, line, assignments, seen):
    """Distances measured by the variables an expression is built from."""
    values = []
    for name in IDENTIFIER.findall(STRING.sub('""', expression)):
        earlier = [(number, text) for number, text in assignments.get(name, ()) if number < line]
        if not earlier or (name, earlier[-1][0]) in seen:
            continue
        seen.add((name, earlier[-1][0]))
        number, text = earlier[-1]
        values += measured(text) or traced(text, number, assignments, seen)
    return values


def read_klayout(path):
    """Rule name to the distances, in um, that a KLayout DRC deck checks for it."""
    text = read_text(path, "KLayout deck")
    statements = ruby_statements(text, path)

    # Variable assignments
    assignments = {}
    for line, statement in statements:
        match = ASSIGNMENT.fullmatch(statement)
        if match and ".output(" not in statement:
            assignments.setdefault(match.group(1), []).append((line, match.group(2)))

    # Rule outputs
    index = {}
    for line, statement in statements:
        if ".output(" not in statement:
            continue
        match = OUTPUT.search(statement)
        if not match or not match.group(2).strip():
            raise KitRuleError("KLayout deck %s: cannot read the rule name on line %d: %s"
                               % (path, line, statement[:120]))
        name, message = match.group(2).strip(), match.group(4) or ""
        checked = statement[:match.start()]

        # Layer X.not(Y) flags any X outside Y, which is an enclosure of 0.
        values = measured(checked)
        if not values and COVERAGE.search(checked):
            values = [0.0]
        if not values:
            values = traced(checked, line, assignments, set())
        for value in sorted(set(values)) or [None]:
            add(index, name, Entry(value, message or statement, line))

    if not index:
        raise KitRuleError("KLayout deck %s has no .output(\"rule\", ...) statement" % path)
    return index


# MAGIC TECH FILE

# Distance position by keyword
DISTANCE_WORD = {
    "width": 2,
    "spacing": 3,
    "surround": 3,
    "overhang": 3,
    "extend": 3,
    "edge4way": 3,
    "widespacing": 4,
    "cifwidth": 2,
    "cifspacing": 3,
}
NO_DISTANCE = {"area", "angles", "rect_only", "exact_overlap", "cifmaxwidth",
               "variants", "style", "cifstyle", "scalefactor"}
UNITS_NM = {"nanometers": 1.0, "angstroms": 0.1, "": 10.0}
RULE_NAME = re.compile(r"\(([^()]*)\)\s*$")

# Magic draws these rules into its GDS output instead of checking them:
# each names the cifoutput layer and the type it is grown from.
CIF_RULES = {"licon.9": ("npc", "pc")}


def section(lines, name, path):
    starts = [i for i, text in enumerate(lines) if text.rstrip() == name]
    if not starts:
        raise KitRuleError("Magic tech file %s has no '%s' section" % (path, name))
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].rstrip() == "end":
            return [(i + 1, lines[i]) for i in range(starts[0] + 1, end)]
    raise KitRuleError("Magic tech file %s: the '%s' section from line %d has no 'end'"
                       % (path, name, starts[0] + 1))


def magic_statements(numbered, path):
    statements = []
    pending = None
    for line, text in numbered:
        text = text.strip()
        if pending is None and (not text or text.startswith("#")):
            continue
        if pending is not None:
            start, joined = pending
            text = joined + " " + text
        else:
            start = line
        if text.endswith("\\"):
            pending = (start, text[:-1].rstrip())
            continue
        pending = None
        statements.append((start, text))
    if pending is not None:
        raise KitRuleError("Magic tech file %s: the statement on line %d ends in a backslash"
                           % (path, pending[0]))
    return statements


def split_message(statement):
    # Magic reads a message whose closing quote is missing (the kit has two,
    # capm.7 and cap2m.7), so such a message runs to the end of the statement.
    head, quote, message = statement.partition('"')
    message = message.strip()
    if message.endswith('"'):
        message = message[:-1]
    return head.split(), message


def cif_styles(statements, path):
    styles = {}
    order = []
    current = None
    for line, statement in statements:
        words = statement.split()
        if words[0] == "style":
            if len(words) < 2:
                raise KitRuleError("Magic tech file %s: the style on line %d has no name" % (path, line))
            current = {"unit_nm": None, "layers": [], "line": line}
            styles[words[1]] = current
            order.append(words[1])
        elif current is None:
            raise KitRuleError("Magic tech file %s: line %d comes before any cifoutput style" % (path, line))
        elif words[0] == "scalefactor":
            unit = words[2].lower() if len(words) > 2 else ""
            if unit not in UNITS_NM or not words[1].isdigit():
                raise KitRuleError("Magic tech file %s: cannot read the scalefactor on line %d" % (path, line))
            current["unit_nm"] = UNITS_NM[unit]
            current["lambda"] = int(words[1]) * UNITS_NM[unit]
        elif words[0] in ("layer", "templayer"):
            if len(words) < 2:
                raise KitRuleError("Magic tech file %s: cannot read the layer on line %d" % (path, line))
            types = words[2].split(",") if len(words) > 2 else []
            current["layers"].append({"name": words[1].lower(), "types": types,
                                      "line": line, "steps": []})
        elif current["layers"]:
            current["layers"][-1]["steps"].append((line, words))
    for name in order:
        if styles[name]["unit_nm"] is None:
            raise KitRuleError("Magic tech file %s: cifoutput style %s has no scalefactor" % (path, name))
    return styles, order


def read_magic(path):
    """Rule name to the distances, in um, that a Magic tech file checks or draws for it."""
    lines = read_text(path, "Magic tech file").splitlines()
    styles, order = cif_styles(magic_statements(section(lines, "cifoutput", path), path), path)
    if not order:
        raise KitRuleError("Magic tech file %s has no cifoutput style" % path)

    # DRC DISTANCES
    statements = magic_statements(section(lines, "drc", path), path)
    scale = None
    lambda_nm = styles[order[0]]["lambda"]
    rules = []
    for line, statement in statements:
        words, message = split_message(statement)
        keyword = words[0] if words else ""
        if keyword == "scalefactor":
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) == 0:
                raise KitRuleError("Magic tech file %s: cannot read the drc scalefactor on line %d"
                                   % (path, line))
            scale = int(words[1])
        elif keyword == "cifstyle":
            if len(words) != 2 or words[1] not in styles:
                raise KitRuleError("Magic tech file %s: line %d names no cifoutput style" % (path, line))
            lambda_nm = styles[words[1]]["lambda"]
        elif keyword in DISTANCE_WORD:
            position = DISTANCE_WORD[keyword]
            if len(words) <= position or not words[position].isdigit():
                raise KitRuleError("Magic tech file %s: cannot read the distance on line %d: %s"
                                   % (path, line, statement[:120]))
            rules.append((line, int(words[position]), message))
        elif keyword in NO_DISTANCE:
            rules.append((line, None, message))
        else:
            raise KitRuleError("Magic tech file %s: unknown drc statement on line %d: %s"
                               % (path, line, statement[:120]))
    if scale is None:
        raise KitRuleError("Magic tech file %s: the drc section has no scalefactor" % path)

    index = {}
    for line, distance, message in rules:
        match = RULE_NAME.search(message)
        if not match:
            continue
        value = None if distance is None else round(distance * lambda_nm / scale / 1000, 6)
        add(index, match.group(1), Entry(value, message, line))

    # GROWN LAYERS
    for rule, (layer, source) in CIF_RULES.items():
        for name in order:
            for block in styles[name]["layers"]:
                if block["name"] != layer or source not in block["types"]:
                    continue
                grows = [(line, words) for line, words in block["steps"] if words[0] == "grow"]
                if not grows or len(grows[0][1]) != 2 or not grows[0][1][1].isdigit():
                    raise KitRuleError("Magic tech file %s: layer %s on line %d has no readable grow"
                                       % (path, layer.upper(), block["line"]))
                line, words = grows[0]
                value = round(int(words[1]) * styles[name]["unit_nm"] / 1000, 6)
                text = "cifoutput style %s grows %s around %s" % (name, layer.upper(), source)
                add(index, rule, Entry(value, text, line))
    return index


# CONTEXT AND TABLE CHECK

def message_words(text):
    found = set()
    for word in re.findall(r"[a-z0-9]+", RULE_NAME.sub("", text.lower())):
        found.add(word[:-1] if len(word) > 3 and word.endswith("s") else word)
    return found


def distinct(values):
    kept = []
    for value in sorted(values):
        if not kept or value - kept[-1] > TOLERANCE:
            kept.append(value)
    return kept


def select(entries, context=""):
    """Distances of the entries that a row's context points at."""
    valued = [entry for entry in entries if entry.value is not None]
    if len(distinct(entry.value for entry in valued)) <= 1:
        return distinct(entry.value for entry in valued)

    # An entry qualifies when the context holds every word that sets its message
    # apart from the rule's other messages; the most specific qualifying entries win.
    wanted = message_words(context or "")
    shared = set.intersection(*(message_words(entry.text) for entry in valued))
    ranked = []
    for entry in valued:
        own = message_words(entry.text) - shared
        if own <= wanted:
            ranked.append((len(own), entry.value))
    if not ranked:
        return []
    best = max(rank for rank, _ in ranked)
    return distinct(value for rank, value in ranked if rank == best)


def kit_paths():
    try:
        return {"klayout": pdk_path(KLAYOUT_DECK), "magic": pdk_path(MAGIC_TECH)}
    except LayerMapError as error:
        raise KitRuleError(str(error)) from None


def read_kits(klayout=None, magic=None):
    paths = kit_paths() if klayout is None or magic is None else {}
    return {"klayout": read_klayout(klayout or paths["klayout"]),
            "magic": read_magic(magic or paths["magic"])}


def stated(kits, source, name, context=""):
    return select(kits[source].get(rule_key(name), []), context)


def check_table(rules, kits=None):
    """Problems with the kit values of a rule table, one line each."""
    kits = kits if kits is not None else read_kits()
    rows = rules.values() if isinstance(rules, dict) else rules
    problems = []
    for row in rows:
        name = row.get("name", "?")
        source = row.get("source")
        if source not in kits:
            problems.append("%s: source %r is neither %s" % (name, source, " nor ".join(sorted(kits))))
            continue
        if not isinstance(row.get("kit"), (int, float)):
            problems.append("%s: kit value %r is not a number" % (name, row.get("kit")))
            continue

        entries = kits[source].get(rule_key(name), [])
        if not entries:
            others = []
            for other in sorted(kits):
                if other != source and kits[other].get(rule_key(name)):
                    values = stated(kits, other, name, row.get("context"))
                    others.append("%s (%s)" % (other, ", ".join("%g" % value for value in values)))
            if others:
                problems.append("%s: %s does not hold it, but %s does" % (name, source, " and ".join(others)))
            else:
                problems.append("%s: neither kit file holds it" % name)
            continue

        # Value against the kit
        values = select(entries, row.get("context"))
        if not values:
            given = distinct(entry.value for entry in entries if entry.value is not None)
            if given:
                problems.append("%s: context %r picks none of %s's values %s"
                                % (name, row.get("context"), source, given))
            else:
                problems.append("%s: %s states no distance for it" % (name, source))
        elif len(values) > 1:
            problems.append("%s: context %r does not choose among %s's values %s"
                            % (name, row.get("context"), source, values))
        elif abs(values[0] - row["kit"]) > TOLERANCE:
            lines = sorted({entry.line for entry in entries if entry.value is not None
                            and abs(entry.value - values[0]) <= TOLERANCE})
            problems.append("%s: kit %.10g, but %s states %.10g (line %s)"
                            % (name, row["kit"], source, values[0], ", ".join(map(str, lines))))
    return problems


if __name__ == "__main__":
    from dipsel.tech.rules import load

    found = check_table(load(*sys.argv[1:2])[0])
    for problem in found:
        print(problem)
    sys.exit(1 if found else 0)
