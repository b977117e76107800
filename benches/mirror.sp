* mirror.sp  output-to-reference ratio of every signed-off mirror

* =============================================================================
* Supply and mirrors
* =============================================================================

Vdd vdd 0 {vdd}

* n mirror 1:1, 2 reference fingers of 2/1
I1 vdd r1 20u
X1 r1 o1 0 mirror_n_1to1
E1 e1 0 r1 0 1
V1 e1 o1 0

* n mirror 1:2:4, 1 reference finger of 1/2
I2 vdd r2 5u
X2 r2 o2a o2b 0 mirror_n_1to2to4
E2a e2a 0 r2 0 1
V2a e2a o2a 0
E2b e2b 0 r2 0 1
V2b e2b o2b 0

* p mirror 1:1, 2 reference fingers of 2/1
I3 r3 0 10u
X3 r3 o3 vdd mirror_p_1to1
E3 e3 0 r3 0 1
V3 o3 e3 0

* p mirror 1:3, 2 reference fingers of 4/0.5
I4 r4 0 40u
X4 r4 o4 vdd mirror_p_1to3
E4 e4 0 r4 0 1
V4 o4 e4 0

* p mirror 1:2 with a tap strip in place of a ring, 2 reference fingers of 2/2
I5 r5 0 10u
X5 r5 o5 vdd mirror_p_1to2_tap
E5 e5 0 r5 0 1
V5 o5 e5 0

* =============================================================================
* Output drains held at the reference's drain voltage
* =============================================================================

.control
op
let err1  = 100 * abs(i(V1) / (1 * 20u) - 1)
let err2a = 100 * abs(i(V2a) / (2 * 5u) - 1)
let err2b = 100 * abs(i(V2b) / (4 * 5u) - 1)
let err3  = 100 * abs(i(V3) / (1 * 10u) - 1)
let err4  = 100 * abs(i(V4) / (3 * 40u) - 1)
let err5  = 100 * abs(i(V5) / (2 * 10u) - 1)
echo "mirror_n_1to1 out1, mirror_n_1to2to4 out1 out2, mirror_p_1to1 out1, mirror_p_1to3 out1, mirror_p_1to2_tap out1"
echo "ratio_err_pct = $&err1"
echo "ratio_err_pct = $&err2a"
echo "ratio_err_pct = $&err2b"
echo "ratio_err_pct = $&err3"
echo "ratio_err_pct = $&err4"
echo "ratio_err_pct = $&err5"
.endc

.end
