# ama1_1 layout tests

import itertools

import pytest

from wamul.cells import ama1_1
from wamul.cells.sizes import SIZES
from wamul.geometry.shapes import RuleError

STACKS = [("XMN2", "XMN3"), ("XMN4", "XMN5", "XMN6"), ("XMN7", "XMN8")]


def plan(stage_n=0.42, stage_p=0.6, inverter_n=0.42, inverter_p=0.6, cout=(1, 1), sum_=(1, 1)):
    """A size plan: (n fingers, p fingers) of the COUT and the SUM inverter."""
    sizes = {}
    for index in range(1, 9):
        sizes[f"XMN{index}"] = {"f": 1, "w": stage_n}
        sizes[f"XMP{index}"] = {"f": 1, "w": stage_p}
    for (n_fingers, p_fingers), index in zip((cout, sum_), (9, 10)):
        sizes[f"XMN{index}"] = {"f": n_fingers, "w": inverter_n}
        sizes[f"XMP{index}"] = {"f": p_fingers, "w": inverter_p}
    return sizes


FINGERS = list(itertools.product([(1, 1), (2, 1), (1, 2), (2, 3), (1, 3)], repeat=2))[::4]
WIDTHS = [(0.42, 0.42, 0.42, 0.42), (0.55, 0.80, 0.65, 1.00), (0.55, 0.42, 0.42, 1.00), (0.42, 0.80, 0.65, 0.42),
          (0.65, 1.00, 0.65, 1.00), (0.42, 1.00, 0.42, 0.42)]


@pytest.mark.parametrize("cout, sum_", FINGERS)
@pytest.mark.parametrize("widths", WIDTHS, ids=lambda widths: "n{}-p{}-n{}-p{}".format(*widths))
def test_size_plans_draw_clean(widths, cout, sum_, say):
    cell = ama1_1.build(plan(*widths, cout=cout, sum_=sum_))
    cell.check()
    say(f"ama1_1 with stage n/p {widths[0]}/{widths[1]} um, inverters {widths[2]}/{widths[3]} um, COUT fingers "
        f"{cout}, SUM fingers {sum_}: {cell.width / 460:.0f} sites, drawing rules hold")
    assert cell.width % 460 == 0


def test_stepped_diffusion_draws_clean(say):
    sizes = plan(stage_n=0.42, stage_p=0.42, cout=(1, 2), sum_=(2, 1))
    for stack, width in zip(STACKS, (0.47, 0.55, 0.50)):
        for device in stack:
            sizes[device] = {"f": 1, "w": width}
    for device, width in (("XMP1", 0.80), ("XMP3", 0.61), ("XMP6", 0.75), ("XMP8", 0.55), ("XMN9", 0.65)):
        sizes[device] = {"f": 1, "w": width}
    cell = ama1_1.build(sizes)
    cell.check()
    say(f"ama1_1 with a different width on every stack and stepped p diffusion: {cell.width / 460:.0f} sites, "
        f"drawing rules hold")
    assert cell.width % 460 == 0


def test_chosen_plan_draws_clean(say):
    cell = ama1_1.build(SIZES["ama1_1"])
    cell.check()
    say(f"ama1_1 at the chosen sizes: {cell.width / 460:.0f} sites ({cell.width / 1000:.2f} um)")
    assert cell.width % 460 == 0


@pytest.mark.parametrize("cout, sum_", [((1, 1), (1, 1)), ((2, 3), (1, 2))])
def test_pins_sit_on_kit_tracks(cout, sum_, say):
    cell = ama1_1.build(plan(cout=cout, sum_=sum_))
    labels = {label.text: label.box for label in cell.labels if label.layer == "li1.label"}
    say(f"ama1_1 with COUT fingers {cout}, SUM fingers {sum_}: signal pins {', '.join(sorted(labels))}")
    assert set(labels) == {"A", "B", "CIN", "COUT", "SUM"}
    for name, box in labels.items():
        x, y = (box.x1 + box.x2) // 2, (box.y1 + box.y2) // 2
        assert (x - 230) % 460 == 0 and (y - 170) % 340 == 0, f"{name} at {x}, {y} nm is off the kit's tracks"


@pytest.mark.parametrize("device", ["XMN6", "XMN10"])
def test_finger_under_the_model_floor_is_refused(device, say):
    sizes = plan()
    sizes[device] = {"f": 1, "w": 0.41}
    with pytest.raises(RuleError, match="model.w") as caught:
        ama1_1.build(sizes)
    say(f"0.41 um finger on {device}: refused: {caught.value}")
