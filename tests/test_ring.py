"""The ring reader (crenel/ring.py) on the kit's sg13g2_io LEF and on the cases in tests/cases/."""
import dataclasses
import difflib
import re
from pathlib import Path

import pytest

from crenel import cli
from crenel.errors import InputError
from crenel.ring import Stub, NETS, Rail, default_lef, read_ring

CASES = Path(__file__).parent / "cases"
OK = CASES / "ring_trimmed_ok.lef"


def written(lef):
    """Values as the LEF text writes them, by this test's own scan of sg13g2_IOPadIn and the SITE."""
    text = Path(lef).read_text()
    site = re.search(r"^SITE sg13g2_ioSite\n.*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S | re.M)
    pad_in = re.search(r"^MACRO sg13g2_IOPadIn\n(.*?)^END sg13g2_IOPadIn", text, re.S | re.M).group(1)
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", pad_in)
    pad = re.search(r"PIN pad\n(.*?)END pad", pad_in, re.S).group(1)
    rails = set()
    for net in NETS:
        pin = re.search(rf"PIN {net}\n(.*?)END {net}", pad_in, re.S).group(1)
        for layer, lo, hi in re.findall(r"LAYER (\w+) ;\s+RECT 0\.000 ([\d.]+) 80\.000 ([\d.]+) ;", pin):
            rails.add(Rail(net, layer, float(lo), float(hi)))
    return {
        "site": (float(site[1]), float(site[2])),
        "width": float(size[1]),
        "height": float(size[2]),
        "pad": {tuple(map(float, r)) for r in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pad)},
        "pad_layers": tuple(sorted(re.findall(r"LAYER (\w+) ;", pad))),
        "rails": rails,
    }


@pytest.mark.parametrize("lef", [default_lef(), OK], ids=["kit", "trimmed"])
def test_lef_passes_with_the_values_in_its_text(lef):
    ring, text = read_ring(lef), written(lef)
    assert ring.height == text["height"] == 180
    assert ring.pitch == text["width"] == 80
    assert (ring.site.name, ring.site.width, ring.site.height) == ("sg13g2_ioSite", *text["site"])
    assert text["pad"] == {(ring.pad_span[0], ring.pad_y[0], ring.pad_span[1], ring.pad_y[1])}
    assert ring.pad_span == (5, 75) and ring.pad_y == (0, 3)
    assert ring.pad_layers == text["pad_layers"]
    # The scan found the rails the plan names, on two layers; the reader gives exactly the scanned set.
    assert {Rail("iovdd", "Metal3", 66, 91.5), Rail("iovdd", "TopMetal2", 67.5, 90)} <= text["rails"]
    assert set(ring.rails) == text["rails"]
    assert list(ring.rails) == sorted(ring.rails)
    assert all(ring.rails_of(net) for net in NETS)
    assert ring.layers() == ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def test_core_pin_stub_is_the_kits():
    # sg13g2_IOPadIn's p2c: Metal3, 0.5 um wide, 179.71 to 180 um
    assert read_ring(OK).stub == Stub("Metal3", 0.5, 179.71, 180.0)


def test_trimmed_case_equals_the_kit():
    assert dataclasses.replace(read_ring(OK), lef="") == dataclasses.replace(read_ring(default_lef()), lef="")


# (case, line the error must name, what stands on that line)
BAD = [
    ("ring_rail_moved.lef", 1324, "RECT 0.000 66.500 80.000 92.000 ;"),
    ("ring_rail_net_missing.lef", 562, "MACRO sg13g2_Filler2000"),
    ("ring_garbled.lef", 1105, "RECT 0.000 93.5@0 80.0%0 119.000 ;"),
    ("ring_stub_moved.lef", 1312, "RECT 38.145 179.610 41.855 180.000 ;"),
]


@pytest.mark.parametrize("name, line, there", BAD, ids=[b[0] for b in BAD])
def test_bad_case_fails_naming_file_and_line(name, line, there):
    path = CASES / name
    lines = path.read_text().split("\n")
    assert lines[0].startswith("# crenel test case") and "one change" in lines[0]
    assert lines[line - 1].strip() == there
    # Exactly one edit from the passing trimmed case, besides the first comment line.
    ok = OK.read_text().split("\n")
    edits = [op for op in difflib.SequenceMatcher(None, ok[1:], lines[1:], autojunk=False).get_opcodes()
             if op[0] != "equal"]
    assert len(edits) == 1
    with pytest.raises(InputError) as err:
        read_ring(path)
    assert (err.value.path, err.value.line) == (str(path), line)
    assert str(err.value).startswith(f"{path}:{line}: ")


@pytest.mark.parametrize("old, new", [
    ("    DIRECTION INOUT ;", "    DIRECTON INOUT ;"),  # KLayout's reader skips unknown statements
    ("  END iovdd", "  END iovdd ; x"),  # KLayout's reader names a later line
])
def test_garbling_the_reader_lets_by_is_caught_at_its_line(tmp_path, old, new):
    lines = OK.read_text().split("\n")
    at = lines.index(old)
    lines[at] = new
    path = tmp_path / "case.lef"
    path.write_text("\n".join(lines))
    with pytest.raises(InputError) as err:
        read_ring(path)
    assert err.value.line == at + 1


def test_absent_file_fails_naming_it(tmp_path):
    path = tmp_path / "absent.lef"
    with pytest.raises(InputError) as err:
        read_ring(path)
    assert err.value.path == str(path) and str(path) in str(err.value)


def test_crenel_ring_command(capsys):
    assert cli.main(["ring", str(OK)]) == 0
    out = capsys.readouterr().out
    assert "height  180" in out and "pitch   80" in out and "x 5 to 75" in out
    assert re.search(r"^rail +iovdd +TopMetal2 +67\.5 to 90$", out, re.M)
    assert "stub    Metal3 0.5 wide, y 179.71 to 180" in out
    assert cli.main(["ring"]) == 0
    assert re.search(r"^edge    2\.82 um: nwell_drw of \S+ reaches 0\.62 um .* NBL\.d asks 2\.2 um$",
                     capsys.readouterr().out, re.M)
    assert cli.main(["ring", str(CASES / "ring_garbled.lef")]) == 2
    assert f"{CASES / 'ring_garbled.lef'}:1105:" in capsys.readouterr().err
