# SKY130 layer table

from dataclasses import dataclass


class LayerError(ValueError):
    pass


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    magic: str | None


# Magic types are None where Magic derives the type from device regions
# (diff becomes ndiff, pdiff, scnfet and so on) or regrows the layer itself.
LAYERS = {
    layer.name: layer
    for layer in (
        Layer("nwell", (64, 20), "nwell"),
        Layer("nwell.label", (64, 5), "nwell"),
        Layer("nwell.pin", (64, 16), "nwell"),
        Layer("pwell", (64, 44), "pwell"),
        Layer("pwell.label", (64, 59), "pwell"),
        Layer("pwell.pin", (122, 16), "pwell"),
        Layer("diff", (65, 20), None),
        Layer("tap", (65, 44), None),
        Layer("poly", (66, 20), "poly"),
        Layer("poly.label", (66, 5), "poly"),
        Layer("npc", (95, 20), None),
        Layer("licon1", (66, 44), None),
        Layer("li1", (67, 20), "locali"),
        Layer("li1.label", (67, 5), "locali"),
        Layer("li1.pin", (67, 16), "locali"),
        Layer("mcon", (67, 44), "viali"),
        Layer("met1", (68, 20), "metal1"),
        Layer("met1.label", (68, 5), "metal1"),
        Layer("met1.pin", (68, 16), "metal1"),
        Layer("via", (68, 44), "via1"),
        Layer("met2", (69, 20), "metal2"),
        Layer("met2.label", (69, 5), "metal2"),
        Layer("met2.pin", (69, 16), "metal2"),
        Layer("nsdm", (93, 44), None),
        Layer("psdm", (94, 20), None),
        Layer("hvtp", (78, 44), None),
        Layer("areaid.standardc", (81, 4), None),
        Layer("prBoundary", (235, 4), None),
    )
}

# drawn layer that each label or pin purpose belongs to
PURPOSE_OF = {
    "nwell.label": "nwell",
    "nwell.pin": "nwell",
    "pwell.label": "pwell",
    "pwell.pin": "pwell",
    "poly.label": "poly",
    "li1.label": "li1",
    "li1.pin": "li1",
    "met1.label": "met1",
    "met1.pin": "met1",
    "met2.label": "met2",
    "met2.pin": "met2",
}


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise LayerError(f"unknown layer '{name}' (known: {', '.join(sorted(LAYERS))})") from None
