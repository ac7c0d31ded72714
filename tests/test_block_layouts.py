# ============================================================================
# tests/test_block_layouts.py : ota and bias_master floorplans on SKY130
# ============================================================================
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import pytest

from ducat.blocks import BiasMaster, Ota
from ducat.checks import check_guard_ring
from ducat.blocks.floorplan import tracks
from ducat.emit import lef_text, write_gds
from ducat.geometry import Drawing
from ducat.routing import Segment
from ducat.sizing.design import Design, Size, load_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = load_design(ROOT / "designs" / "ota_sky130.toml")
PORTS = ["INP", "INN", "OUT", "VBIAS", "VDD", "VSS"]
PAIR = "ota_pair"

# greatest length difference of the first-stage output straps, in nm
STRAP_SKEW = 2000


def draw_ota(design: Design = DESIGN) -> Drawing:
    return Ota(kit="sky130", design=design).draw()


@pytest.fixture(scope="module")
def ota() -> Drawing:
    return draw_ota()


@pytest.fixture(scope="module")
def bias() -> Drawing:
    return BiasMaster(kit="sky130", design=DESIGN).draw()


@pytest.fixture(scope="module")
def ota_gds(ota: Drawing, tmp_path_factory: pytest.TempPathFactory) -> Path:
    path = tmp_path_factory.mktemp("block_layouts") / "ota.gds"
    write_gds(ota, path)
    return path


def instances(drawing: Drawing) -> dict[str, kdb.Box]:
    return {instance.cell.name: instance.bbox() for instance in drawing.cell.each_inst()}


def segments(drawing: Drawing, net: str, layer: str) -> list[Segment]:
    return [segment for segment in drawing.wiring.segments if segment.net == net and segment.layer == layer]


def rail(drawing: Drawing, net: str, layer: str) -> kdb.Box:
    """The one wire of a net that runs across the whole cell."""
    width = drawing.bbox().width()
    found = [segment.box for segment in segments(drawing, net, layer)
             if segment.box.left == 0 and segment.box.right == width]
    assert len(found) == 1, f"{drawing.name}: {len(found)} {layer} wires of {net} span the cell"
    return found[0]


def strap(drawing: Drawing, net: str) -> Segment:
    """Third-metal wire of a net from inside the pair up into the load."""
    boxes = instances(drawing)
    pair, load = boxes[PAIR], boxes["ota_load"]
    found = [segment for segment in segments(drawing, net, "met3")
             if pair.bottom < segment.box.bottom < pair.top and load.bottom < segment.box.top < load.top]
    assert len(found) == 1, f"{len(found)} met3 straps of {net} between pair and load"
    return found[0]


# ----------------------------------------------------------------------------
# Ports and pins
# ----------------------------------------------------------------------------
def test_ports_in_order_with_pins_on_metal(ota, bias):
    metals = set(ota.kit.routing_rules().metals)
    for drawing, ports in ((ota, PORTS), (bias, ["VBIAS", "VSS"])):
        assert drawing.ports == ports
        for port in ports:
            layers = {layer for layer, _ in drawing.pins.get(port, [])}
            assert layers and layers <= metals, f"{drawing.name} {port} pins on {layers}"


def test_gds_labels_are_the_ports(ota, ota_gds):
    layout = kdb.Layout()
    layout.read(str(ota_gds))
    top = layout.cell("ota")
    labels = set()
    for layer in ota.kit.routing_rules().metals:
        index = layout.find_layer(ota.kit.layer(layer).gds_layer, ota.kit.label_datatypes[layer][0])
        if index is not None:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    assert labels == set(PORTS)


@pytest.mark.parametrize("net", ["INP", "INN", "OUT"])
def test_signal_pins_on_bottom_edge(ota, net):
    assert ota.bbox().bottom == 0
    assert [box for layer, box in ota.pins[net] if layer == "met3" and box.bottom == 0]


# ----------------------------------------------------------------------------
# Outline and rails
# ----------------------------------------------------------------------------
def test_cells_start_at_origin(ota, bias):
    assert ota.bbox().p1 == kdb.Point(0, 0)
    assert bias.bbox().p1 == kdb.Point(0, 0)


def test_supply_rails_at_bottom_and_top(ota, bias):
    assert rail(ota, "VSS", "met1").bottom == 0
    assert rail(bias, "VSS", "met1").bottom == 0
    assert rail(ota, "VDD", "met1").top == ota.bbox().top


@pytest.mark.parametrize("net, layer", [("VSS", "met1"), ("VBIAS", "met2")])
def test_rails_abut(ota, bias, net, layer):
    ours, master = rail(ota, net, layer), rail(bias, net, layer)
    assert (ours.bottom, ours.top) == (master.bottom, master.top)


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
def test_pair_core_inside_ring(ota):
    pair = ota.layout.cell(PAIR)
    cores = [instance for instance in pair.each_inst() if instance.cell.name == f"{PAIR}_core"]
    assert len(cores) == 1
    ring = kdb.Region(pair.shapes(ota.index("tap"))).merged()
    assert ring.count() == 1
    polygon = next(iter(ring.each()))
    assert polygon.holes() == 1
    opening = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert cores[0].bbox().inside(opening)


def test_no_instance_overlaps_pair(ota):
    boxes = instances(ota)
    pair = boxes.pop(PAIR)
    assert {"ota_tail_sink", "ota_load", "ota_driver", "ota_cc", "ota_rz"} <= set(boxes)
    assert [name for name, box in boxes.items() if box.overlaps(pair)] == []
    assert not boxes["ota_cc"].overlaps(pair)


def test_comp_and_out_clear_of_pair(ota):
    pair = instances(ota)[PAIR]
    wires = [segment for segment in ota.wiring.segments if segment.net in ("comp", "OUT")]
    assert {segment.net for segment in wires} == {"comp", "OUT"}
    assert [(segment.net, segment.layer, segment.box) for segment in wires if segment.box.overlaps(pair)] == []


def test_first_stage_outputs_matched(ota):
    pair = instances(ota)[PAIR]
    mirror, first = strap(ota, "mirror"), strap(ota, "first")
    lengths = f"mirror {mirror.length()} nm, first {first.length()} nm"
    assert mirror.box.right <= pair.center().x <= first.box.left, lengths
    assert mirror.box.left + first.box.right == pair.left + pair.right, lengths
    assert mirror.box.right + first.box.left == pair.left + pair.right, lengths
    assert mirror.width() == first.width(), lengths
    assert abs(mirror.length() - first.length()) < STRAP_SKEW, lengths


def test_guard_ring_around_pair(ota_gds):
    result = check_guard_ring(ota_gds, "ota", f"{PAIR}_core", "VSS")
    assert result.passed, result.line()


# ----------------------------------------------------------------------------
# Design variants
# ----------------------------------------------------------------------------
# The OUT trunk drops from the driver's drain to the sink's drain, so a tail
# and sink array that ends short of the driver is refused.
@pytest.mark.parametrize("design", [DESIGN.with_sink_units(9), DESIGN.with_size("pair", Size(300.0, 2.0))],
                         ids=["sink_units_9", "pair_300um"])
def test_short_sink_array_is_refused(design):
    with pytest.raises(ValueError, match="does not reach below the driver for OUT"):
        draw_ota(design)


@pytest.mark.parametrize("design", [DESIGN.with_sink_units(10), DESIGN.with_cc_units(6),
                                    DESIGN.with_sink_units(11)],
                         ids=["sink_units_10", "cc_halved", "sink_narrowed"])
def test_variant_draws(design):
    drawing = draw_ota(design)
    assert drawing.ports == PORTS
    assert drawing.bbox().p1 == kdb.Point(0, 0)


# ----------------------------------------------------------------------------
# LEF pin uses
# ----------------------------------------------------------------------------
def test_lef_gives_supplies_their_use():
    ota = Ota(kit="sky130", design=DESIGN)
    text = lef_text(draw_ota(DESIGN), ota.pin_uses())
    for net, use in (("VDD", "POWER"), ("VSS", "GROUND"), ("OUT", "ANALOG")):
        pin = text.split(f"  PIN {net}\n")[1].split(f"  END {net}")[0]
        assert f"USE {use} ;" in pin


@pytest.mark.parametrize("uses, message", [({"VCC": "POWER"}, "no port VCC"),
                                           ({"VDD": "SUPPLY"}, "not a LEF pin use")])
def test_lef_refuses_a_garbled_use(uses, message):
    with pytest.raises(ValueError, match=message):
        lef_text(draw_ota(DESIGN), uses)


# Both ends of the tail and sink array keep a VBIAS strap beside the OUT
# strap, which crosses the array, and VSS reaches the sources beyond both
# and every 6 um between them, but for the middle 10 um that the inputs
# and the tail strap take.
def test_tail_sink_is_strapped_across():
    drawing = draw_ota(DESIGN)
    vbias = segments(drawing, "VBIAS", "met3")
    assert len(vbias) == 2
    xs = sorted(segment.box.center().x for segment in segments(drawing, "VSS", "met3"))
    span = [segment.box for segment in segments(drawing, "VBIAS", "met3")]
    assert xs[0] < min(box.left for box in span) and xs[-1] > max(box.right for box in span)
    gaps = sorted(right - left for left, right in zip(xs, xs[1:]))
    assert gaps[-1] <= 6000 + 10000 and gaps[-2] <= 6000 + 2 * 2000, xs


# ----------------------------------------------------------------------------
# Strap tracks
# ----------------------------------------------------------------------------
def test_tracks_keep_pitch_and_clearance():
    found = tracks(0, 20000, 6000, [12000], 2000, 5)
    assert found == [0, 6000, 14000, 20000]
    assert all(abs(x - 12000) >= 2000 for x in found)


def test_tracks_on_a_taken_start_move_right():
    assert tracks(0, 5000, 6000, [0], 2000, 5)[0] == 2000
