"""`crenel spec`: write signoff's limits files from the cells' YAML specs."""
from __future__ import annotations

import argparse
import functools
import json
import math
import os
import re
import tempfile
from pathlib import Path

import yaml

from crenel.errors import InputError

KIT = "ihp-sg13g2"
# Configurations that take spec rows, and signoff's kind of each.
CONFIGS = {"crenel_central": "analog", "crenel": "analog", "crenel_core": "cells"}
DEFAULT_CONFIG = "crenel"

# The supplies move apart in a chip, so the shifters' and the bias's skews get
# corners of their own besides slow and fast.
CORNERS = [
    {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 27, "params": {"vddio": 3.3}},
    {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 27, "res": "wcs", "cap": "wcs",
     "params": {"vddio": 3.0}},
    {"name": "fast", "process": "ff", "vdd": 1.32, "temp": 27, "res": "bcs", "cap": "bcs",
     "params": {"vddio": 3.6}},
    {"name": "shift_weak", "process": "sf", "vdd": 1.08, "temp": 27, "res": "wcs", "cap": "wcs",
     "params": {"vddio": 3.6}},
    {"name": "shift_strong", "process": "fs", "vdd": 1.32, "temp": 27, "res": "bcs", "cap": "bcs",
     "params": {"vddio": 3.0}},
    {"name": "bias_high", "process": "ss", "vdd": 1.08, "temp": 27, "res": "bcs", "cap": "bcs",
     "params": {"vddio": 3.0}},
]
CORNER_NAMES = [c["name"] for c in CORNERS]
NOMINAL = {"vdd": 1.2, "iovdd": 3.3}          # the typ corner's supplies
TEMPS = [-40, 27, 125]
HOT = 150
HOT_REASON = "the 150 C column is information only"

TOP_REQUIRED = ("cell", "short", "about", "supplies")
TOP_OPTIONAL = ("config", "figures", "paths", "conditions", "termination_ohm", "bias_current_ua",
                "swing_mv", "target_rate_gbps", "width_goal", "kit_comparison")
NOMINAL_FIELDS = ("termination_ohm", "bias_current_ua", "swing_mv", "target_rate_gbps")
FIGURE_REQUIRED = ("name", "bench", "unit", "about", "binding")
FIGURE_OPTIONAL = ("row", "stretch", "corners", "temps", "reason", "note", "resolution")
PATH_REQUIRED = ("pin", "rated_ma")
PATH_OPTIONAL = ("terminal",)       # the CDL's, once the cell is drawn
# The figure of crenel check-em, whose rows carry each path's rating as PIN_rated_ma
EM_FIGURE = "em_ratio"
KIT_REQUIRED = ("cell", "report")
KIT_OPTIONAL = ("figures", "width", "lef")
KIT_LEF_KEYS = ("macro", "count")
KIT_MACRO = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")
# A kit cell, or several side by side ("2 x sg13g2_IOPadIn")
KIT_CELL = re.compile(r"(?:[1-9][0-9]* x )?[A-Za-z][A-Za-z0-9_]*\Z")
KIT_TEMP = 27                                   # a cell's figures beside the kit's: typ at 27 C
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
# A condition's value: a number, or a SPICE value or expression with no spaces ("3.5m", "vddio-0.3")
CONDITION_TEXT = re.compile(r"[A-Za-z0-9_.+\-*/()]+\Z")
# Set by the corners or by signoff, never by a row's conditions
RESERVED = ("temp", "vdd", "vddio", "seed", "root")
TERMINAL = re.compile(r"([A-Za-z][A-Za-z0-9_]*)\.([1-9][0-9]*)\Z")     # CDL element and node number


class _Spec:
    """One YAML spec, read as nodes so that every error can name its line."""

    def __init__(self, path: Path):
        self.path = path
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeError) as err:
            raise InputError(path, None, f"cannot read: {err}") from None
        self.loader = yaml.SafeLoader(text)
        try:
            self.root = self.loader.get_single_node()
        except yaml.YAMLError as err:
            mark = getattr(err, "problem_mark", None) or getattr(err, "context_mark", None)
            problem = getattr(err, "problem", None) or str(err)
            raise InputError(path, mark.line + 1 if mark else None, f"garbled YAML: {problem}") from None
        if self.root is None:
            raise InputError(path, 1, "empty spec")

    def fail(self, node: yaml.Node, message: str):
        raise InputError(self.path, node.start_mark.line + 1, message)

    def value(self, node: yaml.Node):
        try:
            return self.loader.construct_object(node, deep=True)
        except yaml.YAMLError as err:
            self.fail(node, f"garbled YAML: {getattr(err, 'problem', err)}")

    def mapping(self, node, what, required=(), optional=None) -> dict:
        """Key -> value node; optional=None allows any key."""
        if not isinstance(node, yaml.MappingNode):
            self.fail(node, f"{what} must be a mapping")
        out = {}
        for key_node, value_node in node.value:
            key = self.value(key_node)
            if not isinstance(key, str):
                self.fail(key_node, f"{what}: key {key!r} is not text")
            if key in out:
                self.fail(key_node, f"{what}: '{key}' is given twice")
            if optional is not None and key not in required and key not in optional:
                self.fail(key_node, f"{what}: unknown key '{key}'")
            out[key] = value_node
        for key in required:
            if key not in out:
                self.fail(node, f"{what} lacks '{key}'")
        return out

    def items(self, node, what, kind) -> list:
        if not isinstance(node, yaml.SequenceNode) or not node.value:
            self.fail(node, f"{what} must be a list of one or more {kind}")
        return node.value

    def text(self, node, what, empty=False) -> str:
        value = self.value(node)
        if not isinstance(value, str) or (not value.strip() and not empty):
            self.fail(node, f"{what} must be text, not {value!r}")
        return value

    def name(self, node, what) -> str:
        value = self.text(node, what)
        if not NAME.match(value):
            self.fail(node, f"{what} '{value}' must be lower case letters, digits and _")
        return value

    def number(self, node, what) -> int | float:
        value = self.value(node)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(node, f"{what} must be a number, not {value!r}")
        return value

    def nominal(self, node, what):
        """A value greater than 0, or a range {min, max} of such values."""
        if isinstance(node, yaml.MappingNode):
            keys = self.mapping(node, what, ("min", "max"), ())
            low, high = (self.number(keys[k], f"{what} {k}") for k in ("min", "max"))
            if low <= 0 or low > high:
                self.fail(node, f"{what}: the range {low} to {high} must be above 0 and rising")
            return {"min": low, "max": high}
        if self.number(node, what) <= 0:
            self.fail(node, f"{what} must be greater than 0")
        return self.value(node)

    def limits(self, node, what, sources=False) -> dict:
        """{min, max} numbers; with sources, also min_from and max_from, the run
        that will give a bound, named in words."""
        known = ("min", "max", "min_from", "max_from") if sources else ("min", "max")
        keys = self.mapping(node, what, (), known)
        if not keys:
            self.fail(node, f"{what} needs min, max or both")
        out = {k: self.number(keys[k], f"{what} {k}") for k in ("min", "max") if k in keys}
        for bound in ("min", "max"):
            if f"{bound}_from" in keys:
                if bound in keys:
                    self.fail(keys[f"{bound}_from"], f"{what}: {bound} is given both as a number "
                                                     f"and as {bound}_from")
                out[f"{bound}_from"] = self.text(keys[f"{bound}_from"], f"{what} {bound}_from")
        if "min" in out and "max" in out and out["min"] > out["max"]:
            self.fail(node, f"{what}: min {out['min']} is greater than max {out['max']}")
        return out


def awaiting(limits: dict) -> list[str]:
    """The bounds of a binding range that a run not made yet will give."""
    return [limits[k] for k in ("min_from", "max_from") if k in limits]


def read_spec(path: Path) -> dict:
    """Check one spec and return {cell, short, about, config, ring, width_goal, figures: [{..., line}],
    paths, kit_comparison}."""
    s = _Spec(path)
    top = s.mapping(s.root, "the spec", TOP_REQUIRED, TOP_OPTIONAL)
    cell = s.name(top["cell"], "cell")
    if cell != path.stem:
        s.fail(top["cell"], f"cell '{cell}' differs from the file's name '{path.stem}'")
    short = s.name(top["short"], "short")
    about = s.text(top["about"], "about")
    config = DEFAULT_CONFIG
    if "config" in top:
        config = s.name(top["config"], "config")
        if config not in CONFIGS:
            s.fail(top["config"], f"config '{config}' is none of {', '.join(CONFIGS)}")
    for rail, node in s.mapping(top["supplies"], "supplies").items():
        if rail not in NOMINAL:
            s.fail(node, f"supplies: unknown rail '{rail}' (the frame's are {', '.join(NOMINAL)})")
        volts = s.number(node, f"supplies {rail}")
        if volts != NOMINAL[rail]:
            s.fail(node, f"supplies {rail} is {volts} V, but the typ corner's is {NOMINAL[rail]} V")
    for key in NOMINAL_FIELDS:
        if key in top:
            s.nominal(top[key], key)

    # Ring cells record their width against a kit cell; row cells have no ring height.
    ring = CONFIGS[config] == "analog"
    width_goal = None
    if ring:
        if "width_goal" not in top:
            s.fail(s.root, "the spec lacks 'width_goal' (a ring cell names the kit cell its width "
                           "is compared with)")
        width_goal = s.text(top["width_goal"], "width_goal")
    elif "width_goal" in top:
        s.fail(top["width_goal"], f"width_goal: a cell of {config} is no ring cell")

    paths = []
    if "paths" in top:
        for item in s.items(top["paths"], "paths", "current paths"):
            current = read_path(s, item)
            if any(p["pin"] == current["pin"] for p in paths):
                s.fail(item, f"pin {current['pin']} has a current path already")
            paths.append(current)

    figures = []
    if "figures" in top:
        for item in s.items(top["figures"], "figures", "figures"):
            figures.append(read_figure(s, item))

    conditions = read_conditions(s, top["conditions"], figures) if "conditions" in top else {}
    em = [fig for fig in figures if fig["name"] == EM_FIGURE]
    if paths and not em:
        s.fail(top["paths"], f"current paths are rated, but no figure {EM_FIGURE} judges them")
    if em and not paths:
        s.fail(s.root, f"figure {EM_FIGURE} (line {em[0]['line']}) has no current paths to judge")
    for fig in em:
        taken = [name for name in conditions.get(fig["bench"], {}) if name.endswith("_rated_ma")]
        if taken:
            s.fail(top["conditions"], f"conditions of {fig['bench']}: {taken[0]} comes from the paths' rated_ma")
    kit = read_kit_comparison(s, top["kit_comparison"], figures, ring) if "kit_comparison" in top else None
    return {"cell": cell, "short": short, "about": about, "config": config, "ring": ring,
            "width_goal": width_goal, "figures": figures, "paths": paths, "conditions": conditions,
            "kit_comparison": kit}


def read_conditions(s: _Spec, node, figures: list[dict]) -> dict[str, dict]:
    """BENCH -> {parameter: value or list of values}: the conditions under which every
    row of that bench is measured, written into the rows' `at`."""
    benches = {fig["bench"] for fig in figures}
    out = {}
    for bench, params_node in s.mapping(node, "conditions").items():
        if bench not in benches:
            s.fail(params_node, f"conditions: '{bench}' is the bench of no figure (the figures' benches: "
                                f"{', '.join(sorted(benches)) or 'none'})")
        params = {}
        for name, value_node in s.mapping(params_node, f"conditions of {bench}").items():
            what = f"conditions of {bench}: {name}"
            if not NAME.match(name):
                s.fail(value_node, f"{what}: a parameter name is lower case letters, digits and _")
            if name in RESERVED:
                s.fail(value_node, f"{what}: '{name}' is set by the corners or by signoff, not by a row")
            params[name] = condition_value(s, value_node, what)
        if not params:
            s.fail(params_node, f"conditions of {bench}: name one or more parameters")
        out[bench] = params
    return out


def condition_value(s: _Spec, node, what: str):
    """A number or a SPICE value without spaces; a list of them is one run each."""
    value = s.value(node)
    values = value if isinstance(value, list) else [value]
    if not values:
        s.fail(node, f"{what}: an empty list")
    for item in values:
        if isinstance(item, bool) or not isinstance(item, (int, float, str)):
            s.fail(node, f"{what}: {item!r} is neither a number nor a SPICE value")
        if isinstance(item, str) and not CONDITION_TEXT.match(item):
            s.fail(node, f"{what}: '{item}' is no SPICE value (letters, digits and . + - * / ( ) _, no spaces)")
        if isinstance(item, float) and not math.isfinite(item):
            s.fail(node, f"{what}: {item} is not finite")
    if len({str(v) for v in values}) != len(values):
        s.fail(node, f"{what}: a value is given twice")
    return value


def read_kit_comparison(s: _Spec, node, figures: list[dict], ring: bool) -> dict:
    """A kit cell, the report of its run, and which of the report's figures stand beside
    the spec's figures (by row) and beside the width in the ring; or, for the width and
    area, a count of a kit macro from the kit's LEF."""
    f = s.mapping(node, "kit_comparison", KIT_REQUIRED, KIT_OPTIONAL)
    cell = s.text(f["cell"], "kit_comparison cell")
    if not KIT_CELL.match(cell):
        s.fail(f["cell"], f"kit_comparison cell '{cell}' must be a cell name")
    report = s.text(f["report"], "kit_comparison report")
    if Path(report).is_absolute() or ".." in Path(report).parts:
        s.fail(f["report"], f"kit_comparison report '{report}' must be a path inside the project")
    if "lef" in f and "width" in f:
        s.fail(f["lef"], "kit_comparison: the kit's width comes either from the report (width) "
                         "or from the LEF (lef), not both")
    if "lef" in f and "figures" not in f:
        s.fail(f["lef"], "kit_comparison lef: the report's figures must be named beside it (figures)")
    if "figures" not in f and "width" not in f:
        s.fail(node, "kit_comparison needs figures, width or both")

    # A figure is named by its row, which is unique in the spec where its name may not be.
    rows = {fig["row"]: fig for fig in figures}
    compared = {}
    if "figures" in f:
        mapped = s.mapping(f["figures"], "kit_comparison figures")
        if not mapped:
            s.fail(f["figures"], "kit_comparison figures must name one or more figures")
        for key_node, value_node in f["figures"].value:
            row = s.name(key_node, "kit_comparison figure")
            if row not in rows:
                s.fail(key_node, f"kit_comparison figures: '{row}' is no figure of the spec (its "
                                 f"figures, by row: {', '.join(rows) or 'none'})")
            fig = rows[row]
            if "typ" not in fig.get("corners", CORNER_NAMES) or KIT_TEMP not in fig.get("temps", TEMPS):
                s.fail(key_node, f"kit_comparison figures: '{row}' is not run at typ, {KIT_TEMP} C")
            compared[row] = s.name(value_node, f"kit_comparison figures {row}")
    width = None
    if "width" in f:
        if not ring:
            s.fail(f["width"], "kit_comparison width: the cell is no ring cell")
        width = s.name(f["width"], "kit_comparison width")
    lef = None
    if "lef" in f:
        if not ring:
            s.fail(f["lef"], "kit_comparison lef: the cell is no ring cell")
        lef = read_kit_lef(s, f["lef"])
        named = lef["macro"] if lef["count"] == 1 else f"{lef['count']} x {lef['macro']}"
        if cell != named:
            s.fail(f["cell"], f"kit_comparison cell '{cell}' must be '{named}', as its lef says")
    return {"cell": cell, "report": report, "figures": compared, "width": width, "lef": lef}


def read_kit_lef(s: _Spec, node) -> dict:
    """COUNT of the kit's MACRO side by side, with the macro's size from the kit's sg13g2_io LEF."""
    from crenel.ring import KIT_LEF, default_lef

    f = s.mapping(node, "kit_comparison lef", KIT_LEF_KEYS, ())
    macro = s.text(f["macro"], "kit_comparison lef macro")
    if not KIT_MACRO.match(macro):
        s.fail(f["macro"], f"kit_comparison lef macro '{macro}' must be a cell name")
    count = s.value(f["count"])
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        s.fail(f["count"], f"kit_comparison lef count must be a whole number above 0, not {count!r}")
    path = default_lef()
    sizes = macro_sizes(str(path))
    if macro not in sizes:
        s.fail(f["macro"], f"kit_comparison lef macro: {path} has no MACRO {macro}")
    width, height = sizes[macro]
    return {"macro": macro, "count": count, "lef": f"$PDK_ROOT/{KIT_LEF}",
            "width": width, "height": height}


@functools.lru_cache(maxsize=None)
def macro_sizes(lef: str) -> dict[str, tuple[float, float]]:
    """MACRO -> (width, height) in um, each macro's outline as the ring reader reads the LEF."""
    from crenel.ring import read_lef_layout

    path = Path(lef)
    if not path.is_file():
        raise InputError(path, None, "no such file")
    layout = read_lef_layout(path)
    outline = [i for i in layout.layer_indexes() if layout.get_info(i).name == "OUTLINE"]
    sizes = {}
    for cell in layout.each_cell():
        box = cell.bbox_per_layer(outline[0]) if outline else None
        if box is not None and not box.empty():
            sizes[cell.name] = (round(box.width() * layout.dbu, 6), round(box.height() * layout.dbu, 6))
    return sizes


def read_path(s: _Spec, item) -> dict:
    """A current path: the pin, its rated mA and the device terminal it feeds (CDL element.node)."""
    f = s.mapping(item, "a current path", PATH_REQUIRED, PATH_OPTIONAL)
    rated = s.number(f["rated_ma"], "rated_ma")
    if rated <= 0:
        s.fail(f["rated_ma"], "rated_ma must be above 0")
    path = {"pin": s.name(f["pin"], "pin"), "rated_ma": rated, "line": item.start_mark.line + 1}
    if "terminal" in f:
        terminal = s.text(f["terminal"], "terminal")
        if not TERMINAL.match(terminal):
            s.fail(f["terminal"], f"terminal '{terminal}' must be a CDL element and its node number, "
                                  "e.g. RP.1")
        path["terminal"] = terminal
    return path


def rating_conditions(paths: list[dict]) -> dict[str, float]:
    """The `at` of the check-em rows: each path's rated mA."""
    return {f"{p['pin']}_rated_ma": p["rated_ma"] for p in paths}


def read_figure(s: _Spec, item) -> dict:
    f = s.mapping(item, "a figure", FIGURE_REQUIRED, FIGURE_OPTIONAL)
    fig = {
        "name": s.name(f["name"], "figure name"),
        "bench": s.name(f["bench"], "bench"),
        "unit": s.text(f["unit"], "unit", empty=True),
        "about": s.text(f["about"], "about"),
        "binding": s.limits(f["binding"], "binding", sources=True),
        "line": item.start_mark.line + 1,
    }
    fig["row"] = s.name(f["row"], "row") if "row" in f else fig["name"]
    if "stretch" in f:
        stretch = s.limits(f["stretch"], "stretch")
        b = fig["binding"]
        if ("min" in b and "min" in stretch and stretch["min"] < b["min"]) or (
                "max" in b and "max" in stretch and stretch["max"] > b["max"]):
            s.fail(f["stretch"], "stretch is looser than binding")
        fig["stretch"] = stretch

    narrowed = "corners" in f or "temps" in f
    if narrowed != ("reason" in f):
        s.fail(item, "corners or temps go with a reason: a figure run at fewer points says why")
    if "corners" in f:
        names = s.value(f["corners"])
        if (not isinstance(names, list) or not names or len(set(map(str, names))) != len(names)
                or any(n not in CORNER_NAMES for n in names)):
            s.fail(f["corners"], f"corners must list some of {', '.join(CORNER_NAMES)}, once each")
        fig["corners"] = names
    if "temps" in f:
        temps = s.value(f["temps"])
        if (not isinstance(temps, list) or not temps or len(set(map(str, temps))) != len(temps)
                or any(isinstance(t, bool) or t not in TEMPS for t in temps)
                or len(temps) == len(TEMPS)):
            s.fail(f["temps"], f"temps must list some, not all, of {', '.join(map(str, TEMPS))}, "
                               "once each")
        fig["temps"] = sorted(temps)
    if narrowed:
        fig["reason"] = s.text(f["reason"], "reason")
    if "note" in f:
        fig["note"] = s.text(f["note"], "note")
    if "resolution" in f:
        fig["resolution"] = s.number(f["resolution"], "resolution")
        if fig["resolution"] <= 0:
            s.fail(f["resolution"], "resolution must be above 0")
    return fig


# Rows of a figure, ROW being its `row` or else its name:
#   SHORT_ROW          binding, at -40, 27 and 125 C (or its temps), every corner (or its corners)
#   SHORT_ROW_150c     the binding limits at 150 C, typ only, stretch; none where temps narrow it
#   SHORT_ROW_stretch  the stretch limits, run as the binding row is
# A binding bound still to come from a named run (min_from, max_from) leaves the
# binding and 150 C rows out, and a comment stands in their place.
def row_names(spec: dict, fig: dict) -> tuple[str, str, str]:
    """The binding, 150 C and stretch row names of one figure."""
    name = f"{spec['short']}_{fig['row']}"
    return name, f"{name}_{HOT}c", f"{name}_stretch"


def rows_of(spec: dict) -> list[tuple[dict, int]]:
    """The spec's [[spec]] rows, each with the line of its figure; a binding row
    that waits for its run is an {"awaiting": NAME} entry."""
    rows = []
    for fig in spec["figures"]:
        name, hot_name, goal_name = row_names(spec, fig)
        base = {"figure": f"{fig['bench']}.{fig['name']}", "unit": fig["unit"], "about": fig["about"]}
        narrow = {k: fig[k] for k in ("corners", "reason") if k in fig}
        temps = fig.get("temps", TEMPS)
        conditions = figure_conditions(spec, fig)
        sources = awaiting(fig["binding"])
        if sources:
            rows.append(({"awaiting": name, "sources": sources}, fig["line"]))
        else:
            rows.append(({"name": name, **base, **fig["binding"], **narrow,
                          "at": {"temp": temps, **conditions}}, fig["line"]))
            if "temps" not in fig:
                rows.append(({"name": hot_name, **base, **fig["binding"], "stretch": True,
                              "corners": ["typ"], "reason": HOT_REASON,
                              "at": {"temp": [HOT], **conditions}}, fig["line"]))
        if "stretch" in fig:
            rows.append(({"name": goal_name, **base, **fig["stretch"], "stretch": True,
                          **narrow, "at": {"temp": temps, **conditions}}, fig["line"]))
    return rows


def figure_conditions(spec: dict, fig: dict) -> dict:
    """The conditions of a figure's rows, besides the temperature: its bench's, and
    for crenel check-em's figure each path's rating."""
    conditions = dict(spec.get("conditions", {}).get(fig["bench"], {}))
    if fig["name"] == EM_FIGURE:
        conditions.update(rating_conditions(spec["paths"]))
    return conditions


def condition_points(conditions: dict) -> set[tuple[tuple[str, str], ...]]:
    """Every combination of the conditions' values, as signoff names a point:
    sorted (name, value) pairs with the values as text."""
    points = [()]
    for name in sorted(conditions):
        value = conditions[name]
        points = [p + ((name, str(v)),) for p in points for v in (value if isinstance(value, list) else [value])]
    return set(points)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def limits_texts(specs_dir: Path) -> dict[str, str]:
    """CONFIG -> the text of signoff/CONFIG.limits.toml, for each configuration a spec names."""
    if not specs_dir.is_dir():
        raise InputError(specs_dir, None, "no such folder of specs")
    paths = sorted(specs_dir.glob("*.yaml"))
    if not paths:
        raise InputError(specs_dir, None, "holds no *.yaml spec")
    bodies: dict[str, list[str]] = {}
    seen: dict[str, str] = {}
    for path in paths:
        spec = read_spec(path)
        lines = bodies.setdefault(spec["config"], [])
        lines += ["", f"# {spec['cell']}, from {path.as_posix()}"]
        for row, line in rows_of(spec):
            name = row.get("name") or row["awaiting"]
            if name in seen:
                raise InputError(path, line, f"row '{name}' is already made by {seen[name]}")
            seen[name] = f"{path.as_posix()}:{line}"
            if "awaiting" in row:
                lines += ["", f"# {name}: binding row left out until its limit is measured: "
                              + "; ".join(row["sources"])]
                continue
            lines += ["", "[[spec]]"] + [f"{k} = {toml_value(v)}" for k, v in row.items()]
        if spec["ring"]:
            lines += ["", f"# the width in um (area over the ring's height), recorded with no bound; "
                          f"goal: {spec['width_goal']}",
                      "[[goal]]", f"figure = {toml_value(spec['cell'] + '_width_um')}",
                      f"value = {toml_value(spec['cell'] + '.area_um2 / ' + format(ring_height(), 'g'))}"]
    texts = {}
    for config, body in bodies.items():
        head = [f"# Generated by `crenel spec` from {specs_dir.as_posix()}/*.yaml: do not edit; edit the specs.",
                "# Corners and temperatures are the plan's ('Crenel: architecture', section 'Sign-off').",
                f'kind = "{CONFIGS[config]}"', f'kit = "{KIT}"']
        for corner in CORNERS:
            head += ["", "[[corner]]"] + [f"{k} = {toml_value(v)}" for k, v in corner.items()]
        texts[config] = "\n".join(head + body) + "\n"
    return texts


def ring_height() -> float:
    """The ring height, from the kit's sg13g2_io LEF (never typed in)."""
    from crenel.ring import read_ring

    return read_ring().height


def write_atomic(out: Path, text: str) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "w", encoding="utf-8", newline="\n") as handle:
            handle.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="crenel spec", description=__doc__.splitlines()[0])
    parser.add_argument("--specs", default="specs", help="folder of CELL.yaml specs (default specs)")
    parser.add_argument("--out", default="signoff",
                        help="folder that takes CONFIG.limits.toml (default signoff)")
    args = parser.parse_args(argv)
    texts = limits_texts(Path(args.specs))
    for config, text in texts.items():
        out = Path(args.out) / f"{config}.limits.toml"
        write_atomic(out, text)
        print(f"crenel spec: wrote {out}")
    return 0
