# nor2_1 layout

from ..geometry.rules import value
from ..geometry.shapes import RuleError
from .devices import (CONTACT, GAP, HEIGHT, PITCH, Gate, diffusion, gate_lines, pin, poly_contact, round_grid, strap,
                      template, tie_to_rail, track_x)

FINGERS = (3, 4)
Y_STRAP = (1.495, 1.665)
P1_STRAP = 2.085

# Widen the region between the groups where their widths differ: the stepped diffusion must run
# poly.7 past the wider gate and stay poly.4 clear of the narrower one, 0.325 um rounded up to grid.
STEPPED_GAP = 0.33


def p_nets(fingers):
    """Name the p regions: A fingers between VPWR and p1, then B fingers between p1 and Y."""
    a_side = ["p1" if (fingers - index) % 2 == 0 else "VPWR" for index in range(fingers + 1)]
    b_side = ["Y" if index % 2 else "p1" for index in range(1, fingers + 1)]
    return a_side + b_side


def build(sizes):
    fingers = sizes["A"]["fp"]
    if fingers not in FINGERS or sizes["B"]["fp"] != fingers:
        raise ValueError(f"nor2_1: the layout draws 3 or 4 p fingers on both A and B, "
                         f"not {sizes['A']['fp']} on A and {sizes['B']['fp']} on B")
    for net in ("A", "B"):
        if sizes[net]["fn"] != 1:
            raise ValueError(f"nor2_1: the layout draws one n finger on {net}, not {sizes[net]['fn']}")
    try:
        return draw(sizes, fingers)
    except RuleError as error:
        raise RuleError(f"nor2_1: {error}") from None


def draw(sizes, fingers):
    cell = template("nor2_1", 2 * fingers + 1)

    # centre the gap between the last A column and the first B column on the Y track
    length = value("poly.1a")
    matched = all(sizes["A"][key] == sizes["B"][key] for key in ("wn", "wp"))
    gap = GAP if matched else STEPPED_GAP
    centre = track_x(fingers)
    last_a = centre - gap / 2 - length
    columns = [round_grid(last_a + (index - fingers + 1) * PITCH) for index in range(fingers)]
    columns += [round_grid(last_a + length + gap + index * PITCH) for index in range(fingers)]
    order = ["A"] * fingers + ["B"] * fingers

    # draw the p row with p1 contacts packed to the top, clear of the Y strap
    # Y contacts are packed to the bottom because their li1 runs 0.08 um past the top contact,
    # which on a 1.00 um finger comes within 0.17 um of the VPWR rail.
    nets = p_nets(fingers)
    placements = {"p1": ("top", 2), "Y": ("bottom", 2), "VPWR": True}
    p_gates = [Gate(net, x, sizes[net]["wn"], sizes[net]["wp"]) for net, x in zip(order, columns)]
    p_regions = diffusion(cell, "p", p_gates, [placements[net] for net in nets])

    # draw the n pair under the middle columns: VGND, A, Y, B, VGND
    n_gates = [Gate("A", columns[fingers - 1], sizes["A"]["wn"], 0), Gate("B", columns[fingers], sizes["B"]["wn"], 0)]
    ground_left, n_drain, ground_right = diffusion(cell, "n", n_gates, [True, True, True])
    gate_lines(cell, columns, ["full" if x in (columns[fingers - 1], columns[fingers]) else "p" for x in columns])

    # join each input's fingers with a poly bar and land it one track off the centre
    for net, gate_xs, track in (("A", columns[:fingers], fingers - 1), ("B", columns[fingers:], fingers + 1)):
        contact_x = round_grid(track_x(track) - CONTACT / 2)
        poly_contact(cell, gate_xs, contact_x, (contact_x - 0.08, contact_x + CONTACT + 0.08))
        pin(cell, net, track, 3)

    # tie the sources to the rails
    tie_to_rail(cell, ground_left, 0.0)
    tie_to_rail(cell, ground_right, 0.0)
    for net, region in zip(nets, p_regions):
        if net == "VPWR":
            tie_to_rail(cell, region, HEIGHT)

    # gather p1 on a met1 strap across both groups
    p1_regions = [region for net, region in zip(nets, p_regions) if net == "p1"]
    for region in p1_regions:
        x, y = region.contacts[0]
        top = region.contacts[-1][1] + CONTACT
        cell.rect("li1", x - 0.08, min(y, P1_STRAP - CONTACT / 2), x + CONTACT + 0.08, top)
    strap(cell, p1_regions, P1_STRAP)

    # bring Y up from the n drain to the strap under the p row
    x, y = n_drain.contacts[0]
    cell.rect("li1", x, y - 0.08, x + CONTACT, Y_STRAP[1])
    y_regions = [region for net, region in zip(nets, p_regions) if net == "Y"]
    for region in y_regions:
        x_up = region.contacts[0][0]
        cell.rect("li1", x_up, Y_STRAP[0], x_up + CONTACT, region.contacts[-1][1] + CONTACT + 0.08)
    cell.rect("li1", x, Y_STRAP[0], y_regions[-1].contacts[0][0] + CONTACT, Y_STRAP[1])
    pin(cell, "Y", fingers, 1)
    return cell
