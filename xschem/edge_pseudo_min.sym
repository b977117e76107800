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
L 4 -80 -30 -100 -30 {}
L 4 80 30 100 30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=a dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=b dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=w dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rst dir=in}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {a} 75 -36 0 1 0.2 0.2 {}
T {b} 75 -16 0 1 0.2 0.2 {}
T {w} 75 4 0 1 0.2 0.2 {}
T {rst} -75 -36 0 0 0.2 0.2 {}
T {vss} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 -75 0 0 0.3 0.3 {}
T {@name} 80 -75 0 1 0.3 0.3 {}
