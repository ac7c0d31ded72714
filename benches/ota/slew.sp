* slew.sp : rising and falling slew rate of ota as a follower
* ============================================================================
*
* INP steps from vlow to vhigh at 1 us and back at 7 us, with 1 ns edges.
* Each output edge is timed from 10 % to 90 % of its own swing, between the
* levels that OUT holds just before the edge and at the end of the settling
* time, and the rate is 80 % of the swing over that time.

* Dynamic and true gmin stepping can drive the res_xhigh_po body expression
* out of range on the extracted netlist ("out of range for ^"), which voids
* the run, so an op that Newton alone does not solve goes to source stepping.
.option gminsteps=0

.param iref   = 10u
.param cload  = 25p
.param vlow   = 1.5
.param vhigh  = 2.5

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
Vdda   vdda 0    {vdd}
Iref   0    vbias {iref}
Xbias  vbias 0   bias_master
Xota   inp  out  out vbias vdda 0 ota
Cload  out  0    {cload}
Vin    inp  0    pulse({vlow} {vhigh} 1u 1n 1n 5.999u 1)

.control
set num_threads=1

* The maximum step of 5 ns bounds the run to at least 2600 steps and puts
* over 100 points on an edge of 1 V/us.
tran 5n 13u 0 5n

* settled levels: before each edge and at the end
meas tran low_start  find v(out) at=1u > /dev/null
meas tran high_level find v(out) at=7u > /dev/null
meas tran low_end    find v(out) at=13u > /dev/null
let swing_rise = high_level - low_start
let swing_fall = high_level - low_end
if (swing_rise lt 0.9) or (swing_rise gt 1.1) or (swing_fall lt 0.9) or (swing_fall gt 1.1)
  echo "Error: follower swings of $&swing_rise V rising and $&swing_fall V falling are not the 1 V input step"
  quit 1
end

* rising edge
let rise_10 = low_start + 0.1 * swing_rise
let rise_90 = low_start + 0.9 * swing_rise
meas tran t_rise_10 when v(out)=$&rise_10 rise=1 td=1u > /dev/null
meas tran t_rise_90 when v(out)=$&rise_90 rise=1 td=1u > /dev/null

* falling edge
let fall_90 = low_end + 0.9 * swing_fall
let fall_10 = low_end + 0.1 * swing_fall
meas tran t_fall_90 when v(out)=$&fall_90 fall=1 td=7u > /dev/null
meas tran t_fall_10 when v(out)=$&fall_10 fall=1 td=7u > /dev/null

let sr_rise_vus = 0.8e-6 * swing_rise / (t_rise_90 - t_rise_10)
let sr_fall_vus = 0.8e-6 * swing_fall / (t_fall_10 - t_fall_90)
print sr_rise_vus sr_fall_vus
.endc

.end
