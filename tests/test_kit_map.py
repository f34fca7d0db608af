# Approximate adders on kit gates

from dataclasses import replace
from pathlib import Path

import pytest

from wamul.block import kit_map
from wamul.block.kit_map import Gate, KitMapError, Mapping, check_rows, map_adder, read_gates
from wamul.cells.kit import PREFIX
from wamul.model.tables import read_tables

CASES = Path(__file__).resolve().parent / "cases" / "kit_map"
TABLES = read_tables()


def short(mapping):
    return {cell.removeprefix(PREFIX): count for cell, count in mapping.counts().items()}


def test_ama1_maps_to_four_gates(say, tmp_path):
    mapping = map_adder("ama1", tmp_path)
    say(f"ama1: {short(mapping)}, connections {mapping.connections}")
    assert short(mapping) == {"and2_1": 2, "or2_1": 1, "xnor2_1": 1}
    assert mapping.connections == ()

    # COUT = B | (A & CIN) and SUM = CIN & !(A ^ B)
    nets = {dict(gate.pins).get("X", dict(gate.pins).get("Y")): gate for gate in mapping.gates}
    assert nets["COUT"].cell == PREFIX + "or2_1"
    assert nets["SUM"].cell == PREFIX + "and2_1"


def test_ama4_maps_to_two_gates_and_a_connection(say, tmp_path):
    mapping = map_adder("ama4", tmp_path)
    say(f"ama4: {short(mapping)}, connections {mapping.connections}")
    assert short(mapping) == {"or2b_1": 1, "and2_1": 1}
    assert mapping.connections == (("COUT", "A"),)

    # SUM = CIN & (B | !A), so or2b_1 takes A on its inverted input
    or2b = next(gate for gate in mapping.gates if gate.cell == PREFIX + "or2b_1")
    assert dict(or2b.pins)["B_N"] == "A" and dict(or2b.pins)["A"] == "B"


def test_row_check_catches_a_wrong_gate(say):
    # a made-up AMA1 mapping with xor2_1 where Yosys gives xnor2_1
    gates = (Gate(PREFIX + "and2_1", (("A", "A"), ("B", "CIN"), ("X", "n0"))),
             Gate(PREFIX + "or2_1", (("A", "B"), ("B", "n0"), ("X", "COUT"))),
             Gate(PREFIX + "xor2_1", (("A", "A"), ("B", "B"), ("X", "n1"))),
             Gate(PREFIX + "and2_1", (("A", "CIN"), ("B", "n1"), ("X", "SUM"))))
    wrong = Mapping("ama1", gates, ())
    with pytest.raises(KitMapError, match="SUM = 0 in row 001") as error:
        check_rows(wrong, TABLES["ama1"])
    say(f"xor2_1 for xnor2_1: {error.value}")

    # the same list with the right gate passes
    right = replace(wrong, gates=gates[:2] + (Gate(PREFIX + "xnor2_1", (("A", "A"), ("B", "B"), ("Y", "n1"))),) + gates[3:])
    check_rows(right, TABLES["ama1"])


def test_row_check_catches_swapped_pins(say):
    # AMA4 with the or2b_1 inputs exchanged gives SUM = CIN & (A | !B)
    gates = (Gate(PREFIX + "or2b_1", (("A", "A"), ("B_N", "B"), ("X", "n0"))),
             Gate(PREFIX + "and2_1", (("A", "CIN"), ("B", "n0"), ("X", "SUM"))))
    with pytest.raises(KitMapError, match="row 011") as error:
        check_rows(Mapping("ama4", gates, (("COUT", "A"),)), TABLES["ama4"])
    say(f"swapped or2b_1 inputs: {error.value}")


def test_row_check_catches_a_wrong_connection(say):
    gates = (Gate(PREFIX + "or2b_1", (("A", "B"), ("B_N", "A"), ("X", "n0"))),
             Gate(PREFIX + "and2_1", (("A", "CIN"), ("B", "n0"), ("X", "SUM"))))
    with pytest.raises(KitMapError, match="COUT") as error:
        check_rows(Mapping("ama4", gates, (("COUT", "B"),)), TABLES["ama4"])
    say(f"COUT = B: {error.value}")


def test_gate_outside_the_set_is_refused(say):
    with pytest.raises(KitMapError, match=r"\$_MUX_") as error:
        read_gates(CASES / "ama1_mux.json", "ama1")
    say(f"mux: {error.value}")


def test_undriven_output_is_refused(say):
    with pytest.raises(KitMapError, match="no gate drives SUM") as error:
        read_gates(CASES / "ama4_no_sum.json", "ama4")
    say(f"no SUM: {error.value}")


@pytest.mark.parametrize("name", ["ama4_truncated.json", "absent.json"])
def test_garbled_or_missing_netlist_is_refused(say, name):
    with pytest.raises(KitMapError) as error:
        read_gates(CASES / name, "ama4")
    say(f"{name}: {error.value}")


def test_missing_yosys_is_refused(say, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(KitMapError, match="yosys is not on the PATH") as error:
        map_adder("ama4", tmp_path / "run")
    say(f"no yosys: {error.value}")


def test_failing_yosys_is_refused(say, tmp_path, monkeypatch):
    # hand yosys a source with a syntax error
    monkeypatch.setattr(kit_map, "truth_table_verilog", lambda table: f"module {table.name} (input A;\n")
    with pytest.raises(KitMapError, match="yosys exited with") as error:
        map_adder("ama4", tmp_path)
    say(f"broken source: {error.value}")


def test_unknown_table_is_refused(say, tmp_path):
    with pytest.raises(KitMapError, match="no truth table 'ama9'") as error:
        map_adder("ama9", tmp_path)
    say(f"ama9: {error.value}")
