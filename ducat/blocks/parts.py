# ============================================================================
# ducat/blocks/parts.py : finger splits, array shapes and block netlists
# ============================================================================
from __future__ import annotations

from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterator, Mapping, Optional, Union

from ducat.emit import block_text, subckt_text
from ducat.geometry import Drawing, to_dbu
from ducat.kits import get_kit
from ducat.primitives import GuardRing, InterdigitatedMirror, MimCapArray, PolyResistor
from ducat.sizing.design import Design, load_design

__all__ = ["Block", "Child", "Instance", "block_netlist", "cc_shape", "check_design", "naming", "squarest", "unit_finger",
           "unit_split"]

Child = Union[InterdigitatedMirror, GuardRing, MimCapArray, PolyResistor]

# Longest finger of a block.  SG13G2's nmosHV and pmosHV PCells stop at
# 10 um; on SKY130 12.5 um is the finger of the pair test cell.
FINGER_LIMIT = {"sky130": 12.5, "sg13g2": 10.0}
MOST_UNITS = 64

# longest side of a Cc array over its shortest, in units
CC_ASPECT = 4


# ----------------------------------------------------------------------------
# Design checks
# ----------------------------------------------------------------------------
def check_design(kit: str, design: Design) -> None:
    """Refuse a design that is not a kit's file of this kit."""
    if not isinstance(design, Design):
        raise ValueError(f"design must be a Design from load_design, got {type(design).__name__}")
    if design.kit is None:
        raise ValueError(f"design {design.source} is a square-law file; a block takes a kit's design file")
    get_kit(kit)
    if design.kit != kit:
        raise ValueError(f"design {design.source} is for {design.kit}, not for kit = {kit!r}")
    if design.mirror is None or design.compensation is None:
        raise ValueError(f"design {design.source} gives no [mirror] or no [compensation] in units")


@dataclass(frozen=True)
class Block:
    """A cell built from a kit's design file; subclasses give name a default
    and define instances()."""

    kit: str
    design: Design
    name: str = ""

    @classmethod
    def from_design(cls, path: Path | str, kit: Optional[str] = None, name: Optional[str] = None):
        design = load_design(path)
        kit = design.kit if kit is None else kit
        return cls(kit=kit, design=design) if name is None else cls(kit=kit, design=design, name=name)

    def __post_init__(self) -> None:
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"name {self.name!r} is not a plain identifier")
        check_design(self.kit, self.design)
        self.instances()

    def instances(self) -> list["Instance"]:
        raise NotImplementedError


@contextmanager
def naming(parameter: str) -> Iterator[None]:
    """Prefix a primitive's refusal with the design parameter behind it."""
    try:
        yield
    except ValueError as error:
        raise ValueError(f"{parameter}: {error}") from None


def unit_finger(kit: str, design: Design) -> float:
    """Finger width of the mirror unit, which is two fingers."""
    spec = get_kit(kit)
    width = design.mirror.unit.width_um
    total = to_dbu(spec, "[mirror] unit W", width)
    if total % (2 * spec.grid):
        raise ValueError(f"[mirror] unit W = {width:g} um does not split into two fingers on the "
                         f"{spec.grid * spec.dbu_um:g} um grid of {kit}")
    return round(total // 2 * spec.dbu_um, 6)


def unit_split(kit: str, role: str, width_um: float, step: int) -> tuple[float, int]:
    """Finger width and unit count of a device of total width width_um.

    A unit is two fingers.  The count is the least multiple of step whose
    fingers lie on the grid and within the kit's finger limit.
    """
    spec = get_kit(kit)
    total = to_dbu(spec, f"{role} W", width_um)
    limit = round(FINGER_LIMIT[kit] / spec.dbu_um)
    for units in range(step, MOST_UNITS + 1, step):
        finger, rest = divmod(total, 2 * units)
        if not rest and finger <= limit and spec.on_grid(finger):
            return round(finger * spec.dbu_um, 6), units
    raise ValueError(f"{role} W = {width_um:g} um does not split into at most {MOST_UNITS} units of two "
                     f"fingers on the {spec.grid * spec.dbu_um:g} um grid, each at most {FINGER_LIMIT[kit]:g} um")


# ----------------------------------------------------------------------------
# Array shapes
# ----------------------------------------------------------------------------
def cc_shape(units: int) -> tuple[int, int]:
    """Short and long side of a Cc array in units, the short side the greatest
    divisor not above the square root."""
    rows = max(divisor for divisor in range(1, units + 1) if units % divisor == 0 and divisor * divisor <= units)
    columns = units // rows
    if columns > CC_ASPECT * rows:
        raise ValueError(f"cc_units = {units} draws only as {rows} x {columns} units, longer than "
                         f"{CC_ASPECT} times its height")
    return rows, columns


def aspect(mirror: InterdigitatedMirror) -> float:
    box = mirror.draw().bbox()
    return max(box.width(), box.height()) / min(box.width(), box.height())


def squarest(build: Callable[[int], InterdigitatedMirror], units: int, least: int = 1) -> InterdigitatedMirror:
    """The mirror drawn nearest a square, over row counts from least upward.

    A count whose filler units would make up a whole row is passed over.  The
    search stops where the array grows less square, or where the next count
    puts diffusion out of the body ring's reach (the only error that more
    rows of a valid mirror can raise).
    """
    best = build(least)
    best_aspect = aspect(best)
    rows = least
    while True:
        rows = 2 if rows == 1 else rows + 2
        if rows > units:
            return best
        columns = -(-units // rows)
        if rows * columns - units >= columns:
            continue
        try:
            candidate = build(rows)
            value = aspect(candidate)
        except ValueError:
            return best
        if value >= best_aspect:
            return best
        best, best_aspect = candidate, value


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Instance:
    """One child of a block and the block's net on each of the child's ports."""

    name: str
    child: Child
    nets: Mapping[str, str]

    def line(self, ports: list[str]) -> tuple[str, tuple[str, ...], str]:
        if sorted(ports) != sorted(self.nets):
            raise ValueError(f"instance {self.name} connects {sorted(self.nets)}, but {self.child.name} "
                             f"has the ports {ports}")
        return self.name, tuple(self.nets[port] for port in ports), self.child.name


def child_texts(child: Child, drawing: Drawing, header: str) -> list[str]:
    """Subcircuits of a drawn child; an enclosed primitive is written apart from its ring."""
    if isinstance(child, GuardRing) and child.enclose is not None:
        core = child.enclose.draw(ring=False)
        return [block_text(drawing.name, drawing.ports, [("core", tuple(core.ports), core.name)],
                           f"{type(child).__name__}, {header}"),
                subckt_text(core, f"{type(child.enclose).__name__}, {header}")]
    return [subckt_text(drawing, f"{type(child).__name__}, {header}")]


def block_netlist(name: str, kind: str, ports: list[str], instances: list[Instance], header: str) -> str:
    """A block's subcircuit followed by every child subcircuit it instantiates."""
    names = [instance.child.name for instance in instances]
    if len(set(names)) != len(names):
        raise ValueError(f"{name} instantiates a child subcircuit twice: {names}")
    drawings = [instance.child.draw() for instance in instances]
    lines = [instance.line(drawing.ports) for instance, drawing in zip(instances, drawings)]
    texts = [block_text(name, ports, lines, f"{kind}, {header}")]
    for instance, drawing in zip(instances, drawings):
        texts += child_texts(instance.child, drawing, header)
    return "\n".join(texts)
