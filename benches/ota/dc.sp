* dc.sp : open-loop gain, common-mode range and supply current of ota
* ============================================================================
*
* INN is switched by Vloop between OUT (follower, for idd_ua) and the open-loop
* drive Vcm - Vdm/2 of the lab's DC bench.  Vdm comes from Bdm, which is
* VDD/2 - OUT while Vhold is 1 and Vcen + Vstep Vu + Vweak (VDD/2 - OUT)
* otherwise.  The gain is the slope of OUT against Vdm at each Vcm, read from
* three-point sweeps of Vu whose Vdm steps are far below VDD over the gain.
* Every operating point is closed through Bdm, because open-loop points and a
* clamped servo of high gain converge to false solutions on the PSP schematic.

* Dynamic and true gmin stepping can drive the res_xhigh_po body expression
* out of range on the extracted netlist ("out of range for ^"), which voids
* the run, so an op that Newton alone does not solve goes to source stepping.
.option gminsteps=0

.param iref = 10u
.param cload = 25p

* ----------------------------------------------------------------------------
* OTA and bias
* ----------------------------------------------------------------------------
Vdda   vdda 0    {vdd}
Iref   0    vbias {iref}
Xbias  vbias 0   bias_master
Xota   inp  inn  out vbias vdda 0 ota
Cload  out  0    {cload}

* ----------------------------------------------------------------------------
* Input drive
* ----------------------------------------------------------------------------
Vfrom  cfr  0    {vdd / 2}
Vto    cto  0    {vdd / 2}
Vramp  ramp 0    1
Vw     w    0    0
Vloop  loop 0    1
Vhold  hold 0    1
Vcen   cen  0    0
Vstep  stp  0    0
Vu     u    0    0
Vweak  wk   0    0
Bcm    cm   0    V = V(cfr) + V(w) / V(ramp) * (V(cto) - V(cfr))
Bslp   slp  0    V = V(cen) + V(stp) * V(u) + V(wk) * (0.5 * V(vdda) - V(out))
Bdm    dm   0    V = (1 - V(loop)) * (V(hold) * (0.5 * V(vdda) - V(out)) + (1 - V(hold)) * V(slp))
Binp   inp  0    V = V(cm) + 0.5 * V(dm)
Binn   inn  0    V = V(loop) * V(out) + (1 - V(loop)) * (V(cm) - 0.5 * V(dm))

.control
set num_threads=1

* Every vector that outlives an analysis is made here, before the first
* one, so it lives in the const plot.  An analysis plot is destroyed once
* it has been read.

* settings
let span      = 0.1
let fine      = 0.02
let settle    = 1e-3
let window    = 3e-6
let passes    = 8
let weak      = 1e-4
let alike     = 0.05
let grid_step = 0.15
let grid_half = 9
let steps     = 8
let idd_drop  = 0.05
let reach     = 0.1

* grid results
let grid_size = 2 * grid_half + 1
let grid_vcm  = vector(grid_size)
let grid_ok   = vector(grid_size) * 0
let grid_db   = vector(grid_size) * 0
let grid_idd  = vector(grid_size) * 0
let grid_v0   = vector(grid_size) * 0

* one search, state -1 idle, 0 searching, 1 crossed, 2 no rising
* crossing within +-span, 3 unresolved after all passes
let vcm_now   = 0
let pass      = 0
let first     = 0
let state     = 0
let out_a     = 0
let out_b     = 0
let out_c     = 0
let dm_a      = 0
let dm_b      = 0
let dm_c      = 0
let vdm_here  = 0
let slope     = 0
let v0        = 0
let half_a    = 0
let half_b    = 0
let gain      = 0
let idd_here  = 0

* edges: low gain, high gain, low supply current
let edge_found = vector(3) * 0
let edge_good  = vector(3) * 0
let edge_bad   = vector(3) * 0
let edge_v0    = vector(3) * 0
let edge       = 0
let index      = 0
let ok         = 0
let job        = 0
let jobs       = 0
let mid        = 0
let follow     = 0
let grid_lo    = 0
let grid_hi    = 0
let idd_ua     = 0
let gain_dc_db = 0
let idd_ref    = 0
let icmr_lo_v     = 0
let icmr_hi_v     = 0
let icmr_lo_idd_v = 0

* ----------------------------------------------------------------------------
* Supply current in the follower at VDD/2
* ----------------------------------------------------------------------------
op
let mid    = 0.5 * v(vdda)
let idd_ua = -1e6 * i(vdda)
let follow = v(out) - v(inp)
if abs(follow) gt 0.25
  echo "Error: follower OUT is $&follow V off INP at Vcm = VDD/2"
  quit 1
end
print idd_ua
destroy $curplot

* ----------------------------------------------------------------------------
* Common-mode sweeps in the follower
* ----------------------------------------------------------------------------
* With Vhold at 1 the OTA is a follower that holds OUT near VDD/2, and its
* Vdm is the first Vcen of each grid point.  Two dc sweeps outward from VDD/2
* give all of them, so only two operating points start cold.

alter vloop dc = 0
alter vhold dc = 1
alter vfrom dc = mid
alter vramp dc = grid_half
alter vto dc = mid + grid_step * grid_half
dc vw 0 $&grid_half 1
let index = 0
while index le grid_half
  let grid_v0[grid_half + index] = v(dm)[index]
  let index = index + 1
end
destroy $curplot
alter vto dc = mid - grid_step * grid_half
dc vw 0 $&grid_half 1
let index = 0
while index le grid_half
  let grid_v0[grid_half - index] = v(dm)[index]
  let index = index + 1
end
destroy $curplot

* ----------------------------------------------------------------------------
* Gain searches
* ----------------------------------------------------------------------------
* Jobs 0 to grid_size - 1 take the coarse Vcm grid about VDD/2.  Then each
* edge takes steps bisections between its last good and first bad grid
* point, starting from the Vcen of the last good one.  A pass is a
* three-point sweep of Vu about Vcen.  The weak path keeps OUT off the rails
* for Vcen within about weak VDD of the crossing, and its loop gain of about
* weak times the gain lets Newton converge from a cold start.  The next Vcen
* comes from the slope, or from the Vdm that the weak path reached when OUT
* was off centre.  A search ends when OUT is within settle of VDD/2, moves
* less than fine VDD across the sweep, and the two half-slopes agree within
* alike, which a falsely converged point breaks.  It fails for Vcen beyond
* +-span, a falling slope, or passes sweeps.
alter vhold dc = 0
alter vstep dc = window
alter vweak dc = weak
let jobs = grid_size + 3 * steps
let job  = 0
while job lt jobs

  * Vcm of this job and the first Vcen
  let state = -1
  if job lt grid_size
    let vcm_now = mid + grid_step * (job - grid_half)
    let grid_vcm[job] = vcm_now
    let vdm_here = grid_v0[job]
    let state = 0
  else
    let edge = floor((job - grid_size) / steps)
    if edge_found[edge] gt 0
      let vcm_now = 0.5 * (edge_good[edge] + edge_bad[edge])
      let vdm_here = edge_v0[edge]
      let state = 0
    end
  end
  if state eq 0
    alter vfrom dc = vcm_now
    let pass = 0
  end

  * slope about VDD/2
  while state eq 0
    if pass ge passes
      let state = 3
      break
    end
    if abs(vdm_here) gt span
      let state = 2
      break
    end
    alter vcen dc = vdm_here

    * odd passes sweep downwards, so a retry starts cold from another point
    if pass % 2
      dc vu 1 -1 -1
      let first = 2
    else
      dc vu -1 1 1
      let first = 0
    end
    let out_a    = v(out)[first]
    let out_c    = v(out)[1]
    let out_b    = v(out)[2 - first]
    let dm_a     = v(dm)[first]
    let dm_c     = v(dm)[1]
    let dm_b     = v(dm)[2 - first]
    let idd_here = -i(vdda)[1]
    destroy $curplot
    let pass = pass + 1
    if (abs(out_c - mid) le fine * mid) and (abs(out_b - out_a) lt fine * 2 * mid) and (dm_c - dm_a gt 0) and (dm_b - dm_c gt 0)
      let half_a = (out_c - out_a) / (dm_c - dm_a)
      let half_b = (out_b - out_c) / (dm_b - dm_c)
      if abs(half_b - half_a) le alike * abs(half_a + half_b) / 2
        let slope = (out_b - out_a) / (dm_b - dm_a)
        if slope le 0
          let state = 2
        else
          let v0 = dm_c - (out_c - mid) / slope
          if abs(out_c - mid) le settle
            let gain  = slope
            let state = 1
          else
            let vdm_here = v0
          end
        end
      end
    else
      let vdm_here = dm_c
    end
  end

  * grid record
  if job lt grid_size
    let grid_ok[job] = state eq 1
    if state eq 1
      let grid_db[job]  = db(gain)
      let grid_idd[job] = idd_here
      let grid_v0[job]  = v0
    end
  end

  * reference at VDD/2, which must work
  if job eq grid_half
    if state eq 3
      echo "Error: no rising slope of OUT through VDD/2 with half-slopes alike within $&alike after $&passes sweeps at Vcm = $&vcm_now V"
      quit 1
    end
    if state ne 1
      echo "Error: OUT does not cross VDD/2 on a rising slope for Vdm within +-$&span V at Vcm = $&vcm_now V"
      quit 1
    end
    if gain lt (1 - 2 * reach) * mid / span
      echo "Error: a gain of $&gain cannot take OUT from $&reach to 1 - $&reach of VDD for Vdm within +-$&span V at Vcm = $&vcm_now V"
      quit 1
    end
    let gain_dc_db = db(gain)
    let idd_ref    = idd_here
    print gain_dc_db
  end

  * brackets from the grid: walk out from VDD/2 to the first bad point
  if job eq grid_size - 1
    let index = grid_half - 1
    while index ge 0
      if (grid_ok[index] eq 0) or (grid_db[index] lt gain_dc_db - 3)
        let edge_found[0] = 1
        let edge_good[0]  = grid_vcm[index + 1]
        let edge_v0[0]    = grid_v0[index + 1]
        let edge_bad[0]   = grid_vcm[index]
        break
      end
      let index = index - 1
    end
    let index = grid_half + 1
    while index lt grid_size
      if (grid_ok[index] eq 0) or (grid_db[index] lt gain_dc_db - 3)
        let edge_found[1] = 1
        let edge_good[1]  = grid_vcm[index - 1]
        let edge_v0[1]    = grid_v0[index - 1]
        let edge_bad[1]   = grid_vcm[index]
        break
      end
      let index = index + 1
    end
    let index = grid_half - 1
    while index ge 0
      if (grid_ok[index] eq 0) or (grid_idd[index] lt (1 - idd_drop) * idd_ref)
        let edge_found[2] = 1
        let edge_good[2]  = grid_vcm[index + 1]
        let edge_v0[2]    = grid_v0[index + 1]
        let edge_bad[2]   = grid_vcm[index]
        break
      end
      let index = index - 1
    end
  end

  * bisection step
  if (job ge grid_size) and (state ge 1)
    if edge lt 2
      let ok = (state eq 1) and (db(gain) ge gain_dc_db - 3)
    else
      let ok = (state eq 1) and (idd_here ge (1 - idd_drop) * idd_ref)
    end
    if ok
      let edge_good[edge] = vcm_now
      let edge_v0[edge]   = v0
    else
      let edge_bad[edge] = vcm_now
    end
  end

  let job = job + 1
end

* ----------------------------------------------------------------------------
* Edges
* ----------------------------------------------------------------------------
* An edge that is not inside the grid is not printed, so that the run and
* its other figures stand.
let grid_lo = grid_vcm[0]
let grid_hi = grid_vcm[grid_size - 1]
if edge_found[0]
  let icmr_lo_v = 0.5 * (edge_good[0] + edge_bad[0])
  print icmr_lo_v
else
  echo "Note: gain stays within 3 dB down to Vcm = $&grid_lo V, icmr_lo_v not printed"
end
if edge_found[1]
  let icmr_hi_v = 0.5 * (edge_good[1] + edge_bad[1])
  print icmr_hi_v
else
  echo "Note: gain stays within 3 dB up to Vcm = $&grid_hi V, icmr_hi_v not printed"
end
if edge_found[2]
  let icmr_lo_idd_v = 0.5 * (edge_good[2] + edge_bad[2])
  print icmr_lo_idd_v
else
  echo "Note: supply current stays within $&idd_drop of its value down to Vcm = $&grid_lo V, icmr_lo_idd_v not printed"
end
.endc

.end
