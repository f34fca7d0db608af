# Sizing study tests

import re
from pathlib import Path

import pytest

from wamul.cells.sizes import SIZES
from wamul.char import sizing
from wamul.char.sizing import Size, SizingError

ROOT = Path(__file__).resolve().parents[1]

# Worst skew of the chosen sizes in each datasheet's sizing study, in percent
NAND2_TABLE_PCT = 4.70
AOI21_TABLE_PCT = 4.79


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
        for pin in cell.inputs:
            for state in sizing.side_states(cell, pin):
                for edge in sizing.EDGES:
                    assert f".meas tran {name}_{pin.lower()}_s{state}_{edge} " in bench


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


def test_chosen_nand2_run_matches_table(tmp_path):
    print("one ngspice run of the chosen nand2_1, as the study builds it and as the committed CDL")
    sizes = sizing.plan_sizes("nand2_1", SIZES["nand2_1"])
    cell = sizing.CELLS["nand2_1"]
    entries = [("nand2_1", "nand2_1_k0", sizing.subcircuit(cell, sizes, "nand2_1_k0")),
               ("nand2_1", "nand2_1", (ROOT / "cells" / "nand2_1.cdl").read_text())]
    study, bench = sizing.simulate(tmp_path / "run", entries, [sizes, sizes])
    print(f"study {study.worst_pct:.4f} %, committed CDL {bench.worst_pct:.4f} %, table {NAND2_TABLE_PCT:.2f} %")

    assert study.worst_pct == pytest.approx(NAND2_TABLE_PCT, abs=0.006)
    assert bench.worst_pct == pytest.approx(study.worst_pct, abs=1e-3)
    datasheet = (ROOT / "doc" / "datasheets" / "nand2_1.md").read_text()
    assert f"{NAND2_TABLE_PCT:.2f} %" in datasheet


def test_chosen_aoi21_run_matches_table(tmp_path):
    print("one ngspice run of the chosen aoi21_1, as the study builds it and as the committed CDL")
    sizes = sizing.plan_sizes("aoi21_1", SIZES["aoi21_1"])
    cell = sizing.CELLS["aoi21_1"]
    entries = [("aoi21_1", "aoi21_1_k0", sizing.subcircuit(cell, sizes, "aoi21_1_k0")),
               ("aoi21_1", "aoi21_1", (ROOT / "cells" / "aoi21_1.cdl").read_text())]
    study, bench = sizing.simulate(tmp_path / "run", entries, [sizes, sizes])
    print(f"study {study.worst_pct:.4f} %, committed CDL {bench.worst_pct:.4f} %, table {AOI21_TABLE_PCT:.2f} %")

    assert study.worst_pct == pytest.approx(AOI21_TABLE_PCT, abs=0.006)
    assert study.worst_pct <= sizing.AIM_PCT
    assert bench.worst_pct == pytest.approx(study.worst_pct, abs=1e-3)
    datasheet = (ROOT / "doc" / "datasheets" / "aoi21_1.md").read_text()
    assert f"{AOI21_TABLE_PCT:.2f} %" in datasheet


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
    print("where every candidate misses the limit, the pick says so and keeps the fewest sites")
    narrow = fake_result({"A1": Size(1, 0.42, 1, 1.00), "A2": Size(1, 0.42, 1, 1.00), "B1": Size(1, 0.42, 1, 1.00)},
                         (40.0, 44.7, 82.9))
    broad = fake_result({"A1": Size(2, 0.42, 3, 1.00), "A2": Size(2, 0.42, 3, 1.00), "B1": Size(1, 0.42, 3, 1.00)},
                        (6.7, 12.5, 4.8))
    for order in ([narrow, broad], [broad, narrow]):
        choice = sizing.pick(order, lambda result: [((0.0, 0.0, False), result)])
        assert choice.result is narrow and not choice.meets
    with pytest.raises(SizingError, match="no candidate"):
        sizing.pick([], lambda result: [])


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
