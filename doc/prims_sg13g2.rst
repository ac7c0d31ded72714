.. ==========================================================================
.. prims_sg13g2.rst    Datasheet of the SG13G2 primitive test cells
.. ==========================================================================

Primitive test cells on SG13G2
==============================

1. Design
---------

The primitives on IHP SG13G2 are drawn by the same generators as on SKY130 (*Primitive test cells
on SKY130*, sections 1.1 to 1.6). The mirror and the pair are built from fingers of the 3.3 V
devices sg13_hv_nmos and sg13_hv_pmos. The arrays of rows, the unit placement of the mirror, the
ABBA pattern of the pair and the guard ring are unchanged, and only the layers and the rule table
differ. The MiM capacitor array is drawn from cap_cmim units between Metal5 and TopMetal1 (section
1.4), and the poly resistor from straight rppd segments joined on Metal1 (section 1.5).

Every device is drawn from the kit's rule tables of sections 1.2, 1.4 and 1.5, not from the kit's
PCells, because one drawing path serves both kits and the nmosHV PCell draws no gate contact and
leaves its sources unjoined. The W and L ranges of the MOS and rppd PCells are still taken as the
device bounds.

1.1 Layers
~~~~~~~~~~

SG13G2 has no local interconnect. Every Cont lands straight on Metal1, on the diffusion strips, on
the gate contacts, on the resistor heads and on the ring, so the drawing carries no li1 and no mcon.
The kit has no n+ implant layer for MOS devices either. n+ Activ is Activ without pSD, and p+ Activ
lies under pSD. The layers that the generators draw are listed in the next table.

=============  ============  ==========  ============================================
Library name   SG13G2 layer  GDS         Use
=============  ============  ==========  ============================================
diff, tap      Activ         1/0         diffusion of the fingers and of the rings
poly           GatPoly       5/0         gates, their straps and the resistor strips
licon          Cont          6/0         contacts to Activ and GatPoly
psdm           pSD           14/0        p+ implant, also over the resistor array
salblock       SalBlock      28/0        unsalicided body of each rppd segment
nwell          NWell         31/0        well of the p-channel devices and n+ ring
hvi            ThickGateOx   44/0        3.3 V marker over the whole MOS cell
extblock       EXTBlock      111/0       over the whole resistor array
polyres        PolyRes       128/0       rppd body marker
met1           Metal1        8/0         risers, joins and the rings, pins on 8/2
via            Via1          19/0        Metal1 to Metal2
met2           Metal2        10/0        buses, pins on 10/2
capm           MIM           36/0        MiM dielectric of each unit
met5           Metal5        67/0        bottom-plate sheet, pins on 67/2
vmim           Vmim          129/0       top-plate cuts inside MIM
via5           TopVia1       125/0       a dummy's stripe down to the sheet
met6           TopMetal1     126/0       top-plate stripes and bus, pins on 126/2
=============  ============  ==========  ============================================

Labels are written on datatype 25 of Metal1, Metal2, Metal5 and TopMetal1.

1.2 MOS rules
~~~~~~~~~~~~~

The rules that the MOS generators draw to are listed in the next table, named as in the *SG13G2
Layout Rules* (sections 5.1 to 5.19 and 7.2) and kept in the kit's ``MosRules`` table. M2.c1 is the
Metal2 case of Mn.c1. Where the drawn value is wider than the rule, the reason follows the table.

=============  ===================================================  =======  =========
Rule           Description                                          Rule um  Drawn um
=============  ===================================================  =======  =========
Gat.a3         GatPoly width for a 3.3 V NFET channel               0.45     0.45 min
Gat.a4         GatPoly width for a 3.3 V PFET channel               0.40     0.40 min
Gat.c          GatPoly end cap over Activ                           0.18     0.18
Gat.d          GatPoly space to Activ                               0.07     0.30
Cnt.e          Cont on GatPoly space to Activ                       0.14     0.37
Cnt.a          Cont width                                           0.16     0.16
Cnt.b          Cont space                                           0.18     0.18
Cnt.c          Activ enclosure of Cont                              0.07     0.07
Cnt.d          GatPoly enclosure of Cont                            0.07     0.07
Cnt.f          Cont on Activ space to GatPoly                       0.11     0.11
M1.b           Metal1 space or notch                                0.18     0.225 min
M1.c           Metal1 enclosure of Cont                             0        0
M1.c1          Metal1 endcap enclosure of Cont                      0.05     0.05
V1.a           Via1 width                                           0.19     0.19
V1.b           Via1 space                                           0.22     0.22 min
V1.c           Metal1 enclosure of Via1                             0.01     0.01
V1.c1, M2.c1   Metal1 and Metal2 endcap enclosure of Via1           0.05     0.05
pSD.i1         pSD enclosure of a PFET gate inside ThickGateOx      0.40     0.40
pSD.j1         pSD space to an NFET gate inside ThickGateOx         0.40     0.78
pSD.d          pSD space to unrelated N+Activ                       0.18     0.78
NW.c1, NW.e1   NWell enclosure of P+Activ and of an NWell tie       0.62     0.62
TGO.a          ThickGateOx extension over Activ                     0.27     0.62
TGO.c          ThickGateOx extension over GatPoly on Activ          0.34     0.62
LU.a, LU.b     Activ to its well or substrate tie, at most          20       checked
=============  ===================================================  =======  =========

The gate straps run 0.30 um above the diffusion, as on SKY130, and the gate contacts in them keep
0.37 um from Activ. The ring's inner edge keeps 1.0 um from the drawn array, which reaches 0.18 um
past the diffusion with the gate end caps. The ring's pSD, grown 0.40 um around the tap, then keeps
0.78 um from the nearest gate and n+ Activ. ThickGateOx is drawn 0.62 um past the ring's Activ,
beyond the 0.34 um of TGO.c and as far as the n-well of an n+ ring, and covers the whole cell. At
the PFET's least length of 0.40 um the diffusion strips are widened for V1.b and M1.b (section 1.3),
and the table gives the spaces drawn there, 0.22 and 0.225 um.

The device limits are the W and L ranges of the kit's nmosHV and pmosHV PCells, which the header of
the model file cornerMOShv.lib also states as the model's valid range. They are listed in the next
table and applied to each finger as bounds, so a finger outside them is refused when it is drawn.

============  =============  ============
Device        W um           L um
============  =============  ============
sg13_hv_nmos  0.30 to 10     0.45 to 10
sg13_hv_pmos  0.30 to 10     0.40 to 10
============  =============  ============

Because a finger stops at 10 um, the input pair cannot use the 12.5 um fingers of SKY130. It keeps
100/2 um a side as 8 units of two 6.25/2 um fingers, twice the units of the SKY130 pair.

1.3 Device pitch
~~~~~~~~~~~~~~~~

A diffusion strip holds one 0.16 um Cont with 0.11 um to the gate on each side (Cnt.f), so the
strip is 0.38 um wide and the finger pitch is L + 0.38 um. At the shortest gates the strip is
widened so that the Via1 of neighbouring risers keep V1.b and a riser beside the next Via1 pad keeps
M1.b. Half the pitch must reach the larger of V1.a + V1.b (0.41 um) and the sum of half a riser,
half a pad and M1.b (0.08 + 0.105 + 0.18 = 0.365 um). Only the PFET at its least length of 0.40 um
falls short, and its strip grows from 0.38 to 0.42 um, which leaves 0.13 um from Cont to GatPoly.
From 0.45 um up the strip stays at 0.38 um, so the NFET, whose least length is 0.45 um, never
reaches the widened case.

No test cell uses a gate this short. A one-to-one PFET mirror of 4/0.40 um fingers, drawn by the
library on cf25864, has a pitch of 0.82 um, Via1 0.22 um apart and Metal1 0.225 um apart, and the
kit's ``run_drc.py --no_density`` found no violation in it. The same mirror at 0.45 um, as PFET and
as NFET, has a pitch of 0.83 um and was also clean.

The planted fault mirror_spacing_cut draws the second pitch of every row 5 nm short, which leaves
0.105 um from Cont to GatPoly. In the faults check of the sign-off run of section 4 the kit's deck
caught it by Cnt.f with 22 markers on mirror_n. The earlier run on Magic's netlists (cf25864)
reported 22, 11 and 36 markers on mirror_n, mirror_p and pair_n.

1.4 MIM capacitor array
~~~~~~~~~~~~~~~~~~~~~~~

``MimCapArray`` draws cap_cmim units (MIM 36/0 between Metal5 and TopMetal1) with the drawing of
*Primitive test cells on SKY130*, section 1.5. The MIM plates lie on one Metal5 sheet, which is BOT.
Each unit carries a TopMetal1 stripe with two columns of Vmim. Vmim takes the place of TopVia1
inside MIM (*SG13G2 Layout Rules*, section 6.11) and is drawn to the TopVia1 rules. A dummy's stripe
drops through one TopVia1 onto the sheet beside its MIM, so both of its plates are on BOT. The unit
side must lie between 1.145 um and 75 um on the 5 nm grid. 1.145 um is MIM.a rounded up past MIM.f,
because 1.14 um squared is 1.2996 um2, under the 1.3 um2 of MIM.f. 75 um is the side of a square of
the 5625 um2 of MIM.g. A unit under 1.98 um takes one column of Vmim.

The MIM plates are placed 6.56 um apart, because each half of a row gap must hold a TopMetal1 turn
1.64 um wide (TM1.a) and its 1.64 um space (TM1.b) to the dummy stripe above. A dummy's stripe stops
at the MIM edge, so the cut rows keep the 0.42 um of TV1.d from that edge rather than the 0.36 um of
MIM.d wherever a row still fits that way, which is from a 1.26 um side up. A 21.33 um unit then
holds 48 Vmim in 24 rows. Below 1.26 um the rows fall back to MIM.d, and a dummy's stripe encloses
its end cuts by less than TV1.d. tests/test_mim.py keeps this case as a strict expected failure at
1.255 and 1.145 um. Note that the kit's deck checks TV1.d on TopVia1 only, so it cannot see this
case.

The rules that the generator draws to are listed in the next table. They are kept in the kit's
``MimRules`` table.

===========  ============================================  ========
Rule         Description                                   Value um
===========  ============================================  ========
MIM.a, .f    MIM width and area, smallest unit side        1.145
MIM.g        MIM area 5625 um2, largest unit side          75
MIM.b        MIM space                                     0.6
MIM.c        Metal5 enclosure of MIM                       0.6
MIM.d        MIM enclosure of Vmim                         0.36
MIM.e        TopMetal1 space to MIM                        0.6
Mn.f         Metal5 plate to plate                         0.6
TV1.a, .b    Vmim and TopVia1 size and space               0.42
TV1.c        Metal5 enclosure of TopVia1                   0.1
TV1.d        TopMetal1 enclosure of Vmim and TopVia1       0.42
TM1.a, .b    TopMetal1 width and space                     1.64
===========  ============================================  ========

A TopVia1 is kept 1.17 um off any MIM. This is the sum MIM.c + MIM.d + M5.b that Magic's DRC rules
name for the space of a MIM contact to TopVia1, because the Layout Rules state no such space.

1.5 Poly resistor
~~~~~~~~~~~~~~~~~

``PolyResistor`` draws the kit's 260 Ohm/sq unsalicided p+ poly resistor, rppd, as ``segments``
straight strips of one width and one length. As on SKY130 (*Primitive test cells on SKY130*, section
1.6) the strips stand side by side and are joined in series alternately at the top and at the
bottom, here on Metal1, so A and B sit on the free heads of the first and the last strip. No body
bends, so the LVS trap of 2 w per bend cannot arise. ``dummies`` strips of the same size close each
side of the array, with both heads tied to the ring.

A strip is GatPoly from end to end with PolyRes over its body, and SalBlock covers the bodies alone.
pSD and EXTBlock cover the whole array, heads included, and reach 0.2 um past the poly, so that they
also hold the SalBlock. The kit's deck and Magic find an rppd only where all three lie over the poly.
Magic writes rppd without EXTBlock, so the GDS draws it. Each head holds one row of square Cont
0.2 um from the SalBlock (Rppd.c) under a Metal1 pad, and no ContBar, as Magic's ``bar 0`` asks
(CntB.h1). The head reaches 0.43 um past the body (Rppd.c + Cnt.a + Cnt.d). ThickGateOx stays off
the resistor array, because the kit's LVS deck takes no rppd inside it.

Each strip is one element of the netlist, such as ``XR0 A B SUB rppd w=1u l=15.3u``, with l equal to
the body length, and Magic extracts the same w and l. The model's terminals are 1, 2 and bn, and its
bend count b is left at 0, so leff = l. The array sits in a contacted p+ substrate ring on SUB, and
SUB is the bn terminal of every element.

The width must lie between 0.5 um (Rppd.a) and the 1 mm of the rppd PCell, and the length must be
at least 0.5 um (Rppd.e). No greatest length is enforced, where the PCell stops at 1 mm. At the
least width the head pad is exactly the 0.09 um2 of M1.d. The rules that the generator draws with
are listed in the next table. They are kept in the kit's ``PolyResRules`` table.

===================  ================  =========  ===================================================
Rule                 Rule um           Drawn um   Use
===================  ================  =========  ===================================================
Rppd.a               0.50              0.50 min   strip width
Rppd.b, Rppd.d       0.18              0.20       pSD and EXTBlock past the poly, over the SalBlock
Rppd.c               0.20              0.20       SalBlock to Cont, least and greatest
Rppd.e               0.50              0.50 min   SalBlock length, which is the body length
Sal.c                0.20              0.20       SalBlock past the poly across the strips
Sal.d                0.20              0.71       SalBlock to the ring's Activ
Gat.b                0.18              0.18       strip to strip
Cnt.a, Cnt.b, Cnt.d  0.16, 0.18, 0.07  the same   head contacts
M1.c1                0.05              0.07       Metal1 pad around a Cont, the PCell's enclosure
pSD.b, EXT.c         0.31              0.31       array pSD and EXTBlock to the ring's pSD
===================  ================  =========  ===================================================

2. Pins
-------

The pins of each primitive are listed in the next table. The same names are the SPICE ports, the GDS
labels and the LEF pins.

====================  ==========  =========  ===================================================
Primitive             Pin         Layer      Function
====================  ==========  =========  ===================================================
InterdigitatedMirror  Dg          Metal2     drain of group g, for every group but the diode group
InterdigitatedMirror  G           Metal2     common gate and drain of the diode group
InterdigitatedMirror  S           Metal2     common source
InterdigitatedMirror  B           Metal1     body ring
CommonCentroidPair    DA, DB      Metal2     drains of sides A and B
CommonCentroidPair    GA, GB      Metal2     gates of sides A and B
CommonCentroidPair    S           Metal2     common source, the tail node
CommonCentroidPair    B           Metal1     guard ring around the pair
MimCapArray           TOP         TopMetal1  top plates, a bus along the top edge
MimCapArray           BOT         Metal5     bottom-plate sheet, a strip along the bottom edge
PolyResistor          A, B        Metal1     ends of the series path, over the free heads
PolyResistor          SUB         Metal1     substrate ring, dummies and the models' bn terminal
====================  ==========  =========  ===================================================

The port order of each subcircuit is mirror_n (D1 D2 G S B), mirror_p (D1 G S B), pair_n (DA DB GA
GB S B), cc_array and cap_2x2 (TOP BOT), and rz and r_series (A B SUB).

3. Test cells
-------------

The MOS test cells are listed in the next table. Their sizes are the bounding boxes of the built
GDS, which equal the LEF sizes that the lef check read, and their device counts and areas come from
the lvs check of the sign-off run in section 4.

========  ============  ========  =====  =======  ====  =======  =============  ========
Cell      Device        W x L um  Units  Dummies  Rows  Devices  Size um        Area um2
========  ============  ========  =====  =======  ====  =======  =============  ========
mirror_n  sg13_hv_nmos  4 x 4     2:3:9  1 + 1    2     32       76.35 x 20.10  1534.6
mirror_p  sg13_hv_pmos  4 x 4     1:1    1 + 1    1     6        30.50 x 11.12  339.2
pair_n    sg13_hv_nmos  6.25 x 2  8 + 8  1 + 1    2     36       50.81 x 26.68  1355.6
========  ============  ========  =====  =======  ====  =======  =============  ========

mirror_n is the bias master, tail and sink of the OTA (10, 15 and 45 uA), with group 0 as the diode.
Its 14 units fill two rows of seven. Measured on its drawn gates, the centroid of group 0 lies at
the centre of the array, that of D1 1.98 um below it and that of D2 0.66 um above it, all three on
the vertical centre line. mirror_p is the first-stage load mirror in one row inside its n+ ring in
an n-well.

pair_n is the OTA's input pair. Its 16 units lie in two rows of eight, ABBAABBA over BAABBAAB, and
the centroids of A and B coincide on the drawn gates. It is placed as the subcell pair_n_core (47.53
x 23.40 um) inside a p+ guard ring on B two contacts wide.

The guard-ring check of the library (*Primitive test cells on SKY130*, section 7) reads SG13G2
layers too, where n+ is Activ without pSD and the ring's contacts are Cont under Metal1. On the
built pair_n the command of the fault printed "guard-ring PASS pair_n: p+ ring on B encloses 1
instance of pair_n_core"::

    python3 -m ducat check guard-ring build/sg13g2/gds/pair_n.gds --cell pair_n \
        --enclose pair_n_core --net B --kit sg13g2

With the planted fault pair_ring_deleted, in the faults check of section 4, it printed "guard-ring
FAIL pair_n: no p+ tap ring outside pair_n_core".

The capacitor test cells are listed in the next table. Both use units of 21.33 um, and the units are
counted without their dummy ring. The device capacitance is the hand figure of section 5.4 at 27 C.

========  =====  =======  =======  ===============  ========  ===========
Cell      Units  Dummies  Devices  Size um          Area um2  Device C pF
========  =====  =======  =======  ===============  ========  ===========
cc_array  4 x 4  1 ring   36       173.90 x 175.54  30526     10.974
cap_2x2   2 x 2  1 ring   16       118.12 x 119.76  14146     2.743
========  =====  =======  =======  ===============  ========  ===========

cc_array is the Miller capacitor of the OTA, about 11 pF. It holds sixteen units of 685.9 fF, the
same count as on SKY130, because sixteen small units with their dummy ring take a smaller cell than
four units of 42.765 um with theirs (203.86 x 205.50 um). 21.33 um is the side on the 5 nm grid that
brings the hand figure, wiring included, nearest 11.0 pF. It gives 10.998 pF, against 11.004 pF at
21.335 um. cap_2x2 holds four of the same units, so the pair checks how the capacitance scales with
the unit count. The planted fault cap_plate_short adds one TopVia1 from the stripe of the lower-left
active unit of cc_array down to the Metal5 sheet in the layout only. In the faults check of section
4 LVS reported "the ports TOP and BOT are shorted". One patch serves both kits (via3 on SKY130,
TopVia1 on SG13G2).

The resistor test cells are listed in the next table. Their sizes and device counts come from the
same sign-off run, and their values are the hand figures of section 5.5 at 27 C.

========  ==========  ========  =======  =======  ==============  ========  ============
Cell      W x L um    Segments  Dummies  Devices  Size um         Area um2  R at 27 C
========  ==========  ========  =======  =======  ==============  ========  ============
rz        1 x 15.3    1         1 + 1    3        6.58 x 19.38    127.52    4.001 kOhm
r_series  1 x 24.055  16        1 + 1    18       24.28 x 28.135  683.12    100.002 kOhm
========  ==========  ========  =======  =======  ==============  ========  ============

rz is the OTA's nulling resistor, about 4 kOhm in one segment. Its two contacts are 1.75 % of the
value, and their temperature coefficient is -950e-6/K against +170e-6/K for the body. r_series
holds about 100 kOhm in sixteen segments, where the contacts are 1.12 % of the value. Sixteen
segments keep the cell about square, where four 1 um segments would make a cell of 10.1 x 101.4 um.

4. Figures
----------

The figures below come from ``make views KIT=sg13g2`` and ``make pex KIT=sg13g2`` followed by
``taskset -c 0,1 signoff run signoff/prims_sg13g2.toml`` (signoff 1.6c) on commit 9fa1169. The run
ended SIGNOFF PASS. The checks lock, rebuilt, lef, lvs, pex, drc, spec and faults passed, and goals
did not apply (no goal with a bound). The mirrors, the pair and the MiM arrays are simulated on the
klayout-pex netlists of section 8, with wiring resistance and capacitance. rz and r_series are
simulated on Magic's extraction with capacitance only (parasitics "c"), for the reason given in
section 8.

Where a figure on Magic's netlist differs, Magic's figure stands beside it in the tables. These come
from the earlier sign-off runs on Magic's netlists, which both ended SIGNOFF PASS. For the mirrors
and the pair that is ``taskset -c 4,5 signoff run signoff/prims_sg13g2.toml`` on commit cf25864,
with wiring resistance (parasitics "rc"). For the MiM arrays it is ``taskset -c 2,3 signoff run
signoff/prims_sg13g2.toml`` on commit f7dcc95, with capacitance only (parasitics "c"). Both commits
draw the same layouts of these cells as 9fa1169.

The corners are listed in the next table. The model sections are those of the kit's corner
libraries, cornerMOShv.lib for the 3.3 V devices, cornerRES.lib for rppd and cornerCAP.lib for
cap_cmim. At wcs the kit raises the sheet resistance of rppd from 260 to 286 Ohm/sq and the MiM area
capacitance by 10 %. At bcs it lowers them to 234 Ohm/sq and by 10 %.

=======  =======  ===========  ======  =================================
Corner   MOS      Temperature  VDD     Resistors, capacitors, HBT
=======  =======  ===========  ======  =================================
tt       mos_tt   27 C         3.3 V   typical
ss_cold  mos_ss   -40 C        3.3 V   wcs
ff_hot   mos_ff   125 C        3.3 V   bcs
=======  =======  ===========  ======  =================================

4.1 Mirrors
~~~~~~~~~~~

The mirror bench is ``benches/prims/mirror.sp``, with 10 uA into each reference. The ratio error is
the output current over the unit-count ratio times the reference current, minus one. The figures are
listed in the next table, on kpex's netlists and on Magic's.

=======================================  =======  ======  =======  ======  =======  ======  ========
Figure                                   tt               ss_cold          ff_hot           Limit
---------------------------------------  ---------------  ---------------  ---------------  --------
Netlist                                  kpex     Magic   kpex     Magic   kpex     Magic
=======================================  =======  ======  =======  ======  =======  ======  ========
mirror_n D1 error, outputs at G (%)      0.0173   0.170   0.0188   0.183   0.0148   0.147   -1 to 1
mirror_n D2 error, outputs at G (%)      0.00200  -0.115  0.00225  -0.124  0.00154  -0.100  -1 to 1
mirror_p D1 error, output at G (%)       0.0098   0.0030  0.0110   0.0034  0.0083   0.0026  -1 to 1
mirror_n D1 error, outputs at VDD/2 (%)  1.729    1.883   1.665    1.832   1.736    1.870   none
mirror_n D2 error, outputs at VDD/2 (%)  1.713    1.592   1.648    1.517   1.722    1.617   none
mirror_p D1 error, output at VDD/2 (%)   0.120    0.113   0.101    0.093   0.148    0.142   none
mirror_n reference VGS (V)               0.812    0.813   0.898    0.899   0.701    0.702   none
mirror_p reference VSG (V)               1.258    1.258   1.315    1.315   1.188    1.188   none
mirror_n reference gm/ID (1/V)           7.72     7.67    8.39     8.33    6.58     6.54    none
mirror_p reference gm/ID (1/V)           3.27     3.27    3.67     3.67    2.78     2.78    none
=======================================  =======  ======  =======  ======  =======  ======  ========

At the reference voltage kpex's netlist of mirror_n gives a tenth of Magic's error on D1 and a
fiftieth on D2, of the opposite sign, while mirror_p's error is three times Magic's (section 5.1).
mirror_n's errors are this much smaller because klayout-pex joins every label of a net in the port
node, so the bench feeds both buses of each net (section 8.5).
With the outputs at VDD/2 the n outputs sit 0.84 V above the reference's drain at tt, and their
output conductance adds about 1.7 % (1.71 % on the schematic). These rows are printed only.

4.2 Input pair
~~~~~~~~~~~~~~

The pair bench is ``benches/prims/pair.sp``. A 15 uA tail is drawn from S, both drains are held at
2.2 V, the body is at 0 V, and a loop of controlled sources sets the differential gate voltage about
VDD/2 until the drain currents are equal. The offset is that voltage, positive when gate A must sit
above gate B. gm is the change of IDA - IDB over the change of the gate voltage for a 75 nA step.
The drain capacitances are read at 1 MHz on two open-loop copies of the pair. The figures are listed
in the next table, on kpex's netlists and on Magic's.

===========================  =======  =======  =======  =======  =======  =======  ===========
Figure                       tt                ss_cold           ff_hot            Limit
---------------------------  ----------------  ----------------  ----------------  -----------
Netlist                      kpex     Magic    kpex     Magic    kpex     Magic
===========================  =======  =======  =======  =======  =======  =======  ===========
Systematic offset (mV)       1.2e-7   0.00028  5.4e-8   0.00028  1.8e-6   0.00028  -0.1 to 0.1
gm of one side (uS)          158.61   158.63   181.33   181.33   129.57   129.58   150.7 to
                                                                                   166.6 at tt
Capacitance at DA (fF)       58.286   64.592   58.660   64.970   57.918   64.220   none
Capacitance at DB (fF)       58.286   64.593   58.660   64.971   57.918   64.221   none
Capacitance ratio DA/DB      1.00000  0.99998  1.00000  0.99998  1.00000  0.99999  none
===========================  =======  =======  =======  =======  =======  =======  ===========

The gm row pair_n_gm binds tt alone, within 5 % of the hand figure of section 5.2. The other corners
are printed as the stretch row pair_n_gm_corners. The drain capacitance on kpex's netlist lies 9.8 %
under Magic's at tt. Section 8.3 compares the two extractions, and section 8.4 bounds how far the
drain capacitances may lie below the true ones.

4.3 Extraction and layout checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The results of the layout checks in the same run are listed in the next table, with the wiring of
kpex's netlists beside Magic's. All seven cells are clean in the kit's KLayout deck, whose density
and antenna rules the run leaves out, and every LEF pin lies on its own net's metal with no metal
outside a PIN or OBS. The pex check passed on all seven cells. Magic's figures of the MOS cells come
from the run on cf25864, those of the MiM arrays from the run on f7dcc95, and those of rz and
r_series from this run, which simulates them.

========  ====================  ========  =========  ========  =======
Cell      LVS                   Wiring cap. fF       Resistors
--------  --------------------  -------------------  -----------------
Netlist                         kpex      Magic      kpex      Magic
========  ====================  ========  =========  ========  =======
mirror_n  32 devices, 5 ports   115.9     183.0      1034      122
mirror_p  6 devices, 4 ports    20.01     30.96      206       16
pair_n    36 devices, 6 ports   108.9     163.4      1682      184
cc_array  36 devices, 2 ports   322.9     377.1      2691      none
cap_2x2   16 devices, 2 ports   155.3     177.5      1200      none
rz        3 devices, 3 ports    not used  9.500      not used  none
r_series  18 devices, 3 ports   not used  85.87      not used  none
========  ====================  ========  =========  ========  =======

``make ihp-rules`` measured the rules of section 7 on each test cell, and every cell passed. The
worst figure of each rule is listed in the next table, in um. A space is the least one beside a line
wider than the rule's width limit over a run above its run limit, searched up to twice the rule's
value. "No wide" means that no line is wider than the width limit, and "none < 0.44" that wide
lines exist but no such space is under 0.44 um. "No N+" means that the cell holds no N+Activ in
PWell.

======  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Rule    Layer        mirror_n     mirror_p     pair_n       cc_array     cap_2x2      rz           r_series
======  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
LU.b    Activ        5.180        no N+        7.430        no N+        no N+        no N+        no N+
M1.e    Metal1       no wide      no wide      none < 0.44  no wide      no wide      none < 0.44  none < 0.44
M1.f    Metal1       no wide      no wide      no wide      no wide      no wide      no wide      no wide
Mn.e    Metal2       0.300        0.300        0.300        no wide      no wide      no wide      no wide
Mn.e    Metal3, 4    no wide      no wide      no wide      no wide      no wide      no wide      no wide
Mn.e    Metal5       no wide      no wide      no wide      none < 0.48  none < 0.48  no wide      no wide
Mn.f    Metal2 to 4  no wide      no wide      no wide      no wide      no wide      no wide      no wide
Mn.f    Metal5       no wide      no wide      no wide      none < 1.2   none < 1.2   no wide      no wide
TM2.bR  TopMetal2    no wide      no wide      no wide      no wide      no wide      no wide      no wide
======  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

The Metal2 figure is the 0.30 um space between neighbouring buses, which are 0.40 um wide and so
count as wide lines under Mn.e. The Metal5 sheet of each MiM array is wider than both width limits,
and no space beside it lies within twice Mn.e or Mn.f. The *SG13G2 Layout Rules* hold no wide-line
space for TopMetal1 (section 5.22 has TM1.a to TM1.d), so the stripes and the bus of the arrays are
held by the kit's deck alone, in the drc check. The Metal1 rings and head pads of the resistors are
wide lines under M1.e with no space under 0.44 um. The figures come from ``make ihp-rules`` after
``make views KIT=sg13g2`` on 9fa1169.

The LU.b figures are the greatest distance from any point of N+Activ in PWell to the nearest
substrate tie, against at most 20 um. mirror_p holds no N+Activ in PWell, because its n+ ring lies
in the n-well, and the MiM arrays and the resistors hold none. The script does not measure LU.a.
The generators refuse an array whose diffusion would lie 20 um or more inside the opening of its
ring, for LU.a and LU.b alike.

4.4 Capacitor arrays and resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitor bench ``benches/prims/cap.sp`` and the resistor bench ``benches/prims/res.sp`` are
those of SKY130, unchanged (*Primitive test cells on SKY130*, section 5.4). The capacitor bench reads
the capacitance between TOP and BOT at 1 MHz with BOT held at AC ground, and that of BOT to the
substrate with both plates driven alike. The resistor bench holds 50 mV across A and B, with B and
SUB at 0 V, and takes the temperature coefficient from a second operating point 25 C above the
corner's own temperature. Each binding row holds its figure at tt within 3 % of the hand figure of
section 5, which is the tighter of 3 % and half of one unit's or segment's share for all four cells.
Half of one share is 3.125 % for cc_array and r_series, 12.5 % for cap_2x2 and 50 % for rz.

The capacitor figures are listed in the next table, on kpex's netlists and on Magic's, each with its
hand figure of section 5.4 at the corner's parameters and temperature.

===============================  ======  ======  ======  ======  ======  ======  ============
Figure                           tt              ss_cold         ff_hot          Limit
-------------------------------  --------------  --------------  --------------  ------------
Netlist                          kpex    Magic   kpex    Magic   kpex    Magic
===============================  ======  ======  ======  ======  ======  ======  ============
cc_array, TOP to BOT (pF)        11.053  11.044  12.142  12.134  9.965   9.956   10.669 to
                                                                                 11.328 at tt
cc_array, hand (pF)              10.998          12.087          9.910
cc_array, BOT to substrate (pF)  0.235   0.255   0.235   0.255   0.235   0.255   none
cap_2x2, TOP to BOT (fF)         2780.1  2775.9  3052.4  3048.1  2508.1  2503.8  2670.8 to
                                                                                 2835.9 at tt
cap_2x2, hand (fF)               2753.4          3025.6          2481.3
cap_2x2, BOT to substrate (fF)   112.9   124.9   112.9   124.9   112.9   124.9   none
===============================  ======  ======  ======  ======  ======  ======  ============

At tt the capacitances on kpex's netlists lie 0.50 % (cc_array) and 0.97 % (cap_2x2) above their
hand figures, against 0.42 % and 0.82 % on Magic's. The capacitance of BOT to the substrate is the
extraction's own figure, which the corners do not change. kpex's 235.4 and 112.9 fF lie 0.2 and
0.3 % above the hand figure with the perimeter (section 5.4), and Magic's 255.4 and 124.9 fF 9 and
11 % above it.

The resistor figures are listed in the next table. They are simulated on Magic's netlists, and they
equal those of the run on commit 9298014 (``taskset -c 4,5 signoff run signoff/prims_sg13g2.toml``,
signoff 1.6c) to the digits shown.

============================  ========  ========  ========  =====================
Figure                        tt        ss_cold   ff_hot    Limit
============================  ========  ========  ========  =====================
rz (Ohm)                      4000.830  4356.884  3673.760  3880.9 to 4120.8 at tt
rz coefficient (ppm/K)        160.23    110.18    230.73    none
r_series (Ohm)                100002.2  108918.1  91834.2   97002.2 to 103002.2
                                                            at tt
r_series coefficient (ppm/K)  167.34    116.46    238.82    none
============================  ========  ========  ========  =====================

In the run on 9298014 every resistance lay within 0.1 ppm of the model's formula of section 5.5 at
the corner's sheet resistance and temperature, and every coefficient within 0.001 ppm/K of the
formula's. ngspice keeps all of rppd's temperature terms, which its r3_cmc model takes through OSDI,
unlike res_xhigh_po on SKY130. tests/test_resistor.py holds the coefficient of each cell within
0.1 % of the formula's as a normal test. The resistor cells are extracted with capacitance only,
because Magic's resistance extraction would add its own contact resistance on top of the model's.

5. Hand calculations
--------------------

5.1 Unit-count ratio
~~~~~~~~~~~~~~~~~~~~

With the outputs at the reference voltage the expected ratio is the unit count, 3/2 and 9/2 for
mirror_n and 1 for mirror_p. ``signoff sim signoff/prims_sg13g2.toml mirror --corner tt
--schematic`` on cf25864 gave errors under 1e-9 % on the written schematics, so the errors of the
extracted cells at tt come from the wiring. They are +0.017 %, +0.002 % and +0.010 % on kpex's
netlists and +0.17 %, -0.12 % and +0.003 % on Magic's. kpex's netlist of mirror_n carries 1034
wiring resistors and Magic's 122 (section 4.3). The errors lie this far apart because the two
netlists feed the buses of mirror_n differently (section 8.5). How the drop shares out over the
rows and joins was not analysed.

5.2 gm of one side of the pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One side of the pair is 16 fingers of 6.25/2 um. The deck ``benches/devices/gm_sg13g2.sp`` holds one
sg13_hv_nmos of the whole side (w = 100 um, l = 2 um, ng = 16) at the pair's balance, with 7.5 uA
drawn from its source, the gate at VDD/2 = 1.65 V, the drain at 2.2 V and the body at 0 V, at 27 C
with section mos_tt of cornerMOShv.lib. It reads gm and ID from the model in an ngspice op. It was
run on cf25864 from a folder holding the kit's .spiceinit, which loads the PSP OSDI and sets the
model path::

    cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gm_run/
    cd build/gm_run && PDK=ihp-sg13g2 ngspice -b ../../benches/devices/gm_sg13g2.sp

The source settles at 0.833 V, and gm/ID = 21.15 per volt. One side at 7.5 uA therefore has
gm = 21.15 x 7.5 uA = 158.63 uS. The extracted pair gives 158.61 uS on kpex's netlist and 158.63 uS
on Magic's (section 4.2), and the schematic 158.63 uS (``signoff sim signoff/prims_sg13g2.toml pair
--corner tt --schematic``). The deck solves with reltol = 1e-6, because at the default of 1e-3 the
model's own current lay 1 nA off the 7.5 uA.

The row pair_n_gm of signoff/prims_sg13g2.toml binds tt within 5 % of the hand figure, as on SKY130.
Its fields are listed in the next table.

======  ====================================================================
Field   Value
======  ====================================================================
name    pair_n_gm
min     150.7
max     166.6
about   gm of one side, within 5 % of 158.63 uS (gm/ID of 21.15 1/V at 7.5 uA)
======  ====================================================================

The 158.612 uS on kpex's netlist lies 0.014 % below the hand figure of 158.635 uS, and the
158.627 uS on Magic's lay 0.005 % below it.

5.3 Pelgrom mismatch
~~~~~~~~~~~~~~~~~~~~

The kit's mismatch model gives every device instance four independent draws, in each instance line
of the subcircuits sg13_hv_nmos and sg13_hv_pmos in sg13g2_moshv_mod_mismatch.lib (lines 105, 106,
110 and 111 for the nmos with given junction areas, as extracted, and lines 191, 192, 196 and 197
for the pmos, where every other branch carries the same four lines). Each is an agauss(nominal,
variation, 1), a normal draw whose standard deviation is the variation. For a finger of W x L in um

    sigma(VT)   = A_VT / sqrt(W L)        (delvto)
    sigma(u)    = A_u / sqrt(W L)         (factuo, relative mobility)
    sigma(W)    = dW,  sigma(L) = dL      (absolute, on the drawn W and L)

The four parameters are set in sg13g2_moshv_mismatch.lib, which section mos_tt_mismatch of
cornerMOShv.lib includes at line 170 (the subcircuits follow at line 171). signoff loads that
section in place of mos_tt for every mismatch sample, as the header of each sample's run deck shows.

=====================================  ==========  ==========  ========================
Parameter                              nmos        pmos        sg13g2_moshv_mismatch.lib
=====================================  ==========  ==========  ========================
sg13g2_hv_*_delvto_mm, A_VT            7.0 mV um   4.5 mV um   lines 20 and 25
sg13g2_hv_*_factuo_mm, A_u             0.5 % um    0.4 % um    lines 21 and 26
sg13g2_hv_*_dw_mm, dW                  3 nm        3 nm        lines 22 and 27
sg13g2_hv_*_dl_mm, dL                  3 nm        3 nm        lines 23 and 28
=====================================  ==========  ==========  ========================

At a fixed VGS the relative current of one finger then spreads by

    sigma_f^2 = (gm/ID)^2 sigma(VT)^2 + sigma(u)^2 + (dW / W)^2 + (dL / L)^2

where the current is taken as proportional to W / L. An output of n fingers against a reference of
m fingers spreads by

    sigma(ratio error) = sigma_f x sqrt(1/n + 1/m)

and a pair of N fingers a side has an input offset of

    sigma(Vos) = sqrt(2 / N) x sigma_f / (gm/ID)

The gm/ID of the mirrors is the reference's at tt in the sign-off run of section 4.1
(mirror.n_gm_id = 7.716 and mirror.p_gm_id = 3.269 per volt, on kpex's netlists), and that of the
pair is 21.15 per volt (section 5.2). The terms are listed in the next table for fingers of 4/4 um
(mirrors) and 6.25/2 um (pair).

================================  ==========  ==========  ==========
Term                              mirror_n    mirror_p    pair_n
================================  ==========  ==========  ==========
sigma(VT) of a finger             1.750 mV    1.125 mV    1.980 mV
gm/ID (1/V)                       7.716       3.269       21.15
gm/ID x sigma(VT)                 1.350 %     0.368 %     4.188 %
sigma(u) of a finger              0.125 %     0.100 %     0.141 %
dW / W                            0.075 %     0.075 %     0.048 %
dL / L                            0.075 %     0.075 %     0.150 %
sigma_f                           1.360 %     0.396 %     4.193 %
sigma_f / (gm/ID)                 none        none        1.982 mV
================================  ==========  ==========  ==========

The units are two fingers each, so the reference of mirror_n holds 4 fingers, D1 6 and D2 18, both
sides of mirror_p hold 2, and each side of the pair 16. The hand figures are listed in the next
table, with the threshold term alone beside them.

===============  ===================  ==========  ===========  ==============
Figure           Fingers              Factor      All terms    Threshold only
===============  ===================  ==========  ===========  ==============
mirror_n D1      6 against 4          0.6455      0.878 %      0.872 %
mirror_n D2      18 against 4         0.5528      0.752 %      0.746 %
mirror_p D1      2 against 2          1           0.396 %      0.368 %
pair_n offset    16 a side            0.3536      0.701 mV     0.700 mV
===============  ===================  ==========  ===========  ==============

The threshold term alone gives the pair sqrt(2) x 7 mV um / sqrt(200 um2) = 0.700 mV. The other
terms add 1 % or less, except in mirror_p, whose low gm/ID of 3.27 per volt lets them add 8 %. On
Magic's netlist the reference of mirror_n gave 7.667 per volt, which puts its hand figures at
0.873 % (D1) and 0.747 % (D2).

5.4 MiM arrays
~~~~~~~~~~~~~~

The kit's model cmim_core (capacitors_mod.lib) gives each unit

    C = (cap_carea x w x l + 2 x CJSW x (w + l)) x (1 + 3.6e-6 (T - 27) + 2e-9 (T - 27)^2)

with cap_carea = 1.5 fF/um2 and CJSW = 40 aF/um, or 682.453 + 3.413 = 685.866 fF for a 21.33 um
unit at 27 C. cornerCAP.lib scales cap_carea by 1.1 at wcs and by 0.9 at bcs. The unit is then
753.936 fF at ss_cold (-40 C) and 617.851 fF at ff_hot (125 C).

The wiring between TOP and BOT is the TopMetal1 of TOP over the Metal5 sheet outside the MIM (the
stripes in the row gaps, the turns and the risers). The dummies' stripes lie on BOT and are left
out. It is taken at 42.708 aF/um2, the defaultoverlap of metal6 over metal5 in Magic's ihp-sg13g2
extract style (variant ()), and held at its typical value at every corner. BOT to the substrate is
the sheet's area at 7.136 aF/um2 (defaultareacap of metal5), and with its perimeter at 27.527 aF/um
(defaultperimeter of metal5). The areas were measured with klayout.db on the built GDS of f7dcc95.
The hand figures and both extractions are compared in the next table. kpex's rows come from the
simulated totals of section 4.4.

============================================  ========  =======
Figure (fF)                                   cc_array  cap_2x2
============================================  ========  =======
Devices, 685.866 fF per active unit           10973.86  2743.46
TOP TopMetal1 over Metal5 outside MIM (um2)   573.72    231.76
Wiring by area                                24.50     9.90
Hand total between TOP and BOT                10998.36  2753.36
Magic, TOP-BOT coupling                       70.55     32.40
Magic total between TOP and BOT               11044.41  2775.87
Magic over hand                               +0.42 %   +0.82 %
kpex total between TOP and BOT                11053.01  2780.13
kpex total less the devices                   79.15     36.67
kpex over hand                                +0.50 %   +0.97 %
Sheet area (um2)                              30241.21  13952.33
Sheet perimeter (um)                          695.60    472.48
BOT to substrate by area                      215.80    99.56
BOT to substrate with the perimeter           234.95    112.57
Magic, BOT to substrate                       255.42    124.88
kpex, BOT to substrate                        235.42    112.89
============================================  ========  =======

Magic's coupling is 2.9 and 3.3 times the area term. The fringe of TOP's edges over the sheet
outside the MIM (579.24 and 237.14 um at 65.859 aF/um, the defaultsideoverlap of metal6 over
metal5) adds 38.15 and 15.62 fF. The sum is then 62.65 and 25.52 fF, 89 % and 79 % of Magic's
figure, and the rest was not broken down. kpex's total less the devices lies 12 and 13 % above
Magic's coupling, and was not broken down either.

5.5 Poly resistor
~~~~~~~~~~~~~~~~~

Each segment of rppd is

    R = rsh_rppd x l / weff x fbody + 2 x rz x fcont,   weff = w + 0.006 + xw,   rz = rzspec / w

with w and l in um. The subcircuit rppd passes W = w + 0.006 um to the r3_cmc model res_rppd, whose
xw of 0.006 um widens it again, so weff = w + 0.012 um. rz is the model's resistance per contact,
one at each end (c1 = c2 = 1). fbody = 1 + tc1 dT + tc2 dT^2 and fcont = 1 + tc1rc dT, with
dT = T - tnom. A single rppd of 1 x 15 um simulated at 50 mV gave 3923.755 Ohm against 3923.75 Ohm
from the formula. The parameters are listed in the next table.

===========  ================================  ========================================
Parameter    Value                             Where the kit sets it
===========  ================================  ========================================
rsh_rppd     260 Ohm/sq (234 bcs, 286 wcs)     cornerRES.lib, res_typ, res_bcs, res_wcs
weff         w + 0.006 um                      subcircuit rppd
xw           0.006 um                          model res_rppd
rzspec       35e-6 Ohm m, rz = 35 Ohm at 1 um  subcircuit rppd
tc1, tc2     170e-6 /K, 0.4e-6 /K2             model res_rppd
tc1rc        -950e-6 /K                        model res_rppd
tnom         27 C                              r3_cmc default, res_rppd sets none
===========  ================================  ========================================

The figures of each cell are listed in the next table.

==============================  ==========  ==========
Figure                          rz          r_series
==============================  ==========  ==========
weff (um)                       1.012       1.012
body of a segment, 27 C (Ohm)   3930.830    6180.138
contacts of a segment (Ohm)     70.000      70.000
cell, 27 C (Ohm)                4000.830    100002.213
cell, 52 C (Ohm)                4016.856    100420.583
tc, 27 to 52 C (ppm/K)          160.23      167.34
==============================  ==========  ==========

The Metal1 joins of r_series are left out of the hand value. Each is about 4 squares at Magic's
typical 110 mOhm/sq, or 0.4 Ohm, and the 15 joins add about 6.5 Ohm, 0.007 % of the value. This is
an estimate, not an extraction. At ss_cold and ff_hot the same formula with the corner's rsh_rppd
and temperature gives the figures of section 4.4.

6. Mismatch
-----------

The spread of each figure over mismatch at tt is listed in the next table. The 40-sample figures on
kpex's netlists come from the sign-off run of section 4, the rows that CI runs. The other measured
columns were run before the sign-off moved to kpex, and none of them was repeated on kpex's
netlists. The 40-sample figures on Magic's netlists come from the same rows in the sign-off run on
cf25864. The 200-sample figures were run on Magic's netlists only, with ``taskset -c 4,5 signoff sim
signoff/prims_sg13g2.toml mirror --corner tt --samples 200`` and the same command for pair on the
extracted netlists of cf25864, outside CI. Their seeds run from 1 to 200, and their first 40 samples
repeat those of the cf25864 sign-off run, exactly for the mirrors and within 0.2 uV for the pair,
whose extraction was run again. The 40-sample figures on the schematics come from the
``--schematic`` runs of section 5 on cf25864, which drew the rows' 40 samples. The hand column is
the one with all terms from section 5.3.

Since 53c3fa2 the sigma rows run two one-op decks, ``benches/prims/mirror_ratio.sp`` (the first copy
of each mirror) and ``benches/prims/pair_offset.sp`` (the balanced pair alone), in place of
``mirror.sp`` and ``pair.sp``. The cells under test are the decks' first instances in both, so a seed
draws the same mismatch. On kpex's netlists ``signoff run signoff/prims_sg13g2.toml`` gave the same
mirror figures to seven digits on 93578db and on 53c3fa2, and a pair offset of 0.6937679 mV against
0.693768 mV, a difference in the last printed digit. The spec check fell from 463 s to 91 s.

===============  ==========  ==========  ===========  ==============  ========
Figure           40, kpex    40, Magic   200, Magic   40, schematic   Hand
===============  ==========  ==========  ===========  ==============  ========
mirror_n D1      0.841 %     1.007 %     0.942 %      0.897 %         0.878 %
mirror_n D2      0.697 %     0.794 %     0.725 %      0.763 %         0.752 %
mirror_p D1      0.454 %     0.529 %     0.418 %      0.485 %         0.396 %
pair_n offset    0.694 mV    0.976 mV    0.779 mV     0.705 mV        0.701 mV
===============  ==========  ==========  ===========  ==============  ========

A 200-sample sigma carries a sampling spread of about 5 %, and a 40-sample one about 11 %. On kpex's
netlists the 40-sample figures lie -4.3, -7.3, +14.6 and -1.0 % from their hand figures, mirror_p
1.3 spreads above and the others within one. On Magic's netlists the 200-sample figures lie +7.3,
-3.6, +5.5 and +11.1 % from them, the pair's offset 2.2 spreads above. Magic's 40 samples put
mirror_p 34 % above its hand figure and the pair's offset 39 % above, 3.0 and 3.5 spreads. Seeds 41
to 200 alone gave 0.387 % for mirror_p and 0.724 mV for the pair on Magic's netlists, 2 % below and
3 % above the hand figures, and one sample of the pair (seed 39, 2.68 mV) carried much of Magic's
40-sample figure.

The rows on kpex's netlists are the same rows of the same configuration as those on Magic's, yet
give other figures. kpex's netlists and the schematics take the same seeds as Magic's netlists, but
each lists the devices in another order, so each device receives other draws. On both, the 40
samples put the pair within 1 % of the hand figure, which supports the reading that the 39 % of
Magic's 40 samples was sampling spread. How the draws fall on the devices of kpex's netlists was not
analysed. The gaps of the extracted figures are taken as sampling spread, which only a run of more
samples on kpex's netlists could confirm.

7. IHP rule script
------------------

``python -m ducat check ihp-rules GDS --cell TOP`` measures LU.b (*SG13G2 Layout Rules*, section
7.2) and the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR (sections 5.16, 5.17 and
5.25) with klayout.db on the flattened cell. PWell and N+Activ are derived as in section 4.2 of the
same document, and LU.b is taken as the greatest distance from any portion of N+Activ in PWell to
the nearest substrate tie. ``make ihp-rules`` runs it on every SG13G2 test cell, and ``make test``
runs that target. Its results on the test cells are given in section 4.3.

The script was compared with the kit's KLayout deck once, outside CI, on cf25864, before the MiM
arrays and the resistors were drawn on SG13G2. ``python3 -m tests.ihp_deck_cases`` wrote the 80
cases of the tests to build/deck_cases/, and the deck's ``run_drc.py --table=metal1 --table=metaln
--table=topmetal2 --table=latchup`` ran on each case and on the three MOS test cells. The 66 spacing
cases lie just past, at the space, run and width limits and just inside, for M1.e, M1.f, Mn.e and
Mn.f on Metal2 to Metal5, and TM2.bR. The results are listed in the next table.

==============================  =====  ===============  ===========  =======
Cases                           Count  Script fails     Deck fails   Differ
==============================  =====  ===============  ===========  =======
Wide-metal spacing              66     11               the same 11  0
LU.b far_edge_past              1      yes, 20.005 um   no           1
LU.b corner_past                1      yes, 20.005 um   no           1
LU.b corner_whole_past          1      yes, 22.298 um   no           1
LU.b pwell_drawn_in_nwell       1      yes, 20.005 um   no           1
LU.b, the other ten cases       10     3                the same 3   0
mirror_n, mirror_p and pair_n   3      0                0            0
==============================  =====  ===============  ===========  =======

The four differences have these causes. In far_edge_past and corner_past the far part of an N+
area lies 20.005 um from its tie. The deck flags only N+ areas with no part inside the grown tie,
while LU.b asks for every portion within 20 um. The area of corner_whole_past lies wholly 20.985 um
or more from its tie, 22.4 degrees off the axis. The deck grows the tie 40 times by 0.5 um with
octagon corners, and the same growth in klayout.db reaches 21.66 um at the octagon's corners, about
22.5 degrees off the axes, so the grown tie touches the area. In pwell_drawn_in_nwell the deck's
PWell is the chip less NWell and PWell:block and ignores drawn PWell (46/0), while section 4.2 of
*SG13G2 Layout Rules* adds it.

8. klayout-pex against Magic
----------------------------

On SG13G2 the sign-off simulates the netlists of klayout-pex 0.11.1. ``make pex KIT=sg13g2``
extracts every SG13G2 test cell with its ``--2.5D`` engine in RC mode (``--mode RC --blackbox y``),
and ``python -m ducat pex-fix`` edits each netlist before the sign-off reads it (section 8.2). It
sets ``pre_layout=0`` on every sg13 MOS line, because the models default to 1 and would then add
gate capacitance that the extraction already holds, and it maps an untied ``sub!`` port to node 0.
signoff/prims_sg13g2.toml points ``extracted`` at these netlists for mirror_n, mirror_p, pair_n,
cc_array and cap_2x2, so that lvs, pex and every spec row of these cells run on them. The command
takes a project's netlist only where it matches the schematic and holds at least half of Magic's
capacitance.

rz and r_series stay on Magic's extraction (``extracted = ""``), because the command refuses their
kpex netlists. Magic puts 8.853 of its 9.500 fF on rz and 79.293 of its 85.868 fF on r_series on
the rppd body regions, nodes that no device touches. Its flat netlist of rz
(build/signoff/prims_sg13g2/cells/rz/flat.spice) shows them as ``a_*`` nodes on capacitors only.
The rppd model carries the body capacitance itself, with ca = 90 aF/um2 and cp = 25 aF/um to its
terminal bn (subcircuit rppd of the kit's resistors_mod.lib). The same subcircuit takes a
parameter postsim, 0 by default, which set above 0 removes part of the model's body capacitance and
contact resistance for extracted netlists, and the project leaves it at 0. On the nets that the
devices touch, kpex's 3.699 and 13.3 fF lie above Magic's 0.648 and 6.574 fF. The 'tool:' row
ducat:pex:kpex_rppd of signoff/pending records the case.

The figures of sections 8.1 to 8.5 were taken on commit 8ca270e, whose sign-off run
(``taskset -c 6,7 signoff run signoff/prims_sg13g2.toml``, signoff 1.6c) ended SIGNOFF PASS. Its MOS
layouts equal those of this release, and the kpex figures of section 4, from the run on 9fa1169,
agree with it.

8.1 Set-up
~~~~~~~~~~

``make pex KIT=sg13g2`` builds the views, then the venv build/kpex-0.11.1 with klayout-pex 0.11.1
from PyPI and its dependencies, and extracts every GDS in build/sg13g2/gds. The venv is made once,
with the first Python 3.12 or later that has venv in /usr/local/bin or /usr/bin (python3.14,
python3.13, python3.12, then python3), or with ``KPEX_PYTHON``. A pyenv interpreter is never taken,
because it lives under HOME. pip runs with no cache, and its call of ``rustc --version`` is given a
RUSTUP_HOME inside the venv, so nothing is written to HOME. Where no such Python is found, .ci/run
installs python3-venv with apt. Each cell is extracted with::

    kpex extract --pdk ihp-sg13g2 --2.5D --mode RC --blackbox y --threads 1 --gds GDS --cell CELL \
        --schematic build/sg13g2/spice/CELL.spice --out-dir build/sg13g2/pex/run \
        --cache-dir build/sg13g2/pex/run/cache --out-netlist build/sg13g2/pex/run/CELL.spice

``--mode RC`` extracts wiring resistance and coupling capacitance, as parasitics "rc" does for
Magic, and ``--schematic`` sets the port order of the schematic. ``--blackbox y`` keeps the kit's
capacitor models and leaves their plates to them, and changes nothing on the MOS cells. Of the other
engines, ``--magic`` refuses the machine's Magic 8.3.629 and FasterCap is not installed, as the
klayout-pex trial found (*ducat-cells architecture*, section 4).

The times measured on cores 6 and 7 (``taskset -c 6,7``) are listed in the next table.

==================================================  ===========
Step                                                Time
==================================================  ===========
venv build (python -m venv and pip install)         16 to 18 s
three MOS cells extracted and edited, venv present  26 s
``signoff run signoff/prims_sg13g2.toml``           8 min 17 s
==================================================  ===========

8.2 Netlist edits
~~~~~~~~~~~~~~~~~

``python -m ducat pex-fix IN OUT`` writes build/sg13g2/pex/CELL.spice from kpex's netlist with two
edits. Every sg13 MOS instance gets ``pre_layout=0``, as Magic writes it. At the models' default of
1 the gate overlap is lengthened and an outer fringe capacitance is added, which the extraction
already holds. kpex adds the substrate port ``sub!`` where a cell has no tap of its own, as in
mirror_p, whose ring lies in the n-well. This port is taken off the port list and its nodes become
node 0, as Magic ties its untied substrate to ground. A line that the command cannot read, such as a
truncated element, an unknown element or a parameter with no name, fails the run and leaves no
netlist behind.

8.3 Capacitance against Magic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's netlists are written by the first command below, and the second sums the capacitors of
each netlist by pair of nets::

    signoff extract signoff/prims_sg13g2.toml mirror_n mirror_p pair_n
    python3 -m ducat pex-caps build/extracted/CELL.spice build/sg13g2/pex/CELL.spice

Both netlists give every MOS instance w, l, as, ad, ps and pd, from which the kit's PSP models
compute the gate, overlap and junction capacitance of each device. Neither netlist holds junction
capacitors of its own. The totals are listed in the next table, where the gate term is
87.433 aF/um2 times the gate area of the cell.

========  ========  ========  ==========  ===========  ====================
Cell      Magic fF  kpex fF   kpex of     Gate term    kpex of Magic less
                              Magic       fF           the gate term
========  ========  ========  ==========  ===========  ====================
mirror_n  183.05    115.92    63.3 %      44.77        83.8 %
mirror_p  30.97     20.01     64.6 %      8.39         88.6 %
pair_n    163.44    108.87    66.6 %      39.35        87.7 %
========  ========  ========  ==========  ===========  ====================

The extraction rules of Magic's IHP technology file give poly 87.433 aF/um2 to the substrate and to
the wells, and the alias that they name (allpoly) includes the transistor types. Magic therefore
adds that capacitance over every gate, between the gate net and B. The gap between the two
extractions from gate to bulk equals this term, so klayout-pex counts GatPoly outside the channel
only. The gate areas taken from the netlists are listed in the next table, with the hand figure of
the term and the measured gap.

========  ======  =========  ===============  ==================
Cell      Net     Gate um2   Hand figure fF   Magic - kpex fF
========  ======  =========  ===============  ==================
mirror_n  G       448        39.17            39.29 (B to G)
mirror_n  S       64         5.60             5.42 (B to S)
mirror_p  G       64         5.60             5.64 (B to G)
mirror_p  S       32         2.80             3.00 (B to S)
pair_n    GA, GB  200 each   17.49 each       17.78 each
pair_n    S       50         4.37             3.82 (B to S)
========  ======  =========  ===============  ==================

The area on S is that of the dummies. Under the gate there is thin oxide, not field oxide. The model
holds that capacitance itself, with an oxide of 7.43 nm (nmos) and 6.95 nm (pmos), about 4.65 and
4.97 fF/um2, and its overlap from lov (about 0.25 and 0.05 fF/um of width a side at
``pre_layout=0``). Magic's term counts the gate area a second time at the field rate, so from gate to
bulk klayout-pex is right and Magic is high. This is the gate-to-bulk gap of the klayout-pex trial
(0.50 against 1.39 fF), whose device was not redrawn to check its area.

Both netlists give the same as, ad, ps and pd on every drain and gate net, and these equal the drawn
strips. Each strip is 0.38 um wide, so DA holds 8 strips of 0.38 x 6.25 um, 19.0 um2 with 106.08 um
of perimeter, and D1, D2 and G of mirror_n hold 3, 9 and 2 strips of 0.38 x 4 um. The netlists
differ only on S, where Magic writes as=0 on four dummies in mirror_n and pair_n and on two in
mirror_p, and the models then compute their own as and ad. Every bench holds S at a source, so this
leaves the figures unchanged. The junction capacitance of the model (0.86 and 0.81 fF/um2 at zero
bias for nmos and pmos) is thus the same on both netlists.

The rest of the gap (22.4, 2.6 and 15.2 fF) lies between neighbouring Metal2 buses, which are
0.40 um wide at a space of 0.30 um. ``python3 -m tests.pex_lines`` extracts two such lines, 50 um
long, with kpex (the flags of section 8.1 with ``--mode CC``) and with Magic's own extraction of the
kit. The hand figure is that of two lines 0.49 um thick in a dielectric of k = 4.1, the
coplanar-strip capacitance plus the plate between the sidewalls. It leaves out the substrate 2 um
below, which takes part of the fringe field, so it is an upper bound. The figures are listed in the
next table.

=========  ===========  ============  ===========
Space um   kpex aF/um   Magic aF/um   Hand aF/um
=========  ===========  ============  ===========
0.21       132.7        227.7         152.8
0.30       101.7        151.8         120.9
0.60       57.2         71.9          80.1
=========  ===========  ============  ===========

Magic's sidewall rule lies 49 % and 26 % above the upper bound at 0.21 and 0.30 um, so from bus to
bus Magic is high as well. kpex lies 13 to 29 % below the bound, which the substrate explains in
part. How far kpex falls short of the true coupling is not known. At the drawn space it is at most
the 16 % by which kpex lies below the bound.

8.4 What the figures miss
~~~~~~~~~~~~~~~~~~~~~~~~~

The ratio errors, VGS, gm/ID, gm, the offset and the mismatch spreads are DC figures and do not
depend on capacitance. Only the drain capacitances of the pair do. Of the wiring capacitance of DA
on kpex's netlist, 26.90 fF lies to GA and S. Were kpex's coupling 84.1 % of the true one, as the
bound of section 8.3 allows, DA would carry 5.1 fF more, so the drain capacitances of section 4.2
are optimistic by at most 8.7 %. Magic's 64.6 fF lies above that bound. The OTA's design keeps a
margin of 1.19 on kpex's wiring capacitance. This is the ratio of Magic's total less its gate term
to kpex's total on mirror_n, the largest of the three cells.

8.5 Ports fed at every label
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

klayout-pex joins every label of a net in the port node. mirror_n and pair_n carry a label on each
of their two rows of buses, so the benches feed both buses of a net at their labels through an
ideal node. A copy of mirror_n and pair_n with the labels of the upper row deleted was extracted
with the flags of section 8.1 and simulated at tt with ``signoff sim`` on a scratch configuration.
The figures are listed in the next table, beside those of the sign-off run and of Magic's netlists.

=================================  ===============  ===============  =======
Figure at tt                       kpex, every      kpex, one        Magic
                                   label            label a net
=================================  ===============  ===============  =======
mirror_n D1 error at G (%)         0.0173           0.194            0.170
mirror_n D2 error at G (%)         0.0020           -0.102           -0.115
mirror_n D1 error at VDD/2 (%)     1.729            1.908            1.883
mirror_n D2 error at VDD/2 (%)     1.713            1.605            1.592
mirror_n reference gm/ID (1/V)     7.72             7.67             7.67
pair_n offset (mV)                 1.2e-7           0.00027          0.00028
pair_n gm (uS)                     158.61           158.63           158.63
pair_n capacitance at DA (fF)      58.29            58.31            64.59
=================================  ===============  ===============  =======

Fed at one label, kpex's figures come within 0.03 percentage points of Magic's, so the gap of
section 4.1 comes from the feed and not from the wiring resistance. Magic's netlist thus behaves as
one fed at a single point, which was not checked in the netlist itself. The errors at G of section
4.1 hold for a level above that joins both buses of a net at their labels, and a single feed gives
the figures of the middle column. mirror_p carries one bus a net, and its figures do not change.
Its error at G (0.0098 % against Magic's 0.0030 %) differs in the wiring network itself, by less
than 0.01 percentage points, which was not analysed further.
