"""crenel_clamp33: the RC-triggered iovdd-iovss rail clamp, a ring slice."""
from __future__ import annotations

from pathlib import Path

from crenel import draw
from crenel.builder import RPPD_W_UM, SD_PITCH, STRIP, Builder, add_polyres, rail_bands
from crenel.checks.em import CurrentPaths, record_path
from crenel.ring import Ring

NAME = "crenel_clamp33"
LEF_CLASS = "PAD SPACER"
PIN_DIRECTIONS: dict[str, str] = {}
WIDTH_UM = 28.0

# Clamp: 24 fingers of 84 um between the iovss rail (sources) and the iovdd
# rails (drains), gates joined by a GatPoly bar below the fingers.
CLAMP_FINGERS = 24
CLAMP_W, CLAMP_L = 84.0, 0.45
CLAMP_Y0 = 38.0                       # Activ bottom
GATE_BAR_Y = 37.3                     # centre of the GatPoly bar and its Metal1
RING_W = 0.36                         # ptap1 guard ring
XC = WIDTH_UM / 2                     # x positions below are taken from the centre line
RING_BOX = (XC - 10.85, 36.4, XC + 10.85, 122.96)
PITCH = CLAMP_L + 2 * SD_PITCH
CLAMP_X0 = XC - (CLAMP_FINGERS * PITCH + STRIP) / 2
VIA_PITCH = 0.7                       # Via1 along the strips, Via2 onto the rails

# Trigger resistor: rppd legs standing above the clamp, in series, joined
# alternately at the top and at the bottom.
LEGS = 32
LEG_L = 54.4
LEG_PITCH = 0.68                      # Rppd.a and Gat.b
LEG_X0 = XC - (LEGS - 1) * LEG_PITCH / 2
LEG_PORT1_Y = 124.0                   # the lower heads' contacts

# Capacitor and inverter chain below the clamp
CAP_W, CAP_L = 20.0, 10.0
CAP_Y0 = 8.0
TIE_BOX = (XC - 10.0, 19.4, XC + 10.0, 19.76)    # substrate tie between the capacitor and the NMOS
PMOS_X0, PMOS_YC = XC - 10.0, 30.62
NMOS_YC = 22.5
MN3_X0 = XC - 9.0
CHAIN_SOURCE_Y = 26.25                # Metal1 bar of the PMOS sources
CHAIN_DRAIN_Y = 35.35                 # Metal1 bar of MP3's drains
N2_BAR_Y = 25.75                      # GatPoly bar of MP3 and MN3
N1_BAR_Y = 25.15                      # GatPoly bar of MP2 and MN2
TRIG_CONTACT_Y = 24.2
CAP_CONTACT_Y = (9.0, 18.0)
NWELL_BOX = (XC - 10.62, 26.0, XC + 5.4, 35.75)
NTAP_BOX = (XC + 4.4, 27.0, XC + 4.76, 34.0)
TGO_BOX = (XC - 11.15, 0.7, XC + 11.15, 123.26)
# Metal2 channels beside the resistor's ends, over the guard ring's sides: iovdd down
# to the PMOS, trig down to the capacitor
IOVDD_X = LEG_X0 - 0.13
TRIG_X = LEG_X0 + (LEGS - 1) * LEG_PITCH + 0.13
# Every iovss connection below the clamp goes up to the iovss rail above it
# (34.5 to 60 um), which the clamp's sources use: tied to the lower rail as well,
# the two rails would be one piece through the substrate, and the extraction
# would return the clamp's current through the ties.
STRAP_X = (XC - 4.5, XC + 7.0)         # Metal2 straps from the capacitor and the tie to the ring
NMOS_RAIL_Y = 35.0                      # Via2 of the NMOS sources onto that rail

# cdl/crenel_clamp33.cdl: name -> (kind, w, l, drain, gate, source)
DEVICES = {f"MCL.{i}": ("n", CLAMP_W, CLAMP_L, "iovdd", "gate", "iovss") for i in range(CLAMP_FINGERS)}
DEVICES["MCAP"] = ("n", CAP_W, CAP_L, "iovss", "trig", "iovss")
DEVICES.update({f"MP3.{i}": ("p", 8.0, 0.45, "gate", "n2", "iovdd") for i in range(12)})
DEVICES.update({f"MP2.{i}": ("p", 8.0, 0.45, "n2", "n1", "iovdd") for i in range(2)})
DEVICES["MP1"] = ("p", 4.0, 0.45, "n1", "trig", "iovdd")
DEVICES["MN3"] = ("n", 0.3, 3.0, "gate", "n2", "iovss")
DEVICES.update({f"MN2.{i}": ("n", 4.0, 0.45, "n2", "n1", "iovss") for i in range(2)})
DEVICES["MN1"] = ("n", 2.0, 0.45, "n1", "trig", "iovss")
_NODES = ["iovdd"] + [f"r{i}" for i in range(1, LEGS)] + ["trig"]
RESISTORS = {f"R{i}": (LEG_L, _NODES[i], _NODES[i + 1]) for i in range(LEGS)}
NETS = ("iovdd", "iovss", "vdd", "vss", "trig", "n1", "n2", "gate", *_NODES[1:-1])


def build(ring: Ring, out_dir: Path) -> tuple[Path, draw.DrawingReport]:
    report = draw.DrawingReport(NAME)
    b = Builder(NAME, ring, report, WIDTH_UM, DEVICES, RESISTORS, NETS)
    b.paths = CurrentPaths(NAME)
    _draw_clamp(b)
    _draw_ring(b)
    _draw_resistor(b)
    _draw_cap(b)
    _draw_chain(b)
    b.portless(b.tgo, *TGO_BOX)
    report.pdkmaster("one ThickGateOx box over the clamp, the capacitor and the inverter chain")
    b.frame.add_rails(b.lay, b.nets)
    report.pdkmaster("frame rails: every rail of the ring reader on Metal3 to TopMetal2, with pin shapes",
                     "crenel.frame adds them to the cell's layouter")

    ly = draw.export_pdkmaster(b.cell)
    top = ly.cell(NAME)
    add_polyres(ly, top, b.rppd_bodies, report, "R0 to R31")
    b.frame.draw_outline(ly, top, report)
    path = draw.write_gds(ly, out_dir / f"{NAME}.gds")
    b.paths.write(record_path(out_dir, NAME))
    return path, report


def _strip_column(b: Builder, net: str, x: float, y0: float, y1: float) -> None:
    """Metal1, a Via1 column and a Metal2 strap along a contacted strip."""
    b.wire(net, b.m1, x - 0.15, y0, x + 0.15, y1)
    b.lay.add_wire(net=b.nets[net], wire=b.via1, x=x, y=(y0 + y1) / 2,
                   bottom_width=0.3, bottom_height=y1 - y0, space=VIA_PITCH - b.via1.width,
                   top_width=0.5, top_height=y1 - y0)
    b.wire(net, b.m2, x - 0.25, y0, x + 0.25, y1)


def _draw_clamp(b: Builder) -> None:
    names = [f"MCL.{i}" for i in range(CLAMP_FINGERS)]
    row = b.row("iovss", names, CLAMP_X0, CLAMP_Y0 + CLAMP_W / 2)
    y0, y1 = CLAMP_Y0 + 0.1, CLAMP_Y0 + CLAMP_W - 0.1
    for strip in row.strips:
        _strip_column(b, strip.net, strip.x, y0, y1)
        b.rail_vias(strip.net, strip.x, y0 + 0.3, y1 - 0.3, pitch=VIA_PITCH)
    b.report.pdkmaster(f"clamp NMOS MCL, {CLAMP_FINGERS} fingers of {CLAMP_W:g}/{CLAMP_L} um (sg13g2_hv_nmos); "
                       "Metal1, Via1 and Metal2 along each strip, Via2 onto the iovdd and iovss rails")

    # gates joined below the fingers
    gates = [row.gates[n] for n in names]
    bar = (GATE_BAR_Y - 0.2, GATE_BAR_Y + 0.2)
    for gate in gates:
        b.wire("gate", b.poly, gate.left, bar[0], gate.right, gate.bottom + 0.01)
        b.poly_contact("gate", gate.center.x, GATE_BAR_Y, along="x")
    b.wire("gate", b.poly, gates[0].left, bar[0], gates[-1].right, bar[1])
    b.hline("gate", b.m1, GATE_BAR_Y, gates[0].center.x, gates[-1].center.x, w=0.3)
    b.gate_x = [g.center.x for g in gates]

    # current paths: the rails to one drain and one source strip, each path
    # judged as if that strip carried the whole current
    for net, strip in (("iovdd", row.strips[1]), ("iovss", row.strips[0])):
        lo, hi = max(band for band in rail_bands(b.ring, net) if band[0] < y1)
        b.paths.metal(net, "Metal3", (0.0, lo - 0.35, WIDTH_UM, hi + 0.35), "x", f"{net} rail over the clamp")
        column = (strip.x - 0.25, max(lo, y0), strip.x + 0.25, min(hi, y1))
        b.paths.cuts(net, "Via2", column, f"Via2 from the {net} rail to one strip")
        b.paths.metal(net, "Metal2", (strip.x - 0.25, y0, strip.x + 0.25, y1), "y", "strap along the strip")
        b.paths.cuts(net, "Via1", (strip.x - 0.25, y0, strip.x + 0.25, y1), "Via1 along the strip")
        b.paths.metal(net, "Metal1", (strip.x - 0.15, y0, strip.x + 0.15, y1), "y", "Metal1 along the strip")
        b.paths.cuts(net, "Cont", (strip.x - 0.15, y0 - 0.1, strip.x + 0.15, y1 + 0.1), "Cont on the strip")


def _draw_ring(b: Builder) -> None:
    left, bottom, right, top = RING_BOX
    w = RING_W
    sides = [(left, bottom, right, bottom + w), (left, top - w, right, top),
             (left, bottom + w + 0.2, left + w, top - w - 0.2), (right - w, bottom + w + 0.2, right, top - w - 0.2)]
    for box in sides:
        b.tap("iovss", box, "p")
    # the whole ring on Activ and Metal1, closed at the corners where the contact rows stop
    for box in sides[:2] + [(left, bottom, left + w, top), (right - w, bottom, right, top)]:
        b.lay.add_wire(net=b.nets["iovss"], wire=b.activ, implant=b.psd, oxide=b.tgo, shape=b.rect(*box))
        b.wire("iovss", b.m1, *box)
        # the ptap1 marker, as the kit's ptap1 cell draws it over its tie
        b.lay.add_portless(prim=b.prims["Substrate"], shape=b.rect(*box))
    # its bottom side lies on the iovss rail of 34.5 to 60 um: Via1 and Via2 up to it
    for x in STRAP_X:
        b.stack("iovss", x, bottom + w / 2)
    b.report.pdkmaster("closed ptap1 guard ring around the clamp (Activ, pSD, Cont, Metal1, Substrate), "
                       "tied to the iovss rail through Via1 and Via2 on its bottom side")


def _draw_resistor(b: Builder) -> None:
    geo = b.geo
    offset = b.rppd_offset(LEG_L)
    y_bottom, y_top = LEG_PORT1_Y, LEG_PORT1_Y + 2 * offset
    for i in range(LEGS):
        x = LEG_X0 + i * LEG_PITCH
        # odd legs turned over, so that each leg's port2 meets the next leg's port1
        rotation = geo.Rotation.R180 if i % 2 else geo.Rotation.R0
        b.lay.place(b.insts[f"R{i}"], x=x, y=y_bottom + offset, rotation=rotation)
        b.rppd_bodies.append((x, y_bottom + offset, LEG_L))
    for i in range(LEGS - 1):
        y = y_top if i % 2 == 0 else y_bottom
        b.hline(_NODES[i + 1], b.m1, y, LEG_X0 + i * LEG_PITCH, LEG_X0 + (i + 1) * LEG_PITCH, w=0.26)
    b.report.pdkmaster(f"trigger resistor: {LEGS} Rppd legs of {RPPD_W_UM} x {LEG_L:g} um in series, "
                       "joined on Metal1")

    # iovdd end down the left channel to the rail, trig end down the right channel
    x_last = LEG_X0 + (LEGS - 1) * LEG_PITCH
    trig_y = y_top if LEGS % 2 else y_bottom
    b.hline("iovdd", b.m1, y_bottom, IOVDD_X, LEG_X0, w=0.26)
    b.v1("iovdd", IOVDD_X, y_bottom, along="x")
    b.hline("trig", b.m1, trig_y, x_last, TRIG_X, w=0.26)
    b.v1("trig", TRIG_X, trig_y, along="x")
    b.vline("iovdd", b.m2, IOVDD_X, CHAIN_SOURCE_Y, y_bottom)
    b.rail_vias("iovdd", IOVDD_X, CHAIN_SOURCE_Y, y_bottom)
    b.vline("trig", b.m2, TRIG_X, CAP_CONTACT_Y[0], trig_y)
    b.report.pdkmaster("Metal2 over the guard ring's sides: iovdd from the rail to the resistor and the "
                       "PMOS, trig from the resistor to the capacitor and the first inverter")


def _draw_cap(b: Builder) -> None:
    row = b.row("iovss", ["MCAP"], XC, CAP_Y0, vertical=True)
    gate = row.gates["MCAP"]
    bottom, top = row.strips
    # both diffusions to iovss, through the straps up to the guard ring's rail vias
    x = XC - CAP_W / 2 + 0.3
    b.vline("iovss", b.m1, x, bottom.y, top.y, w=0.3)
    for x in STRAP_X:
        b.v1("iovss", x, top.y)
        b.vline("iovss", b.m2, x, top.y, RING_BOX[1] + RING_W / 2)
    # gate contacts on a GatPoly tab at the right, to trig
    b.wire("trig", b.poly, gate.right - 0.01, gate.bottom, TRIG_X + 0.23, gate.top)
    y0, y1 = CAP_CONTACT_Y
    y = y0
    while y <= y1 + 1e-9:
        b.poly_contact("trig", TRIG_X, y)
        y += 1.0
    b.vline("trig", b.m1, TRIG_X, y0, y1, w=0.26)
    b.v1("trig", TRIG_X, y1)
    b.report.pdkmaster(f"MOS capacitor MCAP, {CAP_W:g}/{CAP_L:g} um (sg13g2_hv_nmos), its gate on a "
                       "contacted GatPoly tab")


def _draw_chain(b: Builder) -> None:
    m1, m2, poly = b.m1, b.m2, b.poly

    # PMOS: iovdd [MP3 x12] gate/iovdd ... iovdd [MP2.0] n2 [MP2.1] iovdd [MP1] n1
    b.wire("iovdd", b.nwell, *NWELL_BOX)
    p_names = [f"MP3.{i}" for i in range(12)] + ["MP2.0", "MP2.1", "MP1"]
    prow = b.row("iovdd", p_names, PMOS_X0, PMOS_YC)
    ps, pg = prow.strips, prow.gates
    # NMOS under MP2 and MP1, sharing their gates: iovss [MN2.0] n2 [MN2.1] iovss [MN1] n1
    nrow = b.row("iovss", ["MN2.0", "MN2.1", "MN1"], ps[12].x - STRIP / 2, NMOS_YC)
    ns, ng = nrow.strips, nrow.gates
    # MN3 at the left, its gate joined to MP3's gate bar
    n3 = b.row("gate", ["MN3"], MN3_X0, NMOS_YC)

    # sources: MP row to a Metal1 bar below it, out to the iovdd channel; NWell tie on the bar
    for strip in ps:
        if strip.net == "iovdd":
            b.vline("iovdd", m1, strip.x, CHAIN_SOURCE_Y, strip.m1.bottom + 0.05, w=0.16)
    b.tap("iovdd", NTAP_BOX, "n")
    ntap_x = (NTAP_BOX[0] + NTAP_BOX[2]) / 2
    b.vline("iovdd", m1, ntap_x, CHAIN_SOURCE_Y, NTAP_BOX[1] + 0.3, w=0.16)
    b.hline("iovdd", m1, CHAIN_SOURCE_Y, IOVDD_X, ntap_x, w=0.3)
    b.v1("iovdd", IOVDD_X, CHAIN_SOURCE_Y, along="x")
    for strip in (*ns, *n3.strips):
        if strip.net == "iovss":
            b.v1("iovss", strip.x, strip.y)
            b.vline("iovss", m2, strip.x, strip.y, NMOS_RAIL_Y)
            b.v2("iovss", strip.x, NMOS_RAIL_Y)

    # gate: MP3 drains up to a bar, MN3 drain, the clamp's gate bar, joined by Metal2
    drains = [s for s in ps if s.net == "gate"]
    for strip in drains:
        b.vline("gate", m1, strip.x, strip.m1.top - 0.05, CHAIN_DRAIN_Y, w=0.16)
    gate_x = n3.strips[0].x
    b.hline("gate", m1, CHAIN_DRAIN_Y, gate_x, drains[-1].x, w=0.3)
    b.hline("gate", m1, GATE_BAR_Y, gate_x, b.gate_x[0], w=0.3)
    b.v1("gate", gate_x, n3.strips[0].y)
    b.v1("gate", gate_x, CHAIN_DRAIN_Y, along="x")
    b.v1("gate", gate_x, GATE_BAR_Y, along="x")
    b.vline("gate", m2, gate_x, n3.strips[0].y, GATE_BAR_Y)

    # n2: MP3 and MN3 gates on one GatPoly bar, MP2.0 and MN2.0 drains
    p3 = [pg[f"MP3.{i}"] for i in range(12)]
    b.wire("n2", poly, p3[0].left, N2_BAR_Y - 0.15, p3[-1].right, N2_BAR_Y + 0.15)
    for gate in p3:
        b.wire("n2", poly, gate.left, N2_BAR_Y, gate.right, gate.bottom + 0.01)
    mn3 = n3.gates["MN3"]
    b.wire("n2", poly, mn3.left, mn3.top - 0.01, mn3.right, N2_BAR_Y)
    n2_x = ps[13].x
    b.poly_contact("n2", p3[-1].center.x, N2_BAR_Y, along="x")
    b.hline("n2", m1, N2_BAR_Y, p3[-1].center.x, n2_x, w=0.26)
    for y in (ns[1].y, N2_BAR_Y, ps[13].y):
        b.v1("n2", n2_x, y, along="y" if y != N2_BAR_Y else "x")
    b.vline("n2", m2, n2_x, ns[1].y, ps[13].y)

    # n1 and trig: shared gates of MP2/MN2 and MP1/MN1, MP1 and MN1 drains
    for p_name, n_name in (("MP2.0", "MN2.0"), ("MP2.1", "MN2.1"), ("MP1", "MN1")):
        top, low = pg[p_name], ng[n_name]
        net = DEVICES[p_name][4]
        b.wire(net, poly, low.left, low.top - 0.01, low.right, top.bottom + 0.01)
    left, right = pg["MP2.0"], pg["MP2.1"]
    b.wire("n1", poly, left.left, N1_BAR_Y - 0.15, right.right, N1_BAR_Y + 0.15)
    n1_x = ps[15].x
    b.poly_contact("n1", right.center.x, N1_BAR_Y, along="x")
    b.hline("n1", m1, N1_BAR_Y, right.center.x, n1_x, w=0.26)
    for y in (ns[3].y, N1_BAR_Y, ps[15].y):
        b.v1("n1", n1_x, y, along="y" if y != N1_BAR_Y else "x")
    b.vline("n1", m2, n1_x, ns[3].y, ps[15].y)
    mp1 = pg["MP1"]
    b.poly_contact("trig", mp1.center.x, TRIG_CONTACT_Y, along="x")
    b.hline("trig", m1, TRIG_CONTACT_Y, mp1.center.x, TRIG_X, w=0.26)
    b.v1("trig", TRIG_X, TRIG_CONTACT_Y, along="x")

    # substrate tie between the capacitor and the NMOS
    b.tap("iovss", TIE_BOX, "p")
    for x in STRAP_X:
        b.v1("iovss", x, (TIE_BOX[1] + TIE_BOX[3]) / 2, along="x")
    b.report.pdkmaster("inverter chain: MP1, MP2, MP3 (sg13g2_hv_pmos) in an NWell on iovdd with its tie; "
                       "MN1, MN2 under MP1 and MP2 on shared gates, MN3 (sg13g2_hv_nmos); substrate tie")
