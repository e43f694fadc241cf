"""Bench decks against the conditions of the rows they measure."""
from __future__ import annotations

import math
import re
from pathlib import Path

from crenel.errors import InputError, read_toml
from crenel.netlist import joined_lines, spice_number

# Where a deck sets a condition: device lines, .param lines, and alter in .control
ELEMENT = re.compile(r"[rclvibegfhkdxmqjsw]", re.IGNORECASE)
SEPARATORS = re.compile(r"[\s=(),{}]+")


def setting_lines(text: str, where: str | Path) -> list[tuple[int, str]]:
    """The lines that can set a condition."""
    found, control = [], False
    for number, line in joined_lines(text, where, title=True):
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            if word in ("alter", "altermod"):
                found.append((number, line))
        elif word == ".param" or ELEMENT.match(word):
            found.append((number, line))
    return found


def deck_problems(path: Path, conditions: dict) -> list[str]:
    """Every parameter of the rows that the deck never uses as {NAME}, and every value of
    theirs that the deck writes as a literal.  A condition of 0 is not looked for, since
    every source rests at 0, nor one that is a bare parameter name (in_vcm = vddio), since
    the deck must use that parameter for what it names."""
    if not path.is_file():
        raise InputError(path, None, "no such bench deck")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise InputError(path, None, "empty bench deck")
    problems = []
    for name in conditions:
        if not re.search(rf"\{{{re.escape(name)}\}}", text, re.IGNORECASE):
            problems.append(f"{path}: never uses {{{name}}}, a condition of its rows")

    numbers, expressions = [], []
    for name, value in conditions.items():
        for item in value if isinstance(value, list) else [value]:
            number = item if isinstance(item, (int, float)) else spice_number(str(item))
            if number is not None:
                if number != 0:
                    numbers.append((name, item, float(number)))
            elif not re.fullmatch(r"[a-z_]\w*", str(item).strip(), re.IGNORECASE):
                expressions.append((name, item, re.sub(r"[\s{}]", "", str(item)).lower()))
    for line_number, line in setting_lines(text, path):
        bare = re.sub(r"[\s{}]", "", line).lower()
        for name, item, expression in expressions:
            if expression in bare:
                problems.append(f"{path}:{line_number}: writes {item} (the condition {name}) as a literal")
        for token in SEPARATORS.split(line):
            found = spice_number(token) if token else None
            if found is None:
                continue
            for name, item, number in numbers:
                if math.isclose(found, number, rel_tol=1e-9):
                    problems.append(f"{path}:{line_number}: writes {token} (the condition {name} = {item}) "
                                    "as a literal")
    return problems


def config_decks(config: Path) -> dict[str, Path]:
    """bench name -> deck of each [[bench]] of a configuration that runs a deck."""
    data = read_toml(config)
    return {b["name"]: Path(b["deck"]) for b in data.get("bench", []) if "deck" in b}


def row_conditions(limits: Path) -> dict[str, dict]:
    """bench name -> the union of its rows' `at`, less the temperature."""
    data = read_toml(limits)
    out: dict[str, dict] = {}
    for row in data.get("spec", []):
        bench = row.get("figure", "").split(".")[0]
        at = {k: v for k, v in row.get("at", {}).items() if k != "temp"}
        out.setdefault(bench, {}).update(at)
    return out
