v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 -80 -30 -100 -30 {}
L 4 -80 -10 -100 -10 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vn dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vp dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=out dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ib dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {vn} -75 -36 0 0 0.2 0.2 {}
T {vp} -75 -16 0 0 0.2 0.2 {}
T {out} 75 -36 0 1 0.2 0.2 {}
T {ib} 75 -16 0 1 0.2 0.2 {}
T {vdd} 75 4 0 1 0.2 0.2 {}
T {vss} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 -75 0 0 0.3 0.3 {}
T {@name} 80 -75 0 1 0.3 0.3 {}
