# A broken truth-table file

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEVEN_ROWS = ROOT / "tests" / "cases" / "truth_tables_ama4_seven_rows.toml"
PROBLEM = "table ama4 has no row 011 (A B CIN)"


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")) if folder.exists() else []


@pytest.fixture
def copy(tmp_path):
    """A copy of the package and the schematics, run in its own folder from PYTHONPATH instead of the
    installed package."""
    def make(table=None):
        project = tmp_path / "project"
        shutil.copytree(ROOT / "wamul", project / "wamul", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(ROOT / "cells", project / "cells")
        if table:
            shutil.copy(table, project / "wamul" / "model" / "truth_tables.toml")
        return project
    return make


def wamul(polled, project, arguments, folder):
    environment = {**os.environ, "PYTHONPATH": str(project), "PDK": "sky130A"}
    return polled([sys.executable, "-m", "wamul.cli", *arguments], cwd=folder, env=environment)


def test_case_lacks_one_row(say):
    lines = [line.strip() for line in SEVEN_ROWS.read_text().split("[ama4]")[1].splitlines()]
    rows = [line for line in lines if line.startswith("[") and line.endswith("],")]
    say(f"{SEVEN_ROWS.name}: ama4 rows {rows}")
    assert len(rows) == 7
    assert "[0, 1, 1, 1, 0]," not in rows


@pytest.mark.parametrize("arguments", [["lib", "--build", "OUT"], ["cell", "nand2_1", "--out", "OUT"]],
                         ids=["lib", "cell"])
def test_command_refused(say, polled, copy, tmp_path, arguments):
    project = copy(SEVEN_ROWS)
    table = project / "wamul" / "model" / "truth_tables.toml"
    out = tmp_path / "out"
    arguments = [str(out) if argument == "OUT" else argument for argument in arguments]
    result = wamul(polled, project, arguments, project)
    say(f"python -m wamul.cli {' '.join(arguments)} with the seven-row table: exit {result.returncode}, "
        f"{result.stderr.strip() or 'no message'}")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr == f"wamul: error: {table}: {PROBLEM}\n"
    assert not files(out), f"wrote {files(out)}"


def test_copy_draws_with_its_own_table(say, polled, copy, tmp_path):
    project = copy()
    out = tmp_path / "out"
    result = wamul(polled, project, ["cell", "nand2_1", "--out", str(out)], project)
    say(f"python -m wamul.cli cell nand2_1 with the package's table: exit {result.returncode}, wrote {files(out)}")
    assert result.returncode == 0, result.stderr
    assert "nand2_1.gds" in files(out)


def test_metrics_refuses_table(say, polled, tmp_path):
    result = wamul(polled, ROOT, ["metrics", "em4", "--tables", str(SEVEN_ROWS)], tmp_path)
    say(f"wamul metrics em4 --tables {SEVEN_ROWS.name}: exit {result.returncode}, "
        f"{result.stderr.strip() or 'no message'}")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr, result.stderr
    assert result.stderr == f"wamul metrics: error: {SEVEN_ROWS}: {PROBLEM}\n"
    assert not result.stdout, result.stdout
