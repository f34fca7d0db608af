# Liberty reader

import bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

# Possessive repeats keep the blank skip from backtracking over long runs of indentation.
TOKEN = re.compile(r'(?:\s++|\\[ \t]*+\r?\n|/\*.*?\*/)*+'
                   r'(?:"((?:[^"\\\n]|\\.)*+)"|([^\s"{}():;,\\/]++)|([{}():;,])|(\S)|\Z)', re.S)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"

KINDS = {'"': "a string", "word": "a name or number"}

# Grid points closer than this count as equal (ns and pF alike)
GRID_TOLERANCE = 1e-9


class LibertyError(ValueError):
    pass


@dataclass(slots=True)
class Group:
    """One Liberty group. Simple attributes hold their value as a string, complex attributes hold
    the argument tuple of every occurrence in file order."""
    type: str
    arguments: tuple
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)
    source: str = ""
    line: int = 0

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    @property
    def where(self):
        return f"{self.source}, line {self.line}"

    def subgroups(self, kind, name=None):
        return [group for group in self.groups if group.type == kind and (name is None or group.name == name)]


@dataclass(frozen=True)
class Table:
    """A 2-D lookup table, rows along index_1 (input transition, ns) and columns along index_2 (output load, pF)."""
    kind: str
    template: str
    index_1: tuple
    index_2: tuple
    values: tuple
    where: str


@dataclass(frozen=True)
class Timing:
    related_pins: tuple
    timing_sense: str
    timing_type: str
    tables: dict
    where: str


class Reader:
    def __init__(self, text, source):
        self.text = text
        self.source = source
        self.newlines = [found.start() for found in re.finditer("\n", text)]
        self.tokens = TOKEN.finditer(text)

    def line(self, position):
        return bisect.bisect_right(self.newlines, position - 1) + 1

    def fail(self, position, message):
        start = self.newlines[self.line(position) - 2] + 1 if self.line(position) > 1 else 0
        end = self.text.find("\n", start)
        shown = self.text[start:end if end >= 0 else len(self.text)].strip()
        raise LibertyError(f"{self.source}, line {self.line(position)}: {message}: {shown[:100]!r}")

    def next(self):
        """Return the next token as (kind, text, position), kind being '"', 'word', a punctuation mark or None at the end."""
        found = next(self.tokens, None)
        if found is None or found.lastindex is None:
            return None, "", len(self.text)
        string, word, mark, other = found.groups()
        start = found.start(found.lastindex)
        if string is not None:
            if "\\" in string:
                string = CONTINUATION.sub("", string)
            return '"', string, start
        if word is not None:
            return "word", word, start
        if mark is not None:
            return mark, mark, start
        if other == '"':
            self.fail(start, "unterminated string")
        self.fail(start, f"cannot read {other!r}")

    def expect(self, marks, after):
        kind, text, position = self.next()
        if kind not in marks:
            found = "the end of the file" if kind is None else repr(text)
            wanted = " or ".join(KINDS.get(mark, repr(mark)) for mark in marks)
            self.fail(position, f"expected {wanted} after {after}, found {found}")
        return kind, text, position

    def arguments(self, name):
        kind, text, position = self.expect(('"', "word", ")"), f"'{name} ('")
        if kind == ")":
            return ()
        values = []
        while True:
            values.append(text)
            kind, text, position = self.expect((",", ")"), f"an argument of {name}")
            if kind == ")":
                return tuple(values)
            kind, text, position = self.expect(('"', "word"), f"',' in the arguments of {name}")

    def read(self):
        top = Group("", (), source=self.source)
        stack = [top]
        while True:
            kind, text, position = self.next()
            if kind is None:
                break
            if kind == "}":
                if len(stack) == 1:
                    self.fail(position, "'}' closes no group")
                stack.pop()
                continue
            if kind != "word":
                self.fail(position, f"expected an attribute or group name, found {text!r}")
            name, start = text, position

            # simple attribute
            kind, text, position = self.expect((":", "("), f"'{name}'")
            if kind == ":":
                kind, value, position = self.expect(('"', "word"), f"'{name} :'")
                self.expect((";",), f"'{name} : {value}'")
                stack[-1].attributes[name] = value
                continue

            # group or complex attribute
            arguments = self.arguments(name)
            kind, text, position = self.expect(("{", ";"), f"'{name} (...)'")
            if kind == ";":
                stack[-1].attributes.setdefault(name, []).append(arguments)
                continue
            group = Group(name, arguments, source=self.source, line=self.line(start))
            stack[-1].groups.append(group)
            stack.append(group)

        if len(stack) > 1:
            open_group = stack[-1]
            raise LibertyError(f"{self.source}, line {open_group.line}: group {open_group.type} "
                               f"({', '.join(open_group.arguments)}) is not closed before the end of the file")
        if len(top.groups) != 1 or top.groups[0].type != "library" or top.attributes:
            raise LibertyError(f"{self.source}: expected exactly one library group at the top level")
        return top.groups[0]


def parse_liberty(text, source="<text>"):
    return Reader(text, source).read()


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    return parse_liberty(text, str(path))


# Cells, pins and arcs

def find_cell(library, name):
    cells = library.subgroups("cell", name)
    if len(cells) != 1:
        raise LibertyError(f"{library.source}: {len(cells) or 'no'} cell groups named {name}")
    return cells[0]


def output_pins(cell):
    return [pin for pin in cell.subgroups("pin") if pin.attributes.get("direction") == "output"]


def numbers(group, name):
    occurrences = group.attributes.get(name)
    if not occurrences:
        raise LibertyError(f"{group.where}: {group.type} ({group.name}) has no {name}")
    if isinstance(occurrences, str):
        raise LibertyError(f"{group.where}: {name} of {group.type} is written as 'key : value', "
                           f"not as a list in parentheses")
    if len(occurrences) > 1:
        raise LibertyError(f"{group.where}: {group.type} ({group.name}) has {len(occurrences)} {name} attributes")
    rows = []
    for argument in occurrences[0]:
        try:
            rows.append(tuple(float(item) for item in argument.split(",")))
        except ValueError:
            raise LibertyError(f"{group.where}: {name} of {group.type} holds {argument!r}, not numbers") from None
    return rows


def table(group):
    where = group.where
    axes = [numbers(group, "index_1"), numbers(group, "index_2")]
    if any(len(axis) != 1 for axis in axes):
        raise LibertyError(f"{where}: index_1 and index_2 of {group.type} must each be one quoted list")
    (index_1,), (index_2,) = axes
    values = tuple(numbers(group, "values"))
    for axis, index in (("index_1", index_1), ("index_2", index_2)):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where}: {axis} of {group.type} does not rise strictly")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        shape = " ".join(str(len(row)) for row in values)
        raise LibertyError(f"{where}: {group.type} has rows of {shape} values, "
                           f"not {len(index_1)} rows of {len(index_2)} from index_1 and index_2")
    return Table(group.type, group.name, index_1, index_2, values, where)


def timings(pin):
    arcs = []
    for group in pin.subgroups("timing"):
        related = group.attributes.get("related_pin", "").split()
        if not related:
            raise LibertyError(f"{group.where}: timing group of pin {pin.name} has no related_pin")
        tables = {}
        for kind in TABLES:
            found = group.subgroups(kind)
            if len(found) > 1:
                raise LibertyError(f"{found[1].where}: timing group of pin {pin.name} holds {len(found)} {kind} tables")
            if found:
                tables[kind] = table(found[0])
        arcs.append(Timing(tuple(related), group.attributes.get("timing_sense", ""),
                           group.attributes.get("timing_type", "combinational"), tables, group.where))
    return arcs


def check_units(library):
    """Refuse a library whose times are not in ns, whose loads are not in pF or whose delay tables are indexed load first."""
    time_unit = library.attributes.get("time_unit", "1ns")
    if time_unit.replace(" ", "") != "1ns":
        raise LibertyError(f"{library.source}: time_unit is {time_unit}, not 1ns")
    for arguments in library.attributes.get("capacitive_load_unit", []):
        if len(arguments) != 2 or float(arguments[0]) != 1 or arguments[1].lower() != "pf":
            raise LibertyError(f"{library.source}: capacitive_load_unit is ({', '.join(arguments)}), not (1, pf)")
    for template in library.subgroups("lu_table_template"):
        axes = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
        if axes == (LOAD, SLEW):
            raise LibertyError(f"{template.where}: template {template.name} puts the load on index_1, "
                               f"and only {SLEW} by {LOAD} is read")


# Table lookup

def _bracket(index, value, axis, table):
    if not index[0] - GRID_TOLERANCE <= value <= index[-1] + GRID_TOLERANCE:
        raise LibertyError(f"{table.where}: {table.kind} covers {axis} {index[0]:g} to {index[-1]:g}, "
                           f"not {value:g}")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
    lower = upper - 1
    fraction = (value - index[lower]) / (index[upper] - index[lower])
    return lower, upper, min(max(fraction, 0.0), 1.0)


def table_value(table, slew_ns, load_pf):
    """Interpolate bilinearly inside the grid. A point outside the grid is refused."""
    row, next_row, across_rows = _bracket(table.index_1, slew_ns, "input transition (ns)", table)
    column, next_column, across_columns = _bracket(table.index_2, load_pf, "output load (pF)", table)
    values = table.values
    low = values[row][column] + (values[row][next_column] - values[row][column]) * across_columns
    high = values[next_row][column] + (values[next_row][next_column] - values[next_row][column]) * across_columns
    return low + (high - low) * across_rows


def grid_value(table, slew_ns, load_pf):
    """Return the entry at a grid point. A point between grid lines is refused."""
    def position(index, value, axis):
        for place, point in enumerate(index):
            if abs(point - value) <= GRID_TOLERANCE:
                return place
        raise LibertyError(f"{table.where}: {table.kind} has no grid point at {axis} {value:g} "
                           f"(grid {', '.join(f'{point:g}' for point in index)})")
    return table.values[position(table.index_1, slew_ns, "input transition (ns)")][
        position(table.index_2, load_pf, "output load (pF)")]
