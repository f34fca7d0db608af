# nand2_1 layout

from .devices import CONTACT, HEIGHT, Gate, diffusion, gate_lines, pin, poly_contact, template, tie_to_rail

SITES = 3
GATE_A, GATE_B = 0.415, 0.835
NECK = (0.6, 0.78)


def build(sizes):
    for net in ("A", "B"):
        if (sizes[net]["fn"], sizes[net]["fp"]) != (1, 1):
            raise ValueError(f"nand2_1: the layout draws one finger per device, not the sizes given for {net}")
    cell = template("nand2_1", SITES)
    gates = [Gate("A", GATE_A, sizes["A"]["wn"], sizes["A"]["wp"]),
             Gate("B", GATE_B, sizes["B"]["wn"], sizes["B"]["wp"])]

    # draw the n stack (Y, A, B, VGND) and the p pair (VPWR, A, Y, B, VPWR)
    n_left, _, n_right = diffusion(cell, "n", gates, [True, False, True])
    p_left, p_middle, p_right = diffusion(cell, "p", gates, [True, True, True])
    gate_lines(cell, [GATE_A, GATE_B])

    # land the inputs on li1 in the middle band
    poly_contact(cell, [GATE_A], 0.18, (0.095, 0.43))
    poly_contact(cell, [GATE_B], 1.03, (0.95, 1.285))

    # tie the sources to the rails
    tie_to_rail(cell, n_right, 0.0)
    tie_to_rail(cell, p_left, HEIGHT)
    tie_to_rail(cell, p_right, HEIGHT)

    # join the drains into Y through the neck between the inputs
    x = p_middle.contacts[0][0]
    top = p_middle.contacts[-1][1] + CONTACT
    bottom = p_middle.contacts[0][1]
    cell.rect("li1", x - 0.08, bottom - 0.08, x + CONTACT + 0.08, top + 0.08)
    low = n_left.contacts[0][1] - 0.08
    high = n_left.contacts[-1][1] + CONTACT + 0.08
    cell.rect("li1", n_left.contacts[0][0], low, NECK[1], high)
    cell.rect("li1", NECK[0], low, NECK[1], bottom - 0.08)

    pin(cell, "A", 0, 3)
    pin(cell, "B", 2, 3)
    pin(cell, "Y", 1, 1)
    return cell

