v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_vcm} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=rst}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vp}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=pr_MA
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 420 30 420 50 {lab=pr_m}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=pr_m}
N 380 0 360 0 {lab=pr_m}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=pr_m}
N 420 -30 420 -50 {lab=tap}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=tap}
N 420 0 440 0 {lab=tap}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=tap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=pr_MB
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 720 30 720 50 {lab=pr_m}
C {lab_pin.sym} 720 50 0 1 {name=l5 lab=pr_m}
N 680 0 660 0 {lab=pr_m}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=pr_m}
N 720 -30 720 -50 {lab=vp}
C {lab_pin.sym} 720 -50 0 1 {name=l7 lab=vp}
N 720 0 740 0 {lab=tap}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=tap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=pr_MD
W=1
L=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1020 30 1020 50 {lab=tap}
C {lab_pin.sym} 1020 50 0 1 {name=l9 lab=tap}
N 980 0 960 0 {lab=tap}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=tap}
N 1020 -30 1020 -50 {lab=tap}
C {lab_pin.sym} 1020 -50 0 1 {name=l11 lab=tap}
N 1020 0 1040 0 {lab=tap}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=tap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=pr_MR
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1320 30 1320 50 {lab=tap}
C {lab_pin.sym} 1320 50 0 1 {name=l13 lab=tap}
N 1280 0 1260 0 {lab=rstn}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=rstn}
N 1320 -30 1320 -50 {lab=vp}
C {lab_pin.sym} 1320 -50 0 1 {name=l15 lab=vp}
N 1320 0 1340 0 {lab=tap}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=tap}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=ip_MP
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1620 30 1620 50 {lab=rstn}
C {lab_pin.sym} 1620 50 0 1 {name=l17 lab=rstn}
N 1580 0 1560 0 {lab=rst}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=rst}
N 1620 -30 1620 -50 {lab=vdd}
C {lab_pin.sym} 1620 -50 0 1 {name=l19 lab=vdd}
N 1620 0 1640 0 {lab=vdd}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=ip_MD
W=1
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1920 30 1920 50 {lab=vdd}
C {lab_pin.sym} 1920 50 0 1 {name=l21 lab=vdd}
N 1880 0 1860 0 {lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l22 lab=vdd}
N 1920 -30 1920 -50 {lab=vdd}
C {lab_pin.sym} 1920 -50 0 1 {name=l23 lab=vdd}
N 1920 0 1940 0 {lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=in_MN
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2220 -30 2220 -50 {lab=rstn}
C {lab_pin.sym} 2220 -50 0 1 {name=l25 lab=rstn}
N 2180 0 2160 0 {lab=rst}
C {lab_pin.sym} 2160 0 0 0 {name=l26 lab=rst}
N 2220 30 2220 50 {lab=vss}
C {lab_pin.sym} 2220 50 0 1 {name=l27 lab=vss}
N 2220 0 2240 0 {lab=vss}
C {lab_pin.sym} 2240 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=in_MD
W=1
L=0.5
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N 2520 -30 2520 -50 {lab=vss}
C {lab_pin.sym} 2520 -50 0 1 {name=l29 lab=vss}
N 2480 0 2460 0 {lab=vss}
C {lab_pin.sym} 2460 0 0 0 {name=l30 lab=vss}
N 2520 30 2520 50 {lab=vss}
C {lab_pin.sym} 2520 50 0 1 {name=l31 lab=vss}
N 2520 0 2540 0 {lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=r_R1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2800 -30 2800 -50 {lab=r_t1}
C {lab_pin.sym} 2800 -50 0 1 {name=l33 lab=r_t1}
N 2800 30 2800 50 {lab=vss}
C {lab_pin.sym} 2800 50 0 1 {name=l34 lab=vss}
N 2780 0 2760 0 {lab=vss}
C {lab_pin.sym} 2760 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 0 0 0 {name=r_R2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3100 -30 3100 -50 {lab=r_t2}
C {lab_pin.sym} 3100 -50 0 1 {name=l36 lab=r_t2}
N 3100 30 3100 50 {lab=r_t1}
C {lab_pin.sym} 3100 50 0 1 {name=l37 lab=r_t1}
N 3080 0 3060 0 {lab=vss}
C {lab_pin.sym} 3060 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 0 0 0 {name=r_R3
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3400 -30 3400 -50 {lab=r_t3}
C {lab_pin.sym} 3400 -50 0 1 {name=l39 lab=r_t3}
N 3400 30 3400 50 {lab=r_t2}
C {lab_pin.sym} 3400 50 0 1 {name=l40 lab=r_t2}
N 3380 0 3360 0 {lab=vss}
C {lab_pin.sym} 3360 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 0 0 0 {name=r_R4
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3700 -30 3700 -50 {lab=r_t4}
C {lab_pin.sym} 3700 -50 0 1 {name=l42 lab=r_t4}
N 3700 30 3700 50 {lab=r_t3}
C {lab_pin.sym} 3700 50 0 1 {name=l43 lab=r_t3}
N 3680 0 3660 0 {lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 0 0 {name=r_R5
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4000 -30 4000 -50 {lab=r_t5}
C {lab_pin.sym} 4000 -50 0 1 {name=l45 lab=r_t5}
N 4000 30 4000 50 {lab=r_t4}
C {lab_pin.sym} 4000 50 0 1 {name=l46 lab=r_t4}
N 3980 0 3960 0 {lab=vss}
C {lab_pin.sym} 3960 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 0 0 0 {name=r_R6
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4300 -30 4300 -50 {lab=r_t6}
C {lab_pin.sym} 4300 -50 0 1 {name=l48 lab=r_t6}
N 4300 30 4300 50 {lab=r_t5}
C {lab_pin.sym} 4300 50 0 1 {name=l49 lab=r_t5}
N 4280 0 4260 0 {lab=vss}
C {lab_pin.sym} 4260 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=r_R7
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4600 -30 4600 -50 {lab=r_t7}
C {lab_pin.sym} 4600 -50 0 1 {name=l51 lab=r_t7}
N 4600 30 4600 50 {lab=r_t6}
C {lab_pin.sym} 4600 50 0 1 {name=l52 lab=r_t6}
N 4580 0 4560 0 {lab=vss}
C {lab_pin.sym} 4560 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4900 0 0 0 {name=r_R8
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4900 -30 4900 -50 {lab=r_t8}
C {lab_pin.sym} 4900 -50 0 1 {name=l54 lab=r_t8}
N 4900 30 4900 50 {lab=r_t7}
C {lab_pin.sym} 4900 50 0 1 {name=l55 lab=r_t7}
N 4880 0 4860 0 {lab=vss}
C {lab_pin.sym} 4860 0 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5200 0 0 0 {name=r_R9
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5200 -30 5200 -50 {lab=tap}
C {lab_pin.sym} 5200 -50 0 1 {name=l57 lab=tap}
N 5200 30 5200 50 {lab=r_t8}
C {lab_pin.sym} 5200 50 0 1 {name=l58 lab=r_t8}
N 5180 0 5160 0 {lab=vss}
C {lab_pin.sym} 5160 0 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5500 0 0 0 {name=r_R10
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5500 -30 5500 -50 {lab=r_t10}
C {lab_pin.sym} 5500 -50 0 1 {name=l60 lab=r_t10}
N 5500 30 5500 50 {lab=tap}
C {lab_pin.sym} 5500 50 0 1 {name=l61 lab=tap}
N 5480 0 5460 0 {lab=vss}
C {lab_pin.sym} 5460 0 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5800 0 0 0 {name=r_R11
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5800 -30 5800 -50 {lab=r_t11}
C {lab_pin.sym} 5800 -50 0 1 {name=l63 lab=r_t11}
N 5800 30 5800 50 {lab=r_t10}
C {lab_pin.sym} 5800 50 0 1 {name=l64 lab=r_t10}
N 5780 0 5760 0 {lab=vss}
C {lab_pin.sym} 5760 0 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6100 0 0 0 {name=r_R12
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 6100 -30 6100 -50 {lab=r_t12}
C {lab_pin.sym} 6100 -50 0 1 {name=l66 lab=r_t12}
N 6100 30 6100 50 {lab=r_t11}
C {lab_pin.sym} 6100 50 0 1 {name=l67 lab=r_t11}
N 6080 0 6060 0 {lab=vss}
C {lab_pin.sym} 6060 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6400 0 0 0 {name=r_R13
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 6400 -30 6400 -50 {lab=r_t13}
C {lab_pin.sym} 6400 -50 0 1 {name=l69 lab=r_t13}
N 6400 30 6400 50 {lab=r_t12}
C {lab_pin.sym} 6400 50 0 1 {name=l70 lab=r_t12}
N 6380 0 6360 0 {lab=vss}
C {lab_pin.sym} 6360 0 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6700 0 0 0 {name=r_R14
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 6700 -30 6700 -50 {lab=r_t14}
C {lab_pin.sym} 6700 -50 0 1 {name=l72 lab=r_t14}
N 6700 30 6700 50 {lab=r_t13}
C {lab_pin.sym} 6700 50 0 1 {name=l73 lab=r_t13}
N 6680 0 6660 0 {lab=vss}
C {lab_pin.sym} 6660 0 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7000 0 0 0 {name=r_R15
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7000 -30 7000 -50 {lab=r_t15}
C {lab_pin.sym} 7000 -50 0 1 {name=l75 lab=r_t15}
N 7000 30 7000 50 {lab=r_t14}
C {lab_pin.sym} 7000 50 0 1 {name=l76 lab=r_t14}
N 6980 0 6960 0 {lab=vss}
C {lab_pin.sym} 6960 0 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 0 0 0 {name=r_R16
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7300 -30 7300 -50 {lab=r_t16}
C {lab_pin.sym} 7300 -50 0 1 {name=l78 lab=r_t16}
N 7300 30 7300 50 {lab=r_t15}
C {lab_pin.sym} 7300 50 0 1 {name=l79 lab=r_t15}
N 7280 0 7260 0 {lab=vss}
C {lab_pin.sym} 7260 0 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7600 0 0 0 {name=r_R17
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7600 -30 7600 -50 {lab=r_t17}
C {lab_pin.sym} 7600 -50 0 1 {name=l81 lab=r_t17}
N 7600 30 7600 50 {lab=r_t16}
C {lab_pin.sym} 7600 50 0 1 {name=l82 lab=r_t16}
N 7580 0 7560 0 {lab=vss}
C {lab_pin.sym} 7560 0 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7900 0 0 0 {name=r_R18
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7900 -30 7900 -50 {lab=r_t18}
C {lab_pin.sym} 7900 -50 0 1 {name=l84 lab=r_t18}
N 7900 30 7900 50 {lab=r_t17}
C {lab_pin.sym} 7900 50 0 1 {name=l85 lab=r_t17}
N 7880 0 7860 0 {lab=vss}
C {lab_pin.sym} 7860 0 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 8200 0 0 0 {name=r_R19
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 8200 -30 8200 -50 {lab=r_t19}
C {lab_pin.sym} 8200 -50 0 1 {name=l87 lab=r_t19}
N 8200 30 8200 50 {lab=r_t18}
C {lab_pin.sym} 8200 50 0 1 {name=l88 lab=r_t18}
N 8180 0 8160 0 {lab=vss}
C {lab_pin.sym} 8160 0 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 8500 0 0 0 {name=r_R20
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 8500 -30 8500 -50 {lab=vdd}
C {lab_pin.sym} 8500 -50 0 1 {name=l90 lab=vdd}
N 8500 30 8500 50 {lab=r_t19}
C {lab_pin.sym} 8500 50 0 1 {name=l91 lab=r_t19}
N 8480 0 8460 0 {lab=vss}
C {lab_pin.sym} 8460 0 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 8800 0 0 0 {name=r_RD1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 8800 -30 8800 -50 {lab=vss}
C {lab_pin.sym} 8800 -50 0 1 {name=l93 lab=vss}
N 8800 30 8800 50 {lab=vss}
C {lab_pin.sym} 8800 50 0 1 {name=l94 lab=vss}
N 8780 0 8760 0 {lab=vss}
C {lab_pin.sym} 8760 0 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 9100 0 0 0 {name=r_RD2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 9100 -30 9100 -50 {lab=vss}
C {lab_pin.sym} 9100 -50 0 1 {name=l96 lab=vss}
N 9100 30 9100 50 {lab=vss}
C {lab_pin.sym} 9100 50 0 1 {name=l97 lab=vss}
N 9080 0 9060 0 {lab=vss}
C {lab_pin.sym} 9060 0 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9400 0 0 0 {name=CR
model=cap_mim_m3_1
W=28
L=28
MF=4
spiceprefix=X
}
N 9400 -30 9400 -50 {lab=vp}
C {lab_pin.sym} 9400 -50 0 1 {name=l99 lab=vp}
N 9400 30 9400 50 {lab=vss}
C {lab_pin.sym} 9400 50 0 1 {name=l100 lab=vss}
