v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=a dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=b dir=inout}
B 5 87.5 17.5 92.5 22.5 {name=w dir=inout}
T {a} 65 -26 0 1 0.2 0.2 {}
T {b} 65 -6 0 1 0.2 0.2 {}
T {w} 65 14 0 1 0.2 0.2 {}
T {@symname} -70 -65 0 0 0.3 0.3 {}
T {@name} 70 -65 0 1 0.3 0.3 {}
