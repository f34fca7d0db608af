# mfa_1 layout, size plan and Liberty tests

import itertools
import re

import pytest

from wamul.cells import SizeError, check_sizes, mfa_1, row
from wamul.cells.cdl import Transistor
from wamul.char import characterise as char
from wamul.char import liberty
from wamul.char.characterise import CORNERS, ArcResult, CellResult
from wamul.char.liberty import LibertyError
from wamul.geometry.shapes import RuleError

DEVICES = [f"XM{side}{index}" for side in "NP" for index in range(1, 15)]


def plan(stage_n=0.42, stage_p=0.6, inverters=((1, 1), (1, 1))):
    """A size plan: (n fingers, p fingers) of the COUT and the SUM inverter."""
    sizes = {device: {"f": 1, "w": stage_n if device[2] == "N" else stage_p} for device in DEVICES}
    for (n_fingers, p_fingers), index in zip(inverters, (13, 14)):
        sizes[f"XMN{index}"] = {"f": n_fingers, "w": 0.65}
        sizes[f"XMP{index}"] = {"f": p_fingers, "w": 1.0}
    return sizes


def transistors(sizes):
    return [Transistor(device, "d", "g", "s", "b", device[2].lower(), plan["f"] * plan["w"], 0.15)
            for device, plan in sizes.items()]


@pytest.mark.parametrize("cout, sum_", list(itertools.product([(1, 1), (1, 2), (2, 2), (1, 3), (2, 1)], repeat=2))[::3])
def test_inverter_fingers_draw_clean(cout, sum_, say):
    cell = mfa_1.build(plan(inverters=(cout, sum_)))
    cell.check()
    say(f"mfa_1 with COUT inverter n/p fingers {cout} and SUM inverter {sum_}: {cell.width / 460:.0f} sites, "
        f"drawing rules hold")
    assert cell.width % 460 == 0


def test_pins_sit_on_kit_tracks(say):
    cell = mfa_1.build(plan())
    labels = {label.text: label.box for label in cell.labels if label.layer == "li1.label"}
    say(f"mfa_1 signal pins: {', '.join(sorted(labels))}")
    assert set(labels) == {"A", "B", "CIN", "COUT", "SUM"}
    for name, box in labels.items():
        x, y = (box.x1 + box.x2) // 2, (box.y1 + box.y2) // 2
        assert (x - 230) % 460 == 0 and (y - 170) % 340 == 0, f"{name} at {x}, {y} nm is off the kit's tracks"


def test_finger_under_the_model_floor_is_refused(say):
    sizes = plan()
    sizes["XMN9"] = {"f": 1, "w": 0.41}
    with pytest.raises(RuleError, match="model.w") as caught:
        mfa_1.build(sizes)
    say(f"0.41 um finger: refused: {caught.value}")


@pytest.mark.parametrize("change, message", [
    (lambda sizes: sizes.pop("XMP7"), "has no size for XMP7"),
    (lambda sizes: sizes.update(XMP15={"f": 1, "w": 0.42}), "the CDL lacks XMP15"),
    (lambda sizes: sizes.update(XMN4={"f": 1, "w": 0.47}), "XMN4 0.420 um, the layout draws 1 x 0.470"),
    (lambda sizes: sizes.update(XMP14={"f": 3, "w": 1.0}), "XMP14 2.000 um, the layout draws 3 x 1.000"),
], ids=["device missing", "device unknown", "stage width", "inverter fingers"])
def test_size_plan_must_match_the_schematic(change, message, say):
    sizes = plan(inverters=((1, 1), (1, 2)))
    devices = transistors(sizes)
    change(sizes)
    with pytest.raises(SizeError, match=message) as caught:
        check_sizes("mfa_1", devices, sizes)
    say(f"refused: {caught.value}")


def energy_table(value, scale=1.0):
    return [[value * scale * (1 + row + column) for column in range(2)] for row in range(2)]


def arc_result(pin, output, sense, rise, fall, loads=(0.001, 0.002)):
    arc = next(arc for arc in char.arcs("mfa_1") if (arc.pin, arc.output, arc.sense) == (pin, output, sense))
    grid = [[1e-10] * 2 for _ in range(2)]
    return ArcResult(arc, (1e-11, 2e-11), loads, {"rise": grid, "fall": grid}, {"rise": grid, "fall": grid},
                     {"rise": energy_table(rise), "fall": energy_table(fall)}, {})


def cell_result(arcs):
    return CellResult("mfa_1", CORNERS["tt"], 23.77, arcs, {pin: (1e-15, 1e-15) for pin in ("A", "B", "CIN")},
                      {"!A&!B&!CIN": 1.0})


@pytest.mark.parametrize("order", ["positive first", "negative first"])
def test_non_unate_pin_gets_one_power_group_with_the_mean_energy(order, say):
    positive = arc_result("A", "SUM", "positive_unate", rise=3e-15, fall=1e-15)
    negative = arc_result("A", "SUM", "negative_unate", rise=2e-15, fall=4e-15)
    arcs = [positive, negative] if order == "positive first" else [negative, positive]
    arcs += [arc_result("A", "COUT", "positive_unate", 1e-15, 1e-15)]
    group = "\n".join(liberty.cell_group(cell_result(arcs)))
    text = group[group.index('pin ("SUM")'):]
    powers = re.findall(r'internal_power \(\) \{\s*related_pin : "(\w+)";', text)
    say(f"{order}: SUM internal_power groups from {powers}")
    assert powers == ["A"]
    rise = re.search(r"rise_power \(energy_template\) \{.*?values \( \\\s*\"([^\"]+)\"", text, re.S)[1]
    fall = re.search(r"fall_power \(energy_template\) \{.*?values \( \\\s*\"([^\"]+)\"", text, re.S)[1]
    say(f"{order}: first rise row {rise}, first fall row {fall} (pJ)")
    # both senses of A->SUM have two side states, so they weigh the same
    assert [float(value) for value in rise.split(",")] == pytest.approx([0.0025, 0.005])
    assert [float(value) for value in fall.split(",")] == pytest.approx([0.0025, 0.005])


def test_power_groups_with_different_indexes_fail(say):
    positive = arc_result("A", "SUM", "positive_unate", 1e-15, 1e-15)
    negative = arc_result("A", "SUM", "negative_unate", 1e-15, 1e-15, loads=(0.001, 0.003))
    with pytest.raises(LibertyError, match="different indexes") as caught:
        liberty.cell_group(cell_result([positive, negative, arc_result("A", "COUT", "positive_unate", 1e-15, 1e-15)]))
    say(f"refused: {caught.value}")


def test_output_pin_without_room_is_named(say):
    def draw(items, sizes, extra):
        raise row.PinError("mfa_1", "SUM")

    with pytest.raises(row.PinError, match="li1 of SUM") as caught:
        row.build("mfa_1", lambda sizes: [row.Column("sumb", "XMN14", "XMP14"), row.Region("SUM", "SUM")], draw, {})
    say(f"no shift can move an output pin: {caught.value}")
