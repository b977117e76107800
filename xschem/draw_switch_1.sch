v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {draw_switch_1} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {ipin.sym} 0 40 0 0 {name=p2 lab=b0}
C {iopin.sym} 0 80 0 0 {name=p3 lab=p0}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MS0
W=3.46
L=1.97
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
N 420 -30 420 -50 {lab=p0}
C {lab_pin.sym} 420 -50 0 1 {name=l1 lab=p0}
N 380 0 360 0 {lab=b0}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=b0}
N 420 30 420 50 {lab=in}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=in}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MG0
W=3.46
L=1.97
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
N 720 -30 720 -50 {lab=p0}
C {lab_pin.sym} 720 -50 0 1 {name=l5 lab=p0}
N 680 0 660 0 {lab=bn0}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=bn0}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l7 lab=vss}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN0
W=1.26
L=1.49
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
N 1020 -30 1020 -50 {lab=bn0}
C {lab_pin.sym} 1020 -50 0 1 {name=l9 lab=bn0}
N 980 0 960 0 {lab=b0}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=b0}
N 1020 30 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l11 lab=vss}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MP0
W=1.26
L=1.49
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
N 1320 30 1320 50 {lab=bn0}
C {lab_pin.sym} 1320 50 0 1 {name=l13 lab=bn0}
N 1280 0 1260 0 {lab=b0}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=b0}
N 1320 -30 1320 -50 {lab=vdd}
C {lab_pin.sym} 1320 -50 0 1 {name=l15 lab=vdd}
N 1320 0 1340 0 {lab=vdd}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MDS
W=3.46
L=1.97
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=MDN
W=1.26
L=1.49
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
N 1920 -30 1920 -50 {lab=vss}
C {lab_pin.sym} 1920 -50 0 1 {name=l21 lab=vss}
N 1880 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l22 lab=vss}
N 1920 30 1920 50 {lab=vss}
C {lab_pin.sym} 1920 50 0 1 {name=l23 lab=vss}
N 1920 0 1940 0 {lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MDP
W=1.26
L=1.49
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
N 2220 30 2220 50 {lab=vdd}
C {lab_pin.sym} 2220 50 0 1 {name=l25 lab=vdd}
N 2180 0 2160 0 {lab=vdd}
C {lab_pin.sym} 2160 0 0 0 {name=l26 lab=vdd}
N 2220 -30 2220 -50 {lab=vdd}
C {lab_pin.sym} 2220 -50 0 1 {name=l27 lab=vdd}
N 2220 0 2240 0 {lab=vdd}
C {lab_pin.sym} 2240 0 0 1 {name=l28 lab=vdd}
