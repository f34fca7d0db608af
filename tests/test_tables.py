# Adder truth tables

import pytest

from wamul.model.tables import (NAMES, OUTPUTS, ROWS, TABLE_FILE, Table, TableError, check_errors, errors, label,
                                read_tables)

# Rows of Table 1 as "A B CIN": (SUM, COUT)
PINNED = {
    "exact": {"000": (0, 0), "001": (1, 0), "010": (1, 0), "011": (0, 1),
              "100": (1, 0), "101": (0, 1), "110": (0, 1), "111": (1, 1)},
    "ama1": {"000": (0, 0), "001": (1, 0), "010": (0, 1), "011": (0, 1),
             "100": (0, 0), "101": (0, 1), "110": (0, 1), "111": (1, 1)},
    "ama4": {"000": (0, 0), "001": (1, 0), "010": (0, 0), "011": (1, 0),
             "100": (0, 1), "101": (0, 1), "110": (0, 1), "111": (1, 1)},
}

# Wrong rows, SUM errors and COUT errors against the exact rows above. AMA1 is wrong in 010 (both
# outputs) and 100 (SUM). AMA4 is wrong in 010 (SUM), 011 (both) and 100 (both).
COUNTS = {"exact": ((), 0, 0), "ama1": (("010", "100"), 2, 1), "ama4": (("010", "011", "100"), 3, 2)}

# Flips of one row that keep the count of wrong rows: a row wrong in both outputs losing either
# error, and a row wrong in one output gaining the other error or having both bits turned
KEEPING_FLIPS = [
    ("ama1", "010", ("SUM",)), ("ama1", "010", ("COUT",)), ("ama1", "100", ("COUT",)),
    ("ama4", "010", ("COUT",)), ("ama4", "011", ("SUM",)), ("ama4", "011", ("COUT",)),
    ("ama4", "100", ("SUM",)), ("ama4", "100", ("COUT",)),
    ("ama1", "100", ("SUM", "COUT")), ("ama4", "010", ("SUM", "COUT")),
]


def edit_row(text, name, row, values):
    """Replace the line of row (as '010') in table name with values, or drop it for None."""
    start = text.index(f"[{name}]")
    at = text.index("[" + ", ".join(row) + ", ", start)
    line_start, line_end = text.rindex("\n", 0, at) + 1, text.index("\n", at)
    if values is None:
        return text[:line_start] + text[line_end + 1:]
    return text[:at] + "[" + ", ".join(str(value) for value in values) + "]," + text[line_end:]


def flipped(table, inputs, pins):
    outputs = list(table.rows[inputs])
    for pin in pins:
        outputs[OUTPUTS.index(pin)] ^= 1
    return tuple(outputs)


# Transcription

@pytest.mark.parametrize("name", NAMES)
def test_rows_pinned(say, name):
    table = read_tables()[name]
    say(f"{name} ({table.column}): " + ", ".join(f"{label(inputs)}:{''.join(map(str, outputs))}"
                                                 for inputs, outputs in table.rows.items()))
    assert {label(inputs): outputs for inputs, outputs in table.rows.items()} == PINNED[name]


def test_error_counts(say):
    tables = read_tables()
    found = check_errors(tables)
    for name in NAMES:
        wrong = tuple(label(inputs) for inputs in found[name].wrong_rows)
        say(f"{name}: wrong rows {wrong or 'none'}, SUM errors {found[name].sum_errors}, "
            f"COUT errors {found[name].cout_errors}")
        assert (wrong, found[name].sum_errors, found[name].cout_errors) == COUNTS[name]

    # two and three error cases, as Section 3 of the study states
    assert len(found["ama1"].wrong_rows) == 2
    assert len(found["ama4"].wrong_rows) == 3


def test_ama4_cout_is_a(say):
    table = read_tables()["ama4"]
    cout = table.output("COUT")
    say("ama4 COUT by row: " + ", ".join(f"{label(inputs)}:{cout[inputs]}" for inputs in ROWS))
    assert all(cout[inputs] == inputs[0] for inputs in ROWS)


# Flips that keep the count of wrong rows

def test_keeping_flips_enumerated(say):
    tables = read_tables()
    exact = tables["exact"]
    found = []
    for name in ("ama1", "ama4"):
        table = tables[name]
        before = len(errors(table, exact).wrong_rows)
        for inputs in ROWS:
            for pins in (("SUM",), ("COUT",), ("SUM", "COUT")):
                rows = dict(table.rows)
                rows[inputs] = flipped(table, inputs, pins)
                after = len(errors(Table(name, table.column, rows, table.expected), exact).wrong_rows)
                if after == before:
                    found.append((name, label(inputs), pins))
    single = [flip for flip in found if len(flip[2]) == 1]
    double = [flip for flip in found if len(flip[2]) == 2]
    say(f"flips keeping the wrong-row count: {len(single)} of one bit, {len(double)} of both bits: {found}")
    assert (len(single), len(double)) == (8, 2)
    assert sorted(found) == sorted(KEEPING_FLIPS)


@pytest.mark.parametrize("name, row, pins", KEEPING_FLIPS, ids=[f"{name}-{row}-{'+'.join(pins)}"
                                                                  for name, row, pins in KEEPING_FLIPS])
def test_keeping_flip_caught(say, tmp_path, name, row, pins):
    inputs = tuple(int(level) for level in row)
    path = tmp_path / "truth_tables.toml"
    path.write_text(edit_row(TABLE_FILE.read_text(), name, row, inputs + flipped(read_tables()[name], inputs, pins)))
    tables = read_tables(path)
    assert len(errors(tables[name], tables["exact"]).wrong_rows) == tables[name].expected["error_cases"]

    with pytest.raises(TableError) as caught:
        check_errors(tables, path)
    message = str(caught.value)
    say(f"{name} row {row} with {' and '.join(pins)} flipped: {message}")
    assert message.startswith(f"{path}: ")
    assert "error_cases" not in message
    for pin in OUTPUTS:
        assert (f"table {name} has {pin.lower()}_errors" in message) == (pin in pins)


def test_exact_flip_caught(say, tmp_path):
    path = tmp_path / "truth_tables.toml"
    path.write_text(edit_row(TABLE_FILE.read_text(), "exact", "110", (1, 1, 0, 1, 1)))
    with pytest.raises(TableError, match="table exact differs from binary addition in row 110") as caught:
        check_errors(read_tables(path), path)
    say(f"exact row 110 SUM flipped: {caught.value}")


# Files that must be refused

def garbled(text):
    return {
        "unparsable": (text.replace("rows = [", "rows = [[", 1), "not valid TOML"),
        "level 2": (edit_row(text, "ama1", "011", (0, 1, 1, 2, 1)), "ama1, row 4 of the list: 2 is not 0 or 1"),
        "level true": (text.replace("[1, 1, 1, 1, 1],", "[1, 1, 1, true, 1],", 1),
                       "exact, row 8 of the list: True is not 0 or 1"),
        "short row": (edit_row(text, "ama4", "101", (1, 0, 1, 0)), "ama4, row 6 of the list: [1, 0, 1, 0] is not 5 values"),
        "unknown key": (text.replace('column = "AMA4 (M4)"', 'column = "AMA4 (M4)"\nnote = ""'),
                        "table ama4 has an unknown key 'note'"),
        "unknown table": (text + '\n[ama2]\ncolumn = "AMA2 (M2)"\n', "unknown table 'ama2'"),
        "count past 8": (text.replace("error_cases = 3", "error_cases = 9"),
                         "table ama4: error_cases = 9 is not a count from 0 to 8"),
        "negative count": (text.replace("cout_errors = 1", "cout_errors = -1"),
                           "table ama1: cout_errors = -1 is not a count from 0 to 8"),
        "missing row": (edit_row(text, "ama1", "100", None), "table ama1 has no row 100 (A B CIN)"),
        "duplicated row": (edit_row(text, "ama4", "100", (0, 1, 0, 0, 0)),
                           "table ama4 has row 010 (A B CIN) twice"),
        "missing table": (text[:text.index("[ama4]")], "table ama4 is missing"),
        "missing key": (text.replace("sum_errors = 2\n", ""), "table ama1 has no sum_errors"),
    }


@pytest.mark.parametrize("case", list(garbled(TABLE_FILE.read_text())))
def test_garbled_file_refused(say, tmp_path, case):
    text, message = garbled(TABLE_FILE.read_text())[case]
    path = tmp_path / "truth_tables.toml"
    path.write_text(text)
    with pytest.raises(TableError) as caught:
        read_tables(path)
    say(f"{case}: {caught.value}")
    assert str(caught.value).startswith(f"{path}: ")
    assert message in str(caught.value)


def test_missing_file_refused(say, tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(TableError) as caught:
        read_tables(path)
    say(f"missing file: {caught.value}")
    assert str(caught.value) == f"{path}: no such truth-table file"
