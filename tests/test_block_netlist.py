# Array netlists and the routed library block

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

from wamul.block.flow import check_map, differences, read_netlist
from wamul.block.kit_map import map_adder
from wamul.block.netlist import LIBRARY_BLOCK, arrays, counts, kit_array
from wamul.cells import LAYOUTS
from wamul.cells.catalog import CATALOG
from wamul.cells.kit import KIT, PREFIX
from wamul.model.array import APPROXIMATE_WEIGHT, WIDTH, every_pair, pack, products, unpack

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "lib" / "6_final.v"
DOC = ROOT / "doc" / "block.md"
ADDERS = {"ee": "mfa_1", "em1": "ama1_1", "em4": "ama4_1"}


@pytest.fixture(scope="module")
def mappings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_map")
    return {table: map_adder(table, folder / table) for table in ("ama1", "ama4")}


def evaluate(part, pairs):
    """Products of a list of pairs through the gates of one array, one bit vector per net."""
    ones = (1 << len(pairs)) - 1
    nets = {f"a[{bit}]": pack([pair[0] for pair in pairs], bit) for bit in range(WIDTH)}
    nets |= {f"b[{bit}]": pack([pair[1] for pair in pairs], bit) for bit in range(WIDTH)}
    waiting = list(part.instances)
    while waiting:
        left = []
        for instance in waiting:
            cell, pins = CATALOG.get(instance.cell) or KIT[instance.cell], dict(instance.pins)
            if not all(pins[pin] in nets for pin in cell.inputs):
                left.append(instance)
                continue
            values = {pin: nets[pins[pin]] for pin in cell.inputs}
            for output in cell.outputs:
                nets[pins[output]] = eval(cell.function[output].replace("!", "~"), {}, values) & ones
        assert len(left) < len(waiting), f"{part.variant}: a loop or an undriven input among {len(left)} gates"
        waiting = left
    return unpack([nets[bit] for bit in part.bits], len(pairs))


@pytest.mark.parametrize("variant", ["ee", "em1", "em4"])
def test_array_holds_the_cells_of_the_plan(say, variant):
    module, (part,) = arrays(variant)
    roles = Counter(instance.role for instance in part.instances)
    say(f"{module}: {dict(roles)}")
    assert roles["partial product"] == 64
    assert sum(count for role, count in roles.items() if role.endswith("full adder")) == 48
    # six half adders of three gates, the aoi22 one of four and the oai21 one of five
    assert roles["half adder"] == 6 * 3 + 4 + 5

    # approximate adders exactly at the 21 full adders of weight 7 or less
    placed = {}
    for instance in part.instances:
        found = re.fullmatch(r"fa(\d)_(\d)", instance.name)
        if found:
            placed[int(found[1]), int(found[2])] = instance.cell
    approximate = sorted(position for position, cell in placed.items() if cell != "mfa_1")
    say(f"{variant}: {len(approximate)} approximate adders, {sorted(set(placed.values()))}")
    if variant == "ee":
        assert approximate == []
    else:
        assert len(approximate) == 21
        assert all(row + column <= APPROXIMATE_WEIGHT for row, column in approximate)
        assert {placed[position] for position in approximate} == {ADDERS[variant]}
        assert all(row + column > APPROXIMATE_WEIGHT for (row, column), cell in placed.items() if cell == "mfa_1")


@pytest.mark.parametrize("variant", ["ee", "em1", "em4", "lib"])
def test_gates_compute_the_model(say, variant):
    pairs = every_pair()
    module, parts = arrays(variant)
    for part in parts:
        found = evaluate(part, pairs)
        expected = products(part.variant, pairs)
        wrong = [index for index, (ours, theirs) in enumerate(zip(found, expected)) if ours != theirs]
        say(f"{module} {part.variant}: {len(wrong)} of {len(pairs)} products differ from the model")
        assert not wrong, f"first difference at {pairs[wrong[0]]}: {found[wrong[0]]} against {expected[wrong[0]]}"


def test_doc_counts_match_the_generator(say):
    rows = {}
    for line in DOC.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] in ("EE", "EM1", "EM4", "library block"):
            rows[cells[0]] = cells[1:]
    header = next(line for line in DOC.read_text().splitlines() if line.startswith("| variant |"))
    names = [cell.strip() for cell in header.strip().strip("|").split("|")][1:]
    say(f"{DOC.name} counts: {rows}")
    assert sorted(rows) == ["EE", "EM1", "EM4", "library block"]
    for label, variant in (("EE", "ee"), ("EM1", "em1"), ("EM4", "em4"), ("library block", "lib")):
        _, parts = arrays(variant)
        tally = counts(instance for part in parts for instance in part.instances)
        written = dict(zip(names, rows[label]))
        expected = {name: str(tally.get(name, 0)) for name in names if name != "total"}
        expected["total"] = str(sum(tally.values()))
        assert written == expected, f"{label}: the guide gives {written}, the generator {expected}"


def test_routed_block_keeps_every_instance(say):
    assert ROUTED.is_file(), f"no routed library block at {ROUTED}; make block makes it"
    _, parts = arrays("lib")
    generated = {instance.name: instance.cell for part in parts for instance in part.instances}
    routed = check_map(generated, ROUTED)
    say(f"{ROUTED.relative_to(ROOT)}: {len(routed.instances)} instances, {len(generated)} generated")


def test_map_comparison_sees_a_swapped_and_a_lost_cell(say, tmp_path):
    _, parts = arrays("lib")
    generated = {instance.name: instance.cell for part in parts for instance in part.instances}
    lines = [f"  {cell} {name} (.A(x));" for name, cell in generated.items()]

    # swap one ama4_1 for mfa_1 and drop one nand2_1
    lines = [line.replace("ama4_1 em4_fa1_1 ", "mfa_1 em4_fa1_1 ") for line in lines
             if not line.startswith("  nand2_1 em1_inv_b3 ")]
    path = tmp_path / "routed.v"
    path.write_text("module wamul_lib_block (a, b, p_em1, p_em4);\n" + "\n".join(lines) + "\nendmodule\n")
    found = differences(generated, read_netlist(path))
    say(f"damaged map: {found}")
    assert (found.missing, found.extra, found.changed) == (["em1_inv_b3"], [], ["em4_fa1_1"])


def test_unknown_variant_writes_nothing(say, polled, tmp_path):
    done = polled([sys.executable, "-m", "wamul.cli", "block", "em9", "--out", str(tmp_path / "out")], cwd=ROOT)
    say(f"wamul block em9: exit {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode != 0
    assert "choose from 'ee', 'em1', 'em4', 'lib'" in done.stderr
    assert not (tmp_path / "out").exists()


def test_library_block_uses_every_drawn_cell(say):
    _, parts = arrays("lib")
    tally = counts(instance for part in parts for instance in part.instances)
    say(f"library block cells: {dict(sorted(tally.items()))}; drawn cells: {', '.join(LAYOUTS)}")
    assert sorted(tally) == sorted(LAYOUTS)


def test_row_one_half_adders(say):
    _, (part,) = arrays("em4")
    pins = {instance.name: (instance.cell, dict(instance.pins)) for instance in part.instances}
    say(f"ha1_0_sum: {pins['ha1_0_sum']}, ha1_7_sum: {pins['ha1_7_sum']}")

    # the two partial products of row 1, column 0 in both polarities into one aoi22
    assert pins["ha1_0_sum"] == ("aoi22_1", {"A1": "pp1_0_y", "A2": "pp0_1_y", "B1": "ppn1_0_y", "B2": "ppn0_1_y",
                                            "Y": "p[1]"})
    assert pins["ppn1_0"] == ("nand2_1", {"A": "a[0]", "B": "b[1]", "Y": "ppn1_0_y"})
    assert pins["ha1_0_carry"] == ("nor2_1", {"A": "ppn1_0_y", "B": "ppn0_1_y", "Y": "ha1_0_c"})

    # the XNOR of oai21 on the inverted partial product of row 1, column 7 and the carry beside it
    assert pins["ha1_7_sum"] == ("oai21_1", {"A1": "ppn1_7_y", "A2": "fa1_6_c", "B1": "ha1_7_m", "Y": "ha1_7_s"})
    assert pins["ha1_7_carry"] == ("nand2_1", {"A": "ha1_7_n", "B": "ha1_7_n", "Y": "ha1_7_c"})


def test_library_block_module(say):
    module, parts = arrays("lib")
    say(f"{module}: arrays {[part.variant for part in parts]} on ports {[part.product for part in parts]}")
    assert module == LIBRARY_BLOCK
    assert [part.variant for part in parts] == ["em1", "em4"]
    names = [instance.name for part in parts for instance in part.instances]
    assert len(names) == len(set(names))


# Kit arrays

KIT_COUNTS = {
    "ee": {"and2_1": 64, "ha_1": 8, "fa_1": 48},
    "em1": {"and2_1": 64 + 2 * 21, "ha_1": 8, "fa_1": 27, "or2_1": 21, "xnor2_1": 21},
    "em4": {"and2_1": 64 + 21, "ha_1": 8, "fa_1": 27, "or2b_1": 21},
}


@pytest.mark.parametrize("variant", ["ee", "em1", "em4"])
def test_kit_array_computes_the_model(say, mappings, variant):
    pairs = every_pair()
    module, (part,) = kit_array(variant, mappings)
    found = evaluate(part, pairs)
    expected = products(variant, pairs)
    wrong = [index for index, (ours, theirs) in enumerate(zip(found, expected)) if ours != theirs]
    say(f"{module}: {len(wrong)} of {len(pairs)} products differ from the model")
    assert module == f"kit_array_{variant}"
    assert not wrong, f"first difference at {pairs[wrong[0]]}: {found[wrong[0]]} against {expected[wrong[0]]}"


@pytest.mark.parametrize("variant", ["ee", "em1", "em4"])
def test_kit_array_cell_counts(say, mappings, variant):
    _, (part,) = kit_array(variant, mappings)
    tally = {cell.removeprefix(PREFIX): count for cell, count in counts(part.instances).items()}
    say(f"kit_array_{variant}: {tally}")
    assert tally == KIT_COUNTS[variant]
    assert all(instance.cell.startswith(PREFIX) for instance in part.instances)

    # one gate per approximate position, named after its adder, and no gate for AMA4's COUT
    names = {instance.name for instance in part.instances}
    if variant == "ee":
        assert not any(re.fullmatch(r"fa\d_\d_g\d", name) for name in names)
    else:
        assert {"fa1_1_g0", "fa1_1_g1"} <= names and "fa7_1" in names and "fa1_1" not in names
        assert ("fa1_1_g2" in names) == (variant == "em1")


def test_kit_array_reads_the_ports_straight(say, mappings):
    _, (part,) = kit_array("em4", mappings)
    pins = {instance.name: dict(instance.pins) for instance in part.instances}
    say(f"pp3_5: {pins['pp3_5']}, fa1_1_g0: {pins['fa1_1_g0']}")
    assert pins["pp3_5"] == {"A": "a[5]", "B": "b[3]", "X": "pp3_5_x"}

    # AMA4's carry is its A input, so the next adder of the row takes pp1_1_x on CIN
    assert pins["fa1_2_g1"]["A"] == "pp1_1_x"


def test_doc_kit_counts_match_the_generator(say, mappings):
    lines = DOC.read_text().splitlines()
    header = next((line for line in lines if line.startswith("| kit array |")), None)
    assert header, f"{DOC.name} has no kit count table"
    names = [cell.strip() for cell in header.strip().strip("|").split("|")][1:]
    rows = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] in ("kit EE", "kit EM1", "kit EM4"):
            rows[cells[0]] = dict(zip(names, cells[1:]))
    say(f"{DOC.name} kit counts: {rows}")
    assert sorted(rows) == ["kit EE", "kit EM1", "kit EM4"]
    for variant in ("ee", "em1", "em4"):
        _, (part,) = kit_array(variant, mappings)
        tally = {cell.removeprefix(PREFIX): count for cell, count in counts(part.instances).items()}
        expected = {name: str(tally.get(name, 0)) for name in names if name != "total"}
        expected["total"] = str(sum(tally.values()))
        written = rows[f"kit {variant.upper()}"]
        assert written == expected, f"kit {variant}: the guide gives {written}, the generator {expected}"
