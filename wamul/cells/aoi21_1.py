# aoi21_1 layout

from .devices import (CONTACT, PITCH, Gate, diffusion, gate_lines, pin, poly_contact, round_grid, strap,
                      template, tie_and_strap, tie_to_rail)

SITES = 11
FIRST = 0.415
Y_STRAP = (1.495, 1.665)
N1_STRAP = 0.615
P1_STRAP = 2.085

# p row: A1 x3, B1 x4, A2 x3 on one diffusion, alternating VPWR and p1 under the
# A fingers and p1 and Y under B1; the n devices sit under some of the same columns.
P_ORDER = ["A1"] * 3 + ["B1"] * 4 + ["A2"] * 3
P_NETS = ["VPWR", "p1", "VPWR", "p1", "Y", "p1", "Y", "p1", "VPWR", "p1", "VPWR"]
N_ISLANDS = [([0, 1], ["n1", "Y", "n1"]), ([4], ["VGND", "Y"]), ([8, 9], ["n1", "VGND", "n1"])]


def column(index):
    return round_grid(FIRST + index * PITCH)


def build(sizes):
    for net, count in (("A1", 3), ("A2", 3), ("B1", 4)):
        if sizes[net]["fp"] != count:
            raise ValueError(f"aoi21_1: the layout draws {count} p fingers on {net}, not {sizes[net]['fp']}")
    for net, count in (("A1", 2), ("A2", 2), ("B1", 1)):
        if sizes[net]["fn"] != count:
            raise ValueError(f"aoi21_1: the layout draws {count} n fingers on {net}, not {sizes[net]['fn']}")
    cell = template("aoi21_1", SITES)

    # draw the p row with contacts packed to the top, clear of the Y strap
    p_gates = [Gate(net, column(index), sizes[net]["wn"], sizes[net]["wp"]) for index, net in enumerate(P_ORDER)]
    placements = [True if net == "Y" else ("top", 1) if net == "p1" else ("top", 2) for net in P_NETS]
    p_regions = diffusion(cell, "p", p_gates, placements)

    # draw the n islands under their columns
    n_regions = []
    for columns, nets in N_ISLANDS:
        gates = [Gate(P_ORDER[index], column(index), sizes[P_ORDER[index]]["wn"], 0) for index in columns]
        regions = diffusion(cell, "n", gates, [True] * len(nets))
        n_regions += list(zip(nets, regions))

    # draw gate lines, full height where a column has an n device
    n_columns = {index for columns, _ in N_ISLANDS for index in columns}
    gate_lines(cell, [column(index) for index in range(len(P_ORDER))],
               ["full" if index in n_columns else "p" for index in range(len(P_ORDER))])

    # join each input's fingers with a poly bar and land it on li1
    bars = {"A1": (0, 2), "B1": (3, 6), "A2": (7, 9)}
    landings = {"A1": (1.035, 0.955, 1.285, 2), "B1": (2.715, 2.635, 3.08, 6), "A2": (3.83, 3.75, 4.08, 8)}
    for net, (first, last) in bars.items():
        contact_x, x1, x2, track = landings[net]
        poly_contact(cell, [column(index) for index in range(first, last + 1)], contact_x, (x1, x2))
        pin(cell, net, track, 3)

    # tie VPWR to its rail and gather p1 on a met1 strap
    tie_and_strap(cell, P_NETS, p_regions, "p1", P1_STRAP)

    # tie VGND to its rail and gather n1 on a met1 strap
    for net, region in n_regions:
        x, y = region.contacts[0]
        if net == "VGND":
            tie_to_rail(cell, region, 0.0)
        elif net == "n1":
            cell.rect("li1", x, y - 0.08, x + CONTACT, N1_STRAP + CONTACT / 2)
    strap(cell, [region for net, region in n_regions if net == "n1"], N1_STRAP)

    # bring Y up from both n islands to the strap under the p row
    y_up = [region for net, region in n_regions if net == "Y"]
    for region in y_up:
        x, y = region.contacts[0]
        cell.rect("li1", x - 0.01, y - 0.08, x + CONTACT, Y_STRAP[1])
    for net, region in zip(P_NETS, p_regions):
        if net == "Y":
            x = region.contacts[0][0]
            cell.rect("li1", x, Y_STRAP[0], x + CONTACT, region.contacts[-1][1] + CONTACT + 0.08)
    left = y_up[0].contacts[0][0] - 0.01
    right = max(region.contacts[0][0] for net, region in zip(P_NETS, p_regions) if net == "Y") + CONTACT
    cell.rect("li1", left, Y_STRAP[0], right, Y_STRAP[1])
    pin(cell, "Y", 1, 1)
    return cell
