"""`crenel check-em CELL ...`: drawn current paths against the process's maximum current densities."""
from __future__ import annotations

import argparse
import os
import resource
import json
import math
import re
import sys
from dataclasses import asdict, replace, dataclass
from pathlib import Path

import klayout.db as db

from crenel import netlist
from crenel.errors import InputError
from crenel.frame import DRAWING, METAL_GDS, TEXT, read_gds
from crenel.spec import read_spec, write_atomic

# SG13G2 Process Specification, sections 2.8 Rppd and 2.15 Maximum Current
# Densities, all for 11 years at 105 C.  Lines: mA/um above the narrow range,
# and a fixed mA up to its top width.
LINE_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                  "TopMetal1": 15.0, "TopMetal2": 16.0, "rppd": 1.2}
NARROW = {"Metal1": (0.36, 0.36), "Metal2": (0.3, 0.6), "Metal3": (0.3, 0.6),
          "Metal4": (0.3, 0.6), "Metal5": (0.3, 0.6)}
# The kit's DRC: M1.a, Mn.a, TM1.a, TM2.a, Rppd.a
MIN_WIDTH_UM = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
                "TopMetal1": 1.64, "TopMetal2": 2.0, "rppd": 0.5}
CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
          "TopVia1": 1.4, "TopVia2": 10.0}
# The process values end at 105 C; at 125 C we hold half of them, as a goal.
STRETCH = 0.5

# The kit's GDS numbers (libs.tech/klayout/tech/sg13g2.map)
CUT_GDS = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
GATPOLY = (5, 0)
POLYRES = (128, 0)

KINDS = ("metal", "cuts", "rppd")
FLOWS = ("x", "y")
TERMINAL = re.compile(r"([A-Za-z][A-Za-z0-9_]*)\.([1-9][0-9]*)\Z")


# What a generator records

@dataclass
class Region:
    kind: str                                   # metal, cuts or rppd
    layer: str                                  # the kit's name; "rppd" for a body
    box: tuple[float, float, float, float]      # um: left, bottom, right, top
    flow: str | None                            # x or y for metal and rppd
    what: str


class CurrentPaths:
    """The regions that carry each pin's whole current, in order from the pin."""

    def __init__(self, cell: str, dx: float = 0.0):
        self.cell = cell
        self.dx = dx          # drawing coordinates to the cell's
        self.paths: dict[str, list[Region]] = {}

    def _add(self, pin: str, region: Region) -> None:
        if self.dx:
            x0, y0, x1, y1 = region.box
            region = replace(region, box=(round(x0 + self.dx, 6), y0, round(x1 + self.dx, 6), y1))
        self.paths.setdefault(pin, []).append(region)

    def metal(self, pin: str, layer: str, box, flow: str, what: str) -> None:
        self._add(pin, Region("metal", layer, tuple(box), flow, what))

    def cuts(self, pin: str, layer: str, box, what: str) -> None:
        self._add(pin, Region("cuts", layer, tuple(box), None, what))

    def rppd(self, pin: str, box, flow: str, what: str) -> None:
        self._add(pin, Region("rppd", "rppd", tuple(box), flow, what))

    def write(self, out: Path) -> Path:
        data = {"cell": self.cell,
                "paths": {pin: [asdict(r) for r in regions] for pin, regions in self.paths.items()}}
        write_atomic(out, json.dumps(data, indent=1) + "\n")
        return out


def record_path(gds_dir: Path, cell: str) -> Path:
    return gds_dir / f"{cell}.em.json"


def read_record(path: Path, cell: str) -> dict[str, list[Region]]:
    if not path.is_file():
        raise InputError(path, None, f"no record of current paths: run `crenel layout {cell}`")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeError) as err:
        raise InputError(path, None, f"cannot read: {err}") from None
    except json.JSONDecodeError as err:
        raise InputError(path, err.lineno, f"garbled JSON: {err.msg}") from None
    if not isinstance(data, dict) or data.get("cell") != cell or not isinstance(data.get("paths"), dict):
        raise InputError(path, None, f"not a record of {cell}'s current paths")
    paths = {}
    for pin, regions in data["paths"].items():
        if not isinstance(regions, list) or not regions:
            raise InputError(path, None, f"path {pin}: no regions")
        paths[pin] = [_region(path, pin, r) for r in regions]
    return paths


def _region(path: Path, pin: str, raw) -> Region:
    try:
        region = Region(**raw)
        box = tuple(float(v) for v in region.box)
    except (TypeError, ValueError) as err:
        raise InputError(path, None, f"path {pin}: garbled region {raw!r} ({err})") from None
    known = {"metal": LINE_MA_PER_UM.keys() - {"rppd"}, "cuts": CUT_MA.keys(), "rppd": {"rppd"}}
    if region.kind not in KINDS or region.layer not in known[region.kind]:
        raise InputError(path, None, f"path {pin}: unknown region {region.kind} on {region.layer}")
    if len(box) != 4 or not all(map(math.isfinite, box)) or box[0] >= box[2] or box[1] >= box[3]:
        raise InputError(path, None, f"path {pin}: box {region.box} is not left, bottom, right, top")
    if (region.kind == "cuts") != (region.flow is None) or (region.flow not in FLOWS + (None,)):
        raise InputError(path, None, f"path {pin}: flow {region.flow!r} for a {region.kind} region")
    region.box = box
    return region


# Process values

def allowed_ma(layer: str, width_um: float) -> float:
    """Current a line of this width may carry (105 C)."""
    if width_um < MIN_WIDTH_UM[layer] - 1e-9:
        return 0.0
    density = LINE_MA_PER_UM[layer] * width_um
    if layer in NARROW and width_um <= NARROW[layer][0] + 1e-9:
        return max(NARROW[layer][1], density)
    return density


def needed_width(layer: str, current_ma: float) -> float:
    """The narrowest line that carries current_ma (105 C)."""
    if layer in NARROW and current_ma <= NARROW[layer][1]:
        return MIN_WIDTH_UM[layer]
    return max(MIN_WIDTH_UM[layer], current_ma / LINE_MA_PER_UM[layer])


def needed_cuts(layer: str, current_ma: float) -> int:
    return math.ceil(current_ma / CUT_MA[layer] - 1e-9)


# Measured in the GDS

class Drawn:
    def __init__(self, gds: Path, cell: str):
        self.layout = read_gds(gds, f"no layout: run `crenel layout {cell}`")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise InputError(gds, None, f"no cell {cell} in the layout")
        self.gds = gds

    def region(self, gds_layer: tuple[int, int]) -> db.Region:
        index = self.layout.find_layer(*gds_layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def box(self, box) -> db.Box:
        to_dbu = lambda v: int(round(v / self.layout.dbu))
        return db.Box(*(to_dbu(v) for v in box))

    def labels(self, text: str) -> list[tuple[str, db.Point]]:
        found = []
        for name, number in METAL_GDS.items():
            index = self.layout.find_layer(number, TEXT)
            if index is None:
                continue
            it = self.top.begin_shapes_rec(index)
            while not it.at_end():
                shape = it.shape()
                if shape.is_text() and shape.text_string == text:
                    placed = shape.text.transformed(it.trans())
                    found.append((name, db.Point(placed.x, placed.y)))
                it.next()
        return found

    def cross_section(self, region: db.Region, box: db.Box, flow: str) -> float:
        """Narrowest width across the flow within box, in um (0 where a band is empty)."""
        clipped = region & db.Region(box)
        lo, hi = (box.bottom, box.top) if flow == "y" else (box.left, box.right)
        cuts = {lo, hi}
        for edge in clipped.edges().each():
            for point in (edge.p1, edge.p2):
                value = point.y if flow == "y" else point.x
                if lo < value < hi:
                    cuts.add(value)
        edges = sorted(cuts)
        narrowest = math.inf
        for a, b in zip(edges, edges[1:]):
            band = db.Box(box.left, a, box.right, b) if flow == "y" else db.Box(a, box.bottom, b, box.top)
            narrowest = min(narrowest, (clipped & db.Region(band)).area() / (b - a))
        return narrowest * self.layout.dbu

    def count_cuts(self, layer: str, box: db.Box) -> int:
        cuts = self.region((CUT_GDS[layer], DRAWING))
        return sum(1 for poly in cuts.each() if box.contains(poly.bbox().p1) and box.contains(poly.bbox().p2))


# The check

@dataclass
class Finding:
    cell: str
    pin: str
    region: Region
    drawn: float
    needed: float
    needed_stretch: float
    ratio: float                 # rated current over the allowed one (105 C values)

    @property
    def met(self) -> bool:
        return self.ratio <= 1.0 + 1e-9

    @property
    def stretch_met(self) -> bool:
        return self.ratio <= STRETCH + 1e-9

    def line(self) -> str:
        r = self.region
        if r.kind == "cuts":
            drawn, needed = f"{self.drawn:.0f} cuts", f"{self.needed:.0f} (stretch {self.needed_stretch:.0f})"
        else:
            drawn, needed = f"{self.drawn:.3f} um", f"{self.needed:.3f} um (stretch {self.needed_stretch:.3f})"
        margin = (self.drawn / self.needed - 1) * 100 if self.needed else math.inf
        verdict = ("met" if self.met else "MISSED") + "; stretch " + ("met" if self.stretch_met else "missed")
        return (f"{self.cell} {self.pin:7s} {r.layer:9s} {r.what:32s} drawn {drawn:>10s}  needs {needed:28s}"
                f" margin {margin:+7.1f}%  current {self.ratio:.3f} of the process value  {verdict}")


def worst(findings: list[Finding]) -> Finding:
    """The finding with the highest current over its process value; the first of equals."""
    top = findings[0]
    for finding in findings[1:]:
        if finding.ratio > top.ratio:
            top = finding
    return top


def subckt(path: Path, cell: str, what: str) -> netlist.Subckt:
    """The cell's subcircuit in a SPICE or CDL file."""
    if not path.is_file():
        raise InputError(path, None, f"no {what}")
    found = netlist.read(path).subckts.get(cell.lower())
    if found is None:
        raise InputError(path, None, f"no subcircuit {cell}")
    return found


def terminal_net(cdl: Path, cell: str, terminal: str) -> str:
    """The net on a CDL element's node (element.node) within the cell's subcircuit."""
    name, node = TERMINAL.match(terminal).groups()
    for element in subckt(cdl, cell, "schematic").elements:
        if element.name.upper() == name.upper():
            if int(node) > len(element.nets):
                raise InputError(cdl, element.line, f"{name} has no node {node}")
            return element.nets[int(node) - 1]
    raise InputError(cdl, None, f"no element {name} in subcircuit {cell}")


def extracted_rppd_widths(path: Path, cell: str) -> list[float]:
    """w in um of each rppd in the cell's subcircuit of an extracted netlist."""
    widths = []
    for element in subckt(path, cell, "extracted netlist").elements:
        if element.model.lower() == "rppd":
            if "w" not in element.params:
                raise InputError(path, element.line, "an rppd without w in um")
            widths.append(netlist.length_um(element, "w", path))
    return widths


def cross_check(findings: list[Finding], netlist: Path, cell: str) -> None:
    """Each rppd body measured here is an rppd of the same width in the extraction."""
    widths = extracted_rppd_widths(netlist, cell)
    for finding in findings:
        if finding.region.kind == "rppd" and not any(abs(w - finding.drawn) < 0.0025 for w in widths):
            raise InputError(netlist, None, f"{finding.pin}: no extracted rppd of w={finding.drawn:.3f}u "
                                            f"(the extraction has {', '.join(map(str, widths)) or 'none'})")


def condition_ratings(spec_file: Path, paths: list[dict], environ) -> dict[str, float]:
    """Each path's rated mA as its signoff row passes it, SIGNOFF_<PIN>_RATED_MA."""
    ratings = {}
    for path in paths:
        name = f"SIGNOFF_{path['pin'].upper()}_RATED_MA"
        text = environ.get(name)
        if text is None:
            raise InputError(spec_file, path["line"], f"{name} is not set: the row's at must rate pin {path['pin']}")
        try:
            value = float(text)
        except ValueError:
            raise InputError(spec_file, path["line"], f"{name}={text!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise InputError(spec_file, path["line"], f"{name}={text} is not a current above 0")
        if value != path["rated_ma"]:
            raise InputError(spec_file, path["line"], f"the spec rates pin {path['pin']} at {path['rated_ma']} mA "
                                                      f"and the row at {value} mA ({name})")
        ratings[path["pin"]] = value
    return ratings


def check_cell(cell: str, specs: Path, gds_dir: Path, cdl_dir: Path, environ=None) -> list[Finding]:
    """Every path's regions against its rating; with environ, the ratings are the row's."""
    spec_file = specs / f"{cell}.yaml"
    spec = read_spec(spec_file)
    if not spec["paths"]:
        raise InputError(spec_file, None, "names no current path")
    ratings = condition_ratings(spec_file, spec["paths"], environ) if environ is not None else {}
    record_file = record_path(gds_dir, cell)
    record = read_record(record_file, cell)
    drawn = Drawn(gds_dir / f"{cell}.gds", cell)
    rated = {p["pin"]: p for p in spec["paths"]}
    for pin in record:
        if pin not in rated:
            raise InputError(spec_file, None, f"the layout records a current path for {pin}, "
                                              "which the spec does not rate")

    findings = []
    for pin, path in rated.items():
        if pin not in record:
            raise InputError(spec_file, path["line"], f"the layout has no current path for pin {pin} "
                                                      f"({record_file} records {', '.join(record) or 'none'})")
        if "terminal" not in path:
            raise InputError(spec_file, path["line"], f"the path of pin {pin} names no terminal")
        net = terminal_net(cdl_dir / f"{cell}.cdl", cell, path["terminal"])
        if net != pin:
            raise InputError(spec_file, path["line"], f"terminal {path['terminal']} is on net {net}, "
                                                      f"not on pin {pin}")
        regions = record[pin]
        first = regions[0]
        box = drawn.box(first.box)
        if first.kind != "metal" or not any(layer == first.layer and box.contains(point)
                                            for layer, point in drawn.labels(pin)):
            raise InputError(record_file, None, f"path {pin} does not start at its pin label "
                                                "on its first metal")
        current = ratings.get(pin, path["rated_ma"])
        for region in regions:
            findings.append(judge(cell, pin, region, current, drawn))
    return findings


def judge(cell: str, pin: str, region: Region, current: float, drawn: Drawn) -> Finding:
    box = drawn.box(region.box)
    if region.kind == "cuts":
        count = drawn.count_cuts(region.layer, box)
        ratio = current / (count * CUT_MA[region.layer]) if count else math.inf
        return Finding(cell, pin, region, count, needed_cuts(region.layer, current),
                       needed_cuts(region.layer, current / STRETCH), ratio)
    if region.kind == "metal":
        shapes = drawn.region((METAL_GDS[region.layer], DRAWING))
    else:
        shapes = drawn.region(GATPOLY) & drawn.region(POLYRES)
    width = drawn.cross_section(shapes, box, region.flow)
    allowed = allowed_ma(region.layer, width)
    ratio = current / allowed if allowed else math.inf
    return Finding(cell, pin, region, width, needed_width(region.layer, current),
                   needed_width(region.layer, current / STRETCH), ratio)


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel check-em", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--specs", type=Path, default=Path("specs"))
    ap.add_argument("--gds", type=Path, default=Path("build/gds"), help="folder of CELL.gds and CELL.em.json")
    ap.add_argument("--cdl", type=Path, default=Path("cdl"))
    ap.add_argument("--bench", action="store_true",
                    help="signoff's bench: ratings from SIGNOFF_<PIN>_RATED_MA, print em_ratio, and exit 0 "
                         "once every path is measured")
    ap.add_argument("--netlist", type=Path,
                    help="an extracted netlist whose rppd widths must equal the bodies measured here")
    args = ap.parse_args(argv)

    highest, misses = 0.0, 0
    for cell in args.cells:
        findings = check_cell(cell, args.specs, args.gds, args.cdl, os.environ if args.bench else None)
        if args.netlist:
            cross_check(findings, args.netlist, cell)
        for finding in findings:
            print(finding.line())
        top = worst(findings)
        missed = [f for f in findings if not f.met]
        goals = sum(1 for f in findings if not f.stretch_met)
        print(f"crenel check-em: {cell}: {len(findings)} regions; worst {top.ratio:.3f} of the process "
              f"value ({top.pin}, {top.region.what}); {len(missed)} missed, {goals} past the stretch value",
              file=sys.stderr)
        highest, misses = max(highest, top.ratio), misses + len(missed)
    if args.bench:
        print(f"em_ratio = {highest:.4g}")
        usage = resource.getrusage(resource.RUSAGE_SELF)
        print(f"command cpu: {usage.ru_utime + usage.ru_stime:.3f} s")
        return 0
    return 1 if misses else 0
