# Characterisation benchmark figures

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = Path(__file__).resolve().parent / "cases" / "char_benchmark_output.txt"


def load():
    # register the module before running it, because dataclasses look their module up by name
    spec = importlib.util.spec_from_file_location("char_benchmark", ROOT / "benches" / "char_benchmark.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules["char_benchmark"] = module
    spec.loader.exec_module(module)
    return module


bench = load()


@pytest.fixture(autouse=True)
def sample_cells(monkeypatch):
    # The sample run characterised the first two cells, before mfa_1 was built.
    monkeypatch.setattr(bench, "CELLS", ("nand2_1", "aoi21_1"))


def sample():
    return SAMPLE.read_text().splitlines()


def test_sample_output_parses(say):
    run = bench.parse(sample())
    say(f"sample: {run.processes} processes, {len(run.batches)} batches, summaries {run.summaries}")
    assert run.processes == 8
    assert run.total == (31, 11.3)
    assert run.summaries == {("nand2_1", "tt"): (5, 3.1), ("nand2_1", "ss"): (5, 3.0),
                             ("aoi21_1", "tt"): (10, 8.1), ("aoi21_1", "ss"): (11, 11.3)}

    # count each kind and add up the batch seconds
    expected = {("nand2_1", "tt"): (2, 2, 1, 5.8), ("nand2_1", "ss"): (2, 2, 1, 5.8),
                ("aoi21_1", "tt"): (5, 4, 1, 27.4), ("aoi21_1", "ss"): (5, 5, 1, 31.2)}
    for (cell, corner), (probes, grids, leakage, seconds) in expected.items():
        found = (*(len(run.of(cell, corner, kind)) for kind in ("probe", "grid", "leakage")),
                 sum(batch.seconds for batch in run.of(cell, corner)))
        say(f"{cell} {corner}: probe, grid, leakage and seconds {found}")
        assert found[:3] == (probes, grids, leakage)
        assert found[3] == pytest.approx(seconds)

    batch = run.of("aoi21_1", "tt", "probe")[1]
    assert (batch.arc, batch.side, batch.seconds) == ("B1->Y negative_unate", "s01", 1.9)


@pytest.mark.parametrize("old, new", [
    ("nand2_1 tt arc A->Y negative_unate side s1, grid, 49 points in 1.5 s",
     "nand2_1 tt arc A->Y negative_unate side s1, grid, 49 points in 1,5 s"),
    ("aoi21_1 tt arc A1->Y negative_unate side s10, grid", "aoi21_1 tt arc A1 to Y negative_unate side s10, grid"),
    ("nand2_1 tt: 5 batches in 3.1 s", "nand2_1 tt: five batches in 3.1 s"),
    ("on 8 ngspice processes at once", "on eight ngspice processes at once"),
    ("31 batches in 11.3 s on 8 processes", "31 batches in 11.3 s on 8 cpus"),
])
def test_garbled_line_fails(say, old, new):
    text = SAMPLE.read_text()
    assert text.count(old) == 1, f"the sample lacks {old!r}"
    with pytest.raises(bench.BenchmarkError, match="can't be read") as caught:
        bench.parse(text.replace(old, new).splitlines())
    say(f"garbled {new!r}: {caught.value}")


@pytest.mark.parametrize("dropped, message", [
    ("wamul char: aoi21_1 ss: 11 batches", "no summary line for aoi21_1 ss"),
    ("wamul char: 2 cells at tt, ss", "ngspice processes at once"),
    ("wamul char: 31 batches in", "closing line"),
    ("wamul char: nand2_1 ss arc B->Y negative_unate side s1, grid", "4 batch lines, but the summary gives 5"),
])
def test_missing_line_fails(say, dropped, message):
    lines = sample()
    kept = [line for line in lines if not line.startswith(dropped)]
    assert len(kept) == len(lines) - 1, f"the sample has no single line {dropped!r}"
    with pytest.raises(bench.BenchmarkError, match=message) as caught:
        bench.parse(kept)
    say(f"without {dropped!r}: {caught.value}")


def test_request_mismatch_fails(say):
    with pytest.raises(bench.BenchmarkError, match="ran 2 cells at tt, ss, not 2 at tt$") as caught:
        bench.parse(sample(), corners=("tt",))
    say(f"tt alone: {caught.value}")


def test_aoi21_batches_from_its_function(say):
    states = {arc.pin: len(arc.states) for arc in bench.arcs("aoi21_1")}
    plan, basis = bench.release_plan("aoi21_1")
    say(f"aoi21_1: side states {states}, {basis} {plan}")
    assert states == {"A1": 1, "A2": 1, "B1": 3}
    assert (plan.probes, plan.grid_low, plan.grid_high, plan.leakage) == (5, 3, 5, 1)


def test_adder_batches_from_table_functions_and_nand2(say):
    # exact adder: COUT positive unate in each input, SUM binate in each, two side states per arc
    plan, basis = bench.release_plan("mfa_1")
    say(f"mfa_1: {basis} {plan}")
    assert basis == "catalog function"
    assert (plan.probes, plan.grid_low, plan.grid_high, plan.leakage) == (18, 9, 18, 1)

    # AMA4: COUT = A over four side states. SUM = CIN&(!A|B) is negative unate in A (side state B, CIN = 0, 1),
    # positive in B (A, CIN = 1, 1) and positive in CIN (A, B = 00, 01, 11)
    plan, basis = bench.release_plan("ama4_1")
    say(f"ama4_1: {basis} {plan}")
    assert basis == "catalog function"
    assert (plan.probes, plan.grid_low, plan.grid_high, plan.leakage) == (9, 4, 9, 1)

    plan, basis = bench.release_plan("nand2_1")
    say(f"nand2_1: {basis} {plan}")
    assert (plan.probes, plan.grid_low, plan.grid_high, plan.leakage) == (2, 2, 2, 1)


def test_fit_from_sample(say):
    model = bench.fit(bench.parse(sample()), {"nand2_1": 4, "aoi21_1": 15}, {"nand2_1": 4, "aoi21_1": 6})
    say(f"fit: {model}")

    # leakage 0.5 and 1.0 at both corners
    assert model.startup == pytest.approx({"tt": 0.75, "ss": 0.75})

    # tt grids add to 19.3 s over 2 x 4 + 4 x 15 devices, ss grids to 23.4 s over 2 x 4 + 5 x 15
    assert model.per_device["tt"] == pytest.approx((19.3 - 6 * 0.75) / 68)
    assert model.per_device["ss"] == pytest.approx((23.4 - 7 * 0.75) / 83)

    # probes of every state, 2 x 4 + 5 x 15 devices: 12.4 s at tt and 12.1 s at ss
    assert model.probe_per_device["tt"] == pytest.approx((12.4 - 7 * 0.75) / 83)
    assert model.probe_per_device["ss"] == pytest.approx((12.1 - 7 * 0.75) / 83)

    # B1 keeps two of three states at tt and all three at ss
    assert model.kept == pytest.approx({"tt": 0.5, "ss": 1.0})
    assert model.fingers == pytest.approx(1.9)


def test_fit_without_a_probed_arc_fails(say):
    with pytest.raises(bench.BenchmarkError, match="share kept is unknown") as caught:
        bench.fit(bench.parse(sample()), {"nand2_1": 4}, {"nand2_1": 4})
    say(f"nand2_1 alone: {caught.value}")


def test_tiny_projection(say):
    run = bench.parse(sample())
    model = bench.Model(startup={"tt": 1.0, "ss": 2.0}, per_device={"tt": 0.49, "ss": 0.98},
                        probe_per_device={"tt": 0.05, "ss": 0.1}, kept={"tt": 0.5, "ss": 0.0}, fingers=2.0)
    plan = bench.Plan(probes=2, grid_low=1, grid_high=2)
    projection = bench.project(run, model, {"nand2_1": 4}, {"maji_1": (5, plan, "catalog function")})
    for item in projection.estimates:
        say(f"{item.cell} {item.corner} {item.basis}: {item.devices} devices, {item.low:.2f} to {item.high:.2f} "
            f"core-seconds, projected {item.seconds:.2f}")

    # 10 devices; tt probe 1 + 0.5, grid 1 + 4.9, leakage 1; ss probe 2 + 1, grid 2 + 9.8, leakage 2
    tt_low, tt_mid, tt_high = 2 * 1.5 + 5.9 + 1, 2 * 1.5 + 1.5 * 5.9 + 1, 2 * 1.5 + 2 * 5.9 + 1
    ss_low, ss_high = 2 * 3 + 11.8 + 2, 2 * 3 + 2 * 11.8 + 2
    measured = 5.8 + 5.8
    assert projection.core_seconds("low") == pytest.approx(measured + tt_low + ss_low)
    assert projection.core_seconds("seconds") == pytest.approx(measured + tt_mid + ss_low)
    assert projection.core_seconds("high") == pytest.approx(measured + tt_high + ss_high)
    assert projection.core_seconds("seconds") == pytest.approx(44.25)
    assert projection.minutes("seconds") == pytest.approx(44.25 / 2 / 60)
    assert projection.minutes("high", cores=4) == pytest.approx(59.0 / 4 / 60)


def test_budget_line(say):
    cases = {19.99: "budget: MET", 20.0: "budget: MET", 20.01: "budget: MISSED by 0.1 min",
             20.3: "budget: MISSED by 0.3 min", 171.85: "budget: MISSED by 151.9 min"}
    for minutes, expected in cases.items():
        line = bench.budget_line(minutes)
        say(f"{minutes} min: {line}")
        assert line == expected


def test_device_count(say, tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt cell A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                       "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.9 l=0.15\nCw0 A Y 1e-17\n.ends cell\n")
    assert bench.count_devices(netlist) == 2
    say(f"{netlist.name}: 2 devices")

    # refuse a netlist without devices and a missing one
    empty = tmp_path / "empty.spice"
    empty.write_text("* empty\n.subckt empty A Y\nCw0 A Y 1e-17\n.ends empty\n")
    for path, message in ((empty, "holds no devices"), (tmp_path / "absent.spice", "no extracted netlist")):
        with pytest.raises(bench.BenchmarkError, match=message) as caught:
            bench.count_devices(path)
        say(f"{path.name}: {caught.value}")


# Silent-edge batches

SILENT = Path(__file__).resolve().parent / "cases" / "char_benchmark_silent.txt"


def test_silent_batches_parse_and_fit(say):
    run = bench.parse(SILENT.read_text().splitlines())
    silent = {(cell, corner): [(batch.seconds, batch.points) for batch in run.of(cell, corner, "silent")]
              for cell in ("nand2_1", "aoi21_1") for corner in ("tt", "ss")}
    say(f"silent batches: {silent}")
    assert silent[("aoi21_1", "tt")] == [(2.4, 42), (2.3, 42), (1.2, 14)]
    assert run.total == (41, 11.3)

    # tt: 0.9 + 0.8 + 2.4 + 2.3 + 1.2 = 7.6 s less 5 start-ups of 0.75 s, over 4 x 28 + 15 x 98 device-copies
    model = bench.fit(run, {"nand2_1": 4, "aoi21_1": 15}, {"nand2_1": 4, "aoi21_1": 6})
    assert model.silent_per_copy["tt"] == pytest.approx((7.6 - 5 * 0.75) / (4 * 28 + 15 * 98))
    assert model.silent_per_copy["ss"] == pytest.approx((8.3 - 5 * 0.75) / (4 * 28 + 15 * 98))
    say(f"silent seconds per device and copy: {model.silent_per_copy}")


def test_release_plan_counts_silent_pins(say):
    # nand2_1: A silent while B is low and B while A is low, 7 slews and 2 edges each
    plan, _ = bench.release_plan("nand2_1")
    assert (plan.silent, plan.silent_copies) == (2, 28)

    # mfa_1: every input edge switches SUM, so no pin is silent
    plan, _ = bench.release_plan("mfa_1")
    assert (plan.silent, plan.silent_copies) == (0, 0)
    say("nand2_1 plans 2 silent batches of 14 copies, mfa_1 none")


@pytest.mark.parametrize("old, new", [
    ("nand2_1 tt silent edges of A, silent, 14 points", "nand2_1 tt silent edges of A, silent, all points"),
    ("nand2_1 tt silent edges of A, silent", "nand2_1 tt silent edges of A, grid"),
    ("nand2_1 tt silent edges of A, silent, 14 points in 0.9 s", "nand2_1 tt silent edge of A, silent, 14 points in 0.9 s"),
])
def test_garbled_silent_line_fails(say, old, new):
    text = SILENT.read_text()
    assert old in text
    with pytest.raises(bench.BenchmarkError) as caught:
        bench.parse(text.replace(old, new, 1).splitlines())
    say(f"garbled {new!r}: {caught.value}")


def test_projection_adds_silent_batches(say):
    run = bench.parse(sample())
    model = bench.Model(startup={"tt": 1.0, "ss": 2.0}, per_device={"tt": 0.49, "ss": 0.98},
                        probe_per_device={"tt": 0.05, "ss": 0.1}, kept={"tt": 0.5, "ss": 0.0}, fingers=2.0,
                        silent_per_copy={"tt": 0.01, "ss": 0.02})
    plan = bench.Plan(probes=2, grid_low=1, grid_high=2, silent=1, silent_copies=14)
    projection = bench.project(run, model, {"nand2_1": 4}, {"maji_1": (5, plan, "catalog function")})

    # as test_tiny_projection, plus one silent batch of 14 copies on 10 devices: tt 1 + 1.4, ss 2 + 2.8
    assert projection.core_seconds("seconds") == pytest.approx(44.25 + 2.4 + 4.8)
    say(f"projection with a silent batch: {projection.core_seconds('seconds'):.2f} core-seconds")


def test_projection_without_a_silent_rate_fails(say):
    run = bench.parse(sample())
    model = bench.fit(run, {"nand2_1": 4, "aoi21_1": 15}, {"nand2_1": 4, "aoi21_1": 6})
    plan = bench.Plan(probes=2, grid_low=1, grid_high=2, silent=1, silent_copies=14)
    with pytest.raises(bench.BenchmarkError, match="no silent-edge batch ran at tt"):
        bench.project(run, model, {"nand2_1": 4}, {"maji_1": (5, plan, "catalog function")})
    say("a release cell with silent pins and no silent batch in the run is refused")
