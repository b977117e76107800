* vga_wiring.sp  the top cell's own capacitance at sum and from sum to out

* Two VGAs at code 15, rst low: the extracted top cell, and its four
* sub-blocks, each extracted alone, wired as the top cell wires them.
* Whatever differs between the two at sum is the top cell's own share:
* its tracks and columns, and the coupling between neighbouring sub-blocks.
* The op-amp's input capacitance is alike in both and drops out of the
* difference.
*
* sum is driven or held, and out held or driven, through 1 F, which is
* open at DC, so each loop keeps its own operating point, and a short at
* 10 kHz. in is held by its source. While sum is driven, vp is driven
* alike: a differential input would send the op-amp's output current,
* about 0.2 A a volt, through the top cell's out wiring, whose few ohms
* then move out and C_f's plate, and the two VGAs would differ by some
* 0.5 pF that no wiring holds. The coupling from sum to vp is therefore
* not read here.
*
* sum_par_pct is the top cell's capacitance at sum, against the sixteen
* units as in benches/vga_array.sp. across_pct is its capacitance from
* sum to out, against a mean input unit. Both are magnitudes: a track
* that shields part of the array's own coupling would read negative.

* gmin as in benches/vga_op.sp, and Sparse 1.3 as in benches/vga_ac.sp,
* for the operating point
.option gmin=1e-10

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* =============================================================================
* The top cell
* =============================================================================

Vti tin 0 0
Xt tin hi hi hi hi 0 tout vdd 0 vga
Cts xt.sum tsd 1
Vts tsd 0 dc 0 ac 1
Cto tout tod 1
Vto tod 0 dc 0 ac 0
Ctp xt.vp tpd 1
Vtp tpd 0 dc 0 ac 1

* =============================================================================
* The same sub-blocks, each extracted alone
* =============================================================================

Vsi sin 0 0
Xb sib vdd 0 vga_bias
Xa ssum svp sout sib vdd 0 vga_opamp
Xr sin hi hi hi hi 0 ssum sout vdd 0 vga_array
Xv 0 svp vdd 0 vga_vcm
Css ssum ssd 1
Vss ssd 0 dc 0 ac 1
Cso sout sod 1
Vso sod 0 dc 0 ac 0
Csp svp spd 1
Vsp spd 0 dc 0 ac 1

* a start at the designed level spares the operating point gmin stepping
.nodeset v(tout)={0.45 * vdd} v(xt.sum)={0.45 * vdd} v(xt.vp)={0.45 * vdd}
+ v(sout)={0.45 * vdd} v(ssum)={0.45 * vdd} v(svp)={0.45 * vdd}

.control
op

* sum and vp driven, out held
ac lin 1 10e3 10e3
let omega = 2 * pi * 10e3
let c_in = abs(imag(i(Vsi))) / omega
let c_top = abs(imag(i(Vts))) / omega
let c_blocks = abs(imag(i(Vss))) / omega
let c_sum = c_top - c_blocks
set c_in = "$&c_in"
set c_sum = "$&c_sum"

* out driven, sum and vp held
alter @Vts[acmag] = 0
alter @Vss[acmag] = 0
alter @Vtp[acmag] = 0
alter @Vsp[acmag] = 0
alter @Vto[acmag] = 1
alter @Vso[acmag] = 1
ac lin 1 10e3 10e3
let omega = 2 * pi * 10e3
let x_top = abs(imag(i(Vts))) / omega
let x_blocks = abs(imag(i(Vss))) / omega

let unit_ff = $c_in / 15 * 1e15
let across_blocks_ff = x_blocks * 1e15
let sum_ff = $c_sum * 1e15
let across_ff = (x_top - x_blocks) * 1e15
let sum_par_pct = 100 * abs($c_sum) / ($c_in + x_blocks)
let across_pct = 100 * abs(x_top - x_blocks) / ($c_in / 15)
print unit_ff across_blocks_ff sum_ff across_ff sum_par_pct across_pct
.endc

.end
