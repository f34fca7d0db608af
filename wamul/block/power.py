# Gate-level power of a routed block

from __future__ import annotations

import random
import re
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from ..cells.catalog import CATALOG
from ..cells.kit import KIT
from ..model.array import VARIANTS, WIDTH, every_pair, products
from ..progress import say
from ..views.liberty_reader import LibertyError, read_liberty
from ..views.verilog import module_lines, write_verilog
from . import flow, timing
from .netlist import LIBRARY_BLOCK, LIBRARY_VARIANTS, PRODUCT_BITS
from .tools import run_tool
from .vcd import Toggles, VcdError, count_toggles
from .vcd import ArrivalCheck, ArrivalError, check_arrival, latest_edges

ROOT = Path(__file__).resolve().parents[2]
LIBRARY_MODELS = ROOT / "verilog" / "wamul.v"

# The seed of the operand order and the time per operand pair. The period is the SDC clock of
# the routed blocks, and every block's worst tt path must fit in it.
SEED = 21
PERIOD_NS = 10.0
SAMPLE_NS = 0.01

TESTBENCH_MODULE = "wamul_power"
INSTANCE = "block"
SCOPE = f"{TESTBENCH_MODULE}.{INSTANCE}"
STA_SCOPE = f"{TESTBENCH_MODULE}/{INSTANCE}"
PHYSICAL_KINDS = ("tap", "fill", "decap")

SDF = "block.sdf"
SDF_SCRIPT = "sdf.tcl"
SDF_LOG = "sdf.log"
MODELS = "kit_models.v"
TESTBENCH = "power_tb.v"
OPERANDS = "operands.hex"
IMAGE = "power.vvp"
COMPILE_LOG = "compile.log"
SIMULATION_LOG = "simulation.log"
MESSAGE_LOG = "messages.log"
ERROR_LOG = "errors.log"
PRODUCT_LOG = "products.log"
VCD = "block.vcd"
POWER_SCRIPT = "power.tcl"
POWER_LOG = "power.log"
SECTION = "wamul section "

STA_POLLS = 600
COMPILE_POLLS = 120
SIMULATION_POLLS = 3600

MODEL_NET = re.compile(r"(?:(em\d|ee)_)?(?:pp\d_\d_[xy]|fa\d_\d_[sc]|ha\d_\d_[sc])")
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


class PowerError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    folder: Path
    module: str
    products: dict[str, str]

    @property
    def netlist(self) -> Path:
        return self.folder / timing.NETLIST


@dataclass(frozen=True)
class Sdf:
    path: Path
    sources: dict[str, Path | None]
    worst_arrival: float
    iopaths: int
    interconnects: int
    doubled: int
    last_smaller: int


@dataclass(frozen=True)
class Simulation:
    pairs: int
    period: float
    seed: int | None
    vcd: Path
    start: float
    end: float
    seconds: float
    interconnects_skipped: int
    largest_skipped: float


@dataclass(frozen=True)
class Power:
    """Power in W over the VCD window and energy per operation in J."""
    internal: float
    switching: float
    leakage: float
    total: float
    period: float
    instances: tuple[str, ...] | None
    log: Path

    def energy(self, kind: str = "total") -> float:
        return getattr(self, kind) * self.period * 1e-9


@dataclass(frozen=True)
class Run:
    block: Block
    sdf: Sdf
    simulation: Simulation
    toggles: Toggles
    power: Power
    sta_seconds: float


# Block

def block(folder: Path) -> Block:
    """The routed block in folder, its module read from the netlist and its product ports from
    the module name."""
    folder = Path(folder)
    netlist = folder / timing.NETLIST
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise PowerError(f"{netlist}: no routed netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"{netlist}: cannot read: {error}") from None
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(modules) != 1:
        raise PowerError(f"{netlist}: {len(modules) or 'no'} modules, not one")
    module = modules[0]
    if module == LIBRARY_BLOCK:
        return Block(folder, module, {f"p_{variant}": variant for variant in LIBRARY_VARIANTS})
    match = re.fullmatch(r"(?:wamul|kit)_array_(\w+)", module)
    if match and match[1] in VARIANTS:
        return Block(folder, module, {"p": match[1]})
    raise PowerError(f"{netlist}: module {module} is neither {LIBRARY_BLOCK} nor an array wamul_array_VARIANT "
                     "or kit_array_VARIANT")


def instances(netlist: Path) -> list[tuple[str, str, dict[str, str]]]:
    """Master, name and pin connections of every instance of a flat netlist."""
    try:
        found = flow.read_netlist(netlist)
    except flow.FlowError as error:
        raise PowerError(str(error)) from None
    return [(instance.cell, name, instance.pins) for name, instance in found.instances.items()]


def masters(netlist: Path) -> dict[str, dict[str, str]]:
    """Every master of a flat netlist with the pins its first instance connects."""
    found = {}
    for master, _, pins in instances(netlist):
        found.setdefault(master, pins)
    return found


def driver_pins(block: Block) -> list[str]:
    """The output pins of every logic instance as inst/pin, one driver per net."""
    pins = []
    for master, name, _ in instances(block.netlist):
        cell = CATALOG.get(master) or KIT.get(master)
        if cell is not None:
            pins += [f"{name}/{pin}" for pin in cell.outputs]
        elif kind(master) not in PHYSICAL_KINDS:
            raise PowerError(f"{block.netlist}: no pins known for master {master} of {name}")
    return pins


def kind(master: str) -> str:
    return timing.kit_kind(master) if master.startswith(timing.KIT_PREFIXES) else "library"


# SDF from OpenSTA

def cell_names(path: Path) -> set[str]:
    try:
        return flow.liberty_cells([path])
    except flow.FlowError as error:
        raise PowerError(str(error)) from None


def expected_sources(found: set[str], liberty: list[Path]) -> dict[str, Path | None]:
    """The Liberty file every master must link to: the first of the files wamul wrote (all but
    the last) that defines it, else the kit's own Liberty (the last) for a port buffer, and none
    to check for taps, fills and decaps."""
    written = [(path, cell_names(path)) for path in liberty[:-1]]
    expected = {}
    for master in sorted(found):
        owner = next((path for path, names in written if master in names), None)
        if owner is None and kind(master) in PHYSICAL_KINDS:
            expected[master] = None
        elif owner is None and kind(master) == "buffer":
            expected[master] = liberty[-1]
        elif owner is None:
            raise PowerError(f"{master} is in the netlist and wamul wrote no Liberty for it "
                             f"(read: {', '.join(str(path) for path, _ in written)})")
        else:
            expected[master] = owner
    return expected


def sta_head(block: Block, liberty: list[Path]) -> str:
    reads = "\n".join(f"read_liberty {{{Path(path).resolve()}}}" for path in liberty)
    netlist, spef, sdc = (block.folder / name for name in (timing.NETLIST, timing.SPEF, timing.SDC))
    for path in (netlist, spef, sdc):
        if not path.is_file():
            raise PowerError(f"{path} is missing; the block in {block.folder} is not routed")
    netlist, spef, sdc = netlist.resolve(), spef.resolve(), sdc.resolve()
    return f"""{reads}
read_verilog {{{netlist}}}
link_design {block.module}
read_spef {{{spef}}}
read_sdc {{{sdc}}}

puts "{SECTION}annotation"
report_parasitic_annotation

# list the Liberty file of every master
puts "{SECTION}liberty"
set listed {{}}
foreach instance [get_cells *] {{
  set master [get_property $instance ref_name]
  if {{[lsearch -exact $listed $master] < 0}} {{
    lappend listed $master
    set cell [get_property $instance liberty_cell]
    if {{$cell == ""}} {{
      puts "wamul liberty $master none"
    }} else {{
      puts "wamul liberty $master [get_property [get_property $cell library] filename]"
    }}
  }}
}}
"""


def sta_sections(path: Path, wanted: list[str]) -> dict[str, list[tuple[int, str]]]:
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PowerError(f"{path}: no sta log") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"{path}: cannot read: {error}") from None
    found, current = {"": []}, ""
    for number, line in enumerate(lines, 1):
        if line.startswith(("Error", "Warning")):
            raise PowerError(f"{path}:{number}: {line.strip()}")
        if line.startswith(SECTION):
            current = line[len(SECTION):].strip()
            if current in found:
                raise PowerError(f"{path}:{number}: section {current} appears twice")
            found[current] = []
            continue
        found[current].append((number, line))
    for name in wanted:
        if name not in found:
            raise PowerError(f"{path}: no {name} section; sta stopped early or the log is not one of this run")
    return found


def check_sources(path: Path, lines, expected: dict[str, Path | None]) -> dict[str, Path | None]:
    """Hold the Liberty listing of the sta log to the expected file of every master."""
    listed = {}
    for number, line in lines:
        match = re.fullmatch(r"wamul liberty (\S+) (\S+)", line.strip())
        if not match:
            if line.strip():
                raise PowerError(f"{path}:{number}: unparsed Liberty line: {line.strip()!r}")
            continue
        listed[match[1]] = None if match[2] == "none" else Path(match[2])
    if set(listed) != set(expected):
        extra = sorted(set(listed) ^ set(expected))
        raise PowerError(f"{path}: the Liberty listing and the netlist differ in {extra[0]}")
    for master, source in sorted(listed.items()):
        wanted = expected[master]
        if wanted is None:
            continue
        if source is None or source.resolve() != Path(wanted).resolve():
            raise PowerError(f"{path}: {master} is linked to {source or 'no Liberty'}, not to {wanted}")
    return listed


def write_sdf(block: Block, liberty: list[Path], folder: Path) -> Sdf:
    """Write the SDF of a routed block at the corner of its Liberty files, read in the order
    given, and check that every master links to the file it should."""
    liberty = [Path(path) for path in liberty]
    if len(liberty) < 2:
        raise PowerError("give the Liberty files wamul wrote and the kit's own Liberty last")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (SDF, SDF_LOG):
        (folder / name).unlink(missing_ok=True)
    expected = expected_sources(set(masters(block.netlist)), liberty)

    # run sta
    script = sta_head(block, liberty) + f"""
# find the worst arrival
puts "{SECTION}worst"
set ends [find_timing_paths -path_delay max]
set points [get_property [lindex $ends 0] points]
puts "wamul worst [get_property [lindex $points end] arrival] [get_full_name [get_property [lindex $ends 0] endpoint]]"

write_sdf -no_timestamp -no_version -digits 4 {SDF}
puts "{SECTION}end"
"""
    (folder / SDF_SCRIPT).write_text(script)
    say(f"wamul power: sta writes the SDF of {block.module} from {', '.join(path.name for path in liberty)}")
    run_tool(["sta", "-no_init", "-no_splash", "-exit", SDF_SCRIPT], folder, SDF_LOG, STA_POLLS, PowerError)

    # check the log
    log = folder / SDF_LOG
    found = sta_sections(log, ["annotation", "liberty", "worst", "end"])
    try:
        timing.check_annotation(log, found["annotation"])
    except timing.TimingError as error:
        raise PowerError(str(error)) from None
    sources = check_sources(log, found["liberty"], expected)
    worst = [re.fullmatch(rf"wamul worst ({NUMBER}) (\S+)", line.strip()) for _, line in found["worst"]
             if line.strip()]
    if len(worst) != 1 or worst[0] is None:
        raise PowerError(f"{log}: the worst section holds no single arrival line")
    arrival = float(worst[0][1])
    if not 0 < arrival < PERIOD_NS:
        raise PowerError(f"{log}: the worst arrival {arrival} ns at {worst[0][2]} does not fit in the "
                         f"{PERIOD_NS} ns period")
    entries = read_sdf(folder / SDF)
    doubled, last_smaller = doubled_paths(entries)
    return Sdf(folder / SDF, sources, arrival, sum(1 for entry in entries if entry[1] == "IOPATH"),
               sum(1 for entry in entries if entry[1] == "INTERCONNECT"), doubled, last_smaller)


def doubled_paths(entries) -> tuple[int, int]:
    """Count the pin pairs with more than one IOPATH (the two unate arcs of an adder's SUM) and
    those whose last IOPATH, the one Icarus keeps, has not the largest delay."""
    paths = {}
    for _, kind, instance, source, sink, delay in entries:
        if kind == "IOPATH":
            paths.setdefault((instance, source, sink), []).append(delay)
    doubled = [delays for delays in paths.values() if len(delays) > 1]
    return len(doubled), sum(1 for delays in doubled if delays[-1] < max(delays))


def sdf_tokens(path: Path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PowerError(f"{path}: no SDF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"{path}: cannot read: {error}") from None
    for match in re.finditer(r'"[^"]*"|[()]|[^\s()"]+', text):
        yield text.count("\n", 0, match.start()) + 1, match[0]


def read_sdf(path: Path) -> list[tuple[int, str, str, str, str, float]]:
    """The IOPATH and INTERCONNECT entries of an SDF file as (line, kind, instance or '', from,
    to, largest delay in ns), refusing a truncated or garbled file."""
    tokens = list(sdf_tokens(path))
    if len(tokens) < 2 or [token for _, token in tokens[:2]] != ["(", "DELAYFILE"]:
        raise PowerError(f"{path}: not an SDF file (no DELAYFILE)")
    stack, entries, instance = [], [], ""
    for number, (line, token) in enumerate(tokens):
        if token == "(":
            stack.append([line])
        elif token != ")":
            if not stack:
                raise PowerError(f"{path}:{line}: text after the end of the DELAYFILE")
            stack[-1].append(token)
        elif not stack:
            raise PowerError(f"{path}:{line}: unmatched ')'")
        else:
            group = stack.pop()
            start, words = group[0], group[1:]
            if stack:
                stack[-1].append(words)
            elif number != len(tokens) - 1:
                raise PowerError(f"{path}:{line}: text after the end of the DELAYFILE")
            if words[:1] == ["INSTANCE"]:
                instance = words[1] if len(words) == 2 and isinstance(words[1], str) else ""
            elif words[:1] in (["IOPATH"], ["INTERCONNECT"]):
                owner = instance if words[0] == "IOPATH" else ""
                entries.append((start, words[0], owner, *delay_entry(path, start, words)))
    if stack:
        raise PowerError(f"{path}:{tokens[-1][0]}: truncated file, {len(stack)} groups left open")
    return entries


def delay_entry(path: Path, line: int, words) -> tuple[str, str, float]:
    """From, to and largest delay of an IOPATH or INTERCONNECT group."""
    if len(words) < 4 or not all(isinstance(word, str) for word in words[1:3]) \
            or not all(isinstance(word, list) for word in words[3:]):
        raise PowerError(f"{path}:{line}: garbled {words[0]}")
    values = []
    for delay in words[3:]:
        if len(delay) != 1 or not isinstance(delay[0], str):
            raise PowerError(f"{path}:{line}: garbled delay in {words[0]}")
        try:
            values += [float(item) for item in delay[0].split(":") if item]
        except ValueError:
            raise PowerError(f"{path}:{line}: garbled delay '{delay[0]}' in {words[0]}") from None
    if not values:
        raise PowerError(f"{path}:{line}: {words[0]} without a delay")
    return words[1], words[2], max(values)


# Verilog models

def write_models(block: Block, kit_liberty: Path | None, folder: Path) -> list[Path]:
    """The model files of every master: the library's own, the characterised kit cells' models
    written from kit_liberty, and empty modules for the kit's physical-only cells."""
    found = masters(block.netlist)
    modules, library_cells = [], False
    kit_library = None
    for master, pins in sorted(found.items()):
        if master in CATALOG:
            library_cells = True
        elif master in KIT:
            if kit_liberty is None:
                raise PowerError(f"{block.netlist}: kit cell {master} needs the characterised kit Liberty")
            try:
                kit_library = kit_library or read_liberty(kit_liberty)
                modules.append(module_lines(master, kit_library))
            except (LibertyError, KeyError) as error:
                raise PowerError(f"cannot write the model of {master} from {kit_liberty}: {error}") from None
        elif kind(master) in PHYSICAL_KINDS:
            ports = ", ".join(pins)
            modules.append([f"module {master} ({ports});", *([f"  inout {ports};"] if pins else []), "endmodule"])
        else:
            raise PowerError(f"{block.netlist}: no Verilog model for master {master}")
    paths = [LIBRARY_MODELS] if library_cells else []
    if modules:
        path = Path(folder) / MODELS
        write_verilog(path, "wamul power", modules)
        paths.append(path)
    return paths


# Gate-level simulation

def shuffled_pairs(seed: int = SEED) -> list[tuple[int, int]]:
    pairs = every_pair()
    random.Random(seed).shuffle(pairs)
    return pairs


def dumped(block: Block) -> list[str]:
    """The ports of the block and the driver pin of every net, which are what sta annotates from
    a VCD (it finds no pin by the name of an inner net)."""
    return ["a", "b", *block.products, *driver_pins(block)]


def reference(name: str) -> str:
    """The hierarchical reference of a port or an inst/pin of the block."""
    parts = name.split("/")
    return ".".join([INSTANCE, *(f"{part} " if part.startswith("\\") else part for part in parts)])


def testbench(block: Block, sdf: Path, count: int, period: float) -> str:
    """Apply the pairs one per period and pair 0 again at the end, sampling each product just
    before the next pair. The dump starts at the first sample, so the VCD spans exactly count
    operations."""
    ports = list(block.products)
    wires = "\n".join(f"  wire [15:0] {port};" for port in ports)
    connections = ", ".join([".a(a)", ".b(b)", *(f".{port}({port})" for port in ports)])
    shown = " ".join("%h" for _ in ports)
    dumps = "\n".join(f"        $dumpvars(1, {reference(name)});" for name in dumped(block))
    return f"""`timescale 1ns / 1ps

module {TESTBENCH_MODULE};
  reg [7:0] a, b;
{wires}
  reg [15:0] operands [0:{count - 1}];
  integer log, pair;

  {block.module} {INSTANCE} ({connections});

  initial begin
    $readmemh("{OPERANDS}", operands);
    $sdf_annotate("{sdf}", {INSTANCE});
    log = $fopen("{PRODUCT_LOG}", "w");
    for (pair = 0; pair <= {count}; pair = pair + 1) begin
      {{a, b}} = operands[pair % {count}];
      #{period - SAMPLE_NS:.3f};
      if (pair == 0) begin
        $dumpfile("{VCD}");
{dumps}
      end
      $fdisplay(log, "%h %h {shown}", a, b, {", ".join(ports)});
      if (pair < {count})
        #{SAMPLE_NS:.3f};
    end
    $fdisplay(log, "pairs %0d", pair);
    $fclose(log);
    $finish;
  end
endmodule
"""


def read_products(path: Path, block: Block, pairs: list[tuple[int, int]]) -> list[tuple[int, ...]]:
    """The products of a product log, one line per applied pair and a closing count, each checked
    against the model's."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise PowerError(f"{path}: no product log; the simulation wrote none") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PowerError(f"{path}: cannot read the product log: {error}") from None
    expected = list(zip(*(products(variant, pairs) for variant in block.products.values())))
    pattern = re.compile(r"([0-9a-f]{2}) ([0-9a-f]{2})" + r" ([0-9a-fxz]{4})" * len(block.products))
    found = []
    for number, line in enumerate(lines, 1):
        closing = re.fullmatch(r"pairs (\d+)", line)
        if closing:
            if int(closing[1]) != len(pairs) or len(found) != len(pairs) or number != len(lines):
                raise PowerError(f"{path}:{number}: closing line '{line}' after {len(found)} of {len(pairs)} pairs")
            return found
        if len(found) == len(pairs):
            raise PowerError(f"{path}:{number}: line '{line}' after the last of {len(pairs)} pairs")
        match = pattern.fullmatch(line)
        if not match:
            raise PowerError(f"{path}:{number}: garbled line '{line}'")
        a, b = int(match[1], 16), int(match[2], 16)
        if (a, b) != pairs[len(found)]:
            raise PowerError(f"{path}:{number}: pair a={a} b={b} out of order, a={pairs[len(found)][0]} "
                             f"b={pairs[len(found)][1]} expected")
        if any(re.search("[xz]", value) for value in match.groups()[2:]):
            raise PowerError(f"{path}:{number}: the product of a={a} b={b} has X or Z bits: {line}")
        values = tuple(int(value, 16) for value in match.groups()[2:])
        for port, got, wanted in zip(block.products, values, expected[len(found)]):
            if got != wanted:
                raise PowerError(f"{path}:{number}: {port} of a={a} b={b} is {got}, the model's "
                                 f"{block.products[port]} product is {wanted}")
        found.append(values)
    raise PowerError(f"{path}:{len(lines)}: truncated log, {len(found)} of {len(pairs)} pairs and no closing line")


def check_annotation(folder: Path, sdf: Path, entries, finish_ps: int) -> tuple[int, float]:
    """Refuse every SDF message of the simulation but a skipped INTERCONNECT from an input port,
    and a run that did not reach its end; return the count and the largest delay of the skipped
    INTERCONNECT entries."""
    messages, errors = folder / MESSAGE_LOG, folder / ERROR_LOG
    try:
        lines = messages.read_text().splitlines()
        error_lines = errors.read_text().splitlines()
    except FileNotFoundError as error:
        raise PowerError(f"{error.filename}: no simulation log") from None
    at = {entry[0]: entry for entry in entries}
    skipped, created, largest, finished = 0, 0, 0.0, False
    for number, line in enumerate(lines, 1):
        if line.startswith("SDF INFO: "):
            created += line.endswith(": Created a vpiInterModPath")
            continue
        if re.fullmatch(r"VCD info: dumpfile \S+ opened for output\.", line):
            continue
        match = re.fullmatch(rf"{TESTBENCH}:\d+: \$finish called at (\d+) \(1ps\)", line)
        if match and number == len(lines):
            if int(match[1]) != finish_ps:
                raise PowerError(f"{messages}:{number}: the simulation ended at {match[1]} ps, not at {finish_ps} ps")
            finished = True
            continue

        # skip an INTERCONNECT from an input port only
        match = re.fullmatch(r"SDF ERROR: (.+):(\d+): Could not find intermodpath!", line)
        entry = at.get(int(match[2])) if match and Path(match[1]).name == Path(sdf).name else None
        if entry is None or entry[1] != "INTERCONNECT" or not re.fullmatch(r"[ab]\[\d+\]", entry[3]):
            raise PowerError(f"{messages}:{number}: SDF annotation failed or unexpected line: {line.strip()}")
        skipped += 1
        largest = max(largest, entry[5])
    if not finished:
        raise PowerError(f"{messages}: the simulation did not reach its $finish")

    # vvp writes a VPI error and the two ports of every skipped entry to stderr
    vpi = 0
    for number, line in enumerate(error_lines, 1):
        if line == "VPI error: Could not insert intermodpath!":
            vpi += 1
        elif not line.startswith(("\tport1 = ", "\tport2 = ")):
            raise PowerError(f"{errors}:{number}: unexpected line: {line.strip()}")
    if vpi != skipped:
        raise PowerError(f"{errors}: {vpi} VPI errors for {skipped} skipped INTERCONNECT entries")
    interconnects = sum(1 for entry in entries if entry[1] == "INTERCONNECT")
    if created + skipped != interconnects:
        raise PowerError(f"{messages}: Icarus placed {created} and skipped {skipped} of the {interconnects} "
                         f"INTERCONNECT entries of {sdf}")
    return skipped, largest


def simulate(block: Block, sdf: Path, models: list[Path], folder: Path, pairs: list[tuple[int, int]],
             seed: int | None = SEED, period: float = PERIOD_NS) -> Simulation:
    """Simulate the routed netlist with the SDF over the pairs and check every product."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (TESTBENCH, OPERANDS, IMAGE, COMPILE_LOG, SIMULATION_LOG, MESSAGE_LOG, ERROR_LOG, PRODUCT_LOG, VCD):
        (folder / name).unlink(missing_ok=True)
    entries = read_sdf(sdf)
    sources = [block.netlist, *map(Path, models)]
    for source in sources:
        if not source.is_file():
            raise PowerError(f"{source}: no such Verilog file")
    (folder / OPERANDS).write_text("".join(f"{a:02x}{b:02x}\n" for a, b in pairs))
    (folder / TESTBENCH).write_text(testbench(block, Path(sdf).resolve(), len(pairs), period))

    # compile and simulate
    start = time.monotonic()
    say(f"wamul power: compiling {block.netlist} with {len(models)} model files in {folder}")
    run_tool(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-s", TESTBENCH_MODULE, "-o", IMAGE,
              TESTBENCH, *(str(source.resolve()) for source in sources)], folder, COMPILE_LOG, COMPILE_POLLS,
             PowerError)
    say(f"wamul power: simulating {len(pairs)} operand pairs, {period} ns each, with {Path(sdf).name}")
    # keep stderr apart, because vvp interleaves it with stdout in the middle of lines
    if shutil.which("vvp") is None:
        raise PowerError("vvp is not on the PATH")
    run_tool(["sh", "-c", f"exec vvp -n -l {MESSAGE_LOG} {IMAGE} -sdf-verbose 2> {ERROR_LOG}"], folder,
             SIMULATION_LOG, SIMULATION_POLLS, PowerError)
    seconds = time.monotonic() - start

    # check the annotation and the products
    finish = round((len(pairs) + 1) * period * 1000 - SAMPLE_NS * 1000)
    skipped, largest = check_annotation(folder, Path(sdf), entries, finish)
    read_products(folder / PRODUCT_LOG, block, [*pairs, pairs[0]])
    say(f"wamul power: all {len(pairs) + 1} products equal the model's ({seconds:.1f} s)")
    start = period - SAMPLE_NS
    return Simulation(len(pairs), period, seed, folder / VCD, start, start + len(pairs) * period, seconds, skipped,
                      largest)


# Power from OpenSTA

def read_power(path: Path, instances: tuple[str, ...] | None, annotated: int | None = None
               ) -> tuple[float, float, float, float]:
    """Internal, switching, leakage and total power (W) from the power section of an sta log,
    with the count of pins read_vcd must have annotated when given."""
    path = Path(path)
    found = sta_sections(path, ["activity", "power", "end"])
    counts = []
    for number, line in found["activity"]:
        match = re.fullmatch(r"Annotated (\d+) pin activities\.", line.strip())
        if match:
            counts.append(int(match[1]))
        elif line.strip():
            raise PowerError(f"{path}:{number}: unparsed activity line: {line.strip()!r}")
    if len(counts) != 1 or not counts[0]:
        raise PowerError(f"{path}: read_vcd annotated no pin activities")
    if annotated is not None and counts[0] != annotated:
        raise PowerError(f"{path}: read_vcd annotated {counts[0]} pins, not the {annotated} of the VCD")
    rows, lines = {}, [(number, line) for number, line in found["power"] if line.strip()]
    if not lines:
        raise PowerError(f"{path}: the power section is empty")
    for number, line in lines:
        words = line.split()
        if set(line.strip()) == {"-"} or words[:2] in (["Group", "Internal"], ["Internal", "Switching"]) \
                or words[:3] == ["Power", "Power", "Power"]:
            continue
        if instances is None:
            match = re.fullmatch(rf"(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                                 line.strip())
            if match and match[1] in (*GROUPS, "Total"):
                rows[match[1]] = tuple(float(value) for value in match.groups()[1:])
                continue
            if re.fullmatch(rf"(?:{NUMBER}%\s*)+", line.strip()):
                continue
        else:
            match = re.fullmatch(rf"({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)", line.strip())
            if match:
                if match[5] in rows:
                    raise PowerError(f"{path}:{number}: instance {match[5]} appears twice")
                rows[match[5]] = tuple(float(value) for value in match.groups()[:4])
                continue
        raise PowerError(f"{path}:{number}: unparsed power line: {line.strip()!r}")

    # sum the rows
    if instances is None:
        missing = [name for name in (*GROUPS, "Total") if name not in rows]
        if missing:
            raise PowerError(f"{path}: the power report has no {missing[0]} row")
        total = rows["Total"]
        parts = [sum(rows[group][column] for group in GROUPS) for column in range(4)]
        if any(abs(part - value) > 1e-3 * max(abs(value), 1e-15) for part, value in zip(parts, total)):
            raise PowerError(f"{path}: the groups do not add up to the Total row")
    else:
        if set(rows) != set(instances):
            names = sorted(set(rows) ^ set(instances))
            raise PowerError(f"{path}: the report and the instances asked for differ in {names[0]}")
        total = tuple(sum(row[column] for row in rows.values()) for column in range(4))
    if abs(sum(total[:3]) - total[3]) > 1e-3 * max(abs(total[3]), 1e-15):
        raise PowerError(f"{path}: internal, switching and leakage do not add up to the total")
    return total


def report_power(block: Block, liberty: list[Path], vcd: Path, folder: Path, period: float = PERIOD_NS,
                 instances: list[str] | None = None, scope: str = STA_SCOPE, annotated: int | None = None) -> Power:
    """Read the VCD into sta and report the power of the block, or of some of its instances.
    The scope is the block's instance path in the VCD, with / between levels."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / POWER_LOG).unlink(missing_ok=True)
    vcd = Path(vcd)
    if not vcd.is_file():
        raise PowerError(f"{vcd}: no VCD file")
    liberty = [Path(path) for path in liberty]
    expected = expected_sources(set(masters(block.netlist)), liberty)
    chosen = tuple(instances) if instances is not None else None
    if chosen is not None and not chosen:
        raise PowerError("no instances to report")
    selection = f" -instances [get_cells {{{' '.join(chosen)}}}]" if chosen else ""
    script = sta_head(block, liberty) + f"""
puts "{SECTION}activity"
read_vcd -scope {scope} {{{vcd.resolve()}}}

puts "{SECTION}power"
report_power{selection} -digits 6
puts "{SECTION}end"
"""
    (folder / POWER_SCRIPT).write_text(script)
    say(f"wamul power: sta reads {vcd.name} and reports the power of "
        f"{f'{len(chosen)} instances of ' if chosen else ''}{block.module}")
    run_tool(["sta", "-no_init", "-no_splash", "-exit", POWER_SCRIPT], folder, POWER_LOG, STA_POLLS, PowerError)
    log = folder / POWER_LOG
    found = sta_sections(log, ["annotation", "liberty"])
    try:
        timing.check_annotation(log, found["annotation"])
    except timing.TimingError as error:
        raise PowerError(str(error)) from None
    check_sources(log, found["liberty"], expected)
    internal, switching, leakage, total = read_power(log, chosen, annotated)
    return Power(internal, switching, leakage, total, period, chosen, log)


# Whole run

def model_pins(block: Block) -> dict[str, list[str]]:
    """The driver pins of the nets the array model names (each partial product and the sum and
    carry of each adder), by variant. There are 176 per array, fewer where an adder's output is
    a plain connection to one of its inputs (the kit's AMA4 carry)."""
    found = {variant: [] for variant in block.products.values()}
    for master, name, pins in instances(block.netlist):
        cell = CATALOG.get(master) or KIT.get(master)
        for pin in cell.outputs if cell is not None else ():
            net = pins.get(pin, "")
            port = re.fullmatch(r"(\w+)\[\d+\]", net)
            inner = MODEL_NET.fullmatch(net)
            if port and port[1] in block.products:
                variant = block.products[port[1]]
            elif inner and (inner[1] or len(found) == 1):
                variant = inner[1] or next(iter(found))
            else:
                continue
            if variant not in found:
                raise PowerError(f"{block.netlist}: net {net} of {name} belongs to no array of {block.module}")
            found[variant].append(f"{name}/{pin}")
    return found


def run(folder: Path, liberty: list[Path], out: Path, kit_liberty: Path | None = None, count: int | None = None,
        seed: int = SEED) -> Run:
    """SDF, models, simulation over the first count pairs of the seeded shuffle (all when None),
    toggle count and power of the routed block in folder."""
    routed = block(folder)
    out = Path(out)
    start = time.monotonic()
    sdf = write_sdf(routed, liberty, out)
    sta_seconds = time.monotonic() - start
    models = write_models(routed, kit_liberty, out)
    pairs = shuffled_pairs(seed)[:count] if count is not None else shuffled_pairs(seed)
    simulation = simulate(routed, sdf.path, models, out, pairs, seed)
    try:
        toggles = count_toggles(simulation.vcd, SCOPE, simulation.start, simulation.end, simulation.period)
    except VcdError as error:
        raise PowerError(str(error)) from None
    pins = 2 * WIDTH + PRODUCT_BITS * len(routed.products) + len(driver_pins(routed))
    start = time.monotonic()
    power = report_power(routed, liberty, simulation.vcd, out, simulation.period, annotated=pins)
    sta_seconds += time.monotonic() - start
    result = Run(routed, sdf, simulation, toggles, power, sta_seconds)
    print_run(result)
    return result


def print_run(result: Run) -> None:
    simulation, power, toggles = result.simulation, result.power, result.toggles
    drivers = [name for name in toggles.counts if "/" in name]
    say(f"wamul power: {result.block.module}: {simulation.pairs} operand pairs in the order of "
        f"random.Random({simulation.seed}).shuffle(every_pair()), one per {simulation.period} ns, "
        f"SDF max delays from sta (worst path {result.sdf.worst_arrival:.3f} ns)")
    say(f"wamul power:   energy per operation {power.energy() * 1e12:.3f} pJ (internal "
        f"{power.energy('internal') * 1e12:.3f}, switching {power.energy('switching') * 1e12:.3f}, leakage "
        f"{power.energy('leakage') * 1e12:.5f})")
    say(f"wamul power:   toggles per operation on {len(drivers)} cell-driven nets "
        f"{toggles.per_operation(drivers):.1f}, "
        f"{toggles.settled_per_operation(drivers):.1f} of them settled (what a zero-delay run toggles)")
    for variant, pins in model_pins(result.block).items():
        say(f"wamul power:   {variant}: toggles per operation on the {len(pins)} model nets "
            f"{toggles.per_operation(pins):.1f}, settled {toggles.settled_per_operation(pins):.1f}")
    say(f"wamul power:   {result.sdf.doubled} pin pairs have two IOPATH entries and Icarus keeps the last, "
        f"which is not the larger in {result.sdf.last_smaller} of them")
    say(f"wamul power:   simulation {simulation.seconds:.1f} s, sta {result.sta_seconds:.1f} s, VCD "
        f"{simulation.vcd.stat().st_size / 1e6:.1f} MB; {simulation.interconnects_skipped} INTERCONNECT entries "
        f"from input ports not placed by Icarus (largest {simulation.largest_skipped * 1000:.1f} ps)")


# Simulated arrivals against sta

def check_arrivals(vcd: Path, pairs: int, bits, period: float = PERIOD_NS, scope: str = SCOPE) -> list[ArrivalCheck]:
    """Hold the latest simulated rise and fall of product bits to sta's latest arrivals of the same
    edges. The bits are chain.Bit records and the VCD is that of a run over pairs operand pairs."""
    bits = list(bits)
    start = period - SAMPLE_NS
    say(f"wamul power: reading the latest edges of {', '.join(bit.port for bit in bits)} from {vcd}")
    checks = []
    try:
        edges = latest_edges(vcd, scope, [bit.port for bit in bits], start, start + pairs * period, period)
        for bit in bits:
            found = edges[bit.port]
            say(f"wamul power:   {bit.port}: simulated rise {found.rise:.3f} ns, fall {found.fall:.3f} ns; "
                f"sta rise {bit.rise.arrival:.3f} ns, fall {bit.fall.arrival:.3f} ns")
            checks += check_arrival(found, bit.rise.arrival, bit.fall.arrival)
    except (VcdError, ArrivalError) as error:
        raise PowerError(str(error)) from None
    for check in checks:
        say(f"wamul power:   {check.bit} {check.edge}: {check.difference:+.1f} % from sta, latest in the "
            f"period of {check.period:g} ns")
    return checks
