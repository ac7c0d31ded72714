* ota_standin_window.spice : common-mode window about the behavioural stand-in
* ============================================================================
*
* Wraps ota_core, which is ota of ota_standin.spice renamed by the test.  The
* differential input is scaled by w(Vcm), so the gain is A w(Vcm), and the
* supply current is held to sa_idd / (1 + exp((sw_idd_lo - Vcm) / sw_slope))
* by taking current back out of VDD.
*
*   w(Vcm) = 1 / ((1 + exp((sw_lo - Vcm) / sw_slope)) (1 + exp((Vcm - sw_hi) / sw_slope)))

.subckt ota INP INN OUT VBIAS VDD VSS
Xcore  inw  innw OUT VBIAS VDD VSS ota_core
Bcm    vc   0    V = 0.5 * (V(INP) + V(INN))
Bwin   w    0    V = 1 / ((1 + exp((sw_lo - V(vc)) / sw_slope)) * (1 + exp((V(vc) - sw_hi) / sw_slope)))
Binw   inw  0    V = V(vc) + 0.5 * V(w) * (V(INP) - V(INN))
Binnw  innw 0    V = V(vc) - 0.5 * V(w) * (V(INP) - V(INN))
Bidd   VSS  VDD  I = sa_idd / (1 + exp((V(vc) - sw_idd_lo) / sw_slope))
.ends ota
