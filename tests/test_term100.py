"""crenel_term100: the simulated rdiff against a hand calculation, and the bench's sense on ideal legs."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from benchtools import run_deck
from handcalc import hand_rdiff
from kitmodels import NUM
from test_ibias import typ_27, value_at


def test_rdiff_simulated_against_hand_calculation(signoff_sim):
    hand = hand_rdiff()
    folder = signoff_sim("term100_dc")
    sim = value_at(folder, "term100_rdiff_ohm", typ_27(folder, "term100_rdiff_ohm"))
    # Known differences, of opposite sign: the extracted netlist sets
    # postsim=1, so the model takes rqrc = 4.5 ohm*um of each end's contact
    # resistance out (1.7 ohm in all for four ends of 10.5 um legs), as the
    # extracted wiring carries it; and the extraction adds the straps' wiring
    # (Rw* in the extracted netlist, about 1.2 ohm on each of inp and inn).
    print(f"term100 rdiff at typ, 27 C: hand {hand:.3f} ohm, signoff sim {sim:.3f} ohm")
    assert abs(sim - hand) / hand < 0.10


def bench_out(tmp_path: Path, case: str) -> dict[str, float]:
    run = run_deck(tmp_path, "term100_dc", case)
    assert run.returncode == 0, run.stdout + run.stderr
    out = {}
    for name in ("rdiff_ohm", "leg_ratio"):
        found = re.findall(rf"^{name} = {NUM}\s*$", run.stdout, re.M)
        assert len(found) == 1, f"{name}: printed {len(found)} times\n{run.stdout}"
        out[name] = float(found[0])
    return out


@pytest.mark.parametrize("case, ratio", [
    ("term100_ideal_p60_n40.sp", 60 / 40),
    ("term100_ideal_p40_n60.sp", 40 / 60),
])
def test_bench_sense_on_ideal_legs(tmp_path, case, ratio):
    out = bench_out(tmp_path, case)
    assert out["rdiff_ohm"] == pytest.approx(100, rel=1e-3)
    assert out["leg_ratio"] == pytest.approx(ratio, rel=1e-3)
