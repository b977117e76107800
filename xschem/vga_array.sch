v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_array} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {ipin.sym} 0 40 0 0 {name=p2 lab=g0}
C {ipin.sym} 0 80 0 0 {name=p3 lab=g1}
C {ipin.sym} 0 120 0 0 {name=p4 lab=g2}
C {ipin.sym} 0 160 0 0 {name=p5 lab=g3}
C {ipin.sym} 0 200 0 0 {name=p6 lab=rst}
C {iopin.sym} 0 240 0 0 {name=p7 lab=sum}
C {iopin.sym} 0 280 0 0 {name=p8 lab=out}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} 0 360 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=f1_MA
W=0.42
L=8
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
N 420 30 420 50 {lab=f1_m}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=f1_m}
N 380 0 360 0 {lab=f1_m}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=f1_m}
N 420 -30 420 -50 {lab=sum}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=sum}
N 420 0 440 0 {lab=f1_m}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=f1_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=f1_MB
W=0.42
L=8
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
N 720 30 720 50 {lab=f1_m}
C {lab_pin.sym} 720 50 0 1 {name=l5 lab=f1_m}
N 680 0 660 0 {lab=f1_m}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=f1_m}
N 720 -30 720 -50 {lab=f1}
C {lab_pin.sym} 720 -50 0 1 {name=l7 lab=f1}
N 720 0 740 0 {lab=f1_m}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=f1_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=f1_MD
W=0.42
L=8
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
N 1020 30 1020 50 {lab=f1_m}
C {lab_pin.sym} 1020 50 0 1 {name=l9 lab=f1_m}
N 980 0 960 0 {lab=f1_m}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=f1_m}
N 1020 -30 1020 -50 {lab=f1_m}
C {lab_pin.sym} 1020 -50 0 1 {name=l11 lab=f1_m}
N 1020 0 1040 0 {lab=f1_m}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=f1_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=f1_MR
W=0.42
L=8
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
N 1320 30 1320 50 {lab=sum}
C {lab_pin.sym} 1320 50 0 1 {name=l13 lab=sum}
N 1280 0 1260 0 {lab=rstn}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=rstn}
N 1320 -30 1320 -50 {lab=f1}
C {lab_pin.sym} 1320 -50 0 1 {name=l15 lab=f1}
N 1320 0 1340 0 {lab=f1_m}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=f1_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=f2_MA
W=0.42
L=8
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
N 1620 30 1620 50 {lab=f2_m}
C {lab_pin.sym} 1620 50 0 1 {name=l17 lab=f2_m}
N 1580 0 1560 0 {lab=f2_m}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=f2_m}
N 1620 -30 1620 -50 {lab=f1}
C {lab_pin.sym} 1620 -50 0 1 {name=l19 lab=f1}
N 1620 0 1640 0 {lab=f2_m}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=f2_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=f2_MB
W=0.42
L=8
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
N 1920 30 1920 50 {lab=f2_m}
C {lab_pin.sym} 1920 50 0 1 {name=l21 lab=f2_m}
N 1880 0 1860 0 {lab=f2_m}
C {lab_pin.sym} 1860 0 0 0 {name=l22 lab=f2_m}
N 1920 -30 1920 -50 {lab=f2}
C {lab_pin.sym} 1920 -50 0 1 {name=l23 lab=f2}
N 1920 0 1940 0 {lab=f2_m}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=f2_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=f2_MD
W=0.42
L=8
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
N 2220 30 2220 50 {lab=f2_m}
C {lab_pin.sym} 2220 50 0 1 {name=l25 lab=f2_m}
N 2180 0 2160 0 {lab=f2_m}
C {lab_pin.sym} 2160 0 0 0 {name=l26 lab=f2_m}
N 2220 -30 2220 -50 {lab=f2_m}
C {lab_pin.sym} 2220 -50 0 1 {name=l27 lab=f2_m}
N 2220 0 2240 0 {lab=f2_m}
C {lab_pin.sym} 2240 0 0 1 {name=l28 lab=f2_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 0 0 0 {name=f2_MR
W=0.42
L=8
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
N 2520 30 2520 50 {lab=f1}
C {lab_pin.sym} 2520 50 0 1 {name=l29 lab=f1}
N 2480 0 2460 0 {lab=rstn}
C {lab_pin.sym} 2460 0 0 0 {name=l30 lab=rstn}
N 2520 -30 2520 -50 {lab=f2}
C {lab_pin.sym} 2520 -50 0 1 {name=l31 lab=f2}
N 2520 0 2540 0 {lab=f2_m}
C {lab_pin.sym} 2540 0 0 1 {name=l32 lab=f2_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=f3_MA
W=0.42
L=8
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
N 2820 30 2820 50 {lab=f3_m}
C {lab_pin.sym} 2820 50 0 1 {name=l33 lab=f3_m}
N 2780 0 2760 0 {lab=f3_m}
C {lab_pin.sym} 2760 0 0 0 {name=l34 lab=f3_m}
N 2820 -30 2820 -50 {lab=f2}
C {lab_pin.sym} 2820 -50 0 1 {name=l35 lab=f2}
N 2820 0 2840 0 {lab=f3_m}
C {lab_pin.sym} 2840 0 0 1 {name=l36 lab=f3_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 0 0 0 {name=f3_MB
W=0.42
L=8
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
N 3120 30 3120 50 {lab=f3_m}
C {lab_pin.sym} 3120 50 0 1 {name=l37 lab=f3_m}
N 3080 0 3060 0 {lab=f3_m}
C {lab_pin.sym} 3060 0 0 0 {name=l38 lab=f3_m}
N 3120 -30 3120 -50 {lab=f3}
C {lab_pin.sym} 3120 -50 0 1 {name=l39 lab=f3}
N 3120 0 3140 0 {lab=f3_m}
C {lab_pin.sym} 3140 0 0 1 {name=l40 lab=f3_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 0 0 0 {name=f3_MD
W=0.42
L=8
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
N 3420 30 3420 50 {lab=f3_m}
C {lab_pin.sym} 3420 50 0 1 {name=l41 lab=f3_m}
N 3380 0 3360 0 {lab=f3_m}
C {lab_pin.sym} 3360 0 0 0 {name=l42 lab=f3_m}
N 3420 -30 3420 -50 {lab=f3_m}
C {lab_pin.sym} 3420 -50 0 1 {name=l43 lab=f3_m}
N 3420 0 3440 0 {lab=f3_m}
C {lab_pin.sym} 3440 0 0 1 {name=l44 lab=f3_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 0 0 0 {name=f3_MR
W=0.42
L=8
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
N 3720 30 3720 50 {lab=f2}
C {lab_pin.sym} 3720 50 0 1 {name=l45 lab=f2}
N 3680 0 3660 0 {lab=rstn}
C {lab_pin.sym} 3660 0 0 0 {name=l46 lab=rstn}
N 3720 -30 3720 -50 {lab=f3}
C {lab_pin.sym} 3720 -50 0 1 {name=l47 lab=f3}
N 3720 0 3740 0 {lab=f3_m}
C {lab_pin.sym} 3740 0 0 1 {name=l48 lab=f3_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=f4_MA
W=0.42
L=8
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
N 4020 30 4020 50 {lab=f4_m}
C {lab_pin.sym} 4020 50 0 1 {name=l49 lab=f4_m}
N 3980 0 3960 0 {lab=f4_m}
C {lab_pin.sym} 3960 0 0 0 {name=l50 lab=f4_m}
N 4020 -30 4020 -50 {lab=f3}
C {lab_pin.sym} 4020 -50 0 1 {name=l51 lab=f3}
N 4020 0 4040 0 {lab=f4_m}
C {lab_pin.sym} 4040 0 0 1 {name=l52 lab=f4_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4300 0 0 0 {name=f4_MB
W=0.42
L=8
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
N 4320 30 4320 50 {lab=f4_m}
C {lab_pin.sym} 4320 50 0 1 {name=l53 lab=f4_m}
N 4280 0 4260 0 {lab=f4_m}
C {lab_pin.sym} 4260 0 0 0 {name=l54 lab=f4_m}
N 4320 -30 4320 -50 {lab=out}
C {lab_pin.sym} 4320 -50 0 1 {name=l55 lab=out}
N 4320 0 4340 0 {lab=f4_m}
C {lab_pin.sym} 4340 0 0 1 {name=l56 lab=f4_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4600 0 0 0 {name=f4_MD
W=0.42
L=8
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
N 4620 30 4620 50 {lab=f4_m}
C {lab_pin.sym} 4620 50 0 1 {name=l57 lab=f4_m}
N 4580 0 4560 0 {lab=f4_m}
C {lab_pin.sym} 4560 0 0 0 {name=l58 lab=f4_m}
N 4620 -30 4620 -50 {lab=f4_m}
C {lab_pin.sym} 4620 -50 0 1 {name=l59 lab=f4_m}
N 4620 0 4640 0 {lab=f4_m}
C {lab_pin.sym} 4640 0 0 1 {name=l60 lab=f4_m}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 0 0 0 {name=f4_MR
W=0.42
L=8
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
N 4920 30 4920 50 {lab=f3}
C {lab_pin.sym} 4920 50 0 1 {name=l61 lab=f3}
N 4880 0 4860 0 {lab=rstn}
C {lab_pin.sym} 4860 0 0 0 {name=l62 lab=rstn}
N 4920 -30 4920 -50 {lab=out}
C {lab_pin.sym} 4920 -50 0 1 {name=l63 lab=out}
N 4920 0 4940 0 {lab=f4_m}
C {lab_pin.sym} 4940 0 0 1 {name=l64 lab=f4_m}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5200 0 0 0 {name=sw_MNR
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
N 5220 -30 5220 -50 {lab=rstn}
C {lab_pin.sym} 5220 -50 0 1 {name=l65 lab=rstn}
N 5180 0 5160 0 {lab=rst}
C {lab_pin.sym} 5160 0 0 0 {name=l66 lab=rst}
N 5220 30 5220 50 {lab=vss}
C {lab_pin.sym} 5220 50 0 1 {name=l67 lab=vss}
N 5220 0 5240 0 {lab=vss}
C {lab_pin.sym} 5240 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5500 0 0 0 {name=sw_MPR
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
N 5520 30 5520 50 {lab=rstn}
C {lab_pin.sym} 5520 50 0 1 {name=l69 lab=rstn}
N 5480 0 5460 0 {lab=rst}
C {lab_pin.sym} 5460 0 0 0 {name=l70 lab=rst}
N 5520 -30 5520 -50 {lab=vdd}
C {lab_pin.sym} 5520 -50 0 1 {name=l71 lab=vdd}
N 5520 0 5540 0 {lab=vdd}
C {lab_pin.sym} 5540 0 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5800 0 0 0 {name=sw_MS0
W=2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 5820 -30 5820 -50 {lab=p0}
C {lab_pin.sym} 5820 -50 0 1 {name=l73 lab=p0}
N 5780 0 5760 0 {lab=sw_s0}
C {lab_pin.sym} 5760 0 0 0 {name=l74 lab=sw_s0}
N 5820 30 5820 50 {lab=in}
C {lab_pin.sym} 5820 50 0 1 {name=l75 lab=in}
N 5820 0 5840 0 {lab=vss}
C {lab_pin.sym} 5840 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6100 0 0 0 {name=sw_MG0
W=2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 6120 -30 6120 -50 {lab=p0}
C {lab_pin.sym} 6120 -50 0 1 {name=l77 lab=p0}
N 6080 0 6060 0 {lab=sw_gn0}
C {lab_pin.sym} 6060 0 0 0 {name=l78 lab=sw_gn0}
N 6120 30 6120 50 {lab=vss}
C {lab_pin.sym} 6120 50 0 1 {name=l79 lab=vss}
N 6120 0 6140 0 {lab=vss}
C {lab_pin.sym} 6140 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6400 0 0 0 {name=sw_MNA0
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
N 6420 -30 6420 -50 {lab=sw_x0}
C {lab_pin.sym} 6420 -50 0 1 {name=l81 lab=sw_x0}
N 6380 0 6360 0 {lab=g0}
C {lab_pin.sym} 6360 0 0 0 {name=l82 lab=g0}
N 6420 30 6420 50 {lab=vss}
C {lab_pin.sym} 6420 50 0 1 {name=l83 lab=vss}
N 6420 0 6440 0 {lab=vss}
C {lab_pin.sym} 6440 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 6700 0 0 0 {name=sw_MNB0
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
N 6720 -30 6720 -50 {lab=sw_gn0}
C {lab_pin.sym} 6720 -50 0 1 {name=l85 lab=sw_gn0}
N 6680 0 6660 0 {lab=rstn}
C {lab_pin.sym} 6660 0 0 0 {name=l86 lab=rstn}
N 6720 30 6720 50 {lab=sw_x0}
C {lab_pin.sym} 6720 50 0 1 {name=l87 lab=sw_x0}
N 6720 0 6740 0 {lab=vss}
C {lab_pin.sym} 6740 0 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7000 0 0 0 {name=sw_MPA0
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
N 7020 30 7020 50 {lab=sw_gn0}
C {lab_pin.sym} 7020 50 0 1 {name=l89 lab=sw_gn0}
N 6980 0 6960 0 {lab=g0}
C {lab_pin.sym} 6960 0 0 0 {name=l90 lab=g0}
N 7020 -30 7020 -50 {lab=vdd}
C {lab_pin.sym} 7020 -50 0 1 {name=l91 lab=vdd}
N 7020 0 7040 0 {lab=vdd}
C {lab_pin.sym} 7040 0 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7300 0 0 0 {name=sw_MPB0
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
N 7320 30 7320 50 {lab=sw_gn0}
C {lab_pin.sym} 7320 50 0 1 {name=l93 lab=sw_gn0}
N 7280 0 7260 0 {lab=rstn}
C {lab_pin.sym} 7260 0 0 0 {name=l94 lab=rstn}
N 7320 -30 7320 -50 {lab=vdd}
C {lab_pin.sym} 7320 -50 0 1 {name=l95 lab=vdd}
N 7320 0 7340 0 {lab=vdd}
C {lab_pin.sym} 7340 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 7600 0 0 0 {name=sw_MNI0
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
N 7620 -30 7620 -50 {lab=sw_s0}
C {lab_pin.sym} 7620 -50 0 1 {name=l97 lab=sw_s0}
N 7580 0 7560 0 {lab=sw_gn0}
C {lab_pin.sym} 7560 0 0 0 {name=l98 lab=sw_gn0}
N 7620 30 7620 50 {lab=vss}
C {lab_pin.sym} 7620 50 0 1 {name=l99 lab=vss}
N 7620 0 7640 0 {lab=vss}
C {lab_pin.sym} 7640 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 7900 0 0 0 {name=sw_MPI0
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
N 7920 30 7920 50 {lab=sw_s0}
C {lab_pin.sym} 7920 50 0 1 {name=l101 lab=sw_s0}
N 7880 0 7860 0 {lab=sw_gn0}
C {lab_pin.sym} 7860 0 0 0 {name=l102 lab=sw_gn0}
N 7920 -30 7920 -50 {lab=vdd}
C {lab_pin.sym} 7920 -50 0 1 {name=l103 lab=vdd}
N 7920 0 7940 0 {lab=vdd}
C {lab_pin.sym} 7940 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8200 0 0 0 {name=sw_MS1
W=2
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
N 8220 -30 8220 -50 {lab=p1}
C {lab_pin.sym} 8220 -50 0 1 {name=l105 lab=p1}
N 8180 0 8160 0 {lab=sw_s1}
C {lab_pin.sym} 8160 0 0 0 {name=l106 lab=sw_s1}
N 8220 30 8220 50 {lab=in}
C {lab_pin.sym} 8220 50 0 1 {name=l107 lab=in}
N 8220 0 8240 0 {lab=vss}
C {lab_pin.sym} 8240 0 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8500 0 0 0 {name=sw_MG1
W=2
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
N 8520 -30 8520 -50 {lab=p1}
C {lab_pin.sym} 8520 -50 0 1 {name=l109 lab=p1}
N 8480 0 8460 0 {lab=sw_gn1}
C {lab_pin.sym} 8460 0 0 0 {name=l110 lab=sw_gn1}
N 8520 30 8520 50 {lab=vss}
C {lab_pin.sym} 8520 50 0 1 {name=l111 lab=vss}
N 8520 0 8540 0 {lab=vss}
C {lab_pin.sym} 8540 0 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 8800 0 0 0 {name=sw_MNA1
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
N 8820 -30 8820 -50 {lab=sw_x1}
C {lab_pin.sym} 8820 -50 0 1 {name=l113 lab=sw_x1}
N 8780 0 8760 0 {lab=g1}
C {lab_pin.sym} 8760 0 0 0 {name=l114 lab=g1}
N 8820 30 8820 50 {lab=vss}
C {lab_pin.sym} 8820 50 0 1 {name=l115 lab=vss}
N 8820 0 8840 0 {lab=vss}
C {lab_pin.sym} 8840 0 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 9100 0 0 0 {name=sw_MNB1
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
N 9120 -30 9120 -50 {lab=sw_gn1}
C {lab_pin.sym} 9120 -50 0 1 {name=l117 lab=sw_gn1}
N 9080 0 9060 0 {lab=rstn}
C {lab_pin.sym} 9060 0 0 0 {name=l118 lab=rstn}
N 9120 30 9120 50 {lab=sw_x1}
C {lab_pin.sym} 9120 50 0 1 {name=l119 lab=sw_x1}
N 9120 0 9140 0 {lab=vss}
C {lab_pin.sym} 9140 0 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9400 0 0 0 {name=sw_MPA1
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
N 9420 30 9420 50 {lab=sw_gn1}
C {lab_pin.sym} 9420 50 0 1 {name=l121 lab=sw_gn1}
N 9380 0 9360 0 {lab=g1}
C {lab_pin.sym} 9360 0 0 0 {name=l122 lab=g1}
N 9420 -30 9420 -50 {lab=vdd}
C {lab_pin.sym} 9420 -50 0 1 {name=l123 lab=vdd}
N 9420 0 9440 0 {lab=vdd}
C {lab_pin.sym} 9440 0 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 9700 0 0 0 {name=sw_MPB1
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
N 9720 30 9720 50 {lab=sw_gn1}
C {lab_pin.sym} 9720 50 0 1 {name=l125 lab=sw_gn1}
N 9680 0 9660 0 {lab=rstn}
C {lab_pin.sym} 9660 0 0 0 {name=l126 lab=rstn}
N 9720 -30 9720 -50 {lab=vdd}
C {lab_pin.sym} 9720 -50 0 1 {name=l127 lab=vdd}
N 9720 0 9740 0 {lab=vdd}
C {lab_pin.sym} 9740 0 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10000 0 0 0 {name=sw_MNI1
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
N 10020 -30 10020 -50 {lab=sw_s1}
C {lab_pin.sym} 10020 -50 0 1 {name=l129 lab=sw_s1}
N 9980 0 9960 0 {lab=sw_gn1}
C {lab_pin.sym} 9960 0 0 0 {name=l130 lab=sw_gn1}
N 10020 30 10020 50 {lab=vss}
C {lab_pin.sym} 10020 50 0 1 {name=l131 lab=vss}
N 10020 0 10040 0 {lab=vss}
C {lab_pin.sym} 10040 0 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10300 0 0 0 {name=sw_MPI1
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
N 10320 30 10320 50 {lab=sw_s1}
C {lab_pin.sym} 10320 50 0 1 {name=l133 lab=sw_s1}
N 10280 0 10260 0 {lab=sw_gn1}
C {lab_pin.sym} 10260 0 0 0 {name=l134 lab=sw_gn1}
N 10320 -30 10320 -50 {lab=vdd}
C {lab_pin.sym} 10320 -50 0 1 {name=l135 lab=vdd}
N 10320 0 10340 0 {lab=vdd}
C {lab_pin.sym} 10340 0 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10600 0 0 0 {name=sw_MS2
W=2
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
N 10620 -30 10620 -50 {lab=p2}
C {lab_pin.sym} 10620 -50 0 1 {name=l137 lab=p2}
N 10580 0 10560 0 {lab=sw_s2}
C {lab_pin.sym} 10560 0 0 0 {name=l138 lab=sw_s2}
N 10620 30 10620 50 {lab=in}
C {lab_pin.sym} 10620 50 0 1 {name=l139 lab=in}
N 10620 0 10640 0 {lab=vss}
C {lab_pin.sym} 10640 0 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10900 0 0 0 {name=sw_MG2
W=2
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
N 10920 -30 10920 -50 {lab=p2}
C {lab_pin.sym} 10920 -50 0 1 {name=l141 lab=p2}
N 10880 0 10860 0 {lab=sw_gn2}
C {lab_pin.sym} 10860 0 0 0 {name=l142 lab=sw_gn2}
N 10920 30 10920 50 {lab=vss}
C {lab_pin.sym} 10920 50 0 1 {name=l143 lab=vss}
N 10920 0 10940 0 {lab=vss}
C {lab_pin.sym} 10940 0 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11200 0 0 0 {name=sw_MNA2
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
N 11220 -30 11220 -50 {lab=sw_x2}
C {lab_pin.sym} 11220 -50 0 1 {name=l145 lab=sw_x2}
N 11180 0 11160 0 {lab=g2}
C {lab_pin.sym} 11160 0 0 0 {name=l146 lab=g2}
N 11220 30 11220 50 {lab=vss}
C {lab_pin.sym} 11220 50 0 1 {name=l147 lab=vss}
N 11220 0 11240 0 {lab=vss}
C {lab_pin.sym} 11240 0 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 11500 0 0 0 {name=sw_MNB2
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
N 11520 -30 11520 -50 {lab=sw_gn2}
C {lab_pin.sym} 11520 -50 0 1 {name=l149 lab=sw_gn2}
N 11480 0 11460 0 {lab=rstn}
C {lab_pin.sym} 11460 0 0 0 {name=l150 lab=rstn}
N 11520 30 11520 50 {lab=sw_x2}
C {lab_pin.sym} 11520 50 0 1 {name=l151 lab=sw_x2}
N 11520 0 11540 0 {lab=vss}
C {lab_pin.sym} 11540 0 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 11800 0 0 0 {name=sw_MPA2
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
N 11820 30 11820 50 {lab=sw_gn2}
C {lab_pin.sym} 11820 50 0 1 {name=l153 lab=sw_gn2}
N 11780 0 11760 0 {lab=g2}
C {lab_pin.sym} 11760 0 0 0 {name=l154 lab=g2}
N 11820 -30 11820 -50 {lab=vdd}
C {lab_pin.sym} 11820 -50 0 1 {name=l155 lab=vdd}
N 11820 0 11840 0 {lab=vdd}
C {lab_pin.sym} 11840 0 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 12100 0 0 0 {name=sw_MPB2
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
N 12120 30 12120 50 {lab=sw_gn2}
C {lab_pin.sym} 12120 50 0 1 {name=l157 lab=sw_gn2}
N 12080 0 12060 0 {lab=rstn}
C {lab_pin.sym} 12060 0 0 0 {name=l158 lab=rstn}
N 12120 -30 12120 -50 {lab=vdd}
C {lab_pin.sym} 12120 -50 0 1 {name=l159 lab=vdd}
N 12120 0 12140 0 {lab=vdd}
C {lab_pin.sym} 12140 0 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 12400 0 0 0 {name=sw_MNI2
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
N 12420 -30 12420 -50 {lab=sw_s2}
C {lab_pin.sym} 12420 -50 0 1 {name=l161 lab=sw_s2}
N 12380 0 12360 0 {lab=sw_gn2}
C {lab_pin.sym} 12360 0 0 0 {name=l162 lab=sw_gn2}
N 12420 30 12420 50 {lab=vss}
C {lab_pin.sym} 12420 50 0 1 {name=l163 lab=vss}
N 12420 0 12440 0 {lab=vss}
C {lab_pin.sym} 12440 0 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 12700 0 0 0 {name=sw_MPI2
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
N 12720 30 12720 50 {lab=sw_s2}
C {lab_pin.sym} 12720 50 0 1 {name=l165 lab=sw_s2}
N 12680 0 12660 0 {lab=sw_gn2}
C {lab_pin.sym} 12660 0 0 0 {name=l166 lab=sw_gn2}
N 12720 -30 12720 -50 {lab=vdd}
C {lab_pin.sym} 12720 -50 0 1 {name=l167 lab=vdd}
N 12720 0 12740 0 {lab=vdd}
C {lab_pin.sym} 12740 0 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13000 0 0 0 {name=sw_MS3
W=2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 13020 -30 13020 -50 {lab=p3}
C {lab_pin.sym} 13020 -50 0 1 {name=l169 lab=p3}
N 12980 0 12960 0 {lab=sw_s3}
C {lab_pin.sym} 12960 0 0 0 {name=l170 lab=sw_s3}
N 13020 30 13020 50 {lab=in}
C {lab_pin.sym} 13020 50 0 1 {name=l171 lab=in}
N 13020 0 13040 0 {lab=vss}
C {lab_pin.sym} 13040 0 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13300 0 0 0 {name=sw_MG3
W=2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
N 13320 -30 13320 -50 {lab=p3}
C {lab_pin.sym} 13320 -50 0 1 {name=l173 lab=p3}
N 13280 0 13260 0 {lab=sw_gn3}
C {lab_pin.sym} 13260 0 0 0 {name=l174 lab=sw_gn3}
N 13320 30 13320 50 {lab=vss}
C {lab_pin.sym} 13320 50 0 1 {name=l175 lab=vss}
N 13320 0 13340 0 {lab=vss}
C {lab_pin.sym} 13340 0 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13600 0 0 0 {name=sw_MNA3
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
N 13620 -30 13620 -50 {lab=sw_x3}
C {lab_pin.sym} 13620 -50 0 1 {name=l177 lab=sw_x3}
N 13580 0 13560 0 {lab=g3}
C {lab_pin.sym} 13560 0 0 0 {name=l178 lab=g3}
N 13620 30 13620 50 {lab=vss}
C {lab_pin.sym} 13620 50 0 1 {name=l179 lab=vss}
N 13620 0 13640 0 {lab=vss}
C {lab_pin.sym} 13640 0 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 13900 0 0 0 {name=sw_MNB3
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
N 13920 -30 13920 -50 {lab=sw_gn3}
C {lab_pin.sym} 13920 -50 0 1 {name=l181 lab=sw_gn3}
N 13880 0 13860 0 {lab=rstn}
C {lab_pin.sym} 13860 0 0 0 {name=l182 lab=rstn}
N 13920 30 13920 50 {lab=sw_x3}
C {lab_pin.sym} 13920 50 0 1 {name=l183 lab=sw_x3}
N 13920 0 13940 0 {lab=vss}
C {lab_pin.sym} 13940 0 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 14200 0 0 0 {name=sw_MPA3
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
N 14220 30 14220 50 {lab=sw_gn3}
C {lab_pin.sym} 14220 50 0 1 {name=l185 lab=sw_gn3}
N 14180 0 14160 0 {lab=g3}
C {lab_pin.sym} 14160 0 0 0 {name=l186 lab=g3}
N 14220 -30 14220 -50 {lab=vdd}
C {lab_pin.sym} 14220 -50 0 1 {name=l187 lab=vdd}
N 14220 0 14240 0 {lab=vdd}
C {lab_pin.sym} 14240 0 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 14500 0 0 0 {name=sw_MPB3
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
N 14520 30 14520 50 {lab=sw_gn3}
C {lab_pin.sym} 14520 50 0 1 {name=l189 lab=sw_gn3}
N 14480 0 14460 0 {lab=rstn}
C {lab_pin.sym} 14460 0 0 0 {name=l190 lab=rstn}
N 14520 -30 14520 -50 {lab=vdd}
C {lab_pin.sym} 14520 -50 0 1 {name=l191 lab=vdd}
N 14520 0 14540 0 {lab=vdd}
C {lab_pin.sym} 14540 0 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 14800 0 0 0 {name=sw_MNI3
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
N 14820 -30 14820 -50 {lab=sw_s3}
C {lab_pin.sym} 14820 -50 0 1 {name=l193 lab=sw_s3}
N 14780 0 14760 0 {lab=sw_gn3}
C {lab_pin.sym} 14760 0 0 0 {name=l194 lab=sw_gn3}
N 14820 30 14820 50 {lab=vss}
C {lab_pin.sym} 14820 50 0 1 {name=l195 lab=vss}
N 14820 0 14840 0 {lab=vss}
C {lab_pin.sym} 14840 0 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 15100 0 0 0 {name=sw_MPI3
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
N 15120 30 15120 50 {lab=sw_s3}
C {lab_pin.sym} 15120 50 0 1 {name=l197 lab=sw_s3}
N 15080 0 15060 0 {lab=sw_gn3}
C {lab_pin.sym} 15060 0 0 0 {name=l198 lab=sw_gn3}
N 15120 -30 15120 -50 {lab=vdd}
C {lab_pin.sym} 15120 -50 0 1 {name=l199 lab=vdd}
N 15120 0 15140 0 {lab=vdd}
C {lab_pin.sym} 15140 0 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 15400 0 0 0 {name=sw_MDS
W=2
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
N 15420 -30 15420 -50 {lab=vss}
C {lab_pin.sym} 15420 -50 0 1 {name=l201 lab=vss}
N 15380 0 15360 0 {lab=vss}
C {lab_pin.sym} 15360 0 0 0 {name=l202 lab=vss}
N 15420 30 15420 50 {lab=vss}
C {lab_pin.sym} 15420 50 0 1 {name=l203 lab=vss}
N 15420 0 15440 0 {lab=vss}
C {lab_pin.sym} 15440 0 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 15700 0 0 0 {name=sw_MDN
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
N 15720 -30 15720 -50 {lab=vss}
C {lab_pin.sym} 15720 -50 0 1 {name=l205 lab=vss}
N 15680 0 15660 0 {lab=vss}
C {lab_pin.sym} 15660 0 0 0 {name=l206 lab=vss}
N 15720 30 15720 50 {lab=vss}
C {lab_pin.sym} 15720 50 0 1 {name=l207 lab=vss}
N 15720 0 15740 0 {lab=vss}
C {lab_pin.sym} 15740 0 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 16000 0 0 0 {name=sw_MDP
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
N 16020 30 16020 50 {lab=vdd}
C {lab_pin.sym} 16020 50 0 1 {name=l209 lab=vdd}
N 15980 0 15960 0 {lab=vdd}
C {lab_pin.sym} 15960 0 0 0 {name=l210 lab=vdd}
N 16020 -30 16020 -50 {lab=vdd}
C {lab_pin.sym} 16020 -50 0 1 {name=l211 lab=vdd}
N 16020 0 16040 0 {lab=vdd}
C {lab_pin.sym} 16040 0 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 16300 0 0 0 {name=cap_C0
model=cap_mim_m3_1
W=22.17
L=22.17
MF=1
spiceprefix=X
}
N 16300 -30 16300 -50 {lab=sum}
C {lab_pin.sym} 16300 -50 0 1 {name=l213 lab=sum}
N 16300 30 16300 50 {lab=p0}
C {lab_pin.sym} 16300 50 0 1 {name=l214 lab=p0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 16600 0 0 0 {name=cap_C1
model=cap_mim_m3_1
W=22.17
L=22.17
MF=2
spiceprefix=X
}
N 16600 -30 16600 -50 {lab=sum}
C {lab_pin.sym} 16600 -50 0 1 {name=l215 lab=sum}
N 16600 30 16600 50 {lab=p1}
C {lab_pin.sym} 16600 50 0 1 {name=l216 lab=p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 16900 0 0 0 {name=cap_C2
model=cap_mim_m3_1
W=22.17
L=22.17
MF=4
spiceprefix=X
}
N 16900 -30 16900 -50 {lab=sum}
C {lab_pin.sym} 16900 -50 0 1 {name=l217 lab=sum}
N 16900 30 16900 50 {lab=p2}
C {lab_pin.sym} 16900 50 0 1 {name=l218 lab=p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 17200 0 0 0 {name=cap_C3
model=cap_mim_m3_1
W=22.17
L=22.17
MF=8
spiceprefix=X
}
N 17200 -30 17200 -50 {lab=sum}
C {lab_pin.sym} 17200 -50 0 1 {name=l219 lab=sum}
N 17200 30 17200 50 {lab=p3}
C {lab_pin.sym} 17200 50 0 1 {name=l220 lab=p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 17500 0 0 0 {name=cap_C4
model=cap_mim_m3_1
W=22.17
L=22.17
MF=1
spiceprefix=X
}
N 17500 -30 17500 -50 {lab=sum}
C {lab_pin.sym} 17500 -50 0 1 {name=l221 lab=sum}
N 17500 30 17500 50 {lab=out}
C {lab_pin.sym} 17500 50 0 1 {name=l222 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 17800 0 0 0 {name=grade_C0
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
N 17800 -30 17800 -50 {lab=out}
C {lab_pin.sym} 17800 -50 0 1 {name=l223 lab=out}
N 17800 30 17800 50 {lab=f1}
C {lab_pin.sym} 17800 50 0 1 {name=l224 lab=f1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 18100 0 0 0 {name=grade_C1
model=cap_mim_m3_1
W=2
L=2
MF=3
spiceprefix=X
}
N 18100 -30 18100 -50 {lab=out}
C {lab_pin.sym} 18100 -50 0 1 {name=l225 lab=out}
N 18100 30 18100 50 {lab=f2}
C {lab_pin.sym} 18100 50 0 1 {name=l226 lab=f2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 18400 0 0 0 {name=grade_C2
model=cap_mim_m3_1
W=2
L=2
MF=12
spiceprefix=X
}
N 18400 -30 18400 -50 {lab=out}
C {lab_pin.sym} 18400 -50 0 1 {name=l227 lab=out}
N 18400 30 18400 50 {lab=f3}
C {lab_pin.sym} 18400 50 0 1 {name=l228 lab=f3}
