# Error metrics of the array

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..progress import say
from .array import LARGEST, VARIANTS, WIDTH, ModelError, check_pairs, every_pair, products, sample, variant_name
from .tables import check_errors, read_tables

STUDY_FILE = Path(__file__).with_name("study_metrics.toml")
METRICS = ("ER", "MED", "NMED", "MRED")
LARGEST_PRODUCT = LARGEST * LARGEST
LARGEST_OUTPUT = (1 << 2 * WIDTH) - 1
DEFAULT_SAMPLES = 4096
DEFAULT_SEED = 1


class MetricsError(ModelError):
    pass


@dataclass(frozen=True)
class Metrics:
    pairs: int
    wrong: int
    nonzero: int
    ER: float
    MED: float
    NMED: float
    MRED: float


def measure(pairs, approximate):
    """ER, MED, NMED and MRED of approximate products against the exact products of the pairs."""
    pairs = check_pairs(pairs)
    approximate = list(approximate)
    if len(approximate) != len(pairs):
        raise MetricsError(f"{len(approximate)} products for {len(pairs)} operand pairs")
    for number, value in enumerate(approximate):
        if type(value) is not int or not 0 <= value <= LARGEST_OUTPUT:
            raise MetricsError(f"product {number} is {value!r}, not an integer from 0 to {LARGEST_OUTPUT}")

    exact = [a * b for a, b in pairs]
    distances = [abs(value - product) for value, product in zip(approximate, exact)]
    relative = [distance / product for distance, product in zip(distances, exact) if product]
    if not relative:
        raise MetricsError("every exact product is zero, so MRED, taken over the non-zero ones, is undefined")

    count = len(pairs)
    wrong = sum(1 for distance in distances if distance)
    med = sum(distances) / count
    return Metrics(count, wrong, len(relative), wrong / count, med, med / LARGEST_PRODUCT,
                   math.fsum(relative) / len(relative))


# Study figures

def read_study(path=STUDY_FILE):
    """Table 3 rows of the study as {variant: {metric: value}}."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MetricsError(f"{path}: no such file of study figures") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MetricsError(f"{path}: cannot read the study figures: {error}") from None

    unknown = sorted(set(document) - set(VARIANTS))
    if unknown:
        raise MetricsError(f"{path}: unknown variant '{unknown[0]}' (known: {', '.join(VARIANTS)})")
    keys = ("type", *METRICS)
    found = {}
    for variant in VARIANTS:
        row = document.get(variant)
        if not isinstance(row, dict):
            raise MetricsError(f"{path}: no row for {variant}")
        unknown = sorted(set(row) - set(keys))
        if unknown:
            raise MetricsError(f"{path}: {variant} has an unknown key '{unknown[0]}' (known: {', '.join(keys)})")
        if not isinstance(row.get("type"), str):
            raise MetricsError(f"{path}: {variant} has no type name")
        for metric in METRICS:
            value = row.get(metric)
            if type(value) not in (int, float) or not value >= 0:
                raise MetricsError(f"{path}: {variant} {metric} is {value!r}, not a number of 0 or more")
        found[variant] = {metric: float(row[metric]) for metric in METRICS}
    return found


# Report

def figure(metric, value):
    if value == 0:
        return "0"
    if metric == "ER":
        return f"{value:.3f}"
    if metric == "MED":
        return f"{value:.1f}"
    mantissa, exponent = f"{value:.2e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def main(arguments):
    variant = variant_name(arguments.variant)
    tables = read_tables(arguments.tables)
    check_errors(tables, arguments.tables)
    study = read_study()

    # choose the operand pairs
    if arguments.exhaustive:
        pairs = every_pair()
        say(f"wamul metrics: {variant.upper()} over all {len(pairs)} operand pairs (exhaustive)")
    else:
        pairs = sample(arguments.samples, arguments.seed)
        say(f"wamul metrics: {variant.upper()} over {len(pairs)} operand pairs sampled at random with seed "
            f"{arguments.seed}, not all {(LARGEST + 1) ** 2} (--exhaustive runs every pair)")
    say(f"wamul metrics: truth tables from {arguments.tables}")

    result = measure(pairs, products(variant, pairs, tables))
    rows = [("metric", "model", "Table 3 (65 nm)")]
    rows += [(metric, figure(metric, getattr(result, metric)), figure(metric, study[variant][metric]))
             for metric in METRICS]
    for row in rows:
        say(f"{row[0]:<8}{row[1]:<10}{row[2]}")
    say(f"wamul metrics: {result.wrong} of {result.pairs} products wrong, MRED over the {result.nonzero} pairs "
        "with a non-zero exact product")
    say("wamul metrics: the Table 3 column is the study's 65 nm figure, printed as context and not a target")
    return 0
