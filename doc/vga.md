# VGA datasheet

## 1. Design

The VGA is an inverting switched-input capacitive amplifier with a 4-bit gain code (|G| = 1 to 15) and a constant feedback factor of 1/16. Input groups of 1, 2, 4 and 8 unit capacitors are switched either to `in` or to vss, so the capacitance at the summing node does not change with the code. The scheme is Approach II of "An Op-amp Approach for Bandpass VGAs with Constant Bandwidth" (Section II-B). A two-stage op-amp with its own bias (doc/vga_opamp.md) closes the loop around a MIM capacitor array, and a mid-supply reference sets the output's DC level at 0.45 vdd.

Every figure in the tables below is read on the extracted netlists at the corners listed here. The first four are the specification's. The last two are crossings that the crossings study (doc/crossings.md) found to hold the most supply current and the least reference current, and signoff/vga.toml keeps them. The array's, the wiring's, the sub-blocks' loop and the swing rows do not rest on the bias current and run at the first four only, so their cells at the last two are empty.

| corner | process | vdd (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| slow_cold | ss | 3.0 | -40 | high |
| slow_hot | ss | 3.0 | 125 | high |
| fast_hot | ff | 3.6 | 125 | low |
| ss_3v6_125_low | ss | 3.6 | 125 | low |
| ff_3v0_m40_high | ff | 3.0 | -40 | high |

## 2. Parts and the rules they must keep

The parts are listed below with the rules that the design reviews add to them. Each rule comes with the testbench run that shows it or will show it. A rule whose run does not exist yet stands in signoff/pending as an `unbuilt:` row.

| part | rule | run that shows it |
|---|---|---|
| vga_opamp | A0 stays above 62 dB at every corner | row opamp_a0 on the op-amp bench (doc/vga_opamp.md, section 7), and the ac bench's a0_db on the top cell (section 6.4) |
| vga_opamp | the second stage sinks at least 36 uA at every corner, which covers (22 pF + 1 pF + C_c) x 1.32 V/us for a 1.05 V peak at 200 kHz | the slew bench at code 15, 70 mV and 200 kHz at every corner (rows slew_amplitude and slew_thd, section 7) |
| vga_vcm | `vp` has no pin on the VGA, and its pseudo-resistor's well is tied to the divider tap | the loop's DC bench and the top cell's op bench hold v(vp) against its tap of 0.45 vdd (rows loop_vp_dc and op_vp_dc, sections 5 and 6) |
| pseudo-resistor | no junction that sees the whole output swing (several series stages, each in its own n-well), no well on a rail, and no net rectification of a full swing | the swing bench at code 15, 70 mV and 10 kHz at every corner (rows swing_shift and swing_thd, section 7), which chose the wells' tie to each stage's middle node (section 3.2) |
| vga_array | while `rst` is high every input group is switched to vss, and the coded groups reach `in` only after the feedback reset switch has opened | the startup_signal bench, released on a 70 mV peak at code 15 (row startup_signal, section 7) |
| vga_array | an unused group is switched to vss, never left open | the fault floating_plate, which fails spec:fh_spread (section 6.8) |
| vga | `sum` and `vp` are labelled on metal in the top cell | the ac and op benches probe them on every extracted netlist, the planted faults' among them (section 6) |
| vga_array | the feedback wells' leakage to the substrate has a DC path that keeps `out` on `vp` | rows well_leak_gain and well_leak_settle, with the kit's n-well junction on every well off the rails (section 6.10), unmet and pending |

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

The feedback element is four stages in series from `sum` (f0) through f1, f2 and f3 to `out` (f4). Each stage is two back-to-back diode-connected pfets in an n-well of its own, with a third pfet of the same size across the stage, gated by rstn. Stage k's well is tied to its middle node fk_m, where the two gates and drains meet. No junction on `sum` then faces a rail, no well is on vdd, and both devices of a stage see the same body bias whichever end is higher, so the stage conducts alike in both directions. A stage with its well at one end conducts more with that end low than high, because the device that is off then has a forward body bias and the far end's p+ junction is forward-biased. Such a stage rectifies a large swing, and the swing bench of section 7 holds the output's mean against it (design review, section 2.1).

Each well loads its middle node with about 61 fF to the substrate, and the inner nodes f1 to f3 carry their junctions and wiring. Left alone they would not share a 10 kHz swing evenly. Grading capacitors from `out` to f1, f2 and f3, in a second MIM array of 1, 3 and 12 units of 2.0 um, divide it into near-equal parts. Larger units pull f1 too close to `out` (design review, section 6). The array bench prints the worst stage's share as share_max_pct (section 3.3).

The devices are listed below. Every finger is nf = 1, and each MOS row carries a dummy finger at each end.

| part | primitive | devices | w / l (um) | count |
|---|---|---|---|---|
| cap | `CapArray` | groups of 1, 2, 4, 8 units and C_f of 1 unit | 22.17 x 22.17 units, about 1.04 pF each at tt | 16 units and 20 dummies |
| sw | `SwitchBank`, override | signal and ground nfet per bit, 2^i fingers each | 2 / 1 | 30 and 30 |
| sw | `SwitchBank`, override | rst inverter, per bit a nand and an inverter | 1 / 0.5 | 14 nfets and 14 pfets |
| f1 to f4 | `PseudoResistor`, pfet reset | two diode-connected pfets and the reset pfet, in the stage's own well on its middle node | 0.42 / 8 | 3 a stage |
| grade | `CapArray` | grading capacitors from `out` to f1, f2, f3 | 2.0 x 2.0 units | 1, 3 and 12 units, with dummies |

### 3.3 Figures

The bench benches/vga_array.sp runs on the extracted cell at every VGA corner, and benches/vga_array_gain.sp (generated by cistern_cells.benches) at tt with 30 mismatch samples. The table below gives the figures of the run that it names, on the cell extracted with `parasitics = "rc"` and the kit's combined models. share_max_pct and unit_ff are printed only, and every other line is a row of the project's own with its limit and the margin of its worst corner.

<!-- datasheet vga_array -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| gain_err_db, every code, 30 samples at tt (dB) | at most 0.2 dB | 0.0275 |  |  |  |  |  | 0.173 |
| sum_par_pct, `sum` to vss, vdd and the wells against the sixteen units (%) | at most 3% | 0.263 | 0.234 | 0.233 | 0.296 |  |  | 2.7 |
| across_pct, `sum` to `out` beyond C_f against a mean input unit (%) | at most 1.5% | 0.238 | 0.231 | 0.229 | 0.245 |  |  | 1.26 |
| plate_rst_mv, rst high, `in` at +70 mV, worst group (mV) | at most 1 mV | 1.1e-06 | 3.1e-07 | 9.6e-05 | 0.00024 |  |  | 1 |
| plate_run_mv, rst low, every group (mV) | 69.5 to 70.5 mV | 70.00 to 70.00 | 70.00 to 70.00 | 70.00 to 70.00 | 70.00 to 70.00 |  |  | 0.5 |
| reset_mohm, `sum` to `out`, rst high, 10 mV (MOhm) | at least 1 MOhm | 2.82 | 3.73 | 4.55 | 2.55 |  |  | 1.55 |
| discharge_us, C_f from 1 V to 10 mV (us) | at most 100 us | 16.7 | 27.1 | 31.1 | 13.5 |  |  | 68.9 |
| share_max_pct, worst stage's share of a 10 kHz swing (%) | printed | 33.7 | 36.9 | 36.5 | 30.1 |  |  | |
| unit_ff, mean input unit (fF) | printed | 1041 | 1165 | 1165 | 924 |  |  | |
<!-- end datasheet -->

The capacitances are Im(Y) / omega at 10 kHz with `sum` driven and `in` and `out` held at code 15, so that device junctions and gates count. The current into `in` is the 15 input units, the current into `out` is C_f with all that lies across it, and what remains of `sum`'s current goes to vss, vdd and the wells. The gain bench holds `sum` at vp, as an amplifier of infinite gain holds it, and takes the gain as the ratio of the input groups' admittance to the feedback admittance. Magic's extraction adds overlap capacitance to each unit, which scales every group alike and leaves the ratios, the gain and both parasitic figures unchanged.

### 3.4 Checks against a second calculation

- Gain: tests/test_input_array.py runs benches/vga_array_gain.sp on the schematic netlist at tt (sky130.lib.spice) and compares every code's gain with the groups' capacitances from camimc w l + cpmimc 2 (w + l) and their weights. Each code reads within 0.05 dB of its ratio. A factor of 2 (6 dB) or a swapped bit order (3.5 dB or more) would break it.
- Reset resistance: the same test file runs one reset pfet of 0.42 / 8 um at the stage's bias (source and well at 1.65 V, gate at 0 V) and reads Vth = 0.93 V and a saturation current of 440.7 nA. The square law gives R = Vov / (2 Id,sat) = 0.82 MOhm a stage, 3.27 MOhm for four, against 2.81 MOhm from benches/vga_array.sp on the same schematic netlist. The test holds them within 35%.
- Planted case: the fault array_no_rst_gating in signoff/vga.toml applies tests/faults/array_no_rst_gating.patch, which feeds vdd to the top group's nand in place of rstn. The 8-unit plate then follows g3 onto `in` while `rst` is high, and the run must fail the row array_plate_reset. The faults table of section 6.8 gives the result.

### 3.5 Layout and weaknesses

The MOS rows are stacked as in the op-amp, the four feedback stages on top (each in its own ring and n-well), then the switch row and the two logic rows. Every shared net runs on a met3 column east of the rings. East of the columns lies the main capacitor array, top edge level with the stack's. The grading array lies under the stack's rows, west of the columns, so the cell is no taller than the main array. Metal4 wires run east from the columns to the main array's top-plate bus and to the west ends of its bottom-plate buses, and west to the east ends of the grading array's bottom-plate buses. The grading array's top-plate bus (`out`) leaves its dummy ring only on the west, so its wire runs over the grading array and down its west side in met3. The main array's dummy ring is tied to vss at its north-west unit, above the top-plate bus, and the grading array's at its south-east unit. Most of the cell's area (section 6.2) is the capacitor array with its dummy ring. A smaller unit has not been tried.

The swing share is the ac division at 10 kHz, printed by the array bench. The grading ratio depends on the junctions' and wells' capacitance, which moves with the process corner, so the worst share is least at fast_hot and greatest at slow_cold (section 3.3). The swing bench (section 7) holds the output's mean on a full swing at every corner, whatever the share.

Each stage's n-well leaks to the substrate from the stage's middle node. The kit models that junction (`sky130_fd_pr__model__parasitic__diode_pd2nw` in its combined models), and the extraction gives each well only its capacitance to the substrate, so every bench but the two of section 6.10 runs without it. The leakage is not carried. A stage passes current from one end to the other only through its device at Vgs = 0, a few tenths of a picoampere at 125 C, and a feedback well of 408 um^2 leaks 233 pA there. The middle node draws that current from `sum`, and the op-amp moves `out` through C_f until it reaches a rail. With the junction the VGA therefore fails at 125 C: after `rst` falls, `out` leaves `vp` and sits at a rail 30 ms later, in the well_leak benches, which add the junction to every well off the rails (section 6.10). At 27 C and below the junction passes less current than gmin across it, so those benches' figures there are gmin's. Three recorded attempts at carrying the leakage failed (doc/studies/well_leak).


## 4. Mid-supply reference (vga_vcm)

### 4.1 Function

vga_vcm makes `vp`, the op-amp's non-inverting input, at 0.45 vdd. A res_high_po divider sets the level, and a pseudo-resistor and a MIM capacitor filter it. While `rst` is high, a pfet across the pseudo-resistor charges the capacitor from the divider in microseconds. The cell is composed of the library's primitives (ResistorString, PseudoResistor with a pfet reset, two device rows) and its own reference capacitor by cistern_cells/blocks/vcm.py, and is signed off in signoff/vga.toml with DRC, LVS and RC extraction.

The pins are listed below. `vp` is a port of this cell, because the top cell wires it to the op-amp, and no pin of the VGA (cistern-cells architecture, section 5.2 Interface, and design review R3). The divider's tap is labelled `tap` on metal3 (a label, not a pin), so that benches can probe it on the extracted netlist.

| pin | direction | description |
|---|---|---|
| rst | input | reset, active high: the pseudo-resistor is shorted by its reset pfet |
| vp | inout | the filtered reference, to the op-amp's non-inverting input |
| vdd, vss | supply | 3.0 to 3.6 V |

### 4.2 Circuit

The divider is 20 equal segments of res_high_po_0p35, each 50 um long, from vss (t0) to vdd (t20). Its tap is t9, so vp sits at 9/20 = 0.45 vdd. At vdd/2 the op-amp's tail leaves saturation first at slow_cold (doc/vga_opamp.md, section 3), and at 0.45 vdd it keeps about 0.2 V over its Vdsat while the output's negative peak at code 15 stays 0.12 V above the second stage's Vdsat (doc/vga_opamp.md, section 3). The op-amp and its bias take about 134 uA of the 150 uA supply row at ss, 3.6 V, 125 C and low resistance, the crossing of the most supply current (doc/crossings.md), so the divider needs 360 kOhm or more at low resistance and 125 C (design review S5), and more still to keep the supply row's margin over 5% there. Segments of 30 um drew 6.67 uA at that crossing, which left the VGA at 146.9 uA. One 50 um segment reads about 50.7 kOhm at tt and 44.4 kOhm at low resistance and 125 C in the kit's combined models (tests/test_bias_hand.py), so twenty give 1.01 and 0.89 MOhm, or 3.25 uA at 3.3 V and 4.06 uA at 3.6 V.

The pseudo-resistor is two diode-connected pfets of 1 / 1 um back to back from the tap to `vp`, with a pfet of the same size across them whose gate is rstn. All three share one n-well, tied to the tap by its n+ ring. The only junctions on `vp` are the p+ diffusions of the second diode and of the reset pfet, which face the well at the tap and sit at zero bias at rest, so no junction on `vp` faces a rail (design review T1). An inverter of 1 / 0.5 um devices makes rstn from `rst` inside the cell. With `rst` high, rstn is at 0 V and the reset pfet conducts with a source-gate voltage equal to the tap's, 1.35 V at slow_cold. With `rst` low its gate is at vdd, 1.65 to 1.98 V above its source and drain.

The reference capacitor is 4 units of cap_mim_m3_1 of 28 x 28 um with the top plates (metal4) on `vp` and the bottom plates on one metal3 plate on vss. It has no dummy units, because no ratio depends on it. The input pair couples about 0.2 pF from `sum` to `vp`, and cistern-cells architecture asks for 5 pF or more (design review T3). The units give 6.34 pF at tt and 5.60 pF at cap low in the combined models.

The devices are listed below. Every finger is nf = 1, and each MOS row carries a dummy finger at each end.

| part | primitive | devices | w / l (um) | count |
|---|---|---|---|---|
| r | `ResistorString` | res_high_po_0p35 segments, t0 on vss, t9 the tap, t20 on vdd | 0.35 / 50 | 20 and 2 dummies |
| pr | `PseudoResistor`, pfet reset | two diode-connected pfets and the reset pfet, well on the tap | 1 / 1 | 3 |
| ip, in | `Row` | rst inverter, pfet to vdd and nfet to vss | 1 / 0.5 | 1 and 1 |
| CR | cap_mim_m3_1 units | `vp` to vss | 28 x 28 | 4 |

### 4.3 Figures

The bench benches/vga_vcm.sp runs on the extracted cell at every VGA corner. The table below gives the figures of the run that it names, on the cell extracted with `parasitics = "rc"` and the kit's combined models. tap_v and vp_err_mv are printed only, and the other lines are rows of the project's own.

<!-- datasheet vga_vcm -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| idd_ua, divider and reset drive, worst of rst low and rst high (uA) | at most 10 uA | 3.25 | 2.76 | 2.53 | 3.79 | 4.05 | 2.58 | 5.95 |
| cap_pf, Im(Y) / omega at `vp` at 10 kHz, rst low (pF) | at least 5 pF | 6.65 | 7.42 | 7.43 | 5.91 | 5.91 | 7.42 | 0.913 |
| charge_us, `vp` from 0 V to 10 mV of the tap, rst high (us) | at most 100 us | 9.82 | 22.2 | 13.1 | 6.47 | 7.12 | 15.8 | 77.8 |
| tap_v, the divider's tap (V) | printed | 1.4850 | 1.3500 | 1.3500 | 1.6200 | 1.6200 | 1.3500 | |
| vp_err_mv, `vp` against 0.45 vdd, rst low (mV) | printed | 0.01 | 0.00 | 0.00 | 0.03 | 0.02 | 0.00 | |
<!-- end datasheet -->

The bench takes `vp`'s operating point at gmin = 1e-10 S, the earlier choice of section 5.2. Its rows (the divider's current, the capacitance and the charge time) do not rest on `vp`'s DC level.

### 4.4 Checks against a second calculation

- Tap: tests/test_vcm.py runs benches/vga_vcm.sp on the schematic netlist at tt (sky130.lib.spice) and reads 1.4850 V against 9/20 of 3.3 V, and 0.9900 V against 3/10 of 3.3 V on a cell of 10 segments tapped at t3. It holds both within 2 mV. A tap one segment off would be 165 or 330 mV away.
- Divider current: 5.36 and 6.25 uA from the segments' resistance in section 4.2, against idd_ua at tt and fast_hot in section 4.3. A factor of 2 would be 3 uA away.
- Capacitance: 6.34 and 5.60 pF from the kit's model of the four units (section 4.2), against cap_pf at tt and fast_hot in section 4.3. The bench reads about 5% more, which is Magic's overlap and wiring capacitance at `vp`.

### 4.5 Layout and weaknesses

Three rows are stacked as in the other cells, the pseudo-resistor row in its n-well on the tap at the top and the inverter's pfet and nfet rows below it, each in its own ring. Every shared net runs on a met3 column east of the rings. East of the columns lies the divider in its p+ ring, whose t0 stub is tied to the ring with a via where it crosses it, and east of that the capacitor's 2 x 2 units. Metal4 wires run from the columns to the tap's and vdd's stubs on opposite sides of the divider's ring, to the first unit's top plate, and to the capacitor's metal3 west of the plates. Most of the cell's area (section 6.2) is the capacitor.

The constructor refuses a tap and a segment count of the same parity (the tap's stub and vdd's would leave on the same side, where the wire to the farther one crosses the nearer one's via), a tap outside 1 to segments - 1, segments shorter than 5 um, units under 10 um and more than 16 units. Below those sizes the wires to `vp` and to the capacitor's vss, 4 um either side of the divider's middle, would leave the lowest unit's top plate or meet a stub's via.

The pseudo-resistor's conductance at zero bias lies under ngspice's gmin at 27 C and below, so `vp`'s DC level there rests on the simulator's gmin (section 5.2). On silicon it rests on the junctions' own leakage, which on `vp` flows only to the well at the tap. The divider's n-well leakage to the substrate flows into the tap, which the divider holds.


## 5. The loop of the extracted sub-blocks

### 5.1 Benches

benches/vga_loop.sp and benches/vga_loop_dc.sp wire the extracted vga_bias, vga_opamp, vga_array and vga_vcm as the top cell will wire them, with 22 pF on `out`, at every VGA corner. They settle the reset mode and the DC point before the top cell exists. vga_loop.sp holds a 0 V source and a 0 A source between the op-amp's output `oa` and `out`, idle except while the loop is broken. It prints:

- with `rst` low, at codes 1 and 15, fh_khz, fh_over_gb and pm_deg as cistern-cells architecture defines them (section 6 Benches and figures), with X = H(f)/H(f_m) and f_m = 1 kHz, and the op-amp's GB = abs(A(20 kHz)) x 20 kHz from the same run
- pm_broken_deg_15, the margin at code 15 with the loop broken at `oa` by double injection (Middlebrook's Tv and Ti, T = (Tv Ti - 1)/(Tv + Ti + 2)), the cross-check of the method above that the same section asks for
- reset_pm_deg, the same broken loop with `rst` high (design review S4)
- step_mv, abs(v(out) - v(vp)) 0.1 ms after `rst` falls (from 10 us to 11 us), code 15, `in` at 0 V. It includes the op-amp's offset.

vga_loop_dc.sp prints, with `rst` low at code 15, v(vp) against its designed tap of 0.45 vdd and v(out) - v(vp) (design review T1). It is a deck of its own, so that a loop stuck at a rail (the planted case of section 5.4) still prints its DC figures. In that case the other deck's crossings do not exist, and ngspice stops that deck.

### 5.2 gmin and the DC point

`vp`, `sum` and the feedback string's inner nodes meet the rest of the circuit only through junctions at zero bias and channels that are off. At fast_hot one p+ junction of the string conducts about 3.4e-12 S and one diode-connected channel 1.0e-12 S, and at 27 C 1.3e-16 S and 4.6e-16 S (tests/test_lowfreq.py prints them). ngspice's gmin stands across every junction and only adds conductance there.

The loop_dc bench and the top cell's op and ac benches find the DC point at gmin = 1e-14 S, under the devices' own conductance at 125 C. Two steps keep that solve well conditioned, and both leave the circuit as extracted:

- The bench's command, `python3 -m cistern_cells.wires DECK --nets CELL:NET,...`, merges every wire piece of `vp`, `sum`, the string's nodes and the reference's middle node into one net before the run. The MIM plates on these nets carry wire resistors of a few milliohms, and beside conductances of 1e-12 S and less their currents leave the nodal sums to rounding. The command refuses a cell or net that the netlist does not hold, so a renamed net fails the bench.
- The bench's ground is the designed tap: vss is -0.45 vdd, and every source is taken from vss. The weak nets then sit within millivolts of 0 V. The rounding in each device's currents grows with the level of its nodes, and at 1.5 V it outweighed the string's conductance at 27 C (design review, section 6).

Without them the solve at 1e-14 S found no point at tt and slow_cold, or one hundreds of millivolts off (design review, case U3). With them every corner converges at 1e-14 and 1e-15 S, and section 6.5 sets the DC rows and f_L' of both runs side by side. At 27 C and below gmin still outweighs the string, so f_L' there is an upper bound. The string carries no DC, so its level does not depend on which conductance holds it.

The mid-supply reference's own bench, the loop bench's band-edge runs and the wiring bench keep gmin = 1e-10 S, the earlier choice. None of their rows rests on the DC level of these nets. With `rst` high and in a transient, the reset elements or the capacitors hold these nodes and the solve is well conditioned, so those runs keep 1e-12 S. At 1e-10 S the junctions across the feedback string would let C_f drift by about 80 mV a millisecond after release, which no device does.

### 5.3 Figures

The table below gives the figures of the run that it names, on the sub-blocks extracted with `parasitics = "rc"` and the kit's combined models. The first four lines are rows of the project's own, and the rest are printed only, because the specification's rows judge the band edge on the top cell.

<!-- datasheet vga_loop -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| reset_pm_deg, `rst` high, broken at `oa` (deg) | at least 55 deg | 78.5 | 82 | 80.7 | 75.6 |  |  | 20.6 |
| vp_err_mv, v(vp) against 0.45 vdd, `rst` low (mV) | at most 20 mV | 0.03 | 0.02 | 0.02 | 0.03 | 0.03 | 0.02 | 20 |
| out_err_mv, v(out) - v(vp), `rst` low (mV) | at most 20 mV | 3.12 | 2.81 | 5.96 | 6.65 | 8 | 2.38 | 12 |
| step_mv, 0.1 ms after `rst` falls (mV) | at most 25 mV | 2.98 | 1.31 | 5.06 | 7.88 |  |  | 17.1 |
| reset_fc_khz, crossover with `rst` high (kHz) | printed | 427 | 329 | 345 | 511 |  |  | |
| fh_khz at code 1 (kHz) | printed | 476.5 | 353.5 | 382.6 | 597.5 |  |  | |
| fh_khz at code 15 (kHz) | printed | 476.2 | 353.3 | 382.4 | 597.1 |  |  | |
| fh_over_gb at code 15 | printed | 0.936 | 0.935 | 0.946 | 0.938 |  |  | |
| pm_deg at code 15 (deg) | printed | 84.1 | 86.0 | 84.3 | 81.8 |  |  | |
| pm_broken_deg at code 15 (deg) | printed | 84.5 | 86.4 | 85.0 | 82.5 |  |  | |
<!-- end datasheet -->

f_H' is the same at codes 1 and 15 within 0.1%, as the constant feedback factor intends, and lies within a few percent of GB/16 at every corner. The reset margin lies near the 76 to 77 degrees that "Design review of the VGA plan" (case S4) gives for 3 MOhm, as the reset elements lie near 3 MOhm (reset_mohm, section 3.3). The double injection at code 15 reads less than a degree above the closed-loop method, inside the 2 degrees that cistern-cells architecture (section 6 Benches and figures) allows between them.

### 5.4 Checks against a second calculation

- Reset margin: tests/test_vcm.py runs the deck's double-injection lines on the schematic op-amp and bias at fast_hot (combined models), with 15 pF from `sum` to vss, C_f of 1 pF, 22 pF on `out` and `vp` at vdd/2, the loop of "Design review of the VGA plan" (section Review of the op-amp in the planned loop). With an ideal short (1 mOhm) across C_f it reads 34.2 degrees, against the review's 31, and with 1 MOhm 66.9 degrees, against 59 to 65. The review's figures came from the extracted op-amp. The test holds them within 26 to 36 and 56 to 68 degrees. A swapped injection, or Tv or Ti of the wrong sign, leaves neither case near its figure.
- The whole loop on the schematic netlists: the same test file runs both decks on the four schematic netlists at tt (sky130.lib.spice). pm_deg_15 reads 85.44 degrees and pm_broken_deg_15 85.98, within 2 degrees. `vp` reads 0.00 mV from its tap and `out` 2.29 mV from `vp`, as no wire resistor rounds the solve there. The test holds both methods within 2 degrees and f_H' at codes 1 and 15 within 2%.
- Tap against the segment count: section 4.4.
- Planted case: the fault loop_well_at_vdd in signoff/vga.toml applies tests/faults/loop_well_at_vdd.patch, which ties the first feedback stage's n-well (from `sum` to f1) to vdd in place of its middle node (design review R4, T1). The faults table of section 6.8 gives the result.


## 6. The VGA (vga)

### 6.1 Function and pins

vga is the whole amplifier: vga_bias, vga_opamp, vga_array and vga_vcm placed and wired as one cell. Its gain is -code at mid-band with a constant feedback factor, as section 1 describes. The cell is composed by cistern_cells/blocks/vga.py from the four signed-off cells, which it reads as subcells, and is signed off in signoff/vga.toml with DRC, LVS and RC extraction of the flattened layout.

The pins are listed below, as cistern-cells architecture (section 5.2 Interface) gives them. `sum` and `vp` are labelled on the top cell's metal4 tracks (labels, not pins), so that the benches probe them as v(xdut.sum) and v(xdut.vp) on every extracted netlist, the planted faults' among them.

| pin | direction | description |
|---|---|---|
| in | input | signal referred to vss, DC 0 V, at most 70 mV peak. Every figure is for `in` driven by an ideal voltage source. A source resistance lowers f_H' at the high codes, so that a few kilohms fail fh_spread (section 6.3) |
| g0, g1, g2, g3 | input | gain code, g<i> high puts the 2^i group on `in` |
| rst | input | reset, active high: every group on vss, and both pseudo-resistors shorted by their reset pfets |
| out | output | DC at vp, 0.45 vdd, drives 22 pF |
| vdd, vss | supply | 3.0 to 3.6 V |

`rst` is held high for 1 ms after the supply comes up (section 7), and again after an input beyond the 70 mV peak. An overload drives `out` into the rails, and the feedback pseudo-resistor passes charge while it does, so `out` keeps a shift afterwards that the pseudo-resistor removes only slowly at the cold corners. 1 ms of 150 mV at code 15 left 7.5 mV at tt (doc/crossings.md, section 7), and at slow_cold on an earlier design 42 mV that stayed for the rest of the run (doc/design_review.rst, section 7.4).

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

The input array lies at the bottom, and a channel of met4 tracks runs along its north edge. Above the channel stand the op-amp, over the array's west end, and the mid-supply reference east of it, both mirrored top to bottom so that their pins face the channel. The bias stands on the reference, turned half round, and its three columns run down past the reference's west end, where the reference has no metal3 or metal4, to the channel. The reference's capacitor reaches down beside the channel to 2 um above the array, east of the tracks' ends. Inside vga_opamp the second stage and the pair stand against the stack's east edge, with R_z and C_c west of them (doc/vga_opamp.md, section 5). Each sub-block keeps its own guard rings and brings its ports out as met3 column ends along one edge. Each pin's column runs to its net's track and meets it on a via, and crosses the other tracks without one.

The tracks are, from the lowest, vss, sum, vss, vp, ib, vdd, out, rst, in and g0 to g3. sum lies between the two vss tracks next to the array, so the array's sum column crosses no other track on its way up. It runs from that column, at the west side of the array's column strip, 32 um east to the op-amp's inverting input, whose column crosses the rst, vdd, vp and upper vss tracks. The op-amp's output column stands 23 um east of the array's `out` column. The supply tracks are 2 um wide and the others 0.5 um. The pins of the top cell are labels on the west ends of their tracks, at the cell's west edge. The picture below was drawn by `make datasheet` with cistern_cells.floorplan from build/gds/vga.gds, and names the run in its corner.

![VGA floorplan](vga_floorplan.png)

The table below gives the areas of the run that it names, beside those of the last run with the sub-blocks in one row under the channel (before). No row of the specification holds the area. The row left most of its outline empty, because the sub-blocks' heights differed, and the input array's own outline was a third empty under its stack. The compact cell is 2.7 times the 0.028 mm^2 of the whole Approach II chip in "An Op-amp Approach for Bandpass VGAs with Constant Bandwidth" (Table I).

<!-- datasheet vga_areas -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.
Its before column is the run of `signoff run signoff/vga.toml` at commit d96601d, kept in doc/records/vga_floorplan_before.csv by `python3 -m cistern_cells.record`.

| cell | before (um^2) | after (um^2) |
|---|---|---|
| vga_bias | 4720 | 5149 |
| vga_opamp | 11858 | 16019 |
| vga_array | 48716 | 40555 |
| vga_vcm | 6976 | 8073 |
| the 4 sub-blocks together | 72271 | 69796 |
| vga | 127841 | 77275 |
| vga against its sub-blocks | 1.77 | 1.11 |
<!-- end datasheet -->

The table below sets the figures that the floorplan moves beside those of the same run before it. Each cell is the worst value over the codes and samples at that corner, and the margin is that of the run's worst corner. vga_sum_cap and vga_across_cf are the top cell's own share (section 6.3) and array_sum_cap and array_across_cf vga_array's own, which together must stay within the array's budgets of 3% and 1.5%.

<!-- datasheet vga_floorplan -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.
Its before column is the run of `signoff run signoff/vga.toml` at commit d96601d, kept in doc/records/vga_floorplan_before.csv by `python3 -m cistern_cells.record`.

| figure | limit | run | tt | slow_cold | slow_hot | fast_hot | margin |
|---|---|---|---|---|---|---|---|
| vga_sum_cap, the top cell's own capacitance at `sum` (%) | at most 2.6% | before | 0.086 | 0.082 | 0.085 | 0.098 | 2.5 |
| | | after | 0.083 | 0.077 | 0.079 | 0.094 | 2.51 |
| vga_across_cf, the top cell's own capacitance from `sum` to `out` (%) | at most 1.2% | before | 0.062 | 0.063 | 0.030 | 0.012 | 1.14 |
| | | after | 0.007 | 0.010 | 0.002 | 0.010 | 1.19 |
| array_sum_cap, vga_array's own at `sum` (%) | at most 3% | before | 0.263 | 0.234 | 0.239 | 0.305 | 2.7 |
| | | after | 0.263 | 0.234 | 0.233 | 0.296 | 2.7 |
| array_across_cf, vga_array's own across C_f (%) | at most 1.5% | before | 0.237 | 0.229 | 0.230 | 0.246 | 1.25 |
| | | after | 0.238 | 0.231 | 0.229 | 0.245 | 1.26 |
| gain_error, 30 samples at tt (dB) | at most 0.3 dB | before | 0.040 |  |  |  | 0.26 |
| | | after | 0.049 |  |  |  | 0.251 |
| fh_spread (%) | at most 10% | before | 0.34 | 0.25 | 0.28 | 0.44 | 9.56 |
| | | after | 0.48 | 0.34 | 0.38 | 0.59 | 9.41 |
| fh_min (kHz) | at least 200 kHz | before | 359.9 | 268.4 | 291.0 | 475.1 | 68.4 |
| | | after | 472.2 | 350.6 | 379.8 | 592.0 | 151 |
| phase_margin (deg) | at least 55 deg | before | 85.6 | 87.2 | 85.8 | 83.4 | 28.4 |
| | | after | 83.9 | 85.9 | 84.1 | 81.7 | 26.7 |
<!-- end datasheet -->

The placement adapts to other sub-blocks. The op-amp moves east of the array's pins where its own would fall among them, and the reference and bias move east where the bias would reach the op-amp, the reference's capacitor would reach a track, or their pins would fall among the array's. The constructor refuses sub-blocks that would still put a track or column over a sub-block's metal, or two nets' met3 within 0.3 um. The top cells of ranges/vga_mixes.py each take one sub-block from a generator review's draw. mix_bias has the bias of draw 102, which is wide west of its pins. mix_wide and mix_array have input arrays of draw 105, whose columns lie among the op-amp's pins and where the reference's would be. `make ranges` builds them and judges DRC, LVS and extraction, as the table below gives.

<!-- datasheet range_vga -->
Generated by `make datasheet` from `signoff run ranges/vga_mixes.toml --only drc,lvs,pex` at commit 9e9357a.

| cell | sub-blocks | area (um^2) | DRC, LVS, extraction |
|---|---|---|---|
| mix_bias | mix_bias_bias, mix_bias_opamp, mix_bias_array, mix_bias_vcm | 96742 | pass, pass, pass, and each sub-block the same |
| mix_wide | mix_wide_bias, mix_wide_opamp, mix_wide_array, mix_wide_vcm | 128123 | pass, pass, pass, and each sub-block the same |
| mix_array | mix_array_bias, mix_array_opamp, mix_array_array, mix_array_vcm | 128160 | pass, pass, pass, and each sub-block the same |
<!-- end datasheet -->

### 6.3 Benches

benches/vga_ac.sp drives `in` from an ideal voltage source, with 22 pF on `out` and `rst` low, sets each code in turn with `alter`, and runs one .ac a code from 0.1 Hz to 10 MHz at 10 points a decade. Every f_H' figure is read with that drive. A source resistance in series with `in` adds a time constant to the feedback network, the resistance times the selected input units, which grows with the code. It therefore lowers f_H' at the high codes and leaves code 1 nearly where it was, and a source of a few kilohms widens the spread past the specification's limit of 10% (fh_spread). The bench prints every figure of cistern-cells architecture, section 6 Benches and figures, at every code: gain_err_db, fh_khz, pm_deg from X = H/H(f_m) with f_m = 1 kHz, fh_over_gb, and a0_db and gb_mhz from A = v(out)/(v(vp) - v(sum)) at 10 Hz and 20 kHz. fh_spread_pct is taken over the 15 codes of one run. The margin is folded into -180 to 180 degrees, whichever turn the unwrapped phase starts on. After each code it prints H's gain and phase for the Bode plot. At codes 1, 8 and 15 a second .ac from 1 uHz to 10 kHz at 10 points a decade gives fl_hz, where H falls 3 dB under its 10 kHz level. f_L' lies under the first sweep's start, and starting that sweep lower would move its point 40, f_m, away from 1 kHz (design review V1). benches/vga_op.sp prints, at every code with `rst` low, the current from vdd and the DC point of `vp` against its tap and of `out` against `vp`.

Both benches run through `python3 -m cistern_cells.wires` and find the operating point at gmin = 1e-14 S with the ground at the tap (section 5.2), started from `out`, `sum` and `vp` at the tap by a .nodeset. The command composes the deck itself, so the ac deck names the extracted nets (`xa_t`, `xb_vbn`) and not the schematic's.

Every .ac finds its operating point afresh, and the ac bench runs 15 of them. Started from the three nets alone, a third of the 30 mismatch samples failed Newton at every code and took gmin stepping, about 4 s a code against 0.3 s. The ac bench's .nodeset therefore also starts the op-amp's nets `t`, `o1`, `x` and `z`, the bias's `vbn`, `vbp`, `r` and `su`, and `ib`. The first operating point starts them from fixed levels, and the control section then moves all twelve starts to the levels that it found, with `alterparam` and `reset`, before the codes run. A mismatch sample feeds gain_error alone, so on a sample (the kit's mc_mm_switch at 1) the bench runs only the sweep's 10 kHz point at each code and prints only gain_err_db.

benches/vga_wiring.sp reads the top cell's own capacitance at `sum` and across C_f. It runs two VGAs at code 15 with `rst` low, the extracted top cell and its four sub-blocks, each extracted alone, wired as the top cell wires them, and takes their difference at 10 kHz. With `sum` and `vp` driven alike and `out` and `in` held, the current into `sum` gives sum_ff. With `out` driven and `sum` and `vp` held, it gives across_ff. Each drive and hold is through 1 F, so that each loop keeps its own operating point. `vp` is driven with `sum` because a differential input sends the op-amp's output current, about 0.2 A a volt at 10 kHz, through the top cell's few ohms of `out` wiring, which then moves C_f's plate and makes the two VGAs differ by about 0.5 pF. The coupling from `sum` to `vp` is therefore not read. sum_par_pct is sum_ff against the sixteen units and across_pct is across_ff against a mean input unit, both as magnitudes. Their rows, vga_sum_cap and vga_across_cf, hold them to 2.6% and 1.2%. These are the array's budgets of 3% and 1.5% (design review T3) less its own 0.31% and 0.25% at the worst corner of the run before the floorplan changed, with a margin for the array.

The sweep, the .nodeset and the samples' single point were chosen from timed runs, against a run at 20 points a decade and against the full sweep, to hold the whole CI run within its budget (design review T5 and section 6). The ac deck ran under ngspice's KLU solver until one extraction of the compact floorplan failed its operating point at slow_hot. With `rst` low, `vp` and `sum` hang on pseudo-resistors, every stepping failed under KLU, and ngspice's transient fallback left `vp` at 0.34 V, so no code gave f_H'. Sparse 1.3 found the right point on the same netlist, so the ac and wiring decks keep it (design review, section 6).

### 6.4 Rows

The table below gives the rows of the run that it names, on the flattened layout extracted with `parasitics = "rc"`, the kit's combined models and 22 pF on `out`. Each cell is the worst value over the 15 codes at that corner, and the margin is that of the worst corner. gain_error is judged on 30 mismatch samples at tt, and the same figure at each corner is printed. fh_spread_tight, op_vp_dc, op_out_dc, vga_sum_cap and vga_across_cf are rows of the project's own (design review R9, T1 and T3), and fl_max is a stretch row.

<!-- datasheet vga_rows -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| gain_error, 30 samples at tt (dB) | at most 0.3 dB | 0.049 |  |  |  |  |  | 0.251 |
| gain_err_db at each corner, worst code (dB) | printed | 0.044 | 0.052 | 0.074 | 0.065 | 0.101 | 0.042 | |
| fh_spread (%) | at most 10% | 0.48 | 0.34 | 0.38 | 0.59 | 0.61 | 0.34 | 9.39 |
| fh_spread_tight (%) | at most 3% | 0.48 | 0.34 | 0.38 | 0.59 | 0.61 | 0.34 | 2.39 |
| fh_min (kHz) | at least 200 kHz | 472.2 | 350.6 | 379.8 | 592.0 | 625.5 | 336.9 | 137 |
| phase_margin (deg) | at least 55 deg | 83.9 | 85.9 | 84.1 | 81.7 | 81.4 | 86.1 | 26.4 |
| fh_over_gb | 0.8 to 1.6 | 0.932 to 0.936 | 0.933 to 0.936 | 0.943 to 0.947 | 0.933 to 0.938 | 0.948 to 0.953 | 0.928 to 0.931 | 0.128 |
| supply_current (uA) | at most 150 uA | 90.0 | 64.6 | 98.1 | 130.7 | 139.0 | 61.3 | 11 |
| op_vp_dc (mV) | at most 20 mV | 0.06 | 0.05 | 0.06 | 0.08 | 0.09 | 0.04 | 19.9 |
| op_out_dc (mV) | at most 20 mV | 3.10 | 2.89 | 5.96 | 6.66 | 7.99 | 2.45 | 12 |
| fl_max, stretch, codes 1, 8 and 15 (Hz) | at most 10 Hz | 0.000392 | 0.000329 | 0.118 | 0.159 | 0.146 | 0.000331 | 9.84 |
| a0_db, least over the codes (dB) | printed | 88.1 | 83.7 | 76.6 | 78.2 | 72.8 | 89.3 | |
| gb_mhz, least over the codes (MHz) | printed | 8.11 | 6.01 | 6.44 | 10.15 | 10.56 | 5.81 | |
| vga_sum_cap, the top cell's own capacitance at `sum` (%) | at most 2.6% | 0.083 | 0.077 | 0.079 | 0.094 |  |  | 2.51 |
| vga_across_cf, the top cell's own capacitance from `sum` to `out` (%) | at most 1.2% | 0.007 | 0.010 | 0.002 | 0.010 |  |  | 1.19 |
| sum_ff, the top cell's own capacitance at `sum` (fF) | printed | 13.9 | 14.4 | 14.7 | 13.9 |  |  | |
| across_ff, the same from `sum` to `out` (fF) | printed | -0.07 | -0.12 | 0.02 | 0.09 |  |  | |
<!-- end datasheet -->

The figures by code are listed below from the same run, as gain_err_db, fh_khz and pm_deg.

<!-- datasheet vga_codes -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| code | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high |
|---|---|---|---|---|---|---|
| 1 | 0.041, 474.5, 84.0 | 0.049, 351.8, 86.0 | 0.071, 381.2, 84.2 | 0.061, 595.6, 81.8 | 0.096, 629.4, 81.5 | 0.039, 338.0, 86.2 |
| 2 | 0.044, 474.4, 84.0 | 0.051, 351.8, 86.0 | 0.074, 381.1, 84.2 | 0.065, 595.4, 81.8 | 0.099, 629.2, 81.5 | 0.042, 338.0, 86.2 |
| 3 | 0.044, 474.3, 84.0 | 0.051, 351.8, 86.0 | 0.074, 381.1, 84.2 | 0.064, 595.3, 81.8 | 0.099, 629.0, 81.5 | 0.042, 337.9, 86.2 |
| 4 | 0.043, 474.2, 83.9 | 0.050, 351.7, 86.0 | 0.072, 381.0, 84.2 | 0.063, 595.1, 81.8 | 0.098, 628.8, 81.5 | 0.040, 337.9, 86.2 |
| 5 | 0.043, 474.1, 83.9 | 0.050, 351.6, 86.0 | 0.073, 380.9, 84.2 | 0.063, 594.9, 81.8 | 0.098, 628.6, 81.5 | 0.040, 337.8, 86.2 |
| 6 | 0.044, 473.9, 83.9 | 0.051, 351.6, 86.0 | 0.073, 380.9, 84.2 | 0.064, 594.7, 81.8 | 0.099, 628.4, 81.5 | 0.041, 337.7, 86.2 |
| 7 | 0.044, 473.8, 83.9 | 0.051, 351.5, 86.0 | 0.074, 380.8, 84.2 | 0.064, 594.5, 81.8 | 0.099, 628.2, 81.5 | 0.041, 337.7, 86.2 |
| 8 | 0.043, 473.5, 83.9 | 0.051, 351.4, 85.9 | 0.073, 380.6, 84.1 | 0.064, 594.1, 81.7 | 0.099, 627.7, 81.4 | 0.041, 337.6, 86.1 |
| 9 | 0.043, 473.4, 83.9 | 0.051, 351.3, 85.9 | 0.073, 380.5, 84.1 | 0.064, 593.8, 81.7 | 0.099, 627.5, 81.4 | 0.041, 337.5, 86.1 |
| 10 | 0.044, 473.2, 83.9 | 0.051, 351.2, 85.9 | 0.074, 380.4, 84.1 | 0.064, 593.6, 81.7 | 0.100, 627.2, 81.4 | 0.041, 337.4, 86.1 |
| 11 | 0.044, 473.1, 83.9 | 0.051, 351.1, 85.9 | 0.074, 380.3, 84.1 | 0.064, 593.3, 81.8 | 0.100, 626.9, 81.4 | 0.041, 337.3, 86.2 |
| 12 | 0.043, 472.8, 83.9 | 0.051, 351.0, 85.9 | 0.074, 380.1, 84.1 | 0.064, 593.0, 81.8 | 0.099, 626.6, 81.4 | 0.041, 337.2, 86.2 |
| 13 | 0.043, 472.6, 83.9 | 0.051, 350.9, 85.9 | 0.074, 380.0, 84.2 | 0.064, 592.7, 81.8 | 0.100, 626.2, 81.5 | 0.041, 337.1, 86.2 |
| 14 | 0.044, 472.4, 83.9 | 0.052, 350.8, 85.9 | 0.074, 379.9, 84.2 | 0.064, 592.4, 81.8 | 0.100, 625.9, 81.5 | 0.041, 337.0, 86.2 |
| 15 | 0.044, 472.2, 84.0 | 0.052, 350.6, 86.0 | 0.074, 379.8, 84.2 | 0.065, 592.0, 81.8 | 0.101, 625.5, 81.5 | 0.041, 336.9, 86.2 |
<!-- end datasheet -->

The gain error is nearly the same at every code, a few hundredths of a dB low. That is the finite loop gain at 10 kHz and the capacitance across C_f (across_pct, section 3.3), as section 6.7 works out. f_H' falls by under 0.5% from code 1 to code 15.

The table below sets the rows of the run that it names beside those of the last run before the op-amp's pair and tail were resized for the input noise (doc/vga_opamp.md, section 4). Each cell is the worst value over the codes and samples at that corner, and the margin is that of the run's worst corner. f_H' rose with gm1, and fh_over_gb fell by about 0.05 because the larger pair adds capacitance at `sum`, which lowers the feedback factor. The slew distortion at slow_cold rose with the two reference currents that the second stage's source gave up.

<!-- datasheet vga_resize -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.
Its before column is the run of `signoff run signoff/vga.toml` at commit 8989d39, kept in doc/records/vga_resize_before.csv by `python3 -m cistern_cells.record`.

| figure | limit | run | tt | slow_cold | slow_hot | fast_hot | margin |
|---|---|---|---|---|---|---|---|
| gain_error, 30 samples at tt (dB) | at most 0.3 dB | before | 0.041 |  |  |  | 0.259 |
| | | after | 0.049 |  |  |  | 0.251 |
| fh_spread (%) | at most 10% | before | 0.36 | 0.26 | 0.28 | 0.48 | 9.52 |
| | | after | 0.48 | 0.34 | 0.38 | 0.59 | 9.41 |
| fh_min (kHz) | at least 200 kHz | before | 360.1 | 268.5 | 291.2 | 475.4 | 68.5 |
| | | after | 472.2 | 350.6 | 379.8 | 592.0 | 151 |
| phase_margin (deg) | at least 55 deg | before | 85.6 | 87.2 | 85.8 | 83.4 | 28.4 |
| | | after | 83.9 | 85.9 | 84.1 | 81.7 | 26.7 |
| fh_over_gb | 0.8 to 1.6 | before | 0.986 to 0.989 | 0.977 to 0.980 | 0.991 to 0.994 | 1.002 to 1.007 | 0.177 |
| | | after | 0.932 to 0.936 | 0.933 to 0.936 | 0.943 to 0.947 | 0.933 to 0.938 | 0.132 |
| supply_current (uA) | at most 150 uA | before | 94.6 | 68.6 | 102.2 | 137.1 | 12.9 |
| | | after | 90.0 | 64.6 | 98.1 | 130.7 | 19.3 |
| startup (mV) | at most 50 mV | before | 3.90 | 2.97 | 5.01 | 12.33 | 37.7 |
| | | after | 0.03 | 0.41 | 2.64 | 6.60 | 43.4 |
| op_out_dc (mV) | at most 20 mV | before | 3.19 | 2.79 | 5.23 | 5.40 | 14.6 |
| | | after | 3.10 | 2.89 | 5.96 | 6.66 | 13.3 |
| loop_out_dc (mV) | at most 20 mV | before | 7.45 | 6.77 | 9.28 | 10.25 | 9.75 |
| | | after | 3.12 | 2.81 | 5.96 | 6.65 | 13.3 |
| swing_thd (%) | at most 1% | before | 0.020 | 0.046 | 0.109 | 0.030 | 0.891 |
| | | after | 0.030 | 0.063 | 0.150 | 0.049 | 0.85 |
| slew_amplitude (dB) | at most 0.5 dB | before | 0.026 | 0.093 | 0.043 | 0.014 | 0.407 |
| | | after | 0.009 | 0.036 | 0.031 | 0.017 | 0.464 |
| slew_thd (%) | at most 3% | before | 0.50 | 0.97 | 0.74 | 0.49 | 2.03 |
| | | after | 0.63 | 1.33 | 1.00 | 0.78 | 1.67 |
| input_noise, stretch (nV/rtHz) | at most 18 nV/rtHz | before | 17.45 | 16.93 | 19.84 | 18.43 | -1.84 |
| | | after | 14.49 | 14.14 | 16.61 | 16.70 | 1.3 |
<!-- end datasheet -->

### 6.5 Low frequencies

The table below gives f_L' and the DC rows of the sign-off run, at gmin = 1e-14 S, beside the same benches a decade lower in gmin, run by `make gmin-study` (`python3 -m cistern_cells.gmin`) with the decks' gmin line set through CISTERN_GMIN. Each cell is the worst value over the codes at that corner. At 125 C the devices set f_L', and the two runs agree within a few percent. At 27 C and -40 C f_L' follows gmin, and the 1e-14 S figure is an upper bound. The DC rows move by under 1 mV at every corner. Their figure is the op-amp's own offset, because the junctions on `sum` face the first stage's well and what they leak returns through the string.

<!-- datasheet vga_gmin -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

Its 1e-15 S lines are the runs of `CISTERN_GMIN=1e-15 signoff sim signoff/vga.toml ac|op|loop_dc --samples 0` at commit 9e9357a, kept in doc/records/vga_gmin.csv by `python3 -m cistern_cells.gmin`.

| figure | gmin (S) | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high |
|---|---|---|---|---|---|---|---|
| f_L', fl_hz, greatest of codes 1, 8 and 15 (Hz) | 1e-14 | 0.0003919 | 0.0003294 | 0.118 | 0.1588 | 0.1462 | 0.0003306 |
| | 1e-15 | 5.434e-05 | 3.147e-05 | 0.1177 | 0.1584 | 0.1459 | 3.134e-05 |
| | change | -86.1% | -90.4% | -0.2% | -0.3% | -0.2% | -90.5% |
| op_vp_dc (mV) | 1e-14 | 0.060 | 0.047 | 0.058 | 0.080 | 0.085 | 0.044 |
| | 1e-15 | 0.060 | 0.047 | 0.058 | 0.080 | 0.085 | 0.044 |
| | change | -0.000 mV | +0.000 mV | +0.000 mV | +0.000 mV | -0.000 mV | +0.000 mV |
| op_out_dc, worst code (mV) | 1e-14 | 3.103 | 2.886 | 5.961 | 6.655 | 7.994 | 2.449 |
| | 1e-15 | 2.334 | 3.132 | 5.961 | 6.655 | 7.994 | 2.712 |
| | change | -0.768 mV | +0.245 mV | +0.000 mV | -0.000 mV | -0.000 mV | +0.262 mV |
| loop_vp_dc (mV) | 1e-14 | 0.027 | 0.023 | 0.021 | 0.031 | 0.034 | 0.021 |
| | 1e-15 | 0.027 | 0.023 | 0.021 | 0.031 | 0.034 | 0.021 |
| | change | -0.000 mV | +0.000 mV | -0.000 mV | -0.000 mV | -0.000 mV | +0.000 mV |
| loop_out_dc (mV) | 1e-14 | 3.119 | 2.813 | 5.962 | 6.654 | 7.996 | 2.376 |
| | 1e-15 | 2.425 | 2.435 | 5.962 | 6.654 | 7.995 | 1.817 |
| | change | -0.694 mV | -0.378 mV | -0.000 mV | +0.000 mV | -0.001 mV | -0.558 mV |
<!-- end datasheet -->

### 6.6 Bode plot

The plot below shows H at every code at tt and at slow_cold, the corner with the least f_H' margin. It was drawn by `make datasheet` with cistern_cells.bode from the ac bench's logs of the run named in section 6.4, and names that run in its corner. `make bode`, part of `make all`, draws the same plot into build/vga_bode.png on every CI run.

![Bode plot of the VGA](vga_bode.png)

### 6.7 Checks against a second calculation

- Loop-gain method: tests/test_vcm.py (test_loop_benches_on_the_schematic) runs benches/vga_loop.sp, the same loop on the four schematic netlists at tt, and reads 85.44 degrees at code 15 from X = H/H(f_m) and 85.98 degrees with the loop broken at the op-amp's output by double injection. It holds them within 2 degrees.
- f_H' against a two-pole loop: the same test takes the loop's crossover (336.8 kHz) and margin at code 15 and places a second pole that leaves that margin. The closed loop's -3 dB frequency is then 367.0 kHz, against the bench's 364.9 kHz, and the test holds them within 3%. From GB/16 (365.7 kHz) in place of the crossover the estimate reads 398.5 kHz: the input pair's gate capacitance and the parasitics at `sum` make the feedback factor about 1/17.4 rather than 1/16.
- Gain at code 15 against the extracted capacitances: the array bench reads 0.237% more capacitance across C_f than a mean input unit at tt (section 3.3), so the groups give 15 / 1.00237 = 14.965 (23.501 dB). The loop gain takes 1/(beta A0) = 0.06% at A0 = 88.5 dB and 1/(2 abs(T)^2) = 0.05% at abs(T) = 33, which leaves 23.492 dB. The ac bench reads 23.487 dB.
- Second opinion on the DC rows: the loop benches of section 5 read the same DC point from the sub-blocks' own netlists (vp_err_mv and out_err_mv, section 5.3).
- f_L' against the string: tests/test_lowfreq.py runs the top cell's schematic netlist at code 15 with the ac bench's ground and gmin, prints every string device's gm, gds, gmbs and junction conductances, and adds the eight half-stages in series. At tt R is 3.86e14 Ohm and C_f 998 fF, so 1/(2 pi R C_f) is 4.13e-4 Hz against the sweep's 4.36e-4 Hz. At fast_hot R is 1.03e12 Ohm and C_f 879 fF, 0.175 Hz against 0.175 Hz. The test holds them within 30%. The tt figure is gmin's, and R there counts gmin in each junction's conductance, as the sweep does.
- Offset against leakage at 125 C: the same test at fast_hot reads 6.3e-22 A of junction current at `sum`, which times R is under 1 uV, and `out` 2.5 uV from `sum`. The test holds both under 0.1 mV.
- The top cell's own capacitance at `sum`: `python3 -m cistern_cells.netcap` on the netlists that the wiring bench read at tt in the run of section 6.4 (commit 14b1a37) sums 837.06 fF of capacitors on `sum` in vga, 758.54 fF in vga_array alone and 68.67 fF on the op-amp's `vn` alone. Their difference is 9.85 fF, of which 1.45 fF is to `vp`, which the bench drives with `sum` and so does not read. That leaves 8.40 fF against the bench's 7.99 fF (sum_ff). From `sum` to `out` the sums give 0.14 fF and the bench -0.30 fF. Both are under 0.05% of a unit, against the row's 1.2%.

### 6.8 Planted cases

The fault floating_plate applies tests/faults/floating_plate.patch, which draws the 8-unit group's ground switch as dummy fingers and leaves it out of the schematic. At codes 1 to 7 that plate floats, the feedback factor rises, and f_H' roughly doubles there, so fh_spread fails at every corner.

The fault floating_unit_plate does the same to the 1-unit group. Its plate floats at even codes, where f_H' rises by about 7%. That spread passes fh_spread's 10%, so no row of the specification catches it (design review R9). The project's own row fh_spread_tight holds the same figure at 3%, which the VGA meets with a wide margin (section 6.4), and the case fails it. Under KLU the planted layout's operating point at slow_hot once converged by neither gmin nor source stepping, and that corner gave no value. The ac deck now keeps Sparse 1.3 (section 6.3), and the planted layout reads 6.6 to 7.0% at every corner, as the row floorplan did.

The table below gives, for every planted fault of signoff/vga.toml, the row it failed with its worst value, in the run that it names. The faults of the sub-blocks are described in sections 3.4 and 5.4, and missing_guard_ring in doc/vga_opamp.md.

<!-- datasheet vga_faults -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| fault | result |
|---|---|
| missing_guard_ring | the command exited with 1 and printed 'missing guard ring' |
| loop_well_at_vdd | caught by spec:loop_out_dc: 1606.976 mV (at most 20) at fast_hot; 6 values from 1337 to 1607, 6 outside |
| floating_plate | caught by spec:fh_spread: 101.7872 % (at most 10) at ss_3v6_125_low; 6 values from 97.446 to 101.79, 6 outside |
| floating_unit_plate | caught by spec:fh_spread_tight: 6.996403 % (at most 3) at ss_3v6_125_low; 6 values from 6.5871 to 6.9964, 6 outside |
| array_no_rst_gating | caught by spec:array_plate_reset: 70 mV (at most 1) at tt; 16 values from 2.5479e-07 to 70, 4 outside |
<!-- end datasheet -->

### 6.9 Weaknesses

- The cell is 2.7 times the area of the whole Approach II chip (section 6.2). The capacitor array with its ring of full-size dummies is most of it, and the ring is kept because the kit's MIM model has no term for a unit's neighbours, so no bench could show what a narrower ring would lose.
- At 27 C and below, fl_hz is set by gmin across the feedback string's junctions (section 6.5), so fl_max reads an upper bound there. The devices' own f_L' at 27 C is about 1e-5 Hz by the conductances of section 5.2. The kit also models the n-wells' junction to the substrate, which the extraction leaves out. With it the VGA fails at 125 C: after `rst` falls, `out` leaves `vp` and sits at a rail 30 ms later (sections 3.5 and 6.10). At 27 C the same junction leaks 1.4 fA a feedback well, which can move `out` by about 1.3 mV a second through C_f of 1.04 pF, so at 27 C and above a silicon part holds `out` on `vp` only for a while after `rst` falls.
- The extracted netlist holds wire pieces of a few milliohms, and beside the feedback string's 1e12 Ohm their conductance leaves the slow levels of a transient to the solver's rounding. The swing bench merges every piece under 1 Ohm before its run (section 7.1), but the tran and startup_signal benches still run the netlist as extracted. startup_signal read 3.31 and 13.23 mV at fast_hot in the sign-offs of two commits with the same layout, and on one netlist 5.46 mV at slow_cold as extracted against 8.50 to 8.52 mV with the pieces under 0.01, 0.1 or 1 Ohm merged. Both stay well inside the row's 50 mV.
- The input noise meets the specification's stretch row of 18 nV/rtHz at every corner but misses the project's aim of 15 nV/rtHz at slow_hot and fast_hot (section 7.5).

### 6.10 N-well junctions

The extraction gives each n-well only its capacitance to the substrate. Two benches add the kit's n-well diode, `sky130_fd_pr__model__parasitic__diode_pd2nw`, from vss to every well of the extracted vga that is on no rail. Their command, `python3 -m cistern_cells.wells`, finds each such well as the n-well shape around a pfet array of a sub-block whose body is on no rail, measures the shape's drawn area and perimeter on the sub-block's GDS, and adds the diode on the well's net of the flat netlist before the deck runs. The four feedback wells read 408.03 um^2 and 118.17 um each, and the reference's well on the divider tap 132.86 um^2 and 47.21 um. A feedback stage's ring box grown by the ring's tap and the well's enclosure of it is 51.10 x 7.99 um, 408.3 um^2 and 118.2 um, and tests/test_wells.py holds the reference's well to its box within 1%.

benches/vga_well_leak.sp reads the gain at 10 kHz at every code from an .ac on that code's operating point, with gmin at 1e-14 S and the wire pieces merged as in the ac bench, and prints `out` against `vp` at its first operating point. benches/vga_well_leak_tran.sp repeats the tran bench's start-up, with `rst` falling in 50 ns, and reads abs(out - vp) 30 ms after `rst` falls, at the 125 C corners. Their rows, well_leak_gain and well_leak_settle, hold the bounds of gain_error and startup. Both fail at every corner where they run, and both stand in signoff/pending as unmet and out of reach, with the three recorded attempts of doc/studies/well_leak as their records. The table below gives the figures of the run that it names.

<!-- datasheet vga_wells -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| well_leak_gain, well_leak.gain_err_db, worst code (dB) | at most 0.3 dB | 100.1 | 97.92 | 98.33 | 102.2 | 102.1 | 98.01 | -102 |
| out_shift_mv, `out` against `vp`, every plate on vss (mV) | printed | 1814.0 | 1649.3 | 1649.0 | 1978.6 | 1978.5 | 1649.3 | |
| well_leak_settle, well_leak_tran.settle_mv, 30 ms after `rst` falls (mV) | at most 50 mV |  |  | 1675.1 | 2014.5 | 2015.8 |  | -1.97e+03 |
| settle_2ms_mv, the same 2 ms after (mV) | printed |  |  | 372.6 | 469.7 | 464.2 |  | |
<!-- end datasheet -->

At 27 C and -40 C the diode's own current, 1.4 fA and 2e-21 A a feedback well at 1.5 V, is under gmin's 15 fA across it, so there the figures are gmin's. At 125 C the diode's 233 pA a well sets them.

## 7. Start-up and large signals

### 7.1 Benches

Four transient benches run on the extracted top cell at every VGA corner, with 22 pF on `out` and the gain code at 15. They cover what the small-signal rows cannot see: the reset and its release, the feedback string on a full swing, and the slew at the band's upper edge (design review R1, R2, S1 to S4 and T2). Each run's length is a count of periods or a fixed span, and its step is at most 2 us and at most a fortieth of the signal's period.

| bench | deck | run | figures |
|---|---|---|---|
| tran | benches/vga_tran.sp | vdd ramps from 0 V in 1 ms with `rst` high, `rst` stays high 1 ms more and falls in 1 us, and the run ends 2 ms later, `in` at 0 V, steps of at most 2 us | settle_mv, abs(v(out) - v(vp)) 2 ms after `rst` is low, and reset_ripple_mv, the peak-to-peak of `out` over the last 0.1 ms before `rst` falls |
| startup_signal | benches/vga_startup_signal.sp | as tran, with 70 mV at 10 kHz on `in` throughout and `rst` falling from 2.0245 to 2.0255 ms, on a positive peak | settle_mv, the mean of v(out) - v(vp) over the period that starts 2 ms after release |
| swing | benches/vga_swing.sp, run by `python3 -m cistern_cells.wires` | 70 mV at 10 kHz, `rst` falling at 100 us, 200 periods after release, and a twin run with `in` at 0 V | mean_shift_mv, the mean of `out` over the last 20 periods less the twin's, and thd_pct of those periods |
| slew | benches/vga_slew.sp | 70 mV at 200 kHz, `rst` falling at 5 us, 30 periods after release, and the same deck at 1 mV | amp_err_db, the 70 mV run's gain against the 1 mV run's over the last 10 periods, and thd_pct of the 70 mV run |

The twin of the swing bench runs first, and ngspice's `reset` clears its solution before the signal run, so that neither run starts from the other's final state (design review, section 6). The 1 mV run of the slew bench stands for the small-signal gain, because an .ac that shares the transient's `rst` source sees `rst` high at DC, with every group on vss and no gain.

The swing bench is the command `python3 -m cistern_cells.wires benches/vga_swing.sp vga`, followed by the harmonics script. The command reads the extracted netlist that signoff gives it, removes every resistor of the top cell under 1 Ohm and makes the nets it joined one, named by the port or the layout's net among them, and runs the deck on that netlist in the run's folder as run.sp. The extraction of the compact floorplan holds 134 such pieces, the smallest of 1.4 milliohm, 83 of them on vss, 16 on `sum`, 5 on `out` and 4 on `vp`, and the rest on 21 other nets, among them the feedback string's wells. Their conductance of up to 700 S stands beside the feedback string's 1e12 Ohm, and the rounding of the nodal sums, about 1e-13 A, moves `out`'s level by millivolts over 20 ms. With the pieces in the solve, the mean shift changed by up to 9 mV between orders of one netlist's lines, and it was not repeatable between sign-offs, whose netlists list the elements in other orders (section 7.2). The largest current in a merged piece is the op-amp's supply of about 0.1 mA, so a merged piece drops no more than 0.1 mV. The command refuses a netlist whose cell is missing, a resistor value that is not a plain number, an element it does not read, two ports joined by a piece, and a cell with no piece under the limit, and tests/test_wires.py holds each refusal and both orders of a net's names.

The harmonic figures come from cistern_cells/harmonics.py, the second step of the swing bench's command and the post script of the slew bench. The decks linearize `out` and `in` onto their step and write them with wrdata into the run's folder. The script takes the last whole periods of each record with a rectangular window and reads the fundamental and harmonics 2 to 10 by a discrete Fourier sum at each harmonic's frequency. thd_pct is 100 times the harmonics' root sum of squares over the fundamental, and the gain is the fundamental of `out` over that of `in` from the same record. It refuses a record that is missing, garbled, not uniform in time, shorter than its window, or too coarse for ten harmonics, and an input with no fundamental. tests/test_harmonics.py holds those refusals, a value just either side of each limit, and both orders of amp_err_db.

The transient decks use ngspice's KLU solver (`.option klu`). Each starts with `rst` high or with vdd at 0 V, where the operating point is well held. The ac deck left KLU for its operating point with `rst` low (section 6.3), and ngspice's .noise does not run under KLU, so the other decks keep Sparse 1.3. gmin stays at ngspice's 1e-12 S in every transient, for the reason given in section 5.2.

### 7.2 Rows

The table below gives the rows of the run that it names, on the flattened layout extracted with `parasitics = "rc"` and the kit's combined models. startup is the specification's row, and the others are the project's own, each with its reason in signoff/vga.toml.

<!-- datasheet vga_large -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| startup, tran.settle_mv (mV) | at most 50 mV | 0.03 | 0.41 | 2.64 | 6.60 | 5.00 | 2.28 | 43.4 |
| reset_ripple, tran.reset_ripple_mv (mV) | at most 1 mV | 0.002 | 0.001 | 0.002 | 0.001 | 0.001 | 0.000 | 0.998 |
| startup_signal, startup_signal.settle_mv (mV) | at most 50 mV | 0.77 | 7.64 | 22.78 | 11.58 | 19.28 | 11.33 | 27.2 |
| swing_shift, swing.mean_shift_mv (mV) | at most 10 mV | 0.26 | 0.33 | 2.48 | 2.55 |  |  | 7.45 |
| swing_thd, swing.thd_pct (%) | at most 1% | 0.030 | 0.063 | 0.150 | 0.049 |  |  | 0.85 |
| slew_amplitude, slew.amp_err_db (dB) | at most 0.5 dB | 0.009 | 0.036 | 0.031 | 0.017 | 0.011 | 0.036 | 0.464 |
| slew_thd, slew.thd_pct (%) | at most 3% | 0.63 | 1.33 | 1.00 | 0.78 | 0.72 | 1.48 | 1.52 |
<!-- end datasheet -->

The start-up leaves `out` a few millivolts from `vp` 2 ms after release. That is the op-amp's offset in the loop (op_out_dc, section 6.4) and the reset pfets' channel charge, which the feedback string takes seconds to bleed. With a 70 mV input released on its peak, the mean stays within 20 mV of `vp`, because every group sits on vss while `rst` is high and the plates sample nothing (design review S2). In reset `out` holds still within a few microvolts, near the 1 uV resolution of the measure, so the reset loop does not ring (S4).

On the swing the output's mean moves by a few millivolts at most, where the wells at the stages' ends had moved it by about 150 mV (design review, section 2.1). Until the bench merged the wire pieces under 1 Ohm (section 7.1), the figure followed the order of the extracted netlist's lines more than the circuit. Five sign-off runs of the row layout read 0.8 to 3.0 mV at tt and 0.06 to 4.7 mV at fast_hot. The netlist of the clean-clone sign-off at commit 561ce75 read 7.50 mV at tt and 5.58 mV at fast_hot, and the same netlist with its lines in three other orders read 2.0, 7.6 and 6.5 mV at tt and 11.1, 6.7 and 1.7 mV at fast_hot, once over the row's 10 mV. With the pieces merged, the netlists of three sign-offs of the compact floorplan and one more extraction of it agree within 0.02 mV at every corner, and the figure moves by less than 0.6 mV whether the limit is 0.01, 0.1, 1 or 10 Ohm (design review, section 6). The shift is largest at 125 C, where the string's junctions conduct most. The twin method reads a few microvolts with no signal in either run (table below). Section 6.9 lists the weakness. At 200 kHz the gain stays within 0.1 dB of the small-signal gain and the distortion under 1%, so the second stage's source (source_ua, doc/vga_opamp.md, section 7) slews the output with room.

The figures of the twin method with no signal in either run, from `make swing-twin` on the extracted netlists of the same sign-off, are listed below. Each must read under 1 mV.

<!-- datasheet vga_twin -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | limit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high | margin |
|---|---|---|---|---|---|---|---|---|
| mean_shift_mv, no signal in either run (mV) | printed | 0.004 | 0.000 | 0.004 | 0.001 |  |  | |
<!-- end datasheet -->

### 7.3 Plots

The plot below shows the start-up at tt and fast_hot. vdd and `rst` ramp together. `out` jumps while the op-amp's bias starts, between 0.3 and 0.7 ms at tt, and joins `vp` before the ramp ends. It stays on `vp` when `rst` falls at 2 ms. It was drawn by `make datasheet` with cistern_cells.waves from the points that the tran bench echoes every 40 us in the run named in section 7.2, and names that run in its corner.

![Start-up at tt and fast_hot](vga_startup.png)

The plot below shows the mean of `out` over each period of the swing bench, at every corner, for the signal run and its twin, in mV from the twin's mean over its last 20 periods. Both runs of a corner drift together by 15 to 29 mV over the 200 periods as the feedback string settles after release, which is why the row takes the shift against the twin, and the signal run ends within 3 mV of its twin. Each period's mean is a `meas avg` over its window, whose edges fall between the solver's time steps and so carry an error of about a millivolt that a sine on `out` makes. The first window starts on the release and the last ends at the end of the run, both on a time step, so the first and last points of each signal trace stand off from the rest by up to 2 mV. The twin, with no sine, shows no such step. The row's 2 ms window is long enough that the same edge error is a twentieth as large. It was drawn by `make datasheet` with cistern_cells.waves from each corner's swing log of the same run. `make waves`, part of `make all`, draws both plots into build/ on every CI run.

![Mean output each period on the swing](vga_swing.png)

### 7.4 Checks against a second calculation

- Distortion: in the run of section 7.2, at tt, the swing run's thd_pct reads 0.0204% over 20 periods, and ngspice's own `fourier` of the last period, printed in the same log, reads 0.0206%. tests/test_harmonics.py reads 1.000% from a sine with a 1% third harmonic, and 2.5% from harmonics of 3% and 4% of a fundamental of twice their scale.
- Amplitude: in the same run, the slew bench's 1 mV run gives a gain of 22.325 dB at 200 kHz at tt, against 22.336 dB from the ac bench's H at 199.5 kHz (22.779 against 22.787 dB at fast_hot). A factor of 2 would be 6 dB away. tests/test_harmonics.py reads a 200 kHz fundamental of 0.9 V to within 1e-9.
- Twin method: the table of section 7.2.
- Merged netlist: signoff takes the swing command's figures as printed. On the netlist of the clean-clone sign-off at commit 561ce75, the command read 0.337 mV at tt and 2.610 mV at fast_hot. A merge written separately, outside the project, of the same netlist with its lines in three orders, run by ngspice on the same deck, read 0.321 to 0.340 mV at tt and 2.601 to 2.624 mV at fast_hot (design review, section 6).
- Rectification: with the wells at the stages' ends, the shift grew with the signal's size as a junction's exponential would (design review, section 2.1). A shift from a fault of the method, such as an unequal start of the two runs, would not follow the signal's size.

### 7.5 Noise

benches/vga_noise.sp holds the extracted top cell at code 15 with `rst` low and 22 pF on `out`, and runs one .noise point at 10 kHz from `in` to `out` at every VGA corner. It is run by `python3 -m cistern_cells.noise benches/vga_noise.sp vga`, the noise bench's command in signoff/vga.toml. The command adds the corner's header and the extracted cells, prints the operating point of every transistor after the op, and places a 1 TOhm resistor across each transistor's drain and source. The probes add 1e-12 S each, a hundredth of the deck's gmin. The operating point is found at gmin = 1e-10 S from a .nodeset at 0.45 vdd, as the ac bench did before the low-frequency work (section 5.2). No noise figure at 10 kHz rests on the string's DC level. .noise does not run under KLU, so the deck keeps Sparse 1.3. It takes about 12 s a corner on one core.

The kit gives an nfet_g5v0d10v5 at zero drain-source voltage a negative channel term. A conducting signal switch finger at tt reads about -6e-19 V^2/Hz at `out`, against 3.4e-17 to 3.7e-17 V^2/Hz for 4kT gds, so ngspice's sum reads low (design review R8). At zero drain-source voltage the channel is in equilibrium and its noise current is 4kT gds, whether the device is on or off. The command takes every transistor with abs(vds) under 1 mV as zero-bias and replaces its channel term by its probe's term times gds times 1 TOhm, which is 4kT gds times the squared transfer from a current between its terminals to `out`. It checks that ngspice's terms add to its total within 1e-6, removes the probes' own terms, and refers the result to the input through abs(H) = sqrt(onoise/inoise). Where a term that remains is negative or not a number, it prints `vn_in_nv unmet` with the count of such terms and gives no figure. tests/test_noise.py holds those refusals and a probe case just either side of 1 mV.

The probe sits on the transistor's terminals, outside the model's drain and source resistance R_sd. The term put in is therefore 4kT R_on^2 / r_ch (r_ch = 1/gds, R_on = r_ch + R_sd), above 4kT r_ch by (R_on / r_ch)^2, so the figure errs high. For the signal switches at tt that is 7% of their power (section 7.6), under 0.01 nV/rtHz of the total.

The log, build/signoff/vga/spec/noise/CORNER/command.log, lists every transistor with its nodes, vds, r_on for the zero-bias ones, input-referred term, share of the noise power and group, then the ten largest other sources and the groups below. In the logs of the run that the table below names, 95 transistors are at zero bias at every corner, the 15 signal switch fingers among them.

The groups follow from the layout nets of each transistor's terminals, the first rule that fits. The extraction names a net's pieces NET__*, and the nets inside a sub-block by its instance (xa the op-amp, xb the bias, xr the input array). The table below gives the rules.

| group (figure) | rule |
|---|---|
| input pair (pair_thermal_nv, pair_flicker_nv) | drain or source on xa_t, gate on `sum` or `vp`; the channel term and the flicker term apart, the fingers' series and body resistances in the rest |
| first-stage load (load_nv) | gate on xa_x |
| tail (tail_nv) | drain or source on xa_t, any other gate |
| second stage and its source (stage_nv) | drain or source on `out`, gate on xa_o1 or `ib` |
| reference (bias_nv) | gate on `ib` (the op-amp's diode), or a terminal on an xb net |
| feedback element (feedback_nv) | a terminal on xr_f1 to xr_f4: the pseudo-resistor chain and its reset devices |
| switches (switches_nv) | a terminal on any other xr net: the signal switches, the plates' reset and the logic |
| the rest (rest_nv) | the other transistors (the reference divider's pseudo-resistor, dummies) and every source that is no transistor (wires, resistors) |

The log gives each group's transistors beside its term. The command checks that the groups add up to the figure within 1e-6, and refuses a VGA in which any group but the rest holds no transistor, so that a renamed net fails rather than moving its devices to the rest. `make noise-table`, part of `make all`, prints the figures and the groups at every corner into build/vga_noise.md on every CI run.

The table below gives the figures of the run that it names, on the flattened layout extracted with `parasitics = "rc"` and the kit's combined models. input_noise is a stretch row of at most 18 nV/rtHz.

<!-- datasheet vga_noise -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.

| figure | unit | tt | slow_cold | slow_hot | fast_hot | ss_3v6_125_low | ff_3v0_m40_high |
|---|---|---|---|---|---|---|---|
| input noise (vn_in_nv) | nV/rtHz | 14.49 | 14.14 | 16.61 | 16.70 | 15.91 | 14.48 |
| with the kit's own channel terms (kit_vn_in_nv) | nV/rtHz | 14.41 | 14.04 | 16.54 | 16.55 | 15.82 | 14.38 |
| zero-bias channel terms together (zero_bias_vn_in_nv) | nV/rtHz | 1.53 | 1.24 | 2.35 | 2.62 | 2.23 | 1.19 |
| gain at 10 kHz (gain_db) | dB | 23.48 | 23.47 | 23.45 | 23.46 | 23.42 | 23.48 |
| transistors at zero bias (zero_bias_count) |  | 95 | 95 | 95 | 95 | 95 | 95 |
| input pair, channel (pair_thermal_nv) | nV/rtHz | 8.97 | 7.99 | 11.08 | 10.18 | 9.93 | 8.15 |
| input pair, flicker (pair_flicker_nv) | nV/rtHz | 5.97 | 5.46 | 6.35 | 6.66 | 6.52 | 5.60 |
| first-stage load (load_nv) | nV/rtHz | 9.09 | 9.89 | 9.52 | 8.17 | 8.04 | 10.09 |
| tail (tail_nv) | nV/rtHz | 0.28 | 0.22 | 0.63 | 1.09 | 0.98 | 0.16 |
| second stage and its source (stage_nv) | nV/rtHz | 1.83 | 1.55 | 2.35 | 3.34 | 3.25 | 1.48 |
| reference: the bias and the op-amp's diode (bias_nv) | nV/rtHz | 1.02 | 0.93 | 2.11 | 6.01 | 4.81 | 1.61 |
| feedback element and its reset (feedback_nv) | nV/rtHz | 0.00 | 0.00 | 0.08 | 0.17 | 0.10 | 0.00 |
| input switches, plates and reset (switches_nv) | nV/rtHz | 1.54 | 1.25 | 2.28 | 2.01 | 2.10 | 1.20 |
| the rest: reference divider, dummies, wires, resistors (rest_nv) | nV/rtHz | 2.12 | 1.89 | 2.57 | 3.44 | 2.90 | 1.93 |
<!-- end datasheet -->

The row is met at every corner. The project's aim of 15 nV/rtHz is met at tt and slow_cold and missed at slow_hot and fast_hot (doc/vga_opamp.md, section 4).

The table below sets the figures and groups of the same bench's command on the last extraction of the 12-finger pair with 6 reference currents in its tail beside those of the run that it names. With 24 fingers a side and 8 reference currents, the pair's gm at tt rose by 1.41 (section 7.6), so its channel term fell as one over the square root of gm. Its flicker term fell with the square root of the doubled gate area, and the load's term, referred through gm1, fell as well. The terms of the reference, the tail and the second stage rose, most at fast_hot. The larger pair's gates couple more of the tail node's noise to `sum` and to `vp`, whose capacitances differ (16 pF against 5 pF), so part of it becomes an input signal (doc/design_review.rst, section 6).

<!-- datasheet vga_noise_groups -->
Generated by `make datasheet` from `signoff run signoff/vga.toml` at commit 9e9357a.
Its before rows are the extraction of `signoff run signoff/vga.toml` at commit 8989d39, read by the noise bench's command at commit 01fce48 and kept in doc/records/vga_noise_before.csv by `python3 -m cistern_cells.noise record`.

| figure (nV/rtHz) | run | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| input noise (vn_in_nv) | before | 17.45 | 16.93 | 19.84 | 18.43 |
| | after | 14.49 | 14.14 | 16.61 | 16.70 |
| input pair, channel (pair_thermal_nv) | before | 10.45 | 9.32 | 12.94 | 11.77 |
| | after | 8.97 | 7.99 | 11.08 | 10.18 |
| input pair, flicker (pair_flicker_nv) | before | 8.08 | 7.38 | 8.62 | 9.00 |
| | after | 5.97 | 5.46 | 6.35 | 6.66 |
| first-stage load (load_nv) | before | 10.97 | 11.76 | 11.68 | 10.05 |
| | after | 9.09 | 9.89 | 9.52 | 8.17 |
| tail (tail_nv) | before | 0.18 | 0.18 | 0.45 | 0.58 |
| | after | 0.28 | 0.22 | 0.63 | 1.09 |
| second stage and its source (stage_nv) | before | 1.14 | 1.04 | 1.54 | 1.88 |
| | after | 1.83 | 1.55 | 2.35 | 3.34 |
| reference: the bias and the op-amp's diode (bias_nv) | before | 0.81 | 0.46 | 0.69 | 1.17 |
| | after | 1.02 | 0.93 | 2.11 | 6.01 |
| feedback element and its reset (feedback_nv) | before | 0.00 | 0.00 | 0.08 | 0.17 |
| | after | 0.00 | 0.00 | 0.08 | 0.17 |
| input switches, plates and reset (switches_nv) | before | 1.54 | 1.25 | 2.28 | 2.01 |
| | after | 1.54 | 1.25 | 2.28 | 2.01 |
| the rest: reference divider, dummies, wires, resistors (rest_nv) | before | 2.30 | 2.04 | 2.71 | 3.14 |
| | after | 2.12 | 1.89 | 2.57 | 3.44 |
<!-- end datasheet -->

### 7.6 Noise against a second calculation

- Switches: the 2^k fingers of group k, r_ch / 2^k in parallel, drive its 2^k units, and the feedback capacitor is one unit, so their noise reaches `out` with a gain of 2^k against the signal's 15. Input-referred, the four groups give 4kT r_ch (1 + 2 + 4 + 8) / 15^2 = 4kT r_ch / 15, which is 1.478 nV/rtHz at tt for the r_ch of 1977 Ohm in the tt log of section 7.5. The bench's zero-bias terms together read 1.53 nV/rtHz at tt (section 7.5), 7% more power, which is the (R_on / r_ch)^2 of section 7.5 for about 69 Ohm of R_sd. A factor of 2 in the replaced power would read 2.09 nV/rtHz.
- Input pair: `python3 -m cistern_cells.noise pair build/signoff/vga/spec/noise/tt`, part of `make noise-table`, works out the pair's channel noise from the formula 4kT gamma (1/gm_a + 1/gm_b) times 16/15. gm_a and gm_b are the sums of the gm that the tt log prints for the fingers on `sum` and on `vp`. gamma = S_id / (4kT gm) comes from the kit's model: a .noise run of one finger alone, at the bench's vgs, vds and vbs, with a noiseless 1 kOhm load, under the run's own models and ngspice start-up file. That run must reproduce the finger's gm and id within 1%. The command fails where the formula's figure lies more than 20% from the bench's pair_thermal_nv, and a factor of 2 in power is 41%. The formula leaves out the capacitance that the pair itself and the wiring add at `sum`, which raise the noise gain over 16, so it reads under the bench's. tests/test_noise.py runs the same command on one pfet pair with an ideal tail and resistor loads under the combined tt models, where the pair's term refers by 1 and the formula's figure reads 16/15 of the bench's within 1%.

<!-- datasheet vga_noise_pair -->
Generated by `make datasheet` from `python3 -m cistern_cells.noise pair build/signoff/vga/spec/noise/tt` at commit 9e9357a.

| figure | tt, 24 + 24 fingers |
|---|---|
| gm of the fingers on `sum`, side A (uS) | 230.2 |
| gm of the fingers on `vp`, side B (uS) | 228.3 |
| gm of the one finger run alone (uS) | 9.503 |
| gamma = S_id / (4kT gm) of that finger, the kit's model | 0.386 |
| 4kT gamma (1/gm_a + 1/gm_b), times 16/15 (nV/rtHz) | 7.97 |
| the bench's pair channel terms, pair_thermal_nv (nV/rtHz) | 8.97 |
| the formula over the bench | 0.888 |
<!-- end datasheet -->

- Replacement: tests/test_noise.py runs the same command on a kit nfet_g5v0d10v5 switch of 1/0.5 um with 1 kOhm from the source and 100 Ohm plus 1 kOhm to ground, under the combined tt models. The replaced term matches 4kT R_on^2 / r_ch within 0.2%, with R_on taken from the gain, and the total lies between the loop's resistor terms with and without 4kT R_sd.
