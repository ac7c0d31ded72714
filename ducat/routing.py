# ============================================================================
# ducat/routing.py : straight wires and via stacks between placed cells
# ============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from ducat.geometry import Drawing, snap_up

__all__ = ["Segment", "Wiring"]


@dataclass(frozen=True)
class Segment:
    """One drawn wire: its net, metal, box and length along its run."""

    net: str
    layer: str
    box: kdb.Box

    def length(self) -> int:
        return max(self.box.width(), self.box.height())

    def width(self) -> int:
        return min(self.box.width(), self.box.height())


class Wiring:
    """Wires and vias of a block on the kit's routing metals.

    Every wire and cut is held to the current it may carry, ``current_ua``,
    which a block sets to the most that any of its nets carries.
    """

    def __init__(self, drawing: Drawing, current_ua: float) -> None:
        if isinstance(current_ua, bool) or not isinstance(current_ua, (int, float)) \
                or not math.isfinite(current_ua) or current_ua <= 0:
            raise ValueError(f"block current must be a positive number of uA, got {current_ua!r}")
        self.drawing = drawing
        self.kit = drawing.kit
        self.rules = drawing.kit.routing_rules()
        self.current_ua = current_ua
        self.segments: list[Segment] = []
        self.order = {name: index for index, name in enumerate(self.rules.metals)}

    # rules
    def least_width(self, layer: str) -> int:
        """Narrowest wire of a metal that carries the block's current."""
        metal = self.rules.metal(layer)
        needed = self.current_ua * 1e-3 / metal.current_ma_um / self.kit.dbu_um
        return max(metal.width, snap_up(math.ceil(needed), 2 * self.kit.grid))

    def pad(self, layer: str, enclosure: int, cut: int) -> int:
        """Side of a square pad around a cut that meets the enclosure and the area rule."""
        metal = self.rules.metal(layer)
        side = max(cut + 2 * enclosure, metal.width, math.ceil(math.sqrt(metal.area)))
        return snap_up(side, 2 * self.kit.grid)

    # drawing
    def wire(self, net: str, layer: str, x0: int, y0: int, x1: int, y1: int, width: int) -> kdb.Box:
        """A straight wire between two centre points, running on by half its width at each end."""
        if x0 != x1 and y0 != y1:
            raise ValueError(f"{net} wire on {layer} from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
        if width < self.least_width(layer) or width % (2 * self.kit.grid):
            raise ValueError(f"{net} wire on {layer} is {width} nm wide; it needs an even grid count of at "
                             f"least {self.least_width(layer)} nm")
        half = width // 2
        left, right = sorted((x0, x1))
        bottom, top = sorted((y0, y1))
        box = self.drawing.box(layer, left - half, bottom - half, right + half, top + half)
        self.segments.append(Segment(net, layer, box))
        return box

    def via(self, net: str, below: str, above: str, x: int, y: int) -> None:
        """A stack of single cuts at (x, y) from one metal up to another, with square pads."""
        for layer in (below, above):
            self.rules.metal(layer)
        if self.order[below] >= self.order[above]:
            raise ValueError(f"a via stack at ({x}, {y}) must rise from {below}, not to {above}")
        names = list(self.rules.metals)
        for lower, upper in zip(names[self.order[below]:self.order[above]],
                                names[self.order[below] + 1:self.order[above] + 1]):
            name, cut = self.rules.cut(lower, upper)
            if cut.current_ma * 1e3 < self.current_ua:
                raise ValueError(f"one {name} carries {cut.current_ma} mA, under the {self.current_ua} uA of {net}")
            half = cut.size // 2
            self.drawing.box(name, x - half, y - half, x + half, y + half)
            for layer, enclosure in ((lower, cut.below_end), (upper, cut.above_end)):
                side = self.pad(layer, enclosure, cut.size) // 2
                self.drawing.box(layer, x - side, y - side, x + side, y + side)

    # report
    def lengths(self, net: str, layer: str) -> int:
        return sum(segment.length() for segment in self.segments if segment.net == net and segment.layer == layer)
