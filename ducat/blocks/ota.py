# ============================================================================
# ducat/blocks/ota.py : two-stage Miller OTA from its design file
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

from ducat.blocks.parts import (Block, Instance, block_netlist, cc_shape, naming, squarest, unit_finger,
                                unit_split)
from ducat.geometry import to_dbu
from ducat.kits import get_kit
from ducat.primitives import CommonCentroidPair, GuardRing, InterdigitatedMirror, MimCapArray, PolyResistor

__all__ = ["Ota"]


@dataclass(frozen=True)
class Ota(Block):
    """Two-stage Miller OTA: NMOS pair on a PMOS mirror load, PMOS driver,
    NMOS tail and sink mirrored from VBIAS, and Cc in series with Rz from
    the first stage's output to OUT.

    INN drives the pair side whose drain is the load's diode, INP the side
    that drives the first stage's output, so OUT follows INP.
    """

    name: str = "ota"

    def ports(self) -> list[str]:
        return ["INP", "INN", "OUT", "VBIAS", "VDD", "VSS"]

    # ------------------------------------------------------------------------
    # Children
    # ------------------------------------------------------------------------
    def tail_sink(self) -> InterdigitatedMirror:
        """Tail (D0) and sink (D1) in one array of mirror units, gate on VBIAS."""
        mirror = self.design.mirror
        finger = unit_finger(self.kit, self.design)

        def build(rows: int) -> InterdigitatedMirror:
            return InterdigitatedMirror(kit=self.kit, name=f"{self.name}_tail_sink", polarity="n", w=finger,
                                        l=mirror.unit.length_um, ratio=(mirror.tail, mirror.sink), diode=None,
                                        dummies=1, rows=rows)

        with naming("[mirror] unit"):
            return squarest(build, mirror.tail + mirror.sink, least=2)

    def load(self) -> InterdigitatedMirror:
        """Load mirror of mirror-unit fingers at the load's L, the diode (M3) as group 0."""
        spec = get_kit(self.kit)
        size = self.design.size("load")
        unit = to_dbu(spec, "[mirror] unit W", self.design.mirror.unit.width_um)
        total = to_dbu(spec, "load W", size.width_um)
        if total % unit:
            raise ValueError(f"load W = {size.width_um:g} um is not a whole number of "
                             f"{self.design.mirror.unit.width_um:g} um mirror units")
        units = total // unit
        finger = unit_finger(self.kit, self.design)

        def build(rows: int) -> InterdigitatedMirror:
            return InterdigitatedMirror(kit=self.kit, name=f"{self.name}_load", polarity="p", w=finger,
                                        l=size.length_um, ratio=(units, units), diode=0, dummies=1, rows=rows)

        with naming("load"):
            return squarest(build, 2 * units)

    def pair_core(self) -> CommonCentroidPair:
        size = self.design.size("pair")
        finger, units = unit_split(self.kit, "pair", size.width_um, step=2)
        with naming("pair"):
            return CommonCentroidPair(kit=self.kit, name=f"{self.name}_pair_core", polarity="n", w=finger,
                                      l=size.length_um, units=units, dummies=1, rows=2)

    def pair(self) -> GuardRing:
        """Input pair inside a p+ ring on its body, as the pair_n test cell."""
        return GuardRing(kit=self.kit, name=f"{self.name}_pair", tap="p", contacts=2, net="B",
                         enclose=self.pair_core())

    def driver(self) -> InterdigitatedMirror:
        """Common-source PMOS as one group of units without a diode."""
        size = self.design.size("driver")
        finger, units = unit_split(self.kit, "driver", size.width_um, step=1)

        def build(rows: int) -> InterdigitatedMirror:
            return InterdigitatedMirror(kit=self.kit, name=f"{self.name}_driver", polarity="p", w=finger,
                                        l=size.length_um, ratio=(units,), diode=None, dummies=1, rows=rows)

        with naming("driver"):
            return squarest(build, units)

    def cc(self) -> MimCapArray:
        compensation = self.design.compensation
        rows, columns = cc_shape(compensation.cc_units)
        with naming("[compensation] cc_side_um"):
            return MimCapArray(kit=self.kit, name=f"{self.name}_cc", unit=compensation.cc_side_um,
                               rows=rows, columns=columns, dummies=1)

    def rz(self) -> PolyResistor:
        compensation = self.design.compensation
        with naming("[compensation] rz"):
            return PolyResistor(kit=self.kit, name=f"{self.name}_rz", width=compensation.rz_width_um,
                                length=compensation.rz_length_um, segments=compensation.rz_segments, dummies=1)

    # ------------------------------------------------------------------------
    # Connections
    # ------------------------------------------------------------------------
    # Internal nets: tail (pair sources), mirror (M1 and M3 drains), first
    # (first stage's output, the driver's gate) and comp (Rz to Cc).  Cc's
    # bottom plate, the larger parasitic, sits on OUT, which the driver holds
    # low in impedance, rather than on comp.
    def instances(self) -> list[Instance]:
        return [
            Instance("tail_sink", self.tail_sink(), {"D0": "tail", "D1": "OUT", "G": "VBIAS", "S": "VSS", "B": "VSS"}),
            Instance("pair", self.pair(), {"DA": "mirror", "DB": "first", "GA": "INN", "GB": "INP",
                                           "S": "tail", "B": "VSS"}),
            Instance("load", self.load(), {"D1": "first", "G": "mirror", "S": "VDD", "B": "VDD"}),
            Instance("driver", self.driver(), {"D0": "OUT", "G": "first", "S": "VDD", "B": "VDD"}),
            Instance("rz", self.rz(), {"A": "first", "B": "comp", "SUB": "VSS"}),
            Instance("cc", self.cc(), {"TOP": "comp", "BOT": "OUT"}),
        ]

    def spice_text(self, header: str) -> str:
        """The ota subcircuit and the subcircuit of every child it instantiates."""
        return block_netlist(self.name, type(self).__name__, self.ports(), self.instances(), header)
