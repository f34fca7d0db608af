# Chain skew and single-array timing

import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from wamul.block import chain
from wamul.block.chain import (Bit, chain_table, check_model, constant_bits, latest, print_chain, read_chain_report,
                               time_library_chain, time_study_block, worst_bit)
from wamul.block.timing import (TimingError, check_links, kit_liberty, liberty_cells, liberty_listing, path_report,
                                port_cells_liberty, read_paths, run_sta, sections, worst, worst_paths)

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "lib"
CASE = ROOT / "tests" / "cases" / "timing" / "chain_em4_tt.rpt"
LIBRARY = ROOT / "liberty" / "wamul_tt.lib"
RUNS = {}


def routed():
    netlist = ROUTED / "6_final.v"
    assert netlist.is_file(), f"{netlist} is missing; `make block` makes the routed library block"
    return ROUTED


def liberties(tmp_path):
    """The read order of a study run: library, characterised kit cells, the kit's port cells."""
    return [LIBRARY, tmp_path / "study" / "kit_tt.lib", tmp_path / "ports_sky130_fd_sc_hd__tt_025C_1v80.lib"]


def case_text(tmp_path):
    # The case was cut from a chain run on the library block (bits 0 and 1 of em4, renamed to p) and
    # given the Liberty listing of a study run, with its folders as placeholders.
    return (CASE.read_text().replace("CHECKOUT/", f"{ROOT}/").replace("STUDY/", f"{tmp_path}/study/")
            .replace("PORTS/", f"{tmp_path}/"))


def read_case(tmp_path, text=None):
    log = tmp_path / "sta.log"
    log.write_text(case_text(tmp_path) if text is None else text)
    files = liberties(tmp_path)
    return read_chain_report(log, "tt", {"em4": "p"}, files, files[-1], labels={"em4": "em4 wamul"}, width=2)["em4"]


def refused(tmp_path, text, say):
    with pytest.raises(TimingError) as caught:
        read_case(tmp_path, text)
    say(f"refused: {caught.value}")
    return str(caught.value)


def blocks(text, edge):
    """The head of the text up to the edge's section, the edge's path blocks, and the rest."""
    start = text.index(f"wamul section {edge} em4\n") + len(f"wamul section {edge} em4\n")
    end = text.index("wamul section ", start)
    return text[:start], re.split(r"(?=^Startpoint:)", text[start:end], flags=re.M)[1:], text[end:]


def made_path(tmp_path, end, edge, arrival, start="a[0]"):
    path = read_case(tmp_path).worst
    return replace(path, end=end, end_edge=edge, arrival=arrival, start=start)


# Case reads

def test_case_reads(tmp_path, say):
    timing = read_case(tmp_path)
    for bit in timing.bits:
        say(f"{bit.port}: rise {bit.rise.arrival} ns from {bit.rise.start}, fall {bit.fall.arrival} ns, "
            f"skew {bit.skew:+.2f} %")
    assert [(bit.port, bit.rise.arrival, bit.fall.arrival) for bit in timing.bits] == \
        [("p[0]", 0.77901, 0.72095), ("p[1]", 1.23786, 1.22283)]
    assert timing.bits[0].skew == pytest.approx(100 * (0.77901 - 0.72095) / ((0.77901 + 0.72095) / 2))
    assert (timing.worst.end, timing.worst.end_edge, timing.worst.arrival) == ("p[1]", "rise", 1.23786)
    assert timing.worst_bit.port == "p[0]"
    assert timing.linked["sky130_fd_sc_hd__fa_1"] == tmp_path / "study" / "kit_tt.lib"
    assert timing.linked["sky130_fd_sc_hd__buf_1"].name == "ports_sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_printed_table(tmp_path, capsys, say):
    print_chain(read_case(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    say("\n".join(lines))
    assert lines[0].startswith("wamul block: em4 wamul at tt: worst path 1.238 ns from b[1] (rise) to p[1] (rise)")
    assert "wamul block:   p[0]          0.779    0.721     +7.7" in lines
    assert lines[-1].startswith("wamul block:   worst bit p[0]: rise 0.779 ns from b[0], fall 0.721 ns")


# Picks in both orders

def test_latest_arrival_in_either_order(tmp_path, say):
    early, late = made_path(tmp_path, "p[3]", "rise", 2.5, "a[1]"), made_path(tmp_path, "p[3]", "rise", 3.5, "b[2]")
    other_edge = made_path(tmp_path, "p[3]", "fall", 9.0)
    other_bit = made_path(tmp_path, "p[4]", "rise", 9.0)
    for order in ([early, late, other_edge, other_bit], [other_bit, late, other_edge, early]):
        picked = latest(order, "p[3]", "rise")
        say(f"arrivals {[(path.end, path.end_edge, path.arrival) for path in order]}: picked {picked.arrival}")
        assert picked is late


def test_worst_bit_in_either_order(tmp_path, say):
    def bit(port, rise, fall):
        return Bit(port, made_path(tmp_path, port, "rise", rise), made_path(tmp_path, port, "fall", fall))
    positive, negative, small = bit("p[2]", 2.1, 2.0), bit("p[5]", 5.0, 5.4), bit("p[9]", 7.0, 7.01)
    assert abs(negative.skew) > abs(positive.skew) and negative.skew < 0
    for order in ([positive, negative, small], [small, negative, positive]):
        picked = worst_bit(order)
        say(f"skews {[round(item.skew, 2) for item in order]}: picked {picked.port} at {picked.skew:+.2f} %")
        assert picked is negative
    with pytest.raises(TimingError):
        worst_bit([])


def test_worst_path_in_either_order(tmp_path, say):
    text = case_text(tmp_path)
    head, paths, rest = blocks(text, "rise")
    swapped = read_case(tmp_path, head + "".join(reversed(paths)) + rest)
    plain = read_case(tmp_path)
    say(f"rise paths swapped: worst {swapped.worst.end} at {swapped.worst.arrival} ns")
    assert (swapped.worst.end, swapped.worst.arrival) == (plain.worst.end, plain.worst.arrival) == ("p[1]", 1.23786)
    assert [bit.rise.arrival for bit in swapped.bits] == [bit.rise.arrival for bit in plain.bits]


def test_skew_needs_two_arrivals_above_zero(say):
    assert chain.skew(1.1, 0.9) == pytest.approx(20.0)
    assert chain.skew(0.9, 1.1) == pytest.approx(-20.0)
    for rise, fall in ((0.0, 1.0), (1.0, 0.0)):
        with pytest.raises(TimingError) as caught:
            chain.skew(rise, fall)
        say(f"refused: {caught.value}")


# Missing edges and bits

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bit_with_one_edge_fails(edge, tmp_path, say):
    head, paths, rest = blocks(case_text(tmp_path), edge)
    kept = [path for path in paths if "Endpoint: p[1] " not in path]
    assert len(kept) == 1
    assert f"p[1] has no {edge} path from any input" in refused(tmp_path, head + "".join(kept) + rest, say)


def test_empty_edge_section_fails(tmp_path, say):
    head, _, rest = blocks(case_text(tmp_path), "fall")
    assert "p[0] has no fall path" in refused(tmp_path, head + "\n" + rest, say)


def test_path_on_the_other_edge_fails(tmp_path, say):
    text = case_text(tmp_path).replace("              0.17158    0.00025    0.77901 ^ p[0] (out)",
                                       "              0.17158    0.00025    0.77901 v p[0] (out)")
    assert "ends on a fall, in the rise paths of em4 wamul" in refused(tmp_path, text, say)


def test_bit_past_the_port_width_fails(tmp_path, say):
    text = case_text(tmp_path).replace("Endpoint: p[1] ", "Endpoint: p[2] ").replace(" p[1] (out)", " p[2] (out)")
    assert "ends at p[2], which is no bit of p[1:0]" in refused(tmp_path, text, say)


def test_path_to_another_port_fails(tmp_path, say):
    text = case_text(tmp_path).replace("Endpoint: p[1] ", "Endpoint: p_em4[1] ", 1)
    assert "not at an output p[i] of em4 wamul" in refused(tmp_path, text, say)


def test_constant_bit_is_refused(monkeypatch, say):
    assert constant_bits([0b0110, 0b0100, 0b1100], 4) == {0: 0, 2: 1}
    assert constant_bits([0b01, 0b10], 2) == {}
    for variant in ("ee", "em1", "em4"):
        check_model(variant)
    say("no product bit of ee, em1 or em4 is constant over every pair")

    # hold bit 15 at 0 in a stand-in model
    monkeypatch.setattr(chain, "products", lambda variant, pairs: [pair[0] * pair[1] & 0x7fff for pair in pairs])
    with pytest.raises(TimingError, match=r"p\[15\] of em4 is 0 for every operand pair") as caught:
        check_model("em4")
    say(f"refused: {caught.value}")


# Missing and garbled logs

def test_missing_log_fails(tmp_path, say):
    files = liberties(tmp_path)
    with pytest.raises(TimingError, match="no sta log") as caught:
        read_chain_report(tmp_path / "sta.log", "tt", {"em4": "p"}, files, files[-1])
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("section, message", [
    ("rise em4", "no rise em4 section"),
    ("fall em4", "no fall em4 section"),
    ("liberty", "no liberty section"),
    ("end", "no end section"),
    ("annotation", "unparsed line before the first section: 'Found 0 unannotated drivers.'"),
])
def test_missing_section_fails(section, message, tmp_path, say):
    text = case_text(tmp_path).replace(f"wamul section {section}\n", "")
    assert message in refused(tmp_path, text, say)


def test_truncated_log_fails(tmp_path, say):
    text = case_text(tmp_path)
    cut = text.index("   0.05562    0.69691    0.49849    0.49868 ^ inv_b0/Y (nand2_1)")
    assert "no end section" in refused(tmp_path, text[:cut], say)
    head, paths, rest = blocks(text, "fall")
    short = paths[0][:paths[0].index("data arrival time")]
    assert "unparsed stage line" in refused(tmp_path, head + short + paths[1] + rest, say)


def test_line_before_the_first_section_fails(tmp_path, say):
    assert "unparsed line before the first section" in refused(tmp_path, "sta 3.1.0\n" + case_text(tmp_path), say)


def test_garbled_stage_line_fails(tmp_path, say):
    line = "   0.00710    0.17158    0.27184    0.77877 ^ pp0_0/Y (aoi21_1)"
    text = case_text(tmp_path)
    assert line in text
    assert "pp0_0" in refused(tmp_path, text.replace(line, line.replace("0.27184", "0.2718x")), say)


# Liberty read order

def test_cell_defined_in_two_files_fails(tmp_path, say):
    line = f"wamul defined sky130_fd_sc_hd__fa_1 {tmp_path}/study/kit_tt.lib\n"
    text = case_text(tmp_path).replace(line, line + f"wamul defined sky130_fd_sc_hd__fa_1 {kit_liberty('tt')}\n")
    assert "no cell may be read twice" in refused(tmp_path, text, say)


def test_cell_linked_to_a_file_outside_the_run_fails(tmp_path, say):
    text = case_text(tmp_path).replace(f"{ROOT}/liberty/wamul_tt.lib", f"{ROOT}/liberty/wamul_ss.lib")
    assert "aoi21_1 is linked to" in refused(tmp_path, text, say)


def test_cell_that_only_the_kit_liberty_defines_fails(tmp_path, say):
    ports = liberties(tmp_path)[-1]
    text = case_text(tmp_path).replace(f"sky130_fd_sc_hd__fa_1 {tmp_path}/study/kit_tt.lib",
                                       f"sky130_fd_sc_hd__fa_1 {ports}")
    assert "a Liberty that wamul did not write" in refused(tmp_path, text, say)


def test_linked_file_not_among_the_defining_files_fails(tmp_path, say):
    text = case_text(tmp_path).replace(f"wamul defined aoi21_1 {ROOT}/liberty/wamul_tt.lib\n", "")
    assert "among the files that define aoi21_1" in refused(tmp_path, text, say)
    text = case_text(tmp_path).replace("wamul defined aoi21_1", "wamul definde aoi21_1")
    assert "unparsed Liberty line" in refused(tmp_path, text, say)


def doubled(tmp_path):
    """A copy of the library's Liberty under another library name, with every cell delay doubled."""
    def double(match):
        values = re.sub(r"\d+\.\d+(?:e-?\d+)?", lambda number: repr(2 * float(number[0])), match[2])
        return match[1] + values + match[3]
    text = re.sub(r"(cell_(?:rise|fall) \([^)]*\) \{.*?values \()(.*?)(\);)", double, LIBRARY.read_text(), flags=re.S)
    path = tmp_path / "doubled_tt.lib"
    path.write_text(text.replace('library ("wamul_tt_025C_1v80")', 'library ("wamul_doubled_tt")', 1))
    return path


def test_sta_times_a_cell_read_twice_from_the_last_file(tmp_path, say):
    """sta links a master to the first file read that defines it but takes its tables from the last,
    so the listing of linked files can't tell which tables timed a cell read twice."""
    slow = doubled(tmp_path)
    runs = {}
    for order in ([LIBRARY], [slow, LIBRARY], [LIBRARY, slow]):
        name = "_".join(path.stem for path in order)
        log = run_sta(routed(), "tt", order, "wamul_lib_block", {"paths em1": path_report("p_em1")}, tmp_path / name)
        found = sections(log, ["paths em1"])
        linked, defined = liberty_listing(log, found["liberty"])
        arrival = worst(read_paths(log, found["paths em1"], "em1", "tt", linked, "p_em1")).arrival
        runs[name] = {path.resolve() for path in linked.values()}, arrival
        say(f"read {', '.join(path.name for path in order)}: linked to {sorted(path.name for path in runs[name][0])}, "
            f"em1 worst path {arrival:.3f} ns")
        assert runs[name][0] == {order[0].resolve()}
        if len(order) == 1:
            check_links(log, linked, defined, order)
            continue
        with pytest.raises(TimingError, match="links it to the first file read and times it from the last") as caught:
            check_links(log, linked, defined, order)
        say(f"refused: {caught.value}")

    # linked to the doubled copy and timed from the library's tables, and the other way round
    alone, slow_first, slow_last = (runs[name][1] for name in runs)
    assert slow_first == alone
    assert slow_last > 1.5 * alone


def test_port_cells_liberty_holds_no_logic_cell(tmp_path, say):
    kit = kit_liberty("tt")
    written = port_cells_liberty(kit, tmp_path)
    text = written.read_text()
    names = [name for name, _, _ in liberty_cells(written, text)]
    say(f"{written.name}: {len(names)} cells, {len(text)} characters, from {kit.name}")
    assert "sky130_fd_sc_hd__buf_1" in names and "sky130_fd_sc_hd__diode_2" in names
    assert not {"sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__inv_1"} & set(names)
    assert text.startswith("/* Buffers, decaps and diodes of sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert 'library ("sky130_fd_sc_hd__tt_025C_1v80")' in text
    assert text.rstrip().endswith("}")


def test_port_cells_liberty_of_a_garbled_file_fails(tmp_path, say):
    broken = tmp_path / "broken.lib"
    broken.write_text('library (nokit) {\n  cell ("sky130_fd_sc_hd__buf_1") {\n    area : 3.75;\n')
    with pytest.raises(TimingError, match="sky130_fd_sc_hd__buf_1 has no closing brace") as caught:
        port_cells_liberty(broken, tmp_path)
    say(f"refused: {caught.value}")
    broken.write_text('library (nokit) {\n  cell ("sky130_fd_sc_hd__fa_1") {\n  }\n}\n')
    with pytest.raises(TimingError, match="no buffer, decap or diode cell") as caught:
        port_cells_liberty(broken, tmp_path)
    say(f"refused: {caught.value}")
    with pytest.raises(TimingError, match="cannot read") as caught:
        port_cells_liberty(tmp_path / "missing.lib", tmp_path)
    say(f"refused: {caught.value}")


# Runs on the routed library block

def library_run(corner, tmp_path_factory, say):
    if corner not in RUNS:
        out = tmp_path_factory.mktemp("chain")
        say(f"chain run on {routed()} at {corner} in {out}")
        RUNS[corner] = time_library_chain(routed(), corner, out)
    return RUNS[corner]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_library_block_chain(corner, tmp_path_factory, say):
    timings = library_run(corner, tmp_path_factory, say)
    assert sorted(timings) == ["em1", "em4"]
    for array, timing in timings.items():
        top = timing.worst_bit
        say(f"{array} {corner}: worst path {timing.worst.arrival:.3f} ns to {timing.worst.end}, worst bit {top.port} "
            f"rise {top.rise.arrival:.3f} ns fall {top.fall.arrival:.3f} ns skew {top.skew:+.1f} %")
        assert [bit.port for bit in timing.bits] == [f"p_{array}[{index}]" for index in range(16)]
        assert all(0 < bit.rise.arrival < 30 and 0 < bit.fall.arrival < 30 for bit in timing.bits)
        assert timing.worst.arrival == max(max(bit.rise.arrival, bit.fall.arrival) for bit in timing.bits)
        assert not timing.context
        print_chain(timing)


def test_library_chain_agrees_with_the_worst_path_run(tmp_path_factory, say):
    """The worst of the rise and fall paths must be the path that the library block's own run reports."""
    timings = library_run("tt", tmp_path_factory, say)
    paths = worst_paths(routed(), "tt", tmp_path_factory.mktemp("timing"))
    for array, path in paths.items():
        say(f"{array}: worst path run {path.arrival} ns to {path.end}, chain run {timings[array].worst.arrival} ns")
        assert (path.arrival, path.start, path.end, path.end_edge) == (
            timings[array].worst.arrival, timings[array].worst.start, timings[array].worst.end,
            timings[array].worst.end_edge)


def test_ss_bits_are_slower(tmp_path_factory, say):
    tt, ss = (library_run(corner, tmp_path_factory, say) for corner in ("tt", "ss"))
    for array in tt:
        ratios = [slow.rise.arrival / fast.rise.arrival for fast, slow in zip(tt[array].bits, ss[array].bits)]
        say(f"{array}: ss over tt rise arrival {min(ratios):.2f} to {max(ratios):.2f}")
        assert min(ratios) > 1.2


# Study runs that cannot run

def test_unknown_side_fails(tmp_path, say):
    with pytest.raises(TimingError, match="no side 'nokit'") as caught:
        time_study_block(tmp_path, "em4", "nokit", "tt", tmp_path / "timing")
    say(f"refused: {caught.value}")


def test_context_run_of_a_library_block_fails(tmp_path, say):
    with pytest.raises(TimingError, match="wamul_array_em4 holds library cells") as caught:
        time_study_block(tmp_path, "em4", "wamul", "tt", tmp_path / "timing", context=True)
    say(f"refused: {caught.value}")


def test_missing_characterised_liberty_fails(tmp_path, say):
    for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
        (tmp_path / name).write_text("")
    with pytest.raises(TimingError, match="kit_tt.lib: no such Liberty file; wamul char writes it") as caught:
        time_study_block(tmp_path, "em4", "kit", "tt", tmp_path / "timing", liberty_folder=tmp_path / "liberty")
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("context", [False, True])
def test_missing_study_block_fails(context, tmp_path, say):
    folder = tmp_path / "liberty"
    folder.mkdir()
    shutil.copyfile(LIBRARY, folder / "kit_tt.lib")
    with pytest.raises(TimingError, match="6_final.v is missing; the study routes its blocks") as caught:
        time_study_block(tmp_path / "em4" / "kit", "em4", "kit", "tt", tmp_path / "timing", folder, context)
    say(f"refused: {caught.value}")


def test_chain_table_needs_every_bit(tmp_path, say):
    rises = [made_path(tmp_path, f"p[{bit}]", "rise", 1.0 + bit) for bit in range(3)]
    falls = [made_path(tmp_path, f"p[{bit}]", "fall", 1.0 + bit) for bit in range(3)]
    assert len(chain_table(rises, falls, "p", 3)) == 3
    with pytest.raises(TimingError, match=r"p\[3\] has no rise path") as caught:
        chain_table(rises, falls, "p", 4)
    say(f"refused: {caught.value}")
