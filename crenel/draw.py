"""Shared drawing steps: PDKMaster export, the klayout.db fallback record, GDS output.

Every cell is drawn through PDKMaster with c4m-pdk-ihpsg13g2's technology and
exported with pdkmaster-io-klayout.  What PDKMaster cannot draw is added with
klayout.db afterwards, and each such shape is recorded in the drawing report
(`build/reports/drawing.json`), from which `crenel report` writes
`reports/drawing-paths.md`.
"""
from __future__ import annotations

import json
import os
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from crenel.errors import InputError

REPORT = Path("build/reports/drawing.json")


@dataclass
class Record:
    cell: str
    shape: str          # what was drawn, in the kit's layer names
    path: str           # "pdkmaster" or "klayout.db"
    why: str


@dataclass
class DrawingReport:
    cell: str
    records: list[Record] = field(default_factory=list)

    def pdkmaster(self, shape: str, why: str = "drawn by PDKMaster's layouter") -> None:
        self.records.append(Record(self.cell, shape, "pdkmaster", why))

    def fallback(self, shape: str, why: str) -> None:
        self.records.append(Record(self.cell, shape, "klayout.db", why))


def save_report(report: DrawingReport, path: Path = REPORT) -> None:
    """Replace this cell's records in the report file, keeping the other cells'."""
    entries: list[dict] = []
    if path.exists():
        try:
            old = json.loads(path.read_text())
            entries = [e for e in old if e["cell"] != report.cell]
        except (json.JSONDecodeError, TypeError, KeyError) as err:
            raise InputError(path, getattr(err, "lineno", None),
                             f"not a drawing report ({err}); delete it and draw every cell again")
    entries += [asdict(r) for r in report.records]
    entries.sort(key=lambda e: (e["cell"], e["path"], e["shape"]))
    _atomic_write(path, json.dumps(entries, indent=1) + "\n")


def export_pdkmaster(pm_cell) -> db.Layout:
    """Export one PDKMaster cell to a klayout.db layout (pin labels on the kit's text datatype)."""
    from c4m.pdk import ihpsg13g2 as pdk
    from pdkmaster.io.klayout import export2db

    return export2db(
        pm_cell, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers,
        add_pin_label=True,
    )


def write_gds(layout: db.Layout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp.gds")
    layout.write(str(tmp))
    os.replace(tmp, path)
    return path


def _atomic_write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
