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
B 5 97.5 -32.5 102.5 -27.5 {name=t0 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=t1 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=t2 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
T {t0} 75 -36 0 1 0.2 0.2 {}
T {t1} 75 -16 0 1 0.2 0.2 {}
T {t2} 75 4 0 1 0.2 0.2 {}
T {vss} 75 24 0 1 0.2 0.2 {}
T {@symname} -80 -75 0 0 0.3 0.3 {}
T {@name} 80 -75 0 1 0.3 0.3 {}
