"""crenel_rx: the differential receiver pad, two pad pitches wide."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from crenel import draw, esd, isolation
from crenel.builder import STRIP, Builder, add_polyres
from crenel.cells import crenel_term100 as term
from crenel.checks.em import CurrentPaths, record_path
from crenel.ring import Ring

NAME = "crenel_rx"
LEF_CLASS = "PAD INPUT"
PIN_DIRECTIONS = {"padp": "INPUT", "padn": "INPUT", "p2c_p": "OUTPUT", "p2c_n": "OUTPUT",
                  "ib": "INPUT", "vcm": "INOUT"}
WIDTH_UM = 160.0
XC = WIDTH_UM / 2

# cdl/crenel_rx.cdl: name -> (kind, w, l, drain, gate, source, body, oxide), one entry a finger
DEVICES: dict[str, tuple] = {}


def _fingers(name, count, kind, w, l, drain, gate, source, body, oxide="hv"):
    for i in range(count):
        DEVICES[f"{name}.{i}"] = (kind, w / count, l, drain, gate, source, body, oxide)


_fingers("MB0", 1, "n", 4.0, 1.0, "ib", "ib", "ts", "tw")
_fingers("MNT", 4, "n", 16.0, 1.0, "sn", "ib", "ts", "tw")
_fingers("MB2", 1, "n", 4.0, 1.0, "db2", "ib", "ts", "tw")
_fingers("MPR", 1, "p", 4.0, 1.0, "db2", "db2", "iovdd", "iovdd")
_fingers("MPR2", 1, "p", 4.0, 1.0, "dtl", "db2", "iovdd", "iovdd")
_fingers("MTD", 1, "n", 2.0, 0.5, "dtl", "dtl", "iovss", "iovss", "lv")
_fingers("MN1", 4, "n", 20.0, 0.45, "dn1", "gp", "sn", "iovss")
_fingers("MN2", 4, "n", 20.0, 0.45, "dn2", "gn", "sn", "iovss")
_fingers("MSW", 4, "n", 20.0, 0.45, "dsw", "vref", "sn", "iovss")
_fingers("MPD", 4, "p", 20.0, 0.5, "dsw", "dsw", "iovdd", "iovdd")
_fingers("MPT", 4, "p", 20.0, 0.5, "sp", "dsw", "iovdd", "iovdd")
_fingers("MP1", 6, "p", 24.0, 0.4, "sb", "gp", "sp", "nwp")
_fingers("MP2", 6, "p", 24.0, 0.4, "sa", "gn", "sp", "nwp")
_fingers("MLD1", 6, "p", 24.0, 0.4, "dn1", "dn1", "iovdd", "iovdd")
_fingers("MLM1", 6, "p", 24.0, 0.4, "sa", "dn1", "iovdd", "iovdd")
_fingers("MLD2", 6, "p", 24.0, 0.4, "dn2", "dn2", "iovdd", "iovdd")
_fingers("MLM2", 6, "p", 24.0, 0.4, "sb", "dn2", "iovdd", "iovdd")
_fingers("MSA", 2, "n", 4.0, 0.2, "sa", "sa", "ra", "iovss", "lv")
_fingers("MSB", 2, "n", 4.0, 0.2, "sb", "sb", "rb", "iovss", "lv")
_fingers("MOA", 3, "n", 12.0, 0.13, "p2c_n", "sa", "x", "iovss", "lv")
_fingers("MOB", 3, "n", 12.0, 0.13, "p2c_p", "sb", "x", "iovss", "lv")
_fingers("MT2", 2, "n", 8.0, 0.5, "x", "dtl", "iovss", "iovss", "lv")

# name -> (l, net at the lower head, net at the upper head, w)
RESISTORS = {
    "RDEG": (6.0, "ts", "iovss", 4.0),
    "RV1": (40.0, "vref", "iovdd", 0.5),
    "RV2": (60.0, "vref", "iovss", 0.5),
    "RDA": (5.0, "ra", "iovss", 1.0),
    "RDB": (5.0, "rb", "iovss", 1.0),
    "RCP": (3.2, "p2c_p", "vdd", 1.0),
    "RCN": (3.2, "p2c_n", "vdd", 1.0),
}

NETS = ("padp", "padn", "p2c_p", "p2c_n", "ib", "vcm", "iovdd", "iovss", "vdd", "vss", "nwdp", "nwdn", "nwsp", "nwsn",
        "gp", "gn", "ts", "tw", "sn", "db2", "dtl", "dn1", "dn2", "dsw", "vref", "sp", "nwp",
        "sa", "sb", "ra", "rb", "x")

# Termination in the middle, between the pads' straps
TERM_Y = 70.5
TERM_STRAP = 2.5
WIDE_SPACE = 0.6               # M2.f, beside a Metal2 line wider than 5 um
# Channels: Metal1 tracks of the nets that join the rows
CH0 = {"gp": 62.4, "gn": 63.3, "vref": 64.2}
# The PMOS pair's nets lowest: its strips come up to them from below, while the
# rows above come down to the others in the same x range.  sp runs between sa and
# sb, sn between dn1 and dn2, and dtl between sa's and sb's risers, so that the
# two halves of the pair never run side by side.
CH1 = {net: 78.0 + 0.6 * i for i, net in enumerate(("sa", "sp", "sb", "dn1", "sn", "dn2", "dsw", "db2", "dtl"))}
CH3 = {"sa": 119.6, "dtl": 120.2, "sb": 120.8}
RISER_X = {"sa": 83.5, "dtl": 84.5, "sb": 85.5}
TRACK_W = 0.26

# Rows (x0 the outer edge of the first diffusion, y0 the centre line)
ROW_A = (36.0, 70.0)           # NMOS pair and switch, in a ptap1 ring
ROW_C = (97.5, 70.0)           # PMOS pair in its own NWell (nwp), in an ntap1 ring
ROW_E1 = (104.0, 87.0)         # loads of the NMOS pair's side p
ROW_D1 = (133.0, 87.0)         # MPR, MPR2
ROW_D2 = (138.0, 87.0)         # PMOS tail MPD, MPT
ROW_E2 = (118.5, 87.0)         # loads of side n
IOVDD_NWELL = (102.0, 82.9, 152.0, 91.8)
ROW_MSA = (89.5, 128.0)
ROW_MSB = (94.0, 128.0)
ROW_G3 = (107.5, 128.0)        # MTD, MT2
ROW_G2 = (91.5, 140.0)         # CML pair MOA, MOB
CH4_X = 134.6                  # the CML tail node x
P2C_Y = 145.5                  # p2c_p and p2c_n from the pair to the loads and pins
PIN_X = {"ib": 20.0, "p2c_n": 105.5, "p2c_p": 107.5}
RV_X = (56.0, 57.35)
ROW_B = (13.5, 89.0)           # MB0, MNT, MB2 in the isolated p-well
HOLE = (12.0, 85.4, 23.6, 93.4)      # the inside edge of the hole's ptap1 ring
RDEG_X, RDEG_Y = 31.0, 86.0
SUM_R_Y = 122.0
SUM_R_X = {"ra": 87.5, "rb": 98.5}
CML_R_Y = 157.0
RV_Y = 66.0
RING_W = 0.36
GATE_GAP = 0.7                 # Activ edge to the centre of a gate bar


def build(ring: Ring, out_dir: Path) -> tuple[Path, draw.DrawingReport]:
    report = draw.DrawingReport(NAME)
    b = Builder(NAME, ring, report, WIDTH_UM, DEVICES, RESISTORS, NETS)
    b.paths = CurrentPaths(NAME)
    ch0, ch1, ch3 = Tracks(CH0), Tracks(CH1), Tracks(CH3)
    _draw_termination(b)
    b.pads = {pad: esd.draw_pad(b, pad, gate, x0, mirror)
              for pad, gate, x0, mirror in (("padp", "gp", 0.0, False), ("padn", "gn", WIDTH_UM / 2, True))}
    _draw_pad_straps(b, ch0)
    _draw_input_pairs(b, ch0, ch1)
    _draw_bias(b, ch1)
    _draw_loads(b, ch1)
    _draw_cml(b, ch3)
    _draw_resistors(b, ch0)
    _draw_outputs(b)
    for net, x in RISER_X.items():
        b.v1(net, x, ch1.join(net, x), along="x")
        b.vline(net, b.m2, x, ch1.ys[net], ch3.join(net, x), w=0.2)
        b.v1(net, x, ch3.ys[net], along="x")
    for tracks in (ch0, ch1, ch3):
        tracks.draw(b)
    b.frame.add_rails(b.lay, b.nets)
    report.pdkmaster("frame rails: every rail of the ring reader on Metal3 to TopMetal2, with pin shapes",
                     "crenel.frame adds them to the cell's layouter")

    ly = draw.export_pdkmaster(b.cell)
    top = ly.cell(NAME)
    add_polyres(ly, top, b.rppd_bodies, report, ", ".join([*RESISTORS, "RSP", "RSN"]))
    b.legs.add_polyres(ly, top, report)
    isolation.draw_box(ly, top, HOLE, report, "the tail's isolation box")
    b.frame.draw_outline(ly, top, report)
    path = draw.write_gds(ly, out_dir / f"{NAME}.gds")
    b.paths.write(record_path(out_dir, NAME))
    return path, report


# wiring steps

def track(b: Builder, net: str, y: float, x0: float, x1: float) -> None:
    b.hline(net, b.m1, y, x0, x1, w=TRACK_W)


def drop(b: Builder, strip, y: float, up: bool) -> None:
    """A strip joined to the track at y: Via1 at its end, Metal2 to y, Via1 onto the track."""
    y_via = strip.m1.top - 0.25 if up else strip.m1.bottom + 0.25
    b.v1(strip.net, strip.x, y_via)
    b.vline(strip.net, b.m2, strip.x, y_via, y, w=0.2)
    b.v1(strip.net, strip.x, y, along="x")


def gate_bar(b: Builder, net: str, gates: list, above: bool) -> float:
    """GatPoly bar across a group of gates with a contact at each, and Metal1 along it; returns its y."""
    if above:
        y = max(g.top for g in gates) - 0.18 + GATE_GAP
    else:
        y = min(g.bottom for g in gates) + 0.18 - GATE_GAP
    for gate in gates:
        if above:
            b.wire(net, b.poly, gate.left, gate.top - 0.01, gate.right, y)
        else:
            b.wire(net, b.poly, gate.left, y, gate.right, gate.bottom + 0.01)
        b.poly_contact(net, gate.center.x, y, along="x")
    b.wire(net, b.poly, gates[0].left, y - 0.2, gates[-1].right, y + 0.2)
    b.hline(net, b.m1, y, gates[0].center.x, gates[-1].center.x, w=0.3)
    return y


def tie_strip_to_bar(b: Builder, strip, y_bar: float, gates: list) -> None:
    """A diode-connected device: its drain strip's Metal1 run on to its gate bar."""
    if y_bar > strip.y:
        b.wire(strip.net, b.m1, strip.x - 0.08, strip.m1.top - 0.05, strip.x + 0.08, y_bar)
    else:
        b.wire(strip.net, b.m1, strip.x - 0.08, y_bar, strip.x + 0.08, strip.m1.bottom + 0.05)
    centres = [g.center.x for g in gates]
    if not min(centres) <= strip.x <= max(centres):
        nearest = min(centres, key=lambda x: abs(x - strip.x))
        b.hline(strip.net, b.m1, y_bar, strip.x, nearest, w=0.3)


def row_box(row, names, b: Builder, margin: float) -> tuple[float, float, float, float]:
    """The Activ and gates of a row, grown by margin."""
    xs = [s.x for s in row.strips]
    ws = [b.devices[n][1] for n in names]
    y = row.strips[0].y
    gates = list(row.gates.values())
    bottom = min(min(g.bottom for g in gates), y - max(ws) / 2)
    top = max(max(g.top for g in gates), y + max(ws) / 2)
    return (min(xs) - STRIP / 2 - margin, bottom - margin, max(xs) + STRIP / 2 + margin, top + margin)


class Tracks:
    """The x extent that each net's track in a channel must span."""

    def __init__(self, ys: dict):
        self.ys = ys
        self.xs: dict[str, list[float]] = {}

    def join(self, net: str, x: float) -> float:
        self.xs.setdefault(net, []).append(x)
        return self.ys[net]

    def draw(self, b: Builder) -> None:
        for net, xs in self.xs.items():
            if len(xs) > 1:
                track(b, net, self.ys[net], min(xs), max(xs))


# blocks

def _draw_termination(b: Builder) -> None:
    b.legs = legs = term.draw_legs(b.ckt, b.lay, b.nets, ("padp", "vcm", "padn"), ("RTMP", "RTMN"),
                                   XC, TERM_Y, b.report)
    bottom = min(h.bottom for h in legs.heads.values())
    # vcm up the middle to its pin
    strap = (XC - TERM_STRAP / 2, bottom, XC + TERM_STRAP / 2, b.ring.height)
    b.wire("vcm", b.m2, *strap, pin=True)
    b.frame.add_stub(b.lay, b.nets["vcm"], XC)
    b.paths.metal("vcm", "Metal2", strap, "y", "vcm strap, head to top edge")
    legs.record(b.paths, "vcm")
    b.report.pdkmaster("vcm: Metal2 strap from the termination's middle head to the top edge, with its stub")


def _draw_pad_straps(b: Builder, ch0: Tracks) -> None:
    """Each pad's strap, from the protection's Metal2 end across to its termination head,
    and the gate net from the secondary protection onto its track."""
    legs = b.legs
    for pad in ("padp", "padn"):
        ends = b.pads[pad]
        end = ends.pad_strap
        head = legs.heads[pad]
        gate = ends.gate_end
        x = (gate[0] + gate[2]) / 2
        b.vline(ends.gate, b.m2, x, gate[3] - 0.1, ch0.join(ends.gate, x), w=0.3)
        b.v1(ends.gate, x, ch0.ys[ends.gate], along="x")
        b.paths.metal(pad, "Metal2", ends.pad_pin, "x", f"{pad} pin along to its strap")
        b.paths.metal(pad, "Metal2", end, "y", f"{pad} strap from the pad pin")
        if pad == "padp":
            box = (end[0], end[3] - 0.5, XC - TERM_STRAP / 2 - WIDE_SPACE, head.top)
        else:
            box = (XC + TERM_STRAP / 2 + WIDE_SPACE, end[3] - 0.5, end[2], head.top)
        b.wire(pad, b.m2, *box)
        across = (box[0], head.bottom, box[2], head.top)
        b.paths.metal(pad, "Metal2", across, "x", f"{pad} strap across to its termination head")
        legs.record(b.paths, pad)


def _pair(b: Builder, start: str, groups, fingers: int, origin, ch0: Tracks, ch1: Tracks):
    """A pair's row: each gate group on a bar below, down to its track; every
    diffusion up to its track. Returns the box of its guard ring."""
    names = [f"{group}.{i}" for _, group in groups for i in range(fingers)]
    row = b.row(start, names, *origin)
    for net, group in groups:
        gates = [row.gates[f"{group}.{i}"] for i in range(fingers)]
        y = gate_bar(b, net, gates, above=False)
        x = gates[fingers // 2 - 1].center.x
        b.v1(net, x, y, along="x")
        b.vline(net, b.m2, x, ch0.join(net, x), y, w=0.2)
        b.v1(net, x, ch0.ys[net], along="x")
    for strip in row.strips:
        drop(b, strip, ch1.join(strip.net, strip.x), up=True)
    box = row_box(row, names, b, 0.0)
    return (box[0] - 1.3, box[1] - 0.9 - RING_W, box[2] + 1.3, box[3] + 0.8)


def _draw_input_pairs(b: Builder, ch0: Tracks, ch1: Tracks) -> None:
    # NMOS pair and switch
    ring_a = _pair(b, "sn", (("gp", "MN1"), ("gn", "MN2"), ("vref", "MSW")), 4, ROW_A, ch0, ch1)
    b.tie_ring("iovss", ring_a, "p", RING_W)
    b.portless(b.tgo, ring_a[0] - 0.3, ring_a[1] - 0.3, ring_a[2] + 0.3, ring_a[3] + 0.3)
    # the ring's own way up to the iovss rail above the amplifier
    b.iovss_x = x = round((ring_a[0] + RING_W / 2) / 0.005) * 0.005
    b.v1("iovss", x, (ring_a[1] + ring_a[3]) / 2)
    b.vline("iovss", b.m2, x, (ring_a[1] + ring_a[3]) / 2, 127.0, w=0.3)
    b.v2("iovss", x, 127.0)
    b.ring_a = ring_a
    b.report.pdkmaster("NMOS pair MN1, MN2 and switch MSW (sg13g2_hv_nmos, 5 um fingers) in a closed ptap1 "
                       "ring on iovss, Metal2 up to the iovss rail at 126 to 134 um")

    # PMOS pair in its own NWell, tied to its sources
    ring_c = _pair(b, "sp", (("gp", "MP1"), ("gn", "MP2")), 6, ROW_C, ch0, ch1)
    b.tie_ring("sp", ring_c, "n", RING_W, well="nwp")
    well = (ring_c[0] - 0.4, ring_c[1] - 0.4, ring_c[2] + 0.4, ring_c[3] + 0.4)
    b.portless(b.tgo, well[0] - 0.3, well[1] - 0.3, well[2] + 0.3, well[3] + 0.3)
    x = ring_c[2] - RING_W / 2
    b.v1("sp", x, ring_c[3] - RING_W / 2, along="x")
    b.vline("sp", b.m2, x, ring_c[3] - RING_W / 2, ch1.join("sp", x), w=0.2)
    b.v1("sp", x, ch1.ys["sp"], along="x")
    b.report.pdkmaster("PMOS pair MP1, MP2 (sg13g2_hv_pmos, 4 um fingers) in an NWell of its own (nwp), "
                       "in a closed ntap1 ring tied to their sources sp")


def _draw_loads(b: Builder, ch1: Tracks) -> None:
    b.wire("iovdd", b.nwell, *IOVDD_NWELL)
    nw = IOVDD_NWELL
    b.portless(b.tgo, nw[0] - 0.3, nw[1] - 0.3, nw[2] + 0.3, nw[3] + 0.3)
    rows = (
        (ROW_E1, "iovdd", [f"MLD1.{i}" for i in range(6)] + [f"MLM1.{i}" for i in range(6)], "dn1"),
        (ROW_D1, "db2", ["MPR.0", "MPR2.0"], "db2"),
        (ROW_D2, "iovdd", [f"MPD.{i}" for i in range(4)] + [f"MPT.{i}" for i in range(4)], "dsw"),
        (ROW_E2, "iovdd", [f"MLD2.{i}" for i in range(6)] + [f"MLM2.{i}" for i in range(6)], "dn2"),
    )
    for origin, start, names, gate_net in rows:
        row = b.row(start, names, *origin)
        y_bar = gate_bar(b, gate_net, [row.gates[n] for n in names], above=True)
        for strip in row.strips:
            if strip.net == "iovdd":
                b.stack("iovdd", strip.x, strip.y)
                continue
            if strip.net == gate_net:
                tie_strip_to_bar(b, strip, y_bar, [row.gates[n] for n in names])
            drop(b, strip, ch1.join(strip.net, strip.x), up=False)
    # NWell tie along the top
    tie = (nw[0] + 1.0, nw[3] - 0.9, nw[2] - 1.0, nw[3] - 0.54)
    b.tap("iovdd", tie, "n")
    for x in (nw[0] + 2.0, (nw[0] + nw[2]) / 2, nw[2] - 2.0):
        b.stack("iovdd", x, (tie[1] + tie[3]) / 2)
    b.report.pdkmaster("iovdd NWell: the NMOS pair's loads MLD1, MLM1, MLD2, MLM2, the bias mirror MPR, MPR2 "
                       "and the PMOS tail MPD, MPT (sg13g2_hv_pmos), gates on bars above, sources onto "
                       "the iovdd rail; ntap1 tie along the top")


def _draw_cml(b: Builder, ch3: Tracks) -> None:
    ch4 = Tracks({"x": CH4_X})
    # summing-node diodes
    bars = {}
    for origin, start, net in ((ROW_MSA, "ra", "sa"), (ROW_MSB, "rb", "sb")):
        group = "MSA" if net == "sa" else "MSB"
        names = [f"{group}.0", f"{group}.1"]
        row = b.row(start, names, *origin)
        y_bar = gate_bar(b, net, [row.gates[n] for n in names], above=True)
        for strip in row.strips:
            if strip.net == net:
                tie_strip_to_bar(b, strip, y_bar, [row.gates[n] for n in names])
                drop(b, strip, ch3.join(net, strip.x), up=False)
            else:
                drop(b, strip, SUM_R_Y, up=False)
        x_res = SUM_R_X[start]
        xs = [s.x for s in row.strips if s.net == start] + [x_res]
        track(b, start, SUM_R_Y, min(xs), max(xs))
        bars[net] = (y_bar, row)
    # the CML tail's mirror
    names = ["MTD.0", "MT2.0", "MT2.1"]
    row3 = b.row("dtl", names, *ROW_G3)
    y_bar = gate_bar(b, "dtl", [row3.gates[n] for n in names], above=True)
    for strip in row3.strips:
        if strip.net == "iovss":
            b.stack("iovss", strip.x, strip.y)
        elif strip.net == "dtl":
            tie_strip_to_bar(b, strip, y_bar, [row3.gates[n] for n in names])
            drop(b, strip, ch3.join("dtl", strip.x), up=False)
        else:
            drop(b, strip, ch4.join("x", strip.x), up=True)
    # CML pair
    names = [f"MOA.{i}" for i in range(3)] + [f"MOB.{i}" for i in range(3)]
    row2 = b.row("p2c_n", names, *ROW_G2)
    p2c = Tracks({"p2c_n": P2C_Y, "p2c_p": P2C_Y + 0.7})
    for net, group, side in (("sa", "MOA", -1), ("sb", "MOB", 1)):
        gates = [row2.gates[f"{group}.{i}"] for i in range(3)]
        y = gate_bar(b, net, gates, above=False)
        y_low, low_row = bars[net]
        # both bars run out past the pair's end, where Metal2 joins them
        edge = (gates[0].center.x if side < 0 else gates[-1].center.x)
        x = (min(row2.strips[0].x, min(s.x for s in low_row.strips)) - 1.2 if side < 0
             else max(row2.strips[-1].x, max(s.x for s in low_row.strips)) + 1.2)
        b.hline(net, b.m1, y, edge, x, w=0.3)
        low_edge = [g for g in low_row.gates.values()]
        b.hline(net, b.m1, y_low, low_edge[0].center.x if side < 0 else low_edge[-1].center.x, x, w=0.3)
        b.v1(net, x, y, along="x")
        b.v1(net, x, y_low, along="x")
        b.vline(net, b.m2, x, y_low, y, w=0.2)
    for strip in row2.strips:
        if strip.net == "x":
            drop(b, strip, ch4.join("x", strip.x), up=False)
        else:
            drop(b, strip, p2c.join(strip.net, strip.x), up=True)
    ch4.draw(b)
    b.p2c = p2c
    # substrate tie between the diodes and the pair, onto the iovss rail
    tie = (89.5, 132.2, 111.5, 132.56)
    b.tap("iovss", tie, "p", oxide="lv")
    b.lay.add_portless(prim=b.prims["Substrate"], shape=b.rect(*tie))
    for x in (93.0, 104.0):
        b.stack("iovss", x, (tie[1] + tie[3]) / 2)
    b.report.pdkmaster("summing-node diodes MSA, MSB, CML tail MTD, MT2 and CML pair MOA, MOB "
                       "(sg13g2_lv_nmos), sources onto the iovss rail")


def _box_shape() -> isolation.IsolationBox:
    """Where the box's rings fall, from a drawing of it into a scratch layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    return isolation.draw_box(layout, layout.create_cell("box"), HOLE, draw.DrawingReport("box"), "box")


def _draw_bias(b: Builder, ch1: Tracks) -> None:
    box = _box_shape()
    hole_y = HOLE[1] - isolation.TIE_UM / 2
    names = ["MB0.0"] + [f"MNT.{i}" for i in range(4)] + ["MB2.0"]
    row = b.row("ib", names, *ROW_B)
    y_bar = gate_bar(b, "ib", [row.gates[n] for n in names], above=True)
    b.v1("ib", PIN_X["ib"], y_bar, along="x")
    b.vline("ib", b.m2, PIN_X["ib"], y_bar, b.ring.height - 1.0, w=0.3)
    for strip in row.strips:
        if strip.net == "ib":
            tie_strip_to_bar(b, strip, y_bar, [row.gates[n] for n in names])
        elif strip.net == "ts":
            y = hole_y
            b.v1("ts", strip.x, strip.m1.bottom + 0.25)
            b.vline("ts", b.m2, strip.x, y, strip.m1.bottom + 0.25, w=0.2)
            b.v1("ts", strip.x, y, along="x")
        else:
            drop(b, strip, ch1.join(strip.net, strip.x), up=False)
    b.bias_row = row
    # the hole's ring across the NWell ring to RDEG, on Metal2
    x = HOLE[2] + isolation.TIE_UM / 2
    b.v1("ts", x, RDEG_Y, along="x")
    b.hline("ts", b.m2, RDEG_Y, x, RDEG_X, w=0.3)
    b.v1("ts", RDEG_X, RDEG_Y, along="x")
    # the NWell ring onto the iovdd rail
    ring_y = box.outer[1] + isolation.NTAP_ENCLOSURE + isolation.TIE_UM / 2
    for x in (box.outer[0] + 1.5, box.outer[2] - 1.5):
        b.stack("iovdd", x, ring_y)
    b.box = box
    b.report.pdkmaster("tail mirror MB0, MNT, MB2 (sg13g2_hv_nmos, 1 um long) in the isolated p-well, "
                       "gates on a bar above, sources onto the hole's ptap1 ring; Metal2 from that ring "
                       "to RDEG, Via1 and Via2 from the NWell ring to the iovdd rail")


def _draw_resistors(b: Builder, ch0: Tracks) -> None:
    # the switch's reference divider
    for name, x in zip(("RV1", "RV2"), RV_X):
        top = b.place_rppd(name, x, RV_Y)
        b.stack(RESISTORS[name][2], x, top)
    b.hline("vref", b.m1, RV_Y, RV_X[0], RV_X[1], w=0.26)
    b.vline("vref", b.m1, RV_X[0], ch0.join("vref", RV_X[0]), RV_Y, w=0.26)
    # degeneration of the tail, from the hole's ring up to the iovss riser
    top = b.place_rppd("RDEG", RDEG_X, RDEG_Y)
    b.hline("iovss", b.m1, top, RDEG_X, b.iovss_x, w=0.4)
    b.v1("iovss", b.iovss_x, top, along="x")
    # summing-node degeneration and CML loads
    for name, net in (("RDA", "ra"), ("RDB", "rb")):
        x = SUM_R_X[net]
        top = b.place_rppd(name, x, SUM_R_Y)
        b.stack("iovss", x, top)
    b.report.pdkmaster("Rppd RV1, RV2 (0.5 um), RDEG (4 um), RDA, RDB (1 um) with their contacts")


def _draw_outputs(b: Builder) -> None:
    p2c = b.p2c
    for name, x, net in (("RCN", 90.0, "p2c_n"), ("RCP", 99.5, "p2c_p")):
        top = b.place_rppd(name, x, CML_R_Y)
        b.stack("vdd", x, top)
        y = p2c.join(net, x)
        b.v1(net, x, y, along="x")
        b.vline(net, b.m2, x, y, CML_R_Y, w=0.2)
        b.v1(net, x, CML_R_Y, along="x")
    for net in ("p2c_n", "p2c_p"):
        x = PIN_X[net]
        y = p2c.join(net, x)
        b.v1(net, x, y, along="x")
        b.vline(net, b.m2, x, y, b.ring.height - 1.0, w=0.3)
    p2c.draw(b)
    for net in ("ib", "p2c_n", "p2c_p"):
        x = PIN_X[net]
        b.wire(net, b.m2, x - 0.15, b.ring.height - 2.0, x + 0.15, b.ring.height, pin=True)
        b.frame.add_stub(b.lay, b.nets[net], x)
    b.report.pdkmaster("CML loads RCP, RCN (Rppd, 1 um) onto the vdd rail; core pins ib, p2c_p, p2c_n on "
                       "Metal2 to the top edge, each with a Via2 and a Metal3 stub")
