# ============================================================================
# tests/test_blocks.py : ota and bias_master netlists and operating point
# ============================================================================
from __future__ import annotations

import os
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import klayout.db as kdb
import pytest

import ducat.cells
from bench import ROOT, figures, finish, header, start
from ducat.blocks import BiasMaster, Ota
from ducat.blocks.parts import cc_shape, squarest, unit_split
from ducat.kits import get_kit
from ducat.sizing.design import Size, load_design

KITS = ("sky130", "sg13g2")
IHP_SPICE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MULTIPLIER = re.compile(r"(?:^|\s)m\s*=", re.IGNORECASE)


def design_path(kit: str) -> Path:
    return ROOT / "designs" / f"ota_{kit}.toml"


# ----------------------------------------------------------------------------
# Netlist reader
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Leaf:
    """A kit device of a flattened block, on the block's own nets."""

    path: str
    model: str
    nets: tuple[str, ...]
    w: float
    l: float


def read_subckts(path: Path) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Ports and instance lines of every subcircuit; any other line fails."""
    subckts: dict[str, tuple[list[str], list[list[str]]]] = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert current is None, line
            current = words[1]
            subckts[current] = (words[2:], [])
        elif keyword == ".ends":
            assert current is not None and words[1:] == [current], line
            current = None
        else:
            assert current is not None and words[0][0] in "Xx", f"not a subcircuit instance: {line}"
            subckts[current][1].append(words)
    assert current is None
    return subckts


def size_um(text: str, unit: str) -> float:
    assert re.fullmatch(rf"\d+(\.\d+)?{unit}", text), (text, unit)
    return float(text[:len(text) - len(unit)])


def flatten(path: Path, top: str, kit: str) -> list[Leaf]:
    subckts = read_subckts(path)
    unit = get_kit(kit).size_suffix
    leaves: list[Leaf] = []

    def walk(name: str, nets: dict[str, str], prefix: str) -> None:
        for words in subckts[name][1]:
            plain = [word for word in words if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = plain[-1]
            here = [nets[net] if net in nets else f"{prefix}{net}" for net in plain[1:-1]]
            if model in subckts:
                ports = subckts[model][0]
                assert len(ports) == len(here), words
                walk(model, dict(zip(ports, here)), f"{prefix}{words[0].lower()}.")
            else:
                leaves.append(Leaf(f"{prefix}{words[0].lower()}", model, tuple(here),
                                   size_um(params["w"], unit) if "w" in params else 0.0,
                                   size_um(params["l"], unit) if "l" in params else 0.0))

    walk(top, {port: port for port in subckts[top][0]}, "")
    return leaves


def fingers(leaves: list[Leaf], model: str, drain: str, gate: str, source: str, body: str) -> list[Leaf]:
    return [leaf for leaf in leaves if leaf.model == model and leaf.nets == (drain, gate, source, body)]


@pytest.fixture(scope="module")
def netlists(kit_views: Callable[[str], Path]) -> Callable[[str, str], Path]:
    return lambda kit, cell: kit_views(kit) / "spice" / f"{cell}.spice"


# ----------------------------------------------------------------------------
# Ports and hierarchy
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell, ports", [("ota", ["INP", "INN", "OUT", "VBIAS", "VDD", "VSS"]),
                                         ("bias_master", ["VBIAS", "VSS"])])
def test_ports_in_order(netlists, kit, cell, ports):
    assert read_subckts(netlists(kit, cell))[cell][0] == ports


@pytest.mark.parametrize("kit", KITS)
def test_ota_children(netlists, kit):
    subckts = read_subckts(netlists(kit, "ota"))
    children = {words[-1] for words in subckts["ota"][1]}
    assert children == {"ota_tail_sink", "ota_pair", "ota_load", "ota_driver", "ota_cc", "ota_rz"}
    assert set(subckts) == children | {"ota", "ota_pair_core"}
    assert [words[-1] for words in subckts["ota_pair"][1]] == ["ota_pair_core"]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["ota", "bias_master"])
def test_committed_netlists_are_current(netlists, kit, cell):
    assert (ROOT / "views" / kit / "spice" / f"{cell}.spice").read_text() == netlists(kit, cell).read_text()


# ----------------------------------------------------------------------------
# Devices against the design file
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kit", KITS)
def test_mirror_units_match_design(netlists, kit):
    design = load_design(design_path(kit))
    spec = get_kit(kit)
    unit = design.mirror.unit
    ota = flatten(netlists(kit, "ota"), "ota", kit)
    master = flatten(netlists(kit, "bias_master"), "bias_master", kit)
    groups = {
        "tail":   (fingers(ota, spec.nfet, "tail", "VBIAS", "VSS", "VSS"), design.mirror.tail),
        "sink":   (fingers(ota, spec.nfet, "OUT", "VBIAS", "VSS", "VSS"), design.mirror.sink),
        "master": (fingers(master, spec.nfet, "VBIAS", "VBIAS", "VSS", "VSS"), design.mirror.master),
    }
    for role, (found, units) in groups.items():
        assert len(found) == 2 * units, role
        assert {(leaf.w, leaf.l) for leaf in found} == {(unit.width_um / 2, unit.length_um)}, role


@pytest.mark.parametrize("kit", KITS)
def test_load_pair_and_driver_match_design(netlists, kit):
    design = load_design(design_path(kit))
    spec = get_kit(kit)
    ota = flatten(netlists(kit, "ota"), "ota", kit)
    groups = {
        "load M3":   (fingers(ota, spec.pfet, "mirror", "mirror", "VDD", "VDD"), "load"),
        "load M4":   (fingers(ota, spec.pfet, "first", "mirror", "VDD", "VDD"), "load"),
        "pair INN":  (fingers(ota, spec.nfet, "mirror", "INN", "tail", "VSS"), "pair"),
        "pair INP":  (fingers(ota, spec.nfet, "first", "INP", "tail", "VSS"), "pair"),
        "driver":    (fingers(ota, spec.pfet, "OUT", "first", "VDD", "VDD"), "driver"),
    }
    for group, (found, role) in groups.items():
        size = design.size(role)
        assert found and len(found) % 2 == 0, group
        assert sum(leaf.w for leaf in found) == pytest.approx(size.width_um, abs=1e-6), group
        assert {leaf.l for leaf in found} == {size.length_um}, group
    load = groups["load M3"][0]
    assert len(load) == 2 * design.size("load").width_um / design.mirror.unit.width_um


@pytest.mark.parametrize("kit", KITS)
def test_pair_split_is_the_test_cell(kit):
    core = Ota.from_design(design_path(kit)).pair_core()
    assert (core.w, core.units) == ducat.cells.PAIR_FINGERS[kit]


def test_sg13g2_fingers_within_pcell():
    for leaf in flatten(ROOT / "views" / "sg13g2" / "spice" / "ota.spice", "ota", "sg13g2"):
        assert leaf.model not in ("sg13_hv_nmos", "sg13_hv_pmos") or leaf.w <= 10.0, leaf


@pytest.mark.parametrize("kit", KITS)
def test_passives_match_design(netlists, kit):
    design = load_design(design_path(kit))
    compensation = design.compensation
    spec = get_kit(kit)
    ota = flatten(netlists(kit, "ota"), "ota", kit)
    caps = [leaf for leaf in ota if leaf.model == spec.mimcap and leaf.nets == ("comp", "OUT")]
    resistors = [leaf for leaf in ota if leaf.model.startswith(spec.poly_res_model)
                 and "VSS" not in leaf.nets[:2]]
    assert len(caps) == compensation.cc_units
    assert {(leaf.w, leaf.l) for leaf in caps} == {(compensation.cc_side_um, compensation.cc_side_um)}
    assert len(resistors) == compensation.rz_segments
    assert resistors[0].nets[0] == "comp" and resistors[-1].nets[1] == "first"
    assert {leaf.l for leaf in resistors} == {compensation.rz_length_um}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["ota", "bias_master"])
def test_only_kit_devices(netlists, kit, cell):
    spec = get_kit(kit)
    leaves = flatten(netlists(kit, cell), cell, kit)
    assert leaves
    assert [leaf for leaf in leaves if leaf.model not in (spec.nfet, spec.pfet, spec.mimcap)
            and not leaf.model.startswith(spec.poly_res_model)] == []


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["ota", "bias_master"])
def test_no_multiplier(netlists, kit, cell):
    lines = netlists(kit, cell).read_text().splitlines()
    assert [line for line in lines if not line.startswith("*") and MULTIPLIER.search(line)] == []


# ----------------------------------------------------------------------------
# Refused designs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("block", [Ota, BiasMaster])
def test_design_of_another_kit_is_refused(block):
    with pytest.raises(ValueError, match="is for sky130, not for kit = 'sg13g2'"):
        block(kit="sg13g2", design=load_design(design_path("sky130")))
    with pytest.raises(ValueError, match="is for sg13g2, not for kit = 'sky130'"):
        block.from_design(design_path("sg13g2"), kit="sky130")


@pytest.mark.parametrize("block", [Ota, BiasMaster])
def test_nokit_is_refused(block, tmp_path):
    with pytest.raises(ValueError, match="kit 'nokit' is unknown"):
        block(kit="nokit", design=load_design(design_path("sky130")))
    path = tmp_path / "ota_nokit.toml"
    path.write_text(design_path("sky130").read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        block.from_design(path)


@pytest.mark.parametrize("block", [Ota, BiasMaster])
def test_square_law_design_is_refused(block):
    with pytest.raises(ValueError, match="square-law file"):
        block.from_design(ROOT / "tests" / "cases" / "miller_level1.toml", kit="sky130")


@pytest.mark.parametrize("change, message", [
    (lambda design: design.with_size("load", Size(18.0, 4.0)), r"load W = 18 um is not a whole number"),
    (lambda design: design.with_size("driver", Size(300.002, 1.0)), r"driver W = 300\.002 um is off"),
    (lambda design: design.with_size("driver", Size(2000.0, 1.0)), r"driver W = 2000 um does not split"),
    (lambda design: design.with_size("pair", Size(100.01, 2.0)), r"pair W = 100\.01 um does not split"),
    (lambda design: design.with_cc_units(22), r"cc_units = 22 draws only as 2 x 11"),
    (lambda design: replace(design, mirror=replace(design.mirror, unit=Size(4.005, 4.0))),
     r"\[mirror\] unit W = 4\.005 um does not split"),
    (lambda design: replace(design, mirror=replace(design.mirror, unit=Size(4.0, 12.0))),
     r"\[mirror\] unit: l = 12\.0 um is outside the sg13g2 range"),
    (lambda design: design.with_size("driver", Size(300.0, 0.3)), r"driver: l = 0\.3 um is outside"),
    (lambda design: replace(design, compensation=replace(design.compensation, cc_side_um=80.0)),
     r"\[compensation\] cc_side_um: unit = 80\.0 um is outside"),
    (lambda design: replace(design, compensation=replace(design.compensation, rz_width_um=0.4)),
     r"\[compensation\] rz: width = 0\.4 um is outside"),
])
def test_bad_sizes_are_refused(change, message):
    design = change(load_design(design_path("sg13g2")))
    with pytest.raises(ValueError, match=message):
        Ota(kit="sg13g2", design=design)


def test_master_unit_is_checked():
    design = load_design(design_path("sky130"))
    design = replace(design, mirror=replace(design.mirror, unit=Size(4.005, 4.0)))
    with pytest.raises(ValueError, match=r"\[mirror\] unit W"):
        BiasMaster(kit="sky130", design=design)


# ----------------------------------------------------------------------------
# Finger splits and array shapes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kit, width, step, split", [
    ("sky130", 25.0, 1, (12.5, 1)),       # at the limit
    ("sky130", 25.02, 1, (6.255, 2)),     # just past it
    ("sg13g2", 20.0, 1, (10.0, 1)),
    ("sg13g2", 20.02, 1, (5.005, 2)),
    ("sg13g2", 100.0, 2, (6.25, 8)),      # 8.333 um at 6 units is off the grid
    ("sky130", 100.0, 2, (12.5, 4)),
])
def test_unit_split(kit, width, step, split):
    assert unit_split(kit, "driver", width, step) == split


@pytest.mark.parametrize("units, shape", [(14, (2, 7)), (16, (4, 4)), (12, (3, 4)), (3, (1, 3)), (1, (1, 1)),
                                          (6, (2, 3))])
def test_cc_shape(units, shape):
    assert cc_shape(units) == shape


@pytest.mark.parametrize("units", [5, 22])
def test_cc_shape_refuses_a_strip(units):
    with pytest.raises(ValueError, match=f"cc_units = {units}"):
        cc_shape(units)


class Outline:
    """Stand-in for a mirror: its drawing is a bare box, or its draw fails."""

    def __init__(self, rows: int, size: tuple[int, int] | None) -> None:
        self.rows = rows
        self.size = size

    def draw(self) -> "Outline":
        if self.size is None:
            raise ValueError(f"rows = {self.rows} puts diffusion out of reach")
        return self

    def bbox(self) -> kdb.Box:
        return kdb.Box(0, 0, *self.size)


def outlines(sizes: dict[int, tuple[int, int] | None]) -> Callable[[int], Outline]:
    return lambda rows: Outline(rows, sizes[rows])


@pytest.mark.parametrize("sizes, units, least, rows", [
    ({1: (100, 10), 2: (60, 20), 4: (30, 40), 6: (20, 60)}, 24, 1, 4),      # best in the middle
    ({1: (100, 10), 2: (30, 40), 4: (60, 20), 6: (20, 20)}, 24, 1, 2),      # stops where it grows worse
    ({1: (40, 30), 2: (60, 20)}, 24, 1, 1),                                  # the first is best
    ({1: (100, 10), 2: (60, 20), 4: None}, 24, 1, 2),                        # out of reach
    ({1: (100, 10), 2: (60, 20)}, 5, 1, 2),                                  # 4 rows skipped: 3 fillers in 2 columns
    ({1: (100, 10), 2: (60, 20)}, 2, 1, 2),                                  # no more rows than units
])
def test_squarest(sizes, units, least, rows):
    assert squarest(outlines(sizes), units, least).rows == rows


# ----------------------------------------------------------------------------
# Operating point of a unity-gain follower
# ----------------------------------------------------------------------------
FOLLOWER_VDD = 3.3
FOLLOWER_IN = 1.65


def models(kit: str) -> list[str]:
    if kit == "sky130":
        return header("follower op of ota on sky130")
    return [
        "* follower op of ota on sg13g2",
        ".control",
        *(f"pre_osdi {IHP_SPICE / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")),
        ".endc",
        f".lib {IHP_SPICE / 'models' / 'cornerMOShv.lib'} mos_tt",
        f".lib {IHP_SPICE / 'models' / 'cornerRES.lib'} res_typ",
        f".lib {IHP_SPICE / 'models' / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
    ]


def drain_current(kit: str, leaf: Leaf) -> str:
    path = f"xota.{leaf.path}"
    if kit == "sky130":
        return f"@m.{path}.m{leaf.model}[id]"
    return f"@n.{path}.n{leaf.model}[ids]"


def follower_deck(kit: str, ota: Path) -> str:
    spec = get_kit(kit)
    leaves = flatten(ota, "ota", kit)
    groups = {"tail": fingers(leaves, spec.nfet, "tail", "VBIAS", "VSS", "VSS"),
              "sink": fingers(leaves, spec.nfet, "OUT", "VBIAS", "VSS", "VSS")}
    sums = []
    for name, found in groups.items():
        sums.append(f"let {name} = 0")
        sums += [f"let {name} = {name} + {drain_current(kit, leaf)}" for leaf in found]
    return "\n".join([
        *models(kit),
        ".include bias_master.spice",
        ".include ota.spice",
        f"Vdd vdda 0 {FOLLOWER_VDD}",
        f"Vin inp 0 {FOLLOWER_IN}",
        "Ibias 0 vbias 10u",
        "Xbias vbias 0 bias_master",
        "Xota inp out out vbias vdda 0 ota",
        ".control",
        "set num_threads=1",
        "op",
        *sums,
        "let idd_ua = -i(vdd) * 1e6",
        "let out_v = v(out)",
        "let tail_ua = tail * 1e6",
        "let sink_ua = sink * 1e6",
        "print idd_ua out_v tail_ua sink_ua",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def follower(netlists, tmp_path_factory: pytest.TempPathFactory) -> dict[str, dict[str, float]]:
    started = {}
    for kit in KITS:
        files = [netlists(kit, "ota"), netlists(kit, "bias_master")]
        started[kit] = start(tmp_path_factory.mktemp(f"follower_{kit}"), follower_deck(kit, files[0]), files)
    return {kit: figures(run, ("idd_ua", "out_v", "tail_ua", "sink_ua")) for kit, run in finish(started).items()}


@pytest.mark.parametrize("kit", KITS)
def test_follower_supply_current(follower, kit):
    mirror = load_design(design_path(kit)).mirror
    expected = mirror.iref * (mirror.tail + mirror.sink) / mirror.master * 1e6
    assert expected == pytest.approx(58.0)
    assert follower[kit]["idd_ua"] == pytest.approx(expected, rel=0.03)
    assert follower[kit]["idd_ua"] == pytest.approx(follower[kit]["tail_ua"] + follower[kit]["sink_ua"], rel=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_follower_output(follower, kit):
    assert follower[kit]["out_v"] == pytest.approx(FOLLOWER_IN, abs=5e-3)


@pytest.mark.parametrize("kit", KITS)
def test_follower_tail_and_sink(follower, kit):
    mirror = load_design(design_path(kit)).mirror
    tail, sink = follower[kit]["tail_ua"], follower[kit]["sink_ua"]
    assert sink / tail == pytest.approx(mirror.sink / mirror.tail, rel=0.03)
    assert tail == pytest.approx(mirror.iref * mirror.tail / mirror.master * 1e6, rel=0.03)
