"""The ring reader: what crenel takes from the kit's sg13g2_io LEF."""
from __future__ import annotations

import os
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from crenel.errors import InputError

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef"
NETS = ("iovss", "iovdd", "vss", "vdd")
SIGNAL_PADS = ("sg13g2_IOPadIn", "sg13g2_IOPadOut16mA")
FILLERS = ("sg13g2_Filler200", "sg13g2_Filler400", "sg13g2_Filler1000",
           "sg13g2_Filler2000", "sg13g2_Filler4000", "sg13g2_Filler10000")
SUPPLY_PADS = ("sg13g2_IOPadVdd", "sg13g2_IOPadVss", "sg13g2_IOPadIOVdd", "sg13g2_IOPadIOVss")
SITE = "sg13g2_ioSite"
PAD_PIN = "pad"

# LEF statements the pre-check accepts as the first word of a line.
KEYWORDS = frozenset("""VERSION BUSBITCHARS DIVIDERCHAR UNITS DATABASE MANUFACTURINGGRID
    PROPERTYDEFINITIONS PROPERTY SITE CLASS SYMMETRY SIZE MACRO ORIGIN FOREIGN EEQ LEQ
    PIN DIRECTION USE SHAPE MUSTJOIN NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY
    TAPERRULE PORT LAYER RECT POLYGON PATH VIA WIDTH OBS DENSITY FIXEDMASK END""".split())
# Statements that take no ';' (block openers and ends).
OPENERS = frozenset("MACRO PIN SITE PORT OBS END UNITS PROPERTYDEFINITIONS DENSITY".split())
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


@dataclass(frozen=True, order=True)
class Rail:
    net: str
    layer: str
    lo: float
    hi: float


@dataclass(frozen=True)
class Stub:
    """The top-edge stub of a signal pad's core pin, where a router reaches it."""
    layer: str
    width: float          # the narrowest of the signal pads' stubs
    lo: float
    hi: float


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float


@dataclass(frozen=True)
class Ring:
    lef: str
    height: float
    site: Site
    pitch: float
    pad_span: tuple[float, float]
    pad_y: tuple[float, float]
    pad_layers: tuple[str, ...]
    rails: tuple[Rail, ...]
    stub: Stub

    def rails_of(self, net: str) -> tuple[Rail, ...]:
        return tuple(r for r in self.rails if r.net == net)

    def layers(self) -> tuple[str, ...]:
        """The layers that carry rails, sorted by name."""
        return tuple(sorted({r.layer for r in self.rails}))


def default_lef() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError(f"$PDK_ROOT/{KIT_LEF}", None, "PDK_ROOT is not set")
    return Path(root) / KIT_LEF


def read_ring(lef: str | Path | None = None) -> Ring:
    """Read the ring from the LEF at `lef` (default: the kit's sg13g2_io LEF)."""
    path = Path(lef) if lef else default_lef()
    if not path.is_file():
        raise InputError(path, None, "no such file")
    lines = path.read_bytes().decode("utf-8", errors="replace").split("\n")
    bad = _precheck(lines)
    if bad:
        raise InputError(path, *bad)
    text = _Text(path, lines)
    layout = read_lef_layout(path)
    um = lambda v: round(v * layout.dbu, 6)

    macros = {}
    for name in SIGNAL_PADS + FILLERS + SUPPLY_PADS:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(path, text.macro_line(name), f"no MACRO {name}")
        macros[name] = _Macro(layout, cell)

    height = macros[SIGNAL_PADS[0]].outline.height()
    for name, m in macros.items():
        if m.outline.height() != height:
            raise InputError(path, text.size_line(name),
                             f"{name} is {um(m.outline.height()):g} um high, not {um(height):g} as {SIGNAL_PADS[0]}")
    if SITE not in text.sites:
        raise InputError(path, None, f"no SITE {SITE}")
    site_line, site_w, site_h = text.sites[SITE]
    if site_h != um(height):
        raise InputError(path, site_line, f"SITE {SITE} is {site_h:g} um high, the pads {um(height):g}")

    # Pitch and bond-pad pin, from the signal pads, which must agree.
    pads = {}
    for name in SIGNAL_PADS:
        m = macros[name]
        shapes = {(layer, box) for net, layer, box in m.pins if net == PAD_PIN}
        boxes = {box for _, box in shapes}
        if len(boxes) != 1:
            line = text.pin_line(name, PAD_PIN) or text.macro_line(name)
            raise InputError(path, line, f"{name}: the {PAD_PIN} pin must be one rectangle on each of its layers")
        box = boxes.pop().moved(-m.outline.left, -m.outline.bottom)
        pads[name] = (m.outline.width(), box, tuple(sorted(layer for layer, _ in shapes)))
    if pads[SIGNAL_PADS[0]] != pads[SIGNAL_PADS[1]]:
        raise InputError(path, text.pin_line(SIGNAL_PADS[1], PAD_PIN),
                         f"{SIGNAL_PADS[1]}: width or {PAD_PIN} pin differs from {SIGNAL_PADS[0]}")
    pitch, pad, pad_layers = pads[SIGNAL_PADS[0]]

    # Core pins' stubs: the shapes of the signal pads' core pins that reach the top
    # edge on a layer other than their own lowest; both pads must agree.
    stubs = {}
    for name in SIGNAL_PADS:
        m = macros[name]
        top = m.outline.top
        core = [(n, l, b) for n, l, b in m.pins if n != PAD_PIN and n not in NETS]
        lowest = {n: min((l for p, l, _ in core if p == n), key=_metal_rank) for n, _, _ in core}
        found = {(l, b.bottom - m.outline.bottom, b.top - m.outline.bottom, b.width())
                 for n, l, b in core if b.top == top and l != lowest[n]}
        if not found or len({f[:3] for f in found}) != 1:
            line = text.macro_line(name)
            raise InputError(path, line, f"{name}: its core pins need one stub layer and height at the top edge")
        stubs[name] = found
    spans = {name: {f[:3] for f in found} for name, found in stubs.items()}
    if spans[SIGNAL_PADS[0]] != spans[SIGNAL_PADS[1]]:
        (layer, lo, hi), = spans[SIGNAL_PADS[0]]
        line = text.stub_line(SIGNAL_PADS[1], um(height), (layer, um(lo), um(hi))) or text.macro_line(SIGNAL_PADS[1])
        raise InputError(path, line, f"{SIGNAL_PADS[1]}: core pin stub differs from {SIGNAL_PADS[0]}'s "
                                     f"{layer} at y {um(lo):g} to {um(hi):g}")
    stub_layer, stub_lo, stub_hi = spans[SIGNAL_PADS[0]].pop()
    stub_width = min(f[3] for found in stubs.values() for f in found)

    # Rails are supply pin shapes across the full width.  The signal pads and
    # fillers must agree, and the odd one out is named; the supply pads differ by
    # design, so their pad stubs are never taken as rails.
    sources = SIGNAL_PADS + FILLERS
    found = {name: macros[name].rails() for name in sources}
    rails = Counter(found[name] for name in sources).most_common(1)[0][0]
    for name in sources:
        if found[name] != rails:
            raise _disagreement(path, text, name, found[name], rails, um)
    for net in NETS:
        if not any(r[0] == net for r in rails):
            raise InputError(path, text.macro_line(sources[0]), f"no {net} rail spans the signal pads and fillers")

    # Supply pads: shapes at each rail's height must touch both side edges.
    for name in SUPPLY_PADS:
        m = macros[name]
        o = m.outline
        for net, layer, lo, hi in sorted(rails):
            at = [b for n, l, b in m.pins
                  if (n, l, b.bottom - o.bottom, b.top - o.bottom) == (net, layer, lo, hi)]
            if not (any(b.left <= o.left for b in at) and any(b.right >= o.right for b in at)):
                line = text.pin_line(name, net) or text.macro_line(name)
                raise InputError(path, line, f"{name}: no {net} {layer} shapes at y {um(lo):g} to {um(hi):g}"
                                             " that touch both side edges")

    return Ring(
        lef=str(path),
        height=um(height),
        site=Site(SITE, site_w, site_h),
        pitch=um(pitch),
        pad_span=(um(pad.left), um(pad.right)),
        pad_y=(um(pad.bottom), um(pad.top)),
        pad_layers=pad_layers,
        rails=tuple(sorted(Rail(net, layer, um(lo), um(hi)) for net, layer, lo, hi in rails)),
        stub=Stub(stub_layer, um(stub_width), um(stub_lo), um(stub_hi)),
    )


def _metal_rank(layer: str) -> tuple[int, str]:
    order = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    return (order.index(layer) if layer in order else len(order), layer)


class _Macro:
    """One macro as the reader gave it: its outline and its pin shapes, in database units."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.outline = kdb.Box()
        self.pins = []  # (pin name, layer, box)
        for li in layout.layer_indexes():
            name = layout.get_info(li).name
            for s in cell.shapes(li).each():
                if name == "OUTLINE":
                    self.outline += s.bbox()
                elif name.endswith(".PIN") and s.is_box():
                    self.pins.append((s.property("pin"), name[: -len(".PIN")], s.box))

    def rails(self) -> frozenset:
        """(net, layer, lo, hi) of each supply pin shape across the full width; y from the bottom edge."""
        o = self.outline
        return frozenset((net, layer, b.bottom - o.bottom, b.top - o.bottom) for net, layer, b in self.pins
                         if net in NETS and b.left <= o.left and b.right >= o.right)


def read_lef_layout(path: Path, obstructions: bool = False) -> kdb.Layout:
    """A LEF as a KLayout layout: outlines, and either the pins or the OBS (suffix .OBS)."""
    opts = kdb.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.produce_lef_pins = not obstructions
    cfg.lef_pins_suffix = ".PIN"
    cfg.pin_property_name = "pin"
    cfg.produce_cell_outlines = True
    cfg.cell_outline_layer = "OUTLINE"
    cfg.produce_obstructions = obstructions
    cfg.obstructions_suffix = ".OBS"
    cfg.produce_lef_labels = False
    opts.lefdef_config = cfg
    layout = kdb.Layout()
    try:
        layout.read(str(path), opts)
    except Exception as err:  # KLayout raises RuntimeError with '(line=N, cell=C, file=F)'
        msg = str(err)
        line = re.search(r"\(line=(\d+)", msg)
        cell = re.search(r"cell=([^,)]+)", msg)
        msg = re.sub(r"\s*\(line=[^)]*\)|\s+in Layout\.read$", "", msg)
        where = f" in {cell.group(1)}" if cell and cell.group(1) else ""
        raise InputError(path, int(line.group(1)) if line else None, f"LEF reader: {msg}{where}") from err
    return layout


def _disagreement(path, text, name, got, rails, um) -> InputError:
    """The error for a signal pad or filler whose rails differ from the others'."""
    show = lambda r: f"{r[0]} {r[1]} {um(r[2]):g} to {um(r[3]):g}"
    extra, missing = sorted(got - rails), sorted(rails - got)
    if extra:
        r = extra[0]
        line = text.rect_line(name, *r, um) or text.pin_line(name, r[0]) or text.macro_line(name)
        msg = f"{name}: rail {show(r)} is not in the other signal pads and fillers"
        if missing:
            msg += f" (they have {', '.join(show(m) for m in missing)})"
        return InputError(path, line, msg)
    r = missing[0]
    if not any(g[0] == r[0] for g in got):
        return InputError(path, text.macro_line(name),
                          f"{name} has no {r[0]} rail; the other signal pads and fillers have {show(r)}")
    line = text.rect_line(name, *r, um) or text.pin_line(name, r[0]) or text.macro_line(name)
    return InputError(path, line, f"{name} lacks the rail {show(r)} that the other signal pads and fillers hold")


def _precheck(lines: list[str]) -> tuple[int, str] | None:
    """The first line that is not a plain one-line LEF statement, as (line, message)."""
    for n, raw in enumerate(lines, 1):
        code = raw.split("#", 1)[0].rstrip("\r")
        if any(not (" " <= c <= "~" or c == "\t") for c in code):
            return n, "unreadable characters"
        words = code.replace(";", " ; ").split()
        if not words:
            continue
        if words[0] not in KEYWORDS and not words[0].startswith("ANTENNA"):
            return n, f"unknown statement '{words[0]}'"
        if ";" in words:
            if words.index(";") != len(words) - 1:
                return n, "text after ';'"
        elif words[0] not in OPENERS or len(words) > 2:
            return n, "statement without ';'"
    return None


class _Text:
    """Line numbers of the LEF text's MACRO, SIZE, PIN and RECT statements, and its SITE sizes."""

    def __init__(self, path: Path, lines: list[str]):
        self.macros = {}  # name -> {"line", "size", "pins": {pin: line}, "rects": [(line, pin, layer, nums)]}
        self.sites = {}  # name -> (line of SIZE, width, height)
        macro = name = pin = layer = site = None
        for n, raw in enumerate(lines, 1):
            words = raw.split("#", 1)[0].replace(";", " ; ").split()
            if not words:
                continue
            key, arg = words[0], (words[1] if len(words) > 1 else None)
            if macro is None:
                if key == "MACRO":
                    name, pin = arg, None
                    macro = self.macros.setdefault(arg, {"line": n, "size": None, "pins": {}, "rects": []})
                elif key == "SITE":
                    site = arg
                elif key == "SIZE" and site and len(words) >= 4:
                    try:
                        self.sites[site] = (n, float(words[1]), float(words[3]))
                    except ValueError:
                        raise InputError(path, n, f"SITE {site}: SIZE is not two numbers") from None
                elif key == "END":
                    site = None
            elif key == "END" and arg is not None and arg == name:
                macro = pin = None
            elif key == "END" and arg is not None and arg == pin:
                pin = None
            elif key == "SIZE":
                macro["size"] = n
            elif key == "PIN":
                pin = arg
                macro["pins"].setdefault(arg, n)
            elif key == "OBS":
                pin = None
            elif key == "LAYER":
                layer = arg
            elif key == "RECT" and pin:
                nums = [float(w) for w in words[1:] if NUMBER.fullmatch(w)]
                if len(nums) == 4:
                    macro["rects"].append((n, pin, layer, nums))

    def macro_line(self, name):
        return self.macros.get(name, {}).get("line")

    def size_line(self, name):
        return self.macros.get(name, {}).get("size") or self.macro_line(name)

    def pin_line(self, name, pin):
        return self.macros.get(name, {}).get("pins", {}).get(pin)

    def stub_line(self, name, top, want):
        """The first core pin RECT of a macro that reaches `top` and is not the stub `want`."""
        for n, p, l, (x0, y0, x1, y1) in self.macros.get(name, {}).get("rects", []):
            if p in NETS or p == PAD_PIN or abs(max(y0, y1) - top) > 1e-6 or l == "Metal2":
                continue
            if (l, round(min(y0, y1), 6), round(max(y0, y1), 6)) != want:
                return n
        return None

    def rect_line(self, name, pin, layer, lo, hi, um):
        """The first RECT of that pin on that layer whose y edges are lo and hi."""
        for n, p, l, (x0, y0, x1, y1) in self.macros.get(name, {}).get("rects", []):
            if (p, l) == (pin, layer) and abs(min(y0, y1) - um(lo)) < 1e-6 and abs(max(y0, y1) - um(hi)) < 1e-6:
                return n
        return None


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) > 1 or argv[:1] in (["-h"], ["--help"]):
        print("usage: crenel ring [LEF]")
        return 0 if argv[:1] in (["-h"], ["--help"]) else 2
    ring = read_ring(argv[0] if argv else None)
    print(f"lef     {ring.lef}")
    print(f"height  {ring.height:g}")
    print(f"site    {ring.site.name} {ring.site.width:g} x {ring.site.height:g}")
    print(f"pitch   {ring.pitch:g}")
    print(f"pad     x {ring.pad_span[0]:g} to {ring.pad_span[1]:g}, y {ring.pad_y[0]:g} to {ring.pad_y[1]:g}"
          f" on {' '.join(ring.pad_layers)}")
    for r in ring.rails:
        print(f"rail    {r.net:6s} {r.layer:10s} {r.lo:g} to {r.hi:g}")
    s = ring.stub
    print(f"stub    {s.layer} {s.width:g} wide, y {s.lo:g} to {s.hi:g}")
    if not argv:
        from crenel.frame import kit_edge
        zone = kit_edge()
        print(f"edge    {zone.um:g} um: {zone.reach.layer} of {zone.reach.cell} reaches {zone.reach.um:g} um "
              f"past its {zone.reach.side} edge, and {zone.rule} asks {zone.value:g} um")
    return 0
