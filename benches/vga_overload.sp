* vga_overload.sp  recovery of the output after an overload at code 15

* As benches/vga_tran.sp, released at 2 ms, with 10 mV at 10 kHz on in from
* the start. From 3 ms to 4 ms in carries 150 mV, which drives out into both
* rails, and then 10 mV again to 7 ms (design review R2). Each line
* "period START MEAN" gives the mean of out - vp over the 0.1 ms period from
* START, in V. The amplitude steps at zero crossings of the sine.

* KLU in place of Sparse 1.3 for run time (doc/design_review.rst, section 6)
.option klu

Vdd vdd 0 pwl(0 0 1m {vdd})
Vrst rst 0 pwl(0 0 1m {vdd} 2m {vdd} 2.001m 0)
Bin in 0 v = (10m + 140m * u(time - 3m) * u(4m - time)) * sin(2 * pi * 10k * time)
Vg0 g0 0 pwl(0 0 1m {vdd})
Vg1 g1 0 pwl(0 0 1m {vdd})
Vg2 g2 0 pwl(0 0 1m {vdd})
Vg3 g3 0 pwl(0 0 1m {vdd})
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
* 40 steps a period at most
tran 2.5u 7m 0 2.5u
let gap = v(out) - v(xdut.vp)

meas tran over_max max v(out) from=3m to=4m
meas tran over_min min v(out) from=3m to=4m
let over_pp_v = over_max - over_min
meas tran end_mean avg gap from=6.9m to=7m
let end_gap_mv = end_mean * 1e3
print over_pp_v end_gap_mv

* periods from 2.5 ms to the end
let period = 25
while period < 70
  let start = period * 1e-4
  let stop = start + 1e-4
  meas tran level avg gap from=$&start to=$&stop
  echo "period $&start $&level"
  let period = period + 1
end
.endc

.end
