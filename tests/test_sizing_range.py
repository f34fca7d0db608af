# Sizing over the range of loads and slews

import re
from pathlib import Path

import pytest

from wamul.char import sizing
from wamul.char.sizing import BenchPoint, SizingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"


def arc(title: str, skew: float) -> sizing.Arc:
    """An arc of the given skew in percent, with tphl fixed at 100 ps."""
    tplh = 100e-12 * (200 + skew) / (200 - skew)
    return sizing.Arc(title[0], tplh, "01", 100e-12, "01", label=title)


def result(*skews: float) -> sizing.Result:
    arcs = tuple(arc(title, skew) for title, skew in zip(("A to COUT", "B to COUT", "CIN to COUT"), skews))
    return sizing.Result("mfa_1", {}, arcs, max(skews))


def test_lock_gives_twelve_points_per_cell():
    print("every central cell's skew_range row gives 4 loads by 3 ramps, from 3 fF, 20 ps to 15 fF, 150 ps")
    for name in ("nand2_1", "aoi21_1", "mfa_1", "ama1_1", "ama4_1"):
        points = sizing.range_points(name)
        print(f"  {name}: {', '.join(point.title for point in points)}")
        assert len(points) == 12 == len(set(points))
        assert {point.title for point in sizing.corners(points)} == {"3 fF, 20 ps", "15 fF, 20 ps",
                                                                     "3 fF, 150 ps", "15 fF, 150 ps"}


def test_unlocked_cells_take_the_central_points_scaled_by_drive():
    print("the row cells without a locked row take nand2_1's points, nand2_2 with its loads doubled")
    central = sizing.range_points("nand2_1")
    for name in sizing.UNLOCKED:
        points = sizing.range_points(name)
        scale = 2 if name == "nand2_2" else 1
        print(f"  {name}: {', '.join(point.title for point in points)}")
        assert [point.ramp for point in points] == [point.ramp for point in central]
        assert [point.farads for point in points] == pytest.approx([scale * point.farads for point in central])
    assert {point.title for point in sizing.corners(sizing.range_points("nand2_2"))} == {
        "6 fF, 20 ps", "30 fF, 20 ps", "6 fF, 150 ps", "30 fF, 150 ps"}


@pytest.mark.parametrize("case, message", [
    ("no_row", "0 spec rows named skew_range_nand2_1"),
    ("garbled_value", "'3x' is not a SPICE value"),
])
def test_unlocked_cell_fails_on_a_broken_central_row(case, message, tmp_path):
    # the cases name mfa_1's row, so they are copied with nand2_1's name
    path = tmp_path / f"range_{case}.toml"
    path.write_text((CASES / f"range_{case}.toml").read_text().replace("skew_range_mfa_1", "skew_range_nand2_1"))
    print(f"nor2_1 over {path.name} is refused with '{message}'")
    with pytest.raises(SizingError, match=re.escape(message)):
        sizing.range_points("nor2_1", path)


@pytest.mark.parametrize("case, message", [
    ("no_row", "0 spec rows named skew_range_mfa_1"),
    ("garbled_value", "'3x' is not a SPICE value"),
    ("no_at", "must set 'at' to ramp and cload lists"),
    ("other_key", "must set 'at' to ramp and cload lists"),
    ("empty_list", "cload must be a list of values"),
    ("not_toml", "Expected"),
])
def test_missing_or_garbled_range_row_fails(case, message):
    path = CASES / f"range_{case}.toml"
    print(f"{path.name} is refused with '{message}'")
    with pytest.raises(SizingError, match=re.escape(message)):
        sizing.range_points("mfa_1", path)


def test_missing_limits_file_fails(tmp_path):
    print("a missing specification file stops the study")
    with pytest.raises(SizingError, match="No such file"):
        sizing.range_points("mfa_1", tmp_path / "nokit.limits.toml")


@pytest.mark.parametrize("text, value", [("33.33p", 33.33e-12), ("15f", 15e-15), ("2.8n", 2.8e-9), ("1e-12", 1e-12)])
def test_spice_values(text, value):
    assert sizing.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["3x", "", "p", "fifteen", "1.2.3p"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(SizingError, match="is not a SPICE value"):
        sizing.spice_number(text)


def test_corners_in_either_order():
    print("the corners are the extreme ramps at the extreme loads, whatever the order of the points")
    points = [BenchPoint(ramp, cload) for ramp in ("83.33p", "250p", "33.33p") for cload in ("6f", "15f", "3f", "10f")]
    for order in (points, points[::-1]):
        assert sizing.corners(order) == [BenchPoint("33.33p", "3f"), BenchPoint("33.33p", "15f"),
                                         BenchPoint("250p", "3f"), BenchPoint("250p", "15f")]


def test_worst_point_in_either_order():
    print("the worst point and arc is found whichever point and arc come first")
    near, far = BenchPoint("33.33p", "3f"), BenchPoint("250p", "15f")
    spread = [(near, result(4.0, 9.99)), (far, result(10.01, 3.0))]
    for order in (spread, spread[::-1]):
        point, worst = sizing.worst_point(order)
        print(f"  {[item[0].title for item in order]}: {point.title}, {worst.title} {worst.skew_pct:.2f} %")
        assert point == far and worst.title == "A to COUT" and worst.skew_pct == pytest.approx(10.01)
    swapped = [(near, result(9.99, 4.0)), (far, result(3.0, 10.01))]
    assert sizing.worst_point(swapped)[1].title == "B to COUT"


def test_point_just_past_the_limit_is_not_within():
    print("a candidate 0.01 points past 10 % at one point of the range is not within the limit, and 0.01 under is")
    past = sizing.replace(result(4.0, 3.0), range_pct=10.01)
    under = sizing.replace(result(4.0, 3.0), range_pct=9.99)
    assert not sizing.within(past, sizing.LIMIT_PCT) and sizing.within(under, sizing.LIMIT_PCT)
    assert past.figure == pytest.approx(10.01) and under.figure == pytest.approx(9.99)


def test_empty_or_garbled_range_run_fails():
    print("an empty range run, a point without arcs and a skew that is not a number all fail")
    with pytest.raises(SizingError, match="no point of the range"):
        sizing.worst_point([])
    with pytest.raises(SizingError, match="no arc"):
        sizing.worst_point([(BenchPoint("250p", "3f"), sizing.Result("mfa_1", {}, (), 0.0))])
    broken = sizing.Result("mfa_1", {}, (sizing.Arc("A", float("nan"), "01", 100e-12, "01"),), 0.0)
    with pytest.raises(SizingError, match="is not a number"):
        sizing.worst_point([(BenchPoint("250p", "3f"), broken)])


def test_deck_sets_the_point_after_the_bench():
    print("a deck at a point sets ramp and cload after the bench's own cards, and the bench's point is read back")
    sizes = sizing.plan_sizes("nand2_1", {"A": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.9},
                                          "B": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.9}})
    entries = [("nand2_1", "nand2_1_k0", sizing.subcircuit(sizing.CELLS["nand2_1"], sizes, "nand2_1_k0"))]
    bench = sizing.BENCH.read_text()
    lines = sizing.deck(bench, entries, point=BenchPoint("250p", "15f")).splitlines()
    assert lines.index(".param ramp=250p") > lines.index(".param ramp=83.333p")
    assert lines.index(".param cload=15f") > lines.index(".param cload=6f")
    assert lines[-1] == ".end"
    assert sizing.bench_point(bench) == BenchPoint("83.333p", "6f")
    with pytest.raises(SizingError, match="not both"):
        sizing.bench_point(bench.replace(".param cload=6f", ""))


def test_range_run_names_the_point_of_a_missing_measure(tmp_path, monkeypatch):
    print("a log that lacks one measure at one point of the range fails and names that point")
    sizes = sizing.plan_sizes("nand2_1", {"A": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.9},
                                          "B": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.9}})
    values = {"nand2_1_a_s1_tplh": 90e-12, "nand2_1_a_s1_tphl": 80e-12, "nand2_1_b_s1_tplh": 95e-12,
              "nand2_1_b_s1_tphl": 85e-12, "nand2_1_worst_pct": 200 * 10 / 170}

    def run(folder, text):
        shown = dict(values)
        if ".param cload=15f" in text:
            del shown["nand2_1_b_s1_tphl"]
        body = "\n".join(f"{name:<20}=  {value}" for name, value in shown.items())
        return f"  Measurements for Transient Analysis\n\n{body}\n\nTotal analysis time (seconds) = 0.05\n"

    monkeypatch.setattr(sizing.ngspice, "run", run)
    points = [BenchPoint("33.33p", "3f"), BenchPoint("250p", "15f")]
    with pytest.raises(SizingError, match=r"at 15 fF, 150 ps, nand2_1 \(nand2_1\) arc B.*nand2_1_b_s1_tphl is missing"):
        sizing.over_range(tmp_path, [("nand2_1", "nand2_1", "")], [sizes], points)
    [found] = sizing.over_range(tmp_path, [("nand2_1", "nand2_1", "")], [sizes], points[:1])
    assert found.range_pct == pytest.approx(200 * 10 / 170) and [point for point, _ in found.spread] == points[:1]


@pytest.mark.parametrize("value", ["nan", "inf", "-nan"])
def test_log_with_a_value_that_is_not_a_number_fails(tmp_path, monkeypatch, value):
    print(f"a delay or a worst figure printed as {value} stops the study")
    sizes = sizing.plan_sizes("nand2_1", {"A": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.9},
                                          "B": {"fn": 1, "wn": 0.42, "fp": 1, "wp": 0.9}})
    good = {"nand2_1_a_s1_tplh": "9e-11", "nand2_1_a_s1_tphl": "8e-11", "nand2_1_b_s1_tplh": "9.5e-11",
            "nand2_1_b_s1_tphl": "8.5e-11", "nand2_1_worst_pct": str(200 * 10 / 170)}
    for name in ("nand2_1_b_s1_tplh", "nand2_1_worst_pct"):
        shown = dict(good, **{name: value})
        body = "\n".join(f"{key:<20}=  {number}" for key, number in shown.items())
        text = f"  Measurements for Transient Analysis\n\n{body}\n\nTotal analysis time (seconds) = 0.05\n"
        with pytest.raises(SizingError, match="is not a delay|printed no"):
            sizing.results(text, [("nand2_1", "nand2_1", "")], [sizes])


def checked(figures: dict[str, tuple[float, float]]):
    """A stub check giving each candidate (by its first arc's title) a bench-point and a range figure."""
    def check(result):
        bench, over = figures[result.arcs[0].title]
        return [((0.0, 0.0, False), sizing.replace(sizing.Result("mfa_1", result.sizes, (arc(result.arcs[0].title,
                                                                                           bench),), bench),
                                                   range_pct=over))]
    return check


def candidate(title: str, bench: float, over: float, width: float) -> sizing.Result:
    sizes = {name: sizing.Fingers(1, width) for name in sizing.CELLS["mfa_1"].limits}
    return sizing.Result("mfa_1", sizes, (arc(title, bench),), bench, over)


def test_fallback_keeps_the_bench_point_within_the_limit():
    print("with no candidate within the aim at the bench's point, the fallback keeps to those within 10 % there")
    narrow = candidate("A to COUT", 12.0, 12.0, 0.42)
    wide = candidate("B to COUT", 6.0, 12.3, 0.45)
    check = checked({"A to COUT": (12.0, 12.0), "B to COUT": (6.0, 12.3)})
    for order in ([narrow, wide], [wide, narrow]):
        choice = sizing.pick(order, check)
        print(f"  order {[item.arcs[0].title for item in order]}: {choice.result.arcs[0].title}")
        assert choice.result is wide and not choice.meets


def test_fallback_whose_check_holds_the_limit_is_met():
    print("a fallback whose own check holds 10 % is met, and the lowest checked figure wins")
    ranked = [candidate(title, 4.0, 9.0, width) for title, width in (("A to COUT", 0.42), ("B to COUT", 0.43),
                                                                     ("CIN to COUT", 0.44))]
    fallback = candidate("A to SUM", 4.0, 11.0, 0.42)
    check = checked({"A to COUT": (4.0, 10.5), "B to COUT": (4.0, 10.6), "CIN to COUT": (4.0, 10.7),
                     "A to SUM": (4.0, 8.0)})
    for order in (ranked + [fallback], [fallback] + ranked[::-1]):
        choice = sizing.pick(order, check)
        assert choice.result is fallback and choice.meets
        assert sorted(round(figure, 6) for _, figure in choice.rejected) == [10.5, 10.6, 10.7]


def test_pick_is_never_worse_than_a_checked_candidate():
    print("a fallback whose check reads worse than a checked candidate loses to it")
    ranked = candidate("A to COUT", 4.0, 9.0, 0.45)
    fallback = candidate("B to COUT", 4.0, 11.0, 0.42)
    check = checked({"A to COUT": (4.0, 10.2), "B to COUT": (4.0, 14.0)})
    for order in ([ranked, fallback], [fallback, ranked]):
        choice = sizing.pick(order, check)
        assert choice.result is ranked and not choice.meets
        assert [(item.arcs[0].title, round(figure, 6)) for item, figure in choice.rejected] == [("B to COUT", 14.0)]


def split(stage: tuple[float, float], whole: tuple[float, float], node: str = "coutb") -> sizing.Split:
    """A split of A to COUT with (tplh, tphl) to the node and in whole, in picoseconds."""
    return sizing.Split("A to COUT", node, ("01", stage[0] * 1e-12, whole[0] * 1e-12),
                        ("01", stage[1] * 1e-12, whole[1] * 1e-12))


def test_split_names_the_stage_or_inverter_in_either_sense():
    print("the part of an arc whose rise and fall differ most is named, whichever way it leans")
    assert split((100, 180), (250, 300)).holder().startswith("the carry stage (coutb rising through its p network, "
                                                             "80.0 ps apart)")
    assert split((180, 100), (300, 250)).holder().startswith("the carry stage (coutb falling through its n network")
    assert split((100, 110), (300, 200)).holder() == "the output inverter (rising slower, 110.0 ps apart)"
    assert split((110, 100), (200, 300)).holder() == "the output inverter (falling slower, 110.0 ps apart)"
    both = split((100, 150), (250, 250))
    assert both.stage_pct == pytest.approx(40.0) and both.inverter_pct == pytest.approx(40.0)
    assert both.skew_pct == pytest.approx(0.0)
    with pytest.raises(SizingError, match="must be positive"):
        split((100, 150), (90, 200)).inverter_pct


SPLIT_DECK = """* mfa_1 B to COUT as a plain deck of four instances
{models}
.temp 25
{cell}
vdd vdd 0 1.8
* B rises from the settled state in the r instances and falls from it in the f instances
vbr br 0 pwl(0 0 0.2n 0 0.233333n 1.8 1.533333n 1.8 1.566666n 0)
vbf bf 0 pwl(0 1.8 0.2n 1.8 0.233333n 0 1.533333n 0 1.566666n 1.8)
* A = 0 and CIN = 1 in x01, A = 1 and CIN = 0 in x10
va01 a01 0 0
vc01 c01 0 1.8
va10 a10 0 1.8
vc10 c10 0 0
x01r a01 br c01 0 0 vdd vdd cout01r sum01r plaincell
cc01r cout01r 0 15f
cs01r sum01r 0 15f
x01f a01 bf c01 0 0 vdd vdd cout01f sum01f plaincell
cc01f cout01f 0 15f
cs01f sum01f 0 15f
x10r a10 br c10 0 0 vdd vdd cout10r sum10r plaincell
cc10r cout10r 0 15f
cs10r sum10r 0 15f
x10f a10 bf c10 0 0 vdd vdd cout10f sum10f plaincell
cc10f cout10f 0 15f
cs10f sum10f 0 15f
.meas tran node_fall01r trig v(br) val=0.9 rise=1 targ v(x01r.coutb) val=0.9 fall=1
.meas tran out_rise01r trig v(br) val=0.9 rise=1 targ v(cout01r) val=0.9 rise=1
.meas tran node_rise01r trig v(br) val=0.9 fall=1 targ v(x01r.coutb) val=0.9 rise=1
.meas tran out_fall01r trig v(br) val=0.9 fall=1 targ v(cout01r) val=0.9 fall=1
.meas tran node_fall01f trig v(bf) val=0.9 rise=1 targ v(x01f.coutb) val=0.9 fall=1
.meas tran out_rise01f trig v(bf) val=0.9 rise=1 targ v(cout01f) val=0.9 rise=1
.meas tran node_rise01f trig v(bf) val=0.9 fall=1 targ v(x01f.coutb) val=0.9 rise=1
.meas tran out_fall01f trig v(bf) val=0.9 fall=1 targ v(cout01f) val=0.9 fall=1
.meas tran node_fall10r trig v(br) val=0.9 rise=1 targ v(x10r.coutb) val=0.9 fall=1
.meas tran out_rise10r trig v(br) val=0.9 rise=1 targ v(cout10r) val=0.9 rise=1
.meas tran node_rise10r trig v(br) val=0.9 fall=1 targ v(x10r.coutb) val=0.9 rise=1
.meas tran out_fall10r trig v(br) val=0.9 fall=1 targ v(cout10r) val=0.9 fall=1
.meas tran node_fall10f trig v(bf) val=0.9 rise=1 targ v(x10f.coutb) val=0.9 fall=1
.meas tran out_rise10f trig v(bf) val=0.9 rise=1 targ v(cout10f) val=0.9 rise=1
.meas tran node_rise10f trig v(bf) val=0.9 fall=1 targ v(x10f.coutb) val=0.9 rise=1
.meas tran out_fall10f trig v(bf) val=0.9 fall=1 targ v(cout10f) val=0.9 fall=1
.tran 1p 2.8n
.end
"""


def test_stage_split_matches_a_plain_deck(tmp_path):
    print("mfa_1 B to COUT at 15 fF and a 33.33 ps ramp at its slowest side states: the split against a plain deck")
    from wamul.cells.sizes import SIZES
    cell = sizing.CELLS["mfa_1"]
    sizes = sizing.plan_sizes("mfa_1", SIZES["mfa_1"])
    entry = ("mfa_1", "mfa_1_split", sizing.subcircuit(cell, sizes, "mfa_1_split"))
    splits = sizing.stage_split("mfa_1", entry, BenchPoint("33.333p", "15f"), tmp_path / "study")
    [found] = [item for item in splits if item.title == "B to COUT"]
    plain = SPLIT_DECK.format(models="\n".join(sizing.model_section("tt")),
                            cell=sizing.subcircuit(cell, sizes, "plaincell"))
    values, failed = sizing.measures(sizing.ngspice.run(tmp_path / "plain", plain))
    print(f"  split tplh {found.tplh}, tphl {found.tphl}; plain deck {values}")
    assert not failed

    # side states are A and CIN in pin order, each edge at the slowest state and history
    keys = [state + history for state in ("01", "10") for history in ("r", "f")]
    for key in keys:
        assert values[f"out_rise{key}"] <= found.tplh[2] + 0.1e-12
        assert values[f"out_fall{key}"] <= found.tphl[2] + 0.1e-12
    rise = max(keys, key=lambda key: values[f"out_rise{key}"])
    fall = max(keys, key=lambda key: values[f"out_fall{key}"])
    print(f"  slowest rise {rise}, slowest fall {fall}")
    assert (found.tplh[0], found.tphl[0]) == (rise[:2], fall[:2])
    assert abs(found.tplh[1] - found.tphl[1]) > 10e-12
    assert found.tplh[1] == pytest.approx(values[f"node_fall{rise}"], abs=0.1e-12)
    assert found.tplh[2] == pytest.approx(values[f"out_rise{rise}"], abs=0.1e-12)
    assert found.tphl[1] == pytest.approx(values[f"node_rise{fall}"], abs=0.1e-12)
    assert found.tphl[2] == pytest.approx(values[f"out_fall{fall}"], abs=0.1e-12)
