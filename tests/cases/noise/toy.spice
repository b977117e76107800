* toy.spice  one switch at zero bias in series with a resistor
.subckt toy a out g vss
X0 a g mid vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.5
R2 mid out 100
.ends
