v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga} 0 -120 0 0 0.6 0.6 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {ipin.sym} 0 40 0 0 {name=p2 lab=g0}
C {ipin.sym} 0 80 0 0 {name=p3 lab=g1}
C {ipin.sym} 0 120 0 0 {name=p4 lab=g2}
C {ipin.sym} 0 160 0 0 {name=p5 lab=g3}
C {ipin.sym} 0 200 0 0 {name=p6 lab=rst}
C {opin.sym} 0 240 0 0 {name=p7 lab=out}
C {iopin.sym} 0 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p9 lab=vss}
C {vga_bias.sym} 400 0 0 0 {name=xb
}
N 500 -20 520 -20 {lab=ib}
C {lab_pin.sym} 520 -20 0 1 {name=l1 lab=ib}
N 500 0 520 0 {lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l2 lab=vdd}
N 500 20 520 20 {lab=vss}
C {lab_pin.sym} 520 20 0 1 {name=l3 lab=vss}
C {vga_opamp.sym} 1000 0 0 0 {name=xa
}
N 900 -30 880 -30 {lab=sum}
C {lab_pin.sym} 880 -30 0 0 {name=l4 lab=sum}
N 900 -10 880 -10 {lab=vp}
C {lab_pin.sym} 880 -10 0 0 {name=l5 lab=vp}
N 1100 -30 1120 -30 {lab=out}
C {lab_pin.sym} 1120 -30 0 1 {name=l6 lab=out}
N 1100 -10 1120 -10 {lab=ib}
C {lab_pin.sym} 1120 -10 0 1 {name=l7 lab=ib}
N 1100 10 1120 10 {lab=vdd}
C {lab_pin.sym} 1120 10 0 1 {name=l8 lab=vdd}
N 1100 30 1120 30 {lab=vss}
C {lab_pin.sym} 1120 30 0 1 {name=l9 lab=vss}
C {vga_array.sym} 1600 0 0 0 {name=xr
}
N 1500 -50 1480 -50 {lab=in}
C {lab_pin.sym} 1480 -50 0 0 {name=l10 lab=in}
N 1500 -30 1480 -30 {lab=g0}
C {lab_pin.sym} 1480 -30 0 0 {name=l11 lab=g0}
N 1500 -10 1480 -10 {lab=g1}
C {lab_pin.sym} 1480 -10 0 0 {name=l12 lab=g1}
N 1500 10 1480 10 {lab=g2}
C {lab_pin.sym} 1480 10 0 0 {name=l13 lab=g2}
N 1500 30 1480 30 {lab=g3}
C {lab_pin.sym} 1480 30 0 0 {name=l14 lab=g3}
N 1500 50 1480 50 {lab=rst}
C {lab_pin.sym} 1480 50 0 0 {name=l15 lab=rst}
N 1700 -50 1720 -50 {lab=sum}
C {lab_pin.sym} 1720 -50 0 1 {name=l16 lab=sum}
N 1700 -30 1720 -30 {lab=out}
C {lab_pin.sym} 1720 -30 0 1 {name=l17 lab=out}
N 1700 -10 1720 -10 {lab=vdd}
C {lab_pin.sym} 1720 -10 0 1 {name=l18 lab=vdd}
N 1700 10 1720 10 {lab=vss}
C {lab_pin.sym} 1720 10 0 1 {name=l19 lab=vss}
C {vga_vcm.sym} 2200 0 0 0 {name=xv
}
N 2100 -20 2080 -20 {lab=rst}
C {lab_pin.sym} 2080 -20 0 0 {name=l20 lab=rst}
N 2300 -20 2320 -20 {lab=vp}
C {lab_pin.sym} 2320 -20 0 1 {name=l21 lab=vp}
N 2300 0 2320 0 {lab=vdd}
C {lab_pin.sym} 2320 0 0 1 {name=l22 lab=vdd}
N 2300 20 2320 20 {lab=vss}
C {lab_pin.sym} 2320 20 0 1 {name=l23 lab=vss}
