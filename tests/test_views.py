# Schematic reader and LEF abstract

import re
import shutil
from pathlib import Path

import pytest

from wamul.cells import build, entry, ports
from wamul.cells.cdl import CdlError, read_cdl
from wamul.views.lef import macro

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def project_with(schematic, tmp_path):
    """A copy of the project's schematics with nand2_1's replaced by a test case."""
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    shutil.copy(CASES / schematic, cells / "nand2_1.cdl")
    return tmp_path


@pytest.mark.parametrize("schematic, message", [
    ("nand2_1_narrow.cdl", "model.w"),
    ("nand2_1_port_order.cdl", "ports are B A"),
    ("nand2_1_unknown_device.cdl", "unknown device sky130_fd_pr__pfet_01v8_lvt"),
    ("nand2_1_wide_p.cdl", "the layout draws 1 x 0.960 um"),
    ("nand2_1_three_devices.cdl", "3 transistors, not 4"),
])
def test_bad_schematic_refused(say, schematic, message, tmp_path):
    with pytest.raises((CdlError, ValueError)) as caught:
        build("nand2_1", project_with(schematic, tmp_path))
    say(f"{schematic}: refused: {caught.value}")
    assert message in str(caught.value)


def pins(lines):
    """Read ANTENNAGATEAREA per pin from LEF lines."""
    areas, pin = {}, None
    for line in lines:
        found = re.match(r"\s*PIN (\S+)", line)
        if found:
            pin = found.group(1)
        found = re.match(r"\s*ANTENNAGATEAREA ([\d.]+) ;", line)
        if found:
            areas[pin] = float(found.group(1))
    return areas


# Expected gate areas, written out as L = 0.15 um times the n and p widths that each input drives
GATE_AREA = {
    "nand2_1": {"A": 0.15 * (0.42 + 0.96), "B": 0.15 * (0.42 + 0.96)},
    "aoi21_1": {"A1": 0.15 * (2 * 0.42 + 3 * 0.90), "A2": 0.15 * (2 * 0.42 + 3 * 0.90), "B1": 0.15 * (0.42 + 4 * 0.90)},
}


@pytest.mark.parametrize("name", sorted(GATE_AREA))
def test_gate_area_from_widths(say, name):
    directions = {pin: "INPUT" for pin in GATE_AREA[name]}
    directions["Y"] = "OUTPUT"
    areas = pins(macro(build(name, ROOT), directions))
    for pin, expected in GATE_AREA[name].items():
        say(f"{name} {pin}: ANTENNAGATEAREA {areas[pin]:.6f} um2, {expected:.6f} um2 expected from the widths")
        assert areas[pin] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["mfa_1", "ama1_1", "ama4_1", "nand2_2", "nor2_1", "oai21_1", "aoi22_1"])
def test_gate_area_from_schematic(say, name):
    # the adders' inputs reach some of their gates through met1, which the area must follow
    cell = entry(name)
    transistors = read_cdl(ROOT / "cells" / f"{name}.cdl", name, ports(name))
    directions = {pin: "INPUT" for pin in cell.inputs} | {pin: "OUTPUT" for pin in cell.outputs}
    areas = pins(macro(build(name, ROOT), directions))
    for pin in cell.inputs:
        expected = 0.15 * sum(transistor.width for transistor in transistors if transistor.gate == pin)
        say(f"{name} {pin}: ANTENNAGATEAREA {areas[pin]:.6f} um2, {expected:.6f} um2 from the CDL widths")
        assert areas[pin] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("name", ["mfa_1", "ama1_1", "ama4_1"])
def test_input_met1_is_pin_metal(say, name):
    # an obstruction over an input's li1 left the router no access point on any adder
    lines = macro(build(name, ROOT), {pin: "INPUT" for pin in entry(name).inputs}
                  | {pin: "OUTPUT" for pin in entry(name).outputs})
    layers, pin, where = {}, None, None
    for line in lines:
        found = re.match(r"\s*(PIN|OBS|END) ?(\S*)", line)
        if found and found.group(1) == "PIN":
            pin = found.group(2)
        elif found and found.group(1) == "OBS":
            pin = "OBS"
        layer = re.match(r"\s*LAYER (\S+) ;", line)
        if layer:
            where = layer.group(1)
            layers.setdefault(pin, set()).add(where)
    say(f"{name}: layers per pin {dict(sorted((key, sorted(value)) for key, value in layers.items()))}")
    for pin in entry(name).inputs:
        assert "met1" in layers[pin], f"{name} {pin} has no met1 in its PORT"


def test_pin_off_li1_refused(say):
    cell = build("nand2_1", ROOT)
    cell.labels = [label for label in cell.labels if label.text != "A"]
    cell.label("li1.label", "A", 2.0, 2.0, port=cell.port("A"))
    with pytest.raises(ValueError) as caught:
        macro(cell, {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"})
    say(f"pin A away from li1: refused: {caught.value}")
    assert "pin A is not on li1" in str(caught.value)
