# wamul check

import json
import subprocess
import sys
from pathlib import Path

from .cells import CATALOG, LAYOUTS, entry
from .progress import say

DRAWN_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original")
PACKAGE = Path(__file__).resolve().parent
REPORT_FOLDER = Path("build") / "signoff" / "check"


class CheckError(ValueError):
    pass


def sources(name: str, root: Path) -> list[Path]:
    """The files that a cell's GDS is drawn from: its layout source, its CDL and the shared drawing code."""
    shared = [path for path in sorted((PACKAGE / "cells").glob("*.py")) if path.stem not in LAYOUTS]
    shared += sorted((PACKAGE / "geometry").glob("*.py"))
    return [PACKAGE / "cells" / f"{name}.py", root / "cells" / f"{name}.cdl", *shared]


def stale(root: Path, out: Path) -> list[str]:
    """Built cells whose GDS is missing or older than one of its sources."""
    names = []
    for name in LAYOUTS:
        layout = out / f"{name}.gds"
        newest = max(path.stat().st_mtime for path in sources(name, root))
        if not layout.is_file() or layout.stat().st_mtime < newest:
            names.append(name)
    return names


def read_report(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise CheckError(f"signoff wrote no report at {path}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} can't be read: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise CheckError(f"{path} has no checks")
    return report


def cell_items(report: dict, name: str) -> list[tuple[str, dict, bool]]:
    """The named cell's own items of every drawn check, and the items that name no cell, which are
    shared by every row cell (the abutment rows). Each comes as (check, item, shared)."""
    found = []
    for check in DRAWN_CHECKS:
        entry_of_check = report["checks"].get(check)
        items = entry_of_check.get("items") if isinstance(entry_of_check, dict) else None
        if not isinstance(items, list):
            raise CheckError(f"the report has no items of the {check} check")
        kept = []
        for item in items:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
                raise CheckError(f"the {check} check has an item that can't be read: {item!r}")
            owner = item["name"].split("/")[0]
            if owner == name or owner not in CATALOG:
                kept.append((check, item, owner != name))
        if not kept:
            raise CheckError(f"the {check} check has no item of {name}")
        found += kept
    return found


def summary(name: str, items: list[tuple[str, dict, bool]]) -> str:
    counts = {}
    for _, item, _ in items:
        status = item["status"] + (" (pending)" if item.get("pending") else "")
        counts[status] = counts.get(status, 0) + 1
    shared = sum(1 for *_, common in items if common)
    tally = ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))
    return (f"wamul check: {name}: {len(items)} items of {', '.join(DRAWN_CHECKS)} ({shared} shared by every row "
            f"cell): {tally}")


def main(arguments, draw) -> int:
    root = Path(arguments.root).resolve()
    for name in arguments.cells:
        entry(name)
        if name not in LAYOUTS:
            raise CheckError(f"{name}: no layout source yet (built: {', '.join(LAYOUTS)})")

    # the drawn checks read every built cell, so redraw each one that is missing or old
    out = root / "build"
    redraw = stale(root, out)
    if redraw:
        say(f"wamul check: drawing {' '.join(redraw)}, whose GDS is missing or older than its sources")
        draw(redraw, out, root)

    folder = root / REPORT_FOLDER
    command = ["signoff", "run", arguments.config, "--only", ",".join(DRAWN_CHECKS), "--out", str(REPORT_FOLDER)]
    say("wamul check: " + " ".join(command))
    code = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL).returncode
    if not arguments.cells:
        return code

    # end with the named cells' own items, read from the run's report
    try:
        report = read_report(folder / "report.json")
        found = {name: cell_items(report, name) for name in arguments.cells}
    except CheckError as error:
        say(f"wamul check: error: {error}", sys.stderr)
        return code or 1
    for name, items in found.items():
        for check, item, shared in items:
            where = " (shared)" if shared else ""
            pending = f" [pending: {item['pending']}]" if item.get("pending") else ""
            say(f"wamul check: {check} {item['name']}{where} {item['status']}: {item.get('text', '')}{pending}")
        say(summary(name, items))
    return code
