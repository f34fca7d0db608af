# wamul command line

import argparse
import os
import sys
from pathlib import Path

from .geometry.gds import write_gds
from .geometry.mag import write_mag
from .model.array import VARIANTS
from .model.metrics import DEFAULT_SAMPLES, DEFAULT_SEED
from .model.tables import TABLE_FILE, TableError
from .progress import say
from .views.lef import write_lef

# The catalog reads the truth tables as it is imported. Keep its error for main to report in one
# line, because every command depends on the catalog and a traceback hides the file at fault.
try:
    from .cells import build, entry
except TableError as error:
    table_error = error
else:
    table_error = None

KIT = "sky130A"


class UsageError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise UsageError(f"unknown PDK '{kit}': wamul draws for {KIT} only")


def draw(names, out, root="."):
    """Draw and check every cell before any file is written, then write GDS, .mag and LEF."""
    cells = []
    for name in names:
        say(f"wamul cell: drawing {name}")
        cell = build(name, root)
        cell.check()
        cells.append(cell)

    out = Path(out)
    for cell in cells:
        name = cell.name
        command = f"wamul cell {name}"
        for folder in (out, out / "lef"):
            folder.mkdir(parents=True, exist_ok=True)
        write_gds([cell], out / f"{name}.gds")
        write_mag(cell, out / f"{name}.mag")
        directions = {pin: "INPUT" for pin in entry(name).inputs}
        directions.update({pin: "OUTPUT" for pin in entry(name).outputs})
        write_lef([cell], {name: directions}, out / "lef" / f"{name}.lef", command)
        say(f"wamul cell: {name} is {cell.width / 1000:.2f} by {cell.height / 1000:.2f} um, "
            f"wrote {out}/{name}.gds, .mag and lef/{name}.lef")


def command_cell(arguments):
    check_kit(arguments.pdk)
    draw(arguments.cells, arguments.out, arguments.root)
    return 0


def command_check(arguments):
    from . import check
    return check.main(arguments, draw)


def command_char(arguments):
    from .char import run
    check_kit(arguments.pdk)
    return run.main(arguments)


def command_size(arguments):
    from .char import sizing
    return sizing.main(arguments.rest)


def command_block(arguments):
    from .block import run
    return run.main(arguments)


def command_metrics(arguments):
    from .model import metrics
    return metrics.main(arguments)


def parser():
    top = argparse.ArgumentParser(prog="wamul", description="Draw, check and characterise the wamul cells.")
    commands = top.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="draw cells and write GDS, .mag, LEF and Verilog")
    cell.add_argument("cells", nargs="+")
    cell.add_argument("--out", default="build")
    cell.add_argument("--root", default=".", help="project folder holding cells/CELL.cdl")
    cell.add_argument("--pdk", default=os.environ.get("PDK", KIT))
    cell.set_defaults(run=command_cell)

    check = commands.add_parser("check", help="run signoff's drawn checks")
    check.add_argument("cells", nargs="*")
    check.add_argument("--config", default="signoff/wamul.toml")
    check.add_argument("--root", default=".", help="project folder")
    check.set_defaults(run=command_check)

    char = commands.add_parser("char", help="characterise cells into Liberty")
    char.add_argument("cells", nargs="+")
    char.add_argument("--corners", default="tt,ss", help="comma-separated corners (tt, ss, ff)")
    char.add_argument("--out", default=".", help="folder whose liberty/ receives the Liberty (default: the project's)")
    char.add_argument("--runs", default="build/char", help="folder of the ngspice runs")
    char.add_argument("--config", default="signoff/wamul.toml", help="signoff configuration for the extraction")
    char.add_argument("--root", default=".", help="project folder")
    char.add_argument("--workers", type=int, default=0, help="ngspice processes at once (default: one per core)")
    char.add_argument("--pdk", default=os.environ.get("PDK", KIT))
    char.set_defaults(run=command_char)

    commands.add_parser("lib", help="merge the views into one LEF, Liberty and Verilog library", add_help=False)

    block = commands.add_parser("block", help="study run of an array variant beside the kit-only array; array "
                                "netlists; proof and timing of the routed library block")
    block.add_argument("variant", type=str.lower, choices=[*VARIANTS, "lib"],
                       help="array variant of Table 3, or lib for the library block that holds EM1 and EM4")
    block.add_argument("--netlist", action="store_true", help="write the variant's netlist only, no study run")
    block.add_argument("--out", default="build/block", help="folder of the netlists (default: build/block)")
    block.add_argument("--routed", help="folder of the routed library block (from make block) to prove and time "
                       "the variant in")
    block.add_argument("--study", default="build/study", help="folder of the study run (default: build/study)")
    block.add_argument("--cores", type=int, default=0,
                       help="cores of the study run's flow and ngspice processes (default: every core)")
    block.set_defaults(run=command_block)

    metrics = commands.add_parser("metrics", help="error metrics of an array variant from the Python model")
    metrics.add_argument("variant", type=str.lower, choices=list(VARIANTS), help="array variant of Table 3")
    pairs = metrics.add_mutually_exclusive_group()
    pairs.add_argument("--exhaustive", action="store_true", help="every one of the 65536 operand pairs")
    pairs.add_argument("--samples", type=int, default=DEFAULT_SAMPLES,
                       help=f"operand pairs drawn at random (default: {DEFAULT_SAMPLES})")
    metrics.add_argument("--seed", type=int, default=DEFAULT_SEED, help=f"seed of the draw (default: {DEFAULT_SEED})")
    metrics.add_argument("--tables", default=str(TABLE_FILE), help="truth-table file (default: the package's)")
    metrics.set_defaults(run=command_metrics)

    size = commands.add_parser("size", help="sizing study at tt", add_help=False)
    size.add_argument("rest", nargs=argparse.REMAINDER)
    size.set_defaults(run=command_size)
    return top


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if table_error is not None:
        say(f"wamul: error: {table_error}", sys.stderr)
        return 1

    # hand the library merge and the sizing study their own options
    if argv[:1] == ["lib"]:
        from .views import library
        return library.main(argv[1:])
    if argv[:1] == ["size"]:
        from .char import sizing
        return sizing.main(argv[1:])

    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (ValueError, KeyError, OSError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        say(f"wamul {arguments.command}: error: {message}", sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
