"""`crenel check-esd`: the primary diodes' drawn perimeter on each pad."""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

from crenel import netlist
from crenel.errors import InputError
from crenel.frame import kit_path
from crenel.ngspice import KIT_NETLIST, cpu_seconds

FIGURE = "diode_perimeter_um"

# direction: (model, index of the pad's terminal, index of the rail's terminal)
DIRECTIONS = {"iovss": ("dantenna", 1, 0), "iovdd": ("dpantenna", 0, 1)}


@dataclass(frozen=True)
class Diode:
    path: str
    where: str
    perimeter_um: float         # one device's
    count: int                  # m

    @property
    def total_um(self) -> float:
        return round(self.perimeter_um * self.count, 6)


@dataclass(frozen=True)
class Side:
    pad: str
    rail: str
    diodes: tuple[Diode, ...]

    @property
    def perimeter_um(self) -> float:
        return round(sum(diode.total_um for diode in self.diodes), 6)

    def line(self) -> str:
        parts = ", ".join(f"{d.path} {d.count} x {d.perimeter_um:.6g} um ({d.where})" for d in self.diodes)
        model = DIRECTIONS[self.rail][0]
        return (f"{self.pad} towards {self.rail}: {self.perimeter_um:.6g} um"
                + (f" of {model}: {parts}" if parts else f": no {model} from the pad to {self.rail}"))


def perimeter(device: netlist.Device) -> Diode:
    size = netlist.diode_size(device.element, device.file)
    return Diode(device.path, device.where, size.perimeter_um, size.count)


def sides(flat: netlist.Flat, top: netlist.Subckt) -> list[Side]:
    """Each pad's primary diodes towards iovss and towards iovdd, pads in port order."""
    supply = netlist.supply_of(flat)
    pads = [port for port in flat.ports if netlist.is_pad_pin(port) and port not in supply]
    if not pads:
        raise InputError(top.path, top.start, f"{top.name} has no port named pad* outside the supplies")
    out = []
    for pad in pads:
        for rail, (model, at_pad, at_rail) in DIRECTIONS.items():
            found = tuple(perimeter(device) for device in flat.devices
                          if device.model == model and device.nets[at_pad] == pad
                          and supply.get(device.nets[at_rail]) == rail)
            out.append(Side(pad, rail, found))
    return out


def least(found: list[Side]) -> Side:
    """The side of least perimeter; the first in order among equals."""
    return min(found, key=lambda side: side.perimeter_um)


def check(files: list[Path], cell: str) -> list[Side]:
    read = netlist.read(*files)
    flat = netlist.flatten(read, cell, renames={"sub!": "iovss"})
    return sides(flat, read.subckt(cell))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel check-esd", description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--netlist", action="append", type=Path,
                    help="a netlist to read (repeat for several; default cdl/CELL.cdl)")
    ap.add_argument("--kit", action="store_true", help="read the kit's sg13g2_io netlist too")
    ap.add_argument("--bench", action="store_true", help="signoff's command bench: the row judges the figure; print the CPU time")
    ap.add_argument("--min", type=float, help="fail when the least perimeter is below this, in um")
    args = ap.parse_args(argv)

    files = args.netlist or [Path("cdl") / f"{args.cell}.cdl"]
    if args.kit:
        files.append(kit_path(KIT_NETLIST))
    found = check(files, args.cell)
    for side in found:
        print(f"{args.cell}: {side.line()}")
    worst = least(found)
    print(f"{args.cell}: least {worst.perimeter_um:.6g} um, {worst.pad} towards {worst.rail}")
    print(f"{FIGURE} = {worst.perimeter_um:.6g}")
    if args.bench:
        print(f"command cpu: {cpu_seconds():.3f} s")
    if args.min is not None and not args.bench and worst.perimeter_um < args.min:
        print(f"{args.cell}: MISSED, {worst.perimeter_um:.6g} um is below {args.min:g} um")
        return 1
    return 0
