* dc.sp : open-loop gain, common-mode range and supply current of ota
* ============================================================================
*
* INN is switched by Vloop between OUT (follower, for idd_ua) and the open-loop
* drive Vcm - Vdm/2 of the lab's DC bench.  At each Vcm a servo first finds
* the Vdm that holds OUT at VDD/2 in one operating point.  Vctl then opens it,
* and Vdm = Vcen + Vwid * Vu with Vcen at that Vdm, so a three-point dc sweep
* of Vu gives the gain over a window far below VDD over the gain (alter takes
* an expression, while a dc command line would round its bounds to six digits).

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
Vcm    cm   0    {vdd / 2}
Vcen   cen  0    0
Vwid   wid  0    0
Vu     u    0    0
Vloop  loop 0    1
Vctl   ctl  0    0
Vspan  spn  0    0.1
Bsrv   srv  0    V = max(-V(spn), min(V(spn), 100 * (0.5 * V(vdda) - V(out))))
Bdm    dm   0    V = V(ctl) * V(srv) + (1 - V(ctl)) * (V(cen) + V(wid) * V(u))
Binp   inp  0    V = V(cm) + 0.5 * V(dm)
Binn   inn  0    V = V(loop) * V(out) + (1 - V(loop)) * (V(cm) - 0.5 * V(dm))

.control
set num_threads=1

* Every vector that outlives an analysis is made here, before the first
* one, so it lives in the const plot.  An analysis plot is destroyed once
* it has been read.

* settings
let span      = 0.1
let passes    = 4
let fine      = 0.02
let settle    = 1e-3
let window    = 1e-6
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

* one search, state -1 idle, 0 searching, 1 crossed, 2 no rising
* crossing, 3 unresolved after all passes
let vcm_now   = 0
let lo        = 0
let pass      = 0
let state     = 0
let out_a     = 0
let out_b     = 0
let out_c     = 0
let gain      = 0
let idd_here  = 0
let vdm_here  = 0

* edges: low gain, high gain, low supply current
let edge_found = vector(3) * 0
let edge_good  = vector(3) * 0
let edge_bad   = vector(3) * 0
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
* Open-loop searches
* ----------------------------------------------------------------------------
* Jobs 0 to grid_size - 1 take the coarse Vcm grid about VDD/2.  Then each
* edge takes steps bisections between its last good and first bad grid
* point.  A search holds OUT at VDD/2 with the servo (limited to +-span of
* Vdm), which fails when OUT stays more than settle from VDD/2.  Then the
* servo is opened and Vdm swept over +-window about the held value; the window
* shrinks tenfold, at most passes times, until OUT moves less than fine * VDD
* between points, and the slope is the gain.  ngspice may need its transient
* op for the open-loop point, so the middle point must land back on VDD/2.
alter vloop dc = 0
let jobs = grid_size + 3 * steps
let job  = 0
while job lt jobs

  * Vcm of this job
  let state = -1
  if job lt grid_size
    let vcm_now = mid + grid_step * (job - grid_half)
    let grid_vcm[job] = vcm_now
    let state = 0
  else
    let edge = floor((job - grid_size) / steps)
    if edge_found[edge] gt 0
      let vcm_now = 0.5 * (edge_good[edge] + edge_bad[edge])
      let state = 0
    end
  end

  * held crossing
  if state eq 0
    alter vcm dc = vcm_now
    alter vctl dc = 1
    op
    let vdm_here = v(dm)
    let idd_here = -i(vdda)
    if abs(v(out) - mid) gt settle
      let state = 2
    end
    destroy $curplot
    alter vctl dc = 0
    alter vcen dc = vdm_here
    let lo   = window
    let pass = 0
  end

  * slope about it
  while state eq 0
    if pass ge passes
      let state = 3
      break
    end
    alter vwid dc = lo
    dc vu -1 1 1
    let out_a = v(out)[0]
    let out_b = v(out)[2]
    let out_c = v(out)[1]
    if abs(out_c - mid) gt fine * mid
      let state = 3
      break
    end
    if out_b - out_a le 0
      let state = 2
    else
      if out_b - out_a lt fine * 2 * mid
        let gain  = (out_b - out_a) / (2 * lo)
        let state = 1
      else
        let lo = lo / 10
      end
    end
    destroy $curplot
    let pass = pass + 1
  end

  * grid record
  if job lt grid_size
    let grid_ok[job] = state eq 1
    if state eq 1
      let grid_db[job]  = db(gain)
      let grid_idd[job] = idd_here
    end
  end

  * reference at VDD/2, which must work
  if job eq grid_half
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
