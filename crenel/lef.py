"""`crenel lef CELL ...`: the LEF abstract of each drawn cell, from build/gds to build/lef."""
from __future__ import annotations

import argparse
import importlib
import os
import sys
from dataclasses import dataclass
from itertools import zip_longest
from pathlib import Path

import klayout.db as db

from crenel.errors import InputError
from crenel.frame import METAL_GDS, DRAWING, PIN, TEXT, PR_BOUNDARY, read_gds
from crenel.ring import FILLERS, SITE, default_lef, read_lef_layout

RAIL_USE = {"iovdd": "POWER", "vdd": "POWER", "iovss": "GROUND", "vss": "GROUND"}
METAL_ORDER = list(METAL_GDS)


@dataclass(frozen=True)
class Kit:
    lef: str
    site: tuple[str, ...]                          # the SITE block, line for line
    height: float                                  # um
    obs: tuple[tuple[str, float, float], ...]      # (layer, bottom, top) in um, across the cell


def _site_block(lines: list[str]) -> tuple[int, tuple[str, ...]] | None:
    """The first SITE sg13g2_ioSite ... END sg13g2_ioSite block as (first line, its lines)."""
    words = [line.split("#", 1)[0].split() for line in lines]
    for start, w in enumerate(words):
        if w == ["SITE", SITE]:
            for end in range(start + 1, len(words)):
                if words[end] == ["END", SITE]:
                    return start + 1, tuple(lines[start:end + 1])
            return start + 1, tuple(lines[start:])
    return None


def _macro_line(lines: list[str], name: str) -> int | None:
    for n, line in enumerate(lines, 1):
        if line.split() == ["MACRO", name]:
            return n
    return None


def read_kit(lef: str | Path | None = None) -> Kit:
    """The SITE block and the fillers' OBS from the kit's sg13g2_io LEF; the fillers must agree."""
    path = Path(lef) if lef else default_lef()
    if not path.is_file():
        raise InputError(path, None, "no such file")
    lines = path.read_bytes().decode("utf-8", errors="replace").split("\n")
    site = _site_block(lines)
    if site is None:
        raise InputError(path, None, f"no SITE {SITE}")
    if site[1][-1].split() != ["END", SITE]:
        raise InputError(path, site[0], f"SITE {SITE} has no END")

    layout = read_lef_layout(path, obstructions=True)
    um = lambda v: round(v * layout.dbu, 6)

    found = {}
    for name in FILLERS:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(path, None, f"no MACRO {name}")
        outline = db.Box()
        blocks = []
        for index in layout.layer_indexes():
            layer = layout.get_info(index).name
            boxes = [s.bbox() for s in cell.shapes(index).each()]
            if layer == "OUTLINE":
                for box in boxes:
                    outline += box
            elif layer.endswith(".OBS") and boxes:
                blocks.append((layer[:-len(".OBS")], boxes))
        obs = []
        for layer, boxes in blocks:
            box = boxes[0]
            if len(boxes) > 1 or (box.left, box.right) != (outline.left, outline.right):
                raise InputError(path, _macro_line(lines, name),
                                 f"{name}: its {layer} OBS is not one rectangle across the cell")
            obs.append((layer, um(box.bottom - outline.bottom), um(box.top - outline.bottom)))
        found[name] = (um(outline.height()), tuple(obs))

    first = FILLERS[0]
    for name in FILLERS[1:]:
        if found[name] != found[first]:
            raise InputError(path, _macro_line(lines, name),
                             f"{name}: height or OBS {found[name]} differs from {first}'s {found[first]}")
    height, obs = found[first]
    if not obs:
        raise InputError(path, _macro_line(lines, first), f"{first} has no OBS")
    return Kit(str(path), site[1], height, obs)


def _fmt(v: int, dbu: float) -> str:
    return f"{v * dbu:.3f}"


def _rects(region: db.Region) -> list[db.Box]:
    """A Manhattan region as non-overlapping rectangles, in a fixed order."""
    pieces = region.merged().decompose_trapezoids_to_region(0)   # 0: horizontal trapezoids
    boxes = []
    for poly in pieces.each():
        if not poly.is_box():
            raise ValueError(f"shape {poly} is not Manhattan")
        boxes.append(poly.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def abstract(gds: Path, name: str, lef_class: str, directions: dict[str, str],
             kit: Kit | None = None) -> str:
    ly = read_gds(gds, "no layout: run `crenel layout` first")
    cell = ly.cell(name)
    if cell is None:
        raise InputError(gds, None, f"no cell '{name}' in the layout")
    dbu = ly.dbu
    bnd = db.Region(cell.begin_shapes_rec(ly.layer(*PR_BOUNDARY))).bbox()
    if bnd.empty() or bnd.left != 0 or bnd.bottom != 0:
        raise InputError(gds, None, f"{name}: no prBoundary outline at the origin")
    ring_cell = lef_class.split()[0] == "PAD"
    if ring_cell:
        kit = kit or read_kit()
        if abs(bnd.height() * dbu - kit.height) > dbu / 2:
            raise InputError(gds, None, f"{name} is {bnd.height() * dbu:g} um high, "
                                        f"the kit's fillers {kit.height:g} um")

    pins: dict[str, dict[str, db.Region]] = {}
    covered: dict[str, db.Region] = {m: db.Region() for m in METAL_ORDER}
    for metal in METAL_ORDER:
        gds_layer = METAL_GDS[metal]
        pin_region = db.Region(cell.begin_shapes_rec(ly.layer(gds_layer, PIN)))
        it = cell.begin_shapes_rec(ly.layer(gds_layer, TEXT))
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                pos = it.trans() * shape.text.trans.disp
                point = db.Point(pos.x, pos.y)
                under = db.Region([p for p in pin_region.each_merged() if p.inside(point)])
                if under.is_empty():
                    raise InputError(gds, None, f"{name}: label '{shape.text.string}' on {metal} "
                                                f"lies on no {metal} pin shape")
                net = shape.text.string
                pins.setdefault(net, {}).setdefault(metal, db.Region())
                pins[net][metal] += under
                covered[metal] += under
            it.next()

    out: list[str] = [
        f"# Generated by `crenel lef` from {gds}: do not edit; rebuild with `make lef`.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]
    # A ring cell carries the kit's site block, so that it reads ahead of the
    # kit's LEF, and the kit fillers' OBS across the cell; pins stay whole under it.
    if ring_cell:
        out += [*kit.site, ""]
    out += [
        f"MACRO {name}",
        f"  CLASS {lef_class} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {name} 0.000 0.000 ;",
        f"  SIZE {_fmt(bnd.width(), dbu)} BY {_fmt(bnd.height(), dbu)} ;",
        "  SYMMETRY X Y R90 ;",
        "  SITE sg13g2_ioSite ;",
    ]
    signals = sorted(n for n in pins if n not in RAIL_USE)
    rails = [n for n in ("iovdd", "iovss", "vdd", "vss") if n in pins]
    for net in signals + rails:
        direction = "INOUT" if net in RAIL_USE else directions.get(net, "INOUT")
        use = RAIL_USE.get(net, "SIGNAL")
        out += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        # A core pin's Metal2 and its stub are one port; rail pieces stay apart,
        # since the ring joins them.
        ports = []
        for metal in METAL_ORDER:
            for box in (_rects(pins[net][metal]) if metal in pins[net] else []):
                ports.append([f"      LAYER {metal} ;",
                              f"        RECT {_fmt(box.left, dbu)} {_fmt(box.bottom, dbu)} "
                              f"{_fmt(box.right, dbu)} {_fmt(box.top, dbu)} ;"])
        if net not in RAIL_USE:
            ports = [[line for port in ports for line in port]]
        for port in ports:
            out += ["    PORT", *port, "    END"]
        out.append(f"  END {net}")
    obs: list[str] = []
    if ring_cell:
        blocked = {layer: db.Box(0, round(lo / dbu), bnd.right, round(hi / dbu)) for layer, lo, hi in kit.obs}
        for layer, box in blocked.items():
            obs += [f"    LAYER {layer} ;", f"      RECT {_fmt(box.left, dbu)} {_fmt(box.bottom, dbu)} "
                                            f"{_fmt(box.right, dbu)} {_fmt(box.top, dbu)} ;"]
    for metal in METAL_ORDER:
        drawn = db.Region(cell.begin_shapes_rec(ly.layer(METAL_GDS[metal], DRAWING)))
        rest = drawn - covered[metal]
        if ring_cell:
            # Metal outside the kit's OBS and off every pin would be hidden from the router.
            if metal in blocked:
                rest -= db.Region(blocked[metal])
            if not rest.is_empty():
                raise InputError(gds, None, f"{name}: {metal} at {rest.bbox().to_dtype(dbu)} um is on no pin "
                                            f"and outside the kit's {metal} OBS")
            continue
        boxes = _rects(rest)
        if boxes:
            obs.append(f"    LAYER {metal} ;")
            obs += [f"      RECT {_fmt(b.left, dbu)} {_fmt(b.bottom, dbu)} "
                    f"{_fmt(b.right, dbu)} {_fmt(b.top, dbu)} ;" for b in boxes]
    if obs:
        out += ["  OBS", *obs, "  END"]
    out += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def check(lef: str | Path, kit: Kit | None = None) -> list[str]:
    """Hold a ring cell's LEF against the kit: the SITE block's text and each PAD macro's OBS.

    Returns the macros checked; the first difference raises an InputError at its line.
    """
    path = Path(lef)
    if not path.is_file():
        raise InputError(path, None, "no such file")
    kit = kit or read_kit()
    lines = path.read_bytes().decode("utf-8", errors="replace").split("\n")

    # SITE block, line for line
    site = _site_block(lines)
    if site is None:
        raise InputError(path, None, f"no SITE {SITE} block")
    start, ours = site
    for n, (mine, theirs) in enumerate(zip_longest(ours, kit.site), start):
        if mine != theirs:
            raise InputError(path, n, f"SITE {SITE} block differs from the kit's: {(mine or '').strip()!r}, "
                                      f"the kit has {(theirs or 'nothing').strip()!r}")

    # each ring cell's OBS
    checked = []
    for macro in _macros(path, lines):
        name, at = macro["name"], macro["line"]
        if macro["class"][:1] != ["PAD"]:
            continue
        if at < start:
            raise InputError(path, at, f"MACRO {name} comes before the SITE {SITE} block")
        if macro["site"] != SITE:
            raise InputError(path, at, f"{name}: SITE is {macro['site']}, not {SITE}")
        if macro["size"] is None:
            raise InputError(path, at, f"{name}: no SIZE")
        width, height = macro["size"]
        if abs(height - kit.height) > 5e-4:
            raise InputError(path, at, f"{name} is {height:g} um high, the kit's fillers {kit.height:g} um")
        obs = macro["obs"]
        for layer, lo, hi in kit.obs:
            want = (0.0, lo, width, hi)
            rects = obs.pop(layer, [])
            if not rects:
                raise InputError(path, macro["obs_line"] or at, f"{name}: no OBS on {layer}, "
                                                                 "which the kit's fillers block")
            for n, rect in rects:
                if any(abs(a - b) > 5e-4 for a, b in zip(rect, want)):
                    raise InputError(path, n, f"{name}: OBS on {layer} is {_show(rect)}, "
                                              f"the kit's fillers block {_show(want)}")
            if len(rects) > 1:
                raise InputError(path, rects[1][0], f"{name}: more than one OBS RECT on {layer}")
        for layer, rects in obs.items():
            raise InputError(path, rects[0][0], f"{name}: OBS on {layer}, which the kit's fillers leave open")
        checked.append(name)
    if not checked:
        raise InputError(path, None, "no ring cell (a MACRO of CLASS PAD)")
    return checked


def _show(rect) -> str:
    return " ".join(f"{v:.3f}" for v in rect)


def statements(lines: list[str]):
    """(line number, first word, other words) of each LEF line with words, comments and ';' dropped."""
    for n, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if words:
            yield n, words[0], words[1:]


def numbers(path: Path, n: int, words: list[str], count: int) -> list[float]:
    """`count` numbers from a LEF statement's words, or an error at its line."""
    try:
        values = [float(w) for w in words]
    except ValueError:
        values = []
    if len(values) != count:
        raise InputError(path, n, f"expected {count} numbers, read {' '.join(words)!r}")
    return values


def _macros(path: Path, lines: list[str]) -> list[dict]:
    """Each MACRO's line, CLASS, SITE, SIZE and OBS rectangles (layer -> [(line, rect)])."""
    macros = []
    macro = pin = layer = None
    in_obs = False
    for n, key, args in statements(lines):
        if macro is None:
            if key == "MACRO":
                macro = {"name": args[0] if args else "", "line": n, "class": [], "site": None,
                         "size": None, "obs": {}, "obs_line": None}
                macros.append(macro)
            continue
        if key == "END" and args == [macro["name"]]:
            macro = None
        elif in_obs:
            if key == "END":
                in_obs = False
            elif key == "LAYER" and args:
                layer = args[0]
            elif key == "RECT":
                macro["obs"].setdefault(layer, []).append((n, tuple(numbers(path, n, args, 4))))
        elif pin is not None:
            if key == "END" and args == [pin]:
                pin = None
        elif key == "PIN":
            pin = args[0] if args else ""
        elif key == "OBS":
            in_obs, layer, macro["obs_line"] = True, None, n
        elif key == "CLASS":
            macro["class"] = args
        elif key == "SITE":
            macro["site"] = args[0] if args else None
        elif key == "SIZE":
            if len(args) != 3 or args[1] != "BY":
                raise InputError(path, n, f"SIZE is not 'W BY H': {' '.join(args)!r}")
            macro["size"] = tuple(numbers(path, n, [args[0], args[2]], 2))
    if macro is not None:
        raise InputError(path, macro["line"], f"MACRO {macro['name']} has no END")
    return macros


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel lef", description=__doc__)
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--gds", default="build/gds", help="folder of the drawn layouts")
    ap.add_argument("--out", default="build/lef", help="folder for the LEF files")
    args = ap.parse_args(argv)
    kit = None
    for name in args.cells:
        try:
            module = importlib.import_module(f"crenel.cells.{name}")
        except ModuleNotFoundError:
            raise InputError(f"crenel/cells/{name}.py", None, f"no generator for cell '{name}'")
        if module.LEF_CLASS.split()[0] == "PAD":
            kit = kit or read_kit()
        text = abstract(Path(args.gds) / f"{name}.gds", name,
                        module.LEF_CLASS, getattr(module, "PIN_DIRECTIONS", {}), kit)
        path = Path(args.out) / f"{name}.lef"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(path.name + ".tmp")
        tmp.write_text(text)
        os.replace(tmp, path)
        print(f"crenel lef: {name} -> {path}", file=sys.stderr)
    return 0
