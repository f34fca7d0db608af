# Datasheet figures

from __future__ import annotations

import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import progress
from ..cells.catalog import entry
from ..cells.kit import KIT
from ..views import liberty_reader
from .characterise import (CORNERS, EDGES, SKEW_POINT, CellResult, CharacterisationError, Corner, arcs, combine,
                           drive, extract, simulate, simulate_leakage, state_label, workers)
from .liberty import pin_energy
from .ngspice import SpiceError

PROG = "wamul datasheet"
MODULE = "python -m wamul.char.datasheet"
HEIGHT_UM = 2.72
SITE_UM = 0.46


@dataclass
class ArcFigures:
    pin: str
    output: str
    rise: float
    fall: float
    energy: float
    sense: str = ""

    def label(self, sensed: bool = True) -> str:
        return f"{self.pin} to {self.output}" + (f" ({self.sense.split('_')[0]})" if sensed else "")

    @property
    def skew(self) -> float:
        return 200 * abs(self.rise - self.fall) / (self.rise + self.fall)


@dataclass
class Figures:
    """Figures of one cell at one corner in SI units (s, F, J, W)."""
    cell: str
    corner: str
    arcs: list[ArcFigures]
    capacitance: dict[str, float]
    leakage: float | None = None


class DatasheetError(ValueError):
    pass


def say(message: str) -> None:
    progress.say(f"wamul datasheet: {message}", sys.stderr)


def kit_of(cell: str) -> str:
    kit = entry(cell).kit
    if kit not in KIT:
        raise DatasheetError(f"{cell}: its kit cell {kit} has no datasheet entry (known: {', '.join(KIT)})")
    return kit


# Our cell from its Liberty

def liberty_path(build: Path, corner: str, cell: str) -> Path:
    return build / "liberty" / corner / f"{cell}.lib"


def check_library(library, corner: Corner) -> None:
    """Refuse a Liberty of another corner, other units or other slew thresholds than the bench's."""
    liberty_reader.check_units(library)
    source = library.source
    attributes = library.attributes
    if attributes.get("leakage_power_unit", "").replace(" ", "") != "1nW":
        raise DatasheetError(f"{source}: leakage_power_unit is {attributes.get('leakage_power_unit')}, not 1nW")
    for name, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if abs(float(attributes.get(name, "nan")) - wanted) > 1e-6:
            raise DatasheetError(f"{source}: {name} is {attributes.get(name)}, not {wanted:g} of corner {corner.name}")
    thresholds = {"slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                  "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                  "slew_derate_from_library": 1}
    for name, wanted in thresholds.items():
        if float(attributes.get(name, "nan")) != wanted:
            raise DatasheetError(f"{source}: {name} is {attributes.get(name)}, not {wanted}, so its index_1 "
                                 f"is not the bench's 20-80 % slew")


def our_figures(cell: str, corner: Corner, build: Path) -> tuple[Figures, float]:
    """Figures of our cell at the skew point, and its area in um2, from build/liberty/CORNER/CELL.lib."""
    path = liberty_path(build, corner.name, cell)
    if not path.is_file():
        raise DatasheetError(f"{cell} {corner.name}: no Liberty at {path}; run wamul char {cell} "
                             f"--corners {corner.name} --out {build} first")
    library = liberty_reader.read_liberty(path)
    check_library(library, corner)
    group = liberty_reader.find_cell(library, cell)
    slew, load = SKEW_POINT[0], round(SKEW_POINT[1] * drive(cell), 6)

    # delays and energy of each arc
    found = []
    for pin in liberty_reader.output_pins(group):
        energies = {}
        for power in pin.subgroups("internal_power"):
            related = power.attributes.get("related_pin", "")
            if related in energies:
                raise DatasheetError(f"{power.where}: more than one internal_power group of {pin.name} from {related}")
            tables = {kind: power.subgroups(kind) for kind in ("rise_power", "fall_power")}
            if any(len(found_tables) != 1 for found_tables in tables.values()):
                raise DatasheetError(f"{power.where}: internal_power from {related} needs one rise_power and one fall_power")
            energies[related] = sum(liberty_reader.grid_value(liberty_reader.table(found_tables[0]), slew, load)
                                    for found_tables in tables.values()) * 1e-12
        for timing in liberty_reader.timings(pin):
            related = timing.related_pins[0]
            missing = [kind for kind in ("cell_rise", "cell_fall") if kind not in timing.tables]
            if missing or related not in energies:
                raise DatasheetError(f"{timing.where}: the arc from {related} lacks "
                                     f"{', '.join(missing + ([] if related in energies else ['internal_power']))}")
            rise = liberty_reader.grid_value(timing.tables["cell_rise"], slew, load) * 1e-9
            fall = liberty_reader.grid_value(timing.tables["cell_fall"], slew, load) * 1e-9
            found.append(ArcFigures(related, pin.name, rise, fall, energies[related], timing.timing_sense))
    if not found:
        raise DatasheetError(f"{path}: cell {cell} has no timing arc")

    # pins, leakage and area
    capacitance = {}
    for pin in group.subgroups("pin"):
        if pin.attributes.get("direction") == "input":
            if "capacitance" not in pin.attributes:
                raise DatasheetError(f"{pin.where}: input {pin.name} has no capacitance")
            capacitance[pin.name] = float(pin.attributes["capacitance"]) * 1e-12
    for name in ("cell_leakage_power", "area"):
        if name not in group.attributes:
            raise DatasheetError(f"{group.where}: cell {cell} has no {name}")
    leakage = float(group.attributes["cell_leakage_power"]) * 1e-9
    return Figures(cell, corner.name, found, capacitance, leakage), float(group.attributes["area"])


def both_senses(cells: list[Figures]) -> set[tuple[str, str]]:
    """(pin, output) pairs that some cell reaches in both senses; their labels name the sense."""
    return {(arc.pin, arc.output) for figures in cells for arc in figures.arcs
            if sum((other.pin, other.output) == (arc.pin, arc.output) for other in figures.arcs) > 1}


# The kit cell on the bench

def kit_netlist(build: Path, kit: str) -> Path:
    path = build / "extracted" / f"{kit}.spice"
    if not path.is_file():
        raise DatasheetError(f"{kit}: no extracted netlist at {path}; run signoff extract signoff/wamul.toml {kit} "
                             f"first, or pass --extract")
    return path.resolve()


def kit_figures(kit: str, corner: Corner, netlist: Path, folder: Path, pool: ThreadPoolExecutor,
                report=say) -> Figures:
    """Every arc of a kit cell at the skew point, each edge's delay from its slowest side state and
    its energy booked as the Liberty writer books our cells'."""
    cell = KIT[kit]
    kit_arcs = arcs(kit)
    skew = (SKEW_POINT[0], round(SKEW_POINT[1] * drive(kit), 6))
    jobs = [(arc, state) for arc in kit_arcs for state in arc.states]
    if folder.exists():
        shutil.rmtree(folder)

    # run one point per side state
    def run(job):
        arc, state = job
        where = f"{kit} {corner.name} arc {arc.label} side {state_label(state)}"
        started = time.monotonic()
        name = f"{arc.pin}_{arc.output}_{arc.sense.split('_')[0]}_{state_label(state)}"
        try:
            result, = simulate(arc, state, [skew], corner, netlist, folder / name)
        except SpiceError as error:
            raise CharacterisationError(f"{where}: {error}") from None
        report(f"{where} in {time.monotonic() - started:.1f} s")
        return result
    points = dict(zip(jobs, pool.map(run, jobs)))

    # book the arcs as the Liberty writer does
    found = book(kit, corner, kit_arcs, points)

    # take the larger input charge over every state and edge
    capacitance = {}
    for (arc, _), point in points.items():
        largest = max(point.charge[edge] for edge in EDGES) / corner.vdd
        capacitance[arc.pin] = max(capacitance.get(arc.pin, 0.0), largest)

    # take leakage as the mean over every input state, as the Liberty does
    started = time.monotonic()
    try:
        states = simulate_leakage(kit, corner, netlist, folder / "leakage", cell.inputs, tuple(cell.function))
    except SpiceError as error:
        raise CharacterisationError(f"{kit} {corner.name} leakage: {error}") from None
    report(f"{kit} {corner.name} leakage in {time.monotonic() - started:.1f} s")
    leakage = sum(states.values()) / len(states) * 1e-9
    return Figures(kit, corner.name, found, capacitance, leakage)


def book(cell: str, corner: Corner, cell_arcs: list, points: dict) -> list[ArcFigures]:
    """Each arc's delays and energy at the skew point from one point per side state, through the
    characteriser's combine and the Liberty writer's pin_energy on a table of that one point."""
    missing = [f"{arc.label} side {state_label(state)}" for arc in cell_arcs for state in arc.states
               if (arc, state) not in points]
    if missing:
        raise DatasheetError(f"{cell} {corner.name}: no point for {', '.join(missing)}")
    slews, loads = (SKEW_POINT[0],), (round(SKEW_POINT[1] * drive(cell), 6),)
    results = [combine(arc, {state: [points[arc, state]] for state in arc.states}, slews, loads) for arc in cell_arcs]
    cell_result = CellResult(cell, corner, 0.0, results, {}, {})
    found = []
    for result in results:
        arc = result.arc
        same = [other for other in results if (other.arc.pin, other.arc.output) == (arc.pin, arc.output)]
        energy = sum(pin_energy(cell_result, arc.output, same, edge)[0][0] for edge in EDGES)
        found.append(ArcFigures(arc.pin, arc.output, result.delay["rise"][0][0], result.delay["fall"][0][0], energy,
                                arc.sense))
    return found


# Markdown

def table(head: list[str], rows: list[list[str]]) -> list[str]:
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def sites(width_um: float) -> str:
    count = width_um / SITE_UM
    return f"{round(count)}" if abs(count - round(count)) < 0.01 else f"{count:.2f}"


def render(cell: str, kit: str, area: float, ours: dict[str, Figures], theirs: dict[str, Figures],
           command: str, sources: list[str], beside: list[tuple[float, dict[str, Figures]]] = ()) -> str:
    """The generated tables of one cell beside its kit cell, and beside other cells of ours where given
    as (area, figures by corner)."""
    corners = list(ours)
    width = area / HEIGHT_UM
    kit_width = KIT[kit].width_um
    names = [cell, *(figures[corners[0]].cell for _, figures in beside), kit]
    shown_names = ", ".join(names[:-1])
    lines = [f"### {shown_names} and {kit}", "",
             f"Generated by {PROG} (`{command}`) from {', '.join(sources[:-1])} and the kit's extracted "
             f"netlist {sources[-1]}. Run the command again rather than edit these tables. The kit cell's figures "
             f"come from the testbench of wamul char, one run per side state at {SKEW_POINT[0] * 1e3:g} ps and "
             f"{SKEW_POINT[1] * drive(kit) * 1e3:g} fF, and never from the kit's Liberty.", ""]

    # size
    rows = [[cell, sites(width), f"{width:.2f}", f"{area:.2f}"]]
    for other_area, figures in beside:
        rows.append([figures[corners[0]].cell, sites(other_area / HEIGHT_UM), f"{other_area / HEIGHT_UM:.2f}",
                     f"{other_area:.2f}"])
    rows.append([kit, sites(kit_width), f"{kit_width:.2f}", f"{kit_width * HEIGHT_UM:.2f}"])
    lines += table(["cell", "width (sites)", "width (um)", "area (um²)"], rows)

    # delay, skew and energy
    lines += ["", f"Delays are taken at {SKEW_POINT[0] * 1e3:g} ps input slew (20 % to 80 %) and "
                  f"{SKEW_POINT[1] * drive(cell) * 1e3:g} fF load. Each edge is taken at its slowest side state. The energy is "
                  f"the share of the input edge's supply energy that the Liberty books to the output, for the rising "
                  f"and the falling output edge together. Each edge's energy comes from its slowest side state and is "
                  f"divided among the outputs that the input edge switches there, and where a pin reaches an output "
                  f"in both senses, both carry the mean of the two weighted by their numbers of side states.", ""]
    compared = {corner: [ours[corner], *(figures[corner] for _, figures in beside), theirs[corner]]
                for corner in corners}
    sensed = both_senses([figures for group in compared.values() for figures in group])
    rows = []
    for arc in ours[corners[0]].arcs:
        for corner in corners:
            for figures in compared[corner]:
                matched = [other for other in figures.arcs
                           if (other.pin, other.output, other.sense) == (arc.pin, arc.output, arc.sense)]
                label = arc.label((arc.pin, arc.output) in sensed)
                if len(matched) != 1:
                    raise DatasheetError(f"{figures.cell} {corner}: {len(matched) or 'no'} arcs {label}")
                found = matched[0]
                rows.append([label, corner, figures.cell, f"{found.rise * 1e12:.1f}", f"{found.fall * 1e12:.1f}",
                             f"{found.skew:.2f}", f"{found.energy * 1e15:.2f}"])
    lines += table(["arc", "corner", "cell", "rise (ps)", "fall (ps)", "skew (%)", "energy (fJ)"], rows)

    # input capacitance
    lines += ["", "Input capacitance is the larger of the rising and the falling input's charge divided by VDD, "
                  "taken over the simulated side states.", ""]
    rows = []
    for pin in ours[corners[0]].capacitance:
        for corner in corners:
            values = []
            for figures in compared[corner]:
                if pin not in figures.capacitance:
                    raise DatasheetError(f"{figures.cell} {corner}: no capacitance was measured on {pin}")
                values.append(f"{figures.capacitance[pin] * 1e15:.2f}")
            rows.append([pin, corner, *values])
    lines += table(["pin", "corner", *(f"{name} (fF)" for name in names)], rows)

    # leakage
    lines += ["", "Leakage is the mean over every input state.", ""]
    lines += table(["corner", *(f"{name} (pW)" for name in names)],
                   [[corner, *(f"{figures.leakage * 1e12:.2f}" for figures in compared[corner])]
                    for corner in corners])
    return "\n".join(lines) + "\n"


# Command line

def shown(path: Path) -> str:
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog=PROG, description="Datasheet figures of our cells beside their kit cells.")
    top.add_argument("cells", nargs="+")
    top.add_argument("--build", default="build", help="folder holding liberty/ and extracted/ (default: build)")
    top.add_argument("--corners", default="tt,ss", help="comma-separated corners (default: tt,ss)")
    top.add_argument("--extract", action="store_true", help="run signoff extract on the kit cells first")
    top.add_argument("--config", default="signoff/wamul.toml", help="signoff configuration for --extract")
    top.add_argument("--root", default=".", help="project folder for --extract")
    top.add_argument("--workers", type=int, default=0, help="ngspice processes at once (default: one per core)")
    top.add_argument("--beside", action="append", default=[], metavar="CELL",
                     help="another cell of ours to set beside each cell, from its Liberty under --build")
    top.add_argument("--previous", metavar="FOLDER",
                     help="a folder holding liberty/CORNER/CELL.lib of each cell's previous sizes, set beside it")
    return top


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    arguments = parser().parse_args(argv)
    build = Path(arguments.build)
    command = " ".join([MODULE, *argv])
    try:
        # check every input before any simulation
        names = [name.strip() for name in arguments.corners.split(",") if name.strip()]
        unknown = [name for name in names if name not in CORNERS]
        if unknown or not names:
            raise DatasheetError(f"unknown corner {', '.join(unknown) or '(none)'}; known: {', '.join(CORNERS)}")
        corners = [CORNERS[name] for name in names]
        kits = {cell: kit_of(cell) for cell in arguments.cells}
        for cell in [*arguments.cells, *arguments.beside]:
            for corner in corners:
                path = liberty_path(build, corner.name, cell)
                if not path.is_file():
                    raise DatasheetError(f"{cell} {corner.name}: no Liberty at {path}; run wamul char {cell} "
                                         f"--corners {','.join(names)} --out {build} first")
        previous = Path(arguments.previous) if arguments.previous else None
        for cell in arguments.cells if previous else []:
            for corner in corners:
                path = liberty_path(previous, corner.name, cell)
                if not path.is_file():
                    raise DatasheetError(f"{cell} {corner.name}: no Liberty of the previous sizes at {path}")

        # find or extract the kit netlists
        netlists = {}
        for kit in dict.fromkeys(kits.values()):
            if arguments.extract:
                say(f"signoff extract {arguments.config} {kit}")
                netlists[kit] = extract(kit, arguments.config, Path(arguments.root).resolve()).resolve()
            else:
                netlists[kit] = kit_netlist(build, kit)

        # read our Liberty and run the kit cells
        count = arguments.workers or workers()
        say(f"{' '.join(arguments.cells)} at {', '.join(names)} on {count} ngspice processes at once")
        started = time.monotonic()
        pages = []
        with ThreadPoolExecutor(max_workers=count) as pool:
            for cell, kit in kits.items():
                ours, theirs, areas = {}, {}, {}
                for corner in corners:
                    say(f"{cell} {corner.name}: reading {liberty_path(build, corner.name, cell)}")
                    ours[corner.name], areas[corner.name] = our_figures(cell, corner, build)
                    say(f"{kit} {corner.name}: simulating {netlists[kit]}")
                    theirs[corner.name] = kit_figures(kit, corner, netlists[kit],
                                                      build / "datasheet" / kit / corner.name, pool)
                if len({round(area, 4) for area in areas.values()}) != 1:
                    raise DatasheetError(f"{cell}: the corners give different areas ({areas})")
                beside = []
                if previous:
                    figures = {corner.name: our_figures(cell, corner, previous) for corner in corners}
                    beside.append((figures[names[0]][1], {name: replace(found, cell=f"{cell} previous")
                                                          for name, (found, _) in figures.items()}))
                for other in arguments.beside:
                    figures = {corner.name: our_figures(other, corner, build) for corner in corners}
                    beside.append((figures[names[0]][1], {name: found for name, (found, _) in figures.items()}))
                sources = [str(liberty_path(build, name, one)) for one in [cell, *arguments.beside] for name in names]
                if previous:
                    sources[len(names):len(names)] = [str(liberty_path(previous, name, cell)) for name in names]
                sources.append(shown(netlists[kit]))
                pages.append(render(cell, kit, areas[names[0]], ours, theirs, command, sources, beside))
        say(f"{len(pages)} of {len(pages)} cells done in {time.monotonic() - started:.1f} s")
        progress.say("\n".join(pages), end="")
        return 0
    except (SpiceError, ValueError, KeyError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        progress.say(f"{PROG}: error: {message}", sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
