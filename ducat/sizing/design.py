# ============================================================================
# ducat/sizing/design.py : OTA design files
# ============================================================================
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Any, Optional

__all__ = ["Compensation", "Design", "Mirror", "Size", "SquareLaw", "design_text", "load_design", "parse_design"]

KITS = ("sky130", "sg13g2")
ROLES = ("pair", "load", "tail", "driver", "sink")


@dataclass(frozen=True)
class Size:
    """W and L of one role in um; W is the total over its units."""

    width_um: float
    length_um: float

    def __post_init__(self) -> None:
        for name in ("width_um", "length_um"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")

    def scaled(self, factor: float) -> "Size":
        return Size(self.width_um * factor, self.length_um)


@dataclass(frozen=True)
class SquareLaw:
    """Textbook device description: K' in A/V^2, |VT| in V, lambda in 1/V."""

    kn: float
    kp: float
    vtn: float
    vtp: float
    lambda_n: float
    lambda_p: float


@dataclass(frozen=True)
class Mirror:
    """Tail and sink as unit-device copies of the bias master."""

    iref: float
    unit: Size
    master: int
    tail: int
    sink: int


@dataclass(frozen=True)
class Compensation:
    """Cc as MiM units and Rz as poly segments of the kit's test cells."""

    cc_side_um: float
    cc_units: int
    rz_width_um: float
    rz_length_um: float
    rz_segments: int


@dataclass(frozen=True)
class Design:
    """One OTA design: a kit's file or a square-law file."""

    source: str
    vdd: float
    vss: float
    cl: float
    sizes: dict[str, Size]
    kit: Optional[str] = None
    square_law: Optional[SquareLaw] = None
    mirror: Optional[Mirror] = None
    compensation: Optional[Compensation] = None
    cc: Optional[float] = None
    rz: Optional[float] = None
    itail: Optional[float] = None
    isink: Optional[float] = None
    c_out: float = 0.0
    c_first: float = 0.0
    vcm: Optional[float] = None
    notes: tuple[str, ...] = field(default=())

    @property
    def common_mode(self) -> float:
        return self.vcm if self.vcm is not None else (self.vdd + self.vss) / 2

    def size(self, role: str) -> Size:
        if role in self.sizes:
            return self.sizes[role]
        if self.mirror is not None and role in ("tail", "sink"):
            units = getattr(self.mirror, role)
            return Size(self.mirror.unit.width_um * units, self.mirror.unit.length_um)
        raise ValueError(f"{self.source}: no size for {role}")

    def with_cc_units(self, units: int) -> "Design":
        if self.compensation is None:
            raise ValueError(f"{self.source}: Cc is not given in MiM units")
        return replace(self, compensation=replace(self.compensation, cc_units=units))

    def with_sink_units(self, units: int) -> "Design":
        if self.mirror is None:
            raise ValueError(f"{self.source}: the sink is not given in mirror units")
        return replace(self, mirror=replace(self.mirror, sink=units))

    def with_size(self, role: str, size: Size) -> "Design":
        if role not in self.sizes:
            raise ValueError(f"{self.source}: {role} is not sized in [devices]")
        return replace(self, sizes={**self.sizes, role: size})


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
SECTIONS = {
    "square_law":   ("kn", "kp", "vtn", "vtp", "lambda_n", "lambda_p"),
    "supply":       ("vdd", "vss", "vcm"),
    "load":         ("cl",),
    "compensation": ("cc", "rz", "cc_side_um", "cc_units", "rz_width_um", "rz_length_um", "rz_segments"),
    "currents":     ("itail", "isink"),
    "mirror":       ("iref", "unit", "master", "tail", "sink"),
    "devices":      ROLES,
    "allowance":    ("c_out", "c_first"),
}
TOP_KEYS = ("kit", "notes")


class Reader:
    def __init__(self, data: dict[str, Any], source: str) -> None:
        self.data = data
        self.source = source

    def fail(self, text: str) -> ValueError:
        return ValueError(f"{self.source}: {text}")

    def check_keys(self) -> None:
        for key, value in self.data.items():
            if key in TOP_KEYS:
                continue
            if key not in SECTIONS:
                raise self.fail(f"unknown key {key!r}")
            if not isinstance(value, dict):
                raise self.fail(f"[{key}] must be a table")
            for inner in value:
                if inner not in SECTIONS[key]:
                    raise self.fail(f"unknown key {inner!r} in [{key}]")

    def section(self, name: str, required: bool = True) -> Optional[dict[str, Any]]:
        if name not in self.data:
            if required:
                raise self.fail(f"missing section [{name}]")
            return None
        return self.data[name]

    def number(self, section: str, key: str, positive: bool = True, required: bool = True,
               default: Optional[float] = None) -> Optional[float]:
        table = self.data.get(section, {})
        if key not in table:
            if required:
                raise self.fail(f"missing {key} in [{section}]")
            return default
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise self.fail(f"{key} in [{section}] is not a number: {value!r}")
        if positive and value <= 0:
            raise self.fail(f"{key} in [{section}] must be positive, got {value!r}")
        return float(value)

    def count(self, section: str, key: str) -> int:
        table = self.data.get(section, {})
        if key not in table:
            raise self.fail(f"missing {key} in [{section}]")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise self.fail(f"{key} in [{section}] must be a whole number of at least 1, got {value!r}")
        return value

    def size(self, section: str, key: str) -> Size:
        table = self.data.get(section, {})
        if key not in table:
            raise self.fail(f"missing size {key} in [{section}]")
        value = table[key]
        if not (isinstance(value, list) and len(value) == 2):
            raise self.fail(f"{key} in [{section}] must be [W, L] in um, got {value!r}")
        try:
            return Size(*value)
        except ValueError as error:
            raise self.fail(f"{key} in [{section}]: {error}") from None


def parse_design(data: dict[str, Any], source: str = "design") -> Design:
    """A Design from the tables of a design file, refusing anything unknown or missing."""
    reader = Reader(data, source)
    reader.check_keys()

    kit = data.get("kit")
    if kit is not None and kit not in KITS:
        raise reader.fail(f"unknown kit {kit!r} (known: {', '.join(KITS)})")
    has_law = "square_law" in data
    if (kit is None) == (not has_law):
        raise reader.fail("give either kit = \"...\" or a [square_law] table, not both or neither")
    notes = data.get("notes", [])
    if not (isinstance(notes, list) and all(isinstance(note, str) for note in notes)):
        raise reader.fail("notes must be a list of strings")

    vdd = reader.number("supply", "vdd")
    vss = reader.number("supply", "vss", positive=False)
    if vdd <= vss:
        raise reader.fail(f"vdd ({vdd}) must lie above vss ({vss})")
    vcm = reader.number("supply", "vcm", positive=False, required=False)
    if vcm is not None and not vss < vcm < vdd:
        raise reader.fail(f"vcm ({vcm}) must lie between vss and vdd")
    cl = reader.number("load", "cl")
    c_out = reader.number("allowance", "c_out", positive=False, required=False, default=0.0)
    c_first = reader.number("allowance", "c_first", positive=False, required=False, default=0.0)
    for name, value in (("c_out", c_out), ("c_first", c_first)):
        if value < 0:
            raise reader.fail(f"{name} in [allowance] must not be negative, got {value!r}")
    reader.section("devices")
    reader.section("compensation")
    compensation = data["compensation"]

    if has_law:
        law = SquareLaw(*(reader.number("square_law", key) for key in SECTIONS["square_law"]))
        if "mirror" in data:
            raise reader.fail("[mirror] belongs to a kit's file; a square-law file states [currents]")
        for key in ("cc_side_um", "cc_units", "rz_width_um", "rz_length_um", "rz_segments"):
            if key in compensation:
                raise reader.fail(f"{key} in [compensation] belongs to a kit's file; give cc and rz")
        reader.section("currents")
        sizes = {role: reader.size("devices", role) for role in ROLES}
        return Design(source=source, vdd=vdd, vss=vss, cl=cl, sizes=sizes, square_law=law,
                      cc=reader.number("compensation", "cc"),
                      rz=reader.number("compensation", "rz", positive=False),
                      itail=reader.number("currents", "itail"), isink=reader.number("currents", "isink"),
                      c_out=c_out, c_first=c_first, vcm=vcm, notes=tuple(notes))

    # a kit's file sets its currents by mirror units only
    if "currents" in data:
        raise reader.fail("[currents] is refused in a kit's file; the currents follow from [mirror]")
    for key in ("cc", "rz"):
        if key in compensation:
            raise reader.fail(f"{key} in [compensation] belongs to a square-law file; give MiM units and "
                              "resistor segments")
    for role in ("tail", "sink"):
        if role in data["devices"]:
            raise reader.fail(f"{role} in [devices] is refused in a kit's file; it is set by [mirror]")
    reader.section("mirror")
    mirror = Mirror(iref=reader.number("mirror", "iref"), unit=reader.size("mirror", "unit"),
                    master=reader.count("mirror", "master"), tail=reader.count("mirror", "tail"),
                    sink=reader.count("mirror", "sink"))
    rz = reader.number("compensation", "rz_width_um"), reader.number("compensation", "rz_length_um")
    comp = Compensation(cc_side_um=reader.number("compensation", "cc_side_um"),
                        cc_units=reader.count("compensation", "cc_units"),
                        rz_width_um=rz[0], rz_length_um=rz[1],
                        rz_segments=reader.count("compensation", "rz_segments"))
    sizes = {role: reader.size("devices", role) for role in ("pair", "load", "driver")}
    return Design(source=source, vdd=vdd, vss=vss, cl=cl, sizes=sizes, kit=kit, mirror=mirror,
                  compensation=comp, c_out=c_out, c_first=c_first, vcm=vcm, notes=tuple(notes))


def load_design(path: Path | str) -> Design:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"can't read the design file {path}: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not a TOML file: {error}") from None
    return parse_design(data, str(path))


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def number_text(value: float) -> str:
    return f"{value:.6g}"


def size_text(size: Size) -> str:
    return f"[{size.width_um:g}, {size.length_um:g}]"


def design_text(design: Design, header: str) -> str:
    """A design file that parse_design reads back to the same design."""
    lines = [f"# {line}" for line in header.splitlines()]
    if design.kit is not None:
        lines.append(f'kit = "{design.kit}"')
    if design.notes:
        lines.append("notes = [" + ", ".join(f'"{note}"' for note in design.notes) + "]")
    if design.square_law is not None:
        law = design.square_law
        lines += ["", "[square_law]"] + [f"{key:<8} = {number_text(getattr(law, key))}"
                                         for key in SECTIONS["square_law"]]
    lines += ["", "[supply]", f"vdd = {design.vdd:g}", f"vss = {design.vss:g}"]
    if design.vcm is not None:
        lines.append(f"vcm = {design.vcm:g}")
    lines += ["", "[load]", f"cl = {number_text(design.cl)}", "", "[compensation]"]
    if design.compensation is not None:
        comp = design.compensation
        lines += [f"cc_units     = {comp.cc_units}", f"cc_side_um   = {comp.cc_side_um:g}",
                  f"rz_segments  = {comp.rz_segments}", f"rz_width_um  = {comp.rz_width_um:g}",
                  f"rz_length_um = {comp.rz_length_um:g}"]
    else:
        lines += [f"cc = {number_text(design.cc)}", f"rz = {number_text(design.rz)}"]
    if design.mirror is not None:
        mirror = design.mirror
        lines += ["", "[mirror]", f"iref   = {number_text(mirror.iref)}", f"unit   = {size_text(mirror.unit)}",
                  f"master = {mirror.master}", f"tail   = {mirror.tail}", f"sink   = {mirror.sink}"]
    else:
        lines += ["", "[currents]", f"itail = {number_text(design.itail)}", f"isink = {number_text(design.isink)}"]
    lines += ["", "[devices]"] + [f"{role:<6} = {size_text(size)}" for role, size in design.sizes.items()]
    if design.c_out or design.c_first:
        lines += ["", "[allowance]", f"c_out   = {number_text(design.c_out)}",
                  f"c_first = {number_text(design.c_first)}"]
    return "\n".join(lines) + "\n"
