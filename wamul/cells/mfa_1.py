# mfa_1 layout

from . import row as row_layout
from .devices import SITE, round_grid, template
from .row import (REGION, STRAP_REGION, Break, Column, Drawing, Region, contact_regions, draw_diffusion, inner_runs,
                  input_lines, inverter, join_fingers, land_gates, pin, place, rise_outputs)

# Inputs run on met1 lines in the middle band, one line each, given by the centre of their
# mcons. The inverted carry and sum run on li1 just under the p contacts.
LINES = {"CIN": 0.865, "A": 1.195, "B": 1.53}
PIN_ROWS = {"A": 1.19, "B": 1.53, "CIN": 1.19, "SUM": 1.53, "COUT": 1.53}

# sum and carry stages, left to right, as (gate, n device, p device), and the nets of the
# regions between their columns; both follow one Euler path of the n and p networks
SUM_STAGE = [("CIN", "XMN8", "XMP8"), ("B", "XMN7", "XMP7"), ("A", "XMN6", "XMP6"), ("B", "XMN11", "XMP11"),
             ("A", "XMN10", "XMP10"), ("CIN", "XMN12", "XMP12"), ("coutb", "XMN9", "XMP9")]
SUM_REGIONS = [("ns2", "ps2"), ("ns1", "ps1"), ("sumb", "sumb"), ("ns3", "ps3"), ("sumb", "sumb"), ("ns3", "ps3")]
CARRY_STAGE = [("CIN", "XMN3", "XMP3"), ("A", "XMN1", "XMP1"), ("B", "XMN2", "XMP2"), ("A", "XMN4", "XMP4"),
               ("B", "XMN5", "XMP5")]
CARRY_REGIONS = [("coutb", "coutb"), ("nc1", "pc1"), ("VGND", "VPWR"), ("nc2", "pc2")]

SERIES = {"ns1", "ns2", "nc1", "ps1", "ps2", "pc1"}
LOW_STRAPS = {"ns3", "nc2"}
HIGH_STRAPS = {"ps3", "pc2"}


def row(sizes):
    """Regions, columns and the break, left to right."""
    items = list(reversed(inverter("sumb", "SUM", "XMN14", "XMP14", sizes["XMN14"]["f"], sizes["XMP14"]["f"])))
    items.append(Region("VGND", "VPWR"))
    for (gate, n, p), nets in zip(SUM_STAGE, SUM_REGIONS + [("VGND", "VPWR")]):
        items.append(Column(gate, n, p))
        items.append(Region(*nets, width=STRAP_REGION if nets[0] == "sumb" else REGION, strap=nets[0] == "sumb"))
    items += [Break(), Region("nc2", "pc2")]
    for (gate, n, p), nets in zip(CARRY_STAGE, CARRY_REGIONS + [("VGND", "VPWR")]):
        items.append(Column(gate, n, p))
        items.append(Region(*nets, width=STRAP_REGION if nets[0] == "coutb" else REGION, strap=nets[0] == "coutb"))
    items += inverter("coutb", "COUT", "XMN13", "XMP13", sizes["XMN13"]["f"], sizes["XMP13"]["f"])
    return items


def build(sizes):
    return row_layout.build("mfa_1", row, draw, sizes)


def draw(items, sizes, extra):
    sites = place(items, extra)
    width = round_grid(sites * SITE)
    cell = template("mfa_1", sites)
    drawing = Drawing(cell)
    columns = [item for item in items if isinstance(item, Column)]
    regions = [item for item in items if isinstance(item, Region)]

    # draw both diffusions and land the gates
    draw_diffusion(cell, items, sizes, "n")
    draw_diffusion(cell, items, sizes, "p")
    pads = [(column, column.centre) for column in columns if column.pad]
    land_gates(cell, columns, pads)

    # contact each region, tie the rails and drop the low and high straps onto met1
    contacts = [(region.contact, side, net) for region in regions for side, net in (("n", region.n), ("p", region.p))
                if net is not None and net not in SERIES]
    contact_regions(drawing, contacts, LOW_STRAPS, HIGH_STRAPS)

    # run each output up its region from the n contact to the p contact
    outputs = rise_outputs(drawing, [region for region in regions if region.strap], width, ("sumb", "coutb"),
                           ("SUM", "COUT"))

    # join inverter fingers, take the inputs to their lines and run coutb and sumb along J2
    join_fingers(drawing, outputs, ("SUM", "COUT"))
    input_lines(drawing, pads, LINES)
    inner_runs(drawing, pads, outputs, ("sumb", "coutb"))

    # mark the pins
    for net in ("A", "B", "CIN", "SUM", "COUT"):
        pin(drawing, net, width, PIN_ROWS[net])
    return cell


