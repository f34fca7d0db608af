# Datasheet generator

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wamul.char import datasheet
from wamul.char.characterise import CORNERS, SKEW_POINT, extract
from wamul.views.liberty_reader import find_cell, grid_value, output_pins, read_liberty, table_value, timings
from wamul.views.liberty_reader import table as liberty_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT_LIBERTY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CONFIG = "signoff/wamul.toml"
NAND2 = "sky130_fd_sc_hd__nand2_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"
FA = "sky130_fd_sc_hd__fa_1"

# The kit's tables differ by 5 % to 30 % from a re-simulation of its extracted layout, while a
# wrong edge or a doubled delay is off by a factor of 2 or more on the B1 arc.
BOUND = 1.4


@pytest.fixture(scope="module")
def kit_netlists():
    return {kit: extract(kit, CONFIG, ROOT) for kit in (NAND2, A21OI, FA)}


@pytest.fixture
def build(tmp_path):
    """A build folder with the Liberty fixtures of nand2_1 and no extracted netlist."""
    for corner in ("tt", "ss"):
        folder = tmp_path / "liberty" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "liberty" / corner / "nand2_1.lib", folder)
    return tmp_path


def within(value, reference):
    return 1 / BOUND <= value / reference <= BOUND


# kit figures against the kit's own Liberty

def test_kit_b1_against_kit_liberty(say, kit_netlists, tmp_path):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    library = read_liberty(Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY)

    # convert the bench's slew to the kit's index
    attributes = library.attributes
    thresholds = {}
    for name in ("slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        rise, fall = (float(attributes[f"{name}_{edge}"]) for edge in ("rise", "fall"))
        assert rise == fall, f"{name} differs between rise ({rise}) and fall ({fall})"
        thresholds[name] = rise
    derate = float(attributes["slew_derate_from_library"])

    # The bench's ramp is linear, so its time between the kit's thresholds scales with their span,
    # and the kit's index is that time divided by slew_derate_from_library. The kit uses 20 % and
    # 80 % with a derate of 1, so 50 ps stays 0.05 ns.
    span = (thresholds["slew_upper_threshold_pct"] - thresholds["slew_lower_threshold_pct"]) / 60
    slew_index = SKEW_POINT[0] * span / derate
    say(f"kit thresholds {thresholds}, derate {derate:g}, bench slew {SKEW_POINT[0]:g} ns is index {slew_index:g} ns")

    # look up the B1 arc
    pin, = output_pins(find_cell(library, A21OI))
    arc, = [timing for timing in timings(pin) if timing.related_pins == ("B1",)]
    table = {edge: table_value(arc.tables[f"cell_{edge}"], slew_index, SKEW_POINT[1]) * 1e-9 for edge in ("rise", "fall")}
    say(f"kit Liberty B1 to Y: rise {table['rise'] * 1e12:.1f} ps, fall {table['fall'] * 1e12:.1f} ps")
    assert table["rise"] / table["fall"] > 2, "the kit's B1 rise and fall are too close to show a swap"

    # simulate the kit cell
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = datasheet.kit_figures(A21OI, CORNERS["tt"], kit_netlists[A21OI], tmp_path / "runs", pool, say)
    ours, = [found for found in figures.arcs if found.pin == "B1"]
    say(f"bench B1 to Y: rise {ours.rise * 1e12:.1f} ps, fall {ours.fall * 1e12:.1f} ps")

    assert within(ours.rise, table["rise"]), f"rise {ours.rise:.3e} s against the table's {table['rise']:.3e} s"
    assert within(ours.fall, table["fall"]), f"fall {ours.fall:.3e} s against the table's {table['fall']:.3e} s"
    assert not within(ours.rise, table["fall"]), "a swapped rise would pass the bound"
    assert not within(ours.fall, table["rise"]), "a swapped fall would pass the bound"

    # compare the capacitance and the rise plus fall energy of B1 the same way
    b1, = [group for group in find_cell(library, A21OI).subgroups("pin") if group.name == "B1"]
    capacitance = float(b1.attributes["capacitance"]) * 1e-12
    power, = [group for group in pin.subgroups("internal_power") if group.attributes.get("related_pin") == "B1"]
    energy = sum(table_value(liberty_table(group), slew_index, SKEW_POINT[1])
                 for group in power.groups if group.type in ("rise_power", "fall_power")) * 1e-12
    say(f"B1 capacitance: bench {figures.capacitance['B1'] * 1e15:.2f} fF, kit Liberty {capacitance * 1e15:.2f} fF")
    say(f"B1 rise plus fall energy: bench {ours.energy * 1e15:.2f} fJ, kit Liberty {energy * 1e15:.2f} fJ")
    assert within(figures.capacitance["B1"], capacitance)
    assert within(ours.energy, energy)
    assert not within(2 * figures.capacitance["B1"], capacitance), "a doubled capacitance would pass the bound"
    assert not within(2 * ours.energy, energy), "a doubled energy would pass the bound"

    # compare the mean leakage over every input state the same way
    states = [float(group.attributes["value"]) for group in find_cell(library, A21OI).subgroups("leakage_power")]
    leakage = sum(states) / len(states) * 1e-9
    say(f"mean leakage: bench {figures.leakage * 1e12:.3f} pW, kit Liberty {leakage * 1e12:.3f} pW over {len(states)} states")
    assert len(states) == 8
    assert within(figures.leakage, leakage)
    assert not within(2 * figures.leakage, leakage), "a doubled leakage would pass the bound"


def test_kit_fa1_sum_senses_against_kit_liberty(say, kit_netlists, tmp_path):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    library = read_liberty(Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY)
    group = find_cell(library, FA)
    pin, = [found for found in output_pins(group) if found.name == "SUM"]

    # look up both senses of A to SUM and the energy group of A
    table = {}
    for timing in timings(pin):
        if timing.related_pins == ("A",):
            table[timing.timing_sense] = {edge: table_value(timing.tables[f"cell_{edge}"], *SKEW_POINT) * 1e-9
                                          for edge in ("rise", "fall")}
    power, = [found for found in pin.subgroups("internal_power") if found.attributes.get("related_pin") == "A"]
    energy = sum(table_value(liberty_table(found), *SKEW_POINT)
                 for found in power.groups if found.type in ("rise_power", "fall_power")) * 1e-12
    say(f"kit Liberty A to SUM: {table}, energy {energy * 1e15:.2f} fJ")
    assert set(table) == {"positive_unate", "negative_unate"}

    # simulate the kit cell and compare each sense and edge, with a swap of either caught
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = datasheet.kit_figures(FA, CORNERS["tt"], kit_netlists[FA], tmp_path / "runs", pool, say)
    found = {arc.sense: arc for arc in figures.arcs if (arc.pin, arc.output) == ("A", "SUM")}
    assert set(found) == set(table)
    for sense, arc in found.items():
        other = "negative_unate" if sense == "positive_unate" else "positive_unate"
        say(f"bench A to SUM {sense}: rise {arc.rise * 1e12:.1f} ps, fall {arc.fall * 1e12:.1f} ps, "
            f"energy {arc.energy * 1e15:.2f} fJ")
        assert within(arc.rise, table[sense]["rise"]) and within(arc.fall, table[sense]["fall"])
        assert not within(arc.rise, table[sense]["fall"]), "a swapped edge would pass the bound"
        assert not within(arc.rise, table[other]["rise"]), "a swapped sense would pass the bound"

    # The kit shares one event's energy between COUT and SUM, while the bench gives each output
    # the whole supply energy of the event, as signoff's arcs check does, so only the delays
    # are held to the kit's tables here. Both senses carry the one energy group of A.
    say(f"A to SUM energy: bench {found['positive_unate'].energy * 1e15:.2f} fJ for both senses, kit Liberty "
        f"{energy * 1e15:.2f} fJ (another convention, not compared)")
    assert found["positive_unate"].energy == found["negative_unate"].energy


# refusals

def test_refuses_missing_liberty(say, tmp_path, capsys):
    code = datasheet.main(["nand2_1", "--build", str(tmp_path)])
    error = capsys.readouterr().err
    say(f"missing Liberty: exit {code}, {error.strip()}")
    assert code == 1
    assert f"nand2_1 tt: no Liberty at {tmp_path}/liberty/tt/nand2_1.lib" in error
    assert "run wamul char nand2_1" in error


def test_refuses_missing_kit_netlist(say, build, capsys):
    code = datasheet.main(["nand2_1", "--build", str(build)])
    error = capsys.readouterr().err
    say(f"missing kit netlist: exit {code}, {error.strip()}")
    assert code == 1
    assert f"no extracted netlist at {build}/extracted/{NAND2}.spice" in error
    assert f"signoff extract {CONFIG} {NAND2}" in error


def test_refuses_unknown_corner(say, build, capsys):
    code = datasheet.main(["nand2_1", "--build", str(build), "--corners", "tt,nocorner"])
    error = capsys.readouterr().err
    say(f"unknown corner: exit {code}, {error.strip()}")
    assert code == 1
    assert "unknown corner nocorner" in error


# a whole run

def test_nand2_tables_and_progress(say, build, kit_netlists, capsys):
    (build / "extracted").mkdir()
    shutil.copy(kit_netlists[NAND2], build / "extracted")
    code = datasheet.main(["nand2_1", "--build", str(build), "--workers", "2"])
    output = capsys.readouterr()
    for line in output.err.splitlines():
        say(line)
    assert code == 0, output.err

    # progress and the generator's name
    assert f"wamul datasheet: {NAND2} tt arc A->Y negative_unate side s1 in" in output.err
    assert f"wamul datasheet: {NAND2} ss arc B->Y negative_unate side s1 in" in output.err
    assert f"Generated by wamul datasheet (`python -m wamul.char.datasheet nand2_1 --build {build} --workers 2`)" \
        in output.out

    # our rows are the fixture's entries at the skew point
    library = read_liberty(CASES / "liberty" / "tt" / "nand2_1.lib")
    pin, = output_pins(find_cell(library, "nand2_1"))
    arc, = [timing for timing in timings(pin) if timing.related_pins == ("A",)]
    rise, fall = (grid_value(arc.tables[f"cell_{edge}"], *SKEW_POINT) * 1e3 for edge in ("rise", "fall"))
    rows = [line for line in output.out.splitlines() if line.startswith("| A to Y | tt |")]
    say("\n".join(rows))
    assert rows[0].startswith(f"| A to Y | tt | nand2_1 | {rise:.1f} | {fall:.1f} |")
    assert rows[1].startswith(f"| A to Y | tt | {NAND2} |")
    assert f"| {NAND2} | 3 | 1.38 | 3.75 |" in output.out


def test_refuses_missing_previous_liberty(say, build, tmp_path, capsys):
    code = datasheet.main(["nand2_1", "--build", str(build), "--previous", str(tmp_path / "old")])
    error = capsys.readouterr().err
    say(f"missing previous Liberty: exit {code}, {error.strip()}")
    assert code == 1
    assert f"nand2_1 tt: no Liberty of the previous sizes at {tmp_path}/old/liberty/tt/nand2_1.lib" in error


def test_previous_sizes_stand_beside_the_cell(say, build, kit_netlists, tmp_path, capsys):
    (build / "extracted").mkdir()
    shutil.copy(kit_netlists[NAND2], build / "extracted")

    # copy the fixture as the previous sizes, one site wider
    previous = tmp_path / "previous"
    for corner in ("tt", "ss"):
        folder = previous / "liberty" / corner
        folder.mkdir(parents=True)
        text = (CASES / "liberty" / corner / "nand2_1.lib").read_text()
        assert "area : 3.7536;" in text
        (folder / "nand2_1.lib").write_text(text.replace("area : 3.7536;", "area : 5.0048;"))
    library = read_liberty(CASES / "liberty" / "tt" / "nand2_1.lib")
    pin, = output_pins(find_cell(library, "nand2_1"))
    arc, = [timing for timing in timings(pin) if timing.related_pins == ("A",)]
    rise = grid_value(arc.tables["cell_rise"], *SKEW_POINT) * 1e3

    code = datasheet.main(["nand2_1", "--build", str(build), "--previous", str(previous), "--corners", "tt",
                           "--workers", "2"])
    output = capsys.readouterr()
    assert code == 0, output.err
    rows = [line for line in output.out.splitlines() if line.startswith("| A to Y | tt |")]
    say("\n".join(rows))
    assert [row.split(" | ")[2] for row in rows] == ["nand2_1", "nand2_1 previous", NAND2]
    assert rows[1].startswith(f"| A to Y | tt | nand2_1 previous | {rise:.1f} |")
    assert f"{previous}/liberty/tt/nand2_1.lib" in output.out
    assert "| nand2_1 | 3 | 1.38 | 3.75 |" in output.out
    assert "| nand2_1 previous | 4 | 1.84 | 5.00 |" in output.out
