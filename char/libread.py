"""Read a Liberty file into a tree of groups and attributes."""

import bisect
from dataclasses import dataclass, field
import pathlib
import re

TOKEN = re.compile(
    r"""\s*(?:
        (?P<skip>/\*.*?\*/|//[^\n]*|\\[ \t]*\r?\n)
      | (?P<string>"[^"\\\n]*(?:\\.[^"\\\n]*)*")
      | (?P<punct>[(){}:;,])
      | (?P<word>(?:[^\s(){}:;,"\\/]|/(?![*/]))(?:[^\s(){}:;,"\\/]+|/(?![*/]))*)
      | (?P<bad>\S)
    )""",
    re.VERBOSE | re.DOTALL,
)
NUMBER_SEPARATOR = re.compile(r"[\s,]+")


class LibertyError(ValueError):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")
        self.path = path
        self.line = line
        self.message = message


@dataclass
class Attribute:
    name: str
    value: object  # a string for a simple attribute, a list of strings for a complex one
    line: int
    arg_lines: list = None  # line of each argument of a complex attribute


@dataclass
class Group:
    kind: str
    args: list
    path: str
    line: int
    parent: "Group" = field(default=None, repr=False)
    indent: int = field(default=0, repr=False)
    simple: dict = field(default_factory=dict, repr=False)
    complex: dict = field(default_factory=dict, repr=False)
    groups: list = field(default_factory=list, repr=False)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, name, default=None):
        attribute = self.simple.get(name)
        return default if attribute is None else attribute.value

    def line_of(self, name):
        """Line of a simple or complex attribute, else of the group itself."""
        if name in self.simple:
            return self.simple[name].line
        if name in self.complex:
            return self.complex[name][0].line
        return self.line

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def error(self, message, attribute=None):
        line = self.line if attribute is None else self.line_of(attribute)
        return LibertyError(self.path, line, message)

    def library(self):
        group = self
        while group.parent is not None and group.parent.kind:
            group = group.parent
        return group


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list  # one row for each index_1 point (or one row), one value for each index_2 point

    def entries(self):
        return [value for row in self.values for value in row]


class _Lines:
    def __init__(self, text):
        self.starts = [match.end() for match in re.finditer("\n", text)]

    def at(self, offset):
        return bisect.bisect_right(self.starts, offset) + 1


def _tokens(text, path, lines):
    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "skip":
            continue
        start, end = match.span(kind)
        value = match.group(kind)
        if kind == "bad":
            line = lines.at(start)
            if text.startswith("/*", start):
                raise LibertyError(path, line, "comment is never closed")
            if value == '"':
                raise LibertyError(path, line, "string is not closed on its line")
            if value == "\\":
                raise LibertyError(path, line, "backslash that does not end the line")
            raise LibertyError(path, line, f"unexpected character {value!r}")
        if kind == "punct":
            kind = value
        tokens.append((kind, value, start, end))
    return tokens


def _unquote(token):
    kind, value = token[0], token[1]
    if kind != "string":
        return value
    if "\\" not in value:
        return value[1:-1]
    return re.sub(r"\\\r?\n", "", value[1:-1])


def parse(text, path="<text>"):
    """Parse Liberty text and return its library group."""
    lines = _Lines(text)
    tokens = _tokens(text, path, lines)
    root = Group("", [], path, 1)
    stack = [root]
    # first group whose closing brace is not indented like its opening line, to name
    # a likelier culprit than the library when a brace is missing
    misaligned = None

    def indent(offset):
        return offset - (text.rfind("\n", 0, offset) + 1)

    def fail(position, message):
        line = lines.at(tokens[position][2]) if position < len(tokens) else lines.at(len(text))
        raise LibertyError(path, line, message)

    count = len(tokens)
    position = 0
    while position < count:
        kind, value, start, _ = tokens[position]
        line = lines.at(start)

        # end of a group
        if kind == "}":
            if len(stack) == 1:
                fail(position, "'}' without an open group")
            closed = stack.pop()
            if misaligned is None and indent(start) != closed.indent:
                misaligned = closed
            position += 1
            continue

        if kind != "word":
            fail(position, f"expected an attribute or group name, found {value!r}")
        name = value
        position += 1
        if position == count:
            fail(position, f"{name} is cut off by the end of the file")
        separator = tokens[position][0]

        # simple attribute
        if separator == ":":
            first = position = position + 1
            while position < count and tokens[position][0] not in (";", "{", "}", ":"):
                position += 1
            if position == count or tokens[position][0] != ";":
                raise LibertyError(path, line, f"attribute {name} does not end with ';'")
            if position == first:
                raise LibertyError(path, line, f"attribute {name} has no value")
            if position - first == 1:
                value = _unquote(tokens[first])
            else:
                value = text[tokens[first][2]:tokens[position - 1][3]]
            stack[-1].simple[name] = Attribute(name, value, line)
            position += 1
            continue

        if separator != "(":
            fail(position, f"expected ':' or '(' after {name}")

        # arguments of a group or complex attribute
        args = []
        pending = []
        position += 1
        while position < count and tokens[position][0] in ("word", "string", ","):
            if tokens[position][0] == ",":
                args.append(pending)
                pending = []
            else:
                pending.append(tokens[position])
            position += 1
        if position == count or tokens[position][0] != ")":
            raise LibertyError(path, line, f"arguments of {name} do not end with ')'")
        if pending or args:
            args.append(pending)
        values = []
        arg_lines = [lines.at(parts[0][2]) if parts else line for parts in args]
        for parts in args:
            if len(parts) == 1:
                values.append(_unquote(parts[0]))
            elif parts:
                values.append(text[parts[0][2]:parts[-1][3]])
            else:
                raise LibertyError(path, line, f"empty argument in {name}(...)")
        position += 1

        if position < count and tokens[position][0] == "{":
            group = Group(name, values, path, line, parent=stack[-1], indent=indent(start))
            stack[-1].groups.append(group)
            stack.append(group)
            position += 1
        elif position < count and tokens[position][0] == ";":
            stack[-1].complex.setdefault(name, []).append(Attribute(name, values, line, arg_lines))
            position += 1
        else:
            raise LibertyError(path, line, f"{name}(...) is followed by neither '{{' nor ';'")

    if len(stack) > 1:
        culprit = misaligned or stack[-1]
        raise LibertyError(path, culprit.line, f"group {culprit.kind} ({', '.join(culprit.args)}) is never closed")

    libraries = root.children("library")
    if len(root.groups) != 1 or len(libraries) != 1 or root.simple or root.complex:
        raise LibertyError(path, 1, "expected exactly one library group and nothing beside it")
    library = libraries[0]
    for group in _walk(library):
        if "values" in group.complex and "index_3" not in group.complex:
            table(group)
    return library


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(path, None, f"cannot read: {error}") from None
    return parse(text, str(path))


def _walk(group):
    pending = [group]
    while pending:
        group = pending.pop()
        yield group
        pending.extend(group.groups)


# helpers

def cells(library):
    return {cell.name: cell for cell in library.children("cell")}


def pins(cell):
    """Signal pins in Liberty order; a group that names several pins gives each."""
    return {name: pin for pin in cell.children("pin") for name in pin.args}


def pg_pins(cell):
    return {pin.name: pin for pin in cell.children("pg_pin")}


def timings(pin):
    return pin.children("timing")


def template(group):
    """The library's template named by a table group, or None."""
    if not group.args:
        return None
    for candidate in group.library().groups:
        if candidate.kind.endswith("template") and candidate.name == group.name:
            return candidate
    return None


def numbers(group, name):
    """Floats of a complex attribute such as index_1, or None when it is absent."""
    attributes = group.complex.get(name)
    if attributes is None:
        return None
    attribute = attributes[0]
    rows = []
    for text in attribute.value:
        try:
            rows.append([float(word) for word in NUMBER_SEPARATOR.split(text.strip()) if word])
        except ValueError:
            message = f"{name} holds a value that is not a number: {text!r}"
            raise LibertyError(group.path, attribute.line, message) from None
    return rows


def table(group):
    """index_1, index_2 and values of a table group as floats, checked against each other."""
    if "index_3" in group.complex:
        raise group.error(f"{group.kind}: tables of three dimensions are not supported", "index_3")
    if "values" not in group.complex:
        raise group.error(f"{group.kind} has no values")
    shape = template(group)
    indexes = []
    for name in ("index_1", "index_2"):
        found = numbers(group, name)
        if found is None and shape is not None:
            found = numbers(shape, name)
        if found is not None and (len(found) != 1 or not found[0]):
            raise group.error(f"{group.kind}: {name} must be one list of numbers", name)
        indexes.append(found[0] if found else [])
    index_1, index_2 = indexes
    if index_2 and not index_1:
        raise group.error(f"{group.kind} has index_2 but no index_1", "index_2")

    rows = numbers(group, "values")
    flat = [value for row in rows for value in row]
    width = len(index_2) or 1
    height = len(index_1) or 1
    where = f"{group.kind} ({len(index_1)} x {len(index_2)})" if index_2 else f"{group.kind} ({len(index_1)})"
    if len(rows) > 1:
        if len(rows) != height:
            raise group.error(f"{where}: values has {len(rows)} rows, expected {height}", "values")
        for row, line in zip(rows, group.complex["values"][0].arg_lines):
            if len(row) != width:
                message = f"{where}: a row of values has {len(row)} numbers, expected {width}"
                raise LibertyError(group.path, line, message)
    elif len(flat) != width * height:
        raise group.error(f"{where}: values has {len(flat)} numbers, expected {width * height}", "values")
    values = [flat[row * width:(row + 1) * width] for row in range(height)]
    return Table(index_1, index_2, values)
