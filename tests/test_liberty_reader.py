# Liberty reader

import os
import re
import time
from pathlib import Path

import pytest

from wamul.views.liberty_reader import (LibertyError, find_cell, grid_value, output_pins, read_liberty, table_value,
                                        timings)

CASES = Path(__file__).resolve().parent / "cases"
TINY = CASES / "nand2_1_tiny.lib"
KIT_LIBERTY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
READ_LIMIT_S = 10.0

# Grid lines and entries of the B1 to Y arc of sky130_fd_sc_hd__a21oi_1, copied from the kit's tt file
A21OI_SLEW = (0.0230506, 0.0531329)
A21OI_LOAD = (0.0060896500, 0.0140109000)
A21OI_RISE = ((0.1499611, 0.2625803), (0.1597282, 0.2726914))
A21OI_FALL_AT_CORNER = 0.0659218


@pytest.fixture(scope="module")
def kit():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
    assert path.is_file(), f"no kit Liberty at {path}"
    start = time.perf_counter()
    library = read_liberty(path)
    return path, library, time.perf_counter() - start


def b1_arc(library):
    cell = find_cell(library, "sky130_fd_sc_hd__a21oi_1")
    pins = output_pins(cell)
    assert [pin.name for pin in pins] == ["Y"]
    arcs = [arc for arc in timings(pins[0]) if arc.related_pins == ("B1",)]
    assert len(arcs) == 1, f"{len(arcs)} timing groups from B1"
    return arcs[0]


# the kit's own file

def test_kit_read_whole(say, kit):
    path, library, seconds = kit
    expected = len(re.findall(r"^\s*cell\s*\(", path.read_text(), re.M))
    cells = library.subgroups("cell")
    say(f"{path.name}: {len(cells)} cells read in {seconds:.2f} s, {expected} cell lines in the file")
    assert len(cells) == expected
    assert seconds < READ_LIMIT_S


def test_kit_a21oi_grid_point(say, kit):
    arc = b1_arc(kit[1])
    rise = grid_value(arc.tables["cell_rise"], A21OI_SLEW[0], A21OI_LOAD[1])
    fall = grid_value(arc.tables["cell_fall"], A21OI_SLEW[0], A21OI_LOAD[1])
    say(f"a21oi_1 B1 to Y at {A21OI_SLEW[0]} ns, {A21OI_LOAD[1]} pF: rise {rise}, fall {fall} ({arc.timing_sense})")
    assert arc.timing_sense == "negative_unate"
    assert rise == A21OI_RISE[0][1]
    assert fall == A21OI_FALL_AT_CORNER
    assert table_value(arc.tables["cell_rise"], A21OI_SLEW[0], A21OI_LOAD[1]) == pytest.approx(rise, abs=1e-12)


def test_kit_interpolation(say, kit):
    arc = b1_arc(kit[1])
    slew, load = 0.04, 0.01

    # weigh the four surrounding entries
    across_slew = (slew - A21OI_SLEW[0]) / (A21OI_SLEW[1] - A21OI_SLEW[0])
    across_load = (load - A21OI_LOAD[0]) / (A21OI_LOAD[1] - A21OI_LOAD[0])
    (near, near_far), (far_near, far) = A21OI_RISE
    expected = ((1 - across_slew) * (1 - across_load) * near + (1 - across_slew) * across_load * near_far
                + across_slew * (1 - across_load) * far_near + across_slew * across_load * far)

    value = table_value(arc.tables["cell_rise"], slew, load)
    say(f"a21oi_1 B1 cell_rise at {slew} ns, {load} pF: {value:.7f}, bilinear from four entries {expected:.7f}")
    assert value == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load, axis", [(2.0, 0.01, "input transition"), (0.005, 0.01, "input transition"),
                                              (0.04, 0.1, "output load"), (0.04, 0.0001, "output load")])
def test_kit_outside_grid(say, kit, slew, load, axis):
    arc = b1_arc(kit[1])
    with pytest.raises(LibertyError) as caught:
        table_value(arc.tables["cell_rise"], slew, load)
    say(f"cell_rise at {slew} ns, {load} pF: refused: {caught.value}")
    assert axis in str(caught.value)
    assert f"{kit[0]}, line " in str(caught.value)


def test_kit_between_grid_lines_refused(say, kit):
    arc = b1_arc(kit[1])
    with pytest.raises(LibertyError) as caught:
        grid_value(arc.tables["cell_fall"], 0.05, 0.006)
    say(f"cell_fall entry at 0.05 ns, 0.006 pF: refused: {caught.value}")
    assert "no grid point at input transition (ns) 0.05" in str(caught.value)


# the syntax subset, on the tiny case

def test_tiny_case(say):
    library = read_liberty(TINY)
    cell = find_cell(library, "nand2_1")
    say(f"{TINY.name}: library {library.name}, cell {cell.name} with {len(cell.groups)} groups")
    assert library.attributes["time_unit"] == "1ns"
    assert library.attributes["capacitive_load_unit"] == [("1.0", "pf")]
    assert library.attributes["define"] == [("wamul_netlist_hash", "cell", "string")]
    assert cell.attributes["wamul_netlist_hash"] == "0f3a"
    ground, = cell.subgroups("pg_pin")
    assert (ground.name, ground.attributes, ground.groups) == ("VGND", {}, [])
    assert [(pin.name, pin.attributes["direction"]) for pin in cell.subgroups("pin")] == [
        ("A", "input"), ("B", "input"), ("Y", "output")]

    arcs = timings(output_pins(cell)[0])
    assert [arc.related_pins for arc in arcs] == [("A",), ("B",)]
    rise = arcs[0].tables["cell_rise"]
    assert (rise.template, rise.index_1, rise.index_2) == ("delay_3x3", (0.05, 0.1, 0.2), (0.002, 0.006, 0.02))
    assert rise.values[2] == (0.048, 0.063, 0.112)
    assert sorted(arcs[0].tables) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]


# garbled files

def test_missing_file(say, tmp_path):
    path = tmp_path / "nand2_1_missing.lib"
    with pytest.raises(LibertyError) as caught:
        read_liberty(path)
    say(f"missing file: refused: {caught.value}")
    assert str(path) in str(caught.value)
    assert "no such Liberty file" in str(caught.value)


def garble(lines, edit):
    """Apply one edit to the tiny case and return the lines and the line number the error must name."""
    if edit == "unclosed":
        assert lines[-1] == "}"
        return lines[:-1], lines.index('library ("wamul_tiny_tt") {') + 1
    if edit == "stray brace":
        after = lines.index("            capacitance : 0.0024;") + 2
        return lines[:after] + ["        }"] + lines[after:], len(lines) + 1
    if edit == "unreadable line":
        after = lines.index('        variable_2 : "total_output_net_capacitance";') + 1
        return lines[:after] + ["        index_1 0.05 0.1 0.2 ;"] + lines[after:], after + 1
    if edit == "unterminated string":
        number = lines.index('            function : "!(A&B)";')
        return lines[:number] + ['            function : "!(A&B);'] + lines[number + 1:], number + 1
    if edit == "stray character":
        number = lines.index("        area : 3.7536;")
        return lines[:number] + ["        area : 3.7536; \\ 2"] + lines[number + 1:], number + 1
    raise AssertionError(edit)


@pytest.mark.parametrize("edit, message", [
    ("unclosed", "is not closed before the end of the file"),
    ("stray brace", "'}' closes no group"),
    ("unreadable line", "expected ':' or '(' after 'index_1', found '0.05'"),
    ("unterminated string", "unterminated string"),
    ("stray character", "cannot read '\\\\'"),
])
def test_garbled_file(say, tmp_path, edit, message):
    lines, number = garble(TINY.read_text().splitlines(), edit)
    path = tmp_path / "nand2_1_garbled.lib"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(LibertyError) as caught:
        read_liberty(path)
    say(f"{edit}: refused: {caught.value}")
    assert f"{path}, line {number}:" in str(caught.value)
    assert message in str(caught.value)
