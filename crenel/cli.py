"""The `crenel` command: one sub-command a step of the build.

Each sub-command lives in its own module as `main(argv) -> int`.
"""
from __future__ import annotations

import importlib
import sys

from crenel.errors import InputError

COMMANDS = {
    "ring": ("crenel.ring", "print what the ring reader read from the sg13g2_io LEF"),
    "spec": ("crenel.spec", "write signoff/CONFIG.limits.toml from specs/*.yaml"),
    "layout": ("crenel.layout", "draw cells into build/gds/CELL.gds"),
    "lef": ("crenel.lef", "write lef/CELL.lef from the drawn layout"),
    "report": ("crenel.report", "write reports/drawing-paths.md from build/reports/drawing.json"),
    "datasheet": ("crenel.datasheet", "write datasheets/CELL.md from a signoff run's measured values"),
    "check-em": ("crenel.checks.em", "judge the drawn current paths against the process's current densities"),
    "check-oxide": ("crenel.checks.oxide", "every MOS with a source, drain or gate on a pad net is thick-oxide"),
    "check-esd": ("crenel.checks.esd", "the primary diodes' drawn perimeter on each pad, towards iovss and iovdd"),
    "route-test": ("crenel.route", "route the ring cells' core-side pins to a small core in OpenROAD"),
    "kit-clamp": ("crenel.kitclamp", "run the clamp of the kit's sg13g2_IOPadIOVdd on the clamp33 ESD bench"),
    "lv-oxide": ("crenel.soa", "the largest voltage across a thin-oxide device at a bench's operating point"),
    "pad-hbm": ("crenel.padhbm", "zap each pad pin of a pad cell from an HBM source, crenel_clamp33 on its rails"),
    "link-eye": ("crenel.link:eye_main", "print a receiver PRBS run's errors, eye, delays, swing and currents"),
    "link-rate": ("crenel.link:rate_main", "find a receiver's highest passing rate by bisection over PRBS runs"),
}


def usage() -> str:
    lines = ["usage: crenel COMMAND [ARGS]", "", "commands:"]
    lines += [f"  {name:10s} {why}" for name, (_, why) in COMMANDS.items()]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0 if argv else 2
    name, rest = argv[0], argv[1:]
    if name not in COMMANDS:
        print(f"crenel: unknown command '{name}'\n{usage()}", file=sys.stderr)
        return 2
    module, _, function = COMMANDS[name][0].partition(":")
    command = getattr(importlib.import_module(module), function or "main")
    try:
        return int(command(rest) or 0)
    except InputError as err:
        print(f"crenel {name}: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
