"""Benches run on the ideal stand-ins of tests/cases, and the figures they print."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from kitmodels import NUM

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"


def printed(stdout: str, name: str) -> list[float]:
    return [float(v) for v in re.findall(rf"^{name} = {NUM}\s*$", stdout, re.M)]


def run_deck(tmp_path: Path, bench: str, case: str) -> subprocess.CompletedProcess:
    """One bench on one stand-in at vdd 1.2 V and vddio 3.3 V, as ngspice left it."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is missing"
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2 vddio=3.3", f".include {CASES / case}", *lines[1:]]) + "\n")
    return subprocess.run([exe, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)


def run_bench(tmp_path: Path, bench: str, case: str) -> str:
    """The output of a run that exited 0 with no error from ngspice or the deck."""
    run = run_deck(tmp_path, bench, case)
    assert run.returncode == 0, run.stdout + run.stderr
    # ngspice writes its errors in control lines (a missing vector) to stderr only
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    return run.stdout
