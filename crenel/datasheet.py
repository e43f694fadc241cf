"""`crenel datasheet`: datasheets/CELL.md from one signoff run's measured values."""
from __future__ import annotations

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from crenel import plan
from crenel.errors import InputError
from crenel.spec import (CORNERS, CORNER_NAMES, HOT, KIT_TEMP, TEMPS, awaiting, condition_points,
                         figure_conditions, read_spec, row_names, write_atomic)

TYP = "typ"
COLUMNS = ("row", "where", "value", "unit", "netlist")
CORNER = re.compile(r"[a-z][a-z0-9_]*\Z")
CONDITION = re.compile(r"([a-z][a-z0-9_]*)=(\S+)\Z")
TEMP = re.compile(r"-?\d+\Z")
OUT = Path("datasheets")
AREA_STEP = 1                   # um2
CHECK_OUT = Path("build/datasheets")


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    temp: int
    value: float
    unit: str
    line: int
    at: tuple[tuple[str, str], ...] = ()     # the row's other conditions, sorted


@dataclass
class Run:
    """What the page says of the run that measured it."""
    config: str
    name: str
    commit: str
    changed: list[str]
    date: str
    verdict: str
    values: Path
    figures: dict[str, float] = field(default_factory=dict)


@dataclass
class Point:
    worst: float
    typ: float | None
    met: bool


@dataclass
class Line:
    fig: dict
    limits: dict
    points: dict[int, Point] = field(default_factory=dict)
    hot: float | None = None
    goal: dict | None = None
    goal_points: dict[int, Point] = field(default_factory=dict)
    pending: str | None = None


@dataclass
class KitRow:
    figure: str
    ours: float | None          # None where the figure is pending
    kit: float
    unit: str
    resolution: float | None = None
    kit_resolution: float | None = None


@dataclass
class Kit:
    """A kit cell's figures beside the cell's, from the report of the kit cell's run."""
    cell: str
    report: Path
    command: str
    rows: list[KitRow]
    width: bool = False         # the last row is the width in the ring
    lef: dict | None = None     # the last two rows are the width and area of kit macros from the LEF


# values.csv

def read_values(path: Path, undrawn: tuple[str, ...] = ()) -> list[Value]:
    """The values of a run on the extracted layout. A row whose name starts with one of the
    prefixes in `undrawn` belongs to a cell with no layout yet: its schematic values are left out."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "no values: run signoff first (make signoff)")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeError) as err:
        raise InputError(path, None, f"cannot read: {err}") from None
    if not text.strip():
        raise InputError(path, None, "empty file")
    rows = list(csv.reader(text.splitlines()))
    header = [h.strip() for h in rows[0]]
    missing = [c for c in COLUMNS if c not in header]
    if missing:
        raise InputError(path, 1, f"missing column {', '.join(missing)} (the header is "
                                  f"'{','.join(header)}')")
    col = {c: header.index(c) for c in COLUMNS}
    values = []
    for n, fields in enumerate(rows[1:], start=2):
        if not fields or not "".join(fields).strip():
            continue
        if len(fields) != len(header):
            raise InputError(path, n, f"unparsed row: {len(fields)} fields, the header has "
                                      f"{len(header)}")
        row, where, number, unit, netlist = (fields[col[c]].strip() for c in COLUMNS)
        if not row:
            raise InputError(path, n, "unparsed row: no row name")
        point = parse_where(where)
        if point is None:
            raise InputError(path, n, f"unparsed row {row}: where '{where}' is not "
                                      "'CORNER temp=T' with other NAME=VALUE conditions")
        try:
            value = float(number)
        except ValueError:
            raise InputError(path, n, f"unparsed row {row}: value '{number}' is no number") from None
        if not math.isfinite(value):
            raise InputError(path, n, f"unparsed row {row}: value '{number}' is not finite")
        if netlist == "schematic" and row.startswith(tuple(f"{p}_" for p in undrawn)):
            continue
        if netlist != "layout":
            raise InputError(path, n, f"row {row} was simulated on the {netlist or 'unnamed'} "
                                      "netlist, not the extracted layout")
        corner, temp, at = point
        values.append(Value(row, corner, temp, value, unit, n, at))
    if not values:
        raise InputError(path, None, "holds a header and no values")
    return values


def parse_where(where: str) -> tuple[str, int, tuple[tuple[str, str], ...]] | None:
    """'typ idiff=3.5m temp=27' as (corner, temperature, other conditions), or None."""
    words = where.split()
    if not words or not CORNER.match(words[0]):
        return None
    pairs = [CONDITION.match(word) for word in words[1:]]
    if not all(pairs):
        return None
    named = [m.groups() for m in pairs]
    if len({name for name, _ in named}) != len(named):
        return None
    temps = [value for name, value in named if name == "temp"]
    if len(temps) != 1 or not TEMP.match(temps[0]):
        return None
    return words[0], int(temps[0]), tuple(sorted((n, v) for n, v in named if n != "temp"))


# judging

def worst(values: list[float], limits: dict) -> float:
    """The value nearest its limit or past it: greatest under a maximum, least
    over a minimum, and for a range the one with less margin to its nearer bound."""
    low, high = limits.get("min"), limits.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda v: (min(v - low, high - v), v))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise ValueError("no limit")


def within(value: float, limits: dict) -> bool:
    return limits.get("min", -math.inf) <= value <= limits.get("max", math.inf)


def limit_text(limits: dict) -> str:
    low, high = limits.get("min"), limits.get("max")
    if low is not None and high is not None:
        return f"exactly {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    return f"at most {number(high)}" if high is not None else f"at least {number(low)}"


def number(value: float, limits: dict | None = None, resolution: float | None = None) -> str:
    """Rounded to the figure's resolution, or else to four significant digits;
    more digits where the rounded value would sit on the other side of a limit."""
    if resolution is not None:
        places = max(0, -math.floor(math.log10(resolution)))
        text = f"{round(value / resolution) * resolution:.{places}f}"
        if float(text) == 0:
            text = text.lstrip("-")
        if limits is None or within(float(text), limits) == within(value, limits):
            return text
    for digits in range(4, 18):
        text = f"{value:.{digits}g}"
        if limits is None or within(float(text), limits) == within(value, limits):
            break
    return "0" if text == "-0" else text


def _points(name: str, values: list[Value], limits: dict, corners: list[str], temps: list[int],
            where: Path, conditions: set | None = None) -> dict[int, Point]:
    """The worst over corners and conditions at each temperature; every combination must be there."""
    conditions = conditions or {()}
    expected = {(c, t) for c in corners for t in temps}
    for v in values:
        if (v.corner, v.temp) not in expected or v.at not in conditions:
            shown = " ".join([f"temp={v.temp}"] + [f"{k}={x}" for k, x in v.at])
            raise InputError(where, v.line, f"row {name} at {v.corner} {shown} is not a "
                                            "point of its spec: the run and the spec differ")
    points = {}
    for t in temps:
        at = [v for v in values if v.temp == t]
        if not at:
            raise InputError(where, None, f"row {name}: temperature {t} C is absent")
        for c in corners:
            for point in sorted(conditions):
                if not any(v.corner == c and v.at == point for v in at):
                    shown = "".join(f" {k}={x}" for k, x in point)
                    raise InputError(where, None, f"row {name}: no value at {c} temp={t}{shown}")
        typ = [v.value for v in at if v.corner == TYP]
        all_values = [v.value for v in at]
        points[t] = Point(worst(all_values, limits), worst(typ, limits) if typ else None,
                          all(within(v, limits) for v in all_values))
    return points


def judge_figure(spec: dict, fig: dict, spec_path: Path, by_row: dict[str, list[Value]],
                 values_path: Path, pending: dict[str, str], config_name: str) -> Line:
    """One figure's line, from the run's values of the cell's rows (by row name)."""
    name, hot_name, goal_name = row_names(spec, fig)
    sources = awaiting(fig["binding"])
    if sources:
        raise InputError(spec_path, fig["line"], f"figure {fig['name']} has no limit yet: "
                                                 + "; ".join(sources))
    limits = {k: fig["binding"][k] for k in ("min", "max") if k in fig["binding"]}
    line = Line(fig, limits, goal=fig.get("stretch"))

    if name not in by_row:
        reason = pending_reason(pending, config_name, name)
        if reason is None:
            raise InputError(values_path, None, f"row {name} (figure {fig['name']} of {spec_path}) "
                                                f"has no values and no pending row "
                                                f"{config_name}:spec:{name}")
        for other in (hot_name, goal_name):
            if other in by_row:
                raise InputError(values_path, by_row[other][0].line,
                                 f"row {other} has values but {name} has none")
        line.pending = reason
        return line

    for v in by_row[name]:
        if v.unit != fig["unit"]:
            raise InputError(values_path, v.line,
                             f"row {name} is in {v.unit}, its spec ({spec_path}) says {fig['unit']}")
    corners = fig.get("corners", CORNER_NAMES)
    temps = fig.get("temps", TEMPS)
    conditions = condition_points(figure_conditions(spec, fig))
    line.points = _points(name, by_row[name], limits, corners, temps, values_path, conditions)

    if "temps" not in fig:
        hot = _points(hot_name, by_row.get(hot_name, []), limits, [TYP], [HOT], values_path, conditions)
        line.hot = hot[HOT].worst
    elif hot_name in by_row:
        raise InputError(values_path, by_row[hot_name][0].line,
                         f"row {hot_name}: its figure runs at {temps} only")

    if line.goal is not None:
        line.goal_points = _points(goal_name, by_row.get(goal_name, []), line.goal, corners,
                                   temps, values_path, conditions)
    elif goal_name in by_row:
        raise InputError(values_path, by_row[goal_name][0].line,
                         f"row {goal_name}: {spec_path} gives no stretch limit")
    return line


def rows_by_name(spec: dict, values: list[Value]) -> dict[str, list[Value]]:
    by_row: dict[str, list[Value]] = {}
    for v in values:
        if v.row.startswith(spec["short"] + "_"):
            by_row.setdefault(v.row, []).append(v)
    return by_row


def judge(spec: dict, spec_path: Path, values: list[Value], values_path: Path,
          pending: dict[str, str], config_name: str) -> list[Line]:
    """One line a figure of the spec; a row of the cell that no figure makes fails."""
    by_row = rows_by_name(spec, values)
    lines = [judge_figure(spec, fig, spec_path, by_row, values_path, pending, config_name)
             for fig in spec["figures"]]
    known = {row for fig in spec["figures"] for row in row_names(spec, fig)}
    for row, found in sorted(by_row.items()):
        if row not in known:
            raise InputError(values_path, found[0].line, f"row {row} has no limit in {spec_path}")
    return lines


# the kit cell beside

MADE_BY = re.compile(r"Generated by `([^`]+)`")
FIGURES_HEAD = "| figure | value | unit |"
FIGURES_RULE = "|---|---|---|"
KIT_FIGURE = re.compile(r"\| ([a-z][a-z0-9_]*) \| (\S+) \| (\S+) \|\Z")


def read_report(path: Path, spec_path: Path | None = None) -> tuple[str, dict[str, tuple[float, str, int]]]:
    """The command that a report's first line names, and the report's Figures table
    as name -> (value, unit, line)."""
    if not path.is_file():
        named = f" (the kit cell's run that {spec_path} names)" if spec_path is not None else ""
        raise InputError(path, None, f"no such report{named}")
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeError) as err:
        raise InputError(path, None, f"cannot read: {err}") from None
    made = MADE_BY.match(lines[0]) if lines else None
    if not made:
        raise InputError(path, 1, "its first line names no command that wrote it "
                                  "('Generated by `COMMAND` ...')")
    if "## Figures" not in lines:
        raise InputError(path, None, "no section '## Figures'")
    start = lines.index("## Figures") + 1
    end = next((n for n in range(start, len(lines)) if lines[n].startswith("#")), len(lines))
    try:
        head = lines.index(FIGURES_HEAD, start, end)
    except ValueError:
        raise InputError(path, None, f"no table '{FIGURES_HEAD}' under '## Figures'") from None
    if head + 1 >= end or lines[head + 1] != FIGURES_RULE:
        raise InputError(path, head + 2, f"the table '{FIGURES_HEAD}' lacks its rule '{FIGURES_RULE}'")

    figures: dict[str, tuple[float, str, int]] = {}
    for n in range(head + 2, end):
        text = lines[n]
        if not text.startswith("|"):
            break
        m = KIT_FIGURE.match(text)
        if not m:
            raise InputError(path, n + 1, f"unparsed figure row: {text}")
        name, number, unit = m.groups()
        try:
            value = float(number)
        except ValueError:
            raise InputError(path, n + 1, f"figure {name}: value '{number}' is no number") from None
        if not math.isfinite(value):
            raise InputError(path, n + 1, f"figure {name}: value '{number}' is not finite")
        if name in figures:
            raise InputError(path, n + 1, f"figure {name} is given twice")
        figures[name] = (value, unit, n + 1)
    if not figures:
        raise InputError(path, head + 1, f"the table '{FIGURES_HEAD}' holds no figure")
    return made.group(1), figures


def _kit_figure(figures: dict, report: Path, name: str, unit: str, ours: str, spec_path: Path) -> float:
    if name not in figures:
        raise InputError(report, None, f"no figure {name}, which {spec_path} sets beside {ours}")
    value, found, line = figures[name]
    if found != unit:
        raise InputError(report, line, f"figure {name} is in {found}, but {ours} in {spec_path} is in {unit}")
    return value


def compare_kit(spec: dict, spec_path: Path, lines: list[Line], run: Run) -> Kit:
    """The rows of the spec's kit_comparison: the cell's typ value at 27 C, or its
    width in the ring, beside the kit cell's figure from its report; and the cell's
    width and area beside kit macros' from the kit's LEF."""
    wanted = spec["kit_comparison"]
    report = Path(wanted["report"])
    command, figures = read_report(report, spec_path)
    by_row = {ln.fig["row"]: ln for ln in lines}
    rows = []
    for row, name in wanted["figures"].items():
        line = by_row[row]
        fig = line.fig
        label = f"`{fig['name']}`" if row == fig["name"] else f"`{fig['name']}` ({row})"
        kit = _kit_figure(figures, report, name, fig["unit"], f"figure {row}", spec_path)
        ours = None if line.pending is not None else line.points[KIT_TEMP].typ
        rows.append(KitRow(label, ours, kit, fig["unit"], fig.get("resolution")))
    if wanted["width"] is not None:
        kit = _kit_figure(figures, report, wanted["width"], "um", "the width in the ring", spec_path)
        rows.append(KitRow("`width_um`", run.figures[f"{spec['cell']}_width_um"], kit, "um"))
    lef = wanted.get("lef")
    if lef is not None:
        count = lef["count"]
        rows.append(KitRow("`width_um`", run.figures[f"{spec['cell']}_width_um"], count * lef["width"], "um"))
        rows.append(KitRow("`area_um2`", run.figures[f"{spec['cell']}.area_um2"],
                           count * lef["width"] * lef["height"], "um2", AREA_STEP, AREA_STEP))
    return Kit(wanted["cell"], report, command, rows, wanted["width"] is not None, lef)


# the page

def _cell(text: str) -> str:
    return text.replace("|", "\\|")


def _judged(p: Point, limits: dict, resolution: float | None) -> str:
    typ = f" ({number(p.typ, limits, resolution)})" if p.typ is not None else ""
    return f"{number(p.worst, limits, resolution)}{typ}, {'met' if p.met else 'missed'}"


def render(spec: dict, spec_path: Path, lines: list[Line], run: Run, kit: Kit | None = None) -> str:
    cell = spec["cell"]
    state = f" with uncommitted changes to {', '.join(run.changed)}" if run.changed else ""
    out = [f"Generated by `crenel datasheet` from {run.values.as_posix()} and "
           f"{spec_path.as_posix()}: do not edit; rebuild with `make datasheets`.", "",
           f"# {cell}", "", _cell(spec["about"][0].upper() + spec["about"][1:]) + ".", ""]
    if spec["ring"]:
        width, area = run.figures[f"{cell}_width_um"], run.figures[f"{cell}.area_um2"]
        out += [f"The cell is {number(width)} um wide in the ring ({number(area, None, AREA_STEP)} um2).", ""]
    out += ["## Run", "",
            "Every figure below was measured by signoff on the extracted layout in this run.", ""]
    if parasitics_of(Path(run.config), cell) == "c":
        out += ["The extraction holds the wiring's capacitance, not its resistance (`parasitics = \"c\"` "
                "in the configuration); `signoff/pending` says why and what stands in.", ""]
    out += ["| | |", "|---|---|",
            f"| configuration | `{run.config}` |",
            f"| commit | `{run.commit}`{state} |",
            f"| date | {run.date} |",
            f"| verdict | {_cell(run.verdict)} |", "",
            "## Conditions", "",
            "| corner | process | vdd (V) | vddio (V) | res | cap |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']} | {c['params']['vddio']} | "
                   f"{c.get('res', 'typical')} | {c.get('cap', 'typical')} |")
    out += ["",
            "Each temperature column gives the worst value over the corners above, then the typ "
            "corner's value in brackets, then whether the limit is met. Where a bench prints "
            "a figure several times at one point (each output, for example), the worst of them "
            "is given. The worst value is the greatest under a maximum, the least over a "
            "minimum, and for a range the one nearest either bound. The 150 C column is the "
            "typ corner alone, for information, and is never judged.", "",
            "## Figures", "",
            f"| figure | limit | unit | {' | '.join(f'{t} C' for t in TEMPS)} | "
            f"{HOT} C (information only) |",
            "|---|---|---|" + "---|" * (len(TEMPS) + 1)]
    measured = [ln for ln in lines if ln.pending is None]
    for ln in measured:
        step = ln.fig.get("resolution")
        cols = [_judged(ln.points[t], ln.limits, step) if t in ln.points else "not run"
                for t in TEMPS]
        hot = number(ln.hot, None, step) if ln.hot is not None else "not run"
        out.append(f"| `{ln.fig['name']}`: {_cell(ln.fig['about'])} | {limit_text(ln.limits)} | "
                   f"{ln.fig['unit']} | {' | '.join(cols)} | {hot} |")
    notes = []
    for ln in measured:
        if "reason" in ln.fig:
            corners = ", ".join(ln.fig.get("corners", CORNER_NAMES))
            temps = ", ".join(f"{t} C" for t in ln.fig.get("temps", TEMPS))
            notes.append(f"`{ln.fig['name']}` runs at {corners} and {temps} only, because "
                         f"{ln.fig['reason']}.")
        if "resolution" in ln.fig:
            notes.append(f"`{ln.fig['name']}` is given to {number(ln.fig['resolution'])} "
                         f"{ln.fig['unit']}.")
        if "note" in ln.fig:
            notes.append(f"`{ln.fig['name']}`: {ln.fig['note']}")
    if notes:
        out += [""] + [f"- {n}" for n in notes]
    goals = [ln for ln in measured if ln.goal is not None]
    if goals:
        out += ["", "## Goals", "",
                "Goals are tighter than the limits. Signoff prints them and never fails a cell on them.", "",
                f"| figure | goal | unit | {' | '.join(f'{t} C' for t in TEMPS)} |",
                "|---|---|---|" + "---|" * len(TEMPS)]
        for ln in goals:
            step = ln.fig.get("resolution")
            cols = [_judged(ln.goal_points[t], ln.goal, step) if t in ln.goal_points
                    else "not run" for t in TEMPS]
            out.append(f"| `{ln.fig['name']}` | {limit_text(ln.goal)} | {ln.fig['unit']} | "
                       f"{' | '.join(cols)} |")
    if kit is not None:
        widths = (" In the `width_um` row the cell's width is its area over the ring's height, and "
                  "the kit cell's is as its report measures it.") if kit.width else ""
        except_lef = ""
        if kit.lef is not None:
            lef = kit.lef
            except_lef = ", except for the `width_um` and `area_um2` rows"
            widths = (f" In those two rows the kit column is {lef['count']} times the SIZE of "
                      f"{lef['macro']} in {lef['lef']} ({number(lef['width'])} x {number(lef['height'])} "
                      f"um). The cell's width is its area over the ring's height, and its area is "
                      f"the run's {cell}.area_um2.")
        read = (f"The {kit.cell} column is read from {kit.report.as_posix()}, which `{kit.command}` "
                f"wrote{except_lef}.")
        out += ["", "## Beside the kit", "",
                f"{read} That report says what of the kit cell was run, on which bench and at which "
                f"conditions. The {cell} column is this run's typ corner at {KIT_TEMP} C.{widths}", "",
                f"| figure | {cell} | {kit.cell} | unit |", "|---|---|---|---|"]
        for r in kit.rows:
            ours = "not measured yet" if r.ours is None else number(r.ours, None, r.resolution)
            out.append(f"| {r.figure} | {ours} | {number(r.kit, None, r.kit_resolution)} | {r.unit} |")
    waiting = [ln for ln in lines if ln.pending is not None]
    if waiting:
        out += ["", "## Not measured yet", "",
                "These figures are in the specification and have no value in this run. Each "
                "stands in `signoff/pending` with its reason.", "",
                "| figure | limit | unit | reason |", "|---|---|---|---|"]
        for ln in waiting:
            out.append(f"| `{ln.fig['name']}`: {_cell(ln.fig['about'])} | "
                       f"{limit_text(ln.limits)} | {ln.fig['unit']} | {_cell(ln.pending)} |")
    return "\n".join(out) + "\n"


# runs

def config_of(path: Path) -> tuple[str, list[str]]:
    """The configuration's name and the cells that its [library] lists."""
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise InputError(path, None, "no such configuration") from None
    except (OSError, UnicodeError, tomllib.TOMLDecodeError) as err:
        raise InputError(path, None, f"cannot read: {err}") from None
    cells = data.get("library", {}).get("cells")
    if not isinstance(cells, list) or not all(isinstance(c, str) and c for c in cells):
        raise InputError(path, None, "[library] cells is not a list of cell names")
    return data.get("name", path.stem), cells


def parasitics_of(path: Path, cell: str) -> str:
    """What signoff extracts of a cell: its [[cell]] parasitics, else the library's ("c" unless set)."""
    if not path.is_absolute() and not path.is_file():
        path = Path(__file__).resolve().parents[1] / path
    if not path.is_file():
        raise InputError(path, None, "no such configuration")
    data = tomllib.loads(path.read_text(encoding="utf-8"))
    own = [c for c in data.get("cell", []) if c.get("name") == cell and "parasitics" in c]
    return own[-1]["parasitics"] if own else data.get("library", {}).get("parasitics", "c")


def undrawn_cells(path: Path) -> set[str]:
    """The cells of a configuration that it gives no layout yet ([[cell]] with layout = "")."""
    data = tomllib.loads(path.read_text(encoding="utf-8"))
    return {c.get("name") for c in data.get("cell", []) if c.get("layout") == ""}


def _git(*args: str) -> str:
    try:
        done = subprocess.run(["git", *args], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as err:
        raise InputError(Path("."), None, f"git {' '.join(args)} failed: {err}") from None
    return done.stdout


def _sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def record(config: Path, output: Path) -> Path:
    """Write build/signoff/NAME.run.json for the run that just ended, from its
    printed output (whose last line is the verdict) and the tree it ran on."""
    name, _ = config_of(config)
    report = Path("build/signoff") / name / "report.json"
    if not report.is_file():
        raise InputError(report, None, "no report: signoff did not finish")
    try:
        printed = [ln for ln in output.read_text(encoding="utf-8").splitlines() if ln.strip()]
    except (OSError, UnicodeError) as err:
        raise InputError(output, None, f"cannot read: {err}") from None
    if not printed or not printed[-1].startswith("SIGNOFF "):
        raise InputError(output, None, "its last line is no signoff verdict")
    changed = [ln[3:] for ln in _git("status", "--porcelain", "--untracked-files=no").splitlines()]
    data = {"config": config.as_posix(), "name": name,
            "commit": _git("rev-parse", "HEAD").strip(), "changed": changed,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "verdict": printed[-1].strip(), "report_sha256": _sha256(report)}
    out = report.parent.with_name(f"{name}.run.json")
    write_atomic(out, json.dumps(data, indent=1) + "\n")
    return out


def read_run(config: Path) -> Run:
    name, _ = config_of(config)
    folder = Path("build/signoff") / name
    stamp = folder.with_name(f"{name}.run.json")
    report = folder / "report.json"
    if not stamp.is_file():
        raise InputError(stamp, None, "no record of the run: run signoff through `make signoff`")
    if not report.is_file():
        raise InputError(report, None, "no report: run signoff first (make signoff)")
    try:
        data = json.loads(stamp.read_text(encoding="utf-8"))
    except (OSError, UnicodeError, json.JSONDecodeError) as err:
        raise InputError(stamp, None, f"cannot read: {err}") from None
    keys = ("config", "commit", "changed", "date", "verdict", "report_sha256")
    if not isinstance(data, dict) or any(k not in data for k in keys):
        raise InputError(stamp, None, f"not a record of a run (it needs {', '.join(keys)})")
    if data["report_sha256"] != _sha256(report):
        raise InputError(stamp, None, f"records another run than {report}: run `make signoff`")
    if data["config"] != config.as_posix():
        raise InputError(stamp, None, f"records a run of {data['config']}, not {config}")
    try:
        figures = json.loads(report.read_text(encoding="utf-8"))["figures"]
    except (OSError, UnicodeError, json.JSONDecodeError, KeyError, TypeError) as err:
        raise InputError(report, None, f"no figures: {err!r}") from None
    if not isinstance(figures, dict):
        raise InputError(report, None, "its figures are not a table")
    values = {}
    for key, figure in figures.items():
        value = figure.get("value") if isinstance(figure, dict) else figure
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            values[key] = float(value)
    return Run(data["config"], name, data["commit"], data["changed"], data["date"],
               data["verdict"], folder / "spec" / "values.csv", values)


def page(cell: str, specs: Path, run: Run, values: list[Value], pending: dict[str, str]) -> str:
    spec_path = specs / f"{cell}.yaml"
    spec = read_spec(spec_path)
    if spec["ring"]:
        for key in (f"{cell}_width_um", f"{cell}.area_um2"):
            if key not in run.figures:
                raise InputError(run.values.parent.parent / "report.json", None,
                                 f"no figure {key}: the run was not a whole one")
    lines = judge(spec, spec_path, values, run.values, pending, run.name)
    kit = compare_kit(spec, spec_path, lines, run) if spec["kit_comparison"] else None
    return render(spec, spec_path, lines, run, kit)


def pending_reason(pending: dict[str, str], config_name: str, row: str) -> str | None:
    """The reason of the pending row that covers a spec row, as signoff matches keys:
    NAME:spec or NAME:spec:ITEM, with * in NAME and ITEM."""
    exact = f"{config_name}:spec:{row}"
    if exact in pending:
        return pending[exact]
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) not in (2, 3) or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(config_name, parts[0]) and (
                len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2])):
            return reason
    return None


def pending_reasons(path: Path) -> dict[str, str]:
    return {row.key: row.reason for row in plan.read_pending(path)}


# stale datasheets

TABLE_ROW = re.compile(r"^\| `")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[+-]?\d+)?")


def _same(committed: str, built: str) -> bool:
    """Equal, or numbers that differ by no more than one unit in the committed
    value's last printed digit."""
    if committed == built:
        return True
    a, b = NUMBER.split(committed), NUMBER.split(built)
    if a != b:
        return False
    for x, y in zip(NUMBER.findall(committed), NUMBER.findall(built)):
        mantissa = x.split("e")[0]
        places = len(mantissa.split(".")[1]) if "." in mantissa else 0
        exponent = int(x.split("e")[1]) if "e" in x else 0
        if abs(float(x) - float(y)) > 10.0 ** (exponent - places) * (1 + 1e-9):
            return False
    return True


def stale(committed: Path, built: str) -> list[str]:
    """The figure rows of a committed datasheet that a new page does not repeat."""
    if not committed.is_file():
        return [f"{committed}: missing"]
    old = [ln for ln in committed.read_text(encoding="utf-8").splitlines() if TABLE_ROW.match(ln)]
    new = [ln for ln in built.splitlines() if TABLE_ROW.match(ln)]
    problems = []
    for n in range(max(len(old), len(new))):
        a = old[n] if n < len(old) else "(none)"
        b = new[n] if n < len(new) else "(none)"
        if not _same(a, b):
            problems.append(f"{committed}: table row '{a}' now reads '{b}'")
    return problems


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="crenel datasheet", description=__doc__.splitlines()[0])
    ap.add_argument("config", type=Path, help="the signoff configuration whose run to read")
    ap.add_argument("cells", nargs="*", help="cells (default: every cell of the configuration)")
    ap.add_argument("--specs", type=Path, default=Path("specs"))
    ap.add_argument("--pending", type=Path, default=plan.PENDING)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--record", type=Path, metavar="OUTPUT",
                    help="record the run that just ended, from signoff's printed OUTPUT")
    ap.add_argument("--check", action="store_true",
                    help=f"write into {CHECK_OUT} and fail where datasheets/ no longer match")
    args = ap.parse_intermixed_args(argv)

    if args.record:
        print(f"crenel datasheet: recorded {record(args.config, args.record)}", file=sys.stderr)
        return 0
    _, listed = config_of(args.config)
    for cell in args.cells:
        if cell not in listed:
            raise InputError(args.config, None, f"cell {cell} is not in its [library] cells")
    # A layout with no spec of its own (crenel_abut) is a test of others and has no page.
    undrawn = undrawn_cells(args.config)
    for cell in args.cells:
        if cell in undrawn:
            raise InputError(args.config, None, f"{cell} has no layout yet, so it has no page")
    cells = args.cells or [c for c in listed if (args.specs / f"{c}.yaml").is_file() and c not in undrawn]
    run = read_run(args.config)
    for cell in sorted(set(listed) - set(cells)):
        if args.cells:
            continue
        if cell in undrawn:
            print(f"crenel datasheet: {cell} has no layout yet, so it has no page; its rows are held to "
                  "the schematic", file=sys.stderr)
        else:
            print(f"crenel datasheet: {cell} has no spec ({args.specs / f'{cell}.yaml'}), so it has no page",
                  file=sys.stderr)
    if not cells:
        print(f"crenel datasheet: {args.config} lists no cell with a spec, so it has no page", file=sys.stderr)
        return 0
    shorts = tuple(read_spec(args.specs / f"{c}.yaml")["short"] for c in sorted(undrawn)
                   if (args.specs / f"{c}.yaml").is_file())
    values = read_values(run.values, shorts)
    pending = pending_reasons(args.pending)
    out = CHECK_OUT if args.check else args.out
    problems = []
    for cell in cells:
        text = page(cell, args.specs, run, values, pending)
        write_atomic(out / f"{cell}.md", text)
        print(f"crenel datasheet: wrote {out / f'{cell}.md'}", file=sys.stderr)
        if args.check:
            problems += stale(args.out / f"{cell}.md", text)
    for problem in problems:
        print(f"crenel datasheet: stale: {problem}", file=sys.stderr)
    if problems:
        print("crenel datasheet: the committed datasheets differ from this run; "
              "rebuild them with `make datasheets` and commit them", file=sys.stderr)
        return 1
    return 0
