# ============================================================================
# ducat/sizing/tables.py : gm/ID tables characterised in ngspice
# ============================================================================
from __future__ import annotations

import math
import os
import queue
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ducat.sizing.gmid import COLUMNS, DEVICES, ROOT, UNITS, TableError, table_path

__all__ = ["CORNER_LENGTHS_UM", "ID_W_FLOOR", "KITS", "TT_LENGTHS_UM", "VDD", "WIDTH_UM", "Run", "make_tables",
           "points", "runs", "simulate", "table_text", "wrapper"]

BENCH    = ROOT / "benches" / "devices" / "gmid.sp"
VDD      = 3.3
WIDTH_UM = 5.0
TIMEOUT  = 600

# Every corner but tt holds only the lengths that the design uses.
CORNER_LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)

TT_LENGTHS_UM = {
    "sky130": {"nmos": (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 12, 16),
               "pmos": (0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 12, 16)},
    "sg13g2": {"nmos": (0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 10),
               "pmos": (0.4, 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8, 10)},
}

# lowest current density that the bench prints
ID_W_FLOOR = 1e-10

# the bench must reach this gm/ID on every curve
GM_ID_REACHED = 3.0


@dataclass(frozen=True)
class Kit:
    library:   str
    section:   str
    instance:  str
    spiceinit: bool


KITS = {
    "sky130": Kit(
        library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        section="{process}",
        # Source and drain areas as a single finger with 0.29 um contacted
        # diffusion each side, because the subcircuit defaults to none.
        instance=("Xm d g s b {device} w={w:g} l={l:g} nf=1"
                  " ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"),
        spiceinit=False),
    "sg13g2": Kit(
        library="cornerMOShv.lib",
        section="mos_{process}",
        instance="Xm d g s b {device} w={w:g}u l={l:g}u ng=1",
        spiceinit=True),
}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    kit:      str
    polarity: str
    corner:   str
    process:  str
    temp:     float
    length:   float

    @property
    def device(self) -> str:
        return DEVICES[self.kit][self.polarity]

    @property
    def name(self) -> str:
        return f"{self.device}_{self.corner}_l{self.length:g}"


def corners(kit: str) -> list[dict]:
    path = ROOT / "signoff" / f"ota_{kit}.limits.toml"
    with path.open("rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise TableError(f"{path}: no [[corner]]")
    for corner in found:
        for key in ("name", "process", "temp"):
            if key not in corner:
                raise TableError(f"{path}: a [[corner]] without {key}")
    return found


def runs(kit: str) -> list[Run]:
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}; tables are made for {', '.join(sorted(KITS))}")
    planned = []
    for corner in corners(kit):
        for polarity in ("nmos", "pmos"):
            lengths = TT_LENGTHS_UM[kit][polarity] if corner["name"] == "tt" else CORNER_LENGTHS_UM
            planned += [Run(kit, polarity, corner["name"], corner["process"], float(corner["temp"]), float(length))
                        for length in lengths]
    return planned


def wrapper(run: Run) -> str:
    kit = KITS[run.kit]
    library = os.path.expandvars(kit.library)
    instance = kit.instance.format(device=run.device, w=WIDTH_UM, l=run.length, area=WIDTH_UM * 0.29,
                                   perimeter=2 * (WIDTH_UM + 0.29))
    return "\n".join([
        f"* gmid {run.name}",
        f".lib {library} {kit.section.format(process=run.process)}",
        f".temp {run.temp:g}",
        f".param vdd={VDD:g}",
        f".param pol={1 if run.polarity == 'nmos' else -1} w_um={WIDTH_UM:g}",
        ".subckt dut d g s b",
        instance,
        ".ends",
        f".include {BENCH}",
        ".end",
        "",
    ])


def kit_files(kit: str) -> list[Path]:
    """The model files that every run of the kit reads."""
    if "PDK_ROOT" not in os.environ:
        raise TableError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"])
    if kit == "sg13g2":
        ngspice = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
        return [ngspice / ".spiceinit", ngspice / "models" / KITS[kit].library]
    return [Path(KITS[kit].library.replace("$PDK_ROOT", str(root)))]


def simulate(run: Run, folder: Path) -> list[list[float]]:
    """The bench's points of one run: vgs, id_w, gm_id, gds_id, cgg_w, cdd_w, vn."""
    (folder / "run.sp").write_text(wrapper(run))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if KITS[run.kit].spiceinit:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                    folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
        output, messages, status = done.stdout, done.stderr, done.returncode
    except subprocess.TimeoutExpired as expired:
        output, messages, status = f"{expired.stdout or ''}", f"Error: no result within {TIMEOUT} s", -1
    except OSError as error:
        raise TableError(f"{run.name}: ngspice did not start: {error}") from None
    log = folder / f"{run.name}.log"
    log.write_text(f"{output}\n---- stderr ----\n{messages}")
    return points(run, output, messages, status, log)


def points(run: Run, output: str, messages: str, status: int, log: Path) -> list[list[float]]:
    text = f"{output}\n{messages}"
    if status != 0 or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
        raise TableError(f"{run.name}: ngspice failed (exit {status}), see {log}")

    bench = [line.split() for line in output.splitlines() if line.startswith("bench ")]
    expected = ["bench", "w_um", f"{WIDTH_UM:g}", "vdd", f"{VDD:g}", "vds", f"{VDD / 2:g}"]
    if len(bench) != 1 or bench[0] != expected:
        raise TableError(f"{run.name}: bench line {bench}, expected {' '.join(expected)}, see {log}")

    found = []
    for line in output.splitlines():
        if not line.startswith("point "):
            continue
        try:
            values = [float(word) for word in line.split()[1:]]
        except ValueError:
            raise TableError(f"{run.name}: unparsed {line!r}, see {log}") from None
        if len(values) != len(COLUMNS) - 1 or not all(math.isfinite(value) and value > 0 for value in values):
            raise TableError(f"{run.name}: {line!r} is not seven positive figures, see {log}")
        found.append(values)
    if len(found) < 2 or found[-1][2] >= GM_ID_REACHED:
        raise TableError(f"{run.name}: {len(found)} points, gm/ID does not reach {GM_ID_REACHED:g} 1/V, see {log}")
    for first, second in zip(found, found[1:]):
        if not second[1] > first[1]:
            raise TableError(f"{run.name}: ID/W falls at VGS = {second[0]:g} V, see {log}")
    if found[0][1] < ID_W_FLOOR:
        raise TableError(f"{run.name}: ID/W {found[0][1]:g} A/um under the bench's floor, see {log}")
    return found


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def table_text(kit: str, polarity: str, corner: dict, curves: dict[float, list[list[float]]]) -> str:
    header = {
        "kit":      kit,
        "device":   DEVICES[kit][polarity],
        "corner":   corner["name"],
        "process":  KITS[kit].section.format(process=corner["process"]),
        "temp_c":   f"{float(corner['temp']):g}",
        "vds_v":    f"{VDD / 2:g}",
        "vsb_v":    "0",
        "width_um": f"{WIDTH_UM:g}",
        "columns":  " ".join(COLUMNS),
        "units":    " ".join(UNITS),
    }
    lines = [
        f"# gm/ID table written by make tables KIT={kit} (python -m ducat tables --kit {kit}); do not edit",
        f"# bench benches/devices/gmid.sp, |VGS| in 25 mV steps from ID/W = {ID_W_FLOOR:g} A/um",
        "# vn is the gate-referred noise density at 100 kHz of a device of width_um",
        *(f"# {name:<9} {value}" for name, value in header.items()),
    ]
    for length in sorted(curves):
        lines += [" ".join([f"{length:g}", *(f"{value:.5g}" for value in values)]) for values in curves[length]]
    return "\n".join(lines) + "\n"


def make_tables(kit: str, out: Path, jobs: int, build: Path) -> list[Path]:
    """Characterise every device, corner and length of the kit; write one
    file per device and corner only when every run succeeded."""
    if jobs < 1:
        raise ValueError(f"jobs {jobs} is not a positive count")
    planned = runs(kit)
    for path in kit_files(kit):
        if not path.is_file():
            raise TableError(f"{kit}: no {path}")
    folders: queue.Queue[Path] = queue.Queue()
    for index in range(jobs):
        folder = build / f"worker{index}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        folders.put(folder)

    def one(run: Run) -> list[list[float]] | TableError:
        folder = folders.get()
        try:
            return simulate(run, folder)
        except TableError as error:
            return error
        finally:
            folders.put(folder)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, planned))
    failures = [str(result) for result in results if isinstance(result, TableError)]
    if failures:
        raise TableError("\n".join(failures))

    written = []
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners(kit):
        for polarity in ("nmos", "pmos"):
            curves = {run.length: result for run, result in zip(planned, results)
                      if run.corner == corner["name"] and run.polarity == polarity}
            path = table_path(kit, polarity, corner["name"], out)
            path.write_text(table_text(kit, polarity, corner, curves))
            written.append(path)
    return written
