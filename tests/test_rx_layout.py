"""crenel_rx's drawing: the tail in its box, the ties as the CDL gives them, the pads' wire resistance."""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as db
import pytest

from crenel import netlist
from crenel.cells import crenel_rx as rx
from crenel.checks.em import read_record

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "crenel_rx.gds"
RECORD = ROOT / "build" / "gds" / "crenel_rx.em.json"
CDL = ROOT / "cdl" / "crenel_rx.cdl"
ACTIV, GATPOLY, NBULAY = (1, 0), (5, 0), (32, 0)
# SG13G2 Process Specification, 'Metal2 Sheet Resistance' RSMET2: its highest value
METAL2_OHM_SQ = 0.103


@pytest.fixture(scope="module")
def layout() -> db.Layout:
    assert GDS.is_file(), f"{GDS}: no layout; run `crenel layout crenel_rx`"
    ly = db.Layout()
    ly.read(str(GDS))
    return ly


def shapes(ly: db.Layout, layer) -> db.Region:
    return db.Region(ly.top_cell().begin_shapes_rec(ly.find_layer(*layer))).merged()


def box_region(ly: db.Layout, box) -> db.Region:
    return db.Region(db.Box(*(round(v / ly.dbu) for v in box)))


def tie(name: str) -> dict[str, float]:
    subckt = netlist.read(CDL).subckt("crenel_rx")
    (element,) = [e for e in subckt.elements if e.name.lower() == name.lower()]
    return {key: float(re.sub(r"[pu]$", "", value)) for key, value in element.params.items() if key in ("a", "p")}


def test_tail_gates_lie_inside_the_box(layout):
    box = rx._box_shape()
    gates = shapes(layout, GATPOLY) & shapes(layout, ACTIV)
    inner = box_region(layout, box.inner)
    tail = gates & inner
    assert tail.count() == 6                          # MB0, MNT x 4, MB2
    assert (tail - shapes(layout, NBULAY)).is_empty()
    outer = box_region(layout, box.outer)
    assert (gates & outer).count() == 6               # no other gate in the box


def test_box_ties_in_the_cdl_are_as_drawn():
    box = rx._box_shape()
    assert tie("RTW") == {"a": pytest.approx(box.ptap_area), "p": pytest.approx(box.ptap_perimeter)}
    assert tie("RTB") == {"a": pytest.approx(box.ntap_area), "p": pytest.approx(box.ntap_perimeter)}


def metal2_ohm(regions) -> float:
    total = 0.0
    for region in regions:
        if region.kind != "metal" or region.layer != "Metal2" or region.what.endswith("pin along to its strap"):
            continue
        left, bottom, right, top = region.box
        along, across = (top - bottom, right - left) if region.flow == "y" else (right - left, top - bottom)
        total += METAL2_OHM_SQ * along / across
    return total


def test_pad_wire_resistance_by_hand():
    # The extraction of crenel_rx has no wire resistance (Magic's resistance
    # extraction stops on its dantennas), so the Metal2 between each pad pin
    # and its termination head is held here.  By hand: a strap 3 um wide and
    # 62 um long (20.67 squares), then 13.65 um across a head 10.5 um tall
    # (1.30 squares), 21.97 squares at 0.103 ohm a square.
    paths = read_record(RECORD, "crenel_rx")
    for pad in ("padp", "padn"):
        assert metal2_ohm(paths[pad]) == pytest.approx(2.263, rel=0.01)
    assert metal2_ohm(paths["padp"]) + metal2_ohm(paths["padn"]) < 0.05 * 100.0
