# wamul command line

import os
import subprocess
import sys
from pathlib import Path

import pytest

import wamul.cli
from wamul.cells import LAYOUTS
from wamul.cells.devices import template

ROOT = Path(__file__).resolve().parents[1]
WAMUL = Path(sys.executable).parent / "wamul"
POLLS = 60


def run(arguments, folder):
    """Run the installed wamul script in folder and return its exit code and output."""
    assert WAMUL.is_file(), f"no wamul script beside {sys.executable}"
    environment = {**os.environ, "PDK": "sky130A"}
    process = subprocess.Popen([str(WAMUL)] + arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)

    # wait a fixed number of one-second polls, then stop the run
    for _ in range(POLLS):
        try:
            stdout, stderr = process.communicate(timeout=1)
            return process.returncode, stdout, stderr
        except subprocess.TimeoutExpired:
            continue
    process.kill()
    process.communicate()
    pytest.fail(f"wamul {' '.join(arguments)} still ran after {POLLS} polls")


def written(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*")) if folder.exists() else []


def refused(say, arguments, folder, out, expected):
    code, stdout, stderr = run(arguments, folder)
    say(f"wamul {' '.join(arguments)}: exit {code}, {stderr.strip() or 'no message'}")
    assert code != 0, f"wamul {' '.join(arguments)} passed"
    assert "Traceback" not in stderr, stderr
    assert stderr.startswith("wamul cell: error: "), stderr
    assert expected in stderr, stderr
    files = written(out)
    say(f"wamul {' '.join(arguments)}: output folder holds {len(files)} entries {files}")
    assert not files, f"wamul {' '.join(arguments)} wrote {files}"


# write the views of good input

@pytest.mark.parametrize("name", LAYOUTS)
def test_cell_writes_views(say, name, tmp_path):
    out = tmp_path / "out"
    arguments = ["cell", name, "--root", str(ROOT), "--out", str(out)]
    code, stdout, stderr = run(arguments, tmp_path)
    say(f"wamul {' '.join(arguments)}: exit {code}, {stderr.strip() or stdout.strip().splitlines()[-1]}")
    assert code == 0, stderr
    files = written(out)
    say(f"wamul cell {name}: wrote {files}")
    for view in (f"{name}.gds", f"{name}.mag", f"lef/{name}.lef"):
        assert view in files, f"wamul cell {name} wrote no {view}"

    # leave the Verilog model to make lib, its one writer
    assert not [path for path in files if path.startswith("verilog")], f"wamul cell {name} wrote a Verilog model"


# refuse bad input

def test_unknown_cell(say, tmp_path):
    out = tmp_path / "out"
    refused(say, ["cell", "nocell", "--root", str(ROOT), "--out", str(out)], tmp_path, out, "unknown cell 'nocell'")


def test_unknown_cell_after_known(say, tmp_path):
    out = tmp_path / "out"
    refused(say, ["cell", LAYOUTS[0], "nocell", "--root", str(ROOT), "--out", str(out)], tmp_path, out,
            "unknown cell 'nocell'")


def test_unknown_kit(say, tmp_path):
    out = tmp_path / "out"
    refused(say, ["cell", LAYOUTS[0], "--root", str(ROOT), "--pdk", "nokit", "--out", str(out)], tmp_path, out,
            "unknown PDK 'nokit'")


@pytest.mark.parametrize("name", LAYOUTS)
def test_cdl_without_ends(say, name, tmp_path):
    # copy the schematics with every .ends line taken out
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    sources = sorted((ROOT / "cells").glob("*.cdl"))
    assert sources, f"no schematics in {ROOT / 'cells'}"
    for source in sources:
        lines = source.read_text().splitlines(keepends=True)
        kept = [line for line in lines if line.lower().split()[:1] != [".ends"]]
        assert len(kept) == len(lines) - 1, f"{source.name} holds {len(lines) - len(kept)} .ends lines"
        (project / "cells" / source.name).write_text("".join(kept))
    say(f"copied {len(sources)} schematics without .ends to {project / 'cells'}")

    out = tmp_path / "out"
    refused(say, ["cell", name, "--root", str(project), "--out", str(out)], tmp_path, out, "no .ends after .subckt")


def test_unknown_layer(say, monkeypatch, capsys, tmp_path):
    def build(name, root):
        cell = template(name, 3)
        cell.rect("metal9", 0, 0, 0.5, 0.5)
        return cell

    # draw through the core from inside the command, as a layout source would
    monkeypatch.setattr(wamul.cli, "build", build)
    out = tmp_path / "out"
    code = wamul.cli.main(["cell", LAYOUTS[0], "--root", str(ROOT), "--pdk", "sky130A", "--out", str(out)])
    stderr = capsys.readouterr().err
    say(f"wamul cell {LAYOUTS[0]} drawing metal9: exit {code}, {stderr.strip()[:120]}")
    assert code != 0
    assert stderr.startswith("wamul cell: error: unknown layer 'metal9'"), stderr
    files = written(out)
    say(f"wamul cell {LAYOUTS[0]} drawing metal9: output folder holds {len(files)} entries {files}")
    assert not files



# pass signoff's verdict on unchanged

def test_check_passes_signoff_exit_code(say, tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('kind = "cells"\nkit = "nokit"\n')
    code, stdout, stderr = run(["check", "--config", str(config), "--root", str(ROOT)], tmp_path)
    say(f"wamul check on a configuration with kit nokit: exit {code}")
    assert code == 2, stdout + stderr
    assert "signoff run" in stdout
