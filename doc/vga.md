# VGA design notes

## 1. Design

The VGA is an inverting switched-input capacitive amplifier with a 4-bit gain code (|G| = 1 to 15) and a constant feedback factor of 1/16. Input groups of 1, 2, 4 and 8 unit capacitors are switched either to `in` or to vss, so the capacitance at the summing node does not change with the code. None of its cells is built yet, and every row, cell, bench and planted fault of its specification stands in signoff/pending.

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
