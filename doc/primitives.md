# cistern-cells MOS primitives datasheet

## 1. Design

The MOS primitives are built from nf=1 fingers of the PDK's 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5), drawn by Magic's own device generator with its guard ring turned off. The library places the fingers in rows, draws the wiring and the ring, and labels every port on metal of the top cell. The same parameter set gives the xschem symbol and schematic, in which each device is one PDK symbol with `mult` set to its finger count. LVS therefore compares two descriptions that share nothing but the parameters.

Each row carries a dummy finger at both ends, whose gate, source and drain are tied to the body net. Gate connections run on met1 up to met2 tracks above the row, and source and drain connections run on met1 down to met2 tracks below it. A net with tracks in more than one place is joined by a met3 riser to the right of the rows. The body tracks run to the ring's west side (and, without a ring, to both tap strips) through via1.

The primitives are listed below.

| primitive | class | ports, in order | body |
|---|---|---|---|
| mirror | `Mirror` | ref, out1 ... outN, vss or vdd | source and body on the rail |
| pair | `Pair` | ga, gb, da, db, s, vss or vdd | body on the rail, shared source `s` |
| guard ring | `GuardRing` | vss or vdd | the ring itself |

## 2. Parameters

Every parameter is checked before any file is written, and a value out of range raises `ValueError`. The limits are listed below.

| parameter | primitive | range |
|---|---|---|
| kind | all | `n` (nfet, p+ ring to vss) or `p` (pfet, n+ ring in n-well to vdd) |
| w, l | mirror, pair | w from 0.42 um, l from 0.50 um, both on the 0.005 um grid; w up to 100 um, l up to 20 um |
| ratios | mirror | one whole number of 1 or more for each output |
| fingers | mirror | a multiple of 1 + sum(ratios); the reference gets fingers / (1 + sum(ratios)) |
| units | pair | even, 2 or more: fingers of each side, half of them in each row |
| guard | mirror, pair | a closed ring, or tap strips at both row ends only; the strips are refused where any finger lies more than 14 um from them (latch-up rule LU.3 allows 15 um) |
| width, height | guard ring | 1.3 um or more (the ring's contact strips stop 0.65 um short of each corner) |

A mirror row is placed symmetrically about its centre. Half of each device's fingers are spread over one half of the row in proportion to their counts and mirrored into the other half, and a device with an odd count puts its last finger in the middle. Where more than one device has an odd count, those middle fingers sit side by side, so the row is no longer common-centroid (a 1:1 mirror of one finger each is one such case). A pair's first row follows ABBA repeated and the second row the complement (BAAB), so both sides share the centroid in x and y.

## 3. Signed-off instances

The cells below are signed off by `signoff run signoff/primitives.toml` (kind analog, corners tt, slow_cold and fast_hot, `parasitics = "rc"`). DRC (KLayout deck and Magic's full rules), LVS (Magic and netgen) and RC extraction pass on all nine. Area and wiring capacitance come from the same run, on 2026-12-24.

| cell | kind | w x l (um) | structure | ring | area (um^2) | wiring (fF) |
|---|---|---|---|---|---|---|
| mirror_n_1to1 | n | 2 x 1 | 1:1, 2 + 2 fingers | closed | 136.1 | 7.0 |
| mirror_n_1to2to4 | n | 1 x 2 | 1:2:4, 1 + 2 + 4 fingers | closed | 259.1 | 16.0 |
| mirror_p_1to1 | p | 2 x 1 | 1:1, 2 + 2 fingers | closed | 156.3 | 28.4 |
| mirror_p_1to3 | p | 4 x 0.5 | 1:3, 2 + 6 fingers | closed | 223.7 | 47.1 |
| mirror_p_1to2_tap | p | 2 x 2 | 1:2, 2 + 4 fingers | tap strips | 271.1 | 49.1 |
| pair_n_x2 | n | 2 x 1 | 2 fingers a side | closed | 271.4 | 17.8 |
| pair_n_x4 | n | 4 x 0.5 | 4 fingers a side | closed | 353.6 | 29.8 |
| pair_p_x2 | p | 2 x 1 | 2 fingers a side | closed | 303.0 | 58.2 |
| pair_p_x4 | p | 4 x 0.5 | 4 fingers a side | closed | 389.8 | 81.7 |

The guard ring is signed off inside each of these cells, at nine ring sizes of both kinds. The lone rings guard_n_8x5 (p+ ring, 8 x 5 um inside) and guard_p_6x10 (n+ ring in n-well, 6 x 10 um inside) are listed in the same configuration and pass DRC and extraction. Their LVS stays open in signoff/pending as a fault of the tool, because the LVS check refuses a schematic that holds no device. tests/test_primitives.py stands in for it: the tap, li and met1 strips of a lone ring close at every corner, a p ring lies in its n-well, and the port label sits on the ring's met1.

## 4. Mirror ratio

The specification's row mirror_ratio limits abs(I_out / (k I_ref) - 1) to 1% for every output of every signed-off mirror, with the output drain held at the reference's drain voltage. The testbench benches/mirror.sp drives each reference from an ideal current source and holds each output at v(ref) through a voltage-controlled source. The worst figures of `signoff run signoff/primitives.toml` on the RC-extracted netlists are listed below.

| corner | worst ratio error (%) |
|---|---|
| tt | 0.0076 |
| slow_cold | 0.0082 |
| fast_hot | 0.0090 |

The row holds no mismatch samples, so these figures are the systematic error of the layout (wire resistance in the source and drain paths). Device mismatch is far larger at these sizes. The rms and worst errors over 30 fixed-seed samples at tt, from `signoff sim signoff/primitives.toml mirror --corner tt --samples 30`, are listed below.

| cell, output | rms (%) | worst of 30 (%) |
|---|---|---|
| mirror_n_1to1, out1 | 4.00 | 10.15 |
| mirror_n_1to2to4, out1 | 2.86 | 6.80 |
| mirror_n_1to2to4, out2 | 2.71 | 8.14 |
| mirror_p_1to1, out1 | 3.92 | 8.77 |
| mirror_p_1to3, out1 | 4.07 | 9.69 |
| mirror_p_1to2_tap, out1 | 1.74 | 4.09 |

As a hand check, mirror_n_1to1 has 4 um^2 of gate a side and runs at gm/Id = 6.25 /V (125 uS at 20 uA, from an ngspice operating point of two 2/1 fingers with the PDK's tt models). With A_VT = 12.2 mV um from the pair offsets below, sigma(dVT) = 6.1 mV and sigma(dI/I) = 6.25 /V x 6.1 mV = 3.8%, against 4.00% simulated. Bringing the rms error down to 1% takes about 16 times the gate area of mirror_n_1to1 at the same gm/Id.

## 5. Pair offset

The testbench benches/pair.sp ties each side's gate to its drain and feeds both sides equal currents (10 uA for the x2 pairs, 40 uA for the x4 pairs), so the input offset is the difference of the two gate voltages. No row of the specification holds it, so `signoff run` does not run it. The figures below come from `signoff sim signoff/primitives.toml pair --corner tt --samples 30` on the RC-extracted netlists.

| cell | gate area a side (um^2) | rms offset (mV) | worst of 30 (mV) | A_VT = rms x sqrt(area) (mV um) |
|---|---|---|---|---|
| pair_n_x2 | 4 | 6.15 | 14.6 | 12.3 |
| pair_n_x4 | 8 | 4.28 | 9.3 | 12.1 |
| pair_p_x2 | 4 | 9.70 | 24.6 | 19.4 |
| pair_p_x4 | 8 | 6.12 | 13.6 | 17.3 |

Both sizes of each kind give the same A_VT within the spread expected of 30 samples (about 13% on a standard deviation), so the offset follows the area as Pelgrom's law predicts. The nominal offset without mismatch is under 0.3 uV on all four pairs. The nominal gate voltage of pair_n_x2, 1.003 V at 5 uA a finger, equals the 1.002 V of a single 2/1 finger from the PDK's models at the same current.

## 6. Build

`make build` writes build/tcl, build/mag/CELL, build/gds, build/xschem and build/netlist for every cell and prints its wall time. Under `taskset -c 0,1 make build` (2 cores) each of the eleven cells took 0.4 to 1.0 s and the whole build took 7.7 s. `signoff run signoff/primitives.toml` under the same two cores took 8.3 s.

## 7. Open items

The capacitor array, resistor string, switch bank and pseudo-resistor are not built yet, so the rows cap_ratio, string_inl and switch_rc stand in signoff/pending.
