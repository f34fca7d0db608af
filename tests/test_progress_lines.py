# Whole progress lines from many workers

import os
import sys
from pathlib import Path

import pytest

from test_char_benchmark import bench
from wamul import progress
from wamul.char import characterise, datasheet, run, sizing
from wamul.views import library

ROOT = Path(__file__).resolve().parents[1]
THREADS = 16
LINES = 2000
CORNERS = ("tt", "ss")

# Each thread stands for one cell at one corner and prints its batch lines as the pool finishes
# them; the main thread then prints the summaries, as wamul char does.
WORKERS = f"""
import threading
from wamul.char import run

cells = [f"cell{{index}}" for index in range({THREADS} // 2)]
jobs = [(cell, corner) for cell in cells for corner in {CORNERS!r}]
run.say(f"wamul char: {{len(cells)}} cells at {', '.join(CORNERS)} on {THREADS} ngspice processes at once")

def work(cell, corner):
    run.say(f"wamul char: {{cell}} {{corner}} leakage, leakage, all points in 0.4 s")
    for index in range({LINES}):
        run.say(f"wamul char: {{cell}} {{corner}} arc A->Y negative_unate side s{{index % 4}}, "
                f"{{'grid' if index % 3 else 'probe'}}, {{49 if index % 3 else 5}} points in 1.{{index % 10}} s")

threads = [threading.Thread(target=work, args=job) for job in jobs]
for thread in threads:
    thread.start()
for thread in threads:
    thread.join()
for cell, corner in jobs:
    run.say(f"wamul char: {{cell}} {{corner}}: {LINES + 1} batches in 9.9 s, wrote build/liberty/{{corner}}/{{cell}}.lib")
run.say(f"wamul char: {{len(jobs) * {LINES + 1}}} batches in 9.9 s on {THREADS} processes")
"""


def test_commands_share_one_writer(say):
    writers = {"wamul char": run.say, "characterise default": characterise.characterise.__defaults__[-1],
               "wamul size": sizing.say}
    for name, writer in writers.items():
        say(f"{name} writes through {writer.__module__}.{writer.__name__}")
        assert writer is progress.say, name

    # the datasheet and library commands prefix their own name, then hand the line on
    for module in (datasheet, library):
        assert module.progress is progress, module.__name__


@pytest.mark.parametrize("unbuffered", ["1", ""], ids=["unbuffered", "buffered"])
def test_lines_stay_whole(say, polled, unbuffered):
    environment = {**os.environ, "PYTHONUNBUFFERED": unbuffered}
    done = polled([sys.executable, "-c", WORKERS], cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    expected = 1 + THREADS * (LINES + 2) + 1
    say(f"PYTHONUNBUFFERED={unbuffered or '(unset)'}: {THREADS} threads wrote {len(lines)} lines, "
        f"{expected} expected")

    # read every line with the benchmark's own patterns
    cells = tuple(f"cell{index}" for index in range(THREADS // 2))
    figures = bench.parse(lines, cells=cells, corners=CORNERS)
    say(f"the benchmark read {len(figures.batches)} batch lines and {len(figures.summaries)} summaries")
    assert len(lines) == expected
    assert len(figures.batches) == THREADS * (LINES + 1)
