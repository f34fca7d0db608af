# Study block areas

import pytest

from wamul.block.flow import read_netlist
from wamul.block.study import ROOT, StudyError, area_figures

STUDY = ROOT / "build" / "study" / "em4"
ROW_HEIGHT = 2.72

# cell widths in um: the library's from its sites (0.46 um each), the kit's from its LEF
LIBRARY_WIDTHS = {"nand2_1": 3 * 0.46, "nand2_2": 5 * 0.46, "nor2_1": 7 * 0.46, "aoi21_1": 11 * 0.46,
                  "oai21_1": 6 * 0.46, "aoi22_1": 9 * 0.46, "mfa_1": 19 * 0.46, "ama4_1": 12 * 0.46}
KIT_WIDTHS = {"sky130_fd_sc_hd__and2_1": 2.30, "sky130_fd_sc_hd__fa_1": 7.36, "sky130_fd_sc_hd__ha_1": 4.60,
              "sky130_fd_sc_hd__or2b_1": 2.76}


@pytest.mark.parametrize("side, module, widths, counts", [
    ("wamul", "wamul_array_em4", LIBRARY_WIDTHS, {"nand2_1": 14, "nand2_2": 8, "nor2_1": 77, "aoi21_1": 6,
                                                  "oai21_1": 1, "aoi22_1": 1, "mfa_1": 27, "ama4_1": 21}),
    ("kit", "kit_array_em4", KIT_WIDTHS, {"sky130_fd_sc_hd__and2_1": 85, "sky130_fd_sc_hd__fa_1": 27,
                                          "sky130_fd_sc_hd__ha_1": 8, "sky130_fd_sc_hd__or2b_1": 21}),
])
def test_array_area_is_count_times_cell_area(say, side, module, widths, counts):
    folder = STUDY / side
    assert (folder / "6_final.def").is_file(), f"no routed study block in {folder}; make study-em4 makes it"
    generated = read_netlist(folder / f"{module}.v").cells()
    cells, area, core, die, others = area_figures(folder, generated)

    # count times width times row height, worked out from the site counts
    expected = sum(count * widths[cell] * ROW_HEIGHT for cell, count in counts.items())
    assert cells == counts
    assert area == pytest.approx(expected, abs=0.01)
    assert die == pytest.approx(100 * 100)
    assert "tap" in others
    say(f"{module}: {sum(cells.values())} cells, {area:.2f} um2 against {expected:.2f} um2 from the widths, "
        f"core {core:.1f} um2, die {die:.1f} um2, others {others}")


def test_area_refuses_a_cell_that_the_def_lacks(say):
    folder = STUDY / "kit"
    generated = read_netlist(folder / "kit_array_em4.v").cells()
    generated["extra_gate"] = "sky130_fd_sc_hd__and2_1"
    with pytest.raises(StudyError, match="holds 85 sky130_fd_sc_hd__and2_1, the netlist 86"):
        area_figures(folder, generated)
    say("a netlist with one and2_1 more than the DEF is refused")
