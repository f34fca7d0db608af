# nand2_2 layout

from .devices import (CONTACT, GAP, HEIGHT, PITCH, STEPPED_GAP, Gate, diffusion, gate_lines, pin, poly_contact,
                      round_grid, strap, template, tie_to_rail)

SITES = 5
FINGERS = 2
ORDER = ["A", "A", "B", "B"]

# The first column sits so that the Y contacts between the A fingers straddle track 0.69,
# where Y rises through the middle band and takes its pin.
FIRST = 0.405
N_NETS = ["n1", "Y", "n1", "VGND", "n1"]
P_NETS = ["VPWR", "Y", "VPWR", "Y", "VPWR"]
Y_STRAP = (1.495, 1.665)
N1_STRAP = 0.615


# Widen the VPWR region between the A and B fingers, where the p diffusion steps if A and B differ in width.
def column(index):
    widening = STEPPED_GAP - GAP if index >= FINGERS else 0.0
    return round_grid(FIRST + index * PITCH + widening)


def build(sizes):
    for net in ("A", "B"):
        for side in ("n", "p"):
            if sizes[net]["f" + side] != FINGERS:
                raise ValueError(f"nand2_2: the layout draws {FINGERS} {side} fingers on {net}, "
                                 f"not {sizes[net]['f' + side]}")
    cell = template("nand2_2", SITES)
    gates = [Gate(net, column(index), sizes[net]["wn"], sizes[net]["wp"]) for index, net in enumerate(ORDER)]

    # draw the n and p rows
    # Pack the p contacts of Y low and stop them at two, since a third brings their li1 within li.3 of
    # the VPWR rail at wp 0.98 um and over. The middle VPWR contacts are packed high to clear the Y strap.
    n_regions = diffusion(cell, "n", gates, [True] * len(N_NETS))
    p_regions = diffusion(cell, "p", gates, [True, ("bottom", 2), ("top", 2), ("bottom", 2), True])
    gate_lines(cell, [gate.x for gate in gates])

    # join each input's fingers with a poly bar and land it on li1
    poly_contact(cell, [column(0), column(1)], 0.185, (0.105, 0.435))
    poly_contact(cell, [column(2), column(3)], 1.445, (1.365, 1.695))
    pin(cell, "A", 0, 3)
    pin(cell, "B", 3, 3)

    # tie the sources to the rails
    for net, region in zip(P_NETS, p_regions):
        if net == "VPWR":
            tie_to_rail(cell, region, HEIGHT)
    tie_to_rail(cell, n_regions[N_NETS.index("VGND")], 0.0)

    # gather n1 from both stacks on a met1 strap
    n1 = [region for net, region in zip(N_NETS, n_regions) if net == "n1"]
    for region in n1:
        x, y = region.contacts[0]
        cell.rect("li1", x, y - 0.08, x + CONTACT, N1_STRAP + CONTACT / 2)
    strap(cell, n1, N1_STRAP)

    # rise Y from the n drain to the p drain between the A fingers
    n_y, p_y = n_regions[1], p_regions[1]
    x = n_y.contacts[0][0]
    cell.rect("li1", x, n_y.contacts[0][1] - 0.08, x + CONTACT, p_y.contacts[-1][1] + CONTACT + 0.08)

    # join the p drain between the B fingers along the strap under the p row
    p_far = p_regions[3]
    far_x = p_far.contacts[0][0]
    cell.rect("li1", far_x, Y_STRAP[0], far_x + CONTACT, p_far.contacts[-1][1] + CONTACT + 0.08)
    cell.rect("li1", x, Y_STRAP[0], far_x + CONTACT, Y_STRAP[1])
    pin(cell, "Y", 1, 3)
    return cell
