import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class LibertyParseError(RuntimeError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyParseError("%s %s holds %d groups %s%s" % (self.kind, self.names, len(found), kind,
                                                                   "" if name is None else " " + name))
        return found[0]

    def floats(self, key):
        """Numbers of a complex attribute such as values or index_1, row by row."""
        if key not in self.complex:
            raise LibertyParseError("%s %s has no %s" % (self.kind, self.names, key))
        rows = []
        for argument in self.complex[key]:
            try:
                rows.append([float(part) for part in argument.split(",") if part.strip()])
            except ValueError:
                raise LibertyParseError("%s of %s %s holds '%s'" % (key, self.kind, self.names, argument)) from None
        return rows


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyParseError("cannot read '%s'" % text[position:match.start()][:40])
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise LibertyParseError("cannot read '%s'" % text[position:][:40])


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_text(text):
    stream = list(tokens(text))
    if not stream:
        raise LibertyParseError("there is no group to read")
    root, position = parse_group(stream, 0)
    if position != len(stream):
        raise LibertyParseError("text after the end of group %s %s" % (root.kind, root.names))
    return root


def parse_group(stream, position):
    def expect(token):
        nonlocal position
        if position >= len(stream) or stream[position] != token:
            found = stream[position] if position < len(stream) else "the end"
            raise LibertyParseError("expected '%s' but found '%s'" % (token, found))
        position += 1

    def at(index):
        if index >= len(stream):
            raise LibertyParseError("the text ends inside a group")
        return stream[index]

    kind = at(position)
    position += 1
    expect("(")
    names = []
    while at(position) != ")":
        if stream[position] != ",":
            names.append(unquote(stream[position]))
        position += 1
    position += 1
    group = Group(kind, names)
    expect("{")
    while position < len(stream) and stream[position] != "}":
        key = stream[position]
        following = stream[position + 1] if position + 1 < len(stream) else None
        if following == ":":
            position += 2
            value = []
            while at(position) != ";":
                value.append(unquote(stream[position]))
                position += 1
            position += 1
            group.attributes[key] = " ".join(value)
        elif following == "(":
            close = position + 2
            while close < len(stream) and stream[close] != ")":
                close += 1
            if close >= len(stream):
                raise LibertyParseError("%s ( has no ')'" % key)
            after = stream[close + 1] if close + 1 < len(stream) else None
            if after == "{":
                child, position = parse_group(stream, position)
                group.groups.append(child)
            else:
                arguments = [unquote(token) for token in stream[position + 2:close] if token != ","]
                group.complex[key] = arguments
                position = close + 1
                if position < len(stream) and stream[position] == ";":
                    position += 1
        else:
            raise LibertyParseError("cannot read '%s' in %s %s" % (key, kind, names))
    expect("}")
    return group, position


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyParseError("Liberty file %s does not exist" % path)
    try:
        return parse_text(path.read_text())
    except LibertyParseError as error:
        raise LibertyParseError("%s: %s" % (path, error)) from None


def cell_text(path, name):
    """The text of one cell group cut from a large Liberty file, so that only it is parsed."""
    path = Path(path)
    if not path.is_file():
        raise LibertyParseError("Liberty file %s does not exist" % path)
    text = path.read_text()
    match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text, re.M)
    if not match:
        raise LibertyParseError("%s holds no cell %s" % (path, name))
    depth = 0
    for piece in re.finditer(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', text[match.end() - 1:], re.S):
        if piece.group() == "{":
            depth += 1
        elif piece.group() == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():match.end() - 1 + piece.end()]
    raise LibertyParseError("cell %s in %s is not closed" % (name, path))


def parse_cell(path, name):
    try:
        return parse_text(cell_text(path, name))
    except LibertyParseError as error:
        raise LibertyParseError("%s: %s" % (path, error)) from None
