# ============================================================================
# ducat/primitives/mirror.py : interdigitated current mirror
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass
from typing import Optional

from ducat.geometry import Drawing
from ducat.primitives.mos_array import MosArray

__all__ = ["InterdigitatedMirror", "unit_pattern"]


def unit_pattern(ratio: tuple[int, ...]) -> list[int]:
    """Group of each unit along the row, with every centroid near the centre.

    Pairs of units are spread evenly over the left half and mirrored into the
    right half, so the pairs of every group balance about the centre.  The odd
    unit of each group goes to the middle, the smallest group nearest the
    centre, because its centroid moves most for a given offset.
    """
    pairs = [count // 2 for count in ratio]
    slots = sorted(((index + 0.5) / pairs[group], group)
                   for group in range(len(ratio)) for index in range(pairs[group]))
    half = [group for _, group in slots]

    odd = sorted((count, group) for group, count in enumerate(ratio) if count % 2)
    middle: list[int] = [0] * len(odd)
    centre = (len(odd) - 1) / 2
    places = sorted(range(len(odd)), key=lambda place: (abs(place - centre), place))
    for place, (_, group) in zip(places, odd):
        middle[place] = group
    return half + middle + half[::-1]


@dataclass(frozen=True)
class InterdigitatedMirror:
    """Current mirror of unit devices, one group per output.

    A unit is two fingers of w by l around its own drain strip, so it
    conducts as one device of width 2 w.  Group ``diode`` has its drain on
    the gate net G; every other group g brings its drain out as pin Dg.
    Each end of the row carries ``dummies`` fingers tied off to S.
    """

    kit: str
    name: str
    polarity: str
    w: float
    l: float
    ratio: tuple[int, ...]
    diode: Optional[int] = 0
    dummies: int = 1

    def __post_init__(self) -> None:
        if not isinstance(self.ratio, tuple) or not self.ratio:
            raise ValueError("ratio must be a non-empty tuple of unit counts")
        for index, count in enumerate(self.ratio):
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise ValueError(f"ratio[{index}] = {count!r} must be an integer of at least 1")
        if self.diode is not None:
            if isinstance(self.diode, bool) or not isinstance(self.diode, int) or not 0 <= self.diode < len(self.ratio):
                raise ValueError(f"diode = {self.diode!r} must index a group, 0 to {len(self.ratio) - 1}")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 0:
            raise ValueError(f"dummies = {self.dummies!r} must be an integer of at least 0")
        self.array()

    def drain(self, group: int) -> str:
        return "G" if group == self.diode else f"D{group}"

    def pattern(self) -> list[int]:
        return unit_pattern(self.ratio)

    def ports(self) -> list[str]:
        outputs = [self.drain(group) for group in range(len(self.ratio)) if group != self.diode]
        return [*outputs, "G", "S", "B"]

    def array(self) -> MosArray:
        gates: list[str] = ["S"] * self.dummies
        strips: list[str] = ["S"] * (self.dummies + 1)
        for group in self.pattern():
            gates += ["G", "G"]
            strips += [self.drain(group), "S"]
        gates += ["S"] * self.dummies
        strips += ["S"] * self.dummies
        return MosArray(kit=self.kit, name=self.name, polarity=self.polarity, w=self.w, l=self.l,
                        gates=tuple(gates), strips=tuple(strips), source="S", body="B")

    def draw(self) -> Drawing:
        drawing = self.array().draw()
        drawing.order_ports(self.ports())
        return drawing
