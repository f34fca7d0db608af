#!/usr/bin/env python3
# Characterisation benchmark

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from wamul.cells.catalog import CATALOG, entry
from wamul.char.characterise import arcs, grid_points, probe_points, silent_copies, silent_pins
from wamul.progress import say as write_line

ROOT = Path(__file__).resolve().parents[1]
CELLS = tuple(name for name, cell in CATALOG.items() if cell.built)
CORNERS = ("tt", "ss")
RELEASE_CORES = 2
BUDGET_MIN = 20.0

NUMBER = r"\d+(?:\.\d+)?"
START = re.compile(r"wamul char: (\d+) cells at (\w+(?:, \w+)*) on (\d+) ngspice processes at once")
BATCH = re.compile(rf"wamul char: (?P<cell>\w+) (?P<corner>\w+) "
                   rf"(?:arc (?P<arc>\w+->\w+ (?:negative|positive)_unate) side (?P<side>s\d*)|(?P<leakage>leakage)"
                   rf"|silent edges of (?P<pin>\w+)), "
                   rf"(?P<kind>probe|grid|leakage|silent), (?:(?P<points>\d+)|all) points in (?P<seconds>{NUMBER}) s")
SUMMARY = re.compile(rf"wamul char: (?P<cell>\w+) (?P<corner>\w+): (?P<batches>\d+) batches in "
                     rf"(?P<seconds>{NUMBER}) s, wrote \S.*")
TOTAL = re.compile(rf"wamul char: (?P<batches>\d+) batches in (?P<seconds>{NUMBER}) s on (?P<processes>\d+) processes")


class BenchmarkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Batch:
    cell: str
    corner: str
    kind: str
    arc: str | None
    side: str | None
    seconds: float
    points: int | None = None


@dataclass
class Run:
    processes: int
    batches: list[Batch]
    summaries: dict[tuple[str, str], tuple[int, float]]
    total: tuple[int, float]

    def of(self, cell: str, corner: str, kind: str | None = None) -> list[Batch]:
        return [batch for batch in self.batches
                if batch.cell == cell and batch.corner == corner and kind in (None, batch.kind)]


@dataclass(frozen=True)
class Plan:
    probes: int
    grid_low: int
    grid_high: int
    leakage: int = 1
    silent: int = 0
    silent_copies: int = 0


@dataclass(frozen=True)
class Model:
    startup: dict[str, float]
    per_device: dict[str, float]
    probe_per_device: dict[str, float]
    kept: dict[str, float]
    fingers: float
    silent_per_copy: dict[str, float | None] = field(default_factory=dict)


@dataclass(frozen=True)
class Estimate:
    cell: str
    corner: str
    basis: str
    devices: float
    plan: Plan
    low: float
    seconds: float
    high: float


@dataclass
class Projection:
    estimates: list[Estimate] = field(default_factory=list)

    def core_seconds(self, which: str) -> float:
        return sum(getattr(estimate, which) for estimate in self.estimates)

    def minutes(self, which: str, cores: int = RELEASE_CORES) -> float:
        return self.core_seconds(which) / cores / 60.0


def say(message: str = "") -> None:
    write_line(message)


# Reading wamul char's output

def parse(lines: list[str], cells=None, corners=CORNERS) -> Run:
    """Batch and summary figures of one wamul char run. A line that starts like one of its
    figure lines but does not read as one raises BenchmarkError."""
    cells = CELLS if cells is None else cells
    starts, batches, summaries, totals = [], [], {}, []
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line.startswith("wamul char: "):
            continue
        if "ngspice processes at once" in line:
            pattern = START
        elif " points in " in line:
            pattern = BATCH
        elif " batches in " in line:
            pattern = SUMMARY if ", wrote " in line else TOTAL
        else:
            continue
        match = pattern.fullmatch(line)
        if match is None:
            raise BenchmarkError(f"line {number} can't be read: {line!r}")

        # sort the figures by line kind
        if pattern is START:
            starts.append(match)
        elif pattern is BATCH:
            if (match["leakage"] is None) != (match["kind"] != "leakage"):
                raise BenchmarkError(f"line {number} mixes a leakage and an arc batch: {line!r}")
            if (match["pin"] is None) != (match["kind"] != "silent") or (match["pin"] and match["points"] is None):
                raise BenchmarkError(f"line {number} mixes a silent-edge batch with another kind: {line!r}")
            batches.append(Batch(match["cell"], match["corner"], match["kind"], match["arc"], match["side"],
                                 float(match["seconds"]), int(match["points"]) if match["points"] else None))
        elif pattern is SUMMARY:
            key = (match["cell"], match["corner"])
            if key in summaries:
                raise BenchmarkError(f"line {number} repeats the summary of {key[0]} {key[1]}")
            summaries[key] = (int(match["batches"]), float(match["seconds"]))
        else:
            totals.append(match)

    # check the run against the request
    if len(starts) != 1:
        raise BenchmarkError(f"expected one line '... on K ngspice processes at once', found {len(starts)}")
    count, names, processes_at_start = int(starts[0][1]), starts[0][2].split(", "), int(starts[0][3])
    if count != len(cells) or names != list(corners):
        raise BenchmarkError(f"wamul char ran {count} cells at {', '.join(names)}, not {len(cells)} at {', '.join(corners)}")
    if len(totals) != 1:
        raise BenchmarkError(f"expected one closing line 'N batches in ... on K processes', found {len(totals)}")
    if int(totals[0]["processes"]) != processes_at_start:
        raise BenchmarkError(f"the run names {processes_at_start} ngspice processes at the start, "
                             f"{totals[0]['processes']} at the end")

    run = Run(processes_at_start, batches, summaries, (int(totals[0]["batches"]), float(totals[0]["seconds"])))
    for cell in cells:
        for corner in corners:
            if (cell, corner) not in summaries:
                raise BenchmarkError(f"no summary line for {cell} {corner}")
            listed = run.of(cell, corner)
            if len(listed) != summaries[cell, corner][0]:
                raise BenchmarkError(f"{cell} {corner}: {len(listed)} batch lines, but the summary gives "
                                     f"{summaries[cell, corner][0]} batches")
            if len(run.of(cell, corner, "leakage")) != 1:
                raise BenchmarkError(f"{cell} {corner}: expected one leakage batch")
    stray = sorted({(batch.cell, batch.corner) for batch in batches} - set(summaries))
    if stray:
        raise BenchmarkError(f"batch lines of {' '.join(f'{cell} {corner}' for cell, corner in stray)} have no summary")
    if run.total[0] != len(batches):
        raise BenchmarkError(f"the closing line gives {run.total[0]} batches, the batch lines {len(batches)}")
    return run


def count_devices(path: Path) -> int:
    try:
        text = path.read_text()
    except OSError:
        raise BenchmarkError(f"no extracted netlist at {path}") from None
    count = sum(1 for line in text.splitlines() if line[:1] in ("X", "x"))
    if count == 0:
        raise BenchmarkError(f"{path} holds no devices")
    return count


# Batch counts

def batch_plan(cell_arcs, silent=()) -> Plan:
    """Probe batches of every side state of every arc, grid batches between one per arc and
    every state kept, and a silent-edge batch of every pin that has silent side states."""
    states = sum(len(arc.states) for arc in cell_arcs)
    return Plan(states, len(cell_arcs), states, 1, len(silent), sum(len(silent_copies(pin)) for pin in silent))


def release_plan(name: str) -> tuple[Plan, str]:
    cell = entry(name)
    if not cell.function:
        raise BenchmarkError(f"{name}: the catalog gives no function")
    return batch_plan(arcs(name), silent_pins(name)), "catalog function"


# Cost model

def rate(run: Run, devices: dict[str, int], corner: str, kind: str, startup: float) -> float:
    """Seconds per extracted device that the batches of one kind took above the start-up."""
    batches = [(batch, devices[cell]) for cell in devices for batch in run.of(cell, corner, kind)]
    if not batches:
        raise BenchmarkError(f"no {kind} batch at {corner}")
    excess = sum(batch.seconds - startup for batch, _ in batches)
    if excess <= 0:
        raise BenchmarkError(f"the {kind} batches at {corner} took no longer than the start-up")
    return excess / sum(count for _, count in batches)


def fit(run: Run, devices: dict[str, int], transistors: dict[str, int], corners=CORNERS) -> Model:
    """Start-up from the leakage batches, seconds per device from the grid and from the probe
    batches, and the share of probed side states that the run kept."""
    startup, per_device, probe_per_device, kept, silent_per_copy = {}, {}, {}, {}, {}
    for corner in corners:
        leakage = [batch.seconds for cell in devices for batch in run.of(cell, corner, "leakage")]
        if not leakage:
            raise BenchmarkError(f"no leakage batch at {corner}, so the start-up is unknown")
        startup[corner] = sum(leakage) / len(leakage)

        # fit each kind's rate to its batches' time above the start-up
        per_device[corner] = rate(run, devices, corner, "grid", startup[corner])
        probe_per_device[corner] = rate(run, devices, corner, "probe", startup[corner])

        # fit the silent-edge batches per device and copy, where the run has any
        silent = [(batch, devices[cell]) for cell in devices for batch in run.of(cell, corner, "silent")]
        silent_per_copy[corner] = None
        if silent:
            excess = sum(batch.seconds - startup[corner] for batch, _ in silent)
            if excess <= 0:
                raise BenchmarkError(f"the silent batches at {corner} took no longer than the start-up")
            silent_per_copy[corner] = excess / sum(count * batch.points for batch, count in silent)

        # count the states kept past one per arc
        extra = choices = 0
        for cell in devices:
            for arc in sorted({batch.arc for batch in run.of(cell, corner, "probe")}):
                states = sum(1 for batch in run.of(cell, corner, "probe") if batch.arc == arc)
                grid = sum(1 for batch in run.of(cell, corner, "grid") if batch.arc == arc)
                if not 1 <= grid <= states:
                    raise BenchmarkError(f"{cell} {corner} {arc}: {grid} grid batches from {states} probed states")
                extra += grid - 1
                choices += states - 1
        if choices == 0:
            raise BenchmarkError(f"no arc with more than one side state ran at {corner}, so the share kept is unknown")
        kept[corner] = extra / choices

    fingers = sum(devices.values()) / sum(transistors.values())
    return Model(startup, per_device, probe_per_device, kept, fingers, silent_per_copy)


def estimate(model: Model, corner: str, devices: float, plan: Plan, grid: float) -> float:
    start = model.startup[corner]
    probe = start + model.probe_per_device[corner] * devices
    silent = 0.0
    if plan.silent:
        rate = model.silent_per_copy.get(corner)
        if rate is None:
            raise BenchmarkError(f"no silent-edge batch ran at {corner}, so the cost of one is unknown")
        silent = plan.silent * start + rate * devices * plan.silent_copies
    return plan.probes * probe + grid * (start + model.per_device[corner] * devices) + plan.leakage * start + silent


def project(run: Run, model: Model, measured: dict[str, int], release: dict[str, tuple[int, Plan, str]],
            corners=CORNERS) -> Projection:
    """Core-seconds of every cell and corner: the batch seconds of the measured cells, and the
    model for the rest between one grid batch per arc and every state kept."""
    projection = Projection()
    for corner in corners:
        for cell, count in measured.items():
            seconds = sum(batch.seconds for batch in run.of(cell, corner))
            grid = len(run.of(cell, corner, "grid"))
            silent = run.of(cell, corner, "silent")
            plan = Plan(len(run.of(cell, corner, "probe")), grid, grid, len(run.of(cell, corner, "leakage")),
                        len(silent), sum(batch.points for batch in silent))
            projection.estimates.append(Estimate(cell, corner, "measured", count, plan, seconds, seconds, seconds))
        for cell, (transistors, plan, basis) in release.items():
            devices = transistors * model.fingers
            grid = plan.grid_low + model.kept[corner] * (plan.grid_high - plan.grid_low)
            projection.estimates.append(Estimate(
                cell, corner, basis, devices, plan, estimate(model, corner, devices, plan, plan.grid_low),
                estimate(model, corner, devices, plan, grid), estimate(model, corner, devices, plan, plan.grid_high)))
    return projection


def budget_line(minutes: float, budget: float = BUDGET_MIN) -> str:
    if minutes <= budget:
        return "budget: MET"

    # round the miss up to a tenth, so that a small one never reads as 0.0
    tenths = math.ceil(round((minutes - budget) * 10, 6))
    return f"budget: MISSED by {tenths / 10:.1f} min"


# Report

def table(rows: list[list[str]]) -> None:
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        say("  " + "  ".join(text.ljust(width) if column == 0 else text.rjust(width)
                             for column, (text, width) in enumerate(zip(row, widths))))


def report_run(run: Run, wall: float, cores: int) -> None:
    say(f"char_benchmark: wamul char took {wall:.1f} s, {run.total[1]:.1f} s of it in the ngspice pool")
    say(f"char_benchmark: {cores} cores, {run.processes} ngspice processes at once")
    rows = [["cell", "corner", "batches", "probe", "grid", "leakage", "silent", "cell s", "batch s"]]
    for (cell, corner), (batches, seconds) in run.summaries.items():
        rows.append([cell, corner, str(batches), *(str(len(run.of(cell, corner, kind)))
                                                    for kind in ("probe", "grid", "leakage", "silent")),
                     f"{seconds:.1f}", f"{sum(batch.seconds for batch in run.of(cell, corner)):.1f}"])
    table(rows)
    say("char_benchmark: cell s is the wall time of the cell at that corner, batch s the sum of its batch times")


def report_model(model: Model, devices: dict[str, int], transistors: dict[str, int], corners=CORNERS) -> None:
    probes, grid = len(probe_points(CELLS[0])), len(grid_points(CELLS[0]))
    say("char_benchmark: model: a batch costs the ngspice start-up plus a rate per extracted device, fitted per "
        f"corner and apart for probe batches ({probes} points in one transient) and grid batches ({grid} points, "
        "each in a transient of its own). A leakage batch costs the start-up alone.")
    say("char_benchmark: start-up, the mean leakage batch: "
        + ", ".join(f"{corner} {model.startup[corner]:.2f} s" for corner in corners))
    say("char_benchmark: grid batch seconds per extracted device above the start-up: "
        + ", ".join(f"{corner} {model.per_device[corner]:.3f} s" for corner in corners))
    say("char_benchmark: probe batch seconds per extracted device above the start-up: "
        + ", ".join(f"{corner} {model.probe_per_device[corner]:.3f} s" for corner in corners))
    say("char_benchmark: share of probed side states kept past one per arc: "
        + ", ".join(f"{corner} {model.kept[corner]:.2f}" for corner in corners)
        + " (the projection uses it, the bounds use none and all)")
    say("char_benchmark: silent-edge batch seconds per extracted device and copy above the start-up: "
        + ", ".join(f"{corner} " + ("none ran" if model.silent_per_copy.get(corner) is None
                                     else f"{model.silent_per_copy[corner]:.4f} s") for corner in corners))
    say(f"char_benchmark: unbuilt cells are taken as catalog transistors x {model.fingers:.2f} devices, the mean "
        f"fingers per transistor of the built cells ({sum(devices.values())} devices over "
        f"{sum(transistors.values())} transistors)")


def report_projection(projection: Projection, corners=CORNERS) -> None:
    rows = [["cell", "corner", "basis", "devices", "probe", "grid", "leakage", "silent", "low s", "core s", "high s"]]
    for item in projection.estimates:
        plan = item.plan
        grid = str(plan.grid_low) if plan.grid_low == plan.grid_high else f"{plan.grid_low}-{plan.grid_high}"
        rows.append([item.cell, item.corner, item.basis, f"{item.devices:.1f}", str(plan.probes), grid, str(plan.leakage),
                     str(plan.silent), f"{item.low:.1f}", f"{item.seconds:.1f}", f"{item.high:.1f}"])
    table(rows)
    cells = len({item.cell for item in projection.estimates})
    say(f"char_benchmark: release of {cells} cells at {' and '.join(corners)}: "
        f"{projection.core_seconds('seconds'):.0f} core-seconds ({projection.core_seconds('low'):.0f} to "
        f"{projection.core_seconds('high'):.0f})")
    say(f"char_benchmark: on {RELEASE_CORES} cores, assuming perfect packing: {projection.minutes('seconds'):.1f} min "
        f"({projection.minutes('low'):.1f} to {projection.minutes('high'):.1f} min), budget {BUDGET_MIN:g} min")
    say(budget_line(projection.minutes("seconds")))
    if projection.minutes("seconds") <= BUDGET_MIN < projection.minutes("high"):
        say(f"char_benchmark: the upper bound misses the budget by {projection.minutes('high') - BUDGET_MIN:.1f} min")


# Benchmark

def characterise(out: str, workers: int = 0) -> tuple[list[str], float]:
    wamul = Path(sys.executable).parent / "wamul"
    if not wamul.is_file():
        raise BenchmarkError(f"no wamul script beside {sys.executable}; run make setup")
    command = [str(wamul), "char", *CELLS, "--corners", ",".join(CORNERS), "--out", out]
    if workers:
        command += ["--workers", str(workers)]
    say(f"char_benchmark: {' '.join(command)}")

    # stream the output while keeping it for the figures
    lines = []
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, bufsize=1)
    for line in process.stdout:
        write_line(line, end="")
        lines.append(line)
    code = process.wait()
    wall = time.monotonic() - started
    if code != 0:
        raise BenchmarkError(f"wamul char failed with exit code {code} after {wall:.1f} s")
    return lines, wall


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Time wamul char and project the release's characterisation.")
    parser.add_argument("--out", default="build", help="folder handed to wamul char --out")
    parser.add_argument("--workers", type=int, default=0,
                        help="ngspice processes at once, handed to wamul char (default: one per core)")
    arguments = parser.parse_args(argv)
    if arguments.workers < 0:
        parser.error("--workers must be 0 (one per core) or more")
    try:
        lines, wall = characterise(arguments.out, arguments.workers)
        run = parse(lines)

        # count the devices that this run extracted
        devices = {cell: count_devices(ROOT / "build" / "extracted" / f"{cell}.spice") for cell in CELLS}
        transistors = {cell: entry(cell).transistors for cell in CELLS}
        model = fit(run, devices, transistors)

        # count the batches of every other catalog cell
        release = {}
        for name, cell in CATALOG.items():
            if name not in CELLS:
                plan, basis = release_plan(name)
                release[name] = (cell.transistors, plan, basis)

        report_run(run, wall, len(os.sched_getaffinity(0)))
        report_model(model, devices, transistors)
        report_projection(project(run, model, devices, release))
        return 0
    except BenchmarkError as error:
        write_line(f"char_benchmark: error: {error}", sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
