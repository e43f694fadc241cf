"""The frame, its edge zone from the kit, and every ring cell against it."""
from __future__ import annotations

import importlib
import pkgutil

import klayout.db as db
import pytest

import crenel.cells
from crenel.errors import InputError
from crenel.frame import (DERIVED_NBULAY, KIT_DECK, KIT_GDS, KIT_LAYERS, KIT_RULES, METAL_GDS, Frame,
                          derive_edge, edge_zone_diff, kit_edge, kit_path, strip_depths, um)
from crenel.frame import KIT_DRC as KIT_DRC_PATH
from crenel.ring import default_lef, read_ring

RING = read_ring()
EDGE_UM = kit_edge().um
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

    frame = Frame(RING, 7.0)
    ly, cell = frame.reference()
    assert edge_zone_diff(ly, cell, frame) == []
    for metal, gds in METAL_GDS.items():
        want = db.Region([db.Box(0, um(r.lo), um(7.0), um(r.hi)) for r in RING.rails if r.layer == metal])
        for datatype in (DRAWING, PIN):
            got = db.Region(cell.begin_shapes_rec(ly.layer(gds, datatype)))
            assert (got ^ want).is_empty(), (metal, datatype)
    outline = db.Region(cell.begin_shapes_rec(ly.layer(*PR_BOUNDARY)))
    assert (outline ^ db.Region(db.Box(0, 0, um(7.0), um(RING.height)))).is_empty()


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
    diffs = add_metal1(term100, EDGE_UM - 0.005, EDGE_UM + 0.2)
    assert len(diffs) == 1 and diffs[0].startswith("8/0: extra shape") and f"({um(EDGE_UM) - 5},100000" in diffs[0]


def test_shape_just_inside_the_core_is_not_reported(term100):
    assert add_metal1(term100, EDGE_UM + 0.005, EDGE_UM + 0.2) == []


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
    (2.0, 1.0, False), (3.0, 1.0, True),            # no core at 2 x edge; one site of core at 3
    (3.0, 1.5, False), (3.0, 1.495, True),          # the same limit, moved by the edge
    (4.5, 1.0, False), (5.0, 1.0, True),            # half a site
    (5.005, 1.0, False), (0.0, 1.0, False),
    (5.0, None, False), (6.0, None, True),          # the kit's zone, 2.82 um
])
def test_frame_width_limits(width, edge, ok):
    args = (RING, width) if edge is None else (RING, width, edge)
    if ok:
        assert Frame(*args).width == width
    else:
        with pytest.raises(ValueError, match="whole number of|leaves no core"):
            Frame(*args)


# The edge zone from the kit

KIT_DRC = kit_path(KIT_DRC_PATH)
KIT_LEF = default_lef()


def test_kit_zone_is_the_nwell_reach_plus_nbl_d():
    zone = kit_edge()
    # The kit pads' NWell reaches 0.62 um past their prBoundary; NBL.d asks 2.2 um
    # from it to a drawn nBuLay of ours.
    assert zone.reach.layer == "nwell_drw" and zone.reach.um == pytest.approx(0.62)
    assert (zone.rule, zone.value) == ("NBL.d", 2.2)
    assert zone.um == pytest.approx(2.82)
    assert zone.reaches[DERIVED_NBULAY].um == pytest.approx(0.62 - 1.0)


def kit_copy(tmp_path, cell, layer, box_um):
    """A copy of the kit's sg13g2_io GDS with one box added to one cell."""
    ly = db.Layout()
    ly.read(str(kit_path(KIT_GDS)))
    x0, y0, x1, y1 = box_um
    ly.cell(cell).shapes(ly.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / "sg13g2_io.gds"
    ly.write(str(path))
    return path


@pytest.mark.parametrize("grow, want", [(0.001, 2.825), (0.005, 2.825), (0.006, 2.83)])
def test_wider_nwell_reach_widens_the_zone(tmp_path, grow, want):
    gds = kit_copy(tmp_path, "sg13g2_IOPadIn", (31, 0), (-0.62 - grow, 20.0, 0.5, 30.0))
    zone = derive_edge(gds, KIT_LEF, KIT_DRC)
    assert zone.reach.cell == "sg13g2_IOPadIn" and zone.reach.side == "left"
    assert zone.um == pytest.approx(want)


def test_right_side_reach_counts(tmp_path):
    gds = kit_copy(tmp_path, "sg13g2_IOPadOut16mA", (31, 0), (79.5, 20.0, 80.625, 30.0))
    zone = derive_edge(gds, KIT_LEF, KIT_DRC)
    assert (zone.reach.cell, zone.reach.side, zone.um) == ("sg13g2_IOPadOut16mA", "right", pytest.approx(2.825))


@pytest.mark.parametrize("reach, rule, want", [
    (0.82, "NBL.d", 2.82),       # TopMetal2 0.82 + TM2.b 2.0 = 2.82 ties, and the first rule stands
    (0.83, "TM2.b", 2.83),       # past the NWell's rule
])
def test_largest_rule_wins_whichever_layer(tmp_path, reach, rule, want):
    gds = kit_copy(tmp_path, "sg13g2_Filler400", (134, 0), (-reach, 10.0, 1.0, 20.0))
    zone = derive_edge(gds, KIT_LEF, KIT_DRC)
    assert (zone.rule, zone.um) == (rule, pytest.approx(want))


def test_corner_is_not_a_ring_cell(tmp_path):
    gds = kit_copy(tmp_path, "sg13g2_Corner", (31, 0), (-5.0, 20.0, 1.0, 30.0))
    assert derive_edge(gds, KIT_LEF, KIT_DRC).um == pytest.approx(2.82)


def drc_copy(tmp_path, edit=None):
    """The three deck files the zone reads, copied; `edit` maps a file to a text change."""
    root = tmp_path / "drc"
    for name in (KIT_LAYERS, KIT_RULES, KIT_DECK):
        dest = root / name
        dest.parent.mkdir(parents=True, exist_ok=True)
        text = (KIT_DRC / name).read_text()
        if edit and name in edit:
            text = edit[name](text)
        dest.write_text(text)
    return root


@pytest.mark.parametrize("name, edit, says", [
    (KIT_RULES, lambda t: t.replace('"NBL_d": 2.2,', ''), "no positive value for NBL_d"),
    (KIT_RULES, lambda t: t.replace('"NW_b1": 1.8,', '"NW_b1": "wide",'), "no positive value for NW_b1"),
    (KIT_RULES, lambda t: t[:len(t) // 2], "not JSON"),
    (KIT_DECK, lambda t: t.replace("nwell_drw.sized(", "nwell_drw.size("), "no derivation of nBuLay"),
    (KIT_LAYERS, lambda t: t.replace("nwell_drw = get_polygons", "nwell = get_polygons"), "no nwell_drw"),
])
def test_garbled_deck_fails_naming_the_file(tmp_path, name, edit, says):
    drc = drc_copy(tmp_path, {name: edit})
    with pytest.raises(InputError, match=says) as err:
        derive_edge(kit_path(KIT_GDS), KIT_LEF, drc)
    assert err.value.path == str(drc / name)


def test_missing_and_garbled_kit_files_fail(tmp_path):
    drc = drc_copy(tmp_path)
    for gds in (tmp_path / "none.gds", tmp_path / "garbled.gds"):
        if gds.name == "garbled.gds":
            gds.write_text("not a GDS file\n")
        with pytest.raises(InputError) as err:
            derive_edge(gds, KIT_LEF, drc)
        assert err.value.path == str(gds)
    (drc / KIT_DECK).unlink()
    with pytest.raises(InputError, match="no such file"):
        derive_edge(kit_path(KIT_GDS), KIT_LEF, drc)
    with pytest.raises(InputError, match="no such file"):
        derive_edge(kit_path(KIT_GDS), tmp_path / "none.lef", KIT_DRC)


def test_a_cell_missing_from_the_kit_gds_fails(tmp_path):
    ly = db.Layout()
    ly.read(str(kit_path(KIT_GDS)))
    ly.rename_cell(ly.cell("sg13g2_IOPadIn").cell_index(), "renamed_in_copy")
    gds = tmp_path / "sg13g2_io.gds"
    ly.write(str(gds))
    with pytest.raises(InputError, match="no cell sg13g2_IOPadIn"):
        derive_edge(gds, KIT_LEF, KIT_DRC)


# How deep a kit edge is compared

def test_strip_depths_from_the_kit():
    depths = strip_depths(RING, EDGE_UM, KIT_DRC)
    # The derived nBuLay reaches our nBuLay across the zone by NBL.c less the zone
    # (3.2 - 2.82 um); the deck shrinks NWell by 1.495 um and grows it by 0.495 um.
    assert depths[(31, 0)] == pytest.approx(3.2 - 2.82 + 1.495 + 0.495)
    assert depths[(134, 0)] == pytest.approx(5.0)      # TM2.bR to our TopMetal2 rails
    assert depths[(126, 0)] == pytest.approx(1.64)     # TM1.b
    assert depths[(30, 0)] == pytest.approx(0.6)       # Mn.f
    assert depths[(8, 0)] == 0.0 and depths[(1, 0)] == 0.0


def test_strip_depths_follow_the_zone():
    wide = strip_depths(RING, EDGE_UM + 0.5, KIT_DRC)
    assert wide[(31, 0)] == pytest.approx(2.37 - 0.5) and wide[(134, 0)] == pytest.approx(5.0)


@pytest.mark.parametrize("name, edit, says", [
    (KIT_RULES, lambda t: t.replace('"TM2_bR": 5.0,', ''), "no positive value for TM2_bR"),
    (KIT_LAYERS, lambda t: t.replace("metal3_drw = get_polygons", "metal3 = get_polygons"), "no deck layer"),
])
def test_strip_depths_on_a_garbled_deck_fail(tmp_path, name, edit, says):
    drc = drc_copy(tmp_path, {name: edit})
    with pytest.raises(InputError, match=says) as err:
        strip_depths(RING, EDGE_UM, drc)
    assert err.value.path == str(drc / name)
