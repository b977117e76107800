* vga_array.sp  parasitics, reset override, reset resistance and swing share of the input array

* =============================================================================
* Supplies and code
* =============================================================================

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vmid mid 0 {vdd / 2}

* =============================================================================
* Capacitance at sum, code 15: sum driven, in and out held
* =============================================================================

* Im(Y) at 10 kHz: the current into in is the 15 input units, into out C_f
* and all that lies across it, and the rest of sum's current goes to
* vss, vdd and the wells.
Vcs csum 0 dc {vdd / 2} ac 1
Vci cin 0 0
Vco cout mid 0
Xc cin hi hi hi hi 0 csum cout vdd 0 vga_array

* =============================================================================
* Share of the swing across each feedback stage, code 15
* =============================================================================

Vws wsum mid 0
Vwo wout 0 dc {vdd / 2} ac 1
Xw 0 hi hi hi hi 0 wsum wout vdd 0 vga_array

* =============================================================================
* Plates at code 15 with in at +70 mV: rst high, and a rst low control
* =============================================================================

Vin70 in70 0 70m
Xr in70 hi hi hi hi hi mid mid vdd 0 vga_array
Xn in70 hi hi hi hi 0 mid mid vdd 0 vga_array

* =============================================================================
* Reset elements, rst high: resistance at 10 mV, and C_f's discharge
* =============================================================================

Vzo zout mid 10m
Xz 0 0 0 0 0 hi mid zout vdd 0 vga_array

* sum held as the op-amp holds it, out free from 1 V above
Xd 0 0 0 0 0 hi mid dout vdd 0 vga_array
.ic v(dout) = {vdd / 2 + 1}

.control
op
let reset_mohm = 10m / abs(i(Vzo)) / 1e6
print reset_mohm
foreach bit 0 1 2 3
  let high = abs(v(xr.p$bit)) * 1e3
  let low = v(xn.p$bit) * 1e3
  echo "group $bit"
  echo "plate_rst_mv = $&high"
  echo "plate_run_mv = $&low"
end

ac lin 1 10e3 10e3
let omega = 2 * pi * 10e3
let c_total = abs(imag(i(Vcs))) / omega
let c_in = abs(imag(i(Vci))) / omega
let c_out = abs(imag(i(Vco))) / omega
let unit_ff = c_in / 15 * 1e15
let sum_ff = (c_total - c_in - c_out) * 1e15
let sum_par_pct = 100 * (c_total - c_in - c_out) / (c_in + c_out)
let across_pct = 100 * abs(c_out - c_in / 15) / (c_in / 15)
print unit_ff sum_ff sum_par_pct across_pct
* stage k runs from f(k-1) to f(k), f0 = sum and f4 = out
let swing = abs(v(wout) - v(wsum))
let share1 = 100 * abs(v(xw.f1) - v(wsum)) / swing
let share2 = 100 * abs(v(xw.f2) - v(xw.f1)) / swing
let share3 = 100 * abs(v(xw.f3) - v(xw.f2)) / swing
let share4 = 100 * abs(v(wout) - v(xw.f3)) / swing
compose shares values $&share1 $&share2 $&share3 $&share4
let share_max_pct = vecmax(shares)
print share1 share2 share3 share4 share_max_pct

tran 0.5u 200u
let across = v(dout) - v(mid)
meas tran discharge_s when across=10m fall=1
let discharge_us = discharge_s * 1e6
print discharge_us
.endc

.end
