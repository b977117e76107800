* vga_vcm.sp  supply, tap, capacitance and reset charge of the VGA's mid-supply reference

* The designed tap is 9 of 20 segments, 0.45 vdd, which tests/test_vcm.py
* holds to the cell's ratio. gmin is 1e-10 S, because at 1e-12 S rounding
* across the MIM plates' milliohm wire resistors sets vp's operating point
* (benches/vga_loop_dc.sp).
.option gmin=1e-10

* =============================================================================
* Supply current with rst low and with rst high, each cell on its own supply
* =============================================================================

Vhi hi 0 {vdd}
Vddl vddl 0 {vdd}
Xl 0 vpl vddl 0 vga_vcm
Vddh vddh 0 {vdd}
Xh hi vph vddh 0 vga_vcm

* =============================================================================
* Capacitance at vp, rst low: vp driven at the designed tap
* =============================================================================

Vdd vdd 0 {vdd}
Vcp vpc 0 dc {0.45 * vdd} ac 1
Xc 0 vpc vdd 0 vga_vcm

* =============================================================================
* vp charged from 0 V through the reset, rst high
* =============================================================================

Xq hi vpq vdd 0 vga_vcm
.ic v(vpq) = 0

.control
op
let idd_low = -i(Vddl) * 1e6
let idd_high = -i(Vddh) * 1e6
echo "rst low"
echo "idd_ua = $&idd_low"
echo "rst high"
echo "idd_ua = $&idd_high"
let tap_v = v(xl.tap)
let tap_err_mv = abs(v(xl.tap) - 0.45 * v(hi)) * 1e3
let vp_err_mv = abs(v(vpl) - 0.45 * v(hi)) * 1e3
print tap_v tap_err_mv vp_err_mv

ac lin 1 10e3 10e3
let cap_pf = abs(imag(i(Vcp))) / (2 * pi * 10e3) * 1e12
print cap_pf

tran 0.1u 100u
let short = v(xq.tap) - v(vpq)
meas tran charge_s when short=10m fall=1
let charge_us = charge_s * 1e6
print charge_us
.endc

.end
