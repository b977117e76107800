* toy.sp  input noise of a switch between two resistors

Vg g 0 3.3
Vin in 0 dc 0 ac 1
R1 in a 1k
Xdut a out g 0 toy
Rl out 0 1k

.control
set sqrnoise
op
noise v(out) Vin lin 1 10k 10k 1
setplot noise1
print all
.endc

.end
