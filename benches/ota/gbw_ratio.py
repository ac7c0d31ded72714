#!/usr/bin/env python3
# ============================================================================
# benches/ota/gbw_ratio.py : simulated UGF over the hand-sizing GBW
# ============================================================================
"""Usage: SIGNOFF_DIR=RUN SIGNOFF_CORNER=CORNER python3 benches/ota/gbw_ratio.py DESIGN"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FIGURES_FILE = "ac_figures.txt"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TIMEOUT = 120


class PostError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
def read_figures(path: Path) -> dict[str, float]:
    """Every line of the deck's figure file, as name = number."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PostError(f"cannot read {path}: {error.strerror}") from None

    found: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise PostError(f"{path}:{number}: not a figure line: {line.strip()!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise PostError(f"{path}:{number}: {name} = {text_value} is not a number") from None
        if name in found:
            raise PostError(f"{path}:{number}: {name} given twice")
        found[name] = value
    return found


def positive(value: object, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PostError(f"{what} is not a positive number: {value!r}")
    return float(value)


def hand_gbw(design: Path, corner: str) -> float:
    """gbw_hz of the hand analysis of design at corner, run afresh."""
    command = [sys.executable, "-m", "ducat", "analyse", str(design), "--corner", corner, "--json"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise PostError(f"analyse gave no result within {TIMEOUT} s") from None
    if done.returncode != 0:
        message = done.stderr.strip() or done.stdout.strip() or f"exit {done.returncode}"
        raise PostError(f"analyse of {design} at {corner} failed: {message}")

    try:
        analysis = json.loads(done.stdout)
        gbw = analysis["corners"][corner]["gbw_hz"]
    except (ValueError, KeyError, TypeError):
        raise PostError(f"analyse of {design} at {corner} gave no gbw_hz") from None
    return positive(gbw, f"gbw_hz of {design} at {corner}")


# ----------------------------------------------------------------------------
# Ratio
# ----------------------------------------------------------------------------
def gbw_hand_ratio(arguments: list[str], environment: dict[str, str]) -> float:
    if len(arguments) != 1:
        raise PostError("usage: gbw_ratio.py DESIGN")
    design = Path(arguments[0]).resolve()
    if not design.is_file():
        raise PostError(f"no design file {arguments[0]}")

    corner = environment.get("SIGNOFF_CORNER", "").strip()
    if not corner:
        raise PostError("SIGNOFF_CORNER is not set")
    folder = environment.get("SIGNOFF_DIR", "").strip()
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")

    figures = read_figures(Path(folder) / FIGURES_FILE)
    if "ugf_hz" not in figures:
        raise PostError(f"{Path(folder) / FIGURES_FILE} holds no ugf_hz")
    ugf = positive(figures["ugf_hz"], "ugf_hz")
    return ugf / hand_gbw(design, corner)


def main(arguments: list[str] | None = None) -> int:
    try:
        ratio = gbw_hand_ratio(sys.argv[1:] if arguments is None else arguments, dict(os.environ))
    except PostError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"gbw_hand_ratio = {ratio:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
