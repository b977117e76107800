v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_opamp} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vn}
C {ipin.sym} 0 40 0 0 {name=p2 lab=vp}
C {opin.sym} 0 80 0 0 {name=p3 lab=out}
C {iopin.sym} 0 120 0 0 {name=p4 lab=ib}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=load_M0
W=12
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 420 -30 420 -50 {lab=x}
C {lab_pin.sym} 420 -50 0 1 {name=l1 lab=x}
N 380 0 360 0 {lab=x}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=x}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=vss}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=load_M1
W=12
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 720 -30 720 -50 {lab=o1}
C {lab_pin.sym} 720 -50 0 1 {name=l5 lab=o1}
N 680 0 660 0 {lab=x}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=x}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l7 lab=vss}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=load_MD
W=12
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1020 -30 1020 -50 {lab=vss}
C {lab_pin.sym} 1020 -50 0 1 {name=l9 lab=vss}
N 980 0 960 0 {lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=vss}
N 1020 30 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l11 lab=vss}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=stage_M6
W=10
L=1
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
N 1320 -30 1320 -50 {lab=out}
C {lab_pin.sym} 1320 -50 0 1 {name=l13 lab=out}
N 1280 0 1260 0 {lab=o1}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=o1}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l15 lab=vss}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=stage_MD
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 1620 -30 1620 -50 {lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l17 lab=vss}
N 1580 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=vss}
N 1620 30 1620 50 {lab=vss}
C {lab_pin.sym} 1620 50 0 1 {name=l19 lab=vss}
N 1620 0 1640 0 {lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=pair_MA
W=20
L=2
nf=1
mult=24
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
N 1920 30 1920 50 {lab=x}
C {lab_pin.sym} 1920 50 0 1 {name=l21 lab=x}
N 1880 0 1860 0 {lab=vn}
C {lab_pin.sym} 1860 0 0 0 {name=l22 lab=vn}
N 1920 -30 1920 -50 {lab=t}
C {lab_pin.sym} 1920 -50 0 1 {name=l23 lab=t}
N 1920 0 1940 0 {lab=vdd}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=pair_MB
W=20
L=2
nf=1
mult=24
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
N 2220 30 2220 50 {lab=o1}
C {lab_pin.sym} 2220 50 0 1 {name=l25 lab=o1}
N 2180 0 2160 0 {lab=vp}
C {lab_pin.sym} 2160 0 0 0 {name=l26 lab=vp}
N 2220 -30 2220 -50 {lab=t}
C {lab_pin.sym} 2220 -50 0 1 {name=l27 lab=t}
N 2220 0 2240 0 {lab=vdd}
C {lab_pin.sym} 2240 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=pair_MD
W=20
L=2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
N 2520 30 2520 50 {lab=vdd}
C {lab_pin.sym} 2520 50 0 1 {name=l29 lab=vdd}
N 2480 0 2460 0 {lab=vdd}
C {lab_pin.sym} 2460 0 0 0 {name=l30 lab=vdd}
N 2520 -30 2520 -50 {lab=vdd}
C {lab_pin.sym} 2520 -50 0 1 {name=l31 lab=vdd}
N 2520 0 2540 0 {lab=vdd}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=bias_M0
W=4
L=2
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
N 2820 30 2820 50 {lab=ib}
C {lab_pin.sym} 2820 50 0 1 {name=l33 lab=ib}
N 2780 0 2760 0 {lab=ib}
C {lab_pin.sym} 2760 0 0 0 {name=l34 lab=ib}
N 2820 -30 2820 -50 {lab=vdd}
C {lab_pin.sym} 2820 -50 0 1 {name=l35 lab=vdd}
N 2820 0 2840 0 {lab=vdd}
C {lab_pin.sym} 2840 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 0 0 0 {name=bias_M1
W=4
L=2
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
N 3120 30 3120 50 {lab=t}
C {lab_pin.sym} 3120 50 0 1 {name=l37 lab=t}
N 3080 0 3060 0 {lab=ib}
C {lab_pin.sym} 3060 0 0 0 {name=l38 lab=ib}
N 3120 -30 3120 -50 {lab=vdd}
C {lab_pin.sym} 3120 -50 0 1 {name=l39 lab=vdd}
N 3120 0 3140 0 {lab=vdd}
C {lab_pin.sym} 3140 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=bias_M2
W=4
L=2
nf=1
mult=17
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
N 3420 30 3420 50 {lab=out}
C {lab_pin.sym} 3420 50 0 1 {name=l41 lab=out}
N 3380 0 3360 0 {lab=ib}
C {lab_pin.sym} 3360 0 0 0 {name=l42 lab=ib}
N 3420 -30 3420 -50 {lab=vdd}
C {lab_pin.sym} 3420 -50 0 1 {name=l43 lab=vdd}
N 3420 0 3440 0 {lab=vdd}
C {lab_pin.sym} 3440 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 0 0 0 {name=bias_MD
W=4
L=2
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
N 3720 30 3720 50 {lab=vdd}
C {lab_pin.sym} 3720 50 0 1 {name=l45 lab=vdd}
N 3680 0 3660 0 {lab=vdd}
C {lab_pin.sym} 3660 0 0 0 {name=l46 lab=vdd}
N 3720 -30 3720 -50 {lab=vdd}
C {lab_pin.sym} 3720 -50 0 1 {name=l47 lab=vdd}
N 3720 0 3740 0 {lab=vdd}
C {lab_pin.sym} 3740 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 0 0 {name=rz_R1
L=2.3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4000 -30 4000 -50 {lab=rz_t1}
C {lab_pin.sym} 4000 -50 0 1 {name=l49 lab=rz_t1}
N 4000 30 4000 50 {lab=z}
C {lab_pin.sym} 4000 50 0 1 {name=l50 lab=z}
N 3980 0 3960 0 {lab=vss}
C {lab_pin.sym} 3960 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 0 0 0 {name=rz_R2
L=2.3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4300 -30 4300 -50 {lab=o1}
C {lab_pin.sym} 4300 -50 0 1 {name=l52 lab=o1}
N 4300 30 4300 50 {lab=rz_t1}
C {lab_pin.sym} 4300 50 0 1 {name=l53 lab=rz_t1}
N 4280 0 4260 0 {lab=vss}
C {lab_pin.sym} 4260 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=rz_RD1
L=2.3
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4600 -30 4600 -50 {lab=vss}
C {lab_pin.sym} 4600 -50 0 1 {name=l55 lab=vss}
N 4600 30 4600 50 {lab=vss}
C {lab_pin.sym} 4600 50 0 1 {name=l56 lab=vss}
N 4580 0 4560 0 {lab=vss}
C {lab_pin.sym} 4560 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4900 0 0 0 {name=rz_RD2
L=2.3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 0 0 0 {name=cc_C0
model=cap_mim_m3_1
W=22.4
L=22.4
MF=4
spiceprefix=X
}
N 5200 -30 5200 -50 {lab=z}
C {lab_pin.sym} 5200 -50 0 1 {name=l61 lab=z}
N 5200 30 5200 50 {lab=out}
C {lab_pin.sym} 5200 50 0 1 {name=l62 lab=out}
