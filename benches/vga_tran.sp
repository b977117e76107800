* vga_tran.sp  start-up after a supply ramp, and the output's ripple in reset

* The supply ramps from 0 to vdd in 1 ms with rst high, rst stays high a
* further 1 ms and falls in 1 us, and the run ends 2 ms after rst is low.
* in is grounded, so the code changes only which plates sit on in and
* which on vss, both at 0 V; the run holds code 15. ngspice's gmin stays
* at 1e-12 S: at 1e-10 S the feedback string's junctions would let C_f
* drift by about 80 mV a millisecond after release (benches/vga_loop.sp).

* KLU in place of Sparse 1.3 for run time (doc/design_review.rst, section 6)
.option klu

Vdd vdd 0 pwl(0 0 1m {vdd})
Vrst rst 0 pwl(0 0 1m {vdd} 2m {vdd} 2.001m 0)
Vin in 0 0
Vg0 g0 0 pwl(0 0 1m {vdd})
Vg1 g1 0 pwl(0 0 1m {vdd})
Vg2 g2 0 pwl(0 0 1m {vdd})
Vg3 g3 0 pwl(0 0 1m {vdd})
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
* steps of at most 2 us, so that a ripple in reset of up to 50 kHz is drawn;
* a faster one forces shorter steps by itself
tran 2u 4.001m 0 2u
let gap = v(out) - v(xdut.vp)
* settle_mv: abs(out - vp) 2 ms after rst is low (the specification's startup row)
meas tran gap_end find gap at=4.001m
let settle_mv = abs(gap_end) * 1e3
* reset_ripple_mv: peak-to-peak of out over the last 0.1 ms before rst falls (S4)
meas tran out_max max v(out) from=1.9m to=2m
meas tran out_min min v(out) from=1.9m to=2m
let reset_ripple_mv = (out_max - out_min) * 1e3
* where out and vp stand just before release and 0.1 ms after, for the datasheet
meas tran gap_reset find gap at=2m
meas tran gap_100u find gap at=2.101m
let reset_gap_mv = gap_reset * 1e3
let release_gap_mv = gap_100u * 1e3
print settle_mv reset_ripple_mv reset_gap_mv release_gap_mv

* every 40 us, for cistern_cells.waves: time, vdd, rst, out and vp
let step = 0
while step <= 100
  let at = step * 40e-6
  meas tran w_vdd find v(vdd) at=$&at
  meas tran w_rst find v(rst) at=$&at
  meas tran w_out find v(out) at=$&at
  meas tran w_vp find v(xdut.vp) at=$&at
  echo "wave startup $&at $&w_vdd $&w_rst $&w_out $&w_vp"
  let step = step + 1
end
.endc

.end
