.. ==========================================================================
.. sizing.rst    Hand sizing of the Miller OTA on both kits
.. ==========================================================================

Hand sizing of the Miller OTA
=============================

1. Design points
----------------

The OTA is the two-stage Miller amplifier of *Lab 5. Two-stage Miller OTA*, Figure 3: an NMOS input
pair with a PMOS mirror load, an NMOS tail, a PMOS common-source driver, an NMOS sink, and Cc in
series with the nulling resistor Rz from the first stage's output to OUT. The tail and the sink are
copies of the unit device that ``bias_master`` holds as a diode, so the 10 uA reference sets both
currents. Each kit's design is one file, ``designs/ota_sky130.toml`` and ``designs/ota_sg13g2.toml``,
which the OTA generator of the next step reads. The sizes are listed in the next table.

==============================  ========================  ========================
Role                            SKY130                    SG13G2
==============================  ========================  ========================
input pair, each side           100/2 um                  100/2 um
load mirror, each side          16/4 um                   16/4 um
mirror unit (master, tail,      4/4 um                    4/4 um
sink)
bias master                     5 units                   5 units
tail                            7 units, 14 uA            7 units, 14 uA
sink                            22 units, 44 uA           22 units, 44 uA
driver                          300/1 um                  300/1 um
Cc                              12 units of 19.9 um       16 units of 21.33 um
                                cap_mim_m3_1, 9.65 pF     cap_cmim, 10.97 pF
Rz                              one 2.85 x 5.55 um        one 1.0 x 15.3 um rppd
                                res_xhigh_po, 4001 ohm    segment, 4001 ohm
layout allowance                1 pF at OUT, 0.3 pF at    1 pF at OUT, 0.3 pF at
                                the first stage           the first stage
==============================  ========================  ========================

The resistor segment is that of the primitive test cell rz, and on SG13G2 Cc is the whole cc_array.
On SKY130 Cc was first 14 units of cc_array's 18.4 um. It became 12 units of 19.9 um, the largest
side on the grid within capm.6's 20 um, because 3 by 4 units stand beside the driver in the OTA's
layout where 2 by 7 made the cell 151 um tall (*Miller OTA on SKY130*, section 2). On SG13G2 every
device splits into fingers of 10 um or less (the pair as 16 fingers of 6.25 um, as in pair_n). The
Cc and Rz values are at tt and 27 C, from ``ducat.sizing.passives``.

The least margin of each binding row over the eleven locked corners is listed in the next table, from
``python -m ducat analyse designs/ota_<kit>.toml`` (SKY130 on 90dd52c, SG13G2 on fab4bcd). Every row
holds with more than the 10 % margin that the design was chosen for (81.4 dB, 660 kHz, 66 deg,
1.1 V/us, 60 uA and 36.4 nV/rtHz), with the layout allowance of section 5.3 included.

==============  ==========  ======================  ======================
Row             Limit       SKY130, least           SG13G2, least
==============  ==========  ======================  ======================
dc_gain         >= 74 dB    99.1 dB, ff_hot         103.9 dB, ss_hot
ugf             >= 600 kHz  1335 kHz, ss_hot        1385 kHz, ss_hot
phase_margin    >= 60 deg   70.5 deg, ff_hot        72.3 deg, fs_hot
slew_rise       >= 1 V/us   1.29 V/us, ss_cold      1.16 V/us, ss_cold
slew_fall       >= 1 V/us   1.15 V/us, ss_hot       1.16 V/us, ss_cold
supply_current  <= 66 uA    58.18 uA, sf_hot        58.85 uA, ff_cold
noise_100k      <= 40 nV    28.4 nV/rtHz, fs_hot    22.0 nV/rtHz, ss_hot
gbw_hand_ratio  0.75-1.333  0.958, tt               0.944, tt
==============  ==========  ======================  ======================

2. Equations
------------

``ducat/sizing/miller.py`` implements equations (1) to (8) of *Lab 5. Two-stage Miller OTA*,
section 2, with the symbols of *Design of a two-stage CMOS operational amplifier*, section
"Ecuaciones de relación". Index 1 is the pair, 3 the load, 5 the tail, 6 the driver and 7 the sink.

::

    A1 = gm1 / (gds2 + gds4)            A2 = gm6 / (gds6 + gds7)
    p1 = (gds2 + gds4)(gds6 + gds7) / (gm6 Cc)
    p2 = gm6 / CL'                      CL' = CL + Cdd6 + Cdd7 + allowance at OUT
    z  = 1 / (Cc (1/gm6 - Rz))          right half-plane for Rz < 1/gm6
    GBW = gm1 / (2 pi Cc)
    SR+ = Itail / Cc                    SR- = min(Itail / Cc, (I7 - Itail) / CL')
    IDD = Itail + I7

The unity-gain frequency ``ugf_hz`` is the crossing of the two-pole, one-zero gain, found by
bisection, and ``pm_deg`` is 180 deg less the lag of p1, p2 and the signed zero there. Equation (6)
of the lab, evaluated at GBW, is kept as ``pm_eq6_deg``. The falling slew follows design-review row
R1, because on a falling edge the sink carries the tail current through Cc as well as the load.

The input noise density at 100 kHz adds the pair and the load mirror referred through gm3/gm1 (row
R9), each device's gate-referred density taken from the tables of section 3 with thermal and
flicker noise together::

    vn^2 = 2 vn1^2 + 2 (gm3/gm1)^2 vn3^2

The common-mode range follows the IPN equations with VT taken as VGS - VDSsat and VDSsat as
2/(gm/ID) from the tables::

    icmr_hi = VDD - VSG3 + VGS1 - VDSsat1        icmr_lo = VSS + VGS1 + VDSsat5

Three further figures are printed. ``pm_p3_deg`` adds the pole 1/(Rz C1) of Rz with the first
stage's output capacitance C1 = Cgg6 + Cdd2 + Cdd4 + allowance, ``gbw_ratio`` is ugf_hz over
gbw_hz, and ``vos_sys_mv`` is the systematic offset (VSG6 - VSG3)/A1.

In a kit's file the currents come only from the mirror's unit counts (row R22). The master carries
the reference at VDS = VGS, and the tail and sink carry their unit share corrected to first order
with the table's gds/ID for their own VDS (the tail at Vcm - VGS1, the sink at OUT = VDD/2). Cc and
Rz are taken at each corner's temperature and passive corner with the kit model's own terms (row
R20). On SKY130 ngspice drops the body coefficients of res_xhigh_po (the listed miss
ducat:test:xhigh_po_body_tc), so the analysis is where Rz's drift is seen: the 4001 ohm of tt
becomes 2721 ohm at fs_hot and 5439 ohm at sf_cold, while a simulation keeps it near 4000 ohm.

The analysis leaves out the body effect of the pair (the tables hold VSB = 0, so icmr_lo reads
low), the effect of C1 on p2, the mirror pole of the first stage, and the change of gds with VDS
beyond the mirror currents (the tables hold \|VDS\| = VDD/2).

3. gm/ID tables
---------------

3.1 Method
~~~~~~~~~~


Each table holds one 3.3 V device of a kit at one corner, characterised in ngspice by
``benches/devices/gmid.sp`` at \|VDS\| = VDD/2 = 1.65 V and VSB = 0. One device of W = 5 um and one
finger is swept in \|VGS\| from 0.1 V in 25 mV steps. At each step an op, an ac analysis at 1 kHz and
a .noise at 100 kHz are run. gm, gds, Cgg and Cdd are read at the terminals from two copies of the
device, one excited at the gate and one at the drain, so they include the overlap and junction
terms. The drain current of the gate-excited copy is turned into a voltage by a CCVS, and the
gate-referred noise is .noise's input-referred density with the gate source as input, thermal
and flicker together.

A PMOS is driven with the negated voltages, so both polarities are tabled by \|VGS\| and with
positive figures. The SKY130 subcircuits default to no source and drain area, so the runner gives
each a single finger's 0.29 um of contacted diffusion (ad = as = 1.45 um², pd = ps = 10.58 um).
The SG13G2 subcircuits compute their own.

Points below ID/W = 1e-10 A/um are left out, because leakage sets the current there and the
gate-drain overlap carries more signal than gm at 100 kHz. The sweep stops at the first point below
gm/ID = 2.5 1/V. The bench exits with an ``Error`` line when a figure is not finite and positive or
gm/ID never falls below 2.5 1/V.

3.2 Files
~~~~~~~~~

The tables are written to ``data/gmid/<kit>/<device>_<corner>.txt`` by ``make tables KIT=sky130``
and ``make tables KIT=sg13g2``. The header names the command, kit, device, corner, process section,
temperature, \|VDS\|, VSB and width. The rows are sorted by length, then by VGS, with the columns of
the next table written to five significant digits.

========  ==========  ===============================================================
Column    Unit        Quantity
========  ==========  ===============================================================
l_um      um          drawn gate length
vgs       V           \|VGS\|
id_w      A/um        \|ID\| per um of width
gm_id     1/V         gm/ID
gds_id    1/V         gds/ID
cgg_w     F/um        gate capacitance per um of width, overlaps included
cdd_w     F/um        drain capacitance per um of width, junction included
vn        V/sqrt(Hz)  gate-referred noise density at 100 kHz of the 5 um device
========  ==========  ===============================================================

At a fixed current density and length the noise power scales as 1/W, so a device of width W has
vn(W) = vn * sqrt(5 um / W).

3.3 Corners and lengths
~~~~~~~~~~~~~~~~~~~~~~~

Every corner of ``signoff/ota_<kit>.limits.toml`` is tabled, with the process sections of the next
table.

======  ===================================  ====================================================
Kit     Devices                              Process sections
======  ===================================  ====================================================
sky130  sky130_fd_pr__nfet_g5v0d10v5,        tt, ss, ff, sf, fs of sky130.lib.spice
        sky130_fd_pr__pfet_g5v0d10v5
sg13g2  sg13_hv_nmos, sg13_hv_pmos           mos_tt, mos_ss, mos_ff, mos_sf, mos_fs of
                                             cornerMOShv.lib
======  ===================================  ====================================================

The tt corner at 27 C holds the lengths of the next table. Every other corner holds 1, 2, 4 and
8 um only (``CORNER_LENGTHS_UM`` in ``ducat/sizing/tables.py``).

======  ======  ====================================================
Kit     Device  Lengths at tt (um)
======  ======  ====================================================
sky130  both    0.5 0.6 0.8 1 1.5 2 3 4 6 8 12 16
sg13g2  nmos    0.45 0.5 0.6 0.8 1 1.5 2 3 4 6 8 10
sg13g2  pmos    0.4 0.5 0.6 0.8 1 1.5 2 3 4 6 8 10
======  ======  ====================================================

The 44 files hold 625 kB. ``make tables`` ran on four cores (``taskset -c 4,5,6,7``, JOBS=4) in
96 s for SKY130 (104 runs, about 3.7 s each, mostly model loading) and in 4 s for SG13G2.

3.4 Reading a table
~~~~~~~~~~~~~~~~~~~

``ducat.sizing.load_table(kit, polarity, corner)`` returns a ``Table``, and ``Table.at(length_um,
gm_id=...)`` or ``Table.at(length_um, id_w=...)`` returns a ``Point``. Within one length a gm/ID is
taken on the falling branch, from the last maximum of gm/ID to the top of the sweep, and an ID/W
over the whole sweep in log(ID/W). Between two table lengths every quantity is interpolated
linearly in log(L). A key or length outside the table raises ``OutsideTable``.

The branch starts at the last maximum because the SKY130 nfet's subthreshold hump gives a higher
gm/ID just above 1e-10 A/um at 8 um to 16 um (tt) and at 4 um (125 C) than on the branch itself.
There the highest gm/ID that ``at()`` takes is 18.0 1/V at 8 um (tt), against 18.5 1/V at the floor.

3.5 Excerpt and checks
~~~~~~~~~~~~~~~~~~~~~~

The next rows are sg13_hv_nmos at tt and L = 1 um, from ``make tables KIT=sg13g2``.

====  =====  ==========  ======  ========  ==========  ==========  ==========
l_um  vgs    id_w        gm_id   gds_id    cgg_w       cdd_w       vn
====  =====  ==========  ======  ========  ==========  ==========  ==========
1     0.75   1.2273e-06  10.977  0.086383  3.3246e-15  6.1378e-16  3.2517e-08
1     0.775  1.5936e-06  9.9469  0.07961   3.3864e-15  6.1497e-16  3.2325e-08
1     0.8    2.0208e-06  9.0767  0.073723  3.4374e-15  6.1623e-16  3.2203e-08
====  =====  ==========  ======  ========  ==========  ==========  ==========

``tests/test_gmid.py`` sets one row of each device against the model's own op values at the same
bias. The deviations of the table from the op, from ``python3 -m pytest tests/test_gmid.py``, are
given in the next table. On SKY130 gm and gds read at the terminals fall 0.2 % to 0.3 % below the
model's internal values because of the subcircuit's source and drain resistance. The model's cgg
leaves out the overlaps on both kits, so the op side adds cgso, cgdo and cgbo (BSIM4) or cgsol,
cgdol and cgbov (PSP).

======  ======  ======  ======  ======  =======  ========  ========
Kit     Device  L (um)  VGS     ID/W    gm/ID    gds/ID    Cgg/W
======  ======  ======  ======  ======  =======  ========  ========
sky130  nmos    1       0.975   0.00 %  -0.17 %  -0.17 %   -0.08 %
sky130  pmos    1       1.175   0.00 %  -0.26 %  -0.26 %   -0.13 %
sky130  pmos    8       1.075   0.00 %  -0.01 %  +0.02 %   0.00 %
sg13g2  nmos    1       0.775   0.00 %  0.00 %   0.00 %    0.00 %
sg13g2  pmos    1       0.8     0.00 %  0.00 %   0.00 %    0.00 %
sg13g2  nmos    8       0.625   0.00 %  0.00 %   0.00 %    0.00 %
======  ======  ======  ======  ======  =======  ========  ========

3.6 Notes on the models
~~~~~~~~~~~~~~~~~~~~~~~

The following behaviour of the SKY130 models was seen in the tables and checked against the model's
own op values. The pfet_g5v0d10v5's gds/ID stops falling with length above 4 um: at gm/ID = 10 and
tt its intrinsic gain is 493 at 4 um and about 390 at 8, 12 and 16 um. The nfet_g5v0d10v5's gds/ID
jumps about 4.6 times between 1 um and 0.8 um, so interpolation across that step is rough, and no
device of the design points lies between those lengths. *ducat-cells architecture*, section 5, plans
the tables at tt only. They cover every locked corner here, because the design must be predicted at
each one.

4. Square-law form
------------------

4.1 The IPN worked design
~~~~~~~~~~~~~~~~~~~~~~~~~

``size(targets, devices)`` in square-law form follows the steps of *Design of a two-stage CMOS
operational amplifier*, section "Diseño del Op Amp": Cc from the margin and CL, I5 from the slew,
(W/L)3 from the upper common-mode limit, gm1 from GB, (W/L)1 from gm1, VDS5sat and (W/L)5 from the
lower limit, gm6 for a zero a decade above GB, (W/L)6 from the mirror balance, I6 and (W/L)7. The
document's inputs are CL 10 pF, GB 5 MHz, SR 10 V/us, a gain above 3000 V/V, 2.5 V, 0.5 um channels
and 60 deg. Its text breaks off after "ICMR = 1.25 V a", so tests/test_miller.py states the upper
end as 2.0 V, with K'n 110 uA/V^2, K'p 50 uA/V^2, VT 0.7 V with a spread of 0.15 V, and lambda 0.04
and 0.05 1/V. The steps and the hand figures written in the test are listed in the next table, each
held to 1.5 %.

========  ==========  ==========
Step      Hand        size()
========  ==========  ==========
Cc        2.20 pF     2.216 pF
I5        22.0 uA     22.16 uA
(W/L)3    11.0        11.08
gm1       69.1 uS     69.61 uS
(W/L)1    1.974       1.988
VDS5sat   0.0816 V    0.0817 V
(W/L)5    60.07       60.37
gm6       691 uS      696.1 uS
(W/L)6    69.1        69.61
I6        69.1 uA     69.61 uA
(W/L)7    188.7       189.7
gain      7755 V/V    7757 V/V
========  ==========  ==========

The hand column takes Cc = 0.22 CL, and the module takes the exact 0.2215 for 60 deg with the zero
at ten times GB, which accounts for the 0.7 % between them.

4.2 Level-1 comparison
~~~~~~~~~~~~~~~~~~~~~~

``analyse`` in square-law form was compared with ngspice on the same OTA drawn with level-1 MOS
models of the same K', VT and lambda and no device capacitance, so that p2 = gm6/CL holds
(tests/cases/miller_level1.sp, a test fixture only). The design is the first cut of section 4.1 with
no VT spread and lambda 0.02 1/V, run with Rz = 0 and with Rz = 1.7 kOhm (zero in the left
half-plane). The LC-feedback bench of *Lab 5. Two-stage Miller OTA*, section 3.2, gives the gain,
UGF and margin, and ngspice's pz analysis gives p2 and the zero. The figures from
``python3 -m pytest tests/test_miller_level1.py`` are listed in the next table. The test holds them
to 10 % (5 deg for the margin).

================  ============  ============  ============  ============
Figure            Rz = 0        ngspice       Rz = 1.7 k    ngspice
================  ============  ============  ============  ============
gain              84.08 dB      84.60 dB      84.08 dB      84.60 dB
GBW / UGF         5.033 MHz     4.647 MHz     5.033 MHz     4.631 MHz
ugf_hz / UGF      4.672 MHz     4.647 MHz     4.656 MHz     4.631 MHz
p2                11.33 MHz     11.59 MHz     11.33 MHz     11.58 MHz
zero              +51.5 MHz     +52.0 MHz     -244.9 MHz    -233.9 MHz
phase margin      62.41 deg     63.05 deg     68.75 deg     69.35 deg
================  ============  ============  ============  ============

The simulated gain lies 6 % above the hand figure, because a level-1 device has
gds = lambda ID / (1 + lambda VDS) and a gm raised by the same factor. GBW lies 8 % above the
simulated UGF, because p2 at 2.25 GBW pulls the crossing down, and the model's own crossing agrees to
0.6 %.

5. Design points at every corner
--------------------------------

5.1 SKY130
~~~~~~~~~~

The analysis of ``designs/ota_sky130.toml`` at every locked corner, from ``python -m ducat analyse
designs/ota_sky130.toml`` on 90dd52c, is listed below. ``PM p3`` includes the pole of Rz with C1.

    corner    gain dB   UGF kHz   GBW kHz   PM deg   PM p3   p2 kHz     z kHz  SR+ V/us  SR- V/us   IDD uA   vn nV  CM lo V  CM hi V   Rz ohm   Cc pF
    tt          102.7      1997      2085     83.6    81.0     4458     -6252      1.45      1.15    58.13    22.1     1.00     2.67     4001    9.65
    tt_cold     105.0      2753      2663     93.4    89.3     5340     -4639      1.45      1.15    58.12    17.8     1.05     2.71     4693    9.65
    tt_hot       99.6      1477      1586     74.8    73.3     3560    -11499      1.45      1.15    58.16    28.3     0.93     2.61     3140    9.65
    ss_cold     105.6      2674      2360    101.3    96.6     5316     -3427      1.29      1.15    58.11    17.9     1.08     2.69     5418   10.86
    ss_hot      100.1      1335      1407     78.8    77.3     3550     -8064      1.29      1.15    58.15    28.4     0.96     2.59     3527   10.86
    ff_cold     104.4      2911      3029     85.4    81.7     5364     -6583      1.64      1.15    58.13    17.8     1.03     2.72     3975    8.51
    ff_hot       99.1      1644      1803     70.5    69.0     3571    -18152      1.65      1.15    58.16    28.3     0.90     2.63     2731    8.51
    sf_cold     105.0      2686      2364    101.4    96.8     5320     -3410      1.29      1.15    58.14    17.9     0.99     2.56     5439   10.86
    sf_hot       99.6      1339      1411     78.9    77.3     3554     -7995      1.29      1.15    58.18    28.3     0.87     2.47     3541   10.86
    fs_cold     104.9      2891      3010     85.3    81.6     5362     -6621      1.64      1.15    58.10    17.9     1.11     2.85     3959    8.51
    fs_hot       99.6      1640      1797     70.5    69.0     3573    -18323      1.65      1.15    58.14    28.4     0.99     2.76     2721    8.51

    least margin of each binding row:
      dc_gain                99.109 at ff_hot   min 74  margin +33.9 %
      ugf                 1.335e+06 at ss_hot   min 600000  margin +122.5 %
      phase_margin           70.454 at ff_hot   min 60  margin +17.4 %
      slew_rise               1.287 at ss_cold  min 1  margin +28.7 %
      slew_fall              1.1498 at ss_hot   min 1  margin +15.0 %
      supply_current         58.176 at sf_hot   max 66  margin +11.9 %
      noise_100k             28.395 at fs_hot   max 40  margin +29.0 %
      gbw_hand_ratio        0.95804 at tt       min 0.75  margin +27.7 %
      gbw_hand_ratio        0.95804 at tt       max 1.333  margin +28.1 %

The Rz window at tt is 952 ohm (60 deg at ff_hot) to 8552 ohm (UGF at 1.333 GBW), each corner's Rz
following the kit's terms, and the design's 4001 ohm lies well inside it. At tt the first stage gives
666 V/V and the second 206 V/V, gm1 = 126 uS, gm6 = 734 uS and gm3/gm1 = 0.35. The pair contributes
20.6 nV/rtHz and the load mirror 8.1 nV/rtHz of the 22.1 nV/rtHz at tt. The driver's VSG of 1.04 V
lies below the load's 1.31 V, which leaves a systematic offset of -0.41 mV.

5.2 SG13G2
~~~~~~~~~~

The analysis of ``designs/ota_sg13g2.toml``, from ``python -m ducat analyse designs/ota_sg13g2.toml``
on fab4bcd, is listed below.

    corner    gain dB   UGF kHz   GBW kHz   PM deg   PM p3   p2 kHz     z kHz  SR+ V/us  SR- V/us   IDD uA   vn nV  CM lo V  CM hi V   Rz ohm   Cc pF
    tt          104.1      1971      2086     82.1    78.6     3965     -5878      1.28      1.17    58.72    16.7     0.83     2.78     4001   10.97
    tt_cold     104.1      2402      2464     86.9    82.6     4717     -5416      1.28      1.17    58.76    13.6     0.86     2.83     3968   10.97
    tt_hot      104.0      1511      1636     77.0    74.3     3151     -6756      1.28      1.16    58.66    21.7     0.77     2.71     4075   10.98
    ss_cold     104.0      2227      2200     91.4    87.1     4618     -4339      1.16      1.16    58.68    13.8     0.91     2.82     4357   12.06
    ss_hot      103.9      1385      1467     80.7    78.0     3093     -5251      1.17      1.16    58.61    22.0     0.82     2.69     4476   12.07
    ff_cold     104.1      2619      2790     82.1    77.8     4814     -6959      1.42      1.17    58.85    13.3     0.81     2.84     3578    9.88
    ff_hot      104.1      1663      1843     73.0    70.3     3209     -9050      1.43      1.17    58.73    21.4     0.72     2.72     3674    9.89
    sf_cold     104.2      2268      2220     92.4    87.9     4760     -4284      1.16      1.16    58.72    13.7     0.89     2.88     4357   12.06
    sf_hot      104.1      1401      1477     81.4    78.7     3178     -5145      1.17      1.16    58.63    21.9     0.80     2.76     4476   12.07
    fs_cold     104.0      2575      2763     81.1    77.0     4671     -7075      1.42      1.17    58.80    13.4     0.83     2.78     3578    9.88
    fs_hot      103.9      1644      1829     72.3    69.7     3124     -9316      1.43      1.16    58.70    21.5     0.74     2.66     3674    9.89

    least margin of each binding row:
      dc_gain                103.93 at ss_hot   min 74  margin +40.4 %
      ugf                 1.385e+06 at ss_hot   min 600000  margin +130.8 %
      phase_margin           72.255 at fs_hot   min 60  margin +20.4 %
      slew_rise              1.1625 at ss_cold  min 1  margin +16.2 %
      slew_fall              1.1625 at ss_cold  min 1  margin +16.2 %
      supply_current         58.848 at ff_cold  max 66  margin +10.8 %
      noise_100k              21.96 at ss_hot   max 40  margin +45.1 %
      gbw_hand_ratio        0.94449 at tt       min 0.75  margin +25.9 %
      gbw_hand_ratio        0.94449 at tt       max 1.333  margin +29.1 %

The Rz window at tt is 1643 ohm (60 deg at fs_hot) to 8234 ohm, and rppd's temperature terms move
Rz only from 3578 ohm to 4476 ohm over the corners. At tt the stages give 329 V/V and 490 V/V,
gm1 = 144 uS, gm6 = 652 uS and gm3/gm1 = 0.26. The driver's VSG of 0.70 V against the load's 1.01 V
leaves a systematic offset of -0.94 mV.

5.3 Margins and what the analysis holds back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both kits reach every binding row with the 10 % margin, and no row is out of reach. The margins
include 1 pF of layout capacitance at OUT and 0.3 pF at the first stage's output (the [allowance]
table of each design file). The least-margin rows are the supply current (11.9 % and 10.8 %) and the
falling slew (15.0 % and 16.2 %). The current is 14 + 44 uA rather than the 15 + 45 uA of *ducat-cells
architecture*, section 3, because with 60 uA at tt the sink's higher VDS puts the current above the
60 uA budget at the hot corners. Five master units make 2 uA a unit, so 7 and 22 units give 58 uA.

At the cold corners the left-half-plane zero lies near the UGF and the margin exceeds 90 deg. The
binding corners are the hot ones, where gm6 is least and on SKY130 Rz is lowest. The stretch row
icmr_high (>= 2.3 V) is met with 2.47 V at sf_hot on SKY130, and icmr_low (<= 1.3 V) reads at most
1.11 V, which the pair's body effect will raise.

5.4 Against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA testbenches ran on the schematics of both design points. The SKY130 figures come from
``signoff sim signoff/ota_sky130.toml ... --schematic`` on 90dd52c, with Cc of 12 units (*Miller
OTA on SKY130*, section 4), and the SG13G2 figures from ``signoff sim`` of each testbench at three
corners on a scratch configuration of the same decks, outside CI. They are listed in the next table
beside the analysis.

=========  ===================  ==================  ==================  =====================
Kit        Corner               Gain, dB            PM, deg             SR- V/us / noise nV
=========  ===================  ==================  ==================  =====================
SKY130     tt                   101.0 (102.7)       79.7 (83.6)         1.18 / 21.0 (1.15 / 22.1)
SKY130     ff_hot               95.6 (99.1)         69.4 (70.5)         1.20 / 26.7 (1.15 / 28.3)
SKY130     ss_hot               96.6 (100.1)        80.9 (78.8)         1.11 / 26.8 (1.15 / 28.4)
SG13G2     tt                   102.2 (104.1)       74.4 (82.1)         1.14 / 15.9 (1.17 / 16.7)
SG13G2     ss_cold              102.4 (104.0)       83.8 (91.4)         1.10 / 13.4 (1.16 / 13.8)
SG13G2     ff_hot               101.3 (104.1)       64.7 (73.0)         1.17 / 19.9 (1.17 / 21.4)
=========  ===================  ==================  ==================  =====================

The analysis (in parentheses) puts the gain 2 dB to 3.5 dB high on both kits. On SKY130 it holds
the phase margin within 4 deg. On SG13G2 it is 8 deg high, more than the Rz-C1 pole explains, so
the SG13G2 schematic keeps only 4.7 deg above 60 deg at ff_hot and its falling slew 1.10 V/us at
ss_cold, less than the 10 % room that the layout was to have. The SG13G2 design point is to be
revisited with the extraction of step 8.

5.5 First cut
~~~~~~~~~~~~~

``python -m ducat size --kit sky130`` gives the first cut from the targets with the IPN steps on
the tables: Cc from the 66 deg margin (11 units, 7.57 pF), Itail from the slew (2 units of 5 uA), the
sink from the 60 uA budget (10 units), the pair at 0.9 of the table's greatest gm/ID, the driver from
p2 with the zero cancelled, and Rz in whole segments at the middle of its window. On SKY130 it gives
a pair of 34.7/2 um and 32.0 nV/rtHz, and on SG13G2 a pair of 264/2 um and a 15.8 um mirror unit. The
chosen points differ from the first cut where a row needed more room than the cut's own steps give:
the pair is set by the noise and by gm1 rather than by GBW alone, the current split keeps the budget
at every corner, Cc is raised for the slew and the faults of section 6, and
the SG13G2 unit is kept to one finger of 4 um.

6. Planted design faults
------------------------

``python -m ducat analyse designs/ota_<kit>.toml --faults`` evaluates each design fault at the
corner with the least phase margin (row R6). The figures (SKY130 on 90dd52c, SG13G2 on fab4bcd) are
listed in the next table.

=====================================  =====================  =====================
Fault at the least-margin corner       SKY130 (ff_hot)        SG13G2 (fs_hot)
=====================================  =====================  =====================
clean                                  70.45 deg, 99.11 dB    72.25 deg, 103.93 dB
Cc halved (6 of 12, 8 of 16 units)     56.04 deg              56.91 deg
sink at 14 of 22 units                 58.33 deg              60.88 deg
sink at 13 of 22 units                 56.14 deg              58.82 deg
sink at 11 of 22 units                 50.96 deg              54.03 deg
driver at 0.50 of its width            67.24 deg              65.27 deg
driver at 0.25 of its width            61.72 deg              56.35 deg
=====================================  =====================  =====================

Cc halved fails the phase margin by 4.0 deg on SKY130 and 3.1 deg on SG13G2, so cc_halved is
expected to be caught in the analysis. The sink crosses 60 deg at 14 of 22 units on SKY130 and 13 of
22 on SG13G2, and the gain does not cross 74 dB at any sink count, because the second stage's gain
hardly changes with its current in weak inversion. sink_narrowed is therefore planted as 11 of 22
units, which the analysis puts 9 deg and 6 deg under the limit, and which also fails slew_fall
(0.31 V/us). The driver must fall to 0.21 (SKY130) or 0.32 (SG13G2) of its width before the margin
crosses, as row R6 found, so the driver is not the planted fault. The design points were picked from
a grid of Cc units (12 to 18), Rz (2.2 to 4.0 kOhm) and driver width (200 to 400 um) run with
``analyse`` on SKY130 and SG13G2. The designs with more Cc or a wider driver kept more margin, but
with Cc halved they stayed within about 1 deg of 60 deg or above it, so they were not chosen. The
grid script was not kept in the repository.

7. Commands
-----------

The commands of the sizing step are listed in the next table with their wall times. ``make tables``
ran with ``taskset -c 0,1``, and the others on designs/ota_sky130.toml without a core limit.

=================================================  =========================================  ========
Command                                            Result                                     Time
=================================================  =========================================  ========
``make tables KIT=sky130 JOBS=2``                  data/gmid/sky130, 22 files                 207 s
``make tables KIT=sg13g2 JOBS=2``                  data/gmid/sg13g2, 22 files                 9 s
``python -m ducat analyse FILE``                   every locked corner, margins, Rz window    1 s
``python -m ducat analyse FILE --corner C``        one corner                                 0.5 s
``python -m ducat analyse FILE --json``            the figures of every corner as JSON        1.6 s
``python -m ducat analyse FILE --faults``          also the planted design faults             7 s
``python -m ducat size --kit KIT [--write FILE]``  the first cut, and its design file         1 s
=================================================  =========================================  ========

Both ``make tables`` runs rewrote the committed tables byte for byte.
