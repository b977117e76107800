* vga_well_leak.sp  gain at every code with the n-wells' junctions to the substrate

* The bench's command, python3 -m cistern_cells.wells, adds the kit's n-well
* diode from vss to every n-well of the extracted vga that is on no rail, at
* the well's drawn area and perimeter, and merges the wire pieces of vp, sum
* and the feedback string as the ac bench does. gmin is 1e-14 S, with the
* bench's ground at the designed tap, for the reasons given in
* benches/vga_loop_dc.sp. Each code's gain is read at 10 kHz from an .ac on
* that code's own operating point.
.option gmin=1e-14

Vss vss 0 {-0.45 * vdd}
Vdd vdd vss {vdd}
Vhi hi vss {vdd}
Vrst rst vss 0
Vin in vss dc 0 ac 1
Vg0 g0 vss 0
Vg1 g1 vss 0
Vg2 g2 vss 0
Vg3 g3 vss 0
Xdut in g0 g1 g2 g3 rst out vdd vss vga
Cl out vss 22p

* Every code starts where the first operating point ended, because a start at
* the designed level sent each code's operating point through gmin stepping
* once the junctions had moved it.
.param ns_out = 0
.param ns_sum = 0
.param ns_vp  = 0
.nodeset v(out)={ns_out} v(xdut.sum)={ns_sum} v(xdut.vp)={ns_vp}

.control
set width = 120
op
let vhi = v(hi) - v(vss)
set high = "$&vhi"
* where out stands against vp with every plate on vss
let out_shift_mv = (v(out) - v(xdut.vp)) * 1e3
print out_shift_mv
let level = v(out)
alterparam ns_out = $&level
let level = v(xdut.sum)
alterparam ns_sum = $&level
let level = v(xdut.vp)
alterparam ns_vp = $&level
reset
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
  ac lin 1 10e3 10e3
  let h10k_db = db(v(out) / v(in))
  let gain_err_db = abs(h10k_db - 20 * log10($code))
  echo "code $code"
  print gain_err_db
end
.endc

.end
