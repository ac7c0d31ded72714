# ============================================================================
# tests/conftest.py : views of the SKY130 test cells, written once
# ============================================================================
from __future__ import annotations

from pathlib import Path

import pytest

from ducat.cli import write_views

KIT = "sky130"


@pytest.fixture(scope="session")
def views(tmp_path_factory: pytest.TempPathFactory) -> Path:
    out = tmp_path_factory.mktemp("views")
    write_views(KIT, out)
    return out
