# Skew sizing study

from __future__ import annotations

import argparse
import hashlib
import importlib
import itertools
import math
import os
import random
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

from ..model.tables import INPUTS, OUTPUTS, read_tables
from ..progress import say
from . import ngspice
from .characterise import drive
from .ngspice import SpiceError, measures, model_section
from .parasitics import Layout, annotate, read_extracted

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "skew.sp"
LIMITS = ROOT / "signoff" / "wamul.limits.toml"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 0.15
FINGER_WIDTHS = {"n": (0.42, 0.65), "p": (0.42, 1.00)}
SITE = 0.46
CORNER = "tt"
TEMPERATURE = 25
VDD = 1.8
PER_RUN = 12
WORKERS = os.cpu_count() or 1
ALLOWANCE_TRIES = 3
AIM_PCT = 5.0
LIMIT_PCT = 10.0
SLACK_PCT = 0.5

EDGES = ("tplh", "tphl")
SENSES = ("positive", "negative")


SizingError = SpiceError


@dataclass(frozen=True)
class Limit:
    fingers: int
    low: float
    high: float


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    function: Callable[[dict], dict[str, bool]]
    devices: tuple[tuple[str, str, str, str, str], ...]
    outputs: tuple[str, ...] = ("Y",)
    limits: dict[str, Limit] = field(default_factory=dict)
    groups: tuple[tuple[str, ...], ...] = ()
    inverters: tuple[str, ...] = ()

    @property
    def per_device(self) -> bool:
        return bool(self.limits)

    @property
    def ports(self) -> tuple[str, ...]:
        return (*self.inputs, "VGND", "VNB", "VPB", "VPWR", *self.outputs)


@dataclass(frozen=True)
class Size:
    fn: int
    wn: float
    fp: int
    wp: float


@dataclass(frozen=True)
class Fingers:
    count: int
    width: float


@dataclass(frozen=True)
class TimingArc:
    pin: str
    output: str
    sense: str
    states: tuple[str, ...]
    name: str
    label: str


@dataclass(frozen=True)
class Arc:
    pin: str
    tplh: float
    tplh_state: str
    tphl: float
    tphl_state: str
    states: tuple[tuple[str, float, float], ...] = field(default=(), compare=False)
    label: str = ""

    @property
    def skew_pct(self) -> float:
        return skew_pct(self.tplh, self.tphl)

    @property
    def title(self) -> str:
        return self.label or self.pin


@dataclass(frozen=True)
class Result:
    cell: str
    sizes: dict
    arcs: tuple[Arc, ...]
    deck_worst_pct: float
    range_pct: float | None = None
    spread: tuple = field(default=(), compare=False)

    @property
    def worst_pct(self) -> float:
        return max(arc.skew_pct for arc in self.arcs)

    @property
    def figure(self) -> float:
        """The worst skew at the bench's point, or where the range was run the worst over it."""
        return self.worst_pct if self.range_pct is None else max(self.worst_pct, self.range_pct)


TABLES = read_tables()


def adder_function(table: str) -> Callable[[dict], dict[str, bool]]:
    """An adder's outputs at the given input levels, from its transcribed truth table."""
    rows = TABLES[table].rows

    def function(level: dict) -> dict[str, bool]:
        outputs = rows[tuple(int(level[pin]) for pin in INPUTS)]
        return {pin: bool(value) for pin, value in zip(OUTPUTS, outputs)}
    return function


full_adder = adder_function("exact")


# Each series stack of mfa_1 is listed from its output node down. LVS compares that order
# with the drawn stacks, so it must not change.
MFA_DEVICES = (
    ("XMN1", "coutb", "A", "nc1", "n"),
    ("XMN2", "nc1", "B", "VGND", "n"),
    ("XMN3", "coutb", "CIN", "nc2", "n"),
    ("XMN4", "nc2", "A", "VGND", "n"),
    ("XMN5", "nc2", "B", "VGND", "n"),
    ("XMN6", "sumb", "A", "ns1", "n"),
    ("XMN7", "ns1", "B", "ns2", "n"),
    ("XMN8", "ns2", "CIN", "VGND", "n"),
    ("XMN9", "ns3", "coutb", "VGND", "n"),
    ("XMN10", "sumb", "A", "ns3", "n"),
    ("XMN11", "sumb", "B", "ns3", "n"),
    ("XMN12", "sumb", "CIN", "ns3", "n"),
    ("XMN13", "COUT", "coutb", "VGND", "n"),
    ("XMN14", "SUM", "sumb", "VGND", "n"),
    ("XMP1", "coutb", "A", "pc1", "p"),
    ("XMP2", "pc1", "B", "VPWR", "p"),
    ("XMP3", "coutb", "CIN", "pc2", "p"),
    ("XMP4", "pc2", "A", "VPWR", "p"),
    ("XMP5", "pc2", "B", "VPWR", "p"),
    ("XMP6", "sumb", "A", "ps1", "p"),
    ("XMP7", "ps1", "B", "ps2", "p"),
    ("XMP8", "ps2", "CIN", "VPWR", "p"),
    ("XMP9", "ps3", "coutb", "VPWR", "p"),
    ("XMP10", "sumb", "A", "ps3", "p"),
    ("XMP11", "sumb", "B", "ps3", "p"),
    ("XMP12", "sumb", "CIN", "ps3", "p"),
    ("XMP13", "COUT", "coutb", "VPWR", "p"),
    ("XMP14", "SUM", "sumb", "VPWR", "p"),
)

# Stage devices are single fingers that the layout draws at 0.42 to 0.55 um (n) and 0.42 to
# 0.80 um (p). The output inverters may fold, and the stacks of the carry and the sum stage
# are drawn at one width.
STAGE = {"n": Limit(1, 0.42, 0.55), "p": Limit(1, 0.42, 0.80)}
INVERTER = {"n": Limit(2, 0.42, 0.65), "p": Limit(3, 0.42, 1.00)}
MFA_INVERTERS = ("XMN13", "XMN14", "XMP13", "XMP14")

# Device lists give name, drain, gate, source and side. A folded series stack is one
# device of the total width, with its internal node strapped across the fingers.
CELLS = {
    "nand2_1": Cell(
        "nand2_1",
        ("A", "B"),
        lambda level: {"Y": not (level["A"] and level["B"])},
        (
            ("XMN1", "Y", "A", "n1", "n"),
            ("XMN2", "n1", "B", "VGND", "n"),
            ("XMP1", "Y", "A", "VPWR", "p"),
            ("XMP2", "Y", "B", "VPWR", "p"),
        ),
    ),
    "aoi21_1": Cell(
        "aoi21_1",
        ("A1", "A2", "B1"),
        lambda level: {"Y": not ((level["A1"] and level["A2"]) or level["B1"])},
        (
            ("XMN1", "Y", "A1", "n1", "n"),
            ("XMN2", "n1", "A2", "VGND", "n"),
            ("XMN3", "Y", "B1", "VGND", "n"),
            ("XMP1", "p1", "A1", "VPWR", "p"),
            ("XMP2", "p1", "A2", "VPWR", "p"),
            ("XMP3", "Y", "B1", "p1", "p"),
        ),
    ),
    "nor2_1": Cell(
        "nor2_1",
        ("A", "B"),
        lambda level: {"Y": not (level["A"] or level["B"])},
        (
            ("XMN1", "Y", "A", "VGND", "n"),
            ("XMN2", "Y", "B", "VGND", "n"),
            ("XMP1", "p1", "A", "VPWR", "p"),
            ("XMP2", "Y", "B", "p1", "p"),
        ),
    ),
    "oai21_1": Cell(
        "oai21_1",
        ("A1", "A2", "B1"),
        lambda level: {"Y": not ((level["A1"] or level["A2"]) and level["B1"])},
        (
            ("XMN1", "n1", "A1", "VGND", "n"),
            ("XMN2", "n1", "A2", "VGND", "n"),
            ("XMN3", "Y", "B1", "n1", "n"),
            ("XMP1", "p1", "A1", "VPWR", "p"),
            ("XMP2", "Y", "A2", "p1", "p"),
            ("XMP3", "Y", "B1", "VPWR", "p"),
        ),
    ),
    "aoi22_1": Cell(
        "aoi22_1",
        ("A1", "A2", "B1", "B2"),
        lambda level: {"Y": not ((level["A1"] and level["A2"]) or (level["B1"] and level["B2"]))},
        (
            ("XMN1", "Y", "A1", "n1", "n"),
            ("XMN2", "n1", "A2", "VGND", "n"),
            ("XMN3", "Y", "B1", "n2", "n"),
            ("XMN4", "n2", "B2", "VGND", "n"),
            ("XMP1", "p1", "A1", "VPWR", "p"),
            ("XMP2", "p1", "A2", "VPWR", "p"),
            ("XMP3", "Y", "B1", "p1", "p"),
            ("XMP4", "Y", "B2", "p1", "p"),
        ),
    ),
    "mfa_1": Cell(
        "mfa_1",
        ("A", "B", "CIN"),
        full_adder,
        MFA_DEVICES,
        outputs=("COUT", "SUM"),
        limits={name: (INVERTER if name in MFA_INVERTERS else STAGE)[side] for name, *_, side in MFA_DEVICES},
        groups=(("XMN1", "XMN2"), ("XMP1", "XMP2"), ("XMN6", "XMN7", "XMN8"), ("XMP6", "XMP7", "XMP8")),
        inverters=MFA_INVERTERS,
    ),
}


# nand2_2 is nand2_1's schematic at double drive.
CELLS["nand2_2"] = replace(CELLS["nand2_1"], name="nand2_2")


# The AMA stages are fully complementary, listed as in their CDL files.
AMA1_DEVICES = (
    ("XMN1", "coutb", "B", "VGND", "n"),
    ("XMN2", "coutb", "A", "n1", "n"),
    ("XMN3", "n1", "CIN", "VGND", "n"),
    ("XMN4", "sumb", "A", "n2", "n"),
    ("XMN5", "n2", "B", "n3", "n"),
    ("XMN6", "n3", "CIN", "VGND", "n"),
    ("XMN7", "sumb", "CIN", "n4", "n"),
    ("XMN8", "n4", "coutb", "VGND", "n"),
    ("XMN9", "COUT", "coutb", "VGND", "n"),
    ("XMN10", "SUM", "sumb", "VGND", "n"),
    ("XMP1", "p1", "B", "VPWR", "p"),
    ("XMP2", "coutb", "A", "p1", "p"),
    ("XMP3", "coutb", "CIN", "p1", "p"),
    ("XMP4", "p2", "A", "VPWR", "p"),
    ("XMP5", "p2", "B", "VPWR", "p"),
    ("XMP6", "p2", "CIN", "VPWR", "p"),
    ("XMP7", "sumb", "CIN", "p2", "p"),
    ("XMP8", "sumb", "coutb", "p2", "p"),
    ("XMP9", "COUT", "coutb", "VPWR", "p"),
    ("XMP10", "SUM", "sumb", "VPWR", "p"),
)
AMA4_DEVICES = (
    ("XMN1", "ab", "A", "VGND", "n"),
    ("XMN2", "sumb", "CIN", "n1", "n"),
    ("XMN3", "n1", "ab", "VGND", "n"),
    ("XMN4", "sumb", "A", "n2", "n"),
    ("XMN5", "n2", "B", "n3", "n"),
    ("XMN6", "n3", "CIN", "VGND", "n"),
    ("XMN7", "SUM", "sumb", "VGND", "n"),
    ("XMN8", "COUT", "ab", "VGND", "n"),
    ("XMP1", "ab", "A", "VPWR", "p"),
    ("XMP2", "p1", "CIN", "VPWR", "p"),
    ("XMP3", "p1", "ab", "VPWR", "p"),
    ("XMP4", "sumb", "CIN", "p1", "p"),
    ("XMP5", "sumb", "B", "p1", "p"),
    ("XMP6", "SUM", "sumb", "VPWR", "p"),
    ("XMP7", "COUT", "ab", "VPWR", "p"),
)


def approximate_adder(name: str, table: str, devices: tuple, inverters: tuple[str, ...],
                      groups: tuple[tuple[str, ...], ...], inner: dict[str, Limit] | None = None,
                      stage: dict[str, Limit] = STAGE) -> Cell:
    """An AMA cell sized per device: stage devices single fingers, output inverters free to fold."""
    inner = inner or {}
    limits = {device: inner[device] if device in inner else (INVERTER if device in inverters else stage)[side]
              for device, *_, side in devices}
    return Cell(name, INPUTS, adder_function(table), devices, outputs=("COUT", "SUM"), limits=limits, groups=groups,
                inverters=inverters)


# ama4_1's input inverter drives three gates, so it may be wider than a stage device but stays one finger.
AMA4_INNER = {"XMN1": Limit(1, 0.42, 0.65), "XMP1": Limit(1, 0.42, 1.00)}

# Within mfa_1's stage limits ama1_1 stops near 12 %, with B to COUT falling slowly through its
# series p stack at 0.80 um. Its layout draws single stage fingers up to the model's 0.65 and 1.00 um.
WIDE_STAGE = {"n": Limit(1, 0.42, 0.65), "p": Limit(1, 0.42, 1.00)}

CELLS["ama1_1"] = approximate_adder("ama1_1", "ama1", AMA1_DEVICES, ("XMN9", "XMN10", "XMP9", "XMP10"),
                                    (("XMN2", "XMN3"), ("XMN4", "XMN5", "XMN6"), ("XMN7", "XMN8")), stage=WIDE_STAGE)
CELLS["ama4_1"] = approximate_adder("ama4_1", "ama4", AMA4_DEVICES, ("XMN7", "XMN8", "XMP6", "XMP7"),
                                    (("XMN2", "XMN3"), ("XMN4", "XMN5", "XMN6")), AMA4_INNER)

# The kit cell that a cell is compared with on its own bench section, read from the kit's
# netlist. The AMA cells have none, because fa_1 does not switch in some of their side states.
# Their datasheets set them beside fa_1 through the characteriser instead.
KIT_CELLS = {"mfa_1": "sky130_fd_sc_hd__fa_1", "nand2_2": "sky130_fd_sc_hd__nand2_2",
             "nor2_1": "sky130_fd_sc_hd__nor2_1", "oai21_1": "sky130_fd_sc_hd__o21ai_1",
             "aoi22_1": "sky130_fd_sc_hd__a22oi_1"}


# Fixed candidate grids over the range. The layout sources draw nand2_1 with one finger a device
# and aoi21_1 with 3, 4 and 3 p fingers and 2, 1 and 2 n fingers, so the grids vary widths only,
# and the study sets aside any candidate that its layout source refuses to draw. B1 of aoi21_1
# keeps a single 0.42 um n finger, because its fall through that one device is the edge the p
# network has to match.
NAND2_N = (0.42, 0.45, 0.50)
NAND2_P = (0.70, 0.75, 0.80, 0.85, 0.90, 0.96)
AOI21_A_N = (0.42, 0.50)
AOI21_A_P = (0.90, 1.00)
AOI21_B1_P = (0.60, 0.65, 0.75, 0.80, 0.85, 0.90, 0.95)
GRIDS = {
    "nand2_1": [
        {"A": Size(1, n_width, 1, a_width), "B": Size(1, n_width, 1, b_width)}
        for n_width in NAND2_N
        for a_width in NAND2_P
        for b_width in NAND2_P
    ],
    "aoi21_1": [
        {"A1": Size(2, a_width, 3, a1_width), "A2": Size(2, a_width, 3, a2_width), "B1": Size(1, 0.42, 4, b1_width)}
        for a_width in AOI21_A_N
        for a1_width in AOI21_A_P
        for a2_width in AOI21_A_P
        for b1_width in AOI21_B1_P
    ],
}


# The row cells after the central five. Every rise of nor2_1 runs through two p devices in
# series against one n device, so its p stack folds into 3 or 4 fingers a device (DR24). The
# series p devices of oai21_1 (A1, A2) and aoi22_1 (every input) fold into 2, and nand2_2 is
# nand2_1 with every device in two fingers. On aoi22_1's A arcs Y falls together with p1, which
# the B devices keep joined to it, so the A stack may take wider n devices than the B stack.
NAND2_2_N = (0.42, 0.45, 0.50)
NAND2_2_P = (0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
NOR2_P = (0.75, 0.80, 0.85, 0.90, 0.95, 1.00)
OAI21_A_P = (0.80, 0.90, 1.00)
OAI21_B1_P = (0.60, 0.70, 0.80, 0.90, 1.00)
AOI22_A_N = (0.42, 0.50, 0.60)
AOI22_A_P = (0.75, 0.80, 0.85)
AOI22_B_P = (0.90, 0.95, 1.00)
GRIDS |= {
    "nand2_2": [
        {"A": Size(2, n_width, 2, a_width), "B": Size(2, n_width, 2, b_width)}
        for n_width in NAND2_2_N
        for a_width in NAND2_2_P
        for b_width in NAND2_2_P
    ],
    "nor2_1": [
        {"A": Size(1, 0.42, fingers, a_width), "B": Size(1, 0.42, fingers, b_width)}
        for fingers in (3, 4)
        for a_width in NOR2_P
        for b_width in NOR2_P
    ],
    "oai21_1": [
        {"A1": Size(1, 0.42, 2, a1_width), "A2": Size(1, 0.42, 2, a2_width), "B1": Size(1, 0.42, b1_fingers, b1_width)}
        for a1_width in OAI21_A_P
        for a2_width in OAI21_A_P
        for b1_fingers, b1_width in [(1, width) for width in OAI21_B1_P] + [(2, 0.60)]
    ],
    "aoi22_1": [
        {"A1": Size(1, n_width, 2, a_width), "A2": Size(1, n_width, 2, a_width), "B1": Size(1, 0.42, 2, b_width),
         "B2": Size(1, 0.42, 2, b_width)}
        for n_width in AOI22_A_N
        for a_width in AOI22_A_P
        for b_width in AOI22_B_P
    ],
}

# These cells have no locked range row. They are sized over the central cells' points, with the
# loads scaled by the drive, as the Liberty's loads are.
UNLOCKED = ("nand2_2", "nor2_1", "oai21_1", "aoi22_1")
RANGE_OF = "nand2_1"


def drawn(cell_name: str, sizes: dict) -> str | None:
    """None where the cell's layout source draws the sizes within its rules, else its reason."""
    try:
        importlib.import_module(f"wamul.cells.{cell_name}").build(drawn_plan(sizes)).check()
    except ValueError as error:
        return str(error)
    return None

# Extra capacitance (on Y, on each internal node) tried on the pick, as a stand-in for
# the wiring and diffusion that the schematic lacks.
ALLOWANCES = ((1e-15, 0.5e-15), (2e-15, 1e-15))



# Points of the range

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text: str) -> float:
    """A SPICE value such as 33.33p, refusing anything else."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", str(text).strip().lower())
    if not match:
        raise SizingError(f"{text!r} is not a SPICE value")
    return float(match[1]) * SCALE.get(match[2], 1.0)


@dataclass(frozen=True)
class BenchPoint:
    """Input ramp (0 to 100 %) and output load, as SPICE values of the bench's ramp and cload."""
    ramp: str
    cload: str

    @property
    def seconds(self) -> float:
        return spice_number(self.ramp)

    @property
    def farads(self) -> float:
        return spice_number(self.cload)

    @property
    def title(self) -> str:
        return f"{self.farads * 1e15:g} fF, {0.6 * self.seconds * 1e12:.0f} ps"


def bench_point(bench: str) -> BenchPoint:
    """The point that the bench sets with its own .param cards."""
    found = {}
    for card in bench_lines(bench):
        match = re.fullmatch(r"\.param\s+(ramp|cload)\s*=\s*(\S+)", card, re.I)
        if match:
            found[match[1].lower()] = match[2]
    if set(found) != {"ramp", "cload"}:
        raise SizingError(f"the bench sets {', '.join(sorted(found)) or 'neither ramp nor cload'}, not both")
    for value in found.values():
        spice_number(value)
    return BenchPoint(found["ramp"], found["cload"])


def range_points(cell_name: str, limits: Path = LIMITS) -> list[BenchPoint]:
    """The points of the cell's skew_range row of the specification, ramp by ramp and load by load.
    A cell of UNLOCKED takes the points of RANGE_OF's row with its loads scaled by its drive."""
    if cell_name in UNLOCKED:
        scale = drive(cell_name)
        return [BenchPoint(point.ramp, f"{point.farads * scale * 1e15:g}f") for point in range_points(RANGE_OF, limits)]
    try:
        document = tomllib.loads(limits.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{limits}: {error}") from None
    rows = [row for row in document.get("spec", []) if isinstance(row, dict) and row.get("name") == f"skew_range_{cell_name}"]
    if len(rows) != 1:
        raise SizingError(f"{limits}: {len(rows)} spec rows named skew_range_{cell_name}, expected one")
    at = rows[0].get("at")
    if not isinstance(at, dict) or set(at) != {"ramp", "cload"}:
        raise SizingError(f"{limits}: skew_range_{cell_name} must set 'at' to ramp and cload lists, got {at!r}")
    for key, values in at.items():
        if not isinstance(values, list) or not values:
            raise SizingError(f"{limits}: skew_range_{cell_name} {key} must be a list of values, got {values!r}")
        for value in values:
            if spice_number(value) <= 0:
                raise SizingError(f"{limits}: skew_range_{cell_name} {key} {value!r} is not positive")
    return [BenchPoint(ramp, cload) for ramp in at["ramp"] for cload in at["cload"]]


def corners(points: list[BenchPoint]) -> list[BenchPoint]:
    """The fastest and slowest ramp at the smallest and largest load. A skew that moves one
    way with load and one way with ramp is worst at one of these."""
    ramps = sorted({point.ramp for point in points}, key=spice_number)
    loads = sorted({point.cload for point in points}, key=spice_number)
    return [BenchPoint(ramp, cload) for ramp in (ramps[0], ramps[-1]) for cload in (loads[0], loads[-1])]


def worst_point(spread: list[tuple[BenchPoint, Result]]) -> tuple[BenchPoint, Arc]:
    """The point and arc of the largest skew over a range run. The first one wins a tie."""
    if not spread:
        raise SizingError("no point of the range to choose from")
    best = None
    for point, result in spread:
        if not result.arcs:
            raise SizingError(f"{result.cell} at {point.title}: no arc")
        for arc in result.arcs:
            skew = arc.skew_pct
            if not math.isfinite(skew):
                raise SizingError(f"{result.cell} at {point.title}, arc {arc.title}: skew {skew} is not a number")
            if best is None or skew > best[1].skew_pct:
                best = (point, arc)
    return best


# Sensitising side states and skew

def timing_arcs(cell: Cell) -> list[TimingArc]:
    """One arc per input, output and sense, with the side states (other inputs in pin order)
    that give that sense. A cell with one output names its arcs by the input alone, and an
    output that one input moves both ways adds _pos or _neg to the name."""
    arcs = []
    for pin in cell.inputs:
        others = [name for name in cell.inputs if name != pin]
        for output in cell.outputs:
            senses: dict[str, list[str]] = {sense: [] for sense in SENSES}
            for levels in itertools.product((0, 1), repeat=len(others)):
                level = dict(zip(others, levels))
                low, high = cell.function(level | {pin: 0})[output], cell.function(level | {pin: 1})[output]
                if low != high:
                    senses["positive" if high else "negative"].append("".join(map(str, levels)))
            both = all(senses.values())
            for sense, states in senses.items():
                if not states:
                    continue
                name, label = pin.lower(), pin
                if len(cell.outputs) > 1:
                    name, label = f"{name}_{output.lower()}", f"{pin} to {output}"
                if both:
                    name, label = f"{name}_{sense[:3]}", f"{label} {sense} sense"
                arcs.append(TimingArc(pin, output, sense, tuple(states), name, label))
    return arcs


def side_states(cell: Cell, pin: str, output: str | None = None) -> list[str]:
    """Side-input levels, in pin order, under which the pin alone switches the output."""
    output = output or cell.outputs[0]
    return sorted(state for arc in timing_arcs(cell) if arc.pin == pin and arc.output == output for state in arc.states)


def slowest(delays: dict[str, float]) -> tuple[str, float]:
    """The side state with the largest delay, and that delay."""
    if not delays:
        raise SizingError("no side state to choose from")
    state = max(delays, key=lambda name: delays[name])
    return state, delays[state]


def skew_pct(tplh: float, tphl: float) -> float:
    """abs(tplh - tphl) as a percentage of their mean."""
    if tplh <= 0 or tphl <= 0:
        raise SizingError(f"delays must be positive, got tplh {tplh} and tphl {tphl}")
    return 200.0 * abs(tplh - tphl) / (tplh + tphl)


# Sizes and area

def stacks(cell: Cell) -> list[tuple[str, str, str]]:
    """(side, gate, gate) for each internal node that joins exactly two devices of one side.
    Such a pair is a series stack, and its gates share that side's finger count, because a
    folded stack is a set of parallel stacks."""
    found = []
    for node in sorted({node for device in cell.devices for node in (device[1], device[3])} - set(cell.ports)):
        touching = [device for device in cell.devices if node in (device[1], device[3])]
        if len(touching) == 2 and touching[0][4] == touching[1][4]:
            found.append((touching[0][4], touching[0][2], touching[1][2]))
    return found


def check_sizes(cell: Cell, sizes: dict) -> None:
    """Raise SizingError unless every input of the cell, and nothing else, has a size the layout can draw."""
    if cell.per_device:
        check_devices(cell, sizes)
        return
    missing = [pin for pin in cell.inputs if pin not in sizes]
    unknown = [str(pin) for pin in sizes if pin not in cell.inputs]
    if missing or unknown:
        raise SizingError(f"{cell.name}: sizes lack {', '.join(missing) or 'no input'} "
                          f"and name unknown inputs {', '.join(unknown) or 'none'}")

    # finger counts and finger widths of each side
    for pin in cell.inputs:
        size = sizes[pin]
        if not isinstance(size, Size):
            raise SizingError(f"{cell.name} input {pin}: {size!r} is not a size")
        for side, count, finger in (("n", size.fn, size.wn), ("p", size.fp, size.wp)):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizingError(f"{cell.name} input {pin}: f{side} must be a whole number of 1 or more, got {count!r}")
            low, high = FINGER_WIDTHS[side]
            if isinstance(finger, bool) or not isinstance(finger, (int, float)) or not low - 1e-9 <= finger <= high + 1e-9:
                raise SizingError(f"{cell.name} input {pin}: w{side} must be {low:.2f} to {high:.2f} um, got {finger!r}")

    # shared counts of the series stacks
    for side, first, second in stacks(cell):
        counts = getattr(sizes[first], "f" + side), getattr(sizes[second], "f" + side)
        if counts[0] != counts[1]:
            raise SizingError(f"{cell.name}: {first} and {second} are a series stack on the {side} side and need "
                              f"the same f{side}, got {counts[0]} and {counts[1]}")


def check_devices(cell: Cell, sizes: dict) -> None:
    """Raise SizingError unless every device of the cell, and nothing else, has fingers the layout can draw."""
    missing = [name for name in cell.limits if name not in sizes]
    unknown = [str(name) for name in sizes if name not in cell.limits]
    if missing or unknown:
        raise SizingError(f"{cell.name}: sizes lack {', '.join(missing) or 'no device'} "
                          f"and name unknown devices {', '.join(unknown) or 'none'}")

    # finger count and finger width of each device
    for name, limit in cell.limits.items():
        size = sizes[name]
        if not isinstance(size, Fingers):
            raise SizingError(f"{cell.name} {name}: {size!r} is not a finger plan")
        count, finger = size.count, size.width
        if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= limit.fingers:
            raise SizingError(f"{cell.name} {name}: f must be a whole number from 1 to {limit.fingers}, got {count!r}")
        number = isinstance(finger, (int, float)) and not isinstance(finger, bool)
        if not number or not limit.low - 1e-9 <= finger <= limit.high + 1e-9:
            raise SizingError(f"{cell.name} {name}: w must be {limit.low:.2f} to {limit.high:.2f} um, got {finger!r}")
        if abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise SizingError(f"{cell.name} {name}: w must be a multiple of 0.01 um, got {finger!r}")

    # one size for each drawn stack
    for group in cell.groups:
        if len({sizes[name] for name in group}) > 1:
            found = ", ".join(f"{name} {sizes[name].count}x{sizes[name].width:.2f}" for name in group)
            raise SizingError(f"{cell.name}: {', '.join(group)} are one series stack and need one size, got {found}")


def plan_sizes(cell_name: str, plans: dict) -> dict:
    """Sizes from a cell's entry in wamul.cells.sizes, refusing missing, unknown or garbled keys."""
    if cell_name not in CELLS:
        raise SizingError(f"unknown cell {cell_name}; the study knows {', '.join(CELLS)}")
    cell = CELLS[cell_name]
    if cell.per_device:
        what, keys, words = "device", {"f", "w"}, "f and w"
    else:
        what, keys, words = "input", {"fn", "wn", "fp", "wp"}, "fn, wn, fp and wp"
    if not isinstance(plans, dict):
        raise SizingError(f"{cell_name}: the sizes must map each {what} to its size, got {plans!r}")
    sizes = {}
    for name, plan in plans.items():
        if not isinstance(plan, dict) or set(plan) != keys:
            raise SizingError(f"{cell_name} {what} {name}: a size has exactly the keys {words}, got {plan!r}")
        sizes[name] = Fingers(plan["f"], plan["w"]) if cell.per_device else Size(**plan)
    check_sizes(cell, sizes)
    return sizes


def columns(sizes: dict[str, Size]) -> int:
    """Poly columns, one for each finger on the input's side with more of them."""
    return sum(max(size.fn, size.fp) for size in sizes.values())


def breaks(sizes: dict[str, Size]) -> int:
    """Estimated diffusion breaks. Columns with a device on one side only are placed beyond
    the end of the other side's diffusion, which needs no break while every input has its
    extra fingers on the same side. Each input that has them on the other side counts as one."""
    more_n = sum(size.fn > size.fp for size in sizes.values())
    more_p = sum(size.fp > size.fn for size in sizes.values())
    return min(more_n, more_p)


def sites(sizes: dict[str, Size]) -> int:
    """Estimated cell width in unithd sites."""
    return columns(sizes) + breaks(sizes) + 1


def total_width(sizes: dict) -> float:
    return sum(size.count * size.width if isinstance(size, Fingers) else size.fn * size.wn + size.fp * size.wp
               for size in sizes.values())


def extra_fingers(sizes: dict[str, Fingers]) -> int:
    """Fingers beyond the first of each device. Each costs about one site."""
    return sum(size.count - 1 for size in sizes.values())


def cost(result: Result) -> tuple[int, float]:
    """Estimated sites (or, for a cell sized per device, extra fingers) and then total gate width."""
    if CELLS[result.cell].per_device:
        return extra_fingers(result.sizes), total_width(result.sizes)
    return sites(result.sizes), total_width(result.sizes)


def label(sizes: dict[str, Size]) -> str:
    return " ".join(f"{pin} n{size.fn}x{size.wn:.2f} p{size.fp}x{size.wp:.2f}" for pin, size in sizes.items())


# Netlists

def width(value: float) -> str:
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def subcircuit(cell: Cell, sizes: dict, name: str | None = None, per_finger: bool = False) -> str:
    """The cell as a CDL subcircuit, each folded device one transistor of the total width,
    or with per_finger one transistor of the finger width for every finger."""
    check_sizes(cell, sizes)
    lines = [f".subckt {name or cell.name} {' '.join(cell.ports)}"]
    for device, drain, gate, source, side in cell.devices:
        if cell.per_device:
            count, finger = sizes[device].count, sizes[device].width
        else:
            size = sizes[gate]
            count, finger = (size.fn, size.wn) if side == "n" else (size.fp, size.wp)
        model, body = (NFET, "VNB") if side == "n" else (PFET, "VPB")
        if per_finger:
            lines += [f"{device}F{index} {drain} {gate} {source} {body} {model} w={width(finger)} l={width(LENGTH)}"
                      for index in range(count)]
        else:
            lines.append(f"{device} {drain} {gate} {source} {body} {model} w={width(count * finger)} l={width(LENGTH)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def bench_lines(text: str) -> list[str]:
    """The deck's cards, without the title, comments, .end and continuation breaks."""
    lines = text.split("\n")[1:]
    cards: list[str] = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        elif stripped.lower() != ".end":
            cards.append(stripped)
    return cards


def mentions(card: str, cell: str) -> bool:
    return re.search(rf"{re.escape(cell)}(?![0-9a-z])", card, re.I) is not None


def search_tran(card: str) -> str:
    """The bench's .tran card with the search's cap on the time step."""
    fields = card.split()
    if len(fields) != 3:
        raise SizingError(f"the bench's '{card}' is not '.tran STEP STOP', so the search can't cap its time step")
    return f"{fields[0]} {fields[1]} {fields[2]} 0 {SEARCH_STEP}"


def deck(bench: str, entries: list[tuple[str, str, str]], search: bool = False, point: BenchPoint | None = None) -> str:
    """A deck of the bench's shared cards and, for each (cell, alias, subcircuit), that cell's
    cards with the cell's name replaced by the alias, at the bench's own point or the given one.
    A search deck runs faster and slightly less exactly (see SEARCH_STEP)."""
    cards = bench_lines(bench)

    # sort the cards by the cell whose name they carry
    instantiated = {card.split()[-1].lower() for card in cards if card[0] in "xX"}
    shared = [card for card in cards if not any(mentions(card, name) for name in instantiated)]
    for name in {cell for cell, _, _ in entries}:
        if name.lower() not in instantiated:
            raise SizingError(f"{name}: the bench {BENCH.name} has no instance of it")

    # add models, conditions and subcircuits as signoff does
    parts = [
        "* skew sizing study",
        *model_section(CORNER),
        ".option seed=1",
        f".temp {TEMPERATURE}",
        f".param vdd={VDD}",
    ]
    if search:
        parts.append(".option klu")
    parts += [text.rstrip("\n") for _, _, text in entries]
    parts += [card for card in shared if not card.lower().startswith(".tran")]

    # repeat the cell's cards once for each entry
    for cell, alias, _ in entries:
        parts.append(f"* {alias}")
        parts += [re.sub(rf"{re.escape(cell)}(?![0-9a-z])", alias, card, flags=re.I) for card in cards if mentions(card, cell)]
    parts += [search_tran(card) if search else card for card in shared if card.lower().startswith(".tran")]
    parts.append(f".param vdd={VDD}")

    # a later .param overrides the bench's own
    if point is not None:
        parts += [f".param ramp={point.ramp}", f".param cload={point.cload}"]
    parts.append(".end")
    return "\n".join(parts) + "\n"


def owner(name: str, entries: list[tuple[str, str, str]]) -> str:
    """'cell arc LABEL' for a measure name, or the cells of the run where the name says nothing."""
    for cell, alias, _ in sorted(entries, key=lambda entry: -len(entry[1])):
        if name.lower().startswith(alias.lower() + "_"):
            rest = name[len(alias) + 1:].lower()
            arcs = sorted(timing_arcs(CELLS[cell]), key=lambda arc: -len(arc.name))
            for arc in arcs:
                if rest.startswith(arc.name + "_"):
                    return f"{cell} ({alias}) arc {arc.label}"
            return f"{cell} ({alias}) every arc"
    return ", ".join(f"{cell} ({alias}) arcs {'/'.join(CELLS[cell].inputs)}" for cell, alias, _ in entries)


def printed_pct(skew: float) -> float:
    """How far a skew recomputed from two delays that the log prints to six significant digits
    can lie from the deck's own figure, itself printed so: each delay is off by at most 5e-6 of
    itself, which moves 200*abs(a - b)/(a + b) by at most 1e-3 * (1 + skew/200) points, and the
    printed figure by 5e-6 of itself."""
    return 1e-3 * (1 + skew / 200) + 5e-6 * skew


def results(text: str, entries: list[tuple[str, str, str]], sizes: list[dict]) -> list[Result]:
    """Arcs of each entry from an ngspice log, checked against the deck's own worst figure."""
    try:
        values, failed = measures(text)
    except SizingError as error:
        line = re.search(r"'([^']*)'", str(error))
        raise SizingError(f"{owner(line[1] if line else '', entries)}: {error}") from None

    # take each edge of an arc at its slowest side state
    found = []
    for (cell_name, alias, _), size in zip(entries, sizes):
        cell = CELLS[cell_name]
        arcs = []
        for timing in timing_arcs(cell):
            delays: dict[str, dict[str, float]] = {edge: {} for edge in EDGES}
            for state in timing.states:
                for edge in EDGES:
                    name = f"{alias}_{timing.name}_s{state}_{edge}".lower()
                    where = f"{cell_name} ({alias}) arc {timing.label}, side state {state}"
                    if name in failed:
                        raise SizingError(f"{where}: the measure {name} failed")
                    if name not in values:
                        raise SizingError(f"{where}: the measure {name} is missing from the log")
                    if not math.isfinite(values[name]) or values[name] <= 0:
                        raise SizingError(f"{where}: {name} = {values[name]} is not a delay")
                    delays[edge][state] = values[name]
            tplh_state, tplh = slowest(delays["tplh"])
            tphl_state, tphl = slowest(delays["tphl"])
            states = tuple((state, delays["tplh"][state], delays["tphl"][state]) for state in timing.states)
            label = timing.label if timing.label != timing.pin else ""
            arcs.append(Arc(timing.pin, tplh, tplh_state, tphl, tphl_state, states, label))

        # hold the deck's own figure to the arcs
        worst = f"{alias}_worst_pct".lower()
        if worst in failed or worst not in values or not math.isfinite(values[worst]):
            raise SizingError(f"{cell_name} ({alias}) every arc: the deck printed no {worst}")
        result = Result(cell_name, size, tuple(arcs), values[worst])
        if abs(result.worst_pct - result.deck_worst_pct) > printed_pct(result.worst_pct):
            raise SizingError(f"{cell_name} ({alias}): the deck's {worst} = {result.deck_worst_pct:.5g} "
                              f"differs from the arcs' {result.worst_pct:.5g}")
        found.append(result)
    return found


# Runs

def simulate(folder: Path, entries: list[tuple[str, str, str]], sizes: list[dict], bench: str | None = None,
             point: BenchPoint | None = None, search: bool = False) -> list[Result]:
    """Run one deck of the given subcircuits in its own folder, and read back every entry's arcs."""
    where = ", ".join(f"{cell} ({alias}) arcs {'/'.join(CELLS[cell].inputs)}" for cell, alias, _ in entries)
    if point is not None:
        where += f" at {point.title}"
    try:
        log = ngspice.run(folder, deck(bench if bench is not None else BENCH.read_text(), entries, search, point))
    except SpiceError as error:
        raise SizingError(f"{where}: {error}") from None
    if point is None:
        return results(log, entries, sizes)
    try:
        return results(log, entries, sizes)
    except SpiceError as error:
        raise SizingError(f"at {point.title}, {error}") from None


def spread(folder: Path, entries: list[tuple[str, str, str]], sizes: list[dict], points: list[BenchPoint],
           bench: str | None = None, search: bool = False, per_run: int | None = None
           ) -> list[list[tuple[BenchPoint, Result]]]:
    """Every entry at every point, per_run entries to a deck (all of them by default) and one deck
    per batch and point, WORKERS decks at a time. Returns each entry's results in point order."""
    bench = bench if bench is not None else BENCH.read_text()
    per_run = per_run or len(entries)
    batches = [range(first, min(first + per_run, len(entries))) for first in range(0, len(entries), per_run)]
    jobs = [(batch, index) for batch in range(len(batches)) for index in range(len(points))]

    def run(job: tuple[int, int]) -> list[Result]:
        batch, index = job
        members = batches[batch]
        return simulate(folder / f"run{batch}_point{index}", [entries[member] for member in members],
                        [sizes[member] for member in members], bench, points[index], search)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(zip(jobs, pool.map(run, jobs)))
    return [[(point, found[(batch, index)][member - members.start]) for index, point in enumerate(points)]
            for batch, members in enumerate(batches) for member in members]


def over_range(folder: Path, entries: list[tuple[str, str, str]], sizes: list[dict], points: list[BenchPoint],
               bench: str | None = None, search: bool = False, per_run: int | None = None) -> list[Result]:
    """Each entry's result at the bench's own point, carrying its worst skew over the given
    points and the result at each of them."""
    bench = bench if bench is not None else BENCH.read_text()
    found = []
    for run in spread(folder, entries, sizes, [bench_point(bench), *points], bench, search, per_run):
        (_, home), rest = run[0], run[1:]
        _, arc = worst_point(rest)
        found.append(replace(home, range_pct=arc.skew_pct, spread=tuple(rest)))
    return found


def study(cell_name: str, out: Path, candidates: list[dict] | None = None) -> list[Result]:
    """Simulate every candidate of a cell at the bench's point and over the range, PER_RUN to a
    deck, with one device per finger as the extracted netlist has them."""
    if cell_name not in CELLS:
        raise SizingError(f"unknown cell {cell_name}; the study knows {', '.join(CELLS)}")
    cell = CELLS[cell_name]
    candidates = GRIDS[cell_name] if candidates is None else candidates
    points = range_points(cell_name)
    folder = out / cell_name
    if folder.exists():
        shutil.rmtree(folder)

    # set aside what the layout can't draw
    refused = [(sizes, reason) for sizes in candidates if (reason := drawn(cell_name, sizes))]
    for sizes, reason in refused:
        say(f"{cell_name}: {label(sizes)} set aside, {reason}")
    candidates = [sizes for sizes in candidates if all(sizes is not other for other, _ in refused)]
    if not candidates:
        raise SizingError(f"{cell_name}: the layout source draws none of the {len(refused)} candidates")

    # run the grid, a deck per batch and point
    entries = [(cell_name, f"{cell_name}_k{index}", subcircuit(cell, sizes, f"{cell_name}_k{index}", per_finger=True))
               for index, sizes in enumerate(candidates)]
    found = over_range(folder, entries, candidates, points, per_run=PER_RUN)
    best = min(found, key=lambda result: result.figure)
    say(f"{cell_name}: {len(found)} candidates at {len(points) + 1} points, lowest worst skew over the range "
        f"{best.figure:.2f} %")
    return found


# Each step is (extra on Y, extra on each internal node, one device per finger) and its result.
Steps = list[tuple[tuple[float, float, bool], Result]]


@dataclass(frozen=True)
class Choice:
    result: Result
    steps: Steps
    meets: bool
    rejected: tuple[tuple[Result, float], ...]


def within(result: Result, limit: float) -> bool:
    """Whether the worst skew at the bench's point and over the range is within the given figure."""
    return result.figure <= limit


def beyond_aim(result: Result) -> tuple:
    """Order of the candidates past the aim. A cell sized per device has single-finger
    widths that cost no site, so its candidates go by extra fingers and then by figure,
    since the margin is what they lack."""
    if CELLS[result.cell].per_device:
        return extra_fingers(result.sizes), result.figure
    return cost(result)


def ranking(found: list[Result]) -> list[Result]:
    """Candidates within the aim by estimated sites (or extra fingers) and then total gate
    width, then the others within the limit (see beyond_aim)."""
    within_aim = sorted((result for result in found if within(result, AIM_PCT)), key=cost)
    within_limit = sorted((result for result in found if not within(result, AIM_PCT) and within(result, LIMIT_PCT)),
                          key=beyond_aim)
    return within_aim + within_limit


def pick(found: list[Result], check: Callable[[Result], Steps]) -> Choice:
    """The first ranked candidate that stays within the limit in every run of its check, trying
    at most ALLOWANCE_TRIES of them. Where none does, a fallback is checked too: of the others, the
    candidate of the lowest figure, or one with fewer sites (or extra fingers) within SLACK_PCT of it, taken
    from those within the aim at the bench's point, else within the limit there, else from all,
    because that point has a row of its own that the drawn cell must keep meeting. Of every
    checked candidate the one whose check reads lowest is returned, met if it holds the limit."""
    if not found:
        raise SizingError("no candidate to choose from")
    checked = []
    for result in ranking(found)[:ALLOWANCE_TRIES]:
        steps = check(result)
        worst = max(step.figure for _, step in steps)
        if worst <= LIMIT_PCT:
            return Choice(result, steps, True, tuple((item, figure) for item, _, figure in checked))
        checked.append((result, steps, worst))

    # check a fallback among the others and keep the best check
    others = [result for result in found if all(result is not item for item, _, _ in checked)]
    pool = ([result for result in others if result.worst_pct <= AIM_PCT]
            or [result for result in others if result.worst_pct <= LIMIT_PCT] or others)
    if pool:
        lowest = min(result.figure for result in pool)
        fallback = min((result for result in pool if result.figure <= lowest + SLACK_PCT),
                       key=lambda result: (cost(result), result.figure))
        steps = check(fallback)
        checked.append((fallback, steps, max(step.figure for _, step in steps)))
    safe = [item for item in checked if max(step.worst_pct for _, step in item[1]) <= LIMIT_PCT] or checked
    best = min(safe, key=lambda item: item[2])
    rejected = tuple((result, figure) for result, _, figure in checked if result is not best[0])
    return Choice(best[0], best[1], best[2] <= LIMIT_PCT, rejected)


def loaded_subcircuit(cell: Cell, sizes: dict, name: str, on_output: float, on_internal: float,
                      per_finger: bool) -> str:
    """The cell with extra capacitance to VGND on every output and every internal node."""
    internal = sorted({node for device in cell.devices for node in (device[1], device[3])} - set(cell.ports))
    text = subcircuit(cell, sizes, name, per_finger)
    extra = [f"C{name}{output} {output} VGND {on_output:g}" for output in cell.outputs] if on_output else []
    extra += [f"C{name}{node} {node} VGND {on_internal:g}" for node in internal] if on_internal else []
    return text.replace(".ends", "\n".join([*extra, ".ends"]))


def allowance(cell_name: str, sizes: dict, folder: Path) -> Steps:
    """One candidate again over the range with one device per finger, as the extracted netlist
    has them, and a cell without annotated passes also with each allowance of extra capacitance.
    One device per transistor is left out, because the models are binned by width and such a
    device reads far from its fingers (aoi21_1 up to 6 points)."""
    cell = CELLS[cell_name]
    steps = [(0.0, 0.0, True)]
    if not cell.per_device:
        steps += [(*extra, True) for extra in ALLOWANCES]
    entries = [(cell_name, f"{cell_name}_w{index}", loaded_subcircuit(cell, sizes, f"{cell_name}_w{index}", *step))
               for index, step in enumerate(steps)]
    per_run = 1 if cell.per_device else None
    return list(zip(steps, over_range(folder, entries, [sizes] * len(steps), range_points(cell_name), per_run=per_run)))


# Per-device search

# A cell sized per device has too many free widths for a grid (22 for mfa_1), so the study fits
# a linear model of every side state's delays to the widths and steps through it: each round
# simulates the current point and one probe per free width, fits the model, and simulates the
# model's best points within a few trust regions. Every candidate runs at the bench's point and
# at the four corners of the range, and is judged by its worst skew over them.
SEARCH_ROUNDS = 6
SEARCH_GAIN_PCT = 0.1
SEARCH_PER_RUN = 6
SEARCH_SEED = 1
SEARCH_RESTARTS = 6
PROBE_STEP = {"n": 4, "p": 8}
TRUST_REGIONS = (0.15, 0.3, 0.6, 1.0)
WIDTH_WEIGHTS = (0.0, 0.05)

# The bench's point has a row of its own, which the drawn cell must keep meeting, so the search
# adds BENCH_PENALTY points to a candidate's figure for each point of skew there past the aim.
BENCH_PENALTY = 4.0


def score(result: Result) -> float:
    return result.figure + BENCH_PENALTY * max(0.0, result.worst_pct - AIM_PCT)


# Search decks solve with KLU and cap the time step at 5 ps instead of the bench's 1 ps.
# On the starting point of mfa_1 the cap moved no delay by more than 0.05 ps and ran 3.5
# times as fast, and KLU gave the same delays as the default solver 1.6 times as fast on a
# deck of 12 candidates. The pick is checked again on the bench as written.
SEARCH_STEP = "5p"

# Widths in the search are whole hundredths of a micrometre.
Point = tuple[int, ...]


@dataclass(frozen=True)
class Candidate:
    round: int
    role: str
    point: Point
    result: Result


def free_widths(cell: Cell) -> list[tuple[str, ...]]:
    """The devices that share each free width: every drawn stack, then each other device."""
    grouped = {name for group in cell.groups for name in group}
    return [*cell.groups, *((name,) for name in cell.limits if name not in grouped)]


def start_point(cell: Cell) -> tuple[Point, dict[str, int]]:
    """Single fingers with every n device at its narrowest and every p device at its widest."""
    point = tuple(round(100 * (cell.limits[group[0]].low if group[0].startswith("XMN") else cell.limits[group[0]].high))
                  for group in free_widths(cell))
    return point, {name: 1 for name in cell.limits}


def point_sizes(cell: Cell, point: Point, fingers: dict[str, int]) -> dict[str, Fingers]:
    sizes = {}
    for group, hundredths in zip(free_widths(cell), point):
        for name in group:
            sizes[name] = Fingers(fingers[name], hundredths / 100)
    return {name: sizes[name] for name in cell.limits}


def conditions(result: Result) -> list[Result]:
    """A candidate's results at the bench's point and then at each point of its spread."""
    return [result, *(found for _, found in result.spread)]


def state_delays(result: Result) -> dict[tuple[str, str, str], float]:
    """Each side state's delays, keyed by (arc, state, edge)."""
    delays = {}
    for arc in result.arcs:
        for state, tplh, tphl in arc.states:
            delays[(arc.title, state, "tplh")] = tplh
            delays[(arc.title, state, "tphl")] = tphl
    return delays


@dataclass
class Model:
    """Side-state delays at each point as linear functions of the free widths."""
    point: Point
    arcs: list[tuple[list[int], list[int]]]
    delays: list[list[float]]
    slopes: list[list[list[float]]]

    def predict(self, point: Point) -> list[list[float]]:
        predicted = [list(delays) for delays in self.delays]
        for index, (new, old) in enumerate(zip(point, self.point)):
            if new != old:
                for values, slopes in zip(predicted, self.slopes):
                    for position, slope in enumerate(slopes[index]):
                        values[position] += slope * (new - old)
        return predicted

    def worst(self, predicted: list[list[float]]) -> float:
        """The worst arc skew over the points, each edge at its slowest state, with the penalty
        for the bench's point (the first) past the aim."""
        worst = []
        for values in predicted:
            point = 0.0
            for rises, falls in self.arcs:
                tplh = max(values[position] for position in rises)
                tphl = max(values[position] for position in falls)
                if tplh <= 0 or tphl <= 0:
                    return math.inf
                point = max(point, 200.0 * abs(tplh - tphl) / (tplh + tphl))
            worst.append(point)
        return max(worst) + BENCH_PENALTY * max(0.0, worst[0] - AIM_PCT)

    def figure(self, point: Point) -> float:
        return self.worst(self.predict(point))


def fit(base: Candidate, probes: list[Candidate]) -> Model:
    """Delay slopes per hundredth of a micrometre from one probe of each free width."""
    keys = list(state_delays(base.result))
    arcs = [([keys.index((arc.title, state, "tplh")) for state, _, _ in arc.states],
             [keys.index((arc.title, state, "tphl")) for state, _, _ in arc.states]) for arc in base.result.arcs]
    delays, slopes = [], []
    for index, condition in enumerate(conditions(base.result)):
        start = state_delays(condition)
        delays.append([start[key] for key in keys])
        rows = []
        for free, probe in enumerate(probes):
            move = probe.point[free] - base.point[free]
            moved = state_delays(conditions(probe.result)[index])
            rows.append([(moved[key] - start[key]) / move for key in keys])
        slopes.append(rows)
    return Model(base.point, arcs, delays, slopes)


def minimise(model: Model, bounds: list[tuple[int, int]], weights: list[int], radius: float, width_weight: float,
             rng: random.Random) -> Point:
    """The model's best point within a trust region of radius times each width's range, by
    coordinate descent in steps of 0.04, 0.02 and 0.01 um from the centre and from seeded
    random starts. width_weight adds that many percent per um of total gate width."""
    box = []
    for (low, high), centre in zip(bounds, model.point):
        reach = round(radius * (high - low))
        box.append((max(low, centre - reach), min(high, centre + reach)))

    best: tuple[float, Point] | None = None
    for restart in range(SEARCH_RESTARTS):
        point = list(model.point) if restart == 0 else [rng.randint(low, high) for low, high in box]
        predicted = model.predict(tuple(point))
        area = sum(value * weight for value, weight in zip(point, weights)) / 100
        value = model.worst(predicted) + width_weight * area

        # move one width at a time while the score falls
        for step in (4, 2, 1):
            improved = True
            while improved:
                improved = False
                for index, (low, high) in enumerate(box):
                    for move in (step, -step):
                        if not low <= point[index] + move <= high:
                            continue
                        trial = [[old + slope * move for old, slope in zip(values, slopes[index])]
                                 for values, slopes in zip(predicted, model.slopes)]
                        trial_area = area + weights[index] * move / 100
                        trial_value = model.worst(trial) + width_weight * trial_area
                        if trial_value < value - 1e-9:
                            point[index] += move
                            predicted, area, value, improved = trial, trial_area, trial_value, True
        if best is None or value < best[0]:
            best = (value, tuple(point))
    return best[1]


def search(cell_name: str, out: Path, annotation: tuple[Layout, dict] | None = None,
           start: dict | None = None) -> tuple[list[Candidate], int]:
    """Search the free widths of a cell sized per device, from the start point or the sizes in
    start, and return every candidate with the number of ngspice runs. With an annotation (a
    drawn layout and the plan it was drawn from) every candidate carries that layout's parasitics."""
    cell = CELLS[cell_name]
    groups = free_widths(cell)
    bounds = [(round(100 * cell.limits[group[0]].low), round(100 * cell.limits[group[0]].high)) for group in groups]
    point, fingers = start_point(cell) if start is None else point_of(cell, start)
    weights = [sum(fingers[name] for name in group) for group in groups]
    points = corners(range_points(cell_name))
    bench = BENCH.read_text()
    rng = random.Random(SEARCH_SEED)
    folder = out
    if folder.exists():
        shutil.rmtree(folder)

    candidates: dict[Point, Candidate] = {}
    runs = 0

    def evaluate(new_points: list[Point], round_index: int, role: str) -> None:
        """Simulate the points not seen before at every search point, SEARCH_PER_RUN to a deck."""
        nonlocal runs
        fresh = list(dict.fromkeys(new_point for new_point in new_points if new_point not in candidates))
        entries, sizes = [], []
        for offset, new_point in enumerate(fresh):
            alias = f"{cell_name}_k{len(candidates) + offset}"
            size = point_sizes(cell, new_point, fingers)
            text = (annotated_subcircuit(cell, size, alias, annotation) if annotation
                    else loaded_subcircuit(cell, size, alias, 0.0, 0.0, True))
            entries.append((cell_name, alias, text))
            sizes.append(size)
        try:
            found = over_range(folder / f"round{round_index}_{role}", entries, sizes, points, bench, True,
                               SEARCH_PER_RUN)
        except SpiceError as error:
            raise SizingError(f"{cell_name} search round {round_index + 1} {role}: {error}") from None
        runs += -(-len(entries) // SEARCH_PER_RUN) * (len(points) + 1)
        for new_point, result in zip(fresh, found):
            candidates[new_point] = Candidate(round_index, role, new_point, result)

    best = math.inf
    for round_index in range(SEARCH_ROUNDS):
        # probe each free width, downward at its upper limit
        probes = []
        for index, group in enumerate(groups):
            step = PROBE_STEP["n" if group[0].startswith("XMN") else "p"]
            moved = list(point)
            moved[index] += step if point[index] + step <= bounds[index][1] else -step
            probes.append(tuple(moved))
        evaluate([point, *probes], round_index, "probe")
        model = fit(candidates[point], [candidates[probe] for probe in probes])

        # simulate the model's best points
        trials = [minimise(model, bounds, weights, radius, width_weight, rng)
                  for radius in TRUST_REGIONS for width_weight in WIDTH_WEIGHTS]
        evaluate(trials, round_index, "trial")

        # move to the best candidate so far, and stop once a round gains too little
        leader = min(candidates.values(), key=lambda candidate: score(candidate.result))
        say(f"{cell_name}: round {round_index + 1} of {SEARCH_ROUNDS}, {len(candidates)} candidates in {runs} runs, "
            f"best {leader.result.worst_pct:.2f} % at the bench's point and {leader.result.range_pct:.2f} % "
            f"over the corners of the range")
        point = leader.point
        if best - score(leader.result) < SEARCH_GAIN_PCT:
            break
        best = score(leader.result)
    return list(candidates.values()), runs


def point_of(cell: Cell, sizes: dict) -> tuple[Point, dict[str, int]]:
    """The search point and finger counts of a set of sizes."""
    point = tuple(round(100 * sizes[group[0]].width) for group in free_widths(cell))
    return point, {name: sizes[name].count for name in cell.limits}


def drawn_plan(sizes: dict) -> dict:
    """Sizes in the form of wamul/cells/sizes.py, per device or per input."""
    return {name: {"f": size.count, "w": round(size.width, 3)} if isinstance(size, Fingers)
            else {"fn": size.fn, "wn": round(size.wn, 3), "fp": size.fp, "wp": round(size.wp, 3)}
            for name, size in sizes.items()}


def annotated_subcircuit(cell: Cell, sizes: dict, name: str, annotation: tuple[Layout, dict]) -> str:
    layout, drawn = annotation
    return annotate(subcircuit(cell, sizes, name), layout, drawn)


def draw_and_extract(cell_name: str, sizes: dict, folder: Path) -> Path:
    """Draw a cell at the given sizes and have signoff extract it, in a project folder of its
    own under folder, so that the project's build/ is left alone. Returns the netlist."""
    from ..cells import catalog
    from ..geometry.gds import write_gds
    from .characterise import extract
    cell = CELLS[cell_name]
    if tuple(catalog.ports(cell_name)) != cell.ports:
        raise SizingError(f"{cell_name}: the study's ports {' '.join(cell.ports)} differ from the catalog's")
    drawing = importlib.import_module(f"wamul.cells.{cell_name}").build(drawn_plan(sizes))
    drawing.check()

    # lay out a project with the configuration, the schematic and the layout
    root = folder / "root"
    if root.exists():
        shutil.rmtree(root)
    for part in ("build", "cells", "signoff"):
        (root / part).mkdir(parents=True)
    write_gds([drawing], root / "build" / f"{cell_name}.gds")
    (root / "cells" / f"{cell_name}.cdl").write_text(
        f"* {cell_name} at a pick of wamul size, drawn for its parasitics\n" + subcircuit(cell, sizes))
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, root / "signoff")

    # extract as signoff's checks do
    return extract(cell_name, "signoff/wamul.toml", root)


def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def table(found: list[Result]) -> str:
    pins = [arc.pin for arc in found[0].arcs]
    head = ["#", "sizes (fingers x finger width, um)", "columns", "sites", "width um"]
    head += [f"{pin} {what}" for pin in pins for what in ("tplh ps", "tphl ps", "skew %")]
    head += ["worst %", "range worst %", "at"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for index, result in enumerate(found):
        cells = [str(index), label(result.sizes), str(columns(result.sizes)), str(sites(result.sizes)),
                 f"{total_width(result.sizes):.2f}"]
        for arc in result.arcs:
            cells += [f"{arc.tplh * 1e12:.1f}", f"{arc.tphl * 1e12:.1f}", f"{arc.skew_pct:.2f}"]
        point, arc = worst_point(list(result.spread))
        cells += [f"{result.worst_pct:.2f}", f"{arc.skew_pct:.2f}", f"{point.title}, {arc.title}"]
        rows.append("| " + " | ".join(cells) + " |")
    return "\n".join(rows) + "\n"


def kit_netlist() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise SizingError("PDK_ROOT is not set, so the kit's netlist can't be found")
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not path.is_file():
        raise SizingError(f"no kit netlist at {path}")
    return path


def kit_result(cell_name: str, folder: Path) -> Result:
    """The kit's counterpart of a cell on the same bench over the range, included from the kit's own netlist."""
    cell, kit = CELLS[cell_name], KIT_CELLS[cell_name]
    path = kit_netlist()

    # refuse a kit cell whose ports differ from the cell's
    heads = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(f".subckt {kit} ")]
    if len(heads) != 1 or tuple(heads[0][2:]) != cell.ports:
        raise SizingError(f"{path}: no .subckt {kit} with the ports {' '.join(cell.ports)}")

    alias = f"{cell_name}_kit"
    ports = " ".join(cell.ports)
    text = f".include {path}\n.subckt {alias} {ports}\nX1 {ports} {kit}\n.ends\n"
    return over_range(folder, [(cell_name, alias, text)], [{}], range_points(cell_name))[0]


def markdown(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head), *("| " + " | ".join(row) + " |" for row in rows)]


def picoseconds(value: float) -> str:
    return f"{value * 1e12:.1f}"


# Stages of an arc

STAGES = {"coutb": "carry stage", "sumb": "sum stage", "ab": "input inverter"}

# The skew bench runs each side state twice, the switching input rising first (r) or falling
# first (f), so that each input edge is taken from the settled state and after a short hold.
HISTORIES = ("r", "f")


def driver_node(cell: Cell, output: str) -> str:
    """The internal node that gates the output inverter of an output."""
    gates = {gate for name, drain, gate, source, side in cell.devices if drain == output and name in cell.inverters}
    if len(gates) != 1:
        raise SizingError(f"{cell.name}: {output} has no single output inverter")
    return gates.pop()


@dataclass(frozen=True)
class Split:
    """One arc's edges at their slowest side states, each as the delay to the output
    inverter's input and the whole delay."""
    title: str
    node: str
    tplh: tuple[str, float, float]
    tphl: tuple[str, float, float]

    @property
    def stage_pct(self) -> float:
        return skew_pct(self.tplh[1], self.tphl[1])

    @property
    def inverter_pct(self) -> float:
        return skew_pct(self.tplh[2] - self.tplh[1], self.tphl[2] - self.tphl[1])

    @property
    def skew_pct(self) -> float:
        return skew_pct(self.tplh[2], self.tphl[2])

    def holder(self) -> str:
        """The stage and edge whose difference of rise and fall weighs most in the arc's skew."""
        stage = self.tphl[1] - self.tplh[1]
        inverter = (self.tphl[2] - self.tphl[1]) - (self.tplh[2] - self.tplh[1])
        if abs(stage) >= abs(inverter):
            edge = "rising through its p network" if stage > 0 else "falling through its n network"
            return f"the {STAGES.get(self.node, self.node)} ({self.node} {edge}, {abs(stage) * 1e12:.1f} ps apart)"
        edge = "falling" if inverter > 0 else "rising"
        return f"the output inverter ({edge} slower, {abs(inverter) * 1e12:.1f} ps apart)"


def stage_split(cell_name: str, entry: tuple[str, str, str], point: BenchPoint, folder: Path) -> list[Split]:
    """Every arc of one cell at one point, from the bench with the output inverter's input
    measured too. The side state and input history of each edge are those of the slowest
    whole delay."""
    cell = CELLS[cell_name]
    _, alias, _ = entry
    opposite = {"rise": "fall", "fall": "rise"}
    extra = []
    for timing in timing_arcs(cell):
        node = driver_node(cell, timing.output)
        for state in timing.states:
            for history in HISTORIES:
                stem = f"{alias}_{timing.name}_s{state}_{history}".lower()
                for edge, effect in (("tplh", "rise"), ("tphl", "fall")):
                    cause = effect if timing.sense == "positive" else opposite[effect]
                    extra.append(f".meas tran {stem}_{edge}_node trig v({stem}_{timing.pin.lower()}) val={{vdd/2}} "
                                 f"{cause}=1 targ v(x{stem}.{node}) val={{vdd/2}} {opposite[effect]}=1")
    text = deck(BENCH.read_text(), [entry], point=point).replace("\n.end\n", "\n" + "\n".join(extra) + "\n.end\n")
    try:
        values, failed = measures(ngspice.run(folder, text))
    except SpiceError as error:
        raise SizingError(f"{cell_name} ({alias}) at {point.title}: {error}") from None

    # take each edge at its slowest side state and history
    found = []
    for timing in timing_arcs(cell):
        edges = {}
        for edge in EDGES:
            totals = {}
            for state in timing.states:
                for history in HISTORIES:
                    name = f"{alias}_{timing.name}_s{state}_{history}_{edge}".lower()
                    for key in (name, name + "_node"):
                        if key in failed or key not in values or not math.isfinite(values[key]) or values[key] <= 0:
                            raise SizingError(f"{cell_name} ({alias}) arc {timing.label} at {point.title}: the "
                                              f"measure {key} failed, is missing or is not a delay")
                    totals[f"{state}_{history}"] = values[name]
            key, total = slowest(totals)
            state = key.split("_")[0]
            edges[edge] = (state, values[f"{alias}_{timing.name}_s{key}_{edge}_node".lower()], total)
        found.append(Split(timing.label, driver_node(cell, timing.output), edges["tplh"], edges["tphl"]))
    return found


# Balanced stages need about twice the p width of a single stage finger. The study runs the
# cell once with every stage p device folded into two fingers of FOLDED_P um and every output
# inverter at FOLDED_INVERTER, beyond what the layout draws, to show what that would reach.
FOLDED_P = Fingers(2, 0.84)
FOLDED_INVERTER = (Fingers(1, 0.42), Fingers(2, 0.84))


def folded_reference(name: str, folder: Path) -> list[str]:
    """Markdown of the cell with folded stage p devices, its n devices at their narrowest, over the
    bench's point and the corners of the range, on the plain schematic."""
    cell = CELLS[name]
    sizes = {}
    for device, limit in cell.limits.items():
        if device in cell.inverters:
            sizes[device] = FOLDED_INVERTER[0] if device.startswith("XMN") else FOLDED_INVERTER[1]
        else:
            sizes[device] = Fingers(1, limit.low) if device.startswith("XMN") else FOLDED_P
    wide = replace(cell, limits={device: Limit(3, 0.42, 1.0) for device in cell.limits}, groups=())
    alias = f"{name}_folded"
    [found] = over_range(folder, [(name, alias, loaded_subcircuit(wide, sizes, alias, 0.0, 0.0, True))], [sizes],
                         corners(range_points(name)))
    return [f"With every stage p device folded into two fingers of {FOLDED_P.width:.2f} um, every stage n device at "
            f"its narrowest and the output inverters at n {FOLDED_INVERTER[0].count} x "
            f"{FOLDED_INVERTER[0].width:.2f} um and p {FOLDED_INVERTER[1].count} x {FOLDED_INVERTER[1].width:.2f} um, "
            f"without a search, the plain schematic reads {found.worst_pct:.2f} % at the bench's point and "
            f"{range_summary(found)} over the corners of the range. The layout sources draw stage devices as single "
            f"fingers, so this is not a size that the study can pick."]


def stage_report(cell_name: str, netlist: Path, points: list[BenchPoint], folder: Path) -> list[str]:
    """Markdown of every arc's stage and inverter skews on a drawn netlist over the points, and
    for each point past the limit the stage and edge that hold it back."""
    alias = f"{cell_name}_split"
    text = re.sub(rf"\b{re.escape(cell_name)}\b", alias, netlist.read_text())
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        splits = list(pool.map(lambda index: stage_split(cell_name, (cell_name, alias, text), points[index],
                                                         folder / f"point{index}"), range(len(points))))
    rows, notes = [], []
    for point, arcs in zip(points, splits):
        worst = max(arcs, key=lambda split: split.skew_pct)
        stage = max(arcs, key=lambda split: split.stage_pct)
        inverter = max(arcs, key=lambda split: split.inverter_pct)
        rows.append([point.title, worst.title, f"{worst.skew_pct:.2f}", f"{stage.stage_pct:.2f} ({stage.title})",
                     f"{inverter.inverter_pct:.2f} ({inverter.title})"])
        if worst.skew_pct > LIMIT_PCT:
            notes.append(f"At {point.title}, {worst.title} reads {worst.skew_pct:.2f} %, held back by {worst.holder()}.")
    lines = markdown(["load, slew", "worst arc", "arc skew (%)", "worst stage skew (%)", "worst inverter skew (%)"], rows)
    return lines + (["", *notes] if notes else [])


# Reports

def range_rows(result: Result) -> list[list[str]]:
    """One row per point of a result's range run: the worst arc there and its edges."""
    rows = []
    for point, found in result.spread:
        arc = max(found.arcs, key=lambda item: item.skew_pct)
        rows.append([point.title, arc.title, f"{picoseconds(arc.tplh)} ({arc.tplh_state})",
                     f"{picoseconds(arc.tphl)} ({arc.tphl_state})", f"{arc.skew_pct:.2f}"])
    return rows


RANGE_HEAD = ["load, slew", "worst arc", "tplh (ps, side)", "tphl (ps, side)", "skew (%)"]


def range_summary(result: Result) -> str:
    point, arc = worst_point(list(result.spread))
    over = sum(max(found.arcs, key=lambda item: item.skew_pct).skew_pct > LIMIT_PCT for _, found in result.spread)
    return (f"{arc.skew_pct:.2f} % at {point.title} ({arc.title}), {over} of {len(result.spread)} points "
            f"over {LIMIT_PCT:g} %")


def device_study(name: str, out: Path) -> str:
    """The output inverters on their own, the per-device search of the stages, the check of its
    pick over the range and the kit comparison, as markdown."""
    from ..cells.sizes import SIZES
    cell = CELLS[name]
    say(f"{name}: per-device study at {CORNER}, {VDD} V, {TEMPERATURE} C, at most {SEARCH_ROUNDS} rounds a pass")
    if (out / name).exists():
        shutil.rmtree(out / name)

    # search from the committed sizes
    start = plan_sizes(name, SIZES[name])
    candidates, runs = search(name, out / name / "pass1", None, start)
    found = [candidate.result for candidate in candidates]
    checks = 0

    # rerun ranked candidates on the bench as written over the range until one holds the limit
    def check(result: Result) -> Steps:
        nonlocal checks
        index = found.index(result)
        steps = allowance(name, result.sizes, out / name / f"allowance{index}")
        checks += len(steps) * (len(result.spread) + 1)
        say(f"{name}: candidate #{index} on the bench over the range, one device per finger, "
            f"{steps[0][1].figure:.2f} %")
        return steps

    choice = pick(found, check)
    chosen = choice.result
    kit = None
    if name in KIT_CELLS:
        say(f"{name}: simulating {KIT_CELLS[name]} from the kit's netlist over the range")
        kit = kit_result(name, out / name / "kit")
    per_finger = choice.steps[0][1]
    titles = [arc.title for arc in chosen.arcs]

    lines = [f"# {name} sizing study"]

    # search summary and candidates
    lines += ["", "## Pass 1, the plain schematic", "",
              f"The search started from the committed sizes and ran {len(candidates)} candidates in {runs} ngspice "
              f"runs, each at the bench's point and at the four corners of the range, one device per finger, with "
              f"the time step capped at {SEARCH_STEP[:-1]} ps. Checking picks over the whole range took {checks} more "
              f"runs on the bench as written.", ""]
    rows = []
    for index, candidate in enumerate(candidates):
        result = candidate.result
        rows.append([str(index), str(candidate.round + 1), candidate.role, f"{total_width(result.sizes):.2f}",
                     f"{result.worst_pct:.2f}", f"{result.range_pct:.2f}"])
    lines += markdown(["#", "round", "role", "width (um)", "bench point worst (%)", "corners worst (%)"], rows)

    # pick and its devices
    lines += ["", "### Pick", ""]
    for result, worst in choice.rejected:
        lines.append(f"Candidate {found.index(result)} was passed over at {worst:.2f} % over the range.")
    if choice.meets:
        lines.append(f"The pick is candidate {found.index(chosen)}, with {total_width(chosen.sizes):.2f} um of gate "
                     f"width. On the bench as written, one device per finger, its worst skew over the range is "
                     f"{range_summary(per_finger)}.")
    else:
        lines.append(f"No candidate holds {LIMIT_PCT:g} % over the range. Candidate {found.index(chosen)} is the "
                     f"checked candidate of the lowest figure. On the bench as written, one device per finger, its "
                     f"worst skew over the range is {range_summary(per_finger)}.")
    lines += ["", *markdown(RANGE_HEAD, range_rows(per_finger))]
    lines += ["", *markdown(["device", "fingers", "finger width (um)", "total width (um)"],
                            [[device, str(size.count), f"{size.width:.2f}", f"{size.count * size.width:.2f}"]
                             for device, size in chosen.sizes.items()])]

    # repeat the search on the parasitics of the drawn pick until the drawing confirms it
    final = chosen
    for number in range(2, MAX_PASSES + 1):
        section, final, gap = annotated_pass(name, out, number, final)
        lines += section
        if gap <= AGREEMENT_PCT:
            break
    else:
        lines += ["", f"After {MAX_PASSES} passes the drawn pick still differs by more than {AGREEMENT_PCT:g} points "
                      f"from its annotated figure on some arc."]

    # stages of the final pick, drawn, and what folded stages would reach
    say(f"{name}: drawing the final pick and splitting its arcs at the output inverters")
    netlist = draw_and_extract(name, final.sizes, out / name / "final")
    lines += ["", "## Stages", "",
              f"The final pick was drawn and extracted (sha256 {digest(netlist)[:16]}) and run on the bench with the "
              f"input of each output inverter measured too. A stage's skew compares the delays to that node, and the "
              f"inverter's the rest of each edge.", ""]
    lines += stage_report(name, netlist, [bench_point(BENCH.read_text()), *range_points(name)], out / name / "stages")
    say(f"{name}: running the reference with folded stage p devices")
    lines += ["", *folded_reference(name, out / name / "folded")]

    # sizes to copy into the schematic and the size table
    lines += ["", "## Sizes to commit", "",
              f"Copy these into `cells/{name}.cdl` and `wamul/cells/sizes.py`, which the study never writes.", "",
              "```", *subcircuit(cell, final.sizes).rstrip("\n").split("\n"), "```", "", "```",
              f'    "{name}": {{', *(f'        "{device}": {{"f": {size["f"]}, "w": {size["w"]:.2f}}},'
                                   for device, size in drawn_plan(final.sizes).items()), "    },", "```"]

    # kit cell on the same bench
    if kit is None:
        return "\n".join(lines) + "\n"
    lines += ["", f"## {KIT_CELLS[name]}", "",
              f"The kit cell is included from {kit_netlist()} and runs on the same bench. Its worst skew at the "
              f"bench's point is {kit.worst_pct:.2f} %, and over the range {range_summary(kit)}.", ""]
    lines += markdown(RANGE_HEAD, range_rows(kit))
    return "\n".join(lines) + "\n"


# Later passes carry the parasitics of the previous pick's drawn layout. A pass ends the
# study once its pick, drawn and extracted, agrees with its annotated figure within
# AGREEMENT_PCT points on every arc at every point.
MAX_PASSES = 4
AGREEMENT_PCT = 0.5


def annotated_pass(name: str, out: Path, number: int, previous: Result) -> tuple[list[str], Result, float]:
    """One search on the parasitics of the previous pick's layout, its pick, and that pick
    drawn, extracted and run on the bench over the range. Returns the markdown, the pick and
    the largest gap in points between the pick's annotated and drawn figures."""
    cell = CELLS[name]
    folder = out / name / f"pass{number}"
    points = range_points(name)
    say(f"{name}: pass {number}, drawing and extracting the previous pick")
    netlist = draw_and_extract(name, previous.sizes, out / name / f"pass{number}_layout")
    annotation = (read_extracted(netlist, name), drawn_plan(previous.sizes))
    candidates, runs = search(name, folder, annotation, previous.sizes)
    found = [candidate.result for candidate in candidates]

    # check ranked candidates on the bench as written over the range, annotated
    def check(result: Result) -> Steps:
        index = found.index(result)
        alias = f"{name}_c{index}"
        entry = (name, alias, annotated_subcircuit(cell, result.sizes, alias, annotation))
        [checked] = over_range(out / name / f"pass{number}_check{index}", [entry], [result.sizes], points)
        say(f"{name}: pass {number} candidate #{index} on the bench, annotated, {range_summary(checked)}")
        return [((0.0, 0.0, False), checked)]

    choice = pick(found, check)
    predicted = choice.steps[0][1]

    # draw and extract the pick and run the extraction on the bench
    say(f"{name}: pass {number}, drawing and extracting the pick")
    drawn = draw_and_extract(name, choice.result.sizes, out / name / f"pass{number}_pick")
    alias = f"{name}_drawn"
    text = re.sub(rf"\b{re.escape(name)}\b", alias, drawn.read_text())
    [confirmed] = over_range(out / name / f"pass{number}_confirm", [(name, alias, text)], [choice.result.sizes],
                             points)
    gap = max(abs(ours.skew_pct - theirs.skew_pct)
              for mine, drawn_result in zip(conditions(predicted), conditions(confirmed))
              for ours, theirs in zip(mine.arcs, drawn_result.arcs))
    say(f"{name}: pass {number} pick reads {predicted.figure:.2f} % annotated and {confirmed.figure:.2f} % "
        f"drawn over the range, largest gap {gap:.2f} points")

    # report the pass
    lines = ["", f"## Pass {number}", "",
             f"Every candidate carries the junction areas and wiring capacitance of the previous pick's layout "
             f"(extracted netlist sha256 {digest(netlist)[:16]}). The search ran {len(candidates)} candidates in "
             f"{runs} ngspice runs from the previous pick."]
    if choice.meets:
        lines.append(f"The pick is candidate {found.index(choice.result)}, with {total_width(choice.result.sizes):.2f} "
                     f"um of gate width. Annotated, its worst skew over the range is {range_summary(predicted)}.")
    else:
        lines.append(f"No candidate holds {LIMIT_PCT:g} % over the range, annotated. Candidate "
                     f"{found.index(choice.result)} is the checked candidate of the lowest figure. Annotated, its "
                     f"worst skew over the range is {range_summary(predicted)}.")
    lines += ["", f"The pick was drawn and extracted (sha256 {digest(drawn)[:16]}) and run on the bench. Drawn, its "
                  f"worst skew over the range is {range_summary(confirmed)}, and {confirmed.worst_pct:.2f} % at the "
                  f"bench's point. The largest gap between the two figures of an arc at a point is {gap:.2f} points.",
              ""]
    lines += markdown(["arc", "annotated tplh / tphl (ps)", "annotated skew (%)", "drawn tplh / tphl (ps)",
                       "drawn skew (%)"],
                      [[ours.title, f"{picoseconds(ours.tplh)} / {picoseconds(ours.tphl)}", f"{ours.skew_pct:.2f}",
                        f"{picoseconds(theirs.tplh)} / {picoseconds(theirs.tphl)}", f"{theirs.skew_pct:.2f}"]
                       for ours, theirs in zip(predicted.arcs, confirmed.arcs)])
    lines += ["", "Drawn, over the range:", "", *markdown(RANGE_HEAD, range_rows(confirmed))]
    lines += ["", *markdown(["device", "previous (um)", "pick (um)"],
                            [[device, f"{previous.sizes[device].count} x {previous.sizes[device].width:.2f}",
                              f"{size.count} x {size.width:.2f}"] for device, size in choice.result.sizes.items()])]
    return lines, choice.result, gap


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="wamul size", description="Skew sizing study of cells at tt.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells to size (default: {' '.join(CELLS)})")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing", help="folder of the runs")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"ngspice runs at a time (default: one per core, {WORKERS})")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error(f"--workers must be 1 or more, got {arguments.workers}")
    globals()["WORKERS"] = arguments.workers
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}; choose from {', '.join(CELLS)}")

    try:
        for name in arguments.cells:
            if CELLS[name].per_device:
                text = device_study(name, arguments.out)
                (arguments.out / name / "table.md").write_text(text)
                say(text.rstrip("\n"))
                continue

            say(f"{name}: {len(GRIDS[name])} candidates at {CORNER}, {VDD} V, {TEMPERATURE} C")
            found = study(name, arguments.out)

            # rerun ranked candidates with extra capacitance and per finger until one holds the limit
            def check(result: Result) -> Steps:
                index = found.index(result)
                steps = allowance(name, result.sizes, arguments.out / name / f"allowance{index}")
                worst = max(step.figure for _, step in steps)
                say(f"{name}: candidate #{index} with extra capacitance and per finger, worst skew {worst:.2f} % "
                    f"over the range")
                return steps

            choice = pick(found, check)
            chosen = choice.result
            estimate = sites(chosen.sizes)
            where = (f"#{found.index(chosen)} {label(chosen.sizes)}, {columns(chosen.sizes)} columns, "
                     f"about {estimate} sites ({estimate * SITE:.2f} um), worst skew {chosen.worst_pct:.2f} % at the "
                     f"bench's point and {range_summary(chosen)}")

            # report the pick and its arcs
            lines = [table(found)]
            for result, worst in choice.rejected:
                lines.append(f"{name}: #{found.index(result)} passed over, "
                             f"{worst:.2f} % over the range with extra capacitance or per finger")
            if choice.meets:
                lines.append(f"{name}: pick {where}")
            else:
                lines.append(f"{name}: no candidate holds {LIMIT_PCT:g} % over the range; the checked candidate "
                             f"of the lowest figure is {where}")
            for arc in chosen.arcs:
                lines.append(f"{name}: pick arc {arc.pin}: tplh {arc.tplh * 1e12:.1f} ps (side {arc.tplh_state}), "
                             f"tphl {arc.tphl * 1e12:.1f} ps (side {arc.tphl_state}), skew {arc.skew_pct:.2f} %")
            for (on_output, on_internal, per_finger), result in choice.steps:
                devices = "one device per finger" if per_finger else "one device per transistor"
                lines.append(f"{name}: pick with {devices}, {on_output * 1e15:g} fF on Y and {on_internal * 1e15:g} fF "
                             f"on each internal node: {result.worst_pct:.2f} % at the bench's point, "
                             f"{range_summary(result)}")
            lines += ["", *markdown(RANGE_HEAD, range_rows(choice.steps[0][1]))]

            # draw and extract the pick, and run its netlist over the range
            say(f"{name}: drawing and extracting the pick")
            netlist = draw_and_extract(name, chosen.sizes, arguments.out / name / "pick_layout")
            alias = f"{name}_drawn"
            text = re.sub(rf"\b{re.escape(name)}\b", alias, netlist.read_text())
            [confirmed] = over_range(arguments.out / name / "pick_confirm", [(name, alias, text)], [chosen.sizes],
                                     range_points(name))
            lines += ["", f"{name}: pick drawn and extracted, {confirmed.worst_pct:.2f} % at the bench's point, "
                          f"{range_summary(confirmed)}", "", *markdown(RANGE_HEAD, range_rows(confirmed))]

            # set the kit cell beside it on the same bench
            if name in KIT_CELLS:
                say(f"{name}: simulating {KIT_CELLS[name]} from the kit's netlist over the range")
                kit = kit_result(name, arguments.out / name / "kit")
                lines += ["", f"{name}: {KIT_CELLS[name]} from the kit's netlist, {kit.worst_pct:.2f} % at the "
                              f"bench's point, {range_summary(kit)}", "", *markdown(RANGE_HEAD, range_rows(kit))]

            # write the table beside the runs
            text = "\n".join(lines) + "\n"
            (arguments.out / name / "table.md").write_text(text)
            say(text.rstrip("\n"))
    except SizingError as error:
        say(f"wamul size: {error}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
