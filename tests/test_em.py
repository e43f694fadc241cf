"""`crenel check-em`: crenel_term100 and its copies narrowed just past each limit."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from crenel.checks import em
from crenel.errors import InputError
from crenel.frame import DRAWING, METAL_GDS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "crenel_term100"
RATED_MA = 4.5


@pytest.fixture
def work(tmp_path):
    """A copy of the built layout, its record, the spec and the CDL."""
    gds = ROOT / "build" / "gds"
    assert (gds / f"{CELL}.gds").is_file(), "no layout: run `make layout`"
    dirs = {"gds": tmp_path / "gds", "specs": tmp_path / "specs", "cdl": tmp_path / "cdl"}
    for d in dirs.values():
        d.mkdir()
    for name in (f"{CELL}.gds", f"{CELL}.em.json"):
        shutil.copy(gds / name, dirs["gds"])
    shutil.copy(ROOT / "specs" / f"{CELL}.yaml", dirs["specs"])
    shutil.copy(ROOT / "cdl" / f"{CELL}.cdl", dirs["cdl"])
    return dirs


def check(dirs) -> list[em.Finding]:
    return em.check_cell(CELL, dirs["specs"], dirs["gds"], dirs["cdl"])


def region_of(dirs, pin: str, kind: str, layer: str) -> em.Region:
    record = em.read_record(dirs["gds"] / f"{CELL}.em.json", CELL)
    [region] = [r for r in record[pin] if (r.kind, r.layer) == (kind, layer)]
    return region


def finding_of(findings, pin: str, layer: str) -> em.Finding:
    [found] = [f for f in findings if (f.pin, f.region.layer) == (pin, layer)]
    return found


def edit_gds(dirs, gds_layer, change) -> None:
    """Flatten the copy and replace one layer's shapes by change(region)."""
    path = dirs["gds"] / f"{CELL}.gds"
    ly = db.Layout()
    ly.read(str(path))
    top = ly.cell(CELL)
    top.flatten(True)
    index = ly.layer(*gds_layer)
    region = db.Region(top.shapes(index)).merged()
    top.shapes(index).clear()
    top.shapes(index).insert(change(region, ly.dbu))
    ly.write(str(path))


def um_box(dbu, left, bottom, right, top) -> db.Box:
    return db.Box(*(int(round(v / dbu)) for v in (left, bottom, right, top)))


# --- the drawn cell ----------------------------------------------------------

def test_term100_meets_binding_values(work):
    findings = check(work)
    assert {f.pin for f in findings} == {"inp", "vcm", "inn"}
    assert all(f.met for f in findings), [f.line() for f in findings if not f.met]


def test_strap_against_hand_calculation(work):
    # Metal2 carries 2 mA/um: 4.5 mA needs 2.25 um, and the 2.5 um strap runs at 4.5 / 5 = 0.9
    strap = finding_of(check(work), "inp", "Metal2")
    assert strap.needed == pytest.approx(RATED_MA / 2.0) == pytest.approx(2.25)
    assert strap.needed_stretch == pytest.approx(4.5)
    assert strap.drawn == pytest.approx(2.5)
    assert strap.ratio == pytest.approx(RATED_MA / (2.0 * 2.5))


RATINGS = {"SIGNOFF_INP_RATED_MA": "4.5", "SIGNOFF_VCM_RATED_MA": "4.5", "SIGNOFF_INN_RATED_MA": "4.5"}


def test_command_lines_and_exit(work, capsys, monkeypatch):
    args = [CELL, "--specs", str(work["specs"]), "--gds", str(work["gds"]), "--cdl", str(work["cdl"])]
    assert em.main(args) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 12 and all(line.startswith(CELL) for line in out)
    for name, value in RATINGS.items():
        monkeypatch.setenv(name, value)
    assert em.main(args + ["--bench"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2] == "em_ratio = 0.9"
    assert out[-1].startswith("command cpu: ") and out[-1].endswith(" s")


# signoff passes each rating of the row's `at` as SIGNOFF_<PIN>_RATED_MA
@pytest.mark.parametrize("name, value, words", [
    ("SIGNOFF_VCM_RATED_MA", None, "SIGNOFF_VCM_RATED_MA is not set"),
    ("SIGNOFF_INN_RATED_MA", "4.5 mA", "SIGNOFF_INN_RATED_MA='4.5 mA' is not a number"),
    ("SIGNOFF_INP_RATED_MA", "0", "is not a current above 0"),
    ("SIGNOFF_INP_RATED_MA", "2.0", "the spec rates pin inp at 4.5 mA and the row at 2.0 mA"),
])
def test_bench_ratings_from_the_row(work, monkeypatch, name, value, words):
    for key, rating in RATINGS.items():
        monkeypatch.setenv(key, rating)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(InputError, match=words):
        em.check_cell(CELL, work["specs"], work["gds"], work["cdl"], environ=dict(os.environ))


# --- just past each limit, and just inside -----------------------------------

@pytest.mark.parametrize("width, met", [(2.245, False), (2.25, True)])
def test_strap_narrowed(work, width, met):
    strap = region_of(work, "inp", "metal", "Metal2")
    left, bottom, right, top = strap.box

    def notch(region, dbu):
        return region - db.Region(um_box(dbu, left + width, top - 1.5, right, top - 0.5))

    edit_gds(work, (METAL_GDS["Metal2"], DRAWING), notch)
    found = finding_of(check(work), "inp", "Metal2")
    assert found.drawn == pytest.approx(width) and found.met is met


@pytest.mark.parametrize("layer, keep, met", [("Via1", 11, False), ("Via1", 12, True),
                                              ("Cont", 14, False), ("Cont", 15, True)])
def test_cut_set(work, layer, keep, met):
    head = region_of(work, "inp", "cuts", layer)

    def thin(region, dbu):
        box = um_box(dbu, *head.box)
        inside = [p for p in region.each() if box.contains(p.bbox().p1) and box.contains(p.bbox().p2)]
        return region - db.Region(inside[keep:])

    edit_gds(work, (em.CUT_GDS[layer], DRAWING), thin)
    found = finding_of(check(work), "inp", layer)
    assert found.drawn == keep and found.met is met


@pytest.mark.parametrize("width, met", [(3.745, False), (3.75, True)])
def test_rppd_body(work, width, met):
    # rppd carries 1.2 mA/um: 4.5 mA needs 3.75 um; one 5 nm step less fails
    body = region_of(work, "inp", "rppd", "rppd")
    left, bottom, right, top = body.box

    def cut(region, dbu):
        return region - db.Region(um_box(dbu, left, bottom + width, right, top))

    edit_gds(work, em.GATPOLY, cut)
    found = finding_of(check(work), "inp", "rppd")
    assert found.drawn == pytest.approx(width) and found.met is met


def test_missing_strap_is_no_path(work):
    strap = region_of(work, "inn", "metal", "Metal2")
    edit_gds(work, (METAL_GDS["Metal2"], DRAWING),
             lambda region, dbu: region - db.Region(um_box(dbu, *strap.box)))
    found = finding_of(check(work), "inn", "Metal2")
    assert found.drawn == 0 and not found.met


# --- worst of several ----------------------------------------------------------

def test_worst_in_both_orders():
    region = em.Region("metal", "Metal2", (0, 0, 1, 1), "y", "strap")
    low = em.Finding("a", "inp", region, 2.5, 2.25, 4.5, 0.9)
    high = em.Finding("a", "inn", region, 2.0, 2.25, 4.5, 1.125)
    assert em.worst([low, high]) is high and em.worst([high, low]) is high


def test_narrow_lines_take_the_fixed_current():
    assert em.allowed_ma("Metal2", 0.25) == pytest.approx(0.6)
    assert em.allowed_ma("Metal2", 0.31) == pytest.approx(0.62)
    assert em.allowed_ma("Metal1", 0.2) == pytest.approx(0.36)
    assert em.allowed_ma("Metal1", 0.15) == 0.0
    assert em.needed_width("Metal2", 0.12) == pytest.approx(0.2)
    assert em.needed_cuts("Via1", 4.5) == 12 and em.needed_cuts("Cont", 4.5) == 15


# --- bad input -------------------------------------------------------------------

@pytest.mark.parametrize("case, line, words", [
    ("em_path_missing", 11, "the layout has no current path for pin inx"),
    ("em_wrong_terminal", 9, "terminal RP.1 is on net inp, not on pin vcm"),
    ("em_no_element", None, "no element RQ in subcircuit crenel_term100"),
    ("em_path_unrated", None, "records a current path for inn, which the spec does not rate"),
    ("em_no_paths", None, "names no current path"),
    ("em_rated_garbled", 8, "rated_ma must be a number"),
    ("em_rated_missing", 8, "lacks 'rated_ma'"),
    ("em_rated_zero", 8, "rated_ma must be above 0"),
    ("em_terminal_garbled", 8, "must be a CDL element and its node number"),
    ("em_pin_twice", 9, "pin inp has a current path already"),
    ("em_paths_not_list", 8, "paths must be a list"),
])
def test_bad_spec_fails(work, case, line, words):
    with pytest.raises(InputError) as err:
        em.check_cell(CELL, CASES / case, work["gds"], work["cdl"])
    assert err.value.path in (str(CASES / case / f"{CELL}.yaml"), str(work["cdl"] / f"{CELL}.cdl"))
    assert err.value.line == line and words in err.value.message


def test_garbled_or_missing_record(work):
    record = work["gds"] / f"{CELL}.em.json"
    record.write_text('{"cell": "crenel_term100",\n "paths": {"inp": [}\n')
    with pytest.raises(InputError, match="garbled JSON") as err:
        check(work)
    assert err.value.line == 2
    record.write_text(json.dumps({"cell": CELL, "paths": {"inp": [
        {"kind": "metal", "layer": "Metal9", "box": [0, 0, 1, 1], "flow": "y", "what": "x"}]}}))
    with pytest.raises(InputError, match="unknown region metal on Metal9"):
        check(work)
    record.unlink()
    with pytest.raises(InputError, match="no record of current paths"):
        check(work)


def test_path_that_starts_off_its_pin_fails(work):
    record = work["gds"] / f"{CELL}.em.json"
    data = json.loads(record.read_text())
    data["paths"]["inp"] = data["paths"]["inp"][1:]
    record.write_text(json.dumps(data))
    with pytest.raises(InputError, match="path inp does not start at its pin label"):
        check(work)


def test_missing_layout_or_schematic(work):
    (work["cdl"] / f"{CELL}.cdl").unlink()
    with pytest.raises(InputError, match="no schematic"):
        check(work)
    (work["gds"] / f"{CELL}.gds").unlink()
    with pytest.raises(InputError, match="no layout"):
        check(work)


def test_command_fails_on_a_miss(work):
    strap = region_of(work, "vcm", "metal", "Metal2")
    left, bottom, right, top = strap.box
    edit_gds(work, (METAL_GDS["Metal2"], DRAWING),
             lambda region, dbu: region - db.Region(um_box(dbu, left + 2.0, top - 1.5, right, top - 0.5)))
    run = subprocess.run([sys.executable, "-m", "crenel", "check-em", CELL, "--specs", str(work["specs"]),
                          "--gds", str(work["gds"]), "--cdl", str(work["cdl"])],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "vcm" in run.stdout and "MISSED" in run.stdout and "1 missed" in run.stderr


# --- against the extraction ------------------------------------------------------

def test_extracted_widths_agree(work):
    em.cross_check(check(work), CASES / "em_extracted_ok.spice", CELL)


@pytest.mark.parametrize("case, line, words", [
    ("em_extracted_narrow.spice", None, "no extracted rppd of w=10.500u"),
    ("em_extracted_other_cell.spice", None, "no subcircuit crenel_term100"),
    ("em_extracted_no_width.spice", 3, "an rppd without w"),
    ("em_extracted_missing.spice", None, "no extracted netlist"),
])
def test_extraction_that_disagrees_fails(work, case, line, words):
    with pytest.raises(InputError) as err:
        em.cross_check(check(work), CASES / case, CELL)
    assert err.value.line == line and words in err.value.message
