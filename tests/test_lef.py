"""`crenel lef`: the committed abstracts, their site and OBS against the kit, and bad layouts."""
from __future__ import annotations

import importlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from crenel.cells import crenel_term100 as term100
from crenel.errors import InputError
from crenel.frame import METAL_GDS, PIN, PR_BOUNDARY, TEXT, um
from crenel.lef import abstract, check, read_kit
from crenel.ring import NETS, Rail, read_ring

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
COMMITTED = ROOT / "lef" / f"{term100.NAME}.lef"
RING = read_ring()


def parse(text: str) -> dict:
    """This test's own reading of one MACRO: its statements and each pin's (layer, x0, y0, x1, y1) rects."""
    macro = {"pins": {}}
    pin = layer = None
    for line in text.splitlines():
        words = line.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        key = words[0]
        if key in ("CLASS", "SITE", "SYMMETRY") and pin is None:
            macro[key] = " ".join(words[1:])
        elif key == "SIZE":
            macro["SIZE"] = (float(words[1]), float(words[3]))
        elif key == "PIN":
            pin = words[1]
            macro["pins"][pin] = {"USE": None, "rects": []}
        elif key == "USE" and pin:
            macro["pins"][pin]["USE"] = words[1]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT" and pin:
            macro["pins"][pin]["rects"].append((layer, *map(float, words[1:5])))
        elif key == "END" and pin and words[1:] == [pin]:
            pin = None
    return macro


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """build/lef/crenel_term100.lef as `crenel lef` writes it, in a tmp dir, from a freshly drawn GDS."""
    root = tmp_path_factory.mktemp("lef")
    term100.build(RING, root / "build" / "gds")
    run = subprocess.run([sys.executable, "-m", "crenel", "lef", term100.NAME],
                         cwd=root, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return (root / "build" / "lef" / f"{term100.NAME}.lef").read_text()


def test_committed_lef_equals_fresh(fresh):
    assert COMMITTED.read_text() == fresh, "run `make lef-update` and commit lef/"


def test_macro_statements():
    lef = parse(COMMITTED.read_text())
    assert lef["CLASS"].split()[0] == "PAD" and lef["CLASS"] == term100.LEF_CLASS
    assert lef["SITE"] == "sg13g2_ioSite" and lef["SYMMETRY"] == "X Y R90"
    assert lef["SIZE"] == (term100.WIDTH_UM, RING.height)


def test_rail_pins_are_the_rings():
    lef = parse(COMMITTED.read_text())
    width = lef["SIZE"][0]
    found = []
    for net in NETS:
        assert lef["pins"][net]["USE"] == ("GROUND" if net.endswith("ss") else "POWER")
        for layer, x0, y0, x1, y1 in lef["pins"][net]["rects"]:
            assert (x0, x1) == (0, width), f"{net} {layer} {y0} to {y1} does not span the cell"
            found.append(Rail(net, layer, y0, y1))
    assert sorted(found) == sorted(RING.rails)      # none missing, none extra, none twice


def test_signal_pins_touch_the_top_edge_only():
    lef = parse(COMMITTED.read_text())
    width, height = lef["SIZE"]
    signals = {n: p for n, p in lef["pins"].items() if n not in NETS}
    assert set(signals) == {"inp", "inn", "vcm"}
    for name, pin in signals.items():
        assert pin["USE"] == "SIGNAL" and pin["rects"]
        assert max(y1 for *_, y1 in pin["rects"]) == height, f"{name} does not reach the top edge"
        for layer, x0, y0, x1, y1 in pin["rects"]:
            assert x0 > 0 and x1 < width and y0 > 0, f"{name} {layer} touches a side or the bottom edge"


@pytest.mark.parametrize("lef", sorted((ROOT / "lef").glob("*.lef")), ids=lambda p: p.name)
def test_core_pins_have_the_kits_stub(lef):
    macro = parse(lef.read_text())
    height = macro["SIZE"][1]
    stub = RING.stub
    rails = [r for r in RING.rails if r.layer == stub.layer]
    obs_top = max(hi for layer, _, hi in read_kit().obs if layer == stub.layer)
    signals = {n: p for n, p in macro["pins"].items() if n not in NETS}
    cell = importlib.import_module(f"crenel.cells.{lef.stem}")
    assert set(signals) == set(cell.PIN_DIRECTIONS), "the LEF's signal pins are not the generator's"
    core = {n: p for n, p in signals.items() if max(r[4] for r in p["rects"]) > height / 2}
    for name, pin in core.items():
        metal2 = [r for r in pin["rects"] if r[0] == "Metal2" and r[4] == height]
        stubs = [r for r in pin["rects"] if r[0] == stub.layer]
        assert len(metal2) == 1 and len(stubs) == 1, name
        _, x0, y0, x1, y1 = stubs[0]
        assert (y0, y1) == (stub.lo, stub.hi) and x1 - x0 == pytest.approx(stub.width), name
        assert metal2[0][1] < (x0 + x1) / 2 < metal2[0][3], f"{name}: stub off its Metal2"
        assert y0 >= obs_top and all(y0 > r.hi for r in rails), f"{name}: stub in the OBS or on a rail"


@pytest.mark.parametrize("lef", sorted((ROOT / "lef").glob("*.lef")), ids=lambda p: p.name)
def test_pad_pins_lie_at_the_kits_span_in_their_pitch(lef):
    macro = parse(lef.read_text())
    height = macro["SIZE"][1]
    pads = {n: p for n, p in macro["pins"].items()
            if n not in NETS and max(r[4] for r in p["rects"]) <= height / 2}
    pitches = set()
    for name, pin in pads.items():
        assert sorted(r[0] for r in pin["rects"]) == sorted(RING.pad_layers), name
        spans = {r[1:] for r in pin["rects"]}
        assert len(spans) == 1, f"{name}: its layers disagree"
        x0, y0, x1, y1 = spans.pop()
        pitch = round(x0 / RING.pitch)
        assert (x0 - pitch * RING.pitch, x1 - pitch * RING.pitch) == RING.pad_span, name
        assert (y0, y1) == RING.pad_y, name
        pitches.add(pitch)
    assert len(pitches) == len(pads), "two pads in one pitch"


def test_missing_gds_fails_naming_it(tmp_path):
    gds = tmp_path / "none.gds"
    with pytest.raises(InputError) as err:
        abstract(gds, "x", "PAD INOUT", {})
    assert err.value.path == str(gds)


def one_pin_gds(tmp_path, label_x_um, metal3_top_um=None):
    """A ring-high cell 'x' with one Metal2 pin shape x 1 to 2 um and its label at x = label_x_um."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("x")
    cell.shapes(ly.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, um(3), um(RING.height)))
    if metal3_top_um is not None:
        cell.shapes(ly.layer(METAL_GDS["Metal3"], 0)).insert(db.Box(um(1), um(170), um(2), um(metal3_top_um)))
    m2 = METAL_GDS["Metal2"]
    cell.shapes(ly.layer(m2, 0)).insert(db.Box(um(1), um(1), um(2), um(2)))
    cell.shapes(ly.layer(m2, PIN)).insert(db.Box(um(1), um(1), um(2), um(2)))
    cell.shapes(ly.layer(m2, TEXT)).insert(db.Text("a", db.Trans(db.Vector(round(label_x_um * 1000), um(1.5)))))
    gds = tmp_path / "x.gds"
    ly.write(str(gds))
    return gds


def test_label_on_the_pin_edge_is_taken(tmp_path):
    text = abstract(one_pin_gds(tmp_path, 2.0), "x", "PAD INOUT", {})
    assert re.search(r"PIN a\n.*?RECT 1\.000 1\.000 2\.000 2\.000", text, re.S)


@pytest.mark.parametrize("label_x_um", [2.005, 2.001])   # 5 nm and 1 nm (one dbu) past the edge
def test_label_off_every_pin_fails_naming_the_file(tmp_path, label_x_um):
    gds = one_pin_gds(tmp_path, label_x_um)
    with pytest.raises(InputError, match="label 'a' on Metal2 lies on no Metal2 pin shape") as err:
        abstract(gds, "x", "PAD INOUT", {})
    assert err.value.path == str(gds)


def test_garbled_gds_fails_naming_it(tmp_path):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"this is not a layout\n")
    with pytest.raises(InputError, match="not a readable layout") as err:
        abstract(gds, "x", "PAD INOUT", {})
    assert err.value.path == str(gds)


@pytest.mark.parametrize("top_um, fails", [(178.0, False), (178.005, True)])   # the kit's Metal3 OBS ends at 178
def test_metal_past_the_kits_obs_and_on_no_pin_fails(tmp_path, top_um, fails):
    gds = one_pin_gds(tmp_path, 1.5, metal3_top_um=top_um)
    if not fails:
        assert "RECT 0.000 0.000 3.000 178.000" in abstract(gds, "x", "PAD INOUT", {})
        return
    with pytest.raises(InputError, match="outside the kit's Metal3 OBS") as err:
        abstract(gds, "x", "PAD INOUT", {})
    assert err.value.path == str(gds)


# Site block and OBS against the kit

@pytest.mark.parametrize("lef", sorted((ROOT / "lef").glob("*.lef")), ids=lambda p: p.name)
def test_committed_lef_holds_the_kits_site_and_obs(lef):
    assert check(lef) == [lef.stem]


def test_case_ok_passes():
    assert check(CASES / "lef_ring_ok.lef") == ["case_ring"]


@pytest.mark.parametrize("case, line, message", [
    ("lef_no_site.lef", None, "no SITE sg13g2_ioSite block"),
    ("lef_site_size.lef", 9, "'SIZE 1.00 BY 181.00 ;', the kit has 'SIZE 1.00 BY 180.00 ;'"),
    ("lef_obs_no_via2.lef", 27, "no OBS on Via2"),
    ("lef_obs_short.lef", 29, "Metal1 is 0.000 0.000 2.000 179.999"),
    ("lef_obs_narrow.lef", 41, "TopMetal2 is 0.000 8.500 1.999 132.500"),
    ("lef_obs_over.lef", 33, "Metal3 is 0.000 0.000 2.000 180.000"),
    ("lef_garbled.lef", 35, "expected 4 numbers"),
])
def test_case_fails_at_its_line(case, line, message):
    path = CASES / case
    with pytest.raises(InputError) as err:
        check(path)
    assert (err.value.path, err.value.line) == (str(path), line)
    assert message in err.value.message


def test_missing_lef_fails_naming_it(tmp_path):
    with pytest.raises(InputError, match="no such file") as err:
        check(tmp_path / "absent.lef")
    assert err.value.path == str(tmp_path / "absent.lef")


def test_kit_fillers_that_disagree_fail(tmp_path):
    kit = CASES / "ring_trimmed_ok.lef"
    trimmed, full = read_kit(kit), read_kit()
    assert (trimmed.site, trimmed.height, trimmed.obs) == (full.site, full.height, full.obs)
    lines = kit.read_text().split("\n")
    macro = lines.index("MACRO sg13g2_Filler400")
    at = lines.index("      RECT 0.000 8.500 2.000 132.500 ;", macro)
    lines[at] = "      RECT 0.000 0.000 2.000 132.500 ;"
    path = tmp_path / "kit.lef"
    path.write_text("\n".join(lines))
    with pytest.raises(InputError, match="sg13g2_Filler400: height or OBS") as err:
        read_kit(path)
    assert err.value.line == macro + 1


def test_openroad_reads_the_ring_lefs_ahead_of_the_kits(tmp_path):
    # ORFS reads TECH_LEF, SC_LEF, then ADDITIONAL_LEFS, where a design's own
    # LEFs come before the platform's sg13g2_io.lef.
    assert shutil.which("openroad"), "openroad is not on PATH"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref"
    lefs = [kit / "sg13g2_stdcell/lef/sg13g2_tech.lef", kit / "sg13g2_stdcell/lef/sg13g2_stdcell.lef",
            ROOT / "lef/crenel_term100.lef", ROOT / "lef/crenel_ibias.lef", kit / "sg13g2_io/lef/sg13g2_io.lef"]
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs) + "".join(
        f"puts \"site {name} [[[[ord::get_db] findMaster {name}] getSite] getName]\"\n"
        for name in ("crenel_term100", "crenel_ibias")))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    out = run.stdout + run.stderr
    assert run.returncode == 0, out
    assert not re.search(r"WARNING|ERROR|Error", out), out
    assert "site crenel_term100 sg13g2_ioSite" in out and "site crenel_ibias sg13g2_ioSite" in out
