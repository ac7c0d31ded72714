.. ==========================================================================
.. design_review.rst    Review findings, fixes and their coverage
.. ==========================================================================

Design review
=============

This table holds every finding of the design review of the architecture and of later reviews of the
plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it.

1. Design review of the architecture
------------------------------------

The findings R1 to R12 of *Design review of the architecture*, section 2, are listed in the next
table. The project has completed step 7 of the order of work (*ducat-cells architecture*, section
11), so R1 to R6 and R12 are covered on SKY130's extraction, and R7, R9, R10 and R11 in part.
Every other row names the step that will add its test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - In the slew testbench at tt with Itail = 20 uA, I7 = 40 uA, Cc = 13 pF and CL = 25 pF, the
       falling edge gave 0.85 V/us (0.95 V/us at ss_cold with the high MiM corner) against the
       1 V/us limit. The plan's I7/(CL + Cc) predicted 1.08 V/us, whereas the sink also carries the
       tail current through Cc and SR- = (I7 - Itail)/CL is only 0.8 V/us.
     - high
     - The current is split 15/45 uA (60 uA in total, Cc about 11 pF), which gave 1.21 V/us falling
       at tt and 1.11 V/us at ss_hot in the review's runs. ``analyse`` uses
       SR- = min(Itail/Cc, (I7 - Itail)/CL').
     - In part. ``analyse`` gives SR- = min(Itail/Cc, (I7 - Itail)/CL'), and tests/test_miller.py
       (test_slew_takes_the_sink_share) checks both branches. Both design points hold 1.15 V/us
       or more at every locked corner (``python -m ducat analyse designs/ota_<kit>.toml``).
       benches/ota/slew.sp with row slew_fall in ``signoff run signoff/ota_sky130.toml``: 1.11 V/us
       or more on the SKY130 schematic at every corner (*Miller OTA on SKY130*, section 3).
       tests/test_ota_dc_slew_offset_noise.py: stand-ins limited by the sink and by the source,
       in both orders.
   * - R2
     - A follower step from 2.5 V down to 0.5 V takes the tail node to 0 V, the pair turns off and
       OUT latches near 18 mV. The 10% point is then crossed while the output falls freely, and the
       figure reads 0.95 V/us instead of 0.85 V/us.
     - high
     - Steps of 1 V inside the input common-mode range at every corner (near 1.5 V and 2.5 V),
       measured from 10% to 90% of the settled swing as *Lab 5. Two-stage Miller OTA*,
       section 3.3, requires.
     - benches/ota/slew.sp steps the follower from 1.5 V to 2.5 V and back, inside the
       common-mode range at every corner, and times each edge from 10 % to 90 % of its settled
       swing. Rows slew_rise and slew_fall in ``signoff run signoff/ota_sky130.toml`` (1.24 and
       1.11 V/us or more). The deck fails unless both swings are 0.9 to 1.1 V.
   * - R3
     - The supply current was read from the open-loop sweep at Vdm = 0, where a 0.5 mV systematic
       offset rails the output and gives 37.9 uA at 0.05 V and 60.4 uA at 3.17 V against 59.98 uA
       in the follower. ngspice also reports i(vdd) as negative, which the command fails.
     - high
     - The current is read in the follower at 1.65 V from a source that feeds only the OTA's VDD
       pin, and is printed as a positive number.
     - benches/ota/dc.sp reads idd_ua in the follower at 1.65 V from a source that feeds only the
       OTA's VDD pin, before any open-loop point. Row supply_current in ``signoff run
       signoff/ota_sky130.toml``: 58.14 to 58.59 uA. tests/test_ota_dc_slew_offset_noise.py holds
       it to the stand-in's supply current.
   * - R4
     - ``make test`` built only the SKY130 views, and ota_sg13g2 and the primitive configurations
       found no GDS and no klayout-pex netlist. The cc_halved patch changed ``blocks/ota.py`` with no
       build step, and its copy kept the clean views and passed the phase margin.
     - high
     - ``make test`` builds the views and the klayout-pex netlists before pytest, and every fault
       carries a ``build`` line that rebuilds its copy. The SG13G2 views and the klayout-pex
       netlists join ``make test`` with step 4 and step 8, and stay on signoff/pending until then.
     - ``make test``, which runs ``make views KIT=sky130``, ``make views KIT=sg13g2`` and ``make pex
       KIT=sg13g2`` before pytest and then ``signoff run`` on signoff/prims_sky130.toml,
       signoff/prims_sg13g2.toml and signoff/ota_sky130.toml. Every fault carries ``build = "make
       views KIT=sky130"`` on SKY130 and ``build = "make views pex KIT=sg13g2"`` on SG13G2, so its
       copy is rebuilt and re-extracted. The OTA's cc_halved and sink_narrowed patch only
       designs/ota_sky130.toml, and their rebuilt copies gave 48.3 deg and 48.5 deg on the copy's
       extraction (*Miller OTA on SKY130*, section 7).
   * - R5
     - The specification names five planted faults and the plan listed four. The cut in the mirror
       spacing, which must fail DRC, was missing.
     - high
     - mirror_spacing_cut is added with the mirror in the primitive configurations, and again with
       the OTA layout.
     - Fault mirror_spacing_cut in signoff/prims_sky130.toml and signoff/prims_sg13g2.toml (patch
       tests/faults/mirror_spacing_cut.patch, must fail drc), run by both sign-offs in CI. The patch
       shortens the second pitch of every MOS row by one grid step, so mirror_n, mirror_p and pair_n
       break licon.11 on SKY130 and Cnt.f on SG13G2. Fault mirror_spacing_cut in
       signoff/ota_sky130.toml (tests/faults/ota_mirror_spacing_cut.patch) shortens the second pitch
       of the first row of ota_tail_sink by 5 nm, and drc:ota/licon.11 catches it in 12 places.
   * - R6
     - A two-node model of the planned sizing gave 70.3 deg clean and 65.3 deg with the driver width
       halved (2.2 dB less gain, every row passing). Halving Cc gave 58.8 deg, caught by only
       1.2 deg, and 63.8 deg with Rz = 1/gm6, which escaped. With Rz = 4 kOhm the halved driver
       still gave 70.6 to 72.9 deg because the driver runs in weak inversion.
     - high
     - ``analyse`` evaluates each design fault at the least-margin corner. The second-stage fault
       narrows the sink (about 50 deg) or the driver by the factor that the analysis shows crossing
       the limit. A fault that the chosen design passes stays in as a listed miss, and the design
       is not weakened.
     - In part. ``python -m ducat analyse designs/ota_<kit>.toml --faults`` evaluates Cc halved,
       the sink narrowed unit by unit and the driver narrowed at the least-margin corner. At the
       design points Cc halved gives 56.0 deg (SKY130, ff_hot) and 56.9 deg (SG13G2, fs_hot), and
       the sink fails the margin at 14 of 22 units (SKY130) and 13 of 22 (SG13G2). The driver must
       fall to 0.21 and 0.32 of its width. tests/test_miller.py covers the crossing counts.
       Faults cc_halved (6 of 12 units) and sink_narrowed (11 of 22 units) in
       signoff/ota_sky130.toml, caught by spec:phase_margin at 48.3 deg (fs_hot) and 48.5 deg
       (ff_hot) on Magic's extraction. Step 8: the same faults on SG13G2.
   * - R7
     - At fs (fast pair, slow driver) with low passives the model gave 63.3 deg, against 65.2 deg at
       fs with typical passives and 68.6 deg at ff with low. The first lock paired low passives
       only with ff.
     - medium
     - The locked corners pair fs with low passives and sf with high. A crossing study outside CI
       runs the other passive pairings and the 3.0 V and 3.6 V supply ends.
     - In part. Every OTA testbench runs at the locked fs and sf corners on SKY130's extraction,
       where fs_hot gives the least gain (95.5 dB) and the least probe margin (67.7 deg, with ff_hot
       at 67.7 deg as well) and sf_hot the least rejection. Step 9: crossing study outside CI.
   * - R8
     - The requirement asks for LVS with KLayout on SG13G2, and the plan runs only the command's
       Magic and netgen.
     - medium
     - No KLayout LVS runner is added. The requirement also says that where a check of the command
       is asked for, calling the command delivers it and the project writes no runner of its own.
       LVS on SG13G2 is therefore the command's, and the command holds the klayout-pex netlist,
       extracted by KLayout, to the schematic.
     - Not yet covered. Step 4: LVS of the primitives on SG13G2. Step 8: LVS of ota_sg13g2 and its
       klayout-pex netlist.
   * - R9
     - ``.noise`` on the follower at tt and 125 C with a 40/20 pair (gm1 = 46 uS) gave
       41.8 nV/rtHz at 100 kHz with a 20/10 mirror and 49.9 nV/rtHz with the lab's 12/2 mirror,
       against 40 nV/rtHz. The plan's 28 nV/rtHz left out the mirror term gm3/gm1 and the
       thick-oxide flicker.
     - high
     - Both terms are budgeted. A 100/2 pair gave gm1 = 143 uS and 23.2 nV/rtHz. The gm/ID tables
       hold the noise density at 100 kHz for each device.
     - In part. The gm/ID tables (data/gmid/) hold the gate-referred density at 100 kHz, and
       ``analyse`` adds the pair and the load-mirror term (gm3/gm1)^2. The design points give at
       most 28.4 nV/rtHz (SKY130, fs_hot) and 22.0 nV/rtHz (SG13G2, ss_hot).
       benches/ota/noise.sp, row noise_100k: 17.0 to 26.9 nV/rtHz on the SKY130 schematic.
   * - R10
     - With a 100/2 pair, Cc = 12 pF, a 400/1 driver and no Rz, the driver reaches gm6 of only
       0.57 mS hot and 0.88 mS cold at 40 uA. The margin was 42 deg at ss_hot, 40 deg at tt and
       38.5 deg at ff_cold.
     - high
     - Rz is part of the design. With 4 kOhm the margin was 73 to 75 deg and gbw_hand_ratio 0.93,
       while 8 kOhm raised the UGF to 3.75 MHz and the ratio to 1.52, over the locked 1.333. The
       sizing module gives the Rz window for each kit.
     - In part. ``rz_window`` gives 963 to 8557 ohm on SKY130 and 1643 to 8234 ohm on SG13G2
       (typical values, each corner's Rz following the kit's terms), and both design points use
       one 4.0 kOhm segment. tests/test_miller.py checks Rz 2 % inside and outside each end.
       benches/ota/ac.sp on the SKY130 schematic: phase_margin 69.3 deg or more and
       gbw_hand_ratio 1.013 at tt.
   * - R11
     - Two kits with 8 testbenches at 11 corners and 40 mismatch samples make 256 runs at about 5 s
       of SKY130 model loading each, before fault re-runs, re-extraction and 22 start-up transients
       of a high-Q crystal (about 2 M steps each at 40 points a cycle). The estimate exceeds the
       60-minute CI limit on 2 cores.
     - high
     - The crystal's f and Q are stated with a step budget and a motional-current initial
       condition, and every testbench sets ``minutes``. Each configuration's sign-off time is
       measured on two cores and kept within a 45-minute plan.
     - In part. Every OTA testbench runs within the sign-off's default time, so none sets
       ``minutes``. ``signoff run signoff/ota_sky130.toml`` took 74 s on two cores, and the README
       keeps the plan of the 45 minutes among the configurations with the SG13G2 projection.
       Step 10: the crystal's step budget.
   * - R12
     - The specification asks for LU.b and the wide-metal spacing rules on IHP to be measured by a
       script of the project's own as well, and the plan had none.
     - medium
     - ``checks/ihp_rules.py`` runs on every SG13G2 layout, with cases just past each rule.
     - ``make ihp-rules`` in ``make test`` on mirror_n, mirror_p and pair_n of SG13G2.
       tests/test_ihp_rules.py: for LU.b and for each metal and width class a case just past, at and
       just inside each limit, the worst of two unequal violations in both orders, and a missing,
       garbled or truncated GDS. The kit's KLayout deck was run once on the same cases, and the
       datasheet *Primitive test cells on SG13G2* records where it differs (four LU.b cases).

2. Second review of the plan
----------------------------

The case of *Cases from a second review of the plan* (issue 4) is listed in the next table. It
concerns the Pierce amplifier, which is built at step 10.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - startup.settled can read 1 for a dead, a still-growing or an unregulated oscillator. A dead
       core rings from its seeded motional current, and with Q = 50,000 a 1,000-cycle run decays
       by only exp(-1000 pi/50000), about 6%, staying within 10% of its final value. A core still
       growing at 4,000 cycles per e-fold keeps its last 400 cycles within 10% of the final sample,
       and a core whose peak detector has no effect grows until it clips at the rails and stays
       there. Each case reads settled = 1.
     - high (the row would pass an oscillator that is not regulated)
     - The start-up testbench states a target amplitude window below clipping. It prints
       settled = 1 only if the final amplitude lies inside the window, stays within 10% of its
       final value over the whole last quarter of the run, and the core current has fallen below
       its value at start-up. The run lasts 0.8 Q cycles (40,000 at Q = 50,000), over which the
       seeded ring-down of a dead core falls by 92%, and by 47% over the last quarter alone. The
       rule is set out in *Pierce oscillator amplifier*, section 3.
     - Not yet covered, since the testbench is not built. Listed on signoff/pending as
       pierce_sky130:spec:startup_settled and pierce_sg13g2:spec:startup_settled. Step 10: the
       start-up testbench with three own cases (dead core, still growing, detector cut), each of
       which must print settled = 0.

3. Second round: the primitive steps
------------------------------------

The findings of *Design review of the architecture*, section 3, are listed in the next table. R13 to
R16 concern the SKY130 primitives and R17 the second kit.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R13
     - pair_n drawn on MosArray kept its own p+ body ring on B, closed and contacted on every side.
       A fault that removed only the outer ring left that inner ring, so the guard-ring check still
       found a ring and the fault escaped. The OTA's guard_ring_deleted would escape the same way.
     - high
     - ``GuardRing`` places the enclosed primitive drawn without a ring of its own, and MosArray's
       body ring comes from the same ring generator. The check counts only tap drawn outside the
       instances of the enclosed cell.
     - tests/test_guard_ring.py: case inner_ring_only (the pair keeps its own ring and the outer
       ring is deleted) fails with "no p+ tap ring outside pair_n_core (tap inside pair_n_core does
       not count)", and case ring_deleted fails likewise. Fault pair_ring_deleted in
       signoff/prims_sky130.toml runs the check on the rebuilt pair_n in CI. guard_ring_deleted comes
       with the OTA layout in step 7.
   * - R14
     - res.sp measured R at 27 C and at the corner's temperature to give the temperature
       coefficient. At tt both were 27 C, ngspice stopped with "argument out of range for divide",
       the run was void and the binding resistance rows got no figure.
     - high
     - The second point is 25 C above the corner's own temperature, which the bench reads back
       through a behavioural source on temper. A second point that is not 25 C above the first
       stops the run with an error.
     - ``signoff run signoff/prims_sky130.toml`` in CI: stretch rows rz_tc and r_series_tc at tt,
       ss_cold and ff_hot (second points at 52, -15 and 150 C). tests/test_res_bench.py: the
       coefficient of a known tc1 at 27 C, -40 C and 125 C.
   * - R15
     - The model gives 2 fF/um2 x (w + 0.15)(l + 0.15), so 11 pF of 10 um units needs 53 units and
       one lost unit moves C by 1.9 %, inside a 3 % bound. The met4-over-met3 wiring between TOP and
       BOT (84 aF/um2) moves the figure as well.
     - high
     - The bound is the tighter of 3 % and half of one unit's or segment's share, and the hand value
       counts the TOP-to-BOT wiring from its area. cc_array is 16 units of 18.4 um (688.2 fF each),
       so one lost unit moves C by 6.25 %, and the 3 % bound is the tighter.
     - Binding rows cc_array_c, cap_2x2_c, rz_r and r_series_r in signoff/prims_sky130.toml.
       tests/test_cap_bench.py and tests/test_res_bench.py: a unit or a segment missing falls
       outside the bound, cases 3.1 to 3.2 % off fall outside it on each side, and the bound picks
       the tighter rule for unit counts on both sides of 16.
   * - R16
     - ring_n, the MiM arrays and the resistors inherited parasitics "rc", and Magic's resistance
       extraction can fail on cells with no MOS. ring_n held no device, so its LVS would have
       matched an empty cell and signed off nothing.
     - medium
     - No empty ring is a test cell. The n+ ring in an n-well is signed off as mirror_p's body ring
       and the p+ guard ring as the ring of pair_n, each around devices, and both are drawn by the
       ring generator of ``GuardRing``. Cells without a MOS device take parasitics "c" in their own
       entry.
     - ``signoff run signoff/prims_sky130.toml`` in CI: lvs of mirror_p (6 devices, 4 ports) and of
       pair_n (20 devices, 6 ports), and the "c" entries of cc_array (36 devices), cap_2x2 (16),
       rz (3) and r_series (6).
   * - R17
     - The SG13G2 order asked for SIGNOFF PASS and allowed a 'tool:' row, but any open row turns the
       verdict into SIGNOFF OPEN.
     - low
     - The bar is SIGNOFF PASS, or SIGNOFF OPEN where only 'tool:' rows stand open, each named in
       the closing note with its stand-in check.
     - ``signoff run signoff/prims_sg13g2.toml`` in CI ends SIGNOFF PASS. One 'tool:' row stands on
       signoff/pending, ducat:pex:kpex_rppd. The command refuses the klayout-pex netlists of rz and
       r_series, so those two cells are signed off on Magic's extraction, and the row names the
       stand-in check.

4. Third round: sizing, the OTA schematic and the OTA layout on SKY130
----------------------------------------------------------------------

The findings of *Design review of the architecture*, section 4, are listed in the next table. R20 and
R22 are covered by the sizing step.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R18
     - In a scratch OTA, Cc halved still gave 61.2 deg or more at every corner tried, so cc_halved
       escapes. The layout order then allowed only later-step and 'tool:' rows open at its close,
       which only a weakened design or a false 'tool:' row could satisfy.
     - high
     - The layout step may close with escaped faults, each listed with its figure, and with rows
       out of reach after three recorded attempts. Among designs with the full margin the sizing
       step prefers one whose faults are caught.
     - The design points were chosen among those with 10 % margin on every binding row for a
       Cc-halved margin under 60 deg (*Hand sizing of the Miller OTA*, section 6). The SKY130
       layout step closed under this rule with no escaped fault and no row out of reach:
       ``signoff run signoff/ota_sky130.toml`` gives SIGNOFF PASS with all five faults caught
       (*Miller OTA on SKY130*, section 7). Step 8: the same on SG13G2.
   * - R19
     - The SG13G2 primitives' testbenches ran about 20 times slower on klayout-pex netlists than on
       SKY130's, so ota_sg13g2 projected to about 60 minutes and CI to about 77 minutes.
     - high
     - The schematic step times the SG13G2 testbenches and sets a budget for every configuration,
       the dc deck takes fine steps only near the transition, and the primitives' mismatch samples
       run one-op decks.
     - In part. The mismatch rows of both primitive configurations run
       ``benches/prims/pair_offset.sp`` and ``benches/prims/mirror_ratio.sp`` (issue 12), which
       took the SG13G2 sign-off from 570 s to 211 s and the clean-clone CI run to 366 s. The
       SKY130 OTA signs off on Magic's extraction with its five faults in 158 s with ``taskset -c
       0,1`` (3512899), against its budget of 8 minutes, and the clean-clone CI run of 3512899 took
       594 s. The SG13G2 testbenches were timed on the schematic at tt, ss_cold and ff_hot, and one
       primitive bench on klayout-pex against the schematic (21 times slower for pair_n, 4.5 times
       for the mirrors), and the README sets the budgets from them. Step 8: ota_sg13g2 within its
       budget.
   * - R20
     - The kit's res_xhigh_po body coefficient takes Rz from 4.0 to about 3.0 kOhm at 125 C, but
       ngspice drops it, so at ff_hot the scratch OTA gave 79.5 deg at 4.0 kOhm against 74.5 deg at
       3.03 kOhm and the sign-off overstates the margin by about 5 deg.
     - high
     - ``analyse`` takes Rz at each corner's temperature and resistor corner with the model's own
       terms, and the Rz window is sized with them. The ac testbench runs once outside CI with Rz at
       its modelled hot and cold values.
     - ``ducat.sizing.passives.poly_resistance``, used by ``analyse`` at every corner:
       tests/test_miller.py checks Rz at every locked corner and the fall to 0.785 of the 27 C
       value at 125 C. The SKY130 design point keeps 70.5 deg at ff_hot with Rz at 2731 ohm
       (*Hand sizing of the Miller OTA*, section 5). The ac testbench ran outside CI with Rz at
       its modelled value: 64.70 deg at ff_hot and 64.71 deg at fs_hot on Magic's extraction,
       against 67.97 and 67.98 deg in the sign-off of 3512899 (*Miller OTA on SKY130*, section 8).
   * - R21
     - Open loop at Vdm = 0, IDD stays at 59.86 uA to 60.08 uA from 1.65 V to 3.0 V, so the
       supply-current method gives no upper edge, and a failed measure would void the dc run and
       the binding supply-current figure.
     - medium
     - The current method gives the lower edge only, read where OUT is at mid-supply. The upper
       edge comes from the gain, and a measure that can fail is in may_fail or out of the idd deck.
     - benches/ota/dc.sp gives icmr_lo_idd_v from the current where OUT is held at mid-supply and
       both edges from the gain. The edges are in the bench's ``may_fail`` and are left unprinted
       outside 0.3 V to 3.0 V, and idd_ua is printed first from the follower.
   * - R22
     - A kit's design file in the [currents] form kept I7 at 45 uA when the sink was narrowed in the
       fault analysis, so gm6 and the margin did not move, while the drawn array would carry
       22.5 uA.
     - high
     - A kit's file gives the currents only as mirror unit counts from the reference, and
       ``analyse`` derives Itail and I7 from them. [currents] is refused outside the square-law
       form.
     - tests/test_miller.py: a kit's file with [currents] or with tail or sink in [devices] is
       refused, and 11 of 22 sink units halve I7 and cut gm6 by more than 30 % on both kits.

5. Findings of the OTA layout step on SKY130
--------------------------------------------

The findings of the layout step itself are listed in the next table. Each was found while the OTA
was signed off on Magic's extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - On the extracted OTA, ngspice's gmin stepping drove the body expression of res_xhigh_po out
       of range ("out of range for ^") in the dc deck at sf_hot and in two offset samples. The
       operating point converged afterwards, but the error line voided the runs, and with them the
       supply-current row. It needs the sign-off's ``ngbehavior=hsa``.
     - high
     - Every OTA testbench sets ``.option gminsteps=0``, so an operating point that Newton does
       not reach goes to source stepping.
     - ``signoff run signoff/ota_sky130.toml``: no run is void at any corner or sample, and none
       takes ngspice's transient operating point (*Miller OTA on SKY130*, section 3).
   * - L2
     - The dc deck counts a Vcm point whose search does not settle as outside the common-mode range.
       icmr_lo_v read 0.60 V at ss_hot on the extraction against 0.46 V on the schematic, and
       icmr_hi_v 2.25 V at sf_hot on the schematic against 2.83 V on the extraction, which has the
       same dc circuit.
     - low
     - Not fixed in this step. Both rows are stretch rows and gate nothing. The row
       ducat:bench:ota_dc_edges on signoff/pending keeps it open.
     - Not yet covered.
   * - L3
     - With Cc as 2 by 7 units of 18.4 um beside the first stage, the OTA was 128.9 by 150.7 um
       (19429 um2) and the stack of pair, load and driver left 26 um of empty width on each side.
     - low
     - Cc became 12 units of 19.9 um in 3 by 4, beside the driver, with no dummy ring, and the
       driver moved beside the pair and load: 154.1 by 110.5 um (17033 um2).
     - *Hand sizing of the Miller OTA*, section 1, and *Miller OTA on SKY130*, section 2.
   * - L4
     - OUT first dropped to the sink's drain 2 um inside the tail and sink array's end, where it
       left no room for that end's VSS and VBIAS straps, so the array's sources reached VSS from one
       end only.
     - low
     - OUT drops 7 um inside the array's end, so both ends keep their straps, and a narrower array
       (the sink_narrowed fault) moves OUT toward the driver's left end.
     - tests/test_block_layouts.py draws the design and both design faults, and finds VSS straps
       beyond both VBIAS straps.
   * - L5
     - Magic's extraction with wire resistance, run outside CI on 3512899, put the tail and sink
       sources 61 ohm to 123 ohm from the VSS pin, against 40 ohm to 74 ohm in the bias master,
       and the IR drop cut the supply current by 2 % (58.54 to 57.34 uA at ff_hot), the UGF by
       2.3 % and SR- by 2.0 %. The sign-off extracts capacitance only and could not show it.
     - medium
     - The sources of the tail and sink, the load and the driver are strapped every 6 um with a
       cut on every source bus. The sign-off stays on capacitance only, because resistance made
       each testbench run about ten times slower.
     - One run with ``parasitics = "rc"`` outside CI on 64d9eb8: 58.58 uA at ff_hot, and PM, UGF
       and SR- within 1 % of the sign-off (*Miller OTA on SKY130*, section 5).
       tests/test_block_layouts.py checks the VSS straps across the array.
   * - L6
     - Rows of eight ota cells on one bias master fail slew rate or supply current, because each
       ota mirrors VBIAS against its own VSS past the rail's IR drop.
     - medium
     - The documents limit a row to four.
     - ducat:bench:shared_bias.

