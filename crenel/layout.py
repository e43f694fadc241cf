"""`crenel layout CELL ...`: draw cells into build/gds/CELL.gds and record their drawing paths."""
from __future__ import annotations

import argparse
import importlib
import sys
from pathlib import Path

from crenel import draw
from crenel.errors import InputError
from crenel.ring import read_ring


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel layout", description=__doc__)
    ap.add_argument("cells", nargs="+", help="cell names, e.g. crenel_term100")
    ap.add_argument("--lef", default=None, help="the sg13g2_io LEF (default: the kit's)")
    ap.add_argument("--out", default="build/gds", help="folder for the GDS files")
    ap.add_argument("--report", default=str(draw.REPORT), help="the drawing report (JSON)")
    args = ap.parse_args(argv)

    ring = read_ring(args.lef)
    for name in args.cells:
        try:
            module = importlib.import_module(f"crenel.cells.{name}")
        except ModuleNotFoundError:
            raise InputError(f"crenel/cells/{name}.py", None, f"no generator for cell '{name}'")
        path, report = module.build(ring, Path(args.out))
        draw.save_report(report, Path(args.report))
        print(f"crenel layout: {name} -> {path}", file=sys.stderr)
    return 0
