# ============================================================================
# tests/test_mirror_bench.py : mirror bench on stand-in netlists in ngspice
# ============================================================================
from __future__ import annotations

import subprocess

import pytest

from bench import ROOT, BenchFailure, figures, finish, printed, start_cases

DECK = ROOT / "benches" / "prims" / "mirror.sp"
RATIO_DECK = ROOT / "benches" / "prims" / "mirror_ratio.sp"

FIGURES = ("n_d1_err_pct", "n_d2_err_pct", "p_d1_err_pct")
EXACT = 0.05
LIMIT = 1.0


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, subprocess.CompletedProcess]:
    # The runs are started together, because each spends a few seconds
    # loading the SKY130 models.
    started = start_cases(tmp_path_factory, "mirror_*.spice", DECK)
    ratio = start_cases(tmp_path_factory, "mirror_*.spice", RATIO_DECK)
    started.update({f"ratio:{case}": run for case, run in ratio.items()})
    return finish(started)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_exact_ratio(runs):
    found = figures(runs["mirror_exact"], FIGURES)
    for name in FIGURES:
        assert abs(found[name]) <= EXACT, (name, found[name])


def test_wide_d2_exceeds_limit(runs):
    found = figures(runs["mirror_n_d2_wide"], FIGURES)
    assert found["n_d2_err_pct"] > LIMIT
    assert abs(found["n_d1_err_pct"]) <= EXACT
    assert abs(found["p_d1_err_pct"]) <= EXACT


def test_narrow_p_d1_exceeds_limit(runs):
    found = figures(runs["mirror_p_d1_narrow"], FIGURES)
    assert found["p_d1_err_pct"] < -LIMIT
    assert abs(found["n_d1_err_pct"]) <= EXACT
    assert abs(found["n_d2_err_pct"]) <= EXACT


@pytest.mark.parametrize("case", ["mirror_exact", "mirror_n_d2_wide", "mirror_p_d1_narrow"])
def test_ratio_deck_matches_mirror_deck(runs, case):
    full = figures(runs[case], FIGURES)
    alone = figures(runs[f"ratio:{case}"], FIGURES)
    for name in FIGURES:
        assert alone[name] == pytest.approx(full[name], rel=1e-6, abs=1e-6), name


@pytest.mark.parametrize("deck", ["", "ratio:"])
def test_missing_mirror_p_fails(runs, deck):
    run = runs[f"{deck}mirror_p_missing"]
    with pytest.raises(BenchFailure):
        figures(run, FIGURES)
    assert "p_d1_err_pct" not in printed(run.stdout)
