# Characterisation tests

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wamul.cells.catalog import CATALOG
from wamul.char import characterise as char
from wamul.char import liberty, ngspice, run
from wamul.char.characterise import CORNERS, CharacterisationError, Point
from wamul.char.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "nand2_1_extracted.spice"
OLD_NAND2 = CASES / "char_nand2_1_old.lib"
OLD_AOI21 = CASES / "char_aoi21_1_old.lib"

PS = 1e-12
B1 = next(arc for arc in char.arcs("aoi21_1") if arc.pin == "B1")
X_STATE, Y_STATE, Z_STATE = B1.states[1], B1.states[2], B1.states[0]


def point(rise, fall, slew=(10.0, 10.0), energy=(1.0, 1.0)) -> Point:
    """A table point with delays and slews in ps and energies in fJ."""
    return Point({"rise": rise * PS, "fall": fall * PS}, {"rise": slew[0] * PS, "fall": slew[1] * PS},
                 {"rise": energy[0] * 1e-15, "fall": energy[1] * 1e-15}, {"rise": 0.0, "fall": 0.0})


def probes(delays: dict) -> dict:
    """Probe points from (rise, fall) pairs in ps, one pair per probe point."""
    return {state: [point(rise, fall) for rise, fall in pairs] for state, pairs in delays.items()}


def reordered(table: dict, order) -> dict:
    return {key: table[key] for key in order}


# Slowest side state at the probes

def test_near_states_holds_the_five_percent_limit(say):
    say("states 4.9 % below the slowest are kept, 5.1 % and 6 % below are dropped, in either order")
    assert char.NEAR == 0.05
    delays = {
        "slowest": [(100.0, 100.0), (200.0, 200.0)],
        "inside": [(95.1, 50.0), (100.0, 100.0)],
        "past": [(94.9, 50.0), (100.0, 100.0)],
        "far": [(94.0, 50.0), (100.0, 100.0)],
    }
    for order in (list(delays), list(reversed(delays)), ["inside", "past", "far", "slowest"]):
        kept = char.near_states(probes(reordered(delays, order)))
        say(f"  order {', '.join(order)}: kept {', '.join(kept)}")
        assert sorted(kept) == ["inside", "slowest"]
        assert kept == [state for state in order if state in kept]


def test_near_states_looks_at_every_probe_and_edge(say):
    say("a state near the slowest at one probe point on one edge only is kept")
    delays = {
        "rise_slowest": [(100.0, 50.0), (100.0, 50.0)],
        "fall_second_probe": [(60.0, 60.0), (60.0, 100.0)],
        "fall_near": [(60.0, 97.0), (60.0, 80.0)],
        "fall_first_probe": [(60.0, 100.0), (60.0, 80.0)],
        "never_near": [(90.0, 90.0), (90.0, 90.0)],
    }
    for order in (list(delays), list(reversed(delays))):
        kept = char.near_states(probes(reordered(delays, order)))
        say(f"  order {', '.join(order)}: kept {', '.join(kept)}")
        assert sorted(kept) == ["fall_first_probe", "fall_near", "fall_second_probe", "rise_slowest"]


# Slowest side state over the grid

SLEWS = (0.01, 0.05)
LOADS = (0.0005, 0.006, 0.05)

# Delays in ps on a 2 by 3 grid. X is the slower rise at the lightest load and Y above it,
# and the other way round for the fall, while Z is never the slowest.
RISE = {X_STATE: [[50, 70, 90], [60, 80, 100]], Y_STATE: [[40, 75, 110], [50, 85, 120]],
        Z_STATE: [[30, 40, 60], [40, 50, 70]]}
FALL = {X_STATE: [[30, 50, 80], [35, 55, 85]], Y_STATE: [[40, 48, 60], [45, 52, 70]],
        Z_STATE: [[20, 30, 40], [25, 35, 45]]}
CHOSEN = {"rise": [[X_STATE, Y_STATE, Y_STATE], [X_STATE, Y_STATE, Y_STATE]],
          "fall": [[Y_STATE, X_STATE, X_STATE], [Y_STATE, X_STATE, X_STATE]]}
# the energy of a whole table comes from the state slowest at the skew point (50 ps, 6 fF)
BOOKED = {"rise": Y_STATE, "fall": X_STATE}

# Slews rank X above Z above Y and energies the other way, so that a table taken by
# slew or energy, or from the other state, shows up.
SLEW_BASE = {X_STATE: 900.0, Z_STATE: 500.0, Y_STATE: 100.0}
ENERGY_BASE = {X_STATE: 1000.0, Z_STATE: 3000.0, Y_STATE: 4000.0}


def grid_point(state, row, column) -> Point:
    index = row * len(LOADS) + column
    slew = (SLEW_BASE[state] + index, SLEW_BASE[state] + 50 + index)
    energy = (ENERGY_BASE[state] + index, ENERGY_BASE[state] + 500 + index)
    return point(RISE[state][row][column], FALL[state][row][column], slew, energy)


def grids(order) -> dict:
    return {state: [grid_point(state, row, column) for row in range(len(SLEWS)) for column in range(len(LOADS))]
            for state in order}


def test_combine_takes_each_edge_from_its_slower_state(say):
    say("aoi21_1 B1 with crossing side states: delay and slew of each point and edge come from its slower "
        "state, energy from the state slower at the skew point")
    assert [char.state_label(state) for state in (X_STATE, Y_STATE, Z_STATE)] == ["s01", "s10", "s00"]
    for order in itertools.permutations((X_STATE, Y_STATE, Z_STATE)):
        say(f"  order {' '.join(char.state_label(state) for state in order)}")
        result = char.combine(B1, grids(order), SLEWS, LOADS)
        assert (result.arc, result.slews, result.loads) == (B1, SLEWS, LOADS)
        for edge in char.EDGES:
            for row in range(len(SLEWS)):
                for column in range(len(LOADS)):
                    state = CHOSEN[edge][row][column]
                    expected = grid_point(state, row, column)
                    where = f"{edge} at row {row}, column {column}"
                    assert result.chosen[edge][row][column] == char.state_label(state), where
                    assert result.delay[edge][row][column] == expected.delay[edge], where
                    assert result.slew[edge][row][column] == expected.slew[edge], where
                    booked = grid_point(BOOKED[edge], row, column)
                    assert result.energy[edge][row][column] == booked.energy[edge], where
            assert result.booked[edge] == f"{char.state_label(BOOKED[edge])} shared by Y"


# Failure modes of wamul char

FAILING = "#!/bin/sh\necho 'Error: could not find a valid modelname'\nexit 1\n"
COMPLAINING = "#!/bin/sh\necho 'Error: could not find a valid modelname'\nexit 0\n"
GARBLED_LINE = ("#!/bin/sh\necho '  Measurements for Transient Analysis'\necho\necho 'p0_first_settled 0.0 volts'\n"
                "echo\necho 'Total analysis time (seconds) = 0.01'\n")
GARBLED_VALUE = ("#!/bin/sh\necho '  Measurements for Transient Analysis'\necho\n"
                 "echo 'p0_first_settled    =  1.8x+00'\necho\necho 'Total analysis time (seconds) = 0.01'\n")

# Print a plausible value for every measure of the deck, except one in the arc named by
# FAKE_ARC, which is printed as failed, reported as ngspice does or left out, as FAKE_MODE
# says. Shared decks (.meas) get the measures section of a batch run. Grid decks (.control)
# get one line per measure, with every output edge 50 ps after the input's midpoint and
# 50 ps from 20 % to 80 %, which the probes of the same fake predict. FAKE_OUTSIDE names a
# point of the grid whose edges come 1 ns late, outside its window. A silent-edge check named
# after a rail (_high, _low) gets that rail.
MEASURING = """#!{python}
import os
import re
import sys

deck = open(sys.argv[-1]).read()
vdd = float(re.search(r"(?m)^vhigh high 0 (\\S+)", deck)[1])
target = os.environ["FAKE_ARC"] in deck.splitlines()[0]
outside = os.environ.get("FAKE_OUTSIDE", "")


def value_of(name, line):
    if name.endswith("_high"):
        return vdd
    if name.endswith("_low"):
        return 0.0
    if name.endswith("first_settled"):
        return 0.0
    if name.endswith("second_settled"):
        return vdd
    if name.endswith(("delay", "slew")):
        return 50e-12
    if name.endswith("supply"):
        return -1e-14
    if name.endswith("input"):
        return 2e-15
    if re.search(r"_at\\d\\d$", name):
        after = float(re.search(r"td=(\\S+)n", line)[1]) + 0.001
        ramp = edges[1] - edges[0]
        middle = after + ramp / 2 + 0.05 + (1.0 if name.split("_")[0] == outside else 0.0)
        shift = {{"20": -0.025, "50": 0.0, "80": 0.025}}[name[-2:]]
        shift = -shift if "_fall_" in name else shift
        return (middle + shift) * 1e-9
    return -1e-12


def failed(name, control):
    mode = os.environ["FAKE_MODE"]
    if mode == "failed" and not control:
        print(f"{{name:<20}}=  failed")
    elif mode in ("error", "failed"):
        print(f"Error: measure  {{name}}  trig(TARG) : out of interval", file=sys.stderr)
        print(f" {{'meas' if control else '.meas'}} tran {{name}} when v(out0)=0.9 failed!", file=sys.stderr)


if ".control" in deck:
    edges = []
    for line in deck.splitlines():
        if line.startswith("alter @vin0[pwl]"):
            numbers = [float(word[:-1]) for word in line.split() if word.endswith("n")]
            edges = numbers[:2]
        match = re.match(r"meas tran (\\w+)", line)
        if not match:
            continue
        name = match[1]
        if target and name == os.environ["FAKE_MEASURE"]:
            failed(name, True)
            continue
        print(f"{{name:<20}}=  {{value_of(name, line):e}}")
    sys.exit(0)

print("  Measurements for Transient Analysis")
print()
for name in re.findall(r"(?m)^\\.meas tran (\\w+)", deck):
    if target and name == os.environ["FAKE_MEASURE"]:
        failed(name, False)
        continue
    print(f"{{name:<20}}=  {{value_of(name, ''):e}}")
print()
print("Total analysis time (seconds) = 0.01")
""".format(python=sys.executable)

CASES_OF_FAILURE = [
    pytest.param(None, {}, r"nand2_1 tt: no extracted netlist", id="missing netlist"),
    pytest.param(FAILING, {}, r"nand2_1 tt arc A->Y .*exited with 1", id="ngspice exits 1"),
    pytest.param(COMPLAINING, {}, r"nand2_1 tt arc A->Y .*could not find a valid modelname", id="ngspice error line"),
    pytest.param(GARBLED_LINE, {}, r"nand2_1 tt arc A->Y .*unreadable measure line", id="garbled line"),
    pytest.param(GARBLED_VALUE, {}, r"nand2_1 tt arc A->Y .*unreadable value", id="garbled value"),
    pytest.param(MEASURING, {"FAKE_ARC": "B->Y", "FAKE_MEASURE": "p3_fall_delay", "FAKE_MODE": "failed"},
                 r"nand2_1 tt arc B->Y .*p3_fall_delay found nothing", id="probe measure failed"),
    pytest.param(MEASURING, {"FAKE_ARC": "B->Y", "FAKE_MEASURE": "p4_rise_slew", "FAKE_MODE": "error"},
                 r"nand2_1 tt arc B->Y .*p4_rise_slew found nothing", id="probe measure error"),
    pytest.param(MEASURING, {"FAKE_ARC": "A->Y", "FAKE_MEASURE": "p0_rise_delay", "FAKE_MODE": "missing"},
                 r"nand2_1 tt arc A->Y .*p0_rise_delay found nothing", id="probe measure missing"),
    pytest.param(MEASURING, {"FAKE_ARC": "B->Y", "FAKE_MEASURE": "p5_rise_at50", "FAKE_MODE": "error"},
                 r"nand2_1 tt arc B->Y .*p5_rise_at50 found nothing", id="grid measure error"),
    pytest.param(MEASURING, {"FAKE_ARC": "A->Y", "FAKE_MEASURE": "p48_fall_supply", "FAKE_MODE": "missing"},
                 r"nand2_1 tt arc A->Y .*p48_fall_supply found nothing", id="grid measure missing"),
    pytest.param(MEASURING, {"FAKE_ARC": "silent edges of A", "FAKE_MEASURE": "q3_supply",
                             "FAKE_MODE": "missing"},
                 r"nand2_1 tt silent edges of A: .*q3_supply found nothing", id="silent measure missing"),
    pytest.param(MEASURING, {"FAKE_ARC": "silent edges of B", "FAKE_MEASURE": "q0_Y_high",
                             "FAKE_MODE": "failed"},
                 r"nand2_1 tt silent edges of B: .*q0_y_high found nothing", id="silent output check failed"),
]


def fake_ngspice(folder: Path, script: str | None, settings: dict, monkeypatch) -> Path:
    """Put a fake ngspice ahead of the real one and return the netlist the run will use."""
    if script is None:
        return folder / "absent" / "nand2_1.spice"
    tools = folder / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    netlist = folder / "nand2_1.spice"
    shutil.copy(NETLIST, netlist)
    return netlist


def old_liberty(out: Path, cells) -> Path:
    """An earlier run's one-cell libraries at tt, with the merged file made from them."""
    folder = out / "liberty"
    (folder / "tt").mkdir(parents=True)
    for name in cells:
        shutil.copy(CASES / f"char_{name}_old.lib", folder / "tt" / f"{name}.lib")
    liberty.merge(folder, "tt", "an earlier wamul char")
    return folder


def char_arguments(tmp_path: Path) -> argparse.Namespace:
    return argparse.Namespace(cells=["nand2_1"], corners="tt", out=str(tmp_path / "out"),
                              runs=str(tmp_path / "runs"), root=str(ROOT), config="signoff/wamul.toml", workers=2)


@pytest.mark.parametrize("script, settings, message", CASES_OF_FAILURE)
def test_characterise_failure_names_cell_corner_and_arc(script, settings, message, tmp_path, monkeypatch, say):
    say(f"characterise nand2_1 at tt must fail with '{message}'")
    netlist = fake_ngspice(tmp_path, script, settings, monkeypatch)
    with ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(CharacterisationError, match=message) as caught:
            char.characterise("nand2_1", CORNERS["tt"], netlist, tmp_path / "runs", 4.3792, pool, say)
    say(f"  {caught.value}")


@pytest.mark.parametrize("script, settings, message", CASES_OF_FAILURE)
@pytest.mark.parametrize("others", [(), ("aoi21_1",)], ids=["alone", "beside aoi21_1"])
def test_failed_char_leaves_no_liberty(script, settings, message, others, tmp_path, monkeypatch, capsys, say):
    say(f"wamul char nand2_1 at tt fails with '{message}' and removes nand2_1's old Liberty")
    netlist = fake_ngspice(tmp_path, script, settings, monkeypatch)
    monkeypatch.setattr(run, "extract", lambda cell, config, root: netlist)
    folder = old_liberty(tmp_path / "out", ("nand2_1", *others))
    merged = folder / "wamul_tt.lib"
    assert 'cell ("nand2_1")' in merged.read_text()

    # run the command and read its complaint
    assert run.main(char_arguments(tmp_path)) == 1
    error = capsys.readouterr().err
    say(f"  {error.strip()}")
    assert "wamul char: error:" in error
    assert len(error.strip().splitlines()) == 1
    assert re.search(message, error)

    # check that only the other cells' Liberty is left
    assert not (folder / "tt" / "nand2_1.lib").exists()
    assert not (folder / "tt" / "nand2_1.lib.partial").exists()
    if others:
        text = merged.read_text()
        assert 'cell ("nand2_1")' not in text
        assert 'cell ("aoi21_1")' in text
        assert (folder / "tt" / "aoi21_1.lib").read_text() == OLD_AOI21.read_text()
    else:
        assert not merged.exists()


def test_fake_ngspice_without_a_failure_writes_liberty(tmp_path, monkeypatch, capsys, say):
    say("the measuring fake ngspice, with nothing failed, lets wamul char write nand2_1 at tt")
    settings = {"FAKE_ARC": "no such arc", "FAKE_MEASURE": "p0_rise_delay", "FAKE_MODE": "failed"}
    netlist = fake_ngspice(tmp_path, MEASURING, settings, monkeypatch)
    monkeypatch.setattr(run, "extract", lambda cell, config, root: netlist)
    folder = old_liberty(tmp_path / "out", ("aoi21_1",))

    assert run.main(char_arguments(tmp_path)) == 0, capsys.readouterr().err
    text = (folder / "tt" / "nand2_1.lib").read_text()
    assert 'cell ("nand2_1")' in text
    assert text.count("internal_power") == 4 and 'when : "!B";' in text and 'when : "!A";' in text
    merged = (folder / "wamul_tt.lib").read_text()
    assert merged.index('cell ("nand2_1")') < merged.index('cell ("aoi21_1")')


# Unknown names in the request

def wamul_char(polled, tmp_path: Path, *words) -> subprocess.CompletedProcess:
    command = [str(ROOT / ".venv" / "bin" / "wamul"), "char", *words, "--out", str(tmp_path / "out"),
               "--runs", str(tmp_path / "runs"), "--root", str(ROOT)]
    return polled(command)


CORNER_LIST = "unknown corner xx; known: tt, ss, ff"
CELL_LIST = f"unknown cell 'nocell' (known: {', '.join(CATALOG)})"


@pytest.mark.parametrize("words, known", [
    (["nand2_1", "--corners", "xx"], CORNER_LIST),
    (["nand2_1", "--corners", "tt,xx"], CORNER_LIST),
    (["nocell", "--corners", "tt"], CELL_LIST),
    (["nand2_1", "nocell", "--corners", "tt"], CELL_LIST),
], ids=["corner xx", "corners tt and xx", "cell nocell", "cells nand2_1 and nocell"])
def test_unknown_name_fails_before_anything_is_removed(words, known, tmp_path, say, polled):
    say(f"wamul char {' '.join(words)} fails with the known names and leaves the old Liberty as it was")
    folder = old_liberty(tmp_path / "out", ("nand2_1", "aoi21_1"))
    before = {path: path.read_bytes() for path in folder.rglob("*") if path.is_file()}

    done = wamul_char(polled, tmp_path, *words)
    say(f"  exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert known in done.stderr
    assert [path for path in before if not path.is_file()] == []
    for path, text in before.items():
        assert path.read_bytes() == text, f"{path} was rewritten"
    assert sorted(path for path in folder.rglob("*") if path.is_file()) == sorted(before)
    assert not (tmp_path / "runs").exists()


# Library merge

def one_cell(folder: Path, name: str, text: str) -> Path:
    path = folder / "tt" / f"{name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_merge_writes_catalog_order(tmp_path, say):
    say("the merged tt library holds nand2_1 ahead of aoi21_1, as the catalog does")
    folder = tmp_path / "liberty"
    one_cell(folder, "aoi21_1", OLD_AOI21.read_text())
    one_cell(folder, "nand2_1", OLD_NAND2.read_text())
    assert list(CATALOG).index("nand2_1") < list(CATALOG).index("aoi21_1")

    target = liberty.merge(folder, "tt")
    assert target == folder / "wamul_tt.lib"
    text = target.read_text()
    assert text.index('cell ("nand2_1")') < text.index('cell ("aoi21_1")')
    assert text.count("  cell (") == 2
    assert f'library ("{liberty.library_name(CORNERS["tt"])}")' in text
    for path in (OLD_NAND2, OLD_AOI21):
        assert liberty.cell_text(path)[1] in text
    assert text.count("{") == text.count("}")
    assert not (folder / "wamul_tt.lib.partial").exists()


def test_merge_removes_the_file_with_no_cell_left(tmp_path, say):
    say("with the last one-cell library gone, the merged tt library is removed")
    folder = tmp_path / "liberty"
    path = one_cell(folder, "nand2_1", OLD_NAND2.read_text())
    assert liberty.merge(folder, "tt").is_file()
    path.unlink()
    assert liberty.merge(folder, "tt") is None
    assert not (folder / "wamul_tt.lib").exists()


def lines_of(path: Path) -> list[str]:
    return path.read_text().splitlines(keepends=True)


GARBLED = [
    pytest.param("nand2_1", OLD_AOI21.read_text(), "holds cell aoi21_1, not nand2_1", id="aoi21_1 in nand2_1.lib"),
    pytest.param("nand2_1", "".join(lines_of(OLD_NAND2)[:6]) + "}\n", "no cell group", id="no cell group"),
    pytest.param("nand2_1", "".join(lines_of(OLD_NAND2)[:10]), "not closed", id="cut inside pin A"),
    pytest.param("nand2_1", "".join(lines_of(OLD_NAND2)[:-5]), "not closed", id="cut inside the table"),
    pytest.param("nand2_1", "".join(lines_of(OLD_NAND2)[:-2]), "not closed", id="cut before the cell brace"),
    pytest.param("nand2_1", "".join(lines_of(OLD_NAND2)[:-1]), None, id="cut before the library brace"),
    pytest.param("nand2_1", "".join(lines_of(OLD_NAND2)[:8] + ["  }\n"] + lines_of(OLD_NAND2)[8:]), None,
                 id="stray brace after the area"),
]


@pytest.mark.parametrize("name, text, message", GARBLED)
def test_merge_refuses_a_garbled_cell(name, text, message, tmp_path, say):
    say(f"a garbled {name}.lib is refused and the old merged file is kept")
    folder = tmp_path / "liberty"
    one_cell(folder, "aoi21_1", OLD_AOI21.read_text())
    old = liberty.merge(folder, "tt").read_bytes()
    one_cell(folder, name, text)

    with pytest.raises(LibertyError, match=message) as caught:
        liberty.merge(folder, "tt")
    say(f"  {caught.value}")
    assert (folder / "wamul_tt.lib").read_bytes() == old


# One point against an independent deck

def reference_deck(points, vdd: float) -> str:
    """A plain transient of nand2_1 with A switching and B high, one copy per point."""
    lines = ["* nand2_1 A to Y at tt, plain reference", *ngspice.model_section("tt"), f".include {NETLIST}",
             ".temp 25", f"vb b 0 {vdd}"]
    for index, (slew, load) in enumerate(points):
        ramp = slew / 0.6
        lines += [
            f"vsupply{index} supply{index} 0 {vdd}",
            f"vin{index} in{index} 0 pwl(0 0 0.5n 0 {0.5 + ramp}n {vdd} 5n {vdd} {5 + ramp}n 0)",
            f"x{index} in{index} b 0 0 supply{index} supply{index} out{index} nand2_1",
            f"cload{index} out{index} 0 {load}p",
            f".meas tran tphl{index} trig v(in{index}) val={vdd / 2} rise=1 targ v(out{index}) val={vdd / 2} fall=1",
            f".meas tran tplh{index} trig v(in{index}) val={vdd / 2} fall=1 targ v(out{index}) val={vdd / 2} rise=1",
            f".meas tran charge{index} integ i(vsupply{index}) from=5n to=10n",
        ]
    lines += [".tran 1p 10n 0 1p", ".end"]
    return "\n".join(lines) + "\n"


def test_simulate_matches_a_plain_deck(tmp_path, say, polled):
    say("nand2_1 arc A at tt: simulate() against a plain 1 ps transient of the same netlist")
    corner = CORNERS["tt"]
    arc = next(arc for arc in char.arcs("nand2_1") if arc.pin == "A")
    assert arc.sense == "negative_unate" and arc.states == ((("B", 1),),)

    # Rise and fall are within 0.1 % of each other at the skew point, so a swap only shows
    # at the slowest input edge on the lightest load, where they differ fourfold.
    points = [char.SKEW_POINT, (char.SLEWS[-1], char.LOADS[0])]
    results = [char.simulate(arc, arc.states[0], [where], corner, NETLIST, tmp_path / f"point{index}")[0]
               for index, where in enumerate(points)]

    # run the reference deck
    folder = tmp_path / "reference"
    folder.mkdir()
    (folder / "reference.sp").write_text(reference_deck(points, corner.vdd))
    done = polled(["ngspice", "-b", "reference.sp"], cwd=folder)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values, failed = ngspice.measures(done.stdout)
    assert not failed, failed

    for index, ((slew, load), result) in enumerate(zip(points, results)):
        tplh, tphl = values[f"tplh{index}"], values[f"tphl{index}"]
        energy = -values[f"charge{index}"] * corner.vdd - load * 1e-12 * corner.vdd ** 2
        say(f"  slew {slew:g} ns, load {load:g} pF: rise {result.delay['rise'] / PS:.2f} ps against "
            f"{tplh / PS:.2f}, fall {result.delay['fall'] / PS:.2f} ps against {tphl / PS:.2f}, rise energy "
            f"{result.energy['rise'] * 1e15:.3f} fJ against {energy * 1e15:.3f}")
        assert result.delay["rise"] == pytest.approx(tplh, rel=0.02, abs=0)
        assert result.delay["fall"] == pytest.approx(tphl, rel=0.02, abs=0)
        assert result.energy["rise"] > 0
        assert result.energy["rise"] == pytest.approx(energy, rel=0.02, abs=0)

    # check the rise comes from the falling input at the slow point
    slow, tplh, tphl = results[1], values["tplh1"], values["tphl1"]
    assert tplh > 2 * tphl
    assert abs(slow.delay["rise"] - tplh) < abs(slow.delay["rise"] - tphl)
    assert abs(slow.delay["fall"] - tphl) < abs(slow.delay["fall"] - tplh)


# Grid runs placed by the probes

ARC_A = next(arc for arc in char.arcs("nand2_1") if arc.pin == "A")


def corner_probes() -> dict:
    """Probes at the four table corners with unequal rise and fall, in ps."""
    return {(0.01, 0.0005): point(20, 10, (30, 15)), (0.01, 0.1): point(820, 410, (1200, 600)),
            (1.5, 0.0005): point(300, 150, (200, 100)), (1.5, 0.1): point(1500, 750, (1250, 620)),
            (0.05, 0.006): point(90, 45)}


def test_guess_is_bilinear_between_the_corners(say):
    across, down = (0.6 - 0.01) / 1.49, (0.025 - 0.0005) / 0.0995
    rise = (20 * (1 - across) * (1 - down) + 820 * (1 - across) * down + 300 * across * (1 - down)
            + 1500 * across * down) * PS
    delay, slew = char.guess(corner_probes(), 0.6, 0.025)
    say(f"guess at 0.6 ns and 25 fF: rise {delay['rise'] / PS:.2f} ps against {rise / PS:.2f} ps worked out here, "
        f"fall {delay['fall'] / PS:.2f} ps")
    assert delay["rise"] == pytest.approx(rise, rel=1e-12, abs=0)
    assert delay["fall"] == pytest.approx(rise / 2, rel=1e-12, abs=0)
    assert slew["rise"] > slew["fall"] > 0

    # refuse probes that leave out a corner
    probes = corner_probes()
    del probes[(1.5, 0.1)]
    with pytest.raises(CharacterisationError, match="do not span the table"):
        char.guess(probes, 0.6, 0.025)


def test_schedule_windows_hold_the_predicted_edges(say):
    delay = {"rise": 300 * PS, "fall": 100 * PS}
    slew = {"rise": 240 * PS, "fall": 60 * PS}
    plan = char.schedule(ARC_A, 0.6, 0.025, delay, slew)
    ramp = 0.6 / 0.6
    say(f"nand2_1 A at 0.6 ns and 25 fF: edges {plan.edges}, end {plan.end:g} ns, windows {plan.windows}, "
        f"{len(plan.ticks)} forced points")

    # the falling output follows the rising input, and the windows are padded as set
    for number, (direction, edge) in enumerate(zip(("fall", "rise"), plan.edges)):
        crossing = edge + ramp / 2 + delay[direction] * 1e9
        half = char.WINDOW_SLEWS * slew[direction] * 1e9 + char.WINDOW_DELAY * delay[direction] * 1e9
        assert plan.windows[number] == pytest.approx((max(edge, crossing - half), crossing + half), abs=1e-9)
        inside = [tick for tick in plan.ticks if plan.windows[number][0] <= tick <= plan.windows[number][1] + 1e-6]
        spacing = slew[direction] * 1e9 / char.FINE_TICKS
        assert len(inside) >= (plan.windows[number][1] - plan.windows[number][0]) / spacing
    assert plan.edges[1] - plan.edges[0] >= ramp + char.SETTLE_NS
    assert plan.end - plan.edges[1] >= ramp + char.SETTLE_NS


@pytest.mark.parametrize("delay_ps, slew_ps, lead", [(300, 30, True), (30, 200, False)],
                         ids=["window after the edge", "window at the edge"])
def test_schedule_forces_points_from_the_input_edge(delay_ps, slew_ps, lead, say):
    # A 250 ps slew once ran its input ramp in 200 ps steps, ahead of the window, and put
    # ama1_1's SUM 21 ps early.
    delay = {"rise": delay_ps * PS, "fall": delay_ps * PS}
    slew = {"rise": slew_ps * PS, "fall": slew_ps * PS}
    plan = char.schedule(ARC_A, 0.25, 0.0005, delay, slew)
    for number, edge in enumerate(plan.edges):
        low = plan.windows[number][0]
        before = [tick for tick in plan.ticks if edge <= tick < low]
        gaps = [later - earlier for earlier, later in zip([edge, *before], [*before, low])][1:]
        say(f"delay {delay_ps} ps, output slew {slew_ps} ps, edge {number}: input at {edge:g} ns, window from {low:g} ns, "
            f"{len(before)} points before it, widest gap {max(gaps, default=0) * 1e3:.1f} ps")
        if lead:
            assert before[0] == pytest.approx(edge, abs=1e-6)
            assert len(before) >= char.LEAD_TICKS - 1
            assert max(gaps) <= (low - edge) / char.LEAD_TICKS + 1e-6
        else:
            assert low == pytest.approx(edge, abs=1e-9) and not before


def ticked(count: int) -> char.Schedule:
    plan = char.schedule(ARC_A, 0.05, 0.006, {"rise": 90 * PS, "fall": 90 * PS}, {"rise": 80 * PS, "fall": 80 * PS})
    return char.Schedule(plan.slew, plan.load, plan.edges, plan.end, plan.windows,
                         tuple(round(1 + index * 0.001, 6) for index in range(count)))


@pytest.mark.parametrize("count, sources", [(char.TICKS_PER_SOURCE, 1), (char.TICKS_PER_SOURCE + 1, 2),
                                            (2 * char.TICKS_PER_SOURCE + 1, 3)],
                         ids=["at the limit", "just past it", "just past twice it"])
def test_grid_deck_splits_the_forced_points(count, sources, say):
    plans = [ticked(count), ticked(5)]
    deck = char.grid_deck(ARC_A, ARC_A.states[0], plans, CORNERS["tt"], NETLIST)
    declared = re.findall(r"^vtick(\d+) tick\1 0 pwl", deck, re.M)
    altered = re.findall(r"^alter @vtick(\d+)\[pwl\] = \[ 0 0 (.*) \]$", deck, re.M)
    say(f"{count} forced points: {len(declared)} sources, {len(altered)} alter lines, longest "
        f"{max(len(corners.split()) // 2 for _, corners in altered)} points")
    assert len(declared) == sources and len(altered) == sources * len(plans)

    # every point lands in exactly one source of at most the limit
    for number, plan in enumerate(plans):
        mine = altered[number * sources:(number + 1) * sources]
        found = [float(corner[:-1]) for _, corners in mine for corner in corners.split()[::2]]
        assert sorted(found) == pytest.approx(list(plan.ticks), abs=1e-9)
        assert all(len(corners.split()) // 2 <= char.TICKS_PER_SOURCE for _, corners in mine)


def test_ngspice_keeps_a_full_source(tmp_path, say):
    say(f"ngspice alters a pwl source to {char.TICKS_PER_SOURCE} forced points and one step, and keeps the step")
    corners = " ".join(f"{1 + index * 0.001:g}n 0" for index in range(char.TICKS_PER_SOURCE))
    deck = "\n".join(["* alter of a long pwl vector", "vtick tick 0 pwl(0 0 1n 0)", "rtick tick 0 1k", ".control",
                      f"alter @vtick[pwl] = [ 0 0 {corners} 2n 1 ]", "tran 10p 3n", "meas tran last find v(tick) at=2.5n",
                      ".endc", ".end"]) + "\n"
    values, failed = ngspice.control_measures(ngspice.run(tmp_path, deck), re.compile("last"))
    assert not failed and values["last"] == pytest.approx(1.0)


def grid_log(schedule, times: dict) -> str:
    """Control-mode measure lines of one point, with the given crossing times in ns."""
    lines = []
    for edge, direction in zip(("first", "second"), ("fall", "rise")):
        for share in ("20", "50", "80"):
            lines.append(f"p0_{direction}_at{share}    =  {times[direction][share] * 1e-9:e}")
        lines += [f"p0_{direction}_supply  =  -1.000000e-14", f"p0_{edge}_input  =  2.000000e-15",
                  f"p0_{edge}_settled  =  {0.0 if direction == 'fall' else 1.8:e}", f"p0_{edge}_leak  =  -1.0e-12"]
    lines.append("p0_start_leak  =  -1.0e-12")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset, inside", [(-0.001, True), (0.001, False)], ids=["just inside", "just past"])
def test_crossing_past_its_window_runs_again(offset, inside, say):
    plan = char.schedule(ARC_A, 0.05, 0.006, {"rise": 90 * PS, "fall": 90 * PS}, {"rise": 80 * PS, "fall": 80 * PS})
    low, high = plan.windows[1]
    times = {"fall": {"20": plan.windows[0][0] + 0.05, "50": plan.windows[0][0] + 0.08, "80": plan.windows[0][0] + 0.03},
             "rise": {"20": high - 0.1, "50": high - 0.05, "80": high + offset}}
    found, = char.read_grid(grid_log(plan, times), ARC_A, [plan], CORNERS["tt"])
    say(f"rise window ends at {high:g} ns, 80 % crossing at {high + offset:g} ns: "
        f"{'kept' if found else 'run again'}")
    assert (found is not None) == inside
    if inside:
        assert found.slew["rise"] == pytest.approx(0.1e-9 + offset * 1e-9, rel=1e-9, abs=0)


def test_point_outside_its_window_is_run_again(tmp_path, monkeypatch, say):
    say("a grid point whose edges leave their windows is run again in a shared transient")
    settings = {"FAKE_ARC": "no such arc", "FAKE_MEASURE": "none", "FAKE_MODE": "failed", "FAKE_OUTSIDE": "p7"}
    netlist = fake_ngspice(tmp_path, MEASURING, settings, monkeypatch)
    lines = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = char.characterise("nand2_1", CORNERS["tt"], netlist, tmp_path / "runs", 4.3792, pool, lines.append)
    for line in lines:
        say(f"  {line}")
    again = [line for line in lines if "ran again" in line]
    assert len(again) == 2 and all("1 of 49 points" in line for line in again)
    assert (tmp_path / "runs" / "A_Y_negative_s1_grid" / "again" / "deck.sp").is_file()
    row, column = divmod(7, len(char.loads("nand2_1")))
    for arc in result.arcs:
        assert arc.delay["rise"][row][column] == pytest.approx(50 * PS, rel=1e-9, abs=0)


def test_leakage_is_averaged_before_each_input_edge(say):
    # An edge's energy loses leakage times its span, so a leakage sample taken on an edge, or
    # in a ringing step, once cost mfa_1 tens of fJ.
    arc = next(arc for arc in char.arcs("nand2_1") if arc.pin == "A")
    points = [(0.01, 0.0005), (1.5, 0.1)]
    deck = char.arc_deck(arc, arc.states[0], points, CORNERS["tt"], NETLIST)
    first, second, end = char.window([slew for slew, _ in points])
    found = {name: (float(start), float(stop)) for name, start, stop in
             re.findall(r"\.meas tran (p0_\w+_leak) avg i\(vdd0\) from=([\d.]+)n to=([\d.]+)n", deck)}
    say(f"probe deck leakage windows of point 0: {found}, input edges at {first:g} and {second:g} ns, end {end:g} ns")
    assert set(found) == {"p0_start_leak", "p0_first_leak", "p0_second_leak"}
    for name, edge in (("p0_start_leak", first), ("p0_first_leak", second), ("p0_second_leak", end)):
        start, stop = found[name]
        assert stop == pytest.approx(edge - 0.01) and stop - start >= 0.39
    assert "find i(vdd" not in deck
