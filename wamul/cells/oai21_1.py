# oai21_1 layout

from ..geometry.rules import RULES, value
from ..geometry.shapes import RuleError
from .devices import (CONTACT, HEIGHT, LANDING, P_TOP, Gate, diffusion, gate_lines, pin, poly_contact, round_grid,
                      template, tie_to_rail, track_x, track_y)
from .row import HIGH_MCON, HIGH_MET1, LOW_MCON, LOW_MET1

# p row: the A1 pair, B1, the A2 pair and, with two B1 fingers, B1 again. The A1 and
# A2 pairs each fold their half of the series stack about a shared VPWR or Y region.
P_ORDER = ["A1", "A1", "B1", "A2", "A2", "B1"]
P_NETS = ["VPWR", "p1", "VPWR", "Y", "p1", "Y", "VPWR"]
COLUMNS = [0.395, 0.815, 1.29, 1.795, 2.215, 2.635]
SITES = {1: 6, 2: 7}

# The n devices sit under columns 0, 2 and 4. The first island runs its n1 region under
# the short A1 column 1, so that an A1 and B1 width step has room; A2 stands alone, and
# the region after B1 is wide enough to hold the islands 0.27 um apart.
N_ISLANDS = [([0, 2], ["VGND", "n1", "Y"]), ([4], ["n1", "VGND"])]

# The VPWR region between A1 and B1 is poly.4 + poly.7 wide for the step of the p diffusion
# between them. B1's n device stays 0.015 um left of its p device, its poly jogging inside
# the contact pad, so that the first island still ends 0.27 um from the second.
N_COLUMNS = {2: 1.275}

# Contact rows, bottom of each licon. Y and p1 sit 0.04 um under the VPWR rows so that
# their li1 ends 0.17 um clear of the rail, which VPWR joins.
VPWR_ROWS = (2.255, 1.915)
Y_ROWS = (2.215, 1.875)
P1_ROWS = (2.215,)
N_ROW = 0.335

# Y climbs from its n contact to a strap under the p contacts. The p contact of Y after
# B1 sits against the A2 column, which leaves room for the B1 landing beside the climb.
Y_STRAP = (1.495, 1.665)
Y_AFTER_B1 = 3

# input contacts and the met1 line that joins a second B1 finger
A1_CONTACT, A2_CONTACT = 0.605, 1.985
LANDING_BOTTOM = 0.995
B1_LINK = 0.78
HALF = CONTACT / 2


def contact_x(region, against_right=False):
    spacing = value("licon.11a")
    if region.end == "left" or (against_right and region.end is None):
        return round_grid(region.x2 - spacing - CONTACT)
    if region.end == "right":
        return round_grid(region.x1 + spacing)
    return round_grid(region.centre - CONTACT / 2)


def contacts(cell, region, rows, against_right=False):
    """Put a licon at each row in a region, lowest first."""
    x = contact_x(region, against_right)
    for y in sorted(rows):
        cell.rect("licon1", x, y, x + CONTACT, y + CONTACT)
        region.contacts.append((x, y))


def p_rows(net, narrow):
    """The rows of a p region that fit inside the narrower finger beside it."""
    rows = {"VPWR": VPWR_ROWS, "Y": Y_ROWS, "p1": P1_ROWS}[net]
    lowest = round_grid(P_TOP - narrow + RULES["licon.5a"].pair)
    return [y for y in rows if y >= lowest - 1e-9]


def pin_tab(cell, net, x1, x2, track, row):
    """Widen an li1 run from x1 to x2 over a track point and mark the pin there."""
    x, y = track_x(track), track_y(row)
    cell.rect("li1", min(x1, x - HALF), y - HALF, max(x2, x + HALF), y + HALF)
    pin(cell, net, track, row)


def build(sizes):
    for net, counts in (("A1", (2,)), ("A2", (2,)), ("B1", (1, 2))):
        if sizes[net]["fp"] not in counts:
            drawn = " or ".join(str(count) for count in counts)
            raise ValueError(f"oai21_1: the layout draws {drawn} p fingers on {net}, not {sizes[net]['fp']}")
        if sizes[net]["fn"] != 1:
            raise ValueError(f"oai21_1: the layout draws one n finger on {net}, not {sizes[net]['fn']}")
    try:
        return draw(sizes)
    except RuleError as error:
        raise RuleError(f"oai21_1: {error}") from None


def draw(sizes):
    b1_fingers = sizes["B1"]["fp"]
    count = 4 + b1_fingers
    order, nets, xs = P_ORDER[:count], P_NETS[:count + 1], COLUMNS[:count]
    cell = template("oai21_1", SITES[b1_fingers])

    # draw the p row and contact each region inside its narrower finger
    p_gates = [Gate(net, x, sizes[net]["wn"], sizes[net]["wp"]) for net, x in zip(order, xs)]
    p_regions = diffusion(cell, "p", p_gates, [False] * len(nets))
    for index, (net, region) in enumerate(zip(nets, p_regions)):
        narrow = min(p_gates[j].wp for j in (index - 1, index) if 0 <= j < len(p_gates))
        contacts(cell, region, p_rows(net, narrow), index == Y_AFTER_B1)

    # draw the n islands with one contact low in each region
    n_regions = []
    for columns, island_nets in N_ISLANDS:
        gates = [Gate(order[index], N_COLUMNS.get(index, xs[index]), sizes[order[index]]["wn"], 0)
                 for index in columns]
        regions = diffusion(cell, "n", gates, [False] * len(island_nets))
        for region in regions:
            contacts(cell, region, [N_ROW])
        n_regions += list(zip(island_nets, regions))

    # draw gate lines, full height over the n devices, in two pieces where an n device is offset
    n_columns = {index for columns, _ in N_ISLANDS for index in columns}
    for index, x in enumerate(xs):
        if index in N_COLUMNS:
            gate_lines(cell, [x, N_COLUMNS[index]], ["p", "n"])
        else:
            gate_lines(cell, [x], ["full" if index in n_columns else "p"])

    # Land A1 and A2 on their poly bars and each B1 column on its own contact. The first B1
    # contact sits 0.055 um left of its column to keep its li1 0.17 um clear of the Y climb.
    poly_contact(cell, xs[0:2], A1_CONTACT, (A1_CONTACT - 0.08, A1_CONTACT + CONTACT + 0.08))
    poly_contact(cell, xs[3:5], A2_CONTACT, (A2_CONTACT, A2_CONTACT + CONTACT))
    cell.rect("li1", A2_CONTACT, LANDING_BOTTOM, A2_CONTACT + CONTACT, LANDING[1])
    b1_contacts = [round_grid(xs[2] - 0.055), round_grid(xs[-1] - 0.01)][:b1_fingers]
    bottom = B1_LINK if b1_fingers == 2 else LANDING_BOTTOM
    for index, x in zip((2, 5), b1_contacts):
        poly_contact(cell, [xs[index]], x, (x, x + CONTACT))
        cell.rect("li1", x, bottom, x + CONTACT, LANDING[1])

    # The A2 landing and the Y climb lie between the B1 columns, so a second B1 finger
    # joins the first on met1, under the pins.
    if b1_fingers == 2:
        for x in b1_contacts:
            cell.rect("mcon", x, B1_LINK, x + CONTACT, B1_LINK + CONTACT)
        cell.rect("met1", b1_contacts[0] - 0.06, B1_LINK - 0.03, b1_contacts[-1] + CONTACT + 0.06,
                  B1_LINK + CONTACT + 0.03)

    # tie VPWR up, gather p1 on a high met1 strap
    for net, region in zip(nets, p_regions):
        x, y = region.contacts[0]
        if net == "VPWR":
            tie_to_rail(cell, region, HEIGHT)
        elif net == "p1":
            cell.rect("li1", x, y - 0.08, x + CONTACT, y + CONTACT + 0.08)
            cell.rect("mcon", x, HIGH_MCON[0], x + CONTACT, HIGH_MCON[1])
    p1_xs = [region.contacts[0][0] for net, region in zip(nets, p_regions) if net == "p1"]
    cell.rect("met1", min(p1_xs) - 0.06, HIGH_MET1[0], max(p1_xs) + CONTACT + 0.06, HIGH_MET1[1])

    # tie VGND down, gather n1 on a low met1 strap
    for net, region in n_regions:
        x, y = region.contacts[0]
        if net == "VGND":
            tie_to_rail(cell, region, 0.0)
        elif net == "n1":
            cell.rect("li1", x, y - 0.08, x + CONTACT, y + CONTACT + 0.08)
            cell.rect("mcon", x, LOW_MCON[0], x + CONTACT, LOW_MCON[1])
    n1_xs = [region.contacts[0][0] for net, region in n_regions if net == "n1"]
    cell.rect("met1", min(n1_xs) - 0.06, LOW_MET1[0], max(n1_xs) + CONTACT + 0.06, LOW_MET1[1])

    # climb from the n contact of Y and run under the p contacts of both Y regions
    low_x, low_y = next(region.contacts[0] for net, region in n_regions if net == "Y")
    y_regions = [region for net, region in zip(nets, p_regions) if net == "Y"]
    climb = y_regions[0].contacts[0][0]
    cell.rect("li1", low_x, low_y - 0.08, climb + CONTACT, low_y + CONTACT + 0.08)
    cell.rect("li1", climb, low_y - 0.08, climb + CONTACT, Y_STRAP[1])
    for region in y_regions:
        x, y = region.contacts[-1]
        cell.rect("li1", x, Y_STRAP[0], x + CONTACT, y + CONTACT + 0.08)
    cell.rect("li1", climb, Y_STRAP[0], y_regions[-1].contacts[0][0] + CONTACT, Y_STRAP[1])

    # mark the pins, widening the li1 where a track point overhangs it
    pin(cell, "A1", 1, 3)
    pin(cell, "A2", 4, 3)
    pin_tab(cell, "B1", b1_contacts[0], b1_contacts[0] + CONTACT, 2, 3)
    x = y_regions[-1].contacts[0][0]
    pin_tab(cell, "Y", x, x + CONTACT, 5, 5)
    return cell
