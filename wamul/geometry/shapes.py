# Shapes, labels and the drawing checks

from dataclasses import dataclass, field

from .layers import LAYERS, PURPOSE_OF, layer
from .rules import RULE_LIST, RULES

GRID_NM = 5


class RuleError(ValueError):
    pass


def nm(value_um):
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-3 or value % GRID_NM:
        raise RuleError(f"grid: {value_um} um is off the {GRID_NM} nm grid")
    return value


def um(value_nm):
    return value_nm / 1000


@dataclass(frozen=True, order=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    def __str__(self):
        return f"({um(self.x1):.3f}, {um(self.y1):.3f}; {um(self.x2):.3f}, {um(self.y2):.3f})"

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def overlaps(self, other):
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def grow(self, left, bottom=None, right=None, top=None):
        bottom = left if bottom is None else bottom
        right = left if right is None else right
        top = bottom if top is None else top
        return Box(self.x1 - left, self.y1 - bottom, self.x2 + right, self.y2 + top)

    def distance(self, other):
        dx = max(other.x1 - self.x2, self.x1 - other.x2, 0)
        dy = max(other.y1 - self.y2, self.y1 - other.y2, 0)
        return (dx * dx + dy * dy) ** 0.5

    def gap(self, other):
        x1, x2 = sorted((max(self.x1, other.x1), min(self.x2, other.x2)))
        y1, y2 = sorted((max(self.y1, other.y1), min(self.y2, other.y2)))
        return Box(x1, y1, x2, y2)


def subtract(box, cutter):
    if not box.overlaps(cutter):
        return [box]
    pieces = []
    if box.y1 < cutter.y1:
        pieces.append(Box(box.x1, box.y1, box.x2, cutter.y1))
    if cutter.y2 < box.y2:
        pieces.append(Box(box.x1, cutter.y2, box.x2, box.y2))
    y1, y2 = max(box.y1, cutter.y1), min(box.y2, cutter.y2)
    if box.x1 < cutter.x1:
        pieces.append(Box(box.x1, y1, cutter.x1, y2))
    if cutter.x2 < box.x2:
        pieces.append(Box(cutter.x2, y1, box.x2, y2))
    return pieces


def covered(box, boxes):
    remaining = [box]
    for cutter in boxes:
        remaining = [piece for part in remaining for piece in subtract(part, cutter)]
        if not remaining:
            return True
    return not remaining


def components(boxes):
    groups = []
    for box in boxes:
        joined = [group for group in groups if any(box.touches(member) and _shares_edge(box, member) for member in group)]
        merged = [box]
        for group in joined:
            merged.extend(group)
            groups.remove(group)
        groups.append(merged)
    return groups


def _shares_edge(first, second):
    # Corner contact alone does not join two shapes into one polygon.
    overlap_x = min(first.x2, second.x2) - max(first.x1, second.x1)
    overlap_y = min(first.y2, second.y2) - max(first.y1, second.y1)
    return (overlap_x > 0 and overlap_y >= 0) or (overlap_y > 0 and overlap_x >= 0)


def area(boxes):
    xs = sorted({x for box in boxes for x in (box.x1, box.x2)})
    total = 0
    for left, right in zip(xs, xs[1:]):
        spans = sorted((box.y1, box.y2) for box in boxes if box.x1 <= left and box.x2 >= right)
        covered_y, top = 0, None
        for low, high in spans:
            if top is None or low > top:
                covered_y += high - low
                top = high
            elif high > top:
                covered_y += high - top
                top = high
        total += covered_y * (right - left)
    return total


@dataclass
class Label:
    layer: str
    text: str
    box: Box
    port: int | None = None


@dataclass
class Cell:
    name: str
    width: int = 0
    height: int = 0
    shapes: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    ports: tuple = ()

    def port(self, net):
        """Magic's port index of a net, from the schematic's port order."""
        if net not in self.ports:
            raise RuleError(f"{self.name}: {net} is not a port (ports: {' '.join(self.ports)})")
        return self.ports.index(net) + 1

    def rect(self, layer_name, x1, y1, x2, y2):
        layer(layer_name)
        left, right = sorted((nm(x1), nm(x2)))
        bottom, top = sorted((nm(y1), nm(y2)))
        box = Box(left, bottom, right, top)
        if box.width <= 0 or box.height <= 0:
            raise RuleError(f"{layer_name}: empty shape at {box}")
        _check_size(layer_name, box)
        self.shapes.setdefault(layer_name, []).append(box)
        return box

    def path(self, layer_name, points, width):
        """Draw a Manhattan path as one rectangle per segment, each run half the width past its ends."""
        if len(points) < 2:
            raise RuleError(f"{layer_name}: a path needs two points or more")
        half = width / 2
        boxes = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise RuleError(f"{layer_name}: path segment ({x1}, {y1}) to ({x2}, {y2}) is not upright or level")
            boxes.append(self.rect(layer_name, min(x1, x2) - half, min(y1, y2) - half,
                                   max(x1, x2) + half, max(y1, y2) + half))
        return boxes

    def label(self, layer_name, text, x1, y1, x2=None, y2=None, port=None):
        layer(layer_name)
        if layer_name not in PURPOSE_OF:
            raise RuleError(f"{layer_name}: not a label or pin layer")
        x2 = x1 if x2 is None else x2
        y2 = y1 if y2 is None else y2
        box = Box(nm(x1), nm(y1), nm(x2), nm(y2))
        self.labels.append(Label(layer_name, text, box, port))
        return box

    def boxes(self, layer_name):
        return self.shapes.get(layer_name, [])

    def check(self):
        for rule in RULE_LIST:
            checker = _RELATIONAL.get(rule.kind)
            if checker:
                checker(self, rule)
        self._check_labels()

    def _check_labels(self):
        for label in self.labels:
            drawn = PURPOSE_OF[label.layer]
            if drawn in ("pwell", "nwell"):
                continue
            point = Box(label.box.x1, label.box.y1, max(label.box.x2, label.box.x1 + 1), max(label.box.y2, label.box.y1 + 1))
            if not covered(point, self.boxes(drawn)):
                raise RuleError(f"label: {label.text} on {label.layer} at {label.box} is not on {drawn}")


def _check_size(layer_name, box):
    for rule in RULE_LIST:
        if rule.layer != layer_name or rule.kind not in ("width", "exact"):
            continue
        limit = nm(rule.value)
        if rule.kind == "width" and min(box.width, box.height) < limit:
            raise RuleError(f"{rule.name}: {rule.text} {min(box.width, box.height) / 1000:.3f} um under {rule.value} um at {box}")
        if rule.kind == "exact" and (box.width != limit or box.height != limit):
            raise RuleError(f"{rule.name}: {rule.text} {box.width / 1000:.3f} x {box.height / 1000:.3f} um is not {rule.value} um at {box}")


def _selected(cell, rule):
    boxes = cell.boxes(rule.layer)
    if rule.where:
        boxes = [box for box in boxes if any(box.overlaps(other) for other in cell.boxes(rule.where))]
    if rule.unless:
        boxes = [box for box in boxes if not any(box.overlaps(other) for other in cell.boxes(rule.unless))]
    return boxes


def _spacing(cell, rule):
    limit = nm(rule.value)
    boxes = cell.boxes(rule.layer)
    for index, first in enumerate(boxes):
        for second in boxes[index + 1:]:
            if first.overlaps(second) or (first.touches(second) and _shares_edge(first, second)):
                continue
            distance = first.distance(second)
            if distance >= limit:
                continue
            gap = first.gap(second)
            if gap.width > 0 and gap.height > 0 and covered(gap, boxes):
                continue
            raise RuleError(f"{rule.name}: {rule.text} {distance / 1000:.3f} um under {rule.value} um between {first} and {second}")


def _enclosure(cell, rule):
    outer = cell.boxes(rule.other)
    low = nm(rule.value)
    for inner in _selected(cell, rule):
        if not covered(inner.grow(low), outer):
            raise RuleError(f"{rule.name}: {rule.text} under {rule.value} um at {inner}")
        if rule.pair is None:
            continue
        high = nm(rule.pair)
        if rule.pair_kind == "opposite":
            options = [inner.grow(high, low, high, low), inner.grow(low, high, low, high)]
        else:
            options = [inner.grow(left, bottom, right, top)
                       for left, right in ((high, low), (low, high))
                       for bottom, top in ((high, low), (low, high))]
        if not any(covered(option, outer) for option in options):
            raise RuleError(f"{rule.name}: {rule.text} under {rule.pair} um at {inner}")


def _separation(cell, rule):
    limit = nm(rule.value)
    for first in _selected(cell, rule):
        for second in cell.boxes(rule.other):
            if first.overlaps(second):
                continue
            distance = first.distance(second)
            if distance < limit:
                raise RuleError(f"{rule.name}: {rule.text} {distance / 1000:.3f} um under {rule.value} um between {first} and {second}")


def _area(cell, rule):
    limit = rule.value * 1e6
    for group in components(cell.boxes(rule.layer)):
        value = area(group)
        if value < limit - 0.5:
            raise RuleError(f"{rule.name}: {rule.text} {value / 1e6:.4f} um2 under {rule.value} um2 at {min(group)}")


def _endcap(cell, rule):
    # Gates are drawn upright, so the poly must run past the diffusion above and below.
    limit = nm(rule.value)
    for poly in cell.boxes(rule.layer):
        crossed = [diff for diff in cell.boxes(rule.other) if poly.overlaps(diff)]
        if not crossed:
            continue
        low, high = min(diff.y1 for diff in crossed), max(diff.y2 for diff in crossed)
        if poly.y1 > low - limit or poly.y2 < high + limit:
            raise RuleError(f"{rule.name}: {rule.text} under {rule.value} um at {poly}")


def _source(cell, rule):
    # Gates are drawn upright, so the diffusion must run on left and right of each gate over its
    # whole height, including where a wider diffusion steps back to a narrower one.
    limit = nm(rule.value)
    diffs = cell.boxes(rule.layer)
    for poly in cell.boxes(rule.other):
        for diff in diffs:
            if not poly.overlaps(diff):
                continue
            y1, y2 = max(poly.y1, diff.y1), min(poly.y2, diff.y2)
            for side in (Box(poly.x1 - limit, y1, poly.x1, y2), Box(poly.x2, y1, poly.x2 + limit, y2)):
                if not covered(side, diffs):
                    raise RuleError(f"{rule.name}: {rule.text} under {rule.value} um beside the gate at {poly} "
                                    f"from y {y1 / 1000:.3f} to {y2 / 1000:.3f} um")


_RELATIONAL = {
    "endcap": _endcap,
    "source": _source,
    "spacing": _spacing,
    "enclosure": _enclosure,
    "separation": _separation,
    "area": _area,
}

assert all(rule.layer in LAYERS for rule in RULES.values())
