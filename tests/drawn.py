"""Shapes read from a drawn layout, for the hand calculations of the tests."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)


def _open(gds: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    assert gds.is_file(), f"{gds}: no layout; run `crenel layout {cell}`"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{gds}: no cell {cell}"
    return ly, top


def _extents(ly: db.Layout, region: db.Region, what: str) -> list[tuple[float, float]]:
    boxes = []
    for poly in region.merged().each():
        assert poly.is_box(), f"{what} shape {poly} is not a box"
        box = poly.bbox()
        boxes.append((box.width() * ly.dbu * 1e-6, box.height() * ly.dbu * 1e-6))
    return boxes


def polyres_boxes(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(x extent, y extent) in m of each merged PolyRes body; each must be a box."""
    ly, top = _open(gds, cell)
    return _extents(ly, db.Region(top.begin_shapes_rec(ly.layer(*POLYRES))), "PolyRes")


def gate_boxes(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(x extent, y extent) in m of each merged area of GatPoly over Activ; each must be a box."""
    ly, top = _open(gds, cell)
    poly = db.Region(top.begin_shapes_rec(ly.layer(*GATPOLY)))
    active = db.Region(top.begin_shapes_rec(ly.layer(*ACTIV)))
    return _extents(ly, poly & active, "gate")
