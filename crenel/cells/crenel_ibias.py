"""crenel_ibias: the V/R current reference on iovdd, a ring slice."""
from __future__ import annotations

import contextlib
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from crenel import draw
from crenel.builder import STRIP, Builder, add_polyres, nearest_on_rail
from crenel.checks.em import CurrentPaths, record_path
from crenel.frame import um
from crenel.ring import Ring

NAME = "crenel_ibias"
LEF_CLASS = "PAD INOUT"
PIN_DIRECTIONS = {"ib_rx": "OUTPUT", "ib_tx": "OUTPUT", "ib_core": "OUTPUT", "en": "INPUT"}
WIDTH_UM = 21.0
# The drawing below keeps its own x origin; the whole of it is moved by SHIFT_UM
# into the cell, between the frame's edge zones.
SHIFT_UM = 1.7

# cdl/crenel_ibias.cdl: name -> (kind, w, l, drain, gate, source)
DEVICES = {
    "MIP": ("p", 1.0, 0.45, "enb", "en", "vdd"),
    "MIN": ("n", 0.6, 0.45, "enb", "en", "iovss"),
    "ML1": ("n", 2.0, 0.45, "enhb", "en", "iovss"),
    "ML2": ("n", 2.0, 0.45, "enh", "enb", "iovss"),
    "MLP1": ("p", 0.3, 2.0, "enhb", "enh", "iovdd"),
    "MLP2": ("p", 0.3, 2.0, "enh", "enhb", "iovdd"),
    "MPA": ("p", 2.0, 2.0, "xa", "pg", "iovdd"),
    "MPB": ("p", 2.0, 2.0, "pg", "pg", "iovdd"),
    "MNA": ("n", 10.0, 1.0, "xa", "xa", "va"),
    "MNB": ("n", 10.0, 1.0, "pg", "xa", "vbt"),
    "MPC": ("p", 2.0, 2.0, "pgc", "pgc", "iovdd"),
    "MNC": ("n", 10.0, 1.0, "pgc", "xa", "vc"),
    "ME1": ("p", 0.6, 0.45, "pg", "enh", "iovdd"),
    "ME3": ("p", 0.6, 0.45, "pgc", "enh", "iovdd"),
    "ME2": ("n", 0.6, 0.45, "xa", "enhb", "iovss"),
    "MSP": ("p", 0.3, 40.0, "st", "enhb", "iovdd"),
    "MSD": ("n", 0.6, 0.45, "st", "enhb", "iovss"),
    "MPS": ("p", 0.4, 2.0, "sd", "pg", "iovdd"),
    "MND": ("n", 1.0, 1.0, "sd", "sd", "iovss"),
    "MSN": ("n", 3.0, 1.0, "st", "sd", "iovss"),
    "MSK": ("n", 0.6, 0.45, "pg", "st", "xa"),
}
# outputs: 10/2 um, five fingers of 2 um each
for _name, _drain, _gate in (
    ("MO1", "ib_rx", "pg"), ("MO2", "ib_tx", "pg"), ("MO3", "ib_core", "pg"),
    ("MC1", "ib_rx", "pgc"), ("MC2", "ib_tx", "pgc"), ("MC3", "ib_core", "pgc"),
):
    for _finger in range(5):
        DEVICES[f"{_name}.{_finger}"] = ("p", 2.0, 2.0, _drain, _gate, "iovdd")
RESISTORS = {"R0": (16.0, "vbt", "vb"), "R1": (120.0, "vc", "iovss")}   # l, bottom, top

NETS = ("ib_rx", "ib_tx", "ib_core", "en", "iovdd", "iovss", "vdd", "vss",
        "enb", "enh", "enhb", "pg", "pgc", "xa", "va", "vb", "vbt", "vc", "st", "sd")
OUTPUTS = ("ib_rx", "ib_tx", "ib_core")

# pnpMPA column: eight Q2 units with Q1 in the middle
PNP_X, PNP_Y0 = 4.0, 4.61
PNP_PITCH = 6.42          # outer pSD rings abut
Q1_INDEX = 4
VB_TAP_INDEX = 7          # the Q2 unit whose emitter also feeds R0
PNP_PARAMS = {"w": "0.7u", "l": "2u"}
# Metal1 of the PCell, from its centre: right bars of the base and collector rings
PNP_BASE_BAR_X, PNP_BASE_BAR_H = 0.915, 1.38
PNP_COLL_BAR_X, PNP_COLL_BAR_H = 2.275, 3.01

# NMOS area: core MNA, MNB, MNC (left Activ edges), start-up row below it
NMOS_X = (7.1, 9.1, 11.1)
CORE_Y = 20.5             # Activ bottom
GATE_BUS_Y = 30.75
STARTUP_X, STARTUP_Y = 7.2, 14.0
PG_LINK_Y = 18.0
TIE = (10.5, 7.5, 12.5, 9.5)                   # substrate tie, 2 x 2 um
NMOS_TGO = (6.9, 7.0, 13.8, 31.1)
# resistors: centre line and the port1 contact
R0_X, R0_Y = 9.25, 32.2
R1_X, R1_Y = 15.85, 21.5
R1_RETURN_Y = 45.0

# Metal2 trunks from the NMOS area
XA_X, ST_X, PG_X, PGC_X, SD_X, ENHB_X = 8.18, 9.84, 10.63, 11.25, 11.94, 13.5
VB_TRUNK_X = 2.4
PGC_UP_X, ENH_X, EN_X, ENB_X = 14.1, 14.7, 12.9, 9.8
# channel under the PMOS area: net, Metal1 level, trunk x, x of the Metal2 going up
CHANNEL = (("st", 52.0, ST_X, 12.5), ("sd", 53.0, SD_X, 10.07), ("pgc", 54.0, PGC_X, PGC_UP_X),
           ("pg", 55.0, PG_X, 6.86), ("xa", 60.4, XA_X, 2.1))

# PMOS area
NWELL = (1.3, 61.5, 13.3, 103.8)
PSD = (1.8, 62.5, 10.6, 95.55)
MIRROR_X, MIRROR_Y = 1.95, 63.9
PG_BUS_Y = 65.45
OUT_AX = (2.2, 5.2, 8.2)  # left Activ edge of the ib_rx, ib_tx, ib_core strings
OUT_Y = 66.1
PGC_BUS_Y = 90.75
PGC_ROW_X, PGC_ROW_Y = 2.0, 92.3
MLP_X, MLP_Y = 2.0, 95.0
MSP_X, MSP_Y = 12.5, 62.5
NTAPS = ((2.0, 62.12, 11.0, 62.42), (2.0, 96.3, 11.5, 96.6))

# level shifter NMOS and MIP in its vdd NWell
L1_X, L1_Y, L2_Y = 10.2, 128.5, 131.7
SHIFTER_TIE = (10.2, 133.3, 12.2, 133.6)
SHIFTER_TGO = (9.9, 126.7, 12.5, 133.9)
MIP_X, MIP_Y = 10.2, 167.0
VDD_NWELL = (9.55, 165.85, 12.7, 168.15)

def _pnp_y(index: int) -> float:
    return PNP_Y0 + PNP_PITCH * index


def build(ring: Ring, out_dir: Path) -> tuple[Path, draw.DrawingReport]:
    report = draw.DrawingReport(NAME)
    b = Builder(NAME, ring, report, WIDTH_UM, DEVICES, RESISTORS, NETS)
    b.paths = CurrentPaths(NAME, dx=SHIFT_UM)
    _draw_pnp_wiring(b)
    _draw_nmos(b)
    _draw_pmos(b)
    _draw_shifter(b)
    b.frame.add_rails(b.lay, b.nets, x0=-SHIFT_UM)
    report.pdkmaster("frame rails: every rail of the ring reader on Metal3 to TopMetal2, with pin shapes",
                     "crenel.frame adds them to the cell's layouter")

    ly = draw.export_pdkmaster(b.cell)
    top = ly.cell(NAME)
    _add_pnps(ly, top, report)
    add_polyres(ly, top, b.rppd_bodies, report, "R0, R1")
    top.transform(db.Trans(um(SHIFT_UM), 0))
    b.frame.draw_outline(ly, top, report)
    path = draw.write_gds(ly, out_dir / f"{NAME}.gds")
    b.paths.write(record_path(out_dir, NAME))
    return path, report


def _draw_pnp_wiring(b: Builder) -> None:
    vb_tap_y = R0_Y + 2 * b.rppd_offset(RESISTORS["R0"][0])
    for index in range(9):
        y = _pnp_y(index)
        if index == Q1_INDEX:
            b.v1("va", PNP_X, y)
            b.hline("va", b.m2, y, PNP_X, NMOS_X[0] + 0.15)
        else:
            ye = vb_tap_y if index == VB_TAP_INDEX else y
            b.v1("vb", PNP_X, ye)
            b.hline("vb", b.m2, ye, VB_TRUNK_X, PNP_X)

        # base and collector: one Metal2 pad and a Via2 to the iovss rail
        offset = 0.8 if index == VB_TAP_INDEX else -0.8
        y_rail = nearest_on_rail(b.ring, "iovss", y + offset)
        yb = min(max(y_rail, y - PNP_BASE_BAR_H + 0.2), y + PNP_BASE_BAR_H - 0.2)
        yc = min(max(y_rail, y - PNP_COLL_BAR_H + 0.15), y + PNP_COLL_BAR_H - 0.15)
        xb, xc = PNP_X + PNP_BASE_BAR_X, PNP_X + PNP_COLL_BAR_X
        b.v1("iovss", xb, yb)
        b.v1("iovss", xc, yc)
        b.wire("iovss", b.m2, xb - 0.1, min(yb, yc) - 0.145, xc + 0.1, max(yb, yc) + 0.145)
        b.rail_vias("iovss", (xb + xc) / 2, yc, yc)
    b.vline("vb", b.m2, VB_TRUNK_X, _pnp_y(0), _pnp_y(8))
    b.report.pdkmaster("Via1, Metal2 and Via2 over the pnpMPA pin positions: emitters to va and vb, "
                       "base and collector rings to the iovss rail")


def _draw_nmos(b: Builder) -> None:
    m1, m2, poly = b.m1, b.m2, b.poly

    # core: MNA, MNB, MNC side by side, gates on the xa bus above
    core = {}
    for name, start, x in (("MNA", "va", NMOS_X[0]), ("MNB", "vbt", NMOS_X[1]), ("MNC", "pgc", NMOS_X[2])):
        core[name] = b.row(start, [name], x, CORE_Y + 5.0)
    gx = [core[n].gates[n].center.x for n in core]
    for x in gx:
        b.poly_contact("xa", x, GATE_BUS_Y, along="x")
        b.wire("xa", poly, x - 0.15, CORE_Y + 10.0, x + 0.15, GATE_BUS_Y)
    b.hline("xa", m1, GATE_BUS_Y, gx[0], gx[2], w=0.26)
    drain = core["MNA"].strips[1]
    b.wire("xa", m1, drain.m1.left, drain.m1.top - 0.1, drain.m1.right, GATE_BUS_Y)
    mna_s, mnb_s, mnb_d = core["MNA"].strips[0], core["MNB"].strips[0], core["MNB"].strips[1]
    mnc_s = core["MNC"].strips[1]
    b.v1("va", mna_s.x, _pnp_y(Q1_INDEX))

    # start-up row: pg [MSK] xa [ME2] iovss [MSD] st [MSN] iovss [MND] sd
    su = b.row("pg", ["MSK", "ME2", "MSD", "MSN", "MND"], STARTUP_X, STARTUP_Y)
    c, g = su.strips, su.gates
    # MSK gate (st) below, to the st diffusion
    msk = g["MSK"]
    y = STARTUP_Y - 0.55
    b.poly_contact("st", msk.center.x, y, along="x")
    b.wire("st", poly, msk.left, y, msk.right, msk.bottom + 0.01)
    b.path("st", m1, [(msk.center.x, y), (c[3].x, y), (c[3].x, c[3].m1.bottom + 0.05)], w=0.16)
    b.v1("st", c[3].x, c[3].y)
    # ME2 and MSD gates (enhb) joined above
    enhb_y = STARTUP_Y + 0.85
    me2, msd = g["ME2"], g["MSD"]
    for gate in (me2, msd):
        b.wire("enhb", poly, gate.left, gate.top - 0.01, gate.right, enhb_y + 0.15)
    b.wire("enhb", poly, me2.left, enhb_y - 0.15, msd.right, enhb_y + 0.15)
    b.poly_contact("enhb", c[2].x, enhb_y, along="x")
    b.hline("enhb", m1, enhb_y, c[2].x, ENHB_X, w=0.2)
    b.v1("enhb", ENHB_X, enhb_y, along="x")
    # MSN and MND gates (sd) joined below, to the sd diffusion
    sd_y = STARTUP_Y - 1.95
    msn, mnd = g["MSN"], g["MND"]
    b.wire("sd", poly, msn.left, sd_y - 0.15, mnd.right, sd_y + 0.15)
    for gate in (msn, mnd):
        b.wire("sd", poly, gate.left, sd_y - 0.15, gate.right, gate.bottom + 0.01)
    b.poly_contact("sd", SD_X, sd_y, along="x")
    b.path("sd", m1, [(SD_X, sd_y), (c[5].x, sd_y), (c[5].x, c[5].m1.bottom + 0.05)], w=0.2)
    b.v1("sd", SD_X, sd_y)
    # pg diffusion to MNB's drain, under the core
    b.path("pg", m1, [(c[0].x, c[0].m1.top - 0.05), (c[0].x, PG_LINK_Y), (mnb_d.x, PG_LINK_Y),
                      (mnb_d.x, mnb_d.m1.bottom + 0.05)], w=0.2)
    # xa diffusion up to the gate bus
    b.v1("xa", c[1].x, c[1].y)
    b.v1("xa", XA_X, GATE_BUS_Y, along="x")
    for i in (2, 4):
        b.stack("iovss", c[i].x, c[i].y)

    # R0 above the core: vbt from MNB's source, vb from the Q2 unit beside its top
    r0_top = b.place_rppd("R0", R0_X, R0_Y)
    b.v1("vbt", mnb_s.x, 30.0)
    b.v1("vbt", R0_X, R0_Y)
    b.vline("vbt", m2, R0_X, 30.0, R0_Y, w=0.2)
    b.hline("vb", m2, r0_top, PNP_X, 6.9)
    b.v1("vb", 6.9, r0_top, along="x")
    b.hline("vb", m1, r0_top, 6.9, R0_X, w=0.26)
    # R1 along the right side: vc at the bottom, iovss at the top
    r1_top = b.place_rppd("R1", R1_X, R1_Y)
    b.hline("vc", m1, R1_Y, mnc_s.x, R1_X, w=0.26)
    # R1's return also runs down to the lower iovss band: inside the cell the
    # two bands meet only through the ring, and the outputs follow R1's ground
    b.v1("iovss", R1_X, r1_top)
    b.vline("iovss", m2, R1_X, R1_RETURN_Y, r1_top, w=0.3)
    b.rail_vias("iovss", R1_X, R1_RETURN_Y, r1_top)
    b.report.pdkmaster("Rppd R0 (0.5 x 16 um) and R1 (0.5 x 120 um) with their contacts")

    # trunks up to the channel, Metal1 across it, Metal2 on to the PMOS area
    b.v1("pg", PG_X, 30.0)
    b.v1("pgc", PGC_X, 30.0)
    trunk_bottom = {"xa": c[1].y, "st": c[3].y, "pg": 30.0, "pgc": 30.0, "sd": sd_y}
    for net, y, x0, x1 in CHANNEL:
        b.vline(net, m2, x0, trunk_bottom[net], y)
        b.v1(net, x0, y, along="x")
        b.v1(net, x1, y, along="x")
        b.hline(net, m1, y, x0, x1, w=0.26)
    b.vline("enhb", m2, ENHB_X, enhb_y, L1_Y + 0.3)

    # substrate tie; the NMOS sources and the pnp collector rings tie the
    # substrate to iovss too, so the CDL puts every body on iovss
    b.tap("iovss", TIE, "p")
    box = b.rect(*TIE)
    b.stack("iovss", box.center.x, box.center.y)

    b.portless(b.tgo, *NMOS_TGO)
    b.report.pdkmaster("NMOS core MNA, MNB, MNC and the start-up row MSK, ME2, MSD, MSN, MND "
                       "(sg13g2_hv_nmos, Cont, ThickGateOx box); substrate tie "
                       "(Activ, pSD, Cont)")


def _draw_pmos(b: Builder) -> None:
    m1, m2, poly = b.m1, b.m2, b.poly
    b.wire("iovdd", b.nwell, *NWELL)
    b.portless(b.tgo, *NWELL)
    b.portless(b.psd, *PSD)
    for box in NTAPS:
        b.tap("iovdd", box, "n")
    for x in (4.6, 7.6, 10.6):
        b.stack("iovdd", x, (NTAPS[1][1] + NTAPS[1][3]) / 2)
    ntap_y = (NTAPS[0][1] + NTAPS[0][3]) / 2
    ends = {"st": MSP_Y + STRIP / 2, "pgc": PGC_BUS_Y}
    for net, y, _, x in CHANNEL:
        b.vline(net, m2, x, y, ends.get(net, MIRROR_Y))

    # mirror row: xa [MPA] iovdd [MPB] pg [ME1] iovdd [MPS] sd, gates on the pg bus above
    mir = b.row("xa", ["MPA", "MPB", "ME1", "MPS"], MIRROR_X, MIRROR_Y)
    c, g = mir.strips, mir.gates
    for i in (0, 2, 4):
        b.v1(c[i].net, c[i].x, c[i].y)
    for i in (1, 3):
        b.vline("iovdd", m1, c[i].x, ntap_y, c[i].m1.bottom + 0.05, w=0.16)
    b.wire("pg", poly, OUT_AX[0] - 0.48, PG_BUS_Y - 0.15, g["MPS"].right, PG_BUS_Y + 0.15)
    for name in ("MPA", "MPB", "MPS"):
        b.wire("pg", poly, g[name].left, g[name].top - 0.01, g[name].right, PG_BUS_Y)
    b.poly_contact("pg", c[2].x, PG_BUS_Y)
    b.vline("pg", m1, c[2].x, c[2].m1.top - 0.05, PG_BUS_Y, w=0.16)
    y = MIRROR_Y + 0.52
    b.gate_to_metal1("enh", g["ME1"], y, ENH_X, w=0.2)
    b.vline("enh", m2, ENH_X, y, L2_Y)
    b.report.pdkmaster("PMOS area: NWell, ThickGateOx and pSD boxes and NWell ties; mirror row "
                       "MPA, MPB, ME1, MPS (sg13g2_hv_pmos) with the pg gate bus")

    # output strings: five MO fingers on pg, then five MC fingers on pgc; a GatPoly
    # spine on the left joins each group to its bus
    for k, (ax, out) in enumerate(zip(OUT_AX, OUTPUTS)):
        names = [f"MO{k + 1}.{i}" for i in range(5)] + [f"MC{k + 1}.{i}" for i in range(5)]
        row = b.row("iovdd", names, ax + 1.0, OUT_Y, vertical=True)
        b.wire("pg", poly, ax - 0.48, PG_BUS_Y - 0.15, ax - 0.18, row.gates[names[4]].top)
        b.wire("pgc", poly, ax - 0.48, row.gates[names[5]].bottom, ax - 0.18, PGC_BUS_Y + 0.15)
        sources = [s for s in row.strips if s.net == "iovdd"]
        drains = [s for s in row.strips if s.net == out]
        bar = ax + 2.35
        for s in sources:
            b.wire("iovdd", m1, s.m1.right - 0.05, s.y - 0.08, bar + 0.15, s.y + 0.08)
            if nearest_on_rail(b.ring, "iovdd", s.y) == s.y:
                b.stack("iovdd", bar, s.y)
        b.vline("iovdd", m1, bar, ntap_y if k == 0 else sources[0].y, sources[-1].y, w=0.3)
        for s in drains:
            b.v1(out, s.x, s.y, along="x")
        x = drains[0].x
        b.wire(out, m2, x - 0.15, drains[0].y - 0.15, x + 0.15, b.ring.height)
        b.wire(out, m2, x - 0.15, b.ring.height - 2.0, x + 0.15, b.ring.height, pin=True)
        b.frame.add_stub(b.lay, b.nets[out], x)
        # the output's whole current: the strap above the last drain
        b.paths.metal(out, "Metal2", (x - 0.15, max(s.y for s in drains), x + 0.15, b.ring.height), "y",
                      "strap, last drain to top edge")
    b.wire("pgc", poly, OUT_AX[0] - 0.48, PGC_BUS_Y - 0.15, 10.95, PGC_BUS_Y + 0.15)
    b.poly_contact("pgc", 10.8, PGC_BUS_Y, along="x")
    b.hline("pgc", m1, PGC_BUS_Y, 10.8, PGC_UP_X, w=0.16)
    b.v1("pgc", PGC_UP_X, PGC_BUS_Y, along="x")
    b.report.pdkmaster("output strings MO1-3 and MC1-3 (sg13g2_hv_pmos, 2/2 um fingers) with GatPoly "
                       "spines and buses; Metal2 straps ib_rx, ib_tx, ib_core to the top edge, with Metal2.pin "
                       "and a Via2 and Metal3 stub with Metal3.pin")

    # pgc row: pgc [MPC] iovdd [ME3] pgc, MPC's gate on the pgc bus below
    pr = b.row("pgc", ["MPC", "ME3"], PGC_ROW_X, PGC_ROW_Y)
    c, g = pr.strips, pr.gates
    b.wire("pgc", poly, g["MPC"].left, PGC_BUS_Y, g["MPC"].right, g["MPC"].bottom + 0.01)
    b.poly_contact("pgc", c[0].x, PGC_BUS_Y)
    b.vline("pgc", m1, c[0].x, PGC_BUS_Y, c[0].m1.bottom + 0.05, w=0.16)
    y = 93.7
    b.path("pgc", m1, [(c[0].x, c[0].m1.top - 0.05), (c[0].x, y), (c[2].x, y),
                       (c[2].x, c[2].m1.top - 0.05)], w=0.2)
    me3 = g["ME3"]
    y = PGC_ROW_Y - 0.52
    b.wire("enh", poly, me3.left, y, me3.right, me3.bottom + 0.01)
    b.poly_contact("enh", me3.center.x, y, along="x")
    b.hline("enh", m1, y, me3.center.x, ENH_X, w=0.16)
    b.v1("enh", ENH_X, y, along="x")
    b.v1("iovdd", c[1].x, c[1].y)

    # latch PMOS: enhb [MLP1] iovdd [MLP2] enh
    lp = b.row("enhb", ["MLP1", "MLP2"], MLP_X, MLP_Y)
    c, g = lp.strips, lp.gates
    b.v1("iovdd", c[1].x, c[1].y)
    b.vline("iovdd", m2, c[1].x, PGC_ROW_Y, MLP_Y)
    b.rail_vias("iovdd", c[1].x, PGC_ROW_Y, MLP_Y)
    mlp1, mlp2 = g["MLP1"], g["MLP2"]
    y = MLP_Y - 0.5
    b.wire("enh", poly, mlp1.left, y, mlp1.right, mlp1.bottom + 0.01)
    b.poly_contact("enh", mlp1.center.x, y, along="x")
    b.path("enh", m1, [(mlp1.center.x, y), (c[2].x, y), (c[2].x, c[2].m1.bottom + 0.05)], w=0.16)
    b.hline("enh", m1, MLP_Y, c[2].x, ENH_X, w=0.2)
    b.v1("enh", ENH_X, MLP_Y, along="x")
    y = MLP_Y + 0.5
    b.wire("enhb", poly, mlp2.left, mlp2.top - 0.01, mlp2.right, y)
    b.poly_contact("enhb", mlp2.center.x, y, along="x")
    b.vline("enhb", m1, c[0].x, c[0].m1.top - 0.05, y, w=0.16)
    b.hline("enhb", m1, y, c[0].x, ENHB_X, w=0.16)
    b.v1("enhb", ENHB_X, y, along="x")

    # MSP: st at the bottom, iovdd at the top, gate (enhb) contacted on the right
    sp = b.row("st", ["MSP"], MSP_X, MSP_Y, vertical=True)
    c, g = sp.strips, sp.gates
    b.v1("st", c[0].x, c[0].y, along="x")
    b.stack("iovdd", c[1].x, c[1].y)
    x = g["MSP"].right + 0.04
    b.poly_contact("enhb", x, 70.0, along="x")
    b.hline("enhb", m1, 70.0, x, ENHB_X, w=0.16)
    b.v1("enhb", ENHB_X, 70.0, along="x")
    b.report.pdkmaster("pgc row MPC, ME3; latch PMOS MLP1, MLP2; start-up PMOS MSP (sg13g2_hv_pmos)")


def _draw_shifter(b: Builder) -> None:
    m1, m2, poly = b.m1, b.m2, b.poly
    l1 = b.row("enb", ["MIN", "ML1"], L1_X, L1_Y)
    l2 = b.row("iovss", ["ML2"], L1_X, L2_Y)
    c1, g1 = l1.strips, l1.gates
    c2, g2 = l2.strips, l2.gates
    # en: MIN and ML1 gates joined below, strap to the top edge
    y = L1_Y - 1.45
    mn, ml = g1["MIN"], g1["ML1"]
    b.wire("en", poly, mn.left, y - 0.15, ml.right, y + 0.15)
    for gate in (mn, ml):
        b.wire("en", poly, gate.left, y, gate.right, gate.bottom + 0.01)
    b.poly_contact("en", mn.center.x, y, along="x")
    b.hline("en", m1, y, mn.center.x, EN_X, w=0.16)
    b.v1("en", EN_X, y, along="x")
    b.wire("en", m2, EN_X - 0.15, y - 0.15, EN_X + 0.15, b.ring.height)
    b.wire("en", m2, EN_X - 0.15, b.ring.height - 2.0, EN_X + 0.15, b.ring.height, pin=True)
    b.frame.add_stub(b.lay, b.nets["en"], EN_X)
    # enb: ML2 gate below, MIN's drain, up to MIP
    ml2 = g2["ML2"]
    y = L2_Y - 1.28
    b.wire("enb", poly, ml2.left, y, ml2.right, ml2.bottom + 0.01)
    b.poly_contact("enb", ml2.center.x, y, along="x")
    b.hline("enb", m1, y, ENB_X, ml2.center.x, w=0.16)
    b.vline("enb", m1, c1[0].x, c1[0].m1.top - 0.05, y, w=0.16)
    b.v1("enb", ENB_X, y, along="x")
    b.vline("enb", m2, ENB_X, y, MIP_Y)
    # drains of ML1 (enhb) and ML2 (enh) to their trunks
    b.hline("enhb", m1, L1_Y + 0.3, c1[2].x, ENHB_X, w=0.2)
    b.v1("enhb", ENHB_X, L1_Y + 0.3, along="x")
    b.hline("enh", m1, L2_Y, c2[1].x, ENH_X, w=0.2)
    b.v1("enh", ENH_X, L2_Y, along="x")
    b.stack("iovss", c1[1].x, c1[1].y)
    b.stack("iovss", c2[0].x, c2[0].y)
    b.tap("iovss", SHIFTER_TIE, "p")
    b.stack("iovss", (SHIFTER_TIE[0] + SHIFTER_TIE[2]) / 2, (SHIFTER_TIE[1] + SHIFTER_TIE[3]) / 2)
    b.portless(b.tgo, *SHIFTER_TGO)
    b.report.pdkmaster("level shifter NMOS MIN, ML1, ML2 (sg13g2_hv_nmos) and their substrate tie; "
                       "Metal2 strap en to the top edge, with Metal2.pin and a Via2 and Metal3 stub with Metal3.pin")

    # MIP in an NWell of its own on vdd
    b.wire("vdd", b.nwell, *VDD_NWELL)
    b.portless(b.tgo, *VDD_NWELL)
    mp = b.row("enb", ["MIP"], MIP_X, MIP_Y)
    c, g = mp.strips, mp.gates
    b.v1("enb", c[0].x, c[0].y)
    b.hline("enb", m2, MIP_Y, ENB_X, c[0].x)
    b.tap("vdd", (11.75, MIP_Y - 0.5, 12.05, MIP_Y + 0.5), "n")
    b.hline("vdd", m1, MIP_Y, c[1].x, 11.9, w=0.2)
    b.stack("vdd", c[1].x, c[1].y)
    b.gate_to_metal1("en", g["MIP"], MIP_Y + 0.75, EN_X, w=0.16)
    b.report.pdkmaster("MIP (sg13g2_hv_pmos) in an NWell on vdd, with its NWell tie")


@contextlib.contextmanager
def _kit_messages():
    """The kit's PCell library warns, once a PCell module, that psutil is
    missing, through KLayout's logger at the C level; such lines are dropped
    from file descriptors 1 and 2 and every other line is passed on."""
    saved = []
    for fd, stream in ((1, sys.stdout), (2, sys.stderr)):
        stream.flush()
        log = tempfile.TemporaryFile(mode="w+b")
        saved.append((fd, stream, os.dup(fd), log))
        os.dup2(log.fileno(), fd)
    try:
        yield
    finally:
        for fd, stream, old, log in saved:
            os.dup2(old, fd)
            os.close(old)
            log.seek(0)
            for line in log.read().decode(errors="replace").splitlines():
                if "psutil" not in line:
                    print(line, file=stream)
            log.close()


def _load_kit_pcells() -> None:
    """Register the kit's SG13_dev PCell library in this process."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    # the library's own path, so KLAYOUT_PATH need not be set
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401


def _add_pnps(ly: db.Layout, top: db.Cell, report: draw.DrawingReport) -> None:
    ly.technology_name = "sg13g2"
    with _kit_messages():
        _load_kit_pcells()
        pcell = ly.create_cell("pnpMPA", "SG13_dev", PNP_PARAMS)
    if pcell is None:
        raise RuntimeError("the kit's SG13_dev library has no pnpMPA PCell")
    for index in range(9):
        top.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(um(PNP_X), um(_pnp_y(index))))))
    top.flatten(-1, True)
    report.fallback(
        "pnpMPA Q1 and Q2 (nine units in a column): the kit's SG13_dev PCell, w=0.7u l=2u, flattened",
        "the technology of c4m-pdk-ihpsg13g2 has no bipolar primitive; PDKMaster draws "
        "the Via1, Metal2 and Via2 wiring over the PCell's pin positions",
    )
