# Shared test fixtures

import subprocess

import pytest

POLLS = 60


@pytest.fixture
def say(capsys):
    """Print a progress line past pytest's capture."""
    def emit(message):
        with capsys.disabled():
            print(message, flush=True)
    return emit


@pytest.fixture
def polled():
    """Run a command to its end, failing the test after a fixed number of one-second polls."""
    def run(command, polls=POLLS, **options):
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                   text=True, **options)
        for _ in range(polls):
            try:
                stdout, stderr = process.communicate(timeout=1)
                return subprocess.CompletedProcess(command, process.returncode, stdout, stderr)
            except subprocess.TimeoutExpired:
                continue
        process.kill()
        process.communicate()
        pytest.fail(f"{' '.join(map(str, command))} still ran after {polls} polls")
    return run
