# cistern-cells primitives datasheet

## 1. Design

The MOS primitives are built from nf=1 fingers of the PDK's 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5), drawn by Magic's own device generator with its guard ring turned off. The library places the fingers in rows, draws the wiring and the ring, and labels every port on metal of the top cell. The same parameter set gives the xschem symbol and schematic, in which each device is one PDK symbol with `mult` set to its finger count. LVS therefore compares two descriptions that share nothing but the parameters.

Each row carries a dummy finger at both ends, whose gate, source and drain are tied to the body net. Gate connections run on met1 up to met2 tracks above the row, and source and drain connections run on met1 down to met2 tracks below it. A net with tracks in more than one place is joined by a met3 riser to the right of the rows. The body tracks run to the ring's west side (and, without a ring, to both tap strips) through via1.

Latch-up rules LU.2 and LU.3 (Magic's full rule set checks both) require every point of diffusion to lie within 15 um of a tap contact. Where a row is too long for the ring's west and east sides to reach its middle, tap columns are placed between fingers. A column is a tap strip of the ring's cross-section, 0.55 um from the neighbouring diffusions, at least 2 um long and never shorter than the finger. It is strapped in met1 down to its row's body track. Columns are added one at a time until every diffusion lies within 14 um of a column or a ring side, and they sit at places that mirror about the row's centre, so each device keeps its centroid.

The switch bank and the pseudo-resistor are built from the same rows. Where a cell needs rows of more than one finger size or kind, each row gets a ring of its own, the rows are stacked 2 um apart (ring or n-well edge to the next), and a net used by more than one row runs on a met3 column east of every ring. The resistor string and the capacitor array place the kit's res_high_po_0p35 and cap_mim_m3_1 cells, drawn by Magic's generators in the same way (sections 8 and 9).

The MOS primitives are listed below.

| primitive | class | ports, in order | body |
|---|---|---|---|
| mirror | `Mirror` | ref, out1 ... outN, vss or vdd | source and body on the rail |
| pair | `Pair` | ga, gb, da, db, s, vss or vdd | body on the rail, shared source `s` |
| device row | `Row` | the nets of its devices in order, then vss or vdd | body on the rail; each device has its own gate, source and drain |
| guard ring | `GuardRing` | vss or vdd | the ring itself |

## 2. Parameters

Every parameter is checked before any file is written, and a value out of range raises `ValueError`. A size that is not a finite number (NaN, infinity, a string, None or a bool), a count that is not a whole number and a single number where a list belongs (`ratios=3`) raise `ValueError` with the parameter's name, in every constructor of the library and of the VGA's cells (tests/test_sizes.py). The limits are listed below.

| parameter | primitive | range |
|---|---|---|
| kind | all | `n` (nfet, p+ ring to vss) or `p` (pfet, n+ ring in n-well to vdd) |
| w, l | mirror, pair | w from 0.42 um to 100 um, l from 0.50 um to 20 um, both multiples of 0.01 um |
| ratios | mirror | one whole number of 1 or more for each output |
| fingers | mirror | a multiple of 1 + sum(ratios), at most 64; the reference gets fingers / (1 + sum(ratios)) |
| units | pair | even, from 2 to 32: fingers of each side, half of them in each row |
| devices | device row | at least one, each as fingers, drain, gate and source; 1 finger or more each and at most 64 in the row; drain and source on different nets |
| guard | mirror, pair | a closed ring, or tap strips at both row ends only; tap columns are added inside the row in either case |
| width, height | guard ring | 1.3 um or more (the ring's contact strips stop 0.65 um short of each corner) |

Sizes on odd multiples of 0.005 um are refused. The kit's Magic generator grows a finger out from its centre by w/2 and l/2 on Magic's 0.005 um internal grid, and Magic will not run on a finer grid for sky130A, so such a size comes out 0.005 um larger (0.435 um is drawn as 0.44 um) and the device cell lands 0.005 um off its place. The first generator review found the consequences in LVS: a device of another size than the schematic's (1.1% at w = 0.435 um, over LVS's 1%), and source and drain nets left open (in two mirrors the substrate as well) where the library's wiring, placed for the requested size, meets the device drawn at another. The same 16 sets with w and l moved up to 0.01 um passed LVS. The message of the ValueError names the size the kit would draw.

The finger counts are held to the largest rows that are signed off (section 3).

A mirror row is placed symmetrically about its centre. Half of each device's fingers are spread over one half of the row in proportion to their counts and mirrored into the other half, and a device with an odd count puts its last finger in the middle. Where more than one device has an odd count, those middle fingers sit side by side, so the row is no longer common-centroid (a 1:1 mirror of one finger each is one such case). A pair's first row follows ABBA repeated and the second row the complement (BAAB), so both sides share the centroid in x and y. Tap columns keep these centroids, because their places mirror about the row's centre.

## 3. Signed-off instances

The cells below are signed off by `signoff run signoff/primitives.toml` (kind analog, corners tt, slow_cold and fast_hot, `parasitics = "rc"`). DRC (KLayout deck and Magic's full rules, latch-up included), LVS (Magic and netgen) and RC extraction pass on all 33 mirrors and pairs and on the two device rows. The specification's rows over every signed-off primitive are listed below, each with its worst value at each corner, from the run that the table names. Sections 4, 6, 8 and 9 describe their benches.

<!-- datasheet primitives -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | fast_hot | margin |
|---|---|---|---|---|---|
| mirror_ratio, worst output of every mirror (%) | at most 1% | 0.110 | 0.132 | 0.090 | 0.868 |
| switch_rc, worst side of every bank (%) | at most 10% | 4.00 | 4.56 | 3.55 | 5.44 |
| string_inl, worst string (%) | at most 0.2% | 0.0055 | 0.0050 | 0.0058 | 0.194 |
| cap_ratio, 30 samples at tt, worst group (%) | at most 0.5% | 0.0520 |  |  | 0.448 |
<!-- end datasheet -->

Every table of figures in this datasheet is written by `make datasheet` and names its run. The area and wiring capacitance of each cell come from the sign-off run, and the tap columns are those that the generator places (both rows of a pair counted). The library's own instances are listed below.

<!-- datasheet prim_cells -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | kind | w x l (um) | structure | ring | tap columns | area (um^2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| mirror_n_1to1 | n | 2 x 1 | 1:1, 2 + 2 fingers | closed | 0 | 136.1 | 7.0 |
| mirror_n_1to2to4 | n | 1 x 2 | 1:2:4, 1 + 2 + 4 fingers | closed | 2 | 279.2 | 17.1 |
| mirror_p_1to1 | p | 2 x 1 | 1:1, 2 + 2 fingers | closed | 0 | 156.3 | 28.4 |
| mirror_p_1to3 | p | 4 x 0.5 | 1:3, 2 + 6 fingers | closed | 0 | 223.7 | 47.1 |
| mirror_p_1to2_tap | p | 2 x 2 | 1:2, 2 + 4 fingers | tap strips | 0 | 271.1 | 49.1 |
| pair_n_x2 | n | 2 x 1 | 2 fingers a side | closed | 0 | 271.4 | 17.8 |
| pair_n_x4 | n | 4 x 0.5 | 4 fingers a side | closed | 0 | 353.6 | 29.8 |
| pair_p_x2 | p | 2 x 1 | 2 fingers a side | closed | 0 | 303.0 | 58.2 |
| pair_p_x4 | p | 4 x 0.5 | 4 fingers a side | closed | 0 | 389.8 | 81.7 |
<!-- end datasheet -->

The first generator review drew 42 parameter sets at random inside the documented ranges of that time (w 0.42 to 8 um and l 0.5 to 6 um on the 0.005 um grid, one to three outputs of ratio 1 to 6, pairs of 2 to 10 units) and found 16 that failed LVS. Every one of them had w or l on an odd multiple of 0.005 um, which is now refused (section 2). Each set is kept as a regression cell with its structure unchanged and w and l moved up to the next 0.01 um, which is the size the kit drew. tests/test_primitives.py holds each original set refused, and tests/test_layout.py holds the kit drawing each original size 0.005 um larger and matching the library's finger model at the regression cell's size. The regression cells are listed below.

<!-- datasheet prim_draws -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | kind | w x l (um) | structure | ring | tap columns | area (um^2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| draw_mirror_1 | n | 3.61 x 1.1 | 1:2:6, 3 + 6 + 18 fingers | closed | 2 | 741.8 | 68.2 |
| draw_mirror_2 | n | 1.18 x 1.67 | 1:4:6:3, 2 + 8 + 12 + 6 fingers | closed | 3 | 817.8 | 72.4 |
| draw_mirror_3 | p | 6.65 x 3.51 | 1:5, 1 + 5 fingers | closed | 1 | 591.3 | 103.2 |
| draw_mirror_4 | n | 7.41 x 4.45 | 1:1, 2 + 2 fingers | closed | 1 | 530.8 | 20.6 |
| draw_mirror_5 | n | 7.03 x 1.73 | 1:4:6:2, 2 + 8 + 12 + 4 fingers | closed | 3 | 1271.5 | 110.0 |
| draw_mirror_6 | p | 6.93 x 4.92 | 1:4:6:6, 2 + 8 + 12 + 12 fingers | closed | 8 | 3606.6 | 686.9 |
| draw_mirror_7 | n | 7.75 x 4.02 | 1:6, 1 + 6 fingers | closed | 2 | 742.4 | 36.5 |
| draw_mirror_8 | n | 5.08 x 1.96 | 1:1, 2 + 2 fingers | closed | 0 | 252.2 | 12.3 |
| draw_pair_1 | n | 6.62 x 0.9 | 10 fingers a side | closed | 2 | 846.2 | 85.1 |
| draw_pair_2 | p | 0.95 x 5.84 | 4 fingers a side | closed | 2 | 848.2 | 167.0 |
| draw_pair_3 | p | 2.85 x 4.73 | 10 fingers a side | closed | 6 | 1661.8 | 341.5 |
| draw_pair_4 | p | 5.86 x 5.39 | 8 fingers a side | closed | 4 | 1983.4 | 382.6 |
| draw_pair_5 | n | 0.51 x 5.06 | 10 fingers a side | closed | 6 | 1253.8 | 116.7 |
| draw_pair_6 | n | 0.44 x 3.14 | 2 fingers a side | closed | 0 | 352.0 | 21.7 |
| draw_pair_7 | n | 3.47 x 4.32 | 8 fingers a side | closed | 4 | 1312.9 | 99.9 |
| draw_pair_8 | p | 3.64 x 0.95 | 6 fingers a side | closed | 0 | 524.7 | 111.8 |
<!-- end datasheet -->

The review also reported, for the p pair of 3.64 x 0.945 um with 6 units, an n-well left apart from the ring's well. This was not seen again: the same set, built from the generator as it stood before this change, passed LVS, and its regression cell draw_pair_8 passes as well.

The edges of the range are listed below. They hold the smallest finger of each kind, the longest mirror row (64 fingers) and the largest pair (32 units a side) at a moderate finger size, and the largest finger (100 x 20 um) at the smallest count. The two largest cells of all, a p mirror of 64 fingers and an n pair of 32 units a side, both of 100 x 20 um fingers, are not signed off in CI, because their DRC and extraction take several times as long as those of all the other primitives together (the times are given below their table). They are kept in ranges/largest.py, and `make ranges` builds them and judges them with `signoff run ranges/largest.toml --only drc,lvs,pex`.

<!-- datasheet prim_edges -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | kind | w x l (um) | structure | ring | tap columns | area (um^2) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| edge_mirror_n_min | n | 0.42 x 0.5 | 1:1, 1 + 1 fingers | closed | 0 | 68.3 | 2.4 |
| edge_mirror_p_min | p | 0.42 x 0.5 | 1:1, 1 + 1 fingers | closed | 0 | 82.6 | 14.5 |
| edge_pair_n_min | n | 0.42 x 0.5 | 2 fingers a side | closed | 0 | 194.1 | 13.4 |
| edge_pair_p_min | p | 0.42 x 0.5 | 2 fingers a side | closed | 0 | 220.9 | 43.8 |
| edge_mirror_n_row | n | 4 x 2 | 1:1:2:4, 8 + 8 + 16 + 32 fingers | closed | 8 | 2575.0 | 232.7 |
| edge_pair_p_row | p | 4 x 1 | 32 fingers a side | closed | 6 | 1828.8 | 443.7 |
| edge_mirror_p_finger | p | 100 x 20 | 1:1, 1 + 1 fingers | closed | 3 | 9883.1 | 1257.4 |
| edge_pair_n_finger | n | 100 x 20 | 2 fingers a side | closed | 6 | 20245.1 | 285.7 |
<!-- end datasheet -->

The two largest cells, from `make ranges`, are listed below.

<!-- datasheet range_largest -->
Generated by `make datasheet` from `signoff run ranges/largest.toml --only drc,lvs,pex` at commit 9e9357a.

| cell | kind | w x l (um) | structure | area (um^2) | DRC, LVS, extraction |
|---|---|---|---|---|---|
| range_mirror_p_64 | p | 100 x 20 | 1:1, 32 + 32 fingers | 157802 | pass, pass, pass |
| range_pair_n_32 | n | 100 x 20 | 32 fingers a side | 162661 | pass, pass, pass |

The run's DRC took 293 s and its extraction 324 s.
<!-- end datasheet -->

The device row places its devices as a mirror row does (halves spread in proportion to the counts and mirrored, odd remainders in the middle), each with its own gate, source and drain, so that it holds a degenerated device, a lone common-source device or start-up devices. The VGA's op-amp and bias use it (doc/vga_opamp.md). Two rows are signed off in the same run, listed below with each device's fingers and its drain, gate and source.

<!-- datasheet prim_rows -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | kind | w x l (um) | devices, fingers (drain, gate, source) | ring | area (um^2) | wiring (fF) |
|---|---|---|---|---|---|---|
| row_n_bias | n | 4 x 4 | MN2 2 (vbn, vbn, vss), MN1 2 (vbp, vbn, vss), MN3 2 (ib, vbn, vss), MS3 2 (su, vbn, vss), MS4 1 (vbp, su, vss) | closed | 796.7 | 45.6 |
| row_p_degen | p | 2 x 1 | MP1 1 (vbp, vbp, vdd), MP2 4 (vbn, vbp, r) | closed | 188.3 | 37.0 |
<!-- end datasheet -->

The guard ring is signed off inside each of these cells, at 33 ring sizes of both kinds. The lone rings guard_n_8x5 (p+ ring, 8 x 5 um inside) and guard_p_6x10 (n+ ring in n-well, 6 x 10 um inside) are listed in the same configuration and pass DRC and extraction. Their LVS stays open in signoff/pending as a fault of the tool, because the LVS check refuses a schematic that holds no device. tests/test_primitives.py stands in for it: the tap, li and met1 strips of a lone ring close at every corner, a p ring lies in its n-well, and the port label sits on the ring's met1.

## 4. Mirror ratio

The specification's row mirror_ratio limits abs(I_out / (k I_ref) - 1) to 1% for every output of every signed-off mirror, with the output drain held at the reference's drain voltage. The testbench benches/mirror.sp is generated from the cell list by `cistern-cells bench` and held equal to the committed copy by signoff's rebuilt check. It drives each reference from an ideal current source of 5 uA (n) or 2.5 uA (p) for each square of reference gate, and holds each output at v(ref) through a voltage-controlled source. The row's worst figure at each corner is in section 3.

The row holds no mismatch samples, so its figures are the systematic error of the extracted layout. On the schematics the error is far smaller (section 11). Device mismatch is far larger at most of these sizes. The rms and worst errors over 30 fixed-seed samples at tt on the extracted netlists are listed below.

<!-- datasheet prim_mirror_samples -->
Generated by `make datasheet` from `signoff sim signoff/primitives.toml mirror --corner tt --samples 30` at commit 9e9357a.

| cell, output | rms (%) | worst of 30 (%) |
|---|---|---|
| mirror_n_1to1, out1 | 4.00 | 10.15 |
| mirror_n_1to2to4, out1 | 3.73 | 8.15 |
| mirror_n_1to2to4, out2 | 2.45 | 5.64 |
| mirror_p_1to1, out1 | 3.92 | 8.77 |
| mirror_p_1to3, out1 | 4.07 | 9.69 |
| mirror_p_1to2_tap, out1 | 2.46 | 5.83 |
| draw_mirror_1, out1 | 1.95 | 4.69 |
| draw_mirror_1, out2 | 1.64 | 3.20 |
| draw_mirror_2, out1 | 2.98 | 7.16 |
| draw_mirror_2, out2 | 2.65 | 6.28 |
| draw_mirror_2, out3 | 2.74 | 6.07 |
| draw_mirror_3, out1 | 1.13 | 2.20 |
| draw_mirror_4, out1 | 0.89 | 1.84 |
| draw_mirror_5, out1 | 1.21 | 2.90 |
| draw_mirror_5, out2 | 1.09 | 2.80 |
| draw_mirror_5, out3 | 1.33 | 3.01 |
| draw_mirror_6, out1 | 0.69 | 1.58 |
| draw_mirror_6, out2 | 0.73 | 2.38 |
| draw_mirror_6, out3 | 0.81 | 2.03 |
| draw_mirror_7, out1 | 0.84 | 1.88 |
| draw_mirror_8, out1 | 1.57 | 3.31 |
| edge_mirror_n_min, out1 | 13.96 | 30.53 |
| edge_mirror_p_min, out1 | 20.61 | 55.41 |
| edge_mirror_n_row, out1 | 0.84 | 1.72 |
| edge_mirror_n_row, out2 | 0.72 | 2.17 |
| edge_mirror_n_row, out3 | 0.64 | 1.40 |
| edge_mirror_p_finger, out1 | 0.21 | 0.43 |
<!-- end datasheet -->


As a hand check, mirror_n_1to1 has 4 um^2 of gate a side and runs at gm/Id = 6.25 /V (125 uS at 20 uA, from an ngspice operating point of two 2/1 fingers with the PDK's tt models). With A_VT = 12.2 mV um from the pair offsets below, sigma(dVT) = 6.1 mV and sigma(dI/I) = 6.25 /V x 6.1 mV = 3.8%, against the rms of mirror_n_1to1 in the table above. Bringing the rms error down to 1% takes about 16 times the gate area of mirror_n_1to1 at the same gm/Id. The smallest fingers (edge_mirror_n_min and edge_mirror_p_min, 0.21 um^2 each) show what a minimum device gives.

## 5. Pair offset

The testbench benches/pair.sp ties each side's gate to its drain and feeds both sides equal currents (10 uA for the x2 pairs, 40 uA for the x4 pairs), so the input offset is the difference of the two gate voltages. No row of the specification holds it, so `signoff run` does not run it. The figures from its runs on the RC-extracted netlists, nominal and over 30 fixed-seed samples at tt, are listed below.

<!-- datasheet prim_pair -->
Generated by `make datasheet` from `signoff sim signoff/primitives.toml pair --corner tt --samples 30` at commit 9e9357a.

| cell | gate area a side (um^2) | nominal offset (uV) | rms offset (mV) | worst of 30 (mV) | A_VT = rms x sqrt(area) (mV um) |
|---|---|---|---|---|---|
| pair_n_x2 | 4 | 0.0056 | 6.15 | 14.6 | 12.3 |
| pair_n_x4 | 8 | 0.23 | 4.28 | 9.3 | 12.1 |
| pair_p_x2 | 4 | 0.017 | 9.70 | 24.6 | 19.4 |
| pair_p_x4 | 8 | 0.2 | 6.12 | 13.6 | 17.3 |
<!-- end datasheet -->

Both sizes of each kind give the same A_VT within the spread expected of 30 samples (about 13% on a standard deviation), so the offset follows the area as Pelgrom's law predicts.

## 6. Switch bank

A switch bank connects each plate terminal `p<i>` either to the signal input `in` or to `vss`. Bit i has two nfet_g5v0d10v5 switches of 2^i units each, one from `p<i>` to `in` gated by `b<i>` and one from `p<i>` to `vss` gated by the bit's complement. A local inverter (one nfet and one pfet finger) makes the complement, so `b<i>` high selects `in`. The input is meant to sit near 0 V, which is why both switches are nfets.

The switches of both sides are drawn in one row, bit by bit with the widest bit at the west end, and the two switches of a bit alternate finger by finger. The `in` and `vss` labels sit at the west end of their tracks, next to the widest bit, because a track's resistance weighs most on the bit of lowest R_on. The inverter nfets and pfets are two more rows, each in a ring of its own, placed below the switch row with 2 um between a ring (or its n-well) and the next. A net used by more than one of these rows, such as `b<i>`, its complement and `vss`, runs on a met3 column east of every ring.

The ports are listed below.

| port | direction | description |
|---|---|---|
| in | input | signal, switched to every plate whose bit is high |
| b0 ... bN-1 | input | bit controls, 3.3 V CMOS levels |
| p0 ... pN-1 | inout | plate terminals |
| vdd | supply | inverters |
| vss | supply | ground switches, inverters and the rings |

The parameters are listed below. A bank is refused when both sides together need more than 64 switch fingers, the longest row that the MOS primitives sign off.

| parameter | range |
|---|---|
| bits | 1 to 5 |
| w, l | switch unit, as for the MOS primitives (section 2) |
| unit | 1 to 4 fingers for each unit of weight |
| inverter_w, inverter_l | inverter fingers, as for the MOS primitives |

The specification's row switch_rc limits 100 (max / min - 1) of R_on times bit weight to 10%, across the bits of each side of every signed-off bank, with the gate at vdd. The testbench benches/switch.sp, generated by `cistern-cells bench`, draws a copy of the bank for each switch. It holds `in` at 0 V, that switch's plate 10 mV above it and every other plate at 0 V, so only one switch conducts. cistern_cells.measure reads the on-resistances from the run's folder and prints the spread of each side. It refuses a side whose weights are not 1, 2, 4 ... once each, and passes over a bank of one bit, which has no spread. The signed-off banks and their worst spread over both sides and all three corners (RC-extracted) are listed below.

<!-- datasheet prim_switch -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | bits | switch unit | inverter | area (um^2) | wiring (fF) | worst spread (%) |
|---|---|---|---|---|---|---|
| switch_4b | 4 | 1 x 2/1 | 1/0.5 | 3308.9 | 236.2 | 4.56 (ground side, slow_cold) |
| switch_2b_u2 | 2 | 2 x 2/1 | 2/1 | 1291.8 | 86.0 | 0.90 (ground side, slow_cold) |
| edge_switch_5b | 5 | 1 x 0.42/0.5 | 0.42/0.5 | 5054.6 | 366.1 | 4.21 (ground side, slow_cold) |
| draw_switch_1 | 1 | 1 x 3.46/1.97 | 1.26/1.49 | 530.9 | 32.8 | none, one bit |
<!-- end datasheet -->

The on-resistance of each bank's unit switch, from the same run, is listed below for each corner. At slow_cold the higher mobility at -40 C outweighs the lower supply.

<!-- datasheet prim_ron -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell, unit switch | tt (Ohm) | slow_cold (Ohm) | fast_hot (Ohm) |
|---|---|---|---|
| switch_4b, signal | 2267 | 1941 | 2870 |
| switch_4b, ground | 2262 | 1936 | 2866 |
| switch_2b_u2, signal | 1129 | 966 | 1431 |
| switch_2b_u2, ground | 1133 | 970 | 1435 |
| edge_switch_5b, signal | 5687 | 5390 | 6416 |
| edge_switch_5b, ground | 5674 | 5377 | 6402 |
| draw_switch_1, signal | 2460 | 2002 | 3281 |
| draw_switch_1, ground | 2468 | 2011 | 3289 |
<!-- end datasheet -->

As a hand check, the square law with the kit's tt parameters of nfet_g5v0d10v5 (u0 = 0.0421 m^2/Vs, toxe = 11.6 nm, vth0 = 0.79 V, rdsw = 724.62 Ohm um) gives 1589 Ohm of channel and 362 Ohm of source and drain for a 2/1 finger at 3.3 V of gate drive, 1951 Ohm in all. The schematic of switch_4b reads about 9% above that (section 11), and the extracted netlist adds about 140 Ohm more, most of it where Magic's resistance extraction joins each finger's source and drain contacts at one point. tests/test_switch.py runs the bench on a 2-bit schematic and holds the unit switch within 25% of the square law and each wider switch at R_on / 2^i within 1%.

The unit size was chosen on the bench (design review, section 6). A wide unit gives the widest switch an R_on of a few tens of Ohm, so the few Ohm of `vss` track between the label and that switch's fingers show up in full in the spread. Banks of wider units can still be built and drawn, but they must be measured before use.

## 7. Pseudo-resistor

A pseudo-resistor is two diode-connected pfet_g5v0d10v5 in series from `a` to `b`, the gate and drain of both at the middle node, in an n-well of its own whose tap ring is the port `w`. The user ties `w` to the element's low-impedance end, so that no junction current flows into the high-impedance one (design review R4), or, in a string of such elements, to each element's middle node, as the VGA's feedback element does (doc/vga.md, section 3.2). An nfet_g5v0d10v5 across `a` and `b`, gated by `rst`, is drawn when `reset` is set (design review R1 and R2). It sits in a p+ ring of its own, below the well, and `a` and `b` reach it on met3 columns as in the switch bank. With `reset_kind = "p"` the reset is instead a pfet of the diodes' size in their own row and well, gated by `rstn`, so that no junction of `a` or `b` faces a rail. The VGA's feedback element uses this form.

The ports are listed below.

| port | direction | description |
|---|---|---|
| a, b | inout | the element's two ends |
| w | inout | n-well, strapped by the element's n+ tap ring |
| rst | input | reset, active high (only with an nfet reset) |
| rstn | input | reset, active low (only with a pfet reset) |
| vss | supply | reset switch body and ring (only with an nfet reset) |

The parameters are w and l of the two pfets and of the reset nfet (`reset_w`, `reset_l`), each in the range of the MOS primitives, `reset` (True or False) and `reset_kind` ("n" or "p").

The testbench benches/pseudo.sp holds `b` and `w` at vdd / 2, sets `a` 10 mV or 200 mV above them with the reset switch off, and prints 1 / Re(Y) of a 1 uHz ac point in GOhm. ngspice's default gmin of 1e-12 S, which is placed across every junction, would read as a 1 TOhm shunt, so the deck sets gmin to 1e-17 S (design review, section 6). tests/test_switch.py runs the deck on a 10 GOhm resistor in the element's place and reads 10 GOhm at both points. The readings on the extracted netlists at tt and fast_hot are listed below, in GOhm.

<!-- datasheet prim_pseudo_r -->
Generated by `make datasheet` from `signoff sim signoff/primitives.toml pseudo` at commit 9e9357a.

| cell | tt, 10 mV | tt, 200 mV | fast_hot, 10 mV | fast_hot, 200 mV |
|---|---|---|---|---|
| pseudo_1x4_rst | 1.02e+06 | 1.12e+04 | 87.2 | 1.95 |
| pseudo_2x1 | 2.69e+05 | 5.28e+03 | 28.1 | 0.935 |
| edge_pseudo_min | 1.26e+04 | 2.26e+03 | 3.96 | 1.18 |
<!-- end datasheet -->

At slow_cold (-40 C) the operating point is reached only after ngspice's gmin and source stepping have both failed, and the readings are not resolved, so they are left out of the table. They say only that the element is above about 1e6 GOhm, which is consistent with design review R1.

The signed-off cells are listed below.

<!-- datasheet prim_pseudo -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | w x l (um) | reset | area (um^2) |
|---|---|---|---|
| pseudo_1x4_rst | 1 x 4 | nfet 1/0.5 | 499.5 |
| pseudo_2x1 | 2 x 1 | none | 126.7 |
| edge_pseudo_min | 0.42 x 0.5 | nfet 0.42/0.5 | 220.6 |
<!-- end datasheet -->

Two diode-connected devices in one well suit the reference filter, which carries no signal. The VGA's feedback element must keep every junction below a fraction of the output swing (design review, second reading, case 1), which takes at least four devices each in a well of its own. A string of these elements shares one well between two devices, so the VGA's element has to be checked against that case when it is built.

## 8. Resistor string

### 8.1 Design

The resistor string `ResistorString(name, segments, length)` is a row of equal sky130_fd_pr__res_high_po_0p35 segments (w = 0.35 um) of body length `length`, joined in series with a tap after each. Each segment is its own device cell, drawn by Magic's generator (`magic::gencell sky130::sky130_fd_pr__res_high_po_0p35` with `nx 1 m 1 guard 0 full_metal 1 vias 1`). The segments stand side by side at a pitch of 0.83 um, which is the generator's own spacing of 0.48 um between the contacts of an nx array. They are joined end to end in met1, alternately at the top and at the bottom. A dummy segment of the same length stands at each end of the row, and both of its ends are tied in met1 to the ring. The library's closed p+ guard ring (`draw_ring`, tap diffusion strapped in li and met1) surrounds the row 0.8 um from the segments and is tied to vss. It gives the substrate its vss contact, which is the body terminal B of every segment.

Every tap is brought out through via1 on a met2 stub 0.32 um wide that ends 0.6 um beyond the ring's outer edge. Odd taps leave at the top and even taps at the bottom. Each port is labelled on its stub's end, and vss on the ring's west met1, all in the top cell.

The ports are listed below, in the subcircuit's order.

| port | where | description |
|---|---|---|
| t0 | bottom edge | bottom end of the string (end of segment 1) |
| t1 ... tN-1 | top edge (odd k), bottom edge (even k) | node between segments k and k+1 |
| tN | top edge (N odd) or bottom edge (N even) | top end of the string (end of segment N) |
| vss | ring, west side | guard ring, substrate and every segment's body |

The schematic holds one kit res_high_po_0p35 symbol per segment (R1 to RN, L = length, mult = 1, P on t_k, M on t_k-1, B on vss) and the two dummies RD1 and RD2 with all three pins on vss. The dummies are in the schematic because netgen does not drop them. netgen 1.5.321 with the kit's setup file (sky130A_setup.tcl) merges the two shorted dummies of a 2-segment trial cell in parallel into one device and reported "Netlists do not match" against a schematic without them (3 devices against 2), and "Circuits match uniquely" against one with them. signoff's own LVS drops shorted dummies on both sides before netgen runs, and it passed that trial cell both ways.

The generator's geometry was measured by drawing single segments in Magic and is kept in `tech.Segment`. The body is drawn 0.16 um shorter than l (the generator's l_delta of -0.08 um at each end), each end carries a 2.16 um poly contact, and the met1 pad over each contact is 0.25 x 2.105 um. tests/test_resistor.py draws segments of 0.51, 5 and 12.37 um and compares the body, contacts, pads and cell outline with the model.

### 8.2 Parameters

Every parameter is checked before any file is written. The ranges are listed below.

| parameter | range |
|---|---|
| segments | a whole number from 2 to 64 (3 to 65 taps) |
| length | 0.51 um to 50 um, a multiple of 0.01 um |

The shortest length is 0.51 um, not the generator's lmin of 0.50 um. At 0.50 um the generator draws a body of 0.35 x 0.34 um, which Magic's rule P+poly.1a ("xhrpoly resistor width < 0.35um") refuses. This was seen on a cell string_2x0p5 in `signoff run signoff/primitives.toml --only drc,lvs,pex`, with the cell list trimmed to the strings (4 markers, one on each segment and dummy). The longest length (50 um) and the most segments (64) are the largest values signed off (string_64x50), not limits of the kit.

### 8.3 Refusals

The values below raise `ValueError`. tests/test_resistor.py holds a case just past each limit.

| value | message begins |
|---|---|
| length under 0.51 um (0.49 and 0.50 tested) | length = 0.5 um is under the generator's minimum of 0.51 um |
| length over 50 um (50.01 tested) | length = 50.01 um is over the longest segment signed off |
| length off the 0.01 um grid (5.005 tested) | length = 5.005 um is not a multiple of 0.01 um |
| length not a number ("5", None, True) | length must be a number in um |
| segments under 2 (1 tested) | segments must be at least 2 |
| segments over 64 (65 tested) | segments must be at most 64 |
| segments not a whole number (16.0, "16", True, 2.5) | segments must be a whole number |

### 8.4 Signed-off cells

The cells below are signed off by `signoff run signoff/primitives.toml` (kind analog, corners tt, slow_cold and fast_hot, `parasitics = "rc"`). DRC (KLayout deck and Magic's full rules), LVS and RC extraction pass on all four. Magic's resistance extraction runs on these cells without MOS (738 wiring resistors in string_16x5), so no cell falls back to "c". string_16x5 is the comparator's offset-trim string, string_8x10 a second parameter set, and the last two the shortest and the longest the generator accepts. The cells are listed below.

<!-- datasheet prim_strings -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | segments x length (um) | area (um^2) | wiring (fF) |
|---|---|---|---|
| string_16x5 | 16 x 5 | 225.9 | 16.4 |
| string_8x10 | 8 x 10 | 193.8 | 8.9 |
| string_2x0p51 | 2 x 0.51 | 49.2 | 3.2 |
| string_64x50 | 64 x 50 | 3319.4 | 62.0 |
<!-- end datasheet -->

### 8.5 Linearity and resistance

The specification's row string_inl limits the largest tap deviation from the ideal divider to 0.2% of full scale, at every corner and on the extracted netlists. The testbench benches/string.sp is generated by `cistern-cells bench` (`string_deck` in cistern_cells/benches.py) and held equal to the committed copy by signoff's rebuilt check. It drives each string's top end tN from {vdd} and its bottom end t0 from 0 V, with vss at 0 V, runs an operating point, and writes one row a tap (cell, k, v(t_k), v(t0), v(tN)) to taps.txt in the run's folder. The post script `python3 -m cistern_cells.measure string` reads that file from $SIGNOFF_DIR and prints inl_pct for each string. The deck also prints the total resistance r_kohm, which no row judges. The INL of each string in the sign-off run is listed below.

<!-- datasheet prim_string_inl -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | INL tt (%) | INL slow_cold (%) | INL fast_hot (%) |
|---|---|---|---|
| string_16x5 | 0.0055 | 0.005 | 0.0058 |
| string_8x10 | 0.005 | 0.0047 | 0.0053 |
| string_2x0p51 | 0 | 0 | 0 |
| string_64x50 | 0.0003 | 0.00017 | 0.00028 |
<!-- end datasheet -->

The deck prints each tap to 6 significant digits, so an INL under about 0.0003% reads as noise or 0. On the schematics the INL reads at this floor (section 11), so the extracted figures come from the wiring. In the sign-off run, the deviations of string_16x5 at tt fall linearly from +0.175 mV at t1 to -0.18 mV at t15. This is the pattern of about 5 Ohm in series at each end, the via1 and met2 stub that carry the whole string current from t0 and tN to the segments, against 6.15 kOhm a segment.

The total resistance from the same run is listed below, with the hand calculation N x (rcon + rsheet x length), where rcon = 589.99 Ohm and rsheet = 1112.41 Ohm/um come from sky130_fd_pr__res_high_po_0p35.model.spice.

<!-- datasheet prim_string_r -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | tt (kOhm) | slow_cold (kOhm) | fast_hot (kOhm) | N (rcon + rsheet L) (kOhm) |
|---|---|---|---|---|
| string_16x5 | 95.543 | 102.53 | 89.019 | 98.433 |
| string_8x10 | 87.575 | 93.851 | 81.777 | 93.713 |
| string_2x0p51 | 3.0184 | 3.2671 | 2.7723 | 2.3146 |
| string_64x50 | 3247.6 | 3475.8 | 3038.9 | 3597.5 |
<!-- end datasheet -->

The model sets differ. tests/test_resistor.py runs the bench deck in ngspice on the xschem netlists with the kit's `.lib sky130.lib.spice tt` across 3.3 V, checks every tap against k/N x 3.3 V within 0.1% of full scale, and checks r_kohm against the hand calculation within 5%. That run gives 100.57 kOhm for string_16x5 and 94.01 kOhm for string_8x10 (+2.2% and +0.3%, the end resistance's voltage coefficient at 0.2 to 0.4 V a segment). signoff simulates with the kit's libs.tech/combined model set, whose schematic figures (section 11) are up to 10% under the hand calculation at long segments. The hand check of the bench's r_kohm therefore holds within 5% on the kit's ngspice models and within 10% on signoff's.

### 8.6 Mismatch

The row string_inl holds no mismatch samples, so the figures above are the systematic INL of the extracted layout. The segments' random mismatch is far larger. The INL over 30 fixed-seed samples at tt on the extracted netlists is listed below.

<!-- datasheet prim_string_samples -->
Generated by `make datasheet` from `signoff sim signoff/primitives.toml string --corner tt --samples 30` at commit 9e9357a.

| cell | mean INL of 30 (%) | worst of 30 (%) | samples over 0.2% | sigma of r_kohm (%) |
|---|---|---|---|---|
| string_16x5 | 0.39 | 0.87 | 29 of 30 | 0.37 |
| string_8x10 | 0.29 | 0.53 | 25 of 30 | 0.46 |
| string_2x0p51 | 1.8 | 5.4 | 28 of 30 | 4.9 |
| string_64x50 | 0.055 | 0.1 | 0 of 30 | 0.058 |
<!-- end datasheet -->

A row that held samples would fail on every string but string_64x50. For the comparator's trim DAC, the worst figure of string_16x5 is to be set against its step of 6.25% of full scale.

### 8.7 Known weaknesses

- Under mismatch (section 8.6) string_16x5 and string_8x10 do not meet 0.2% INL. A lower INL needs more body area a segment, since each segment's mismatch falls as 1/sqrt(w l).
- t0 and tN carry the string current through a single via1 and a met2 stub of about 5 Ohm together. This sets string_16x5's INL in section 8.5. A source at the ends sees it as part of the string.
- The taps leave on met2 at both the top and the bottom edges, so a user routes odd and even taps from opposite sides.
- The shortest segment is 0.51 um, 0.01 um over the generator's own minimum (section 8.2).
- The bench's r_kohm differs from the hand calculation by up to 10% on signoff's model set (section 8.5), and so is a coarse check at long segments.

## 9. Capacitor array

### 9.1 Design

The capacitor array `CapArray` is built from equal square cap_mim_m3_1 units, each drawn by the PDK's Magic generator (`magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1`, nx 1, ny 1). The units are split into groups of integer weight, and the active units fill a rectangle of rows x columns exactly, as near square as the unit count allows. A ring of dummy units surrounds the active rectangle. The xschem schematic holds one MIM symbol for each group, with `MF` and `m` set to the group's weight and the top plate on the symbol's first pin.

The generator draws the bottom plate in met3 and carries it up to a met4 strip on a via3 column at the unit's east side. The top plate is the met4 over the MIM contact. tech.MimUnit records these shapes, measured on units drawn in Magic, and tests/test_capacitor.py draws units of 2, 22.17 and 30 um and compares.

The top plates are joined in met4. A 1 um strap runs up each active column from top plate to top plate across the channels between rows, and the strap of the top active row ends on a met4 bus in the channel below the top dummy row. The bus leaves the array on the west side. Each bottom plate is brought out by a met3 tab to a met2 track of its group in the channel east of its column. The tracks run down the channels, past the bottom dummy row, to one met1 bus for each group below the array, and the buses leave on the west side. The top-plate met4 therefore never crosses a met1 or met2 bottom-plate wire. The only top-plate metal over another group's bottom plate is where a column strap crosses the 0.395 um met3 rim of the unit next to it.

Each dummy has its top plate strapped in met4 to its own bottom plate's met4 strip, and the dummies are joined round the ring in met4. The ring is left open at one place, across the top bus's way out on the west, and every dummy is still joined through the rest of the ring. The ports are listed below. Every label sits on metal drawn in the top cell.

| port | label on | connects |
|---|---|---|
| top | met4 bus, west end | top plates of every active unit |
| b0 ... bN-1 | met1 bus, west end | bottom plates of group 0 ... N-1, in the order the weights are given |
| vss | met4 dummy strap, south-west corner | both plates of every dummy |

LVS drops a MIM whose two plates are on one net, so the schematic holds no dummy, and `vss` is a port with no device in the schematic. tests/test_capacitor.py therefore checks in the layout that both plates of every dummy reach the `vss` label.

### 9.2 Placement

Units are placed in pairs at points mirrored through the array's centre, so every group of even weight has its centroid exactly at the centre. The pairs are dealt out from the centre outwards, with each group taking pairs in proportion to its weight, so that each group spreads over every distance from the centre.

A group of odd weight has one unit left over. Where rows and columns are both odd, the centre unit goes to the lightest odd group, whose centroid is then exact. The other odd groups share pairs two by two, one unit each, on the pairs nearest the centre, so each centroid lies off the centre by that pair's distance divided by the group's weight. The placements of the two signed-off cells are listed below, top row first, with each entry the group's index and D a dummy.

| cell | placement | odd groups |
|---|---|---|
| cap_1_2_4_8_1_u1p | D D D D D D / D 3 3 2 2 D / D 3 3 4 1 D / D 1 0 3 3 D / D 2 2 3 3 D / D D D D D D | b0 and b4 share the centre's diagonal pair, each 18.6 um (half a pitch in x and y) off the centre |
| cap_1_3_5_u20 | D D D D D / D 2 2 1 D / D 2 0 2 D / D 1 1 2 D / D D D D D | b0 takes the centre, and b1 and b2 share the pair above and below it, 7.47 um and 4.48 um off the centre |

A unit count with no factor near its square root gives a long array, and a prime count gives one row (7 units are placed 1 x 7).

### 9.3 Parameters

Every parameter is checked before any file is written, and a value out of range raises `ValueError`. A size that is not a finite number (NaN, infinity, a string, None or a bool), a count that is not a whole number and a single number where a list belongs (`ratios=3`) raise `ValueError` with the parameter's name, in every constructor of the library and of the VGA's cells (tests/test_sizes.py). The limits are listed below.

| parameter | range |
|---|---|
| unit | side of the square unit, 2 um to 30 um (the generator's wmin and wmax), a multiple of 0.01 um |
| weights | a non-empty list of whole numbers of 1 or more, one for each group |
| sum of the weights | at most 64 active units, which is 100 units with the dummy ring |

The unit count is held to 64 to keep extraction short, because Magic takes 2 to 3 minutes for 256 MIM units. The refusals are tested just past each limit in tests/test_capacitor.py: 1.99 um and 30.01 um refused and 2 um and 30 um accepted, 22.175 um off the grid, a weight of 0, -2, 1.5 or True, an empty list, and 65 units.

### 9.4 Signed-off instances

The cells below are signed off by `signoff run signoff/primitives.toml` (kind analog, `parasitics = "rc"`, which Magic's resistance extraction completes on both cells). DRC (KLayout deck and Magic's full rules), LVS and RC extraction pass on both. The cells, with signoff's area and wiring capacitance from that run, are listed below.

<!-- datasheet prim_caps -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` at commit 9e9357a.

| cell | unit (um) | weights | active units | units with ring | area (um^2) | wiring (fF) |
|---|---|---|---|---|---|---|
| cap_1_2_4_8_1_u1p | 22.17 | 1, 2, 4, 8, 1 | 4 x 4 | 6 x 6 | 24780 | 1264.4 |
| cap_1_3_5_u20 | 20 | 1, 3, 5 | 3 x 3 | 5 x 5 | 14283 | 640.8 |
<!-- end datasheet -->

The unit of cap_1_2_4_8_1_u1p is sized for 1 pF from camimc w l + cpmimc 2 (w + l) with camimc = 2 fF/um^2 and cpmimc = 0.19 fF/um, which gives 999.9 fF at 22.17 um. As a hand check, ngspice with the PDK's `sky130.lib.spice tt` gives each group of both cells' schematics within 0.01% of weight x (camimc wc lc + cpmimc 2 (wc + lc)), where the model's wc = w - 0.025 um (m3_dw). That is 997.6 fF for the 22.17 um unit, 0.2% under the plain formula (tests/test_capacitor.py, test_group_capacitance_by_hand).

### 9.5 Group ratio

The specification's row cap_ratio limits abs(C_group / (weight C_unit) - 1) to 0.5% for every group of every signed-off array, over 30 mismatch samples at tt on the extracted netlists. C_unit is the sum of the array's group capacitances divided by the sum of its weights. The testbench benches/capacitor.sp is generated from the cell list by `cistern-cells bench` and held equal to the committed copy by signoff's rebuilt check. It drives each array's `top` from a 1 V ac source, holds every bottom terminal and `vss` at 0 V through its own source, and takes C = imag(I) / (2 pi f) at 100 kHz. The deck's arithmetic is checked in tests/test_capacitor.py against a hand calculation on ideal capacitors of 1.00 pF and 2.02 pF.

The row's worst over its samples is in section 3. Each group's nominal capacitance and ratio error on the RC-extracted netlist at tt, and its rms and worst error over the 30 samples of the sign-off run, are listed below. signoff sim refuses the deck at the other corners, because it holds no {vdd}.

<!-- datasheet prim_cap_groups -->
Generated by `make datasheet` from `signoff run signoff/primitives.toml` and `signoff sim signoff/primitives.toml capacitor --corner tt --samples 0` at commit 9e9357a.

| cell, group | weight | C extracted, tt (pF) | nominal error, tt (%) | rms of 30 (%) | worst of 30 (%) |
|---|---|---|---|---|---|
| cap_1_2_4_8_1_u1p, b0 | 1 | 1.04086 | 0.00093 | 0.017 | 0.03 |
| cap_1_2_4_8_1_u1p, b1 | 2 | 2.08125 | 0.023 | 0.024 | 0.041 |
| cap_1_2_4_8_1_u1p, b2 | 4 | 4.16364 | 0.0037 | 0.0093 | 0.018 |
| cap_1_2_4_8_1_u1p, b3 | 8 | 8.32721 | 0.0029 | 0.0045 | 0.0098 |
| cap_1_2_4_8_1_u1p, b4 | 1 | 1.04097 | 0.0097 | 0.019 | 0.052 |
| cap_1_3_5_u20, b0 | 1 | 0.848551 | 0.002 | 0.023 | 0.049 |
| cap_1_3_5_u20, b1 | 3 | 2.54516 | 0.017 | 0.018 | 0.033 |
| cap_1_3_5_u20, b2 | 5 | 4.24308 | 0.0098 | 0.0099 | 0.017 |
<!-- end datasheet -->

On the schematics the unit of cap_1_2_4_8_1_u1p reads 2 fF/um^2 x (w + 0.15 um)^2 (section 11), the capacitor model that signoff simulates with (section 9.6).

### 9.6 Limitations

The extracted capacitance is 4.5% above the model. Magic's sky130A extraction adds a met4-to-met3 overlap capacitance (84 aF/um^2 and fringe) under every MIM top plate besides the MIM device itself, although the MIM plate lies between the two metals there. Magic alone gives 43.8 fF for one 22.17 um unit of the kit's generator, with no wiring of the library. The extra capacitance is nearly the same in every unit, so it barely moves the ratio, but the extracted c_pf (section 9.5) must not be read as the array's value.

signoff simulates with the PDK's combined continuous models, not `libs.tech/ngspice/sky130.lib.spice`. There the MIM is 2 fF/um^2 x (w + 0.15 um)^2 with no perimeter term, and its mismatch is 0.47% / sqrt(area in um^2), against 2.8% / sqrt(area) in the ngspice library's model. The 30-sample figures above therefore hold the smaller mismatch. With 2.8% / sqrt(area), a hand calculation gives a sigma of 0.12% (cap_1_2_4_8_1_u1p) and 0.13% (cap_1_3_5_u20) for the ratio error of a single-unit group, about a quarter of the limit. No run has measured this.

Small units lose the ratio to the routing. The ends of the range are kept in ranges/caps.py. `make ranges` builds them, judges them with `signoff run ranges/caps.toml --only drc,lvs,pex` and runs the capacitor bench on their RC-extracted netlists at tt. They are listed below.

<!-- datasheet range_caps -->
Generated by `make datasheet` from `signoff run ranges/caps.toml --only drc,lvs,pex` and `signoff sim ranges/caps.toml capacitor --corner tt --samples 0` at commit 9e9357a.

| cell | unit (um) | weights | active units | area (um^2) | DRC, LVS, extraction | worst nominal error, tt (%) |
|---|---|---|---|---|---|---|
| range_cap_u2_16 | 2 | 1, 2, 4, 8, 1 | 4 x 4 | 1281 | pass, pass, pass | 0.33 |
| range_cap_u2_64 | 2 | 1, 1, 2, 4, 8, 16, 32 | 8 x 8 | 4319 | pass, pass, pass | 0.4 |
| range_cap_u2_7 | 2 | 1, 2, 4 | 1 x 7 | 776 | pass, pass, pass | 0.27 |
| range_cap_u2p35_9 | 2.35 | 3, 3, 3 | 3 x 3 | 944 | pass, pass, pass | 0.66 |
| range_cap_u13p33_13 | 13.33 | 5, 7, 1 | 1 x 13 | 12604 | pass, pass, pass | 0.013 |
| range_cap_u30_1 | 30 | 1 | 1 x 1 | 9822 | pass, pass, pass | 0 |
| range_cap_u30_64 | 30 | 32, 32 | 8 x 8 | 112822 | pass, pass, pass | 0.0014 |
<!-- end datasheet -->

Arrays of units of a few um can fail cap_ratio without any mismatch (the 2.35 um array above), so they must be judged by the bench before use.

The array draws no substrate tap. Extraction leaves the substrate as a floating node that couples every bottom plate, the top plate and `vss` (14 fF from `top` in cap_1_2_4_8_1_u1p). It can add to the nominal errors above, and no run has separated its share. In use, the substrate under the array is expected to be tied by the surrounding layout.

## 10. Guard-ring check

`cistern-cells check-guard GDS [CELL]` (cistern_cells/checks/guard.py, KLayout Python) checks that every MOS device of a cell sits in a closed tap ring of its own well type, near enough to be guarded. signoff does not judge guard rings, so this check is the project's own. A device is a region where poly crosses diffusion. It is a pfet where an n-well covers it and an nfet otherwise. Its ring must be tap under p+ implant out of any n-well for an nfet, and tap under n+ implant in the pfet's own n-well for a pfet. The ring must enclose the device in one of its holes, which a gap of a single 0.005 um grid step opens. The distance is the least gap from the gate to the ring's inner outline, and it may be at most 15 um, the distance that LU.2 and LU.3 allow from diffusion to a tap (`--distance` sets another).

The command prints each device that fails with its place in um, then "missing guard ring" and the count, and exits with 1. A cell that passes gets one line with its device count and its farthest device, and exit 0. A cell with no MOS device passes and says so. A missing, empty or unreadable GDS, a file with no cell, a cell with no shape, an unknown cell name or several top cells with no name given exit with 2 and a message, and are never a pass. The check does not see whether a ring is strapped to its rail, which LVS judges.

`make guard`, which `make all` and so CI run, applies it to every built cell whose MOS rows are all drawn with closed rings (`cistern-cells list --guarded`), which leaves out only mirror_p_1to2_tap with its tap strips. Each cell's line in the log of `make guard` gives its farthest device, and the cells with no MOS device (strings, capacitor arrays and lone rings) pass and say so. tests/test_guard.py draws the small cases of tests/cases/guard (text, turned into GDS at test time) and builds mirror_n_1to1 to compare its farthest distance with a hand measurement of the same layout. An inner finger's channel top lies 0.155 + 0.235 + 0.45 um under its lower gate track, which is one 0.70 um pitch under the upper one, whose edge (0.16 um) lies 0.80 um from the ring's inner edge, 2.50 um in all. The check reads 2.500 um.

The fault missing_guard_ring in signoff/vga.toml applies tests/faults/missing_guard_ring.patch, which draws the op-amp's input pair without its ring (only the west and east tap strips remain), rebuilds vga_opamp and runs the check. The check then reports 28 of 65 devices (the 24 pair fingers and their 4 dummies) and "missing guard ring".

## 11. Schematic figures

The benches run on the schematics, with no wiring, give the figures below at tt, each from `signoff sim signoff/primitives.toml BENCH --corner tt --schematic`. They set the floor that the extracted figures of sections 4, 6, 8 and 9 are read against.

<!-- datasheet prim_schematic -->
Generated by `make datasheet` from `signoff sim signoff/primitives.toml BENCH --corner tt --schematic` at commit 9e9357a.

| figure, tt, schematic | value |
|---|---|
| mirror_ratio, worst output of every mirror (%) | 6.6e-10 |
| switch_4b, unit switch R_on, signal side (Ohm) | 2126 |
| string INL, worst string (%) | 0.00015 |
| string_16x5, r_kohm (kOhm) | 95.008 |
| string_8x10, r_kohm (kOhm) | 87.302 |
| string_2x0p51, r_kohm (kOhm) | 2.9415 |
| string_64x50, r_kohm (kOhm) | 3245.5 |
| cap_ratio, worst group (%) | 1.1e-14 |
| cap_1_2_4_8_1_u1p, unit (pF) | 0.99636 |
<!-- end datasheet -->

## 12. Build

`make build` writes build/tcl, build/mag/CELL, build/gds, build/xschem and build/netlist for every cell that `cistern-cells list` names, prints its wall time, and writes the generated testbenches build/benches/mirror.sp, capacitor.sp, switch.sp, pseudo.sp, string.sp and vga_array_gain.sp. `make primitive-sims` runs the benches that no row reads, the mismatch samples and the schematics, and `make ranges` builds and judges the cells of ranges/. Both run under `make datasheet`, not in CI. The time of a whole .ci/run is given in doc/design_review.rst, section 6.

## 13. Open items

The rows cap_ratio, string_inl and switch_rc are met and no longer stand in signoff/pending. `signoff run signoff/primitives.toml` ends SIGNOFF OPEN only on the LVS of the two lone guard rings, which stays a fault of the tool (section 3). No row of the specification judges mismatch of the resistor string or the pseudo-resistor's resistance, so sections 7 and 8.6 are figures for the datasheet only.
