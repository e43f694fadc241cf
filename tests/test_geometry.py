"""Diode area and perimeter: the LVS notes' sample, the kit's DCN diode, bad input and the project's CDLs."""
from __future__ import annotations

from decimal import Decimal
from pathlib import Path

import pytest

from crenel import geometry
from crenel.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PROJECT_CDLS = sorted((ROOT / "cdl").glob("*.cdl"))
CASE_DIODES = geometry.cdl_diodes(CASES / "geometry_diodes.cdl")

# IHP SG13G2 LVS notes, section 4.4.1 dantenna, netlist syntax
NOTES_LINE = "D1 GND net1 dantenna w=780.00n l=780.00n a=608.400f p=3.12u m=1"


def diode(parameters: str, name: str = "D1", model: str = "dantenna") -> geometry.Diode:
    return geometry.read_diode(f"{name} iovss pad {model} {parameters}", "case.cdl", 7)


def project_diodes() -> list[geometry.Diode]:
    return [d for path in PROJECT_CDLS for d in geometry.cdl_diodes(path)]


def label(d: geometry.Diode) -> str:
    return f"{Path(d.path).name}:{d.line}:{d.name}"


# the notes' sample and the kit's DCN diode

def test_notes_sample():
    area_um2, perimeter_um = geometry.area_perimeter(0.78, 0.78)
    assert area_um2 * 1e-12 == pytest.approx(608.400e-15, rel=1e-12)
    assert perimeter_um * 1e-6 == pytest.approx(3.12e-6, rel=1e-12)

    text = geometry.cdl_parameters(0.78, 0.78)
    assert text == "w=0.78u l=0.78u a=608.4f p=3.12u"
    written = diode(text)
    assert written.values["a"] == Decimal("608.400e-15")
    assert written.values["p"] == Decimal("3.12e-6")

    notes = geometry.read_diode(NOTES_LINE)
    assert notes.nodes == ("GND", "net1")
    assert notes.values["m"] == 1
    assert geometry.problems(notes) == []


def test_dcn_diode_element():
    # 1.26 x 27.78 = 35.0028, 2 x (1.26 + 27.78) = 58.08
    assert geometry.area_perimeter(1.26, 27.78) == pytest.approx((35.0028, 58.08), rel=1e-12)
    assert geometry.area_perimeter(27.78, 1.26) == pytest.approx((35.0028, 58.08), rel=1e-12)
    assert geometry.cdl_parameters(1.26, 27.78) == "w=1.26u l=27.78u a=35.0028p p=58.08u"
    assert geometry.cdl_parameters("1.26", "27.78") == "w=1.26u l=27.78u a=35.0028p p=58.08u"


def test_kit_rounded_area_disagrees():
    # the kit's io CDL writes a to five digits, 5.7e-6 above w x l
    [found] = geometry.problems(diode("m=1 w=1.26u l=27.78u a=35.003p p=58.08u"))
    assert found == "case.cdl:7: D1 a=35.003p is 35.003 um2, but w x l gives 35.0028 um2"


@pytest.mark.parametrize("width, length, text", [
    (0.005, 0.005, "w=0.005u l=0.005u a=0.025f p=0.02u"),
    (12.345, 0.015, "w=12.345u l=0.015u a=185.175f p=24.72u"),
    (1.005, 1.005, "w=1.005u l=1.005u a=1.010025p p=4.02u"),
    (0.995, 1.005, "w=0.995u l=1.005u a=999.975f p=4u"),
    (1000, 250.005, "w=1000u l=250.005u a=250005p p=2500.01u"),
])
def test_cdl_parameters_exact(width, length, text):
    assert geometry.cdl_parameters(width, length) == text
    written = diode(text)
    assert written.values["a"] == Decimal(str(width)) * Decimal(str(length)) * Decimal("1e-12")
    assert geometry.problems(written) == []


# bad input

@pytest.mark.parametrize("width, length, message", [
    (0, 0.78, "w = 0 um is not a positive size"),
    (0.78, 0, "l = 0 um is not a positive size"),
    (-0.78, 0.78, "w = -0.78 um is not a positive size"),
    (0.78, -1.26, "l = -1.26 um is not a positive size"),
    (0.781, 0.78, "w = 0.781 um is off the 5 nm grid"),
    (0.78, 1.2625, "l = 1.2625 um is off the 5 nm grid"),
    (0.1 + 0.2, 0.78, "w = 0.30000000000000004 um is off the 5 nm grid"),
    ("1.2x", 0.78, "w = '1.2x' is not a number"),
    (0.78, "", "l = '' is not a number"),
    (float("nan"), 0.78, "w = nan is not a number"),
    (0.78, float("inf"), "l = inf is not a number"),
    (True, 0.78, "w = True is not a size in um"),
    (None, 0.78, "w = None is not a size in um"),
])
def test_bad_rectangle(width, length, message):
    for function in (geometry.area_perimeter, geometry.cdl_parameters):
        with pytest.raises(InputError) as err:
            function(width, length)
        assert str(err.value) == f"rectangle: {message}"


@pytest.mark.parametrize("parameters, message", [
    ("w=1.26uu l=27.78u a=35.0028p p=58.08u", "'1.26uu' is not a number"),
    ("w=1.26um l=27.78u a=35.0028p p=58.08u", "'1.26um' is not a number"),
    ("w=1.26u l=27.78u a=35..0028p p=58.08u", "'35..0028p' is not a number"),
    ("w=1.26u l=27.78meg a=35.0028p p=58.08u", "'27.78meg' is not a number"),
    ("w=1.26u l=27.78u a=35.0028p p=", "D1: 'p=' is not a parameter"),
    ("w=1.26u l=27.78u a=35.0028p p=58.08u 2", "D1: '2' is not a parameter"),
    ("w=1.26u w=1.26u l=27.78u a=35.0028p p=58.08u", "D1: w is given twice"),
    ("w=1.26u l=27.78u a=35.0028p p=58.08u x=1", "D1: dantenna has no parameter x"),
])
def test_garbled_line(parameters, message):
    with pytest.raises(InputError) as err:
        diode(parameters)
    assert str(err.value).startswith("case.cdl:7: ")
    assert message in str(err.value)


@pytest.mark.parametrize("line, message", [
    ("D1 iovss pad sub! dantenna w=1.26u l=27.78u", "D1: dantenna takes two nodes, not 3"),
    ("D1 PLUS1 MINUS1 sub! schottky_nbl1 m=1", "D1: model 'schottky_nbl1' is not one of dantenna, dpantenna"),
])
def test_unread_diode(line, message):
    with pytest.raises(InputError) as err:
        geometry.read_diode(line, "case.cdl", 7)
    assert str(err.value) == f"case.cdl:7: {message}"


@pytest.mark.parametrize("parameters, message", [
    ("w=1.263u l=27.78u a=35.08338p p=58.086u", "w = 1.263 um is off the 5 nm grid"),
    ("w=1.26u l=0u a=0p p=2.52u", "l = 0 um is not a positive size"),
    ("w=-1.26u l=27.78u a=-35.0028p p=53.04u", "w = -1.26 um is not a positive size"),
])
def test_line_off_grid(parameters, message):
    with pytest.raises(InputError) as err:
        geometry.problems(diode(parameters))
    assert str(err.value) == f"case.cdl:7: {message}"


def test_garbled_file():
    path = CASES / "geometry_diode_garbled.cdl"
    with pytest.raises(InputError) as err:
        geometry.cdl_diodes(path)
    assert str(err.value).startswith(f"{path}:3: ")
    with pytest.raises(InputError, match="no such file"):
        geometry.cdl_diodes(CASES / "geometry_no_such.cdl")


# tolerance: 1e-6 of 608.4f is 0.0006084f, of 3.12u is 0.00000312u

@pytest.mark.parametrize("key, value, agrees", [
    ("a", "608.4006084f", True),
    ("a", "608.4006085f", False),
    ("a", "608.3993916f", True),
    ("a", "608.3993915f", False),
    ("p", "3.12000312u", True),
    ("p", "3.12000313u", False),
    ("p", "3.11999688u", True),
    ("p", "3.11999687u", False),
])
def test_tolerance(key, value, agrees):
    parameters = {"w": "780n", "l": "780n", "a": "608.4f", "p": "3.12u", key: value}
    found = geometry.problems(diode(" ".join(f"{k}={v}" for k, v in parameters.items())))
    assert len(found) == (0 if agrees else 1)
    if found:
        assert found[0].startswith(f"case.cdl:7: D1 {key}={value} is ")


# the collector on the cases

def test_collector_case():
    [found] = CASE_DIODES
    assert (found.line, found.name, found.model, found.nodes) == (4, "D1", "dantenna", ("iovss", "pad"))
    assert found.texts == {"w": "1.26u", "l": "27.78u", "a": "35.0028p", "p": "58.08u", "m": "2"}
    assert geometry.problems(found) == []


def test_collector_wrong_p():
    path = CASES / "geometry_diode_wrong_p.cdl"
    found = geometry.cdl_diodes(path)
    assert [(d.name, d.model) for d in found] == [("D1", "dantenna"), ("DP", "dpantenna")]
    assert [p for d in found for p in geometry.problems(d)] == [
        f"{path}:4: DP p=58.09u is 58.09 um, but w x l gives 58.08 um"]


def test_collector_no_area():
    path = CASES / "geometry_diode_no_a.cdl"
    [found] = geometry.cdl_diodes(path)
    assert geometry.problems(found) == [f"{path}:3: DA has no a"]


# every diode of the project's CDLs, and the case diode so the list is never empty

def test_project_cdls_found():
    assert PROJECT_CDLS, "no cdl/*.cdl"


@pytest.mark.parametrize("found", project_diodes() + CASE_DIODES, ids=label)
def test_cdl_diode(found):
    assert [key for key in geometry.REQUIRED if key not in found.values] == []
    assert geometry.problems(found) == []
