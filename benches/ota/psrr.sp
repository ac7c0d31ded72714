* psrr.sp : supply rejection of ota at 10 Hz, VDD and VSS
* ============================================================================
*
* Feedback form of Lab 5, section 3.5, Figures 21, 22 and 24: the follower
* with INP at AC ground and a 1 V AC source in one supply, so that
* V(OUT) = Add / (1 + Ad) Vdd.  psrr_p_db is 20 log |Vdd / V(OUT)| with the
* source in VDD (equation 20), psrr_n_db the same with the source in VSS
* (equation 21), on two copies.  The bias master sits on the OTA's VSS, and
* the 10 uA reference is an ideal source.  The deck exits with an error
* unless each OUT sits within vdc_max of INP at DC, and unless a copy in the
* LC-feedback bench of ac.sp has at least gain_min_db of open-loop gain at
* 10 Hz, where (20) and (21) hold to 1 %.

* Dynamic and true gmin stepping can drive the res_xhigh_po body expression
* out of range on the extracted netlist ("out of range for ^"), which voids
* the run, so an op that Newton alone does not solve goes to source stepping.
.option gminsteps=0

.param vcm  = 1.65
.param iref = 10u
.param cl   = 25p

* ----------------------------------------------------------------------------
* Source in VDD
* ----------------------------------------------------------------------------
Vddp  vddp  0     dc {vdd} ac 1
Irefp 0     vbp   {iref}
Xbp   vbp   0     bias_master
Vcmp  inpp  0     {vcm}
Xotap inpp  outp  outp  vbp vddp 0 ota
Clp   outp  0     {cl}

* ----------------------------------------------------------------------------
* Source in VSS
* ----------------------------------------------------------------------------
Vddn  vddn  0     {vdd}
Vssn  vssn  0     dc 0 ac 1
Irefn 0     vbn   {iref}
Xbn   vbn   vssn  bias_master
Vcmn  inpn  0     {vcm}
Xotan inpn  outn  outn  vbn vddn vssn ota
Cln   outn  0     {cl}

* ----------------------------------------------------------------------------
* Open-loop copy for the gain check
* ----------------------------------------------------------------------------
Vddg  vddg  0     {vdd}
Irefg 0     vbg   {iref}
Xbg   vbg   0     bias_master
Ving  inpg  0     dc {vcm} ac 1
Xotag inpg  inng  outg  vbg vddg 0 ota
Lfbg  outg  inng  1G
Cfbg  inng  0     1
Clg   outg  0     {cl}

.control
set num_threads=1
let vdc_max = 0.1
let gain_min_db = 40

* operating point
op
let offset_p = v(outp) - v(inpp)
let offset_n = v(outn) - v(inpn)
if abs(offset_p) > vdc_max
  echo "Error: follower with the VDD source is $&offset_p V off its input at DC"
  quit 1
end
if abs(offset_n) > vdc_max
  echo "Error: follower with the VSS source is $&offset_n V off its input at DC"
  quit 1
end

ac lin 1 10 10
let gain_check = db(v(outg) / (v(inpg) - v(inng)))
if gain_check < gain_min_db
  echo "Error: open-loop gain at 10 Hz is $&gain_check dB, below $&gain_min_db dB"
  quit 1
end
let psrr_p_db = db(1 / v(outp))
let psrr_n_db = db(1 / v(outn))
print psrr_p_db psrr_n_db
.endc

.end
