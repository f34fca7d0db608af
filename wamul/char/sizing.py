# Skew sizing study

from __future__ import annotations

import argparse
import itertools
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import ngspice
from .ngspice import SpiceError, measures, model_library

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


SizingError = SpiceError


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple[str, ...]
    function: Callable[[dict], bool]
    devices: tuple[tuple[str, str, str, str, str], ...]


@dataclass(frozen=True)
class Size:
    fn: int
    wn: float
    fp: int
    wp: float


@dataclass(frozen=True)
class Arc:
    pin: str
    tplh: float
    tplh_state: str
    tphl: float
    tphl_state: str
    states: tuple[tuple[str, float, float], ...] = field(default=(), compare=False)

    @property
    def skew_pct(self) -> float:
        return skew_pct(self.tplh, self.tphl)


@dataclass(frozen=True)
class Result:
    cell: str
    sizes: dict
    arcs: tuple[Arc, ...]
    deck_worst_pct: float

    @property
    def worst_pct(self) -> float:
        return max(arc.skew_pct for arc in self.arcs)


# Device lists give name, drain, gate, source and side. A folded series stack is one
# device of the total width, with its internal node strapped across the fingers.
CELLS = {
    "nand2_1": Cell(
        "nand2_1",
        ("A", "B"),
        lambda level: not (level["A"] and level["B"]),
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
        lambda level: not ((level["A1"] and level["A2"]) or level["B1"]),
        (
            ("XMN1", "Y", "A1", "n1", "n"),
            ("XMN2", "n1", "A2", "VGND", "n"),
            ("XMN3", "Y", "B1", "VGND", "n"),
            ("XMP1", "p1", "A1", "VPWR", "p"),
            ("XMP2", "p1", "A2", "VPWR", "p"),
            ("XMP3", "Y", "B1", "p1", "p"),
        ),
    ),
}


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

def side_states(cell: Cell, pin: str) -> list[str]:
    """Side-input levels, in pin order, under which the pin alone switches the output."""
    others = [name for name in cell.inputs if name != pin]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        level = dict(zip(others, levels))
        if cell.function(level | {pin: 0}) != cell.function(level | {pin: 1}):
            states.append("".join(map(str, levels)))
    return states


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
    ports = {*cell.inputs, "VGND", "VNB", "VPB", "VPWR", "Y"}
    found = []
    for node in sorted({node for device in cell.devices for node in (device[1], device[3])} - ports):
        touching = [device for device in cell.devices if node in (device[1], device[3])]
        if len(touching) == 2 and touching[0][4] == touching[1][4]:
            found.append((touching[0][4], touching[0][2], touching[1][2]))
    return found


def check_sizes(cell: Cell, sizes: dict[str, Size]) -> None:
    """Raise SizingError unless every input of the cell, and nothing else, has a size the layout can draw."""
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


def plan_sizes(cell_name: str, plans: dict) -> dict[str, Size]:
    """Sizes from a cell's entry in wamul.cells.sizes, refusing missing, unknown or garbled keys."""
    if cell_name not in CELLS:
        raise SizingError(f"unknown cell {cell_name}; the study knows {', '.join(CELLS)}")
    if not isinstance(plans, dict):
        raise SizingError(f"{cell_name}: the sizes must map each input to its size, got {plans!r}")
    sizes = {}
    for pin, plan in plans.items():
        if not isinstance(plan, dict) or set(plan) != {"fn", "wn", "fp", "wp"}:
            raise SizingError(f"{cell_name} input {pin}: a size has exactly the keys fn, wn, fp and wp, got {plan!r}")
        sizes[pin] = Size(**plan)
    check_sizes(CELLS[cell_name], sizes)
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


def total_width(sizes: dict[str, Size]) -> float:
    return sum(size.fn * size.wn + size.fp * size.wp for size in sizes.values())


def label(sizes: dict[str, Size]) -> str:
    return " ".join(f"{pin} n{size.fn}x{size.wn:.2f} p{size.fp}x{size.wp:.2f}" for pin, size in sizes.items())


# Netlists

def width(value: float) -> str:
    text = f"{value:.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def subcircuit(cell: Cell, sizes: dict[str, Size], name: str | None = None, per_finger: bool = False) -> str:
    """The cell as a CDL subcircuit, each folded device one transistor of the total width,
    or with per_finger one transistor of the finger width for every finger."""
    check_sizes(cell, sizes)
    lines = [f".subckt {name or cell.name} {' '.join(cell.inputs)} VGND VNB VPB VPWR Y"]
    for device, drain, gate, source, side in cell.devices:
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


def deck(bench: str, entries: list[tuple[str, str, str]]) -> str:
    """A deck of the bench's shared cards and, for each (cell, alias, subcircuit), that cell's
    cards with the cell's name replaced by the alias."""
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
        f".lib {model_library()} {CORNER}",
        ".option seed=1",
        f".temp {TEMPERATURE}",
        f".param vdd={VDD}",
    ]
    parts += [text.rstrip("\n") for _, _, text in entries]
    parts += [card for card in shared if not card.lower().startswith(".tran")]

    # repeat the cell's cards once for each entry
    for cell, alias, _ in entries:
        parts.append(f"* {alias}")
        parts += [re.sub(rf"{re.escape(cell)}(?![0-9a-z])", alias, card, flags=re.I) for card in cards if mentions(card, cell)]
    parts += [card for card in shared if card.lower().startswith(".tran")]
    parts += [f".param vdd={VDD}", ".end"]
    return "\n".join(parts) + "\n"


def owner(name: str, entries: list[tuple[str, str, str]]) -> str:
    """'cell arc PIN' for a measure name, or the cells of the run where the name says nothing."""
    for cell, alias, _ in sorted(entries, key=lambda entry: -len(entry[1])):
        if name.lower().startswith(alias.lower() + "_"):
            rest = name[len(alias) + 1:].split("_")[0]
            pins = {pin.lower(): pin for pin in CELLS[cell].inputs}
            if rest.lower() in pins:
                return f"{cell} ({alias}) arc {pins[rest.lower()]}"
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
        for pin in cell.inputs:
            delays: dict[str, dict[str, float]] = {edge: {} for edge in EDGES}
            for state in side_states(cell, pin):
                for edge in EDGES:
                    name = f"{alias}_{pin}_s{state}_{edge}".lower()
                    where = f"{cell_name} ({alias}) arc {pin}, side state {state}"
                    if name in failed:
                        raise SizingError(f"{where}: the measure {name} failed")
                    if name not in values:
                        raise SizingError(f"{where}: the measure {name} is missing from the log")
                    if values[name] <= 0:
                        raise SizingError(f"{where}: {name} = {values[name]} is not a delay")
                    delays[edge][state] = values[name]
            tplh_state, tplh = slowest(delays["tplh"])
            tphl_state, tphl = slowest(delays["tphl"])
            states = tuple((state, delays["tplh"][state], delays["tphl"][state]) for state in side_states(cell, pin))
            arcs.append(Arc(pin, tplh, tplh_state, tphl, tphl_state, states))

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
        print(f"{cell_name}: run {index + 1} of {len(batches)} done, candidates {first} to {first + len(batch) - 1}, "
              f"lowest worst skew {best:.2f} %", flush=True)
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


def ranking(found: list[Result]) -> list[Result]:
    """Candidates within the aim, then the others within the limit, each group by estimated
    sites and then total gate width."""
    def order(result: Result) -> tuple[int, float]:
        return sites(result.sizes), total_width(result.sizes)

    within_aim = sorted((result for result in found if result.worst_pct <= AIM_PCT), key=order)
    within_limit = sorted((result for result in found if AIM_PCT < result.worst_pct <= LIMIT_PCT), key=order)
    return within_aim + within_limit


def pick(found: list[Result], check: Callable[[Result], Steps]) -> Choice:
    """The first ranked candidate that stays within the limit in every run of its check, trying
    at most ALLOWANCE_TRIES of them. Where none does, the candidate with the fewest sites and
    then the lowest worst skew, marked as not meeting the limit."""
    if not found:
        raise SizingError("no candidate to choose from")
    rejected = []
    for result in ranking(found)[:ALLOWANCE_TRIES]:
        steps = check(result)
        worst = max(step.worst_pct for _, step in steps)
        if worst <= LIMIT_PCT:
            return Choice(result, steps, True, tuple(rejected))
        rejected.append((result, worst))
    fallback = min(found, key=lambda result: (sites(result.sizes), result.worst_pct))
    return Choice(fallback, check(fallback), False, tuple(rejected))


def allowance(cell_name: str, sizes: dict[str, Size], folder: Path) -> Steps:
    """One candidate again, plain, with each allowance of extra capacitance, and with one
    device per finger, in one run."""
    cell = CELLS[cell_name]
    ports = {*cell.inputs, "VGND", "VNB", "VPB", "VPWR", "Y"}
    internal = sorted({node for device in cell.devices for node in (device[1], device[3])} - ports)
    steps = [(*extra, False) for extra in ((0.0, 0.0), *ALLOWANCES)] + [(*extra, True) for extra in PER_FINGER]

    # add the capacitors inside a renamed copy of the subcircuit
    entries = []
    for index, (on_output, on_internal, per_finger) in enumerate(steps):
        alias = f"{cell_name}_w{index}"
        text = subcircuit(cell, sizes, alias, per_finger)
        extra = [f"CW{index}Y Y VGND {on_output:g}"] if on_output else []
        extra += [f"CW{index}{node} {node} VGND {on_internal:g}" for node in internal] if on_internal else []
        entries.append((cell_name, alias, text.replace(".ends", "\n".join([*extra, ".ends"]))))
    found = simulate(folder, entries, [sizes] * len(steps))
    return list(zip(steps, found))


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
            print(f"{name}: {len(GRIDS[name])} candidates at {CORNER}, {VDD} V, {TEMPERATURE} C", flush=True)
            found = study(name, arguments.out)

            # rerun ranked candidates with extra capacitance and per finger until one holds the limit
            def check(result: Result) -> Steps:
                index = found.index(result)
                steps = allowance(name, result.sizes, arguments.out / name / f"allowance{index}")
                worst = max(step.worst_pct for _, step in steps)
                print(f"{name}: candidate #{index} with extra capacitance and per finger, worst skew {worst:.2f} %",
                      flush=True)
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
            print(text, end="", flush=True)
    except SizingError as error:
        print(f"wamul size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
