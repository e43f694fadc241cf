"""SPICE and CDL netlists: subcircuits, elements, flattening and pad nets."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from crenel.errors import InputError

SUPPLIES = ("iovdd", "iovss", "vdd", "vss")

# kit devices: kind and terminal count
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTORS = ("rppd", "rsil", "rhigh")
DIODES = ("dantenna", "dpantenna")
TAPS = ("ptap1", "ntap1")
BIPOLAR = {"pnpmpa": 3, "npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4}
DEVICES = {**{name: ("mos", 4) for name in MOS}, **{name: ("res", 3) for name in RESISTORS},
           **{name: ("diode", 2) for name in DIODES}, **{name: ("tap", 2) for name in TAPS},
           **{name: ("bjt", count) for name, count in BIPOLAR.items()}}

# numbers
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
VALUE = re.compile(rf"({NUMBER})(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(text: str) -> float | None:
    """A SPICE number as ngspice reads it ('3.5m', '1.25g', '1.26um', '10'), or None."""
    m = VALUE.fullmatch(str(text).strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


# lines

def joined_lines(text: str, where: str | Path, *, title: bool = False) -> list[tuple[int, str]]:
    """(first line number, text) with comments dropped and '+' continuations joined;
    with title, the first line is a deck's title and is dropped too."""
    out: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise InputError(where, number, "a continuation line with no line before it")
            out[-1] = (out[-1][0], f"{out[-1][1]} {line[1:].strip()}")
        else:
            out.append((number, line))
    return out


def read_text(path: str | Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "no such file")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeError) as err:
        raise InputError(path, None, f"cannot read: {err}") from None


def logical_lines(path: str | Path, *, title: bool = False) -> list[tuple[int, str]]:
    return joined_lines(read_text(path), path, title=title)


# elements

@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple[str, ...]
    model: str                  # subcircuit or kit device; '' where a value stands
    value: str                  # an R, C or L's value; ''
    params: dict                # lower-case keys, values as written
    line: int
    text: str

    @property
    def letter(self) -> str:
        return self.name[0].lower()


def length_um(element: Element, key: str, path: str | Path) -> float:
    """A length parameter ('0.48um', '1.26u', '2e-6') in um."""
    text = element.params.get(key)
    value = spice_number(text) if text is not None else None
    if value is None or not value > 0:
        raise InputError(path, element.line, f"{element.name}: {key}={text} is not a length")
    return round(value * 1e6, 6)


@dataclass(frozen=True)
class DiodeSize:
    area_um2: float             # one device's
    perimeter_um: float
    count: int                  # m


def diode_size(element: Element, path: str | Path) -> DiodeSize:
    """A diode's drawn size from its a and p where it gives both (crenel's CDL), or from w and l
    where it gives neither (the kit's netlist)."""
    params = element.params
    if "a" in params and "p" in params:
        text = params["a"]
        area = spice_number(text)
        if area is None or not area > 0:
            raise InputError(path, element.line, f"{element.name}: a={text} is not an area")
        size = (round(area * 1e12, 6), length_um(element, "p", path))
    elif "a" in params or "p" in params:
        raise InputError(path, element.line, f"{element.name}: gives one of a and p without the other")
    else:
        width, length = length_um(element, "w", path), length_um(element, "l", path)
        size = (round(width * length, 6), round(2 * (width + length), 6))
    text = params.get("m", "1")
    count = spice_number(text)
    if count is None or count < 1 or count != int(count):
        raise InputError(path, element.line, f"{element.name}: m={text} is not a count")
    return DiodeSize(*size, int(count))


# elements whose nets come first and whose last positional word is a model or value
NETTED = "xmdqrcl"


def parse_element(path: str | Path, number: int, text: str) -> Element:
    words = re.sub(r"\s*=\s*", "=", text.strip()).split()
    name = words[0]
    letter = name[0].lower()
    if not letter.isalpha():
        raise InputError(path, number, f"not an element line: {text}")
    if letter not in NETTED:
        return Element(name, (), "", "", {}, number, text)

    split = next((i for i, word in enumerate(words) if "=" in word), len(words))
    positional = [word for word in words[1:split] if word != "/"]
    params: dict[str, str] = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        if not key or not value or "=" in value:
            raise InputError(path, number, f"{name}: '{word}' is not a parameter")
        if key.lower() in params:
            raise InputError(path, number, f"{name}: {key} is given twice")
        params[key.lower()] = value
    if len(positional) < 2:
        raise InputError(path, number, f"{name}: no nets and model or value: {text}")

    last, nets = positional[-1], tuple(positional[:-1])
    if letter in "rcl" and (spice_number(last) is not None or re.fullmatch(r"\{[^{}]+\}", last)):
        return Element(name, nets, "", last, params, number, text)
    model = last[2:-1] if last.startswith("$[") and last.endswith("]") else last
    if not re.fullmatch(r"[A-Za-z_][\w.\-]*", model):
        raise InputError(path, number, f"{name}: '{last}' is not a model, subcircuit or value")
    return Element(name, nets, model, "", params, number, text)


# subcircuits

@dataclass
class Subckt:
    name: str
    ports: tuple[str, ...]
    path: Path
    start: int
    end: int
    lines: list[str]            # as the file has them, .subckt to .ends
    elements: list[Element]


@dataclass
class Netlist:
    paths: list[Path]
    subckts: dict[str, Subckt] = field(default_factory=dict)       # by lower-case name
    elements: list[Element] = field(default_factory=list)          # outside every subcircuit

    def subckt(self, name: str) -> Subckt:
        found = self.subckts.get(name.lower())
        if found is None:
            where = ", ".join(str(p) for p in self.paths)
            raise InputError(where, None, f"no subcircuit {name}")
        return found


def read(*paths: str | Path, title: bool = False) -> Netlist:
    """Every subcircuit of the files, the first of two with one name as ngspice keeps it, and
    the elements outside them (a deck's own; its .control blocks are skipped). With title,
    each file's first line is a deck's title."""
    netlist = Netlist([Path(p) for p in paths])
    for path in netlist.paths:
        text = read_text(path)
        physical = text.splitlines()
        current: Subckt | None = None
        control = False
        for number, line in joined_lines(text, path, title=title):
            words = line.split()
            word = words[0].lower()
            if control:
                control = word != ".endc"
            elif word == ".control":
                if current is not None:
                    _inside(path, number, current, line)
                control = True
            elif word == ".subckt":
                if current is not None:
                    raise InputError(path, number, f".subckt inside {current.name}, which has no .ends")
                if len(words) < 2:
                    raise InputError(path, number, ".subckt with no name")
                ports = tuple(w for w in words[2:] if "=" not in w and w.lower() != "params:")
                current = Subckt(words[1], ports, path, number, number, [], [])
            elif word == ".ends":
                if current is None:
                    raise InputError(path, number, ".ends with no .subckt")
                if len(words) > 1 and words[1].lower() != current.name.lower():
                    raise InputError(path, number, f".ends {words[1]} closes {current.name}")
                current.end = number
                current.lines = physical[current.start - 1:number]
                netlist.subckts.setdefault(current.name.lower(), current)
                current = None
            elif current is not None:
                if word.startswith("."):
                    _inside(path, number, current, line)
                current.elements.append(parse_element(path, number, line))
            elif not word.startswith("."):
                netlist.elements.append(parse_element(path, number, line))
        if current is not None:
            raise InputError(path, current.start, f"{current.name} has no .ends")
    return netlist


def _inside(path: Path, number: int, current: Subckt, line: str) -> None:
    raise InputError(path, number, f"{current.name}: not handled inside a subcircuit: {line}")


def reached(netlist: Netlist, names: list[str]) -> tuple[list[Subckt], list[tuple[Subckt, Element]]]:
    """The named subcircuits and all they call, at any depth, in the files' order; and, with
    its subcircuit, each element that calls none of the netlist's subcircuits and is neither
    a kit device nor an element with a value."""
    seen: dict[str, Subckt] = {}
    lacking: list[tuple[Subckt, Element]] = []
    todo = [netlist.subckt(name) for name in names]
    while todo:
        sub = todo.pop()
        if sub.name.lower() in seen:
            continue
        seen[sub.name.lower()] = sub
        for element in sub.elements:
            model = element.model.lower()
            if element.letter == "x" and model in netlist.subckts:
                todo.append(netlist.subckts[model])
            elif model not in DEVICES and not element.value:
                lacking.append((sub, element))
    order = {path: index for index, path in enumerate(netlist.paths)}
    return sorted(seen.values(), key=lambda sub: (order[sub.path], sub.start)), lacking


# flattening

@dataclass(frozen=True)
class Device:
    path: str                   # instance names from the cell down, lower case, joined by '.'
    kind: str                   # mos, res, diode, tap; r, c, l for an element with a value
    model: str                  # the kit device, or the element's value
    nets: tuple[str, ...]
    element: Element
    file: Path

    @property
    def where(self) -> str:
        return f"{self.file}:{self.element.line}"


@dataclass
class Flat:
    cell: str
    ports: tuple[str, ...]
    devices: list[Device]
    pins: list[tuple[str, str, str]]        # (instance path, port, net) of every subcircuit instance


def flatten(netlist: Netlist, cell: str, *, nets: tuple[str, ...] | None = None, prefix: str = "",
            renames: dict[str, str] | None = None) -> Flat:
    """The cell's devices with nets named from its top: a port by nets (default: its own
    name), an inner net as PREFIX + instance path + '.' + name. Global names ('0', and
    names ending in '!') stay as they are, after renames."""
    top = netlist.subckt(cell)
    ports = tuple(p.lower() for p in top.ports)
    if nets is None:
        nets = ports
    if len(nets) != len(ports):
        raise InputError(top.path, top.start, f"{top.name} has {len(ports)} ports, not {len(nets)}")
    renames = {k.lower(): v for k, v in (renames or {}).items()}
    flat = Flat(top.name, ports, [], [])

    def walk(sub: Subckt, outer: dict[str, str], inner: str, stack: tuple[str, ...]) -> None:
        def net(local: str) -> str:
            local = local.lower()
            if local in outer:
                return outer[local]
            named_global = local == "0" or local.endswith("!")
            local = renames.get(local, local)
            if named_global or local == "0" or local.endswith("!"):
                return local
            return f"{prefix}{inner}{local}"

        for element in sub.elements:
            name = inner + element.name.lower()
            mapped = tuple(net(n) for n in element.nets)
            model = element.model.lower()
            if element.letter not in NETTED:
                raise InputError(sub.path, element.line, f"{element.name}: a {element.letter.upper()} element "
                                                         f"is not handled in a cell's netlist")
            if element.letter == "x" and model in netlist.subckts:
                child = netlist.subckts[model]
                if model in stack:
                    raise InputError(sub.path, element.line, f"{element.name} calls {child.name}, which holds it")
                if len(mapped) != len(child.ports):
                    raise InputError(sub.path, element.line, f"{element.name}: {len(mapped)} nets, but "
                                                             f"{child.name} has {len(child.ports)} ports")
                if element.params:
                    raise InputError(sub.path, element.line, f"{element.name}: parameters on a subcircuit "
                                                             "instance are not handled")
                child_ports = tuple(p.lower() for p in child.ports)
                flat.pins += [(name, port, n) for port, n in zip(child_ports, mapped)]
                walk(child, dict(zip(child_ports, mapped)), name + ".", stack + (model,))
            elif element.value:
                if len(mapped) != 2:
                    raise InputError(sub.path, element.line, f"{element.name}: takes 2 nets, not {len(mapped)}")
                flat.devices.append(Device(name, element.letter, element.value, mapped, element, sub.path))
            elif model in DEVICES:
                kind, count = DEVICES[model]
                if len(mapped) != count:
                    raise InputError(sub.path, element.line, f"{element.name}: {model} takes {count} nets, "
                                                             f"not {len(mapped)}")
                flat.devices.append(Device(name, kind, model, mapped, element, sub.path))
            else:
                raise InputError(sub.path, element.line, f"{element.name}: no subcircuit or kit device "
                                                         f"{element.model} (in {sub.name})")

    walk(top, dict(zip(ports, nets)), "", (top.name.lower(),))
    return flat


# pad nets

def is_supply(net: str) -> bool:
    """A supply net, a piece of one as an extraction names it (iovss__label1xt25), or ground."""
    return net == "0" or net in SUPPLIES or net.split("__")[0] in SUPPLIES


def supply_of(flat: Flat) -> dict[str, str]:
    """Each supply net, and each net that a ptap1 or ntap1 joins to one (a tie is a wire),
    with the supply it belongs to."""
    links = _links(flat, ("tap",))
    named = {net for device in flat.devices for net in device.nets} | set(flat.ports)
    found = {net: ("0" if net == "0" else net.split("__")[0]) for net in sorted(named) if is_supply(net)}
    todo = list(found)
    while todo:
        net = todo.pop()
        for other in links.get(net, ()):
            if other not in found:
                found[other] = found[net]
                todo.append(other)
    return found


def supply_nets(flat: Flat) -> set[str]:
    return set(supply_of(flat))


def _links(flat: Flat, kinds: tuple[str, ...]) -> dict[str, set[str]]:
    links: dict[str, set[str]] = {}
    for device in flat.devices:
        if device.kind in kinds:
            a, b = device.nets[:2]
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
    return links


def is_pad_pin(port: str) -> bool:
    return port.lower().startswith("pad")


def pad_pins(flat: Flat) -> list[str]:
    """Nets on a bond-pad pin: a port named pad*, of the cell or of any subcircuit in it."""
    found = [port for port in flat.ports if is_pad_pin(port)]
    found += [net for _, port, net in flat.pins if is_pad_pin(port)]
    return list(dict.fromkeys(found))


def pad_nets(flat: Flat, pads: list[str] | None = None) -> set[str]:
    """Nets reached from the bond-pad pins through wires (ties), resistors (their first two
    terminals) and diodes; the search stops at the supplies, which are never pad nets."""
    supplies = supply_nets(flat)
    links = _links(flat, ("r", "l", "res", "diode", "tap"))
    found = {net for net in (pad_pins(flat) if pads is None else pads) if net not in supplies}
    todo = list(found)
    while todo:
        for other in links.get(todo.pop(), ()):
            if other not in found and other not in supplies:
                found.add(other)
                todo.append(other)
    return found
