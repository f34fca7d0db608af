# Study blocks and their map checks

import os
import time
from pathlib import Path

import pytest

from wamul.block import flow
from wamul.block.flow import FlowError, check_characterised, check_map, differences, liberty_cells, read_netlist
from wamul.block.netlist import write_netlist
from wamul.cells.kit import PREFIX

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
STUDY = ROOT / "build" / "study"
LIBRARY_LIBERTY = ROOT / "liberty" / "wamul_tt.lib"

# the generated netlist behind tests/cases/study/routed.v
GENERATED = {
    "pp0_0": "and2_1", "pp0_1": "and2_1", "pp1_0": "and2_1", "pp1_1": "and2_1",
    "ha1_0": "ha_1", "fa1_1_g0": "or2b_1", "fa1_1_g1": "and2_1",
}
GENERATED = {name: PREFIX + cell for name, cell in GENERATED.items()}

# the kit cells that the study characterises for the baseline arrays
CHARACTERISED_KIT = {PREFIX + cell for cell in ("and2_1", "or2_1", "xnor2_1", "or2b_1", "ha_1", "fa_1")}


def test_routed_netlist_is_read_with_its_port_buffers(say):
    routed = read_netlist(CASES / "routed.v")
    say(f"routed.v: ports {sorted(routed.ports)}, {len(routed.instances)} instances")
    assert routed.ports == {"a", "b", "p"}
    assert len(routed.instances) == 9
    assert routed.instances["ha1_0"].pins == {"A": "pp1_0_x", "B": "pp0_1_x", "COUT": "ha1_0_c", "SUM": "p[1]"}
    assert not differences(GENERATED, routed)
    check_map(GENERATED, CASES / "routed.v")


@pytest.mark.parametrize("case, missing, extra, changed", [
    ("routed_extra.v", [], ["split3"], []),
    ("routed_missing.v", ["pp1_1"], [], []),
    ("routed_resized.v", [], [], ["pp0_1"]),
    ("routed_swapped.v", [], [], ["fa1_1_g0", "fa1_1_g1"]),
])
def test_map_check_stops_on_a_changed_array(say, case, missing, extra, changed):
    found = differences(GENERATED, read_netlist(CASES / case))
    say(f"{case}: {found}")
    assert (found.missing, found.extra, found.changed) == (missing, extra, changed)
    with pytest.raises(FlowError, match="instance-to-cell map differs"):
        check_map(GENERATED, CASES / case)


def test_map_check_stops_on_a_lost_port_buffer_exemption(say, tmp_path):
    # a buffer that has lost its port is a flow cell inside the array
    text = (CASES / "routed.v").read_text().replace(".A(a[0]),", ".A(a_0_int),")
    path = tmp_path / "routed.v"
    path.write_text(text)
    found = differences(GENERATED, read_netlist(path))
    say(f"input1 off the port: {found}")
    assert found.extra == ["input1"]


@pytest.mark.parametrize("case", ["routed_garbled.v", "absent.v"])
def test_garbled_or_missing_netlist_stops(say, case):
    with pytest.raises(FlowError) as error:
        check_map(GENERATED, CASES / case)
    say(f"{case}: {error.value}")
    with pytest.raises(FlowError):
        check_characterised(CASES / case, CHARACTERISED_KIT)


def test_characterised_set_passes_kit_cells_and_port_buffers(say):
    routed = check_characterised(CASES / "routed.v", CHARACTERISED_KIT)
    say(f"routed.v: {len(routed.instances)} instances against {len(CHARACTERISED_KIT)} characterised kit cells")


@pytest.mark.parametrize("case, instance, cell", [
    ("routed_resized.v", "pp0_1", "and2_2"),
    ("routed_extra.v", "split3", "buf_1"),
])
def test_characterised_set_stops_on_another_cell(say, case, instance, cell):
    with pytest.raises(FlowError, match=rf"{instance} \({PREFIX}{cell}\)") as error:
        check_characterised(CASES / case, CHARACTERISED_KIT)
    say(f"{case}: {error.value}")


def test_characterised_set_must_be_given(say):
    with pytest.raises(FlowError, match="no characterised cells") as error:
        check_characterised(CASES / "routed.v", set())
    say(f"empty set: {error.value}")


def test_liberty_cells(say, tmp_path):
    names = liberty_cells([ROOT / "tests" / "cases" / "nand2_1_tiny.lib"])
    say(f"nand2_1_tiny.lib: {sorted(names)}")
    assert names == {"nand2_1"}
    with pytest.raises(FlowError, match="no such Liberty file"):
        liberty_cells([tmp_path / "absent.lib"])
    (tmp_path / "empty.lib").write_text("library (empty) {\n}\n")
    with pytest.raises(FlowError, match="holds no cell"):
        liberty_cells([tmp_path / "empty.lib"])


def test_route_refuses_a_missing_netlist(say, tmp_path):
    with pytest.raises(FlowError, match="no such netlist") as error:
        flow.route(tmp_path / "absent.v", "kit_array_em4", ["sky130_fd_sc_hd__fa_1"], tmp_path / "run", 2)
    say(f"no netlist: {error.value}")
    assert not (tmp_path / "run").exists()


def test_route_refuses_a_missing_flow(say, tmp_path, monkeypatch):
    netlist = tmp_path / "kit_array_em4.v"
    netlist.write_text((CASES / "routed.v").read_text())
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(FlowError, match="FLOW_HOME") as error:
        flow.route(netlist, "kit_array_em4", ["sky130_fd_sc_hd__fa_1"], tmp_path / "run", 2)
    say(f"no flow: {error.value}")


# Routed study blocks

# CI runs the study of EM4 (make study-em4) before the tests; the EM1 study is a run of its own.
@pytest.mark.parametrize("variant", ["em4"])
@pytest.mark.parametrize("side", ["wamul", "kit"])
def test_routed_study_block_keeps_its_array(say, variant, side):
    folder = STUDY / variant / side
    module = f"{'wamul_array' if side == 'wamul' else 'kit_array'}_{variant}"
    generated, routed = folder / f"{module}.v", folder / "6_final.v"
    assert routed.is_file(), f"no routed study block in {folder}; wamul.block.flow.route_study makes it"
    check_map(read_netlist(generated).cells(), routed)

    cells = liberty_cells([LIBRARY_LIBERTY]) if side == "wamul" else CHARACTERISED_KIT
    found = check_characterised(routed, cells)
    say(f"{folder.relative_to(ROOT)}: {len(found.instances)} instances, map and characterised set hold")


# Flow runs

@pytest.fixture(scope="module")
def kit_netlist(tmp_path_factory):
    return write_netlist("em4", tmp_path_factory.mktemp("kit_em4"), "kit")


def running_in(folder):
    """Processes whose working folder is folder or lies under it."""
    found = []
    for entry in Path("/proc").iterdir():
        try:
            if entry.name.isdigit() and Path(os.readlink(entry / "cwd")).is_relative_to(folder):
                found.append(int(entry.name))
        except OSError:
            continue
    return found


def test_route_stops_after_its_polls(say, tmp_path, kit_netlist):
    with pytest.raises(FlowError, match="still ran after 3 polls") as error:
        flow.route(kit_netlist, "kit_array_em4", read_netlist(kit_netlist).cells().values(), tmp_path, 2, polls=3)
    say(f"3 polls: {error.value}")

    # the flow's own processes end with it
    lines = (tmp_path / flow.ROUTE_LOG).read_text().splitlines()
    for _ in range(10):
        left = running_in(tmp_path)
        if not left:
            break
        time.sleep(1)
    say(f"{len(lines)} lines of route output before the time-out, {len(left)} processes left in the run folder")
    assert not left, f"processes still run in {tmp_path}: {left}"
    assert not (tmp_path / "6_final.v").exists()


def test_unlisted_instance_stops_the_flow(say, tmp_path, kit_netlist):
    # list only fa_1, so that every other instance of the array is left unmarked
    with pytest.raises(FlowError, match="instances are of no listed cell") as error:
        flow.route(kit_netlist, "kit_array_em4", ["sky130_fd_sc_hd__fa_1"], tmp_path, 2, polls=120)
    say(f"fa_1 only: {error.value}")
