# Adder sections of the skew bench

import re
import sys
from pathlib import Path

import pytest

from wamul.char import sizing

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "skew_sections.py"
BENCH = ROOT / "benches" / "skew.sp"
GENERATED = ("nand2_1", "aoi21_1", "mfa_1", "ama1_1", "ama4_1", "nand2_2", "nor2_1", "oai21_1", "aoi22_1")
ARC = re.compile(r"^\* (\w+), arc (\w+) to (\w+)(?: (positive|negative) sense)?, (.+), "
                 r"each edge at its slower history$", re.M)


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

    # a negative-unate gate falls on the rising input and rises on the falling one, in both histories
    for edge, cause, effect in (("tphl", "rise", "fall"), ("tplh", "fall", "rise")):
        cards = re.findall(rf"^\.meas tran oai21_1_b1_s(\d+)_([rf])_{edge} trig v\(oai21_1_b1_s\1_\2_b1\) "
                           rf"val=\{{vdd/2\}} {cause}=1 targ v\(oai21_1_b1_s\1_\2_y\) val=\{{vdd/2\}} {effect}=1$",
                           section, re.M)
        say(f"oai21_1 B1 {edge}: input {cause}, output {effect}, side states and histories {cards}")
        assert cards == [(state, history) for state in ("01", "10", "11") for history in ("r", "f")]
    assert ".meas tran oai21_1_b1_tplh param='max(max(oai21_1_b1_s01_tplh,oai21_1_b1_s10_tplh),oai21_1_b1_s11_tplh)'" \
        in section


def test_each_edge_from_the_settled_state_and_after_a_hold(say, polled):
    section = printed(polled, "ama1_1")

    # the switching input of each pair rises first in one instance and falls first in the other
    sources = re.findall(r"^vama1_1_a_sum_pos_s11_([rf])_a ama1_1_a_sum_pos_s11_\1_a 0 (.+)$", section, re.M)
    say(f"ama1_1 A to SUM positive, B = CIN = 1: {sources}")
    assert sources == [("r", "pulse(0 {vdd} 0.2n {ramp} {ramp} 1.3n 10n)"),
                       ("f", "pulse({vdd} 0 0.2n {ramp} {ramp} 1.3n 10n)")]
    assert sizing.HISTORIES == ("r", "f")

    # each edge of the side state is the slower of the two, and the arc takes the slowest state
    for edge in ("tplh", "tphl"):
        stem = "ama1_1_a_sum_pos_s11"
        assert f".meas tran {stem}_{edge} param='max({stem}_r_{edge},{stem}_f_{edge})'" in section
    assert (".meas tran ama1_1_b_cout_tphl param='max(max(ama1_1_b_cout_s00_tphl,ama1_1_b_cout_s01_tphl),"
            "ama1_1_b_cout_s10_tphl)'" in section)
