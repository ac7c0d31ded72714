# ducat-cells

ducat-cells is a typed Python library of analog layout primitives. Each primitive is a frozen
dataclass whose one geometry writes its SPICE subcircuit, its GDS (through klayout.db) and its LEF
macro, so the netlist ports, the layout pin labels and the LEF pins carry the same names. The library
is meant to carry a low-noise two-stage Miller OTA through extraction and sign-off on SKY130 and IHP
SG13G2.

This release holds the library core and the five primitives on both kits, all drawn by the
project's own code. On SKY130 these are the interdigitated current mirror,
the common-centroid differential pair with dummies and the guard ring (from nfet_g5v0d10v5 and
pfet_g5v0d10v5 fingers), the MiM capacitor array (square cap_mim_m3_1 units in a ring of dummy units)
and the precision poly resistor (straight res_xhigh_po segments joined in li1). On SG13G2 the same
dataclasses take `kit="sg13g2"` and draw the mirror, the pair and the guard ring from sg13_hv_nmos
and sg13_hv_pmos fingers, the MiM array from cap_cmim units and the poly resistor from rppd
segments. The guard ring comes with the project's own guard-ring check, and every
SG13G2 layout is measured by the project's own IHP rule script. The test cells are clean in each
kit's KLayout DRC (and Magic's full rules on SKY130), match their schematics in LVS, and are
simulated after extraction at three corners, on Magic's extraction on SKY130 and on klayout-pex's
on SG13G2. The sizing module holds gm/ID tables of the four MOS devices at every locked corner and
the Miller OTA's design equations, and gives the OTA's design point on each kit
(designs/ota_sky130.toml, designs/ota_sg13g2.toml). The OTA and its bias master are assembled
from the primitives. On SKY130 both are laid out whole from the same primitive objects, and every
row of the OTA's specification holds on Magic's extraction at all eleven locked corners, measured by
the project's seven testbenches in benches/ota/, with its five planted faults caught (datasheet
*Miller OTA on SKY130*). Everything else of the specification is listed in signoff/pending.

## 1. Set-up on a fresh machine

Two commands set up and exercise a fresh machine. Both run from the repository's root.

| Command     | What it does                                                                                   |
|-------------|------------------------------------------------------------------------------------------------|
| `make`      | Main job: writes every view (GDS, SPICE, LEF) of the primitive test cells and of `ota` and `bias_master` on SKY130 into build/sky130. |
| `make test` | Builds the views of both kits and the klayout-pex netlists of SG13G2, runs pytest, the IHP rule script and the guard-ring check on the OTA's GDS, runs `signoff run` on signoff/prims_sky130.toml, signoff/prims_sg13g2.toml and signoff/ota_sky130.toml (the OTA on Magic's extraction), and prints signoff/pending. |

`.ci/run` installs the system tools that are missing and the Python packages, then calls `make test`.
It also installs python3-venv with apt where no Python of 3.12 or later with venv is found. It needs
`signoff` on PATH and PDK_ROOT set to a folder holding sky130A and ihp-sg13g2.

## 2. Tools

The project needs the tools in the next table.

| Tool              | Use                                                                                 |
|-------------------|-------------------------------------------------------------------------------------|
| signoff           | The project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off. |
| ngspice           | Benches, also in pytest                                                              |
| Magic, netgen     | Extraction, Magic's DRC and LVS, run by signoff                                      |
| KLayout           | The kit's DRC deck, run by signoff                                                   |
| Python 3.11       | With klayout 0.30.12 and pytest 9.2.0 from PyPI                                      |
| sky130A           | Under $PDK_ROOT                                                                      |
| ihp-sg13g2        | Under $PDK_ROOT. Its ngspice models and KLayout deck are used; its PCells are not.  |
| klayout-pex       | 0.11.1 from PyPI, in a venv under build/ that `make pex KIT=sg13g2` makes             |

Every package is served by its registry. The sizing module is plain Python, so numpy is not a
dependency.

## 3. Library

A primitive is described once and written in three views. The input pair of the OTA, for example, is
a common-centroid pair placed inside a p+ guard ring on its body net, and its Miller capacitor and
nulling resistor are a MiM array and a poly resistor.

```python
from pathlib import Path

from ducat.emit import lef_text, subckt_text, write_gds
from ducat.primitives import (CommonCentroidPair, GuardRing, InterdigitatedMirror, MimCapArray,
                              PolyResistor)

mirror = InterdigitatedMirror(kit="sky130", name="mirror_n", polarity="n",
                              w=4.0, l=4.0, ratio=(2, 3, 9), diode=0, dummies=1, rows=2)
pair = GuardRing(kit="sky130", name="pair_n", tap="p", contacts=2, net="B",
                 enclose=CommonCentroidPair(kit="sky130", name="pair_n_core", polarity="n",
                                            w=12.5, l=2.0, units=4, dummies=1, rows=2))
miller = MimCapArray(kit="sky130", name="cc_array", unit=18.4, rows=4, columns=4, dummies=1)
nulling = PolyResistor(kit="sky130", name="rz", width=2.85, length=5.55, segments=1, dummies=1)
for cell in (mirror, pair, miller, nulling):
    drawing = cell.draw()
    write_gds(drawing, Path(f"{cell.name}.gds"))
    Path(f"{cell.name}.spice").write_text(subckt_text(drawing, "example"))
    Path(f"{cell.name}.lef").write_text(lef_text(drawing))
```

Sizes are given in um and must lie on the kit's 5 nm grid. A finger must lie within the range of
the kit's devices. On SKY130 that is the model range, W from 0.42 to 1000 um and L from 0.5 to
20 um. On SG13G2 it is the range of the kit's nmosHV and pmosHV PCells, W from 0.3 to 10 um and L
from 0.45 um (n) or 0.40 um (p) to 10 um. A MiM unit side must lie within 1 to 20 um on SKY130 and
1.145 to 75 um on SG13G2. A resistor width must be one of the kit's five on SKY130 (0.35, 0.69,
1.41, 2.85 and 5.73 um) and lie within 0.5 um to 1 mm on SG13G2, with a segment of at least
0.5 um on both kits. A size outside these or off the grid, an empty ratio or one with
an entry under 1, a diode index outside the groups, an odd or too small unit count of a pair, an
array of no rows or no columns, no resistor segment, a negative dummy count and an unknown kit raise
ValueError naming the parameter and the bound, and nothing is drawn. No size is corrected. A mirror
takes one row or an even number of rows, drawn in facing pairs, and an array whose diffusion would
lie as far from its ring as the kit's latch-up rule allows (15 um under LU.2 on SKY130, 20 um under
LU.a and LU.b on SG13G2) is refused when it is drawn.

The SG13G2 devices are drawn from the kit's rule table, as on SKY130, and not from its SG13_dev
PCells, so no PCell set-up is needed. One drawing path then serves both kits, and the gate and
source straps that the nmosHV PCell leaves out are drawn anyway. SG13G2 has no local interconnect,
so every contact lands straight on Metal1, and its models take sizes in metres, so the SPICE views
write them with a `u` suffix. Its MiM units lie between Metal5 and TopMetal1, and the rppd segments
carry EXTBlock in the GDS, because Magic does not write it for them.

A mirror or a pair drawn on its own carries a body ring. Placed inside a guard ring, it is drawn
without one, so the guard ring is the only tap around it. The guard-ring check finds every instance
of the enclosed cell and passes only if a closed, contacted tap ring of the right type on the named
net surrounds it.

```
python -m ducat check guard-ring build/sky130/gds/pair_n.gds --cell pair_n --enclose pair_n_core --net B
python -m ducat check guard-ring build/sg13g2/gds/pair_n.gds --cell pair_n --enclose pair_n_core --net B --kit sg13g2
python -m ducat check guard-ring build/sky130/gds/ota.gds --cell ota --enclose ota_pair_core --net VSS
```

The SKY130 sign-off does not run the check, so `make guard-ring` runs the last line in `make test`.

The IHP rule script measures LU.b (every part of an N+ area outside a well within 20 um of a
substrate tie) and the wide-metal spacing rules (M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5,
TM2.bR) on a flattened SG13G2 cell. It prints each violation with its place and the worst figure of
each rule, and exits non-zero on a violation or on a file that it cannot read. `make ihp-rules` runs
it on every SG13G2 test cell.

```
python -m ducat check ihp-rules build/sg13g2/gds/pair_n.gds --cell pair_n
```

A MiM array has the pins TOP (the top plates, on met4 on SKY130 and TopMetal1 on SG13G2) and BOT
(the bottom plates, on met3 and Metal5). A poly
resistor has the pins A and B at the ends of its series path and SUB on its substrate ring, which
the model's third terminal needs in simulation.

The test cells, their pins and their figures are given in the datasheets *Primitive test cells on
SKY130* and *Primitive test cells on SG13G2*. The design-review table lists each finding of the
reviews with the test or run that covers it.

The OTA and its bias master are blocks of these primitives, built from a design file.
`Ota.from_design(path)` and `BiasMaster.from_design(path)` (from `ducat.blocks`) read the file and
refuse one of another kit, and `spice_text(header)` gives the block's subcircuit followed by the
subcircuit of every child. `make views` writes them as ota.spice and bias_master.spice from
designs/ota_KIT.toml. The children on each kit are given in the next table. A unit is two fingers
of the W/L given.

| Subcircuit           | Primitive                             | SKY130                         | SG13G2                         |
|----------------------|---------------------------------------|--------------------------------|--------------------------------|
| `ota_tail_sink`      | mirror, no diode, gate on VBIAS       | 7 + 22 units of 2/4 um, 4 rows | 7 + 22 units of 2/4 um, 6 rows |
| `ota_pair`           | p+ ring on VSS around `ota_pair_core` | 4 units a side of 12.5/2 um    | 8 units a side of 6.25/2 um    |
| `ota_load`           | PMOS mirror, diode on the INN side    | 4 + 4 units of 2/4 um, 4 rows  | 4 + 4 units of 2/4 um, 4 rows  |
| `ota_driver`         | PMOS mirror of one group, no diode    | 12 units of 12.5/1 um, 2 rows  | 15 units of 10/1 um, 2 rows    |
| `ota_cc`             | MiM array, no dummy units             | 3 x 4 units of 19.9 um         | 4 x 4 units of 21.33 um        |
| `ota_rz`             | poly resistor                         | 1 segment of 2.85 x 5.55 um    | 1 segment of 1 x 15.3 um       |
| `bias_master_mirror` | diode-connected NMOS mirror           | 5 units of 2/4 um, 2 rows      | 5 units of 2/4 um, 2 rows      |

A width is split into the fewest units whose fingers lie on the grid and within 12.5 um on SKY130
(the pair test cell's finger) or 10 um on SG13G2 (the PCell limit). Each mirror takes the row count
that draws it nearest a square, short of the latch-up reach of its ring, and leaves out a count
whose filler units would make up a whole row. Cc's bottom plate is on OUT.

On SKY130 `draw()` gives each block's layout, and `make views KIT=sky130` writes ota.gds,
bias_master.gds and their LEF beside the netlists. The children are placed as subcells and wired in
`ducat/blocks/floorplan.py` and `ducat/routing.py`: straight third metal vertically and fourth metal
horizontally, single cuts from the kit's rule table, and every wire held to the block's 66 uA at the
kit's DC current density. VSS and the VBIAS line run along the bottom edge of both cells at the same
heights, and VDD along the top of the ota, so up to four ota cells placed in a row beside a bias
master join them by abutment. The rails' IR drop limits a longer row (*Miller OTA on SKY130*,
section 2). `make plots` writes the plot of the ota in the datasheet with `python -m ducat
plot`. On SG13G2 the blocks are netlists only until step 8.

## 4. Hand sizing

The sizing module implements the design equations of *Lab 5. Two-stage Miller OTA* on two device
descriptions: the kit's gm/ID tables at a locked corner, and a square law for the textbook steps of
*Design of a two-stage CMOS operational amplifier*. A design is one TOML file. The datasheet *Hand
sizing of the Miller OTA* gives the equations, the tables and each kit's design point at every
corner.

| Command                                            | What it does                                                  |
|----------------------------------------------------|---------------------------------------------------------------|
| `make tables KIT=sky130\|sg13g2 [JOBS=N]`          | gm/ID tables into data/gmid/KIT (not part of `make test`)      |
| `python -m ducat analyse FILE`                     | every locked corner, least margin of each binding row, Rz window |
| `python -m ducat analyse FILE --corner C --json`   | one corner, as JSON                                            |
| `python -m ducat analyse FILE --faults`            | Cc halved, sink and driver narrowed at the least-margin corner |
| `python -m ducat size --kit KIT --write FILE`      | first cut from the locked targets, written as a design file    |

`make tables` took 207 s for SKY130 and 9 s for SG13G2 with `taskset -c 0,1` and JOBS=2, most of
the SKY130 time in loading the models for each of its 104 runs.

## 5. Extraction on SG13G2

On SG13G2 the sign-off simulates klayout-pex's netlists. `make pex KIT=sg13g2` makes a venv for
klayout-pex 0.11.1 under build/ from the first Python of 3.12 or later with venv that it finds in
/usr/local/bin or /usr/bin (`KPEX_PYTHON=...` names another), and writes build/sg13g2/pex/CELL.spice
for every SG13G2 test cell with the `--2.5D` engine. Its cache and output folders lie under build/,
so nothing is written to HOME. `python -m ducat pex-fix` then sets `pre_layout=0` on every sg13 MOS
line, because the models default to 1 and would add gate capacitance that the extraction already
holds, and maps an untied `sub!` port to node 0. Of kpex's engines only `--2.5D` runs here. The
`--magic` engine refuses the machine's Magic 8.3.629, and FasterCap is not installed.

The resistors rz and r_series are signed off on Magic's extraction instead, because the command
refuses their kpex netlists. Most of Magic's wiring capacitance on them lies on the rppd body
regions, nodes that no device touches, so kpex's netlist falls under half of Magic's figure. The
row ducat:pex:kpex_rppd of signoff/pending holds the figures.

## 6. Run time

The wall times below were measured on 2026-12-25 with each run held to two cores by `taskset`. The
two primitive sign-offs are those of 53c3fa2, run beside the same runs of 93578db on two other cores,
and their configurations have not changed since. The OTA sign-off on Magic's extraction is that of
64d9eb8, and the views and the clean-clone CI run with the pytest time within it are those of
3512899. The rule script and klayout-pex were timed on 7bebd87 and have not changed since.

| Run                                             | Wall time |
|-------------------------------------------------|-----------|
| `make views KIT=sky130`                         | 1.5 s     |
| `make views KIT=sg13g2`                         | 0.8 s     |
| `make ihp-rules`                                | 1.9 s     |
| klayout-pex venv, built once by `make pex`      | 17 s      |
| `make pex KIT=sg13g2`, venv present             | 70 s      |
| `signoff run signoff/prims_sky130.toml`         | 27 s      |
| `signoff run signoff/prims_sg13g2.toml`         | 211 s     |
| `signoff run signoff/ota_sky130.toml`           | 171 s     |
| `python3 -m pytest -q tests`                    | 158 s     |
| `.ci/run` on a clean clone, with an empty HOME  | 594 s     |

The mismatch rows of both primitive configurations run one-op decks (`benches/prims/pair_offset.sp`
and `benches/prims/mirror_ratio.sp`), so a sample no longer carries the ac analysis and the extra
copies of `pair.sp` and `mirror.sp`. On 93578db the SG13G2 sign-off took 570 s, 463 s of it in its
testbenches, and on 53c3fa2 it took 211 s, of which 91 s went to the testbenches and 119 s to the
faults, whose copies are extracted again.

CI must end within 60 minutes on two cores, and the plan holds it within 45. The configurations still
to come are given the budgets in the next table, which the closing measurement of each step checks.
The first part is the rest of the 594 s of the CI run of 3512899 once the three sign-offs are taken
out.

| Part of `.ci/run`                                    | Now             | Plan   |
|------------------------------------------------------|-----------------|--------|
| install, views, klayout-pex, pytest, IHP rule script | about 200 s     | 5 min  |
| prims_sky130 and prims_sg13g2                        | 238 s           | 5 min  |
| ota_sky130, on Magic's extraction with its faults    | 171 s           | 8 min  |
| ota_sg13g2, on an SG13G2 extraction                  | none            | 18 min |
| pierce_sky130 and pierce_sg13g2, schematic level     | none            | 6 min  |
| reserve                                              | none            | 3 min  |
| whole run                                            | 594 s           | 45 min |

The SKY130 OTA takes 171 s on Magic's extraction: 127 s in its seven testbenches at eleven corners
with the 40 offset samples, 43 s in its five faults and 11 s in DRC, LVS, extraction and LEF. On
its schematic the same testbenches took 74 s. Wire resistance is not extracted, because it made
each testbench run about ten times slower (datasheet *Miller OTA on SKY130*, section 5).

The SG13G2 OTA was timed on its schematic outside CI with the same testbenches (`signoff sim` on a
scratch configuration at tt, ss_cold and ff_hot). A corner takes about 20 s of testbench time, so
eleven corners and the offset samples come to about 4 minutes on two cores. On klayout-pex's RC
netlists a testbench of pair_n ran 21 times slower than on the schematic, and one of the mirrors 4.5
times, so an RC extraction of the whole OTA would not fit the plan. The SG13G2 OTA is therefore to be
signed off on klayout-pex's `--mode CC` netlist (coupled capacitance without wiring resistance, which
adds capacitors but no nodes), within 18 minutes including its faults. The OTA's offset samples each run one operating point of one follower, as the
primitives' mismatch rows do.
