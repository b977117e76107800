* vga_startup_signal.sp  start-up with a live input, released on its peak

* As benches/vga_tran.sp, with 70 mV at 10 kHz on in throughout. rst falls
* from 2.0245 to 2.0255 ms, so the release falls on a positive peak of in
* (second review, case S2). settle_mv is the mean of out - vp over the
* period that starts 2 ms after release.

* KLU in place of Sparse 1.3 for run time (doc/design_review.rst, section 6)
.option klu

Vdd vdd 0 pwl(0 0 1m {vdd})
Vrst rst 0 pwl(0 0 1m {vdd} 2.0245m {vdd} 2.0255m 0)
Vin in 0 dc 0 sin(0 70m 10k)
Vg0 g0 0 pwl(0 0 1m {vdd})
Vg1 g1 0 pwl(0 0 1m {vdd})
Vg2 g2 0 pwl(0 0 1m {vdd})
Vg3 g3 0 pwl(0 0 1m {vdd})
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
* 40 steps a period at most
tran 2.5u 4.125m 0 2.5u
let gap = v(out) - v(xdut.vp)
meas tran gap_mean avg gap from=4.025m to=4.125m
let settle_mv = abs(gap_mean) * 1e3
print settle_mv
.endc

.end
