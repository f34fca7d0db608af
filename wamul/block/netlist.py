# Array netlists

from __future__ import annotations

from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..cells.kit import PREFIX
from ..model.array import VARIANTS, WIDTH, adders, variant_name
from ..progress import say
from .kit_map import map_adder

ADDER_CELLS = {"exact": "mfa_1", "ama1": "ama1_1", "ama4": "ama4_1"}
LIBRARY_BLOCK = "wamul_lib_block"
LIBRARY_VARIANTS = ("em1", "em4")
SIDES = ("wamul", "kit")
KIT_AND, KIT_HALF, KIT_FULL = (PREFIX + name for name in ("and2_1", "ha_1", "fa_1"))
PRODUCT_BITS = 2 * WIDTH


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]
    role: str


class Array:
    """The gates of one 8x8 array, with every net named under a prefix and the product bits on
    the output port."""

    def __init__(self, variant: str, prefix: str, product: str):
        self.variant, self.prefix, self.product = variant_name(variant), prefix, product
        self.instances: list[Instance] = []
        self.bits: list[str] = []
        self.build()

    def add(self, name: str, cell: str, role: str, **pins: str) -> None:
        self.instances.append(Instance(self.prefix + name, cell, tuple(pins.items()), role))

    def wire(self, name: str) -> str:
        return self.prefix + name

    def half_adder(self, name: str, x: str, y: str, row: int, column: int) -> tuple[str, str]:
        """x + y, where x is the partial product of the row and column: t = !(x|y), SUM = !(xy|t) = x^y
        and COUT = !(SUM|t) = xy, except in the two half adders of row 1."""
        if (row, column) == (1, 0):
            return self.xor_half_adder(name, x, y, self.inverted_product(1, 0), self.inverted_product(0, 1))
        if (row, column) == (1, WIDTH - 1):
            return self.xnor_half_adder(name, x, y, self.inverted_product(1, WIDTH - 1))
        t, total, carry = self.wire(f"{name}_t"), self.wire(f"{name}_s"), self.wire(f"{name}_c")
        self.add(f"{name}_nor", "nor2_1", "half adder", A=x, B=y, Y=t)
        self.add(f"{name}_sum", "aoi21_1", "half adder", A1=x, A2=y, B1=t, Y=total)
        self.add(f"{name}_carry", "nor2_1", "half adder", A=total, B=t, Y=carry)
        return total, carry

    def xor_half_adder(self, name: str, x: str, y: str, x_inverted: str, y_inverted: str) -> tuple[str, str]:
        """Two partial products given in both polarities: SUM = !(xy | !x!y) in one aoi22, COUT = !(!x|!y)."""
        total, carry = self.wire(f"{name}_s"), self.wire(f"{name}_c")
        self.add(f"{name}_sum", "aoi22_1", "half adder", A1=x, A2=y, B1=x_inverted, B2=y_inverted, Y=total)
        self.add(f"{name}_carry", "nor2_1", "half adder", A=x_inverted, B=y_inverted, Y=carry)
        return total, carry

    def xnor_half_adder(self, name: str, x: str, y: str, x_inverted: str) -> tuple[str, str]:
        """A partial product given in both polarities, and y: m = !(!x&y), SUM = !((!x|y)&m) = x^y,
        n = !(xy) and COUT = !n."""
        middle, nand = self.wire(f"{name}_m"), self.wire(f"{name}_n")
        total, carry = self.wire(f"{name}_s"), self.wire(f"{name}_c")
        self.add(f"{name}_xnor", "nand2_1", "half adder", A=x_inverted, B=y, Y=middle)
        self.add(f"{name}_sum", "oai21_1", "half adder", A1=x_inverted, A2=y, B1=middle, Y=total)
        self.add(f"{name}_nand", "nand2_1", "half adder", A=x, B=y, Y=nand)
        self.add(f"{name}_carry", "nand2_1", "half adder", A=nand, B=nand, Y=carry)
        return total, carry

    def operands(self) -> None:
        # Invert each operand bit with a nand2 whose inputs are tied. An a bit drives a partial
        # product in every row, about 45 fF of nor2_1 inputs on a net that spans the array, so its
        # inverter is the double-drive nand2_2. A b bit drives the eight of one row.
        for bit in range(WIDTH):
            self.add(f"inv_a{bit}", "nand2_2", "operand inverter", A=f"a[{bit}]", B=f"a[{bit}]",
                     Y=self.wire(f"an{bit}"))
            self.add(f"inv_b{bit}", "nand2_1", "operand inverter", A=f"b[{bit}]", B=f"b[{bit}]",
                     Y=self.wire(f"bn{bit}"))

    def partial_product(self, row: int, column: int) -> str:
        """Partial product a[column]&b[row] = !(!a[column] | !b[row])."""
        net = self.wire(f"pp{row}_{column}_y")
        self.add(f"pp{row}_{column}", "nor2_1", "partial product", A=self.wire(f"an{column}"),
                 B=self.wire(f"bn{row}"), Y=net)
        return net

    def inverted_product(self, row: int, column: int) -> str:
        """!(a[column]&b[row]) straight from the operand ports, for a half adder that takes both polarities."""
        net = self.wire(f"ppn{row}_{column}_y")
        self.add(f"ppn{row}_{column}", "nand2_1", "half adder", A=f"a[{column}]", B=f"b[{row}]", Y=net)
        return net

    def full_adder(self, name: str, table: str, partial: str, above: str, incoming: str) -> tuple[str, str]:
        total, carry = self.wire(f"{name}_s"), self.wire(f"{name}_c")
        self.add(name, ADDER_CELLS[table], f"{table} full adder", A=partial, B=above, CIN=incoming,
                 COUT=carry, SUM=total)
        return total, carry

    def build(self) -> None:
        self.operands()

        # row 0 holds the partial products of b[0]
        cells = {(adder.row, adder.column): adder for adder in adders(self.variant)}
        sums = [self.partial_product(0, column) for column in range(WIDTH)]
        carry_out = None
        bits = [sums[0]]

        # every later row adds its partial products to the row above, with the model's input order
        for row in range(1, WIDTH):
            carry = None
            row_sums = []
            for column in range(WIDTH):
                above = sums[column + 1] if column < WIDTH - 1 else carry_out
                partial = self.partial_product(row, column)
                adder = cells[(row, column)]
                if adder.half:
                    other = [net for net in (above, carry) if net is not None]
                    if len(other) != 1:
                        raise ValueError(f"{self.variant}: half adder at row {row}, column {column} has "
                                         f"{len(other)} inputs besides its partial product")
                    total, carry = self.half_adder(f"ha{row}_{column}", partial, other[0], row, column)
                else:
                    if above is None or carry is None:
                        raise ValueError(f"{self.variant}: full adder at row {row}, column {column} lacks an input")
                    total, carry = self.full_adder(f"fa{row}_{column}", adder.table, partial, above, carry)
                row_sums.append(total)
            sums, carry_out = row_sums, carry
            bits.append(sums[0])
        bits += sums[1:] + [carry_out]

        # put the product bits on the output port
        if len(set(bits)) != len(bits) or set(bits) & {f"{operand}[{bit}]" for operand in "ab" for bit in range(WIDTH)}:
            raise ValueError(f"{self.variant}: a product bit shares its net with another bit or an operand")
        ports = {net: f"{self.product}[{bit}]" for bit, net in enumerate(bits)}
        self.instances = [Instance(instance.name, instance.cell,
                                   tuple((pin, ports.get(net, net)) for pin, net in instance.pins), instance.role)
                          for instance in self.instances]
        self.bits = [ports[net] for net in bits]


class KitArray(Array):
    """The same array from kit cells only, with each approximate adder as its Yosys mapping
    (wamul.block.kit_map) and no operand inverters."""

    def __init__(self, variant: str, mappings: dict, prefix: str = "", product: str = "p"):
        self.mappings = mappings
        super().__init__(variant, prefix, product)

    def operands(self) -> None:
        pass

    def partial_product(self, row: int, column: int) -> str:
        net = self.wire(f"pp{row}_{column}_x")
        self.add(f"pp{row}_{column}", KIT_AND, "partial product", A=f"a[{column}]", B=f"b[{row}]", X=net)
        return net

    def half_adder(self, name: str, x: str, y: str, row: int, column: int) -> tuple[str, str]:
        total, carry = self.wire(f"{name}_s"), self.wire(f"{name}_c")
        self.add(name, KIT_HALF, "half adder", A=x, B=y, COUT=carry, SUM=total)
        return total, carry

    def full_adder(self, name: str, table: str, partial: str, above: str, incoming: str) -> tuple[str, str]:
        total, carry = self.wire(f"{name}_s"), self.wire(f"{name}_c")
        if table == "exact":
            self.add(name, KIT_FULL, "exact full adder", A=partial, B=above, CIN=incoming, COUT=carry, SUM=total)
            return total, carry
        if table not in self.mappings:
            raise ValueError(f"{self.variant}: no kit mapping of {table}")

        # an output that the mapping ties to an input takes that input's net, with no cell
        mapping = self.mappings[table]
        nets = {"A": partial, "B": above, "CIN": incoming, "SUM": total, "COUT": carry}
        for output, source in mapping.connections:
            nets[output] = nets[source]
        for index, gate in enumerate(mapping.gates):
            pins = {pin: nets.get(net) or self.wire(f"{name}_{net}") for pin, net in gate.pins}
            self.add(f"{name}_g{index}", gate.cell, f"{table} full adder", **pins)
        return nets["SUM"], nets["COUT"]


def library_block() -> list[Array]:
    return [Array(variant, f"{variant}_", f"p_{variant}") for variant in LIBRARY_VARIANTS]


def arrays(variant: str) -> tuple[str, list[Array]]:
    """The module name and the arrays of a variant, or of the library block ('lib')."""
    if variant == "lib":
        return LIBRARY_BLOCK, library_block()
    name = variant_name(variant)
    return f"wamul_array_{name}", [Array(name, "", "p")]


def kit_array(variant: str, mappings: dict) -> tuple[str, list[Array]]:
    """The module name and the kit array of a variant, given the kit mapping of its approximate adder."""
    name = variant_name(variant)
    return f"kit_array_{name}", [KitArray(name, mappings)]


def study_array(variant: str, side: str, folder: Path) -> tuple[str, list[Array]]:
    """One array of the study: the library's (wamul) or the kit's, mapping the approximate adder
    with Yosys under folder/kit_map when the kit array needs it."""
    if side not in SIDES:
        raise ValueError(f"unknown side '{side}' (known: {', '.join(SIDES)})")
    if side == "wamul":
        return arrays(variant)
    table = VARIANTS[variant_name(variant)]
    mappings = {table: map_adder(table, Path(folder) / "kit_map" / table)} if table else {}
    return kit_array(variant, mappings)


def write_netlist(variant: str, folder: Path, side: str = "kit") -> Path:
    """Write the study netlist of one side of a variant as folder/MODULE.v and print its cell counts."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    module, parts = study_array(variant, side, folder)
    instances = [instance for part in parts for instance in part.instances]
    path = folder / f"{module}.v"
    path.write_text(verilog(module, parts, f"wamul block {variant_name(variant)} ({side} side of the study)"))
    tally = ", ".join(f"{count} {cell.removeprefix(PREFIX)}" for cell, count in sorted(counts(instances).items()))
    say(f"wamul block: {module}: {len(instances)} cells ({tally}), wrote {path}")
    return path


def counts(instances) -> Counter:
    return Counter(instance.cell for instance in instances)


def verilog(module: str, parts: list[Array], command: str) -> str:
    """Structural Verilog of the arrays on shared operand ports."""
    outputs = [part.product for part in parts]
    instances = [instance for part in parts for instance in part.instances]
    ports = {f"{name}[{bit}]" for name in outputs for bit in range(PRODUCT_BITS)}
    ports |= {f"{operand}[{bit}]" for operand in ("a", "b") for bit in range(WIDTH)}
    wires = sorted({net for instance in instances for _, net in instance.pins} - ports)
    lines = [f"// Generated by {command}; do not edit.",
             f"module {module} (a, b, {', '.join(outputs)});",
             f"  input [{WIDTH - 1}:0] a;",
             f"  input [{WIDTH - 1}:0] b;"]
    lines += [f"  output [{PRODUCT_BITS - 1}:0] {name};" for name in outputs]
    lines += [f"  wire {net};" for net in wires]
    lines.append("")
    for instance in instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
