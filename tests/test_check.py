# wamul check on one cell

import json
import os
import shutil
import sys
from pathlib import Path

import pytest

from test_char_cli import LEFT_OUT
from wamul import check
from wamul.cells import LAYOUTS

ROOT = Path(__file__).resolve().parents[1]
CHECK_POLLS = 600


def item(name, status="pass", **rest):
    return {"name": name, "status": status, "text": "no violation", **rest}


def report(**changes):
    checks = {name: {"status": "pass", "items": [item("nand2_1"), item("aoi21_1")]} for name in check.DRAWN_CHECKS}
    checks["abutment"] = {"status": "pass", "items": [item("rows_2.72um")]}
    checks["lvs"]["items"] += [item("nand2_1/port_order"), item("mfa_2", "error", pending="not built")]
    checks.update(changes)
    return {"verdict": "PARTIAL", "checks": checks}


def test_items_of_the_named_cell(say):
    items = check.cell_items(report(), "nand2_1")
    names = [(name, found["name"], shared) for name, found, shared in items]
    say(f"items of nand2_1: {names}")
    assert names == [("drc", "nand2_1", False), ("abutment", "rows_2.72um", True), ("lvs", "nand2_1", False),
                     ("lvs", "nand2_1/port_order", False), ("pex", "nand2_1", False), ("lef", "nand2_1", False),
                     ("original", "nand2_1", False)]
    line = check.summary("nand2_1", items)
    say(line)
    assert line.endswith("7 items of drc, abutment, lvs, pex, lef, original (1 shared by every row cell): 7 pass")


@pytest.mark.parametrize("first, second", [("pass", "fail"), ("fail", "pass")])
def test_summary_counts_each_status(say, first, second):
    checks = report()
    checks["checks"]["drc"]["items"] = [item("nand2_1", first), item("nand2_1/extra", second)]
    line = check.summary("nand2_1", check.cell_items(checks, "nand2_1"))
    say(line)
    assert line.endswith(": 1 fail, 7 pass")


@pytest.mark.parametrize("case, damage, message", [
    ("no drc check", lambda found: found["checks"].pop("drc"), "no items of the drc check"),
    ("no item of the cell", lambda found: found["checks"]["pex"].update(items=[item("aoi21_1")]),
     "the pex check has no item of nand2_1"),
    ("item without a status", lambda found: found["checks"]["lef"]["items"].append({"name": "nand2_1"}),
     "can't be read"),
    ("items not a list", lambda found: found["checks"]["original"].update(items="nand2_1 pass"),
     "no items of the original check"),
])
def test_garbled_report_fails(say, case, damage, message):
    found = report()
    damage(found)
    with pytest.raises(check.CheckError, match=message) as caught:
        check.cell_items(found, "nand2_1")
    say(f"{case}: {caught.value}")


@pytest.mark.parametrize("text, message", [(None, "no report"), ("{\"checks\": ", "can't be read"),
                                           ("[]", "has no checks")])
def test_missing_or_broken_report_fails(say, tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CheckError, match=message) as caught:
        check.read_report(path)
    say(f"report {text!r}: {caught.value}")


def test_old_layouts_are_redrawn(say, tmp_path):
    out = tmp_path / "build"
    out.mkdir()
    newest = max(path.stat().st_mtime for name in LAYOUTS for path in check.sources(name, ROOT))
    for name in LAYOUTS:
        (out / f"{name}.gds").write_text("stub")
        os.utime(out / f"{name}.gds", (newest + 10, newest + 10))

    # one layout older than its CDL and one missing
    os.utime(out / "aoi21_1.gds", (newest - 10, newest - 10))
    (out / "mfa_1.gds").unlink()
    found = check.stale(ROOT, out)
    say(f"stale layouts: {found}")
    assert found == ["aoi21_1", "mfa_1"]


def test_check_judges_the_named_cell_on_a_fresh_copy(say, polled, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    assert not (copy / "build").exists()
    done = polled([sys.executable, "-m", "wamul.cli", "check", "nand2_1"], polls=CHECK_POLLS, cwd=copy)
    lines = done.stdout.splitlines()
    for line in lines:
        if line.startswith("wamul check"):
            say(line)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr

    # no built cell is missing, and every item of nand2_1 passes
    missing = [name for name in LAYOUTS if f"there is no file build/{name}.gds" in done.stdout]
    assert not missing, f"built cells reported missing: {missing}"
    own = [line for line in lines if line.startswith("wamul check: ") and " nand2_1" in line and ": " in line]
    assert any(line.startswith("wamul check: drc nand2_1 pass") for line in own), own
    assert lines[-1].startswith("wamul check: nand2_1: "), lines[-1]
    counts = lines[-1].rsplit(": ", 1)[1]
    assert counts.endswith(" pass") and "," not in counts, lines[-1]
    report_file = copy / check.REPORT_FOLDER / "report.json"
    verdict = json.loads(report_file.read_text())["verdict"]
    say(f"signoff's verdict in {report_file.relative_to(copy)}: {verdict}")


def test_unbuilt_cell_is_refused(say, polled, tmp_path):
    done = polled([sys.executable, "-m", "wamul.cli", "check", "maji_1", "--root", str(ROOT)], cwd=ROOT)
    say(f"wamul check maji_1: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert "maji_1: no layout source yet" in done.stderr
