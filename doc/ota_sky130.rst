.. ==========================================================================
.. ota_sky130.rst    Datasheet of the Miller OTA on SKY130, schematic level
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
gate is VBIAS, so any number of OTAs hang on one ``bias_master``, the diode-connected master of five
of the same units. The reference of 10 uA enters VBIAS from outside.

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

The schematic is the hierarchy that the layout will draw. Its subcircuits are listed in the next
table, from ``views/sky130/spice/ota.spice`` (written by ``make views KIT=sky130``).

==========  ========================================================================  =============================
Instance    Contents                                                                  Nets
==========  ========================================================================  =============================
Xtail_sink  7 + 22 units of 2 fingers of 2/4 um, 4 rows                               tail, OUT, VBIAS, VSS
Xpair       4 units a side of 2 fingers of 12.5/2 um, ABBA over BAAB, p+ ring on VSS  mirror, first, INN, INP, tail
Xload       4 + 4 PMOS units of 2 fingers of 2/4 um                                   first, mirror, VDD
Xdriver     12 PMOS units of 2 fingers of 12.5/1 um                                   OUT, first, VDD
Xrz         one res_xhigh_po segment of 2.85 x 5.55 um                                first, comp
Xcc         2 x 7 cap_mim_m3_1 units of 18.4 um in a dummy ring                       comp (top), OUT (bottom)
==========  ========================================================================  =============================

2. Testbenches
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
the dc bench is closed through its Vdm source (Vdm = Vcen + step + 1e-4 (VDD/2 - OUT)), so Newton
converges from a cold start without ngspice's transient operating point. The gain is the slope of
OUT against the Vdm that the OTA sees, over 3 uV steps of the source, and a Vcm point counts as
outside the range unless OUT lies within 1 mV of VDD/2 and the two half-slopes agree within 5 %.

3. Figures at every corner
--------------------------

Every binding row of ``signoff/ota_sky130.limits.toml`` holds on the schematic at all eleven locked
corners. The figures below come from ``taskset -c 0,1 signoff run signoff/ota_sky130.toml`` on
5c705b0, which ended SIGNOFF OPEN with only the rows that need the layout open.

    corner    gain dB  UGF kHz  PM deg  PM probe  ratio  SR+  SR-  IDD uA  vn nV  CMRR  PSRR+  PSRR-  CM lo
    tt          101.0     2115    79.7      79.4  0.9971  1.41  1.18   58.34   21.0  86.9   85.4   95.4   0.67
    tt_cold     103.7     2782    84.0      83.7  0.9964  1.42  1.19   58.24   17.1  89.7   88.9  100.3   0.80
    tt_hot       96.2     1582    75.2      75.0  0.9975  1.40  1.16   58.49   26.8  84.0   81.9   89.8   0.42
    ss_cold     103.9     2643    91.4      91.1  0.9963  1.26  1.15   58.19   17.1  89.3   88.4  100.2   0.83
    ss_hot       96.6     1444    80.9      80.6  0.9978  1.24  1.11   58.44   26.8  83.5   81.4   89.7   0.46
    ff_cold     103.4     2982    76.3      76.0  0.9963  1.61  1.22   58.29   17.1  90.1   89.4  100.4   0.78
    ff_hot       95.6     1747    69.3      69.1  0.9971  1.59  1.20   58.54   26.7  84.6   82.5   89.8   0.39
    sf_cold     103.8     2679    91.5      91.2  0.9963  1.26  1.16   58.34   17.0  87.9   86.9   99.1   0.75
    sf_hot       96.7     1458    80.9      80.6  0.9977  1.25  1.11   58.59   26.6  81.9   79.9   89.0   0.38
    fs_cold     103.5     2950    76.3      76.0  0.9964  1.60  1.21   58.14   17.1  91.2   90.7  101.6   0.86
    fs_hot       95.5     1731    69.4      69.2  0.9973  1.59  1.20   58.39   26.9  86.1   83.9   90.2   0.46

The least margin of each row is listed in the next table, with the analysis of *Hand sizing of the
Miller OTA*, section 5.1, beside it. The last six rows are stretch rows. icmr_high is the least of
the eight corners where it was measured.

==================  =============  ====================  ====================
Row                 Limit          Schematic, least      Analysis, least
==================  =============  ====================  ====================
dc_gain             >= 74 dB       95.5 dB, fs_hot       99.1 dB, ff_hot
ugf                 >= 600 kHz     1444 kHz, ss_hot      1336 kHz, ss_hot
phase_margin        >= 60 deg      69.3 deg, ff_hot      70.4 deg, ff_hot
phase_margin_probe  >= 60 deg      69.1 deg, ff_hot      none
ugf_agreement       0.97 to 1.03   0.9963 to 0.9978      none
slew_rise           >= 1 V/us      1.24 V/us, ss_hot     1.29 V/us, ss_cold
slew_fall           >= 1 V/us      1.11 V/us, ss_hot     1.15 V/us, ss_hot
supply_current      <= 66 uA       58.59 uA, sf_hot      58.18 uA, sf_hot
noise_100k          <= 40 nV/rtHz  26.9 nV/rtHz, fs_hot  28.4 nV/rtHz, fs_hot
gbw_hand_ratio      0.75 to 1.333  1.013, tt             0.958, tt
cmrr                >= 70 dB       81.9 dB, sf_hot       none
psrr_plus           >= 60 dB       79.9 dB, sf_hot       none
psrr_minus          >= 60 dB       89.0 dB, sf_hot       none
offset_sigma        <= 2 mV        1.069 mV, 40 samples  none
icmr_low            <= 1.3 V       0.86 V, fs_cold       1.11 V, fs_cold
icmr_high           >= 2.3 V       2.66 V, sf_cold       2.47 V, sf_hot
==================  =============  ====================  ====================

The open-loop gain at tt is 101.00 dB from the dc sweep (gain_dc_db) and 100.99 dB from the
LC-feedback bench (gain_db), two simulations of one figure. The analysis puts the gain 1.7 dB to
3.5 dB high, because its gds comes from tables at VDS = VDD/2 for every device. The phase margin
agrees within 1.5 deg at the hot corners that bind it, and the analysis is 4 deg high at tt, where
the Rz-C1 pole and the mirror pole that it leaves out take more of the margin. The gain-based lower
edge of the common-mode range lies low (0.38 V to 0.86 V) because the first stage keeps its gain as
the tail leaves saturation. The supply-current edge icmr_lo_idd_v, 0.95 V at tt, marks where the
tail loses 5 % of its current.

4. Rz at the model's temperature terms
--------------------------------------

ngspice drops the body coefficients of res_xhigh_po (the listed miss ducat:test:xhigh_po_body_tc),
so the sign-off keeps Rz near its 27 C value. The ac testbench was run once outside CI with Rz set
to the model's value at three corners, in a scratch copy of the netlist with the resistor's length
scaled (``signoff sim ... ac --corner C --schematic`` on a configuration under build/scratch). The
figures are listed in the next table.

=======  ==================  ===================  ================  =================
Corner   Rz in the sign-off  Rz by the model      PM, sign-off      PM, model's Rz
=======  ==================  ===================  ================  =================
ff_hot   3419 ohm            2731 ohm             69.3 deg          66.0 deg
fs_hot   3406 ohm            2721 ohm             69.4 deg          66.1 deg
ss_cold  4600 ohm            5418 ohm             91.4 deg          96.8 deg
=======  ==================  ===================  ================  =================

The margin stays above 60 deg at each, so no row of the project's own is added. The lower Rz at
the hot corners takes 3.3 deg of margin.

5. Run time
-----------

``taskset -c 0,1 signoff run signoff/ota_sky130.toml`` took 74 s, of which 73 s were the
testbenches. On one core the decks take about 4 s each to load the SKY130 models, the dc deck 4 s to
7 s a corner (``signoff sim``) and the 40 offset samples under 1 s of simulation each.
