"""Errors on bad input that name the file and, where known, the line."""
from __future__ import annotations

from pathlib import Path


class InputError(Exception):
    """Bad or missing input.  str() reads 'FILE:LINE: message' (or 'FILE: message')."""

    def __init__(self, path: str | Path, line: int | None, message: str):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line is not None else self.path
        super().__init__(f"{where}: {message}")
