v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=t0 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=t1 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=t2 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=t3 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=t4 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=t5 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=t6 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=t7 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=t8 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=vss dir=inout}
T {t0} 75 -96 0 1 0.2 0.2 {}
T {t1} 75 -76 0 1 0.2 0.2 {}
T {t2} 75 -56 0 1 0.2 0.2 {}
T {t3} 75 -36 0 1 0.2 0.2 {}
T {t4} 75 -16 0 1 0.2 0.2 {}
T {t5} 75 4 0 1 0.2 0.2 {}
T {t6} 75 24 0 1 0.2 0.2 {}
T {t7} 75 44 0 1 0.2 0.2 {}
T {t8} 75 64 0 1 0.2 0.2 {}
T {vss} 75 84 0 1 0.2 0.2 {}
T {@symname} -80 -135 0 0 0.3 0.3 {}
T {@name} 80 -135 0 1 0.3 0.3 {}
