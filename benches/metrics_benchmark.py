#!/usr/bin/env python3
# Error metrics benchmark

import os
import sys
import time

from wamul.model.array import every_pair, products
from wamul.model.metrics import figure, measure
from wamul.model.tables import check_errors, read_tables

VARIANT = "em1"
LIMIT_S = 2.0


def say(message):
    print(f"metrics_benchmark: {message}", flush=True)


def main():
    # pin the process to one core
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    say(f"{VARIANT.upper()} over every operand pair on core {core}")

    start = time.perf_counter()
    tables = read_tables()
    check_errors(tables)
    pairs = every_pair()
    found = products(VARIANT, pairs, tables)
    modelled = time.perf_counter()
    result = measure(pairs, found)
    end = time.perf_counter()

    say(", ".join(f"{metric} {figure(metric, getattr(result, metric))}" for metric in ("ER", "MED", "NMED", "MRED"))
        + f" over {result.pairs} pairs")
    say(f"model {modelled - start:.3f} s, metrics {end - modelled:.3f} s, total {end - start:.3f} s")
    if end - start < LIMIT_S:
        say(f"under {LIMIT_S:.0f} s: yes")
        return 0
    say(f"under {LIMIT_S:.0f} s: no")
    return 1


if __name__ == "__main__":
    sys.exit(main())
