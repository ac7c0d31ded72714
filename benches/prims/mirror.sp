* mirror.sp : ratio error of the primitive test mirrors
* ============================================================================
*
* 10 uA enters each reference.  In the first copy of each mirror every output
* is held at its reference's voltage by a unity-gain VCVS, so the ratio is set
* by unit counts alone: mirror_n D1 15 uA and D2 45 uA (2:3:9), mirror_p D1
* 10 uA (1:1).  The second copy holds the outputs at mid-supply instead, which
* adds the error of the finite output resistance.  A second operating point
* with 1% more reference current gives each reference's gm/ID.

.param iref = 10u

Vdd vdd 0 {vdd}

* n mirror, outputs at the reference voltage
Irefn vdd gn {iref}
Xn dn1 dn2 gn 0 0 mirror_n
En1 hn1 0 gn 0 1
Vmn1 hn1 dn1 0
En2 hn2 0 gn 0 1
Vmn2 hn2 dn2 0

* p mirror, output at the reference voltage
Irefp gp 0 {iref}
Xp dp1 gp vdd vdd mirror_p
Ep1 hp1 0 gp 0 1
Vmp1 dp1 hp1 0

* both mirrors, outputs at mid-supply
Irefnm vdd gnm {iref}
Xnm dnm1 dnm2 gnm 0 0 mirror_n
Vmnm1 mid dnm1 0
Vmnm2 mid dnm2 0
Irefpm gpm 0 {iref}
Xpm dpm1 gpm vdd vdd mirror_p
Vmpm1 dpm1 mid 0
Vmid mid 0 {vdd / 2}

.control
set num_threads=1
op
let n_d1_err_pct = 100 * (i(vmn1) / (1.5 * 10u) - 1)
let n_d2_err_pct = 100 * (i(vmn2) / (4.5 * 10u) - 1)
let p_d1_err_pct = 100 * (i(vmp1) / (1.0 * 10u) - 1)
let n_d1_mid_err_pct = 100 * (i(vmnm1) / (1.5 * 10u) - 1)
let n_d2_mid_err_pct = 100 * (i(vmnm2) / (4.5 * 10u) - 1)
let p_d1_mid_err_pct = 100 * (i(vmpm1) / (1.0 * 10u) - 1)
let n_vgs_v = v(gn)
let p_vsg_v = v(vdd) - v(gp)
print n_d1_err_pct n_d2_err_pct p_d1_err_pct
print n_d1_mid_err_pct n_d2_mid_err_pct p_d1_mid_err_pct
print n_vgs_v p_vsg_v

* gm/ID of each reference from a 1% step of its current
alter irefn dc = 10.1u
alter irefp dc = 10.1u
op
let n_gm_id = 0.01 / (v(gn) - op1.n_vgs_v)
let p_gm_id = 0.01 / (v(vdd) - v(gp) - op1.p_vsg_v)
print n_gm_id p_gm_id
.endc

.end
