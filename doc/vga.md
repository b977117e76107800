# VGA datasheet

## 1. Design

The VGA is an inverting switched-input capacitive amplifier with a 4-bit gain code (|G| = 1 to 15) and a constant feedback factor of 1/16. Input groups of 1, 2, 4 and 8 unit capacitors are switched either to `in` or to vss, so the capacitance at the summing node does not change with the code. The op-amp and its bias are described in doc/vga_opamp.md, the input array in section 3, the mid-supply reference in section 4, and the loop of the four extracted sub-blocks in section 5 below. The top cell, its ac and op benches and the rows of the specification that they measure are in section 6. The start-up and large-signal benches are in section 7, and the input noise in section 7.5.

## 2. Parts and the rules they must keep

The parts are listed below with the rules that the design reviews add to them. Each rule comes with the testbench run that shows it or will show it. A rule whose run does not exist yet stands in signoff/pending as an `unbuilt:` row.

| part | rule | run that shows it |
|---|---|---|
| vga_opamp | A0 stays above 62 dB at every corner | the ac bench prints a0_db (section 6.5) |
| vga_opamp | the second stage sinks at least 36 uA at every corner, which covers (22 pF + 1 pF + C_c) x 1.32 V/us for a 1.05 V peak at 200 kHz | the slew bench at code 15, 70 mV and 200 kHz at every corner (rows slew_amplitude and slew_thd, section 7) |
| vga_vcm | `vp` has no pin on the VGA, and its pseudo-resistor's well is tied to the divider tap | the loop's DC bench and the top cell's op bench hold v(vp) against its tap of 0.45 vdd (rows loop_vp_dc and op_vp_dc, sections 5 and 6) |
| pseudo-resistor | no junction that sees the whole output swing (several series stages, each in its own n-well), no well on a rail, and no net rectification of a full swing | the swing bench at code 15, 70 mV and 10 kHz at every corner (rows swing_shift and swing_thd, section 7), which chose the wells' tie to each stage's middle node (section 3.2) |
| vga_array | while `rst` is high every input group is switched to vss, and the coded groups reach `in` only after the feedback reset switch has opened | the startup_signal bench, released on a 70 mV peak at code 15 (row startup_signal, section 7) |
| vga_array | an unused group is switched to vss, never left open | the fault floating_plate, which fails spec:fh_spread (section 6.7) |
| vga | `sum` and `vp` are labelled on metal in the top cell | the ac and op benches probe them on every extracted netlist, the planted faults' among them (section 6) |

The reasons are given in the design review table (doc/design_review.rst), whose second section holds the three cases of the second review.


## 3. Input array (vga_array)

### 3.1 Function

vga_array holds the input capacitor groups, C_f, the 4-bit switch bank with its reset override, and the feedback element between `sum` and `out`. Group i's bottom plate is on `in` while g<i> is high and `rst` is low, and on vss otherwise. While `rst` is high, the feedback element's reset pfets hold `sum` and `out` together through about 3 MOhm, and every group is on vss whatever the code. The cell is composed of the library's primitives (CapArray, SwitchBank with override, PseudoResistor with a pfet reset) by cistern_cells/blocks/input_array.py, and is signed off in signoff/vga.toml with DRC, LVS and RC extraction.

The pins are listed below. The plates p0 to p3 are labelled on metal in the top cell (labels, not pins), so that benches can probe them on the extracted netlists of the planted faults too.

| pin | direction | description |
|---|---|---|
| in | input | signal, referred to vss |
| g0, g1, g2, g3 | input | gain code, g<i> high puts the 2^i group on `in` |
| rst | input | reset, active high: every group on vss, the feedback element shorted through its reset pfets |
| sum | inout | summing node, the common top plate, to the op-amp's inverting input |
| out | inout | C_f's bottom plate and the feedback element's far end, to the op-amp's output |
| vdd, vss | supply | 3.0 to 3.6 V |

### 3.2 Circuit

The capacitor array holds the groups of 1, 2, 4 and 8 units and C_f of one unit in one common-centroid array with a ring of dummy units on vss. The top plate (metal4 over the MIM) has the smaller parasitic to the substrate and goes to `sum`. The bottom plates go to p0 to p3 and, for C_f, to `out`.

The switch bank's override is two gates for each bit. A nand of g<i> and rstn, the inverse of `rst`, drives the ground switch, and an inverter of that drives the signal switch, so a group reaches `in` only while g<i> is high and `rst` is low. rstn also drives the reset pfets of the feedback element.

The feedback element is four stages in series from `sum` (f0) through f1, f2 and f3 to `out` (f4). Each stage is two back-to-back diode-connected pfets in an n-well of its own, with a third pfet of the same size across the stage, gated by rstn. Stage k's well is tied to its middle node fk_m, where the two gates and drains meet. No junction on `sum` then faces a rail, no well is on vdd, and both devices of a stage see the same body bias whichever end is higher, so the stage conducts alike in both directions. The wells were first tied to each stage's node towards `out`. The swing bench (section 7) then moved the output's mean by 148.8 mV at slow_hot and 170.3 mV at fast_hot, because a stage with its well at one end conducts more with that end low than high (the device that is off then has a forward body bias, and the far end's p+ junction is forward-biased), so it rectifies a large swing. At fast_hot the shift grew from 3.0 to 11.3 to 170.3 mV for peaks of 17.5, 35 and 70 mV, as a junction's exponential would (`signoff sim signoff/vga.toml swing` on that build, with `--at amp=0.0175,0.035` for the smaller peaks). With the wells on the middle nodes the same bench reads 1.7 mV or less.

Each well loads its middle node with about 61 fF to the substrate, and the inner nodes f1 to f3 carry their junctions and wiring. Left alone they would not share a 10 kHz swing evenly. Grading capacitors from `out` to f1, f2 and f3, in a second MIM array of 1, 3 and 12 units of 2.0 um, divide it into near-equal parts. The unit was chosen on the array bench at fast_hot, from builds made outside the repository: units of 2.0, 2.6 and 3.4 um put 29.9, 38.2 and 47.7% of the swing on the worst stage, the larger units pulling f1 too close to `out`. With the wells at the stages' ends, 1:3:12 units of 3.4 um had given 28.7% at fast_hot.

The devices are listed below. Every finger is nf = 1, and each MOS row carries a dummy finger at each end.

| part | primitive | devices | w / l (um) | count |
|---|---|---|---|---|
| cap | `CapArray` | groups of 1, 2, 4, 8 units and C_f of 1 unit | 22.17 x 22.17 units, about 1.04 pF each at tt | 16 units and 20 dummies |
| sw | `SwitchBank`, override | signal and ground nfet per bit, 2^i fingers each | 2 / 1 | 30 and 30 |
| sw | `SwitchBank`, override | rst inverter, per bit a nand and an inverter | 1 / 0.5 | 14 nfets and 14 pfets |
| f1 to f4 | `PseudoResistor`, pfet reset | two diode-connected pfets and the reset pfet, in the stage's own well on its middle node | 0.42 / 8 | 3 a stage |
| grade | `CapArray` | grading capacitors from `out` to f1, f2, f3 | 2.0 x 2.0 units | 1, 3 and 12 units, with dummies |

### 3.3 Figures

The bench benches/vga_array.sp runs on the extracted cell at every VGA corner, and benches/vga_array_gain.sp (generated by cistern_cells.benches) at tt with 30 mismatch samples. The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (extracted with `parasitics = "rc"`, combined models). The share of the swing is printed only, and every other figure is a row of the project's own.

| figure | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| gain_err_db, every code, 30 samples at tt | at most 0.2 dB | 0.0262 worst | | | |
| sum_par_pct, sum to vss, vdd and the wells against the sixteen units | at most 3% | 0.263 | 0.234 | 0.239 | 0.305 |
| across_pct, sum to out beyond C_f against a mean input unit | at most 1.5% | 0.237 | 0.229 | 0.229 | 0.246 |
| plate_rst_mv, rst high, in at +70 mV, worst group | at most 1 mV | 1.1e-6 | 3.1e-7 | 9.6e-5 | 2.4e-4 |
| plate_run_mv, rst low, every group | 69.5 to 70.5 mV | 70.0 | 70.0 | 70.0 | 70.0 |
| reset_mohm, sum to out, rst high, 10 mV | at least 1 MOhm | 2.82 | 3.74 | 4.55 | 2.55 |
| discharge_us, C_f from 1 V to 10 mV | at most 100 us | 16.7 | 27.1 | 31.1 | 13.5 |
| share_max_pct, worst stage's share of a 10 kHz swing | printed | 33.5 | 36.6 | 36.1 | 29.9 |
| unit_ff, mean input unit (printed) | | 1041 | 1165 | 1165 | 924 |

The capacitances are Im(Y) / omega at 10 kHz with `sum` driven and `in` and `out` held at code 15, so that device junctions and gates count. The current into `in` is the 15 input units, the current into `out` is C_f with all that lies across it, and what remains of `sum`'s current goes to vss, vdd and the wells. The gain bench holds `sum` at vp, as an amplifier of infinite gain holds it, and takes the gain as the ratio of the input groups' admittance to the feedback admittance. An earlier version closed the loop with a VCVS of gain 1e5; its operating point needed every stepping method and took about 10 minutes a run, so the virtual-ground form replaced it. Magic's extraction adds about 4.3% of overlap capacitance to each unit (for example 356 fF from sum to p3), which scales every group alike and leaves the ratios, the gain and both parasitic figures unchanged.

### 3.4 Checks against a second calculation

- Gain: tests/test_input_array.py runs benches/vga_array_gain.sp on the schematic netlist at tt (sky130.lib.spice) and compares every code's gain with the groups' capacitances from camimc w l + cpmimc 2 (w + l) and their weights. Each code reads within 0.05 dB of its ratio. A factor of 2 (6 dB) or a swapped bit order (3.5 dB or more) would break it.
- Reset resistance: the same test file runs one reset pfet of 0.42 / 8 um at the stage's bias (source and well at 1.65 V, gate at 0 V) and reads Vth = 0.93 V and a saturation current of 440.7 nA. The square law gives R = Vov / (2 Id,sat) = 0.82 MOhm a stage, 3.27 MOhm for four, against 2.81 MOhm from benches/vga_array.sp on the same schematic netlist. The test holds them within 35%.
- Planted case: the fault array_no_rst_gating in signoff/vga.toml applies tests/faults/array_no_rst_gating.patch, which feeds vdd to the top group's nand in place of rstn. The 8-unit plate then follows g3 onto `in` while `rst` is high, and the run must fail the row array_plate_reset. It does in `signoff run signoff/vga.toml` (faults: 2 of 2 caught).

### 3.5 Layout and weaknesses

The MOS rows are stacked as in the op-amp, the four feedback stages on top (each in its own ring and n-well), then the switch row and the two logic rows. Every shared net runs on a met3 column east of the rings. East of the columns lies the main capacitor array, top edge level with the stack's, and below it the grading array, west edges level. Metal4 wires run from the columns to the top-plate buses (sum, and out for the grading array) and to the west ends of the bottom-plate buses. The cell's area is 48716 um^2 by `signoff run signoff/vga.toml`, most of it the capacitor array with its dummy ring. That is more than the 0.028 mm^2 of the published Approach II chip for the whole VGA. A smaller unit has not been tried. After the wells moved to the stages' middle nodes, a draw of 5 random parameter sets and 3 edge sets of `InputArray` (seed 20261227, among them units of 30 um, every device at its minimum size, and grading units of 2 and 10 um), built and checked by `signoff run --only drc,lvs` outside the repository, passed DRC and LVS.

The swing share is the ac division at 10 kHz, printed by the array bench. The grading ratio depends on the junctions' and wells' capacitance, which moves with the process corner, so the worst share ranges from 29.9% at fast_hot to 36.6% at slow_cold. The swing bench (section 7) holds the output's mean on a full swing at every corner, whatever the share.

On silicon, the n-well of each stage leaks to the substrate from the stage's middle node, and that leakage flows through the stages from `out` and `sum`. ngspice models no well-to-substrate diode in either netlist, so no bench sees it. At 125 C the leakage rises by orders of magnitude.


## 4. Mid-supply reference (vga_vcm)

### 4.1 Function

vga_vcm makes `vp`, the op-amp's non-inverting input, at 0.45 vdd. A res_high_po divider sets the level, and a pseudo-resistor and a MIM capacitor filter it. While `rst` is high, a pfet across the pseudo-resistor charges the capacitor from the divider in microseconds. The cell is composed of the library's primitives (ResistorString, PseudoResistor with a pfet reset, two device rows) and its own reference capacitor by cistern_cells/blocks/vcm.py, and is signed off in signoff/vga.toml with DRC, LVS and RC extraction.

The pins are listed below. `vp` is a port of this cell, because the top cell wires it to the op-amp, but it will be no pin of the VGA (the plan, section 5.2 Interface, and design review R3). The divider's tap is labelled `tap` on metal3 (a label, not a pin), so that benches can probe it on the extracted netlist.

| pin | direction | description |
|---|---|---|
| rst | input | reset, active high: the pseudo-resistor is shorted by its reset pfet |
| vp | inout | the filtered reference, to the op-amp's non-inverting input |
| vdd, vss | supply | 3.0 to 3.6 V |

### 4.2 Circuit

The divider is 20 equal segments of res_high_po_0p35, each 30 um long, from vss (t0) to vdd (t20). Its tap is t9, so vp sits at 9/20 = 0.45 vdd. At vdd/2 the op-amp's tail keeps 45 mV of margin at slow_cold, and at 0.45 vdd it keeps about 0.2 V while the output's negative peak at code 15 stays 0.12 V above the second stage's Vdsat (doc/vga_opamp.md, section 3). The op-amp and its bias take about 130 uA of the 150 uA supply row at fast_hot, so the divider needs 360 kOhm or more at low resistance and 125 C (design review S5). One 30 um segment reads 30.8 kOhm at tt and 28.8 kOhm at fast_hot in the kit's combined models, so twenty give 616 and 576 kOhm, or 5.36 and 6.25 uA.

The pseudo-resistor is two diode-connected pfets of 1 / 1 um back to back from the tap to `vp`, with a pfet of the same size across them whose gate is rstn. All three share one n-well, tied to the tap by its n+ ring. The only junctions on `vp` are the p+ diffusions of the second diode and of the reset pfet, which face the well at the tap and sit at zero bias at rest, so no junction on `vp` faces a rail (design review T1). An inverter of 1 / 0.5 um devices makes rstn from `rst` inside the cell. With `rst` high, rstn is at 0 V and the reset pfet conducts with a source-gate voltage equal to the tap's, 1.35 V at slow_cold. With `rst` low its gate is at vdd, 1.65 to 1.98 V above its source and drain.

The reference capacitor is 4 units of cap_mim_m3_1 of 28 x 28 um with the top plates (metal4) on `vp` and the bottom plates on one metal3 plate on vss. It has no dummy units, because no ratio depends on it. The input pair couples about 0.2 pF from `sum` to `vp`, and the plan asks for 5 pF or more (design review T3). The units give 6.34 pF at tt and 5.60 pF at cap low in the combined models.

The devices are listed below. Every finger is nf = 1, and each MOS row carries a dummy finger at each end.

| part | primitive | devices | w / l (um) | count |
|---|---|---|---|---|
| r | `ResistorString` | res_high_po_0p35 segments, t0 on vss, t9 the tap, t20 on vdd | 0.35 / 30 | 20 and 2 dummies |
| pr | `PseudoResistor`, pfet reset | two diode-connected pfets and the reset pfet, well on the tap | 1 / 1 | 3 |
| ip, in | `Row` | rst inverter, pfet to vdd and nfet to vss | 1 / 0.5 | 1 and 1 |
| CR | cap_mim_m3_1 units | `vp` to vss | 28 x 28 | 4 |

### 4.3 Figures

The bench benches/vga_vcm.sp runs on the extracted cell at every VGA corner. The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (extracted with `parasitics = "rc"`, combined models). tap_v and vp_err_mv are printed only, and the other figures are rows of the project's own.

| figure | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| idd_ua, divider and reset drive, worst of rst low and rst high | at most 10 uA | 5.35 | 4.54 | 4.17 | 6.24 |
| cap_pf, Im(Y) / omega at `vp` at 10 kHz, rst low | at least 5 pF | 6.65 | 7.42 | 7.42 | 5.91 |
| charge_us, `vp` from 0 V to 10 mV of the tap, rst high | at most 100 us | 7.4 | 17.0 | 10.0 | 4.9 |
| tap_v, the divider's tap (printed) | | 1.4850 | 1.3500 | 1.3500 | 1.6201 |
| vp_err_mv, `vp` against 0.45 vdd, rst low (printed) | | 0.08 | 0.08 | 0.08 | 0.06 |

The bench takes `vp`'s operating point at gmin = 1e-10 S, for the reason given in section 5.2.

### 4.4 Checks against a second calculation

- Tap: tests/test_vcm.py runs benches/vga_vcm.sp on the schematic netlist at tt (sky130.lib.spice) and reads 1.4850 V against 9/20 of 3.3 V, and 0.9900 V against 3/10 of 3.3 V on a cell of 10 segments tapped at t3. It holds both within 2 mV. A tap one segment off would be 165 or 330 mV away.
- Divider current: 5.36 and 6.25 uA from the segments' resistance in section 4.2, against 5.35 and 6.24 uA on the extracted bench at tt and fast_hot.
- Capacitance: 6.34 and 5.60 pF from the kit's model of the four units, against 6.65 and 5.91 pF on the extracted bench. The 5% beyond the model is Magic's overlap and wiring capacitance at `vp`, close to the 4.3% that it adds to each unit of the input array (section 3.3).

### 4.5 Layout and weaknesses

Three rows are stacked as in the other cells, the pseudo-resistor row in its n-well on the tap at the top and the inverter's pfet and nfet rows below it, each in its own ring. Every shared net runs on a met3 column east of the rings. East of the columns lies the divider in its p+ ring, whose t0 stub is tied to the ring with a via where it crosses it, and east of that the capacitor's 2 x 2 units. Metal4 wires run from the columns to the tap's and vdd's stubs on opposite sides of the divider's ring, to the first unit's top plate, and to the capacitor's metal3 west of the plates. The cell's area is 6976 um^2 by `signoff run signoff/vga.toml`, most of it the capacitor.

The constructor refuses a tap and a segment count of the same parity (the tap's stub and vdd's would leave on the same side, where the wire to the farther one crosses the nearer one's via), a tap outside 1 to segments - 1, segments shorter than 5 um, units under 10 um and more than 16 units. Below those sizes the wires to `vp` and to the capacitor's vss, 4 um either side of the divider's middle, would leave the lowest unit's top plate or meet a stub's via. A draw of 6 random parameter sets and 4 sets at those edges, made outside the project on 2026-12-24, passed DRC, LVS and extraction (doc/design_review.rst, section 3). After the ports moved to the cell's top edge, 4 more random sets (seed 20261227) passed DRC and LVS in the draw of section 3.5.

The pseudo-resistor's conductance at zero bias is far below that of ngspice's default gmin across its junctions, so `vp`'s DC level in any deck rests on the simulator's gmin and on rounding (section 5.2). On silicon it rests on the junctions' own leakage, which on `vp` flows only to the well at the tap. The divider's n-well leakage to the substrate flows into the tap, which the divider holds.


## 5. The loop of the extracted sub-blocks

### 5.1 Benches

benches/vga_loop.sp and benches/vga_loop_dc.sp wire the extracted vga_bias, vga_opamp, vga_array and vga_vcm as the top cell will wire them, with 22 pF on `out`, at every VGA corner. They settle the reset mode and the DC point before the top cell exists. vga_loop.sp holds a 0 V source and a 0 A source between the op-amp's output `oa` and `out`, idle except while the loop is broken. It prints:

- with `rst` low, at codes 1 and 15, fh_khz, fh_over_gb and pm_deg as the plan defines them (the plan, section 6 Benches and figures), with X = H(f)/H(f_m) and f_m = 1 kHz, and the op-amp's GB = abs(A(20 kHz)) x 20 kHz from the same run;
- pm_broken_deg_15, the margin at code 15 with the loop broken at `oa` by double injection (Middlebrook's Tv and Ti, T = (Tv Ti - 1)/(Tv + Ti + 2)), the plan's cross-check of the method above;
- reset_pm_deg, the same broken loop with `rst` high (design review S4);
- step_mv, abs(v(out) - v(vp)) 0.1 ms after `rst` falls (from 10 us to 11 us), code 15, `in` at 0 V. It includes the op-amp's offset, which reads 2.6 mV at tt while `rst` is high.

vga_loop_dc.sp prints, with `rst` low at code 15, v(vp) against its designed tap of 0.45 vdd and v(out) - v(vp) (design review T1). It is a deck of its own, so that a loop stuck at a rail (the planted case of section 5.4) still prints its DC figures. In that case the other deck's crossings do not exist, and ngspice stops that deck.

### 5.2 gmin and the DC point

`vp`, `sum` and the feedback string's inner nodes meet the rest of the circuit only through junctions at zero bias and channels that are off, about 1e-12 S each. On the extracted netlists the MIM plates on them carry wire resistors of a few milliohms. At ngspice's default gmin of 1e-12 S their operating point is then set by rounding in the solve. At tt and 1e-12 S, vga_loop_dc.sp read `vp` 66 mV under its tap and `out` 297 mV under `vp`. The same deck with every wire resistor under 1 Ohm set to 1 Ohm, which changes nothing at DC because no DC flows in them, read 0.33 and 0.99 mV. Both runs were made outside the project, with ngspice on the deck and extracted netlists that the signoff run of section 5.3 left in build/signoff/vga/spec/loop_dc/tt.

The DC deck and the operating point of the band-edge runs therefore use gmin = 1e-10 S. Every junction on these nodes faces the node's own well, so the larger gmin pulls them towards the designed point, while a junction that faces a rail pulls 100 times harder than at 1e-12 S. In the signoff run of section 5.3 the DC deck reads 0.09 and 7.49 mV at tt. The run with floored resistors was made on the layouts before the blocks' ports were brought out to their top edges, when the same deck read 0.65 and 5.75 mV at 1e-10 S, so a few millivolts of rounding remain. At tt the band-edge figures at 1e-10 S differ by 0.4 degrees (pm_deg_1) and 0.2% (fh_khz_1) from a run at 1e-12 S, whose operating point was the rounded one. With `rst` high and in the transient, the reset elements or the capacitors hold these nodes and the solve is well conditioned, so those runs keep 1e-12 S. At 1e-10 S the junctions across the feedback string would let C_f drift by about 80 mV a millisecond after release, which no device does.

### 5.3 Figures

The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (extracted with `parasitics = "rc"`, combined models). The first four are rows of the project's own, and the rest are printed only. The specification's rows judge those on the top cell.

| figure | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| reset_pm_deg, `rst` high, broken at `oa` | at least 55 deg | 78.6 | 82.1 | 81.1 | 76.1 |
| vp_err_mv, v(vp) against 0.45 vdd, `rst` low | at most 20 mV | 0.09 | 0.08 | 0.08 | 0.08 |
| out_err_mv, v(out) - v(vp), `rst` low | at most 20 mV | 7.49 | 6.75 | 9.08 | 10.14 |
| step_mv, 0.1 ms after `rst` falls | at most 25 mV | 7.52 | 4.95 | 8.03 | 12.43 |
| reset_fc_khz, crossover with `rst` high (printed) | | 337 | 258 | 273 | 426 |
| fh_khz at codes 1 and 15 (printed) | | 361.4, 361.2 | 269.2, 269.1 | 292.0, 291.9 | 477.6, 477.3 |
| fh_over_gb at codes 1 and 15 (printed) | | 0.989, 0.988 | 0.979, 0.979 | 0.993, 0.993 | 1.006, 1.005 |
| pm_deg at codes 1 and 15 (printed) | | 85.7, 85.7 | 87.3, 87.3 | 85.9, 85.9 | 83.7, 83.6 |
| pm_broken_deg_15 (printed) | | 86.0 | 87.5 | 86.4 | 84.1 |
| gb_mhz (printed) | | 5.85 | 4.40 | 4.70 | 7.60 |

f_H' is the same at codes 1 and 15 within 0.1%, as the constant feedback factor intends, and lies 2.1% under GB/16 at slow_cold and 0.6% over it at fast_hot. The reset margin of 76.1 to 82.1 degrees lies near the plan's 76 to 77 degrees for 3 MOhm (design review S4), as the reset elements read 2.55 to 4.55 MOhm (section 3.3). The double injection at code 15 reads 0.2 to 0.5 degrees above the closed-loop method, inside the plan's 2 degrees.

### 5.4 Checks against a second calculation

- Reset margin: tests/test_vcm.py runs the deck's double-injection lines on the schematic op-amp and bias at fast_hot (combined models), with 15 pF from `sum` to vss, C_f of 1 pF, 22 pF on `out` and `vp` at vdd/2, the plan's loop of its op-amp review. With an ideal short (1 mOhm) across C_f it reads 34.2 degrees, against the plan's 31, and with 1 MOhm 66.9 degrees, against 59 to 65. The plan's figures came from the extracted op-amp. The test holds them within 26 to 36 and 56 to 68 degrees. A swapped injection, or Tv or Ti of the wrong sign, leaves neither case near its figure.
- The whole loop on the schematic netlists: the same test file runs both decks on the four schematic netlists at tt (sky130.lib.spice). pm_deg_15 reads 85.44 degrees and pm_broken_deg_15 85.98, within the plan's 2 degrees. `vp` reads 0.00 mV from its tap and `out` 2.29 mV from `vp`, as no wire resistor rounds the solve there. The test holds both methods within 2 degrees and f_H' at codes 1 and 15 within 2%.
- Tap against the segment count: section 4.4.
- Planted case: the fault loop_well_at_vdd in signoff/vga.toml applies tests/faults/loop_well_at_vdd.patch, which ties the first feedback stage's n-well (from `sum` to f1) to vdd in place of its middle node (design review R4, T1). In `signoff run signoff/vga.toml` it fails the row loop_out_dc at every corner, with `out` 1336 to 1606 mV from `vp` (faults: caught).


## 6. The VGA (vga)

### 6.1 Function and pins

vga is the whole amplifier: vga_bias, vga_opamp, vga_array and vga_vcm placed and wired as one cell. Its gain is -code at mid-band with a constant feedback factor, as section 1 describes. The cell is composed by cistern_cells/blocks/vga.py from the four signed-off cells, which it reads as subcells, and is signed off in signoff/vga.toml with DRC, LVS and RC extraction of the flattened layout.

The pins are listed below, as the plan's section 5.2 Interface gives them. `sum` and `vp` are labelled on the top cell's metal4 tracks (labels, not pins), so that the benches probe them as v(xdut.sum) and v(xdut.vp) on every extracted netlist, the planted faults' among them.

| pin | direction | description |
|---|---|---|
| in | input | signal referred to vss, DC 0 V, at most 70 mV peak |
| g0, g1, g2, g3 | input | gain code, g<i> high puts the 2^i group on `in` |
| rst | input | reset, active high: every group on vss, and both pseudo-resistors shorted by their reset pfets |
| out | output | DC at vp, 0.45 vdd, drives 22 pF |
| vdd, vss | supply | 3.0 to 3.6 V |

The sub-blocks meet as the sketch below shows.

```
 in, g0..g3, rst                                       out
      |                                                 ^
 +----v-------------------+  sum  +-------------------+  |
 | vga_array              |------>| vga_opamp  vn     |  |
 | groups 1, 2, 4, 8, C_f |  out  |            out ---+--+
 | feedback string, reset |<------|  vp      ib       |
 +-----------^------------+       +--^--------^-------+
             | rst                   | vp     | ib
             |                +------+-----+ +-+---------+
             +----------------| vga_vcm    | | vga_bias  |
                              +------------+ +-----------+
```

### 6.2 Layout

The sub-blocks stand in one row, vga_bias, vga_opamp, vga_array and vga_vcm from the west, 10 um apart. Inside vga_opamp the second stage and the pair stand against the stack's east edge, with R_z and C_c west of them (doc/vga_opamp.md, section 5). Each keeps its own guard rings and brings its ports out as met3 column ends along its top edge. A channel of met4 tracks above the row joins them. Each pin's column runs up to its net's track and meets it on a via, and crosses the other tracks without one. The tracks are, from the lowest, vss, sum, vss, vp, ib, vdd, out, rst, in and g0 to g3. sum lies between the two vss tracks, away from `in` and `out`. The supply tracks are 2 um wide and the others 0.5 um. The pins of the top cell are labels on the west ends of their tracks. The picture below was drawn by `python3 -m cistern_cells.floorplan build/gds/vga.gds --out doc/vga_floorplan.png` from the build of this section's run.

![VGA floorplan](vga_floorplan.png)

The areas below come from `signoff run signoff/vga.toml` on 2026-12-24. The cell takes 0.128 mm^2, 4.6 times the 0.028 mm^2 of the published Approach II chip for its whole VGA, and the sub-blocks alone take 0.072 mm^2. The rest is the row's unequal heights and the channel. No row of the specification holds the area.

| cell | area (um^2) |
|---|---|
| vga_bias | 4720 |
| vga_opamp | 11858 |
| vga_array | 48716 |
| vga_vcm | 6976 |
| vga | 127841 |

### 6.3 Benches

benches/vga_ac.sp drives `in` with 22 pF on `out` and `rst` low, sets each code in turn with `alter`, and runs one .ac a code from 0.1 Hz to 10 MHz at 10 points a decade. It prints every figure of the plan's section 6 at every code: gain_err_db, fh_khz, fl_hz, pm_deg from X = H/H(f_m) with f_m = 1 kHz, fh_over_gb, and a0_db and gb_mhz from A = v(out)/(v(vp) - v(sum)) at 10 Hz and 20 kHz. fh_spread_pct is taken over the 15 codes of one run. The margin is folded into -180 to 180 degrees, whichever turn the unwrapped phase starts on. After each code it prints H's gain and phase for the Bode plot. benches/vga_op.sp prints, at every code with `rst` low, the current from vdd and the DC point of `vp` against its tap and of `out` against `vp`.

Both benches find the operating point at gmin = 1e-10 S for the reason given in section 5.2, and start it from `out`, `sum` and `vp` at 0.45 vdd by a .nodeset. The same gmin across the feedback string's junctions then sets f_L', so fl_hz reads the simulator more than the pseudo-resistor's devices.

The sweep was set from timed runs of `signoff sim signoff/vga.toml ac --corner tt --samples 0` on one core. At 20 points a decade from 0.1 Hz to 30 MHz, without the .nodeset, one run of the 15 codes took 103 s, because every operating point needed gmin stepping. At 10 points a decade to 10 MHz it took 67 s, and with the .nodeset 42 s. ngspice's KLU solver (`.option klu`) then took it to 24 s, with f_H' within 0.02% and the gain error within 1e-5 dB of the Sparse 1.3 run. The gain_error row runs the deck 30 more times at tt for its mismatch samples. Against the run at 20 points a decade, f_H' moved by 0.03% or less and the margin by about 0.05 degrees. A whole `bash .ci/run` on a clean clone, on two cores (`taskset -c 0,1`) with an empty HOME, took 39 min 47 s on 2026-12-24 (commit 6c09fe8), before the transient benches of section 7 and the KLU solver. With both (commit caabb5c) it took 37 min 28 s. The tests took 267 s, and in the VGA's sign-off the rows took 1518 s and the planted faults 227 s, against the plan's budget of 45 minutes.

### 6.4 Rows

The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (the flattened layout extracted with `parasitics = "rc"`, combined models, 22 pF on `out`). Each cell is the worst value over the 15 codes at that corner, and the margin is that of the worst corner. op_vp_dc and op_out_dc are rows of the project's own (design review T1), and fl_max is a stretch row.

| row | limit | tt | slow_cold | slow_hot | fast_hot | margin |
|---|---|---|---|---|---|---|
| gain_error (dB) | at most 0.3 | 0.036 | 0.044 | 0.057 | 0.046 | 0.243 |
| gain_error, 30 samples at tt (dB) | at most 0.3 | 0.040 | | | | 0.260 |
| fh_spread (%) | at most 10 | 0.34 | 0.25 | 0.28 | 0.44 | 9.56 |
| fh_min (kHz) | at least 200 | 359.9 | 268.4 | 291.0 | 475.1 | 68.4 |
| phase_margin (deg) | at least 55 | 85.6 | 87.2 | 85.8 | 83.4 | 28.4 |
| fh_over_gb | 0.8 to 1.6 | 0.985 to 0.989 | 0.977 to 0.979 | 0.990 to 0.993 | 1.001 to 1.006 | 0.177 |
| supply_current (uA) | at most 150 | 94.6 | 68.6 | 102.2 | 137.1 | 12.9 |
| op_vp_dc (mV) | at most 20 | 0.12 | 0.10 | 0.10 | 0.10 | 19.88 |
| op_out_dc (mV) | at most 20 | 3.37 | 2.91 | 5.29 | 5.61 | 14.39 |
| fl_max, stretch (Hz) | at most 10 | 3.72 | 3.34 | 3.46 | 4.32 | 5.68 |
| a0_db, printed (dB) | | 88.5 | 83.6 | 77.7 | 81.7 | |
| gb_mhz, printed (MHz) | | 5.84 | 4.40 | 4.70 | 7.59 | |

The figures by code are listed below from the same run, as gain_err_db, fh_khz and pm_deg. The supply current moves with the code by less than 0.001 uA, and the DC points by at most 0.013 mV (`vp`, at tt) and 0.093 mV (`out`, at fast_hot).

| code | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1 | 0.035, 361.1, 85.7 | 0.042, 269.0, 87.3 | 0.056, 291.8, 85.8 | 0.043, 477.2, 83.5 |
| 2 | 0.036, 361.1, 85.6 | 0.044, 269.0, 87.3 | 0.057, 291.8, 85.8 | 0.046, 477.1, 83.5 |
| 3 | 0.036, 361.0, 85.6 | 0.043, 269.0, 87.3 | 0.057, 291.7, 85.8 | 0.045, 477.0, 83.5 |
| 4 | 0.034, 361.0, 85.6 | 0.042, 269.0, 87.2 | 0.055, 291.7, 85.8 | 0.043, 476.9, 83.5 |
| 5 | 0.034, 360.9, 85.6 | 0.042, 268.9, 87.2 | 0.055, 291.7, 85.8 | 0.043, 476.8, 83.5 |
| 6 | 0.035, 360.9, 85.6 | 0.042, 268.9, 87.2 | 0.056, 291.6, 85.8 | 0.044, 476.7, 83.5 |
| 7 | 0.035, 360.8, 85.6 | 0.042, 268.9, 87.2 | 0.056, 291.6, 85.8 | 0.044, 476.6, 83.5 |
| 8 | 0.034, 360.7, 85.6 | 0.042, 268.8, 87.2 | 0.056, 291.5, 85.8 | 0.043, 476.4, 83.4 |
| 9 | 0.034, 360.6, 85.6 | 0.042, 268.8, 87.2 | 0.056, 291.5, 85.8 | 0.043, 476.2, 83.4 |
| 10 | 0.035, 360.5, 85.6 | 0.042, 268.7, 87.2 | 0.056, 291.4, 85.8 | 0.044, 476.1, 83.4 |
| 11 | 0.035, 360.4, 85.6 | 0.042, 268.6, 87.2 | 0.056, 291.3, 85.8 | 0.044, 475.9, 83.5 |
| 12 | 0.034, 360.3, 85.6 | 0.042, 268.6, 87.2 | 0.056, 291.2, 85.8 | 0.043, 475.7, 83.5 |
| 13 | 0.034, 360.1, 85.6 | 0.042, 268.5, 87.2 | 0.056, 291.2, 85.8 | 0.044, 475.5, 83.5 |
| 14 | 0.035, 360.0, 85.6 | 0.043, 268.4, 87.2 | 0.057, 291.1, 85.8 | 0.044, 475.3, 83.5 |
| 15 | 0.035, 359.9, 85.6 | 0.043, 268.4, 87.2 | 0.057, 291.0, 85.8 | 0.044, 475.1, 83.5 |

The gain error is nearly the same at every code, 0.03 to 0.06 dB low. That is the finite loop gain at 10 kHz, where abs(T) is about 33 at tt, with about 0.24% of capacitance across C_f (section 3.3). f_H' falls by 0.4% from code 1 to code 15.

### 6.5 Bode plot

The plot below shows H at every code at tt and at slow_cold, the corner with the least f_H' margin. It was drawn by `python3 -m cistern_cells.bode --out doc/vga_bode.png tt=build/signoff/vga/spec/ac/tt/run.log slow_cold=build/signoff/vga/spec/ac/slow_cold/run.log` from the bench's printed output of the run of section 6.4. `make bode`, part of `make all`, draws the same plot into build/vga_bode.png on every CI run.

![Bode plot of the VGA](vga_bode.png)

### 6.6 Checks against a second calculation

- Loop-gain method: tests/test_vcm.py (test_loop_benches_on_the_schematic) runs benches/vga_loop.sp, the same loop on the four schematic netlists at tt, and reads 85.44 degrees at code 15 from X = H/H(f_m) and 85.98 degrees with the loop broken at the op-amp's output by double injection. It holds them within the plan's 2 degrees.
- f_H' against a two-pole loop: the same test takes the loop's crossover (336.8 kHz) and margin at code 15 and places a second pole that leaves that margin. The closed loop's -3 dB frequency is then 367.0 kHz, against the bench's 364.9 kHz, and the test holds them within 3%. From GB/16 (365.7 kHz) in place of the crossover the estimate reads 398.5 kHz: the input pair's gate capacitance and the parasitics at `sum` make the feedback factor about 1/17.4 rather than 1/16.
- Gain at code 15 against the extracted capacitances: the array bench reads 0.237% more capacitance across C_f than a mean input unit at tt (section 3.3), so the groups give 15 / 1.00237 = 14.965 (23.501 dB). The loop gain takes 1/(beta A0) = 0.06% at A0 = 88.5 dB and 1/(2 abs(T)^2) = 0.05% at abs(T) = 33, which leaves 23.492 dB. The ac bench reads 23.487 dB.
- Second opinion on the DC rows: the loop benches of section 5 read the same DC point from the sub-blocks' own netlists, vp within 0.09 mV of its tap and out within 10.14 mV of vp.

### 6.7 Planted cases

The fault floating_plate applies tests/faults/floating_plate.patch, which draws the 8-unit group's ground switch as dummy fingers and leaves it out of the schematic. At codes 1 to 7 that plate floats, the feedback factor rises, and f_H' roughly doubles there. It fails fh_spread at every corner with a spread of 100.5 to 106.4% (`signoff run signoff/vga.toml`, faults: caught).

The case floating_unit_plate does the same to the 1-unit group. Its plate floats at even codes, where f_H' rises by 6.5% at tt (384.5 against 361.1 kHz at codes 2 and 1). The spread reads 6.83, 6.61, 6.77 and 7.00% at tt, slow_cold, slow_hot and fast_hot, under fh_spread's 10%, so no row of the specification catches it. This is design review R9's known miss. It stays in signoff/pending as vga:faults:floating_unit_plate with that reason.

### 6.8 Weaknesses

- The row floorplan leaves the cell 4.6 times the published chip's area. Folding the op-amp and bias above the reference, and the input array's 36 MIM units of about 1 pF with their dummy ring, are where area could come from.
- fl_hz is set by the simulator's gmin across the feedback string's junctions (section 6.3), not by the devices, so the stretch row fl_max says little about silicon.
- The input noise misses the specification's stretch row of 18 nV/rtHz at slow_hot and fast_hot (section 7.5).


## 7. Start-up and large signals

### 7.1 Benches

Four transient benches run on the extracted top cell at every VGA corner, with 22 pF on `out` and the gain code at 15. They cover what the small-signal rows cannot see: the reset and its release, the feedback string on a full swing, and the slew at the band's upper edge (design review R1, R2, S1 to S4 and T2). Each run's length is a count of periods or a fixed span, and its step is at most 2 us and at most a fortieth of the signal's period.

| bench | deck | run | figures |
|---|---|---|---|
| tran | benches/vga_tran.sp | vdd ramps from 0 V in 1 ms with `rst` high, `rst` stays high 1 ms more and falls in 1 us, and the run ends 2 ms later, `in` at 0 V, steps of at most 2 us | settle_mv, abs(v(out) - v(vp)) 2 ms after `rst` is low; reset_ripple_mv, the peak-to-peak of `out` over the last 0.1 ms before `rst` falls |
| startup_signal | benches/vga_startup_signal.sp | as tran, with 70 mV at 10 kHz on `in` throughout and `rst` falling from 2.0245 to 2.0255 ms, on a positive peak | settle_mv, the mean of v(out) - v(vp) over the period that starts 2 ms after release |
| swing | benches/vga_swing.sp | 70 mV at 10 kHz, `rst` falling at 100 us, 200 periods after release, and a twin run with `in` at 0 V | mean_shift_mv, the mean of `out` over the last 20 periods less the twin's; thd_pct of those periods |
| slew | benches/vga_slew.sp | 70 mV at 200 kHz, `rst` falling at 5 us, 30 periods after release, and the same deck at 1 mV | amp_err_db, the 70 mV run's gain against the 1 mV run's over the last 10 periods; thd_pct of the 70 mV run |

The twin of the swing bench runs first, and ngspice's `reset` clears its solution before the signal run, so that neither run starts from the other's final state. With the signal run first, the twin's mean at tt read 3.6 mV away from the same twin run on its own. The 1 mV run of the slew bench stands for the small-signal gain, because an .ac that shares the transient's `rst` source sees `rst` high at DC, with every group on vss and no gain.

The harmonic figures come from cistern_cells/harmonics.py, the post script of the swing and slew benches. The decks linearize `out` and `in` onto their step and write them with wrdata into the run's folder. The script takes the last whole periods of each record with a rectangular window and reads the fundamental and harmonics 2 to 10 by a discrete Fourier sum at each harmonic's frequency. thd_pct is 100 times the harmonics' root sum of squares over the fundamental, and the gain is the fundamental of `out` over that of `in` from the same record. It refuses a record that is missing, garbled, not uniform in time, shorter than its window, or too coarse for ten harmonics, and an input with no fundamental. tests/test_harmonics.py holds those refusals, a value just either side of each limit, and both orders of amp_err_db.

The transient decks use ngspice's KLU solver (`.option klu`), which ran the tran bench at tt in 43 s against about 125 s with Sparse 1.3 (steps of at most 1 us, one core), with settle_mv the same within 3 uV. The ac deck uses it too (section 6.3). ngspice's .noise does not run under KLU, so the other decks keep Sparse 1.3. gmin stays at ngspice's 1e-12 S in every transient, for the reason given in section 5.2.

### 7.2 Rows

The rows below come from `signoff run signoff/vga.toml` on 2026-12-24 (the flattened layout extracted with `parasitics = "rc"`, combined models). startup is the specification's row, and the others are the project's own, each with its reason in signoff/vga.toml.

| row | figure | limit | tt | slow_cold | slow_hot | fast_hot | margin |
|---|---|---|---|---|---|---|---|
| startup | tran.settle_mv | at most 50 mV | 8.82 | 5.41 | 7.93 | 13.37 | 36.63 |
| reset_ripple | tran.reset_ripple_mv | at most 1 mV | 0.001 | 0.001 | 0.002 | 0.002 | 0.998 |
| startup_signal | startup_signal.settle_mv | at most 50 mV | 4.97 | 17.58 | 18.79 | 15.24 | 31.21 |
| swing_shift | swing.mean_shift_mv | at most 10 mV | 0.81 | 0.14 | 1.74 | 0.03 | 8.26 |
| swing_thd | swing.thd_pct | at most 1% | 0.021 | 0.045 | 0.107 | 0.029 | 0.893 |
| slew_amplitude | slew.amp_err_db | at most 0.5 dB | 0.025 | 0.093 | 0.044 | 0.014 | 0.407 |
| slew_thd | slew.thd_pct | at most 3% | 0.50 | 0.97 | 0.74 | 0.49 | 2.03 |

The start-up leaves `out` 5 to 13 mV from `vp` 2 ms after release. That is the op-amp's offset in the loop (about 3 mV, section 6.4) and the reset pfets' channel charge, which the feedback string takes seconds to bleed. With a 70 mV input released on its peak, the mean stays within 19 mV of `vp`, because every group sits on vss while `rst` is high and the plates sample nothing (design review S2). In reset `out` holds still to 2 uV, the resolution of the measure, so the reset loop does not ring (S4).

On the swing the output's mean moves by at most 1.7 mV, against 148.8 and 170.3 mV at slow_hot and fast_hot with the wells at the stages' ends (section 3.2). The distortion at 1.04 V peak is at most 0.11%. At 200 kHz the gain stays within 0.09 dB of the small-signal gain and the distortion under 1%, so the second stage's source, 42.5 uA or more (doc/vga_opamp.md, section 7), slews the output with room.

The figures of the twin method with no signal in either run, from `make swing-twin` on the extracted netlists of the same sign-off, are listed below. Each must read under 1 mV.

| corner | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| mean_shift_mv (mV) | 0.003 | 0.003 | 0.005 | 0.004 |

### 7.3 Plots

The plot below shows the start-up at tt and fast_hot. vdd and `rst` ramp together. `out` jumps while the op-amp's bias starts, between 0.3 and 0.7 ms at tt, and joins `vp` before the ramp ends. It stays on `vp` when `rst` falls at 2 ms. It was drawn by `python3 -m cistern_cells.waves startup --out doc/vga_startup.png tt=build/signoff/vga/spec/tran/tt/run.log fast_hot=build/signoff/vga/spec/tran/fast_hot/run.log` from the points that the tran bench echoes every 40 us in the run of section 7.2.

![Start-up at tt and fast_hot](vga_startup.png)

The plot below shows the mean of `out` over each period of the swing bench, at every corner, for the signal run and its twin, in mV from the twin's mean over its last 20 periods. Both runs of a corner drift together by up to 20 mV as the feedback string settles after release, which is why the row takes the shift against the twin. The two runs start up to 2 mV apart at release and do not move apart over the 200 periods. It was drawn by `python3 -m cistern_cells.waves swing --out doc/vga_swing.png tt=... slow_cold=... slow_hot=... fast_hot=...` with each corner's build/signoff/vga/spec/swing/CORNER/run.log from the same run. `make waves`, part of `make all`, draws both plots into build/ on every CI run.

![Mean output each period on the swing](vga_swing.png)

### 7.4 Checks against a second calculation

- Distortion: at tt the swing run's thd_pct reads 0.0206% over 20 periods, and ngspice's own `fourier` of the last period, printed in the same log, reads 0.0205%. tests/test_harmonics.py reads 1.000% from a sine with a 1% third harmonic, and 2.5% from harmonics of 3% and 4% of a fundamental of twice their scale.
- Amplitude: the slew bench's 1 mV run gives a gain of 22.325 dB at 200 kHz at tt, against 22.337 dB from the ac bench's H at 199.5 kHz in the same sign-off (22.781 against 22.789 dB at fast_hot). A factor of 2 would be 6 dB away. tests/test_harmonics.py reads a 200 kHz fundamental of 0.9 V to within 1e-9.
- Twin method: the table of section 7.2.
- Rectification: at fast_hot, with the wells at the stages' ends, the shift grew from 3.0 to 11.3 to 170.3 mV for peaks of 17.5, 35 and 70 mV (section 3.2). A shift from a fault of the method, such as an unequal start of the two runs, would not follow the signal's size.

### 7.5 Noise

benches/vga_noise.sp holds the extracted top cell at code 15 with `rst` low and 22 pF on `out`, and runs one .noise point at 10 kHz from `in` to `out` at every VGA corner. It is run by `python3 -m cistern_cells.noise benches/vga_noise.sp vga`, the noise bench's command in signoff/vga.toml. The command adds the corner's header and the extracted cells, prints the operating point of every transistor after the op, and places a 1 TOhm resistor across each transistor's drain and source. The probes add 1e-12 S each, a hundredth of the deck's gmin. The operating point is found at gmin = 1e-10 S from a .nodeset at 0.45 vdd, as in the ac bench (section 6.3). .noise does not run under KLU, so the deck keeps Sparse 1.3. It takes about 12 s a corner on one core.

The kit gives an nfet_g5v0d10v5 at zero drain-source voltage a negative channel term. A conducting signal switch finger at tt reads about -6e-19 V^2/Hz at `out`, against 3.4e-17 to 3.7e-17 V^2/Hz for 4kT gds, so ngspice's sum reads low (design review R8). At zero drain-source voltage the channel is in equilibrium and its noise current is 4kT gds, whether the device is on or off. The command takes every transistor with abs(vds) under 1 mV as zero-bias and replaces its channel term by its probe's term times gds times 1 TOhm, which is 4kT gds times the squared transfer from a current between its terminals to `out`. It checks that ngspice's terms add to its total within 1e-6, removes the probes' own terms, and refers the result to the input through abs(H) = sqrt(onoise/inoise). Where a term that remains is negative or not a number, it prints `vn_in_nv unmet` with the count of such terms and gives no figure. tests/test_noise.py holds those refusals and a probe case just either side of 1 mV.

The probe sits on the transistor's terminals, outside the model's drain and source resistance R_sd. The term put in is therefore 4kT R_on^2 / r_ch (r_ch = 1/gds, R_on = r_ch + R_sd), above 4kT r_ch by (R_on / r_ch)^2, so the figure errs high. For the signal switches at tt that is 7% of their power (section 7.6), under 0.01 nV/rtHz of the total.

The log, build/signoff/vga/spec/noise/CORNER/command.log, lists every transistor with its nodes, vds, r_on for the zero-bias ones, input-referred term and share of the noise power, and the ten largest other sources. At every corner 95 of the 185 transistors are at zero bias, the 15 signal switch fingers among them. Their largest abs(vds) is 0.34 mV (fast_hot), and the smallest of the other transistors' is 15.6 mV (slow_hot).

The table below was written by `make noise-table` from the run of `bash .ci/run` on a clean clone at commit ddfe2fa (`signoff run signoff/vga.toml`, the flattened layout extracted with `parasitics = "rc"`, combined models). input_noise is a stretch row of at most 18 nV/rtHz.

| figure | unit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| input noise (vn_in_nv) | nV/rtHz | 17.47 | 16.95 | 19.87 | 18.47 |
| with the kit's own channel terms (kit_vn_in_nv) | nV/rtHz | 17.40 | 16.87 | 19.81 | 18.32 |
| zero-bias channel terms together (zero_bias_vn_in_nv) | nV/rtHz | 1.53 | 1.24 | 2.35 | 2.64 |
| gain at 10 kHz (gain_db) | dB | 23.49 | 23.48 | 23.47 | 23.48 |
| transistors at zero bias (zero_bias_count) |  | 95 | 95 | 95 | 95 |

The row is met at tt and slow_cold and missed at slow_hot and fast_hot, and it stands in signoff/pending as `unmet:vga_input_noise`. The op-amp's first stage sets the noise. By the shares printed at tt, the 24 input pair fingers give 57% of the power (2.3 to 2.5% each), and the two nfets of the first stage's mirror load 20% and 19%. The second stage's nfets give 0.4%, the 15 signal switch fingers 0.75%, and the sources other than transistors, mostly the extraction's wire resistors, 2%. At slow_hot the pair gives 61% and the load 35%. At fast_hot the pseudo-resistor of vga_vcm, a zero-bias pfet, adds 0.8%, because its resistance falls at 125 C and its noise current into the 5 pF at `vp` grows. A lower figure needs a quieter first stage: a mirror load of lower gm for its current and a larger input pair for the flicker term.

### 7.6 Noise against a second calculation

- Switches: the 2^k fingers of group k, r_ch / 2^k in parallel, drive its 2^k units, and the feedback capacitor is one unit, so their noise reaches `out` with a gain of 2^k against the signal's 15. Input-referred, the four groups give 4kT r_ch (1 + 2 + 4 + 8) / 15^2 = 4kT r_ch / 15, which is 1.478 nV/rtHz at tt for the r_ch of 1977 Ohm in the log of section 7.5. The bench's zero-bias terms together read 1.53 nV/rtHz at tt, 7% more power, which is the (R_on / r_ch)^2 of section 7.5 for about 69 Ohm of R_sd. A factor of 2 in the replaced power would read 2.09 nV/rtHz.
- Replacement: tests/test_noise.py runs the same command on a kit nfet_g5v0d10v5 switch of 1/0.5 um with 1 kOhm from the source and 100 Ohm plus 1 kOhm to ground, under the combined tt models. The replaced term matches 4kT R_on^2 / r_ch within 0.2%, with R_on taken from the gain, and the total lies between the loop's resistor terms with and without 4kT R_sd.
