"""`crenel check-oxide CELL ...`: every MOS with a terminal on a pad net is thick-oxide."""
from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

from crenel import netlist
from crenel.errors import InputError
from crenel.frame import kit_path
from crenel.ngspice import KIT_NETLIST

KIT_CELLS = "sg13g2_"
# A body on a pad net counts too: a thin gate oxide over a well that a tie puts on the pad
# sees the pad's voltage. A body on a supply never counts, since no supply is a pad net.
TERMINALS = ("drain", "gate", "source", "body")


@dataclass(frozen=True)
class Miss:
    device: netlist.Device
    terminals: tuple[tuple[str, str], ...]      # (terminal, pad net)

    def line(self) -> str:
        on = ", ".join(f"{terminal} on {net}" for terminal, net in self.terminals)
        return f"  MISS {self.device.path} {self.device.model}: {on} ({self.device.where})"


@dataclass(frozen=True)
class Result:
    cell: str
    pins: tuple[str, ...]           # nets on a bond-pad pin
    pad_nets: tuple[str, ...]
    mos: int
    touching: int                   # MOS with a terminal on a pad net
    misses: tuple[Miss, ...]

    def line(self) -> str:
        counts = f"{self.mos} MOS, {self.touching} on a pad net"
        if not self.pins:
            return f"{self.cell}: no bond-pad pin (no port named pad*, here or in a subcircuit); {counts}"
        if not self.pad_nets:
            return f"{self.cell}: every bond-pad pin is on a supply ({' '.join(self.pins)}); {counts}"
        line = f"{self.cell}: pad nets {' '.join(self.pad_nets)}; {counts}"
        if self.misses:
            return f"{line}, {len(self.misses)} thin-oxide: MISSED"
        return f"{line}, all thick-oxide" if self.touching else line


# netlists

def lacking(read: netlist.Netlist, cell: str) -> list[str]:
    """Subcircuits that the cell calls, at any depth, and that the netlist lacks."""
    return list(dict.fromkeys(element.model for _, element in netlist.reached(read, [cell])[1] if element.model))


def read_cell(cell: str, given: list[Path], cdl: Path) -> netlist.Netlist:
    """The given netlists (default: the cell's CDL), and for each subcircuit that they call
    but lack, the crenel cell's CDL or, for a kit cell, the kit's sg13g2_io netlist."""
    files = list(given) or [cdl / f"{cell}.cdl"]
    while True:
        read = netlist.read(*files)
        more: list[Path] = []
        for name in lacking(read, cell):
            own = cdl / f"{name}.cdl"
            if own.is_file():
                more.append(own)
            elif name.lower().startswith(KIT_CELLS):
                more.append(kit_path(KIT_NETLIST))
        more = [path for path in dict.fromkeys(more) if path not in files]
        if not more:
            return read
        files += more


# the rule

def check_flat(flat: netlist.Flat) -> Result:
    pins = netlist.pad_pins(flat)
    pads = netlist.pad_nets(flat)
    touching, misses = 0, []
    for device in flat.devices:
        if device.element.letter == "m" and device.kind != "mos":
            raise InputError(device.file, device.element.line,
                             f"{device.element.name}: {device.model} is not one of the kit's MOS")
        if device.kind != "mos":
            continue
        on = tuple((terminal, net) for terminal, net in zip(TERMINALS, device.nets) if net in pads)
        if not on:
            continue
        touching += 1
        if device.model not in netlist.THICK:
            misses.append(Miss(device, on))
    mos = sum(1 for device in flat.devices if device.kind == "mos")
    return Result(flat.cell, tuple(pins), tuple(sorted(pads)), mos, touching, tuple(misses))


def check(cell: str, given: list[Path], cdl: Path = Path("cdl")) -> Result:
    read = read_cell(cell, given, cdl)
    # A subcircuit named as a kit device would stand in for the device and hide it.
    for name in netlist.DEVICES:
        if name in read.subckts:
            sub = read.subckts[name]
            raise InputError(sub.path, sub.start, f"a subcircuit named {sub.name} hides the kit's device")
    return check_flat(netlist.flatten(read, cell, renames={"sub!": "iovss"}))


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel check-oxide", description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--netlist", action="append", type=Path, default=[],
                    help="a netlist to read (repeat for several; default CDL/CELL.cdl)")
    ap.add_argument("--cdl", type=Path, default=Path("cdl"),
                    help="folder of the crenel cells' CDL, for the cell and the crenel cells it calls")
    args = ap.parse_args(argv)

    missed = 0
    for cell in args.cells:
        result = check(cell, args.netlist, args.cdl)
        print(result.line())
        for miss in result.misses:
            print(miss.line())
        missed += len(result.misses)
    return 1 if missed else 0
