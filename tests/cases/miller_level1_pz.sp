* miller_level1_pz.sp : poles and zero of ota_level1, open loop
* ============================================================================
*
* The LC feedback of miller_level1_ac.sp adds poles near 5 uHz that stall
* the pole search, so this bench holds the inverting input with a source at
* vinm and the masters at ib5 and ib7, all three as the AC bench found them
* (written by tests/test_miller_level1.py).  The circuit then holds
* two capacitors, so the search returns p1, p2 and the zero.

.csparam vcm = {vcm}

Vdd   vdd  0  {vdd}
Vss   vss  0  {vss}
Vinp  inp  0  dc {vcm} ac 1
Vinm  inm  0  {vinm}
Ib5   vdd  nb5  {ib5}
Ib7   vdd  nb7  {ib7}
Xota  inp  inm  out  vdd  vss  nb5  nb7  ota_level1
CL    out  vss  {cl}

.nodeset v(out)={vcm}

.control
set num_threads=1
set numdgt=12

* open-loop operating point
op
let vout_error = v(out) - vcm
if abs(vout_error) > 10m
  echo "Error: OUT lies $&vout_error V off vcm in open loop"
  quit 1
end
let vout_v = v(out)
print vout_v

pz inp 0 out 0 vol pz
print all
.endc
