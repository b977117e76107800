* vga_slew.sp  amplitude and distortion at 200 kHz, code 15

* 70 mV peak at 200 kHz asks out for a slope of about 1.2 V/us into 22 pF
* (second review, case S3). rst falls from 4 to 5 us and the run goes on
* for 30 periods; the last 10 are written for cistern_cells.harmonics.
* The same deck then runs at 1 mV, whose gain stands for the small-signal
* one: an .ac sharing Vrst would see rst high at DC, every group on vss
* and no gain. The post script prints amp_err_db, the 70 mV gain against
* the 1 mV one, and thd_pct of the 70 mV run.

* KLU in place of Sparse 1.3 for run time (doc/design_review.rst, section 6)
.option klu

Vdd vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 4u {vdd} 5u 0)
Vin in 0 dc 0 sin(0 70m 200k)
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
* 40 steps a period at most
tran 125n 155u 0 125n
linearize v(out) v(in)
wrdata slew_large.txt v(out) v(in)

alter @Vin[sin] = [ 0 1m 200k ]
tran 125n 155u 0 125n
linearize v(out) v(in)
wrdata slew_small.txt v(out) v(in)
.endc

.end
