v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string_2x0p51} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=t0}
C {iopin.sym} 0 40 0 0 {name=p2 lab=t1}
C {iopin.sym} 0 80 0 0 {name=p3 lab=t2}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1
L=0.51
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 400 -30 400 -50 {lab=t1}
C {lab_pin.sym} 400 -50 0 1 {name=l1 lab=t1}
N 400 30 400 50 {lab=t0}
C {lab_pin.sym} 400 50 0 1 {name=l2 lab=t0}
N 380 0 360 0 {lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=R2
L=0.51
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 700 -30 700 -50 {lab=t2}
C {lab_pin.sym} 700 -50 0 1 {name=l4 lab=t2}
N 700 30 700 50 {lab=t1}
C {lab_pin.sym} 700 50 0 1 {name=l5 lab=t1}
N 680 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RD1
L=0.51
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1000 -30 1000 -50 {lab=vss}
C {lab_pin.sym} 1000 -50 0 1 {name=l7 lab=vss}
N 1000 30 1000 50 {lab=vss}
C {lab_pin.sym} 1000 50 0 1 {name=l8 lab=vss}
N 980 0 960 0 {lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=RD2
L=0.51
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1300 -30 1300 -50 {lab=vss}
C {lab_pin.sym} 1300 -50 0 1 {name=l10 lab=vss}
N 1300 30 1300 50 {lab=vss}
C {lab_pin.sym} 1300 50 0 1 {name=l11 lab=vss}
N 1280 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=vss}
