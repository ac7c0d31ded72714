* miller_level1.sp : two-stage Miller OTA on level-1 models
* ============================================================================
*
* Test fixture for the square-law analysis, never a cell.  The parameters
* come from a design file through the .param lines that
* tests/test_miller_level1.py writes (kn to isink, w_ and l_ of each role in
* um).  The models carry no capacitance (no tox, cgso, cgdo, cj), so the
* only capacitors are Cc and CL, C1 = 0 and p2 = gm6 / CL holds.  M8 and M9
* are the bias masters of M5 and M7, fed by the bench's ideal sources at nb5
* and nb7.

.model nmos_l1 nmos level=1 kp={kn} vto={vtn}  lambda={lambda_n}
.model pmos_l1 pmos level=1 kp={kp} vto={-vtp} lambda={lambda_p}

.subckt ota_level1 inp inm out vdd vss nb5 nb7

* first stage
M1 x1   inm x1s  vss nmos_l1 w={w_pair*1u}   l={l_pair*1u}
M2 x    inp x1s  vss nmos_l1 w={w_pair*1u}   l={l_pair*1u}
M3 x1   x1  vdd  vdd pmos_l1 w={w_load*1u}   l={l_load*1u}
M4 x    x1  vdd  vdd pmos_l1 w={w_load*1u}   l={l_load*1u}
M5 x1s  nb5 vss  vss nmos_l1 w={w_tail*1u}   l={l_tail*1u}

* second stage
M6 out  x   vdd  vdd pmos_l1 w={w_driver*1u} l={l_driver*1u}
M7 out  nb7 vss  vss nmos_l1 w={w_sink*1u}   l={l_sink*1u}

* compensation
* Rz = 0 is a 0 V source, because ngspice raises a zero resistor to 1e-12
* ohm, whose conductance swamps the gds terms and loses the DC gain.
Cc x    cz  {cc}
.if (rz == 0)
Vz cz   out 0
.else
Rz cz   out {rz}
.endif

* bias masters
M8 nb5  nb5 vss  vss nmos_l1 w={w_tail*1u}   l={l_tail*1u}
M9 nb7  nb7 vss  vss nmos_l1 w={w_sink*1u}   l={l_sink*1u}
.ends
