* gmid.sp : gm/ID, capacitance and noise of one MOS device over VGS
* ============================================================================
*
* The including deck supplies the models, .temp, .param vdd, .param pol
* (1 for NMOS, -1 for PMOS), .param w_um and a subcircuit dut (d g s b)
* holding the device at its W and L. Source and body are at 0 V, the drain
* at pol*vdd/2 and the gate at pol*VGS, so a PMOS is swept by |VGS| and
* |VDS|. Copy a takes the gate excitation, copy b the drain excitation.
*
* One line per VGS point:
*   point vgs id_w gm_id gds_id cgg_w cdd_w vn
* in V, A/um, 1/V, 1/V, F/um, F/um and V/sqrt(Hz). The small-signal figures
* are read at the terminals at 1 kHz, and vn is the inoise_spectrum of .noise
* at 100 kHz with the gate source as input, for the whole device of w_um.
*
* Points below ID/W = 1e-10 A/um are left out, because leakage rules there
* (gm can turn negative) and the gate-drain overlap carries more signal than
* gm at 100 kHz. The sweep ends at the first point below gm/ID = 2.5 1/V
* once gm/ID has passed 10 1/V.

.param vds={vdd/2}

* copy a: gate excited, drain current sensed for .noise
Vga  gxa 0   dc 0 ac 1
Ega  gpa 0   gxa 0 {pol}
Viga gpa ga  0
Vda  dxa 0   dc {vds}
Eda  dpa 0   dxa 0 {pol}
Vida dpa da  0
Xa   da  ga  0 0 dut
Hout out 0   Vida 1

* copy b: drain excited
Vgb  gxb 0   dc 0
Egb  gpb 0   gxb 0 {pol}
Vigb gpb gb  0
Vdb  dxb 0   dc {vds} ac 1
Edb  dpb 0   dxb 0 {pol}
Vidb dpb db  0
Xb   db  gb  0 0 dut

* The width and the supply reach the control block as node voltages.
Vwidth  width  0 {w_um}
Vsupply supply 0 {vdd}

.control
set num_threads=1
let vgs_start  = 0.1
let vgs_step   = 0.025
let gm_id_end  = 2.5
let id_w_floor = 1e-10
let gm_id_peak = 0
let omega      = 2*pi*1e3
let k          = 0
let done       = 0

* width, supply and |VDS| from a first op
op
let w_um   = v(width)
let supply = v(supply)
let vds    = abs(v(dxa))
set bench = "$&w_um $&supply $&vds"
destroy all
let bench = vector(3)
compose bench values $bench
let w_um     = bench[0]
let vgs_stop = bench[1]
let vds      = bench[2]
if (w_um > 0) & (vgs_stop > 0) & (vds > 0)
  echo "bench w_um $&w_um vdd $&vgs_stop vds $&vds"
else
  echo "Error: bench figures w_um, vdd, vds = $bench"
  quit 1
end

while k < 1000
  let vgs = vgs_start + k*vgs_step
  if vgs > vgs_stop + 1e-9
    break
  end
  alter vga dc = $&vgs
  alter vgb dc = $&vgs

  * bias
  op
  let id = i(vida)*v(da)/abs(v(da))
  set id = "$&id"

  * small signal at 1 kHz
  ac lin 1 1k 1k
  let gm  = real(i(vida)/v(ga))
  let gds = real(i(vidb)/v(db))
  let cgg = imag(i(viga)/v(ga))/omega
  let cdd = imag(i(vidb)/v(db))/omega
  set small = "$&gm $&gds $&cgg $&cdd"

  * gate-referred noise at 100 kHz
  noise v(out) vga lin 1 100k 100k
  let vn = inoise_spectrum
  set vn = "$&vn"
  destroy all

  * A figure that fails to parse stays at -1 and stops the run below.
  let id      = -1
  let vn      = -1
  let figures = -1*unitvec(4)
  let id      = $id
  let vn      = $vn
  compose figures values $small
  let gm  = figures[0]
  let gds = figures[1]
  let cgg = figures[2]
  let cdd = figures[3]
  let k   = k + 1
  if id < id_w_floor*w_um
    continue
  end
  if (id > 0) & (gm > 0) & (gds > 0) & (cgg > 0) & (cdd > 0) & (vn > 0)
    let id_w   = id/w_um
    let gm_id  = gm/id
    let gds_id = gds/id
    let cgg_w  = cgg/w_um
    let cdd_w  = cdd/w_um
    echo "point $&vgs $&id_w $&gm_id $&gds_id $&cgg_w $&cdd_w $&vn"
  else
    echo "Error: at VGS = $&vgs: id $id, gm gds cgg cdd $small, vn $vn"
    quit 1
  end
  if gm_id > gm_id_peak
    let gm_id_peak = gm_id
  end
  if (gm_id < gm_id_end) & (gm_id_peak > 4*gm_id_end)
    let done = 1
    break
  end
end
if done = 0
  echo "Error: gm/ID did not fall from above 10 1/V to 2.5 1/V by VGS = $&vgs_stop V"
  quit 1
end
quit 0
.endc
