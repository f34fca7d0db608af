# Kit cells in wamul char

import argparse
import hashlib
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

from wamul.cells.kit import HEIGHT_UM, KIT
from wamul.char import liberty, run
from wamul.char.characterise import (CORNERS, SLEW_HIGH, SLEW_LOW, SLEWS, ArcResult, CellResult,
                                     CharacterisationError, arcs, check_edge, loads)
from wamul.views import liberty_reader

ROOT = Path(__file__).resolve().parents[1]
PYTHON = str(Path(sys.executable))
INV = "sky130_fd_sc_hd__inv_1"
FA = "sky130_fd_sc_hd__fa_1"
HA = "sky130_fd_sc_hd__ha_1"
KIT_LEF = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


def stub_result(cell, corner, area=3.7536):
    """A cell result with made-up but well-formed tables, so that no ngspice runs."""
    grid = [[1e-10 * (row + 1) + 1e-12 * column for column in range(len(loads(cell)))] for row in range(len(SLEWS))]
    results = [ArcResult(arc, SLEWS, loads(cell), {"rise": grid, "fall": grid}, {"rise": grid, "fall": grid},
                         {"rise": grid, "fall": grid}, {"rise": [], "fall": []}) for arc in arcs(cell)]
    pins = {arc.pin for arc in arcs(cell)}
    return CellResult(cell, corner, area, results, {pin: (2e-15, 2e-15) for pin in pins}, {"A": 1.0})


def listing(folder):
    if not folder.exists():
        return {}
    return {str(path.relative_to(folder)): hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "folder"
            for path in folder.rglob("*")}


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the project's committed Liberty, with extraction and simulation stubbed out."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "liberty", copy / "liberty")
    netlist = copy / "build" / "extracted" / "stub.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* stub\n")
    monkeypatch.setattr(run, "extract", lambda cell, config, root: netlist)
    monkeypatch.setattr(run, "characterise", lambda cell, corner, *rest: stub_result(cell, corner, rest[2]))
    return copy


def namespace(root, cells, **changes):
    values = dict(cells=cells, corners="tt", out="build/study", runs="build/study/char", config="signoff/wamul.toml",
                  root=str(root), workers=1, pdk="sky130A")
    return argparse.Namespace(**(values | changes))


# Kit table

def test_kit_table_matches_the_kit_lef(say):
    text = (Path(os.environ["PDK_ROOT"]) / KIT_LEF).read_text()
    for name, cell in KIT.items():
        macro = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", text, re.M | re.S)
        assert macro, f"the kit's LEF has no MACRO {name}"
        width, height = (float(value) for value in re.search(r"SIZE (\S+) BY (\S+) ;", macro[1]).groups())
        ports = re.findall(r"^  PIN (\S+)", macro[1], re.M)
        signals = sorted(port for port in ports if port not in ("VGND", "VNB", "VPB", "VPWR"))
        say(f"{name}: {width:.2f} um wide, pins {' '.join(signals)}")
        assert (width, height) == (cell.width_um, HEIGHT_UM)
        assert signals == sorted(cell.inputs + cell.outputs)


# Output folders and refusals

def test_kit_cells_go_to_their_own_library(say, project):
    before = listing(project / "liberty")
    code = run.main(namespace(project, [FA, HA], corners="tt,ss"))
    study = project / "build" / "study" / "liberty"
    written = sorted(listing(study))
    say(f"wamul char {FA} {HA} --out build/study: exit {code}, wrote {written}")
    assert code == 0
    assert written == ["kit_ss.lib", "kit_tt.lib", "ss", f"ss/{FA}.lib", f"ss/{HA}.lib", "tt", f"tt/{FA}.lib",
                       f"tt/{HA}.lib"]
    assert listing(project / "liberty") == before

    # name the library and take area and functions from the kit table
    merged = liberty_reader.read_liberty(study / "kit_tt.lib")
    say(f"kit_tt.lib: library {merged.name}, cells {[cell.name for cell in merged.subgroups('cell')]}")
    assert merged.name == "wamul_kit_tt_025C_1v80"
    assert [cell.name for cell in merged.subgroups("cell")] == [HA, FA]
    adder = liberty_reader.find_cell(merged, FA)
    assert float(adder.attributes["area"]) == pytest.approx(7.36 * 2.72)
    functions = {pin.name: pin.attributes["function"] for pin in liberty_reader.output_pins(adder)}
    assert functions == KIT[FA].function


def test_kit_merge_holds_every_kit_cell_of_the_folder(say, project):
    assert run.main(namespace(project, [FA])) == 0
    assert run.main(namespace(project, [HA])) == 0
    folder = project / "build" / "study" / "liberty"
    merged = liberty_reader.read_liberty(folder / "kit_tt.lib")
    held = [cell.name for cell in merged.subgroups("cell")]
    say(f"after two runs of one cell each, kit_tt.lib holds {held}")
    assert held == [HA, FA]


def test_each_merge_leaves_the_other_library_alone(say, tmp_path):
    folder = tmp_path / "liberty"
    for cell in ("nand2_1", INV):
        result = stub_result(cell, CORNERS["tt"])
        liberty.write_cell(result, folder / "tt" / f"{cell}.lib", f"a stub of {cell}")
    library = liberty_reader.read_liberty(liberty.merge(folder, "tt"))
    kit = liberty_reader.read_liberty(liberty.merge(folder, "tt", kit=True))
    say(f"{library.name}: {[cell.name for cell in library.subgroups('cell')]}, "
        f"{kit.name}: {[cell.name for cell in kit.subgroups('cell')]}")
    assert [cell.name for cell in library.subgroups("cell")] == ["nand2_1"]
    assert [cell.name for cell in kit.subgroups("cell")] == [INV]


@pytest.mark.parametrize("cells, out, message", [
    ([FA, "mfa_1"], "build/study", "separate libraries"),
    (["mfa_1", HA], "build/study", "separate libraries"),
    ([FA], ".", "never enter the project's own"),
    ([FA], "liberty/..", "never enter the project's own"),
    (["sky130_fd_sc_hd__nokit_1"], "build/study", "unknown kit cell"),
], ids=["kit then library", "library then kit", "project liberty", "project liberty by another path", "unknown"])
def test_refusals_touch_nothing(say, project, capsys, cells, out, message):
    before = listing(project)
    code = run.main(namespace(project, cells, out=out))
    error = capsys.readouterr().err
    say(f"wamul char {' '.join(cells)} --out {out}: exit {code}, {error.strip()}")
    assert code == 1
    assert message in error
    assert listing(project) == before


# A kit cell through ngspice

def test_inverter_characterised_from_its_extracted_netlist(say, polled, tmp_path):
    out = tmp_path / "out"
    before = listing(ROOT / "liberty")
    command = [PYTHON, "-m", "wamul.cli", "char", INV, "--corners", "tt", "--out", str(out), "--runs",
               str(out / "char"), "--workers", "2"]
    say(f"running {' '.join(command[1:])}")
    done = polled(command, polls=300, cwd=ROOT)
    for line in done.stdout.splitlines():
        if "skew" in line or "wrote" in line:
            say(line)
    assert done.returncode == 0, done.stderr[-2000:]
    assert sorted(listing(out / "liberty")) == ["kit_tt.lib", "tt", f"tt/{INV}.lib"]
    assert listing(ROOT / "liberty") == before

    # read the one arc back
    cell = liberty_reader.find_cell(liberty_reader.read_liberty(out / "liberty" / "kit_tt.lib"), INV)
    pin, = liberty_reader.output_pins(cell)
    timing, = liberty_reader.timings(pin)
    rise = liberty_reader.grid_value(timing.tables["cell_rise"], 0.05, 0.006)
    fall = liberty_reader.grid_value(timing.tables["cell_fall"], 0.05, 0.006)
    say(f"{INV} tt A->Y at 50 ps and 6 fF: rise {rise * 1e3:.1f} ps, fall {fall * 1e3:.1f} ps, "
        f"area {float(cell.attributes['area']):.4f} um2")
    assert pin.attributes["function"] == "!A"
    assert timing.timing_sense == "negative_unate"
    assert float(cell.attributes["area"]) == pytest.approx(1.38 * 2.72)
    assert 0.01 < fall < rise < 0.2


# Negative delays of fast kit gates

@pytest.mark.parametrize("share, allowed", [(0.99, True), (1.01, False)])
def test_negative_delay_down_to_the_input_edge_start(say, share, allowed):
    # the input edge of a 1.5 ns (20 % to 80 %) slew starts 1.25 ns before its midpoint
    earliest = -0.5 * 1.5 / (SLEW_HIGH - SLEW_LOW) * 1e-9
    delay = share * earliest
    if allowed:
        check_edge(delay, 1e-10, 1.5, "fall", "(slew 1.5 ns, load 0.0005 pF)")
        say(f"fall delay {delay * 1e12:.0f} ps at 1.5 ns input slew is kept")
    else:
        with pytest.raises(CharacterisationError, match="out of range") as caught:
            check_edge(delay, 1e-10, 1.5, "fall", "(slew 1.5 ns, load 0.0005 pF)")
        say(f"fall delay {delay * 1e12:.0f} ps refused: {caught.value}")


def test_output_slew_must_be_positive(say):
    with pytest.raises(CharacterisationError, match="out of range") as caught:
        check_edge(5e-11, 0.0, 0.05, "rise", "(slew 0.05 ns, load 0.006 pF)")
    say(f"zero output slew refused: {caught.value}")
