"""crenel_abut: the kit's edge groups, the junction list, the rows and the schematic."""
from __future__ import annotations

import importlib
import pkgutil
import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

import crenel.cells
from crenel.cells import crenel_abut as abut
from crenel.errors import InputError
from crenel.frame import KIT_GDS, kit_path, um
from crenel.ring import default_lef, read_ring

ROOT = Path(__file__).resolve().parent.parent
# one worker for the module, so that the kit's GDS is read and crenel_abut drawn once
pytestmark = pytest.mark.xdist_group("abut")


@pytest.fixture(scope="module")
def kit():
    ly = db.Layout()
    ly.read(str(kit_path(KIT_GDS)))
    return ly


@pytest.fixture(scope="module")
def depths():
    return abut.strip_depths()


@pytest.fixture(scope="module")
def kit_groups(kit, depths):
    return abut.edge_groups(kit, abut.kit_macros(), depths)


def ring_cells() -> set[str]:
    modules = [importlib.import_module(f"crenel.cells.{m.name}") for m in pkgutil.iter_modules(crenel.cells.__path__)]
    return {m.NAME for m in modules if getattr(m, "LEF_CLASS", "").startswith("PAD")}


def as_sets(groups) -> set[frozenset]:
    return {frozenset(g) for g in groups}


# Kit edge groups

def test_listed_groups_are_the_kits(kit_groups):
    assert as_sets(kit_groups) == as_sets(abut.KIT_EDGES)


def test_every_kit_macro_but_the_corner_has_both_edges_listed():
    listed = Counter(edge for group in abut.KIT_EDGES for edge in group)
    want = {(name, side) for name in abut.kit_macros() for side in "LR"}
    assert set(listed) == want and max(listed.values()) == 1
    assert "sg13g2_Corner" not in {name for name, _ in listed}
    assert len(want) == 42


def test_groups_stand_for_rows_of_like_pads(kit_groups):
    # The fillers and most pads meet a neighbour alike on either side; sg13g2_IOPadIn,
    # sg13g2_IOPadIOVss and sg13g2_IOPadVss differ by side.
    assert len(kit_groups) == 8
    sides = {frozenset(side for _, side in group) for group in kit_groups}
    assert sides == {frozenset("LR"), frozenset("L"), frozenset("R")}


def test_no_group_is_led_by_a_pad_with_off_grid_pins():
    assert not any(group[0][0].endswith("30mA") for group in abut.KIT_EDGES)


def added(kit, name, layer, box_um):
    cell = kit.cell(name)
    return cell.shapes(kit.layer(*layer)).insert(db.Box(*(um(v) for v in box_um)))


@pytest.mark.parametrize("offset, split", [(-0.05, True), (0.05, False)], ids=["just-inside-the-strip", "just-past-it"])
def test_shape_near_the_depth_splits_a_group_only_inside_it(kit, depths, offset, split):
    # Out16mA's right edge shares a group; a Metal3 box between the rails (Mn.f, 0.6 um
    # from our rails) just inside its strip must take it out.
    inside = depths[(30, 0)] + offset
    shape = added(kit, "sg13g2_IOPadOut16mA", (30, 0), (80.0 - inside - 0.3, 62.0, 80.0 - inside, 63.0))
    try:
        groups = abut.edge_groups(kit, ["sg13g2_IOPadOut16mA", "sg13g2_IOPadInOut16mA"], depths)
    finally:
        kit.cell("sg13g2_IOPadOut16mA").shapes(kit.layer(30, 0)).erase(shape)
    alone = (("sg13g2_IOPadOut16mA", "R"),) in groups
    assert alone == split


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_left_edge_groups_with_the_mirrored_right_edge(order):
    # a has a box 1 um inside its left edge, b the same box 1 um inside its right edge;
    # their other edges hold only the outline.
    ly = db.Layout()
    for name, x in (("a", 1.0), ("b", 8.0)):
        cell = ly.create_cell(name)
        cell.shapes(ly.layer(189, 4)).insert(db.Box(0, 0, um(10.0), um(180.0)))
        cell.shapes(ly.layer(8, 0)).insert(db.Box(um(x), um(5.0), um(x + 1.0), um(6.0)))
    groups = abut.edge_groups(ly, list(order), {(8, 0): 2.0})
    assert as_sets(groups) == {frozenset({("a", "L"), ("b", "R")}), frozenset({("a", "R"), ("b", "L")})}


def test_unequal_strips_differ_in_both_orders(kit, depths):
    pair = ["sg13g2_Filler200", "sg13g2_Filler400"]
    for macros in (pair, pair[::-1]):
        assert as_sets(abut.edge_groups(kit, macros, depths)) == {
            frozenset({(name, "L"), (name, "R")}) for name in pair}


# The list

def test_drawn_list_is_every_ring_cell():
    assert set(abut.DRAWN) == ring_cells()
    assert len(abut.DRAWN) == len(set(abut.DRAWN))


def test_every_drawn_cell_meets_every_kit_edge_and_every_drawn_cell(kit_groups):
    faced = Counter(abut.facing(j) for j in abut.junctions())
    assert max(faced.values()) == 1
    cells = sorted(ring_cells())
    for cell in cells:
        for side in "LR":
            for group in kit_groups:
                assert any(faced[frozenset({(cell, side), edge})] for edge in group), (cell, side, group)
            for other in cells:
                for other_side in "LR":
                    assert faced[frozenset({(cell, side), (other, other_side)})] == 1, (cell, side, other, other_side)


def test_junction_count():
    count = len(abut.junctions())
    print(f"crenel_abut: {count} junctions")
    n = len(abut.DRAWN)
    # each edge of ours against each kit group, and each pair of our edges, the same edge twice included
    assert count == 2 * n * len(abut.KIT_EDGES) + n * (2 * n + 1) == 100


def test_rows_hold_each_junction_once():
    placed = abut.rows()
    shared = Counter(abut.Junction(row[i], row[i + 1]) for row in placed for i in range(len(row) - 1))
    assert shared == Counter(abut.junctions())
    assert all(len(row) <= abut.ROW_PARTS for row in placed)


def test_a_missing_drawn_cell_fails(monkeypatch, kit_groups):
    monkeypatch.setattr(abut, "DRAWN", abut.DRAWN[:-1])
    with pytest.raises(AssertionError):
        test_drawn_list_is_every_ring_cell()
    with pytest.raises(AssertionError):
        test_every_drawn_cell_meets_every_kit_edge_and_every_drawn_cell(kit_groups)


def test_a_missing_group_fails(monkeypatch, kit_groups):
    monkeypatch.setattr(abut, "KIT_EDGES", abut.KIT_EDGES[:-1])
    with pytest.raises(AssertionError):
        test_listed_groups_are_the_kits(kit_groups)
    with pytest.raises(AssertionError):
        test_every_drawn_cell_meets_every_kit_edge_and_every_drawn_cell(kit_groups)


def test_a_missing_macro_fails(monkeypatch):
    # InOut30mA leads no group, so only the check of every macro can miss it.
    edges = tuple(tuple(e for e in g if e[0] != "sg13g2_IOPadInOut30mA") for g in abut.KIT_EDGES)
    monkeypatch.setattr(abut, "KIT_EDGES", tuple(g for g in edges if g))
    with pytest.raises(AssertionError):
        test_every_kit_macro_but_the_corner_has_both_edges_listed()


# Inputs

def garbled(tmp_path, name):
    path = tmp_path / name
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    return path


def test_missing_kit_gds_is_named(tmp_path):
    path = tmp_path / "sg13g2_io.gds"
    with pytest.raises(InputError) as err:
        abut.kit_edge_groups(gds=path)
    assert err.value.path == str(path)
    with pytest.raises(InputError) as err:
        abut.build(read_ring(), tmp_path, kit_gds=path)
    assert err.value.path == str(path)


def test_garbled_kit_gds_is_named(tmp_path):
    path = garbled(tmp_path, "sg13g2_io.gds")
    with pytest.raises(InputError) as err:
        abut.kit_edge_groups(gds=path)
    assert err.value.path == str(path)


def test_kit_gds_without_a_placed_cell_is_named(tmp_path):
    path = tmp_path / "sg13g2_io.gds"
    ly = db.Layout()
    ly.create_cell("sg13g2_Filler200")
    ly.write(str(path))
    with pytest.raises(InputError, match="no cell sg13g2_") as err:
        abut.build(read_ring(), tmp_path, kit_gds=path)
    assert err.value.path == str(path)


@pytest.mark.parametrize("make", [lambda p: p / "sg13g2_io.lef", lambda p: garbled(p, "sg13g2_io.lef")],
                         ids=["missing", "garbled"])
def test_bad_kit_lef_is_named(tmp_path, make):
    path = make(tmp_path)
    with pytest.raises(InputError) as err:
        abut.kit_macros(path)
    assert err.value.path == str(path)


def test_lef_without_the_corner_is_named(tmp_path):
    path = tmp_path / "sg13g2_io.lef"
    text = default_lef().read_text()
    path.write_text(re.sub(r"MACRO sg13g2_Corner\n.*?END sg13g2_Corner\n", "", text, flags=re.S))
    with pytest.raises(InputError, match="no MACRO sg13g2_Corner") as err:
        abut.kit_macros(path)
    assert err.value.path == str(path)


def test_garbled_ring_cell_gds_is_named(tmp_path):
    path = garbled(tmp_path, "crenel_term100.gds")
    with pytest.raises(InputError) as err:
        abut.build(read_ring(), tmp_path)
    assert err.value.path == str(path)


# Schematic and configuration

def test_committed_cdl_equals_a_fresh_one():
    fresh = abut.cdl_text(kit_path(abut.KIT_NETLIST), ROOT / "cdl")
    assert (ROOT / "cdl" / "crenel_abut.cdl").read_text() == fresh, \
        "run `python -m crenel.cells.crenel_abut --cdl cdl/crenel_abut.cdl`"


def test_configuration_reads_every_drawn_cells_schematic():
    config = tomllib.loads((ROOT / "signoff" / "crenel.toml").read_text())
    assert abut.NAME in config["library"]["cells"]
    entry = next(c for c in config["cell"] if c["name"] == abut.NAME)
    assert entry["lef"] == ""
    assert entry["joined"] == list(abut.RING_NETS)
    for name in abut.DRAWN:
        assert f"cdl/{name}.cdl" in entry["schematic"]
    assert f"$PDK_ROOT/{abut.KIT_NETLIST}" in entry["schematic"]


# The layout

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    path, report = abut.build(read_ring(), out)
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(abut.NAME), report


def test_layout_is_the_rows_abutted(built):
    ly, top, _ = built
    ring = read_ring()
    pitch = um(ring.height + abut.ROW_GAP_UM)
    found: dict[int, list] = {}
    for inst in top.each_inst():
        box = inst.cell.bbox(ly.layer(189, 4)).transformed(inst.trans)
        found.setdefault(box.bottom, []).append((box.left, box.right, inst.cell.name, inst.trans.is_mirror()))
    placed = abut.rows()
    assert sorted(found) == [i * pitch for i in range(len(placed))]
    for y, row in zip(sorted(found), placed):
        cells = sorted(found[y])
        assert [(name, mirrored) for _, _, name, mirrored in cells] == [(p.name, p.mirrored) for p in row]
        assert all(a[1] == b[0] for a, b in zip(cells, cells[1:])), f"a gap or overlap in the row at y {y}"


def test_every_row_carries_every_rail_label(built):
    ly, top, _ = built
    ring = read_ring()
    pitch = um(ring.height + abut.ROW_GAP_UM)
    from crenel.frame import METAL_GDS, TEXT
    for rail in ring.rails:
        texts = [s.text for s in top.shapes(ly.layer(METAL_GDS[rail.layer], TEXT)).each() if s.is_text()]
        ys = sorted(t.trans.disp.y for t in texts if t.string == abut.ring_net(rail.net))
        want = sorted(i * pitch + um((rail.lo + rail.hi) / 2) for i in range(len(abut.rows())))
        assert set(want) <= set(ys), (rail, len(ys))


def test_labels_are_the_schematics_ports(built):
    # vss rails carry iovss, so no port of the layout or schematic is vss
    ly, top, _ = built
    labels = {s.text.string for layer in ly.layer_indexes() for s in top.shapes(layer).each() if s.is_text()}
    ports = next(line.split()[2:] for line in (ROOT / "cdl" / "crenel_abut.cdl").read_text().splitlines()
                 if line.startswith(".SUBCKT"))
    assert labels == set(ports) == {"iovdd", "iovss", "vdd"}


def test_rows_keep_apart(built):
    ly, top, _ = built
    rows = {}
    for inst in top.each_inst():
        box = inst.bbox()
        rows.setdefault(inst.trans.disp.y, db.Box())
        rows[inst.trans.disp.y] += box
    boxes = [rows[y] for y in sorted(rows)]
    gaps = [b.bottom - a.top for a, b in zip(boxes, boxes[1:])]
    assert min(gaps) * ly.dbu >= max(abut.strip_depths().values())


def test_report_names_the_kit_cells_path(built):
    _, _, report = built
    assert any("kit ring cells" in r.shape and r.path == "klayout.db" for r in report.records)
