"""Shapes read from a drawn layout, for the hand calculations of the tests."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

POLYRES = (128, 0)


def polyres_boxes(gds: Path, cell: str) -> list[tuple[float, float]]:
    """(x extent, y extent) in m of each merged PolyRes body; each must be a box."""
    assert gds.is_file(), f"{gds}: no layout; run `crenel layout {cell}`"
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    assert top is not None, f"{gds}: no cell {cell}"
    boxes = []
    for poly in db.Region(top.begin_shapes_rec(ly.layer(*POLYRES))).merged().each():
        assert poly.is_box(), f"PolyRes shape {poly} is not a box"
        box = poly.bbox()
        boxes.append((box.width() * ly.dbu * 1e-6, box.height() * ly.dbu * 1e-6))
    return boxes
