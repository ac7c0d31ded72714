.. ==========================================================================
.. prims_sky130.rst    Datasheet of the SKY130 primitive test cells
.. ==========================================================================

Primitive test cells on SKY130
==============================

1. Design
---------

``InterdigitatedMirror`` draws unit devices of nfet_g5v0d10v5 or pfet_g5v0d10v5 in one diffusion row
on top of ``MosArray``. A unit is two fingers of W by L around its own drain strip, so it conducts as
one device of width 2W. Neighbouring units share their source strips. Dummy fingers with gate, source
and drain on S close each end of the row.

Every diffusion strip and every gate rises on met1 to a met2 bus of its net above the row. The gates
are strapped in poly above the diffusion and contacted once per finger. A contacted tap ring on met1
(p+ in the substrate for the n mirror, n+ in the n-well for the p mirror) surrounds the array, and
the thick-oxide marker covers the whole cell.

Pairs of units are spread evenly over the left half of the row and mirrored into the right half. The
odd unit of each group goes to the middle, the smallest group nearest the centre. Every group's
centroid then lies within half a unit of the centre, except where three or more groups of one unit
each share a row (listed on signoff/pending).

2. Pins
-------

The pins of a mirror are listed in the next table. The same names are the SPICE ports, the GDS labels
and the LEF pins.

=====  =====  ===============================================================
Pin    Layer  Function
=====  =====  ===============================================================
Dg     met2   drain of group g, for every group but the diode group
G      met2   common gate and drain of the diode group; the reference enters here
S      met2   common source
B      met1   body tap ring
=====  =====  ===============================================================

3. Test cells
-------------

The test cells are listed in the next table. Their sizes come from the lef check of the sign-off run
in section 5.

========  ======  ========  =====  =====  =======  =======  ==============  ========
Cell      Device  W x L um  Ratio  Diode  Dummies  Fingers  Size um         Area um2
========  ======  ========  =====  =====  =======  =======  ==============  ========
mirror_n  nfet    4 x 4     2:3:9  0      1 + 1    30       131.71 x 10.91  1437
mirror_p  pfet    4 x 4     1:1    0      1 + 1    6        28.99 x 10.21   296
========  ======  ========  =====  =====  =======  =======  ==============  ========

mirror_n is the bias master, tail and sink of the OTA budget (10, 15 and 45 uA), and mirror_p is the
first-stage load mirror.

4. Device pitch
---------------

The finger pitch is L + 0.28 um. A diffusion strip holds one 0.17 um contact with the 0.055 um
contact-to-gate spacing on each side (licon.11), so the pitch is at the rule. The planted fault
mirror_spacing_cut draws one pitch 5 nm short, and Magic's full rules report licon.11 on it.

5. Results
----------

The figures below come from ``signoff run signoff/prims_sky130.toml`` on 2026-12-25 (SIGNOFF PASS),
on Magic's extracted netlists with wiring resistance (parasitics "rc"). The bench is
``benches/prims/mirror.sp``, with 10 uA into each reference. The ratio error is the output current
over the unit-count ratio times the reference current, minus one.

===========================================  =======  =======  =======  ===========
Figure                                       tt       ss_cold  ff_hot   Limit
===========================================  =======  =======  =======  ===========
mirror_n D1 error, outputs at G (%)          0.148    0.181    0.119    -1 to 1
mirror_n D2 error, outputs at G (%)          0.109    0.133    0.087    -1 to 1
mirror_p D1 error, output at G (%)           0.035    0.041    0.030    -1 to 1
mirror_n D1 error, outputs at VDD/2 (%)      0.803    0.761    0.916    none
mirror_n D2 error, outputs at VDD/2 (%)      0.764    0.713    0.884    none
mirror_p D1 error, output at VDD/2 (%)       0.203    0.077    0.420    none
mirror_n reference VGS (V)                   1.011    1.085    0.909    none
mirror_p reference VSG (V)                   1.538    1.626    1.417    none
mirror_n reference gm/ID (1/V)               8.28     10.10    6.59     none
mirror_p reference gm/ID (1/V)               3.43     3.99     2.93     none
===========================================  =======  =======  =======  ===========

The spread of the ratio error over mismatch at tt is listed in the next table. The 40-sample figures
come from the same run, and the 200-sample figures from ``signoff sim signoff/prims_sky130.toml mirror
--corner tt --samples 200`` on the same day.

==============  ==========  ===========  ====
Output          40 samples  200 samples  Hand
==============  ==========  ===========  ====
mirror_n D1     0.87 %      1.11 %       1.10 %
mirror_n D2     0.87 %      0.92 %       0.94 %
mirror_p D1     1.12 %      1.17 %       1.03 %
==============  ==========  ===========  ====

6. Hand calculations
--------------------

Ratio. With the outputs at the reference voltage the expected ratio is the unit count, 3/2 and 9/2
for mirror_n and 1 for mirror_p. The bench on a hand-written netlist without wiring (the exact case
of tests/test_mirror_bench.py) prints errors under 1e-8 %. The 0.09 to 0.18 % of the extracted
cells therefore comes from wiring resistance. Its sign and order (D1 above D2) fit a drop along the
S bus from its label at the bus centre, because the diode group's units sit further from the centre
(4.5 units on average) than those of D2 (3.6) and D1 (2.5).

Mismatch. The kit gives each finger a threshold spread of A / sqrt(W L) with A = 8.2 mV um for the
nfet and 12 mV um for the pfet, or 2.05 mV and 3.0 mV for a 4 x 4 um finger. An output of n fingers
against a reference of m fingers then spreads by

    sigma = gm/ID x sigma_finger x sqrt(1/n + 1/m)

With gm/ID from the table in section 5 (8.28 and 3.43 per volt at tt), this gives the hand column.
A 200-sample sigma carries a sampling spread of about 5 %, and a 40-sample one about 11 %. The n
outputs agree with the hand figures at 200 samples. mirror_p D1 lies 14 % above its hand figure, about
three spreads, and the cause was not found. The 40-sample mirror_n D1 figure of CI lies two spreads
below the 200-sample one.

Output voltage. At VDD/2 the n outputs sit about 0.64 V above the reference drain, and the error
grows by 0.6 to 0.8 %, which is the output conductance of the 4 um devices. The p output sits only
0.1 V away from its reference, so its error grows less.
