# Row template and device generators

from dataclasses import dataclass, field

from ..geometry.rules import RULES, value
from ..geometry.shapes import Cell, RuleError, nm
from .catalog import ports

SITE = 0.46
HEIGHT = 2.72
RAIL = 0.48
LI_RAIL = 0.17
N_BOTTOM = 0.235
P_TOP = 2.485
PAD_Y = 1.16
TRACK_X0, TRACK_PITCH_X = 0.23, 0.46
TRACK_Y0, TRACK_PITCH_Y = 0.17, 0.34
N_MAX, P_MAX = 0.65, 1.00
CONTACT = value("licon.1")

# input landings on li1 in the middle band
LANDING = (1.075, 1.325)

# Diffusion contacts stay one li1 space and one li.5 margin clear of the
# input landings, which fill the middle band from 1.075 to 1.325 um.
N_CONTACT_TOP = 0.825
P_CONTACT_BOTTOM = 1.575

# contacted source or drain at the end of a row and between two gates
END_REGION = round(value("licon.5a") + CONTACT + value("licon.11a"), 3)
GAP = round(2 * value("licon.11a") + CONTACT, 3)
PITCH = round(value("poly.1a") + GAP, 3)

# a region between gates of different widths, whose diffusion steps poly.4 from the narrower
# gate and must still run poly.7 past the wider one
STEPPED_GAP = round(value("poly.4") + value("poly.7"), 3)


def round_grid(x):
    return round(x * 200) / 200


def template(name, sites):
    width = round_grid(sites * SITE)
    cell = Cell(name, nm(width), nm(HEIGHT), ports=ports(name))

    # draw supply rails, li1 under met1, mcon on every site
    for y in (0.0, HEIGHT):
        cell.rect("met1", 0, y - RAIL / 2, width, y + RAIL / 2)
        cell.rect("li1", 0, y - LI_RAIL / 2, width, y + LI_RAIL / 2)
        for site in range(sites):
            x = TRACK_X0 + site * TRACK_PITCH_X
            cell.rect("mcon", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    # draw wells, implant bands and markers across the whole width
    cell.rect("nwell", -0.19, 1.305, width + 0.19, 2.91)
    cell.rect("nsdm", 0, -0.19, width, 1.015)
    cell.rect("psdm", 0, 1.355, width, 2.91)
    cell.rect("hvtp", 0, 1.25, width, HEIGHT)
    cell.rect("npc", 0, 0.975, width, 1.345)
    cell.rect("areaid.standardc", 0, 0, width, HEIGHT)
    cell.rect("prBoundary", 0, 0, width, HEIGHT)

    # label supplies, body ties on the wells
    x = TRACK_X0
    half = CONTACT / 2
    cell.rect("met1.pin", 0, -RAIL / 2, width, RAIL / 2)
    cell.rect("met1.pin", 0, HEIGHT - RAIL / 2, width, HEIGHT + RAIL / 2)
    cell.label("met1.label", "VGND", x - half, -half, x + half, half, port=cell.port("VGND"))
    cell.label("met1.label", "VPWR", x - half, HEIGHT - half, x + half, HEIGHT + half, port=cell.port("VPWR"))
    cell.rect("nwell.pin", x - half, HEIGHT - half, x + half, HEIGHT + half)
    cell.label("nwell.label", "VPB", x - half, HEIGHT - half, x + half, HEIGHT + half, port=cell.port("VPB"))
    cell.rect("pwell.pin", x - half, -half, x + half, half)
    cell.label("pwell.label", "VNB", x - half, -half, x + half, half, port=cell.port("VNB"))
    return cell


@dataclass
class Gate:
    net: str
    x: float
    wn: float
    wp: float


@dataclass
class Region:
    side: str
    x1: float
    x2: float
    y1: float
    y2: float
    end: str | None = None
    contacts: list = field(default_factory=list)

    @property
    def centre(self):
        return round_grid((self.x1 + self.x2) / 2)


def check_finger(width, side):
    limit = value("model.w")
    top = N_MAX if side == "n" else P_MAX
    if width < limit - 1e-9:
        raise RuleError(f"model.w: {side} finger {width:.3f} um under {limit} um (no model in libs.tech/combined)")
    if width > top + 1e-9:
        raise RuleError(f"template: {side} finger {width:.3f} um over the {top} um that the row holds")


def diffusion(cell, side, gates, contacted):
    """Draw one side's diffusion under the gates; contacted gives each region's contact placement."""
    length = value("poly.1a")
    if len(contacted) != len(gates) + 1:
        raise ValueError("one region flag per source or drain, gates + 1 in all")
    widths = [gate.wn if side == "n" else gate.wp for gate in gates]
    for width in widths:
        check_finger(width, side)

    # find the region edges between gates
    edges = [round_grid(gates[0].x - END_REGION), gates[0].x]
    for left, right in zip(gates, gates[1:]):
        gap = right.x - left.x - length
        if gap < value("poly.2") - 1e-9:
            raise RuleError(f"poly.2: gates at {left.x} and {right.x} closer than {value('poly.2')} um")
        edges += [round_grid(left.x + length), right.x]
    edges += [round_grid(gates[-1].x + length), round_grid(gates[-1].x + length + END_REGION)]
    spans = [(edges[2 * index], edges[2 * index + 1]) for index in range(len(gates) + 1)]

    regions = []
    for index, (x1, x2) in enumerate(spans):
        neighbours = [widths[j] for j in (index - 1, index) if 0 <= j < len(widths)]
        height = max(neighbours)
        y1, y2 = (N_BOTTOM, N_BOTTOM + height) if side == "n" else (P_TOP - height, P_TOP)
        end = "left" if index == 0 else "right" if index == len(gates) else None
        region = Region(side, x1, x2, y1, y2, end)
        outer_gate = end is not None
        if contacted[index] and x2 - x1 < (END_REGION if outer_gate else GAP) - 1e-9:
            raise RuleError(f"licon.11a: contacted region {x2 - x1:.3f} um wide at x {x1}")
        if not contacted[index] and x2 - x1 < value("poly.7") - 1e-9:
            raise RuleError(f"poly.7: diffusion {x2 - x1:.3f} um past the gate at x {x1}")
        regions.append(region)

    # draw the gate and region rectangles
    for gate, width in zip(gates, widths):
        y1, y2 = (N_BOTTOM, N_BOTTOM + width) if side == "n" else (P_TOP - width, P_TOP)
        cell.rect("diff", gate.x, y1, gate.x + length, y2)
    for index, region in enumerate(regions):
        neighbour_widths = [widths[j] for j in (index - 1, index) if 0 <= j < len(widths)]
        if len(set(neighbour_widths)) > 1:
            _stepped_region(cell, region, index, widths)
        else:
            cell.rect("diff", region.x1, region.y1, region.x2, region.y2)

    # draw contacts up the contacted regions
    for region, placement in zip(regions, contacted):
        if placement:
            _contacts(cell, region, placement)
    return regions


def _stepped_region(cell, region, index, widths):
    # Keep the step back from the narrower gate so that its poly does not run beside the wider diffusion.
    # The region must be STEPPED_GAP wide for the diffusion to run poly.7 past the wider gate.
    left_width, right_width = widths[index - 1], widths[index]
    step = value("poly.4")
    low = min(left_width, right_width)
    if left_width < right_width:
        wide = (region.x1 + step, region.x2)
    else:
        wide = (region.x1, region.x2 - step)
    if region.side == "n":
        cell.rect("diff", region.x1, region.y1, region.x2, N_BOTTOM + low)
    else:
        cell.rect("diff", region.x1, P_TOP - low, region.x2, region.y2)
    cell.rect("diff", wide[0], region.y1, wide[1], region.y2)


def _contacts(cell, region, placement):
    """Stack contacts up a region: True fills it, ("top" or "bottom", count) packs them to one end."""
    height = region.y2 - region.y1
    margin = RULES["licon.5a"].pair
    room = max(int((height - 2 * margin + CONTACT) // (2 * CONTACT) + 1e-9), 1)
    end, count = ("centre", room) if placement is True else placement
    if count > room:
        raise RuleError(f"licon.5c: {count} contacts do not fit the {height:.3f} um region at x {region.x1}")
    span = (2 * count - 1) * CONTACT
    if end == "top":
        y = region.y2 - margin - span
    elif end == "bottom":
        y = region.y1 + margin
    else:
        y = region.y1 + (height - span) / 2
    y = round_grid(y)

    # keep the stack clear of the input landings in the middle band
    if region.side == "n":
        y = min(y, N_CONTACT_TOP - span)
    else:
        y = max(y, P_CONTACT_BOTTOM)
    if y < region.y1 + margin - 1e-9 or y + span > region.y2 - margin + 1e-9:
        raise RuleError(f"licon.5c: contacts do not fit the {height:.3f} um region at x {region.x1}")

    # put end contacts at the gate spacing, interior ones in the middle
    spacing = value("licon.11a")
    if region.end == "left":
        x = round_grid(region.x2 - spacing - CONTACT)
    elif region.end == "right":
        x = round_grid(region.x1 + spacing)
    else:
        x = round_grid(region.centre - CONTACT / 2)
    for _ in range(count):
        cell.rect("licon1", x, y, x + CONTACT, y + CONTACT)
        region.contacts.append((x, y))
        y = round_grid(y + 2 * CONTACT)


def gate_lines(cell, xs, extents=None):
    """Draw each gate line: across both rows, or over one row up to the middle band."""
    length = value("poly.1a")
    endcap = value("poly.8")
    pad_low = PAD_Y - CONTACT / 2 - RULES["licon.8"].pair
    pad_high = PAD_Y + CONTACT / 2 + RULES["licon.8"].pair
    for index, x in enumerate(xs):
        extent = extents[index] if extents else "full"
        bottom = N_BOTTOM - endcap if extent in ("full", "n") else pad_low
        top = P_TOP + endcap if extent in ("full", "p") else pad_high
        cell.rect("poly", x, round_grid(bottom), x + length, round_grid(top))


def poly_contact(cell, gate_xs, contact_x, landing):
    """Draw a poly contact in the middle band with its li1 landing.

    The pad joins the gates at gate_xs, and the landing runs from landing[0] to landing[1]."""
    length = value("poly.1a")
    side = value("licon.8")
    end = RULES["licon.8"].pair
    x1 = min(min(gate_xs), contact_x - side)
    x2 = max(max(gate_xs) + length, contact_x + CONTACT + side)
    cell.rect("poly", x1, PAD_Y - CONTACT / 2 - end, x2, PAD_Y + CONTACT / 2 + end)
    contact = cell.rect("licon1", contact_x, PAD_Y - CONTACT / 2, contact_x + CONTACT, PAD_Y + CONTACT / 2)
    cell.rect("li1", landing[0], LANDING[0], landing[1], LANDING[1])
    return contact


def track_x(index):
    return round_grid(TRACK_X0 + index * TRACK_PITCH_X)


def track_y(index):
    return round_grid(TRACK_Y0 + index * TRACK_PITCH_Y)


def pin(cell, net, track, row):
    """Mark a signal pin on li1 at a track point; li1 must already cover it."""
    x, y = track_x(track), track_y(row)
    half = CONTACT / 2
    cell.rect("li1.pin", x - half, y - half, x + half, y + half)
    cell.label("li1.label", net, x - half, y - half, x + half, y + half, port=cell.port(net))


def tie_to_rail(cell, region, rail):
    """Run li1 from a region's contacts to the rail at height rail."""
    x = region.contacts[0][0]
    if rail == 0.0:
        cell.rect("li1", x, rail, x + CONTACT, region.contacts[-1][1] + CONTACT + 0.08)
    else:
        cell.rect("li1", x, region.contacts[0][1] - 0.08, x + CONTACT, rail)


def tie_and_strap(cell, nets, regions, strap_net, y):
    """Tie each VPWR region of a p row to its rail and gather the regions of strap_net on a met1
    strap at height y, each climbing to it on li1 from the top of its contact stack."""
    for net, region in zip(nets, regions):
        x = region.contacts[0][0]
        if net == "VPWR":
            tie_to_rail(cell, region, HEIGHT)
        elif net == strap_net:
            top = region.contacts[-1][1] + CONTACT
            cell.rect("li1", x - 0.08, y - CONTACT / 2, x + CONTACT + 0.08, top)
    strap(cell, [region for net, region in zip(nets, regions) if net == strap_net], y)


def strap(cell, regions, y):
    """Join the contact stacks of several regions on met1 at height y.

    An li1 strap would cross the ties of the regions in between to a rail, so the
    strap drops an mcon on each region and runs over them on met1."""
    half = CONTACT / 2
    xs = [region.contacts[0][0] for region in regions]
    for x in xs:
        cell.rect("mcon", x, y - half, x + CONTACT, y + half)
    cell.rect("met1", min(xs) - 0.03, y - half - 0.06, max(xs) + CONTACT + 0.03, y + half + 0.06)


def folded_stack(cell, side, x, stack, width, fingers, strap_y, outer, rail):
    """Draw a series stack folded into parallel copies, mirrored so that they share rail regions.

    stack names the gates from the outer node to the rail; outer and rail name those nodes.
    The internal nodes of every copy are strapped so that LVS merges the copies."""
    if fingers < 1:
        raise ValueError("a folded stack needs at least one finger")
    order = []
    for copy in range(fingers):
        order += list(stack) if copy % 2 == 0 else list(reversed(stack))
    nets = [outer]
    for copy in range(fingers):
        inner = [f"{outer}_{stack[index]}" for index in range(len(stack) - 1)]
        path = inner + [rail] if copy % 2 == 0 else list(reversed(inner)) + [outer]
        nets += path
    gates = [Gate(net, round_grid(x + index * PITCH), width if side == "n" else 0,
                  width if side == "p" else 0) for index, net in enumerate(order)]
    regions = diffusion(cell, side, gates, [True] * len(nets))
    by_net = {}
    for net, region in zip(nets, regions):
        by_net.setdefault(net, []).append(region)

    # strap each internal node across the copies
    for net, group in by_net.items():
        if net not in (outer, rail):
            for region in group:
                x0, y0 = region.contacts[0]
                top = region.contacts[-1][1] + CONTACT
                low = min(y0 - 0.08, strap_y - CONTACT / 2)
                high = max(top + 0.08, strap_y + CONTACT / 2)
                cell.rect("li1", x0, low, x0 + CONTACT, high)
            if len(group) > 1:
                strap(cell, group, strap_y)
    return gates, by_net
