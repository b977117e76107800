v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_1_3_5_u20} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=top}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b0}
C {iopin.sym} 0 80 0 0 {name=p3 lab=b1}
C {iopin.sym} 0 120 0 0 {name=p4 lab=b2}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C0
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X
}
N 400 -30 400 -50 {lab=top}
C {lab_pin.sym} 400 -50 0 1 {name=l1 lab=top}
N 400 30 400 50 {lab=b0}
C {lab_pin.sym} 400 50 0 1 {name=l2 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1
model=cap_mim_m3_1
W=20
L=20
MF=3
spiceprefix=X
}
N 700 -30 700 -50 {lab=top}
C {lab_pin.sym} 700 -50 0 1 {name=l3 lab=top}
N 700 30 700 50 {lab=b1}
C {lab_pin.sym} 700 50 0 1 {name=l4 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2
model=cap_mim_m3_1
W=20
L=20
MF=5
spiceprefix=X
}
N 1000 -30 1000 -50 {lab=top}
C {lab_pin.sym} 1000 -50 0 1 {name=l5 lab=top}
N 1000 30 1000 50 {lab=b2}
C {lab_pin.sym} 1000 50 0 1 {name=l6 lab=b2}
