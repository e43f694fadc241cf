"""Antenna diode area and perimeter from a drawn rectangle, and their CDL parameters."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from crenel import netlist
from crenel.errors import InputError

GRID_NM = 5
TOLERANCE = Decimal("1e-6")
MODELS = ("dantenna", "dpantenna")
PARAMETERS = ("w", "l", "a", "p", "m")
REQUIRED = ("w", "l", "a", "p")

# CDL values as the project writes them (1.26u, 608.4f). M is milli, as in SPICE.
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)")
EXPONENT = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}


def plain(value: Decimal) -> str:
    text = format(value, "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


# rectangle

def size_nm(size_um: Decimal, what: str, path: str | Path, line: int | None) -> int:
    """One side in um as whole nm on the grid."""
    nm = size_um * 1000
    if nm <= 0:
        raise InputError(path, line, f"{what} = {plain(size_um)} um is not a positive size")
    if nm % GRID_NM != 0:
        raise InputError(path, line, f"{what} = {plain(size_um)} um is off the {GRID_NM} nm grid")
    return int(nm)


def as_um(value: object, what: str, where: str) -> Decimal:
    if isinstance(value, bool) or not isinstance(value, (int, float, str, Decimal)):
        raise InputError(where, None, f"{what} = {value!r} is not a size in um")
    try:
        size = Decimal(str(value).strip())
    except InvalidOperation:
        size = None
    if size is None or not size.is_finite():
        raise InputError(where, None, f"{what} = {value!r} is not a number")
    return size


def rectangle_nm(width_um, length_um, where: str) -> tuple[int, int]:
    return (size_nm(as_um(width_um, "w", where), "w", where, None),
            size_nm(as_um(length_um, "l", where), "l", where, None))


def area_perimeter(width_um, length_um, *, where: str = "rectangle") -> tuple[float, float]:
    """(area in um2, perimeter in um) of a w x l rectangle drawn on the 5 nm grid."""
    width, length = rectangle_nm(width_um, length_um, where)
    return width * length / 1e6, 2 * (width + length) / 1e3


def cdl_parameters(width_um, length_um, *, where: str = "rectangle") -> str:
    """'w=1.26u l=27.78u a=35.0028p p=58.08u' for a diode drawn as one w x l rectangle."""
    width, length = rectangle_nm(width_um, length_um, where)
    area = width * length
    if area >= 10**6:
        area_text = plain(Decimal(area).scaleb(-6)) + "p"
    else:
        area_text = plain(Decimal(area).scaleb(-3)) + "f"
    return (f"w={plain(Decimal(width).scaleb(-3))}u l={plain(Decimal(length).scaleb(-3))}u "
            f"a={area_text} p={plain(Decimal(2 * (width + length)).scaleb(-3))}u")


# CDL reader

def cdl_value(text: str, path: str | Path, line: int | None) -> Decimal:
    """A CDL value in SI units, exactly."""
    m = NUMBER.fullmatch(text.strip().lower())
    if not m:
        raise InputError(path, line, f"'{text}' is not a number with one of the suffixes f p n u m")
    return Decimal(m.group(1)).scaleb(EXPONENT[m.group(2)])


@dataclass
class Diode:
    path: str
    line: int
    name: str
    model: str
    nodes: tuple[str, ...]
    texts: dict[str, str] = field(default_factory=dict)
    values: dict[str, Decimal] = field(default_factory=dict)

    @property
    def where(self) -> str:
        return f"{self.path}:{self.line}"


def read_diode(text: str, path: str | Path = "cdl", line: int = 1) -> Diode | None:
    """The dantenna or dpantenna element on one joined CDL line, or None for any other line."""
    if text.lstrip().startswith((".", "*")):
        return None
    element = netlist.parse_element(path, line, text)
    model = element.model.lower()
    if model not in MODELS:
        if element.letter == "d":
            raise InputError(path, line, f"{element.name}: model '{model}' is not one of {', '.join(MODELS)}")
        return None
    if len(element.nets) != 2:
        raise InputError(path, line, f"{element.name}: {model} takes two nodes, not {len(element.nets)}")

    diode = Diode(str(path), line, element.name, model, element.nets)
    for key, value in element.params.items():
        if key not in PARAMETERS:
            raise InputError(path, line, f"{element.name}: {model} has no parameter {key}")
        diode.texts[key] = value
        diode.values[key] = cdl_value(value, path, line)
    return diode


def cdl_diodes(path: str | Path) -> list[Diode]:
    """Every dantenna and dpantenna element of a CDL file."""
    found = []
    for number, line in netlist.logical_lines(path):
        diode = read_diode(line, path, number)
        if diode is not None:
            found.append(diode)
    return found


# agreement

def agrees(given: Decimal, expected: Decimal) -> bool:
    return abs(given - expected) <= TOLERANCE * abs(expected)


def problems(diode: Diode) -> list[str]:
    """What is missing from a diode, or where its a and p disagree with its w and l."""
    missing = [key for key in REQUIRED if key not in diode.values]
    if missing:
        return [f"{diode.where}: {diode.name} has no {key}" for key in missing]

    width = size_nm(diode.values["w"].scaleb(6), "w", diode.path, diode.line)
    length = size_nm(diode.values["l"].scaleb(6), "l", diode.path, diode.line)
    expected = {"a": Decimal(width * length).scaleb(-18), "p": Decimal(2 * (width + length)).scaleb(-9)}
    found = []
    for key, value in expected.items():
        if not agrees(diode.values[key], value):
            unit = "um2" if key == "a" else "um"
            scale = 12 if key == "a" else 6
            found.append(f"{diode.where}: {diode.name} {key}={diode.texts[key]} is "
                         f"{plain(diode.values[key].scaleb(scale))} {unit}, but w x l gives "
                         f"{plain(value.scaleb(scale))} {unit}")
    return found
