* cmrr.sp : common-mode rejection of ota at 10 Hz
* ============================================================================
*
* Feedback form of Lab 5, section 3.4, Figures 18 and 19: one AC source Vc
* drives INP and a second, equal one sits between OUT and INN, so the
* follower holds Vd = -V(OUT) and V(OUT) = Ac / (1 + Ad) Vc.  cmrr_db is
* 20 log |Vc / V(OUT)|, the lab's equation (14).  The deck exits with an
* error unless OUT sits within vdc_max of INP at DC.

.param vcm  = 1.65
.param iref = 10u
.param cl   = 25p

Vdd   vdda  0     {vdd}
Iref  0     vb    {iref}
Xb    vb    0     bias_master
Vcp   inp   0     dc {vcm} ac 1
Xota  inp   inn   out   vb vdda 0 ota
Vcn   inn   out   dc 0 ac 1
Cl    out   0     {cl}

.control
set num_threads=1
let vdc_max = 0.1

* operating point
op
let offset = v(out) - v(inp)
if abs(offset) > vdc_max
  echo "Error: follower output is $&offset V off its input at DC"
  quit 1
end

ac lin 1 10 10
let cmrr_db = db(1 / v(out))
print cmrr_db
.endc

.end
