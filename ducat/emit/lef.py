# ============================================================================
# ducat/emit/lef.py : LEF macro writer
# ============================================================================
from __future__ import annotations

from typing import Mapping, Optional

import klayout.db as kdb

from ducat.geometry import Drawing

__all__ = ["lef_text"]


def _rect(box: kdb.Box, dbu: float) -> str:
    return f"RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;"


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    boxes: list[kdb.Box] = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def lef_text(drawing: Drawing, uses: Optional[Mapping[str, str]] = None) -> str:
    """A CLASS BLOCK macro: pins on their metal, every other metal under OBS.

    uses gives a pin's LEF USE (ANALOG, POWER, GROUND); any other pin is a SIGNAL.
    """
    uses = dict(uses or {})
    for net, use in uses.items():
        if net not in drawing.ports:
            raise ValueError(f"{drawing.name} has no port {net} to give USE {use}")
        if use not in ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"):
            raise ValueError(f"USE {use} of {net} is not a LEF pin use")
    kit = drawing.kit
    dbu = kit.dbu_um
    size = drawing.bbox()
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / dbu)} ;",
        "END UNITS",
        "",
        f"MACRO {drawing.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {drawing.name} {size.left * dbu:.3f} {size.bottom * dbu:.3f} ;",
        f"  ORIGIN {-size.left * dbu:.3f} {-size.bottom * dbu:.3f} ;",
        f"  SIZE {size.width() * dbu:.3f} BY {size.height() * dbu:.3f} ;",
    ]

    # pins
    pinned: dict[str, kdb.Region] = {}
    for net in drawing.ports:
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {uses.get(net, 'SIGNAL')} ;", "    PORT"]
        by_layer: dict[str, list[kdb.Box]] = {}
        if not drawing.pins.get(net):
            raise ValueError(f"port {net} of {drawing.name} has no pin shape")
        for layer, shape in drawing.pins[net]:
            by_layer.setdefault(layer, []).append(shape)
            pinned.setdefault(layer, kdb.Region()).insert(shape)
        for layer, shapes in by_layer.items():
            lines.append(f"      LAYER {kit.layer(layer).lef_name} ;")
            lines += [f"        {_rect(shape, dbu)}" for shape in shapes]
        lines += ["    END", f"  END {net}"]

    # obstructions
    lines.append("  OBS")
    for layer, spec in kit.layers.items():
        if not spec.lef_name:
            continue
        rest = drawing.region(layer) - pinned.get(layer, kdb.Region())
        boxes = _boxes(rest)
        if boxes:
            lines.append(f"    LAYER {spec.lef_name} ;")
            lines += [f"      {_rect(box, dbu)}" for box in boxes]
    lines += ["  END", f"END {drawing.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
