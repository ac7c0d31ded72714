* cmrr.sp : common-mode rejection of ota at 10 Hz
* ============================================================================
*
* Feedback form of Lab 5, section 3.4, Figures 18 and 19: one AC source Vc
* drives INP and a second, equal one sits between OUT and INN, so the
* follower holds Vd = -V(OUT) and V(OUT) = Ac / (1 + Ad) Vc.  cmrr_db is
* 20 log |Vc / V(OUT)|, the lab's equation (14).  The deck exits with an
* error unless OUT sits within vdc_max of INP at DC, and unless a copy in the
* LC-feedback bench of ac.sp has at least gain_min_db of open-loop gain at
* 10 Hz, where (14) holds to 1 %.

* Dynamic and true gmin stepping can drive the res_xhigh_po body expression
* out of range on the extracted netlist ("out of range for ^"), which voids
* the run, so an op that Newton alone does not solve goes to source stepping.
.option gminsteps=0

.param vcm  = 1.65
.param iref = 10u
.param cl   = 25p

Vdd   vdda  0     {vdd}

* ----------------------------------------------------------------------------
* Feedback form
* ----------------------------------------------------------------------------
Iref  0     vb    {iref}
Xb    vb    0     bias_master
Vcp   inp   0     dc {vcm} ac 1
Xota  inp   inn   out   vb vdda 0 ota
Vcn   inn   out   dc 0 ac 1
Cl    out   0     {cl}

* ----------------------------------------------------------------------------
* Open-loop copy for the gain check
* ----------------------------------------------------------------------------
Irefg 0     vbg   {iref}
Xbg   vbg   0     bias_master
Ving  inpg  0     dc {vcm} ac 1
Xotag inpg  inng  outg  vbg vdda 0 ota
Lfbg  outg  inng  1G
Cfbg  inng  0     1
Clg   outg  0     {cl}

.control
set num_threads=1
let vdc_max = 0.1
let gain_min_db = 40

* operating point
op
let offset = v(out) - v(inp)
if abs(offset) > vdc_max
  echo "Error: follower output is $&offset V off its input at DC"
  quit 1
end

ac lin 1 10 10
let gain_check = db(v(outg) / (v(inpg) - v(inng)))
if gain_check < gain_min_db
  echo "Error: open-loop gain at 10 Hz is $&gain_check dB, below $&gain_min_db dB"
  quit 1
end
let cmrr_db = db(1 / v(out))
print cmrr_db
.endc

.end
