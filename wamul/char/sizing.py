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
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Callable

from ..model.tables import INPUTS, OUTPUTS, read_tables
from ..progress import say
from . import ngspice
from .ngspice import SpiceError, measures, model_section
from .parasitics import Layout, annotate, read_extracted

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "skew.sp"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
LENGTH = 0.15
FINGER_WIDTHS = {"n": (0.42, 0.65), "p": (0.42, 1.00)}
SITE = 0.46
CORNER = "tt"
TEMPERATURE = 25
VDD = 1.8
PER_RUN = 12
PARALLEL_RUNS = 3
ALLOWANCE_TRIES = 3
AIM_PCT = 5.0
LIMIT_PCT = 10.0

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
    loaded_pct: float | None = None

    @property
    def worst_pct(self) -> float:
        return max(arc.skew_pct for arc in self.arcs)

    @property
    def figure(self) -> float:
        """The worst skew, or for a search candidate the larger of its plain and loaded worst skews."""
        return self.worst_pct if self.loaded_pct is None else max(self.worst_pct, self.loaded_pct)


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
    "mfa_1": Cell(
        "mfa_1",
        ("A", "B", "CIN"),
        full_adder,
        MFA_DEVICES,
        outputs=("COUT", "SUM"),
        limits={name: (INVERTER if name in MFA_INVERTERS else STAGE)[side] for name, *_, side in MFA_DEVICES},
        groups=(("XMN1", "XMN2"), ("XMP1", "XMP2"), ("XMN6", "XMN7", "XMN8"), ("XMP6", "XMP7", "XMP8")),
    ),
}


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
    return Cell(name, INPUTS, adder_function(table), devices, outputs=("COUT", "SUM"), limits=limits, groups=groups)


# ama4_1's input inverter drives three gates, so it may be wider than a stage device but stays one finger.
AMA4_INNER = {"XMN1": Limit(1, 0.42, 0.65), "XMP1": Limit(1, 0.42, 1.00)}

# Within mfa_1's stage limits ama1_1 stops near 12 %, with B to COUT falling slowly through its
# series p stack at 0.80 um. Its layout draws single stage fingers up to the model's 0.65 and 1.00 um.
WIDE_STAGE = {"n": Limit(1, 0.42, 0.65), "p": Limit(1, 0.42, 1.00)}

CELLS["ama1_1"] = approximate_adder("ama1_1", "ama1", AMA1_DEVICES, ("XMN9", "XMN10", "XMP9", "XMP10"),
                                    (("XMN2", "XMN3"), ("XMN4", "XMN5", "XMN6"), ("XMN7", "XMN8")), stage=WIDE_STAGE)
CELLS["ama4_1"] = approximate_adder("ama4_1", "ama4", AMA4_DEVICES, ("XMN7", "XMN8", "XMP6", "XMP7"),
                                    (("XMN2", "XMN3"), ("XMN4", "XMN5", "XMN6")), AMA4_INNER)

# The kit cell that a per-device cell is compared with on its own bench section, read from the
# kit's netlist. The AMA cells have none, because fa_1 does not switch in some of their side
# states. Their datasheets set them beside fa_1 through the characteriser instead.
KIT_CELLS = {"mfa_1": "sky130_fd_sc_hd__fa_1"}


def aoi21_candidate(a_fingers: int, a_width: float, a1_p: int, a2_p: int, b1_p: int,
                    b1_width: float = 1.00) -> dict[str, Size]:
    return {
        "A1": Size(a_fingers, a_width, a1_p, 1.00),
        "A2": Size(a_fingers, a_width, a2_p, 1.00),
        "B1": Size(1, 0.42, b1_p, b1_width),
    }


# Fixed candidate grids. B1 of aoi21_1 keeps a single 0.42 um n finger, because its
# fall through that one device is the edge the p network has to match. The A1-A2 stack
# has no total n width between 0.65 um (one finger) and 0.84 um (two), so the finer
# candidates trim the width of B1's p fingers instead.
GRIDS = {
    "nand2_1": [
        {"A": Size(1, n_width, 1, a_width), "B": Size(1, n_width, 1, b_width)}
        for n_width in (0.42, 0.45, 0.50, 0.65)
        for a_width in (0.80, 0.90, 1.00)
        for b_width in (0.90, 1.00)
    ],
    "aoi21_1": [
        *(aoi21_candidate(a_fingers, a_width, a_p, a_p, b1_p)
          for a_fingers, a_width in ((1, 0.65), (2, 0.42))
          for a_p in (2, 3, 4)
          for b1_p in (2, 3, 4)),
        aoi21_candidate(2, 0.42, 3, 4, 3),
        aoi21_candidate(2, 0.42, 3, 4, 4),
        *(aoi21_candidate(2, 0.42, 3, 3, 4, b1_width) for b1_width in (0.80, 0.85, 0.90, 0.95)),
    ],
}

# Extra capacitance (on Y, on each internal node) tried on the pick, as a stand-in for
# the wiring and diffusion that the schematic lacks.
ALLOWANCES = ((1e-15, 0.5e-15), (2e-15, 1e-15))

# The models are binned by device width, so a finger of 0.42 um is not a third of a
# 1.26 um device. The pick is also run with one device per finger, as the extracted
# netlist has it, with no extra capacitance and with the largest allowance.
PER_FINGER = ((0.0, 0.0), ALLOWANCES[-1])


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


def deck(bench: str, entries: list[tuple[str, str, str]], search: bool = False) -> str:
    """A deck of the bench's shared cards and, for each (cell, alias, subcircuit), that cell's
    cards with the cell's name replaced by the alias. A search deck runs faster and slightly
    less exactly (see SEARCH_STEP)."""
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
    parts += [f".param vdd={VDD}", ".end"]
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
                    if values[name] <= 0:
                        raise SizingError(f"{where}: {name} = {values[name]} is not a delay")
                    delays[edge][state] = values[name]
            tplh_state, tplh = slowest(delays["tplh"])
            tphl_state, tphl = slowest(delays["tphl"])
            states = tuple((state, delays["tplh"][state], delays["tphl"][state]) for state in timing.states)
            label = timing.label if timing.label != timing.pin else ""
            arcs.append(Arc(timing.pin, tplh, tplh_state, tphl, tphl_state, states, label))

        # hold the deck's own figure to the arcs
        worst = f"{alias}_worst_pct".lower()
        if worst in failed or worst not in values:
            raise SizingError(f"{cell_name} ({alias}) every arc: the deck printed no {worst}")
        result = Result(cell_name, size, tuple(arcs), values[worst])
        if abs(result.worst_pct - result.deck_worst_pct) > 1e-4 * max(1.0, result.worst_pct):
            raise SizingError(f"{cell_name} ({alias}): the deck's {worst} = {result.deck_worst_pct:.5g} "
                              f"differs from the arcs' {result.worst_pct:.5g}")
        found.append(result)
    return found


# Runs

def simulate(folder: Path, entries: list[tuple[str, str, str]], sizes: list[dict], bench: str | None = None) -> list[Result]:
    """Run one deck of the given subcircuits in its own folder, and read back every entry's arcs."""
    where = ", ".join(f"{cell} ({alias}) arcs {'/'.join(CELLS[cell].inputs)}" for cell, alias, _ in entries)
    try:
        log = ngspice.run(folder, deck(bench if bench is not None else BENCH.read_text(), entries))
    except SpiceError as error:
        raise SizingError(f"{where}: {error}") from None
    return results(log, entries, sizes)


def study(cell_name: str, out: Path, candidates: list[dict] | None = None) -> list[Result]:
    """Simulate every candidate of a cell, PER_RUN to a deck and PARALLEL_RUNS decks at a time."""
    if cell_name not in CELLS:
        raise SizingError(f"unknown cell {cell_name}; the study knows {', '.join(CELLS)}")
    cell = CELLS[cell_name]
    candidates = GRIDS[cell_name] if candidates is None else candidates
    bench = BENCH.read_text()

    # split the grid into decks, in a fresh folder
    batches = [candidates[start:start + PER_RUN] for start in range(0, len(candidates), PER_RUN)]
    folder = out / cell_name
    if folder.exists():
        shutil.rmtree(folder)

    def run(index: int) -> list[Result]:
        batch = batches[index]
        first = index * PER_RUN
        aliases = [f"{cell_name}_k{first + offset}" for offset in range(len(batch))]
        entries = [(cell_name, alias, subcircuit(cell, sizes, alias)) for alias, sizes in zip(aliases, batch)]
        found = simulate(folder / f"run{index}", entries, batch, bench)
        best = min(result.worst_pct for result in found)
        say(f"{cell_name}: run {index + 1} of {len(batches)} done, candidates {first} to {first + len(batch) - 1}, "
            f"lowest worst skew {best:.2f} %")
        return found

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return [result for batch in pool.map(run, range(len(batches))) for result in batch]


# Each step is (extra on Y, extra on each internal node, one device per finger) and its result.
Steps = list[tuple[tuple[float, float, bool], Result]]


@dataclass(frozen=True)
class Choice:
    result: Result
    steps: Steps
    meets: bool
    rejected: tuple[tuple[Result, float], ...]


def within(result: Result, limit: float) -> bool:
    """Whether the plain worst skew is within the given figure and, for a search candidate,
    the loaded one within the limit."""
    return result.worst_pct <= limit and (result.loaded_pct is None or result.loaded_pct <= LIMIT_PCT)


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
    at most ALLOWANCE_TRIES of them. Where none does, the candidate with the fewest sites (or
    extra fingers) and then the lowest worst skew, marked as not meeting the limit."""
    if not found:
        raise SizingError("no candidate to choose from")
    rejected = []
    for result in ranking(found)[:ALLOWANCE_TRIES]:
        steps = check(result)
        worst = max(step.worst_pct for _, step in steps)
        if worst <= LIMIT_PCT:
            return Choice(result, steps, True, tuple(rejected))
        rejected.append((result, worst))
    fallback = min(found, key=lambda result: (cost(result)[0], result.figure))
    return Choice(fallback, check(fallback), False, tuple(rejected))


def loaded_subcircuit(cell: Cell, sizes: dict, name: str, on_output: float, on_internal: float,
                      per_finger: bool) -> str:
    """The cell with extra capacitance to VGND on every output and every internal node."""
    internal = sorted({node for device in cell.devices for node in (device[1], device[3])} - set(cell.ports))
    text = subcircuit(cell, sizes, name, per_finger)
    extra = [f"C{name}{output} {output} VGND {on_output:g}" for output in cell.outputs] if on_output else []
    extra += [f"C{name}{node} {node} VGND {on_internal:g}" for node in internal] if on_internal else []
    return text.replace(".ends", "\n".join([*extra, ".ends"]))


def allowance(cell_name: str, sizes: dict, folder: Path) -> Steps:
    """One candidate again, plain, with each allowance of extra capacitance, and with one
    device per finger. A cell sized per device runs each step in a deck of its own, in
    parallel, and the others run all steps in one deck."""
    cell = CELLS[cell_name]
    steps = [(*extra, False) for extra in ((0.0, 0.0), *ALLOWANCES)] + [(*extra, True) for extra in PER_FINGER]
    entries = [(cell_name, f"{cell_name}_w{index}", loaded_subcircuit(cell, sizes, f"{cell_name}_w{index}", *step))
               for index, step in enumerate(steps)]
    if not cell.per_device:
        return list(zip(steps, simulate(folder, entries, [sizes] * len(steps))))
    bench = BENCH.read_text()
    with ThreadPoolExecutor(max_workers=SEARCH_RUNS) as pool:
        found = pool.map(lambda index: simulate(folder / f"step{index}", [entries[index]], [sizes], bench)[0],
                         range(len(steps)))
        return list(zip(steps, found))


# Per-device search

# A cell sized per device has too many free widths for a grid (22 for mfa_1), so the study
# fits a linear model of every side state's delays to the widths and steps through it:
# each round simulates the current point and one probe per free width, fits the model, and
# simulates the model's best points within a few trust regions. Every candidate is simulated
# plain and with the largest allowance, and is judged by the larger of the two figures. A
# search of the plain figure alone reached 1.77 % on mfa_1, and that point rose to 12.2 %
# with the largest allowance.
SEARCH_ROUNDS = 6
SEARCH_GAIN_PCT = 0.1
SEARCH_PER_RUN = 6
SEARCH_RUNS = 4
SEARCH_SEED = 1
SEARCH_RESTARTS = 6
SEARCH_LOAD = ALLOWANCES[-1]
PROBE_STEP = {"n": 4, "p": 8}
TRUST_REGIONS = (0.15, 0.3, 0.6, 1.0)
WIDTH_WEIGHTS = (0.0, 0.05)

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
    loaded: Result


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
    """Side-state delays, plain and loaded, as linear functions of the free widths."""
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
        """The larger of the plain and loaded worst arc skews, each edge at its slowest state."""
        worst = 0.0
        for values in predicted:
            for rises, falls in self.arcs:
                tplh = max(values[position] for position in rises)
                tphl = max(values[position] for position in falls)
                if tplh <= 0 or tphl <= 0:
                    return math.inf
                worst = max(worst, 200.0 * abs(tplh - tphl) / (tplh + tphl))
        return worst

    def figure(self, point: Point) -> float:
        return self.worst(self.predict(point))


def fit(base: Candidate, probes: list[Candidate]) -> Model:
    """Delay slopes per hundredth of a micrometre from one probe of each free width."""
    keys = list(state_delays(base.result))
    arcs = [([keys.index((arc.title, state, "tplh")) for state, _, _ in arc.states],
             [keys.index((arc.title, state, "tphl")) for state, _, _ in arc.states]) for arc in base.result.arcs]
    delays, slopes = [], []
    for condition in ("result", "loaded"):
        start = state_delays(getattr(base, condition))
        delays.append([start[key] for key in keys])
        rows = []
        for index, probe in enumerate(probes):
            move = probe.point[index] - base.point[index]
            moved = state_delays(getattr(probe, condition))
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
    """Search the free widths of a cell sized per device, and return every candidate with
    the number of ngspice runs. With an annotation (a drawn layout and the plan it was drawn
    from) every candidate carries that layout's parasitics and is simulated once, and the
    search starts from the sizes in start."""
    cell = CELLS[cell_name]
    groups = free_widths(cell)
    bounds = [(round(100 * cell.limits[group[0]].low), round(100 * cell.limits[group[0]].high)) for group in groups]
    point, fingers = start_point(cell) if start is None else point_of(cell, start)
    weights = [sum(fingers[name] for name in group) for group in groups]
    bench = BENCH.read_text()
    rng = random.Random(SEARCH_SEED)
    folder = out
    if folder.exists():
        shutil.rmtree(folder)

    candidates: dict[Point, Candidate] = {}
    runs = 0

    def evaluate(points: list[Point], round_index: int, role: str) -> None:
        """Simulate the points not seen before, plain and loaded, SEARCH_PER_RUN entries to a deck."""
        nonlocal runs
        fresh = list(dict.fromkeys(new_point for new_point in points if new_point not in candidates))
        entries, sizes = [], []
        for offset, new_point in enumerate(fresh):
            number = len(candidates) + offset
            size = point_sizes(cell, new_point, fingers)
            if annotation:
                alias = f"{cell_name}_k{number}"
                entries.append((cell_name, alias, annotated_subcircuit(cell, size, alias, annotation)))
                sizes.append(size)
                continue
            for suffix, load in (("", (0.0, 0.0)), ("l", SEARCH_LOAD)):
                alias = f"{cell_name}_k{number}{suffix}"
                entries.append((cell_name, alias, loaded_subcircuit(cell, size, alias, *load, True)))
                sizes.append(size)
        batches = [range(start, min(start + SEARCH_PER_RUN, len(entries)))
                   for start in range(0, len(entries), SEARCH_PER_RUN)]

        def run(batch: range) -> list[Result]:
            name = f"round{round_index}_{role}{batch.start // SEARCH_PER_RUN}"
            log_entries = [entries[index] for index in batch]
            try:
                log = ngspice.run(folder / name, deck(bench, log_entries, search=True))
            except SpiceError as error:
                raise SizingError(f"{cell_name} search run {name}: {error}") from None
            return results(log, log_entries, [sizes[index] for index in batch])

        with ThreadPoolExecutor(max_workers=SEARCH_RUNS) as pool:
            found = [result for batch in pool.map(run, batches) for result in batch]
        runs += len(batches)
        for offset, new_point in enumerate(fresh):
            if annotation:
                plain = found[offset]
                candidates[new_point] = Candidate(round_index, role, new_point,
                                                  replace(plain, loaded_pct=plain.worst_pct), plain)
                continue
            plain, loaded = found[2 * offset], found[2 * offset + 1]
            candidates[new_point] = Candidate(round_index, role, new_point, replace(plain, loaded_pct=loaded.worst_pct),
                                              loaded)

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
        leader = min(candidates.values(), key=lambda candidate: candidate.result.figure)
        say(f"{cell_name}: round {round_index + 1} of {SEARCH_ROUNDS}, {len(candidates)} candidates in {runs} runs, "
            f"best plain {leader.result.worst_pct:.2f} % and loaded {leader.loaded.worst_pct:.2f} %")
        point = leader.point
        if best - leader.result.figure < SEARCH_GAIN_PCT:
            break
        best = leader.result.figure
    return list(candidates.values()), runs


def point_of(cell: Cell, sizes: dict) -> tuple[Point, dict[str, int]]:
    """The search point and finger counts of a set of sizes."""
    point = tuple(round(100 * sizes[group[0]].width) for group in free_widths(cell))
    return point, {name: sizes[name].count for name in cell.limits}


def drawn_plan(sizes: dict) -> dict:
    """Sizes in the form of wamul/cells/sizes.py."""
    return {device: {"f": size.count, "w": round(size.width, 3)} for device, size in sizes.items()}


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
    head += [f"{pin} {what}" for pin in pins for what in ("tplh ps", "tphl ps", "skew %")] + ["worst %"]
    rows = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for index, result in enumerate(found):
        cells = [str(index), label(result.sizes), str(columns(result.sizes)), str(sites(result.sizes)),
                 f"{total_width(result.sizes):.2f}"]
        for arc in result.arcs:
            cells += [f"{arc.tplh * 1e12:.1f}", f"{arc.tphl * 1e12:.1f}", f"{arc.skew_pct:.2f}"]
        rows.append("| " + " | ".join(cells + [f"{result.worst_pct:.2f}"]) + " |")
    return "\n".join(rows) + "\n"


def kit_netlist() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise SizingError("PDK_ROOT is not set, so the kit's netlist can't be found")
    path = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not path.is_file():
        raise SizingError(f"no kit netlist at {path}")
    return path


def kit_result(cell_name: str, folder: Path) -> Result:
    """The kit's counterpart of a cell on the same bench, included from the kit's own netlist."""
    cell, kit = CELLS[cell_name], KIT_CELLS[cell_name]
    path = kit_netlist()

    # refuse a kit cell whose ports differ from the cell's
    heads = [line.split() for line in path.read_text().splitlines() if line.lower().startswith(f".subckt {kit} ")]
    if len(heads) != 1 or tuple(heads[0][2:]) != cell.ports:
        raise SizingError(f"{path}: no .subckt {kit} with the ports {' '.join(cell.ports)}")

    alias = f"{cell_name}_kit"
    ports = " ".join(cell.ports)
    text = f".include {path}\n.subckt {alias} {ports}\nX1 {ports} {kit}\n.ends\n"
    return simulate(folder, [(cell_name, alias, text)], [{}])[0]


def markdown(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head), *("| " + " | ".join(row) + " |" for row in rows)]


def picoseconds(value: float) -> str:
    return f"{value * 1e12:.1f}"


def device_study(name: str, out: Path) -> str:
    """The per-device search, the check of its pick and the kit comparison, as markdown."""
    say(f"{name}: per-device search at {CORNER}, {VDD} V, {TEMPERATURE} C, at most {SEARCH_ROUNDS} rounds")
    if (out / name).exists():
        shutil.rmtree(out / name)
    candidates, runs = search(name, out / name / "pass1")
    found = [candidate.result for candidate in candidates]
    checks = 0

    # rerun ranked candidates on the bench as written until one holds the limit
    def check(result: Result) -> Steps:
        nonlocal checks
        index = found.index(result)
        steps = allowance(name, result.sizes, out / name / f"allowance{index}")
        checks += len(steps)
        worst = max(step.worst_pct for _, step in steps)
        say(f"{name}: candidate #{index} on the bench with extra capacitance and per finger, "
            f"worst skew {worst:.2f} %")
        return steps

    choice = pick(found, check)
    chosen = choice.result
    kit = None
    if name in KIT_CELLS:
        say(f"{name}: simulating {KIT_CELLS[name]} from the kit's netlist")
        kit = kit_result(name, out / name / "kit")
    plain = choice.steps[0][1]
    titles = [arc.title for arc in chosen.arcs]

    # search summary and candidates
    lines = [f"# {name} sizing study", "",
             f"The search ran {len(candidates)} candidates in {runs} ngspice runs, each candidate plain and with "
             f"{SEARCH_LOAD[0] * 1e15:g} fF on every output and {SEARCH_LOAD[1] * 1e15:g} fF on every internal node "
             f"(loaded), with the time step capped at {SEARCH_STEP[:-1]} ps. Checking the pick took {checks} more "
             f"runs on the bench as written{', and the kit cell one' if kit else ''}.", "", "## Candidates", ""]
    rows = []
    for index, candidate in enumerate(candidates):
        result = candidate.result
        rows.append([str(index), str(candidate.round + 1), candidate.role, str(extra_fingers(result.sizes)),
                     f"{total_width(result.sizes):.2f}", *(f"{arc.skew_pct:.2f}" for arc in result.arcs),
                     f"{result.worst_pct:.2f}", f"{candidate.loaded.worst_pct:.2f}"])
    lines += markdown(["#", "round", "role", "extra fingers", "width (um)", *(f"{title} (%)" for title in titles),
                       "worst (%)", "loaded worst (%)"], rows)

    # pick and its devices
    lines += ["", "## Pick", ""]
    for result, worst in choice.rejected:
        lines.append(f"Candidate {found.index(result)} was passed over at {worst:.2f} % on the bench with extra "
                     f"capacitance or per finger.")
    margin = max(step.worst_pct for _, step in choice.steps)
    if choice.meets:
        lines.append(f"The pick is candidate {found.index(chosen)}, with {extra_fingers(chosen.sizes)} extra fingers "
                     f"and {total_width(chosen.sizes):.2f} um of gate width. On the bench as written its worst skew "
                     f"is {plain.worst_pct:.2f} %, and {margin:.2f} % at most with extra capacitance or per finger.")
    else:
        lines.append(f"No candidate holds {LIMIT_PCT:g} % with extra capacitance and per finger. Candidate "
                     f"{found.index(chosen)} has the fewest extra fingers and then the lowest worst skew.")
    lines.append("")
    lines += markdown(["device", "fingers", "finger width (um)", "total width (um)"],
                      [[device, str(size.count), f"{size.width:.2f}", f"{size.count * size.width:.2f}"]
                       for device, size in chosen.sizes.items()])

    # arcs of the pick on the bench as written
    lines += ["", "Each edge is taken at its slowest side state (the other inputs in pin order).", ""]
    lines += markdown(["arc", "tplh (ps)", "tplh side", "tphl (ps)", "tphl side", "skew (%)"],
                      [[arc.title, picoseconds(arc.tplh), arc.tplh_state, picoseconds(arc.tphl), arc.tphl_state,
                        f"{arc.skew_pct:.2f}"] for arc in plain.arcs])
    worst = max(plain.arcs, key=lambda arc: arc.skew_pct)
    lines += ["", f"The worst arc on the bench is {worst.title} at {worst.skew_pct:.2f} %.", ""]
    lines += markdown(["arc", "side state", "tplh (ps)", "tphl (ps)"],
                      [[arc.title, state, picoseconds(tplh), picoseconds(tphl)]
                       for arc in plain.arcs for state, tplh, tphl in arc.states])

    # margin
    lines += ["", "## Margin", ""]
    rows = []
    for (on_output, on_internal, per_finger), result in choice.steps:
        edges = [f"{picoseconds(arc.tplh)} / {picoseconds(arc.tphl)} / {arc.skew_pct:.2f}" for arc in result.arcs]
        rows.append(["one per finger" if per_finger else "one per transistor", f"{on_output * 1e15:g}",
                     f"{on_internal * 1e15:g}", *edges, f"{result.worst_pct:.2f}"])
    lines += markdown(["devices", "extra on outputs (fF)", "extra on internal nodes (fF)",
                       *(f"{title} tplh / tphl (ps) / skew (%)" for title in titles), "worst (%)"], rows)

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

    # sizes to copy into the schematic and the size table
    lines += ["", "## Sizes to commit", "",
              f"Copy these into `cells/{name}.cdl` and `wamul/cells/sizes.py`, which the study never writes.", "",
              "```", *subcircuit(CELLS[name], final.sizes).rstrip("\n").split("\n"), "```", "", "```",
              f'    "{name}": {{', *(f'        "{device}": {{"f": {size["f"]}, "w": {size["w"]:.2f}}},'
                                   for device, size in drawn_plan(final.sizes).items()), "    },", "```"]

    # kit cell on the same bench
    if kit is None:
        return "\n".join(lines) + "\n"
    lines += ["", f"## {KIT_CELLS[name]}", "",
              f"The kit cell is included from {kit_netlist()} and runs on the same bench.", ""]
    lines += markdown(["arc", "tplh (ps)", "tplh side", "tphl (ps)", "tphl side", "skew (%)"],
                      [[arc.title, picoseconds(arc.tplh), arc.tplh_state, picoseconds(arc.tphl), arc.tphl_state,
                        f"{arc.skew_pct:.2f}"] for arc in kit.arcs])
    lines.append(f"\nThe kit cell's worst skew is {kit.worst_pct:.2f} %.")
    return "\n".join(lines) + "\n"


# Later passes carry the parasitics of the previous pick's drawn layout. A pass ends the
# study once its pick, drawn and extracted, agrees with its annotated figure within
# AGREEMENT_PCT points on every arc.
MAX_PASSES = 4
AGREEMENT_PCT = 0.5


def annotated_pass(name: str, out: Path, number: int, previous: Result) -> tuple[list[str], Result, float]:
    """One search on the parasitics of the previous pick's layout, its pick, and that pick
    drawn, extracted and run on the bench. Returns the markdown, the pick and the largest
    gap in points between the pick's annotated and drawn figures over its arcs."""
    cell = CELLS[name]
    folder = out / name / f"pass{number}"
    bench = BENCH.read_text()
    say(f"{name}: pass {number}, drawing and extracting the previous pick")
    netlist = draw_and_extract(name, previous.sizes, out / name / f"pass{number}_layout")
    annotation = (read_extracted(netlist, name), drawn_plan(previous.sizes))
    candidates, runs = search(name, folder, annotation, previous.sizes)
    found = [candidate.result for candidate in candidates]

    # check ranked candidates on the bench as written, annotated
    def check(result: Result) -> Steps:
        index = found.index(result)
        alias = f"{name}_c{index}"
        entry = (name, alias, annotated_subcircuit(cell, result.sizes, alias, annotation))
        checked = simulate(out / name / f"pass{number}_check{index}", [entry], [result.sizes], bench)[0]
        say(f"{name}: pass {number} candidate #{index} on the bench, annotated, worst skew "
            f"{checked.worst_pct:.2f} %")
        return [((0.0, 0.0, False), checked)]

    choice = pick(found, check)
    predicted = choice.steps[0][1]

    # draw and extract the pick and run the extraction on the bench
    say(f"{name}: pass {number}, drawing and extracting the pick")
    drawn = draw_and_extract(name, choice.result.sizes, out / name / f"pass{number}_pick")
    alias = f"{name}_drawn"
    text = re.sub(rf"\b{re.escape(name)}\b", alias, drawn.read_text())
    confirmed = simulate(out / name / f"pass{number}_confirm", [(name, alias, text)], [choice.result.sizes], bench)[0]
    gap = max(abs(ours.skew_pct - theirs.skew_pct) for ours, theirs in zip(predicted.arcs, confirmed.arcs))
    say(f"{name}: pass {number} pick reads {predicted.worst_pct:.2f} % annotated and {confirmed.worst_pct:.2f} % "
        f"drawn, largest gap {gap:.2f} points")

    # report the pass
    lines = ["", f"## Pass {number}", "",
             f"Every candidate carries the junction areas and wiring capacitance of the previous pick's layout "
             f"(extracted netlist sha256 {digest(netlist)[:16]}). The search ran {len(candidates)} candidates in "
             f"{runs} ngspice runs from the previous pick."]
    if choice.meets:
        lines.append(f"The pick is candidate {found.index(choice.result)}, with {total_width(choice.result.sizes):.2f} um "
                     f"of gate width. On the bench as written it reads {predicted.worst_pct:.2f} % annotated.")
    else:
        lines.append(f"No candidate holds {LIMIT_PCT:g} % annotated. Candidate {found.index(choice.result)} has the "
                     f"fewest extra fingers and then the lowest worst skew.")
    lines += ["", f"The pick was drawn and extracted (sha256 {digest(drawn)[:16]}) and run on the bench.", ""]
    lines += markdown(["arc", "annotated tplh / tphl (ps)", "annotated skew (%)", "drawn tplh / tphl (ps)",
                       "drawn skew (%)"],
                      [[ours.title, f"{picoseconds(ours.tplh)} / {picoseconds(ours.tphl)}", f"{ours.skew_pct:.2f}",
                        f"{picoseconds(theirs.tplh)} / {picoseconds(theirs.tphl)}", f"{theirs.skew_pct:.2f}"]
                       for ours, theirs in zip(predicted.arcs, confirmed.arcs)])
    lines += ["", f"The drawn pick's worst skew is {confirmed.worst_pct:.2f} %, and the largest gap between the two "
                  f"figures of an arc is {gap:.2f} points."]
    lines += ["", *markdown(["device", "previous (um)", "pick (um)"],
                           [[device, f"{previous.sizes[device].count} x {previous.sizes[device].width:.2f}",
                             f"{size.count} x {size.width:.2f}"] for device, size in choice.result.sizes.items()])]
    return lines, choice.result, gap


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="wamul size", description="Skew sizing study of cells at tt.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help=f"cells to size (default: {' '.join(CELLS)})")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing", help="folder of the runs")
    arguments = parser.parse_args(argv)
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
                worst = max(step.worst_pct for _, step in steps)
                say(f"{name}: candidate #{index} with extra capacitance and per finger, worst skew {worst:.2f} %")
                return steps

            choice = pick(found, check)
            chosen = choice.result
            estimate = sites(chosen.sizes)
            where = (f"#{found.index(chosen)} {label(chosen.sizes)}, {columns(chosen.sizes)} columns, "
                     f"about {estimate} sites ({estimate * SITE:.2f} um), worst skew {chosen.worst_pct:.2f} %")

            # report the pick and its arcs
            lines = [table(found)]
            for result, worst in choice.rejected:
                lines.append(f"{name}: #{found.index(result)} passed over, "
                             f"{worst:.2f} % with extra capacitance or per finger")
            if choice.meets:
                lines.append(f"{name}: pick {where}")
            else:
                lines.append(f"{name}: no candidate holds {LIMIT_PCT:g} % with extra capacitance and per finger; "
                             f"fewest sites and lowest worst skew is {where}")
            for arc in chosen.arcs:
                lines.append(f"{name}: pick arc {arc.pin}: tplh {arc.tplh * 1e12:.1f} ps (side {arc.tplh_state}), "
                             f"tphl {arc.tphl * 1e12:.1f} ps (side {arc.tphl_state}), skew {arc.skew_pct:.2f} %")
                if len(arc.states) > 1:
                    for state, tplh, tphl in arc.states:
                        lines.append(f"{name}: pick arc {arc.pin} side {state}: tplh {tplh * 1e12:.1f} ps, "
                                     f"tphl {tphl * 1e12:.1f} ps")
            for (on_output, on_internal, per_finger), result in choice.steps:
                arcs = ", ".join(f"{arc.pin} {arc.tplh * 1e12:.1f}/{arc.tphl * 1e12:.1f} ps {arc.skew_pct:.2f} %"
                                 for arc in result.arcs)
                devices = "one device per finger" if per_finger else "one device per transistor"
                lines.append(f"{name}: pick with {devices}, {on_output * 1e15:g} fF on Y and {on_internal * 1e15:g} fF "
                             f"on each internal node: {arcs}, worst {result.worst_pct:.2f} %")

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
