# ============================================================================
# ducat/blocks/ota.py : two-stage Miller OTA from its design file
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ducat.blocks.floorplan import (GAP, MARGIN, RAIL, SIGNAL, Placed, Rails, bridge, centred, rail_strap,
                                    tracks)
from ducat.blocks.parts import (Block, Instance, block_netlist, cc_shape, naming, squarest, unit_finger,
                                unit_split)
from ducat.geometry import Drawing, snap_down, to_dbu
from ducat.kits import get_kit
from ducat.primitives import CommonCentroidPair, GuardRing, InterdigitatedMirror, MimCapArray, PolyResistor
from ducat.routing import Wiring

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

    def pin_uses(self) -> dict[str, str]:
        return {"INP": "ANALOG", "INN": "ANALOG", "OUT": "ANALOG", "VBIAS": "ANALOG", "VDD": "POWER",
                "VSS": "GROUND"}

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
        """Cc as a column of units beside the first stage.  Its value matters
        and no ratio does, so the array has no dummy ring."""
        compensation = self.design.compensation
        columns, rows = cc_shape(compensation.cc_units)
        with naming("[compensation] cc_side_um"):
            return MimCapArray(kit=self.kit, name=f"{self.name}_cc", unit=compensation.cc_side_um,
                               rows=rows, columns=columns, dummies=0)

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
    # low in impedance, rather than on comp.  Rz stands above Cc, so its
    # lower end A is on comp.
    def instances(self) -> list[Instance]:
        return [
            Instance("tail_sink", self.tail_sink(), {"D0": "tail", "D1": "OUT", "G": "VBIAS", "S": "VSS", "B": "VSS"}),
            Instance("pair", self.pair(), {"DA": "mirror", "DB": "first", "GA": "INN", "GB": "INP",
                                           "S": "tail", "B": "VSS"}),
            Instance("load", self.load(), {"D1": "first", "G": "mirror", "S": "VDD", "B": "VDD"}),
            Instance("driver", self.driver(), {"D0": "OUT", "G": "first", "S": "VDD", "B": "VDD"}),
            Instance("rz", self.rz(), {"A": "comp", "B": "first", "SUB": "VSS"}),
            Instance("cc", self.cc(), {"TOP": "comp", "BOT": "OUT"}),
        ]

    def spice_text(self, header: str) -> str:
        """The ota subcircuit and the subcircuit of every child it instantiates."""
        return block_netlist(self.name, type(self).__name__, self.ports(), self.instances(), header)

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------
    # The first stage stands on one vertical axis: tail and sink at the
    # bottom, the pair in its ring above them and the load mirror on top.
    # The driver stands to the right of the pair and load, Cc to the right
    # of the driver with Rz above it.  Over the children, whose first and
    # second metal are their own, third metal runs vertically and fourth
    # metal horizontally.
    def draw(self, current_ua: float = 66.0) -> Drawing:
        """The ota cell with its children as subcells, wired to the rails and pins."""
        spec = get_kit(self.kit)
        grid = spec.grid
        drawing = Drawing(spec, self.name)
        wiring = Wiring(drawing, current_ua)
        children = {instance.name: instance.child.draw() for instance in self.instances()}

        # first stage on the axis
        tail_sink = children["tail_sink"]
        axis = MARGIN + snap_down(tail_sink.bbox().width() // 2, grid)
        floor = Rails.floor()
        placed: dict[str, Placed] = {"tail_sink": Placed(tail_sink, MARGIN, floor)}
        top = placed["tail_sink"].box.top
        for name in ("pair", "load"):
            placed[name] = Placed(children[name], centred(axis, children[name], grid), top + GAP)
            top = placed[name].box.top

        # driver beside the first stage, level with the load's top
        driver = children["driver"]
        first_stage = max(placed["pair"].box.right, placed["load"].box.right)
        placed["driver"] = Placed(driver, first_stage + GAP, top - driver.bbox().height())

        # Cc beside the rest, Rz above Cc
        cc, rz = children["cc"], children["rz"]
        cc_left = max(part.box.right for part in placed.values()) + GAP
        placed["cc"] = Placed(cc, cc_left, floor - GAP + SIGNAL)
        placed["rz"] = Placed(rz, cc_left - GAP // 2, placed["cc"].box.top + MARGIN)
        vdd_bottom = max(part.box.top for part in placed.values()) + GAP
        width = max(part.box.right for part in placed.values()) + MARGIN

        for part in placed.values():
            drawing.insert(part.drawing, part.x, part.y)
        rails = Rails(width)
        rails.draw(wiring, vdd_bottom)
        self._wire(wiring, rails, placed, axis, vdd_bottom)

        # one thick-oxide marker over the whole cell
        drawing.box("hvi", 0, 0, width, vdd_bottom + RAIL)
        drawing.order_ports(self.ports())
        drawing.wiring = wiring
        return drawing

    def _wire(self, wiring: Wiring, rails: Rails, placed: dict[str, Placed], axis: int, vdd_bottom: int) -> None:
        tail_sink, pair, load = placed["tail_sink"], placed["pair"], placed["load"]
        driver, rz, cc = placed["driver"], placed["rz"], placed["cc"]
        drawing = wiring.drawing
        grid = wiring.kit.grid
        um = 1000
        rail_y = vdd_bottom + RAIL // 2

        # rings to the rails and to each other
        bottom = tail_sink.ring("bottom")
        eighth = snap_down(bottom.width() // 8, grid)
        for step in (1, 3, 5, 7):
            bridge(wiring, "VSS", bottom.left + step * eighth, rails.vss.center().y, bottom.center().y)
        for x in (axis - 9 * um, axis + 9 * um):
            bridge(wiring, "VSS", x, tail_sink.ring("top").center().y, pair.ring("bottom").center().y)
            bridge(wiring, "VDD", x, load.ring("top").center().y, rail_y)
        for x in (driver.box.left + driver.box.width() // 4, driver.box.right - driver.box.width() // 4):
            bridge(wiring, "VDD", x - x % grid, driver.ring("top").center().y, rail_y)
        sides = [box for box in rz.shapes("SUB", "met1") if box.height() > box.width()]
        side = min(sides, key=lambda box: box.left)
        bridge(wiring, "VSS", side.center().x - side.center().x % grid, rails.vss.center().y, side.center().y)

        # OUT: driver drain down to the sink drain and on to the pin
        drain = driver.bus("D0", -1)
        sink = tail_sink.bus("D1", -1)
        # OUT drops 7 um inside the array's end, which leaves room for that
        # end's VSS and VBIAS straps; a narrower array takes it toward the
        # driver's left end.
        out_x = max(drain.left + 2 * um, min(drain.right - 2 * um, sink.right - 7 * um))
        out_x -= out_x % grid
        if out_x > sink.right - 1 * um:
            raise ValueError(f"the tail and sink array of {self.name} does not reach below the driver for OUT")
        wiring.via("OUT", "met2", "met3", out_x, drain.center().y)
        trunk = wiring.wire("OUT", "met3", out_x, drain.center().y, out_x, SIGNAL // 2, SIGNAL)
        drawing.pin("OUT", "met3", kdb.Box(trunk.left, 0, trunk.right, 2 * SIGNAL))
        plate_y = (tail_sink.box.top + pair.box.bottom) // 2
        plate_y -= plate_y % grid
        wiring.wire("OUT", "met3", out_x, plate_y, cc.box.left + SIGNAL, plate_y, SIGNAL)

        # tail and sink: gates to VBIAS near both ends, and sources to VSS
        # every 6 um through all four source buses, clear of the straps that
        # cross the array
        sources = tail_sink.shapes("S", "met2")
        gate = tail_sink.bus("G", 0)
        left = max(max(bus.left for bus in sources), gate.left)
        right = min(min(bus.right for bus in sources), gate.right)
        gates = [x for x in (left + 4 * um, right - 4 * um) if abs(x - out_x) >= 2 * um]
        for x in gates:
            rails.vbias_strap(wiring, x, gate)
        crossing = [axis - 3 * um, axis, axis + 3 * um, out_x, *gates]
        for x in tracks(left + 1 * um, right - 1 * um, 6 * um, crossing, 2 * um, grid):
            rails.vss_strap(wiring, x, sources)
        for bus in tail_sink.shapes("D1", "met2"):
            if not bus.left + um <= out_x <= bus.right - um:
                raise ValueError(f"OUT of {self.name} at x = {out_x * wiring.kit.dbu_um:g} um misses a sink "
                                 f"drain bus")
            wiring.via("OUT", "met2", "met3", out_x, bus.center().y)

        # pair sources to the tail
        self._strap(wiring, "tail", axis, pair.bus("S", 0), tail_sink.bus("D0", -1))

        # inputs down to the bottom edge
        for net, side_net, x in (("INN", "GA", axis - 3 * um), ("INP", "GB", axis + 3 * um)):
            bus = pair.bus(side_net, 0)
            wiring.via(net, "met2", "met3", x, bus.center().y)
            wire = wiring.wire(net, "met3", x, bus.center().y, x, SIGNAL // 2, SIGNAL)
            drawing.pin(net, "met3", kdb.Box(wire.left, 0, wire.right, 2 * SIGNAL))

        # first-stage outputs as a matched pair about the axis
        self._strap(wiring, "mirror", axis - 6 * um, pair.bus("DA", -1), load.bus("G", 0))
        self._strap(wiring, "first", axis + 6 * um, pair.bus("DB", -1), load.bus("D1", 0))

        # first on to the driver's gate and to Rz
        gate = driver.bus("G", 0)
        gate_y = gate.center().y
        wiring.wire("first", "met3", axis + 6 * um, load.bus("D1", 0).center().y, axis + 6 * um, gate_y, SIGNAL)
        wiring.via("first", "met3", "met4", axis + 6 * um, gate_y)
        riser = gate.left + 1 * um
        riser -= riser % grid
        wiring.wire("first", "met4", axis + 6 * um, gate_y, riser, gate_y, SIGNAL)
        wiring.via("first", "met2", "met4", riser, gate_y)
        rz_first = rz.shapes("B", "met1")[0].center()
        wiring.wire("first", "met3", riser, gate_y, riser, rz_first.y, SIGNAL)
        wiring.via("first", "met3", "met4", riser, rz_first.y)
        wiring.wire("first", "met4", riser, rz_first.y, rz_first.x, rz_first.y, SIGNAL)
        wiring.via("first", "met1", "met4", rz_first.x, rz_first.y)

        # load and driver sources up to VDD through all their source buses,
        # clear of the first-stage straps, the first riser and OUT
        self._up_tracks(wiring, load.shapes("S", "met2"), [axis - 6 * um, axis + 6 * um], rail_y)
        self._up_tracks(wiring, driver.shapes("S", "met2"), [riser, out_x], rail_y)

        # comp: Rz down to the Cc top-plate bus
        rz_comp = rz.shapes("A", "met1")[0].center()
        top_bus = cc.shapes("TOP", "met4")[0]
        wiring.via("comp", "met1", "met4", rz_comp.x, rz_comp.y)
        wiring.wire("comp", "met4", rz_comp.x, rz_comp.y, rz_comp.x, top_bus.center().y, SIGNAL)

    @staticmethod
    def _strap(wiring: Wiring, net: str, x: int, lower: kdb.Box, upper: kdb.Box) -> None:
        """Third-metal strap between two second-metal buses."""
        wiring.via(net, "met2", "met3", x, lower.center().y)
        wiring.via(net, "met2", "met3", x, upper.center().y)
        wiring.wire(net, "met3", x, lower.center().y, x, upper.center().y, SIGNAL)

    @staticmethod
    def _up_tracks(wiring: Wiring, buses: list[kdb.Box], crossing: list[int], rail_y: int) -> None:
        """Third-metal straps every 6 um from source buses up to the VDD rail, with a cut on each bus."""
        um = 1000
        left = max(bus.left for bus in buses) + 1 * um
        right = min(bus.right for bus in buses) - 1 * um
        for x in tracks(left, right, 6 * um, crossing, 3 * um, wiring.kit.grid):
            rail_strap(wiring, "VDD", x, buses, rail_y)
