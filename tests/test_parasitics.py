# Layout parasitics on a schematic

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from wamul.char import ngspice
from wamul.char.characterise import extract
from wamul.char.parasitics import ParasiticsError, annotate, read_extracted

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INVERTER = CASES / "parasitics_inverter.spice"

# Worst skew of the drawn mfa_1 on the bench's mfa_1 cards, as the datasheet gives it under
# Skew after extraction
MFA_DRAWN_PCT = 9.5511
SCHEMATIC = """.subckt inv A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
.ends
"""


def junction(text, device):
    line, = [line for line in text.splitlines() if line.startswith(device + " ")]
    return {name: float(value) for name, value in re.findall(r"\b(ad|as|pd|ps)=([\d.e+-]+)", line)}


def test_fingers_sum_and_scale_with_width(say):
    text = annotate(SCHEMATIC, read_extracted(INVERTER, "inv"))
    say(text)

    # The p device is drawn as two fingers of 0.5 um. On Y they have 0.1 um2 and 1 um of
    # perimeter each, on VPWR 0.3 um2 and 2 um each, whichever way round the layout writes
    # them. At 1.2 um the areas scale by 1.2 / 1.0 and the perimeters grow by 2 x 0.2 um:
    # ad = 0.24, as = 0.72, pd = 2.4 and ps = 4.4 on the schematic's Y A VPWR.
    assert junction(text, "XMP1") == pytest.approx({"ad": 0.24, "as": 0.72, "pd": 2.4, "ps": 4.4})
    assert junction(text, "XMN1") == pytest.approx({"ad": 0.1, "as": 0.2, "pd": 1.0, "ps": 2.0})
    assert "CP0 A Y 1.5e-16" in text and "CP1 Y VGND 2e-16" in text
    assert text.index("CP1") < text.index(".ends")


def test_device_written_source_first_is_turned_round(say):
    # The layout writes the n device as VGND A Y, so its ad (0.2) belongs on the schematic's
    # source and its as (0.1) on the schematic's drain Y.
    text = annotate(SCHEMATIC, read_extracted(CASES / "parasitics_inverter_turned.spice", "inv"))
    say(text)
    assert junction(text, "XMN1") == pytest.approx({"ad": 0.1, "as": 0.2, "pd": 1.0, "ps": 2.0})


DRAWN = {"XMN1": {"f": 1, "w": 0.42}, "XMP1": {"f": 2, "w": 0.5}}


@pytest.mark.parametrize("plan, message", [
    ({"XMN1": {"f": 1, "w": 0.47}}, r"XMN1 is drawn as 1 x 0.42 um, not the plan's 1 x 0.47 um"),
    ({"XMP1": {"f": 1, "w": 1.0}}, r"XMP1 is drawn as 2 x 0.5/0.5 um, not the plan's 1 x 1 um"),
], ids=["width", "fingers"])
def test_layout_of_another_plan_is_refused(plan, message, say):
    annotate(SCHEMATIC, read_extracted(INVERTER, "inv"), DRAWN)
    with pytest.raises(ParasiticsError, match=message) as caught:
        annotate(SCHEMATIC, read_extracted(INVERTER, "inv"), DRAWN | plan)
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XMN1 Y A VGND", "XMN1 Y B VGND"), "no drawn device matches XMN1"),
    (lambda text: text.replace("XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15\n", ""),
     "2 drawn devices match no schematic transistor"),
], ids=["gate differs", "transistor missing"])
def test_mismatched_schematic_fails(change, message, say):
    with pytest.raises(ParasiticsError, match=message) as caught:
        annotate(change(SCHEMATIC), read_extracted(INVERTER, "inv"))
    say(f"refused: {caught.value}")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ad=0.1 pd=1.0 as=0.2", "pd=1.0 as=0.2"), "lacks ad"),
    (lambda text: text.replace("2e-16", "2f-x"), "is not a number"),
    (lambda text: text.replace("Cw1 Y VGND 2e-16", "R1 Y VGND 10"), "unexpected line"),
    (lambda text: text.replace(".subckt inv", ".subckt other"), "expected one .subckt inv, found 0"),
], ids=["junction missing", "garbled capacitor", "resistor", "other cell"])
def test_garbled_netlist_fails(change, message, tmp_path, say):
    path = tmp_path / "inv.spice"
    path.write_text(change(INVERTER.read_text()))
    with pytest.raises(ParasiticsError, match=message) as caught:
        read_extracted(path, "inv")
    say(f"refused: {caught.value}")


def test_missing_netlist_fails(tmp_path, say):
    with pytest.raises(ParasiticsError, match="cannot read the extracted netlist") as caught:
        read_extracted(tmp_path / "none.spice", "inv")
    say(f"refused: {caught.value}")


def test_annotated_schematic_tracks_the_extracted_layout(tmp_path, say, polled):
    # The drawn mfa_1 and its schematic annotated from that drawing run the skew bench side by
    # side, so they must agree on every arc. Without the parasitics the schematic reads several
    # points lower on the worst arc.
    gds = ROOT / "build" / "mfa_1.gds"
    assert gds.is_file(), "build/mfa_1.gds is missing; make test draws it first"
    netlist = extract("mfa_1", "signoff/wamul.toml", ROOT)
    schematic = "\n".join(line for line in (ROOT / "cells" / "mfa_1.cdl").read_text().splitlines()
                          if line and not line.startswith("*"))
    annotated = annotate(schematic.replace(".subckt mfa_1", ".subckt ann"), read_extracted(netlist, "mfa_1"))
    drawn = re.sub(r"\bmfa_1\b", "drawn", Path(netlist).read_text())
    plain = schematic.replace(".subckt mfa_1", ".subckt plain")

    # run the bench's mfa_1 cards once for each copy, each in a deck of its own
    bench = (ROOT / "benches" / "skew.sp").read_text().splitlines()
    cards = [line for line in bench if re.search(r"mfa_1(?![0-9a-z])", line) and not line.startswith("*")]
    copies = (("drawn", drawn), ("ann", annotated), ("plain", plain))

    def run(copy):
        alias, text = copy
        lines = [f"* {alias} mfa_1 on the skew bench", *ngspice.model_section("tt"), ".temp 25", ".param vdd=1.8",
                 ".param ramp=83.333p", ".param cload=6f", "vsupply vpwr 0 {vdd}", text]
        lines += [re.sub(r"mfa_1(?![0-9a-z])", alias, card) for card in cards] + [".tran 1p 2.8n", ".end"]
        return ngspice.measures(ngspice.run(tmp_path / alias, "\n".join(lines) + "\n"))[0]

    with ThreadPoolExecutor(max_workers=3) as pool:
        values = {key: value for found in pool.map(run, copies) for key, value in found.items()}
    worst = {alias: values[f"{alias}_worst_pct"] for alias, _ in copies}
    say(f"worst skew: drawn {worst['drawn']:.2f} %, annotated schematic {worst['ann']:.2f} %, "
        f"plain schematic {worst['plain']:.2f} %")
    assert worst["drawn"] == pytest.approx(MFA_DRAWN_PCT, abs=0.01), \
        "the drawn layout no longer gives the datasheet's figure; run the skew bench again and refresh the datasheet"
    arcs = sorted(name[len("drawn_"):] for name in values if name.startswith("drawn_") and name.endswith("_skew_pct"))
    assert len(arcs) == 9
    for arc in arcs:
        drawn_value, annotated_value = values[f"drawn_{arc}"], values[f"ann_{arc}"]
        say(f"{arc}: drawn {drawn_value:.2f} %, annotated {annotated_value:.2f} %")
        assert abs(drawn_value - annotated_value) < 0.05
