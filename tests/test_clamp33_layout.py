"""crenel_clamp33's drawn guard ring around the clamp NMOS."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from crenel.cells import crenel_clamp33 as clamp

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "crenel_clamp33.gds"
ACTIV, GATPOLY, PSD, METAL1, VIA1 = (1, 0), (5, 0), (14, 0), (8, 0), (19, 0)


def shapes(layout: db.Layout, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    assert index is not None, f"no layer {layer}"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def enclosing(ring: db.Region, inner: db.Region) -> list[db.Polygon]:
    """Polygons of `ring` with a hole that holds every shape of `inner`."""
    found = []
    for polygon in ring.each():
        holes = db.Region()
        for k in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(k))))
        if not inner.is_empty() and (inner - holes).is_empty():
            found.append(polygon)
    return found


@pytest.fixture(scope="module")
def layout() -> db.Layout:
    assert GDS.is_file(), f"{GDS}: no layout; run `crenel layout crenel_clamp33`"
    ly = db.Layout()
    ly.read(str(GDS))
    return ly


def clamp_channels(ly: db.Layout) -> db.Region:
    left, bottom, right, top = clamp.RING_BOX
    box = db.Region(db.Box(*(round(v / ly.dbu) for v in (left, bottom, right, top))))
    channels = shapes(ly, GATPOLY) & shapes(ly, ACTIV) & box
    assert channels.count() == clamp.CLAMP_FINGERS
    return channels


def test_clamp_sits_in_a_closed_ptap_ring(layout):
    channels = clamp_channels(layout)
    assert len(enclosing(shapes(layout, ACTIV) & shapes(layout, PSD), channels)) == 1
    assert len(enclosing(shapes(layout, METAL1), channels)) == 1


def test_ring_is_tied_by_metal(layout):
    ring = enclosing(shapes(layout, METAL1), clamp_channels(layout))[0]
    vias = shapes(layout, VIA1) & db.Region(ring)
    assert vias.count() >= len(clamp.STRAP_X)


def test_an_opened_ring_is_found(layout):
    channels = clamp_channels(layout)
    left, bottom, right, top = clamp.RING_BOX
    gap = db.Box(*(round(v / layout.dbu) for v in (left - 0.1, 80.0, left + clamp.RING_W + 0.1, 80.5)))
    opened = (shapes(layout, ACTIV) & shapes(layout, PSD)) - db.Region(gap)
    assert enclosing(opened, channels) == []
