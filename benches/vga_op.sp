* vga_op.sp  supply current at every code, and the DC point with rst low

* gmin is 1e-10 S, as in benches/vga_loop_dc.sp: at 1e-12 S rounding across
* the MIM plates' milliohm wire resistors sets vp's and out's DC level.
* The designed tap is 0.45 vdd, which tests/test_vcm.py holds to the cell's.
.option gmin=1e-10

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vrst rst 0 0
Vin in 0 0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

* a start at the designed level spares each operating point the gmin stepping
.nodeset v(out)={0.45 * vdd} v(xdut.sum)={0.45 * vdd} v(xdut.vp)={0.45 * vdd}

.control
op
let vhi = v(hi)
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
  let vp_shift_mv = (v(xdut.vp) - 0.45 * v(hi)) * 1e3
  let out_shift_mv = (v(out) - v(xdut.vp)) * 1e3
  let vp_err_mv = abs(vp_shift_mv)
  let out_err_mv = abs(out_shift_mv)
  echo "code $code"
  print idd_ua vp_shift_mv out_shift_mv vp_err_mv out_err_mv
end
.endc

.end
