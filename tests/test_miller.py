# ============================================================================
# tests/test_miller.py : sizing module, design files and design points
# ============================================================================
from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

import pytest

from ducat.cli import main
from ducat.sizing import miller
from ducat.sizing.design import Size, design_text, load_design, parse_design
from ducat.sizing.first_cut import Targets, kit_targets, size
from ducat.sizing.miller import Corner, SquareLawDevices, TableDevices, analyse, least, rz_window
from ducat.sizing.passives import PassiveCorner, mim_capacitance, poly_resistance

ROOT = Path(__file__).resolve().parents[1]
DESIGNS = {kit: ROOT / "designs" / f"ota_{kit}.toml" for kit in ("sky130", "sg13g2")}
CASES = Path(__file__).resolve().parent / "cases"


def corner(kit: str, name: str) -> Corner:
    return next(item for item in miller.locked_corners(kit) if item.name == name)


# ============================================================================
# The IPN worked design
# ============================================================================
# "Design of a two-stage CMOS operational amplifier", section "Diseño del Op Amp":
# CL 10 pF, GB 5 MHz, SR 10 V/us, gain above 3000 V/V, 2.5 V, 0.5 um channels,
# 60 deg.  The document's text breaks off after "ICMR = 1.25 V a", so the upper
# end of 2.0 V is stated here, with the process below.
IPN_PROCESS = SquareLawDevices(kn=110e-6, kp=50e-6, vtn=0.7, vtp=0.7, lambda_n=0.04, lambda_p=0.05)
IPN_TARGETS = Targets(vdd=2.5, vss=0.0, cl=10e-12, gain_db=20 * math.log10(3000), gbw_hz=5e6, pm_deg=60,
                      slew_vus=10, icmr_lo=1.25, icmr_hi=2.0, length_um=0.5, vt_spread=0.15)

# hand figures: Cc = 0.22 CL, I5 = SR Cc, (W/L)3 = I5 / (K'p (2.5 - 2.0 - 0.85 + 0.55)^2),
# gm1 = 2 pi GB Cc, (W/L)1 = gm1^2 / (K'n I5), VDS5 = 1.25 - sqrt(I5 / beta1) - 0.85,
# (W/L)5 = 2 I5 / (K'n VDS5^2), gm6 = 10 gm1, gm4 = sqrt(K'p (W/L)3 I5),
# (W/L)6 = (W/L)3 gm6 / gm4, I6 = gm6^2 / (2 K'p (W/L)6), (W/L)7 = (I6 / I5) (W/L)5
IPN_HAND = {
    "cc":      2.2e-12,
    "i5":      22e-6,
    "wl3":     11.0,
    "gm1":     69.12e-6,
    "wl1":     1.974,
    "vds5sat": 0.0816,
    "wl5":     60.07,
    "gm6":     691.2e-6,
    "gm4":     110.0e-6,
    "wl6":     69.12,
    "i6":      69.12e-6,
    "wl7":     188.7,
    "gain":    7755.0,
    "power":   228e-6,
}
# the module carries Cc = 0.2215 CL, the exact ratio for 60 deg with the zero at 10 GB
IPN_SPREAD = 0.015


@pytest.fixture(scope="module")
def ipn():
    return size(IPN_TARGETS, IPN_PROCESS)


@pytest.mark.parametrize("step", IPN_HAND)
def test_ipn_step(ipn, step):
    assert ipn.steps[step] == pytest.approx(IPN_HAND[step], rel=IPN_SPREAD)


def test_ipn_design_meets_its_gain(ipn):
    assert ipn.notes == ()
    result = analyse(ipn.design, IPN_PROCESS)
    assert result.gain1 * result.gain2 == pytest.approx(IPN_HAND["gain"], rel=IPN_SPREAD)
    assert result.gbw_hz == pytest.approx(5e6, rel=1e-9)
    assert result.pm_eq6_deg == pytest.approx(60, abs=0.01)
    assert result.sr_rise_vus == pytest.approx(10, rel=1e-9)
    assert result.vos_sys_mv == pytest.approx(0, abs=1e-9)


def test_ipn_design_writes_and_reads_back(ipn, tmp_path):
    path = tmp_path / "ipn.toml"
    path.write_text(design_text(ipn.design, "IPN first cut"))
    again = load_design(path)
    assert again.sizes["driver"].width_um == pytest.approx(ipn.design.sizes["driver"].width_um, rel=1e-5)
    assert analyse(again).pm_deg == pytest.approx(analyse(ipn.design, IPN_PROCESS).pm_deg, rel=1e-4)


def test_icmr_low_out_of_reach():
    targets = dataclasses.replace(IPN_TARGETS, icmr_lo=1.15)
    with pytest.raises(ValueError, match="icmr_lo"):
        size(targets, IPN_PROCESS)


def test_margin_out_of_reach():
    with pytest.raises(ValueError, match="pm_deg"):
        dataclasses.replace(IPN_TARGETS, pm_deg=85)


# ============================================================================
# Equations of the square-law form
# ============================================================================
def square_law_design(**changes):
    data = {
        "square_law": {"kn": 110e-6, "kp": 50e-6, "vtn": 0.7, "vtp": 0.7, "lambda_n": 0.04, "lambda_p": 0.05},
        "supply": {"vdd": 3.3, "vss": 0.0},
        "load": {"cl": 10e-12},
        "compensation": {"cc": 3e-12, "rz": 0.0},
        "currents": {"itail": 20e-6, "isink": 100e-6},
        "devices": {"pair": [10.0, 1.0], "load": [20.0, 1.0], "tail": [5.0, 1.0],
                    "driver": [200.0, 1.0], "sink": [50.0, 1.0]},
    }
    for key, value in changes.items():
        section, name = key.split("__")
        if value is None:
            del data[section][name]
        else:
            data[section][name] = value
    return parse_design(data, "case")


def test_zero_moves_to_left_half_plane_above_one_over_gm6():
    design = square_law_design()
    gm6 = analyse(design).gm6_s
    right = analyse(square_law_design(compensation__rz=0.9 / gm6))
    left = analyse(square_law_design(compensation__rz=1.1 / gm6))
    cancelled = analyse(square_law_design(compensation__rz=1 / gm6))
    assert analyse(design).z_hz == pytest.approx(gm6 / (2 * math.pi * 3e-12), rel=1e-9)
    assert right.z_hz > 0 > left.z_hz
    assert cancelled.z_hz is None or abs(cancelled.z_hz) > 1e12
    assert left.pm_deg > cancelled.pm_deg > right.pm_deg


def test_slew_takes_the_sink_share():
    # 40 uA in the sink leaves 20 uA for CL, under the tail's share of Cc
    result = analyse(square_law_design(currents__isink=40e-6))
    assert result.sr_rise_vus == pytest.approx(20e-6 / 3e-12 / 1e6)
    assert result.sr_fall_vus == pytest.approx((40e-6 - 20e-6) / 10e-12 / 1e6)
    result = analyse(square_law_design(currents__isink=100e-6))
    assert result.sr_fall_vus == pytest.approx(result.sr_rise_vus)


def test_gain_from_lambda():
    result = analyse(square_law_design())
    gm1 = math.sqrt(2 * 110e-6 * 10 * 10e-6)
    assert result.gm1_s == pytest.approx(gm1)
    assert result.gain1 == pytest.approx(gm1 / (10e-6 * 0.09))
    assert result.idd_ua == pytest.approx(120)


# ============================================================================
# Design files
# ============================================================================
@pytest.mark.parametrize("changes, message", [
    ({"devices__pair": None}, "missing size pair"),
    ({"devices__pair": [10.0]}, r"must be \[W, L\]"),
    ({"devices__pair": [-10.0, 1.0]}, "positive"),
    ({"devices__pair": [0.0, 1.0]}, "positive"),
    ({"devices__pair": ["ten", 1.0]}, "positive number"),
    ({"compensation__cc": 0.0}, "cc in \\[compensation\\] must be positive"),
    ({"compensation__cc": -3e-12}, "must be positive"),
    ({"currents__itail": 0}, "itail"),
    ({"load__cl": "25p"}, "not a number"),
    ({"supply__vdd": None}, "missing vdd"),
    ({"supply__vdd": -1.0}, "vdd"),
    ({"compensation__rz": float("nan")}, "not a number"),
])
def test_bad_square_law_file(changes, message):
    with pytest.raises(ValueError, match=message):
        square_law_design(**changes)


def kit_data() -> dict:
    import tomllib
    return tomllib.loads(DESIGNS["sky130"].read_text())


@pytest.mark.parametrize("edit, message", [
    (lambda data: data.update(kit="nokit"), "unknown kit 'nokit'"),
    (lambda data: data.update(currents={"itail": 15e-6, "isink": 45e-6}), r"\[currents\] is refused"),
    (lambda data: data["devices"].update(sink=[36.0, 4.0]), "sink in \\[devices\\] is refused"),
    (lambda data: data["compensation"].update(cc=11e-12), "belongs to a square-law file"),
    (lambda data: data["mirror"].update(sink=0), "whole number"),
    (lambda data: data["mirror"].update(sink=2.5), "whole number"),
    (lambda data: data["mirror"].pop("master"), "missing master"),
    (lambda data: data["devices"].pop("driver"), "missing size driver"),
    (lambda data: data.update(extra={"x": 1}), "unknown key 'extra'"),
    (lambda data: data["mirror"].update(ratio=2), "unknown key 'ratio' in \\[mirror\\]"),
    (lambda data: data.update(square_law={"kn": 1e-4}), "either kit"),
])
def test_bad_kit_file(edit, message):
    data = kit_data()
    edit(data)
    with pytest.raises(ValueError, match=message):
        parse_design(data, "case")


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(ValueError, match="can't read the design file"):
        load_design(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = sky130\n[devices\n")
    with pytest.raises(ValueError, match="not a TOML file"):
        load_design(garbled)


# ============================================================================
# Kit form: mirror currents, passives and corners
# ============================================================================
@pytest.mark.parametrize("kit", DESIGNS)
def test_sink_units_set_its_current(kit):
    design = load_design(DESIGNS[kit])
    devices = TableDevices(kit, corner(kit, "tt"))
    full = analyse(design, devices)
    narrowed = analyse(design.with_sink_units(11), devices)
    assert full.i7_ua == pytest.approx(44, rel=0.03)
    assert full.itail_ua == pytest.approx(14, rel=0.03)
    assert narrowed.i7_ua == pytest.approx(full.i7_ua * 11 / 22, rel=1e-3)
    assert narrowed.gm6_s < 0.7 * full.gm6_s


@pytest.mark.parametrize("kit", DESIGNS)
def test_passives_follow_each_corner(kit):
    design = load_design(DESIGNS[kit])
    comp = design.compensation
    for item in miller.locked_corners(kit):
        result = analyse(design, TableDevices(kit, item))
        assert result.rz_ohm == pytest.approx(poly_resistance(kit, comp.rz_width_um, comp.rz_length_um,
                                                              comp.rz_segments, item.passives()))
        assert result.cc_f == pytest.approx(mim_capacitance(kit, comp.cc_side_um, comp.cc_units, item.passives()))


def test_sky130_rz_falls_by_a_quarter_at_125c():
    # the kit model's body coefficient, which ngspice drops (ducat:test:xhigh_po_body_tc)
    warm = poly_resistance("sky130", 2.85, 5.55, 1, PassiveCorner(temp=27))
    hot = poly_resistance("sky130", 2.85, 5.55, 1, PassiveCorner(temp=125))
    assert warm == pytest.approx(4000.5, rel=1e-3)
    assert hot / warm == pytest.approx(0.785, abs=0.01)


@pytest.mark.parametrize("kit, res, cap", [("sky130", "high", "low"), ("sg13g2", "wcs", "bcs")])
def test_passive_corners_move_the_right_way(kit, res, cap):
    typical = PassiveCorner()
    high_r = poly_resistance(kit, 2.0, 10.0, 1, dataclasses.replace(typical, res=res))
    low_c = mim_capacitance(kit, 20.0, 1, dataclasses.replace(typical, cap=cap))
    assert high_r > poly_resistance(kit, 2.0, 10.0, 1, typical)
    assert low_c < mim_capacitance(kit, 20.0, 1, typical)


@pytest.mark.parametrize("call, message", [
    (lambda: poly_resistance("nokit", 1.0, 10.0, 1), "nokit"),
    (lambda: poly_resistance("sky130", 0.0, 10.0, 1), "width"),
    (lambda: poly_resistance("sky130", 1.0, 10.0, 0), "segment count"),
    (lambda: mim_capacitance("sky130", -1.0, 1), "side"),
    (lambda: mim_capacitance("sg13g2", 10.0, 1, PassiveCorner(cap="high")), "cap corner 'high'"),
    (lambda: mim_capacitance("sky130", 10.0, 1, PassiveCorner(process="xx")), "process corner"),
])
def test_bad_passive_input(call, message):
    with pytest.raises(ValueError, match=message):
        call()


def test_unknown_kit_and_missing_corner():
    with pytest.raises(ValueError, match="nokit"):
        miller.locked_corners("nokit")
    design = load_design(DESIGNS["sky130"])
    with pytest.raises(ValueError, match="no_such"):
        analyse(design, TableDevices("sky130", Corner("no_such", "tt", 27.0)))


def test_current_outside_table_is_named():
    design = load_design(DESIGNS["sky130"])
    starved = dataclasses.replace(design, mirror=dataclasses.replace(design.mirror, iref=1e-15))
    with pytest.raises(ValueError):
        analyse(starved, TableDevices("sky130", corner("sky130", "tt")))


# ============================================================================
# Choices: worst corners, margins, the Rz window
# ============================================================================
def test_margins_pick_the_worst_corner_in_both_orders():
    design = load_design(DESIGNS["sky130"])
    base = analyse(design, TableDevices("sky130", corner("sky130", "tt")))
    high = dataclasses.replace(base, corner="a", pm_deg=70.0, idd_ua=61.0)
    low = dataclasses.replace(base, corner="b", pm_deg=65.0, idd_ua=59.0)
    limits = [miller.Limit("phase_margin", "pm_deg", 60.0, None, None),
              miller.Limit("supply_current", "idd_ua", None, 66.0, None)]
    for order in ([high, low], [low, high]):
        found = {margin.row: margin for margin in miller.margins(order, limits)}
        assert (found["phase_margin"].corner, found["phase_margin"].value) == ("b", 65.0)
        assert (found["supply_current"].corner, found["supply_current"].value) == ("a", 61.0)
        assert found["phase_margin"].margin == pytest.approx(65 / 60 - 1)
        assert found["supply_current"].margin == pytest.approx(1 - 61 / 66)


def test_margin_limited_to_its_corners():
    design = load_design(DESIGNS["sky130"])
    base = analyse(design, TableDevices("sky130", corner("sky130", "tt")))
    typical = dataclasses.replace(base, corner="tt", gbw_ratio=1.0)
    other = dataclasses.replace(base, corner="ff_hot", gbw_ratio=1.5)
    limit = miller.Limit("gbw_hand_ratio", "gbw_ratio", 0.75, 1.333, ("tt",))
    found = miller.margins([other, typical], [limit])
    assert {margin.corner for margin in found} == {"tt"}


@pytest.fixture(scope="module")
def window():
    return rz_window(load_design(DESIGNS["sky130"]))


def rz_scaled(design, ohms: float):
    """The design with its Rz segment stretched to ohms at tt."""
    comp = design.compensation
    now = poly_resistance("sky130", comp.rz_width_um, comp.rz_length_um, comp.rz_segments)
    # body and heads: scale the body's length so the total moves to ohms
    head = poly_resistance("sky130", comp.rz_width_um, 0.0592 + 1e-9, comp.rz_segments)
    length = 0.0592 + (comp.rz_length_um - 0.0592) * (ohms - head) / (now - head)
    return dataclasses.replace(design, compensation=dataclasses.replace(comp, rz_length_um=length))


@pytest.mark.parametrize("side, inside", [(1.02, True), (0.98, False)])
def test_rz_window_least_end(window, side, inside):
    design = rz_scaled(load_design(DESIGNS["sky130"]), window.least_ohm * side)
    worst = analyse(design, TableDevices("sky130", corner("sky130", window.least_corner)))
    assert (worst.pm_deg >= 60) is inside


@pytest.mark.parametrize("side, inside", [(0.98, True), (1.02, False)])
def test_rz_window_most_end(window, side, inside):
    design = rz_scaled(load_design(DESIGNS["sky130"]), window.most_ohm * side)
    typical = analyse(design, TableDevices("sky130", corner("sky130", "tt")))
    assert (typical.gbw_ratio <= 1.333) is inside


def test_design_rz_inside_window(window):
    rz = analyse(load_design(DESIGNS["sky130"])).rz_ohm
    assert window.least_ohm < rz < window.most_ohm


# ============================================================================
# Design points: every binding row with 10 % margin at every locked corner
# ============================================================================
MARGIN = 0.1


@pytest.mark.parametrize("kit", DESIGNS)
def test_design_point_margins(kit):
    design = load_design(DESIGNS[kit])
    analyses = miller.analyse_corners(design)
    assert [item.corner for item in analyses] == [item.name for item in miller.locked_corners(kit)]
    found = miller.margins(analyses, miller.binding_limits(kit))
    assert {margin.row for margin in found} >= {"dc_gain", "ugf", "phase_margin", "slew_rise", "slew_fall",
                                                "supply_current", "noise_100k", "gbw_hand_ratio"}
    short = [(margin.row, margin.corner, round(margin.value, 3)) for margin in found
             if margin.margin < MARGIN and margin.figure != "gbw_ratio"]
    assert short == []
    for item in analyses:
        assert item.idd_ua <= 60.0
        assert item.noise_100k_nv <= 36.0


@pytest.mark.parametrize("kit", DESIGNS)
def test_design_point_inside_primitive_bounds(kit):
    design = load_design(DESIGNS[kit])
    for role in ("load", "tail", "sink"):
        assert design.size(role).length_um >= 4.0, role
    if kit == "sg13g2":
        assert design.mirror.unit.width_um <= 10.0


@pytest.mark.parametrize("kit", DESIGNS)
def test_cc_halved_crosses_the_margin(kit):
    result = miller.fault_analysis(load_design(DESIGNS[kit]))
    figures = {figure.fault: figure for figure in result["figures"] if figure.fault in ("clean", "cc_halved")}
    assert figures["clean"].pm_deg >= 66
    assert figures["cc_halved"].pm_deg < 60


@pytest.mark.parametrize("kit", DESIGNS)
def test_sink_crossing_is_the_first_failing_count(kit):
    design = load_design(DESIGNS[kit])
    result = miller.fault_analysis(design)
    found = next(item for item in result["crossings"] if item.fault == "sink_narrowed" and item.row == "phase_margin")
    devices = TableDevices(kit, corner(kit, result["corner"]))
    count = round(found.factor * design.mirror.sink)
    assert analyse(design.with_sink_units(count), devices).pm_deg < 60
    assert analyse(design.with_sink_units(count + 1), devices).pm_deg >= 60


# ============================================================================
# Worst-corner pick and the phase-margin limit
# ============================================================================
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
    assert analyse(dataclasses.replace(design, cc=low)).pm_deg < PM_LIMIT < analyse(dataclasses.replace(design, cc=high)).pm_deg
    for _ in range(PM_BISECTIONS):
        middle = (low + high) / 2
        if analyse(dataclasses.replace(design, cc=middle)).pm_deg < PM_LIMIT:
            low = middle
        else:
            high = middle
    return design, (low + high) / 2


def test_phase_margin_either_side_of_the_limit():
    design, cc = cc_at_limit()
    limit = [miller.Limit(row="phase_margin", figure="pm_deg", minimum=PM_LIMIT, maximum=None, corners=None)]

    above = analyse(dataclasses.replace(design, cc=cc * (1 + CC_STEP)))
    below = analyse(dataclasses.replace(design, cc=cc * (1 - CC_STEP)))
    assert PM_LIMIT < above.pm_deg < PM_LIMIT + PM_NEAR
    assert PM_LIMIT - PM_NEAR < below.pm_deg < PM_LIMIT
    assert miller.margins([above], limit)[0].margin > 0
    assert miller.margins([below], limit)[0].margin < 0


# ============================================================================
# Commands
# ============================================================================
def test_analyse_json_holds_every_corner(capsys):
    assert main(["analyse", str(DESIGNS["sg13g2"]), "--json"]) == 0
    data = json.loads(capsys.readouterr().out)
    assert len(data["corners"]) == 11
    keys = {"gain1", "gain2", "gain_db", "gm1_s", "gm6_s", "p1_hz", "p2_hz", "z_hz", "gbw_hz", "pm_deg",
            "sr_rise_vus", "sr_fall_vus", "idd_ua", "noise_100k_nv", "icmr_lo_v", "icmr_hi_v"}
    for figures in data["corners"].values():
        assert keys <= set(figures)
    assert {margin["row"] for margin in data["margins"]} >= {"phase_margin", "dc_gain"}


def test_analyse_faults_text(capsys):
    assert main(["analyse", str(DESIGNS["sky130"]), "--faults"]) == 0
    out = capsys.readouterr().out
    assert "cc_halved" in out and "sink_narrowed" in out and "Rz window" in out


def test_analyse_one_corner_text(capsys):
    assert main(["analyse", str(DESIGNS["sky130"]), "--corner", "ff_hot"]) == 0
    out = capsys.readouterr().out
    assert "ff_hot" in out and "tt_cold" not in out
    assert "least margin" in out


@pytest.mark.parametrize("argv, message", [
    (["analyse", "missing.toml"], "can't read the design file"),
    (["analyse", str(DESIGNS["sky130"]), "--corner", "nope"], "no locked corner 'nope'"),
    (["size", "--kit", "nokit"], "nokit"),
])
def test_commands_refuse(capsys, argv, message):
    assert main(argv) == 2
    assert message in capsys.readouterr().err


def test_size_writes_a_design_file(tmp_path, capsys):
    path = tmp_path / "cut.toml"
    assert main(["size", "--kit", "sky130", "--write", str(path)]) == 0
    assert "first cut" in capsys.readouterr().out
    design = load_design(path)
    assert design.kit == "sky130"
    assert analyse(design).gain_db > kit_targets("sky130").gain_db
