# ama4_1 layout tests

import itertools

import pytest

from wamul.cells import ama4_1
from wamul.cells.sizes import SIZES
from wamul.geometry.shapes import RuleError

STAGE = ("XMN2", "XMN3", "XMN4", "XMN5", "XMN6", "XMP2", "XMP3", "XMP4", "XMP5")
INVERTERS = {"COUT": ("XMN8", "XMP7"), "SUM": ("XMN7", "XMP6")}
FINGERS = [(1, 1), (1, 2), (2, 3), (1, 3), (2, 1)]


def plan(stage_n=0.42, stage_p=0.6, input_n=0.42, input_p=0.6, inverter_n=0.65, inverter_p=1.0,
         inverters=((1, 1), (1, 1))):
    """A size plan: inverters gives (n fingers, p fingers) of the COUT and the SUM inverter."""
    sizes = {device: {"f": 1, "w": stage_n if device[2] == "N" else stage_p} for device in STAGE}
    sizes["XMN1"] = {"f": 1, "w": input_n}
    sizes["XMP1"] = {"f": 1, "w": input_p}
    for (n_fingers, p_fingers), (n_device, p_device) in zip(inverters, INVERTERS.values()):
        sizes[n_device] = {"f": n_fingers, "w": inverter_n}
        sizes[p_device] = {"f": p_fingers, "w": inverter_p}
    return sizes


WIDTHS = {
    "smallest": dict(stage_n=0.42, stage_p=0.42, input_n=0.42, input_p=0.42, inverter_n=0.42, inverter_p=0.42),
    "widest": dict(stage_n=0.55, stage_p=0.80, input_n=0.65, input_p=1.0, inverter_n=0.65, inverter_p=1.0),
    "uneven": dict(stage_n=0.47, stage_p=0.71, input_n=0.55, input_p=0.83, inverter_n=0.52, inverter_p=0.77),
}


@pytest.mark.parametrize("widths", list(WIDTHS))
@pytest.mark.parametrize("cout, sum_", list(itertools.product(FINGERS, repeat=2))[::4])
def test_size_plans_draw_clean(widths, cout, sum_, say):
    cell = ama4_1.build(plan(**WIDTHS[widths], inverters=(cout, sum_)))
    cell.check()
    say(f"ama4_1 {widths} widths, COUT inverter n/p fingers {cout}, SUM inverter {sum_}: "
        f"{cell.width / 460:.0f} sites, drawing rules hold")
    assert cell.width % 460 == 0


def test_uneven_stage_widths_draw_clean(say):
    sizes = plan()
    for device, width in (("XMP2", 0.80), ("XMP3", 0.42), ("XMP4", 0.61), ("XMP5", 0.75)):
        sizes[device] = {"f": 1, "w": width}
    for device in ("XMN2", "XMN3"):
        sizes[device] = {"f": 1, "w": 0.55}
    cell = ama4_1.build(sizes)
    cell.check()
    say(f"ama4_1 with every p stage device a different width: {cell.width / 460:.0f} sites, drawing rules hold")
    assert cell.width % 460 == 0


def test_current_plan_draws_clean(say):
    cell = ama4_1.build(SIZES["ama4_1"])
    cell.check()
    say(f"ama4_1 at the chosen sizes: {cell.width / 460:.0f} sites, {cell.width / 1000:.2f} um")
    assert cell.width % 460 == 0


@pytest.mark.parametrize("widths", list(WIDTHS))
def test_pins_sit_on_kit_tracks(widths, say):
    cell = ama4_1.build(plan(**WIDTHS[widths]))
    labels = {label.text: label.box for label in cell.labels if label.layer == "li1.label"}
    say(f"ama4_1 {widths} widths, signal pins: {', '.join(sorted(labels))}")
    assert set(labels) == {"A", "B", "CIN", "COUT", "SUM"}
    for name, box in labels.items():
        x, y = (box.x1 + box.x2) // 2, (box.y1 + box.y2) // 2
        assert (x - 230) % 460 == 0 and (y - 170) % 340 == 0, f"{name} at {x}, {y} nm is off the kit's tracks"


@pytest.mark.parametrize("device", ["XMN4", "XMP5", "XMN7"])
def test_finger_under_the_model_floor_is_refused(device, say):
    sizes = plan()
    sizes[device] = {"f": sizes[device]["f"], "w": 0.41}
    with pytest.raises(RuleError, match="model.w") as caught:
        ama4_1.build(sizes)
    say(f"0.41 um finger on {device}: refused: {caught.value}")
