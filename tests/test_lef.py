"""`crenel lef`: the committed abstract, its rails against the ring reader, its pins, and bad layouts."""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from crenel.cells import crenel_term100 as term100
from crenel.errors import InputError
from crenel.frame import METAL_GDS, PIN, PR_BOUNDARY, TEXT, um
from crenel.lef import abstract
from crenel.ring import NETS, Rail, read_ring

ROOT = Path(__file__).resolve().parent.parent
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


def test_missing_gds_fails_naming_it(tmp_path):
    gds = tmp_path / "none.gds"
    with pytest.raises(InputError) as err:
        abstract(gds, "x", "PAD INOUT", {})
    assert err.value.path == str(gds)


def one_pin_gds(tmp_path, label_x_um):
    """A cell 'x' with one Metal2 pin shape x 1 to 2 um and its label at x = label_x_um."""
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("x")
    cell.shapes(ly.layer(*PR_BOUNDARY)).insert(db.Box(0, 0, um(3), um(3)))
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
