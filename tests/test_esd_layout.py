"""crenel.esd's pad protection, drawn for both pads of a two-pitch cell."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from crenel import draw, esd, geometry
from crenel.builder import Builder
from crenel.frame import METAL_GDS, kit_edge
from crenel.ring import read_ring

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cdl" / "crenel_rx.cdl"
NAME = "esd_case"
NETS = ("padp", "padn", "gp", "gn", "iovdd", "iovss", "vdd", "vss")
ACTIV, PSD, NWELL, METAL1, SUBSTRATE, RECOG_DIODE = (1, 0), (14, 0), (31, 0), (8, 0), (40, 0), (99, 31)
PAD_VIAS = {"Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}
PIN, TEXT = 2, 25


@pytest.fixture(scope="module")
def drawn():
    ring = read_ring()
    b = Builder(NAME, ring, draw.DrawingReport(NAME), 160.0, {}, {}, NETS)
    ends = {"padp": esd.draw_pad(b, "padp", "gp", 0.0, False),
            "padn": esd.draw_pad(b, "padn", "gn", 80.0, True)}
    b.frame.add_rails(b.lay, b.nets)
    ly = draw.export_pdkmaster(b.cell)
    return ring, ly, ly.cell(NAME), ends


def region(ly: db.Layout, top: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = ly.find_layer(*layer)
    assert index is not None, f"no layer {layer}"
    return db.Region(top.begin_shapes_rec(index)).merged()


def dbox(ly: db.Layout, box) -> db.Box:
    return db.Box(*(round(v / ly.dbu) for v in box))


def enclosing(ring: db.Region, inner: db.Region) -> list[db.Polygon]:
    """Polygons of ring with a hole that holds every shape of inner."""
    found = []
    for polygon in ring.each():
        holes = db.Region()
        for k in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
        if not inner.is_empty() and (inner - holes).is_empty():
            found.append(polygon)
    return found


def test_pad_pin_spans_the_kits_pad_on_every_pad_layer(drawn):
    ring, ly, top, ends = drawn
    assert ring.pad_layers == ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    for pad, x0 in (("padp", 0.0), ("padn", 80.0)):
        box = (x0 + ring.pad_span[0], ring.pad_y[0], x0 + ring.pad_span[1], ring.pad_y[1])
        assert ends[pad].pad_pin == box
        pin = db.Region(dbox(ly, box))
        for layer in ring.pad_layers:
            gds = METAL_GDS[layer]
            pins = region(ly, top, (gds, PIN)) & db.Region(dbox(ly, (x0, 0.0, x0 + 80.0, 6.0)))
            assert (pins ^ pin).is_empty(), f"{pad}: {layer} pin is not x {box[0]:g} to {box[2]:g}"
            assert (pin - region(ly, top, (gds, 0))).is_empty()
            texts = db.Texts(top.begin_shapes_rec(ly.find_layer(gds, TEXT)))
            assert any(t.string == pad and pin.bbox().contains(t.position()) for t in texts.each())
        for via, gds in PAD_VIAS.items():
            assert not (region(ly, top, gds) & pin).is_empty(), f"{pad}: no {via} in the pad pin"


def test_diode_activ_is_the_cdls_w_and_l(drawn):
    ring, ly, top, ends = drawn
    cdl = {d.name: d for d in geometry.cdl_diodes(CDL)}
    activ = region(ly, top, ACTIV) & region(ly, top, RECOG_DIODE)
    nwell = region(ly, top, NWELL)
    drawn_count = 0
    for pad, end in ends.items():
        assert {d.name for d in end.diodes} == {f"D{k}{pad[-1].upper()}" for k in ("N", "P", "SN", "SP")}
        for diodes in end.diodes:
            line = cdl[diodes.name]
            assert (diodes.model, len(diodes.boxes)) == (line.model, int(line.values["m"]))
            want = (round(float(line.values["w"]) * 1e6, 6), round(float(line.values["l"]) * 1e6, 6))
            for box in diodes.boxes:
                found = [p for p in activ.each() if p.bbox() == dbox(ly, box)]
                assert len(found) == 1 and found[0].is_box(), f"{diodes.name}: no Activ at {box}"
                size = found[0].bbox()
                assert (size.width() * ly.dbu, size.height() * ly.dbu) == pytest.approx(want)
                in_well = (db.Region(found[0]) - nwell).is_empty()
                assert in_well == (diodes.model == "dpantenna")
            params = geometry.cdl_parameters(f"{diodes.w:g}", f"{diodes.l:g}")
            assert params == " ".join(f"{k}={line.texts[k]}" for k in ("w", "l", "a", "p"))
            drawn_count += len(diodes.boxes)
    assert activ.count() == drawn_count


def tie_region(ly, top, tie: esd.Tie) -> db.Region:
    activ = region(ly, top, ACTIV) & db.Region(dbox(ly, tie.box))
    if tie.well == "sub":
        return (activ & region(ly, top, PSD)) - region(ly, top, NWELL)
    return (activ & region(ly, top, NWELL)) - region(ly, top, PSD)


def ring_diodes(ly, end: esd.PadEnds, tie: esd.Tie) -> db.Region:
    inside = db.Region()
    for diodes in end.diodes:
        for box in diodes.boxes:
            if (dbox(ly, tie.box) & dbox(ly, box)) == dbox(ly, box):
                inside.insert(dbox(ly, box))
    return inside


def test_every_ring_is_closed_and_holds_its_diodes(drawn):
    ring, ly, top, ends = drawn
    for end in ends.values():
        assert len(end.ties) == 4
        for tie in end.ties:
            inner = ring_diodes(ly, end, tie)
            assert inner.count() in (3, 4), f"{tie.name}: {inner.count()} diodes inside"
            assert len(enclosing(tie_region(ly, top, tie), inner)) == 1, f"{tie.name}: Activ ring not closed"
            assert len(enclosing(region(ly, top, METAL1), inner)) == 1, f"{tie.name}: Metal1 ring not closed"
            if tie.well == "sub":
                assert tie.net == "iovss"
                assert len(enclosing(region(ly, top, SUBSTRATE), inner)) == 1
            else:
                assert tie.net == "iovdd"


def test_an_opened_ring_is_found(drawn):
    ring, ly, top, ends = drawn
    tie = ends["padp"].ties[1]
    left, bottom, right, upper = tie.box
    gap = db.Region(dbox(ly, (left - 0.1, 20.0, left + esd.TIE_W + 0.1, 20.5)))
    opened = tie_region(ly, top, tie) - gap
    assert enclosing(opened, ring_diodes(ly, ends["padp"], tie)) == []


def test_tie_area_and_perimeter_are_the_drawn_rings(drawn):
    ring, ly, top, ends = drawn
    for end in ends.values():
        for tie in end.ties:
            shapes = tie_region(ly, top, tie)
            assert shapes.count() == 1
            assert shapes.area() * ly.dbu ** 2 == pytest.approx(tie.area, abs=1e-6)
            assert shapes.perimeter() * ly.dbu == pytest.approx(tie.perimeter, abs=1e-6)
    # by hand: the primary NWell ring, 9.28 x 30.98 um outside, 0.4 um wide
    assert ends["padp"].ties[0].area == pytest.approx(9.28 * 30.98 - 8.48 * 30.18)
    assert ends["padp"].ties[0].perimeter == pytest.approx(2 * (9.28 + 30.98) + 2 * (8.48 + 30.18))


def polygons(top: db.Cell, index: int) -> db.Region:
    """The layer's shapes without its texts."""
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SAll - db.Shapes.STexts
    return db.Region(shapes)


def test_protection_keeps_to_its_region(drawn):
    ring, ly, top, ends = drawn
    allowed = db.Region(dbox(ly, (0.0, 0.0, 160.0, esd.END_Y))) - db.Region(dbox(ly, (70.0, 40.0, 90.0, esd.END_Y)))
    for end in ends.values():
        allowed += db.Region(dbox(ly, end.iovdd_column))
    edge = kit_edge().um
    allowed -= db.Region(dbox(ly, (0.0, 0.0, edge, 180.0))) + db.Region(dbox(ly, (160.0 - edge, 0.0, 160.0, 180.0)))
    upper = {gds for name, gds in METAL_GDS.items() if name not in ("Metal1", "Metal2")}
    pins = db.Region()
    for end in ends.values():
        pins.insert(dbox(ly, end.pad_pin))
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        shapes = polygons(top, index)
        if info.layer in upper:
            # the frame's rails and the pad pins only
            rails = db.Region()
            for rail in ring.rails:
                if METAL_GDS[rail.layer] == info.layer:
                    rails.insert(dbox(ly, (0.0, rail.lo, 160.0, rail.hi)))
            assert (shapes - rails - pins).is_empty(), f"{info}: shapes off the rails and pad pins"
            continue
        assert (shapes - allowed).is_empty(), f"{info}: {(shapes - allowed).bbox()} outside the region"


def test_ends_reach_the_top_of_the_region(drawn):
    ring, ly, top, ends = drawn
    metal2 = region(ly, top, (METAL_GDS["Metal2"], 0))
    for end in ends.values():
        assert end.pad_strap[3] == end.gate_end[3] == esd.END_Y
        assert end.pad_strap[2] - end.pad_strap[0] >= 2.5
        for box in (end.pad_strap, end.gate_end):
            assert (db.Region(dbox(ly, box)) - metal2).is_empty()
    assert ends["padn"].pad_strap == (160.0 - ends["padp"].pad_strap[2], 0.0, 160.0 - ends["padp"].pad_strap[0],
                                      esd.END_Y)
