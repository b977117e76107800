* vga_ac.sp  gain, band edges, loop gain and GB of the VGA at every code

* gmin is 1e-14 S, with the bench's ground at the designed tap and the wire
* pieces of vp, sum and the feedback string merged by the bench's command,
* for the reasons given in benches/vga_loop_dc.sp. vss is -0.45 vdd, and
* every level below is taken from vss. The feedback string's junctions and
* channels then set f_L' (fl_hz) at 125 C, while at 27 C and below gmin
* still outweighs them and fl_hz is an upper bound.
.option gmin=1e-14

* Sparse 1.3, not KLU: with rst low, `vp` and `sum` hang on pseudo-resistors,
* and on one extraction of the compact floorplan KLU's operating point at
* slow_hot failed every stepping, and ngspice's transient fallback left vp
* at 0.34 V (doc/design_review.rst, section 6)

Vss vss 0 {-0.45 * vdd}
Vdd vdd vss {vdd}
Vhi hi vss {vdd}
Vrst rst vss 0
Vin in vss dc 0 ac 1
Vg0 g0 vss 0
Vg1 g1 vss 0
Vg2 g2 vss 0
Vg3 g3 vss 0
Xdut in g0 g1 g2 g3 rst out vdd vss vga
Cl out vss 22p

* the kit's mismatch sections set mc_mm_switch to 1
Vmm mm 0 {mc_mm_switch}

* Each code's .ac finds its operating point afresh. Started from `out`,
* `sum` and `vp` alone, it failed Newton on a third of the mismatch samples
* and took gmin stepping at every code, about 4 s a code against 0.3 s.
* The op-amp's and the bias's nets are therefore started too, first from
* the levels below and then, for the codes, from the first operating
* point itself. A nodeset only sets where Newton starts, and ngspice
* ignores one on a net that does not exist.
.param ns_out = 0
.param ns_sum = 0
.param ns_vp  = 0
.param ns_t   = {0.55 * vdd - 0.6}
.param ns_o1  = {0.94 - 0.45 * vdd}
.param ns_x   = {1.37 - 0.45 * vdd}
.param ns_z   = {0.94 - 0.45 * vdd}
.param ns_ib  = {0.55 * vdd - 1.29}
.param ns_vbn = {0.96 - 0.45 * vdd}
.param ns_vbp = {0.55 * vdd - 1.06}
.param ns_r   = {0.55 * vdd - 0.06}
.param ns_su  = {0.02 - 0.45 * vdd}
.nodeset v(out)={ns_out} v(xdut.sum)={ns_sum} v(xdut.vp)={ns_vp}
+ v(xdut.xa_t)={ns_t} v(xdut.xa_o1)={ns_o1} v(xdut.xa_x)={ns_x} v(xdut.xa_z)={ns_z}
+ v(xdut.ib)={ns_ib} v(xdut.xb_vbn)={ns_vbn} v(xdut.xb_vbp)={ns_vbp}
+ v(xdut.xb_r)={ns_r} v(xdut.xb_su)={ns_su}

.control
set nobreak
set width = 120
op
let vhi = v(hi) - v(vss)
set high = "$&vhi"
let mm = v(mm)
set sample = "$&mm"

* every code starts from this operating point
let level = v(out)
alterparam ns_out = $&level
let level = v(xdut.sum)
alterparam ns_sum = $&level
let level = v(xdut.vp)
alterparam ns_vp = $&level
let level = v(xdut.xa_t)
alterparam ns_t = $&level
let level = v(xdut.xa_o1)
alterparam ns_o1 = $&level
let level = v(xdut.xa_x)
alterparam ns_x = $&level
let level = v(xdut.xa_z)
alterparam ns_z = $&level
let level = v(xdut.ib)
alterparam ns_ib = $&level
let level = v(xdut.xb_vbn)
alterparam ns_vbn = $&level
let level = v(xdut.xb_vbp)
alterparam ns_vbp = $&level
let level = v(xdut.xb_r)
alterparam ns_r = $&level
let level = v(xdut.xb_su)
alterparam ns_su = $&level
reset

set fh_max = 0
set fh_min = 1e12

* H = v(out)/v(in). X = H(f)/H(f_m) with f_m = 1 kHz, point 40 of the
* sweep, and T = X/(1 - X), where 1e-30 keeps X = 1 there from dividing
* by zero. The margin is folded into -180 to 180 degrees, whichever turn
* the unwrapped phase started on. GB = abs(A(20 kHz)) x 20 kHz and A0 = abs(A(10 Hz)), with A the
* op-amp's own gain v(out)/(v(vp) - v(sum)) from the same run.
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $high * ($code - 2 * floor($code / 2))
  set gate = "$&level"
  alter @Vg0[dc] = $gate
  let level = $high * (floor($code / 2) - 2 * floor($code / 4))
  set gate = "$&level"
  alter @Vg1[dc] = $gate
  let level = $high * (floor($code / 4) - 2 * floor($code / 8))
  set gate = "$&level"
  alter @Vg2[dc] = $gate
  let level = $high * floor($code / 8)
  set gate = "$&level"
  alter @Vg3[dc] = $gate

  * a mismatch sample feeds gain_error alone, so it takes the sweep's
  * 10 kHz point only
  if $sample > 0.5
    ac lin 1 10e3 10e3
    let h10k_db = db(v(out) / v(in))
    let gain_err_db = abs(h10k_db - 20 * log10($code))
    echo "code $code"
    print gain_err_db
    continue
  end

  ac dec 10 0.1 10Meg
  let h = v(out) / v(in)
  let h_db = db(h)
  let x = h / h[40]
  let t = x / (1 - x + 1e-30)
  let t_mag = mag(t)
  let t_deg = 180 * cph(t) / pi
  meas ac fc_hz when t_mag=1 fall=last
  meas ac t_fc_deg find t_deg at=fc_hz
  meas ac h10k_db find h_db at=10e3
  let edge = h10k_db - 3
  set edge_db = "$&edge"
  meas ac fh_hz when h_db=edge fall=last
  let a_db = db(v(out) / (v(xdut.vp) - v(xdut.sum)))
  meas ac a20k_db find a_db at=20e3
  meas ac a0_db find a_db at=10
  let gain_err_db = abs(h10k_db - 20 * log10($code))
  let gb_hz = 10 ^ (a20k_db / 20) * 20e3
  let fh_khz = fh_hz / 1e3
  let fh_over_gb = fh_hz / (gb_hz / 16)
  let pm_deg = 180 + t_fc_deg - 360 * floor((t_fc_deg + 180) / 360)
  let gb_mhz = gb_hz / 1e6
  let fm_hz = frequency[40]
  if fh_hz > $fh_max
    set fh_max = "$&fh_hz"
  end
  if fh_hz < $fh_min
    set fh_min = "$&fh_hz"
  end
  echo "code $code"
  print fm_hz gain_err_db fh_khz pm_deg fh_over_gb a0_db gb_mhz

  * H for the Bode plot, read back by cistern_cells.bode
  let h_deg = 180 * cph(h) / pi
  echo "bode $code"
  print h_db h_deg

  * f_L' from a sweep of its own, a decade and more under the lowest f_L'
  * that gmin at 1e-15 S leaves, so that the sweep above keeps f_m
  if ($code = 1) | ($code = 8) | ($code = 15)
    ac dec 10 1e-6 10e3
    let hl_db = db(v(out) / v(in))
    meas ac fl_hz when hl_db=$edge_db rise=1
    echo "code $code"
    print fl_hz
  end
end
if $sample < 0.5
  let fh_spread_pct = 100 * ($fh_max / $fh_min - 1)
  print fh_spread_pct
end
.endc

.end
