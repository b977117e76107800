v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string_16x5} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=t0}
C {iopin.sym} 0 40 0 0 {name=p2 lab=t1}
C {iopin.sym} 0 80 0 0 {name=p3 lab=t2}
C {iopin.sym} 0 120 0 0 {name=p4 lab=t3}
C {iopin.sym} 0 160 0 0 {name=p5 lab=t4}
C {iopin.sym} 0 200 0 0 {name=p6 lab=t5}
C {iopin.sym} 0 240 0 0 {name=p7 lab=t6}
C {iopin.sym} 0 280 0 0 {name=p8 lab=t7}
C {iopin.sym} 0 320 0 0 {name=p9 lab=t8}
C {iopin.sym} 0 360 0 0 {name=p10 lab=t9}
C {iopin.sym} 0 400 0 0 {name=p11 lab=t10}
C {iopin.sym} 0 440 0 0 {name=p12 lab=t11}
C {iopin.sym} 0 480 0 0 {name=p13 lab=t12}
C {iopin.sym} 0 520 0 0 {name=p14 lab=t13}
C {iopin.sym} 0 560 0 0 {name=p15 lab=t14}
C {iopin.sym} 0 600 0 0 {name=p16 lab=t15}
C {iopin.sym} 0 640 0 0 {name=p17 lab=t16}
C {iopin.sym} 0 680 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1
L=5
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
L=5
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
L=5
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
L=5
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
L=5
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
L=5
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
L=5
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
L=5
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
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=R9
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2800 -30 2800 -50 {lab=t9}
C {lab_pin.sym} 2800 -50 0 1 {name=l25 lab=t9}
N 2800 30 2800 50 {lab=t8}
C {lab_pin.sym} 2800 50 0 1 {name=l26 lab=t8}
N 2780 0 2760 0 {lab=vss}
C {lab_pin.sym} 2760 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 0 0 0 {name=R10
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3100 -30 3100 -50 {lab=t10}
C {lab_pin.sym} 3100 -50 0 1 {name=l28 lab=t10}
N 3100 30 3100 50 {lab=t9}
C {lab_pin.sym} 3100 50 0 1 {name=l29 lab=t9}
N 3080 0 3060 0 {lab=vss}
C {lab_pin.sym} 3060 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 0 0 0 {name=R11
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3400 -30 3400 -50 {lab=t11}
C {lab_pin.sym} 3400 -50 0 1 {name=l31 lab=t11}
N 3400 30 3400 50 {lab=t10}
C {lab_pin.sym} 3400 50 0 1 {name=l32 lab=t10}
N 3380 0 3360 0 {lab=vss}
C {lab_pin.sym} 3360 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 0 0 0 {name=R12
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3700 -30 3700 -50 {lab=t12}
C {lab_pin.sym} 3700 -50 0 1 {name=l34 lab=t12}
N 3700 30 3700 50 {lab=t11}
C {lab_pin.sym} 3700 50 0 1 {name=l35 lab=t11}
N 3680 0 3660 0 {lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 0 0 {name=R13
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4000 -30 4000 -50 {lab=t13}
C {lab_pin.sym} 4000 -50 0 1 {name=l37 lab=t13}
N 4000 30 4000 50 {lab=t12}
C {lab_pin.sym} 4000 50 0 1 {name=l38 lab=t12}
N 3980 0 3960 0 {lab=vss}
C {lab_pin.sym} 3960 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 0 0 0 {name=R14
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4300 -30 4300 -50 {lab=t14}
C {lab_pin.sym} 4300 -50 0 1 {name=l40 lab=t14}
N 4300 30 4300 50 {lab=t13}
C {lab_pin.sym} 4300 50 0 1 {name=l41 lab=t13}
N 4280 0 4260 0 {lab=vss}
C {lab_pin.sym} 4260 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=R15
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4600 -30 4600 -50 {lab=t15}
C {lab_pin.sym} 4600 -50 0 1 {name=l43 lab=t15}
N 4600 30 4600 50 {lab=t14}
C {lab_pin.sym} 4600 50 0 1 {name=l44 lab=t14}
N 4580 0 4560 0 {lab=vss}
C {lab_pin.sym} 4560 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4900 0 0 0 {name=R16
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4900 -30 4900 -50 {lab=t16}
C {lab_pin.sym} 4900 -50 0 1 {name=l46 lab=t16}
N 4900 30 4900 50 {lab=t15}
C {lab_pin.sym} 4900 50 0 1 {name=l47 lab=t15}
N 4880 0 4860 0 {lab=vss}
C {lab_pin.sym} 4860 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5200 0 0 0 {name=RD1
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5200 -30 5200 -50 {lab=vss}
C {lab_pin.sym} 5200 -50 0 1 {name=l49 lab=vss}
N 5200 30 5200 50 {lab=vss}
C {lab_pin.sym} 5200 50 0 1 {name=l50 lab=vss}
N 5180 0 5160 0 {lab=vss}
C {lab_pin.sym} 5160 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5500 0 0 0 {name=RD2
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5500 -30 5500 -50 {lab=vss}
C {lab_pin.sym} 5500 -50 0 1 {name=l52 lab=vss}
N 5500 30 5500 50 {lab=vss}
C {lab_pin.sym} 5500 50 0 1 {name=l53 lab=vss}
N 5480 0 5460 0 {lab=vss}
C {lab_pin.sym} 5460 0 0 0 {name=l54 lab=vss}
