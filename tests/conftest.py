# Shared test fixtures

import pytest


@pytest.fixture
def say(capsys):
    """Print a progress line past pytest's capture."""
    def emit(message):
        with capsys.disabled():
            print(message, flush=True)
    return emit
