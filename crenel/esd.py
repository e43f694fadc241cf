"""Signal pad protection: the pad pin, the primary diodes and the secondary stage."""
from __future__ import annotations

from dataclasses import dataclass, field

from crenel import geometry
from crenel.builder import rail_bands

# primary: three stripes to each rail
PRIMARY_W, PRIMARY_L = 1.26, 27.78
PRIMARY_STRIPES = 3
PRIMARY_PITCH = 2.26
PRIMARY_GAP = 1.2                        # tie ring to stripe

# secondary: series rppd, then diodes on the gate net
SECONDARY_N = (0.64, 3.1)                # dantenna w, l
SECONDARY_P = (4.98, 0.64)               # dpantenna w, l
SECONDARY_COUNT = 4
SECONDARY_PITCH = 1.5
SECONDARY_GAP = 1.0
RSERIES_W, RSERIES_L = 1.0, 2.0

TIE_W = 0.4
NWELL_ENCLOSURE = 0.4
CONT_SPACE = 0.2                         # Cnt.b1
VIA_SPACE = 0.29                         # V1.b1, Vn.b1
TOPVIA_SPACE = {"TopVia1": 0.42, "TopVia2": 1.06}

# Positions are in the pitch's own x, counted from its outer edge: the left
# edge of a pitch drawn as is, the right edge of a mirrored one.
IOVDD_COLUMN = (3.0, 4.0, 8.0, 70.0)
PRIMARY_Y = (5.0, 35.98)                 # both rings' outer edges
NWELL_RING_X = 6.6                       # the NWell rings' outer sides, under the iovdd column
PRIMARY_P_RING = (NWELL_RING_X, 15.88)
PRIMARY_N_RING = (17.28, 26.26)
PRIMARY_P_X = 8.5                        # first dpantenna stripe, clear of the column's Metal2
# The secondary NWell starts 1.8 um (NW.b1) above the primary one.
SECONDARY_Y = 38.6
SECONDARY_P_RING = (NWELL_RING_X, 14.88)
SECONDARY_N_X = 17.28
SECONDARY_P_X = 8.5
SECONDARY_STRAP_X = 12.5
RSERIES_X = 28.0
RSERIES_PORT1_Y = 37.8
FEED_Y = 37.3                            # pad net from the last dantenna strip to the rppd
GATE_BAR_Y = 48.5
PAD_STRAP = (64.5, 67.5)
END_Y = 62.0
GATE_END_W = 0.5
BLOCK = (3.0, 0.0, 29.0, END_Y)          # everything but the pad pin and the strap


Box = tuple[float, float, float, float]


@dataclass(frozen=True)
class Tie:
    """A closed tie ring and its drawn Activ."""
    name: str
    net: str
    well: str                            # "sub" or the NWell's net
    box: Box                             # outer edge
    area: float                          # um2
    perimeter: float                     # um, outer and inner edges

    def cdl(self) -> str:
        model = "ptap1" if self.well == "sub" else "ntap1"
        # xschem's tie resistance, from 9.8e-10 ohm m2 and 9.8e-4 ohm m
        resistance = 1.0 / (self.area * 1e-12 / 9.8e-10 + self.perimeter * 1e-6 / 9.8e-4)
        return (f"{self.name} {self.net} {self.well} {model} A={_number(self.area)}p "
                f"P={_number(self.perimeter)}u R={resistance:.3g}")


@dataclass(frozen=True)
class Diodes:
    """One CDL diode line: count drawn rectangles of w x l, their Activ boxes."""
    name: str
    model: str
    anode: str
    cathode: str
    w: float
    l: float
    boxes: tuple[Box, ...]

    def cdl(self) -> str:
        size = geometry.cdl_parameters(f"{self.w:g}", f"{self.l:g}", where=self.name)
        return f"{self.name} {self.anode} {self.cathode} {self.model} {size} m={len(self.boxes)}"


@dataclass
class PadEnds:
    pad: str
    gate: str
    pad_pin: Box
    pad_strap: Box                       # Metal2, its top edge at END_Y
    gate_end: Box                        # Metal2, its top edge at END_Y
    iovdd_column: Box
    resistor: str
    ties: list[Tie] = field(default_factory=list)
    diodes: list[Diodes] = field(default_factory=list)
    footprint: list[Box] = field(default_factory=list)

    def cdl(self) -> list[str]:
        lines = [tie.cdl() for tie in self.ties] + [d.cdl() for d in self.diodes]
        lines.append(f"{self.resistor} {self.pad} {self.gate} sub rppd w={RSERIES_W:g}u l={RSERIES_L:g}u b=0 m=1")
        return lines


def _number(value: float) -> str:
    return f"{round(value, 6):g}"


class _Pitch:
    def __init__(self, b, x0: float, mirror: bool):
        self.x0, self.mirror, self.width = x0, mirror, b.ring.pitch

    def x(self, u: float) -> float:
        return round(self.x0 + (self.width - u if self.mirror else u), 6)

    def box(self, left, bottom, right, top) -> Box:
        a, c = sorted((self.x(left), self.x(right)))
        return (a, bottom, c, top)


# helpers

def _instance(b, prim, name: str, ports: dict[str, str], **params):
    """The named instance of b.ckt, made and connected unless the Builder already holds it."""
    if name in b.insts:
        return b.insts[name]
    inst = b.ckt.instantiate(prim, name=name, **params)
    for port, net in ports.items():
        b.nets[net].childports += inst.ports[port]
    b.insts[name] = inst
    return inst


def _vias(b, net: str, via, box: Box, space: float = VIA_SPACE) -> None:
    """An array of vias filling box, with its metals over the whole box."""
    l, bottom, r, top = box
    b.lay.add_wire(net=b.nets[net], wire=via, x=(l + r) / 2, y=(bottom + top) / 2, space=space,
                   bottom_width=r - l, bottom_height=top - bottom, top_width=r - l, top_height=top - bottom)


def _diode(b, name: str, kind: str, net: str, box: Box) -> None:
    """An ndiode (dantenna, cathode on net) or pdiode (dpantenna, anode on net) over box,
    contacted to Metal1 with 0.05 um of Metal1 past the contacts (M1.c1)."""
    l, bottom, r, top = box
    w, h = round(r - l, 6), round(top - bottom, 6)
    if kind == "n":
        ports = {"cathode": net, "anode": "iovss"}
        kwargs = {}
    else:
        ports = {"anode": net, "cathode": "iovdd"}
        kwargs = {"bottom_implant": b.psd, "bottom_well": b.nwell, "well_net": b.nets["iovdd"]}
    inst = _instance(b, b.prims[f"{kind}diode"], name, ports, width=w, height=h)
    x, y = (l + r) / 2, (bottom + top) / 2
    b.lay.place(inst, x=x, y=y)
    b.lay.add_wire(net=b.nets[net], wire=b.cont, x=x, y=y, bottom=b.activ, bottom_width=w,
                   bottom_height=h, space=CONT_SPACE, top_enclosure=b.prp.Enclosure(0.05), **kwargs)


def _tie_ring(b, name: str, net: str, kind: str, box: Box, well: str) -> Tie:
    """A closed ptap1 ('p') or ntap1 ('n') ring of TIE_W, outside ThickGateOx."""
    area, perimeter = b.tie_ring(net, box, kind, TIE_W, oxide="lv", space=CONT_SPACE, enclosure=NWELL_ENCLOSURE)
    return Tie(name, net, well, box, area, perimeter)


def _rail_column(b, net: str, x: float, y0: float, y1: float) -> None:
    """Via1 along a ring's side, and Via2 from there onto the net's Metal3 rail above."""
    _vias(b, net, b.via1, (x - TIE_W / 2, y0, x + TIE_W / 2, y1))
    b.rail_vias(net, x, y0, y1, pitch=0.5)


def _to_column(b, p: _Pitch, ring: Box) -> None:
    """Via1 from the iovdd column down onto an NWell ring's outer side."""
    x = p.x(NWELL_RING_X + TIE_W / 2)
    _vias(b, "iovdd", b.via1, (x - TIE_W / 2, ring[1] + TIE_W + CONT_SPACE,
                               x + TIE_W / 2, ring[3] - TIE_W - CONT_SPACE))


# steps

def pad_pin(b, pad: str, x0: float) -> Box:
    """The bond pad's pin at the bottom edge on every layer of the kit's pad, joined by vias."""
    left, right = x0 + b.ring.pad_span[0], x0 + b.ring.pad_span[1]
    bottom, top = b.ring.pad_y
    box = (left, bottom, right, top)
    layers = [b.prims[name] for name in b.ring.pad_layers]
    for metal in layers:
        b.lay.add_wire(net=b.nets[pad], wire=metal, pin=metal.pin, shape=b.rect(*box))
    vias = [b.prims[name] for name in ("Via2", "Via3", "Via4", "TopVia1", "TopVia2")]
    for lower, upper in zip(layers, layers[1:]):
        via = next(v for v in vias if lower in v.bottom and upper in v.top)
        _vias(b, pad, via, box, TOPVIA_SPACE.get(via.name, VIA_SPACE))
    b.report.pdkmaster(f"pad pin {pad}: x {left:g} to {right:g}, y {bottom:g} to {top:g} on "
                       f"{', '.join(b.ring.pad_layers)} with pin shapes, joined by via arrays")
    return box


def iovdd_column(b, x0: float, mirror: bool) -> Box:
    """Metal2 from the iovdd rail on Metal3 down over the NWell rings' outer sides."""
    p = _Pitch(b, x0, mirror)
    box = p.box(*IOVDD_COLUMN)
    b.wire("iovdd", b.m2, *box)
    lo = min(band[0] for band in rail_bands(b.ring, "iovdd"))
    _vias(b, "iovdd", b.via2, (box[0] + 0.2, lo, box[2] - 0.2, box[3] - 0.2))
    b.report.pdkmaster("iovdd column: Metal2 with a Via2 array on the iovdd rail, down over the NWell rings")
    return box


def primary(b, pad: str, x0: float, mirror: bool, tag: str) -> tuple[list[Tie], list[Diodes]]:
    """Three dpantenna stripes in an NWell with an ntap1 ring on iovdd and three dantenna
    stripes in a ptap1 ring on iovss; each stripe on its own Metal2 strip down to the pad pin."""
    p = _Pitch(b, x0, mirror)
    y0, y1 = PRIMARY_Y
    first = y0 + TIE_W + PRIMARY_GAP
    ties, diodes = [], []
    for kind, (ring_l, ring_r), stripe_x in (
            ("p", PRIMARY_P_RING, PRIMARY_P_X),
            ("n", PRIMARY_N_RING, PRIMARY_N_RING[0] + TIE_W + PRIMARY_GAP)):
        boxes = []
        for i in range(PRIMARY_STRIPES):
            u = stripe_x + i * PRIMARY_PITCH
            box = p.box(u, first, u + PRIMARY_W, first + PRIMARY_L)
            boxes.append(box)
            _diode(b, f"D{kind.upper()}{tag}_{i}", kind, pad, box)
            l, bottom, r, top = box
            _vias(b, pad, b.via1, (l + 0.05, bottom + 0.1, r - 0.05, top - 0.1))
            b.wire(pad, b.m2, l, b.ring.pad_y[0], r, top)
        ring = p.box(ring_l, y0, ring_r, y1)
        if kind == "p":
            well = f"nwd{tag.lower()}"
            ties.append(_tie_ring(b, f"RTN{tag}", "iovdd", "n", ring, well))
            _to_column(b, p, ring)
            diodes.append(Diodes(f"DP{tag}", "dpantenna", pad, well, PRIMARY_W, PRIMARY_L, tuple(boxes)))
        else:
            ties.append(_tie_ring(b, f"RTP{tag}", "iovss", "p", ring, "sub"))
            lo, hi = min(rail_bands(b.ring, "iovss"))
            for u in (ring_l + TIE_W / 2, ring_r - TIE_W / 2):
                _rail_column(b, "iovss", p.x(u), max(lo, y0 + TIE_W + CONT_SPACE), min(hi, y1 - TIE_W))
            diodes.append(Diodes(f"DN{tag}", "dantenna", "sub", pad, PRIMARY_W, PRIMARY_L, tuple(boxes)))
    b.report.pdkmaster(
        f"primary diodes of {pad}: {PRIMARY_STRIPES} pdiode (dpantenna) stripes of {PRIMARY_W:g} x "
        f"{PRIMARY_L:g} um in an NWell (text well) with a closed ntap1 ring on the iovdd column, "
        f"{PRIMARY_STRIPES} ndiode (dantenna) stripes in a closed ptap1 ring (Substrate, text sub!) with "
        "Via1 and Via2 up to the iovss rail; each stripe contacted, with Via1 along it and a Metal2 strip "
        "down to the pad pin")
    return ties, diodes


def secondary(b, pad: str, gate: str, x0: float, mirror: bool, tag: str):
    """The series rppd from pad to gate, then on the gate net four dpantennas in an NWell with
    an ntap1 ring and four dantennas in a ptap1 ring; (ties, diodes, resistor, gate end)."""
    p = _Pitch(b, x0, mirror)
    wn, ln = SECONDARY_N
    wp, lp = SECONDARY_P
    inner = TIE_W + SECONDARY_GAP
    ties, diodes = [], []

    # dpantennas, stacked, on a Metal2 strap at their inner ends
    height = SECONDARY_COUNT * SECONDARY_PITCH - (SECONDARY_PITCH - lp)
    ring = p.box(SECONDARY_P_RING[0], SECONDARY_Y, SECONDARY_P_RING[1], SECONDARY_Y + 2 * inner + height)
    strap_x = p.x(SECONDARY_STRAP_X)
    boxes = []
    for i in range(SECONDARY_COUNT):
        y = SECONDARY_Y + inner + i * SECONDARY_PITCH
        box = p.box(SECONDARY_P_X, y, SECONDARY_P_X + wp, y + lp)
        boxes.append(box)
        _diode(b, f"DSP{tag}_{i}", "p", gate, box)
        _vias(b, gate, b.via1, (strap_x - 0.15, y + 0.12, strap_x + 0.15, y + lp - 0.12))
    well = f"nws{tag.lower()}"
    ties.append(_tie_ring(b, f"RTNS{tag}", "iovdd", "n", ring, well))
    _to_column(b, p, ring)
    b.vline(gate, b.m2, strap_x, SECONDARY_Y + inner, GATE_BAR_Y, w=0.4)
    diodes.append(Diodes(f"DSP{tag}", "dpantenna", gate, well, wp, lp, tuple(boxes)))

    # dantennas, side by side, on a Metal2 bar across their tops
    width = SECONDARY_COUNT * SECONDARY_PITCH - (SECONDARY_PITCH - wn)
    ring_u = (SECONDARY_N_X, SECONDARY_N_X + 2 * inner + width)
    ring = p.box(ring_u[0], SECONDARY_Y, ring_u[1], SECONDARY_Y + 2 * inner + ln)
    boxes = []
    for i in range(SECONDARY_COUNT):
        u = SECONDARY_N_X + inner + i * SECONDARY_PITCH
        box = p.box(u, SECONDARY_Y + inner, u + wn, SECONDARY_Y + inner + ln)
        boxes.append(box)
        _diode(b, f"DSN{tag}_{i}", "n", gate, box)
        _vias(b, gate, b.via1, (box[0] + 0.12, box[3] - 0.65, box[2] - 0.12, box[3] - 0.1))
    bar_y = SECONDARY_Y + inner + ln - 0.375
    left, right = min(bx[0] for bx in boxes), max(bx[2] for bx in boxes)
    b.wire(gate, b.m2, left, bar_y - 0.275, right, bar_y + 0.275)
    b.vline(gate, b.m2, (left + right) / 2, bar_y, GATE_BAR_Y, w=0.4)
    ties.append(_tie_ring(b, f"RTGS{tag}", "iovss", "p", ring, "sub"))
    for u in (ring_u[0] + TIE_W / 2, ring_u[1] - TIE_W / 2):
        _rail_column(b, "iovss", p.x(u), ring[1] + TIE_W + CONT_SPACE, ring[3] - TIE_W - CONT_SPACE)
    diodes.append(Diodes(f"DSN{tag}", "dantenna", "sub", gate, wn, ln, tuple(boxes)))

    # series rppd, port1 on the pad net at the bottom
    name = f"RS{tag}"
    inst = _instance(b, b.rppd, name, {"port1": pad, "port2": gate}, width=RSERIES_W, length=RSERIES_L)
    x = p.x(RSERIES_X)
    offset = b.rppd_offset(RSERIES_L)
    b.lay.place(inst, x=x, y=RSERIES_PORT1_Y + offset)
    b.rppd_bodies.append((x, RSERIES_PORT1_Y + offset, RSERIES_L, RSERIES_W))
    port2 = RSERIES_PORT1_Y + 2 * offset
    b.v1(pad, x, RSERIES_PORT1_Y, along="x")
    b.v1(gate, x, port2, along="x")

    # pad net from the last dantenna strip, under the substrate ring
    strip_x = p.x(PRIMARY_N_RING[1] - TIE_W - PRIMARY_GAP - PRIMARY_W / 2)
    b.path(pad, b.m2, [(strip_x, PRIMARY_Y[1] - 2.0), (strip_x, FEED_Y), (x, FEED_Y), (x, RSERIES_PORT1_Y)],
           w=0.5)
    # gate net: the bar to both diode groups, and its end at the top of the block
    b.hline(gate, b.m2, GATE_BAR_Y, strap_x, x, w=0.5)
    gate_end = (x - GATE_END_W / 2, port2 - 0.25, x + GATE_END_W / 2, END_Y)
    b.wire(gate, b.m2, *gate_end)
    b.report.pdkmaster(
        f"secondary protection of {pad}: rppd {name} of {RSERIES_W:g} x {RSERIES_L:g} um from {pad} to {gate}; "
        f"{SECONDARY_COUNT} pdiode (dpantenna) of {wp:g} x {lp:g} um in an NWell with a closed ntap1 ring on the "
        f"iovdd column, {SECONDARY_COUNT} ndiode (dantenna) of {wn:g} x {ln:g} um in a closed ptap1 ring with "
        f"Via1 and Via2 up to the iovss rail; Metal2 from the pad strips to the rppd and on to the diodes")
    return ties, diodes, name, gate_end


def draw_pad(b, pad: str, gate: str, x0: float, mirror: bool, tag: str | None = None) -> PadEnds:
    """One signal pad's protection in the pitch from x0, its outer side at the left (mirrored:
    at the right). Names end in tag, by default the pad name's last letter (padp: DNP, RSP)."""
    tag = (tag or pad[-1]).upper()
    p = _Pitch(b, x0, mirror)
    pin = pad_pin(b, pad, x0)
    column = iovdd_column(b, x0, mirror)
    ties, diodes = primary(b, pad, x0, mirror, tag)
    more_ties, more_diodes, resistor, gate_end = secondary(b, pad, gate, x0, mirror, tag)
    strap = p.box(PAD_STRAP[0], b.ring.pad_y[0], PAD_STRAP[1], END_Y)
    b.wire(pad, b.m2, *strap)
    b.report.pdkmaster(f"{pad} strap: Metal2 {PAD_STRAP[1] - PAD_STRAP[0]:g} um wide from the pad pin "
                       f"to y {END_Y:g}")
    return PadEnds(pad, gate, pin, strap, gate_end, column, resistor, ties + more_ties,
                   diodes + more_diodes, [pin, column, strap, p.box(*BLOCK)])
