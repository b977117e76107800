v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=ib dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=su dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
T {vbn} 75 -46 0 1 0.2 0.2 {}
T {vbp} 75 -26 0 1 0.2 0.2 {}
T {ib} 75 -6 0 1 0.2 0.2 {}
T {su} 75 14 0 1 0.2 0.2 {}
T {vss} 75 34 0 1 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.3 0.3 {}
T {@name} 80 -85 0 1 0.3 0.3 {}
