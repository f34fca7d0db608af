# Datasheet generator

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wamul.char import datasheet, liberty
from wamul.char.characterise import (CORNERS, EDGES, SKEW_POINT, CellResult, Point, arcs, combine, extract, state_label,
                                     switching)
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

    # The bench books the share of each edge that our Liberty would book, which need not be the
    # kit's own split between COUT and SUM, so only the delays are held to the kit's tables here.
    # Both senses carry the one energy group of A.
    say(f"A to SUM energy: bench {found['positive_unate'].energy * 1e15:.2f} fJ for both senses, kit Liberty "
        f"{energy * 1e15:.2f} fJ (not compared)")
    assert found["positive_unate"].energy == found["negative_unate"].energy


# kit energy booked as the Liberty writer books it

def made_point(delay_ps, energy_fj, charge_fc=10.0) -> Point:
    return Point({"rise": delay_ps * 1e-12, "fall": (delay_ps + 5) * 1e-12}, {"rise": 4e-11, "fall": 3e-11},
                 {"rise": energy_fj * 1e-15, "fall": 1.5 * energy_fj * 1e-15},
                 {"rise": charge_fc * 1e-15, "fall": charge_fc * 1e-15})


def fa_points(delays, energies):
    """A point for every arc and side state of fa_1, from the arc's (pin, output, sense) and the state's label."""
    return {(arc, state): made_point(delays(arc, state), energies(arc, state))
            for arc in arcs(FA) for state in arc.states}


@pytest.mark.parametrize("slower", ["s01", "s10"])
def test_kit_edge_takes_the_share_of_its_slowest_state(say, slower):
    # A to COUT on fa_1 switches SUM as well in both of its side states (B and CIN differ)
    arc, = [arc for arc in arcs(FA) if (arc.pin, arc.output) == ("A", "COUT")]
    assert [state_label(state) for state in arc.states] == ["s01", "s10"]
    assert all(switching(arc, state) == ("COUT", "SUM") for state in arc.states)
    energies = {"s01": 40.0, "s10": 70.0}
    points = fa_points(lambda arc, state: 300.0 if state_label(state) == slower else 200.0,
                       lambda arc, state: energies.get(state_label(state), 10.0))

    found = datasheet.book(FA, CORNERS["tt"], arcs(FA), points)
    cout, = [figure for figure in found if (figure.pin, figure.output) == ("A", "COUT")]
    expected = energies[slower] * 2.5 / 2
    say(f"A to COUT, {slower} slower: booked {cout.energy * 1e15:.2f} fJ, rise {cout.rise * 1e12:.1f} ps")
    assert cout.energy * 1e15 == pytest.approx(expected)
    assert cout.rise * 1e12 == pytest.approx(300.0)
    assert cout.fall * 1e12 == pytest.approx(305.0)


@pytest.mark.parametrize("larger", ["positive_unate", "negative_unate"])
def test_kit_senses_share_their_weighted_mean(say, larger):
    # A to SUM positive switches SUM alone (B equals CIN), negative switches COUT too
    by_sense = {arc.sense: arc for arc in arcs(FA) if (arc.pin, arc.output) == ("A", "SUM")}
    assert all(switching(by_sense["positive_unate"], state) == ("SUM",) for state in by_sense["positive_unate"].states)
    assert all(switching(by_sense["negative_unate"], state) == ("COUT", "SUM")
               for state in by_sense["negative_unate"].states)
    energies = {larger: 80.0, ({"positive_unate", "negative_unate"} - {larger}).pop(): 20.0}
    points = fa_points(lambda arc, state: 200.0 + 10 * arc.states.index(state),
                       lambda arc, state: energies.get(arc.sense, 10.0) if arc.output == "SUM" else 10.0)

    found = datasheet.book(FA, CORNERS["tt"], arcs(FA), points)
    sums = {figure.sense: figure.energy * 1e15 for figure in found if (figure.pin, figure.output) == ("A", "SUM")}
    positive, negative = energies["positive_unate"], energies["negative_unate"] / 2
    expected = 2.5 * (2 * positive + 2 * negative) / 4
    say(f"A to SUM, {larger} larger: booked {sums}, expected {expected:.2f} fJ for both")
    assert sums["positive_unate"] == pytest.approx(expected)
    assert sums["negative_unate"] == pytest.approx(expected)
    assert expected < 2.5 * max(energies.values())


def test_kit_energy_matches_what_the_liberty_writer_books(say, tmp_path):
    # every arc and state of fa_1 gets its own delay and energy, and the slowest state at the
    # skew point differs from the slowest elsewhere in the table
    slews, loads = (0.01, 0.05, 0.6), (0.0005, 0.006, 0.012)
    cell_arcs = arcs(FA)
    keys = [(arc, state) for arc in cell_arcs for state in arc.states]
    skew = {key: made_point(200.0 + (7 * number) % 23, 30.0 + (11 * number) % 17, 5.0 + number % 4)
            for number, key in enumerate(keys)}
    grids = {}
    for number, key in enumerate(keys):
        table = []
        for slew in slews:
            for load in loads:
                if (slew, load) == SKEW_POINT:
                    table.append(skew[key])
                else:
                    table.append(made_point(150.0 + (5 * number) % 13 + 1000 * load, 20.0 + number + 1000 * load))
        grids[key] = table

    # write the Liberty from the whole grids
    results = [combine(arc, {state: grids[arc, state] for state in arc.states}, slews, loads) for arc in cell_arcs]
    assert any(len({label for row in result.chosen["rise"] for label in row}) > 1 for result in results)
    capacitance = {pin: (5e-15, 5e-15) for pin in ("A", "B", "CIN")}
    result = CellResult(FA, CORNERS["tt"], 20.0192, results, capacitance, {"s000": 1.0, "s111": 3.0})
    path = datasheet.liberty_path(tmp_path, "tt", FA)
    liberty.write_cell(result, path, "test_datasheet")
    written, _ = datasheet.our_figures(FA, CORNERS["tt"], tmp_path)

    # book the skew points alone as the datasheet does
    booked = datasheet.book(FA, CORNERS["tt"], cell_arcs, skew)
    by_key = {(figure.pin, figure.output, figure.sense): figure for figure in written.arcs}
    assert len(booked) == len(by_key) == 9
    for ours in booked:
        theirs = by_key[ours.pin, ours.output, ours.sense]
        say(f"{ours.label()}: datasheet {ours.energy * 1e15:.4f} fJ, Liberty {theirs.energy * 1e15:.4f} fJ, "
            f"rise {ours.rise * 1e12:.1f} / {theirs.rise * 1e12:.1f} ps")
        assert ours.energy == pytest.approx(theirs.energy, rel=1e-5)
        assert ours.rise == pytest.approx(theirs.rise, rel=1e-5)
        assert ours.fall == pytest.approx(theirs.fall, rel=1e-5)

    # the whole edge under each output, the rule before, books more than the Liberty
    for figure in written.arcs:
        same = [(arc, state) for arc in cell_arcs for state in arc.states
                if (arc.pin, arc.output) == (figure.pin, figure.output)]
        whole = sum(max(skew[key].energy[edge] for key in same) for edge in EDGES)
        assert whole > figure.energy, f"{figure.label()}: {whole:g} J whole against {figure.energy:g} J booked"


def test_kit_booking_refuses_a_missing_point(say):
    points = fa_points(lambda arc, state: 200.0, lambda arc, state: 10.0)
    arc = next(arc for arc in arcs(FA) if arc.output == "SUM" and arc.sense == "negative_unate")
    del points[arc, arc.states[1]]
    with pytest.raises(datasheet.DatasheetError, match="no point for") as caught:
        datasheet.book(FA, CORNERS["tt"], arcs(FA), points)
    say(f"refused: {caught.value}")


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


def test_double_drive_read_at_twice_the_load(say):
    figures, area = datasheet.our_figures("nand2_2", CORNERS["tt"], ROOT)
    library = read_liberty(ROOT / "liberty" / "tt" / "nand2_2.lib")
    pin, = output_pins(find_cell(library, "nand2_2"))
    arc, = [timing for timing in timings(pin) if timing.related_pins == ("A",)]
    slew, load = SKEW_POINT
    doubled = grid_value(arc.tables["cell_rise"], slew, 2 * load) * 1e-9
    found, = [figure for figure in figures.arcs if figure.pin == "A"]
    say(f"nand2_2 A rise: {found.rise * 1e12:.1f} ps read, {doubled * 1e12:.1f} ps in the table at "
        f"{2 * load * 1e3:g} fF, area {area:.2f} um2")
    assert found.rise == pytest.approx(doubled, rel=1e-9)

    # the table's own point at the undoubled load is not a grid point of a double-drive cell
    with pytest.raises(Exception, match="no grid point"):
        grid_value(arc.tables["cell_rise"], slew, load)
