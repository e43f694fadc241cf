"""crenel link-eye and link-rate on waveforms written here and on ideal receivers of tests/cases."""
from __future__ import annotations

import bisect
import re
import shutil
from pathlib import Path

import pytest

from benchtools import CASES, ROOT, conditions, printed, run_deck
from crenel import cli, link
from crenel.errors import InputError

RATE = 1.25e9
UI = 1 / RATE
VDD = 1.2
EDGE = 50e-12                   # the deck's input edge
OUT_EDGE = 20e-12
# the deck's clock edge at UI/2, 2 ps through its gates, then half the input edge
PHASE = UI / 2 + 2e-12 + EDGE / 2
RUN = (link.LEAD + link.BITS + link.TAIL) * UI
HEADER = ("time", "vin", "vout", "vcm_out", "iovdd_a", "vdd_a")


# waveforms written here

def prbs7(count: int) -> list[int]:
    """The deck's bits: q7 of x^7 + x^6 + 1, q1..q7 starting at 1000000."""
    register = [1, 0, 0, 0, 0, 0, 0]
    bits = []
    for _ in range(count):
        bits.append(register[6])
        register = [register[5] ^ register[6]] + register[:6]
    return bits


BITS = prbs7(link.LEAD + link.BITS + link.TAIL + 2)     # bit k follows input edge k - 1


def judged(k: int) -> bool:
    return link.LEAD < k <= link.LEAD + link.BITS


def steps(levels: list[float], delay, width: float, skip=()) -> list[tuple[float, float]]:
    """A waveform that takes level k a delay after input edge k - 1, across a straight edge of width."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1] and k not in skip:
            centre = PHASE + (k - 1) * UI + delay(levels[k] > levels[k - 1])
            points += [(centre - width / 2, points[-1][1]), (centre + width / 2, levels[k])]
    return points


def at(points: list[tuple[float, float]], t: float) -> float:
    times = [p[0] for p in points]
    i = bisect.bisect_right(times, t)
    if i == 0:
        return points[0][1]
    if i == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[i - 1], points[i]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def write(path: Path, rise=200e-12, fall=200e-12, invert=False, skip=(), levels=None, vcm=1.0,
          iovdd=1.5e-3, vdd_a=None, bits=BITS) -> Path:
    """A run as the deck writes it: vin at +-100 mV, vout at +-400 mV unless levels are given."""
    vin = steps([0.1 if b else -0.1 for b in bits], lambda rising: 0.0, EDGE)
    levels = levels or [0.4 if b else -0.4 for b in bits]
    vout = steps([-x for x in levels] if invert else levels, lambda rising: rise if rising else fall, OUT_EDGE,
                 skip)
    waves = {"vin": vin, "vout": vout, "vcm_out": [(0.0, vcm)], "iovdd_a": [(0.0, iovdd)],
             "vdd_a": vdd_a or [(0.0, 0.3e-3)]}
    grid = {k * UI / 25 for k in range(int(RUN / (UI / 25)) + 1)}
    grid |= {t for points in waves.values() for t, _ in points if 0 <= t <= RUN}
    lines = [" " + " ".join(HEADER)]
    for t in sorted(grid):
        lines.append(" ".join(f"{v:.12e}" for v in [t] + [at(waves[name], t) for name in HEADER[1:]]))
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(path: Path) -> link.Link:
    return link.measure(link.read_waves(path), RATE, VDD)


def test_clean_receiver(tmp_path):
    got = measured(write(tmp_path / "clean.dat"))
    assert got.errors == 0 and got.unmatched == 0
    assert got.eye_ui == pytest.approx(1.0, abs=1e-9)
    assert got.delay_rise_ps == pytest.approx(200, abs=1e-6)
    assert got.delay_fall_ps == pytest.approx(200, abs=1e-6)
    assert got.skew_ps == pytest.approx(0, abs=1e-6)
    assert got.latency == pytest.approx(200e-12, abs=1e-18)
    assert got.start == pytest.approx(PHASE + link.LEAD * UI, abs=1e-18)
    assert got.swing_mv == pytest.approx(800, abs=1e-6)
    assert got.vcm_mv == pytest.approx(200, abs=1e-6)


def test_late_receiver(tmp_path):
    # 401 ps, just past the rows' 400 ps
    got = measured(write(tmp_path / "late.dat", rise=401e-12, fall=401e-12))
    assert (got.errors, got.unmatched) == (0, 0)
    assert got.delay_rise_ps == pytest.approx(401, abs=1e-6)
    assert got.delay_fall_ps == pytest.approx(401, abs=1e-6)
    assert got.eye_ui == pytest.approx(1.0, abs=1e-9)


def test_receiver_later_than_one_ui(tmp_path):
    got = measured(write(tmp_path / "later.dat", rise=1900e-12, fall=1900e-12))
    assert (got.errors, got.unmatched) == (0, 0)
    assert got.delay_rise_ps == pytest.approx(1900, abs=1e-6)
    assert got.latency == pytest.approx(1900e-12, abs=1e-18)


@pytest.mark.parametrize("rise, fall, skew", [(250e-12, 150e-12, 100), (150e-12, 250e-12, -100)])
def test_unequal_rise_and_fall(tmp_path, rise, fall, skew):
    got = measured(write(tmp_path / "skew.dat", rise=rise, fall=fall))
    assert got.delay_rise_ps == pytest.approx(rise * 1e12, abs=1e-6)
    assert got.delay_fall_ps == pytest.approx(fall * 1e12, abs=1e-6)
    assert got.skew_ps == pytest.approx(skew, abs=1e-6)
    # eye: UI less the 100 ps between the two delays
    assert got.eye_ui == pytest.approx(1 - 100e-12 / UI, abs=1e-9)
    assert got.latency == pytest.approx(200e-12, abs=1e-16)
    assert got.errors == 0


def test_inverted_receiver(tmp_path):
    got = measured(write(tmp_path / "inverted.dat", invert=True))
    assert got.errors == link.BITS
    assert got.eye_ui == 0
    assert got.latency == pytest.approx(200e-12, abs=1e-18)
    assert got.swing_mv == pytest.approx(-800, abs=1e-6)


def test_missing_output_edges(tmp_path):
    pulse = next(k for k in range(2, len(BITS) - 1)
                 if judged(k) and (BITS[k - 1], BITS[k], BITS[k + 1]) == (0, 1, 0))
    got = measured(write(tmp_path / "missing.dat", skip=(pulse, pulse + 1)))
    assert got.errors == 1
    assert got.unmatched == 2
    assert got.eye_ui == 0


def test_swing_and_common_mode_by_hand(tmp_path):
    # ones settle at +350 mV and zeros at -250 mV, at half and 0.8 of that after one and two equal bits
    share = {1: 0.5, 2: 0.8, 3: 1.0}
    levels = []
    for k, bit in enumerate(BITS):
        run = 1
        while run < 3 and k - run >= 0 and BITS[k - run] == bit:
            run += 1
        levels.append(share[run] * (0.35 if bit else -0.25))
    got = measured(write(tmp_path / "swing.dat", levels=levels, vcm=1.05))
    assert got.swing_mv == pytest.approx(600, abs=1e-6)
    assert got.vcm_mv == pytest.approx(150, abs=1e-6)       # 1.2 V - 1.05 V
    assert got.errors == 0


def test_supply_currents_by_hand(tmp_path):
    # vdd_a: 0.6 mA in bits after even input edges, else 0.2 mA (2 ps edges on the input's bit edges);
    # the window of 127 bits starts after edge 8, so it holds 64 high bits and 63 low
    square = [(0.0, 0.2e-3)]
    for edge in range(0, len(BITS)):
        level = 0.6e-3 if edge % 2 == 0 else 0.2e-3
        centre = PHASE + edge * UI
        square += [(centre - 1e-12, square[-1][1]), (centre + 1e-12, level)]
    got = measured(write(tmp_path / "supply.dat", iovdd=1.5e-3, vdd_a=square))
    assert got.iovdd_ma == pytest.approx(1.5, rel=1e-9)
    assert got.vdd_ma == pytest.approx((64 * 0.6 + 63 * 0.2) / 127, rel=1e-5)


def test_pass_takes_half_a_ui_of_eye(tmp_path):
    got = measured(write(tmp_path / "clean.dat"))
    got.eye_ui = 0.5
    assert got.passes()
    got.eye_ui = 0.4999
    assert not got.passes()
    got.eye_ui, got.errors = 1.0, 1
    assert not got.passes()


# bad input

def test_pattern_with_no_settled_zeros(tmp_path):
    path = write(tmp_path / "pattern.dat", bits=[1, 1, 1, 0] * 36)
    with pytest.raises(InputError, match="no three equal bits of zeros"):
        measured(path)


def edit(path: Path, number: int, text: str | None) -> Path:
    """Line number (1 = header) replaced by text, or dropped."""
    lines = path.read_text().splitlines()
    if text is None:
        del lines[number - 1]
    else:
        lines[number - 1] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_row(tmp_path):
    path = write(tmp_path / "garbled.dat")
    row = path.read_text().splitlines()[99].split()
    edit(path, 100, " ".join(row[:2] + ["0.1x"] + row[3:]))
    with pytest.raises(InputError, match=r"garbled\.dat:100: not 6 numbers"):
        link.read_waves(path)


def test_short_row(tmp_path):
    path = write(tmp_path / "short.dat")
    edit(path, 57, " ".join(path.read_text().splitlines()[56].split()[:5]))
    with pytest.raises(InputError, match=r"short\.dat:57: 5 values, not 6"):
        link.read_waves(path)


def test_time_going_back(tmp_path):
    path = write(tmp_path / "back.dat")
    lines = path.read_text().splitlines()
    edit(path, 31, lines[29])
    with pytest.raises(InputError, match=r"back\.dat:31: time .* does not follow"):
        link.read_waves(path)


def test_missing_column(tmp_path):
    path = write(tmp_path / "column.dat")
    edit(path, 1, " time vin vout vcm_out iovdd_a vdd")
    with pytest.raises(InputError, match=r"column\.dat:1: no column vdd_a"):
        link.read_waves(path)


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="nothing.dat: no such file"):
        link.read_waves(tmp_path / "nothing.dat")


def test_too_few_points(tmp_path):
    path = write(tmp_path / "sparse.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[1::3]) + "\n")
    with pytest.raises(InputError, match="too few points"):
        measured(path)
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(InputError, match="1 time points"):
        link.read_waves(path)


def test_run_cut_short(tmp_path):
    path = write(tmp_path / "cut.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(InputError, match="short of 139 bits"):
        measured(path)


def test_input_off_its_phase(tmp_path):
    # read at a rate 0.5% off, the crossings drift off the first one's phase
    with pytest.raises(InputError, match="off the phase of the first one"):
        link.measure(link.read_waves(write(tmp_path / "phase.dat")), RATE * 1.005, VDD)


# the link-eye command

@pytest.fixture
def eye_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RATE", "1.25g")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_link_eye_prints_the_nine_figures(eye_env, capsys):
    write(eye_env / link.DATA, rise=250e-12, fall=150e-12)
    assert cli.main(["link-eye"]) == 0
    out = capsys.readouterr().out
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == list(link.FIGURES)
    assert printed(out, "errors") == [0]
    assert printed(out, "skew_ps") == pytest.approx([100], abs=1e-3)
    assert printed(out, "vcm_mv") == pytest.approx([200], abs=1e-3)


def test_link_eye_leaves_out_a_delay_with_no_match(eye_env, capsys):
    # an output that never crosses: no delay, a note for each, every bit of one sign wrong
    write(eye_env / link.DATA, levels=[0.4] * len(BITS))
    assert cli.main(["link-eye"]) == 0
    out = capsys.readouterr()
    assert "delay_rise_ps" not in out.out and "skew_ps" not in out.out
    assert "delay_rise_ps has no value" in out.err and "skew_ps has no value" in out.err
    assert printed(out.out, "errors") == [sum(not BITS[k] for k in range(len(BITS)) if judged(k))]


@pytest.mark.parametrize("name", ["SIGNOFF_RATE", "SIGNOFF_VDD", "SIGNOFF_DIR"])
def test_link_eye_missing_variable(eye_env, monkeypatch, capsys, name):
    write(eye_env / link.DATA)
    monkeypatch.delenv(name)
    assert cli.main(["link-eye"]) == 2
    assert f"{name}: not set" in capsys.readouterr().err


def test_link_eye_missing_file_and_column(eye_env, capsys):
    assert cli.main(["link-eye"]) == 2
    assert f"{eye_env / link.DATA}: no such file" in capsys.readouterr().err
    edit(write(eye_env / "other.dat"), 1, " time vin vout vcm_out vdd_a")
    assert cli.main(["link-eye", "--name", "other.dat"]) == 2
    assert "other.dat:1: no column iovdd_a" in capsys.readouterr().err


# the deck on ideal receivers

def eye_of(tmp_path: Path, monkeypatch, capsys, case: str) -> str:
    run = run_deck(tmp_path, "rx_prbs", case)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RATE", conditions("rx_prbs")["rate"])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert cli.main(["link-eye"]) == 0
    return capsys.readouterr().out


@pytest.mark.parametrize("case, delay", [("link_rx_ideal.sp", 200), ("link_rx_late.sp", 1000)])
def test_deck_on_ideal_receiver(tmp_path, monkeypatch, capsys, case, delay):
    assert conditions("rx_prbs")["rate"] == "1.25g" and conditions("rx_prbs")["in_swing"] == "200m"
    out = eye_of(tmp_path, monkeypatch, capsys, case)
    assert printed(out, "errors") == [0]
    # the stand-in's comparator is linear across the input's edge and its T line delays that
    # edge by exactly td, so each output crossing is td after the input's
    assert printed(out, "delay_rise_ps") == pytest.approx([delay], abs=0.5)
    assert printed(out, "delay_fall_ps") == pytest.approx([delay], abs=0.5)
    assert printed(out, "eye_ui")[0] > 0.998
    # outputs at vdd - 0.2 V +- 0.2 V
    assert printed(out, "swing_mv") == pytest.approx([800], abs=0.01)
    assert printed(out, "vcm_mv") == pytest.approx([200], abs=0.01)
    # iovdd: 1.5 mA; vdd: 0.5 mA + 0.1 mA * (64 ones - 63 zeros) / 127 over one period
    assert printed(out, "iovdd_ma") == pytest.approx([1.5], rel=1e-5)
    assert printed(out, "vdd_ma") == pytest.approx([0.5 + 0.1 / 127], rel=1e-5)


def test_deck_on_inverted_receiver(tmp_path, monkeypatch, capsys):
    out = eye_of(tmp_path, monkeypatch, capsys, "link_rx_inverted.sp")
    assert printed(out, "errors") == [127]
    assert printed(out, "eye_ui") == [0]


# the link-rate command

@pytest.fixture
def rate_env(tmp_path, monkeypatch):
    """What signoff's command bench sets for rx_rate, with a header of parameters alone,
    which is all the stand-ins need."""
    header = tmp_path / "header.spice"
    params = [f".param {name}={value}" for name, value in conditions("rx_rate").items()]
    header.write_text("\n".join(["* typ", ".temp 27", ".param vdd=1.2", ".param vddio=3.3", *params]) + "\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.chdir(ROOT)
    return tmp_path


def rate_of(monkeypatch, capsys, case: str, *options: str) -> tuple[int, list[tuple[str, float]], str]:
    """Exit code, (rate, eye) of each run in order, and the output."""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / case))
    code = cli.main(["link-rate", *options])
    out = capsys.readouterr()
    runs = [(rate, float(eye)) for rate, eye in re.findall(r"^rate (\S+) Gb/s: errors \d+, eye (\S+) UI", out.out, re.M)]
    return code, runs, out.out + out.err


# passes while 1 - skew / UI >= 0.5, that is while UI >= 2 * skew
@pytest.mark.parametrize("case, skew, path, best", [
    ("link_rx_ideal.sp", 0, ["2.0", "3.2", "4.0"], 4.0),
    ("link_rx_skew180.sp", 180e-12, ["2.0", "3.2", "2.5"], 2.5),        # UI 400 ps passes, 312.5 ps fails
    ("link_rx_skew300.sp", 300e-12, ["2.0", "1.25", "1.6"], 1.6),       # UI 625 ps passes, 500 ps fails
])
def test_link_rate_bisection(rate_env, monkeypatch, capsys, case, skew, path, best):
    code, runs, out = rate_of(monkeypatch, capsys, case)
    assert code == 0, out
    assert [rate for rate, _ in runs] == path
    for rate, eye in runs:
        assert eye == pytest.approx(1 - skew * float(rate) * 1e9, abs=0.01)
    assert printed(out, "rate_gbps") == [best]
    assert sorted(p.name for p in (rate_env / "run").iterdir()) == sorted(f"rate_{r}g" for r in path)
    assert re.search(r"^command cpu: \d+\.\d s$", out, re.M)


def test_link_rate_below_the_list(rate_env, monkeypatch, capsys):
    code, runs, out = rate_of(monkeypatch, capsys, "link_rx_inverted.sp")
    assert code == 0, out
    assert [rate for rate, _ in runs] == ["2.0", "1.25"]
    assert "errors 127" in out
    assert printed(out, "rate_gbps") == [0]


def test_link_rate_finer_step_changes_only_the_step(rate_env, monkeypatch, capsys):
    _, coarse, _ = rate_of(monkeypatch, capsys, "link_rx_skew300.sp")
    deck = (rate_env / "run" / "rate_1.6g" / "run.sp").read_text().splitlines()
    monkeypatch.setenv("SIGNOFF_DIR", str(rate_env / "finer"))
    code, finer, out = rate_of(monkeypatch, capsys, "link_rx_skew300.sp", "--step-divisor", "125")
    assert code == 0, out
    assert [rate for rate, _ in finer] == [rate for rate, _ in coarse]
    assert [eye for _, eye in finer] == pytest.approx([eye for _, eye in coarse], abs=0.01)
    finer_deck = (rate_env / "finer" / "rate_1.6g" / "run.sp").read_text().splitlines()
    changed = [(a, b) for a, b in zip(deck, finer_deck) if a != b]
    assert len(deck) == len(finer_deck)
    assert changed == [(deck[0], deck[0].replace("UI/25", "UI/125")),
                       (".tran {ui/25} {tstop} 0 {ui/25}", ".tran {ui/125} {tstop} 0 {ui/125}")]


def test_link_rate_deck_without_its_step(rate_env, monkeypatch, capsys):
    deck = rate_env / "rx_prbs.sp"
    deck.write_text((ROOT / link.DECK).read_text().replace(".tran {ui/25}", ".tran {ui/20}"))
    code, runs, out = rate_of(monkeypatch, capsys, "link_rx_ideal.sp", "--deck", str(deck))
    assert code == 2 and not runs
    assert "no line '.tran {ui/25} ...'" in out


def test_link_rate_failed_simulation_is_no_failing_rate(rate_env, monkeypatch, capsys):
    # a netlist with no crenel_rx
    code, runs, out = rate_of(monkeypatch, capsys, "ibias_ideal_dc.sp")
    assert code == 2 and not runs
    assert "ngspice" in out and "rate_gbps" not in out


def test_link_rate_unreadable_output_is_no_failing_rate(rate_env, monkeypatch, capsys):
    deck = rate_env / "rx_prbs.sp"
    deck.write_text((ROOT / link.DECK).read_text().replace("iovdd_a vdd_a\n", "vdd_a\n"))
    code, runs, out = rate_of(monkeypatch, capsys, "link_rx_ideal.sp", "--deck", str(deck))
    assert code == 2 and not runs
    assert "rx_prbs.dat:1: no column iovdd_a" in out and "rate_gbps" not in out


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_link_rate_missing_variable(rate_env, monkeypatch, capsys, name):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "link_rx_ideal.sp"))
    monkeypatch.delenv(name)
    assert cli.main(["link-rate"]) == 2
    assert f"{name}: not set" in capsys.readouterr().err


def test_search_path_for_each_highest_rate():
    rates = link.RATES_GBPS
    for highest in range(-1, len(rates)):
        ran = []

        def passes(rate):
            ran.append(rate)
            return rates.index(rate) <= highest

        assert link.search(rates, passes) == (rates[highest] if highest >= 0 else None)
        assert ran[0] == 2.0 and len(ran) <= 3
