# Switch-level checks of the adder schematics

import itertools
from pathlib import Path

import pytest

from wamul.cells.catalog import ports
from wamul.cells.cdl import read_cdl
from wamul.model.tables import read_tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = read_tables()
ADDERS = {"mfa_1": "exact", "ama1_1": "ama1", "ama4_1": "ama4"}
RAILS = {"VGND": 0, "VPWR": 1}


class Contention(AssertionError):
    pass


def conducts(transistor, levels):
    gate = levels.get(transistor.gate)
    if gate is None:
        return False
    return gate == 1 if transistor.kind == "n" else gate == 0


def reached(transistors, levels, rail):
    """Nodes that a chain of conducting devices joins to a rail."""
    found, grown = {rail}, True
    while grown:
        grown = False
        for transistor in transistors:
            if not conducts(transistor, levels):
                continue
            for one, other in ((transistor.drain, transistor.source), (transistor.source, transistor.drain)):
                if one in found and other not in found and other not in RAILS:
                    found.add(other)
                    grown = True
    return found


def settle(transistors, inputs):
    """Settle every node from the inputs, refusing a node driven both ways or left floating."""
    levels = dict(inputs) | RAILS
    nodes = {node for transistor in transistors for node in (transistor.drain, transistor.source)} - set(RAILS)
    for _ in range(len(nodes) + 1):
        low, high = reached(transistors, levels, "VGND"), reached(transistors, levels, "VPWR")
        fought = sorted(nodes & low & high)
        if fought:
            raise Contention(f"{', '.join(fought)} driven both ways at {inputs}")
        updated = dict(levels)
        for node in nodes:
            if node in low:
                updated[node] = 0
            elif node in high:
                updated[node] = 1
        if updated == levels:
            break
        levels = updated
    gated = {transistor.gate for transistor in transistors} | {"SUM", "COUT"}
    floating = sorted(node for node in nodes & gated if node not in levels)
    if floating:
        raise Contention(f"{', '.join(floating)} floating at {inputs}")
    return levels


def rows(path, cell):
    transistors = read_cdl(path, cell, ports(cell))
    for levels in itertools.product((0, 1), repeat=3):
        inputs = dict(zip(("A", "B", "CIN"), levels))
        settled = settle(transistors, inputs)
        yield levels, (settled["SUM"], settled["COUT"])


@pytest.mark.parametrize("cell", list(ADDERS))
def test_schematic_gives_its_table_rows(cell, say):
    table = TABLES[ADDERS[cell]].rows
    found = dict(rows(ROOT / "cells" / f"{cell}.cdl", cell))
    shown = " ".join(f"{''.join(map(str, row))}:{sum_}{cout}" for row, (sum_, cout) in found.items())
    say(f"{cell}: SUM and COUT by row {shown}")
    assert found == {row: tuple(outputs) for row, outputs in table.items()}


@pytest.mark.parametrize("case, cell, found", [("ama1_1_mirror_carry.cdl", "ama1_1", "driven both ways"),
                                                ("ama4_1_mirror_sum.cdl", "ama4_1", "floating")])
def test_mirror_stage_fails_in_the_rows_that_break_self_duality(case, cell, found, say):
    failing = []
    transistors = read_cdl(CASES / case, cell, ports(cell))
    for levels in itertools.product((0, 1), repeat=3):
        try:
            settle(transistors, dict(zip(("A", "B", "CIN"), levels)))
        except Contention as contention:
            failing.append("".join(map(str, levels)))
            say(f"{case}: {contention}")
            assert found in str(contention)
    assert failing == ["010", "101"]


def test_floating_output_is_refused(say):
    transistors = [transistor for transistor in read_cdl(ROOT / "cells" / "ama4_1.cdl", "ama4_1", ports("ama4_1"))
                   if transistor.name != "XMP4"]
    with pytest.raises(Contention, match="sumb floating") as caught:
        for levels in itertools.product((0, 1), repeat=3):
            settle(transistors, dict(zip(("A", "B", "CIN"), levels)))
    say(f"ama4_1 without XMP4: {caught.value}")


def test_missing_schematic_fails(tmp_path, say):
    with pytest.raises(Exception, match="cannot read") as caught:
        list(rows(tmp_path / "ama4_1.cdl", "ama4_1"))
    say(f"missing schematic: {caught.value}")
