* offset.sp : input offset of ota as a follower, for the mismatch samples
* ============================================================================
*
* One follower at VDD/2 and one operating point, so that a mismatch sample
* costs one op.  vos_mv is V(OUT) - V(INP), positive when OUT sits above INP.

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
Vin    inp  0    {vdd / 2}

.control
set num_threads=1
op
let vos_mv = 1e3 * (v(out) - v(inp))

* A follower more than 250 mV off its input has railed or lost its loop.
if abs(vos_mv) gt 250
  echo "Error: follower OUT is $&vos_mv mV off INP"
  quit 1
end
print vos_mv
.endc

.end
