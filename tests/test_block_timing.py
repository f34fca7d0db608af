# Timing and area of the routed library block

import re
from collections import Counter
from dataclasses import replace
from pathlib import Path

import pytest

from wamul.block.netlist import arrays, counts
from wamul.block.timing import (FiguresError, TimingError, block_figures, print_figures, print_path, read_lef,
                                read_report, worst, worst_paths)
from wamul.views.liberty_reader import find_cell, output_pins, read_liberty, table_value, timings

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "lib"
CASES = ROOT / "tests" / "cases"
REPORT = ROOT / "tests" / "fixtures" / "sta_lib_block_tt.rpt"
SMALL_DEF = CASES / "lib_block_small.def.txt"
SMALL_LEFS = (CASES / "lib_block_small_library.lef", CASES / "lib_block_small_kit.lef")
TOLERANCE = 0.02
# OpenSTA takes the driver slew of an RC net at the effective capacitance, which lies below the
# total load the report shows, so the slew is held more loosely than the delay.
SLEW_TOLERANCE = 0.05
RUNS = {}


def routed():
    netlist = ROUTED / "6_final.v"
    assert netlist.is_file(), f"{netlist} is missing; `make block` makes the routed library block"
    return ROUTED


def run(corner, tmp_path_factory, say):
    """Time the routed block once per corner for the whole module."""
    folder = routed()
    if corner not in RUNS:
        out = tmp_path_factory.mktemp("timing")
        say(f"sta on {folder} at {corner}, run folder {out / corner}")
        RUNS[corner] = (worst_paths(folder, corner, out), out / corner)
    return RUNS[corner]


def report_text():
    # the captured log named the checkout that it ran in, which the fixture holds as CHECKOUT
    return REPORT.read_text().replace("CHECKOUT/", f"{ROOT}/")


def captured(tmp_path):
    path = tmp_path / "captured.log"
    path.write_text(report_text())
    return path


def refused(tmp_path, text, say):
    log = tmp_path / "sta.log"
    log.write_text(text)
    with pytest.raises(TimingError) as caught:
        read_report(log, "tt")
    say(f"refused: {caught.value}")
    return str(caught.value)


def path_blocks(section):
    """Split the text of one paths section into its path blocks."""
    head, *blocks = re.split(r"(?=^Startpoint:)", section, flags=re.M)
    return head, blocks


# Routed block at tt and ss

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_routed_block_worst_paths(corner, tmp_path_factory, say):
    paths, _ = run(corner, tmp_path_factory, say)
    library = ROOT / "liberty" / f"wamul_{corner}.lib"
    assert sorted(paths) == ["em1", "em4"]
    for array, path in paths.items():
        say(f"{array} {corner}: {path.arrival:.5f} ns from {path.start} to {path.end}, {len(path.stages)} stages")
        assert re.fullmatch(r"[ab]\[[0-7]\]", path.start)
        assert re.fullmatch(rf"p_{array}\[\d+\]", path.end)
        assert path.stages and 1 < path.arrival < 30
        for stage in path.stages:
            if stage.cell.startswith("sky130_fd_sc_hd__"):
                assert stage.liberty.name.startswith(f"sky130_fd_sc_hd__{corner}_"), stage
            else:
                assert stage.liberty.resolve() == library.resolve(), stage
                assert stage.instance.startswith(f"{array}_"), stage
        print_path(path)


def test_ss_is_slower_than_tt(tmp_path_factory, say):
    tt, _ = run("tt", tmp_path_factory, say)
    ss, _ = run("ss", tmp_path_factory, say)
    for array in tt:
        say(f"{array}: tt {tt[array].arrival:.3f} ns, ss {ss[array].arrival:.3f} ns")
        assert ss[array].arrival > 1.2 * tt[array].arrival


def test_stage_delays_add_up_to_the_arrival(tmp_path_factory, say):
    paths, _ = run("tt", tmp_path_factory, say)
    for array, path in paths.items():
        terms = [path.input_delay, *(value for stage in path.stages for value in (stage.wire, stage.delay)),
                 path.output_wire]
        total = sum(terms)
        say(f"{array}: {len(terms)} delays add up to {total:.5f} ns, arrival {path.arrival:.5f} ns")
        # allow half a unit of the report's fifth decimal for each rounded figure, the arrival's own included
        assert total == pytest.approx(path.arrival, abs=0.5e-5 * (len(terms) + 1))
        assert path.stages[-1].arrival + path.output_wire == pytest.approx(path.arrival, abs=0.5e-5 * 3)


def arcs(liberty, stage):
    """Look up the delay and slew of the stage's edge and of the other edge in every arc whose sense fits the edges."""
    pin = [pin for pin in output_pins(find_cell(liberty, stage.cell)) if pin.name == stage.output_pin]
    assert len(pin) == 1, f"{stage.cell} has no output pin {stage.output_pin}"
    other = "fall" if stage.edge == "rise" else "rise"
    found = []
    for arc in timings(pin[0]):
        if stage.input_pin not in arc.related_pins:
            continue
        same = stage.input_edge == stage.edge
        if (arc.timing_sense == "positive_unate" and not same) or (arc.timing_sense == "negative_unate" and same):
            continue
        tables = arc.tables
        found.append((table_value(tables[f"cell_{stage.edge}"], stage.input_slew, stage.load),
                      table_value(tables[f"cell_{other}"], stage.input_slew, stage.load),
                      table_value(tables[f"{stage.edge}_transition"], stage.input_slew, stage.load),
                      table_value(tables[f"{other}_transition"], stage.input_slew, stage.load)))
    return found


def inside(liberty, stage):
    table = timings([pin for pin in output_pins(find_cell(liberty, stage.cell)) if pin.name == stage.output_pin][0])[0]
    grid = table.tables["cell_rise"]
    return grid.index_1[0] <= stage.input_slew <= grid.index_1[-1] and grid.index_2[0] <= stage.load <= grid.index_2[-1]


def test_stage_delay_matches_the_liberty_table(tmp_path_factory, say):
    paths, _ = run("tt", tmp_path_factory, say)
    path = paths["em1"]
    library = ROOT / "liberty" / "wamul_tt.lib"
    liberty = read_liberty(library)

    # Pick a library stage inside the grid whose edges differ by twice the tolerances. Its driver must
    # be a library cell too, so that the input slew is measured at the library's own thresholds.
    chosen = None
    for before, stage in zip(path.stages, path.stages[1:]):
        if stage.liberty.resolve() != library.resolve() or before.liberty.resolve() != library.resolve():
            continue
        if not inside(liberty, stage):
            continue
        found = arcs(liberty, stage)
        if len(found) != 1:
            continue
        delay, other, slew, other_slew = found[0]
        if abs(other - delay) > 2 * TOLERANCE * delay and abs(other_slew - slew) > 2 * SLEW_TOLERANCE * slew:
            chosen = stage, found[0]
            break
    assert chosen, "no stage of the em1 path fits the check"
    stage, (delay, other, slew, other_slew) = chosen
    say(f"{stage.instance} ({stage.cell}) {stage.input_pin} {stage.input_edge} to {stage.output_pin} {stage.edge}: "
        f"input slew {stage.input_slew} ns, load {stage.load} pF")
    say(f"  delay: sta {stage.delay:.5f} ns, table {delay:.5f} ns ({other:.5f} ns for the other edge)")
    say(f"  slew: sta {stage.slew:.5f} ns, table {slew:.5f} ns ({other_slew:.5f} ns for the other edge)")
    assert delay == pytest.approx(stage.delay, rel=TOLERANCE)
    assert slew == pytest.approx(stage.slew, rel=SLEW_TOLERANCE)

    # the check must tell the edges apart and see a factor of 2
    assert other != pytest.approx(stage.delay, rel=TOLERANCE)
    assert other_slew != pytest.approx(stage.slew, rel=SLEW_TOLERANCE)
    assert 2 * delay != pytest.approx(stage.delay, rel=TOLERANCE)


def test_stage_load_matches_the_spef_and_pin_caps(tmp_path_factory, say):
    paths, _ = run("tt", tmp_path_factory, say)
    folder = routed()
    liberty = read_liberty(ROOT / "liberty" / "wamul_tt.lib")
    stage = next(stage for stage in paths["em1"].stages[1:] if stage.instance.startswith("em1_"))

    # find the net that the stage drives
    netlist = (folder / "6_final.v").read_text()
    body = re.search(rf"^\s*\S+\s+{re.escape(stage.instance)}\s*\((.*?)\);", netlist, re.M | re.S)
    net = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body[1]))[stage.output_pin]
    spef = (folder / "6_final.spef").read_text()
    names = dict(re.findall(r"^(\*\d+) (\S+)$", spef, re.M))
    nets = set(re.findall(r"^\*D_NET (\*\d+) ", spef, re.M))
    index = next(key for key, name in names.items() if name == net and key in nets)
    block = re.search(rf"^\*D_NET {re.escape(index)} (\S+)\n(.*?)^\*END", spef, re.M | re.S)

    # wire cap plus the edge's capacitance of every load pin
    total = float(block[1])
    edge = f"{stage.edge}_capacitance"
    loads = re.findall(r"^\*I (\*\d+):(\w+) I \*D (\S+)", block[2], re.M)
    assert not re.search(r"^\*P ", block[2], re.M), f"{net} reaches an output port, whose load is not summed here"
    for _, pin_name, cell in loads:
        pin = find_cell(liberty, cell).subgroups("pin", pin_name)[0]
        total += float(pin.attributes[edge])
    say(f"{stage.instance}/{stage.output_pin} drives {net}: wire {float(block[1]):.5f} pF and {len(loads)} pins, "
        f"{total:.5f} pF; sta {stage.load:.5f} pF")
    assert loads
    assert total == pytest.approx(stage.load, rel=0.005)


def test_routed_run_folder_holds_the_log(tmp_path_factory, say):
    _, folder = run("tt", tmp_path_factory, say)
    log = folder / "sta.log"
    say(f"log {log}, {len(log.read_text().splitlines())} lines")
    assert "wamul section end" in log.read_text()


# Report reader

def test_captured_report_reads(say, tmp_path):
    paths = read_report(captured(tmp_path), "tt")
    for array, end, arrival, count in (("em1", "p_em1[2]", 2.00324, 8), ("em4", "p_em4[2]", 2.03697, 8)):
        path = paths[array]
        say(f"{array}: {path.arrival} ns to {path.end}, {len(path.stages)} stages")
        assert (path.start, path.start_edge, path.end, path.end_edge) == ("b[1]", "fall", end, "rise")
        assert path.arrival == arrival and len(path.stages) == count
    first = paths["em1"].stages[1]
    assert (first.instance, first.cell, first.input_pin, first.output_pin) == ("em1_pp1_0", "aoi21_1", "B1", "Y")
    assert (first.input_edge, first.edge) == ("rise", "fall")
    assert (first.input_slew, first.wire, first.delay, first.slew, first.load, first.arrival) == \
        (0.62277, 0.00125, 0.30499, 0.24075, 0.01657, 0.75539)
    assert first.liberty == ROOT / "liberty" / "wamul_tt.lib"


def test_worst_pick_takes_the_larger_arrival_in_either_order(say, tmp_path):
    path = read_report(captured(tmp_path), "tt")["em1"]
    short, long = replace(path, arrival=1.5, end="p_em1[1]"), replace(path, arrival=2.5, end="p_em1[2]")
    for order in ([short, long], [long, short]):
        picked = worst(order)
        say(f"arrivals {[item.arrival for item in order]}: picked {picked.arrival}")
        assert picked is long
    with pytest.raises(TimingError):
        worst([])


def test_report_pick_does_not_follow_the_order_of_paths(tmp_path, say):
    text = report_text()
    start, end = text.index("wamul section paths em1\n"), text.index("wamul section paths em4\n")
    head, blocks = path_blocks(text[start:end])
    assert len(blocks) == 2
    swapped = text[:start] + head + blocks[1] + blocks[0] + text[end:]
    log = tmp_path / "sta.log"
    log.write_text(swapped)
    path = read_report(log, "tt")["em1"]
    say(f"paths swapped: picked {path.end} at {path.arrival} ns")
    assert (path.end, path.arrival) == ("p_em1[2]", 2.00324)


def test_missing_log_fails(tmp_path, say):
    with pytest.raises(TimingError, match="no sta log") as caught:
        read_report(tmp_path / "sta.log", "tt")
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("section", ["paths em1", "paths em4", "liberty", "end"])
def test_missing_section_fails(section, tmp_path, say):
    text = report_text().replace(f"wamul section {section}\n", "")
    assert f"no {section} section" in refused(tmp_path, text, say)


def test_line_before_the_first_section_fails(tmp_path, say):
    text = report_text().replace("wamul section annotation\n", "")
    assert "unparsed line before the first section: 'Found 0 unannotated drivers.'" in refused(tmp_path, text, say)


def test_empty_path_section_fails(tmp_path, say):
    text = report_text()
    start, end = text.index("wamul section paths em4\n"), text.index("wamul section end\n")
    text = text[:start] + "wamul section paths em4\nNo paths found.\n" + text[end:]
    assert "unparsed line in the em4 paths" in refused(tmp_path, text, say)
    text = text.replace("No paths found.\n", "")
    assert "no path to an output of em4" in refused(tmp_path, text, say)


def test_unparsed_stage_line_fails(tmp_path, say):
    line = "   0.01657    0.24075    0.30499    0.75539 v em1_pp1_0/Y (aoi21_1)"
    assert line in report_text()
    for garbled in (line.replace("0.30499", "0.3O499"), line.replace(" v ", " ~ "), line.replace("0.01657 ", "")):
        assert "em1_pp1_0" in refused(tmp_path, report_text().replace(line, garbled), say)


def test_start_or_end_of_another_array_fails(tmp_path, say):
    text = report_text()
    other_end = text.replace("Endpoint: p_em1[2]", "Endpoint: p_em4[2]", 1)
    assert "the path ends at p_em4[2]" in refused(tmp_path, other_end, say)
    other_start = text.replace("Startpoint: b[1]", "Startpoint: c[1]", 1)
    assert "not at an operand input" in refused(tmp_path, other_start, say)
    register = "Startpoint: em1_pp1_0 (rising edge-triggered flip-flop clocked by vclk)"
    internal = text.replace("Startpoint: b[1] (input port clocked by vclk)", register, 1)
    assert "is no input port" in refused(tmp_path, internal, say)


def test_arrival_that_disagrees_with_the_endpoint_fails(tmp_path, say):
    text = report_text().replace("                                    2.00324   data arrival time",
                                 "                                    4.00648   data arrival time", 1)
    assert "differs from the time" in refused(tmp_path, text, say)


@pytest.mark.parametrize("kind", ["unannotated", "partially unannotated"])
def test_one_unannotated_driver_fails(kind, tmp_path, say):
    text = report_text().replace(f"Found 0 {kind} drivers.", f"Found 1 {kind} drivers.")
    assert f": 1 {kind} drivers" in refused(tmp_path, text, say)


def test_warning_in_the_log_fails(tmp_path, say):
    text = "Warning 1652: 6_final.spef line 2433, pin em4_pp4_0:10 not found.\n" + report_text()
    assert "pin em4_pp4_0:10 not found" in refused(tmp_path, text, say)


def test_cell_without_liberty_fails(tmp_path, say):
    text = report_text().replace(f"wamul liberty aoi21_1 {ROOT}/liberty/wamul_tt.lib\n", "")
    assert "no Liberty file for aoi21_1" in refused(tmp_path, text, say)


def test_truncated_log_fails(tmp_path, say):
    text = report_text()
    cut = text.index("   0.01411    0.27836    0.35666    1.67007 ^ em4_fa1_1/SUM (ama4_1)")
    assert "no end section" in refused(tmp_path, text[:cut], say)


def test_path_without_arrival_line_fails(tmp_path, say):
    text = report_text().replace("                                    2.00324   data arrival time\n", "", 1)
    assert "unparsed stage line" in refused(tmp_path, text, say)


# STA runs that cannot run

def test_missing_routed_netlist_fails(tmp_path, say):
    with pytest.raises(TimingError) as caught:
        worst_paths(tmp_path, "tt", tmp_path / "timing")
    say(f"refused: {caught.value}")
    assert "`make block` makes" in str(caught.value)


def test_unknown_corner_fails(say):
    with pytest.raises(TimingError) as caught:
        worst_paths(ROUTED, "nokit")
    say(f"refused: {caught.value}")


def test_failed_sta_run_fails(tmp_path, say):
    folder = tmp_path / "lib"
    folder.mkdir()
    for name in ("6_final.spef", "6_final.sdc"):
        (folder / name).write_text("")
    (folder / "6_final.v").write_text("module wamul_lib_block (a);\n input a;\n nokit_cell u1 (.A(a));\nendmodule\n")
    with pytest.raises(TimingError) as caught:
        worst_paths(folder, "tt", tmp_path / "timing")
    say(f"refused: {caught.value}")
    assert "sta" in str(caught.value)


# Printed lines

def test_printed_path_and_ss_note(capsys, say, tmp_path):
    path = read_report(captured(tmp_path), "tt")["em1"]
    print_path(path)
    lines = capsys.readouterr().out.splitlines()
    say("\n".join(lines))
    assert lines[0].startswith("wamul block: em1 at tt: worst path 2.003 ns from b[1] (fall) to p_em1[2] (rise)")
    assert "wamul block:   1 nand2_1, 6 aoi21_1, 1 ama1_1 timed from liberty/wamul_tt.lib" in lines
    assert not any("note:" in line for line in lines)
    print_path(replace(path, corner="ss"))
    assert "same SPEF as tt" in capsys.readouterr().out


# Block figures

def small_block(tmp_path, text=None):
    (tmp_path / "6_final.def").write_text(SMALL_DEF.read_text() if text is None else text)
    return block_figures(tmp_path, SMALL_LEFS[0], [SMALL_LEFS[1]])


def test_small_def_figures(tmp_path, say, capsys):
    figures = small_block(tmp_path)
    say(f"die {figures.die_area} um2, core {figures.core_area} um2, library {figures.library_area} um2, "
        f"placed {figures.placed_area} um2")
    assert figures.die_area == pytest.approx(20 * 10)
    assert figures.core_area == pytest.approx((30 * 0.46) * (2 * 2.72))
    assert figures.library_cells == {"aoi21_1": 1, "nand2_1": 1}
    assert figures.kit_cells == {"sky130_fd_sc_hd__decap_3": 1, "sky130_fd_sc_hd__fill_1": 1,
                                 "sky130_fd_sc_hd__fill_4": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    assert figures.kit_kinds == {"decap": 1, "fill": 2, "tap": 1}
    assert figures.library_area == pytest.approx((1.38 + 5.06) * 2.72)
    assert figures.placed_area == pytest.approx((1.38 + 5.06 + 0.46 + 1.84 + 0.46 + 1.38) * 2.72)
    print_figures(figures)
    out = capsys.readouterr().out
    assert "2 library cells (1 aoi21_1, 1 nand2_1), 17.5 um2" in out
    assert "4 kit cells (tap 1, fill 2, decap 1, buffer 0)" in out


def test_missing_def_fails(tmp_path, say):
    with pytest.raises(FiguresError) as caught:
        block_figures(tmp_path, *SMALL_LEFS[:1], [SMALL_LEFS[1]])
    say(f"refused: {caught.value}")
    assert "`make block` makes" in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 6 ;", "COMPONENTS 7 ;", "declares 7 components and holds 6"),
    ("    - FILLER_1_0 sky130_fd_sc_hd__fill_1", "    FILLER_1_0 sky130_fd_sc_hd__fill_1", "unreadable component"),
    ("DIEAREA ( 0 0 ) ( 20000 10000 ) ;", "DIEAREA ( 0 0 ) ( 20000 ) ;", "unreadable DIEAREA"),
    ("DIEAREA ( 0 0 ) ( 20000 10000 ) ;\n", "", "no DIEAREA"),
    ("END COMPONENTS\n", "", "unreadable component"),
    ("ROW ROW_0 unithd 1380", "ROW ROW_0 unitdbl 1380", "site unitdbl, which no LEF defines"),
    ("+ PLACED ( 1840 1360 ) N ;", ";", "em1_inv_a0_0 is not placed"),
    ("sky130_fd_sc_hd__decap_3", "nokit_decap_3", "no LEF defines master nokit_decap_3"),
])
def test_garbled_def_fails(old, new, message, tmp_path, say):
    text = SMALL_DEF.read_text()
    assert old in text
    with pytest.raises(FiguresError) as caught:
        small_block(tmp_path, text.replace(old, new, 1))
    say(f"refused: {caught.value}")
    assert message in str(caught.value)


def test_lef_without_size_fails(tmp_path, say):
    lef = tmp_path / "broken.lef"
    lef.write_text(SMALL_LEFS[0].read_text().replace("  SIZE 5.060 BY 2.720 ;\n", ""))
    with pytest.raises(FiguresError, match="aoi21_1 has no SIZE") as caught:
        read_lef([lef])
    say(f"refused: {caught.value}")


def test_routed_block_figures(say, capsys):
    figures = block_figures(routed())
    print_figures(figures)
    say(capsys.readouterr().out.rstrip())

    # the cells that wamul block lib wrote, all placed
    _, parts = arrays("lib")
    written = counts(instance for part in parts for instance in part.instances)
    assert figures.library_cells == dict(written)

    # the flow's die of 140 um by 140 um, and rows filled to the last site
    assert figures.die_area == pytest.approx(140 * 140)
    assert figures.core_area < figures.die_area
    assert figures.placed_area == pytest.approx(figures.core_area, rel=1e-9)
    macros, _ = read_lef([ROOT / "lef" / "wamul.lef"])
    assert figures.library_area == pytest.approx(sum(count * macros[cell][0] * macros[cell][1]
                                                     for cell, count in Counter(written).items()))
    assert figures.kit_kinds.get("tap", 0) > 0
