* vga_loop_dc.sp  DC point of the VGA's loop from its extracted sub-blocks, rst low

* The designed tap is 9 of 20 segments, 0.45 vdd, which tests/test_vcm.py
* holds to the cell's ratio.

* gmin is 1e-10 S, not ngspice's 1e-12 S. vp, sum and the feedback string's
* nodes meet the rest of the circuit only through junctions at zero bias
* and channels that are off, about 1e-12 S each, while the extracted MIM
* plates on them hold wire resistors of a few milliohms. At 1e-12 S their
* operating point is then set by rounding (doc/design_review.rst,
* section 6). Every junction on these nodes faces the node's own well, so the
* larger gmin pulls towards the designed point, while a junction facing a
* rail pulls 100 times harder than at 1e-12 S.
.option gmin=1e-10

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Xb ib vdd 0 vga_bias
Xa sum vp out ib vdd 0 vga_opamp
Xr 0 hi hi hi hi 0 sum out vdd 0 vga_array
Xv 0 vp vdd 0 vga_vcm
Cl out 0 22p

.control
op
let vp_shift_mv = (v(vp) - 0.45 * v(hi)) * 1e3
let out_shift_mv = (v(out) - v(vp)) * 1e3
let vp_err_mv = abs(vp_shift_mv)
let out_err_mv = abs(out_shift_mv)
print vp_shift_mv out_shift_mv vp_err_mv out_err_mv
.endc

.end
