# Exhaustive proof of a routed block

from __future__ import annotations

import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

from ..model.array import ModelError, every_pair, products, variant_name
from ..model.metrics import METRICS, Metrics, figure, measure
from ..progress import say
from .netlist import LIBRARY_BLOCK, LIBRARY_VARIANTS
from .timing import SIDES
from .tools import run_tool

ROOT = Path(__file__).resolve().parents[2]
MODELS = ROOT / "verilog" / "wamul.v"
KIT_MODELS = ("primitives.v", "sky130_fd_sc_hd.v")
SETTLE_NS = 10
COMPILE_POLLS = 60
SIMULATION_POLLS = 600

TESTBENCH = "proof_tb.v"
IMAGE = "proof.vvp"
COMPILE_LOG = "compile.log"
SIMULATION_LOG = "simulation.log"
PRODUCT_LOG = "products.log"
RUN_FILES = (TESTBENCH, IMAGE, COMPILE_LOG, SIMULATION_LOG, PRODUCT_LOG)

PRODUCT_LINE = re.compile(r"([0-9a-f]{2}) ([0-9a-f]{2}) ([0-9a-fxzXZ]{4})")
CLOSING_LINE = re.compile(r"pairs (\d+)")


class ProofError(ValueError):
    pass


@dataclass(frozen=True)
class Proof:
    variant: str
    products: tuple[int, ...]
    metrics: Metrics
    module: str = LIBRARY_BLOCK


def testbench(variant: str, count: int, module: str = LIBRARY_BLOCK) -> str:
    if module == LIBRARY_BLOCK:
        wires, ports, product = "p_em1, p_em4", ".p_em1(p_em1), .p_em4(p_em4)", f"p_{variant}"
    else:
        wires, ports, product = "p", ".p(p)", "p"
    return f"""`timescale 1ns / 1ps

module wamul_proof;
  reg [7:0] a, b;
  wire [15:0] {wires};
  integer log, pair;

  {module} block (.a(a), .b(b), {ports});

  // step a outer and b inner, as every_pair() does
  initial begin
    log = $fopen("{PRODUCT_LOG}", "w");
    for (pair = 0; pair < {count}; pair = pair + 1) begin
      a = pair[15:8];
      b = pair[7:0];
      #{SETTLE_NS};
      $fdisplay(log, "%h %h %h", a, b, {product});
    end
    $fdisplay(log, "pairs %0d", pair);
    $fclose(log);
    $finish;
  end
endmodule
"""


def read_log(path: Path, pairs: list[tuple[int, int]]) -> list[int]:
    """Products of a product log, one line per pair in the order of pairs and a closing count."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ProofError(f"{path}: no product log; the simulation wrote none") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ProofError(f"{path}: cannot read the product log: {error}") from None

    found = []
    for number, line in enumerate(lines, 1):
        # accept the closing line only right after the last pair
        closing = CLOSING_LINE.fullmatch(line)
        if closing:
            if int(closing[1]) != len(pairs) or len(found) != len(pairs):
                raise ProofError(f"{path}:{number}: closing line '{line}' after {len(found)} of "
                                 f"{len(pairs)} pairs")
            if number != len(lines):
                raise ProofError(f"{path}:{number + 1}: line after the closing line")
            return found
        if len(found) == len(pairs):
            raise ProofError(f"{path}:{number}: line '{line}' after the last of {len(pairs)} pairs")

        match = PRODUCT_LINE.fullmatch(line)
        if not match:
            raise ProofError(f"{path}:{number}: garbled line '{line}'")
        a, b = int(match[1], 16), int(match[2], 16)
        expected = pairs[len(found)]
        if (a, b) != expected:
            raise ProofError(f"{path}:{number}: pair a={a} b={b} out of order, "
                             f"a={expected[0]} b={expected[1]} expected")
        if re.search("[xzXZ]", match[3]):
            raise ProofError(f"{path}:{number}: the product of a={a} b={b} is {match[3]}, with X or Z bits")
        found.append(int(match[3], 16))

    raise ProofError(f"{path}:{len(lines)}: truncated log, {len(found)} of {len(pairs)} pairs "
                     "and no closing line")


def clear(folder: Path) -> None:
    """Empty the run folder, refusing one that holds files of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    others = sorted(entry.name for entry in folder.iterdir() if entry.name not in RUN_FILES)
    if others:
        raise ProofError(f"{folder}: holds {others[0]}, which is no file of a proof run; "
                         "give every proof its own folder")
    for name in RUN_FILES:
        (folder / name).unlink(missing_ok=True)


def array_modules(variant: str) -> tuple[str, ...]:
    return tuple(pattern.format(variant) for pattern in SIDES.values())


def prove(variant: str, netlist: Path, folder: Path, models: list[Path] | None = None,
          module: str = LIBRARY_BLOCK) -> Proof:
    """Simulate a routed block over every operand pair and compare each product of the variant with
    the model. The block is the library block or a single-array block (ports a, b and p)."""
    try:
        variant = variant_name(variant)
    except ModelError as error:
        raise ProofError(str(error)) from None
    if module == LIBRARY_BLOCK and variant not in LIBRARY_VARIANTS:
        raise ProofError(f"{variant} is not in the library block, which holds {', '.join(LIBRARY_VARIANTS)}")
    if module != LIBRARY_BLOCK and module not in array_modules(variant):
        raise ProofError(f"{module} is no block of {variant}; a single-array block of {variant} is one of "
                         f"{', '.join(array_modules(variant))}")
    label = variant if module == LIBRARY_BLOCK else module

    # gather the sources
    if "PDK_ROOT" not in os.environ:
        raise ProofError("PDK_ROOT is not set, so the kit's Verilog models can't be found")
    kit = Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    models = [MODELS] if models is None else list(models)
    sources = [Path(netlist), *map(Path, models), *(kit / name for name in KIT_MODELS)]
    for source in sources:
        if not source.is_file():
            raise ProofError(f"{source}: no such Verilog file")

    # write the testbench
    folder = Path(folder)
    clear(folder)
    pairs = every_pair()
    (folder / TESTBENCH).write_text(testbench(variant, len(pairs), module))

    # compile and simulate
    start = time.monotonic()
    say(f"wamul block: {label} proof: compiling {netlist} with {len(sources) - 1} model files in {folder}")
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "wamul_proof", "-o", IMAGE, TESTBENCH,
              *(str(source.resolve()) for source in sources)], folder, COMPILE_LOG, COMPILE_POLLS, ProofError)
    say(f"wamul block: {label} proof: simulating {len(pairs)} operand pairs, {SETTLE_NS} ns each")
    run_tool(["vvp", "-n", IMAGE], folder, SIMULATION_LOG, SIMULATION_POLLS, ProofError)

    # compare with the model
    routed = read_log(folder / PRODUCT_LOG, pairs)
    model = products(variant, pairs)
    for (a, b), got, expected in zip(pairs, routed, model):
        if got != expected:
            raise ProofError(f"{label}: the routed product of a={a} b={b} is {got}, "
                             f"the model's is {expected}")
    say(f"wamul block: {label} proof: all {len(pairs)} products equal the model's "
        f"({time.monotonic() - start:.1f} s)")
    return Proof(variant, tuple(routed), measure(pairs, routed), module)


def print_metrics(proof: Proof) -> None:
    """Print the metrics of a proof beside the model's, and refuse any that differ."""
    pairs = every_pair()
    model = measure(pairs, products(proof.variant, pairs))
    say(f"{'metric':<8}{'routed':<10}model")
    for metric in METRICS:
        say(f"{metric:<8}{figure(metric, getattr(proof.metrics, metric)):<10}"
            f"{figure(metric, getattr(model, metric))}")
    differ = [metric for metric in METRICS if getattr(proof.metrics, metric) != getattr(model, metric)]
    if differ:
        raise ProofError(f"{proof.variant}: the routed {differ[0]} is {getattr(proof.metrics, differ[0])!r}, "
                         f"the model's is {getattr(model, differ[0])!r}")
