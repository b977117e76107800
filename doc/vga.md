# VGA datasheet

## 1. Design

The VGA is an inverting switched-input capacitive amplifier with a 4-bit gain code (|G| = 1 to 15) and a constant feedback factor of 1/16. Input groups of 1, 2, 4 and 8 unit capacitors are switched either to `in` or to vss, so the capacitance at the summing node does not change with the code. The op-amp and its bias are described in doc/vga_opamp.md, the input array in section 3, the mid-supply reference in section 4, and the loop of the four extracted sub-blocks in section 5 below. The top cell, its ac and op benches and the rows of the specification that they measure are in section 6. The start-up, noise and large-signal benches are not built yet and stand in signoff/pending.

## 2. Parts and the rules they must keep

The parts are listed below with the rules that the design reviews add to them. Each rule comes with the testbench run that shows it or will show it. A rule whose run does not exist yet stands in signoff/pending as an `unbuilt:` row.

| part | rule | run that shows it |
|---|---|---|
| vga_opamp | A0 stays above 62 dB at every corner | the ac bench prints a0_db (section 6.5) |
| vga_opamp | the second stage sinks at least 36 uA at every corner, which covers (22 pF + 1 pF + C_c) x 1.32 V/us for a 1.05 V peak at 200 kHz | 200 kHz, 70 mV, code 15 transient with 22 pF at every corner, printing amplitude and distortion |
| vga_vcm | `vp` has no pin on the VGA, and its pseudo-resistor's well is tied to the divider tap | the loop's DC bench and the top cell's op bench hold v(vp) against its tap of 0.45 vdd (rows loop_vp_dc and op_vp_dc, sections 5 and 6) |
| pseudo-resistor | an n-well of its own, tied to the element's low-impedance end, and no junction that sees the whole output swing (for example several series devices in separate wells) | 70 mV, code 15, 10 kHz transient at every corner, printing mean output and distortion |
| vga_array | while `rst` is high every input group is switched to vss, and the coded groups reach `in` only after the feedback reset switch has opened | startup bench repeated at code 15 with a 70 mV signal through the release |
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

The feedback element is four stages in series from `sum` (f0) through f1, f2 and f3 to `out` (f4). Each stage is two back-to-back diode-connected pfets in an n-well of its own, with a third pfet of the same size across the stage, gated by rstn. Stage k's well is tied to f<k>, its node towards `out`, so that no junction on `sum` faces a rail and no well is on vdd. Each stage's well loads its inner node with about 61 fF to the substrate (read from the extracted netlist), which alone would hold f1 to f3 near ac ground and put 90% of a 10 kHz output swing on the last stage. Grading capacitors from `out` to f1, f2 and f3, in a second MIM array of 1, 3 and 12 units of 3.4 um, divide the swing into four near-equal parts. The ratio k/(4 - k) gives 1:3:9, and 1:3:12 was chosen on the array bench (worst share 30.1%, 28.7% and 34.6% for 1:3:11, 1:3:12 and 1:3:9 at fast_hot, each from `signoff sim signoff/vga.toml array --corner fast_hot` on that build).

The devices are listed below. Every finger is nf = 1, and each MOS row carries a dummy finger at each end.

| part | primitive | devices | w / l (um) | count |
|---|---|---|---|---|
| cap | `CapArray` | groups of 1, 2, 4, 8 units and C_f of 1 unit | 22.17 x 22.17 units, about 1.04 pF each at tt | 16 units and 20 dummies |
| sw | `SwitchBank`, override | signal and ground nfet per bit, 2^i fingers each | 2 / 1 | 30 and 30 |
| sw | `SwitchBank`, override | rst inverter, per bit a nand and an inverter | 1 / 0.5 | 14 nfets and 14 pfets |
| f1 to f4 | `PseudoResistor`, pfet reset | two diode-connected pfets and the reset pfet, in the stage's own well | 0.42 / 8 | 3 a stage |
| grade | `CapArray` | grading capacitors from `out` to f1, f2, f3 | 3.4 x 3.4 units | 1, 3 and 12 units, with dummies |

### 3.3 Figures

The bench benches/vga_array.sp runs on the extracted cell at every VGA corner, and benches/vga_array_gain.sp (generated by cistern_cells.benches) at tt with 30 mismatch samples. The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (extracted with `parasitics = "rc"`, combined models). The share of the swing is printed only, and every other figure is a row of the project's own.

| figure | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| gain_err_db, every code, 30 samples at tt | at most 0.2 dB | 0.0286 worst | | | |
| sum_par_pct, sum to vss, vdd and the wells against the sixteen units | at most 3% | 0.252 | 0.224 | 0.224 | 0.285 |
| across_pct, sum to out beyond C_f against a mean input unit | at most 1.5% | 0.263 | 0.254 | 0.251 | 0.272 |
| plate_rst_mv, rst high, in at +70 mV, worst group | at most 1 mV | 1.1e-6 | 3.1e-7 | 9.6e-5 | 2.4e-4 |
| plate_run_mv, rst low, every group | 69.5 to 70.5 mV | 70.0 | 70.0 | 70.0 | 70.0 |
| reset_mohm, sum to out, rst high, 10 mV | at least 1 MOhm | 2.82 | 3.74 | 4.55 | 2.55 |
| discharge_us, C_f from 1 V to 10 mV | at most 100 us | 15.7 | 21.6 | 27.8 | 13.2 |
| share_max_pct, worst stage's share of a 10 kHz swing | printed | 25.6 | 26.4 | 26.3 | 28.6 |
| unit_ff, mean input unit (printed) | | 1041 | 1165 | 1165 | 924 |

The capacitances are Im(Y) / omega at 10 kHz with `sum` driven and `in` and `out` held at code 15, so that device junctions and gates count. The current into `in` is the 15 input units, the current into `out` is C_f with all that lies across it, and what remains of `sum`'s current goes to vss, vdd and the wells. The gain bench holds `sum` at vp, as an amplifier of infinite gain holds it, and takes the gain as the ratio of the input groups' admittance to the feedback admittance. An earlier version closed the loop with a VCVS of gain 1e5; its operating point needed every stepping method and took about 10 minutes a run, so the virtual-ground form replaced it. Magic's extraction adds about 4.3% of overlap capacitance to each unit (for example 356 fF from sum to p3), which scales every group alike and leaves the ratios, the gain and both parasitic figures unchanged.

### 3.4 Checks against a second calculation

- Gain: tests/test_input_array.py runs benches/vga_array_gain.sp on the schematic netlist at tt (sky130.lib.spice) and compares every code's gain with the groups' capacitances from camimc w l + cpmimc 2 (w + l) and their weights. Each code reads within 0.05 dB of its ratio. A factor of 2 (6 dB) or a swapped bit order (3.5 dB or more) would break it.
- Reset resistance: the same test file runs one reset pfet of 0.42 / 8 um at the stage's bias (source and well at 1.65 V, gate at 0 V) and reads Vth = 0.93 V and a saturation current of 440.7 nA. The square law gives R = Vov / (2 Id,sat) = 0.82 MOhm a stage, 3.27 MOhm for four, against 2.81 MOhm from benches/vga_array.sp on the same schematic netlist. The test holds them within 35%.
- Planted case: the fault array_no_rst_gating in signoff/vga.toml applies tests/faults/array_no_rst_gating.patch, which feeds vdd to the top group's nand in place of rstn. The 8-unit plate then follows g3 onto `in` while `rst` is high, and the run must fail the row array_plate_reset. It does in `signoff run signoff/vga.toml` (faults: 2 of 2 caught).

### 3.5 Layout and weaknesses

The MOS rows are stacked as in the op-amp, the four feedback stages on top (each in its own ring and n-well), then the switch row and the two logic rows. Every shared net runs on a met3 column east of the rings. East of the columns lies the main capacitor array, top edge level with the stack's, and below it the grading array, west edges level. Metal4 wires run from the columns to the top-plate buses (sum, and out for the grading array) and to the west ends of the bottom-plate buses. The cell's area is 50287 um^2 by `signoff run signoff/vga.toml`, most of it the capacitor array with its dummy ring. That is more than the 0.028 mm^2 of the published Approach II chip for the whole VGA. A smaller unit was not tried in this issue.

The swing share is the ac division at 10 kHz. Whether a full 1.05 V peak at code 15 pumps the output through the wells is for the swing bench, which is not built yet (signoff/pending, unbuilt:case_well_swing). The grading ratio depends on the wells' capacitance, which moves with the process corner, so the worst share ranges from 25.7% at tt to 28.7% at fast_hot.

On silicon, the n-well of each inner stage leaks to the substrate, and that leakage flows through the stages towards `out`. ngspice models no well-to-substrate diode in either netlist, so no bench sees it. At 125 C the leakage rises by orders of magnitude.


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

The constructor refuses a tap and a segment count of the same parity (the tap's stub and vdd's would leave on the same side, where the wire to the farther one crosses the nearer one's via), a tap outside 1 to segments - 1, segments shorter than 5 um, units under 10 um and more than 16 units. Below those sizes the wires to `vp` and to the capacitor's vss, 4 um either side of the divider's middle, would leave the lowest unit's top plate or meet a stub's via. A draw of 6 random parameter sets and 4 sets at those edges, made outside the project on 2026-12-24, passed DRC, LVS and extraction (doc/design_review.rst, section 3).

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

The DC deck and the operating point of the band-edge runs therefore use gmin = 1e-10 S. Every junction on these nodes faces the node's own well, so the larger gmin pulls them towards the designed point, while a junction that faces a rail pulls 100 times harder than at 1e-12 S. In the signoff run of section 5.3 the DC deck reads 0.10 and 4.99 mV at tt. The run with floored resistors was made on the layouts before the blocks' ports were brought out to their top edges, when the same deck read 0.65 and 5.75 mV at 1e-10 S, so a few millivolts of rounding remain. At tt the band-edge figures at 1e-10 S differ by 0.4 degrees (pm_deg_1) and 0.2% (fh_khz_1) from a run at 1e-12 S, whose operating point was the rounded one. With `rst` high and in the transient, the reset elements or the capacitors hold these nodes and the solve is well conditioned, so those runs keep 1e-12 S. At 1e-10 S the junctions across the feedback string would let C_f drift by about 80 mV a millisecond after release, which no device does.

### 5.3 Figures

The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (extracted with `parasitics = "rc"`, combined models). The first four are rows of the project's own, and the rest are printed only. The specification's rows judge those on the top cell.

| figure | limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| reset_pm_deg, `rst` high, broken at `oa` | at least 55 deg | 78.6 | 82.0 | 81.0 | 76.2 |
| vp_err_mv, v(vp) against 0.45 vdd, `rst` low | at most 20 mV | 0.10 | 0.08 | 0.09 | 0.09 |
| out_err_mv, v(out) - v(vp), `rst` low | at most 20 mV | 4.99 | 4.41 | 6.69 | 7.35 |
| step_mv, 0.1 ms after `rst` falls | at most 25 mV | 6.35 | 3.60 | 6.67 | 11.08 |
| reset_fc_khz, crossover with `rst` high (printed) | | 335 | 257 | 272 | 423 |
| fh_khz at codes 1 and 15 (printed) | | 361.9, 361.8 | 269.4, 269.3 | 292.4, 292.3 | 478.6, 478.3 |
| fh_over_gb at codes 1 and 15 (printed) | | 0.990, 0.990 | 0.980, 0.980 | 0.995, 0.994 | 1.008, 1.007 |
| pm_deg at codes 1 and 15 (printed) | | 85.3, 85.2 | 86.9, 86.8 | 85.4, 85.4 | 83.1, 83.1 |
| pm_broken_deg_15 (printed) | | 85.8 | 87.4 | 86.3 | 83.9 |
| gb_mhz (printed) | | 5.85 | 4.40 | 4.70 | 7.60 |

f_H' is the same at codes 1 and 15 within 0.1%, as the constant feedback factor intends, and lies 2.0% under GB/16 at slow_cold and 0.8% over it at fast_hot. The reset margin of 76.2 to 82.0 degrees lies near the plan's 76 to 77 degrees for 3 MOhm (design review S4), as the reset elements read 2.55 to 4.55 MOhm (section 3.3). The double injection at code 15 reads 0.6 to 0.9 degrees above the closed-loop method, inside the plan's 2 degrees.

### 5.4 Checks against a second calculation

- Reset margin: tests/test_vcm.py runs the deck's double-injection lines on the schematic op-amp and bias at fast_hot (combined models), with 15 pF from `sum` to vss, C_f of 1 pF, 22 pF on `out` and `vp` at vdd/2, the plan's loop of its op-amp review. With an ideal short (1 mOhm) across C_f it reads 34.2 degrees, against the plan's 31, and with 1 MOhm 66.9 degrees, against 59 to 65. The plan's figures came from the extracted op-amp. The test holds them within 26 to 36 and 56 to 68 degrees. A swapped injection, or Tv or Ti of the wrong sign, leaves neither case near its figure.
- The whole loop on the schematic netlists: the same test file runs both decks on the four schematic netlists at tt (sky130.lib.spice). pm_deg_15 reads 84.69 degrees and pm_broken_deg_15 85.97, within the plan's 2 degrees. `vp` reads 0.00 mV from its tap and `out` 2.32 mV from `vp`, as no wire resistor rounds the solve there. The test holds both methods within 2 degrees and f_H' at codes 1 and 15 within 2%.
- Tap against the segment count: section 4.4.
- Planted case: the fault loop_well_at_vdd in signoff/vga.toml applies tests/faults/loop_well_at_vdd.patch, which ties the first feedback stage's n-well (from `sum` to f1) to vdd in place of f1 (design review R4, T1). In `signoff run signoff/vga.toml` it fails the row loop_out_dc at every corner, with `out` 1334 to 1603 mV from `vp` (faults: 3 of 3 caught).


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

The sub-blocks stand in one row, vga_bias, vga_opamp, vga_array and vga_vcm from the west, 10 um apart. Each keeps its own guard rings and brings its ports out as met3 column ends along its top edge. A channel of met4 tracks above the row joins them. Each pin's column runs up to its net's track and meets it on a via, and crosses the other tracks without one. The tracks are, from the lowest, vss, sum, vss, vp, ib, vdd, out, rst, in and g0 to g3. sum lies between the two vss tracks, away from `in` and `out`. The supply tracks are 2 um wide and the others 0.5 um. The pins of the top cell are labels on the west ends of their tracks. The picture below was drawn by `python3 -m cistern_cells.floorplan build/gds/vga.gds --out doc/vga_floorplan.png` from the build of this section's run.

![VGA floorplan](vga_floorplan.png)

The areas below come from `signoff run signoff/vga.toml` on 2026-12-24. The cell takes 0.140 mm^2, five times the 0.028 mm^2 of the published Approach II chip for its whole VGA, and the sub-blocks alone take 0.078 mm^2. The rest is the row's unequal heights and the channel. No row of the specification holds the area.

| cell | area (um^2) |
|---|---|
| vga_bias | 4720 |
| vga_opamp | 15576 |
| vga_array | 50287 |
| vga_vcm | 6976 |
| vga | 139585 |

### 6.3 Benches

benches/vga_ac.sp drives `in` with 22 pF on `out` and `rst` low, sets each code in turn with `alter`, and runs one .ac a code from 0.1 Hz to 10 MHz at 10 points a decade. It prints every figure of the plan's section 6 at every code: gain_err_db, fh_khz, fl_hz, pm_deg from X = H/H(f_m) with f_m = 1 kHz, fh_over_gb, and a0_db and gb_mhz from A = v(out)/(v(vp) - v(sum)) at 10 Hz and 20 kHz. fh_spread_pct is taken over the 15 codes of one run. The margin is folded into -180 to 180 degrees, whichever turn the unwrapped phase starts on. After each code it prints H's gain and phase for the Bode plot. benches/vga_op.sp prints, at every code with `rst` low, the current from vdd and the DC point of `vp` against its tap and of `out` against `vp`.

Both benches find the operating point at gmin = 1e-10 S for the reason given in section 5.2, and start it from `out`, `sum` and `vp` at 0.45 vdd by a .nodeset. The same gmin across the feedback string's junctions then sets f_L', so fl_hz reads the simulator more than the pseudo-resistor's devices.

The sweep was set from timed runs of `signoff sim signoff/vga.toml ac --corner tt --samples 0` on one core. At 20 points a decade from 0.1 Hz to 30 MHz, without the .nodeset, one run of the 15 codes took 103 s, because every operating point needed gmin stepping. At 10 points a decade to 10 MHz it took 67 s, and with the .nodeset 42 s. The gain_error row runs the deck 30 more times at tt for its mismatch samples. Against the run at 20 points a decade, f_H' moved by 0.03% or less and the margin by about 0.05 degrees. A whole `bash .ci/run` on a clean clone, on two cores (`taskset -c 0,1`) with an empty HOME, took 39 min 47 s on 2026-12-24 (commit 6c09fe8). The tests took 287 s, and in the VGA's sign-off the rows took 1473 s and the planted faults 393 s, against the plan's budget of 45 minutes.

### 6.4 Rows

The figures below come from `signoff run signoff/vga.toml` on 2026-12-24 (the flattened layout extracted with `parasitics = "rc"`, combined models, 22 pF on `out`). Each cell is the worst value over the 15 codes at that corner, and the margin is that of the worst corner. op_vp_dc and op_out_dc are rows of the project's own (design review T1), and fl_max is a stretch row.

| row | limit | tt | slow_cold | slow_hot | fast_hot | margin |
|---|---|---|---|---|---|---|
| gain_error (dB) | at most 0.3 | 0.040 | 0.047 | 0.060 | 0.049 | 0.240 |
| gain_error, 30 samples at tt (dB) | at most 0.3 | 0.043 | | | | 0.257 |
| fh_spread (%) | at most 10 | 0.34 | 0.26 | 0.28 | 0.45 | 9.55 |
| fh_min (kHz) | at least 200 | 360.3 | 268.6 | 291.3 | 475.9 | 68.6 |
| phase_margin (deg) | at least 55 | 85.1 | 86.7 | 85.3 | 82.9 | 27.9 |
| fh_over_gb | 0.8 to 1.6 | 0.986 to 0.990 | 0.977 to 0.980 | 0.991 to 0.994 | 1.003 to 1.007 | 0.177 |
| supply_current (uA) | at most 150 | 94.6 | 68.6 | 102.1 | 137.1 | 12.9 |
| op_vp_dc (mV) | at most 20 | 0.10 | 0.11 | 0.09 | 0.10 | 19.89 |
| op_out_dc (mV) | at most 20 | 2.49 | 2.14 | 4.52 | 4.83 | 15.17 |
| fl_max, stretch (Hz) | at most 10 | 7.66 | 6.93 | 7.17 | 8.92 | 1.08 |
| a0_db, printed (dB) | | 88.3 | 83.5 | 77.6 | 81.6 | |
| gb_mhz, printed (MHz) | | 5.85 | 4.40 | 4.70 | 7.59 | |

The figures by code are listed below from the same run, as gain_err_db, fh_khz and pm_deg. The supply current moves with the code by less than 0.001 uA, and the DC points by at most 0.03 mV (`vp`) and 0.16 mV (`out`), both at fast_hot.

| code | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| 1 | 0.038, 361.6, 85.2 | 0.046, 269.3, 86.8 | 0.059, 292.1, 85.4 | 0.047, 478.0, 83.0 |
| 2 | 0.040, 361.6, 85.2 | 0.047, 269.2, 86.8 | 0.060, 292.1, 85.3 | 0.049, 478.0, 83.0 |
| 3 | 0.039, 361.5, 85.1 | 0.046, 269.2, 86.8 | 0.060, 292.1, 85.3 | 0.049, 477.9, 83.0 |
| 4 | 0.037, 361.5, 85.1 | 0.045, 269.2, 86.8 | 0.058, 292.0, 85.3 | 0.047, 477.8, 83.0 |
| 5 | 0.037, 361.4, 85.1 | 0.045, 269.2, 86.8 | 0.058, 292.0, 85.3 | 0.047, 477.7, 83.0 |
| 6 | 0.038, 361.3, 85.1 | 0.046, 269.1, 86.8 | 0.059, 292.0, 85.3 | 0.048, 477.6, 83.0 |
| 7 | 0.038, 361.3, 85.1 | 0.046, 269.1, 86.8 | 0.059, 291.9, 85.3 | 0.048, 477.5, 83.0 |
| 8 | 0.037, 361.1, 85.1 | 0.045, 269.0, 86.7 | 0.059, 291.8, 85.3 | 0.047, 477.3, 82.9 |
| 9 | 0.037, 361.1, 85.1 | 0.045, 269.0, 86.7 | 0.059, 291.8, 85.3 | 0.047, 477.1, 82.9 |
| 10 | 0.038, 361.0, 85.1 | 0.046, 268.9, 86.7 | 0.059, 291.7, 85.3 | 0.048, 476.9, 82.9 |
| 11 | 0.038, 360.9, 85.1 | 0.046, 268.9, 86.7 | 0.059, 291.7, 85.3 | 0.048, 476.8, 83.0 |
| 12 | 0.037, 360.7, 85.1 | 0.045, 268.8, 86.7 | 0.059, 291.6, 85.3 | 0.047, 476.5, 83.0 |
| 13 | 0.038, 360.6, 85.1 | 0.045, 268.7, 86.7 | 0.059, 291.5, 85.3 | 0.047, 476.3, 83.0 |
| 14 | 0.038, 360.5, 85.1 | 0.046, 268.6, 86.8 | 0.060, 291.4, 85.3 | 0.048, 476.1, 83.0 |
| 15 | 0.038, 360.3, 85.1 | 0.046, 268.6, 86.8 | 0.060, 291.3, 85.3 | 0.048, 475.9, 83.0 |

The gain error is nearly the same at every code, 0.04 to 0.06 dB low. That is the finite loop gain at 10 kHz, where abs(T) is about 33 at tt, with about 0.26% of capacitance across C_f (section 3.3). f_H' falls by 0.4% from code 1 to code 15.

### 6.5 Bode plot

The plot below shows H at every code at tt and at slow_cold, the corner with the least f_H' margin. It was drawn by `python3 -m cistern_cells.bode --out doc/vga_bode.png tt=build/signoff/vga/spec/ac/tt/run.log slow_cold=build/signoff/vga/spec/ac/slow_cold/run.log` from the bench's printed output of the run of section 6.4. `make bode`, part of `make all`, draws the same plot into build/vga_bode.png on every CI run.

![Bode plot of the VGA](vga_bode.png)

### 6.6 Checks against a second calculation

- Loop-gain method: tests/test_vcm.py (test_loop_benches_on_the_schematic) runs benches/vga_loop.sp, the same loop on the four schematic netlists at tt, and reads 84.69 degrees at code 15 from X = H/H(f_m) and 85.97 degrees with the loop broken at the op-amp's output by double injection. It holds them within the plan's 2 degrees.
- f_H' against a two-pole loop: the same test takes the loop's crossover (334.9 kHz) and margin at code 15 and places a second pole that leaves that margin. The closed loop's -3 dB frequency is then 370.6 kHz, against the bench's 365.3 kHz, and the test holds them within 3%. From GB/16 (365.7 kHz) in place of the crossover the estimate reads 404.5 kHz: the input pair's gate capacitance and the parasitics at `sum` make the feedback factor about 1/17.5 rather than 1/16.
- Gain at code 15 against the extracted capacitances: the array bench reads 0.263% more capacitance across C_f than a mean input unit at tt (section 3.3), so the groups give 15 / 1.00263 = 14.961 (23.499 dB). The loop gain takes 1/(beta A0) = 0.07% at A0 = 88.3 dB and 1/(2 abs(T)^2) = 0.05% at abs(T) = 33, which leaves 23.489 dB. The ac bench reads 23.484 dB.
- Second opinion on the DC rows: the loop benches of section 5 read the same DC point from the sub-blocks' own netlists, vp within 0.10 mV of its tap and out within 7.35 mV of vp.

### 6.7 Planted cases

The fault floating_plate applies tests/faults/floating_plate.patch, which draws the 8-unit group's ground switch as dummy fingers and leaves it out of the schematic. At codes 1 to 7 that plate floats, the feedback factor rises, and f_H' roughly doubles there. It fails fh_spread at every corner with a spread of 100.8 to 106.8% (`signoff run signoff/vga.toml`, faults: caught).

The case floating_unit_plate does the same to the 1-unit group. Its plate floats at even codes, where f_H' rises by 6.5% at tt (385.0 against 361.6 kHz at codes 2 and 1). The spread reads 6.85, 6.63, 6.79 and 7.02% at tt, slow_cold, slow_hot and fast_hot, under fh_spread's 10%, so no row of the specification catches it. This is design review R9's known miss. It stays in signoff/pending as vga:faults:floating_unit_plate with that reason.

### 6.8 Weaknesses

- The row floorplan leaves the cell five times the published chip's area. Folding the op-amp and bias above the reference, and the input array's 36 MIM units of about 1 pF with their dummy ring, are where area could come from.
- fl_hz is set by the simulator's gmin across the feedback string's junctions (section 6.3), not by the devices, so the stretch row fl_max says little about silicon.
- The start-up, noise, swing, slew and start-up-with-signal benches are not built yet (signoff/pending).
