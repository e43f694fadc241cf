"""Drawing steps shared by the ring cells that PDKMaster lays out device by device."""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from crenel import draw
from crenel.frame import Frame, um
from crenel.ring import Ring

SD_PITCH = 0.19           # contact centre to gate edge: half a Cont and Cnt.f
STRIP = 0.30              # contacted diffusion: Cont and its Activ enclosure
RPPD_W_UM = 0.5          # Rppd.a
POLYRES = (128, 0)       # PolyRes: the kit's resistor recognition layer


@dataclass
class Strip:
    net: str
    x: float
    y: float
    m1: object            # geo.Rect of its Metal1


@dataclass
class MosRow:
    strips: list[Strip] = field(default_factory=list)
    gates: dict = field(default_factory=dict)      # device -> GatPoly rect


def body_net(kind: str, source: str) -> str:
    if kind == "n":
        return "iovss"
    return "vdd" if source == "vdd" else "iovdd"


def device_body(device: tuple) -> str:
    """A device's body: its seventh field where given, else the ring cell's default."""
    return device[6] if len(device) > 6 and device[6] else body_net(device[0], device[5])


def device_oxide(device: tuple) -> str:
    """'hv' (sg13g2_hv_*, under ThickGateOx) unless the eighth field says 'lv'."""
    return device[7] if len(device) > 7 else "hv"


class Builder:
    """Drawing steps on a cell's PDKMaster circuit layouter.

    devices: name -> (kind 'n' or 'p', w, l, drain, gate, source[, body[, 'hv' or 'lv']]);
    resistors: name -> (l, net at port1, net at port2[, width]), rppd of RPPD_W_UM unless given.
    """

    def __init__(self, name: str, ring: Ring, report: draw.DrawingReport, width: float,
                 devices: dict, resistors: dict, nets: tuple[str, ...]):
        from c4m.pdk import ihpsg13g2 as pdk
        from pdkmaster.design import cell as pm_cell
        from pdkmaster.technology import geometry as geo
        from pdkmaster.technology import property_ as prp

        self.geo, self.prp = geo, prp
        self.name, self.devices, self.resistors = name, devices, resistors
        self.ring, self.report = ring, report
        self.frame = Frame(ring=ring, width=width)
        self.prims = prims = pdk.tech.primitives
        self.activ, self.poly, self.psd = prims["Activ"], prims["GatPoly"], prims["pSD"]
        self.nwell, self.tgo = prims["NWell"], prims["ThickGateOx"]
        self.m1, self.m2 = prims["Metal1"], prims["Metal2"]
        self.cont, self.via1, self.via2 = prims["Cont"], prims["Via1"], prims["Via2"]
        self.rppd = prims["Rppd"]

        self.cell = pm_cell.Cell(name=name, tech=pdk.tech, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab)
        self.ckt = ckt = self.cell.new_circuit()
        self.nets = {n: ckt.new_net(name=n, external=True) for n in nets}
        self.insts = {}
        for name, device in devices.items():
            kind, w, l, _, gate = device[:5]
            oxide = device_oxide(device)
            prim = prims[f"sg13g2_{oxide}_{'pmos' if kind == 'p' else 'nmos'}"]
            inst = ckt.instantiate(prim, name=name.replace(".", "_"), w=w, l=l)
            self.nets[gate].childports += inst.ports["gate"]
            self.nets[device_body(device)].childports += inst.ports["bulk"]
            self.insts[name] = inst
        for name, (length, bottom, top, *width) in resistors.items():
            inst = ckt.instantiate(self.rppd, name=name, width=width[0] if width else RPPD_W_UM, length=length)
            self.nets[bottom].childports += inst.ports["port1"]
            self.nets[top].childports += inst.ports["port2"]
            self.insts[name] = inst
        self.lay = self.cell.new_circuitlayouter()
        self.rppd_bodies: list[tuple] = []

    # shapes
    def rect(self, l, b, r, t):
        def snap(v):
            return round(v / 0.005) * 0.005
        return self.geo.Rect(left=snap(l), bottom=snap(b), right=snap(r), top=snap(t))

    def wire(self, net, layer, l, b, r, t, pin=False):
        kwargs = {"pin": layer.pin} if pin else {}
        self.lay.add_wire(net=self.nets[net], wire=layer, shape=self.rect(l, b, r, t), **kwargs)

    def portless(self, layer, l, b, r, t):
        self.lay.add_portless(prim=layer, shape=self.rect(l, b, r, t))

    def hline(self, net, layer, y, x0, x1, w=0.3):
        x0, x1 = min(x0, x1), max(x0, x1)
        self.wire(net, layer, x0 - w / 2, y - w / 2, x1 + w / 2, y + w / 2)

    def vline(self, net, layer, x, y0, y1, w=0.3):
        y0, y1 = min(y0, y1), max(y0, y1)
        self.wire(net, layer, x - w / 2, y0 - w / 2, x + w / 2, y1 + w / 2)

    def path(self, net, layer, points, w=0.3):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if abs(y0 - y1) < 1e-9:
                self.hline(net, layer, y0, x0, x1, w)
            elif abs(x0 - x1) < 1e-9:
                self.vline(net, layer, x0, y0, y1, w)
            else:
                raise ValueError(f"{net}: path segment {(x0, y0)} to {(x1, y1)} is not Manhattan")

    # contacts and vias
    def v1(self, net, x, y, along="y"):
        enc = self.prp.Enclosure((0.01, 0.05) if along == "y" else (0.05, 0.01))
        top = self.prp.Enclosure((0.005, 0.05) if along == "y" else (0.05, 0.005))
        self.lay.add_wire(net=self.nets[net], wire=self.via1, x=x, y=y,
                          bottom_enclosure=enc, top_enclosure=top)
        # a Metal1 pad of M1.d's area, for vias on short diffusions
        w, h = (0.21, 0.45) if along == "y" else (0.45, 0.21)
        self.wire(net, self.m1, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def v2(self, net, x, y):
        self.lay.add_wire(net=self.nets[net], wire=self.via2, x=x, y=y)

    def poly_contact(self, net, x, y, along="y"):
        top = self.prp.Enclosure((0.0, 0.05) if along == "y" else (0.05, 0.0))
        self.lay.add_wire(net=self.nets[net], wire=self.cont, x=x, y=y,
                          bottom=self.poly, top_enclosure=top)

    def gate_to_metal1(self, net, gate, y, x_via, w):
        """A gate brought up to y, contacted there, and run on Metal1 to a Via1 at x_via."""
        self.wire(net, self.poly, gate.left, gate.top - 0.01, gate.right, y)
        self.poly_contact(net, gate.center.x, y, along="x")
        self.hline(net, self.m1, y, gate.center.x, x_via, w=w)
        self.v1(net, x_via, y, along="x")

    def tap(self, net, box, kind, oxide="hv"):
        """A contacted Activ tie, inside ThickGateOx unless oxide is 'lv': 'p' in pSD on the substrate, 'n' in the NWell."""
        l, b, r, t = box
        kwargs = {"bottom_implant": self.psd} if kind == "p" else {
            "bottom_well": self.nwell, "well_net": self.nets[net]}
        top = self.prp.Enclosure((0.0, 0.05) if t - b >= r - l else (0.05, 0.0))
        # Cnt.b1 asks 0.2 um between contacts in arrays over four by four
        if oxide == "hv":
            kwargs["bottom_oxide"] = self.tgo
        self.lay.add_wire(net=self.nets[net], wire=self.cont, x=(l + r) / 2, y=(b + t) / 2,
                          bottom=self.activ, bottom_width=r - l, bottom_height=t - b, space=0.2,
                          top_enclosure=top, **kwargs)

    def tie_ring(self, net, box, kind, width, oxide="hv", well=None, space=0.2, enclosure=0.4):
        """A closed ring of contacted Activ and Metal1 on the inside of box, with the marks the
        kit's KLayout LVS extracts it by: a ptap1 ('p': Substrate and the text sub!) or an ntap1
        ('n': in an NWell `enclosure` past the box, on net well or else net, and the text well).
        Returns its Activ's area (um2) and perimeter (um, both edges)."""
        l, bottom, r, top = box
        w = width
        rows = [(l, bottom, r, bottom + w), (l, top - w, r, top),
                (l, bottom + w + space, l + w, top - w - space),
                (r - w, bottom + w + space, r, top - w - space)]
        for side in rows:
            self.tap(net, side, kind, oxide=oxide)
        # closed on Activ and Metal1 where the contact rows stop short of the corners
        extra = {"oxide": self.tgo} if oxide == "hv" else {}
        for side in rows[:2] + [(l, bottom, l + w, top), (r - w, bottom, r, top)]:
            if kind == "p":
                self.lay.add_wire(net=self.nets[net], wire=self.activ, implant=self.psd, shape=self.rect(*side),
                                  **extra)
                self.lay.add_portless(prim=self.prims["Substrate"], shape=self.rect(*side))
            else:
                self.lay.add_wire(net=self.nets[net], wire=self.activ, well=self.nwell,
                                  well_net=self.nets[well or net], shape=self.rect(*side), **extra)
            self.wire(net, self.m1, *side)
        if kind == "n":
            e = enclosure
            self.wire(well or net, self.nwell, l - e, bottom - e, r + e, top + e)
        self.lay.layout.add_shape(layer=self.prims["TEXT"], net=None, shape=self.geo.Label(
            origin=self.geo.Point(x=(l + r) / 2, y=bottom + w / 2), text="sub!" if kind == "p" else "well"))
        across, up = r - l, top - bottom
        return (round(across * up - (across - 2 * w) * (up - 2 * w), 6),
                round(2 * (across + up) + 2 * (across + up - 4 * w), 6))

    def stack(self, net, x, y):
        """Via1 and Via2 from Metal1 up to the net's Metal3 rail."""
        self.v1(net, x, y)
        self.wire(net, self.m2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.rail_vias(net, x, y, y)

    def rail_vias(self, net, x, y0, y1, pitch=1.0):
        """Via2s along a Metal2 segment from y0 to y1 where it lies on one of the net's Metal3 rails."""
        placed = 0
        for lo, hi in rail_bands(self.ring, net):
            y = max(y0, lo)
            while y <= min(y1, hi) + 1e-9:
                self.v2(net, x, y)
                placed += 1
                y += pitch
        if not placed:
            raise RuntimeError(f"{net}: Metal2 at x={x} from y={y0} to {y1} meets no {net} rail on Metal3")

    def rppd_offset(self, length):
        """Centre of an Rppd to the centre of its contacts."""
        return length / 2 + self.rppd.min_contact_space + self.cont.width / 2

    def place_rppd(self, name, x, y_port1):
        length, _, _, *width = self.resistors[name]
        y = y_port1 + self.rppd_offset(length)
        self.lay.place(self.insts[name], x=x, y=y)
        self.rppd_bodies.append((x, y, length, width[0] if width else RPPD_W_UM))
        return y_port1 + 2 * self.rppd_offset(length)

    # MOSFET rows
    def row(self, start, names, x0, y0, vertical=False):
        """MOSFETs in a row sharing contacted diffusions, left to right (bottom to
        top when vertical), from the diffusion on net `start`; (x0, y0) is the
        outer edge of the first diffusion, on the row's centre line."""
        result = MosRow()
        devs = [self.devices[n] for n in names]
        kind = devs[0][0]
        nets = [start]
        for name, (_, _, _, drain, _, source, *_) in zip(names, devs):
            if nets[-1] not in (drain, source):
                raise ValueError(f"{name} shares no net with the diffusion on {nets[-1]}")
            left, right = (drain, source) if nets[-1] == drain else (source, drain)
            self.nets[left].childports += self.insts[name].ports["sourcedrain1"]
            self.nets[right].childports += self.insts[name].ports["sourcedrain2"]
            nets.append(right)
        widths = [d[1] for d in devs]

        def at(u):
            return (x0, y0 + u) if vertical else (x0 + u, y0)

        u = STRIP / 2
        for i, net in enumerate(nets):
            h = min(widths[max(i - 1, 0)], widths[min(i, len(widths) - 1)])
            kwargs = {"bottom_oxide": self.tgo} if device_oxide(devs[0]) == "hv" else {}
            if kind == "p":
                body = device_body(devs[0])
                kwargs.update(bottom_implant=self.psd, bottom_well=self.nwell, well_net=self.nets[body])
            if vertical:
                kwargs.update(bottom_width=h, bottom_height=STRIP, top_enclosure=self.prp.Enclosure((0.05, 0.0)))
            else:
                kwargs.update(bottom_width=STRIP, bottom_height=h, top_enclosure=self.prp.Enclosure((0.0, 0.05)))
            x, y = at(u)
            lay = self.lay.add_wire(net=self.nets[net], wire=self.cont, x=x, y=y, bottom=self.activ, **kwargs)
            result.strips.append(Strip(net, x, y, lay.bounds(mask=self.m1.mask)))
            if i == len(names):
                break
            l = devs[i][2]
            u += SD_PITCH + l / 2
            x, y = at(u)
            rotation = self.geo.Rotation.R90 if vertical else self.geo.Rotation.R0
            lay = self.lay.place(self.insts[names[i]], x=x, y=y, rotation=rotation)
            result.gates[names[i]] = lay.bounds(mask=self.poly.mask)
            u += l / 2 + SD_PITCH
        return result


def rail_bands(ring: Ring, net: str, margin: float = 0.35) -> list[tuple[float, float]]:
    """Where a Via2 may land on the net's Metal3 rails."""
    bands = [(r.lo + margin, r.hi - margin) for r in ring.rails if r.net == net and r.layer == "Metal3"]
    if not bands:
        raise RuntimeError(f"no {net} rail on Metal3")
    return bands


def nearest_on_rail(ring: Ring, net: str, y: float) -> float:
    return min((min(max(y, lo), hi) for lo, hi in rail_bands(ring, net)), key=lambda v: abs(v - y))


def add_polyres(layout: db.Layout, top: db.Cell, bodies: list[tuple],
                report: draw.DrawingReport, names: str) -> None:
    """PolyRes over each vertical rppd body (x, y centre, length[, width], RPPD_W_UM wide unless given)."""
    region = db.Region()
    for x, y, length, *width in bodies:
        half = (width[0] if width else RPPD_W_UM) / 2
        region.insert(db.Box(um(x - half), um(y - length / 2), um(x + half), um(y + length / 2)))
    top.shapes(layout.layer(*POLYRES)).insert(region)
    report.fallback(
        f"PolyRes (128/0) over each Rppd body ({names})",
        "the technology of c4m-pdk-ihpsg13g2 has no PolyRes layer; the kit's KLayout LVS "
        "(res_derivations.lvs) and Magic's GDS reader need it to see an rppd",
    )
