# ============================================================================
# tests/test_miller_level1.py : square-law analysis against level-1 ngspice
# ============================================================================
from __future__ import annotations

import math
import re
from dataclasses import replace

import pytest

from bench import CASES, BenchFailure, figures, finish, start
from ducat.sizing.design import Design, load_design
from ducat.sizing.miller import Analysis, analyse

DESIGNS = ("miller_level1", "miller_level1_rz")
OTA = CASES / "miller_level1.sp"
AC_BENCH = CASES / "miller_level1_ac.sp"
PZ_BENCH = CASES / "miller_level1_pz.sp"

AC_FIGURES = ("i5_ua", "i7_ua", "ib5_a", "ib7_a", "vinm_v", "gain_db", "ugf_hz", "pm_deg")
SPREAD      = 0.10      # gain in V/V, GBW, UGF, p2 and the zero
PM_SPREAD   = 5.0       # deg
BIAS_SPREAD = 1e-4      # M5 and M7 against the file's currents
IMAG_SHARE  = 1e-6      # imaginary part of a real root, against its real part

ROOT_LINE = re.compile(r"^\s*(pole|zero)\((\d+)\)\s*=\s*(\S+?)\s*,\s*(\S+)\s*$", re.MULTILINE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def design_params(design: Design) -> str:
    law = design.square_law
    values = {
        "kn": law.kn, "kp": law.kp, "vtn": law.vtn, "vtp": law.vtp,
        "lambda_n": law.lambda_n, "lambda_p": law.lambda_p,
        "vdd": design.vdd, "vss": design.vss, "vcm": design.common_mode, "cl": design.cl,
        "cc": design.cc, "rz": design.rz, "itail": design.itail, "isink": design.isink,
    }
    for role in ("pair", "load", "tail", "driver", "sink"):
        size = design.size(role)
        values[f"w_{role}"] = size.width_um
        values[f"l_{role}"] = size.length_um
    return param_lines(values)


def param_lines(values: dict[str, float]) -> str:
    return "".join(f".param {name:<9} = {value:.12g}\n" for name, value in values.items())


def wrapper(title: str, includes: list[str]) -> str:
    return "\n".join([f"* {title}", *(f".include {name}" for name in includes), ".end", ""])


# ----------------------------------------------------------------------------
# Pole-zero output
# ----------------------------------------------------------------------------
def open_loop_roots(output: str) -> dict[str, float]:
    """p1, p2 and the signed zero in Hz from the pz lines of a run, refusing
    anything but two real poles in the left half-plane and one real zero."""
    roots: dict[str, list[complex]] = {"pole": [], "zero": []}
    for kind, _, real, imag in ROOT_LINE.findall(output):
        try:
            roots[kind].append(complex(float(real), float(imag)))
        except ValueError:
            raise BenchFailure(f"{kind} {real},{imag} is not a number\n{output}") from None
    if len(roots["pole"]) != 2 or len(roots["zero"]) != 1:
        raise BenchFailure(f"expected 2 poles and 1 zero, found {len(roots['pole'])} and "
                           f"{len(roots['zero'])}\n{output}")
    for kind, found in roots.items():
        for root in found:
            if not math.isfinite(root.real) or abs(root.imag) > IMAG_SHARE * abs(root.real):
                raise BenchFailure(f"{kind} {root} is not a real root\n{output}")
    if any(pole.real >= 0 for pole in roots["pole"]):
        raise BenchFailure(f"a pole lies in the right half-plane: {roots['pole']}\n{output}")
    p1, p2 = sorted(-pole.real / (2 * math.pi) for pole in roots["pole"])
    return {"p1_hz": p1, "p2_hz": p2, "z_hz": roots["zero"][0].real / (2 * math.pi)}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, dict]:
    designs = {name: load_design(CASES / f"{name}.toml") for name in DESIGNS}
    folders = {name: tmp_path_factory.mktemp(name) for name in DESIGNS}

    # AC bench, then the pole-zero bench at the bias the AC bench found
    started = {}
    for name, design in designs.items():
        (folders[name] / "design.sp").write_text(design_params(design))
        text = wrapper(f"{name} on level-1 models, LC feedback",
                       ["design.sp", OTA.name, AC_BENCH.name])
        started[name] = start(folders[name], text, [OTA, AC_BENCH])
    ac = {name: figures(run, AC_FIGURES) for name, run in finish(started).items()}

    started = {}
    for name in DESIGNS:
        bias = {"vinm": ac[name]["vinm_v"], "ib5": ac[name]["ib5_a"], "ib7": ac[name]["ib7_a"]}
        (folders[name] / "bias.sp").write_text(param_lines(bias))
        text = wrapper(f"{name} on level-1 models, open loop",
                       ["design.sp", "bias.sp", OTA.name, PZ_BENCH.name])
        started[name] = start(folders[name], text, [PZ_BENCH])
    pz = {}
    for name, run in finish(started).items():
        figures(run, ("vout_v",))
        pz[name] = open_loop_roots(run.stdout)

    return {name: {"design": designs[name], "analysis": analyse(designs[name]), **ac[name], **pz[name]}
            for name in DESIGNS}


def figures_text(analysis: Analysis, found: dict) -> str:
    return (f"analysis gain {analysis.gain_db:.2f} dB, GBW {analysis.gbw_hz / 1e6:.3f} MHz, "
            f"UGF {analysis.ugf_hz / 1e6:.3f} MHz, p2 {analysis.p2_hz / 1e6:.3f} MHz, "
            f"z {analysis.z_hz / 1e6:.2f} MHz, PM {analysis.pm_deg:.2f} deg; "
            f"ngspice gain {found['gain_db']:.2f} dB, UGF {found['ugf_hz'] / 1e6:.3f} MHz, "
            f"p2 {found['p2_hz'] / 1e6:.3f} MHz, z {found['z_hz'] / 1e6:.2f} MHz, PM {found['pm_deg']:.2f} deg")


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", DESIGNS)
def test_bias_at_file_currents(runs, name):
    found, design = runs[name], runs[name]["design"]
    assert found["i5_ua"] == pytest.approx(design.itail * 1e6, rel=BIAS_SPREAD)
    assert found["i7_ua"] == pytest.approx(design.isink * 1e6, rel=BIAS_SPREAD)
    assert found["vinm_v"] == pytest.approx(design.common_mode, abs=1e-3)


# ----------------------------------------------------------------------------
# Analysis against simulation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", DESIGNS)
def test_gain(runs, name):
    found, analysis = runs[name], runs[name]["analysis"]
    assert 10 ** (analysis.gain_db / 20) == pytest.approx(10 ** (found["gain_db"] / 20), rel=SPREAD), \
        figures_text(analysis, found)


@pytest.mark.parametrize("name", DESIGNS)
def test_gbw_against_simulated_ugf(runs, name):
    found, analysis = runs[name], runs[name]["analysis"]
    assert analysis.gbw_hz == pytest.approx(found["ugf_hz"], rel=SPREAD), figures_text(analysis, found)


@pytest.mark.parametrize("name", DESIGNS)
def test_ugf(runs, name):
    found, analysis = runs[name], runs[name]["analysis"]
    assert analysis.ugf_hz == pytest.approx(found["ugf_hz"], rel=SPREAD), figures_text(analysis, found)


@pytest.mark.parametrize("name", DESIGNS)
def test_second_pole(runs, name):
    found, analysis = runs[name], runs[name]["analysis"]
    assert analysis.p2_hz == pytest.approx(found["p2_hz"], rel=SPREAD), figures_text(analysis, found)


@pytest.mark.parametrize("name", DESIGNS)
def test_zero(runs, name):
    found, analysis = runs[name], runs[name]["analysis"]
    assert analysis.z_hz is not None
    assert analysis.z_hz == pytest.approx(found["z_hz"], rel=SPREAD), figures_text(analysis, found)


@pytest.mark.parametrize("name", DESIGNS)
def test_phase_margin(runs, name):
    found, analysis = runs[name], runs[name]["analysis"]
    assert abs(analysis.pm_deg - found["pm_deg"]) <= PM_SPREAD, figures_text(analysis, found)


def test_zero_sides(runs):
    assert runs["miller_level1"]["z_hz"] > 0
    assert runs["miller_level1_rz"]["z_hz"] < 0


# A factor of two in Cc, CL or lambda must fall outside the spreads above.
def test_spread_catches_a_factor_of_two(runs):
    found = runs["miller_level1"]
    design = found["design"]
    law = design.square_law
    doubled_lambda = replace(design, square_law=replace(law, lambda_n=2 * law.lambda_n, lambda_p=2 * law.lambda_p))
    gain = 10 ** (analyse(doubled_lambda).gain_db / 20)
    assert gain != pytest.approx(10 ** (found["gain_db"] / 20), rel=SPREAD)
    assert analyse(replace(design, cc=2 * design.cc)).gbw_hz != pytest.approx(found["ugf_hz"], rel=SPREAD)
    assert analyse(replace(design, cl=2 * design.cl)).p2_hz != pytest.approx(found["p2_hz"], rel=SPREAD)


# ----------------------------------------------------------------------------
# Pole-zero lines
# ----------------------------------------------------------------------------
PZ_LINES = """
pole(1) = -7.28275633380e+07,0.000000000000e+00
pole(2) = -1.84465356823e+03,0.000000000000e+00
zero(1) = 3.268360865449e+08,0.000000000000e+00
"""


def test_roots_in_either_order():
    swapped = "\n".join(PZ_LINES.strip().splitlines()[i] for i in (1, 0, 2))
    for text in (PZ_LINES, swapped):
        roots = open_loop_roots(text)
        assert roots["p1_hz"] == pytest.approx(1.84465356823e3 / (2 * math.pi))
        assert roots["p2_hz"] == pytest.approx(7.28275633380e7 / (2 * math.pi))
        assert roots["z_hz"] == pytest.approx(3.268360865449e8 / (2 * math.pi))


@pytest.mark.parametrize("text, message", [
    ("", "expected 2 poles"),
    (PZ_LINES.replace("zero(1)", "pole(3)"), "expected 2 poles"),
    (PZ_LINES.replace("0.000000000000e+00\nzero", "1.0e+06\nzero"), "not a real root"),
    (PZ_LINES.replace("-1.84465356823e+03", "1.84465356823e+03"), "right half-plane"),
    (PZ_LINES.replace("-1.84465356823e+03", "nan"), "not a real root"),
    (PZ_LINES.replace("-1.84465356823e+03", "-1.8x4e+03"), "not a number"),
])
def test_roots_refused(text, message):
    with pytest.raises(BenchFailure, match=message):
        open_loop_roots(text)
