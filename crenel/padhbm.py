"""`crenel pad-hbm`: HBM zaps on the pad pins of a pad cell."""
from __future__ import annotations

import argparse
import datetime
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from crenel import netlist, ngspice, wrdata
from crenel.errors import InputError, read_toml
from crenel.frame import kit_path
from crenel.netlist import Device

CLAMP = "crenel_clamp33"
CLAMP_PORTS = ("iovdd", "iovss", "vdd", "vss")
CLAMP_FILE = Path("build/extracted/crenel_clamp33.spice")
EXTRACT = f"signoff extract signoff/crenel_central.toml {CLAMP} --to build/extracted"
LIMITS = Path("signoff/crenel_central.limits.toml")
ROW = "rx_hbm_pad_v_stretch"
RUN = Path("build/pad-hbm")
OUT = Path("reports/kit-pad-hbm.md")
COMMAND = ".venv/bin/python -m crenel pad-hbm"

CONDITIONS = ("hbm_v", "hbm_c", "hbm_r", "hbm_l", "rail_r")
REFERENCES = ("iovss", "iovdd")
SUBSTRATE = "sub!"
FLOAT = "1g"
RAMP = "1n"                 # the source's rise from 0 to hbm_v

# The kit's dantenna and dpantenna are fitted in reverse only, so a pad's
# diodes take the kit's forward ESD models, as its diodevss_2kv and diodevdd_2kv do.
ESD_LIB = "sg13g2_esd.lib"
FORWARD = {"dantenna": "diodevss_mod", "dpantenna": "diodevdd_mod"}

# bench nets that the pad cell must not use
BENCH_NETS = ("hbm_zap", "hbm_a", "hbm_b", "iovdd_c", "iovss_c")

# The run lasts seven hbm_r*hbm_c, by when the zap's current is under 1% of
# its peak; the step ceiling is a twentieth of hbm_l/hbm_r, the current's rise.
STOP_RC = 7
STEPS_PER_RISE = 20
FINER = 4

# a condition as a number and a scale, with no unit after it
CONDITION = re.compile(rf"{netlist.NUMBER}(?:meg|[tgkmunpf])?", re.IGNORECASE)


def progress(message: str) -> None:
    print(f"pad-hbm: {message}", file=sys.stderr)


# conditions

def checked(where: str, key: str, text: object) -> str:
    if isinstance(text, list) and len(text) == 1:
        text = text[0]
    if isinstance(text, bool) or not isinstance(text, (str, int, float)):
        raise InputError(where, None, f"{key} = {text!r} is not one SPICE value")
    text = f"{text:g}" if isinstance(text, (int, float)) else text.strip()
    value = netlist.spice_number(text) if CONDITION.fullmatch(text) else None
    if value is None or not value > 0:
        raise InputError(where, None, f"{key} = '{text}' is not a positive SPICE value")
    return text


def conditions_from_env() -> dict[str, str]:
    found = {}
    for key in CONDITIONS:
        name = f"SIGNOFF_{key.upper()}"
        if name not in os.environ:
            raise InputError(name, None, f"not set (the row's at must give {key})")
        found[key] = checked(name, key, os.environ[name])
    return found


def conditions_from_row(limits: Path) -> tuple[dict[str, str], str]:
    """The conditions of the pads' HBM rows, and where they came from."""
    data = read_toml(limits)
    row = next((spec for spec in data.get("spec", []) if spec.get("name") == ROW), None)
    if row is None:
        raise InputError(limits, None, f"no [[spec]] named {ROW}")
    at = row.get("at", {})
    missing = [key for key in CONDITIONS if key not in at]
    if missing:
        raise InputError(limits, None, f"{ROW} has no {', '.join(missing)} in its at")
    return ({key: checked(f"{limits} ({ROW})", key, at[key]) for key in CONDITIONS},
            f"the at of {ROW} in {limits}")


# netlist

def deck_names(flat: netlist.Flat) -> list[Device]:
    """The devices with every inner net spelled as ngspice can read it, since it reads
    brackets and the like in a node name as an expression."""
    spelled: dict[str, str] = {}

    def spell(net: str, device: Device) -> str:
        if net in flat.ports or net == "0" or net.endswith("!"):
            return net
        name = re.sub(r"[^\w.]", "_", net)
        if spelled.setdefault(name, net) != net:
            raise InputError(device.file, device.element.line, f"nets {spelled[name]} and {net} would both be {name}")
        return name

    return [replace(device, nets=tuple(spell(net, device) for net in device.nets)) for device in flat.devices]


@dataclass(frozen=True)
class Diode:
    path: str
    device: str
    model: str
    anode: str
    cathode: str
    area_um2: float
    pj_um: float


def forward_diode(device: Device) -> Diode:
    """The forward model of an antenna diode, of the netlist's drawn size."""
    size = netlist.diode_size(device.element, device.file)
    return Diode(device.path, device.model, FORWARD[device.model], device.nets[0], device.nets[1],
                 size.area_um2 * size.count, size.perimeter_um * size.count)


@dataclass
class Pad:
    cell: str
    ports: tuple[str, ...]
    pads: list[str]
    devices: list[Device]
    nets: set[str]                      # the pad nets
    diodes: list[Diode]                 # replaced
    gates: list[Device]                 # MOS with d, g or s on a pad net
    kept: list[Device]                  # kit diodes off the pad nets, left as they are


def read_pad(path: Path, cell: str, pads: list[str] | None) -> Pad:
    read = netlist.read(path)
    top = read.subckt(cell)
    flat = netlist.flatten(read, cell, renames={SUBSTRATE: "iovss"})
    ports = flat.ports
    for rail in REFERENCES:
        if rail not in ports:
            raise InputError(top.path, top.start, f"{top.name} has no port {rail}")
    if pads is None:
        pads = [p for p in ports if netlist.is_pad_pin(p)]
    pads = [p.lower() for p in pads]
    if not pads:
        raise InputError(top.path, top.start, f"{top.name} has no port named pad*")
    for pad in pads:
        if pad not in ports or netlist.is_supply(pad):
            raise InputError(top.path, top.start, f"{pad} is not a port of {top.name} outside its rails")
    devices = deck_names(flat)
    used = {net for device in devices for net in device.nets} | set(ports)
    clash = sorted(used & set(BENCH_NETS))
    if clash:
        raise InputError(top.path, top.start, f"{top.name} has a net {clash[0]}, which the bench uses")

    spelled = {old: new for device, named in zip(flat.devices, devices) for old, new in zip(device.nets, named.nets)}
    nets = {spelled.get(net, net) for net in netlist.pad_nets(flat, pads)}
    on_pad = [d for d in devices if d.kind == "diode" and set(d.nets) & nets]
    if not on_pad:
        raise InputError(top.path, top.start, f"{top.name}: no dantenna or dpantenna on a pad net "
                                              f"({', '.join(sorted(nets))})")
    gates = [d for d in devices if d.kind == "mos" and set(d.nets[:3]) & nets]
    if not gates:
        raise InputError(top.path, top.start, f"{top.name}: no MOS has its drain, gate or source on a pad net")
    kept = [d for d in devices if d.kind == "diode" and d not in on_pad]
    return Pad(top.name, ports, pads, devices, nets, [forward_diode(d) for d in on_pad], gates, kept)


def check_models(models: Path) -> None:
    path = models / ESD_LIB
    if not path.is_file():
        raise InputError(path, None, "no such file")
    text = path.read_text(errors="replace")
    for model in FORWARD.values():
        if not re.search(rf"^\s*\.model\s+{model}\s+d\b", text, re.M | re.I):
            raise InputError(path, None, f"no .model {model} d")


def check_clamp(path: Path) -> None:
    if not path.is_file():
        raise InputError(path, None, f"no such file (the extracted {CLAMP}: `{EXTRACT}`)")
    clamp = netlist.read(path).subckts.get(CLAMP)
    if clamp is None or len(clamp.ports) != len(CLAMP_PORTS):
        raise InputError(path, None, f"no .subckt {CLAMP} {' '.join(CLAMP_PORTS)}")


# deck

@dataclass(frozen=True)
class Zap:
    pad: str
    reference: str
    sign: int

    @property
    def folder(self) -> str:
        return f"{self.pad}_{self.reference}_{'pos' if self.sign > 0 else 'neg'}"

    def __str__(self) -> str:
        return f"{self.pad} {'+' if self.sign > 0 else '-'} against {self.reference}"


def zaps(pads: list[str]) -> list[Zap]:
    return [Zap(pad, reference, sign) for pad in pads for reference in REFERENCES for sign in (1, -1)]


def timing(conditions: dict[str, str], finer: bool = False) -> tuple[float, float]:
    """(step ceiling, stop) in seconds."""
    value = {key: netlist.spice_number(text) for key, text in conditions.items()}
    ceiling = value["hbm_l"] / value["hbm_r"] / STEPS_PER_RISE / (FINER if finer else 1)
    return ceiling, STOP_RC * value["hbm_r"] * value["hbm_c"]


def device_line(device: Device, diodes: dict[str, Diode]) -> str:
    nets = " ".join(device.nets)
    name = re.sub(r"[^\w.]", "_", device.path)
    if device.path in diodes:
        diode = diodes[device.path]
        return f"D{name} {nets} {diode.model} area={diode.area_um2:.6g} pj={diode.pj_um:.6g}"
    params = " ".join(f"{k}={v}" for k, v in device.element.params.items())
    letter = "X" if device.model in netlist.DEVICES else device.kind.upper()
    return f"{letter}{name} {nets} {device.model} {params}".rstrip()


def probes(pad: Pad, zap: Zap) -> list[str]:
    """The nets whose voltages the run writes out, in order."""
    nets = [zap.pad, zap.reference] + [n for gate in pad.gates for n in gate.nets]
    return list(dict.fromkeys(n for n in nets if n != "0"))


def deck(pad: Pad, zap: Zap, conditions: dict[str, str], header: Path, clamp: Path, finer: bool = False) -> str:
    ceiling, stop = timing(conditions, finer)
    diodes = {d.path: d for d in pad.diodes}
    other = "iovdd" if zap.reference == "iovss" else "iovss"
    floating = [other] + [p for p in pad.ports if p not in (*REFERENCES, "vss", zap.pad)]
    out = [f"* pad-hbm: {pad.cell}, HBM zap on {zap}; each of the {len(pad.diodes)} antenna diodes "
           "on a pad net is a D element of the kit's forward ESD diode model (diodevss_mod for dantenna, "
           "diodevdd_mod for dpantenna)",
           f".include {header}", f".include {clamp}",
           ".param " + " ".join(f"{key}={conditions[key]}" for key in CONDITIONS),
           f".param sign={zap.sign}", "",
           f"* {pad.cell}, flat"]
    out += [device_line(device, diodes) for device in pad.devices]
    out += ["", "* rails and clamp",
            "Rrail_iovdd iovdd iovdd_c {rail_r}",
            "Rrail_iovss iovss iovss_c {rail_r}",
            f"Xclamp iovdd_c iovss_c vdd vss {CLAMP}",
            "Vvss vss iovss 0",
            f"Vref {zap.reference} 0 0"]
    out += [f"Rfloat_{net} {net} 0 {FLOAT}" for net in dict.fromkeys(floating + ["vdd"])]
    out += ["", "* HBM source",
            f"Vzap hbm_zap 0 pwl(0 0 {RAMP} {{sign*hbm_v}})",
            "Chbm hbm_zap hbm_a {hbm_c}",
            "Rhbm hbm_a hbm_b {hbm_r}",
            f"Lhbm hbm_b {zap.pad} {{hbm_l}}", ""]

    vectors = " ".join(f"v({n})" for n in probes(pad, zap))
    out += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"save {vectors} vzap#branch",
            f"tran {ceiling:.4g} {stop:.4g} 0 {ceiling:.4g}",
            "* a transient cut short writes no waveforms",
            "let tend = 0",
            "let tend = time[length(time) - 1]",
            f"if tend < {stop * (1 - 1e-9):.6g}",
            f"  echo \"error: the transient stopped at $&tend s, short of {stop:.4g} s\"",
            "  quit 1",
            "end",
            f"wrdata zap.txt {vectors} i(vzap)",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


# run

@dataclass
class Result:
    zap: Zap
    pad_v: float
    gate_v: float
    worst_mos: str
    worst_pair: str
    ipeak_a: float
    ipeak_s: float
    cpu_s: float


def worst(values: dict[str, float]) -> tuple[str, float]:
    """The name of the greatest value, the first in name order among equals."""
    if not values:
        raise ValueError("no values")
    name = min(values, key=lambda key: (-values[key], key))
    return name, values[name]


def worst_zaps(results: list[Result]) -> tuple[Result, Result]:
    """The zaps with the greatest hbm_pad_v and hbm_gate_v."""
    pad_v = worst({str(r.zap): r.pad_v for r in results})[0]
    gate_v = worst({str(r.zap): r.gate_v for r in results})[0]
    return next(r for r in results if str(r.zap) == pad_v), next(r for r in results if str(r.zap) == gate_v)


def read_waves(path: Path, names: list[str], stop: float) -> list[list[float]]:
    """The run's rows: time, each probed net's voltage, and the source's current."""
    want = ("time", *(f"v({n})" for n in names), "i(vzap)")
    waves = wrdata.read_waves(path, want, exact=True)
    if waves.time[-1] < stop * (1 - 1e-9):
        raise InputError(path, None, f"the waveforms end at {waves.time[-1]:g} s, short of {stop:g} s")
    return [list(row) for row in zip(*(waves.columns[name] for name in want))]


def measure(pad: Pad, zap: Zap, rows: list[list[float]]) -> dict:
    names = probes(pad, zap)
    column = {n: i + 1 for i, n in enumerate(names)}

    def wave(net: str) -> list[float]:
        return [0.0] * len(rows) if net == "0" else [row[column[net]] for row in rows]

    pad_v, ref = wave(zap.pad), wave(zap.reference)
    peaks: dict[str, float] = {}
    pairs: dict[str, str] = {}
    for gate in pad.gates:
        d, g, s, b = (wave(n) for n in gate.nets)
        best = {}
        for label, other in (("gate to drain", d), ("gate to source", s), ("gate to bulk", b)):
            best[label] = max(abs(x - y) for x, y in zip(g, other))
        pairs[gate.path], peaks[gate.path] = worst(best)
    mos, gate_v = worst(peaks)
    current = [abs(row[-1]) for row in rows]
    at = max(range(len(rows)), key=lambda i: current[i])
    return {"pad_v": max(abs(x - y) for x, y in zip(pad_v, ref)), "gate_v": gate_v, "worst_mos": mos,
            "worst_pair": pairs[mos], "ipeak_a": current[at], "ipeak_s": rows[at][0]}


def run_zap(pad: Pad, zap: Zap, conditions: dict[str, str], header: Path, clamp: Path, folder: Path,
            spiceinit: Path | None, finer: bool = False) -> Result:
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("run.sp", "run.log", "zap.txt", ".spiceinit"):
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(pad, zap, conditions, header, clamp, finer))
    _, cpu = ngspice.run(folder, spiceinit)
    rows = read_waves(folder / "zap.txt", probes(pad, zap), timing(conditions, finer)[1])
    return Result(zap, cpu_s=cpu, **measure(pad, zap, rows))


def show(result: Result) -> None:
    print(f"zap {result.zap}")
    print(f"hbm_pad_v = {result.pad_v:.5g}")
    print(f"hbm_gate_v = {result.gate_v:.5g}")
    print(f"worst gate: {result.worst_mos}, {result.worst_pair}")


# report

def git(*args: str) -> str:
    done = subprocess.run(["git", *args], capture_output=True, text=True)
    if done.returncode != 0:
        raise InputError("git", None, f"`git {' '.join(args)}` failed: {done.stderr.strip()}")
    return done.stdout.strip()


def render(pad: Pad, conditions: dict[str, str], source: str, corner: dict, clamp: Path,
           results: list[Result], checks: list[Result], version: str, cpu: float, argv: list[str]) -> str:
    ceiling, stop = timing(conditions)
    pad_worst, gate_worst = worst_zaps(results)
    commit = git("rev-parse", "--short", "HEAD")
    dirty = bool(git("status", "--porcelain", "--untracked-files=no"))
    command = shlex.join([*COMMAND.split(), *argv])
    made = f" (written by `{EXTRACT}`)" if clamp == CLAMP_FILE else ""
    kept = ", ".join(f"{d.path} ({d.model})" for d in pad.kept) or "none"
    out = [f"Generated by `{command}` from the kit's sg13g2_io.spi: do not edit.", "",
           f"# HBM zaps of {conditions['hbm_v']}V on {pad.cell}", "",
           f"Each pad pin of the kit's {pad.cell} ({', '.join(pad.pads)}) takes an HBM zap of either sign "
           "against iovss and against iovdd, one ngspice run a zap. The source is "
           f"{conditions['hbm_c']}F charged to {conditions['hbm_v']}V, discharged through "
           f"{conditions['hbm_r']} ohm and {conditions['hbm_l']}H into the pad. The pad's iovdd and iovss "
           f"each reach the {CLAMP} of {clamp}{made} through {conditions['rail_r']} ohm of rail. "
           "The reference rail is held at 0 V, while the other I/O rail and vdd float (1 Gohm to ground). vss is tied to "
           f"iovss, and so is the netlist's substrate net `{SUBSTRATE}`. The conditions come from {source}.", "",
           f"The pad nets are the pad pins and every net they reach through resistors, diodes and ties, "
           f"short of the four supplies ({', '.join(sorted(pad.nets))}). The kit's dantenna and dpantenna models are fitted for reverse "
           "bias only, so every antenna diode on a pad net was replaced by a D element of the kit's forward "
           f"ESD model from {ESD_LIB} (area w*l in um2, pj 2(w+l) in um), as the kit's diodevss_2kv and "
           f"diodevdd_2kv use them. Kit antenna diodes left off the pad nets: {kept}. No other device was "
           "changed.", "",
           f"hbm_pad_v is the peak of |v(pad) - v(reference)|. hbm_gate_v is, over every MOS with its drain, "
           "gate or source on a pad net, the peak of the largest of its gate's voltages to drain, source and "
           f"bulk. The run was ngspice-{version}, one thread, at {corner['name']} (mos_{corner['process']}, "
           f"{corner['temp']:g} C), {stop * 1e9:.0f} ns long with a step ceiling of {ceiling * 1e12:.0f} ps.",
           "", "## Figures", "", "| figure | value | unit |", "|---|---|---|",
           f"| hbm_pad_v | {pad_worst.pad_v:.5g} | V |",
           f"| hbm_gate_v | {gate_worst.gate_v:.5g} | V |",
           f"| command_cpu_s | {cpu:.1f} | s |", "",
           f"The worst hbm_pad_v came from the zap on {pad_worst.zap}, and the worst hbm_gate_v from the zap on "
           f"{gate_worst.zap}, across {gate_worst.worst_pair} of {gate_worst.worst_mos}.", "",
           "## Zaps", "",
           "| pad | sign | reference | hbm_pad_v (V) | hbm_gate_v (V) | worst MOS | across | peak current (A) "
           "| at (ns) | ngspice CPU (s) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        out.append(f"| {r.zap.pad} | {'+' if r.zap.sign > 0 else '-'} | {r.zap.reference} | {r.pad_v:.5g} | "
                   f"{r.gate_v:.5g} | {r.worst_mos} | {r.worst_pair} | {r.ipeak_a:.4g} | {r.ipeak_s * 1e9:.1f} | "
                   f"{r.cpu_s:.1f} |")
    if not checks:
        out += ["", "The zaps were not repeated at a finer step (--no-step-check)."]
    else:
        out += ["", f"The same zaps at a step ceiling {FINER} times finer "
                    f"({ceiling / FINER * 1e12:.1f} ps) give these figures:", "",
                "| zap | hbm_pad_v (V) | change | hbm_gate_v (V) | change |", "|---|---|---|---|---|"]
        coarse = {r.zap: r for r in results}
        for r in checks:
            base = coarse[r.zap]
            out.append(f"| {r.zap} | {r.pad_v:.5g} | {(r.pad_v / base.pad_v - 1) * 100:+.3f}% | "
                       f"{r.gate_v:.5g} | {(r.gate_v / base.gate_v - 1) * 100:+.3f}% |")
    out += ["", "## Replaced diodes", "",
            "| instance | kit device | model | anode | cathode | area (um2) | pj (um) |",
            "|---|---|---|---|---|---|---|"]
    out += [f"| {d.path} | {d.device} | {d.model} | {d.anode} | {d.cathode} | {d.area_um2:.4g} | {d.pj_um:.4g} |"
            for d in pad.diodes]
    out += ["", "## Run", "",
            "| item | value |", "|---|---|",
            f"| command | `{command}` |",
            f"| commit | {commit}{' with uncommitted changes' if dirty else ''} |",
            f"| date | {datetime.date.today().isoformat()} |",
            f"| ngspice | {version} |",
            f"| CPU | {cpu:.1f} s, this process and its ngspice runs |"]
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel pad-hbm", description=__doc__)
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--bench", action="store_true", help="signoff's command bench: $SIGNOFF_* set the run")
    mode.add_argument("--kit", metavar="CELL", help="a pad cell of the kit's sg13g2_io.spi, at typ")
    ap.add_argument("--netlist", help="the pad cell's netlist")
    ap.add_argument("--cell", help="the pad cell (bench mode)")
    ap.add_argument("--clamp", help=f"netlist with {CLAMP} (default {CLAMP_FILE} for --kit)")
    ap.add_argument("--pads", help="pad pins, comma-separated (default: the ports named pad*)")
    ap.add_argument("--limits", default=str(LIMITS))
    ap.add_argument("--run", default=str(RUN), help="run folder (--kit)")
    ap.add_argument("--report", default=str(OUT))
    ap.add_argument("--no-step-check", action="store_true", help=f"skip the runs at a {FINER} times finer step")
    args = ap.parse_args(argv)
    pads = args.pads.split(",") if args.pads else None

    if args.bench:
        if not args.netlist or not args.cell or not args.clamp:
            ap.error("--bench needs --netlist, --cell and --clamp")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise InputError(name, None, "not set")
        conditions = conditions_from_env()
        header, folder = Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_DIR"]).resolve()
        if not header.is_file():
            raise InputError(header, None, "no such file ($SIGNOFF_HEADER)")
        clamp = Path(args.clamp).resolve()
        check_clamp(clamp)
        check_models(kit_path(ngspice.KIT_MODELS))
        pad = read_pad(Path(args.netlist), args.cell, pads)
        results = []
        for zap in zaps(pad.pads):
            progress(f"ngspice on {zap}")
            results.append(run_zap(pad, zap, conditions, header, clamp, folder / zap.folder, None))
        for result in results:
            show(result)
        print(f"command cpu: {ngspice.cpu_seconds():.1f} s")
        return 0

    limits = Path(args.limits)
    conditions, source = conditions_from_row(limits)
    kit = Path(args.netlist) if args.netlist else kit_path(ngspice.KIT_NETLIST)
    models = kit_path(ngspice.KIT_MODELS)
    check_models(models)
    clamp = Path(args.clamp or CLAMP_FILE).resolve()
    check_clamp(clamp)
    progress(f"reading {args.kit} from {kit}")
    pad = read_pad(kit, args.kit, pads)
    corner = ngspice.typ_corner(limits)
    run = Path(args.run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    header = run / "header.spice"
    header.write_text(ngspice.kit_header(corner, models))
    spiceinit = kit_path(ngspice.KIT_SPICEINIT)
    version = ngspice.version()

    results, checks = [], []
    for zap in zaps(pad.pads):
        progress(f"ngspice on {zap}")
        results.append(run_zap(pad, zap, conditions, header, clamp, run / zap.folder, spiceinit))
        if not args.no_step_check:
            progress(f"ngspice on {zap} at a {FINER} times finer step")
            checks.append(run_zap(pad, zap, conditions, header, clamp, run / f"{zap.folder}_finer", spiceinit,
                                  finer=True))
    for result in results:
        show(result)
    cpu = ngspice.cpu_seconds()
    print(f"command cpu: {cpu:.1f} s")
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render(pad, conditions, source, corner, Path(args.clamp or CLAMP_FILE), results, checks,
                             version, cpu, argv))
    progress(f"wrote {report}")
    return 0
