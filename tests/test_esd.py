"""crenel check-esd: primary diode perimeter on each pad."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from crenel import geometry, runstats
from crenel.checks import esd
from crenel.errors import InputError, read_toml
from crenel.frame import kit_path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "crenel_central.limits.toml"


def least(case: str) -> esd.Side:
    return esd.least(esd.check([CASES / f"{case}.cdl"], case))


def command(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "crenel", "check-esd", *args], cwd=ROOT,
                          capture_output=True, text=True)


def row_min() -> float:
    rows = [r for r in read_toml(LIMITS)["spec"] if r["name"] == "rx_diode_perimeter_um"]
    assert len(rows) == 1
    return rows[0]["min"]


# the row's limit

def test_just_below_the_limit():
    side = least("esd_115_9")
    assert (side.pad, side.rail, side.perimeter_um) == ("padn", "iovdd", 115.9)
    assert side.perimeter_um < row_min()
    done = command("esd_115_9", "--netlist", str(CASES / "esd_115_9.cdl"), "--min", str(row_min()))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "diode_perimeter_um = 115.9\n" in done.stdout
    assert "MISSED" in done.stdout


def test_at_the_limit():
    side = least("esd_116_0")
    assert (side.pad, side.rail, side.perimeter_um) == ("padn", "iovdd", 116.0)
    assert side.perimeter_um >= row_min()
    done = command("esd_116_0", "--netlist", str(CASES / "esd_116_0.cdl"), "--min", str(row_min()))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "diode_perimeter_um = 116\n" in done.stdout


def test_bench_mode_prints_and_leaves_the_verdict_to_the_row():
    done = command("esd_115_9", "--netlist", str(CASES / "esd_115_9.cdl"), "--bench", "--min", "116")
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count("diode_perimeter_um = ") == 1
    assert len(runstats.CPU_LINE.findall(done.stdout)) == 1, done.stdout


def test_without_bench_no_cpu_line():
    done = command("esd_116_0", "--netlist", str(CASES / "esd_116_0.cdl"))
    assert "cpu" not in done.stdout


# which diodes count

def test_a_pad_with_one_direction_only():
    found = esd.check([CASES / "esd_one_direction.cdl"], "esd_one_direction")
    by_side = {(s.pad, s.rail): s.perimeter_um for s in found}
    assert by_side == {("padp", "iovss"): 174.24, ("padp", "iovdd"): 0.0,
                       ("padn", "iovss"): 174.24, ("padn", "iovdd"): 174.24}
    side = esd.least(found)
    assert (side.pad, side.rail) == ("padp", "iovdd")
    assert "no dpantenna from the pad to iovdd" in side.line()


@pytest.mark.parametrize("case, pad, rail", [("esd_least_first", "padp", "iovss"),
                                             ("esd_least_last", "padn", "iovdd")])
def test_unequal_diodes_in_both_orders(case, pad, rail):
    side = least(case)
    assert (side.pad, side.rail, side.perimeter_um) == (pad, rail, 118.08)
    assert sorted(d.perimeter_um for d in side.diodes) == [58.08, 60.0]


@pytest.mark.parametrize("values", [(120.0, 117.0, 130.0), (130.0, 117.0, 120.0), (117.0, 117.0, 120.0)])
def test_least_picks_the_smallest_in_any_order(values):
    sides = [esd.Side(f"pad{i}", "iovss", (esd.Diode(f"d{i}", "case", v, 1),)) for i, v in enumerate(values)]
    side = esd.least(sides)
    assert side.perimeter_um == 117.0
    assert side.pad == f"pad{values.index(117.0)}"


def test_secondary_diodes_are_not_primary():
    side = least("esd_secondary")
    assert side.perimeter_um == 58.08


def test_diodes_on_the_wrong_rail_do_not_count():
    found = esd.check([CASES / "esd_wrong_rail.cdl"], "esd_wrong_rail")
    by_side = {(s.pad, s.rail): s.perimeter_um for s in found}
    assert by_side[("padp", "iovss")] == 0.0        # anode on a net no tie joins to iovss
    assert by_side[("padp", "iovdd")] == 0.0        # cathode tied to iovss by a ptap1
    assert by_side[("padn", "iovss")] == by_side[("padn", "iovdd")] == 174.24


def test_case_diodes_agree_with_the_geometry_helper():
    for name in ("esd_115_9", "esd_116_0", "esd_least_first", "esd_least_last", "esd_secondary"):
        for diode in geometry.cdl_diodes(CASES / f"{name}.cdl"):
            assert not geometry.problems(diode), (name, diode.name)


# bad input

@pytest.mark.parametrize("case, line, message", [
    ("esd_garbled", 6, "is not a parameter"),
    ("esd_no_p", 6, "gives one of a and p without the other"),
    ("esd_half_m", 7, "m=1.5 is not a count"),
    ("esd_no_ends", 2, "has no .ends"),
])
def test_garbled_netlists_fail_naming_the_line(case, line, message):
    with pytest.raises(InputError, match=message) as err:
        esd.check([CASES / f"{case}.cdl"], case)
    assert err.value.line == line
    done = command(case, "--netlist", str(CASES / f"{case}.cdl"))
    assert done.returncode == 2
    assert f"{case}.cdl:{line}:" in done.stderr


def test_missing_netlist_and_cell_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        esd.check([tmp_path / "nothing.cdl"], "crenel_rx")
    with pytest.raises(InputError, match="no subcircuit nothing"):
        esd.check([ROOT / "cdl" / "crenel_rx.cdl"], "nothing")
    with pytest.raises(InputError, match="no port named pad"):
        esd.check([ROOT / "cdl" / "crenel_term100.cdl"], "crenel_term100")
    assert command("crenel_rx", "--netlist", str(tmp_path / "nothing.cdl")).returncode == 2


# crenel_rx and the kit's pad

def test_crenel_rx_against_the_perimeter_by_hand():
    # three 1.26 x 27.78 um stripes a pad and direction
    hand = 3 * 2 * (1.26 + 27.78)
    found = esd.check([ROOT / "cdl" / "crenel_rx.cdl"], "crenel_rx")
    assert [(s.pad, s.rail) for s in found] == [("padp", "iovss"), ("padp", "iovdd"),
                                                ("padn", "iovss"), ("padn", "iovdd")]
    for side in found:
        assert side.perimeter_um == pytest.approx(hand, abs=1e-6)
        assert [d.path for d in side.diodes] == [{("padp", "iovss"): "dnp", ("padp", "iovdd"): "dpp",
                                                  ("padn", "iovss"): "dnn", ("padn", "iovdd"): "dpn"}
                                                 [(side.pad, side.rail)]]
    assert esd.least(found).perimeter_um >= row_min()


def test_kit_pad_from_w_and_l():
    # sg13g2_DCNDiode and sg13g2_DCPDiode: two 1.26 x 27.78 um diodes each
    found = esd.check([kit_path(esd.KIT_NETLIST)], "sg13g2_IOPadIn")
    assert {(s.pad, s.rail): s.perimeter_um for s in found} == {("pad", "iovss"): 116.16,
                                                               ("pad", "iovdd"): 116.16}


@pytest.mark.xdist_group("rx_check_esd")
def test_bench_on_the_schematic(signoff_sim):
    folder = signoff_sim("rx_check_esd", ("temp=27",))
    text = (folder / "values.csv").read_text()
    assert "rx_diode_perimeter_um" in text and "174.24" in text, text
    runs, cpu = runstats.bench_times(folder.parent)["rx_check_esd"]
    assert runs == 1 and cpu > 0
