# ============================================================================
# tests/test_routing.py : block wires, via stacks and their current limits
# ============================================================================
from __future__ import annotations

import math

import klayout.db as kdb
import pytest

from ducat.geometry import Drawing
from ducat.kits import get_kit
from ducat.routing import Wiring

KIT = get_kit("sky130")
RULES = KIT.routing_rules()
GRID = KIT.grid
METALS = list(RULES.metals)
CUTS = list(RULES.cuts)
BLOCK_UA = 66.0

# ±1 nA about a limit taken from the rule table
NEAR_UA = 0.001


def wiring(current_ua: float = BLOCK_UA) -> Wiring:
    return Wiring(Drawing(KIT, "wiring"), current_ua)


def metal_limit_ua(layer: str) -> float:
    """Current that a wire of the metal's least width carries."""
    metal = RULES.metal(layer)
    return metal.width * KIT.dbu_um * metal.current_ma_um * 1e3


def needed_nm(layer: str, current_ua: float) -> float:
    return current_ua * 1e-3 / RULES.metal(layer).current_ma_um / KIT.dbu_um


def wide_ua(layer: str) -> float:
    """A current that needs the least width plus three grid steps, an odd count."""
    width = RULES.metal(layer).width
    return metal_limit_ua(layer) * (width + 3 * GRID) / width


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------
def test_kit_without_routing_rules_is_refused():
    with pytest.raises(ValueError, match="sg13g2"):
        Wiring(Drawing(get_kit("sg13g2"), "wiring"), BLOCK_UA)


@pytest.mark.parametrize("current_ua", [-1.0, 0.0, math.nan, math.inf, "66", True])
def test_garbled_current_is_refused(current_ua):
    with pytest.raises(ValueError, match="current"):
        wiring(current_ua)


# ----------------------------------------------------------------------------
# Wire width
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("layer", METALS)
def test_least_width_is_the_rule_at_the_block_current(layer):
    assert needed_nm(layer, BLOCK_UA) < RULES.metal(layer).width
    assert wiring().least_width(layer) == RULES.metal(layer).width


@pytest.mark.parametrize("layer", METALS)
def test_least_width_rounds_up_to_an_even_grid_count(layer):
    current = wide_ua(layer)
    needed = needed_nm(layer, current)
    least = wiring(current).least_width(layer)
    assert needed > RULES.metal(layer).width
    assert least % (2 * GRID) == 0
    assert least - 2 * GRID < needed <= least


@pytest.mark.parametrize("current", ["block", "wide"])
@pytest.mark.parametrize("layer", METALS)
def test_wire_width_bounds(layer, current):
    routing = wiring(BLOCK_UA if current == "block" else wide_ua(layer))
    least = routing.least_width(layer)
    routing.wire("n", layer, 0, 0, 2000, 0, least)
    for width in (least - 2 * GRID, least - GRID, least + GRID):
        with pytest.raises(ValueError, match=f"needs an even grid count of at least {least} nm"):
            routing.wire("n", layer, 0, 0, 2000, 0, width)
    assert len(routing.segments) == 1


def test_unknown_metal_is_refused():
    with pytest.raises(ValueError, match="met5 is not a routing metal"):
        wiring().wire("n", "met5", 0, 0, 2000, 0, 300)


# ----------------------------------------------------------------------------
# Wire shape
# ----------------------------------------------------------------------------
ACROSS = kdb.Box(-150, -150, 2150, 150)
UPWARD = kdb.Box(-150, -150, 150, 2150)


@pytest.mark.parametrize("start, end, expected", [((0, 0), (2000, 0), ACROSS), ((2000, 0), (0, 0), ACROSS),
                                                  ((0, 0), (0, 2000), UPWARD), ((0, 2000), (0, 0), UPWARD)])
def test_straight_wire_runs_on_by_half_its_width(start, end, expected):
    routing = wiring()
    box = routing.wire("n", "met3", *start, *end, 300)
    assert box == expected
    assert routing.drawing.region("met3").bbox() == box
    segment = routing.segments[0]
    assert (segment.net, segment.layer, segment.length(), segment.width()) == ("n", "met3", 2300, 300)
    assert routing.lengths("n", "met3") == 2300
    assert routing.lengths("n", "met2") == 0


@pytest.mark.parametrize("end", [(2000, 10), (10, 2000), (2000, 2000)])
def test_bent_wire_is_refused(end):
    routing = wiring()
    with pytest.raises(ValueError, match="is not straight"):
        routing.wire("n", "met3", 0, 0, *end, 300)
    assert routing.segments == []
    assert routing.drawing.region("met3").is_empty()


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("below, above", [("met3", "met1"), ("met2", "met1"), ("met2", "met2")])
def test_via_stack_must_rise(below, above):
    with pytest.raises(ValueError, match=f"must rise from {below}, not to {above}"):
        wiring().via("n", below, above, 0, 0)


def test_via_from_unknown_metal_is_refused():
    with pytest.raises(ValueError, match="met0 is not a routing metal"):
        wiring().via("n", "met0", "met2", 0, 0)


def test_stack_draws_one_cut_per_step():
    routing = wiring()
    routing.via("n", METALS[0], METALS[-1], 1000, 1000)
    for name in CUTS:
        size = RULES.cuts[name].size
        cuts = routing.drawing.region(name)
        assert cuts.count() == 1
        assert cuts.bbox() == kdb.Box(1000 - size // 2, 1000 - size // 2, 1000 + size // 2, 1000 + size // 2)
    for layer in METALS:
        assert routing.drawing.region(layer).bbox().center() == kdb.Point(1000, 1000)


@pytest.mark.parametrize("name", CUTS)
def test_pads_meet_area_and_enclosure(name):
    cut = RULES.cuts[name]
    routing = wiring()
    routing.via("n", cut.below, cut.above, 0, 0)
    hole = routing.drawing.region(name).bbox()
    for layer, end in ((cut.below, cut.below_end), (cut.above, cut.above_end)):
        metal = RULES.metal(layer)
        side = routing.pad(layer, end, cut.size)
        pad = routing.drawing.region(layer).bbox()
        assert pad == kdb.Box(-side // 2, -side // 2, side // 2, side // 2)
        assert side % (2 * GRID) == 0
        assert side * side >= metal.area
        assert side >= max(metal.width, cut.size + 2 * end)
        assert hole.inside(pad.enlarged(-end, -end))

        # one grid pair less breaks a rule
        smaller = side - 2 * GRID
        assert smaller * smaller < metal.area or smaller < cut.size + 2 * end or smaller < metal.width


def test_pad_table_has_both_deciding_terms():
    deciding = set()
    for cut in RULES.cuts.values():
        for layer, end in ((cut.below, cut.below_end), (cut.above, cut.above_end)):
            area_side = math.ceil(math.sqrt(RULES.metal(layer).area))
            deciding.add("area" if area_side > cut.size + 2 * end else "enclosure")
    assert deciding == {"area", "enclosure"}


# ----------------------------------------------------------------------------
# Current limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("layer", METALS)
def test_least_width_wire_at_its_current_limit(layer):
    width = RULES.metal(layer).width
    limit = metal_limit_ua(layer)
    wiring(limit - NEAR_UA).wire("n", layer, 0, 0, 2000, 0, width)
    with pytest.raises(ValueError, match=f"{width} nm wide"):
        wiring(limit + NEAR_UA).wire("n", layer, 0, 0, 2000, 0, width)


def test_narrowest_metal_is_checked():
    narrowest = min(METALS, key=metal_limit_ua)
    limit = metal_limit_ua(narrowest)
    assert wiring(limit - NEAR_UA).least_width(narrowest) == RULES.metal(narrowest).width
    assert wiring(limit + NEAR_UA).least_width(narrowest) > RULES.metal(narrowest).width


@pytest.mark.parametrize("name", CUTS)
def test_single_cut_at_its_current_limit(name):
    cut = RULES.cuts[name]
    limit = cut.current_ma * 1e3
    wiring(limit - NEAR_UA).via("n", cut.below, cut.above, 0, 0)
    routing = wiring(limit + NEAR_UA)
    with pytest.raises(ValueError, match=f"one {name} carries {cut.current_ma} mA"):
        routing.via("n", cut.below, cut.above, 0, 0)
    assert routing.drawing.region(name).is_empty()
