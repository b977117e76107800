* pair.sp  input noise of a pfet pair, sum driven, out at side B's drain

Vdd vdd 0 3.3
Vvp vp 0 1.5
Vin in 0 dc 1.5 ac 1
Xdut in vp out vdd 0 pairtoy

.control
set sqrnoise
op
noise v(out) Vin lin 1 10k 10k 1
setplot noise1
print all
.endc

.end
