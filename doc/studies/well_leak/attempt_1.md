# Attempt 1: the feedback wells on a ladder from the divider's tap to `out`

## Change

Each feedback stage's well leaves its middle node and sits on a ladder of eight equal resistors from the reference's divider tap (0.45 vdd) to `out`. Well k is on the ladder's node 2k - 1, so it carries (2k - 1) / 8 of the output's swing, the share of its stage's middle, and its leakage to the substrate flows from `out` and the tap in place of the string. The stage's dummy sits whole on the well. The ladder was run at 2 MOhm (250 kOhm segments) and at 8 MOhm (1 MOhm segments), ideal resistors on the schematic netlist, with the kit's n-well diode on every well off the rails. The run is that of README.md, section 3.

## Figures

| corner | out - vp, 2 MOhm (mV) | out - vp, 8 MOhm (mV) | 8 x the committed design's out - vp (mV) | gain error, code 15, 8 MOhm (dB) | swing shift at 2 and 8 ms, 2 MOhm (mV) | swing shift at 2 and 8 ms, 8 MOhm (mV) |
|---|---|---|---|---|---|---|
| tt | -26.48 | -26.47 | -27.02 | 0.0211 | 0.26, 0.50 | 0.34, 0.54 |
| slow_cold | -17.23 | -17.22 | -18.67 | 0.0178 | | |
| slow_hot | -38.13 | -35.30 | -39.11 | 0.0286 | 14.38, 32.70 | 0.86, 9.58 |
| fast_hot | -75.68 | -73.06 | -78.26 | 0.1087 | 3.82, 13.99 | 3.50, 12.97 |

f_L' read 0.069 and 0.101 Hz at slow_hot and fast_hot with the 2 MOhm ladder, and 0.086 and 0.125 Hz with the 8 MOhm one.

## Result

`out` now holds a DC point with the junctions in place, and the gain is that of the committed design. The DC point, though, is the op-amp's offset multiplied by eight. The diffusions on `sum` (stage 1's diode source and reset drain) sit in well 1, whose DC level is the tap plus an eighth of out - tap. Their junctions, and gmin across them at 27 C and below, outweigh the string's channels, so `sum` follows well 1 at DC. With `sum` held at vp plus the offset, out - vp is about eight times the offset. The committed design's out - vp, which is that offset, times eight agrees with the ladder's within 8% for the 2 MOhm ladder and 10% for the 8 MOhm one. op_out_dc and loop_out_dc, whose limit is 20 mV, would fail at tt, slow_hot and fast_hot.

Under a full swing at code 15 the mean of `out` rose by 32.7 mV (2 MOhm) and 9.6 mV (8 MOhm) at slow_hot within 8 ms and was still rising, where the committed design moved by -3.3 mV. A well held by a low-impedance node takes the rectified current of `sum`'s junctions, which a floating well returns, so swing_shift (10 mV over 20 ms) would fail at the hot corners as well. A larger share for well 1 lowers the offset's gain only by raising the swing on those junctions.

Not taken.
