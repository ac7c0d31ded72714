* ota_standin.spice : behavioural stand-in of ota and bias_master
* ============================================================================
*
* Two-stage Miller OTA made of controlled sources, for the tests of the OTA
* benches only.  Every figure is set by a global .param that the test's wrapper
* defines before this file:
*
*   sa_gm1, sa_r1, sa_c1    first stage: transconductance, output resistance and capacitance
*   sa_itail                first-stage current limit (slew Itail/Cc)
*   sa_gm6, sa_r2           second stage
*   sa_isrc, sa_isink       second-stage output current limits, sourcing and sinking
*   sa_cc, sa_rz            Miller capacitor and nulling resistor
*   sa_idd                  current into the VDD pin
*   sa_rn                   noise resistor in series with INP (the only noisy element)
*   sa_vos                  input offset
*   sa_cmrr, sa_psrrp, sa_psrrn   rejection ratios, linear
*   sa_vdd0, sa_vcm0        supply and common mode at which those terms vanish
*
* OUT = A (V(INP) - V(INN)) with A = gm1 r1 gm6 r2.  OUT is clamped to the
* rails by diodes.  Node names are not case-sensitive, so the node behind
* Rnoise is inr (as inp it would be INP itself and Rnoise would be shorted).

.subckt bias_master VBIAS VSS
Rbias VBIAS VSS 100k noisy=0
.ends bias_master

.subckt ota INP INN OUT VBIAS VDD VSS
Isupply VDD VSS {sa_idd}
Rload   VBIAS VSS 1G noisy=0
Rnoise  INP inr {sa_rn}
Emid    mid 0 VDD VSS 0.5
Emid0   mid0 mid VSS 0 1

* effective differential input with offset, common-mode and supply terms
Bdiff vd 0 V = V(inr) - V(INN) + sa_vos
+ + (0.5 * (V(inr) + V(INN)) - sa_vcm0) / sa_cmrr
+ + (V(VDD) - sa_vdd0) / sa_psrrp + V(VSS) / sa_psrrn

* first stage, slew-limited, inverting into n1
Bone  n1 mid0 I = sa_itail * tanh(sa_gm1 * V(vd) / sa_itail)
Rone  n1 mid0 {sa_r1} noisy=0
Cone  n1 mid0 {sa_c1}

* compensation
Rz    n1 nz {sa_rz} noisy=0
Cc    nz OUT {sa_cc}

* second stage, inverting, with its own current limits
Btwo  mid0 OUT I = max(-sa_isink, min(sa_isrc, -sa_gm6 * V(n1, mid0)))
Rtwo  OUT mid0 {sa_r2} noisy=0

* rails
Dhigh OUT VDD dclamp
Dlow  VSS OUT dclamp
.model dclamp d is=1e-14 n=1
.ends ota
