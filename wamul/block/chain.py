# Study timing and chain skew

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..model.array import ModelError, every_pair, products, variant_name
from ..progress import say
from .netlist import LIBRARY_BLOCK, PRODUCT_BITS
from .timing import (LIBRARY_PRODUCTS, NETLIST, SDC, SPEF, STUDY_LIBERTY, TimingError, TimingPath, array_module,
                     check_annotation, check_links, kit_liberty, liberty_files, liberty_listing, path_report,
                     port_cells_liberty, print_path, read_paths, routed_file, run_sta, sections, shown,
                     study_liberties, worst)

EDGES = ("rise", "fall")
STUDY_HINT = "the study routes its blocks into build/study/VARIANT/SIDE"


@dataclass(frozen=True)
class Bit:
    """The latest rising and the latest falling arrival at one product bit."""
    port: str
    rise: TimingPath
    fall: TimingPath

    @property
    def skew(self) -> float:
        return skew(self.rise.arrival, self.fall.arrival)


@dataclass(frozen=True)
class ArrayTiming:
    array: str
    corner: str
    worst: TimingPath
    bits: tuple[Bit, ...]
    linked: dict[str, Path]
    context: bool
    log: Path

    @property
    def worst_bit(self) -> Bit:
        return worst_bit(self.bits)


# Picks

def skew(rise: float, fall: float) -> float:
    """Rise minus fall as a share of their mean, in percent."""
    if rise <= 0 or fall <= 0:
        raise TimingError(f"arrivals {rise} ns and {fall} ns: a skew needs two arrivals above zero")
    return 100 * (rise - fall) / ((rise + fall) / 2)


def latest(paths, port: str, edge: str) -> TimingPath:
    """Return the path of latest arrival that ends at port on edge, the first of equals."""
    found = [path for path in paths if path.end == port and path.end_edge == edge]
    if not found:
        raise TimingError(f"{port} has no {edge} path from any input; a constant bit or a cut path "
                          f"has no edge to time, so its skew is refused rather than read as zero")
    best = found[0]
    for candidate in found[1:]:
        if candidate.arrival > best.arrival:
            best = candidate
    return best


def worst_bit(bits) -> Bit:
    """Return the bit of largest skew either way, the lowest of equals."""
    if not bits:
        raise TimingError("no bit to pick from")
    best = bits[0]
    for candidate in bits[1:]:
        if abs(candidate.skew) > abs(best.skew):
            best = candidate
    return best


def chain_table(rise_paths, fall_paths, product: str, width: int = PRODUCT_BITS) -> tuple[Bit, ...]:
    """One Bit per product bit, refusing a path to a bit outside the port's width."""
    for path in [*rise_paths, *fall_paths]:
        match = re.fullmatch(rf"{re.escape(product)}\[(\d+)\]", path.end)
        if not match or int(match[1]) >= width:
            raise TimingError(f"{path.log}: a path ends at {path.end}, which is no bit of {product}[{width - 1}:0]")
    ports = [f"{product}[{bit}]" for bit in range(width)]
    return tuple(Bit(port, latest(rise_paths, port, "rise"), latest(fall_paths, port, "fall")) for port in ports)


def constant_bits(values, width: int = PRODUCT_BITS) -> dict[int, int]:
    """The bits that hold one value over every product, with that value."""
    values = list(values)
    if not values:
        raise TimingError("no product to look at")
    ones, zeros = 0, 0
    for value in values:
        ones |= value
        zeros |= ~value
    return {bit: (ones >> bit) & 1 for bit in range(width) if not ((ones >> bit) & 1 and (zeros >> bit) & 1)}


def check_model(variant: str, product: str = "p") -> None:
    """Refuse a variant whose model holds a product bit constant, since sta finds no edge there."""
    fixed = constant_bits(products(variant, every_pair()))
    if fixed:
        bit, value = next(iter(fixed.items()))
        raise TimingError(f"{product}[{bit}] of {variant} is {value} for every operand pair, so it has no "
                          f"rising or falling arrival and no chain skew")


# Report

def chain_reports(arrays: dict[str, str]) -> dict[str, str]:
    return {f"{edge} {array}": path_report(product, edge) for array, product in arrays.items() for edge in EDGES}


def read_chain_report(path: Path, corner: str, arrays: dict[str, str], liberties, fallback: Path | None = None,
                      context: bool = False, labels: dict[str, str] | None = None,
                      width: int = PRODUCT_BITS) -> dict[str, ArrayTiming]:
    """Read the sta log of a chain run: the rise and fall paths of every array, checked against the
    Liberty read order."""
    path = Path(path)
    labels = labels or {}
    found = sections(path, list(chain_reports(arrays)))
    check_annotation(path, found["annotation"])
    linked, defined = liberty_listing(path, found["liberty"])
    check_links(path, linked, defined, liberties, fallback)
    result = {}
    for array, product in arrays.items():
        label = labels.get(array, array)
        edges = {edge: read_paths(path, found[f"{edge} {array}"], label, corner, linked, product, edge)
                 for edge in EDGES}
        bits = chain_table(edges["rise"], edges["fall"], product, width)
        result[array] = ArrayTiming(label, corner, worst([*edges["rise"], *edges["fall"]]), bits, linked,
                                    context, path)
    return result


# Runs

def time_study_block(folder: Path, variant: str, side: str, corner: str, out: Path,
                     liberty_folder: Path | None = None, context: bool = False) -> ArrayTiming:
    """Time a routed single-array study block at a corner: its worst path and the latest rise and
    fall of every product bit. The context run reads the kit's own Liberty alone."""
    try:
        variant = variant_name(variant)
    except ModelError as error:
        raise TimingError(str(error)) from None
    module = array_module(variant, side)
    if context and side != "kit":
        raise TimingError(f"the context run times a kit block from the kit's own Liberty, and {module} "
                          f"holds library cells")
    for name in (NETLIST, SPEF, SDC):
        routed_file(folder, name, hint=STUDY_HINT)
    check_model(variant)

    # pick the Liberty files
    label = f"{variant} {side}" + (" (kit's own Liberty, context only)" if context else "")
    run_folder = Path(out) / ("context" if context else "study") / corner
    run_folder.mkdir(parents=True, exist_ok=True)
    if context:
        liberties, fallback = [kit_liberty(corner)], None
    else:
        *own, kit = study_liberties(corner, STUDY_LIBERTY if liberty_folder is None else liberty_folder)
        fallback = port_cells_liberty(kit, run_folder)
        liberties = [*own, fallback]

    arrays = {variant: "p"}
    log = run_sta(folder, corner, liberties, module, chain_reports(arrays), run_folder, STUDY_HINT)
    return read_chain_report(log, corner, arrays, liberties, fallback, context, {variant: label})[variant]


def time_library_chain(folder: Path, corner: str, out: Path) -> dict[str, ArrayTiming]:
    """Time the routed library block for the chain skew of both arrays, library cells read first."""
    for variant in LIBRARY_PRODUCTS:
        check_model(variant, LIBRARY_PRODUCTS[variant])
    kit, library = liberty_files(corner)
    run_folder = Path(out) / corner
    run_folder.mkdir(parents=True, exist_ok=True)
    ports = port_cells_liberty(kit, run_folder)
    liberties = [library, ports]
    log = run_sta(folder, corner, liberties, LIBRARY_BLOCK, chain_reports(LIBRARY_PRODUCTS), run_folder)
    return read_chain_report(log, corner, LIBRARY_PRODUCTS, liberties, ports)


# Printed lines

def print_chain(timing: ArrayTiming) -> None:
    """Print the worst path and the chain skew table of an array at a corner."""
    print_path(timing.worst)
    say(f"wamul block: {timing.array} at {timing.corner}: chain skew, latest arrival per edge at each product bit")
    say(f"wamul block:   {'bit':<10}{'rise ns':>9}{'fall ns':>9}{'skew %':>9}")
    for bit in timing.bits:
        say(f"wamul block:   {bit.port:<10}{bit.rise.arrival:>9.3f}{bit.fall.arrival:>9.3f}{bit.skew:>+9.1f}")
    top = timing.worst_bit
    say(f"wamul block:   worst bit {top.port}: rise {top.rise.arrival:.3f} ns from {top.rise.start}, fall "
        f"{top.fall.arrival:.3f} ns from {top.fall.start}, skew {top.skew:+.1f} %; report in {shown(timing.log)}")
