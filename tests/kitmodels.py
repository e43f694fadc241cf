"""Values read from the kit's ngspice model files, for the hand calculations of the tests."""
from __future__ import annotations

import os
import re
from pathlib import Path

NUM = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


def models() -> Path:
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def find(pattern: str, text: str, what: str) -> str:
    m = re.search(pattern, text, re.M | re.S | re.I)
    assert m, f"{what} not found"
    return m.group(1)


def lib_section(name: str, section: str) -> str:
    text = (models() / name).read_text()
    return find(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL\s+{section}\s*$", text, f"{name}: .LIB {section}")


def kit_rppd() -> tuple[float, float, float]:
    """(rsh ohm/sq at res_typ, rzspec ohm*m, width offset m)."""
    typ = lib_section("cornerRES.lib", "res_typ")
    rsh = float(find(rf"^\s*\.param\s+rsh_rppd\s*=\s*{NUM}", typ, "cornerRES.lib res_typ: rsh_rppd"))
    mod = (models() / "resistors_mod.lib").read_text()
    sub = find(r"^\.subckt\s+rppd\b(.*?)^\.ends", mod, "resistors_mod.lib: .subckt rppd")
    rz = float(find(rf"\brzspec\s*=\s*{NUM}", sub, "rppd: rzspec"))
    dw = float(find(rf"\bweff\s*=\s*w\s*\+\s*{NUM}", sub, "rppd: weff = w + offset"))
    return rsh, rz, dw


def kit_pnp(area_pm2: float) -> tuple[float, float]:
    """(saturation current of one pnpMPA of the given emitter area at hbt_typ, emission coefficient)."""
    # the file holds a micro sign in a comment
    mod = (models() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    body = find(r"^(\.model\s+pnpMPA_mod\b.*?)^(?!\+)", mod, "sg13g2_hbt_mod.lib: .model pnpMPA_mod")
    is_unit = float(find(rf"^\+\s*is\s*=\s*'{NUM}\*sgp_mpa_is'", body, "pnpMPA_mod: is"))
    nf = float(find(rf"^\+\s*nf\s*=\s*{NUM}", body, "pnpMPA_mod: nf"))
    return is_unit * area_pm2, nf


def kit_psp(device: str, names: list[str]) -> dict[str, float]:
    """Parameters of the PSP card sg13g2_<device>_psp at mos_tt, with the corner's factors applied."""
    model = f"sg13g2_{device}_psp"
    mod = (models() / "sg13g2_moshv_parm.lib").read_text()
    card = find(rf"^(\.model\s+{model}\s.*?)^(?!\+)", mod, f"sg13g2_moshv_parm.lib: .model {model}")
    corner = lib_section("cornerMOShv.lib", "mos_tt")
    values = {}
    for name in names:
        # a number, or a number times one of the corner's factors
        m = re.search(rf"\b{name}\s*=\s*(?:{NUM}|'{NUM}\s*\*\s*(\w+)')", card, re.I)
        assert m, f"{model}: {name} not found"
        if m.group(1) is not None:
            values[name] = float(m.group(1))
            continue
        factor = find(rf"^\s*\.param\s+{m.group(3)}\s*=\s*{NUM}", corner, f"cornerMOShv.lib mos_tt: {m.group(3)}")
        values[name] = float(m.group(2)) * float(factor)
    return values
