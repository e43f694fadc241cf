"""`crenel lv-oxide`: the largest voltage across a thin-oxide device at an operating point."""
from __future__ import annotations

import argparse
import os
import re
from dataclasses import dataclass
from pathlib import Path

from crenel import netlist
from crenel.errors import InputError

THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
SOURCES = "bvieghf"
TERMINALS = ("d", "g", "s", "b")
# gate to source, drain and body, and drain to source
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"))
VOLTAGE = re.compile(rf"^\s*(\S+)\s*=\s*({netlist.NUMBER})\s*$")


@dataclass(frozen=True)
class Thin:
    path: str                   # instance names from the bench's top, lower case, joined by '.'
    model: str
    nodes: dict                 # terminal -> ngspice node name


def read_voltages(path: Path) -> dict[str, float]:
    """Node voltages from ngspice's `print all` of an operating point."""
    if not path.is_file():
        raise InputError(path, None, "no such file")
    volts: dict[str, float] = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        m = VOLTAGE.match(line)
        if not m:
            raise InputError(path, number, f"not 'node = value': {line.strip()}")
        volts[m.group(1).lower()] = float(m.group(2))
    if not volts:
        raise InputError(path, None, "no node voltages")
    return volts


def instance_nets(deck: Path, instance: str, cell: str) -> tuple[str, ...]:
    """The nets of the bench's instance of the cell, from the deck as it ran."""
    found = [e for e in netlist.read(deck, title=True).elements if e.name.lower() == instance.lower()]
    if len(found) != 1:
        raise InputError(deck, None, f"{len(found)} lines instantiate {instance}, not one")
    element = found[0]
    if element.model.lower() != cell.lower():
        raise InputError(deck, element.line, f"{instance} is a {element.model or element.value}, not a {cell}")
    return tuple(net.lower() for net in element.nets)


def cells(path: Path) -> netlist.Netlist:
    """The cells' netlist as the walk takes it. A subcircuit named as a thin-oxide device (a
    test's stand-in) is taken as that device, and sources and behavioural elements are left
    out, since neither can be one."""
    read = netlist.read(path)
    for name in THIN:
        read.subckts.pop(name, None)
    for sub in read.subckts.values():
        sub.elements = [element for element in sub.elements if element.letter not in SOURCES]
    return read


def thin_devices(path: Path, cell: str, instance: str, nets: tuple[str, ...]) -> list[Thin]:
    """Every sg13_lv_* device of the cell, its terminals named as ngspice names the nodes
    of the bench (a port by the bench's net, an inner net as INSTANCE.NET)."""
    read = cells(path)
    top = read.subckt(cell)
    if len(top.ports) != len(nets):
        raise InputError(path, top.start, f"{cell} has {len(top.ports)} ports, the bench gives {len(nets)}")
    prefix = instance.lower() + "."
    flat = netlist.flatten(read, cell, nets=nets, prefix=prefix, renames={"gnd": "0"})
    return [Thin(prefix + device.path, device.model, dict(zip(TERMINALS, device.nets)))
            for device in flat.devices if device.model in THIN]


def worst(devices: list[Thin], volts: dict[str, float], where: str) -> tuple[float, Thin, tuple[str, str]]:
    """The largest terminal-to-terminal voltage, its device and pair; the first in order among equals."""
    if not devices:
        raise InputError(where, None, "the cell holds no sg13_lv_* device")
    best = None
    for device in devices:
        for a, b in PAIRS:
            values = []
            for terminal in (a, b):
                node = device.nodes[terminal]
                if node != "0" and node not in volts:
                    raise InputError(where, None, f"no voltage of node {node} ({device.path}, {terminal})")
                values.append(volts.get(node, 0.0))
            value = abs(values[0] - values[1])
            if best is None or value > best[0]:
                best = (value, device, (a, b))
    return best


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel lv-oxide", description=__doc__)
    ap.add_argument("--bench", action="store_true", help="signoff's post step: the run folder is $SIGNOFF_DIR")
    ap.add_argument("--dir", help="the run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--data", default="rx_soa.dat", help="the operating point's `print all` output")
    ap.add_argument("--deck", default="run.sp", help="the deck as it ran, in the run folder")
    ap.add_argument("--netlist", default="cells.spice", help="the cells' netlist, in the run folder")
    ap.add_argument("--cell", default="crenel_rx")
    ap.add_argument("--instance", default="xdut")
    args = ap.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise InputError("SIGNOFF_DIR", None, "not set, and no --dir")
    folder = Path(folder)
    deck, netlist, data = folder / args.deck, folder / args.netlist, folder / args.data
    nets = instance_nets(deck, args.instance, args.cell)
    devices = thin_devices(netlist, args.cell, args.instance, nets)
    value, device, (a, b) = worst(devices, read_voltages(data), str(data))
    print(f"thin oxide: {len(devices)} devices; worst {device.path} ({device.model}), {a} to {b}")
    print(f"lv_oxide_v = {value:.5g}")
    return 0
