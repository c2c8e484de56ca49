import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\\n) |
    (?P<newline>\n) |
    (?P<comment>/\*.*?\*/|//[^\n]*) |
    (?P<string>"(?:\\.|\\\n|[^"\\])*") |
    (?P<punct>[(){}:;,]) |
    (?P<word>[^\s(){}:;,"\\]+)
""", re.S | re.X)

SLEW_AXES = ("input_net_transition", "input_transition_time")
LOAD_AXES = ("total_output_net_capacitance",)
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")


class LibertyError(Exception):
    """str(e) starts with FILE:LINE."""


@dataclass
class Attribute:
    name: str
    values: list
    line: int


@dataclass
class Group:
    kind: str
    names: list
    line: int
    path: str
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def where(self):
        return f"{self.path}:{self.line}"

    def attribute(self, name):
        found = [attribute for attribute in self.attributes if attribute.name == name]
        return found[-1] if found else None

    def value(self, name):
        attribute = self.attribute(name)
        return None if attribute is None else attribute.values[0]

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]


# READER

def _tokens(text, path):
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        token = match.group()
        if kind in ("word", "punct"):
            yield kind, token, line
        elif kind == "string":
            yield kind, token[1:-1].replace("\\\n", ""), line
        line += token.count("\n")
        position = match.end()
    yield "end", "", line


class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(_tokens(text, path))
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, token, line = self.tokens[self.index]
        if expected is not None and token != expected:
            shown = token or "end of file"
            raise LibertyError(f"{self.path}:{line}: expected '{expected}', found '{shown}'")
        self.index += 1
        return kind, token, line

    def value(self):
        kind, token, line = self.take()
        if kind not in ("word", "string"):
            shown = token or "end of file"
            raise LibertyError(f"{self.path}:{line}: expected a value, found '{shown}'")
        return token

    def statements(self, group, closing):
        while True:
            kind, token, line = self.peek()
            if kind == "end":
                if closing:
                    raise LibertyError(f"{self.path}:{line}: end of file inside {group.kind} "
                                       f"opened on line {group.line}")
                return
            if token == "}":
                if not closing:
                    raise LibertyError(f"{self.path}:{line}: '}}' without an open group")
                self.take()
                return
            if kind != "word":
                raise LibertyError(f"{self.path}:{line}: expected a name, found '{token}'")
            self.statement(group)

    def statement(self, group):
        _, name, line = self.take()
        kind, token, _ = self.peek()
        if token == ":":
            self.take()
            values = [self.value()]
            while self.peek()[0] in ("word", "string") and self.peek()[2] == line:
                values.append(self.value())
            if self.peek()[1] == ";":
                self.take()
            group.attributes.append(Attribute(name, [" ".join(values)], line))
            return
        if token != "(":
            raise LibertyError(f"{self.path}:{line}: expected ':' or '(' after {name}, found '{token or 'end of file'}'")
        self.take()
        values = []
        if self.peek()[1] != ")":
            values.append(self.value())
            while self.peek()[1] == ",":
                self.take()
                values.append(self.value())
        self.take(")")
        if self.peek()[1] == "{":
            self.take()
            child = Group(name, values, line, self.path)
            self.statements(child, closing=True)
            group.groups.append(child)
            return
        if self.peek()[1] == ";":
            self.take()
        group.attributes.append(Attribute(name, values, line))


def parse_liberty(text, path="<text>"):
    top = Group("file", [], 1, str(path))
    _Parser(text, str(path)).statements(top, closing=False)
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or len(top.groups) != 1:
        raise LibertyError(f"{path}:1: expected exactly one library group")
    return libraries[0]


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}:0: cannot read Liberty ({error})") from None
    return parse_liberty(text, path)


# TABLES

def axis_index(axis, value):
    """Lower point of the interval used for VALUE; the end intervals extend past the axis."""
    if len(axis) <= 1 or value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    return bisect_right(axis, value) - 1


def interpolate_1d(axis, values, x):
    if len(axis) == 1:
        return values[0]
    i = axis_index(axis, x)
    dx = (x - axis[i]) / (axis[i + 1] - axis[i])
    return (1 - dx) * values[i] + dx * values[i + 1]


def interpolate_2d(axis1, axis2, values, x1, x2):
    """Bilinear in the cell around (x1, x2), linear extrapolation from the end cells, as OpenSTA does."""
    if len(axis1) == 1:
        return interpolate_1d(axis2, values[0], x2)
    if len(axis2) == 1:
        return interpolate_1d(axis1, [row[0] for row in values], x1)
    i = axis_index(axis1, x1)
    j = axis_index(axis2, x2)
    dx1 = (x1 - axis1[i]) / (axis1[i + 1] - axis1[i])
    dx2 = (x2 - axis2[j]) / (axis2[j + 1] - axis2[j])
    return ((1 - dx1) * (1 - dx2) * values[i][j]
            + dx1 * (1 - dx2) * values[i + 1][j]
            + dx1 * dx2 * values[i + 1][j + 1]
            + (1 - dx1) * dx2 * values[i][j + 1])


@dataclass(frozen=True)
class Table:
    kind: str
    variables: tuple
    indices: tuple
    values: tuple              # rows along variable_1
    where: str

    def lookup(self, slew, load):
        """Table value at an input transition (ns) and an output load (pF)."""
        points = []
        for variable in self.variables:
            if variable in SLEW_AXES:
                points.append(slew)
            elif variable in LOAD_AXES:
                points.append(load)
            else:
                raise LibertyError(f"{self.where}: {self.kind} has unsupported axis {variable}")
        if not points:
            return self.values[0][0]
        if len(points) == 1:
            return interpolate_1d(self.indices[0], self.values[0], points[0])
        return interpolate_2d(self.indices[0], self.indices[1], self.values, points[0], points[1])


def _numbers(attribute, group):
    numbers = []
    for text in attribute.values:
        for item in text.split(","):
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyError(f"{group.path}:{attribute.line}: {attribute.name} of {group.kind} "
                                   f"holds {item.strip()!r}, not a number") from None
    return numbers


def read_table(group, library):
    templates = {template.names[0]: template for template in library.children("lu_table_template")
                 if template.names}
    name = group.names[0] if group.names else ""
    template = templates.get(name)
    if template is None and name != "scalar":
        raise LibertyError(f"{group.where()}: {group.kind} uses template {name!r}, which the library lacks")

    variables, indices = [], []
    for number in (1, 2, 3):
        variable = template.value(f"variable_{number}") if template else None
        if variable is None:
            break
        own = group.attribute(f"index_{number}") or template.attribute(f"index_{number}")
        if own is None:
            raise LibertyError(f"{group.where()}: {group.kind} has no index_{number}")
        axis = _numbers(own, group)
        if not axis or any(upper <= lower for lower, upper in zip(axis, axis[1:])):
            raise LibertyError(f"{group.path}:{own.line}: index_{number} of {group.kind} must rise strictly")
        variables.append(variable)
        indices.append(tuple(axis))
    if len(variables) == 3:
        raise LibertyError(f"{group.where()}: {group.kind} has three axes, which this reader does not take")

    attribute = group.attribute("values")
    if attribute is None:
        raise LibertyError(f"{group.where()}: {group.kind} has no values")
    rows = [_numbers(Attribute("values", [text], attribute.line), group) for text in attribute.values]
    if len(variables) == 2:
        expected = [len(indices[1])] * len(indices[0])
    else:
        expected = [len(indices[0]) if variables else 1]
    if [len(row) for row in rows] != expected:
        raise LibertyError(f"{group.path}:{attribute.line}: {group.kind} values are "
                           f"{len(rows)} rows of {', '.join(str(len(row)) for row in rows)}, the axes ask for "
                           f"{len(expected)} rows of {expected[0]}")
    return Table(group.kind, tuple(variables), tuple(indices), tuple(tuple(row) for row in rows), group.where())


# CELLS

def check_units(library):
    """Table lookup in ns and pF, which the walks through the tables assume."""
    if library.value("delay_model") != "table_lookup":
        raise LibertyError(f"{library.where()}: delay_model is {library.value('delay_model')!r}, "
                           f"expected table_lookup")
    time_unit = library.value("time_unit")
    load_unit = library.attribute("capacitive_load_unit")
    if time_unit != "1ns":
        raise LibertyError(f"{library.where()}: time_unit is {time_unit!r}, expected 1ns")
    if load_unit is None or len(load_unit.values) != 2 or float(load_unit.values[0]) != 1.0 \
            or load_unit.values[1].lower() != "pf":
        raise LibertyError(f"{library.where()}: capacitive_load_unit must be (1, pf)")


def cell_group(library, cell):
    found = library.children("cell", cell)
    if len(found) != 1:
        raise LibertyError(f"{library.where()}: {len(found)} cell groups named {cell}, expected 1")
    return found[0]


def pin_group(library, cell, pin):
    group = cell_group(library, cell)
    found = [child for child in group.children("pin") if pin in child.names]
    if len(found) != 1:
        raise LibertyError(f"{group.where()}: cell {cell} has {len(found)} pin groups named {pin}, expected 1")
    return found[0]


def pin_capacitance(library, cell, pin, edge):
    """Input capacitance in pF for a rising or falling input."""
    group = pin_group(library, cell, pin)
    value = group.value(f"{edge}_capacitance") or group.value("capacitance")
    if value is None:
        raise LibertyError(f"{group.where()}: pin {cell}/{pin} has no capacitance")
    try:
        return float(value)
    except ValueError:
        raise LibertyError(f"{group.where()}: pin {cell}/{pin} capacitance {value!r} is not a number") from None


def pin_function(library, cell, pin):
    group = pin_group(library, cell, pin)
    function = group.value("function")
    if function is None:
        raise LibertyError(f"{group.where()}: pin {cell}/{pin} has no function")
    return function


def _combinational(library, cell, related_pin, pin):
    group = pin_group(library, cell, pin)
    return group, [timing for timing in group.children("timing")
                   if timing.value("related_pin") == related_pin
                   and timing.value("timing_type") in (None, "combinational")]


def arc_senses(library, cell, related_pin, pin):
    """timing_sense of every combinational timing group from RELATED_PIN to PIN."""
    _, found = _combinational(library, cell, related_pin, pin)
    return [timing.value("timing_sense") for timing in found]


def timing_tables(library, cell, related_pin, pin, sense):
    """cell_rise, cell_fall, rise_transition, fall_transition of the one timing group of an arc and sense."""
    group, found = _combinational(library, cell, related_pin, pin)
    found = [timing for timing in found if timing.value("timing_sense") == sense]
    if len(found) != 1:
        raise LibertyError(f"{group.where()}: cell {cell} has {len(found)} combinational {sense} timing groups "
                           f"from {related_pin} to {pin}, expected 1")
    timing = found[0]
    tables = {}
    for kind in DELAY_TABLES + SLEW_TABLES:
        tables_found = timing.children(kind)
        if len(tables_found) != 1:
            raise LibertyError(f"{timing.where()}: timing {related_pin}->{pin} {sense} of {cell} has "
                               f"{len(tables_found)} {kind} tables, expected 1")
        tables[kind] = read_table(tables_found[0], library)
    return tables
