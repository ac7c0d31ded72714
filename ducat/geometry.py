# ============================================================================
# ducat/geometry.py : shapes, pins and devices over klayout.db
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as kdb

from ducat.kits import Kit

__all__ = ["Device", "Drawing", "Element", "contact_row", "to_dbu", "snap_down", "snap_up"]


def to_dbu(kit: Kit, name: str, value_um: float) -> int:
    """Convert a size in um to database units, refusing any value off the grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{name} must be a number in um, got {value_um!r}")
    dbu = round(value_um / kit.dbu_um)
    if abs(dbu * kit.dbu_um - value_um) > 1e-9 or not kit.on_grid(dbu):
        raise ValueError(
            f"{name} = {value_um} um is off the {kit.grid * kit.dbu_um:g} um grid of {kit.name}"
        )
    return dbu


def snap_down(value: int, grid: int) -> int:
    return value // grid * grid


def snap_up(value: int, grid: int) -> int:
    return -((-value) // grid) * grid


def contact_row(start: int, stop: int, size: int, space: int, end: int, grid: int) -> list[int]:
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    count = (stop - start - 2 * end + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} cut fits in {stop - start} with {end} of enclosure")
    span = count * size + (count - 1) * space
    first = start + snap_down((stop - start - span) // 2, grid)
    return [first + index * (size + space) for index in range(count)]


@dataclass(frozen=True)
class Device:
    """One drawn gate finger, as the netlist will name it."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    channel: tuple[int, int, int, int] = (0, 0, 0, 0)

    def moved(self, shift: kdb.Trans, prefix: str = "") -> "Device":
        box = kdb.Box(*self.channel).transformed(shift)
        return replace(self, name=prefix + self.name,
                       channel=(box.left, box.bottom, box.right, box.top))


@dataclass(frozen=True)
class Element:
    """One drawn passive device: its terminals in the model's order and its sizes in um."""

    name: str
    model: str
    nets: tuple[str, ...]
    params: tuple[tuple[str, float], ...]
    area: tuple[int, int, int, int] = (0, 0, 0, 0)

    def moved(self, shift: kdb.Trans, prefix: str = "") -> "Element":
        box = kdb.Box(*self.area).transformed(shift)
        return replace(self, name=prefix + self.name, area=(box.left, box.bottom, box.right, box.top))


# implant, well and marker layers, which grow around the drawn content
GROWN_LAYERS = ("nsdm", "psdm", "npc", "nwell", "hvi", "urpm")


class Drawing:
    """A cell under construction: shapes, labelled pins, ports and devices."""

    def __init__(self, kit: Kit, name: str) -> None:
        self.kit = kit
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = kit.dbu_um
        self.cell = self.layout.create_cell(name)
        self.ports: list[str] = []
        self.pins: dict[str, list[tuple[str, kdb.Box]]] = {}
        self.devices: list[Device | Element] = []
        self.wiring: object = None
        self._index: dict[tuple[str, str], int] = {}

    # layers
    def index(self, layer: str, purpose: str = "drawing") -> int:
        key = (layer, purpose)
        if key not in self._index:
            spec = self.kit.layer(layer)
            datatype = spec.datatype
            if purpose != "drawing":
                label, pin = self.kit.label_datatypes[layer]
                datatype = label if purpose == "label" else pin
            self._index[key] = self.layout.layer(spec.gds_layer, datatype)
        return self._index[key]

    # shapes
    def box(self, layer: str, left: int, bottom: int, right: int, top: int) -> kdb.Box:
        for value in (left, bottom, right, top):
            if not isinstance(value, int) or not self.kit.on_grid(value):
                raise ValueError(f"{layer} edge {value!r} is off the {self.kit.name} grid")
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box ({left}, {bottom}, {right}, {top})")
        shape = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.index(layer)).insert(shape)
        return shape

    def pin(self, net: str, layer: str, shape: kdb.Box, at: kdb.Point | None = None) -> None:
        """Mark a drawn shape as a pin of a port and label it at its centre, or at a point on it."""
        if layer not in self.kit.label_datatypes:
            raise ValueError(f"pins must lie on a routing layer, not {layer}")
        centre = shape.center() if at is None else at
        if not shape.contains(centre):
            raise ValueError(f"label {net} at {centre} lies off its pin {shape}")
        self.cell.shapes(self.index(layer, "pin")).insert(shape)
        label = kdb.Text(net, kdb.Trans(snap_down(centre.x, self.kit.grid), snap_down(centre.y, self.kit.grid)))
        self.cell.shapes(self.index(layer, "label")).insert(label)
        self.pins.setdefault(net, []).append((layer, shape))
        if net not in self.ports:
            self.ports.append(net)

    def add_port(self, net: str) -> None:
        """A port with no pin of its own, such as a body reached through the substrate."""
        if net not in self.ports:
            self.ports.append(net)

    def add_device(self, device: Device | Element) -> None:
        self.devices.append(device)

    # hierarchy
    def place(self, child: "Drawing", x: int, y: int) -> kdb.Instance:
        """Place a finished drawing as a subcell and bring its pins and devices up."""
        instance = self.insert(child, x, y)
        shift = instance.trans
        for net in child.ports:
            for layer, shape in child.pins.get(net, []):
                self.pin(net, layer, shape.transformed(shift))
            self.add_port(net)
        for device in child.devices:
            self.add_device(device.moved(shift, f"{child.name}_"))
        return instance

    def insert(self, child: "Drawing", x: int, y: int) -> kdb.Instance:
        """Place a finished drawing as a subcell that keeps its own pins and devices."""
        if not (self.kit.on_grid(x) and self.kit.on_grid(y)):
            raise ValueError(f"placement ({x}, {y}) of {child.name} is off the {self.kit.name} grid")
        if self.layout.has_cell(child.name):
            raise ValueError(f"{self.name} already holds a cell named {child.name}")
        subcell = self.layout.create_cell(child.name)
        subcell.copy_tree(child.cell)
        return self.cell.insert(kdb.CellInstArray(subcell.cell_index(), kdb.Trans(x, y)))

    # queries
    def region(self, layer: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self) -> kdb.Box:
        return self.cell.bbox()

    def content_box(self) -> kdb.Box:
        """Bounding box of every layer but the implants, wells and marker."""
        box = kdb.Box()
        for name in self.kit.layers:
            if name not in GROWN_LAYERS:
                box += self.region(name).bbox()
        return box

    def move_to_origin(self) -> None:
        """Shift every shape so that the bounding box starts at (0, 0)."""
        corner = self.cell.bbox().p1
        shift = kdb.Trans(-corner.x, -corner.y)
        self.cell.transform(shift)
        self.pins = {
            net: [(layer, shape.transformed(shift)) for layer, shape in shapes]
            for net, shapes in self.pins.items()
        }
        self.devices = [device.moved(shift) for device in self.devices]

    def order_ports(self, order: list[str]) -> None:
        if sorted(order) != sorted(self.ports):
            raise ValueError(f"port order {order} does not match the pins {self.ports}")
        self.ports = list(order)
