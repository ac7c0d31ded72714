# ============================================================================
# tests/test_gmid.py : gm/ID tables, their reader and their runner
# ============================================================================
from __future__ import annotations

import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from bench import CASES, figures, finish
from ducat.cli import main
from ducat.sizing import (DEVICES, OutsideTable, Point, TableError, TableGarbled, TableMissing, load_table,
                          table_path)
from ducat.sizing.gmid import COLUMNS, parse_table
from ducat.sizing.tables import (CORNER_LENGTHS_UM, ID_W_FLOOR, TT_LENGTHS_UM, WIDTH_UM, Run, make_tables, points,
                                 runs, simulate, table_text, wrapper)

HAND = CASES / "gmid"


def near(value: float, rel: float = 1e-9):
    # pytest.approx's default abs of 1e-12 would pass any two capacitances
    return pytest.approx(value, rel=rel, abs=0)

# ----------------------------------------------------------------------------
# Committed tables against a direct op of each device
# ----------------------------------------------------------------------------
# One row of each committed tt table, at the row nearest the gm/ID named,
# set against the model's own op values at the same W, L, VGS and VDS.
OP_POINTS = [
    # kit       polarity  L um  gm/ID
    ("sky130", "nmos",    1.0,  10.0),
    ("sky130", "pmos",    1.0,  10.0),
    ("sky130", "pmos",    8.0,  15.0),
    ("sg13g2", "nmos",    1.0,  10.0),
    ("sg13g2", "pmos",    1.0,  10.0),
    ("sg13g2", "nmos",    8.0,  15.0),
]
OP_BOUND = 0.01

INSTANCE = {
    "sky130": "Xm d g 0 0 {device} w={w:g} l={l:g} nf=1",
    "sg13g2": "Xm d g 0 0 {device} w={w:g}u l={l:g}u ng=1",
}

# Op values of the model inside the kit's subcircuit. The cgg of BSIM4 and
# of PSP both leave out the overlap capacitances, so they are added.
OP_VALUES = {
    "sky130": ("abs(@m.xm.m{device}[id])", "@m.xm.m{device}[gm]", "@m.xm.m{device}[gds]",
               "@m.xm.m{device}[cgg] + @m.xm.m{device}[cgso] + @m.xm.m{device}[cgdo]"
               " + @m.xm.m{device}[cgbo]"),
    "sg13g2": ("abs(@n.xm.n{device}[ids])", "@n.xm.n{device}[gm]", "@n.xm.n{device}[gds]",
               "@n.xm.n{device}[cgg] + @n.xm.n{device}[cgsol] + @n.xm.n{device}[cgdol]"
               " + @n.xm.n{device}[lp_cgbov]"),
}
OP_FIGURES = ("op_id", "op_gm", "op_gds", "op_cgg")


def table_row(kit: str, polarity: str, length: float, gm_id: float):
    rows = load_table(kit, polarity, "tt").rows[length]
    return min(rows, key=lambda row: abs(row.gm_id - gm_id))


def op_deck(kit: str, polarity: str, length: float, vgs: float) -> str:
    device = DEVICES[kit][polarity]
    sign = 1 if polarity == "nmos" else -1
    if kit == "sky130":
        library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        models = f".lib {library} tt"
    else:
        models = ".lib cornerMOShv.lib mos_tt"
    values = [f"let {name} = {text.format(device=device)}" for name, text in zip(OP_FIGURES, OP_VALUES[kit])]
    return "\n".join([
        f"* op of {device} at L = {length:g} um",
        models,
        ".temp 27",
        INSTANCE[kit].format(device=device, w=WIDTH_UM, l=length),
        f"Vd d 0 {sign * 1.65:g}",
        f"Vg g 0 {sign * vgs:g}",
        ".control",
        "set num_threads=1",
        "op",
        *values,
        f"print {' '.join(OP_FIGURES)}",
        ".endc",
        ".end",
        "",
    ])


def start_op(folder: Path, kit: str, text: str) -> subprocess.Popen:
    (folder / "run.sp").write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    if kit == "sg13g2":
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                    folder / ".spiceinit")
        environment["PDK"] = "ihp-sg13g2"
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


@pytest.fixture(scope="module")
def op_runs(tmp_path_factory: pytest.TempPathFactory) -> dict[tuple, subprocess.CompletedProcess]:
    started = {}
    for kit, polarity, length, gm_id in OP_POINTS:
        row = table_row(kit, polarity, length, gm_id)
        folder = tmp_path_factory.mktemp(f"op_{kit}_{polarity}_{length:g}")
        started[(kit, polarity, length, gm_id)] = start_op(folder, kit, op_deck(kit, polarity, length, row.vgs))
    return finish(started)


@pytest.mark.parametrize("point", OP_POINTS, ids=lambda point: f"{point[0]}-{point[1]}-l{point[2]:g}")
def test_table_against_op(op_runs, point):
    kit, polarity, length, gm_id = point
    row = table_row(kit, polarity, length, gm_id)
    found = figures(op_runs[point], OP_FIGURES)
    table = {"id_w": row.id_w, "gm_id": row.gm_id, "gds_id": row.gds_id, "cgg_w": row.cgg_w}
    op = {"id_w": found["op_id"] / WIDTH_UM, "gm_id": found["op_gm"] / found["op_id"],
          "gds_id": found["op_gds"] / found["op_id"], "cgg_w": found["op_cgg"] / WIDTH_UM}
    for name in table:
        assert table[name] == pytest.approx(op[name], rel=OP_BOUND, abs=0), (name, row, op)


# ----------------------------------------------------------------------------
# Bench runs against the committed tables
# ----------------------------------------------------------------------------
FRESH_RUNS = [
    Run("sky130", "nmos", "tt", "tt", 27.0, 1.0),
    Run("sg13g2", "nmos", "tt", "tt", 27.0, 1.0),
    Run("sg13g2", "pmos", "tt", "tt", 27.0, 1.0),
]


@pytest.fixture(scope="module")
def fresh(tmp_path_factory: pytest.TempPathFactory) -> dict[str, list[list[float]]]:
    folders = [tmp_path_factory.mktemp(f"fresh_{run.name}") for run in FRESH_RUNS]
    with ThreadPoolExecutor(max_workers=len(FRESH_RUNS)) as pool:
        results = list(pool.map(simulate, FRESH_RUNS, folders))
    return {run.name: result for run, result in zip(FRESH_RUNS, results)}


@pytest.mark.parametrize("run", FRESH_RUNS, ids=lambda run: run.name)
def test_fresh_run_matches_table(fresh, run):
    rows = load_table(run.kit, run.polarity, run.corner).rows[run.length]
    found = fresh[run.name]
    assert len(found) == len(rows)
    for values, row in zip(found, rows):
        written = (row.vgs, row.id_w, row.gm_id, row.gds_id, row.cgg_w, row.cdd_w, row.vn)
        for value, figure in zip(values, written):
            assert figure == near(value, rel=1e-4), (values, row)


def test_bench_refuses_swapped_polarity(tmp_path):
    # a PMOS driven as an NMOS conducts with its drain as source, so gm
    # turns negative
    text = wrapper(Run("sg13g2", "pmos", "tt", "tt", 27.0, 1.0))
    assert ".param pol=-1 " in text
    process = start_op(tmp_path, "sg13g2", text.replace(".param pol=-1 ", ".param pol=1 "))
    run = finish({"swapped": process})["swapped"]
    assert run.returncode != 0
    assert "Error: at VGS" in run.stdout
    assert "point " not in run.stdout


# ----------------------------------------------------------------------------
# Committed tables: every corner and length, both kits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kit", sorted(DEVICES))
def test_committed_tables_complete(kit):
    for run in runs(kit):
        table = load_table(kit, run.polarity, run.corner)
        assert run.length in table.lengths, run
        assert table.width_um == WIDTH_UM and table.vds == near(1.65)
        low, high = table.gm_id_range(run.length)
        assert low < 3 and high > 10, (run, low, high)
    assert all(length in TT_LENGTHS_UM[kit][polarity] for length in CORNER_LENGTHS_UM for polarity in ("nmos", "pmos"))


def test_committed_tables_small():
    folder = Path(__file__).resolve().parents[1] / "data" / "gmid"
    assert sum(path.stat().st_size for path in folder.rglob("*.txt")) < 1_000_000


# ----------------------------------------------------------------------------
# Reader on hand-typed tables
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def hand():
    return load_table("sky130", "nmos", "hand", HAND)


def test_lengths_and_ranges(hand):
    assert hand.lengths == (1.0, 4.0, 16.0)
    # the branch starts at the last maximum (20 at 0.5 V), not at 21
    assert hand.gm_id_range(1) == (4, 20)
    # between two lengths the narrower range holds, low and high taken from
    # either length
    assert hand.gm_id_range(2) == (4, 18)
    assert hand.gm_id_range(8) == (5, 18)
    assert hand.id_w_range(1) == (1e-10, 1e-5)
    assert hand.id_w_range(8) == (1e-9, 1e-6)


def test_interpolation_in_gm_id(hand):
    point = hand.at(1, gm_id=18)
    assert point.vgs == near(0.55)
    assert point.id_w == near(5.5e-8)
    assert point.gds_id == near(0.025)
    assert point.cgg_w == near(2.1e-15)
    assert point.cdd_w == near(5e-16)
    assert point.vn_table == near(9e-8)
    assert point.length_um == 1 and point.table_width_um == 5


def test_interpolation_in_log_id_w(hand):
    point = hand.at(1, id_w=math.sqrt(1e-8 * 1e-7))
    assert point.vgs == near(0.55)
    assert point.gm_id == near(18)


def test_interpolation_between_lengths(hand):
    # L = 2 um lies halfway between 1 and 4 um in log(L)
    point = hand.at(2, gm_id=10)
    assert point.vgs == near(0.7)
    assert point.id_w == near(5.5e-7)
    assert point.gds_id == near(0.024)
    assert point.cgg_w == near(6.2e-15)
    assert point.cdd_w == near(5.5e-16)
    assert point.vn_table == near(5e-8)
    assert point.length_um == 2


def test_table_edges(hand):
    assert hand.at(1, gm_id=20).vgs == near(0.5)
    assert hand.at(1, gm_id=4).vgs == near(0.9)
    assert hand.at(16, id_w=1e-9).vgs == near(0.5)
    assert hand.at(16 * (1 + 1e-7), gm_id=10).length_um == near(16, rel=1e-6)


@pytest.mark.parametrize("length, keys, words", [
    (1,     {"gm_id": 20.01},   ("20.01", "4 to 20")),
    (1,     {"gm_id": 21},      ("21", "4 to 20")),
    (1,     {"gm_id": 3.99},    ("3.99", "4 to 20")),
    (2,     {"gm_id": 19},      ("19", "4 to 18")),
    (1,     {"id_w": 1.01e-5},  ("1.01e-05", "1e-10 to 1e-05")),
    (1,     {"id_w": 0.99e-10}, ("9.9e-11", "1e-10 to 1e-05")),
    (0.99,  {"gm_id": 10},      ("0.99", "1 to 16")),
    (16.01, {"gm_id": 10},      ("16.01", "1 to 16")),
])
def test_outside_table(hand, length, keys, words):
    with pytest.raises(OutsideTable) as raised:
        hand.at(length, **keys)
    for word in words:
        assert word in str(raised.value)


def test_one_key(hand):
    with pytest.raises(ValueError):
        hand.at(1)
    with pytest.raises(ValueError):
        hand.at(1, gm_id=10, id_w=1e-6)


def test_noise_scales_with_width(hand):
    point = hand.at(1, gm_id=10)
    assert point.noise_density(5) == near(6e-8)
    assert point.noise_density(20) == near(3e-8)
    with pytest.raises(ValueError):
        point.noise_density(0)


def test_missing_table():
    with pytest.raises(TableMissing) as raised:
        load_table("sky130", "nmos", "nocorner", HAND)
    assert str(HAND / "sky130_fd_pr__nfet_g5v0d10v5_nocorner.txt") in str(raised.value)


@pytest.mark.parametrize("corner, words", [
    ("garbled_word", (":13:", "not a number")),
    ("short_row",    (":13:", "7 columns")),
    ("negative_gds", (":13:", "gds_id")),
    ("nan_vn",       (":13:", "vn")),
    ("vgs_falls",    (":13:", "does not rise")),
    ("no_width",     ("header field width_um missing",)),
    ("zero_width",   ("header field width_um = '0' is out of range",)),
    ("other_device", ("device",)),
])
def test_garbled_table(corner, words):
    with pytest.raises(TableGarbled) as raised:
        load_table("sky130", "nmos", corner, HAND)
    message = str(raised.value)
    assert f"sky130_fd_pr__nfet_g5v0d10v5_{corner}.txt" in message
    for word in words:
        assert word in message


def test_unknown_kit_and_polarity():
    with pytest.raises(ValueError, match="nokit"):
        load_table("nokit", "nmos", "tt")
    with pytest.raises(ValueError, match="nokit"):
        runs("nokit")
    with pytest.raises(ValueError, match="npn"):
        table_path("sky130", "npn", "tt")
    assert main(["tables", "--kit", "nokit", "--out", "unused", "--jobs", "1"]) == 2


def test_errors_are_value_errors():
    for error in (TableMissing, TableGarbled, OutsideTable):
        assert issubclass(error, TableError) and issubclass(error, ValueError)
    assert Point.__dataclass_params__.frozen


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
RUN = Run("sky130", "nmos", "tt", "tt", 27.0, 1.0)
BENCH_LINE = "bench w_um 5 vdd 3.3 vds 1.65"
GOOD_POINTS = [
    "point 0.7 1e-08 20 0.02 2e-15 5e-16 1e-07",
    "point 0.8 1e-07 12 0.03 2.2e-15 5e-16 8e-08",
    "point 0.9 1e-06 2.9 0.04 2.4e-15 5e-16 6e-08",
]


def test_points_parsed(tmp_path):
    found = points(RUN, "\n".join([BENCH_LINE, *GOOD_POINTS]), "", 0, tmp_path / "log")
    assert found[1] == [0.8, 1e-7, 12, 0.03, 2.2e-15, 5e-16, 8e-8]


@pytest.mark.parametrize("output, messages, status, words", [
    ("\n".join([BENCH_LINE, *GOOD_POINTS]), "", 1, "exit 1"),
    ("\n".join([BENCH_LINE, *GOOD_POINTS]), "Error: op failed", 0, "ngspice failed"),
    ("\n".join(GOOD_POINTS), "", 0, "bench line"),
    ("\n".join([BENCH_LINE.replace("w_um 5", "w_um 2"), *GOOD_POINTS]), "", 0, "bench line"),
    ("\n".join([BENCH_LINE, *GOOD_POINTS[:2]]), "", 0, "does not reach 3"),
    ("\n".join([BENCH_LINE, *GOOD_POINTS[:2], GOOD_POINTS[2].replace("2.9", "3.1")]), "", 0, "does not reach 3"),
    ("\n".join([BENCH_LINE, GOOD_POINTS[0].replace("0.02", "-0.02"), *GOOD_POINTS[1:]]), "", 0, "positive"),
    ("\n".join([BENCH_LINE, GOOD_POINTS[0].replace("1e-07", "nan"), *GOOD_POINTS[1:]]), "", 0, "positive"),
    ("\n".join([BENCH_LINE, GOOD_POINTS[0] + " 1", *GOOD_POINTS[1:]]), "", 0, "positive"),
    ("\n".join([BENCH_LINE, GOOD_POINTS[0].replace("0.7", "O.7"), *GOOD_POINTS[1:]]), "", 0, "unparsed"),
    ("\n".join([BENCH_LINE, GOOD_POINTS[1], GOOD_POINTS[0], GOOD_POINTS[2]]), "", 0, "ID/W falls"),
    ("\n".join([BENCH_LINE, GOOD_POINTS[0].replace("1e-08", f"{ID_W_FLOOR / 2:g}"), *GOOD_POINTS[1:]]), "", 0,
     "floor"),
])
def test_points_refused(tmp_path, output, messages, status, words):
    with pytest.raises(TableError, match=words):
        points(RUN, output, messages, status, tmp_path / "log")


def test_written_table_reads_back(tmp_path):
    curves = {1.0: [[0.7, 1e-8, 20, 0.02, 2e-15, 5e-16, 1e-7], [0.8, 1e-7, 12, 0.03, 2.2e-15, 5e-16, 8e-8]],
              2.0: [[0.7, 2e-9, 21, 0.01, 4e-15, 5e-16, 9e-8], [0.8, 2e-8, 13, 0.02, 4.2e-15, 5e-16, 7e-8]]}
    corner = {"name": "ss_hot", "process": "ss", "temp": 125}
    text = table_text("sg13g2", "pmos", corner, curves)
    assert "make tables KIT=sg13g2" in text and "# process   mos_ss" in text
    table = parse_table(text, tmp_path / "t.txt", "sg13g2", "sg13_hv_pmos", "ss_hot")
    assert table.lengths == (1.0, 2.0) and table.temp == 125 and table.width_um == WIDTH_UM
    assert table.rows[2.0][1].gm_id == 13
    assert len(text.splitlines()[-1].split()) == len(COLUMNS)


def test_wrappers():
    sky130 = wrapper(RUN)
    assert " tt\n" in sky130 and ".param pol=1 " in sky130 and "w=5 l=1 " in sky130
    sg13g2 = wrapper(Run("sg13g2", "pmos", "fs_cold", "fs", -40.0, 0.4))
    assert "cornerMOShv.lib mos_fs\n" in sg13g2 and ".temp -40\n" in sg13g2
    assert ".param pol=-1 " in sg13g2 and "sg13_hv_pmos w=5u l=0.4u ng=1" in sg13g2


def test_runner_refuses_before_running(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="jobs 0"):
        make_tables("sg13g2", tmp_path / "out", 0, tmp_path / "build")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nopdk"))
    with pytest.raises(TableError, match="nopdk"):
        make_tables("sg13g2", tmp_path / "out", 1, tmp_path / "build")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TableError, match="PDK_ROOT"):
        make_tables("sky130", tmp_path / "out", 1, tmp_path / "build")
    assert not (tmp_path / "out").exists()


def test_planned_runs():
    planned = runs("sg13g2")
    tt = [run for run in planned if run.corner == "tt"]
    others = [run for run in planned if run.corner != "tt"]
    assert len(tt) == 24 and len(others) == 10 * 2 * len(CORNER_LENGTHS_UM)
    assert {run.length for run in others} == set(CORNER_LENGTHS_UM)
    assert min(run.length for run in tt if run.polarity == "pmos") == 0.4
