# Front-end rules of the kit's KLayout deck

import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from ..block.tools import run_tool

KIT_DECK = "sky130A/libs.tech/klayout/drc/sky130A.lydrc"

# The kit's deck runs its back-end rules only unless its FEOL switch is set, and signoff's
# drc check passed layouts that break poly.7. The run copy turns the front-end rules on and
# the back-end ones off, which signoff already judges.
SWITCHES = {"FEOL": "true", "BEOL": "false"}

# one-second polls of a KLayout run; the routed library block takes about a minute
POLLS = 900

# A rule that every run must list, so that a deck which lost it can't read as clean.
REQUIRED = "poly.7"


class FeolError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    where: str


def kit_deck():
    if "PDK_ROOT" not in os.environ:
        raise FeolError("PDK_ROOT is not set, so the kit's KLayout deck can't be found")
    path = Path(os.environ["PDK_ROOT"]) / KIT_DECK
    if not path.is_file():
        raise FeolError(f"the kit's KLayout deck {path} is missing")
    return path


def run_deck(source, folder):
    """Write a copy of the deck with the front-end rules on and the back-end rules off."""
    text = Path(source).read_text()
    for switch, setting in SWITCHES.items():
        pattern = re.compile(rf"^({switch}\s*=\s*)(true|false)\b", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise FeolError(f"{source}: {len(found)} settings of {switch}, not one")
        text = pattern.sub(rf"\g<1>{setting}", text)
    deck = Path(folder) / "feol.lydrc"
    deck.write_text(text)
    return deck


def command(deck, gds, report):
    return ["klayout", "-b", "-r", str(Path(deck).resolve()), "-rd", f"input={Path(gds).resolve()}",
            "-rd", f"report={Path(report).resolve()}"]


def violations(report):
    """Read a KLayout report database: every item, after checking that the deck ran its rules."""
    path = Path(report)
    if not path.is_file():
        raise FeolError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FeolError(f"{path}: garbled report: {error}") from None
    names = {name.text for name in root.iterfind("./categories/category/name")}
    if REQUIRED not in names:
        raise FeolError(f"{path}: the report has no {REQUIRED} category, so the front-end rules did not run")
    items = root.find("items")
    if items is None:
        raise FeolError(f"{path}: the report has no items section")
    found = []
    for item in items.iterfind("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in names:
            raise FeolError(f"{path}: an item of unknown rule '{rule}'")
        values = [value.text or "" for value in item.iterfind("./values/value")]
        found.append(Violation(rule, item.findtext("cell") or "", "; ".join(values)))
    return found


def check(gds, folder, polls=POLLS):
    """Run the front-end rules over a GDS file in folder and return what they find."""
    if not Path(gds).is_file():
        raise FeolError(f"{gds}: no layout")
    deck = run_deck(kit_deck(), folder)
    report = Path(folder) / f"{Path(gds).stem}.lyrdb"
    report.unlink(missing_ok=True)
    run_tool(command(deck, gds, report), folder, f"{Path(gds).stem}_feol.log", polls, FeolError)
    return violations(report)


def summary(found):
    counts = {}
    for violation in found:
        counts[violation.rule] = counts.get(violation.rule, 0) + 1
    return ", ".join(f"{count} of {rule}" for rule, count in sorted(counts.items()))


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m wamul.geometry.feol GDS...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        with tempfile.TemporaryDirectory() as folder:
            try:
                found = check(path, folder)
            except FeolError as error:
                print(f"feol: {error}", flush=True)
                failed = True
                continue
        if found:
            failed = True
            print(f"feol: {path}: {summary(found)}, first {found[0].rule} in {found[0].cell} at {found[0].where}",
                  flush=True)
        else:
            print(f"feol: {path}: clean", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
