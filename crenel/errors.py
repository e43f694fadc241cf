"""Errors on bad input that name the file and, where known, the line."""
from __future__ import annotations

import tomllib
from pathlib import Path


class InputError(Exception):
    """Bad or missing input.  str() reads 'FILE:LINE: message' (or 'FILE: message')."""

    def __init__(self, path: str | Path, line: int | None, message: str):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line is not None else self.path
        super().__init__(f"{where}: {message}")


def read_toml(path: str | Path) -> dict:
    """A TOML file's content; a missing, unreadable or garbled file is an InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, "no such file")
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeError) as err:
        raise InputError(path, None, f"cannot read: {err}") from None
    except tomllib.TOMLDecodeError as err:
        raise InputError(path, None, f"not TOML: {err}") from None
