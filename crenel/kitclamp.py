"""`crenel kit-clamp`: the kit's IOPadIOVdd clamp on crenel_clamp33's ESD bench."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from crenel.errors import InputError, read_toml
from crenel.frame import KIT_GDS, PR_BOUNDARY, kit_path, read_gds

KIT = "ihp-sg13g2"
KIT_NETLIST = f"{KIT}/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
KIT_MODELS = f"{KIT}/libs.tech/ngspice/models"
KIT_SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"
PAD = "sg13g2_IOPadIOVdd"
CELL = "crenel_clamp33"
PORTS = ("iovdd", "iovss", "vdd", "vss")
CLAMP_NETS = ("iovdd", "iovss")

BENCH = Path("benches/clamp33_esd.sp")
LIMITS = Path("signoff/crenel_central.limits.toml")
CORNER = "typ"
RUN = Path("build/kit-clamp33")
OUT = Path("reports/kit-clamp33.md")
COMMAND = ".venv/bin/python -m crenel kit-clamp"

# The kit's device subcircuits that sg13g2_io.spi calls
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
DIODES = ("dantenna", "dpantenna")
DEVICES = MOS + RESISTORS + DIODES

ANTENNA = "dantenna"
ANTENNA_COPY = "dantenna_tt0"

# The bench's current into iovdd flows through Lhbm only, so its peak is the clamp's.
PEAK = ".meas tran ipeak_a max i(lhbm)"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED = re.compile(r"\berror\b|timestep too small|aborted|fatal", re.IGNORECASE)


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple[str, ...]
    target: str
    params: dict
    line: int
    text: str


@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    start: int
    lines: list[str]            # as the file has them, .subckt to .ends
    instances: list[Instance]


def progress(message: str) -> None:
    print(f"kit-clamp: {message}", file=sys.stderr)


def logical_lines(path: Path) -> list[tuple[int, str]]:
    """(first line number, text) with '+' continuations joined."""
    if not path.is_file():
        raise InputError(path, None, "no such file")
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + raw[1:].strip())
        else:
            out.append((number, raw.rstrip()))
    return out


def parse_instance(path: Path, number: int, text: str) -> Instance:
    tokens = text.split()
    split = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    positional, rest = tokens[:split], tokens[split:]
    if len(positional) < 3 or any("=" not in t or t.startswith("=") for t in rest):
        raise InputError(path, number, f"not an instance line: {text}")
    params = dict(t.split("=", 1) for t in rest)
    return Instance(positional[0], tuple(positional[1:-1]), positional[-1], params, number, text)


def read_subckts(path: Path, passive=None, others=None) -> dict[str, Subckt]:
    """Subcircuits by name, the first of two with one name as ngspice keeps it. Only X
    lines are taken, R and C lines too where passive(path, number, text) parses them, and
    any other element line where others(path, number, text) does."""
    physical = path.read_text(errors="replace").splitlines() if path.is_file() else []
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for number, text in logical_lines(path):
        head = text.split()
        word = head[0].lower() if head else ""
        if word == ".subckt":
            if current is not None:
                raise InputError(path, number, f".subckt inside {current.name}")
            if len(head) < 2:
                raise InputError(path, number, ".subckt with no name")
            current = Subckt(head[1], tuple(head[2:]), number, [], [])
        elif word == ".ends":
            if current is None:
                raise InputError(path, number, ".ends with no .subckt")
            current.lines = physical[current.start - 1:number]
            subckts.setdefault(current.name, current)
            current = None
        elif current is not None and word and not word.startswith("*"):
            if word.startswith("x"):
                current.instances.append(parse_instance(path, number, text))
            elif passive is not None and word[0] in "rc":
                current.instances.append(passive(path, number, text))
            elif others is not None:
                current.instances.append(others(path, number, text))
            else:
                kinds = "an instance, R or C line" if passive is not None else "an instance"
                raise InputError(path, number, f"{current.name}: not {kinds}: {text}")
    if current is not None:
        raise InputError(path, current.start, f"{current.name} has no .ends")
    return subckts


def resolve(path: Path, subckts: dict[str, Subckt], owner: Subckt, inst: Instance) -> str | None:
    """The subcircuit that an instance calls, or None for a kit device."""
    if inst.target in subckts:
        return inst.target
    if inst.target in DEVICES:
        return None
    raise InputError(path, inst.line, f"no subcircuit {inst.target} (instance {inst.name} of {owner.name})")


def holds_devices(path: Path, subckts: dict[str, Subckt], name: str) -> bool:
    sub = subckts[name]
    found = False
    for inst in sub.instances:
        target = resolve(path, subckts, sub, inst)
        found |= target is None or holds_devices(path, subckts, target)
    return found


def clamp_parts(path: Path, subckts: dict[str, Subckt]) -> list[Instance]:
    """The pad's instances that hold devices, each between iovdd and iovss."""
    if PAD not in subckts:
        raise InputError(path, None, f"no subcircuit {PAD}")
    pad = subckts[PAD]
    missing = [net for net in CLAMP_NETS if net not in pad.ports]
    if missing:
        raise InputError(path, pad.start, f"{PAD} has no port {missing[0]}")
    parts = []
    for inst in pad.instances:
        target = resolve(path, subckts, pad, inst)
        if target is None:
            raise InputError(path, inst.line, f"{PAD}: device {inst.name} outside the clamp's subcircuits")
        if not holds_devices(path, subckts, target):
            continue
        stray = [net for net in inst.nets if net in pad.ports and net not in CLAMP_NETS]
        if stray:
            raise InputError(path, inst.line, f"{PAD}: {inst.name} ({target}) reaches {stray[0]}, "
                                              "so it is not part of an iovdd-iovss clamp")
        parts.append(inst)
    if not parts:
        raise InputError(path, pad.start, f"{PAD} holds no devices")
    for net in CLAMP_NETS:
        if not any(net in inst.nets for inst in parts):
            raise InputError(path, pad.start, f"no device subcircuit of {PAD} reaches {net}")
    return parts


def needed(subckts: dict[str, Subckt], parts: list[Instance]) -> list[str]:
    """Every subcircuit the clamp calls, in the file's order."""
    seen: set[str] = set()
    todo = [inst.target for inst in parts]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        todo += [inst.target for inst in subckts[name].instances if inst.target in subckts]
    return sorted(seen, key=lambda name: subckts[name].start)


def gate_antenna(path: Path, subckts: dict[str, Subckt], names: list[str]) -> tuple[str, Instance]:
    """The clamp's one dantenna, whose cathode is a MOS gate of its subcircuit."""
    found = [(name, inst) for name in names for inst in subckts[name].instances if inst.target == ANTENNA]
    if len(found) != 1:
        raise InputError(path, None, f"the clamp's subcircuits hold {len(found)} {ANTENNA} instances, not one")
    name, diode = found[0]
    gates = {inst.nets[1] for inst in subckts[name].instances if inst.target in MOS and len(inst.nets) == 4}
    if len(diode.nets) != 2 or diode.nets[1] not in gates:
        raise InputError(path, diode.line, f"{name}: {diode.name} is not on a MOS gate")
    return name, diode


def antenna_copy(models: Path) -> tuple[str, float]:
    """The kit's dantenna, renamed, with every junction model's tt set to 0; and the largest tt."""
    path = models / "diodes.lib"
    lines = logical_lines(path)
    body: list[str] = []
    inside = False
    for _, text in lines:
        head = text.split()
        word = head[0].lower() if head else ""
        if word == ".subckt" and len(head) > 1 and head[1] == ANTENNA:
            inside = True
            body.append(" ".join([head[0], ANTENNA_COPY, *head[2:]]))
        elif inside and word == ".ends":
            body.append(f"{text.split()[0]} {ANTENNA_COPY}")
            inside = False
            break
        elif inside:
            body.append(text)
    if not body or inside:
        raise InputError(path, None, f"no complete .subckt {ANTENNA}")

    cards = {}
    for number, text in lines:
        m = re.match(r"\s*\.model\s+(\S+)\s+d\b", text, re.IGNORECASE)
        if m:
            cards[m.group(1).lower()] = (number, text)
    copies: list[str] = []
    transit = 0.0
    for index, text in enumerate(body):
        tokens = text.split()
        if not tokens or not tokens[0].lower().startswith("d"):
            continue
        positional = [t for t in tokens if "=" not in t]
        model = positional[-1].lower()
        if model not in cards:
            raise InputError(path, None, f"no .model {positional[-1]}, which {ANTENNA} uses")
        number, card = cards[model]
        tt = re.search(rf"\btt\s*=\s*({NUMBER})", card, re.IGNORECASE)
        if not tt:
            continue
        transit = max(transit, float(tt.group(1)))
        renamed = f"{positional[-1]}_tt0"
        card = re.sub(r"(\.model\s+)\S+", rf"\g<1>{renamed}", card, count=1, flags=re.IGNORECASE)
        card = re.sub(rf"\btt\s*=\s*{NUMBER}", "tt=0", card, flags=re.IGNORECASE)
        copies.append(card)
        tokens[len(positional) - 1] = renamed
        body[index] = " ".join(tokens)
    if not copies:
        raise InputError(path, None, f"no junction model of {ANTENNA} has a tt")
    return "\n".join(body + copies), transit


@dataclass
class Clamp:
    netlist: str
    parts: list[Instance]
    subckts: dict[str, Subckt]
    diode: Instance
    transit_s: float            # the kit's tt of the diode, set to 0 here


def clamp_netlist(path: Path, models: Path) -> Clamp:
    """The pad's clamp as `crenel_clamp33 iovdd iovss vdd vss`, and what went into it."""
    subckts = read_subckts(path)
    parts = clamp_parts(path, subckts)
    names = needed(subckts, parts)
    owner, diode = gate_antenna(path, subckts, names)
    antenna, transit = antenna_copy(models)

    kit = f"$PDK_ROOT/{KIT_NETLIST}"
    out = [f"* The rail clamp of {PAD}, from {kit}",
           f"* The kit's subcircuits as shipped, but for {diode.name} in {owner}, which calls",
           f"* {ANTENNA_COPY}: the kit's {ANTENNA} with tt 0, because ngspice stalls on the kit's",
           f"* transit time of {transit * 1e9:.0f} ns.", ""]
    for name in names:
        for text in subckts[name].lines:
            if name == owner and text.split()[:1] == [diode.name]:
                tokens = diode.text.split()
                tokens[len(diode.nets) + 1] = ANTENNA_COPY
                text = " ".join(tokens)
            out.append(text)
        out.append("")
    out += [antenna, ""]
    out.append(f".subckt {CELL} {' '.join(PORTS)}")
    out += [inst.text for inst in parts]
    out += [f".ends {CELL}", ""]
    return Clamp("\n".join(out), parts, subckts, diode, transit)


def um(path: Path, inst: Instance, key: str) -> float:
    text = inst.params.get(key)
    m = re.fullmatch(rf"({NUMBER})(um|u|nm|n)?", text or "")
    if not m:
        raise InputError(path, inst.line, f"{inst.name}: {key}={text} is not a length")
    scale = {"um": 1.0, "u": 1.0, "nm": 1e-3, "n": 1e-3, None: 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def device_rows(path: Path, subckts: dict[str, Subckt], parts: list[Instance], diode: Instance) -> list[dict]:
    """Devices grouped by the pad-level subcircuit, model, use and size."""
    groups: dict[tuple, dict] = {}

    def walk(top: str, name: str) -> None:
        for inst in subckts[name].instances:
            if inst.target in subckts:
                walk(top, inst.target)
                continue
            w, l = um(path, inst, "w"), um(path, inst, "l")
            if inst.target in MOS:
                use = "MOS capacitor (drain = source)" if inst.nets[0] == inst.nets[2] else "transistor"
            elif inst.target in RESISTORS:
                use = "resistor"
            elif inst is diode:
                use = "gate antenna diode, tt set to 0"
            else:
                use = "diode"
            key = (top, inst.target, use, w, l)
            row = groups.setdefault(key, {"subcircuit": top, "device": inst.target, "use": use,
                                          "count": 0, "w": w, "l": l})
            row["count"] += 1

    for inst in parts:
        walk(inst.target, inst.target)
    return list(groups.values())


def total(row: dict) -> str:
    if row["device"] in MOS and row["use"].startswith("MOS capacitor"):
        return f"{row['count'] * row['w'] * row['l']:.4g} um2 of gate"
    if row["device"] in MOS:
        return f"{row['count'] * row['w']:.4g} um of width"
    if row["device"] in RESISTORS:
        return f"{row['count'] * row['l'] / row['w']:.4g} squares (l/w summed)"
    return f"{row['count'] * row['w'] * row['l']:.4g} um2"


def typ_corner(limits: Path) -> dict:
    data = read_toml(limits)
    for corner in data.get("corner", []):
        if corner.get("name") == CORNER:
            if corner.get("process") not in ("tt", "ss", "ff") or not isinstance(corner.get("temp"), (int, float)):
                raise InputError(limits, None, f"corner {CORNER}: no process tt, ss or ff, or no temp")
            return corner
    raise InputError(limits, None, f"no [[corner]] named {CORNER}")


def bench_conditions(limits: Path, bench: str) -> dict:
    """The `at` of the rows that a bench measures, less the temperature; every such row
    must give the same conditions."""
    data = read_toml(limits)
    found = [{k: v for k, v in row.get("at", {}).items() if k != "temp"}
             for row in data.get("spec", []) if row.get("figure", "").split(".")[0] == bench]
    if not found:
        raise InputError(limits, None, f"no [[spec]] row is measured by bench {bench}")
    if any(at != found[0] for at in found):
        raise InputError(limits, None, f"the rows of bench {bench} give different conditions")
    for name, value in found[0].items():
        if isinstance(value, list):
            raise InputError(limits, None, f"bench {bench}: {name} lists several values; one run takes one")
    return found[0]


def header(corner: dict, models: Path, params: dict | None = None) -> list[str]:
    """A deck's head as signoff writes one: the corner's model sections and parameters,
    and the row's conditions (params)."""
    process, res, cap = corner["process"], corner.get("res", "typ"), corner.get("cap", "typ")
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{res}"), ("cornerCAP.lib", f"cap_{cap}"),
                ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{process}")]
    for name in [n for n, _ in sections] + ["sg13g2_bondpad.lib"]:
        if not (models / name).is_file():
            raise InputError(models / name, None, "no such file")
    lines = [f"* run at {process}, {corner['vdd']:g} V, {corner['temp']:g} C"]
    lines += [f".lib {models / name} {section}" for name, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.get("params", {}).items()]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    return lines


def run_deck(corner: dict, models: Path, bench: str, params: dict | None = None) -> str:
    """The header, the clamp's cells and the peak current's measure, then the bench as it stands."""
    lines = header(corner, models, params) + [".include cells.spice", PEAK]
    return "\n".join(lines) + "\n" + bench.replace("$ROOT", str(Path.cwd()))


def ngspice_version(exe: str) -> str:
    done = subprocess.run([exe, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-(\S+)", done.stdout)
    if done.returncode != 0 or not m:
        raise InputError(exe, None, "`ngspice -v` printed no version")
    return m.group(1)


@dataclass
class Run:
    figures: dict[str, float]
    cpu_s: float
    version: str
    singular: list[str]         # nodes of the failed operating point, when the transient started from its own


def simulate(run: Path, spiceinit: Path) -> Run:
    """Run run/run.sp with ngspice and read what it printed."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise InputError("ngspice", None, "not found on PATH")
    if not spiceinit.is_file():
        raise InputError(spiceinit, None, "no such file")
    shutil.copyfile(spiceinit, run / ".spiceinit")
    version = ngspice_version(exe)
    env = dict(os.environ, PDK=KIT)
    log = run / "run.log"
    with open(log, "w") as out:
        proc = subprocess.Popen([exe, "-b", "run.sp"], cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    # a bench can still print its figures after a transient that stopped early
    text = log.read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), 1):
        if FAILED.search(line):
            raise InputError(log, number, f"ngspice: {line.strip()[-200:]}")
    if code != 0:
        raise InputError(log, None, f"ngspice exited with {code}")
    figures = {}
    for name in ("vclamp_v", "ipeak_a"):
        values = re.findall(rf"^{name}\s*=\s*({NUMBER})", text, re.M)
        if not values:
            raise InputError(log, None, f"no printed {name}")
        figures[name] = float(values[0])
    singular = sorted(set(re.findall(r"check node (\S+)", text))) if "Transient op started" in text else []
    return Run(figures, cpu, version, singular)


def measure_layout(gds: Path, parts: list[Instance]) -> dict:
    """The region that the clamp's subcells take in the pad, from their bounding boxes."""
    layout = read_gds(gds)
    pad = layout.cell(PAD)
    if pad is None:
        raise InputError(gds, None, f"no cell {PAD}")
    boundary = layout.find_layer(*PR_BOUNDARY)
    outline = pad.bbox(boundary) if boundary is not None else db.Box()
    if outline.empty():
        raise InputError(gds, None, f"{PAD} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    wanted = {inst.target for inst in parts}
    boxes: list[tuple[str, db.Box]] = []

    def walk(cell: db.Cell, trans: db.ICplxTrans) -> None:
        for inst in cell.each_inst():
            for place in inst.cell_inst.each_cplx_trans():
                step = trans * place
                if inst.cell.name in wanted:
                    boxes.append((inst.cell.name, inst.cell.bbox().transformed(step)))
                else:
                    walk(inst.cell, step)

    walk(pad, db.ICplxTrans())
    for name in sorted(wanted - {name for name, _ in boxes}):
        raise InputError(gds, None, f"{PAD} holds no instance of {name}, a clamp subcircuit of the netlist")
    region = db.Region()
    for _, box in boxes:
        region.insert(box)
    dbu = layout.dbu
    area = region.area() * dbu * dbu
    height = outline.height() * dbu
    return {"width_um": area / height, "area_um2": area, "span_um": region.bbox().width() * dbu,
            "pad_width_um": outline.width() * dbu, "pad_height_um": height,
            "boxes": sorted(((name, box.to_dtype(dbu)) for name, box in boxes), key=lambda b: b[1].bottom)}


FIGURES = (
    ("vclamp_v", "V", "{:.4g}", "peak iovdd, as the bench prints it"),
    ("ipeak_a", "A", "{:.4g}", "peak current in the bench's Lhbm, all of which flows into the clamp"),
    ("width_um", "um", "{:.2f}", "area_um2 over pad_height_um, as crenel_clamp33's width is its area over 180 um"),
    ("area_um2", "um2", "{:.0f}", "the clamp subcells' bounding boxes in the pad (all layers), merged"),
    ("span_um", "um", "{:.2f}", "the same boxes from the leftmost edge to the rightmost"),
    ("pad_width_um", "um", "{:g}", f"{PAD}'s prBoundary"),
    ("pad_height_um", "um", "{:g}", f"{PAD}'s prBoundary"),
    ("ngspice_cpu_s", "s", "{:.1f}", "user and system time of the ngspice run"),
)


def render(clamp: Clamp, rows: list[dict], layout: dict, corner: dict, run: Run) -> str:
    figures = {**run.figures, **{k: v for k, v in layout.items() if k != "boxes"}, "ngspice_cpu_s": run.cpu_s}
    parts = ", ".join(inst.target for inst in clamp.parts)
    start = (f"ngspice's operating point failed (singular matrix at {', '.join(run.singular)}), so the "
             "transient started from ngspice's transient op." if run.singular else "")
    out = [f"Generated by `{COMMAND}` (`make kit-clamp`) from the kit's sg13g2_io.spi and sg13g2_io.gds: "
           "do not edit.", "",
           f"# The rail clamp of {PAD} on the clamp33 ESD bench", "",
           f"The kit's {PAD} holds an RC-triggered clamp between iovdd and iovss, built from three subcircuits "
           f"of $PDK_ROOT/{KIT_NETLIST} ({parts}). "
           f"We wrap these, as the pad calls them, in a subcircuit `{CELL} {' '.join(PORTS)}` and run "
           f"{BENCH} on it unchanged, with the conditions of its rows in {LIMITS}, so the kit's clamp sees the "
           "same 2 kV HBM source into iovdd as ours. "
           f"The run is ngspice-{run.version}, one thread, at {corner['name']} "
           f"(mos_{corner['process']}, res_{corner.get('res', 'typ')}, cap_{corner.get('cap', 'typ')}, "
           f"dio_{corner['process']}, {corner['temp']:g} C).", "",
           f"One device differs from the kit's netlist. The clamp's gate antenna diode ({clamp.diode.name}, "
           f"{ANTENNA}) calls a copy of the kit's {ANTENNA} whose junction models have tt set to 0, because "
           f"with the kit's transit time of {clamp.transit_s * 1e9:.0f} ns ngspice stops with \"Timestep too small\" "
           "on the clamp's gate. The trigger resistor's substrate net `sub!` is left as the netlist has it, "
           f"a net of its own inside sg13g2_RCClampResistor. {start}".rstrip(), "",
           "## Figures", "",
           "| figure | value | unit |", "|---|---|---|"]
    for name, unit, form, _ in FIGURES:
        out.append(f"| {name} | {form.format(figures[name])} | {unit} |")
    out += ["", "| name | measured as |", "|---|---|"]
    out += [f"| {name} | {why} |" for name, _, _, why in FIGURES]
    out += ["", f"The clamp's subcells as placed in {PAD}, in um:", "",
            "| subcell | left | bottom | right | top |", "|---|---|---|---|---|"]
    out += [f"| {name} | {box.left:g} | {box.bottom:g} | {box.right:g} | {box.top:g} |"
            for name, box in layout["boxes"]]
    out += ["", "## Devices", "",
            "| subcircuit | device | use | count | w (um) | l (um) | total |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['subcircuit']} | {row['device']} | {row['use']} | {row['count']} | "
                   f"{row['w']:g} | {row['l']:g} | {total(row)} |")
    return "\n".join(out) + "\n"


def read_figures(path: Path) -> dict[str, tuple[float, str]]:
    """The Figures table of a report that this command wrote."""
    from crenel.datasheet import read_report

    _, table = read_report(path)
    missing = [name for name, *_ in FIGURES if name not in table]
    if missing:
        raise InputError(path, None, f"no figure {missing[0]}")
    return {name: (value, unit) for name, (value, unit, _) in table.items()}


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel kit-clamp", description=__doc__)
    ap.add_argument("--netlist", help=f"the kit's sg13g2_io.spi (default $PDK_ROOT/{KIT_NETLIST})")
    ap.add_argument("--gds", help=f"the kit's sg13g2_io.gds (default $PDK_ROOT/{KIT_GDS})")
    ap.add_argument("--bench", default=str(BENCH))
    ap.add_argument("--limits", default=str(LIMITS), help=f"limits file with the {CORNER} corner")
    ap.add_argument("--run", default=str(RUN), help="run folder")
    ap.add_argument("--report", default=str(OUT))
    args = ap.parse_args(argv)

    netlist = Path(args.netlist) if args.netlist else kit_path(KIT_NETLIST)
    models = kit_path(KIT_MODELS)
    progress(f"reading {netlist}")
    clamp = clamp_netlist(netlist, models)
    rows = device_rows(netlist, clamp.subckts, clamp.parts, clamp.diode)

    gds = Path(args.gds) if args.gds else kit_path(KIT_GDS)
    progress(f"measuring {', '.join(inst.target for inst in clamp.parts)} in {gds}")
    layout = measure_layout(gds, clamp.parts)

    bench = Path(args.bench)
    if not bench.is_file():
        raise InputError(bench, None, "no such file")
    bench_text = bench.read_text()
    if not re.search(rf"^X\S*\s+{' '.join(PORTS)}\s+{CELL}\s*$", bench_text, re.M | re.I):
        raise InputError(bench, None, f"no instance '{' '.join(PORTS)} {CELL}'")
    corner = typ_corner(Path(args.limits))

    run = Path(args.run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice", "run.sp", "run.log", ".spiceinit"):
        (run / name).unlink(missing_ok=True)
    (run / "cells.spice").write_text(clamp.netlist)
    params = bench_conditions(Path(args.limits), BENCH.stem)
    (run / "run.sp").write_text(run_deck(corner, models, bench_text, params))
    progress(f"ngspice on {run / 'run.sp'} (one thread)")
    result = simulate(run, kit_path(KIT_SPICEINIT))
    progress(f"vclamp_v {result.figures['vclamp_v']:.4g} V, ipeak_a {result.figures['ipeak_a']:.4g} A, "
             f"{result.cpu_s:.1f} s of CPU")

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render(clamp, rows, layout, corner, result))
    progress(f"wrote {report}")
    return 0
