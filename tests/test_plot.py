# ============================================================================
# tests/test_plot.py : KLayout PNG plot of a GDS cell
# ============================================================================
from __future__ import annotations

import struct
from pathlib import Path

import klayout.db as kdb
import pytest

from ducat.cli import main
from ducat.views import plot_gds
from ducat.views.plot import STYLES

MAGIC      = b"\x89PNG\r\n\x1a\n"
SIZE_BOUND = 150_000
INDEXED    = 3


def chunks(png: Path) -> dict[bytes, bytes]:
    data = png.read_bytes()
    assert data.startswith(MAGIC)
    found: dict[bytes, bytes] = {}
    position = len(MAGIC)
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        found[kind] = found.get(kind, b"") + data[position + 8:position + 8 + length]
        position += 12 + length
    return found


def image_size(png: Path) -> tuple[int, int]:
    return struct.unpack(">II", chunks(png)[b"IHDR"][:8])


def palette(png: Path) -> set[int]:
    colours = chunks(png)[b"PLTE"]
    return {int.from_bytes(colours[start:start + 3], "big") for start in range(0, len(colours), 3)}


def plot_command(gds: Path, cell: str, png: Path, *extra: str) -> list[str]:
    return ["plot", str(gds), "--cell", cell, "--out", str(png), *extra]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def test_pair_plot(views, tmp_path):
    png = tmp_path / "pair_n.png"
    plot_gds(views / "gds" / "pair_n.gds", "pair_n", png, "sky130")
    header = chunks(png)[b"IHDR"]
    assert image_size(png) == (900, 1125)
    assert header[9] == INDEXED
    assert png.stat().st_size < SIZE_BOUND

    # black labels on white, and the metals of the pair
    colours = palette(png)
    assert {0x000000, 0xffffff} <= colours
    assert {STYLES[name].colour for name in ("diff", "poly", "met1", "met2")} <= colours


def test_asked_width(views, tmp_path):
    png = tmp_path / "rz.png"
    assert main(plot_command(views / "gds" / "rz.gds", "rz", png, "--width", "400")) == 0
    assert image_size(png)[0] == 400
    assert b"python -m ducat plot" in chunks(png)[b"tEXt"]


def test_narrowest_width(views, tmp_path):
    png = tmp_path / "rz.png"
    plot_gds(views / "gds" / "rz.gds", "rz", png, "sky130", width_px=1)
    assert image_size(png) == (1, 1)


def test_sg13g2_mim_plates(kit_views, tmp_path):
    png = tmp_path / "cc_array.png"
    plot_gds(kit_views("sg13g2") / "gds" / "cc_array.gds", "cc_array", png, "sg13g2", width_px=300)
    assert {STYLES[name].colour for name in ("met5", "met6", "capm")} <= palette(png)


# ----------------------------------------------------------------------------
# Unusable inputs
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path, capsys):
    gds = tmp_path / "absent.gds"
    assert main(plot_command(gds, "rz", tmp_path / "rz.png")) == 2
    assert capsys.readouterr().err == f"ducat: no file {gds}\n"
    assert not (tmp_path / "rz.png").exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    assert main(plot_command(gds, "rz", tmp_path / "rz.png")) == 2
    assert capsys.readouterr().err.startswith(f"ducat: cannot read {gds}: ")


def test_missing_cell_fails(views, tmp_path, capsys):
    gds = views / "gds" / "rz.gds"
    assert main(plot_command(gds, "rz_x", tmp_path / "rz.png")) == 2
    assert capsys.readouterr().err == f"ducat: no cell rz_x in {gds}\n"


def test_empty_cell_fails(tmp_path, capsys):
    layout = kdb.Layout()
    layout.create_cell("blank")
    gds = tmp_path / "blank.gds"
    layout.write(str(gds))
    assert main(plot_command(gds, "blank", tmp_path / "blank.png")) == 2
    assert capsys.readouterr().err == f"ducat: cell blank in {gds} is empty\n"


def test_zero_width_fails(views, tmp_path, capsys):
    assert main(plot_command(views / "gds" / "rz.gds", "rz", tmp_path / "rz.png", "--width", "0")) == 2
    assert capsys.readouterr().err == "ducat: plot width must be at least 1 px, got 0\n"


def test_unknown_kit_fails(views, tmp_path, capsys):
    with pytest.raises(ValueError, match="nokit"):
        plot_gds(views / "gds" / "rz.gds", "rz", tmp_path / "rz.png", "nokit")
    assert main(plot_command(views / "gds" / "rz.gds", "rz", tmp_path / "rz.png", "--kit", "nokit")) == 2
    assert capsys.readouterr().err.startswith("ducat: kit 'nokit' is unknown")
    assert not (tmp_path / "rz.png").exists()
