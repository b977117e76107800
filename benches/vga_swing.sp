* vga_swing.sp  output level and distortion on a full swing at 10 kHz, code 15

* Code 15 with 70 mV peak at 10 kHz gives about 1.05 V peak at out, which
* forward-biases the feedback string's well junctions on each peak (second
* review, cases S1 and T2). rst falls from 99 to 100 us, and the run goes
* on for 200 periods. mean_shift_mv is the mean of out over the last 20
* periods less that of a twin run with in at 0 V, so that the release step
* and the slow settling cancel and only charge pumped by the signal stays.
* The twin runs first, and reset clears its solution before the signal
* run, so that neither starts from the other's final state. The last
* periods are written for cistern_cells.harmonics, which prints thd_pct;
* ngspice's fourier of the last period follows in the log as a second
* reading. gmin stays at 1e-12 S, as in benches/vga_tran.sp. amp is a
* parameter, so that the check of the twin method can run with amp = 0.

* KLU in place of Sparse 1.3 for run time (doc/design_review.rst, section 6)
.option klu

* The bench's command, python3 -m cistern_cells.wires, includes the
* extracted vga with every wire piece under 1 Ohm merged into its net.
* With the milliohm pieces in the solve, rounding in the nodal sums moved
* the mean shift by up to 9 mV between orders of one netlist's lines.

.param amp = 70m

Vdd vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 99u {vdd} 100u 0)
Vin in 0 dc 0 sin(0 {amp} 10k)
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
* 40 steps a period at most, the same in both runs
alter @Vin[sin] = [ 0 0 10k ]
tran 2.5u 20.1m 0 2.5u
meas tran mean_quiet avg v(out) from=18.1m to=20.1m
set quiet = "$&mean_quiet"
* each period's mean after release, in mV from the twin's mean over its
* last 20 periods, for cistern_cells.waves
let period = 0
while period < 200
  let t_from = 100e-6 + period * 100e-6
  let t_to = t_from + 100e-6
  meas tran w_mean avg v(out) from=$&t_from to=$&t_to
  let w_mv = (w_mean - $quiet) * 1e3
  echo "wave swing_quiet $&period $&w_mv"
  let period = period + 1
end

reset
tran 2.5u 20.1m 0 2.5u
meas tran mean_signal avg v(out) from=18.1m to=20.1m
let mean_shift_mv = abs(mean_signal - $quiet) * 1e3
let quiet_mean_v = $quiet
print mean_shift_mv mean_signal quiet_mean_v
let period = 0
while period < 200
  let t_from = 100e-6 + period * 100e-6
  let t_to = t_from + 100e-6
  meas tran w_mean avg v(out) from=$&t_from to=$&t_to
  let w_mv = (w_mean - $quiet) * 1e3
  echo "wave swing_signal $&period $&w_mv"
  let period = period + 1
end
fourier 10k v(out)
linearize v(out) v(in)
wrdata swing_out.txt v(out) v(in)
.endc

.end
