v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row_n_bias} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vbn}
C {iopin.sym} 0 40 0 0 {name=p2 lab=vbp}
C {iopin.sym} 0 80 0 0 {name=p3 lab=ib}
C {iopin.sym} 0 120 0 0 {name=p4 lab=su}
C {iopin.sym} 0 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MN2
W=4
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
N 420 -30 420 -50 {lab=vbn}
C {lab_pin.sym} 420 -50 0 1 {name=l1 lab=vbn}
N 380 0 360 0 {lab=vbn}
C {lab_pin.sym} 360 0 0 0 {name=l2 lab=vbn}
N 420 30 420 50 {lab=vss}
C {lab_pin.sym} 420 50 0 1 {name=l3 lab=vss}
N 420 0 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 0 {name=MN1
W=4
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
N 720 -30 720 -50 {lab=vbp}
C {lab_pin.sym} 720 -50 0 1 {name=l5 lab=vbp}
N 680 0 660 0 {lab=vbn}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=vbn}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l7 lab=vss}
N 720 0 740 0 {lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN3
W=4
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
N 1020 -30 1020 -50 {lab=ib}
C {lab_pin.sym} 1020 -50 0 1 {name=l9 lab=ib}
N 980 0 960 0 {lab=vbn}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=vbn}
N 1020 30 1020 50 {lab=vss}
C {lab_pin.sym} 1020 50 0 1 {name=l11 lab=vss}
N 1020 0 1040 0 {lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MS3
W=4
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
N 1320 -30 1320 -50 {lab=su}
C {lab_pin.sym} 1320 -50 0 1 {name=l13 lab=su}
N 1280 0 1260 0 {lab=vbn}
C {lab_pin.sym} 1260 0 0 0 {name=l14 lab=vbn}
N 1320 30 1320 50 {lab=vss}
C {lab_pin.sym} 1320 50 0 1 {name=l15 lab=vss}
N 1320 0 1340 0 {lab=vss}
C {lab_pin.sym} 1340 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MS4
W=4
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
N 1620 -30 1620 -50 {lab=vbp}
C {lab_pin.sym} 1620 -50 0 1 {name=l17 lab=vbp}
N 1580 0 1560 0 {lab=su}
C {lab_pin.sym} 1560 0 0 0 {name=l18 lab=su}
N 1620 30 1620 50 {lab=vss}
C {lab_pin.sym} 1620 50 0 1 {name=l19 lab=vss}
N 1620 0 1640 0 {lab=vss}
C {lab_pin.sym} 1640 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 0 0 0 {name=MD
W=4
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
N 1920 -30 1920 -50 {lab=vss}
C {lab_pin.sym} 1920 -50 0 1 {name=l21 lab=vss}
N 1880 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l22 lab=vss}
N 1920 30 1920 50 {lab=vss}
C {lab_pin.sym} 1920 50 0 1 {name=l23 lab=vss}
N 1920 0 1940 0 {lab=vss}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vss}
