* ac.sp : open-loop gain, unity-gain frequency and phase margin of ota
* ============================================================================
*
* Two benches at Vcm = 1.65 V with 25 pF at OUT, each OTA with a bias master
* and a 10 uA reference of its own, so no AC signal passes between copies.
*
* In the LC-feedback bench (Lab 5, section 3.2, Figure 9) L = 1 GH and
* C = 1 F close the loop at DC, which sets the operating point, and from 1 Hz
* up feed back less than 3e-11 of OUT to INN.  Gain is read at the pins as
* V(OUT) / (V(INP) - V(INN)).
*
* The follower bench breaks the loop between OUT and INN with a Middlebrook
* probe.  Copy V takes a 1 V series injection and copy I a 1 A shunt
* injection, and T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -V(out) / V(inn)
* and Ti = I(into OUT) / I(into INN).  Ti is kept as its two currents, so an
* input that takes no current gives T = Tv and not a division by zero.
*
* Both unity crossings are interpolated between sweep points 2.3 % apart.
* The deck exits with an error unless every OUT sits within vdc_max of its
* INP at DC, or when a gain never falls through 0 dB in the sweep.
* The figures are also written to ac_figures.txt for benches/ota/gbw_ratio.py.

* Dynamic and true gmin stepping can drive the res_xhigh_po body expression
* out of range on the extracted netlist ("out of range for ^"), which voids
* the run, so an op that Newton alone does not solve goes to source stepping.
.option gminsteps=0

.param vcm  = 1.65
.param iref = 10u
.param cl   = 25p

Vdd   vdda  0     {vdd}

* ----------------------------------------------------------------------------
* LC-feedback bench
* ----------------------------------------------------------------------------
Iref1 0     vb1   {iref}
Xb1   vb1   0     bias_master
Vin1  inp1  0     dc {vcm} ac 1
Xota1 inp1  inn1  out1  vb1 vdda 0 ota
Lfb1  out1  inn1  1G
Cfb1  inn1  0     1
Cl1   out1  0     {cl}

* ----------------------------------------------------------------------------
* Follower, voltage injection
* ----------------------------------------------------------------------------
Iref2 0     vb2   {iref}
Xb2   vb2   0     bias_master
Vcm2  inp2  0     {vcm}
Xota2 inp2  inn2  out2  vb2 vdda 0 ota
Vinj2 inn2  out2  dc 0 ac 1
Cl2   out2  0     {cl}

* ----------------------------------------------------------------------------
* Follower, current injection
* ----------------------------------------------------------------------------
* Vret3 passes the current into OUT and Vfwd3 the current into INN.
Iref3 0     vb3   {iref}
Xb3   vb3   0     bias_master
Vcm3  inp3  0     {vcm}
Xota3 inp3  inn3  out3  vb3 vdda 0 ota
Iinj3 0     x3    dc 0 ac 1
Vret3 x3    out3  0
Vfwd3 x3    inn3  0
Cl3   out3  0     {cl}

.control
set num_threads=1
let vdc_max = 0.1

* operating point
op
let offset_lc = v(out1) - v(inp1)
let offset_v  = v(out2) - v(inp2)
let offset_i  = v(out3) - v(inp3)
if abs(offset_lc) > vdc_max
  echo "Error: LC-feedback bench output is $&offset_lc V off its input at DC"
  quit 1
end
if abs(offset_v) > vdc_max
  echo "Error: follower with the voltage probe is $&offset_v V off its input at DC"
  quit 1
end
if abs(offset_i) > vdc_max
  echo "Error: follower with the current probe is $&offset_i V off its input at DC"
  quit 1
end

ac dec 100 1 1G

* open-loop gain
let gain       = v(out1) / (v(inp1) - v(inn1))
let gain_mag   = db(gain)
let gain_phase = 180 / pi * cph(gain)

* loop gain at the probe
let tv         = -v(out2) / v(inn2)
let iret       = i(vret3)
let ifwd       = i(vfwd3)
let loop       = (tv * iret - ifwd) / (tv * ifwd + iret + 2 * ifwd)
let loop_mag   = db(loop)
let loop_phase = 180 / pi * cph(loop)

* crossings
* The measures write to /dev/null, so that only the figures below are printed
* under a name.
let lc_gain  = 0
let lc_ugf   = 0
let lc_phase = 0
let pr_ugf   = 0
let pr_phase = 0
meas ac lc_gain find gain_mag at=1 > /dev/null
meas ac lc_ugf when gain_mag=0 fall=1 > /dev/null
meas ac pr_ugf when loop_mag=0 fall=1 > /dev/null

if lc_gain <= 0
  echo "Error: open-loop gain at 1 Hz is not above 0 dB"
  quit 1
end
if lc_ugf <= 0
  echo "Error: open-loop gain does not fall through 0 dB below 1 GHz"
  quit 1
end
if pr_ugf <= 0
  echo "Error: loop gain at the probe does not fall through 0 dB below 1 GHz"
  quit 1
end

meas ac lc_phase find gain_phase at=lc_ugf > /dev/null
meas ac pr_phase find loop_phase at=pr_ugf > /dev/null

let gain_db      = lc_gain
let ugf_hz       = lc_ugf
let pm_deg       = 180 + lc_phase
let ugf_probe_hz = pr_ugf
let pm_probe_deg = 180 + pr_phase
let ugf_ratio    = ugf_probe_hz / ugf_hz

print gain_db ugf_hz pm_deg ugf_probe_hz pm_probe_deg ugf_ratio
print gain_db ugf_hz pm_deg ugf_probe_hz pm_probe_deg ugf_ratio > ac_figures.txt
.endc

.end
