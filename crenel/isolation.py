"""An nWell-hole/nBuLay isolation box drawn as plain layers."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from crenel.draw import DrawingReport
from crenel.frame import DBU, um

# The kit's GDS numbers (libs.tech/klayout/tech/sg13g2.map)
ACTIV, CONT, METAL1, PSD = (1, 0), (6, 0), (8, 0), (14, 0)
NWELL, NBULAY, SUBSTRATE, TEXT = (31, 0), (32, 0), (40, 0), (63, 0)

# Tie cross-section, both rings
CONT_UM = 0.16            # Cnt.a
CONT_SPACE = 0.18         # Cnt.b
TIE_UM = 0.30             # Cnt.a plus Cnt.c (0.07) on both sides; Metal1 as wide

# Hole to NWell ring
PSD_OVER = 0.03           # pSD.c1
NWELL_GAP = 0.39          # nmosi.c, Iso-PWell-Activ to NWell
NBULAY_OVERLAP = 0.85     # nmosi.b (1.24 from Iso-PWell-Activ to the nBuLay edge) less NWELL_GAP
NBULAY_INSET = 0.40       # the kit's isolbox PCell at a 1.05 um well
NWELL_UM = NBULAY_OVERLAP + NBULAY_INSET
NTAP_ENCLOSURE = (NWELL_UM - TIE_UM) / 2   # 0.475, over NW.e (0.24)

# Devices in the hole keep INNER_UM from the ptap1 ring's Activ: pSD.b (0.31)
# past its pSD, which also covers TGO.b (0.27), pSD.d and Act.b
INNER_UM = PSD_OVER + 0.31
MIN_INNER_UM = TIE_UM     # one contacted diffusion

# A shape of another net outside the box, from the NWell's outer edge
KEEPOUT_UM = {
    "Activ": 0.62,                      # NW.d1 and NW.f1; NBL.e and NBL.f are nearer
    "NWell": 1.8,                       # NW.b1; NBL.d from our nBuLay gives the same
    "nBuLay": 3.2 - NBULAY_INSET,       # NBL.c
}

WHY = ("the technology of c4m-pdk-ihpsg13g2 has no nBuLay, and the kit's isolbox PCell is not used "
       "because its Recog.diode and \"isolbox\" text make the kit's KLayout LVS extract an isolbox "
       "device that signoff's lvs has no counterpart for")
WHY_MARKS = ("the kit's KLayout LVS extracts a ptap1 only under Substrate with a \"sub!\" text on TEXT "
             "(63/0) and an ntap1 only in an NWell with a \"well\" text; without them both rings are "
             "plain ties and the CDL's ptap1 and ntap1 have no counterpart")

Box = tuple[float, float, float, float]


@dataclass
class IsolationBox:
    outer: Box                    # NWell outline
    inner: Box                    # free for devices' Activ, GatPoly, pSD and ThickGateOx
    ring_metal1: list[Box]        # NWell ring's ntap1 (iovdd)
    hole_metal1: list[Box]        # the hole's ptap1 (the isolated p-well's tie)
    ntap_area: float              # um2, drawn tie Activ
    ntap_perimeter: float         # um, both edges of the ring
    ptap_area: float
    ptap_perimeter: float


def grown(box: Box, by: float) -> Box:
    left, bottom, right, top = box
    return (round(left - by, 6), round(bottom - by, 6), round(right + by, 6), round(top + by, 6))


def keepout(box: IsolationBox, layer: str = "nBuLay") -> Box:
    """The outline that a shape of another net on `layer` (Activ, NWell or nBuLay) must stay out of."""
    if layer not in KEEPOUT_UM:
        raise ValueError(f"no keep-out for layer {layer!r}; known: {', '.join(KEEPOUT_UM)}")
    return grown(box.outer, KEEPOUT_UM[layer])


def _dbu_box(box: Box) -> db.Box:
    return db.Box(*(um(round(v, 6)) for v in box))


def _ring(outside: Box, width: float) -> db.Region:
    return db.Region(_dbu_box(outside)) - db.Region(_dbu_box(grown(outside, -width)))


def _sides(outside: Box, width: float) -> list[Box]:
    left, bottom, right, top = outside
    return [(left, bottom, right, round(bottom + width, 6)), (left, round(top - width, 6), right, top),
            (left, bottom, round(left + width, 6), top), (round(right - width, 6), bottom, right, top)]


def _run(start: int, stop: int) -> list[int]:
    """Contact centres from start to stop (dbu, contact edges), at Cnt.b or wider, on the grid."""
    size, pitch = um(CONT_UM), um(CONT_UM + CONT_SPACE)
    count = (stop - start + um(CONT_SPACE)) // pitch
    spare = (stop - start) - (count * pitch - um(CONT_SPACE))
    first = start + spare // 10 * 5 + size // 2
    return [first + i * pitch for i in range(count)]


def _contacts(outside: Box) -> db.Region:
    """One row of contacts along the middle of a TIE_UM-wide ring, one at each corner."""
    left, bottom, right, top = (um(v) for v in outside)
    half, size, gap = um(TIE_UM) // 2, um(CONT_UM), um(CONT_SPACE)
    xs = (left + half, right - half)
    ys = (bottom + half, top - half)
    centres = [(x, y) for x in xs for y in ys]
    inner = (xs[0] + size // 2 + gap, xs[1] - size // 2 - gap)
    centres += [(x, y) for y in ys for x in _run(*inner)]
    inner = (ys[0] + size // 2 + gap, ys[1] - size // 2 - gap)
    centres += [(x, y) for x in xs for y in _run(*inner)]
    region = db.Region()
    for x, y in centres:
        region.insert(db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    return region


def _check_hole(hole: Box) -> None:
    if len(hole) != 4:
        raise ValueError(f"hole {hole!r} is not (left, bottom, right, top)")
    for name, value in zip(("left", "bottom", "right", "top"), hole):
        try:
            um(value)
        except ValueError as err:
            raise ValueError(f"hole {name}: {err}") from None
    width, height = hole[2] - hole[0], hole[3] - hole[1]
    least = 2 * INNER_UM + MIN_INNER_UM
    if width < least - 1e-9 or height < least - 1e-9:
        raise ValueError(f"hole {width:.3f} x {height:.3f} um is too small: devices keep {INNER_UM} um "
                         f"from the ptap1 ring, so each side needs at least {least:.2f} um")


def draw_box(layout: db.Layout, cell: db.Cell, hole: Box, report: DrawingReport, label: str) -> IsolationBox:
    """Draw the box around `hole`, the inside edge of its ptap1 ring (um), into `cell`."""
    _check_hole(hole)
    if abs(layout.dbu - DBU) > 1e-12:
        raise ValueError(f"layout dbu {layout.dbu} um; the box is drawn in {DBU} um units")

    def shapes(layer):
        return cell.shapes(layout.layer(*layer))

    # ptap1 ring in the hole
    ptap = grown(hole, TIE_UM)
    ptap_region = _ring(ptap, TIE_UM)
    shapes(ACTIV).insert(ptap_region)
    shapes(METAL1).insert(ptap_region)
    shapes(SUBSTRATE).insert(ptap_region)
    shapes(PSD).insert(_ring(grown(ptap, PSD_OVER), TIE_UM + 2 * PSD_OVER))
    shapes(CONT).insert(_contacts(ptap))

    # NWell ring and its ntap1
    hole_edge = grown(ptap, NWELL_GAP)
    outer = grown(hole_edge, NWELL_UM)
    shapes(NWELL).insert(_ring(outer, NWELL_UM))
    ntap = grown(outer, -NTAP_ENCLOSURE)
    ntap_region = _ring(ntap, TIE_UM)
    shapes(ACTIV).insert(ntap_region)
    shapes(METAL1).insert(ntap_region)
    shapes(CONT).insert(_contacts(ntap))

    # nBuLay under the hole and the inner part of the ring
    shapes(NBULAY).insert(_dbu_box(grown(outer, -NBULAY_INSET)))

    # tie marks for the kit's LVS
    mark_x = (um(hole[0]) + um(hole[2])) // 10 * 5
    shapes(TEXT).insert(db.Text("sub!", db.Trans(db.Point(mark_x, um(ptap[1]) + um(TIE_UM) // 2))))
    shapes(TEXT).insert(db.Text("well", db.Trans(db.Point(mark_x, um(ntap[1]) + um(TIE_UM) // 2))))

    report.fallback(f"{label}: isolation box, nBuLay (32/0), NWell ring with ntap1, ptap1 ring in the hole", WHY)
    report.fallback(f"{label}: Substrate (40/0) over the hole's ptap1, \"sub!\" and \"well\" texts on TEXT (63/0)",
                    WHY_MARKS)

    def area(region):
        return round(region.area() * DBU * DBU, 6)

    def perimeter(region):
        return round(region.perimeter() * DBU, 6)

    return IsolationBox(
        outer=outer, inner=grown(hole, -INNER_UM),
        ring_metal1=_sides(ntap, TIE_UM), hole_metal1=_sides(ptap, TIE_UM),
        ntap_area=area(ntap_region), ntap_perimeter=perimeter(ntap_region),
        ptap_area=area(ptap_region), ptap_perimeter=perimeter(ptap_region),
    )
