.. ==========================================================================
.. prims_sky130.rst    Datasheet of the SKY130 primitive test cells
.. ==========================================================================

Primitive test cells on SKY130
==============================

1. Design
---------

The MOS primitives are drawn by the project's own code from nfet_g5v0d10v5 and pfet_g5v0d10v5
fingers, on top of ``MosArray``. A finger must lie within the model range of the combined SKY130
library, W from 0.42 to 1000 um and L from 0.5 to 20 um. At L = 21 um ngspice finds no model, so a
longer finger is refused.

The passives are the MiM capacitor array of cap_mim_m3_1 units and the precision poly resistor of
res_xhigh_po segments, described in sections 1.5 and 1.6. Every primitive writes its SPICE, GDS and
LEF from one drawing, and every device is netlisted as its own element without m=.

1.1 Arrays of rows
~~~~~~~~~~~~~~~~~~

``MosArray`` draws one or more diffusion rows of equal length. In each row the fingers share their
diffusion strips, every strip and every gate rises on met1 to a met2 bus of its net, and the gates are
strapped in poly beside the diffusion and contacted once per finger. Each row has its own band of
buses. Odd rows are flipped onto the row below, so the two bands of a pair of rows face each other,
and an odd row stacks its buses in the reverse order counted from its own diffusion. The buses of one
net are joined by a vertical met1 line at the side of the array: the lower half of the bus order on
the left, the upper half on the right and a middle bus on both sides. Every join line spans the whole
bus range, so a net and its partner on the other side carry lines of one length.

A pair of rows drawn this way is symmetric under a half turn about its centre, which maps the first
half of the bus order onto the second. The common-centroid pair uses this to draw the nets of side A
and side B alike.

An array drawn on its own carries a contacted body ring (p+ in the substrate for n devices, n+ in an
n-well for p devices). Placed inside a guard ring, it is drawn without one. The ring is drawn by the
same generator as ``GuardRing`` in both cases. The thick-oxide marker covers the whole cell.

The ring must reach every diffusion within 15 um (LU.2 of Magic's rules), so an array that would
leave diffusion farther from it is refused when it is drawn. Two rows of the 4 um fingers of mirror_n
keep within the reach, and four rows would leave 16.9 um.

1.2 Interdigitated mirror
~~~~~~~~~~~~~~~~~~~~~~~~~

``InterdigitatedMirror`` builds unit devices of two fingers of W by L around their own drain strip, so
a unit conducts as one device of width 2W. Neighbouring units share their source strips. Dummy fingers
with gate, source and drain on S close each end of every row.

The units fill a grid of ``rows`` rows, one or an even number, because the rows are drawn in facing
pairs and an odd row would sit off the centre. Slots pair up through the centre of the grid, and
every group fills whole pairs first, so its centroid lies exactly at the centre. The odd unit of each
group takes the centre slot or the pair of slots nearest it, the smallest group first. Slots left over
hold filler units, drawn and tied off like the dummies. Every group's centroid then lies within half a
slot of the centre along each axis, except where three or more groups of one unit each share a single
row (listed on signoff/pending).

1.3 Common-centroid pair
~~~~~~~~~~~~~~~~~~~~~~~~

``CommonCentroidPair`` builds sides A and B of ``units`` units each (even, at least 2), with the unit
of the mirror, on one source net S. The units are spread over ``rows`` rows, each of an even count.
Even rows repeat ABBA and odd rows repeat its complement, so the default of two rows of four is ABBA
over BAAB. The centroids of A and B coincide exactly in x and in y. The buses are stacked GA, DA, S,
DB, GB from the first row, which puts side A's joins on the left and side B's on the right.

1.4 Guard ring
~~~~~~~~~~~~~~

``GuardRing`` draws a closed ring of tap around a primitive or around a bare opening. A p ring is a p+
substrate tie, and an n ring is an n+ tie whose n-well covers the whole opening. The ring is
``contacts`` contacts wide and carries licon, li1, mcon and met1 on all four sides, with met1 pins of
its net. An enclosed primitive is placed as a subcell instance, drawn without a ring of its own, and
the ring's inner edge keeps 0.7 um from its drawn content.

1.5 MIM capacitor array
~~~~~~~~~~~~~~~~~~~~~~~

``MimCapArray`` draws ``rows`` by ``columns`` square units of sky130_fd_pr__cap_mim_m3_1, each a capm
plate of side ``unit``, inside ``dummies`` rings of dummy units of the same size. Every unit is
netlisted as its own device with w and l equal to the side, the top plate (c0) first. The unit side
must lie between 1 um (capm.1) and 20 um (capm.6 of sky130A.lydrc) on the 5 nm grid.

All bottom plates lie on one met3 sheet, which is BOT. The capm plates are placed 1.48 um apart, so
the bottom plates, taken as capm grown by its 0.14 um met3 enclosure, keep the 1.2 um of capm.2b.
Note that neither deck can see capm.2b on a shared sheet, because the KLayout deck drops markers
that met3 covers and Magic exempts met3 that surrounds the capm. tests/test_mim.py checks it on the
drawn plates.

Each unit carries a met4 stripe 0.73 um wide over its centre with two columns of via3 on its capm.
The stripes of a column of active units run on through the row gaps, so every active unit has the
same via3 count (90 at an 18.4 um side) and the same met4 inside its pitch. Above the top active row
each column turns into the column gap on its right and rises through the dummy rings to the TOP bus
on met4, which lies beyond the sheet. A dummy's stripe drops through one via3 onto the sheet beside
its capm, so both of its plates are on BOT and LVS drops it as a shorted dummy.

The rules that the generator draws to are listed in the next table. They are kept in the kit's
``MimRules`` table.

==========  ============================================  ========
Rule        Description                                   Value um
==========  ============================================  ========
capm.1      capm width, smallest unit side                1.0
capm.6      largest unit side (sky130A.lydrc)             20.0
capm.2a     capm to capm                                  0.84
capm.2b     bottom plate to bottom plate                  1.2
capm.3      met3 enclosure of capm                        0.14
capm.4      capm enclosure of via3                        0.14
capm.5      capm to via3 outside it                       0.14
via3.1      via3 size                                     0.2
via3.2      via3 to via3                                  0.2
via3.4      met3 enclosure of via3                        0.06
via3.5      met3 enclosure of via3 on two opposite sides  0.09
m4.3        met4 enclosure of via3                        0.065
m4.1, m4.2  met4 width and spacing                        0.3
==========  ============================================  ========

The other capm rules hold by construction. Every capm is a rectangle (capm.7), and the array draws no
via2, via or layer below met3 (capm.8, capm.10). The only met3 is the bottom-plate sheet (capm.11).

1.6 Poly resistor
~~~~~~~~~~~~~~~~~

``PolyResistor`` draws the kit's 2 kOhm/sq poly resistor, res_xhigh_po, as ``segments`` straight
strips of one width and one length. The strips stand side by side and are joined in series by li1,
alternately at the top and at the bottom, so A and B sit on the free heads of the first and the last
strip. Each strip is a whole device with a contact head at each end, and no body bends. Each strip is
one element of the netlist, under the model of its width (sky130_fd_pr__res_xhigh_po_0p35 to _5p73),
with l equal to the length of its poly.res marker. Magic extracts the same l, because it reads the
body 0.08 um short at each end and adds 0.16 um back. ``dummies`` strips of the same size close each
side of the array, with both heads tied in li1 to the ring.

The array sits in a contacted p+ substrate ring on SUB, drawn by the ring generator of ``GuardRing``,
and SUB is also the sub terminal of every element. The model returns the resistor's capacitance to
the substrate (half at each end) and takes the substrate coefficient of the body from that terminal. Left as a net inside the cell, it would be a node
with capacitors only, on which ngspice's operating point finds a singular matrix and falls back to a
transient start. LVS alone would accept the cell without it, because signoff ties an untied substrate
to ground.

Only the kit's five widths are accepted. The length must be at least 0.5 um, the shortest that
Magic's res_xhigh_po devices take, and neither the decks nor the model set a maximum. The rules that
the generator draws with are listed in the next table. The rpm rules of the KLayout deck are written
for the rpm layer and are held here on urpm.

=================  ========  ================================================================
Rule               Value um  Use
=================  ========  ================================================================
poly.9             0.48      strip to strip, and poly to the ring's tap
licon.1b           0.19      width of a contact slot
licon.1c           2.0       length of a contact slot, along the strip
licon.2c           0.51      slot to slot across one head
licon.8a, li.5     0.08      poly and li1 around a slot
licon.1c + li.5    2.16      Magic's head past the body, of which 0.08 lies under poly.res
rpm.3              0.2       urpm around the poly
urpm.1a            1.27      width of urpm
rpm.4              0.11      psdm around the poly
psdm.1             0.38      psdm of the array to psdm of the ring
rpm.5              0.095     npc around the poly
=================  ========  ================================================================

Each slot starts at the edge of poly.res, as in Magic's own output, and the poly ends 0.08 um past
it. A head of width w holds floor((w - 0.16 + 0.51) / 0.70) slots, one at 0.35 and 0.69 um and eight
at 5.73 um. The ring's inner edge keeps 0.615 um from the poly, which is the psdm rules added up
(0.11 + 0.38 + 0.125) and more than poly.9.

2. Pins
-------

The pins of each primitive are listed in the next table. The same names are the SPICE ports, the GDS
labels and the LEF pins.

====================  ====================  =====  ===================================================
Primitive             Pin                   Layer  Function
====================  ====================  =====  ===================================================
InterdigitatedMirror  Dg                    met2   drain of group g, for every group but the diode group
InterdigitatedMirror  G                     met2   common gate and drain of the diode group
InterdigitatedMirror  S                     met2   common source
InterdigitatedMirror  B                     met1   body ring
CommonCentroidPair    DA, DB                met2   drains of sides A and B
CommonCentroidPair    GA, GB                met2   gates of sides A and B
CommonCentroidPair    S                     met2   common source, the tail node
CommonCentroidPair    B                     met1   body ring, or the guard ring around the pair
GuardRing             its net               met1   the ring
MimCapArray           TOP                   met4   top plates, a bus along the top edge
MimCapArray           BOT                   met3   bottom plates, a strip along the bottom edge
PolyResistor          A, B                  met1   ends of the series path, over the free heads
PolyResistor          SUB                   met1   substrate ring, dummies and the models' sub terminal
====================  ====================  =====  ===================================================

3. Test cells
-------------

The test cells are listed in the next table. Their sizes come from the lef check, and their device
counts from the lvs check, of the sign-off run in section 5.

========  ======  ==========  =====  =======  =====  =======  ==============  ========
Cell      Device  W x L um    Units  Dummies  Rows   Devices  Size um         Area um2
========  ======  ==========  =====  =======  =====  =======  ==============  ========
mirror_n  nfet    4 x 4       2:3:9  1 + 1    2      32       74.09 x 19.24   1426
mirror_p  pfet    4 x 4       1:1    1 + 1    1      6        28.99 x 10.21   296
pair_n    nfet    12.5 x 2    4 + 4  1 + 1    2      20       30.21 x 38.32   1158
========  ======  ==========  =====  =======  =====  =======  ==============  ========

mirror_n is the bias master, tail and sink of the OTA budget (10, 15 and 45 uA), with group 0 as the
diode. Its 14 units fill two rows of seven, so its outline is 3.9 times as wide as it is high.
Measured on its drawn gates, the centroid of group 0 lies at the centre of the array, that of D1
1.99 um below it and that of D2 0.66 um above it, where the odd units of D1 and D2 share the slot
pair nearest the centre. mirror_p is the first-stage load mirror in one row inside its n+ ring.
pair_n is the OTA's input pair, 100/2 um per side in 8 fingers of 12.5 um, placed as the subcell
pair_n_core inside a p+ guard ring on B two contacts wide.

The capacitor test cells are listed in the next table. Both use units of 18.4 um, and the units are
counted without their dummy ring.

========  =====  =======  =======  ===============  ========  ===========
Cell      Units  Dummies  Devices  Size um          Area um2  Device C pF
========  =====  =======  =======  ===============  ========  ===========
cc_array  4 x 4  1 ring   36       120.76 x 121.76  14704     11.011
cap_2x2   2 x 2  1 ring   16       81 x 82          6642      2.753
========  =====  =======  =======  ===============  ========  ===========

cc_array is the Miller capacitor of the OTA, about 11 pF. Sixteen units of 688 fF are the fewest in a
square array that reach it, because nine units would need a 24.6 um side, past the 20 um of capm.6.
cap_2x2 holds four of the same units, so its device capacitance is exactly a quarter of cc_array's.
Both are extracted with coupling capacitance only (parasitics "c"), because Magic's resistance
extraction can fail on a cell without MOS devices. The planted fault cap_plate_short adds one via3
from the stripe of one cc_array unit down to the sheet in the layout only, and LVS reports TOP and
BOT shorted.

The resistor test cells are listed in the next table. Their sizes and device counts come from the
same sign-off run, and their values are the hand figures of section 6 at 27 C.

========  ======  =======  ========  =======  =======  ==============  ========  ===========
Cell      W um    L um     Segments  Dummies  Devices  Size um         Area um2  R at 27 C
========  ======  =======  ========  =======  =======  ==============  ========  ===========
rz        2.85    5.55     1         1 + 1    3        12.22 x 12.42   152       4.000 kOhm
r_series  1.41    16.975   4         1 + 1    6        13.57 x 23.845  324       99.997 kOhm
========  ======  =======  ========  =======  =======  ==============  ========  ===========

rz is the OTA's nulling resistor. A 4 kOhm body holds only about two squares at any width, so the
width sets how much of the value lies in the two heads. The heads carry their own spread and a
temperature coefficient of -0.43e-3/K against -2.47e-3/K of the body. Their share is 5.6 % at 0.35
um, 4.6 % at 0.69 um, 3.4 % at 1.41 um, 2.2 % at 2.85 um and 1.3 % at 5.73 um. 2.85 um keeps it near
2 % in a cell of 12 um square, where 5.73 um would double the cell's side for one more percent.

r_series holds 50 squares in four segments of 25 kOhm, so its heads are 0.5 % of the value at any
width. The width is chosen for matching. The model spreads a body by 4.64 % / sqrt(W L)
(sw_mm_sky130_fd_pr__res_xhigh_po), which gives 0.95 % for a segment of 1.41 x 16.975 um, against
2.0 % for a segment of the same value at 0.69 x 7.965 um.

4. Device pitch
---------------

The finger pitch is L + 0.28 um. A diffusion strip holds one 0.17 um contact with the 0.055 um
contact-to-gate spacing on each side (licon.11), so the pitch is at the rule. The planted fault
mirror_spacing_cut draws the second pitch of every row 5 nm short, and Magic's full rules report
licon.11 on it.

5. Results
----------

The figures below come from ``make test`` on 2026-12-25, whose ``signoff run
signoff/prims_sky130.toml`` ended SIGNOFF PASS. Every figure is simulated on Magic's extracted
netlists with wiring resistance (parasitics "rc").

5.1 Mirrors
~~~~~~~~~~~

The mirror bench is ``benches/prims/mirror.sp``, with 10 uA into each reference. The ratio error is
the output current over the unit-count ratio times the reference current, minus one.

===========================================  =======  =======  =======  ===========
Figure                                       tt       ss_cold  ff_hot   Limit
===========================================  =======  =======  =======  ===========
mirror_n D1 error, outputs at G (%)          0.172    0.210    0.138    -1 to 1
mirror_n D2 error, outputs at G (%)          -0.128   -0.155   -0.102   -1 to 1
mirror_p D1 error, output at G (%)           0.035    0.041    0.030    -1 to 1
mirror_n D1 error, outputs at VDD/2 (%)      0.827    0.790    0.935    none
mirror_n D2 error, outputs at VDD/2 (%)      0.524    0.422    0.692    none
mirror_p D1 error, output at VDD/2 (%)       0.203    0.077    0.420    none
mirror_n reference VGS (V)                   1.011    1.085    0.910    none
mirror_p reference VSG (V)                   1.538    1.626    1.417    none
mirror_n reference gm/ID (1/V)               8.25     10.06    6.57     none
mirror_p reference gm/ID (1/V)               3.43     3.99     2.93     none
===========================================  =======  =======  =======  ===========

The spread of the ratio error over mismatch at tt is listed in the next table. The 40-sample figures
come from the same run, and the 200-sample figures from ``signoff sim signoff/prims_sky130.toml mirror
--corner tt --samples 200`` on the same day. The hand column is derived in section 6.

Since 53c3fa2 the sigma rows run ``benches/prims/mirror_ratio.sp``, which holds only the first copy of
each mirror, outputs at the reference voltage, and one operating point. The two mirrors are the deck's
first instances, in the order of ``mirror.sp``, so a seed draws the same mismatch in both decks. The
40-sample figures of ``signoff run signoff/prims_sky130.toml`` on 93578db and on 53c3fa2 agree to all
seven printed digits.

==============  ==========  ===========  ======
Output          40 samples  200 samples  Hand
==============  ==========  ===========  ======
mirror_n D1     1.07 %      1.01 %       1.09 %
mirror_n D2     0.92 %      0.90 %       0.94 %
mirror_p D1     1.32 %      1.06 %       1.03 %
==============  ==========  ===========  ======

5.2 Input pair
~~~~~~~~~~~~~~

The pair bench is ``benches/prims/pair.sp``. A 15 uA tail is drawn from S, both drains are held at
2.2 V (the load mirror's diode level), and a loop of controlled sources with a loop gain near 1.5e6
sets the differential gate voltage about VDD/2 until the drain currents are equal. The offset is that
voltage, positive when gate A must sit above gate B. gm is the change of IDA - IDB over the change of
the gate voltage for a 75 nA step. The drain capacitances are read at 1 MHz on two open-loop copies of
the pair, each drain driven by 1 V AC in turn while the other drain is AC ground.

==========================================  =======  =======  =======  ===================
Figure                                      tt       ss_cold  ff_hot   Limit
==========================================  =======  =======  =======  ===================
Systematic offset (mV)                      0.0078   0.0078   0.0077   -0.1 to 0.1
gm of one side (uS)                         145.45   184.25   111.46   138.2 to 152.8 at tt
Capacitance at DA (fF)                      58.467   58.459   58.400   none
Capacitance at DB (fF)                      58.464   58.456   58.398   none
Capacitance ratio DA/DB                     1.00005  1.00006  1.00004  none
==========================================  =======  =======  =======  ===================

The gm row is bound at tt only, to within 5 % of the hand figure of section 6, and the other corners
are printed as a stretch row. The spread of the offset over mismatch at tt is listed in the next
table. The 40-sample figure comes from the same run. The 200-sample figures come from ``signoff sim
signoff/prims_sky130.toml pair --corner tt --samples 200`` on the extracted netlist, and with
``--schematic`` on the schematic, on the same day.

Since 53c3fa2 the sigma row runs ``benches/prims/pair_offset.sp``, which holds the balanced pair alone
with one operating point, and the 40-sample figure of ``signoff run`` is unchanged to seven digits
(0.8389127 mV on 93578db and on 53c3fa2). The 200-sample figures were run on ``pair.sp`` and were not
repeated.

=======================  ==========  ===========
Netlist                  Samples     Offset sigma
=======================  ==========  ===========
extracted                40          0.839 mV
extracted                200         0.892 mV
schematic                200         0.919 mV
hand, threshold term     none        0.820 mV
=======================  ==========  ===========

5.3 Extraction and layout checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wiring that Magic extracted in the same run is listed in the next table. All seven cells are
clean in the kit's KLayout deck and in Magic's full rules, and every LEF pin lies on its own net's
metal. The MiM arrays and the resistors are extracted with capacitance only (parasitics "c"),
because Magic's resistance extraction can fail on a cell without MOS devices.

========  ===============  =========
Cell      Wiring cap. fF   Resistors
========  ===============  =========
mirror_n  130.8            543
mirror_p  62.17            158
pair_n    90.52            190
cc_array  329.4            none
cap_2x2   145.5            none
rz        2.415            none
r_series  4.722            none
========  ===============  =========

5.4 Capacitor arrays and resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitor bench is ``benches/prims/cap.sp``. It reads the capacitance between TOP and BOT at
1 MHz with TOP driven and BOT held at AC ground, and that of BOT to the substrate with both plates
driven alike. The resistor bench is ``benches/prims/res.sp``. It holds 50 mV across A and B, with B
and SUB at 0 V, and takes the temperature coefficient from a second operating point 25 C above the
corner's own temperature. The figures are listed in the next table, each with its hand figure of
section 6 at the corner's parameters and temperature. The binding rows hold each value at tt within
3 % of its hand figure, which is the tighter of 3 % and half of one unit's or segment's share for
all four cells.

===============================  ========  ========  ========  =====================
Figure                           tt        ss_cold   ff_hot    Limit
===============================  ========  ========  ========  =====================
cc_array, TOP to BOT (pF)        11.109    12.501    9.797     10.689 to 11.350 at tt
cc_array, hand (pF)              11.019    12.412    9.708
cc_array, BOT to substrate (pF)  0.212     0.212     0.212     none
cap_2x2, TOP to BOT (fF)         2787.9    3136.0    2460.0    2673.8 to 2839.1 at tt
cap_2x2, hand (fF)               2756.5    3104.5    2428.6
cap_2x2, BOT to substrate (fF)   101.5     101.5     101.5     none
rz (Ohm)                         4019.7    4617.8    3405.5    3880.5 to 4120.5 at tt
rz, hand (Ohm)                   4000.5    5439.3    2720.8
rz coefficient (ppm/K)           -18.0     20.4      -77.2     none
rz coefficient, hand (ppm/K)     -2368     -2396     -2199
r_series (Ohm)                   100489    115532    85347     96997 to 102997 at tt
r_series, hand (Ohm)             99997     136419    67932
r_series coefficient (ppm/K)     -4.4      5.0       -18.7     none
r_series coefficient, hand       -2395     -2442     -2165
===============================  ========  ========  ========  =====================

The capacitances lie 0.7 to 1.1 % above their hand figures at every corner, because Magic counts more
coupling between TOP and BOT than the area term of the hand figure (section 6). The capacitance of
BOT to the substrate is Magic's extracted figure, which the corners do not change.

The resistances at tt lie 0.5 % above their hand figures, and at the other corners they miss the
body's temperature coefficient altogether. ngspice-45 drops the tc1 and tc2 of a resistor model when
the resistor's value depends on node voltages, as the body of res_xhigh_po does, so only the heads
change with temperature. The hand formula without the body's terms gives 4618.0 and 3405.6 Ohm for rz
at ss_cold and ff_hot, which the simulated figures match within 0.01 %, so the gap is the body's
coefficient alone. A two-resistor deck at 52 C shows the same: 935.3 Ohm for a plain 1 kOhm with the
body's tc1 and tc2, and 1000 Ohm for the same resistor written with a node voltage in its value. The
simulated rz is therefore 15 % low at -40 C and 25 % high at 125 C. Every figure that depends on a
res_xhigh_po at a temperature away from 25 C must be checked against the hand formula until this is
mended. tests/test_resistor.py keeps the comparison of the coefficients as a strict expected failure,
and the item is listed on signoff/pending.

tests/test_resistor.py also runs the resistor bench on the written schematics at 25, 27 and 52 C. At
25 C, where no temperature term acts, the bench agrees with the hand formula within 1e-4.

6. Hand calculations
--------------------

Ratio. With the outputs at the reference voltage the expected ratio is the unit count, 3/2 and 9/2
for mirror_n and 1 for mirror_p. The bench on a hand-written netlist without wiring (the exact case
of tests/test_mirror_bench.py) prints errors under 1e-8 %, so the -0.16 to +0.21 % of the extracted
mirror_n comes from wiring resistance. How the drop shares out over the two rows and the source join
on the right was not analysed. The one-row drawing of the previous release gave +0.09 to +0.18 %
in its sign-off run.

Mirror mismatch. The kit gives each finger a threshold spread of A / sqrt(W L) with A = 8.2 mV um for
the nfet and 12 mV um for the pfet, or 2.05 mV and 3.0 mV for a 4 x 4 um finger. An output of n
fingers against a reference of m fingers then spreads by

    sigma = gm/ID x sigma_finger x sqrt(1/n + 1/m)

With gm/ID from the table of section 5.1 (8.25 and 3.43 per volt at tt), this gives the hand column.
A 200-sample sigma carries a sampling spread of about 5 %, and a 40-sample one about 11 %. At 200
samples every output lies within 8 % of its hand figure. The 40-sample mirror_p figure lies 28 %
above it, about 2.5 spreads. mirror_p itself was not redrawn, but its draws changed with the
redrawn mirror_n, which shares its bench. The previous release's 200-sample run put mirror_p D1 14 %
above the same hand figure, and this one puts it 3 % above.

Pair gm. A single finger of 12.5/2 um biased as one eighth of a side at balance (7.5/8 uA, source at
0.631 V, drain at 2.2 V, body at 0 V) gives gm/ID = 19.40 per volt from the model in an ngspice op at
tt. One side at 7.5 uA therefore has gm = 19.40 x 7.5 uA = 145.5 uS, against 145.45 uS from the
extracted pair. tests/test_pair_bench.py holds the bench's gm on the stand-in netlist within 20 % of
the same model figure.

Pair offset. The kit's mismatch model for nfet_g5v0d10v5 carries one term, the threshold shift
sw_mm_vth0 / sqrt(W L) with sw_mm_vth0 = 8.2 mV um (the oxide and mobility terms are commented out in
the model file). The hand figure counts that term alone. For W L = 100 x 2 um2 per side

    sigma(Vos) = sqrt(2) x 8.2 mV um / sqrt(200 um2) = 0.820 mV

The 40-sample figure lies 2 % above it, well inside its 11 % spread. The 200-sample figures lie 9 %
(extracted) and 12 % (schematic) above it, about two spreads, and the cause was not found.

Drain capacitance. The two sides are drawn alike, so the capacitance at DA and at DB must agree. They
agree within 0.006 % at every corner. An earlier drawing, with both rows the same way up and join
lines of unequal length, had 25.37 fF of wiring at DA and 25.02 fF at DB in Magic's netlist. Join
lines of one length made the drains equal, and flipping the odd row then made the gates equal as well
(33.91 against 33.23 fF before). The stand-in netlist without wiring or junction areas gives
31.44 fF at each drain, and tests/test_pair_bench.py reads a planted 100 fF at DA back within 1 %.

Capacitor arrays. The kit's subcircuit sky130_fd_pr__cap_mim_m3_1 gives each unit

    C = sw_cap_mim_ca x (w + sw_cap_mim_dw) x (l + sw_cap_mim_dw)

with sw_cap_mim_ca = 2 fF/um2 and sw_cap_mim_dw = 0.15 um at the nominal corner, or 688.205 fF for an
18.4 um unit. The wiring between TOP and BOT is the TOP met4 over the met3 sheet outside the capm
plates (the stripes in the row gaps, the turns and the risers), taken at the met4-over-met3 area
capacitance of 84.03 aF/um2 in Magic's sky130A.tech (extract style ngspice, defaultoverlap of metal4
over metal3). BOT to the substrate is the sheet's area at 12.37 aF/um2 (defaultareacap of metal3),
and with its perimeter at 40.99 aF/um (defaultperimeter of metal3). The sheet is 14583 um2 in
cc_array and 6561 um2 in cap_2x2. The hand figures and Magic's extracted netlist are compared in the
next table.

============================================  ========  =======
Figure (fF)                                   cc_array  cap_2x2
============================================  ========  =======
Devices, 688.205 fF per active unit           11011.28  2752.82
TOP met4 over met3 outside capm (um2)         94.99     43.17
Wiring by area                                7.98      3.63
Hand total between TOP and BOT                11019.26  2756.45
Magic, TOP-BOT coupling                       97.24     35.06
Magic total between TOP and BOT               11108.52  2787.88
Magic over hand                               +0.81 %   +1.14 %
BOT to substrate by area                      180.39    81.16
BOT to substrate with the perimeter           200.19    94.44
Magic, BOT to substrate                       211.86    101.45
============================================  ========  =======

Magic's coupling is higher than the area term because its plane order puts the capm outside the
metal3-metal4 pair, so the capm does not shield the stripes from the sheet below it. It counts the
stripes over capm (214.91 um2 in cc_array, 18.06 fF) and the fringe of every edge of TOP met4 on or
over met3 (1001.4 um at 70.52 aF/um, 70.62 fF). These terms and the area term add up to 96.66 fF,
within 0.6 % of Magic's 97.24 fF. Over the capm the stripes face their own top plate, so the
extracted figure is taken as an upper bound of the wiring.

Resistance. Each segment of res_xhigh_po is

    R = rs x leff / weff' x fbody + 2 x rhead x fhead,   rhead = 188.2 / (weff' + 1.41) x sw_poly_head_res

with leff = l - 0.0592, weff = w - 0.056 + 2 sw_polycd and weff' = weff - 0.0672 max(0.69 - w, 0),
all in um. fbody and fhead are 1 + tc1 (T - 25) + tc2 (T - 25)^2 of the models resbody and reshead.
The values at tt are listed in the next table.

================================  ================  ==========================================
Parameter                         Value             Where the kit sets it
================================  ================  ==========================================
sw_sky130_fd_pr__res_xhigh_po_rs  2000 Ohm/sq       nominal resistor parameters
sw_poly_head_res                  1.0               nominal resistor parameters
sw_polycd                         0                 tt transistor parameters
resbody tc1                       -2.47e-3 /K       model resbody, -1.47e-3 - 5e-7 rs
resbody tc2                       2.7e-6 /K2        model resbody
reshead tc1                       -4.3e-4 /K        model reshead
reshead tc2                       -1.3e-5 /K2       model reshead
tnom of both models               25 C              models resbody and reshead
================================  ================  ==========================================

At 27 C fbody = 0.995071 and fhead = 0.999088, and at 52 C 0.935278 and 0.978913. The segment figures
are listed in the next table.

=================  ==========  ==========
Figure             rz          r_series
=================  ==========  ==========
leff (um)          5.4908      16.9158
weff (um)          2.794       1.354
body, 25 C (Ohm)   3930.42     24986.41
head, 25 C (Ohm)   44.767      68.090
segment, 27 C      4000.50     24999.30
cell, 27 C         4000.50     99997.2
cell, 52 C         3763.68     94010.2
=================  ==========  ==========

The li1 joins of r_series are left out. Between the inner slots of two heads a join is 1.0 um long
and 2.16 um wide, about 0.5 square or 6 Ohm at 12.3 Ohm/sq (sw_rl1), and the three joins add up to
about 0.02 % of the value.

Corners. At ss_cold the kit's high MiM and resistor parameters apply (2.23 fF/um2 with a dw of
0.245 um, a sheet resistance of 2300 Ohm/sq with sw_poly_head_res = 1.125) at -40 C, and at ff_hot the
low ones (1.78 fF/um2 with a dw of 0.055 um, 1700 Ohm/sq with 0.875) at 125 C. The same formulas then
give the hand figures of section 5.4. The MiM wiring term is held at its typical value.

7. Guard-ring check
-------------------

``python -m ducat check guard-ring GDS --cell TOP --enclose CELL --net NET [--kit sky130]`` reads the
GDS with klayout.db and finds every instance of CELL under TOP. Only tap drawn outside those instances
counts. The check passes only if a closed ring of the right tap type (p+ around an n-channel array, n+
in an n-well around a p-channel array, told apart by the implant over the enclosed diffusion) encloses
all of each instance's diffusion, has licon and mcon on each of its four sides, and carries a met1
label of NET on the ring's met1. It prints one line with the verdict and the reason, and exits 1 on a
fail and 2 on an unknown kit.

Its cases are built from the library at test time by tests/test_guard_ring.py and edited with
klayout.db. The failing cases and the reason that each must print are listed in the next table.

========================================================  ==================================================
Case                                                      Reason
========================================================  ==================================================
ring deleted                                              no p+ tap ring outside pair_n_core
pair keeps its own ring, outer ring deleted               the same, and the tap inside does not count
left side cut open                                        p+ tap outside pair_n_core is not a closed ring
psdm swapped for nsdm, or the ring drawn as n+            wrong tap type
left side without licon and mcon                          left side of the p+ ring has no licon or mcon
ring labelled VSS, or the B label off the met1            met1 of the p+ ring has no label B
ring beside the pair, or its inner edge inside the diff   closed p+ ring does not enclose the diffusion
second instance outside the ring (both orders)            the same, naming the instance's place
p-channel pair in a p+ ring                               wrong tap type
enclosed cell without diffusion                           cannot tell an n- from a p-channel array
missing file, garbage bytes, missing cell or instance     no file, cannot read, no cell, no instance
========================================================  ==================================================

The planted fault pair_ring_deleted clears the tap of the ring that ``GuardRing`` draws around
pair_n_core, and the check reports "no p+ tap ring outside pair_n_core" on the rebuilt copy.
