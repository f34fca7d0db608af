# One-row layouts of gate columns and diffusion regions

from dataclasses import dataclass

from ..geometry.rules import value
from ..geometry.shapes import Box, RuleError, nm
from .devices import (CONTACT, END_REGION, HEIGHT, N_BOTTOM, P_TOP, PAD_Y, SITE, TRACK_PITCH_X, TRACK_X0,
                      check_finger, gate_lines, round_grid)

LENGTH = value("poly.1a")
REGION = 0.33
STRAP_REGION = 0.53
DIFF_GAP = value("difftap.3")
EDGE_DIFF = 0.135
EDGE_GATE = 0.525
STEP = value("poly.4")
LI_SPACE = value("li.3")
HALF = CONTACT / 2

# contact rows and routing levels, (bottom, top) in um
N_CONTACT = (0.335, 0.505)
P_CONTACT = (2.215, 2.385)
N_LI = (0.255, 0.585)
P_LI = (2.135, 2.465)
PAD = (round(PAD_Y - HALF, 3), round(PAD_Y + HALF, 3))
PAD_LI = (round(PAD[0] - 0.08, 3), round(PAD[1] + 0.08, 3))
LOW_MCON = (0.41, 0.58)
LOW_MET1 = (0.38, 0.61)
HIGH_MCON = (2.14, 2.31)
HIGH_MET1 = (2.11, 2.34)
J1 = (0.765, 0.935)
J2 = (1.785, 1.955)
LINE_WIDTH = value("m1.1")
LONE_LINE = 0.37


@dataclass
class Column:
    gate: str
    n: str | None
    p: str | None
    pad: bool = True
    x: float = 0.0

    @property
    def centre(self):
        return round_grid(self.x + LENGTH / 2)

    @property
    def right(self):
        return round_grid(self.x + LENGTH)


@dataclass
class Region:
    n: str | None
    p: str | None
    width: float = REGION
    strap: bool = False
    x1: float = 0.0
    x2: float = 0.0
    contact: float = 0.0


class Break:
    """A diffusion break between two stages."""


def inverter(gate, output, n_device, p_device, n_fingers, p_fingers):
    """Items of an output inverter from the stage outward: column, region, column, region...

    Regions alternate between the output and ground going away from the ground region that
    the inverter shares with its stage. The n fingers sit on the columns nearest the stage."""
    items = []
    for index in range(max(n_fingers, p_fingers)):
        net = output if index % 2 == 0 else "VGND"
        items.append(Column(gate, n_device if index < n_fingers else None,
                            p_device if index < p_fingers else None, pad=index == 0))
        items.append(Region(net if index < n_fingers else None,
                            (net if net == output else "VPWR") if index < p_fingers else None,
                            STRAP_REGION if net == output else REGION, strap=net == output))
    return items


def place(items, extra=None):
    """Set every x and return the width in sites; extra widens the region left of a column."""
    extra = extra or {}
    columns = [item for item in items if isinstance(item, Column)]
    x = EDGE_GATE if items[0].strap else round_grid(EDGE_DIFF + END_REGION)
    previous = None
    for index, item in enumerate(items):
        if isinstance(item, Column):
            if previous is not None:
                gap = items[index - 1]
                if isinstance(items[index - 2], Break):
                    x = round_grid(previous.right + 2 * END_REGION + DIFF_GAP)
                else:
                    x = round_grid(previous.right + gap.width)
            x = round_grid(x + extra.get(index, 0.0))
            item.x = x
            previous = item
    last = items[-1]
    end = columns[-1].right + (EDGE_GATE if last.strap else END_REGION + EDGE_DIFF)
    sites = -(-nm(round_grid(end)) // nm(SITE))
    width = round_grid(sites * SITE)

    # set region spans and contact positions
    for index, item in enumerate(items):
        if not isinstance(item, Region):
            continue
        left = items[index - 1] if index > 0 and isinstance(items[index - 1], Column) else None
        right = items[index + 1] if index + 1 < len(items) and isinstance(items[index + 1], Column) else None
        item.x1 = left.right if left else (0.0 if index == 0 else round_grid(right.x - END_REGION))
        item.x2 = right.x if right else (width if index == len(items) - 1 else round_grid(left.right + END_REGION))
        if left and right:
            item.contact = round_grid((item.x1 + item.x2 - CONTACT) / 2)
        elif item.strap and not left:
            item.contact = round_grid(EDGE_GATE - 0.35)
        elif item.strap and not right:
            item.contact = round_grid(width - EDGE_GATE + 0.18)
        elif left:
            item.contact = round_grid(left.right + value("licon.11a"))
        else:
            item.contact = round_grid(right.x - value("licon.11a") - CONTACT)
    return sites


def device_width(sizes, device, side):
    if device is None:
        return None
    plan = sizes[device]
    check_finger(plan["w"], side)
    return plan["w"]


class Drawing:
    """The cell with its li1 shapes kept by net, for the pin search."""

    def __init__(self, cell):
        self.cell = cell
        self.li = {}

    def li1(self, net, x1, y1, x2, y2):
        box = self.cell.rect("li1", x1, y1, x2, y2)
        self.li.setdefault(net, []).append(box)
        return box

    def mcon(self, x, bottom):
        self.cell.rect("mcon", x, bottom, x + CONTACT, bottom + CONTACT)


def draw_diffusion(cell, items, sizes, side):
    """Diffusion of one side: a rectangle per gate and per region, stepped where widths differ."""
    def height(column):
        device = column.n if side == "n" else column.p
        return device_width(sizes, device, side)

    def span(y_height):
        return (N_BOTTOM, N_BOTTOM + y_height) if side == "n" else (P_TOP - y_height, P_TOP)

    for index, item in enumerate(items):
        if isinstance(item, Column) and height(item):
            cell.rect("diff", item.x, *span(height(item))[:1], item.right, span(height(item))[1])
        if not isinstance(item, Region) or (item.n if side == "n" else item.p) is None:
            continue
        left = items[index - 1] if index > 0 and isinstance(items[index - 1], Column) and height(items[index - 1]) else None
        right = (items[index + 1] if index + 1 < len(items) and isinstance(items[index + 1], Column)
                 and height(items[index + 1]) else None)
        x1 = item.x1 if left else min(item.contact - value("licon.5a"), round_grid(right.x - END_REGION))
        x2 = item.x2 if right else max(item.contact + CONTACT + value("licon.5a"), round_grid(left.right + END_REGION))
        x1, x2 = max(x1, EDGE_DIFF), x2
        heights = [height(column) for column in (left, right) if column]
        low, high = min(heights), max(heights)
        y1, y2 = span(low)
        cell.rect("diff", x1, y1, x2, y2)
        if high > low:
            # keep the wider part back from the narrower gate
            narrow_left = left is not None and height(left) == low
            wide = (x1 + STEP, x2) if narrow_left else (x1, x2 - STEP)
            cell.rect("diff", wide[0], *span(high)[:1], wide[1], span(high)[1])


def build(name, row, draw, sizes):
    """Draw a cell, shifting a column onto a kit track where a pin finds no room."""
    extra = {}
    for _ in range(4):
        items = row(sizes)
        try:
            return draw(items, sizes, extra)
        except PinError as error:
            # widen the region left of the net's column nearest to a track on its right
            shifts = []
            for index, item in enumerate(items):
                if isinstance(item, Column) and item.gate == error.net and index > 0:
                    centre = nm(item.centre)
                    track = nm(TRACK_X0) + -(-(centre - nm(TRACK_X0)) // nm(TRACK_PITCH_X)) * nm(TRACK_PITCH_X)
                    shifts.append((track - centre, index))
            if not shifts:
                raise
            shift, index = min(shifts)
            extra[index] = extra.get(index, 0.0) + shift / 1000
    raise RuleError(f"{name}: the pins found no room after shifting columns onto tracks")


class PinError(RuleError):
    def __init__(self, cell, net):
        super().__init__(f"{cell}: no track point on the li1 of {net} is clear for its pin")
        self.net = net


def clear(drawing, net, box):
    for other, boxes in drawing.li.items():
        if other == net:
            continue
        for shape in boxes:
            if shape.overlaps(box) or shape.distance(box) < nm(LI_SPACE):
                return False
    return True


def pin(drawing, net, width, y):
    """Label a net on li1 at a track point and height y, widening its li1 there where the neighbours allow."""
    cell = drawing.cell
    tracks = [round_grid(TRACK_X0 + index * TRACK_PITCH_X) for index in range(int(width / TRACK_PITCH_X) + 1)]
    for shape in drawing.li.get(net, []):
        if shape.y1 > nm(y - HALF) or shape.y2 < nm(y + HALF):
            continue
        for x in sorted(tracks, key=lambda track: abs(nm(track) - (shape.x1 + shape.x2) / 2)):
            label = Box(nm(x - HALF), nm(y - HALF), nm(x + HALF), nm(y + HALF))
            tab = Box(min(label.x1, shape.x1), label.y1, max(label.x2, shape.x2), label.y2)
            if tab.x2 - tab.x1 > nm(0.5) or not clear(drawing, net, tab):
                continue
            drawing.li1(net, tab.x1 / 1000, tab.y1 / 1000, tab.x2 / 1000, tab.y2 / 1000)
            cell.rect("li1.pin", x - HALF, y - HALF, x + HALF, y + HALF)
            cell.label("li1.label", net, x - HALF, y - HALF, x + HALF, y + HALF, port=cell.port(net))
            return
    raise PinError(cell.name, net)


def rise_outputs(drawing, regions, width, inner, outer, risers=None):
    """Run li1 up each output's regions and return the spans, as {net: [(x1, x2)]}.

    An outer output (SUM, COUT) rises from its n to its p contact, or to J1 where its region has
    one side only. An inner output (coutb, sumb) rises from its contacts to J2, where inner_runs
    joins it. risers maps a region's id to the x at which its li1 climbs instead of its contact."""
    risers = risers or {}
    outputs = {}
    for region in regions:
        for net in dict.fromkeys((region.n, region.p)):
            if net not in inner + outer:
                continue
            join = J2 if net in inner else J1
            bottom = N_LI[0] if region.n == net else join[0]
            top = P_LI[1] if region.p == net else join[1]
            x1, x2 = region.contact, region.contact + CONTACT
            if region.x1 == 0.0:
                x1 = round_grid(TRACK_X0 - HALF)
            if abs(region.x2 - width) < 1e-6:
                x2 = round_grid(width - TRACK_X0 + HALF)
            if id(region) in risers:
                drawing.li1(net, x1, N_LI[0], x2, N_LI[1])
                drawing.li1(net, x1, P_LI[0], x2, P_LI[1])
                x1, x2 = risers[id(region)], risers[id(region)] + CONTACT
            drawing.li1(net, x1, bottom, x2, top)
            outputs.setdefault(net, []).append((x1, x2))
    return outputs


def join_fingers(drawing, outputs, nets):
    """Join the output regions of a many-fingered inverter above the n contacts."""
    for net in nets:
        spans = outputs.get(net, [])
        if len(spans) > 1:
            drawing.li1(net, min(x1 for x1, _ in spans), J1[0], max(x2 for _, x2 in spans), J1[1])


def input_lines(drawing, pads, lines):
    """Take each input from its landing to its met1 line, and lift every other landing to J2.

    pads holds (column, landing centre) pairs, and lines maps each input to the centre of its line."""
    cell = drawing.cell
    found = {}
    for column, centre in pads:
        if column.gate in lines:
            line = lines[column.gate]
            bottom, top = min(PAD_LI[0], line - HALF), max(PAD_LI[1], line + HALF)
            drawing.li1(column.gate, centre - HALF, bottom, centre + HALF, top)
            drawing.mcon(centre - HALF, round_grid(line - HALF))
            cell.rect("met1", centre - HALF - 0.06, line - HALF - 0.03, centre + HALF + 0.06, line + HALF + 0.03)
            found.setdefault(column.gate, []).append(centre)
        else:
            drawing.li1(column.gate, centre - HALF, PAD_LI[0], centre + HALF, J2[1])
    for net, centres in found.items():
        line = lines[net]
        if len(centres) > 1:
            cell.rect("met1", min(centres), line - LINE_WIDTH / 2, max(centres), line + LINE_WIDTH / 2)
        else:
            # A single landing's met1 is too small for m1.6, so it is lengthened along its line.
            cell.rect("met1", centres[0] - LONE_LINE / 2, line - HALF - 0.03, centres[0] + LONE_LINE / 2,
                      line + HALF + 0.03)


def inner_runs(drawing, pads, outputs, nets):
    """Run each stage output along J2 from its regions to the gates it drives."""
    for net in nets:
        xs = [centre for column, centre in pads if column.gate == net]
        xs += [x1 + HALF for x1, _ in outputs[net]]
        drawing.li1(net, min(xs) - HALF, J2[0], max(xs) + HALF, J2[1])


def land_gates(cell, columns, pads):
    """Draw the gate lines and land each gate on li1, joining an inverter's fingers with a poly bar.

    pads holds (column, landing centre) pairs."""
    gate_lines(cell, [column.x for column in columns],
               ["full" if column.n and column.p else "p" if column.p else "n" for column in columns])
    for _, centre in pads:
        cell.rect("poly", centre - 0.135, PAD_LI[0], centre + 0.135, PAD_LI[1])
        cell.rect("licon1", centre - HALF, PAD[0], centre + HALF, PAD[1])
    for first, second in zip(columns, columns[1:]):
        if first.gate == second.gate:
            cell.rect("poly", first.x, PAD_LI[0], second.right, PAD_LI[1])


def contact_regions(drawing, contacts, low_straps=(), high_straps=()):
    """Contact each (x, side, net), tie the rails and join the low and high straps on met1."""
    cell = drawing.cell
    low, high = {}, {}
    for x, side, net in contacts:
        rows = N_CONTACT if side == "n" else P_CONTACT
        cell.rect("licon1", x, rows[0], x + CONTACT, rows[1])
        if net == "VGND":
            drawing.li1(net, x, 0.0, x + CONTACT, N_LI[1])
        elif net == "VPWR":
            drawing.li1(net, x, P_LI[0], x + CONTACT, HEIGHT)
        elif net in low_straps:
            drawing.li1(net, x, *N_LI[:1], x + CONTACT, N_LI[1])
            drawing.mcon(x, LOW_MCON[0])
            low.setdefault(net, []).append(x)
        elif net in high_straps:
            drawing.li1(net, x, P_LI[0], x + CONTACT, P_LI[1])
            drawing.mcon(x, HIGH_MCON[0])
            high.setdefault(net, []).append(x)
    for straps, rows in ((low, LOW_MET1), (high, HIGH_MET1)):
        for net, xs in straps.items():
            cell.rect("met1", min(xs) - 0.06, rows[0], max(xs) + CONTACT + 0.06, rows[1])
