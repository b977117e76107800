# VGA op-amp and bias datasheet

## 1. Function

vga_opamp is the VGA's two-stage Miller op-amp and vga_bias its constant-gm reference. Both cells are composed of the library's primitives (a common-centroid pair, mirrors, device rows, a MIM capacitor array and a res_high_po string) by cistern_cells/blocks, in the same three views as the primitives. The schematic is flat (each primitive's devices under the block's net names), and the layout places each primitive's rows, capacitor array and resistor string in one cell. Both are signed off in signoff/vga.toml with `parasitics = "rc"`.

The pins are listed below.

| cell | pin | direction | description |
|---|---|---|---|
| vga_opamp | vn | input | inverting input (the VGA's summing node `sum`) |
| vga_opamp | vp | input | non-inverting input (the VGA's filtered mid-supply) |
| vga_opamp | out | output | drives 22 pF and the feedback network |
| vga_opamp | ib | inout | reference current, sunk from the op-amp's diode-connected pfet |
| vga_bias | ib | inout | sinks the reference current (ib_ua, section 7) |
| both | vdd, vss | supply | 3.0 to 3.6 V |

## 2. Circuit

The op-amp has a pfet input pair, an nfet mirror load, a pfet tail, an nfet common-source second stage with a pfet current source, and a MIM Miller capacitor in series with a res_high_po nulling resistor. The pfet input pair replaces the nfet pair of cistern-cells architecture (section 5.3 Sub-blocks), for the noise figures of section 4. The same document leaves that choice to a noise bench (section 5.4 Sizing budget).

The devices are listed below. Every finger is nf = 1, and each row carries one dummy finger at each end.

| part | primitive | devices | w / l (um) | fingers |
|---|---|---|---|---|
| pair | `Pair`, p, in its own closed n+ ring | M1 (vn, drain x), M2 (vp, drain o1), source t | 20 / 2 | 24 a side in ABBA / BAAB rows |
| load | `Mirror`, n, 1:1 | M3 diode on x, M4 on o1 | 12 / 20 | 1 + 1 |
| stage | `Row`, n | M6, gate o1, drain out | 10 / 1 | 4 |
| bias | `Mirror`, p, 1:8:17 | M8 diode on ib, M5 tail on t, M7 source on out | 4 / 2 | 1 + 8 + 17 |
| cc | cap_mim_m3_1 units, 2 by 2, no dummies | C_c from z (top plate) to out (bottom plate) | 22.4 x 22.4 units | 4 units |
| rz | `ResistorString`, 2 segments | R_z from o1 to z | 0.35 / 2.3 each | 2 and 2 dummies |

These sizes are the parameters of the `Opamp` constructor in cistern_cells/blocks/opamp.py, and cistern_cells/cells.py builds vga_opamp with their default values. The four tuple parameters are listed below, one row for each element in the order of the tuple. A width is that of one finger. Every width lies from 0.42 to 100 um and every length from 0.5 to 20 um, both on a 0.01 um grid.

| parameter | element | meaning | unit | value |
|---|---|---|---|---|
| pair | w | width of each finger of M1 and M2 | um | 20 |
| pair | l | channel length of M1 and M2 | um | 2 |
| pair | units | fingers of each side, an even number up to 32 | fingers | 24 |
| load | w | width of M3 and M4, one finger each | um | 12 |
| load | l | channel length of M3 and M4 | um | 20 |
| stage | w | width of each finger of M6 | um | 10 |
| stage | l | channel length of M6 | um | 1 |
| stage | fingers | fingers of M6, up to 64 | fingers | 4 |
| mirror | w | width of each finger of M8, M5 and M7 | um | 4 |
| mirror | l | channel length of M8, M5 and M7 | um | 2 |

The other parameters each hold one number and are listed below. M8 is one finger, so the bias row holds 1 + tail + source fingers, which may not pass 64.

| parameter | meaning | unit | value |
|---|---|---|---|
| tail | fingers of the tail M5, each carrying one reference current | fingers | 8 |
| source | fingers of the second stage's source M7 | fingers | 17 |
| cc_unit | side of each square C_c unit, from 10 to 30 um | um | 22.4 |
| cc_units | C_c units, up to 16 and a multiple of cc_cols | units | 4 |
| cc_cols | columns of C_c units | columns | 2 |
| rz_segments | R_z segments in series, an even number | segments | 2 |
| rz_length | length of each R_z segment, from 0.51 to 50 um | um | 2.3 |

The bias is a beta multiplier of pfets. The diode MP1 and MP2, of k = 4 times its width with its source through R to vdd, share the gate vbp. The nfet mirror MN1/MN2 forces equal currents, so I R = Vsg1 - Vsg2 and the gm of MP1 is set by R alone. MN3, of four times MN2's width, sinks four times that current through `ib`, so the core draws half of ib in its two branches rather than twice ib. MS3 has MN3's width, so it holds su low against the start-up pfets' current even where the core's current is least against theirs (hot, high supply and high resistance). The start-up branch is two long pfets in series (0.42 / 20 each, gates on vss), which pull node su high while vbn is low. MS4 then pulls vbp down and the loop starts. Once vbn is up, MS3 holds su low and MS4 off. The bias's devices are listed below.

| part | primitive | devices | w / l (um) | fingers |
|---|---|---|---|---|
| p | `Row`, p | MP1 diode on vbp, MP2 source on r, drain vbn | 10 / 1 | 2 + 8 |
| weak | `Row`, p | MS1, MS2 in series from vdd to su, gates on vss | 0.42 / 20 | 1 + 1 |
| n | `Row`, n | MN2 diode on vbn, MN1 on vbp, MN3 on ib, MS3 on su, and MS4 (gate su, drain vbp) | 8 / 4 | 1 + 1 + 4 + 4 + 1 |
| r | `ResistorString`, 3 segments | R from r to vdd, about 73 kOhm at tt | 0.35 / 23.5 each | 3 and 2 dummies |

## 3. Design calculation

The design started from the targets of cistern-cells architecture (section 5.4 Sizing budget) and was then sized on schematic-level benches. The numbers below are the operating point of the final schematic at tt (ngspice with the kit's sky130.lib.spice, tt, 3.3 V, 27 C). They are printed by the two bench tests of tests/test_blocks.py, test_bench_gb_against_gm_over_cc and test_phase_margin_sum_against_the_bench (`python3 -m pytest -s tests/test_blocks.py -k bench`). The extracted figures follow in section 7.

- gm1. GB = 5 MHz with C_c = 4 pF needs gm1 = 2 pi x 5 MHz x 4.08 pF = 128 uS. The noise of section 4 asks for more: the tail takes 8 reference currents, and the operating point gives gm1 = 214.9 uS for the 24 fingers of side B, in moderate inversion.
- GB. gm1 / (2 pi C_c) = 214.9 uS / (2 pi x 4.08 pF) = 8.38 MHz, where C_c is four units of camimc w l + cpmimc 2 (w + l) at 22.4 um. The bench reads 8.05 MHz on the same schematic, 4% lower.
- Second pole. The output node carries the 22 pF load, the feedback network (1 pF in series with 15 pF, 0.94 pF) and M7's and M6's drains, C2 = 23.00 pF. The first stage's output o1 carries M6's gate and the drains of M4 and M2, C1 = 332 fF. With gm6 = 602 uS, p2 = gm6 C_c / (2 pi (C1 C2 + C_c (C1 + C2))) = 3.80 MHz. The loop crossover is beta GB = 8.38 MHz / 16 = 524 kHz, so p2 lies 7.3 times above it.
- Miller zero. R_z is two res_high_po_0p35 segments of 2.3 um. The kit's model gives 6.83 kOhm at tt in this run, against 1 / gm6 = 1.66 kOhm, so the zero lies in the left half-plane at 1 / (2 pi C_c (R_z - 1/gm6)) = 7.54 MHz. With the combined models that signoff simulates, R_z is 6.50 kOhm at tt, 7.00 kOhm at slow_cold, 7.50 kOhm at slow_hot and 6.03 kOhm at fast_hot. Those four values come from ngspice on the two segments alone, fed 10 uA, under the model and corner lines that signoff writes at the head of each corner's deck.
- Load mirror. The diode M3 (gm3 = 34.8 uS) drives node x, which carries both load gates and the drains of M3 and M1, C_x = 1313 fF. The mirror's path therefore adds a pole at gm3 / (2 pi C_x) = 4.22 MHz and a zero at twice that, 8.44 MHz.
- Phase margin. At the 524 kHz crossover, p2 takes 7.85 degrees, the zero gives back 3.98, and the doublet takes 7.08 and gives back 3.55. The margin is 90 - 7.85 + 3.98 - 7.08 + 3.55 = 82.61 degrees. The bench reads 83.37 degrees on the same schematic run with vp held by 1 Ohm, as the calculation takes it. Without the doublet the sum would be 86.1 degrees.
- Slew. The second stage's source M7 carries 17 reference currents (source_ua, section 7), over the 36 uA that a 1.05 V peak at 200 kHz needs into the 22 pF load, the feedback network and C_c (design review, section 2.3). The constant-gm bias current falls at cold (weakly inverted, it goes as T / R), and is least at ff, 3.0 V, -40 C and high resistance, where 16 reference currents read 35.5 uA in the crossings study (doc/crossings.md). 17 is the fewest that clear 36 uA there, and that crossing is a corner of signoff/vga.toml.
- Headroom at slow_cold (ss, 3.0 V, -40 C, vp = 1.5 V). Each finger of the tail and of M7 carries one reference current, as in the 12-finger design, whose text gave them a Vdsat of 0.19 V here. The wider pair carries each finger's current at a lower Vsg, so the tail's source-drain voltage, 0.27 V at vp_frac 0.5 in the table below, keeps about 80 mV over that Vdsat, against 45 mV before. The output can fall to M6's Vdsat of about 0.09 V and rise to 3.0 - 0.19 V, so 1.5 V +- 1.05 V fits with about 0.36 V to spare at the bottom and 0.26 V at the top.
- Headroom at slow_hot (ss, 3.0 V, 125 C, vp = 1.5 V). The Vdsat of the tail and of M7 rise to about 0.34 V and M6's to 0.18 V, so the output at 0.45 V to 2.55 V keeps about 0.11 V at the top and 0.27 V at the bottom. The load's Vgs rises with temperature, and the pair's source-drain voltage is least here (pair_vsd in the op-amp bench's logs); a narrower load, which would lower the load's noise, took the pair out of saturation at the hot corners (section 4).

`make opamp-cm` runs benches/vga_opamp.sp on the extracted netlists of the last sign-off at every VGA corner, with vp and the held output at 0.40 to 0.60 of vdd (the deck's vp_frac), and prints every figure of each run. The table below gives GB in MHz and the tail's source-drain voltage in V at each vp_frac and corner. GB falls where the tail leaves saturation, at the highest vp at slow_cold. The VGA's reference sits at 0.45 vdd (doc/vga.md, section 4.2).

<!-- datasheet opamp_cm -->
Generated by `make datasheet` from `make opamp-cm` at commit 9e9357a.

| vp_frac | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high |
|---|---|---|---|---|---|---|
| 0.4 | 8.18, 0.76 | 6.07, 0.50 | 6.51, 0.72 | 10.21, 1.06 | 10.60, 0.99 | 5.88, 0.57 |
| 0.45 | 8.11, 0.63 | 6.01, 0.38 | 6.45, 0.60 | 10.15, 0.92 | 10.56, 0.84 | 5.81, 0.45 |
| 0.5 | 8.02, 0.50 | 5.96, 0.27 | 6.38, 0.48 | 10.08, 0.77 | 10.51, 0.70 | 5.73, 0.33 |
| 0.55 | 7.90, 0.37 | 5.46, 0.16 | 6.29, 0.37 | 10.10, 0.63 | 10.44, 0.56 | 5.58, 0.22 |
| 0.6 | 7.56, 0.25 | 3.29, 0.06 | 5.80, 0.26 | 9.85, 0.49 | 10.28, 0.42 | 4.62, 0.11 |
<!-- end datasheet -->

## 4. Choice of the input pair

The pair type was chosen on benches/pair_choice.sp, which puts two op-amps in the VGA's loop at code 15 (15 pF in, 1 pF back, 22 pF load) and prints the noise at `out` referred to `in` at 10 kHz. One is vga_opamp (extracted), and the other an nfet-input op-amp of kit devices with the same pair area (24 fingers of 20 / 2 a side), currents, C_c and R_z and a 10 / 10 pfet load, fed from its own vga_bias through a pfet 1:1 mirror. Each op-amp's vp sits at 0.45 vdd on 5 pF of its own, fed through a noiseless 1 GOhm, as the VGA holds it. The table below gives the noise of both op-amps at each corner, referred to `in` at 10 kHz.

<!-- datasheet opamp_pair -->
Generated by `make datasheet` from `signoff sim signoff/vga.toml pair_choice` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| vga_opamp, pfet pair (nV/rtHz) | printed | 15.29 | 15.08 | 16.84 | 15.38 | 14.92 | 15.61 | |
| nfet pair of the same area (nV/rtHz) | printed | 33.03 | 30.92 | 37.31 | 35.17 | 34.10 | 31.69 | |
<!-- end datasheet -->

Flicker noise decides it. At the same area and current the pfet's flicker term lies far under the nfet's, and the pfet comes close to its thermal floor at 10 kHz. The load's share falls as 1 / L^2 at a given current, so the load is 12 / 20, the longest channel that the kit's models reach. The trials behind both choices are in doc/design_review.rst, section 6.

The specification's input-noise row (18 nV/rtHz at code 15) is a stretch row. The loop on this bench is the VGA's at code 15 without the switches, which add about 1.5 nV/rtHz in quadrature (4kT r_ch / 15 for fingers of about 2 kOhm). The VGA's own figures are in doc/vga.md, section 7.5. With the nfet pair the row would miss by more than half again at every corner.

The pair's size and the tail's current were then set for that row. With 12 fingers a side and 6 reference currents in the tail, the row missed at slow_hot (19.84 nV/rtHz) and fast_hot (18.43), the before rows of doc/vga.md, section 7.5. By the groups of doc/vga.md, section 7.5, the pair's channel term was the largest at every corner, then the load's term and the pair's flicker term. The sizes and their reasons are these.

- Tail, 8 reference currents. The pair's channel term goes as one over the square root of gm1, and the load's, referred through gm1, falls faster, so the pair needs current. The supply current at fast_hot may not rise, so the second stage's source gave up two of its 18 reference currents: 16 still cleared its 36 uA at slow_cold (section 3, Slew), and the total stayed 25 reference currents in the op-amp. The crossings study later found 16 short at a colder crossing, and the source took back one reference current, paid for by the bias's own branches (section 2).
- Pair, 24 fingers of 20 / 2 a side. Twice the gate area halves the flicker term's power, and the wider pair runs deeper in moderate inversion, so its gm per current rises. 32 fingers gained little more in the schematic trials (doc/design_review.rst, section 6) and would widen the cell further.
- Load, 12 / 20, unchanged. A narrower load lowers gm3 and its channel term, but its Vgs rises, and in the schematic trials at 9 um or less the pair's source-drain voltage at slow_hot and fast_hot fell far enough that the tail's and the reference's noise reached the output and A0 fell toward its 62 dB row. Source degeneration of the load needs the same headroom and was not tried.

The project's aim of 15 nV/rtHz is not met at slow_hot and fast_hot (doc/vga.md, section 7.5). At slow_hot the pair's channel term alone is about 11 nV/rtHz, set by the tail's current, and more current breaks the supply row at ss_3v6_125_low unless the constant-gm bias's current spread, 2.25 to 1 from ff_3v0_m40_high to ss_3v6_125_low (doc/crossings.md), is narrowed.

## 5. Layout

Each part's rows keep their own ring (the pair its closed n+ ring in its n-well) and are stacked 2 um apart, load, second stage, pair and bias mirror from the top. A net used by more than one row, and every port, runs on a met3 column east of every ring, as in the primitives. The ports' columns run up past the stack's top edge, where each carries its port label and the VGA's top cell continues it. The load and the bias mirror are the widest rows, 90 um each, the load because of its 20 um channels and the mirror because of its 25 fingers, and the pair's row, 24 fingers a side, is 85 um wide. The second stage and the pair are drawn against the stack's east edge, so their tracks to the columns stay short and the space west of them stays free.

R_z and C_c fill that space. R_z lies under the load, and C_c's four units stand 2 by 2 below R_z, 2 um west of the pair. C_c holds no ratio, so it has no dummy units, and its bottom plates share one metal3 shape. Four metal4 wires join them. o1 runs from its column to R_z's east tap, and z drops from R_z's west tap onto the top row's first top plate. out runs along the 2 um gap between the pair and the bias mirror to the west strip of the bottom plates' metal3, and vss reaches R_z's ring at its west side. Each ends on stacked vias. None of the four crosses the pair's tracks, so no signal wire lies over vn or vp. The bias's rows are stacked in the same way, with its resistor east of the columns and r on a column of its own.

The areas of both cells are in doc/vga.md, section 6.2. The history of C_c's placement and the draws of random parameter sets are in doc/design_review.rst, sections 3 and 6.

## 6. Benches and rows

benches/vga_opamp.sp puts the op-amp, fed by its own vga_bias, in the VGA's loop. It has 15 pF from `in` to vn, 1 pF back from `out`, 10 TOhm across it for the DC level (corner 0.016 Hz) and 22 pF on `out`, with vp at vdd/2 on 5 pF, fed through a noiseless 1 GOhm as the VGA's reference holds it. Beta is 1/16 from 1 Hz up, and with A0 of 80 dB the open-loop corner lies near 500 Hz. A = v(out) / (v(vp) - v(vn)) and H = v(out) / v(in) come from the same .ac. The loop gain is T = X / (1 - X) with X = H / (-15). The bench prints the figures below.

| figure | definition |
|---|---|
| a0_db | abs(A) at 1 Hz |
| gb_mhz | abs(A(20 kHz)) x 20 kHz (design review R7) |
| pm_deg | 180 degrees plus the phase of T where abs(T) = 1 |
| fh_khz | the closed loop's -3 dB frequency |
| idd_ua | DC current of the op-amp and the bias (opamp_idd_ua and bias_idd_ua apart) |
| source_ua | current of the second stage's source, read on a second op-amp with vn 0.2 V below vp and its output held at vp, where M6 is off |
| vn_in_nv | noise at `out` referred to `in` at 10 kHz |
| tail_vsd, pair_vsd, o1_v | headroom of the tail and the pair, and the first stage's output |

benches/vga_bias.sp ramps vdd (and vp) from zero over 1 ms and then over 10 ms, with the bias feeding its op-amp, and reads the reference current 0.1 ramp after each ramp ends. It compares that current with a twin on a steady supply, whose operating point is the reference: a bias stuck at zero would agree with a later time of its own run.

The rows below are the project's own in signoff/vga.toml and hold at every VGA corner on the extracted netlists.

| row | figure | limit | reason |
|---|---|---|---|
| opamp_a0 | opamp.a0_db | at least 62 dB | design review R11 |
| opamp_gb | opamp.gb_mhz | at least 3.6 MHz | GB / 16 then clears fh_min's 200 kHz by 12% |
| opamp_pm | opamp.pm_deg | at least 60 deg | 5 degrees over phase_margin's 55, for the VGA's added parasitics |
| opamp_supply | opamp.idd_ua | at most 140 uA | supply_current's 150 uA less 10 uA for the rest of the VGA |
| opamp_source | opamp.source_ua | at least 36 uA | design review, section 2.3 |
| bias_startup | bias.start_1ms_pct | at most 5% | the bias's start-up, 1 ms ramp |
| bias_startup_slow | bias.start_10ms_pct | at most 5% | the same on a 10 ms ramp, at every corner (asked at slow_cold) |

## 7. Figures

The table below gives the rows of section 6 and the figures that no row reads, from the benches' logs of the run that it names, on the extracted netlists with the kit's combined models.

<!-- datasheet opamp_rows -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| a0_db (dB) | at least 62 dB | 88.6 | 84.3 | 77.3 | 78.6 | 73.5 | 89.8 | 11.5 |
| gb_mhz (MHz) | at least 3.6 MHz | 8.02 | 5.96 | 6.38 | 10.08 | 10.51 | 5.73 | 2.13 |
| pm_deg (deg) | at least 60 deg | 84.3 | 86.3 | 84.9 | 82.1 | 82.1 | 86.5 | 22.1 |
| idd_ua, op-amp and bias (uA) | at most 140 uA | 86.2 | 61.1 | 94.8 | 126.2 | 133.7 | 58.3 | 6.3 |
| source_ua (uA) | at least 36 uA | 55.7 | 39.7 | 61.4 | 81.5 | 86.4 | 37.7 | 1.68 |
| start_1ms_pct (%) | at most 5% | 6e-05 | 0.00026 | 1.3e-06 | 1.3e-05 | 4.7e-09 | 0.00024 | 5 |
| start_10ms_pct (%) | at most 5% | 0.00016 | 0.00044 | 1.3e-06 | 8.4e-06 | 4.7e-09 | 0.00049 | 5 |
| fh_khz (kHz) | printed | 459.9 | 337.4 | 363.9 | 592.2 | 626.9 | 322.0 | |
| ib_ua (uA) | printed | 3.23 | 2.31 | 3.55 | 4.69 | 4.93 | 2.19 | |
| out - vp (mV) | printed | -2.6 | -1.1 | -5.4 | -5.7 | -7.3 | -1.7 | |
| tail_vsd (V) | printed | 0.50 | 0.27 | 0.48 | 0.77 | 0.70 | 0.33 | |
<!-- end datasheet -->

The table below sets the same rows and the VGA's input noise beside those of the last run before the resizing of section 4.

<!-- datasheet opamp_resize -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.
Its before column is the run of `signoff run signoff/vga.toml` at commit 8989d39, kept in doc/records/vga_resize_before.csv by `python3 -m cistern_cells.record`.

| figure | limit | run | tt | slow_cold | slow_hot | fast_hot | margin |
|---|---|---|---|---|---|---|---|
| a0_db (dB) | at least 62 dB | before | 89.0 | 84.2 | 78.4 | 82.1 | 16.4 |
| | | after | 88.6 | 84.3 | 77.3 | 78.6 | 15.3 |
| gb_mhz (MHz) | at least 3.6 MHz | before | 5.78 | 4.32 | 4.65 | 7.53 | 0.718 |
| | | after | 8.02 | 5.96 | 6.38 | 10.08 | 2.36 |
| pm_deg (deg) | at least 60 deg | before | 85.4 | 87.1 | 85.7 | 83.0 | 23 |
| | | after | 84.3 | 86.3 | 84.9 | 82.1 | 22.1 |
| idd_ua, op-amp and bias (uA) | at most 140 uA | before | 88.6 | 63.2 | 97.1 | 130.1 | 9.92 |
| | | after | 86.2 | 61.1 | 94.8 | 126.2 | 13.8 |
| source_ua (uA) | at least 36 uA | before | 59.4 | 42.5 | 65.2 | 87.1 | 6.47 |
| | | after | 55.7 | 39.7 | 61.4 | 81.5 | 3.68 |
| input_noise, the VGA at code 15, stretch (nV/rtHz) | at most 18 nV/rtHz | before | 17.45 | 16.93 | 19.84 | 18.43 | -1.84 |
| | | after | 14.49 | 14.14 | 16.61 | 16.70 | 1.3 |
<!-- end datasheet -->

GB still moves by about 1.7 to 1 across the corners. R and C_c move with their corners, and the pair and MP1 run at different inversion levels, so gm1 R is not held exactly. fast_hot, with low R and low C, gives the highest. The supply current follows the bias current, which goes as T / R.

## 8. Checks against a second calculation

- Phase margin: tests/test_blocks.py reads gm, cgg, capbd and cgdo of M1 to M7 and the resistance of R_z's two segments at the bench's operating point, and sums the terms of section 3 (p2, the Miller zero and the load mirror's doublet at GB / 16). It holds the sum, 82.61 degrees, within 1.5 degrees of the bench's 83.37, read with vp held by 1 Ohm as the sum takes it. Leaving out the doublet (2.6 degrees) or turning the zero into a right half-plane one (5.8 degrees) would break it.
- GB: tests/test_blocks.py builds the schematic netlists, runs benches/vga_opamp.sp on them at tt and reads gm of the pair's side B at the operating point. gm1 / (2 pi C_c) is 8.38 MHz (gm1 = 214.9 uS, C_c = 4.082 pF) and the bench's GB 8.05 MHz. The test holds them within 20%, which a factor of 2 or a wrong C_c would break.
- Start-up: the bench's reference is a twin's operating point, so a stuck bias reads 100%. A trial without the start-up device MS4 is in doc/design_review.rst, section 6.

## 9. Open items and weaknesses

- The input-noise stretch row holds at every corner, but the project's aim of 15 nV/rtHz is missed at slow_hot and fast_hot (doc/vga.md, section 7.5). More pair current would lower it at the cost of supply current, which reads 133.7 uA against the 140 uA of row opamp_supply at ss_3v6_125_low (section 7).
- The second stage's source clears its 36 uA at slow_cold by under 2 uA (section 7), since it gave up two reference currents to the tail.
- The op-amp benches hold vp on 5 pF as the VGA does. With vp on an ideal source, as they held it before, the tail's and the reference's noise reached the output: the pfet op-amp of the pair-choice bench read 20.87 nV/rtHz at slow_hot at commit 8989d39, against the VGA's 19.84. On the extraction of commit cfbbd41, `signoff sim signoff/vga.toml pair_choice --corner slow_hot` read 21.55 with the nfet candidate resized and vp still on its source, and 16.71 with vp on 5 pF.
- Some space is still empty: the band beside the second stage, about 70 by 16 um, holds only R_z, and a strip about 14 um high lies under C_c beside the pair's lower half. The load's row, 90 um wide for two 20 um channels and its two dummies, sets the cell's width.
- The supply current at fast_hot (section 7) is above the target of 110 uA in cistern-cells architecture (section 5.4 Sizing budget), because the second stage takes 17 reference currents to slew at the coldest, weakest crossing, the tail 8 for the noise, and the bias current rises by 2.25 times from that crossing to ss, 3.6 V, 125 C and low resistance, where the VGA draws the most (doc/crossings.md).
- The rows of the VGA itself are in doc/vga.md. The start-up and slew rows are measured on the top cell (doc/vga.md, section 7).
