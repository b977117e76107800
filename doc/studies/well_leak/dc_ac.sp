* dc_ac.sp  operating point and gain at code 15 of one attempt's netlist

* The study script replaces HEADER and NETLIST. gmin is that of the ac and
* op benches, with the bench's ground at the designed tap.
.include HEADER
.include NETLIST
.option gmin=1e-14

Vss vss 0 {-0.45 * vdd}
Vdd vdd vss {vdd}
Vrst rst vss 0
Vin in vss dc 0 ac 1
Vg0 g0 vss {vdd}
Vg1 g1 vss {vdd}
Vg2 g2 vss {vdd}
Vg3 g3 vss {vdd}
Xdut in g0 g1 g2 g3 rst out vdd vss vga
Cl out vss 22p
.nodeset v(out)=0 v(xdut.sum)=0 v(xdut.vp)=0

.control
op
let out_shift_mv = (v(out) - v(xdut.vp)) * 1e3
print out_shift_mv
ac dec 10 1e-4 10Meg
let h_db = db(v(out) / v(in))
meas ac h10k_db find h_db at=10e3
let gain_err_db = abs(h10k_db - 20 * log10(15))
print gain_err_db
let edge = h10k_db - 3
meas ac fl_hz when h_db=edge rise=1
meas ac fh_hz when h_db=edge fall=last
.endc

.end
