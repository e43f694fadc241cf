"""PRBS7 link figures of a receiver pad: `crenel link-eye` and `crenel link-rate`."""
from __future__ import annotations

import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from crenel import ngspice, wrdata
from crenel.wrdata import Waves
from crenel.errors import InputError
from crenel.frame import kit_path
from crenel.netlist import spice_number

ROOT = Path(__file__).resolve().parent.parent
DECK = Path("benches/rx_prbs.sp")
DATA = "rx_prbs.dat"
COLUMNS = ("time", "vin", "vout", "vcm_out", "iovdd_a", "vdd_a")
FIGURES = ("errors", "eye_ui", "delay_rise_ps", "delay_fall_ps", "skew_ps", "swing_mv", "vcm_mv",
           "iovdd_ma", "vdd_ma")

# the deck's pattern: lead bits, one PRBS7 period judged, tail bits
LEAD = 8
BITS = 127
TAIL = 4

STEP_DIVISOR = 25
SEARCH_UI = 4
PHASE_TOLERANCE_UI = 0.01
GRID_PER_UI = 100
EYE_PASS_UI = 0.5
RATES_GBPS = (1.25, 1.6, 2.0, 2.5, 3.2, 4.0)
STEP = re.compile(r"^\.tran\s+\{ui/25\}", re.IGNORECASE | re.MULTILINE)


def read_waves(path: Path) -> Waves:
    """The bench's columns of a run's waveforms."""
    return wrdata.read_waves(path, COLUMNS)


def crossings(time: list[float], values: list[float]) -> list[tuple[float, int]]:
    """(time, +1 rising or -1 falling) of each zero crossing, linearly interpolated; 0 counts as positive."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1], values[i]
        if (before < 0) != (after < 0):
            at = time[i - 1] + (time[i] - time[i - 1]) * (-before) / (after - before)
            found.append((at, 1 if after > before else -1))
    return found


def value_at(waves: Waves, name: str, t: float) -> float:
    time, values = waves.time, waves.columns[name]
    if not time[0] <= t <= time[-1]:
        raise InputError(waves.path, None, f"{name} is wanted at {t:.6g} s, outside the run "
                                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    i = min(max(bisect.bisect_left(time, t), 1), len(time) - 1)
    return values[i - 1] + (values[i] - values[i - 1]) * (t - time[i - 1]) / (time[i] - time[i - 1])


def mean_over(waves: Waves, name: str, start: float, stop: float) -> float:
    """Time-weighted mean from start to stop, the waveform linear between its points."""
    time, values = waves.time, waves.columns[name]
    points = [(start, value_at(waves, name, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(waves, name, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# alignment

def nearest(times: list[float], t: float) -> float | None:
    i = bisect.bisect_left(times, t)
    near = [times[j] for j in (i - 1, i) if 0 <= j < len(times)]
    return min(near, key=lambda x: abs(x - t)) if near else None


def cost(inputs: list[float], outputs: list[float], shift: float, ui: float) -> float:
    total = 0.0
    for t in inputs:
        found = nearest(outputs, t + shift)
        miss = ui / 2 if found is None else min(abs(found - t - shift), ui / 2)
        total += miss * miss
    return total


def latency(inputs: list[float], outputs: list[float], ui: float, most: float) -> float:
    """The shift from 0 to `most` with the least summed square distance from each input crossing
    plus the shift to its nearest output crossing, either direction, a distance capped at UI/2."""
    grid = [k * ui / GRID_PER_UI for k in range(int(most / ui * GRID_PER_UI) + 1)]
    shift = min(grid, key=lambda s: cost(inputs, outputs, s, ui))

    # refine: the mean delay of the crossings matched at the shift, until it stays put
    for _ in range(100):
        delays = [d for d in matched_delays(inputs, outputs, shift, ui) if d is not None]
        if not delays:
            break
        new = min(max(sum(delays) / len(delays), 0.0), most)
        if abs(new - shift) < 1e-6 * ui:
            return new
        shift = new
    return shift


def matched_delays(inputs: list[float], outputs: list[float], shift: float, ui: float) -> list[float | None]:
    """Each input crossing's delay to the output crossing nearest to it plus the shift, or None
    where that is UI/2 or more away."""
    delays = []
    for t in inputs:
        found = nearest(outputs, t + shift)
        delays.append(None if found is None or abs(found - t - shift) >= ui / 2 else found - t)
    return delays


# figures

@dataclass
class Link:
    ui: float
    phase: float
    start: float
    stop: float
    latency: float
    errors: int
    unmatched: int
    eye_ui: float
    delay_rise_ps: float | None
    delay_fall_ps: float | None
    swing_mv: float
    vcm_mv: float
    iovdd_ma: float
    vdd_ma: float

    @property
    def skew_ps(self) -> float | None:
        if self.delay_rise_ps is None or self.delay_fall_ps is None:
            return None
        return self.delay_rise_ps - self.delay_fall_ps

    def passes(self) -> bool:
        return self.errors == 0 and self.eye_ui >= EYE_PASS_UI


def bit_phase(waves: Waves, inputs: list[tuple[float, int]], ui: float) -> float:
    if not inputs:
        raise InputError(waves.path, None, "vin never crosses zero")
    first = inputs[0][0]
    for t, _ in inputs:
        off = (t - first) / ui
        if abs(off - round(off)) > PHASE_TOLERANCE_UI:
            raise InputError(waves.path, None, f"the input crossing at {t:.6g} s is {off - round(off):+.3f} UI "
                                               f"off the phase of the first one at {first:.6g} s (UI {ui:.6g} s)")
    return first % ui


def measure(waves: Waves, rate: float, vdd: float) -> Link:
    ui = 1 / rate
    time = waves.time
    longest = max(b - a for a, b in zip(time, time[1:]))
    if longest > ui / STEP_DIVISOR * 1.01:
        raise InputError(waves.path, None, f"too few points: a step of {longest:.4g} s, more than "
                                           f"UI/{STEP_DIVISOR} ({ui / STEP_DIVISOR:.4g} s)")
    run = (LEAD + BITS + TAIL) * ui
    if time[-1] < run * (1 - 1e-6):
        raise InputError(waves.path, None, f"the run ends at {time[-1]:.6g} s, short of {LEAD + BITS + TAIL} "
                                           f"bits at {rate:.6g} b/s ({run:.6g} s)")

    # judged window: LEAD to LEAD + BITS unit intervals after the input's bit phase
    inputs = crossings(time, waves.columns["vin"])
    phase = bit_phase(waves, inputs, ui)
    start, stop = phase + LEAD * ui, phase + (LEAD + BITS) * ui
    judged = [(t, direction) for t, direction in inputs if start <= t < stop]
    if not judged:
        raise InputError(waves.path, None, "no input crossing in the judged window")
    outputs = [t for t, _ in crossings(time, waves.columns["vout"])]

    # latency: the shift that best aligns output with input crossings, either direction; the
    # last judged bit's sample and its crossing's match must lie inside the run
    most = min(SEARCH_UI * ui, time[-1] - stop + ui / 2)
    shift = latency([t for t, _ in judged], outputs, ui, most)
    delays = matched_delays([t for t, _ in judged], outputs, shift, ui)

    # errors: the output at each bit's centre plus the latency against the bit sent
    def sent(bit: int) -> bool:
        return value_at(waves, "vin", start + (bit + 0.5) * ui) > 0

    def received(bit: int) -> float:
        return value_at(waves, "vout", start + (bit + 0.5) * ui + shift)

    bits = {bit: sent(bit) for bit in range(-2, BITS)}
    samples = [received(bit) for bit in range(BITS)]
    errors = sum(bits[bit] != (samples[bit] > 0) for bit in range(BITS))

    # eye: UI less the spread of matched delays, none when a bit is wrong or a crossing unmatched
    found = [d for d in delays if d is not None]
    unmatched = len(delays) - len(found)
    eye = 0.0 if errors or unmatched else (ui - (max(found) - min(found))) / ui

    # rise and fall: mean matched delay by the input's direction
    def mean_delay(direction: int) -> float | None:
        chosen = [d for d, (_, sense) in zip(delays, judged) if d is not None and sense == direction]
        return sum(chosen) / len(chosen) * 1e12 if chosen else None

    # swing: settled levels, at bits sent after two equal ones
    ones = [samples[bit] for bit in range(BITS) if bits[bit] and bits[bit - 1] and bits[bit - 2]]
    zeros = [samples[bit] for bit in range(BITS) if not (bits[bit] or bits[bit - 1] or bits[bit - 2])]
    if not ones or not zeros:
        raise InputError(waves.path, None, "the judged bits hold no three equal bits of "
                                           f"{'ones' if not ones else 'zeros'}, so the swing has no settled level")
    swing = (sum(ones) / len(ones) - sum(zeros) / len(zeros)) * 1e3

    return Link(ui=ui, phase=phase, start=start, stop=stop, latency=shift, errors=errors, unmatched=unmatched,
                eye_ui=eye, delay_rise_ps=mean_delay(1), delay_fall_ps=mean_delay(-1), swing_mv=swing,
                vcm_mv=(vdd - mean_over(waves, "vcm_out", start, stop)) * 1e3,
                iovdd_ma=mean_over(waves, "iovdd_a", start, stop) * 1e3,
                vdd_ma=mean_over(waves, "vdd_a", start, stop) * 1e3)


def figure_lines(link: Link) -> tuple[list[str], list[str]]:
    """The `name = number` lines, and a note for each figure with no value."""
    lines, notes = [f"errors = {link.errors}"], []
    why = {"delay_rise_ps": "no rising input crossing has an output crossing within UI/2",
           "delay_fall_ps": "no falling input crossing has an output crossing within UI/2",
           "skew_ps": "it needs both delays"}
    for name in FIGURES[1:]:
        value = getattr(link, name)
        if value is None:
            notes.append(f"{name} has no value: {why[name]}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines, notes


# environment

def env(name: str) -> str:
    text = os.environ.get(name, "").strip()
    if not text:
        raise InputError(name, None, "not set")
    return text


def env_number(name: str, what: str) -> float:
    text = env(name)
    value = spice_number(text)
    if value is None or not value > 0:
        raise InputError(name, None, f"'{text}' is not {what}")
    return value


def env_file(name: str) -> Path:
    path = Path(env(name)).resolve()
    if not path.is_file():
        raise InputError(path, None, f"no such file (${name})")
    return path


# link-eye

def eye_main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel link-eye",
                                 description="Print the link figures of one receiver PRBS run (signoff's post).")
    ap.add_argument("--file", help="the waveforms (default $SIGNOFF_DIR/NAME)")
    ap.add_argument("--name", default=DATA, help=f"the waveform file in $SIGNOFF_DIR (default {DATA})")
    args = ap.parse_args(argv)

    rate = env_number("SIGNOFF_RATE", "a bit rate")
    vdd = env_number("SIGNOFF_VDD", "a supply voltage")
    path = Path(args.file) if args.file else Path(env("SIGNOFF_DIR")) / args.name
    link = measure(read_waves(path), rate, vdd)
    lines, notes = figure_lines(link)
    print("\n".join(lines))
    for note in notes:
        print(f"link-eye: {note}", file=sys.stderr)
    return 0


# link-rate

def search(rates: tuple[float, ...], passes: Callable[[float], bool]) -> float | None:
    """The highest rate that passes, by bisection over the ordered rates; None if the lowest fails."""
    low, high, best = 0, len(rates) - 1, None
    while low <= high:
        middle = (low + high) // 2
        if passes(rates[middle]):
            best, low = rates[middle], middle + 1
        else:
            high = middle - 1
    return best


def gbps(rate: float) -> str:
    text = f"{rate:g}"
    return text if "." in text else text + ".0"


def rate_deck(deck: Path, header: Path, netlist: Path, rate_gbps: float, divisor: int) -> str:
    text = deck.read_text(errors="replace")
    if not STEP.search(text):
        raise InputError(deck, None, "no line '.tran {ui/25} ...', so the step cannot be set")
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if STEP.match(line):
            line = line.replace("{ui/25}", f"{{ui/{divisor}}}")
        body.append(line.replace("$ROOT", str(ROOT)))
    head = [f"* {deck.stem} at {gbps(rate_gbps)} Gb/s, step ceiling UI/{divisor}",
            f".include {header}", f".include {netlist}", f".param rate={rate_gbps:g}g"]
    return "\n".join(head + body) + "\n"


def run_rate(deck: Path, header: Path, netlist: Path, folder: Path, rate_gbps: float, divisor: int,
             vdd: float) -> Link:
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "run.log", DATA, ".spiceinit"):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(rate_deck(deck, header, netlist, rate_gbps, divisor))
    ngspice.run(folder, kit_path(ngspice.KIT_SPICEINIT))
    return measure(read_waves(folder / DATA), rate_gbps * 1e9, vdd)


def rate_main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel link-rate",
                                 description="Find the highest rate of "
                                             f"{', '.join(gbps(r) for r in RATES_GBPS)} Gb/s at which one "
                                             "PRBS7 period passes (signoff's command bench).")
    ap.add_argument("--deck", default=str(DECK))
    ap.add_argument("--step-divisor", type=int, default=STEP_DIVISOR,
                    help=f"step ceiling UI/N (default {STEP_DIVISOR})")
    args = ap.parse_args(argv)
    if args.step_divisor < STEP_DIVISOR:
        ap.error(f"--step-divisor must be {STEP_DIVISOR} or more")

    header, netlist = env_file("SIGNOFF_HEADER"), env_file("SIGNOFF_NETLIST")
    folder = Path(env("SIGNOFF_DIR")).resolve()
    vdd = env_number("SIGNOFF_VDD", "a supply voltage")
    deck = Path(args.deck)
    if not deck.is_file():
        raise InputError(deck, None, "no such file")

    def passes(rate: float) -> bool:
        link = run_rate(deck, header, netlist, folder / f"rate_{gbps(rate)}g", rate, args.step_divisor, vdd)
        verdict = "pass" if link.passes() else "fail"
        print(f"rate {gbps(rate)} Gb/s: errors {link.errors}, eye {link.eye_ui:.2f} UI, {verdict}", flush=True)
        return link.passes()

    best = search(RATES_GBPS, passes)
    print(f"rate_gbps = {gbps(best) if best is not None else 0}")
    print(f"command cpu: {ngspice.cpu_seconds():.1f} s")
    return 0
