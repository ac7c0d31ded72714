# ============================================================================
# ducat/sizing/report.py : text and JSON of the sizing commands
# ============================================================================
from __future__ import annotations

import json
import math
from dataclasses import asdict
from typing import Optional

from ducat.sizing.design import Design
from ducat.sizing.first_cut import FirstCut
from ducat.sizing.miller import Analysis, Margin, RzWindow

__all__ = ["analysis_json", "analysis_text", "first_cut_text"]

# column, heading, scale, format
COLUMNS = (
    ("corner",        "corner",       None,  "{:<8}"),
    ("gain_db",       "gain dB",      1,     "{:>7.1f}"),
    ("ugf_hz",        "UGF kHz",      1e-3,  "{:>8.0f}"),
    ("gbw_hz",        "GBW kHz",      1e-3,  "{:>8.0f}"),
    ("pm_deg",        "PM deg",       1,     "{:>7.1f}"),
    ("pm_p3_deg",     "PM p3",        1,     "{:>6.1f}"),
    ("p2_hz",         "p2 kHz",       1e-3,  "{:>7.0f}"),
    ("z_hz",          "z kHz",        1e-3,  "{:>8.0f}"),
    ("sr_rise_vus",   "SR+ V/us",     1,     "{:>8.2f}"),
    ("sr_fall_vus",   "SR- V/us",     1,     "{:>8.2f}"),
    ("idd_ua",        "IDD uA",       1,     "{:>7.2f}"),
    ("noise_100k_nv", "vn nV",        1,     "{:>6.1f}"),
    ("icmr_lo_v",     "CM lo V",      1,     "{:>7.2f}"),
    ("icmr_hi_v",     "CM hi V",      1,     "{:>7.2f}"),
    ("rz_ohm",        "Rz ohm",       1,     "{:>7.0f}"),
    ("cc_f",          "Cc pF",        1e12,  "{:>6.2f}"),
)


def cell(value, scale, form: str) -> str:
    if value is None:
        return "none".rjust(len(form.format(0.0)))
    return form.format(value if scale is None else value * scale)


def analysis_text(analyses: list[Analysis], margins: Optional[list[Margin]] = None,
                  window: Optional[RzWindow] = None) -> str:
    heads = []
    for name, head, scale, form in COLUMNS:
        width = len(form.format("x" if scale is None else 0.0))
        heads.append(head.rjust(width) if scale is not None else head.ljust(width))
    lines = ["  ".join(heads)]
    for analysis in analyses:
        lines.append("  ".join(cell(getattr(analysis, name), scale, form) for name, _, scale, form in COLUMNS))
    if margins:
        lines += ["", "least margin of each binding row:"]
        for margin in margins:
            word = "min" if margin.sense == "min" else "max"
            lines.append(f"  {margin.row:<16} {margin.value:>12.5g} at {margin.corner:<8} "
                         f"{word} {margin.limit:g}  margin {100 * margin.margin:+.1f} %")
    if window is not None:
        lines += ["", f"Rz window at tt: {window.least_ohm:.0f} ohm (margin {window.pm_deg:g} deg at "
                      f"{window.least_corner}) to {window.most_ohm:.0f} ohm (UGF {window.ratio:g} x GBW)"]
    return "\n".join(lines) + "\n"


def clean(value):
    if isinstance(value, float) and not math.isfinite(value):
        return None
    return value


def analysis_json(analyses: list[Analysis], margins: Optional[list[Margin]] = None,
                  window: Optional[RzWindow] = None) -> str:
    data = {"corners": {analysis.corner: {key: clean(value) for key, value in analysis.as_dict().items()}
                        for analysis in analyses}}
    if margins is not None:
        data["margins"] = [asdict(margin) for margin in margins]
    if window is not None:
        data["rz_window"] = asdict(window)
    return json.dumps(data, indent=2) + "\n"


def first_cut_text(cut: FirstCut) -> str:
    lines = [f"  {name:<14} {value:.5g}" for name, value in cut.steps.items()]
    lines += [f"  note: {note}" for note in cut.notes]
    return "first cut:\n" + "\n".join(lines) + "\n"


def fault_text(result: dict) -> str:
    lines = [f"planted design faults at {result['corner']}, the least-margin corner of the phase margin:",
             f"  {'fault':<16} {'factor':>7} {'PM deg':>7} {'gain dB':>8} {'SR- V/us':>9}"]
    for figure in result["figures"]:
        lines.append(f"  {figure.fault:<16} {figure.factor:>7.3f} {figure.pm_deg:>7.2f} {figure.gain_db:>8.2f} "
                     f"{figure.sr_fall_vus:>9.3f}")
    lines.append("crossings (largest factor at which the row fails):")
    for item in result["crossings"]:
        found = "none" if item.factor is None else f"{item.factor:.3f}"
        lines.append(f"  {item.fault:<16} {item.row:<13} {found:>6}  (analysed down to {item.lowest:.3f})")
    return "\n".join(lines) + "\n"
