# ============================================================================
# tests/test_miller.py : Miller OTA design equations
# ============================================================================
from __future__ import annotations

from dataclasses import replace

import pytest

from bench import CASES
from ducat.sizing.design import load_design
from ducat.sizing.miller import Limit, analyse, least, margins


# ----------------------------------------------------------------------------
# Worst-corner pick and the phase-margin limit
# ----------------------------------------------------------------------------
PM_LIMIT = 60.0
PM_BISECTIONS = 60
CC_STEP = 1e-3          # relative step of Cc either side of the crossing
PM_NEAR = 0.1           # deg


@pytest.mark.parametrize("values", [{"ss": 1.0, "ff": 2.0}, {"ff": 2.0, "ss": 1.0}])
def test_least_under_a_minimum(values):
    assert least(values, "min") == ("ss", 1.0)


@pytest.mark.parametrize("values", [{"ss": 1.0, "ff": 2.0}, {"ff": 2.0, "ss": 1.0}])
def test_greatest_under_a_maximum(values):
    assert least(values, "max") == ("ff", 2.0)


def test_least_refuses_no_values():
    with pytest.raises(ValueError, match="no values"):
        least({}, "min")


def test_least_refuses_an_unknown_sense():
    with pytest.raises(ValueError, match="unknown sense"):
        least({"tt": 1.0}, "most")


def cc_at_limit():
    """Cc of miller_level1.toml at which the margin is exactly PM_LIMIT, by bisection."""
    design = load_design(CASES / "miller_level1.toml")
    low, high = design.cc / 4, design.cc
    assert analyse(replace(design, cc=low)).pm_deg < PM_LIMIT < analyse(replace(design, cc=high)).pm_deg
    for _ in range(PM_BISECTIONS):
        middle = (low + high) / 2
        if analyse(replace(design, cc=middle)).pm_deg < PM_LIMIT:
            low = middle
        else:
            high = middle
    return design, (low + high) / 2


def test_phase_margin_either_side_of_the_limit():
    design, cc = cc_at_limit()
    limit = [Limit(row="phase_margin", figure="pm_deg", minimum=PM_LIMIT, maximum=None, corners=None)]

    above = analyse(replace(design, cc=cc * (1 + CC_STEP)))
    below = analyse(replace(design, cc=cc * (1 - CC_STEP)))
    assert PM_LIMIT < above.pm_deg < PM_LIMIT + PM_NEAR
    assert PM_LIMIT - PM_NEAR < below.pm_deg < PM_LIMIT
    assert margins([above], limit)[0].margin > 0
    assert margins([below], limit)[0].margin < 0
