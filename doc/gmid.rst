.. ==========================================================================
.. gmid.rst    Datasheet of the gm/ID tables of the MOS devices
.. ==========================================================================

gm/ID tables
============

1. Method
---------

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

2. Files
--------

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

3. Corners and lengths
----------------------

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

4. Reading a table
------------------

``ducat.sizing.load_table(kit, polarity, corner)`` returns a ``Table``, and ``Table.at(length_um,
gm_id=...)`` or ``Table.at(length_um, id_w=...)`` returns a ``Point``. Within one length a gm/ID is
taken on the falling branch, from the last maximum of gm/ID to the top of the sweep, and an ID/W
over the whole sweep in log(ID/W). Between two table lengths every quantity is interpolated
linearly in log(L). A key or length outside the table raises ``OutsideTable``.

The branch starts at the last maximum because the SKY130 nfet's subthreshold hump gives a higher
gm/ID just above 1e-10 A/um at 8 um to 16 um (tt) and at 4 um (125 C) than on the branch itself.
There the highest gm/ID that ``at()`` takes is 18.0 1/V at 8 um (tt), against 18.5 1/V at the floor.

5. Excerpt and checks
---------------------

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
