* swing.sp  mean shift of out under 70 mV at 10 kHz, code 15, one attempt

* The swing bench's twin method over 8 ms in place of 20 ms: the mean of
* out over the last period of each millisecond window, less that of a run
* without signal. The study script replaces HEADER and NETLIST.
.include HEADER
.include NETLIST
.option klu

Vdd vdd 0 {vdd}
Vrst rst 0 pwl(0 {vdd} 99u {vdd} 100u 0)
Vin in 0 dc 0 sin(0 70m 10k)
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
alter @Vin[sin] = [ 0 0 10k ]
tran 2.5u 8.1m 0 2.5u
meas tran quiet_2ms avg v(out) from=2.0m to=2.1m
meas tran quiet_8ms avg v(out) from=8.0m to=8.1m
set quiet2 = "$&quiet_2ms"
set quiet8 = "$&quiet_8ms"
reset
tran 2.5u 8.1m 0 2.5u
meas tran signal_2ms avg v(out) from=2.0m to=2.1m
meas tran signal_8ms avg v(out) from=8.0m to=8.1m
let shift_2ms_mv = (signal_2ms - $quiet2) * 1e3
let shift_8ms_mv = (signal_8ms - $quiet8) * 1e3
print shift_2ms_mv shift_8ms_mv
.endc

.end
