# ama1_1 layout

from . import row as row_layout
from .devices import SITE, round_grid, template
from .row import (REGION, STRAP_REGION, Break, Column, Drawing, Region, contact_regions, draw_diffusion, inner_runs,
                  input_lines, inverter, join_fingers, land_gates, pin, place, rise_outputs)

# Inputs run on met1 lines in the middle band, given by the centre of their mcons. The
# inverted carry and sum rise on li1 from their contacts and join just under the p contacts.
LINES = {"CIN": 0.865, "A": 1.195, "B": 1.53}
PIN_ROWS = {"A": 1.19, "B": 1.53, "CIN": 1.19, "SUM": 1.53, "COUT": 1.53}

# Carry and sum stages, left to right, as (gate, n device, p device), and the nets of the
# regions between their columns. Each stage follows one Euler path of its n and p networks
# in the schematic's series order.
CARRY_STAGE = [("B", "XMN1", "XMP1"), ("A", "XMN2", "XMP2"), ("CIN", "XMN3", "XMP3")]
CARRY_REGIONS = [("coutb", "p1"), ("n1", "coutb")]
SUM_STAGE = [("coutb", "XMN8", "XMP8"), ("CIN", "XMN7", "XMP7"), ("A", "XMN4", "XMP4"), ("B", "XMN5", "XMP5"),
             ("CIN", "XMN6", "XMP6")]
SUM_REGIONS = [("n4", "sumb"), ("sumb", "p2"), ("n2", "VPWR"), ("n3", "p2")]

SERIES = {"n1", "n2", "n3", "n4"}
HIGH_STRAPS = {"p1", "p2"}
STAGE_OUTPUTS = ("coutb", "sumb")
OUTPUTS = ("COUT", "SUM")

# The landing of the sum stage's coutb gate is moved this far left over the break, so that
# the sumb contact beside it can rise to J2 in a region of the normal width.
BREAK_LANDING = 0.10


def region(nets):
    """A region wide enough for li1 that rises from its n contact past the gate landings."""
    rising = nets[0] in STAGE_OUTPUTS
    return Region(*nets, width=STRAP_REGION if rising else REGION, strap=rising)


def row(sizes):
    """Regions, columns and the break, left to right."""
    items = list(reversed(inverter("coutb", "COUT", "XMN9", "XMP9", sizes["XMN9"]["f"], sizes["XMP9"]["f"])))
    items.append(Region("VGND", "VPWR"))
    for (gate, n, p), nets in zip(CARRY_STAGE, CARRY_REGIONS + [("VGND", "p1")]):
        items.append(Column(gate, n, p))
        items.append(region(nets))
    items += [Break(), Region("VGND", "p2")]
    for (gate, n, p), nets in zip(SUM_STAGE, SUM_REGIONS + [("VGND", "VPWR")]):
        items.append(Column(gate, n, p))
        items.append(region(nets))
    items += inverter("sumb", "SUM", "XMN10", "XMP10", sizes["XMN10"]["f"], sizes["XMP10"]["f"])
    return items


def build(sizes):
    return row_layout.build("ama1_1", row, draw, sizes)


def landings(items):
    """Centre of each padded column's gate contact, moved left where the break gives room."""
    centres = {}
    for index, item in enumerate(items):
        if isinstance(item, Column) and item.pad:
            after_break = index >= 2 and isinstance(items[index - 2], Break)
            centres[index] = round_grid(item.centre - BREAK_LANDING) if after_break else item.centre
    return centres


def draw(items, sizes, extra):
    sites = place(items, extra)
    width = round_grid(sites * SITE)
    cell = template("ama1_1", sites)
    drawing = Drawing(cell)
    columns = [item for item in items if isinstance(item, Column)]
    regions = [item for item in items if isinstance(item, Region)]
    centres = landings(items)
    pads = [(items[index], centre) for index, centre in centres.items()]

    # draw both diffusions and land the gates
    draw_diffusion(cell, items, sizes, "n")
    draw_diffusion(cell, items, sizes, "p")
    land_gates(cell, columns, pads)

    # contact each region, tie the rails and drop the high straps onto met1
    contacts = [(item.contact, side, net) for item in regions for side, net in (("n", item.n), ("p", item.p))
                if net is not None and net not in SERIES]
    contact_regions(drawing, contacts, high_straps=HIGH_STRAPS)

    # run each stage output from its contacts to J2, and each cell output up its region
    outputs = rise_outputs(drawing, regions, width, STAGE_OUTPUTS, OUTPUTS)

    # join inverter fingers, take the inputs to their lines and run coutb and sumb along J2
    join_fingers(drawing, outputs, OUTPUTS)
    input_lines(drawing, pads, LINES)
    inner_runs(drawing, pads, outputs, STAGE_OUTPUTS)

    # mark the pins
    for net in ("A", "B", "CIN", "SUM", "COUT"):
        pin(drawing, net, width, PIN_ROWS[net])
    return cell
