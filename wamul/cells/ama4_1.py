# ama4_1 layout

from dataclasses import replace

from ..geometry.rules import value
from . import row as row_layout
from .devices import CONTACT, SITE, round_grid, template
from .row import (REGION, STRAP_REGION, Break, Column, Drawing, Region, contact_regions, draw_diffusion, inner_runs,
                  input_lines, inverter, join_fingers, land_gates, pin, place, rise_outputs)

# Inputs run on met1 lines in the middle band, one line each, given by the centre of their
# mcons. The inverted A and the inverted sum run on li1 just under the p contacts, ab to the
# left of the sum stage's CIN column and sumb to its right.
LINES = {"CIN": 0.865, "A": 1.195, "B": 1.53}
PIN_ROWS = {"A": 1.19, "B": 1.53, "CIN": 1.19, "SUM": 1.53, "COUT": 1.53}

# sum stage, left to right, as (gate, n device, p device), and the nets of the regions
# between its columns; the A column has no p device, and the sumb p diffusion runs on under it
SUM_STAGE = [("ab", "XMN3", "XMP3"), ("CIN", "XMN2", "XMP4"), ("A", "XMN4", None), ("B", "XMN5", "XMP5"),
             ("CIN", "XMN6", "XMP2")]
SUM_REGIONS = [("n1", "p1"), ("sumb", "sumb"), ("n2", "sumb"), ("n3", "p1")]

SERIES = {"n1", "n2", "n3"}
HIGH_STRAPS = {"p1"}


def row(sizes):
    """Regions, columns and the break, left to right."""
    items = list(reversed(inverter("ab", "COUT", "XMN8", "XMP7", sizes["XMN8"]["f"], sizes["XMP7"]["f"])))
    items += [Region("VGND", "VPWR"), Column("A", "XMN1", "XMP1"), Region("ab", "ab", STRAP_REGION, strap=True)]
    items += [Break(), Region("VGND", "VPWR")]
    for (gate, n, p), (n_net, p_net) in zip(SUM_STAGE, SUM_REGIONS + [("VGND", "VPWR")]):
        strap = n_net == "sumb"
        items.append(Column(gate, n, p))
        items.append(Region(n_net, p_net, STRAP_REGION if strap else REGION, strap=strap))
    items += inverter("sumb", "SUM", "XMN7", "XMP6", sizes["XMN7"]["f"], sizes["XMP6"]["f"])
    return items


def on_side(item, side):
    return item.n if side == "n" else item.p


def carried(items, index, side):
    """True where a region's diffusion comes on under a column that has no device on that side."""
    if index < 2 or not isinstance(items[index - 1], Column) or not isinstance(items[index - 2], Region):
        return False
    net = on_side(items[index], side)
    return on_side(items[index - 1], side) is None and net is not None and on_side(items[index - 2], side) == net


def draw_carried_diffusion(cell, items, sizes, side):
    """draw_diffusion, with a region that runs on under a deviceless column merged into the region before it."""
    merged = []
    for index, item in enumerate(items):
        if isinstance(item, Region) and carried(items, index, side):
            merged.pop()
            merged[-1] = replace(merged[-1], x2=item.x2)
            continue
        merged.append(item)
    draw_diffusion(cell, merged, sizes, side)


def place_at_break(items, extra):
    """place, with the contact of an output region at the break put where an end region's contact goes.

    The row engine contacts an output region with no column beyond it as if at the cell edge.
    Here the contact is kept beside its gate, so the break need not widen, and the output's li1
    climbs the middle band a strap region's width away from the gate instead."""
    sites = place(items, extra)
    risers = {}
    for index, item in enumerate(items):
        if isinstance(item, Region) and item.strap and index + 1 < len(items) and isinstance(items[index + 1], Break):
            left = items[index - 1]
            item.contact = round_grid(left.right + value("licon.11a"))
            risers[index] = round_grid(left.right + (STRAP_REGION - CONTACT) / 2)
    return sites, risers


def build(sizes):
    return row_layout.build("ama4_1", row, draw, sizes)


def draw(items, sizes, extra):
    sites, risers = place_at_break(items, extra)
    width = round_grid(sites * SITE)
    cell = template("ama4_1", sites)
    drawing = Drawing(cell)
    columns = [item for item in items if isinstance(item, Column)]

    # draw both diffusions and land the gates
    draw_carried_diffusion(cell, items, sizes, "n")
    draw_carried_diffusion(cell, items, sizes, "p")
    pads = [(column, column.centre) for column in columns if column.pad]
    land_gates(cell, columns, pads)

    # contact each region, tie the rails and drop the p1 contacts onto met1
    contacts = [(item.contact, side, net) for index, item in enumerate(items) if isinstance(item, Region)
                for side, net in (("n", item.n), ("p", item.p))
                if net is not None and net not in SERIES and not carried(items, index, side)]
    contact_regions(drawing, contacts, high_straps=HIGH_STRAPS)

    # run each output up its region from the n contact to the p contact
    straps = [item for item in items if isinstance(item, Region) and item.strap]
    outputs = rise_outputs(drawing, straps, width, ("ab", "sumb"), ("SUM", "COUT"),
                           {id(items[index]): x for index, x in risers.items()})

    # join inverter fingers, take the inputs to their lines and run ab and sumb along J2
    join_fingers(drawing, outputs, ("SUM", "COUT"))
    input_lines(drawing, pads, LINES)
    inner_runs(drawing, pads, outputs, ("ab", "sumb"))

    # mark the pins
    for net in ("A", "B", "CIN", "SUM", "COUT"):
        pin(drawing, net, width, PIN_ROWS[net])
    return cell
