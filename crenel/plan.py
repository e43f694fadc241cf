"""The plan's inventory as data, and the reader of `signoff/pending`.

Transcribed from the plan ('Crenel: architecture'):

- 'The cells': every cell of its table; 'The frame': `crenel_abut`.
- 'Faults' and 'LVS device handling': every fault (`tail_out_of_box`,
  `dpantenna_on_ptap`, `rx_polarity`, `clamp_r_times_two`,
  `term100_strap_narrow`, `diode_perimeter`, `lvsdev_m`, `lvsdev_ng`).
- 'LVS device handling': the LVS device cases (`lvsdev_m2`, `lvsdev_ng2`,
  `lvsdev_hvn`, `lvsdev_hvp`, `lvsdev_dant`).  Each is one small cell and one
  case; it is listed once, as a case, so that one item has one pending row.
- 'Sign-off': the configurations besides `signoff/crenel_central.toml` and
  `signoff/crenel.toml` (`crenel_core.toml`, `lvsdev.toml`).
- 'Checks signoff does not make, and their stand-ins', 'LVS device handling'
  and 'Views of each cell': the own checks and views that stand in for what
  signoff does not judge (`lvs-klayout`, `check-oxide`, `check-guards`,
  `check-em`, `check-esd`, `geometry`, `datasheet`, `liberty`).
- 'Benches': the kit pad's HBM run (`kitpad_hbm`), whose figures are the
  binding limits of the pads' HBM rows.
- 'Order of work': the step that builds each item, and step 13's next release
  (`crenel_lvds_tx`, `hbt_pads`, `term_matching_mc`).
- The design review's second-round findings S1 to S5 (doc/design_review.rst):
  each rule they add to a part not built yet, as a case of that part.

The signoff check names of each kind are transcribed from `signoff help checks`.

An item exists when its rule finds it in the repository:

- a cell: `crenel/cells/NAME.py`;
- a fault: `tests/faults/NAME.patch`;
- a configuration: `signoff/NAME`;
- an LVS device case: its generator, `crenel/cells/NAME.py`;
- `lvs-klayout`: a rule for the target `lvs-klayout` in the `Makefile`;
- `check-oxide`: `crenel/checks/oxide.py`; `check-guards`: `crenel/checks/guards.py`;
- `check-em`: `crenel/checks/em.py`; `check-esd`: `crenel/checks/esd.py`;
- `geometry`: `crenel/geometry.py`; `datasheet`: `crenel/datasheet.py`;
- `liberty`: at least one file `lib/crenel_core_*.lib`.
- `klayout-only-path`: `crenel/draw_klayout.py`.
- `hbt_pads`: a generator `crenel/cells/crenel_hbt_*.py`; `term_matching_mc`:
  its bench, `benches/term100_mc.sp`.
- `kitpad_hbm`: the binding HBM rows of crenel_rx and crenel_tx in
  `signoff/crenel_central.limits.toml`, which `crenel spec` writes only once
  the specs give their limits as numbers;
- a second-review case: every binding spec row and corner that it names in
  the limits files and, where it names rows, the generator of each cell they
  judge.  Rows alone do not make such a case, since `crenel spec` writes every
  row of the specification before its cell is drawn.

`signoff/pending` holds one row a line, `KEY  REASON` (the key, two or more
spaces, the reason), and `#` comment lines.  Its key kinds:

- `todo:cell:NAME`, `todo:fault:NAME`, `todo:case:NAME`: an item of the plan
  not built yet;
- `CONFIG:CHECK` or `CONFIG:CHECK:ITEM`: signoff's own keys, CONFIG one of the
  plan's configurations (or `CONFIG-VARIANT`, or a pattern with `*`), CHECK
  one of the checks of that configuration's kind;
- `crenel-own:CHECK:ITEM`: the project's own key, CHECK one of the own checks
  of the plan (as in `crenel-own:lvs-klayout:diode_perimeter`), or
  `bench-conditions` for a condition that a bench needs and its locked rows
  do not hold.
"""
from __future__ import annotations

import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path

from crenel.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"


# --- what exists -----------------------------------------------------------

@dataclass(frozen=True)
class Files:
    """Exists when the glob `pattern`, relative to the repository, names a file."""

    pattern: str

    def exists(self, root: Path) -> bool:
        return any(p.is_file() for p in Path(root).glob(self.pattern))

    def __str__(self) -> str:
        return self.pattern


_MAKE_RULE = re.compile(r"^([^\s:#=][^:#=]*?)\s*::?(?!=)")


@dataclass(frozen=True)
class MakeTarget:
    """Exists when the `Makefile` has a rule (not only a `.PHONY` entry) for `target`."""

    target: str

    def exists(self, root: Path) -> bool:
        makefile = Path(root) / "Makefile"
        if not makefile.is_file():
            return False
        for line in makefile.read_text(encoding="utf-8").splitlines():
            m = _MAKE_RULE.match(line)
            if not m:
                continue
            targets = m.group(1).split()
            if targets and targets[0].startswith("."):
                continue  # .PHONY and other special targets
            if self.target in targets:
                return True
        return False

    def __str__(self) -> str:
        return f"Makefile target {self.target}"


@dataclass(frozen=True)
class LimitsNames:
    """Exists when every name is a binding [[spec]] row or a [[corner]] of the limits file."""

    names: tuple[str, ...]
    limits: str = "signoff/crenel_central.limits.toml"

    def exists(self, root: Path) -> bool:
        import tomllib

        path = Path(root) / self.limits
        if not path.is_file():
            return False
        doc = tomllib.loads(path.read_text(encoding="utf-8"))
        have = {r.get("name") for r in doc.get("spec", []) if not r.get("stretch")}
        have |= {c.get("name") for c in doc.get("corner", [])}
        return all(n in have for n in self.names)

    def __str__(self) -> str:
        return f"{self.limits} names {', '.join(self.names)}"


@dataclass(frozen=True)
class AllOf:
    """Exists when every part exists."""

    parts: tuple[Files | MakeTarget | LimitsNames, ...]

    def exists(self, root: Path) -> bool:
        return all(part.exists(root) for part in self.parts)

    def __str__(self) -> str:
        return " and ".join(map(str, self.parts))


@dataclass(frozen=True)
class Item:
    kind: str          # cell, fault or case
    name: str
    step: int          # the step of the plan's 'Order of work' that builds it
    what: str
    rule: Files | MakeTarget | LimitsNames | AllOf

    @property
    def key(self) -> str:
        return f"todo:{self.kind}:{self.name}"

    def exists(self, root: Path = ROOT) -> bool:
        return self.rule.exists(root)


def _cell(name: str, step: int, what: str) -> Item:
    return Item("cell", name, step, what, Files(f"crenel/cells/{name}.py"))


def _fault(name: str, step: int, what: str) -> Item:
    return Item("fault", name, step, what, Files(f"tests/faults/{name}.patch"))


def _case(name: str, step: int, what: str, rule: Files | MakeTarget | LimitsNames | AllOf) -> Item:
    return Item("case", name, step, what, rule)


PLAN: tuple[Item, ...] = (
    # 'The cells' and 'The frame'
    _cell("crenel_term100", 1, "ring slice: two rppd legs of 50 ohm with a centre tap"),
    _cell("crenel_ibias", 2, "ring slice: V/R current reference on iovdd, outputs ib_rx ib_tx ib_core"),
    _cell("crenel_rx", 7, "ring cell, 2 pitches: differential receiver pad"),
    _cell("crenel_tx", 8, "ring cell, 2 pitches: CML output driver pad"),
    _cell("crenel_clamp33", 5, "ring slice: RC-triggered iovdd-iovss clamp"),
    _cell("crenel_clamp12", 9, "ring slice: RC-triggered vdd-vss clamp"),
    _cell("crenel_secprot", 9, "ring slice: secondary protection"),
    _cell("crenel_spacer1", 9, "ring slice: rails only, one pad pitch"),
    _cell("crenel_spacer2", 9, "ring slice: rails only, two pad pitches"),
    _cell("crenel_abut", 4, "every drawn ring cell abutted with each kit ring cell and with each other"),
    _cell("crenel_cml2cmos", 10, "row cell on CoreSite: CML pair in, 1.2 V CMOS out"),
    _cell("crenel_cmos2cml", 10, "row cell on CoreSite: 1.2 V CMOS in, CML pair out"),
    _cell("crenel_demo", 11, "the demonstrator segment"),
    # 'Faults' and 'LVS device handling'
    _fault("tail_out_of_box", 7, "moves the receiver's tail NMOS out of its nBuLay box; must fail lvs:crenel_rx"),
    _fault("dpantenna_on_ptap", 7, "ties a dpantenna cathode to a ptap1; must fail lvs:crenel_rx"),
    _fault("rx_polarity", 7, "swaps the receiver's output pair; must fail spec:rx_rate_gbps"),
    _fault("diode_perimeter", 7, "changes one dantenna's p; must fail the command make lvs-klayout"),
    _fault("clamp_r_times_two", 5, "doubles the clamp's trigger rppd; must fail spec:clamp33_ton_us"),
    _fault("term100_strap_narrow", 3,
           "narrows one of crenel_term100's straps below its rated current's width; "
           "must fail the command crenel check-em"),
    _fault("lvsdev_m", 12, "turns m=2 into m=1; must fail lvs:lvsdev_m2"),
    _fault("lvsdev_ng", 12, "turns the finger width into 0.6 um; must fail lvs:lvsdev_ng2"),
    # 'LVS device handling': the cases
    _case("lvsdev_m2", 12, "sg13_lv_nmos w=1u l=1u m=2 against one drawn device of w = 2 um",
          Files("crenel/cells/lvsdev_m2.py")),
    _case("lvsdev_ng2", 12, "w=1u l=1u ng=2 against two drawn fingers of 0.5 um",
          Files("crenel/cells/lvsdev_ng2.py")),
    _case("lvsdev_hvn", 12, "the notes' sample line sg13_hv_nmos w=0.6u l=0.45u",
          Files("crenel/cells/lvsdev_hvn.py")),
    _case("lvsdev_hvp", 12, "the notes' sample line sg13_hv_pmos w=0.3u l=0.4u",
          Files("crenel/cells/lvsdev_hvp.py")),
    _case("lvsdev_dant", 12, "a 780 nm square dantenna, a and p from crenel/geometry.py",
          Files("crenel/cells/lvsdev_dant.py")),
    # 'Sign-off': configurations not written yet
    _case("crenel_core.toml", 10, "signoff configuration of kind cells for the converters",
          Files("signoff/crenel_core.toml")),
    _case("lvsdev.toml", 12, "signoff configuration of kind analog for the LVS device cases",
          Files("signoff/lvsdev.toml")),
    # 'Checks signoff does not make, and their stand-ins'; views
    _case("lvs-klayout", 7, "the kit's KLayout LVS on every cell with a diode, run by make test",
          MakeTarget("lvs-klayout")),
    _case("check-oxide", 7, "crenel check-oxide: every MOS on a pad net is HV",
          Files("crenel/checks/oxide.py")),
    _case("check-guards", 7, "crenel check-guards: each pad-facing device inside a closed tap ring",
          Files("crenel/checks/guards.py")),
    _case("check-em", 3, "crenel check-em: drawn cross-sections and cut counts of each rated path",
          Files("crenel/checks/em.py")),
    _case("check-esd", 7, "crenel check-esd: primary diode perimeter on each pad, from the CDL",
          Files("crenel/checks/esd.py")),
    _case("kitpad_hbm", 6,
          "the pad HBM bench run once on sg13g2_IOPadIn; its figures, with the run named, are the "
          "binding limits of the pads' hbm_pad_v and hbm_gate_v rows",
          LimitsNames(("rx_hbm_pad_v", "rx_hbm_gate_v", "tx_hbm_pad_v", "tx_hbm_gate_v"))),
    _case("geometry", 7, "crenel/geometry.py: diode area and perimeter helper",
          Files("crenel/geometry.py")),
    _case("datasheet", 3, "crenel datasheet: datasheets/CELL.md from spec/values.csv",
          Files("crenel/datasheet.py")),
    _case("liberty", 10, "Liberty of the converters, lib/crenel_core_CORNER.lib",
          Files("lib/crenel_core_*.lib")),
    # 'Drawing': a cell drawn whole with klayout.db where PDKMaster cannot be installed
    _case("klayout-only-path", 1,
          "the whole-cell klayout.db drawing path, taken and reported when PDKMaster cannot be installed",
          Files("crenel/draw_klayout.py")),
    # 'Order of work', step 13: the next release
    _cell("crenel_lvds_tx", 13, "ring cell: LVDS-style driver pad"),
    _case("hbt_pads", 13, "HBT current-mode receiver and driver pads",
          Files("crenel/cells/crenel_hbt_*.py")),
    _case("term_matching_mc", 13, "Monte Carlo of the termination's leg matching",
          Files("benches/term100_mc.sp")),
    # Design review, findings S1 to S5: rules for parts not built yet
    _case("review2_tx_every_corner", 8,
          "crenel_tx at 1.25 Gb/s judged at every corner and temperature: errors 0 and a "
          "horizontal eye of at least 0.5 UI at the far end; rising and falling delay limited apart",
          AllOf((Files("crenel/cells/crenel_tx.py"),
                 LimitsNames(("tx_errors", "tx_eye_ui", "tx_delay_rise_ps", "tx_delay_fall_ps"))))),
    _case("review2_split_supplies", 2,
          "binding corners where the supplies move apart for the central cells: shift_weak "
          "(sf, vdd/iovdd 1.08/3.6 V), shift_strong (fs, 1.32/3.0 V) and bias_high (ss, "
          "1.08/3.0 V, res and cap bcs)",
          LimitsNames(("shift_weak", "shift_strong", "bias_high"))),
    _case("review2_pad_hbm", 7,
          "HBM rows on each crenel_rx and crenel_tx pad, both polarities, against iovdd and iovss "
          "with the clamp present: pad and gate voltages; primary diode perimeter on each pad",
          AllOf((Files("crenel/cells/crenel_rx.py"), Files("crenel/cells/crenel_tx.py"),
                 LimitsNames(("rx_hbm_pad_v", "rx_hbm_gate_v", "tx_hbm_pad_v", "tx_hbm_gate_v",
                              "rx_diode_perimeter_um", "tx_diode_perimeter_um"))))),
    _case("review2_ibias_enable", 2,
          "crenel_ibias's en active high at vdd levels: start-up from an en edge with settled "
          "supplies, start-up on a slow supply ramp, disabled current, at 1.08/3.6 V too",
          AllOf((Files("crenel/cells/crenel_ibias.py"),
                 LimitsNames(("ibias_startup_en_us", "ibias_startup_ramp_us", "ibias_ioff_ua"))))),
    _case("review2_cml_levels", 10,
          "one CML swing and common-mode range for every cell; crenel_cml2cmos judged at its "
          "input limits; errors and duty at Y when driven by extracted crenel_rx, every corner",
          AllOf((Files("crenel/cells/crenel_cml2cmos.py"), Files("crenel/cells/crenel_rx.py"),
                 LimitsNames(("cml2cmos_duty_pct", "cml2cmos_rx_errors", "cml2cmos_rx_duty_pct"),
                             "signoff/crenel_core.limits.toml")))),
)

KINDS = ("cell", "fault", "case")


def item(kind: str, name: str, plan: tuple[Item, ...] = PLAN) -> Item | None:
    for it in plan:
        if it.kind == kind and it.name == name:
            return it
    return None


# --- signoff's keys --------------------------------------------------------

# Configurations of the plan's 'Sign-off' and their kinds.
CONFIGS = {"crenel_central": "analog", "crenel": "analog", "crenel_core": "cells",
           "lvsdev": "analog"}

# Checks of each kind, from `signoff help checks`.
CHECKS = {
    "analog": ("lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "goals", "faults"),
    "cells": ("lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed",
              "logic", "liberty", "arcs", "spec", "rebuilt", "goals", "faults"),
}

# The project's own checks of the plan, for keys `crenel-own:CHECK:ITEM`; pex-rc is the
# wire-resistance hand check that stands in where signoff's extraction has capacitance only,
# and budget the CI's CPU-minutes that .ci/run prints against 100.
OWN_KEY = "crenel-own"
OWN_CHECKS = ("lvs-klayout", "check-oxide", "check-guards", "check-em", "check-esd", "frame",
              "lef-rails", "lef-site", "ring", "datasheet", "abut", "route-test", "bench-conditions",
              "pex-rc", "budget")


# --- signoff/pending -------------------------------------------------------

@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


_NAME = r"[A-Za-z0-9_.\-]+"
_ROW = re.compile(r"^(\S+) {2,}(\S.*?)\s*$")
_TODO = re.compile(rf"^todo:({_NAME}):({_NAME})$")
_OWN = re.compile(rf"^{OWN_KEY}:({_NAME}):([A-Za-z0-9_.\-*/]+)$")
_SIGNOFF = re.compile(r"^([A-Za-z0-9_.\-*]+):([a-z]+)(?::([A-Za-z0-9_.\-*/=]+))?$")


def _configs_of(name: str) -> list[str]:
    """The plan's configurations that a signoff key's NAME covers."""
    if "*" in name:
        return [c for c in CONFIGS if fnmatch.fnmatchcase(c, name)]
    if name in CONFIGS:
        return [name]
    return [c for c in CONFIGS if name.startswith(c + "-") and len(name) > len(c) + 1]


def _key_kind(key: str) -> str | None:
    """'todo', 'own' or 'signoff' for a known key, None otherwise (an error message)."""
    m = _TODO.match(key)
    if m:
        if m.group(1) not in KINDS:
            return f"unknown key kind 'todo:{m.group(1)}' (known: todo:cell, todo:fault, todo:case)"
        return None
    if key.startswith("todo:"):
        return f"unknown key kind in '{key}' (a todo key is todo:KIND:NAME)"
    if key.startswith(OWN_KEY + ":"):
        m = _OWN.match(key)
        if not m:
            return f"unknown key kind in '{key}' (an own key is {OWN_KEY}:CHECK:ITEM)"
        if m.group(1) not in OWN_CHECKS:
            return (f"unknown key kind '{OWN_KEY}:{m.group(1)}' "
                    f"(own checks: {', '.join(OWN_CHECKS)})")
        return None
    m = _SIGNOFF.match(key)
    if not m:
        return f"unknown key kind in '{key}'"
    configs = _configs_of(m.group(1))
    if not configs:
        return (f"unknown key kind in '{key}': '{m.group(1)}' is no configuration of the plan "
                f"({', '.join(CONFIGS)})")
    checks = {c for cfg in configs for c in CHECKS[CONFIGS[cfg]]}
    if m.group(2) not in checks:
        return (f"unknown key kind in '{key}': '{m.group(2)}' is no signoff check of "
                f"{', '.join(configs)}")
    return None


def read_pending(path: str | Path = PENDING) -> list[Row]:
    """Read a pending list.  Raises InputError naming the file and line on a
    missing file, an unparsed line, a row without a reason, a duplicate key or
    an unknown key kind."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise InputError(path, None, "missing: the pending list must exist, empty or not")
    except (OSError, UnicodeDecodeError) as err:
        raise InputError(path, None, f"cannot be read: {err}")
    rows: list[Row] = []
    seen: dict[str, int] = {}
    for n, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        m = _ROW.match(line)
        if not m:
            if re.fullmatch(r"\S+\s*", line):
                raise InputError(path, n, f"row '{stripped}' has no reason")
            raise InputError(path, n, f"unparsed line '{stripped}' (a row is KEY, two or more "
                                      "spaces, REASON)")
        key, reason = m.group(1), m.group(2)
        problem = _key_kind(key)
        if problem:
            raise InputError(path, n, problem)
        if key in seen:
            raise InputError(path, n, f"duplicate key '{key}' (first on line {seen[key]})")
        seen[key] = n
        rows.append(Row(key, reason, n))
    return rows


def todo_rows_off_plan(path: str | Path, rows: list[Row],
                       plan: tuple[Item, ...] = PLAN) -> list[InputError]:
    """A todo row that names no item of the plan, with the file and line."""
    problems = []
    for row in rows:
        m = _TODO.match(row.key)
        if m and item(m.group(1), m.group(2), plan) is None:
            problems.append(InputError(path, row.line,
                                       f"{row.key} names no {m.group(1)} of the plan"))
    return problems


def todo_rows_built(path: str | Path, rows: list[Row], root: str | Path = ROOT,
                    plan: tuple[Item, ...] = PLAN) -> list[InputError]:
    """A todo row whose item exists at `root`, with the file and line: the row
    goes once the item is built, and what the item misses then goes under
    signoff's keys."""
    problems = []
    for row in rows:
        m = _TODO.match(row.key)
        it = item(m.group(1), m.group(2), plan) if m else None
        if it is not None and it.exists(Path(root)):
            problems.append(InputError(path, row.line,
                                       f"{row.key} names an item that exists ({it.rule}): "
                                       "remove the row"))
    return problems


def items_unlisted(path: str | Path, rows: list[Row], root: str | Path = ROOT,
                   plan: tuple[Item, ...] = PLAN) -> list[InputError]:
    """A plan item that neither exists at `root` nor has its todo row, named."""
    listed = {row.key for row in rows}
    return [InputError(path, None, f"{it.kind} {it.name} is neither built ({it.rule}) "
                                   f"nor listed as {it.key}")
            for it in plan if it.key not in listed and not it.exists(Path(root))]


def check_pending(path: str | Path = PENDING, root: str | Path = ROOT,
                  plan: tuple[Item, ...] = PLAN) -> list[InputError]:
    """Every problem of a pending list against the plan and the repository at
    `root`, one InputError each.  Raises InputError where the list cannot be read."""
    rows = read_pending(path)
    return (todo_rows_off_plan(path, rows, plan) + todo_rows_built(path, rows, root, plan)
            + items_unlisted(path, rows, root, plan))
