# Feedback wells and their leakage to the substrate

The rows well_leak_gain and well_leak_settle (doc/vga.md, section 6.10) add the kit's n-well diode, `sky130_fd_pr__model__parasitic__diode_pd2nw`, to every n-well of the extracted VGA that is on no rail. With it, `out` sits at a rail at every corner. At 125 C the diode's own current puts it there. At 27 C and below the diode passes less than gmin across it, so there the benches read gmin's current. The three attempts at a repair recorded beside this file failed, and the analysis below finds no repair that keeps the VGA's structure of constant feedback factor, Miller op-amp and switched input array. Both rows stay pending and unmet, with these records as their `out_of_reach`.

## 1. Cause

Each feedback stage is two back-to-back diode-connected pfets whose gates, drains and well meet at the stage's middle node. A stage passes current from one end to the other only through the device at Vgs = 0, and that current saturates at a few tenths of a picoampere at 125 C. The string's conductance near zero bias, 2 pi f_L' C_f, is 0.94 pS at slow_hot (f_L' of 0.128 Hz in section 3, C_f of 1.165 pF in doc/vga.md, section 3.3), so 3.7 pS a stage, and a back-to-back stage saturates near that conductance times 2 n kT/q, about 0.3 pA. One feedback well of 408 um^2 and 118 um leaks 233 pA to the substrate at 125 C, 1.4 fA at 27 C and 2e-21 A at -40 C with 1.5 V across it, by the kit's diode alone (attempts.txt). The middle node draws that current from `sum`, and the op-amp moves `out` through C_f until it reaches a rail. In simulation gmin across the added diode, 1e-14 S or about 15 fA at 1.5 V, does the same at 27 C and -40 C.

## 2. Analysis

A feedback well needs three things.

- A DC level equal to the string's, which `out` sets through the loop's unity DC feedback.
- A swing equal to its stage's share of `out`'s, so that no junction in it is forward-biased by a full swing.
- A low-impedance source for its leakage, 233 pA at 125 C.

The committed design meets the first two by leaving each well on its middle node, and misses the third. A well driven from a low-impedance node meets the third, and then:

- If the node takes its level from anything but `out`, such as the divider's tap, the diffusions on `sum` tie `sum` to that well at DC, because their junctions (and gmin across them at 27 C and below) outweigh the string's channels. The op-amp's offset then reaches `out` multiplied by the inverse of the well's share, and a driven well also takes the rectified current of `sum`'s junctions under a full swing (attempt 1).
- If the node is `out`, the share is one (attempt 2).
- A resistive path from `out` with a capacitive divider for the share holds the share only above 1/(2 pi R C). With R at most about 40 MOhm, for 10 mV of drop at 233 pA, and C of a few picofarads, that corner lies near 1 kHz, inside the passband, which begins under 1 Hz. No such attempt was run.
- A buffer of `sum` as the bottom of attempt 1's ladder would meet all three only if its offset, which reaches `out` multiplied by seven, stayed under about 2 mV at every corner. A level filtered from `out` with a sub-hertz corner needs a high-impedance node of its own, whose wells leak in the same way. Neither was built.

A well left floating is fed through the string, and a string wide enough to carry the leakage raises f_L' over the stretch row's 10 Hz first (attempt 3).

## 3. Runs

Every figure of the records comes from one run at commit 95e3a5c, on the schematic netlist of the committed design (no extraction), after `make build` and `signoff sim signoff/vga.toml op`, whose runs left each corner's header. attempts.txt, written by that run, holds every figure.

    python3 doc/studies/well_leak/attempts.py build build/signoff/vga.sim.op/spec/op 8

attempts.py edits build/netlist/vga.spice for each attempt and adds the diode from vss to each well off the rails at the drawn size that `cistern_cells.wells` measures on build/gds (408.03 um^2 and 118.17 um for each feedback well, 132.86 um^2 and 47.21 um for the reference's). dc_ac.sp reads the operating point and an .ac at code 15 with gmin at 1e-14 S, as the op and ac benches do. swing.sp is the swing bench's twin method at code 15, 70 mV and 10 kHz, cut to 8 ms, and reads the mean of `out` over one period at 2 ms and at 8 ms. junction.sp reads one feedback well's diode alone. The committed design without the diodes reads as below in the same run.

| corner | out - vp (mV) | gain error, code 15 (dB) | f_L' (Hz) | swing shift at 2 ms and 8 ms (mV) |
|---|---|---|---|---|
| tt | -3.378 | 0.0207 | 4.17e-4 | 0.88, -1.36 |
| slow_cold | -2.334 | 0.0175 | 3.56e-4 | |
| slow_hot | -4.889 | 0.0281 | 0.128 | -0.50, -3.26 |
| fast_hot | -9.782 | 0.1066 | 0.177 | 1.02, -2.18 |

With the diodes and no other change, `out` reads 1815, 1650, 1650 and 1980 mV above `vp` at tt, slow_cold, slow_hot and fast_hot. A figure that the .ac reads with `out` at a rail (the gain error of some 100 dB and its band edges) describes no amplifier and is left out of the records.
