# 8x8 ripple-carry array multiplier

import random
from dataclasses import dataclass

from .tables import TABLE_FILE, covers, read_tables

WIDTH = 8
LARGEST = (1 << WIDTH) - 1
VARIANTS = {"ee": None, "em1": "ama1", "em4": "ama4"}
APPROXIMATE_WEIGHT = 7

# translation tables between operand bytes and '0'/'1' text
BIT_TEXT = [bytes(b"01"[(value >> bit) & 1] for value in range(256)) for bit in range(WIDTH)]
TEXT_LEVEL = bytes.maketrans(b"01", b"\x00\x01")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Adder:
    row: int
    column: int
    table: str
    half: bool

    @property
    def weight(self):
        return self.row + self.column


def variant_name(variant):
    name = str(variant).lower()
    if name not in VARIANTS:
        raise ModelError(f"unknown variant '{variant}' (known: {', '.join(VARIANTS)})")
    return name


def adders(variant):
    """Every adder of rows 1 to 7, row by row and column by column."""
    approximate = VARIANTS[variant_name(variant)]
    found = []
    for row in range(1, WIDTH):
        for column in range(WIDTH):
            # column 0 has no carry in, and row 1 column 7 no carry out of row 0
            half = column == 0 or (row == 1 and column == WIDTH - 1)
            table = "exact"
            if approximate and not half and row + column <= APPROXIMATE_WEIGHT:
                table = approximate
            found.append(Adder(row, column, table, half))
    return found


def check_pairs(pairs):
    pairs = list(pairs)
    if not pairs:
        raise ModelError("no operand pairs")
    for number, pair in enumerate(pairs):
        if (not isinstance(pair, tuple) or len(pair) != 2
                or not all(type(value) is int and 0 <= value <= LARGEST for value in pair)):
            raise ModelError(f"operand pair {number} is {pair!r}, not two integers from 0 to {LARGEST}")
    return pairs


def every_pair():
    return [(a, b) for a in range(LARGEST + 1) for b in range(LARGEST + 1)]


def sample(count, seed):
    if type(count) is not int or count < 1:
        raise ModelError(f"a sample needs at least one pair, not {count!r}")
    draw = random.Random(seed)
    return [(draw.randrange(LARGEST + 1), draw.randrange(LARGEST + 1)) for _ in range(count)]


# Bit vectors, one bit per operand pair

def pack(values, bit):
    """Bit vector of one operand bit, pair 0 in the lowest bit."""
    return int(bytes(values).translate(BIT_TEXT[bit])[::-1], 2)


def unpack(vectors, count):
    """Integers whose bit w is bit j of vectors[w], for pairs j = 0 to count - 1."""
    lanes = []
    for low in range(0, len(vectors), 8):
        # spread each vector to one byte per pair, then add the vectors of one byte at their weights
        merged = 0
        for weight, vector in enumerate(vectors[low:low + 8]):
            merged |= int.from_bytes(format(vector, f"0{count}b").encode().translate(TEXT_LEVEL), "big") << weight
        lanes.append(merged.to_bytes(count, "little"))
    products = [0] * count
    for number, lane in enumerate(lanes):
        products = [product | value << (8 * number) for product, value in zip(products, lane)]
    return products


def apply(terms, inputs, ones):
    """Sum of products of bit vectors, with a term as tables.cover gives it."""
    total = 0
    for cube in terms:
        product = ones
        for level, vector in zip(cube, inputs):
            if level is not None:
                product &= vector if level else vector ^ ones
        total |= product
    return total


# Array

def products(variant, pairs, tables=None):
    """Product of every operand pair through the array of the variant."""
    tables = read_tables(TABLE_FILE) if tables is None else tables
    cells = {(adder.row, adder.column): adder for adder in adders(variant)}
    pairs = check_pairs(pairs)
    count = len(pairs)
    ones = (1 << count) - 1
    logic = {name: covers(table) for name, table in tables.items()}

    # pack the operand bits
    a = [pack([pair[0] for pair in pairs], bit) for bit in range(WIDTH)]
    b = [pack([pair[1] for pair in pairs], bit) for bit in range(WIDTH)]

    # row 0 holds the partial products of b0
    sums = [a[column] & b[0] for column in range(WIDTH)]
    carry_out = 0
    bits = [sums[0]]

    # every later row adds its partial products to the row above
    for row in range(1, WIDTH):
        carry = 0
        row_sums = []
        for column in range(WIDTH):
            # a half adder is the exact adder with its missing input held low
            above = sums[column + 1] if column < WIDTH - 1 else carry_out
            inputs = (a[column] & b[row], above, carry)
            terms = logic[cells[(row, column)].table]
            row_sums.append(apply(terms["SUM"], inputs, ones))
            carry = apply(terms["COUT"], inputs, ones)
        sums, carry_out = row_sums, carry
        bits.append(sums[0])

    bits += sums[1:] + [carry_out]
    return unpack(bits, count)
