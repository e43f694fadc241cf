"""crenel_term100: the 100 ohm differential termination, a 14 um ring slice."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from crenel import draw
from crenel.checks.em import CurrentPaths, record_path
from crenel.frame import Frame, um
from crenel.ring import Ring

NAME = "crenel_term100"
LEF_CLASS = "PAD INOUT"
PIN_DIRECTIONS = {"inp": "INOUT", "inn": "INOUT", "vcm": "INOUT"}
# Legs: the kit's rppd model gives R = rsh * l / (w + 6 nm) + 2 * 35 ohm*um / w,
# 49.5 ohm at typ (260 ohm/sq) for these.  w is set by current: 4.5 mA needs
# 3.75 um at 1.2 mA/um, 7.5 um at half that, and the heads need 30 contacts
# (0.15 mA each at half the process value), which a 10.5 um head holds.  l
# centres rdiff between the corners (91 to 109 ohm at slow, fast and -40 to 125 C).
WIDTH_UM = 14.0
LEG_W_UM = 10.5
LEG_L_UM = 1.73
LEG_Y_UM = 172.5          # centre line of the legs
# Straps: 4.5 mA needs 2.25 um of Metal2; three straps take 8 um of the core,
# which the frame's edge zones set at 8.36 um.
STRAP_W_UM = 2.5
STRAP_GAP_UM = 0.25       # Mn.e: 0.24 between wide Metal2 lines
TAP_Y_UM = 130.0          # centre of the substrate tie, inside the iovss rail 126 to 134
POLYRES = (128, 0)        # PolyRes: the kit's resistor recognition layer


def build(ring: Ring, out_dir: Path) -> tuple[Path, draw.DrawingReport]:
    from c4m.pdk import ihpsg13g2 as pdk
    from pdkmaster.design import cell as pm_cell
    from pdkmaster.technology import geometry as geo

    report = draw.DrawingReport(NAME)
    frame = Frame(ring=ring, width=WIDTH_UM)
    xc = WIDTH_UM / 2

    prims = pdk.tech.primitives
    metal2 = prims["Metal2"]
    via1, via2, cont = prims["Via1"], prims["Via2"], prims["Cont"]
    activ, psd = prims["Activ"], prims["pSD"]

    cell = pm_cell.Cell(name=NAME, tech=pdk.tech, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab)
    ckt = cell.new_circuit()
    nets = {n: ckt.new_net(name=n, external=True)
            for n in ("inp", "inn", "vcm", "iovdd", "iovss", "vdd", "vss")}
    layouter = cell.new_circuitlayouter()
    paths = CurrentPaths(NAME)
    legs = draw_legs(ckt, layouter, nets, ("inp", "vcm", "inn"), ("rp", "rn"), xc, LEG_Y_UM, report)

    # Straps: Metal2 from each head to the top edge (the pin), sharing the core
    # equally; each head lies under its own strap.
    pitch = STRAP_W_UM + STRAP_GAP_UM
    strap_x = {"inp": xc - pitch, "vcm": xc, "inn": xc + pitch}
    for name, head in legs.heads.items():
        net = nets[name]
        strap = geo.Rect(
            left=strap_x[name] - STRAP_W_UM / 2, bottom=head.bottom,
            right=strap_x[name] + STRAP_W_UM / 2, top=ring.height,
        )
        if not (strap.left <= head.left and head.right <= strap.right):
            raise RuntimeError(f"the {name} head {head} is not under its strap {strap}")
        layouter.add_wire(net=net, wire=metal2, pin=metal2.pin, shape=strap)
        frame.add_stub(layouter, net, strap_x[name])
        paths.metal(name, "Metal2", (strap.left, strap.bottom, strap.right, strap.top), "y",
                    "strap, head to top edge")
        legs.record(paths, name)
    report.pdkmaster("Metal2 straps inp, vcm, inn to the top edge, with Metal2.pin, "
                     "each with a Via2 and Metal3 stub with Metal3.pin")

    # Substrate tie: ptap (Activ in pSD) with Cont, Metal1, Via1, Metal2, Via2 up to the iovss rail.
    tap_w, tap_h = 2.0, 1.0
    layouter.add_wire(
        net=nets["iovss"], wire=cont, x=xc, y=TAP_Y_UM,
        bottom=activ, bottom_implant=psd,
        bottom_width=tap_w, bottom_height=tap_h,
    )
    layouter.add_wire(
        net=nets["iovss"], wire=via1, x=xc, y=TAP_Y_UM,
        bottom_width=tap_w, bottom_height=tap_h,
    )
    layouter.add_wire(
        net=nets["iovss"], wire=via2, x=xc, y=TAP_Y_UM,
        bottom_width=tap_w, bottom_height=tap_h,
    )
    # The ptap1 marker, as the kit's ptap1 cell draws it: Substrate over the tie
    # and the text sub! on TEXT.  The kit's KLayout LVS then extracts the tie as
    # the ptap1 device of the CDL (without it, a plain tap is a wire there);
    # signoff's LVS takes ptap1 as a wire either way.
    tap_box = geo.Rect.from_size(center=geo.Point(x=xc, y=TAP_Y_UM), width=tap_w, height=tap_h)
    layouter.add_portless(prim=prims["Substrate"], shape=tap_box)
    layouter.layout.add_shape(layer=prims["TEXT"], net=None,
                              shape=geo.Label(origin=tap_box.center, text="sub!"))
    report.pdkmaster("ptap substrate tie (Activ, pSD, Cont) and Via1, Metal2, Via2 up to the iovss rail; "
                     "ptap1 marker (Substrate and the text sub! on TEXT)")

    frame.add_rails(layouter, nets)
    report.pdkmaster("frame rails: every rail of the ring reader on Metal3 to TopMetal2, with pin shapes",
                     "crenel.frame adds them to the cell's layouter")

    ly = draw.export_pdkmaster(cell)
    top = ly.cell(NAME)

    legs.add_polyres(ly, top, report)
    frame.draw_outline(ly, top, report)

    path = draw.write_gds(ly, out_dir / f"{NAME}.gds")
    paths.write(record_path(out_dir, NAME))
    return path, report



class Legs:
    """Two Rppd legs in a row, their three heads and bodies, as draw_legs placed them."""

    def __init__(self, names, resistors, heads, bodies):
        self.names = names        # pins at the left, middle and right heads
        self.resistors = resistors
        self.heads = heads        # pin -> geo.Rect of the head's Metal1
        self.bodies = bodies      # (left, bottom, right, top) of each Rppd body

    def record(self, paths: CurrentPaths, name: str) -> None:
        """Via1, Cont and the leg body that carry the pin's whole current, after its own metal."""
        head = self.heads[name]
        box = (head.left, head.bottom, head.right, head.top)
        paths.cuts(name, "Via1", box, f"Via1 on the {name} head")
        paths.cuts(name, "Cont", box, f"Cont on the {name} head")
        index = 1 if name == self.names[2] else 0
        paths.rppd(name, self.bodies[index], "x", f"rppd body {self.resistors[index]}")

    def add_polyres(self, layout: db.Layout, top: db.Cell, report: draw.DrawingReport) -> None:
        body = db.Region()
        for box in self.bodies:
            body.insert(db.Box(*(um(v) for v in box)))
        top.shapes(layout.layer(*POLYRES)).insert(body)
        report.fallback(
            "PolyRes (128/0) over each Rppd body",
            "the technology of c4m-pdk-ihpsg13g2 has no PolyRes layer; the kit's KLayout LVS "
            "(res_derivations.lvs) and Magic's GDS reader need it to see an rppd",
        )


def draw_legs(ckt, layouter, nets: dict, names: tuple[str, str, str], resistors: tuple[str, str],
              xc: float, yc: float, report: draw.DrawingReport) -> Legs:
    """The termination: two Rppd legs across x centred on (xc, yc), left head | body |
    middle head | body | right head, with a Via1 array on each head."""
    from c4m.pdk import ihpsg13g2 as pdk
    from pdkmaster.technology import geometry as geo

    prims = pdk.tech.primitives
    rppd, metal1, via1, cont = prims["Rppd"], prims["Metal1"], prims["Via1"], prims["Cont"]
    left, middle, right = names
    rp = ckt.instantiate(rppd, name=resistors[0], width=LEG_W_UM, length=LEG_L_UM)
    rn = ckt.instantiate(rppd, name=resistors[1], width=LEG_W_UM, length=LEG_L_UM)
    nets[left].childports += rp.ports["port1"]
    nets[middle].childports += rp.ports["port2"]
    nets[middle].childports += rn.ports["port1"]
    nets[right].childports += rn.ports["port2"]

    # The two Rppds overlap at the middle head so that their contact columns
    # coincide.  Rppd draws its length along y with port1 at the bottom; turned
    # by 270 degrees, port1 lies to the left.
    cont_off = 0.5 * LEG_L_UM + rppd.min_contact_space + 0.5 * cont.width
    x_p, x_n = xc - cont_off, xc + cont_off
    lay_p = layouter.place(rp, x=x_p, y=yc, rotation=geo.Rotation.R270)
    lay_n = layouter.place(rn, x=x_n, y=yc, rotation=geo.Rotation.R270)
    heads = {
        left: lay_p.bounds(mask=metal1.mask, net=nets[left]),
        middle: lay_p.bounds(mask=metal1.mask, net=nets[middle]),
        right: lay_n.bounds(mask=metal1.mask, net=nets[right]),
    }
    if not (heads[left].center.x < heads[middle].center.x < heads[right].center.x):
        raise RuntimeError(f"Rppd heads are not in the order {', '.join(names)}: {heads}")
    for name, head in heads.items():
        layouter.add_wire(
            net=nets[name], wire=via1, x=head.center.x, y=head.center.y,
            bottom_width=head.width, bottom_height=head.height,
            bottom_enclosure="tall", top_enclosure="tall",
        )
    report.pdkmaster(f"termination: Rppd legs {resistors[0]} and {resistors[1]} (GatPoly, SalBlock, pSD, "
                     "EXTBlock, Cont, Metal1 heads), Via1 on the three heads")
    bodies = [(x - LEG_L_UM / 2, yc - LEG_W_UM / 2, x + LEG_L_UM / 2, yc + LEG_W_UM / 2) for x in (x_p, x_n)]
    return Legs(names, resistors, heads, bodies)
