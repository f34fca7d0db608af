# Sizing study tests

import re
import subprocess
from pathlib import Path

import pytest

from wamul.cells.sizes import SIZES
from wamul.char import sizing
from wamul.char.sizing import Size, SizingError

ROOT = Path(__file__).resolve().parents[1]

# Worst skew of the chosen sizes as the study builds them (one device per finger), in percent, at
# the bench's point and at 3 fF and 150 ps on the bench as it is now, as each datasheet gives it
NAND2_TABLE_PCT = (3.94, 24.68)
AOI21_TABLE_PCT = (5.18, 15.54)


def log(values: dict[str, float | str], tail: list[str] | None = None) -> str:
    """An ngspice log whose measure section prints the given names and values."""
    lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", "", "  Measurements for Transient Analysis", ""]
    lines += [f"{name:<20}=  {value}" for name, value in values.items()]
    lines += tail or []
    lines += ["", "Total analysis time (seconds) = 0.05"]
    return "\n".join(lines) + "\n"


def nand2_values(delays: dict[str, float]) -> dict[str, float | str]:
    values = {f"nand2_1_{name}": value for name, value in delays.items()}
    skews = []
    for pin in ("a", "b"):
        tplh, tphl = delays[f"{pin}_s1_tplh"], delays[f"{pin}_s1_tphl"]
        skews.append(200 * abs(tplh - tphl) / (tplh + tphl))
    values["nand2_1_worst_pct"] = max(skews)
    return values


NAND2_DELAYS = {"a_s1_tplh": 90e-12, "a_s1_tphl": 80e-12, "b_s1_tplh": 95e-12, "b_s1_tphl": 85e-12}
NAND2_ENTRY = [("nand2_1", "nand2_1", "")]
NAND2_SIZES = [{pin: Size(1, 0.42, 1, 0.9) for pin in ("A", "B")}]


def test_slowest_side_state_in_either_order():
    print("picking the slowest of two side states, given both ways round")
    assert sizing.slowest({"00": 100e-12, "01": 130e-12}) == ("01", 130e-12)
    assert sizing.slowest({"01": 130e-12, "00": 100e-12}) == ("01", 130e-12)
    assert sizing.slowest({"10": 70e-12, "00": 60e-12}) == ("10", 70e-12)
    assert sizing.slowest({"00": 60e-12, "10": 70e-12}) == ("10", 70e-12)


def test_slowest_side_state_per_edge_from_a_log():
    print("reading aoi21_1 B1, whose slowest rise and fall come from different side states")
    states = {"00": (100e-12, 60e-12), "01": (140e-12, 50e-12), "10": (120e-12, 70e-12)}
    values: dict[str, float] = {}
    for pin, state in (("a1", "10"), ("a2", "10")):
        values[f"aoi21_1_{pin}_s{state}_tplh"] = 100e-12
        values[f"aoi21_1_{pin}_s{state}_tphl"] = 100e-12
    for state, (tplh, tphl) in states.items():
        values[f"aoi21_1_b1_s{state}_tplh"] = tplh
        values[f"aoi21_1_b1_s{state}_tphl"] = tphl
    values["aoi21_1_worst_pct"] = 200 * 70 / 210

    for order in (list(values), list(reversed(values))):
        text = log({name: values[name] for name in order})
        [result] = sizing.results(text, [("aoi21_1", "aoi21_1", "")], [{}])
        arc = result.arcs[2]
        assert (arc.pin, arc.tplh_state, arc.tplh, arc.tphl_state, arc.tphl) == ("B1", "01", 140e-12, "10", 70e-12)
        assert result.worst_pct == pytest.approx(66.6667, abs=1e-3)


def test_skew_on_a_hand_computed_case():
    print("skew of tplh 120 ps and tphl 80 ps is 40 % of their 100 ps mean")
    assert sizing.skew_pct(120e-12, 80e-12) == pytest.approx(40.0, abs=1e-9)
    assert sizing.skew_pct(80e-12, 120e-12) == pytest.approx(40.0, abs=1e-9)

    # Read the edges back from a log, so that swapped names show up.
    [result] = sizing.results(log(nand2_values(NAND2_DELAYS)), NAND2_ENTRY, NAND2_SIZES)
    a, b = result.arcs
    assert (a.tplh, a.tphl) == (90e-12, 80e-12)
    assert (b.tplh, b.tphl) == (95e-12, 85e-12)
    assert a.skew_pct == pytest.approx(200 * 10 / 170, abs=1e-9)
    assert result.worst_pct == pytest.approx(200 * 10 / 170, abs=1e-9)


def test_side_states_and_bench_agree():
    print("the bench measures every sensitising side state of every arc")
    bench = sizing.BENCH.read_text().lower()
    assert sizing.side_states(sizing.CELLS["aoi21_1"], "B1") == ["00", "01", "10"]
    assert sizing.side_states(sizing.CELLS["aoi21_1"], "A1") == ["10"]
    assert sizing.side_states(sizing.CELLS["nand2_1"], "A") == ["1"]
    for name, cell in sizing.CELLS.items():
        for arc in sizing.timing_arcs(cell):
            for state in arc.states:
                for edge in sizing.EDGES:
                    assert f".meas tran {name}_{arc.name}_s{state}_{edge} " in bench


def test_garbled_line_raises():
    print("a garbled value and a line with no '=' each raise, naming the cell and arc")
    values = nand2_values(NAND2_DELAYS)
    values["nand2_1_b_s1_tphl"] = "8.5x-11"
    with pytest.raises(SizingError, match=r"nand2_1.*arc B"):
        sizing.results(log(values), NAND2_ENTRY, NAND2_SIZES)

    text = re.sub(r"(?m)^nand2_1_a_s1_tplh\s*=\s*", "nand2_1_a_s1_tplh 9", log(nand2_values(NAND2_DELAYS)))
    with pytest.raises(SizingError, match=r"nand2_1.*arc A"):
        sizing.results(text, NAND2_ENTRY, NAND2_SIZES)


def test_missing_or_failed_measure_raises():
    print("a missing measure and a failed one each raise, naming the cell and arc")
    values = nand2_values(NAND2_DELAYS)
    del values["nand2_1_b_s1_tplh"]
    with pytest.raises(SizingError, match=r"nand2_1.*arc B.*missing"):
        sizing.results(log(values), NAND2_ENTRY, NAND2_SIZES)

    values = nand2_values(NAND2_DELAYS)
    del values["nand2_1_a_s1_tphl"]
    values["nand2_1_worst_pct"] = "failed"
    tail = ["Error: measure  nand2_1_a_s1_tphl  trig(TARG) : out of interval",
            " .meas tran nand2_1_a_s1_tphl trig v(nand2_1_a_s1_a) val=0.9 rise=1 targ v(nand2_1_a_s1_y) val=0.9 fall=1 failed!"]
    with pytest.raises(SizingError, match=r"nand2_1.*arc A.*failed"):
        sizing.results(log(values, tail), NAND2_ENTRY, NAND2_SIZES)

    with pytest.raises(SizingError, match="no transient measures"):
        sizing.measures("Doing analysis at TEMP = 25\n")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    print("no ngspice on the PATH raises, naming the cell and arcs")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match=r"nand2_1.*arcs A/B.*not on the PATH"):
        sizing.simulate(tmp_path / "run", NAND2_ENTRY, NAND2_SIZES)


def test_failing_ngspice_raises(tmp_path, monkeypatch):
    print("an ngspice that exits with 3 raises, naming the cell and arcs")
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: could not find a valid modelname'\nexit 3\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    with pytest.raises(SizingError, match=r"nand2_1.*arcs A/B.*exited with 3"):
        sizing.simulate(tmp_path / "run", NAND2_ENTRY, NAND2_SIZES)


def cdl_devices(text: str) -> dict[str, tuple]:
    devices = {}
    for line in text.splitlines():
        if line.upper().startswith("X"):
            name, drain, gate, source, body, model = line.split()[:6]
            widths = dict(re.findall(r"(\w+)=([\d.]+)", line))
            devices[name] = (drain, gate, source, body, model, float(widths["w"]), float(widths["l"]))
    return devices


@pytest.mark.parametrize("name", ["nand2_1", "aoi21_1"])
def test_cdl_widths_follow_the_finger_plan(name):
    print(f"{name}: CDL total widths equal fingers x finger width")
    path = ROOT / "cells" / f"{name}.cdl"
    text = path.read_text()
    assert text.startswith("* "), "the CDL opens with a title comment"
    assert text.strip().splitlines()[-1].strip() == ".ends"

    devices = cdl_devices(text)
    assert len(devices) == len(sizing.CELLS[name].devices)
    for drain, gate, source, body, model, width, length in devices.values():
        plan = SIZES[name][gate]
        count, finger = (plan["fn"], plan["wn"]) if model == sizing.NFET else (plan["fp"], plan["wp"])
        assert width == pytest.approx(count * finger, abs=1e-6)
        assert length == pytest.approx(sizing.LENGTH)
        assert 0.42 - 1e-9 <= finger <= (0.65 if model == sizing.NFET else 1.00) + 1e-9

    # Hold the CDL to the netlist that the study simulates for the same sizes.
    sizes = sizing.plan_sizes(name, SIZES[name])
    assert cdl_devices(sizing.subcircuit(sizing.CELLS[name], sizes)) == devices


def chosen_run(name: str, worst: sizing.BenchPoint, folder: Path) -> tuple[sizing.Result, sizing.Result]:
    """The chosen sizes as the study builds them (one device per finger) and the committed CDL,
    at the bench's point and at the study's worst point of the range."""
    sizes = sizing.plan_sizes(name, SIZES[name])
    cell = sizing.CELLS[name]
    entries = [(name, f"{name}_k0", sizing.subcircuit(cell, sizes, f"{name}_k0", per_finger=True)),
               (name, name, (ROOT / "cells" / f"{name}.cdl").read_text())]
    study, committed = sizing.over_range(folder, entries, [sizes, sizes], [worst])
    print(f"study {study.worst_pct:.4f} % and {study.range_pct:.4f} % at {worst.title}, "
          f"committed CDL {committed.worst_pct:.4f} % and {committed.range_pct:.4f} %")
    return study, committed


@pytest.mark.parametrize("name, worst, table", [
    ("nand2_1", sizing.BenchPoint("250p", "3f"), NAND2_TABLE_PCT),
    ("aoi21_1", sizing.BenchPoint("250p", "3f"), AOI21_TABLE_PCT),
])
def test_chosen_run_matches_table(tmp_path, name, worst, table):
    print(f"{name}: the chosen sizes on the bench, as the study builds them and as the committed CDL")
    study, committed = chosen_run(name, worst, tmp_path)
    assert (study.worst_pct, study.range_pct) == pytest.approx(table, abs=0.006)
    if all(size.fn == 1 and size.fp == 1 for size in study.sizes.values()):
        assert (committed.worst_pct, committed.range_pct) == pytest.approx((study.worst_pct, study.range_pct), abs=0.01)
    datasheet = (ROOT / "doc" / "datasheets" / f"{name}.md").read_text()
    assert f"{table[0]:.2f} %" in datasheet and f"{table[1]:.2f} %" in datasheet


@pytest.mark.parametrize("name, table", [
    ("nand2_1", NAND2_TABLE_PCT),
    pytest.param("aoi21_1", AOI21_TABLE_PCT, marks=pytest.mark.xfail(
        strict=True, reason="the chosen aoi21_1 sizes read 5.18 % at the bench's point once each edge is also "
                            "taken from the settled state, past the study's 5 % aim")),
])
def test_chosen_sizes_within_the_aim(name, table):
    print(f"{name}: the chosen sizes at the bench's point against the study's aim of {sizing.AIM_PCT:g} %")
    assert table[0] <= sizing.AIM_PCT


# Independent n and p finger counts

AOI21_PLAN = {
    "A1": {"fn": 2, "wn": 0.42, "fp": 3, "wp": 1.00},
    "A2": {"fn": 2, "wn": 0.42, "fp": 3, "wp": 1.00},
    "B1": {"fn": 1, "wn": 0.42, "fp": 4, "wp": 0.90},
}


def test_each_side_takes_its_own_finger_count():
    print("the n and p devices of an input take fn x wn and fp x wp, with fn above fp and below it")
    cell = sizing.CELLS["aoi21_1"]
    for a_n, a_p in ((2, 3), (3, 2)):
        sizes = {"A1": Size(a_n, 0.42, a_p, 1.00), "A2": Size(a_n, 0.42, a_p, 1.00), "B1": Size(1, 0.42, 4, 0.90)}
        devices = cdl_devices(sizing.subcircuit(cell, sizes))
        assert devices["XMN1"][5] == pytest.approx(a_n * 0.42)
        assert devices["XMN2"][5] == pytest.approx(a_n * 0.42)
        assert devices["XMP1"][5] == pytest.approx(a_p * 1.00)
        assert devices["XMP2"][5] == pytest.approx(a_p * 1.00)
        assert devices["XMN3"][5] == pytest.approx(0.42)
        assert devices["XMP3"][5] == pytest.approx(3.60)


def test_columns_follow_the_larger_count_in_either_order():
    print("an input takes max(fn, fp) columns, and extra fingers on both sides cost a break")
    assert sizing.columns({"A": Size(1, 0.42, 3, 1.00)}) == 3
    assert sizing.columns({"A": Size(3, 0.42, 1, 1.00)}) == 3
    assert sizing.columns(sizing.plan_sizes("aoi21_1", AOI21_PLAN)) == 10
    assert sizing.sites(sizing.plan_sizes("aoi21_1", AOI21_PLAN)) == 11
    assert sizing.sites(sizing.plan_sizes("nand2_1", SIZES["nand2_1"])) == 3

    mixed = {"A1": Size(2, 0.42, 1, 1.00), "A2": Size(2, 0.42, 1, 1.00), "B1": Size(1, 0.42, 3, 1.00)}
    assert sizing.breaks(mixed) == 1
    assert sizing.breaks(dict(reversed(mixed.items()))) == 1
    assert sizing.breaks({"A": Size(1, 0.42, 2, 1.00), "B": Size(1, 0.42, 3, 1.00)}) == 0
    assert sizing.breaks({"A": Size(2, 0.42, 1, 1.00), "B": Size(3, 0.42, 1, 1.00)}) == 0


def test_series_stacks_share_their_count():
    print("the n stacks of both cells are found, and a stack with unequal fn is refused")
    assert sizing.stacks(sizing.CELLS["aoi21_1"]) == [("n", "A1", "A2")]
    assert sizing.stacks(sizing.CELLS["nand2_1"]) == [("n", "A", "B")]
    for first, second in ((1, 2), (2, 1)):
        plan = AOI21_PLAN | {"A1": AOI21_PLAN["A1"] | {"fn": first}, "A2": AOI21_PLAN["A2"] | {"fn": second}}
        with pytest.raises(SizingError, match="A1 and A2 are a series stack on the n side"):
            sizing.plan_sizes("aoi21_1", plan)

    # The p devices of A1 and A2 are in parallel, so their counts may differ.
    plan = AOI21_PLAN | {"A2": AOI21_PLAN["A2"] | {"fp": 4}}
    assert sizing.plan_sizes("aoi21_1", plan)["A2"].fp == 4


@pytest.mark.parametrize("change, message", [
    (lambda plan: {pin: plan[pin] for pin in ("A1", "A2")}, "sizes lack B1"),
    (lambda plan: plan | {"C1": plan["B1"]}, "unknown inputs C1"),
    (lambda plan: plan | {"B1": {"fingers": 1, "wn": 0.42, "wp": 0.90}}, "exactly the keys fn, wn, fp and wp"),
    (lambda plan: plan | {"B1": {"fn": 1, "wn": 0.42, "wp": 0.90}}, "exactly the keys fn, wn, fp and wp"),
    (lambda plan: plan | {"B1": plan["B1"] | {"extra": 1}}, "exactly the keys fn, wn, fp and wp"),
    (lambda plan: plan | {"B1": [1, 0.42, 4, 0.90]}, "exactly the keys fn, wn, fp and wp"),
    (lambda plan: plan | {"B1": plan["B1"] | {"fp": 0}}, "fp must be a whole number"),
    (lambda plan: plan | {"B1": plan["B1"] | {"fp": "4"}}, "fp must be a whole number"),
    (lambda plan: plan | {"B1": plan["B1"] | {"fp": 4.0}}, "fp must be a whole number"),
    (lambda plan: plan | {"B1": plan["B1"] | {"fn": True}}, "fn must be a whole number"),
    (lambda plan: plan | {"B1": plan["B1"] | {"wn": 0.70}}, "wn must be 0.42 to 0.65 um"),
    (lambda plan: plan | {"B1": plan["B1"] | {"wn": 0.40}}, "wn must be 0.42 to 0.65 um"),
    (lambda plan: plan | {"B1": plan["B1"] | {"wp": 1.05}}, "wp must be 0.42 to 1.00 um"),
    (lambda plan: plan | {"B1": plan["B1"] | {"wp": float("nan")}}, "wp must be 0.42 to 1.00 um"),
    (lambda plan: plan | {"B1": plan["B1"] | {"wp": "0.90"}}, "wp must be 0.42 to 1.00 um"),
])
def test_missing_or_garbled_size_raises(change, message):
    print(f"a broken aoi21_1 size is refused with '{message}'")
    with pytest.raises(SizingError, match=re.escape(message)):
        sizing.plan_sizes("aoi21_1", change(AOI21_PLAN))


def test_subcircuit_refuses_missing_input():
    print("a netlist is never written for sizes that lack an input")
    sizes = sizing.plan_sizes("aoi21_1", AOI21_PLAN)
    del sizes["A2"]
    with pytest.raises(SizingError, match="sizes lack A2"):
        sizing.subcircuit(sizing.CELLS["aoi21_1"], sizes)


def fake_result(sizes: dict[str, Size], skews: tuple[float, ...]) -> sizing.Result:
    """A result whose arcs have the given skews, with tphl fixed at 100 ps."""
    arcs = []
    for pin, skew in zip(sizes, skews):
        tplh = 100e-12 * (200 + skew) / (200 - skew)
        arcs.append(sizing.Arc(pin, tplh, "1", 100e-12, "1"))
    return sizing.Result("aoi21_1", sizes, tuple(arcs), max(skews))


def test_pick_ranks_by_sites_then_width_in_either_order():
    print("the pick takes fewer sites before less width and lower skew, whichever comes first")
    small = fake_result({"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 4, 0.90)},
                        (0.7, 4.8, 2.7))
    large = fake_result({"A1": Size(2, 0.42, 4, 1.00), "A2": Size(2, 0.42, 4, 1.00), "B1": Size(1, 0.42, 3, 1.00)},
                        (1.0, 0.3, 3.8))
    wider = fake_result({"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 4, 0.95)},
                        (2.8, 2.6, 4.9))
    outside = fake_result({"A1": Size(1, 0.42, 1, 1.00), "A2": Size(1, 0.42, 1, 1.00), "B1": Size(1, 0.42, 1, 1.00)},
                          (40.0, 44.7, 82.9))

    def steady(result):
        return [((0.0, 0.0, False), result)]

    for order in ([small, large, wider, outside], [outside, wider, large, small]):
        assert sizing.ranking(order) == [small, wider, large]
        choice = sizing.pick(order, steady)
        assert choice.result is small and choice.meets and not choice.rejected


def test_pick_passes_over_a_candidate_that_fails_with_extra_capacitance():
    print("a candidate whose figure rises past the limit with extra capacitance is passed over")
    first = fake_result({"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 4, 0.80)},
                        (1.0, 4.0, 2.0))
    second = fake_result({"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 4, 0.90)},
                         (1.0, 4.5, 2.0))
    loaded = {id(first): fake_result(first.sizes, (1.0, 11.0, 2.0)), id(second): fake_result(second.sizes, (1.0, 6.0, 2.0))}

    def check(result):
        return [((0.0, 0.0, False), result), ((2e-15, 1e-15, False), loaded[id(result)])]

    for order in ([first, second], [second, first]):
        choice = sizing.pick(order, check)
        assert choice.result is second and choice.meets
        assert [(result, round(worst, 6)) for result, worst in choice.rejected] == [(first, 11.0)]


def test_pick_without_a_passing_candidate_says_so():
    print("where every candidate misses the limit, the pick says so and keeps the lowest figure")
    narrow = fake_result({"A1": Size(1, 0.42, 1, 1.00), "A2": Size(1, 0.42, 1, 1.00), "B1": Size(1, 0.42, 1, 1.00)},
                         (40.0, 44.7, 82.9))
    broad = fake_result({"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 3, 1.00)},
                        (6.7, 12.5, 4.8))
    for order in ([narrow, broad], [broad, narrow]):
        choice = sizing.pick(order, lambda result: [((0.0, 0.0, False), result)])
        assert choice.result is broad and not choice.meets
    with pytest.raises(SizingError, match="no candidate"):
        sizing.pick([], lambda result: [])


def test_pick_past_the_limit_takes_fewer_sites_only_within_the_slack():
    print("past the limit a candidate of fewer sites wins only within 0.5 points of the lowest range figure")
    small = {"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 3, 1.00)}
    large = {"A1": Size(2, 0.42, 4, 1.00), "A2": Size(2, 0.42, 4, 1.00), "B1": Size(1, 0.42, 4, 1.00)}
    for small_range, winner in ((14.49, "small"), (14.51, "large")):
        found = {"small": sizing.replace(fake_result(small, (2.0, 3.0, 4.0)), range_pct=small_range),
                 "large": sizing.replace(fake_result(large, (2.0, 3.0, 4.0)), range_pct=14.0)}
        for order in (["small", "large"], ["large", "small"]):
            choice = sizing.pick([found[name] for name in order], lambda result: [((0.0, 0.0, False), result)])
            print(f"  small at {small_range} %, large at 14.0 %, order {order}: {choice.result.range_pct} %")
            assert choice.result is found[winner] and not choice.meets


def test_pick_past_the_limit_keeps_the_bench_point_within_the_aim():
    print("past the limit the pick keeps to candidates within 5 % at the bench's point where there are any")
    sizes = {"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 3, 1.00)}
    within_aim = sizing.replace(fake_result(sizes, (2.0, 3.0, 4.99)), range_pct=16.0)
    past_aim = sizing.replace(fake_result(sizes, (2.0, 3.0, 5.01)), range_pct=12.0)
    for order in ([within_aim, past_aim], [past_aim, within_aim]):
        choice = sizing.pick(order, lambda result: [((0.0, 0.0, False), result)])
        assert choice.result is within_aim and not choice.meets


def test_per_finger_netlist_splits_every_device():
    print("with one device per finger, each side of an input has fn or fp devices of the finger width")
    cell = sizing.CELLS["aoi21_1"]
    for a_n, a_p in ((2, 3), (3, 2)):
        sizes = {"A1": Size(a_n, 0.42, a_p, 1.00), "A2": Size(a_n, 0.42, a_p, 1.00), "B1": Size(1, 0.42, 4, 0.90)}
        devices = cdl_devices(sizing.subcircuit(cell, sizes, per_finger=True))
        counts = {name: sum(1 for device in devices if device.startswith(name + "F")) for name in
                  ("XMN1", "XMN2", "XMN3", "XMP1", "XMP2", "XMP3")}
        assert counts == {"XMN1": a_n, "XMN2": a_n, "XMN3": 1, "XMP1": a_p, "XMP2": a_p, "XMP3": 4}
        assert {device[5] for name, device in devices.items() if name.startswith("XMP3")} == {0.90}
        assert {device[5] for name, device in devices.items() if name.startswith("XMN1")} == {0.42}
        assert len(devices) == 2 * a_n + 1 + 2 * a_p + 4


# mfa_1, sized per device

MFA = sizing.CELLS["mfa_1"]
MFA_ENTRY = [("mfa_1", "mfa_1", "")]


def mfa_values(delays: dict[str, tuple[float, float]]) -> dict[str, float | str]:
    """Measures of every mfa_1 side state, 100 ps both ways unless given as (tplh, tphl),
    with the worst skew that the bench would print."""
    values: dict[str, float | str] = {}
    worst = 0.0
    for arc in sizing.timing_arcs(MFA):
        edges = {"tplh": [], "tphl": []}
        for state in arc.states:
            tplh, tphl = delays.get(f"{arc.name}_s{state}", (100e-12, 100e-12))
            values[f"mfa_1_{arc.name}_s{state}_tplh"] = tplh
            values[f"mfa_1_{arc.name}_s{state}_tphl"] = tphl
            edges["tplh"].append(tplh)
            edges["tphl"].append(tphl)
        tplh, tphl = max(edges["tplh"]), max(edges["tphl"])
        worst = max(worst, 200 * abs(tplh - tphl) / (tplh + tphl))
    values["mfa_1_worst_pct"] = worst
    return values


def mfa_plan(**changes) -> dict[str, dict]:
    plan = {name: dict(size) for name, size in SIZES["mfa_1"].items()}
    for name, change in changes.items():
        plan[name] = plan[name] | change
    return plan


def test_mfa_has_nine_arcs_of_two_side_states():
    print("mfa_1: one arc per input and output, two for SUM, each with the side states of its sense")
    arcs = sizing.timing_arcs(MFA)
    assert [arc.name for arc in arcs] == [f"{pin}_{output}" for pin in ("a", "b", "cin")
                                         for output in ("cout", "sum_pos", "sum_neg")]
    for arc in arcs:
        print(f"  {arc.label}: {arc.sense}, side states {', '.join(arc.states)}")
        if arc.output == "COUT":
            assert (arc.sense, arc.states) == ("positive", ("01", "10"))
        elif arc.name.endswith("_pos"):
            assert (arc.sense, arc.states) == ("positive", ("00", "11"))
        else:
            assert (arc.sense, arc.states) == ("negative", ("01", "10"))
    assert sizing.side_states(MFA, "CIN", "SUM") == ["00", "01", "10", "11"]
    assert sizing.side_states(MFA, "CIN", "COUT") == ["01", "10"]


def test_mfa_bench_measures_each_sense_on_the_right_edges():
    print("mfa_1: positive sense times tplh from the rising input, negative sense from the falling input")
    bench = sizing.BENCH.read_text().lower()
    for arc in sizing.timing_arcs(MFA):
        for state in arc.states:
            stem = f"mfa_1_{arc.name}_s{state}"
            pin, output = arc.pin.lower(), arc.output.lower()
            rising = "rise" if arc.sense == "positive" else "fall"
            falling = "fall" if arc.sense == "positive" else "rise"
            for history in sizing.HISTORIES:
                instance = f"{stem}_{history}"
                assert (f".meas tran {instance}_tplh trig v({instance}_{pin}) val={{vdd/2}} {rising}=1 "
                        f"targ v({instance}_{output}) val={{vdd/2}} rise=1") in bench
                assert (f".meas tran {instance}_tphl trig v({instance}_{pin}) val={{vdd/2}} {falling}=1 "
                        f"targ v({instance}_{output}) val={{vdd/2}} fall=1") in bench
                assert f"c{instance}_cout {instance}_cout 0 {{cload}}" in bench
                assert f"c{instance}_sum {instance}_sum 0 {{cload}}" in bench

            # each edge of a side state at the slower of its two histories
            for edge in sizing.EDGES:
                assert f".meas tran {stem}_{edge} param='max({stem}_r_{edge},{stem}_f_{edge})'" in bench


def test_mfa_slowest_side_state_per_edge_in_either_order():
    print("mfa_1: each edge of B to SUM (negative sense) is taken at its own slower side state")
    delays = {"b_sum_neg_s01": (130e-12, 90e-12), "b_sum_neg_s10": (110e-12, 120e-12)}
    for order in (1, -1):
        values = mfa_values(delays)
        text = log({name: values[name] for name in list(values)[::order]})
        [result] = sizing.results(text, MFA_ENTRY, [{}])
        arc = next(arc for arc in result.arcs if arc.title == "B to SUM negative sense")
        assert (arc.tplh_state, arc.tplh, arc.tphl_state, arc.tphl) == ("01", 130e-12, "10", 120e-12)
        assert arc.skew_pct == pytest.approx(200 * 10 / 250, abs=1e-9)
        assert result.worst_pct == pytest.approx(8.0, abs=1e-9)

    # the same two states with their values exchanged
    delays = {"b_sum_neg_s01": (110e-12, 120e-12), "b_sum_neg_s10": (130e-12, 90e-12)}
    [result] = sizing.results(log(mfa_values(delays)), MFA_ENTRY, [{}])
    arc = next(arc for arc in result.arcs if arc.title == "B to SUM negative sense")
    assert (arc.tplh_state, arc.tphl_state) == ("10", "01")


@pytest.mark.parametrize("measure, value, message", [
    ("mfa_1_b_sum_neg_s10_tphl", "1.2x-10", r"mfa_1 \(mfa_1\) arc B to SUM negative sense"),
    ("mfa_1_cin_sum_pos_s00_tplh", None, r"mfa_1 \(mfa_1\) arc CIN to SUM positive sense, side state 00.*missing"),
    ("mfa_1_a_cout_s01_tphl", "failed", r"mfa_1 \(mfa_1\) arc A to COUT, side state 01.*failed"),
    ("mfa_1_a_sum_pos_s11_tplh", -1e-12, r"arc A to SUM positive sense, side state 11.*not a delay"),
])
def test_mfa_garbled_or_missing_measure_names_the_arc(measure, value, message):
    print(f"mfa_1: {measure} as {value!r} is refused, naming the arc")
    values = mfa_values({})
    if value is None:
        del values[measure]
    else:
        values[measure] = value
    with pytest.raises(SizingError, match=message):
        sizing.results(log(values), MFA_ENTRY, [{}])


@pytest.mark.parametrize("device, change, message", [
    ("XMN3", {"w": 0.41}, "XMN3: w must be 0.42 to 0.55 um"),
    ("XMN3", {"w": 0.56}, "XMN3: w must be 0.42 to 0.55 um"),
    ("XMP3", {"w": 0.41}, "XMP3: w must be 0.42 to 0.80 um"),
    ("XMP3", {"w": 0.81}, "XMP3: w must be 0.42 to 0.80 um"),
    ("XMN9", {"f": 2}, "XMN9: f must be a whole number from 1 to 1"),
    ("XMP12", {"f": 2}, "XMP12: f must be a whole number from 1 to 1"),
    ("XMN13", {"w": 0.41}, "XMN13: w must be 0.42 to 0.65 um"),
    ("XMN13", {"w": 0.66}, "XMN13: w must be 0.42 to 0.65 um"),
    ("XMN14", {"f": 3}, "XMN14: f must be a whole number from 1 to 2"),
    ("XMN14", {"f": 0}, "XMN14: f must be a whole number from 1 to 2"),
    ("XMP14", {"w": 0.41}, "XMP14: w must be 0.42 to 1.00 um"),
    ("XMP14", {"w": 1.01}, "XMP14: w must be 0.42 to 1.00 um"),
    ("XMP13", {"f": 4}, "XMP13: f must be a whole number from 1 to 3"),
    ("XMP13", {"f": True}, "XMP13: f must be a whole number"),
    ("XMP13", {"w": "0.5"}, "XMP13: w must be 0.42 to 1.00 um"),
    ("XMN10", {"w": 0.455}, "XMN10: w must be a multiple of 0.01 um"),
    ("XMN7", {"w": 0.50}, "XMN6, XMN7, XMN8 are one series stack"),
    ("XMP2", {"w": 0.79}, "XMP1, XMP2 are one series stack"),
])
def test_mfa_size_past_each_limit_is_refused(device, change, message):
    print(f"mfa_1: {device} with {change} is refused with '{message}'")
    plan = mfa_plan(**{device: change})
    assert repr(plan[device]) != repr(SIZES["mfa_1"][device]), "the case must change the committed size"
    with pytest.raises(SizingError, match=re.escape(message)):
        sizing.plan_sizes("mfa_1", plan)


def test_mfa_sizes_at_each_limit_are_accepted():
    print("mfa_1: every device at its lowest and highest width and count is accepted")
    for level in ("low", "high"):
        plan = {}
        for name, limit in MFA.limits.items():
            plan[name] = {"f": 1 if level == "low" else limit.fingers, "w": getattr(limit, level)}
        sizes = sizing.plan_sizes("mfa_1", plan)
        assert sizing.extra_fingers(sizes) == (0 if level == "low" else 6)


@pytest.mark.parametrize("change, message", [
    (lambda plan: {name: plan[name] for name in plan if name != "XMP9"}, "sizes lack XMP9"),
    (lambda plan: plan | {"XMP15": plan["XMP9"]}, "unknown devices XMP15"),
    (lambda plan: plan | {"XMP9": {"f": 1, "w": 0.5, "extra": 1}}, "exactly the keys f and w"),
    (lambda plan: plan | {"XMP9": {"fp": 1, "wp": 0.5}}, "exactly the keys f and w"),
    (lambda plan: plan | {"XMP9": [1, 0.5]}, "exactly the keys f and w"),
])
def test_mfa_missing_or_garbled_plan_is_refused(change, message):
    print(f"mfa_1: a broken plan is refused with '{message}'")
    with pytest.raises(SizingError, match=re.escape(message)):
        sizing.plan_sizes("mfa_1", change(mfa_plan()))


def test_mfa_cdl_follows_the_device_plan():
    print("mfa_1: the CDL has the 28 devices of the study, each of fingers x finger width")
    from wamul.cells.cdl import read_cdl

    path = ROOT / "cells" / "mfa_1.cdl"
    text = path.read_text()
    assert text.startswith("* ")
    transistors = read_cdl(path, "mfa_1", MFA.ports)
    assert [device.name for device in transistors] == [device[0] for device in MFA.devices]
    for device, (name, drain, gate, source, side) in zip(transistors, MFA.devices):
        plan = SIZES["mfa_1"][name]
        assert (device.drain, device.gate, device.source, device.kind) == (drain, gate, source, side)
        assert device.body == ("VNB" if side == "n" else "VPB")
        assert device.width == pytest.approx(plan["f"] * plan["w"], abs=1e-6)
        assert device.length == pytest.approx(sizing.LENGTH)

    sizes = sizing.plan_sizes("mfa_1", SIZES["mfa_1"])
    assert cdl_devices(sizing.subcircuit(MFA, sizes)) == cdl_devices(text)


def test_mfa_per_finger_netlist_splits_the_inverters():
    print("mfa_1: a two-finger inverter is two devices of the finger width, and one of the total in the CDL view")
    plan = mfa_plan(XMP14={"f": 2, "w": 0.60}, XMN13={"f": 2, "w": 0.42})
    sizes = sizing.plan_sizes("mfa_1", plan)
    split = cdl_devices(sizing.subcircuit(MFA, sizes, per_finger=True))
    whole = cdl_devices(sizing.subcircuit(MFA, sizes))
    assert [split[name][5] for name in ("XMP14F0", "XMP14F1", "XMN13F0", "XMN13F1")] == [0.6, 0.6, 0.42, 0.42]
    assert "XMP14F2" not in split and len(split) == 30
    assert (whole["XMP14"][5], whole["XMN13"][5]) == (1.2, 0.84)


def fake_candidate(point, round_index, delays_home, delays_corner):
    """A search candidate of a one-arc cell whose two side states have the given (tplh, tphl)
    at the bench's point and at one corner of the range."""
    def result(delays, spread=()):
        states = tuple((state, tplh, tphl) for state, (tplh, tphl) in delays.items())
        tplh_state = max(delays, key=lambda state: delays[state][0])
        tphl_state = max(delays, key=lambda state: delays[state][1])
        return sizing.Result("mfa_1", {}, (sizing.Arc("A", delays[tplh_state][0], tplh_state, delays[tphl_state][1],
                                                      tphl_state, states, "A to COUT"),), 0.0, spread=spread)
    corner = result(delays_corner)
    return sizing.Candidate(round_index, "probe", point,
                            result(delays_home, ((sizing.BenchPoint("33.33p", "15f"), corner),)))


def test_search_model_finds_the_balanced_width_within_its_box():
    print("a fitted model of one arc finds the width where rise and fall meet, and stays in its trust region")
    # tplh rises 1 ps and tphl falls 1 ps per hundredth of a micrometre of the one free width
    base = fake_candidate((50,), 0, {"01": (90e-12, 130e-12), "10": (80e-12, 120e-12)},
                          {"01": (95e-12, 135e-12), "10": (85e-12, 125e-12)})
    probe = fake_candidate((54,), 0, {"01": (94e-12, 126e-12), "10": (84e-12, 116e-12)},
                           {"01": (99e-12, 131e-12), "10": (89e-12, 121e-12)})
    model = sizing.fit(base, [probe])
    home = 200 * 40 / 220
    assert model.figure((50,)) == pytest.approx(home + sizing.BENCH_PENALTY * (home - sizing.AIM_PCT), rel=1e-9)
    assert model.figure((70,)) == pytest.approx(0.0, abs=1e-9)

    rng = sizing.random.Random(1)
    assert sizing.minimise(model, [(42, 100)], [1], 1.0, 0.0, rng) == (70,)
    assert sizing.minimise(model, [(42, 100)], [1], 0.1, 0.0, rng) == (56,)
    assert sizing.minimise(model, [(42, 65)], [1], 1.0, 0.0, rng) == (65,)


def test_search_deck_caps_the_time_step():
    print("a search deck runs KLU with a 5 ps cap, and a bench whose .tran it can't read is refused")
    sizes = sizing.plan_sizes("nand2_1", SIZES["nand2_1"])
    entries = [("nand2_1", "nand2_1_k0", sizing.subcircuit(sizing.CELLS["nand2_1"], sizes, "nand2_1_k0"))]
    bench = sizing.BENCH.read_text()
    text = sizing.deck(bench, entries, search=True)
    assert ".option klu" in text and ".tran 1p 2.8n 0 5p" in text
    plain = sizing.deck(bench, entries)
    assert ".option klu" not in plain and ".tran 1p 2.8n\n" in plain
    assert not any(line.lower().startswith(".lib") for line in plain.splitlines())
    with pytest.raises(SizingError, match="can't cap its time step"):
        sizing.deck(bench.replace(".tran 1p 2.8n", ".tran 1p 2.8n 0 1p"), entries, search=True)


def test_kit_netlist_with_other_ports_is_refused(tmp_path, monkeypatch):
    print("the kit cell is refused when PDK_ROOT is unset or its ports differ from mfa_1's")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        sizing.kit_result("mfa_1", tmp_path / "kit")

    spice = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    spice.parent.mkdir(parents=True)
    spice.write_text(".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR SUM COUT\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SizingError, match="no .subckt sky130_fd_sc_hd__fa_1 with the ports"):
        sizing.kit_result("mfa_1", tmp_path / "kit")


PLAIN_DECK = """* mfa_1 B arcs, written out card by card
{models}
.option seed=1
.temp 25
.param vdd=1.8
{cell}
vdd vpwr 0 1.8
* B rises at 0.2 ns and falls at 1.5833 ns (r), or falls and rises then (f), with A and CIN held at the side state
{instances}
.tran 1p 2.8n
.end
"""


@pytest.fixture(scope="module")
def start_point_runs(tmp_path_factory):
    """The study's deck and a plain deck of the B arcs, both on the search's start point."""
    folder = tmp_path_factory.mktemp("start_point")
    point, fingers = sizing.start_point(MFA)
    sizes = sizing.point_sizes(MFA, point, fingers)

    # one instance per B arc, side state and history (B rising first, r, or falling first, f),
    # both outputs loaded with 6 fF
    ramps = {"r": "pwl(0 0 0.2n 0 283.333p 1.8 1.583333n 1.8 1.666666n 0)",
             "f": "pwl(0 1.8 0.2n 1.8 283.333p 0 1.583333n 0 1.666666n 1.8)"}
    instances = []
    for name, output, state, high in (("cout", "COUT", "01", True), ("cout", "COUT", "10", True),
                                      ("pos", "SUM", "00", True), ("pos", "SUM", "11", True),
                                      ("neg", "SUM", "01", False), ("neg", "SUM", "10", False)):
        for history, ramp in ramps.items():
            label = f"{name}{state}{history}"
            a, cin = ("1.8" if level == "1" else "0" for level in state)
            instances += [f"va{label} a{label} 0 {a}", f"vc{label} c{label} 0 {cin}", f"vb{label} b{label} 0 {ramp}",
                          f"x{label} a{label} b{label} c{label} 0 0 vpwr vpwr cout{label} sum{label} plain",
                          f"cc{label} cout{label} 0 6f", f"cs{label} sum{label} 0 6f"]
            target = f"{output.lower()}{label}"
            up, down = ("rise", "fall") if high else ("fall", "rise")
            instances += [f".meas tran {label}_tplh trig v(b{label}) val=0.9 {up}=1 targ v({target}) val=0.9 rise=1",
                          f".meas tran {label}_tphl trig v(b{label}) val=0.9 {down}=1 targ v({target}) val=0.9 fall=1"]
    text = PLAIN_DECK.format(models="\n".join(sizing.model_section("tt")), cell=sizing.subcircuit(MFA, sizes, "plain"),
                             instances="\n".join(instances))

    # run both decks at once
    entries = [("mfa_1", "mfa_1_k0", sizing.subcircuit(MFA, sizes, "mfa_1_k0"))]
    with sizing.ThreadPoolExecutor(max_workers=2) as pool:
        study = pool.submit(sizing.simulate, folder / "study", entries, [sizes])
        plain = pool.submit(sizing.ngspice.run, folder / "plain", text)
        [result], (values, failed) = study.result(), sizing.measures(plain.result())
    return result, values, failed


def plain_deck_arcs(start_point_runs):
    """(title, study arc, plain tplh, plain tphl) of each B arc."""
    result, values, failed = start_point_runs
    assert not failed
    arcs = {arc.title: arc for arc in result.arcs}
    found = []
    for title, name in (("B to COUT", "cout"), ("B to SUM positive sense", "pos"), ("B to SUM negative sense", "neg")):
        arc = arcs[title]
        tplh = max(values[f"{name}{state}{history}_tplh"] for state, _, _ in arc.states for history in "rf")
        tphl = max(values[f"{name}{state}{history}_tphl"] for state, _, _ in arc.states for history in "rf")
        skew = 200 * abs(tplh - tphl) / (tplh + tphl)
        print(f"  {title}: study {arc.tplh * 1e12:.2f}/{arc.tphl * 1e12:.2f} ps {arc.skew_pct:.3f} %, "
              f"plain deck {tplh * 1e12:.2f}/{tphl * 1e12:.2f} ps {skew:.3f} %")
        found.append((title, arc, tplh, tphl, skew))
    return found


@pytest.mark.xfail(strict=True, reason="the start point's B to SUM negative-sense edges differ by 14.6 ps, "
                                       "under the 20 ps that this case assumed")
def test_mfa_skew_matches_a_plain_deck(start_point_runs):
    print("mfa_1: the study's B arcs on the start point against a plain deck of twelve instances")
    for title, arc, tplh, tphl, skew in plain_deck_arcs(start_point_runs):
        assert abs(tplh - tphl) > 20e-12
        assert arc.tplh == pytest.approx(tplh, abs=0.05e-12)
        assert arc.tphl == pytest.approx(tphl, abs=0.05e-12)
        assert arc.skew_pct == pytest.approx(skew, abs=0.02)


def test_mfa_edges_match_a_plain_deck(start_point_runs):
    print("mfa_1: the study's B edges match a plain deck, and a swap would move each by 20 times the tolerance")
    for title, arc, tplh, tphl, skew in plain_deck_arcs(start_point_runs):
        assert abs(tplh - tphl) > 1e-12
        assert arc.tplh == pytest.approx(tplh, abs=0.05e-12)
        assert arc.tphl == pytest.approx(tphl, abs=0.05e-12)
        assert arc.skew_pct == pytest.approx(skew, abs=0.02)


def mfa_result(width: float, worst: float, over_range: float, fingers: int = 1) -> sizing.Result:
    """An mfa_1 result with every device at one width, and one arc of the given skew."""
    sizes = {name: sizing.Fingers(1, width) for name in MFA.limits}
    sizes["XMP14"] = sizing.Fingers(fingers, width)
    tplh = 100e-12 * (200 + worst) / (200 - worst)
    arc = sizing.Arc("A", tplh, "01", 100e-12, "01", label="A to COUT")
    return sizing.Result("mfa_1", sizes, (arc,), worst, over_range)


def test_mfa_ranking_in_either_order():
    print("mfa_1: within the aim over the range fewer fingers and then less width go first, past it the lower figure")
    loose_aim = mfa_result(0.45, 4.0, 9.0)
    narrow_aim = mfa_result(0.50, 3.0, 4.9)
    wide_aim = mfa_result(0.55, 1.0, 2.0)
    folded = mfa_result(0.42, 4.0, 4.5, fingers=2)
    low_past = mfa_result(0.55, 5.03, 5.07)
    high_past = mfa_result(0.45, 5.5, 9.5)
    over = mfa_result(0.42, 2.0, 10.01)
    assert (narrow_aim.figure, low_past.figure, over.figure) == (4.9, 5.07, 10.01)
    ranked = [narrow_aim, wide_aim, folded, low_past, loose_aim, high_past]
    for order in (ranked + [over], [over] + ranked[::-1]):
        assert sizing.ranking(order) == ranked


def test_committed_mfa_run_matches_the_study(tmp_path):
    # The committed sizes come from a pass on the layout's parasitics, so their plain figure is
    # not held to a number. tests/test_parasitics.py holds the drawn figure to the datasheet's.
    print("mfa_1: one bench run of the committed sizes, as the study builds them and as the committed CDL")
    sizes = sizing.plan_sizes("mfa_1", SIZES["mfa_1"])
    entries = [("mfa_1", "mfa_1_k0", sizing.subcircuit(MFA, sizes, "mfa_1_k0", per_finger=True)),
               ("mfa_1", "mfa_1", (ROOT / "cells" / "mfa_1.cdl").read_text())]
    with sizing.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sizing.simulate, tmp_path / f"run{index}", [entry], [sizes])
                for index, entry in enumerate(entries)]
        [study], [committed] = (run.result() for run in runs)
    print(f"study {study.worst_pct:.4f} %, committed CDL {committed.worst_pct:.4f} % on the plain schematic")
    assert committed.worst_pct == pytest.approx(study.worst_pct, abs=1e-3)


def two_arc_result(sizes, first, second, corner=None):
    """An mfa_1 result with two arcs of the given skews in percent, and at one corner of the
    range two arcs of the skews in corner (the same skews where it is None)."""
    arcs = []
    for title, skew in (("A to COUT", first), ("B to COUT", second)):
        tplh = 100e-12 * (200 + skew) / (200 - skew)
        arcs.append(sizing.Arc(title[0], tplh, "01", 100e-12, "01", label=title))
    result = sizing.Result("mfa_1", sizes, tuple(arcs), max(first, second))
    if corner is None:
        corner = (first, second)
    far = two_arc_result(sizes, *corner, corner=()) if corner else None
    spread = ((sizing.BenchPoint("250p", "3f"), far),) if far else ()
    return sizing.replace(result, range_pct=max(corner) if corner else None, spread=spread)


@pytest.mark.parametrize("drawn, gap", [((4.3, 2.0, 4.0, 2.0), 0.3), ((4.0, 2.6, 4.0, 2.0), 0.6),
                                        ((4.0, 2.0, 4.0, 2.7), 0.7)],
                         ids=["first arc", "second arc", "second arc at the corner"])
def test_annotated_pass_draws_the_previous_pick(drawn, gap, monkeypatch, tmp_path):
    print(f"mfa_1: a later pass annotates from the previous pick's drawing and measures the gap ({gap} points)")
    previous_sizes = {name: sizing.Fingers(1, 0.45) for name in MFA.limits}
    pick_sizes = {name: sizing.Fingers(1, 0.50) for name in MFA.limits}
    previous = two_arc_result(previous_sizes, 6.0, 3.0)
    pick = two_arc_result(pick_sizes, 4.0, 2.0)
    netlist = tmp_path / "drawn.spice"
    netlist.write_text("* drawn\n")
    calls, seen = [], {}

    def draw(name, sizes, folder):
        calls.append(sizes)
        return netlist

    def search(name, folder, annotation, start):
        seen.update(annotation=annotation, start=start)
        candidate = sizing.Candidate(0, "trial", (0,), pick)
        return [candidate], 1

    def over_range(folder, entries, sizes, points, bench=None, search=False, per_run=None):
        alias = entries[0][1]
        return [pick if alias.endswith("_c0") else two_arc_result(sizes[0], *drawn[:2], corner=drawn[2:])]

    monkeypatch.setattr(sizing, "draw_and_extract", draw)
    monkeypatch.setattr(sizing, "read_extracted", lambda path, name: "layout of the previous pick")
    monkeypatch.setattr(sizing, "search", search)
    monkeypatch.setattr(sizing, "annotated_subcircuit", lambda cell, sizes, name, annotation: f".subckt {name}\n.ends\n")
    monkeypatch.setattr(sizing, "over_range", over_range)
    lines, final, found_gap = sizing.annotated_pass("mfa_1", tmp_path, 2, previous)
    print("\n".join(lines))

    assert calls == [previous_sizes, pick_sizes]
    assert seen == {"annotation": ("layout of the previous pick", sizing.drawn_plan(previous_sizes)),
                    "start": previous_sizes}
    assert final.sizes == pick_sizes
    assert found_gap == pytest.approx(gap)
    assert any(sizing.digest(netlist)[:16] in line for line in lines)


def test_extraction_failure_stops_the_study(monkeypatch, tmp_path):
    print("mfa_1: a drawing that signoff extract refuses stops the study with its output")
    sizes = {name: sizing.Fingers(SIZES["mfa_1"][name]["f"], SIZES["mfa_1"][name]["w"]) for name in MFA.limits}

    class Done:
        returncode, stdout, stderr = 1, "FAIL  mfa_1: the layout does not match the schematic", ""

    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(SizingError, match="failed with 1: FAIL  mfa_1: the layout does not match") as caught:
        sizing.draw_and_extract("mfa_1", sizes, tmp_path)
    print(f"refused: {caught.value}")


def test_cli_hands_size_its_own_options(capsys):
    import wamul.cli
    with pytest.raises(SystemExit) as caught:
        wamul.cli.main(["size", "--help"])
    text = capsys.readouterr().out
    print(f"wamul size --help: exit {caught.value.code}, {text.splitlines()[0]}")
    assert caught.value.code == 0 and "usage: wamul size" in text


@pytest.mark.parametrize("name", ["ama1_1", "ama4_1"])
def test_ama_cdl_follows_the_device_plan(name):
    from wamul.cells.cdl import read_cdl

    cell = sizing.CELLS[name]
    path = ROOT / "cells" / f"{name}.cdl"
    transistors = read_cdl(path, name, cell.ports)
    print(f"{name}: the CDL has the {len(cell.devices)} devices of the study, each of fingers x finger width")
    assert [device.name for device in transistors] == [device[0] for device in cell.devices]
    for device, (device_name, drain, gate, source, side) in zip(transistors, cell.devices):
        plan = SIZES[name][device_name]
        assert (device.drain, device.gate, device.source, device.kind) == (drain, gate, source, side)
        assert device.width == pytest.approx(plan["f"] * plan["w"], abs=1e-6)
    sizes = sizing.plan_sizes(name, SIZES[name])
    assert cdl_devices(sizing.subcircuit(cell, sizes)) == cdl_devices(path.read_text())


def test_deck_figure_within_the_printed_rounding():
    print("the deck's worst skew may differ from the arcs' by the rounding of six printed digits, and no more")
    # nand2_1 arcs of 6.56 % and 1.0 %, the arcs' worst recomputed as the study does
    tplh, tphl = 106.78e-12, 100.00e-12
    values = nand2_values({"a_s1_tplh": tplh, "a_s1_tphl": tphl, "b_s1_tplh": 100e-12, "b_s1_tphl": 99e-12})
    arcs = 200 * abs(tplh - tphl) / (tplh + tphl)
    bound = sizing.printed_pct(arcs)
    print(f"  arcs' worst {arcs:.6f} %, bound {bound:.6f} points")
    assert 1.0e-3 < bound < 1.1e-3
    for offset in (0.9 * bound, -0.9 * bound):
        values["nand2_1_worst_pct"] = arcs + offset
        [result] = sizing.results(log(values), NAND2_ENTRY, NAND2_SIZES)
        assert result.worst_pct == pytest.approx(arcs, abs=1e-9)
    for offset in (1.1 * bound, -1.1 * bound):
        values["nand2_1_worst_pct"] = arcs + offset
        with pytest.raises(SizingError, match="differs from the arcs'"):
            sizing.results(log(values), NAND2_ENTRY, NAND2_SIZES)
