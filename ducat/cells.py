# ============================================================================
# ducat/cells.py : primitive test cells of each kit
# ============================================================================
from __future__ import annotations

from ducat.primitives import InterdigitatedMirror

__all__ = ["test_cells"]


def test_cells(kit: str) -> list[InterdigitatedMirror]:
    return [
        # bias master, tail and sink of the OTA: 10, 15 and 45 uA
        InterdigitatedMirror(kit=kit, name="mirror_n", polarity="n", w=4.0, l=4.0,
                             ratio=(2, 3, 9), diode=0, dummies=1),
        # load mirror of the first stage
        InterdigitatedMirror(kit=kit, name="mirror_p", polarity="p", w=4.0, l=4.0,
                             ratio=(1, 1), diode=0, dummies=1),
    ]
