# Device generators through Magic's extraction

import re
from collections import Counter

import pytest

from wamul.cells.devices import CONTACT, PAD_Y, Gate, diffusion, folded_stack, gate_lines, template
from wamul.geometry.gds import write_gds
from wamul.geometry.shapes import RuleError

from magic_batch import run_script


def folded_cell():
    """A two-input n stack folded twice, its four gates tied to one poly bar."""
    cell = template("nand2_1", 5)
    gates, nets = folded_stack(cell, "n", 0.415, ["A", "B"], 0.42, 2, 0.62, "Y", "VGND")
    xs = [gate.x for gate in gates]
    gate_lines(cell, xs, ["n"] * len(xs))
    cell.rect("poly", xs[0], PAD_Y - 0.165, xs[-1] + 0.15, PAD_Y + 0.165)

    # cover the outer and rail contacts so that the cell is drawn clean
    for net in ("Y", "VGND"):
        for region in nets[net]:
            x, y = region.contacts[0]
            cell.rect("li1", x, y - 0.08, x + CONTACT, y + CONTACT + 0.08)
    return cell, gates, nets


def extract(gds, folder):
    script = f"gds read {gds}\nload nand2_1\nextract all\next2spice lvs\next2spice -o folded.spice\nquit -noprompt\n"
    run_script(script, folder, "folded stack")
    netlist = folder / "folded.spice"
    assert netlist.is_file(), "Magic wrote no netlist"
    return netlist.read_text()


def test_folded_stack_order(say):
    _, gates, nets = folded_cell()
    order = [gate.net for gate in gates]
    say(f"folded stack gate order {order}, regions {dict((net, len(group)) for net, group in nets.items())}")
    assert order == ["A", "B", "B", "A"]
    assert len(nets["Y"]) == 2 and len(nets["VGND"]) == 1 and len(nets["Y_A"]) == 2


def test_folded_stack_merges_internal_nodes(say, tmp_path):
    cell, _, _ = folded_cell()
    write_gds([cell], tmp_path / "folded.gds")
    netlist = extract(tmp_path / "folded.gds", tmp_path)

    # count how many devices touch each source or drain node
    devices = [line.split() for line in netlist.splitlines() if re.match(r"^X\S*\s", line) and "nfet_01v8" in line]
    say(f"Magic extracted {len(devices)} n devices")
    assert len(devices) == 4
    touches = Counter(node for fields in devices for node in {fields[1], fields[3]})
    say(f"source and drain nodes by device count: {dict(touches)}")

    # the strapped internal node joins all four fingers, the shared rail region two
    assert sorted(touches.values()) == [1, 1, 2, 4]


def test_folded_stack_refuses_no_fingers(say):
    cell = template("nand2_1", 5)
    with pytest.raises(ValueError, match="at least one finger"):
        folded_stack(cell, "n", 0.415, ["A", "B"], 0.42, 0, 0.62, "Y", "VGND")
    say("a stack of no fingers is refused")


def test_folded_stack_refuses_narrow_finger(say):
    cell = template("nand2_1", 5)
    with pytest.raises(RuleError, match="model.w"):
        folded_stack(cell, "n", 0.415, ["A", "B"], 0.41, 2, 0.62, "Y", "VGND")
    say("a folded stack of 0.41 um fingers is refused with model.w")


def two_gates(gap, contacted):
    cell = template("nand2_1", 5)
    gates = [Gate("A", 0.415, 0.42, 0.42), Gate("B", round(0.565 + gap, 3), 0.42, 0.42)]
    return diffusion(cell, "n", gates, [True, contacted, True])


def test_contacted_region_width(say):
    with pytest.raises(RuleError, match="^licon.11a"):
        two_gates(0.265, True)
    say("licon.11a: a contacted region of 0.265 um between gates is refused")
    two_gates(0.27, True)
    say("licon.11a: a contacted region of 0.27 um between gates is accepted")


def test_source_drain_length(say):
    with pytest.raises(RuleError, match="^poly.7"):
        two_gates(0.245, False)
    say("poly.7: 0.245 um of diffusion between gates is refused")
    two_gates(0.25, False)
    say("poly.7: 0.25 um of diffusion between gates is accepted")
