"""The frame (crenel/frame.py): every ring cell's edge zones hold the frame's shapes alone.

Ring cells are the generators in crenel/cells/ whose LEF_CLASS is a PAD class
(the plan's ring cells are CLASS PAD; the row cells are not); each is drawn
into a tmp dir and its GDS read back.  Planted differences are made on an
in-memory copy of the drawn layout.
"""
from __future__ import annotations

import importlib
import pkgutil

import klayout.db as db
import pytest

import crenel.cells
from crenel.frame import EDGE_UM, METAL_GDS, Frame, edge_zone_diff, um
from crenel.ring import read_ring

RING = read_ring()
METAL1 = (METAL_GDS["Metal1"], 0)


def ring_cells():
    modules = [importlib.import_module(f"crenel.cells.{m.name}") for m in pkgutil.iter_modules(crenel.cells.__path__)]
    return [m for m in modules if getattr(m, "LEF_CLASS", "").startswith("PAD")]


def test_term100_is_a_ring_cell():
    assert "crenel_term100" in [m.NAME for m in ring_cells()]


def drawn(module, tmp_path):
    gds, _ = module.build(RING, tmp_path)
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(module.NAME), Frame(RING, module.WIDTH_UM)


@pytest.fixture(scope="module")
def term100(tmp_path_factory):
    from crenel.cells import crenel_term100
    return drawn(crenel_term100, tmp_path_factory.mktemp("gds"))


@pytest.mark.parametrize("module", ring_cells(), ids=lambda m: m.NAME)
def test_ring_cell_edge_zones_are_the_frames(module, tmp_path):
    ly, cell, frame = drawn(module, tmp_path)
    assert edge_zone_diff(ly, cell, frame) == []


def test_frame_alone_is_the_rings_rails_and_outline():
    from crenel.frame import DRAWING, METAL_GDS, PIN, PR_BOUNDARY

    frame = Frame(RING, 5.0)
    ly, cell = frame.reference()
    assert edge_zone_diff(ly, cell, frame) == []
    for metal, gds in METAL_GDS.items():
        want = db.Region([db.Box(0, um(r.lo), um(5.0), um(r.hi)) for r in RING.rails if r.layer == metal])
        for datatype in (DRAWING, PIN):
            got = db.Region(cell.begin_shapes_rec(ly.layer(gds, datatype)))
            assert (got ^ want).is_empty(), (metal, datatype)
    outline = db.Region(cell.begin_shapes_rec(ly.layer(*PR_BOUNDARY)))
    assert (outline ^ db.Region(db.Box(0, 0, um(5.0), um(RING.height)))).is_empty()


def copy(term100):
    ly, cell, frame = term100
    dup = ly.dup()
    return dup, dup.cell(cell.name), frame


def add_metal1(term100, x0_um, x1_um):
    ly, cell, frame = copy(term100)
    cell.shapes(ly.layer(*METAL1)).insert(db.Box(um(x0_um), um(100), um(x1_um), um(100.2)))
    return edge_zone_diff(ly, cell, frame)


def test_extra_shape_in_left_edge_zone_is_named(term100):
    diffs = add_metal1(term100, 0.2, 0.4)
    assert len(diffs) == 1 and diffs[0].startswith("8/0: extra shape") and "(200,100000" in diffs[0]


def test_shape_just_past_into_the_zone_is_named(term100):
    # 5 nm into the left edge zone: reported, clipped to the zone.
    diffs = add_metal1(term100, EDGE_UM - 0.005, 1.2)
    assert len(diffs) == 1 and diffs[0].startswith("8/0: extra shape") and "(995,100000" in diffs[0]


def test_shape_just_inside_the_core_is_not_reported(term100):
    assert add_metal1(term100, EDGE_UM + 0.005, 1.2) == []


def test_missing_rail_piece_is_named(term100):
    ly, cell, frame = copy(term100)
    layer = ly.layer(METAL_GDS["Metal3"], 0)
    rail = next(s for s in cell.shapes(layer).each() if s.is_box() and s.box.width() == um(frame.width))
    bottom, top = rail.box.bottom, rail.box.top
    cell.shapes(layer).erase(rail)
    diffs = edge_zone_diff(ly, cell, frame)
    # Both edge zones lose their piece of the rail.
    assert len(diffs) == 2 and all(d.startswith("30/0: missing frame shape") for d in diffs)
    assert all(f",{bottom};" in d and f",{top};" in d for d in diffs), diffs


@pytest.mark.parametrize("width, edge, ok", [
    (2.0, EDGE_UM, False), (3.0, EDGE_UM, True),    # no core at 2 x edge; one site of core at 3
    (3.0, 1.5, False), (3.0, 1.495, True),          # the same limit, moved by the edge
    (4.5, EDGE_UM, False), (5.0, EDGE_UM, True),    # half a site
    (5.005, EDGE_UM, False), (0.0, EDGE_UM, False),
])
def test_frame_width_limits(width, edge, ok):
    if ok:
        assert Frame(RING, width, edge).width == width
    else:
        with pytest.raises(ValueError, match="whole number of|leaves no core"):
            Frame(RING, width, edge)
