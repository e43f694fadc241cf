"""crenel_abut: every drawn ring cell beside the kit's ring cells and beside each other."""
from __future__ import annotations

import argparse
import importlib
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from crenel import draw, frame
from crenel.errors import InputError
from crenel.frame import KIT_GDS, METAL_GDS, PR_BOUNDARY, TEXT, kit_path, um
from crenel.ring import Ring, default_lef, read_ring

NAME = "crenel_abut"

# Drawn ring cells; each new ring cell joins here when it is drawn.
DRAWN = ("crenel_term100", "crenel_ibias", "crenel_clamp33", "crenel_rx")

# Kit edges (macro, its own side) in groups whose strips are equal within the depth that
# can still meet a shape of ours (crenel.frame.strip_depths); a left edge is compared
# with a right edge flipped in x.  The first edge of each group stands for the rest, and
# is taken from one of the group's smallest cells; the 30 mA pads, whose own Metal1 pin shapes
# are off the 5 nm grid, stand for none.
KIT_EDGES = (
    (("sg13g2_Filler200", "L"), ("sg13g2_Filler200", "R")),
    (("sg13g2_Filler400", "L"), ("sg13g2_Filler400", "R")),
    (("sg13g2_Filler1000", "L"), ("sg13g2_Filler1000", "R"), ("sg13g2_Filler2000", "L"),
     ("sg13g2_Filler2000", "R"), ("sg13g2_Filler4000", "L"), ("sg13g2_Filler4000", "R"),
     ("sg13g2_Filler10000", "L"), ("sg13g2_Filler10000", "R")),
    (("sg13g2_IOPadIn", "L"), ("sg13g2_IOPadIOVss", "L"), ("sg13g2_IOPadVss", "L")),
    (("sg13g2_IOPadIn", "R"), ("sg13g2_IOPadIOVss", "R"), ("sg13g2_IOPadVss", "R")),
    (("sg13g2_IOPadOut4mA", "L"), ("sg13g2_IOPadOut4mA", "R"), ("sg13g2_IOPadOut16mA", "L"),
     ("sg13g2_IOPadOut16mA", "R"), ("sg13g2_IOPadOut30mA", "L"), ("sg13g2_IOPadOut30mA", "R"),
     ("sg13g2_IOPadTriOut4mA", "L"), ("sg13g2_IOPadTriOut4mA", "R"), ("sg13g2_IOPadTriOut16mA", "L"),
     ("sg13g2_IOPadTriOut16mA", "R"), ("sg13g2_IOPadTriOut30mA", "L"), ("sg13g2_IOPadTriOut30mA", "R"),
     ("sg13g2_IOPadInOut4mA", "L"), ("sg13g2_IOPadInOut4mA", "R"), ("sg13g2_IOPadInOut16mA", "L"),
     ("sg13g2_IOPadInOut16mA", "R"), ("sg13g2_IOPadInOut30mA", "L"), ("sg13g2_IOPadInOut30mA", "R"),
     ("sg13g2_IOPadAnalog", "L"), ("sg13g2_IOPadAnalog", "R")),
    (("sg13g2_IOPadIOVdd", "L"), ("sg13g2_IOPadIOVdd", "R")),
    (("sg13g2_IOPadVdd", "L"), ("sg13g2_IOPadVdd", "R")),
)

# Rows stand this far apart: the kit reaches 0.62 um past a top edge and nothing past a
# bottom edge, and no spacing rule is wider than TM2.bR's 5 um.
ROW_GAP_UM = 10.0
# A row longer than this many cells is cut after one of ours, which starts the next row again.
ROW_PARTS = 24

# Here vss is labelled and wired as iovss.  The kit's pads tie the substrate to both, and
# signoff's lvs takes a tap as a wire, so it finds them shorted; each ring cell's own lvs
# keeps them apart.
JOINED = {"vss": "iovss"}


@dataclass(frozen=True, order=True)
class Part:
    name: str
    mirrored: bool        # flipped in x (LEF's MY)

    @property
    def kit(self) -> bool:
        return self.name not in DRAWN


@dataclass(frozen=True)
class Junction:
    left: Part
    right: Part


def kit_left(macro: str, side: str) -> Part:
    """The kit cell placed on the left of a junction, showing its edge `side` to the right."""
    return Part(macro, side == "L")


def kit_right(macro: str, side: str) -> Part:
    return Part(macro, side == "R")


def facing(junction: Junction) -> frozenset:
    """The two edges that meet, as (cell, own side).  A junction and its mirror image
    meet the same two edges, so one of them stands for both."""
    left, right = junction.left, junction.right
    return frozenset({(left.name, "L" if left.mirrored else "R"), (right.name, "R" if right.mirrored else "L")})


def junctions() -> list[Junction]:
    """Each edge of each drawn cell against each kit edge group and against each edge of
    each drawn cell, once.  Kit cells stay unflipped where their group allows, so that a
    row can put one kit cell between two of ours."""
    out = []
    for cell in DRAWN:
        plain, flipped = Part(cell, False), Part(cell, True)
        for group in KIT_EDGES:
            macro = group[0][0]
            sides = {side for name, side in group if name == macro}
            kit = Part(macro, False)
            out.append(Junction(kit, plain) if "R" in sides else Junction(flipped, kit))
            out.append(Junction(plain, kit) if "L" in sides else Junction(kit, flipped))
    seen = set()
    for left in DRAWN:
        for right in DRAWN:
            for left_mirrored in (False, True):
                for right_mirrored in (False, True):
                    junction = Junction(Part(left, left_mirrored), Part(right, right_mirrored))
                    if facing(junction) not in seen:
                        seen.add(facing(junction))
                        out.append(junction)
    return out


def rows(junction_list: list[Junction] | None = None) -> list[list[Part]]:
    """Rows of abutted parts in which each junction occurs exactly once.

    The junctions are the arcs of a directed multigraph on the parts; a virtual
    node balances every part and Hierholzer's walk over the whole graph, cut at
    the virtual arcs, gives the rows.
    """
    arcs = list(junctions() if junction_list is None else junction_list)
    start = Part("", False)
    out_arcs: dict[Part, list[Part]] = defaultdict(list)
    balance: dict[Part, int] = defaultdict(int)
    for j in arcs:
        out_arcs[j.left].append(j.right)
        balance[j.left] += 1
        balance[j.right] -= 1
    for part in sorted(balance):
        if balance[part] > 0:
            out_arcs[start] += [part] * balance[part]
        elif balance[part] < 0:
            out_arcs[part] += [start] * -balance[part]
    if not out_arcs[start]:
        first = arcs[0].left
        out_arcs[start].append(first)
        out_arcs[first].append(start)
    for targets in out_arcs.values():
        targets.reverse()             # pop() then takes them in the order written

    stack, walk = [start], []
    while stack:
        node = stack[-1]
        if out_arcs[node]:
            stack.append(out_arcs[node].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    if any(out_arcs.values()):
        raise RuntimeError("the junctions do not form one connected graph")

    found, row = [], []
    for part in walk[1:]:
        if part == start:
            found.append(row)
            row = []
        else:
            row.append(part)
    return [piece for row in found for piece in _cut(row)]


def _cut(row: list[Part]) -> list[list[Part]]:
    pieces = []
    while len(row) > ROW_PARTS:
        at = max((i for i in range(1, ROW_PARTS) if not row[i].kit), default=None)
        if at is None:
            raise RuntimeError(f"no drawn cell to cut the row at within {ROW_PARTS} parts")
        pieces.append(row[: at + 1])
        row = row[at:]
    return pieces + [row]


# Kit edges

def kit_macros(lef: Path | None = None) -> list[str]:
    """Every MACRO of the kit's sg13g2_io LEF but the corner."""
    return frame.ring_macros(Path(lef) if lef else default_lef())


def strip_depths() -> dict[tuple[int, int], float]:
    """How deep each kit layer is compared, from the kit's deck and the frame's zone."""
    return frame.strip_depths(read_ring(), frame.kit_edge().um, kit_path(frame.KIT_DRC))


def edge_strip(layout: db.Layout, name: str, side: str, depths: dict[tuple[int, int], float],
               path: Path | str = "layout") -> dict[tuple[int, int], db.Region]:
    """A cell's shapes from the layer's depth inside its prBoundary's side edge outwards,
    every layer but texts, moved so that the edge is x = 0 with the cell on the left (an
    L edge is flipped in x).  A layer with no depth is taken where it reaches past the edge."""
    cell = layout.cell(name)
    if cell is None:
        raise InputError(path, None, f"no cell {name}")
    outline = _boundary(layout, cell, path)
    far = 10 * outline.width() + 10 * outline.height()
    if side == "R":
        to_edge = db.ICplxTrans(1.0, 0, False, -outline.right, 0)
    elif side == "L":
        to_edge = db.ICplxTrans(1.0, 180, True, outline.left, 0)    # x -> left - x
    else:
        raise ValueError(f"side {side!r} is not L or R")
    strip = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == TEXT:
            continue
        depth = um(depths.get((info.layer, info.datatype), 0.0))
        if side == "R":
            box = db.Box(outline.right - depth, outline.bottom - far, outline.right + far, outline.top + far)
        else:
            box = db.Box(outline.left - far, outline.bottom - far, outline.left + depth, outline.top + far)
        region = db.Region(cell.begin_shapes_rec_overlapping(index, box)) & db.Region(box)
        if not region.is_empty():
            strip[(info.layer, info.datatype)] = region.transformed(to_edge).merged()
    return strip


def edge_groups(layout: db.Layout, macros: list[str], depths: dict[tuple[int, int], float],
                path: Path | str = "layout") -> list[tuple[tuple[str, str], ...]]:
    """The macros' side edges in groups of equal strips, in the order first met."""
    groups: list[tuple[dict, list[tuple[str, str]]]] = []
    for name in macros:
        for side in ("L", "R"):
            strip = edge_strip(layout, name, side, depths, path)
            for shapes, members in groups:
                if shapes.keys() == strip.keys() and all((shapes[k] ^ strip[k]).is_empty() for k in strip):
                    members.append((name, side))
                    break
            else:
                groups.append((strip, [(name, side)]))
    return [tuple(members) for _, members in groups]


def kit_edge_groups(gds: Path | None = None, lef: Path | None = None) -> list[tuple[tuple[str, str], ...]]:
    """The kit's edge groups, read from its GDS and LEF."""
    gds = Path(gds) if gds else kit_path(KIT_GDS)
    return edge_groups(frame.read_gds(gds), kit_macros(lef), strip_depths(), gds)


def _boundary(layout: db.Layout, cell: db.Cell, path: Path) -> db.Box:
    index = layout.find_layer(*PR_BOUNDARY)
    box = cell.dbbox(index) if index is not None else db.DBox()
    if box.empty():
        raise InputError(path, None, f"{cell.name} has no prBoundary (189/4)")
    return db.Box(um(box.left), um(box.bottom), um(box.right), um(box.top))


def _ring_cell(ring: Ring, name: str, out_dir: Path) -> Path:
    path = out_dir / f"{name}.gds"
    if not path.is_file():
        importlib.import_module(f"crenel.cells.{name}").build(ring, out_dir)
    return path


def build(ring: Ring, out_dir: Path, kit_gds: Path | None = None) -> tuple[Path, draw.DrawingReport]:
    report = draw.DrawingReport(NAME)
    kit_gds = Path(kit_gds) if kit_gds else kit_path(KIT_GDS)
    layout = frame.read_gds(kit_gds)
    if abs(layout.dbu - 0.001) > 1e-12:
        raise InputError(kit_gds, None, f"database unit {layout.dbu} um, not 0.001")

    placed = rows()
    cells: dict[str, db.Cell] = {}
    boxes: dict[str, db.Box] = {}
    for name in sorted({p.name for row in placed for p in row if p.kit}):
        cell = layout.cell(name)
        if cell is None:
            raise InputError(kit_gds, None, f"no cell {name}")
        cells[name], boxes[name] = cell, _boundary(layout, cell, kit_gds)
    kit_tops = [c.cell_index() for c in layout.top_cells()]

    for name in DRAWN:
        path = _ring_cell(ring, name, out_dir)
        source = frame.read_gds(path)
        top = source.cell(name)
        if top is None:
            raise InputError(path, None, f"no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(top)
        cells[name], boxes[name] = cell, _boundary(source, top, path)

    height = um(ring.height)
    for name, box in boxes.items():
        if box.height() != height:
            raise InputError(kit_gds if name not in DRAWN else out_dir / f"{name}.gds", None,
                             f"{name} is {box.height() * layout.dbu:g} um high, the ring {ring.height:g}")

    top = layout.create_cell(NAME)
    pitch = height + um(ROW_GAP_UM)
    for index, row in enumerate(placed):
        y, x = index * pitch, 0
        for part in row:
            box = boxes[part.name]
            if part.mirrored:
                trans = db.Trans(db.Trans.M90, x + box.right, y - box.bottom)
            else:
                trans = db.Trans(x - box.left, y - box.bottom)
            top.insert(db.CellInstArray(cells[part.name].cell_index(), trans))
            x += box.width()

        # Rail labels inside the first of our cells, within its edge zone
        first = next(i for i, p in enumerate(row) if not p.kit)
        label_x = sum(boxes[p.name].width() for p in row[:first]) + um(1.0)
        for rail in ring.rails:
            text = db.Text(ring_net(rail.net), db.Trans(label_x, y + um((rail.lo + rail.hi) / 2)))
            top.shapes(layout.layer(METAL_GDS[rail.layer], TEXT)).insert(text)

    for index in kit_tops:
        layout.prune_cell(index, -1)

    report.fallback(
        "kit ring cells: instances of the kit's own cells, read from sg13g2_io.gds at build time",
        "PDKMaster places only cells that it drew; the kit's cells keep their names, and nothing of the kit is committed",
    )
    report.fallback(
        f"drawn ring cells ({', '.join(DRAWN)}): instances of build/gds/CELL.gds, plain and flipped in x",
        "each cell is read from its own GDS; its generator draws it first where that is missing",
    )
    report.fallback(
        f"{len(placed)} rows of abutted cells, {ROW_GAP_UM:g} um apart, one junction a shared edge",
        "placement of existing cells only, with klayout.db",
    )
    report.fallback(
        f"rail labels ({', '.join(RING_NETS)}, the vss rails as iovss) on each rail's metal text datatype (25) in the top cell",
        "signoff takes a label in the top cell as a port; each row's rails are pieces that the level above joins",
    )
    path = draw.write_gds(layout, out_dir / f"{NAME}.gds")
    return path, report


# Schematic

RING_NETS = ("iovdd", "iovss", "vdd")


def ring_net(net: str) -> str:
    return JOINED.get(net, net)


# The kit's own netlist of sg13g2_io, which signoff reads for the kit's subcircuits.
# Its pin order differs from the kit's CDL.
KIT_NETLIST = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"


def subckt_pins(path: Path, names: set[str]) -> dict[str, list[str]]:
    if not path.is_file():
        raise InputError(path, None, "no such file")
    pins: dict[str, list[str]] = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] in names:
            pins[words[1]] = words[2:]
    missing = sorted(names - set(pins))
    if missing:
        raise InputError(path, None, f"no .SUBCKT {missing[0]}")
    return pins


def cdl_text(kit_netlist: Path, cdl_dir: Path) -> str:
    """The top subcircuit: each placed cell by its own subcircuit, the ring nets shared
    and every other pin a net of its instance."""
    placed = rows()
    pins = subckt_pins(kit_netlist, {p.name for row in placed for p in row if p.kit})
    for name in DRAWN:
        pins.update(subckt_pins(cdl_dir / f"{name}.cdl", {name}))
    lines = [
        f"* Generated by crenel/cells/{NAME}.py (python -m crenel.cells.{NAME} --cdl); do not edit.",
        "* The rows of the layout in order; the kit's subcircuits are those of its SPICE netlist.",
        "* vss is joined to iovss, because the kit's pads tie both to the substrate and signoff's lvs",
        "* takes a tap as a wire.",
        f".SUBCKT {NAME} {' '.join(RING_NETS)}",
    ]
    for r, row in enumerate(placed):
        for i, part in enumerate(row):
            inst = f"r{r}c{i}"
            nets = [ring_net(pin) if ring_net(pin) in RING_NETS else f"{inst}_{pin}" for pin in pins[part.name]]
            lines.append(f"X{inst} {' '.join(nets)} {part.name}")
    lines += [f".ENDS {NAME}", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=f"python -m crenel.cells.{NAME}")
    ap.add_argument("--cdl", required=True, help="the CDL to write (cdl/crenel_abut.cdl)")
    args = ap.parse_args(argv)
    text = cdl_text(kit_path(KIT_NETLIST), Path(args.cdl).parent)
    Path(args.cdl).write_text(text)
    print(f"{NAME}: {len(junctions())} junctions in {len(rows())} rows -> {args.cdl}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as err:
        print(f"{NAME}: {err}", file=sys.stderr)
        sys.exit(2)
