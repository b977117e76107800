# VGA datasheet

## 1. Design

The VGA is an inverting switched-input capacitive amplifier with a 4-bit gain code (|G| = 1 to 15) and a constant feedback factor of 1/16. Input groups of 1, 2, 4 and 8 unit capacitors are switched either to `in` or to vss, so the capacitance at the summing node does not change with the code. The op-amp and its bias are described in doc/vga_opamp.md, and the input array in section 3 below. vga_vcm and the top cell are not built yet, and their rows, benches and planted faults stand in signoff/pending.

## 2. Parts and the rules they must keep

The parts are listed below with the rules that the design reviews add to them. Each rule comes with the testbench run that will show it, and each stands in signoff/pending as an `unbuilt:` row until that run exists.

| part | rule | run that shows it |
|---|---|---|
| vga_opamp | A0 stays above 62 dB at every corner | ac bench prints a0_db |
| vga_opamp | the second stage sinks at least 36 uA at every corner, which covers (22 pF + 1 pF + C_c) x 1.32 V/us for a 1.05 V peak at 200 kHz | 200 kHz, 70 mV, code 15 transient with 22 pF at every corner, printing amplitude and distortion |
| vga_vcm | `vp` has no pin, and its pseudo-resistor's well is tied to the divider tap | op bench prints v(vp) - vdd/2 |
| pseudo-resistor | an n-well of its own, tied to the element's low-impedance end, and no junction that sees the whole output swing (for example several series devices in separate wells) | 70 mV, code 15, 10 kHz transient at every corner, printing mean output and distortion |
| vga_array | while `rst` is high every input group is switched to vss, and the coded groups reach `in` only after the feedback reset switch has opened | startup bench repeated at code 15 with a 70 mV signal through the release |
| vga_array | an unused group is switched to vss, never left open | fault floating passive terminal, which must fail spec:fh_spread |
| vga | `sum` and `vp` are labelled on metal in the top cell | every extracted netlist, the planted faults' among them |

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
| gain_err_db, every code, 30 samples at tt | at most 0.2 dB | 0.0249 worst | | | |
| sum_par_pct, sum to vss, vdd and the wells against the sixteen units | at most 3% | 0.247 | 0.219 | 0.222 | 0.284 |
| across_pct, sum to out beyond C_f against a mean input unit | at most 1.5% | 0.222 | 0.216 | 0.231 | 0.245 |
| plate_rst_mv, rst high, in at +70 mV, worst group | at most 1 mV | 9.2e-7 | 2.0e-7 | 9.2e-5 | 2.3e-4 |
| plate_run_mv, rst low, every group | 69.5 to 70.5 mV | 70.0 | 70.0 | 70.0 | 70.0 |
| reset_mohm, sum to out, rst high, 10 mV | at least 1 MOhm | 2.82 | 3.74 | 4.55 | 2.55 |
| discharge_us, C_f from 1 V to 10 mV | at most 100 us | 15.7 | 21.5 | 27.7 | 13.2 |
| share_max_pct, worst stage's share of a 10 kHz swing | printed | 25.7 | 26.3 | 26.3 | 28.7 |
| unit_ff, mean input unit (printed) | | 1041 | 1165 | 1165 | 924 |

The capacitances are Im(Y) / omega at 10 kHz with `sum` driven and `in` and `out` held at code 15, so that device junctions and gates count. The current into `in` is the 15 input units, the current into `out` is C_f with all that lies across it, and what remains of `sum`'s current goes to vss, vdd and the wells. The gain bench holds `sum` at vp, as an amplifier of infinite gain holds it, and takes the gain as the ratio of the input groups' admittance to the feedback admittance. An earlier version closed the loop with a VCVS of gain 1e5; its operating point needed every stepping method and took about 10 minutes a run, so the virtual-ground form replaced it. Magic's extraction adds about 4.3% of overlap capacitance to each unit (for example 356 fF from sum to p3), which scales every group alike and leaves the ratios, the gain and both parasitic figures unchanged.

### 3.4 Checks against a second calculation

- Gain: tests/test_input_array.py runs benches/vga_array_gain.sp on the schematic netlist at tt (sky130.lib.spice) and compares every code's gain with the groups' capacitances from camimc w l + cpmimc 2 (w + l) and their weights. Each code reads within 0.05 dB of its ratio. A factor of 2 (6 dB) or a swapped bit order (3.5 dB or more) would break it.
- Reset resistance: the same test file runs one reset pfet of 0.42 / 8 um at the stage's bias (source and well at 1.65 V, gate at 0 V) and reads Vth = 0.93 V and a saturation current of 440.7 nA. The square law gives R = Vov / (2 Id,sat) = 0.82 MOhm a stage, 3.27 MOhm for four, against 2.81 MOhm from benches/vga_array.sp on the same schematic netlist. The test holds them within 35%.
- Planted case: the fault array_no_rst_gating in signoff/vga.toml applies tests/faults/array_no_rst_gating.patch, which feeds vdd to the top group's nand in place of rstn. The 8-unit plate then follows g3 onto `in` while `rst` is high, and the run must fail the row array_plate_reset. It does in `signoff run signoff/vga.toml` (faults: 2 of 2 caught).

### 3.5 Layout and weaknesses

The MOS rows are stacked as in the op-amp, the four feedback stages on top (each in its own ring and n-well), then the switch row and the two logic rows. Every shared net runs on a met3 column east of the rings. East of the columns lies the main capacitor array, top edge level with the stack's, and below it the grading array, west edges level. Metal4 wires run from the columns to the top-plate buses (sum, and out for the grading array) and to the west ends of the bottom-plate buses. The cell's area is 49682 um^2 by `signoff run signoff/vga.toml`, most of it the capacitor array with its dummy ring. That is more than the 0.028 mm^2 of the published Approach II chip for the whole VGA. A smaller unit was not tried in this issue.

The swing share is the ac division at 10 kHz. Whether a full 1.05 V peak at code 15 pumps the output through the wells is for the swing bench, which is not built yet (signoff/pending, unbuilt:case_well_swing). The grading ratio depends on the wells' capacitance, which moves with the process corner, so the worst share ranges from 25.7% at tt to 28.7% at fast_hot.

On silicon, the n-well of each inner stage leaks to the substrate, and that leakage flows through the stages towards `out`. ngspice models no well-to-substrate diode in either netlist, so no bench sees it. At 125 C the leakage rises by orders of magnitude.
