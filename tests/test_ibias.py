"""crenel_ibias: benches on ideal stand-ins, iout against a hand calculation, start-up against a second simulation."""
from __future__ import annotations

import csv
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from benchtools import printed, run_bench
from handcalc import hand_iout
from kitmodels import models


# --- benches on ideal stand-ins --------------------------------------------

def test_dc_bench_on_ideal_cell(tmp_path):
    out = run_bench(tmp_path, "ibias_dc", "ibias_ideal_dc.sp")
    assert printed(out, "iout_ua") == pytest.approx([100, 90, 80, 100, 90, 80], rel=1e-6)
    assert printed(out, "isupply_ua") == pytest.approx([32, 32], rel=1e-6)
    assert printed(out, "ioff_ua") == pytest.approx([0.55], rel=1e-6)


@pytest.mark.parametrize("bench, name, late, early", [
    # supply at 90% at 9 us; outputs on at 10.5 us (rx, core) and 2.5 us (tx)
    ("ibias_startup", "startup_us", 1.5, 0.0),
    # en at 90% at 1.009 us; tx on at 2.5 us, and the run ends at 4 us before rx and core start
    ("ibias_en", "startup_en_us", 2.991, 1.491),
])
def test_startup_benches_on_late_cell(tmp_path, bench, name, late, early):
    out = printed(run_bench(tmp_path, bench, "ibias_late.sp"), name)
    assert out == pytest.approx([late, early, late], abs=0.02)


@pytest.mark.parametrize("bench, name, run_left", [
    ("ibias_startup", "startup_us", 11.0),
    ("ibias_ramp", "startup_ramp_us", 110.0),
])
def test_startup_benches_print_run_length_when_dead(tmp_path, bench, name, run_left):
    out = printed(run_bench(tmp_path, bench, "ibias_dead.sp"), name)
    assert out == pytest.approx([run_left] * 3, rel=0.01)


# --- against the extracted cell --------------------------------------------

def values_at(folder: Path, row: str, where: str) -> list[float]:
    """Every value of a row at one point (a bench may print a figure more than once)."""
    with (folder / "values.csv").open() as f:
        rows = [r for r in csv.DictReader(f) if (r["row"], r["where"]) == (row, where)]
    assert rows, f"{folder / 'values.csv'}: no row {row} at {where}"
    assert all(r["netlist"] != "schematic" for r in rows), f"{row} at {where} was simulated on the schematic"
    return [float(r["value"]) for r in rows]


def typ_27(folder: Path, row: str) -> str:
    """The one point of a row at typ, 27 C, as values.csv names it with the row's conditions."""
    with (folder / "values.csv").open() as f:
        points = {r["where"] for r in csv.DictReader(f)
                  if r["row"] == row and r["where"].split()[0] == "typ" and "temp=27" in r["where"].split()}
    assert len(points) == 1, f"{folder / 'values.csv'}: {row} at typ, 27 C: {sorted(points)}"
    return points.pop()


def run_folder(folder: Path, bench: str, where: str) -> Path:
    """signoff's folder of the run at one point: 'typ ramp=10u temp=27' runs in typ_ramp_10u_temp_27."""
    return folder / bench / where.replace(" ", "_").replace("=", "_")


def value_at(folder: Path, row: str, where: str) -> float:
    found = values_at(folder, row, where)
    assert len(found) == 1, f"{folder / 'values.csv'}: {len(found)} values of {row} at {where}, not one"
    return found[0]


def test_iout_against_hand_calculation(signoff_sim):
    calc = hand_iout()
    hand, iptat, ictat, vbe = calc["iout_ua"], calc["iptat_ua"], calc["ictat_ua"], calc["vbe_v"]

    folder = signoff_sim("ibias_dc")
    sims = values_at(folder, "ibias_iout_ua", typ_27(folder, "ibias_iout_ua"))
    print(f"ibias iout at typ, 27 C: hand {hand:.2f} uA (PTAT {iptat:.2f}, CTAT {ictat:.2f} "
          f"a branch, Vbe {vbe:.3f} V), signoff sim {min(sims):.2f} to {max(sims):.2f} uA")
    for sim in sims:
        assert abs(sim - hand) / hand < 0.10


def rerun(tmp_path: Path, run_dir: Path, edits: dict[str, str]) -> str:
    """Run a copy of one of signoff's run decks with lines replaced; its output."""
    assert (run_dir / "run.sp").is_file(), f"{run_dir}: no run deck"
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_dir / "cells.spice", tmp_path / "cells.spice")
    shutil.copy(models().parent / ".spiceinit", tmp_path / ".spiceinit")
    text = (run_dir / "run.sp").read_text()
    for old, new in edits.items():
        assert text.count(old) >= 1, f"{run_dir / 'run.sp'}: no '{old}'"
        text = text.replace(old, new)
    (tmp_path / "run.sp").write_text(text)
    run = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "run.sp"], cwd=tmp_path,
                         capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr
    return run.stdout


def test_startup_en_against_finer_step(tmp_path, signoff_sim):
    folder = signoff_sim("ibias_en")
    where = typ_27(folder, "ibias_startup_en_us")
    sim = value_at(folder, "ibias_startup_en_us", where)
    # a fifth of the step, over the first 3 us only
    fine = printed(rerun(tmp_path, run_folder(folder, "ibias_en", where), {"tran 2n 4u": "tran 0.4n 3u"}),
                   "startup_en_us")
    assert len(fine) == 3
    print(f"ibias startup_en_us at typ, 27 C: bench (2 ns) {sim:.4f} us, second run (0.4 ns) {max(fine):.4f} us")
    assert sim > 0 and max(fine) > 0
    assert abs(max(fine) - sim) / sim < 0.25


def test_startup_against_finer_step_and_longer_ramp(tmp_path, signoff_sim):
    """startup_us is 0 where the outputs settle before the supply reaches 90%, so the
    instant each output crosses 90% is compared, printed by a copy of the deck."""
    folder = signoff_sim("ibias_startup")
    where = typ_27(folder, "ibias_startup_us")
    sim = value_at(folder, "ibias_startup_us", where)
    run_dir = run_folder(folder, "ibias_startup", where)
    crossing = 'echo "startup_us = $&delay"'
    shown = crossing + '\nlet tcross = tout * 1e6\necho "tcross_us = $&tcross"'
    base = rerun(tmp_path / "base", run_dir, {crossing: shown})
    # twice the ramp at half the step: an output that follows the supply crosses twice as late
    slow = rerun(tmp_path / "slow", run_dir, {crossing: shown, ".param ramp=10u": ".param ramp=20u",
                                              "tran 10n 20u": "tran 5n 30u"})
    assert printed(base, "startup_us") == pytest.approx([sim] * 3, abs=1e-3)
    t_base, t_slow = printed(base, "tcross_us"), printed(slow, "tcross_us")
    assert len(t_base) == len(t_slow) == 3
    print(f"ibias at typ, 27 C: startup_us {sim:.4f}; outputs at 90% at {max(t_base):.3f} us on the 10 us ramp, "
          f"{max(t_slow):.3f} us on a 20 us ramp")
    for tb, ts in zip(t_base, t_slow):
        assert 0 < tb < 9.0 + sim + 0.01
        assert abs(ts / 2 - tb) / tb < 0.15
