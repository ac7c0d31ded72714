# ============================================================================
# tests/test_pattern.py : unit counts and centroids of the mirror pattern
# ============================================================================
from __future__ import annotations

import pytest

import ducat.cells
from ducat.primitives import InterdigitatedMirror


def mirror(ratio: tuple[int, ...]) -> InterdigitatedMirror:
    return InterdigitatedMirror(kit="sky130", name="pattern", polarity="n", w=4.0, l=4.0, ratio=ratio)


MIRROR_N = next(cell for cell in ducat.cells.test_cells("sky130") if cell.name == "mirror_n")

CENTRED = [
    MIRROR_N,
    mirror((1, 1)),
    mirror((1, 2)),
    mirror((4, 4, 4)),
    mirror((1, 3, 5)),
    mirror((3, 3, 3)),
    mirror((1, 5, 7, 9)),
]

# Three single-unit groups can't share the centre of one row, so two of them
# land a whole unit off it. Each case here is checked to still miss and is
# listed on signoff/pending until a two-row array centres it.
KNOWN_MISSES = [mirror((1, 1, 1))]


def label(cell: InterdigitatedMirror) -> str:
    return ":".join(map(str, cell.ratio))


def centroid_offsets(cell: InterdigitatedMirror) -> list[float]:
    units = cell.pattern()
    centre = (len(units) - 1) / 2
    offsets = []
    for group in range(len(cell.ratio)):
        places = [index for index, unit in enumerate(units) if unit == group]
        offsets.append(abs(sum(places) / len(places) - centre))
    return offsets


@pytest.mark.parametrize("cell", CENTRED + KNOWN_MISSES, ids=label)
def test_group_unit_counts(cell):
    units = cell.pattern()
    assert len(units) == sum(cell.ratio)
    assert [units.count(group) for group in range(len(cell.ratio))] == list(cell.ratio)


@pytest.mark.parametrize("cell", CENTRED, ids=label)
def test_centroids_near_centre(cell):
    assert max(centroid_offsets(cell)) <= 0.5, cell.pattern()


@pytest.mark.parametrize("cell", KNOWN_MISSES, ids=label)
def test_known_miss_still_misses(cell):
    assert max(centroid_offsets(cell)) > 0.5, cell.pattern()
