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

    # Legs across the slice, mirrored about its centre: inp head | p body | vcm
    # head | n body | inn head.  The two Rppds overlap at the vcm head so that
    # their contact columns coincide, and the mirror keeps both legs' wiring equal.
    # Rppd draws its length along y with port1 at the bottom; turned by 270
    # degrees, port1 lies to the left.
    cont_off = 0.5 * LEG_L_UM + rppd.min_contact_space + 0.5 * cont.width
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
    # The straps share the core equally; each head lies under its own strap.
    pitch = STRAP_W_UM + STRAP_GAP_UM
    strap_x = {"inp": xc - pitch, "vcm": xc, "inn": xc + pitch}
    legs = {"inp": x_p, "vcm": x_p, "inn": x_n}
    paths = CurrentPaths(NAME)
    for name, head in heads.items():
        net = nets[name]
        layouter.add_wire(
            net=net, wire=via1, x=head.center.x, y=head.center.y,
            bottom_width=head.width, bottom_height=head.height,
            bottom_enclosure="tall", top_enclosure="tall",
        )
        strap = geo.Rect(
            left=strap_x[name] - STRAP_W_UM / 2, bottom=head.bottom,
            right=strap_x[name] + STRAP_W_UM / 2, top=ring.height,
        )
        if not (strap.left <= head.left and head.right <= strap.right):
            raise RuntimeError(f"the {name} head {head} is not under its strap {strap}")
        layouter.add_wire(net=net, wire=metal2, pin=metal2.pin, shape=strap)
        frame.add_stub(layouter, net, strap_x[name])

        # Each pin's whole current: strap, Via1 and Cont on its head, then the leg
        head_box = (head.left, head.bottom, head.right, head.top)
        paths.metal(name, "Metal2", (strap.left, strap.bottom, strap.right, strap.top), "y",
                    "strap, head to top edge")
        paths.cuts(name, "Via1", head_box, f"Via1 on the {name} head")
        paths.cuts(name, "Cont", head_box, f"Cont on the {name} head")
        leg = legs[name]
        paths.rppd(name, (leg - LEG_L_UM / 2, LEG_Y_UM - LEG_W_UM / 2, leg + LEG_L_UM / 2,
                          LEG_Y_UM + LEG_W_UM / 2), "x", f"rppd body {'rp' if leg == x_p else 'rn'}")
    report.pdkmaster("Via1 on the three heads; Metal2 straps inp, vcm, inn to the top edge, with Metal2.pin, "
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
    paths.write(record_path(out_dir, NAME))
    return path, report

