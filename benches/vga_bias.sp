* vga_bias.sp  start-up of the VGA bias on a 1 ms and a 10 ms supply ramp

* =============================================================================
* The bias cell feeding its op-amp, vdd ramped from zero
* =============================================================================

* The reference current is read where it enters the op-amp's diode, 0.1
* ramp after the ramp ends, against a twin's current on a steady supply.
* Two stuck copies would agree with each other, so the twin's operating
* point is the reference, not a later time of the same run.
.param ramp=1m
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vp vp 0 pwl(0 0 {ramp} {vdd / 2})
Xb ibb vdd 0 vga_bias
Vib ib ibb 0
Xa vp vp out ib vdd 0 vga_opamp
Cl out 0 22p

* the twin on a steady supply
Vddt vddt 0 {vdd}
Vpt vpt 0 {vdd / 2}
Xbt ibbt vddt 0 vga_bias
Vibt ibt ibbt 0
Xat vpt vpt outt ibt vddt 0 vga_opamp
Clt outt 0 22p

.control
op
let ib_ua = i(Vibt) * 1e6
print ib_ua

tran 1u 1.1m
meas tran i_end find i(Vib) at=1.1m
let start_1ms_pct = 100 * abs(i_end / (op1.ib_ua * 1e-6) - 1)
print start_1ms_pct

alterparam ramp=10m
reset
tran 10u 11m
meas tran i_end_slow find i(Vib) at=11m
let start_10ms_pct = 100 * abs(i_end_slow / (op1.ib_ua * 1e-6) - 1)
print start_10ms_pct
.endc
.end
