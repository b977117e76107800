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
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbp dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=r dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vdd dir=inout}
T {vbp} 75 -36 0 1 0.2 0.2 {}
T {vbn} 75 -16 0 1 0.2 0.2 {}
T {r} 75 4 0 1 0.2 0.2 {}
T {vdd} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 -75 0 0 0.3 0.3 {}
T {@name} 80 -75 0 1 0.3 0.3 {}
