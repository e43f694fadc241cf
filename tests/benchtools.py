"""Benches run on the ideal stand-ins of tests/cases, and the figures they print."""
from __future__ import annotations

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

from kitmodels import NUM

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"


def printed(stdout: str, name: str) -> list[float]:
    return [float(v) for v in re.findall(rf"^{name} = {NUM}\s*$", stdout, re.M)]


def conditions(bench: str) -> dict[str, str]:
    """The bench's parameters as its first row in signoff's limits files sets them; of a
    list, the first value."""
    for path in sorted((ROOT / "signoff").glob("*.limits.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["figure"].split(".")[0] == bench:
                at = {k: v[0] if isinstance(v, list) else v for k, v in row.get("at", {}).items() if k != "temp"}
                return {k: str(v) for k, v in at.items()}
    raise AssertionError(f"no row of signoff/*.limits.toml is measured by {bench}")


def run_deck(tmp_path: Path, bench: str, case: str) -> subprocess.CompletedProcess:
    """One bench on one stand-in at vdd 1.2 V, vddio 3.3 V and its rows' conditions, as
    ngspice left it; $ROOT is the project's root, as signoff gives it."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is missing"
    lines = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    params = [f".param {name}={value}" for name, value in conditions(bench).items()]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2 vddio=3.3", *params, f".include {CASES / case}",
                               *lines[1:]]) + "\n")
    return subprocess.run([exe, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)


def run_bench(tmp_path: Path, bench: str, case: str) -> str:
    """The output of a run that exited 0 with no error from ngspice or the deck."""
    run = run_deck(tmp_path, bench, case)
    assert run.returncode == 0, run.stdout + run.stderr
    # ngspice writes its errors in control lines (a missing vector) to stderr only
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    return run.stdout
