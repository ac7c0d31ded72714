* pair_offset.sp : offset of pair_n at balance, for the mismatch samples
* ============================================================================
*
* The balanced pair of pair.sp alone, with one operating point, so that a
* mismatch sample costs one op.  The pair is the deck's first instance, as in
* pair.sp, so a seed draws the same mismatch in both decks.

.param itail  = 15u
.param vdrain = 2.2
.param rerr   = 1Meg
.param gain   = 1e4

* ----------------------------------------------------------------------------
* Pair under the balancing loop
* ----------------------------------------------------------------------------
Xdut   da  db  ga  gb  s  0  pair_n
Itail  s   0   {itail}
Vdrain dd  0   {vdrain}
Vida   dd  da  0
Vidb   dd  db  0

* Rerr carries IDA - IDB, and Eloop drives Vid against it, split evenly
* about VDD/2.  A residual above 10 pA is only left when the pair cannot
* balance, and the run then exits 1.
Fa     0   err Vida 1
Fb     err 0   Vidb 1
Rerr   err 0   {rerr}
Eloop  vid 0   err 0 {-gain}
Vcm    cm  0   {vdd / 2}
Ega    ga  cm  vid 0 0.5
Egb    cm  gb  vid 0 0.5

.control
set num_threads=1
op
let vid      = v(ga) - v(gb)
let residual = i(vida) - i(vidb)
if abs(residual) > 10p
  echo "Error: pair loop did not balance, IDA - IDB = $&residual A"
  quit 1
end
let vos_mv  = 1e3 * vid
let id_a_ua = 1e6 * i(vida)
let id_b_ua = 1e6 * i(vidb)
print vos_mv id_a_ua id_b_ua
.endc

.end
