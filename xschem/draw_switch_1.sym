v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -80 -20 -100 -20 {}
L 4 -80 0 -100 0 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=in dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=b0 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=p0 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {in} -75 -26 0 0 0.2 0.2 {}
T {b0} -75 -6 0 0 0.2 0.2 {}
T {p0} 75 -26 0 1 0.2 0.2 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -80 -65 0 0 0.3 0.3 {}
T {@name} 80 -65 0 1 0.3 0.3 {}
