# Adder truth tables

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

TABLE_FILE = Path(__file__).with_name("truth_tables.toml")
NAMES = ("exact", "ama1", "ama4")
INPUTS = ("A", "B", "CIN")
OUTPUTS = ("SUM", "COUT")
ROWS = tuple(itertools.product((0, 1), repeat=len(INPUTS)))
COUNTS = ("error_cases", "sum_errors", "cout_errors")
KEYS = ("column", *COUNTS, "rows")


class TableError(ValueError):
    pass


def label(inputs):
    """Name a row by its input levels in A, B, CIN order, as in '010'."""
    return "".join(str(level) for level in inputs)


@dataclass(frozen=True)
class Table:
    name: str
    column: str
    rows: dict
    expected: dict

    def output(self, pin):
        index = OUTPUTS.index(pin)
        return {inputs: outputs[index] for inputs, outputs in self.rows.items()}


@dataclass(frozen=True)
class Errors:
    wrong_rows: tuple
    sum_errors: int
    cout_errors: int

    def counts(self):
        return {"error_cases": len(self.wrong_rows), "sum_errors": self.sum_errors, "cout_errors": self.cout_errors}


# Reading

def _bit(value):
    # bool is an int in Python, and true or false in the file is a typing slip, not a level
    return type(value) is int and value in (0, 1)


def _count(path, name, key, value):
    if type(value) is not int or not 0 <= value <= len(ROWS):
        raise TableError(f"{path}: table {name}: {key} = {value!r} is not a count from 0 to {len(ROWS)}")
    return value


def _table(path, name, body):
    if not isinstance(body, dict):
        raise TableError(f"{path}: {name} is not a table")
    unknown = [key for key in body if key not in KEYS]
    if unknown:
        raise TableError(f"{path}: table {name} has an unknown key '{unknown[0]}' (known: {', '.join(KEYS)})")
    for key in KEYS:
        if key not in body:
            raise TableError(f"{path}: table {name} has no {key}")
    if not isinstance(body["column"], str):
        raise TableError(f"{path}: table {name}: column = {body['column']!r} is not a string")
    expected = {key: _count(path, name, key, body[key]) for key in COUNTS}

    # check each row and key it by its inputs
    if not isinstance(body["rows"], list):
        raise TableError(f"{path}: table {name}: rows is not a list")
    rows = {}
    width = len(INPUTS) + len(OUTPUTS)
    for number, row in enumerate(body["rows"], start=1):
        where = f"{path}: table {name}, row {number} of the list"
        if not isinstance(row, list) or len(row) != width:
            raise TableError(f"{where}: {row!r} is not {width} values ({', '.join(INPUTS + OUTPUTS)})")
        for value in row:
            if not _bit(value):
                raise TableError(f"{where}: {value!r} is not 0 or 1")
        inputs, outputs = tuple(row[:len(INPUTS)]), tuple(row[len(INPUTS):])
        if inputs in rows:
            raise TableError(f"{path}: table {name} has row {label(inputs)} ({' '.join(INPUTS)}) twice")
        rows[inputs] = outputs

    missing = [label(inputs) for inputs in ROWS if inputs not in rows]
    if missing:
        raise TableError(f"{path}: table {name} has no row {', '.join(missing)} ({' '.join(INPUTS)})")
    return Table(name, body["column"], {inputs: rows[inputs] for inputs in ROWS}, expected)


def read_tables(path=TABLE_FILE):
    """Read the exact, AMA1 and AMA4 tables as {name: Table}."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TableError(f"{path}: no such truth-table file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read the truth-table file: {error}") from None
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: not valid TOML: {error}") from None

    unknown = [name for name in document if name not in NAMES]
    if unknown:
        raise TableError(f"{path}: unknown table '{unknown[0]}' (known: {', '.join(NAMES)})")
    missing = [name for name in NAMES if name not in document]
    if missing:
        raise TableError(f"{path}: table {missing[0]} is missing")
    return {name: _table(path, name, document[name]) for name in NAMES}


# Error counts

def full_adder(inputs):
    total = sum(inputs)
    return total & 1, total >> 1


def errors(table, reference):
    """Rows of table that differ from reference, and its SUM and COUT errors counted apart."""
    wrong = tuple(inputs for inputs in ROWS if table.rows[inputs] != reference.rows[inputs])
    found = {pin: sum(table.output(pin)[inputs] != reference.output(pin)[inputs] for inputs in ROWS)
             for pin in OUTPUTS}
    return Errors(wrong, found["SUM"], found["COUT"])


def check_errors(tables, path=TABLE_FILE):
    """Hold every table to the counts stated in the file, and the exact table to binary addition.

    Return {name: Errors}. A flipped row shows up in the SUM or COUT count even where it leaves the
    count of wrong rows unchanged."""
    arithmetic = Table("arithmetic", "A+B+CIN", {inputs: full_adder(inputs) for inputs in ROWS}, {})
    problems = []
    wrong = [label(inputs) for inputs in ROWS if tables["exact"].rows[inputs] != arithmetic.rows[inputs]]
    if wrong:
        problems.append(f"table exact differs from binary addition in row {', '.join(wrong)}")

    found = {}
    for name in NAMES:
        found[name] = errors(tables[name], tables["exact"])
        for key, count in found[name].counts().items():
            if count != tables[name].expected[key]:
                rows = ", ".join(label(inputs) for inputs in found[name].wrong_rows) or "none"
                problems.append(f"table {name} has {key} = {count}, the file states "
                                f"{tables[name].expected[key]} (wrong rows: {rows})")
    if problems:
        raise TableError(f"{path}: " + "; ".join(problems))
    return found


# Sum of products

def _literals(cube):
    return sum(level is not None for level in cube)


def _covers(cube, inputs):
    return all(level is None or level == value for level, value in zip(cube, inputs))


def cover(ones):
    """Fewest product terms, then fewest literals, whose sum is 1 on exactly the rows in ones.

    A term is a tuple of 1 (true input), 0 (inverted input) or None (input absent) per input."""
    ones = set(ones)
    implicants = [cube for cube in itertools.product((1, 0, None), repeat=len(INPUTS))
                  if all(inputs in ones for inputs in ROWS if _covers(cube, inputs))
                  and any(_covers(cube, inputs) for inputs in ROWS)]
    primes = [cube for cube in implicants
              if not any(other != cube and all(_covers(other, inputs) for inputs in ROWS if _covers(cube, inputs))
                         for other in implicants)]

    # take the fewest terms, then the fewest literals
    choices = [choice for size in range(len(primes) + 1) for choice in itertools.combinations(primes, size)
               if all(any(_covers(cube, inputs) for cube in choice) for inputs in ones)]
    best = min(choices, key=lambda choice: (len(choice), sum(map(_literals, choice))))
    order = {1: 0, 0: 1, None: 2}
    return sorted(best, key=lambda cube: (_literals(cube), [order[level] for level in cube]))


def expression(terms):
    """Liberty function of a cover, as in '(A&B)|(A&CIN)|(B&CIN)'."""
    if not terms:
        return "0"
    texts = []
    for cube in terms:
        literals = [pin if level else f"!{pin}" for pin, level in zip(INPUTS, cube) if level is not None]
        if not literals:
            return "1"
        text = "&".join(literals)
        texts.append(f"({text})" if len(literals) > 1 and len(terms) > 1 else text)
    return "|".join(texts)


def covers(table):
    return {pin: cover(inputs for inputs, level in table.output(pin).items() if level) for pin in OUTPUTS}


def functions(table, outputs=("COUT", "SUM")):
    """Liberty functions of a table's outputs, in the order given."""
    found = covers(table)
    return {pin: expression(found[pin]) for pin in outputs}
