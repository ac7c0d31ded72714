# ============================================================================
# ducat/emit/spice.py : subcircuit writer
# ============================================================================
from __future__ import annotations

from ducat.geometry import Drawing, Element

__all__ = ["block_text", "subckt_text", "um"]


def um(value: int, dbu_um: float) -> str:
    return f"{round(value * dbu_um, 6):g}"


def subckt_text(drawing: Drawing, header: str) -> str:
    """One .subckt with a line for every drawn finger or passive and no m= factor."""
    dbu = drawing.kit.dbu_um
    unit = drawing.kit.size_suffix
    lines = [f"* {drawing.name}: {header}", f".subckt {drawing.name} {' '.join(drawing.ports)}"]
    for device in drawing.devices:
        if isinstance(device, Element):
            sizes = " ".join(f"{name}={value:g}{unit}" for name, value in device.params)
            lines.append(f"X{device.name} {' '.join(device.nets)} {device.model} {sizes}".rstrip())
            continue
        lines.append(
            f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model}"
            f" w={um(device.w, dbu)}{unit} l={um(device.l, dbu)}{unit}"
        )
    lines.append(f".ends {drawing.name}")
    return "\n".join(lines) + "\n"


def block_text(name: str, ports: list[str], instances: list[tuple[str, tuple[str, ...], str]], header: str) -> str:
    """One .subckt of subcircuit instances, each given as (name, nets, subcircuit)."""
    lines = [f"* {name}: {header}", f".subckt {name} {' '.join(ports)}"]
    lines += [f"X{instance} {' '.join(nets)} {cell}" for instance, nets, cell in instances]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
