* noise.sp : input-referred noise density of ota as a follower
* ============================================================================
*
* .noise from Vin to OUT of the follower at VDD/2.  The input-referred
* density is OUT's density over the follower's gain, read at 1 kHz and
* 100 kHz.

* Dynamic and true gmin stepping can drive the res_xhigh_po body expression
* out of range on the extracted netlist ("out of range for ^"), which voids
* the run, so an op that Newton alone does not solve goes to source stepping.
.option gminsteps=0

.param iref  = 10u
.param cload = 25p

Vdda   vdda 0    {vdd}
Iref   0    vbias {iref}
Xbias  vbias 0   bias_master
Xota   inp  out  out vbias vdda 0 ota
Cload  out  0    {cload}
Vin    inp  0    dc {vdd / 2} ac 1

.control
set num_threads=1

* operating point
op
let follow = v(out) - v(inp)
if abs(follow) gt 0.25
  echo "Error: follower OUT is $&follow V off INP"
  quit 1
end
destroy $curplot

* 1 kHz, 10 kHz and 100 kHz
let vn_1k_nv   = 0
let vn_100k_nv = 0
let gain_1k    = 0
let gain_100k  = 0
noise v(out) vin dec 1 1k 100k
setplot previous
if (abs(frequency[0] / 1k - 1) gt 1e-9) or (abs(frequency[2] / 100k - 1) gt 1e-9)
  echo "Error: noise points are not at 1 kHz and 100 kHz"
  quit 1
end
let vn_1k_nv   = 1e9 * inoise_spectrum[0]
let vn_100k_nv = 1e9 * inoise_spectrum[2]
let gain_1k    = onoise_spectrum[0] / inoise_spectrum[0]
let gain_100k  = onoise_spectrum[2] / inoise_spectrum[2]

* The follower's gain must be near one at both points, or the loop is not
* working and the input referral is meaningless.
if (abs(gain_1k - 1) gt 0.1) or (abs(gain_100k - 1) gt 0.1)
  echo "Error: follower gain is $&gain_1k at 1 kHz and $&gain_100k at 100 kHz, not near 1"
  quit 1
end
print vn_1k_nv vn_100k_nv
.endc

.end
