# ============================================================================
# tests/test_ota_ac_cmrr_psrr.py : ac, cmrr and psrr benches on the stand-in
# ============================================================================
from __future__ import annotations

import cmath
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bench import CASES, ROOT, BenchFailure, figures, finish, printed, start

BENCHES = ROOT / "benches" / "ota"
STANDIN = CASES / "ota_standin.spice"
POST = BENCHES / "gbw_ratio.py"
DESIGN = ROOT / "designs" / "ota_sky130.toml"

VDD = 3.3
CL = 25e-12
VCM = 1.65
SPOT = 10.0

AC_FIGURES = ("gain_db", "ugf_hz", "pm_deg", "ugf_probe_hz", "pm_probe_deg", "ugf_ratio")
CMRR_FIGURES = ("cmrr_db",)
PSRR_FIGURES = ("psrr_p_db", "psrr_n_db")

GAIN_DB = 0.01
UGF_REL = 1e-3
PHASE_DEG = 0.1
RATIO = 1e-3
REJECTION_DB = 0.01

# design point of designs/ota_sky130.toml at tt, rejection terms out of the way
NOMINAL = {
    "sa_gm1": 126e-6, "sa_r1": 5.3e6, "sa_c1": 10e-15, "sa_itail": 14e-6,
    "sa_gm6": 734e-6, "sa_r2": 280e3, "sa_isrc": 1e-3, "sa_isink": 44e-6,
    "sa_cc": 9.63e-12, "sa_rz": 4e3, "sa_idd": 58e-6, "sa_rn": 20e3, "sa_vos": 0.0,
    "sa_cmrr": 1e9, "sa_psrrp": 1e9, "sa_psrrn": 1e9, "sa_vdd0": VDD, "sa_vcm0": VCM,
}

# resistance between INP and INN of the loaded stand-in
RIN = 20e3


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def admittances(p: dict[str, float], f: float, load: float) -> tuple[complex, complex, complex]:
    s = 2j * math.pi * f
    miller = 1 / (p["sa_rz"] + 1 / (s * p["sa_cc"]))
    first = 1 / p["sa_r1"] + s * p["sa_c1"]
    out = 1 / p["sa_r2"] + s * CL + load + miller
    return miller, first, out


def open_loop(p: dict[str, float], f: float, load: float = 0.0) -> complex:
    """V(OUT) / Vd of the stand-in, with an extra conductance load at OUT."""
    miller, first, out = admittances(p, f, load)
    gm1, gm6 = p["sa_gm1"], p["sa_gm6"]
    return -gm1 * (miller - gm6) / (out * (first + miller) - miller * (miller - gm6))


def output_impedance(p: dict[str, float], f: float) -> complex:
    miller, first, out = admittances(p, f, 0.0)
    return 1 / (out + (p["sa_gm6"] - miller) * miller / (first + miller))


def crossing(transfer) -> float:
    """First frequency between 1 Hz and 1 GHz where |transfer| falls through 1."""
    steps = 1800
    frequencies = [10 ** (9 * k / steps) for k in range(steps + 1)]
    for low, high in zip(frequencies, frequencies[1:]):
        if abs(transfer(low)) >= 1 > abs(transfer(high)):
            for _ in range(60):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if abs(transfer(middle)) >= 1 else (low, middle)
            return math.sqrt(low * high)
    raise ValueError("no unity crossing")


def margin(transfer, frequency: float) -> float:
    phase = math.degrees(cmath.phase(transfer(frequency)))
    assert -180 < phase < 0
    return 180 + phase


def hand_ac(p: dict[str, float], rin: float | None = None) -> dict[str, float]:
    """LC bench: unloaded open loop.  Probe: loop gain with RIN at OUT."""
    load = 0.0 if rin is None else 1 / rin

    def gain(f):
        return open_loop(p, f)

    def loop(f):
        return open_loop(p, f, load)

    ugf = crossing(gain)
    ugf_probe = crossing(loop)
    return {
        "gain_db": 20 * math.log10(abs(gain(1.0))),
        "ugf_hz": ugf,
        "pm_deg": margin(gain, ugf),
        "ugf_probe_hz": ugf_probe,
        "pm_probe_deg": margin(loop, ugf_probe),
        "ugf_ratio": ugf_probe / ugf,
    }


def hand_cmrr(p: dict[str, float]) -> float:
    # OUT follows Vc/2 into the stand-in's common-mode term
    gain = open_loop(p, SPOT)
    return 20 * math.log10(abs(p["sa_cmrr"] * (1 + gain) / gain - 0.5))


def hand_psrr(p: dict[str, float], ratio: float) -> float:
    # the stand-in's stages are referred to mid-supply, which moves by half of either supply
    gain = open_loop(p, SPOT)
    return 20 * math.log10(abs((1 + gain - gain / (2 * p["sa_cmrr"])) / (0.5 + gain / ratio)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def loaded_standin(rin: float) -> str:
    """The stand-in as ota_core inside an ota that has rin between INP and INN."""
    text = STANDIN.read_text()
    for old, new in ((".subckt ota ", ".subckt ota_core "), (".ends ota\n", ".ends ota_core\n")):
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text + "\n".join([
        "",
        ".subckt ota INP INN OUT VBIAS VDD VSS",
        "Xcore INP INN OUT VBIAS VDD VSS ota_core",
        f"Rin   INP INN {rin}",
        ".ends ota",
        "",
    ])


def wrapper(deck: str, parameters: dict[str, float]) -> str:
    values = " ".join(f"{name}={value:.12g}" for name, value in parameters.items())
    return "\n".join([
        f"* {deck} bench on the OTA stand-in",
        f".param vdd={VDD}",
        f".param {values}",
        ".temp 27",
        ".include standin.spice",
        f".include {deck}",
        ".end",
        "",
    ])


def launch(folder: Path, deck: str, changes: dict[str, float], rin: float | None = None) -> subprocess.Popen:
    (folder / "standin.spice").write_text(STANDIN.read_text() if rin is None else loaded_standin(rin))
    return start(folder, wrapper(deck, {**NOMINAL, **changes}), [BENCHES / deck])


AC_CASES = {
    "nominal":       {},
    # 1 Ohm in place of Rz leaves the right-half-plane zero and a lower margin
    "fast":          {"sa_cc": 3e-12, "sa_rz": 1.0},
    "offset_inside": {"sa_vos": 0.095},
    "offset_past":   {"sa_vos": 0.105},
    # OUT held by the clamp diode at 3.95 V
    "railed":        {"sa_vos": 3.0},
    "below_unity":   {"sa_gm1": 0.5e-9},
    # no Cc and p2 near 64 GHz: |A| stays above 1 past 1 GHz
    "no_crossing":   {"sa_cc": 1e-18, "sa_gm6": 10.0},
}

# stand-ins with a resistance between INP and INN; 1 Ohm against r2 leaves a
# loop gain below 1 while the open-loop gain is untouched
AC_LOADS = {"loaded": RIN, "probe_below_unity": 1.0}

REJECTION_CASES = {
    "low_p":  {"sa_cmrr": 1e4, "sa_psrrp": 1e3, "sa_psrrn": 3e4},
    "high_p": {"sa_cmrr": 1e5, "sa_psrrp": 3e4, "sa_psrrn": 1e3},
}

# gm1 that puts the open-loop gain at 10 Hz on the decks' 40 dB floor
GM1_FLOOR = NOMINAL["sa_gm1"] * 100 / abs(open_loop(NOMINAL, SPOT))

CHECK_CASES = {
    "offset_inside": {**REJECTION_CASES["low_p"], "sa_vos": 0.095},
    "offset_past":   {**REJECTION_CASES["low_p"], "sa_vos": 0.105},
    "railed":        {**REJECTION_CASES["low_p"], "sa_vos": 3.0},
    "gain_inside":   {**REJECTION_CASES["low_p"], "sa_gm1": 1.02 * GM1_FLOOR},
    "gain_past":     {**REJECTION_CASES["low_p"], "sa_gm1": 0.98 * GM1_FLOOR},
    "below_unity":   {**REJECTION_CASES["low_p"], "sa_gm1": 0.5e-9},
}


@pytest.fixture(scope="module")
def folders(tmp_path_factory: pytest.TempPathFactory) -> dict[tuple[str, str], Path]:
    keys = [("ac.sp", case) for case in [*AC_CASES, *AC_LOADS]]
    keys += [(deck, case) for deck in ("cmrr.sp", "psrr.sp") for case in [*REJECTION_CASES, *CHECK_CASES]]
    return {(deck, case): tmp_path_factory.mktemp(f"{Path(deck).stem}_{case}") for deck, case in keys}


@pytest.fixture(scope="module")
def runs(folders: dict[tuple[str, str], Path]) -> dict[tuple[str, str], subprocess.CompletedProcess]:
    started = {}
    for (deck, case), folder in folders.items():
        changes = AC_CASES.get(case, {}) if deck == "ac.sp" else {**REJECTION_CASES, **CHECK_CASES}[case]
        started[deck, case] = launch(folder, deck, changes, AC_LOADS.get(case) if deck == "ac.sp" else None)
    return finish(started)


# ----------------------------------------------------------------------------
# ac.sp
# ----------------------------------------------------------------------------
def check_ac(found: dict[str, float], hand: dict[str, float]) -> None:
    assert found["gain_db"] == pytest.approx(hand["gain_db"], abs=GAIN_DB)
    for name in ("ugf_hz", "ugf_probe_hz"):
        assert found[name] == pytest.approx(hand[name], rel=UGF_REL), name
    for name in ("pm_deg", "pm_probe_deg"):
        assert found[name] == pytest.approx(hand[name], abs=PHASE_DEG), name
    assert found["ugf_ratio"] == pytest.approx(hand["ugf_ratio"], abs=RATIO)


@pytest.mark.parametrize("case", ["nominal", "fast", "offset_inside"])
def test_ac_figures(runs, case):
    found = figures(runs["ac.sp", case], AC_FIGURES)
    check_ac(found, hand_ac({**NOMINAL, **AC_CASES[case]}))


def test_ac_cases_apart():
    nominal = hand_ac(NOMINAL)
    fast = hand_ac({**NOMINAL, **AC_CASES["fast"]})
    assert fast["ugf_hz"] > 1.5 * nominal["ugf_hz"]
    assert fast["pm_deg"] < nominal["pm_deg"] - 20


def test_ac_loaded_input(runs):
    """RIN loads OUT in the follower only, so the probe must read the lower loop gain."""
    hand = hand_ac(NOMINAL, rin=RIN)
    found = figures(runs["ac.sp", "loaded"], AC_FIGURES)
    check_ac(found, hand)
    assert hand["ugf_ratio"] < 1 - 20 * RATIO


def test_ac_loaded_input_needs_current_injection():
    """Voltage injection alone reads Tv = A + Zo / RIN, well off the loop gain."""
    def voltage_only(f):
        return open_loop(NOMINAL, f) + output_impedance(NOMINAL, f) / RIN

    def loop(f):
        return open_loop(NOMINAL, f, 1 / RIN)

    assert crossing(voltage_only) / crossing(loop) > 1 + 20 * UGF_REL


def test_ac_figure_file(runs, folders):
    run = runs["ac.sp", "nominal"]
    written = printed((folders["ac.sp", "nominal"] / "ac_figures.txt").read_text())
    assert set(written) == set(AC_FIGURES)
    assert set(printed(run.stdout)) == set(AC_FIGURES)
    assert {name: float(texts[0]) for name, texts in written.items()} == figures(run, AC_FIGURES)


@pytest.mark.parametrize("case, message", [
    ("offset_past",       "LC-feedback bench output is 0.10"),
    ("railed",            "LC-feedback bench output is 2.30"),
    ("below_unity",       "open-loop gain at 1 Hz is not above 0 dB"),
    ("no_crossing",       "open-loop gain does not fall through 0 dB"),
    ("probe_below_unity", "loop gain at the probe does not fall through 0 dB"),
])
def test_ac_fails(runs, case, message):
    run = runs["ac.sp", case]
    assert run.returncode != 0
    assert f"Error: {message}" in run.stdout
    with pytest.raises(BenchFailure):
        figures(run, AC_FIGURES)
    assert not set(AC_FIGURES) & set(printed(run.stdout))


# ----------------------------------------------------------------------------
# cmrr.sp and psrr.sp
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", list(REJECTION_CASES))
def test_cmrr(runs, case):
    parameters = {**NOMINAL, **REJECTION_CASES[case]}
    found = figures(runs["cmrr.sp", case], CMRR_FIGURES)
    assert found["cmrr_db"] == pytest.approx(hand_cmrr(parameters), abs=REJECTION_DB)
    assert found["cmrr_db"] == pytest.approx(20 * math.log10(parameters["sa_cmrr"]), abs=0.01)


@pytest.mark.parametrize("case", list(REJECTION_CASES))
def test_psrr(runs, case):
    parameters = {**NOMINAL, **REJECTION_CASES[case]}
    found = figures(runs["psrr.sp", case], PSRR_FIGURES)
    assert found["psrr_p_db"] == pytest.approx(hand_psrr(parameters, parameters["sa_psrrp"]), abs=REJECTION_DB)
    assert found["psrr_n_db"] == pytest.approx(hand_psrr(parameters, parameters["sa_psrrn"]), abs=REJECTION_DB)


def test_psrr_sides_apart():
    """The two cases differ by more than 20 dB on each side, in opposite senses."""
    low, high = ({**NOMINAL, **REJECTION_CASES[case]} for case in ("low_p", "high_p"))
    assert hand_psrr(high, high["sa_psrrp"]) - hand_psrr(low, low["sa_psrrp"]) > 20
    assert hand_psrr(low, low["sa_psrrn"]) - hand_psrr(high, high["sa_psrrn"]) > 20


@pytest.mark.parametrize("case", ["offset_inside", "gain_inside"])
@pytest.mark.parametrize("deck, names", [("cmrr.sp", CMRR_FIGURES), ("psrr.sp", PSRR_FIGURES)])
def test_rejection_inside_checks(runs, deck, names, case):
    parameters = {**NOMINAL, **CHECK_CASES[case]}
    found = figures(runs[deck, case], names)
    if deck == "cmrr.sp":
        assert found["cmrr_db"] == pytest.approx(hand_cmrr(parameters), abs=REJECTION_DB)
    else:
        assert found["psrr_p_db"] == pytest.approx(hand_psrr(parameters, parameters["sa_psrrp"]), abs=REJECTION_DB)
        assert found["psrr_n_db"] == pytest.approx(hand_psrr(parameters, parameters["sa_psrrn"]), abs=REJECTION_DB)


@pytest.mark.parametrize("case, message", [
    ("offset_past", r" is 0\.10\d* V off its input at DC"),
    ("railed",      r" is 2\.30\d* V off its input at DC"),
    ("gain_past",   r"open-loop gain at 10 Hz is 39\.8\d* dB, below 40 dB"),
    ("below_unity", r"open-loop gain at 10 Hz is -\d+\.\d+ dB, below 40 dB"),
])
@pytest.mark.parametrize("deck, names", [("cmrr.sp", CMRR_FIGURES), ("psrr.sp", PSRR_FIGURES)])
def test_rejection_fails(runs, deck, names, case, message):
    run = runs[deck, case]
    assert run.returncode != 0
    assert re.search(r"^Error: .*" + message, run.stdout, re.MULTILINE), run.stdout
    with pytest.raises(BenchFailure):
        figures(run, names)
    assert not set(names) & set(printed(run.stdout))


# ----------------------------------------------------------------------------
# gbw_ratio.py
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def gbw_tt() -> float:
    done = subprocess.run([sys.executable, "-m", "ducat", "analyse", str(DESIGN), "--corner", "tt", "--json"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    return json.loads(done.stdout)["corners"]["tt"]["gbw_hz"]


def post(folder: Path, corner: str | None = "tt", arguments: list[str] | None = None):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    environment.pop("SIGNOFF_CORNER", None)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    return subprocess.run([sys.executable, str(POST), *(arguments if arguments is not None else [str(DESIGN)])],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_post_ratio(tmp_path, gbw_tt):
    (tmp_path / "ac_figures.txt").write_text("gain_db = 1.0e+02\nugf_hz = 2.000000e+06\npm_deg = 8.4e+01\n")
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert list(found) == ["gbw_hand_ratio"]
    assert float(found["gbw_hand_ratio"][0]) == pytest.approx(2e6 / gbw_tt, rel=1e-6)


def test_post_on_deck_output(runs, folders, gbw_tt):
    done = post(folders["ac.sp", "nominal"])
    assert done.returncode == 0, done.stderr
    ugf = figures(runs["ac.sp", "nominal"], AC_FIGURES)["ugf_hz"]
    assert float(printed(done.stdout)["gbw_hand_ratio"][0]) == pytest.approx(ugf / gbw_tt, rel=1e-6)


@pytest.mark.parametrize("text, corner, message", [
    (None,                                   "tt",    "cannot read"),
    ("ugf_hz = 2.0e+06\nugf_hz 2.1e+06\n",   "tt",    "not a figure line"),
    ("ugf_hz = 2.0e+06x\n",                  "tt",    "not a number"),
    ("ugf_hz = 2.0e+06\nugf_hz = 2.1e+06\n", "tt",    "given twice"),
    ("gain_db = 1.0e+02\n",                  "tt",    "holds no ugf_hz"),
    ("ugf_hz = 0\n",                         "tt",    "not a positive number"),
    ("ugf_hz = nan\n",                       "tt",    "not a positive number"),
    ("ugf_hz = 2.0e+06\n",                   "nokit", "no locked corner 'nokit'"),
    ("ugf_hz = 2.0e+06\n",                   None,    "SIGNOFF_CORNER is not set"),
])
def test_post_refuses(tmp_path, text, corner, message):
    if text is not None:
        (tmp_path / "ac_figures.txt").write_text(text)
    done = post(tmp_path, corner)
    assert done.returncode != 0
    assert message in done.stderr
    assert "gbw_hand_ratio" not in done.stdout


@pytest.mark.parametrize("arguments, message", [
    ([],                                      "usage"),
    ([str(DESIGN), str(DESIGN)],              "usage"),
    ([str(ROOT / "designs" / "missing.toml")], "no design file"),
])
def test_post_refuses_arguments(tmp_path, arguments, message):
    (tmp_path / "ac_figures.txt").write_text("ugf_hz = 2.0e+06\n")
    done = post(tmp_path, "tt", arguments)
    assert done.returncode != 0
    assert message in done.stderr
