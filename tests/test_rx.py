"""crenel_rx: benches on stand-ins, the thin-oxide figure, and the schematic against hand calculations
and second simulations."""
from __future__ import annotations

import csv
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from benchtools import BENCHES, CASES, ROOT, conditions, printed, run_bench
from crenel import link, ngspice, soa
from crenel.errors import InputError
from crenel.frame import kit_path
from handcalc import rppd_ohm

PYTHON = ROOT / ".venv" / "bin" / "python"


# --- rx_dc ---------------------------------------------------------------

def test_dc_bench_on_ideal_cell(tmp_path):
    # 40 and 60 ohm legs
    out = run_bench(tmp_path, "rx_dc", "rx_ideal_dc.sp")
    assert printed(out, "rterm_ohm") == pytest.approx([100.0], rel=1e-6)


# --- rx_soa and crenel lv-oxide ------------------------------------------

def run_soa(tmp_path: Path, case: str, **state: str) -> subprocess.CompletedProcess:
    """rx_soa on a stand-in at vdd 1.2 V and vddio 3.3 V in one state, then crenel lv-oxide on the run."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is missing"
    params = {**conditions("rx_soa"), **state}
    lines = (BENCHES / "rx_soa.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = tmp_path / "rx_soa.sp"
    deck.write_text("\n".join([lines[0], ".param vdd=1.2 vddio=3.3",
                               *(f".param {k}={v}" for k, v in params.items()),
                               f".include {CASES / case}", *lines[1:]]) + "\n")
    run = subprocess.run([exe, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return subprocess.run([str(PYTHON), "-m", "crenel", "lv-oxide", "--dir", str(tmp_path), "--deck", deck.name,
                           "--netlist", str(CASES / case)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, state, volts", [
    # vdd up: drain to source is vdd
    ("rx_soa_bounded.sp", {"en": "1", "core_on": "1", "in_vcm": "1.2"}, 1.2),
    # vdd down: nothing across it
    ("rx_soa_bounded.sp", {"en": "1", "core_on": "0", "in_vcm": "1.2"}, 0.0),
    # a thin gate on a first-stage output: with the bias off the output sits at iovdd
    ("rx_soa_thin_first_stage.sp", {"en": "0", "core_on": "1", "in_vcm": "0"}, 3.3),
    # with it on, iovdd less 10 kohm times 50 uA
    ("rx_soa_thin_first_stage.sp", {"en": "1", "core_on": "1", "in_vcm": "vddio"}, 2.8),
])
def test_lv_oxide_on_stand_ins(tmp_path, case, state, volts):
    done = run_soa(tmp_path, case, **state)
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed(done.stdout, "lv_oxide_v") == pytest.approx([volts], abs=1e-3)
    if "first_stage" in case:
        # past the row's 1.32 V, on the planted device
        assert "xdut.xm1 (sg13_lv_nmos), g to s" in done.stdout


def thin(path: str, **nodes: str) -> soa.Thin:
    return soa.Thin(path, "sg13_lv_nmos", {t: nodes.get(t, "0") for t in soa.TERMINALS})


@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_greatest_in_either_order(order):
    small = thin("xdut.xa", d="a", g="b")      # g to d 0.3 V, d to s 1.0 V
    large = thin("xdut.xb", g="c")             # g to s 1.3 V
    volts = {"a": 1.0, "b": 0.7, "c": 1.3}
    devices = [small, large] if order == 0 else [large, small]
    value, device, pair = soa.worst(devices, volts, "case")
    assert (value, device.path, pair) == (pytest.approx(1.3), "xdut.xb", ("g", "s"))


def test_worst_reads_a_negative_difference():
    value, _, pair = soa.worst([thin("xdut.xa", d="a", s="b")], {"a": -0.2, "b": 1.1}, "case")
    assert (value, pair) == (pytest.approx(1.3), ("d", "s"))


def test_worst_fails_without_a_thin_device_or_a_voltage():
    with pytest.raises(InputError, match="no sg13_lv_"):
        soa.worst([], {"a": 1.0}, "case")
    with pytest.raises(InputError, match="no voltage of node b"):
        soa.worst([thin("xdut.xa", d="a", g="b")], {"a": 1.0}, "case")


def test_thin_devices_name_nodes_as_ngspice_does(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inner a b\nXM2 a b 0 0 sg13_lv_pmos w=1u l=0.13u\n.ends inner\n"
                       ".subckt crenel_rx p q\nXM1 p n q q sg13_lv_nmos w=1u l=0.13u\n"
                       "XM3 p n q q sg13_hv_nmos w=1u l=0.45u\nXI n q inner\n.ends crenel_rx\n")
    devices = soa.thin_devices(netlist, "crenel_rx", "Xdut", ("top1", "top2"))
    assert [(d.path, d.nodes) for d in devices] == [
        ("xdut.xm1", {"d": "top1", "g": "xdut.n", "s": "top2", "b": "top2"}),
        ("xdut.xi.xm2", {"d": "xdut.n", "g": "top2", "s": "0", "b": "0"}),
    ]


@pytest.mark.parametrize("text, message", [
    ("a = 1.0\nb is 2\n", ":2: not 'node = value'"),
    ("", "no node voltages"),
])
def test_read_voltages_fails_on_a_garbled_or_empty_file(tmp_path, text, message):
    path = tmp_path / "op.dat"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        soa.read_voltages(path)


def test_missing_files_and_instances_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        soa.read_voltages(tmp_path / "missing.dat")
    deck = tmp_path / "run.sp"
    deck.write_text("* title\nXdut a b crenel_rx\nXdut a b crenel_rx\n")
    with pytest.raises(InputError, match="2 lines instantiate xdut"):
        soa.instance_nets(deck, "xdut", "crenel_rx")
    deck.write_text("* title\nXdut a b crenel_tx\n")
    with pytest.raises(InputError, match="is a crenel_tx"):
        soa.instance_nets(deck, "xdut", "crenel_rx")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt crenel_rx p q\nXM1 p p q q sg13_lv_nmos\n.ends crenel_rx\n")
    with pytest.raises(InputError, match="2 ports, the bench gives 3"):
        soa.thin_devices(netlist, "crenel_rx", "xdut", ("a", "b", "c"))
    with pytest.raises(InputError, match="no subcircuit crenel_rx"):
        soa.thin_devices(netlist, "crenel_rx ", "xdut", ("a", "b"))


def test_lv_oxide_command_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([str(PYTHON), "-m", "crenel", "lv-oxide", "--dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "run.sp: no such file" in done.stderr


# --- the schematic against hand calculations and second simulations ----------

CDL = ROOT / "cdl" / "crenel_rx.cdl"
POINT = ("temp=27", "in_vcm=1.2")


def one_point(folder: Path, row: str) -> tuple[str, float]:
    """The one value of a row in a run of one point, and where it was."""
    with (folder / "values.csv").open() as f:
        found = [r for r in csv.DictReader(f) if r["row"] == row]
    assert len(found) == 1, f"{folder / 'values.csv'}: {len(found)} values of {row}"
    return found[0]["where"], float(found[0]["value"])


def cdl_rppd(name: str) -> float:
    """An rppd of the CDL, by hand from its w and l."""
    for line in CDL.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] == name:
            assert tokens[4] == "rppd", line
            size = dict(t.split("=") for t in tokens[5:])
            return rppd_ohm(float(size["l"].rstrip("u")) * 1e-6, float(size["w"].rstrip("u")) * 1e-6)
    raise AssertionError(f"{CDL}: no element {name}")


def run_dir(folder: Path, bench: str, where: str) -> Path:
    return folder / bench / where.replace(" ", "_").replace("=", "_")


def test_rterm_against_hand_calculation(signoff_sim):
    folder = signoff_sim("rx_dc", POINT)
    _, rterm = one_point(folder, "rx_rterm_ohm")
    hand = cdl_rppd("RTMP") + cdl_rppd("RTMN")
    print(f"rx rterm_ohm at typ, 27 C: bench {rterm:.3f}, by hand {hand:.3f} ohm")
    assert rterm == pytest.approx(hand, rel=0.005)


@pytest.mark.xdist_group("rx_prbs")
def test_vcm_against_the_loads_and_the_vdd_current(signoff_sim):
    # the CML stage's tail is the whole vdd current, and the two loads share it
    folder = signoff_sim("rx_prbs", POINT)
    _, vcm = one_point(folder, "rx_vcm_mv")
    _, vdd_ma = one_point(folder, "rx_vdd_ma")
    load = cdl_rppd("RCP")
    assert load == pytest.approx(cdl_rppd("RCN"))
    hand = vdd_ma * 1e-3 * load / 2 * 1e3
    print(f"rx vcm_mv at typ, 27 C: bench {vcm:.2f}, vdd_ma x load / 2 = {hand:.2f} mV")
    assert vcm == pytest.approx(hand, rel=0.02)


def op_deck(run: Path, bit: float) -> str:
    """The run's deck with the pattern held at one bit and an operating point in place of the transient."""
    lines = (run / "run.sp").read_text().splitlines()
    out, control = [], False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == "abit":
            out.append(f"Vbit bit 0 dc {bit}")
        elif word == ".tran":
            continue
        elif word == ".control":
            control = True
            out += [line, "op", "let vout = v(p2c_p) - v(p2c_n)", 'echo "vout = $&vout"', ".endc"]
        elif word == ".endc":
            control = False
        elif not control:
            out.append(line)
    return "\n".join(out) + "\n"


@pytest.mark.xdist_group("rx_prbs")
def test_swing_against_operating_points(tmp_path, signoff_sim):
    # settled swing: the outputs' difference with the pads held apart one way and then the other
    folder = signoff_sim("rx_prbs", POINT)
    where, swing = one_point(folder, "rx_swing_mv")
    run = run_dir(folder, "rx_prbs", where)
    held = []
    for bit in (0.5, -0.5):
        work = tmp_path / f"bit{bit}"
        work.mkdir()
        shutil.copy(run / "cells.spice", work / "cells.spice")
        shutil.copy(kit_path(ngspice.KIT_SPICEINIT), work / ".spiceinit")
        (work / "run.sp").write_text(op_deck(run, bit))
        done = subprocess.run([shutil.which("ngspice"), "-b", "run.sp"], cwd=work, capture_output=True,
                              text=True, env={**os.environ, "PDK": "ihp-sg13g2"})
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr
        held += printed(done.stdout, "vout")
    hand = (held[0] - held[1]) * 1e3
    print(f"rx swing_mv at typ, 27 C: bench {swing:.1f}, operating points {hand:.1f} mV")
    assert swing == pytest.approx(hand, rel=0.03)


def test_ui125_run_at_the_found_rate(tmp_path, signoff_sim):
    # One run at UI/125 at the rate search's result: its eye, delays and swing against the search's
    # own UI/25 run at that rate, and it must pass as that run did. The list holds no rate above 4.0.
    folder = signoff_sim("rx_rate", ("temp=27",))
    where, rate = one_point(folder, "rx_rate_gbps")
    assert rate in link.RATES_GBPS, f"the rate search found {rate}"
    run = run_dir(folder, "rx_rate", where)
    coarse_dir = run / f"rate_{link.gbps(rate)}g"
    vdd = 1.2
    coarse = link.measure(link.read_waves(coarse_dir / link.DATA), rate * 1e9, vdd)
    fine = link.run_rate(ROOT / link.DECK, run / "header.spice", run / "cells.spice", tmp_path / "fine", rate,
                         125, vdd)
    print(f"rx at {rate} Gb/s, typ, 27 C, UI/25 against UI/125: eye {coarse.eye_ui:.4f} / {fine.eye_ui:.4f} UI, "
          f"rise {coarse.delay_rise_ps:.2f} / {fine.delay_rise_ps:.2f} ps, fall {coarse.delay_fall_ps:.2f} / "
          f"{fine.delay_fall_ps:.2f} ps, swing {coarse.swing_mv:.1f} / {fine.swing_mv:.1f} mV")
    assert coarse.passes() and fine.passes()
    assert fine.eye_ui == pytest.approx(coarse.eye_ui, rel=0.02)
    assert fine.swing_mv == pytest.approx(coarse.swing_mv, rel=0.02)
    for name in ("delay_rise_ps", "delay_fall_ps"):
        assert abs(getattr(fine, name) - getattr(coarse, name)) <= 5
    next_rates = [r for r in link.RATES_GBPS if r > rate]
    if next_rates:
        above = link.run_rate(ROOT / link.DECK, run / "header.spice", run / "cells.spice", tmp_path / "above",
                              next_rates[0], 25, vdd)
        assert not above.passes()
