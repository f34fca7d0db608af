# Simulated arrivals against sta

import math
import os
from pathlib import Path

import pytest

from wamul.block import chain, power
from wamul.block.power import PowerError
from wamul.block.vcd import EARLY_LIMIT, LATE_LIMIT, ArrivalError, Edges, VcdError, check_arrival, latest_edges

ROOT = Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "lib"
LIBRARY = ROOT / "liberty" / "wamul_tt.lib"
EDGES = ROOT / "tests" / "cases" / "arrival" / "edges.vcd"
PAIRS = 300
BITS = ["p_em4[0]", "p_em1[0]"]

# Worked from edges.vcd over (0.99, 3.99] ns with 1 ns periods. p[0] has its latest rise and fall
# in the first period and earlier ones later, p[1] the other way round, and p[0] rises twice in the
# first period (0.20 and 0.45 ns).
LATEST = {
    "p[0]": Edges("p[0]", 0.45, 0.30, 1.0, 1.0),
    "p[1]": Edges("p[1]", 0.40, 0.42, 3.0, 3.0),
    "u1/Y": Edges("u1/Y", 0.20, 0.35, 1.0, 3.0),
}


def kit_liberty():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                "sky130_fd_sc_hd__tt_025C_1v80.lib")


def edited(tmp_path, old, new):
    text = EDGES.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.vcd"
    path.write_text(text.replace(old, new))
    return path


# Routed library block

def test_simulated_edges_reach_sta_at_bit_zero(tmp_path, say):
    assert (ROUTED / "6_final.v").is_file(), f"{ROUTED} holds no routed block; `make block` routes it"
    say(f"simulating {PAIRS} pairs of {ROUTED} at tt")
    run = power.run(ROUTED, [LIBRARY, kit_liberty()], tmp_path / "power", count=PAIRS)
    timings = chain.time_library_chain(ROUTED, "tt", tmp_path / "timing")
    bits = [bit for timing in timings.values() for bit in timing.bits if bit.port in BITS]
    assert sorted(bit.port for bit in bits) == sorted(BITS)

    # compare rise with rise and fall with fall
    checks = power.check_arrivals(run.simulation.vcd, run.simulation.pairs, bits)
    for check in checks:
        say(f"{check.bit} {check.edge}: simulated {check.simulated:.3f} ns, sta {check.sta:.3f} ns, "
            f"{check.difference:+.1f} %")
    assert [(check.bit, check.edge) for check in checks] == [(bit.port, edge) for bit in bits
                                                              for edge in ("rise", "fall")]

    # swap the sta edges on the same figures
    swapped = [chain.Bit(bit.port, bit.fall, bit.rise) for bit in bits]
    with pytest.raises(PowerError, match=r"simulated rise .* past sta's") as caught:
        power.check_arrivals(run.simulation.vcd, run.simulation.pairs, swapped)
    say(f"swapped edges refused: {caught.value}")


def test_missing_run_fails(tmp_path, say):
    bits = [chain.Bit("p[0]", None, None)]
    with pytest.raises(PowerError, match=r"no VCD file") as caught:
        power.check_arrivals(tmp_path / "block.vcd", PAIRS, bits)
    say(f"refused: {caught.value}")


# Reader

def test_latest_edges_of_the_small_file(say):
    found = latest_edges(EDGES, "tb.block", list(LATEST), 0.99, 3.99, 1.0)
    for edges in found.values():
        say(f"{edges.bit}: rise {edges.rise} ns in the period of {edges.rise_period} ns, "
            f"fall {edges.fall} ns in the period of {edges.fall_period} ns")
    assert found == LATEST


@pytest.mark.parametrize("start, end, bit, message", [
    (0.99, 1.99, "p[1]", r"p\[1\] never falls in the window \(0.99, 1.99\]"),
    (1.99, 2.99, "p[0]", r"p\[0\] never rises in the window \(1.99, 2.99\]"),
], ids=["never falls", "never rises"])
def test_bit_without_an_edge_fails(start, end, bit, message, say):
    with pytest.raises(VcdError, match=message) as caught:
        latest_edges(EDGES, "tb.block", [bit], start, end, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("keep, message", [
    (-1, r"truncated file, it ends at 3420 and the window at 3990"),
    (18, r"truncated header, no \$enddefinitions"),
], ids=["body cut", "header cut"])
def test_truncated_file_fails(keep, message, tmp_path, say):
    path = tmp_path / "cut.vcd"
    path.write_text("".join(EDGES.read_text().splitlines(keepends=True)[:keep]))
    with pytest.raises(VcdError, match=message) as caught:
        latest_edges(path, "tb.block", ["p[0]"], 0.99, 3.99, 1.0)
    say(f"refused: {caught.value}")


def test_file_cut_inside_a_line_fails(tmp_path, say):
    path = tmp_path / "cut.vcd"
    path.write_text(EDGES.read_text()[:-1])
    with pytest.raises(VcdError, match=r"truncated file, the last line has no end") as caught:
        latest_edges(path, "tb.block", ["p[0]"], 0.99, 3.99, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("old, new, message", [
    ("#2250\n", "#22z0\n", r"garbled time '#22z0'"),
    ("#2250\n", "#1250\n", r"time 1250 does not follow 2150"),
    ("#1450\nb11", "#1450\nb1q1", r"garbled line 'b1q1 \"'"),
    ("#3350\nb1", "#3350\n%b1", r"garbled line '%b1 \"'"),
    ("1#\n", "1# x\n", r"garbled line or unknown identifier in '1# x'"),
    ("#3400\nb11", "#3400\nbx1", r"p\[1\] is x at 3400 in the window"),
    ("b11 \"\n#2000", "b111 \"\n#2000", r"3 bits for the 2-bit net p\[1\]"),
    ("p [1:0]", "p [2:0]", r"unreadable range"),
], ids=["time", "time backwards", "vector", "unknown line", "identifier", "x in window", "too wide", "range"])
def test_garbled_file_fails(old, new, message, tmp_path, say):
    with pytest.raises(VcdError, match=message) as caught:
        latest_edges(edited(tmp_path, old, new), "tb.block", ["p[0]", "p[1]"], 0.99, 3.99, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("scope, bits, message", [
    ("tb.nokit", ["p[0]"], r"no scope tb.nokit \(scopes: tb, tb.block, tb.block.u1\)"),
    ("tb.block", ["p[2]"], r"no net p\[2\] in scope tb.block"),
    ("tb.block", [], r"no bit to read"),
], ids=["scope", "bit", "no bits"])
def test_missing_scope_or_bit_fails(scope, bits, message, say):
    with pytest.raises(VcdError, match=message) as caught:
        latest_edges(EDGES, scope, bits, 0.99, 3.99, 1.0)
    say(f"refused: {caught.value}")


def test_missing_file_fails(tmp_path, say):
    with pytest.raises(VcdError, match=r"no VCD file") as caught:
        latest_edges(tmp_path / "none.vcd", "tb.block", ["p[0]"], 0.99, 3.99, 1.0)
    say(f"refused: {caught.value}")


# Limits

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("simulated, passes", [
    (1 + LATE_LIMIT / 100 - 1e-4, True),
    (1 + LATE_LIMIT / 100 + 1e-4, False),
    (1 - EARLY_LIMIT / 100 + 1e-4, True),
    (1 - EARLY_LIMIT / 100 - 1e-4, False),
], ids=["inside late", "past late", "inside early", "past early"])
def test_limit_on_each_edge(edge, simulated, passes, say):
    edges = Edges("p[0]", simulated if edge == "rise" else 1.0, simulated if edge == "fall" else 1.0, 0.0, 0.0)
    if passes:
        checks = check_arrival(edges, 1.0, 1.0)
        say(f"{edge} {simulated:.4f} ns against 1 ns: {checks[edge == 'fall'].difference:+.2f} %, held")
        return
    with pytest.raises(ArrivalError, match=rf"p\[0\]: simulated {edge} {simulated:.4f} ns") as caught:
        check_arrival(edges, 1.0, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("edges, rise, fall", [
    (Edges("p_em4[0]", 0.775, 0.671, 60.0, 90.0), 0.779, 0.721),
    (Edges("p[0]", 0.133, 0.157, 60.0, 90.0), 0.134, 0.157),
], ids=["rise later", "fall later"])
def test_swapped_edges_fail(edges, rise, fall, say):
    checks = check_arrival(edges, rise, fall)
    say(f"{edges.bit}: rise {checks[0].difference:+.1f} %, fall {checks[1].difference:+.1f} %")
    with pytest.raises(ArrivalError, match=r"past sta's") as caught:
        check_arrival(edges, fall, rise)
    say(f"swapped refused: {caught.value}")


@pytest.mark.parametrize("rise, fall", [(0.0, 0.7), (0.7, -0.1), (math.nan, 0.7)], ids=["zero", "negative", "nan"])
def test_arrival_not_above_zero_fails(rise, fall, say):
    with pytest.raises(ArrivalError, match=r"needs an sta arrival above zero") as caught:
        check_arrival(Edges("p[0]", 0.7, 0.7, 0.0, 0.0), rise, fall)
    say(f"refused: {caught.value}")
