# ============================================================================
# ducat/emit/gds.py : GDS writer
# ============================================================================
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ducat.geometry import Drawing

__all__ = ["write_gds"]


def write_gds(drawing: Drawing, path: Path) -> None:
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    drawing.layout.write(str(path), options)
