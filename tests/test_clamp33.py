"""crenel_clamp33: benches on ideal stand-ins; the extracted cell against a hand calculation and second simulations."""
from __future__ import annotations

import math

import pytest

from benchtools import printed, run_bench, run_deck
from handcalc import hand_ton
from test_ibias import rerun, run_folder, typ_27, value_at

FIGURES = {
    "clamp33_trigger": ["ton_us", "gate_crossings"],
    "clamp33_ramp": ["ramp_ma", "gate_crossings", "leak_ua"],
    "clamp33_esd": ["vclamp_v"],
}


# --- benches on ideal stand-ins --------------------------------------------

# The stand-ins open over 1 ns, so the current is at 10% of its peak 0.9 ns after
# the opening starts. The deck reads the last time point above it, at most one
# 2 ns step earlier.
@pytest.mark.parametrize("case, ton_us, crossings", [
    # opens at 0.8 us, the gate falls once
    ("clamp33_off.sp", 0.8009, 1),
    # never opens: the run's length; the gate rises with the rail, before it is at half of vddio
    ("clamp33_stuck.sp", 4.0, 0),
    # opens at 0.85 us; the gate falls at 100, 300, 500 and 700 ns, rises at 200, 400, 600 and 800 ns, falls at 0.85 us
    ("clamp33_ringing.sp", 0.8509, 9),
    # open from 0.5 to 1.5 us, closed again until 2 us: the deck counts to the last time above 10%
    ("clamp33_return.sp", 2.0009, 3),
    # the gate never rises; 3 uA of leakage never falls below 10% of itself, so the run's length
    ("clamp33_leak.sp", 4.0, 0),
])
def test_trigger_bench_on_ideal_cell(tmp_path, case, ton_us, crossings):
    out = run_bench(tmp_path, "clamp33_trigger", case)
    assert printed(out, "ton_us") == pytest.approx([ton_us], abs=0.002)
    assert printed(out, "gate_crossings") == pytest.approx([crossings], abs=1e-9)


@pytest.mark.parametrize("case, ramp_ma, crossings, leak_ua", [
    # 3.3 V over 1.1 Mohm and the source's 10 ohm, at the top of the ramp and settled; the gate is held low
    ("clamp33_leak.sp", 3.3e3 / (1.1e6 + 10), 0, 3.3e6 / (1.1e6 + 10)),
    # 2 mA below 1.9 V and none above 2.0 V; the gate rises once, at 2.5 V, after the rail is at half of vddio
    ("clamp33_powerup.sp", 2.0, 1, 0.0),
    # on from the start, 3.3 V over 20 ohm: its gate is above half the rail when
    # the rail reaches half of vddio, which counts as one crossing
    ("clamp33_stuck.sp", 165.0, 1, 165e3),
])
def test_ramp_bench_on_ideal_cell(tmp_path, case, ramp_ma, crossings, leak_ua):
    out = run_bench(tmp_path, "clamp33_ramp", case)
    assert printed(out, "ramp_ma") == pytest.approx([ramp_ma], rel=1e-5)
    assert printed(out, "gate_crossings") == pytest.approx([crossings], abs=1e-9)
    assert printed(out, "leak_ua") == pytest.approx([leak_ua], rel=1e-5, abs=1e-9)


def hbm_peak_current(r_clamp: float) -> float:
    """Peak current of the HBM source's series R-L-C into a resistor, after an ideal 2 kV step."""
    volts, farads, henries = 2e3, 100e-12, 7.5e-6
    ohms = 1.5e3 + r_clamp
    root = math.sqrt(ohms**2 - 4 * henries / farads)
    slow, fast = (-ohms + root) / (2 * henries), (-ohms - root) / (2 * henries)
    peak = math.log(fast / slow) / (slow - fast)
    return volts / root * (math.exp(slow * peak) - math.exp(fast * peak))


def test_esd_bench_against_series_rlc(tmp_path):
    # 1503 ohm, 7.5 uH, 100 pF: roots -6.890e6 and -1.935e8 per second, a peak of
    # 1.2184 A at 17.9 ns, so 3.655 V on 3 ohm. The deck's 1 ns rise moves the
    # peak by about 0.5 ns and lowers it by less than 1e-4.
    hand = 3 * hbm_peak_current(3)
    assert hand == pytest.approx(3.655, abs=1e-3)
    out = run_bench(tmp_path, "clamp33_esd", "clamp33_r3.sp")
    assert printed(out, "vclamp_v") == pytest.approx([hand], rel=2e-3)


# decks that fail
@pytest.mark.parametrize("bench", ["clamp33_trigger", "clamp33_ramp"])
def test_missing_gate_fails(tmp_path, bench):
    # ngspice exits 0, prints gate_crossings with no value, and names the vector on stderr only
    run = run_deck(tmp_path, bench, "clamp33_nogate.sp")
    assert "xdut.gate is not available" in run.stderr
    assert printed(run.stdout, "gate_crossings") == []
    with pytest.raises(AssertionError, match="xdut.gate"):
        run_bench(tmp_path, bench, "clamp33_nogate.sp")


# Before the decks checked the transient's end, one stopped at 1 us still printed
# every figure (ton_us = 1, inside its row), and the ramp bench exited 0.
@pytest.mark.parametrize("bench", sorted(FIGURES))
@pytest.mark.parametrize("case, stop", [("clamp33_abort.sp", "1E-06"), ("clamp33_nan.sp", "0")])
def test_cut_transient_prints_no_figures(tmp_path, bench, case, stop):
    run = run_deck(tmp_path, bench, case)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"error: the transient stopped at {stop} s" in run.stdout
    for name in FIGURES[bench]:
        assert printed(run.stdout, name) == []


def test_failed_operating_point_fails(tmp_path):
    # the deck prints leak_ua = -0 from it, and only ngspice's errors on stderr tell
    with pytest.raises(AssertionError, match="out of range for sqrt"):
        run_bench(tmp_path, "clamp33_ramp", "clamp33_opfail.sp")


@pytest.mark.xfail(strict=True, reason="gmin and source stepping fail, ngspice's transient operating point "
                   "reports success, and leak_ua = -0 is printed with no error on either stream")
def test_no_operating_point_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, "clamp33_ramp", "clamp33_nodc.sp")


# --- against the extracted cell --------------------------------------------

# Tests that read one bench's runs share a group, so that its signoff sim runs once.
TRIGGER = pytest.mark.xdist_group("clamp33_trigger")
ESD = pytest.mark.xdist_group("clamp33_esd")


@TRIGGER
def test_ton_against_hand_calculation(tmp_path, signoff_sim):
    hand = hand_ton()
    folder = signoff_sim("clamp33_trigger")
    where = typ_27(folder, "clamp33_ton_us")
    sim = value_at(folder, "clamp33_ton_us", where)

    # split the run at the instant n1 falls through half of vddio
    ton = 'echo "ton_us = $&ton"'
    split = "\n".join([ton, "meas tran tswitch when v(xdut.n1)=1.65 fall=1",
                       "meas tran vswitch find v(xdut.trig) when v(xdut.n1)=1.65 fall=1",
                       "let switch = tswitch * 1e6", 'echo "switch_us = $&switch"', 'echo "trig_v = $&vswitch"'])
    out = rerun(tmp_path, run_folder(folder, "clamp33_trigger", where), {ton: split})
    assert printed(out, "ton_us") == pytest.approx([sim], abs=1e-4)
    switch, trig = printed(out, "switch_us"), printed(out, "trig_v")
    assert len(switch) == len(trig) == 1

    print(f"clamp33 ton_us at typ, 27 C: hand {hand['ton_us']:.3f} us, signoff sim {sim:.3f} us")
    print(f"  R0 {hand['r_ohm'] / 1e3:.0f} kohm, MCAP {hand['c_f'] * 1e12:.3f} pF, threshold {hand['vt_v']:.2f} V; "
          f"MN3 {hand['mn3_a'] * 1e6:.0f} uA into {hand['gate_cap_f'] * 1e12:.2f} pF down to {hand['gate_off_v']:.2f} V")
    print(f"  to n1's fall: hand {hand['switch_us']:.3f} us, sim {switch[0]:.3f} us (trig {trig[0]:.2f} V); "
          f"the gate's fall after it: hand {hand['fall_us']:.3f} us, sim {sim - switch[0]:.3f} us")
    assert sim > 0
    assert abs(hand["ton_us"] - sim) / sim < 0.30


@ESD
def test_vclamp_against_clamp_alone(tmp_path, signoff_sim):
    folder = signoff_sim("clamp33_esd")
    where = typ_27(folder, "clamp33_vclamp_v")
    sim = value_at(folder, "clamp33_vclamp_v", where)
    run_dir = run_folder(folder, "clamp33_esd", where)

    # the zap's peak current, and the clamp's gate and the rail at that instant
    peak = 'echo "vclamp_v = $&peak"'
    shown = "\n".join([peak, "let ipeak = vecmax(i(lhbm))", "let atpeak = i(lhbm) ge ipeak",
                       "let vgate = vecmax(v(xdut.gate) * atpeak)", "let vrail = vecmax(v(iovdd) * atpeak)",
                       'echo "ipeak_a = $&ipeak"', 'echo "gate_v = $&vgate"', 'echo "rail_v = $&vrail"'])
    out = rerun(tmp_path / "zap", run_dir, {peak: shown})
    assert printed(out, "vclamp_v") == pytest.approx([sim], abs=1e-4)
    ipeak, gate, rail = (printed(out, name) for name in ("ipeak_a", "gate_v", "rail_v"))
    assert len(ipeak) == len(gate) == len(rail) == 1
    # MP3 holds MCL's gate at the rail through the zap, so the clamp alone has its gate on its drain
    assert abs(gate[0] - rail[0]) < 0.02 * rail[0]

    # MCL alone under the run deck's own header (models, corner, temperature), swept in DC
    text = (run_dir / "run.sp").read_text()
    circuit = text[text.index(".include cells.spice"):]
    alone_deck = f"""Xclamp drain drain 0 0 sg13_hv_nmos w=2016u l=0.45u ng=24
Vdrain drain 0 dc 0
.control
set num_threads=1
dc vdrain 0 6 5m
let idrain = -i(vdrain)
meas dc vdrain_at find v(drain) when idrain={ipeak[0]:.6g}
echo "alone_v = $&vdrain_at"
.endc
.end
"""
    alone = printed(rerun(tmp_path / "alone", run_dir, {circuit: alone_deck}), "alone_v")
    assert len(alone) == 1
    print(f"clamp33 vclamp_v at typ, 27 C: bench {sim:.4f} V; MCL alone at the peak {ipeak[0]:.4f} A "
          f"{alone[0]:.4f} V; bench minus alone {sim - alone[0]:+.4f} V; gate {gate[0]:.4f} V, rail {rail[0]:.4f} V")
    # the bench adds the drop across the extracted wiring
    assert alone[0] < sim < 1.10 * alone[0]


@pytest.mark.parametrize("bench, row, name, edits", [
    # a fifth of the ceiling on the step
    pytest.param("clamp33_trigger", "clamp33_ton_us", "ton_us", {"tran 2n 4u 0 10n": "tran 2n 4u 0 2n"},
                 marks=TRIGGER),
    # a fifth of the ceiling, over the zap's first 200 ns, which hold its peak
    pytest.param("clamp33_esd", "clamp33_vclamp_v", "vclamp_v", {"tran 1n 2u 0 2n": "tran 1n 200n 0 0.4n",
                                                                  "if tend < 2u": "if tend < 200n"},
                 marks=ESD),
])
def test_against_finer_step(tmp_path, signoff_sim, bench, row, name, edits):
    folder = signoff_sim(bench)
    where = typ_27(folder, row)
    sim = value_at(folder, row, where)
    fine = printed(rerun(tmp_path, run_folder(folder, bench, where), edits), name)
    assert len(fine) == 1
    print(f"clamp33 {name} at typ, 27 C: bench {sim:.4f}, second run at a fifth of its step {fine[0]:.4f}")
    assert sim > 0
    assert abs(fine[0] - sim) / sim < 0.02
