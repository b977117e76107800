v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -670 80 -670 {}
L 4 80 -670 80 670 {}
L 4 80 670 -80 670 {}
L 4 -80 670 -80 -670 {}
L 4 80 -650 100 -650 {}
L 4 80 -630 100 -630 {}
L 4 80 -610 100 -610 {}
L 4 80 -590 100 -590 {}
L 4 80 -570 100 -570 {}
L 4 80 -550 100 -550 {}
L 4 80 -530 100 -530 {}
L 4 80 -510 100 -510 {}
L 4 80 -490 100 -490 {}
L 4 80 -470 100 -470 {}
L 4 80 -450 100 -450 {}
L 4 80 -430 100 -430 {}
L 4 80 -410 100 -410 {}
L 4 80 -390 100 -390 {}
L 4 80 -370 100 -370 {}
L 4 80 -350 100 -350 {}
L 4 80 -330 100 -330 {}
L 4 80 -310 100 -310 {}
L 4 80 -290 100 -290 {}
L 4 80 -270 100 -270 {}
L 4 80 -250 100 -250 {}
L 4 80 -230 100 -230 {}
L 4 80 -210 100 -210 {}
L 4 80 -190 100 -190 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 80 -110 100 -110 {}
L 4 80 -90 100 -90 {}
L 4 80 -70 100 -70 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
L 4 80 130 100 130 {}
L 4 80 150 100 150 {}
L 4 80 170 100 170 {}
L 4 80 190 100 190 {}
L 4 80 210 100 210 {}
L 4 80 230 100 230 {}
L 4 80 250 100 250 {}
L 4 80 270 100 270 {}
L 4 80 290 100 290 {}
L 4 80 310 100 310 {}
L 4 80 330 100 330 {}
L 4 80 350 100 350 {}
L 4 80 370 100 370 {}
L 4 80 390 100 390 {}
L 4 80 410 100 410 {}
L 4 80 430 100 430 {}
L 4 80 450 100 450 {}
L 4 80 470 100 470 {}
L 4 80 490 100 490 {}
L 4 80 510 100 510 {}
L 4 80 530 100 530 {}
L 4 80 550 100 550 {}
L 4 80 570 100 570 {}
L 4 80 590 100 590 {}
L 4 80 610 100 610 {}
L 4 80 630 100 630 {}
L 4 80 650 100 650 {}
B 5 97.5 -652.5 102.5 -647.5 {name=t0 dir=inout}
B 5 97.5 -632.5 102.5 -627.5 {name=t1 dir=inout}
B 5 97.5 -612.5 102.5 -607.5 {name=t2 dir=inout}
B 5 97.5 -592.5 102.5 -587.5 {name=t3 dir=inout}
B 5 97.5 -572.5 102.5 -567.5 {name=t4 dir=inout}
B 5 97.5 -552.5 102.5 -547.5 {name=t5 dir=inout}
B 5 97.5 -532.5 102.5 -527.5 {name=t6 dir=inout}
B 5 97.5 -512.5 102.5 -507.5 {name=t7 dir=inout}
B 5 97.5 -492.5 102.5 -487.5 {name=t8 dir=inout}
B 5 97.5 -472.5 102.5 -467.5 {name=t9 dir=inout}
B 5 97.5 -452.5 102.5 -447.5 {name=t10 dir=inout}
B 5 97.5 -432.5 102.5 -427.5 {name=t11 dir=inout}
B 5 97.5 -412.5 102.5 -407.5 {name=t12 dir=inout}
B 5 97.5 -392.5 102.5 -387.5 {name=t13 dir=inout}
B 5 97.5 -372.5 102.5 -367.5 {name=t14 dir=inout}
B 5 97.5 -352.5 102.5 -347.5 {name=t15 dir=inout}
B 5 97.5 -332.5 102.5 -327.5 {name=t16 dir=inout}
B 5 97.5 -312.5 102.5 -307.5 {name=t17 dir=inout}
B 5 97.5 -292.5 102.5 -287.5 {name=t18 dir=inout}
B 5 97.5 -272.5 102.5 -267.5 {name=t19 dir=inout}
B 5 97.5 -252.5 102.5 -247.5 {name=t20 dir=inout}
B 5 97.5 -232.5 102.5 -227.5 {name=t21 dir=inout}
B 5 97.5 -212.5 102.5 -207.5 {name=t22 dir=inout}
B 5 97.5 -192.5 102.5 -187.5 {name=t23 dir=inout}
B 5 97.5 -172.5 102.5 -167.5 {name=t24 dir=inout}
B 5 97.5 -152.5 102.5 -147.5 {name=t25 dir=inout}
B 5 97.5 -132.5 102.5 -127.5 {name=t26 dir=inout}
B 5 97.5 -112.5 102.5 -107.5 {name=t27 dir=inout}
B 5 97.5 -92.5 102.5 -87.5 {name=t28 dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=t29 dir=inout}
B 5 97.5 -52.5 102.5 -47.5 {name=t30 dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=t31 dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=t32 dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=t33 dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=t34 dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=t35 dir=inout}
B 5 97.5 67.5 102.5 72.5 {name=t36 dir=inout}
B 5 97.5 87.5 102.5 92.5 {name=t37 dir=inout}
B 5 97.5 107.5 102.5 112.5 {name=t38 dir=inout}
B 5 97.5 127.5 102.5 132.5 {name=t39 dir=inout}
B 5 97.5 147.5 102.5 152.5 {name=t40 dir=inout}
B 5 97.5 167.5 102.5 172.5 {name=t41 dir=inout}
B 5 97.5 187.5 102.5 192.5 {name=t42 dir=inout}
B 5 97.5 207.5 102.5 212.5 {name=t43 dir=inout}
B 5 97.5 227.5 102.5 232.5 {name=t44 dir=inout}
B 5 97.5 247.5 102.5 252.5 {name=t45 dir=inout}
B 5 97.5 267.5 102.5 272.5 {name=t46 dir=inout}
B 5 97.5 287.5 102.5 292.5 {name=t47 dir=inout}
B 5 97.5 307.5 102.5 312.5 {name=t48 dir=inout}
B 5 97.5 327.5 102.5 332.5 {name=t49 dir=inout}
B 5 97.5 347.5 102.5 352.5 {name=t50 dir=inout}
B 5 97.5 367.5 102.5 372.5 {name=t51 dir=inout}
B 5 97.5 387.5 102.5 392.5 {name=t52 dir=inout}
B 5 97.5 407.5 102.5 412.5 {name=t53 dir=inout}
B 5 97.5 427.5 102.5 432.5 {name=t54 dir=inout}
B 5 97.5 447.5 102.5 452.5 {name=t55 dir=inout}
B 5 97.5 467.5 102.5 472.5 {name=t56 dir=inout}
B 5 97.5 487.5 102.5 492.5 {name=t57 dir=inout}
B 5 97.5 507.5 102.5 512.5 {name=t58 dir=inout}
B 5 97.5 527.5 102.5 532.5 {name=t59 dir=inout}
B 5 97.5 547.5 102.5 552.5 {name=t60 dir=inout}
B 5 97.5 567.5 102.5 572.5 {name=t61 dir=inout}
B 5 97.5 587.5 102.5 592.5 {name=t62 dir=inout}
B 5 97.5 607.5 102.5 612.5 {name=t63 dir=inout}
B 5 97.5 627.5 102.5 632.5 {name=t64 dir=inout}
B 5 97.5 647.5 102.5 652.5 {name=vss dir=inout}
T {t0} 75 -656 0 1 0.2 0.2 {}
T {t1} 75 -636 0 1 0.2 0.2 {}
T {t2} 75 -616 0 1 0.2 0.2 {}
T {t3} 75 -596 0 1 0.2 0.2 {}
T {t4} 75 -576 0 1 0.2 0.2 {}
T {t5} 75 -556 0 1 0.2 0.2 {}
T {t6} 75 -536 0 1 0.2 0.2 {}
T {t7} 75 -516 0 1 0.2 0.2 {}
T {t8} 75 -496 0 1 0.2 0.2 {}
T {t9} 75 -476 0 1 0.2 0.2 {}
T {t10} 75 -456 0 1 0.2 0.2 {}
T {t11} 75 -436 0 1 0.2 0.2 {}
T {t12} 75 -416 0 1 0.2 0.2 {}
T {t13} 75 -396 0 1 0.2 0.2 {}
T {t14} 75 -376 0 1 0.2 0.2 {}
T {t15} 75 -356 0 1 0.2 0.2 {}
T {t16} 75 -336 0 1 0.2 0.2 {}
T {t17} 75 -316 0 1 0.2 0.2 {}
T {t18} 75 -296 0 1 0.2 0.2 {}
T {t19} 75 -276 0 1 0.2 0.2 {}
T {t20} 75 -256 0 1 0.2 0.2 {}
T {t21} 75 -236 0 1 0.2 0.2 {}
T {t22} 75 -216 0 1 0.2 0.2 {}
T {t23} 75 -196 0 1 0.2 0.2 {}
T {t24} 75 -176 0 1 0.2 0.2 {}
T {t25} 75 -156 0 1 0.2 0.2 {}
T {t26} 75 -136 0 1 0.2 0.2 {}
T {t27} 75 -116 0 1 0.2 0.2 {}
T {t28} 75 -96 0 1 0.2 0.2 {}
T {t29} 75 -76 0 1 0.2 0.2 {}
T {t30} 75 -56 0 1 0.2 0.2 {}
T {t31} 75 -36 0 1 0.2 0.2 {}
T {t32} 75 -16 0 1 0.2 0.2 {}
T {t33} 75 4 0 1 0.2 0.2 {}
T {t34} 75 24 0 1 0.2 0.2 {}
T {t35} 75 44 0 1 0.2 0.2 {}
T {t36} 75 64 0 1 0.2 0.2 {}
T {t37} 75 84 0 1 0.2 0.2 {}
T {t38} 75 104 0 1 0.2 0.2 {}
T {t39} 75 124 0 1 0.2 0.2 {}
T {t40} 75 144 0 1 0.2 0.2 {}
T {t41} 75 164 0 1 0.2 0.2 {}
T {t42} 75 184 0 1 0.2 0.2 {}
T {t43} 75 204 0 1 0.2 0.2 {}
T {t44} 75 224 0 1 0.2 0.2 {}
T {t45} 75 244 0 1 0.2 0.2 {}
T {t46} 75 264 0 1 0.2 0.2 {}
T {t47} 75 284 0 1 0.2 0.2 {}
T {t48} 75 304 0 1 0.2 0.2 {}
T {t49} 75 324 0 1 0.2 0.2 {}
T {t50} 75 344 0 1 0.2 0.2 {}
T {t51} 75 364 0 1 0.2 0.2 {}
T {t52} 75 384 0 1 0.2 0.2 {}
T {t53} 75 404 0 1 0.2 0.2 {}
T {t54} 75 424 0 1 0.2 0.2 {}
T {t55} 75 444 0 1 0.2 0.2 {}
T {t56} 75 464 0 1 0.2 0.2 {}
T {t57} 75 484 0 1 0.2 0.2 {}
T {t58} 75 504 0 1 0.2 0.2 {}
T {t59} 75 524 0 1 0.2 0.2 {}
T {t60} 75 544 0 1 0.2 0.2 {}
T {t61} 75 564 0 1 0.2 0.2 {}
T {t62} 75 584 0 1 0.2 0.2 {}
T {t63} 75 604 0 1 0.2 0.2 {}
T {t64} 75 624 0 1 0.2 0.2 {}
T {vss} 75 644 0 1 0.2 0.2 {}
T {@symname} -80 -695 0 0 0.3 0.3 {}
T {@name} 80 -695 0 1 0.3 0.3 {}
