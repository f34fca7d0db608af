# Kit cells

from dataclasses import dataclass

from .catalog import CATALOG, EXACT, entry

PREFIX = "sky130_fd_sc_hd__"
HEIGHT_UM = 2.72


@dataclass(frozen=True)
class KitCell:
    inputs: tuple[str, ...]
    function: dict[str, str]
    width_um: float

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(self.function)

    @property
    def area(self) -> float:
        return self.width_um * HEIGHT_UM


# The functions and widths are written out here, from the kit's LEF and data sheets, because
# the kit's Liberty must not feed what wamul characterises or compares against it.
KIT = {
    PREFIX + name: cell
    for name, cell in (
        ("inv_1", KitCell(("A",), {"Y": "!A"}, 1.38)),
        ("and2_1", KitCell(("A", "B"), {"X": "A&B"}, 2.30)),
        ("nand2_1", KitCell(("A", "B"), {"Y": "!(A&B)"}, 1.38)),
        ("or2_1", KitCell(("A", "B"), {"X": "A|B"}, 2.30)),
        ("nor2_1", KitCell(("A", "B"), {"Y": "!(A|B)"}, 1.38)),
        ("xor2_1", KitCell(("A", "B"), {"X": "(A&!B)|(!A&B)"}, 3.22)),
        ("xnor2_1", KitCell(("A", "B"), {"Y": "!((A&!B)|(!A&B))"}, 3.22)),
        ("and2b_1", KitCell(("A_N", "B"), {"X": "!A_N&B"}, 2.76)),
        ("or2b_1", KitCell(("A", "B_N"), {"X": "A|!B_N"}, 2.76)),
        ("ha_1", KitCell(("A", "B"), {"COUT": "A&B", "SUM": "(A&!B)|(!A&B)"}, 4.60)),
        ("fa_1", KitCell(("A", "B", "CIN"), dict(EXACT), 7.36)),
        ("a21oi_1", KitCell(("A1", "A2", "B1"), {"Y": "!((A1&A2)|B1)"}, 1.84)),
        ("nand2_2", KitCell(("A", "B"), {"Y": "!(A&B)"}, 2.30)),
        ("o21ai_1", KitCell(("A1", "A2", "B1"), {"Y": "!((A1|A2)&B1)"}, 1.84)),
        ("a22oi_1", KitCell(("A1", "A2", "B1", "B2"), {"Y": "!((A1&A2)|(B1&B2))"}, 2.76)),
    )
}


def is_kit(name: str) -> bool:
    return name in KIT and name not in CATALOG


def cell_entry(name: str):
    """The kit table's entry of a kit cell, or the catalog's entry of a library cell."""
    return KIT[name] if is_kit(name) else entry(name)
