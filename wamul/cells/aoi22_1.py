# aoi22_1 layout

from .devices import (CONTACT, GAP, PITCH, STEPPED_GAP, Gate, diffusion, gate_lines, pin, poly_contact, round_grid,
                      template, tie_and_strap, tie_to_rail, track_x)

SITES = 9
FIRST = 0.47
STACK_PITCH = 0.475
Y_STRAP = (1.495, 1.665)
Y_RISE = 1.985
P1_STRAP = 2.085

# p row: A2 x2, A1 x2, B1 x2, B2 x2 on one diffusion, alternating p1 and VPWR under the
# A fingers and p1 and Y under the B fingers; the two n stacks sit under the inner columns.
P_ORDER = ["A2", "A2", "A1", "A1", "B1", "B1", "B2", "B2"]
P_NETS = ["p1", "VPWR", "p1", "VPWR", "p1", "Y", "p1", "Y", "p1"]
N_ISLANDS = [([1, 2], ["VGND", "n1", "Y"]), ([5, 6], ["Y", "n2", "VGND"])]
BARS = {"A2": (0, 1), "A1": (2, 3), "B1": (4, 5), "B2": (6, 7)}
PIN_TRACKS = {"A2": 1, "A1": 3, "B1": 5, "B2": 7}


# Space the two gates of each n stack wider than the contacted pitch, since their bare middle
# node steps where the widths differ. The p1 region between the A and B fingers is widened
# for the step of the p diffusion from the A width to the B width.
def column(index):
    wide = sum(1 for columns, _ in N_ISLANDS if index >= columns[-1])
    stepped = STEPPED_GAP - GAP if index >= P_ORDER.index("B1") else 0.0
    return round_grid(FIRST + index * PITCH + wide * (STACK_PITCH - PITCH) + stepped)


def build(sizes):
    for net in ("A1", "A2", "B1", "B2"):
        if (sizes[net]["fn"], sizes[net]["fp"]) != (1, 2):
            raise ValueError(f"aoi22_1: the layout draws 1 n and 2 p fingers on {net}, "
                             f"not {sizes[net]['fn']} and {sizes[net]['fp']}")
    cell = template("aoi22_1", SITES)

    # draw the p row with p1 and VPWR contacts packed to the top, clear of the Y strap
    p_gates = [Gate(net, column(index), sizes[net]["wn"], sizes[net]["wp"]) for index, net in enumerate(P_ORDER)]
    placements = [("centre", 2) if net == "Y" else ("top", 1) if net == "p1" else ("top", 2) for net in P_NETS]
    p_regions = diffusion(cell, "p", p_gates, placements)

    # draw the n stacks, their inner nodes left bare
    n_regions = []
    for columns, nets in N_ISLANDS:
        gates = [Gate(P_ORDER[index], column(index), sizes[P_ORDER[index]]["wn"], 0) for index in columns]
        regions = diffusion(cell, "n", gates, [net in ("Y", "VGND") for net in nets])
        n_regions += list(zip(nets, regions))

    # draw gate lines, full height where a column has an n device
    n_columns = {index for columns, _ in N_ISLANDS for index in columns}
    gate_lines(cell, [column(index) for index in range(len(P_ORDER))],
               ["full" if index in n_columns else "p" for index in range(len(P_ORDER))])

    # join each input's fingers with a poly bar and land it on li1 at its pin
    for net, (first, last) in BARS.items():
        x = round_grid(track_x(PIN_TRACKS[net]) - CONTACT / 2)
        poly_contact(cell, [column(first), column(last)], x, (x - 0.08, x + CONTACT + 0.08))
        pin(cell, net, PIN_TRACKS[net], 3)

    # tie VPWR to its rail and gather p1 on a met1 strap
    tie_and_strap(cell, P_NETS, p_regions, "p1", P1_STRAP)

    # tie VGND to its rail
    for net, region in n_regions:
        if net == "VGND":
            tie_to_rail(cell, region, 0.0)

    # join the n drains of Y along the bottom and rise between A1 and B1 to the strap under the p row
    y_down = [region for net, region in n_regions if net == "Y"]
    low = min(region.contacts[0][1] for region in y_down) - 0.08
    high = max(region.contacts[-1][1] for region in y_down) + CONTACT + 0.08
    cell.rect("li1", y_down[0].contacts[0][0], low, y_down[-1].contacts[0][0] + CONTACT, high)
    cell.rect("li1", Y_RISE, low, Y_RISE + CONTACT, Y_STRAP[1])
    p_drains = [region for net, region in zip(P_NETS, p_regions) if net == "Y"]
    for region in p_drains:
        x = region.contacts[0][0]
        cell.rect("li1", x, Y_STRAP[0], x + CONTACT, region.contacts[-1][1] + CONTACT + 0.08)
    cell.rect("li1", Y_RISE, Y_STRAP[0], p_drains[-1].contacts[0][0] + CONTACT, Y_STRAP[1])
    pin(cell, "Y", 4, 1)
    return cell
