"""`crenel kit-clamp`: the kit's IOPadIOVdd clamp on crenel_clamp33's ESD bench."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from crenel import netlist, ngspice
from crenel.errors import InputError
from crenel.frame import KIT_GDS, PR_BOUNDARY, kit_path, read_gds
from crenel.netlist import Element, Netlist

PAD = "sg13g2_IOPadIOVdd"
CELL = "crenel_clamp33"
PORTS = ("iovdd", "iovss", "vdd", "vss")
CLAMP_NETS = ("iovdd", "iovss")

BENCH = Path("benches/clamp33_esd.sp")
LIMITS = Path("signoff/crenel_central.limits.toml")
RUN = Path("build/kit-clamp33")
OUT = Path("reports/kit-clamp33.md")
COMMAND = ".venv/bin/python -m crenel kit-clamp"

ANTENNA = "dantenna"
ANTENNA_COPY = "dantenna_tt0"

# The bench's current into iovdd flows through Lhbm only, so its peak is the clamp's.
PEAK = ".meas tran ipeak_a max i(lhbm)"


def progress(message: str) -> None:
    print(f"kit-clamp: {message}", file=sys.stderr)


def called(read: Netlist, owner: netlist.Subckt, element: Element) -> netlist.Subckt | None:
    """The subcircuit that an instance calls, or None for a kit device."""
    model = element.model.lower()
    if element.letter == "x" and model in read.subckts:
        return read.subckts[model]
    if model in netlist.DEVICES or element.value:
        return None
    raise InputError(owner.path, element.line, f"no subcircuit {element.model} (instance {element.name} "
                                               f"of {owner.name})")


def holds_devices(read: Netlist, sub: netlist.Subckt) -> bool:
    found = False
    for element in sub.elements:
        child = called(read, sub, element)
        found |= child is None or holds_devices(read, child)
    return found


def clamp_parts(read: Netlist) -> list[Element]:
    """The pad's instances that hold devices, each between iovdd and iovss."""
    pad = read.subckt(PAD)
    path = pad.path
    missing = [net for net in CLAMP_NETS if net not in pad.ports]
    if missing:
        raise InputError(path, pad.start, f"{PAD} has no port {missing[0]}")
    parts = []
    for element in pad.elements:
        child = called(read, pad, element)
        if child is None:
            raise InputError(path, element.line, f"{PAD}: device {element.name} outside the clamp's subcircuits")
        if not holds_devices(read, child):
            continue
        stray = [net for net in element.nets if net in pad.ports and net not in CLAMP_NETS]
        if stray:
            raise InputError(path, element.line, f"{PAD}: {element.name} ({element.model}) reaches {stray[0]}, "
                                                 "so it is not part of an iovdd-iovss clamp")
        parts.append(element)
    if not parts:
        raise InputError(path, pad.start, f"{PAD} holds no devices")
    for net in CLAMP_NETS:
        if not any(net in element.nets for element in parts):
            raise InputError(path, pad.start, f"no device subcircuit of {PAD} reaches {net}")
    return parts


def needed(read: Netlist, parts: list[Element]) -> list[netlist.Subckt]:
    """Every subcircuit the clamp calls, in the file's order."""
    subs, lacking = netlist.reached(read, [element.model for element in parts])
    for owner, element in lacking:
        called(read, owner, element)
    return subs


def gate_antenna(subs: list[netlist.Subckt]) -> tuple[netlist.Subckt, Element]:
    """The clamp's one dantenna, whose cathode is a MOS gate of its subcircuit."""
    found = [(sub, element) for sub in subs for element in sub.elements if element.model == ANTENNA]
    if len(found) != 1:
        raise InputError(subs[0].path, None, f"the clamp's subcircuits hold {len(found)} {ANTENNA} instances, "
                                             "not one")
    sub, diode = found[0]
    gates = {element.nets[1] for element in sub.elements if element.model in netlist.MOS and len(element.nets) == 4}
    if len(diode.nets) != 2 or diode.nets[1] not in gates:
        raise InputError(sub.path, diode.line, f"{sub.name}: {diode.name} is not on a MOS gate")
    return sub, diode


def antenna_copy(models: Path) -> tuple[str, float]:
    """The kit's dantenna, renamed, with every junction model's tt set to 0; and the largest tt."""
    path = models / "diodes.lib"
    text = netlist.read_text(path)
    lines = netlist.joined_lines(text, path)
    start = end = None
    diodes: list[Element] = []
    for number, line in lines:
        words = line.split()
        word = words[0].lower()
        if start is None:
            if word == ".subckt" and len(words) > 1 and words[1] == ANTENNA:
                start = number
        elif word == ".ends":
            end = number
            break
        elif word.startswith("d"):
            diodes.append(netlist.parse_element(path, number, line))
    if start is None or end is None:
        raise InputError(path, None, f"no complete .subckt {ANTENNA}")

    # the subcircuit as the file has it, comments too
    body = [line.rstrip() for line in text.splitlines()[start - 1:end]]
    head = body[0].split()
    body[0] = " ".join([head[0], ANTENNA_COPY, *head[2:]])
    body[-1] = f"{body[-1].split()[0]} {ANTENNA_COPY}"

    cards = {}
    for number, line in lines:
        m = re.match(r"\.model\s+(\S+)\s+d\b", line, re.IGNORECASE)
        if m:
            cards[m.group(1).lower()] = line
    copies: list[str] = []
    transit = 0.0
    for diode in diodes:
        card = cards.get(diode.model.lower())
        if card is None:
            raise InputError(path, diode.line, f"no .model {diode.model}, which {ANTENNA} uses")
        tt = re.search(rf"\btt\s*=\s*({netlist.NUMBER})", card, re.IGNORECASE)
        if not tt:
            continue
        transit = max(transit, float(tt.group(1)))
        renamed = f"{diode.model}_tt0"
        card = re.sub(r"(\.model\s+)\S+", rf"\g<1>{renamed}", card, count=1, flags=re.IGNORECASE)
        card = re.sub(rf"\btt\s*=\s*{netlist.NUMBER}", "tt=0", card, flags=re.IGNORECASE)
        copies.append(card)
        index = diode.line - start
        words = body[index].split()
        words[len(diode.nets) + 1] = renamed
        body[index] = " ".join(words)
    if not copies:
        raise InputError(path, None, f"no junction model of {ANTENNA} has a tt")
    return "\n".join(body + copies), transit


@dataclass
class Clamp:
    netlist: str
    parts: list[Element]
    read: Netlist
    diode: Element
    transit_s: float            # the kit's tt of the diode, set to 0 here


def clamp_netlist(path: Path, models: Path) -> Clamp:
    """The pad's clamp as `crenel_clamp33 iovdd iovss vdd vss`, and what went into it."""
    read = netlist.read(path)
    parts = clamp_parts(read)
    subs = needed(read, parts)
    owner, diode = gate_antenna(subs)
    antenna, transit = antenna_copy(models)

    kit = f"$PDK_ROOT/{ngspice.KIT_NETLIST}"
    out = [f"* The rail clamp of {PAD}, from {kit}",
           f"* The kit's subcircuits as shipped, but for {diode.name} in {owner.name}, which calls",
           f"* {ANTENNA_COPY}: the kit's {ANTENNA} with tt 0, because ngspice stalls on the kit's",
           f"* transit time of {transit * 1e9:.0f} ns.", ""]
    for sub in subs:
        for number, text in enumerate(sub.lines, sub.start):
            if sub is owner and number == diode.line:
                words = diode.text.split()
                words[len(diode.nets) + 1] = ANTENNA_COPY
                text = " ".join(words)
            out.append(text)
        out.append("")
    out += [antenna, ""]
    out.append(f".subckt {CELL} {' '.join(PORTS)}")
    out += [element.text for element in parts]
    out += [f".ends {CELL}", ""]
    return Clamp("\n".join(out), parts, read, diode, transit)


def device_rows(clamp: Clamp) -> list[dict]:
    """Devices grouped by the pad-level subcircuit, model, use and size."""
    groups: dict[tuple, dict] = {}
    for part in clamp.parts:
        flat = netlist.flatten(clamp.read, part.model)
        for device in flat.devices:
            element = device.element
            w, l = (netlist.length_um(element, key, device.file) for key in ("w", "l"))
            if device.kind == "mos":
                use = "MOS capacitor (drain = source)" if element.nets[0] == element.nets[2] else "transistor"
            elif device.kind == "res":
                use = "resistor"
            elif element is clamp.diode:
                use = "gate antenna diode, tt set to 0"
            else:
                use = "diode"
            key = (part.model, element.model, use, w, l)
            row = groups.setdefault(key, {"subcircuit": part.model, "device": element.model, "use": use,
                                          "count": 0, "w": w, "l": l})
            row["count"] += 1
    return list(groups.values())


def total(row: dict) -> str:
    if row["device"] in netlist.MOS and row["use"].startswith("MOS capacitor"):
        return f"{row['count'] * row['w'] * row['l']:.4g} um2 of gate"
    if row["device"] in netlist.MOS:
        return f"{row['count'] * row['w']:.4g} um of width"
    if row["device"] in netlist.RESISTORS:
        return f"{row['count'] * row['l'] / row['w']:.4g} squares (l/w summed)"
    return f"{row['count'] * row['w'] * row['l']:.4g} um2"


def is_clamp(element: Element) -> bool:
    return (element.model.lower() == CELL and not element.params
            and tuple(net.lower() for net in element.nets) == PORTS)


def run_deck(corner: dict, models: Path, bench: str, params: dict | None = None) -> str:
    """The header, the clamp's cells and the peak current's measure, then the bench as it stands."""
    lines = ngspice.header(corner, models, params) + [".include cells.spice", PEAK]
    return "\n".join(lines) + "\n" + bench.replace("$ROOT", str(Path.cwd()))


@dataclass
class Run:
    figures: dict[str, float]
    cpu_s: float
    version: str
    singular: list[str]         # nodes of the failed operating point, when the transient started from its own


def simulate(run: Path, spiceinit: Path) -> Run:
    """Run run/run.sp with ngspice and read the figures it printed."""
    text, cpu = ngspice.run(run, spiceinit)
    log = run / "run.log"
    figures = {}
    for name in ("vclamp_v", "ipeak_a"):
        values = re.findall(rf"^{name}\s*=\s*({netlist.NUMBER})", text, re.M)
        if not values:
            raise InputError(log, None, f"no printed {name}")
        figures[name] = float(values[0])
    singular = sorted(set(re.findall(r"check node (\S+)", text))) if "Transient op started" in text else []
    return Run(figures, cpu, ngspice.version(), singular)


def measure_layout(gds: Path, parts: list[Element]) -> dict:
    """The region that the clamp's subcells take in the pad, from their bounding boxes."""
    layout = read_gds(gds)
    pad = layout.cell(PAD)
    if pad is None:
        raise InputError(gds, None, f"no cell {PAD}")
    boundary = layout.find_layer(*PR_BOUNDARY)
    outline = pad.bbox(boundary) if boundary is not None else db.Box()
    if outline.empty():
        raise InputError(gds, None, f"{PAD} has no prBoundary ({PR_BOUNDARY[0]}/{PR_BOUNDARY[1]})")
    wanted = {element.model for element in parts}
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
    parts = ", ".join(element.model for element in clamp.parts)
    start = (f"ngspice's operating point failed (singular matrix at {', '.join(run.singular)}), so the "
             "transient started from ngspice's transient op." if run.singular else "")
    out = [f"Generated by `{COMMAND}` (`make kit-clamp`) from the kit's sg13g2_io.spi and sg13g2_io.gds: "
           "do not edit.", "",
           f"# The rail clamp of {PAD} on the clamp33 ESD bench", "",
           f"The kit's {PAD} holds an RC-triggered clamp between iovdd and iovss, built from three subcircuits "
           f"of $PDK_ROOT/{ngspice.KIT_NETLIST} ({parts}). "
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
    ap.add_argument("--netlist", help=f"the kit's sg13g2_io.spi (default $PDK_ROOT/{ngspice.KIT_NETLIST})")
    ap.add_argument("--gds", help=f"the kit's sg13g2_io.gds (default $PDK_ROOT/{KIT_GDS})")
    ap.add_argument("--bench", default=str(BENCH))
    ap.add_argument("--limits", default=str(LIMITS), help=f"limits file with the {ngspice.CORNER} corner")
    ap.add_argument("--run", default=str(RUN), help="run folder")
    ap.add_argument("--report", default=str(OUT))
    args = ap.parse_args(argv)

    kit = Path(args.netlist) if args.netlist else kit_path(ngspice.KIT_NETLIST)
    models = kit_path(ngspice.KIT_MODELS)
    progress(f"reading {kit}")
    clamp = clamp_netlist(kit, models)
    rows = device_rows(clamp)

    gds = Path(args.gds) if args.gds else kit_path(KIT_GDS)
    progress(f"measuring {', '.join(element.model for element in clamp.parts)} in {gds}")
    layout = measure_layout(gds, clamp.parts)

    bench = Path(args.bench)
    bench_text = netlist.read_text(bench)
    if not any(is_clamp(netlist.parse_element(bench, number, line))
               for number, line in netlist.joined_lines(bench_text, bench, title=True) if line[0] in "xX"):
        raise InputError(bench, None, f"no instance '{' '.join(PORTS)} {CELL}'")
    corner = ngspice.typ_corner(Path(args.limits))

    run = Path(args.run).resolve()
    run.mkdir(parents=True, exist_ok=True)
    for name in ("cells.spice", "run.sp", "run.log", ".spiceinit"):
        (run / name).unlink(missing_ok=True)
    (run / "cells.spice").write_text(clamp.netlist)
    params = ngspice.bench_conditions(Path(args.limits), BENCH.stem)
    (run / "run.sp").write_text(run_deck(corner, models, bench_text, params))
    progress(f"ngspice on {run / 'run.sp'} (one thread)")
    result = simulate(run, kit_path(ngspice.KIT_SPICEINIT))
    progress(f"vclamp_v {result.figures['vclamp_v']:.4g} V, ipeak_a {result.figures['ipeak_a']:.4g} A, "
             f"{result.cpu_s:.1f} s of CPU")

    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render(clamp, rows, layout, corner, result))
    progress(f"wrote {report}")
    return 0
