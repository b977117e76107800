* vga_op.sp  supply current at every code, and the DC point with rst low

* gmin is 1e-14 S, with the bench's ground at the designed tap and the wire
* pieces of vp, sum and the feedback string merged by the bench's command,
* for the reasons given in benches/vga_loop_dc.sp. vss is -0.45 vdd, and
* every level below is taken from vss. The designed tap is 0.45 vdd, which
* tests/test_vcm.py holds to the cell's.
.option gmin=1e-14

Vss vss 0 {-0.45 * vdd}
Vdd vdd vss {vdd}
Vhi hi vss {vdd}
Vrst rst vss 0
Vin in vss 0
Vg0 g0 vss 0
Vg1 g1 vss 0
Vg2 g2 vss 0
Vg3 g3 vss 0
Xdut in g0 g1 g2 g3 rst out vdd vss vga
Cl out vss 22p

* a start at the designed level spares each operating point the gmin stepping
.nodeset v(out)=0 v(xdut.sum)=0 v(xdut.vp)=0

.control
op
let vhi = v(hi) - v(vss)
set high = "$&vhi"
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $high * ($code - 2 * floor($code / 2))
  set gate = "$&level"
  alter @Vg0[dc] = $gate
  let level = $high * (floor($code / 2) - 2 * floor($code / 4))
  set gate = "$&level"
  alter @Vg1[dc] = $gate
  let level = $high * (floor($code / 4) - 2 * floor($code / 8))
  set gate = "$&level"
  alter @Vg2[dc] = $gate
  let level = $high * floor($code / 8)
  set gate = "$&level"
  alter @Vg3[dc] = $gate
  op
  let idd_ua = -i(Vdd) * 1e6
  let vp_shift_mv = (v(xdut.vp) - v(vss) - 0.45 * $high) * 1e3
  let out_shift_mv = (v(out) - v(xdut.vp)) * 1e3
  let vp_err_mv = abs(vp_shift_mv)
  let out_err_mv = abs(out_shift_mv)
  echo "code $code"
  print idd_ua vp_shift_mv out_shift_mv vp_err_mv out_err_mv
end
.endc

.end
