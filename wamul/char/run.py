# wamul char

from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..cells import CATALOG, LAYOUTS, build, entry
from ..cells.kit import KIT, PREFIX, is_kit
from ..progress import say
from . import liberty
from .characterise import CORNERS, SKEW_POINT, SLEWS, CharacterisationError, characterise, drive, extract, loads, workers
from .ngspice import SpiceError


def skew_lines(result) -> list[str]:
    """Rise and fall of every arc at the skew point."""
    lines = []
    row = SLEWS.index(SKEW_POINT[0])
    column = loads(result.cell).index(round(SKEW_POINT[1] * drive(result.cell), 6))
    for arc in result.arcs:
        rise, fall = arc.delay["rise"][row][column], arc.delay["fall"][row][column]
        skew = 200 * abs(rise - fall) / (rise + fall)
        lines.append(f"wamul char: {result.cell} {result.corner.name} {arc.arc.label}: rise {rise * 1e12:.1f} ps, "
                     f"fall {fall * 1e12:.1f} ps, skew {skew:.2f} % at {SKEW_POINT[0] * 1e3:g} ps and "
                     f"{SKEW_POINT[1] * drive(result.cell) * 1e3:g} fF")
    return lines


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    out = Path(arguments.out)
    out = out if out.is_absolute() else root / out
    runs = Path(arguments.runs)
    runs = runs if runs.is_absolute() else root / runs
    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    folder = out / "liberty"
    kit = bool(arguments.cells) and all(is_kit(name) for name in arguments.cells)

    # refuse a bad request before any file is touched
    try:
        if arguments.workers < 0:
            raise CharacterisationError(f"--workers {arguments.workers}: give 0 (one per core) or more")
        unknown = [name for name in corners if name not in CORNERS]
        if unknown or not corners:
            raise CharacterisationError(f"unknown corner {', '.join(unknown) or '(none)'}; known: {', '.join(CORNERS)}")
        kit_cells = [name for name in arguments.cells if is_kit(name)]
        if kit_cells and not kit:
            library_cells = [name for name in arguments.cells if name not in kit_cells]
            raise CharacterisationError(f"kit cells ({', '.join(kit_cells)}) and library cells "
                                        f"({', '.join(library_cells)}) go to separate libraries; "
                                        f"characterise them in separate runs")
        if kit and folder.resolve() == (root / "liberty").resolve():
            raise CharacterisationError(f"kit cells never enter the project's own {root / 'liberty'}; "
                                        f"give --out a folder under build/ (for example build/study)")
        for name in [] if kit else arguments.cells:
            if name not in CATALOG and name.startswith(PREFIX):
                raise CharacterisationError(f"unknown kit cell '{name}' (known: {', '.join(KIT)})")
            entry(name)
            if name not in LAYOUTS:
                raise CharacterisationError(f"{name}: no layout source yet (built: {', '.join(LAYOUTS)})")
    except (CharacterisationError, KeyError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        say(f"wamul char: error: {message}", sys.stderr)
        return 1

    try:
        # remove the old Liberty so that a failed run leaves none
        for corner in corners:
            for name in arguments.cells:
                (folder / corner / f"{name}.lib").unlink(missing_ok=True)

        # extract and measure the area once per cell, a kit cell's from its width in the kit table
        netlists, areas = {}, {}
        for name in arguments.cells:
            say(f"wamul char: signoff extract {arguments.config} {name}")
            netlists[name] = extract(name, arguments.config, root)
            if kit:
                areas[name] = KIT[name].area
            else:
                cell = build(name, root)
                areas[name] = cell.width * cell.height / 1e6

        # run every cell and corner on one pool of ngspice processes
        count = arguments.workers or workers()
        say(f"wamul char: {len(arguments.cells)} cells at {', '.join(corners)} on {count} ngspice processes at once")
        started = time.monotonic()
        jobs = [(name, corner) for name in arguments.cells for corner in corners]
        with ThreadPoolExecutor(max_workers=count) as pool, ThreadPoolExecutor(max_workers=len(jobs)) as chains:
            futures = {job: chains.submit(characterise, job[0], CORNERS[job[1]], netlists[job[0]],
                                          runs / job[0] / job[1], areas[job[0]], pool, say) for job in jobs}
            results = {job: future.result() for job, future in futures.items()}

        # write each cell's Liberty and refresh the merged libraries
        for (name, corner), result in results.items():
            path = folder / corner / f"{name}.lib"
            liberty.write_cell(result, path, f"wamul char {name}")
            for line in skew_lines(result):
                say(line)
            say(f"wamul char: {name} {corner}: {result.batches} batches in {result.seconds:.1f} s, wrote {path}")
        for corner in corners:
            say(f"wamul char: wrote {liberty.merge(folder, corner, kit=kit)}")
        batches = sum(result.batches for result in results.values())
        say(f"wamul char: {batches} batches in {time.monotonic() - started:.1f} s on {count} processes")
        return 0
    except (SpiceError, ValueError, KeyError, OSError) as error:
        # leave no Liberty of the cells asked for, and drop their groups from the merged files
        for corner in corners:
            for name in arguments.cells:
                (folder / corner / f"{name}.lib").unlink(missing_ok=True)
            if (folder / corner).is_dir():
                try:
                    liberty.merge(folder, corner, kit=kit)
                except (ValueError, OSError):
                    liberty.merged_path(folder, corner, kit).unlink(missing_ok=True)
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        say(f"wamul char: error: {message}", sys.stderr)
        return 1
