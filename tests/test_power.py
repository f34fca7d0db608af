# Gate-level power of the routed library block

import os
import re
import time
from pathlib import Path

import pytest

from wamul.block import power
from wamul.block.power import PowerError
from wamul.cells import LAYOUTS
from wamul.model.array import products

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "lib"
LIBRARY = ROOT / "liberty" / "wamul_tt.lib"
PAIRS = 300
ROW = [f"em4_fa4_{column}" for column in range(1, 8)]


def kit_liberty():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                "sky130_fd_sc_hd__tt_025C_1v80.lib")


def routed():
    assert (ROUTED / "6_final.v").is_file(), f"{ROUTED} holds no routed block; `make block` routes it"
    return power.block(ROUTED)


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """One run over the first PAIRS pairs of the shuffle, shared by the tests that read its files."""
    folder = tmp_path_factory.mktemp("power")
    start = time.monotonic()
    result = power.run(ROUTED, [LIBRARY, kit_liberty()], folder, count=PAIRS)
    return result, time.monotonic() - start


def log_text(lines):
    return "".join(line + "\n" for line in lines)


# Whole run

def test_short_run_on_the_routed_block(short_run, say):
    result, seconds = short_run
    say(f"{result.block.module}: {PAIRS} pairs in {seconds:.1f} s, {result.power.energy() * 1e12:.3f} pJ "
        f"per operation, worst path {result.sdf.worst_arrival:.3f} ns")
    assert result.block.products == {"p_em1": "em1", "p_em4": "em4"}
    assert set(result.sdf.sources) == set(LAYOUTS)
    assert {path.resolve() for path in result.sdf.sources.values()} == {LIBRARY.resolve()}
    assert 0 < result.sdf.worst_arrival < power.PERIOD_NS
    assert result.simulation.pairs == PAIRS and result.toggles.operations == PAIRS

    # compare the power with its parts and the toggles with their settled share
    figures = result.power
    assert figures.total == pytest.approx(figures.internal + figures.switching + figures.leakage, rel=1e-4)
    assert figures.internal > 0 and figures.switching > 0 and figures.leakage > 0
    drivers = [name for name in result.toggles.counts if "/" in name]
    # 96 adders of two outputs and 214 gates of one
    assert len(drivers) == 406
    assert result.toggles.per_operation(drivers) >= result.toggles.settled_per_operation(drivers) > 0

    # hold the model nets to the array model's count
    model = power.model_pins(result.block)
    say(f"model nets: {', '.join(f'{variant} {len(pins)}' for variant, pins in model.items())}")
    assert {variant: len(pins) for variant, pins in model.items()} == {"em1": 176, "em4": 176}
    assert set(model["em1"]).isdisjoint(model["em4"]) and set(model["em1"]) | set(model["em4"]) <= set(drivers)


def test_shuffle_is_fixed_and_complete(say):
    pairs = power.shuffled_pairs()
    say(f"seed {power.SEED}: first pairs {pairs[:3]}")
    assert len(pairs) == 65536 and len(set(pairs)) == 65536
    assert pairs == power.shuffled_pairs(power.SEED)
    assert pairs != power.shuffled_pairs(power.SEED + 1)


def test_power_of_some_instances(short_run, tmp_path, say):
    result, _ = short_run
    part = power.report_power(result.block, [LIBRARY, kit_liberty()], result.simulation.vcd, tmp_path,
                              instances=ROW)
    say(f"{len(ROW)} adders of em4 row 4: {part.energy() * 1e12:.3f} pJ per operation of "
        f"{result.power.energy() * 1e12:.3f} for the block")
    assert part.instances == tuple(ROW)
    assert 0 < part.total < result.power.total


def test_cell_in_two_liberty_files_links_to_the_first_read(tmp_path, say):
    block = routed()
    text, count = re.subn(r'^library \("(\w+)"\)', 'library ("wamul_copy")', LIBRARY.read_text(), flags=re.M)
    assert count == 1
    copy = tmp_path / "copy.lib"
    copy.write_text(text)
    for order in ([copy, LIBRARY], [LIBRARY, copy]):
        sdf = power.write_sdf(block, [*order, kit_liberty()], tmp_path / order[0].stem)
        linked = {path.resolve() for path in sdf.sources.values()}
        say(f"read {', '.join(path.name for path in order)}: every master linked to "
            f"{', '.join(path.name for path in linked)}")
        assert linked == {order[0].resolve()}


# Liberty listing

def test_listing_with_the_wrong_liberty_fails(tmp_path, say):
    lines = [(1, f"wamul liberty mfa_1 {LIBRARY}"), (2, f"wamul liberty aoi21_1 {kit_liberty()}")]
    with pytest.raises(PowerError, match=r"aoi21_1 is linked to .*sky130_fd_sc_hd__tt_025C_1v80.lib, not to") as caught:
        power.check_sources(tmp_path / "sdf.log", lines, {"mfa_1": LIBRARY, "aoi21_1": LIBRARY})
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("lines, message", [
    ([(1, f"wamul liberty mfa_1 {LIBRARY}")], r"the Liberty listing and the netlist differ in aoi21_1"),
    ([(1, f"wamul liberty mfa_1 {LIBRARY}"), (2, "wamul liberty aoi21_1")], r"sdf.log:2: unparsed Liberty line"),
    ([(1, f"wamul liberty mfa_1 {LIBRARY}"), (2, "wamul liberty aoi21_1 none")], r"aoi21_1 is linked to no Liberty"),
], ids=["master missing", "garbled line", "unlinked"])
def test_incomplete_listing_fails(lines, message, tmp_path, say):
    with pytest.raises(PowerError, match=message) as caught:
        power.check_sources(tmp_path / "sdf.log", lines, {"mfa_1": LIBRARY, "aoi21_1": LIBRARY})
    say(f"refused: {caught.value}")


def test_expected_liberty_of_each_kind(say):
    kit = kit_liberty()
    expected = power.expected_sources({"mfa_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__tapvpwrvgnd_1"},
                                      [LIBRARY, kit])
    say(f"expected: {expected}")
    assert expected == {"mfa_1": LIBRARY, "sky130_fd_sc_hd__buf_2": kit, "sky130_fd_sc_hd__tapvpwrvgnd_1": None}


def test_cell_without_a_wamul_liberty_fails(say):
    message = r"sky130_fd_sc_hd__fa_1 is in the netlist and wamul wrote no Liberty"
    with pytest.raises(PowerError, match=message) as caught:
        power.expected_sources({"mfa_1", "sky130_fd_sc_hd__fa_1"}, [LIBRARY, kit_liberty()])
    say(f"refused: {caught.value}")


def test_unknown_module_fails(tmp_path, say):
    (tmp_path / "6_final.v").write_text("module nokit_array_em4 (a, b, p);\nendmodule\n")
    with pytest.raises(PowerError, match=r"module nokit_array_em4 is neither") as caught:
        power.block(tmp_path)
    say(f"refused: {caught.value}")


# Models

NETLIST = """module wamul_array_em4 (a, b, p);
  input [7:0] a;
  input [7:0] b;
  output [15:0] p;
  mfa_1 fa1_1 (.A(a[0]), .B(a[1]), .CIN(b[0]), .COUT(p[0]), .SUM(p[1]));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__decap_3 FILLER_1 (.VPWR(p[2]), .VGND(p[3]));
  {extra}
endmodule
"""


def test_models_of_physical_cells_are_empty(tmp_path, say):
    (tmp_path / "6_final.v").write_text(NETLIST.format(extra=""))
    paths = power.write_models(power.block(tmp_path), None, tmp_path)
    text = paths[-1].read_text()
    say(f"models {[path.name for path in paths]}: {' | '.join(text.splitlines()[2:])}")
    assert paths == [power.LIBRARY_MODELS, tmp_path / power.MODELS]
    assert "module sky130_fd_sc_hd__tapvpwrvgnd_1 ();\nendmodule" in text
    assert "module sky130_fd_sc_hd__decap_3 (VPWR, VGND);\n  inout VPWR, VGND;\nendmodule" in text
    assert power.driver_pins(power.block(tmp_path)) == ["fa1_1/COUT", "fa1_1/SUM"]


@pytest.mark.parametrize("extra, message", [
    ("sky130_fd_sc_hd__fa_1 kit_fa (.A(a[2]), .B(a[3]), .CIN(b[1]), .COUT(p[4]), .SUM(p[5]));",
     r"kit cell sky130_fd_sc_hd__fa_1 needs the characterised kit Liberty"),
    ("sky130_fd_sc_hd__buf_2 output1 (.A(p[6]), .X(p[7]));", r"no Verilog model for master sky130_fd_sc_hd__buf_2"),
], ids=["kit cell", "port buffer"])
def test_master_without_a_model_fails(extra, message, tmp_path, say):
    (tmp_path / "6_final.v").write_text(NETLIST.format(extra=extra))
    with pytest.raises(PowerError, match=message) as caught:
        power.write_models(power.block(tmp_path), None, tmp_path)
    say(f"refused: {caught.value}")


# SDF

SDF_TEXT = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "wamul_array_em4")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "wamul_array_em4")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a[0] inv_a0_0/A (0.0010::0.0020) (0.0010::0.0010))
    (INTERCONNECT fa1_1/SUM ha2_0_nor/B1 (0.0030::0.0020) (0.0010::0.0010))
   )
  )
 )
 (CELL
  (CELLTYPE "mfa_1")
  (INSTANCE fa1_1)
  (DELAY
   (ABSOLUTE
    (IOPATH A SUM (0.4241::0.4381) (0.4007::0.4298))
    (IOPATH A COUT (0.3022::0.3171) (0.3389::0.3383))
   )
  )
 )
)
"""


def test_sdf_entries_read_back(tmp_path, say):
    path = tmp_path / "block.sdf"
    path.write_text(SDF_TEXT)
    entries = power.read_sdf(path)
    say(f"entries: {entries}")
    assert entries == [(10, "INTERCONNECT", "", "a[0]", "inv_a0_0/A", 0.002),
                       (11, "INTERCONNECT", "", "fa1_1/SUM", "ha2_0_nor/B1", 0.003),
                       (20, "IOPATH", "fa1_1", "A", "SUM", 0.4381),
                       (21, "IOPATH", "fa1_1", "A", "COUT", 0.3389)]


@pytest.mark.parametrize("first, second, smaller", [("0.4381", "0.6263", 0), ("0.6263", "0.4381", 1)],
                         ids=["larger last", "larger first"])
def test_doubled_iopath_counts_a_smaller_last_one(first, second, smaller, tmp_path, say):
    path = tmp_path / "block.sdf"
    path.write_text(SDF_TEXT.replace("    (IOPATH A SUM (0.4241::0.4381) (0.4007::0.4298))\n",
                                     f"    (IOPATH A SUM (0.4241::{first}) (0.4007::0.4298))\n"
                                     f"    (IOPATH A SUM (0.4241::{second}) (0.4007::0.4298))\n"))
    doubled, last_smaller = power.doubled_paths(power.read_sdf(path))
    say(f"A to SUM {first} then {second}: {doubled} doubled, {last_smaller} with a smaller last")
    assert (doubled, last_smaller) == (1, smaller)


def test_missing_sdf_fails(tmp_path, say):
    with pytest.raises(PowerError, match="block.sdf: no SDF file") as caught:
        power.read_sdf(tmp_path / "block.sdf")
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("text, message", [
    (SDF_TEXT[:SDF_TEXT.index("(IOPATH A COUT")], r"block.sdf:20: truncated file, 4 groups left open"),
    (SDF_TEXT.rstrip()[:-1], r"truncated file, 1 groups left open"),
    ("", r"not an SDF file"),
    (SDF_TEXT.replace("(0.4241::0.4381)", "(0.42x::0.4381)"), r"garbled delay '0.42x::0.4381' in IOPATH"),
    (SDF_TEXT.replace("(IOPATH A COUT (0.3022::0.3171)", "(IOPATH A (0.3022::0.3171)"), r"garbled IOPATH"),
    (SDF_TEXT + ")\n", r"block.sdf:25: text after the end of the DELAYFILE"),
], ids=["cut in a cell", "last parenthesis missing", "empty", "garbled delay", "pin missing", "extra parenthesis"])
def test_truncated_or_garbled_sdf_fails(text, message, tmp_path, say):
    path = tmp_path / "block.sdf"
    path.write_text(text)
    with pytest.raises(PowerError, match=message) as caught:
        power.read_sdf(path)
    say(f"refused: {caught.value}")


def test_iopath_without_a_specify_path_fails(short_run, tmp_path, say):
    result, _ = short_run
    text = result.sdf.path.read_text()
    anchor = "    (IOPATH B1 Y"
    assert anchor in text
    sdf = tmp_path / "block.sdf"
    sdf.write_text(text.replace(anchor, "    (IOPATH Y A1 (0.1000::0.1000) (0.1000::0.1000))\n" + anchor, 1))
    with pytest.raises(PowerError, match=r"SDF annotation failed .*Unable to match ModPath Y -> A1") as caught:
        power.simulate(result.block, sdf, [power.LIBRARY_MODELS], tmp_path / "run", power.shuffled_pairs()[:10])
    say(f"refused: {caught.value}")


# Simulation messages

def messages(lines, finish=20990):
    return lines + [f"{power.TESTBENCH}:30: $finish called at {finish} (1ps)"]


def sdf_entries(tmp_path):
    path = tmp_path / "block.sdf"
    path.write_text(SDF_TEXT)
    return path, power.read_sdf(path)


def write_logs(tmp_path, lines, errors=""):
    (tmp_path / power.MESSAGE_LOG).write_text(log_text(lines))
    (tmp_path / power.ERROR_LOG).write_text(errors)


VPI_ERROR = "VPI error: Could not insert intermodpath!\n\tport1 = a, port1_has_index = 1, port1_bit_index = 0\n" \
            "\tport2 = A, port2_has_index = 0, port2_bit_index = 0\n"


@pytest.mark.parametrize("first, second", [(10, 11), (11, 10)], ids=["port first", "port second"])
def test_skipped_port_interconnect_passes(first, second, tmp_path, say):
    sdf, entries = sdf_entries(tmp_path)
    text = SDF_TEXT.replace("fa1_1/SUM ha2_0_nor/B1", "a[1] inv_a1_0/A")
    sdf.write_text(text)
    entries = power.read_sdf(sdf)
    lines = [f"SDF ERROR: {sdf}:{number}: Could not find intermodpath!" for number in (first, second)]
    write_logs(tmp_path, messages(lines), VPI_ERROR * 2)
    skipped, largest = power.check_annotation(tmp_path, sdf, entries, 20990)
    say(f"skipped {skipped}, largest {largest * 1000:.1f} ps")
    assert (skipped, largest) == (2, 0.003)


@pytest.mark.parametrize("lines, errors, message", [
    ([], "", r"Icarus placed 0 and skipped 0 of the 2 INTERCONNECT entries"),
    (["SDF ERROR: {sdf}:11: Could not find intermodpath!"], VPI_ERROR,
     r"SDF annotation failed or unexpected line: SDF ERROR: .*:11:"),
    (["SDF ERROR: {sdf}:20: Unable to match ModPath A -> SUM in wamul_power.block.fa1_1"], "",
     r"SDF annotation failed .*Unable to match ModPath"),
    (["SDF WARNING: {sdf}:5: something"], "", r"unexpected line: SDF WARNING"),
    (["SDF ERROR: {sdf}:10: Could not find intermodpath!",
      "SDF INFO: {sdf}:11: Created a vpiInterModPath"], "", r"0 VPI errors for 1 skipped INTERCONNECT entries"),
    (["SDF ERROR: {sdf}:10: Could not find intermodpath!",
      "SDF INFO: {sdf}:11: Created a vpiInterModPath"],
     VPI_ERROR + "vvp: crashed\n", r"errors.log:4: unexpected line: vvp: crashed"),
], ids=["nothing placed", "inner net skipped", "iopath unmatched", "warning", "no vpi error", "other error"])
def test_failed_annotation_fails(lines, errors, message, tmp_path, say):
    sdf, entries = sdf_entries(tmp_path)
    write_logs(tmp_path, messages([line.format(sdf=sdf) for line in lines]), errors)
    with pytest.raises(PowerError, match=message) as caught:
        power.check_annotation(tmp_path, sdf, entries, 20990)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("finish, cut, message", [
    (10990, False, r"the simulation ended at 10990 ps, not at 20990 ps"),
    (20990, True, r"the simulation did not reach its \$finish"),
], ids=["early finish", "no finish"])
def test_unfinished_simulation_fails(finish, cut, message, tmp_path, say):
    sdf, entries = sdf_entries(tmp_path)
    lines = [f"SDF ERROR: {sdf}:10: Could not find intermodpath!", f"SDF INFO: {sdf}:11: Created a vpiInterModPath"]
    write_logs(tmp_path, lines if cut else messages(lines, finish), VPI_ERROR)
    with pytest.raises(PowerError, match=message) as caught:
        power.check_annotation(tmp_path, sdf, entries, 20990)
    say(f"refused: {caught.value}")


# Product log

PAIRS_SHORT = [(3, 5), (255, 255), (0, 7)]


def product_lines(pairs=PAIRS_SHORT):
    em1, em4 = products("em1", pairs), products("em4", pairs)
    return [f"{a:02x} {b:02x} {x:04x} {y:04x}" for (a, b), x, y in zip(pairs, em1, em4)] + [f"pairs {len(pairs)}"]


def test_good_product_log_reads_back(tmp_path, say):
    path = tmp_path / "products.log"
    path.write_text(log_text(product_lines()))
    found = power.read_products(path, routed(), PAIRS_SHORT)
    say(f"read {found}")
    assert found == list(zip(products("em1", PAIRS_SHORT), products("em4", PAIRS_SHORT)))


def test_made_up_product_fails(tmp_path, say):
    lines = product_lines()
    wrong = (products("em4", [(255, 255)])[0] + 1) & 0xFFFF
    lines[1] = lines[1][:-4] + f"{wrong:04x}"
    path = tmp_path / "products.log"
    path.write_text(log_text(lines))
    message = rf"products.log:2: p_em4 of a=255 b=255 is {wrong}, the model's em4"
    with pytest.raises(PowerError, match=message) as caught:
        power.read_products(path, routed(), PAIRS_SHORT)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], r"truncated log, 3 of 3 pairs and no closing line"),
    (lambda lines: lines[:1], r"truncated log, 1 of 3 pairs"),
    (lambda lines: [lines[0], lines[1][:-1] + "x", *lines[2:]], r"products.log:2: the product of a=255 b=255 has X"),
    (lambda lines: [lines[1], lines[0], *lines[2:]], r"products.log:1: pair a=255 b=255 out of order"),
    (lambda lines: [lines[0], lines[1][:-5], *lines[2:]], r"products.log:2: garbled line"),
    (lambda lines: lines[:2] + lines[3:], r"closing line 'pairs 3' after 2 of 3 pairs"),
], ids=["no closing line", "cut", "x bit", "out of order", "one product", "pair missing"])
def test_bad_product_log_fails(change, message, tmp_path, say):
    path = tmp_path / "products.log"
    path.write_text(log_text(change(product_lines())))
    with pytest.raises(PowerError, match=message) as caught:
        power.read_products(path, routed(), PAIRS_SHORT)
    say(f"refused: {caught.value}")


def test_missing_product_log_fails(tmp_path, say):
    with pytest.raises(PowerError, match="no product log") as caught:
        power.read_products(tmp_path / "products.log", routed(), PAIRS_SHORT)
    say(f"refused: {caught.value}")


# Power report

REPORT = """wamul section annotation
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
wamul section liberty
wamul liberty mfa_1 /work/liberty/wamul_tt.lib
wamul section activity
Annotated 464 pin activities.
wamul section power
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Combinational        4.827555e-04 4.524287e-04 1.675705e-09 9.351859e-04 100.0%
Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.827555e-04 4.524287e-04 1.675705e-09 9.351859e-04 100.0%
                            51.6%        48.4%         0.0%
wamul section end
"""

INSTANCE_REPORT = REPORT[:REPORT.index("Group")] + """     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 1.393686e-06 5.873345e-07 5.681286e-12 1.981027e-06 em4_fa4_2
 7.851032e-07 3.479046e-07 5.503415e-12 1.133013e-06 em4_fa4_1
wamul section end
"""


def test_power_report_reads_back(tmp_path, say):
    path = tmp_path / "power.log"
    path.write_text(REPORT)
    figures = power.read_power(path, None, 464)
    say(f"internal, switching, leakage, total: {figures}")
    assert figures == (4.827555e-04, 4.524287e-04, 1.675705e-09, 9.351859e-04)


@pytest.mark.parametrize("order", [("em4_fa4_1", "em4_fa4_2"), ("em4_fa4_2", "em4_fa4_1")], ids=["1 2", "2 1"])
def test_instance_report_adds_its_rows(order, tmp_path, say):
    path = tmp_path / "power.log"
    path.write_text(INSTANCE_REPORT)
    figures = power.read_power(path, order)
    say(f"two adders: {figures}")
    assert figures == pytest.approx((2.1787892e-06, 9.352391e-07, 1.1184701e-11, 3.11404e-06))


def test_missing_power_report_fails(tmp_path, say):
    with pytest.raises(PowerError, match="power.log: no sta log") as caught:
        power.read_power(tmp_path / "power.log", None)
    say(f"refused: {caught.value}")


def edited(old, new, text=REPORT):
    assert text.count(old) == 1, old
    return text.replace(old, new)


TOTAL_ROW = "Total                4.827555e-04 4.524287e-04 1.675705e-09 9.351859e-04"
COMBINATIONAL_ROW = "Combinational        4.827555e-04 4.524287e-04 1.675705e-09 9.351859e-04"


@pytest.mark.parametrize("text, instances, message", [
    (REPORT[:REPORT.index("Total  ")], None, r"no end section"),
    (REPORT[:REPORT.index("wamul section power")], None, r"no power section"),
    (edited("Total  ", "Totl  "), None, r"unparsed power line: 'Totl"),
    (edited("Pad   ", "Pads  "), None, r"unparsed power line: 'Pads"),
    (edited("Clock                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%",
            "Clock                1.000000e-04 0.000000e+00 0.000000e+00 1.000000e-04  10.0%"), None,
     r"the groups do not add up to the Total row"),
    (edited(COMBINATIONAL_ROW, COMBINATIONAL_ROW[:-12] + "9.551859e-04",
            edited(TOTAL_ROW, TOTAL_ROW[:-12] + "9.551859e-04")), None,
     r"internal, switching and leakage do not add up to the total"),
    (edited("Annotated 464", "Annotated 0"), None, r"read_vcd annotated no pin activities"),
    (edited("Combinational        4.827555e-04", "Combinational        4.8275x5e-04"), None,
     r"unparsed power line: 'Combinational"),
    (INSTANCE_REPORT, ("em4_fa4_1",), r"differ in em4_fa4_2"),
    (edited(" em4_fa4_1\n", " em4_fa4_2\n", INSTANCE_REPORT), ("em4_fa4_1", "em4_fa4_2"), r"em4_fa4_2 appears twice"),
], ids=["cut before total", "no power section", "total renamed", "group renamed", "groups off", "parts off",
        "nothing annotated", "garbled number", "instance extra", "instance twice"])
def test_truncated_or_garbled_power_report_fails(text, instances, message, tmp_path, say):
    path = tmp_path / "power.log"
    path.write_text(text)
    with pytest.raises(PowerError, match=message) as caught:
        power.read_power(path, instances)
    say(f"refused: {caught.value}")


def test_annotated_count_short_of_the_vcd_fails(tmp_path, say):
    path = tmp_path / "power.log"
    path.write_text(REPORT)
    with pytest.raises(PowerError, match=r"read_vcd annotated 464 pins, not the 465 of the VCD") as caught:
        power.read_power(path, None, 465)
    say(f"refused: {caught.value}")


def test_missing_vcd_fails_before_sta(tmp_path, say):
    with pytest.raises(PowerError, match="block.vcd: no VCD file") as caught:
        power.report_power(routed(), [LIBRARY, kit_liberty()], tmp_path / "block.vcd", tmp_path / "run")
    say(f"refused: {caught.value}")


def test_missing_simulator_fails(tmp_path, monkeypatch, short_run, say):
    result, _ = short_run
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(PowerError, match="iverilog is not on the PATH") as caught:
        power.simulate(result.block, result.sdf.path, [power.LIBRARY_MODELS], tmp_path / "run",
                       power.shuffled_pairs()[:4])
    say(f"refused: {caught.value}")
