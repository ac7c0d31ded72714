# ============================================================================
# ducat/blocks/bias.py : bias master of the OTA mirrors
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

from ducat.blocks.parts import Block, Instance, block_netlist, naming, squarest, unit_finger
from ducat.primitives import InterdigitatedMirror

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
