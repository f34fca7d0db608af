# Drawing rule checks

import math

import pytest

from wamul.cells.devices import check_finger
from wamul.geometry.layers import LayerError
from wamul.geometry.rules import RULE_LIST
from wamul.geometry.shapes import GRID_NM, Cell, RuleError, nm

CORE_KINDS = ("width", "exact", "spacing", "enclosure", "separation", "area", "endcap", "source")
KNOWN_KINDS = CORE_KINDS + ("device",)

# room in nm on the sides that a case leaves free
SPARE = 200

# Each tested shape gets these layers around it, so that only the rule under test can fail.
SUPPORT = {
    "licon1": [("li1", 100)],
    "mcon": [("li1", 100), ("met1", 100)],
    "via": [("met1", 100), ("met2", 100)],
}
WHERE_SUPPORT = {
    "poly": [("poly", 100), ("npc", 150)],
    "psdm": [("psdm", 200), ("nwell", 300)],
    "nsdm": [("nsdm", 200)],
    "diff": [("diff", 100)],
}



def rules_of(kind):
    return [rule for rule in RULE_LIST if rule.kind == kind]


def limit(layer_name, kind):
    for rule in RULE_LIST:
        if rule.layer == layer_name and rule.kind == kind:
            return nm(rule.value)
    return None


def smallest(layer_name):
    """Return the smallest (width, length) in nm that passes the layer's size and area rules."""
    exact = limit(layer_name, "exact")
    if exact:
        return exact, exact
    width = limit(layer_name, "width") or 150
    length = width
    for rule in RULE_LIST:
        if rule.layer == layer_name and rule.kind == "area":
            needed = rule.value * 1e6 / width
            length = max(length, math.ceil(needed / GRID_NM - 1e-9) * GRID_NM)
    return width, length


def draw(cell, layer_name, box):
    x1, y1, x2, y2 = box
    return cell.rect(layer_name, x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)


def grow(box, left, bottom, right, top):
    x1, y1, x2, y2 = box
    return x1 - left, y1 - bottom, x2 + right, y2 + top


def bound(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def supports(boxes, layer_name, where=None, skip=None):
    """List one support rectangle per layer around all the tested shapes."""
    plan = SUPPORT.get(layer_name, []) + WHERE_SUPPORT.get(where, [])
    outline = bound(boxes)
    return [(support, grow(outline, margin, margin, margin, margin)) for support, margin in plan if support != skip]


def run(shapes):
    cell = Cell("case")
    for layer_name, box in shapes:
        draw(cell, layer_name, box)
    cell.check()


def refused(say, rule, case, shapes):
    with pytest.raises(RuleError) as caught:
        run(shapes)
    message = str(caught.value)
    say(f"{rule.name}: {case} refused: {message}")
    assert message.startswith(f"{rule.name}:"), f"{rule.name}: {case} was refused by another rule: {message}"


def accepted(say, rule, case, shapes):
    try:
        run(shapes)
    except RuleError as error:
        pytest.fail(f"{rule.name}: {case} was refused: {error}")
    say(f"{rule.name}: {case} accepted")


# cover every kind in the table

def test_rule_kinds_are_known(say):
    for rule in RULE_LIST:
        say(f"{rule.name}: kind {rule.kind} on {rule.layer}")
        assert rule.kind in KNOWN_KINDS, f"{rule.name}: kind '{rule.kind}' has no test"


# check widths

@pytest.mark.parametrize("rule", rules_of("width"), ids=lambda rule: rule.name)
def test_width(say, rule):
    width, length = smallest(rule.layer)
    assert width == nm(rule.value)
    length = max(length, width + SPARE)
    refused(say, rule, f"{rule.layer} {width - GRID_NM} nm wide", [(rule.layer, (0, 0, width - GRID_NM, length))])
    refused(say, rule, f"{rule.layer} {width - GRID_NM} nm tall", [(rule.layer, (0, 0, length, width - GRID_NM))])
    box = (0, 0, width, length)
    accepted(say, rule, f"{rule.layer} {width} nm wide", [(rule.layer, box)] + supports([box], rule.layer))


# check exact sizes

@pytest.mark.parametrize("rule", rules_of("exact"), ids=lambda rule: rule.name)
def test_exact(say, rule):
    size = nm(rule.value)
    for width, height in ((size - GRID_NM, size), (size, size - GRID_NM), (size + GRID_NM, size), (size, size + GRID_NM)):
        refused(say, rule, f"{rule.layer} {width} x {height} nm", [(rule.layer, (0, 0, width, height))])
    box = (0, 0, size, size)
    accepted(say, rule, f"{rule.layer} {size} x {size} nm", [(rule.layer, box)] + supports([box], rule.layer))


# check spacings

def spaced_pair(rule, gap):
    width, length = smallest(rule.layer)
    first = (0, 0, width, length)
    second = (width + gap, 0, 2 * width + gap, length)
    return [(rule.layer, first), (rule.layer, second)] + supports([first, second], rule.layer)


@pytest.mark.parametrize("rule", rules_of("spacing"), ids=lambda rule: rule.name)
def test_spacing(say, rule):
    gap = nm(rule.value)
    refused(say, rule, f"{rule.layer} {gap - GRID_NM} nm apart", spaced_pair(rule, gap - GRID_NM))
    accepted(say, rule, f"{rule.layer} {gap} nm apart", spaced_pair(rule, gap))


# check enclosures

def inner_box(rule):
    width, length = smallest(rule.layer)
    if limit(rule.layer, "exact"):
        return 0, 0, width, length
    outer = smallest(rule.other)[0]
    size = max(width, length, outer)
    return 0, 0, size, size


def margins(rule):
    """Return the accepted margins and the refused ones (left, bottom, right, top) in nm."""
    low = nm(rule.value)
    step = GRID_NM
    if rule.pair is None:
        good = (low, low, low + SPARE, low + SPARE)
        return good, {"low": (low - step, low, low + SPARE, low + SPARE)}
    high = nm(rule.pair)
    if rule.pair_kind == "opposite":
        good = (high, low, high, low + SPARE)
        return good, {"low": (high, low - step, high, low + SPARE), "pair": (high - step, low, high, low + SPARE)}
    good = (high, high, low, low + SPARE)
    return good, {"low": (high, high, low - step, low + SPARE), "pair": (high - step, high, low, low + SPARE)}


def enclosed(rule, sides):
    inner = inner_box(rule)
    outer = grow(inner, *sides)
    return [(rule.layer, inner), (rule.other, outer)] + supports([inner], rule.layer, rule.where, skip=rule.other)


@pytest.mark.parametrize("rule", rules_of("enclosure"), ids=lambda rule: rule.name)
def test_enclosure(say, rule):
    good, bad = margins(rule)
    for case, sides in bad.items():
        refused(say, rule, f"{rule.other} around {rule.layer} by {sides} nm ({case} side short)", enclosed(rule, sides))
    accepted(say, rule, f"{rule.other} around {rule.layer} by {good} nm", enclosed(rule, good))


# check separations

def separated(rule, gap):
    width, length = smallest(rule.layer)
    subject = (0, 0, width, length)
    other_width, other_length = smallest(rule.other)
    other = (width + gap, 0, width + gap + other_width, other_length)
    return ([(rule.layer, subject), (rule.other, other)]
            + supports([subject], rule.layer, rule.where, skip=rule.other)
            + supports([other], rule.other))


@pytest.mark.parametrize("rule", rules_of("separation"), ids=lambda rule: rule.name)
def test_separation(say, rule):
    gap = nm(rule.value)
    refused(say, rule, f"{rule.layer} {gap - GRID_NM} nm from {rule.other}", separated(rule, gap - GRID_NM))
    accepted(say, rule, f"{rule.layer} {gap} nm from {rule.other}", separated(rule, gap))


# check areas

def exact_area(rule):
    """Find a rectangle on the grid whose area equals the limit."""
    target = round(rule.value * 1e6)
    squares = target // (GRID_NM * GRID_NM)
    assert squares * GRID_NM * GRID_NM == target, f"{rule.name}: {rule.value} um2 is not a whole number of grid squares"
    width = smallest(rule.layer)[0] // GRID_NM
    for short in range(width, math.isqrt(squares) + 1):
        if squares % short == 0:
            return short * GRID_NM, squares // short * GRID_NM
    pytest.fail(f"{rule.name}: no rectangle on the {GRID_NM} nm grid has exactly {rule.value} um2")


@pytest.mark.parametrize("rule", rules_of("area"), ids=lambda rule: rule.name)
def test_area(say, rule):
    width, length = exact_area(rule)
    refused(say, rule, f"{rule.layer} {width} x {length - GRID_NM} nm", [(rule.layer, (0, 0, width, length - GRID_NM))])
    accepted(say, rule, f"{rule.layer} {width} x {length} nm", [(rule.layer, (0, 0, width, length))])


# check the poly endcap past a gate

def gate(rule, endcap):
    """An upright poly line across a diffusion, running past it by endcap nm."""
    diff = (0, 500, 650, 920)
    poly = (250, 500 - endcap, 400, 920 + endcap)
    return [("diff", diff), (rule.layer, poly)]


@pytest.mark.parametrize("rule", rules_of("endcap"), ids=lambda rule: rule.name)
def test_endcap(say, rule):
    endcap = nm(rule.value)
    refused(say, rule, f"{rule.layer} {endcap - GRID_NM} nm past {rule.other}", gate(rule, endcap - GRID_NM))
    accepted(say, rule, f"{rule.layer} {endcap} nm past {rule.other}", gate(rule, endcap))


# check the diffusion past a gate, plain and where it steps down to a narrower width

def source_drain(rule, left, right, step=None):
    """An upright gate over a diffusion that runs left and right nm past it.

    With step = (side, depth), the diffusion on that side drops to half its height depth nm from the gate."""
    x1, x2 = 1000, 1150
    shapes = [(rule.other, (x1, 370, x2, 1630)), ("diff", (x1, 500, x2, 1500))]
    for side, (start, end) in {"left": (x1 - left, x1), "right": (x2, x2 + right)}.items():
        if step and step[0] == side:
            near = (x1 - step[1], x1) if side == "left" else (x2, x2 + step[1])
            shapes += [("diff", (near[0], 500, near[1], 1500)), ("diff", (start, 500, end, 1000))]
        else:
            shapes.append(("diff", (start, 500, end, 1500)))
    return shapes


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("rule", rules_of("source"), ids=lambda rule: rule.name)
def test_source_drain(say, rule, side):
    length = nm(rule.value)
    short = {"left": length, "right": length, side: length - GRID_NM}
    refused(say, rule, f"diff {length - GRID_NM} nm {side} of the gate", source_drain(rule, short["left"], short["right"]))
    refused(say, rule, f"diff stepping {length - GRID_NM} nm {side} of the gate",
            source_drain(rule, 600, 600, (side, length - GRID_NM)))
    accepted(say, rule, f"diff {length} nm on both sides", source_drain(rule, length, length))
    accepted(say, rule, f"diff stepping {length} nm {side} of the gate", source_drain(rule, 600, 600, (side, length)))


# check the finger width

@pytest.mark.parametrize("side", ["n", "p"])
def test_finger_width(say, side):
    with pytest.raises(RuleError) as caught:
        check_finger(0.41, side)
    say(f"model.w: {side} finger 0.41 um refused: {caught.value}")
    assert "model.w" in str(caught.value)
    check_finger(0.42, side)
    say(f"model.w: {side} finger 0.42 um accepted")


# refuse bad input

def test_unknown_layer(say):
    cell = Cell("case")
    with pytest.raises(LayerError) as caught:
        cell.rect("metal9", 0, 0, 1, 1)
    message = str(caught.value)
    say(f"layer: metal9 refused: {message}")
    assert "unknown layer 'metal9'" in message
    assert "met1" in message
    assert not cell.shapes


@pytest.mark.parametrize("coordinates", [(0, 0, 0.1425, 1), (0.001, 0, 0.5, 0.5), (0, 0, 0.5, 0.5002)])
def test_off_grid(say, coordinates):
    cell = Cell("case")
    with pytest.raises(RuleError) as caught:
        cell.rect("met1", *coordinates)
    message = str(caught.value)
    say(f"grid: met1 at {coordinates} refused: {message}")
    assert message.startswith("grid:")
    assert not cell.shapes


# draw paths

def test_path_segments(say):
    cell = Cell("case")
    boxes = cell.path("li1", [(0, 0), (1.0, 0), (1.0, 0.68)], 0.17)
    say(f"path: li1 L of two segments drawn as {[str(box) for box in boxes]}")
    assert [(box.x1, box.y1, box.x2, box.y2) for box in boxes] == [(-85, -85, 1085, 85), (915, -85, 1085, 765)]
    cell.check()


def test_path_refused(say):
    cell = Cell("case")
    with pytest.raises(RuleError) as caught:
        cell.path("li1", [(0, 0), (1.0, 0)], 0.16)
    say(f"path: li1 0.16 um wide refused: {caught.value}")
    assert str(caught.value).startswith("li.1:")
    with pytest.raises(RuleError) as caught:
        cell.path("li1", [(0, 0), (1.0, 0.5)], 0.17)
    say(f"path: slanted segment refused: {caught.value}")
    assert "not upright or level" in str(caught.value)
    with pytest.raises(RuleError) as caught:
        cell.path("li1", [(0, 0)], 0.17)
    say(f"path: single point refused: {caught.value}")
    assert not cell.shapes
