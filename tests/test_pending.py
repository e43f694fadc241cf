"""signoff/pending against the plan's inventory (crenel/plan.py).

The real list is checked against the repository; the reader and the checks
are also run on the cases in tests/cases/pending_*.txt, against small trees
built under tmp_path, so that what they find does not depend on which cells
exist in the repository when the tests run.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from crenel import plan
from crenel.errors import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"


def line_of(path: Path, start: str) -> int:
    """The 1-based number of the one line of `path` that starts with `start`."""
    hits = [n for n, line in enumerate(path.read_text().splitlines(), start=1)
            if line.startswith(start)]
    assert len(hits) == 1, f"{path} has {len(hits)} lines starting {start!r}"
    return hits[0]


def tree(tmp_path: Path, *files: str) -> Path:
    """A repository tree holding only `files` (empty stand-ins)."""
    for name in files:
        p = tmp_path / name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("# stand-in file of a test tree\n")
    return tmp_path


def raised(path: Path) -> InputError:
    with pytest.raises(InputError) as info:
        plan.read_pending(path)
    return info.value


# --- the real list ---------------------------------------------------------

def test_real_list_parses():
    rows = plan.read_pending(PENDING)
    assert all(row.reason for row in rows)


def test_real_todo_rows_name_plan_items_not_built():
    rows = plan.read_pending(PENDING)
    problems = (plan.todo_rows_off_plan(PENDING, rows)
                + plan.todo_rows_built(PENDING, rows, ROOT))
    assert not problems, "\n".join(map(str, problems))


def test_real_every_plan_item_built_or_listed():
    rows = plan.read_pending(PENDING)
    problems = plan.items_unlisted(PENDING, rows, ROOT)
    assert not problems, "\n".join(map(str, problems))


def test_real_todo_reasons_name_the_plan_step():
    for row in plan.read_pending(PENDING):
        m = re.match(r"todo:(\w+):(.+)$", row.key)
        if not m:
            continue
        it = plan.item(m.group(1), m.group(2))
        assert it is not None
        assert re.search(rf"\bstep {it.step}\b", row.reason), f"{PENDING}:{row.line}: {row.key}"


# --- the plan's inventory --------------------------------------------------

def test_plan_keys_are_unique_and_of_known_kinds():
    keys = [it.key for it in plan.PLAN]
    assert len(keys) == len(set(keys))
    assert {it.kind for it in plan.PLAN} <= set(plan.KINDS)
    assert all(1 <= it.step <= 13 for it in plan.PLAN)


def test_plan_holds_the_named_items():
    names = {(it.kind, it.name) for it in plan.PLAN}
    for cell in ("crenel_term100", "crenel_ibias", "crenel_rx", "crenel_tx", "crenel_clamp33",
                 "crenel_clamp12", "crenel_secprot", "crenel_spacer1", "crenel_spacer2",
                 "crenel_cml2cmos", "crenel_cmos2cml", "crenel_demo", "crenel_abut"):
        assert ("cell", cell) in names
    for fault in ("tail_out_of_box", "dpantenna_on_ptap", "rx_polarity", "clamp_r_times_two",
                  "term100_strap_narrow", "diode_perimeter", "lvsdev_m", "lvsdev_ng"):
        assert ("fault", fault) in names
    for case in ("lvsdev_m2", "lvsdev_ng2", "lvsdev_hvn", "lvsdev_hvp", "lvsdev_dant",
                 "crenel_core.toml", "lvsdev.toml", "lvs-klayout", "check-oxide",
                 "check-guards", "check-em", "check-esd", "kitpad_hbm", "geometry",
                 "datasheet", "liberty"):
        assert ("case", case) in names


def parts(rule) -> list:
    return [p for part in rule.parts for p in parts(part)] if isinstance(rule, plan.AllOf) else [rule]


def plant(root: Path, rule) -> None:
    """Put into the tree what `rule` looks for, and nothing else."""
    for part in parts(rule):
        if isinstance(part, plan.MakeTarget):
            (root / "Makefile").write_text((CASES / "makefile_lvs_klayout.mk").read_text())
        elif isinstance(part, plan.LimitsNames):
            path = root / part.limits
            path.parent.mkdir(parents=True, exist_ok=True)
            with path.open("a") as handle:
                handle.write("".join(f'[[spec]]\nname = "{n}"\n' for n in part.names))
        else:
            tree(root, part.pattern.replace("*", "typ"))


def implied(planted, rule) -> bool:
    """Whether the planted parts alone make `rule` exist."""
    def covered(part):
        if isinstance(part, plan.LimitsNames):
            return any(isinstance(p, plan.LimitsNames) and p.limits == part.limits
                       and set(part.names) <= set(p.names) for p in planted)
        return part in planted
    return all(covered(part) for part in parts(rule))


@pytest.mark.parametrize("it", plan.PLAN, ids=lambda it: it.key)
def test_each_rule_finds_its_file_and_only_it(tmp_path, it):
    assert not it.exists(tmp_path)
    plant(tmp_path, it.rule)
    assert it.exists(tmp_path)
    # A case made of other items' parts (a cell's generator) brings those items too.
    others = [o.key for o in plan.PLAN
              if o is not it and o.exists(tmp_path) and not implied(parts(it.rule), o.rule)]
    assert not others


@pytest.mark.parametrize("it", [it for it in plan.PLAN if isinstance(it.rule, plan.AllOf)],
                         ids=lambda it: it.key)
def test_composite_rule_needs_every_part(tmp_path, it):
    for left_out in range(len(it.rule.parts)):
        root = tmp_path / str(left_out)
        root.mkdir()
        for n, part in enumerate(it.rule.parts):
            if n != left_out:
                plant(root, part)
        assert not it.exists(root), f"{it.key} exists without {it.rule.parts[left_out]}"


@pytest.mark.parametrize("name", ["review2_tx_every_corner", "review2_ibias_enable",
                                  "review2_pad_hbm", "review2_cml_levels"])
def test_rows_alone_do_not_build_a_review_case(tmp_path, name):
    it = plan.item("case", name)
    for part in parts(it.rule):
        if isinstance(part, plan.LimitsNames):
            plant(tmp_path, part)
    assert not it.exists(tmp_path)


def test_make_target_needs_a_rule(tmp_path):
    rule = plan.MakeTarget("lvs-klayout")
    assert not rule.exists(tmp_path)  # no Makefile at all
    (tmp_path / "Makefile").write_text((CASES / "makefile_no_lvs_klayout.mk").read_text())
    assert not rule.exists(tmp_path)
    (tmp_path / "Makefile").write_text((CASES / "makefile_lvs_klayout.mk").read_text())
    assert rule.exists(tmp_path)


def test_limits_names_need_every_name(tmp_path):
    rule = plan.LimitsNames(("tx_errors", "ss_lv_hv"))
    assert not rule.exists(tmp_path)  # no limits file
    (tmp_path / "signoff").mkdir()
    (tmp_path / rule.limits).write_text('[[spec]]\nname = "tx_errors"\n')
    assert not rule.exists(tmp_path)  # one of two
    (tmp_path / rule.limits).write_text('[[spec]]\nname = "tx_errors"\n[[corner]]\nname = "ss_lv_hv"\n')
    assert rule.exists(tmp_path)


def test_limits_names_take_no_stretch_row(tmp_path):
    rule = plan.LimitsNames(("rx_hbm_pad_v",))
    (tmp_path / "signoff").mkdir()
    (tmp_path / rule.limits).write_text('[[spec]]\nname = "rx_hbm_pad_v"\nstretch = true\n')
    assert not rule.exists(tmp_path)
    (tmp_path / rule.limits).write_text('[[spec]]\nname = "rx_hbm_pad_v"\nmax = 6.0\n')
    assert rule.exists(tmp_path)


def test_liberty_needs_a_file_not_the_folder(tmp_path):
    it = plan.item("case", "liberty")
    (tmp_path / "lib").mkdir()
    tree(tmp_path, "lib/other_typ.lib")
    assert not it.exists(tmp_path)
    tree(tmp_path, "lib/crenel_core_slow.lib")
    assert it.exists(tmp_path)


# --- the reader on the cases -----------------------------------------------

@pytest.mark.parametrize("case, line, words", [
    ("pending_garbled.txt", 5, "unparsed line"),
    ("pending_no_reason.txt", 4, "has no reason"),
    ("pending_duplicate.txt", 5, "duplicate key 'todo:cell:crenel_rx' (first on line 3)"),
    ("pending_unknown_todo_kind.txt", 4, "unknown key kind 'todo:bench'"),
    ("pending_unknown_config.txt", 3, "'crenel_io' is no configuration"),
    ("pending_unknown_check.txt", 5, "'timing' is no signoff check"),
    ("pending_unknown_own.txt", 3, "unknown key kind 'crenel-own:check-spice'"),
])
def test_bad_case_fails_naming_file_and_line(case, line, words):
    path = CASES / case
    assert path.read_text().startswith("# Test case for tests/test_pending.py")
    err = raised(path)
    assert (err.path, err.line) == (str(path), line)
    assert str(err).startswith(f"{path}:{line}: ")
    assert words in err.message


def test_missing_list_fails(tmp_path):
    err = raised(tmp_path / "pending")
    assert err.path == str(tmp_path / "pending") and "missing" in err.message


def test_every_key_kind_parses():
    rows = plan.read_pending(CASES / "pending_keys.txt")
    assert [r.key for r in rows] == [
        "todo:cell:crenel_rx", "todo:fault:rx_polarity", "todo:case:crenel_core.toml",
        "crenel:spec:demo_errors", "crenel_central:goals:crenel_rx_width_um",
        "crenel_core:liberty", "crenel-slow:drc",
        "lvsdev:lvs:lvsdev_*", "crenel*:goals", "crenel-own:lvs-klayout:diode_perimeter"]
    assert rows[-1].reason.startswith("tool: ")


def test_comments_and_blank_lines_are_not_rows():
    rows = plan.read_pending(CASES / "pending_keys.txt")
    assert rows[0].line == 3


# --- the checks on the cases -----------------------------------------------

def test_complete_case_passes(tmp_path):
    root = tree(tmp_path, "crenel/cells/crenel_term100.py")
    assert plan.check_pending(CASES / "pending_complete.txt", root) == []


def test_todo_row_for_an_item_that_exists_fails(tmp_path):
    path = CASES / "pending_todo_exists.txt"
    root = tree(tmp_path, "crenel/cells/crenel_term100.py")
    problems = plan.check_pending(path, root)
    assert [(p.path, p.line) for p in problems] == [
        (str(path), line_of(path, "todo:cell:crenel_term100 "))]
    assert "names an item that exists (crenel/cells/crenel_term100.py)" in problems[0].message
    # The same list holds against a tree where crenel_term100 is not built.
    assert plan.check_pending(path, tree(tmp_path / "empty")) == []


def test_todo_row_for_a_built_fault_and_case_fails(tmp_path):
    path = CASES / "pending_complete.txt"
    root = tree(tmp_path, "crenel/cells/crenel_term100.py", "tests/faults/rx_polarity.patch",
                "signoff/lvsdev.toml")
    problems = plan.check_pending(path, root)
    assert sorted((p.line, p.message.split()[0]) for p in problems) == sorted([
        (line_of(path, "todo:fault:rx_polarity "), "todo:fault:rx_polarity"),
        (line_of(path, "todo:case:lvsdev.toml "), "todo:case:lvsdev.toml")])


def test_missing_plan_cell_fails_naming_it(tmp_path):
    path = CASES / "pending_missing_cell.txt"
    root = tree(tmp_path, "crenel/cells/crenel_term100.py")
    problems = plan.check_pending(path, root)
    assert len(problems) == 1
    assert problems[0].path == str(path)
    assert problems[0].message.startswith("cell crenel_rx is neither built")
    # Built, the cell needs no row.
    tree(tmp_path, "crenel/cells/crenel_rx.py")
    assert plan.check_pending(path, root) == []


def test_todo_row_off_the_plan_fails(tmp_path):
    path = CASES / "pending_unknown_item.txt"
    rows = plan.read_pending(path)
    problems = plan.todo_rows_off_plan(path, rows)
    assert [(p.path, p.line) for p in problems] == [(str(path), 4)]
    assert "todo:cell:crenel_nocell names no cell of the plan" in problems[0].message
