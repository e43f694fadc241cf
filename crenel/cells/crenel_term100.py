"""crenel_term100: the 100 ohm differential termination, a ring slice.

Circuit (cdl/crenel_term100.cdl): two rppd legs, inp to vcm and vcm to inn,
each w = 4 um, l = 0.5 um, over substrate tied to iovss by one ptap.

Leg size.  The kit's rppd model (libs.tech/ngspice/models/resistors_mod.lib)
gives R = rsh * l / (w + 6 nm) + 2 * 35 ohm*um / w, with rsh = 260 ohm/sq at
res_typ.  Rppd.e sets l >= 0.5 um, so 50 ohm needs w = (260 * 0.5 + 70) / 50
= 4 um: R = 32.45 + 17.5 = 49.95 ohm a leg.

Floor plan (um, cell origin at the lower left; the slice is 5 um wide):
  - the legs lie across the slice, current along x, side by side and mirror
    images about x = 2.5: inp head | p body | shared vcm head | n body | inn head.
    The two Rppd instances overlap at the vcm head so exactly that their
    contact columns coincide (x = 2.5); the bodies stay 0.56 um apart (Sal.b 0.42).
  - inp, vcm and inn rise on equal Metal2 straps to the top edge, where they
    are the cell's pins; mirror symmetry keeps the two legs' wiring equal, which
    the leg_ratio row (0.98 to 1.02) asks for.  Stacked legs would fit 4 um but
    give the lower leg a strap about 5 um longer.
  - one ptap under the iovss rail (y 126 to 134) ties the substrate below the
    resistors to iovss through Via1 and Via2.
  - x < 1 and x > 4 are the frame's edge zones: rails only.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from crenel import draw
from crenel.frame import Frame, um
from crenel.ring import Ring

NAME = "crenel_term100"
LEF_CLASS = "PAD INOUT"
PIN_DIRECTIONS = {"inp": "INOUT", "inn": "INOUT", "vcm": "INOUT"}
WIDTH_UM = 5.0
LEG_W_UM = 4.0
LEG_L_UM = 0.5
LEG_Y_UM = 176.0          # centre line of the legs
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
    rppd, metal1, metal2 = prims["Rppd"], prims["Metal1"], prims["Metal2"]
    via1, via2, cont = prims["Via1"], prims["Via2"], prims["Cont"]
    activ, psd = prims["Activ"], prims["pSD"]

    cell = pm_cell.Cell(name=NAME, tech=pdk.tech, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab)
    ckt = cell.new_circuit()
    nets = {n: ckt.new_net(name=n, external=True)
            for n in ("inp", "inn", "vcm", "iovdd", "iovss", "vdd", "vss")}
    rp = ckt.instantiate(rppd, name="rp", width=LEG_W_UM, length=LEG_L_UM)
    rn = ckt.instantiate(rppd, name="rn", width=LEG_W_UM, length=LEG_L_UM)
    nets["inp"].childports += rp.ports["port1"]
    nets["vcm"].childports += rp.ports["port2"]
    nets["vcm"].childports += rn.ports["port1"]
    nets["inn"].childports += rn.ports["port2"]
    layouter = cell.new_circuitlayouter()

    # Rppd draws its length along y with port1 at the bottom; turned by 270
    # degrees, port1 lies to the left.  Both legs run port1 to port2 left to
    # right: inp -> vcm, vcm -> inn.
    cont_off = 0.5 * LEG_L_UM + rppd.min_contact_space + 0.5 * cont.width   # 0.53 um
    x_p, x_n = xc - cont_off, xc + cont_off
    lay_p = layouter.place(rp, x=x_p, y=LEG_Y_UM, rotation=geo.Rotation.R270)
    lay_n = layouter.place(rn, x=x_n, y=LEG_Y_UM, rotation=geo.Rotation.R270)
    report.pdkmaster("Rppd legs rp and rn (GatPoly, SalBlock, pSD, EXTBlock, Cont, Metal1 heads)")

    heads = {
        "inp": lay_p.bounds(mask=metal1.mask, net=nets["inp"]),
        "vcm": lay_p.bounds(mask=metal1.mask, net=nets["vcm"]),
        "inn": lay_n.bounds(mask=metal1.mask, net=nets["inn"]),
    }
    if not (heads["inp"].center.x < heads["vcm"].center.x < heads["inn"].center.x):
        raise RuntimeError(f"Rppd heads are not in the order inp, vcm, inn: {heads}")

    # Straps: Via1 rows on each head, Metal2 from the head to the top edge (the pin).
    strap_w = 0.5
    for name, head in heads.items():
        net = nets[name]
        layouter.add_wire(
            net=net, wire=via1, x=head.center.x, y=head.center.y,
            bottom_width=head.width, bottom_height=head.height,
            bottom_enclosure="tall", top_enclosure="tall",
        )
        strap = geo.Rect(
            left=head.center.x - strap_w / 2, bottom=head.bottom,
            right=head.center.x + strap_w / 2, top=ring.height,
        )
        layouter.add_wire(net=net, wire=metal2, pin=metal2.pin, shape=strap)
    report.pdkmaster("Via1 on the three heads; Metal2 straps inp, vcm, inn to the top edge, with Metal2.pin")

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

    # What PDKMaster cannot draw.
    body = db.Region()
    for x in (x_p, x_n):
        body.insert(db.Box(um(x - LEG_L_UM / 2), um(LEG_Y_UM - LEG_W_UM / 2),
                           um(x + LEG_L_UM / 2), um(LEG_Y_UM + LEG_W_UM / 2)))
    top.shapes(ly.layer(*POLYRES)).insert(body)
    report.fallback(
        "PolyRes (128/0) over each Rppd body",
        "the technology of c4m-pdk-ihpsg13g2 has no PolyRes layer; the kit's KLayout LVS "
        "(res_derivations.lvs) and Magic's GDS reader need it to see an rppd",
    )
    frame.draw_outline(ly, top, report)

    path = draw.write_gds(ly, out_dir / f"{NAME}.gds")
    return path, report

