v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_p_degen} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vbp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vbn}
C {iopin.sym} 0 80 0 0 {name=p3 lab=r}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MP1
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
N 420 30 420 50 {lab=vbp}
C {lab_pin.sym} 420 50 0 1 {name=l1 lab=vbp}
N 380 0 360 0 {lab=vbp}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=vbp}
N 420 -30 420 -50 {lab=vdd}
C {lab_pin.sym} 420 -50 0 1 {name=l3 lab=vdd}
N 420 0 440 0 {lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MP2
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
N 1020 30 1020 50 {lab=vdd}
C {lab_pin.sym} 1020 50 0 1 {name=l9 lab=vdd}
N 980 0 960 0 {lab=vdd}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=vdd}
N 1020 -30 1020 -50 {lab=vdd}
C {lab_pin.sym} 1020 -50 0 1 {name=l11 lab=vdd}
N 1020 0 1040 0 {lab=vdd}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=vdd}
