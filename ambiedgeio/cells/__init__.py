"""The library's cells, one folder each (schematic, generator, report)."""
from __future__ import annotations

import importlib

RELEASE = ["aeio_lsup_x1"]


def get(name: str):
    if name not in RELEASE:
        raise KeyError(f"unknown cell '{name}'; cells: {', '.join(RELEASE)}")
    return importlib.import_module(f"{__name__}.{name}")
