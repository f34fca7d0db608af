# wamul block

from __future__ import annotations

from pathlib import Path

from ..cells import LAYOUTS
from ..progress import say
from .netlist import LIBRARY_VARIANTS, arrays, counts, verilog


class BlockError(ValueError):
    pass


def write_netlist(variant: str, out: Path) -> Path:
    """Write the structural Verilog of a variant, or of the library block, and print its cell counts."""
    module, parts = arrays(variant)
    instances = [instance for part in parts for instance in part.instances]
    unbuilt = sorted({instance.cell for instance in instances} - set(LAYOUTS))
    if unbuilt:
        raise BlockError(f"{variant}: the netlist uses cells that have no layout yet: {', '.join(unbuilt)}")
    folder = out / variant
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{module}.v"
    path.write_text(verilog(module, parts, f"wamul block {variant}"))
    tally = ", ".join(f"{count} {cell}" for cell, count in sorted(counts(instances).items()))
    say(f"wamul block: {variant}: {len(instances)} cells ({tally}), wrote {path}")
    return path


def report_routed(variant: str, routed: Path, out: Path) -> None:
    """Prove one array of the routed library block over every operand pair, print its metrics
    beside the model's, and time it at tt and ss."""
    from . import prove, timing
    netlist = routed / "6_final.v"
    try:
        proof = prove.prove(variant, netlist, out / "proof" / variant)
        prove.print_metrics(proof)

        # time the array at both corners, then give the block's figures
        for corner in ("tt", "ss"):
            timing.print_path(timing.worst_paths(routed, corner, out / "timing" / variant)[variant])
        timing.print_figures(timing.block_figures(routed))
    except (prove.ProofError, timing.TimingError, timing.FiguresError) as error:
        raise BlockError(str(error)) from None


def main(arguments) -> int:
    out = Path(arguments.out)

    # refuse a routed run that can't be made before anything is written
    if arguments.routed:
        if arguments.variant not in LIBRARY_VARIANTS:
            raise BlockError(f"{arguments.variant} is not in the routed library block, which holds "
                             f"{', '.join(LIBRARY_VARIANTS)}")
        if not (Path(arguments.routed) / "6_final.v").is_file():
            raise BlockError(f"no routed netlist in {arguments.routed}; make block makes it")

    # a variant without --routed or --netlist is a study run
    if arguments.variant != "lib" and not arguments.routed and not arguments.netlist:
        from . import study
        try:
            return study.main(arguments.variant, Path(arguments.study), arguments.cores)
        except study.ERRORS as error:
            raise BlockError(str(error)) from None

    write_netlist(arguments.variant, out)
    if arguments.routed:
        report_routed(arguments.variant, Path(arguments.routed), out)
    return 0
