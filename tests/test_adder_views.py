# Adder functions and models from the truth tables

import itertools
import re
import shutil
import subprocess

import pytest

from wamul.cells.catalog import entry
from wamul.char.characterise import SKEW_POINT, arcs, drive, evaluate
from wamul.model.tables import INPUTS, ROWS, cover, expression, label, read_tables
from wamul.views.liberty_reader import parse_liberty
from wamul.views.verilog import verilog_expression, write_model

ADDERS = {"mfa_1": "exact", "mfa_2": "exact", "ama1_1": "ama1", "ama4_1": "ama4"}
FUNCTIONS = {
    "exact": {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "(A&B&CIN)|(A&!B&!CIN)|(!A&B&!CIN)|(!A&!B&CIN)"},
    "ama1": {"COUT": "B|(A&CIN)", "SUM": "(A&B&CIN)|(!A&!B&CIN)"},
    "ama4": {"COUT": "A", "SUM": "(!A&CIN)|(B&CIN)"},
}


def liberty(name):
    """A Liberty of one adder at one grid point, with a timing group per arc of its catalog function."""
    text = (f'library ("{name}_tt") {{\n time_unit : "1ns";\n capacitive_load_unit (1, "pf");\n'
            f' cell ("{name}") {{\n')
    text += "".join(f' pin ("{pin}") {{ direction : "input"; }}\n' for pin in entry(name).inputs)
    slew, load = SKEW_POINT[0], round(SKEW_POINT[1] * drive(name), 6)
    for output in entry(name).outputs:
        text += f' pin ("{output}") {{\n direction : "output";\n function : "{entry(name).function[output]}";\n'
        for number, arc in enumerate(item for item in arcs(name) if item.output == output):
            text += f' timing () {{\n related_pin : "{arc.pin}";\n timing_sense : "{arc.sense}";\n'
            for kind, value in (("cell_rise", 0.050 + 0.001 * number), ("cell_fall", 0.030 + 0.001 * number)):
                text += (f' {kind} ("scalar") {{\n index_1 ("{slew}");\n index_2 ("{load}");\n'
                         f' values ("{value:.3f}");\n }}\n')
            text += " }\n"
        text += " }\n"
    return text + " }\n}\n"


# Functions

@pytest.mark.parametrize("name", ADDERS)
def test_catalog_function_matches_table(say, name):
    table = read_tables()[ADDERS[name]]
    functions = entry(name).function
    say(f"{name}: {functions}")
    assert list(functions) == ["COUT", "SUM"]
    assert functions == FUNCTIONS[ADDERS[name]]
    for pin, function in functions.items():
        levels = table.output(pin)
        for inputs in ROWS:
            assert evaluate(function, dict(zip(INPUTS, inputs))) == levels[inputs], f"{pin} at row {label(inputs)}"


def test_every_function_of_three_inputs(say):
    # every one of the 256 functions comes back from its cover
    terms = []
    for ones in itertools.product((0, 1), repeat=len(ROWS)):
        function = expression(cover(inputs for inputs, level in zip(ROWS, ones) if level))
        terms.append(function.count("|") + 1)
        assert tuple(evaluate(function, dict(zip(INPUTS, inputs))) for inputs in ROWS) == ones, function
    say(f"256 functions of A, B, CIN round-trip, the longest with {max(terms)} terms")
    assert expression(cover([])) == "0"
    assert expression(cover(ROWS)) == "1"
    assert max(terms) == 4


# Verilog models

@pytest.mark.parametrize("name", ADDERS)
def test_model_carries_both_outputs(say, tmp_path, name):
    path = tmp_path / f"{name}.v"
    write_model(name, path, "make lib (wamul lib)", parse_liberty(liberty(name), name))
    text = path.read_text()
    say(f"{name}.v: " + " | ".join(line.strip() for line in text.splitlines() if "assign" in line or "output" in line))
    assert "  output COUT, SUM;" in text
    for output in ("COUT", "SUM"):
        assert f"  assign {output} = {verilog_expression(entry(name).function[output])};" in text
        timed = set(re.findall(rf"\((\w+) => {output}\)", text))
        assert timed == {arc.pin for arc in arcs(name) if arc.output == output}


@pytest.mark.parametrize("name", ADDERS)
def test_model_simulates_table(say, tmp_path, polled, name):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog or vvp is not on PATH"
    model = tmp_path / f"{name}.v"
    write_model(name, model, "make lib (wamul lib)", parse_liberty(liberty(name), name))

    # apply every row and print the outputs
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "  reg A, B, CIN;",
        "  wire COUT, SUM;",
        "  integer row;",
        f"  {name} adder (.A(A), .B(B), .CIN(CIN), .COUT(COUT), .SUM(SUM));",
        "  initial begin",
        "    for (row = 0; row < 8; row = row + 1) begin",
        "      {A, B, CIN} = row;",
        "      #1 $display(\"row %b%b%b %b%b\", A, B, CIN, SUM, COUT);",
        "    end",
        "    $finish;",
        "  end",
        "endmodule",
    ]) + "\n")
    program = tmp_path / "bench.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-o", str(program), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = polled([vvp, "-n", str(program)])
    found = {row: (int(outputs[0]), int(outputs[1]))
             for row, outputs in re.findall(r"^row ([01]{3}) ([01]{2})$", result.stdout, re.M)}
    say(f"{name} in Icarus (row: SUM COUT): {found}")
    table = read_tables()[ADDERS[name]]
    assert found == {label(inputs): outputs for inputs, outputs in table.rows.items()}
