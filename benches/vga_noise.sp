* vga_noise.sp  input-referred noise of the VGA at 10 kHz, code 15

* Run by cistern_cells.noise, which adds the header, the extracted cells,
* a print of every transistor's operating point after op, and a 1 TOhm
* probe across each transistor's drain and source. The PDK gives a
* transistor at zero drain-source voltage a negative channel term, so
* cistern_cells.noise replaces that term by 4kT gds times the probe's own
* transfer to out (design review R8).

* gmin is 1e-10 S for the operating point, as in benches/vga_ac.sp. gmin
* adds no noise, and 1e-10 S at sum is a millionth of 16 pF at 10 kHz.
.option gmin=1e-10

Vdd vdd 0 {vdd}
Vrst rst 0 0
Vin in 0 dc 0 ac 1
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Xdut in g0 g1 g2 g3 rst out vdd 0 vga
Cl out 0 22p

.nodeset v(out)={0.45 * vdd} v(xdut.sum)={0.45 * vdd} v(xdut.vp)={0.45 * vdd}

.control
* power densities, so that a negative term stays negative and is not a nan
set sqrnoise
op
noise v(out) Vin lin 1 10k 10k 1
setplot noise1
print all
.endc

.end
