# ============================================================================
# ducat/views/plot.py : PNG plot of a GDS cell through KLayout
# ============================================================================
from __future__ import annotations

import struct
import zlib
from dataclasses import dataclass
from pathlib import Path

import klayout.lay as lay

from ducat.checks.layout_file import read_top
from ducat.kits import Kit, get_kit

__all__ = ["LayerStyle", "STYLES", "plot_gds"]


@dataclass(frozen=True)
class LayerStyle:
    """Colour (0xRRGGBB), KLayout dither pattern and frame width in pixels."""

    colour: int
    pattern: int
    frame: int = 1


# ----------------------------------------------------------------------------
# Layer styles
# ----------------------------------------------------------------------------
# KLayout's built-in dither patterns
HOLLOW    = 1
DOTS      = 3
LEFT      = 5
RIGHT     = 9
CROSS     = 13

STYLES = {
    "nwell": LayerStyle(0x808080, HOLLOW),
    "diff":  LayerStyle(0x00a000, LEFT),
    "tap":   LayerStyle(0x00a000, CROSS),
    "poly":  LayerStyle(0xe00000, RIGHT),
    "li1":   LayerStyle(0xa05000, DOTS),
    "met1":  LayerStyle(0x0050ff, LEFT),
    "met2":  LayerStyle(0xc000c0, RIGHT),
    "met3":  LayerStyle(0x00a0a0, LEFT),
    "met4":  LayerStyle(0xff8000, RIGHT),
    "met5":  LayerStyle(0x00a0a0, LEFT),
    "met6":  LayerStyle(0xff8000, RIGHT),
    "capm":  LayerStyle(0x404040, HOLLOW, 2),
}

# view settings
BACKGROUND = "#ffffff"
TEXT       = "#000000"
FONT_SIZE  = "3"
MARGIN     = 0.03


def layer_styles(kit: Kit) -> dict[tuple[int, int], LayerStyle]:
    """Style of every plotted (layer, datatype) of the kit, bottom layer first."""
    styles: dict[tuple[int, int], LayerStyle] = {}
    for name, style in STYLES.items():
        if kit.has(name):
            layer = kit.layer(name)
            styles.setdefault((layer.gds_layer, layer.datatype), style)

    # label and pin datatypes, outlined in their metal's colour
    for name, datatypes in kit.label_datatypes.items():
        if name not in STYLES:
            continue
        for datatype in datatypes:
            styles.setdefault((kit.layer(name).gds_layer, datatype), LayerStyle(STYLES[name].colour, HOLLOW))
    return styles


def plot_gds(gds: Path, cell: str, png: Path, kit: str, width_px: int = 900) -> None:
    """Write a PNG of a GDS cell, width_px wide, with its hierarchy fully expanded."""
    styles = layer_styles(get_kit(kit))
    if width_px < 1:
        raise ValueError(f"plot width must be at least 1 px, got {width_px}")
    layout, top = read_top(gds, cell)
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"cell {cell} in {gds} is empty")
    margin = MARGIN * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height_px = max(1, round(width_px * box.height() / box.width()))
    top_index = top.cell_index()

    # Only the top cell's labels are drawn; a block's subcells carry their
    # own port names, which would crowd the plot.
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            texts = [shape for shape in layout.cell(index).shapes(layer).each() if shape.is_text()]
            for shape in texts:
                layout.cell(index).shapes(layer).erase(shape)

    # view
    view = lay.LayoutView()
    for name, value in (("background-color", BACKGROUND), ("text-color", TEXT),
                        ("default-font-size", FONT_SIZE), ("text-visible", "true"),
                        ("grid-visible", "false")):
        view.set_config(name, value)

    # The view takes ownership of the layout and destroys it with itself, so
    # the layout and its cells are not touched after this call.
    view.show_layout(layout, False)
    view.select_cell(top_index, 0)

    # layers, the last drawn on top
    view.clear_layers()
    for (layer, datatype), style in styles.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = style.colour
        node.frame_color = style.colour
        node.dither_pattern = style.pattern
        node.width = style.frame
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Oversampling stays at 1 so that every pixel takes a layer colour
    # unblended, which keeps the palette small.
    pixels = view.get_pixels_with_options(width_px, height_px, 1, 1, 0.0, box)
    command = f"python -m ducat plot {gds} --cell {cell} --out {png} --kit {kit} --width {width_px}"
    png.parent.mkdir(parents=True, exist_ok=True)
    png.write_bytes(palette_png(pixels, f"written by {command}"))


# ----------------------------------------------------------------------------
# Indexed PNG
# ----------------------------------------------------------------------------
def png_chunk(kind: bytes, data: bytes) -> bytes:
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def palette_png(pixels: lay.PixelBuffer, comment: str) -> bytes:
    """An 8-bit indexed PNG of the pixels, colours in the order first met."""
    width, height = pixels.width(), pixels.height()
    colours: dict[int, int] = {}
    rows = bytearray()
    for y in range(height):
        row = [colours.setdefault(pixels.pixel(x, y) & 0xffffff, len(colours)) for x in range(width)]
        if len(colours) > 256:
            raise RuntimeError("the plot holds more than 256 colours")
        rows.append(0)
        rows.extend(row)

    header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
    palette = b"".join(colour.to_bytes(3, "big") for colour in colours)
    text = b"Comment\x00" + comment.encode("latin-1", "replace")
    return (b"\x89PNG\r\n\x1a\n" + png_chunk(b"IHDR", header) + png_chunk(b"PLTE", palette)
            + png_chunk(b"tEXt", text) + png_chunk(b"IDAT", zlib.compress(bytes(rows), 9))
            + png_chunk(b"IEND", b""))
