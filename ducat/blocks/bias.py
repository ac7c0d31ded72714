# ============================================================================
# ducat/blocks/bias.py : bias master of the OTA mirrors
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

from ducat.blocks.floorplan import MARGIN, Placed, Rails, bridge
from ducat.blocks.parts import Block, Instance, block_netlist, naming, squarest, unit_finger
from ducat.geometry import Drawing
from ducat.kits import get_kit
from ducat.primitives import InterdigitatedMirror
from ducat.routing import Wiring

__all__ = ["BiasMaster"]


@dataclass(frozen=True)
class BiasMaster(Block):
    """Diode-connected NMOS units that the reference current enters at VBIAS.

    The units are the mirror unit of the design, so the tail and sink of
    every OTA on VBIAS copy the master by their unit counts.
    """

    name: str = "bias_master"

    def ports(self) -> list[str]:
        return ["VBIAS", "VSS"]

    def pin_uses(self) -> dict[str, str]:
        return {"VBIAS": "ANALOG", "VSS": "GROUND"}

    def mirror(self) -> InterdigitatedMirror:
        finger = unit_finger(self.kit, self.design)
        units = self.design.mirror.master

        def build(rows: int) -> InterdigitatedMirror:
            return InterdigitatedMirror(kit=self.kit, name=f"{self.name}_mirror", polarity="n", w=finger,
                                        l=self.design.mirror.unit.length_um, ratio=(units,), diode=0,
                                        dummies=1, rows=rows)

        with naming("[mirror] unit"):
            return squarest(build, units)

    def instances(self) -> list[Instance]:
        return [Instance("mirror", self.mirror(), {"G": "VBIAS", "S": "VSS", "B": "VSS"})]

    def spice_text(self, header: str) -> str:
        """The bias_master subcircuit and the subcircuit of its mirror."""
        return block_netlist(self.name, type(self).__name__, self.ports(), self.instances(), header)

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------
    # The VSS rail and the VBIAS line sit at the heights of the ota's, so a
    # row of ota cells placed beside the master joins both by abutment.
    def draw(self, current_ua: float = 66.0) -> Drawing:
        spec = get_kit(self.kit)
        drawing = Drawing(spec, self.name)
        wiring = Wiring(drawing, current_ua)
        mirror = Placed(self.mirror().draw(), MARGIN, Rails.floor())
        width = mirror.box.right + MARGIN
        drawing.insert(mirror.drawing, mirror.x, mirror.y)
        rails = Rails(width)
        rails.draw(wiring)

        ring = mirror.ring("bottom")
        gate = mirror.bus("G", 0)
        source = mirror.bus("S", 0)
        quarter = (gate.right - gate.left) // 4
        quarter -= quarter % spec.grid
        for x in (ring.left + quarter, ring.right - quarter):
            bridge(wiring, "VSS", x, rails.vss.center().y, ring.center().y)
        sources = mirror.shapes("S", "met2")
        rails.vss_strap(wiring, source.left + quarter, sources)
        rails.vss_strap(wiring, source.right - quarter, sources)
        rails.vbias_strap(wiring, gate.left + 2 * quarter, gate)

        drawing.box("hvi", 0, 0, width, mirror.box.top)
        drawing.order_ports(self.ports())
        drawing.wiring = wiring
        return drawing
