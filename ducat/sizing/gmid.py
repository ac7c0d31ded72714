# ============================================================================
# ducat/sizing/gmid.py : gm/ID tables of the kit devices
# ============================================================================
from __future__ import annotations

import math
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path

__all__ = ["COLUMNS", "DEVICES", "HEADER_FIELDS", "OutsideTable", "Point", "Row", "Table", "TableError",
           "TableGarbled", "TableMissing", "load_table", "table_path"]

ROOT = Path(__file__).resolve().parents[2]

DEVICES = {
    "sky130": {"nmos": "sky130_fd_pr__nfet_g5v0d10v5", "pmos": "sky130_fd_pr__pfet_g5v0d10v5"},
    "sg13g2": {"nmos": "sg13_hv_nmos",                 "pmos": "sg13_hv_pmos"},
}

COLUMNS = ("l_um", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cdd_w", "vn")
UNITS = ("um", "V", "A/um", "1/V", "1/V", "F/um", "F/um", "V/sqrt(Hz)")
HEADER_FIELDS = ("kit", "device", "corner", "process", "temp_c", "vds_v", "vsb_v", "width_um", "columns", "units")

# lengths that name the same table length
LENGTH_MATCH = 1e-6


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------
class TableError(ValueError):
    """A gm/ID table that cannot give the figure asked for."""


class TableMissing(TableError):
    """No table file for the kit, device and corner; the message names the path."""


class TableGarbled(TableError):
    """A table file that does not parse; the message names the file and line."""


class OutsideTable(TableError):
    """A key or length outside the table; the message names the value and the range."""


# ----------------------------------------------------------------------------
# Rows and points
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Row:
    """One VGS point of one length, as written in the table."""

    vgs:    float
    id_w:   float
    gm_id:  float
    gds_id: float
    cgg_w:  float
    cdd_w:  float
    vn:     float


@dataclass(frozen=True)
class Point:
    """Device figures at one length and bias, per um of width where named _w.

    vn_table is the gate-referred noise density at 100 kHz (V/sqrt(Hz)) of a
    device of table_width_um at the same current density.
    """

    length_um:      float
    vgs:            float
    id_w:           float
    gm_id:          float
    gds_id:         float
    cgg_w:          float
    cdd_w:          float
    vn_table:       float
    table_width_um: float

    def noise_density(self, width_um: float) -> float:
        """Gate-referred noise density at 100 kHz (V/sqrt(Hz)) of a device of
        width_um total width at this current density and length."""
        if not width_um > 0:
            raise ValueError(f"width {width_um!r} um is not positive")
        return self.vn_table * math.sqrt(self.table_width_um / width_um)


QUANTITIES = ("vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cdd_w", "vn")


def blend(first: Row, second: Row, weight: float) -> Row:
    return Row(*(getattr(first, name) + weight * (getattr(second, name) - getattr(first, name))
                 for name in QUANTITIES))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Table:
    """One device at one corner: rows by length (um), VGS rising."""

    kit:      str
    device:   str
    corner:   str
    temp:     float
    vds:      float
    width_um: float
    rows:     dict[float, tuple[Row, ...]] = field(hash=False)
    path:     Path | None = None

    @property
    def lengths(self) -> tuple[float, ...]:
        return tuple(sorted(self.rows))

    def gm_id_range(self, length_um: float) -> tuple[float, float]:
        """Lowest and highest gm/ID (1/V) that at() takes at this length."""
        ranges = [gm_id_span(self.rows[length]) for length in self.bracket(length_um)]
        return max(low for low, _ in ranges), min(high for _, high in ranges)

    def id_w_range(self, length_um: float) -> tuple[float, float]:
        """Lowest and highest ID/W (A/um) that at() takes at this length."""
        ranges = [(rows[0].id_w, rows[-1].id_w) for rows in (self.rows[length] for length in self.bracket(length_um))]
        return max(low for low, _ in ranges), min(high for _, high in ranges)

    def at(self, length_um: float, *, gm_id: float | None = None, id_w: float | None = None) -> Point:
        """The device at length_um and either gm/ID (1/V) or ID/W (A/um)."""
        if (gm_id is None) == (id_w is None):
            raise ValueError("give exactly one of gm_id and id_w")
        lengths = self.bracket(length_um)
        if gm_id is not None:
            low, high = self.gm_id_range(length_um)
            if not low <= gm_id <= high:
                raise OutsideTable(f"gm/ID {gm_id!r} 1/V outside {low:g} to {high:g} 1/V at L = {length_um:g} um "
                                   f"in {self.name()}")
            rows = [at_gm_id(self.rows[length], gm_id) for length in lengths]
        else:
            low, high = self.id_w_range(length_um)
            if not low <= id_w <= high:
                raise OutsideTable(f"ID/W {id_w!r} A/um outside {low:g} to {high:g} A/um at L = {length_um:g} um "
                                   f"in {self.name()}")
            rows = [at_id_w(self.rows[length], id_w) for length in lengths]

        if len(rows) == 1:
            row = rows[0]
        else:
            weight = (math.log(length_um) - math.log(lengths[0])) / (math.log(lengths[1]) - math.log(lengths[0]))
            row = blend(rows[0], rows[1], weight)
        return Point(length_um, row.vgs, row.id_w, row.gm_id, row.gds_id, row.cgg_w, row.cdd_w, row.vn,
                     self.width_um)

    def bracket(self, length_um: float) -> tuple[float, ...]:
        """The table length equal to length_um, or the two around it."""
        lengths = self.lengths
        if not (isinstance(length_um, (int, float)) and math.isfinite(length_um)):
            raise OutsideTable(f"length {length_um!r} um is not a number in {self.name()}")
        for length in lengths:
            if abs(length_um - length) <= LENGTH_MATCH * length:
                return (length,)
        if not lengths[0] < length_um < lengths[-1]:
            raise OutsideTable(f"length {length_um!r} um outside {lengths[0]:g} to {lengths[-1]:g} um "
                               f"in {self.name()}")
        index = bisect_left(lengths, length_um)
        return lengths[index - 1], lengths[index]

    def name(self) -> str:
        return f"{self.path}" if self.path else f"{self.kit} {self.device} {self.corner}"


# ----------------------------------------------------------------------------
# Interpolation within one length
# ----------------------------------------------------------------------------
def gm_id_branch(rows: tuple[Row, ...]) -> tuple[Row, ...]:
    """The top rows over which gm/ID falls at every step as VGS rises.

    The branch starts at the last maximum rather than the highest one,
    because the SKY130 nfet's subthreshold hump puts a higher maximum just
    above the table's floor at long lengths and high temperature, and a
    gm/ID taken there would land at a current density near 1e-10 A/um.
    """
    start = len(rows) - 1
    while start > 0 and rows[start - 1].gm_id > rows[start].gm_id:
        start -= 1
    return rows[start:]


def gm_id_span(rows: tuple[Row, ...]) -> tuple[float, float]:
    branch = gm_id_branch(rows)
    return branch[-1].gm_id, branch[0].gm_id


def at_gm_id(rows: tuple[Row, ...], gm_id: float) -> Row:
    branch = gm_id_branch(rows)
    for first, second in zip(branch, branch[1:]):
        if first.gm_id >= gm_id >= second.gm_id:
            return blend(first, second, (first.gm_id - gm_id) / (first.gm_id - second.gm_id))
    if branch[0].gm_id == gm_id:
        return branch[0]
    raise OutsideTable(f"gm/ID {gm_id!r} 1/V not on the falling branch")


def at_id_w(rows: tuple[Row, ...], id_w: float) -> Row:
    for first, second in zip(rows, rows[1:]):
        if first.id_w <= id_w <= second.id_w:
            weight = math.log(id_w / first.id_w) / math.log(second.id_w / first.id_w)
            return blend(first, second, weight)
    if len(rows) == 1 and rows[0].id_w == id_w:
        return rows[0]
    raise OutsideTable(f"ID/W {id_w!r} A/um not crossed")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def kit_devices(kit: str) -> dict[str, str]:
    if kit not in DEVICES:
        raise ValueError(f"unknown kit {kit!r}; tables exist for {', '.join(sorted(DEVICES))}")
    return DEVICES[kit]


def device_name(kit: str, polarity: str) -> str:
    devices = kit_devices(kit)
    if polarity not in devices:
        raise ValueError(f"unknown polarity {polarity!r}; use {' or '.join(sorted(devices))}")
    return devices[polarity]


def table_path(kit: str, polarity: str, corner: str, folder: Path | None = None) -> Path:
    device = device_name(kit, polarity)
    folder = ROOT / "data" / "gmid" / kit if folder is None else Path(folder)
    return folder / f"{device}_{corner}.txt"


def load_table(kit: str, polarity: str, corner: str, folder: Path | None = None) -> Table:
    """The table of the kit's nmos or pmos at a corner of signoff/ota_<kit>.limits.toml."""
    path = table_path(kit, polarity, corner, folder)
    if not path.is_file():
        raise TableMissing(f"no gm/ID table {path} for {kit} {polarity} at {corner}")
    return parse_table(path.read_text(), path, kit, device_name(kit, polarity), corner)


def parse_table(text: str, path: Path, kit: str, device: str, corner: str) -> Table:
    header: dict[str, str] = {}
    rows: dict[float, list[Row]] = {}

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) >= 3 and words[1] in HEADER_FIELDS:
                header[words[1]] = " ".join(words[2:])
            continue
        if len(words) != len(COLUMNS):
            raise TableGarbled(f"{where}: {len(words)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableGarbled(f"{where}: not a number in {line.strip()!r}") from None
        for name, value in zip(COLUMNS, values):
            if not (math.isfinite(value) and value > 0):
                raise TableGarbled(f"{where}: {name} = {value!r} is not a positive number")
        length, *figures = values
        curve = rows.setdefault(length, [])
        if curve and not figures[0] > curve[-1].vgs:
            raise TableGarbled(f"{where}: vgs {figures[0]!r} does not rise at L = {length:g} um")
        if curve and not figures[1] > curve[-1].id_w:
            raise TableGarbled(f"{where}: id_w {figures[1]!r} does not rise at L = {length:g} um")
        curve.append(Row(*figures))

    for name in HEADER_FIELDS:
        if name not in header:
            raise TableGarbled(f"{path}: header field {name} missing")
    if tuple(header["columns"].split()) != COLUMNS:
        raise TableGarbled(f"{path}: columns {header['columns']!r}, expected {' '.join(COLUMNS)!r}")
    for name, expected in (("kit", kit), ("device", device), ("corner", corner)):
        if header[name] != expected:
            raise TableGarbled(f"{path}: {name} {header[name]!r}, expected {expected!r}")
    numbers = {}
    for name in ("temp_c", "vds_v", "width_um"):
        try:
            numbers[name] = float(header[name])
        except ValueError:
            raise TableGarbled(f"{path}: header field {name} = {header[name]!r} is not a number") from None
        if not math.isfinite(numbers[name]) or (name != "temp_c" and numbers[name] <= 0):
            raise TableGarbled(f"{path}: header field {name} = {header[name]!r} is out of range")
    if not rows:
        raise TableGarbled(f"{path}: no rows")
    for length, curve in rows.items():
        if len(curve) < 2:
            raise TableGarbled(f"{path}: a single row at L = {length:g} um")

    return Table(kit=kit, device=device, corner=corner, temp=numbers["temp_c"], vds=numbers["vds_v"],
                 width_um=numbers["width_um"], rows={length: tuple(curve) for length, curve in rows.items()},
                 path=path)
