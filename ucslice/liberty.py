# ==============================================================================
# liberty.py : reader of Liberty timing libraries
# ==============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
      (?P<newline>\n)
    | (?P<space>[ \t\r\f]+)
    | (?P<continuation>\\[ \t\r]*\n)
    | (?P<comment>/\*.*?\*/)
    | (?P<unclosed>/\*)
    | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\.)*")
    | (?P<punct>[{}():;,])
    | (?P<word>[^\s{}():;,"\\]+)
""", re.VERBOSE | re.DOTALL)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INTEGER = re.compile(r"[-+]?\d+")
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class LibertyError(Exception):
    pass


@dataclass
class Table:
    template: str
    variables: list
    indices: list
    values: list
    line: int


@dataclass
class Group:
    kind: str
    names: list
    path: Path
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    table: Table = None

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def arguments(self, name):
        """The arguments of a complex attribute that must appear once."""
        found = self.complex.get(name, [])
        if len(found) != 1:
            raise LibertyError(f"{self.where()}: {self.kind} {' '.join(map(str, self.names))} "
                               f"has {len(found)} {name} attributes, not one")
        return found[0][1]


@dataclass
class Arc:
    pin: str
    related_pins: list
    timing_sense: str
    timing_type: str
    when: str
    tables: dict
    line: int


# ------------------------------------------------------------------------------
# tokens
# ------------------------------------------------------------------------------

def scalar(word):
    if INTEGER.fullmatch(word):
        return int(word)
    if NUMBER.fullmatch(word):
        return float(word)
    return word


def tokens(text, path):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            if text[position] == '"':
                raise LibertyError(f"{path}:{line}: string is not closed on its line")
            raise LibertyError(f"{path}:{line}: cannot read {text[position:].split()[0]!r}")
        kind = match.lastgroup
        body = match.group()
        if kind == "unclosed":
            raise LibertyError(f"{path}:{line}: comment is not closed")
        if kind == "string":
            content = re.sub(r"\\[ \t\r]*\n", "", body[1:-1]).replace('\\"', '"')
            found.append(("string", content, line))
        elif kind in ("punct", "word"):
            found.append((kind, body, line))
        line += body.count("\n")
        position = match.end()
    found.append(("end", "", line))
    return found


# ------------------------------------------------------------------------------
# statements
# ------------------------------------------------------------------------------

class Parser:
    def __init__(self, items, path):
        self.items = items
        self.path = path
        self.index = 0

    def peek(self):
        return self.items[self.index]

    def take(self):
        item = self.items[self.index]
        if item[0] != "end":
            self.index += 1
        return item

    def fail(self, line, message):
        raise LibertyError(f"{self.path}:{line}: {message}")

    def expect(self, text, after):
        kind, body, line = self.take()
        if kind == "end":
            self.fail(line, f"file ends where {text!r} is expected after {after}")
        if kind != "punct" or body != text:
            self.fail(line, f"expected {text!r} after {after}, found {body!r}")

    def value(self, after):
        kind, body, line = self.take()
        if kind == "string":
            return body
        if kind == "word":
            return scalar(body)
        if kind == "end":
            self.fail(line, f"file ends inside {after}")
        self.fail(line, f"expected a value in {after}, found {body!r}")

    def arguments(self, name):
        values = []
        if self.peek()[:2] == ("punct", ")"):
            self.take()
            return values
        while True:
            values.append(self.value(f"the arguments of {name}"))
            kind, body, line = self.take()
            if (kind, body) == ("punct", ")"):
                return values
            if (kind, body) != ("punct", ","):
                self.fail(line, f"expected ',' or ')' in the arguments of {name}, found {body!r}")

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            if (kind, name) == ("punct", "}"):
                self.fail(line, "'}' closes no group")
            self.fail(line, f"expected an attribute or group name, found {name!r}")
        kind, body, _ = self.take()
        if (kind, body) == ("punct", ":"):
            value = self.value(f"attribute {name}")
            self.expect(";", f"attribute {name}")
            if name in parent.attributes:
                self.fail(line, f"attribute {name} is given twice in {parent.kind}")
            parent.attributes[name] = value
        elif (kind, body) == ("punct", "("):
            values = self.arguments(name)
            kind, body, after = self.take()
            if (kind, body) == ("punct", "{"):
                group = Group(name, values, self.path, line)
                self.body(group, after)
                parent.groups.append(group)
            elif (kind, body) == ("punct", ";"):
                parent.complex.setdefault(name, []).append((line, values))
            else:
                self.fail(after, f"expected ';' or '{{' after {name} (...), found {body!r}")
        else:
            self.fail(line, f"cannot read the statement {name}: expected ':' or '(' after it")

    def body(self, group, opened):
        while True:
            kind, body, line = self.peek()
            if kind == "end":
                self.fail(opened, f"group {group.kind} is not closed by the end of the file")
            if (kind, body) == ("punct", "}"):
                self.take()
                return
            self.statement(group)


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def numbers(text, where):
    entries = [entry.strip() for entry in str(text).split(",")]
    if not all(NUMBER.fullmatch(entry) for entry in entries):
        raise LibertyError(f"{where}: cannot read {text!r} as a list of numbers")
    return [float(entry) for entry in entries]


def attach_tables(library):
    templates = {}
    for group in library.groups:
        if group.kind.endswith("_template") and group.names:
            templates[str(group.names[0])] = group

    def visit(group):
        for child in group.groups:
            visit(child)
        if "values" in group.complex:
            group.table = build_table(group, templates)

    visit(library)


def build_table(group, templates):
    line, rows = group.complex["values"][0]
    where = group.where(line)
    if len(group.complex["values"]) > 1:
        raise LibertyError(f"{where}: {group.kind} has more than one values attribute")
    name = str(group.names[0]) if group.names else "scalar"
    template = templates.get(name)
    if template is None and name != "scalar":
        raise LibertyError(f"{group.where()}: {group.kind} uses the template {name}, "
                           "which the library does not define")

    variables, indices = [], []
    for axis in (1, 2, 3):
        key = f"index_{axis}"
        source = group if key in group.complex else template
        if source is None or key not in source.complex:
            break
        if axis == 3:
            raise LibertyError(f"{where}: {group.kind} has three indices, which is not handled")
        text = ", ".join(map(str, source.arguments(key)))
        indices.append(numbers(text, group.where(source.complex[key][0][0])))
        variable = template.attributes.get(f"variable_{axis}") if template else None
        variables.append(variable)

    values = [numbers(row, where) for row in rows]
    if len(indices) == 0:
        shape = [1]
    elif len(indices) == 1:
        shape = [len(indices[0])]
    else:
        shape = [len(indices[1])] * len(indices[0])
    if [len(row) for row in values] != shape:
        raise LibertyError(f"{where}: {group.kind} has rows of {[len(row) for row in values]} "
                           f"values where its indices ask for {len(shape)} rows of {shape[0]}")
    return Table(name, variables, indices, values, line)


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error})") from None
    parser = Parser(tokens(text, path), path)
    root = Group("", [], path, 1)
    while parser.peek()[0] != "end":
        parser.statement(root)
    libraries = root.children("library")
    if len(root.groups) != 1 or len(libraries) != 1 or root.attributes or root.complex:
        raise LibertyError(f"{path}:1: a Liberty file holds exactly one library group "
                           "and nothing outside it")
    library = libraries[0]
    attach_tables(library)
    return library


def cell(library, name):
    for group in library.children("cell"):
        if name in map(str, group.names):
            return group
    raise LibertyError(f"{library.path}: library {library.names[0]} has no cell {name}")


def pins(cell):
    """Every pin group of a cell by name, internal pins included."""
    found = {}
    for group in cell.children("pin"):
        for name in map(str, group.names):
            if name in found:
                raise LibertyError(f"{group.where()}: cell {cell.names[0]} gives pin {name} twice")
            found[name] = group
    return found


def timing(pin):
    arcs = []
    for group in pin.children("timing"):
        related = str(group.attributes.get("related_pin", "")).split()
        if not related:
            raise LibertyError(f"{group.where()}: timing group of pin {pin.names[0]} "
                               "has no related_pin")
        tables = {}
        for child in group.groups:
            if child.kind in DELAY_TABLES + CONSTRAINT_TABLES:
                if child.kind in tables:
                    raise LibertyError(f"{child.where()}: {child.kind} is given twice")
                if child.table is None:
                    raise LibertyError(f"{child.where()}: {child.kind} has no values")
                tables[child.kind] = child.table
        arcs.append(Arc(str(pin.names[0]), related,
                        str(group.attributes.get("timing_sense", "")),
                        str(group.attributes.get("timing_type", "combinational")),
                        str(group.attributes.get("when", "")), tables, group.line))
    return arcs


def time_unit(library):
    """The library's time unit in ns."""
    text = library.attributes.get("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", str(text)) if text is not None else None
    if match is None or match.group(2) not in TIME_UNITS or not NUMBER.fullmatch(match.group(1)):
        raise LibertyError(f"{library.where()}: library time_unit {text!r} is not read "
                           "(expected e.g. \"1ns\" or \"1ps\")")
    return float(match.group(1)) * TIME_UNITS[match.group(2)]


def capacitive_load_unit(library):
    """The library's capacitive load unit in pF."""
    if "capacitive_load_unit" not in library.complex:
        raise LibertyError(f"{library.where()}: library has no capacitive_load_unit")
    values = library.arguments("capacitive_load_unit")
    if (len(values) != 2 or not isinstance(values[0], (int, float))
            or str(values[1]).lower() not in LOAD_UNITS):
        raise LibertyError(f"{library.where()}: capacitive_load_unit {values} is not read "
                           "(expected e.g. (1,pf) or (1,ff))")
    return values[0] * LOAD_UNITS[str(values[1]).lower()]
