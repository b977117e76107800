v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_bias} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=ib}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} 0 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=p_MP1
W=10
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
N 420 30 420 50 {lab=vbp}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=vbp}
N 380 0 360 0 {lab=vbp}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=vbp}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=vdd}
N 420 0 440 0 {lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=p_MP2
W=10
L=1
nf=1
mult=8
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
N 720 30 720 50 {lab=vbn}
C {lab_pin.sym} 720 50 0 1 {name=l5 lab=vbn}
N 680 0 660 0 {lab=vbp}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=vbp}
N 720 -30 720 -50 {lab=r}
C {lab_pin.sym} 720 -50 0 1 {name=l7 lab=r}
N 720 0 740 0 {lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=p_MD
W=10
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
N 1020 30 1020 50 {lab=vdd}
C {lab_pin.sym} 1020 50 0 1 {name=l9 lab=vdd}
N 980 0 960 0 {lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=vdd}
N 1020 -30 1020 -50 {lab=vdd}
C {lab_pin.sym} 1020 -50 0 1 {name=l11 lab=vdd}
N 1020 0 1040 0 {lab=vdd}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=weak_MS1
W=0.42
L=20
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
N 1320 30 1320 50 {lab=weak_s1}
C {lab_pin.sym} 1320 50 0 1 {name=l13 lab=weak_s1}
N 1280 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=vss}
N 1320 -30 1320 -50 {lab=vdd}
C {lab_pin.sym} 1320 -50 0 1 {name=l15 lab=vdd}
N 1320 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=weak_MS2
W=0.42
L=20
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
N 1620 30 1620 50 {lab=su}
C {lab_pin.sym} 1620 50 0 1 {name=l17 lab=su}
N 1580 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=vss}
N 1620 -30 1620 -50 {lab=weak_s1}
C {lab_pin.sym} 1620 -50 0 1 {name=l19 lab=weak_s1}
N 1620 0 1640 0 {lab=vdd}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=weak_MD
W=0.42
L=20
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 0 0 0 {name=n_MN2
W=8
L=4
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
N 2220 -30 2220 -50 {lab=vbn}
C {lab_pin.sym} 2220 -50 0 1 {name=l25 lab=vbn}
N 2180 0 2160 0 {lab=vbn}
C {lab_pin.sym} 2160 0 0 0 {name=l26 lab=vbn}
N 2220 30 2220 50 {lab=vss}
C {lab_pin.sym} 2220 50 0 1 {name=l27 lab=vss}
N 2220 0 2240 0 {lab=vss}
C {lab_pin.sym} 2240 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 0 0 0 {name=n_MN1
W=8
L=4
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
N 2520 -30 2520 -50 {lab=vbp}
C {lab_pin.sym} 2520 -50 0 1 {name=l29 lab=vbp}
N 2480 0 2460 0 {lab=vbn}
C {lab_pin.sym} 2460 0 0 0 {name=l30 lab=vbn}
N 2520 30 2520 50 {lab=vss}
C {lab_pin.sym} 2520 50 0 1 {name=l31 lab=vss}
N 2520 0 2540 0 {lab=vss}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=n_MN3
W=8
L=4
nf=1
mult=4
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
N 2820 -30 2820 -50 {lab=ib}
C {lab_pin.sym} 2820 -50 0 1 {name=l33 lab=ib}
N 2780 0 2760 0 {lab=vbn}
C {lab_pin.sym} 2760 0 0 0 {name=l34 lab=vbn}
N 2820 30 2820 50 {lab=vss}
C {lab_pin.sym} 2820 50 0 1 {name=l35 lab=vss}
N 2820 0 2840 0 {lab=vss}
C {lab_pin.sym} 2840 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 0 0 0 {name=n_MS3
W=8
L=4
nf=1
mult=4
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
N 3120 -30 3120 -50 {lab=su}
C {lab_pin.sym} 3120 -50 0 1 {name=l37 lab=su}
N 3080 0 3060 0 {lab=vbn}
C {lab_pin.sym} 3060 0 0 0 {name=l38 lab=vbn}
N 3120 30 3120 50 {lab=vss}
C {lab_pin.sym} 3120 50 0 1 {name=l39 lab=vss}
N 3120 0 3140 0 {lab=vss}
C {lab_pin.sym} 3140 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3400 0 0 0 {name=n_MS4
W=8
L=4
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
N 3420 -30 3420 -50 {lab=vbp}
C {lab_pin.sym} 3420 -50 0 1 {name=l41 lab=vbp}
N 3380 0 3360 0 {lab=su}
C {lab_pin.sym} 3360 0 0 0 {name=l42 lab=su}
N 3420 30 3420 50 {lab=vss}
C {lab_pin.sym} 3420 50 0 1 {name=l43 lab=vss}
N 3420 0 3440 0 {lab=vss}
C {lab_pin.sym} 3440 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 0 0 0 {name=n_MD
W=8
L=4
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
N 3720 -30 3720 -50 {lab=vss}
C {lab_pin.sym} 3720 -50 0 1 {name=l45 lab=vss}
N 3680 0 3660 0 {lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l46 lab=vss}
N 3720 30 3720 50 {lab=vss}
C {lab_pin.sym} 3720 50 0 1 {name=l47 lab=vss}
N 3720 0 3740 0 {lab=vss}
C {lab_pin.sym} 3740 0 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 0 0 {name=r_R1
L=23.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4000 -30 4000 -50 {lab=r_t1}
C {lab_pin.sym} 4000 -50 0 1 {name=l49 lab=r_t1}
N 4000 30 4000 50 {lab=r}
C {lab_pin.sym} 4000 50 0 1 {name=l50 lab=r}
N 3980 0 3960 0 {lab=vss}
C {lab_pin.sym} 3960 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 0 0 0 {name=r_R2
L=23.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4300 -30 4300 -50 {lab=r_t2}
C {lab_pin.sym} 4300 -50 0 1 {name=l52 lab=r_t2}
N 4300 30 4300 50 {lab=r_t1}
C {lab_pin.sym} 4300 50 0 1 {name=l53 lab=r_t1}
N 4280 0 4260 0 {lab=vss}
C {lab_pin.sym} 4260 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=r_R3
L=23.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4600 -30 4600 -50 {lab=vdd}
C {lab_pin.sym} 4600 -50 0 1 {name=l55 lab=vdd}
N 4600 30 4600 50 {lab=r_t2}
C {lab_pin.sym} 4600 50 0 1 {name=l56 lab=r_t2}
N 4580 0 4560 0 {lab=vss}
C {lab_pin.sym} 4560 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4900 0 0 0 {name=r_RD1
L=23.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4900 -30 4900 -50 {lab=vss}
C {lab_pin.sym} 4900 -50 0 1 {name=l58 lab=vss}
N 4900 30 4900 50 {lab=vss}
C {lab_pin.sym} 4900 50 0 1 {name=l59 lab=vss}
N 4880 0 4860 0 {lab=vss}
C {lab_pin.sym} 4860 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5200 0 0 0 {name=r_RD2
L=23.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5200 -30 5200 -50 {lab=vss}
C {lab_pin.sym} 5200 -50 0 1 {name=l61 lab=vss}
N 5200 30 5200 50 {lab=vss}
C {lab_pin.sym} 5200 50 0 1 {name=l62 lab=vss}
N 5180 0 5160 0 {lab=vss}
C {lab_pin.sym} 5160 0 0 0 {name=l63 lab=vss}
