* pair.sp  input offset of every signed-off pair, both sides diode-connected

* =============================================================================
* Supply and pairs
* =============================================================================

Vdd vdd 0 {vdd}

* n pairs: equal currents into each drain, gate tied to drain, source at vss
I1a vdd a1 10u
I1b vdd b1 10u
X1 a1 b1 a1 b1 0 0 pair_n_x2

I2a vdd a2 40u
I2b vdd b2 40u
X2 a2 b2 a2 b2 0 0 pair_n_x4

* p pairs: equal currents out of each drain, source at vdd
I3a a3 0 10u
I3b b3 0 10u
X3 a3 b3 a3 b3 vdd vdd pair_p_x2

I4a a4 0 40u
I4b b4 0 40u
X4 a4 b4 a4 b4 vdd vdd pair_p_x4

* =============================================================================
* Offset as the gate-source difference at equal currents
* =============================================================================

.control
op
let off1 = 1000 * abs(v(a1) - v(b1))
let off2 = 1000 * abs(v(a2) - v(b2))
let off3 = 1000 * abs(v(a3) - v(b3))
let off4 = 1000 * abs(v(a4) - v(b4))
let vov1 = v(a1)
let vov3 = v(vdd) - v(a3)
echo "pair_n_x2"
echo "offset_mv = $&off1"
echo "vgs_v = $&vov1"
echo "pair_n_x4"
echo "offset_mv = $&off2"
echo "pair_p_x2"
echo "offset_mv = $&off3"
echo "vsg_v = $&vov3"
echo "pair_p_x4"
echo "offset_mv = $&off4"
.endc

.end
