# Approximate adders on kit gates

from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

from ..cells.kit import KIT, PREFIX
from ..model.tables import INPUTS, OUTPUTS, ROWS, TableError, label, read_tables
from .tools import run_tool

YOSYS_POLLS = 60
GATES = "AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT"

# Yosys gate type to kit cell, with the kit pin that each gate pin lands on. ANDNOT is A&!B and
# ORNOT is A|!B, so the inverted input of and2b_1 (A_N) takes the gate's B.
KIT_GATES = {
    "$_NOT_": ("inv_1", {"A": "A", "Y": "Y"}),
    "$_AND_": ("and2_1", {"A": "A", "B": "B", "Y": "X"}),
    "$_NAND_": ("nand2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "$_OR_": ("or2_1", {"A": "A", "B": "B", "Y": "X"}),
    "$_NOR_": ("nor2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "$_XOR_": ("xor2_1", {"A": "A", "B": "B", "Y": "X"}),
    "$_XNOR_": ("xnor2_1", {"A": "A", "B": "B", "Y": "Y"}),
    "$_ANDNOT_": ("and2b_1", {"A": "B", "B": "A_N", "Y": "X"}),
    "$_ORNOT_": ("or2b_1", {"A": "A", "B": "B_N", "Y": "X"}),
}

SOURCE = "adder.v"
NETLIST = "adder.json"
LOG = "yosys.log"


class KitMapError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    cell: str
    pins: tuple[tuple[str, str], ...]


@dataclass(frozen=True)
class Mapping:
    """Kit gates of one adder. Nets are the adder's pins (A, B, CIN, SUM, COUT) or internal
    nets n0, n1 and so on, and an output in connections is the input it names, with no gate."""
    table: str
    gates: tuple[Gate, ...]
    connections: tuple[tuple[str, str], ...]

    def counts(self) -> dict[str, int]:
        found: dict[str, int] = {}
        for gate in self.gates:
            found[gate.cell] = found.get(gate.cell, 0) + 1
        return found


def truth_table_verilog(table) -> str:
    """A module with one case item per row of the table."""
    lines = [f"module {table.name} (input A, input B, input CIN, output SUM, output COUT);",
             "  reg [1:0] out;",
             "  always @* begin",
             "    case ({A, B, CIN})"]
    for inputs in ROWS:
        total, carry = (table.rows[inputs][OUTPUTS.index(pin)] for pin in ("SUM", "COUT"))
        lines.append(f"      3'b{label(inputs)}: out = 2'b{total}{carry};")
    lines += ["      default: out = 2'bxx;",
              "    endcase",
              "  end",
              "  assign {SUM, COUT} = out;",
              "endmodule"]
    return "\n".join(lines) + "\n"


def read_gates(path: Path, top: str) -> Mapping:
    """Turn the Yosys JSON netlist of an adder into kit gates."""
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
        ports, cells = module["ports"], module["cells"]
    except FileNotFoundError:
        raise KitMapError(f"{path}: Yosys wrote no netlist") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitMapError(f"{path}: no module {top} with ports and cells ({error!r})") from None

    # name each bit after the adder pin it belongs to
    names = {}
    for pin in (*INPUTS, *OUTPUTS):
        bits = ports.get(pin, {}).get("bits", [])
        if len(bits) != 1:
            raise KitMapError(f"{path}: {top} has no one-bit port {pin}")
        if isinstance(bits[0], str):
            raise KitMapError(f"{path}: {top} ties {pin} to the constant {bits[0]}, and the kit set holds no tie cell")
        if pin in INPUTS or bits[0] not in names:
            names[bits[0]] = pin

    def net(bit) -> str:
        if isinstance(bit, str):
            raise KitMapError(f"{path}: {top} ties a gate input to the constant {bit}")
        if bit not in names:
            names[bit] = f"n{sum(name.startswith('n') for name in names.values())}"
        return names[bit]

    # map each gate onto its kit cell
    gates = []
    driven = set()
    for name, cell in cells.items():
        if cell.get("type") not in KIT_GATES:
            raise KitMapError(f"{path}: {top}: gate {name} is a {cell.get('type')}, which has no cell in the kit "
                              f"set ({', '.join(KIT_GATES)})")
        kit, pins = KIT_GATES[cell["type"]]
        connections = cell.get("connections", {})
        if set(connections) != set(pins) or any(len(bits) != 1 for bits in connections.values()):
            raise KitMapError(f"{path}: {top}: gate {name} has pins {sorted(connections)}, "
                              f"not one bit on each of {sorted(pins)}")
        nets = {pins[pin]: net(bits[0]) for pin, bits in connections.items()}
        order = KIT[PREFIX + kit].inputs + KIT[PREFIX + kit].outputs
        gates.append(Gate(PREFIX + kit, tuple((pin, nets[pin]) for pin in order)))
        driven.add(connections["Y"][0])

    # an output that no gate drives must be one of the inputs
    links = []
    for pin in OUTPUTS:
        bit = ports[pin]["bits"][0]
        if names[bit] in INPUTS:
            links.append((pin, names[bit]))
        elif bit not in driven:
            raise KitMapError(f"{path}: {top}: no gate drives {pin}")
        elif names[bit] != pin:
            raise KitMapError(f"{path}: {top}: {pin} is the same net as {names[bit]}")
    return Mapping(top, tuple(gates), tuple(links))


def evaluate(mapping: Mapping, inputs: tuple[int, ...]) -> dict[str, int]:
    """Adder outputs of one row through the kit functions of the gates."""
    nets = dict(zip(INPUTS, inputs))
    waiting = list(mapping.gates)
    while waiting:
        left = []
        for gate in waiting:
            cell, pins = KIT[gate.cell], dict(gate.pins)
            if not all(pins[pin] in nets for pin in cell.inputs):
                left.append(gate)
                continue
            values = {pin: nets[pins[pin]] for pin in cell.inputs}
            for output in cell.outputs:
                nets[pins[output]] = eval(cell.function[output].replace("!", "~"), {}, values) & 1
        if len(left) == len(waiting):
            raise KitMapError(f"{mapping.table}: a loop or an undriven input among {len(left)} gates")
        waiting = left
    for output, source in mapping.connections:
        nets[output] = nets[source]
    missing = [pin for pin in OUTPUTS if pin not in nets]
    if missing:
        raise KitMapError(f"{mapping.table}: nothing drives {', '.join(missing)}")
    return {pin: nets[pin] for pin in OUTPUTS}


def check_rows(mapping: Mapping, table) -> None:
    """Refuse a mapping that differs from the truth table in any of the 8 rows."""
    for inputs in ROWS:
        found = evaluate(mapping, inputs)
        for index, pin in enumerate(OUTPUTS):
            if found[pin] != table.rows[inputs][index]:
                raise KitMapError(f"{mapping.table}: the kit gates give {pin} = {found[pin]} in row {label(inputs)} "
                                  f"({' '.join(INPUTS)}), the truth table {table.rows[inputs][index]}")


def map_adder(name: str, folder: Path) -> Mapping:
    """Map one adder of the truth tables onto the kit set with Yosys, in its own run folder."""
    try:
        table = read_tables()[name]
    except TableError as error:
        raise KitMapError(str(error)) from None
    except KeyError:
        raise KitMapError(f"no truth table '{name}'") from None

    # write the table and run yosys on it
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in (SOURCE, NETLIST, LOG):
        (folder / old).unlink(missing_ok=True)
    (folder / SOURCE).write_text(truth_table_verilog(table))
    script = (f"read_verilog {SOURCE}; synth -flatten -top {name}; abc -g {GATES}; opt_clean; "
              f"write_json {NETLIST}")
    run_tool(["yosys", "-p", script], folder, LOG, YOSYS_POLLS, KitMapError)

    # keep only a mapping that gives every row
    mapping = read_gates(folder / NETLIST, name)
    check_rows(mapping, table)
    return mapping
