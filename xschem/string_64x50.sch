v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {string_64x50} 0 -120 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=t0}
C {iopin.sym} 0 40 0 0 {name=p2 lab=t1}
C {iopin.sym} 0 80 0 0 {name=p3 lab=t2}
C {iopin.sym} 0 120 0 0 {name=p4 lab=t3}
C {iopin.sym} 0 160 0 0 {name=p5 lab=t4}
C {iopin.sym} 0 200 0 0 {name=p6 lab=t5}
C {iopin.sym} 0 240 0 0 {name=p7 lab=t6}
C {iopin.sym} 0 280 0 0 {name=p8 lab=t7}
C {iopin.sym} 0 320 0 0 {name=p9 lab=t8}
C {iopin.sym} 0 360 0 0 {name=p10 lab=t9}
C {iopin.sym} 0 400 0 0 {name=p11 lab=t10}
C {iopin.sym} 0 440 0 0 {name=p12 lab=t11}
C {iopin.sym} 0 480 0 0 {name=p13 lab=t12}
C {iopin.sym} 0 520 0 0 {name=p14 lab=t13}
C {iopin.sym} 0 560 0 0 {name=p15 lab=t14}
C {iopin.sym} 0 600 0 0 {name=p16 lab=t15}
C {iopin.sym} 0 640 0 0 {name=p17 lab=t16}
C {iopin.sym} 0 680 0 0 {name=p18 lab=t17}
C {iopin.sym} 0 720 0 0 {name=p19 lab=t18}
C {iopin.sym} 0 760 0 0 {name=p20 lab=t19}
C {iopin.sym} 0 800 0 0 {name=p21 lab=t20}
C {iopin.sym} 0 840 0 0 {name=p22 lab=t21}
C {iopin.sym} 0 880 0 0 {name=p23 lab=t22}
C {iopin.sym} 0 920 0 0 {name=p24 lab=t23}
C {iopin.sym} 0 960 0 0 {name=p25 lab=t24}
C {iopin.sym} 0 1000 0 0 {name=p26 lab=t25}
C {iopin.sym} 0 1040 0 0 {name=p27 lab=t26}
C {iopin.sym} 0 1080 0 0 {name=p28 lab=t27}
C {iopin.sym} 0 1120 0 0 {name=p29 lab=t28}
C {iopin.sym} 0 1160 0 0 {name=p30 lab=t29}
C {iopin.sym} 0 1200 0 0 {name=p31 lab=t30}
C {iopin.sym} 0 1240 0 0 {name=p32 lab=t31}
C {iopin.sym} 0 1280 0 0 {name=p33 lab=t32}
C {iopin.sym} 0 1320 0 0 {name=p34 lab=t33}
C {iopin.sym} 0 1360 0 0 {name=p35 lab=t34}
C {iopin.sym} 0 1400 0 0 {name=p36 lab=t35}
C {iopin.sym} 0 1440 0 0 {name=p37 lab=t36}
C {iopin.sym} 0 1480 0 0 {name=p38 lab=t37}
C {iopin.sym} 0 1520 0 0 {name=p39 lab=t38}
C {iopin.sym} 0 1560 0 0 {name=p40 lab=t39}
C {iopin.sym} 0 1600 0 0 {name=p41 lab=t40}
C {iopin.sym} 0 1640 0 0 {name=p42 lab=t41}
C {iopin.sym} 0 1680 0 0 {name=p43 lab=t42}
C {iopin.sym} 0 1720 0 0 {name=p44 lab=t43}
C {iopin.sym} 0 1760 0 0 {name=p45 lab=t44}
C {iopin.sym} 0 1800 0 0 {name=p46 lab=t45}
C {iopin.sym} 0 1840 0 0 {name=p47 lab=t46}
C {iopin.sym} 0 1880 0 0 {name=p48 lab=t47}
C {iopin.sym} 0 1920 0 0 {name=p49 lab=t48}
C {iopin.sym} 0 1960 0 0 {name=p50 lab=t49}
C {iopin.sym} 0 2000 0 0 {name=p51 lab=t50}
C {iopin.sym} 0 2040 0 0 {name=p52 lab=t51}
C {iopin.sym} 0 2080 0 0 {name=p53 lab=t52}
C {iopin.sym} 0 2120 0 0 {name=p54 lab=t53}
C {iopin.sym} 0 2160 0 0 {name=p55 lab=t54}
C {iopin.sym} 0 2200 0 0 {name=p56 lab=t55}
C {iopin.sym} 0 2240 0 0 {name=p57 lab=t56}
C {iopin.sym} 0 2280 0 0 {name=p58 lab=t57}
C {iopin.sym} 0 2320 0 0 {name=p59 lab=t58}
C {iopin.sym} 0 2360 0 0 {name=p60 lab=t59}
C {iopin.sym} 0 2400 0 0 {name=p61 lab=t60}
C {iopin.sym} 0 2440 0 0 {name=p62 lab=t61}
C {iopin.sym} 0 2480 0 0 {name=p63 lab=t62}
C {iopin.sym} 0 2520 0 0 {name=p64 lab=t63}
C {iopin.sym} 0 2560 0 0 {name=p65 lab=t64}
C {iopin.sym} 0 2600 0 0 {name=p66 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 400 -30 400 -50 {lab=t1}
C {lab_pin.sym} 400 -50 0 1 {name=l1 lab=t1}
N 400 30 400 50 {lab=t0}
C {lab_pin.sym} 400 50 0 1 {name=l2 lab=t0}
N 380 0 360 0 {lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=R2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 700 -30 700 -50 {lab=t2}
C {lab_pin.sym} 700 -50 0 1 {name=l4 lab=t2}
N 700 30 700 50 {lab=t1}
C {lab_pin.sym} 700 50 0 1 {name=l5 lab=t1}
N 680 0 660 0 {lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R3
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1000 -30 1000 -50 {lab=t3}
C {lab_pin.sym} 1000 -50 0 1 {name=l7 lab=t3}
N 1000 30 1000 50 {lab=t2}
C {lab_pin.sym} 1000 50 0 1 {name=l8 lab=t2}
N 980 0 960 0 {lab=vss}
C {lab_pin.sym} 960 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R4
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1300 -30 1300 -50 {lab=t4}
C {lab_pin.sym} 1300 -50 0 1 {name=l10 lab=t4}
N 1300 30 1300 50 {lab=t3}
C {lab_pin.sym} 1300 50 0 1 {name=l11 lab=t3}
N 1280 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R5
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1600 -30 1600 -50 {lab=t5}
C {lab_pin.sym} 1600 -50 0 1 {name=l13 lab=t5}
N 1600 30 1600 50 {lab=t4}
C {lab_pin.sym} 1600 50 0 1 {name=l14 lab=t4}
N 1580 0 1560 0 {lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 0 0 0 {name=R6
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 1900 -30 1900 -50 {lab=t6}
C {lab_pin.sym} 1900 -50 0 1 {name=l16 lab=t6}
N 1900 30 1900 50 {lab=t5}
C {lab_pin.sym} 1900 50 0 1 {name=l17 lab=t5}
N 1880 0 1860 0 {lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 0 0 {name=R7
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2200 -30 2200 -50 {lab=t7}
C {lab_pin.sym} 2200 -50 0 1 {name=l19 lab=t7}
N 2200 30 2200 50 {lab=t6}
C {lab_pin.sym} 2200 50 0 1 {name=l20 lab=t6}
N 2180 0 2160 0 {lab=vss}
C {lab_pin.sym} 2160 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 0 0 0 {name=R8
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2500 -30 2500 -50 {lab=t8}
C {lab_pin.sym} 2500 -50 0 1 {name=l22 lab=t8}
N 2500 30 2500 50 {lab=t7}
C {lab_pin.sym} 2500 50 0 1 {name=l23 lab=t7}
N 2480 0 2460 0 {lab=vss}
C {lab_pin.sym} 2460 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=R9
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 2800 -30 2800 -50 {lab=t9}
C {lab_pin.sym} 2800 -50 0 1 {name=l25 lab=t9}
N 2800 30 2800 50 {lab=t8}
C {lab_pin.sym} 2800 50 0 1 {name=l26 lab=t8}
N 2780 0 2760 0 {lab=vss}
C {lab_pin.sym} 2760 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3100 0 0 0 {name=R10
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3100 -30 3100 -50 {lab=t10}
C {lab_pin.sym} 3100 -50 0 1 {name=l28 lab=t10}
N 3100 30 3100 50 {lab=t9}
C {lab_pin.sym} 3100 50 0 1 {name=l29 lab=t9}
N 3080 0 3060 0 {lab=vss}
C {lab_pin.sym} 3060 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3400 0 0 0 {name=R11
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3400 -30 3400 -50 {lab=t11}
C {lab_pin.sym} 3400 -50 0 1 {name=l31 lab=t11}
N 3400 30 3400 50 {lab=t10}
C {lab_pin.sym} 3400 50 0 1 {name=l32 lab=t10}
N 3380 0 3360 0 {lab=vss}
C {lab_pin.sym} 3360 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3700 0 0 0 {name=R12
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 3700 -30 3700 -50 {lab=t12}
C {lab_pin.sym} 3700 -50 0 1 {name=l34 lab=t12}
N 3700 30 3700 50 {lab=t11}
C {lab_pin.sym} 3700 50 0 1 {name=l35 lab=t11}
N 3680 0 3660 0 {lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4000 0 0 0 {name=R13
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4000 -30 4000 -50 {lab=t13}
C {lab_pin.sym} 4000 -50 0 1 {name=l37 lab=t13}
N 4000 30 4000 50 {lab=t12}
C {lab_pin.sym} 4000 50 0 1 {name=l38 lab=t12}
N 3980 0 3960 0 {lab=vss}
C {lab_pin.sym} 3960 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4300 0 0 0 {name=R14
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4300 -30 4300 -50 {lab=t14}
C {lab_pin.sym} 4300 -50 0 1 {name=l40 lab=t14}
N 4300 30 4300 50 {lab=t13}
C {lab_pin.sym} 4300 50 0 1 {name=l41 lab=t13}
N 4280 0 4260 0 {lab=vss}
C {lab_pin.sym} 4260 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4600 0 0 0 {name=R15
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4600 -30 4600 -50 {lab=t15}
C {lab_pin.sym} 4600 -50 0 1 {name=l43 lab=t15}
N 4600 30 4600 50 {lab=t14}
C {lab_pin.sym} 4600 50 0 1 {name=l44 lab=t14}
N 4580 0 4560 0 {lab=vss}
C {lab_pin.sym} 4560 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 4900 0 0 0 {name=R16
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 4900 -30 4900 -50 {lab=t16}
C {lab_pin.sym} 4900 -50 0 1 {name=l46 lab=t16}
N 4900 30 4900 50 {lab=t15}
C {lab_pin.sym} 4900 50 0 1 {name=l47 lab=t15}
N 4880 0 4860 0 {lab=vss}
C {lab_pin.sym} 4860 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5200 0 0 0 {name=R17
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5200 -30 5200 -50 {lab=t17}
C {lab_pin.sym} 5200 -50 0 1 {name=l49 lab=t17}
N 5200 30 5200 50 {lab=t16}
C {lab_pin.sym} 5200 50 0 1 {name=l50 lab=t16}
N 5180 0 5160 0 {lab=vss}
C {lab_pin.sym} 5160 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5500 0 0 0 {name=R18
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5500 -30 5500 -50 {lab=t18}
C {lab_pin.sym} 5500 -50 0 1 {name=l52 lab=t18}
N 5500 30 5500 50 {lab=t17}
C {lab_pin.sym} 5500 50 0 1 {name=l53 lab=t17}
N 5480 0 5460 0 {lab=vss}
C {lab_pin.sym} 5460 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5800 0 0 0 {name=R19
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 5800 -30 5800 -50 {lab=t19}
C {lab_pin.sym} 5800 -50 0 1 {name=l55 lab=t19}
N 5800 30 5800 50 {lab=t18}
C {lab_pin.sym} 5800 50 0 1 {name=l56 lab=t18}
N 5780 0 5760 0 {lab=vss}
C {lab_pin.sym} 5760 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6100 0 0 0 {name=R20
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 6100 -30 6100 -50 {lab=t20}
C {lab_pin.sym} 6100 -50 0 1 {name=l58 lab=t20}
N 6100 30 6100 50 {lab=t19}
C {lab_pin.sym} 6100 50 0 1 {name=l59 lab=t19}
N 6080 0 6060 0 {lab=vss}
C {lab_pin.sym} 6060 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6400 0 0 0 {name=R21
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 6400 -30 6400 -50 {lab=t21}
C {lab_pin.sym} 6400 -50 0 1 {name=l61 lab=t21}
N 6400 30 6400 50 {lab=t20}
C {lab_pin.sym} 6400 50 0 1 {name=l62 lab=t20}
N 6380 0 6360 0 {lab=vss}
C {lab_pin.sym} 6360 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 6700 0 0 0 {name=R22
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 6700 -30 6700 -50 {lab=t22}
C {lab_pin.sym} 6700 -50 0 1 {name=l64 lab=t22}
N 6700 30 6700 50 {lab=t21}
C {lab_pin.sym} 6700 50 0 1 {name=l65 lab=t21}
N 6680 0 6660 0 {lab=vss}
C {lab_pin.sym} 6660 0 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7000 0 0 0 {name=R23
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7000 -30 7000 -50 {lab=t23}
C {lab_pin.sym} 7000 -50 0 1 {name=l67 lab=t23}
N 7000 30 7000 50 {lab=t22}
C {lab_pin.sym} 7000 50 0 1 {name=l68 lab=t22}
N 6980 0 6960 0 {lab=vss}
C {lab_pin.sym} 6960 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 0 0 0 {name=R24
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7300 -30 7300 -50 {lab=t24}
C {lab_pin.sym} 7300 -50 0 1 {name=l70 lab=t24}
N 7300 30 7300 50 {lab=t23}
C {lab_pin.sym} 7300 50 0 1 {name=l71 lab=t23}
N 7280 0 7260 0 {lab=vss}
C {lab_pin.sym} 7260 0 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7600 0 0 0 {name=R25
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7600 -30 7600 -50 {lab=t25}
C {lab_pin.sym} 7600 -50 0 1 {name=l73 lab=t25}
N 7600 30 7600 50 {lab=t24}
C {lab_pin.sym} 7600 50 0 1 {name=l74 lab=t24}
N 7580 0 7560 0 {lab=vss}
C {lab_pin.sym} 7560 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7900 0 0 0 {name=R26
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 7900 -30 7900 -50 {lab=t26}
C {lab_pin.sym} 7900 -50 0 1 {name=l76 lab=t26}
N 7900 30 7900 50 {lab=t25}
C {lab_pin.sym} 7900 50 0 1 {name=l77 lab=t25}
N 7880 0 7860 0 {lab=vss}
C {lab_pin.sym} 7860 0 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 8200 0 0 0 {name=R27
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 8200 -30 8200 -50 {lab=t27}
C {lab_pin.sym} 8200 -50 0 1 {name=l79 lab=t27}
N 8200 30 8200 50 {lab=t26}
C {lab_pin.sym} 8200 50 0 1 {name=l80 lab=t26}
N 8180 0 8160 0 {lab=vss}
C {lab_pin.sym} 8160 0 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 8500 0 0 0 {name=R28
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 8500 -30 8500 -50 {lab=t28}
C {lab_pin.sym} 8500 -50 0 1 {name=l82 lab=t28}
N 8500 30 8500 50 {lab=t27}
C {lab_pin.sym} 8500 50 0 1 {name=l83 lab=t27}
N 8480 0 8460 0 {lab=vss}
C {lab_pin.sym} 8460 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 8800 0 0 0 {name=R29
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 8800 -30 8800 -50 {lab=t29}
C {lab_pin.sym} 8800 -50 0 1 {name=l85 lab=t29}
N 8800 30 8800 50 {lab=t28}
C {lab_pin.sym} 8800 50 0 1 {name=l86 lab=t28}
N 8780 0 8760 0 {lab=vss}
C {lab_pin.sym} 8760 0 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 9100 0 0 0 {name=R30
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 9100 -30 9100 -50 {lab=t30}
C {lab_pin.sym} 9100 -50 0 1 {name=l88 lab=t30}
N 9100 30 9100 50 {lab=t29}
C {lab_pin.sym} 9100 50 0 1 {name=l89 lab=t29}
N 9080 0 9060 0 {lab=vss}
C {lab_pin.sym} 9060 0 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 9400 0 0 0 {name=R31
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 9400 -30 9400 -50 {lab=t31}
C {lab_pin.sym} 9400 -50 0 1 {name=l91 lab=t31}
N 9400 30 9400 50 {lab=t30}
C {lab_pin.sym} 9400 50 0 1 {name=l92 lab=t30}
N 9380 0 9360 0 {lab=vss}
C {lab_pin.sym} 9360 0 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 9700 0 0 0 {name=R32
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 9700 -30 9700 -50 {lab=t32}
C {lab_pin.sym} 9700 -50 0 1 {name=l94 lab=t32}
N 9700 30 9700 50 {lab=t31}
C {lab_pin.sym} 9700 50 0 1 {name=l95 lab=t31}
N 9680 0 9660 0 {lab=vss}
C {lab_pin.sym} 9660 0 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 10000 0 0 0 {name=R33
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 10000 -30 10000 -50 {lab=t33}
C {lab_pin.sym} 10000 -50 0 1 {name=l97 lab=t33}
N 10000 30 10000 50 {lab=t32}
C {lab_pin.sym} 10000 50 0 1 {name=l98 lab=t32}
N 9980 0 9960 0 {lab=vss}
C {lab_pin.sym} 9960 0 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 10300 0 0 0 {name=R34
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 10300 -30 10300 -50 {lab=t34}
C {lab_pin.sym} 10300 -50 0 1 {name=l100 lab=t34}
N 10300 30 10300 50 {lab=t33}
C {lab_pin.sym} 10300 50 0 1 {name=l101 lab=t33}
N 10280 0 10260 0 {lab=vss}
C {lab_pin.sym} 10260 0 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 10600 0 0 0 {name=R35
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 10600 -30 10600 -50 {lab=t35}
C {lab_pin.sym} 10600 -50 0 1 {name=l103 lab=t35}
N 10600 30 10600 50 {lab=t34}
C {lab_pin.sym} 10600 50 0 1 {name=l104 lab=t34}
N 10580 0 10560 0 {lab=vss}
C {lab_pin.sym} 10560 0 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 10900 0 0 0 {name=R36
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 10900 -30 10900 -50 {lab=t36}
C {lab_pin.sym} 10900 -50 0 1 {name=l106 lab=t36}
N 10900 30 10900 50 {lab=t35}
C {lab_pin.sym} 10900 50 0 1 {name=l107 lab=t35}
N 10880 0 10860 0 {lab=vss}
C {lab_pin.sym} 10860 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 11200 0 0 0 {name=R37
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 11200 -30 11200 -50 {lab=t37}
C {lab_pin.sym} 11200 -50 0 1 {name=l109 lab=t37}
N 11200 30 11200 50 {lab=t36}
C {lab_pin.sym} 11200 50 0 1 {name=l110 lab=t36}
N 11180 0 11160 0 {lab=vss}
C {lab_pin.sym} 11160 0 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 11500 0 0 0 {name=R38
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 11500 -30 11500 -50 {lab=t38}
C {lab_pin.sym} 11500 -50 0 1 {name=l112 lab=t38}
N 11500 30 11500 50 {lab=t37}
C {lab_pin.sym} 11500 50 0 1 {name=l113 lab=t37}
N 11480 0 11460 0 {lab=vss}
C {lab_pin.sym} 11460 0 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 11800 0 0 0 {name=R39
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 11800 -30 11800 -50 {lab=t39}
C {lab_pin.sym} 11800 -50 0 1 {name=l115 lab=t39}
N 11800 30 11800 50 {lab=t38}
C {lab_pin.sym} 11800 50 0 1 {name=l116 lab=t38}
N 11780 0 11760 0 {lab=vss}
C {lab_pin.sym} 11760 0 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 12100 0 0 0 {name=R40
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 12100 -30 12100 -50 {lab=t40}
C {lab_pin.sym} 12100 -50 0 1 {name=l118 lab=t40}
N 12100 30 12100 50 {lab=t39}
C {lab_pin.sym} 12100 50 0 1 {name=l119 lab=t39}
N 12080 0 12060 0 {lab=vss}
C {lab_pin.sym} 12060 0 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 12400 0 0 0 {name=R41
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 12400 -30 12400 -50 {lab=t41}
C {lab_pin.sym} 12400 -50 0 1 {name=l121 lab=t41}
N 12400 30 12400 50 {lab=t40}
C {lab_pin.sym} 12400 50 0 1 {name=l122 lab=t40}
N 12380 0 12360 0 {lab=vss}
C {lab_pin.sym} 12360 0 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 12700 0 0 0 {name=R42
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 12700 -30 12700 -50 {lab=t42}
C {lab_pin.sym} 12700 -50 0 1 {name=l124 lab=t42}
N 12700 30 12700 50 {lab=t41}
C {lab_pin.sym} 12700 50 0 1 {name=l125 lab=t41}
N 12680 0 12660 0 {lab=vss}
C {lab_pin.sym} 12660 0 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 13000 0 0 0 {name=R43
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 13000 -30 13000 -50 {lab=t43}
C {lab_pin.sym} 13000 -50 0 1 {name=l127 lab=t43}
N 13000 30 13000 50 {lab=t42}
C {lab_pin.sym} 13000 50 0 1 {name=l128 lab=t42}
N 12980 0 12960 0 {lab=vss}
C {lab_pin.sym} 12960 0 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 13300 0 0 0 {name=R44
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 13300 -30 13300 -50 {lab=t44}
C {lab_pin.sym} 13300 -50 0 1 {name=l130 lab=t44}
N 13300 30 13300 50 {lab=t43}
C {lab_pin.sym} 13300 50 0 1 {name=l131 lab=t43}
N 13280 0 13260 0 {lab=vss}
C {lab_pin.sym} 13260 0 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 13600 0 0 0 {name=R45
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 13600 -30 13600 -50 {lab=t45}
C {lab_pin.sym} 13600 -50 0 1 {name=l133 lab=t45}
N 13600 30 13600 50 {lab=t44}
C {lab_pin.sym} 13600 50 0 1 {name=l134 lab=t44}
N 13580 0 13560 0 {lab=vss}
C {lab_pin.sym} 13560 0 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 13900 0 0 0 {name=R46
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 13900 -30 13900 -50 {lab=t46}
C {lab_pin.sym} 13900 -50 0 1 {name=l136 lab=t46}
N 13900 30 13900 50 {lab=t45}
C {lab_pin.sym} 13900 50 0 1 {name=l137 lab=t45}
N 13880 0 13860 0 {lab=vss}
C {lab_pin.sym} 13860 0 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 14200 0 0 0 {name=R47
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 14200 -30 14200 -50 {lab=t47}
C {lab_pin.sym} 14200 -50 0 1 {name=l139 lab=t47}
N 14200 30 14200 50 {lab=t46}
C {lab_pin.sym} 14200 50 0 1 {name=l140 lab=t46}
N 14180 0 14160 0 {lab=vss}
C {lab_pin.sym} 14160 0 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 14500 0 0 0 {name=R48
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 14500 -30 14500 -50 {lab=t48}
C {lab_pin.sym} 14500 -50 0 1 {name=l142 lab=t48}
N 14500 30 14500 50 {lab=t47}
C {lab_pin.sym} 14500 50 0 1 {name=l143 lab=t47}
N 14480 0 14460 0 {lab=vss}
C {lab_pin.sym} 14460 0 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 14800 0 0 0 {name=R49
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 14800 -30 14800 -50 {lab=t49}
C {lab_pin.sym} 14800 -50 0 1 {name=l145 lab=t49}
N 14800 30 14800 50 {lab=t48}
C {lab_pin.sym} 14800 50 0 1 {name=l146 lab=t48}
N 14780 0 14760 0 {lab=vss}
C {lab_pin.sym} 14760 0 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 15100 0 0 0 {name=R50
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 15100 -30 15100 -50 {lab=t50}
C {lab_pin.sym} 15100 -50 0 1 {name=l148 lab=t50}
N 15100 30 15100 50 {lab=t49}
C {lab_pin.sym} 15100 50 0 1 {name=l149 lab=t49}
N 15080 0 15060 0 {lab=vss}
C {lab_pin.sym} 15060 0 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 15400 0 0 0 {name=R51
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 15400 -30 15400 -50 {lab=t51}
C {lab_pin.sym} 15400 -50 0 1 {name=l151 lab=t51}
N 15400 30 15400 50 {lab=t50}
C {lab_pin.sym} 15400 50 0 1 {name=l152 lab=t50}
N 15380 0 15360 0 {lab=vss}
C {lab_pin.sym} 15360 0 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 15700 0 0 0 {name=R52
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 15700 -30 15700 -50 {lab=t52}
C {lab_pin.sym} 15700 -50 0 1 {name=l154 lab=t52}
N 15700 30 15700 50 {lab=t51}
C {lab_pin.sym} 15700 50 0 1 {name=l155 lab=t51}
N 15680 0 15660 0 {lab=vss}
C {lab_pin.sym} 15660 0 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 16000 0 0 0 {name=R53
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 16000 -30 16000 -50 {lab=t53}
C {lab_pin.sym} 16000 -50 0 1 {name=l157 lab=t53}
N 16000 30 16000 50 {lab=t52}
C {lab_pin.sym} 16000 50 0 1 {name=l158 lab=t52}
N 15980 0 15960 0 {lab=vss}
C {lab_pin.sym} 15960 0 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 16300 0 0 0 {name=R54
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 16300 -30 16300 -50 {lab=t54}
C {lab_pin.sym} 16300 -50 0 1 {name=l160 lab=t54}
N 16300 30 16300 50 {lab=t53}
C {lab_pin.sym} 16300 50 0 1 {name=l161 lab=t53}
N 16280 0 16260 0 {lab=vss}
C {lab_pin.sym} 16260 0 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 16600 0 0 0 {name=R55
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 16600 -30 16600 -50 {lab=t55}
C {lab_pin.sym} 16600 -50 0 1 {name=l163 lab=t55}
N 16600 30 16600 50 {lab=t54}
C {lab_pin.sym} 16600 50 0 1 {name=l164 lab=t54}
N 16580 0 16560 0 {lab=vss}
C {lab_pin.sym} 16560 0 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 16900 0 0 0 {name=R56
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 16900 -30 16900 -50 {lab=t56}
C {lab_pin.sym} 16900 -50 0 1 {name=l166 lab=t56}
N 16900 30 16900 50 {lab=t55}
C {lab_pin.sym} 16900 50 0 1 {name=l167 lab=t55}
N 16880 0 16860 0 {lab=vss}
C {lab_pin.sym} 16860 0 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 17200 0 0 0 {name=R57
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 17200 -30 17200 -50 {lab=t57}
C {lab_pin.sym} 17200 -50 0 1 {name=l169 lab=t57}
N 17200 30 17200 50 {lab=t56}
C {lab_pin.sym} 17200 50 0 1 {name=l170 lab=t56}
N 17180 0 17160 0 {lab=vss}
C {lab_pin.sym} 17160 0 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 17500 0 0 0 {name=R58
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 17500 -30 17500 -50 {lab=t58}
C {lab_pin.sym} 17500 -50 0 1 {name=l172 lab=t58}
N 17500 30 17500 50 {lab=t57}
C {lab_pin.sym} 17500 50 0 1 {name=l173 lab=t57}
N 17480 0 17460 0 {lab=vss}
C {lab_pin.sym} 17460 0 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 17800 0 0 0 {name=R59
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 17800 -30 17800 -50 {lab=t59}
C {lab_pin.sym} 17800 -50 0 1 {name=l175 lab=t59}
N 17800 30 17800 50 {lab=t58}
C {lab_pin.sym} 17800 50 0 1 {name=l176 lab=t58}
N 17780 0 17760 0 {lab=vss}
C {lab_pin.sym} 17760 0 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 18100 0 0 0 {name=R60
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 18100 -30 18100 -50 {lab=t60}
C {lab_pin.sym} 18100 -50 0 1 {name=l178 lab=t60}
N 18100 30 18100 50 {lab=t59}
C {lab_pin.sym} 18100 50 0 1 {name=l179 lab=t59}
N 18080 0 18060 0 {lab=vss}
C {lab_pin.sym} 18060 0 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 18400 0 0 0 {name=R61
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 18400 -30 18400 -50 {lab=t61}
C {lab_pin.sym} 18400 -50 0 1 {name=l181 lab=t61}
N 18400 30 18400 50 {lab=t60}
C {lab_pin.sym} 18400 50 0 1 {name=l182 lab=t60}
N 18380 0 18360 0 {lab=vss}
C {lab_pin.sym} 18360 0 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 18700 0 0 0 {name=R62
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 18700 -30 18700 -50 {lab=t62}
C {lab_pin.sym} 18700 -50 0 1 {name=l184 lab=t62}
N 18700 30 18700 50 {lab=t61}
C {lab_pin.sym} 18700 50 0 1 {name=l185 lab=t61}
N 18680 0 18660 0 {lab=vss}
C {lab_pin.sym} 18660 0 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 19000 0 0 0 {name=R63
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 19000 -30 19000 -50 {lab=t63}
C {lab_pin.sym} 19000 -50 0 1 {name=l187 lab=t63}
N 19000 30 19000 50 {lab=t62}
C {lab_pin.sym} 19000 50 0 1 {name=l188 lab=t62}
N 18980 0 18960 0 {lab=vss}
C {lab_pin.sym} 18960 0 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 19300 0 0 0 {name=R64
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 19300 -30 19300 -50 {lab=t64}
C {lab_pin.sym} 19300 -50 0 1 {name=l190 lab=t64}
N 19300 30 19300 50 {lab=t63}
C {lab_pin.sym} 19300 50 0 1 {name=l191 lab=t63}
N 19280 0 19260 0 {lab=vss}
C {lab_pin.sym} 19260 0 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 19600 0 0 0 {name=RD1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 19600 -30 19600 -50 {lab=vss}
C {lab_pin.sym} 19600 -50 0 1 {name=l193 lab=vss}
N 19600 30 19600 50 {lab=vss}
C {lab_pin.sym} 19600 50 0 1 {name=l194 lab=vss}
N 19580 0 19560 0 {lab=vss}
C {lab_pin.sym} 19560 0 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 19900 0 0 0 {name=RD2
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1
}
N 19900 -30 19900 -50 {lab=vss}
C {lab_pin.sym} 19900 -50 0 1 {name=l196 lab=vss}
N 19900 30 19900 50 {lab=vss}
C {lab_pin.sym} 19900 50 0 1 {name=l197 lab=vss}
N 19880 0 19860 0 {lab=vss}
C {lab_pin.sym} 19860 0 0 0 {name=l198 lab=vss}
