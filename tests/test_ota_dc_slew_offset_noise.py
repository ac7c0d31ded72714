# ============================================================================
# tests/test_ota_dc_slew_offset_noise.py : dc, slew, offset and noise benches on the stand-in
# ============================================================================
from __future__ import annotations

import math
import subprocess
from pathlib import Path

import pytest

from bench import CASES, ROOT, TEMP, VDD, BenchFailure, figures, finish, printed, start

BENCHES = ROOT / "benches" / "ota"
STANDIN = CASES / "ota_standin.spice"
WINDOW = CASES / "ota_standin_window.spice"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CLOAD = 25e-12
MID = VDD / 2

# stand-in of the smoke run: A = gm1 r1 gm6 r2 = 102.75 dB
BASE = {
    "sa_gm1":   126e-6, "sa_r1":    5.3e6,  "sa_c1":    10e-15, "sa_itail": 14e-6,
    "sa_gm6":   734e-6, "sa_r2":    280e3,  "sa_isrc":  1e-3,   "sa_isink": 30e-6,
    "sa_cc":    9.63e-12, "sa_rz":  4e3,    "sa_idd":   58e-6,  "sa_rn":    20e3,
    "sa_vos":   0.5e-3, "sa_cmrr":  1e4,    "sa_psrrp": 1e4,    "sa_psrrn": 1e4,
    "sa_vdd0":  VDD,    "sa_vcm0":  MID,
}

# Slew cases: a small tail and megohm stage resistances, so that the tanh
# knee of the first stage and the resistive currents at OUT take under 1 %
# of the hand rate.
SLEW = {**BASE, "sa_itail": 3.5e-6, "sa_r1": 53e6, "sa_r2": 28e6}

# Gain of a linear stand-in set by gm6 alone (first stage gain 1, tail far
# from its knee).
def linear(gain: float) -> dict[str, float]:
    return {**BASE, "sa_gm1": 1e-3, "sa_r1": 1e3, "sa_itail": 1.0, "sa_gm6": gain / 280e3}


def window(lo: float, hi: float, idd_lo: float, slope: float = 0.05) -> dict[str, float]:
    return {**BASE, "sw_lo": lo, "sw_hi": hi, "sw_idd_lo": idd_lo, "sw_slope": slope}


# name: (deck, parameters, temperature)
CASES_RUN = {
    "dc_base":            ("dc", BASE, TEMP),
    "dc_window_low":      ("dc", window(1.0, 2.6, 0.8), TEMP),
    "dc_window_high":     ("dc", window(0.5, 2.1, 1.2, 0.08), TEMP),
    "dc_grid_in":         ("dc", window(0.27, 3.03, 0.165), TEMP),
    "dc_grid_out":        ("dc", window(0.25, 3.05, 0.14), TEMP),
    "dc_vos_in":          ("dc", {**BASE, "sa_vos": 0.09}, TEMP),
    "dc_vos_out":         ("dc", {**BASE, "sa_vos": 0.11}, TEMP),
    "dc_rails":           ("dc", {**BASE, "sa_vos": 2.0}, TEMP),
    "dc_gain_15":         ("dc", linear(15.0), TEMP),
    "dc_gain_12":         ("dc", linear(12.0), TEMP),
    "dc_gain_half":       ("dc", linear(0.5), TEMP),
    "dc_inverted":        ("dc", {**BASE, "sa_gm1": -126e-6}, TEMP),
    "dc_inverted_zero":   ("dc", {**BASE, "sa_gm1": -126e-6, "sa_vos": 0.0}, TEMP),
    "slew_sink":          ("slew", {**SLEW, "sa_isink": 10e-6, "sa_isrc": 1e-3}, TEMP),
    "slew_source":        ("slew", {**SLEW, "sa_isink": 1e-3, "sa_isrc": 10e-6}, TEMP),
    "slew_rails":         ("slew", {**SLEW, "sa_vos": 2.0}, TEMP),
    "slew_gain_half":     ("slew", linear(0.5), TEMP),
    "offset_pos":         ("offset", {**BASE, "sa_vos": 1.5e-3}, TEMP),
    "offset_neg":         ("offset", {**BASE, "sa_vos": -0.8e-3}, TEMP),
    "offset_in":          ("offset", {**BASE, "sa_vos": -0.24}, TEMP),
    "offset_out":         ("offset", {**BASE, "sa_vos": -0.26}, TEMP),
    "offset_gain_half":   ("offset", {**linear(0.5), "sa_vos": 1.5e-3}, TEMP),
    "noise_20k":          ("noise", {**BASE, "sa_rn": 20e3}, TEMP),
    "noise_80k_hot":      ("noise", {**BASE, "sa_rn": 80e3}, 85),
    "noise_rails":        ("noise", {**BASE, "sa_vos": 2.0}, TEMP),
    "noise_gain_half":    ("noise", linear(0.5), TEMP),
}

DC_FIGURES = ("idd_ua", "gain_dc_db")
EDGES = ("icmr_lo_v", "icmr_hi_v", "icmr_lo_idd_v")
SLEW_FIGURES = ("sr_rise_vus", "sr_fall_vus")
NOISE_FIGURES = ("vn_1k_nv", "vn_100k_nv")

EDGE_SPREAD = 1e-3     # V, against a bisection step of 0.6 mV
GAIN_SPREAD = 0.01     # dB
SLEW_SPREAD = 0.02
NOISE_SPREAD = 0.002


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def wrapper(deck: str, params: dict[str, float], temp: float, core: str) -> str:
    return "\n".join([
        f"* {deck} bench on the behavioural stand-in",
        f".param vdd={VDD}",
        f".temp {temp}",
        *(f".param {name}={value!r}" for name, value in params.items()),
        f".include {core}",
        *([f".include {WINDOW.name}"] if "sw_lo" in params else []),
        f".include {deck}.sp",
        ".end",
        "",
    ])


def core_of(folder: Path) -> str:
    """The stand-in with ota renamed ota_core, for the window wrapper."""
    text = STANDIN.read_text()
    for old, new in ((".subckt ota ", ".subckt ota_core "), (".ends ota\n", ".ends ota_core\n")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    (folder / "ota_core.spice").write_text(text)
    return "ota_core.spice"


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, subprocess.CompletedProcess]:
    started = {}
    for name, (deck, params, temp) in CASES_RUN.items():
        folder = tmp_path_factory.mktemp(name)
        files = [BENCHES / f"{deck}.sp"]
        if "sw_lo" in params:
            core = core_of(folder)
            files.append(WINDOW)
        else:
            core = STANDIN.name
            files.append(STANDIN)
        started[name] = start(folder, wrapper(deck, params, temp, core), files)
    return finish(started)


def refused(run: subprocess.CompletedProcess, names: tuple[str, ...]) -> None:
    with pytest.raises(BenchFailure):
        figures(run, names)
    assert run.returncode != 0
    assert not set(names) & set(printed(run.stdout))


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def gain_db(params: dict[str, float]) -> float:
    return 20 * math.log10(params["sa_gm1"] * params["sa_r1"] * params["sa_gm6"] * params["sa_r2"])


def weight(params: dict[str, float], vcm: float) -> float:
    slope = params["sw_slope"]
    return 1 / ((1 + math.exp((params["sw_lo"] - vcm) / slope)) * (1 + math.exp((vcm - params["sw_hi"]) / slope)))


def supply(params: dict[str, float], vcm: float) -> float:
    return params["sa_idd"] * (1 - 1 / (1 + math.exp((vcm - params["sw_idd_lo"]) / params["sw_slope"])))


def crossing(function, target: float, inside: float, outside: float) -> float:
    """Vcm between inside and outside where function falls to target."""
    for _ in range(60):
        middle = 0.5 * (inside + outside)
        if function(middle) >= target:
            inside = middle
        else:
            outside = middle
    return 0.5 * (inside + outside)


def edges(params: dict[str, float]) -> dict[str, float]:
    gain_edge = weight(params, MID) / math.sqrt(2)
    idd_edge = 0.95 * supply(params, MID)
    return {
        "icmr_lo_v":     crossing(lambda vcm: weight(params, vcm), gain_edge, MID, 0.0),
        "icmr_hi_v":     crossing(lambda vcm: weight(params, vcm), gain_edge, MID, VDD),
        "icmr_lo_idd_v": crossing(lambda vcm: supply(params, vcm), idd_edge, MID, 0.0),
    }


def slew(params: dict[str, float]) -> tuple[float, float]:
    """Rising and falling rate in V/us: the tail through Cc, or what the
    output stage has left of its limit once it has carried the tail."""
    tail = params["sa_itail"] / params["sa_cc"]
    rise = min(tail, (params["sa_isrc"] - params["sa_itail"]) / CLOAD)
    fall = min(tail, (params["sa_isink"] - params["sa_itail"]) / CLOAD)
    return 1e-6 * rise, 1e-6 * fall


def thermal_nv(resistance: float, temp: float) -> float:
    return 1e9 * math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * resistance)


# ----------------------------------------------------------------------------
# dc
# ----------------------------------------------------------------------------
def test_dc_gain_and_supply(runs):
    found = figures(runs["dc_base"], DC_FIGURES)
    assert found["gain_dc_db"] == pytest.approx(gain_db(BASE), abs=GAIN_SPREAD)
    assert found["idd_ua"] == pytest.approx(1e6 * BASE["sa_idd"], rel=1e-4)


def test_dc_flat_stand_in_prints_no_edge(runs):
    run = runs["dc_base"]
    assert not set(EDGES) & set(printed(run.stdout))
    assert "icmr_hi_v not printed" in run.stdout


@pytest.mark.parametrize("case", ["dc_window_low", "dc_window_high"])
def test_dc_edges(runs, case):
    params = CASES_RUN[case][1]
    found = figures(runs[case], DC_FIGURES + EDGES)
    hand = edges(params)
    for name in EDGES:
        assert found[name] == pytest.approx(hand[name], abs=EDGE_SPREAD), name
    assert found["gain_dc_db"] == pytest.approx(gain_db(params) + 20 * math.log10(weight(params, MID)),
                                                 abs=GAIN_SPREAD)
    assert found["idd_ua"] == pytest.approx(1e6 * supply(params, MID), rel=1e-4)


def test_dc_edge_order_differs(runs):
    low = figures(runs["dc_window_low"], EDGES)
    high = figures(runs["dc_window_high"], EDGES)
    assert low["icmr_lo_v"] > low["icmr_lo_idd_v"]
    assert high["icmr_lo_v"] < high["icmr_lo_idd_v"]
    assert MID - low["icmr_lo_v"] < low["icmr_hi_v"] - MID
    assert MID - high["icmr_lo_v"] > high["icmr_hi_v"] - MID


def test_dc_edges_just_inside_grid(runs):
    params = CASES_RUN["dc_grid_in"][1]
    hand = edges(params)
    assert 0.3 < hand["icmr_lo_v"] < 0.32 and 0.3 < hand["icmr_lo_idd_v"] < 0.32
    assert 2.98 < hand["icmr_hi_v"] < 3.0
    found = figures(runs["dc_grid_in"], EDGES)
    for name in EDGES:
        assert found[name] == pytest.approx(hand[name], abs=EDGE_SPREAD), name


def test_dc_edges_just_outside_grid(runs):
    params = CASES_RUN["dc_grid_out"][1]
    hand = edges(params)
    assert 0.28 < hand["icmr_lo_v"] < 0.3 and 0.28 < hand["icmr_lo_idd_v"] < 0.3
    assert 3.0 < hand["icmr_hi_v"] < 3.02
    run = runs["dc_grid_out"]
    figures(run, DC_FIGURES)
    assert not set(EDGES) & set(printed(run.stdout))


def test_dc_offset_inside_window(runs):
    found = figures(runs["dc_vos_in"], DC_FIGURES)
    assert found["gain_dc_db"] == pytest.approx(gain_db(BASE), abs=GAIN_SPREAD)


@pytest.mark.parametrize("case", ["dc_vos_out", "dc_rails", "dc_gain_12", "dc_gain_half", "dc_inverted"])
def test_dc_refuses(runs, case):
    refused(runs[case], ("gain_dc_db",) + EDGES)


def test_dc_refuses_inverted_sense_at_balance(runs):
    # With no offset the inverted follower balances at VDD/2, so only the
    # open-loop slope can see it.
    run = runs["dc_inverted_zero"]
    assert "idd_ua" in printed(run.stdout)
    refused(run, ("gain_dc_db",) + EDGES)
    assert "rising slope" in run.stdout


def test_dc_gain_just_above_reach(runs):
    found = figures(runs["dc_gain_15"], DC_FIGURES)
    assert found["gain_dc_db"] == pytest.approx(20 * math.log10(15.0), abs=GAIN_SPREAD)


# ----------------------------------------------------------------------------
# slew
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["slew_sink", "slew_source"])
def test_slew_against_hand(runs, case):
    rise, fall = slew(CASES_RUN[case][1])
    found = figures(runs[case], SLEW_FIGURES)
    assert found["sr_rise_vus"] == pytest.approx(rise, rel=SLEW_SPREAD)
    assert found["sr_fall_vus"] == pytest.approx(fall, rel=SLEW_SPREAD)


def test_slew_edges_not_swapped(runs):
    sink = figures(runs["slew_sink"], SLEW_FIGURES)
    source = figures(runs["slew_source"], SLEW_FIGURES)
    assert sink["sr_rise_vus"] > 1.2 * sink["sr_fall_vus"]
    assert source["sr_fall_vus"] > 1.2 * source["sr_rise_vus"]


@pytest.mark.parametrize("case", ["slew_rails", "slew_gain_half"])
def test_slew_refuses(runs, case):
    refused(runs[case], SLEW_FIGURES)


# ----------------------------------------------------------------------------
# offset
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["offset_pos", "offset_neg", "offset_in"])
def test_offset_sign_and_size(runs, case):
    vos = CASES_RUN[case][1]["sa_vos"]
    found = figures(runs[case], ("vos_mv",))
    assert found["vos_mv"] == pytest.approx(1e3 * vos, rel=1e-3)


def test_offset_refuses_railed_follower(runs):
    refused(runs["offset_out"], ("vos_mv",))


@pytest.mark.xfail(strict=True, reason="one op cannot see the loop gain: a follower of gain A reads "
                                       "vos A/(1 + A), 0.5 mV for 1.5 mV at A = 0.5, and the run passes")
def test_offset_refuses_gain_below_one(runs):
    refused(runs["offset_gain_half"], ("vos_mv",))


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["noise_20k", "noise_80k_hot"])
def test_noise_is_thermal_noise_of_rn(runs, case):
    _, params, temp = CASES_RUN[case]
    hand = thermal_nv(params["sa_rn"], temp)
    found = figures(runs[case], NOISE_FIGURES)
    for name in NOISE_FIGURES:
        assert found[name] == pytest.approx(hand, rel=NOISE_SPREAD), name


@pytest.mark.parametrize("case", ["noise_rails", "noise_gain_half"])
def test_noise_refuses(runs, case):
    refused(runs[case], NOISE_FIGURES)
