"""Busy tests for runstats' count of pytest-xdist workers (tests/test_runstats.py)."""
import os
import time
from pathlib import Path

import pytest

TURNS = 15_000_000


@pytest.mark.parametrize("name", ["first", "second"])
def test_busy(name):
    n = 0
    for i in range(TURNS):
        n += i
    out = Path(os.environ["RUNSTATS_WORKER_CPU"]) / f"{os.environ['PYTEST_XDIST_WORKER']}.txt"
    out.write_text(str(time.process_time()))
