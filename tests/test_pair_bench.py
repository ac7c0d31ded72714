# ============================================================================
# tests/test_pair_bench.py : pair bench on stand-in netlists in ngspice
# ============================================================================
from __future__ import annotations

import subprocess

import pytest

from bench import ROOT, BenchFailure, figures, finish, header, printed, start, start_cases

DECK = ROOT / "benches" / "prims" / "pair.sp"
OFFSET_DECK = ROOT / "benches" / "prims" / "pair_offset.sp"

FIGURES = ("vos_mv", "gm_us", "id_a_ua", "id_b_ua", "c_da_ff", "c_db_ff", "c_ratio")
OFFSET_FIGURES = ("vos_mv", "id_a_ua", "id_b_ua")
VOS_EXACT  = 0.01    # mV
VOS_LIMIT  = 0.1     # mV, the project's offset limit
VOS_CASE   = 0.2     # mV, VOS in the offset cases
ID_HALF    = 7.5     # uA, half the tail
ID_SPREAD  = 0.001
C_SPREAD   = 0.01
C_EXTRA    = 100.0   # fF, planted at DA in pair_cap_da
GM_SPREAD  = 0.2

# One finger of pair_exact at an eighth of the half tail, biased as the pair
# at balance.  Its model gm times eight is the gm of one side.
SIDE = "\n".join([
    *header("one side of pair_exact, gm from the model"),
    "Xfinger d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=12.5 l=2",
    "Vd d 0 2.2",
    "Vg g 0 {vdd / 2}",
    f"Is s 0 {ID_HALF / 8}u",
    ".control",
    "set num_threads=1",
    "op",
    "let gm_side_us = 8e6 * @m.xfinger.msky130_fd_pr__nfet_g5v0d10v5[gm]",
    "print gm_side_us",
    ".endc",
    ".end",
    "",
])


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, subprocess.CompletedProcess]:
    # The runs are started together, because each spends a few seconds
    # loading the SKY130 models.
    started = start_cases(tmp_path_factory, "pair_*.spice", DECK)
    offset = start_cases(tmp_path_factory, "pair_*.spice", OFFSET_DECK)
    started.update({f"offset:{case}": run for case, run in offset.items()})
    started["side"] = start(tmp_path_factory.mktemp("side"), SIDE, [])
    return finish(started)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_exact_pair_balances(runs):
    found = figures(runs["pair_exact"], FIGURES)
    assert abs(found["vos_mv"]) < VOS_EXACT
    assert found["id_a_ua"] == pytest.approx(ID_HALF, rel=ID_SPREAD)
    assert found["id_b_ua"] == pytest.approx(ID_HALF, rel=ID_SPREAD)
    assert found["c_ratio"] == pytest.approx(1.0, rel=C_SPREAD)


def test_exact_pair_gm_against_model(runs):
    found = figures(runs["pair_exact"], FIGURES)
    model = figures(runs["side"], ("gm_side_us",))["gm_side_us"]
    assert model > 0
    assert found["gm_us"] > 0
    assert found["gm_us"] == pytest.approx(model, rel=GM_SPREAD)


def test_planted_capacitance_is_read_at_da_only(runs):
    exact = figures(runs["pair_exact"], FIGURES)
    found = figures(runs["pair_cap_da"], FIGURES)
    assert found["c_da_ff"] - exact["c_da_ff"] == pytest.approx(C_EXTRA, rel=C_SPREAD)
    assert found["c_db_ff"] == pytest.approx(exact["c_db_ff"], rel=C_SPREAD)
    assert found["c_ratio"] > 1 + C_EXTRA / exact["c_da_ff"] / 2


@pytest.mark.parametrize("case, sign", [("pair_offset_pos", 1), ("pair_offset_neg", -1)])
def test_offset_exceeds_limit(runs, case, sign):
    found = figures(runs[case], FIGURES)
    assert found["vos_mv"] == pytest.approx(sign * VOS_CASE, abs=VOS_EXACT)
    assert sign * found["vos_mv"] > VOS_LIMIT


@pytest.mark.parametrize("deck", ["", "offset:"])
def test_missing_side_fails(runs, deck):
    run = runs[f"{deck}pair_side_missing"]
    with pytest.raises(BenchFailure):
        figures(run, OFFSET_FIGURES)
    assert "vos_mv" not in printed(run.stdout)
    assert "did not balance" in run.stdout


# ----------------------------------------------------------------------------
# Offset deck of the mismatch samples
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["pair_exact", "pair_cap_da", "pair_offset_pos", "pair_offset_neg"])
def test_offset_deck_matches_pair_deck(runs, case):
    full = figures(runs[case], FIGURES)
    alone = figures(runs[f"offset:{case}"], OFFSET_FIGURES)
    for name in OFFSET_FIGURES:
        assert alone[name] == pytest.approx(full[name], rel=1e-4, abs=1e-6), name


@pytest.mark.parametrize("case, sign", [("pair_offset_pos", 1), ("pair_offset_neg", -1)])
def test_offset_deck_sees_offset_past_limit(runs, case, sign):
    found = figures(runs[f"offset:{case}"], OFFSET_FIGURES)
    assert sign * found["vos_mv"] > VOS_LIMIT


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
GOOD = "vos_mv = 1.999999e-01\ngm_us = 1.454873e+02\n"


def test_parser_reads_figures():
    run = subprocess.CompletedProcess([], 0, GOOD, "")
    assert figures(run, ("vos_mv", "gm_us")) == {"vos_mv": 0.1999999, "gm_us": 145.4873}


@pytest.mark.parametrize("output, code", [
    (GOOD.replace("1.999999e-01", "1.99a999e-01"), 0),
    (GOOD.replace("1.999999e-01", "nan"), 0),
    (GOOD.replace("1.999999e-01", "1.999 999e-01"), 0),
    (GOOD + "vos_mv = 2.5e-01\n", 0),
    (GOOD.replace("vos_mv", "vos"), 0),
    (GOOD, 1),
    (GOOD + "Error: pair loop did not balance\n", 0),
])
def test_parser_refuses(output, code):
    run = subprocess.CompletedProcess([], code, output, "")
    with pytest.raises(BenchFailure):
        figures(run, ("vos_mv", "gm_us"))
