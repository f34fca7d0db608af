# Front-end rules of the kit's KLayout deck on the cells, a row and the routed block

import math
from pathlib import Path

import gdstk
import pytest

from wamul.cells import LAYOUTS
from wamul.geometry import feol
from wamul.geometry.feol import FeolError, Violation

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
ROUTED = BUILD / "block" / "lib" / "6_final.gds"
HEIGHT = 2.72

DIFF, POLY, BOUNDARY = (65, 20), (66, 20), (235, 4)


def gate_case(path, left, right, step=None):
    """A 0.15 um gate over a 1.0 um diffusion, running left and right um past it on either side.

    With step = (side, depth), the diffusion on that side drops to 0.5 um tall depth um from the gate."""
    cell = gdstk.Cell("case")
    x1, x2 = 0.5, 0.65
    diffusion = {"left": (x1 - left, x1), "right": (x2, x2 + right)}
    cell.add(gdstk.rectangle((x1, 0), (x2, 1.0), layer=DIFF[0], datatype=DIFF[1]))
    for side, (start, end) in diffusion.items():
        if step and step[0] == side:
            near = (x1 - step[1], x1) if side == "left" else (x2, x2 + step[1])
            cell.add(gdstk.rectangle((near[0], 0), (near[1], 1.0), layer=DIFF[0], datatype=DIFF[1]))
            cell.add(gdstk.rectangle((start, 0), (end, 0.5), layer=DIFF[0], datatype=DIFF[1]))
        else:
            cell.add(gdstk.rectangle((start, 0), (end, 1.0), layer=DIFF[0], datatype=DIFF[1]))
    cell.add(gdstk.rectangle((x1, -0.13), (x2, 1.13), layer=POLY[0], datatype=POLY[1]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)
    return path


def rules(found):
    return sorted(violation.rule for violation in found)


# check a case on each side of the limit

@pytest.mark.parametrize("side", ["left", "right"])
def test_source_drain_length(say, side, tmp_path):
    short = {"left": 0.25, "right": 0.25, side: 0.245}
    found = feol.check(gate_case(tmp_path / "short.gds", short["left"], short["right"]), tmp_path)
    say(f"0.245 um of diffusion {side} of the gate: {feol.summary(found)}")
    assert rules(found) == ["poly.7"]
    found = feol.check(gate_case(tmp_path / "enough.gds", 0.25, 0.25), tmp_path)
    say(f"0.25 um on both sides: {feol.summary(found) or 'clean'}")
    assert found == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_step_beside_a_gate(say, side, tmp_path):
    found = feol.check(gate_case(tmp_path / "near.gds", 0.5, 0.5, (side, 0.245)), tmp_path)
    say(f"diffusion steps 0.245 um {side} of the gate: {feol.summary(found)}")
    assert rules(found) == ["poly.7"]
    found = feol.check(gate_case(tmp_path / "far.gds", 0.5, 0.5, (side, 0.25)), tmp_path)
    say(f"diffusion steps 0.25 um {side} of the gate: {feol.summary(found) or 'clean'}")
    assert found == []


# refuse what can't be judged

def test_missing_layout_fails(tmp_path):
    with pytest.raises(FeolError, match="no layout"):
        feol.check(tmp_path / "absent.gds", tmp_path)


def test_garbled_layout_fails(say, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(FeolError) as caught:
        feol.check(garbled, tmp_path)
    say(f"garbled GDS: {caught.value}")


def test_missing_klayout_fails(monkeypatch, tmp_path):
    case = gate_case(tmp_path / "case.gds", 0.25, 0.25)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(FeolError, match="klayout is not on the PATH"):
        feol.check(case, tmp_path)


def test_run_past_its_polls_fails(say, tmp_path):
    with pytest.raises(FeolError, match="still ran after 0 polls") as caught:
        feol.check(gate_case(tmp_path / "case.gds", 0.25, 0.25), tmp_path, polls=0)
    say(f"no poll left: {caught.value}")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FeolError, match="missing"):
        feol.check(gate_case(tmp_path / "case.gds", 0.26, 0.26), tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FeolError, match="PDK_ROOT"):
        feol.kit_deck()


@pytest.mark.parametrize("text, message", [
    ("FEOL = false\nBEOL = true\nFEOL = false\n", "2 settings of FEOL"),
    ("BEOL = true\n", "0 settings of FEOL"),
    ("FEOL = false\n", "0 settings of BEOL"),
])
def test_deck_switches_must_be_found_once(text, message, tmp_path):
    source = tmp_path / "deck.lydrc"
    source.write_text(text)
    with pytest.raises(FeolError, match=message):
        feol.run_deck(source, tmp_path)


def test_deck_switches_are_set(tmp_path):
    source = tmp_path / "deck.lydrc"
    source.write_text("FEOL    = false # front\nBEOL    = true # back\n")
    assert feol.run_deck(source, tmp_path).read_text() == "FEOL    = true # front\nBEOL    = false # back\n"


REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>poly.7</name></category>
  <category><name>poly.8</name></category>
 </categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'{rule}'</category><cell>case</cell><values><value>edge-pair</value></values></item>"


def test_report_items_are_read(tmp_path):
    report = tmp_path / "report.lyrdb"
    report.write_text(REPORT.format(items=ITEM.format(rule="poly.8") + ITEM.format(rule="poly.7")))
    assert feol.violations(report) == [Violation("poly.8", "case", "edge-pair"), Violation("poly.7", "case", "edge-pair")]
    assert feol.summary(feol.violations(report)) == "1 of poly.7, 1 of poly.8"


@pytest.mark.parametrize("text, message", [
    (None, "no report"),
    ("<report-database><categories>", "garbled"),
    (REPORT.replace("<name>poly.7</name>", "<name>poly.6</name>").format(items=""), "no poly.7 category"),
    (REPORT.format(items=ITEM.format(rule="poly.99")), "unknown rule 'poly.99'"),
    (REPORT.replace(" <items>{items}</items>\n", ""), "no items section"),
])
def test_bad_report_fails(text, message, tmp_path):
    report = tmp_path / "report.lyrdb"
    if text is not None:
        report.write_text(text)
    with pytest.raises(FeolError, match=message):
        feol.violations(report)


# run the rules on what the project builds

def built(path, maker):
    assert path.is_file(), f"{path} is missing; `{maker}` makes it"
    return path


@pytest.mark.parametrize("name", LAYOUTS)
def test_cell_is_clean(say, name, tmp_path):
    found = feol.check(built(BUILD / f"{name}.gds", "make cells"), tmp_path)
    say(f"{name}: {feol.summary(found) or 'clean'}")
    assert found == [], [str(violation) for violation in found[:5]]


def test_rows_are_clean(say, tmp_path):
    """Every cell as drawn and mirrored in one row, under a second row flipped onto the first's VPWR rail."""
    library = gdstk.Library()
    top = gdstk.Cell("rows")
    x = 0.0
    for name in LAYOUTS:
        source = gdstk.read_gds(built(BUILD / f"{name}.gds", "make cells"))
        cell = next(cell for cell in source.top_level() if cell.name == name)
        for other in source.cells:
            if other.name not in {added.name for added in library.cells}:
                library.add(other)
        (left, _), (right, _) = next(polygon for polygon in cell.polygons
                                     if (polygon.layer, polygon.datatype) == BOUNDARY).bounding_box()
        width = right - left
        # place N and FS at the left edge, FN and S mirrored about the right edge
        for mirrored in (False, True):
            x_origin = x + width if mirrored else x
            turn = math.pi if mirrored else 0
            top.add(gdstk.Reference(cell, (x_origin, 0), rotation=turn, x_reflection=mirrored))
            top.add(gdstk.Reference(cell, (x_origin, 2 * HEIGHT), rotation=turn, x_reflection=not mirrored))
            x += width
    library.add(top)
    path = tmp_path / "rows.gds"
    library.write_gds(path)
    found = feol.check(path, tmp_path)
    say(f"two rows of {2 * len(LAYOUTS)} cells each, {x:.2f} um long: {feol.summary(found) or 'clean'}")
    assert found == [], [str(violation) for violation in found[:5]]


def test_routed_block_is_clean(say, tmp_path):
    found = feol.check(built(ROUTED, "make block"), tmp_path)
    say(f"routed library block: {feol.summary(found) or 'clean'}")
    assert found == [], [str(violation) for violation in found[:5]]
