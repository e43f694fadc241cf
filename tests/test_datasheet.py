"""`crenel datasheet`: judging, worst values, bad runs, and the committed datasheets."""
from __future__ import annotations

import csv
import importlib
import json
import re
import tomllib
from pathlib import Path

import pytest

from crenel import datasheet
from crenel.errors import InputError
from crenel.ring import default_lef
from crenel.spec import (CORNER_NAMES, CORNERS, HOT, TEMPS, condition_points, figure_conditions, read_spec,
                         row_names)
from handcalc import hand_iout, hand_rdiff

ROOT = Path(__file__).resolve().parent.parent
SPECS = ROOT / "specs"
CASES = ROOT / "tests" / "cases"
FIXTURE = ROOT / "tests" / "fixtures" / "crenel_central_values.csv"
PENDING = ROOT / "signoff" / "pending"
DATASHEETS = ROOT / "datasheets"
RUN_CELLS = ("crenel_term100", "crenel_ibias", "crenel_clamp33")


def spec_of(cell: str) -> tuple[dict, Path]:
    path = SPECS / f"{cell}.yaml"
    return read_spec(path), path


def figure(spec: dict, name: str) -> dict:
    found = [f for f in spec["figures"] if f["name"] == name]
    assert len(found) == 1, f"{spec['cell']} has no figure {name}"
    return found[0]


def where_text(corner: str, temp: int, point: tuple = ()) -> str:
    """A point as signoff writes it: the corner, then every condition sorted by name."""
    return " ".join([corner] + [f"{k}={v}" for k, v in sorted(point + (("temp", str(temp)),))])


def write_csv(path: Path, rows: list[tuple]) -> Path:
    """Rows (row, corner, temp, value, unit) or (row, corner, temp, value, unit, conditions)."""
    with path.open("w", newline="") as handle:
        out = csv.writer(handle, lineterminator="\n")
        out.writerow(("row", "where", "value", "unit", "netlist"))
        for row, corner, temp, value, unit, *point in rows:
            out.writerow((row, where_text(corner, temp, point[0] if point else ()), repr(value), unit, "layout"))
    return path


def figure_rows(spec: dict, fig: dict, value_at) -> list[tuple]:
    """Every row signoff writes for one figure, at each combination of its conditions;
    value_at(row, corner, temp) gives each value."""
    name, hot_name, goal_name = row_names(spec, fig)
    corners = fig.get("corners", CORNER_NAMES)
    temps = fig.get("temps", TEMPS)
    points = sorted(condition_points(figure_conditions(spec, fig)))
    rows = []
    for row in (name, goal_name) if "stretch" in fig else (name,):
        rows += [(row, c, t, value_at(row, c, t), fig["unit"], p) for c in corners for t in temps for p in points]
    if "temps" not in fig:
        rows += [(hot_name, "typ", HOT, value_at(hot_name, "typ", HOT), fig["unit"], p) for p in points]
    return rows


def pending_for(spec: dict, keep: str) -> dict[str, str]:
    """A pending row for every figure of the spec but one."""
    return {f"{spec['config']}:spec:{spec['short']}_{f['row']}": "not measured in this case"
            for f in spec["figures"] if f["name"] != keep}


def run_for(values: Path, cell: str, width: float = 5.0) -> datasheet.Run:
    return datasheet.Run("signoff/crenel_central.toml", "crenel_central", "0" * 40, [],
                         "2026-01-01 00:00 UTC", "SIGNOFF OPEN crenel_central", values,
                         {f"{cell}_width_um": width, f"{cell}.area_um2": width * 180})


def figure_table_rows(text: str) -> list[str]:
    body = text.split("## Figures", 1)[1].split("\n## ", 1)[0]
    return [ln for ln in body.splitlines() if ln.startswith("| `")]


# --- just past a limit at one temperature ----------------------------------

PAST = tomllib.loads((CASES / "datasheet_past_limit.toml").read_text())["case"]


def swing_and_current() -> set[tuple[str, str]]:
    found = set()
    for path in sorted(SPECS.glob("*.yaml")):
        spec = read_spec(path)
        for fig in spec["figures"]:
            if "swing" in fig["name"] or fig["unit"] in ("uA", "mA", "nA"):
                found.add((spec["cell"], fig["name"]))
    return found


def test_every_swing_and_current_figure_has_one_case():
    cases = [(c["cell"], c["figure"]) for c in PAST]
    assert len(cases) == len(set(cases))
    assert set(cases) == swing_and_current()


@pytest.mark.parametrize("case", PAST, ids=[f"{c['cell']}-{c['figure']}" for c in PAST])
def test_just_past_the_limit_at_one_temperature(tmp_path, case):
    spec, spec_path = spec_of(case["cell"])
    fig = figure(spec, case["figure"])
    name, _, goal_name = row_names(spec, fig)
    assert case["temp"] in fig.get("temps", TEMPS) and case["corner"] in fig.get("corners", CORNER_NAMES)

    def value_at(row, corner, temp):
        hit = row in (name, goal_name) and (corner, temp) == (case["corner"], case["temp"])
        return case["past"] if hit else case["inside"]

    values_path = write_csv(tmp_path / "values.csv", figure_rows(spec, fig, value_at))
    values = datasheet.read_values(values_path)
    line = datasheet.judge_figure(spec, fig, spec_path, datasheet.rows_by_name(spec, values),
                                  values_path, {}, spec["config"])
    for temp, point in line.points.items():
        assert point.met == (temp != case["temp"]), (temp, point)
        assert point.worst == (case["past"] if temp == case["temp"] else case["inside"])
    typ = line.points[case["temp"]].typ
    assert typ == (case["past"] if case["corner"] == "typ" else case["inside"])
    assert line.hot == case["inside"]

    text = datasheet.render(spec, spec_path, [line], run_for(values_path, spec["cell"]))
    [row] = figure_table_rows(text)
    cells = [c.strip() for c in row.strip("|").split("|")]
    judged = dict(zip(TEMPS, cells[3:3 + len(TEMPS)]))
    assert [t for t, c in judged.items() if c.endswith("missed")] == [case["temp"]], row
    assert judged[case["temp"]].startswith(datasheet.number(case["past"])), row


def test_hot_value_past_the_limit_changes_no_verdict(tmp_path):
    spec, spec_path = spec_of("crenel_ibias")
    fig = figure(spec, "iout_ua")
    values_path = write_csv(tmp_path / "values.csv",
                            figure_rows(spec, fig, lambda row, c, t: 130.0 if t == HOT else 100.0))
    values = datasheet.read_values(values_path)
    line = datasheet.judge_figure(spec, fig, spec_path, datasheet.rows_by_name(spec, values),
                                  values_path, {}, spec["config"])
    assert all(p.met for p in line.points.values())
    assert all(p.met for p in line.goal_points.values())
    assert line.hot == 130.0
    text = datasheet.render(spec, spec_path, [line], run_for(values_path, "crenel_ibias"))
    [row] = figure_table_rows(text)
    assert "missed" not in row and row.rstrip(" |").endswith("130")


# --- the worst value, in both orders --------------------------------------

@pytest.mark.parametrize("limits, values, expected", [
    ({"max": 150}, (31.0, 35.0), 35.0),
    ({"min": 1.25}, (2.5, 1.6), 1.6),
    ({"min": 80, "max": 120}, (83.8, 111.0), 83.8),
    ({"min": 80, "max": 120}, (85.0, 118.0), 118.0),
    ({"min": 85, "max": 115}, (80.0, 116.0), 80.0),
])
def test_worst_in_both_orders(limits, values, expected):
    assert datasheet.worst(list(values), limits) == expected
    assert datasheet.worst(list(reversed(values)), limits) == expected


@pytest.mark.parametrize("value, limits, text", [
    (83.8209, {"min": 80, "max": 120}, "83.82"),
    (1.0200004, {"min": 0.98, "max": 1.02}, "1.0200004"),
    (0.9799999, {"min": 0.98, "max": 1.02}, "0.9799999"),
    (150.0004, {"max": 150}, "150.0004"),
    (119.99996, {"max": 120}, "120"),
    (-2.1e-12, None, "-2.1e-12"),
])
def test_printed_value_keeps_its_side_of_the_limit(value, limits, text):
    assert datasheet.number(value, limits) == text


@pytest.mark.parametrize("value, limits, text", [
    (-2.187e-06, {"max": 1}, "0.000"),
    (0.0018078, {"max": 1}, "0.002"),
    (0.0004999, None, "0.000"),
    (1.0004, {"max": 1}, "1.0004"),
])
def test_printed_value_at_its_resolution(value, limits, text):
    assert datasheet.number(value, limits, 0.001) == text


def two_corner_rows(spec: dict, fig: dict, low: float, high: float, order: int,
                    corners: tuple[str, str]) -> list[tuple]:
    """One corner at `low`, another at `high`, every other corner at the middle, and the
    typ and 150 C points each printed twice (low and high); `order` reverses the lines."""
    middle = (low + high) / 2
    at = dict(zip(corners, (low, high)))
    rows = []
    for row in figure_rows(spec, fig, lambda r, c, t: at.get(c, middle)):
        if row[1] == "typ":
            rows += [row[:3] + (low,) + row[4:], row[:3] + (high,) + row[4:]]
        else:
            rows.append(row)
    return rows[::-1] if order else rows


@pytest.mark.parametrize("order", (0, 1))
@pytest.mark.parametrize("corners", [("slow", "fast"), ("bias_high", "shift_weak"),
                                     ("shift_strong", "bias_high")])
@pytest.mark.parametrize("cell, name, low, high, worst", [
    ("crenel_ibias", "isupply_ua", 30.0, 40.0, 40.0),
    ("crenel_term100", "rdiff_ohm", 88.0, 108.0, 88.0),
    ("crenel_term100", "rdiff_ohm", 95.0, 112.0, 112.0),
])
def test_worst_over_corners_in_both_orders(tmp_path, order, corners, cell, name, low, high, worst):
    spec, spec_path = spec_of(cell)
    fig = figure(spec, name)
    values_path = write_csv(tmp_path / "values.csv",
                            two_corner_rows(spec, fig, low, high, order, corners))
    values = datasheet.read_values(values_path)
    line = datasheet.judge_figure(spec, fig, spec_path, datasheet.rows_by_name(spec, values),
                                  values_path, {}, spec["config"])
    for point in line.points.values():
        assert (point.worst, point.typ) == (worst, worst)
    assert line.hot == worst


# --- bad runs --------------------------------------------------------------

def fixture_lines() -> list[str]:
    return FIXTURE.read_text().splitlines()


def term100_page(tmp_path: Path, lines: list[str] | None, pending: dict | None = None) -> str:
    values_path = tmp_path / "values.csv"
    if lines is not None:
        values_path.write_text("\n".join(lines) + ("\n" if lines else ""))
    spec, spec_path = spec_of("crenel_term100")
    values = datasheet.read_values(values_path)
    pending = {"crenel_central:spec:term100_em_ratio": "not measured"} if pending is None else pending
    lines_ = datasheet.judge(spec, spec_path, values, values_path, pending, "crenel_central")
    return datasheet.render(spec, spec_path, lines_, run_for(values_path, "crenel_term100"))


def first_line(start: str) -> int:
    """The 1-based number of the fixture's first line that starts with `start`."""
    n = next((i for i, ln in enumerate(fixture_lines(), start=1) if ln.startswith(start)), None)
    assert n is not None, f"{FIXTURE} has no line starting '{start}'"
    return n


def edit(start: str, column: int, new: str) -> list[str]:
    """The fixture with one field of its first line that starts with `start` set to `new`
    (None drops the field)."""
    lines = fixture_lines()
    n = first_line(start) - 1
    fields = lines[n].split(",")
    if new is None:
        del fields[column]
    else:
        fields[column] = new
    lines[n] = ",".join(fields)
    return lines


def test_fixture_page_is_made(tmp_path):
    rows = figure_table_rows(term100_page(tmp_path, fixture_lines()))
    assert [r.split("`")[1] for r in rows] == ["rdiff_ohm", "leg_ratio", "em_ratio"]


def without_em_ratio() -> list[str]:
    """The fixture as a run in which term100_em_ratio was not measured."""
    lines = [ln for ln in fixture_lines() if not ln.startswith("term100_em_ratio")]
    assert len(lines) < len(fixture_lines())
    return lines


def test_missing_values_fail(tmp_path):
    with pytest.raises(InputError, match=r"values\.csv: no values"):
        term100_page(tmp_path, None)


@pytest.mark.parametrize("lines, message", [
    ([], r"values\.csv: empty file"),
    (["row,where,value,unit,netlist"], r"values\.csv: holds a header and no values"),
])
def test_empty_values_fail(tmp_path, lines, message):
    with pytest.raises(InputError, match=message):
        term100_page(tmp_path, lines)


def without_column(column: str) -> list[str]:
    rows = list(csv.reader(fixture_lines()))
    drop = rows[0].index(column)
    return [",".join(r[:drop] + r[drop + 1:]) for r in rows]


# term100_dc's conditions, as signoff names a point
TERM = (("idiff", "3.5m"), ("vcm", "1.2"))
RDIFF = f"term100_rdiff_ohm,{where_text('typ', -40, TERM)},"
LEG = f"term100_leg_ratio,{where_text('typ', 27, TERM)},"
GARBLED = [
    ("missing unit column", lambda: without_column("unit"), lambda: r"values\.csv:1: missing column unit"),
    ("missing where column", lambda: without_column("where"), lambda: r"values\.csv:1: missing column where"),
    ("value no number", lambda: edit(RDIFF, 2, "1O2.259"),
     lambda: rf"values\.csv:{first_line(RDIFF)}: unparsed row term100_rdiff_ohm: value '1O2\.259' is no number"),
    ("value not finite", lambda: edit(LEG, 2, "nan"),
     lambda: rf"values\.csv:{first_line(LEG)}: unparsed row term100_leg_ratio: value 'nan' is not finite"),
    ("where garbled", lambda: edit(RDIFF, 1, "typ t=-40"),
     lambda: rf"values\.csv:{first_line(RDIFF)}: unparsed row term100_rdiff_ohm: where 'typ t=-40'"),
    ("schematic netlist", lambda: edit(LEG, 4, "schematic"),
     lambda: rf"values\.csv:{first_line(LEG)}: row term100_leg_ratio was simulated on the schematic netlist"),
    ("missing netlist column", lambda: without_column("netlist"), lambda: r"values\.csv:1: missing column netlist"),
    ("field missing", lambda: edit(LEG, 4, None),
     lambda: rf"values\.csv:{first_line(LEG)}: unparsed row: 4 fields"),
]


@pytest.mark.parametrize("lines, message", [(g[1], g[2]) for g in GARBLED], ids=[g[0] for g in GARBLED])
def test_garbled_values_fail(tmp_path, lines, message):
    with pytest.raises(InputError, match=message()):
        term100_page(tmp_path, lines())


SCHEMATIC_RX = "rx_rterm_ohm,typ idiff=3.5m in_vcm=1.2 temp=27,98.91,ohm,schematic"


@pytest.mark.parametrize("undrawn", [("rx",), ("rx", "tx")])
def test_schematic_rows_of_an_undrawn_cell_are_left_out(tmp_path, undrawn):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(fixture_lines() + [SCHEMATIC_RX]) + "\n")
    values = datasheet.read_values(path, undrawn)
    assert len(values) == len(fixture_lines()) - 1
    assert not [v for v in values if v.row.startswith("rx_")]


@pytest.mark.parametrize("undrawn", [(), ("term100",), ("r",)])
def test_schematic_rows_of_a_drawn_cell_fail(tmp_path, undrawn):
    # a prefix matches whole names only: "r" is no short of rx_rterm_ohm
    path = tmp_path / "values.csv"
    path.write_text("\n".join(fixture_lines() + [SCHEMATIC_RX]) + "\n")
    with pytest.raises(InputError, match="row rx_rterm_ohm was simulated on the schematic netlist"):
        datasheet.read_values(path, undrawn)


def test_absent_temperature_fails(tmp_path):
    lines = [ln for ln in fixture_lines()
             if not ln.startswith("term100_rdiff_ohm,") or "temp=125" not in ln.split(",")[1].split()]
    with pytest.raises(InputError, match=r"values\.csv: row term100_rdiff_ohm: temperature 125 C is absent"):
        term100_page(tmp_path, lines)


def test_absent_hot_temperature_fails(tmp_path):
    lines = [ln for ln in fixture_lines() if not ln.startswith("term100_leg_ratio_150c,")]
    with pytest.raises(InputError, match=r"values\.csv: row term100_leg_ratio_150c: temperature 150 C is absent"):
        term100_page(tmp_path, lines)


@pytest.mark.parametrize("corner", ["fast", "bias_high"])
def test_absent_corner_fails(tmp_path, corner):
    lines = [ln for ln in fixture_lines() if not ln.startswith(f"term100_rdiff_ohm,{where_text(corner, 27, TERM)},")]
    with pytest.raises(InputError, match=rf"values\.csv: row term100_rdiff_ohm: no value at {corner} temp=27 "
                                         r"idiff=3\.5m vcm=1\.2"):
        term100_page(tmp_path, lines)


def test_fixture_holds_every_corner():
    with FIXTURE.open() as handle:
        where = {r["where"] for r in csv.DictReader(handle) if r["row"] == "term100_rdiff_ohm"}
    assert where == {where_text(c, t, TERM) for c in CORNER_NAMES for t in TEMPS}


def test_conditions_table_lists_every_corner(tmp_path):
    text = term100_page(tmp_path, fixture_lines())
    body = text.split("## Conditions", 1)[1].split("\n## ", 1)[0]
    rows = [ln for ln in body.splitlines() if ln.startswith("| ") and not ln.startswith("| corner")]
    assert rows == [
        "| typ | tt | 1.2 | 3.3 | typical | typical |",
        "| slow | ss | 1.08 | 3.0 | wcs | wcs |",
        "| fast | ff | 1.32 | 3.6 | bcs | bcs |",
        "| shift_weak | sf | 1.08 | 3.6 | wcs | wcs |",
        "| shift_strong | fs | 1.32 | 3.0 | bcs | bcs |",
        "| bias_high | ss | 1.08 | 3.0 | bcs | bcs |"]
    assert len(rows) == len(CORNERS)


def test_point_outside_the_spec_fails(tmp_path):
    lines = fixture_lines() + [f"term100_rdiff_ohm,{where_text('typ', 85, TERM)},100.0,ohm,layout"]
    with pytest.raises(InputError, match=rf"values\.csv:{len(lines)}: row term100_rdiff_ohm at typ temp=85"):
        term100_page(tmp_path, lines)


@pytest.mark.parametrize("point", [
    (("idiff", "3.5m"), ("vcm", "1.3")),               # another value
    (("idiff", "3.5m"),),                               # one condition missing
    (("idiff", "3.5m"), ("rload", "100"), ("vcm", "1.2")),   # one too many
])
def test_point_at_other_conditions_fails(tmp_path, point):
    lines = fixture_lines() + [f"term100_rdiff_ohm,{where_text('typ', 27, point)},100.0,ohm,layout"]
    with pytest.raises(InputError, match=rf"values\.csv:{len(lines)}: row term100_rdiff_ohm at typ temp=27.* is not a "
                                         "point of its spec"):
        term100_page(tmp_path, lines)


@pytest.mark.parametrize("where", ["typ idiff=3.5m vcm=1.2", "typ temp=27 temp=27 idiff=3.5m vcm=1.2",
                                   "typ temp=27 idiff vcm=1.2", "Typ temp=27", "typ temp=2x7"])
def test_unparsed_point_fails(tmp_path, where):
    lines = fixture_lines() + [f"term100_rdiff_ohm,{where},100.0,ohm,layout"]
    with pytest.raises(InputError, match=rf"values\.csv:{len(lines)}: unparsed row term100_rdiff_ohm: where"):
        term100_page(tmp_path, lines)


def test_worst_over_a_listed_condition(tmp_path):
    """A condition with two values is two runs at each point; the worst over both counts,
    whichever run holds it, and each run must be there."""
    spec = {"cell": "crenel_x", "short": "x", "paths": [],
            "conditions": {"x_dc": {"vcm": [1.2, "vddio-0.3"]}}}
    fig = {"name": "r_ohm", "bench": "x_dc", "unit": "ohm", "binding": {"min": 85, "max": 115}}
    points = sorted(condition_points(figure_conditions(spec, fig)))
    assert points == [(("vcm", "1.2"),), (("vcm", "vddio-0.3"),)]
    for high in points:
        values = [datasheet.Value("x_r_ohm", c, t, 116.0 if (p == high and c == "slow") else 100.0, "ohm", 1, p)
                  for c in CORNER_NAMES for t in TEMPS for p in points]
        found = datasheet._points("x_r_ohm", values, fig["binding"], CORNER_NAMES, TEMPS, tmp_path,
                                  condition_points(figure_conditions(spec, fig)))
        assert all(found[t].worst == 116.0 and not found[t].met for t in TEMPS)
    missing = [v for v in values if not (v.corner == "fast" and v.temp == 27 and v.at == points[1])]
    with pytest.raises(InputError, match="no value at fast temp=27 vcm=vddio-0.3"):
        datasheet._points("x_r_ohm", missing, fig["binding"], CORNER_NAMES, TEMPS, tmp_path,
                          condition_points(figure_conditions(spec, fig)))


def test_row_without_limit_fails(tmp_path):
    lines = fixture_lines() + ["term100_vcm_mv,typ temp=27,600,mV,layout"]
    with pytest.raises(InputError, match=rf"values\.csv:{len(lines)}: row term100_vcm_mv has no limit"):
        term100_page(tmp_path, lines)


def test_figure_without_limit_fails(tmp_path):
    # a binding limit still to come from a named run
    spec_path = CASES / "spec_forms" / "crenel_x.yaml"
    spec = read_spec(spec_path)
    fig = figure(spec, "v_pad")
    with pytest.raises(InputError, match=rf"crenel_x\.yaml:{fig['line']}: figure v_pad has no limit yet"):
        datasheet.judge_figure(spec, fig, spec_path, {}, tmp_path / "values.csv", {}, "crenel")


def test_unit_differing_from_spec_fails(tmp_path):
    with pytest.raises(InputError, match=r"values\.csv:\d+: row term100_rdiff_ohm is in kohm"):
        term100_page(tmp_path, edit(RDIFF, 3, "kohm"))


@pytest.mark.parametrize("key", ["crenel_central:spec:term100_em_ratio",
                                 "crenel_central:spec:term100_*", "cren*:spec:term100_em_*",
                                 "crenel_central:spec"])
def test_pending_row_covers_a_figure(tmp_path, key):
    text = term100_page(tmp_path, without_em_ratio(), pending={key: "case reason"})
    assert "| `em_ratio`:" in text and "| case reason |" in text


@pytest.mark.parametrize("key", ["crenel_central:spec:term100_rdiff_ohm",
                                 "crenel_central:lvs:term100_em_ratio",
                                 "crenel:spec:term100_em_ratio", "crenel_core:spec:term100_em_ratio",
                                 "todo:case:check-em"])
def test_pending_row_of_another_item_covers_nothing(tmp_path, key):
    with pytest.raises(InputError, match=r"no pending row crenel_central:spec:term100_em_ratio"):
        term100_page(tmp_path, without_em_ratio(), pending={key: "case reason"})


def test_figure_with_no_values_and_no_pending_row_fails(tmp_path):
    with pytest.raises(InputError, match=r"values\.csv: row term100_em_ratio .* no pending row crenel_central:spec:term100_em_ratio"):
        term100_page(tmp_path, without_em_ratio(), pending={})


# --- beside the kit ----------------------------------------------------------

KIT_REPORT = ROOT / "reports" / "kit-clamp33.md"
CLAMP_WIDTH = 20.5


def clamp33_vclamp(row, corner, temp):
    """typ, 27 C apart from the worst value, so the kit table must pick typ."""
    if (corner, temp) == ("typ", 27):
        return 4.213
    return 4.62 if corner == "slow" else 4.05


def clamp33_page(tmp_path: Path, monkeypatch, report: list[str] | None, measured: str = "vclamp_v") -> str:
    """crenel_clamp33's page from a values.csv of one figure, with `report` standing in
    for reports/kit-clamp33.md (None: no report)."""
    monkeypatch.chdir(tmp_path)
    if report is not None:
        (tmp_path / "reports").mkdir()
        (tmp_path / "reports" / "kit-clamp33.md").write_text("\n".join(report) + "\n")
    spec, _ = spec_of("crenel_clamp33")
    value_at = clamp33_vclamp if measured == "vclamp_v" else (lambda row, corner, temp: 0.002)
    values_path = write_csv(tmp_path / "values.csv", figure_rows(spec, figure(spec, measured), value_at))
    return datasheet.page("crenel_clamp33", SPECS, run_for(values_path, "crenel_clamp33", CLAMP_WIDTH),
                          datasheet.read_values(values_path), pending_for(spec, measured))


def kit_section(text: str) -> tuple[str, list[str]]:
    assert text.count("## Beside the kit") == 1
    body = text.split("## Beside the kit", 1)[1].split("\n## ", 1)[0]
    return body, [ln for ln in body.splitlines() if ln.startswith("| `")]


def report_lines() -> list[str]:
    return KIT_REPORT.read_text().splitlines()


def report_edit(start: str, new: str | None) -> list[str]:
    """The committed report with its first line starting `start` replaced (None: dropped)."""
    lines = report_lines()
    n = next(i for i, ln in enumerate(lines) if ln.startswith(start))
    return lines[:n] + ([new] if new is not None else []) + lines[n + 1:]


def kit_figures() -> dict[str, tuple[float, str]]:
    from crenel import kitclamp
    return kitclamp.read_figures(KIT_REPORT)


def test_clamp33_spec_names_the_kit_clamp():
    spec, _ = spec_of("crenel_clamp33")
    kit = spec["kit_comparison"]
    assert (kit["cell"], kit["report"], kit["figures"], kit["width"]) == (
        "sg13g2_IOPadIOVdd", "reports/kit-clamp33.md", {"vclamp_v": "vclamp_v"}, "width_um")


def test_kit_section_sets_typ_27c_beside_the_report(tmp_path, monkeypatch):
    text = clamp33_page(tmp_path, monkeypatch, report_lines())
    body, rows = kit_section(text)
    kit = kit_figures()
    assert rows == [f"| `vclamp_v` | 4.213 | {datasheet.number(kit['vclamp_v'][0])} | V |",
                    f"| `width_um` | {datasheet.number(CLAMP_WIDTH)} | {datasheet.number(kit['width_um'][0])} | um |"]
    assert "| figure | crenel_clamp33 | sg13g2_IOPadIOVdd | unit |" in body
    assert "read from reports/kit-clamp33.md, which `.venv/bin/python -m crenel kit-clamp` wrote" in body
    [figure_row] = figure_table_rows(text)
    assert "4.62 (4.213), met" in figure_row, "the case's worst and typ must differ"
    assert text.index("## Beside the kit") < text.index("## Not measured yet")


def test_kit_report_names_its_command():
    command, _ = datasheet.read_report(KIT_REPORT, SPECS / "crenel_clamp33.yaml")
    assert command == ".venv/bin/python -m crenel kit-clamp"


def test_kit_section_with_the_figure_pending(tmp_path, monkeypatch):
    _, rows = kit_section(clamp33_page(tmp_path, monkeypatch, report_lines(), measured="ramp_ma"))
    assert rows[0] == f"| `vclamp_v` | not measured yet | {datasheet.number(kit_figures()['vclamp_v'][0])} | V |"


def test_page_without_kit_comparison_has_no_kit_section(tmp_path):
    assert "Beside the kit" not in term100_page(tmp_path, fixture_lines())


def test_missing_kit_report_fails(tmp_path, monkeypatch):
    with pytest.raises(InputError) as err:
        clamp33_page(tmp_path, monkeypatch, None)
    assert err.value.path == "reports/kit-clamp33.md"
    assert "no such report" in err.value.message and "crenel_clamp33.yaml" in err.value.message


BAD_REPORTS = [
    ("no vclamp_v", lambda: report_edit("| vclamp_v |", None), None,
     "no figure vclamp_v, which"),
    ("no width_um", lambda: report_edit("| width_um |", None), None,
     "no figure width_um, which"),
    ("vclamp_v in mV", lambda: report_edit("| vclamp_v |", "| vclamp_v | 7567 | mV |"), "| vclamp_v |",
     "figure vclamp_v is in mV, but figure vclamp_v in"),
    ("row garbled", lambda: report_edit("| vclamp_v |", "| vclamp_v | 7.567 V |"), "| vclamp_v |",
     "unparsed figure row"),
    ("value no number", lambda: report_edit("| vclamp_v |", "| vclamp_v | 7.5.67 | V |"), "| vclamp_v |",
     "value '7.5.67' is no number"),
    ("no table", lambda: report_edit("| figure | value | unit |", None), None,
     "no table '| figure | value | unit |'"),
    ("no command", lambda: report_edit("Generated by", "A report."), "A report.",
     "its first line names no command"),
]


@pytest.mark.parametrize("report, at, words", [b[1:] for b in BAD_REPORTS], ids=[b[0] for b in BAD_REPORTS])
def test_bad_kit_report_fails(tmp_path, monkeypatch, report, at, words):
    lines = report()
    with pytest.raises(InputError) as err:
        clamp33_page(tmp_path, monkeypatch, lines)
    assert err.value.path == "reports/kit-clamp33.md"
    assert err.value.line == (lines.index(next(ln for ln in lines if ln.startswith(at))) + 1 if at else None)
    assert words in err.value.message



# --- beside kit macros from the LEF ------------------------------------------

RX_KIT_ROWS = ("hbm_pad_v", "hbm_gate_v")
RX_WIDTH = 150.0        # not the kit's 160 um, so that swapped columns show


def lef_size_by_hand(macro: str) -> tuple[float, float]:
    """SIZE W BY H of a MACRO, read from the kit's LEF text."""
    text = default_lef().read_text()
    block = text.split(f"\nMACRO {macro}\n", 1)[1].split(f"\nEND {macro}", 1)[0]
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, re.M)
    return float(m.group(1)), float(m.group(2))


def rx_page(monkeypatch) -> str:
    """crenel_rx's page from a values.csv of its HBM figures, every other figure pending."""
    monkeypatch.chdir(ROOT)
    spec, _ = spec_of("crenel_rx")
    values_path = CASES / "datasheet_rx_hbm.csv"
    pending = {f"crenel_central:spec:rx_{f['row']}": "not measured in this case"
               for f in spec["figures"] if f["row"] not in RX_KIT_ROWS}
    return datasheet.page("crenel_rx", SPECS, run_for(values_path, "crenel_rx", RX_WIDTH),
                          datasheet.read_values(values_path), pending)


def test_rx_width_and_area_beside_two_kit_pads(monkeypatch):
    width, height = lef_size_by_hand("sg13g2_IOPadIn")
    assert (width, height) == (80, 180)
    body, rows = kit_section(rx_page(monkeypatch))
    assert rows == ["| `hbm_pad_v` | 6.125 | 11.9 | V |",
                    "| `hbm_gate_v` | 3.438 | 7.605 | V |",
                    f"| `width_um` | 150 | {2 * width:g} | um |",
                    f"| `area_um2` | {RX_WIDTH * 180:g} | {2 * width * height:g} | um2 |"]
    assert rows[2].endswith("| 160 | um |") and rows[3].endswith("| 28800 | um2 |")
    assert "| figure | crenel_rx | 2 x sg13g2_IOPadIn | unit |" in body
    assert "read from reports/kit-pad-hbm.md" in body
    assert "2 times the SIZE of sg13g2_IOPadIn in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef" in body


def rx_spec_with(tmp_path: Path, old: str, new: str) -> tuple[Path, int]:
    """specs/crenel_rx.yaml with its line `old` made `new`, and that line's number."""
    lines = (SPECS / "crenel_rx.yaml").read_text().splitlines()
    n = lines.index(old)
    lines[n] = new
    path = tmp_path / "crenel_rx.yaml"
    path.write_text("\n".join(lines) + "\n")
    return path, n + 1


LEF_LINE = "  lef: {macro: sg13g2_IOPadIn, count: 2}"


@pytest.mark.parametrize("new, words", [
    ("  lef: {macro: sg13g2_IOPadNone, count: 2}", "has no MACRO sg13g2_IOPadNone"),
    ("  lef: {macro: sg13g2_IOPadIn, count: two}", "count must be a whole number above 0, not 'two'"),
    ("  lef: {macro: sg13g2_IOPadIn, count: 2.5}", "count must be a whole number above 0, not 2.5"),
    ("  lef: {macro: sg13g2_IOPadIn, count: 0}", "count must be a whole number above 0, not 0"),
    (LEF_LINE + "\n  width: width_um", "either from the report (width) or from the LEF (lef), not both"),
], ids=["unknown macro", "count as text", "count not whole", "count zero", "report width too"])
def test_bad_kit_lef_names_spec_and_line(tmp_path, new, words):
    path, line = rx_spec_with(tmp_path, LEF_LINE, new)
    with pytest.raises(InputError) as err:
        read_spec(path)
    assert (err.value.path, err.value.line) == (str(path), line)
    assert words in err.value.message
    if "MACRO" in words:
        assert str(default_lef()) in err.value.message


def test_kit_cell_must_match_its_lef(tmp_path):
    path, line = rx_spec_with(tmp_path, "  cell: 2 x sg13g2_IOPadIn", "  cell: 3 x sg13g2_IOPadIn")
    with pytest.raises(InputError) as err:
        read_spec(path)
    assert err.value.line == line and "must be '2 x sg13g2_IOPadIn'" in err.value.message


def test_clamp33_page_unchanged(monkeypatch):
    """The whole committed page, built again from its run's values."""
    monkeypatch.chdir(ROOT)
    committed = (DATASHEETS / "crenel_clamp33.md").read_text()
    field = lambda name: re.search(rf"^\| {name} \| (.+) \|$", committed, re.M).group(1)
    from crenel.cells.crenel_clamp33 import WIDTH_UM
    run = datasheet.Run("signoff/crenel_central.toml", "crenel_central", field("commit").strip("`"), [],
                        field("date"), field("verdict"), Path("build/signoff/crenel_central/spec/values.csv"),
                        {"crenel_clamp33_width_um": WIDTH_UM, "crenel_clamp33.area_um2": WIDTH_UM * 180})
    built = datasheet.page("crenel_clamp33", Path("specs"), run, datasheet.read_values(FIXTURE),
                           datasheet.pending_reasons(PENDING))
    assert built == committed


# --- the committed datasheets ----------------------------------------------

def test_printed_worst_equals_values_csv():
    with FIXTURE.open() as handle:
        rows = [r for r in csv.DictReader(handle)
                if r["row"] == "ibias_isupply_ua" and "temp=125" in r["where"].split()]
    assert {r["where"].split()[0] for r in rows} == set(CORNER_NAMES)
    direct = max(float(r["value"]) for r in rows)
    typ = max(float(r["value"]) for r in rows if r["where"].startswith("typ "))
    spec, spec_path = spec_of("crenel_ibias")
    values = datasheet.read_values(FIXTURE)
    line = datasheet.judge_figure(spec, figure(spec, "isupply_ua"), spec_path,
                                  datasheet.rows_by_name(spec, values), FIXTURE, {}, "crenel_central")
    assert (line.points[125].worst, line.points[125].typ) == (direct, typ)
    [row] = [r for r in figure_table_rows((DATASHEETS / "crenel_ibias.md").read_text())
             if r.startswith("| `isupply_ua`")]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[3 + TEMPS.index(125)] == f"{datasheet.number(direct)} ({datasheet.number(typ)}), met"


@pytest.mark.parametrize("cell", RUN_CELLS)
def test_committed_datasheet_equals_its_run(cell, monkeypatch):
    """The fixture is the values.csv of the run that each committed datasheet names."""
    monkeypatch.chdir(ROOT)
    values = datasheet.read_values(FIXTURE)
    pending = datasheet.pending_reasons(PENDING)
    width = importlib.import_module(f"crenel.cells.{cell}").WIDTH_UM
    committed = (DATASHEETS / f"{cell}.md").read_text()
    built = datasheet.page(cell, Path("specs"), run_for(FIXTURE, cell, width), values, pending)
    assert figure_table_rows(committed) == figure_table_rows(built)
    assert datasheet.stale(DATASHEETS / f"{cell}.md", built) == []
    assert re.search(r"^\| commit \| `[0-9a-f]{40}` \|$", committed, re.M), "not a run of a commit"
    assert re.search(r"^\| verdict \| SIGNOFF (PASS|OPEN) crenel_central ", committed, re.M)
    assert "| configuration | `signoff/crenel_central.toml` |" in committed


def table_value(cell: str, name: str, temp: int) -> tuple[float, float]:
    """(worst, typ) of a figure at one temperature in a committed datasheet."""
    [row] = [r for r in figure_table_rows((DATASHEETS / f"{cell}.md").read_text())
             if r.startswith(f"| `{name}`")]
    text = [c.strip() for c in row.strip("|").split("|")][3 + TEMPS.index(temp)]
    m = re.match(r"(\S+) \((\S+)\), (met|missed)$", text)
    assert m, text
    return float(m.group(1)), float(m.group(2))


def test_rdiff_against_hand_calculation():
    hand = hand_rdiff()
    _, typ = table_value("crenel_term100", "rdiff_ohm", 27)
    print(f"term100 rdiff at typ, 27 C: hand {hand:.2f} ohm, datasheet {typ} ohm")
    assert abs(typ - hand) / hand < 0.10


def test_iout_against_hand_calculation():
    hand = hand_iout()["iout_ua"]
    _, typ = table_value("crenel_ibias", "iout_ua", 27)
    print(f"ibias iout at typ, 27 C: hand {hand:.2f} uA, datasheet {typ} uA")
    assert abs(typ - hand) / hand < 0.10


# --- stale datasheets ------------------------------------------------------

@pytest.mark.parametrize("committed, built, same", [
    ("| `a` | 83.82 (94.74), met |", "| `a` | 83.82 (94.74), met |", True),
    ("| `a` | 83.82 (94.74), met |", "| `a` | 83.83 (94.74), met |", True),
    ("| `a` | 83.82 (94.74), met |", "| `a` | 83.81 (94.74), met |", True),
    ("| `a` | 83.82 (94.74), met |", "| `a` | 83.84 (94.74), met |", False),
    ("| `a` | 83.82 (94.74), met |", "| `a` | 83.80 (94.74), met |", False),
    ("| `a` | 1.878e-06, met |", "| `a` | 1.879e-06, met |", True),
    ("| `a` | 1.878e-06, met |", "| `a` | 1.880e-06, met |", False),
    ("| `a` | 83.82 (94.74), met |", "| `a` | 83.82 (94.74), missed |", False),
])
def test_stale_rows(tmp_path, committed, built, same):
    page = tmp_path / "page.md"
    page.write_text(committed + "\n")
    assert (datasheet.stale(page, built + "\n") == []) == same


def test_stale_missing_page(tmp_path):
    assert datasheet.stale(tmp_path / "none.md", "| `a` | 1 |\n") == [f"{tmp_path / 'none.md'}: missing"]


# --- the run's record --------------------------------------------------------

@pytest.fixture
def run_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "crenel.toml").write_text('[library]\ncells = ["crenel_term100"]\n')
    folder = tmp_path / "build" / "signoff" / "crenel"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {
        "crenel_term100_width_um": 5, "crenel_term100.area_um2": {"value": 900.0}}}))
    monkeypatch.setattr(datasheet, "_git", lambda *a: "f" * 40 + "\n" if a[0] == "rev-parse" else "")
    return tmp_path


def test_record_and_read_run(run_tree):
    out = run_tree / "printed.txt"
    out.write_text("PASS  drc\nSIGNOFF OPEN crenel (not signed off): 5 passed\n\n")
    datasheet.record(Path("signoff/crenel.toml"), out)
    run = datasheet.read_run(Path("signoff/crenel.toml"))
    assert (run.commit, run.changed) == ("f" * 40, [])
    assert run.verdict == "SIGNOFF OPEN crenel (not signed off): 5 passed"
    assert run.figures == {"crenel_term100_width_um": 5.0, "crenel_term100.area_um2": 900.0}


def test_record_without_verdict_fails(run_tree):
    out = run_tree / "printed.txt"
    out.write_text("SIGNOFF OPEN crenel\nruntime 3 s\n")
    with pytest.raises(InputError, match=r"printed\.txt: its last line is no signoff verdict"):
        datasheet.record(Path("signoff/crenel.toml"), out)


def test_run_after_its_record_fails(run_tree):
    out = run_tree / "printed.txt"
    out.write_text("SIGNOFF OPEN crenel\n")
    datasheet.record(Path("signoff/crenel.toml"), out)
    (run_tree / "build" / "signoff" / "crenel" / "report.json").write_text('{"verdict": "PASS"}')
    with pytest.raises(InputError, match=r"crenel\.run\.json: records another run"):
        datasheet.read_run(Path("signoff/crenel.toml"))


def test_report_without_figures_fails(run_tree):
    out = run_tree / "printed.txt"
    out.write_text("SIGNOFF OPEN crenel\n")
    (run_tree / "build" / "signoff" / "crenel" / "report.json").write_text('["garbled"]')
    datasheet.record(Path("signoff/crenel.toml"), out)
    with pytest.raises(InputError, match=r"report\.json: no figures"):
        datasheet.read_run(Path("signoff/crenel.toml"))


def test_run_without_record_fails(run_tree):
    with pytest.raises(InputError, match=r"crenel\.run\.json: no record of the run"):
        datasheet.read_run(Path("signoff/crenel.toml"))


def run_without_values(run_tree, cells: str) -> None:
    """signoff/crenel.toml listing `cells`, and a recorded run of it that measured nothing."""
    (run_tree / "signoff" / "crenel.toml").write_text(f"[library]\ncells = {cells}\n")
    (run_tree / "build" / "signoff" / "crenel" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n")
    out = run_tree / "printed.txt"
    out.write_text("SIGNOFF OPEN crenel (not signed off): 0 passed; open: spec, goals\n")
    datasheet.record(Path("signoff/crenel.toml"), out)


def test_configuration_without_cells_writes_no_page(run_tree, capsys):
    run_without_values(run_tree, "[]")
    for extra in ([], ["--check"]):
        assert datasheet.main(["signoff/crenel.toml", "--out", "pages"] + extra) == 0
    assert not (run_tree / "pages").exists() and not (run_tree / "build" / "datasheets").exists()
    assert "lists no cell with a spec, so it has no page" in capsys.readouterr().err


def test_cell_without_a_spec_gets_no_page(run_tree, capsys):
    run_without_values(run_tree, '["crenel_abut"]')
    assert datasheet.main(["signoff/crenel.toml", "--out", "pages"]) == 0
    assert not (run_tree / "pages").exists()
    err = capsys.readouterr().err
    assert "crenel_abut has no spec" in err and "lists no cell with a spec" in err
    # named on the command line, it must have a spec
    with pytest.raises(InputError):
        datasheet.main(["signoff/crenel.toml", "crenel_abut", "--out", "pages"])


def test_configuration_without_cells_still_needs_its_run(run_tree):
    (run_tree / "signoff" / "crenel.toml").write_text("[library]\ncells = []\n")
    with pytest.raises(InputError, match=r"crenel\.run\.json: no record of the run"):
        datasheet.main(["signoff/crenel.toml"])


@pytest.mark.parametrize("cells", ['"crenel_term100"', '[""]', "[1]"])
def test_garbled_cells_list_fails(run_tree, cells):
    (run_tree / "signoff" / "crenel.toml").write_text(f"[library]\ncells = {cells}\n")
    with pytest.raises(InputError, match=r"\[library\] cells is not a list of cell names"):
        datasheet.main(["signoff/crenel.toml"])


def test_parasitics_of_each_cell_as_configured(tmp_path):
    config = ROOT / "signoff" / "crenel_central.toml"
    assert datasheet.parasitics_of(config, "crenel_rx") == "c"
    assert datasheet.parasitics_of(config, "crenel_term100") == "rc"
    bare = tmp_path / "bare.toml"
    bare.write_text('[library]\ncells = ["x"]\n')
    assert datasheet.parasitics_of(bare, "x") == "c"
    with pytest.raises(InputError) as err:
        datasheet.parasitics_of(tmp_path / "none.toml", "x")
    assert "no such configuration" in str(err.value)
