"""The frame that every ring cell shares, so that any two ring cells abut.

From what `crenel.ring` read out of the kit's sg13g2_io LEF, the frame draws:
- every rail on every layer the LEF gives it, across the full width, through
  PDKMaster's layouter as a wire with its pin shape (datatypes 0 and 2); the
  export puts the net's label on the text datatype (25) at the rail's centre;
- the cell outline on prBoundary 189/4 with klayout.db: the kit's I/O cells and
  its LEF/DEF map (DIEAREA) put it there, while PDKMaster's layer table for
  the kit has prBoundary on 189/0;
- nothing else: its edge zone, the strip within EDGE_UM of each side edge,
  holds only these shapes.

EDGE_UM is the frame's own choice: the largest overhang of any kit I/O cell
past its prBoundary is 0.62 um (NWell), and NW.d asks 0.31 um from NWell to
p+ Activ, so 1.0 um keeps a neighbour's wells clear of a ring cell's core.
A later step (crenel_abut, the plan's order of work step 7) adds the well and
substrate-tie pattern of the edge zone; until then the zone holds rails only.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from crenel.ring import Ring

EDGE_UM = 1.0
DBU = 0.001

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


@dataclass(frozen=True)
class Frame:
    ring: Ring
    width: float          # um, a whole number of sg13g2_ioSite widths
    edge: float = EDGE_UM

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

    def add_rails(self, layouter, nets: dict) -> None:
        """Add every rail to a PDKMaster circuit layouter; `nets` maps each rail
        net name to an external net of the layouter's circuit."""
        from c4m.pdk import ihpsg13g2 as pdk
        from pdkmaster.technology import geometry as geo

        prims = pdk.tech.primitives
        for rail in self.ring.rails:
            metal = prims[rail.layer]
            layouter.add_wire(
                net=nets[rail.net], wire=metal, pin=metal.pin,
                shape=geo.Rect(left=0.0, bottom=rail.lo, right=self.width, top=rail.hi),
            )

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
