"""The frame that every ring cell shares, so that any two ring cells abut."""
from __future__ import annotations

import functools
import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from crenel.errors import InputError
from crenel.ring import Ring, read_lef_layout, default_lef

DBU = 0.001
GRID_UM = 0.005

KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc"
KIT_LAYERS = "rule_decks/layers_def.drc"
KIT_RULES = "rule_decks/sg13g2_tech_default.json"
KIT_DECK = "ihp-sg13g2.drc"
CORNER = "sg13g2_Corner"
# The deck derives an nBuLay under every wide NWell; it is named here as the deck's own.
DERIVED_NBULAY = "nbuLay_gen_nbulay"

# The kit's GDS numbers (libs.tech/klayout/tech/sg13g2.map).
METAL_GDS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25
PR_BOUNDARY = (189, 4)


def um(value: float) -> int:
    """um to database units, refusing values off the 5 nm grid."""
    dbu = round(value / DBU)
    if abs(dbu * DBU - value) > 1e-9 or dbu % 5:
        raise ValueError(f"{value} um is off the kit's 5 nm grid")
    return dbu


def kit_path(relative: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError(f"$PDK_ROOT/{relative}", None, "PDK_ROOT is not set")
    return Path(root) / relative


# Spacing rules that can reach across a junction: (rule, kit layer, our layer).
# Layers are the deck's names; a rule's value is read from the kit's rule table
# under the rule's name with '_' for '.'.  Only the basic space rules of the
# metals are taken, because the metal in the zone is the frame's rails, which
# continue the kit's rails on the same nets.
SPACINGS = (
    ("NW.b1", "nwell_drw", "nwell_drw"),
    ("NBL.d", "nwell_drw", "nbulay_drw"),
    ("NBL.d", DERIVED_NBULAY, "nwell_drw"),
    ("NBL.c", DERIVED_NBULAY, "nbulay_drw"),
    ("NBL.e", DERIVED_NBULAY, "activ_drw"),
    ("NBL.e", "activ_drw", "nbulay_drw"),
    ("NW.d1", "nwell_drw", "activ_drw"),
    ("NW.f1", "nwell_drw", "activ_drw"),
    ("Act.b", "activ_drw", "activ_drw"),
    ("Gat.b", "gatpoly_drw", "gatpoly_drw"),
    ("Cnt.b", "cont_drw", "cont_drw"),
    ("pSD.b", "psd_drw", "psd_drw"),
    ("TGO.b", "thickgateox_drw", "thickgateox_drw"),
    ("M1.b", "metal1_drw", "metal1_drw"),
    ("V1.b", "via1_drw", "via1_drw"),
    ("Mn.b", "metal2_drw", "metal2_drw"),
    ("Vn.b", "via2_drw", "via2_drw"),
    ("Mn.b", "metal3_drw", "metal3_drw"),
    ("Vn.b", "via3_drw", "via3_drw"),
    ("Mn.b", "metal4_drw", "metal4_drw"),
    ("Vn.b", "via4_drw", "via4_drw"),
    ("Mn.b", "metal5_drw", "metal5_drw"),
    ("TV1.b", "topvia1_drw", "topvia1_drw"),
    ("TM1.b", "topmetal1_drw", "topmetal1_drw"),
    ("TV2.b", "topvia2_drw", "topvia2_drw"),
    ("TM2.b", "topmetal2_drw", "topmetal2_drw"),
)


# The frame's rails are wide and run the whole width, so the wide-line rules
# reach from a kit shape to them: (rule, rail layer).  They bear on how deep a
# kit edge is compared, not on the zone, which holds no other metal of ours.
RAIL_SPACINGS = (
    ("Mn.f", "metal3_drw"), ("Mn.f", "metal4_drw"), ("Mn.f", "metal5_drw"),
    ("TM1.b", "topmetal1_drw"), ("TM2.bR", "topmetal2_drw"),
)
RAIL_LAYERS = {"Metal3": "metal3_drw", "Metal4": "metal4_drw", "Metal5": "metal5_drw",
               "TopMetal1": "topmetal1_drw", "TopMetal2": "topmetal2_drw"}


@dataclass(frozen=True)
class Reach:
    layer: str
    um: float             # farthest past a side edge of the prBoundary; negative when inside
    cell: str
    side: str             # "left" or "right"


@dataclass(frozen=True)
class EdgeZone:
    um: float             # rounded up to the grid
    rule: str
    value: float
    reach: Reach
    reaches: dict = field(default_factory=dict, compare=False)


def _deck_layers(path: Path) -> dict[str, tuple[int, int]]:
    if not path.is_file():
        raise InputError(path, None, "no such file")
    layers = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        m = re.match(r"\s*(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", line)
        if m:
            layers[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    return layers


def _deck_rules(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise InputError(path, None, "no such file")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except json.JSONDecodeError as err:
        raise InputError(path, err.lineno, f"not JSON: {err.msg}") from err
    except (KeyError, TypeError) as err:
        raise InputError(path, None, "no drc_rules table") from err
    return rules


def _nbulay_sizing(path: Path) -> tuple[float, float]:
    """The deck's two sizings of NWell that give its derived nBuLay."""
    if not path.is_file():
        raise InputError(path, None, "no such file")
    pattern = re.compile(r"nwell_drw\.sized\((-?[\d.]+)\.um\)\.sized\((-?[\d.]+)\.um\)")
    for line in path.read_text(errors="replace").splitlines():
        m = pattern.search(line)
        if m:
            return float(m.group(1)), float(m.group(2))
    raise InputError(path, None, "no derivation of nBuLay from NWell (nwell_drw.sized(...).sized(...))")


def read_gds(path: Path, missing: str = "no such file") -> db.Layout:
    """A GDS file as a layout; `missing` says what to do when there is none."""
    if not path.is_file():
        raise InputError(path, None, missing)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise InputError(path, None, f"not a readable layout: {err}") from None
    return layout


def ring_macros(lef: Path) -> list[str]:
    """Every MACRO of the kit's sg13g2_io LEF but the corner."""
    if not lef.is_file():
        raise InputError(lef, None, "no such file")
    names = [c.name for c in read_lef_layout(lef).each_cell()]
    if CORNER not in names:
        raise InputError(lef, None, f"no MACRO {CORNER}")
    return sorted(n for n in names if n != CORNER)


def kit_reaches(gds: Path, macros: list[str], layers: dict[str, tuple[int, int]],
                sizing: tuple[float, float]) -> dict[str, Reach]:
    """For each layer, the farthest that a shape of a kit ring cell reaches past
    a side edge of the cell's prBoundary (189/4)."""
    ly = read_gds(gds)
    boundary = ly.find_layer(*PR_BOUNDARY)
    wanted = sorted({kit for _, kit, _ in SPACINGS} - {DERIVED_NBULAY})
    shrink, grow = (um(abs(v)) for v in sizing)

    best: dict[str, Reach] = {}

    def note(layer, box, cell, outline):
        if box.empty():
            return
        for side, reach in (("left", outline.left - box.left), ("right", box.right - outline.right)):
            value = round(reach * DBU, 6)
            if layer not in best or value > best[layer].um:
                best[layer] = Reach(layer, value, cell, side)

    for name in macros:
        cell = ly.cell(name)
        if cell is None:
            raise InputError(gds, None, f"no cell {name}, which the kit's LEF lists")
        outline = cell.bbox(boundary) if boundary is not None else db.Box()
        if outline.empty():
            raise InputError(gds, None, f"{name} has no prBoundary (189/4)")
        for layer in wanted:
            index = ly.find_layer(*layers[layer])
            if index is not None:
                note(layer, cell.bbox(index), name, outline)
        nwell = ly.find_layer(*layers["nwell_drw"])
        derived = db.Region()
        if nwell is not None:
            derived = db.Region(cell.begin_shapes_rec(nwell)).sized(-shrink).sized(grow)
        drawn = ly.find_layer(*layers["nbulay_drw"])
        if drawn is not None:
            derived += db.Region(cell.begin_shapes_rec(drawn))
        note(DERIVED_NBULAY, derived.bbox(), name, outline)
    return best


def derive_edge(gds: Path, lef: Path, drc: Path) -> EdgeZone:
    """The edge zone: the largest kit reach past a side edge plus the spacing
    rule from that layer to a different-net shape of ours, up to the grid."""
    layers = _deck_layers(drc / KIT_LAYERS)
    names = {layer for _, kit, ours in SPACINGS for layer in (kit, ours)} - {DERIVED_NBULAY}
    missing = sorted(names - set(layers))
    if missing:
        raise InputError(drc / KIT_LAYERS, None, f"the deck's layer table has no {', '.join(missing)}")
    rules = _deck_rules(drc / KIT_RULES)
    sizing = _nbulay_sizing(drc / KIT_DECK)
    reaches = kit_reaches(gds, ring_macros(lef), layers, sizing)
    best = None
    for rule, kit, ours in SPACINGS:
        key = rule.replace(".", "_")
        value = rules.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise InputError(drc / KIT_RULES, None, f"no positive value for {key}")
        reach = reaches.get(kit)
        if reach is None:
            continue          # no kit ring cell draws the layer
        need = reach.um + value
        if best is None or need > best[0]:
            best = (need, rule, float(value), reach)
    if best is None:
        raise InputError(gds, None, "no kit ring cell draws any layer of the spacing rules")
    need, rule, value, reach = best
    steps = math.ceil(round(need / GRID_UM, 6))
    return EdgeZone(round(steps * GRID_UM, 6), rule, value, reach, reaches)


def strip_depths(ring: Ring, zone_um: float, drc: Path) -> dict[tuple[int, int], float]:
    """How deep inside a kit cell's side edge a shape can still meet one of ours,
    per GDS layer: the largest spacing rule from that layer less the distance
    that our nearest shape keeps from the edge (none for the frame's rails, the
    zone for every other layer).  The deck derives nBuLay from NWell shrunk and
    grown again, so NWell is compared that much deeper than the derived nBuLay.
    A layer that no rule names is compared only where it reaches past the edge."""
    layers = _deck_layers(drc / KIT_LAYERS)
    rules = _deck_rules(drc / KIT_RULES)
    shrink, grow = (abs(v) for v in _nbulay_sizing(drc / KIT_DECK))
    unknown = sorted({RAIL_LAYERS.get(r.layer) for r in ring.rails} - set(layers) - {None})
    if any(r.layer not in RAIL_LAYERS for r in ring.rails) or unknown:
        raise InputError(drc / KIT_LAYERS, None, f"no deck layer for the rails on {ring.layers()}")
    rails = {RAIL_LAYERS[r.layer] for r in ring.rails}

    def value(rule):
        v = rules.get(rule.replace(".", "_"))
        if not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0:
            raise InputError(drc / KIT_RULES, None, f"no positive value for {rule.replace('.', '_')}")
        return float(v)

    depth: dict[str, float] = {}
    for rule, kit, ours in SPACINGS:
        keep = 0.0 if ours in rails else zone_um
        depth[kit] = max(depth.get(kit, -math.inf), value(rule) - keep)
    for rule, rail in RAIL_SPACINGS:
        if rail in rails:
            depth[rail] = max(depth.get(rail, -math.inf), value(rule))
    # NWell well inside the edge still shapes a derived nBuLay that reaches past it
    derived = depth.pop(DERIVED_NBULAY, -math.inf)
    depth["nbulay_drw"] = max(depth.get("nbulay_drw", -math.inf), derived)
    depth["nwell_drw"] = max(depth.get("nwell_drw", -math.inf), derived + shrink + grow)
    return {layers[name]: round(max(d, 0.0), 6) for name, d in depth.items()}


@functools.lru_cache(maxsize=1)
def kit_edge() -> EdgeZone:
    """The edge zone derived from the kit under $PDK_ROOT."""
    return derive_edge(kit_path(KIT_GDS), default_lef(), kit_path(KIT_DRC))


def default_edge() -> float:
    return kit_edge().um


@dataclass(frozen=True)
class Frame:
    ring: Ring
    width: float          # um, a whole number of sg13g2_ioSite widths
    edge: float = field(default_factory=default_edge)

    def __post_init__(self):
        site = self.ring.site.width
        sites = self.width / site
        if sites < 1 or not math.isclose(sites, round(sites)):
            raise ValueError(f"width {self.width} um is not a whole number of {site} um sites")
        if self.width <= 2 * self.edge:
            raise ValueError(f"width {self.width} um leaves no core between the edge zones")

    @property
    def height(self) -> float:
        return self.ring.height

    def outline(self) -> db.Box:
        return db.Box(0, 0, um(self.width), um(self.height))

    def edge_zones(self) -> list[db.Box]:
        w, h, e = um(self.width), um(self.height), um(self.edge)
        return [db.Box(0, 0, e, h), db.Box(w - e, 0, w, h)]

    def add_rails(self, layouter, nets: dict, x0: float = 0.0) -> None:
        """Add every rail to a PDKMaster circuit layouter; `nets` maps each rail
        net name to an external net of the layouter's circuit, and `x0` is the
        cell's left edge in the layouter's coordinates."""
        from c4m.pdk import ihpsg13g2 as pdk
        from pdkmaster.technology import geometry as geo

        prims = pdk.tech.primitives
        for rail in self.ring.rails:
            metal = prims[rail.layer]
            layouter.add_wire(
                net=nets[rail.net], wire=metal, pin=metal.pin,
                shape=geo.Rect(left=x0, bottom=rail.lo, right=x0 + self.width, top=rail.hi),
            )

    def add_stub(self, layouter, net, x: float) -> None:
        """A core pin's stub at the top edge, as the kit's signal pads have: Via2
        from the pin's Metal2 up to a Metal3 pin shape above the Metal3 OBS."""
        from c4m.pdk import ihpsg13g2 as pdk
        from pdkmaster.technology import geometry as geo
        from pdkmaster.technology import property_ as prp

        stub = self.ring.stub
        if stub.layer != "Metal3" or stub.hi != self.height:
            raise ValueError(f"the kit's core pin stub is {stub}; the frame draws a Metal3 stub at the top edge")
        prims = pdk.tech.primitives
        metal = prims[stub.layer]
        enclosure = prp.Enclosure((0.005, 0.05))
        layouter.add_wire(net=net, wire=prims["Via2"], x=x, y=(stub.lo + stub.hi) / 2,
                          bottom_enclosure=enclosure, top_enclosure=enclosure)
        layouter.add_wire(net=net, wire=metal, pin=metal.pin,
                          shape=geo.Rect(left=x - stub.width / 2, bottom=stub.lo,
                                         right=x + stub.width / 2, top=stub.hi))

    def draw_outline(self, layout: db.Layout, cell: db.Cell, report=None) -> None:
        cell.shapes(layout.layer(*PR_BOUNDARY)).insert(self.outline())
        if report is not None:
            report.fallback(
                "frame: cell outline on prBoundary (189/4)",
                "PDKMaster's layer table for the kit puts prBoundary on 189/0; the kit's I/O cells "
                "and its LEF/DEF map (DIEAREA) use 189/4",
            )

    def reference(self) -> tuple[db.Layout, db.Cell]:
        """The frame alone, drawn as a ring cell draws it."""
        from c4m.pdk import ihpsg13g2 as pdk
        from pdkmaster.design import cell as pm_cell

        from crenel.draw import export_pdkmaster

        name = f"crenel_frame_{self.width:g}"
        cell = pm_cell.Cell(name=name, tech=pdk.tech, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab)
        ckt = cell.new_circuit()
        nets = {n: ckt.new_net(name=n, external=True) for n in sorted({r.net for r in self.ring.rails})}
        self.add_rails(cell.new_circuitlayouter(), nets)
        layout = export_pdkmaster(cell)
        top = layout.cell(name)
        self.draw_outline(layout, top)
        return layout, top


def edge_zone_diff(layout: db.Layout, cell: db.Cell, frame: Frame) -> list[str]:
    """Differences, layer by layer, between a cell's edge zones and the frame's.

    Polygons are compared as merged regions clipped to each zone; texts whose
    anchor lies in a zone are compared by string and position.  An empty list
    means the zones are the frame's alone.
    """
    ref, ref_cell = frame.reference()

    def layer_map(ly: db.Layout) -> dict[tuple[int, int], int]:
        return {(ly.get_info(li).layer, ly.get_info(li).datatype): li for li in ly.layer_indexes()}

    got, want = layer_map(layout), layer_map(ref)
    diffs: list[str] = []
    for key in sorted(set(got) | set(want)):
        for zone in frame.edge_zones():
            zr = db.Region(zone)
            a = db.Region(cell.begin_shapes_rec(got[key])) & zr if key in got else db.Region()
            b = db.Region(ref_cell.begin_shapes_rec(want[key])) & zr if key in want else db.Region()
            extra, missing = (a - b), (b - a)
            for poly in extra.each_merged():
                diffs.append(f"{key[0]}/{key[1]}: extra shape {poly} in edge zone {zone}")
            for poly in missing.each_merged():
                diffs.append(f"{key[0]}/{key[1]}: missing frame shape {poly} in edge zone {zone}")
            ta = _texts_in(cell, got.get(key), zone)
            tb = _texts_in(ref_cell, want.get(key), zone)
            for t in sorted(ta - tb):
                diffs.append(f"{key[0]}/{key[1]}: extra text {t} in edge zone {zone}")
            for t in sorted(tb - ta):
                diffs.append(f"{key[0]}/{key[1]}: missing frame text {t} in edge zone {zone}")
    return diffs


def _texts_in(cell: db.Cell, layer: int | None, zone: db.Box) -> set[tuple[str, int, int]]:
    if layer is None:
        return set()
    found = set()
    it = cell.begin_shapes_rec(layer)
    while not it.at_end():
        shape = it.shape()
        if shape.is_text():
            pos = it.trans() * shape.text.trans.disp
            if zone.contains(db.Point(pos.x, pos.y)):
                found.add((shape.text.string, pos.x, pos.y))
        it.next()
    return found
