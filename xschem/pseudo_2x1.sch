v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo_2x1} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {iopin.sym} 0 80 0 0 {name=p3 lab=w}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MA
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
