* pair.spice  a pfet pair on an ideal tail with resistor loads, its nets
* named as in the extracted VGA: gates on sum and vp, sources on xa_t

.subckt pairtoy sum vp out vdd vss
X1 xa_x__a_1 sum xa_t__a_2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
X2 out vp xa_t vdd sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=2
Rt xa_t__a_2 xa_t 0.01
I1 vdd xa_t 20u
R3 xa_x__a_1 vss 50k
R4 out vss 50k
.ends
