# Row cells: schematics and widths

import re
import sys
from pathlib import Path

import pytest

from wamul.cells import LAYOUTS, build, ports
from wamul.cells.cdl import CdlError
from wamul.cells.sizes import SIZES
from wamul.char import sizing
from wamul.char.sizing import BenchPoint

from test_schematics import project_with

ROOT = Path(__file__).resolve().parents[1]
DATASHEETS = ROOT / "doc" / "datasheets"
ROW_CELLS = ("nand2_2", "nor2_1", "oai21_1", "aoi22_1")
SITE_NM = 460


def head(text):
    return next(line.split() for line in text.splitlines() if line.lower().startswith(".subckt"))


def datasheet_sites(name):
    """The width in sites and um of the cell's own row in its datasheet's generated area table."""
    path = DATASHEETS / f"{name}.md"
    rows = re.findall(rf"^\| {re.escape(name)} \| (\d+) \| ([\d.]+) \| ([\d.]+) \|$", path.read_text(), re.M)
    assert len(rows) == 1, f"{path.name}: {len(rows)} rows of {name} in the generated area table"
    return int(rows[0][0]), float(rows[0][1])


@pytest.mark.parametrize("name", ROW_CELLS)
def test_port_order(say, name):
    found = head((ROOT / "cells" / f"{name}.cdl").read_text())
    say(f"{name}: .subckt {' '.join(found[1:])}")
    assert found[1] == name
    assert tuple(found[2:]) == ports(name)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_misnamed_port_refused(say, tmp_path, monkeypatch, name):
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert line.endswith(" Y")
    project = project_with(tmp_path, name, text.replace(line, line[:-2] + " Z"))

    # keep the layout source out, so that only the port check can answer
    monkeypatch.setitem(sys.modules, f"wamul.cells.{name}", None)
    with pytest.raises(CdlError) as caught:
        build(name, project)
    say(f"{name} with Y named Z: {caught.value}")
    assert f"cells/{name}.cdl: ports are {' '.join(ports(name)[:-1])} Z, expected" in str(caught.value)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_missing_device_refused(say, tmp_path, monkeypatch, name):
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    first = next(line for line in text.splitlines() if line.startswith("XMP"))
    project = project_with(tmp_path, name, text.replace(first + "\n", ""))
    monkeypatch.setitem(sys.modules, f"wamul.cells.{name}", None)
    with pytest.raises(CdlError) as caught:
        build(name, project)
    say(f"{name} without {first.split()[0]}: {caught.value}")
    assert str(caught.value).startswith(f"{name}: the CDL holds ")


@pytest.mark.parametrize("name", LAYOUTS)
def test_width_matches_the_datasheet(say, name):
    cell = build(name, ROOT)
    sites, microns = datasheet_sites(name)
    say(f"{name}: drawn {cell.width / SITE_NM:g} sites ({cell.width / 1000:.2f} um), datasheet {sites} sites "
        f"({microns:.2f} um)")
    assert cell.width % SITE_NM == 0
    assert cell.width // SITE_NM == sites
    assert cell.width / 1000 == pytest.approx(microns, abs=0.005)


def test_datasheet_table_refused_when_missing(say, tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "DATASHEETS", tmp_path)
    (tmp_path / "nor2_1.md").write_text("# nor2_1\n\n| cell | width (sites) | width (um) | area (um²) |\n"
                                        "| nor2_1 | x | 4.14 | 11.26 |\n")
    with pytest.raises(AssertionError, match="0 rows of nor2_1"):
        datasheet_sites("nor2_1")
    say("a datasheet without a readable width row is refused")


# worst point of each drawn cell over its range, as its datasheet gives it
DRAWN_WORST = {
    "nand2_2": (BenchPoint("250p", "6f"), "B", 18.67),
    "nor2_1": (BenchPoint("250p", "3f"), "B", 8.86),
    "oai21_1": (BenchPoint("33.33p", "3f"), "B1", 16.40),
    "aoi22_1": (BenchPoint("250p", "3f"), "B2", 15.52),
}


@pytest.mark.parametrize("name", ROW_CELLS)
def test_drawn_worst_point_matches_the_datasheet(say, tmp_path, name):
    point, arc_pin, expected = DRAWN_WORST[name]
    text = (DATASHEETS / f"{name}.md").read_text()
    where = f"{point.farads * 1e15:g} fF and {0.6 * point.seconds * 1e12:.0f} ps on the {arc_pin} arc"
    assert f"{expected:.2f} % at its worst point, {where}" in text

    # run the extracted netlist that make char leaves on the bench at that point
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    assert netlist.is_file(), f"no {netlist}; run make char first"
    alias = f"{name}_drawn"
    entry = (name, alias, re.sub(rf"\b{re.escape(name)}\b", alias, netlist.read_text()))
    sizes = sizing.plan_sizes(name, SIZES[name])
    result, = sizing.simulate(tmp_path, [entry], [sizes], point=point)
    arc, = [arc for arc in result.arcs if arc.pin == arc_pin]
    say(f"{name} at {point.title}: {arc_pin} rises in {arc.tplh * 1e12:.1f} ps and falls in {arc.tphl * 1e12:.1f} ps, "
        f"{arc.skew_pct:.2f} % against the datasheet's {expected:.2f} %")
    assert result.worst_pct == pytest.approx(arc.skew_pct)
    assert abs(arc.skew_pct - expected) < 0.01, f"run wamul size {name} again and refresh its datasheet"
