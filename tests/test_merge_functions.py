# Output functions of the merged Liberty

import dataclasses
import shutil
from pathlib import Path

import pytest

from wamul.cells.catalog import CATALOG
from wamul.char.liberty import LibertyError, merge
from wamul.model.tables import TABLE_FILE, functions, read_tables
from wamul.views import library
from wamul.views.liberty_reader import find_cell, output_pins, read_liberty
from wamul.views.verilog import verilog_expression

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss")
CELLS = [name for name in CATALOG if (ROOT / "liberty" / "tt" / f"{name}.lib").is_file()]


def build_folder(tmp_path):
    """A build folder with the committed LEF and one-cell Liberty of every characterised cell."""
    assert "mfa_1" in CELLS and len(CELLS) > 1, f"committed Liberty under {ROOT / 'liberty' / 'tt'}: {CELLS}"
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    for name in CELLS:
        shutil.copy(ROOT / "lef" / f"{name}.lef", build / "lef")
        for corner in CORNERS:
            (build / "liberty" / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / "liberty" / corner / f"{name}.lib", build / "liberty" / corner)
    return build


def snapshot(folder):
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def merged_functions(path):
    """Read {cell: {output: function}} from a Liberty file."""
    parsed = read_liberty(path)
    return {name: {pin.name: pin.attributes.get("function") for pin in output_pins(find_cell(parsed, name))}
            for name in CELLS}


def run(say, capsys, build):
    code = library.main(["--build", str(build), "--corners", ",".join(CORNERS)])
    output = capsys.readouterr()
    for line in (output.out + output.err).splitlines():
        say(f"  {line}")
    return code, output.err


def flipped_exact(tmp_path):
    """Functions of a copy of the tables whose exact row 111 has SUM 0."""
    text = TABLE_FILE.read_text()
    start, end = text.index("[exact]"), text.index("[ama1]")
    block = text[start:end]
    assert block.count("[1, 1, 1, 1, 1],") == 1
    path = tmp_path / "truth_tables.toml"
    path.write_text(text[:start] + block.replace("[1, 1, 1, 1, 1],", "[1, 1, 1, 0, 1],") + text[end:])
    return functions(read_tables(path)["exact"])


# functions follow the catalog

def test_merged_functions_are_the_catalogs(say, capsys, tmp_path):
    build = build_folder(tmp_path)
    cell_files = snapshot(build / "liberty")
    say(f"wamul lib --build {build} with the committed Liberty of {', '.join(CELLS)}")
    code, stderr = run(say, capsys, build)
    assert code == 0, stderr

    for corner in CORNERS:
        found = merged_functions(build / "liberty" / f"wamul_{corner}.lib")
        say(f"wamul_{corner}.lib functions: {found}")
        assert found == {name: CATALOG[name].function for name in CELLS}

    # leave the one-cell files to wamul char
    after = snapshot(build / "liberty")
    assert {path: data for path, data in after.items() if path in cell_files} == cell_files


def test_patched_table_reaches_merge(say, capsys, tmp_path, monkeypatch):
    build = build_folder(tmp_path)
    cell_files = snapshot(build / "liberty")
    original = {name: dict(CATALOG[name].function) for name in CELLS}
    patched = flipped_exact(tmp_path)
    say(f"mfa_1 from the table with exact row 111 SUM turned to 0: {patched}")
    assert patched["SUM"] != original["mfa_1"]["SUM"]
    assert patched["COUT"] == original["mfa_1"]["COUT"]

    # stand the patched functions in for mfa_1's catalog entry
    monkeypatch.setitem(CATALOG, "mfa_1", dataclasses.replace(CATALOG["mfa_1"], function=patched))
    code, stderr = run(say, capsys, build)
    assert code == 0, stderr

    for corner in CORNERS:
        found = merged_functions(build / "liberty" / f"wamul_{corner}.lib")
        say(f"wamul_{corner}.lib functions: {found}")
        assert found["mfa_1"] == patched
        assert {name: found[name] for name in CELLS if name != "mfa_1"} == \
               {name: original[name] for name in CELLS if name != "mfa_1"}

    # check the model and the untouched one-cell files
    model = (build / "verilog" / "mfa_1.v").read_text()
    say(f"verilog/mfa_1.v: {[line.strip() for line in model.splitlines() if 'assign' in line]}")
    assert f"  assign SUM = {verilog_expression(patched['SUM'])};" in model.splitlines()
    after = snapshot(build / "liberty")
    assert {path: data for path, data in after.items() if path in cell_files} == cell_files


# groups that must be refused

def drop_function(text):
    lines = text.splitlines(keepends=True)
    start = lines.index('    pin ("SUM") {\n')
    at = next(number for number in range(start, len(lines)) if lines[number].lstrip().startswith("function :"))
    assert at - start < 4, "the SUM pin's function is not among its first lines"
    return "".join(lines[:at] + lines[at + 1:])


def rename_output(text):
    assert text.count('pin ("Y") {') == 1
    return text.replace('pin ("Y") {', 'pin ("Z") {')



def double_output(text):
    lines = text.splitlines(keepends=True)
    start = lines.index('    pin ("Y") {\n')
    end = lines.index("    }\n", start)
    return "".join(lines[:end + 1] + lines[start:end + 1] + lines[end + 1:])


REFUSALS = {
    "output without function": ("mfa_1", drop_function, "cell mfa_1 output pin SUM has no function"),
    "output outside the catalog": ("nand2_1", rename_output,
                                   "cell nand2_1 has output pin Z, which the catalog does not list (outputs: Y)"),
    "output twice": ("nand2_1", double_output, "cell nand2_1 has output pin Y twice"),
}


@pytest.mark.parametrize("case", list(REFUSALS))
def test_merge_refuses_output_pins(say, capsys, tmp_path, case):
    name, edit, message = REFUSALS[case]
    assert name in CELLS, f"{name} has no committed Liberty"
    build = build_folder(tmp_path)

    # damage the ss file only, so that the tt merge has run before the refusal
    path = build / "liberty" / "ss" / f"{name}.lib"
    path.write_text(edit(path.read_text()))
    with pytest.raises(LibertyError) as caught:
        merge(build / "liberty", "ss")
    say(f"{case}: merge refused: {caught.value}")
    assert str(caught.value) == f"{path}: {message}"
    assert not (build / "liberty" / "wamul_ss.lib").exists()

    before = snapshot(build)
    code, stderr = run(say, capsys, build)
    assert code == 1
    assert stderr == f"wamul lib: error: {path}: {message}\n", stderr
    written = sorted(set(snapshot(build)) - set(before))
    say(f"{case}: wamul lib exit {code}, new files {written or 'none'}")
    assert snapshot(build) == before, f"wamul lib wrote {written}"
