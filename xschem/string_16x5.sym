v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 80 -190 80 190 {}
L 4 80 190 -80 190 {}
L 4 -80 190 -80 -190 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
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
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 80 170 100 170 {}
B 5 97.5 -172.5 102.5 -167.5 {name=t0 dir=inout}
B 5 97.5 -152.5 102.5 -147.5 {name=t1 dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=t2 dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=t3 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=t4 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=t5 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=t6 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=t7 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=t8 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=t9 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=t10 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=t11 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=t12 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=t13 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=t14 dir=inout}
B 5 97.5 127.5 102.5 132.5 {name=t15 dir=inout}
B 5 97.5 147.5 102.5 152.5 {name=t16 dir=inout}
B 5 97.5 167.5 102.5 172.5 {name=vss dir=inout}
T {t0} 75 -176 0 1 0.2 0.2 {}
T {t1} 75 -156 0 1 0.2 0.2 {}
T {t2} 75 -136 0 1 0.2 0.2 {}
T {t3} 75 -116 0 1 0.2 0.2 {}
T {t4} 75 -96 0 1 0.2 0.2 {}
T {t5} 75 -76 0 1 0.2 0.2 {}
T {t6} 75 -56 0 1 0.2 0.2 {}
T {t7} 75 -36 0 1 0.2 0.2 {}
T {t8} 75 -16 0 1 0.2 0.2 {}
T {t9} 75 4 0 1 0.2 0.2 {}
T {t10} 75 24 0 1 0.2 0.2 {}
T {t11} 75 44 0 1 0.2 0.2 {}
T {t12} 75 64 0 1 0.2 0.2 {}
T {t13} 75 84 0 1 0.2 0.2 {}
T {t14} 75 104 0 1 0.2 0.2 {}
T {t15} 75 124 0 1 0.2 0.2 {}
T {t16} 75 144 0 1 0.2 0.2 {}
T {vss} 75 164 0 1 0.2 0.2 {}
T {@symname} -80 -215 0 0 0.3 0.3 {}
T {@name} 80 -215 0 1 0.3 0.3 {}
