import re
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, WithUnit

# liberty-parser keeps no line numbers, so a scan for group openings outside comments and strings places
# every group on its line. The openings are matched in order against the groups that liberty-parser read.
SKIPPED = r"""/\*.*?\*/|(?://|\#)[^\n]*|"(?:\\.|[^"\\])*"|'(?:\\.|[^'\\])*'"""
GROUP_TEXT = re.compile(rf"""{SKIPPED}
    | (?P<kind>\w+)[\s\\]*\((?:[^(){{}}"']|"(?:\\.|[^"\\])*"|'(?:\\.|[^'\\])*')*\)[\s\\]*\{{
    | (?P<close>\}})""", re.S | re.X)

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


@dataclass
class Group:
    kind: str
    names: list
    line: int
    path: str
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    text: str = field(default="", repr=False)
    start: int = 0                 # offset of the group name
    end: int = 0                   # offset past the closing brace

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

    def attribute_line(self, name):
        """Line of the last NAME statement of this group outside its child groups, else the group's own line."""
        pattern = re.compile(rf"{SKIPPED}|(?<![\w.])(?P<name>{re.escape(name)})\s*[:(]", re.S)
        found = self.line
        position = self.text.find("{", self.start) + 1
        for limit, resume in [(child.start, child.end) for child in self.groups] + [(self.end, self.end)]:
            for match in pattern.finditer(self.text, position, limit):
                if match["name"]:
                    found = self.line + self.text.count("\n", self.start, match.start())
            position = resume
        return found


# READER

def _text(value):
    """Attribute value or group argument as a string without quotes."""
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value.replace("\\\n", "")
    if isinstance(value, WithUnit):
        return f"{value.value:.15g}{value.unit}"
    return str(value)


def _group_places(text):
    """Kind, line, start and end offset of every group in the order the groups open, and the unclosed ones."""
    places, open_groups = [], []
    line, counted = 1, 0
    for match in GROUP_TEXT.finditer(text):
        if match["kind"]:
            line += text.count("\n", counted, match.start())
            counted = match.start()
            open_groups.append(len(places))
            places.append([match["kind"], line, match.start(), len(text)])
        elif match["close"] and open_groups:
            places[open_groups.pop()][3] = match.end()
    return places, [places[index] for index in open_groups]


def _convert(source, places, text, path):
    """Our Group from liberty-parser's, with the line of the next group opening in PLACES."""
    kind, line, start, end = next(places, (None, 1, 0, 0))
    if kind != source.group_name:
        raise LibertyError(f"{path}:{line}: cannot place the {source.group_name} group that liberty-parser "
                           f"read on a line of the file")
    group = Group(kind, [_text(argument) for argument in source.args], line, path, text=text, start=start, end=end)
    for attribute in source.attributes:
        values = attribute.value if isinstance(attribute.value, list) else [attribute.value]
        group.attributes.append(Attribute(attribute.name, [_text(value) for value in values]))
    group.groups = [_convert(child, places, text, path) for child in source.groups]
    return group


def _parse_failure(error, path, unclosed):
    inner = getattr(error, "e", error)
    line = error.line_num + 1 if isinstance(error, ExceptionWithLineNum) else 1
    at_end = isinstance(inner, UnexpectedEndOfFile) or (isinstance(inner, UnexpectedToken) and inner.actual is None)
    if at_end and unclosed:
        kind, opened = unclosed[-1][:2]
        return LibertyError(f"{path}:{line}: end of file inside {kind} opened on line {opened}")
    if isinstance(inner, UnexpectedToken):
        expected = repr("".join(inner.expected)) if isinstance(inner.expected, list) else inner.expected
        found = "end of file" if inner.actual is None else repr("".join(inner.actual))
        detail = f"found {found} where {expected.replace(' | ', ' or ')} was expected"
    elif at_end:
        detail = "unexpected end of file"
    else:
        detail = f"liberty-parser stopped with {type(inner).__name__} ({inner})"
    return LibertyError(f"{path}:{line}: cannot parse Liberty, {detail}")


def parse_liberty(text, path="<text>"):
    path = str(path)
    places, unclosed = _group_places(text)
    try:
        sources = parse_multi_liberty(text)
    except LibertyParserError as error:
        raise _parse_failure(error, path, unclosed) from None
    if len(sources) != 1:
        raise LibertyError(f"{path}:1: expected exactly one library group, found {len(sources)} top-level groups")
    remaining = iter(places)
    library = _convert(sources[0], remaining, text, path)
    extra = next(remaining, None)
    if extra is not None:
        raise LibertyError(f"{path}:{extra[1]}: {extra[0]} group opens here, but liberty-parser read no such group")
    if library.kind != "library":
        raise LibertyError(f"{library.where()}: expected a library group, found {library.kind}")
    return library


def read_liberty(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read Liberty ({error})") from None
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


def _numbers(texts, name, holder, group):
    """Numbers of attribute NAME of HOLDER, which GROUP uses."""
    numbers = []
    for text in texts:
        for item in text.split(","):
            try:
                numbers.append(float(item))
            except ValueError:
                raise LibertyError(f"{group.path}:{holder.attribute_line(name)}: {name} of {group.kind} "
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
        index = f"index_{number}"
        holder = group if group.attribute(index) else template
        own = holder.attribute(index)
        if own is None:
            raise LibertyError(f"{group.where()}: {group.kind} has no {index}")
        axis = _numbers(own.values, index, holder, group)
        if not axis or any(upper <= lower for lower, upper in zip(axis, axis[1:])):
            raise LibertyError(f"{group.path}:{holder.attribute_line(index)}: {index} of {group.kind} "
                               f"must rise strictly")
        variables.append(variable)
        indices.append(tuple(axis))
    if len(variables) == 3:
        raise LibertyError(f"{group.where()}: {group.kind} has three axes, which this reader does not take")

    attribute = group.attribute("values")
    if attribute is None:
        raise LibertyError(f"{group.where()}: {group.kind} has no values")
    rows = [_numbers([text], "values", group, group) for text in attribute.values]
    if len(variables) == 2:
        expected = [len(indices[1])] * len(indices[0])
    else:
        expected = [len(indices[0]) if variables else 1]
    if [len(row) for row in rows] != expected:
        raise LibertyError(f"{group.path}:{group.attribute_line('values')}: {group.kind} values are "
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
