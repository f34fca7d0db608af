# Cells of the release

from dataclasses import dataclass

from ..model.tables import functions, read_tables


@dataclass(frozen=True)
class Entry:
    name: str
    inputs: tuple
    outputs: tuple
    function: dict
    transistors: int
    kit: str
    built: bool


SUPPLY_PORTS = ("VGND", "VNB", "VPB", "VPWR")

# Derive the adder functions from the transcribed truth tables
TABLES = read_tables()
EXACT, AMA1, AMA4 = (functions(TABLES[name]) for name in ("exact", "ama1", "ama4"))

CATALOG = {
    entry.name: entry
    for entry in (
        Entry("mfa_1", ("A", "B", "CIN"), ("COUT", "SUM"), dict(EXACT), 28, "sky130_fd_sc_hd__fa_1", True),
        Entry("ama1_1", ("A", "B", "CIN"), ("COUT", "SUM"), dict(AMA1), 20, "sky130_fd_sc_hd__fa_1", True),
        Entry("ama4_1", ("A", "B", "CIN"), ("COUT", "SUM"), dict(AMA4), 15, "sky130_fd_sc_hd__fa_1", True),
        Entry("nand2_1", ("A", "B"), ("Y",), {"Y": "!(A&B)"}, 4, "sky130_fd_sc_hd__nand2_1", True),
        Entry("aoi21_1", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1&A2)|B1)"}, 6, "sky130_fd_sc_hd__a21oi_1", True),
        Entry("mfa_2", ("A", "B", "CIN"), ("COUT", "SUM"), dict(EXACT), 28, "sky130_fd_sc_hd__fa_2", False),
        Entry("nand2_2", ("A", "B"), ("Y",), {"Y": "!(A&B)"}, 4, "sky130_fd_sc_hd__nand2_2", True),
        Entry("nor2_1", ("A", "B"), ("Y",), {"Y": "!(A|B)"}, 4, "sky130_fd_sc_hd__nor2_1", True),
        Entry("oai21_1", ("A1", "A2", "B1"), ("Y",), {"Y": "!((A1|A2)&B1)"}, 6, "sky130_fd_sc_hd__o21ai_1", True),
        Entry("aoi22_1", ("A1", "A2", "B1", "B2"), ("Y",), {"Y": "!((A1&A2)|(B1&B2))"}, 8, "sky130_fd_sc_hd__a22oi_1", True),
        Entry("maji_1", ("A", "B", "C"), ("Y",), {"Y": "!((A&B)|(A&C)|(B&C))"}, 10, "sky130_fd_sc_hd__maj3_1", False),
    )
}


class UnknownCell(KeyError):
    pass


def entry(name):
    try:
        return CATALOG[name]
    except KeyError:
        raise UnknownCell(f"unknown cell '{name}' (known: {', '.join(CATALOG)})") from None


def ports(name):
    cell = entry(name)
    return cell.inputs + SUPPLY_PORTS + cell.outputs
