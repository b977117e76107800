v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=top dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=b0 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=b1 dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=b2 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=b3 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=b4 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
T {top} 75 -66 0 1 0.2 0.2 {}
T {b0} 75 -46 0 1 0.2 0.2 {}
T {b1} 75 -26 0 1 0.2 0.2 {}
T {b2} 75 -6 0 1 0.2 0.2 {}
T {b3} 75 14 0 1 0.2 0.2 {}
T {b4} 75 34 0 1 0.2 0.2 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} -80 -105 0 0 0.3 0.3 {}
T {@name} 80 -105 0 1 0.3 0.3 {}
