# ============================================================================
# ducat/primitives/mos_array.py : row of MOS fingers with shared diffusion
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

from ducat.geometry import Device, Drawing, snap_down, to_dbu
from ducat.kits import Kit, get_kit

__all__ = ["MosArray", "contact_row"]

BUS_HEIGHT = 400
BUS_SPACE = 300
BUS_CLEARANCE = 700


def contact_row(start: int, stop: int, size: int, space: int, end: int, grid: int) -> list[int]:
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    count = (stop - start - 2 * end + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} cut fits in {stop - start} with {end} of enclosure")
    span = count * size + (count - 1) * space
    first = start + snap_down((stop - start - span) // 2, grid)
    return [first + index * (size + space) for index in range(count)]


@dataclass(frozen=True)
class MosArray:
    """One diffusion row: finger j sits between strips j and j + 1.

    Every strip and every gate is routed on first metal to a second-metal bus
    of its net above the row.  A body tap ring surrounds the whole array.
    """

    kit: str
    name: str
    polarity: str
    w: float
    l: float
    gates: tuple[str, ...]
    strips: tuple[str, ...]
    source: str = "S"
    body: str = "B"

    def __post_init__(self) -> None:
        kit = get_kit(self.kit)
        if self.polarity not in ("n", "p"):
            raise ValueError(f"polarity must be 'n' or 'p', got {self.polarity!r}")
        w = to_dbu(kit, "w", self.w)
        l = to_dbu(kit, "l", self.l)
        if w < kit.rules.min_w:
            raise ValueError(f"w = {self.w} um is under the {kit.name} minimum of {kit.rules.min_w * kit.dbu_um:g} um")
        if l < kit.rules.min_l:
            raise ValueError(f"l = {self.l} um is under the {kit.name} minimum of {kit.rules.min_l * kit.dbu_um:g} um")
        if not self.gates:
            raise ValueError("gates must name at least one finger")
        if len(self.strips) != len(self.gates) + 1:
            raise ValueError(f"strips must hold one more net than gates ({len(self.gates) + 1}), got {len(self.strips)}")
        for net in (*self.gates, *self.strips, self.source, self.body):
            if not isinstance(net, str) or not net.isidentifier():
                raise ValueError(f"net name {net!r} is not a plain identifier")
        if self.body in (*self.gates, *self.strips):
            raise ValueError(f"body net {self.body!r} must not be a gate or strip net")

    # nets
    def buses(self) -> list[str]:
        """Bus nets from the row upward: gates, then drains, then the source."""
        order: list[str] = []
        for net in (*self.gates, *self.strips):
            if net not in order and net != self.source:
                order.append(net)
        if self.source in (*self.gates, *self.strips):
            order.append(self.source)
        return order

    # drawing
    def draw(self) -> Drawing:
        kit = get_kit(self.kit)
        drawing = Drawing(kit, self.name)
        self._draw_row(kit, drawing)
        drawing.move_to_origin()
        drawing.order_ports([*self.buses(), self.body])
        return drawing

    def _draw_row(self, kit: Kit, drawing: Drawing) -> None:
        rules = kit.rules
        grid = kit.grid
        width = to_dbu(kit, "w", self.w)
        length = to_dbu(kit, "l", self.l)
        strip = rules.contact + 2 * rules.contact_to_gate
        pitch = length + strip
        model = kit.device(self.polarity)

        # strip and gate positions
        strip_left: list[int] = []
        x = 0
        for index in range(len(self.strips)):
            strip_left.append(x)
            x += pitch
        row_right = strip_left[-1] + strip
        gate_left = [strip_left[index] + strip for index in range(len(self.gates))]

        # diffusion and implant
        drawing.box("diff", 0, 0, row_right, width)
        implant = "nsdm" if self.polarity == "n" else "psdm"
        enclosure = rules.implant_enclosure
        drawing.box(implant, -enclosure, -enclosure, row_right + enclosure, width + enclosure)

        # gate band above the row
        bar_bottom = width + rules.poly_to_diff
        poly_cut_bottom = bar_bottom + rules.contact_poly_end
        poly_cut_top = poly_cut_bottom + rules.contact
        bar_top = poly_cut_top + rules.contact_poly_end
        gate_centre = [left + snap_down(length // 2, grid) for left in gate_left]

        runs: list[tuple[int, int]] = []
        for index, net in enumerate(self.gates):
            if runs and self.gates[runs[-1][0]] == net:
                runs[-1] = (runs[-1][0], index)
            else:
                runs.append((index, index))

        half_cut = rules.contact // 2
        for first, last in runs:
            drawing.box("poly", gate_left[first], bar_bottom, gate_left[last] + length, bar_top)
            drawing.box("li1", gate_centre[first] - half_cut - rules.li_end, poly_cut_bottom,
                        gate_centre[last] + half_cut + rules.li_end, poly_cut_top)
        for index in range(len(self.gates)):
            drawing.box("poly", gate_left[index], -rules.poly_endcap, gate_left[index] + length, bar_bottom)
            centre = gate_centre[index]
            drawing.box("licon", centre - half_cut, poly_cut_bottom, centre + half_cut, poly_cut_top)
            drawing.box("mcon", centre - half_cut, poly_cut_bottom, centre + half_cut, poly_cut_top)
        drawing.box("npc", gate_centre[0] - half_cut - rules.poly_contact_implant,
                    poly_cut_bottom - rules.poly_contact_implant,
                    gate_centre[-1] + half_cut + rules.poly_contact_implant,
                    poly_cut_top + rules.poly_contact_implant)

        # strip contacts
        cuts = contact_row(0, width, rules.contact, rules.contact_space, rules.contact_diff_end, grid)
        li_bottom = cuts[0] - rules.li_end
        li_top = cuts[-1] + rules.contact + rules.li_end
        mcons = contact_row(li_bottom, li_top, rules.mcon, rules.mcon_space, rules.m1_mcon_end, grid)
        strip_centre = [left + strip // 2 for left in strip_left]
        for centre in strip_centre:
            for y in cuts:
                drawing.box("licon", centre - half_cut, y, centre + half_cut, y + rules.contact)
            drawing.box("li1", centre - half_cut, li_bottom, centre + half_cut, li_top)
            for y in mcons:
                drawing.box("mcon", centre - half_cut, y, centre + half_cut, y + rules.mcon)

        # first-metal risers to the buses
        buses = self.buses()
        bus_bottom = {net: bar_top + BUS_CLEARANCE + index * (BUS_HEIGHT + BUS_SPACE)
                      for index, net in enumerate(buses)}
        riser_half = rules.mcon // 2 + rules.m1_mcon_enclosure
        pad_half = rules.via // 2 + rules.via_enclosure
        risers: list[tuple[int, str, int]] = []
        for centre, net in zip(strip_centre, self.strips):
            risers.append((centre, net, mcons[0] - rules.m1_mcon_end))
        for centre, net in zip(gate_centre, self.gates):
            risers.append((centre, net, poly_cut_bottom - rules.m1_mcon_end))
        risers.sort()

        via_offset = (BUS_HEIGHT - rules.via) // 2
        pads: list[tuple[int, str]] = []
        for centre, net, bottom in risers:
            via_bottom = bus_bottom[net] + via_offset
            via_top = via_bottom + rules.via
            drawing.box("met1", centre - riser_half, bottom, centre + riser_half, via_top + rules.via_end)
            drawing.box("met1", centre - pad_half, via_bottom - rules.via_end, centre + pad_half, via_top + rules.via_end)
            drawing.box("via", centre - rules.via // 2, via_bottom, centre + rules.via // 2, via_top)
            pads.append((centre, net))

        # Neighbouring pads on one bus are joined, because at the shortest
        # gate their gap falls under the first-metal spacing.
        for (left, net), (right, other) in zip(pads, pads[1:]):
            if net == other:
                via_bottom = bus_bottom[net] + via_offset
                drawing.box("met1", left, via_bottom - rules.via_end, right, via_bottom + rules.via + rules.via_end)

        bus_left = risers[0][0] - pad_half - rules.via_end
        bus_right = risers[-1][0] + pad_half + rules.via_end
        for net in buses:
            shape = drawing.box("met2", bus_left, bus_bottom[net], bus_right, bus_bottom[net] + BUS_HEIGHT)
            drawing.pin(net, "met2", shape)

        # devices
        for index, gate in enumerate(self.gates):
            left, right = self.strips[index], self.strips[index + 1]
            drain, source = (right, left) if left == self.source else (left, right)
            drawing.add_device(Device(f"M{index}", model, drain, gate, source, self.body, width, length))

        # body ring
        content_top = bus_bottom[buses[-1]] + BUS_HEIGHT
        self._draw_ring(kit, drawing, min(0, bus_left), -rules.poly_endcap, max(row_right, bus_right), content_top)

    def _draw_ring(self, kit: Kit, drawing: Drawing, left: int, bottom: int, right: int, top: int) -> None:
        rules = kit.rules
        grid = kit.grid
        band = rules.contact + 2 * rules.contact_tap_end
        inner = (left - rules.tap_to_diff, bottom - rules.tap_to_diff,
                 right + rules.tap_to_diff, top + rules.tap_to_diff)
        outer = (inner[0] - band, inner[1] - band, inner[2] + band, inner[3] + band)
        sides = [
            (outer[0], outer[1], outer[2], inner[1]),
            (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]),
            (inner[2], inner[1], outer[2], inner[3]),
        ]

        # tap, contacts and straps
        for side in sides:
            drawing.box("tap", *side)
            drawing.box("li1", *side)
            shape = drawing.box("met1", *side)
            drawing.pin(self.body, "met1", shape)
        for cut, cut_space, end, layer in (
            (rules.contact, rules.contact_space, rules.contact_tap_end, "licon"),
            (rules.mcon, rules.mcon_space, rules.m1_mcon_end, "mcon"),
        ):
            offset = (band - cut) // 2
            for x in contact_row(outer[0], outer[2], cut, cut_space, end, grid):
                drawing.box(layer, x, outer[1] + offset, x + cut, outer[1] + offset + cut)
                drawing.box(layer, x, inner[3] + offset, x + cut, inner[3] + offset + cut)
            for y in contact_row(inner[1], inner[3], cut, cut_space, cut_space, grid):
                drawing.box(layer, outer[0] + offset, y, outer[0] + offset + cut, y + cut)
                drawing.box(layer, inner[2] + offset, y, inner[2] + offset + cut, y + cut)

        # implant, well and thick-oxide marker
        implant = "psdm" if self.polarity == "n" else "nsdm"
        grow = rules.implant_enclosure
        for side in sides:
            drawing.box(implant, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)
        margin = rules.well_enclosure
        if self.polarity == "p":
            drawing.box("nwell", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
        margin = rules.marker_enclosure
        drawing.box("hvi", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
