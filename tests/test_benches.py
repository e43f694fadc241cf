"""Bench decks against their rows' conditions."""
from __future__ import annotations

from pathlib import Path

import pytest

from crenel.benches import config_decks, deck_problems, row_conditions
from crenel.errors import InputError
from crenel.netlist import spice_number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONDITIONS = {"idiff": "3.5m", "vcm": 1.2, "headroom": 1.0, "high": "vddio-1.0", "rest": 0}


@pytest.mark.parametrize("text, value", [
    ("3.5m", 3.5e-3), ("1.25g", 1.25e9), ("10", 10.0), ("7.5u", 7.5e-6), ("2k", 2e3),
    ("1meg", 1e6), ("100pF", 1e-10), ("-0.3", -0.3), ("1e-3", 1e-3), ("vddio", None), ("", None),
])
def test_spice_number(text, value):
    assert spice_number(text) == (pytest.approx(value) if value is not None else None)


def test_deck_using_every_condition_passes():
    conditions = {k: v for k, v in CONDITIONS.items() if k != "high"}
    assert deck_problems(CASES / "bench_conditions_ok.sp", conditions) == []


def test_literal_on_a_source_and_in_alter_fails():
    problems = deck_problems(CASES / "bench_conditions_literal.sp", {"idiff": "3.5m", "vcm": 1.2, "headroom": 1.0})
    assert any(":5: writes 1.2 (the condition vcm" in p for p in problems)
    assert any(":10: writes 3.5m (the condition idiff" in p for p in problems)
    assert len(problems) == 2


def test_unused_parameter_and_written_expression_fail():
    problems = deck_problems(CASES / "bench_conditions_unused.sp", {"idiff": "3.5m", "high": "vddio-1.0"})
    assert any("never uses {idiff}" in p for p in problems)
    assert any("never uses {high}" in p for p in problems)
    assert any(":6: writes vddio-1.0 (the condition high)" in p for p in problems)


def test_a_value_just_off_a_condition_is_no_literal():
    # 1.2001 is not the condition's 1.2
    assert deck_problems(CASES / "bench_conditions_ok.sp", {"vcm": 1.2001, "idiff": "3.5m", "headroom": 1.0}) == []


def test_missing_deck_fails(tmp_path):
    with pytest.raises(InputError, match="no such bench deck"):
        deck_problems(tmp_path / "none.sp", {"vcm": 1.2})


def test_empty_deck_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(InputError, match="empty bench deck"):
        deck_problems(tmp_path / "empty.sp", {"vcm": 1.2})


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[bench]\nname = ")
    with pytest.raises(InputError, match="not TOML"):
        config_decks(tmp_path / "bad.toml")


def test_project_benches_take_their_conditions_as_parameters():
    """Every deck of signoff's configurations uses each condition of its rows as a
    parameter and writes none of their values as a literal."""
    conditions: dict[str, dict] = {}
    for limits in sorted((ROOT / "signoff").glob("*.limits.toml")):
        for bench, at in row_conditions(limits).items():
            conditions.setdefault(bench, {}).update(at)
    checked, problems = 0, []
    for config in ("crenel_central.toml", "crenel.toml"):
        for bench, deck in config_decks(ROOT / "signoff" / config).items():
            assert bench in conditions, f"{bench} of {config} measures no row"
            problems += deck_problems(ROOT / deck, conditions[bench])
            checked += bool(conditions[bench])
    assert problems == []
    assert checked >= 8


def test_a_condition_naming_a_parameter_is_not_a_literal():
    # in_vcm = vddio names the corner's parameter, which the deck must use for the supply
    conditions = {"in_vcm": [1.5, "vddio"]}
    assert deck_problems(CASES / "bench_conditions_named.sp", conditions) == []
    # a value past the bare name is still looked for
    problems = deck_problems(CASES / "bench_conditions_named.sp", {"in_vcm": ["vddio-0.3"], "x": "vddio"})
    assert any("never uses {x}" in p for p in problems)
    assert not any("literal" in p for p in problems)
