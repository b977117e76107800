* vga_loop_dc.sp  DC point of the VGA's loop from its extracted sub-blocks, rst low

* The designed tap is 9 of 20 segments, 0.45 vdd, which tests/test_vcm.py
* holds to the cell's ratio.

* vp, sum and the feedback string meet the rest of the circuit only through
* junctions at zero bias and channels that are off, about 3e-12 S a junction
* at 125 C and 1.3e-16 S at 27 C. gmin is 1e-14 S, so that the devices set
* the DC point where they can. Two things keep the solve well conditioned
* at that gmin:
* - the bench's command merges the wire pieces of those nets, whose
*   milliohm resistors otherwise swamp their nodal sums in rounding
* - the bench's ground is the designed tap, so that those nets sit within
*   millivolts of 0 V, because the rounding in each device's currents
*   grows with the absolute level of its nodes
* vss is then -0.45 vdd, and every level below is taken from vss.
.option gmin=1e-14

Vss vss 0 {-0.45 * vdd}
Vdd vdd vss {vdd}
Vhi hi vss {vdd}
Xb ib vdd vss vga_bias
Xa sum vp out ib vdd vss vga_opamp
Xr vss hi hi hi hi vss sum out vdd vss vga_array
Xv vss vp vdd vss vga_vcm
Cl out vss 22p

.control
op
let vp_shift_mv = (v(vp) - v(vss) - 0.45 * (v(hi) - v(vss))) * 1e3
let out_shift_mv = (v(out) - v(vp)) * 1e3
let vp_err_mv = abs(vp_shift_mv)
let out_err_mv = abs(out_shift_mv)
print vp_shift_mv out_shift_mv vp_err_mv out_err_mv
.endc

.end
