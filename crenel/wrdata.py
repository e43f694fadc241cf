"""Waveforms that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from crenel.errors import InputError


@dataclass
class Waves:
    path: Path
    time: list[float]
    columns: dict[str, list[float]]


def read_waves(path: Path, names: tuple[str, ...], exact: bool = False) -> Waves:
    """The named columns, the first of them the time; with `exact`, the header must be the
    names and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split():
        raise InputError(path, 1, "no header line")
    header = lines[0].split()
    if exact and tuple(header) != tuple(names):
        raise InputError(path, 1, f"columns {' '.join(header)}, not {' '.join(names)}")
    for name in names:
        if name not in header:
            raise InputError(path, 1, f"no column {name} (the header reads: {' '.join(header)})")
    index = {name: header.index(name) for name in names}

    rows: list[list[float]] = []
    for number, text in enumerate(lines[1:], 2):
        if not text.strip():
            continue
        tokens = text.split()
        if len(tokens) != len(header):
            raise InputError(path, number, f"{len(tokens)} values, not {len(header)}: {text.strip()[:120]}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise InputError(path, number, f"not {len(header)} numbers: {text.strip()[:120]}") from None
        if not all(math.isfinite(v) for v in values):
            raise InputError(path, number, f"a value that is not finite: {text.strip()[:120]}")
        if rows and values[index[names[0]]] <= rows[-1][index[names[0]]]:
            raise InputError(path, number, f"time {values[index[names[0]]]:g} s does not follow "
                                           f"{rows[-1][index[names[0]]]:g} s")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(path, None, f"{len(rows)} time points, too few for a run")
    columns = {name: [row[index[name]] for row in rows] for name in names}
    return Waves(path, columns[names[0]], columns)
