# ============================================================================
# tests/test_mirror_bench.py : mirror bench on stand-in netlists in ngspice
# ============================================================================
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "prims" / "mirror.sp"
CASES = Path(__file__).resolve().parent / "cases"

FIGURES = ("n_d1_err_pct", "n_d2_err_pct", "p_d1_err_pct")
EXACT = 0.05
LIMIT = 1.0
TIMEOUT = 120

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*Error\b", re.MULTILINE | re.IGNORECASE)

# typical corner of signoff/prims_sky130.toml
CORNER = "tt"
VDD = 3.3
TEMP = 27


class BenchFailure(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def wrapper(case: str) -> str:
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return "\n".join([
        f"* mirror bench on {case}",
        f".lib {library} {CORNER}",
        f".param vdd={VDD}",
        f".temp {TEMP}",
        f".include {case}",
        f".include {DECK.name}",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def runs(tmp_path_factory: pytest.TempPathFactory) -> dict[str, subprocess.CompletedProcess]:
    # The runs are started together, because each spends a few seconds
    # loading the SKY130 models.
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    started = {}
    for case in sorted(CASES.glob("mirror_*.spice")):
        folder = tmp_path_factory.mktemp(case.stem)
        shutil.copy(case, folder / case.name)
        shutil.copy(DECK, folder / DECK.name)
        (folder / "run.sp").write_text(wrapper(case.name))
        started[case.stem] = subprocess.Popen(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    finished = {}
    for name, process in started.items():
        try:
            output, _ = process.communicate(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            output, _ = process.communicate()
        finished[name] = subprocess.CompletedProcess(process.args, process.returncode, output)
    return finished


def printed(output: str) -> dict[str, float]:
    figures = {}
    for name, value in FIGURE_LINE.findall(output):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def figures(run: subprocess.CompletedProcess) -> dict[str, float]:
    """Bench figures of a run, refusing a run that failed or left one out."""
    found = printed(run.stdout)
    missing = [name for name in FIGURES if name not in found]
    if run.returncode != 0 or ERROR_LINE.search(run.stdout) or missing:
        raise BenchFailure(f"exit {run.returncode}, missing {missing}\n{run.stdout}")
    return found


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def test_exact_ratio(runs):
    found = figures(runs["mirror_exact"])
    for name in FIGURES:
        assert abs(found[name]) <= EXACT, (name, found[name])


def test_wide_d2_exceeds_limit(runs):
    found = figures(runs["mirror_n_d2_wide"])
    assert found["n_d2_err_pct"] > LIMIT
    assert abs(found["n_d1_err_pct"]) <= EXACT
    assert abs(found["p_d1_err_pct"]) <= EXACT


def test_narrow_p_d1_exceeds_limit(runs):
    found = figures(runs["mirror_p_d1_narrow"])
    assert found["p_d1_err_pct"] < -LIMIT
    assert abs(found["n_d1_err_pct"]) <= EXACT
    assert abs(found["n_d2_err_pct"]) <= EXACT


def test_missing_mirror_p_fails(runs):
    run = runs["mirror_p_missing"]
    with pytest.raises(BenchFailure):
        figures(run)
    assert "p_d1_err_pct" not in printed(run.stdout)
