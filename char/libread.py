import bisect
import math
import re
import tomllib
from pathlib import Path

CELLS = Path(__file__).resolve().parent / "cells.toml"

TOKEN = re.compile(r"""
    (?:[ \t\r\n\f]+|\\[ \t]*\r?\n|/\*.*?\*/)*
    (?:
      (?P<string>"[^"\\\n]*(?:(?:\\\r?\n|\\.)[^"\\\n]*)*")
    | (?P<word>[^\s(){}:;,"\\/]+(?:/(?!\*)[^\s(){}:;,"\\/]*)*|/(?!\*)[^\s(){}:;,"\\/]*)
    | (?P<punct>[(){}:;,])
    | (?P<bad>/\*|"|\\|.)
    | (?P<end>\Z)
    )
""", re.VERBOSE | re.DOTALL)

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}

# grid points are matched with this relative tolerance, far below the
# six digits a Liberty file prints
GRID_TOLERANCE = 1e-9


class LibertyError(ValueError):
    pass


class Source:
    def __init__(self, path, text):
        self.path = str(path)
        self.newlines = [match.start() for match in re.finditer("\n", text)]

    def line(self, offset):
        return bisect.bisect_left(self.newlines, offset) + 1 if offset is not None else None

    def error(self, offset, problem):
        line = self.line(offset)
        where = f"{self.path}: line {line}" if line else self.path
        return LibertyError(f"{where}: {problem}")


class Group:
    __slots__ = ("kind", "args", "offset", "parent", "source", "attributes", "complex", "groups", "table")

    def __init__(self, kind, args, offset, parent, source):
        self.kind = kind
        self.args = args
        self.offset = offset
        self.parent = parent
        self.source = source
        self.attributes = {}
        self.complex = {}
        self.groups = []
        self.table = None

    @property
    def name(self):
        return self.args[0] if self.args else ""

    @property
    def label(self):
        return f"{self.kind} ({', '.join(self.args)})"

    def error(self, problem):
        return self.source.error(self.offset, f"{self.label}: {problem}")

    def children(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name):
        found = self.children(kind, name)
        if not found:
            raise self.error(f"no {kind} {name}")
        if len(found) > 1:
            raise self.error(f"{kind} {name} is given {len(found)} times")
        return found[0]

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def text(self, key):
        if key not in self.attributes:
            raise self.error(f"no {key} attribute")
        return self.attributes[key]

    def number(self, key):
        value = self.text(key)
        try:
            return float(value)
        except ValueError:
            raise self.error(f"{key} is not a number: {value!r}") from None


class Table:
    def __init__(self, kind, template, index_1, index_2, values, variables, group):
        self.kind = kind
        self.template = template
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values
        self.variables = variables
        self.group = group

    def error(self, problem):
        return self.group.error(problem)

    def __repr__(self):
        return f"Table({self.kind}, {len(self.index_1)}x{len(self.index_2)})"


class Arc:
    def __init__(self, pin, related_pin, group, tables):
        self.pin = pin
        self.related_pin = related_pin
        self.group = group
        self.timing_sense = group.get("timing_sense")
        self.timing_type = group.get("timing_type")
        self.when = group.get("when")
        self.tables = tables

    def table(self, kind):
        if kind not in self.tables:
            raise self.group.error(f"no {kind} table for {self.related_pin} to {self.pin}")
        return self.tables[kind]


# tokens and groups

BAD_TOKENS = {
    "/*": "comment is not closed",
    '"': "string is not closed",
    "\\": "backslash is not at the end of a line",
}


def tokens(text, source):
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "end":
            return
        value = match.group(kind)
        if kind == "bad":
            raise source.error(match.start(kind), BAD_TOKENS.get(value, f"unexpected {value!r}"))
        if kind == "string":
            value = re.sub(r"\\\r?\n", "", value[1:-1])
        yield kind, value, match.start(kind)


def parse(text, path="<text>"):
    source = Source(path, text)
    stream = tokens(text, source)
    end = (None, None, len(text))

    def take():
        return next(stream, end)

    def found(token):
        return "end of file" if token[0] is None else repr(token[1])

    def expect(token, wanted, context):
        if token[1] != wanted or token[0] != "punct":
            raise source.error(token[2], f"expected {wanted!r} {context}, found {found(token)}")

    library = None
    stack = []
    while True:
        kind, value, offset = take()
        if kind is None:
            if stack:
                raise stack[-1].error("group is not closed (unbalanced braces)")
            break
        if kind == "punct" and value == "}":
            if not stack:
                raise source.error(offset, "'}' closes no group (unbalanced braces)")
            stack.pop()
            continue
        if kind != "word":
            raise source.error(offset, f"expected a statement, found {value!r}")

        name = value
        token = take()
        if token[:2] == ("punct", ":"):
            if not stack:
                raise source.error(offset, f"attribute {name} is outside the library group")
            token = take()
            if token[0] not in ("word", "string"):
                raise source.error(token[2], f"attribute {name} has no value")
            attribute = token[1]
            expect(take(), ";", f"after attribute {name}")
            group = stack[-1]
            if name in group.attributes:
                raise source.error(offset, f"attribute {name} is given twice in {group.label}")
            group.attributes[name] = attribute
            continue

        expect(token, "(", f"after {name}")
        args = []
        token = take()
        while not (token[0] == "punct" and token[1] == ")"):
            if token[0] not in ("word", "string"):
                raise source.error(token[2], f"{name}: expected a value, found {found(token)}")
            args.append(token[1])
            token = take()
            if token[:2] == ("punct", ","):
                token = take()
            elif not (token[0] == "punct" and token[1] == ")"):
                raise source.error(token[2], f"{name}: expected ',' or ')', found {found(token)}")

        token = take()
        if token[:2] == ("punct", "{"):
            parent = stack[-1] if stack else None
            group = Group(name, args, offset, parent, source)
            if parent is None:
                if library is not None:
                    raise source.error(offset, f"{name} ({', '.join(args)}) is outside the library group")
                if name != "library":
                    raise source.error(offset, f"the top group is {name}, not library")
                library = group
            else:
                parent.groups.append(group)
            stack.append(group)
        else:
            expect(token, ";", f"after {name} (...)")
            if not stack:
                raise source.error(offset, f"attribute {name} is outside the library group")
            stack[-1].complex.setdefault(name, []).append(args)

    if library is None:
        raise source.error(None, "no library group")
    build_tables(library)
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read Liberty file ({error.strerror})") from None
    return parse(text, path)


# tables

def numbers(group, key, rows):
    result = []
    for row in rows:
        try:
            result.append([float(item) for item in ",".join(row).split(",")])
        except ValueError:
            raise group.error(f"{key} holds a value that is not a number") from None
    return result


def one_index(group, key):
    entries = group.complex.get(key)
    if entries is None:
        return None
    if len(entries) > 1:
        raise group.error(f"{key} is given {len(entries)} times")
    index = numbers(group, key, entries)[0]
    if any(second <= first for first, second in zip(index, index[1:])):
        raise group.error(f"{key} does not rise strictly")
    return index


def build_tables(library):
    templates = {}
    for group in library.groups:
        if group.kind.endswith("_template"):
            for key in ("index_1", "index_2", "index_3"):
                one_index(group, key)
            templates[group.name] = group

    pending = [library]
    while pending:
        group = pending.pop()
        pending.extend(group.groups)
        if "values" in group.complex:
            group.table = make_table(group, templates)


def make_table(group, templates):
    entries = group.complex["values"]
    if len(entries) > 1:
        raise group.error("values is given twice")
    values = numbers(group, "values", [[row] for row in entries[0]])

    if group.name == "scalar":
        if len(values) != 1 or len(values[0]) != 1:
            raise group.error("a scalar table holds more than one value")
        return Table(group.kind, "scalar", [], [], values, (), group)

    template = templates.get(group.name)
    if template is None:
        raise group.error(f"template {group.name} is not defined in the library")
    variables = tuple(template.attributes[key] for key in ("variable_1", "variable_2", "variable_3")
                      if key in template.attributes)
    index_1 = one_index(group, "index_1") or one_index(template, "index_1")
    index_2 = one_index(group, "index_2") or one_index(template, "index_2")
    if len(variables) > 2:
        raise group.error("tables of three variables are not read")
    if index_1 is None or (len(variables) == 2 and index_2 is None):
        raise group.error("an index is missing from the table and its template")

    if len(variables) == 1:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise group.error(f"values do not match index_1 of {len(index_1)} points")
        return Table(group.kind, group.name, index_1, [], values, variables, group)

    if len(values) != len(index_1):
        raise group.error(f"values has {len(values)} rows for {len(index_1)} points of index_1")
    for number, row in enumerate(values, 1):
        if len(row) != len(index_2):
            raise group.error(f"values row {number} has {len(row)} entries for {len(index_2)} points of index_2")
    return Table(group.kind, group.name, index_1, index_2, values, variables, group)


def segment(index, point, table, axis):
    for position, grid in enumerate(index):
        if math.isclose(point, grid, rel_tol=GRID_TOLERANCE, abs_tol=1e-15):
            return position, position, 0.0
    if not index[0] < point < index[-1]:
        raise table.error(f"{axis} {point:g} is outside the grid {index[0]:g} to {index[-1]:g}")
    upper = bisect.bisect_right(index, point)
    lower = upper - 1
    return lower, upper, (point - index[lower]) / (index[upper] - index[lower])


def lookup(table, slew, load, exact=False):
    if len(table.variables) != 2:
        raise table.error(f"{table.kind} is not a table over slew and load")
    first, second = table.variables
    if first in SLEW_VARIABLES and second in LOAD_VARIABLES:
        row, column = segment(table.index_1, slew, table, "slew"), segment(table.index_2, load, table, "load")
    elif first in LOAD_VARIABLES and second in SLEW_VARIABLES:
        row, column = segment(table.index_1, load, table, "load"), segment(table.index_2, slew, table, "slew")
    else:
        raise table.error(f"{table.kind} is over {first} and {second}, not slew and load")

    low_1, high_1, fraction_1 = row
    low_2, high_2, fraction_2 = column
    if exact and (fraction_1 or fraction_2):
        raise table.error(f"slew {slew:g} and load {load:g} is not a grid point of {table.kind}")
    values = table.values
    if not (fraction_1 or fraction_2):
        return values[low_1][low_2]
    near = values[low_1][low_2] * (1 - fraction_2) + values[low_1][high_2] * fraction_2
    far = values[high_1][low_2] * (1 - fraction_2) + values[high_1][high_2] * fraction_2
    return near * (1 - fraction_1) + far * fraction_1


# library, cells and pins

def units(library):
    load = library.complex.get("capacitive_load_unit")
    return {
        "time": library.get("time_unit"),
        "capacitance": "".join(load[0]) if load else None,
        "leakage": library.get("leakage_power_unit"),
        "voltage": library.get("voltage_unit"),
    }


def require_units(library, **wanted):
    found = units(library)
    for key, value in wanted.items():
        if (found[key] or "").lower() != value.lower():
            raise library.error(f"{key} unit is {found[key]}, not {value}")


def cells(library):
    return [group.name for group in library.children("cell")]


def cell(library, name):
    return library.child("cell", name)


def area(cell_group):
    return cell_group.number("area")


def leakage(cell_group):
    states = {}
    for group in cell_group.children("leakage_power"):
        when = group.text("when")
        if when in states:
            raise group.error(f"leakage state {when} is given twice")
        states[when] = group.number("value")
    return {"cell_leakage_power": cell_group.number("cell_leakage_power"), "states": states}


def is_signal(pin_group):
    return "pg_type" not in pin_group.attributes


def pins(cell_group, direction=None):
    found = []
    for group in cell_group.children("pin"):
        if not is_signal(group):
            continue
        if direction is None or group.text("direction") == direction:
            found.append(group.name)
    return found


def pin(cell_group, name):
    return cell_group.child("pin", name)


def pin_data(cell_group, name):
    group = pin(cell_group, name)
    data = {"direction": group.text("direction"), "function": group.get("function")}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        data[key] = group.number(key) if key in group.attributes else None
    return data


# arcs

def related_pins(group):
    return group.text("related_pin").split()


def arcs(cell_group, kind="timing"):
    found = []
    table_kinds = TABLE_KINDS if kind == "timing" else POWER_KINDS
    for pin_group in cell_group.children("pin"):
        for group in pin_group.children(kind):
            tables = {child.kind: child.table for child in group.groups if child.kind in table_kinds}
            for related in related_pins(group):
                found.append(Arc(pin_group.name, related, group, tables))
    return found


def arc(cell_group, pin_name, related_pin, kind="timing"):
    pin(cell_group, pin_name)
    found = [entry for entry in arcs(cell_group, kind)
             if entry.pin == pin_name and entry.related_pin == related_pin]
    if not found:
        raise cell_group.error(f"no {kind} arc from {related_pin} to {pin_name}")
    if len(found) > 1:
        raise cell_group.error(f"{len(found)} {kind} arcs from {related_pin} to {pin_name}")
    return found[0]


def internal_power(cell_group, pin_name, related_pin):
    return arc(cell_group, pin_name, related_pin, kind="internal_power")


# constraints

def constraint_table(cell_group, pin_name, related_pin, timing_type, kind):
    found = [group for group in pin(cell_group, pin_name).children("timing")
             if group.get("timing_type") == timing_type and related_pins(group) == [related_pin]]
    if len(found) != 1:
        raise cell_group.error(f"{len(found)} {timing_type} groups of {pin_name} against {related_pin}, expected one")
    tables = found[0].children(kind)
    if len(tables) != 1 or tables[0].table is None:
        raise found[0].error(f"{len(tables)} {kind} tables, expected one")
    return tables[0].table


def constraint(cell_group, pin_name, related_pin, timing_type, kind, slew, exact=True):
    """a constraint with both pins at one slew, between the grid points where exact is false"""
    table = constraint_table(cell_group, pin_name, related_pin, timing_type, kind)
    wanted = {"constrained_pin_transition", "related_pin_transition"}
    if not set(table.variables) <= wanted or not table.variables:
        raise table.error(f"{kind} is over {', '.join(table.variables)}, not pin slews")
    row = segment(table.index_1, slew, table, "slew")
    column = segment(table.index_2, slew, table, "slew") if len(table.variables) == 2 else (0, 0, 0.0)
    if exact and (row[2] or column[2]):
        raise table.error(f"slew {slew:g} is not a grid point of {kind}")
    values = table.values

    def at(index_1, index_2):
        return values[index_1][index_2] if len(table.variables) == 2 else values[0][index_1]

    near = at(row[0], column[0]) * (1 - column[2]) + at(row[0], column[1]) * column[2]
    far = at(row[1], column[0]) * (1 - column[2]) + at(row[1], column[1]) * column[2]
    return near * (1 - row[2]) + far * row[2]


# stated point of the datasheet and the specify delays

def stated_point(path=CELLS):
    try:
        with open(path, "rb") as handle:
            stated = tomllib.load(handle)["stated"]
        return float(stated["slew"]), float(stated["load"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: no stated slew and load ({error})") from None
