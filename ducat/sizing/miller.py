# ============================================================================
# ducat/sizing/miller.py : two-stage Miller OTA design equations
# ============================================================================
from __future__ import annotations

import math
import tomllib
from dataclasses import asdict, dataclass, replace
from pathlib import Path
from typing import Optional, Union

from ducat.sizing.design import Design, Size, SquareLaw
from ducat.sizing.passives import PassiveCorner, mim_capacitance, poly_resistance

__all__ = [
    "Analysis", "Corner", "Limit", "SquareLawDevices", "TableDevices", "analyse", "analyse_corners",
    "binding_limits", "devices_for", "fault_analysis", "least", "locked_corners", "margins", "rz_window",
]

ROOT = Path(__file__).resolve().parents[2]
KITS = ("sky130", "sg13g2")

# counted steps of the searches
BISECTIONS = 200
RZ_STEPS = 80
RZ_SCAN = 200
PASSIVE_NAMES = {"sky130": {"high": "high", "low": "low"}, "sg13g2": {"wcs": "wcs", "bcs": "bcs"}}


# ----------------------------------------------------------------------------
# Corners and limits of the locked specification
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typical"
    cap: str = "typical"

    def passives(self) -> PassiveCorner:
        return PassiveCorner(process=self.process, res=self.res, cap=self.cap, temp=self.temp)


@dataclass(frozen=True)
class Limit:
    """A binding row of the locked specification, named by its figure here."""

    row: str
    figure: str
    minimum: Optional[float]
    maximum: Optional[float]
    corners: Optional[tuple[str, ...]]


# figure of the locked file -> figure of the analysis
FIGURES = {
    "ac.gain_db":         "gain_db",
    "ac.ugf_hz":          "ugf_hz",
    "ac.pm_deg":          "pm_deg",
    "slew.sr_rise_vus":   "sr_rise_vus",
    "slew.sr_fall_vus":   "sr_fall_vus",
    "dc.idd_ua":          "idd_ua",
    "noise.vn_100k_nv":   "noise_100k_nv",
    "ac.gbw_hand_ratio":  "gbw_ratio",
}


def check_kit(kit: str) -> None:
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r} (known: {', '.join(KITS)})")


def limits_file(kit: str, root: Path = ROOT) -> dict:
    check_kit(kit)
    path = root / "signoff" / f"ota_{kit}.limits.toml"
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"can't read the locked limits {path}: {error.strerror}") from None


def locked_corners(kit: str, root: Path = ROOT) -> list[Corner]:
    corners = []
    for entry in limits_file(kit, root).get("corner", []):
        try:
            corners.append(Corner(name=entry["name"], process=entry["process"], temp=float(entry["temp"]),
                                  res=entry.get("res", "typical"), cap=entry.get("cap", "typical")))
        except KeyError as error:
            raise ValueError(f"a corner of ota_{kit}.limits.toml lacks {error}") from None
    if not corners:
        raise ValueError(f"ota_{kit}.limits.toml holds no corner")
    return corners


def binding_limits(kit: str, root: Path = ROOT) -> list[Limit]:
    limits = []
    for row in limits_file(kit, root).get("spec", []):
        if row.get("stretch") or row.get("figure") not in FIGURES:
            continue
        corners = row.get("corners")
        limits.append(Limit(row=row["name"], figure=FIGURES[row["figure"]], minimum=row.get("min"),
                            maximum=row.get("max"), corners=tuple(corners) if corners else None))
    return limits


# ----------------------------------------------------------------------------
# Device descriptions
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Operating:
    """Small-signal figures of one device at its current."""

    current: float
    gm: float
    gds: float
    vgs: float
    vdsat: float
    cgg: float = 0.0
    cdd: float = 0.0
    noise: Optional[float] = None      # gate-referred at 100 kHz, V/rtHz


@dataclass(frozen=True)
class SquareLawDevices(SquareLaw):
    """Textbook square law with channel-length modulation, gds = lambda ID."""

    corner: Corner = Corner("square law", "tt", 27.0)

    def operating(self, polarity: str, size: Size, current: float) -> Operating:
        positive(f"{polarity} current", current)
        k, vt, lam = (self.kn, self.vtn, self.lambda_n) if polarity == "nmos" else (self.kp, self.vtp, self.lambda_p)
        beta = k * size.width_um / size.length_um
        overdrive = math.sqrt(2 * current / beta)
        return Operating(current=current, gm=2 * current / overdrive, gds=lam * current,
                         vgs=vt + overdrive, vdsat=overdrive)


@dataclass(frozen=True)
class TableDevices:
    """The kit's gm/ID tables at one locked corner."""

    kit: str
    corner: Corner
    folder: Optional[Path] = None

    def table(self, polarity: str):
        from ducat.sizing.gmid import load_table
        return load_table(self.kit, polarity, self.corner.name, self.folder)

    def operating(self, polarity: str, size: Size, current: float) -> Operating:
        positive(f"{polarity} current", current)
        point = self.table(polarity).at(size.length_um, id_w=current / size.width_um)
        return Operating(current=current, gm=point.gm_id * current, gds=point.gds_id * current,
                         vgs=point.vgs, vdsat=2 / point.gm_id, cgg=point.cgg_w * size.width_um,
                         cdd=point.cdd_w * size.width_um, noise=point.noise_density(size.width_um))

    def gds_ratio(self, polarity: str, size: Size, current: float) -> tuple[float, float]:
        """VGS and gds/ID of a device at its current, as the table holds them."""
        point = self.table(polarity).at(size.length_um, id_w=current / size.width_um)
        return point.vgs, point.gds_id

    @property
    def table_vds(self) -> float:
        return self.table("nmos").vds


Devices = Union[SquareLawDevices, TableDevices]


def devices_for(design: Design, corner: Optional[Corner] = None, folder: Optional[Path] = None) -> Devices:
    if design.square_law is not None:
        return SquareLawDevices(**asdict(design.square_law))
    if corner is None:
        corner = locked_corners(design.kit)[0]
    return TableDevices(design.kit, corner, folder)


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Analysis:
    corner: str
    gain1: float
    gain2: float
    gain_db: float
    gm1_s: float
    gm3_s: float
    gm6_s: float
    gm3_gm1: float
    itail_ua: float
    i7_ua: float
    idd_ua: float
    cc_f: float
    rz_ohm: float
    cl_eff_f: float
    c_first_f: float
    p1_hz: float
    p2_hz: float
    z_hz: Optional[float]          # positive in the right half-plane, None when cancelled
    p3_hz: Optional[float]         # Rz with the first stage's output capacitance
    gbw_hz: float
    ugf_hz: float
    gbw_ratio: float
    pm_deg: float
    pm_eq6_deg: float
    pm_p3_deg: float
    sr_rise_vus: float
    sr_fall_vus: float
    noise_100k_nv: Optional[float]
    noise_pair_nv: Optional[float]
    noise_load_nv: Optional[float]
    icmr_lo_v: float
    icmr_hi_v: float
    vgs1_v: float
    vsg3_v: float
    vsg6_v: float
    vos_sys_mv: float

    def as_dict(self) -> dict:
        return asdict(self)


@dataclass(frozen=True)
class Stage:
    """Operating points of every role, before Cc and Rz act."""

    pair: Operating
    load: Operating
    tail: Operating
    driver: Operating
    sink: Operating
    cc: float
    rz: float


def positive(name: str, value: float) -> None:
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive, got {value!r}")


def passives(design: Design, devices: Devices) -> tuple[float, float]:
    """Cc and Rz at the devices' corner."""
    if design.compensation is None:
        positive("cc", design.cc)
        if design.rz is None or design.rz < 0:
            raise ValueError(f"rz must not be negative, got {design.rz!r}")
        return design.cc, design.rz
    comp = design.compensation
    corner = devices.corner.passives()
    cc = mim_capacitance(design.kit, comp.cc_side_um, comp.cc_units, corner)
    rz = poly_resistance(design.kit, comp.rz_width_um, comp.rz_length_um, comp.rz_segments, corner)
    return cc, rz


def mirror_currents(design: Design, devices: TableDevices, vgs1: float) -> tuple[float, float]:
    """Tail and sink currents of the mirror, with channel-length modulation
    taken to first order from the table's gds/ID about its own VDS."""
    mirror = design.mirror
    master = Size(mirror.unit.width_um * mirror.master, mirror.unit.length_um)
    table_vds = devices.table_vds
    density = mirror.iref

    # the master runs with VDS = VGS; the table holds VDS = VDD/2
    for _ in range(4):
        vgs, ratio = devices.gds_ratio("nmos", master, density)
        density = mirror.iref / (1 + ratio * (vgs - table_vds))
    vcm = design.common_mode
    per_unit = density / mirror.master
    tail_vds = vcm - vgs1 - design.vss
    sink_vds = vcm - design.vss
    if tail_vds <= 0:
        raise ValueError(f"{design.source}: the pair's VGS of {vgs1:.3f} V leaves the tail no headroom")
    itail = per_unit * mirror.tail * (1 + ratio * (tail_vds - table_vds))
    isink = per_unit * mirror.sink * (1 + ratio * (sink_vds - table_vds))
    return itail, isink


def stage(design: Design, devices: Devices) -> Stage:
    cc, rz = passives(design, devices)
    positive("cl", design.cl)
    pair, load, tail_size, driver, sink_size = (design.size(role) for role in ("pair", "load", "tail", "driver", "sink"))

    if design.mirror is None:
        if isinstance(devices, TableDevices):
            raise ValueError(f"{design.source}: a kit's tables need the currents as [mirror] units")
        positive("itail", design.itail)
        positive("isink", design.isink)
        itail, isink = design.itail, design.isink
    else:
        if not isinstance(devices, TableDevices):
            raise ValueError(f"{design.source}: mirror units need the kit's tables")
        itail = design.mirror.iref * design.mirror.tail / design.mirror.master
        for _ in range(4):
            vgs1 = devices.operating("nmos", pair, itail / 2).vgs
            itail, isink = mirror_currents(design, devices, vgs1)
    if isink <= 0 or itail <= 0:
        raise ValueError(f"{design.source}: no current in the tail or the sink")

    return Stage(pair=devices.operating("nmos", pair, itail / 2),
                 load=devices.operating("pmos", load, itail / 2),
                 tail=devices.operating("nmos", tail_size, itail),
                 driver=devices.operating("pmos", driver, isink),
                 sink=devices.operating("nmos", sink_size, isink),
                 cc=cc, rz=rz)


def magnitude(frequency: float, gain: float, p1: float, p2: float, zero: Optional[float]) -> float:
    numerator = 1.0 if zero is None else math.hypot(1.0, frequency / zero)
    return gain * numerator / (math.hypot(1.0, frequency / p1) * math.hypot(1.0, frequency / p2))


def unity_crossing(gain: float, p1: float, p2: float, zero: Optional[float]) -> float:
    """Frequency where the two-pole, one-zero gain falls to one, by bisection in log f."""
    if gain <= 1:
        raise ValueError(f"the open-loop gain of {gain:.3g} never crosses unity")
    low, high = math.log(p1), math.log(max(p2, abs(zero or p2), p1) * 1e6)
    if magnitude(math.exp(high), gain, p1, p2, zero) >= 1:
        raise ValueError("no unity-gain crossing below a million times the highest pole or zero")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if magnitude(math.exp(middle), gain, p1, p2, zero) > 1:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def phase_lag(frequency: float, pole_or_zero: Optional[float]) -> float:
    """Phase lag in degrees of a real pole, or of a zero given by its signed frequency."""
    if pole_or_zero is None:
        return 0.0
    return math.degrees(math.atan(frequency / pole_or_zero))


def response(design: Design, devices: Devices, operating: Stage, rz: Optional[float] = None,
             cc: Optional[float] = None) -> Analysis:
    cc = operating.cc if cc is None else cc
    rz = operating.rz if rz is None else rz
    positive("Cc", cc)
    if rz < 0:
        raise ValueError(f"Rz must not be negative, got {rz!r}")
    pair, load, driver, sink, tail = operating.pair, operating.load, operating.driver, operating.sink, operating.tail

    # gains, lab equation (1)
    first = pair.gds + load.gds
    second = driver.gds + sink.gds
    gain1 = pair.gm / first
    gain2 = driver.gm / second
    gain = gain1 * gain2

    # poles and zero, lab equations (2) to (5), signed zero
    cl_eff = design.cl + driver.cdd + sink.cdd + design.c_out
    c_first = driver.cgg + pair.cdd + load.cdd + design.c_first
    p1 = first * second / (driver.gm * cc) / (2 * math.pi)
    p2 = driver.gm / cl_eff / (2 * math.pi)
    offset = 1 / driver.gm - rz
    zero = None if offset == 0 else 1 / (2 * math.pi * cc * offset)
    p3 = None if rz == 0 or c_first == 0 else 1 / (2 * math.pi * rz * c_first)
    gbw = pair.gm / (2 * math.pi * cc)
    ugf = unity_crossing(gain, p1, p2, zero)
    pm = 180 - phase_lag(ugf, p1) - phase_lag(ugf, p2) - phase_lag(ugf, zero)
    pm_eq6 = 90 - phase_lag(gbw, p2) - phase_lag(gbw, zero)

    # slew, lab equations (7) and (8) with the sink's share (R1)
    itail, i7 = tail.current, sink.current
    sr_rise = itail / cc
    sr_fall = min(itail / cc, (i7 - itail) / cl_eff)

    # input noise at 100 kHz: pair and load mirror (R9)
    gm3_gm1 = load.gm / pair.gm
    if pair.noise is None or load.noise is None:
        noise = noise_pair = noise_load = None
    else:
        noise_pair = math.sqrt(2) * pair.noise * 1e9
        noise_load = math.sqrt(2) * gm3_gm1 * load.noise * 1e9
        noise = math.hypot(noise_pair, noise_load)

    # common-mode range, the IPN equations with VT = VGS - VDSsat
    icmr_hi = design.vdd - load.vgs + pair.vgs - pair.vdsat
    icmr_lo = design.vss + pair.vgs + tail.vdsat

    return Analysis(
        corner=devices.corner.name, gain1=gain1, gain2=gain2, gain_db=20 * math.log10(gain),
        gm1_s=pair.gm, gm3_s=load.gm, gm6_s=driver.gm, gm3_gm1=gm3_gm1,
        itail_ua=itail * 1e6, i7_ua=i7 * 1e6, idd_ua=(itail + i7) * 1e6, cc_f=cc, rz_ohm=rz,
        cl_eff_f=cl_eff, c_first_f=c_first, p1_hz=p1, p2_hz=p2, z_hz=zero, p3_hz=p3,
        gbw_hz=gbw, ugf_hz=ugf, gbw_ratio=ugf / gbw, pm_deg=pm, pm_eq6_deg=pm_eq6,
        pm_p3_deg=pm - phase_lag(ugf, p3), sr_rise_vus=sr_rise / 1e6, sr_fall_vus=sr_fall / 1e6,
        noise_100k_nv=noise, noise_pair_nv=noise_pair, noise_load_nv=noise_load,
        icmr_lo_v=icmr_lo, icmr_hi_v=icmr_hi, vgs1_v=pair.vgs, vsg3_v=load.vgs, vsg6_v=driver.vgs,
        vos_sys_mv=(driver.vgs - load.vgs) / gain1 * 1e3)


def analyse(design: Design, devices: Optional[Devices] = None) -> Analysis:
    """The lab's equations (1) to (8) for one design on one device description."""
    if devices is None:
        devices = devices_for(design)
    return response(design, devices, stage(design, devices))


def analyse_corners(design: Design, folder: Optional[Path] = None,
                    corners: Optional[list[Corner]] = None) -> list[Analysis]:
    if design.kit is None:
        return [analyse(design)]
    corners = locked_corners(design.kit) if corners is None else corners
    return [analyse(design, TableDevices(design.kit, corner, folder)) for corner in corners]


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Margin:
    row: str
    figure: str
    corner: str
    value: float
    limit: float
    sense: str          # "min" or "max"
    margin: float       # relative room to the limit, negative when missed


def least(values: dict[str, float], sense: str) -> tuple[str, float]:
    """The corner whose value lies nearest its limit: the least under a
    minimum, the greatest under a maximum."""
    if not values:
        raise ValueError("no values to pick from")
    if sense not in ("min", "max"):
        raise ValueError(f"unknown sense {sense!r}")
    pick = min if sense == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def margins(analyses: list[Analysis], limits: list[Limit]) -> list[Margin]:
    """For every binding row, its least margin over the analysed corners."""
    found = []
    for limit in limits:
        values = {}
        for analysis in analyses:
            if limit.corners is not None and analysis.corner not in limit.corners:
                continue
            value = getattr(analysis, limit.figure)
            if value is None:
                raise ValueError(f"{limit.row}: the analysis gives no {limit.figure} at {analysis.corner}")
            values[analysis.corner] = value
        if not values:
            continue
        for sense, bound in (("min", limit.minimum), ("max", limit.maximum)):
            if bound is None:
                continue
            corner, value = least(values, sense)
            room = value / bound - 1 if sense == "min" else 1 - value / bound
            found.append(Margin(limit.row, limit.figure, corner, value, bound, sense, room))
    return found


# ----------------------------------------------------------------------------
# Rz window and planted faults
# ----------------------------------------------------------------------------
def search(failing: float, passing: float, passes) -> float:
    """Boundary between a failing and a passing value, by bisection; the passing side is returned."""
    for _ in range(RZ_STEPS):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


@dataclass(frozen=True)
class RzWindow:
    least_ohm: float          # at tt, the least Rz that holds the margin at every corner
    least_corner: str
    most_ohm: float           # at tt, the most Rz before UGF passes ratio x GBW
    pm_deg: float
    ratio: float


def rz_window(design: Design, folder: Optional[Path] = None, pm_deg: float = 60.0, ratio: float = 1.333,
              corners: Optional[list[Corner]] = None) -> RzWindow:
    """Window of the typical-corner Rz, each corner's Rz following the kit's terms."""
    devices = [devices_for(design, corner, folder) for corner in (corners or corner_list(design))]
    stages = [stage(design, device) for device in devices]
    typical = stages[0].rz
    if typical <= 0:
        raise ValueError(f"{design.source}: Rz must be drawn to scale a window")
    scale = [operating.rz / typical for operating in stages]
    # pm rises with Rz while the zero crosses to the left half-plane, then falls
    # once that zero drives the UGF past p2, so the least Rz is found by a scan
    ceiling = 10 / min(operating.driver.gm for operating in stages)

    least_rz, least_corner = 0.0, devices[0].corner.name
    for device, operating, factor in zip(devices, stages, scale):
        def holds(rz: float) -> bool:
            return response(design, device, operating, rz=rz * factor).pm_deg >= pm_deg
        steps = [ceiling * step / RZ_SCAN for step in range(RZ_SCAN + 1)]
        first = next((index for index, rz in enumerate(steps) if holds(rz)), None)
        if first is None:
            raise ValueError(f"no Rz up to {ceiling:.0f} ohm brings {pm_deg} deg at {device.corner.name}")
        if first == 0:
            continue
        found = search(steps[first - 1], steps[first], holds)
        if found > least_rz:
            least_rz, least_corner = found, device.corner.name

    def below(rz: float) -> bool:
        return response(design, devices[0], stages[0], rz=rz).gbw_ratio <= ratio
    if not below(0.0):
        raise ValueError(f"the UGF lies above {ratio} x GBW even without Rz")
    most = ceiling if below(ceiling) else search(ceiling, 0.0, below)
    return RzWindow(least_rz, least_corner, most, pm_deg, ratio)


def corner_list(design: Design) -> list[Corner]:
    if design.kit is None:
        return [Corner("square law", "tt", 27.0)]
    corners = locked_corners(design.kit)
    if corners[0].name != "tt":
        raise ValueError("the first locked corner must be tt")
    return corners


@dataclass(frozen=True)
class FaultFigure:
    fault: str
    corner: str
    factor: float
    pm_deg: float
    gain_db: float
    sr_fall_vus: float


@dataclass(frozen=True)
class FaultCrossing:
    fault: str
    corner: str
    row: str
    factor: Optional[float]       # the largest factor at which the row fails, None if none
    lowest: float                 # the least factor that the analysis reached


def fault_analysis(design: Design, folder: Optional[Path] = None,
                   corners: Optional[list[Corner]] = None) -> dict:
    """Cc halved, sink narrowed and driver narrowed at the least-margin corner of
    the phase margin, with the factor at which each crosses its limit."""
    corners = corners or corner_list(design)
    limits = {limit.figure: limit for limit in binding_limits(design.kit)} if design.kit else {}
    pm_limit = limits["pm_deg"].minimum if "pm_deg" in limits else 60.0
    gain_limit = limits["gain_db"].minimum if "gain_db" in limits else 74.0
    analyses = analyse_corners(design, folder, corners)
    worst, _ = least({analysis.corner: analysis.pm_deg for analysis in analyses}, "min")
    corner = next(item for item in corners if item.name == worst)
    devices = devices_for(design, corner, folder)

    def at(changed: Design) -> Analysis:
        return analyse(changed, devices)

    figures = [FaultFigure("clean", worst, 1.0, *pick(at(design)))]
    crossings = []

    # Cc halved
    if design.compensation is not None:
        units = design.compensation.cc_units
        halved = design.with_cc_units(max(1, units // 2))
        figures.append(FaultFigure("cc_halved", worst, (units // 2) / units, *pick(at(halved))))
    else:
        halved = replace(design, cc=design.cc / 2)
        figures.append(FaultFigure("cc_halved", worst, 0.5, *pick(at(halved))))

    # sink narrowed, in whole units where the mirror sets it
    driver = lambda factor: design.with_size("driver", design.size("driver").scaled(factor))
    if design.mirror is not None:
        units = design.mirror.sink
        for count in range(units - 1, 0, -1):
            try:
                result = at(design.with_sink_units(count))
            except ValueError:
                continue
            figures.append(FaultFigure("sink_narrowed", worst, count / units, *pick(result)))
        narrowed = [figure for figure in figures if figure.fault == "sink_narrowed"]
        for row, index, limit in (("phase_margin", 0, pm_limit), ("dc_gain", 1, gain_limit)):
            failing = next((figure.factor for figure in narrowed
                            if (figure.pm_deg, figure.gain_db)[index] < limit), None)
            crossings.append(FaultCrossing("sink_narrowed", worst, row, failing, narrowed[-1].factor))
    else:
        sink = lambda factor: replace(design, isink=design.isink * factor,
                                      sizes={**design.sizes, "sink": design.size("sink").scaled(factor)})
        for row, figure, limit in (("phase_margin", "pm_deg", pm_limit), ("dc_gain", "gain_db", gain_limit)):
            crossings.append(FaultCrossing("sink_narrowed", worst, row, *crossing(sink, at, figure, limit)))

    # driver narrowed
    for factor in (0.75, 0.5, 0.25):
        figures.append(FaultFigure("driver_narrowed", worst, factor, *pick(at(driver(factor)))))
    for row, figure, limit in (("phase_margin", "pm_deg", pm_limit), ("dc_gain", "gain_db", gain_limit)):
        crossings.append(FaultCrossing("driver_narrowed", worst, row, *crossing(driver, at, figure, limit)))
    return {"corner": worst, "figures": figures, "crossings": crossings}


def pick(analysis: Analysis) -> tuple[float, float, float]:
    return analysis.pm_deg, analysis.gain_db, analysis.sr_fall_vus


def crossing(change, at, figure: str, limit: float) -> tuple[Optional[float], float]:
    """Largest factor, in steps of 1 %, at which the figure falls under its
    limit, and the least factor that the tables reach."""
    lowest = 1.0
    for step in range(99, 0, -1):
        factor = step / 100
        try:
            value = getattr(at(change(factor)), figure)
        except ValueError:
            break
        lowest = factor
        if value < limit:
            return factor, lowest
    return None, lowest
