# Schematic ports and transistor counts

import os
import shutil
import sys
from pathlib import Path

import pytest

from wamul.cells import LAYOUTS, build
from wamul.cells.catalog import CATALOG, entry, ports
from wamul.cells.cdl import CdlError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATICS = sorted(path.stem for path in (ROOT / "cells").glob("*.cdl"))


def project_with(tmp_path, name, text):
    """A copy of the project's schematics with one of them replaced."""
    project = tmp_path / "project"
    shutil.copytree(ROOT / "cells", project / "cells")
    (project / "cells" / f"{name}.cdl").write_text(text)
    return project


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")) if folder.exists() else []


def device_lines(text):
    """Device lines of the subcircuit, with continuation lines joined. A folded device is written
    as one line with its total width, so each line is one transistor."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    start = next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(number for number, line in enumerate(lines) if line.lower().startswith(".ends"))
    return [line for line in lines[start + 1:end] if line[0].upper() in "XM"]


# ports

def test_cdl_without_cin_refused(say, polled, tmp_path):
    case = CASES / "ama4_1_no_cin.cdl"
    assert ".subckt ama4_1 A B VGND VNB VPB VPWR COUT SUM" in case.read_text()
    project = project_with(tmp_path, "ama4_1", case.read_text())
    out = tmp_path / "out"
    command = [sys.executable, "-m", "wamul.cli", "cell", "ama4_1", "--root", str(project), "--out", str(out)]
    result = polled(command, cwd=tmp_path, env={**os.environ, "PYTHONPATH": str(ROOT), "PDK": "sky130A"})
    say(f"wamul cell ama4_1 with {case.name}: exit {result.returncode}, {result.stderr.strip() or 'no message'}")

    expected = " ".join(ports("ama4_1"))
    assert "CIN" in expected
    assert result.returncode == 1
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr == (f"wamul cell: error: {project / 'cells' / 'ama4_1.cdl'}: ports are "
                             f"A B VGND VNB VPB VPWR COUT SUM, expected {expected}\n")
    say(f"output folder holds {files(out) or 'nothing'}")
    assert not files(out)


def test_port_check_precedes_layout_source(say, tmp_path, monkeypatch):
    project = project_with(tmp_path, "ama4_1", (CASES / "ama4_1_no_cin.cdl").read_text())

    # a None entry makes importing the layout source fail, so only a check ahead of it can answer
    monkeypatch.setitem(sys.modules, "wamul.cells.ama4_1", None)
    with pytest.raises(CdlError) as caught:
        build("ama4_1", project)
    say(f"build ama4_1 with its layout source blocked: {caught.value}")
    assert f"expected {' '.join(ports('ama4_1'))}" in str(caught.value)


# transistor counts

def test_every_schematic_is_a_catalog_cell(say):
    say(f"schematics in {ROOT / 'cells'}: {', '.join(SCHEMATICS)}")
    assert SCHEMATICS
    assert [name for name in SCHEMATICS if name not in CATALOG] == []


@pytest.mark.parametrize("name", SCHEMATICS)
def test_transistor_count(say, name):
    count = len(device_lines((ROOT / "cells" / f"{name}.cdl").read_text()))
    say(f"{name}: {count} transistors in the CDL, {entry(name).transistors} in the catalog")
    assert count == entry(name).transistors


def changed(text, change):
    """The schematic with its last device duplicated under a new name, or taken out."""
    lines = text.splitlines(keepends=True)
    last = max(number for number, line in enumerate(lines) if line[:1].upper() in "XM")
    if change == "added":
        fields = lines[last].split(" ", 1)
        return "".join(lines[:last + 1] + [f"{fields[0]}EXTRA {fields[1]}"] + lines[last + 1:])
    return "".join(lines[:last] + lines[last + 1:])


@pytest.mark.parametrize("change", ["added", "removed"])
@pytest.mark.parametrize("name", [name for name in SCHEMATICS if name in LAYOUTS])
def test_count_past_limit_refused(say, tmp_path, monkeypatch, name, change):
    expected = entry(name).transistors
    text = changed((ROOT / "cells" / f"{name}.cdl").read_text(), change)
    count = len(device_lines(text))
    assert count == expected + (1 if change == "added" else -1)
    project = project_with(tmp_path, name, text)

    # keep the layout source out, so that the count check alone answers
    monkeypatch.setitem(sys.modules, f"wamul.cells.{name}", None)
    with pytest.raises(CdlError) as caught:
        build(name, project)
    say(f"{name} with one device {change}: {caught.value}")
    assert str(caught.value) == f"{name}: the CDL holds {count} transistors, not {expected}"
