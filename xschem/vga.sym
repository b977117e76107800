v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -80 -50 -100 -50 {}
L 4 -80 -30 -100 -30 {}
L 4 -80 -10 -100 -10 {}
L 4 -80 10 -100 10 {}
L 4 -80 30 -100 30 {}
L 4 -80 50 -100 50 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=in dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=g0 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=g1 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=g2 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=g3 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=rst dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
T {in} -75 -56 0 0 0.2 0.2 {}
T {g0} -75 -36 0 0 0.2 0.2 {}
T {g1} -75 -16 0 0 0.2 0.2 {}
T {g2} -75 4 0 0 0.2 0.2 {}
T {g3} -75 24 0 0 0.2 0.2 {}
T {rst} -75 44 0 0 0.2 0.2 {}
T {out} 75 -56 0 1 0.2 0.2 {}
T {vdd} 75 -36 0 1 0.2 0.2 {}
T {vss} 75 -16 0 1 0.2 0.2 {}
T {@symname} -80 -95 0 0 0.3 0.3 {}
T {@name} 80 -95 0 1 0.3 0.3 {}
