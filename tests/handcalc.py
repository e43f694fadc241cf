"""Hand calculations from the drawn layout and the kit's models, at typ and 27 C."""
from __future__ import annotations

import math
from pathlib import Path

from drawn import polyres_boxes
from kitmodels import kit_pnp, kit_rppd

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
BOLTZMANN_OVER_Q = 8.617333262e-5       # V/K
Q2_UNITS = 8                            # Q2 is eight pnpMPA units, Q1 one
PNP_AREA_PM2 = 1.4                      # emitter area of each unit (a=1.4p)
OUTPUT_RATIO = 5                        # each output PMOS is five times MPB (and MPC)


def rppd_ohm(l: float, w: float) -> float:
    rsh, rz, dw = kit_rppd()
    return rsh * l / (w + dw) + 2 * rz / w


def term100_legs() -> list[tuple[float, float]]:
    """(l, w) in m of each leg: current along x, width along y."""
    return polyres_boxes(GDS / "crenel_term100.gds", "crenel_term100")


def hand_rdiff() -> float:
    legs = term100_legs()
    assert len(legs) == 2 and legs[0] == legs[1], legs
    return 2 * rppd_ohm(*legs[0])


def ibias_rppd() -> dict[str, tuple[float, float]]:
    """(l, w) in m of the two rppd bodies, R0 the short one and R1 the long one."""
    gds = GDS / "crenel_ibias.gds"
    bodies = sorted((max(x, y), min(x, y)) for x, y in polyres_boxes(gds, "crenel_ibias"))
    assert len(bodies) == 2, f"{gds}: {len(bodies)} PolyRes bodies, not 2"
    return {"R0": bodies[0], "R1": bodies[1]}


def hand_iout() -> dict[str, float]:
    """iout in uA and its parts: R0 carries nf VT ln 8 (PTAT), R1 Q1's Vbe (CTAT)."""
    isat, nf = kit_pnp(PNP_AREA_PM2)
    resistance = {name: rppd_ohm(l, w) for name, (l, w) in ibias_rppd().items()}
    vt = BOLTZMANN_OVER_Q * (27 + 273.15)
    iptat = nf * vt * math.log(Q2_UNITS) / resistance["R0"]
    vbe = nf * vt * math.log(iptat / isat)
    ictat = vbe / resistance["R1"]
    return {"iout_ua": OUTPUT_RATIO * (iptat + ictat) * 1e6, "iptat_ua": iptat * 1e6,
            "ictat_ua": ictat * 1e6, "vbe_v": vbe}
