# Library block timing and area

from __future__ import annotations

import os
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..progress import say
from .netlist import LIBRARY_BLOCK, LIBRARY_VARIANTS
from .tools import run_tool

ROOT = Path(__file__).resolve().parents[2]
LIBRARY_LEF = ROOT / "lef" / "wamul.lef"
KIT_CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
KIT_LEFS = ("lef/sky130_fd_sc_hd.lef", "lef/sky130_ef_sc_hd.lef")
KIT_TECH_LEF = "techlef/sky130_fd_sc_hd__nom.tlef"
KIT_PREFIXES = ("sky130_fd_sc_hd__", "sky130_ef_sc_hd__")

NETLIST = "6_final.v"
SPEF = "6_final.spef"
SDC = "6_final.sdc"
DEF = "6_final.def"
SCRIPT = "timing.tcl"
LOG = "sta.log"
STA_POLLS = 120

EDGES = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+\.\d+"
REPORT_LINE = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+)+)(?:(?P<edge>[v^])\s+)?(?P<what>\S.*?)\s*$")
CLOCK_LINE = re.compile(r"clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)")
PORT_LINE = re.compile(r"(?P<port>\S+) \((?P<direction>in|out)\)")
PIN_LINE = re.compile(r"(?P<instance>\S+)/(?P<pin>[^/\s]+) \((?P<cell>\S+)\)")
ARRIVAL_LINE = re.compile(rf"^\s*(?P<time>{NUMBER})\s+data arrival time$")
POINT_LINE = re.compile(r"^(Startpoint|Endpoint): (\S+) \((.*)\)$")
INPUT_PORT = re.compile(r"[ab]\[\d+\]")
SECTION = "wamul section "
LIBRARY_PRODUCTS = {array: f"p_{array}" for array in LIBRARY_VARIANTS}
LIBRARY_HINT = "`make block` makes the routed library block"
SIDES = {"wamul": "wamul_array_{}", "kit": "kit_array_{}"}
STUDY_LIBERTY = ROOT / "build" / "study" / "liberty"
PHYSICAL_KINDS = ("tap", "fill", "decap", "buffer", "diode")
CELL_START = re.compile(r'^[ \t]*cell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{', re.M)
BRACES = re.compile(r"[{}]")


class TimingError(ValueError):
    pass


class FiguresError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell arc of a path. Delays and slews are in ns, the load in pF."""
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    edge: str
    input_slew: float
    wire: float
    delay: float
    slew: float
    load: float
    arrival: float
    liberty: Path


@dataclass(frozen=True)
class TimingPath:
    array: str
    corner: str
    start: str
    start_edge: str
    end: str
    end_edge: str
    input_delay: float
    output_wire: float
    arrival: float
    stages: tuple[Stage, ...]
    log: Path


@dataclass(frozen=True)
class Figures:
    """Areas in um2, cell counts per master."""
    die_area: float
    core_area: float
    library_cells: dict[str, int]
    kit_cells: dict[str, int]
    library_area: float
    placed_area: float

    @property
    def kit_kinds(self) -> dict[str, int]:
        kinds = Counter()
        for master, count in self.kit_cells.items():
            kinds[kit_kind(master)] += count
        return dict(kinds)


# Kit files

def kit_folder() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise TimingError("PDK_ROOT is not set, so the kit's views can't be found")
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd")


def kit_liberty(corner: str) -> Path:
    if corner not in KIT_CORNERS:
        raise TimingError(f"no corner {corner!r}; the block is timed at {', '.join(KIT_CORNERS)}")
    return liberty_file(kit_folder() / "lib" / f"sky130_fd_sc_hd__{KIT_CORNERS[corner]}.lib")


def library_liberty(corner: str) -> Path:
    if corner not in KIT_CORNERS:
        raise TimingError(f"no corner {corner!r}; the block is timed at {', '.join(KIT_CORNERS)}")
    return liberty_file(ROOT / "liberty" / f"wamul_{corner}.lib")


def liberty_file(path: Path, hint: str = "") -> Path:
    if not path.is_file():
        raise TimingError(f"{path}: no such Liberty file{hint}")
    return path


def liberty_files(corner: str) -> tuple[Path, Path]:
    return kit_liberty(corner), library_liberty(corner)


def study_liberties(corner: str, folder: Path = STUDY_LIBERTY) -> list[Path]:
    """The Liberty files of a study run: the library's, the characterised kit cells' and the kit's
    own, whose port buffers alone may time a study block."""
    library = library_liberty(corner)
    characterised = liberty_file(Path(folder) / f"kit_{corner}.lib",
                                 "; wamul char writes it from the kit cells' extracted netlists")
    return [library, characterised, kit_liberty(corner)]


def liberty_cells(path: Path, text: str) -> list[tuple[str, int, int]]:
    """The name, start and end of every cell group of a Liberty text."""
    cells, position = [], 0
    while True:
        match = CELL_START.search(text, position)
        if not match:
            return cells
        depth = 1
        for brace in BRACES.finditer(text, match.end()):
            depth += 1 if brace[0] == "{" else -1
            if depth == 0:
                break
        else:
            raise TimingError(f"{path}: cell {match[1]} has no closing brace")
        cells.append((match[1], match.start(), brace.end()))
        position = brace.end()


def port_cells_liberty(source: Path, folder: Path) -> Path:
    """Write the part of the kit's own Liberty that may time a study block: its buffers, decaps and
    diodes (it holds no tap or fill). Every other cell is left out, so that a characterised kit cell
    is read from one file only."""
    source = Path(source)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TimingError(f"{source}: cannot read: {error}") from None
    cells = liberty_cells(source, text)
    if not cells:
        raise TimingError(f"{source}: no cell group")

    # keep the header, the physical cells and the closing brace
    parts = [f"/* Buffers, decaps and diodes of {source.name}, written by wamul block; do not edit. */\n"]
    position, kept = 0, 0
    for name, start, end in cells:
        parts.append(text[position:start])
        if kit_kind(name) in PHYSICAL_KINDS:
            parts.append(text[start:end])
            kept += 1
        position = end
    parts.append(text[position:])
    if not kept:
        raise TimingError(f"{source}: no buffer, decap or diode cell")
    target = Path(folder) / f"ports_{source.name}"
    target.write_text("".join(parts))
    return target


def array_module(variant: str, side: str) -> str:
    if side not in SIDES:
        raise TimingError(f"no side {side!r}; a study block is one of {', '.join(SIDES)}")
    return SIDES[side].format(variant)


def routed_file(folder: Path, name: str, error=TimingError, hint: str = LIBRARY_HINT) -> Path:
    path = Path(folder) / name
    if not path.is_file():
        raise error(f"{path} is missing; {hint}")
    return path


# STA run

def path_report(product: str, edge: str | None = None) -> str:
    """The report_checks command for the worst max path to each bit of a product port, of either
    edge or of one edge at the port."""
    to = {None: "-to", "rise": "-rise_to", "fall": "-fall_to"}[edge]
    return (f"report_checks -path_delay max -from [all_inputs] {to} [get_ports {{{product}[*]}}] "
            f"-group_path_count 64 -endpoint_path_count 1 -fields {{input_pin slew cap}} -digits 5 -format full")


def script(title: str, liberties, module: str, netlist: Path, spef: Path, sdc: Path, reports: dict[str, str]) -> str:
    """An sta script that reads the Liberty files in order, lists the file behind every master and
    runs each report under a section line of its own."""
    reads = "\n".join(f"read_liberty {{{liberty}}}" for liberty in liberties)
    runs = "\n".join(f'puts "{SECTION}{name}"\n{command}' for name, command in reports.items())
    return f"""# {title}
{reads}
read_verilog {{{netlist}}}
link_design {module}
read_spef {{{spef}}}
read_sdc {{{sdc}}}

puts "{SECTION}annotation"
report_parasitic_annotation

# list the linked Liberty file of every master, and every file that defines it
puts "{SECTION}liberty"
set listed {{}}
foreach instance [get_cells *] {{
  set cell [get_property $instance liberty_cell]
  set name [get_name $cell]
  if {{[lsearch -exact $listed $name] < 0}} {{
    lappend listed $name
    puts "wamul liberty $name [get_property [get_property $cell library] filename]"
    foreach other [get_lib_cells -quiet */$name] {{
      puts "wamul defined $name [get_property [get_property $other library] filename]"
    }}
  }}
}}

{runs}
puts "{SECTION}end"
"""


def file_names(paths) -> str:
    names = [Path(path).name for path in paths]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def run_sta(folder: Path, corner: str, liberties, module: str, reports: dict[str, str], run_folder: Path,
            hint: str = LIBRARY_HINT) -> Path:
    """Run sta on a routed block in run_folder and return its log."""
    folder = Path(folder)
    netlist, spef, sdc = (routed_file(folder, name, hint=hint) for name in (NETLIST, SPEF, SDC))
    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / LOG).unlink(missing_ok=True)

    # write the script
    liberties = [Path(liberty).absolute() for liberty in liberties]
    (run_folder / SCRIPT).write_text(script(f"{module} timing at {corner}", liberties, module,
                                            *(path.resolve() for path in (netlist, spef, sdc)), reports))

    # run sta
    say(f"wamul block: timing {corner}: sta on {netlist} with {file_names(liberties)}")
    run_tool(["sta", "-no_init", "-no_splash", "-exit", SCRIPT], run_folder, LOG, STA_POLLS, TimingError)
    return run_folder / LOG


def worst_paths(folder: Path, corner: str, out: Path | None = None) -> dict[str, TimingPath]:
    """Run sta on the routed library block at a corner and return the worst max path of each array."""
    folder = Path(folder)
    run_folder = (Path(out) if out is not None else folder.parent / "timing") / corner
    reports = {f"paths {array}": path_report(product) for array, product in LIBRARY_PRODUCTS.items()}
    log = run_sta(folder, corner, liberty_files(corner), LIBRARY_BLOCK, reports, run_folder)
    return read_report(log, corner)


# Report

def sections(path: Path, wanted=None) -> dict[str, list[tuple[int, str]]]:
    """Split an sta log at its section lines, refusing a warning, an error or a missing section."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise TimingError(f"{path}: no sta log") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TimingError(f"{path}: cannot read: {error}") from None
    found = {"": []}
    current = ""
    for number, line in enumerate(lines, 1):
        if line.startswith(("Error", "Warning")):
            raise TimingError(f"{path}:{number}: {line.strip()}")
        if line.startswith(SECTION):
            current = line[len(SECTION):].strip()
            if current in found:
                raise TimingError(f"{path}:{number}: section {current} appears twice")
            found[current] = []
            continue
        if not current and line.strip():
            raise TimingError(f"{path}:{number}: unparsed line before the first section: {line.strip()!r}")
        found[current].append((number, line))
    if wanted is None:
        wanted = [f"paths {array}" for array in LIBRARY_VARIANTS]
    for name in ["annotation", "liberty", *wanted, "end"]:
        if name not in found:
            raise TimingError(f"{path}: no {name} section; sta stopped early or the log is not one of a timing run")
    return found


def check_annotation(path: Path, lines) -> None:
    counts = {}
    for number, line in lines:
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line.strip())
        if match:
            counts[match[2]] = int(match[1])
        elif line.strip():
            raise TimingError(f"{path}:{number}: unparsed annotation line: {line.strip()!r}")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise TimingError(f"{path}: the annotation section has no count of {kind} drivers")
        if counts[kind]:
            raise TimingError(f"{path}: {counts[kind]} {kind} drivers; the SPEF does not cover the netlist")


def liberty_listing(path: Path, lines) -> tuple[dict[str, Path], dict[str, list[Path]]]:
    """The linked Liberty file of every master, and the files that define it."""
    linked, defined = {}, {}
    for number, line in lines:
        match = re.fullmatch(r"wamul (liberty|defined) (\S+) (\S+)", line.strip())
        if not match:
            if line.strip():
                raise TimingError(f"{path}:{number}: unparsed Liberty line: {line.strip()!r}")
            continue
        if match[1] == "liberty":
            linked[match[2]] = Path(match[3])
        else:
            defined.setdefault(match[2], []).append(Path(match[3]))
    if not linked:
        raise TimingError(f"{path}: the liberty section names no cell")
    return linked, defined


def liberty_sources(path: Path, lines) -> dict[str, Path]:
    return liberty_listing(path, lines)[0]


def check_links(path: Path, linked: dict[str, Path], defined: dict[str, list[Path]], liberties,
                fallback: Path | None = None) -> None:
    """Refuse a master that more than one file defines, one linked to a file the run was not
    given, and one that only the fallback file times unless it is a port buffer, tap or fill.

    sta links a cell to the first file read that defines it but times it from the last, so a cell
    read twice would be listed under one Liberty and timed from another."""
    order = [Path(liberty).resolve() for liberty in liberties]
    fallback = Path(fallback).resolve() if fallback is not None else None
    for cell, source in linked.items():
        files = [file.resolve() for file in defined.get(cell, [])]
        if source.resolve() not in files:
            raise TimingError(f"{path}: the sta log does not list {source} among the files that define {cell}")
        if len(files) > 1:
            raise TimingError(f"{path}: {cell} is defined in {files[0]} and in {files[1]}; sta links it to "
                              f"the first file read and times it from the last, so no cell may be read twice")
        if files[0] not in order:
            raise TimingError(f"{path}: {cell} is linked to {source}, which the run was not given")
        if files[0] == fallback and kit_kind(cell) not in PHYSICAL_KINDS:
            raise TimingError(f"{path}: {cell} is timed from {fallback.name}, a Liberty that wamul did not "
                              f"write; only port buffers, taps and fills may be")


def numbers(text: str) -> list[float]:
    return [float(item) for item in text.split()]


def read_path(path: Path, lines, start: int, array: str, corner: str, sources,
              product: str | None = None) -> tuple[TimingPath, int]:
    """Read one path from its Startpoint line, returning it with the index of the line after its slack."""
    product = f"p_{array}" if product is None else product

    def fail(index, message):
        number = lines[index][0] if index < len(lines) else lines[-1][0]
        raise TimingError(f"{path}:{number}: {message}")

    # start and end points
    points = {}
    index = start
    for kind, direction in (("Startpoint", "input"), ("Endpoint", "output")):
        match = POINT_LINE.match(lines[index][1].strip()) if index < len(lines) else None
        if not match or match[1] != kind:
            fail(index, f"expected the {kind} line of a path")
        if not match[3].startswith(f"{direction} port"):
            fail(index, f"{kind} {match[2]} is no {direction} port but {match[3]}")
        points[kind] = match[2]
        index += 1
    if not INPUT_PORT.fullmatch(points["Startpoint"]):
        fail(start, f"the path starts at {points['Startpoint']}, not at an operand input a[i] or b[i]")
    if not re.fullmatch(rf"{re.escape(product)}\[\d+\]", points["Endpoint"]):
        fail(start + 1, f"the path ends at {points['Endpoint']}, not at an output {product}[i] of {array}")

    # column header
    while index < len(lines) and not lines[index][1].startswith("---"):
        index += 1
    index += 1
    if index >= len(lines):
        fail(start, "the path has no table")

    # arrival part
    input_delay, start_edge, end_edge, end_values, pending, stages = None, None, None, None, None, []
    while True:
        if index >= len(lines):
            fail(index, "the path ends before its data arrival time")
        _, line = lines[index]
        index += 1
        arrival = ARRIVAL_LINE.match(line)
        if arrival:
            break
        match = REPORT_LINE.match(line)
        if not match:
            fail(index - 1, f"unparsed stage line: {line.strip()!r}")
        values, edge, what = numbers(match["numbers"]), EDGES.get(match["edge"]), match["what"]
        port, pin = PORT_LINE.fullmatch(what), PIN_LINE.fullmatch(what)
        if CLOCK_LINE.fullmatch(what) and edge is None:
            continue
        if what == "input external delay" and len(values) == 2 and edge:
            input_delay = values[0]
        elif port and port["direction"] == "in" and len(values) == 4 and edge:
            if port["port"] != points["Startpoint"] or stages or pending:
                fail(index - 1, f"input port {port['port']} out of place")
            start_edge = edge
        elif pin and len(values) == 3 and edge and pending is None and start_edge is not None:
            pending = (pin, edge, values)
        elif pin and len(values) == 4 and edge and pending is not None:
            input_pin, input_edge, input_values = pending
            if pin["instance"] != input_pin["instance"] or pin["cell"] != input_pin["cell"]:
                fail(index - 1, f"{pin['instance']}/{pin['pin']} does not follow an input of its own instance")
            if pin["cell"] not in sources:
                fail(index - 1, f"the sta log names no Liberty file for {pin['cell']}")
            stages.append(Stage(pin["instance"], pin["cell"], input_pin["pin"], pin["pin"], input_edge, edge,
                                input_values[0], input_values[1], values[2], values[1], values[0], values[3],
                                sources[pin["cell"]]))
            pending = None
        elif port and port["direction"] == "out" and len(values) == 3 and edge and pending is None and stages:
            if port["port"] != points["Endpoint"]:
                fail(index - 1, f"output port {port['port']} is not the endpoint {points['Endpoint']}")
            end_edge, end_values = edge, values
        else:
            fail(index - 1, f"unparsed stage line: {line.strip()!r}")
    if input_delay is None or start_edge is None or end_edge is None:
        fail(index - 1, "the path lacks its input delay, input port or output port line")
    time = float(arrival["time"])
    if abs(time - end_values[2]) > 1e-9:
        fail(index - 1, f"data arrival time {time} differs from the time {end_values[2]} at {points['Endpoint']}")

    # required part, up to the slack
    while index < len(lines) and "slack (" not in lines[index][1]:
        if lines[index][1].startswith("Startpoint:"):
            break
        index += 1
    if index >= len(lines) or "slack (" not in lines[index][1]:
        fail(index, "the path has no slack line")
    return TimingPath(array, corner, points["Startpoint"], start_edge, points["Endpoint"], end_edge, input_delay,
                      end_values[1], time, tuple(stages), Path(path)), index + 1


def worst(paths: list[TimingPath]) -> TimingPath:
    """Return the path of largest arrival, the first of equals."""
    if not paths:
        raise TimingError("no path to pick from")
    best = paths[0]
    for candidate in paths[1:]:
        if candidate.arrival > best.arrival:
            best = candidate
    return best


def read_paths(path: Path, lines, array: str, corner: str, sources, product: str | None = None,
               edge: str | None = None) -> list[TimingPath]:
    """Read every path of a paths section, refusing a line outside a path and, where the section
    holds one edge, a path that ends on the other."""
    paths, index = [], 0
    while index < len(lines):
        text = lines[index][1]
        if text.startswith("Startpoint:"):
            timing_path, after = read_path(path, lines, index, array, corner, sources, product)
            if edge is not None and timing_path.end_edge != edge:
                raise TimingError(f"{path}:{lines[index][0]}: the path to {timing_path.end} ends on a "
                                  f"{timing_path.end_edge}, in the {edge} paths of {array}")
            paths.append(timing_path)
            index = after
        elif text.strip():
            raise TimingError(f"{path}:{lines[index][0]}: unparsed line in the {array} paths: {text.strip()!r}")
        else:
            index += 1
    return paths


def read_report(path: Path, corner: str) -> dict[str, TimingPath]:
    """Read the sta log of a library block run and return the worst path of each array."""
    path = Path(path)
    found = sections(path)
    check_annotation(path, found["annotation"])
    sources = liberty_sources(path, found["liberty"])
    result = {}
    for array in LIBRARY_VARIANTS:
        paths = read_paths(path, found[f"paths {array}"], array, corner, sources)
        if not paths:
            raise TimingError(f"{path}: no path to an output of {array}")
        result[array] = worst(paths)
    return result


def shown(path: Path) -> Path:
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def print_path(timing_path: TimingPath) -> None:
    """Print the worst path of an array at a corner in a few lines."""
    say(f"wamul block: {timing_path.array} at {timing_path.corner}: worst path {timing_path.arrival:.3f} ns "
        f"from {timing_path.start} ({timing_path.start_edge}) to {timing_path.end} ({timing_path.end_edge}), "
        f"{len(timing_path.stages)} stages")
    by_source = {}
    for stage in timing_path.stages:
        by_source.setdefault(stage.liberty, Counter())[stage.cell] += 1
    for source, cells in by_source.items():
        tally = ", ".join(f"{count} {cell}" for cell, count in cells.items())
        say(f"wamul block:   {tally} timed from {shown(source)}")
    slowest = max(timing_path.stages, key=lambda stage: stage.delay)
    say(f"wamul block:   slowest stage {slowest.instance} ({slowest.cell}) {slowest.input_pin} to "
        f"{slowest.output_pin} {slowest.edge} {slowest.delay:.3f} ns; report in {shown(timing_path.log)}")
    if timing_path.corner != "tt":
        say(f"wamul block:   note: the {timing_path.corner} run reads the same SPEF as tt, "
            f"which was extracted at typical RC")


# LEF and DEF

def read_lef(paths) -> tuple[dict[str, tuple[float, float]], dict[str, tuple[float, float]]]:
    """Return the SIZE of every macro and of every site in the LEF files, in um."""
    macros, sites = {}, {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except FileNotFoundError:
            raise FiguresError(f"{path}: no such LEF file") from None
        except (OSError, UnicodeDecodeError) as error:
            raise FiguresError(f"{path}: cannot read: {error}") from None
        for kind, name, body in re.findall(r"^\s*(MACRO|SITE)\s+(\S+)\s*\n(.*?)^\s*END\s+\2\s*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", body, re.M)
            if not size:
                raise FiguresError(f"{path}: {kind} {name} has no SIZE")
            (macros if kind == "MACRO" else sites)[name] = (float(size[1]), float(size[2]))
    return macros, sites


def kit_lefs() -> list[Path]:
    kit = kit_folder()
    return [kit / name for name in KIT_LEFS]


def kit_kind(master: str) -> str:
    name = master.split("__", 1)[-1]
    for kind, marks in (("tap", ("tap",)), ("fill", ("fill",)), ("decap", ("decap",)),
                        ("buffer", ("buf", "clkbuf")), ("diode", ("diode",))):
        if name.startswith(marks):
            return kind
    return "other"


@dataclass(frozen=True)
class Layout:
    die_area: float
    core_area: float
    masters: dict[str, int]


def statements(text: str):
    """Yield the statements of a DEF file as token lists. An END line closes a section without a semicolon."""
    tokens = re.sub(r"#[^\n]*", "", text).split()
    statement = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "END" and not statement and index + 1 < len(tokens):
            yield ["END", tokens[index + 1]]
            index += 2
            continue
        if token == ";":
            yield statement
            statement = []
        elif token.endswith(";"):
            yield statement + [token[:-1]]
            statement = []
        else:
            statement.append(token)
        index += 1
    if statement:
        yield statement


def points(path: Path, statement, scale: float) -> list[tuple[float, float]]:
    try:
        text = " ".join(statement[1:])
        found = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", text)
        result = [(float(x) / scale, float(y) / scale) for x, y in found]
    except ValueError:
        raise FiguresError(f"{path}: unreadable point in {' '.join(statement)}") from None
    if len(result) < 2 or re.sub(r"\(\s*\S+\s+\S+\s*\)", "", text).strip():
        raise FiguresError(f"{path}: unreadable {statement[0]}: {' '.join(statement)}")
    return result


def polygon_area(corners) -> float:
    if len(corners) == 2:
        (x1, y1), (x2, y2) = corners
        return abs(x2 - x1) * abs(y2 - y1)
    twice = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]))
    return abs(twice) / 2


def row_box(path: Path, statement, scale: float, sites) -> tuple[float, float, float, float]:
    """Return the box of a ROW statement (ROW name site x y orient DO nx BY ny STEP sx sy) in um."""
    words = statement + [""] * (13 - len(statement))
    if len(statement) not in (6, 10, 13) or (len(statement) > 6 and (words[6], words[8]) != ("DO", "BY")) \
            or (len(statement) == 13 and words[10] != "STEP"):
        raise FiguresError(f"{path}: unreadable ROW: {' '.join(statement)}")
    site, orient = statement[2], statement[5]
    if site not in sites:
        raise FiguresError(f"{path}: row {statement[1]} is of site {site}, which no LEF defines")
    width, height = sites[site]
    if orient in ("E", "W", "FE", "FW"):
        width, height = height, width
    elif orient not in ("N", "S", "FN", "FS"):
        raise FiguresError(f"{path}: row {statement[1]} has orientation {orient}")
    try:
        x, y = float(statement[3]) / scale, float(statement[4]) / scale
        across, up = (int(statement[7]), int(statement[9])) if len(statement) > 6 else (1, 1)
        step_x, step_y = (float(statement[11]) / scale, float(statement[12]) / scale) \
            if len(statement) == 13 else (width, height)
    except ValueError:
        raise FiguresError(f"{path}: unreadable ROW: {' '.join(statement)}") from None
    return x, y, x + (across - 1) * step_x + width, y + (up - 1) * step_y + height


def read_def(path: Path, sites) -> Layout:
    """Read the die area, the core area (the box around the rows) and the count of placed instances per master."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FiguresError(f"{path} is missing; `make block` makes the routed library block") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FiguresError(f"{path}: cannot read: {error}") from None
    scale, die, rows, masters, declared = None, None, [], Counter(), None
    found = statements(text)
    for statement in found:
        if not statement:
            continue
        keyword = statement[0]
        if keyword == "UNITS":
            if len(statement) != 4 or statement[1:3] != ["DISTANCE", "MICRONS"] or not statement[3].isdigit():
                raise FiguresError(f"{path}: unreadable UNITS: {' '.join(statement)}")
            scale = float(statement[3])
        elif keyword in ("DIEAREA", "ROW") and scale is None:
            raise FiguresError(f"{path}: {keyword} comes before UNITS DISTANCE MICRONS")
        elif keyword == "DIEAREA":
            die = polygon_area(points(path, statement, scale))
        elif keyword == "ROW":
            rows.append(row_box(path, statement, scale, sites))
        elif keyword == "COMPONENTS":
            if len(statement) != 2 or not statement[1].isdigit():
                raise FiguresError(f"{path}: unreadable COMPONENTS: {' '.join(statement)}")
            declared = int(statement[1])
            for component in found:
                if component == ["END", "COMPONENTS"]:
                    break
                if len(component) < 3 or component[0] != "-":
                    raise FiguresError(f"{path}: unreadable component: {' '.join(component)[:100]}")
                if not {"PLACED", "FIXED", "COVER"} & set(component):
                    raise FiguresError(f"{path}: component {component[1]} is not placed")
                masters[component[2]] += 1
            else:
                raise FiguresError(f"{path}: COMPONENTS has no END")
            if sum(masters.values()) != declared:
                raise FiguresError(f"{path}: COMPONENTS declares {declared} components and holds "
                                   f"{sum(masters.values())}")
    if scale is None or die is None:
        raise FiguresError(f"{path}: no {'UNITS' if scale is None else 'DIEAREA'}")
    if not rows:
        raise FiguresError(f"{path}: no ROW, so no core area")
    if declared is None:
        raise FiguresError(f"{path}: no COMPONENTS")
    left, bottom = min(row[0] for row in rows), min(row[1] for row in rows)
    right, top = max(row[2] for row in rows), max(row[3] for row in rows)
    return Layout(die, (right - left) * (top - bottom), dict(masters))


def block_figures(folder: Path, library_lef: Path = LIBRARY_LEF, kit: list[Path] | None = None) -> Figures:
    """Read the die and core area, the cell counts and the cell areas of the routed library block."""
    if kit is None:
        try:
            kit = [*kit_lefs(), kit_folder() / KIT_TECH_LEF]
        except TimingError as error:
            raise FiguresError(str(error)) from None
    library_macros, _ = read_lef([library_lef])
    kit_macros, sites = read_lef(kit)
    layout = read_def(routed_file(folder, DEF, FiguresError), sites)

    # split the masters
    library_cells, kit_cells = {}, {}
    for master, count in sorted(layout.masters.items()):
        if master in library_macros:
            library_cells[master] = count
        elif master in kit_macros and master.startswith(KIT_PREFIXES):
            kit_cells[master] = count
        else:
            raise FiguresError(f"{Path(folder) / DEF}: no LEF defines master {master}")

    # cell areas
    def area(cells, macros):
        return sum(count * macros[master][0] * macros[master][1] for master, count in cells.items())
    library_area = area(library_cells, library_macros)
    return Figures(layout.die_area, layout.core_area, library_cells, kit_cells, library_area,
                   library_area + area(kit_cells, kit_macros))


def print_figures(figures: Figures) -> None:
    say(f"wamul block: die {figures.die_area:.1f} um2, core {figures.core_area:.1f} um2")
    tally = ", ".join(f"{count} {cell}" for cell, count in figures.library_cells.items())
    say(f"wamul block: {sum(figures.library_cells.values())} library cells ({tally}), "
        f"{figures.library_area:.1f} um2, {100 * figures.library_area / figures.core_area:.1f} % of the core")
    kinds = figures.kit_kinds
    listed = ["tap", "fill", "decap", "buffer", *sorted(set(kinds) - {"tap", "fill", "decap", "buffer"})]
    tally = ", ".join(f"{kind} {kinds.get(kind, 0)}" for kind in listed)
    say(f"wamul block: {sum(figures.kit_cells.values())} kit cells ({tally})")
    say(f"wamul block: {figures.placed_area:.1f} um2 of placed cells, "
        f"{100 * figures.placed_area / figures.core_area:.1f} % of the core")
