# Adder sections of the skew bench

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "skew_sections.py"
BENCH = ROOT / "benches" / "skew.sp"
GENERATED = ("mfa_1", "ama1_1", "ama4_1", "nand2_2", "nor2_1", "oai21_1", "aoi22_1")
ARC = re.compile(r"^\* (\w+), arc (\w+) to (\w+)(?: (positive|negative) sense)?, (.+)$", re.M)


def printed(polled, name):
    result = polled([sys.executable, str(SCRIPT), name], cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return result.stdout


def arcs(section):
    """Side states of every arc of a section, as {(input, output): [side words]}."""
    found = {}
    for cell, pin, output, sense, words in ARC.findall(section):
        found.setdefault((pin, output), []).append(words)
    return found


@pytest.mark.parametrize("name", GENERATED)
def test_section_in_bench(say, polled, name):
    section = printed(polled, name).rstrip("\n") + "\n"
    instances = re.findall(r"^x(\S+) ", section, re.M)
    say(f"{name}: section of {len(section.splitlines())} lines, {len(instances)} instances")
    assert instances, f"skew_sections.py printed no instance of {name}"
    bench = BENCH.read_text()
    assert section in bench, f"the {name} section printed by {SCRIPT.name} is not in {BENCH.name} verbatim"

    # hold every instance of the cell in the bench to the section
    placed = re.findall(rf"^x(\S+) .* {name}$", bench, re.M)
    say(f"{name}: {len(placed)} instances in {BENCH.name}")
    assert placed == instances


def test_ama4_arcs(say, polled):
    found = arcs(printed(polled, "ama4_1"))
    for (pin, output), states in found.items():
        say(f"ama4_1 {pin} to {output}: {len(states)} side states, {states}")
    assert ("B", "COUT") not in found
    assert ("CIN", "COUT") not in found
    assert sorted(found[("A", "COUT")]) == ["B = 0 and CIN = 0", "B = 0 and CIN = 1", "B = 1 and CIN = 0",
                                            "B = 1 and CIN = 1"]
    section = printed(polled, "ama4_1")
    assert not re.search(r"ama4_1_(b|cin)_cout", section)


def test_unknown_cell_refused(say, polled):
    result = polled([sys.executable, str(SCRIPT), "nocell"], cwd=ROOT)
    say(f"skew_sections.py nocell: exit {result.returncode}, {result.stderr.strip() or 'no message'}")
    assert result.returncode != 0
    assert result.stderr.strip().startswith("skew_sections: unknown cell nocell; the sizing study knows ")
    assert not result.stdout


def test_gate_edges_follow_the_sense(say, polled):
    section = printed(polled, "oai21_1")

    # a negative-unate gate falls on the rising input and rises on the falling one
    for edge, cause, effect in (("tphl", "rise", "fall"), ("tplh", "fall", "rise")):
        cards = re.findall(rf"^\.meas tran oai21_1_b1_s(\d+)_{edge} trig v\(oai21_1_b1_s\1_b1\) val=\{{vdd/2\}} "
                           rf"{cause}=1 targ v\(oai21_1_b1_s\1_y\) val=\{{vdd/2\}} {effect}=1$", section, re.M)
        say(f"oai21_1 B1 {edge}: input {cause}, output {effect}, side states {cards}")
        assert cards == ["01", "10", "11"]
    assert ".meas tran oai21_1_b1_tplh param='max(max(oai21_1_b1_s01_tplh,oai21_1_b1_s10_tplh),oai21_1_b1_s11_tplh)'" \
        in section
