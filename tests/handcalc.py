"""Hand calculations from the drawn layout and the kit's models, at typ and 27 C."""
from __future__ import annotations

import math
from pathlib import Path

from drawn import gate_boxes, polyres_boxes
from kitmodels import kit_pnp, kit_psp, kit_rppd

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
BOLTZMANN_OVER_Q = 8.617333262e-5       # V/K
Q = 1.602176634e-19                     # C
EPS0 = 8.8541878128e-12                 # F/m
EPS_SI = 11.8 * EPS0                    # PSP's EPSRSI
NI = 1.0e16                             # intrinsic carriers at 300 K, per m3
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


# crenel_clamp33
VDDIO = 3.3
CLAMP33_LEGS = 32
CLAMP_W, CLAMP_L = 2016e-6, 0.45e-6     # MCL
MN3_W, MN3_L = 0.3e-6, 3e-6
CLAMP_OFF = 0.1                         # ton ends at 10% of the clamp's peak current
# MP1 is twice as wide as MN1, which about makes up for the holes' lower mobility
# (the kit's uo: 0.047 m2/Vs for the HV NMOS, 0.018 for the HV PMOS), so we take
# MP1/MN1 to switch at half the rail.
SWITCH_FRACTION = 0.5


def clamp33_rc() -> tuple[float, float]:
    """R0 in ohm from the drawn rppd legs, and MCAP's drawn gate area in m2."""
    gds = GDS / "crenel_clamp33.gds"
    legs = [(max(x, y), min(x, y)) for x, y in polyres_boxes(gds, "crenel_clamp33")]
    assert len(legs) == CLAMP33_LEGS, f"{gds}: {len(legs)} PolyRes bodies, not {CLAMP33_LEGS}"
    # MCAP is the only gate longer than 1 um both ways
    caps = [x * y for x, y in gate_boxes(gds, "crenel_clamp33") if min(x, y) > 1e-6]
    assert len(caps) == 1, f"{gds}: {len(caps)} gates over 1 um both ways, not 1"
    return sum(rppd_ohm(l, w) for l, w in legs), caps[0]


def hv_nmos() -> dict[str, float]:
    """sg13_hv_nmos at mos_tt and 27 C, long channel, no body bias: oxide capacitance (F/m2),
    threshold, body factor and zero-field mobility."""
    # toxo is the HV oxide's thickness, 7.4256 nm: 4.65 fF/um2 at epsroxo 3.9
    p = kit_psp("hv_nmos", ["toxo", "epsroxo", "vfbo", "nsubo", "uo"])
    cox = p["epsroxo"] * EPS0 / p["toxo"]
    phi = 2 * BOLTZMANN_OVER_Q * (27 + 273.15) * math.log(p["nsubo"] / NI)
    depletion = math.sqrt(2 * Q * EPS_SI * p["nsubo"] * phi) / cox
    return {"cox": cox, "vt": p["vfbo"] + phi + depletion, "body": 1 + depletion / (2 * phi), "uo": p["uo"]}


def hand_ton() -> dict[str, float]:
    """ton in us and its parts: trig charging to MP1/MN1's threshold, then MCL's gate falling through MN3."""
    resistance, area = clamp33_rc()
    nmos = hv_nmos()
    cox, vt = nmos["cox"], nmos["vt"]
    cap = cox * area
    # MCAP holds next to no charge below its threshold, so trig gets there almost at once
    # and charges through R0 from there.
    switch = resistance * cap * math.log((VDDIO - vt) / (VDDIO * (1 - SWITCH_FRACTION)))

    # MN3 pulls MCL's gate down at its saturation current (square law) until MCL, by the
    # square law too, carries a tenth of its current at the full rail. In saturation MCL's
    # gate holds two thirds of the channel's charge and the two overlaps, about its whole area.
    gate_cap = cox * CLAMP_W * CLAMP_L
    gate_off = vt + math.sqrt(CLAMP_OFF) * (VDDIO - vt)
    mn3 = nmos["uo"] * cox * MN3_W / MN3_L * (VDDIO - vt) ** 2 / (2 * nmos["body"])
    fall = gate_cap * (VDDIO - gate_off) / mn3
    return {"ton_us": (switch + fall) * 1e6, "switch_us": switch * 1e6, "fall_us": fall * 1e6,
            "r_ohm": resistance, "c_f": cap, "vt_v": vt, "gate_cap_f": gate_cap, "gate_off_v": gate_off,
            "mn3_a": mn3}
