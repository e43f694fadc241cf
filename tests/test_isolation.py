"""The isolation box drawn as layers."""
from __future__ import annotations

import json

import klayout.db as db
import pytest

from crenel import isolation
from crenel.draw import DrawingReport
from crenel.frame import KIT_DRC, KIT_RULES, kit_path
from crenel.isolation import (ACTIV, METAL1, NBULAY, NWELL, PSD, SUBSTRATE, TEXT, draw_box, keepout)

HOLE = (1.0, 2.0, 4.0, 8.0)


def drawn(hole=HOLE):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("box")
    report = DrawingReport("box")
    box = draw_box(layout, cell, hole, report, "tail")
    return layout, cell, box, report


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def um_box(region):
    box = region.bbox()
    return tuple(round(v * 0.001, 6) for v in (box.left, box.bottom, box.right, box.top))


@pytest.fixture(scope="module")
def box():
    return drawn()


def rings(layout, cell, layer):
    """Each merged polygon as (outline, hole count)."""
    return sorted((um_box(db.Region(p)), p.holes()) for p in region(layout, cell, layer).each())


def test_rings_closed(box):
    layout, cell, _, _ = box
    for layer, count in ((NWELL, 1), (ACTIV, 2), (METAL1, 2), (PSD, 1), (SUBSTRATE, 1)):
        found = rings(layout, cell, layer)
        assert len(found) == count and all(holes == 1 for _, holes in found), (layer, found)
    assert region(layout, cell, NBULAY).count() == 1


def test_nbulay_and_nwell(box):
    layout, cell, result, _ = box
    nwell = um_box(region(layout, cell, NWELL))
    nbulay = um_box(region(layout, cell, NBULAY))
    nwell_hole = region(layout, cell, NWELL).holes().bbox()
    ptap = um_box(region(layout, cell, ACTIV) & region(layout, cell, PSD))

    assert nwell == result.outer
    assert all(round(abs(a - b), 6) == isolation.NBULAY_INSET for a, b in zip(nwell, nbulay))
    assert nbulay[2] - nbulay[0] >= 1.0                       # NBL.a
    # nmosi.b: nBuLay 1.24 around the hole's Activ; nmosi.d: NWell over nBuLay 0.62 wide
    assert min(ptap[0] - nbulay[0], ptap[1] - nbulay[1], nbulay[2] - ptap[2], nbulay[3] - ptap[3]) >= 1.24 - 1e-9
    assert (region(layout, cell, NWELL) & region(layout, cell, NBULAY)).width_check(620).is_empty()
    # nmosi.c: the hole's Activ 0.39 from the NWell
    assert round(ptap[0] - nwell_hole.left * 0.001, 6) >= 0.39


def test_ptap_in_hole_ntap_in_ring(box):
    layout, cell, result, _ = box
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    ptap, ntap = activ & psd, activ - psd
    assert not ptap.is_empty() and (ptap & nwell).is_empty()
    assert (ntap - nwell).is_empty()
    assert (region(layout, cell, SUBSTRATE) ^ ptap).is_empty()
    assert um_box(ptap) == isolation.grown(HOLE, isolation.TIE_UM)
    assert result.inner == isolation.grown(HOLE, -isolation.INNER_UM)


def test_tie_size_by_hand(box):
    _, _, result, _ = box
    width, height = HOLE[2] - HOLE[0], HOLE[3] - HOLE[1]
    assert result.ptap_area == pytest.approx((width + 0.6) * (height + 0.6) - width * height)
    assert result.ptap_perimeter == pytest.approx(2 * (width + height) + 2 * (width + height + 1.2))
    outside = 2 * (isolation.NWELL_GAP + isolation.TIE_UM + isolation.NWELL_UM - isolation.NTAP_ENCLOSURE)
    side = (width + outside, height + outside)
    assert result.ntap_area == pytest.approx(side[0] * side[1] - (side[0] - 0.6) * (side[1] - 0.6))
    assert result.ntap_perimeter == pytest.approx(4 * (side[0] + side[1]) - 4 * 0.6)


def test_metal_sides(box):
    _, _, result, _ = box
    for sides, ring in ((result.hole_metal1, isolation.grown(HOLE, 0.3)),
                        (result.ring_metal1, um_box(db.Region(db.Box(*(round(v * 1000) for v in isolation.grown(
                            result.outer, -isolation.NTAP_ENCLOSURE))))))):
        merged = db.Region()
        for side in sides:
            merged.insert(db.Box(*(round(v * 1000) for v in side)))
        merged.merge()
        assert merged.count() == 1 and um_box(merged) == ring


def test_no_isolbox_device_marks(box):
    layout, cell, _, report = box
    assert layout.find_layer(99, 31) is None                  # Recog.diode
    texts = [s.text.string for s in cell.shapes(layout.find_layer(*TEXT)).each() if s.is_text()]
    assert sorted(texts) == ["sub!", "well"]
    assert report.records and all(r.path == "klayout.db" and r.shape.startswith("tail:") for r in report.records)


def test_keepout(box):
    _, _, result, _ = box
    assert keepout(result, "NWell") == isolation.grown(result.outer, 1.8)
    assert keepout(result) == isolation.grown(result.outer, 3.2 - isolation.NBULAY_INSET)
    with pytest.raises(ValueError, match="no keep-out"):
        keepout(result, "Metal1")


def test_smallest_hole():
    least = 2 * isolation.INNER_UM + isolation.MIN_INNER_UM
    drawn((0.0, 0.0, round(least, 3), round(least, 3)))
    with pytest.raises(ValueError, match="too small"):
        drawn((0.0, 0.0, round(least - 0.005, 3), 5.0))
    with pytest.raises(ValueError, match="too small"):
        drawn((0.0, 0.0, 5.0, round(least - 0.005, 3)))


def test_off_grid_hole():
    with pytest.raises(ValueError, match="hole right: .*off the kit's 5 nm grid"):
        drawn((0.0, 0.0, 3.002, 5.0))


def test_rule_values_from_kit():
    rules = json.loads((kit_path(KIT_DRC) / KIT_RULES).read_text())["drc_rules"]
    assert (rules["Cnt_a"], rules["Cnt_b"]) == (isolation.CONT_UM, isolation.CONT_SPACE)
    assert rules["Cnt_a"] + 2 * rules["Cnt_c"] == pytest.approx(isolation.TIE_UM)
    assert rules["pSD_c1"] == isolation.PSD_OVER
    assert rules["pSD_c1"] + rules["pSD_b"] == pytest.approx(isolation.INNER_UM)
    assert isolation.NTAP_ENCLOSURE >= rules["NW_e"]
    assert isolation.KEEPOUT_UM["Activ"] == max(rules["NW_d1"], rules["NW_f1"])
    assert isolation.KEEPOUT_UM["NWell"] == pytest.approx(max(rules["NW_b1"], rules["NBL_d"] - isolation.NBULAY_INSET))
    assert isolation.KEEPOUT_UM["nBuLay"] == pytest.approx(rules["NBL_c"] - isolation.NBULAY_INSET)
