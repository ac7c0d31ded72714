# ============================================================================
# tests/test_resistor.py : poly resistor bounds, drawing rules and value
# ============================================================================
from __future__ import annotations

import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

import ducat.cells
import ducat.cli
from bench import ROOT, figures, finish, header, start
from ducat.emit import subckt_text
from ducat.geometry import Element
from ducat.kits import get_kit
from ducat.primitives import PolyResistor
from ducat.sizing.passives import PassiveCorner, poly_resistance, rppd_parameters

KIT = get_kit("sky130")
BASE = dict(kit="sky130", name="r", width=0.69, length=2.0, segments=2, dummies=1)
RPPD = dict(kit="sg13g2", name="r", width=1.0, length=2.0, segments=2, dummies=1)
WIDTHS = "(0.35, 0.69, 1.41, 2.85, 5.73 um)"

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
# field, value just inside
ACCEPTED = [
    ("width",    0.35),
    ("width",    0.69),
    ("width",    1.41),
    ("width",    2.85),
    ("width",    5.73),
    ("length",   0.5),
    ("length",   2.005),
    ("segments", 1),
    ("segments", 5),
    ("dummies",  0),
    ("dummies",  2),
]


@pytest.mark.parametrize("field, value", ACCEPTED,
                         ids=[f"{field}={value!r}" for field, value in ACCEPTED])
def test_value_inside_bound_is_drawn(field, value):
    cell = PolyResistor(**{**BASE, field: value})
    drawing = cell.draw()
    width = round(cell.width / KIT.dbu_um)
    elements = [device for device in drawing.devices if isinstance(device, Element)]
    assert len(elements) == cell.segments + 2 * cell.dummies
    assert {element.model for element in elements} == {KIT.poly_resistor(width)}
    assert {element.params for element in elements} == {(("l", cell.length),)}


# ----------------------------------------------------------------------------
# Netlist of the drawing
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("base", [BASE, RPPD], ids=["sky130", "sg13g2"])
def test_segments_form_one_series_path(base):
    drawing = PolyResistor(**{**base, "segments": 4}).draw()
    active = [device for device in drawing.devices if device.nets != ("SUB", "SUB", "SUB")]
    assert [device.nets for device in active] == [
        ("A", "J1", "SUB"), ("J1", "J2", "SUB"), ("J2", "J3", "SUB"), ("J3", "B", "SUB")]
    assert drawing.ports == ["A", "B", "SUB"]
    assert {net: {layer for layer, _ in shapes} for net, shapes in drawing.pins.items()} == {
        "A": {"met1"}, "B": {"met1"}, "SUB": {"met1"}}


@pytest.mark.parametrize("base", [BASE, RPPD], ids=["sky130", "sg13g2"])
@pytest.mark.parametrize("segments, end", [(1, "top"), (2, "bottom"), (3, "top"), (4, "bottom")])
def test_b_sits_on_the_free_head(base, segments, end):
    drawing = PolyResistor(**{**base, "segments": segments}).draw()
    (_, a), = drawing.pins["A"]
    (_, b), = drawing.pins["B"]
    assert (b.bottom > a.top) == (end == "top")


# ----------------------------------------------------------------------------
# Drawing rules of the resistor layers
# ----------------------------------------------------------------------------
# Rule values in nm, taken from the decks and not from the kit's table.
# The rpm.* rules are run by the sign-off deck on rpm only, so they are held
# here on urpm.
POLY_SPACE      = 480   # poly.9
HEAD            = 2080  # Magic's xpc extension of 2.16 um, 0.08 of it under poly.res
SLOT            = (190, 2000)  # licon.1b, licon.1c
SLOT_END_SPACE  = 350   # licon.2b
SLOT_SIDE_SPACE = 510   # licon.2c
SLOT_TO_LICON   = 510   # licon.2d
SLOT_ENCLOSURE  = 80    # licon.8a, li.5
URPM_ENCLOSURE  = 200   # rpm.3
URPM_WIDTH      = 1270  # urpm.1a
PSDM_ENCLOSURE  = 110   # rpm.4
NPC_ENCLOSURE   = 95    # rpm.5

RULE_CASES = [
    PolyResistor(kit="sky130", name=f"r{index}", width=width, length=length, segments=segments, dummies=dummies)
    for index, (width, length, segments, dummies) in enumerate([
        (0.35, 0.5,    1, 0),
        (0.69, 2.0,    3, 1),
        (1.41, 16.975, 4, 1),
        (2.85, 5.55,   1, 1),
        (5.73, 3.0,    2, 2),
    ])
]


def rule_regions(cell: PolyResistor) -> dict[str, kdb.Region]:
    drawing = cell.draw()
    layers = ("poly", "polyres", "licon", "li1", "urpm", "psdm", "npc", "tap")
    return {name: drawing.region(name).merged() for name in layers}


@pytest.fixture(scope="module", params=RULE_CASES, ids=lambda cell: f"{cell.width}x{cell.length}x{cell.segments}")
def drawn(request) -> tuple[PolyResistor, dict[str, kdb.Region]]:
    return request.param, rule_regions(request.param)


def test_bodies_are_straight(drawn):
    cell, regions = drawn
    bodies = regions["poly"] & regions["polyres"]
    width = round(cell.width / KIT.dbu_um)
    length = round(cell.length / KIT.dbu_um)
    assert bodies.count() == cell.segments + 2 * cell.dummies
    for body in bodies.each():
        assert body.is_box(), body
        assert (body.bbox().width(), body.bbox().height()) == (width, length)


def test_heads_reach_past_the_marker(drawn):
    cell, regions = drawn
    heads = regions["poly"] - regions["polyres"]
    assert heads.count() == 2 * (cell.segments + 2 * cell.dummies)
    assert {head.bbox().height() for head in heads.each()} == {HEAD}


def test_contact_slots(drawn):
    _, regions = drawn
    slots = regions["licon"] & regions["poly"]
    assert {(slot.bbox().width(), slot.bbox().height()) for slot in slots.each()} == {SLOT}
    assert slots.space_check(SLOT_END_SPACE).is_empty()
    assert slots.edges().with_length(SLOT[1], False).space_check(SLOT_SIDE_SPACE).is_empty()
    tap_contacts = regions["licon"] - regions["poly"]
    assert slots.separation_check(tap_contacts, SLOT_TO_LICON).is_empty()
    assert regions["poly"].enclosing_check(slots, SLOT_ENCLOSURE).is_empty()
    assert regions["li1"].enclosing_check(slots, SLOT_ENCLOSURE).is_empty()


def test_layers_around_the_poly(drawn):
    _, regions = drawn
    poly = regions["poly"]
    for layer, enclosure in (("urpm", URPM_ENCLOSURE), ("psdm", PSDM_ENCLOSURE), ("npc", NPC_ENCLOSURE)):
        assert (poly - regions[layer]).is_empty(), layer
        assert regions[layer].enclosing_check(poly, enclosure).is_empty(), layer
    assert regions["urpm"].width_check(URPM_WIDTH).is_empty()
    assert ((poly & regions["urpm"]).edges() - poly.edges()).is_empty()         # rpm.8


def test_spacing_of_strips_and_tap(drawn):
    _, regions = drawn
    assert regions["poly"].space_check(POLY_SPACE).is_empty()
    assert regions["poly"].separation_check(regions["tap"], POLY_SPACE).is_empty()


# ----------------------------------------------------------------------------
# Resistance in ngspice against the model's formula
# ----------------------------------------------------------------------------
DECK = ROOT / "benches" / "prims" / "res.sp"
CELLS = {"rz": "r_rz_ohm", "r_series": "r_series_ohm"}


def model_resistance(cell: PolyResistor, temp: float) -> float:
    """A to B of the model's segments at temp, without wiring."""
    return poly_resistance("sky130", cell.width, cell.length, cell.segments, PassiveCorner(temp=temp))


def cell_named(name: str) -> PolyResistor:
    return next(cell for cell in ducat.cells.test_cells("sky130") if cell.name == name)


@pytest.fixture(scope="module")
def simulated(views: Path, tmp_path_factory: pytest.TempPathFactory) -> dict[float, dict[str, float]]:
    files = [views / "spice" / f"{name}.spice" for name in CELLS] + [DECK]
    started = {}
    for temp in (25, 27, 52):
        lines = [line if not line.startswith(".temp") else f".temp {temp}" for line in header(f"resistor at {temp} C")]
        text = "\n".join([*lines, *(f".include {path.name}" for path in files), ".end", ""])
        started[temp] = start(tmp_path_factory.mktemp(f"resistor_{temp}"), text, files)
    runs: dict[float, subprocess.CompletedProcess] = finish(started)
    return {temp: figures(run, tuple(CELLS.values())) for temp, run in runs.items()}


@pytest.mark.parametrize("name", CELLS)
def test_resistance_at_tnom_matches_model(simulated, name):
    # At the model's tnom no temperature term acts, so the figure tests the
    # drawn w and l as the model reads them.
    expected = model_resistance(cell_named(name), 25)
    assert simulated[25][CELLS[name]] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("name, nominal", [("rz", 4.0e3), ("r_series", 100.0e3)])
def test_resistance_at_27c(simulated, name, nominal):
    expected = model_resistance(cell_named(name), 27)
    assert expected == pytest.approx(nominal, rel=5e-3)
    assert simulated[27][CELLS[name]] == pytest.approx(expected, rel=1e-2)


@pytest.mark.xfail(strict=True, reason="ngspice drops the tc1 and tc2 of the resbody model, because "
                                       "the body's value depends on node voltages")
@pytest.mark.parametrize("name", CELLS)
def test_temperature_coefficient(simulated, name):
    cell = cell_named(name)
    expected = (model_resistance(cell, 52) / model_resistance(cell, 27) - 1) / 25
    found = (simulated[52][CELLS[name]] / simulated[27][CELLS[name]] - 1) / 25
    assert found == pytest.approx(expected, rel=0.1)


# ============================================================================
# SG13G2: rppd in straight segments
# ============================================================================
RPPD_KIT = get_kit("sg13g2")

# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------
# field, value just inside
RPPD_ACCEPTED = [
    ("width",    0.5),
    ("width",    0.505),
    ("width",    1000.0),
    ("length",   0.5),
    ("length",   2.005),
    ("segments", 1),
    ("segments", 5),
    ("dummies",  0),
    ("dummies",  2),
]


@pytest.mark.parametrize("field, value", RPPD_ACCEPTED,
                         ids=[f"{field}={value!r}" for field, value in RPPD_ACCEPTED])
def test_rppd_inside_bound_is_drawn(field, value):
    cell = PolyResistor(**{**RPPD, field: value})
    drawing = cell.draw()
    elements = [device for device in drawing.devices if isinstance(device, Element)]
    assert len(elements) == cell.segments + 2 * cell.dummies
    assert {element.model for element in elements} == {"rppd"}
    assert {element.params for element in elements} == {(("w", cell.width), ("l", cell.length))}


# width in nm, refused or not
RPPD_WIDTHS = [(495, True), (500, False), (502, True), (1000000, False), (1000005, True)]


@pytest.mark.parametrize("width, refused", RPPD_WIDTHS, ids=[str(width) for width, _ in RPPD_WIDTHS])
def test_rppd_model_takes_the_width_range(width, refused):
    if refused:
        with pytest.raises(ValueError, match=rf"sg13g2 has no poly resistor of width {width / 1000:g} um"):
            RPPD_KIT.poly_resistor(width)
    else:
        assert RPPD_KIT.poly_resistor(width) == "rppd"


# ----------------------------------------------------------------------------
# Netlist of the drawing
# ----------------------------------------------------------------------------
def test_rppd_line_carries_w_and_l_in_metres():
    drawing = PolyResistor(**{**RPPD, "width": 2.345, "length": 24.055, "segments": 1, "dummies": 0}).draw()
    assert "XR0 A B SUB rppd w=2.345u l=24.055u\n" in subckt_text(drawing, "test")


# ----------------------------------------------------------------------------
# Drawing rules of the resistor layers
# ----------------------------------------------------------------------------
# Rule values in nm from the SG13G2 Layout Rules, not from the kit's table.
GATPOLY_SPACE     = 180   # Gat.b
RPPD_HEAD         = 430   # Rppd.c + Cnt.a + Cnt.d
CONT              = 160   # Cnt.a
CONT_SPACE        = 180   # Cnt.b
CONT_ENCLOSURE    = 70    # Cnt.d
METAL1_ENDCAP     = 50    # M1.c1
METAL1_SPACE      = 180   # M1.b
METAL1_AREA       = 90000 # M1.d, in nm2
SALBLOCK_TO_CONT  = 200   # Rppd.c, least and greatest
SALBLOCK_OVER     = 200   # Sal.c
SALBLOCK_TO_ACTIV = 200   # Sal.d
SALBLOCK_LENGTH   = 500   # Rppd.e
PSD_ENCLOSURE     = 180   # Rppd.b
EXTBLOCK_OVER     = 180   # Rppd.d
EXTBLOCK_TO_PSD   = 310   # EXT.c
PSD_SPACE         = 310   # pSD.b

RPPD_RULE_CASES = [
    PolyResistor(kit="sg13g2", name=f"r{index}", width=width, length=length, segments=segments, dummies=dummies)
    for index, (width, length, segments, dummies) in enumerate([
        (0.5,   0.5,    1,  0),
        (0.5,   2.0,    3,  1),
        (1.0,   15.3,   1,  1),
        (1.0,   24.055, 16, 1),
        (2.345, 7.5,    2,  1),
        (5.0,   3.0,    3,  2),
    ])
]


def rppd_regions(cell: PolyResistor) -> dict[str, kdb.Region]:
    drawing = cell.draw()
    layers = ("poly", "polyres", "licon", "met1", "salblock", "extblock", "psdm", "tap", "hvi")
    return {name: drawing.region(name).merged() for name in layers}


@pytest.fixture(scope="module", params=RPPD_RULE_CASES,
                ids=lambda cell: f"{cell.width}x{cell.length}x{cell.segments}")
def rppd_drawn(request) -> tuple[PolyResistor, dict[str, kdb.Region]]:
    return request.param, rppd_regions(request.param)


def test_rppd_bodies_are_straight(rppd_drawn):
    cell, regions = rppd_drawn
    bodies = regions["poly"] & regions["polyres"]
    width = round(cell.width / RPPD_KIT.dbu_um)
    length = round(cell.length / RPPD_KIT.dbu_um)
    assert bodies.count() == cell.segments + 2 * cell.dummies
    for body in bodies.each():
        assert body.is_box(), body
        assert (body.bbox().width(), body.bbox().height()) == (width, length)
    assert ((regions["poly"] & regions["salblock"]) ^ bodies).is_empty()


def test_rppd_heads_reach_past_the_body(rppd_drawn):
    cell, regions = rppd_drawn
    heads = regions["poly"] - regions["polyres"]
    assert heads.count() == 2 * (cell.segments + 2 * cell.dummies)
    assert {head.bbox().height() for head in heads.each()} == {RPPD_HEAD}


def test_rppd_contacts(rppd_drawn):
    _, regions = rppd_drawn
    contacts = regions["licon"] & regions["poly"]
    assert {(cut.bbox().width(), cut.bbox().height()) for cut in contacts.each()} == {(CONT, CONT)}
    assert contacts.space_check(CONT_SPACE).is_empty()
    assert regions["poly"].enclosing_check(contacts, CONT_ENCLOSURE).is_empty()
    assert (contacts - regions["met1"]).is_empty()
    # 0.05 um on every side holds M1.c1 whichever side is taken as the end
    assert regions["met1"].enclosing_check(contacts, METAL1_ENDCAP).is_empty()

    # Rppd.c: every contact exactly 0.2 um from the SalBlock
    assert contacts.separation_check(regions["salblock"], SALBLOCK_TO_CONT).is_empty()
    near = contacts.interacting(regions["salblock"].sized(SALBLOCK_TO_CONT))
    assert near.count() == contacts.count()


def test_rppd_layers_around_the_poly(rppd_drawn):
    _, regions = rppd_drawn
    poly = regions["poly"]
    bodies = poly & regions["polyres"]
    for layer, enclosure in (("psdm", PSD_ENCLOSURE), ("extblock", EXTBLOCK_OVER)):
        assert (poly - regions[layer]).is_empty(), layer
        assert regions[layer].enclosing_check(poly, enclosure).is_empty(), layer
    beside = kdb.Region([body.bbox().enlarged(SALBLOCK_OVER, 0) for body in bodies.each()])
    assert (beside - regions["salblock"]).is_empty()
    assert regions["salblock"].width_check(SALBLOCK_LENGTH).is_empty()
    assert regions["hvi"].is_empty()


def test_rppd_spacing_of_strips_metal_and_tap(rppd_drawn):
    _, regions = rppd_drawn
    assert regions["poly"].space_check(GATPOLY_SPACE).is_empty()
    assert regions["salblock"].separation_check(regions["tap"], SALBLOCK_TO_ACTIV).is_empty()
    assert regions["psdm"].space_check(PSD_SPACE).is_empty()
    ring_implant = regions["psdm"].interacting(regions["tap"])
    assert regions["extblock"].separation_check(ring_implant, EXTBLOCK_TO_PSD).is_empty()
    assert regions["met1"].space_check(METAL1_SPACE).is_empty()
    assert [polygon.area() for polygon in regions["met1"].each() if polygon.area() < METAL1_AREA] == []


# ----------------------------------------------------------------------------
# Resistance in ngspice against the model's formula
# ----------------------------------------------------------------------------
IHP_SPICE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def rppd_resistance(cell: PolyResistor, temp: float) -> float:
    """A to B of the model's segments at temp, without wiring."""
    return poly_resistance("sg13g2", cell.width, cell.length, cell.segments, PassiveCorner(temp=temp))


def rppd_cell(name: str) -> PolyResistor:
    return next(cell for cell in ducat.cells.test_cells("sg13g2") if cell.name == name)


def test_rppd_parameters_are_read():
    assert rppd_parameters("typical") == pytest.approx({"rsh": 260.0, "dw": 0.006, "xw": 0.006, "rzspec": 35.0,
                                               "tc1": 170e-6, "tc2": 0.4e-6, "tc1rc": -950e-6, "tnom": 27.0})


@pytest.fixture(scope="module")
def rppd_simulated(kit_views, tmp_path_factory: pytest.TempPathFactory) -> dict[float, dict[str, float]]:
    views = kit_views("sg13g2")
    files = [views / "spice" / f"{name}.spice" for name in CELLS] + [DECK]
    started = {}
    for temp in (27, 52):
        lines = [
            f"* rppd at {temp} C",
            ".control",
            f"pre_osdi {IHP_SPICE / 'osdi' / 'r3_cmc.osdi'}",
            ".endc",
            f".lib {IHP_SPICE / 'models' / 'cornerRES.lib'} res_typ",
            f".temp {temp}",
        ]
        text = "\n".join([*lines, *(f".include {path.name}" for path in files), ".end", ""])
        started[temp] = start(tmp_path_factory.mktemp(f"rppd_{temp}"), text, files)
    runs: dict[float, subprocess.CompletedProcess] = finish(started)
    return {temp: figures(run, tuple(CELLS.values())) for temp, run in runs.items()}


@pytest.mark.parametrize("name, nominal", [("rz", 4.0e3), ("r_series", 100.0e3)])
def test_rppd_resistance_at_tnom_matches_model(rppd_simulated, name, nominal):
    # At the model's tnom of 27 C no temperature term acts, and parasitics
    # are left out, so the figure tests the drawn w and l as the model reads them.
    expected = rppd_resistance(rppd_cell(name), 27)
    assert expected == pytest.approx(nominal, rel=5e-3)
    assert rppd_simulated[27][CELLS[name]] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("name", CELLS)
def test_rppd_temperature_coefficient(rppd_simulated, name):
    cell = rppd_cell(name)
    expected = (rppd_resistance(cell, 52) / rppd_resistance(cell, 27) - 1) / 25
    found = (rppd_simulated[52][CELLS[name]] / rppd_simulated[27][CELLS[name]] - 1) / 25
    assert found == pytest.approx(expected, rel=1e-3)
