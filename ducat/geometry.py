# ============================================================================
# ducat/geometry.py : shapes, pins and devices over klayout.db
# ============================================================================
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from ducat.kits import Kit

__all__ = ["Device", "Drawing", "to_dbu", "snap_down", "snap_up"]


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
        self.devices: list[Device] = []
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

    def pin(self, net: str, layer: str, shape: kdb.Box) -> None:
        """Mark a drawn shape as a pin of a port and label it at its centre."""
        if layer not in self.kit.label_datatypes:
            raise ValueError(f"pins must lie on a routing layer, not {layer}")
        self.cell.shapes(self.index(layer, "pin")).insert(shape)
        centre = shape.center()
        label = kdb.Text(net, kdb.Trans(snap_down(centre.x, self.kit.grid), snap_down(centre.y, self.kit.grid)))
        self.cell.shapes(self.index(layer, "label")).insert(label)
        self.pins.setdefault(net, []).append((layer, shape))
        if net not in self.ports:
            self.ports.append(net)

    def add_device(self, device: Device) -> None:
        self.devices.append(device)

    # queries
    def region(self, layer: str) -> kdb.Region:
        return kdb.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def bbox(self) -> kdb.Box:
        return self.cell.bbox()

    def move_to_origin(self) -> None:
        """Shift every shape so that the bounding box starts at (0, 0)."""
        corner = self.cell.bbox().p1
        shift = kdb.Trans(-corner.x, -corner.y)
        self.cell.transform(shift)
        self.pins = {
            net: [(layer, shape.transformed(shift)) for layer, shape in shapes]
            for net, shapes in self.pins.items()
        }

    def order_ports(self, order: list[str]) -> None:
        if sorted(order) != sorted(self.ports):
            raise ValueError(f"port order {order} does not match the pins {self.ports}")
        self.ports = list(order)
