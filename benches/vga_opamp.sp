* vga_opamp.sp  open-loop gain, GB, phase margin, noise, supply and source current of the VGA op-amp

* =============================================================================
* The op-amp in the VGA's loop, fed by its own bias cell
* =============================================================================

* 15 pF in and 1 pF back give the VGA's feedback factor of 1/16, and
* 22 pF is the VGA's load. 10 TOhm across the feedback capacitor sets
* the DC level; its corner lies at 0.016 Hz, so beta is 1/16 from 1 Hz up.
* vp_frac sets vp as a share of vdd; make opamp-cm sweeps it. vp sits on
* 5 pF, fed through a noiseless 1 GOhm, as the VGA's reference holds it:
* from an ideal source the tail's noise, which the pair's gates couple to
* vp and vn unequally, would reach the output by a path the VGA lacks.
.param vp_frac = 0.5
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vp vpref 0 {vp_frac * vdd}
Rvp vpref vp 1G noisy=0
Cvp vp 0 5p
Vin in 0 dc 0 ac 1
Cin in vn 15p
Cf out vn 1p
Rdc out vn 10T
Cl out 0 22p
Xb ibb vddb 0 vga_bias
Vib ib ibb 0
Xa vn vp out ib vdda 0 vga_opamp

* =============================================================================
* A second pair, input driven low, output held at vp: the source current
* =============================================================================

* With vn 0.2 V below vp the second stage's nfet is off, so all of its
* pfet source's current flows into Vhold: the current that slews the
* output upwards.
Vddc vddc 0 {vdd}
Vps vps 0 {vp_frac * vdd}
Vnlow vnlow 0 {vp_frac * vdd - 0.2}
Vhold hold 0 {vp_frac * vdd}
Xbs ibs vddc 0 vga_bias
Xs vnlow vps hold ibs vddc 0 vga_opamp

.control
op
let idd_ua = -(i(Vdda) + i(Vddb)) * 1e6
let opamp_idd_ua = -i(Vdda) * 1e6
let bias_idd_ua = -i(Vddb) * 1e6
let ib_ua = i(Vib) * 1e6
let source_ua = i(Vhold) * 1e6
let out_offset_mv = (v(out) - v(vp)) * 1e3
print idd_ua opamp_idd_ua bias_idd_ua ib_ua source_ua out_offset_mv
* headroom: the tail's source-drain voltage and the pair's, and o1
let tail_vsd = v(vdda) - v(xa.t)
let pair_vsd = v(xa.t) - v(xa.x)
let o1_v = v(xa.o1)
print tail_vsd pair_vsd o1_v

ac dec 50 1 100Meg
* A from the same run: vp carries no signal
let a = v(out) / (v(vp) - v(vn))
let a_db = db(a)
meas ac a0_db find a_db at=1
meas ac a20k_db find a_db at=20e3
let gb_mhz = 10 ^ (a20k_db / 20) * 20e3 / 1e6
* loop gain from the closed loop: H = -15 T / (1 + T)
let x = (v(out) / v(in)) / (-15)
let t = x / (1 - x)
let t_mag = mag(t)
let t_deg = 180 * cph(t) / pi
meas ac fc_hz when t_mag=1 fall=last
meas ac t_fc_deg find t_deg at=fc_hz
let pm_deg = 180 + t_fc_deg
let h_db = db(v(out) / v(in))
meas ac h10k_db find h_db at=10e3
let h_edge = h10k_db - 3
meas ac fh_hz when h_db=h_edge fall=last
let fh_khz = fh_hz / 1e3
print a0_db gb_mhz pm_deg fh_khz

* input-referred noise of the loop at 10 kHz, as the VGA's at code 15
noise v(out) Vin lin 3 9e3 11e3
setplot noise1
let vn_in_nv = inoise_spectrum[1] * 1e9
print vn_in_nv
.endc
.end
