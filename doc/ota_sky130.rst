.. ==========================================================================
.. ota_sky130.rst    Datasheet of the Miller OTA on SKY130
.. ==========================================================================

Miller OTA on SKY130
====================

1. Design
---------

The OTA is the two-stage Miller amplifier of *Lab 5. Two-stage Miller OTA*, Figure 3, built from
the project's primitives with the sizes of ``designs/ota_sky130.toml`` (*Hand sizing of the Miller
OTA*, section 1). An NMOS common-centroid pair inside a p+ guard ring on VSS drives a PMOS mirror
load. A PMOS driver and an NMOS sink form the second stage, and Cc in series with Rz runs from the
first stage's output to OUT. The tail and the sink are one interdigitated array of 4/4 um units whose
gate is VBIAS, so several OTAs, up to the four ota cells of the shared-bias row (section 2), hang on
one ``bias_master``, the diode-connected master of five of the same units. The reference of 10 uA
enters VBIAS from outside. Every binding row of the specification holds on Magic's extraction of the
layout at all eleven locked corners.

The pins are listed in the next table.

=======  ===========  ============================================================
Cell     Pin          Use
=======  ===========  ============================================================
ota      INP, INN     non-inverting and inverting inputs
ota      OUT          output, 25 pF load in every testbench
ota      VBIAS        gate of the tail and sink, from ``bias_master``
ota      VDD, VSS     3.3 V supply
bias     VBIAS        10 uA reference in, bias voltage out
bias     VSS          ground
=======  ===========  ============================================================

The schematic and the layout share one hierarchy. Its subcircuits are listed in the next table, from
``views/sky130/spice/ota.spice`` (written by ``make views KIT=sky130``).

==========  ========================================================================  =============================
Instance    Contents                                                                  Nets
==========  ========================================================================  =============================
Xtail_sink  7 + 22 units of 2 fingers of 2/4 um, 4 rows                               tail, OUT, VBIAS, VSS
Xpair       4 units a side of 2 fingers of 12.5/2 um, ABBA over BAAB, p+ ring on VSS  mirror, first, INN, INP, tail
Xload       4 + 4 PMOS units of 2 fingers of 2/4 um                                   first, mirror, VDD
Xdriver     12 PMOS units of 2 fingers of 12.5/1 um                                   OUT, first, VDD
Xrz         one res_xhigh_po segment of 2.85 x 5.55 um                                comp, first
Xcc         3 x 4 cap_mim_m3_1 units of 19.9 um, no dummy units                       comp (top), OUT (bottom)
==========  ========================================================================  =============================

Cc has no ring of dummy units, because its absolute value matters and no ratio does. Its units were
14 of 18.4 um through the schematic step, and became 12 of 19.9 um (9.65 pF at tt against 9.63 pF)
so that the array stands 3 units wide beside the driver (section 2).

2. Layout
---------

The layout is drawn by ``Ota.draw()`` and ``BiasMaster.draw()`` in ``ducat/blocks``, which place
the same primitive objects that write the schematic as subcells and wire them in the project's own
code. ``make views KIT=sky130`` writes ``ota.gds``, ``bias_master.gds`` and their LEF, and the
committed LEF in ``views/sky130/lef`` is held equal to the built one by the sign-off. The plot below
was made by ``make plots`` (``python -m ducat plot``) and shows the top cell's labels only.

.. image:: ota_sky130_layout.png
   :width: 100 %

The first stage stands on one vertical axis. The tail and sink array sits above the VSS rail, the
pair in its p+ ring above it and the load mirror on top, each centred on the axis, so the two signal
paths of the first stage see the same wiring. The driver stands to the right of the pair and load,
Cc to its right as a column of 3 by 4 units, and Rz above Cc. Nothing but the pair's core sits
inside the pair's ring. The wiring is straight third metal running vertically and fourth metal
running horizontally, with single cuts from the kit's rule table, and the children keep their own
first and second metal. The two first-stage outputs (mirror and first) are third-metal straps 6 um
either side of the axis, 0.5 um wide, 26.8 um and 26.1 um long (``tests/test_block_layouts.py``).
OUT runs from the driver's drain down through the sink's drain buses to its pin, and Cc's bottom
plate is joined to it between the tail and sink array and the pair. The sources of the tail and
sink, the load and the driver reach their rail through third-metal straps every 6 um, each with a
cut on every source bus of the array (section 5). Cc's top plate reaches Rz over a fourth-metal
strap of 4.4 um, and neither plate's wiring crosses the pair. INN and INP drop from the pair's gate
buses to the bottom edge 3 um either side of the axis. They are 53.9 um and 56.7 um long, because
the two gate buses lie at different heights in the pair.

VSS runs along the bottom edge as a 2 um first-metal rail, with the VBIAS line in second metal
0.8 um above it, and VDD runs along the top edge of the ota as a 2 um first-metal rail.
``bias_master`` carries the VSS rail and the VBIAS line at the same heights, so ota cells placed in
a row beside one bias master join VSS and VBIAS by abutment, and the ota cells also join VDD. The
bias master has no VDD rail and is placed at the end of a row. A row of one bias master and three
ota cells, placed by hand with ``klayout.db`` on 3a018d0 and labelled at its pins, was clean in DRC
and matched its netlist of four instances in LVS under ``signoff run --only drc,lvs`` on a scratch
configuration. That row is not part of CI, and the shared-bias testbench of step 9 is to carry one.
Each wire is drawn at least as wide as the 66 uA supply-current limit needs at the kit's average DC
current density (2.8 mA/um on met1 and met2, 6.8 mA/um on met3 and met4, 0.29 mA for a via and
0.48 mA for a via2 or via3, at Tj = 90 C, from the technology LEF), and the rule widths of 0.14 um
and 0.3 um set every width here. A 2 um VSS or VDD rail carries 5.6 mA, but its IR drop limits a
row, because each ota mirrors VBIAS against its own VSS. A row of eight ota cells fails the
slew-rate row at ss_hot when the rails are fed at the master's end, and the supply-current row at tt
when they are fed at the far end, so a row holds at most the four ota cells of the shared-bias
testbench, which is not yet built.

The sizes of both cells and of the ota's children are listed in the next table. Cc's array takes
34 % of the ota, and its 12 capm units 28 %.

======================  =================  ==========  ======
Cell                    Size, um           Area, um2   Aspect
======================  =================  ==========  ======
ota                     154.12 x 110.52    17033       1.39
bias_master             40.73 x 19.04      775.5       2.14
ota_tail_sink           82.65 x 28.00      2314        2.95
ota_pair (with ring)    30.21 x 38.32      1158        1.27
ota_load                31.29 x 25.20      789         1.24
ota_driver              23.53 x 34.84      820         1.48
ota_cc                  65.62 x 88.00      5775        1.34
ota_rz                  12.22 x 12.42      152         1.02
======================  =================  ==========  ======

The pins of both cells, as their LEF gives them, are listed in the next table. Positions are in um
from the cell's lower left corner. The VBIAS line is a pin at each side edge.

===========  ======  ======  ================================  ======
Cell         Pin     Layer   Box (left, bottom, right, top)    Use
===========  ======  ======  ================================  ======
ota          INP     met3    45.075, 0.0, 45.575, 1.0          ANALOG
ota          INN     met3    39.075, 0.0, 39.575, 1.0          ANALOG
ota          OUT     met3    74.400, 0.0, 74.900, 1.0          ANALOG
ota          VBIAS   met2    0.0, 2.8, 2.0, 3.6 and            ANALOG
                             152.12, 2.8, 154.12, 3.6
ota          VDD     met1    0.0, 108.52, 154.12, 110.52       POWER
ota          VSS     met1    0.0, 0.0, 154.12, 2.0             GROUND
bias_master  VBIAS   met2    0.0, 2.8, 2.0, 3.6 and            ANALOG
                             38.73, 2.8, 40.73, 3.6
bias_master  VSS     met1    0.0, 0.0, 40.73, 2.0              GROUND
===========  ======  ======  ================================  ======

Both cells are clean in the kit's KLayout deck and in Magic's full rules, and match their schematics
in LVS (159 devices in the ota, 16 in the bias master). Magic extracts 930 fF of wiring capacitance
in the ota and 34 fF in the bias master. The wiring capacitance of each signal net of the ota, to
all other nets, is listed in the next table, from the sign-off's netlist of section 4.

=======  ===========  ==============================================================
Net      Total, fF    Largest parts, fF
=======  ===========  ==============================================================
OUT      298          137 to VSS (Cc's bottom plate), 59 to comp, 29 to VDD, 27 to
                      tail, 26 to first, 18 to VBIAS
first    127          55 to VDD, 26 to OUT, 15 to mirror, 14 to INP
tail     124          34 to VBIAS, 27 to OUT, 23 to VSS, 11 to INP, 10 to INN
mirror   77           36 to VDD, 15 to first, 14 to INN
comp     73           59 to OUT, 13 to VSS
INP      43.6         14.2 to first, 11.1 to tail, 10.3 to VSS, 4.8 to INN
INN      41.6         13.7 to mirror, 10.3 to tail, 9.6 to VSS, 4.8 to INP
VBIAS    196          141 to VSS, 34 to tail, 18 to OUT
=======  ===========  ==============================================================

The 298 fF at OUT and the 127 fF at first lie within the 1 pF and 0.3 pF that the design point holds
in reserve (*Hand sizing of the Miller OTA*, section 5.3). The 59 fF from OUT to comp adds 0.6 % to
Cc. The inputs differ by 2.0 fF, mostly to tail and VSS. The 18 fF from OUT to VBIAS couples each
OTA's output onto the bias line that all OTAs of a row share, which the shared-bias testbench of
step 9 is to measure. The guard-ring check (``make guard-ring``, run by ``make test``) finds the p+
ring on VSS around ``ota_pair_core``.

3. Testbenches
--------------

Each testbench in ``benches/ota/`` is a plain ngspice deck that instantiates ``bias_master`` and
``ota``, feeds the reference from a source of its own, loads OUT with 25 pF and prints its figures
as ``name = number``. Each deck's measurement is tested on a behavioural stand-in OTA
(``tests/cases/ota_standin.spice``) whose gain, poles, zero, slew limits, noise and rejection are
set by parameters, against hand values from those parameters. A stand-in whose output rails or
whose gain never crosses unity makes each deck fail. The testbenches are listed in the next table.

========  ============================================================  =====================================
Bench     Circuit                                                       Figures
========  ============================================================  =====================================
dc        follower at VDD/2 for the supply current; open loop (lab      idd_ua, gain_dc_db, icmr_lo_v,
          Figure 5) with the slope of OUT against Vdm from three-point   icmr_hi_v, icmr_lo_idd_v
          sweeps held about the crossing of VDD/2 by a weak feedback
          path, on a 0.15 V Vcm grid refined by 8 bisections at each
          edge
ac        LC feedback (lab Figure 9, 1 GH and 1 F) and a Middlebrook    gain_db, ugf_hz, pm_deg,
          probe in the follower (voltage and current injection in two   ugf_probe_hz, pm_probe_deg,
          copies); ``benches/ota/gbw_ratio.py`` divides ugf_hz by the   ugf_ratio, gbw_hand_ratio
          ``gbw_hz`` of ``python -m ducat analyse`` at the same corner
slew      follower, 1.5 V to 2.5 V and back with 1 ns edges, each       sr_rise_vus, sr_fall_vus
          edge 10 % to 90 % of its settled swing
cmrr      feedback form of lab Figures 18 and 19 at 10 Hz               cmrr_db
psrr      follower with a source in VDD, and in VSS (lab Figures 21,    psrr_p_db, psrr_n_db
          22 and 24), at 10 Hz
noise     .noise on the follower, input-referred                        vn_100k_nv, vn_1k_nv
offset    follower at VDD/2, one operating point, 40 mismatch samples   vos_mv
========  ============================================================  =====================================

The common-mode edges in dc are taken only where they lie inside 0.3 V to 3.0 V, and are listed in
the bench's ``may_fail``. At tt_hot, ff_hot and fs_hot the gain stays within 3 dB up to 3.0 V, so
icmr_hi_v is not printed there and the stretch row icmr_high reads "not measured". Each point of
the dc bench is closed through its Vdm source (Vdm = Vcen + step + 1e-4 (VDD/2 - OUT)). The gain is
the slope of OUT against the Vdm that the OTA sees, over 3 uV steps of the source, and a Vcm point
counts as outside the range unless OUT lies within 1 mV of VDD/2 and the two half-slopes agree
within 5 %.

Every deck sets ``.option gminsteps=0``. On the extracted netlist ngspice's gmin stepping drove the
body expression of res_xhigh_po out of range ("out of range for ^") in the dc deck at sf_hot and in
two offset samples, which voids the run, although the final operating point converged. Without gmin
stepping an operating point that Newton does not reach goes to source stepping, and no deck needed
ngspice's transient operating point. The error needs the sign-off's ``ngbehavior=hsa``, and the same
decks run by hand without it did not show it.

4. Figures at every corner
--------------------------

Every binding row of ``signoff/ota_sky130.limits.toml`` holds on Magic's extraction at all eleven
locked corners. The extracted figures below come from ``taskset -c 0,1 signoff run
signoff/ota_sky130.toml`` on 64d9eb8, which ended SIGNOFF PASS.

    corner     gain dB  UGF kHz  PM deg  PM probe   ratio     SR+     SR-  IDD uA   vn nV    CMRR   PSRR+   PSRR-   CM lo
    tt           101.0     2093    78.1      77.8  0.9960    1.39    1.16   58.34    21.0    86.9    85.4    95.4    0.67
    tt_cold      103.8     2780    82.2      81.9  0.9953    1.40    1.18   58.24    17.1    89.7    88.9   100.5    0.80
    tt_hot        96.3     1579    73.9      73.6  0.9964    1.39    1.15   58.49    26.6    84.0    81.9    89.8    0.42
    ss_cold      103.9     2617    89.6      89.3  0.9954    1.24    1.13   58.19    17.1    89.2    88.4   100.3    0.83
    ss_hot        96.6     1429    79.6      79.3  0.9967    1.23    1.09   58.44    26.8    83.5    81.4    89.7    0.60
    ff_cold      103.4     2934    74.6      74.3  0.9952    1.58    1.20   58.29    17.1    90.0    89.4   100.8    0.78
    ff_hot        95.7     1728    67.9      67.7  0.9960    1.57    1.19   58.54    26.7    84.5    82.5    89.8    0.39
    sf_cold      103.8     2647    89.8      89.5  0.9950    1.25    1.14   58.34    17.0    87.9    86.9    99.1    0.75
    sf_hot        96.7     1443    79.6      79.4  0.9965    1.24    1.09   58.60    26.6    81.9    79.9    89.0    0.38
    fs_cold      103.6     2907    74.5      74.2  0.9954    1.58    1.20   58.14    17.1    91.2    90.7   101.6    0.86
    fs_hot        95.5     1722    68.0      67.7  0.9962    1.57    1.19   58.39    26.7    86.1    83.9    90.2    0.46

The schematic figures below come from ``signoff sim signoff/ota_sky130.toml dc ac slew cmrr psrr
noise offset --schematic`` on 90dd52c, outside CI, with the same Cc of 12 units.

    corner     gain dB  UGF kHz  PM deg  PM probe   ratio     SR+     SR-  IDD uA   vn nV    CMRR   PSRR+   PSRR-   CM lo
    tt           101.0     2119    79.7      79.4  0.9971    1.41    1.18   58.34    21.0    86.9    85.4    95.4    0.67
    tt_cold      103.8     2817    84.0      83.7  0.9964    1.42    1.19   58.24    17.0    89.6    88.9   100.5    0.81
    tt_hot        96.2     1581    75.3      75.0  0.9975    1.40    1.16   58.49    26.8    84.0    81.9    89.8    0.42
    ss_cold      103.9     2648    91.4      91.1  0.9963    1.26    1.15   58.19    17.1    89.2    88.4   100.3    0.83
    ss_hot        96.6     1443    80.9      80.6  0.9978    1.24    1.11   58.44    26.8    83.5    81.4    89.7    0.46
    ff_cold      103.4     2977    76.4      76.0  0.9963    1.61    1.22   58.29    17.1    90.1    89.4   100.7    0.78
    ff_hot        95.6     1744    69.4      69.1  0.9972    1.59    1.20   58.54    26.7    84.6    82.5    89.8    0.39
    sf_cold      103.8     2678    91.5      91.2  0.9963    1.26    1.16   58.34    17.0    87.9    86.9    99.1    0.75
    sf_hot        96.7     1457    80.9      80.6  0.9977    1.24    1.11   58.59    26.6    81.9    79.9    89.0    0.38
    fs_cold      103.6     2950    76.3      76.0  0.9964    1.60    1.21   58.14    17.1    91.2    90.7   101.6    0.86
    fs_hot        95.5     1733    69.4      69.2  0.9973    1.59    1.20   58.39    26.8    86.1    83.9    90.2    0.46

The least value of each row is listed in the next table, on the extraction, on the schematic and in
the analysis of *Hand sizing of the Miller OTA*, section 5.1. The last six rows are stretch rows.
icmr_high is the least of the eight corners where it was measured.

==================  =============  =====================  =====================  ====================
Row                 Limit          Extraction, least      Schematic, least       Analysis, least
==================  =============  =====================  =====================  ====================
dc_gain             >= 74 dB       95.5 dB, fs_hot        95.5 dB, fs_hot        99.1 dB, ff_hot
ugf                 >= 600 kHz     1429 kHz, ss_hot       1443 kHz, ss_hot       1335 kHz, ss_hot
phase_margin        >= 60 deg      67.95 deg, ff_hot      69.38 deg, ff_hot      70.5 deg, ff_hot
phase_margin_probe  >= 60 deg      67.68 deg, fs_hot      69.11 deg, ff_hot      none
ugf_agreement       0.97 to 1.03   0.9950 to 0.9967       0.9963 to 0.9978       none
slew_rise           >= 1 V/us      1.231 V/us, ss_hot     1.241 V/us, ss_hot     1.29 V/us, ss_cold
slew_fall           >= 1 V/us      1.090 V/us, ss_hot     1.110 V/us, ss_hot     1.15 V/us, ss_hot
supply_current      <= 66 uA       58.60 uA, sf_hot       58.59 uA, sf_hot       58.18 uA, sf_hot
noise_100k          <= 40 nV/rtHz  26.8 nV/rtHz, ss_hot   26.8 nV/rtHz, fs_hot   28.4 nV/rtHz, fs_hot
gbw_hand_ratio      0.75 to 1.333  1.004, tt              1.016, tt              0.958, tt
cmrr                >= 70 dB       81.9 dB, sf_hot        81.9 dB, sf_hot        none
psrr_plus           >= 60 dB       79.9 dB, sf_hot        79.9 dB, sf_hot        none
psrr_minus          >= 60 dB       89.0 dB, sf_hot        89.0 dB, sf_hot        none
offset_sigma        <= 2 mV        1.230 mV, 40 samples   1.069 mV, 40 samples   none
icmr_low            <= 1.3 V       0.86 V, fs_cold        0.86 V, fs_cold        1.11 V, fs_cold
icmr_high           >= 2.3 V       2.58 V, sf_cold        2.25 V, sf_hot         2.47 V, sf_hot
==================  =============  =====================  =====================  ====================

The extraction leaves the gain, the supply current, the noise and the rejection within 0.5 % of the
schematic's, and takes 1.3 deg to 1.8 deg of phase margin, 0.1 % to 1.5 % of the UGF and 0.7 % to
1.8 % of each slew rate. These shifts were taken apart outside CI on the extraction of 3512899,
whose wiring differs from that of section 2 only in its source straps, with each part of the
extracted capacitance added alone to the flattened schematic and ac and slew run at ff_hot and
ss_hot with ``signoff sim``. The runs used ``.option reltol=1e-5``, because at the default tolerance
the ac deck's operating point depends on the path of source stepping and moves the UGF by up to
1 %. The parts are listed in the next table as shifts from the schematic.

=====================================  ===========  ===========  ===========  ===========  ===========
Part of the extraction                 PM ff_hot    UGF ff_hot   PM ss_hot    UGF ss_hot   SR- ss_hot
=====================================  ===========  ===========  ===========  ===========  ===========
first, to all but OUT (99 fF)          -0.73 deg    -0.18 %      -0.60 deg    -0.07 %      -0.10 %
mirror, to all but first (60 fF)       -0.44 deg    -0.08 %      -0.39 deg    -0.07 %      -0.02 %
OUT to VSS and VDD (160 fF)            -0.13 deg    -0.10 %      -0.12 deg    -0.08 %      -0.31 %
OUT to tail, VBIAS, INP, INN (46 fF)   -0.08 deg    -0.12 %      -0.08 deg    -0.09 %      -0.23 %
first to OUT (26 fF)                   -0.03 deg    -0.25 %      -0.06 deg    -0.22 %      -0.13 %
OUT to comp (59 fF)                    +0.17 deg    -0.57 %      +0.13 deg    -0.46 %      -0.27 %
tail, the rest (74 fF)                 -0.03 deg    +0.07 %      -0.02 deg    +0.06 %      -0.38 %
drain and source junction areas        -0.11 deg    -0.04 %      -0.13 deg    -0.04 %      -0.25 %
sum of the parts                       -1.39 deg    -1.29 %      -1.29 deg    -0.96 %      -1.74 %
whole extraction                       -1.36 deg    -1.30 %      -1.27 deg    -0.98 %      -1.76 %
=====================================  ===========  ===========  ===========  ===========  ===========

The first stage takes most of the margin. The 99 fF at first (53 fF of it to VDD and 15 fF to
mirror) lowers the first stage's pole and costs 0.73 deg at ff_hot, and the 60 fF at mirror lowers
the mirror pole and costs 0.44 deg. The single lines that cost most are first to mirror (0.33 deg),
mirror to VDD (0.26 deg) and first to VDD (0.18 deg). The 0.2 pF from OUT to the supplies and to
other nets costs only 0.2 deg, well inside the 1 pF that the design holds for it. The 59 fF from OUT
to comp and the 26 fF from first to OUT add 1.0 % to Cc, which lowers the UGF by 0.8 % and SR+ by
1.0 % and gives back 0.14 deg. SR- falls by 1.8 % at ss_hot, shared between the load at OUT, the
added Cc, the tail node and the couplings from OUT to VBIAS and from VBIAS to tail, which pull the
sink's current down while OUT falls. The extraction also gives every device its drain and source
areas, which the schematic leaves at zero (43 fF at OUT and 115 fF at tail at zero bias). The
study's scripts and scratch netlists are not kept in the repository.

The open-loop gain at tt is 101.00 dB from the dc sweep (gain_dc_db) and 101.00 dB from the
LC-feedback bench (gain_db), two simulations of one figure. The analysis puts the gain 2 dB to
3.5 dB high, because its gds comes from tables at VDS = VDD/2 for every device. The gain-based lower
edge of the common-mode range lies low (0.38 V to 0.86 V) because the first stage keeps its gain as
the tail leaves saturation.

The dc deck counts a Vcm point whose search does not settle as outside the range, and two edges
above mark where the search stopped resolving rather than a 3 dB edge. At ss_hot the extraction
reads icmr_lo_v = 0.60 V against 0.46 V on the schematic. Its search at Vcm = 0.60 V did not reach
half-slopes alike within 5 % in its eight sweeps, although the gain there is 0.9 dB under its value
at VDD/2 on the schematic, and the gain at 0.45 V is 3.1 dB under on both netlists. On the
schematic icmr_hi_v reads 2.25 V at sf_hot against 2.83 V on the extraction, which has the same dc
circuit. Because three corners print no icmr_hi_v, the command reports icmr_high as not measured and
did not judge the 2.25 V. Both edges are stretch rows and gate nothing, and the weakness is listed
in signoff/pending as ducat:bench:ota_dc_edges, as on the SG13G2 schematic
(ota_sg13g2:spec:icmr_low).

5. Wiring resistance
--------------------

The sign-off extracts capacitance only (``parasitics = "c"``), because with wire resistance a run of
the ac or slew deck took 13 s to 18 s against 1 s to 2 s, which the CI budget does not hold. Each
layout was therefore run once outside CI with ``parasitics = "rc"`` on a scratch copy of the
configuration, at ff_hot and ss_hot. The results are listed in the next table.

=============================  ===================  ===================  =================
Figure                         "c", 64d9eb8         "rc", 3512899        "rc", 64d9eb8
=============================  ===================  ===================  =================
supply current, ff_hot         58.54 uA             57.34 uA             58.58 uA
phase margin, ff_hot           67.95 deg            67.44 deg            67.87 deg
UGF, ss_hot                    1.429 MHz            1.397 MHz            1.441 MHz
SR-, ss_hot                    1.090 V/us           1.069 V/us           1.092 V/us
=============================  ===================  ===================  =================

On the layout of 3512899 the tail and sink sources were strapped to VSS only at the array's ends,
and lay 61 ohm to 123 ohm from the VSS pin, against 40 ohm to 74 ohm in the bias master. The IR drop
lowered the mirrored currents by 2 %, and with them the UGF and SR-. The driver's sources lay
39 ohm to 62 ohm from VDD. In the layout of section 2 the sources of the tail and sink, the load and
the driver are strapped every 6 um through all their source buses, and the resistance no longer
moves any figure by more than the 1 % that the operating point's tolerance gives. The resistances
were read from Magic's rc netlist of 3512899 outside CI. The "rc" runs of 3512899 used
``.option reltol=1e-5`` and those of 64d9eb8 the sign-off's settings. Their scratch configurations
are not kept in the repository.

6. Mismatch
-----------

The offset row runs one operating point of the follower at tt for each of 40 fixed-seed mismatch
samples. The sigma is 1.230 mV on the extraction and 1.069 mV on the schematic, against the stretch
limit of 2 mV. The flat extracted netlist lists the devices in another order than the schematic's
hierarchy, so a seed draws other device values, and over 40 samples a sigma is known to about 11 %.
The two figures agree within that. The pair alone gave 0.839 mV in *Primitive test cells on
SKY130*, section 5, so the load mirror and the second stage add about 0.9 mV in quadrature.

7. Planted faults
-----------------

The five planted faults of the OTA are patches under ``tests/faults``, each rebuilt by ``make views
KIT=sky130`` in a copy of the project. They are listed in the next table with what caught each in
the sign-off of section 4.

===================  =============================================  =====================  ===========================================
Fault                Patch                                          Must fail              Caught
===================  =============================================  =====================  ===========================================
cc_halved            ``ota_cc_halved.patch``: 6 of 12 Cc units      spec:phase_margin      48.3 deg at fs_hot, 7 corners under 60 deg
sink_narrowed        ``ota_sink_narrowed.patch``: 11 of 22 sink     spec:phase_margin      48.5 deg at ff_hot, 8 corners under 60 deg
                     units
miller_short         ``ota_miller_short.patch``: a via3 joins Cc's   lvs                    lvs:ota, comp merged into OUT
                     stripe (comp) to its sheet (OUT)
mirror_spacing_cut   ``ota_mirror_spacing_cut.patch``: second        drc                    drc:ota/licon.11, Magic, 12 places
                     pitch of ota_tail_sink's first row 5 nm short
guard_ring_deleted   ``ota_guard_ring_deleted.patch``: the pair's    guard-ring check       "closed p+ ring does not enclose the
                     core placed without its ring                                           diffusion of ota_pair_core"
===================  =============================================  =====================  ===========================================

The analysis put the halved Cc at 56.0 deg and the narrowed sink at 51.0 deg at ff_hot (*Hand sizing
of the Miller OTA*, section 6). On the extraction both lie 5 deg to 8 deg lower, as the clean margin
does, because the extracted design keeps 2.5 deg less margin than the analysis and the faults widen
that gap. The narrowed sink also fails slew_fall, which it is not planted for.

8. Rz at the model's temperature terms
--------------------------------------

ngspice drops the body coefficients of res_xhigh_po (the listed miss ducat:test:xhigh_po_body_tc),
so the sign-off keeps Rz near its 27 C value. The ac testbench was run once outside CI with Rz set
to the model's value, on copies of Magic's netlist and of the schematic of 3512899 with the
resistor's length scaled (4.435 um at the hot corners, 6.535 um at ss_cold), by ``signoff sim ...
ac --corner C`` on scratch configurations under build/scratch. The sign-off column is that of the
sign-off of 3512899. The figures are listed in the next table.

=======  ==================  ===================  ================  =================
Corner   Rz in the sign-off  Rz by the model      PM, sign-off      PM, model's Rz
=======  ==================  ===================  ================  =================
ff_hot   3419 ohm            2731 ohm             67.97 deg         64.70 deg
fs_hot   3406 ohm            2721 ohm             67.98 deg         64.71 deg
ss_cold  4600 ohm            5418 ohm             89.64 deg         94.80 deg
=======  ==================  ===================  ================  =================

The lower Rz at the hot corners takes 3.3 deg of margin, and the probe bench gives 64.44 deg at
ff_hot. The margin stays above 60 deg at each, so no row of the project's own is added.

9. Run time
-----------

``taskset -c 0,1 signoff run signoff/ota_sky130.toml`` took 171 s on 64d9eb8, against the budget of
8 minutes in the README. The testbenches at eleven corners and the 40 offset samples took 127 s,
the five faults 43 s, and DRC, LVS, extraction and LEF 11 s. On 3512899, before the source straps,
it took 158 s. The same testbenches took 103 s on the
schematic with ``signoff sim -j 2``. On one core the decks take about 4 s each to load the SKY130
models, and the 40 offset samples under 1 s of simulation each.
