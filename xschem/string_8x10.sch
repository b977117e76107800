v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string_8x10} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=t0}
C {iopin.sym} 0 40 0 0 {name=p2 lab=t1}
C {iopin.sym} 0 80 0 0 {name=p3 lab=t2}
C {iopin.sym} 0 120 0 0 {name=p4 lab=t3}
C {iopin.sym} 0 160 0 0 {name=p5 lab=t4}
C {iopin.sym} 0 200 0 0 {name=p6 lab=t5}
C {iopin.sym} 0 240 0 0 {name=p7 lab=t6}
C {iopin.sym} 0 280 0 0 {name=p8 lab=t7}
C {iopin.sym} 0 320 0 0 {name=p9 lab=t8}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1
L=10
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
L=10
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R3
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1000 -30 1000 -50 {lab=t3}
C {lab_pin.sym} 1000 -50 0 1 {name=l7 lab=t3}
N 1000 30 1000 50 {lab=t2}
C {lab_pin.sym} 1000 50 0 1 {name=l8 lab=t2}
N 980 0 960 0 {lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R4
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1300 -30 1300 -50 {lab=t4}
C {lab_pin.sym} 1300 -50 0 1 {name=l10 lab=t4}
N 1300 30 1300 50 {lab=t3}
C {lab_pin.sym} 1300 50 0 1 {name=l11 lab=t3}
N 1280 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R5
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1600 -30 1600 -50 {lab=t5}
C {lab_pin.sym} 1600 -50 0 1 {name=l13 lab=t5}
N 1600 30 1600 50 {lab=t4}
C {lab_pin.sym} 1600 50 0 1 {name=l14 lab=t4}
N 1580 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 0 0 0 {name=R6
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1900 -30 1900 -50 {lab=t6}
C {lab_pin.sym} 1900 -50 0 1 {name=l16 lab=t6}
N 1900 30 1900 50 {lab=t5}
C {lab_pin.sym} 1900 50 0 1 {name=l17 lab=t5}
N 1880 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 0 0 {name=R7
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2200 -30 2200 -50 {lab=t7}
C {lab_pin.sym} 2200 -50 0 1 {name=l19 lab=t7}
N 2200 30 2200 50 {lab=t6}
C {lab_pin.sym} 2200 50 0 1 {name=l20 lab=t6}
N 2180 0 2160 0 {lab=vss}
C {lab_pin.sym} 2160 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=R8
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2500 -30 2500 -50 {lab=t8}
C {lab_pin.sym} 2500 -50 0 1 {name=l22 lab=t8}
N 2500 30 2500 50 {lab=t7}
C {lab_pin.sym} 2500 50 0 1 {name=l23 lab=t7}
N 2480 0 2460 0 {lab=vss}
C {lab_pin.sym} 2460 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=RD1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2800 -30 2800 -50 {lab=vss}
C {lab_pin.sym} 2800 -50 0 1 {name=l25 lab=vss}
N 2800 30 2800 50 {lab=vss}
C {lab_pin.sym} 2800 50 0 1 {name=l26 lab=vss}
N 2780 0 2760 0 {lab=vss}
C {lab_pin.sym} 2760 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 0 0 0 {name=RD2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3100 -30 3100 -50 {lab=vss}
C {lab_pin.sym} 3100 -50 0 1 {name=l28 lab=vss}
N 3100 30 3100 50 {lab=vss}
C {lab_pin.sym} 3100 50 0 1 {name=l29 lab=vss}
N 3080 0 3060 0 {lab=vss}
C {lab_pin.sym} 3060 0 0 0 {name=l30 lab=vss}
