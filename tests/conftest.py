"""Fixtures shared by the test modules."""
from __future__ import annotations

import shutil
import subprocess
import time
from collections.abc import Callable
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def pytest_collection_modifyitems(items):
    """A test that takes a fixture named *_sim runs signoff sim, the longest work in the suite.
    Such tests are moved to the front, so that none of them starts on an xdist worker near the end."""
    items.sort(key=lambda item: not any(name.endswith("_sim") for name in getattr(item, "fixturenames", ())))


@pytest.fixture(scope="session")
def signoff_sim(tmp_path_factory) -> Callable[[str], Path]:
    """`signoff sim` of one bench on the extracted cells at typ (a cell not drawn yet on its
    schematic), at every point of its rows or at those that `at` settings ('temp=27') pick;
    the folder of its runs. Each runs once a worker, in that worker's own temporary folder."""
    folders: dict[tuple[str, tuple[str, ...]], Path] = {}

    def run(bench: str, at: tuple[str, ...] = ()) -> Path:
        if (bench, at) in folders:
            return folders[(bench, at)]
        exe = shutil.which("signoff")
        assert exe, "the signoff command is missing"
        # signoff empties its run folder first, so two workers must never share one
        out = tmp_path_factory.mktemp("signoff") / f"crenel_central.sim.{bench}"
        points = [arg for setting in at for arg in ("--at", setting)]
        start = time.time()
        done = subprocess.run([exe, "sim", "signoff/crenel_central.toml", bench, "--corner", "typ", *points,
                               "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        folder = out / "spec"
        values = folder / "values.csv"
        assert values.is_file() and values.stat().st_mtime >= start - 1, f"{values} was not written by this run"
        folders[(bench, at)] = folder
        return folder

    return run
