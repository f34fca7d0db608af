# Liberty characterisation

from __future__ import annotations

import itertools
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..cells.kit import cell_entry
from ..progress import say as say_line
from . import ngspice
from .ngspice import SpiceError


class CharacterisationError(SpiceError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25.0),
    "ss": Corner("ss", "ss", 1.60, 100.0),
    "ff": Corner("ff", "ff", 1.95, -40.0),
}

# Input slews (20 % to 80 %, ns) and loads of a drive-1 cell (pF). Both are denser near the
# origin, where the tables bend, and both hold the skew point of 50 ps and 6 fF.
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.25, 0.6, 1.5)
LOADS = (0.0005, 0.002, 0.006, 0.012, 0.025, 0.05, 0.1)
SKEW_POINT = (0.05, 0.006)
NEAR = 0.05

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
START_NS = 0.5
SETTLE_NS = 8.0
# Leakage is the mean supply current over the last quiet stretch before each input edge.
# A single sample at the edge itself can catch the edge's first step, and a sample after
# long trapezoidal steps can catch ringing; either once read as microamps on mfa_1.
LEAK_NS = 1.0
EDGES = ("rise", "fall")

# ngspice's own step control lets the step grow to 50 ps and misplaces the 20 % and 80 %
# crossings of fast edges by up to 25 %. A dummy source with a corner every 1 ps after an
# edge, spaced at 5 % of the time since the edge later on, forces time points where the
# outputs move. Against a 1 ps step this stays within 1.1 ps and 0.6 % on nand2_1.
STEP_PS = 1.0
LARGEST_STEP_PS = 200.0
TICK_SHARE = 0.05


@dataclass(frozen=True)
class Arc:
    """One timing group: an input, an output and a sense, with the side states that give it."""
    cell: str
    pin: str
    output: str
    sense: str
    states: tuple[tuple[tuple[str, int], ...], ...]
    outputs: tuple[str, ...]

    @property
    def label(self) -> str:
        return f"{self.pin}->{self.output} {self.sense}"


@dataclass
class Point:
    delay: dict[str, float]
    slew: dict[str, float]
    energy: dict[str, float]
    charge: dict[str, float]


@dataclass
class ArcResult:
    arc: Arc
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    delay: dict[str, list[list[float]]]
    slew: dict[str, list[list[float]]]
    energy: dict[str, list[list[float]]]
    chosen: dict[str, list[list[str]]]
    booked: dict[str, str] = field(default_factory=dict)


@dataclass
class CellResult:
    cell: str
    corner: Corner
    area: float
    arcs: list[ArcResult]
    capacitance: dict[str, tuple[float, float]]
    leakage: dict[str, float]
    batches: int = 0
    seconds: float = 0.0
    silent: list[SilentResult] = field(default_factory=list)


# Functions and side states

def evaluate(expression: str, levels: dict[str, int]) -> int:
    """Value of a Liberty function such as '!((A1&A2)|B1)' at the given input levels."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(text, {"__builtins__": {}}, dict(levels))))


def state_label(state: tuple[tuple[str, int], ...]) -> str:
    return "s" + "".join(str(level) for _, level in state) if state else "s"


def when(state: tuple[tuple[str, int], ...]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def pins(cell: str) -> tuple[tuple[str, ...], dict[str, str]]:
    """Inputs and output functions of a library cell from the catalog, or of a kit cell from the kit table."""
    found = cell_entry(cell)
    return found.inputs, dict(found.function)


def arcs(cell: str, inputs: tuple[str, ...] | None = None, functions: dict[str, str] | None = None) -> list[Arc]:
    """Every timing group of a cell, in pin order, each with its sensitising side states."""
    found = []
    if inputs is None or functions is None:
        inputs, functions = pins(cell)
    if not functions:
        raise CharacterisationError(f"{cell}: the catalog gives no function to characterise")
    outputs = tuple(functions)
    for output in outputs:
        function = functions[output]
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            senses: dict[str, list] = {"negative_unate": [], "positive_unate": []}
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, levels))
                low = evaluate(function, dict(state) | {pin: 0})
                high = evaluate(function, dict(state) | {pin: 1})
                if low != high:
                    senses["positive_unate" if high else "negative_unate"].append(state)
            for sense, states in senses.items():
                if states:
                    found.append(Arc(cell, pin, output, sense, tuple(states), outputs))
    return found


def switching(arc: Arc, state) -> tuple[str, ...]:
    """The outputs that an edge of the arc's pin switches in the given side state."""
    _, functions = pins(arc.cell)
    levels = dict(state)
    return tuple(output for output in arc.outputs
                 if evaluate(functions[output], levels | {arc.pin: 0}) != evaluate(functions[output], levels | {arc.pin: 1}))


@dataclass(frozen=True)
class Silent:
    """An input pin with the side states in which its edges switch no output."""
    cell: str
    pin: str
    states: tuple[tuple[tuple[str, int], ...], ...]
    outputs: tuple[str, ...]


@dataclass
class SilentResult:
    """Supply energy (J) of a pin's silent edges over SLEWS, for each side state and edge."""
    silent: Silent
    slews: tuple[float, ...]
    energy: dict[tuple, dict[str, list[float]]]
    seconds: float = 0.0


def silent_pins(cell: str, inputs: tuple[str, ...] | None = None,
                functions: dict[str, str] | None = None) -> list[Silent]:
    """Every input pin that has side states in which no output follows it, in pin order."""
    if inputs is None or functions is None:
        inputs, functions = pins(cell)
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        states = []
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = tuple(zip(others, levels))
            if all(evaluate(function, dict(state) | {pin: 0}) == evaluate(function, dict(state) | {pin: 1})
                   for function in functions.values()):
                states.append(state)
        if states:
            found.append(Silent(cell, pin, tuple(states), tuple(functions)))
    return found


def directions(arc: Arc) -> tuple[str, str]:
    """The output edges that follow the rising and then the falling input."""
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def drive(cell: str) -> int:
    suffix = cell.rsplit("_", 1)[-1]
    return int(suffix) if suffix.isdigit() else 1


def loads(cell: str) -> tuple[float, ...]:
    return tuple(round(load * drive(cell), 6) for load in LOADS)


def probe_points(cell: str) -> list[tuple[float, float]]:
    """The table corners and the skew point."""
    cell_loads = loads(cell)
    corners = [(slew, load) for slew in (SLEWS[0], SLEWS[-1]) for load in (cell_loads[0], cell_loads[-1])]
    return corners + [(SKEW_POINT[0], SKEW_POINT[1] * drive(cell))]


def grid_points(cell: str) -> list[tuple[float, float]]:
    return [(slew, load) for slew in SLEWS for load in loads(cell)]


# Decks

def netlist_ports(path: Path, cell: str) -> list[str]:
    try:
        text = path.read_text()
    except OSError:
        raise CharacterisationError(f"{cell}: no extracted netlist at {path}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise CharacterisationError(f"{cell}: {path} has no .subckt {cell}")


def instance_nodes(arc: Arc, levels: dict[str, int], order: list[str], index: int) -> dict[str, str]:
    """The node on each port of copy number index: its own supply, input and load, with the
    side inputs on the rails."""
    nodes = {"VPWR": f"vdd{index}", "VPB": f"vdd{index}", "VGND": "0", "VNB": "0", arc.pin: f"in{index}"}
    nodes |= {pin: ("high" if level else "0") for pin, level in levels.items()}
    nodes |= {output: f"out{index}" if output == arc.output else f"other{index}_{output}" for output in arc.outputs}
    missing = [port for port in order if port not in nodes]
    if missing:
        raise CharacterisationError(f"{arc.cell}: the netlist has ports {' '.join(missing)} that the catalog lacks")
    return nodes


def window(slews: list[float]) -> tuple[float, float, float]:
    """Start of the first input edge, start of the second and the end of the run, in ns."""
    ramp = max(slews) / (SLEW_HIGH - SLEW_LOW)
    second = START_NS + ramp + SETTLE_NS
    return START_NS, second, second + ramp + SETTLE_NS


def ticks(edges: list[float], end: float) -> list[float]:
    """Times (ns) of the forced time points after each input edge."""
    found = []
    for start, stop in zip(edges, edges[1:] + [end]):
        time_ns = start
        while time_ns < stop:
            found.append(round(time_ns, 6))
            time_ns += max(STEP_PS * 1e-3, TICK_SHARE * (time_ns - start))
    return sorted(set(found))


def transient(edges: list[float], end: float) -> list[str]:
    corners = " ".join(f"{time_ns:g}n 0" for time_ns in ticks(edges, end))
    # Run 10 ps past the last measure, so that rounding never puts it beyond the final point.
    return [f"vtick tick 0 pwl(0 0 {corners})", f".tran {STEP_PS:g}p {end + 0.01:g}n 0 {LARGEST_STEP_PS:g}p"]


def arc_deck(arc: Arc, state, points, corner: Corner, netlist: Path) -> str:
    """One transient with a copy of the cell for each point, each with its own input edge, supply
    and load. The input rises at the first edge and falls at the second."""
    vdd = corner.vdd
    order = netlist_ports(netlist, arc.cell)
    levels = dict(state)
    first, second, end = window([slew for slew, _ in points])
    output_first, output_second = directions(arc)
    lines = [
        f"* wamul char {arc.cell} {corner.name} {arc.label} side {state_label(state)}",
        *ngspice.model_section(corner.process),
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f"vhigh high 0 {vdd:g}",
    ]
    for index, (slew, load) in enumerate(points):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        nodes = instance_nodes(arc, levels, order, index)
        lines += [
            f"* point {index}: slew {slew:g} ns, load {load:g} pF",
            f"vdd{index} vdd{index} 0 {vdd:g}",
            f"vin{index} in{index} 0 pwl(0 0 {first:g}n 0 {first + ramp:.6g}n {vdd:g} {second:g}n {vdd:g} "
            f"{second + ramp:.6g}n 0)",
            f"x{index} {' '.join(nodes[port] for port in order)} {arc.cell}",
            f"cload{index} out{index} 0 {load:g}p",
        ]
        half, low, high = 0.5 * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
        for edge, direction, start, stop in (("first", output_first, first, second), ("second", output_second, second, end)):
            trigger = "rise" if edge == "first" else "fall"
            delay = f"td={start - 0.001:g}n"
            lines.append(f".meas tran p{index}_{direction}_delay trig v(in{index}) val={half:g} {trigger}=1 {delay} "
                         f"targ v(out{index}) val={half:g} {direction}=1 {delay}")
            if direction == "rise":
                lines.append(f".meas tran p{index}_rise_slew trig v(out{index}) val={low:g} rise=1 {delay} "
                             f"targ v(out{index}) val={high:g} rise=1 {delay}")
            else:
                lines.append(f".meas tran p{index}_fall_slew trig v(out{index}) val={high:g} fall=1 {delay} "
                             f"targ v(out{index}) val={low:g} fall=1 {delay}")
            lines += [
                f".meas tran p{index}_{direction}_supply integ i(vdd{index}) from={start:g}n to={stop:g}n",
                f".meas tran p{index}_{edge}_input integ i(vin{index}) from={start:g}n to={stop:g}n",
                f".meas tran p{index}_{edge}_settled find v(out{index}) at={stop:g}n",
                f".meas tran p{index}_{edge}_leak avg i(vdd{index}) from={stop - LEAK_NS:g}n to={stop - 0.01:g}n",
            ]
        lines.append(f".meas tran p{index}_start_leak avg i(vdd{index}) from={first - 0.4:g}n to={first - 0.01:g}n")
    lines += [*transient([first, second], end), ".end"]
    return "\n".join(lines) + "\n"


def check_settled(settled: float, direction: str, vdd: float, where: str) -> None:
    """Refuse an output that has not reached its rail before the next edge."""
    target = vdd if direction == "rise" else 0.0
    if abs(settled - target) > 0.05 * vdd:
        raise CharacterisationError(f"the output is at {settled:.3f} V, not at its rail, {where}")


def check_edge(delay: float, slew: float, input_slew: float, direction: str, where: str) -> None:
    """Refuse an output crossing before its input edge began, or an output slew that is not positive.

    A fast gate under a slow input can cross 50 % ahead of its input (the kit's inv_1 does at 1.5 ns
    and 0.5 fF), so a negative delay is kept down to half the input ramp."""
    earliest = -0.5 * input_slew / (SLEW_HIGH - SLEW_LOW) * 1e-9
    if delay <= earliest or slew <= 0:
        raise CharacterisationError(f"{direction} delay {delay:g} s or slew {slew:g} s is out of range: the delay must "
                                    f"exceed {earliest:g} s, when the input edge starts, and the slew must be "
                                    f"positive {where}")


def edge_energy(supply_charge: float, leak_current: float, span_ns: float, load: float, direction: str,
                vdd: float) -> float:
    """Energy (J) drawn from the supply over an edge's span, less leakage and, where the output
    rises, the load's C V^2."""
    stored = load * 1e-12 * vdd * vdd if direction == "rise" else 0.0
    return -supply_charge * vdd - leak_current * vdd * span_ns * 1e-9 - stored


def read_points(log: str, arc: Arc, state, points, corner: Corner) -> list[Point]:
    """Delays, slews, energies and input charges of each point of one run."""
    values, failed = ngspice.measures(log)
    first, second, end = window([slew for slew, _ in points])
    vdd = corner.vdd
    found = []
    for index, (slew, load) in enumerate(points):
        def value(name: str) -> float:
            key = f"p{index}_{name}"
            if key in failed or key not in values:
                raise CharacterisationError(f"the measure {key} found nothing (slew {slew:g} ns, load {load:g} pF)")
            return values[key]

        for edge, direction in zip(("first", "second"), directions(arc)):
            check_settled(value(f"{edge}_settled"), direction, vdd,
                          f"{SETTLE_NS:g} ns after the {edge} edge (slew {slew:g} ns, load {load:g} pF)")

        leak = {"first": -0.5 * (value("start_leak") + value("first_leak")),
                "second": -0.5 * (value("first_leak") + value("second_leak"))}
        span = {"first": second - first, "second": end - second}
        delay, edge_slew, energy, charge = {}, {}, {}, {}
        for edge, direction in zip(("first", "second"), directions(arc)):
            delay[direction] = value(f"{direction}_delay")
            edge_slew[direction] = value(f"{direction}_slew")
            check_edge(delay[direction], edge_slew[direction], slew, direction, f"(slew {slew:g} ns, load {load:g} pF)")
            energy[direction] = edge_energy(value(f"{direction}_supply"), leak[edge], span[edge], load, direction, vdd)
            input_charge = value(f"{edge}_input")
            charge["rise" if edge == "first" else "fall"] = -input_charge if edge == "first" else input_charge
        found.append(Point(delay, edge_slew, energy, charge))
    return found


# Grid runs

# A grid batch runs every point as a transient of its own in one ngspice process, with forced
# time points from each input edge to past its output edge, placed by the probes, and the step
# free to grow in the holds between. One transient shared by all points steps every copy at the
# pace of the fastest edge and took five to ten times as long. A point whose crossings fall
# outside its windows is run again in a shared transient.
FINE_TICKS = 9
WINDOW_SLEWS = 2.0
WINDOW_DELAY = 0.35
# Points forced between the start of the input edge and the output's window. Without them a slow
# input ramp took 200 ps steps while the nodes inside series stacks charged, and ama1_1's SUM fell
# 21 ps early at 250 ps and 0.5 fF.
LEAD_TICKS = 20
# ngspice's alter keeps a vector of up to 998 values and silently drops a longer one, which leaves
# a pwl source at its old corners, so each source takes at most this many forced points.
TICKS_PER_SOURCE = 400
# Each span runs on for at least this many output slews past the predicted crossing. A slow
# edge that was still moving when its span ended put its tail current into the leakage measure,
# which is subtracted over the whole span, and gave ama1_1 COUT<-B at ss and 0.1 pF a negative
# rise energy (-0.7 fJ against 5.6 fJ at 50 fF).
SETTLE_SLEWS = 6.0
MEASURE_NAME = re.compile(r"p\d+_\w+", re.I)


@dataclass(frozen=True)
class Schedule:
    """Input edges, end and fine windows (ns) of one point's own transient."""
    slew: float
    load: float
    edges: tuple[float, float]
    end: float
    windows: tuple[tuple[float, float], tuple[float, float]]
    ticks: tuple[float, ...]


def guess(probes: dict[tuple[float, float], Point], slew: float, load: float) -> tuple[dict, dict]:
    """Delay and slew (s) of each output edge, bilinear between the four probed table corners."""
    slews = sorted({key[0] for key in probes})
    loads_probed = sorted({key[1] for key in probes})
    low_slew, high_slew, low_load, high_load = slews[0], slews[-1], loads_probed[0], loads_probed[-1]
    corners = [(low_slew, low_load), (low_slew, high_load), (high_slew, low_load), (high_slew, high_load)]
    if any(corner not in probes for corner in corners) or low_slew == high_slew or low_load == high_load:
        raise CharacterisationError(f"the probes {sorted(probes)} do not span the table")
    across = (slew - low_slew) / (high_slew - low_slew)
    down = (load - low_load) / (high_load - low_load)
    weights = [(1 - across) * (1 - down), (1 - across) * down, across * (1 - down), across * down]
    delay = {edge: sum(weight * probes[corner].delay[edge] for weight, corner in zip(weights, corners)) for edge in EDGES}
    edge_slew = {edge: sum(weight * probes[corner].slew[edge] for weight, corner in zip(weights, corners))
                 for edge in EDGES}
    return delay, edge_slew


def schedule(arc: Arc, slew: float, load: float, delay: dict, edge_slew: dict) -> Schedule:
    """Edges at least SETTLE_NS apart, as in a shared transient, and SETTLE_SLEWS output slews past
    the predicted crossing, and a window around each predicted output edge, padded by slews and by a
    share of the delay. Points are forced in each window and, more sparsely, from the input edge to
    the window."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    edges, windows, ticks = [], [], []
    start = START_NS
    for direction in directions(arc):
        predicted, width = delay[direction] * 1e9, edge_slew[direction] * 1e9
        crossing = start + ramp / 2 + predicted
        half = WINDOW_SLEWS * width + WINDOW_DELAY * abs(predicted)
        low, high = max(start, crossing - half), crossing + half
        lead = max(STEP_PS * 1e-3, (low - start) / LEAD_TICKS)
        ticks += [round(start + index * lead, 6) for index in range(int((low - start) / lead))]
        spacing = max(STEP_PS * 1e-3, width / FINE_TICKS)
        count = int((high - low) / spacing) + 1
        ticks += [round(low + index * spacing, 6) for index in range(count + 1)]
        edges.append(start)
        windows.append((low, high))
        start = max(start + ramp + SETTLE_NS, high, crossing + SETTLE_SLEWS * width)
    return Schedule(slew, load, tuple(edges), start, tuple(windows), tuple(sorted(set(ticks))))


def grid_deck(arc: Arc, state, schedules: list[Schedule], corner: Corner, netlist: Path) -> str:
    """One copy of the cell, altered and run once for each point in a .control block."""
    vdd = corner.vdd
    order = netlist_ports(netlist, arc.cell)
    nodes = instance_nodes(arc, dict(state), order, 0)
    half, low, high = 0.5 * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    sources = max(-(-len(plan.ticks) // TICKS_PER_SOURCE) for plan in schedules)
    lines = [
        f"* wamul char {arc.cell} {corner.name} {arc.label} side {state_label(state)}, one transient per point",
        *ngspice.model_section(corner.process),
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f"vhigh high 0 {vdd:g}",
        f"vdd0 vdd0 0 {vdd:g}",
        "vin0 in0 0 pwl(0 0 1n 0)",
        f"x0 {' '.join(nodes[port] for port in order)} {arc.cell}",
        "cload0 out0 0 1f",
        *(f"vtick{number} tick{number} 0 pwl(0 0 1n 0)" for number in range(sources)),
        ".control",
    ]
    for index, plan in enumerate(schedules):
        ramp = plan.slew / (SLEW_HIGH - SLEW_LOW)
        first, second = plan.edges
        lines += [
            f"* point {index}: slew {plan.slew:g} ns, load {plan.load:g} pF",
            f"alter cload0 = {plan.load:g}p",
            f"alter @vin0[pwl] = [ 0 0 {first:g}n 0 {first + ramp:.6g}n {vdd:g} {second:.6g}n {vdd:g} "
            f"{second + ramp:.6g}n 0 ]",
        ]

        # deal the forced points out over the sources in turn
        for number in range(sources):
            corners = " ".join(f"{time_ns:g}n 0" for time_ns in plan.ticks[number::sources])
            lines.append(f"alter @vtick{number}[pwl] = [ 0 0 {corners} ]")
        lines.append(f"tran {STEP_PS:g}p {plan.end + 0.01:.6g}n 0 {LARGEST_STEP_PS:g}p")
        for edge, direction, start, stop in (("first", directions(arc)[0], first, second),
                                             ("second", directions(arc)[1], second, plan.end)):
            after = f"td={start - 0.001:.6g}n"
            for share, level in (("20", low), ("50", half), ("80", high)):
                lines.append(f"meas tran p{index}_{direction}_at{share} when v(out0)={level:g} {direction}=1 {after}")
            lines += [
                f"meas tran p{index}_{direction}_supply integ i(vdd0) from={start:.6g}n to={stop:.6g}n",
                f"meas tran p{index}_{edge}_input integ i(vin0) from={start:.6g}n to={stop:.6g}n",
                f"meas tran p{index}_{edge}_settled find v(out0) at={stop:.6g}n",
                f"meas tran p{index}_{edge}_leak avg i(vdd0) from={stop - LEAK_NS:.6g}n to={stop - 0.01:.6g}n",
            ]
        lines += [f"meas tran p{index}_start_leak avg i(vdd0) from={first - 0.4:.6g}n to={first - 0.01:.6g}n",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_grid(log: str, arc: Arc, schedules: list[Schedule], corner: Corner) -> list[Point | None]:
    """Each point's figures, or None where a crossing fell outside its window."""
    values, failed = ngspice.control_measures(log, MEASURE_NAME)
    vdd = corner.vdd
    found: list[Point | None] = []
    for index, plan in enumerate(schedules):
        def value(name: str) -> float:
            key = f"p{index}_{name}"
            if key in failed or key not in values:
                raise CharacterisationError(f"the measure {key} found nothing (slew {plan.slew:g} ns, "
                                            f"load {plan.load:g} pF)")
            return values[key]

        ramp = plan.slew / (SLEW_HIGH - SLEW_LOW)
        spans = (plan.edges[1] - plan.edges[0], plan.end - plan.edges[1])
        leaks = (-0.5 * (value("start_leak") + value("first_leak")), -0.5 * (value("first_leak") + value("second_leak")))
        delay, edge_slew, energy, charge = {}, {}, {}, {}
        inside = True
        for number, (edge, direction) in enumerate(zip(("first", "second"), directions(arc))):
            check_settled(value(f"{edge}_settled"), direction, vdd,
                          f"before the {'next' if edge == 'first' else 'end'} edge (slew {plan.slew:g} ns, "
                          f"load {plan.load:g} pF)")

            # take delay and slew from the crossings, which must lie in the fine window
            times = [value(f"{direction}_at{share}") for share in ("20", "50", "80")]
            low, high = plan.windows[number]
            inside = inside and all(low * 1e-9 <= time_s <= high * 1e-9 for time_s in times)
            delay[direction] = times[1] - (plan.edges[number] + ramp / 2) * 1e-9
            edge_slew[direction] = abs(times[2] - times[0])
            check_edge(delay[direction], edge_slew[direction], plan.slew, direction,
                       f"(slew {plan.slew:g} ns, load {plan.load:g} pF)")

            energy[direction] = edge_energy(value(f"{direction}_supply"), leaks[number], spans[number], plan.load,
                                            direction, vdd)
            input_charge = value(f"{edge}_input")
            charge["rise" if edge == "first" else "fall"] = -input_charge if edge == "first" else input_charge
        found.append(Point(delay, edge_slew, energy, charge) if inside else None)
    return found


def simulate_grid(arc: Arc, state, points, probes: dict[tuple[float, float], Point], corner: Corner,
                  netlist: Path, folder: Path) -> tuple[list[Point], int]:
    """The points each in a transient of their own, and those whose crossings left their windows
    again in one shared transient. Also returns how many were run again."""
    schedules = [schedule(arc, slew, load, *guess(probes, slew, load)) for slew, load in points]
    log = ngspice.run(folder, grid_deck(arc, state, schedules, corner, netlist))
    found = read_grid(log, arc, schedules, corner)
    again = [index for index, point in enumerate(found) if point is None]
    if again:
        redone = simulate(arc, state, [points[index] for index in again], corner, netlist, folder / "again")
        for index, point in zip(again, redone):
            found[index] = point
    return found, len(again)


def leakage_deck(cell: str, corner: Corner, netlist: Path, inputs: tuple[str, ...] | None = None,
                 outputs: tuple[str, ...] | None = None) -> tuple[str, list[dict[str, int]]]:
    """A copy of the cell for every input state, each with its own supply."""
    if inputs is None or outputs is None:
        inputs, functions = pins(cell)
        outputs = tuple(functions)
    order = netlist_ports(netlist, cell)
    vectors = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    lines = [f"* wamul char {cell} {corner.name} leakage", *ngspice.model_section(corner.process),
             f".include {netlist}", f".temp {corner.temp:g}", f"vhigh high 0 {corner.vdd:g}"]
    for index, vector in enumerate(vectors):
        nodes = {"VPWR": f"vdd{index}", "VPB": f"vdd{index}", "VGND": "0", "VNB": "0"}
        nodes |= {pin: ("high" if level else "0") for pin, level in vector.items()}
        nodes |= {output: f"out{index}_{output}" for output in outputs}
        lines += [f"vdd{index} vdd{index} 0 {corner.vdd:g}", f"x{index} {' '.join(nodes[port] for port in order)} {cell}",
                  f".meas tran leak{index} find i(vdd{index}) at=2n"]
    # Lower gmin, because at its default of 1e-12 S the conductance that ngspice puts across
    # every junction carries up to 400 times the devices' own leakage.
    lines += [".option gmin=1e-15", ".tran 10p 2n", ".end"]
    return "\n".join(lines) + "\n", vectors


def simulate_leakage(cell: str, corner: Corner, netlist: Path, folder: Path, inputs: tuple[str, ...] | None = None,
                     outputs: tuple[str, ...] | None = None) -> dict[str, float]:
    """Leakage power (nW) of every input state, keyed by its Liberty condition."""
    deck, vectors = leakage_deck(cell, corner, netlist, inputs, outputs)
    values, failed = ngspice.measures(ngspice.run(folder, deck))
    found = {}
    for index, vector in enumerate(vectors):
        key = f"leak{index}"
        if key in failed or key not in values:
            raise CharacterisationError(f"the measure {key} found nothing")
        found[when(tuple(vector.items()))] = -values[key] * corner.vdd * 1e9
    return found


def simulate(arc: Arc, state, points, corner: Corner, netlist: Path, folder: Path) -> list[Point]:
    """One transient of the arc in one side state over the given points, in its own folder."""
    log = ngspice.run(folder, arc_deck(arc, state, points, corner, netlist))
    return read_points(log, arc, state, points, corner)


# Silent edges

# An input edge that switches no output still moves internal nodes. Each edge is measured from a
# DC start with the input at its starting level, as a lone edge in a testbench would be. A node
# that floats while the input is at one level starts at its DC level, not where an earlier edge
# left it, and on aoi21_1 (B1 with A1&A2) that is about 5 fJ on the falling edge. Every side
# state, slew and edge gets its own copy of the cell and supply in one transient, with every
# output loaded as at the skew point.
SILENT_NAME = "q"


def silent_copies(silent: Silent) -> list[tuple[tuple, float, str]]:
    return [(state, slew, edge) for state in silent.states for slew in SLEWS for edge in EDGES]


def silent_window() -> tuple[float, float]:
    """Start of the input edge and the end of the run, in ns."""
    first, _, _ = window(list(SLEWS))
    return first, first + max(SLEWS) / (SLEW_HIGH - SLEW_LOW) + SETTLE_NS


def rails(silent: Silent, state) -> dict[str, str]:
    """The rail, high or low, that each output holds in a side state of a silent pin."""
    _, functions = pins(silent.cell)
    levels = dict(state) | {silent.pin: 0}
    return {output: "high" if evaluate(functions[output], levels) else "low" for output in silent.outputs}


def silent_deck(silent: Silent, corner: Corner, netlist: Path) -> str:
    vdd = corner.vdd
    order = netlist_ports(netlist, silent.cell)
    load = SKEW_POINT[1] * drive(silent.cell)
    first, end = silent_window()
    lines = [
        f"* wamul char {silent.cell} {corner.name} silent edges of {silent.pin}",
        *ngspice.model_section(corner.process),
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f"vhigh high 0 {vdd:g}",
    ]

    # one copy per side state, slew and edge
    for index, (state, slew, edge) in enumerate(silent_copies(silent)):
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        start, stop = (0, vdd) if edge == "rise" else (vdd, 0)
        name = f"{SILENT_NAME}{index}"
        nodes = {"VPWR": f"vdd{index}", "VPB": f"vdd{index}", "VGND": "0", "VNB": "0", silent.pin: f"in{index}"}
        nodes |= {pin: ("high" if level else "0") for pin, level in state}
        nodes |= {output: f"out{index}_{output}" for output in silent.outputs}
        missing = [port for port in order if port not in nodes]
        if missing:
            raise CharacterisationError(f"{silent.cell}: the netlist has ports {' '.join(missing)} that the "
                                        f"catalog lacks")
        lines += [
            f"* copy {index}: side {state_label(state)}, slew {slew:g} ns, {edge}",
            f"vdd{index} vdd{index} 0 {vdd:g}",
            f"vin{index} in{index} 0 pwl(0 {start:g} {first:g}n {start:g} {first + ramp:.6g}n {stop:g})",
            f"x{index} {' '.join(nodes[port] for port in order)} {silent.cell}",
        ]
        lines += [f"cload{index}_{output} out{index}_{output} 0 {load:g}p" for output in silent.outputs]
        lines += [
            f".meas tran {name}_supply integ i(vdd{index}) from={first:g}n to={end:g}n",
            f".meas tran {name}_start_leak avg i(vdd{index}) from={first - 0.4:g}n to={first - 0.01:g}n",
            f".meas tran {name}_end_leak avg i(vdd{index}) from={end - LEAK_NS:g}n to={end - 0.01:g}n",
        ]

        # name each output check by the rail it must hold
        lines += [f".meas tran {name}_{output}_{rail} find v(out{index}_{output}) at={end:g}n"
                  for output, rail in rails(silent, state).items()]
    lines += [*transient([first], end), ".end"]
    return "\n".join(lines) + "\n"


def read_silent(log: str, silent: Silent, corner: Corner) -> dict[tuple, dict[str, list[float]]]:
    """Energy (J) of the rising and the falling edge of each side state and slew, less leakage."""
    values, failed = ngspice.measures(log)
    vdd = corner.vdd
    first, end = silent_window()

    def value(name: str, where: str) -> float:
        key = name.lower()
        if key in failed or key not in values:
            raise CharacterisationError(f"the measure {key} found nothing {where}")
        return values[key]

    found: dict[tuple, dict[str, list[float]]] = {state: {"rise": [], "fall": []} for state in silent.states}
    for index, (state, slew, edge) in enumerate(silent_copies(silent)):
        where = f"(side {state_label(state)}, slew {slew:g} ns, {edge})"
        name = f"{SILENT_NAME}{index}"

        # refuse an output that left its rail
        for output, rail in rails(silent, state).items():
            check_settled(value(f"{name}_{output}_{rail}", where), "rise" if rail == "high" else "fall",
                          vdd, f"on {output} after the {edge} silent edge of {silent.pin} {where}")

        leak = -0.5 * (value(f"{name}_start_leak", where) + value(f"{name}_end_leak", where))
        found[state][edge].append(edge_energy(value(f"{name}_supply", where), leak, end - first, 0.0, edge, vdd))
    return found


def simulate_silent(silent: Silent, corner: Corner, netlist: Path, folder: Path) -> SilentResult:
    started = time.monotonic()
    log = ngspice.run(folder, silent_deck(silent, corner, netlist))
    return SilentResult(silent, SLEWS, read_silent(log, silent, corner), time.monotonic() - started)


# Run plan

@dataclass(frozen=True)
class Batch:
    arc: Arc | None
    state: tuple
    points: tuple
    kind: str
    probes: dict = field(default_factory=dict, compare=False)
    silent: Silent | None = None

    def name(self) -> str:
        if self.silent is not None:
            return f"{self.silent.pin}_silent"
        if self.arc is None:
            return "leakage"
        return f"{self.arc.pin}_{self.arc.output}_{self.arc.sense.split('_')[0]}_{state_label(self.state)}_{self.kind}"


def near_states(probes: dict[tuple, list[Point]]) -> list[tuple]:
    """States that are the slowest, or within NEAR of the slowest, for some edge at some probe point."""
    kept = []
    count = len(next(iter(probes.values())))
    for index in range(count):
        for edge in EDGES:
            delays = {state: points[index].delay[edge] for state, points in probes.items()}
            slowest = max(delays.values())
            for state, value in delays.items():
                if value >= (1.0 - NEAR) * slowest and state not in kept:
                    kept.append(state)
    return [state for state in probes if state in kept]


def combine(arc: Arc, grids: dict[tuple, list[Point]], slews, cell_loads) -> ArcResult:
    """Delay and slew at each table point from the slowest state at that point, for each output edge.

    Energy is booked differently, because OpenSTA charges every output toggle with its own internal
    power table. Each edge's whole energy table comes from the one state that is slowest at the skew
    point, so no table jumps where the slowest state changes, and is divided among the outputs that
    the input edge switches in that state, so an edge that switches both outputs is counted once."""
    tables = {what: {edge: [] for edge in EDGES} for what in ("delay", "slew", "chosen")}
    for row, _ in enumerate(slews):
        rows = {what: {edge: [] for edge in EDGES} for what in tables}
        for column, _ in enumerate(cell_loads):
            index = row * len(cell_loads) + column
            for edge in EDGES:
                state = max(grids, key=lambda key: grids[key][index].delay[edge])
                point = grids[state][index]
                rows["delay"][edge].append(point.delay[edge])
                rows["slew"][edge].append(point.slew[edge])
                rows["chosen"][edge].append(state_label(state))
        for what in tables:
            for edge in EDGES:
                tables[what][edge].append(rows[what][edge])

    # book each edge's energy from the state slowest at the skew point
    skew = (SKEW_POINT[0], round(SKEW_POINT[1] * drive(arc.cell), 6))
    if skew[0] not in slews or skew[1] not in cell_loads:
        raise CharacterisationError(f"{arc.cell} {arc.label}: the table does not hold the skew point "
                                    f"{skew[0]:g} ns, {skew[1]:g} pF")
    skew_index = list(slews).index(skew[0]) * len(cell_loads) + list(cell_loads).index(skew[1])
    energy, booked = {}, {}
    for edge in EDGES:
        state = max(grids, key=lambda key: grids[key][skew_index].delay[edge])
        outputs = switching(arc, state)
        if arc.output not in outputs:
            raise CharacterisationError(f"{arc.cell} {arc.label}: side state {state_label(state)} does not "
                                        f"switch {arc.output}")
        energy[edge] = [[grids[state][row * len(cell_loads) + column].energy[edge] / len(outputs)
                         for column, _ in enumerate(cell_loads)] for row, _ in enumerate(slews)]
        booked[edge] = f"{state_label(state)} shared by {' '.join(outputs)}"
    return ArcResult(arc, tuple(slews), tuple(cell_loads), tables["delay"], tables["slew"], energy,
                     tables["chosen"], booked)


def workers() -> int:
    return len(os.sched_getaffinity(0))


class Runner:
    """Runs batches in a pool, one ngspice process each, in a run folder of its own."""

    def __init__(self, cell: str, corner: Corner, netlist: Path, folder: Path, pool: ThreadPoolExecutor, say):
        self.cell, self.corner, self.netlist, self.folder, self.pool, self.say = cell, corner, netlist, folder, pool, say
        self.count = 0

    def where(self, batch: Batch) -> str:
        if batch.silent is not None:
            return f"{self.cell} {self.corner.name} silent edges of {batch.silent.pin}"
        if batch.arc is None:
            return f"{self.cell} {self.corner.name} leakage"
        return f"{self.cell} {self.corner.name} arc {batch.arc.label} side {state_label(batch.state)}"

    def run(self, batch: Batch):
        started = time.monotonic()
        try:
            if batch.silent is not None:
                result = simulate_silent(batch.silent, self.corner, self.netlist, self.folder / batch.name())
            elif batch.arc is None:
                result = simulate_leakage(self.cell, self.corner, self.netlist, self.folder / batch.name())
            elif batch.kind == "grid":
                result, again = simulate_grid(batch.arc, batch.state, batch.points, batch.probes, self.corner,
                                              self.netlist, self.folder / batch.name())
            else:
                result = simulate(batch.arc, batch.state, batch.points, self.corner, self.netlist,
                                  self.folder / batch.name())
        except SpiceError as error:
            raise CharacterisationError(f"{self.where(batch)}: {error}") from None
        self.count += 1
        points = len(silent_copies(batch.silent)) if batch.silent is not None else len(batch.points) or "all"
        self.say(f"wamul char: {self.where(batch)}, {batch.kind}, {points} points "
                 f"in {time.monotonic() - started:.1f} s")
        if batch.kind == "grid" and again:
            self.say(f"wamul char: {self.where(batch)}: {again} of {len(batch.points)} points left their windows "
                     f"and ran again in a shared transient")
        return result

    def map(self, batches: list[Batch]) -> list:
        return list(self.pool.map(self.run, batches))


def characterise(cell: str, corner: Corner, netlist: Path, folder: Path, area: float,
                 pool: ThreadPoolExecutor, say=say_line) -> CellResult:
    """Every arc of one cell at one corner, by the run plan: each side state at the probes,
    and the slowest states, with those within NEAR of them, over the whole grid, each point
    in a transient of its own placed by the probes."""
    started = time.monotonic()
    if not netlist.is_file():
        raise CharacterisationError(f"{cell} {corner.name}: no extracted netlist at {netlist}")
    if folder.exists():
        shutil.rmtree(folder)
    runner = Runner(cell, corner, netlist, folder, pool, say)
    cell_arcs = arcs(cell)
    grid = tuple(grid_points(cell))
    probes = tuple(probe_points(cell))

    # probe every side state, which also places the edges of the grid runs
    probe_batches = [Batch(arc, state, probes, "probe") for arc in cell_arcs for state in arc.states]
    probe_results = dict(zip(probe_batches, runner.map(probe_batches)))

    # run the slowest states over the grid, with leakage alongside
    chosen = {arc: near_states({batch.state: points for batch, points in probe_results.items() if batch.arc == arc})
              for arc in cell_arcs}
    grid_batches = [Batch(arc, state, grid, "grid", dict(zip(probes, probe_results[Batch(arc, state, probes, "probe")])))
                    for arc in cell_arcs for state in chosen[arc]]
    # run each pin's silent edges alongside, one transient per pin
    silent_batches = [Batch(None, (), (), "silent", silent=silent) for silent in silent_pins(cell)]
    results = runner.map(grid_batches + silent_batches + [Batch(None, (), (), "leakage")])
    leakage = results.pop()
    silent_results = results[len(grid_batches):]
    grids = dict(zip(grid_batches, results[:len(grid_batches)]))
    if silent_results:
        say(f"wamul char: {cell} {corner.name}: {len(silent_results)} silent-edge batches, "
            f"{sum(len(result.silent.states) for result in silent_results)} side states, "
            f"{sum(result.seconds for result in silent_results):.1f} s of ngspice")

    # take the slowest state at each point
    arc_results = []
    for arc in cell_arcs:
        arc_grids = {batch.state: points for batch, points in grids.items() if batch.arc == arc}
        arc_results.append(combine(arc, arc_grids, SLEWS, loads(cell)))

    # take pin capacitance at the skew point, the larger of its rise and fall over every state run
    skew_index = grid.index((SKEW_POINT[0], SKEW_POINT[1] * drive(cell)))
    capacitance: dict[str, tuple[float, float]] = {}
    for batch, points in grids.items():
        point = points[skew_index]
        rise, fall = (point.charge[edge] / corner.vdd for edge in EDGES)
        old = capacitance.get(batch.arc.pin, (0.0, 0.0))
        capacitance[batch.arc.pin] = (max(old[0], rise), max(old[1], fall))

    return CellResult(cell, corner, area, arc_results, capacitance, leakage, runner.count,
                      time.monotonic() - started, silent_results)


def extract(cell: str, config: str, root: Path) -> Path:
    """Have signoff write the extracted netlist that its own checks simulate."""
    if shutil.which("signoff") is None:
        raise CharacterisationError(f"{cell}: signoff is not on the PATH, so the netlist can't be extracted")
    command = ["signoff", "extract", config, cell]
    done = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    path = root / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not path.is_file():
        tail = done.stdout.strip().splitlines()[-3:]
        raise CharacterisationError(f"{cell}: {' '.join(command)} failed with {done.returncode}: {' | '.join(tail)}")
    return path
