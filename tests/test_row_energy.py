# Row energy, ngspice against OpenSTA

from pathlib import Path

import pytest

from wamul.block import row_energy
from wamul.block.row_energy import (LIBERTY, LIMIT, SETTLED_SHARE, SLEW_SHARE, VDD, Instance, Row, RowError, Trace,
                                    compare, print_comparison, ramps, read_slews, read_spef, read_vcd, signals,
                                    spice_energies, subcircuit_ports, within)
from wamul.views.liberty_reader import read_liberty

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "lib"
CASES = ROOT / "tests" / "cases" / "row"
SMALL_SPEF = CASES / "row_small.spef.txt"
SMALL_VCD = CASES / "row_small.vcd.txt"
SIGNALS = {"p_em4[4]": "wamul_power.block.p_em4[4]", "em4_pp4_0_y": "wamul_power.block.em4_pp4_0.Y",
           "em4_fa3_1_s": "wamul_power.block.em4_fa3_1.SUM"}


def routed():
    netlist = ROUTED / "6_final.v"
    assert netlist.is_file(), f"{netlist} is missing; `make block` makes the routed library block"
    return ROUTED


def refused(function, *arguments, say):
    with pytest.raises(RowError) as caught:
        function(*arguments)
    say(f"refused: {caught.value}")
    return str(caught.value)


# Routed row against OpenSTA

def test_row_energy_within_limit(tmp_path, say):
    folder = routed()
    say(f"row 4 of em4 in {folder}, run folder {tmp_path}")
    result = compare(folder, tmp_path)
    print_comparison(result, say)
    assert len(result.row.instances) == 10
    assert result.spice_energy > 0 and result.sta_row > 0
    passed = within(result.spice_energy, result.sta_row)
    assert passed, f"OpenSTA reads {result.ratio - 1:+.1%} against ngspice, past {LIMIT:.0%}"


# Limit

@pytest.mark.parametrize("sta, passes", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_limit_on_both_sides(sta, passes, say):
    say(f"ngspice 1, OpenSTA {sta}: {'pass' if passes else 'fail'}")
    assert within(1.0, sta) is passes


@pytest.mark.parametrize("spice, sta", [(1.0, 1.2), (1.2, 1.0)])
def test_unequal_energies_in_both_orders(spice, sta, say):
    say(f"ngspice {spice}, OpenSTA {sta}")
    assert not within(spice, sta)
    assert row_energy.ratio(spice, sta) == pytest.approx(sta / spice)


@pytest.mark.parametrize("spice", [0.0, -1e-15, float("nan")])
def test_no_ngspice_energy_fails(spice, say):
    refused(within, spice, 1e-15, say=say)


# SPEF

def test_spef_totals(say):
    totals = read_spef(SMALL_SPEF, ["em4_fa4_1_s", "em4_fa4_1_c", "p_em4[4]"])
    say(f"totals {totals}")
    assert totals == {"em4_fa4_1_s": 0.0038126, "em4_fa4_1_c": 0.0011, "p_em4[4]": 0.0045}


def test_spef_missing_net_fails(say):
    message = refused(read_spef, SMALL_SPEF, ["em4_fa4_1_s", "em4_fa4_2_s"], say=say)
    assert "em4_fa4_2_s" in message


@pytest.mark.parametrize("line", ["*D_NET *274 0.00x38", "*D_NET *274", "*D_NET *274 -0.001", "*D_NET *274 0.1 0.2"])
def test_spef_garbled_net_fails(line, tmp_path, say):
    path = tmp_path / "garbled.spef"
    path.write_text(SMALL_SPEF.read_text().replace("*D_NET *274 0.0038126", line))
    message = refused(read_spef, path, ["em4_fa4_1_s"], say=say)
    assert "em4_fa4_1_s" in message


def test_spef_net_given_twice_fails(tmp_path, say):
    path = tmp_path / "twice.spef"
    text = SMALL_SPEF.read_text()
    path.write_text(text + text[text.index("*D_NET *275"):])
    refused(read_spef, path, ["em4_fa4_1_c"], say=say)


def test_spef_without_unit_fails(tmp_path, say):
    path = tmp_path / "no_unit.spef"
    path.write_text(SMALL_SPEF.read_text().replace("*C_UNIT 1 PF\n", ""))
    refused(read_spef, path, ["em4_fa4_1_s"], say=say)


def test_spef_missing_file_fails(tmp_path, say):
    refused(read_spef, tmp_path / "none.spef", ["em4_fa4_1_s"], say=say)


# Extracted netlists

def test_missing_extracted_netlist_fails(tmp_path, say):
    message = refused(subcircuit_ports, tmp_path, "ama4_1", say=say)
    assert "signoff extract" in message


def test_extracted_netlist_without_subcircuit_fails(tmp_path, say):
    (tmp_path / "ama4_1.spice").write_text("* ama4_1, extracted by Magic\n.subckt mfa_1 A B\n.ends mfa_1\n")
    refused(subcircuit_ports, tmp_path, "ama4_1", say=say)


def half_adder_nor(pins=None):
    instance = Instance("em4_ha4_0_nor", "aoi21_1", pins or {"A1": "x", "A2": "x", "B1": "y", "Y": "t"})
    trace = Trace(0, 5000, {"x": 0, "y": 1, "t": 0}, {"x": [(1000, 1), (3000, 0)], "y": [(2000, 0)], "t": []})
    return Row((instance,), ("t",), ("x", "y")), trace


def test_deck_refuses_a_missing_netlist(tmp_path, say):
    row, trace = half_adder_nor()
    refused(row_energy.deck, row, trace, {"t": 0.001}, {"x": (0.05, 0.05), "y": (0.05, 0.05)}, tmp_path, say=say)


def test_deck_puts_each_cell_on_its_own_supply(tmp_path, say):
    (tmp_path / "aoi21_1.spice").write_text(".subckt aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y\n.ends aoi21_1\n")
    row, trace = half_adder_nor()
    text, nodes = row_energy.deck(row, trace, {"t": 0.0021}, {"x": (0.05, 0.05), "y": (0.05, 0.05)}, tmp_path)
    say(f"nodes {nodes}")
    lines = text.splitlines()
    assert lines[0].startswith("* wamul row")
    assert f"x0 {nodes['x']} {nodes['x']} {nodes['y']} 0 0 vdd0 vdd0 {nodes['t']} aoi21_1" in lines
    assert "vdd0 vdd0 0 1.8" in lines
    assert f"c{nodes['t']} {nodes['t']} 0 0.0021p" in lines
    assert ".meas tran supply0 integ i(vdd0) from=0 to=5n" in lines
    source = next(line for line in lines if line.startswith(f"v{nodes['y']} "))
    assert source.startswith(f"v{nodes['y']} {nodes['y']} 0 pwl(0.000000n 1.8 1.958333n 1.8 2.041667n 0)")


def test_deck_refuses_an_unconnected_port(tmp_path, say):
    (tmp_path / "aoi21_1.spice").write_text(".subckt aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y\n.ends aoi21_1\n")
    row, trace = half_adder_nor({"A1": "x", "B1": "y", "Y": "t"})
    refused(row_energy.deck, row, trace, {"t": 0.001}, {"x": (0.05, 0.05), "y": (0.05, 0.05)}, tmp_path, say=say)


# VCD

def test_vcd_levels_and_events(say):
    trace = read_vcd(SMALL_VCD, SIGNALS)
    say(f"span {trace.span_ns} ns, start levels {trace.initial}, events {trace.events}")
    assert (trace.start, trace.end) == (9990, 12990)
    assert trace.initial == {"p_em4[4]": 1, "em4_pp4_0_y": 1, "em4_fa3_1_s": 0}
    assert trace.events == {"p_em4[4]": [(1655, 0)], "em4_pp4_0_y": [(1655, 0)], "em4_fa3_1_s": [(2000, 1)]}


def test_vcd_without_an_input_net_fails(tmp_path, say):
    path = tmp_path / "no_input.vcd"
    path.write_text(SMALL_VCD.read_text().replace("$var wire 1 & SUM $end\n", ""))
    message = refused(read_vcd, path, SIGNALS, say=say)
    assert "em4_fa3_1_s" in message


def test_vcd_signal_in_another_scope_fails(say):
    refused(read_vcd, SMALL_VCD, {"em4_pp4_0_y": "wamul_power.em4_pp4_0.Y"}, say=say)


@pytest.mark.parametrize("old, new", [("#11990\n1&", "#11990\nx&"), ("#11990\n1&", "#11990\nq&"),
                                      ("#11645", "#11x45"), ("$timescale\n\t1ps", "$timescale\n\t1ns"),
                                      ("b10000 $", "b0x0000 $"), ("$enddefinitions", "$enddef")])
def test_garbled_vcd_fails(old, new, tmp_path, say):
    path = tmp_path / "garbled.vcd"
    text = SMALL_VCD.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    refused(read_vcd, path, SIGNALS, say=say)


def test_missing_vcd_fails(tmp_path, say):
    refused(read_vcd, tmp_path / "none.vcd", SIGNALS, say=say)


def test_signals_name_the_driver_pins(say):
    nor = Instance("em4_ha4_0_nor", "aoi21_1", {"A1": "x", "A2": "x", "B1": "y", "Y": "t"})
    source = Instance("em4_pp4_0", "aoi21_1", {"A1": "u", "A2": "u", "B1": "v", "Y": "x"})
    row = Row((nor,), ("t",), ("x",))
    library = read_liberty(LIBERTY)
    found = signals(row, {nor.name: nor, source.name: source}, library)
    say(f"signals {found}")
    assert found == {"x": "wamul_power.block.em4_pp4_0.Y", "t": "wamul_power.block.em4_ha4_0_nor.Y"}
    message = refused(signals, Row((nor,), ("t",), ("x", "y")),
                      {nor.name: nor, source.name: source}, library, say=say)
    assert "y" in message


# Input ramps

SLEWS = (0.06, 0.12)


def flat(corners):
    return [value for corner in corners for value in corner]


def test_ramps_take_the_slew_of_their_direction(say):
    corners = ramps(0, [(1000, 1), (3000, 0)], SLEWS)
    say(f"corners {corners}")
    rise, fall = (slew / SLEW_SHARE / 2 for slew in SLEWS)
    expected = [(0, 0), (1 - rise, 0), (1 + rise, VDD), (3 - fall, VDD), (3 + fall, 0)]
    assert flat(corners) == pytest.approx(flat(expected))


@pytest.mark.parametrize("slews", [(0.06, 0.12), (0.12, 0.06)])
def test_ramps_turn_on_a_short_pulse(slews, say):
    corners = ramps(1, [(1000, 0), (1040, 1)], slews)
    say(f"slews {slews}: corners {corners}")
    times = [time for time, _ in corners]
    assert times == sorted(times) and len(set(times)) == len(times)
    lowest = min(volts for _, volts in corners)
    assert 0 < lowest < VDD
    assert corners[-1][1] == VDD
    fall, rise = slews[1] / SLEW_SHARE, slews[0] / SLEW_SHARE
    turn = max(1.04 - rise / 2, 1 - fall / 2 + 1e-3)
    assert lowest == pytest.approx(VDD * (1 - (turn - (1 - fall / 2)) / fall))


@pytest.mark.parametrize("events", [[(1000, 1), (1000, 0)], [(1000, 1), (1001, 0), (1001, 1)]])
def test_ramps_of_edges_at_one_time(events, say):
    corners = ramps(0, events, SLEWS)
    say(f"events {events}: corners {corners}")
    times = [time for time, _ in corners]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert corners[-1][1] == events[-1][1] * VDD


def test_ramps_refuse_edges_out_of_order(say):
    refused(ramps, 0, [(1000, 1), (900, 0)], SLEWS, say=say)


# Slews from sta

SLEW_PINS = {"em4_fa4_1/A": "em4_pp4_1_y", "em4_ha4_0_nor/A1": "em4_pp4_0_y", "em4_ha4_0_sum/A1": "em4_pp4_0_y"}


def slew_lines(lines):
    return list(enumerate(lines, 40))


def test_slews_are_the_mean_over_the_pins_of_a_net(say):
    lines = ["wamul slew em4_fa4_1/A 0.143591 0.177618", "wamul slew em4_ha4_0_nor/A1 0.2 0.1",
             "wamul slew em4_ha4_0_sum/A1 0.3 0.2", ""]
    slews = read_slews(Path("slews.log"), slew_lines(lines), SLEW_PINS)
    say(f"slews {slews}")
    assert slews["em4_pp4_1_y"] == (0.143591, 0.177618)
    assert slews["em4_pp4_0_y"] == pytest.approx((0.25, 0.15))


def test_slowest_slew_passes(say):
    lines = ["wamul slew em4_fa4_1/A 1.4999 0.177618", "wamul slew em4_ha4_0_nor/A1 0.2 1.5",
             "wamul slew em4_ha4_0_sum/A1 0.3 0.2"]
    slews = read_slews(Path("slews.log"), slew_lines(lines), SLEW_PINS)
    say(f"slews {slews}")
    assert slews["em4_pp4_1_y"][0] == 1.4999


@pytest.mark.parametrize("case", ["missing pin", "repeated pin", "other pin", "garbled", "zero", "too slow"])
def test_bad_slew_lines_fail(case, say):
    lines = ["wamul slew em4_fa4_1/A 0.143591 0.177618", "wamul slew em4_ha4_0_nor/A1 0.2 0.1",
             "wamul slew em4_ha4_0_sum/A1 0.3 0.2"]
    changed = {"missing pin": lines[:2], "repeated pin": lines + lines[1:2],
               "other pin": lines + ["wamul slew em4_fa5_1/A 0.1 0.1"],
               "garbled": [lines[0], "wamul slew em4_ha4_0_nor/A1 0.2 nan", lines[2]],
               "zero": [lines[0], "wamul slew em4_ha4_0_nor/A1 0.0 0.1", lines[2]],
               "too slow": [lines[0], "wamul slew em4_ha4_0_nor/A1 1.5001 0.1", lines[2]]}[case]
    refused(read_slews, Path("slews.log"), slew_lines(changed), SLEW_PINS, say=say)


# ngspice measures

def spice_row():
    instance = Instance("em4_ha4_0_nor", "aoi21_1", {"A1": "x", "A2": "x", "B1": "y", "Y": "t"})
    return Row((instance,), ("t",), ("x", "y"))


def spice_log(supply="-4.5e-14", level="1.2e-08"):
    lines = ["", "  Measurements for Transient Analysis", ""]
    if supply is not None:
        lines.append(f"supply0             =   {supply} from=  0.00000e+00 to=  1.21000e-07")
    lines += [f"level_n2            =  {level}", "", "", "Total analysis time (seconds) = 1.2"]
    return "\n".join(lines) + "\n"


def spice_trace(final=0):
    return Trace(0, 121000, {"x": 1, "y": 0, "t": 1 - final}, {"x": [], "y": [], "t": [(5000, final)]})


NODES = {"x": "n0", "y": "n1", "t": "n2"}


def test_spice_energy_of_each_cell(say):
    energies = spice_energies(spice_log(), spice_row(), spice_trace(), NODES)
    say(f"energies {energies}")
    assert energies == {"em4_ha4_0_nor": pytest.approx(4.5e-14 * VDD)}


@pytest.mark.parametrize("final, offset, passes", [(0, 0.999, True), (0, 1.001, False), (1, -0.999, True),
                                                   (1, -1.001, False)])
def test_final_level_just_past_its_limit(final, offset, passes, say):
    level = final * VDD + offset * SETTLED_SHARE * VDD
    say(f"net t ends at {level:.4f} V against level {final}: {'pass' if passes else 'fail'}")
    if passes:
        spice_energies(spice_log(level=f"{level:.6e}"), spice_row(), spice_trace(final), NODES)
    else:
        refused(spice_energies, spice_log(level=f"{level:.6e}"), spice_row(), spice_trace(final), NODES, say=say)


@pytest.mark.parametrize("supply", [None, "1.0e-15", "0", "failed"])
def test_bad_supply_measure_fails(supply, say):
    with pytest.raises((RowError, row_energy.ngspice.SpiceError)) as caught:
        spice_energies(spice_log(supply=supply), spice_row(), spice_trace(), NODES)
    say(f"refused: {caught.value}")
