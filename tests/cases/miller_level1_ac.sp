* miller_level1_ac.sp : open-loop response of ota_level1, LC feedback
* ============================================================================
*
* The bench of Lab 5 (section 3.2, Figure 9).  Lfb closes the loop from OUT
* to the inverting input at DC, so OUT sits at vcm, and Cfb holds that input
* at AC ground above 1/(2 pi sqrt(Lfb Cfb)) = 5 uHz, so the AC response is
* open-loop.  At 1 Hz, Lfb loads OUT with 6.3 Gohm against about 150 kohm.
*
* The masters' currents are trimmed over four further operating points
* until M5 and M7 carry itail and isink exactly, because each master's VDS
* is its VGS while M5 and M7 see other VDS, and lambda alone would shift
* them by about 1 %.

.csparam itail = {itail}
.csparam isink = {isink}

Vdd   vdd  0  {vdd}
Vss   vss  0  {vss}
Vinp  inp  0  dc {vcm} ac 1
Ib5   vdd  nb5  {itail}
Ib7   vdd  nb7  {isink}
Xota  inp  inm  out  vdd  vss  nb5  nb7  ota_level1
CL    out  vss  {cl}
Lfb   out  inm  1G
Cfb   inm  vss  1

* Level-1 devices in cut-off carry no conductance, so the first Newton step
* starts near the operating point to avoid a singular matrix.
.nodeset v(out)={vcm} v(inm)={vcm}

.control
set num_threads=1
set numdgt=12

* bias at the design file's currents
op
repeat 4
  let trim5 = @ib5[dc] * itail / @m.xota.m5[id]
  let trim7 = @ib7[dc] * isink / @m.xota.m7[id]
  alter ib5 dc = trim5
  alter ib7 dc = trim7
  op
end
let i5_error = @m.xota.m5[id] / itail - 1
let i7_error = @m.xota.m7[id] / isink - 1
if abs(i5_error) > 1e-6 or abs(i7_error) > 1e-6
  echo "Error: bias trim left M5 off by $&i5_error and M7 off by $&i7_error"
  quit 1
end
let i5_ua    = 1e6 * @m.xota.m5[id]
let i7_ua    = 1e6 * @m.xota.m7[id]
let ib5_a    = @ib5[dc]
let ib7_a    = @ib7[dc]
let vinm_v   = v(inm)
let vout_v   = v(out)
print i5_ua i7_ua ib5_a ib7_a vinm_v vout_v

* open-loop response
ac dec 200 0.1 1G
let phase = 180 / pi * cph(v(out))
meas ac gain_1hz find vdb(out) at=1
meas ac ugf when vdb(out)=0
meas ac phase_ugf find phase at=ugf
let gain_db = gain_1hz
let ugf_hz  = ugf
let pm_deg  = 180 + phase_ugf
print gain_db ugf_hz pm_deg
.endc
