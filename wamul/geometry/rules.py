# SKY130 drawing rules used by the generators

from dataclasses import dataclass


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layer: str
    value: float
    other: str | None = None
    pair: float | None = None
    pair_kind: str | None = None
    where: str | None = None
    unless: str | None = None
    text: str = ""


# Values are the SKY130 periodic table of rules, in um (areas in um2).
# "model.w" is the project's own: libs.tech/combined has no nfet_01v8
# model under 0.42 um at L 0.15 um, so no finger may be narrower.
RULE_LIST = [
    Rule("difftap.1", "width", "diff", 0.15, text="diff width"),
    Rule("poly.1a", "width", "poly", 0.15, text="poly width"),
    Rule("li.1", "width", "li1", 0.17, text="li1 width"),
    Rule("m1.1", "width", "met1", 0.14, text="met1 width"),
    Rule("m2.1", "width", "met2", 0.14, text="met2 width"),
    Rule("nwell.1", "width", "nwell", 0.84, text="nwell width"),
    Rule("nsd.1", "width", "nsdm", 0.38, text="nsdm width"),
    Rule("psd.1", "width", "psdm", 0.38, text="psdm width"),
    Rule("hvtp.1", "width", "hvtp", 0.38, text="hvtp width"),
    Rule("npc.1", "width", "npc", 0.27, text="npc width"),
    Rule("licon.1", "exact", "licon1", 0.17, text="licon size"),
    Rule("ct.1", "exact", "mcon", 0.17, text="mcon size"),
    Rule("via.1a", "exact", "via", 0.15, text="via size"),
    Rule("difftap.3", "spacing", "diff", 0.27, text="diff spacing"),
    Rule("poly.2", "spacing", "poly", 0.21, text="poly spacing"),
    Rule("li.3", "spacing", "li1", 0.17, text="li1 spacing"),
    Rule("m1.2", "spacing", "met1", 0.14, text="met1 spacing"),
    Rule("m2.2", "spacing", "met2", 0.14, text="met2 spacing"),
    Rule("licon.2", "spacing", "licon1", 0.17, text="licon spacing"),
    Rule("ct.2", "spacing", "mcon", 0.19, text="mcon spacing"),
    Rule("via.2", "spacing", "via", 0.17, text="via spacing"),
    Rule("nwell.2a", "spacing", "nwell", 1.27, text="nwell spacing"),
    Rule("nsd.2", "spacing", "nsdm", 0.38, text="nsdm spacing"),
    Rule("psd.2", "spacing", "psdm", 0.38, text="psdm spacing"),
    Rule("hvtp.2", "spacing", "hvtp", 0.38, text="hvtp spacing"),
    Rule("npc.2", "spacing", "npc", 0.27, text="npc spacing"),
    Rule("licon.5a", "enclosure", "licon1", 0.04, other="diff", pair=0.06,
         pair_kind="opposite", where="diff", text="diff enclosure of licon (licon.5c: 0.06 on two opposite sides)"),
    Rule("licon.8", "enclosure", "licon1", 0.05, other="poly", pair=0.08,
         pair_kind="opposite", where="poly", text="poly enclosure of licon (licon.8a: 0.08 on two opposite sides)"),
    # The KLayout deck flags li.5 and m1.5 only where two short enclosure
    # edges meet at a corner, so a full margin on both sides of one axis holds.
    Rule("li.5", "enclosure", "licon1", 0.0, other="li1", pair=0.08,
         pair_kind="opposite", text="li1 enclosure of licon (0.08 on two opposite sides)"),
    Rule("licon.15", "enclosure", "licon1", 0.10, other="npc", where="poly",
         text="npc enclosure of poly licon"),
    Rule("ct.4", "enclosure", "mcon", 0.0, other="li1", text="li1 enclosure of mcon"),
    Rule("m1.4", "enclosure", "mcon", 0.03, other="met1", pair=0.06,
         pair_kind="opposite", text="met1 enclosure of mcon (m1.5: 0.06 on two opposite sides)"),
    Rule("via.4a", "enclosure", "via", 0.055, other="met1", pair=0.085,
         pair_kind="adjacent", text="met1 enclosure of via (via.5a: 0.085 on two adjacent sides)"),
    Rule("m2.4", "enclosure", "via", 0.055, other="met2", pair=0.085,
         pair_kind="adjacent", text="met2 enclosure of via (m2.5: 0.085 on two adjacent sides)"),
    Rule("difftap.8", "enclosure", "diff", 0.18, other="nwell", where="psdm",
         text="nwell enclosure of p diffusion"),
    Rule("nsd.5a", "enclosure", "diff", 0.125, other="nsdm", where="nsdm",
         text="nsdm enclosure of n diffusion"),
    Rule("psd.5a", "enclosure", "diff", 0.125, other="psdm", where="psdm",
         text="psdm enclosure of p diffusion"),
    Rule("licon.14", "separation", "licon1", 0.19, other="diff", where="poly",
         text="poly licon to diff spacing"),
    Rule("poly.4", "separation", "poly", 0.075, other="diff", unless="diff",
         text="poly to diff spacing"),
    Rule("difftap.9", "separation", "diff", 0.34, other="nwell", where="nsdm",
         text="n diffusion to nwell spacing"),
    Rule("li.6", "area", "li1", 0.0561, text="li1 area"),
    Rule("m1.6", "area", "met1", 0.083, text="met1 area"),
    Rule("poly.7", "source", "diff", 0.25, other="poly", text="diff extension past gate"),
    Rule("poly.8", "endcap", "poly", 0.13, other="diff", text="poly extension past diff"),
    Rule("licon.11a", "device", "licon1", 0.05, text="diff licon to gate spacing in standard cells"),
    Rule("model.w", "device", "diff", 0.42, text="finger width with a model in libs.tech/combined"),
]

RULES = {rule.name: rule for rule in RULE_LIST}


def value(name):
    return RULES[name].value
