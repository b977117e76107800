* pair_choice.sp  input noise of a pfet-input and an nfet-input op-amp in the VGA's loop

* =============================================================================
* Two candidate op-amps of equal pair area and current
* =============================================================================

* The pfet-input one is the cell vga_opamp. The nfet-input one, below, has
* the same pair (24 fingers of 20/2 a side, 960 um^2 a side), tail (8) and
* second stage (16 reference currents), Cc = 4 pF and Rz = 5 kOhm, with
* the long-channel pfet load that suits it, a finger for each reference
* current of its side. Each takes its reference
* current from its own vga_bias, the nfet one through a pfet 1:1 mirror,
* so that only the pair type differs.
* Run with: signoff sim signoff/vga.toml pair_choice --corner CORNER

.subckt cand_n vn vp out ib vdd vss
Xm1 x vn t vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 m=24
Xm2 o1 vp t vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 m=24
Xm3 x x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 nf=1 m=4
Xm4 o1 x vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=10 nf=1 m=4
Xm9 ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 m=1
Xm10 ibn ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 m=1
Xm8 ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=1
Xm5 t ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=8
Xm7 out ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 m=16
Xm6 out o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 m=4
Cc z out 4p
Rz o1 z 5k
.ends

* =============================================================================
* Each in the VGA's loop at code 15: 15 pF in, 1 pF back, 22 pF load
* =============================================================================

* Each vp is held as the VGA holds it: 0.45 vdd on 5 pF, here fed through
* a noiseless 1 GOhm. An ideal source at vp would let the tail's noise,
* which the pair's gates couple to vp and to vn unequally, reach the output
* by a path that the VGA does not have.
Vdd vdd 0 {vdd}
Vp vpref 0 {0.45 * vdd}
Rvpp vpref vpp 1G noisy=0
Cvpp vpp 0 5p
Rvpn vpref vpn 1G noisy=0
Cvpn vpn 0 5p
Vin in 0 dc 0 ac 1

Xbp ibp vdd 0 vga_bias
Cinp in vnp 15p
Cfp outp vnp 1p
Rdcp outp vnp 10T
Clp outp 0 22p
Xp vnp vpp outp ibp vdd 0 vga_opamp

Xbn ibn vdd 0 vga_bias
Cinn in vnn 15p
Cfn outn vnn 1p
Rdcn outn vnn 10T
Cln outn 0 22p
Xn vnn vpn outn ibn vdd 0 cand_n

.control
op
let p_offset_mv = (v(outp) - v(vpp)) * 1e3
let n_offset_mv = (v(outn) - v(vpn)) * 1e3
print p_offset_mv n_offset_mv
noise v(outp) Vin lin 3 9e3 11e3
setplot noise1
let p_vn_in_nv = inoise_spectrum[1] * 1e9
print p_vn_in_nv
noise v(outn) Vin lin 3 9e3 11e3
setplot noise3
let n_vn_in_nv = inoise_spectrum[1] * 1e9
print n_vn_in_nv
.endc
.end
