# ============================================================================
# ducat/sizing/first_cut.py : first-cut sizing from the targets
# ============================================================================
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from typing import Optional

from ducat.sizing.design import Compensation, Design, Mirror, Size, SquareLaw
from ducat.sizing.miller import (
    SquareLawDevices, TableDevices, analyse, binding_limits, locked_corners, rz_window,
)
from ducat.sizing.passives import mim_capacitance, poly_resistance

__all__ = ["FirstCut", "Targets", "kit_targets", "size"]

# the zero is placed a decade above the GBW in the textbook form
ZERO_DECADE = 10.0

# test-cell units that Cc and Rz are counted in: MiM side, resistor W and L
UNITS = {
    "sky130": {"cc_side_um": 18.4, "rz_width_um": 2.85, "rz_length_um": 5.55},
    "sg13g2": {"cc_side_um": 21.33, "rz_width_um": 1.0, "rz_length_um": 15.3},
}

# first-cut lengths and inversion levels of the kit form
LENGTHS = {"pair": 2.0, "load": 4.0, "mirror": 4.0, "driver": 1.0}
MIRROR_GM_ID = 10.0
LOAD_GM_ID = 10.0
PAIR_SHARE = 0.9        # of the table's greatest gm/ID at the pair's length
MASTER_UNITS = 2
MARGIN = 1.1


@dataclass(frozen=True)
class Targets:
    """What the OTA must reach; slew in V/us, currents in A."""

    vdd: float
    vss: float
    cl: float
    gain_db: float
    gbw_hz: float
    pm_deg: float
    slew_vus: float
    idd_max: Optional[float] = None
    noise_nv: Optional[float] = None
    iref: Optional[float] = None
    icmr_lo: Optional[float] = None
    icmr_hi: Optional[float] = None
    length_um: Optional[float] = None
    vt_spread: float = 0.0

    def __post_init__(self) -> None:
        for name in ("cl", "gbw_hz", "slew_vus"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"target {name} must be positive, got {value!r}")
        if not 0 < self.pm_deg < 90 - math.degrees(math.atan(1 / ZERO_DECADE)):
            raise ValueError(f"target pm_deg {self.pm_deg!r} is out of reach of two poles and a zero")
        if self.vdd <= self.vss:
            raise ValueError(f"target vdd ({self.vdd}) must lie above vss ({self.vss})")


@dataclass(frozen=True)
class FirstCut:
    steps: dict[str, float]
    design: Design
    notes: tuple[str, ...] = field(default=())


def p2_over_gbw(pm_deg: float, zero_decades: Optional[float]) -> float:
    """p2 / GBW for a margin pm_deg, the zero at zero_decades x GBW or cancelled."""
    zero = 0.0 if zero_decades is None else math.degrees(math.atan(1 / zero_decades))
    return 1 / math.tan(math.radians(90 - pm_deg - zero))


# ----------------------------------------------------------------------------
# Square law: the IPN steps
# ----------------------------------------------------------------------------
def size_square_law(targets: Targets, law: SquareLawDevices) -> FirstCut:
    for name in ("icmr_lo", "icmr_hi", "length_um"):
        if getattr(targets, name) is None:
            raise ValueError(f"the square-law first cut needs the target {name}")
    steps: dict[str, float] = {}
    length = targets.length_um
    vt_max_n, vt_min_n = law.vtn + targets.vt_spread, law.vtn - targets.vt_spread
    vt_max_p = law.vtp + targets.vt_spread

    # Cc for the margin with the zero a decade above GBW
    ratio = p2_over_gbw(targets.pm_deg, ZERO_DECADE)
    cc = ratio / ZERO_DECADE * targets.cl
    steps["cc"] = cc

    # tail from the slew
    i5 = targets.slew_vus * 1e6 * cc
    steps["i5"] = i5

    # load from the upper common-mode limit
    headroom = targets.vdd - targets.icmr_hi - vt_max_p + vt_min_n
    if headroom <= 0:
        raise ValueError(f"target icmr_hi of {targets.icmr_hi} V leaves the load no overdrive")
    wl3 = i5 / (law.kp * headroom ** 2)
    steps["wl3"] = wl3

    # pair from gm1 = GBW Cc
    gm1 = 2 * math.pi * targets.gbw_hz * cc
    wl1 = gm1 ** 2 / (law.kn * i5)
    steps["gm1"] = gm1
    steps["wl1"] = wl1

    # tail from the lower common-mode limit
    vds5 = targets.icmr_lo - targets.vss - math.sqrt(i5 / (law.kn * wl1)) - vt_max_n
    if vds5 <= 0:
        raise ValueError(f"target icmr_lo of {targets.icmr_lo} V leaves the tail no VDS ({vds5:.3f} V)")
    wl5 = 2 * i5 / (law.kn * vds5 ** 2)
    steps["vds5sat"] = vds5
    steps["wl5"] = wl5

    # second stage: zero a decade above GBW and p2 from the margin
    gm6 = max(ZERO_DECADE * gm1, ratio * gm1 * targets.cl / cc)
    gm4 = math.sqrt(2 * law.kp * wl3 * i5 / 2)
    wl6 = wl3 * gm6 / gm4
    i6 = gm6 ** 2 / (2 * law.kp * wl6)
    wl7 = i6 / i5 * wl5
    steps.update(gm6=gm6, gm4=gm4, wl6=wl6, i6=i6, wl7=wl7)

    gain = (2 * gm1 / (i5 * (law.lambda_n + law.lambda_p))) * (gm6 / (i6 * (law.lambda_n + law.lambda_p)))
    steps["gain"] = gain
    steps["power"] = (i5 + i6) * (targets.vdd - targets.vss)
    notes = []
    if 20 * math.log10(gain) < targets.gain_db:
        notes.append(f"gain {gain:.0f} V/V lies under the target {10 ** (targets.gain_db / 20):.0f} V/V")

    sizes = {
        "pair":   Size(wl1 * length, length),
        "load":   Size(wl3 * length, length),
        "tail":   Size(wl5 * length, length),
        "driver": Size(wl6 * length, length),
        "sink":   Size(wl7 * length, length),
    }
    design = Design(source="first cut", vdd=targets.vdd, vss=targets.vss, cl=targets.cl, sizes=sizes,
                    square_law=SquareLaw(law.kn, law.kp, law.vtn, law.vtp, law.lambda_n, law.lambda_p),
                    cc=cc, rz=0.0, itail=i5, isink=i6)
    return FirstCut(steps, design, tuple(notes))


# ----------------------------------------------------------------------------
# Kit tables
# ----------------------------------------------------------------------------
def kit_targets(kit: str) -> Targets:
    """The binding rows of the locked file with 10 % margin, and the operating point."""
    limits = {limit.figure: limit for limit in binding_limits(kit)}
    needed = ("gain_db", "ugf_hz", "pm_deg", "sr_rise_vus", "sr_fall_vus", "idd_ua", "noise_100k_nv")
    missing = [name for name in needed if name not in limits]
    if missing:
        raise ValueError(f"ota_{kit}.limits.toml has no binding row for {', '.join(missing)}")
    return Targets(vdd=3.3, vss=0.0, cl=25e-12, iref=10e-6,
                   gain_db=limits["gain_db"].minimum * MARGIN, gbw_hz=limits["ugf_hz"].minimum * MARGIN,
                   pm_deg=limits["pm_deg"].minimum * MARGIN,
                   slew_vus=max(limits["sr_rise_vus"].minimum, limits["sr_fall_vus"].minimum) * MARGIN,
                   idd_max=limits["idd_ua"].maximum * 1e-6 / MARGIN,
                   noise_nv=limits["noise_100k_nv"].maximum / MARGIN)


def units_for(value: float, unit: float) -> int:
    return max(1, math.ceil(value / unit - 1e-9))


def size_kit(targets: Targets, devices: TableDevices) -> FirstCut:
    kit = devices.kit
    if targets.iref is None or targets.idd_max is None:
        raise ValueError("the kit's first cut needs the targets iref and idd_max")
    corner = devices.corner.passives()
    units = UNITS[kit]
    steps: dict[str, float] = {}
    notes: list[str] = []

    # Cc from the margin and CL, zero cancelled by Rz, in whole MiM units
    ratio = p2_over_gbw(targets.pm_deg, ZERO_DECADE)
    unit_cc = mim_capacitance(kit, units["cc_side_um"], 1, corner)
    cc_units = units_for(ratio / ZERO_DECADE * targets.cl, unit_cc)
    cc = cc_units * unit_cc
    steps.update(cc=cc, cc_units=cc_units)

    # tail from the slew, in whole mirror units
    per_unit = targets.iref / MASTER_UNITS
    tail_units = units_for(targets.slew_vus * 1e6 * cc, per_unit)
    itail = tail_units * per_unit
    steps.update(itail=itail, tail_units=tail_units)

    # sink from the current split, checked against the falling slew
    sink_units = math.floor(targets.idd_max / per_unit + 1e-9) - tail_units
    isink = sink_units * per_unit
    if isink - itail < targets.slew_vus * 1e6 * targets.cl:
        raise ValueError(f"a supply budget of {targets.idd_max * 1e6:.1f} uA can't reach a falling slew of "
                         f"{targets.slew_vus} V/us with {itail * 1e6:.1f} uA in the tail")
    steps.update(isink=isink, sink_units=sink_units)

    # gm1 from the GBW; the pair near weak inversion for the noise
    gm1_gbw = 2 * math.pi * targets.gbw_hz * cc
    nmos, pmos = devices.table("nmos"), devices.table("pmos")
    _, top = nmos.gm_id_range(LENGTHS["pair"])
    pair_gm_id = max(PAIR_SHARE * top, gm1_gbw / (itail / 2))
    if pair_gm_id > top:
        raise ValueError(f"gm1 of {gm1_gbw * 1e6:.1f} uS needs gm/ID {pair_gm_id:.1f} 1/V, above the table's {top:.1f}")
    pair_point = nmos.at(LENGTHS["pair"], gm_id=pair_gm_id)
    pair = Size(itail / 2 / pair_point.id_w, LENGTHS["pair"])
    gm1 = pair_gm_id * itail / 2
    steps.update(gm1_gbw=gm1_gbw, gm1=gm1, pair_gm_id=pair_gm_id, pair_w=pair.width_um)

    # load and mirror unit at moderate inversion
    load = Size(itail / 2 / pmos.at(LENGTHS["load"], gm_id=LOAD_GM_ID).id_w, LENGTHS["load"])
    unit = Size(targets.iref / MASTER_UNITS / nmos.at(LENGTHS["mirror"], gm_id=MIRROR_GM_ID).id_w,
                LENGTHS["mirror"])
    steps.update(load_w=load.width_um, unit_w=unit.width_um)

    # driver from p2 with the zero cancelled
    cl_eff = targets.cl
    gbw = gm1 / (2 * math.pi * cc)
    gm6 = 2 * math.pi * p2_over_gbw(targets.pm_deg, None) * gbw * cl_eff
    driver_gm_id = gm6 / isink
    _, top = pmos.gm_id_range(LENGTHS["driver"])
    if driver_gm_id > top:
        raise ValueError(f"gm6 of {gm6 * 1e6:.0f} uS at {isink * 1e6:.1f} uA needs gm/ID {driver_gm_id:.1f} 1/V, "
                         f"above the table's {top:.1f}")
    driver = Size(isink / pmos.at(LENGTHS["driver"], gm_id=driver_gm_id).id_w, LENGTHS["driver"])
    steps.update(gm6=gm6, driver_gm_id=driver_gm_id, driver_w=driver.width_um)

    segment = poly_resistance(kit, units["rz_width_um"], units["rz_length_um"], 1, corner)
    design = Design(
        source="first cut", vdd=targets.vdd, vss=targets.vss, cl=targets.cl, kit=kit,
        sizes={"pair": round_size(pair), "load": round_size(load), "driver": round_size(driver)},
        mirror=Mirror(iref=targets.iref, unit=round_size(unit), master=MASTER_UNITS, tail=tail_units, sink=sink_units),
        compensation=Compensation(cc_side_um=units["cc_side_um"], cc_units=cc_units,
                                  rz_width_um=units["rz_width_um"], rz_length_um=units["rz_length_um"],
                                  rz_segments=max(1, round(1 / gm6 / segment))))

    # Rz inside its window, in whole segments
    window = rz_window(design, devices.folder, pm_deg=targets.pm_deg)
    middle = math.sqrt(max(window.least_ohm, segment) * window.most_ohm)
    segments = max(1, round(middle / segment))
    steps.update(rz_least=window.least_ohm, rz_most=window.most_ohm, rz_segments=segments)
    design = replace(design, compensation=replace(design.compensation, rz_segments=segments))
    if not window.least_ohm <= segments * segment <= window.most_ohm:
        notes.append(f"no whole number of {segment:.0f} ohm segments lies in the Rz window "
                     f"{window.least_ohm:.0f} to {window.most_ohm:.0f} ohm")

    # the first cut against the targets it was not sized for
    result = analyse(design, devices)
    steps.update(noise_nv=result.noise_100k_nv, idd=result.idd_ua * 1e-6, pm_deg=result.pm_deg,
                 gain_db=result.gain_db)
    if targets.noise_nv is not None and result.noise_100k_nv > targets.noise_nv:
        notes.append(f"input noise {result.noise_100k_nv:.1f} nV/rtHz lies above the target "
                     f"{targets.noise_nv:.1f}; widen the pair or raise its current")
    if result.idd_ua * 1e-6 > targets.idd_max:
        notes.append(f"supply current {result.idd_ua:.2f} uA lies above the budget {targets.idd_max * 1e6:.1f} uA")
    if result.gain_db < targets.gain_db:
        notes.append(f"gain {result.gain_db:.1f} dB lies under the target {targets.gain_db:.1f} dB")
    return FirstCut(steps, design, tuple(notes))


def round_size(size: Size) -> Size:
    """W up to the next 0.05 um, L as given."""
    return Size(math.ceil(size.width_um / 0.05 - 1e-9) * 0.05, size.length_um)


def size(targets: Targets, devices) -> FirstCut:
    """First cut of the OTA from its targets, on either device description."""
    if isinstance(devices, SquareLawDevices):
        return size_square_law(targets, devices)
    if isinstance(devices, TableDevices):
        return size_kit(targets, devices)
    raise ValueError(f"unknown device description {type(devices).__name__}")
