"""`crenel route-test`: the ring cells' core-side pins routed to a small core in OpenROAD."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from crenel.errors import InputError
from crenel.lef import numbers, statements
from crenel.ring import FILLERS, default_lef

TRACKS = "platforms/ihp-sg13g2/make_tracks.tcl"
SCRIPT = Path(__file__).with_name("route.tcl")

# Each row holds the kit's two signal pads with every ring cell between them.
KIT_PADS = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA")
CORNER = "sg13g2_Corner"
ROWS = (("IO_NORTH", "north"), ("IO_EAST", "east"), ("IO_SOUTH", "south"), ("IO_WEST", "west"))
BUFFER, BUFFER_IN, BUFFER_OUT = "sg13g2_buf_1", "A", "X"
LAYERS = "Metal2-Metal5"
THREADS = 2
END_ITERATION = 64
CHANNEL_UM = 20.0       # from the ring's inner edge to the core rows
INSET_UM = 5.0          # core cells stay this far inside the core

TIME = re.compile(r"route-test time (global_route|detailed_route) (\d+\.\d+)\Z")
NET = re.compile(r"route-test net (\S+) pins (\d+) reached (\d+)\Z")
MESSAGE = re.compile(r"\[(ERROR|WARNING) ([A-Z]{3}-\d{4})\] (.*)")
ACCESS = re.compile(r"access point|access pattern", re.IGNORECASE)
CONGESTION = ("GRT-0115", "GRT-0116")
STOPPED = re.compile(r"Error: route\.tcl, (\d+) (.*)")
VIOLATION = re.compile(r"violation type: (.+)")
DETAIL = re.compile(r"\s+(srcs|comment|congestion information):")
BBOX = re.compile(r"\s+bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str


@dataclass(frozen=True)
class Cell:
    name: str
    width: float
    height: float
    pins: tuple[Pin, ...]


@dataclass
class Log:
    times: dict[str, float] = field(default_factory=dict)
    nets: dict[str, tuple[int, int]] = field(default_factory=dict)
    access: list[str] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)
    congestion: bool = False
    stopped: str = ""
    ended: bool = False


def read_cells(path: str | Path, names: tuple[str, ...] | None = None) -> list[Cell]:
    """The CLASS PAD macros of a LEF (or those named), each with its core-side signal pins.

    A core-side pin is a USE SIGNAL pin whose shapes reach above half the cell's
    height, so a pad's bond-pad pin at the bottom edge is left out.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "no such file")
    cells, macro, pin = [], None, None
    for n, key, args in statements(path.read_text(errors="replace").splitlines()):
        if macro is None:
            if key == "MACRO":
                macro = {"name": args[0] if args else "", "line": n, "class": [], "size": None, "pins": []}
            continue
        if pin is not None:
            if key == "END" and args == [pin["name"]]:
                macro["pins"].append(pin)
                pin = None
            elif key in ("DIRECTION", "USE"):
                pin[key] = args[0] if args else ""
            elif key == "RECT":
                pin["top"] = max(pin["top"], max(numbers(path, n, args, 4)[1::2]))
        elif key == "PIN":
            pin = {"name": args[0] if args else "", "line": n, "top": -math.inf}
        elif key == "CLASS":
            macro["class"] = args
        elif key == "SIZE":
            if len(args) != 3 or args[1] != "BY":
                raise InputError(path, n, f"SIZE is not 'W BY H': {' '.join(args)!r}")
            macro["size"] = numbers(path, n, [args[0], args[2]], 2)
        elif key == "END" and args == [macro["name"]]:
            if macro["class"][:1] == ["PAD"] and (names is None or macro["name"] in names):
                cells.append(_cell(path, macro))
            macro = None
    if macro is not None:
        raise InputError(path, macro["line"], f"MACRO {macro['name']} has no END")
    if pin is not None:
        raise InputError(path, pin["line"], f"PIN {pin['name']} has no END")
    missing = [name for name in names or () if name not in {c.name for c in cells}]
    if missing:
        raise InputError(path, None, f"no PAD macro {missing[0]}")
    if not cells:
        raise InputError(path, None, "no ring cell (a MACRO of CLASS PAD)")
    return cells


def _cell(path: Path, macro: dict) -> Cell:
    if macro["size"] is None:
        raise InputError(path, macro["line"], f"{macro['name']}: no SIZE")
    width, height = macro["size"]
    pins = []
    for pin in macro["pins"]:
        if pin.get("USE") != "SIGNAL":
            continue
        if pin["top"] == -math.inf:
            raise InputError(path, pin["line"], f"{macro['name']}: pin {pin['name']} has no RECT")
        if pin["top"] <= height / 2:
            continue
        direction = pin.get("DIRECTION")
        if direction not in ("INPUT", "OUTPUT", "INOUT"):
            raise InputError(path, pin["line"], f"{macro['name']}: pin {pin['name']} has DIRECTION {direction}")
        pins.append(Pin(pin["name"], direction))
    return Cell(macro["name"], width, height, tuple(pins))


# Test block

def netlist(rows: list[tuple[str, list[Cell]]]) -> tuple[str, list[str], list[str]]:
    """The test block's Verilog, its nets, and its core cells' names.

    An OUTPUT or INOUT ring pin drives a buffer's input; an INPUT ring pin is
    driven by a buffer's output.
    """
    wires, lines, nets, core = [], [], [], []
    for side, cells in rows:
        for cell in cells:
            inst = f"{side}_{cell.name}"
            ports = []
            for pin in cell.pins:
                net, buffer = f"{inst}_{pin.name}", f"core_{inst}_{pin.name}"
                port = BUFFER_OUT if pin.direction == "INPUT" else BUFFER_IN
                wires.append(net)
                ports.append(f".{pin.name}({net})")
                lines.append(f"  {BUFFER} {buffer} (.{port}({net}));")
                nets.append(net)
                core.append(buffer)
            lines.append(f"  {cell.name} {inst} ({', '.join(ports)});")
    text = ["// Generated by `crenel route-test` from the ring cells' LEF: the block of its routing test.",
            "module route_test ();"]
    text += [f"  wire {w};" for w in wires] + lines + ["endmodule", ""]
    return "\n".join(text), nets, core


def setup(run: Path, lefs: list[Path], cells: list[Cell], kit: dict[str, Cell]) -> list[str]:
    """Write the run folder's design.v and setup.tcl; return the block's nets."""
    pads = [kit[KIT_PADS[0]], *cells, kit[KIT_PADS[1]]]
    height = max(c.height for c in pads)
    total = sum(c.width for c in pads)
    row = math.ceil(total + 2 * CHANNEL_UM)
    die = 10 * math.ceil((2 * height + row) / 10)
    start = math.floor((die - total) / 2)
    edge = height + CHANNEL_UM
    verilog, nets, core = netlist([(side, pads) for _, side in ROWS])
    (run / "design.v").write_text(verilog)

    rows = " ".join(f"{row} {{{' '.join(f'{side}_{c.name}' for c in pads)}}}" for row, side in ROWS)
    tcl = [
        "# Generated by `crenel route-test`: the files, sizes and rows of its routing test.",
        f"set lefs {{{' '.join(str(p) for p in lefs)}}}",
        f"set tracks {_flow() / TRACKS}",
        f"set die {die}",
        f"set core {{{edge:g} {edge:g} {die - edge:g} {die - edge:g}}}",
        f"set inset {INSET_UM:g}",
        f"set ring_height {height:g}",
        f"set row_start {start}",
        f"set rows {{{rows}}}",
        f"set corner {CORNER}",
        f"set fillers {{{' '.join(sorted(FILLERS, key=lambda f: -int(f.removeprefix('sg13g2_Filler'))))}}}",
        f"set core_cells {{{' '.join(core)}}}",
        f"set layers {LAYERS}",
        f"set threads {THREADS}",
        f"set end_iteration {END_ITERATION}",
        "set drc_report drc.rpt",
        "",
    ]
    (run / "setup.tcl").write_text("\n".join(tcl))
    return nets


def _flow() -> Path:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise InputError(f"$FLOW_HOME/{TRACKS}", None, "FLOW_HOME is not set")
    path = Path(flow) / TRACKS
    if not path.is_file():
        raise InputError(path, None, "no such file")
    return Path(flow)


def library(lef_dir: Path) -> tuple[list[Path], list[Cell], dict[str, Cell]]:
    """The LEF files in reading order, the ring cells, and the kit's two signal pads."""
    ring = sorted(Path(lef_dir).resolve().glob("*.lef"))
    if not ring:
        raise InputError(lef_dir, None, "no LEF files")
    kit_lef = default_lef()
    stdcell = kit_lef.parents[2] / "sg13g2_stdcell" / "lef"
    lefs = [stdcell / "sg13g2_tech.lef", stdcell / "sg13g2_stdcell.lef", *ring, kit_lef]
    for path in lefs:
        if not path.is_file():
            raise InputError(path, None, "no such file")
    cells = [cell for path in ring for cell in read_cells(path)]
    if not any(cell.pins for cell in cells):
        raise InputError(lef_dir, None, "no core-side signal pin in any ring cell")
    kit = {cell.name: cell for cell in read_cells(kit_lef, KIT_PADS)}
    return lefs, cells, kit


# Results

def parse_log(path: Path, nets: list[str]) -> Log:
    """The route test's own lines and the tools' errors from an OpenROAD log."""
    if not path.is_file():
        raise InputError(path, None, "no such file")
    log = Log()
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("route-test"):
            if log.ended:
                raise InputError(path, n, "text after 'route-test end'")
            if line == "route-test end":
                log.ended = True
            elif m := TIME.match(line):
                if m[1] in log.times:
                    raise InputError(path, n, f"{m[1]}'s time given twice")
                log.times[m[1]] = float(m[2])
            elif m := NET.match(line):
                if m[1] not in nets or m[1] in log.nets:
                    raise InputError(path, n, f"net {m[1]} is {'given twice' if m[1] in log.nets else 'not in the block'}")
                if int(m[3]) > int(m[2]):
                    raise InputError(path, n, f"net {m[1]} reaches more pins than it has")
                log.nets[m[1]] = (int(m[2]), int(m[3]))
            else:
                raise InputError(path, n, f"unreadable line {line!r}")
        elif m := MESSAGE.match(line):
            if ACCESS.search(m[3]) or m[2] == "DRT-0073":
                log.access.append(f"{m[2]} {m[3]}")
            elif m[2] in CONGESTION:
                log.congestion = True
            elif m[1] == "ERROR":
                log.errors.append(f"{m[2]} {m[3]}")
        elif m := STOPPED.match(line):
            log.stopped = f"line {m[1]}: {m[2]}"
        elif line.startswith("Error"):
            log.errors.append(line)
    if log.ended:
        missing = [net for net in nets if net not in log.nets]
        if missing:
            raise InputError(path, None, f"no line for net {missing[0]} before 'route-test end'")
        for step in ("global_route", "detailed_route"):
            if step not in log.times:
                raise InputError(path, None, f"no time for {step} before 'route-test end'")
    return log


def count_drc(path: Path) -> int:
    """The violations in the detailed router's DRC report; an empty report holds none."""
    if not path.is_file():
        raise InputError(path, None, "no such file: the detailed router wrote no DRC report")
    count, bbox = 0, True
    for n, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not bbox:
                raise InputError(path, n - 1, "violation without a bbox line")
            count, bbox = count + 1, False
        elif count and BBOX.match(line):
            bbox = True
        elif not (count and DETAIL.match(line)):
            raise InputError(path, n, f"unreadable line {line!r}")
    if not bbox:
        raise InputError(path, None, "last violation has no bbox line")
    return count


def unrouted(log: Log) -> list[str]:
    return [net for net, (pins, reached) in log.nets.items() if reached < pins]


def failures(log: Log, code: int, drc: int | None) -> list[str]:
    """Why the run fails; empty when it passes."""
    out = []
    if code:
        out.append(f"openroad exited {code}")
    if log.access:
        out.append(f"{len(log.access)} pin-access errors, first: {log.access[0]}")
    missed = unrouted(log)
    if missed:
        out.append(f"{len(missed)} unrouted nets, first: {missed[0]}")
    if log.congestion:
        out.append("the global router left congestion")
    if log.errors:
        out.append(f"{len(log.errors)} errors, first: {log.errors[0]}")
    if log.stopped:
        out.append(f"the script stopped at {SCRIPT.name} {log.stopped}")
    elif not log.ended:
        out.append("the log stops before 'route-test end'")
    if drc is None:
        out.append("no DRC report from the detailed router")
    elif drc:
        out.append(f"{drc} violations left by the detailed router")
    return out


@dataclass
class Outcome:
    cells: list[Cell]
    nets: list[str]
    log: Log
    drc: int | None
    code: int
    reasons: list[str]


def route(lef_dir: Path, run: Path) -> Outcome:
    """Write the test block into `run`, route it there, and read the results."""
    lefs, cells, kit = library(lef_dir)
    openroad = shutil.which("openroad")
    if openroad is None:
        raise InputError("openroad", None, "not found on PATH")
    run.mkdir(parents=True, exist_ok=True)
    for name in ("openroad.log", "drc.rpt", "design.v", "setup.tcl"):
        (run / name).unlink(missing_ok=True)
    nets = setup(run, lefs, cells, kit)

    log_path = run / "openroad.log"
    with open(log_path, "w") as out:
        code = subprocess.run([openroad, "-exit", "-no_init", "-no_splash", "-threads", str(THREADS), str(SCRIPT)],
                              cwd=run, stdout=out, stderr=subprocess.STDOUT).returncode
    log = parse_log(log_path, nets)
    drc = count_drc(run / "drc.rpt") if (run / "drc.rpt").is_file() else None
    return Outcome(cells, nets, log, drc, code, failures(log, code, drc))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel route-test", description=__doc__)
    ap.add_argument("--lef", default="lef", help="folder of the ring cells' LEF files")
    ap.add_argument("--run", default="build/route", help="run folder")
    args = ap.parse_args(argv)
    run = Path(args.run).resolve()
    out = route(Path(args.lef), run)

    ring_nets = sum(len(c.pins) for c in out.cells) * len(ROWS)
    print(f"route-test: {', '.join(c.name for c in out.cells)} among {', '.join(KIT_PADS)} in {len(ROWS)} rows, "
          f"{len(out.nets)} nets ({ring_nets} to ring cells' pins), log {run / 'openroad.log'}")
    times = ", ".join(f"{step} {out.log.times[step]:.2f} s" for step in ("global_route", "detailed_route")
                      if step in out.log.times)
    print(f"route-test: router time: {times or 'none logged'}")
    print(f"route-test: unrouted nets {len(unrouted(out.log)) if out.log.ended else 'not checked'}, "
          f"pin-access errors {len(out.log.access)}, "
          f"router violations {'no report' if out.drc is None else out.drc}")
    for reason in out.reasons:
        print(f"route-test: FAIL: {reason}")
    print(f"route-test: {'FAIL' if out.reasons else 'PASS'}")
    return 1 if out.reasons else 0
