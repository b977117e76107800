* vga_well_leak_tran.sp  start-up with the n-wells' junctions to the substrate

* The bench's command, python3 -m cistern_cells.wells, adds the kit's n-well
* diode from vss to every n-well of the extracted vga that is on no rail, at
* the well's drawn area and perimeter, and merges the wire pieces under
* 1 Ohm, as the swing bench does. The start is that of benches/vga_tran.sp:
* vdd ramps in 1 ms with rst high, and rst falls 1 ms later, here in 50 ns.
* The run goes on for 30 ms after rst is low, long enough for a well's
* current of 0.2 nA to move out by a volt through C_f.
.option gmin=1e-14

* KLU in place of Sparse 1.3 for run time (doc/design_review.rst, section 6)
.option klu

Vdd vdd 0 pwl(0 0 1m {vdd})
Vrst rst 0 pwl(0 0 1m {vdd} 2m {vdd} 2.00005m 0)
Vin in 0 0
Vg0 g0 0 pwl(0 0 1m {vdd})
Vg1 g1 0 pwl(0 0 1m {vdd})
Vg2 g2 0 pwl(0 0 1m {vdd})
Vg3 g3 0 pwl(0 0 1m {vdd})
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.control
tran 2u 32m 0 20u
let gap = v(out) - v(xdut.vp)
meas tran gap_2ms find gap at=4m
meas tran gap_30ms find gap at=32m
* settle_mv: abs(out - vp) 30 ms after rst is low; the 2 ms reading is that
* of the specification's startup row
let settle_mv = abs(gap_30ms) * 1e3
let settle_2ms_mv = abs(gap_2ms) * 1e3
print settle_mv settle_2ms_mv
.endc

.end
