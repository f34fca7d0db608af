# Row energy, ngspice against OpenSTA

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..char import ngspice
from ..progress import say
from ..views.liberty_reader import LibertyError, find_cell, read_liberty
from . import flow, power, timing
from .tools import run_tool

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "liberty" / "wamul_tt.lib"
KIT_LIBERTY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
EXTRACTED = ROOT / "build" / "extracted"

VARIANT = "em4"
ROW = 4
PAIRS = 12
VDD = 1.8
TEMPERATURE = 25
CORNER = "tt"
LIMIT = 0.15

# Slews are from 20 % to 80 %, so a linear ramp takes its slew over 0.6. The Liberty tables end
# at a slew of 1.5 ns, and a longer one is refused.
SLEW_SHARE = 0.6
LONGEST_SLEW_NS = 1.5

# ngspice's own step control may take 200 ps strides between edges, so the largest step is held
# at 10 ps to keep the supply integral on the edges.
LARGEST_STEP_PS = 10
SETTLED_SHARE = 0.1

SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}
SLEW_SCRIPT = "slews.tcl"
SLEW_LOG = "slews.log"
SLEW_LINE = re.compile(rf"wamul slew (\S+) ({power.NUMBER}) ({power.NUMBER})")


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict[str, str]


@dataclass(frozen=True)
class Row:
    """The cells of one adder row, the nets they drive and the nets they read from outside."""
    instances: tuple[Instance, ...]
    driven: tuple[str, ...]
    inputs: tuple[str, ...]


@dataclass(frozen=True)
class Trace:
    """Levels of some nets in a VCD. start and end are the dump's first and last times (ps), and
    event times count from start."""
    start: int
    end: int
    initial: dict[str, int]
    events: dict[str, list[tuple[int, int]]]

    @property
    def span_ns(self) -> float:
        return (self.end - self.start) * 1e-3


@dataclass(frozen=True)
class Comparison:
    """Energies in J over the sequence, OpenSTA's split per cell into internal, switching and leakage."""
    row: Row
    pairs: tuple[tuple[int, int], ...]
    span_ns: float
    spice: dict[str, float]
    sta: dict[str, tuple[float, float, float]]
    sta_row: float
    toggles: dict[str, int]
    loads: dict[str, float]

    @property
    def spice_energy(self) -> float:
        return sum(self.spice.values())

    @property
    def ratio(self) -> float:
        return ratio(self.spice_energy, self.sta_row)


# Limit

def ratio(spice: float, sta: float) -> float:
    if not spice > 0 or not sta >= 0 or not math.isfinite(spice) or not math.isfinite(sta):
        raise RowError(f"cannot compare an OpenSTA energy of {sta!r} J with an ngspice energy of {spice!r} J")
    return sta / spice


def within(spice: float, sta: float, limit: float = LIMIT) -> bool:
    return abs(ratio(spice, sta) - 1) <= limit


# Routed netlist

def read_text(path: Path, what: str) -> str:
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise RowError(f"{path}: no {what}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RowError(f"{path}: cannot read the {what}: {error}") from None


def read_netlist(path: Path) -> dict[str, Instance]:
    """Every instance of a structural Verilog netlist with its named pin connections."""
    try:
        found = flow.read_netlist(path)
    except flow.FlowError as error:
        raise RowError(str(error)) from None
    for name, instance in found.instances.items():
        if not all(instance.pins.values()):
            raise RowError(f"{path}: {name} has a pin with no net")
    return {name: Instance(name, instance.cell, instance.pins) for name, instance in found.instances.items()}


def pin_directions(library, cell: str) -> dict[str, str]:
    try:
        group = find_cell(library, cell)
    except LibertyError as error:
        raise RowError(str(error)) from None
    return {pin.name: pin.attributes.get("direction", "") for pin in group.subgroups("pin")}


def pin_capacitance(library, cell: str, pin: str) -> float:
    try:
        group = find_cell(library, cell)
    except LibertyError as error:
        raise RowError(str(error)) from None
    pins = group.subgroups("pin", pin)
    try:
        return float(pins[0].attributes["capacitance"])
    except (IndexError, KeyError, ValueError):
        raise RowError(f"{library.source}: cell {cell} has no readable capacitance on pin {pin}") from None


def find_row(netlist: dict[str, Instance], library, prefix: str = f"{VARIANT}_", row: int = ROW) -> Row:
    """The full adders and the half adder of one row, with the nets they drive and read. The prefix
    is that of the array's instances in the library block, and empty in a single-array block."""
    pattern = re.compile(rf"{re.escape(prefix)}(fa{row}_\d+|ha{row}_\d+_(nor|sum|carry))")
    members = tuple(instance for name, instance in netlist.items() if pattern.fullmatch(name))
    if not any(instance.name.startswith(f"{prefix}fa{row}_") for instance in members):
        raise RowError(f"the netlist has no full adder {prefix}fa{row}_* of row {row}")

    # split the row's nets by direction
    driven, read = set(), set()
    for instance in members:
        directions = pin_directions(library, instance.cell)
        for pin, net in instance.pins.items():
            if directions.get(pin) == "output":
                driven.add(net)
            elif directions.get(pin) == "input":
                read.add(net)
            else:
                raise RowError(f"{instance.name}: pin {pin} of {instance.cell} is no input or output in the Liberty")
    return Row(members, tuple(sorted(driven)), tuple(sorted(read - driven)))


# Parasitics and loads

def read_spef(path: Path, nets) -> dict[str, float]:
    """Total capacitance (pF) of each named net from the D_NET lines of a SPEF file."""
    text = read_text(path, "SPEF file")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text, re.M)
    if not unit:
        raise RowError(f"{path}: no *C_UNIT in PF or FF")
    try:
        scale = float(unit[1]) * (1e-3 if unit[2] == "FF" else 1.0)
    except ValueError:
        raise RowError(f"{path}: unreadable *C_UNIT {unit[0]!r}") from None

    # map the index names, then read the totals
    names, totals, mapping = {}, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*NAME_MAP":
            mapping = True
            continue
        if mapping and re.fullmatch(r"\*\d+", fields[0]):
            if len(fields) != 2:
                raise RowError(f"{path}:{number}: unparsed name map line {line.strip()!r}")
            names[fields[0]] = fields[1].replace("\\", "")
            continue
        mapping = False
        if fields[0] != "*D_NET":
            continue
        name = names.get(fields[1], fields[1].replace("\\", "")) if len(fields) > 1 else ""
        if name not in nets:
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            value = float(fields[2]) * scale
        except ValueError:
            raise RowError(f"{path}:{number}: garbled D_NET line of {name}: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0 or name in totals:
            raise RowError(f"{path}:{number}: net {name} has a{'nother' if name in totals else ''} "
                           f"total capacitance of {fields[2]}")
        totals[name] = value
    missing = sorted(set(nets) - set(totals))
    if missing:
        more = f" and {len(missing) - 1} more" if missing[1:] else ""
        raise RowError(f"{path}: no D_NET for net {missing[0]}{more}")
    return totals


def read_port_loads(path: Path, ports) -> dict[str, float]:
    """The set_load -pin_load of each named net in an SDC file, 0 on a net that is no loaded port."""
    loads = {port: 0.0 for port in ports}
    for number, line in enumerate(read_text(path, "SDC file").splitlines(), 1):
        if not line.startswith("set_load"):
            continue
        match = re.fullmatch(r"set_load -pin_load (\S+) \[get_ports \{(\S+)\}\]", line.strip())
        if not match:
            raise RowError(f"{path}:{number}: unparsed set_load line {line.strip()!r}")
        if match[2] in loads:
            try:
                loads[match[2]] = float(match[1])
            except ValueError:
                raise RowError(f"{path}:{number}: unreadable load in {line.strip()!r}") from None
    return loads


def net_loads(row: Row, netlist: dict[str, Instance], library, spef: Path, sdc: Path) -> tuple[dict, dict]:
    """The lumped capacitor (pF) put on each driven net in the deck, and the whole load of each net
    that OpenSTA switches. The deck gets the wire, the input pins of cells outside the row and any
    port load, because the row's own input pins are in its extracted netlists."""
    wire = read_spef(spef, row.driven)
    port_load = read_port_loads(sdc, row.driven)
    members = {instance.name for instance in row.instances}
    lumped = {net: wire[net] + port_load.get(net, 0.0) for net in row.driven}
    total = dict(lumped)
    for instance in netlist.values():
        directions = pin_directions(library, instance.cell)
        for pin, net in instance.pins.items():
            if net in lumped and directions.get(pin) == "input":
                capacitance = pin_capacitance(library, instance.cell, pin)
                total[net] += capacitance
                if instance.name not in members:
                    lumped[net] += capacitance
    return lumped, total


# Extracted netlists

def subcircuit_ports(folder: Path, cell: str) -> tuple[Path, list[str]]:
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise RowError(f"{path}: no extracted netlist of {cell}; `signoff extract signoff/wamul.toml {cell}` writes it")
    for line in read_text(path, "extracted netlist").splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return path, fields[2:]
    raise RowError(f"{path}: no .subckt {cell}")


# VCD

def read_vcd(path: Path, signals: dict[str, str]) -> Trace:
    """The start and end of the dump and the levels of some nets, each read from the VCD signal
    that signals gives it (scopes and name joined by dots, as wamul_power.block.em4_pp4_1.Y).
    A net whose signal the dump lacks, or that is X or Z at any time, is refused."""
    text = read_text(path, "VCD file")
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise RowError(f"{path}: no $enddefinitions")
    if not re.search(r"\$timescale\s+1ps\s+\$end", header):
        raise RowError(f"{path}: the timescale is not 1ps")

    # map the identifiers of the wanted signals
    wanted = {signal: net for net, signal in signals.items()}
    codes: dict[str, list[tuple[str, int]]] = {}
    widths: dict[str, int] = {}
    stack = []
    for kind, fields in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        words = fields.split()
        if kind == "scope":
            stack.append(words[-1])
            continue
        if kind == "upscope":
            stack.pop()
            continue
        bits = [words[3]] if len(words) == 4 else None
        if len(words) == 5 and (index := re.fullmatch(r"\[(\d+):(\d+)\]", words[4])):
            high, low = int(index[1]), int(index[2])
            step = -1 if high >= low else 1
            bits = [f"{words[3]}[{bit}]" for bit in range(high, low + step, step)]
        if bits is None or not words[1].isdigit() or int(words[1]) != len(bits):
            raise RowError(f"{path}: unparsed var {' '.join(words)!r}")
        widths[words[2]] = len(bits)
        for index, bit in enumerate(bits):
            net = wanted.get(".".join([*stack, bit]))
            if net is not None:
                codes.setdefault(words[2], []).append((net, index))
    missing = sorted(set(signals) - {net for entries in codes.values() for net, _ in entries})
    if missing:
        raise RowError(f"{path}: the dump has no signal {signals[missing[0]]} for net {missing[0]}")

    # read the changes, the first time's values being the start levels
    levels: dict[str, str] = {}
    first: dict[str, str] = {}
    events: dict[str, list[tuple[int, int]]] = {net: [] for net in signals}
    start = now = None
    tokens = iter(body.split()[1:])
    for token in tokens:
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise RowError(f"{path}: unreadable time {token!r}")
            now = int(token[1:])
            start = now if start is None else start
            continue
        if token == "$comment":
            for token in tokens:
                if token == "$end":
                    break
            continue
        if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        if now is None:
            raise RowError(f"{path}: value {token!r} before the first time")
        vector = token[0] in "bB"
        value, code = (token[1:], next(tokens, None)) if vector else (token[0], token[1:])
        if not code or not value or not re.fullmatch(r"[01xXzZ]+", value):
            raise RowError(f"{path}: unparsed VCD value {token!r}")
        if code not in codes:
            continue
        if vector:
            value = value.rjust(widths[code], "0" if value[0] in "01" else value[0])
        for net, index in codes[code]:
            level = value[index] if vector else value
            if level not in "01":
                raise RowError(f"{path}: net {net} is {level} at {now} ps")
            if now == start:
                levels[net] = first[net] = level
            elif net not in levels:
                raise RowError(f"{path}: net {net} has no level at the start of the dump")
            elif level != levels[net]:
                events[net].append((now - start, int(level)))
                levels[net] = level
    if start is None or now <= start:
        raise RowError(f"{path}: the dump spans no time")
    unset = sorted(set(signals) - set(first))
    if unset:
        raise RowError(f"{path}: net {unset[0]} has no level at the start of the dump")
    return Trace(start, now, {net: int(first[net]) for net in signals}, events)


# Deck

def ramps(initial: int, events, slews: tuple[float, float], vdd: float = VDD) -> list[tuple[float, float]]:
    """PWL corners (ns, V) of one input net, each edge a linear ramp with the rise or fall slew
    (ns) that slews gives, centred on its VCD time. An edge that comes before the last one has
    ended turns it where it stands, and a pulse too short for its slews stays a small dent."""
    corners = [(0.0, initial * vdd)]
    last = None
    for time_ps, level in events:
        if last is not None and time_ps < last:
            raise RowError(f"an edge at {time_ps} ps comes before the one at {last} ps")
        last = time_ps
        target = level * vdd
        ramp_ns = slews[0 if level else 1] / SLEW_SHARE
        begin = time_ps * 1e-3 - ramp_ns / 2
        if begin <= corners[-1][0] and len(corners) > 1:
            (t0, v0), (t1, v1) = corners[-2], corners[-1]
            begin = max(begin, t0 + 1e-3)
            corners[-1] = (begin, v0 + (v1 - v0) * (begin - t0) / (t1 - t0))
        else:
            corners.append((max(begin, 1e-3), corners[-1][1]))
        step = abs(target - corners[-1][1]) / vdd * ramp_ns
        corners.append((corners[-1][0] + max(step, 1e-3), target))
    return corners


def deck(row: Row, trace: Trace, lumped: dict[str, float], slews: dict[str, tuple[float, float]], extracted: Path
         ) -> tuple[str, dict[str, str]]:
    """The row's cells on their own supplies, its driven nets on lumped capacitors and its inputs
    on PWL sources, with a supply integral per cell and the final level of every driven net."""
    nodes = {net: f"n{index}" for index, net in enumerate([*row.inputs, *row.driven])}
    span = trace.span_ns
    cells = sorted({instance.cell for instance in row.instances})
    netlists = {cell: subcircuit_ports(extracted, cell) for cell in cells}
    lines = [f"* wamul row {VARIANT} row {ROW} at {CORNER}, {span:g} ns",
             *ngspice.model_section(CORNER),
             *(f".include {path.resolve()}" for path, _ in netlists.values()),
             f".temp {TEMPERATURE}"]

    # Write the PWL corners to the fs. Written to 6 digits, a corner past 100 ns fell on the 10 ps
    # grid of the largest step, where ngspice stopped with 'Timestep too small'.
    for net in row.inputs:
        corners = ramps(trace.initial[net], trace.events[net], slews[net])
        text = " ".join(f"{time_ns:.6f}n {volts:.6g}" for time_ns, volts in corners)
        lines += [f"* {net}", f"v{nodes[net]} {nodes[net]} 0 pwl({text})"]

    # place the cells, each on its own supply
    for index, instance in enumerate(row.instances):
        _, order = netlists[instance.cell]
        connections = []
        for port in order:
            if port in SUPPLY_PINS:
                connections.append(f"vdd{index}" if SUPPLY_PINS[port] == "supply" else "0")
            elif port in instance.pins:
                connections.append(nodes[instance.pins[port]])
            else:
                raise RowError(f"{instance.name}: port {port} of the extracted {instance.cell} is not connected")
        lines += [f"* {instance.name}", f"vdd{index} vdd{index} 0 {VDD:g}",
                  f"x{index} {' '.join(connections)} {instance.cell}",
                  f".meas tran supply{index} integ i(vdd{index}) from=0 to={span:g}n"]

    # load the driven nets
    for net in row.driven:
        lines += [f"* {net}", f"c{nodes[net]} {nodes[net]} 0 {lumped[net]:.6g}p",
                  f".meas tran level_{nodes[net]} find v({nodes[net]}) at={span:g}n"]
    lines += [f".tran 1p {span:g}n 0 {LARGEST_STEP_PS}p", ".end"]
    return "\n".join(lines) + "\n", nodes


def spice_energies(log: str, row: Row, trace: Trace, nodes: dict[str, str]) -> dict[str, float]:
    """Supply energy (J) of each cell over the run, after a check that every driven net ends at
    the level that the VCD gives it."""
    values, failed = ngspice.measures(log)
    for net in row.driven:
        key = f"level_{nodes[net]}"
        if key in failed or key not in values:
            raise RowError(f"ngspice gave no final level of {net}")
        level = trace.events[net][-1][1] if trace.events[net] else trace.initial[net]
        if abs(values[key] - level * VDD) > SETTLED_SHARE * VDD:
            raise RowError(f"{net} ends at {values[key]:.3f} V in ngspice and at {level} in the VCD")
    energies = {}
    for index, instance in enumerate(row.instances):
        key = f"supply{index}"
        if key in failed or key not in values:
            raise RowError(f"ngspice gave no supply integral of {instance.name}")
        energies[instance.name] = -values[key] * VDD
        if not energies[instance.name] > 0:
            raise RowError(f"{instance.name} drew {energies[instance.name]:g} J from its supply in ngspice")
    return energies


# Gate-level run and OpenSTA

def kit_liberty() -> Path:
    if "PDK_ROOT" not in os.environ:
        raise RowError("PDK_ROOT is not set, so the kit's Liberty can't be found")
    return Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY


def signals(row: Row, netlist: dict[str, Instance], library) -> dict[str, str]:
    """The VCD signal of every net of the row: the output pin that drives it, which is what the
    power run dumps."""
    drivers = {}
    for instance in netlist.values():
        for pin, direction in pin_directions(library, instance.cell).items():
            if direction == "output" and pin in instance.pins:
                drivers[instance.pins[pin]] = f"{power.SCOPE}.{instance.name}.{pin}"
    found = {}
    for net in (*row.inputs, *row.driven):
        if net not in drivers:
            raise RowError(f"no cell drives {net}, so the power run dumps no signal of it")
        found[net] = drivers[net]
    return found


def gate_level(routed: Path, folder: Path, liberty: list[Path], count: int) -> power.Simulation:
    """The power run's SDF, models and Icarus run of the block over the first pairs of its seeded
    shuffle, closed by the first pair again."""
    block = power.block(routed)
    sdf = power.write_sdf(block, liberty, folder)
    models = power.write_models(block, None, folder)
    return power.simulate(block, sdf.path, models, folder, power.shuffled_pairs()[:count])


def sta_energies(routed: Path, folder: Path, liberty: list[Path], simulation: power.Simulation, row: Row
                 ) -> tuple[float, dict[str, tuple[float, float, float]]]:
    """OpenSTA's energy (J) of the row's cells over the run, and its internal, switching and
    leakage energy of each cell."""
    block = power.block(routed)
    span = (simulation.end - simulation.start) * 1e-9
    names = [instance.name for instance in row.instances]
    whole = power.report_power(block, liberty, simulation.vcd, folder / "row", simulation.period, names)
    cells = {}
    for name in names:
        part = power.report_power(block, liberty, simulation.vcd, folder / name, simulation.period, [name])
        cells[name] = (part.internal * span, part.switching * span, part.leakage * span)
    parts = sum(sum(values) for values in cells.values())
    if abs(parts - whole.total * span) > 1e-3 * whole.total * span:
        raise RowError(f"the row's cells add up to {parts:g} J in OpenSTA, and the row to {whole.total * span:g} J")
    return whole.total * span, cells


def input_slews(routed: Path, folder: Path, liberty: list[Path], row: Row) -> dict[str, tuple[float, float]]:
    """The rise and fall slews (ns) that sta gives each input net of the row, the mean over the
    row's pins on the net."""
    block = power.block(routed)
    pins = {f"{instance.name}/{pin}": net for instance in row.instances for pin, net in instance.pins.items()
            if net in row.inputs}
    queries = "\n".join(f'puts "wamul slew {name} [get_property [get_pins {{{name}}}] slew_max_rise] '
                        f'[get_property [get_pins {{{name}}}] slew_max_fall]"' for name in pins)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SLEW_LOG).unlink(missing_ok=True)
    (folder / SLEW_SCRIPT).write_text(power.sta_head(block, liberty)
                                      + f'\nputs "{power.SECTION}slews"\n{queries}\nputs "{power.SECTION}end"\n')
    try:
        run_tool(["sta", "-no_init", "-no_splash", "-exit", SLEW_SCRIPT], folder, SLEW_LOG, power.STA_POLLS,
                 RowError)
        found = power.sta_sections(folder / SLEW_LOG, ["annotation", "liberty", "slews", "end"])
        timing.check_annotation(folder / SLEW_LOG, found["annotation"])
        power.check_sources(folder / SLEW_LOG, found["liberty"], power.expected_sources(
            set(power.masters(block.netlist)), liberty))
    except (power.PowerError, timing.TimingError) as error:
        raise RowError(str(error)) from None
    return read_slews(folder / SLEW_LOG, found["slews"], pins)


def read_slews(path: Path, lines, pins: dict[str, str]) -> dict[str, tuple[float, float]]:
    """Mean rise and fall slew of each net from the slew lines of an sta log, one line per pin."""
    read = {}
    for number, line in lines:
        match = SLEW_LINE.fullmatch(line.strip())
        if not match:
            if line.strip():
                raise RowError(f"{path}:{number}: unparsed slew line {line.strip()!r}")
            continue
        values = float(match[2]), float(match[3])
        if match[1] not in pins or match[1] in read or not all(0 < value <= LONGEST_SLEW_NS for value in values):
            raise RowError(f"{path}:{number}: slew line {line.strip()!r} is of no row pin, repeated or out of range")
        read[match[1]] = values
    missing = sorted(set(pins) - set(read))
    if missing:
        raise RowError(f"{path}: no slew of {missing[0]}")
    slews = {}
    for net in sorted(set(pins.values())):
        found = [read[name] for name, owner in pins.items() if owner == net]
        slews[net] = (sum(rise for rise, _ in found) / len(found), sum(fall for _, fall in found) / len(found))
    return slews


# Run

def compare(routed: Path, folder: Path, liberty: Path = LIBERTY, extracted: Path = EXTRACTED,
            count: int = PAIRS, prefix: str = f"{VARIANT}_") -> Comparison:
    """Energy of one routed adder row over a short operand sequence, from ngspice on the extracted
    cells and from OpenSTA's report_power on the VCD of the power run.

    ngspice counts the energy drawn from the row's own supplies. That holds the cells' internal
    energy, their leakage and the charge of every net they drive: the routed wire (the SPEF total
    as one grounded capacitor), the input pins of cells outside the row (their Liberty capacitance),
    the port load of the SDC and the row's own input pins (in its extracted netlists). OpenSTA
    counts the internal, switching and leakage power of the same cells over the same VCD window,
    its switching power being half C VDD^2 per toggle of the same nets. Neither counts the row's
    input nets, which ideal PWL sources drive in the deck."""
    routed, folder = Path(routed), Path(folder)
    started = time.monotonic()
    try:
        library = read_liberty(liberty)
    except LibertyError as error:
        raise RowError(str(error)) from None
    netlist = read_netlist(routed / "6_final.v")
    row = find_row(netlist, library, prefix)
    lumped, total = net_loads(row, netlist, library, routed / "6_final.spef", routed / "6_final.sdc")
    wanted = signals(row, netlist, library)
    for cell in sorted({instance.cell for instance in row.instances}):
        subcircuit_ports(extracted, cell)
    say(f"wamul row: {VARIANT} row {ROW}: {len(row.instances)} cells, {len(row.inputs)} input nets, "
        f"{len(row.driven)} driven nets")

    # gate-level run and OpenSTA on its VCD
    files = [Path(liberty), kit_liberty()]
    try:
        simulation = gate_level(routed, folder / "power", files, count)
        sta_row, sta_cells = sta_energies(routed, folder / "power", files, simulation, row)
        slews = input_slews(routed, folder / "power", files, row)
    except power.PowerError as error:
        raise RowError(str(error)) from None
    trace = read_vcd(simulation.vcd, wanted)
    if (trace.start, trace.end) != (round(simulation.start * 1000), round(simulation.end * 1000)):
        raise RowError(f"{simulation.vcd}: the dump spans {trace.start} to {trace.end} ps, and the power run "
                       f"{simulation.start} to {simulation.end} ns")

    # A net that ends away from its start level would take C*VDD^2 on a rise in ngspice against
    # half of that per toggle in OpenSTA, so the closed sequence must bring every net back.
    toggles = {net: len(trace.events[net]) for net in row.driven}
    unclosed = [net for net, number in toggles.items() if number % 2]
    if unclosed:
        raise RowError(f"{simulation.vcd}: {unclosed[0]} ends away from its start level")

    # ngspice on the extracted cells
    text, nodes = deck(row, trace, lumped, slews, extracted)
    edges = sum(len(trace.events[net]) for net in row.inputs)
    shortest, longest = min(min(pair) for pair in slews.values()), max(max(pair) for pair in slews.values())
    say(f"wamul row: ngspice over {trace.span_ns:g} ns, {edges} input edges at sta's slews of "
        f"{shortest * 1e3:.0f} to {longest * 1e3:.0f} ps")
    try:
        spice = spice_energies(ngspice.run(folder / "spice", text), row, trace, nodes)
    except ngspice.SpiceError as error:
        raise RowError(str(error)) from None
    say(f"wamul row: done in {time.monotonic() - started:.1f} s")
    return Comparison(row, tuple(power.shuffled_pairs()[:count]), trace.span_ns, spice, sta_cells, sta_row,
                      toggles, total)


def print_comparison(result: Comparison, emit=say) -> None:
    emit(f"wamul row: {len(result.pairs)} operations over {result.span_ns:g} ns, energy in fJ")
    emit(f"{'instance':<18}{'ngspice':>10}{'sta':>10}{'internal':>10}{'switching':>11}{'leakage':>9}")
    for instance in result.row.instances:
        internal, switching, leakage = result.sta[instance.name]
        emit(f"{instance.name:<18}{result.spice[instance.name] * 1e15:>10.2f}"
             f"{(internal + switching + leakage) * 1e15:>10.2f}{internal * 1e15:>10.2f}{switching * 1e15:>11.2f}"
             f"{leakage * 1e15:>9.4f}")

    # show the switching energy that both sides share, from the VCD's toggles and the loads
    counted = sum(0.5 * result.loads[net] * 1e-12 * VDD ** 2 * number for net, number in result.toggles.items())
    reported = sum(switching for _, switching, _ in result.sta.values())
    emit(f"wamul row: switching energy of the VCD's {sum(result.toggles.values())} toggles {counted * 1e15:.2f} fJ, "
         f"OpenSTA's {reported * 1e15:.2f} fJ")
    verdict = "pass" if within(result.spice_energy, result.sta_row) else "FAIL"
    emit(f"wamul row: ngspice {result.spice_energy * 1e15:.2f} fJ, OpenSTA {result.sta_row * 1e15:.2f} fJ, "
         f"ratio {result.ratio:.3f}, limit {LIMIT:.0%}: {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wamul.block.row_energy")
    parser.add_argument("--routed", default=str(ROOT / "build" / "block" / "lib"))
    parser.add_argument("--out", default=str(ROOT / "build" / "row"))
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--extracted", default=str(EXTRACTED))
    arguments = parser.parse_args(argv)
    try:
        result = compare(*(Path(getattr(arguments, name)) for name in ("routed", "out", "liberty", "extracted")))
    except RowError as error:
        say(f"wamul row: {error}", sys.stderr)
        return 1
    print_comparison(result)
    return 0 if within(result.spice_energy, result.sta_row) else 1


if __name__ == "__main__":
    sys.exit(main())
