# Study run: the library's array beside the kit-only array

from __future__ import annotations

import argparse
import os
import subprocess
import time
from collections import Counter
from pathlib import Path

from ..cells import LAYOUTS
from ..model.array import every_pair, products, variant_name
from ..model.metrics import measure, read_study
from ..progress import say
from . import chain, flow, power, prove, report, row_energy, timing
from .kit_map import KitMapError
from .netlist import write_netlist

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study"
CONFIG = "signoff/wamul.toml"
SIDES = ("wamul", "kit")
CORNERS = ("tt", "ss")


class StudyError(ValueError):
    pass


ERRORS = (StudyError, flow.FlowError, KitMapError, prove.ProofError, timing.TimingError, timing.FiguresError,
          power.PowerError, row_energy.RowError, report.ReportError)


def commit() -> str:
    """The checkout's commit, marked when the tree holds changes that the commit does not."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if done.returncode != 0:
            raise StudyError(f"git {' '.join(words)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", "wamul", "flow", "liberty", "lef", "verilog",
                  "cells")
    return f"{head} with uncommitted changes" if changed else head


def kit_cells(variant: str, out: Path) -> list[str]:
    """The kit cells that the kit array of a variant instantiates."""
    netlist = write_netlist(variant, out / "netlists" / variant, "kit")
    return sorted(set(flow.read_netlist(netlist).cells().values()))


def characterise(cells: list[str], out: Path, workers: int) -> None:
    """Characterise the kit cells at tt and ss into out/liberty, on their signoff extract netlists."""
    from ..char import run as char_run
    arguments = argparse.Namespace(cells=cells, corners=",".join(CORNERS), out=str(out), runs=str(out / "char"),
                                   config=CONFIG, root=str(ROOT), workers=workers, pdk="sky130A")
    if char_run.main(arguments) != 0:
        raise StudyError(f"wamul char of {', '.join(cells)} failed; its error is printed above")


def draw_library() -> None:
    """Draw the library cells, whose GDS the flow streams into the library's block, and extract
    them for the row check."""
    from ..char.characterise import CharacterisationError, extract
    from ..cli import draw
    draw(list(LAYOUTS), ROOT / "build", ROOT)
    for name in LAYOUTS:
        try:
            extract(name, CONFIG, ROOT)
        except CharacterisationError as error:
            raise StudyError(str(error)) from None


def area_figures(folder: Path, generated: dict[str, str]) -> tuple[dict[str, int], float, float, float, dict]:
    """Array cells and their area, core and die area, and the count of every other kit cell."""
    macros, sites = timing.read_lef([timing.LIBRARY_LEF, *timing.kit_lefs(), timing.kit_folder() / timing.KIT_TECH_LEF])
    layout = timing.read_def(folder / timing.DEF, sites)
    cells = Counter(generated.values())
    placed = Counter(layout.masters)
    for cell, count in cells.items():
        if placed.get(cell, 0) < count:
            raise StudyError(f"{folder / timing.DEF}: holds {placed.get(cell, 0)} {cell}, the netlist {count}")
        if cell not in macros:
            raise StudyError(f"no LEF defines {cell}")
    others = Counter()
    for master, count in placed.items():
        extra = count - cells.get(master, 0)
        if extra:
            others[timing.kit_kind(master)] += extra
    area = sum(count * macros[cell][0] * macros[cell][1] for cell, count in cells.items())
    return dict(cells), area, layout.core_area, layout.die_area, dict(others)


def path_figure(path: timing.TimingPath) -> report.PathFigure:
    sources = {}
    for stage in path.stages:
        sources.setdefault(timing.shown(stage.liberty), Counter())[stage.cell] += 1
    listed = tuple((str(source), ", ".join(f"{count} {cell}" for cell, count in cells.items()))
                   for source, cells in sources.items())
    return report.PathFigure(path.arrival, f"{path.start} ({path.start_edge})", f"{path.end} ({path.end_edge})",
                             len(path.stages), listed)


def arrivals(array: chain.ArrayTiming) -> list[report.Arrival]:
    found = []
    for bit in array.bits:
        index = int(bit.port.rsplit("[", 1)[1].rstrip("]"))
        found.append(report.Arrival(index, bit.rise.arrival, bit.fall.arrival))
    return found


def liberty_set(corner: str, out: Path, run_folder: Path) -> list[Path]:
    """The Liberty files of a study run: the library's, the characterised kit cells', and the kit's
    own buffers, decaps and diodes only."""
    run_folder.mkdir(parents=True, exist_ok=True)
    *own, kit = timing.study_liberties(corner, out / "liberty")
    return [*own, timing.port_cells_liberty(kit, run_folder)]


def run_side(variant: str, side: str, out: Path, cores: int) -> report.Side:
    folder = out / variant / side
    routed, _ = flow.route_study(variant, side, out, cores)
    generated = flow.read_netlist(folder / f"{timing.array_module(variant, side)}.v").cells()
    flow.check_characterised(folder / timing.NETLIST, flow.liberty_cells(
        [path for corner in CORNERS for path in timing.study_liberties(corner, out / "liberty")[:-1]]))

    # prove, time and measure the routed block
    module = timing.array_module(variant, side)
    proof = prove.prove(variant, folder / timing.NETLIST, folder / "proof", module=module)
    timings, context = {}, {}
    for corner in CORNERS:
        timings[corner] = chain.time_study_block(folder, variant, side, corner, folder / "timing",
                                                 out / "liberty")
        chain.print_chain(timings[corner])
        if side == "kit":
            context[corner] = chain.time_study_block(folder, variant, side, corner, folder / "timing", context=True)
            chain.print_chain(context[corner])
    files = liberty_set("tt", out, folder / "power")
    kit_liberty = out / "liberty" / "kit_tt.lib"
    run = power.run(folder, files, folder / "power", kit_liberty=kit_liberty)
    first = [bit for bit in timings["tt"].bits if bit.port == "p[0]"]
    checks = power.check_arrivals(run.simulation.vcd, run.simulation.pairs, first, run.simulation.period)
    nets = [name for name in run.toggles.counts if "/" in name]
    energy = report.Energy(run.power.energy("internal") * 1e12, run.power.energy("switching") * 1e12,
                           run.power.energy("leakage") * 1e12, run.toggles.per_operation(nets))

    cells, area, core, die, others = area_figures(folder, generated)
    return report.Side(module, cells, area, core, die, others,
                       {corner: path_figure(timings[corner].worst) for corner in CORNERS},
                       {corner: arrivals(timings[corner]) for corner in CORNERS}, energy, proof.metrics,
                       {corner: path_figure(context[corner].worst) for corner in context},
                       [report.Check(check.bit, check.edge, check.simulated, check.sta) for check in checks])


def row_check(variant: str, out: Path) -> str:
    """The energy of one routed adder row of the library's array, ngspice against OpenSTA."""
    folder = out / variant / "wamul"
    result = row_energy.compare(folder, out / variant / "row", prefix="")
    row_energy.print_comparison(result)
    verdict = "within" if row_energy.within(result.spice_energy, result.sta_row) else "outside"
    return (f"The second simulation: row {row_energy.ROW} of the library's array ({len(result.row.instances)} cells) "
            f"over the first {len(result.pairs)} operations of the same order drew {result.spice_energy * 1e15:.1f} fJ "
            f"in ngspice on the extracted cells and {result.sta_row * 1e15:.1f} fJ in OpenSTA's report_power, a "
            f"ratio of {result.ratio:.3f}, {verdict} the limit of {row_energy.LIMIT:.0%}.")


def main(variant: str, out: Path = OUT, cores: int = 0, document: Path | None = None) -> int:
    variant = variant_name(variant)
    out = Path(out).resolve()
    cores = cores or len(os.sched_getaffinity(0))
    document = document or ROOT / "doc" / f"study_{variant}.md"
    started = time.monotonic()
    stamp = commit()
    say(f"wamul block {variant}: study run at commit {stamp} into {out}")

    # characterise the kit cells of the baseline and draw the library's cells
    cells = kit_cells(variant, out)
    say(f"wamul block {variant}: the kit array holds {', '.join(cells)}")
    characterise(cells, out, cores)
    draw_library()

    # route, prove, time and measure both blocks, then the row check
    sides = {side: run_side(variant, side, out, cores) for side in SIDES}
    check = row_check(variant, out)

    # write the report
    pairs = every_pair()
    model = measure(pairs, products(variant, pairs))
    liberty = {"wamul": ["liberty/wamul_tt.lib", "liberty/wamul_ss.lib"],
               "kit": [str(timing.shown(out / "liberty" / f"kit_{corner}.lib")) for corner in CORNERS]}
    study = report.Study(variant, f"wamul block {variant}", stamp, sides, model, read_study()[variant],
                         power.SEED, power.PERIOD_NS,
                         "SDF max delays that OpenSTA wrote from the same Liberty, applied by Icarus Verilog "
                         "(-gspecify -ginterconnect), which drops a pulse shorter than the path delay",
                         liberty, check)
    document.parent.mkdir(parents=True, exist_ok=True)
    document.write_text(report.render(study))
    say(f"wamul block {variant}: wrote {document} in {time.monotonic() - started:.0f} s")
    return 0
