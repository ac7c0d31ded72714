* mirror_ratio.sp : ratio error of the test mirrors, for the mismatch samples
* ============================================================================
*
* The first copy of each mirror in mirror.sp, outputs held at the reference
* voltage, with one operating point.  The mirrors are the deck's first two
* instances in the order of mirror.sp, so a seed draws the same mismatch in
* both decks.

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

.control
set num_threads=1
op
let n_d1_err_pct = 100 * (i(vmn1) / (1.5 * 10u) - 1)
let n_d2_err_pct = 100 * (i(vmn2) / (4.5 * 10u) - 1)
let p_d1_err_pct = 100 * (i(vmp1) / (1.0 * 10u) - 1)
print n_d1_err_pct n_d2_err_pct p_d1_err_pct
.endc

.end
