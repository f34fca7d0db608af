# Magic in batch mode for the tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

POLLS = 120


def magic_command():
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"no Magic start-up file at {rcfile}"
    return [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile)]


def run_script(script, folder, what):
    """Run a Tcl script in Magic inside folder and return its log; fail on a hang or an error exit."""
    path = folder / "script.tcl"
    path.write_text(script)
    log_path = folder / "magic.log"

    # wait a fixed number of one-second polls, then stop Magic
    with open(log_path, "w") as log:
        process = subprocess.Popen(magic_command() + [path.name], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT)
        for _ in range(POLLS):
            try:
                process.wait(timeout=1)
                break
            except subprocess.TimeoutExpired:
                continue
        else:
            process.kill()
            process.wait()
            pytest.fail(f"{what}: Magic still ran after {POLLS} polls, log in {log_path}")
    log = log_path.read_text()
    assert process.returncode == 0, f"{what}: Magic exited with {process.returncode}:\n{log}"
    return log
