# ============================================================================
# ducat/blocks/floorplan.py : placed children, rails and straps of a block
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ducat.geometry import Drawing, snap_down
from ducat.routing import Wiring

__all__ = ["Placed", "Rails", "bridge", "centred", "rail_strap", "tracks"]

# rails, gaps and wire widths, in nm
RAIL = 2000
BIAS_LINE = 800
BIAS_SPACE = 800
GAP = 3000
MARGIN = 1000
SIGNAL = 500
BRIDGE = 1000


@dataclass(frozen=True)
class Placed:
    """A child drawing and where its origin sits in the block."""

    drawing: Drawing
    x: int
    y: int

    @property
    def box(self) -> kdb.Box:
        return self.drawing.bbox().moved(self.x, self.y)

    def shapes(self, net: str, layer: str) -> list[kdb.Box]:
        boxes = [shape.moved(self.x, self.y) for found, shape in self.drawing.pins.get(net, []) if found == layer]
        if not boxes:
            raise ValueError(f"{self.drawing.name} has no {layer} pin {net}")
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def bus(self, net: str, index: int = 0) -> kdb.Box:
        """The index-th second-metal bus of a net, counted from the bottom."""
        return self.shapes(net, "met2")[index]

    def ring(self, side: str, net: str = "B") -> kdb.Box:
        """One side of the child's first-metal ring."""
        across = [box for box in self.shapes(net, "met1") if box.width() > box.height()]
        if side == "bottom":
            return min(across, key=lambda box: box.bottom)
        if side == "top":
            return max(across, key=lambda box: box.top)
        raise ValueError(f"ring side must be bottom or top, got {side!r}")


def centred(axis: int, drawing: Drawing, grid: int) -> int:
    """Left edge that centres a drawing on the axis, on the grid."""
    return axis - snap_down(drawing.bbox().width() // 2, grid)


def tracks(left: int, right: int, pitch: int, taken: list[int], clearance: int, grid: int) -> list[int]:
    """Positions from left to right at most pitch apart, each clearance or more from every taken one."""
    found = []
    x = left
    while x <= right:
        x -= x % grid
        if all(abs(x - other) >= clearance for other in taken):
            found.append(x)
            x += pitch
        else:
            x += grid * max(1, clearance // (4 * grid))
    return found


def bridge(wiring: Wiring, net: str, x: int, lower: int, upper: int) -> None:
    """First-metal strap between a ring side and a rail or another ring side, given by their centres."""
    wiring.wire(net, "met1", x, lower, x, upper, BRIDGE)


def rail_strap(wiring: Wiring, net: str, x: int, buses: list[kdb.Box], rail_y: int) -> None:
    """Third-metal strap from source buses to a rail's centre, with a cut on each bus."""
    ends = [bus.center().y for bus in buses]
    for y in ends:
        wiring.via(net, "met2", "met3", x, y)
    far = max(ends) if rail_y < min(ends) else min(ends)
    wiring.wire(net, "met3", x, far, x, rail_y, SIGNAL)
    wiring.via(net, "met1", "met3", x, rail_y)


@dataclass(frozen=True)
class Rails:
    """VSS rail along the bottom with the VBIAS line above it, and an
    optional VDD rail along the top, each across the block's full width so
    that blocks placed side by side join them by abutment."""

    width: int

    @property
    def vss(self) -> kdb.Box:
        return kdb.Box(0, 0, self.width, RAIL)

    @property
    def vbias(self) -> kdb.Box:
        return kdb.Box(0, RAIL + BIAS_SPACE, self.width, RAIL + BIAS_SPACE + BIAS_LINE)

    @staticmethod
    def floor() -> int:
        """Lowest edge of a child above the VBIAS line."""
        return RAIL + BIAS_SPACE + BIAS_LINE + GAP

    def draw(self, wiring: Wiring, vdd_bottom: int | None = None) -> None:
        drawing = wiring.drawing
        middle = RAIL // 2
        wiring.wire("VSS", "met1", middle, middle, self.width - middle, middle, RAIL)
        eighth = self.width // 8 - self.width // 8 % drawing.kit.grid
        drawing.pin("VSS", "met1", self.vss, kdb.Point(eighth, self.vss.center().y))
        line = self.vbias
        centre = line.center().y
        wiring.wire("VBIAS", "met2", BIAS_LINE // 2, centre, self.width - BIAS_LINE // 2, centre, BIAS_LINE)
        for left in (0, self.width - RAIL):
            drawing.pin("VBIAS", "met2", kdb.Box(left, line.bottom, left + RAIL, line.top))
        if vdd_bottom is not None:
            top = vdd_bottom + RAIL
            wiring.wire("VDD", "met1", middle, vdd_bottom + middle, self.width - middle, vdd_bottom + middle, RAIL)
            drawing.pin("VDD", "met1", kdb.Box(0, vdd_bottom, self.width, top),
                        kdb.Point(eighth, vdd_bottom + middle))

    def vss_strap(self, wiring: Wiring, x: int, buses: list[kdb.Box]) -> None:
        rail_strap(wiring, "VSS", x, buses, self.vss.center().y)

    def vbias_strap(self, wiring: Wiring, x: int, bus: kdb.Box) -> None:
        """Third-metal strap from a gate bus down to the VBIAS line."""
        centre = self.vbias.center().y
        wiring.via("VBIAS", "met2", "met3", x, bus.center().y)
        wiring.wire("VBIAS", "met3", x, bus.center().y, x, centre, SIGNAL)
        wiring.via("VBIAS", "met2", "met3", x, centre)
