v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {edge_pseudo_min} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {iopin.sym} 0 80 0 0 {name=p3 lab=w}
C {ipin.sym} 0 120 0 0 {name=p4 lab=rst}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MA
W=0.42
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
N 420 30 420 50 {lab=m}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=m}
N 380 0 360 0 {lab=m}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=m}
N 420 -30 420 -50 {lab=a}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=a}
N 420 0 440 0 {lab=w}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=w}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MB
W=0.42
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
N 720 30 720 50 {lab=m}
C {lab_pin.sym} 720 50 0 1 {name=l5 lab=m}
N 680 0 660 0 {lab=m}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=m}
N 720 -30 720 -50 {lab=b}
C {lab_pin.sym} 720 -50 0 1 {name=l7 lab=b}
N 720 0 740 0 {lab=w}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=w}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MD
W=0.42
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
N 1020 30 1020 50 {lab=w}
C {lab_pin.sym} 1020 50 0 1 {name=l9 lab=w}
N 980 0 960 0 {lab=w}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=w}
N 1020 -30 1020 -50 {lab=w}
C {lab_pin.sym} 1020 -50 0 1 {name=l11 lab=w}
N 1020 0 1040 0 {lab=w}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=w}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MR
W=0.42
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
N 1320 -30 1320 -50 {lab=a}
C {lab_pin.sym} 1320 -50 0 1 {name=l13 lab=a}
N 1280 0 1260 0 {lab=rst}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=rst}
N 1320 30 1320 50 {lab=b}
C {lab_pin.sym} 1320 50 0 1 {name=l15 lab=b}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MDR
W=0.42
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
N 1620 -30 1620 -50 {lab=vss}
C {lab_pin.sym} 1620 -50 0 1 {name=l17 lab=vss}
N 1580 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=vss}
N 1620 30 1620 50 {lab=vss}
C {lab_pin.sym} 1620 50 0 1 {name=l19 lab=vss}
N 1620 0 1640 0 {lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=vss}
