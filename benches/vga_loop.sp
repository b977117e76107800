* vga_loop.sp  the VGA's loop from its extracted sub-blocks: reset margin, release step and band edges

* Vinj and Iinj, between the op-amp's output oa and out, break the loop
* for the double injection and are idle otherwise.

* The DC point with rst low is benches/vga_loop_dc.sp's. Here gmin is
* 1e-10 S, as there, for the operating point of the band-edge runs. With
* rst high and in the transient the reset elements or the capacitors hold
* the high-impedance nodes, so those runs keep ngspice's 1e-12 S. At
* 1e-10 S the string's junctions would let C_f drift by about 80 mV a
* millisecond after release.

* =============================================================================
* Supplies, code and reset
* =============================================================================

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
* rst high at t = 0, falling from 10 us to 11 us: released at 10.5 us
Vrst rst 0 dc {vdd} pulse({vdd} 0 10u 1u 1u 1 2)
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Vin in 0 dc 0 ac 0

* =============================================================================
* The VGA's loop
* =============================================================================

Xb ib vdd 0 vga_bias
Xa sum vp oa ib vdd 0 vga_opamp
Vinj out oa dc 0 ac 0
Iinj 0 out dc 0 ac 0
Xr in g0 g1 g2 g3 rst sum out vdd 0 vga_array
Xv rst vp vdd 0 vga_vcm
Cl out 0 22p

.control
op
let vhi = v(hi)
set high = "$&vhi"

option gmin=1e-10
alter @Vrst[dc] = 0

* -----------------------------------------------------------------------------
* Band edges and loop gain, rst low, codes 1 and 15 (T3)
* -----------------------------------------------------------------------------

* H = v(out)/v(in); X = H(f)/H(f_m) with f_m = 1 kHz, the sweep's first
* point; T = X/(1 - X), where 1e-30 keeps X = 1 there from dividing by
* zero. Margins are folded into -180 to 180 degrees, whichever turn the
* unwrapped phase started on. GB = abs(A(20 kHz)) x 20 kHz with A the
* op-amp's own gain v(out)/(v(vp) - v(sum)). These runs keep gmin = 1e-10 S
* for their operating point.
alter @Vin[acmag] = 1
foreach code 1 15
  if $code = 1
    alter @Vg1[dc] = 0
    alter @Vg2[dc] = 0
    alter @Vg3[dc] = 0
  else
    alter @Vg1[dc] = $high
    alter @Vg2[dc] = $high
    alter @Vg3[dc] = $high
  end
  ac dec 25 1k 30Meg
  let h = v(out) / v(in)
  let h_db = db(h)
  let x = h / h[0]
  let tl = x / (1 - x + 1e-30)
  let tl_mag = mag(tl)
  let tl_deg = 180 * cph(tl) / pi
  meas ac fc_hz when tl_mag=1 fall=last
  meas ac tl_fc_deg find tl_deg at=fc_hz
  meas ac h10k_db find h_db at=10e3
  let edge = h10k_db - 3
  meas ac fh_hz when h_db=edge fall=last
  let a_db = db(v(out) / (v(vp) - v(sum)))
  meas ac a20k_db find a_db at=20e3
  let gb_hz = 10 ^ (a20k_db / 20) * 20e3
  let fh_khz = fh_hz / 1e3
  let fh_over_gb = fh_hz / (gb_hz / 16)
  let pm_deg = 180 + tl_fc_deg - 360 * floor((tl_fc_deg + 180) / 360)
  let gb_mhz = gb_hz / 1e6
  echo "code $code"
  echo "fh_khz_$code = $&fh_khz"
  echo "fh_over_gb_$code = $&fh_over_gb"
  echo "pm_deg_$code = $&pm_deg"
  echo "gb_mhz_$code = $&gb_mhz"
end
alter @Vin[acmag] = 0

* -----------------------------------------------------------------------------
* The loop broken at oa by double injection: code 15 with rst low, the
* plan's cross-check of the method above, then the reset margin (S4)
* -----------------------------------------------------------------------------

* Middlebrook: a series voltage vz = v(out) - v(oa) gives Tv = -v(oa)/v(out);
* a current into out gives Ti = -ia/(ia + 1), where ia flows from oa into
* out; then T = (Tv Ti - 1)/(Tv + Ti + 2). With rst high the reset
* elements hold the high-impedance nodes, so gmin goes back to 1e-12 S.
foreach reset 0 1
  if $reset = 1
    option gmin=1e-12
    alter @Vrst[dc] = $high
  end
  alter @Vinj[acmag] = 1
  ac dec 25 1k 30Meg
  set vplot = $curplot
  alter @Vinj[acmag] = 0
  alter @Iinj[acmag] = 1
  ac dec 25 1k 30Meg
  let tv = -{$vplot}.v(oa) / {$vplot}.v(out)
  let ia = -i(Vinj)
  let ti = -ia / (ia + 1)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let t_mag = mag(t)
  let t_deg = 180 * cph(t) / pi
  meas ac fb_hz when t_mag=1 fall=last
  meas ac t_fb_deg find t_deg at=fb_hz
  let broken_deg = 180 + t_fb_deg - 360 * floor((t_fb_deg + 180) / 360)
  let fb_khz = fb_hz / 1e3
  alter @Iinj[acmag] = 0
  if $reset = 1
    echo "reset_pm_deg = $&broken_deg"
    echo "reset_fc_khz = $&fb_khz"
  else
    echo "pm_broken_deg_15 = $&broken_deg"
  end
end

* -----------------------------------------------------------------------------
* Release step, code 15: v(out) - v(vp) 0.1 ms after rst falls
* -----------------------------------------------------------------------------

tran 1u 111u
let gap = v(out) - v(vp)
meas tran step_at_v find gap at=110.5u
let step_mv = abs(step_at_v) * 1e3
print step_mv
.endc

.end
