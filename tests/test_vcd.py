# VCD toggle count

from pathlib import Path

import pytest

from wamul.block.vcd import VcdError, count_toggles

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "power_block"
SMALL = CASES / "small.vcd"
MODELS = ROOT / "verilog" / "wamul.v"

# Worked from small.vcd over (0.5, 3.5] ns: n glitches 0-1-0-1 inside the first period.
SMALL_TOGGLES = {"a[1]": 2, "a[0]": 1, "n": 3, "u1/Y": 2}
SMALL_SETTLED = {"a[1]": 2, "a[0]": 1, "n": 1, "u1/Y": 2}

# Worked from full_adder_tb.v: (A, B, CIN) goes 000, 110, 111, 001, 010, so COUT goes 0, 1, 1, 0, 0
# and SUM 0, 0, 1, 1, 1. No input change flips an output twice.
ADDER_TOGGLES = {"A": 2, "B": 3, "CIN": 2, "COUT": 2, "SUM": 1}


def small_lines():
    return SMALL.read_text().splitlines(keepends=True)


def write(tmp_path, lines, name="cut.vcd"):
    path = tmp_path / name
    path.write_text("".join(lines))
    return path


# Counts

def test_small_file_counts(say):
    toggles = count_toggles(SMALL, "tb.block", 0.5, 3.5, 1.0)
    say(f"toggles {toggles.counts}, settled {toggles.settled}")
    assert toggles.counts == SMALL_TOGGLES
    assert toggles.settled == SMALL_SETTLED
    assert toggles.operations == 3
    assert toggles.per_operation(["n", "u1/Y"]) == pytest.approx(5 / 3)
    assert toggles.settled_per_operation(["n", "u1/Y"]) == pytest.approx(1.0)


def test_window_leaves_out_earlier_and_later_changes(say):
    toggles = count_toggles(SMALL, "tb.block", 1.5, 2.5, 1.0)
    say(f"(1.5, 2.5] ns: {toggles.counts}")
    assert toggles.counts == {"a[1]": 1, "a[0]": 0, "n": 0, "u1/Y": 1}


def test_outer_scope_holds_the_inner_nets_by_path(say):
    toggles = count_toggles(SMALL, "tb", 0.5, 3.5)
    say(f"scope tb: {sorted(toggles.counts)}")
    assert toggles.counts == {**{f"block/{name}": count for name, count in SMALL_TOGGLES.items()}, "clock": 2}
    assert toggles.settled is None


def test_full_adder_toggles_match_the_worked_sequence(tmp_path, say, polled):
    image = tmp_path / "adder.vvp"
    done = polled(["iverilog", "-g2012", "-gspecify", "-s", "full_adder_tb", "-o", str(image),
                   str(CASES / "full_adder_tb.v"), str(MODELS)], cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    done = polled(["vvp", "-n", str(image)], cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    toggles = count_toggles(tmp_path / "adder.vcd", "full_adder_tb.adder", 0.5, 4.5, 1.0)
    say(f"mfa_1 over four operations: {toggles.counts}, settled {toggles.settled}")
    assert toggles.counts == ADDER_TOGGLES
    assert toggles.settled == ADDER_TOGGLES


# Refusals

def test_missing_file_fails(tmp_path, say):
    with pytest.raises(VcdError, match="no VCD file") as caught:
        count_toggles(tmp_path / "none.vcd", "tb.block", 0.5, 3.5, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("keep, message", [
    (-1, r"truncated file, it ends at 3000 and the window at 3500"),
    (-8, r"truncated file, it ends at 1400"),
    (19, r"truncated header, no \$enddefinitions"),
], ids=["last time missing", "body cut", "header cut"])
def test_truncated_file_fails(keep, message, tmp_path, say):
    lines = small_lines()
    with pytest.raises(VcdError, match=message) as caught:
        count_toggles(write(tmp_path, lines[:keep]), "tb.block", 0.5, 3.5, 1.0)
    say(f"refused: {caught.value}")


def test_file_cut_inside_a_line_fails(tmp_path, say):
    text = SMALL.read_text()
    path = tmp_path / "cut.vcd"
    path.write_text(text.rstrip("\n"))
    with pytest.raises(VcdError, match=r"truncated file, the last line has no end") as caught:
        count_toggles(path, "tb.block", 0.5, 3.5, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("old, new, message", [
    ("1\"\n0#", "1\" extra\n0#", r"garbled line '1\" extra'"),
    ("0#\n", "0&\n", r"unknown identifier &"),
    ("#2000\n", "#1200\n", r"time 1200 does not follow 1400"),
    ("#1300\n", "#13x0\n", r"garbled time '#13x0'"),
    ("b1 !\n", "b111 !\n", r"3 bits for the 2-bit net a\[1\]"),
    ("1#\n#3000", "x#\n#3000", r"u1/Y is x at 2250 in the window"),
    ("$timescale\n\t1ps", "$timescale\n\t3ps", r"unreadable timescale '3ps'"),
    ("$var wire 1 \" n $end", "$wire 1 \" n $end", r"garbled header statement"),
], ids=["trailing text", "unknown identifier", "time backwards", "garbled time", "too wide", "x in window",
        "timescale", "garbled header"])
def test_garbled_file_fails(old, new, message, tmp_path, say):
    text = SMALL.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "garbled.vcd"
    path.write_text(text.replace(old, new))
    with pytest.raises(VcdError, match=message) as caught:
        count_toggles(path, "tb.block", 0.5, 3.5, 1.0)
    say(f"refused: {caught.value}")


def test_missing_scope_fails(say):
    with pytest.raises(VcdError, match=r"no scope tb.nokit \(scopes: tb, tb.block, tb.block.u1\)") as caught:
        count_toggles(SMALL, "tb.nokit", 0.5, 3.5, 1.0)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("start, end, period, message", [
    (0.5, 3.0, 1.0, r"no whole number of 1.0 ns periods"),
    (0.5, 3.5, 0.0001, r"the period 0.0001 ns is no whole number of time units"),
    (3.5, 0.5, 1.0, r"the window \(3.5, 0.5\] ns is empty"),
], ids=["half period", "below the time unit", "empty"])
def test_bad_window_fails(start, end, period, message, say):
    with pytest.raises(VcdError, match=message) as caught:
        count_toggles(SMALL, "tb.block", start, end, period)
    say(f"refused: {caught.value}")


def test_unknown_net_in_a_sum_fails(say):
    toggles = count_toggles(SMALL, "tb.block", 0.5, 3.5, 1.0)
    with pytest.raises(VcdError, match=r"no net u2/Y in scope tb.block") as caught:
        toggles.per_operation(["n", "u2/Y"])
    say(f"refused: {caught.value}")
